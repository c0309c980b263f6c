"""Reference source, settling deck and settling checks of the loop decks"""

import re

import numpy as np
import pytest

from coctick import cosim, loop, ngspice


def rises_and_falls(text):
    """(rise times, fall times) of a reference PWL, from its 0-to-vdd and vdd-to-0 ramps."""
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    times, levels = values[:, 0], values[:, 1]
    rises = times[1:][(levels[1:] > 0) & (levels[:-1] == 0)] - loop.EDGE
    falls = times[1:][(levels[1:] == 0) & (levels[:-1] > 0)] - loop.EDGE
    return rises, falls


def test_uniform_reference_keeps_half_period():
    rises, falls = rises_and_falls(loop.reference_pwl(13e-9, 0.7))
    assert rises == pytest.approx([1e-9, 5e-9, 9e-9], rel=1e-6, abs=0)
    assert falls == pytest.approx([3e-9, 7e-9, 11e-9], rel=1e-6, abs=0)


def test_shortened_first_cycle_falls_halfway():
    rises, falls = rises_and_falls(loop.reference_pwl(8e-9, 0.7, shifts=[(1, -2e-9)]))
    assert rises == pytest.approx([1e-9, 3e-9, 7e-9], rel=1e-6, abs=0)
    assert falls == pytest.approx([2e-9, 5e-9, 9e-9], rel=1e-6, abs=0)


def test_small_step_keeps_half_period():
    # A 250 ps earlier edge leaves the cycle before it above three quarters of a period
    rises, falls = rises_and_falls(loop.reference_pwl(10e-9, 0.7, shifts=[(1, -250e-12)]))
    assert rises == pytest.approx([1e-9, 4.75e-9, 8.75e-9], rel=1e-6, abs=0)
    assert falls == pytest.approx([3e-9, 6.75e-9, 10.75e-9], rel=1e-6, abs=0)


FIT = loop.Fit(band=98, ptrim=11, lock_code=46.96, period0=198e-12, period_unit=0.043e-12, s_up=0.23, s_dn=0.14,
               s_both=0.01, div_delay=78e-12)
REF = 1e-9 + 4e-9 * np.arange(200) - 3e-9 * (np.arange(200) >= 1) + 10e-12


def product_trace(track_state=cosim.STATE_TRACK, gains=range(1, 10), after=()):
    """A trace of the product's start: IDLE, LOAD on the boot, ACQUIRE from edge 1 raised every 16 edges, TRACK."""
    trace = [(0.0, 0, 0, 32.0), (0.65e-9, cosim.STATE_LOAD, 0, 56.96)]
    for step, gain in enumerate(gains):
        trace.append((REF[1 + 16 * step] + 20e-12, cosim.STATE_ACQUIRE, gain, 56.96 - step))
    trace.append((REF[1 + 16 * len(gains)] + 20e-12, track_state, 10, 46.97))
    return trace + list(after)


def status_waves(states, vdd=0.7):
    """Status bit waves that hold each (from, state) pair's state from its time on."""
    time = np.arange(0.0, 820e-9, 0.5e-9)
    code = np.zeros(time.size, dtype=int)
    for start, state in states:
        code[time >= start] = state
    return {name: (time, vdd * ((code >> bit) & 1)) for bit, name in zip(range(3, -1, -1), loop.STATE_BITS)}


def test_settling_deck_saves_the_state_and_cuts_the_first_cycle(tmp_path):
    body = loop.settling_body(FIT, tmp_path / "logic", 0.7, 60e-9, 2, -250e-12, cut=3e-9)
    written = re.search(r"^wrdata settle\.txt (.*)$", body, re.M).group(1).split()
    # The plots read the integral code from the seventh vector; the state bits follow the phase
    assert written[6] == "v(xdco.code)" and written[8:] == [f"v(status{k})" for k in range(3, -1, -1)]
    assert re.search(r"^\.save (.*)$", body, re.M).group(1).split() == written
    rises, _ = rises_and_falls(re.search(r"pwl\(([^)]*)\)", body).group(1))
    assert rises[:3] == pytest.approx([1e-9, 2e-9, 5.75e-9], rel=1e-6, abs=0)
    assert re.search(r"^\.tran 1p \S+ 0 5\.000e-12 uic$", body, re.M)


def test_states_at_reads_the_status_bits():
    waves = status_waves([(0.0, 1), (10e-9, 6), (20e-9, 2)])
    assert loop.states_at(waves, np.array([5e-9, 15e-9, 25e-9]), 0.7).tolist() == [1, 6, 2]


def test_sequence_reads_acquire_into_track():
    found = loop.sequence(product_trace(), REF, 10, 1)
    assert found["acquire_edge"] == 1 and found["track_edge"] == 145
    assert found["gain_edges"] == list(range(1, 146, 16))
    assert found["track_integral"] == pytest.approx(46.97)


@pytest.mark.parametrize("trace, message", [
    (product_trace()[:6], "never reached TRACK"),
    (product_trace(gains=[1, 2, 4, 5, 6, 7, 8, 9]), "gains"),
    (product_trace(after=[(700e-9, 8, 1, 46.9)]), "then went through"),
    ([(0.0, 0, 0, 32.0), (0.65e-9, cosim.STATE_LOAD, 0, 56.96), (5e-9, cosim.STATE_TRACK, 10, 56.96)],
     "never went from LOAD into ACQUIRE"),
    ([], "no trace"),
])
def test_sequence_fails_off_the_product_path(trace, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        loop.sequence(trace, REF, 10, 1)


def test_check_window_needs_track_throughout():
    trace = product_trace()
    track = trace[-1][0]
    result = dict(trace=trace, ref=REF[REF < 800e-9], waves=status_waves([(0.0, 1), (5e-9, 6), (track, 2)]))
    assert loop.check_window(result, 700e-9, 0.7, 10, 1)["track_edge"] == 145
    # Track begins inside the window
    with pytest.raises(ngspice.SimulationError, match="inside the measured window"):
        loop.check_window(result, track - 10e-9, 0.7, 10, 1)
    # The status outputs leave track inside the window
    result["waves"] = status_waves([(0.0, 1), (5e-9, 6), (track, 2), (750e-9, 8)])
    with pytest.raises(ngspice.SimulationError, match="status outputs show states"):
        loop.check_window(result, 700e-9, 0.7, 10, 1)


def test_settling_deck_runs_on_from_track(tmp_path):
    body = loop.settling_body(FIT, tmp_path / "logic", 0.7, 900e-9, 2, -250e-12, cut=3e-9, track_cycles=30)
    control = body[body.index(".control"):]
    # Stop where the status outputs first show TRACK (0010), then run on 30.5 reference cycles unless that passes
    # the run's bound, and write the waves either way
    assert "stop when v(status1) > 0.35 when v(status0) < 0.35 when v(status2) < 0.35 when v(status3) < 0.35" in control
    assert "let track_end = time[length(time) - 1] + 1.220000e-07" in control
    lines = control.splitlines()
    guarded = lines[lines.index("if track_end < 9.000000e-07"):lines.index("end") + 1]
    assert guarded[1:] == ["delete all", "stop when time > $&track_end", "resume", "end"]
    assert lines.index("end") < lines.index(next(line for line in lines if line.startswith("wrdata")))
    # Without track_cycles the deck runs to its end
    plain = loop.settling_body(FIT, tmp_path / "logic", 0.7, 900e-9, 2, -250e-12)
    assert "stop when" not in plain and "\nrun\n" in plain
