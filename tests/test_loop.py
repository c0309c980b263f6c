"""Reference source of the loop decks"""

import numpy as np
import pytest

from coctick import loop


def rises_and_falls(text):
    """(rise times, fall times) of a reference PWL, from its 0-to-vdd and vdd-to-0 ramps."""
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    times, levels = values[:, 0], values[:, 1]
    rises = times[1:][(levels[1:] > 0) & (levels[:-1] == 0)] - loop.EDGE
    falls = times[1:][(levels[1:] == 0) & (levels[:-1] > 0)] - loop.EDGE
    return rises, falls


def test_uniform_reference_keeps_half_period():
    rises, falls = rises_and_falls(loop.reference_pwl(13e-9, 0.7))
    assert rises == pytest.approx([1e-9, 5e-9, 9e-9])
    assert falls == pytest.approx([3e-9, 7e-9, 11e-9])


def test_shortened_first_cycle_falls_halfway():
    rises, falls = rises_and_falls(loop.reference_pwl(8e-9, 0.7, shifts=[(1, -2e-9)]))
    assert rises == pytest.approx([1e-9, 3e-9, 7e-9])
    assert falls == pytest.approx([2e-9, 5e-9, 9e-9])


def test_small_step_keeps_half_period():
    # A 250 ps earlier edge leaves the cycle before it above three quarters of a period
    rises, falls = rises_and_falls(loop.reference_pwl(10e-9, 0.7, shifts=[(1, -250e-12)]))
    assert rises == pytest.approx([1e-9, 4.75e-9, 8.75e-9])
    assert falls == pytest.approx([3e-9, 6.75e-9, 10.75e-9])
