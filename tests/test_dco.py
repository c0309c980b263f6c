"""Tests of the DCO measurement helpers"""

import math
from pathlib import Path

import numpy as np
import pytest

from coctick import dco


# Band table with a known worst pair
def made_up_table():
    codes = [10, 11, 12, 13]
    fast = [5.30e9, 5.25e9, 5.22e9, 5.15e9]
    slow = [5.20e9, 5.15e9, 5.12e9, 5.05e9]
    return codes, fast, slow


def test_overlap_known_answer():
    codes, fast, slow = made_up_table()
    found = dco.overlaps(codes, fast, slow)
    # Check each pair: next fast end minus this slow end over the span
    assert found[(10, 11)] == pytest.approx(50.0)
    assert found[(11, 12)] == pytest.approx(70.0)
    assert found[(12, 13)] == pytest.approx(30.0)
    assert min(found.values()) == pytest.approx(30.0)


def test_overlap_worst_in_either_order():
    codes, fast, slow = made_up_table()
    worst_last = min(dco.overlaps(codes, fast, slow).values())
    # Move the worst pair to the front by mirroring the steps
    steps = np.diff(fast)[::-1]
    fast_mirrored = list(np.concatenate([[fast[0]], fast[0] + np.cumsum(steps)]))
    slow_mirrored = [f - 0.10e9 for f in fast_mirrored]
    found = dco.overlaps(codes, fast_mirrored, slow_mirrored)
    assert min(found.values()) == pytest.approx(worst_last)
    assert min(found, key=found.get) == (10, 11)


def test_overlap_gap_is_negative():
    found = dco.overlaps([0, 1], [5.3e9, 5.1e9], [5.2e9, 5.0e9])
    assert found[(0, 1)] == pytest.approx(-100.0)


def test_overlap_skips_group_step():
    found = dco.overlaps([63, 64], [5.3e9, 5.9e9], [5.2e9, 5.8e9])
    assert found == {}


@pytest.mark.parametrize("fast, slow", [([5.2e9, 5.1e9], [5.3e9, 5.0e9]), ([5.2e9, np.nan], [5.1e9, 5.0e9]),
                                        ([5.2e9], [5.1e9])])
def test_overlap_garbled_table_raises(fast, slow):
    with pytest.raises(dco.DcoError):
        dco.overlaps(list(range(len(fast))), fast, slow)


def test_overlap_codes_must_ascend():
    with pytest.raises(dco.DcoError):
        dco.overlaps([2, 1], [5.3e9, 5.2e9], [5.2e9, 5.1e9])


def test_group_margins_known_answer():
    margins = dco.group_margins([10e9, 6e9, 4e9], [5e9, 3.2e9, 2e9])
    assert margins == pytest.approx([20.0, 25.0])


def test_group_margins_garbled_raises():
    with pytest.raises(dco.DcoError):
        dco.group_margins([10e9, -1], [5e9, 3e9])


def test_unit_share_known_answer():
    # 64 units spanning 2 % of 5 GHz
    share = dco.unit_share(5.05e9, 4.95e9, 64)
    assert share == pytest.approx(2.0 / 64)


def test_unit_share_wrong_order_raises():
    with pytest.raises(dco.DcoError):
        dco.unit_share(4.95e9, 5.05e9, 64)


def test_idle_shift_known_answer():
    assert dco.idle_shift_units([5.000e9, 5.001e9, 4.999e9], 1e6) == pytest.approx(2.0)


def test_idle_shift_garbled_raises():
    with pytest.raises(dco.DcoError):
        dco.idle_shift_units([5e9], 1e6)
    with pytest.raises(dco.DcoError):
        dco.idle_shift_units([5e9, 5e9], 0)


def test_frequency_from_edges():
    period = 200e-12
    assert dco.frequency(1e-9, 1e-9 + period, 1e-9 + 10 * period) == pytest.approx(5e9)


def test_frequency_garbled_edges_raise():
    with pytest.raises(dco.DcoError):
        dco.frequency(1e-9, 0.9e-9, 2e-9)
    with pytest.raises(dco.DcoError):
        dco.frequency(0, 200e-12, 300e-12)


def square_wave(freq, vdd, current, stop=3e-9, points=30001):
    time = np.linspace(0, stop, points)
    ring = np.where(np.sin(2 * np.pi * freq * time) > 0, vdd, 0.0)
    return np.column_stack([time, ring, time, np.full_like(time, -current)])


def test_segment_figures_known_answer():
    data = square_wave(5e9, 0.7, 2e-3)
    (freq, power), = dco.segment_figures(data, [(0.5e-9, 2.5e-9)], 0.7)
    assert freq == pytest.approx(5e9, rel=1e-3)
    assert power == pytest.approx(1.4e-3, rel=1e-3)


def test_segment_figures_short_window_raises():
    data = square_wave(5e9, 0.7, 2e-3)
    with pytest.raises(dco.DcoError):
        dco.segment_figures(data, [(0.5e-9, 0.75e-9)], 0.7)


def test_segment_figures_garbled_data_raises():
    with pytest.raises(dco.DcoError):
        dco.segment_figures(np.zeros((10, 3)), [(0, 1e-9)], 0.7)


def test_rising_edges_interpolate():
    edges = dco.rising_edges([0, 1, 2, 3], [0, 1, 0, 1], 0.5)
    assert edges == pytest.approx([0.5, 2.5])


def test_linearity_spread_known_answer():
    widths = [2e-12, 4e-12]
    # Shifts 0.4 ps and 1.0 ps: least-squares slope 0.24, gains 0.2 and 0.25
    spread = dco.linearity_spread(widths, [0.2, 0.25])
    assert spread == pytest.approx(100 * (0.24 - 0.2) / 0.24)


def test_linearity_spread_garbled_raises():
    with pytest.raises(dco.DcoError):
        dco.linearity_spread([2e-12, 0.0], [0.2, 0.2])


def test_pulse_gain_sign_and_scale():
    assert dco.pulse_gain(0.42e-12, 2e-12) == pytest.approx(0.21)
    assert dco.pulse_gain(-0.42e-12, 2e-12) == pytest.approx(-0.21)


def test_levels_code_mapping():
    bits = dco.levels(64 * 2 + 5, 3, ptrim=17, up=1)
    assert (bits["band7"], bits["band6"], bits["band2"], bits["band0"], bits["band1"]) == (1, 0, 1, 1, 0)
    assert [bits[f"therm{k}"] for k in range(5)] == [1, 1, 1, 0, 0]
    assert (bits["ptrim4"], bits["ptrim0"], bits["ptrim1"], bits["upp"], bits["dnp"]) == (1, 1, 0, 1, 0)


def test_levels_out_of_range_raises():
    with pytest.raises(dco.DcoError):
        dco.levels(256, 0)
    with pytest.raises(dco.DcoError):
        dco.levels(0, 65)


# Three ring nodes a third of a period apart
def three_nodes(freq, vdd, current, stop=3e-9, points=30001):
    time = np.linspace(0, stop, points)
    nodes = [np.where(np.sin(2 * np.pi * freq * time - k * 2 * np.pi / 3) > 0, vdd, 0.0) for k in range(3)]
    columns = [time, nodes[0], time, np.full_like(time, -current), time, nodes[1], time, nodes[2]]
    return np.column_stack(columns)


def test_window_figures_known_answer():
    data = three_nodes(5e9, 0.7, 2e-3)
    # Check a window of 1.25 periods, too short for two edges of one kind on one node alone
    (freq, power), = dco.window_figures(data, [(1.0e-9, 1.25e-9)], 0.7)
    assert freq == pytest.approx(5e9, rel=2e-3)
    assert power == pytest.approx(1.4e-3, rel=2e-3)


def test_window_figures_windows_in_either_order():
    data = three_nodes(4e9, 0.7, 1e-3)
    first = dco.window_figures(data, [(0.5e-9, 0.9e-9), (1.5e-9, 1.9e-9)], 0.7)
    second = dco.window_figures(data, [(1.5e-9, 1.9e-9), (0.5e-9, 0.9e-9)], 0.7)
    assert first[0][0] == pytest.approx(second[1][0])
    assert first[0][0] == pytest.approx(4e9, rel=2e-3)


def test_window_figures_short_window_raises():
    data = three_nodes(5e9, 0.7, 2e-3)
    with pytest.raises(dco.DcoError):
        dco.window_figures(data, [(1.0e-9, 1.05e-9)], 0.7)


def test_window_figures_garbled_data_raises():
    with pytest.raises(dco.DcoError):
        dco.window_figures(np.zeros((10, 5)), [(0, 1e-9)], 0.7)


def test_falling_edges_interpolate():
    edges = dco.falling_edges([0, 1, 2, 3], [1, 0, 1, 0], 0.5)
    assert edges == pytest.approx([0.5, 2.5])


def edge_train(period, count, steps, every, start=0.0):
    """Edges of a ring whose phase steps by steps[i] (advance, s) after edge every * (i + 1)."""
    edges, shift = [], 0.0
    for index in range(count):
        if index and index % every == 0 and index // every - 1 < len(steps):
            shift -= steps[index // every - 1]
        edges.append(start + index * period + shift)
    return np.array(edges)


def test_phase_track_known_steps():
    period = 200e-12
    steps = [3e-12, -5e-12, 1e-12]
    edges = edge_train(period, 40, steps, every=10)
    intervals = [(k * 10 * period + 0.5 * period, (k + 1) * 10 * period - 0.5 * period) for k in range(4)]
    phases = dco.phase_track([(edges, edges[0])], period, intervals)
    assert -np.diff(phases) == pytest.approx(steps, abs=1e-15)
    # Check a second train of falling edges half a period on gives the same steps
    falling = edges + 0.5 * period
    both = dco.phase_track([(edges, edges[0]), (falling, falling[0])], period, intervals)
    assert both == pytest.approx(phases, abs=1e-15)


def test_phase_track_unwraps_past_half_period():
    period = 200e-12
    steps = [80e-12, 80e-12, 80e-12]
    edges = edge_train(period, 40, steps, every=10)
    intervals = [(k * 10 * period - 0.9 * period, (k + 1) * 10 * period - 1.2 * period) for k in range(4)]
    intervals[0] = (0.5 * period, 8.5 * period)
    phases = dco.phase_track([(edges, edges[0])], period, intervals)
    assert phases[-1] == pytest.approx(-240e-12, abs=1e-15)


def test_phase_track_empty_interval_raises():
    edges = np.arange(10) * 200e-12
    with pytest.raises(dco.DcoError):
        dco.phase_track([(edges, 0.0)], 200e-12, [(0.05e-9, 0.15e-9)])
    with pytest.raises(dco.DcoError):
        dco.phase_track([(edges[::-1], 0.0)], 200e-12, [(0, 1e-9)])
    with pytest.raises(dco.DcoError):
        dco.phase_track([], 200e-12, [(0, 1e-9)])


def test_width_fit_known_answer():
    widths = np.array([2, 5, 10, 20, 30]) * 1e-12
    slope, offset = dco.width_fit(widths, 0.21 * widths + 0.5e-12)
    assert slope == pytest.approx(0.21)
    assert offset == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    slope, offset = dco.width_fit(widths[::-1], -0.21 * widths[::-1] - 0.5e-12)
    assert slope == pytest.approx(-0.21)
    assert offset == pytest.approx(-0.5e-12, rel=1e-6, abs=0)


def test_width_fit_garbled_raises():
    with pytest.raises(dco.DcoError):
        dco.width_fit([5e-12, 5e-12], [1e-12, 2e-12])
    with pytest.raises(dco.DcoError):
        dco.width_fit([2e-12, 5e-12], [1e-12, np.nan])


def test_trim_code_known_answer():
    assert dco.trim_code(14, 0.42) == 7
    assert dco.trim_code(14, 0.105) == 28
    assert dco.trim_code(31, 0.05) == 31


def test_trim_code_garbled_raises():
    with pytest.raises(dco.DcoError):
        dco.trim_code(0, 0.2)
    with pytest.raises(dco.DcoError):
        dco.trim_code(14, -0.2)


def divided(ring, ratio, delay=30e-12, first=5):
    return ring[first::ratio] + delay


def test_divider_errors_clean_count():
    ring = np.arange(200) * 100e-12
    assert dco.divider_errors(ring, divided(ring, 16), 16) == 0
    assert dco.divider_errors(ring, divided(ring, 24), 24) == 0


def test_divider_errors_missing_and_extra():
    ring = np.arange(200) * 100e-12
    edges = divided(ring, 16)
    assert dco.divider_errors(ring, np.delete(edges, 3), 16) == 1
    assert dco.divider_errors(ring, np.sort(np.append(edges, edges[2] + 800e-12)), 16) == 1
    # Count a period of 17 once
    slipped = np.concatenate([edges[:3], edges[3:] + 100e-12])
    assert dco.divider_errors(ring, slipped, 16) == 1
    # Count edges lost at the end
    assert dco.divider_errors(ring, edges[:-2], 16) == 2


def test_divider_errors_wrong_ratio_counts():
    ring = np.arange(200) * 100e-12
    assert dco.divider_errors(ring, divided(ring, 24), 16) > 0
    assert dco.divider_errors(ring, divided(ring, 16), 24) > 0


def test_divider_errors_garbled_raises():
    ring = np.arange(60) * 100e-12
    with pytest.raises(dco.DcoError):
        dco.divider_errors(ring, divided(ring, 24), 24)
    with pytest.raises(dco.DcoError):
        dco.divider_errors(ring[::-1], divided(ring, 16), 16)
    with pytest.raises(dco.DcoError):
        dco.divider_errors(ring, np.array([]), 16)


# Pulse plan with UP and DN gains apart, so a swap shows
def linear_advances(plan, k_up, k_dn, pair):
    return np.array([pair + (k_up * w if d == "up" else -k_dn * w) for d, w, _, _ in plan])


def plan_of(widths, phases, period=200e-12, first_rise=1e-9, slots=2):
    return dco.pulse_plan(dco.pulse_points(widths, phases), period, first_rise, slots)


def test_pulse_plan_lands_divider_edge_on_phase():
    period = 200e-12
    plan = plan_of([0.0, 5e-12], [0.25, 0.7], period)
    assert [d for d, _, _, _ in plan[:4]] == ["up", "dn", "up", "dn"]
    assert len(plan) == 8
    for position, pulse in enumerate(plan):
        phase = [0.25, 0.7][pulse[2]]
        rise = 1e-9 + position * 2 * period
        # Check the divider-side edge, not the pulse start, sits on the phase
        assert dco.divider_side_edge(pulse) == pytest.approx(rise + phase * period, rel=1e-6, abs=0)
    # An UP pulse starts a width before its divider-side edge, a DN pulse on it
    up, dn = plan[2], plan[3]
    assert dco.divider_side_edge(up) - up[3] == pytest.approx(5e-12 + dco.PULSE_RAMP / 2, rel=1e-6, abs=0)
    assert dco.divider_side_edge(dn) - dn[3] == pytest.approx(dco.PULSE_RAMP / 2, rel=1e-6, abs=0)


def test_pulse_plan_takes_a_wrapped_phase_a_period_later():
    period = 200e-12
    # 0.9 then 0.1: the second point's pulses come a period later than their slots alone would put them
    plan = plan_of([0.0], [0.9, 0.1], period)
    rises = [dco.divider_side_edge(pulse) for pulse in plan]
    assert rises[2] - rises[1] == pytest.approx((2 + 0.2) * period, rel=1e-6, abs=0)
    assert rises[2] == pytest.approx(1e-9 + (2 * 2 + 1 + 0.1) * period, rel=1e-6, abs=0)
    # A drop of less than half a period keeps its slot
    plan = plan_of([0.0], [0.6, 0.2], period)
    assert dco.divider_side_edge(plan[2]) == pytest.approx(1e-9 + (2 * 2 + 0.2) * period, rel=1e-6, abs=0)


def test_pulse_plan_garbled_raises():
    with pytest.raises(dco.DcoError):
        plan_of([5e-12], [1.2])
    with pytest.raises(dco.DcoError):
        plan_of([], [0.5])
    with pytest.raises(dco.DcoError):
        plan_of([5e-12], [0.5], period=0.0)


def test_lock_phase_known_answer():
    # 133 ps at N = 20 and 250 MHz is 0.665 of a period, and N = 16 gives 0.532
    assert dco.lock_phase(133e-12, 20) == pytest.approx(0.665)
    assert dco.lock_phase(133e-12, 16) == pytest.approx(0.532)
    # Check a delay over one period wraps
    assert dco.lock_phase(188e-12, 24) == pytest.approx(0.128)
    with pytest.raises(dco.DcoError):
        dco.lock_phase(-1e-12, 20)
    with pytest.raises(dco.DcoError):
        dco.lock_phase(float("nan"), 20)


def test_pulse_slots_room_for_widest_pulse():
    assert dco.pulse_slots([0.0, 10e-12], 40e-12, 200e-12) == 2
    # 30 + 60 + 100 ps and a quiet period do not fit in two periods of 150 ps
    assert dco.pulse_slots([0.0, 30e-12], 60e-12, 150e-12) == 3
    with pytest.raises(dco.DcoError):
        dco.pulse_slots([], 40e-12, 200e-12)


def high_time(text, level):
    """Total time a PWL wave spends above level, crossings interpolated."""
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    time = np.linspace(0, values[-1, 0] + 1e-12, 200001)
    wave = np.interp(time, values[:, 0], values[:, 1])
    return float(np.sum(wave > level) * (time[1] - time[0]))


def test_pulse_waves_lead_and_lag():
    vdd, overlap = 0.7, 25e-12
    plan = [("up", 10e-12, 0, 1e-9)]
    waves = dco.pulse_waves(plan, vdd, overlap)
    # Check the leading input stays high width + overlap, the other overlap
    assert high_time(waves["upp"], vdd / 2) == pytest.approx(35e-12, abs=0.2e-12)
    assert high_time(waves["dnp"], vdd / 2) == pytest.approx(25e-12, abs=0.2e-12)
    waves = dco.pulse_waves([("dn", 10e-12, 0, 1e-9)], vdd, overlap)
    assert high_time(waves["dnp"], vdd / 2) == pytest.approx(35e-12, abs=0.2e-12)
    assert high_time(waves["upp"], vdd / 2) == pytest.approx(25e-12, abs=0.2e-12)


def test_pulse_figures_known_answer():
    plan = plan_of([0.0, 5e-12, 10e-12, 20e-12], [0.0, 0.5])
    found = dco.pulse_figures(plan, linear_advances(plan, 0.3, 0.2, 0.4e-12))
    assert found["width_s"] == pytest.approx([0.0, 5e-12, 10e-12, 20e-12], rel=1e-6, abs=0)
    assert found["k_up"] == pytest.approx(0.3)
    assert found["k_dn"] == pytest.approx(0.2)
    assert found["pair_advance_s"] == pytest.approx(0.4e-12, rel=1e-6, abs=0)
    assert found["pair_advance_worst_s"] == pytest.approx(0.4e-12, rel=1e-6, abs=0)
    # Check the pair's advance counts against DN and for UP
    assert found["up_correction_s"] == pytest.approx([0.4e-12, 1.9e-12, 3.4e-12, 6.4e-12], rel=1e-6, abs=0)
    assert found["dn_correction_s"] == pytest.approx([-0.4e-12, 0.6e-12, 1.6e-12, 3.6e-12], rel=1e-6, abs=0)
    assert found["spread_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pulse_figures_pair_kick_per_phase():
    plan = plan_of([0.0, 5e-12, 10e-12, 20e-12], [0.0, 0.3, 0.6])
    # Give each phase its own constant kick, largest in size at phase 2
    kicks = {0: 0.3e-12, 1: -0.1e-12, 2: -0.6e-12}
    advances = linear_advances(plan, 0.3, 0.2, 0.0) + np.array([kicks[p] for _, _, p, _ in plan])
    found = dco.pulse_figures(plan, advances)
    assert found["pair_advance_s"] == pytest.approx(np.mean(list(kicks.values())), rel=1e-6, abs=0)
    assert found["pair_advance_worst_s"] == pytest.approx(-0.6e-12, rel=1e-6, abs=0)
    # Check a kick that does not grow with width leaves the line straight
    assert found["spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["k_up"] == pytest.approx(0.3)
    assert found["k_dn"] == pytest.approx(0.2)


@pytest.mark.parametrize("direction", ["up", "dn"])
def test_pulse_figures_spread_worst_in_either_direction_and_order(direction):
    plan = plan_of([0.0, 5e-12, 10e-12, 20e-12], [0.0, 0.5])
    advances = linear_advances(plan, 0.25, 0.25, 0.0)
    # Swallow the 5 ps pulses of one phase in one direction: a dead zone
    for index, (d, w, p, _) in enumerate(plan):
        if d == direction and w == 5e-12 and p == 1:
            advances[index] = 0.0
    found = dco.pulse_figures(plan, advances)
    reversed_found = dco.pulse_figures(plan[::-1], advances[::-1])
    # Check the swallowed gain is 100 % off the line through the origin
    assert found["spread_pct"] == pytest.approx(100.0, rel=1e-6)
    assert reversed_found["spread_pct"] == pytest.approx(found["spread_pct"])


def test_pulse_figures_garbled_raises():
    plan = plan_of([0.0, 5e-12, 10e-12], [0.0, 0.5])
    advances = linear_advances(plan, 0.3, 0.2, 0.0)
    with pytest.raises(dco.DcoError):
        dco.pulse_figures(plan, advances[:-1])
    with pytest.raises(dco.DcoError):
        dco.pulse_figures(plan, np.where(np.arange(advances.size) == 3, np.nan, advances))
    no_pair = plan_of([5e-12, 10e-12, 20e-12], [0.0, 0.5])
    with pytest.raises(dco.DcoError):
        dco.pulse_figures(no_pair, linear_advances(no_pair, 0.3, 0.2, 0.0))


def ring_with_steps(plan, steps, period, overlap, stop, vdd=0.7):
    """Sine ring whose edges jump earlier by each step in the middle of its pulse."""
    time = np.linspace(0, stop, int(stop / 0.1e-12) + 1)
    advance = np.zeros_like(time)
    for (_, width, _, start), step in zip(plan, steps):
        advance += np.where(time > start + (width + overlap) / 2, step, 0.0)
    ring = vdd / 2 * (1 + np.sin(2 * np.pi * (time + advance) / period))
    return time, ring


def stepped_train(phases, steps, period=200e-12, overlap=25e-12):
    head = dco.PULSE_IDLE_START + 8 * period
    first_rise = math.ceil((head + 0.05e-9) / period) * period
    plan = plan_of([0.0, 10e-12], phases, period, first_rise, slots=2)
    stop = plan[-1][3] + 2 * period
    time, ring = ring_with_steps(plan, steps, period, overlap, stop)
    return plan, head, stop, time, ring


def test_pulse_advances_known_steps():
    period, overlap = 200e-12, 25e-12
    steps = np.array([0.5e-12, -1.5e-12, 3.0e-12, -2.0e-12, 0.2e-12, 0.0, 1.0e-12, -0.7e-12])
    plan, head, stop, time, ring = stepped_train([0.2, 0.6], steps, period, overlap)
    advances, idle = dco.pulse_advances(time, ring, 0.7, plan, overlap, head, stop)
    assert idle == pytest.approx(period, rel=1e-4, abs=0)
    assert advances == pytest.approx(steps, abs=0.05e-12)


@pytest.mark.parametrize("late", [0.0, 0.1, -0.1])
def test_landing_phases_follow_the_shifted_ring(late):
    period, overlap = 200e-12, 25e-12
    steps = np.array([4e-12, -1e-12, 6e-12, 2e-12, -3e-12, 1e-12, 5e-12, -2e-12])
    plan, head, stop, time, ring = stepped_train([0.2, 0.6], steps, period, overlap)
    track = dco.pulse_track(time, ring, 0.7, plan, overlap, head, stop)
    # Put each dnp rise where the shifted ring puts the divider edge, moved by late periods
    shifted = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    rises = np.array([dco.divider_side_edge(pulse) - shift + late * period for pulse, shift in zip(plan, shifted)])
    landed = dco.landing_phases(track, plan, rises)
    targets = np.array([[0.2, 0.6][pulse[2]] for pulse in plan])
    assert landed == pytest.approx((targets + late) % 1.0, abs=2e-3)


def test_landing_phases_missing_edge_raises():
    period, overlap = 200e-12, 25e-12
    plan, head, stop, time, ring = stepped_train([0.3], np.zeros(4), period, overlap)
    track = dco.pulse_track(time, ring, 0.7, plan, overlap, head, stop)
    with pytest.raises(dco.DcoError):
        dco.landing_phases(track, plan, np.array([]))
    with pytest.raises(dco.DcoError):
        dco.landing_phases(track, plan, np.array([dco.divider_side_edge(plan[0]) + period / 2]))


def test_pulse_advances_too_few_idle_edges_raises():
    period, overlap = 200e-12, 25e-12
    head = dco.PULSE_IDLE_START + 0.3e-9
    plan = plan_of([0.0, 10e-12], [0.5], period, head, slots=2)
    stop = plan[-1][3] + 2 * period
    time, ring = ring_with_steps(plan, np.zeros(len(plan)), period, overlap, stop)
    with pytest.raises(dco.DcoError):
        dco.pulse_advances(time, ring, 0.7, plan, overlap, head, stop)


def test_gain_ratio_known_answer_and_sign():
    assert dco.gain_ratio(0.25, 0.2) == pytest.approx(1.25)
    assert dco.gain_ratio(0.2, 0.25) == pytest.approx(0.8)
    with pytest.raises(dco.DcoError):
        dco.gain_ratio(-0.2, 0.25)
    with pytest.raises(dco.DcoError):
        dco.gain_ratio(0.2, 0.0)


def test_overlap_from_known_answer():
    assert dco.overlap_from({"wup": 30e-12, "wdn": 32e-12}) == pytest.approx(31e-12, rel=1e-6, abs=0)


def test_overlap_from_garbled_raises():
    with pytest.raises(dco.DcoError):
        dco.overlap_from({"wup": 30e-12})
    with pytest.raises(dco.DcoError):
        dco.overlap_from({"wup": 30e-12, "wdn": 4e-9})
    with pytest.raises(dco.DcoError):
        dco.overlap_from({"wup": -30e-12, "wdn": 30e-12})


def test_bracketed_phases_cover_the_lock_phases_across_a_period():
    # ss-like lock phases run past one period: the phases stay in order, with one margin beyond each end
    phases = dco.bracketed_phases([0.85, 0.75, 1.13], 0.05)
    assert phases == pytest.approx([0.70, 0.75, 0.85, 1.13, 1.18])
    # Check that a wider margin moves only the outer phases, the low one down
    wide = dco.bracketed_phases([0.75, 0.85, 1.13], 0.1)
    assert wide == pytest.approx([0.65, 0.75, 0.85, 1.13, 1.23])


@pytest.mark.parametrize("lock, margin", [([], 0.05), ([0.5], 0.0), ([0.5, math.nan], 0.05), ([[0.5]], 0.05)])
def test_bracketed_phases_garbled_fails(lock, margin):
    with pytest.raises(dco.DcoError):
        dco.bracketed_phases(lock, margin)


def swept(unwrapped, landings, scale):
    """Pulse records of one swept phase: corrections scaled, each pulse at its own landing phase."""
    curve = {"up": (0.1e-12, 0.4e-12, 2.5e-12), "dn": (-0.1e-12, 0.2e-12, 2.2e-12)}
    records = []
    for index, (width, landing) in enumerate(zip((0.0, 1e-12, 10e-12), landings)):
        for direction in ("up", "dn"):
            records.append(dict(direction=direction, width=width, target=unwrapped % 1.0, unwrapped=unwrapped,
                                landing=landing, correction=scale * curve[direction][index]))
    return records


def test_at_phase_mixes_bracketing_pulses_by_their_landing():
    # Landing phases wrap: 0.98 lands next to its target 0.95, 0.03 as 1.03 next to 1.05
    pulses = swept(0.95, (0.98, 0.98, 0.98), 1.0) + swept(1.05, (0.03, 0.03, 0.03), 2.0)
    middle = dco.at_phase(pulses, 1.005)
    assert middle["pair_advance_s"] == pytest.approx(0.15e-12, rel=1e-6, abs=0)
    assert middle["up_correction_s"][2] == pytest.approx(3.75e-12, rel=1e-6, abs=0)
    # Check the order of pulses does not matter
    assert dco.at_phase(pulses[::-1], 1.005)["dn_correction_s"] == pytest.approx(middle["dn_correction_s"],
                                                                                 rel=1e-6, abs=0)
    # A wide pulse that drifted late is read at its own landing
    drifted = swept(0.5, (0.5, 0.5, 0.6), 1.0) + swept(0.7, (0.7, 0.7, 0.7), 3.0)
    found = dco.at_phase(drifted, 0.6)
    assert found["up_correction_s"][2] == pytest.approx(2.5e-12, rel=1e-6, abs=0)
    assert found["up_correction_s"][1] == pytest.approx(0.8e-12, rel=1e-6, abs=0)


def test_at_phase_outside_span_or_garbled_fails():
    pulses = swept(0.5, (0.5, 0.5, 0.5), 1.0) + swept(0.55, (0.55, 0.55, 0.55), 1.0)
    with pytest.raises(dco.DcoError):
        dco.at_phase(pulses, 0.6)
    with pytest.raises(dco.DcoError):
        dco.at_phase(swept(0.5, (0.5, 0.5, 0.5), 1.0), 0.5)
    with pytest.raises(dco.DcoError):
        dco.at_phase([pulse for pulse in pulses if pulse["direction"] == "up"], 0.52)


def test_gain_spread_known_answer_both_directions():
    widths = [0.0, 1e-12, 2e-12, 5e-12, 10e-12, 30e-12]
    kick = 0.4e-12
    straight = [kick + 0.2 * w for w in widths]
    mean, spread = dco.gain_spread(widths, straight, [-kick + 0.2 * w for w in widths])
    assert mean == pytest.approx(0.2)
    assert spread == pytest.approx(0.0, abs=1e-9)
    # Halve DN: the mean falls to 0.15 and either side sits a third off it, whichever side is soft
    for up_gain, dn_gain in ((0.2, 0.1), (0.1, 0.2)):
        mean, spread = dco.gain_spread(widths, [kick + up_gain * w for w in widths],
                                       [-kick + dn_gain * w for w in widths])
        assert mean == pytest.approx(0.15)
        assert spread == pytest.approx(100 / 3)


def test_gain_spread_garbled_fails():
    widths = [0.0, 1e-12, 10e-12]
    with pytest.raises(dco.DcoError):
        dco.gain_spread(widths[1:], [1e-12, 2e-12], [1e-12, 2e-12])
    with pytest.raises(dco.DcoError):
        dco.gain_spread(widths, [0.0, np.nan, 2e-12], [0.0, 1e-12, 2e-12])
    with pytest.raises(dco.DcoError):
        dco.gain_spread(widths, [0.0, -1e-12, -2e-12], [0.0, -1e-12, -2e-12])


def test_pulse_plan_allows_for_drift_and_lag():
    period = 200e-12
    points = dco.pulse_points([0.0, 10e-12], [0.5])
    # Kick 0.5 ps a pulse, UP 0.3 and DN 0.2 a second of width, dnp 2 ps after the source
    plan = dco.pulse_plan(points, period, 1e-9, 2, drift=(0.5e-12, 0.3, 0.2), lag=2e-12)
    moved = [0.0, 0.5e-12, 0.5e-12 + 0.5e-12, 1.0e-12 + 0.5e-12 + 3e-12]
    for position, (pulse, shift) in enumerate(zip(plan, moved)):
        planned = 1e-9 + (position * 2 + 0.5) * period - shift - 2e-12
        assert dco.divider_side_edge(pulse) == pytest.approx(planned, rel=1e-6, abs=0)
    # Check the signs: a DN that retards more than the kick moves the next rise later
    plan = dco.pulse_plan(points, period, 1e-9, 2, drift=(0.0, 0.0, 0.5))
    assert dco.divider_side_edge(plan[3]) - dco.divider_side_edge(plan[2]) == pytest.approx(2 * period, rel=1e-6, abs=0)
    late = dco.pulse_plan(dco.pulse_points([10e-12, 10e-12], [0.5]), period, 1e-9, 2, drift=(0.0, 0.0, 0.5))
    assert dco.divider_side_edge(late[2]) - dco.divider_side_edge(late[0]) == pytest.approx(4 * period + 5e-12,
                                                                                            rel=1e-6, abs=0)


def test_deck_groups_lead_with_the_outermost_phases():
    points = dco.pulse_points([0.0, 5e-12], [0.1, 0.2, 0.3, 0.4, 0.5])
    groups = dco.deck_groups(points, 2)
    phases = [[points[position][0] for position in group] for group in groups]
    # Phases 0 and 4 lead the two decks, the rest follow from both ends inwards
    assert phases == [[0, 0, 1, 1, 2, 2], [4, 4, 3, 3]]
    assert sorted(position for group in groups for position in group) == list(range(len(points)))
    assert len(dco.deck_groups(points, 9)) == 5
    with pytest.raises(dco.DcoError):
        dco.deck_groups(points, 0)


def step_edges(jump, period=200e-12, after_period=None, at=2.05e-9, count=24, noise=None):
    """Rising edges of an idle ring that comes `jump` earlier at `at` and runs at after_period from there."""
    after_period = after_period or period
    edges = np.arange(count) * period + 0.1e-9
    later = edges > at
    # Count the periods after the step from the count where the line before reaches it
    place = (at - 0.1e-9) / period
    edges[later] = at + (np.nonzero(later)[0] - place) * after_period - jump
    if noise is not None:
        edges = edges + noise
    return edges


def test_line_step_known_jump_and_sign():
    for jump in (0.3e-12, -0.3e-12):
        advance, resolution = dco.line_step(step_edges(jump), (0.0, 2.05e-9), (2.15e-9, 5e-9), 2.05e-9)
        assert advance == pytest.approx(jump, abs=1e-16)
        assert resolution == pytest.approx(0.0, abs=1e-16)


def test_line_step_reads_both_lines_at_the_step():
    # The ring runs 0.5 ps a period slower after the step; the move is read where the step lies
    edges = step_edges(0.2e-12, after_period=200.5e-12)
    advance, _ = dco.line_step(edges, (0.0, 2.05e-9), (2.15e-9, 5e-9), 2.05e-9)
    assert advance == pytest.approx(0.2e-12, abs=1e-16)


def test_line_step_resolution_matches_the_spread_of_noisy_steps():
    # Edges with 0.01 ps of white noise: the resolution must match the spread over many draws
    generator = np.random.default_rng(7)
    advances, resolutions = [], []
    for _ in range(400):
        edges = step_edges(0.1e-12, at=1.05e-9, count=12, noise=generator.normal(0.0, 0.01e-12, 12))
        advance, resolution = dco.line_step(edges, (0.0, 1.05e-9), (1.15e-9, 2.5e-9), 1.05e-9)
        advances.append(advance)
        resolutions.append(resolution)
    assert np.mean(advances) == pytest.approx(0.1e-12, abs=0.002e-12)
    # Compare in ps: pytest's default absolute tolerance of 1e-12 would pass any spread in s
    assert np.std(advances) * 1e12 == pytest.approx(np.sqrt(np.mean(np.square(resolutions))) * 1e12, rel=0.15)


def test_line_step_missing_or_extra_edge_fails():
    edges = step_edges(0.0)
    gap = np.nonzero((edges > 2.05e-9) & (edges < 2.15e-9))[0]
    # Drop the edge inside the settle gap, or add one there
    assert gap.size == 1
    with pytest.raises(dco.DcoError):
        dco.line_step(np.delete(edges, gap), (0.0, 2.05e-9), (2.15e-9, 5e-9), 2.05e-9)
    with pytest.raises(dco.DcoError):
        dco.line_step(np.sort(np.append(edges, 2.04e-9)), (0.0, 2.03e-9), (2.15e-9, 5e-9), 2.05e-9)


@pytest.mark.parametrize("edges, before, after, at", [
    (None, (0.0, 2.05e-9), (2.15e-9, 5e-9), 2.05e-9),
    (step_edges(0.0)[::-1], (0.0, 2.05e-9), (2.15e-9, 5e-9), 2.05e-9),
    (np.where(np.arange(24) == 3, np.nan, step_edges(0.0)), (0.0, 2.05e-9), (2.15e-9, 5e-9), 2.05e-9),
    (step_edges(0.0), (0.0, 2.05e-9), (2.15e-9, 2.5e-9), 2.05e-9),
    (step_edges(0.0), (2.15e-9, 5e-9), (0.0, 2.05e-9), 2.05e-9),
    (step_edges(0.0), (0.0, 2.05e-9), (2.15e-9, 5e-9), math.nan),
    (step_edges(0.0) + np.where(np.arange(24) == 20, 30e-12, 0.0), (0.0, 2.05e-9), (2.15e-9, 5e-9), 2.05e-9),
])
def test_line_step_garbled_fails(edges, before, after, at):
    with pytest.raises(dco.DcoError):
        dco.line_step(edges, before, after, at)


def test_code_steps_measure_one_code_steps_only():
    # A jump from 11 to 15, then 15 to 16 (0.2 ps earlier) and 16 to 15 (0.1 ps later)
    windows = [(0.15e-9, 1.25e-9), (1.35e-9, 2.45e-9), (2.55e-9, 3.65e-9), (3.75e-9, 4.85e-9)]
    edges = np.arange(25) * 200e-12 + 0.1e-9
    edges[edges > 2.45e-9] -= 0.2e-12
    edges[edges > 3.65e-9] += 0.1e-12
    found = dco.code_steps(edges, windows, [11, 15, 16, 15])
    assert [(start, end) for start, end, _, _ in found] == [(15, 16), (16, 15)]
    assert [advance for _, _, advance, _ in found] == pytest.approx([0.2e-12, -0.1e-12], abs=1e-16)


def test_code_steps_garbled_fails():
    windows = [(0.15e-9, 1.25e-9), (1.35e-9, 2.45e-9)]
    edges = np.arange(14) * 200e-12 + 0.1e-9
    with pytest.raises(dco.DcoError):
        dco.code_steps(edges, windows, [11, 15])
    with pytest.raises(dco.DcoError):
        dco.code_steps(edges, windows, [15])
    with pytest.raises(dco.DcoError):
        dco.code_steps(edges[:3], windows, [15, 16])


@pytest.mark.parametrize("moves", [[0.03e-12, -0.05e-12, 0.01e-12], [-0.05e-12, 0.01e-12, 0.03e-12]])
def test_largest_move_in_both_orders(moves):
    assert dco.largest_move(moves) == pytest.approx(-0.05e-12, abs=1e-18)
    assert dco.largest_move([-move for move in moves]) == pytest.approx(0.05e-12, abs=1e-18)


@pytest.mark.parametrize("moves", [[], [0.01e-12, math.nan], None])
def test_largest_move_garbled_fails(moves):
    with pytest.raises(dco.DcoError):
        dco.largest_move(moves)


# Drift with supply and temperature

def test_drift_conditions_start_at_the_point_and_reach_each_other_end():
    assert dco.drift_conditions(0.7, -40.0) == [(0.7, -40.0), (0.665, -40.0), (0.735, -40.0), (0.7, 105.0)]
    assert dco.drift_conditions(0.665, 105.0) == [(0.665, 105.0), (0.63175, 105.0), (0.69825, 105.0), (0.665, -40.0)]
    # Check a point inside the range runs at both ends
    assert [temp for _, temp in dco.drift_conditions(0.7, 25.0)] == [25.0, 25.0, 25.0, -40.0, 105.0]


@pytest.mark.parametrize("vdd, temp", [(0.0, 25.0), (float("nan"), 25.0), (0.7, 125.0), (0.7, -41.0),
                                       (0.7, float("nan"))])
def test_drift_conditions_garbled_fail(vdd, temp):
    with pytest.raises(dco.DcoError):
        dco.drift_conditions(vdd, temp)


@pytest.mark.parametrize("temp, periods", [(-40.0, [200e-12, 210e-12, 191e-12, 204e-12]),
                                           (105.0, [204e-12, 214e-12, 195e-12, 200e-12])])
def test_drift_figures_known_answer_from_either_end(temp, periods):
    # 50 fs a unit: the low supply slows the ring by 10 ps, the high one speeds it by 9 ps, hot is 4 ps slower
    found = dco.drift_figures(0.7, temp, periods, 50e-15)
    assert found["drift_supply_low_units"] == pytest.approx(200.0)
    assert found["drift_supply_high_units"] == pytest.approx(-180.0)
    assert found["drift_temp_range_units"] == pytest.approx(80.0)
    assert found["drift_unit_fs"] == pytest.approx(50.0)


def test_drift_figures_hot_faster_is_negative():
    found = dco.drift_figures(0.7, 25.0, [200e-12, 210e-12, 191e-12, 203e-12, 198e-12], 50e-15)
    assert found["drift_temp_range_units"] == pytest.approx(-100.0)


def test_drift_lines_ascend_whichever_end_the_point_is_at():
    cold = dco.drift_lines(0.7, -40.0, [1.0, 2.0, 3.0, 4.0])
    hot = dco.drift_lines(0.7, 105.0, [4.0, 2.0, 3.0, 1.0])
    assert cold[0] == hot[0] == [0.665, 0.7, 0.735]
    assert cold[2] == hot[2] == [-40.0, 105.0]
    assert cold[3] == hot[3] == [1.0, 4.0]
    assert dco.drift_lines(0.7, 25.0, [1.0, 2.0, 3.0, 4.0, 5.0])[2:] == ([-40.0, 25.0, 105.0], [4.0, 1.0, 5.0])


@pytest.mark.parametrize("periods, unit", [([200e-12, 210e-12, 191e-12], 50e-15),
                                           ([200e-12, 210e-12, 191e-12, float("nan")], 50e-15),
                                           ([200e-12, 210e-12, 191e-12, -204e-12], 50e-15),
                                           ([200e-12, 210e-12, 191e-12, 204e-12], 0.0),
                                           ([200e-12, 210e-12, 191e-12, 204e-12], float("inf"))])
def test_drift_figures_garbled_fail(periods, unit):
    with pytest.raises(dco.DcoError):
        dco.drift_figures(0.7, -40.0, periods, unit)


@pytest.mark.parametrize("codes, periods", [((16, 48), (200e-12, 201.6e-12)), ((48, 16), (201.6e-12, 200e-12))])
def test_integral_unit_known_answer_in_both_orders(codes, periods):
    assert dco.integral_unit(codes, periods) == pytest.approx(50e-15, rel=1e-9)


@pytest.mark.parametrize("codes, periods", [((16, 48), (201.6e-12, 200e-12)), ((16, 16), (200e-12, 201e-12)),
                                            ((16,), (200e-12,)), ((16, 48), (200e-12, float("nan"))),
                                            ((16, 48, 32), (200e-12, 201e-12))])
def test_integral_unit_garbled_or_faster_fails(codes, periods):
    with pytest.raises(dco.DcoError):
        dco.integral_unit(codes, periods)


def test_analysis_temperatures_read_every_analysis():
    text = ("Circuit: * drift\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            "  Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n")
    assert dco.analysis_temperatures(text) == [-40.0, 105.0]


@pytest.mark.parametrize("text", ["", "Circuit: * drift\nngspice-45 done\n",
                                  "Doing analysis at TEMP = hot and TNOM = 27.000000\n"])
def test_analysis_temperatures_missing_or_garbled_fail(text):
    with pytest.raises(dco.DcoError):
        dco.analysis_temperatures(text)


def test_circuit_takes_its_own_supply_and_temperature_only_when_asked():
    start = dco.levels(98, 32)
    plain = dco.circuit(0.7, start)
    assert "vdd vdd 0 {vdd}" in plain and ".ic v(xdco.n1)=0 v(xdco.n2)={vdd} v(ring)=0" in plain
    assert not any(line.startswith(".temp") for line in plain)
    moved = dco.circuit(0.665, start, own_supply=True, temp=-40.0)
    assert "vdd vdd 0 0.665" in moved and ".ic v(xdco.n1)=0 v(xdco.n2)=0.665 v(ring)=0" in moved
    assert moved[-1] == ".temp -40"
    # Check the inputs follow the moved supply
    assert "v_therm0 s_therm0 0 dc 0.6650" in moved and "v_therm63 s_therm63 0 dc 0.0000" in moved


def fake_ring_run(monkeypatch, logged_temp, frequency=5e9):
    """Make ngspice.simulate write three ring nodes at frequency and a log that names logged_temp; returns the
    deck bodies it was given."""
    bodies = []

    def simulate(body, folder, name, minutes=30):
        bodies.append(body)
        np.savetxt(Path(folder) / f"{name}.txt", three_nodes(frequency, 0.665, 2e-3))
        return f"Doing analysis at TEMP = {logged_temp:.6f} and TNOM = 27.000000\n"

    monkeypatch.setattr(dco.ngspice, "simulate", simulate)
    return bodies


def test_ring_run_times_the_ring_at_its_own_temperature(monkeypatch, tmp_path):
    bodies = fake_ring_run(monkeypatch, 105.0)
    segments = [(dco.levels(98, 32), 0.5e-9, 1e-9)]
    (frequency, _), = dco.ring_run(0.665, tmp_path, "drift", segments, 4e-12, 105.0, own_supply=True)
    assert frequency == pytest.approx(5e9, rel=2e-3)
    assert ".temp 105" in bodies[0] and "vdd vdd 0 0.665" in bodies[0]


def test_ring_run_at_another_temperature_than_asked_fails(monkeypatch, tmp_path):
    fake_ring_run(monkeypatch, 25.0)
    with pytest.raises(dco.DcoError):
        dco.ring_run(0.665, tmp_path, "drift", [(dco.levels(98, 32), 0.5e-9, 1e-9)], 4e-12, 105.0)
