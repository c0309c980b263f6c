"""Plant and its measurements"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from coctick.plant import (CornerTable, Plant, lock_time, period_from_codes, phase_errors, share_in_range,
                           worst_code)

TABLES = Path(__file__).resolve().parent / "cases" / "nominal_tables.json"
T_REF = 4e-9


def nominal_data():
    return json.loads(TABLES.read_text())


def test_period_from_codes_known_answer():
    table = CornerTable(nominal_data())
    group = table.groups[1]
    therm = (1 << 32) - 1
    idle = group["t0_s"] + 29 * group["cap_step_s"] + 33 * group["unit_step_s"]
    assert period_from_codes(table, 93, therm, 1, 14, 0) == pytest.approx(idle, rel=1e-12, abs=0)

    # DN held adds the bits of ptrim 14 (2, 4 and 8)
    held = sum(table.dn_step_s[bit] for bit in (1, 2, 3))
    assert period_from_codes(table, 93, therm, 1, 14, 1) == pytest.approx(idle + held, rel=1e-12, abs=0)

    # Higher codes run slower in every group
    assert table.period(93, 33) > table.period(93, 32)
    assert table.period(94, 32) > table.period(93, 32)


def test_held_step_scales_with_group_unit():
    table = CornerTable(nominal_data())
    ratio = table.groups[2]["unit_step_s"] / table.groups[1]["unit_step_s"]
    assert table.held_dn_step(150, 14) == pytest.approx(ratio * table.held_dn_step(93, 14), rel=1e-12, abs=0)


def test_garbled_tables_fail():
    missing = nominal_data()
    del missing["div_delay_s"]
    with pytest.raises(ValueError):
        CornerTable(missing)
    short = nominal_data()
    short["dn_step_s"] = short["dn_step_s"][:4]
    with pytest.raises(ValueError):
        CornerTable(short)
    text = nominal_data()
    text["groups"][0]["t0_s"] = "fast"
    with pytest.raises(ValueError):
        CornerTable(text)
    unordered = nominal_data()
    unordered["pulse"][0]["width_s"] = list(reversed(unordered["pulse"][0]["width_s"]))
    with pytest.raises(ValueError):
        CornerTable(unordered)


def test_phase_errors_known_answer_and_sign():
    ref = np.arange(10) * T_REF
    late = phase_errors(ref, ref + 5e-12, T_REF)
    early = phase_errors(ref, ref - 7e-12, T_REF)
    assert np.allclose(late, 5e-12, rtol=0, atol=1e-18)
    assert np.allclose(early, -7e-12, rtol=0, atol=1e-18)


def test_phase_errors_mark_missing_edges():
    ref = np.arange(6) * T_REF
    div = np.delete(ref + 3e-12, 2)
    errors = phase_errors(ref, div, T_REF)
    assert math.isnan(errors[2])
    assert np.allclose(np.delete(errors, 2), 3e-12, atol=1e-18)


def test_phase_errors_garbled_input_fails():
    with pytest.raises(ValueError):
        phase_errors([0.0, float("nan")], [0.0], T_REF)
    with pytest.raises(ValueError):
        phase_errors([[0.0]], [0.0], T_REF)
    with pytest.raises(ValueError):
        phase_errors([0.0], [0.0], 0.0)


def test_lock_time_known_answer():
    ref = np.arange(200) * T_REF
    errors = np.where(np.arange(200) < 50, 100e-12 * 0.9 ** np.arange(200), 1e-12)
    errors[:50] = np.maximum(errors[:50], 25e-12)
    assert lock_time(ref, errors, -T_REF, T_REF) == pytest.approx(ref[50] + T_REF, abs=1e-15)


def test_lock_time_frequency_limit():
    # 0.5 ps a cycle is 125 ppm, inside 20 ps for 40 cycles but never within 100 ppm
    ref = np.arange(40) * T_REF
    ramp = (np.arange(40) - 20) * 0.5e-12
    assert lock_time(ref, ramp, 0.0, T_REF) is None

    # 0.3 ps a cycle is 75 ppm and passes
    assert lock_time(ref, (np.arange(40) - 20) * 0.3e-12, 0.0, T_REF) == pytest.approx(0.0)


def test_lock_time_never_and_garbled():
    ref = np.arange(50) * T_REF
    assert lock_time(ref, np.full(50, 30e-12), 0.0, T_REF) is None
    tail_missing = np.full(50, 1e-12)
    tail_missing[-1] = np.nan
    assert lock_time(ref, tail_missing, 0.0, T_REF) is None
    with pytest.raises(ValueError):
        lock_time(ref, np.zeros(49), 0.0, T_REF)


def test_worst_code_both_orders():
    assert worst_code([30, 10, 50]) == 10
    assert worst_code([50, 10, 30]) == 10
    assert worst_code([54, 9]) == 9
    assert worst_code([9, 54]) == 9
    assert worst_code([60, 5]) == 60
    assert worst_code([5, 60]) == 60


def test_share_and_worst_garbled():
    assert share_in_range([8, 56, 57, 7]) == 0.5
    with pytest.raises(ValueError):
        worst_code([])
    with pytest.raises(ValueError):
        share_in_range([32, float("nan")])


def exact_table():
    """Nominal table scaled so band 93 at code 32 runs at exactly 5 GHz, with no divider delay."""
    data = nominal_data()
    data["div_delay_s"] = 0.0
    table = CornerTable(data)
    return table.scaled(period_scale=200e-12 / table.period(93, 32))


def run_plant(table, ref_offset, cycles=12, seed=3):
    """Close the proportional path alone on fixed codes and return the pair errors and the plant."""
    plant = Plant(table, seed=seed)
    codes = {"band": 93, "therm": (1 << 32) - 1, "dith": 0, "ptrim": 14, "pen": 1, "fdn": 0, "div_rst": 1, "m": 10}
    edges = 0
    samples = []
    while edges < cycles:
        time, kind = plant.next_event()
        if kind == "ref_rise":
            edges += 1
            plant.ref_rise(time, 1, dict(codes, div_rst=int(edges < 2)))
            if edges == 2:
                # Step the reference after the release
                plant.ref_offset = ref_offset
        elif kind == "ref_fall":
            samples.append(plant.ref_fall(time))
        elif kind == "crossing":
            plant.ring_crossing(time)
        elif kind == "div_rise":
            plant.div_rise(time, 1)
        else:
            plant.div_fall(time)
    return [error for _, error in plant.pair_errors], samples, plant


def test_up_pulses_shrink_by_one_plus_gain():
    table = exact_table()
    gain_up = table.proportional_gain(93, 32, 14)[1]
    errors, samples, _ = run_plant(table, 0.0)
    assert errors[0] > 0
    ratios = np.array(errors[1:6]) / np.array(errors[:5])
    assert np.allclose(ratios, 1.0 / (1.0 + gain_up), rtol=1e-6)
    assert samples[2] == 1


def test_dn_pulses_shrink_by_one_minus_gain():
    table = exact_table()
    gain_dn = table.proportional_gain(93, 32, 14)[0]
    assert gain_dn == pytest.approx(0.21, rel=0.01)
    errors, samples, _ = run_plant(table, 250e-12)

    # The step reaches the PFD from the second compare on
    errors = errors[1:]
    assert errors[0] < -200e-12
    ratios = np.array(errors[1:6]) / np.array(errors[:5])
    assert np.allclose(ratios, 1.0 - gain_dn, rtol=1e-6)
    assert samples[4] == 0


def test_ptrim_scales_the_pulse_correction():
    table = exact_table()
    half = table.correction(10e-12, "dn", 20, 93, 7, 200e-12)
    full = table.correction(10e-12, "dn", 20, 93, 14, 200e-12)
    assert half == pytest.approx(full / 2, rel=1e-9, abs=0)
    assert full == pytest.approx(0.21 * 10e-12, rel=0.01, abs=0)


def test_restart_skew_is_one_sided():
    # With no divider delay and an exact period the first UP pulse is the skew shortened by the gain
    table = exact_table()
    gain_up = table.proportional_gain(93, 32, 14)[1]
    for seed in range(20):
        errors, _, plant = run_plant(table, 0.0, cycles=4, seed=seed)
        assert 0.0 <= plant.skews[0] < 200e-12
        assert errors[0] == pytest.approx(plant.skews[0] / (1.0 + gain_up), abs=1e-16)


def kicked_table(kick, slope=0.21, first_width=0.0):
    """Nominal table on exact frequency, every pulse curve straight at slope with the pair's kick in it."""
    data = nominal_data()
    widths = np.array([first_width, 2.5e-12, 5e-12, 10e-12, 20e-12, 30e-12])
    for entry in data["pulse"]:
        entry.update(width_s=widths.tolist(), up_correction_s=(slope * widths + kick).tolist(),
                     dn_correction_s=(slope * widths - kick).tolist(), pair_advance_s=kick)
    table = CornerTable(data)
    return table.scaled(period_scale=200e-12 / table.period(93, 32))


@pytest.mark.parametrize("kick, step", [(2e-12, 0.0), (-2e-12, 250e-12)])
def test_pair_advance_counted_once(kick, step):
    # Every pair below the divider delay corrects slope e and its kick once, UP and DN alike
    slope = 0.21
    table = kicked_table(kick, slope)
    assert table.div_delay_s == 100e-12
    errors, _, _ = run_plant(table, step, cycles=40)
    checked = {"up": 0, "dn": 0}
    for before, after in zip(errors[1:], errors[2:]):
        if 0 < before < table.div_delay_s:
            assert after == pytest.approx(before - (slope * before + kick), rel=0, abs=1e-16)
            checked["up"] += 1
        elif before < 0:
            assert after == pytest.approx(before + (slope * -before - kick), rel=0, abs=1e-16)
            checked["dn"] += 1
    assert checked["up"] >= 3 and checked["dn"] >= 3
    # The loop rests where the kick balances the correction
    assert errors[-1] == pytest.approx(-kick / slope, rel=0.01, abs=0)


def test_correction_below_the_first_width_starts_at_the_pair_advance():
    kick = 0.5e-12
    table = kicked_table(kick, first_width=1e-12)
    assert table.correction(0.0, "up", 20, 93, 14, 200e-12) == pytest.approx(kick, rel=1e-12, abs=0)
    assert table.correction(0.0, "dn", 20, 93, 14, 200e-12) == pytest.approx(-kick, rel=1e-12, abs=0)
    assert table.correction(0.5e-12, "up", 20, 93, 14, 200e-12) == pytest.approx(kick + 0.21 * 0.5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_entry_of_each_n_with_lock_phase(order):
    data = nominal_data()
    for entry in data["pulse"]:
        entry["lock_phase"] = 0.1 * (entry["n"] - 14)
        entry["width_s"] = [1e-12] + entry["width_s"][1:]
    data["pulse"] = data["pulse"][::order]
    table = CornerTable(data)
    assert [table.pulse_entry(n)["band"] for n in (16, 18, 20, 22, 24)] == [143, 104, 93, 84, 50]
    # The old form of three entries ties at 18 and takes the lower N
    data["pulse"] = [entry for entry in data["pulse"] if entry["n"] in (16, 20, 24)]
    assert CornerTable(data).pulse_entry(18)["band"] == 143


def test_lock_time_takes_the_later_violation_in_both_orders():
    ref = np.arange(120) * T_REF
    base = np.full(120, 1e-12)

    # A phase violation after a frequency violation (9 ps of drift, 140 ppm over 16 cycles)
    phase_last = base.copy()
    phase_last[20:30] += np.arange(10) * 1e-12
    phase_last[60] = 30e-12
    assert lock_time(ref, phase_last, 0.0, T_REF) == pytest.approx(ref[61])

    # A frequency violation after a phase violation: the window ending at edge 90 holds 8 ps of drift
    frequency_last = base.copy()
    frequency_last[20] = 30e-12
    frequency_last[90:] += 8e-12
    assert lock_time(ref, frequency_last, 0.0, T_REF) == pytest.approx(ref[90])
