"""DCO characterisation decks and figures"""

import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from coctick import measure, ngspice

REPO = Path(__file__).resolve().parents[1]
DCO_LEVEL = REPO / "spice" / "dco.sp"

BAND_BITS = [f"band{k}" for k in range(7, -1, -1)]
THERM_BITS = [f"therm{k}" for k in range(63, -1, -1)]
PTRIM_BITS = [f"ptrim{k}" for k in range(4, -1, -1)]
INPUTS = BAND_BITS + THERM_BITS + ["dith"] + PTRIM_BITS + ["upp", "dnp"]
UNITS = 64
GROUPS = 4
CAPS = 64
SETTLE = 0.4e-9
# Start of a stepped run's first segment
SEGMENT_START = 0.3e-9


class DcoError(ValueError):
    """A DCO figure cannot be formed from the data given."""


def log(message):
    """Report a step on stderr."""
    print(f"dco: {message}", file=sys.stderr, flush=True)


def levels(band, integral, ptrim=0, up=0, dn=0, dith=0):
    """{input: 0 or 1} for one operating point of the DCO."""
    if not 0 <= band < GROUPS * CAPS or not 0 <= integral <= UNITS or not 0 <= ptrim < 32:
        raise DcoError(f"code out of range: band {band}, integral {integral}, ptrim {ptrim}")
    bits = {f"band{k}": (band >> k) & 1 for k in range(8)}
    bits.update({f"therm{k}": int(k < integral) for k in range(UNITS)})
    bits.update({f"ptrim{k}": (ptrim >> k) & 1 for k in range(5)})
    bits.update(upp=int(bool(up)), dnp=int(bool(dn)), dith=int(bool(dith)))
    return bits


def circuit(vdd, start, pulses=None, load=True, method="trap", own_supply=False, temp=None):
    """Deck lines of the supply, the input drivers, the DCO and its load.

    start gives the static level of every input; pulses maps an input to PWL text that
    replaces its static source. own_supply feeds the DCO from vdd itself rather than from the
    corner's vdd parameter, for a run off the corner's supply; temp, in C, replaces the
    corner's temperature.
    """
    pulses = pulses or {}
    supply = f"{vdd:.6g}" if own_supply else "{vdd}"
    lines = [f".include {DCO_LEVEL}", f"vdd vdd 0 {supply}", "* Input drivers with real edges"]
    for name in INPUTS:
        if name in pulses:
            lines.append(f"v_{name} s_{name} 0 pwl({pulses[name]})")
        else:
            lines.append(f"v_{name} s_{name} 0 dc {vdd * start[name]:.4f}")
        lines += [f"r_{name} s_{name} {name} {{200*rscale}}", f"cw_{name} {name} 0 {{1f*cscale*wscale}}"]
    lines += ["* Oscillator", "xdco vdd 0 " + " ".join(INPUTS) + " ring dco",
              "cw_ring ring 0 {1f*cscale*wscale}"]
    if load:
        lines += ["* Load of div2 clock and outbuf input",
                  "Nmp_load ring_b ring vdd vdd pmos_rvt l=20n nfin=6",
                  "Nmn_load ring_b ring 0 0 nmos_rvt l=20n nfin=6",
                  "cw_ring_b ring_b 0 {1f*cscale*wscale}"]
    # Start the ring from an asymmetric state, so no operating point is needed
    lines += [f".ic v(xdco.n1)=0 v(xdco.n2)={supply} v(ring)=0", f".options method={method} klu"]
    if temp is not None:
        # Set the temperature with a second .temp line, which replaces the header's: ngspice ignores .options temp
        lines.append(f".temp {temp:g}")
    return lines


def sweep_body(vdd, points, window=2e-9, step=2e-12):
    """Deck body measuring frequency and supply current at each point in one process.

    points is a list of level dictionaries. Each point prints ta_i, tb_i, tl_i (first,
    second and last rising edge after the settling time) and iq_i (mean supply current).
    """
    if not points:
        raise DcoError("no points to measure")
    lines = circuit(vdd, points[0])
    lines += [".control"]
    previous = None
    stop = SETTLE + window
    half = vdd / 2
    for index, point in enumerate(points):
        # Change only the inputs that differ from the previous point
        for name in INPUTS:
            if previous is None or point[name] != previous[name]:
                if previous is not None:
                    lines.append(f"alter v_{name} dc = {vdd * point[name]:.4f}")
        lines += [f"tran {step:.3g} {stop:.4g} 0 {step:.3g} uic",
                  f"meas tran ta_{index} when v(ring)={half:.4f} rise=1 td={SETTLE:.3g}",
                  f"meas tran tb_{index} when v(ring)={half:.4f} rise=2 td={SETTLE:.3g}",
                  f"meas tran tl_{index} when v(ring)={half:.4f} rise=last",
                  f"meas tran iq_{index} avg i(vdd) from={SETTLE:.3g} to={stop:.4g}",
                  "destroy all"]
        previous = point
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def frequency(first, second, last):
    """Mean frequency from the first, second and last rising edge of a steady ring."""
    period = second - first
    span = last - first
    if not (period > 0 and span >= period) or not all(map(math.isfinite, (first, second, last))):
        raise DcoError(f"edges out of order: {first}, {second}, {last}")
    cycles = round(span / period)
    if abs(span / period - cycles) > 0.25:
        raise DcoError(f"edge span {span:.4g} s is no whole number of {period:.4g} s periods")
    return cycles / span


def sweep(vdd, points, folder, name, window=2e-9, step=2e-12):
    """[(frequency in Hz, supply power in W)] for each point, from one ngspice run."""
    text = ngspice.simulate(sweep_body(vdd, points, window, step), folder, name)
    values = ngspice.measures(text)
    results = []
    for index in range(len(points)):
        try:
            edges = [values[f"{key}_{index}"] for key in ("ta", "tb", "tl")]
            current = values[f"iq_{index}"]
        except KeyError as missing:
            raise ngspice.SimulationError(f"{name}: measure {missing} of point {index} is missing") from None
        results.append((frequency(*edges), -current * vdd))
    return results


def stepped_body(vdd, segments, step=4e-12, edge=15e-12, start=SEGMENT_START, pulses=None, data="ring.txt", probes=(),
                 load=True, extra=(), method="trap", own_supply=False, temp=None):
    """Deck body of one transient that steps the inputs through segments and writes v(ring) and i(vdd).

    segments is a list of (levels, settle, window) in seconds. Returns (body, [(from, to)]), the
    measuring windows. Inputs change with `edge` ramps at each segment start; pulses maps an input
    to PWL text that replaces its stepped source; probes names more vectors to write after i(vdd);
    method is ngspice's integration method; own_supply and temp are circuit's.
    load=False leaves the ring node to the blocks in extra, deck lines added after the oscillator.
    """
    if not segments:
        raise DcoError("no segments to measure")
    times = []
    now = start
    waves = {name: [(0.0, segments[0][0][name])] for name in INPUTS}
    for index, (point, settle, window) in enumerate(segments):
        if index:
            for name in INPUTS:
                old = waves[name][-1][1]
                if point[name] != old:
                    waves[name] += [(now, old), (now + edge, point[name])]
        times.append((now + settle, now + settle + window))
        now += settle + window
    stop = now
    text = dict(pulses or {})
    for name in INPUTS:
        if name not in text and len(waves[name]) > 1:
            text[name] = " ".join(f"{t:.7g} {vdd * v:.4f}" for t, v in waves[name])
    lines = circuit(vdd, segments[0][0], pulses=text, load=load, method=method, own_supply=own_supply,
                    temp=temp) + list(extra)
    written = " ".join(["v(ring)", "i(vdd)", *probes])
    lines += [".control", f"tran {step:.3g} {stop:.5g} 0 {step:.3g} uic", f"wrdata {data} {written}", "quit", ".endc"]
    return "\n".join(lines), times


def rising_edges(time, value, level):
    """Rising crossings of level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or value.shape != time.shape:
        raise DcoError("edges need matching time and value arrays of two samples or more")
    if np.any(np.diff(time) < 0):
        raise DcoError("time is not ascending")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def segment_figures(data, windows, vdd, least=3):
    """[(frequency in Hz, power in W)] of each window from wrdata columns time, v(ring), time, i(vdd).

    Each window must hold `least` rising edges or more (two give one period).
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 4:
        raise DcoError("ring data needs four columns: time, v(ring), time, i(vdd)")
    time, ring, current = data[:, 0], data[:, 1], data[:, 3]
    edges = rising_edges(time, ring, vdd / 2)
    found = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < max(2, least):
            raise DcoError(f"window {start:.4g}-{stop:.4g} s holds {inside.size} rising edges; {max(2, least)} are needed")
        span = inside[-1] - inside[0]
        keep = (time >= inside[0]) & (time <= inside[-1])
        charge = np.trapezoid(current[keep], time[keep])
        found.append(((inside.size - 1) / span, -charge / span * vdd))
    return found


def falling_edges(time, value, level):
    """Falling crossings of level, interpolated linearly between samples."""
    return rising_edges(time, -np.asarray(value, dtype=float), -level)


def crossing_frequency(time, waves, start, stop, level):
    """Mean frequency in a window from the crossings of level on each wave, each direction apart.

    Each wave and direction with two crossings or more in the window gives whole periods; the result
    is their count over their summed span. With three ring nodes a window of 1.2 periods holds one.
    """
    count, span = 0, 0.0
    for wave in waves:
        for edges in (rising_edges(time, wave, level), falling_edges(time, wave, level)):
            inside = edges[(edges >= start) & (edges <= stop)]
            if inside.size >= 2:
                count += inside.size - 1
                span += inside[-1] - inside[0]
    if count == 0:
        raise DcoError(f"window {start:.4g}-{stop:.4g} s holds no whole period on any wave")
    return count / span


def window_figures(data, windows, vdd):
    """[(frequency in Hz, power in W)] of each window from wrdata columns time, v(ring), time, i(vdd), then
    (time, node) pairs of more ring nodes.

    Frequency comes from every node's rising and falling crossings; power from the supply charge over the
    longest run of whole periods of one node and direction in the window.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[1] % 2:
        raise DcoError("ring data needs time, v(ring), time, i(vdd) and then pairs of time and node columns")
    time, current = data[:, 0], data[:, 3]
    waves = [data[:, 1]] + [data[:, k] for k in range(5, data.shape[1], 2)]
    crossings = [edges for wave in waves for edges in (rising_edges(time, wave, vdd / 2),
                                                        falling_edges(time, wave, vdd / 2))]
    found = []
    for start, stop in windows:
        frequency_hz = crossing_frequency(time, waves, start, stop, vdd / 2)
        runs = [edges[(edges >= start) & (edges <= stop)] for edges in crossings]
        longest = max(runs, key=lambda inside: inside[-1] - inside[0] if inside.size >= 2 else -1.0)
        span = longest[-1] - longest[0]
        keep = (time >= longest[0]) & (time <= longest[-1])
        charge = np.trapezoid(current[keep], time[keep])
        found.append((frequency_hz, -charge / span * vdd))
    return found


def phase_track(trains, period, intervals):
    """Mean phase in s of the edges inside each (start, stop) interval against idle edge trains.

    trains is a list of (edges, origin): ascending crossing times of one kind and one idle edge of that
    kind. Every edge of every train inside an interval counts once. Each interval's phase is unwrapped
    against the previous one, so single steps must stay under half a period.
    """
    if not period > 0 or not trains:
        raise DcoError("phase tracking needs edge trains and a positive period")
    for edges, _ in trains:
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
            raise DcoError("phase tracking needs ascending edges")
    phases, last = [], 0.0
    for start, stop in intervals:
        residuals = []
        for edges, origin in trains:
            edges = np.asarray(edges, dtype=float)
            offset = edges[(edges > start) & (edges < stop)] - origin - last
            residuals.append(offset - np.round(offset / period) * period)
        residuals = np.concatenate(residuals)
        if residuals.size == 0:
            raise DcoError(f"no edge between {start:.4g} and {stop:.4g} s")
        last = last + float(residuals.mean())
        phases.append(last)
    return np.array(phases)


def line_step(edges, before, after, at, least=4):
    """(advance, resolution) in s of an edge train across a step at `at`, from a line fitted on each side.

    edges are ascending rising crossings; before and after are (start, stop) intervals that end by `at` and
    start from it. Each side's edges, least or more, are fitted with a line of time against edge count, its
    own period included, and both lines are read at the count where the line before reaches `at`. The
    advance is positive when the edges after the step come earlier than the line before foretells; the
    resolution is its standard error from the fits' residuals. Every edge between the two intervals counts,
    so an edge missing or extra there, or a side whose edges stray a tenth of a period from its line, fails.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise DcoError("the step's line fit needs finite ascending edges")
    if not all(map(math.isfinite, (*before, *after, at))) or not before[0] < before[1] <= at <= after[0] < after[1]:
        raise DcoError(f"the intervals {before} and {after} do not lie either side of the step at {at}")
    lines = []
    for start, stop in (before, after):
        count = np.nonzero((edges > start) & (edges < stop))[0]
        if count.size < max(3, least):
            raise DcoError(f"{count.size} edges between {start:.4g} and {stop:.4g} s; {max(3, least)} are needed")
        period, origin = np.polyfit(count, edges[count], 1)
        residual = edges[count] - (origin + period * count)
        if not period > 0 or np.max(np.abs(residual)) > period / 10:
            raise DcoError(f"the edges between {start:.4g} and {stop:.4g} s stray from a line of period {period:.4g} s")
        lines.append((period, origin, count, float(np.sum(residual ** 2) / (count.size - 2))))
    # Read both lines at the count where the line before reaches the step
    place = (at - lines[0][1]) / lines[0][0]
    advance = float(at - (lines[1][1] + lines[1][0] * place))
    if abs(advance) > lines[0][0] / 4:
        raise DcoError(f"the line moves {advance:.4g} s across the step: an edge is missing or extra near it")
    variance = sum(spread * (1 / count.size + (place - count.mean()) ** 2 / np.sum((count - count.mean()) ** 2))
                   for _, _, count, spread in lines)
    return advance, float(math.sqrt(variance))


def code_steps(edges, windows, codes, least=4):
    """[(code before, code after, advance, resolution)] of each one-code step between consecutive windows.

    windows are stepped_body's measuring windows of segments that follow each other, and codes the code of
    each; a step lies where one window ends, and line_step measures it from the two windows. Changes of more
    than one code are not measured; a list with no one-code step fails.
    """
    if len(windows) != len(codes) or len(codes) < 2:
        raise DcoError("code steps need a window for each code, two or more")
    found = []
    for index in range(1, len(codes)):
        if abs(codes[index] - codes[index - 1]) == 1:
            found.append((codes[index - 1], codes[index],
                          *line_step(edges, windows[index - 1], windows[index], windows[index - 1][1], least)))
    if not found:
        raise DcoError(f"the codes {list(codes)} hold no step of one code")
    return found


def largest_move(moves):
    """The move of largest size among moves, with its sign."""
    moves = np.asarray(moves, dtype=float)
    if moves.ndim != 1 or moves.size == 0 or not np.all(np.isfinite(moves)):
        raise DcoError("the largest move needs one finite move or more")
    return float(moves[np.argmax(np.abs(moves))])


def width_fit(widths, shifts):
    """(slope, offset) of the least-squares line shift = slope * width + offset."""
    widths = np.asarray(widths, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if widths.ndim != 1 or shifts.shape != widths.shape or np.unique(widths).size < 2:
        raise DcoError("the width fit needs matching widths and shifts with two distinct widths or more")
    if not np.all(np.isfinite(shifts)):
        raise DcoError("shifts are not finite")
    slope, offset = np.polyfit(widths, shifts, 1)
    return float(slope), float(offset)


def trim_code(ptrim, gain, target=0.21):
    """ptrim that brings a measured gain at code ptrim to the target, with the gain proportional to the code."""
    if not 1 <= ptrim <= 31 or not gain > 0:
        raise DcoError(f"trim needs a code in 1..31 and a positive gain: {ptrim}, {gain}")
    return int(min(31, max(1, round(ptrim * target / gain))))


def divider_errors(ring_edges, divider_edges, ratio, least=4):
    """Divider output edges missing, extra or out of step against one edge each `ratio` ring cycles.

    Each divider edge is placed in ring cycles by its position among the ring edges. Walking from the
    first one, an edge within half a cycle of a whole number of periods after the last good edge is good
    and counts the periods skipped as missing; an edge too early is extra; any other edge is out of step,
    counts once, and restarts the count. Expected edges after the last good one count as missing. Needs
    `least` whole divider periods of ring edges after the first divider edge.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if ratio < 2 or ring_edges.ndim != 1 or divider_edges.ndim != 1 or ring_edges.size < 2:
        raise DcoError("divider check needs edge arrays and a ratio of 2 or more")
    if np.any(np.diff(ring_edges) <= 0) or np.any(np.diff(divider_edges) <= 0):
        raise DcoError("edges are not ascending")
    inside = divider_edges[(divider_edges >= ring_edges[0]) & (divider_edges <= ring_edges[-1])]
    if inside.size == 0:
        raise DcoError("no divider edge among the ring edges")
    position = np.interp(inside, ring_edges, np.arange(ring_edges.size, dtype=float))
    last = float(ring_edges.size - 1)
    if (last - position[0]) // ratio < least:
        raise DcoError(f"fewer than {least} divider periods of ring edges after the first divider edge")
    errors, good = 0, position[0]
    for here in position[1:]:
        periods = (here - good) / ratio
        whole = round(periods)
        if whole >= 1 and abs(here - good - whole * ratio) < 0.5:
            errors += whole - 1
            good = here
        elif here - good < ratio - 0.5:
            errors += 1
        else:
            errors += 1
            good = here
    errors += max(0, int((last - 0.5 - good) // ratio))
    return int(errors)


def stepped(vdd, segments, folder, name, step=4e-12, least=3):
    """[(frequency, power)] of each segment, from one ngspice run."""
    body, windows = stepped_body(vdd, segments, step=step, data=f"{name}.txt")
    ngspice.simulate(body, folder, name)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=4)
    return segment_figures(data, windows, vdd, least)


def band_table(codes, fast, slow):
    """Check a band table: codes ascending, fast[i] above slow[i] for each band code."""
    codes = np.asarray(codes)
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or fast.shape != codes.shape or slow.shape != codes.shape:
        raise DcoError("band table needs matching one-dimensional codes, fast and slow of two bands or more")
    if not (np.all(np.isfinite(fast)) and np.all(np.isfinite(slow))):
        raise DcoError("band table holds values that are not finite")
    if np.any(fast <= slow):
        raise DcoError("a band's integral code 0 is not faster than its code 64")
    if np.any(np.diff(codes) <= 0):
        raise DcoError("band codes are not strictly increasing")
    return codes, fast, slow


def overlaps(codes, fast, slow):
    """{(code, next code): overlap in % of the smaller span} for code-adjacent bands in one group.

    A band spans slow (integral 64) to fast (integral 0). The next code is slower, so the overlap
    is its fast end minus this band's slow end. Pairs across a drive group are left out: see
    group_margins.
    """
    codes, fast, slow = band_table(codes, fast, slow)
    found = {}
    for i in range(codes.size - 1):
        a, b = int(codes[i]), int(codes[i + 1])
        if b != a + 1 or a // CAPS != b // CAPS:
            continue
        span = min(fast[i] - slow[i], fast[i + 1] - slow[i + 1])
        found[(a, b)] = 100.0 * (fast[i + 1] - slow[i]) / span
    return found


def group_margins(fast_top, slow_bottom):
    """Coverage margin in % at each drive-group step: group d+1's fastest frequency over group d's slowest, less 1.

    A negative margin is a hole in the tuning range between the groups.
    """
    fast_top = np.asarray(fast_top, dtype=float)
    slow_bottom = np.asarray(slow_bottom, dtype=float)
    if fast_top.ndim != 1 or fast_top.size < 2 or slow_bottom.shape != fast_top.shape:
        raise DcoError("group margins need the fastest and slowest frequency of two groups or more")
    if not (np.all(fast_top > 0) and np.all(slow_bottom > 0)):
        raise DcoError("group frequencies must be positive")
    return 100.0 * (fast_top[1:] / slow_bottom[:-1] - 1.0)


def unit_share(f_low_code, f_high_code, units):
    """Mean share of one integral unit in % of the mean frequency, from codes `units` apart."""
    if units <= 0:
        raise DcoError("unit count must be positive")
    if not (f_low_code > f_high_code > 0):
        raise DcoError(f"the lower integral code must run faster: {f_low_code} and {f_high_code}")
    return 100.0 * (f_low_code - f_high_code) / units / (0.5 * (f_low_code + f_high_code))


def idle_shift_units(frequencies, unit_hz):
    """Largest spread of the idle frequency over ptrim codes, in integral units."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise DcoError("idle shift needs two finite frequencies or more")
    if not unit_hz > 0:
        raise DcoError("unit must be positive")
    return float((frequencies.max() - frequencies.min()) / unit_hz)


def pulse_gain(shift, width):
    """Gain K of one pulse: edge shift over pulse width (UP shifts edges earlier, so pass the advance)."""
    if not width > 0:
        raise DcoError("pulse width must be positive")
    return shift / width


def gain_ratio(k_up, k_dn):
    """K_up/K_dn; both gains must be positive (a correction of the wrong sign has no ratio)."""
    if not (k_up > 0 and k_dn > 0):
        raise DcoError(f"gains must both be positive: K_up {k_up}, K_dn {k_dn}")
    return float(k_up / k_dn)


def linearity_spread(widths, gains):
    """Worst deviation in % of the per-width gain from the least-squares slope of shift against width."""
    widths = np.asarray(widths, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if widths.ndim != 1 or widths.size < 2 or gains.shape != widths.shape:
        raise DcoError("linearity needs matching widths and gains, two or more")
    if not (np.all(widths > 0) and np.all(np.isfinite(gains))):
        raise DcoError("widths must be positive and gains finite")
    shifts = gains * widths
    slope = float(np.dot(widths, shifts) / np.dot(widths, widths))
    if slope == 0:
        raise DcoError("the shift does not grow with width")
    return float(np.max(np.abs(gains / slope - 1.0)) * 100.0)


PULSE_RAMP = 10e-12
# Start the idle fit of a pulse run once the drive enables have settled: from 0.5 ns the fitted idle period
# matched the fit from 0.9 ns within 0.001 ps at every corner tried (design runs)
PULSE_IDLE_START = 0.5e-9
# Keep edges clear of each pulse: the controls lag the inputs by about 30 ps
PULSE_CLEAR = 0.1e-9
# Clean ring edges wanted between one pulse's end and the next pulse, in periods
PULSE_QUIET = 1.0
PROBE_WIDTH = 20e-12
# Step ptrim this long after a pulse deck's end, past the last edge that its track reads (0.02 ns)
STEP_LEAD = 0.05e-9
# Fit this many rising edges on each side of a ptrim step: at tt -40 C the ring's rises strayed 0.002 ps rms
# from their line, and four to twenty a side read the same step within 0.004 ps (scratch run)
STEP_EDGES = 5


def lock_phase(delay, n, f_ref=250e6):
    """Fraction of a ring period after a ring rise at which the divider-side edge reaches the array in lock.

    delay runs from the ring edge that clocks div2 to the array's input; in lock N ring periods fill one
    reference period, so the edge lands frac(delay * N * f_ref) of a period after the ring rise.
    """
    if not (math.isfinite(delay) and delay > 0) or not n > 0 or not f_ref > 0:
        raise DcoError(f"lock phase needs a positive delay, N and reference frequency: {delay}, {n}, {f_ref}")
    return float((delay * n * f_ref) % 1.0)


def pulse_slots(widths, overlap, period):
    """Ring periods between pulses: room for the widest pulse, its overlap, the clearance and PULSE_QUIET periods."""
    if not (period > 0 and overlap >= 0) or not len(widths):
        raise DcoError("pulse slots need widths, a positive period and an overlap")
    room = max(widths) + overlap + PULSE_CLEAR + PULSE_QUIET * period
    return max(2, math.ceil(room / period))


def pulse_points(widths, phases):
    """[(phase index, phase, width)] of every width at every phase, phase by phase."""
    return [(index, float(phase), float(width)) for index, phase in enumerate(phases) for width in widths]


def pulse_plan(points, period, first_rise, slots, drift=(0.0, 0.0, 0.0), lag=0.0):
    """[(direction, width, phase index, start)] of a pulse train whose divider-side edges land at set phases.

    points holds (phase index, phase, width). Pulse i belongs to the idle ring rise first_rise + i * slots *
    period, and its divider-side edge (dnp's rise at half swing) lands `phase` of a period after that rise: an
    UP pulse ends its exclusive window there and a DN pulse begins it there, as in lock. start is the start of
    the leading input's ramp. The UP and DN pulse of one point follow each other, so the ring's phase stays
    near its idle train. Every pulse moves the ring, so each rise is taken earlier by the advance that the
    pulses before it are expected to give, drift = (kick, K_up, K_dn): kick + K_up * width for UP and
    kick - K_dn * width for DN. lag is the expected delay from the source's half swing to dnp's. A phase that
    drops by more than half a period from the point before is taken a period later.
    """
    if not len(points) or not period > 0 or slots < 1:
        raise DcoError("pulse plan needs points, a positive period and one slot or more")
    kick, k_up, k_dn = drift
    plan, moved, wraps, previous = [], 0.0, 0, None
    for index, phase, width in points:
        if not 0 <= phase < 1 or not width >= 0:
            raise DcoError(f"pulse phase must lie in [0, 1) and width be 0 or more: {phase}, {width}")
        # Take a phase that drops by more than half a period as wrapped past 1, a period later, so that the
        # pulses keep their slots apart when the phases span a period's end (longer delays with doubled wires)
        if previous is not None and phase < previous - 0.5:
            wraps += 1
        previous = phase
        for direction in ("up", "dn"):
            edge = first_rise + (len(plan) * slots + wraps + phase) * period - moved - lag - PULSE_RAMP / 2
            start = edge - width if direction == "up" else edge
            plan.append((direction, float(width), int(index), start))
            moved += kick + (k_up * width if direction == "up" else -k_dn * width)
    return plan


def divider_side_edge(pulse):
    """Planned half-swing time of the divider-side edge of one pulse of a plan."""
    direction, width, _, start = pulse
    return start + PULSE_RAMP / 2 + (width if direction == "up" else 0.0)


def pulse_waves(plan, vdd, overlap, ramp=PULSE_RAMP):
    """PWL text of upp and dnp as the PFD drives them: the leading input high width + overlap, the other overlap."""
    waves = {"upp": [(0.0, 0.0)], "dnp": [(0.0, 0.0)]}
    for direction, width, _, start in plan:
        lead, lag = ("upp", "dnp") if direction == "up" else ("dnp", "upp")
        fall = start + width + overlap
        waves[lead] += [(start, 0.0), (start + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
        waves[lag] += [(start + width, 0.0), (start + width + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return {key: " ".join(f"{t:.7g} {v:.4f}" for t, v in points) for key, points in waves.items()}


def pulse_track(time, ring, vdd, plan, overlap, head, stop):
    """{advances, period, before, origin} of one run's v(ring) against its idle train.

    The idle period comes from the rising edges between PULSE_IDLE_START and head. Each pulse's advance is
    the phase change from the interval before it to the interval after it; before holds the ring's phase
    shift ahead of each pulse, and origin the idle rising edge that the shifts refer to.
    """
    half = vdd / 2
    rising = rising_edges(time, ring, half)
    idle = rising[(rising > PULSE_IDLE_START) & (rising < head - 0.05e-9)]
    if idle.size < 5:
        raise DcoError(f"only {idle.size} idle edges before the first pulse")
    period = float(np.polyfit(np.arange(idle.size), idle, 1)[0])
    intervals = [(head - 3 * period, head - 0.02e-9)]
    for index, (_, width, _, start) in enumerate(plan):
        end = plan[index + 1][3] if index + 1 < len(plan) else stop
        intervals.append((start + width + overlap + PULSE_CLEAR, end + 0.02e-9))
    trains = []
    for edges in (rising, falling_edges(time, ring, half)):
        later = edges[edges > PULSE_IDLE_START]
        if later.size == 0:
            raise DcoError("no ring edge after the idle start")
        trains.append((edges, later[0]))
    phases = phase_track(trains, period, intervals)
    return dict(advances=-np.diff(phases), period=period, before=phases[:-1], origin=float(trains[0][1]))


def pulse_advances(time, ring, vdd, plan, overlap, head, stop):
    """(advance of the ring's edges in s at each pulse of plan, idle period) from one run's v(ring)."""
    found = pulse_track(time, ring, vdd, plan, overlap, head, stop)
    return found["advances"], found["period"]


def landing_phases(track, plan, dnp_rises):
    """Phase of each pulse's divider-side edge after the ring's rise, as the unpulsed ring would have had it.

    track is pulse_track's result and dnp_rises the measured rising crossings of dnp; each pulse takes the
    crossing nearest its planned edge, which must lie within a quarter period of it.
    """
    dnp_rises = np.asarray(dnp_rises, dtype=float)
    period = track["period"]
    if dnp_rises.size == 0 or len(track["before"]) != len(plan):
        raise DcoError("landing phases need dnp edges and one phase shift a pulse")
    phases = []
    for pulse, shift in zip(plan, track["before"]):
        planned = divider_side_edge(pulse)
        edge = dnp_rises[np.argmin(np.abs(dnp_rises - planned))]
        if abs(edge - planned) > period / 4:
            raise DcoError(f"no dnp edge near the pulse planned at {planned:.4g} s")
        phases.append(((edge - track["origin"] - shift) / period) % 1.0)
    return np.array(phases)


def pulse_figures(plan, advances):
    """Pulse response from each pulse's advance: widths, corrections per width (mean over phases), pair advance,
    slopes and the worst deviation from linear.

    A correction is positive when it reduces the phase error that caused the pulse: an UP pulse's correction
    is the advance, a DN pulse's the retard. The plan must hold width 0, a pulse pair with no exclusive part,
    whose mean advance is the pair advance and whose largest advance over phases, in size, is
    pair_advance_worst_s; each correction holds the pair's own effect too. The deviation is the worst, over
    phases, directions and nonzero widths, of the gain per width against the slope of a line through the
    origin, the gain being the correction less that of the pair at the same phase and direction.
    """
    advances = np.asarray(advances, dtype=float)
    if advances.ndim != 1 or advances.size != len(plan) or not np.all(np.isfinite(advances)):
        raise DcoError(f"{advances.size} finite advances are needed for {len(plan)} pulses")
    widths = sorted({width for _, width, _, _ in plan})
    if widths[0] != 0.0 or len(widths) < 3:
        raise DcoError("the pulse plan needs width 0 and two nonzero widths or more")
    pairs = [a for (_, w, _, _), a in zip(plan, advances) if w == 0.0]
    found = {"width_s": widths, "pair_advance_s": float(np.mean(pairs)),
             "pair_advance_worst_s": float(max(pairs, key=abs))}
    spread = 0.0
    for direction, sign in (("up", 1.0), ("dn", -1.0)):
        picked = [(w, p, sign * a) for (d, w, p, _), a in zip(plan, advances) if d == direction]
        means = [float(np.mean([c for w, _, c in picked if w == width])) for width in widths]
        found[f"{direction}_correction_s"] = means
        found[f"k_{direction}"] = width_fit(widths, means)[0]
        nonzero = np.array(widths[1:])
        for phase in sorted({p for _, p, _ in picked}):
            own = np.mean([c for w, p, c in picked if w == 0.0 and p == phase])
            gains = [np.mean([c - own for w, p, c in picked if w == width and p == phase]) / width
                     for width in nonzero]
            spread = max(spread, linearity_spread(nonzero, np.array(gains)))
    found["spread_pct"] = spread
    return found


def bracketed_phases(lock_phases, margin):
    """Unwrapped phases to aim pulses at: every lock phase, and margin below the least and above the largest.

    Curves read at a lock phase mix the pulses aimed at it with a neighbour's, on whichever side they land.
    """
    lock_phases = np.asarray(lock_phases, dtype=float)
    if lock_phases.ndim != 1 or lock_phases.size == 0 or not np.all(np.isfinite(lock_phases)) or not margin > 0:
        raise DcoError("bracketed phases need finite lock phases and a positive margin")
    return np.unique(np.concatenate([[lock_phases.min() - margin], lock_phases, [lock_phases.max() + margin]]))


def at_phase(pulses, phase):
    """Pulse curves of one sweep interpolated to an unwrapped phase, each pulse placed at its own landing phase.

    pulses are pulse_response's pulse records, each with its unwrapped target under "unwrapped". Its landing
    phase is unwrapped next to that target, and for each direction and width the corrections of the two
    pulses that bracket phase are mixed linearly. The pair advance is the mean of both directions at width 0.
    A phase outside any curve's span fails.
    """
    curves = {}
    for pulse in pulses:
        place = pulse["unwrapped"] + float(measure.wrapped(pulse["landing"] - pulse["unwrapped"]))
        curves.setdefault((pulse["direction"], float(pulse["width"])), []).append((place, pulse["correction"]))
    widths = sorted({width for _, width in curves})
    if not widths or widths[0] != 0.0 or any((direction, width) not in curves for direction in ("up", "dn")
                                             for width in widths):
        raise DcoError("interpolation over phase needs both directions at every width, width 0 among them")
    found = {"width_s": widths}
    for direction in ("up", "dn"):
        values = []
        for width in widths:
            points = np.array(sorted(curves[(direction, width)]))
            if points.shape[0] < 2 or not points[0, 0] <= phase <= points[-1, 0]:
                raise DcoError(f"phase {phase:.3f} lies outside the {direction} pulses of {width * 1e12:g} ps")
            values.append(float(np.interp(phase, points[:, 0], points[:, 1])))
        found[f"{direction}_correction_s"] = values
    found["pair_advance_s"] = 0.5 * (found["up_correction_s"][0] - found["dn_correction_s"][0])
    return found


def gain_spread(widths, up, dn, low=0.5e-12, high=10e-12):
    """(mean incremental gain, largest deviation from it in %) over widths low to high, UP and DN together.

    The gain of a width is its correction less that of width 0 (the pair's own kick), over the width; a
    gain that differs between UP and DN counts as a deviation as much as one that bends with width.
    """
    widths, up, dn = (np.asarray(values, dtype=float) for values in (widths, up, dn))
    if widths.ndim != 1 or up.shape != widths.shape or dn.shape != widths.shape or widths[0] != 0.0:
        raise DcoError("the gain spread needs matching corrections and widths that start at 0")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise DcoError("corrections must be finite")
    keep = (widths >= low) & (widths <= high)
    if np.count_nonzero(keep) < 2:
        raise DcoError(f"the gain spread needs two widths from {low * 1e12:g} to {high * 1e12:g} ps")
    gains = np.concatenate([(curve[keep] - curve[0]) / widths[keep] for curve in (up, dn)])
    mean = float(gains.mean())
    if not mean > 0:
        raise DcoError("the pulses give no positive gain")
    return mean, float(np.max(np.abs(gains / mean - 1.0)) * 100.0)


def deck_groups(points, parts):
    """Indices of points for each of `parts` decks, whole phases a deck, each deck led by an outermost phase.

    A deck's later pulses land further from their plan, so the phases are dealt from both ends of the sweep
    inwards: the first and last phases, which bound every lock phase, lead their decks.
    """
    phases = sorted({index for index, _, _ in points})
    if not phases or parts < 1:
        raise DcoError("deck groups need points and one deck or more")
    outward = []
    low, high = 0, len(phases) - 1
    while low <= high:
        outward.append(phases[low])
        if high != low:
            outward.append(phases[high])
        low, high = low + 1, high - 1
    count = min(parts, len(phases))
    decks = [outward[start::count] for start in range(count)]
    return [[position for phase in deck for position, point in enumerate(points) if point[0] == phase]
            for deck in decks]


def probe_run(vdd, folder, name, band, integral, ptrim, overlap, head, period, step=2.5e-12, method="trap"):
    """{first_rise, period, drift, lag} of the pulse deck's idle head and four probe pulses, on transistors.

    The deck is a pulse deck whose pulses are a pair of width 0 and a pair of PROBE_WIDTH, so the ring runs
    the same course as in the pulse decks up to their first pulse. first_rise is the first fitted idle rise
    50 ps or more past head; drift is pulse_plan's (kick, K_up, K_dn) from the probes' advances, with the kick
    taken as 0, and lag the mean delay from the source's half swing to dnp's.
    """
    slots = pulse_slots([0.0, PROBE_WIDTH], overlap, period)
    plan = pulse_plan([(0, 0.5, 0.0), (0, 0.5, PROBE_WIDTH)], period, head + 0.05e-9, slots)
    stop = plan[-1][3] + slots * period
    body, _ = stepped_body(vdd, [(levels(band, integral, ptrim), 0.0, stop)], step=step,
                           pulses=pulse_waves(plan, vdd, overlap), data=f"{name}.txt", probes=("v(dnp)",),
                           method=method)
    ngspice.simulate(body, folder, name)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=6)
    track = pulse_track(data[:, 0], data[:, 1], vdd, plan, overlap, head, stop)
    rises = rising_edges(data[:, 0], data[:, 1], vdd / 2)
    rises = rises[(rises > PULSE_IDLE_START) & (rises < head - 0.05e-9)]
    measured, first = np.polyfit(np.arange(rises.size), rises, 1)
    first += math.ceil((head + 0.05e-9 - first) / measured) * measured
    advances = track["advances"]
    kick = 0.5 * (advances[0] + advances[1])
    # Leave the kick out of the drift: it changes sign over the phases (+0.4 to -0.6 ps in one sweep at ss)
    drift = (0.0, float((advances[2] - kick) / PROBE_WIDTH), float((kick - advances[3]) / PROBE_WIDTH))
    dnp = rising_edges(data[:, 0], data[:, 5], vdd / 2)
    lags = [dnp[np.argmin(np.abs(dnp - divider_side_edge(pulse)))] - divider_side_edge(pulse) for pulse in plan]
    lag = float(np.mean(lags))
    if not (abs(lag) < period / 4 and all(map(math.isfinite, drift))):
        raise DcoError(f"{name}: probe pulses gave lag {lag:.3g} s and drift {drift}")
    log(f"{name}: idle period {measured * 1e12:.2f} ps, probes kick {kick * 1e12:+.2f} ps, K_up {drift[1]:.3f}, "
        f"K_dn {drift[2]:.3f}, dnp {lag * 1e12:.1f} ps after the source")
    return dict(first_rise=float(first), period=float(measured), drift=drift, lag=lag)


def pulse_response(vdd, folder, name, band, integral, ptrim, overlap, widths, phases, period, step=2.5e-12,
                   method="trap", parts=1, steps=()):
    """Phase correction of PFD-like pulse pairs against exclusive width at set ring phases, on transistors.

    Drives upp and dnp as the PFD does: the leading input high for width + overlap, the other for overlap,
    with the divider-side edge (dnp's rise) `phase` of a period after a rise of v(ring), where the lock puts
    it. Width 0 (both inputs high for overlap alone) is always measured. A probe run of the same deck finds
    the ring's rises and how far each pulse moves it (probe_run); period (a guess) sizes its head. parts > 1 runs the points as that many decks
    side by side, each from the same head. Returns period_s, slots, "phases": for each phase its target, the
    mean landing phase measured from dnp against the unpulsed ring, the largest landing error and
    pulse_figures, and "pulses": each pulse's direction, width, target, landing phase and correction. The plan
    allows for the probes' advances, and the landing error says how well.

    steps lists ptrim codes that the deck with the fewest pulses takes after its last pulse and its track's
    last edge, each held for a PULSE_CLEAR settle and STEP_EDGES and a half idle periods, through the same
    input drivers as every code. "steps" then holds code_steps' one-code steps between them, so no measured
    pulse runs at a stepped code and the deck's pulses run as without them.
    """
    integral = int(round(integral))
    head = PULSE_IDLE_START + 8 * period
    every = sorted({0.0, *map(float, widths)})
    probe = probe_run(vdd, folder, f"{name}_probe", band, integral, ptrim, overlap, head, period, step, method)
    measured = probe["period"]
    slots = pulse_slots(every, overlap, measured)
    points = pulse_points(every, phases)
    groups = deck_groups(points, parts)
    names = [name] if len(groups) == 1 else [f"{name}_{index}" for index in range(len(groups))]

    # Step ptrim in the deck with the fewest pulses, the last of the shortest
    stepped = min(range(len(groups)), key=lambda index: (len(groups[index]), -index)) if len(steps) else None

    def one_deck(deck, group, order):
        plan = pulse_plan([points[index] for index in group], measured, probe["first_rise"], slots, probe["drift"],
                          probe["lag"])
        stop = plan[-1][3] + slots * measured
        log(f"{deck}: band {band}, integral {integral}, ptrim {ptrim}, {len(plan)} pulses over {stop * 1e9:.1f} ns, "
            f"{slots} periods apart")
        segments = [(levels(band, integral, ptrim), 0.0, stop)]
        if order == stepped:
            # End the pulse segment just past the track's last edge, then hold each code in turn
            segments = [(levels(band, integral, ptrim), 0.0, stop + STEP_LEAD - SEGMENT_START)]
            segments += [(levels(band, integral, code), PULSE_CLEAR, (STEP_EDGES + 0.5) * measured) for code in steps]
            log(f"{deck}: then ptrim " + ", ".join(map(str, steps)) + f" from {(stop + STEP_LEAD) * 1e9:.2f} ns, "
                f"{STEP_EDGES + 0.5} periods each")
        body, windows = stepped_body(vdd, segments, step=step, pulses=pulse_waves(plan, vdd, overlap),
                                     data=f"{deck}.txt", probes=("v(dnp)",), method=method)
        ngspice.simulate(body, folder, deck)
        data = ngspice.read_wrdata(Path(folder) / f"{deck}.txt", columns=6)
        track = pulse_track(data[:, 0], data[:, 1], vdd, plan, overlap, head, stop)
        landed = landing_phases(track, plan, rising_edges(data[:, 0], data[:, 5], vdd / 2))
        moves = []
        if order == stepped:
            moves = code_steps(rising_edges(data[:, 0], data[:, 1], vdd / 2), windows[1:], list(steps), STEP_EDGES)
            for start, end, advance, resolution in moves:
                log(f"{deck}: ptrim {start} to {end} with no pulse on: the ring advances {advance * 1e12:+.4f} ps "
                    f"(resolution {resolution * 1e12:.4f} ps)")
        return plan, track["advances"], landed, moves

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
        results = list(pool.map(one_deck, names, groups, range(len(groups))))
    plan = [pulse for deck_plan, _, _, _ in results for pulse in deck_plan]
    advances = np.concatenate([deck_advances for _, deck_advances, _, _ in results])
    landed = np.concatenate([deck_landed for _, _, deck_landed, _ in results])
    found = {"period_s": measured, "slots": slots, "phases": [],
             "steps": [dict(start=start, end=end, advance_s=advance, resolution_s=resolution)
                       for _, _, _, moves in results for start, end, advance, resolution in moves],
             "pulses": [dict(direction=direction, width=width, target=float(phases[index]), landing=float(landing),
                             correction=float(advance if direction == "up" else -advance))
                        for (direction, width, index, _), advance, landing in zip(plan, advances, landed)]}
    for index, phase in enumerate(phases):
        keep = [position for position, pulse in enumerate(plan) if pulse[2] == index]
        figures = pulse_figures([plan[position] for position in keep], advances[keep])
        error = measure.wrapped(landed[keep] - phase)
        figures.update(target=float(phase), landing=float((phase + error.mean()) % 1.0),
                       landing_error=float(np.max(np.abs(error))))
        found["phases"].append(figures)
        log(f"{name}: phase {phase:.3f} (landed {figures['landing']:.3f}, worst {figures['landing_error']:.3f} off), "
            f"K_up {figures['k_up']:.3f}, K_dn {figures['k_dn']:.3f}, pair advance "
            f"{figures['pair_advance_s'] * 1e12:.2f} ps")
    return found


def pfd_overlap_body(vdd):
    """Deck body of one PFD with coincident reference and divider edges, loaded as in the loop."""
    lines = ["* Coincident edges with real ramps", "vdd vdd 0 {vdd}",
             f"vr rs 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)", "rr rs ref {50*rscale}",
             f"vd ds 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)", "rd ds div {50*rscale}",
             f"vhi his 0 {vdd}", "rhi his hi {200*rscale}", "vlo los 0 0", "rlo los lo {200*rscale}",
             "* Detector loaded by the sampler's input pairs and the array's input inverters",
             "xp vdd 0 ref div lo hi hi hi lo up dn upp dnp pfd",
             "Nmp_su su up vdd vdd pmos_rvt l=20n nfin=8", "Nmn_su su up 0 0 nmos_rvt l=20n nfin=8",
             "Nmp_sd sd dn vdd vdd pmos_rvt l=20n nfin=8", "Nmn_sd sd dn 0 0 nmos_rvt l=20n nfin=8",
             "Nmp_u ub upp vdd vdd pmos_slvt l=20n nfin=4", "Nmn_u ub upp 0 0 nmos_slvt l=20n nfin=4",
             "Nmp_d db dnp vdd vdd pmos_slvt l=20n nfin=4", "Nmn_d db dnp 0 0 nmos_slvt l=20n nfin=4"]
    lines += [f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in ("ref", "div", "up", "dn", "upp", "dnp")]
    # Measure the second pair, clear of the flops' start-up state
    lines += [".options method=trap abstol=1e-13 chgtol=1e-18", ".tran 0.5p 4.7n 0 2p uic",
              f".meas tran wup trig v(upp) val={vdd / 2:.4f} rise=2 targ v(upp) val={vdd / 2:.4f} fall=2",
              f".meas tran wdn trig v(dnp) val={vdd / 2:.4f} rise=2 targ v(dnp) val={vdd / 2:.4f} fall=2"]
    return "\n".join(lines)


def overlap_from(values):
    """Mean width in s of upp and dnp from the measures wup and wdn; both must lie within 10 to 300 ps."""
    try:
        widths = [values["wup"], values["wdn"]]
    except KeyError as missing:
        raise DcoError(f"PFD overlap measure {missing} is missing") from None
    if not all(10e-12 <= width <= 300e-12 for width in widths):
        raise DcoError(f"PFD output widths {widths} lie outside 10 to 300 ps")
    return 0.5 * (widths[0] + widths[1])


def pfd_overlap(vdd, folder, name="pfd_overlap"):
    """PFD reset overlap in s: the time both upp and dnp stay high for coincident edges, on transistors."""
    overlap = overlap_from(ngspice.measures(ngspice.simulate(pfd_overlap_body(vdd), folder, name)))
    log(f"PFD reset overlap {overlap * 1e12:.1f} ps")
    return overlap


# Drift with supply and temperature

TEMPERATURE_ENDS = (-40.0, 105.0)
# Move the supply by the specification's 5 % either way
SUPPLY_STEP = 0.05
DRIFT_INTEGRAL = 32
RING_PROBES = ("v(xdco.n1)", "v(xdco.n2)")
ANALYSIS_TEMPERATURE = re.compile(r"^\s*Doing analysis at TEMP\s*=\s*(\S+)", re.M)


def drift_conditions(vdd, temp):
    """[(supply in V, temperature in C)] of one point's drift runs: the point itself first, then its supply 5 % lower
    and 5 % higher, then the point's supply at each end of the temperature range that the point is not at.

    The moved supplies are rounded to the six digits that a deck prints, so each is the supply that its run had.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise DcoError(f"drift runs need a positive supply, not {vdd}")
    if not (math.isfinite(temp) and TEMPERATURE_ENDS[0] <= temp <= TEMPERATURE_ENDS[1]):
        raise DcoError(f"{temp} C lies outside the temperature range {TEMPERATURE_ENDS[0]:g} to "
                       f"{TEMPERATURE_ENDS[1]:g} C")
    low, high = (float(f"{vdd * (1 + sign * SUPPLY_STEP):.6g}") for sign in (-1, 1))
    return [(vdd, temp), (low, temp), (high, temp)] + [(vdd, end) for end in TEMPERATURE_ENDS if end != temp]


def drift_lines(vdd, temp, periods):
    """(supplies, their periods, temperatures, their periods) of one point's drift runs, each line ascending.

    periods are the ring periods in s in the order of drift_conditions(vdd, temp); the point's own period
    lies on both lines.
    """
    conditions = drift_conditions(vdd, temp)
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (len(conditions),):
        raise DcoError(f"{len(conditions)} drift periods are needed at {vdd:g} V and {temp:g} C, not {periods.size}")
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise DcoError("drift periods must be finite and positive")
    supplies = [conditions[1][0], vdd, conditions[2][0]]
    supply_periods = [float(periods[1]), float(periods[0]), float(periods[2])]
    line = sorted([(temp, float(periods[0]))] + [(end, float(value)) for (_, end), value in
                                                 zip(conditions[3:], periods[3:])])
    return supplies, supply_periods, [end for end, _ in line], [value for _, value in line]


def drift_figures(vdd, temp, periods, unit):
    """Figures of one point's drift, in integral units of `unit` (s), each positive when the ring slows.

    drift_supply_low_units and drift_supply_high_units are the period change at the supply 5 % lower and
    higher; drift_temp_range_units is the period at the hot end less that at the cold end; drift_unit_fs
    is the unit. periods are in the order of drift_conditions(vdd, temp).
    """
    if not (math.isfinite(unit) and unit > 0):
        raise DcoError(f"the integral unit must be positive, not {unit}")
    _, supply_periods, _, temp_periods = drift_lines(vdd, temp, periods)
    return {"drift_supply_low_units": (supply_periods[0] - supply_periods[1]) / unit,
            "drift_supply_high_units": (supply_periods[2] - supply_periods[1]) / unit,
            "drift_temp_range_units": (temp_periods[-1] - temp_periods[0]) / unit,
            "drift_unit_fs": unit * 1e15}


def integral_unit(codes, periods):
    """Ring period per integral code in s: the slope of a line through the periods at two integral codes or more.

    A ring that does not slow as the code rises fails.
    """
    codes = np.asarray(codes, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if codes.ndim != 1 or periods.shape != codes.shape or np.unique(codes).size < 2:
        raise DcoError("the integral unit needs periods at two distinct integral codes or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise DcoError("the integral unit needs finite codes and finite, positive periods")
    unit = float(np.polyfit(codes, periods, 1)[0])
    if not unit > 0:
        raise DcoError(f"a higher integral code does not slow the ring: {unit:.3e} s a code")
    return unit


def analysis_temperatures(text):
    """Temperatures in C at which an ngspice log says that its analyses ran; a log that names none fails."""
    words = ANALYSIS_TEMPERATURE.findall(text)
    if not words:
        raise DcoError("the ngspice log names no analysis temperature")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise DcoError(f"the ngspice log gives an analysis temperature that is no number: {words}") from None


def ring_run(vdd, folder, name, segments, step, temp, own_supply=False, method="trap", start=SEGMENT_START, extra=()):
    """[(frequency, power)] of each (levels, settle, window) segment of one free-running deck at temp in C.

    The ring is timed on v(ring) and two more ring nodes; own_supply feeds it from vdd itself. The deck sets
    its own temperature, and its log must show every analysis at that temperature.
    """
    body, windows = stepped_body(vdd, segments, step=step, start=start, data=f"{name}.txt", probes=RING_PROBES,
                                 extra=extra, method=method, own_supply=own_supply, temp=temp)
    text = ngspice.simulate(body, folder, name)
    ran = analysis_temperatures(text)
    if any(abs(value - temp) > 1e-6 for value in ran):
        raise DcoError(f"{name}: the log shows analyses at {ran} C, not {temp:g} C")
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=4 + 2 * len(RING_PROBES))
    return window_figures(data, windows, vdd)


def environment():
    """Corner settings from the signoff environment, with the typical corner as default."""
    return dict(corner=os.environ.get("SIGNOFF_CORNER", "tt"), vdd=float(os.environ.get("SIGNOFF_VDD", "0.7")),
                temp=float(os.environ.get("SIGNOFF_TEMP", "25")))
