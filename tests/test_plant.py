"""Plant and its measurements"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coctick.plant import (CornerTable, Plant, TrimEndStepPlant, entry_registers, entry_word, group_entries,
                           group_matches, lock_time, main, nearest_code, period_from_codes, phase_errors, share_in_range, worst_code,
                           worth_word)

ROOT = Path(__file__).resolve().parents[1]
TABLES = Path(__file__).resolve().parent / "cases" / "nominal_tables.json"
FITTED_TT = Path(__file__).resolve().parent / "cases" / "fitted_tt_tables.json"
REGISTERS = ROOT / "rtl" / "coctick_regs.sv"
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
    assert lock_time(ref, (np.arange(40) - 20) * 0.3e-12, 0.0, T_REF) == pytest.approx(0.0, abs=1e-15)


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
    assert lock_time(ref, phase_last, 0.0, T_REF) == pytest.approx(ref[61], rel=1e-6, abs=0)

    # A frequency violation after a phase violation: the window ending at edge 90 holds 8 ps of drift
    frequency_last = base.copy()
    frequency_last[20] = 30e-12
    frequency_last[90:] += 8e-12
    assert lock_time(ref, frequency_last, 0.0, T_REF) == pytest.approx(ref[90], rel=1e-6, abs=0)


# Fitted group entries
def entry_data():
    """Nominal table with groups whose periods at integral 32 are whole numbers, for crossings found by hand.

    Group 0 runs at 101 + c, group 1 at 142 + 1.5c, group 2 at 202.5 + 2c and group 3 at 304 + 3c, with units of
    1/32, 1/16, 1/16 and 1/8. One of group 1's steps past code 63 of group 0 (164 + 1.5 = 165.5) lies nearest code
    16 of group 1 (166), worth 2 / (1/16) = 32 units; one of group 2's past code 63 of group 1 (238.5) is code 18,
    worth 32; one of group 3's past code 63 of group 2 (331.5) lies nearest code 9 (331), worth 2.5 / (1/8) = 20.
    One of group 0's steps past code 0 of group 1 (141) is code 40 of group 0, worth 1 / (1/32) = 32; one of group
    1's past code 0 of group 2 (201) lies nearest code 39 (200.5), worth 32; one of group 2's past code 0 of group 3
    (302) lies nearest code 50 (302.5), worth 24.
    """
    data = nominal_data()
    data["groups"] = [
        {"drive": 0, "t0_s": 100.0, "cap_step_s": 1.0, "cap_curve_s": 0.0, "unit_step_s": 1 / 32},
        {"drive": 1, "t0_s": 140.0, "cap_step_s": 1.5, "cap_curve_s": 0.0, "unit_step_s": 1 / 16},
        {"drive": 2, "t0_s": 200.5, "cap_step_s": 2.0, "cap_curve_s": 0.0, "unit_step_s": 1 / 16},
        {"drive": 3, "t0_s": 300.0, "cap_step_s": 3.0, "cap_curve_s": 0.0, "unit_step_s": 1 / 8}]
    return data


ENTRY_ANSWER = {"slower": [16, 18, 9], "faster": [40, 39, 50], "slower_worth": [32, 32, 20],
                "faster_worth": [32, 32, 24], "band_lsb": 28}


def test_group_entries_known_answer():
    table = CornerTable(entry_data())
    assert group_entries(table) == ENTRY_ANSWER
    registers = entry_registers(table)
    assert registers == {"GROUP_ENTRY": 0x091210, "GROUP_ENTRY_FAST": 0x322728, "GROUP_WORTH": 0x142020,
                         "GROUP_WORTH_FAST": 0x182020, "BAND_LSB": 28,
                         "MATCH_SLOW_0": 0x08110E, "MATCH_SLOW_1": 0x07100E, "MATCH_SLOW_2": 0x060F0D,
                         "MATCH_FAST_0": 0x002800, "MATCH_FAST_1": 0x002A2B, "MATCH_FAST_2": 0x002B00}


def test_group_matches_known_answer():
    # Code 63 of group 0 runs at 163 + I/32: on code 14 of group 1 (163 + I/16 at 32 units) the target moves from
    # 32 to 48 and from 67 to 65.5 units, 16 at most; on code 15 from 67 to 41.5, 25.5
    matches = group_matches(CornerTable(entry_data()))
    assert matches["slower"][0] == [14, 17, 8]
    assert matches["slower"][2] == [13, 15, 6]
    # A match that moves the target by more than 22 units is written as 0
    assert matches["faster"][0] == [0, 40, 0]


def test_nearest_code_takes_the_lower_code_on_a_tie():
    assert nearest_code([140.0, 141.0, 142.0], 140.5) == 0
    assert nearest_code([140.0, 141.0, 142.0], 141.4) == 1


def test_group_entries_in_drive_order_of_the_file():
    data = entry_data()
    data["groups"] = data["groups"][::-1]
    assert group_entries(CornerTable(data)) == ENTRY_ANSWER


def test_group_entries_of_the_fitted_tt_table():
    entries = group_entries(CornerTable.load(FITTED_TT))
    assert entries == {"slower": [11, 10, 8], "faster": [49, 49, 53], "slower_worth": [52, 32, 47],
                       "faster_worth": [28, 47, 23], "band_lsb": 35}


def garbled_entry_tables():
    # Group 1 never as slow as group 0's slowest code
    overlapping = entry_data()
    overlapping["groups"][1]["cap_step_s"] = 0.2
    # Group 2 slows and then speeds up again
    bent = entry_data()
    bent["groups"][2]["cap_curve_s"] = -0.05
    # A negative unit makes a negative band LSB
    negative = entry_data()
    negative["groups"][0]["unit_step_s"] = -1 / 32
    # A band LSB beyond the 7-bit field
    wide = entry_data()
    for group in wide["groups"]:
        group["unit_step_s"] /= 8
    return [overlapping, bent, negative, wide]


@pytest.mark.parametrize("data", garbled_entry_tables())
def test_garbled_entry_tables_fail(data):
    table = CornerTable(data)
    with pytest.raises(ValueError):
        group_entries(table)


def test_entry_word_refuses_a_code_outside_its_field():
    assert entry_word([1, 2, 63]) == 0x3F0201
    for codes in ([1, 2, 64], [1, -1, 3], [1, 2], [1.0, 2, 3]):
        with pytest.raises(ValueError):
            entry_word(codes)


def test_worth_word_refuses_a_worth_outside_its_field():
    assert worth_word([1, 32, 127]) == 0x7F2001
    for worths in ([0, 2, 3], [1, 2, 128], [1, 2], [1.0, 2, 3]):
        with pytest.raises(ValueError):
            worth_word(worths)


def test_entries_main_prints_the_registers(tmp_path, capsys):
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(entry_data()))
    assert main(["entries", str(path)]) == 0
    out = capsys.readouterr()
    assert "slower entries (groups 0-1, 1-2, 2-3): 16 18 9" in out.out
    assert "faster entries (groups 0-1, 1-2, 2-3): 40 39 50" in out.out
    assert "slower crossing worths in units: 32 32 20" in out.out
    assert "GROUP_ENTRY = 0x091210" in out.out and "GROUP_WORTH_FAST = 0x182020" in out.out
    assert "BAND_LSB = 28" in out.out
    assert "entries: reading" in out.err


def test_entries_main_fails_on_a_missing_or_garbled_table(tmp_path, capsys):
    assert main(["entries", str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(garbled_entry_tables()[0]))
    assert main(["entries", str(garbled)]) == 1
    assert "entries: failed" in capsys.readouterr().err


RESET_NAMES = {"ENTRY_SLOW_RESET_0": 6, "ENTRY_SLOW_RESET_1": 6, "ENTRY_SLOW_RESET_2": 6,
               "ENTRY_FAST_RESET_0": 6, "ENTRY_FAST_RESET_1": 6, "ENTRY_FAST_RESET_2": 6, "BAND_LSB_RESET": 7}


def reset_values(text):
    """Decimal localparams of the entry registers' reset values, one each at its field's width."""
    values = {}
    for name, width in RESET_NAMES.items():
        found = re.findall(rf"localparam\s+logic\s*\[(\d+):0\]\s*{name}\s*=\s*(\d+)'d(\d+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"{len(found)} decimal localparams {name} found, one expected")
        high, size, value = (int(part) for part in found[0])
        if high + 1 != width or size != width:
            raise ValueError(f"{name} is {high + 1} bits wide, {width} expected")
        values[name] = value
    return values


def test_reset_entries_are_the_fitted_tt_entries():
    entries = group_entries(CornerTable.load(FITTED_TT))
    values = reset_values(REGISTERS.read_text())
    assert [values[f"ENTRY_SLOW_RESET_{field}"] for field in range(3)] == entries["slower"]
    assert [values[f"ENTRY_FAST_RESET_{field}"] for field in range(3)] == entries["faster"]
    assert values["BAND_LSB_RESET"] == entries["band_lsb"]


def test_reset_value_parser_known_answer_and_garbled():
    text = "".join(f"  localparam logic [{width - 1}:0] {name} = {width}'d{index + 3};\n"
                   for index, (name, width) in enumerate(RESET_NAMES.items()))
    assert reset_values(text)["ENTRY_FAST_RESET_0"] == 6
    assert reset_values(text)["BAND_LSB_RESET"] == 9
    for garbled in (text.replace("6'd4", "6'h4"), text + "  localparam logic [5:0] ENTRY_SLOW_RESET_0 = 6'd1;\n",
                    text.replace("[6:0] BAND_LSB_RESET = 7'd9", "[5:0] BAND_LSB_RESET = 6'd9"),
                    text.replace("ENTRY_SLOW_RESET_2", "ENTRY_SLOW_RESET")):
        with pytest.raises(ValueError):
            reset_values(garbled)


# Forced acquire band step
def codes_at(band, fdn, m=10):
    return {"band": band, "therm": (1 << 32) - 1, "dith": 0, "ptrim": 14, "pen": 0, "fdn": fdn, "div_rst": 1, "m": m}


@pytest.mark.parametrize("band, lock_code", [(93, 68.0), (255, -4.0)])
def test_trim_end_step_known_answer(band, lock_code):
    table = CornerTable(nominal_data())
    plant = TrimEndStepPlant(table, beyond=4.0)
    plant.apply_codes(1e-9, codes_at(band, 0))
    assert plant.step is None and plant.period_scale == 1.0
    plant.apply_codes(2e-9, codes_at(band, 1))
    assert plant.step is None

    # Step on the first edge with DN released, so that the band locks at the code past the bank's end
    plant.apply_codes(3e-9, codes_at(band, 0, m=12))
    target = T_REF / 24
    assert plant.step["time"] == 3e-9 and plant.step["lock_code"] == lock_code
    assert plant.period_scale * table.period(band, lock_code) == pytest.approx(target, rel=1e-12, abs=0)
    assert plant.period == pytest.approx(plant.period_scale * table.period(band, 32), rel=1e-12, abs=0)

    # Keep that scale through a later trim
    scale = plant.period_scale
    plant.apply_codes(4e-9, codes_at(band + (1 if band < 255 else -1), 1))
    plant.apply_codes(5e-9, codes_at(band, 0))
    assert plant.period_scale == scale


def test_trim_end_step_needs_a_trim_and_a_positive_distance():
    plant = TrimEndStepPlant(CornerTable(nominal_data()))
    for time in range(1, 5):
        plant.apply_codes(time * 1e-9, codes_at(93, 0))
    assert plant.step is None and plant.period_scale == 1.0
    for beyond in (0.0, -4.0, float("nan")):
        with pytest.raises(ValueError):
            TrimEndStepPlant(CornerTable(nominal_data()), beyond=beyond)
