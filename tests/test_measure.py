"""Clock edge and lock measure tests"""

import math

import numpy as np
import pytest

from coctick import measure

F_REF = 250e6
N_DIV = 20
F_DCO = N_DIV * F_REF


def clock_edges(frequency, count, start=0.0):
    """Evenly spaced rising-edge times."""
    return start + np.arange(count) / frequency


def modulated_edges(f0, count, beta, f_mod):
    """Edge times of a clock whose phase carries beta*sin(2*pi*f_mod*t) radians."""
    ideal = np.arange(count) / f0
    edges = ideal.copy()

    # Solve f0*t + beta/(2*pi)*sin(2*pi*f_mod*t) = k by fixed-point steps
    for _ in range(50):
        edges = ideal - beta / (2 * np.pi * f0) * np.sin(2 * np.pi * f_mod * edges)
    return edges


# ---- crossings ---------------------------------------------------------------

def test_crossings_of_a_sine():
    print("crossings of a 1 GHz sine at 0.35 V")
    time = np.linspace(0, 5e-9, 5001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.35)
    falling = measure.crossings(time, value, 0.35, rising=False)
    assert rising == pytest.approx(np.arange(1, 5) * 1e-9, abs=1e-15)
    assert falling == pytest.approx(np.arange(0, 5) * 1e-9 + 0.5e-9, abs=1e-15)


def test_crossings_at_an_offset_level():
    print("crossings of a sine at 3/4 of its swing")
    time = np.linspace(0, 2e-9, 20001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.5)
    falling = measure.crossings(time, value, 0.5, rising=False)
    assert rising == pytest.approx([1e-9 / 12, 1e-9 + 1e-9 / 12], abs=1e-15)
    assert falling == pytest.approx([5e-9 / 12, 1e-9 + 5e-9 / 12], abs=1e-15)


def test_crossings_of_a_ramp_interpolate():
    print("crossing of a two-sample ramp")
    assert measure.crossings([0.0, 10e-12], [0.0, 0.7], 0.175) == pytest.approx([2.5e-12], abs=1e-18)
    assert measure.crossings([0.0, 10e-12], [0.7, 0.0], 0.175, rising=False) == pytest.approx([7.5e-12], abs=1e-18)
    assert measure.crossings([0.0, 10e-12], [0.7, 0.0], 0.175).size == 0


# ---- mean frequency ----------------------------------------------------------

def test_mean_frequency_of_a_clock():
    print("mean frequency of a 5 GHz clock with alternating jitter")
    edges = clock_edges(5e9, 101)
    edges[1::2] += 1e-12
    assert measure.mean_frequency(edges) == pytest.approx(5e9, rel=1e-6)


def test_mean_frequency_of_a_100_ppm_offset():
    print("mean frequency 100 ppm above 5 GHz")
    frequency = measure.mean_frequency(clock_edges(5e9 * (1 + 100e-6), 50))
    assert (frequency / 5e9 - 1) * 1e6 == pytest.approx(100, abs=1)


# ---- phase errors ------------------------------------------------------------

def test_phase_error_of_a_late_divider():
    print("divider 30 ps late")
    ref = clock_edges(F_REF, 40)
    times, errors = measure.phase_errors(ref, ref + 30e-12)
    assert times == pytest.approx(ref, abs=0)
    assert errors == pytest.approx(np.full(40, 30e-12), abs=1e-16)


def test_phase_error_of_an_early_divider():
    print("divider 30 ps early (edges swapped)")
    ref = clock_edges(F_REF, 40) + 1e-9
    times, errors = measure.phase_errors(ref + 30e-12, ref)
    assert errors == pytest.approx(np.full(40, -30e-12), abs=1e-16)


def test_phase_error_skips_unpaired_edges():
    print("divider that stops half way")
    ref = clock_edges(F_REF, 40)
    times, errors = measure.phase_errors(ref, ref[:30] + 10e-12)
    assert times.size == 30
    assert errors == pytest.approx(np.full(30, 10e-12), abs=1e-16)


def test_phase_error_fails_without_pairs():
    print("divider at half the reference rate and off by half a period")
    ref = clock_edges(F_REF, 40)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref[::2] + 2e-9)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref[:10])


# ---- lock figures ------------------------------------------------------------

def test_lock_figures_of_a_clean_lock():
    print("lock figures of a divider 5 ps late")
    ref = clock_edges(F_REF, 60)
    dco = clock_edges(F_DCO, 60 * N_DIV, start=-40e-12)
    figures = measure.lock_figures(ref, ref + 5e-12, dco, N_DIV, F_REF, 100e-9)
    assert figures["lock_phase"] == pytest.approx(5e-12, abs=1e-16)
    assert figures["mean_phase"] == pytest.approx(5e-12, abs=1e-16)
    assert figures["lock_freq_ppm"] == pytest.approx(0, abs=1e-3)
    assert figures["dco_freq_ppm"] == pytest.approx(0, abs=1e-3)


def test_lock_figures_of_a_100_ppm_offset():
    print("lock figures 100 ppm fast")
    ref = clock_edges(F_REF, 60)
    div = clock_edges(F_REF * (1 + 100e-6), 60)
    dco = clock_edges(F_DCO * (1 + 100e-6), 60 * N_DIV)
    figures = measure.lock_figures(ref, div, dco, N_DIV, F_REF, 100e-9)
    assert figures["lock_freq_ppm"] == pytest.approx(100, abs=1)
    assert figures["dco_freq_ppm"] == pytest.approx(100, abs=1)

    # The window ends on divider edge 59, before reference edge 59: the last pair is edge 58, 100 ppm early
    assert figures["lock_phase"] == pytest.approx(58 * 4e-9 * 100e-6 / (1 + 100e-6), rel=1e-6, abs=0)
    assert figures["mean_phase"] < 0


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_lock_phase_picks_the_worst(order):
    print(f"lock phase with the worst error {order}")
    ref = clock_edges(F_REF, 60)
    offset = np.zeros(60)
    offset[[40, 55]] = [-13e-12, 9e-12] if order == "largest first" else [9e-12, -13e-12]
    dco = clock_edges(F_DCO, 60 * N_DIV)
    figures = measure.lock_figures(ref, ref + offset, dco, N_DIV, F_REF, 100e-9)
    assert figures["lock_phase"] == pytest.approx(13e-12, abs=1e-16)
    assert figures["mean_phase"] == pytest.approx(-4e-12 / 26, abs=1e-16)


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_lock_freq_picks_the_worst(order):
    print(f"lock frequency with the worst 16-cycle run {order}")
    ref = clock_edges(F_REF, 80)
    offset = np.zeros(80)

    # Step the divider phase twice, more than 16 cycles apart
    first, last = (-12e-12, 5e-12) if order == "largest first" else (-5e-12, 12e-12)
    worst = 16 / F_REF - 12e-12 if order == "largest first" else 16 / F_REF + 12e-12
    offset[35:] += first
    offset[60:] += last
    dco = clock_edges(F_DCO, 80 * N_DIV)
    figures = measure.lock_figures(ref, ref + offset, dco, N_DIV, F_REF, 200e-9)
    assert figures["lock_freq_ppm"] == pytest.approx(12e-12 / worst * 1e6, rel=1e-6)
    assert figures["lock_freq_ppm"] > 180


def test_lock_figures_use_only_the_window():
    print("lock figures ignore an error before the window")
    ref = clock_edges(F_REF, 80)
    div = ref.copy()
    div[5] += 50e-12
    dco = clock_edges(F_DCO, 80 * N_DIV)
    figures = measure.lock_figures(ref, div, dco, N_DIV, F_REF, 100e-9)
    assert figures["lock_phase"] == pytest.approx(0, abs=1e-16)
    assert figures["lock_freq_ppm"] == pytest.approx(0, abs=1e-3)


def test_lock_figures_fail_on_a_missing_divider_edge():
    print("lock figures with a divider edge missing inside the window")
    ref = clock_edges(F_REF, 60)
    dco = clock_edges(F_DCO, 60 * N_DIV)
    with pytest.raises(ValueError, match="not in lock"):
        measure.lock_figures(ref, np.delete(ref, 50), dco, N_DIV, F_REF, 100e-9)


def test_lock_figures_ignore_an_unlocked_start():
    print("lock figures after 30 cycles with no divider")
    ref = clock_edges(F_REF, 80)
    dco = clock_edges(F_DCO, 80 * N_DIV)
    figures = measure.lock_figures(ref, ref[30:] - 3e-12, dco, N_DIV, F_REF, 100e-9)
    assert figures["lock_phase"] == pytest.approx(3e-12, abs=1e-16)


def test_lock_figures_need_17_divider_edges():
    print("lock figures over a window with 16 divider edges")
    ref = clock_edges(F_REF, 60)
    dco = clock_edges(F_DCO, 60 * N_DIV)
    with pytest.raises(ValueError, match="17"):
        measure.lock_figures(ref, ref, dco, N_DIV, F_REF, 15.5 / F_REF)


# ---- count errors ------------------------------------------------------------

def test_count_errors_of_a_clean_clock():
    print("count errors of a clock at exactly N")
    ref = clock_edges(F_REF, 12)
    dco = clock_edges(F_DCO, 12 * N_DIV + 5, start=-30e-12)
    assert measure.count_errors(ref, dco, N_DIV) == 0


def test_count_errors_of_an_extra_edge():
    print("count errors with one extra DCO edge")
    ref = clock_edges(F_REF, 12)
    dco = clock_edges(F_DCO, 12 * N_DIV + 5, start=-30e-12)
    dco = np.sort(np.append(dco, 4.5 * 4e-9 + 7e-12))
    assert measure.count_errors(ref, dco, N_DIV) == 1
    assert measure.count_errors(ref, dco, N_DIV + 1) == 10


def test_count_errors_skip_partial_cycles():
    print("count errors on a DCO record shorter than the reference")
    ref = clock_edges(F_REF, 12)
    dco = clock_edges(F_DCO, 6 * N_DIV, start=2 * 4e-9 - 30e-12)
    assert measure.count_errors(ref, dco, N_DIV) == 0
    with pytest.raises(ValueError):
        measure.count_errors(ref, dco[:N_DIV // 2], N_DIV)


# ---- reference spur ----------------------------------------------------------

def test_spur_of_known_modulation():
    print("spur of 1e-3 rad phase modulation at the reference")
    edges = modulated_edges(F_DCO, 16 * N_DIV + 1, 1e-3, F_REF)
    assert measure.reference_spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(0.5e-3), abs=0.1)


def test_spur_scales_with_modulation():
    print("spur of 1e-2 rad is 20 dB above 1e-3 rad")
    small = measure.reference_spur_dbc(modulated_edges(F_DCO, 10 * N_DIV + 3, 1e-3, F_REF), F_REF)
    large = measure.reference_spur_dbc(modulated_edges(F_DCO, 10 * N_DIV + 3, 1e-2, F_REF), F_REF)
    assert large - small == pytest.approx(20, abs=0.1)


def test_spur_of_a_clean_clock():
    print("spur of a clean clock")
    assert measure.reference_spur_dbc(clock_edges(F_DCO * 1.0001, 16 * N_DIV + 1), F_REF) < -100


def test_spur_ignores_other_tones():
    print("spur of modulation at twice the reference")
    edges = modulated_edges(F_DCO, 16 * N_DIV + 1, 1e-3, 2 * F_REF)
    assert measure.reference_spur_dbc(edges, F_REF) < -100


def test_spur_needs_four_periods():
    print("spur from three reference periods")
    with pytest.raises(ValueError, match="4"):
        measure.reference_spur_dbc(clock_edges(F_DCO, 3 * N_DIV + 5), F_REF)


# ---- power -------------------------------------------------------------------

def test_power_of_a_square_current():
    print("power of a 2 mA square current at half duty")
    time = np.array([0, 1, 1999, 2001, 3999, 4001, 5999, 6001, 7999, 8000]) * 1e-12
    current = np.array([-2, -2, -2, 0, 0, -2, -2, 0, 0, 0]) * 1e-3
    assert measure.average_power(time, current, 0.7, 0, 8e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert measure.average_power(time, current, 0.7, 1e-12, 4001e-12) == pytest.approx(0.7e-3, rel=1e-9)


def test_power_of_a_cut_window():
    print("power over part of a record")
    time = np.linspace(0, 10e-9, 11)
    current = -np.where(time < 5e-9, 1e-3, 3e-3)
    current[5] = -2e-3
    assert measure.average_power(time, current, 0.7, 6e-9, 9.5e-9) == pytest.approx(2.1e-3, rel=1e-9)


def test_power_of_the_wrong_sign_fails():
    print("power of a sinking supply")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="sign"):
        measure.average_power(time, np.full(11, 1e-3), 0.7, 0, 1e-9)


# ---- garbled input -----------------------------------------------------------

GARBLED = {
    "nan": [0.0, 1e-9, float("nan"), 3e-9, 4e-9],
    "unsorted": [0.0, 2e-9, 1e-9, 3e-9, 4e-9],
    "repeated": [0.0, 1e-9, 1e-9, 3e-9, 4e-9],
    "empty": [],
    "missing": None,
    "two-dimensional": [[0.0, 1e-9], [2e-9, 3e-9]],
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_time_fails(kind):
    print(f"garbled time: {kind}")
    time = GARBLED[kind]
    value = np.zeros(5) if time is None else np.zeros(np.size(time))
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.35)
    with pytest.raises(ValueError):
        measure.average_power(time, -np.ones_like(value), 0.7, 0, 4e-9)


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_edges_fail(kind):
    print(f"garbled edges: {kind}")
    edges = GARBLED[kind]
    good = clock_edges(F_REF, 40)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges)
    with pytest.raises(ValueError):
        measure.phase_errors(edges, good)
    with pytest.raises(ValueError):
        measure.phase_errors(good, edges)
    with pytest.raises(ValueError):
        measure.count_errors(good, edges, N_DIV)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges, F_REF)
    with pytest.raises(ValueError):
        measure.lock_figures(good, edges, clock_edges(F_DCO, 800), N_DIV, F_REF, 100e-9)


def test_garbled_values_fail():
    print("garbled waveform and scalars")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.crossings(time, np.r_[np.zeros(10), np.nan], 0.35)
    with pytest.raises(ValueError):
        measure.crossings(time, np.zeros(10), 0.35)
    with pytest.raises(ValueError):
        measure.crossings(time, np.zeros(11), float("nan"))
    with pytest.raises(ValueError):
        measure.average_power(time, np.r_[-np.ones(10), np.inf], 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power(time, -np.ones(11), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.average_power(time, -np.ones(11), 0.7, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        measure.mean_frequency([0.0, 1e-9])
    edges = clock_edges(F_REF, 40)
    with pytest.raises(ValueError):
        measure.count_errors(edges, clock_edges(F_DCO, 800), 0)
    with pytest.raises(ValueError):
        measure.lock_figures(edges, edges, clock_edges(F_DCO, 800), N_DIV, float("nan"), 100e-9)
    with pytest.raises(ValueError):
        measure.lock_figures(edges, edges, clock_edges(F_DCO, 800), N_DIV, F_REF, -1.0)


# Pulses and correction signs

def _square(edges, width, stop, step=1e-12):
    """A 0/1 waveform with pulses of the given width starting at each edge."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = 1.0
    return time, value


def test_pulses_known_widths():
    time, value = _square([1e-9, 3e-9], 40e-12, 5e-9)
    found = measure.pulses(time, value, 0.5)
    assert found.shape == (2, 2)
    assert np.allclose(found[:, 1] - found[:, 0], 40e-12, atol=1.5e-12)


def _sign_case(lag, up_extra, early_high, cycles=6):
    """Reference edges every 4 ns; divider lagging by `lag`; UP wider by up_extra; early held high or low."""
    ref = 1e-9 + 4e-9 * np.arange(cycles)
    div = ref + lag
    start = np.minimum(ref, div)
    up = np.column_stack([start, start + 25e-12 + max(up_extra, 0)])
    dn = np.column_stack([start, start + 25e-12 + max(-up_extra, 0)])
    early_time = np.array([0.0, 30e-9])
    early_value = np.array([0.7, 0.7]) if early_high else np.array([0.0, 0.0])
    return ref, div, up, dn, early_time, early_value


def test_sign_errors_none_when_right():
    wrong, judged = measure.sign_errors(*_sign_case(10e-12, 10e-12, True), 0.35, 1e-12)
    assert (wrong, judged) == (0, 5)
    wrong, judged = measure.sign_errors(*_sign_case(-10e-12, -10e-12, False), 0.35, 1e-12)
    assert (wrong, judged) == (0, 5)


def test_sign_errors_swapped_correction():
    wrong, judged = measure.sign_errors(*_sign_case(10e-12, -10e-12, True), 0.35, 1e-12)
    assert (wrong, judged) == (5, 5)


def test_sign_errors_swapped_sample():
    wrong, judged = measure.sign_errors(*_sign_case(-10e-12, -10e-12, True), 0.35, 1e-12)
    assert (wrong, judged) == (5, 5)


def test_sign_errors_small_error_not_judged():
    with pytest.raises(ValueError):
        measure.sign_errors(*_sign_case(0.5e-12, 0.0, True), 0.35, 1e-12)


def test_sign_errors_garbled():
    ref, div, up, dn, early_time, early_value = _sign_case(10e-12, 10e-12, True)
    with pytest.raises(ValueError):
        measure.sign_errors(ref, div, up, dn, early_time, early_value[:1], 0.35, 1e-12)
    with pytest.raises(ValueError):
        measure.sign_errors(ref, div, up[:2], dn, early_time, early_value, 0.35, 1e-12)
    with pytest.raises(ValueError):
        measure.sign_errors(ref[::-1], div, up, dn, early_time, early_value, 0.35, 1e-12)


# Divider windows

def test_divider_windows_count_known_divider():
    dco = 1e-9 + 200e-12 * np.arange(200)
    div = dco[19::20] + 70e-12
    starts = measure.divider_windows(div, dco)
    assert np.allclose(starts, dco[19::20] - 100e-12, atol=1e-15)
    assert measure.count_errors(starts, dco, 20) == 0
    assert measure.count_errors(starts, dco, 10) > 0


def test_divider_windows_catch_a_missing_count():
    dco = 1e-9 + 200e-12 * np.arange(200)
    div = np.concatenate([dco[19:100:20], dco[120::20]]) + 70e-12
    starts = measure.divider_windows(div, dco)
    assert measure.count_errors(starts, dco, 20) == 1


def test_divider_windows_garbled():
    dco = 1e-9 + 200e-12 * np.arange(50)
    with pytest.raises(ValueError):
        measure.divider_windows(np.array([0.5e-9, 5e-9]), dco)
    with pytest.raises(ValueError):
        measure.divider_windows(np.array([5e-9, 4e-9]), dco)


# Divider restart and buffer delay

def test_buffer_delay_known_answer():
    print("buffer delay of 37 ps against a 4 ns source")
    source = 1e-9 + 4e-9 * np.arange(5)
    assert measure.buffer_delay(source, source + 37e-12) == pytest.approx(37e-12, abs=1e-18)
    assert measure.buffer_delay(source, np.concatenate([[0.2e-9], source + 37e-12])) == pytest.approx(37e-12, abs=1e-18)


def test_buffer_delay_takes_the_median():
    source = 1e-9 + 4e-9 * np.arange(5)
    delays = np.array([30e-12, 31e-12, 32e-12, 33e-12, 90e-12])
    assert measure.buffer_delay(source, source + delays) == pytest.approx(32e-12, abs=1e-18)
    assert measure.buffer_delay(source, source + delays[::-1]) == pytest.approx(32e-12, abs=1e-18)


def test_buffer_delay_garbled():
    source = 1e-9 + 4e-9 * np.arange(5)
    with pytest.raises(ValueError):
        measure.buffer_delay(source, source[:-1] + 37e-12)
    with pytest.raises(ValueError):
        measure.buffer_delay(source, source + 2.5e-9)
    with pytest.raises(ValueError):
        measure.buffer_delay(source[::-1], source + 37e-12)


def test_edge_phases_known_answer():
    rises = np.arange(10) * 200e-12
    # Edges 134 ps and 20 ps after a rise sit at 0.67 and 0.10 of a period
    edges = np.array([2 * 200e-12 + 134e-12, 5 * 200e-12 + 20e-12])
    assert measure.edge_phases(rises, edges) == pytest.approx([0.67, 0.10])
    # Check a stretched period scales the phase
    assert measure.edge_phases(np.array([0.0, 200e-12, 600e-12]), [300e-12]) == pytest.approx([0.25])


def test_edge_phases_garbled_or_outside_fails():
    rises = np.arange(5) * 200e-12
    with pytest.raises(ValueError):
        measure.edge_phases(rises, [-10e-12])
    with pytest.raises(ValueError):
        measure.edge_phases(rises, [rises[-1] + 10e-12])
    with pytest.raises(ValueError):
        measure.edge_phases(rises, [np.nan])
    with pytest.raises(ValueError):
        measure.edge_phases(rises[::-1], [100e-12])


def test_circular_mean_across_zero():
    assert measure.circular_mean([0.98, 0.04]) == pytest.approx(0.01)
    assert measure.circular_mean([0.6, 0.7]) == pytest.approx(0.65)
    with pytest.raises(ValueError):
        measure.circular_mean([])


def test_phase_gap_both_ways_round():
    assert measure.phase_gap(0.68, 0.66) == pytest.approx(0.02)
    assert measure.phase_gap(0.66, 0.68) == pytest.approx(-0.02)
    assert measure.phase_gap(0.02, 0.97) == pytest.approx(0.05)
    assert measure.phase_gap(0.97, 0.02) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        measure.phase_gap(float("nan"), 0.5)


def test_wrapped_takes_the_shorter_way_round():
    assert measure.wrapped(0.97 - 0.02) == pytest.approx(-0.05)
    assert measure.wrapped(0.02 - 0.97) == pytest.approx(0.05)
    assert measure.wrapped(np.array([0.3, -0.3, 1.25])) == pytest.approx([0.3, -0.3, 0.25])
