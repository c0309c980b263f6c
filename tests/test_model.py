"""Tests of the sampled loop model"""

import math

import numpy as np
import pytest

from coctick import fits, model

WIDTHS = [2e-12, 5e-12, 10e-12, 20e-12, 40e-12]


def made_up_tables(k=0.21, advance=0.3e-12, unit=0.05e-12):
    """Tables of one band near 5 GHz at N = 20, with a DN gain k and an UP gain that closes at k."""
    groups = []
    for drive, t0 in enumerate((100e-12, 168.2e-12, 250e-12, 380e-12)):
        groups.append(dict(drive=drive, t0_s=t0, cap_step_s=1.1e-12, cap_curve_s=-2e-15, unit_step_s=unit))
    width = np.array(WIDTHS)
    return {"source": "made up", "corner": "tt", "f_ref_hz": 250e6, "groups": groups, "points": [],
            "trim_band": 93, "dn_step_s": [2e-12, 4e-12, 8e-12, 16e-12, 32e-12],
            "up_step_s": [-1.8e-12, -3.6e-12, -7e-12, -14e-12, -27e-12],
            "pulse": [{"n": 20, "band": 93, "ptrim": 16, "width_s": WIDTHS,
                       "up_correction_s": (k / (1 - k) * width + advance).tolist(),
                       "dn_correction_s": (k * width - advance).tolist(), "pair_advance_s": advance}],
            "sampler_offset_s": 0.0, "div_delay_s": 70e-12, "pfd_overlap_s": 60e-12}


def test_proportional_loop_bandwidth_known_answer():
    loop = model.build(made_up_tables(), 20, 93, 16)
    for k in (0.14, 0.21, 0.30):
        transfer, _ = model.closed_loop(loop, k_loop=k, sigma=1.0)
        bandwidth, peaking = model.response(transfer, 250e6)
        expected = -math.log(1 - k) * 250e6 / (2 * math.pi)
        assert bandwidth == pytest.approx(expected, rel=0.03)
        assert peaking == pytest.approx(0.0, abs=0.01)


def test_gains_split_up_and_dn():
    loop = model.build(made_up_tables(k=0.2), 20, 93, 16)
    found = model.gains(loop)
    # Fixed-width UP pulses carry k/(1-k), which the loop closes at k
    assert found["k_dn"] == pytest.approx(0.2)
    assert found["k_up"] == pytest.approx(0.25)
    assert found["loop_k_up"] == pytest.approx(0.2)
    assert found["dead_up_s"] == pytest.approx(0.0, abs=1e-15)
    assert found["dead_dn_s"] == pytest.approx(0.0, abs=1e-15)


def test_dead_zone_is_seen():
    width = np.array([0.0] + WIDTHS)
    correction = 0.2 * np.maximum(width - 3e-12, 0.0)
    slope, dead = model.small_signal(width[2:4], correction[2:4], 0.0, 1.0)
    assert slope == pytest.approx(0.2)
    assert dead == pytest.approx(3e-12)


def test_falling_correction_fails():
    with pytest.raises(model.ModelError):
        model.small_signal(WIDTHS, [-0.1 * w for w in WIDTHS], 0.0, 1.0)


def test_per_cycle_step_corrects_by_k():
    tables = made_up_tables(k=0.2, advance=0.0)
    loop = model.build(tables, 20, 93, 16, ki=10)
    # Put the ring on frequency and make the integral path negligible, then start 10 ps late
    loop.unit_s = 1e-20
    loop.period0_s = 1 / (20 * 250e6) - 32 * loop.unit_s
    errors, _ = model.per_cycle(loop, 4, error0=10e-12, code0=32.0)
    assert errors[1] == pytest.approx(8e-12, rel=0.02)
    assert errors[2] == pytest.approx(6.4e-12, rel=0.05)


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
    tables = made_up_tables(k=0.2)
    # Measure band 93's own line on the group fit, as the band run does
    tables["points"] = [[93, code, fits.period(tables, 93, code)] for code in (16, 48)]
    fit = model.loop_fit(tables, {20: {"band": 93, "ptrim": 16, "integral": 31.0, "lock_us": 2.0}}, n=20)
    assert fit.band == 93 and fit.ptrim == 16 and fit.ndiv == 20
    assert fit.s_dn == pytest.approx(0.2)
    assert fit.s_up == pytest.approx(0.25)
    assert fit.s_both == pytest.approx(0.3e-12 / 60e-12)
    assert fit.period0 + fit.period_unit * fit.lock_code == pytest.approx(200e-12)


def test_loop_fit_refuses_band_without_own_line():
    tables = made_up_tables(k=0.2)
    tables["points"] = [[94, code, fits.period(tables, 94, code)] for code in (16, 48)]
    with pytest.raises(model.ModelError):
        model.loop_fit(tables, {20: {"band": 93, "ptrim": 16, "integral": 31.0, "lock_us": 2.0}}, n=20)
