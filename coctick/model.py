"""Sampled loop model"""

import concurrent.futures
import dataclasses
import math

import control
import numpy as np
from scipy import optimize

from coctick import dco, fits

F_REF = 250e6
# Track gain of the integral path: the logic's reset value of KI, a step of 2**-10 units a cycle
KI_TRACK = 10
# early is retimed on the falling reference edge and the logic registers it on the next rising edge, so
# the code moves one cycle after the error it saw; that cycle is already the integrator's own delay.
LOGIC_LATENCY = 0
# Widths up to this one set the small-signal slope about the lock point
SMALL_WIDTH = 10e-12
SPREAD_CYCLES = 4000
SPREAD_SKIP = 1000
# Length of the runs that the bandwidth and peaking rows linearise, after the skipped settling
RUN_CYCLES = 2 ** 15
RUN_SKIP = 2000
# Noise levels of those runs: the estimated noise arrays times each factor
NOISE_LEVELS = (("none", 0.0), ("estimated", 1.0), ("double", 2.0))
# Bisection steps of an UP window that outlasts the divider delay
WINDOW_STEPS = 60
FRACTION_BITS = 10
TOP = 64 << FRACTION_BITS
# The specification's bandwidth range and peaking limit, used only to say which N and noise level is worst and
# to name the least track gain that would meet the peaking limit
BANDWIDTH_RANGE = (6e6, 14e6)
PEAKING_LIMIT_DB = 2.0
TRACK_GAINS = range(4, 11)
# ptrim codes that the background trim may step between
PTRIM_LOW, PTRIM_HIGH = 1, 31
# Codes either side of the start-up trim's from which the background trim is also started
TRIM_STARTS = 3
# Windows that a background trim may take to settle, run before the rows' own cycles
TRIM_WINDOWS = 16


class ModelError(ValueError):
    """The loop model cannot be formed from the data given."""


@dataclasses.dataclass
class Loop:
    """One N at one corner: the figures that the per-cycle equations use."""

    n: int
    band: int
    ptrim: int
    period0_s: float  # idle period at integral code 0 on the band
    unit_s: float  # period step of one integral unit
    width_s: np.ndarray  # pulse widths, 0 first
    up_correction_s: np.ndarray  # phase correction of an UP pulse pair against exclusive width
    dn_correction_s: np.ndarray  # phase correction of a DN pulse pair against exclusive width
    pair_advance_s: float  # advance of a pulse pair with no exclusive width
    sampler_offset_s: float
    # Ring edge to divider edge; zero lets the ring's speed-up pull in every UP pulse's end
    div_delay_s: float = 0.0
    ki: int = KI_TRACK
    latency: int = LOGIC_LATENCY
    f_ref: float = F_REF

    @property
    def lock_code(self):
        return (1 / (self.n * self.f_ref) - self.period0_s) / self.unit_s


def small_signal(width, correction, advance, sign):
    """(slope, dead zone) of one direction's correction about zero width, pair advance removed.

    sign is +1 for UP, whose pair advance adds to its correction, and -1 for DN, whose correction loses it.
    The dead zone is the width at which the fitted line crosses zero correction, or 0 when it crosses below zero.
    """
    width = np.asarray(width, dtype=float)
    own = np.asarray(correction, dtype=float) - sign * advance
    keep = width <= SMALL_WIDTH
    if np.count_nonzero(keep) < 2:
        raise ModelError(f"the small-signal slope needs two widths of {SMALL_WIDTH * 1e12:.0f} ps or less")
    slope, intercept = np.polyfit(width[keep], own[keep], 1)
    if not slope > 0:
        raise ModelError(f"the pulse correction does not grow with width: slope {slope:.3f}")
    return float(slope), float(max(0.0, -intercept / slope))


def gains(loop):
    """{k_up, k_dn, dead_up_s, dead_dn_s}: small-signal slopes and dead zones of the measured pulse curves.

    These slopes are the loop's own K_up and K_dn. An UP pulse shorter than the divider delay ends at a divider
    edge that left the ring before the pulse began, and a DN pulse ends at the reference edge.
    """
    k_up, dead_up = small_signal(loop.width_s, loop.up_correction_s, loop.pair_advance_s, 1.0)
    k_dn, dead_dn = small_signal(loop.width_s, loop.dn_correction_s, loop.pair_advance_s, -1.0)
    return dict(k_up=k_up, k_dn=k_dn, dead_up_s=dead_up, dead_dn_s=dead_dn)


def up_window(loop, error):
    """Exclusive width of the UP pulse that a phase error error >= 0 opens.

    Below the divider delay the window is the error itself. Above it the ring edge that launches the divider
    edge falls inside the window, lead seconds after the reference edge, and the ring's speed-up over that lead
    pulls it in: lead + speed-up(lead) = error - delay. The speed-up is the correction less the pair's own
    advance, which acts only in the reset overlap after the window.
    """
    if error <= loop.div_delay_s:
        return error
    target = error - loop.div_delay_s
    pair = np.interp(0.0, loop.width_s, loop.up_correction_s)
    low, high = 0.0, target
    for _ in range(WINDOW_STEPS):
        middle = 0.5 * (low + high)
        if middle + np.interp(middle, loop.width_s, loop.up_correction_s) - pair > target:
            high = middle
        else:
            low = middle
    return loop.div_delay_s + 0.5 * (low + high)


def proportional(loop, error):
    """Phase-error change of one pulse pair for a phase error (divider edge minus reference edge).

    Each tabulated correction holds the pair's own advance, so no kick is added here.
    """
    if error >= 0:
        return -float(np.interp(up_window(loop, error), loop.width_s, loop.up_correction_s))
    return float(np.interp(-error, loop.width_s, loop.dn_correction_s))


def corrections(loop, errors):
    """proportional() of each error of a sequence, as an array."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("the errors must be a non-empty, finite sequence")
    found = np.where(errors < 0, np.interp(-errors, loop.width_s, loop.dn_correction_s),
                     -np.interp(errors, loop.width_s, loop.up_correction_s))
    # Close the few UP windows that outlast the divider delay one by one
    for index in np.flatnonzero(errors > loop.div_delay_s):
        found[index] = proportional(loop, float(errors[index]))
    return found


def describing_gain(loop, seen):
    """Proportional loop gain that best fits the pulse curves over the errors seen, -cov(e, P(e)) / var(e)."""
    seen = np.asarray(seen, dtype=float)
    return gain_over(loop.n, seen, corrections(loop, seen))


def gain_over(n, seen, found):
    """-cov(e, P(e)) / var(e) of the errors seen and the corrections found for them."""
    centred = seen - seen.mean()
    variance = float(np.dot(centred, centred))
    if not variance > 0:
        raise ModelError(f"N = {n}: the errors seen do not vary, so they give no gain")
    gain = -float(np.dot(centred, found - found.mean())) / variance
    if not gain > 0:
        raise ModelError(f"N = {n}: the pulse curves give no positive gain over the errors seen")
    return gain


def extend(widths, values):
    """Curve carried on in a straight line beyond its last width, so wide pulses extrapolate."""
    far = widths[-1] * 20
    slope = (values[-1] - values[-2]) / (widths[-1] - widths[-2])
    return np.append(widths, far), np.append(values, values[-1] + slope * (far - widths[-1]))


def per_cycle(loop, cycles, error0=0.0, code0=None, step_cycle=None, step_s=0.0, noise=None, exact_code=False,
              linear_k=None, trim=None):
    """Phase error at each reference edge and the integral code of each cycle, from the per-cycle equations.

    A reference step of step_s moves the reference edges from edge step_cycle on. noise, when given, holds
    per-cycle arrays in seconds: "dco_s", the ring's own timing error accumulated over each cycle, "measure_s",
    timing noise of the edges that the PFD compares, and "sampler_s", the sampler's own; the error returned is the
    divider edge against the noiseless reference. exact_code runs the ring at the accumulator's exact value with no
    dither, and linear_k replaces the pulse curves by their value at zero width less linear_k times the error.
    trim, a TrimRun, runs the background gain trim: each cycle's pulse curves are those of the ptrim in use, and
    each cycle's sign goes to the trim.
    """
    dco_noise, measure, sampler = noise_arrays(noise, cycles)
    zero_width = proportional(loop, 0.0)
    integ = int(round((loop.lock_code if code0 is None else code0) * (1 << FRACTION_BITS)))
    integ = min(max(integ, 0), TOP)
    residue = 0
    code = integ / (1 << FRACTION_BITS) if exact_code else integ >> FRACTION_BITS
    step = (1 << FRACTION_BITS) >> loop.ki
    errors, codes = np.empty(cycles), np.empty(cycles)
    error = error0
    pending = []
    for k in range(cycles):
        if trim is not None:
            loop = trim.loop_at(k)
        errors[k], codes[k] = error, code
        seen = error + measure[k]
        early = seen + sampler[k] > loop.sampler_offset_s
        if trim is not None:
            trim.take(k, early)

        # Correct the phase in this cycle and run the ring to the next divider edge
        if linear_k is None:
            error = error + proportional(loop, seen)
        else:
            error = error + zero_width - linear_k * seen
        error += loop.n * (loop.period0_s + loop.unit_s * code) - 1 / loop.f_ref + dco_noise[k]
        if step_cycle is not None and k + 1 == step_cycle:
            error -= step_s

        # Step the accumulator against early and dither its fraction
        pending.append(early)
        if len(pending) > loop.latency:
            seen = pending.pop(0)
            integ = max(integ - step, 0) if seen else min(integ + step, TOP)
            total = residue + (integ & ((1 << FRACTION_BITS) - 1))
            residue = total & ((1 << FRACTION_BITS) - 1)
            code = (integ >> FRACTION_BITS) + (total >> FRACTION_BITS)
            if exact_code:
                code = integ / (1 << FRACTION_BITS)
    return errors, codes


def noise_arrays(noise, cycles):
    """(dco, measure, sampler) per-cycle noise arrays of per_cycle, zeros when noise is None."""
    if noise is None:
        return np.zeros(cycles), np.zeros(cycles), np.zeros(cycles)
    found = []
    for key in ("dco_s", "measure_s", "sampler_s"):
        values = np.asarray(noise.get(key), dtype=float)
        if values.shape != (cycles,) or not np.all(np.isfinite(values)):
            raise ModelError(f"noise {key} must hold {cycles} finite values")
        found.append(values)
    return tuple(found)


def spread(loop):
    """(mean, rms about the mean) of the phase error in lock, from the per-cycle equations."""
    errors, _ = per_cycle(loop, SPREAD_CYCLES)
    steady = errors[SPREAD_SKIP:]
    if not np.all(np.isfinite(steady)) or np.max(np.abs(steady)) > 0.5 / (loop.n * loop.f_ref):
        raise ModelError(f"N = {loop.n}: the per-cycle loop does not hold lock")
    return float(steady.mean()), float(steady.std())


def closed_loop(loop, k_loop=None, sigma=None):
    """Closed-loop transfer from reference phase to divider phase, H = L/(1+L).

    L = (K + N*unit*Ki*z**-latency/(z-1)) / (z-1), with K the proportional gain (by default the mean of the
    small-signal K_up and K_dn) and Ki the bang-bang sign linearised at the phase-error spread, sqrt(2/pi)/sigma,
    times the step of 2**-ki units.
    """
    found = gains(loop)
    if k_loop is None:
        k_loop = 0.5 * (found["k_up"] + found["k_dn"])
    if sigma is None:
        sigma = spread(loop)[1]
    if not sigma > 0:
        raise ModelError(f"N = {loop.n}: the phase-error spread is not positive")
    dt = 1 / loop.f_ref
    z = control.tf([1, 0], [1], dt)
    sign_gain = math.sqrt(2 / math.pi) / sigma
    integral = loop.n * loop.unit_s * 2.0 ** -loop.ki * sign_gain
    delay = 1 / z ** loop.latency if loop.latency else 1
    open_loop = (k_loop + integral * delay / (z - 1)) / (z - 1)
    return control.feedback(open_loop, 1), dict(k_loop=k_loop, sigma=sigma, integral_gain=integral)


def response(transfer, f_ref, points=4000):
    """(bandwidth in Hz, peaking in dB) of a closed-loop z-domain transfer with unity gain at DC."""
    dt = 1 / f_ref

    def magnitude(frequency):
        return float(abs(transfer(np.exp(2j * math.pi * frequency * dt))))

    if abs(magnitude(1e-6 * f_ref) - 1) > 1e-3:
        raise ModelError("the closed loop does not have unity gain at low frequency")
    grid = np.logspace(math.log10(1e-5 * f_ref), math.log10(0.5 * f_ref), points)
    values = np.abs(np.asarray(transfer(np.exp(2j * math.pi * grid * dt)), dtype=complex).reshape(-1))
    if values.shape != grid.shape or not np.all(np.isfinite(values)):
        raise ModelError("the closed loop's response is not finite on the frequency grid")
    below = np.flatnonzero(values < 1 / math.sqrt(2))
    if below.size == 0:
        raise ModelError("the closed loop never falls 3 dB below Nyquist")
    first = below[0]
    bandwidth = optimize.brentq(lambda f: magnitude(f) - 1 / math.sqrt(2), grid[first - 1], grid[first])
    peaking = max(0.0, 20 * math.log10(values[:first + 1].max()))
    return float(bandwidth), float(peaking)


def pulse_for(tables, n, band, ptrim):
    """The tables' pulse entry for N (nearest N when absent), scaled by the held DN step at band and ptrim."""
    entries = tables["pulse"]
    if not entries:
        raise ModelError("tables hold no pulse entry")
    entry = min(entries, key=lambda item: (abs(item["n"] - n), item["n"]))
    scale = fits.fractional_dn_step(tables, ptrim, band) / fits.fractional_dn_step(tables, entry["ptrim"], entry["band"])
    if not (math.isfinite(scale) and scale > 0):
        raise ModelError(f"N = {n}: the held DN step at ptrim {ptrim} gives no scale")
    return entry, scale


def build(tables, n, band, ptrim, ki=KI_TRACK):
    """Loop of one N from the corner tables and the band and ptrim that cold start chose."""
    entry, scale = pulse_for(tables, n, band, ptrim)
    advance = float(entry["pair_advance_s"])
    widths = np.asarray(entry["width_s"], dtype=float)
    up = np.asarray(entry["up_correction_s"], dtype=float)
    dn = np.asarray(entry["dn_correction_s"], dtype=float)
    # Start the curves at zero width, where a pulse pair leaves its advance alone
    if widths.size and widths[0] > 0:
        widths, up, dn = np.append(0.0, widths), np.append(advance, up), np.append(-advance, dn)
    if np.any(np.diff(widths) <= 0):
        raise ModelError(f"pulse widths of N = {entry['n']} do not ascend from zero")
    wide, up = extend(widths, up * scale)
    _, dn = extend(widths, dn * scale)
    delay = float(tables["div_delay_s"])
    if not (math.isfinite(delay) and delay >= 0):
        raise ModelError(f"the divider delay {delay} is not a finite, non-negative time")
    period0, unit = fits.band_line(tables, band)
    loop = Loop(n=n, band=band, ptrim=ptrim, period0_s=period0, unit_s=unit,
                width_s=wide, up_correction_s=up, dn_correction_s=dn, pair_advance_s=advance,
                sampler_offset_s=float(tables["sampler_offset_s"]), div_delay_s=delay, ki=ki,
                f_ref=float(tables["f_ref_hz"]))
    if not 0 <= loop.lock_code <= dco.UNITS:
        raise ModelError(f"N = {n}: band {band} needs integral code {loop.lock_code:.1f}, outside 0 to {dco.UNITS}")
    return loop


def level_noise(noise):
    """{level: noise arrays of per_cycle, None for none} of each noise level, from the estimated arrays."""
    levels = {}
    for level, factor in NOISE_LEVELS:
        if factor == 0:
            levels[level] = None
            continue
        levels[level] = {}
        for key in ("dco_s", "measure_s", "sampler_s"):
            values = np.asarray(noise.get(key), dtype=float)
            if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
                raise ModelError(f"noise {key} must be a non-empty, finite sequence")
            levels[level][key] = factor * values
    return levels


def running(loop, noise=None, cycles=RUN_CYCLES, skip=RUN_SKIP):
    """The loop as it runs with noise: both paths linearised over one per-cycle run's own errors.

    The proportional gain is the describing gain of the pulse curves over the errors the PFD saw, and the sign is
    linearised at the spread that the sampler saw (those errors plus its own noise). Returns k_loop, sigma_s,
    integral_gain, static_s (mean error), bw_hz and peaking_db.
    """
    if not (cycles > 1 and skip >= 0):
        raise ModelError(f"a run needs two cycles or more after {skip} skipped, not {cycles}")
    total = skip + cycles
    errors, _ = per_cycle(loop, total, noise=noise)
    _, measure, sampler = noise_arrays(noise, total)
    steady = errors[skip:]
    if not np.all(np.isfinite(steady)) or np.max(np.abs(steady)) > 0.5 / (loop.n * loop.f_ref):
        raise ModelError(f"N = {loop.n}: the per-cycle loop does not hold lock")
    seen = steady + measure[skip:]
    return dict(linearised(loop, seen, corrections(loop, seen), sampler[skip:]), static_s=float(steady.mean()))


def linearised(loop, seen, found, sampler):
    """Both paths linearised over a run's own errors: the describing gain of the corrections found for the errors
    seen, and the sign at the spread the sampler saw (seen plus its own noise). Returns k_loop, sigma_s,
    integral_gain, bw_hz and peaking_db.
    """
    sigma = float((seen + sampler).std())
    transfer, linear = closed_loop(loop, k_loop=gain_over(loop.n, seen, found), sigma=sigma)
    bandwidth, peaking = response(transfer, loop.f_ref)
    return dict(k_loop=linear["k_loop"], sigma_s=sigma, integral_gain=linear["integral_gain"], bw_hz=bandwidth,
                peaking_db=peaking)


# Background gain trim

@dataclasses.dataclass(frozen=True)
class GainTrim:
    """Settings of the logic's background gain trim, as the GAIN_TRIM register holds them.

    target and dead are the window's mean of s_k * s_(k-1) and the dead band's half-width in 1/256, the window is
    2**window sign pairs, and a window whose halves' sums differ by quiet or less shows no random noise.
    """

    target: int = 69
    dead: int = 5
    window: int = 13
    quiet: int = 8

    @property
    def pairs(self):
        return 1 << self.window


def trim_step(settings, total, first, ptrim):
    """(ptrim, outcome) of one completed window: its sum of s_k * s_(k-1), its first half's sum and the code in use.

    The outcome is "quiet", "up", "down", "end" or "settled". Signs that agree more than the target say the
    error decays slowly, so the gain is too small and ptrim steps up.
    """
    if abs(total - 2 * first) <= settings.quiet:
        return ptrim, "quiet"
    if total * 256 > (settings.target + settings.dead) * settings.pairs:
        return (ptrim + 1, "up") if ptrim < PTRIM_HIGH else (ptrim, "end")
    if total * 256 < (settings.target - settings.dead) * settings.pairs:
        return (ptrim - 1, "down") if ptrim > PTRIM_LOW else (ptrim, "end")
    return ptrim, "settled"


class TrimRun:
    """The background gain trim inside a per-cycle run: the loop of the ptrim in use, stepped as the logic steps it.

    A sign taken at reference edge k reaches the logic on edge k + 1, which ends the window; the new code
    changes on the falling edge after it, so the pulses from edge k + 2 on see it.
    """

    def __init__(self, loops, settings, ptrim, begin=0):
        if ptrim not in loops:
            raise ModelError(f"no loop for the start code ptrim {ptrim}")
        self.loops, self.settings, self.ptrim, self.begin = loops, settings, ptrim, begin
        self.previous = None
        self.total = self.first = self.pairs = 0
        self.change = None
        self.ptrims = []
        self.windows = []

    def loop_at(self, cycle):
        """Loop of the code in use at edge cycle."""
        if self.change is not None and cycle >= self.change[0]:
            self.ptrim = self.change[1]
            self.change = None
        self.ptrims.append(self.ptrim)
        return self.loops[self.ptrim]

    def take(self, cycle, early):
        """Take the sign seen at edge cycle, and decide when it completes a window."""
        if cycle < self.begin:
            return
        sign = 1 if early else -1
        if self.previous is not None:
            self.total += sign * self.previous
            self.pairs += 1
            if self.pairs == self.settings.pairs // 2:
                self.first = self.total
            if self.pairs == self.settings.pairs:
                ptrim, outcome = trim_step(self.settings, self.total, self.first, self.ptrim)
                self.windows.append(dict(cycle=cycle, total=self.total, first=self.first, outcome=outcome,
                                         ptrim=ptrim))
                if ptrim != self.ptrim:
                    self.change = (cycle + 2, ptrim)
                self.total = self.first = self.pairs = 0
        self.previous = sign


def trim_loops(tables, n, band, ki=KI_TRACK):
    """{ptrim: loop} of one N on one band, for every code the background trim may reach."""
    return {ptrim: build(tables, n, band, ptrim, ki=ki) for ptrim in range(PTRIM_LOW, PTRIM_HIGH + 1)}


def trim_cycles(settings, cycles=RUN_CYCLES, skip=RUN_SKIP, windows=TRIM_WINDOWS):
    """Length of a trimmed run: the skip before the lock flag, windows to settle in, then the rows' skip and cycles."""
    return skip + windows * settings.pairs + skip + cycles


def settled_window(windows):
    """The window at which the background trim settled: its first window inside the dead band, or the first of the
    quiet windows that end the run when it never was, or None.
    """
    for window in windows:
        if window["outcome"] == "settled":
            return window
    quiet = None
    for window in windows:
        if window["outcome"] != "quiet":
            quiet = None
        elif quiet is None:
            quiet = window
    return quiet


def trimmed(loops, settings, start, noise=None, cycles=RUN_CYCLES, skip=RUN_SKIP, windows=TRIM_WINDOWS):
    """The loop with the background trim running from ptrim start, and its figures once the trim has settled.

    The run starts in lock at the lock code, and the trim starts skip cycles in, standing for the lock flag's rise
    once the loop has settled. The trim has settled at settled_window(); skip cycles later the rows' cycles
    begin, over which both paths are linearised as in running(), each cycle's correction taken at the code it ran
    at. Returns the final ptrim, settle_cycles (from the trim's start), outcome (of the settling window), steps,
    codes (least and most over the rows' cycles), windows, and running()'s figures.
    """
    total = trim_cycles(settings, cycles, skip, windows)
    run = TrimRun(loops, settings, start, begin=skip)
    errors, _ = per_cycle(loops[start], total, noise=noise, trim=run)
    _, measure, sampler = noise_arrays(noise, total)
    still = settled_window(run.windows)
    if still is None:
        raise ModelError(f"N = {loops[start].n}: the background trim from ptrim {start} did not settle in "
                         f"{windows} windows")
    settle = still["cycle"] + 1
    begin = settle + skip
    if begin + cycles > total:
        raise ModelError(f"N = {loops[start].n}: the background trim from ptrim {start} settled too late, at "
                         f"cycle {settle}")
    steady = errors[begin:begin + cycles]
    limit = 0.5 / (loops[start].n * loops[start].f_ref)
    if not np.all(np.isfinite(errors)) or np.max(np.abs(errors)) > limit:
        raise ModelError(f"N = {loops[start].n}: the per-cycle loop with the background trim does not hold lock")
    seen = steady + measure[begin:begin + cycles]
    codes = np.asarray(run.ptrims[begin:begin + cycles])
    found = np.empty(cycles)
    for ptrim in np.unique(codes):
        chosen = codes == ptrim
        found[chosen] = corrections(loops[int(ptrim)], seen[chosen])
    return dict(linearised(loops[int(codes[-1])], seen, found, sampler[begin:begin + cycles]), ptrim=int(codes[-1]),
                start=start, settle_cycles=settle - skip, outcome=still["outcome"],
                steps=sum(window["outcome"] in ("up", "down") for window in run.windows),
                codes=(int(codes.min()), int(codes.max())), windows=run.windows, static_s=float(steady.mean()))


def trim_starts(ptrim, spread=TRIM_STARTS):
    """The start-up trim's code first, then the codes up to spread either side of it, within the code range."""
    others = [code for step in range(1, spread + 1) for code in (ptrim - step, ptrim + step)
              if PTRIM_LOW <= code <= PTRIM_HIGH]
    return [ptrim] + others


def trimmed_one(tables, n, band, settings, start, noise, cycles=RUN_CYCLES, skip=RUN_SKIP, windows=TRIM_WINDOWS):
    """trimmed() of one N and one start code, or {"error": why} when the trim does not settle or lock is lost."""
    try:
        found = trimmed(trim_loops(tables, n, band), settings, start, noise, cycles, skip, windows)
    except ModelError as error:
        return {"start": start, "error": str(error)}
    del found["windows"]
    return found


def trimmed_figures(tables, coldstart_result, n_values, noise, settings, cycles=RUN_CYCLES, skip=RUN_SKIP,
                    windows=TRIM_WINDOWS, workers=1):
    """{n: {level: [trimmed_one() of each start]}} with the start-up trim's code first, at every N and noise level.

    noise holds the estimated per-cycle noise arrays, trim_cycles() long; every N runs on the same arrays.
    """
    if not n_values:
        raise ModelError("no N to run")
    levels = level_noise(noise)
    jobs = [(n, level, start) for n in n_values for level in levels
            for start in trim_starts(int(coldstart_result[n]["ptrim"]))]
    arguments = [(tables, n, int(coldstart_result[n]["band"]), settings, start, levels[level], cycles, skip, windows)
                 for n, level, start in jobs]
    if workers > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(trimmed_one, *zip(*arguments)))
    else:
        results = [trimmed_one(*entry) for entry in arguments]
    found = {n: {level: [] for level in levels} for n in n_values}
    for (n, level, _), result in zip(jobs, results):
        found[n][level].append(result)
    return found


def trimmed_rows(found, levels=None):
    """((n, level, start), bandwidth in Hz) of least margin and ((n, level, start), peaking in dB) highest, over
    the runs from the start-up trim's code, or over every start of the levels named; a run that did not settle
    fails."""
    bandwidths, peakings = {}, {}
    for n, by_level in found.items():
        for level, runs in by_level.items():
            if levels is not None and level not in levels:
                continue
            for run in runs if levels is not None else runs[:1]:
                if "error" in run:
                    raise ModelError(f"N = {n}, noise {level}, start {run['start']}: {run['error']}")
                key = (n, level, run["start"])
                bandwidths[key], peakings[key] = run["bw_hz"], run["peaking_db"]
    if not bandwidths:
        raise ModelError("no trimmed run to judge")
    return worst_bandwidth(bandwidths), worst_highest(peakings)


def figures(tables, coldstart_result, n_values, noise, ki=KI_TRACK, cycles=RUN_CYCLES, skip=RUN_SKIP):
    """{n: figures} of the loop at each N after trim, with {level: running figures} under "levels".

    noise holds the estimated per-cycle noise arrays, skip + cycles long; every N runs on the same arrays.
    """
    if not n_values:
        raise ModelError("no N to run")
    levels = level_noise(noise)
    found = {}
    for n in n_values:
        chosen = coldstart_result[n]
        loop = build(tables, n, int(chosen["band"]), int(chosen["ptrim"]), ki=ki)
        mean, sigma = spread(loop)
        found[n] = dict(lock_code=loop.lock_code, static_ps=mean * 1e12, spread_ps=sigma * 1e12, **gains(loop),
                        levels={level: running(loop, arrays, cycles, skip) for level, arrays in levels.items()})
    return found


def worst_rows(found):
    """((n, level), bandwidth in Hz) of least margin and ((n, level), peaking in dB) highest, of figures()."""
    keyed = {(n, level): entry for n, figures_n in found.items() for level, entry in figures_n["levels"].items()}
    bandwidth = worst_bandwidth({key: entry["bw_hz"] for key, entry in keyed.items()})
    peaking = worst_highest({key: entry["peaking_db"] for key, entry in keyed.items()})
    return bandwidth, peaking


def least_meeting(gains, meets):
    """Least of gains from which every larger gain meets (meets(gain) is True), or None when the largest misses.

    Trying from the largest down stops at the first miss, so a small gain that meets above a larger one that
    misses is never named.
    """
    least = None
    for gain in sorted(gains, reverse=True):
        if not meets(gain):
            break
        least = gain
    return least


def least_track_gain(tables, coldstart_result, n_values, noise, limit_db=PEAKING_LIMIT_DB, cycles=RUN_CYCLES,
                     skip=RUN_SKIP, codes=None):
    """Least track gain g (step 2**-g units) from which every larger g meets limit_db at every N and noise level.

    None when g = 10 misses. A register that refuses the smaller gains then keeps only gains that meet. Each g runs
    the per-cycle loop again, since its own spread sets the sign's gain, and stops at its first miss; the noiseless
    limit cycle can make the peaking rise again at a smaller g, which this search does not credit. codes, when
    given, holds each N's ptrim at each noise level ({n: {level: ptrim}}), where the background trim left it.
    """
    if not n_values:
        raise ModelError("no N to run")
    levels = level_noise(noise)

    def meets(ki):
        for n in n_values:
            chosen = coldstart_result[n]
            for level, arrays in levels.items():
                ptrim = int(chosen["ptrim"]) if codes is None else int(codes[n][level])
                loop = build(tables, n, int(chosen["band"]), ptrim, ki=ki)
                if running(loop, arrays, cycles, skip)["peaking_db"] > limit_db:
                    return False
        return True

    return least_meeting(TRACK_GAINS, meets)


def worst_bandwidth(bandwidths):
    """(key, bandwidth) with the least margin to either end of the bandwidth range."""
    if not bandwidths:
        raise ModelError("no bandwidth to judge")
    low, high = BANDWIDTH_RANGE

    def margin(item):
        value = item[1]
        if not math.isfinite(value):
            raise ModelError(f"bandwidth of {item[0]} is not finite")
        return min(value - low, high - value)

    return min(bandwidths.items(), key=margin)


def worst_highest(values):
    """(key, value) with the highest value."""
    if not values:
        raise ModelError("no value to judge")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"value of {key} is not finite")
    return max(values.items(), key=lambda item: item[1])


def loop_fit(tables, coldstart_result, n=20):
    """The block figures that the settling and all-transistor runs take, at one N."""
    from coctick import loop as closed

    chosen = coldstart_result[n]
    band, ptrim = int(chosen["band"]), int(chosen["ptrim"])
    # Refuse a band whose line comes from its group's fit: the group runs use a faster setting, and
    # the loop runs start from this band's lock code
    measured = {code for code, *_ in tables.get("points", [])}
    if band not in measured:
        raise ModelError(f"N = {n}: band {band} has no line of its own at the loop setting")
    model_loop = build(tables, n, band, ptrim)
    found = gains(model_loop)
    overlap = float(tables["pfd_overlap_s"])
    if not overlap > 0:
        raise ModelError("the PFD overlap is not positive")
    return closed.Fit(band=band, ptrim=ptrim, lock_code=model_loop.lock_code, period0=model_loop.period0_s,
                      period_unit=model_loop.unit_s, s_up=found["k_up"], s_dn=found["k_dn"],
                      s_both=model_loop.pair_advance_s / overlap, div_delay=float(tables["div_delay_s"]), ndiv=n)


def corner_fits(vdd, folder, corner, n=20, n_values=fits.N_VALUES, pulse_n=fits.PULSE_N):
    """(tables, cold-start result, Fit at N = n) of one corner: transistor fits, cold start, pulse responses."""
    tables, coldstart_result = fits.characterise(vdd, folder, corner, n_values=n_values, pulse_n=pulse_n)
    return tables, coldstart_result, loop_fit(tables, coldstart_result, n=n)
