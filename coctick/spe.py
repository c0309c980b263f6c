"""Static phase error under mismatch"""

import math
import re
import zlib

import numpy as np

from coctick import measure

# Threshold offset of a minimum device (one fin, minimum length)
SIGMA_MINIMUM = 15e-3
MINIMUM_LENGTH = 20e-9
# Named seeds, each a fixed integer
SEEDS = {f"spe{index:02d}": 7100 + index for index in range(1, 33)}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICE = re.compile(r"^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)((?:\s+\w+\s*=\s*\S+)*)\s*$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


class SpeError(ValueError):
    """A mismatch netlist or a static phase figure cannot be formed from the input given."""


# Device mismatch

def parse_length(word):
    """A SPICE length such as 20n as metres."""
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", str(word).strip().lower())
    if not found:
        raise SpeError(f"length {word!r} is not a plain number")
    value = float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise SpeError(f"length {word!r} is not positive")
    return value


def device_sigma(nfin, length):
    """Threshold offset sigma of one device: SIGMA_MINIMUM over the root of its area in minimum devices."""
    if isinstance(nfin, bool) or int(nfin) != nfin or nfin < 1:
        raise SpeError(f"fin count {nfin!r} is not a positive integer")
    if not (isinstance(length, (int, float)) and math.isfinite(length) and length > 0):
        raise SpeError(f"length {length!r} is not positive")
    return SIGMA_MINIMUM / math.sqrt(nfin * length / MINIMUM_LENGTH)


def device_offset(seed, cell, device, nfin, length):
    """Threshold offset of one device under one seed, drawn from its own stream.

    Each device draws from a stream keyed by the seed, the cell and its own name, so removing or
    adding a device leaves every other device's offset as it was.
    """
    key = zlib.crc32(f"{cell}/{device.lower()}".encode())
    return float(np.random.default_rng([int(seed), key]).standard_normal()) * device_sigma(nfin, length)


def subcircuits(text):
    """{name: lines from .subckt to .ends} of a netlist. A name defined twice must be defined alike."""
    found, current = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpeError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1].lower(), [line])
        elif keyword == ".ends":
            if current is None:
                raise SpeError(".ends with no open subcircuit")
            name, lines = current
            lines.append(".ends")
            if name in found and found[name] != lines:
                raise SpeError(f"subcircuit {name} is defined twice, differently")
            found[name] = lines
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise SpeError(f"subcircuit {current[0]} has no .ends")
    return found


def device_fields(line):
    """(name, nodes, model, {parameter: word}) of a transistor line, or None for any other line."""
    if not line.strip().lower().startswith("n"):
        return None
    found = DEVICE.match(line.strip())
    if not found:
        raise SpeError(f"transistor line not understood: {line!r}")
    parameters = {key.lower(): word for key, word in PARAMETER.findall(found.group(7))}
    return found.group(1), found.group(2, 3, 4, 5), found.group(6), parameters


def mismatched(lines, cell, name, seed):
    """A subcircuit's lines renamed to name, with a delvtrand on every transistor; seed None adds none.

    Returns (lines, {device: offset in volts}).
    """
    header = lines[0].split()
    if header[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise SpeError(f"{cell}: not a subcircuit")
    written, offsets = [" ".join([".subckt", name, *header[2:]])], {}
    for line in lines[1:-1]:
        fields = device_fields(line)
        if fields is None:
            written.append(line)
            continue
        device, _, _, parameters = fields
        if "delvtrand" in parameters:
            raise SpeError(f"{cell}.{device} already carries a delvtrand")
        if "nfin" not in parameters or "l" not in parameters:
            raise SpeError(f"{cell}.{device} has no plain nfin and l")
        try:
            nfin = int(parameters["nfin"])
        except ValueError:
            raise SpeError(f"{cell}.{device}: fin count {parameters['nfin']!r} is not a plain integer") from None
        if seed is None:
            written.append(line)
            continue
        offset = device_offset(seed, cell, device, nfin, parse_length(parameters["l"]))
        offsets[device] = offset
        written.append(f"{line} delvtrand={offset:.6e}")
    written.append(f".ends {name}")
    return written, offsets


def stage_of(lines, cell, name, first, last, between):
    """A subcircuit of the devices that drive the nets between and last, with first as its input.

    It lifts a cell's output stage out of the cell, so the stage can be driven alone: every device
    whose drain is one of those nets, and every capacitor on first, between or last.
    """
    nets = {first, last, *between}
    driven = {last, *between}
    body = []
    for line in lines[1:-1]:
        fields = device_fields(line)
        words = line.split()
        if fields is not None and fields[1][0] in driven:
            if fields[1][1] not in nets - {last}:
                raise SpeError(f"{cell}.{fields[0]} drives {fields[1][0]} from {fields[1][1]}, outside the stage")
            body.append(line)
        elif fields is None and words[0].lower().startswith("c") and words[1] in nets:
            body.append(line)
    if {device_fields(line)[1][0] for line in body if device_fields(line)} != driven:
        raise SpeError(f"{cell}: no device drives every net of the stage {sorted(driven)}")
    return [f".subckt {name} vdd vss {first} {last}", *body, f".ends {name}"]


# Flip and balance points

def _skews(skews, *others):
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or skews.size < 2 or not np.all(np.isfinite(skews)):
        raise SpeError("skews must be two or more finite values")
    arrays = [np.asarray(other, dtype=float) for other in others]
    if any(array.shape != skews.shape for array in arrays):
        raise SpeError("every series must hold one value for each skew")
    return skews, arrays


def flip_bracket(skews, early):
    """(below, above): the last skew with early low and the first with early high.

    early must be low below the flip and high above it (divider edge later). A side never seen is
    -inf or +inf, so a sweep that stays on one side still says which way the flip lies.
    """
    skews, (decisions,) = _skews(skews, early)
    if not np.all(np.isin(decisions, (0, 1))):
        raise SpeError("decisions must be 0 or 1")
    order = np.argsort(skews, kind="stable")
    skews, decisions = skews[order], decisions[order].astype(int)
    if np.any(np.diff(decisions) < 0):
        raise SpeError(f"early does not flip once from low to high as the divider edge moves late: "
                       f"{decisions.tolist()} at {np.round(skews * 1e12, 3).tolist()} ps")
    low, high = skews[decisions == 0], skews[decisions == 1]
    return (float(low[-1]) if low.size else -math.inf, float(high[0]) if high.size else math.inf)


def flip_point(skews, early, resolution):
    """Middle of the flip bracket, which must be finite and no wider than resolution."""
    below, above = flip_bracket(skews, early)
    if not (math.isfinite(below) and math.isfinite(above)):
        raise SpeError(f"early never flips within the skews swept ({below}, {above})")
    if above - below > resolution * (1 + 1e-9):
        raise SpeError(f"the flip bracket {(above - below) * 1e12:.3f} ps is wider than {resolution * 1e12:.3f} ps")
    return 0.5 * (below + above)


def next_skews(bracket, count, reach):
    """count skews for the next sweep: inside a finite bracket, else beyond its one known edge by steps of reach."""
    below, above = bracket
    if count < 1 or not (math.isfinite(reach) and reach > 0):
        raise SpeError("a sweep needs one or more points and a positive reach")
    if math.isfinite(below) and math.isfinite(above):
        return list(below + (above - below) * np.arange(1, count + 1) / (count + 1))
    if math.isfinite(below):
        return list(below + reach * np.arange(1, count + 1))
    if math.isfinite(above):
        return list(above - reach * np.arange(count, 0, -1))
    raise SpeError("a bracket needs at least one known edge")


def window_balance(skews, up_widths, dn_widths, span):
    """Skew at which the UP and DN windows are equally wide, from a line through the points near it.

    The UP window widens one for one as the divider edge moves late, so the line's slope must lie
    near one; a swapped pair or a garbled width fails. The balance may lie up to span beyond the
    skews swept.
    """
    skews, (up_widths, dn_widths) = _skews(skews, up_widths, dn_widths)
    if np.any(up_widths <= 0) or np.any(dn_widths <= 0):
        raise SpeError("pulse widths must be positive")
    difference = up_widths - dn_widths
    if np.ptp(skews) <= 0:
        raise SpeError("the skews must differ")

    # Find the balance from every point, then again from the points near it
    guess = None
    for near in (np.ones(skews.size, dtype=bool), None):
        if near is None:
            near = np.abs(skews - guess) <= span
        if np.count_nonzero(near) < 2 or np.ptp(skews[near]) <= 0:
            raise SpeError("fewer than two distinct skews lie near the balance")
        slope, intercept = np.polyfit(skews[near], difference[near], 1)
        if not 0.5 < slope < 2.0:
            raise SpeError(f"width difference slope {slope:.3f} is not near one")
        guess = -intercept / slope
        if not skews.min() - span <= guess <= skews.max() + span:
            raise SpeError(f"the balance at {guess * 1e12:.2f} ps lies too far beyond the skews swept")
    return float(guess)


def spread(values):
    """(|mean| + 3 sigma, mean, sigma) over seeds, sigma with one degree of freedom taken by the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise SpeError("the spread needs three or more finite values")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


# Edge paths and the lock point

def rise_time(time, wave, low, high, after):
    """Time from low to high of the first rising edge of wave that crosses low after `after`."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise SpeError("a rise time needs matching finite samples")
    if not low < high:
        raise SpeError(f"the rise time's low level {low} is not below its high level {high}")
    starts = [edge for edge in measure.crossings(time, wave, low) if edge > after]
    if not starts:
        raise SpeError(f"no rising edge crosses {low:.3f} V after {after * 1e9:.4f} ns")
    ends = [edge for edge in measure.crossings(time, wave, high) if edge > starts[0]]
    if not ends:
        raise SpeError(f"the edge after {starts[0] * 1e9:.4f} ns never reaches {high:.3f} V")
    return float(ends[0] - starts[0])


def path_shifts(edges, nominal, limit):
    """{label: edge time less the mismatch-free copy's} of copies that one shared source clocks.

    Each copy must hold a finite edge within limit of the mismatch-free one, so every copy's edge
    comes from the same source edge.
    """
    if nominal not in edges:
        raise SpeError(f"no mismatch-free copy {nominal!r} among {sorted(edges)}")
    if not (math.isfinite(limit) and limit > 0):
        raise SpeError("the shift limit must be positive")
    reference = float(edges[nominal])
    if not math.isfinite(reference):
        raise SpeError(f"the mismatch-free copy's edge is {reference}")
    shifts = {}
    for label, edge in edges.items():
        shift = float(edge) - reference
        if not math.isfinite(shift) or abs(shift) > limit:
            raise SpeError(f"{label}: its edge lies {shift * 1e12:.2f} ps from the mismatch-free copy's, "
                           f"beyond {limit * 1e12:.1f} ps")
        shifts[label] = shift
    return shifts


def lock_shift(flip, reference_shift, divider_shift):
    """(shift of the ring edge against the reference input in lock, parts) of one copy.

    flip is the skew at the copy's own detector inputs (divider minus reference) at which early flips;
    reference_shift and divider_shift are its reference and divider path delays less the mismatch-free
    copy's. The loop holds the divider edge at flip after the reference edge, so a slower reference path
    moves the ring edge late by its shift and a slower divider path moves it early by its shift. The
    result is referred to the mismatch-free copy's detector inputs.
    """
    values = (flip, reference_shift, divider_shift)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise SpeError(f"lock shift parts must be finite: {values}")
    parts = {"flip": float(flip), "reference": float(reference_shift), "divider": -float(divider_shift)}
    return sum(parts.values()), parts


def lock_point_gap(lock_point, pfd_zero, limit):
    """(lock point less the PFD's zero, whether the gap exceeds limit)."""
    if not (math.isfinite(lock_point) and math.isfinite(pfd_zero) and math.isfinite(limit) and limit > 0):
        raise SpeError(f"the lock point gap needs finite values: {lock_point}, {pfd_zero}, {limit}")
    gap = float(lock_point - pfd_zero)
    return gap, abs(gap) > limit
