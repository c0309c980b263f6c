"""Loop model bench: transistor fits, cold start, noise and the z-domain loop"""

import concurrent.futures
import multiprocessing
import os
import re
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import coldstart as startup  # noqa: E402
from coctick import dco, drift_model, fits, jitter, model, ngspice, noise  # noqa: E402
from coctick import drift as drifting  # noqa: E402

PHASES = ("start", "search", "check", "trim", "acquire", "lock_flag")
REGISTERS = Path(__file__).resolve().parents[1] / "rtl" / "coctick_ctrl.sv"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "coctick.limits.toml"
# 5.0 GHz from the 250 MHz reference
JITTER_N = 20
# Processes of the trimmed runs: about 2 s of CPU each, 105 a corner
TRIM_WORKERS = 3
# N of the drift case
DRIFT_N = 20


def log(message):
    """Report a step on stderr."""
    print(f"model: {message}", file=sys.stderr, flush=True)


def timed(function, *arguments):
    """(result, wall seconds) of one call."""
    began = time.monotonic()
    return function(*arguments), time.monotonic() - began


def ring_noise(tables, coldstart, folder, settings):
    """(loop, ring noise) at N = 20: the ring's .noise and ISF at that N's band and code, a model estimate."""
    chosen = coldstart[JITTER_N]
    loop = model.build(tables, JITTER_N, int(chosen["band"]), int(chosen["ptrim"]))
    log(f"ring noise at N = {JITTER_N}: band {loop.band}, integral {loop.lock_code:.2f}, ptrim {loop.ptrim} "
        f"(for the jitter and the rows' noise levels, a model estimate)")
    ring, wall = timed(noise.ring_noise, settings["vdd"], folder / "noise_ring", settings["corner"], loop.band,
                       loop.lock_code, loop.ptrim)
    log(f"ring noise took {wall / 60:.1f} min: white {ring['white_s2_hz']:.3g} s^2 Hz, flicker "
        f"{ring['flicker_s2']:.3g} s^2 Hz^2 at {ring['frequency_hz'] / 1e9:.3f} GHz (model estimate)")
    return loop, ring


def lock_limit_us(path=LIMITS):
    """The specification's cold-start limit in microseconds: the max of the lock_time row."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "lock_time"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0].get("unit") != "us":
        raise ValueError(f"{path}: no single lock_time row with a max in us")
    return float(rows[0]["max"])


def forced_start(folder):
    """Cold start that must take acquire's band step, on the tables of the fits; raise unless it took one.

    At N = 20 the plant's ring steps as trim ends so that the chosen band locks 4 units past the integral bank's
    end, the path that the cold-start budget allows for once (a model run).
    """
    try:
        result, wall = timed(startup.forced, folder / "tables.json", folder / "coldstart_forced")
    except RuntimeError as error:
        raise model.ModelError(f"forced acquire band step: {error}") from None
    force, step = result["force"], result["band_step_list"][0]
    lock = "no lock" if result["lock_us"] is None else f"lock {result['lock_us']:.3f} us"
    log(f"forced acquire band step at N = {startup.FORCED_N} ({wall:.1f} s): ring period scaled by "
        f"{force['scale']:.5f} at cycle {force['cycle']} on band {force['band']} (lock code {force['lock_code']:g}); "
        f"band {step['from']} to {step['to']} at cycle {step['cycle']}, integral {step['units_before']} to "
        f"{step['units_after']} units; {lock} against the specification's {lock_limit_us():g} us (model)")
    to_track = sum(result["cycles"][phase] for phase in PHASES if phase != "lock_flag")
    log("forced path cycles: " + ", ".join(f"{phase} {result['cycles'][phase]}" for phase in PHASES)
        + f"; {to_track} cycles ({to_track / fits.F_REF * 1e6:.3f} us) from the start to the end of acquire")
    return result


def worst_start(starts):
    """(key, lock_us) of the longest of the cold starts {key: result}.

    When any start did not lock, lock_us is None and key names the first such start.
    """
    if not starts:
        raise model.ModelError("no cold start to judge")
    unlocked = [key for key, start in starts.items() if not start["locked"] or start["lock_us"] is None]
    if unlocked:
        return unlocked[0], None
    return model.worst_highest({key: float(start["lock_us"]) for key, start in starts.items()})


def trim_log(n, level, run):
    """Report one trimmed run."""
    if "error" in run:
        log(f"N = {n}, noise {level}, trim from ptrim {run['start']}: {run['error']}")
        return
    low, high = run["codes"]
    held = f"{low}" if low == high else f"{low} to {high}"
    log(f"N = {n}, noise {level}, trim from ptrim {run['start']}: ptrim {held} after {run['settle_cycles']} cycles "
        f"from the lock flag ({run['outcome']}), K {run['k_loop']:.3f} over the errors seen, sampler spread "
        f"{run['sigma_s'] * 1e12:.2f} ps, {run['bw_hz'] / 1e6:.2f} MHz, {run['peaking_db']:.2f} dB")


def trim_figures(tables, coldstart, trim_noise, settings):
    """Figures of the loop after the background trim at each N and noise level, from every start, and the rows'."""
    n_values = sorted(coldstart)
    log(f"background trim: target {settings.target}/256, dead band {settings.dead}/256, windows of "
        f"{settings.pairs} sign pairs, quiet at {settings.quiet} (the logic's reset values); per-cycle loop at "
        f"N = {n_values[0]} to {n_values[-1]} and every noise level, from the start-up trim's code and "
        f"{model.TRIM_STARTS} codes either side, the trim starting {model.RUN_SKIP} cycles into the run, then "
        f"{model.RUN_CYCLES} cycles {model.RUN_SKIP} after it settles (seed {jitter.SEED}, model)")
    found, wall = timed(model.trimmed_figures, tables, coldstart, n_values, trim_noise, settings, model.RUN_CYCLES,
                        model.RUN_SKIP, model.TRIM_WINDOWS, TRIM_WORKERS)
    log(f"the trimmed runs took {wall:.1f} s")
    figures, codes = {}, {}
    for n in n_values:
        codes[n] = {}
        for level, runs in found[n].items():
            for run in runs:
                trim_log(n, level, run)
            first = runs[0]
            if "error" in first:
                continue
            codes[n][level] = first["ptrim"]
            figures.update({f"ptrim_trimmed_n{n}_{level}": first["ptrim"], f"k_n{n}_{level}": first["k_loop"],
                            f"sigma_ps_n{n}_{level}": first["sigma_s"] * 1e12,
                            f"integral_gain_n{n}_{level}": first["integral_gain"],
                            f"bw_mhz_n{n}_{level}": first["bw_hz"] / 1e6,
                            f"peaking_db_n{n}_{level}": first["peaking_db"],
                            f"trim_settle_cycles_n{n}_{level}": first["settle_cycles"]})

    # Take the rows from the start-up trim's code; leave them out when a run did not settle, so they cannot pass
    try:
        (worst_key, bandwidth), (peak_key, peaking) = model.trimmed_rows(found)
    except model.ModelError as error:
        log(f"bw_mhz and peaking_db are not printed: {error}")
    else:
        figures.update(bw_mhz=bandwidth / 1e6, peaking_db=peaking)
        log(f"worst bandwidth {bandwidth / 1e6:.2f} MHz at N = {worst_key[0]}, noise {worst_key[1]}; highest "
            f"peaking {peaking:.2f} dB at N = {peak_key[0]}, noise {peak_key[1]}, after the background trim from the "
            f"start-up trim's code (model, N = {JITTER_N} noise at every N)")

    # Judge every start under random noise, where the trim has signs to read
    noisy = [level for level, factor in model.NOISE_LEVELS if factor > 0]
    try:
        (worst_key, bandwidth), (peak_key, peaking) = model.trimmed_rows(found, levels=noisy)
    except model.ModelError as error:
        log(f"trim_starts_bw_mhz is not printed: {error}")
    else:
        figures.update(trim_starts_bw_mhz=bandwidth / 1e6, trim_starts_peaking_db=peaking)
        log(f"over every start with random noise: worst bandwidth {bandwidth / 1e6:.2f} MHz at N = {worst_key[0]}, "
            f"noise {worst_key[1]}, start {worst_key[2]}; highest peaking {peaking:.2f} dB (model)")
        settles = [run["settle_cycles"] for n in n_values for level in noisy for run in found[n][level]]
        starts = [found[n][level][0]["settle_cycles"] for n in n_values for level in noisy]
        figures.update(trim_settle_us=max(starts) / fits.F_REF * 1e6,
                       trim_settle_starts_us=max(settles) / fits.F_REF * 1e6)
        log(f"the trim settles within {max(starts)} cycles ({max(starts) / fits.F_REF * 1e6:.1f} us) of the lock flag "
            f"from the start-up trim's code and within {max(settles)} cycles from every start, with random noise "
            f"(model)")
    return figures, codes


def loop_figures(tables, coldstart, level_noise, forced, codes):
    """Figures of the loop at the start-up trim's code at each N and noise level, and of the cold start.

    level_noise holds the seeded per-cycle noise made from the N = 20 spectra (ring at N = 20's band and code,
    blocks at the corner); every N runs on those same arrays, an estimate. codes holds the ptrim at which the
    background trim left each N and level, for the track gain's search.
    """
    n_values = sorted(coldstart)
    unlocked = [n for n in n_values if not coldstart[n]["locked"] or coldstart[n]["lock_us"] is None]
    log(f"start-up trim's code: per-cycle loop at N = {n_values[0]} to {n_values[-1]}, noise levels "
        f"{', '.join(level for level, _ in model.NOISE_LEVELS)}, {model.RUN_CYCLES} cycles after "
        f"{model.RUN_SKIP} (seed {jitter.SEED}); the N = {JITTER_N} noise spectra are used at every N (an estimate)")
    per_n, wall = timed(model.figures, tables, coldstart, n_values, level_noise)
    log(f"the start-up code's runs took {wall:.1f} s")
    figures = {}

    # Leave lock_us out when any start failed to lock, so its row cannot pass
    starts = {**{n: coldstart[n] for n in n_values}, "forced": forced}
    lock_key, lock_us = worst_start(starts)
    setter = "the forced acquire band step" if lock_key == "forced" else f"the cold start at N = {lock_key}"
    if lock_us is None:
        log(f"{setter} did not lock; lock_us is not printed")
    else:
        figures["lock_us"] = lock_us
        log(f"lock_us {lock_us:.3f} us is set by {setter}, the worst of N = {n_values[0]} to {n_values[-1]} and "
            f"the forced path (model)")
    figures["forced_band_steps"] = forced["band_steps"]
    if forced["locked"] and forced["lock_us"] is not None:
        figures["forced_lock_us"] = forced["lock_us"]
    for phase in PHASES:
        figures[f"forced_cycles_{phase}"] = forced["cycles"][phase]
    for n in n_values:
        found = per_n[n]
        figures.update({f"ptrim_n{n}": coldstart[n]["ptrim"], f"band_n{n}": coldstart[n]["band"],
                        f"k_up_n{n}": found["k_up"], f"k_dn_n{n}": found["k_dn"],
                        f"k_ratio_n{n}": found["k_up"] / found["k_dn"],
                        f"dead_zone_ps_n{n}": max(found["dead_up_s"], found["dead_dn_s"]) * 1e12,
                        f"spread_ps_n{n}": found["spread_ps"], f"static_phase_ps_n{n}": found["static_ps"]})
        log(f"N = {n}: band {coldstart[n]['band']}, ptrim {coldstart[n]['ptrim']}, small-signal K_up "
            f"{found['k_up']:.3f}, K_dn {found['k_dn']:.3f}")
        for level, entry in found["levels"].items():
            figures.update({f"k_start_n{n}_{level}": entry["k_loop"],
                            f"bw_start_mhz_n{n}_{level}": entry["bw_hz"] / 1e6})
            log(f"N = {n}, noise {level}, at the start-up trim's code: K {entry['k_loop']:.3f} over the errors seen, "
                f"sampler spread {entry['sigma_s'] * 1e12:.2f} ps, {entry['bw_hz'] / 1e6:.2f} MHz, "
                f"{entry['peaking_db']:.2f} dB")
    for n in n_values:
        if n not in unlocked:
            figures[f"lock_us_n{n}"] = coldstart[n]["lock_us"]
    for phase in PHASES:
        figures[f"lock_cycles_{phase}"] = starts[lock_key]["cycles"][phase]
    figures["sampler_offset_ps"] = tables["sampler_offset_s"] * 1e12
    figures["div_delay_ps"] = tables["div_delay_s"] * 1e12
    figures["pfd_overlap_ps"] = tables["pfd_overlap_s"] * 1e12
    figures["pair_advance_ps"] = max(abs(entry["pair_advance_s"]) for entry in tables["pulse"]) * 1e12
    figures["trim_band"] = tables["trim_band"]

    # Find the least track gain from which every larger one meets the peaking limit at every N and noise level
    register = register_least_gain(REGISTERS)
    figures["ki_register_least"] = register
    missing = [(n, level) for n in n_values for level, _ in model.NOISE_LEVELS if level not in codes.get(n, {})]
    if missing:
        log(f"no trimmed code at {missing}, so the least track gain is not searched and ki_register_margin is not "
            f"printed")
        return figures
    least, wall = timed(model.least_track_gain, tables, coldstart, n_values, level_noise, model.PEAKING_LIMIT_DB,
                        model.RUN_CYCLES, model.RUN_SKIP, codes)
    # Leave the margin out when no gain meets, so the row that holds it cannot pass
    if least is not None:
        figures["ki_least_for_peaking"] = least
        figures["ki_register_margin"] = register - least
    log(f"track gain KI = {model.KI_TRACK} in the model; the least KI from which every larger KI up to "
        f"{max(model.TRACK_GAINS)} meets {model.PEAKING_LIMIT_DB:g} dB at every N and noise level is "
        f"{least if least is not None else 'none'} ({wall:.1f} s on the rows' noise at the trimmed codes, model); "
        f"the KI register refuses gains below {register}")
    return figures


def register_gain_trim(path):
    """The background trim's settings as the logic resets them: the GAIN_*_RESET parameters of its top-level source."""
    text = Path(path).read_text()
    values = {}
    for field in ("target", "dead", "window", "quiet"):
        name = f"GAIN_{field.upper()}_RESET"
        found = re.findall(rf"parameter\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} {name} parameters found, one expected")
        values[field] = int(found[0])
    return model.GainTrim(**values)


def register_least_gain(path):
    """The least track gain that the KI register accepts: KI_LEAST of the logic's top-level source."""
    text = Path(path).read_text()
    found = re.findall(r"parameter\s+logic\s*\[3:0\]\s*KI_LEAST\s*=\s*4'd(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} KI_LEAST parameters found, one expected")
    return int(found[0])


def jitter_figures(loop, ring, blocks, folder):
    """Jitter at N = 20 from the ring's noise at the model's codes and the blocks' noise, a model estimate."""
    found = jitter.estimate(loop, ring, blocks)
    path = jitter.write_spectra(found, folder / "jitter_spectra.json")
    figures = {"jitter_ps": found["jitter_ps"]}
    figures.update({f"jitter_{name}_ps": value for name, value in found["sources"].items()})
    figures.update({f"jitter_{name}_ps": value for name, value in found["parts"].items()})
    shares = ", ".join(f"{name} {value:.3f}" for name, value in found["sources"].items())
    log(f"jitter 1-100 MHz at 5.0 GHz, N = {JITTER_N}: {found['jitter_ps']:.3f} ps rms, the rss of {shares} ps "
        f"(model estimate)")
    parts = ", ".join(f"{name} {value:.3f}" for name, value in found["parts"].items())
    log(f"quantisation split by runs on the same noise: {parts} ps (model estimate)")
    log(f"phase spread with noise {found['sigma_s'] * 1e12:.2f} ps against {found['noiseless_sigma_s'] * 1e12:.2f} ps "
        f"without; the pulse curves over that spread give K = {found['linear']['k_loop']:.3f} against the "
        f"small-signal {found['small_signal_k']:.3f} (the run of k_n{JITTER_N}_estimated, model estimate)")
    log(f"the per-cycle run's own jitter at its edges, where the ring's noise folds, is {found['run_ps']:.3f} ps "
        f"against {found['run_sum_ps']:.3f} ps from its linear part and quantisation (model estimate)")
    log(f"spectra in {path} (model estimate)")
    return figures


def drift_case(settings, folder, tables, coldstart):
    """(drift object, figures) of the supply and temperature ramp at N = 20: the ring's drift lines from
    transistors on the trim band, then the per-cycle loop with the logic's track rules over the ramp (a model run).

    The loop starts in lock at the ramp's start on the cold start's band and ptrim. When the ramp starts away from
    the corner's own supply and temperature, the logic's cold start runs again on the tables scaled by the start's
    period factor, since the first one chose its band for the corner's own point.
    """
    drift_object, wall = timed(fits.drift_fit, settings["vdd"], folder / "drift", settings["corner"],
                               tables["trim_band"])
    log(f"drift lines on band {drift_object['band']} took {wall / 60:.1f} min (transistors)")
    tables = dict(tables, drift=drift_object)
    drift = drifting.Drift(drift_object)
    plan = drifting.ramp_plan(drift)
    factor = plan["factor_start"]
    if factor == 1.0:
        band, ptrim = int(coldstart[DRIFT_N]["band"]), int(coldstart[DRIFT_N]["ptrim"])
        log(f"drift ramp from the corner's own point: the cold start's band {band} and ptrim {ptrim} at "
            f"N = {DRIFT_N}")
    else:
        (band, ptrim, integral), wall = timed(drift_model.coldstart_start, tables, factor, folder / "coldstart_drift",
                                              DRIFT_N)
        log(f"drift ramp from {plan['start'][0]:g} V {plan['start'][1]:g} C, period factor {factor:.5f}: the cold "
            f"start there chose band {band}, ptrim {ptrim}, integral {integral:.2f} at N = {DRIFT_N} ({wall:.1f} s, "
            f"model)")

    # Run the loop in a process of its own, so that it does not wait on the bench's threads
    # The process is spawned, not forked, because a fork taken while another thread holds stderr's lock would
    # leave the child's progress lines waiting for it.
    began = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("spawn")) as pool:
        found = pool.submit(drift_model.ramp, tables, band, ptrim, DRIFT_N, plan, drifting.HOLD_CYCLES,
                            drift_model.log).result()
    log(f"drift ramp ({time.monotonic() - began:.1f} s, model): {drift_model.describe(found)}")
    for step in found["band_steps"]:
        settled = (f", settled change {step['change']:.3f} after {step['settle_cycles']} cycles" if "change" in step
                   else f", {step.get('outcome', 'not settled')}")
        log(f"drift band step at cycle {step['cycle']} in {step['state']}: band {step['band_from']} to "
            f"{step['band_to']}, integral {step['integral_before']:.3f} to {step['integral_after']:.3f}, travel "
            f"{step.get('travel', float('nan')):.3f}{settled} (model)")
    return drift_object, drift_model.figures(found)


def main():
    """Fits and cold start, then the noise (the ring's at N = 20, the blocks'), then the rows and the jitter.

    The bandwidth and peaking rows run the per-cycle loop at every N with the seeded noise made from the N = 20
    spectra: the ring's noise is taken at N = 20's band and code only, so its use at every other N is an estimate.
    """
    begun = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    settings = dco.environment()
    log(f"corner {settings['corner']}, {settings['vdd']} V, {settings['temp']} C")
    # Run the blocks' noise beside the fits, which it does not need
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        blocks_run = pool.submit(timed, noise.block_noise, settings["vdd"], folder / "noise_blocks", settings["corner"])
        tables, coldstart, _ = model.corner_fits(settings["vdd"], folder, settings["corner"])
        log(f"tables in {folder / 'tables.json'}; fits and cold start took {(time.monotonic() - begun) / 60:.1f} min")
        blocks, wall = blocks_run.result()
    log(f"block noise took {wall / 60:.1f} min beside the fits; div2 and divm add into div "
        f"(for the jitter and the rows' noise levels, a model estimate)")

    # Run the drift case beside the rest: its transistor lines, then the loop over the ramp
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as drift_pool:
        drift_run = drift_pool.submit(drift_case, settings, folder, tables, coldstart)

        # Run the forced band step beside the ring's noise, then the rows that run on that noise
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            forced_run = pool.submit(forced_start, folder)
            loop, ring = ring_noise(tables, coldstart, folder, settings)
            forced = forced_run.result()
        level_noise = jitter.row_noise(ring, blocks, loop.f_ref)
        trim = register_gain_trim(REGISTERS)
        trim_noise = jitter.row_noise(ring, blocks, loop.f_ref, cycles=model.trim_cycles(trim))
        figures, codes = trim_figures(tables, coldstart, trim_noise, trim)
        figures.update(loop_figures(tables, coldstart, level_noise, forced, codes))
        tables["drift"], drift_figures = drift_run.result()

    # Take the jitter at the code the background trim settled on at N = 20 with the estimated noise
    trimmed_ptrim = codes.get(JITTER_N, {}).get("estimated")
    if trimmed_ptrim is None:
        raise model.ModelError(f"N = {JITTER_N}: the background trim did not settle with the estimated noise")
    log(f"jitter at N = {JITTER_N} at the trimmed ptrim {trimmed_ptrim}; the ring's .noise ran at the start-up "
        f"trim's ptrim {loop.ptrim}")
    loop = model.build(tables, JITTER_N, loop.band, trimmed_ptrim)
    figures.update(jitter_figures(loop, ring, blocks, folder))
    figures.update(drift_figures)
    figures.update(ngspice.usage_figures("ngspice"))
    log("bw_mhz and peaking_db come from the z-domain model on transistor fits at this corner, linearised over the "
        "per-cycle loop's own errors with no noise, the estimated noise and twice it, after the background trim "
        "has settled from the start-up trim's code, worst over N and level; the noise is the "
        f"N = {JITTER_N} estimate at every N. lock_us comes from the logic's cold start against the plant on the "
        "same tables, worst of each N and the forced acquire band step")
    log(f"jitter_ps and every jitter_*_ps figure are a {jitter.ESTIMATE_NOTE}; the loop, its quantisation and the "
        f"noise transfer are the z-domain and per-cycle model's")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"done in {(time.monotonic() - begun) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, fits.FitError, model.ModelError, jitter.JitterError, noise.NoiseError,
            dco.DcoError, ImportError, KeyError, ValueError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
