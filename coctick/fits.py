"""Transistor fits and corner tables"""

import concurrent.futures
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from coctick import clock_load, dco, measure, ngspice, spe

F_REF = 250e6
TARGET_HZ = 5.0e9
N_VALUES = (16, 18, 20, 22, 24)
PULSE_N = N_VALUES
# Runs of one stage at once, so no run waits for another; COCTICK_FIT_PARALLEL lowers it on a shared machine
PARALLEL = int(os.environ.get("COCTICK_FIT_PARALLEL", "10"))
# Group points, fastest first: three capacitor codes and three integral codes fix the four terms of the group fit
CAP_POINTS = ((0, 32), (32, 16), (32, 48), (63, 32))
# Ring settling in ring periods, from the model bench's decks at tt in the CI run of 41347a3: from the start state
# the second period lies within 0.02 ps of the settled one; after a code change the period that holds the change
# is followed by one within 1 ps and then by settled ones within 0.01 ps, so a window that opens two periods
# after the change counts settled periods alone
HEAD_PERIODS = 2.5
SWITCH_PERIODS = 2.0
# The group runs only steer the logic's band search, and 0.1 ps is a tenth of a capacitor step, so a group point
# settles 1.5 periods after a code change and is timed over 1.5 periods on six edge trains: at tt, ss and ff the
# points lay within 0.09 ps of the longer decks of the CI run of 41347a3
GROUP_SWITCH = 1.5
GROUP_PERIODS = 1.5
# Ring periods in s at capacitor codes 0 and 63, integral 32, of each group at tt (the group fits of the CI run of
# 41347a3), and each corner's period against tt, the slower end of its four groups; an unknown corner takes the
# slowest, so its windows hold more periods rather than fewer
GROUP_ENDS_TT = ((92.9e-12, 162.6e-12), (148.0e-12, 242.5e-12), (223.8e-12, 352.0e-12), (333.0e-12, 511.9e-12))
CORNER_SLOWING = {"ff": 0.63, "tt": 1.0, "ss": 1.64}
# The group runs only steer the logic's band search, whose chosen band is measured again at the loop
# setting, so they run at the DCO bench's faster setting: trapezoidal steps with ngspice's own tolerances.
GROUP_OPTIONS = ""
PROBES = ("v(xdco.n1)", "v(xdco.n2)")
TRIM_BITS = 5
# The trim band's integral codes 16 and 48 set the loop's lock code: the period at each code is timed over 4
# periods on six edge trains, within 0.005 ps, about 0.1 integral unit
UNIT_PERIODS = 4.0
# The smallest held step is 2.4 ps, and 2 periods on six edge trains time each point within 0.01 ps, 0.4 % of it
HELD_PERIODS = 2.0
# Held steps are differences within one deck, so the held deck takes a charge tolerance 100 times looser than the
# loop's, which halves it: the ring's period moves 700 ppm and each step 0.2 % or less against the loop setting at
# tt, ss and ff. ngspice's own tolerances collapsed its time step at tt, and chgtol 1e-15 at ss and ff.
HELD_OPTIONS = ".options method=trap abstol=1e-13 chgtol=1e-16 klu"
# A held DN code slows the ring by up to 1.35 times, so its window is that much longer
DN_STRETCH = 1.35
# Another band's integral line sets that N's integral gain: codes 16 and 48, each timed over 3 periods, give the
# unit step within 1 %
BAND_PERIODS = 3.0
# ptrim of the first cold start's pulse entry, before the logic has trimmed: the middle of the code range
START_PTRIM = 16
# Widths of the pulse curves: the loop's errors in lock are a few picoseconds, the curves bend most below 10 ps,
# and past 20 ps the model and the plant carry the curve on at its slope
PULSE_WIDTHS = (1e-12, 2e-12, 5e-12, 10e-12, 20e-12)
# Decks of one pulse response, side by side. Each deck pays the idle head again, and its later pulses land
# further from the lock phase as the kicks add up, so two decks are a compromise between CPU time and aim.
PULSE_PARTS = 2
# Phase errors of the sampler sweep: 0.5 ps apart within 2 ps of zero, where the flip lies, so the offset is found
# within 0.25 ps; coarser out to 10 ps, where the PFD's windows give the line of its zero
SAMPLER_DELTAS = np.array([-10e-12, -7.5e-12, -5e-12, -3e-12, *np.arange(-2e-12, 2.01e-12, 0.5e-12), 3e-12, 5e-12,
                           7.5e-12, 10e-12])
# Sweep the sampler at 1 GHz: each decision settles within a tenth of a period, so only the run is shorter
SAMPLER_PERIOD = 1e-9
# Cycles of the deck that centres the sweep, the first clear of the start
CENTRE_CYCLES = 3
SAMPLER_START = 0.5e-9
# The sampler run feeds no period, and under the loop's looser charge tolerance its reference input
# stalls the time step at ff, so it keeps the tight tolerances of the first loop
SAMPLER_OPTIONS = ".options method=trap abstol=1e-13 chgtol=1e-18 klu"
DIVIDER_M = 10
# Ramp of the ring node's edges as a share of its period: div2's delay follows the clock's edge rate, and the
# ring's own 20-80 % rise took 40.5 ps of 200 ps in the quiet all-transistor run at tt
RING_EDGE = 0.33
EDGE = 20e-12


class FitError(ValueError):
    """A fit cannot be formed from the data given."""


def log(message):
    """Report a step on stderr."""
    print(f"fits: {message}", file=sys.stderr, flush=True)


def loop_setting():
    """(.options line, max step) shared by the fits and the all-transistor run."""
    return ngspice.LOOP_OPTIONS, ngspice.LOOP_MAX_STEP


# Period model

def group_fit(points, curve=True):
    """{t0_s, cap_step_s, cap_curve_s, unit_step_s} of T = t0 + cap_step*c + cap_curve*c**2 + unit_step*i.

    points is [(c, i, period)] of one drive group: three capacitor codes or more and two integral codes or more.
    Without curve the fit takes no c**2 term (cap_curve_s is 0) and needs two capacitor codes.
    """
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < (4 if curve else 3):
        raise FitError("a group fit needs four (capacitor, integral, period) points or more")
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise FitError("group points must be finite with positive periods")
    caps, integrals, periods = table.T
    if np.unique(caps).size < (3 if curve else 2) or np.unique(integrals).size < 2:
        raise FitError(f"a group fit needs {3 if curve else 2} capacitor codes and two integral codes")
    columns = [np.ones_like(caps), caps] + ([caps ** 2] if curve else []) + [integrals]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), periods, rcond=None)
    solution = [float(value) for value in solution]
    t0, cap_step, cap_curve, unit_step = solution if curve else (solution[0], solution[1], 0.0, solution[2])
    if not unit_step > 0:
        raise FitError(f"a higher integral code does not slow the ring: unit step {unit_step:.3e} s")
    return dict(t0_s=t0, cap_step_s=cap_step, cap_curve_s=cap_curve, unit_step_s=unit_step)


def period(tables, band, integral):
    """Idle ring period in s on a band at an integral code, from the group fits."""
    if not 0 <= band < dco.GROUPS * dco.CAPS:
        raise FitError(f"band {band} is outside 0 to 255")
    group = tables["groups"][band // dco.CAPS]
    cap = band % dco.CAPS
    return group["t0_s"] + group["cap_step_s"] * cap + group["cap_curve_s"] * cap ** 2 + group["unit_step_s"] * integral


def nearest_band(groups, target_period, integral=32):
    """Band whose period at `integral` is nearest the target, preferring the group that holds it nearest its middle."""
    tables = {"groups": groups}
    inside = []
    for group in range(len(groups)):
        ends = [period(tables, group * dco.CAPS + cap, integral) for cap in (0, dco.CAPS - 1)]
        if min(ends) <= target_period <= max(ends):
            inside.append((abs((target_period - ends[0]) / (ends[1] - ends[0]) - 0.5), group))
    if not inside:
        raise FitError(f"no drive group reaches a {target_period * 1e12:.1f} ps period at integral {integral}")
    group = min(inside)[1]
    codes = [group * dco.CAPS + cap for cap in range(dco.CAPS)]
    return min(codes, key=lambda code: abs(period(tables, code, integral) - target_period))


def lock_code(tables, band, target_period):
    """Integral code, in units, that puts the band on the target period."""
    unit = tables["groups"][band // dco.CAPS]["unit_step_s"]
    return (target_period - period(tables, band, 0.0)) / unit


def band_line(tables, band):
    """(period at code 0, period per unit) of one band: from its measured points where two integral codes or
    more were measured on it, else from its group's fit."""
    points = np.array([(integral, value) for code, integral, value in tables.get("points", []) if code == band],
                      dtype=float).reshape(-1, 2)
    if np.unique(points[:, 0]).size >= 2:
        unit, period0 = np.polyfit(points[:, 0], points[:, 1], 1)
        if not unit > 0:
            raise FitError(f"band {band}: the measured points do not slow with the integral code")
        return float(period0), float(unit)
    return period(tables, band, 0.0), tables["groups"][band // dco.CAPS]["unit_step_s"]


def held_steps(idle, held):
    """Period change of each ptrim bit, held minus idle, each bit measured against its own idle point."""
    idle = np.asarray(idle, dtype=float)
    held = np.asarray(held, dtype=float)
    if idle.shape != (TRIM_BITS,) or held.shape != (TRIM_BITS,):
        raise FitError(f"held steps need {TRIM_BITS} idle and {TRIM_BITS} held periods")
    if not (np.all(np.isfinite(idle)) and np.all(np.isfinite(held)) and np.all(idle > 0) and np.all(held > 0)):
        raise FitError("held-step periods must be finite and positive")
    return held - idle


# Sampler and PFD

def sampler_offset(deltas, early):
    """Phase error (divider edge minus reference edge) at which early flips from low to high.

    early must be low for every error below the flip and high for every error above it.
    """
    deltas = np.asarray(deltas, dtype=float)
    early = np.asarray(early)
    if deltas.ndim != 1 or deltas.size < 2 or early.shape != deltas.shape or not np.all(np.isfinite(deltas)):
        raise FitError("the sampler fit needs matching errors and decisions, two or more")
    if not np.all(np.isin(early, (0, 1))):
        raise FitError("sampler decisions must be 0 or 1")
    order = np.argsort(deltas)
    decisions = early[order].astype(int)
    flips = np.flatnonzero(np.diff(decisions))
    if flips.size != 1 or decisions[0] != 0:
        raise FitError(f"early does not flip once from low to high as the divider edge moves late: {decisions.tolist()}")
    below, above = deltas[order][flips[0]], deltas[order][flips[0] + 1]
    return float(0.5 * (below + above))


def reset_overlap(up_widths, dn_widths):
    """PFD reset overlap: the median width of the trailing output, which is high for the overlap alone."""
    up_widths = np.asarray(up_widths, dtype=float)
    dn_widths = np.asarray(dn_widths, dtype=float)
    if up_widths.ndim != 1 or up_widths.size == 0 or dn_widths.shape != up_widths.shape:
        raise FitError("the overlap needs matching UP and DN widths, one pair or more")
    if not (np.all(np.isfinite(up_widths)) and np.all(np.isfinite(dn_widths))):
        raise FitError("pulse widths must be finite")
    trailing = np.minimum(up_widths, dn_widths)
    if np.any(trailing <= 0):
        raise FitError("a pulse width is not positive")
    return float(np.median(trailing))


def pfd_zero(errors, up_widths, dn_widths, reach=10e-12):
    """Phase error at which the PFD's UP and DN windows balance, from a line through UP width less DN width
    against errors within reach of zero."""
    errors, up_widths, dn_widths = (np.asarray(values, dtype=float) for values in (errors, up_widths, dn_widths))
    if errors.ndim != 1 or not (errors.shape == up_widths.shape == dn_widths.shape):
        raise FitError("the PFD zero needs matching errors and UP and DN widths")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(up_widths)) and np.all(np.isfinite(dn_widths))):
        raise FitError("errors and widths must be finite")
    keep = np.abs(errors) <= reach
    if np.count_nonzero(keep) < 4:
        raise FitError(f"the PFD zero needs four errors within {reach * 1e12:.0f} ps of zero")
    slope, intercept = np.polyfit(errors[keep], up_widths[keep] - dn_widths[keep], 1)
    if not 0.5 < slope < 2:
        raise FitError(f"UP width less DN width grows {slope:.2f} times as fast as the error")
    return float(-intercept / slope)


def pfd_delay(div_edges, dn_rises, window):
    """Median delay from a divider edge to the rise of dnp that follows it within the window."""
    div_edges, dn_rises = (np.asarray(values, dtype=float) for values in (div_edges, dn_rises))
    if div_edges.ndim != 1 or div_edges.size == 0 or dn_rises.ndim != 1 or dn_rises.size == 0:
        raise FitError("the PFD delay needs divider edges and dnp rises")
    if not (np.all(np.isfinite(div_edges)) and np.all(np.isfinite(dn_rises))):
        raise FitError("divider edges and dnp rises must be finite")
    delays = []
    for edge in div_edges:
        after = dn_rises[(dn_rises > edge) & (dn_rises < edge + window)]
        if after.size:
            delays.append(after[0] - edge)
    if len(delays) < div_edges.size / 2:
        raise FitError(f"only {len(delays)} of {div_edges.size} divider edges raise dnp within {window * 1e12:.0f} ps")
    return float(np.median(delays))


def pair_cycles(ref_edges, other_edges, window):
    """For each reference edge, the first of other_edges within half a window on either side of it, or NaN."""
    found = []
    for edge in ref_edges:
        near = other_edges[(other_edges > edge - window / 2) & (other_edges < edge + window / 2)]
        found.append(near[0] if near.size else np.nan)
    return np.array(found)


def divider_delay_from_edges(ring_edges, div_edge, period_s):
    """Delay from the ring edge that makes the divider edge, with the ring edges periodic: (delay, ring cycles)."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.ndim != 1 or ring_edges.size < 2 or not period_s > 0 or not math.isfinite(div_edge):
        raise FitError("the divider delay needs ring edges, a divider edge and a period")
    first = ring_edges[0]
    if div_edge <= first:
        raise FitError("the divider edge comes before the first ring edge")
    elapsed = div_edge - first
    count = int(np.floor(elapsed / period_s))
    return float(elapsed - count * period_s), count


# Decks

def run_points(vdd, folder, name, segments, max_step, options):
    """[(frequency, power)] of each (levels, settle, window) segment from one transient, timed on three ring nodes.

    The first segment's settle runs from the start state at time 0.
    """

    def attempt(step):
        body, windows = dco.stepped_body(vdd, segments, step=step, start=0.0, data=f"{name}.txt", probes=PROBES,
                                         extra=[options])
        ngspice.simulate(body, folder, name)
        data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=4 + 2 * len(PROBES))
        return dco.window_figures(data, windows, vdd)

    # Halve the step once where the array switching stalls Newton
    return halved_on_collapse(attempt, max_step, name)


def halved_on_collapse(attempt, max_step, name):
    """attempt(max_step), run again once at half the step if ngspice's time step collapses."""
    try:
        return attempt(max_step)
    except ngspice.SimulationError as error:
        if "too small" not in str(error):
            raise
    log(f"{name}: time step collapsed at {max_step * 1e12:.1f} ps; running again at half")
    return attempt(0.5 * max_step)


def finer(function, vdd, folder, setting):
    """function(vdd, folder, setting), run again once at half the max step if ngspice's time step collapses."""
    try:
        return function(vdd, folder, setting)
    except ngspice.SimulationError as error:
        if "too small" not in str(error):
            raise
    options, max_step = setting
    log(f"{function.__name__}: time step collapsed at {max_step * 1e12:.1f} ps; running again at half")
    return function(vdd, folder, (options, 0.5 * max_step))


def group_step(corner):
    """Max step of the group runs: the DCO bench's, finer at ff."""
    return 3e-12 if corner == "ff" else 4e-12


def group_guess(corner, group, cap):
    """Expected ring period in s of a group at a capacitor code and integral 32, from GROUP_ENDS_TT."""
    if not 0 <= group < dco.GROUPS or not 0 <= cap < dco.CAPS:
        raise FitError(f"group {group}, capacitor code {cap} is out of range")
    fast, slow = GROUP_ENDS_TT[group]
    slowing = CORNER_SLOWING.get(corner, max(CORNER_SLOWING.values()))
    return slowing * (fast + (slow - fast) * cap / (dco.CAPS - 1))


def settled_segments(plan, guesses, windows, switch):
    """(levels, settle, window) segments: the first settles HEAD_PERIODS from the start state, the others `switch`
    periods after their code change; guesses and windows give each segment's period and its window in periods."""
    return [(levels, (HEAD_PERIODS if index == 0 else switch) * guess, window * guess)
            for index, (levels, guess, window) in enumerate(zip(plan, guesses, windows))]


def group_run(vdd, folder, group, setting, corner):
    """Measured (c, i, period) points of one drive group, from one deck."""
    options, max_step = setting
    plan = [dco.levels(group * dco.CAPS + cap, integral) for cap, integral in CAP_POINTS]
    guesses = [group_guess(corner, group, cap) for cap, _ in CAP_POINTS]
    segments = settled_segments(plan, guesses, [GROUP_PERIODS] * len(plan), GROUP_SWITCH)
    found = run_points(vdd, folder, f"fit_group{group}", segments, max_step, options)
    points = [(cap, integral, 1 / frequency) for (cap, integral), (frequency, _) in zip(CAP_POINTS, found)]
    log(f"group {group}: periods " + ", ".join(f"{p * 1e12:.2f}" for _, _, p in points) + " ps")
    return points


def trim_run(vdd, folder, band, guess_period, setting):
    """{(kind, key): period} of one band: ("unit", 16) and ("unit", 48) from one deck at `setting`, and ("idle", 0),
    ("dn", bit) and ("up", bit) for each ptrim bit alone from another at HELD_OPTIONS, side by side.

    The ring's idle period does not follow ptrim (the CI run of 41347a3 found ptrim 4 and 16 within 0.01 ps at tt),
    so one idle point at integral 32 serves every bit.
    """
    units = [("unit", 16, dco.levels(band, 16), UNIT_PERIODS), ("unit", 48, dco.levels(band, 48), UNIT_PERIODS)]
    held = [("idle", 0, dco.levels(band, 32), HELD_PERIODS)]
    for bit in range(TRIM_BITS):
        ptrim = 1 << bit
        held += [("dn", bit, dco.levels(band, 32, ptrim, dn=1), HELD_PERIODS * DN_STRETCH),
                 ("up", bit, dco.levels(band, 32, ptrim, up=1), HELD_PERIODS)]
    options, max_step = setting
    jobs = []
    for name, plan, deck_options in (("fit_trim_unit", units, options), ("fit_trim_held", held, HELD_OPTIONS)):
        segments = settled_segments([levels for *_, levels, _ in plan], [guess_period] * len(plan),
                                    [window for *_, window in plan], SWITCH_PERIODS)
        jobs.append((run_points, (vdd, folder, name, segments, max_step, deck_options)))
    found = {}
    for plan, result in zip((units, held), parallel(jobs)):
        found.update({(kind, key): 1 / frequency for (kind, key, *_), (frequency, _) in zip(plan, result)})
    return found


def band_run(vdd, folder, band, guess_period, setting):
    """Measured [band, integral, period] points at integral codes 16 and 48 on one band."""
    options, max_step = setting
    codes = (16, 48)
    segments = settled_segments([dco.levels(band, code) for code in codes], [guess_period] * len(codes),
                                [BAND_PERIODS] * len(codes), SWITCH_PERIODS)
    found = run_points(vdd, folder, f"fit_band{band}", segments, max_step, options)
    return [[band, code, 1 / frequency] for code, (frequency, _) in zip(codes, found)]


def source_lines(name, net, points, resistance):
    """A PWL source and its source resistance into net."""
    return [f"v_{name} s_{name} 0 pwl({' '.join(points)})", f"r_{name} s_{name} {net} {{{resistance}*rscale}}"]


def wire_lines(nets):
    return [f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in nets]


def netlist_cells():
    """{name: lines} of the cells that signoff handed to this bench."""
    lines = ngspice.header_lines()
    return spe.subcircuits(Path(lines[1].split('"')[1]).read_text(errors="replace"))


def divider_stage(cells):
    """Deck lines of the divider's output stage at the top level, lifted from divm: its input sd becomes div_in,
    its output div_clk."""
    if "divm" not in cells:
        raise FitError("the netlist holds no divm, whose output stage drives div_clk")
    nodes = {"sd": "div_in", "ob": "div_ob", "div_clk": "div_clk", "vdd": "vdd", "vss": "0"}
    lines = ["* Divider's output stage, lifted from divm"]
    for line in spe.stage_of(cells["divm"], "divm", "divout", "sd", "div_clk", ["ob"])[1:-1]:
        words = line.split()
        count = 4 if words[0].lower().startswith("n") else 2
        unknown = [word for word in words[1:1 + count] if word not in nodes]
        if unknown:
            raise FitError(f"divm's output stage reaches {unknown}")
        lines.append(" ".join([f"{words[0]}_divout", *[nodes[word] for word in words[1:1 + count]],
                               *words[1 + count:]]))
    return lines


def sampler_body(vdd, deltas, max_step, data, stage, ramp=EDGE):
    """refbuf, pfd and bbpd with the divider edge placed deltas[k] after the reference edge k.

    The divider edge comes through the divider's own output stage (stage, from divider_stage), its input
    ramped over ramp as the divider's sd, so div_clk carries the divider's edge and the PFD's zero follows it.
    """
    ref, div = ["0 0"], ["0 0"]
    for index, delta in enumerate(deltas):
        rise = SAMPLER_START + index * SAMPLER_PERIOD
        for points, edge, length in ((ref, rise, EDGE), (div, rise + delta, ramp)):
            points += [f"{edge:.7e} 0", f"{edge + length:.7e} {vdd}", f"{edge + SAMPLER_PERIOD / 2:.7e} {vdd}",
                       f"{edge + SAMPLER_PERIOD / 2 + length:.7e} 0"]
    stop = SAMPLER_START + len(deltas) * SAMPLER_PERIOD
    lines = ["vdd vdd 0 {vdd}", "* Reference edge through its buffer, divider edge through the divider's stage",
             *source_lines("ref", "ref_in", ref, 50), "xrefbuf vdd 0 ref_in ref_clk refbuf",
             *source_lines("div", "div_in", div, 50), *stage,
             "* Controls held for normal use",
             f"v_hi s_hi 0 {vdd}", "r_hi s_hi hi {200*rscale}", "v_lo s_lo 0 0", "r_lo s_lo lo {200*rscale}",
             "xpfd vdd 0 ref_clk div_clk lo hi hi hi lo up dn upp dnp pfd",
             "xbbpd vdd 0 up dn ref_clk early bbpd",
             *clock_load.lines("ref_clk", present=("pfd", "sampler")),
             *clock_load.lines("div_clk", present=("pfd",)),
             "* Array input inverters on upp and dnp, logic input on early",
             "Nmp_upp upp_b upp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_upp upp_b upp 0 0 nmos_rvt l=20n nfin=4",
             "Nmp_dnp dnp_b dnp vdd vdd pmos_rvt l=20n nfin=4", "Nmn_dnp dnp_b dnp 0 0 nmos_rvt l=20n nfin=4",
             "Nmp_early early_b early vdd vdd pmos_rvt l=20n nfin=2",
             "Nmn_early early_b early 0 0 nmos_rvt l=20n nfin=2",
             *wire_lines(["ref_in", "div_in", "up", "dn", "upp", "dnp", "early", "hi", "lo"]),
             SAMPLER_OPTIONS,
             ".control", f"tran 0.5p {stop:.6e} 0 {max_step:.3e} uic",
             f"wrdata {data} v(ref_clk) v(div_clk) v(early) v(upp) v(dnp)", "quit", ".endc"]
    return "\n".join(lines)


def sampler_deck(vdd, folder, name, deltas, max_step, stage, ramp):
    """(phase errors, early decisions, UP widths, DN widths) of one sweep deck."""
    ngspice.simulate(sampler_body(vdd, deltas, max_step, f"{name}.txt", stage, ramp), folder, name)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=10)
    time = data[:, 0]
    half = vdd / 2
    ref = measure.crossings(time, data[:, 1], half)
    div = measure.crossings(time, data[:, 3], half)
    if ref.size != deltas.size:
        raise FitError(f"{name}: {ref.size} reference edges, {deltas.size} expected")
    paired = pair_cycles(ref, div, 0.5 * SAMPLER_PERIOD)
    if np.any(np.isnan(paired)):
        raise FitError(f"{name}: a reference edge has no divider edge within a quarter period")
    # Read early just before the next reference edge, after the falling-edge retiming
    early = np.interp(ref + 0.9 * SAMPLER_PERIOD, time, data[:, 5]) > half
    up = measure.pulses(time, data[:, 7], half)
    dn = measure.pulses(time, data[:, 9], half)
    if up.size == 0 or dn.size == 0:
        raise FitError(f"{name}: upp or dnp never pulsed")
    up_rise = pair_cycles(ref, up[:, 0], 0.5 * SAMPLER_PERIOD)
    dn_rise = pair_cycles(ref, dn[:, 0], 0.5 * SAMPLER_PERIOD)
    keep = ~(np.isnan(up_rise) | np.isnan(dn_rise))
    up_fall = np.interp(up_rise[keep], up[:, 0], up[:, 1])
    dn_fall = np.interp(dn_rise[keep], dn[:, 0], dn[:, 1])
    errors = paired - ref
    return errors, early.astype(int), up_fall - up_rise[keep], dn_fall - dn_rise[keep], errors[keep]


def sampler_run(vdd, folder, setting, ramp=EDGE):
    """(sampler offset, PFD overlap, PFD zero) from the divider edge swept across the reference edge.

    The sweep runs as two interleaved decks side by side, each over the whole range of errors; ramp is the
    rise time of the divider's sd (divider_run measures it).
    """
    names = ("fit_sampler_0", "fit_sampler_1")
    stage = divider_stage(netlist_cells())
    # Centre the sweep on the detector's inputs: the divider's stage and the reference buffer differ in delay by
    # 1 to 13 ps over ff, tt and ss, more than the fine part of the sweep spans
    centring = sampler_deck(vdd, folder, "fit_sampler_centre", np.zeros(CENTRE_CYCLES), setting[1], stage, ramp)[0]
    skew = float(np.median(centring[1:]))
    if not abs(skew) < SAMPLER_PERIOD / 4:
        raise FitError(f"the divider edge lies {skew * 1e12:.1f} ps from the reference edge at the detector")
    log(f"divider edge {skew * 1e12:+.2f} ps after the reference edge at the detector with the sources aligned")
    decks = parallel([(sampler_deck, (vdd, folder, name, SAMPLER_DELTAS[half::2] - skew, setting[1], stage, ramp))
                      for half, name in enumerate(names)])
    errors, early, up_widths, dn_widths, paired = (np.concatenate(parts) for parts in zip(*decks))
    offset = sampler_offset(errors, early)
    overlap = reset_overlap(up_widths, dn_widths)
    zero = pfd_zero(paired, up_widths, dn_widths)
    log(f"sampler offset {offset * 1e12:+.2f} ps, PFD reset overlap {overlap * 1e12:.1f} ps, PFD zero "
        f"{zero * 1e12:+.2f} ps")
    return offset, overlap, zero


def divider_run(vdd, folder, setting, period_s=1 / TARGET_HZ, with_ramp=False):
    """(divider delay, lock delay): from the ring edge that clocks div2 to div_clk, and on to dnp's rise.

    The divider drives the PFD as in the loop, with the reference held low and the PFD cleared by the
    divider reset, so the first divider edge after the release raises dn and dnp. N = 2*DIVIDER_M. With
    with_ramp the result ends with the ramp of the divider's sd at that edge: its 20 to 80 % rise over 0.6.
    """
    options, max_step = setting
    name = "fit_divider"
    bits = [(DIVIDER_M >> k) & 1 for k in (3, 2, 1, 0)]
    stop = 0.6e-9 + (2 * DIVIDER_M + 4) * period_s
    edge = RING_EDGE * period_s
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"v_ring s_ring 0 pulse(0 {vdd} 0.2n {edge:.4e} {edge:.4e} {period_s / 2 - edge:.6e} {period_s:.6e})",
        "r_ring s_ring ring {200*rscale}",
        f"v_rst s_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)", "r_rst s_rst rst {200*rscale}",
        *[f"v_m{k} m{k} 0 {vdd * bit}" for k, bit in zip((3, 2, 1, 0), bits)],
        "x1 vdd 0 ring rst q2 div2", "x2 vdd 0 q2 m3 m2 m1 m0 rst div_clk divm",
        "* Detector with the reference held low, enabled as in normal use",
        f"v_hi s_hi 0 {vdd}", "r_hi s_hi hi {200*rscale}", "v_lo s_lo 0 0", "r_lo s_lo lo {200*rscale}",
        "xpfd vdd 0 lo div_clk rst hi hi hi lo up dn upp dnp pfd",
        *wire_lines(["ring", "q2", "rst", "up", "dn", "upp", "dnp", "hi", "lo"]),
        *clock_load.lines("div_clk", present=("pfd",)),
        "* Sampler pairs on up and dn, array input inverters on upp and dnp",
        "Nmp_su su up vdd vdd pmos_rvt l=20n nfin=8", "Nmn_su su up 0 0 nmos_rvt l=20n nfin=8",
        "Nmp_sd sd dn vdd vdd pmos_rvt l=20n nfin=8", "Nmn_sd sd dn 0 0 nmos_rvt l=20n nfin=8",
        "Nmp_u ub upp vdd vdd pmos_slvt l=20n nfin=4", "Nmn_u ub upp 0 0 nmos_slvt l=20n nfin=4",
        "Nmp_d db dnp vdd vdd pmos_slvt l=20n nfin=4", "Nmn_d db dnp 0 0 nmos_slvt l=20n nfin=4",
        options, ".control", f"tran 0.5p {stop:.6e} 0 {max_step:.3e} uic",
        f"wrdata {name}.txt v(ring) v(div_clk) v(rst) v(dnp) v(x2.sd)", "quit", ".endc"])
    ngspice.simulate(body, folder, name)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=10)
    time = data[:, 0]
    release = measure.crossings(time, data[:, 5], vdd / 2, rising=False)
    ring = measure.crossings(time, data[:, 1], vdd / 2)
    div = measure.crossings(time, data[:, 3], vdd / 2)
    div = div[div > release[0]] if release.size == 1 else div[:0]
    if div.size == 0:
        raise FitError(f"{name}: no divider edge after one reset release")
    delay, count = divider_delay_from_edges(ring[ring < div[0]], float(div[0]), period_s)
    path = pfd_delay(div[:1], measure.crossings(time, data[:, 7], vdd / 2), period_s)
    log(f"divider delay {delay * 1e12:.1f} ps, first edge {count} ring cycles after the first ring edge; "
        f"div_clk to dnp {path * 1e12:.1f} ps")
    if not with_ramp:
        return delay, delay + path
    rise = spe.rise_time(time, data[:, 9], 0.2 * vdd, 0.8 * vdd, float(div[0]) - period_s)
    log(f"divider's sd rises 20 to 80 % in {rise * 1e12:.2f} ps, so the sampler sweep ramps sd in "
        f"{rise / 0.6 * 1e12:.2f} ps")
    return delay, delay + path, rise / 0.6


def divider_and_sampler(vdd, folder, setting):
    """(sampler_run's figures, divider_run's two delays): the sampler sweep after the divider deck, its divider
    source ramped as the divider's own sd."""

    def divider_ramp_run(vdd, folder, setting):
        return divider_run(vdd, folder, setting, with_ramp=True)

    delay, lock_delay, ramp = finer(divider_ramp_run, vdd, folder, setting)

    def sampler_ramp_run(vdd, folder, setting):
        return sampler_run(vdd, folder, setting, ramp)

    return finer(sampler_ramp_run, vdd, folder, setting), (delay, lock_delay)


def pulse_entry(vdd, folder, name, n, band, integral, ptrim, overlap, period_guess, lock_delay):
    """Measured phase correction against width at one band and ptrim, at N's lock phase, as a tables "pulse" entry.

    lock_delay runs from the ring edge that clocks div2 to dnp's rise, so every pulse's divider-side edge
    lands where the lock puts it at this N. period_guess sizes the deck's idle head.
    """
    integral = min(max(int(round(integral)), 0), dco.UNITS)
    phase = dco.lock_phase(lock_delay, n, F_REF)

    def response(method):
        return dco.pulse_response(vdd, folder, name, band, integral, ptrim, overlap, PULSE_WIDTHS, [phase],
                                  period_guess, parts=PULSE_PARTS, method=method)

    # Run again with Gear if the trapezoidal step collapses, as it did at ff with doubled wires
    try:
        found = response("trap")
    except ngspice.SimulationError as error:
        if "too small" not in str(error):
            raise
        log(f"{name}: time step collapsed with trapezoidal steps; running again with Gear")
        found = response("gear")
    at_phase = found["phases"][0]
    entry = {key: at_phase[key] for key in ("width_s", "up_correction_s", "dn_correction_s", "pair_advance_s")}
    entry = {"n": int(n), "band": int(band), "ptrim": int(ptrim), **entry, "lock_phase": phase,
             "landing_phase": at_phase["landing"], "landing_error": at_phase["landing_error"]}
    check_pulse(entry)
    return entry


def check_pulse(entry):
    """Fail unless a pulse entry holds matching, finite, ascending widths and corrections."""
    widths = np.asarray(entry["width_s"], dtype=float)
    for key in ("up_correction_s", "dn_correction_s"):
        values = np.asarray(entry[key], dtype=float)
        if values.shape != widths.shape or not np.all(np.isfinite(values)):
            raise FitError(f"pulse entry of N = {entry.get('n')}: {key} does not match the widths")
    if widths.ndim != 1 or widths.size < 2 or np.any(np.diff(widths) <= 0):
        raise FitError(f"pulse entry of N = {entry.get('n')}: widths must ascend, two or more")
    if not math.isfinite(float(entry["pair_advance_s"])):
        raise FitError(f"pulse entry of N = {entry.get('n')}: pair advance is not finite")


# Tables

def read_tables(path):
    """Corner tables from JSON, checked for the fields the model reads."""
    try:
        tables = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: {error}") from None
    check_tables(tables)
    return tables


def check_tables(tables):
    """Fail unless the tables hold four groups, five held steps of each sign and one pulse entry or more."""
    try:
        groups = tables["groups"]
        if [group["drive"] for group in groups] != list(range(dco.GROUPS)):
            raise FitError("tables need one group for each drive 0 to 3")
        for group in groups:
            for key in ("t0_s", "cap_step_s", "cap_curve_s", "unit_step_s"):
                if not math.isfinite(float(group[key])):
                    raise FitError(f"group {group['drive']}: {key} is not finite")
        for key in ("dn_step_s", "up_step_s"):
            if len(tables[key]) != TRIM_BITS or not all(math.isfinite(float(v)) for v in tables[key]):
                raise FitError(f"{key} needs {TRIM_BITS} finite values")
        if not tables["pulse"]:
            raise FitError("tables hold no pulse entry")
        for entry in tables["pulse"]:
            check_pulse(entry)
        for key in ("f_ref_hz", "sampler_offset_s", "div_delay_s", "pfd_overlap_s", "trim_band"):
            if not math.isfinite(float(tables[key])):
                raise FitError(f"{key} is not finite")
    except (KeyError, TypeError) as error:
        raise FitError(f"tables are missing a field: {error}") from None
    return tables


def write_tables(tables, path):
    check_tables(tables)
    Path(path).write_text(json.dumps(tables, indent=1) + "\n")
    return Path(path)


def fractional_dn_step(tables, ptrim, band=None):
    """Fractional period rise with DN held at ptrim on a band (trim band by default), from the held bit steps."""
    band = tables["trim_band"] if band is None else band
    groups = tables["groups"]
    scale = groups[band // dco.CAPS]["unit_step_s"] / groups[tables["trim_band"] // dco.CAPS]["unit_step_s"]
    rise = scale * sum(step for bit, step in enumerate(tables["dn_step_s"]) if (ptrim >> bit) & 1)
    return rise / period(tables, band, 32)


# Steps of the characterisation

def parallel(jobs):
    """Results of the (function, arguments) jobs, at most PARALLEL at once, in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def held_pulse(tables, n, band, ptrim=START_PTRIM, width=PULSE_WIDTHS[-1]):
    """A pulse entry made from the held steps alone, for the first cold start, which only chooses band and ptrim.

    A pulse of width w holds its step for w, so DN retards the ring by w * step / (period + step) and UP advances it by
    w * (period / (period + step) - 1), with the steps of the bits set in ptrim, the period at integral 32 and no kick
    of the pair. The plant carries the curve on at the same slope, as it does past any measured curve.
    """
    if not 0 < ptrim < 32 or not width > 0:
        raise FitError(f"a held-step pulse entry needs a ptrim of 1 to 31 and a positive width: {ptrim}, {width}")
    ring = period(tables, band, 32)
    steps = {}
    for key in ("dn_step_s", "up_step_s"):
        values = [float(tables[key][bit]) for bit in range(TRIM_BITS) if (ptrim >> bit) & 1]
        if not all(map(math.isfinite, values)):
            raise FitError(f"{key} is not finite")
        steps[key] = sum(values)
    dn, up = steps["dn_step_s"], steps["up_step_s"]
    if not (dn > 0 > up and ring + up > 0):
        raise FitError(f"held steps DN {dn:.3e} s and UP {up:.3e} s do not slow and speed a {ring:.3e} s ring")
    entry = {"n": int(n), "band": int(band), "ptrim": int(ptrim), "width_s": [0.0, float(width)],
             "up_correction_s": [0.0, width * (ring / (ring + up) - 1.0)],
             "dn_correction_s": [0.0, width * dn / (ring + dn)], "pair_advance_s": 0.0, "source": "held steps"}
    check_pulse(entry)
    return entry


def block_fits(vdd, folder, corner):
    """Tables from the group, sampler, divider and trim-band runs, with a first pulse entry from the held steps."""
    setting = loop_setting()
    group_setting = (GROUP_OPTIONS, group_step(corner))
    log(f"corner {corner}: group runs (one deck a group, trapezoidal with ngspice's tolerances, max step "
        f"{group_step(corner) * 1e12:.1f} ps) beside the divider run and then the sampler sweep ({setting[0]}, "
        f"max step {setting[1] * 1e12:.1f} ps)")
    # Start the longest runs first
    found = parallel([(group_run, (vdd, folder, group, group_setting, corner)) for group in reversed(range(dco.GROUPS))]
                     + [(divider_and_sampler, (vdd, folder, setting))])
    group_points = found[:dco.GROUPS][::-1]
    (offset, overlap, zero), (delay, lock_delay) = found[dco.GROUPS]
    log(f"ring edge to dnp {lock_delay * 1e12:.1f} ps (divider {delay * 1e12:.1f} ps): "
        "lock phase " + ", ".join(f"{dco.lock_phase(lock_delay, n, F_REF):.3f} at N = {n}" for n in N_VALUES))
    groups = [dict(drive=group, **group_fit(points)) for group, points in enumerate(group_points)]
    band = nearest_band(groups, 1 / TARGET_HZ)
    guess = period({"groups": groups}, band, 32)
    log(f"trim band {band} near {1 / guess / 1e9:.3f} GHz: integral line and held steps")

    # Hold each ptrim bit on the trim band
    held = trim_run(vdd, folder, band, guess, setting)
    unit = (held[("unit", 48)] - held[("unit", 16)]) / 32
    if not unit > 0:
        raise FitError(f"band {band}: integral code 48 is not slower than 16")
    groups[band // dco.CAPS]["unit_step_s"] = unit
    idle = [held[("idle", 0)]] * TRIM_BITS
    dn = held_steps(idle, [held[("dn", bit)] for bit in range(TRIM_BITS)])
    up = held_steps(idle, [held[("up", bit)] for bit in range(TRIM_BITS)])
    log(f"band {band}: unit {unit * 1e15:.1f} fs, held DN steps " + ", ".join(f"{v * 1e12:.2f}" for v in dn)
        + " ps, UP steps " + ", ".join(f"{v * 1e12:.2f}" for v in up) + " ps")
    # Keep the group points apart: a band's own line takes only points measured at the loop setting
    group_table = [[group * dco.CAPS + cap, integral, value] for group, found_points in enumerate(group_points)
                   for cap, integral, value in found_points]
    points = [[band, 16, held[("unit", 16)]], [band, 48, held[("unit", 48)]]]
    tables = {"source": f"transistors: model-bench fits at {corner}", "corner": corner, "f_ref_hz": F_REF,
              "groups": groups, "group_points": group_table, "points": points, "trim_band": band,
              "dn_step_s": dn.tolist(), "up_step_s": up.tolist(), "sampler_offset_s": offset,
              "div_delay_s": delay, "pfd_overlap_s": overlap, "pfd_zero_s": zero, "lock_delay_s": lock_delay}
    tables["pulse"] = [held_pulse(tables, round(1 / (guess * F_REF)), band)]
    return tables


def cold_start(tables_path, n_values, folder):
    """Cold start of the logic against the plant at each N."""
    from coctick import coldstart

    try:
        result = coldstart.run(str(tables_path), list(n_values), str(folder), seed=1)
    except RuntimeError as error:
        raise FitError(f"cold start failed: {error}") from None
    found = {int(n): entry for n, entry in result.items()}
    missing = [n for n in n_values if n not in found]
    if missing:
        raise FitError(f"cold start gave no result for N = {missing}")
    for n in n_values:
        entry = found[n]
        for key in ("locked", "lock_us", "band", "ptrim", "integral", "cycles"):
            if key not in entry:
                raise FitError(f"cold start at N = {n} gave no {key}")
        lock = "no lock" if entry["lock_us"] is None else f"{entry['lock_us']:.3f} us"
        log(f"cold start N = {n}: locked {entry['locked']}, {lock}, band {entry['band']}, "
            f"ptrim {entry['ptrim']}, integral {entry['integral']:.2f}, cycles {entry['cycles']}")
    return found


def characterise(vdd, folder, corner, n_values=N_VALUES, pulse_n=PULSE_N):
    """(tables, cold-start result) at one corner: block fits, cold start, then the pulse responses at the trimmed codes.

    The first cold start runs on a pulse entry made from the held steps, since it only chooses each N's band and
    ptrim (on the CI run of 41347a3's tables it chose the same band and ptrim at every N and corner as a measured
    entry did), and every pulse entry of the final tables is measured at the codes it chose.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setting = loop_setting()
    tables = block_fits(vdd, folder, corner)
    start_path = write_tables(tables, folder / "tables_start.json")
    log(f"cold start at N = {list(n_values)} on {start_path.name}, with pulses from the held steps")
    started = cold_start(start_path, n_values, folder / "coldstart_start")

    # Measure the pulse response and the band's own line at each chosen N
    jobs = []
    for n in pulse_n:
        entry = started[n]
        jobs.append((pulse_entry, (vdd, folder, f"fit_pulse_n{n}", n, int(entry["band"]), float(entry["integral"]),
                                   int(entry["ptrim"]), tables["pfd_overlap_s"], 1 / (n * F_REF),
                                   tables["lock_delay_s"])))
    bands = sorted({int(started[n]["band"]) for n in pulse_n} - {tables["trim_band"]})
    jobs += [(band_run, (vdd, folder, band, period(tables, band, 32), setting)) for band in bands]
    log(f"pulse responses at N = {list(pulse_n)}, integral lines on bands {bands}")
    found = parallel(jobs)
    tables["pulse"] = found[:len(pulse_n)]
    for points in found[len(pulse_n):]:
        tables["points"] += points
    path = write_tables(tables, folder / "tables.json")
    log(f"cold start again on {path.name} with the measured pulse responses")
    result = cold_start(path, n_values, folder / "coldstart")
    for n in n_values:
        if (result[n]["band"], result[n]["ptrim"]) != (started[n]["band"], started[n]["ptrim"]):
            log(f"N = {n}: band and ptrim moved from {started[n]['band']}, {started[n]['ptrim']} to "
                f"{result[n]['band']}, {result[n]['ptrim']} with the measured pulses")
    return tables, result


# Drift

# Run the drift decks three at a time, the longest first
DRIFT_PARALLEL = 3
DRIFT_KEYS = ("band", "integral", "unit_step_s", "supply_v", "supply_period_s", "temp_c", "temp_period_s")


def drift_deck(vdd, folder, name, band, supply, temp, codes, guess_period, setting):
    """Ring periods in s on a band at integral 32 and then at each of codes, from one free-running deck at a supply
    in V and a temperature in C, run again once at half the max step if ngspice's time step collapses.

    vdd is the corner's supply; a deck at another supply feeds the ring from its own source.
    """
    options, max_step = setting
    plan = [dco.levels(band, dco.DRIFT_INTEGRAL)] + [dco.levels(band, code) for code in codes]
    segments = settled_segments(plan, [guess_period] * len(plan), [UNIT_PERIODS] * len(plan), SWITCH_PERIODS)

    def attempt(step):
        found = dco.ring_run(supply, folder, name, segments, step, temp, own_supply=supply != vdd, start=0.0,
                             extra=[options])
        return [1 / frequency for frequency, _ in found]

    return halved_on_collapse(attempt, max_step, name)


def drift_object(band, unit, vdd, temp, periods):
    """A tables "drift" object from the periods at integral 32 in the order of dco.drift_conditions(vdd, temp)."""
    supplies, supply_periods, temps, temp_periods = dco.drift_lines(vdd, temp, periods)
    drift = {"band": int(band), "integral": dco.DRIFT_INTEGRAL, "unit_step_s": float(unit), "supply_v": supplies,
             "supply_period_s": supply_periods, "temp_c": temps, "temp_period_s": temp_periods}
    return check_drift(drift)


def check_drift(drift):
    """Fail unless a drift object holds exactly its keys: a band, integral 32, a positive unit, three ascending
    supplies and two or three ascending temperatures from the range's cold end to its hot end, each with a finite,
    positive period, and the middle supply's period among the temperatures' periods."""
    if not isinstance(drift, dict) or set(drift) != set(DRIFT_KEYS):
        keys = sorted(drift) if isinstance(drift, dict) else type(drift).__name__
        raise FitError(f"a drift object needs the keys {list(DRIFT_KEYS)}, not {keys}")
    try:
        band, integral = drift["band"], drift["integral"]
        if not (isinstance(band, int) and 0 <= band < dco.GROUPS * dco.CAPS) or integral != dco.DRIFT_INTEGRAL:
            raise FitError(f"drift: band {band} must lie in 0 to 255 and integral {integral} be {dco.DRIFT_INTEGRAL}")
        unit = float(drift["unit_step_s"])
        lines = [np.asarray(drift[key], dtype=float) for key in DRIFT_KEYS[3:]]
    except (TypeError, ValueError) as error:
        raise FitError(f"drift: {error}") from None
    supplies, supply_periods, temps, temp_periods = lines
    if not (math.isfinite(unit) and unit > 0):
        raise FitError(f"drift: the unit step must be positive, not {unit}")
    if supplies.shape != (3,) or supply_periods.shape != (3,) or not np.all(np.diff(supplies) > 0):
        raise FitError("drift: three ascending supplies with a period each are needed")
    if temps.ndim != 1 or temps.size not in (2, 3) or temp_periods.shape != temps.shape or \
            not np.all(np.diff(temps) > 0) or (temps[0], temps[-1]) != dco.TEMPERATURE_ENDS:
        raise FitError(f"drift: ascending temperatures from {dco.TEMPERATURE_ENDS[0]:g} to "
                       f"{dco.TEMPERATURE_ENDS[1]:g} C with a period each are needed")
    for values in (supplies, supply_periods, temp_periods):
        if not (np.all(np.isfinite(values)) and np.all(values > 0)):
            raise FitError("drift: supplies and periods must be finite and positive")
    if supply_periods[1] not in temp_periods:
        raise FitError("drift: the corner's own period is missing from the temperature line")
    return drift


def drift_fit(vdd, folder, corner, band):
    """A tables "drift" object: ring periods on a band at integral 32 at 5 % below, at and 5 % above the corner's
    supply vdd, and at the corner's supply over the temperature range, with the band's integral unit.

    Runs at the loop setting, at most three at once: the corner's own point, which also times integral codes 16
    and 48 for the unit and lies on both lines, the two other supplies at the corner's temperature, and each end
    of the temperature range that the corner is not at. The temperature comes from SIGNOFF_TEMP, which signoff
    sets with the corner.
    """
    settings = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if settings[1] is None:
        raise FitError("SIGNOFF_TEMP is not set; run the drift fit through signoff")
    if settings[0] not in (None, corner):
        raise FitError(f"the drift fit at {corner} runs under signoff's corner {settings[0]}")
    try:
        temp = float(settings[1])
    except ValueError:
        raise FitError(f"SIGNOFF_TEMP is {settings[1]!r}, not a number") from None
    conditions = dco.drift_conditions(vdd, temp)
    guess = group_guess(corner, band // dco.CAPS, band % dco.CAPS)
    log(f"corner {corner}: drift decks on band {band} at integral {dco.DRIFT_INTEGRAL}, " + ", ".join(
        f"{supply:g} V {degrees:g} C" for supply, degrees in conditions) + f", {DRIFT_PARALLEL} at once")
    began = time.monotonic()
    setting = loop_setting()
    jobs = []
    for index, (supply, degrees) in enumerate(conditions):
        codes = (16, 48) if index == 0 else ()
        name = f"fit_drift_{supply * 1e3:.0f}mv_{degrees:g}c"
        # Lengthen the windows as the supply falls, so each holds as many periods
        jobs.append((drift_deck, (vdd, folder, name, band, supply, degrees, codes, guess * max(1.0, vdd / supply),
                                  setting)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=DRIFT_PARALLEL) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        found = [future.result() for future in futures]
    unit = dco.integral_unit((16, 48), found[0][1:])
    drift = drift_object(band, unit, vdd, temp, [periods[0] for periods in found])
    log(f"drift on band {band}: unit {unit * 1e15:.2f} fs; periods " + ", ".join(
        f"{period * 1e12:.3f}" for period in drift["supply_period_s"]) + " ps at " + ", ".join(
        f"{supply:g}" for supply in drift["supply_v"]) + " V; " + ", ".join(
        f"{period * 1e12:.3f}" for period in drift["temp_period_s"]) + " ps at " + ", ".join(
        f"{degrees:g}" for degrees in drift["temp_c"]) + f" C; {len(jobs)} decks in {time.monotonic() - began:.0f} s")
    return drift
