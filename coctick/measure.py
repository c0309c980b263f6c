"""Clock edge and lock measures"""

import math

import numpy as np


def _series(name, values, least, increasing=False):
    """values as a finite 1-D float array of at least `least` entries; strictly increasing if asked."""
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} holds {array.size} values; at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    if increasing and np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _positive(name, value):
    """value as a finite positive float."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and positive, not {value!r}")
    return number


def _count(name, value):
    """value as a positive integer."""
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise ValueError(f"{name} must be a positive integer, not {value!r}")
    return int(value)


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, interpolated linearly between samples.

    A sample exactly at level counts as reached: a rising crossing runs from below level to
    level or above. Returns an empty array when the waveform never crosses.
    """
    time = _series("time", time, 2, increasing=True)
    value = _series("value", value, 2)
    if value.size != time.size:
        raise ValueError(f"time holds {time.size} samples and value {value.size}")
    level = float(level)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, not {level!r}")

    # Pick the sample pairs that straddle level
    if rising:
        before = value < level
        index = np.flatnonzero(before[:-1] & ~before[1:])
    else:
        before = value > level
        index = np.flatnonzero(before[:-1] & ~before[1:])

    # Interpolate inside each pair
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def mean_frequency(edges):
    """Mean frequency of rising-edge times (3 or more), as the inverse of the least-squares period."""
    edges = _series("edges", edges, 3, increasing=True)
    period = np.polyfit(np.arange(edges.size, dtype=float), edges, 1)[0]
    return 1.0 / period


def phase_errors(ref_edges, div_edges):
    """Pair each reference edge with the nearest divider edge and return (times, errors).

    An error is t_div - t_ref in seconds, positive when the divider is late (the DCO behind).
    A pair counts only when the two edges lie less than half a reference period apart, where
    the period is the median spacing of ref_edges; times are those of the reference edges.
    Raises when fewer than half the reference edges find a pair.
    """
    ref_edges = _series("ref_edges", ref_edges, 2, increasing=True)
    div_edges = _series("div_edges", div_edges, 1, increasing=True)
    half = 0.5 * float(np.median(np.diff(ref_edges)))

    # Find the nearest divider edge
    after = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1) if div_edges.size > 1 \
        else np.zeros(ref_edges.size, dtype=int)
    before = np.maximum(after - 1, 0)
    take_before = np.abs(div_edges[before] - ref_edges) <= np.abs(div_edges[after] - ref_edges)
    nearest = np.where(take_before, before, after)
    errors = div_edges[nearest] - ref_edges

    # Keep close pairs, each divider edge once
    keep = np.abs(errors) < half
    used = nearest[keep]
    if np.unique(used).size != used.size:
        raise ValueError("two reference edges pair with the same divider edge")
    if np.count_nonzero(keep) * 2 < ref_edges.size:
        raise ValueError(f"only {np.count_nonzero(keep)} of {ref_edges.size} reference edges have a divider edge "
                         f"within half a reference period")
    return ref_edges[keep], errors[keep]


def lock_figures(ref_edges, div_edges, dco_edges, n_div, f_ref, window):
    """Lock figures over the last `window` seconds of the record.

    The window ends at the earlier of the last reference edge and the last divider edge. Only
    reference edges inside it are paired, so an unlocked start does not count, and every one of
    them must find a divider edge within half a reference period.

    Returns a dict:
      lock_phase     largest |phase error| of the pairs inside the window (s)
      mean_phase     mean phase error inside the window (s)
      lock_freq_ppm  largest |mean frequency error| over any 16 consecutive divider cycles in the
                     window, taken as 16*n_div DCO cycles over the time between divider edges k and
                     k+16, against n_div*f_ref (ppm)
      dco_freq_ppm   mean frequency of the DCO edges in the window against n_div*f_ref (ppm)
    """
    ref_edges = _series("ref_edges", ref_edges, 2, increasing=True)
    div_edges = _series("div_edges", div_edges, 17, increasing=True)
    dco_edges = _series("dco_edges", dco_edges, 3, increasing=True)
    n_div = _count("n_div", n_div)
    f_ref = _positive("f_ref", f_ref)
    window = _positive("window", window)
    stop = min(ref_edges[-1], div_edges[-1])
    start = stop - window
    target = n_div * f_ref

    # Pair the edges inside the window only
    reference = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if reference.size < 2:
        raise ValueError(f"the window holds {reference.size} reference edges; at least 2 are needed")
    times, errors = phase_errors(reference, div_edges)
    if times.size < reference.size:
        raise ValueError(f"{reference.size - times.size} reference edges in the window have no divider edge "
                         f"within half a period: the loop is not in lock")
    lock_phase = float(np.max(np.abs(errors)))
    mean_phase = float(np.mean(errors))

    # Frequency error over 16 divider cycles
    divider = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if divider.size < 17:
        raise ValueError(f"the window holds {divider.size} divider edges; at least 17 are needed")
    frequency = 16 * n_div / (divider[16:] - divider[:-16])
    lock_freq_ppm = float(np.max(np.abs(frequency / target - 1.0))) * 1e6

    # DCO mean frequency inside the window
    dco = dco_edges[(dco_edges >= start) & (dco_edges <= stop)]
    dco_freq_ppm = (mean_frequency(dco) / target - 1.0) * 1e6

    return {"lock_phase": lock_phase, "mean_phase": mean_phase,
            "lock_freq_ppm": lock_freq_ppm, "dco_freq_ppm": float(dco_freq_ppm)}


def count_errors(ref_edges, dco_edges, n_div):
    """Number of whole reference cycles [t_ref_k, t_ref_k+1) that do not hold exactly n_div DCO rising edges.

    Only cycles that the DCO record covers whole are judged: a cycle counts when a DCO edge lies
    before its start and another at or after its end. The partial cycles before the first and
    after the last of those are skipped, and so is anything outside the reference edges.
    Raises when no whole cycle is left.
    """
    ref_edges = _series("ref_edges", ref_edges, 2, increasing=True)
    dco_edges = _series("dco_edges", dco_edges, 2, increasing=True)
    n_div = _count("n_div", n_div)

    # Keep whole cycles
    starts, stops = ref_edges[:-1], ref_edges[1:]
    whole = (dco_edges[0] < starts) & (dco_edges[-1] >= stops)
    if not np.any(whole):
        raise ValueError("no reference cycle lies wholly inside the DCO record")

    # Count edges in each cycle
    counts = np.searchsorted(dco_edges, stops[whole], side="left") - \
        np.searchsorted(dco_edges, starts[whole], side="left")
    return int(np.count_nonzero(counts != n_div))


def reference_spur_dbc(dco_edges, f_ref):
    """Reference spur of a DCO in dBc, from its rising-edge times.

    The time-interval error against a straight-line fit becomes phase modulation
    phi_k = 2*pi*f0*tie_k. Its component at f_ref is fitted by least squares (offset, slope,
    cosine and sine) over the whole reference periods that the edges span, at least 4, and the
    spur is 20*log10(amplitude/2), the small-index sideband. An amplitude below 1e-15 rad is
    reported as that floor, -306 dBc.
    """
    dco_edges = _series("dco_edges", dco_edges, 3, increasing=True)
    f_ref = _positive("f_ref", f_ref)

    # Trim to whole reference periods
    periods = math.floor((dco_edges[-1] - dco_edges[0]) * f_ref * (1 + 1e-12))
    if periods < 4:
        raise ValueError(f"the edges span {periods} whole reference periods; at least 4 are needed")
    edges = dco_edges[dco_edges <= dco_edges[0] + periods / f_ref * (1 + 1e-12)]
    if edges.size < 8 * periods:
        raise ValueError(f"{edges.size} DCO edges over {periods} reference periods are too few to see the spur")

    # Take the time-interval error
    index = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(index, edges, 1)
    tie = edges - (offset + slope * index)
    phase = 2 * np.pi * tie / slope

    # Fit the reference tone
    angle = 2 * np.pi * f_ref * (edges - edges[0])
    basis = np.column_stack([np.ones_like(index), index / index[-1], np.cos(angle), np.sin(angle)])
    weights = np.linalg.lstsq(basis, phase, rcond=None)[0]
    amplitude = max(math.hypot(weights[2], weights[3]), 1e-15)
    return 20 * math.log10(amplitude / 2)


def average_power(time, current, vdd, t_start, t_stop):
    """Mean supply power vdd*(-i) over [t_start, t_stop] by the trapezoid rule.

    current is the supply source's branch current as ngspice gives it, negative while it
    sources. Raises when the mean comes out negative (a current of the wrong sign).
    """
    time = _series("time", time, 2, increasing=True)
    current = _series("current", current, 2)
    if current.size != time.size:
        raise ValueError(f"time holds {time.size} samples and current {current.size}")
    vdd = _positive("vdd", vdd)
    t_start, t_stop = float(t_start), float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"the interval [{t_start}, {t_stop}] is empty or not finite")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"[{t_start}, {t_stop}] is not inside the record [{time[0]}, {time[-1]}]")

    # Cut the record at both ends
    inside = (time > t_start) & (time < t_stop)
    times = np.concatenate([[t_start], time[inside], [t_stop]])
    drawn = -np.concatenate([[np.interp(t_start, time, current)], current[inside],
                             [np.interp(t_stop, time, current)]])

    # Average the power
    energy = float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(times))) * vdd
    power = energy / (t_stop - t_start)
    if power < 0:
        raise ValueError(f"mean power {power} W is negative: the supply current has the wrong sign")
    return power


def pulses(time, value, level):
    """(rise, fall) times of each whole high pulse of a waveform; a pulse cut by either end is dropped."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return np.array(found).reshape(-1, 2)


def sign_errors(ref_edges, div_edges, up_pulses, dn_pulses, early_time, early_value, level, least_error):
    """Reference cycles whose proportional correction or sampled sign is wrong, and the cycles judged.

    For each reference edge paired with a divider edge, the phase error e = t_div - t_ref is positive
    when the DCO lags. The correction is the width of the UP pulse less the width of the DN pulse that
    start within half a reference period of the edge, and must have the sign of e. The sampled sign is
    the level of `early` just before the next reference edge, high when e is positive. Cycles with
    |e| below least_error lie inside the sampler's resolution and are not judged; a cycle with no
    next reference edge is not judged either.
    Returns (wrong, judged).
    """
    ref_edges = _series("ref_edges", ref_edges, 2, increasing=True)
    least_error = _positive("least_error", least_error)
    early_time = _series("early_time", early_time, 2, increasing=True)
    early_value = _series("early_value", early_value, 2)
    if early_value.size != early_time.size:
        raise ValueError(f"early_time holds {early_time.size} samples and early_value {early_value.size}")
    up_pulses = np.asarray(up_pulses, dtype=float).reshape(-1, 2)
    dn_pulses = np.asarray(dn_pulses, dtype=float).reshape(-1, 2)
    if not (np.all(np.isfinite(up_pulses)) and np.all(np.isfinite(dn_pulses))):
        raise ValueError("pulse times are not finite")
    half = 0.5 * float(np.median(np.diff(ref_edges)))
    times, errors = phase_errors(ref_edges, div_edges)

    def width(found, edge):
        inside = found[(found[:, 0] > edge - half) & (found[:, 0] < edge + half)]
        if inside.shape[0] != 1:
            raise ValueError(f"{inside.shape[0]} pulses start near the reference edge at {edge:.4e} s; one is expected")
        return inside[0, 1] - inside[0, 0]

    wrong = judged = 0
    for edge, error in zip(times, errors):
        later = ref_edges[ref_edges > edge + half]
        if abs(error) < least_error or not later.size:
            continue
        earliest = min(edge, edge + error)
        correction = width(up_pulses, earliest) - width(dn_pulses, earliest)
        sample = np.interp(later[0] - 0.05 * half, early_time, early_value) > level
        judged += 1
        if np.sign(correction) != np.sign(error) or sample != (error > 0):
            wrong += 1
    if not judged:
        raise ValueError("no cycle had a phase error large enough to judge")
    return wrong, judged


def divider_windows(div_edges, dco_edges):
    """Window starts for counting DCO edges per divider cycle: each divider edge moved back past the DCO edge that made it.

    A divider edge follows the DCO edge that clocks it by the divider's delay. Moving every divider
    edge back by that delay plus half a DCO period puts each window boundary midway between two
    DCO edges, so a window holds exactly the DCO cycles that the divider counted.
    """
    div_edges = _series("div_edges", div_edges, 2, increasing=True)
    dco_edges = _series("dco_edges", dco_edges, 3, increasing=True)
    before = np.searchsorted(dco_edges, div_edges) - 1
    if np.any(before < 0):
        raise ValueError("a divider edge comes before the first DCO edge")
    delay = float(np.median(div_edges - dco_edges[before]))
    period = float(np.median(np.diff(dco_edges)))
    return div_edges - delay - 0.5 * period


def buffer_delay(source_edges, buffered_edges):
    """Median delay from each source edge to the first buffered edge after it.

    Every source edge must find a buffered edge sooner than half the median source spacing.
    """
    source_edges = _series("source_edges", source_edges, 2, increasing=True)
    buffered_edges = _series("buffered_edges", buffered_edges, 1, increasing=True)
    half = 0.5 * float(np.median(np.diff(source_edges)))
    after = np.searchsorted(buffered_edges, source_edges, side="right")
    if np.any(after >= buffered_edges.size):
        raise ValueError("a source edge has no buffered edge after it")
    delays = buffered_edges[after] - source_edges
    if np.any(delays >= half):
        raise ValueError(f"a buffered edge comes {np.max(delays):.4e} s after its source edge, half a period or more")
    return float(np.median(delays))


def edge_phases(ring_rises, edges):
    """Phase of each edge after the ring rise before it, as a share of the ring period about it.

    The period is the span from that ring rise to the next; every edge needs a ring rise on either side.
    """
    ring_rises = _series("ring_rises", ring_rises, 2, increasing=True)
    edges = _series("edges", edges, 1)
    before = np.searchsorted(ring_rises, edges, side="right") - 1
    if np.any(before < 0) or np.any(before + 1 >= ring_rises.size):
        raise ValueError("an edge has no ring rise on one side of it")
    return (edges - ring_rises[before]) / (ring_rises[before + 1] - ring_rises[before])


def circular_mean(phases):
    """Mean of phases in periods, taken on the circle, in [0, 1)."""
    phases = _series("phases", phases, 1)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases)))
    return float((angle / (2 * np.pi)) % 1.0)


def wrapped(difference):
    """A phase difference in periods, or an array of them, taken the shorter way round: in [-0.5, 0.5)."""
    return (np.asarray(difference, dtype=float) + 0.5) % 1.0 - 0.5


def phase_gap(measured, predicted):
    """Signed gap from predicted to measured phase in periods, the shorter way round."""
    for value in (measured, predicted):
        if not math.isfinite(value):
            raise ValueError(f"phase {value!r} is not finite")
    return float(wrapped(measured - predicted))
