"""Enable gating of one compare"""

import math

import numpy as np

from coctick import measure, ngspice

# Vectors of a case's waveform file, in the order the bench writes them after the time column
WAVES = ("ref_clk", "div_clk", "div_rst", "ref_en", "div_en", "pen", "up", "dn", "upp", "dnp", "early")
# A PFD output edge belongs to its enabled clock edge when it rises this soon after the clock's crossing
EDGE_TIE = 100e-12
# A control must change this close to the delay the case plans after its clock's crossing
DELAY_TOLERANCE = 8e-12
# Logic levels as shares of the supply
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
# The launch edge and the clear race at the PFD, so the compare is judged from this long after div_rst rises
CLEAR_TIME = 100e-12


class GatingError(ValueError):
    """A case's waveform is missing or garbled, or its edges cannot be found where the plan puts them."""


def read_waves(path, names=WAVES):
    """(time, {name: values}) of a wrdata file written with wr_singlescale: a time column, then one per name.

    Rows that repeat the time before are dropped; a time that runs backwards raises.
    """
    try:
        table = ngspice.read_wrdata(path, columns=1 + len(names))
    except ngspice.SimulationError as error:
        raise GatingError(str(error)) from None
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise GatingError(f"{path}: time runs backwards")
    keep = np.concatenate([[True], steps > 0])
    if np.count_nonzero(keep) < 2:
        raise GatingError(f"{path}: fewer than two time points")
    return time[keep], {name: table[keep, 1 + index] for index, name in enumerate(names)}


def level_at(time, wave, moment, vdd):
    """1 or 0 for a wave at a logic level at moment, or None between levels."""
    value = float(np.interp(moment, time, wave))
    if value >= HIGH_LEVEL * vdd:
        return 1
    if value <= LOW_LEVEL * vdd:
        return 0
    return None


def one_crossing(time, wave, level, rising, after, name):
    """The first crossing of wave in one direction after a moment; raises when there is none."""
    found = measure.crossings(time, wave, level, rising=rising)
    found = found[found > after]
    if not found.size:
        raise GatingError(f"{name} does not {'rise' if rising else 'fall'} after {after * 1e9:.3f} ns")
    return float(found[0])


def check_delay(name, measured, planned):
    """Raise when a control changed away from the delay the case planned after its clock."""
    if abs(measured - planned) > DELAY_TOLERANCE:
        raise GatingError(f"{name} changed {measured * 1e12:.1f} ps after its clock edge; the case plans "
                          f"{planned * 1e12:.1f} ps")
    return measured


def judge(time, waves, vdd, width, fast, plan, left):
    """Verdict of one compare from its waveforms.

    The run starts with the logic on its launch edge, the first reference edge: div_rst rises after it and falls
    after the second (the release), ref_en is open for reference edge width + 2 alone and div_en for the width-th
    divider edge after the release alone. plan gives each of div_rst, ref_en and div_en its delay after its own
    clock's rising edge. pen is low over the compare, as the band search holds it. left ("up" or "dn") is the PFD
    state that the clear must meet: that output must be high, and the other low, between the launch edge and
    CLEAR_TIME after div_rst rises.

    Over the compare, from CLEAR_TIME after div_rst rises to the end of the run, up and dn must each rise once,
    within EDGE_TIE after the compared reference and divider edge; any other rise of up, dn, upp or dnp is a false
    edge. The first of the two pulses gives the sign: with a fast ring the divider edge, and so dn, comes first.
    early is high when the reference came first. It is read at the reference edge after the compared one: the
    sampler retimes it on the falling edge before and holds it while the PFD makes no later pulse, which the false
    edges count up to the run's end. A missing pulse, a pulse that never falls or early between levels counts as a
    wrong sign.

    Returns {false_edges, wrong_sign, up_width, dn_width, early, skew, delays}; skew is the compared divider edge
    less the compared reference edge at the PFD's inputs, delays the measured control delays.
    """
    if width < 2:
        raise GatingError(f"a compare of width {width} opens no enable after an edge of its own clock")
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise GatingError(f"the waveforms lack {missing}")
    for name in ("div_rst", "ref_en", "div_en"):
        planned = plan.get(name)
        if not isinstance(planned, (int, float)) or not math.isfinite(planned) or planned <= 0:
            raise GatingError(f"the plan gives {name} the delay {planned!r}, not a positive time")
    if left not in ("up", "dn"):
        raise GatingError(f"the PFD state left before the compare is {left!r}, not up or dn")
    half = vdd / 2
    try:
        ref = measure.crossings(time, waves["ref_clk"], half)
        div = measure.crossings(time, waves["div_clk"], half)
    except ValueError as error:
        raise GatingError(str(error)) from None
    if ref.size < width + 3:
        raise GatingError(f"{ref.size} reference edges; the compare needs {width + 3}")
    launch, release, compared, sampling = ref[0], ref[1], ref[width + 1], ref[width + 2]

    # Launch and release
    delays = {}
    clear = one_crossing(time, waves["div_rst"], half, True, launch, "div_rst")
    start = one_crossing(time, waves["div_rst"], half, False, clear, "div_rst")
    delays["div_rst_rise"] = check_delay("div_rst", clear - launch, plan["div_rst"])
    delays["div_rst_fall"] = check_delay("div_rst", start - release, plan["div_rst"])
    if measure.crossings(time, waves["div_rst"], half)[1:].size:
        raise GatingError("div_rst rises a second time")
    span = clear + CLEAR_TIME
    before = (time >= launch) & (time <= span)
    other = "dn" if left == "up" else "up"
    if (np.max(waves[left][before], initial=0.0) < HIGH_LEVEL * vdd
            or np.max(waves[other][before], initial=0.0) > LOW_LEVEL * vdd):
        raise GatingError(f"the PFD is not in {left.upper()} alone when the clear comes")
    counted = div[div > start]
    if counted.size < width + 1:
        raise GatingError(f"{counted.size} divider edges after the release; the compare needs {width + 1}")
    compared_div = counted[width - 1]

    # Enables open for the compared edges alone
    for name, opens, closes in (("ref_en", ref[width], compared), ("div_en", counted[width - 2], compared_div)):
        rise = one_crossing(time, waves[name], half, True, clear, name)
        fall = one_crossing(time, waves[name], half, False, rise, name)
        delays[f"{name}_rise"] = check_delay(name, rise - opens, plan[name])
        delays[f"{name}_fall"] = check_delay(name, fall - closes, plan[name])
        later = measure.crossings(time, waves[name], half)
        if later[later > clear].size != 1:
            raise GatingError(f"{name} rises more than once over the compare")
    pen_levels = waves["pen"][time > span]
    if not pen_levels.size or np.max(pen_levels) > LOW_LEVEL * vdd:
        raise GatingError("pen is not held low over the compare")

    # PFD outputs over the compare
    rises = {name: measure.crossings(time, waves[name], half) for name in ("up", "dn", "upp", "dnp")}
    rises = {name: found[found > span] for name, found in rises.items()}
    matched = {}
    false_edges = rises["upp"].size + rises["dnp"].size
    for name, edge in (("up", compared), ("dn", compared_div)):
        tied = rises[name][(rises[name] >= edge) & (rises[name] <= edge + EDGE_TIE)]
        if tied.size:
            matched[name] = float(tied[0])
        false_edges += rises[name].size - min(tied.size, 1)

    # Pulse widths and sign
    widths = {}
    for name, rise in matched.items():
        falls = measure.crossings(time, waves[name], half, rising=False)
        falls = falls[falls > rise]
        widths[name] = float(falls[0] - rise) if falls.size else math.nan
    early = level_at(time, waves["early"], sampling, vdd)
    right = ("up" in matched and "dn" in matched and all(math.isfinite(value) for value in widths.values())
             and (matched["dn"] < matched["up"]) == bool(fast) and early is not None and early == (0 if fast else 1))
    return {"false_edges": int(false_edges), "wrong_sign": int(not right),
            "up_width": widths.get("up", math.nan), "dn_width": widths.get("dn", math.nan),
            "early": math.nan if early is None else early, "skew": float(compared_div - compared),
            "delays": delays}
