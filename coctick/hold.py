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


def predict(loop, error0, codes, period_at, zero=0.0, moves=None):
    """Phase error at each compare of a hold-mode run, from the per-cycle equations.

    error0 is the first compare's error (divider edge minus reference edge), codes[k] the integral code of the
    ring cycles from compare k to k + 1, period_at(code) the ring period at a code, zero the error at which the
    PFD's UP and DN windows balance, and moves[k] the reference's own move at compare k. Returns one error
    more than there are codes.
    """
    codes = np.asarray(codes, dtype=float)
    moves = np.zeros(codes.size + 1) if moves is None else np.asarray(moves, dtype=float)
    if moves.size != codes.size + 1:
        raise ValueError(f"{codes.size} codes need {codes.size + 1} reference moves, not {moves.size}")
    if not (math.isfinite(error0) and math.isfinite(zero) and np.all(np.isfinite(codes))):
        raise ValueError("the starting error, the zero and the codes must be finite")
    errors = [float(error0)]
    for k, code in enumerate(codes):
        error = errors[-1]

        # Correct the phase at the PFD's own zero, then run N ring periods against one reference period
        error += model.proportional(loop, error - zero)
        error += loop.n * period_at(code) - 1 / loop.f_ref - moves[k + 1]
        errors.append(error)
    return np.array(errors)


def step_error_pct(measured, with_step, without_step, judged):
    """Largest difference between measured and predicted errors over the judged compares, as a share in % of the
    response's peak: the largest difference there between the predictions with and without the step."""
    measured, with_step, without_step = (np.asarray(values, dtype=float) for values in
                                         (measured, with_step, without_step))
    if not (measured.shape == with_step.shape == without_step.shape) or measured.ndim != 1:
        raise ValueError("the measured and predicted sequences must have one length")
    judged = np.asarray(judged, dtype=int)
    if judged.size == 0 or judged.min() < 0 or judged.max() >= measured.size:
        raise ValueError(f"judged compares {judged.tolist()} lie outside the {measured.size} compares")
    values = np.concatenate([measured[judged], with_step[judged], without_step[judged]])
    if not np.all(np.isfinite(values)):
        raise ValueError("a compared error is not finite")
    peak = float(np.max(np.abs(with_step[judged] - without_step[judged])))
    if not peak > 0:
        raise ValueError("the step moves no judged compare")
    return 100 * float(np.max(np.abs(measured[judged] - with_step[judged]))) / peak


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
