"""Tests of the enable gating judge"""

import math

import numpy as np
import pytest

from coctick import gating

VDD = 0.7
RAMP = 10e-12
STEP = 1e-12
PLAN = {"div_rst": 60e-12, "ref_en": 60e-12, "div_en": 60e-12}
# Reference edges: launch, release, two counted edges, the compared one is the fourth, then the sampling edge
REF = (0.3e-9, 4.3e-9, 8.3e-9, 12.3e-9, 16.3e-9)
# PFD clock to output and the reset that follows the later edge
CLOCK_TO_OUT = 20e-12
RESET = 30e-12
RETIME = REF[3] + 2.04e-9


def trace(time, rises, falls, high_at_start=False):
    """A wave with RAMP-long edges that crosses half the supply at each rise and fall."""
    level = VDD if high_at_start else 0.0
    points_time, points_value = [0.0], [level]
    for moment, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        target = VDD if rising else 0.0
        points_time += [moment - RAMP / 2, moment + RAMP / 2]
        points_value += [level, target]
        level = target
    points_time.append(time[-1])
    points_value.append(level)
    return np.interp(time, points_time, points_value)


def compare(fast, extra_up=(), early_high=None):
    """(time, waves) of a right compare of width 2 with the ring 200 ps fast or slow; extra_up adds UP pulses."""
    time = np.arange(0.0, 17e-9, STEP)
    skew = -200e-12 if fast else 200e-12
    divider = [8.3e-9 + skew, 12.3e-9 + skew, 16.3e-9 + skew]
    delay = PLAN["div_rst"]
    up_rise = REF[3] + CLOCK_TO_OUT
    dn_rise = divider[1] + CLOCK_TO_OUT
    reset = max(up_rise, dn_rise) + RESET
    if early_high is None:
        early_high = not fast
    waves = {
        "ref_clk": trace(time, REF, [edge + 2e-9 for edge in REF]),
        "div_clk": trace(time, divider, [edge + 0.4e-9 for edge in divider]),
        "div_rst": trace(time, [REF[0] + delay], [REF[1] + delay]),
        "ref_en": trace(time, [REF[2] + delay], [REF[0] + delay, REF[3] + delay], high_at_start=True),
        "div_en": trace(time, [divider[0] + delay], [REF[0] + delay, divider[1] + delay], high_at_start=True),
        "pen": trace(time, [], [REF[0] + delay], high_at_start=True),
        # The launch edge sets UP, which the clear ends; then the compared pair
        "up": trace(time, [REF[0] + CLOCK_TO_OUT, up_rise, *[t for t, _ in extra_up]],
                    [REF[0] + delay + 40e-12, reset, *[t + width for t, width in extra_up]]),
        "dn": trace(time, [dn_rise], [reset]),
        "upp": trace(time, [REF[0] + CLOCK_TO_OUT + 10e-12], [REF[0] + delay + 20e-12]),
        "dnp": np.zeros_like(time),
        # The sampler releases the compare's decision on the falling edge after it, over the last one's
        "early": trace(time, [RETIME] if early_high else [], [] if early_high else [RETIME],
                       high_at_start=not early_high),
    }
    return time, waves


@pytest.mark.parametrize("fast", [True, False])
def test_right_compare_passes_with_known_widths(fast):
    time, waves = compare(fast)
    verdict = gating.judge(time, waves, VDD, 2, fast, PLAN, "up")
    assert verdict["false_edges"] == 0
    assert verdict["wrong_sign"] == 0
    # The earlier pulse spans the 200 ps gap and the reset, the later one the reset alone
    first, second = (verdict["dn_width"], verdict["up_width"]) if fast else (verdict["up_width"], verdict["dn_width"])
    assert first == pytest.approx(230e-12, abs=1e-12)
    assert second == pytest.approx(30e-12, abs=1e-12)
    assert verdict["skew"] == pytest.approx(-200e-12 if fast else 200e-12, abs=1e-12)
    assert verdict["early"] == (0 if fast else 1)
    assert verdict["delays"]["ref_en_rise"] == pytest.approx(60e-12, abs=1e-12)


def test_false_pulse_counts():
    # An UP pulse where an enable rising while its clock is high would clock the flop
    time, waves = compare(True, extra_up=[(REF[2] + PLAN["ref_en"] + CLOCK_TO_OUT, 150e-12)])
    verdict = gating.judge(time, waves, VDD, 2, True, PLAN, "up")
    assert verdict["false_edges"] == 1
    waves["dnp"] = trace(time, [9e-9], [9.05e-9])
    assert gating.judge(time, waves, VDD, 2, True, PLAN, "up")["false_edges"] == 2


@pytest.mark.parametrize("fast", [True, False])
def test_wrong_sign_fails_for_either_offset(fast):
    # The waveforms of the other offset judged against this one
    time, waves = compare(not fast)
    assert gating.judge(time, waves, VDD, 2, fast, PLAN, "up")["wrong_sign"] == 1
    # Right pulses but early read the other way
    time, waves = compare(fast, early_high=fast)
    verdict = gating.judge(time, waves, VDD, 2, fast, PLAN, "up")
    assert verdict["false_edges"] == 0
    assert verdict["wrong_sign"] == 1


def test_missing_pulse_and_undecided_early_are_wrong():
    time, waves = compare(True)
    waves["up"] = trace(time, [REF[0] + CLOCK_TO_OUT], [REF[0] + 100e-12])
    verdict = gating.judge(time, waves, VDD, 2, True, PLAN, "up")
    assert verdict["wrong_sign"] == 1
    assert math.isnan(verdict["up_width"])
    time, waves = compare(True)
    waves["early"] = np.full_like(time, VDD / 2)
    assert gating.judge(time, waves, VDD, 2, True, PLAN, "up")["wrong_sign"] == 1


def test_setup_that_misses_the_plan_raises():
    time, waves = compare(True)
    with pytest.raises(gating.GatingError, match="ref_en"):
        gating.judge(time, waves, VDD, 2, True, dict(PLAN, ref_en=30e-12), "up")
    with pytest.raises(gating.GatingError, match="DN"):
        gating.judge(time, waves, VDD, 2, True, PLAN, "dn")
    with pytest.raises(gating.GatingError, match="reference edges"):
        keep = time < 14e-9
        gating.judge(time[keep], {name: wave[keep] for name, wave in waves.items()}, VDD, 2, True, PLAN, "up")
    with pytest.raises(gating.GatingError, match="lack"):
        gating.judge(time, {name: wave for name, wave in waves.items() if name != "early"}, VDD, 2, True, PLAN,
                     "up")


def test_waveform_file_round_trip_and_garbled_files_raise(tmp_path):
    time, waves = compare(False)
    path = tmp_path / "case.txt"
    np.savetxt(path, np.column_stack([time, *[waves[name] for name in gating.WAVES]]))
    read_time, read_waves = gating.read_waves(path)
    assert gating.judge(read_time, read_waves, VDD, 2, False, PLAN, "up")["wrong_sign"] == 0
    with pytest.raises(gating.GatingError):
        gating.read_waves(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2\nnot numbers\n")
    with pytest.raises(gating.GatingError):
        gating.read_waves(garbled)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([time, waves["ref_clk"]]))
    with pytest.raises(gating.GatingError, match="columns"):
        gating.read_waves(short)
