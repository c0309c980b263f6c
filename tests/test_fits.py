"""Tests of the transistor fits' measurement code"""

import json

import numpy as np
import pytest

from coctick import fits, spe


def test_group_fit_known_answer():
    t0, cap_step, cap_curve, unit = 100e-12, 1.2e-12, -3e-15, 0.04e-12
    points = [(c, i, t0 + cap_step * c + cap_curve * c * c + unit * i) for c, i in fits.CAP_POINTS]
    found = fits.group_fit(points)
    assert found["t0_s"] == pytest.approx(t0, rel=1e-9, abs=0)
    assert found["cap_step_s"] == pytest.approx(cap_step, rel=1e-9, abs=0)
    assert found["cap_curve_s"] == pytest.approx(cap_curve, rel=1e-6, abs=0)
    assert found["unit_step_s"] == pytest.approx(unit, rel=1e-6, abs=0)


def test_group_fit_garbled_fails():
    with pytest.raises(fits.FitError):
        fits.group_fit([(0, 32, 1e-10), (63, 32, 2e-10)])
    with pytest.raises(fits.FitError):
        fits.group_fit([(c, 32, 1e-10 + 1e-12 * c) for c in (0, 21, 42, 63)])
    # A bank that speeds the ring as its code rises has its sign swapped
    points = [(c, i, 100e-12 + 1e-12 * c - 0.04e-12 * i) for c, i in fits.CAP_POINTS]
    with pytest.raises(fits.FitError):
        fits.group_fit(points)
    with pytest.raises(fits.FitError):
        fits.group_fit([(c, i, float("nan")) for c, i in fits.CAP_POINTS])


def made_up_groups():
    return [dict(drive=d, t0_s=t0, cap_step_s=step, cap_curve_s=0.0, unit_step_s=0.05e-12)
            for d, (t0, step) in enumerate(((100e-12, 1.0e-12), (150e-12, 1.0e-12), (230e-12, 2e-12), (350e-12, 3e-12)))]


def test_nearest_band_and_lock_code():
    groups = made_up_groups()
    # Group 1 holds 200 ps at cap 48.4 near its middle; group 0 cannot reach it
    band = fits.nearest_band(groups, 200e-12 + 1.6e-12)
    assert band == 64 + 50
    assert fits.lock_code({"groups": groups}, band, 200e-12 + 1.6e-12) == pytest.approx((201.6 - 200) / 0.05)


def test_nearest_band_prefers_the_centred_group_in_either_order():
    groups = made_up_groups()
    # Both groups 1 and 2 reach 230 ps: group 1 near its end, group 2 nearer its middle
    groups[1]["cap_step_s"] = 1.5e-12
    groups[2]["t0_s"] = 190e-12
    first = fits.nearest_band(groups, 230e-12)
    swapped = [dict(g) for g in groups]
    swapped[1]["t0_s"], swapped[2]["t0_s"] = 190e-12, 150e-12
    swapped[1]["cap_step_s"], swapped[2]["cap_step_s"] = 1.5e-12, 2e-12
    second = fits.nearest_band(swapped, 230e-12)
    assert first // 64 == 2
    assert second // 64 == 1


def test_nearest_band_out_of_reach_fails():
    with pytest.raises(fits.FitError):
        fits.nearest_band(made_up_groups(), 20e-12)


def test_held_steps_known_answer_and_garbled():
    idle = [200e-12] * 5
    held = [200e-12 + 1e-12 * 2 ** k for k in range(5)]
    assert fits.held_steps(idle, held) == pytest.approx([1e-12, 2e-12, 4e-12, 8e-12, 16e-12], rel=1e-6, abs=0)
    with pytest.raises(fits.FitError):
        fits.held_steps(idle[:4], held[:4])
    with pytest.raises(fits.FitError):
        fits.held_steps(idle, held[:4] + [float("nan")])


def test_sampler_offset_known_answer_in_both_orders():
    deltas = np.arange(-5e-12, 5.1e-12, 1e-12)
    early = (deltas > 1.5e-12).astype(int)
    assert fits.sampler_offset(deltas, early) == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert fits.sampler_offset(deltas[::-1], early[::-1]) == pytest.approx(1.5e-12, rel=1e-6, abs=0)


def test_sampler_offset_swapped_or_garbled_fails():
    deltas = np.arange(-5e-12, 5.1e-12, 1e-12)
    early = (deltas > 0).astype(int)
    with pytest.raises(fits.FitError):
        fits.sampler_offset(deltas, 1 - early)
    flicker = early.copy()
    flicker[2] = 1
    with pytest.raises(fits.FitError):
        fits.sampler_offset(deltas, flicker)
    with pytest.raises(fits.FitError):
        fits.sampler_offset(deltas, np.zeros_like(early))
    with pytest.raises(fits.FitError):
        fits.sampler_offset(deltas[:3], early)


def test_reset_overlap_takes_the_trailing_pulse():
    up = [70e-12, 60e-12, 62e-12]
    dn = [60e-12, 75e-12, 61e-12]
    assert fits.reset_overlap(up, dn) == pytest.approx(60e-12, rel=1e-6, abs=0)
    assert fits.reset_overlap(dn, up) == pytest.approx(60e-12, rel=1e-6, abs=0)
    with pytest.raises(fits.FitError):
        fits.reset_overlap(up, dn[:2])
    with pytest.raises(fits.FitError):
        fits.reset_overlap([], [])


def test_pfd_zero_where_windows_balance():
    errors = np.arange(-10e-12, 10.5e-12, 1e-12)
    overlap = 30e-12
    # UP grows with the error less 3 ps, DN with 3 ps less the error, each above the overlap
    up = overlap + np.maximum(errors - 3e-12, 0)
    dn = overlap + np.maximum(3e-12 - errors, 0)
    assert fits.pfd_zero(errors, up, dn) == pytest.approx(3e-12, rel=1e-6, abs=0)
    assert fits.pfd_zero(errors[::-1], up[::-1], dn[::-1]) == pytest.approx(3e-12, rel=1e-6, abs=0)
    # Swapped windows fall as the error grows
    with pytest.raises(fits.FitError):
        fits.pfd_zero(errors, dn, up)


def test_pfd_zero_refuses_garbled_input():
    errors = np.arange(-10e-12, 10.5e-12, 1e-12)
    with pytest.raises(fits.FitError):
        fits.pfd_zero(errors, errors, errors)
    with pytest.raises(fits.FitError):
        fits.pfd_zero(errors, 2.5 * errors, np.zeros_like(errors))
    with pytest.raises(fits.FitError):
        fits.pfd_zero(errors[:3], errors[:3], -errors[:3])
    with pytest.raises(fits.FitError):
        fits.pfd_zero(errors, np.append(errors[:-1], np.nan), -errors)


def test_pfd_delay_known_answer():
    div = np.arange(6) * 1e-9
    # dnp rises 62 ps after each divider edge, with one stray rise before each edge
    rises = np.sort(np.concatenate((div + 62e-12, div - 30e-12)))
    assert fits.pfd_delay(div, rises, 250e-12) == pytest.approx(62e-12, rel=1e-6, abs=0)
    # Check the median shrugs off one late pair and the delay is not read backwards
    late = rises.copy()
    late[late == div[2] + 62e-12] = div[2] + 120e-12
    assert fits.pfd_delay(div, late, 250e-12) == pytest.approx(62e-12, rel=1e-6, abs=0)


def test_pfd_delay_missing_or_garbled_fails():
    div = np.arange(6) * 1e-9
    with pytest.raises(fits.FitError):
        fits.pfd_delay(div, np.array([]), 250e-12)
    with pytest.raises(fits.FitError):
        fits.pfd_delay(div, div + 400e-12, 250e-12)
    with pytest.raises(fits.FitError):
        fits.pfd_delay(div, np.array([np.nan] * 6), 250e-12)


def test_divider_delay_known_answer():
    ring = 0.2e-9 + 200e-12 * np.arange(30)
    delay, count = fits.divider_delay_from_edges(ring, 0.2e-9 + 22 * 200e-12 + 71.5e-12, 200e-12)
    assert delay == pytest.approx(71.5e-12, rel=1e-6, abs=0)
    assert count == 22
    with pytest.raises(fits.FitError):
        fits.divider_delay_from_edges(ring, 0.1e-9, 200e-12)


def test_pair_cycles_pairs_near_edges():
    ref = np.array([1e-9, 5e-9, 9e-9])
    other = np.array([1.01e-9, 8.99e-9])
    found = fits.pair_cycles(ref, other, 2e-9)
    assert found[0] == pytest.approx(1.01e-9, rel=1e-6, abs=0)
    assert np.isnan(found[1])
    assert found[2] == pytest.approx(8.99e-9, rel=1e-6, abs=0)


def made_up_tables():
    widths = [2e-12, 5e-12, 10e-12]
    return {"source": "made up", "corner": "tt", "f_ref_hz": 250e6, "groups": made_up_groups(), "points": [],
            "trim_band": 114, "dn_step_s": [1e-12, 2e-12, 4e-12, 8e-12, 16e-12],
            "up_step_s": [-1e-12, -2e-12, -4e-12, -8e-12, -15e-12],
            "pulse": [{"n": 20, "band": 114, "ptrim": 16, "width_s": widths, "up_correction_s": [0.5e-12, 1.2e-12, 2.5e-12],
                       "dn_correction_s": [0.4e-12, 1e-12, 2e-12], "pair_advance_s": 0.0}],
            "sampler_offset_s": 0.0, "div_delay_s": 70e-12, "pfd_overlap_s": 60e-12}


def test_tables_round_trip_and_garbled(tmp_path):
    path = fits.write_tables(made_up_tables(), tmp_path / "tables.json")
    assert fits.read_tables(path)["trim_band"] == 114
    broken = made_up_tables()
    del broken["sampler_offset_s"]
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    with pytest.raises(fits.FitError):
        fits.read_tables(tmp_path / "broken.json")
    (tmp_path / "cut.json").write_text(json.dumps(made_up_tables())[:-20])
    with pytest.raises(fits.FitError):
        fits.read_tables(tmp_path / "cut.json")
    short = made_up_tables()
    short["dn_step_s"] = short["dn_step_s"][:4]
    with pytest.raises(fits.FitError):
        fits.check_tables(short)


def test_fractional_dn_step_sums_set_bits():
    tables = made_up_tables()
    base = fits.period(tables, 114, 32)
    assert fits.fractional_dn_step(tables, 16) == pytest.approx(16e-12 / base)
    assert fits.fractional_dn_step(tables, 5) == pytest.approx(5e-12 / base)


def test_cold_start_result_checked(monkeypatch, tmp_path):
    import sys
    import types

    result = {n: {"locked": True, "lock_us": 2.0, "band": 114, "ptrim": 16, "integral": 30.0,
                  "cycles": {"start": 8, "search": 256, "check": 68, "trim": 160, "acquire": 120, "lock_flag": 256}}
              for n in (16, 20)}
    stub = types.ModuleType("coctick.coldstart")
    stub.run = lambda tables_path, n_values, folder, seed=1, cases=None: {str(n): result[n] for n in result}
    monkeypatch.setitem(sys.modules, "coctick.coldstart", stub)
    import coctick

    monkeypatch.setattr(coctick, "coldstart", stub, raising=False)
    found = fits.cold_start(tmp_path / "tables.json", (16, 20), tmp_path)
    assert found[20]["ptrim"] == 16
    with pytest.raises(fits.FitError):
        fits.cold_start(tmp_path / "tables.json", (16, 20, 24), tmp_path)
    del result[16]["band"]
    with pytest.raises(fits.FitError):
        fits.cold_start(tmp_path / "tables.json", (16, 20), tmp_path)


def test_band_line_prefers_measured_points():
    tables = made_up_tables()
    assert fits.band_line(tables, 114) == pytest.approx((fits.period(tables, 114, 0.0), 0.05e-12), rel=1e-6, abs=0)
    tables["points"] = [[114, 16, 201e-12], [114, 48, 203e-12], [115, 16, 1e-9]]
    period0, unit = fits.band_line(tables, 114)
    assert unit == pytest.approx(2e-12 / 32, rel=1e-6, abs=0)
    assert period0 == pytest.approx(201e-12 - 16 * 2e-12 / 32, rel=1e-6, abs=0)
    tables["points"] = [[114, 16, 203e-12], [114, 48, 201e-12]]
    with pytest.raises(fits.FitError):
        fits.band_line(tables, 114)


def test_held_pulse_known_answer():
    tables = made_up_tables()
    ring = fits.period(tables, 114, 32)
    entry = fits.held_pulse(tables, 20, 114, ptrim=16, width=20e-12)
    # Bit 4 alone: DN slows the ring by 16 ps, UP speeds it by 15 ps
    assert entry["width_s"] == [0.0, 20e-12]
    assert entry["dn_correction_s"][1] == pytest.approx(20e-12 * 16e-12 / (ring + 16e-12), rel=1e-6, abs=0)
    assert entry["up_correction_s"][1] == pytest.approx(20e-12 * (ring / (ring - 15e-12) - 1), rel=1e-6, abs=0)
    assert entry["up_correction_s"][1] > entry["dn_correction_s"][1] / 2 > 0
    assert fits.held_pulse(tables, 20, 114, ptrim=3)["dn_correction_s"][1] == pytest.approx(
        fits.PULSE_WIDTHS[-1] * 3e-12 / (ring + 3e-12), rel=1e-6, abs=0)


def test_held_pulse_garbled_fails():
    tables = made_up_tables()
    with pytest.raises(fits.FitError):
        fits.held_pulse(tables, 20, 114, ptrim=0)
    swapped = made_up_tables()
    swapped["dn_step_s"], swapped["up_step_s"] = swapped["up_step_s"], swapped["dn_step_s"]
    with pytest.raises(fits.FitError):
        fits.held_pulse(swapped, 20, 114)
    broken = made_up_tables()
    broken["dn_step_s"][4] = float("nan")
    with pytest.raises(fits.FitError):
        fits.held_pulse(broken, 20, 114)


def test_group_guess_scales_by_corner():
    slow = fits.GROUP_ENDS_TT[3][1]
    assert fits.group_guess("tt", 3, 63) == pytest.approx(slow, rel=1e-6, abs=0)
    assert fits.group_guess("ff", 3, 63) == pytest.approx(0.63 * slow, rel=1e-6, abs=0)
    middle = 0.5 * sum(fits.GROUP_ENDS_TT[1])
    assert fits.group_guess("ss", 1, 31.5) == pytest.approx(1.64 * middle, rel=1e-6, abs=0)
    assert fits.group_guess("tt", 0, 0) < fits.group_guess("tt", 0, 63) < fits.group_guess("tt", 3, 0)
    with pytest.raises(fits.FitError):
        fits.group_guess("tt", 4, 0)
    with pytest.raises(fits.FitError):
        fits.group_guess("tt", 0, 64)


def test_group_guess_takes_the_slowest_for_an_unknown_corner_in_either_order(monkeypatch):
    expected = 1.64 * fits.GROUP_ENDS_TT[2][0]
    assert fits.group_guess("hot", 2, 0) == pytest.approx(expected, rel=1e-6, abs=0)
    monkeypatch.setattr(fits, "CORNER_SLOWING", dict(reversed(list(fits.CORNER_SLOWING.items()))))
    assert fits.group_guess("hot", 2, 0) == pytest.approx(expected, rel=1e-6, abs=0)


def test_settled_segments_known_answer():
    plan = [{"a": 0}, {"a": 1}, {"a": 2}]
    segments = fits.settled_segments(plan, [100e-12, 200e-12, 300e-12], [2.0, 3.0, 4.0], 1.5)
    assert [levels for levels, _, _ in segments] == plan
    assert [settle for _, settle, _ in segments] == pytest.approx([fits.HEAD_PERIODS * 100e-12, 300e-12, 450e-12],
                                                                  rel=1e-6, abs=0)
    assert [window for _, _, window in segments] == pytest.approx([200e-12, 600e-12, 1200e-12], rel=1e-6, abs=0)


def fake_ring(segments):
    """(frequency, power) of each segment: 200 ps, 0.05 ps a unit from 32, DN bit k +1 ps * 2**k, UP -0.5 ps * 2**k."""
    found = []
    for levels, _, _ in segments:
        integral = sum(levels[f"therm{k}"] for k in range(64))
        ptrim = sum(levels[f"ptrim{k}"] << k for k in range(5))
        ring = 200e-12 + 0.05e-12 * (integral - 32) + (1e-12 * levels["dnp"] - 0.5e-12 * levels["upp"]) * ptrim
        found.append((1 / ring, 1e-3))
    return found


def test_trim_run_reads_units_and_held_steps(monkeypatch):
    decks = []

    def run_points(vdd, folder, name, segments, max_step, options):
        decks.append((name, max_step, options))
        return fake_ring(segments)

    monkeypatch.setattr(fits, "run_points", run_points)
    held = fits.trim_run(0.7, "unused", 98, 200e-12, ("loop", 4e-12))
    assert sorted(decks) == [("fit_trim_held", 4e-12, fits.HELD_OPTIONS), ("fit_trim_unit", 4e-12, "loop")]
    assert (held[("unit", 48)] - held[("unit", 16)]) / 32 == pytest.approx(0.05e-12, rel=1e-6, abs=0)
    idle = [held[("idle", 0)]] * fits.TRIM_BITS
    dn = fits.held_steps(idle, [held[("dn", bit)] for bit in range(fits.TRIM_BITS)])
    up = fits.held_steps(idle, [held[("up", bit)] for bit in range(fits.TRIM_BITS)])
    assert dn == pytest.approx([1e-12 * 2 ** bit for bit in range(fits.TRIM_BITS)], rel=1e-6, abs=0)
    assert up == pytest.approx([-0.5e-12 * 2 ** bit for bit in range(fits.TRIM_BITS)], rel=1e-6, abs=0)


def test_sampler_sweep_finds_a_flip_near_zero_within_a_quarter_picosecond():
    deltas = fits.SAMPLER_DELTAS
    assert np.all(np.diff(deltas) > 0)
    assert deltas[0] == pytest.approx(-10e-12, rel=1e-6, abs=0) and deltas[-1] == pytest.approx(10e-12, rel=1e-6, abs=0)
    for flip in (-1.3e-12, 0.3e-12, 1.9e-12):
        early = (deltas > flip).astype(int)
        assert abs(fits.sampler_offset(deltas, early) - flip) <= 0.25e-12 + 1e-18


# Divider edge of the sampler sweep

DIVM = """.subckt divm vdd vss clk rst div_clk
Nmp_x sd clk vdd vdd pmos_rvt l=20n nfin=2
Nmp_ob ob sd vdd vdd pmos_rvt l=20n nfin=2
Nmn_ob ob sd vss vss nmos_rvt l=20n nfin=2
Nmp_o div_clk ob vdd vdd pmos_rvt l=20n nfin=12
Nmn_o div_clk ob vss vss nmos_rvt l=20n nfin=12
Cw_sd sd vss {0.15f*cscale*wscale}
Cw_ob ob vss {0.15f*cscale*wscale}
.ends
"""


def test_divider_stage_drives_div_clk_from_div_in():
    lines = fits.divider_stage(spe.subcircuits(DIVM))
    devices = [line for line in lines if not line.startswith("*")]
    assert devices == ["Nmp_ob_divout div_ob div_in vdd vdd pmos_rvt l=20n nfin=2",
                       "Nmn_ob_divout div_ob div_in 0 0 nmos_rvt l=20n nfin=2",
                       "Nmp_o_divout div_clk div_ob vdd vdd pmos_rvt l=20n nfin=12",
                       "Nmn_o_divout div_clk div_ob 0 0 nmos_rvt l=20n nfin=12",
                       "Cw_sd_divout div_in 0 {0.15f*cscale*wscale}", "Cw_ob_divout div_ob 0 {0.15f*cscale*wscale}"]
    body = fits.sampler_body(0.7, np.array([0.0, 2e-12]), 4e-12, "data.txt", lines, ramp=30e-12)
    assert "xdivbuf" not in body and "Nmp_o_divout div_clk div_ob" in body
    # The divider source ramps over the ramp given, the reference over the fixed edge
    source = [line for line in body.splitlines() if line.startswith("v_div ")][0].split("pwl(")[1].split()
    assert float(source[4]) - float(source[2]) == pytest.approx(30e-12, rel=1e-6, abs=0)
    reference = [line for line in body.splitlines() if line.startswith("v_ref ")][0].split("pwl(")[1].split()
    assert float(reference[4]) - float(reference[2]) == pytest.approx(fits.EDGE, rel=1e-6, abs=0)


def test_divider_stage_garbled_fails():
    with pytest.raises(fits.FitError):
        fits.divider_stage({})
    with pytest.raises(spe.SpeError):
        fits.divider_stage(spe.subcircuits(DIVM.replace("Nmn_o div_clk ob", "Nmn_o div_clk clk")))


def fake_sweep(skew, flip, zero, calls):
    """A sampler deck whose detector sees each source skew plus skew, flipping at flip with windows balanced at zero."""

    def sampler_deck(vdd, folder, name, deltas, max_step, stage, ramp):
        calls.append((name, np.asarray(deltas).copy(), ramp))
        errors = np.asarray(deltas, dtype=float) + skew
        up = 40e-12 + np.maximum(errors - zero, 0.0)
        dn = 40e-12 + np.maximum(zero - errors, 0.0)
        return errors, (errors > flip).astype(int), up, dn, errors

    return sampler_deck


def test_sampler_run_centres_the_sweep_on_the_detector(monkeypatch):
    monkeypatch.setattr(fits, "netlist_cells", lambda: spe.subcircuits(DIVM))
    for skew in (13e-12, -1.2e-12):
        calls = []
        monkeypatch.setattr(fits, "sampler_deck", fake_sweep(skew, 0.3e-12, -0.6e-12, calls))
        offset, overlap, zero = fits.sampler_run(0.7, "unused", ("", 4e-12), ramp=25e-12)
        assert offset == pytest.approx(0.3e-12, abs=0.25e-12)
        assert zero == pytest.approx(-0.6e-12, abs=1e-15)
        assert overlap == pytest.approx(40e-12, rel=1e-6, abs=0)
        # The sweep's source skews are offset by the centring deck's skew, each deck with the sd ramp given
        swept = np.sort(np.concatenate([deltas for name, deltas, _ in calls if name != "fit_sampler_centre"]))
        assert swept == pytest.approx(fits.SAMPLER_DELTAS - skew, abs=1e-18)
        assert {ramp for _, _, ramp in calls} == {25e-12}


def test_sampler_run_fails_far_from_the_reference(monkeypatch):
    monkeypatch.setattr(fits, "netlist_cells", lambda: spe.subcircuits(DIVM))
    monkeypatch.setattr(fits, "sampler_deck", fake_sweep(300e-12, 0.0, 0.0, []))
    with pytest.raises(fits.FitError):
        fits.sampler_run(0.7, "unused", ("", 4e-12))
