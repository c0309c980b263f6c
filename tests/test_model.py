"""Tests of the sampled loop model"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from coctick import fits, model

WIDTHS = [2e-12, 5e-12, 10e-12, 20e-12, 40e-12]
DELAY = 70e-12
F_REF = 250e6


def made_up_tables(k=0.21, advance=0.3e-12, unit=0.05e-12, k_up=None):
    """Tables of one band near 5 GHz at N = 20, with straight pulse curves of slope k (k_up for UP when given)."""
    groups = []
    for drive, t0 in enumerate((100e-12, 168.2e-12, 250e-12, 380e-12)):
        groups.append(dict(drive=drive, t0_s=t0, cap_step_s=1.1e-12, cap_curve_s=-2e-15, unit_step_s=unit))
    width = np.array(WIDTHS)
    return {"source": "made up", "corner": "tt", "f_ref_hz": 250e6, "groups": groups, "points": [],
            "trim_band": 93, "dn_step_s": [2e-12, 4e-12, 8e-12, 16e-12, 32e-12],
            "up_step_s": [-1.8e-12, -3.6e-12, -7e-12, -14e-12, -27e-12],
            "pulse": [{"n": 20, "band": 93, "ptrim": 16, "width_s": WIDTHS,
                       "up_correction_s": ((k if k_up is None else k_up) * width + advance).tolist(),
                       "dn_correction_s": (k * width - advance).tolist(), "pair_advance_s": advance}],
            "sampler_offset_s": 0.0, "div_delay_s": DELAY, "pfd_overlap_s": 60e-12}


def level_loop(k=0.2, unit=1e-20):
    """Loop of N = 20 on the made-up tables, on frequency at code 32, with an integral path as weak as unit makes it."""
    loop = model.build(made_up_tables(k=k, advance=0.0), 20, 93, 16)
    loop.unit_s = unit
    loop.period0_s = 1 / (20 * F_REF) - 32 * loop.unit_s
    return loop


def white_noise(cycles, measure_s=0.0, sampler_s=0.0, dco_s=0.0, seed=5):
    """Per-cycle noise arrays of per_cycle, white with the rms values given."""
    rng = np.random.default_rng(seed)
    return {key: rng.standard_normal(cycles) * rms
            for key, rms in (("dco_s", dco_s), ("measure_s", measure_s), ("sampler_s", sampler_s))}


NOMINAL_TABLES = Path(__file__).resolve().parent / "cases" / "nominal_tables.json"


def nominal():
    """(tables, cold-start choice by N) of the nominal tables, each N at its pulse entry's band and ptrim."""
    tables = json.loads(NOMINAL_TABLES.read_text())
    return tables, {entry["n"]: dict(band=entry["band"], ptrim=entry["ptrim"]) for entry in tables["pulse"]}


def test_proportional_loop_bandwidth_known_answer():
    loop = model.build(made_up_tables(), 20, 93, 16)
    for k in (0.14, 0.21, 0.30):
        transfer, _ = model.closed_loop(loop, k_loop=k, sigma=1.0)
        bandwidth, peaking = model.response(transfer, 250e6)
        expected = -math.log(1 - k) * 250e6 / (2 * math.pi)
        assert bandwidth == pytest.approx(expected, rel=0.03)
        assert peaking == pytest.approx(0.0, abs=0.01)


def test_gains_split_up_and_dn():
    loop = model.build(made_up_tables(k=0.2, k_up=0.25), 20, 93, 16)
    found = model.gains(loop)
    # The loop's UP gain is the measured slope itself, with no closure
    assert found["k_dn"] == pytest.approx(0.2)
    assert found["k_up"] == pytest.approx(0.25)
    assert set(found) == {"k_up", "k_dn", "dead_up_s", "dead_dn_s"}
    assert found["dead_up_s"] == pytest.approx(0.0, abs=1e-15)
    assert found["dead_dn_s"] == pytest.approx(0.0, abs=1e-15)


def test_up_window_is_the_error_below_the_divider_delay():
    kick = 0.3e-12
    loop = model.build(made_up_tables(k=0.2, advance=kick), 20, 93, 16)
    assert loop.div_delay_s == DELAY
    for error in (0.5e-12, 5e-12, 30e-12, DELAY):
        assert model.up_window(loop, error) == error
        # Each pair corrects 0.2 e and its kick once
        assert model.proportional(loop, error) == pytest.approx(-(0.2 * error + kick), rel=0, abs=1e-18)
    for error in (-0.5e-12, -5e-12, -150e-12):
        # DN windows end at the reference edge, so they are exactly |e| at any size
        assert model.proportional(loop, error) == pytest.approx(0.2 * -error - kick, rel=0, abs=1e-18)


def test_up_window_closes_above_the_divider_delay():
    kick = 0.3e-12
    loop = model.build(made_up_tables(k=0.2, advance=kick), 20, 93, 16)
    # The launching ring edge comes 30 ps into the window less its own speed-up, 0.2 of that lead: 25 ps
    error = DELAY + 30e-12
    assert model.up_window(loop, error) == pytest.approx(DELAY + 25e-12, rel=0, abs=1e-18)
    assert model.proportional(loop, error) == pytest.approx(-(0.2 * (DELAY + 25e-12) + kick), rel=0, abs=1e-18)
    # A delay of zero closes every window on the ring's speed-up: 0.2 w + w = e
    loop.div_delay_s = 0.0
    assert model.up_window(loop, 12e-12) == pytest.approx(10e-12, rel=0, abs=1e-18)


def test_corrections_match_proportional():
    loop = model.build(made_up_tables(k=0.2), 20, 93, 16)
    errors = np.array([-40e-12, -3e-12, 0.0, 2e-12, DELAY, 95e-12, 150e-12])
    expected = [model.proportional(loop, value) for value in errors]
    assert model.corrections(loop, errors) == pytest.approx(expected, rel=0, abs=1e-18)


@pytest.mark.parametrize("errors", [[], [1e-12, math.nan], [[1e-12, 2e-12]]])
def test_corrections_refuse_garbled_errors(errors):
    loop = model.build(made_up_tables(), 20, 93, 16)
    with pytest.raises(model.ModelError):
        model.corrections(loop, errors)


def test_describing_gain_of_straight_curves():
    loop = model.build(made_up_tables(k=0.2, k_up=0.3, advance=0.4e-12), 20, 93, 16)
    seen = np.random.default_rng(2).standard_normal(4000) * 3e-12
    # Symmetric errors see the mean of the two slopes; the kick moves the mean correction only
    assert model.describing_gain(loop, seen) == pytest.approx(0.25, rel=0.02)
    assert model.describing_gain(loop, np.abs(seen)) == pytest.approx(0.3, rel=1e-9)
    assert model.describing_gain(loop, -np.abs(seen)) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("seen", [[], [1e-12, math.nan], [2e-12] * 10])
def test_describing_gain_refuses_garbled_errors(seen):
    loop = model.build(made_up_tables(), 20, 93, 16)
    with pytest.raises(model.ModelError):
        model.describing_gain(loop, seen)


def test_describing_gain_refuses_falling_curves():
    loop = model.build(made_up_tables(k=-0.2), 20, 93, 16)
    with pytest.raises(model.ModelError):
        model.describing_gain(loop, np.linspace(-5e-12, 5e-12, 11))


def test_dead_zone_is_seen():
    width = np.array([0.0] + WIDTHS)
    correction = 0.2 * np.maximum(width - 3e-12, 0.0)
    slope, dead = model.small_signal(width[2:4], correction[2:4], 0.0, 1.0)
    assert slope == pytest.approx(0.2)
    assert dead == pytest.approx(3e-12, rel=1e-9, abs=0)


def test_falling_correction_fails():
    with pytest.raises(model.ModelError):
        model.small_signal(WIDTHS, [-0.1 * w for w in WIDTHS], 0.0, 1.0)


def test_per_cycle_step_corrects_by_k():
    kick = 0.3e-12
    tables = made_up_tables(k=0.2, advance=kick)
    loop = model.build(tables, 20, 93, 16, ki=10)
    # Put the ring on frequency and make the integral path negligible, then start 10 ps late
    loop.unit_s = 1e-20
    loop.period0_s = 1 / (20 * F_REF) - 32 * loop.unit_s
    errors, _ = model.per_cycle(loop, 4, error0=10e-12, code0=32.0)
    assert errors[1] == pytest.approx(10e-12 - (2e-12 + kick), rel=0, abs=1e-16)
    assert errors[2] == pytest.approx(errors[1] - (0.2 * errors[1] + kick), rel=0, abs=1e-16)
    # Start 10 ps early: DN corrects 0.2 e less the kick
    errors, _ = model.per_cycle(loop, 3, error0=-10e-12, code0=32.0)
    assert errors[1] == pytest.approx(-10e-12 + (2e-12 - kick), rel=0, abs=1e-16)


def test_pulse_scaled_by_held_step():
    tables = made_up_tables()
    _, same = model.pulse_for(tables, 20, 93, 16)
    _, half = model.pulse_for(tables, 20, 93, 8)
    assert same == pytest.approx(1.0)
    assert half == pytest.approx(0.5)


def test_nearest_pulse_entry():
    tables = made_up_tables()
    wide = dict(tables["pulse"][0], n=24, band=80)
    tables["pulse"] = [wide, tables["pulse"][0]]
    entry, _ = model.pulse_for(tables, 19, 93, 16)
    assert entry["n"] == 20
    entry, _ = model.pulse_for(tables, 23, 93, 16)
    assert entry["n"] == 24


def per_n_entries(values, first_width=1e-12):
    """Pulse entries at each N of values, each with its own slope and lock phase, widths from first_width."""
    widths = np.array([first_width, 2e-12, 5e-12, 10e-12, 20e-12])
    entries = []
    for n in values:
        slope = n / 100
        entries.append({"n": n, "band": 93, "ptrim": 16, "width_s": widths.tolist(), "lock_phase": 0.1 * (n - 14),
                        "up_correction_s": (slope * widths).tolist(), "dn_correction_s": (slope * widths).tolist(),
                        "pair_advance_s": 0.0})
    return entries


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_entry_of_each_n_in_the_old_and_new_forms(order):
    tables = made_up_tables()
    # Old form: N = 16, 20 and 24, so N = 18 ties and takes the lower N
    tables["pulse"] = per_n_entries((16, 20, 24)[::order], first_width=2e-12)
    assert [model.pulse_for(tables, n, 93, 16)[0]["n"] for n in (16, 18, 19, 22, 23)] == [16, 16, 20, 20, 24]
    # New form: an entry of its own at each N, widths from 1 ps
    tables["pulse"] = per_n_entries((16, 18, 20, 22, 24)[::order])
    for n in (16, 18, 20, 22, 24):
        entry, scale = model.pulse_for(tables, n, 93, 16)
        assert entry["n"] == n and scale == pytest.approx(1.0)
    loop = model.build(tables, 20, 93, 16)
    assert loop.width_s[0] == 0.0 and loop.width_s[1] == 1e-12
    assert model.gains(loop)["k_up"] == pytest.approx(0.2)


def test_worst_bandwidth_in_both_orders():
    found = {16: 9.0e6, 20: 13.0e6, 24: 7.5e6}
    assert model.worst_bandwidth(found) == (20, 13.0e6)
    assert model.worst_bandwidth(dict(reversed(list(found.items())))) == (20, 13.0e6)
    low = {16: 6.5e6, 20: 10e6}
    assert model.worst_bandwidth(low) == (16, 6.5e6)
    assert model.worst_bandwidth(dict(reversed(list(low.items())))) == (16, 6.5e6)


def test_worst_highest_in_both_orders():
    assert model.worst_highest({16: 0.5, 24: 1.5}) == (24, 1.5)
    assert model.worst_highest({24: 1.5, 16: 0.5}) == (24, 1.5)


def test_worst_rows_over_n_and_level_in_both_orders():
    entries = {(16, "none"): (9e6, 0.4), (16, "double"): (6.3e6, 0.2), (24, "none"): (13e6, 1.5),
               (24, "estimated"): (11e6, 0.9)}
    for items in (list(entries.items()), list(reversed(entries.items()))):
        found = {}
        for (n, level), (bandwidth, peaking) in items:
            found.setdefault(n, {"levels": {}})["levels"][level] = dict(bw_hz=bandwidth, peaking_db=peaking)
        assert model.worst_rows(found) == (((16, "double"), 6.3e6), ((24, "none"), 1.5))


def test_garbled_inputs_fail():
    with pytest.raises(model.ModelError):
        model.worst_highest({16: float("nan")})
    with pytest.raises(model.ModelError):
        model.worst_bandwidth({})
    tables = made_up_tables()
    tables["pulse"] = []
    with pytest.raises(model.ModelError):
        model.build(tables, 20, 93, 16)
    tables = made_up_tables()
    tables["pulse"][0]["width_s"] = WIDTHS[::-1]
    with pytest.raises(model.ModelError):
        model.build(tables, 20, 93, 16)


def test_loop_out_of_reach_fails():
    # A band whose lock code lies far outside the bank cannot hold lock
    with pytest.raises(model.ModelError):
        model.build(made_up_tables(), 20, 10, 16)


def test_loop_fit_fields():
    tables = made_up_tables(k=0.2, k_up=0.25)
    # Measure band 93's own line on the group fit, as the band run does
    tables["points"] = [[93, code, fits.period(tables, 93, code)] for code in (16, 48)]
    fit = model.loop_fit(tables, {20: {"band": 93, "ptrim": 16, "integral": 31.0, "lock_us": 2.0}}, n=20)
    assert fit.band == 93 and fit.ptrim == 16 and fit.ndiv == 20
    assert fit.s_dn == pytest.approx(0.2)
    assert fit.s_up == pytest.approx(0.25)
    assert fit.s_both == pytest.approx(0.3e-12 / 60e-12)
    assert fit.period0 + fit.period_unit * fit.lock_code == pytest.approx(200e-12, rel=1e-9, abs=0)


def test_loop_fit_refuses_band_without_own_line():
    tables = made_up_tables(k=0.2)
    tables["points"] = [[94, code, fits.period(tables, 94, code)] for code in (16, 48)]
    with pytest.raises(model.ModelError):
        model.loop_fit(tables, {20: {"band": 93, "ptrim": 16, "integral": 31.0, "lock_us": 2.0}}, n=20)


# The loop as it runs, at three noise levels

def test_level_noise_scales_the_estimate():
    noise = white_noise(100, measure_s=1e-12, sampler_s=2e-12, dco_s=0.5e-12)
    levels = model.level_noise(noise)
    assert list(levels) == ["none", "estimated", "double"]
    assert levels["none"] is None
    for key, values in noise.items():
        assert np.array_equal(levels["estimated"][key], values)
        assert np.array_equal(levels["double"][key], 2 * values)


@pytest.mark.parametrize("garble", ["nan", "empty", "missing", "two-dimensional"])
def test_level_noise_refuses_garbled_noise(garble):
    noise = white_noise(100, measure_s=1e-12)
    if garble == "nan":
        noise["sampler_s"][3] = math.nan
    elif garble == "empty":
        noise["dco_s"] = np.zeros(0)
    elif garble == "missing":
        del noise["measure_s"]
    else:
        noise["measure_s"] = noise["measure_s"].reshape(10, 10)
    with pytest.raises(model.ModelError):
        model.level_noise(noise)


def test_running_linearises_over_its_own_errors():
    # A proportional loop of gain K under white measure noise m and sampler noise s: the sampler sees
    # (1 - H) m + s, whose variance is m**2 (1 + K / (2 - K)) + s**2
    k, measure, sampler, cycles = 0.2, 1e-12, 0.8e-12, 2 ** 14
    loop = level_loop(k=k)
    noise = white_noise(2000 + cycles, measure_s=measure, sampler_s=sampler)
    found = model.running(loop, noise, cycles=cycles, skip=2000)
    expected = math.sqrt(measure ** 2 * (1 + k / (2 - k)) + sampler ** 2)
    assert found["sigma_s"] == pytest.approx(expected, rel=0.03, abs=0)
    assert found["k_loop"] == pytest.approx(k, rel=1e-6)
    assert found["bw_hz"] == pytest.approx(-math.log(1 - k) * F_REF / (2 * math.pi), rel=0.03)
    assert found["integral_gain"] == pytest.approx(20 * 1e-20 * 2.0 ** -model.KI_TRACK * math.sqrt(2 / math.pi)
                                                   / expected, rel=0.03, abs=0)
    # Twice the noise doubles every error of a linear loop
    doubled = model.running(loop, model.level_noise(noise)["double"], cycles=cycles, skip=2000)
    assert doubled["sigma_s"] == pytest.approx(2 * found["sigma_s"], rel=1e-6, abs=0)


def test_running_sees_curvature_grow_with_the_noise():
    # Curves that steepen with width give a gain that rises with the errors' size
    tables = made_up_tables(advance=0.0)
    widths = np.array(WIDTHS)
    for key in ("up_correction_s", "dn_correction_s"):
        tables["pulse"][0][key] = (0.3 * widths - 0.2 * 2e-12 * (1 - np.exp(-widths / 2e-12))).tolist()
    loop = model.build(tables, 20, 93, 16)
    cycles = 2 ** 13
    noise = white_noise(2000 + cycles, measure_s=1e-12)
    levels = {level: model.running(loop, arrays, cycles=cycles, skip=2000)
              for level, arrays in model.level_noise(noise).items()}
    assert levels["estimated"]["k_loop"] < levels["double"]["k_loop"] < 0.3
    assert levels["estimated"]["sigma_s"] < levels["double"]["sigma_s"]


def test_running_refuses_lost_lock_and_garbled_runs():
    loop = level_loop()
    cycles = 1000
    with pytest.raises(model.ModelError):
        model.running(loop, white_noise(1500, measure_s=300e-12), cycles=cycles, skip=500)
    with pytest.raises(model.ModelError):
        model.running(loop, white_noise(1499, measure_s=1e-12), cycles=cycles, skip=500)
    noise = white_noise(1500, measure_s=1e-12)
    noise["dco_s"][700] = math.nan
    with pytest.raises(model.ModelError):
        model.running(loop, noise, cycles=cycles, skip=500)
    with pytest.raises(model.ModelError):
        model.running(loop, None, cycles=1, skip=500)


def test_figures_hold_every_n_and_level():
    tables, chosen = nominal()
    cycles = 3000
    noise = white_noise(500 + cycles, measure_s=1e-12, sampler_s=0.5e-12)
    found = model.figures(tables, chosen, [24, 16], noise, cycles=cycles, skip=500)
    assert sorted(found) == [16, 24]
    for n in (16, 24):
        levels = found[n]["levels"]
        assert list(levels) == ["none", "estimated", "double"]
        assert levels["none"]["sigma_s"] < levels["estimated"]["sigma_s"] < levels["double"]["sigma_s"]
        # The nominal curves are straight, so each level's gain lies between the two slopes
        low, high = sorted((found[n]["k_up"], found[n]["k_dn"]))
        for entry in levels.values():
            assert low - 1e-9 <= entry["k_loop"] <= high + 1e-9
    # N = 24's curves are the flattest, so its bandwidth is the least
    (key, _), _ = model.worst_rows(found)
    assert key[0] == 24
    with pytest.raises(model.ModelError):
        model.figures(tables, chosen, [], noise, cycles=cycles, skip=500)


@pytest.mark.parametrize("order", [1, -1])
def test_least_meeting_needs_every_larger_gain(order):
    outcomes = {4: False, 5: True, 6: False, 7: True, 8: True}
    gains = sorted(outcomes)[::order]
    assert model.least_meeting(gains, outcomes.get) == 7
    assert model.least_meeting(gains, lambda gain: True) == 4
    assert model.least_meeting(gains, lambda gain: gain != 8) is None
    assert model.least_meeting([], outcomes.get) is None


def test_least_track_gain_meets_the_limit_in_both_orders():
    tables, chosen = nominal()
    cycles = 2000
    noise = white_noise(500 + cycles, measure_s=1e-12, sampler_s=0.5e-12)

    def worst_peaking(ki):
        return max(model.running(model.build(tables, n, chosen[n]["band"], chosen[n]["ptrim"], ki=ki), arrays,
                                 cycles=cycles, skip=500)["peaking_db"]
                   for n in (16, 24) for arrays in model.level_noise(noise).values())

    worst = {ki: worst_peaking(ki) for ki in model.TRACK_GAINS}
    assert all(worst[ki] > worst[ki + 1] for ki in range(4, 10))
    limit = 0.5 * (worst[5] + worst[6])
    for n_values in ([16, 24], [24, 16]):
        assert model.least_track_gain(tables, chosen, n_values, noise, limit_db=limit, cycles=cycles, skip=500) == 6
    assert model.least_track_gain(tables, chosen, [16, 24], noise, limit_db=100.0, cycles=cycles, skip=500) == 4
    assert model.least_track_gain(tables, chosen, [16, 24], noise, limit_db=-1.0, cycles=cycles, skip=500) is None
    with pytest.raises(model.ModelError):
        model.least_track_gain(tables, chosen, [], noise, cycles=cycles, skip=500)


def test_every_level_runs_and_a_lost_lock_fails():
    # One 70 ps step of the ring holds lock at N = 20 (half a period is 100 ps), and twice it does not
    tables, chosen = nominal()
    cycles = 2000
    noise = white_noise(500 + cycles)
    noise["dco_s"][600] = 70e-12
    loop = model.build(tables, 20, chosen[20]["band"], chosen[20]["ptrim"])
    assert model.running(loop, noise, cycles=cycles, skip=500)["k_loop"] > 0
    with pytest.raises(model.ModelError):
        model.figures(tables, chosen, [20], noise, cycles=cycles, skip=500)
    with pytest.raises(model.ModelError):
        model.least_track_gain(tables, chosen, [20], noise, limit_db=100.0, cycles=cycles, skip=500)


# Background gain trim

TRIM = model.GainTrim(target=69, dead=5, window=10, quiet=8)


@pytest.mark.parametrize("mean, expected", [(69, (12, "settled")), (74, (12, "settled")), (64, (12, "settled")),
                                            (75, (13, "up")), (63, (11, "down")), (138, (13, "up")),
                                            (34, (11, "down")), (-69, (11, "down"))])
def test_trim_step_known_answers(mean, expected):
    # A window of 1024 pairs whose mean of s_k * s_(k-1) is mean/256, its halves unequal enough to show noise
    total = mean * 4
    assert model.trim_step(TRIM, total, total // 2 + 40, 12) == expected


def test_trim_step_holds_at_each_end_and_when_quiet():
    assert model.trim_step(TRIM, 400, 150, 31) == (31, "end")
    assert model.trim_step(TRIM, 100, 10, 1) == (1, "end")
    assert model.trim_step(TRIM, 400, 150, 30) == (31, "up")
    # Halves within the quiet margin of each other show no random noise, whatever the mean
    assert model.trim_step(TRIM, 400, 196, 12) == (12, "quiet")
    assert model.trim_step(TRIM, 400, 204, 12) == (12, "quiet")
    assert model.trim_step(TRIM, 400, 205, 12) == (13, "up")


def test_trim_run_steps_on_the_second_edge_after_the_window():
    # A window of 1024 pairs needs 1025 signs; the code decided at edge 1024 reaches the pulses of edge 1026
    loops = {code: f"loop {code}" for code in range(1, 32)}
    run = model.TrimRun(loops, TRIM, 12, begin=3)
    rng = np.random.default_rng(1)
    signs = np.ones(4000, dtype=bool)
    signs[::7] = rng.random(signs[::7].size) > 0.5
    for cycle in range(1100):
        assert run.loop_at(cycle) == loops[run.ptrim]
        run.take(cycle, bool(signs[cycle]))
    assert [window["cycle"] for window in run.windows] == [3 + 1024]
    assert run.windows[0]["outcome"] == "up"
    assert run.ptrims[1028] == 12 and run.ptrims[1029] == 13
    with pytest.raises(model.ModelError):
        model.TrimRun(loops, TRIM, 0)


def trim_tables(k_per_code=0.02):
    """Made-up tables whose straight pulse curves give K = k_per_code * ptrim (held DN step scales with ptrim)."""
    tables = made_up_tables(k=16 * k_per_code, advance=0.0)
    tables["dn_step_s"] = [1e-12, 2e-12, 4e-12, 8e-12, 16e-12]
    return tables


def test_trim_converges_to_the_target_from_either_side():
    # Under ring and measure noise the signs agree less as K grows; this loop meets the target near code 15
    tables = trim_tables()
    loops = model.trim_loops(tables, 20, 93)
    settings = model.GainTrim(target=69, dead=5, window=11, quiet=8)
    cycles, skip, windows = 4000, 500, 16
    noise = white_noise(model.trim_cycles(settings, cycles, skip, windows), measure_s=0.5e-12, sampler_s=0.2e-12,
                        dco_s=0.7e-12)
    low = model.trimmed(loops, settings, 11, noise, cycles, skip, windows)
    high = model.trimmed(loops, settings, 19, noise, cycles, skip, windows)
    assert 14 <= low["ptrim"] <= 16 and 14 <= high["ptrim"] <= 16
    assert low["k_loop"] == pytest.approx(0.02 * low["ptrim"], rel=0.1)
    assert 0 < low["settle_cycles"] <= windows * settings.pairs
    # A target that asks for less agreement than any code gives runs the trim to its high end
    far = model.trimmed(loops, model.GainTrim(target=5, dead=2, window=11, quiet=8), 26, noise, cycles, skip,
                        windows)
    assert far["ptrim"] == model.PTRIM_HIGH


def test_trim_freezes_without_random_noise():
    tables = trim_tables()
    loops = model.trim_loops(tables, 20, 93)
    settings = model.GainTrim(target=69, dead=5, window=10, quiet=8)
    found = model.trimmed(loops, settings, 9, None, 2000, 500, 6)
    assert found["outcome"] == "quiet" and found["ptrim"] == 9 and found["steps"] == 0


def test_trimmed_refuses_a_trim_that_never_settles():
    tables = trim_tables()
    loops = model.trim_loops(tables, 20, 93)
    settings = model.GainTrim(target=69, dead=0, window=10, quiet=-1)
    noise = white_noise(model.trim_cycles(settings, 2000, 500, 1), measure_s=0.5e-12, dco_s=0.7e-12)
    with pytest.raises(model.ModelError):
        model.trimmed(loops, settings, 2, noise, 2000, 500, 1)


@pytest.mark.parametrize("ptrim, expected", [(12, [12, 11, 13, 10, 14, 9, 15]), (2, [2, 1, 3, 4, 5]),
                                             (31, [31, 30, 29, 28])])
def test_trim_starts_within_the_code_range(ptrim, expected):
    assert model.trim_starts(ptrim) == expected


def trim_run(start, bw_mhz, peaking_db=0.5):
    return {"start": start, "bw_hz": bw_mhz * 1e6, "peaking_db": peaking_db}


@pytest.mark.parametrize("order", [1, -1])
def test_trimmed_rows_take_the_worst_in_both_orders(order):
    found = {16: {"none": [trim_run(9, 9.0), trim_run(8, 15.0)], "estimated": [trim_run(9, 7.0), trim_run(8, 13.5)]},
             20: {"none": [trim_run(11, 8.0, 1.5)], "estimated": [trim_run(11, 6.5), trim_run(10, 5.5, 2.5)]}}
    found = dict(list(found.items())[::order])
    (key, bandwidth), (peak_key, peaking) = model.trimmed_rows(found)
    assert key == (20, "estimated", 11) and bandwidth == pytest.approx(6.5e6)
    assert peak_key == (20, "none", 11) and peaking == 1.5
    (key, bandwidth), (peak_key, peaking) = model.trimmed_rows(found, levels=["estimated"])
    assert key == (20, "estimated", 10) and peak_key == (20, "estimated", 10)


def test_trimmed_rows_refuse_a_run_that_did_not_settle():
    found = {20: {"none": [{"start": 11, "error": "did not settle"}], "estimated": [trim_run(11, 9.0)]}}
    with pytest.raises(model.ModelError):
        model.trimmed_rows(found)
    with pytest.raises(model.ModelError):
        model.trimmed_rows({})
