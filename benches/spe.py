"""Static phase error bench under mismatch"""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import clock_load, fits, measure, ngspice, spe  # noqa: E402

# Cycle of the sweep: the sampler retimes early on the falling edge half a cycle in, and early is read late in it
PERIOD = 0.5e-9
START = 0.3e-9
EDGE = 20e-12
READ_AT = 0.9
# A mismatch-free copy alone first finds the flip to within a picosecond
NOMINAL_SKEWS = np.arange(-12.5e-12, 12.6e-12, 5e-12)
NOMINAL_POINTS = (4,)
NOMINAL_RESOLUTION = 1e-12
# Then every copy starts around that flip, with points a pass inside each copy's flip bracket
FIRST_SKEWS = np.array([-4.5e-12, -1.5e-12, 1.5e-12, 4.5e-12])
PASS_POINTS = (4, 3)
MAX_PASSES = 5
# Step beyond the sweep when a seed's flip lies outside it
REACH = 3e-12
RESOLUTION = 0.65e-12
# Half width of the span whose points give the balance line
BALANCE_SPAN = 6e-12
# Decks of one pass, side by side, each with its own mismatch-free copy
DECKS = 2
OPTIONS = ".options method=trap abstol=1e-13 chgtol=1e-18 klu"
MAX_STEP = 4e-12
CELLS = ("refbuf", "pfd", "bbpd", "div2", "divm")
WAVES = ("ref_clk", "div_clk", "early", "upp", "dnp")
NETS = ("ref_in", "ref_clk", "sd", "div_clk", "up", "dn", "upp", "dnp", "early")
SERIES = ("source", "input", "early", "up", "dn", "reference")
# Divider decks: every seed's div2 and divm side by side on one ring-like source at 5 GHz (N = 20), with the
# ring node's edge rate of the fits (a third of the period)
RING_PERIOD = 1 / fits.TARGET_HZ
RING_START = 0.2e-9
DIVIDER_M = 10
# Each copy starts with its count at 9 and the terminal-count flop clear, so its first divider edge follows the
# second q2 rise, on the third ring edge: against the first edge after a reset release (4.7 ns in) that edge's delay
# lay 0.04 ps early and each seed's change within 0.007 ps (a start at 8 within 0.002 ps at 1.4 times the CPU
# time; tt, three copies, scratch runs)
START_COUNT = 9
DIVIDER_STOP = RING_START + 2 * RING_PERIOD + 0.35e-9
# A copy's divider edge must lie this close to the mismatch-free copy's, so both come from one ring edge
SHIFT_LIMIT = RING_PERIOD / 4
DIVIDER_WAVES = ("div_clk", "sd")
# Gap between the mismatch-free lock point and the PFD's zero that the bench flags
GAP_LIMIT = 1e-12


def log(message):
    """Report a step on stderr."""
    print(f"spe: {message}", file=sys.stderr, flush=True)


def cell_text():
    """The subcircuits of the corner's netlist that the bench copies for each seed."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise ngspice.SimulationError("SIGNOFF_NETLIST is not set to a file; run this bench through signoff")
    found = spe.subcircuits(Path(path).read_text())
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks {missing}")
    # Lift the divider's output stage for the sweep: its two inverters from the terminal-count flop's output sd
    stage = spe.stage_of(found["divm"], "divm", "divout", "sd", "div_clk", ["ob"])
    sweep = {"refbuf": found["refbuf"], "pfd": found["pfd"], "bbpd": found["bbpd"], "divm": stage}
    return sweep, {"div2": found["div2"], "divm": found["divm"]}


def copy_lines(cells, label, seed, without):
    """Subcircuits of one copy, each cell with this seed's offsets unless named in without."""
    lines = []
    for cell, text in cells.items():
        written, _ = spe.mismatched(text, cell, f"{cell}_{label}", None if cell in without else seed)
        lines += written
    return lines


def edges_pwl(skews, vdd, edge=EDGE):
    """PWL points of one rising edge a cycle, cycle k's edge skews[k] after the cycle's start, each ramp edge long."""
    points = ["0 0"]
    for index, skew in enumerate(skews):
        rise = START + index * PERIOD + skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.9e} 0", f"{rise + edge:.9e} {vdd}", f"{fall:.9e} {vdd}", f"{fall + edge:.9e} 0"]
    return " ".join(points)


def deck_body(vdd, cells, copies, skews, without, data, ramp):
    """One sweep deck: a shared reference source and, for each copy, its cells, divider source and loads.

    The divider source drives the divider's own output stage at its input sd with a ramp ramp long.
    """
    count = len(next(iter(skews.values())))
    stop = START + count * PERIOD
    lines = ["vdd vdd 0 {vdd}", "* Controls held for normal use",
             f"v_hi s_hi 0 {vdd}", "r_hi s_hi hi {200*rscale}", "v_lo s_lo 0 0", "r_lo s_lo lo {200*rscale}",
             "cw_hi hi 0 {1f*cscale*wscale}", "cw_lo lo 0 {1f*cscale*wscale}",
             "* Reference source", f"v_ref s_ref 0 pwl({edges_pwl([0.0] * count, vdd)})"]
    for label, seed in copies:
        nets = {net: f"{net}_{label}" for net in NETS}
        lines += [f"* Copy {label}", *copy_lines(cells, label, seed, without),
                  "* Reference and divider edges through source resistances",
                  f"r_ref_{label} s_ref {nets['ref_in']} {{50*rscale}}",
                  f"xrefbuf_{label} vdd 0 {nets['ref_in']} {nets['ref_clk']} refbuf_{label}",
                  f"v_div_{label} s_div_{label} 0 pwl({edges_pwl(skews[label], vdd, ramp)})",
                  f"r_div_{label} s_div_{label} {nets['sd']} {{50*rscale}}",
                  f"xdivout_{label} vdd 0 {nets['sd']} {nets['div_clk']} divm_{label}",
                  "* Detector and sampler",
                  f"xpfd_{label} vdd 0 {nets['ref_clk']} {nets['div_clk']} lo hi hi hi lo {nets['up']} {nets['dn']} "
                  f"{nets['upp']} {nets['dnp']} pfd_{label}",
                  f"xbbpd_{label} vdd 0 {nets['up']} {nets['dn']} {nets['ref_clk']} {nets['early']} bbpd_{label}",
                  *clock_load.lines(nets["ref_clk"], present=("pfd", "sampler")),
                  *clock_load.lines(nets["div_clk"], present=("pfd",)),
                  "* Load upp and dnp with the array's input inverters, early with a logic input",
                  f"Nmp_upp_{label} upb_{label} {nets['upp']} vdd vdd pmos_slvt l=20n nfin=4",
                  f"Nmn_upp_{label} upb_{label} {nets['upp']} 0 0 nmos_slvt l=20n nfin=4",
                  f"Nmp_dnp_{label} dnb_{label} {nets['dnp']} vdd vdd pmos_slvt l=20n nfin=4",
                  f"Nmn_dnp_{label} dnb_{label} {nets['dnp']} 0 0 nmos_slvt l=20n nfin=4",
                  f"Nmp_early_{label} eb_{label} {nets['early']} vdd vdd pmos_rvt l=20n nfin=2",
                  f"Nmn_early_{label} eb_{label} {nets['early']} 0 0 nmos_rvt l=20n nfin=2",
                  f"cw_upb_{label} upb_{label} 0 {{0.15f*cscale*wscale}}",
                  f"cw_dnb_{label} dnb_{label} 0 {{0.15f*cscale*wscale}}",
                  f"cw_eb_{label} eb_{label} 0 {{0.15f*cscale*wscale}}",
                  *[f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for key, net in nets.items()
                    if key not in ("ref_clk", "div_clk")]]
    probes = " ".join(f"v({net}_{label})" for label, _ in copies for net in WAVES)
    lines += [OPTIONS, ".control", "set wr_singlescale", "set numdgt=12",
              # Start from zero volts: the latches have no unique operating point
              f"tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e} uic", f"wrdata {data} {probes}", "quit", ".endc"]
    return "\n".join(lines)


def paired(ref, other, window):
    """For each reference time, the first other time within window of it, else nan."""
    found = np.full(ref.size, np.nan)
    for index, edge in enumerate(ref):
        near = other[(other > edge - window) & (other < edge + window)]
        if near.size:
            found[index] = near[0]
    return found


def read_copy(time_axis, columns, count, vdd, name):
    """(detector-input skews, early decisions, UP widths, DN widths, reference path delays) of one copy, a value a
    cycle. The reference path delay runs from the middle of the source's ramp to ref_clk."""
    half = vdd / 2
    ref = measure.crossings(time_axis, columns["ref_clk"], half)
    div = measure.crossings(time_axis, columns["div_clk"], half)
    if ref.size != count:
        raise ngspice.SimulationError(f"{name}: {ref.size} reference edges, {count} expected")
    reference = ref - (START + np.arange(count) * PERIOD + EDGE / 2)
    if np.any(reference <= 0) or np.any(reference >= PERIOD / 4):
        raise ngspice.SimulationError(f"{name}: a reference edge lies outside a quarter cycle after its source")
    div = paired(ref, div, PERIOD / 4)
    if np.any(np.isnan(div)):
        raise ngspice.SimulationError(f"{name}: a reference edge has no divider edge within a quarter cycle")
    early = np.interp(ref + READ_AT * PERIOD, time_axis, columns["early"])
    if np.any((early > 0.2 * vdd) & (early < 0.8 * vdd)):
        raise ngspice.SimulationError(f"{name}: early is between levels when read")
    widths = []
    for net in ("upp", "dnp"):
        found = measure.pulses(time_axis, columns[net], half)
        if found.size == 0:
            raise ngspice.SimulationError(f"{name}: {net} never pulsed")
        rise = paired(ref, found[:, 0], PERIOD / 4)
        if np.any(np.isnan(rise)):
            raise ngspice.SimulationError(f"{name}: {net} has no pulse in a cycle")
        widths.append(np.interp(rise, found[:, 0], found[:, 1]) - rise)
    return div - ref, (early > half).astype(int), widths[0], widths[1], reference


def run_deck(vdd, folder, cells, copies, skews, without, name, ramp):
    """{label: per-cycle results} of one sweep deck."""
    body = deck_body(vdd, cells, copies, skews, without, f"{name}.txt", ramp)
    ngspice.simulate(body, folder, name)
    table = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=1 + len(copies) * len(WAVES))
    results = {}
    for index, (label, _) in enumerate(copies):
        columns = {net: table[:, 1 + index * len(WAVES) + offset] for offset, net in enumerate(WAVES)}
        results[label] = read_copy(table[:, 0], columns, len(skews[label]), vdd, f"{name} {label}")
    return results


def count_conditions(label, vdd):
    """Initial voltages that start one divider copy at START_COUNT with the terminal-count flop clear and q2 low.

    Each count bit's slave holds the count and its master the same, since the master follows the next state
    once q2 is low; the clock buffer, the resets' buffers and the output stage start at their levels.
    """
    node = f"x2_{label}"
    conditions = []
    for bit in range(4):
        high = (START_COUNT >> bit) & 1
        count, complement = vdd * high, vdd * (1 - high)
        conditions += [f"v({node}.s{bit})={count:g}", f"v({node}.z{bit})={complement:g}",
                       f"v({node}.mx{bit})={count:g}", f"v({node}.my{bit})={complement:g}"]
    conditions += [f"v({node}.{net})={vdd:g}" for net in ("zd", "myd", "ob", "ckb", "rstb")]
    return conditions + [f"v(x1_{label}.rstb)={vdd:g}"]


def divider_body(vdd, cells, copies, without, data):
    """One divider deck: for each copy its div2 and divm on the shared ring-like source, div_clk loaded as in
    the chip."""
    edge = fits.RING_EDGE * RING_PERIOD
    bits = [(DIVIDER_M >> k) & 1 for k in (3, 2, 1, 0)]
    lines = ["vdd vdd 0 {vdd}", "* Ring-like clock, code and reset held for a count",
             f"v_ring s_ring 0 pulse(0 {vdd} {RING_START:.4e} {edge:.4e} {edge:.4e} {RING_PERIOD / 2 - edge:.6e} "
             f"{RING_PERIOD:.6e})",
             *[f"v_m{k} m{k} 0 {vdd * bit}" for k, bit in zip((3, 2, 1, 0), bits)],
             "v_lo s_lo 0 0"]
    conditions = []
    for label, seed in copies:
        lines += [f"* Copy {label}", *copy_lines(cells, label, seed, without),
                  f"r_ring_{label} s_ring ring_{label} {{200*rscale}}",
                  f"r_rst_{label} s_lo rst_{label} {{200*rscale}}",
                  f"x1_{label} vdd 0 ring_{label} rst_{label} q2_{label} div2_{label}",
                  f"x2_{label} vdd 0 q2_{label} m3 m2 m1 m0 rst_{label} div_clk_{label} divm_{label}",
                  *[f"cw_{net}_{label} {net}_{label} 0 {{1f*cscale*wscale}}" for net in ("ring", "q2", "rst")],
                  *clock_load.lines(f"div_clk_{label}")]
        conditions += count_conditions(label, vdd)
    probes = " ".join(f"v(div_clk_{label}) v(x2_{label}.sd)" for label, _ in copies)
    lines += [".ic " + " ".join(conditions), OPTIONS, ".control", "set wr_singlescale", "set numdgt=12",
              # Start from zero volts but for the count's own nodes
              f"tran 0.5p {DIVIDER_STOP:.6e} 0 {MAX_STEP:.3e} uic", f"wrdata {data} v(s_ring) {probes}", "quit",
              ".endc"]
    return "\n".join(lines)


def run_divider(vdd, folder, cells, copies, without, name):
    """{label: (divider edge time, sd's 20 to 80 % rise time)} of one divider deck."""
    ngspice.simulate(divider_body(vdd, cells, copies, without, f"{name}.txt"), folder, name)
    table = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=1 + len(copies) * len(DIVIDER_WAVES) + 1)
    time_axis = table[:, 0]
    found = {}
    for index, (label, _) in enumerate(copies):
        div, sd = table[:, 2 + index * 2], table[:, 3 + index * 2]
        edges = measure.crossings(time_axis, div, vdd / 2)
        edges = edges[edges > RING_START]
        if edges.size != 1:
            raise ngspice.SimulationError(f"{name} {label}: {edges.size} divider edges after the first ring edge, "
                                          "one expected")
        found[label] = (float(edges[0]), spe.rise_time(time_axis, sd, 0.2 * vdd, 0.8 * vdd, edges[0] - RING_PERIOD))
    return found


def divider_paths(vdd, folder, cells, decks, without):
    """({label: divider path delay less its deck's mismatch-free copy's}, nominal delay from the latest ring edge,
    nominal sd rise time), from decks side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = [pool.submit(run_divider, vdd, folder, cells, deck, without, f"spe_divider_deck{index}")
                for index, deck in enumerate(decks)]
        results = [job.result() for job in jobs]
    shifts, delays, rises = {}, [], []
    for deck, found in zip(decks, results):
        nominal = deck[0][0]
        shifts.update(spe.path_shifts({label: edge for label, (edge, _) in found.items()}, nominal, SHIFT_LIMIT))
        edge, rise = found[nominal]
        # Take the delay from the latest ring edge: the source's own crossing of half the supply
        ring = RING_START + 0.5 * fits.RING_EDGE * RING_PERIOD
        delays.append((edge - ring) % RING_PERIOD)
        rises.append(rise)
    if np.ptp(delays) > 0.05e-12:
        raise ngspice.SimulationError(f"the mismatch-free divider copies differ by {np.ptp(delays) * 1e12:.3f} ps")
    return shifts, float(np.mean(delays)), float(np.mean(rises))


def split(seeds):
    """Copies of each deck: a mismatch-free copy, then its share of the seeds."""
    names = list(seeds)
    return [[(f"nominal{part}", None), *[(name, seeds[name]) for name in names[part::DECKS]]] for part in range(DECKS)]


def sweep(vdd, folder, cells, decks, without, first, schedule, resolution, tag, ramp):
    """Sweep every copy until its flip bracket is resolution wide; {label: {series: values a cycle}}.

    Skews are those of the sources, divider minus reference.
    """
    points = {label: {series: [] for series in SERIES} for deck in decks for label, _ in deck}
    skews = {label: list(first) for label in points}
    for number in range(MAX_PASSES):
        cycles = len(next(iter(skews.values())))
        log(f"{tag} pass {number}: {cycles} cycles a copy, {len(points)} copies in {len(decks)} decks")
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
            jobs = [pool.submit(run_deck, vdd, folder, cells, deck, {label: skews[label] for label, _ in deck},
                                without, f"spe_{tag}{number}_deck{index}", ramp)
                    for index, deck in enumerate(decks)]
            found = {}
            for job in jobs:
                found.update(job.result())
        for label, results in found.items():
            for series, values in zip(SERIES, (skews[label], *results)):
                points[label][series] += list(values)
        brackets = {label: spe.flip_bracket(entry["source"], entry["early"]) for label, entry in points.items()}
        widest = max(above - below for below, above in brackets.values())
        log(f"{tag} pass {number}: widest flip bracket {widest * 1e12:.3f} ps")
        if widest <= resolution:
            return points
        count = schedule[min(number, len(schedule) - 1)]
        skews = {label: spe.next_skews(bracket, count, REACH) for label, bracket in brackets.items()}
    raise ngspice.SimulationError(f"a flip bracket is still {widest * 1e12:.3f} ps wide after {MAX_PASSES} passes")


def figures(points, seeds, divider, decks):
    """Figures of the sweep and the divider decks: each copy's lock point, referred to the mismatch-free
    copy's detector inputs, and its parts."""
    owner = {label: deck[0][0] for deck in decks for label, _ in deck}
    flips, balances, references = {}, {}, {}
    for label, entry in points.items():
        source = np.asarray(entry["source"])
        # Refer the source skews to the copy's own detector inputs
        buffer = np.asarray(entry["input"]) - source
        if np.ptp(buffer) > 0.5e-12:
            raise ngspice.SimulationError(f"{label}: the buffer skew moves by {np.ptp(buffer) * 1e12:.2f} ps over "
                                          "the sweep")
        shift = float(np.mean(buffer))
        flips[label] = spe.flip_point(source, entry["early"], RESOLUTION) + shift
        balances[label] = spe.window_balance(source, entry["up"], entry["dn"], BALANCE_SPAN) + shift
        references[label] = float(np.mean(entry["reference"]))
    nominal = [label for label in points if label.startswith("nominal")]
    locks, windows, parts = {}, {}, {}
    for label in points:
        reference = references[label] - references[owner[label]]
        divider_shift = 0.0 if label in nominal else divider[label]
        locks[label], parts[label] = spe.lock_shift(flips[label], reference, divider_shift)
        windows[label], _ = spe.lock_shift(balances[label], reference, divider_shift)
        log(f"{label}: lock point {locks[label] * 1e12:+.3f} ps = flip at its detector inputs "
            f"{parts[label]['flip'] * 1e12:+.3f}, reference path {parts[label]['reference'] * 1e12:+.3f}, divider "
            f"path {parts[label]['divider'] * 1e12:+.3f} ps; windows balance at {windows[label] * 1e12:+.3f} ps")
    names = [name for name in seeds if name in locks]
    offset_3sigma, offset_mean, offset_sigma = spe.spread([locks[name] for name in names])
    window_3sigma, window_mean, window_sigma = spe.spread([windows[name] for name in names])
    found = {"offset_3sigma_ps": offset_3sigma * 1e12, "offset_mean_ps": offset_mean * 1e12,
             "offset_sigma_ps": offset_sigma * 1e12,
             "offset_worst_ps": max(abs(locks[name]) for name in names) * 1e12,
             "window_3sigma_ps": window_3sigma * 1e12, "window_mean_ps": window_mean * 1e12,
             "window_sigma_ps": window_sigma * 1e12, "seeds": len(names)}
    for part in ("flip", "reference", "divider"):
        _, mean, sigma = spe.spread([parts[name][part] for name in names])
        found[f"{part}_part_mean_ps"] = mean * 1e12
        found[f"{part}_part_sigma_ps"] = sigma * 1e12
    nominal_flips = [flips[label] for label in nominal]
    found.update({"nominal_flip_ps": nominal_flips[0] * 1e12, "nominal_balance_ps": balances[nominal[0]] * 1e12,
                  "nominal_repeat_ps": (max(nominal_flips) - min(nominal_flips)) * 1e12,
                  "nominal_buffer_skew_ps": float(np.mean(np.asarray(points[nominal[0]]["input"])
                                                          - np.asarray(points[nominal[0]]["source"]))) * 1e12})
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without", action="append", default=[], choices=CELLS,
                        help="leave this cell without mismatch (to find which cells dominate)")
    parser.add_argument("--seeds", type=int, default=len(spe.SEEDS), help="the first N named seeds only")
    arguments = parser.parse_args()
    began = time.monotonic()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seeds = dict(list(spe.SEEDS.items())[:arguments.seeds])
    log(f"corner {os.environ['SIGNOFF_CORNER']}, vdd {vdd} V, {len(seeds)} seeds, "
        f"without mismatch: {arguments.without or 'none'}")
    cells, divider_cells = cell_text()
    without = set(arguments.without)
    decks = split(seeds)

    # Measure every copy's divider path
    log(f"divider decks: {sum(len(deck) for deck in decks)} copies of div2 and divm in {len(decks)} decks")
    divider, divider_delay, sd_rise = divider_paths(vdd, folder, divider_cells, decks, without)
    ramp = sd_rise / 0.6
    log(f"mismatch-free divider delay {divider_delay * 1e12:.2f} ps from the latest ring edge; sd rises 20 to 80 % "
        f"in {sd_rise * 1e12:.2f} ps, so the divider sources ramp in {ramp * 1e12:.2f} ps")

    # Find the mismatch-free flip coarsely, beside the fits' own sampler sweep, which gives the loop's PFD zero
    def sampler_ramp_run(vdd, folder, setting):
        return fits.sampler_run(vdd, folder, setting, ramp)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        fitted = pool.submit(fits.finer, sampler_ramp_run, vdd, folder, fits.loop_setting())
        nominal = sweep(vdd, folder, cells, [[("nominal", None)]], without, NOMINAL_SKEWS, NOMINAL_POINTS,
                        NOMINAL_RESOLUTION, "nominal", ramp)["nominal"]
        fit_offset, _, pfd_zero = fitted.result()
    centre = 0.5 * sum(spe.flip_bracket(nominal["source"], nominal["early"]))
    log(f"mismatch-free flip near {centre * 1e12:+.2f} ps of source skew")

    # Sweep every seed around it
    points = sweep(vdd, folder, cells, decks, without, centre + FIRST_SKEWS, PASS_POINTS, RESOLUTION, "seeds", ramp)
    found = figures(points, seeds, divider, decks)

    # Set the lock point beside the loop's PFD zero
    gap, flagged = spe.lock_point_gap(found["nominal_flip_ps"] * 1e-12, pfd_zero, GAP_LIMIT)
    found.update({"pfd_zero_ps": pfd_zero * 1e12, "fit_sampler_offset_ps": fit_offset * 1e12,
                  "lock_point_gap_ps": gap * 1e12, "lock_point_gap_flagged": int(flagged),
                  "divider_delay_ps": divider_delay * 1e12, "sd_rise_ps": sd_rise * 1e12})
    log(f"mismatch-free lock point {found['nominal_flip_ps']:+.3f} ps at the detector inputs, the fits' PFD zero "
        f"{pfd_zero * 1e12:+.3f} ps and sampler flip {fit_offset * 1e12:+.3f} ps: gap {gap * 1e12:+.3f} ps"
        + (f", over {GAP_LIMIT * 1e12:.0f} ps" if flagged else ""))
    found.update(ngspice.usage_figures("ngspice"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    log(f"done in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, spe.SpeError, fits.FitError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
