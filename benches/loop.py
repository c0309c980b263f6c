"""Closed-loop bench: fits, settling run and all-transistor run"""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import cosim, dco, fits, hold, loop, measure, model, ngspice  # noqa: E402

N_DIV = 20
# Track gain of the hold runs' logic, whose bypass start goes straight to track at it
KI = 2
OFFSET_UNITS = 10.0
PHASE_STEP = -250e-12
# The settling run starts the product's own way, at the logic's reset values (cosim.product_gains): calibration
# bypass loads the fitted band and ptrim and the integral preset OFFSET_UNITS from lock, and LOAD enters ACQUIRE at
# the ACQUIRE register's first gain (1), raised after each dwell that sees the sign turn, up to KI's reset (10, the
# one gain the KI register accepts), where TRACK begins. The run sets the dwell to SETTLE_DWELL cycles, half the
# reset value: at 16 cycles track began on reference edges 145, 177 and 161 at tt, ss and ff and the runs took
# 1637 s of ngspice CPU, against 1206 s at 8 cycles (edges 113, 145 and 113), which CI's budget holds (scratch
# runs on the model bench's fits). The run ends SETTLE_TRACK_CYCLES after track begins, which leaves the cycles
# before the measured window (the last WINDOW of the run) in track. SETTLE_CYCLES bounds a run whose track comes
# twelve dwells or more late; its check then fails.
SETTLE_DWELL = 8
SETTLE_TRACK_CYCLES = 30
SETTLE_CYCLES = 200
WINDOW = 100e-9
# The wrapper boots and starts the logic before reference edge 0, so the codes load before edge 0, m loads
# on edge 0 and div_rst falls on edge 1.
RELEASE_EDGE = 1
# Three hold runs a corner, side by side from the same placed edge: the unstimulated run (count, spur, power,
# lock phase), the phase run (reference moves of both signs for the sign check and the phase-step response)
# and the integral run (one unit down). Each response is a stimulated run's errors less the unstimulated run's.
HOLD_COMPARES = 6
# Reference moves of the phase run (compare index, seconds): later on the placed edge itself, then earlier,
# each above the static phase limit, the second large enough to turn the error's sign. The sampled sign of a
# compare is read before the next reference edge, so the last compare of a run is not judged.
REFERENCE_STEPS = [(0, 20e-12), (1, -50e-12)]
# The release edge writes every run's integral with its override, so the ring runs at it from compare 0 on:
# the loop's own lock code, or one unit below it in the integral run.
INTEGRAL_UNITS = -1
# Score both responses from compare 1 on: five compares, four of them after the last reference move
JUDGED = range(1, HOLD_COMPARES)
# Proportional gains of the model variants that each comparison must fail by more than its limit
OTHER_GAINS = {"gain0": 0.0, "gain_half": 0.5, "gain2": 2.0}
SCORE_LIMIT_PCT = 20.0
# The loop's own lock code keeps the unstimulated run within this error change a compare
DRIFT_LIMIT = 0.3e-12
# The detector's zero may sit anywhere inside the specification's static phase error, so smaller
# errors measured at the detector's input nodes are not judged for sign.
SIGN_RESOLUTION = 6e-12
# Every loop run shortens the reference cycle before the release from 4 ns to 1 ns: the codes load before
# edge 0, and the transistor ring settles on them within 0.8 ns (the behavioural ring at once).
FIRST_CYCLE_CUT = 3e-9
# The pre-run holds the first compare's reference edge back this long, so that the first divider edge and
# the ring before it run undisturbed, and it stops before that reference edge arrives
PRERUN_HOLD_BACK = 0.6e-9
# Ring period after the release, from 0.3 ns after it to this long before the first divider edge
PERIOD_MARGIN = 0.3e-9
# Thermometer bits saved below and above the hold runs' codes
HOLD_BITS_BELOW = 2
HOLD_BITS_ABOVE = 2
# Ring periods after the ring edge that makes a divider edge before the period between pulses is read
SPLIT_SETTLE = 3
# Lock bounds of the specification's cold start, held by every error of the settling run's last 100 ns
LOCK_PHASE_PS = 20.0
LOCK_FREQ_PPM = 100.0


def edge_time(index, cut=0.0):
    """Time of reference edge index; cut shortens the first cycle."""
    return 1e-9 + index / loop.F_REF - (cut if index >= 1 else 0.0)


def check_release(release, cut=0.0):
    """Fail unless div_rst fell once, between the expected reference edge and the next."""
    if release.size != 1 or not edge_time(RELEASE_EDGE, cut) < release[0] < edge_time(RELEASE_EDGE + 1, cut):
        raise ngspice.SimulationError(f"div_rst fell at {release} s, not once after reference edge {RELEASE_EDGE}")


def settling(fit_result, vdd, folder):
    """The settling run, its lock figures and the logic's sequence through acquire into track."""
    gains = cosim.product_gains()
    began = time.monotonic()
    preset = min(fit_result.lock_code + OFFSET_UNITS, 64.0)
    result = loop.settle(fit_result, folder, vdd, cycles=SETTLE_CYCLES, step=PHASE_STEP, ki=gains["ki"],
                         offset=preset - fit_result.lock_code, release_edge=RELEASE_EDGE,
                         acquire_gain=gains["acquire_gain"], acquire_dwell=SETTLE_DWELL, cut=FIRST_CYCLE_CUT,
                         track_cycles=SETTLE_TRACK_CYCLES)
    wall = time.monotonic() - began
    check_release(result["release"], FIRST_CYCLE_CUT)

    # Fail unless the logic tracked at KI's gain over the whole window that lock_figures measures
    window_start = min(result["ref"][-1], result["div"][-1]) - WINDOW
    found = loop.check_window(result, window_start, vdd, gains["ki"], gains["acquire_gain"])
    figures = measure.lock_figures(result["ref"], result["div"], result["dco"], N_DIV, loop.F_REF, WINDOW)
    window_edge = int(np.searchsorted(result["ref"], window_start))
    times, errors = measure.phase_errors(result["ref"], result["div"])
    after = times > result["release"][0]
    first = errors[after][0]
    outside = times[after][np.abs(errors[after]) > 20e-12]
    settled = (outside[-1] - result["release"][0]) if outside.size else 0.0
    loop.log(f"settling run: ACQUIRE from reference edge {found['acquire_edge']} at gain {gains['acquire_gain']} "
             f"(dwell {SETTLE_DWELL}, reset {gains['acquire_dwell']}), gain raised on edges "
             f"{', '.join(str(edge) for edge in found['gain_edges'][1:-1])}; acquire ended and TRACK began at gain "
             f"{gains['ki']} on reference edge {found['track_edge']} ({found['track_time'] * 1e9:.1f} ns, "
             f"{found['track_edge'] - found['acquire_edge']} cycles of acquire) at integral "
             f"{found['track_integral']:.3f} units ({fit_result.lock_code:.3f} fitted); the measured window starts on "
             f"edge {window_edge}, {window_edge - found['track_edge']} cycles into track")
    loop.log(f"settling run: first error {first * 1e12:.1f} ps, last error above 20 ps at {settled * 1e9:.1f} ns "
             f"after release" + ("" if result["release"][0] + settled < window_start else " (inside the window)")
             + f", over the last 100 ns {figures['lock_phase'] * 1e12:.2f} ps and {figures['lock_freq_ppm']:.1f} ppm, "
             f"{wall:.0f} s")
    return {"lock_phase_ps": figures["lock_phase"] * 1e12, "lock_freq_ppm": figures["lock_freq_ppm"],
            "settle_first_error_ps": first * 1e12, "settle_time_ns": settled * 1e9,
            "settle_mean_phase_ps": figures["mean_phase"] * 1e12, "settle_wall_s": wall,
            "settle_track_edge": found["track_edge"],
            "settle_acquire_cycles": found["track_edge"] - found["acquire_edge"],
            "settle_track_cycles": window_edge - found["track_edge"]}


def level_at(wave, moment, vdd):
    """Logic level of a wave at one moment."""
    return int(np.interp(moment, *wave) > vdd / 2)


def loop_code(loop_model, period, whole, zero):
    """The transistor loop's own lock code: the code at which N ring periods and the proportional path's change
    at a placed edge (zero error) make one reference period, from the ring period measured at a whole code.

    The model's band line gives the period per unit; its proportional path gives the pair's change at the PFD's
    zero, so only the ring's period comes from the run.
    """
    correction = model.proportional(loop_model, -zero)
    target = (1 / loop_model.f_ref - correction) / loop_model.n
    return whole + (target - period) / loop_model.unit_s


def prerun(fit_result, tables, vdd, folder):
    """Run the all-transistor deck at the fitted code up to the first divider edge, with the first compare's
    reference edge held back. Returns the reference move that puts that edge on the first divider edge, the
    transistor loop's own lock code and the pre-run's figures."""
    compiled = cosim.compile_logic(folder, "logic_prerun", fit_result.band, fit_result.ptrim, fit_result.lock_code,
                                   KI, N_DIV // 2, run=False)
    first = RELEASE_EDGE + 1
    stop = edge_time(first, FIRST_CYCLE_CUT) + PRERUN_HOLD_BACK - 0.05e-9
    loop.log(f"pre-run: all-transistor deck to {stop * 1e9:.2f} ns at the fitted code {fit_result.lock_code:.2f}, "
             f"reference edge {first} held back {PRERUN_HOLD_BACK * 1e9:.1f} ns")
    began = time.monotonic()
    ngspice.simulate(loop.transistor_body(compiled, vdd, stop, shifts=[(1, -FIRST_CYCLE_CUT), (first, PRERUN_HOLD_BACK)],
                                          data="prerun.txt"), folder, "prerun", minutes=30)
    wall = time.monotonic() - began
    waves = loop.read_waves(Path(folder) / "prerun.txt", loop.TRANSISTOR_WAVES + ["supply"])
    half = vdd / 2
    release = measure.crossings(*waves["div_rst"], half, rising=False)
    check_release(release, FIRST_CYCLE_CUT)
    ring = measure.crossings(*waves["ring"], half)
    div = measure.crossings(*waves["div_clk"], half)
    div = div[div > release[0]]
    if div.size == 0:
        raise ngspice.SimulationError(f"the pre-run shows no divider edge after the release by {stop * 1e9:.2f} ns")

    # Place the reference edge on the first divider edge, through the buffer's own delay
    source = measure.crossings(*waves["ref_source"], half)
    buffer = measure.buffer_delay(source, measure.crossings(*waves["ref_clk"], half))
    move = div[0] - (edge_time(first, FIRST_CYCLE_CUT) + 0.5 * loop.EDGE + buffer)
    if abs(move) > 0.4 / loop.F_REF:
        raise ngspice.SimulationError(f"the first divider edge lies {move * 1e12:.0f} ps from reference edge {first}")

    # Take the ring period between the release and the first divider edge, at the whole code then in effect
    period = hold.ring_period(ring, release[0] + PERIOD_MARGIN, div[0] - PERIOD_MARGIN)
    whole = (round(fit_result.lock_code * 1024) >> 10) + level_at(waves["dith"], release[0] + PERIOD_MARGIN, vdd)
    loop_model = model.build(tables, N_DIV, fit_result.band, fit_result.ptrim)
    own = loop_code(loop_model, period, whole, float(tables["pfd_zero_s"]))
    fitted_period = loop_model.period0_s + loop_model.unit_s * whole
    loop.log(f"pre-run: ring period {period * 1e12:.3f} ps at code {whole} after the release against "
             f"{fitted_period * 1e12:.3f} ps fitted, so the loop's own lock code is {own:.2f} against "
             f"{fit_result.lock_code:.2f} fitted; first divider edge at {div[0] * 1e9:.4f} ns, reference buffer "
             f"{buffer * 1e12:.1f} ps, reference moved {move * 1e12:+.1f} ps, {wall:.0f} s")
    if not (0 <= own + INTEGRAL_UNITS and own <= dco.UNITS):
        raise ngspice.SimulationError(f"the loop's own lock code {own:.2f} leaves no room for a step of "
                                      f"{INTEGRAL_UNITS} unit inside 0 to {dco.UNITS}")
    return move, own, {"tr_prerun_wall_s": wall, "tr_prerun_ns": stop * 1e9, "tr_reference_move_ps": move * 1e12,
                       "tr_prerun_period_ps": period * 1e12, "tr_fitted_period_ps": fitted_period * 1e12,
                       "tr_loop_code": own, "tr_code_gap_units": own - fit_result.lock_code}


def transistor_run(compiled, vdd, folder, name, move, steps, compares, extra=()):
    """One all-transistor run from the placed edge: its waves after the release, phase errors and count errors.
    extra names top-level nets saved beside the probed vectors."""
    first = RELEASE_EDGE + 1
    shifts = [(1, -FIRST_CYCLE_CUT), (first, move)] + [(first + index, step) for index, step in steps]
    stop = edge_time(first + compares - 1, FIRST_CYCLE_CUT) + move + sum(step for _, step in steps) + 0.3e-9
    loop.log(f"{name} run: {compares} compares to {stop * 1e9:.2f} ns"
             + "".join(f", reference step {step * 1e12:+.0f} ps at compare {index}" for index, step in steps))
    began = time.monotonic()
    ngspice.simulate(loop.transistor_body(compiled, vdd, stop, shifts=shifts, data=f"{name}.txt", extra=extra),
                     folder, name, minutes=60)
    wall = time.monotonic() - began
    waves = loop.read_waves(Path(folder) / f"{name}.txt", loop.TRANSISTOR_WAVES + ["supply"] + list(extra))
    half = vdd / 2
    ref = measure.crossings(*waves["ref_clk"], half)
    div = measure.crossings(*waves["div_clk"], half)
    ring = measure.crossings(*waves["ring"], half)
    release = measure.crossings(*waves["div_rst"], half, rising=False)
    check_release(release, FIRST_CYCLE_CUT)

    # Judge the compares from the placed edge on
    ref = ref[ref > release[0]]
    if ref.size < compares:
        raise ngspice.SimulationError(f"the {name} run holds {ref.size} reference edges after the release; "
                                      f"{compares} are needed")
    times, errors = measure.phase_errors(ref, div)
    if times.size < compares or times[0] != ref[0]:
        raise ngspice.SimulationError(f"only {times.size} of the {compares} compares of the {name} run found a "
                                      f"divider edge")
    paired = np.array([div[np.argmin(np.abs(div - edge))] for edge in times[:compares]])

    # Count DCO cycles between divider edges, because in lock a ring edge can sit on a reference edge
    counted = measure.count_errors(measure.divider_windows(div[div > ref[0] - 0.5 / loop.F_REF], ring), ring, N_DIV)
    simulated = float(waves["supply"][0][-1])
    loop.log(f"{name} run: phase errors {', '.join(f'{error * 1e12:.2f}' for error in errors)} ps; {counted} count "
             f"errors, {wall:.0f} s for {simulated * 1e9:.1f} ns")
    return dict(waves=waves, ref=ref[:compares], div=paired, ring=ring, times=times, errors=errors[:compares],
                counted=counted, wall=wall, simulated=simulated, release=release[0])


def hold_bits(lowest, highest):
    """(lowest saved thermometer bit, names of the saved bits) around codes from lowest to highest units."""
    base = max(int(np.floor(lowest)) - HOLD_BITS_BELOW, 0)
    top = min(int(np.floor(highest)) + 1 + HOLD_BITS_ABOVE, 63)
    return base, [f"therm{bit}" for bit in range(base, top + 1)]


def run_codes(run, base, bits, vdd):
    """Integral code of each compare's ring cycles, read just after its reference edge, and the whole units."""
    waves = run["waves"]
    time_axis = waves["dith"][0]
    therm = [waves[name][1] for name in bits]
    moments = run["ref"][:HOLD_COMPARES - 1] + 0.3e-9
    codes = hold.codes_at(moments, time_axis, therm, waves["dith"][1], base, vdd)
    units = hold.codes_at(moments, time_axis, therm, np.zeros_like(time_axis), base, vdd)
    return codes, units


def split_table(name, run, loop_model, period_at, codes, zero, delay, handover, code_before, gain_label="model"):
    """The error change of each compare split into the ring's jump, the ring period and the divider delay,
    measured and as the model predicts them from the measured error. Returns each term's gaps, measured less
    model, compare by compare."""
    found = hold.split_changes(run["ring"], run["div"], run["ref"], N_DIV, delay, loop.F_REF, settle=SPLIT_SETTLE)
    errors = run["errors"]
    gaps = {"jump": [], "period": [], "delay": []}
    for k in range(errors.size - 1):
        # Count the handover into the jump: the code changes within the ring periods the jump spans
        before = code_before if k == 0 else codes[k - 1]
        jump_model = (model.proportional(loop_model, errors[k] - zero)
                      + hold.handover_change(handover, errors[k], period_at(before), period_at(codes[k])))
        period_model = N_DIV * period_at(codes[k]) - 1 / loop.F_REF
        measured = (found["jump"][k], found["period"][k], found["delay"][k])
        predicted = (jump_model, period_model, 0.0)
        for key, value, expected in zip(gaps, measured, predicted):
            gaps[key].append(value - expected)
        residual = errors[k + 1] - errors[k] - (sum(measured) - found["reference"][k])
        loop.log(f"split, {name} run, compare {k} to {k + 1} (error {errors[k] * 1e12:+.2f} ps, code {codes[k]}): "
                 f"jump {measured[0] * 1e12:+.3f} ({gain_label} {jump_model * 1e12:+.3f}), period term "
                 f"{measured[1] * 1e12:+.3f} ({gain_label} {period_model * 1e12:+.3f}), divider delay change "
                 f"{measured[2] * 1e12:+.3f} ({gain_label} 0), reference {found['reference'][k] * 1e12:+.3f}, "
                 f"residual {residual * 1e12:+.4f} ps")
    return gaps


def hold_figures(runs, tables, fit_result, own, vdd, zero, saved):
    """The hold runs against the model: each response (stimulated less unstimulated errors) scored on the
    proportional path's correction, the same scores of the model with its proportional gain scaled, and the
    error changes split into their terms. saved is hold_bits() of the thermometer bits the runs saved."""
    quiet, phase, integral = runs["quiet"], runs["phase"], runs["integral"]
    base, bits = saved
    loop_model = model.build(tables, N_DIV, fit_result.band, fit_result.ptrim)

    # Take the ring period between the release and the first compare, at the fitted code all three ran at
    span = (quiet["release"] + PERIOD_MARGIN, quiet["ref"][0] - PERIOD_MARGIN)
    period = hold.ring_period(quiet["ring"], *span)
    before = hold.codes_at([sum(span) / 2], quiet["waves"]["dith"][0], [quiet["waves"][name][1] for name in bits],
                           quiet["waves"]["dith"][1], base, vdd)[0]

    def period_at(code):
        return period + loop_model.unit_s * (code - before)

    # Read each run's codes and check its whole units
    codes = {}
    for name, run, units_expected in (("quiet", quiet, own), ("phase", phase, own),
                                      ("integral", integral, own + INTEGRAL_UNITS)):
        codes[name], units = run_codes(run, base, bits, vdd)
        whole = round(units_expected * 1024) >> 10
        if not np.all(units == whole):
            raise ngspice.SimulationError(f"{name} run: the integral's whole units read {units.tolist()}, not {whole}")

    # Take the code's switching delay after the reference edge from every run's code bits
    switch = hold.switch_delay([(run["ref"], run["waves"]["dith"][0], [run["waves"][name][1] for name in bits + ["dith"]])
                                for run in runs.values()], vdd)
    handover = float(tables["div_delay_s"]) + switch

    # Form the measured responses against the unstimulated run
    moves = np.zeros(HOLD_COMPARES)
    for index, step in REFERENCE_STEPS:
        moves[index] = step
    start = quiet["errors"][0]
    measured_phase = phase["errors"] - quiet["errors"]
    measured_integral = integral["errors"] - quiet["errors"]
    if abs(measured_integral[0]) > 0.05e-12 or abs(measured_phase[0] + moves[0]) > 0.5e-12:
        raise ngspice.SimulationError(f"the runs part before their stimuli act: compare 0 differs by "
                                      f"{measured_integral[0] * 1e12:+.3f} ps (integral run) and "
                                      f"{(measured_phase[0] + moves[0]) * 1e12:+.3f} ps beyond the move (phase run)")
    # Take compare 0 of the integral run as the common start: the step acts only from compare 0 on
    measured_integral[0] = 0.0

    # Score the model and its scaled variants
    def responses(gain):
        common = dict(gain=gain, handover=handover, code_before=before)
        quiet_model = hold.predict(loop_model, start, codes["quiet"], period_at, zero, **common)
        phase_model = hold.predict(loop_model, start - moves[0], codes["phase"], period_at, zero, moves=moves, **common)
        integral_model = hold.predict(loop_model, start, codes["integral"], period_at, zero, **common)
        return phase_model - quiet_model, integral_model - quiet_model

    scores = {}
    for label, gain in [("", 1.0)] + [(f"_{name}", value) for name, value in OTHER_GAINS.items()]:
        phase_model, integral_model = responses(gain)
        scores[f"phase_step_err_pct{label}"] = hold.phase_step_score(measured_phase, phase_model, moves, JUDGED)
        scores[f"int_step_err_pct{label}"] = hold.integral_step_score(measured_integral, integral_model, JUDGED)
        if gain == 1.0:
            loop.log("hold runs: phase-step response measured " + ", ".join(f"{e * 1e12:.2f}" for e in measured_phase)
                     + " ps, model " + ", ".join(f"{e * 1e12:.2f}" for e in phase_model) + " ps")
            loop.log("hold runs: integral-step response measured "
                     + ", ".join(f"{e * 1e12:.3f}" for e in measured_integral) + " ps, model "
                     + ", ".join(f"{e * 1e12:.3f}" for e in integral_model) + " ps")
    for kind in ("phase_step", "int_step"):
        others = [scores[f"{kind}_err_pct_{name}"] for name in OTHER_GAINS]
        scores[f"{kind}_least_other_pct"] = min(others)
        loop.log(f"hold runs: {kind.replace('_', ' ')} {scores[f'{kind}_err_pct']:.1f} %; the model with its "
                 f"proportional gain at " + ", ".join(f"{value:g}" for value in OTHER_GAINS.values()) + " times scores "
                 + ", ".join(f"{value:.1f}" for value in others) + " %"
                 + ("" if min(others) > SCORE_LIMIT_PCT else f" (one within {SCORE_LIMIT_PCT:g} %: the comparison "
                                                              f"cannot fail)"))

    # Split every compare's error change into its terms
    delay = float(tables["div_delay_s"])
    gaps = {"jump": [], "period": [], "delay": []}
    for name, run in (("quiet", quiet), ("phase", phase), ("integral", integral)):
        for key, values in split_table(name, run, loop_model, period_at, codes[name], zero, delay, handover,
                                       before).items():
            gaps[key] += values
    means = {key: float(np.mean(values)) for key, values in gaps.items()}
    gaps = {key: float(np.max(np.abs(values))) for key, values in gaps.items()}
    drift = (quiet["errors"][-1] - quiet["errors"][0]) / (HOLD_COMPARES - 1)
    loop.log(f"hold runs: ring period {period * 1e12:.3f} ps at code {before} before the first compare, unit "
             f"{loop_model.unit_s * 1e15:.1f} fs, PFD zero in the loop {zero * 1e12:+.2f} ps (fit "
             f"{tables['pfd_zero_s'] * 1e12:+.2f} ps), code switching {switch * 1e12:.1f} ps after the reference "
             f"edge; codes {codes['quiet'].tolist()} and {codes['integral'].tolist()}; "
             f"the unstimulated run drifts {drift * 1e12:+.3f} ps a compare"
             + (f" (over {DRIFT_LIMIT * 1e12:.1f})" if abs(drift) > DRIFT_LIMIT else "")
             + "; measured less model, mean and largest: " + ", ".join(
                 f"{key} {means[key] * 1e12:+.3f} and {gaps[key] * 1e12:.3f}" for key in gaps) + " ps")
    scores.update({"hold_first_error_ps": start * 1e12, "hold_period_ps": period * 1e12, "hold_zero_ps": zero * 1e12,
                   "hold_drift_ps": drift * 1e12, "hold_switch_ps": switch * 1e12, "split_jump_gap_ps": gaps["jump"] * 1e12,
                   "split_period_gap_ps": gaps["period"] * 1e12, "split_delay_gap_ps": gaps["delay"] * 1e12,
                   "split_jump_mean_ps": means["jump"] * 1e12, "split_period_mean_ps": means["period"] * 1e12,
                   "split_delay_mean_ps": means["delay"] * 1e12})
    return scores


def transistor(fit_result, vdd, folder, tables):
    """The three hold runs, from the same placed edge at the loop's own lock code: the unstimulated run's count,
    spur, power and lock phase, the phase run's sign check, every run's count check, and both responses against
    the model."""
    folder = Path(folder)
    move, own, figures = prerun(fit_result, tables, vdd, folder)
    compiled = {name: cosim.compile_logic(folder, f"logic_{name}", fit_result.band, fit_result.ptrim,
                                          fit_result.lock_code, KI, N_DIV // 2, run=False, step_edge=RELEASE_EDGE,
                                          step_integral=code)
                for name, code in (("held", own), ("stepped", own + INTEGRAL_UNITS))}
    loop.log(f"hold runs: band {fit_result.band}, ptrim {fit_result.ptrim}, integral {own:.2f} (the loop's own) and "
             f"{own + INTEGRAL_UNITS:.2f} written on the release edge; unstimulated, phase and integral runs side by "
             f"side")
    saved = hold_bits(min(own + INTEGRAL_UNITS, fit_result.lock_code), max(own, fit_result.lock_code))
    bits = saved[1]
    plans = {"quiet": (compiled["held"], []), "phase": (compiled["held"], REFERENCE_STEPS),
             "integral": (compiled["stepped"], [])}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(plans)) as pool:
        jobs = {name: pool.submit(transistor_run, logic, vdd, folder, name, move, steps, HOLD_COMPARES, bits)
                for name, (logic, steps) in plans.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    quiet, phase = runs["quiet"], runs["phase"]

    # Take the PFD's zero in the loop from every run's compares; the phase run's span both signs
    half = vdd / 2
    compares = [hold.window_delays(run["times"], run["errors"], measure.pulses(*run["waves"]["upp"], half),
                                   measure.pulses(*run["waves"]["dnp"], half)) for run in runs.values()]
    zero = hold.loop_zero(*(np.concatenate(parts) for parts in zip(*compares)))
    figures.update(hold_figures(runs, tables, fit_result, own, vdd, zero, saved))

    # Read the lock phase: upp and dnp rise against the ring node's rises over the unstimulated run's compares
    ref, ring, waves = quiet["ref"], quiet["ring"], quiet["waves"]
    rises = {}
    for name in ("upp", "dnp"):
        starts = measure.pulses(*waves[name], half)[:, 0]
        starts = starts[(starts > ref[0] - 0.5e-9) & (starts < ring[-1])]
        rises[name] = measure.circular_mean(measure.edge_phases(ring, starts))
    predicted = dco.lock_phase(tables["lock_delay_s"], N_DIV, loop.F_REF)
    gap = measure.phase_gap(rises["dnp"], predicted)
    loop.log(f"lock phase at N = {N_DIV}: dnp rises {rises['dnp']:.3f} and upp {rises['upp']:.3f} of a period after "
             f"the ring's rise in the unstimulated run, {predicted:.3f} predicted from the fitted delays "
             f"({tables['lock_delay_s'] * 1e12:.1f} ps), gap {gap:+.3f}" + (" (over 0.03)" if abs(gap) > 0.03 else ""))
    figures.update({"tr_lock_phase_dnp": rises["dnp"], "tr_lock_phase_upp": rises["upp"],
                    "fit_lock_phase": predicted, "lock_phase_gap": gap})

    # Take spur and power over the unstimulated run's compares
    # Take the ring edges on both sides of the span too, so they span the whole reference periods that the
    # spur fit trims them to
    last = HOLD_COMPARES - 1
    before, past = ring[ring <= ref[0]], ring[ring > ref[last]]
    if before.size == 0 or past.size == 0:
        raise ngspice.SimulationError("the unstimulated run holds no ring edge before its first or after its last "
                                      "compare")
    inside = (ring >= before[-1]) & (ring <= past[0])
    spur = measure.reference_spur_dbc(ring[inside], loop.F_REF)
    power = measure.average_power(*waves["supply"], vdd, ref[0], ref[last])

    # Judge signs over the phase run from its first reference move on
    waves = phase["waves"]
    up = measure.pulses(*waves["upp"], half)
    dn = measure.pulses(*waves["dnp"], half)
    wrong, judged = measure.sign_errors(phase["ref"][REFERENCE_STEPS[0][0]:], phase["div"], up, dn, *waves["early"],
                                        half, SIGN_RESOLUTION)
    counted = sum(run["counted"] for run in runs.values())
    loop.log(f"hold runs: {counted} count errors, {wrong} sign errors in {judged} judged cycles, spur {spur:.1f} dBc, "
             f"power {power * 1e3:.2f} mW")
    errors = np.concatenate([quiet["errors"], phase["errors"]])
    figures.update({"tr_count_errors": counted, "tr_sign_errors": wrong,
                    "tr_judged_cycles": judged, "ref_spur_dbc": spur, "power_mw": power * 1e3,
                    "tr_first_error_ps": quiet["errors"][0] * 1e12,
                    "tr_phase_max_ps": float(np.max(np.abs(errors))) * 1e12})
    for name, run in runs.items():
        figures.update({f"tr_{name}_wall_s": run["wall"], f"tr_{name}_ns": run["simulated"] * 1e9,
                        f"tr_{name}_ns_per_minute": run["simulated"] * 1e9 / (run["wall"] / 60)})
    return figures


def settling_only(fitted, vdd, folder, figures):
    """The settling run alone, its figures, ngspice usage and whether the loop locked."""
    figures.update(settling(fitted, vdd, folder / "settle"))
    figures.update(ngspice.usage_figures("ngspice"))
    locked = figures["lock_phase_ps"] <= LOCK_PHASE_PS and figures["lock_freq_ppm"] <= LOCK_FREQ_PPM
    figures["locked"] = int(locked)
    loop.log(f"settling run: {'locked' if locked else 'not locked'}, {figures['lock_phase_ps']:.2f} ps and "
             f"{figures['lock_freq_ppm']:.1f} ppm over the last 100 ns against {LOCK_PHASE_PS:g} ps and "
             f"{LOCK_FREQ_PPM:g} ppm (behavioural DCO and dividers fitted at this corner, transistor refbuf, pfd and "
             f"bbpd, logic co-simulated); the all-transistor hold runs were not run")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settling-only", action="store_true",
                        help="after the fits, run the settling run alone and print whether the loop locked")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    settings = dco.environment()
    vdd = settings["vdd"]
    loop.log(f"corner {settings['corner']}, {vdd} V, {settings['temp']} C")

    # Fit the blocks and cold-start the logic as the model bench does, at this run's N alone
    began = time.monotonic()
    tables, _, fitted = model.corner_fits(vdd, folder, settings["corner"], n=N_DIV, n_values=(N_DIV,),
                                          pulse_n=(N_DIV,))
    loop.log(f"fit: band {fitted.band}, ptrim {fitted.ptrim} from the logic's trim, lock code {fitted.lock_code:.2f}, "
             f"{(time.monotonic() - began) / 60:.1f} min")
    figures = {"fit_band": fitted.band, "fit_ptrim": fitted.ptrim, "fit_lock_code": fitted.lock_code,
               "fit_unit_ps": fitted.period_unit * 1e12, "fit_k_up": fitted.s_up, "fit_k_dn": fitted.s_dn,
               "fit_overlap_ps": tables["pfd_overlap_s"] * 1e12, "fit_div_delay_ps": fitted.div_delay * 1e12,
               "fit_wall_s": time.monotonic() - began}
    if arguments.settling_only:
        settling_only(fitted, vdd, folder, figures)
        return

    # Run the two loop runs side by side; they share only the fit
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling, fitted, vdd, folder / "settle")
        transistor_job = pool.submit(transistor, fitted, vdd, folder / "transistor", tables)
        figures.update(settle_job.result())
        figures.update(transistor_job.result())
    figures.update(ngspice.usage_figures("ngspice"))
    loop.log("lock_phase_ps and lock_freq_ppm come from the settling run (behavioural DCO and dividers fitted at this "
             "corner, transistor refbuf, pfd and bbpd, logic co-simulated); tr_*, ref_spur_dbc and power_mw from the "
             "all-transistor hold runs, started at the loop's own lock code")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, fits.FitError, model.ModelError, dco.DcoError, ValueError, KeyError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
