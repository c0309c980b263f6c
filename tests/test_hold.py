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
    assert errors[-1] == pytest.approx(5e-12, rel=1e-6, abs=0)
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


def test_gain_scales_the_proportional_path():
    errors = hold.predict(linear_loop(), -10e-12, np.full(2, 30), period_at, gain=2.0)
    assert errors * 1e12 == pytest.approx([-10, -5, -2.5])
    assert hold.predict(linear_loop(), -10e-12, np.full(2, 30), period_at, gain=0.0) * 1e12 == pytest.approx(-10)


def test_handover_keeps_the_old_code_until_the_switch():
    # Half a period at the old code takes half a period's change off the first cycle: 2 ps less 0.05 ps
    errors = hold.predict(linear_loop(0.0), 0.0, np.full(2, 31), period_at, handover=100e-12, code_before=30)
    assert errors * 1e12 == pytest.approx([0, 1.95, 3.95])
    # A later divider edge leaves the ring less time at the old code
    errors = hold.predict(linear_loop(0.0), 50e-12, np.full(1, 31), period_at, handover=100e-12, code_before=30)
    assert (errors[1] - errors[0]) * 1e12 == pytest.approx(1.975)
    # A step down gives the old code's time back
    errors = hold.predict(linear_loop(0.0), 0.0, np.full(1, 29), period_at, handover=100e-12, code_before=30)
    assert errors[1] * 1e12 == pytest.approx(-1.95, abs=1e-3)
    with pytest.raises(ValueError):
        hold.predict(linear_loop(), 0.0, np.full(1, 31), period_at, handover=100e-12)


def test_switch_delay_from_bit_changes():
    time = np.linspace(0, 10e-9, 100001)
    edges = np.array([1e-9, 5e-9, 9e-9])
    rising = square(time, 1.03e-9, 5.03e-9)
    other = square(time, 5.04e-9, 20e-9)
    assert hold.switch_delay([(edges, time, [rising, other])], 0.7) == pytest.approx(30e-12, abs=0.2e-12)
    assert hold.switch_delay([(edges[::-1], time, [other, rising])], 0.7) == pytest.approx(30e-12, abs=0.2e-12)
    # Runs on their own time axes add their changes
    late = square(time[::2], 9.05e-9, 20e-9)
    found = hold.switch_delay([(edges, time, [rising]), (edges, time[::2], [late, late, late])], 0.7)
    assert found == pytest.approx(50e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        hold.switch_delay([(edges, time, [np.zeros(time.size)])], 0.7)
    with pytest.raises(ValueError):
        hold.switch_delay([([np.nan], time, [rising])], 0.7)


def phase_response(gain, moves):
    """Response of the linear loop to reference moves at compares 0, 1, ..., against a quiet run at lock."""
    moves = np.asarray(moves, dtype=float)
    quiet = hold.predict(linear_loop(), 0.0, np.full(moves.size - 1, 30), period_at, gain=gain)
    stepped = hold.predict(linear_loop(), -moves[0], np.full(moves.size - 1, 30), period_at, moves=moves, gain=gain)
    return stepped - quiet


def test_phase_step_score_known_answers():
    moves = np.array([10e-12, 0, 0, 0, 0])
    measured = phase_response(1.0, moves)
    assert hold.phase_step_score(measured, phase_response(1.0, moves), moves, range(1, 5)) == pytest.approx(0, abs=1e-9)
    # No proportional path makes no correction: it misses the whole of it
    assert hold.phase_step_score(measured, phase_response(0.0, moves), moves, range(1, 5)) == pytest.approx(100)
    # Twice the gain corrects 10(1 - 0.5^k) against 10(1 - 0.75^k): worst 3.125 ps at k = 2 of 6.836 ps at k = 4
    assert hold.phase_step_score(measured, phase_response(2.0, moves), moves, range(1, 5)) == pytest.approx(45.714,
                                                                                                          abs=0.01)


def test_phase_step_score_takes_both_step_signs():
    moves = np.array([20e-12, -50e-12, 0, 0, 0, 0])
    measured = phase_response(1.0, moves)
    assert hold.phase_step_score(measured, phase_response(1.0, moves), moves, range(1, 6)) == pytest.approx(0, abs=1e-9)
    assert hold.phase_step_score(measured, phase_response(0.5, moves), moves, range(1, 6)) > 40
    # A model driven by moves of the wrong sign corrects against the response
    assert hold.phase_step_score(measured, phase_response(1.0, -moves), moves, range(1, 6)) > 100


def integral_response(gain, compares=6):
    quiet = hold.predict(linear_loop(), 0.0, np.full(compares - 1, 30), period_at, gain=gain)
    return hold.predict(linear_loop(), 0.0, np.full(compares - 1, 31), period_at, gain=gain) - quiet


def test_integral_step_score_known_answers():
    measured = integral_response(1.0, 5)
    # r = 0, 2, 3.5, 4.625, 5.469 ps: corrections 0, 0, 0.5, 1.375, 2.531 ps
    assert measured * 1e12 == pytest.approx([0, 2, 3.5, 4.625, 5.46875])
    assert hold.integral_step_score(measured, integral_response(0.0, 5), range(1, 5)) == pytest.approx(100)
    # Twice the gain corrects 0, 0, 1, 2.5, 4.25 ps: worst 1.719 ps of 2.531 ps
    assert hold.integral_step_score(measured, integral_response(2.0, 5), range(1, 5)) == pytest.approx(67.90, abs=0.01)
    assert hold.integral_step_score(measured, measured, range(1, 5)) == 0


def test_correction_score_takes_the_worst_in_either_order():
    measured = np.array([0.0, 1.0, 2.0, 4.0, 3.0])
    predicted = np.array([0.0, 1.0, 1.0, 4.0, 3.0])
    assert hold.correction_score(measured, predicted, np.arange(1, 5)) == pytest.approx(25)
    assert hold.correction_score(measured[::-1], predicted[::-1], np.arange(0, 4)) == pytest.approx(25)


def test_scores_refuse_bad_input():
    measured = integral_response(1.0)
    with pytest.raises(ValueError):
        hold.integral_step_score(measured, measured, range(1, 4))
    with pytest.raises(ValueError):
        hold.integral_step_score(measured, measured[:-1], range(1, 5))
    with pytest.raises(ValueError):
        hold.integral_step_score(np.append(measured[:-1], np.nan), measured, range(1, 5))
    with pytest.raises(ValueError):
        hold.integral_step_score(measured + 1e-12, measured + 1e-12, range(1, 5))
    with pytest.raises(ValueError):
        hold.integral_step_score(measured, measured, range(2, 7))
    moves = np.array([10e-12, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        hold.phase_step_score(phase_response(1.0, moves), phase_response(1.0, moves), moves[:-1], range(1, 5))
    # A run whose response is the bare stimulus holds no correction to score
    with pytest.raises(ValueError):
        hold.phase_step_score(-np.cumsum(moves), -np.cumsum(moves), moves, range(1, 5))


def split_case(jumps, delays, period=200e-12, n=4, offset=0.5e-12):
    """Ring edges with a jump one period after each making edge, divider edges after them, and reference edges
    one reference period apart, offset later than n ring periods."""
    edges, shift, making = [], 0.0, []
    for index in range(n * len(delays) + 2):
        if index >= 3 and (index - 3) % n == 0 and (index - 3) // n < len(jumps):
            shift += jumps[(index - 3) // n]
        if index >= 2 and (index - 2) % n == 0:
            making.append(index)
        edges.append(index * period + shift)
    edges = np.array(edges)
    div = edges[making[:len(delays)]] + np.asarray(delays)
    f_ref = 1 / (n * period + offset)
    ref = div[0] - 3e-12 + np.arange(div.size) / f_ref
    return edges, div, ref, f_ref


def test_split_recovers_each_term():
    edges, div, ref, f_ref = split_case([-1e-12, 2e-12, 0.0], [50e-12, 50.3e-12, 50.1e-12, 50.1e-12])
    found = hold.split_changes(edges, div, ref, 4, 50e-12, f_ref, settle=2)
    assert found["jump"] * 1e12 == pytest.approx([-1, 2, 0], abs=1e-6)
    assert found["period"] * 1e12 == pytest.approx([-0.5] * 3, abs=1e-6)
    assert found["delay"] * 1e12 == pytest.approx([0.3, -0.2, 0], abs=1e-6)
    assert found["reference"] == pytest.approx([0] * 3, abs=1e-18)
    change = np.diff(div - ref)
    total = found["jump"] + found["period"] + found["delay"] - found["reference"]
    assert total == pytest.approx(change, abs=1e-18)


def test_split_refuses_a_wrong_count_or_delay():
    edges, div, ref, f_ref = split_case([0.0, 0.0], [50e-12] * 3)
    with pytest.raises(ValueError):
        hold.split_changes(edges, div, ref, 5, 50e-12, f_ref)
    with pytest.raises(ValueError):
        hold.split_changes(edges, div, ref[:-1], 4, 50e-12, f_ref)
    with pytest.raises(ValueError):
        hold.split_changes(edges, div, ref, 4, float("nan"), f_ref)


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
    assert hold.ring_period(edges, 1e-9, 3e-9) == pytest.approx(200e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        hold.ring_period(edges, 1e-9, 1.5e-9)
    assert hold.ring_period(edges, 1e-9, 1.7e-9) == pytest.approx(200e-12, rel=1e-6, abs=0)


def pulse_rows(rises, width=40e-12):
    return np.column_stack([rises, np.asarray(rises) + width])


def test_loop_zero_from_compares():
    edges = 1e-9 + 4e-9 * np.arange(6)
    errors = np.array([-17, 34, 27, 20, -5, 1]) * 1e-12
    # UP rises 50 ps after the reference edge, DN 50 ps after the divider edge less a 4 ps zero
    up = pulse_rows(edges + 50e-12)
    dn = pulse_rows(edges + errors + 4e-12 + 50e-12)
    assert hold.loop_zero(*hold.window_delays(edges, errors, up, dn)) == pytest.approx(-4e-12, rel=1e-6, abs=0)
    reversed_order = hold.window_delays(edges[::-1], errors[::-1], up[::-1], dn[::-1])
    assert hold.loop_zero(*reversed_order) == pytest.approx(-4e-12, rel=1e-6, abs=0)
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
