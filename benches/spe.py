"""Static phase error bench under mismatch"""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import measure, ngspice, spe  # noqa: E402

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
CELLS = ("refbuf", "pfd", "bbpd", "divm")
WAVES = ("ref_clk", "div_clk", "early", "upp", "dnp")
NETS = ("ref_in", "ref_clk", "sd", "div_clk", "up", "dn", "upp", "dnp", "early")
SERIES = ("source", "input", "early", "up", "dn")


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
    # The divider's output stage alone: its two inverters from the terminal-count flop's output sd
    stage = spe.stage_of(found["divm"], "divm", "divout", "sd", "div_clk", ["ob"])
    return {"refbuf": found["refbuf"], "pfd": found["pfd"], "bbpd": found["bbpd"], "divm": stage}


def copy_lines(cells, label, seed, without):
    """Subcircuits of one copy, each cell with this seed's offsets unless named in without."""
    lines = []
    for cell, text in cells.items():
        written, _ = spe.mismatched(text, cell, f"{cell}_{label}", None if cell in without else seed)
        lines += written
    return lines


def edges_pwl(skews, vdd):
    """PWL points of one rising edge a cycle, cycle k's edge skews[k] after the cycle's start."""
    points = ["0 0"]
    for index, skew in enumerate(skews):
        rise = START + index * PERIOD + skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.9e} 0", f"{rise + EDGE:.9e} {vdd}", f"{fall:.9e} {vdd}", f"{fall + EDGE:.9e} 0"]
    return " ".join(points)


def deck_body(vdd, cells, copies, skews, without, data):
    """One deck: a shared reference source and, for each copy, its cells, divider source and loads."""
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
                  f"v_div_{label} s_div_{label} 0 pwl({edges_pwl(skews[label], vdd)})",
                  f"r_div_{label} s_div_{label} {nets['sd']} {{50*rscale}}",
                  f"xdivout_{label} vdd 0 {nets['sd']} {nets['div_clk']} divm_{label}",
                  "* Detector and sampler",
                  f"xpfd_{label} vdd 0 {nets['ref_clk']} {nets['div_clk']} lo hi hi hi lo {nets['up']} {nets['dn']} "
                  f"{nets['upp']} {nets['dnp']} pfd_{label}",
                  f"xbbpd_{label} vdd 0 {nets['up']} {nets['dn']} {nets['ref_clk']} {nets['early']} bbpd_{label}",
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
                  *[f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in nets.values()]]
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
    """(detector-input skews, early decisions, UP widths, DN widths) of one copy, a value a cycle."""
    half = vdd / 2
    ref = measure.crossings(time_axis, columns["ref_clk"], half)
    div = measure.crossings(time_axis, columns["div_clk"], half)
    if ref.size != count:
        raise ngspice.SimulationError(f"{name}: {ref.size} reference edges, {count} expected")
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
    return div - ref, (early > half).astype(int), widths[0], widths[1]


def run_deck(vdd, folder, cells, copies, skews, without, name):
    """{label: per-cycle results} of one deck."""
    body = deck_body(vdd, cells, copies, skews, without, f"{name}.txt")
    ngspice.simulate(body, folder, name)
    table = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=1 + len(copies) * len(WAVES))
    results = {}
    for index, (label, _) in enumerate(copies):
        columns = {net: table[:, 1 + index * len(WAVES) + offset] for offset, net in enumerate(WAVES)}
        results[label] = read_copy(table[:, 0], columns, len(skews[label]), vdd, f"{name} {label}")
    return results


def split(seeds):
    """Copies of each deck: a mismatch-free copy, then its share of the seeds."""
    names = list(seeds)
    return [[(f"nominal{part}", None), *[(name, seeds[name]) for name in names[part::DECKS]]] for part in range(DECKS)]


def sweep(vdd, folder, cells, decks, without, first, schedule, resolution, tag):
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
                                without, f"spe_{tag}{number}_deck{index}") for index, deck in enumerate(decks)]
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


def figures(points, seeds):
    """Figures of the sweep, skews referred to the detector inputs of the mismatch-free copy."""
    nominal = {label: entry for label, entry in points.items() if label.startswith("nominal")}
    # Buffer skew of the mismatch-free copies: divider path delay minus reference path delay
    buffer = {label: np.asarray(entry["input"]) - np.asarray(entry["source"]) for label, entry in nominal.items()}
    offsets = np.concatenate(list(buffer.values()))
    if np.ptp(offsets) > 0.5e-12:
        raise ngspice.SimulationError(f"the mismatch-free buffer skew moves by {np.ptp(offsets) * 1e12:.2f} ps "
                                      "over the sweep")
    shift = float(np.mean(offsets))
    flips, balances = {}, {}
    for label, entry in points.items():
        source = np.asarray(entry["source"])
        flips[label] = spe.flip_point(source, entry["early"], RESOLUTION) + shift
        balances[label] = spe.window_balance(source, entry["up"], entry["dn"], BALANCE_SPAN) + shift
        log(f"{label}: early flips at {flips[label] * 1e12:+.3f} ps, UP and DN windows balance at "
            f"{balances[label] * 1e12:+.3f} ps")
    names = [name for name in seeds if name in flips]
    offset_3sigma, offset_mean, offset_sigma = spe.spread([flips[name] for name in names])
    window_3sigma, window_mean, window_sigma = spe.spread([balances[name] for name in names])
    nominal_flips = [flips[label] for label in nominal]
    nominal_balances = [balances[label] for label in nominal]
    return {"offset_3sigma_ps": offset_3sigma * 1e12, "offset_mean_ps": offset_mean * 1e12,
            "offset_sigma_ps": offset_sigma * 1e12,
            "offset_worst_ps": max(abs(flips[name]) for name in names) * 1e12,
            "window_3sigma_ps": window_3sigma * 1e12, "window_mean_ps": window_mean * 1e12,
            "window_sigma_ps": window_sigma * 1e12, "seeds": len(names),
            "nominal_flip_ps": nominal_flips[0] * 1e12, "nominal_balance_ps": nominal_balances[0] * 1e12,
            "nominal_repeat_ps": (max(nominal_flips) - min(nominal_flips)) * 1e12,
            "nominal_buffer_skew_ps": shift * 1e12}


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
    cells = cell_text()
    without = set(arguments.without)

    # Find the mismatch-free flip coarsely
    nominal = sweep(vdd, folder, cells, [[("nominal", None)]], without, NOMINAL_SKEWS, NOMINAL_POINTS,
                    NOMINAL_RESOLUTION, "nominal")["nominal"]
    centre = 0.5 * sum(spe.flip_bracket(nominal["source"], nominal["early"]))
    log(f"mismatch-free flip near {centre * 1e12:+.2f} ps of source skew")

    # Sweep every seed around it
    points = sweep(vdd, folder, cells, split(seeds), without, centre + FIRST_SKEWS, PASS_POINTS, RESOLUTION, "seeds")
    found = figures(points, seeds)
    found.update(ngspice.usage_figures("ngspice"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    log(f"done in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, spe.SpeError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
