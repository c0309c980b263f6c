"""Loop noise sources on transistors"""

import concurrent.futures
import math
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from coctick import clock_load, dco, fits, ngspice

BOLTZMANN = 1.380649e-23
RING_NODES = ("n1", "n2", "ring")

# Max step of the ring runs, the head and the kicks alike: against 1 ps it moved the ISF's rms by 0.1 %, its dc
# by 0.008 and the white and flicker coefficients by 0.2 % and 0.4 % (tt, band 98), far inside the jitter row's
# margin, and the kick-free drift stays near 1 fs against kicks of up to 300 fs
RING_STEP = 2e-12
RING_SETTLE = 0.4e-9
# Stored head of the kick-free run: every node over this many periods after the settling time
HEAD_PERIODS = 3.0
GUESS_PERIOD = 200e-12

# Kicks: triangles 2 ps wide, so the charge lands well inside one stage delay
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICK_PHASES = 24
DOUBLED = (2, 10, 18)
EMPTY = (6,)
# Kicks lie at least this many periods apart; the ring's amplitude settles within 0.6 of a period
KICK_GAP = 1.05
KICK_SETTLE = 0.6

# Frozen points through one period, and the .noise grid
BIAS_POINTS = 12
NOISE_GRID = "dec 1 1e4 1e10"
# Fit white plus 1/f over the offsets the loop sees, below any node's own pole
WHITE_BAND = (1e5, 1e8)
FLICKER_AT = 1e6
WHITE_AT = 1e8
CAPACITANCE_AT = 1e8
# ngspice needs a shunt on the DCO's floating plates to find an operating point
NOISE_OPTIONS = ".options rshunt=1e10 noklu"

# Block benches
F_REF = 250e6
# Two cycles clear of the flip for the buffer and detector paths, then a ladder across the sampler's flip: the
# arbiter paths are traced in the two ladder cycles next to the flip, where the sampler decides the loop's lock
# point (with both inputs through reference buffers the flip lay at +0.11, +0.08 and +0.13 ps at tt, ss and ff in
# the spe bench's scratch runs of the fits' sweep with these loads)
FLIP_LADDER = tuple(np.arange(-1e-12, 1.01e-12, 0.25e-12))
SAMPLER_DELTAS = (8e-12, 8e-12, *FLIP_LADDER)
# Max step of the block runs: against 1 ps it moved each block's edge noise by 2.6 % or less (divm; tt)
BLOCK_STEP = 2e-12
DIVIDER_PERIOD = 200e-12
DIVIDER_M = 10
LOOK_BACK = 150e-12

# Edge paths: the nets of each, input first, at one event of its bench. The sampler's paths start at the PFD's
# drivers of up and dn, so the noise of the drivers that feed the arbiter counts in the sampler's.
PATHS = {
    "refbuf": [["ref_in", "xrefbuf.a", "ref_clk"]],
    "pfd": [["ref_clk", "xpfd.rb", "xpfd.rg", "xpfd.uqb", "xpfd.upi", "xpfd.nu", "upp"],
            ["div_clk", "xpfd.db", "xpfd.dg", "xpfd.dqb", "xpfd.dni", "xpfd.nd", "dnp"]],
    "bbpd": [["xpfd.uqb", "up", "xbbpd.o1"], ["xpfd.dqb", "dn", "xbbpd.o2"]],
    "div2": [["ring", "x1.q", "q2"]],
    "divm": [["q2", "x2.ckb", "x2.ck", "x2.zd", "x2.sd", "x2.ob", "div_clk"]],
}


class NoiseError(ValueError):
    """A noise figure cannot be formed from the data given."""


def log(message):
    """Report a step on stderr."""
    print(f"noise: {message}", file=sys.stderr, flush=True)


# Raw files

def read_raw(path):
    """{vector name: real array} of an ngspice binary raw file holding one real plot; v(node) becomes node."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing and line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4:
                raise NoiseError(f"{path}: garbled variable line {line!r}")
            names.append(parts[2])
            continue
        listing = line.startswith("Variables:")
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", "") or count != len(names) or count == 0 or points == 0:
        raise NoiseError(f"{path}: {len(names)} names for {count} real variables over {points} points")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise NoiseError(f"{path} holds {data.size} values, not {count} x {points}")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds values that are not finite")
    found = {}
    for index, name in enumerate(names):
        voltage = re.fullmatch(r"v\((.+)\)", name)
        # Keep the first of repeated names (ngspice lists some noise sources twice)
        found.setdefault(voltage.group(1) if voltage else name, table[:, index].copy())
    return found


# Spectra

def split_spectrum(frequency, psd, band=WHITE_BAND):
    """(white, flicker) of psd = white + flicker/f, fitted in the band by least squares on relative error.

    psd is one-sided, in A**2/Hz or V**2/Hz; flicker is in the same unit times Hz. A spectrum that the
    two terms do not fit within 10 % at every point of the band raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape:
        raise NoiseError("a spectrum needs matching frequency and density arrays")
    if not (np.all(np.isfinite(psd)) and np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise NoiseError("a spectrum must be finite at positive frequencies")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise NoiseError(f"fewer than three points between {band[0]:.3g} and {band[1]:.3g} Hz")
    f, s = frequency[inside], psd[inside]
    if np.any(s <= 0):
        raise NoiseError("a noise density is not positive")
    design = np.column_stack([np.ones_like(f), 1.0 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    model = white + flicker / f
    worst = float(np.max(np.abs(model / s - 1.0)))
    if white <= 0 or flicker < -0.01 * white * band[1] or worst > 0.1:
        raise NoiseError(f"white plus 1/f does not fit the spectrum: white {white:.3g}, flicker {flicker:.3g}, "
                         f"worst misfit {worst:.0%}")
    return float(white), float(max(flicker, 0.0))


def phase_noise_dbc(white_s2_hz, flicker_s2, frequency_hz, offset_hz):
    """L(offset) in dBc/Hz of a timing-jitter PSD S_t = white/f**2 + flicker/f**3 at a carrier frequency.

    L is half the one-sided phase PSD, which is S_t times (2*pi*carrier)**2.
    """
    if not (white_s2_hz >= 0 and flicker_s2 >= 0 and white_s2_hz + flicker_s2 > 0):
        raise NoiseError(f"timing coefficients must be non-negative and not both zero: {white_s2_hz}, {flicker_s2}")
    if not (frequency_hz > 0 and offset_hz > 0):
        raise NoiseError("carrier and offset must be positive")
    timing = white_s2_hz / offset_hz ** 2 + flicker_s2 / offset_hz ** 3
    return float(10.0 * math.log10(0.5 * (2 * math.pi * frequency_hz) ** 2 * timing))


def period_jitter(white_s2_hz, period):
    """rms period jitter in s of the white part: S_t = w/f**2 is a random walk of 2*pi**2*w per second."""
    if not (white_s2_hz >= 0 and period > 0):
        raise NoiseError("period jitter needs a non-negative coefficient and a positive period")
    return math.sqrt(2 * math.pi ** 2 * white_s2_hz * period)


def thermal_period_jitter(capacitance, slew, transitions, temperature_c):
    """rms period jitter in s of a hand estimate: kT/C on each node at each transition, over the slew."""
    if not (capacitance > 0 and slew > 0 and transitions > 0):
        raise NoiseError("the hand estimate needs a positive capacitance, slew and transition count")
    variance = transitions * BOLTZMANN * (temperature_c + 273.15) / capacitance / slew ** 2
    return math.sqrt(variance)


# Impulse sensitivity

def kick_response(trains, period, kicks, settle=KICK_SETTLE):
    """(advance in s, phase in rad) of each kick, from the ring's crossings between kicks.

    trains is a list of (edges, origin): ascending crossings of one node and direction, and one edge of
    that train before the first kick; the first train is the reference (rising ring node), whose
    crossing is phase 0. kicks is an ascending list of (time, charge, node). The phase level after a
    kick is the mean of every crossing from `settle` periods after it to the next kick; the level before
    the first kick comes from the period before it. An advance is positive when the kick moved the
    crossings earlier.
    """
    if not kicks or not trains or not period > 0:
        raise NoiseError("kick response needs kicks, edge trains and a positive period")
    times = np.array([kick[0] for kick in kicks], dtype=float)
    if np.any(np.diff(times) <= 0):
        raise NoiseError("kicks are not in ascending time")
    if np.any(np.diff(times) < (settle + 0.15) * period):
        raise NoiseError("kicks lie closer than the settling time and one crossing")
    intervals = [(times[0] - period, times[0])]
    ends = list(times[1:]) + [times[-1] + (1.0 + settle) * period]
    intervals += [(start + settle * period, end) for start, end in zip(times, ends)]
    try:
        delays = dco.phase_track(trains, period, intervals)
    except dco.DcoError as error:
        raise NoiseError(f"kick response: {error}") from None
    advance = -np.diff(delays)
    origin = trains[0][1]
    phase = 2 * math.pi * np.mod((times - origin - delays[:-1]) / period, 1.0)
    return advance, phase


def isf_from_advance(advance, charge, period, q_max):
    """Gamma = 2*pi * (advance/T) * q_max/charge for each kick."""
    advance = np.asarray(advance, dtype=float)
    charge = np.broadcast_to(np.asarray(charge, dtype=float), advance.shape)
    if not (period > 0 and q_max > 0) or np.any(charge <= 0) or not np.all(np.isfinite(advance)):
        raise NoiseError("the ISF needs finite advances, positive charges, a period and a charge swing")
    return 2 * math.pi * advance / period * q_max / charge


def periodic_interp(phases, values, at):
    """Linear interpolation of a 2*pi-periodic function sampled at phases (any order), at phases `at`."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or values.shape != phases.shape or phases.size < 3:
        raise NoiseError("periodic interpolation needs three samples or more")
    if np.unique(np.round(phases, 9)).size != phases.size:
        raise NoiseError("two samples share one phase")
    return np.interp(np.mod(at, 2 * math.pi), phases, values, period=2 * math.pi)


def timing_coefficients(frequency_hz, q_max, gamma, white, flicker):
    """(white_s2_hz, flicker_s2, {source: (white part, flicker part)}) of S_t = w/f**2 + f/f**3.

    The arguments describe frozen points spread evenly over one period: gamma is {node: ISF at each
    point}, q_max {node: charge swing}, white {source: (node, one-sided white current PSD at each
    point in A**2/Hz)} and flicker {source: (node, K at each point, in A**2, of K/f)}. White noise takes
    the mean of Gamma**2 times its density (the effective ISF's rms); each flicker source takes the
    squared mean of Gamma times sqrt(K) (the effective ISF's dc). Both are divided by
    q_max**2 (2*pi)**2 (2*pi*f_osc)**2, which turns the phase PSD into timing.
    """
    if not frequency_hz > 0:
        raise NoiseError("the oscillator frequency must be positive")
    scale = (2 * math.pi) ** 2 * (2 * math.pi * frequency_hz) ** 2
    parts = {}
    for kind, table in (("white", white), ("flicker", flicker)):
        for source, (node, values) in table.items():
            if node not in gamma or node not in q_max or not q_max[node] > 0:
                raise NoiseError(f"{source}: no ISF or charge swing for node {node}")
            values = np.asarray(values, dtype=float)
            weight = np.asarray(gamma[node], dtype=float)
            if values.shape != weight.shape or np.any(values < 0) or not np.all(np.isfinite(values)):
                raise NoiseError(f"{source}: {values.size} non-negative values needed at {weight.size} points")
            if kind == "white":
                part = float(np.mean(weight ** 2 * values))
            else:
                part = float(np.mean(weight * np.sqrt(values)) ** 2)
            entry = parts.setdefault(source, [0.0, 0.0])
            entry[0 if kind == "white" else 1] += part / q_max[node] ** 2 / scale
    total_white = sum(entry[0] for entry in parts.values())
    total_flicker = sum(entry[1] for entry in parts.values())
    return total_white, total_flicker, {source: tuple(entry) for source, entry in parts.items()}


def largest_sources(parts, offset_hz, count=6):
    """[(source, share of S_t at offset)] of the largest sources, from timing_coefficients' parts."""
    if not parts or not offset_hz > 0:
        raise NoiseError("no sources to rank")
    level = {source: white / offset_hz ** 2 + flicker / offset_hz ** 3 for source, (white, flicker) in parts.items()}
    total = sum(level.values())
    if not total > 0:
        raise NoiseError("the sources add to nothing")
    ranked = sorted(level.items(), key=lambda item: -item[1])[:count]
    return [(source, value / total) for source, value in ranked]


def kick_plan(period, origin, offsets, start, phases=KICK_PHASES, doubled=DOUBLED, empty=EMPTY, gap=KICK_GAP):
    """[(time, charge, node)] of the kicks: `phases` phases of the node's own cycle, nodes taken in turn.

    Phase j/phases goes to node j mod 3, so each node gets every third phase and the three interleave.
    Kicks repeat at twice the charge for the indices in `doubled` and at no charge for those in `empty`.
    Each kick is placed where its node is at its phase, at least `gap` periods after the last kick (or
    after start); the next kick is always the one of the remaining ones that can come soonest, so the
    run stays short. offsets gives each node's rising crossing after the reference crossing `origin`, in s.
    """
    if not period > 0 or len(offsets) != len(RING_NODES):
        raise NoiseError("a kick plan needs a period and an offset for each ring node")
    wanted = [(j, KICK_CHARGE) for j in range(phases)] + [(j, 2 * KICK_CHARGE) for j in doubled]
    wanted += [(j, 0.0) for j in empty]
    plan, last = [], start - gap * period

    def soonest(item):
        j, _ = item
        target = origin + offsets[RING_NODES[j % len(RING_NODES)]] + j / phases * period
        earliest = last + gap * period
        return target + math.ceil((earliest - target) / period) * period

    while wanted:
        # Take the kick that can come first, the single ones ahead of the checks on a tie
        item = min(wanted, key=lambda entry: (round(soonest(entry) / period, 6), entry[1] != KICK_CHARGE))
        wanted.remove(item)
        time = soonest(item)
        plan.append((time, item[1], RING_NODES[item[0] % len(RING_NODES)]))
        last = time
    return plan


def kick_waves(plan, width=KICK_WIDTH):
    """PWL text for each node's kick current: a triangle of base `width` holding each kick's charge."""
    waves = {node: ["0 0"] for node in RING_NODES}
    for time, charge, node in plan:
        peak = 2 * charge / width
        # Centre the triangle on the planned time
        waves[node] += [f"{time - width / 2:.8e} 0", f"{time:.8e} {peak:.6e}", f"{time + width / 2:.8e} 0"]
    return {node: " ".join(points) for node, points in waves.items()}


# Block timing

def trace_path(time, waves, order, end, level, look_back=LOOK_BACK):
    """[(net, crossing time, slew)] along an edge path, traced back from the last net's crossing at `end`.

    waves maps each net to its samples; order lists the nets from input to output. Each net's crossing is
    its last crossing of level (either direction) at or before the crossing found for the next net, and
    within look_back of it; slew is |dV/dt| there in V/s.
    """
    time = np.asarray(time, dtype=float)
    found = []
    limit = end
    for index, net in enumerate(reversed(order)):
        wave = np.asarray(waves[net], dtype=float)
        if wave.shape != time.shape:
            raise NoiseError(f"{net}: samples do not match the time axis")
        edges = np.concatenate([dco.rising_edges(time, wave, level), dco.falling_edges(time, wave, level)])
        strict = index > 0
        earlier = edges[(edges < limit) if strict else (edges <= limit + 1e-15)]
        earlier = earlier[earlier >= limit - look_back]
        if earlier.size == 0:
            raise NoiseError(f"{net} does not cross {level:.3f} V within {look_back * 1e12:.0f} ps before "
                             f"{limit * 1e9:.4f} ns")
        crossing = float(earlier.max())
        slope = np.gradient(wave, time)
        slew = abs(float(np.interp(crossing, time, slope)))
        if not slew > 0:
            raise NoiseError(f"{net} has no slope at its crossing")
        found.append((net, crossing, slew))
        limit = crossing
    return found[::-1]


def edge_jitter(white, flicker, capacitance, slew, window):
    """(per-edge variance in s**2, flicker timing coefficient in s**2) of one node's crossing.

    The node's short-circuit noise current (white A**2/Hz one-sided, flicker K in A**2 of K/f) acts over
    the window from its input's crossing to its own. The noise charge over the window, over the node
    capacitance, is the output noise voltage, and that over the slew is the timing error: white noise
    gives a variance of white*window/2 / (C*slew)**2, and flicker, slow against the window, a timing
    PSD of K*window**2/(C*slew)**2 / f.
    """
    if not (capacitance > 0 and slew > 0 and window > 0) or white < 0 or flicker < 0:
        raise NoiseError(f"edge jitter needs positive capacitance, slew and window: {capacitance}, {slew}, {window}")
    current = capacitance * slew
    return white * window / 2 / current ** 2, flicker * window ** 2 / current ** 2


def block_coefficients(variances, flickers, reference_hz=F_REF):
    """{white_s2_hz, flicker_s2, sigma_edge_s} of independent per-edge noise on a reference-rate edge.

    Each edge carries the sum of the stages' variances, independent from edge to edge, so its timing
    PSD is flat over 0 to reference_hz/2 at white_s2_hz = 2*sigma**2/reference_hz (one-sided).
    """
    variances = np.asarray(variances, dtype=float)
    flickers = np.asarray(flickers, dtype=float)
    if variances.size == 0 or np.any(variances < 0) or np.any(flickers < 0) or not reference_hz > 0:
        raise NoiseError("block noise needs non-negative stage variances and a reference rate")
    variance = float(variances.sum())
    return {"white_s2_hz": 2 * variance / reference_hz, "flicker_s2": float(flickers.sum()),
            "sigma_edge_s": math.sqrt(variance)}


# Decks

def opened_subckt(text, name, opened, nodes):
    """The subckt `name` from netlist text, renamed `opened`, with internal nodes appended to its ports."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*\n.*?^\.ends\b[^\n]*$", re.I | re.M | re.S)
    found = pattern.search(text)
    if not found:
        raise NoiseError(f"subckt {name} is not in the netlist")
    lines = found.group(0).splitlines()
    first = lines[0].split()
    if any(node in first for node in nodes):
        raise NoiseError(f"{name}: a node to open is a port already")
    body = "\n".join(lines[1:])
    for node in nodes:
        if not re.search(rf"\s{re.escape(node)}(\s|$)", body, re.M):
            raise NoiseError(f"{name} has no node {node}")
    return "\n".join([" ".join([".subckt", opened, *first[2:], *nodes]), body])


def netlist_text():
    """The cells that signoff handed to this bench."""
    lines = ngspice.header_lines()
    return Path(lines[1].split('"')[1]).read_text(errors="replace")


def ring_lines(vdd, band, integral, ptrim, opened_path):
    """dco.circuit's deck lines with the DCO replaced by its opened copy, so n1 and n2 are top-level nets."""
    lines, swapped = [], 0
    for line in dco.circuit(vdd, dco.levels(band, integral, ptrim)):
        if line.startswith(".include"):
            line, swapped = f".include {opened_path}", swapped + 1
        elif line.startswith("xdco "):
            line, swapped = line[: -len(" dco")] + " n1 n2 dco_open", swapped + 1
        elif line.startswith(".ic"):
            line = line.replace("v(xdco.n1)", "v(n1)").replace("v(xdco.n2)", "v(n2)")
        lines.append(line)
    if swapped != 2:
        raise NoiseError("the DCO deck lines no longer hold one include and one xdco line")
    return lines


def write_opened_dco(folder):
    """Write the DCO level with n1 and n2 as ports; return its path."""
    text = dco.DCO_LEVEL.read_text()
    path = Path(folder) / "dco_open.sp"
    path.write_text(opened_subckt(text, "dco", "dco_open", ["n1", "n2"]) + "\n")
    return path


def node_voltages(raw, at):
    """{node: voltage at time `at`} of every node voltage in a transient raw, internal model nodes left out."""
    time = raw["time"]
    if not time[0] <= at <= time[-1]:
        raise NoiseError(f"{at:.4g} s lies outside the stored run")
    return {name: float(np.interp(at, time, values)) for name, values in raw.items()
            if name != "time" and "#" not in name and "(" not in name}


def frozen_control(held, data, capacitance_nets):
    """Control lines: .noise of each held net's current, written to data_k.raw, then its capacitance."""
    lines = [".control", "set sqrnoise", "set filetype=binary"]
    for index, net in enumerate(held):
        lines += [f"noise v(o_{net}) v_noise {NOISE_GRID} 1", f"write {data}_{index}.raw noise{2 * index + 1}.all"]
    for net in capacitance_nets:
        # Read the capacitance from the held source's admittance
        lines += [f"alter vh_{net} acmag = 1", f"ac lin 1 {CAPACITANCE_AT:g} {CAPACITANCE_AT:g}",
                  f"let c_{net} = -imag(i(vh_{net}))/(2*pi*{CAPACITANCE_AT:g})", f"print c_{net}",
                  f"alter vh_{net} acmag = 0"]
    return lines + ["quit", ".endc"]


def hold_lines(values, read=None):
    """A DC source on each net, the current of those in `read` (all by default) read by a unity
    transresistance, and a noise input source."""
    lines = ["* Held nets and their current readers"]
    for net, value in values.items():
        lines.append(f"vh_{net} {net} 0 dc {value:.6f} ac 0")
        if read is None or net in read:
            lines.append(f"h_{net} o_{net} 0 vh_{net} 1")
    return lines + ["v_noise noise_in 0 dc 0 ac 1", "r_noise noise_in 0 1k"]


def internal_nodes(text, name):
    """Internal nodes of subckt `name` in netlist text, in order of first use."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends\b", re.I | re.M | re.S)
    found = pattern.search(text)
    if not found:
        raise NoiseError(f"subckt {name} is not in the netlist")
    ports = set(re.search(rf"^\.subckt\s+{re.escape(name)}\s([^\n]*)", text, re.I | re.M).group(1).split())
    nodes = []
    for line in found.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "n":
            terminals = words[1:5]
        elif kind in "cr":
            terminals = words[1:3]
        else:
            raise NoiseError(f"{name}: element {words[0]} cannot be opened")
        nodes += [node for node in terminals if node not in ports and node not in nodes and node != "0"]
    return nodes


def held_bench(body, cells, raw, at):
    """(deck lines, {net: held voltage}, opened subckt text) of a block bench frozen at time `at`.

    Every subckt instance is replaced by a copy with its internal nodes as ports, named
    instance_node at the top, and every net but the supply and the sources' own nodes is held at its
    value in the run. Each net's short-circuit current then carries the noise of its own devices alone,
    and no dynamic node sits on its leakage as it would in a plain operating point.
    """
    lines = body.splitlines()
    driven = {"0", "vdd"} | {line.split()[1] for line in lines if re.match(r"^v\w*\s", line, re.I)}
    opened, out, held = {}, [], {}
    for line in lines:
        words = line.split()
        if line.startswith(".options"):
            continue
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words and words[0].lower().startswith("x"):
            instance, subckt = words[0], words[-1]
            if subckt not in opened:
                opened[subckt] = internal_nodes(cells, subckt)
            line = " ".join(words[:-1] + [f"{instance}_{node}" for node in opened[subckt]] + [f"{subckt}_open"])
            for node in opened[subckt]:
                held[f"{instance}_{node}"] = f"{instance}.{node}"
        out.append(line)
        for word in words[1:]:
            if re.fullmatch(r"[a-z_]\w*", word, re.I) and word in raw and word not in driven and word != "time":
                held.setdefault(word, word)
    values = {}
    for net, name in held.items():
        if name not in raw:
            raise NoiseError(f"{name} is not in the run")
        values[net] = float(np.interp(at, raw["time"], raw[name]))
    text = "\n".join(opened_subckt(cells, subckt, f"{subckt}_open", nodes) for subckt, nodes in opened.items())
    return out, values, text + "\n"


def nodeset_line(voltages, leave_out):
    """A .nodeset of every node voltage except the held ones."""
    items = [f"v({node})={value:.6g}" for node, value in voltages.items() if node not in leave_out]
    if not items:
        raise NoiseError("no node voltage to start from")
    return ".nodeset " + " ".join(items)


def frozen_spectra(folder, name, held, data):
    """{net: (frequency, total PSD, {device: (PSD, flicker PSD)})} from a frozen deck's raw files."""
    found = {}
    for index, net in enumerate(held):
        raw = read_raw(Path(folder) / f"{data}_{index}.raw")
        try:
            frequency, total = raw["frequency"], raw["onoise_spectrum"]
        except KeyError:
            raise NoiseError(f"{name}: no output spectrum for {net}") from None
        devices = {}
        for vector, values in raw.items():
            if vector.startswith("onoise_") and vector.endswith("_1overf"):
                device = vector[len("onoise_"):-len("_1overf")]
                if f"onoise_{device}" not in raw:
                    raise NoiseError(f"{name}: flicker of {device} without its total")
                devices[device.removeprefix("n.")] = (raw[f"onoise_{device}"], values)
        found[net] = (frequency, total, devices)
    return found


def capacitances(text, nets, name):
    """{net: capacitance} from the c_<net> lines a frozen deck printed; each must be positive."""
    values = ngspice.measures(text)
    found = {}
    for net in nets:
        value = values.get(f"c_{net}")
        if value is None or not value > 0:
            raise NoiseError(f"{name}: capacitance of {net} is {value}")
        found[net] = value
    return found


def at_frequency(frequency, values, target):
    """A spectrum's value at a grid frequency."""
    index = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6))
    if index.size != 1:
        raise NoiseError(f"{target:g} Hz is not on the noise grid")
    return float(values[index[0]])


# Ring

def ring_noise(vdd, folder, corner, band, integral, ptrim, workers=2):
    """Noise sources of the free-running DCO at one band, integral code and ptrim (array idle).

    Transistor runs (ASAP7 cards carry no noise parameters, so BSIM-CMG's default thermal and flicker
    noise apply). A kick-free run gives the period, the waveform and the node states; one transient
    of small charge kicks gives the ISF (pooled over the three nodes, which carry equal loads but for
    the output's); .noise of the ring frozen at BIAS_POINTS points through the cycle gives each node's
    short-circuit noise current and capacitance. Returns frequency_hz, isf and isf_phase (ISF of each
    node on a grid of phases after the ring node's rising crossing), white_s2_hz and flicker_s2 of
    the timing-jitter PSD S_t = white/f**2 + flicker/f**3 (one-sided, s**2/Hz), sources, the checks
    and wall_s.
    """
    began = clock.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    opened = write_opened_dco(folder)
    lines = ring_lines(vdd, band, integral, ptrim, opened)
    log(f"{corner}: ring at band {band}, integral {integral}, ptrim {ptrim}")

    # Run the kick-free head and store every node once the ring has settled
    stop = RING_SETTLE + HEAD_PERIODS * GUESS_PERIOD
    keep_from = RING_SETTLE
    head_body = "\n".join(lines + [".control", f"tran {RING_STEP:.3g} {stop:.5g} {keep_from:.5g} {RING_STEP:.3g} uic",
                                   "set filetype=binary", "write head.raw", "quit", ".endc"])
    ngspice.simulate(head_body, folder, "noise_head")
    head = read_raw(folder / "head.raw")
    level = vdd / 2
    rising = {net: dco.rising_edges(head["time"], head[net], level) for net in RING_NODES}
    period, drift = head_period(head["time"], [head[net] for net in RING_NODES], level)
    # Take phase 0 at the first stored rising crossing of the ring node, so the kicks can start soon after
    early = rising["ring"][rising["ring"] < head["time"][-1] - 1.05 * period]
    if early.size == 0:
        raise NoiseError(f"the stored head holds no whole period of {period * 1e12:.1f} ps")
    origin = float(early[0])
    offsets = {net: float(np.mod(rising[net][-1] - origin, period)) for net in RING_NODES}
    frequency_hz = 1.0 / period
    log(f"{corner}: period {period * 1e12:.3f} ps ({frequency_hz / 1e9:.4f} GHz), kick-free drift "
        f"{drift * 1e15:.2f} fs rms")

    # Run the kicks and the frozen points side by side
    plan = kick_plan(period, origin, offsets, start=origin + period)
    bias_times = origin + period * np.arange(BIAS_POINTS) / BIAS_POINTS

    def kicked():
        waves = kick_waves(plan)
        extra = [f"ik_{net} 0 {net} pwl({waves[net]})" for net in RING_NODES]
        end = plan[-1][0] + (1.0 + KICK_SETTLE) * period
        body = "\n".join(lines + extra + [".control", f"tran {RING_STEP:.3g} {end:.5g} 0 {RING_STEP:.3g} uic",
                                          "wrdata kicks.txt v(ring) v(n1) v(n2)", "quit", ".endc"])
        log(f"{corner}: {len(plan)} kicks over {end * 1e9:.2f} ns")
        ngspice.simulate(body, folder, "noise_kicks")
        return ngspice.read_wrdata(folder / "kicks.txt", columns=6)

    static = [line for line in lines if not line.startswith((".ic", ".options"))]

    def frozen(index):
        voltages = states[index]
        held = {net: voltages[net] for net in RING_NODES}
        body = static + hold_lines(held) + [NOISE_OPTIONS, nodeset_line(voltages, held)]
        # Read the capacitances at every third point only: they set the ISF's scale, not the noise
        measured = RING_NODES if index % 3 == 0 else ()
        body += frozen_control(RING_NODES, f"frozen{index}", measured)
        name = f"noise_frozen{index}"
        text = ngspice.simulate("\n".join(body), folder, name)
        return held, frozen_spectra(folder, name, RING_NODES, f"frozen{index}"), capacitances(text, measured, name)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        kicked_future = pool.submit(kicked) if workers > 1 else None
        states = dc_states(static, head, bias_times, folder)
        frozen_results = [frozen(index) for index in range(BIAS_POINTS)]
        data = kicked_future.result() if kicked_future else kicked()

    # Measure each kick's advance against the ring's own unkicked edges
    time = data[:, 0]
    trains = []
    for column in (1, 3, 5):
        for edges in (dco.rising_edges(time, data[:, column], level), dco.falling_edges(time, data[:, column], level)):
            before = edges[(edges > origin - 0.5 * period) & (edges < plan[0][0] - 0.1 * period)]
            if before.size == 0:
                raise NoiseError("no crossing before the first kick")
            trains.append((edges, float(before[0])))
    # The first train is the ring node's rising crossings, whose edge at origin is phase 0
    advance, phase = kick_response(trains, period, plan)

    # Form charge swings and the pooled sensitivity
    swing = {net: float(head[net].max() - head[net].min()) for net in RING_NODES}
    mean_c = {net: float(np.mean([result[2][net] for result in frozen_results if result[2]])) for net in RING_NODES}
    q_max = {net: mean_c[net] * swing[net] for net in RING_NODES}
    charges = np.array([kick[1] for kick in plan])
    nodes = [kick[2] for kick in plan]
    single = np.isclose(charges, KICK_CHARGE, rtol=1e-6, atol=0.0)
    own = np.mod([phase[k] - 2 * math.pi * offsets[nodes[k]] / period for k in range(len(plan))], 2 * math.pi)
    # Pool the advance per charge: the three nodes agree on it more closely than on Gamma (tt, one design run)
    sensitivity = np.zeros(len(plan))
    sensitivity[charges > 0] = advance[charges > 0] / charges[charges > 0]
    pooled = (own[single], sensitivity[single])
    checks = kick_checks(plan, advance, own, sensitivity, single, pooled, nodes)

    # Sample the ISF of each node at the frozen points
    grid = 2 * math.pi * np.arange(48) / 48
    bias_phase = 2 * math.pi * np.mod((bias_times - origin) / period, 1.0)
    to_gamma = {net: isf_from_advance(1.0, 1.0, period, q_max[net]) for net in RING_NODES}
    gamma_at, isf = {}, {}
    for net in RING_NODES:
        shift = 2 * math.pi * offsets[net] / period
        gamma_at[net] = periodic_interp(*pooled, bias_phase - shift) * to_gamma[net]
        isf[net] = periodic_interp(*pooled, grid - shift) * to_gamma[net]
    generic = periodic_interp(*pooled, grid) * to_gamma["n1"]

    # Split each frozen spectrum into white and per-device flicker
    white, flicker, node_white, node_flicker, rise = {}, {}, {}, {}, []
    for point, (_, spectra, _) in enumerate(frozen_results):
        for net in RING_NODES:
            frequency, total, devices = spectra[net]
            a, b = split_spectrum(frequency, total)
            node_white.setdefault(net, []).append(a)
            node_flicker.setdefault(net, []).append(b)
            rise.append(at_frequency(frequency, total, 1e10) / a)
            for device, (device_total, device_flicker) in devices.items():
                k = at_frequency(frequency, device_flicker, FLICKER_AT) * FLICKER_AT
                w = max(0.0, at_frequency(frequency, device_total, WHITE_AT) - at_frequency(frequency, device_flicker,
                                                                                           WHITE_AT))
                white.setdefault(f"{device}@{net}", (net, np.zeros(BIAS_POINTS)))[1][point] = w
                flicker.setdefault(f"{device}@{net}", (net, np.zeros(BIAS_POINTS)))[1][point] = k
    white_s2_hz, flicker_s2, parts = timing_coefficients(frequency_hz, q_max, gamma_at, white, flicker)
    node_route = timing_coefficients(frequency_hz, q_max, gamma_at,
                                     {net: (net, node_white[net]) for net in RING_NODES},
                                     {net: (net, node_flicker[net]) for net in RING_NODES})
    merged = {}
    for source, (w, f) in parts.items():
        entry = merged.setdefault(source.split("@")[0], [0.0, 0.0])
        entry[0] += w
        entry[1] += f
    sources = largest_sources({key: tuple(value) for key, value in merged.items()}, 1e6)

    # Check the white part against kT/C on each node over its slew
    slew = float(np.mean([slew_at(head["time"], head[net], level) for net in RING_NODES]))
    hand = thermal_period_jitter(float(np.mean(list(mean_c.values()))), slew, 2 * len(RING_NODES),
                                 temperature(corner))
    if "i(vdd)" not in head:
        raise NoiseError("the kick-free run holds no supply current")
    power = float(-np.mean(head["i(vdd)"]) * vdd)
    found = {
        "frequency_hz": frequency_hz, "period_s": period, "isf_phase": grid, "isf": isf, "isf_generic": generic,
        "isf_rms": float(np.sqrt(np.mean(generic ** 2))), "isf_dc": float(np.mean(generic)),
        "isf_kicks": {net: {"phase": own[[k for k in range(len(plan)) if nodes[k] == net and single[k]]],
                            "gamma": sensitivity[[k for k in range(len(plan)) if nodes[k] == net and single[k]]]
                            * to_gamma[net]} for net in RING_NODES},
        "q_max": q_max, "node_capacitance": mean_c, "swing": swing,
        "white_s2_hz": white_s2_hz, "flicker_s2": flicker_s2,
        "white_s2_hz_node_fit": node_route[0], "flicker_s2_node_fit": node_route[1],
        "sources": sources, "drift_s": drift, **checks,
        "white_rise_at_10ghz": float(np.max(rise)),
        "period_jitter_s": period_jitter(white_s2_hz, period), "period_jitter_hand_s": hand,
        "power_w": power, "corner": corner,
        "l_1mhz_dbc": phase_noise_dbc(white_s2_hz, flicker_s2, frequency_hz, 1e6),
        "l_10mhz_dbc": phase_noise_dbc(white_s2_hz, flicker_s2, frequency_hz, 1e7),
        "wall_s": clock.monotonic() - began,
    }
    log(f"{corner}: ISF rms {found['isf_rms']:.3f}, dc {found['isf_dc']:+.3f}; white {white_s2_hz:.3e} s2/Hz, "
        f"flicker {flicker_s2:.3e} s2; L(1 MHz) {found['l_1mhz_dbc']:.1f}, L(10 MHz) {found['l_10mhz_dbc']:.1f} dBc/Hz "
        f"at {frequency_hz / 1e9:.3f} GHz (estimate, BSIM-CMG default noise)")
    return found


def dc_states(static, head, bias_times, folder, steps=10):
    """[{node: voltage}] of the frozen ring's operating point at each bias time, by one DC sweep.

    A frozen ring started from the transient's node voltages can run Newton into NaN, and each
    analysis then falls back to gmin stepping (about 8 s of CPU a solve). So one deck sweeps the held
    voltages through the bias points in `steps` steps each, every solve starting from the last, and
    each frozen deck then starts from its exact operating point.
    """
    voltages = [node_voltages(head, at) for at in bias_times]
    lines = list(static) + ["* Held nets swept through the bias points", "vsweep sweep 0 dc 0"]
    for net in RING_NODES:
        points = ", ".join(f"{index}, {values[net]:.6f}" for index, values in enumerate(voltages))
        lines.append(f"bh_{net} {net} 0 v = pwl(v(sweep), {points})")
    lines += [NOISE_OPTIONS, nodeset_line(voltages[0], set(RING_NODES)), ".control",
              f"dc vsweep 0 {len(voltages) - 1} {1 / steps:.6g}", "set filetype=binary", "write states.raw", "quit",
              ".endc"]
    ngspice.simulate("\n".join(lines), folder, "noise_states")
    raw = read_raw(Path(folder) / "states.raw")
    scale = raw[next(iter(raw))]
    found = []
    for index, values in enumerate(voltages):
        row = np.flatnonzero(np.isclose(scale, index, atol=1e-6))
        if row.size != 1:
            raise NoiseError(f"the DC sweep holds no point at bias point {index}")
        state = {name: float(vector[row[0]]) for name, vector in raw.items()
                 if "#" not in name and "(" not in name and name not in ("v-sweep", "sweep")}
        for net in RING_NODES:
            if abs(state[net] - values[net]) > 1e-4:
                raise NoiseError(f"the DC sweep put {net} at {state[net]:.4f} V, not {values[net]:.4f} V")
        found.append(state)
    return found


def kick_checks(plan, advance, own, values, single, pooled, nodes):
    """Linearity, numerical floor and node symmetry of the kick run.

    values holds each kick's advance per charge. doubled_ratio is a doubled kick's value over the
    pooled single kicks' at its phase, where that is at least a fifth of the largest; node_asymmetry
    is the worst node's rms difference from the other two nodes' pooled values, over their rms.
    """
    largest = float(np.max(np.abs(advance[single])))
    ratios = []
    for k, (_, charge, _) in enumerate(plan):
        if np.isclose(charge, 2 * KICK_CHARGE, rtol=1e-6, atol=0.0):
            expected = float(periodic_interp(*pooled, own[k]))
            if abs(expected) > 0.2 * np.max(np.abs(pooled[1])):
                ratios.append(values[k] / expected)
    floor = float(np.max(np.abs(advance[[k for k, (_, charge, _) in enumerate(plan) if charge == 0.0]]),
                         initial=0.0))
    if not ratios:
        raise NoiseError("no doubled kick landed where the ISF is large enough to check linearity")
    spread = []
    for net in RING_NODES:
        mine = [k for k in range(len(plan)) if single[k] and nodes[k] == net]
        others = [k for k in range(len(plan)) if single[k] and nodes[k] != net]
        fitted = periodic_interp(own[others], values[others], own[mine])
        spread.append(float(np.sqrt(np.mean((values[mine] - fitted) ** 2))))
    rms = float(np.sqrt(np.mean(values[single] ** 2)))
    return {"doubled_ratio": ratios, "empty_kick_s": floor, "largest_advance_s": largest,
            "smallest_advance_s": float(np.min(np.abs(advance[single]))),
            "node_asymmetry": float(max(spread) / rms)}


def head_period(time, waves, level):
    """(period, rms residual of the crossings from a straight line) of a kick-free ring over the stored head."""
    residuals, periods = [], []
    for wave in waves:
        for edges in (dco.rising_edges(time, wave, level), dco.falling_edges(time, wave, level)):
            if edges.size < 3:
                raise NoiseError("the stored head holds fewer than three crossings of a node")
            fit = np.polyfit(np.arange(edges.size), edges, 1)
            periods.append(fit[0])
            residuals.append(edges - np.polyval(fit, np.arange(edges.size)))
    return float(np.mean(periods)), float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def slew_at(time, wave, level):
    """Mean |dV/dt| of a wave at its crossings of level."""
    slope = np.gradient(wave, time)
    edges = np.concatenate([dco.rising_edges(time, wave, level), dco.falling_edges(time, wave, level)])
    if edges.size == 0:
        raise NoiseError("no crossing to take a slew at")
    return float(np.mean(np.abs(np.interp(edges, time, slope))))


def temperature(corner):
    """Temperature of the run from the signoff environment."""
    settings = dco.environment()
    if settings["corner"] != corner:
        log(f"corner {corner} differs from the environment's {settings['corner']}; using {settings['temp']} C")
    return settings["temp"]


# Blocks

def sampler_bench(vdd):
    """refbuf, pfd and bbpd in the model's sampler fit deck, writing every node.

    The divider edge comes through a copy of the reference buffer in place of the divider's output stage, so
    both inputs carry like delays and the flip lies inside the ladder at every corner (through the divider's
    stage it lay 1 to 13 ps of source skew off zero at ff, tt and ss in the spe bench's scratch runs).
    """
    body = fits.sampler_body(vdd, np.array(SAMPLER_DELTAS), BLOCK_STEP, "unused.txt",
                             ["xdivbuf vdd 0 div_in div_clk refbuf"])
    if "wrdata unused.txt" not in body:
        raise NoiseError("the sampler deck no longer writes its data as expected")
    return re.sub(r"^wrdata unused\.txt.*$", "set filetype=binary\nwrite blocks.raw", body, flags=re.M)


def divider_bench(vdd):
    """div2 and divm from reset on a 5 GHz clock with real edges, writing every node."""
    bits = [(DIVIDER_M >> k) & 1 for k in (3, 2, 1, 0)]
    stop = 0.6e-9 + (2 * DIVIDER_M + 3) * DIVIDER_PERIOD
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"v_ring s_ring 0 pulse(0 {vdd} 0.2n 15p 15p {DIVIDER_PERIOD / 2 - 15e-12:.6e} {DIVIDER_PERIOD:.6e})",
        "r_ring s_ring ring {200*rscale}",
        f"v_rst s_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)", "r_rst s_rst rst {200*rscale}",
        *[f"v_m{k} m{k} 0 {vdd * bit}" for k, bit in zip((3, 2, 1, 0), bits)],
        "x1 vdd 0 ring rst q2 div2", "x2 vdd 0 q2 m3 m2 m1 m0 rst div_clk divm",
        *fits.wire_lines(["ring", "q2", "rst"]),
        *clock_load.lines("div_clk"),
        ".options method=trap klu", ".control", f"tran 0.5p {stop:.6e} 0 {BLOCK_STEP:.3e} uic",
        "set filetype=binary", "write blocks.raw", "quit", ".endc"])


def source_values(body, raw, at):
    """Deck body with every PWL or pulse source replaced by its DC value at time `at` (from its node)."""
    def replace(match):
        name, node = match.group(1), match.group(2)
        if node not in raw:
            raise NoiseError(f"source {name}: node {node} is not in the run")
        return f"{name} {node} 0 dc {float(np.interp(at, raw['time'], raw[node])):.6f}"
    return re.sub(r"^(v_\w+)\s+(\w+)\s+0\s+(?:pwl|pulse)\(.*\)$", replace, body, flags=re.M)


def block_events(raw, bench, vdd):
    """{block: [(path index, output crossing time)]}: the edge each path is traced back from."""
    time = raw["time"]
    half = vdd / 2
    if bench == "sampler":
        ref = dco.rising_edges(time, raw["ref_clk"], half)
        if ref.size != len(SAMPLER_DELTAS):
            raise NoiseError(f"the sampler run holds {ref.size} reference edges, not {len(SAMPLER_DELTAS)}")
        # Use the second cycle, clear of the flops' first state, for the buffer and the detector
        second = ref[1]
        upp = dco.rising_edges(time, raw["upp"], half)
        dnp = dco.rising_edges(time, raw["dnp"], half)
        races = arbiter_races(raw, vdd)
        return {"refbuf": [(0, second)], "pfd": [(0, first_after(upp, second)), (1, first_after(dnp, second))],
                "bbpd": [(index, races[index][0][2]) for index in (0, 1)]}
    out = dco.rising_edges(time, raw["div_clk"], half)
    release = 0.52e-9
    out = out[out > release]
    if out.size == 0:
        raise NoiseError("the divider run holds no div_clk edge after the release")
    return {"div2": [(0, None)], "divm": [(0, float(out[0]))]}


def arbiter_races(raw, vdd):
    """For the sampler's up race (0) and dn race (1): [(skew, delay, output crossing)] of the ladder cycle beside the
    flip that the race's own input wins, then of the next cycle out from the flip.

    skew is the winner's lead at the arbiter's inputs and delay runs from the winner's rise to its arbiter
    node's fall (up to o1, dn to o2).
    """
    time = raw["time"]
    half = vdd / 2
    ref = dco.rising_edges(time, raw["ref_clk"], half)
    if ref.size != len(SAMPLER_DELTAS):
        raise NoiseError(f"the sampler run holds {ref.size} reference edges, not {len(SAMPLER_DELTAS)}")
    # Read early late in each ladder cycle, after the falling-edge retiming, and take the cycles beside the flip
    ladder = ref[len(SAMPLER_DELTAS) - len(FLIP_LADDER):]
    early = np.interp(ladder + 0.9 * fits.SAMPLER_PERIOD, time, raw["early"]) > half
    below, above = flip_cycles(FLIP_LADDER, early.astype(int))
    if below == 0 or above == len(FLIP_LADDER) - 1:
        raise NoiseError("the flip lies in the ladder's end cycles, so one race has no second cycle")
    up, dn = (dco.rising_edges(time, raw[net], half) for net in ("up", "dn"))
    arbiter = {net: dco.falling_edges(time, raw[f"xbbpd.{net}"], half) for net in ("o1", "o2")}
    races = []
    for cycles, winner, loser, node in (((above, above + 1), up, dn, "o1"), ((below, below - 1), dn, up, "o2")):
        found = []
        for cycle in cycles:
            start = ladder[cycle] - 50e-12
            rise = first_after(winner, start)
            fall = first_after(arbiter[node], rise)
            found.append((first_after(loser, start) - rise, fall - rise, fall))
        races.append(found)
    return races


def timing_gain(race):
    """How far the arbiter node's fall moves for each second that the winner's lead moves, between two cycles of
    one race: the factor by which the node's timing noise exceeds the input noise that would move it alike."""
    (skew, delay, _), (other_skew, other_delay, _) = race
    values = (skew, delay, other_skew, other_delay)
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"the race's skews and delays must be finite: {values}")
    if not (skew > 0 and other_skew > skew):
        raise NoiseError(f"the winner's lead must be positive and grow away from the flip: {skew}, {other_skew}")
    if not delay > other_delay:
        raise NoiseError(f"the arbiter does not decide sooner with a larger lead: {delay}, {other_delay}")
    return (delay - other_delay) / (other_skew - skew)


def flip_cycles(deltas, early):
    """(index of the last delta with early low, index of the first with early high) of a ladder that crosses the
    sampler's flip once, early low below it and high above it (divider edge later)."""
    deltas = np.asarray(deltas, dtype=float)
    early = np.asarray(early)
    if deltas.ndim != 1 or deltas.size < 2 or early.shape != deltas.shape or not np.all(np.isfinite(deltas)):
        raise NoiseError("the flip needs matching deltas and decisions, two or more")
    if not np.all(np.isin(early, (0, 1))) or np.any(np.diff(deltas) <= 0):
        raise NoiseError("decisions must be 0 or 1 and the deltas must ascend")
    if early[0] != 0 or early[-1] != 1 or np.count_nonzero(np.diff(early)) != 1:
        raise NoiseError(f"early does not flip once from low to high inside the ladder: {early.tolist()} at "
                         f"{np.round(deltas * 1e12, 3).tolist()} ps")
    above = int(np.flatnonzero(early)[0])
    return above - 1, above


def first_after(edges, start):
    """The first edge after start."""
    later = edges[edges > start]
    if later.size == 0:
        raise NoiseError(f"no edge after {start * 1e9:.4f} ns")
    return float(later[0])


def block_noise(vdd, folder, corner, workers=2):
    """Input-referred timing noise of refbuf, pfd, bbpd, div2 and divm, each {white_s2_hz, flicker_s2}.

    Transistor runs (BSIM-CMG default noise: ASAP7's cards carry none). Each block's edge path is traced
    in a transient with real edges; at each net's crossing the bench is frozen (every net held at its
    value there, see held_bench) and .noise gives the net's short-circuit noise current and .ac its
    capacitance. The noise charge over the window from the previous net's crossing, over the
    capacitance, is the output noise voltage; that over the slew is the net's timing error
    (edge_jitter). S_t(f) = white_s2_hz + flicker_s2/f in s**2/Hz, one-sided, for the edge at the PFD
    input once a reference cycle: the white part is independent from edge to edge, so one edge's rms
    jitter is sqrt(white_s2_hz * 250 MHz / 2) (sigma_edge_s). The pfd entry adds its UP and DN paths.
    The bbpd entry adds the PFD's up and dn drivers and the two arbiter nodes, each in the cycle beside
    the sampler's flip that its own input wins; an arbiter node's timing there is referred to the
    arbiter's inputs by the race's timing gain (timing_gain), as the loop sees the sampler's noise.
    """
    began = clock.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist_text()
    half = vdd / 2
    benches = {"sampler": sampler_bench(vdd), "divider": divider_bench(vdd)}
    owner = {"refbuf": "sampler", "pfd": "sampler", "bbpd": "sampler", "div2": "divider", "divm": "divider"}

    def transient(bench):
        bench_folder = folder / bench
        ngspice.simulate(benches[bench], bench_folder, f"noise_{bench}")
        return read_raw(bench_folder / "blocks.raw")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        raws = dict(zip(benches, pool.map(transient, benches)))

    # Trace every path back from its output edge
    jobs = []
    for block, paths in PATHS.items():
        raw = raws[owner[block]]
        events = dict(block_events(raw, owner[block], vdd))[block]
        for (index, end), nets in zip(events, paths):
            if block == "div2":
                # End at the q2 edge that starts the divm path
                end = divm_start(raws["divider"], vdd)
            missing = [net for net in nets if net not in raw]
            if missing:
                raise NoiseError(f"{block}: the {owner[block]} run holds no {missing}")
            stages = trace_path(raw["time"], {net: raw[net] for net in nets}, nets, end, half)
            # Refer the arbiter node's timing noise to the arbiter's inputs through the race's timing gain
            gain = 1.0
            if block == "bbpd":
                race = arbiter_races(raw, vdd)[index]
                gain = timing_gain(race)
                log(f"{corner}: sampler race {index}: lead {race[0][0] * 1e12:.3f} ps beside the flip, arbiter "
                    f"delay {race[0][1] * 1e12:.2f} ps, timing gain {gain:.2f}")
            for position in range(1, len(stages)):
                jobs.append((block, index, stages, position, gain if position == len(stages) - 1 else 1.0))

    def frozen(job):
        block, index, stages, position, gain = job
        raw = raws[owner[block]]
        net, crossing, slew = stages[position]
        window = crossing - stages[position - 1][1]
        body = source_values(benches[owner[block]], raw, crossing).split(".control")[0].rstrip()
        deck_name = f"noise_{block}{index}_{position}"
        opened_path = folder / f"{deck_name}_open.sp"
        body, held, opened = held_bench(body, cells, raw, crossing)
        opened_path.write_text(opened)
        target = net.replace(".", "_")
        if target not in held:
            raise NoiseError(f"{block}: {net} is not a net of its bench")
        lines = [f".include {opened_path}", *body, *hold_lines(held, [target]), NOISE_OPTIONS]
        lines += frozen_control([target], deck_name, [target])
        text = ngspice.simulate("\n".join(lines), folder, deck_name)
        frequency, total, _ = frozen_spectra(folder, deck_name, [target], deck_name)[target]
        white, flicker = split_spectrum(frequency, total)
        capacitance = capacitances(text, [target], deck_name)[target]
        variance, flicker_part = edge_jitter(white, flicker, capacitance, slew, window)
        return block, {"net": net, "window_s": window, "slew_v_s": slew, "capacitance_f": capacitance,
                       "white_a2_hz": white, "flicker_a2": flicker, "timing_gain": gain,
                       "variance_s2": variance / gain ** 2, "flicker_s2": flicker_part / gain ** 2}

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(frozen, jobs))
    found = {}
    for block in PATHS:
        stages = [stage for owner_block, stage in results if owner_block == block]
        entry = block_coefficients([stage["variance_s2"] for stage in stages],
                                   [stage["flicker_s2"] for stage in stages])
        entry["stages"] = stages
        found[block] = entry
        log(f"{corner}: {block}: {entry['sigma_edge_s'] * 1e15:.2f} fs rms an edge (white), flicker "
            f"{entry['flicker_s2']:.3e} s2 (estimate, BSIM-CMG default noise)")
    log(f"{corner}: block noise took {clock.monotonic() - began:.0f} s")
    return found


def divm_start(raw, vdd):
    """The q2 crossing that starts the divm path to the first div_clk edge after the release."""
    events = block_events(raw, "divider", vdd)["divm"][0][1]
    nets = PATHS["divm"][0]
    stages = trace_path(raw["time"], {net: raw[net] for net in nets}, nets, events, vdd / 2)
    return stages[0][1]
