"""Divider-case point of the DCO bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dco as bench  # noqa: E402
from coctick import dco  # noqa: E402


def made_up_table():
    # Two bands 2 ps apart, 0.05 ps a unit
    measured = {}
    for code in (100, 101):
        period = 150e-12 + (code - 100) * 2e-12
        measured[("band", code, 0)] = (1 / period, 0.0)
        measured[("band", code, dco.UNITS)] = (1 / (period + dco.UNITS * 0.05e-12), 0.0)
    return measured


def test_table_point_picks_code_nearest_middle():
    # Band 100 reaches 151.6 ps at code 32, band 101 cannot
    assert bench.table_point_for(made_up_table(), [100, 101], 1 / 151.6e-12) == (100, 32)
    assert bench.table_point_for(made_up_table(), [101, 100], 1 / 153.6e-12) == (101, 32)


def test_table_point_out_of_reach_fails():
    with pytest.raises(dco.DcoError):
        bench.table_point_for(made_up_table(), [100, 101], 1e9)


def straight_pulses(phases, gains, kick=0.2e-12):
    """Pulse records at each unwrapped phase: UP and DN straight with the given (up, dn) gains, one kick."""
    records = []
    for phase, (up, dn) in zip(phases, gains):
        for width in (0.0, 1e-12, 2e-12, 5e-12, 10e-12, 30e-12):
            for direction, gain, sign in (("up", up, 1.0), ("dn", dn, -1.0)):
                records.append(dict(direction=direction, width=width, target=phase % 1.0, unwrapped=phase,
                                    landing=phase % 1.0, correction=gain * width + sign * kick))
    return records


def test_lock_figures_at_each_phase_and_worst_in_both_orders():
    # Straight curves, K_up 0.22 and K_dn 0.20 at the first phase, 0.20 and 0.25 at the second
    pulses = straight_pulses([0.6, 0.7], [(0.22, 0.20), (0.20, 0.25)])
    found = bench.lock_figures(pulses, {16: 0.6, 24: 0.7}, 0.2)
    assert found["k_ratio_n16"] == pytest.approx(1.1)
    assert found["k_ratio_n24"] == pytest.approx(0.8)
    assert found["kick_ps_n16"] == pytest.approx(0.2)
    assert found["corr_up_te10_ps_n16"] == pytest.approx(2.4)
    assert found["corr_dn_te10_ps_n24"] == pytest.approx(2.3)
    # Check the worst ratio is the one furthest from 1, whichever N comes first
    assert found["k_ratio_lock_worst"] == pytest.approx(0.8)
    swapped = bench.lock_figures(straight_pulses([0.6, 0.7], [(0.20, 0.25), (0.22, 0.20)]), {24: 0.7, 16: 0.6}, 0.2)
    assert swapped["k_ratio_lock_worst"] == pytest.approx(0.8)
    # UP 0.22 and DN 0.20 about a mean of 0.21 are 4.8 % off it
    assert found["gain_spread_pct_n16"] == pytest.approx(100 / 21, rel=1e-6)
    assert found["k_over_held_n16"] == pytest.approx(1.05)


def test_lock_figures_outside_the_sweep_fails():
    pulses = straight_pulses([0.6, 0.7], [(0.2, 0.2), (0.2, 0.2)])
    with pytest.raises(dco.DcoError):
        bench.lock_figures(pulses, {16: 0.8}, 0.2)


def test_finer_runs_once_more_with_gear_at_half_the_step_on_a_collapse():
    calls = []

    def collapsing(value, step, method="trap"):
        calls.append((step, method))
        if method == "trap":
            raise bench.ngspice.SimulationError("deck: 'Timestep too small'")
        return value * step

    assert bench.finer(collapsing, 4e-12, 2.0) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert calls == [(4e-12, "trap"), (2e-12, "gear")]


def test_finer_keeps_a_deck_set_to_gear_and_halves_its_step():
    calls = []

    def first_collapses(step, method="trap"):
        calls.append((step, method))
        if len(calls) == 1:
            raise bench.ngspice.SimulationError("deck: 'Timestep too small'")
        return step

    assert bench.finer(first_collapses, 3e-12, method="gear") == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert calls == [(3e-12, "gear"), (1.5e-12, "gear")]


def test_finer_passes_other_failures_and_a_second_collapse():
    def broken(step, method="trap"):
        raise bench.ngspice.SimulationError("deck: 'no such command'")

    with pytest.raises(bench.ngspice.SimulationError):
        bench.finer(broken, 4e-12)
    calls = []

    def always(step, method="trap"):
        calls.append(method)
        raise bench.ngspice.SimulationError("deck: 'Timestep too small'")

    with pytest.raises(bench.ngspice.SimulationError):
        bench.finer(always, 4e-12)
    assert calls == ["trap", "gear"]


def ptrim_steps(moves, resolution=0.002e-12):
    """pulse_response's step records of 15 to 16 and back with the given advances."""
    return [dict(start=start, end=end, advance_s=move, resolution_s=resolution)
            for (start, end), move in zip([(15, 16), (16, 15)], moves)]


@pytest.mark.parametrize("moves", [[0.03e-12, -0.05e-12], [-0.05e-12, 0.03e-12]])
def test_step_figures_take_the_largest_move_in_both_orders(moves):
    found = bench.step_figures(ptrim_steps(moves))
    assert found["ptrim_step_phase_ps"] == pytest.approx(0.05, abs=1e-9)
    assert found["ptrim_step_resolution_ps"] == pytest.approx(0.002, abs=1e-9)


def test_step_figures_without_steps_or_resolution_fail():
    with pytest.raises(dco.DcoError):
        bench.step_figures([])
    with pytest.raises(dco.DcoError):
        bench.step_figures(ptrim_steps([0.03e-12, -0.05e-12], resolution=0.03e-12))
    with pytest.raises(dco.DcoError):
        bench.step_figures(ptrim_steps([0.03e-12, float("nan")]))


def drift_ring(calls):
    """A stand-in for dco.ring_run: 200 ps at 0.7 V and -40 C, 2 ps slower for each 10 mV lower, 0.02 ps slower
    for each degree hotter, 50 fs a unit from integral 32; records each call."""

    def ring_run(vdd, folder, name, segments, step, temp, own_supply=False, method="trap"):
        calls.append(dict(vdd=vdd, temp=temp, own_supply=own_supply, codes=[
            sum(point[f"therm{k}"] for k in range(dco.UNITS)) for point, _, _ in segments]))
        found = []
        for code in calls[-1]["codes"]:
            period = 200e-12 + (0.7 - vdd) * 200e-12 + (temp + 40) * 0.02e-12 + (code - 32) * 50e-15
            found.append((1 / period, 1e-3))
        return found

    return ring_run


@pytest.mark.parametrize("temp, other", [(-40.0, 105.0), (105.0, -40.0)])
def test_drift_run_known_answer_at_either_end(monkeypatch, tmp_path, temp, other):
    calls = []
    monkeypatch.setattr(dco, "ring_run", drift_ring(calls))
    found = bench.drift_run(0.7, tmp_path, 98, 200e-12, 4e-12, temp)
    # 35 mV lower is 7 ps slower, 140 units; 145 degrees hotter is 2.9 ps slower, 58 units
    assert found["drift_supply_low_units"] == pytest.approx(140.0, rel=1e-6)
    assert found["drift_supply_high_units"] == pytest.approx(-140.0, rel=1e-6)
    assert found["drift_temp_range_units"] == pytest.approx(58.0, rel=1e-6)
    assert found["drift_unit_fs"] == pytest.approx(50.0, rel=1e-6)
    # Check the point's own deck alone times the unit, and only the moved supplies take their own source
    assert {(call["vdd"], call["temp"], call["own_supply"], tuple(call["codes"])) for call in calls} == {
        (0.7, temp, False, (32, 16, 48)), (0.665, temp, True, (32,)), (0.735, temp, True, (32,)),
        (0.7, other, False, (32,))}
    assert len(calls) == 4


def test_drift_run_of_a_ring_that_does_not_slow_with_the_code_fails(monkeypatch, tmp_path):
    def backwards(vdd, folder, name, segments, step, temp, own_supply=False, method="trap"):
        return [(5e9 + 1e7 * index, 1e-3) for index in range(len(segments))]

    monkeypatch.setattr(dco, "ring_run", backwards)
    with pytest.raises(dco.DcoError):
        bench.drift_run(0.7, tmp_path, 98, 200e-12, 4e-12, -40.0)
