"""Closed-loop bench: fits, settling run and all-transistor run"""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import cosim, dco, fits, hold, loop, measure, model, ngspice  # noqa: E402

N_DIV = 20
KI = 2
OFFSET_UNITS = 10.0
PHASE_STEP = -250e-12
SETTLE_CYCLES = 90
WINDOW = 100e-9
# The wrapper boots the logic before reference edge 0, so the sequencer loads the codes on edge 0
# and releases div_rst on edge 1.
RELEASE_EDGE = 1
# The run-mode compares go as two runs of five, side by side after one pre-run, because one run of
# ten would be the longest chain of CI (over 40 minutes at ff): the quiet run's four undisturbed
# cycles give spur and power, the steps run's reference moves give the sign check, and both runs
# give the count check.
QUIET_COMPARES = 5
UNDISTURBED = 4
STEP_COMPARES = 5
# Reference moves of the steps run (compare index, seconds): later on the placed edge itself, then
# earlier, each above the static phase limit, the second large enough to turn the error's sign. The
# sampled sign of a compare is read before the next reference edge, so the last compare of a run is
# not judged: compares 0 to 3 are.
REFERENCE_STEPS = [(0, 20e-12), (1, -50e-12)]
# The detector's zero may sit anywhere inside the specification's static phase error, so smaller
# errors measured at the detector's input nodes are not judged for sign.
SIGN_RESOLUTION = 6e-12
# Judge signs from the first reference move on. Before it the loop rests at the detector's own zero,
# which at ss lies about 7 ps from the crossings of the detector's input nodes.
FIRST_JUDGED = REFERENCE_STEPS[0][0]
# The all-transistor runs shorten the reference cycle before the release from 4 ns to 2 ns: the
# codes load on edge 0, and the ring settles on them within 0.8 ns. The settling run keeps 4 ns.
FIRST_CYCLE_CUT = 2e-9
# Ring period over this span before the release, which begins 1 ns after the codes load
PERIOD_SPAN = 1.0e-9
# The hold run: the reference moves 10 ps later on compare 0, whose reference edge also writes the integral
# one unit down; the ring runs at it from compare 1 on, so compare 2 is the first error it moves. The phase
# step is judged over compares 0 and 1 and the integral step over compares 2 to 4. Both errors stay on the DN
# side. Five compares keep the run as long as the quiet and steps runs, which set the end of CI at ff.
HOLD_COMPARES = 5
HOLD_PHASE_STEP = 10e-12
HOLD_WRITE = 0
HOLD_UNITS = -1
HOLD_PHASE_JUDGED = range(0, HOLD_WRITE + 2)
HOLD_STEP_JUDGED = range(HOLD_WRITE + 2, HOLD_COMPARES)
# Thermometer bits saved below and above the hold run's codes
HOLD_BITS_BELOW = 2
HOLD_BITS_ABOVE = 2


def edge_time(index, cut=0.0):
    """Time of reference edge index; cut shortens the first cycle."""
    return 1e-9 + index / loop.F_REF - (cut if index >= 1 else 0.0)


def check_release(release, cut=0.0):
    """Fail unless div_rst fell once, between the expected reference edge and the next."""
    if release.size != 1 or not edge_time(RELEASE_EDGE, cut) < release[0] < edge_time(RELEASE_EDGE + 1, cut):
        raise ngspice.SimulationError(f"div_rst fell at {release} s, not once after reference edge {RELEASE_EDGE}")


def settling(fit_result, vdd, folder):
    """The settling run and its lock figures."""
    began = time.monotonic()
    preset = min(fit_result.lock_code + OFFSET_UNITS, 64.0)
    result = loop.settle(fit_result, folder, vdd, cycles=SETTLE_CYCLES, step=PHASE_STEP, ki=KI,
                         offset=preset - fit_result.lock_code, release_edge=RELEASE_EDGE)
    wall = time.monotonic() - began
    check_release(result["release"])
    figures = measure.lock_figures(result["ref"], result["div"], result["dco"], N_DIV, loop.F_REF, WINDOW)
    times, errors = measure.phase_errors(result["ref"], result["div"])
    after = times > result["release"][0]
    first = errors[after][0]
    outside = times[after][np.abs(errors[after]) > 20e-12]
    settled = (outside[-1] - result["release"][0]) if outside.size else 0.0
    loop.log(f"settling run: first error {first * 1e12:.1f} ps, last error above 20 ps at {settled * 1e9:.1f} ns "
             f"after release, over the last 100 ns {figures['lock_phase'] * 1e12:.2f} ps and "
             f"{figures['lock_freq_ppm']:.1f} ppm, {wall:.0f} s")
    return {"lock_phase_ps": figures["lock_phase"] * 1e12, "lock_freq_ppm": figures["lock_freq_ppm"],
            "settle_first_error_ps": first * 1e12, "settle_time_ns": settled * 1e9,
            "settle_mean_phase_ps": figures["mean_phase"] * 1e12, "settle_wall_s": wall}


def level_at(wave, moment, vdd):
    """Logic level of a wave at one moment."""
    return int(np.interp(moment, *wave) > vdd / 2)


def place_reference(fit_result, vdd, folder, compiled, restart):
    """Run the deck up to the release and return the reference move that puts edge RELEASE_EDGE + 1 on the first
    divider edge, with the pre-run's figures."""
    stop = edge_time(RELEASE_EDGE, FIRST_CYCLE_CUT) + 0.6e-9
    loop.log(f"pre-run: all-transistor deck to {stop * 1e9:.2f} ns")
    began = time.monotonic()
    ngspice.simulate(loop.transistor_body(compiled, vdd, stop, shifts=[(1, -FIRST_CYCLE_CUT)], data="prerun.txt"),
                     folder, "prerun", minutes=20)
    wall = time.monotonic() - began
    waves = loop.read_waves(Path(folder) / "prerun.txt", loop.TRANSISTOR_WAVES + ["supply"])
    half = vdd / 2
    release = measure.crossings(*waves["div_rst"], half, rising=False)
    check_release(release, FIRST_CYCLE_CUT)
    ring = measure.crossings(*waves["ring"], half)
    q2 = measure.crossings(*waves["q2"], half)

    # Take the ring period before the release and move it by the dither unit's change at the release
    steady = ring[(ring > release[0] - PERIOD_SPAN) & (ring < release[0])]
    period = 1 / measure.mean_frequency(steady)
    dither = level_at(waves["dith"], release[0] + 0.3e-9, vdd) - level_at(waves["dith"], release[0] - 0.3e-9, vdd)
    period += dither * fit_result.period_unit

    # Predict the first divider edge from the ring edge that starts the prescaler
    # The restart bench counts ring periods to the ring edge just before the divider edge, so a fitted
    # delay of more than one period takes whole periods from that count. The fit drives the prescaler
    # with sharper edges than the ring's own, so the prescaler's extra lag here is added.
    restart_delay, restart_edges, restart_lag = restart
    edges = restart_edges + round((restart_delay - fit_result.div_delay) / period)
    start = ring[measure.restart_edge(release[0], ring, q2)]
    lag = q2[q2 > release[0]][0] - start
    predicted = start + edges * period + fit_result.div_delay + lag - restart_lag

    # Place the reference edge after the release on it, through the buffer's own delay
    source = measure.crossings(*waves["ref_source"], half)
    buffer = measure.buffer_delay(source, measure.crossings(*waves["ref_clk"], half))
    nominal = edge_time(RELEASE_EDGE + 1, FIRST_CYCLE_CUT) + 0.5 * loop.EDGE + buffer
    move = predicted - nominal
    loop.log(f"pre-run: release at {release[0] * 1e9:.4f} ns, ring period {period * 1e12:.3f} ps (dither change "
             f"{dither:+d}), prescaler started by the ring edge at {start * 1e9:.4f} ns and {lag * 1e12:.1f} ps late "
             f"against {restart_lag * 1e12:.1f} ps in the fit, first divider edge "
             f"expected at {predicted * 1e9:.4f} ns, reference buffer {buffer * 1e12:.1f} ps, reference moved "
             f"{move * 1e12:+.1f} ps, {wall:.0f} s")
    if abs(move) > 0.4 / loop.F_REF:
        raise ngspice.SimulationError(f"the first divider edge lies {move * 1e12:.0f} ps from reference edge "
                                      f"{RELEASE_EDGE + 1}")
    return move, {"tr_prerun_wall_s": wall, "tr_prerun_ns": stop * 1e9, "tr_reference_move_ps": move * 1e12}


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

    # Count DCO cycles between divider edges, because in lock a ring edge can sit on a reference edge
    counted = measure.count_errors(measure.divider_windows(div[div > ref[0] - 0.5 / loop.F_REF], ring), ring, N_DIV)
    simulated = float(waves["supply"][0][-1])
    loop.log(f"{name} run: phase errors {', '.join(f'{error * 1e12:.1f}' for error in errors)} ps; {counted} count "
             f"errors, {wall:.0f} s for {simulated * 1e9:.1f} ns")
    return dict(waves=waves, ref=ref, div=div, ring=ring, times=times, errors=errors, counted=counted, wall=wall,
                simulated=simulated, release=release[0])


def hold_bits(lock_code):
    """(lowest saved thermometer bit, names of the saved bits) around the hold run's codes."""
    low = min(lock_code, lock_code + HOLD_UNITS)
    high = max(lock_code, lock_code + HOLD_UNITS) + 1
    base = max(int(np.floor(low)) - HOLD_BITS_BELOW, 0)
    top = min(int(np.floor(high)) + HOLD_BITS_ABOVE, 63)
    return base, [f"therm{bit}" for bit in range(base, top + 1)]


def hold_comparison(run, tables, fit_result, vdd, zero):
    """Figures of the hold run against the model's per-cycle prediction at this corner's fits. zero is the PFD's
    zero in the loop, from the run-mode runs beside it."""
    waves, ref, errors = run["waves"], run["ref"], run["errors"]
    base, bits = hold_bits(fit_result.lock_code)
    time_axis = waves["dith"][0]
    therm = [waves[name][1] for name in bits]

    # Take the ring period between the release and the first compare, at the code it ran at
    # The running divider loads the ring differently from the divider held in reset, which moved the
    # period by about 130 ppm at tt, so the span before the release does not serve.
    span = (run["release"] + 0.3e-9, ref[0] - 0.3e-9)
    period = hold.ring_period(run["ring"], *span)
    before = hold.codes_at([sum(span) / 2], time_axis, therm, waves["dith"][1], base, vdd)[0]

    # Read the code of each compare's cycle just after its reference edge
    moments = ref[:HOLD_COMPARES - 1] + 0.3e-9
    codes = hold.codes_at(moments, time_axis, therm, waves["dith"][1], base, vdd)
    units = hold.codes_at(moments, time_axis, therm, np.zeros_like(time_axis), base, vdd)
    expected = np.where(np.arange(units.size) > HOLD_WRITE, units[0] + HOLD_UNITS, units[0])
    if not np.array_equal(units, expected):
        raise ngspice.SimulationError(f"hold run: the integral's whole units read {units.tolist()}, not "
                                      f"{expected.tolist()}")
    loop_model = model.build(tables, N_DIV, fit_result.band, fit_result.ptrim)
    unit = loop_model.unit_s

    def period_at(code):
        return period + unit * (code - before)

    # Predict the phase step from the first compare, with and without the step
    measured = errors[:HOLD_COMPARES]
    unstepped = codes.copy()
    unstepped[HOLD_WRITE + 1:] -= HOLD_UNITS
    phase_model = hold.predict(loop_model, measured[0], codes, period_at, zero)
    without_phase = hold.predict(loop_model, measured[0] + HOLD_PHASE_STEP, codes, period_at, zero)
    phase_pct = hold.step_error_pct(measured, phase_model, without_phase, HOLD_PHASE_JUDGED)

    # Predict the integral step from the last compare before it acts, with and without the step
    start = HOLD_STEP_JUDGED[0] - 1
    step_model = hold.predict(loop_model, measured[start], codes[start:], period_at, zero)
    without_step = hold.predict(loop_model, measured[start], unstepped[start:], period_at, zero)
    judged = [index - start for index in HOLD_STEP_JUDGED]
    step_pct = hold.step_error_pct(measured[start:], step_model, without_step, judged)

    # Carry the whole-run prediction through both steps as well, for the record
    whole_without = hold.predict(loop_model, measured[0], unstepped, period_at, zero)
    whole_pct = hold.step_error_pct(measured, phase_model, whole_without, HOLD_STEP_JUDGED)
    loop.log(f"hold run: ring period {period * 1e12:.3f} ps at code {before} before the first compare, unit "
             f"{unit * 1e15:.1f} fs, PFD zero in the loop {zero * 1e12:+.2f} ps (fit {tables['pfd_zero_s'] * 1e12:+.2f} "
             f"ps); codes {', '.join(str(int(c)) for c in codes)}")
    loop.log("hold run: measured " + ", ".join(f"{e * 1e12:.2f}" for e in measured) + " ps; model from compare 0 "
             + ", ".join(f"{e * 1e12:.2f}" for e in phase_model) + f" ps; model from compare {start} "
             + ", ".join(f"{e * 1e12:.2f}" for e in step_model) + f" ps; phase step {phase_pct:.1f} %, integral "
             f"step {step_pct:.1f} % ({whole_pct:.1f} % carried from compare 0)")
    return {"phase_step_err_pct": phase_pct, "int_step_err_pct": step_pct, "int_step_carried_err_pct": whole_pct,
            "hold_first_error_ps": measured[0] * 1e12, "hold_period_ps": period * 1e12,
            "hold_zero_ps": zero * 1e12}


def transistor(fit_result, vdd, folder, restart, tables):
    """The all-transistor runs, started in lock: the quiet run's spur and power, the steps run's sign check,
    both runs' count check and the hold run against the model. restart is the divider restart fit."""
    folder = Path(folder)
    compiled = cosim.compile_logic(folder, "logic_transistor", fit_result.band, fit_result.ptrim,
                                   fit_result.lock_code, KI, N_DIV // 2)
    held = cosim.compile_logic(folder, "logic_hold", fit_result.band, fit_result.ptrim, fit_result.lock_code, KI,
                               N_DIV // 2, run=False, step_edge=RELEASE_EDGE + 1 + HOLD_WRITE,
                               step_integral=fit_result.lock_code + HOLD_UNITS)
    move, figures = place_reference(fit_result, vdd, folder, compiled, restart)
    loop.log(f"all-transistor runs: band {fit_result.band}, integral {fit_result.lock_code:.2f}, ptrim "
             f"{fit_result.ptrim}, quiet, steps and hold runs side by side")
    _, bits = hold_bits(fit_result.lock_code)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        quiet_job = pool.submit(transistor_run, compiled, vdd, folder, "quiet", move, [], QUIET_COMPARES)
        steps_job = pool.submit(transistor_run, compiled, vdd, folder, "steps", move, REFERENCE_STEPS, STEP_COMPARES)
        hold_job = pool.submit(transistor_run, held, vdd, folder, "hold", move, [(0, HOLD_PHASE_STEP)],
                               HOLD_COMPARES, bits)
        quiet, steps, held_run = quiet_job.result(), steps_job.result(), hold_job.result()
    # Take the PFD's zero in the loop from the run-mode compares, whose errors span both signs
    half = vdd / 2
    compares = [hold.window_delays(run["times"], run["errors"], measure.pulses(*run["waves"]["upp"], half),
                                   measure.pulses(*run["waves"]["dnp"], half)) for run in (quiet, steps)]
    zero = hold.loop_zero(*(np.concatenate(parts) for parts in zip(*compares)))
    figures.update(hold_comparison(held_run, tables, fit_result, vdd, zero))

    # Read the lock phase: upp and dnp rise against the ring node's rises over the quiet run's compares
    ref, ring, waves = quiet["ref"], quiet["ring"], quiet["waves"]
    rises = {}
    for name in ("upp", "dnp"):
        starts = measure.pulses(*waves[name], half)[:, 0]
        starts = starts[(starts > ref[0] - 0.5e-9) & (starts < ring[-1])]
        rises[name] = measure.circular_mean(measure.edge_phases(ring, starts))
    predicted = dco.lock_phase(tables["lock_delay_s"], N_DIV, loop.F_REF)
    gap = measure.phase_gap(rises["dnp"], predicted)
    loop.log(f"lock phase at N = {N_DIV}: dnp rises {rises['dnp']:.3f} and upp {rises['upp']:.3f} of a period after "
             f"the ring's rise in the quiet run, {predicted:.3f} predicted from the fitted delays "
             f"({tables['lock_delay_s'] * 1e12:.1f} ps), gap {gap:+.3f}" + (" (over 0.03)" if abs(gap) > 0.03 else ""))
    figures.update({"tr_lock_phase_dnp": rises["dnp"], "tr_lock_phase_upp": rises["upp"],
                    "fit_lock_phase": predicted, "lock_phase_gap": gap})

    # Take spur and power over the quiet run's undisturbed compares
    # Take the ring edges on both sides of the undisturbed span too, so they span the whole
    # reference periods that the spur fit trims them to
    before, past = ring[ring <= ref[0]], ring[ring > ref[UNDISTURBED]]
    if before.size == 0 or past.size == 0:
        raise ngspice.SimulationError("the quiet run holds no ring edge before its first or after its last compare")
    inside = (ring >= before[-1]) & (ring <= past[0])
    spur = measure.reference_spur_dbc(ring[inside], loop.F_REF)
    power = measure.average_power(*waves["supply"], vdd, ref[0], ref[UNDISTURBED])

    # Judge signs over the steps run from its first reference move on
    half = vdd / 2
    waves = steps["waves"]
    up = measure.pulses(*waves["upp"], half)
    dn = measure.pulses(*waves["dnp"], half)
    wrong, judged = measure.sign_errors(steps["ref"][FIRST_JUDGED:], steps["div"], up, dn, *waves["early"], half,
                                        SIGN_RESOLUTION)
    counted = quiet["counted"] + steps["counted"] + held_run["counted"]
    loop.log(f"all-transistor runs: {counted} count errors, {wrong} sign errors in "
             f"{judged} judged cycles, spur {spur:.1f} dBc, power {power * 1e3:.2f} mW")
    errors = np.concatenate([quiet["errors"], steps["errors"]])
    figures.update({"tr_count_errors": counted, "tr_sign_errors": wrong,
                    "tr_judged_cycles": judged, "ref_spur_dbc": spur, "power_mw": power * 1e3,
                    "tr_first_error_ps": quiet["errors"][0] * 1e12,
                    "tr_phase_max_ps": float(np.max(np.abs(errors))) * 1e12})
    for name, run in (("quiet", quiet), ("steps", steps), ("hold", held_run)):
        figures.update({f"tr_{name}_wall_s": run["wall"], f"tr_{name}_ns": run["simulated"] * 1e9,
                        f"tr_{name}_ns_per_minute": run["simulated"] * 1e9 / (run["wall"] / 60)})
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    settings = dco.environment()
    vdd = settings["vdd"]
    loop.log(f"corner {settings['corner']}, {vdd} V, {settings['temp']} C")

    # Fit the divider restart beside the block fits, which it does not need
    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        restart_job = pool.submit(loop.divider_restart, vdd, folder / "transistor", loop.PERIOD_TARGET)
        # Fit the blocks and cold-start the logic as the model bench does, at this run's N alone
        tables, _, fitted = model.corner_fits(vdd, folder, settings["corner"], n=N_DIV, n_values=(N_DIV,),
                                              pulse_n=(N_DIV,))
        restart = restart_job.result()
    loop.log(f"fit: band {fitted.band}, ptrim {fitted.ptrim} from the logic's trim, lock code {fitted.lock_code:.2f}, "
             f"{(time.monotonic() - began) / 60:.1f} min")
    figures = {"fit_band": fitted.band, "fit_ptrim": fitted.ptrim, "fit_lock_code": fitted.lock_code,
               "fit_unit_ps": fitted.period_unit * 1e12, "fit_k_up": fitted.s_up, "fit_k_dn": fitted.s_dn,
               "fit_overlap_ps": tables["pfd_overlap_s"] * 1e12, "fit_div_delay_ps": fitted.div_delay * 1e12,
               "fit_wall_s": time.monotonic() - began}

    # Run the two loop runs side by side; they share only the fit
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling, fitted, vdd, folder / "settle")
        transistor_job = pool.submit(transistor, fitted, vdd, folder / "transistor", restart, tables)
        figures.update(settle_job.result())
        figures.update(transistor_job.result())
    figures.update(ngspice.usage_figures("ngspice"))
    loop.log("lock_phase_ps and lock_freq_ppm come from the settling run (behavioural DCO and dividers fitted at this "
             "corner, transistor refbuf, pfd and bbpd, logic co-simulated); tr_*, ref_spur_dbc and power_mw from the "
             "all-transistor run started in lock")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, fits.FitError, model.ModelError, dco.DcoError, ValueError, KeyError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
