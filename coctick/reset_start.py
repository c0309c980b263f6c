"""Reset-value cold starts on a DCO bench point"""

import json
import sys
from pathlib import Path

from coctick import coldstart, dco, fits

N_VALUES = fits.N_VALUES
# The DCO bench holds DN and UP with every ptrim bit on, so each bit takes its weight's share of those steps,
# the proportion that the bench's held-step trim also assumes
FULL_CODE = 31
# The DCO bench measures no sampler, and a compare judges edges hundreds of picoseconds apart, so the cold start
# takes a sampler without offset
SAMPLER_OFFSET = 0.0


class StartError(ValueError):
    """The tables or the cold starts of one point cannot be formed."""


def log(message):
    """Report a step on stderr."""
    print(f"reset start: {message}", file=sys.stderr, flush=True)


def group_points(scan, measured):
    """{group: [(capacitor code, integral code, period in s)]} of every ring point of the scan and the band table.

    scan and measured map the DCO bench's keys to (frequency, power): the scan's group ends ("group", g, c, i),
    its range points ("fmax",) at band 0, integral 8, ("lsb", k) at band k, integral 32 and ("fmin",) at band 255,
    integral 56; and the band table's band ends ("band", code, i). The table's idle points over ptrim are left out.
    """
    places = {("fmax",): (0, 8), ("lsb", 0): (0, 32), ("lsb", 1): (1, 32), ("fmin",): (255, dco.UNITS - 8)}
    points = {group: [] for group in range(dco.GROUPS)}
    for key, (frequency, _) in scan.items():
        if key[0] == "group":
            band, integral = key[1] * dco.CAPS + key[2], key[3]
        elif key in places:
            band, integral = places[key]
        else:
            raise StartError(f"unknown scan point {key}")
        points[band // dco.CAPS].append((band % dco.CAPS, integral, 1 / frequency))
    for key, (frequency, _) in measured.items():
        if key[0] == "band":
            points[key[1] // dco.CAPS].append((key[1] % dco.CAPS, key[2], 1 / frequency))
    return points


def group_fit(points):
    """fits.group_fit of one group's points; a group measured at two capacitor codes alone takes no curve term."""
    caps = {cap for cap, _, _ in points}
    try:
        return fits.group_fit(points, curve=len(caps) >= 3)
    except fits.FitError as error:
        raise StartError(str(error)) from None


def bench_tables(corner, scan, measured, start):
    """Corner tables in the plant's format from one DCO bench point's own runs.

    start holds the pulse sweep's parts: "band" (the trim band), "held" ({"idle", "dn", "up"} frequencies at
    ptrim 31), "ptrim" (the held-step trim the pulses ran at), "pulses" ({N: dco.at_phase result}),
    "div_delay_s", "lock_delay_s" and "pfd_overlap_s".
    """
    points = group_points(scan, measured)
    groups = []
    for drive in range(dco.GROUPS):
        fit = group_fit(points[drive])
        residual = max(abs(period - fits.period({"groups": [fit] * dco.GROUPS}, cap, integral))
                       for cap, integral, period in points[drive])
        log(f"group {drive}: {len(points[drive])} points, unit {fit['unit_step_s'] * 1e15:.1f} fs, largest "
            f"residual {residual / fit['unit_step_s']:.1f} units")
        groups.append({"drive": drive, **fit})

    # Share the held steps among the bits
    held = start["held"]
    idle = 1 / held["idle"]
    dn_step, up_step = 1 / held["dn"] - idle, 1 / held["up"] - idle
    if not dn_step > 0 > up_step:
        raise StartError(f"held DN {dn_step * 1e12:.2f} ps and UP {up_step * 1e12:.2f} ps do not slow and speed "
                         "the ring")
    weights = [(1 << bit) / FULL_CODE for bit in range(5)]
    pulses = [{"n": int(n), "band": int(start["band"]), "ptrim": int(start["ptrim"]),
               **{key: [float(v) for v in entry[key]] for key in ("width_s", "up_correction_s", "dn_correction_s")},
               "pair_advance_s": float(entry["pair_advance_s"])} for n, entry in sorted(start["pulses"].items())]
    return {"source": f"transistors: DCO bench point at {corner}", "corner": corner, "f_ref_hz": fits.F_REF,
            "groups": groups, "trim_band": int(start["band"]), "dn_step_s": [dn_step * w for w in weights],
            "up_step_s": [up_step * w for w in weights], "sampler_offset_s": SAMPLER_OFFSET,
            "div_delay_s": float(start["div_delay_s"]), "pfd_overlap_s": float(start["pfd_overlap_s"]),
            "lock_delay_s": float(start["lock_delay_s"]), "pulse": pulses}


def figures(results, n_values=N_VALUES):
    """Figures of the cold starts: the starts that missed, and the latest lock of those that locked."""
    missing = [n for n in n_values if n not in results]
    if missing:
        raise StartError(f"no cold start result for N = {missing}")
    misses = [n for n in n_values if not results[n]["locked"] or results[n]["lock_us"] is None
              or results[n]["band_fail"] or results[n]["trim_fail"]]
    found = {"reset_start_misses": len(misses)}
    locked = [results[n]["lock_us"] for n in n_values if n not in misses]
    if locked:
        found["reset_start_lock_us"] = max(locked)
    return found


def run(tables, folder):
    """Figures of the logic's cold starts with every register at its reset value, at N = 16 to 24, on tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tables.json"
    path.write_text(json.dumps(tables, indent=1) + "\n")
    log(f"cold starts at N = {list(N_VALUES)} on {path}, every register at its reset value")
    try:
        results = coldstart.run(path, N_VALUES, folder / "coldstart", fitted=False)
    except (RuntimeError, ValueError) as error:
        raise StartError(f"cold start failed: {error}") from None
    for n in N_VALUES:
        entry = results[n]
        lock = "no lock" if entry["lock_us"] is None else f"lock at {entry['lock_us']:.3f} us"
        log(f"N = {n}: {lock}, band {entry['band']}, ptrim {entry['ptrim']}, integral {entry['integral']:.2f}, "
            f"band_fail {int(entry['band_fail'])}, trim_fail {int(entry['trim_fail'])}, cycles {entry['cycles']}")
    return figures(results)
