"""DCO bench: band table, integral unit, dividers, pulse sweep, drift and reset-value starts"""

import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import dco, fits, ngspice, reset_start  # noqa: E402

LOW, HIGH = 4.0e9, 6.0e9
DIVIDER_TOP = 6.0e9
# The 6.0 GHz divider case idles within this share of 6.0 GHz by the band table, or runs again from it
TOP_TOLERANCE = 0.02
K_TARGET = 0.21
WIDTHS = (1e-12, 2e-12, 5e-12, 10e-12, 30e-12)
F_REF = 250e6
LOCK_N = (16, 18, 20, 22, 24)
# Aim the divider-side edge at each lock phase and 0.1 of a period beyond the outer ones, so that the curves bracket
# every lock phase: the outer phases lead their decks and landed within 0.040 of their aim at all six points, but
# 0.069 short at ss 105 C with doubled wires, where a margin of 0.05 left the largest lock phase outside the curves
PHASE_MARGIN = 0.1
# Phases a deck of the sweep: each deck repeats the 2.5 ns idle head, and a deck's later pulses land further from
# their plan, up to 0.105 of a period at four phases a deck (0.069 at three)
PHASES_PER_DECK = 4
PROBES = ("v(xdco.n1)", "v(xdco.n2)")
SETTLE = 0.06e-9
GROUP_SETTLE = 0.8e-9
# Release the dividers once the ring runs; the count needs no settled frequency
DIVIDER_SETTLE = 0.3e-9
# Count two divided periods at N = 24 after the first edge: the divider reloads one state every period, so a
# miscount shows in each period, and the second checks that the first did not start from the reset state
DIVIDER_PERIODS = 2
RATIOS = (16, 24)
# Count divider edges with Gear, which takes no period from the ring: at ff -40 C trapezoidal steps of 3 ps
# collapsed in the fastest case where Gear ran at 3 ps
DIVIDER_METHOD = "gear"
# Time the band table at 6 ps: the coarser step moves neighbouring bands alike, so overlaps hold. At 8 ps two
# neighbours moved apart by up to 0.19 % of their frequency, 8 % of a band's span (ss 105 C, scratch run)
TABLE_STEP = 6e-12
# Time the pulse decks at 2 ps: against 1.5 ps one deck's 36 advances moved 0.04 ps rms (0.06 ps at most) at 2 ps,
# 0.13 ps rms at 3 ps and 0.26 ps rms at 4 ps (ss 105 C), while a 1 ps pulse corrects 0.2 to 0.4 ps. At tt -40 C
# steps of 4 ps also collapsed in the probe and in a deck
PULSE_STEP = 2e-12
# Step ptrim from 15 to 16 and back after the pulse sweep's last pulse: of the one-code steps that a gain
# trim makes, these flip all five bits, the most switching in the array's select
PTRIM_STEPS = (15, 16, 15)
# Resolve each step's phase move to this standard error
PTRIM_STEP_RESOLUTION = 0.02e-12
# Time the drift decks' integral unit between codes 16 and 48, as the model bench's trim run does
UNIT_CODES = (16, 48)


def group_window(group):
    """Measuring window of a scan segment: 1.3 periods of each group's slowest band at the slow corner."""
    return (0.35e-9, 0.5e-9, 0.75e-9, 1.2e-9)[group]


def settle_times(plan):
    """Settling time of each segment: long where the drive group or a large capacitor bit changes.

    The drive enables move slowly. After the short settle, a band right after a carry into capacitor
    bit 4 or 5 read a span 20 % short of its neighbours' at ff -40 C and 40 % long at ss 105 C, so
    those carries wait as long.
    """
    times, code = [], None
    for _, point in plan:
        new = sum(point[f"band{k}"] << k for k in range(8))
        carry = code is not None and ((new ^ code) % dco.CAPS) >= 16
        times.append(GROUP_SETTLE if code is None or new // dco.CAPS != code // dco.CAPS or carry else SETTLE)
        code = new
    return times


def scan(vdd, folder, step):
    """Ends of each drive group, the range points and the LSB points, one run a drive group, side by side.

    No run changes the drive select, whose switching stalls ngspice's time step at -40 C.
    """
    plans = [[] for _ in range(dco.GROUPS)]
    plans[0] += [(("fmax",), dco.levels(0, 8)), (("lsb", 0), dco.levels(0, 32)), (("lsb", 1), dco.levels(1, 32))]
    for group in range(dco.GROUPS):
        for cap in (0, dco.CAPS - 1):
            for integral in (0, dco.UNITS):
                plans[group].append((("group", group, cap, integral), dco.levels(group * dco.CAPS + cap, integral)))
    plans[-1].append((("fmin",), dco.levels(255, dco.UNITS - 8)))
    jobs = []
    for group, plan in enumerate(plans):
        segments = [(point, settle, group_window(group)) for (_, point), settle in zip(plan, settle_times(plan))]
        jobs.append((finer, (run_segments, step, vdd, folder, f"scan{group}", segments)))
    dco.log(f"scan: {sum(len(plan) for plan in plans)} segments in {len(plans)} runs")
    found = {}
    for plan, result in zip(plans, side_by_side(jobs)):
        found.update(zip([key for key, _ in plan], result))
    return found


def side_by_side(jobs):
    """Results of the (function, arguments) jobs, run at once, in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def run_segments(vdd, folder, name, segments, step, method="trap"):
    """[(frequency, power)] of each segment from one run, timed from three ring nodes."""
    body, windows = dco.stepped_body(vdd, segments, step=step, data=f"{name}.txt", probes=PROBES, method=method)
    ngspice.simulate(body, folder, name)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=4 + 2 * len(PROBES))
    return dco.window_figures(data, windows, vdd)


def band_frequency(scan_result, group, cap, integral):
    """Frequency of a band, interpolated between the group's ends with 1/f linear in both codes."""
    ends = []
    for code in (0, dco.CAPS - 1):
        low = 1 / scan_result[("group", group, code, 0)][0]
        high = 1 / scan_result[("group", group, code, dco.UNITS)][0]
        ends.append(low + integral / dco.UNITS * (high - low))
    return 1 / (ends[0] + cap / (dco.CAPS - 1) * (ends[1] - ends[0]))


def bands_in_range(scan_result):
    """Band codes whose span from integral 64 to 0 reaches into 4-6 GHz, by the scan's estimate."""
    codes = []
    for group in range(dco.GROUPS):
        for cap in range(dco.CAPS):
            top = band_frequency(scan_result, group, cap, 0)
            bottom = band_frequency(scan_result, group, cap, dco.UNITS)
            if top >= LOW and bottom <= HIGH:
                codes.append(group * dco.CAPS + cap)
    return codes


def scan_integral_for(scan_result, code, target):
    """Integral code in 0..64 that puts band code at target by the scan's estimate, or None."""
    fast = band_frequency(scan_result, code // dco.CAPS, code % dco.CAPS, 0)
    slow = band_frequency(scan_result, code // dco.CAPS, code % dco.CAPS, dco.UNITS)
    if not slow <= target <= fast:
        return None
    return (1 / target - 1 / fast) / (1 / slow - 1 / fast) * dco.UNITS


def table_point_for(measured, codes, target):
    """(band, integral code) of the measured band whose code for target, with 1/f linear in the code, lies nearest 32."""
    found = {}
    for code in codes:
        fast, slow = measured[("band", code, 0)][0], measured[("band", code, dco.UNITS)][0]
        if slow <= target <= fast:
            found[code] = (1 / target - 1 / fast) / (1 / slow - 1 / fast) * dco.UNITS
    if not found:
        raise dco.DcoError(f"no measured band reaches {target / 1e9:.1f} GHz")
    band = min(found, key=lambda code: abs(found[code] - 32))
    return band, int(round(found[band]))


def with_neighbours(codes):
    """The codes and their neighbours within each drive group, so that every pair with a band in range is measured.

    The scan's estimate may miss the band that reaches 6.0 GHz by one code; its neighbour is the divider case's band.
    """
    found = set(codes)
    for code in codes:
        for other in (code - 1, code + 1):
            if 0 <= other < dco.GROUPS * dco.CAPS and other // dco.CAPS == code // dco.CAPS:
                found.add(other)
    return sorted(found)


def pairs_in_range(pairs, measured):
    """The overlap pairs with any part in 4-6 GHz, from the measured band ends."""
    kept = {}
    for (a, b), value in pairs.items():
        fast = max(measured[("band", a, 0)][0], measured[("band", b, 0)][0])
        slow = min(measured[("band", a, dco.UNITS)][0], measured[("band", b, dco.UNITS)][0])
        if fast >= LOW and slow <= HIGH:
            kept[(a, b)] = value
    return kept


def table_run(vdd, folder, codes, scan_result, trim_band, step):
    """Band table at integral 0 and 64, then idle over ptrim and held steps on trim_band.

    Each drive group runs on its own, side by side, with the trim band's points in its group's run.
    """
    plans = {}
    for code in codes:
        plan = plans.setdefault(code // dco.CAPS, [])
        ends = (0, dco.UNITS) if len(plan) % 4 == 0 else (dco.UNITS, 0)
        for integral in ends:
            plan.append((("band", code, integral), dco.levels(code, integral)))
    plan = plans.setdefault(trim_band // dco.CAPS, [])
    plan.append((("idle", "unit0"), dco.levels(trim_band, 0)))
    plan.append((("idle", "unit64"), dco.levels(trim_band, dco.UNITS)))
    # End the idle points at ptrim 31, so each held step moves one input alone
    for ptrim in (0, 1, 2, 4, 8, 16, 31):
        plan.append((("idle", ptrim), dco.levels(trim_band, 32, ptrim)))
    jobs, keys = [], []
    for group, plan in sorted(plans.items()):
        segments = []
        for (key, point), settle in zip(plan, settle_times(plan)):
            code = key[1] if key[0] == "band" else trim_band
            guess = band_frequency(scan_result, code // dco.CAPS, code % dco.CAPS, 32)
            # Give the power figure whole periods on the idle points
            periods = 2.2 if key[0] == "idle" else 1.45
            segments.append((point, settle, periods / guess))
        jobs.append((finer, (run_segments, step, vdd, folder, f"table{group}", segments)))
        keys.append([key for key, _ in plan])
    dco.log(f"table: {len(codes)} bands, {sum(len(k) for k in keys)} segments in {len(jobs)} runs")
    found = {}
    for names, result in zip(keys, side_by_side(jobs)):
        found.update(zip(names, result))
    return found


def held_step_run(vdd, folder, band, period, step, method="trap"):
    """Idle, held DN and held UP at ptrim 31 on one band, in one run.

    The whole array switching at once fails to converge at the band table's 6 ps step, so the held
    steps run apart at the finer step.
    """
    plan = [("idle", dco.levels(band, 32, 31)), ("dn", dco.levels(band, 32, 31, dn=1)),
            ("up", dco.levels(band, 32, 31, up=1))]
    # Widen the held DN window: the ring runs up to half as fast there
    segments = [(plan[0][1], GROUP_SETTLE, 2.2 * period), (plan[1][1], SETTLE, 2.2 * period / 0.5),
                (plan[2][1], SETTLE, 2.2 * period)]
    dco.log(f"held steps on band {band}")
    return {key: value[0] for (key, _), value in zip(plan, run_segments(vdd, folder, "held", segments, step, method))}


def divider_run(vdd, folder, cases, name, step, method="trap"):
    """Divider edges missing or extra for each ratio in each case [(name, levels, period guess)], one run."""
    segments, releases = [], []
    now = 0.3e-9
    for _, point, period in cases:
        # Cover the first edge, N ring cycles after release, then the counted periods and the divider delay
        window = (DIVIDER_PERIODS + 1.3) * max(RATIOS) * period
        releases.append(now + DIVIDER_SETTLE)
        segments.append((point, DIVIDER_SETTLE, window))
        now += DIVIDER_SETTLE + window
    # Hold the dividers in reset while each case starts
    reset = [f"0 {vdd}"]
    for index, release in enumerate(releases):
        reset += [f"{release:.6g} {vdd}", f"{release + 20e-12:.6g} 0"]
        if index + 1 < len(releases):
            again = releases[index + 1] - DIVIDER_SETTLE
            reset += [f"{again:.6g} 0", f"{again + 20e-12:.6g} {vdd}"]
    lines = ["* Dividers on the ring node as in the loop",
             "xdiv2 vdd 0 ring div_rst q2 div2",
             "xdivm16 vdd 0 q2 vdd 0 0 0 div_rst div16 divm",
             "xdivm24 vdd 0 q2 vdd vdd 0 0 div_rst div24 divm",
             f"vrst rst_source 0 pwl({' '.join(reset)})",
             "rrst rst_source div_rst {50*rscale}",
             "cw_div_rst div_rst 0 {1f*cscale*wscale}",
             "cw_q2 q2 0 {1f*cscale*wscale}",
             "* Output buffer input and the logic's clock load",
             "Nmp_outbuf ring_b ring vdd vdd pmos_rvt l=20n nfin=2",
             "Nmn_outbuf ring_b ring 0 0 nmos_rvt l=20n nfin=2",
             "cw_ring_b ring_b 0 {1f*cscale*wscale}"]
    # Load the logic's clock inverter too: with nothing on its output, the time step collapsed at its first edge
    for ratio in RATIOS:
        lines += [f"cw_div{ratio} div{ratio} 0 {{1f*cscale*wscale}}",
                  f"Nmp_logic{ratio} logic{ratio} div{ratio} vdd vdd pmos_rvt l=20n nfin=14",
                  f"Nmn_logic{ratio} logic{ratio} div{ratio} 0 0 nmos_rvt l=20n nfin=14",
                  f"cw_logic{ratio} logic{ratio} 0 {{1f*cscale*wscale}}"]
    body, windows = dco.stepped_body(vdd, segments, step=step, data=f"{name}.txt", load=False, extra=lines,
                                     probes=[f"v(div{ratio})" for ratio in RATIOS], method=method)
    ngspice.simulate(body, folder, name)
    data = ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns=4 + 2 * len(RATIOS))
    time = data[:, 0]
    ring = dco.rising_edges(time, data[:, 1], vdd / 2)
    found = {}
    for (case, _, _), release, (_, stop) in zip(cases, releases, windows):
        inside = ring[(ring > release) & (ring < stop)]
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        for index, ratio in enumerate(RATIOS):
            divided = dco.rising_edges(time, data[:, 5 + 2 * index], vdd / 2)
            divided = divided[(divided > release) & (divided < stop)]
            errors = dco.divider_errors(inside, divided, ratio, least=DIVIDER_PERIODS)
            found[(case, ratio)] = errors
            dco.log(f"dividers, {case} at {frequency / 1e9:.3f} GHz, N = {ratio}: {divided.size} edges, {errors} errors")
    return found


def finer(run, step, *arguments, **keywords):
    """run(*arguments, step), then once with Gear at half the step if ngspice's time step collapses.

    Every deck is set to run the first time at each corner; the second run is a last resort and says so.
    """
    try:
        return run(*arguments, step, **keywords)
    except ngspice.SimulationError as error:
        if "too small" not in str(error):
            raise
    dco.log(f"time step collapsed at {step * 1e12:.2f} ps; running again at {step * 0.5e12:.2f} ps with gear")
    return run(*arguments, 0.5 * step, **{**keywords, "method": "gear"})


def divider_delay(vdd, folder):
    """(divider delay, lock delay) from the ring edge that clocks div2, by the model's divider deck run in this bench."""
    setting = fits.loop_setting()
    try:
        return fits.divider_run(vdd, folder, setting)
    except ngspice.SimulationError as error:
        if "too small" not in str(error):
            raise
    dco.log("divider delay: time step collapsed; running again at half the step")
    return fits.divider_run(vdd, folder, (setting[0], 0.5 * setting[1]))


def lock_figures(pulses, lock, held_gain):
    """Figures of the pulse curves at each N's lock phase, from the phase sweep's pulses, and the worst over N.

    lock maps N to its unwrapped lock phase; held_gain is the held-DN gain at the trim code, the phase
    average that the trim measures.
    """
    figures, worst = {}, {"kick": 0.0, "ratio": 1.0, "spread": 0.0, "held": 1.0}
    for n, phase in lock.items():
        found = dco.at_phase(pulses, phase)
        widths = np.array(found["width_s"])
        up, dn = np.array(found["up_correction_s"]), np.array(found["dn_correction_s"])
        k_up, _ = dco.width_fit(widths, up)
        k_dn, _ = dco.width_fit(widths, dn)
        mean, spread = dco.gain_spread(widths, up, dn)
        kick = found["pair_advance_s"] * 1e12
        ratio = dco.gain_ratio(k_up, k_dn)
        held = 0.5 * (k_up + k_dn) / held_gain
        figures.update({f"lock_phase_n{n}": phase % 1.0, f"kick_ps_n{n}": kick, f"k_up_n{n}": k_up,
                        f"k_dn_n{n}": k_dn, f"k_ratio_n{n}": ratio, f"gain_mean_n{n}": mean,
                        f"gain_spread_pct_n{n}": spread, f"k_over_held_n{n}": held})
        for width, value_up, value_dn in zip(widths, up, dn):
            if width > 0:
                figures[f"corr_up_te{round(width * 1e12)}_ps_n{n}"] = value_up * 1e12
                figures[f"corr_dn_te{round(width * 1e12)}_ps_n{n}"] = value_dn * 1e12
        worst["kick"] = max(worst["kick"], kick, key=abs)
        worst["ratio"] = max(worst["ratio"], ratio, key=lambda value: abs(value - 1))
        worst["spread"] = max(worst["spread"], spread)
        worst["held"] = max(worst["held"], held, key=lambda value: abs(value - 1))
        dco.log(f"N = {n}, lock phase {phase % 1.0:.3f}: kick {kick:+.2f} ps, K_up {k_up:.3f}, K_dn {k_dn:.3f}, "
                f"ratio {ratio:.3f}, gain {mean:.3f} within {spread:.0f} % over 0.5 to 10 ps, {held:.2f} of the held "
                f"step; UP " + ", ".join(f"{v * 1e12:.2f}" for v in up[1:]) + ", DN "
                + ", ".join(f"{v * 1e12:.2f}" for v in dn[1:]) + " ps at " + ", ".join(
                    f"{w * 1e12:.0f}" for w in widths[1:]) + " ps")
    figures.update(kick_lock_worst_ps=worst["kick"], k_ratio_lock_worst=worst["ratio"],
                   gain_spread_lock_pct=worst["spread"], k_over_held_worst=worst["held"])
    return figures


def step_figures(steps):
    """Figures of the ptrim steps made with no pulse on: the largest phase move in size, and the worst resolution.

    steps are pulse_response's one-code steps; a step resolved more coarsely than PTRIM_STEP_RESOLUTION fails.
    """
    if not steps:
        raise dco.DcoError("the pulse sweep made no ptrim step")
    worst = dco.largest_move([entry["advance_s"] for entry in steps])
    resolution = max(entry["resolution_s"] for entry in steps)
    if not resolution <= PTRIM_STEP_RESOLUTION:
        raise dco.DcoError(f"the ptrim steps are resolved to {resolution * 1e12:.3f} ps, coarser than "
                           f"{PTRIM_STEP_RESOLUTION * 1e12:.3f} ps")
    dco.log("ptrim steps with no pulse on: " + ", ".join(
        f"{entry['start']} to {entry['end']} {entry['advance_s'] * 1e12:+.4f} ps" for entry in steps)
        + f"; largest {worst * 1e12:+.4f} ps, resolution {resolution * 1e12:.4f} ps")
    return {"ptrim_step_phase_ps": abs(worst) * 1e12, "ptrim_step_resolution_ps": resolution * 1e12}


def pulse_sweep(vdd, folder, band, guess, step):
    """(figures, start parts) of the held steps, PFD timing, divider delay and the pulse response over the lock
    phases of N = 16 to 24.

    The pulses run at the held-step trim on one band, with the divider-side edge swept in fine steps over the
    span of phases that the lock gives N = 16 to 24, and the curves are read at each N's own lock phase. The start
    parts are what reset_start.bench_tables takes from the sweep.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        held_job = pool.submit(finer, held_step_run, step, vdd, folder, band, 1 / guess)
        overlap_job = pool.submit(dco.pfd_overlap, vdd, folder)
        delay_job = pool.submit(divider_delay, vdd, folder)
        steps, overlap, (delay, lock_delay) = held_job.result(), overlap_job.result(), delay_job.result()
    s_dn = 1 - steps["dn"] / steps["idle"]
    s_up = steps["up"] / steps["idle"] - 1
    # Estimate trim from the held DN step, with the step proportional to the code
    held_trim = dco.trim_code(31, s_dn, K_TARGET)
    lock = {n: lock_delay * n * F_REF for n in LOCK_N}
    dco.log(f"band {band}: held DN {s_dn * 100:.1f} % and UP {s_up * 100:.1f} % at ptrim 31, held-step trim "
            f"{held_trim}, PFD reset overlap {overlap * 1e12:.1f} ps; ring edge to dnp {lock_delay * 1e12:.1f} ps "
            f"(divider {delay * 1e12:.1f}), lock phases "
            + ", ".join(f"{phase % 1.0:.3f}" for phase in lock.values()) + f" at N = {list(lock)}")
    phases = dco.bracketed_phases(list(lock.values()), PHASE_MARGIN)
    found = finer(dco.pulse_response, PULSE_STEP, vdd, folder, "pulse", band, 32, held_trim, overlap, WIDTHS,
                  [phase % 1.0 for phase in phases], 1 / guess, parts=math.ceil(len(phases) / PHASES_PER_DECK),
                  steps=PTRIM_STEPS)
    sweep = found["phases"]
    for pulse in found["pulses"]:
        pulse["unwrapped"] = float(phases[np.argmin(np.abs(phases % 1.0 - pulse["target"]))])
    figures = {"band_5ghz": band, "s_dn31_pct": s_dn * 100, "s_up31_pct": s_up * 100, "ptrim_held": held_trim,
               "pfd_overlap_ps": overlap * 1e12, "div_delay_ps": delay * 1e12,
               "lock_delay_ps": lock_delay * 1e12, "sweep_phases": len(phases),
               "landing_error_worst": max(entry["landing_error"] for entry in sweep),
               "kick_sweep_worst_ps": max((entry["pair_advance_worst_s"] for entry in sweep), key=abs) * 1e12}
    figures.update(lock_figures(found["pulses"], lock, s_dn * held_trim / 31))
    figures.update(step_figures(found["steps"]))
    start = {"band": band, "held": steps, "ptrim": held_trim, "div_delay_s": delay, "lock_delay_s": lock_delay,
             "pfd_overlap_s": overlap, "pulses": {n: dco.at_phase(found["pulses"], phase) for n, phase in lock.items()}}
    dco.log(f"phase sweep: {len(phases)} phases from {phases[0] % 1.0:.3f}, the lock phases and {PHASE_MARGIN} beyond, "
            f"landed within {figures['landing_error_worst']:.3f} of a period; worst over the lock phases: kick "
            f"{figures['kick_lock_worst_ps']:+.2f} ps, K_up/K_dn {figures['k_ratio_lock_worst']:.3f}, gain spread "
            f"{figures['gain_spread_lock_pct']:.0f} %, K {figures['k_over_held_worst']:.2f} of the held step")
    return figures, start


def drift_run(vdd, folder, band, period, step, temp):
    """Figures of the ring's drift with supply and temperature on one band at integral 32, from dco.drift_figures.

    Each of dco.drift_conditions runs as one free-running deck, side by side; the deck at the point's own supply
    and temperature goes on to integral codes 16 and 48, which give the band's integral unit at the point.
    period is a guess that sizes the windows.
    """
    conditions = dco.drift_conditions(vdd, temp)

    def one_deck(supply, degrees, codes):
        # Lengthen the windows as the supply falls, so each holds as many periods
        guess = period * max(1.0, vdd / supply)
        segments = [(dco.levels(band, dco.DRIFT_INTEGRAL), GROUP_SETTLE, fits.UNIT_PERIODS * guess)]
        segments += [(dco.levels(band, code), fits.SWITCH_PERIODS * guess, fits.UNIT_PERIODS * guess) for code in codes]
        name = f"drift_{supply * 1e3:.0f}mv_{degrees:g}c"
        return finer(dco.ring_run, step, supply, folder, name, segments, temp=degrees, own_supply=supply != vdd)

    dco.log(f"drift: band {band} at integral {dco.DRIFT_INTEGRAL}, " + ", ".join(
        f"{supply:g} V {degrees:g} C" for supply, degrees in conditions) + f"; integral unit from codes {UNIT_CODES}")
    found = side_by_side([(one_deck, (supply, degrees, UNIT_CODES if index == 0 else ()))
                          for index, (supply, degrees) in enumerate(conditions)])
    periods = [1 / result[0][0] for result in found]
    unit = dco.integral_unit(UNIT_CODES, [1 / frequency for frequency, _ in found[0][1:]])
    figures = dco.drift_figures(vdd, temp, periods, unit)
    dco.log("drift: periods " + ", ".join(f"{value * 1e12:.3f}" for value in periods) + f" ps, unit "
            f"{unit * 1e15:.2f} fs: {figures['drift_supply_low_units']:+.1f} units at -5 % supply, "
            f"{figures['drift_supply_high_units']:+.1f} at +5 %, {figures['drift_temp_range_units']:+.1f} from "
            f"{dco.TEMPERATURE_ENDS[0]:g} to {dco.TEMPERATURE_ENDS[1]:g} C")
    return figures


def main():
    """Figures of the DCO rows, of the proportional array's pulse sweep, of the ring's drift (no rows) and of the
    logic's cold starts with its reset values on this point's own ring.

    With wire loads scaled (the stretch rows), only the scan and the band table run, unless COCTICK_DCO_FULL is 1.
    """
    settings = dco.environment()
    vdd = settings["vdd"]
    corner = settings["corner"]
    temp = settings["temp"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dco")) / "dco"
    step = 3e-12 if corner == "ff" else 4e-12
    # Run the whole bench with scaled wires only where asked, as the doubled-wire table does
    stretch = (float(os.environ.get("SIGNOFF_WSCALE", "1")) != 1.0
               and os.environ.get("COCTICK_DCO_FULL", "0") != "1")
    if stretch:
        dco.log("wire loads scaled: scan and band table only")
    figures = {}

    # Find each group's ends and the range points
    found = scan(vdd, folder, step)
    figures["fmax_ghz"] = found[("fmax",)][0] / 1e9
    figures["fmin_ghz"] = found[("fmin",)][0] / 1e9
    fast0 = found[("group", 0, 0, 0)][0]
    fast64 = found[("group", 0, 0, dco.UNITS)][0]
    unit_fastest = dco.unit_share(fast0, fast64, dco.UNITS)
    lsb = (found[("lsb", 0)][0] - found[("lsb", 1)][0]) / found[("lsb", 0)][0] * 100
    figures["lsb_unit_ratio"] = lsb / unit_fastest
    margins = dco.group_margins([found[("group", g, 0, 0)][0] for g in range(dco.GROUPS)],
                                [found[("group", g, dco.CAPS - 1, dco.UNITS)][0] for g in range(dco.GROUPS)])
    dco.log(f"fmax {figures['fmax_ghz']:.3f} GHz, fmin {figures['fmin_ghz']:.3f} GHz, "
            f"group coverage margins {', '.join(f'{m:.1f}' for m in margins)} %")

    # Measure every band reaching into 4-6 GHz, and its neighbours
    in_range = bands_in_range(found)
    if len(in_range) < 2:
        raise dco.DcoError(f"only {len(in_range)} bands reach into 4-6 GHz")
    codes = with_neighbours(in_range)
    near5 = min(in_range, key=lambda c: abs(band_frequency(found, c // dco.CAPS, c % dco.CAPS, 32) - 5.0e9))
    guess5 = band_frequency(found, near5 // dco.CAPS, near5 % dco.CAPS, 32)
    fastest = ("fastest", dco.levels(0, 0), 1 / found[("group", 0, 0, 0)][0])

    # Take the 6.0 GHz divider case from the scan's estimate, so it runs beside the table
    if not stretch:
        top = [c for c in codes if scan_integral_for(found, c, DIVIDER_TOP) is not None]
        if not top:
            raise dco.DcoError(f"no band reaches {DIVIDER_TOP / 1e9:.1f} GHz by the scan's estimate")
        top_band = min(top, key=lambda c: abs(scan_integral_for(found, c, DIVIDER_TOP) - 32))
        top_integral = int(round(scan_integral_for(found, top_band, DIVIDER_TOP)))
        # Hold UP on the whole array, the fastest any trimmed code can drive the ring. Size the window for
        # a ring 25 % faster than idle: held UP at ptrim 31 ran 41 to 54 % faster in the design runs, and
        # a window short of ring cycles fails the count rather than passing it.
        held_up = ("6 GHz with UP held", dco.levels(top_band, top_integral, 31, up=1), 1 / (1.25 * DIVIDER_TOP))

    # Run the band table, the pulse sweep, both divider cases and the drift decks side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        table_job = pool.submit(table_run, vdd, folder, codes, found, near5, TABLE_STEP)
        if stretch:
            overlap_job = pool.submit(dco.pfd_overlap, vdd, folder)
        else:
            pulse_job = pool.submit(pulse_sweep, vdd, folder, near5, guess5, step)
            fastest_job = pool.submit(finer, divider_run, step, vdd, folder, [fastest], "dividers0",
                                      method=DIVIDER_METHOD)
            dco.log(f"dividers: band {top_band} integral {top_integral} with UP held at ptrim 31")
            top_job = pool.submit(finer, divider_run, step, vdd, folder, [held_up], "dividers1", method=DIVIDER_METHOD)
            drift_job = pool.submit(drift_run, vdd, folder, near5, 1 / guess5, step, temp)
        measured = table_job.result()
        if stretch:
            overlap = overlap_job.result()
        else:
            sweep_figures, start = pulse_job.result()
            figures.update(sweep_figures)
            overlap = figures["pfd_overlap_ps"] * 1e-12
            errors = fastest_job.result()
            errors.update(top_job.result())
            figures.update(drift_job.result())
    dco.log(f"PFD reset overlap {overlap * 1e12:.1f} ps")

    fast = [measured[("band", c, 0)][0] for c in codes]
    slow = [measured[("band", c, dco.UNITS)][0] for c in codes]
    pairs = pairs_in_range(dco.overlaps(codes, fast, slow), measured)
    if not pairs:
        raise dco.DcoError("no adjacent band pair in range")
    figures["overlap_min_pct"] = min(pairs.values())
    worst = min(pairs, key=pairs.get)
    # Keep the band table for the tuning-curve plot
    with open(folder / "band_table.csv", "w") as table_file:
        table_file.write("band,f_integral0_hz,f_integral64_hz\n")
        table_file.writelines(f"{c},{f:.6e},{g:.6e}\n" for c, f, g in zip(codes, fast, slow))
    shares = [dco.unit_share(f, s, dco.UNITS) for f, s in zip(fast, slow)]
    figures["int_unit_max_pct"] = max(max(shares), unit_fastest)
    dco.log(f"{len(codes)} bands measured, {len(pairs)} pairs in range, least overlap "
            f"{figures['overlap_min_pct']:.1f} % at {worst}, unit {unit_fastest:.4f} % on the fastest band")

    # Idle shift over ptrim on the band nearest 5 GHz
    unit_hz = (measured[("idle", "unit0")][0] - measured[("idle", "unit64")][0]) / dco.UNITS
    idle = [measured[("idle", p)][0] for p in (0, 1, 2, 4, 8, 16, 31)]
    figures["idle_shift_units"] = dco.idle_shift_units(idle, unit_hz)
    f_idle = measured[("idle", 0)][0]
    figures["dco_power_mw"] = measured[("idle", 0)][1] * 1e3
    figures["band_5ghz"] = near5
    figures["f_band_5ghz_ghz"] = f_idle / 1e9
    figures["pfd_overlap_ps"] = overlap * 1e12

    if stretch:
        return figures

    # Check the 6.0 GHz case's idle frequency by the band table
    top_fast, top_slow = measured[("band", top_band, 0)][0], measured[("band", top_band, dco.UNITS)][0]
    idle_top = 1 / (1 / top_fast + top_integral / dco.UNITS * (1 / top_slow - 1 / top_fast))
    dco.log(f"dividers: the 6.0 GHz case, band {top_band} integral {top_integral}, idles at {idle_top / 1e9:.3f} GHz "
            f"by the band table")
    if abs(idle_top / DIVIDER_TOP - 1) > TOP_TOLERANCE:
        # Run the case again where the table puts 6.0 GHz, since the scan's estimate missed it
        band, code = table_point_for(measured, codes, DIVIDER_TOP)
        dco.log(f"dividers: the scan's estimate missed 6.0 GHz by more than {TOP_TOLERANCE:.0%}; running band {band} "
                f"integral {code} from the table")
        held_up = ("6 GHz with UP held", dco.levels(band, code, 31, up=1), 1 / (1.25 * DIVIDER_TOP))
        errors.update(finer(divider_run, step, vdd, folder, [held_up], "dividers2", method=DIVIDER_METHOD))
        top_fast, top_slow = measured[("band", band, 0)][0], measured[("band", band, dco.UNITS)][0]
        idle_top = 1 / (1 / top_fast + code / dco.UNITS * (1 / top_slow - 1 / top_fast))
    figures["div_top_idle_ghz"] = idle_top / 1e9
    figures["div_errors"] = sum(errors.values())

    # Start the logic from its reset values on this point's own ring
    tables = reset_start.bench_tables(f"{corner} {vdd:g} V {temp:g} C", found, measured, start)
    figures.update(reset_start.run(tables, folder / "reset_start"))
    return figures


if __name__ == "__main__":
    try:
        figures = main()
        figures.update(ngspice.usage_figures("ngspice"))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (ngspice.SimulationError, dco.DcoError, reset_start.StartError) as error:
        print(f"dco: failed: {error}", file=sys.stderr)
        sys.exit(1)
