"""Loop model bench: transistor fits, cold start and the z-domain loop"""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coctick import dco, fits, jitter, model, ngspice, noise  # noqa: E402

PHASES = ("start", "search", "check", "trim", "acquire", "lock_flag")
# 5.0 GHz from the 250 MHz reference
JITTER_N = 20


def log(message):
    """Report a step on stderr."""
    print(f"model: {message}", file=sys.stderr, flush=True)


def loop_figures(tables, coldstart):
    """Figures of the z-domain loop and of the cold start, worst over N."""
    n_values = sorted(coldstart)
    unlocked = [n for n in n_values if not coldstart[n]["locked"] or coldstart[n]["lock_us"] is None]
    per_n = model.figures(tables, coldstart, n_values)
    figures = {}
    worst_n, bandwidth = model.worst_bandwidth({n: per_n[n]["bw_mhz"] * 1e6 for n in n_values})
    figures["bw_mhz"] = bandwidth / 1e6
    figures["peaking_db"] = model.worst_highest({n: per_n[n]["peaking_db"] for n in n_values})[1]
    # Leave lock_us out when any N failed to lock, so its row cannot pass
    if unlocked:
        log(f"cold start did not lock at N = {unlocked}; lock_us is not printed")
        lock_n = unlocked[0]
    else:
        lock_n, figures["lock_us"] = model.worst_highest({n: float(coldstart[n]["lock_us"]) for n in n_values})
    log(f"worst bandwidth at N = {worst_n}, longest cold start at N = {lock_n}")
    for n in n_values:
        found = per_n[n]
        figures.update({f"bw_mhz_n{n}": found["bw_mhz"], f"peaking_db_n{n}": found["peaking_db"],
                        f"ptrim_n{n}": coldstart[n]["ptrim"], f"band_n{n}": coldstart[n]["band"],
                        f"k_up_n{n}": found["loop_k_up"],
                        f"k_dn_n{n}": found["loop_k_dn"], f"k_ratio_n{n}": found["loop_k_up"] / found["loop_k_dn"],
                        f"dead_zone_ps_n{n}": max(found["dead_up_s"], found["dead_dn_s"]) * 1e12,
                        f"spread_ps_n{n}": found["spread_ps"], f"static_phase_ps_n{n}": found["static_ps"],
                        f"integral_gain_n{n}": found["integral_gain"]})
        log(f"N = {n}: band {coldstart[n]['band']}, ptrim {coldstart[n]['ptrim']}, K_up {found['loop_k_up']:.3f}, "
            f"K_dn {found['loop_k_dn']:.3f}, spread {found['spread_ps']:.2f} ps, {found['bw_mhz']:.2f} MHz, "
            f"{found['peaking_db']:.2f} dB")
    for n in n_values:
        if n not in unlocked:
            figures[f"lock_us_n{n}"] = coldstart[n]["lock_us"]
    for phase in PHASES:
        figures[f"lock_cycles_{phase}"] = coldstart[lock_n]["cycles"][phase]
    figures["sampler_offset_ps"] = tables["sampler_offset_s"] * 1e12
    figures["div_delay_ps"] = tables["div_delay_s"] * 1e12
    figures["pfd_overlap_ps"] = tables["pfd_overlap_s"] * 1e12
    figures["pair_advance_ps"] = max(abs(entry["pair_advance_s"]) for entry in tables["pulse"]) * 1e12
    figures["trim_band"] = tables["trim_band"]
    least = model.least_track_gain(tables, coldstart, n_values)
    if least is not None:
        figures["ki_least_for_peaking"] = least
    log(f"track gain KI = {model.KI_TRACK} in the model; the least KI whose peaking meets the limit is "
        f"{least if least is not None else 'none up to ' + str(max(model.TRACK_GAINS))}")
    return figures


def timed(function, *arguments):
    """(result, wall seconds) of one call."""
    began = time.monotonic()
    return function(*arguments), time.monotonic() - began


def jitter_figures(tables, coldstart, folder, settings, blocks):
    """Jitter at N = 20 from the ring's noise at the model's codes and the blocks' noise, a model estimate."""
    chosen = coldstart[JITTER_N]
    loop = model.build(tables, JITTER_N, int(chosen["band"]), int(chosen["ptrim"]))
    log(f"ring noise at N = {JITTER_N}: band {loop.band}, integral {loop.lock_code:.2f}, ptrim {loop.ptrim} "
        f"(for the jitter, a model estimate)")
    ring, wall = timed(noise.ring_noise, settings["vdd"], folder / "noise_ring", settings["corner"], loop.band,
                       loop.lock_code, loop.ptrim)
    log(f"ring noise took {wall / 60:.1f} min: white {ring['white_s2_hz']:.3g} s^2 Hz, flicker "
        f"{ring['flicker_s2']:.3g} s^2 Hz^2 at {ring['frequency_hz'] / 1e9:.3f} GHz (model estimate)")

    # Run the per-cycle loop with the noise and integrate each source
    found = jitter.estimate(loop, ring, blocks)
    path = jitter.write_spectra(found, folder / "jitter_spectra.json")
    bandwidth, peaking = model.response(found["closed"], loop.f_ref)
    figures = {"jitter_ps": found["jitter_ps"]}
    figures.update({f"jitter_{name}_ps": value for name, value in found["sources"].items()})
    figures.update({f"jitter_{name}_ps": value for name, value in found["parts"].items()})
    figures.update({f"spread_noisy_ps_n{JITTER_N}": found["sigma_s"] * 1e12,
                    f"k_noisy_n{JITTER_N}": found["linear"]["k_loop"], f"bw_mhz_noisy_n{JITTER_N}": bandwidth / 1e6,
                    f"peaking_db_noisy_n{JITTER_N}": peaking})
    shares = ", ".join(f"{name} {value:.3f}" for name, value in found["sources"].items())
    log(f"jitter 1-100 MHz at 5.0 GHz, N = {JITTER_N}: {found['jitter_ps']:.3f} ps rms, the rss of {shares} ps "
        f"(model estimate)")
    parts = ", ".join(f"{name} {value:.3f}" for name, value in found["parts"].items())
    log(f"quantisation split by runs on the same noise: {parts} ps (model estimate)")
    log(f"phase spread with noise {found['sigma_s'] * 1e12:.2f} ps against {found['noiseless_sigma_s'] * 1e12:.2f} ps "
        f"without; the pulse curves over that spread give K = {found['linear']['k_loop']:.3f} against the "
        f"small-signal {found['small_signal_k']:.3f}, so the loop in noisy lock has {bandwidth / 1e6:.2f} MHz and "
        f"{peaking:.2f} dB (model estimate)")
    log(f"the per-cycle run's own jitter at its edges, where the ring's noise folds, is {found['run_ps']:.3f} ps "
        f"against {found['run_sum_ps']:.3f} ps from its linear part and quantisation (model estimate)")
    log(f"spectra in {path} (model estimate)")
    return figures


def main():
    begun = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    settings = dco.environment()
    log(f"corner {settings['corner']}, {settings['vdd']} V, {settings['temp']} C")
    # Run the blocks' noise beside the fits, which it does not need
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        blocks_run = pool.submit(timed, noise.block_noise, settings["vdd"], folder / "noise_blocks", settings["corner"])
        tables, coldstart, _ = model.corner_fits(settings["vdd"], folder, settings["corner"])
        log(f"tables in {folder / 'tables.json'}; fits and cold start took {(time.monotonic() - begun) / 60:.1f} min")
        figures = loop_figures(tables, coldstart)
        blocks, wall = blocks_run.result()
    log(f"block noise took {wall / 60:.1f} min beside the fits; div2 and divm add into div "
        f"(for the jitter, a model estimate)")
    figures.update(jitter_figures(tables, coldstart, folder, settings, blocks))
    figures.update(ngspice.usage_figures("ngspice"))
    log("bw_mhz and peaking_db come from the z-domain model on transistor fits at this corner, lock_us from the "
        "logic's cold start against the plant on the same tables")
    log(f"jitter_ps and every jitter_*_ps figure are a {jitter.ESTIMATE_NOTE}; the loop, its quantisation and the "
        f"noise transfer are the z-domain and per-cycle model's")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"done in {(time.monotonic() - begun) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, fits.FitError, model.ModelError, jitter.JitterError, noise.NoiseError,
            dco.DcoError, ImportError, KeyError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
