"""Hold-mode comparison"""

import numpy as np
import pytest

from coctick import hold, model

PERIOD = 200e-12
UNIT = 0.1e-12


def linear_loop(gain=0.25):
    """A 20-division loop whose UP and DN pulses each correct gain times the error, with no pair advance.

    An UP pulse ends at the divider edge that it pulls in, so its correction per width is gain/(1 - gain).
    """
    widths = np.array([0.0, 10e-12, 100e-12])
    return model.Loop(n=20, band=0, ptrim=16, period0_s=PERIOD, unit_s=UNIT, width_s=widths,
                      up_correction_s=gain * widths / (1 - gain), dn_correction_s=gain * widths,
                      pair_advance_s=0.0, sampler_offset_s=0.0)


def period_at(code):
    """Ring period at a code, 20 of which make the reference period at code 30."""
    return PERIOD + UNIT * (code - 30)


def test_phase_step_decays_by_the_gain_each_cycle():
    errors = hold.predict(linear_loop(), -10e-12, np.full(4, 30), period_at)
    assert errors * 1e12 == pytest.approx([-10, -7.5, -5.625, -4.21875, -3.1640625])


def test_integral_step_ramps_by_n_units():
    # One unit slower from the first cycle: 2 ps a cycle, less a quarter of the error
    errors = hold.predict(linear_loop(), 0.0, np.full(3, 31), period_at)
    assert errors * 1e12 == pytest.approx([0, 2, 3.5, 4.625])


def test_zero_shifts_the_rest_point():
    # The loop settles where the PFD's windows balance, not at a zero error
    errors = hold.predict(linear_loop(), 5e-12, np.full(60, 30), period_at, zero=5e-12)
    assert errors[-1] == pytest.approx(5e-12)
    errors = hold.predict(linear_loop(), 0.0, np.full(60, 30), period_at, zero=5e-12)
    assert errors[-1] == pytest.approx(5e-12, abs=1e-15)


def test_reference_move_enters_on_its_compare():
    moves = np.array([0, 0, 4e-12])
    errors = hold.predict(linear_loop(), 0.0, np.full(2, 30), period_at, moves=moves)
    assert errors * 1e12 == pytest.approx([0, 0, -4])


def test_predict_refuses_mismatched_moves():
    with pytest.raises(ValueError):
        hold.predict(linear_loop(), 0.0, np.full(3, 30), period_at, moves=np.zeros(3))
    with pytest.raises(ValueError):
        hold.predict(linear_loop(), float("nan"), np.full(3, 30), period_at)


def test_step_error_is_a_share_of_the_step_response():
    measured = np.array([0, 2.5, 3.5, 5.0]) * 1e-12
    with_step = np.array([0, 2.0, 3.5, 4.0]) * 1e-12
    without = np.zeros(4)
    # Largest difference 1 ps against a 4 ps peak
    assert hold.step_error_pct(measured, with_step, without, range(4)) == pytest.approx(25)
    # A sign-swapped measurement misses by more than the peak
    assert hold.step_error_pct(-measured, with_step, without, range(4)) == pytest.approx(225)


def test_step_error_takes_the_worst_in_either_order():
    measured = np.array([1.0, 0.0, 0.0]) * 1e-12
    with_step = np.zeros(3)
    without = np.array([-4.0, -4.0, -4.0]) * 1e-12
    assert hold.step_error_pct(measured, with_step, without, [0, 1, 2]) == pytest.approx(25)
    assert hold.step_error_pct(measured[::-1], with_step, without, [0, 1, 2]) == pytest.approx(25)
    # Only the judged compares count
    assert hold.step_error_pct(measured, with_step, without, [1, 2]) == 0


def test_step_error_refuses_bad_input():
    with pytest.raises(ValueError):
        hold.step_error_pct(np.zeros(3), np.zeros(3), np.zeros(3), [0])
    with pytest.raises(ValueError):
        hold.step_error_pct(np.zeros(3), np.ones(3), np.zeros(4), [0])
    with pytest.raises(ValueError):
        hold.step_error_pct(np.zeros(3), np.ones(3), np.zeros(3), [3])
    with pytest.raises(ValueError):
        hold.step_error_pct(np.array([0, np.nan, 0]), np.ones(3), np.zeros(3), [0, 1])


def square(time, start, stop, vdd=0.7):
    return np.where((time >= start) & (time < stop), vdd, 0.0)


def test_codes_count_bits_and_dither():
    time = np.linspace(0, 10e-9, 1001)
    bits = [np.full(time.size, 0.7), square(time, 0, 5e-9), np.zeros(time.size)]
    dith = square(time, 2e-9, 3e-9)
    codes = hold.codes_at([1e-9, 2.5e-9, 6e-9], time, bits, dith, 30, 0.7)
    assert codes.tolist() == [32, 33, 31]


def test_codes_refuse_unbracketed_or_broken_bits():
    time = np.linspace(0, 10e-9, 1001)
    high, low = np.full(time.size, 0.7), np.zeros(time.size)
    with pytest.raises(ValueError):
        hold.codes_at([1e-9], time, [high, high], low, 30, 0.7)
    with pytest.raises(ValueError):
        hold.codes_at([1e-9], time, [low, low], low, 30, 0.7)
    with pytest.raises(ValueError):
        hold.codes_at([1e-9], time, [high, low, high, low], low, 30, 0.7)


def test_ring_period_from_edges():
    edges = 1e-9 + 200e-12 * np.arange(20)
    assert hold.ring_period(edges, 1e-9, 3e-9) == pytest.approx(200e-12)
    with pytest.raises(ValueError):
        hold.ring_period(edges, 1e-9, 1.5e-9)
    assert hold.ring_period(edges, 1e-9, 1.7e-9) == pytest.approx(200e-12)


def pulse_rows(rises, width=40e-12):
    return np.column_stack([rises, np.asarray(rises) + width])


def test_loop_zero_from_compares():
    edges = 1e-9 + 4e-9 * np.arange(6)
    errors = np.array([-17, 34, 27, 20, -5, 1]) * 1e-12
    # UP rises 50 ps after the reference edge, DN 50 ps after the divider edge less a 4 ps zero
    up = pulse_rows(edges + 50e-12)
    dn = pulse_rows(edges + errors + 4e-12 + 50e-12)
    assert hold.loop_zero(*hold.window_delays(edges, errors, up, dn)) == pytest.approx(-4e-12)
    assert hold.loop_zero(*hold.window_delays(edges[::-1], errors[::-1], up[::-1], dn[::-1])) == pytest.approx(-4e-12)
    # Swapped UP and DN fall as the error grows
    with pytest.raises(ValueError):
        hold.loop_zero(*hold.window_delays(edges, errors, dn, up))


def test_window_delays_skip_compares_without_both_pulses():
    edges = 1e-9 + 4e-9 * np.arange(3)
    errors = np.array([-5, 0, 5]) * 1e-12
    up = pulse_rows(edges[:2] + 50e-12)
    kept, delays = hold.window_delays(edges, errors, up, pulse_rows(edges + errors + 50e-12))
    assert kept * 1e12 == pytest.approx([-5, 0])
    assert delays * 1e12 == pytest.approx([-5, 0])


def test_loop_zero_refuses_too_few_or_flat_compares():
    with pytest.raises(ValueError):
        hold.loop_zero(np.zeros(6), np.zeros(6))
    errors = np.array([-17, 34, 27, 20, -5, 1]) * 1e-12
    with pytest.raises(ValueError):
        hold.loop_zero(errors[:3], errors[:3])
    with pytest.raises(ValueError):
        hold.loop_zero(errors, np.append(errors[:-1], np.nan))
    with pytest.raises(ValueError):
        hold.window_delays(np.arange(6) * 4e-9, np.append(errors[:-1], np.nan), [], [])
