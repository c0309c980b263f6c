"""Drift lines and ramp plans"""

import copy

import numpy as np
import pytest

from coctick.drift import Drift, DriftError, conditions_at, part, ramp_plan, supply_end, window_ppm

UNIT = 40e-15


def drift_data(supply=0.70, temperature=25.0):
    """Period 200 ps at the corner: +10 % at 5 % less supply, -8 % at 5 % more, 204 ps at 105 C and 192 ps at
    -40 C (the corner's own period at either end where the corner lies there)."""
    temperatures = sorted({-40.0, temperature, 105.0})
    periods = {-40.0: 192e-12, 105.0: 204e-12}
    periods[temperature] = 200e-12
    return {"band": 98, "integral": 32, "unit_step_s": UNIT,
            "supply_v": [0.95 * supply, supply, 1.05 * supply],
            "supply_period_s": [220e-12, 200e-12, 184e-12],
            "temp_c": temperatures, "temp_period_s": [periods[value] for value in temperatures]}


def test_factor_adds_both_lines():
    drift = Drift(drift_data())
    assert drift.temperature == 25.0 and drift.supply == 0.70
    assert drift.factor(0.70, 25.0) == pytest.approx(1.0)
    assert drift.factor(0.665, 25.0) == pytest.approx(1.10)
    assert drift.factor(0.735, 105.0) == pytest.approx(1.0 - 0.08 + 0.02)
    # Halfway down the supply line and halfway up the cold side of the temperature line
    assert drift.factor(0.6825, -7.5) == pytest.approx(1.0 + 0.05 - 0.02)
    assert drift.units(0.01) == pytest.approx(0.01 * 200e-12 / UNIT)


def test_factor_refuses_points_off_the_lines():
    drift = Drift(drift_data())
    for supply, temperature in ((0.6, 25.0), (0.8, 25.0), (0.7, -50.0), (0.7, 125.0)):
        with pytest.raises(DriftError):
            drift.factor(supply, temperature)


def test_corner_at_a_temperature_end():
    drift = Drift(drift_data(supply=0.665, temperature=105.0))
    assert drift.temperature == 105.0
    assert drift.factor(0.665, -40.0) == pytest.approx(192 / 200)


def garbled_drifts():
    missing = drift_data()
    del missing["temp_period_s"]
    descending = drift_data()
    descending["supply_v"] = descending["supply_v"][::-1]
    negative = drift_data()
    negative["supply_period_s"][0] = -1e-12
    unshared = drift_data()
    unshared["temp_period_s"] = [191e-12, 199e-12, 205e-12]
    short = drift_data()
    short["supply_v"] = short["supply_v"][:2]
    return [missing, descending, negative, unshared, short, "drift"]


@pytest.mark.parametrize("data", garbled_drifts())
def test_garbled_drift_fails(data):
    with pytest.raises(DriftError):
        Drift(data)


def test_supply_end_stays_in_the_range():
    assert supply_end(Drift(drift_data(0.665))) == [pytest.approx(0.69825)]
    assert supply_end(Drift(drift_data(0.735))) == [pytest.approx(0.69825)]
    assert supply_end(Drift(drift_data(0.70))) == [pytest.approx(0.665), pytest.approx(0.735)]


def test_ramp_plan_takes_the_largest_change():
    # Falling supply (+10 %) and heating from -40 to 105 C (+6 %) add to 16 %
    drift = Drift(drift_data())
    plan = ramp_plan(drift, rate=0.5)
    assert plan["start"] == (0.70, -40.0) and plan["end"] == (pytest.approx(0.665), 105.0)
    assert plan["factor_end"] - plan["factor_start"] == pytest.approx(0.16)
    assert plan["units"] == pytest.approx(0.16 * 200e-12 / UNIT)
    assert plan["cycles"] == int(np.ceil(plan["units"] / 0.5))

    # With the lines' signs swapped, the ramp goes the other way
    swapped = drift_data()
    swapped["supply_period_s"] = [184e-12, 200e-12, 220e-12]
    plan = ramp_plan(Drift(swapped), rate=0.5)
    assert plan["end"][0] == pytest.approx(0.735) and plan["units"] == pytest.approx(0.16 * 200e-12 / UNIT)


def test_conditions_at_clamps_to_the_ends():
    plan = {"start": (0.70, -40.0), "end": (0.665, 105.0), "cycles": 100}
    assert conditions_at(plan, -5) == (0.70, -40.0)
    assert conditions_at(plan, 50) == (pytest.approx(0.6825), pytest.approx(32.5))
    assert conditions_at(plan, 500) == (pytest.approx(0.665), pytest.approx(105.0))


def test_window_ppm_known_answer():
    period = 4e-9
    times = np.arange(200) * period
    assert window_ppm(times, period) == pytest.approx(0.0, abs=1e-6)
    # One 16-period window 200 ppm fast
    fast = times.copy()
    fast[100:] -= 16 * period * 200e-6
    assert window_ppm(fast, period) == pytest.approx(200.0, rel=1e-3)
    slow = times.copy()
    slow[100:] += 16 * period * 100e-6
    assert window_ppm(slow, period) == pytest.approx(100.0, rel=1e-3)


def test_window_ppm_garbled():
    period = 4e-9
    for times in (np.arange(10) * period, np.arange(100)[::-1] * period, [np.nan] * 40):
        with pytest.raises(DriftError):
            window_ppm(times, period)


def test_part_cuts_the_plan_at_its_units():
    drift = Drift(drift_data())
    plan = ramp_plan(drift, rate=0.5)
    cut = part(plan, drift, units=plan["units"] / 4)
    assert cut["start"] == plan["start"] and cut["cycles"] == round(plan["cycles"] / 4)
    assert cut["end"][0] == pytest.approx(0.70 - 0.035 / 4, rel=1e-3)
    assert cut["factor_end"] == pytest.approx(drift.factor(*cut["end"]))
    assert part(plan, drift, units=10 * plan["units"]) == plan
    with pytest.raises(DriftError):
        part(plan, drift, units=0)
