"""Hold-mode model against transistors"""

import math

import numpy as np

from coctick import measure, model


def codes_at(moments, time, therm_levels, dith, base, vdd):
    """Integral code in effect at each moment: base + the saved thermometer bits that are high + the dither unit.

    Bit j is high while the code holds more than j units. therm_levels lists the waves of bits base, base + 1,
    ... in order; every bit below them must be high, so the lowest saved bit must stay high and the highest low
    wherever the code is read.
    """
    moments = np.asarray(moments, dtype=float)
    high = [np.interp(moments, time, wave) > vdd / 2 for wave in therm_levels]
    if len(high) < 2 or not np.all(high[0]) or np.any(high[-1]):
        raise ValueError("the saved thermometer bits do not bracket the code: the lowest must stay high and the "
                         "highest low")
    for lower, upper in zip(high, high[1:]):
        if np.any(upper & ~lower):
            raise ValueError("a thermometer bit is high above a low one")
    units = base + np.sum(high, axis=0)
    return units + (np.interp(moments, time, dith) > vdd / 2).astype(int)


def predict(loop, error0, codes, period_at, zero=0.0, moves=None, gain=1.0, handover=None, code_before=None):
    """Phase error at each compare of a hold-mode run, from the per-cycle equations.

    error0 is the first compare's error (divider edge minus reference edge), codes[k] the integral code of the
    ring cycles from compare k to k + 1, period_at(code) the ring period at a code, zero the error at which the
    PFD's UP and DN windows balance, moves[k] the reference's own move at compare k, and gain scales the
    proportional path. Returns one error more than there are codes.

    With handover, the code changes that long after the ring edge that makes a divider edge with no error (the
    divider's delay and the logic's switching delay), and the error moves it: until then the ring still runs
    at the code before, code_before for compare 0.
    """
    codes = np.asarray(codes, dtype=float)
    moves = np.zeros(codes.size + 1) if moves is None else np.asarray(moves, dtype=float)
    if moves.size != codes.size + 1:
        raise ValueError(f"{codes.size} codes need {codes.size + 1} reference moves, not {moves.size}")
    if not (math.isfinite(error0) and math.isfinite(zero) and math.isfinite(gain) and np.all(np.isfinite(codes))):
        raise ValueError("the starting error, the zero, the gain and the codes must be finite")
    if handover is not None and not (math.isfinite(handover) and code_before is not None
                                     and math.isfinite(code_before)):
        raise ValueError("a handover needs a finite delay and the code before compare 0")
    errors = [float(error0)]
    for k, code in enumerate(codes):
        error = errors[-1]

        # Correct the phase at the PFD's own zero, then run N ring periods against one reference period
        error += gain * model.proportional(loop, error - zero)
        error += loop.n * period_at(code) - 1 / loop.f_ref - moves[k + 1]

        # Run the ring at the code before until the new code reaches the array
        if handover is not None:
            before = code_before if k == 0 else codes[k - 1]
            error += handover_change(handover, errors[-1], period_at(before), period_at(code))
        errors.append(error)
    return np.array(errors)


def handover_change(handover, error, period_before, period):
    """Error change of a compare whose ring runs at period_before until the new code reaches the array, handover
    less the error after the ring edge that makes the divider edge, and at period after it."""
    return (handover - error) * (period_before - period) / period_before


def switch_delay(runs, vdd, window=0.2e-9):
    """Median delay from a reference edge to a change of any of the code's bits within the window after it, over
    runs of (reference edges, time, bit waves)."""
    delays = []
    for ref_edges, time, bit_waves in runs:
        ref_edges = np.asarray(ref_edges, dtype=float)
        if ref_edges.ndim != 1 or ref_edges.size == 0 or not np.all(np.isfinite(ref_edges)):
            raise ValueError("the switching delay needs finite reference edges")
        for wave in bit_waves:
            changes = np.concatenate([measure.crossings(time, wave, vdd / 2),
                                      measure.crossings(time, wave, vdd / 2, rising=False)])
            for edge in ref_edges:
                delays += list(changes[(changes > edge) & (changes < edge + window)] - edge)
    if not delays:
        raise ValueError(f"no code bit changes within {window * 1e12:.0f} ps after a reference edge")
    return float(np.median(delays))


def _responses(measured, predicted, judged):
    """(measured, predicted, judged) as checked float arrays of one length, judged inside them."""
    measured, predicted = (np.asarray(values, dtype=float) for values in (measured, predicted))
    if measured.ndim != 1 or measured.shape != predicted.shape:
        raise ValueError("the measured and predicted responses must have one length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("a response is not finite")
    judged = np.asarray(list(judged), dtype=int)
    if judged.size < 4 or judged.min() < 1 or judged.max() >= measured.size:
        raise ValueError(f"judged compares {judged.tolist()} must be four or more, after compare 0 and inside the "
                         f"{measured.size} compares")
    return measured, predicted, judged


def correction_score(measured, predicted, judged):
    """Largest difference between measured and predicted corrections over the judged compares, in % of the
    largest measured correction there."""
    peak = float(np.max(np.abs(measured[judged])))
    if not peak > 0:
        raise ValueError("the proportional path makes no correction at the judged compares")
    return 100 * float(np.max(np.abs(measured[judged] - predicted[judged]))) / peak


def phase_step_score(measured, predicted, moves, judged):
    """Score in % of a predicted phase-step response against the measured one.

    measured and predicted are responses: a stimulated run's errors less the unstimulated run's, compare by
    compare. moves[k] is the reference's move at compare k (later is positive), so with no proportional path
    the response would be minus the moves' running sum. The correction is that sum less the response.
    """
    measured, predicted, judged = _responses(measured, predicted, judged)
    moves = np.asarray(moves, dtype=float)
    if moves.shape != measured.shape or not np.all(np.isfinite(moves)):
        raise ValueError("the reference moves must be finite, one for each compare")
    unstepped = -np.cumsum(moves)
    return correction_score(unstepped - measured, unstepped - predicted, judged)


def integral_step_score(measured, predicted, judged):
    """Score in % of a predicted integral-step response against the measured one.

    The ring runs at the stepped code from compare 0 on, so compare 1 holds the first moved error r(1) and with
    no proportional path r(k) would be k*r(1). The correction is k*r(1) - r(k).
    """
    measured, predicted, judged = _responses(measured, predicted, judged)
    if measured[0] != 0 or predicted[0] != 0:
        raise ValueError("an integral-step response must start from zero at compare 0")
    counts = np.arange(measured.size)
    return correction_score(counts * measured[1] - measured, counts * predicted[1] - predicted, judged)


def making_edges(ring_edges, div_edges, delay):
    """Index of the ring edge that makes each divider edge: the one nearest the divider edge less the delay."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ring_edges.ndim != 1 or ring_edges.size < 2 or np.any(np.diff(ring_edges) <= 0):
        raise ValueError("the ring edges must rise in time, two or more")
    if div_edges.ndim != 1 or div_edges.size == 0 or not (np.all(np.isfinite(div_edges)) and math.isfinite(delay)):
        raise ValueError("the divider edges and the delay must be finite")
    found = np.abs(ring_edges[None, :] - (div_edges[:, None] - delay)).argmin(axis=1)
    spacing = float(np.median(np.diff(ring_edges)))
    if np.any(np.abs(ring_edges[found] - (div_edges - delay)) > 0.5 * spacing) or np.any(found == 0):
        raise ValueError("a divider edge has no ring edge before it within half a period of the delay")
    return found


def split_changes(ring_edges, div_edges, ref_edges, n, delay, f_ref, settle=3):
    """Each compare's error change split into its terms, as arrays over compares k = 0, 1, ...:

    jump, the ring's phase jump across the pulse: the span from the ring edge that makes divider edge k to the
    one that makes edge k + 1, less n periods at the period between the pulses (ring edges from `settle`
    periods after the first); period, n of those periods less one reference period; delay, the change of the
    divider's delay from its ring edge; reference, the reference interval less one reference period. The
    error change is jump + period + delay - reference.
    """
    div_edges, ref_edges = (np.asarray(values, dtype=float) for values in (div_edges, ref_edges))
    if ref_edges.shape != div_edges.shape or div_edges.size < 2:
        raise ValueError("the split needs one divider edge for each reference edge, two or more")
    making = making_edges(ring_edges, div_edges, delay)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if np.any(np.diff(making) != n):
        raise ValueError(f"the ring makes {np.diff(making).tolist()} edges between divider edges, not {n}")
    jumps, periods = [], []
    for first, last in zip(making, making[1:]):
        period = 1 / measure.mean_frequency(ring_edges[first + settle:last + 1])
        jumps.append(ring_edges[last] - ring_edges[first] - n * period)
        periods.append(n * period - 1 / f_ref)
    delays = div_edges - ring_edges[making]
    return dict(jump=np.array(jumps), period=np.array(periods), delay=np.diff(delays),
                reference=np.diff(ref_edges) - 1 / f_ref)


def ring_period(ring_edges, start, stop):
    """Mean ring period from the rising edges between start and stop (four or more)."""
    inside = np.asarray(ring_edges, dtype=float)
    inside = inside[(inside >= start) & (inside <= stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} ring edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns; 4 are needed")
    return 1 / measure.mean_frequency(inside)


def window_delays(ref_edges, errors, up_pulses, dn_pulses, window=0.5e-9):
    """(errors, delays) of the compares of one closed-loop run that hold one UP and one DN pulse, with each
    delay from the rise of UP to the rise of DN. up_pulses and dn_pulses are (rise, fall) rows of upp and dnp."""
    ref_edges, errors = np.asarray(ref_edges, dtype=float), np.asarray(errors, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise ValueError("the delays need one finite error for each reference edge")
    delays, kept = [], []
    for edge, error in zip(ref_edges, errors):
        up = [rise for rise, _ in up_pulses if abs(rise - edge) < window]
        dn = [rise for rise, _ in dn_pulses if abs(rise - edge) < window]
        if len(up) == 1 and len(dn) == 1:
            delays.append(dn[0] - up[0])
            kept.append(error)
    return np.array(kept), np.array(delays)


def loop_zero(errors, delays):
    """Phase error at which the PFD's UP and DN windows balance in the loop: the delay from UP to DN equals the
    error less the zero."""
    errors, delays = np.asarray(errors, dtype=float), np.asarray(delays, dtype=float)
    if errors.ndim != 1 or errors.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise ValueError("the zero needs one finite delay for each error")
    if errors.size < 4:
        raise ValueError(f"{errors.size} compares hold one UP and one DN pulse; 4 are needed")
    if np.ptp(errors) < 5e-12:
        raise ValueError("the compares' errors span less than 5 ps, too little to check the slope")
    slope = np.polyfit(errors, delays, 1)[0]
    if not 0.8 < slope < 1.25:
        raise ValueError(f"the delay from UP to DN grows {slope:.2f} times as fast as the error")
    return float(np.median(errors - delays))
