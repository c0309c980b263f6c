"""Loop model under drift"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from coctick import drift as drifting
from coctick import drift_model, fits, model
from coctick.plant import CornerTable, entry_registers

CASES = Path(__file__).resolve().parent / "cases"
N = 20
# The corner's own point of the tt drift object
OWN = (0.7, 25.0)


def say(message):
    print(f"test_drift_model: {message}", file=sys.stderr, flush=True)


@pytest.fixture(scope="module")
def tables():
    return json.loads((CASES / "fitted_tt_tables.json").read_text())


@pytest.fixture(scope="module")
def drift(tables):
    return drifting.Drift(tables["drift"])


def plan_between(drift, start, end, rate=drifting.RAMP_RATE):
    """A ramp from one (supply, temperature) to another at rate units of the drift band a cycle."""
    units = drift.units(drift.factor(*end) - drift.factor(*start))
    return {"start": start, "end": end, "units": units, "cycles": max(1, int(math.ceil(abs(units) / rate)))}


def own_loop(tables, **options):
    """Loop in lock at the corner's own point, on the band nearest in frequency with the pulse entry's ptrim."""
    band, ptrim = drift_model.nearest_start(tables, 1.0, N)
    return drift_model.DriftLoop(tables, band, ptrim, 1.0, n=N, **options)


def window_ppm_of(trace, period):
    """drift.window_ppm on the divider edges of a trace: each reference edge plus its phase error."""
    return drifting.window_ppm([index * period + entry[0] for index, entry in enumerate(trace)], period)


def check_worsts(found, trace, period):
    """The run's worst phase error and 16-cycle frequency error agree with those of its own edges.

    The edge times lose about 1e-19 s to rounding a millisecond into the run, hence the ppm's tolerance.
    """
    errors = np.array([entry[0] for entry in trace])
    assert found["worst_error_s"] == pytest.approx(np.max(np.abs(errors)), rel=1e-12)
    assert found["worst_ppm"] == pytest.approx(window_ppm_of(trace, period), rel=1e-6)


def test_start_band_of_the_tt_tables(tables):
    # The fits' cold start at N = 20 chose band 98 and ptrim 11 at the corner's own point
    assert drift_model.nearest_start(tables, 1.0, N) == (98, 11)
    # A ring 5 % faster needs a slower band, one 5 % slower a faster one
    assert drift_model.nearest_start(tables, 0.95, N)[0] > 98
    assert drift_model.nearest_start(tables, 1.05, N)[0] < 98


def test_correction_table_follows_the_pulse_curves(tables):
    loop = own_loop(tables)
    for error in (-60e-12, -7.3e-12, -0.04e-12, 0.0, 0.03e-12, 2.45e-12, 9.99e-12, 95e-12, 240e-12):
        grid = drift_model.TABLE_STEP_S
        table = loop.up_table if error >= 0 else loop.dn_table
        x = abs(error) / grid
        index = int(x)
        found = table[index] + (table[index + 1] - table[index]) * (x - index)
        assert found == pytest.approx(model.proportional(loop.loop, error), abs=5e-15)
    # An UP pulse advances the divider edge, a DN pulse retards it
    assert loop.up_table[50] < 0 < loop.dn_table[50]


def test_no_drift_holds_lock_without_a_band_step(tables):
    loop = own_loop(tables)
    start = loop.integ
    trace = []
    found = loop.run({"start": OWN, "end": OWN, "cycles": 20000, "units": 0.0}, trace=trace)
    say(drift_model.describe(found))
    assert found["band_steps"] == []
    assert found["lol_cycles"] == 0 and found["lock_clear_cycles"] == 0 and found["slew_cycles"] == 0
    assert found["lock_end"] and found["state_end"] == "track"
    assert found["net_most"] < drift_model.SLEW_LIMIT
    assert abs(loop.integ - start) <= drift_model.UNIT // 16
    assert found["worst_error_s"] < 5e-12
    check_worsts(found, trace, 1 / loop.f_ref)


def test_rising_integral_steps_to_the_slower_band_by_its_worth(tables, drift):
    # Cool the ring by 5 C: it speeds up by about 20 units, so the integral rises past 60
    loop = own_loop(tables)
    trace = []
    found = loop.run(plan_between(drift, OWN, (0.7, 20.0)), trace=trace)
    say(drift_model.describe(found))
    assert len(found["band_steps"]) == 1
    step = found["band_steps"][0]
    lsb = entry_registers(CornerTable(tables))["BAND_LSB"]
    assert (step["band_from"], step["band_to"], step["state"]) == (98, 99, "track")
    assert step["integral_before"] == 60.0
    assert step["worth"] == lsb == 35
    assert step["integral_after"] == step["integral_before"] - lsb
    # Band 99 is the slower one
    periods = [sum(fits.band_line(tables, band) * np.array([1, 32])) for band in (98, 99)]
    assert periods[1] > periods[0]
    assert step["outcome"] == "settled" and step["travel"] < 6
    assert found["lol_cycles"] == 0 and found["lock_clear_cycles"] == 0
    check_worsts(found, trace, 1 / loop.f_ref)


def test_learnt_worth_serves_the_second_step_of_the_same_band_and_direction(tables, drift):
    loop = own_loop(tables)
    legs = [(OWN, (0.7, 20.0)), ((0.7, 20.0), (0.7, 30.0)), ((0.7, 30.0), (0.7, 20.0))]
    steps = []
    for start, end in legs:
        trace = []
        found = loop.run(plan_between(drift, start, end), hold=0, trace=trace)
        say(f"{start} to {end}: " + drift_model.describe(found))
        steps += found["band_steps"]
        check_worsts(found, trace, 1 / loop.f_ref)
    assert [(step["band_from"], step["band_to"]) for step in steps] == [(98, 99), (99, 98), (98, 99)]
    first, back, again = steps
    assert first["worth"] == back["worth"] == 35
    learnt = math.floor(first["change"] * 16) / 16
    assert abs(learnt - 35) >= 0.5
    assert again["worth"] == learnt
    assert again["integral_after"] == pytest.approx(again["integral_before"] - learnt, abs=1e-9)
    assert again["travel"] < first["travel"]


def test_step_miss_clears_the_lock_flag_and_recovers(tables, drift):
    # A band LSB 8 units short of the step's own worth (36.3 units) misses by more than the 6-unit limit
    loop = own_loop(tables)
    loop.registers.band_lsb = 28
    found = loop.run(plan_between(drift, OWN, (0.7, 20.0)))
    say(drift_model.describe(found))
    step = found["band_steps"][0]
    assert step["worth"] == 28 and step["integral_after"] == 32.0
    assert step["travel"] > 6
    assert found["lock_clears"][0][1] == "a step miss"
    # Acquire's first gain takes up the miss before a slew, and the settled change is learnt
    assert step["outcome"] == "settled" and found["slew_cycles"] == 0
    assert len(loop.learnt) == 1 and abs(loop.learnt[0][1] / 16 - 36.3) <= 2.0
    assert found["lock_end"] and found["lol_cycles"] == 0


def test_fast_ramp_slews_and_recovers_at_acquire_gain(tables, drift):
    # Twice the most that the track gain can follow holds the signs on one side
    loop = own_loop(tables)
    found = loop.run(plan_between(drift, OWN, (0.7, 22.0), rate=2.0 / 1024))
    say(drift_model.describe(found))
    assert found["net_most"] >= drift_model.SLEW_LIMIT
    assert found["slew_cycles"] > 0
    assert found["lock_clears"][0][1] == "a slew"
    assert found["lol_cycles"] == 0


def test_drift_past_every_band_reaches_lol(tables, drift):
    # Scale the part so that the slowest band locks at code 40, then speed the ring up by 39 units
    period0, unit = fits.band_line(tables, 255)
    scale = 1 / (N * tables["f_ref_hz"] * (period0 + 40 * unit))
    band, ptrim = 255, drift_model.nearest_start(tables, 1.0, N)[1]
    loop = drift_model.DriftLoop(tables, band, ptrim, 1.0, n=N, period_scale=scale)
    trace = []
    found = loop.run(plan_between(drift, OWN, (0.7, 15.0)), trace=trace)
    say(drift_model.describe(found))
    assert found["band_steps"] == []
    assert found["lol_first"] is not None and found["lol_cycles"] > 0
    assert trace[found["lol_first"]][1] == drift_model.TOP
    assert all(entry[1] < drift_model.TOP for entry in trace[:found["lol_first"]])
    assert found["stopped"] is not None and found["stopped"] > found["lol_first"]


def garbled(tables, change):
    broken = json.loads(json.dumps(tables))
    change(broken)
    return broken


@pytest.mark.parametrize("change", [
    lambda t: t.pop("drift"), lambda t: t.update(drift=[]), lambda t: t["drift"].pop("temp_c"),
    lambda t: t["drift"].update(supply_v=[0.665, 0.7]),
    lambda t: t["drift"].update(supply_period_s=[2.2e-10, float("nan"), 1.8e-10]),
])
def test_garbled_drift_object_fails(tables, change):
    with pytest.raises(ValueError):
        drift_model.DriftLoop(garbled(tables, change), 98, 11, 1.0, n=N)


@pytest.mark.parametrize("plan", [
    None, {}, {"start": OWN, "cycles": 100}, {"start": OWN, "end": OWN}, {"start": OWN, "end": OWN, "cycles": 0},
    {"start": OWN, "end": OWN, "cycles": 10.5}, {"start": OWN, "end": OWN, "cycles": True},
    {"start": OWN, "end": (0.7,), "cycles": 100}, {"start": OWN, "end": (0.7, float("nan")), "cycles": 100},
    {"start": OWN, "end": (0.9, 25.0), "cycles": 100}, {"start": (0.7, -60.0), "end": OWN, "cycles": 100},
    {"start": "0.7 V", "end": OWN, "cycles": 100},
])
def test_garbled_plan_fails(tables, plan):
    loop = own_loop(tables)
    with pytest.raises(ValueError):
        loop.run(plan)


def test_start_outside_the_bank_fails(tables):
    # Band 98 cannot hold a ring 5 % faster within its 64 units
    with pytest.raises(drift_model.DriftModelError):
        drift_model.DriftLoop(tables, 98, 11, 0.95, n=N)
