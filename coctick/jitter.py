"""Jitter of the sampled loop"""

import json
import math

import control
import numpy as np
from scipy import signal

from coctick import model

F_OUT = 5.0e9
BAND_HZ = (1e6, 100e6)
PLOT_HZ = (1e4, 125e6)
GRID_POINTS = 4000
# Images of the ring's noise folded by the loop's once-a-cycle sampling, each side of zero
IMAGES = 1000
# The rows' runs and the estimate's run share their length, so both read one run at N = 20
CYCLES = model.RUN_CYCLES
SKIP = model.RUN_SKIP
SEED = 20
SEGMENT = 2 ** 12
REFERENCE_BLOCKS = ("refbuf", "pfd", "div")
SAMPLER_BLOCK = "bbpd"
BLOCKS = REFERENCE_BLOCKS + (SAMPLER_BLOCK,)
SOURCES = BLOCKS + ("dco", "quantisation")
PARTS = ("deltasigma", "bangbang", "proportional")
ESTIMATE_NOTE = ("model estimate: ASAP7's cards carry no noise parameters, so BSIM-CMG defaults set thermal and "
                 "flicker noise")


class JitterError(ValueError):
    """The jitter estimate cannot be formed from the data given."""


# Noise inputs

def checked_psd(name, entry):
    """(white, flicker) of one source, refused when missing, not finite or negative."""
    try:
        white, flicker = float(entry["white_s2_hz"]), float(entry["flicker_s2"])
    except (KeyError, TypeError, ValueError) as error:
        raise JitterError(f"{name}: no white and flicker timing noise ({error})") from None
    for label, value in (("white", white), ("flicker", flicker)):
        if not math.isfinite(value) or value < 0:
            raise JitterError(f"{name}: {label} timing noise {value} is not a finite, non-negative PSD")
    return white, flicker


def merged_divider(blocks):
    """Block noise with div2 and divm added into div when div itself is absent."""
    if "div" in blocks or not ("div2" in blocks or "divm" in blocks):
        return blocks
    parts = [checked_psd(name, blocks.get(name, {})) for name in ("div2", "divm")]
    merged = dict(blocks)
    merged["div"] = dict(white_s2_hz=sum(part[0] for part in parts), flicker_s2=sum(part[1] for part in parts))
    return merged


def checked_band(band, f_ref):
    """(low, high) band limits, refused unless 0 < low < high <= f_ref / 2."""
    low, high = (float(value) for value in band)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high <= f_ref / 2):
        raise JitterError(f"band {low:g} to {high:g} Hz must ascend within 0 to {f_ref / 2:g} Hz")
    return low, high


def ring_psd(frequency, white, flicker):
    """One-sided timing PSD of the free-running ring, white / f**2 + flicker / f**3."""
    frequency = np.asarray(frequency, dtype=float)
    return white / frequency ** 2 + flicker / frequency ** 3


def block_psd(frequency, white, flicker):
    """One-sided timing PSD of a block's edge sequence, white + flicker / f."""
    frequency = np.asarray(frequency, dtype=float)
    return white + flicker / frequency


def ring_images(frequency, white, flicker, f_ref, images=IMAGES):
    """The ring's timing PSD folded from every nonzero multiple of f_ref onto frequency."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for multiple in range(1, images + 1):
        for offset in (multiple * f_ref - frequency, multiple * f_ref + frequency):
            total += ring_psd(offset, white, flicker)
    return total


def phase_noise_dbc(psd_s2_hz, f_out=F_OUT):
    """Single-sideband phase noise in dBc/Hz at f_out of a one-sided timing PSD."""
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * np.asarray(psd_s2_hz, dtype=float) / 2)


# Integration

def integrate(frequency, psd, band):
    """Integral of a one-sided PSD over band, trapezoidal, with the ends interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    low, high = (float(value) for value in band)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise JitterError(f"band {low:g} to {high:g} Hz must ascend above zero")
    if frequency.shape != psd.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("a spectrum needs ascending frequencies, one PSD value each")
    if not (frequency[0] <= low and high <= frequency[-1]):
        raise JitterError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = psd[inside]
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise JitterError("the PSD in the band is not finite and non-negative")
    ends = [end_value(frequency, psd, end) for end in (low, high)]
    return float(np.trapezoid(np.concatenate(([ends[0]], values, [ends[1]])), points))


def end_value(frequency, psd, at):
    """PSD at one band end, log-log between its neighbours when both are positive."""
    right = int(np.searchsorted(frequency, at))
    if frequency[right] == at:
        value = psd[right]
    else:
        (f1, f2), (p1, p2) = frequency[right - 1:right + 1], psd[right - 1:right + 1]
        if f1 > 0 and p1 > 0 and p2 > 0:
            value = math.exp(math.log(p1) + math.log(p2 / p1) * math.log(at / f1) / math.log(f2 / f1))
        else:
            value = p1 + (p2 - p1) * (at - f1) / (f2 - f1)
    if not (math.isfinite(value) and value >= 0):
        raise JitterError(f"the PSD at {at:g} Hz is not finite and non-negative")
    return float(value)


def rms_ps(frequency, psd, band=BAND_HZ):
    """Rms timing jitter in ps of a one-sided timing PSD over band."""
    return math.sqrt(integrate(frequency, psd, band)) * 1e12


def rss(values):
    """Root sum of squares."""
    return math.sqrt(sum(value ** 2 for value in values))


# Transfer functions of the model's loop

def loop_transfers(loop, sigma, k_loop=None):
    """(H, sampler transfer, ring transfer, linear figures) of the model's loop with the sign linearised at sigma.

    H takes reference-side timing to the output. The sampler's own noise reaches only the integral path, I/(z-1)**2
    of the open loop, and the ring's timing increment of each cycle reaches the output through (1 - H)/(z - 1).
    k_loop, when given, replaces the small-signal proportional gain.
    """
    closed, linear = model.closed_loop(loop, k_loop=k_loop, sigma=sigma)
    k_loop, integral = linear["k_loop"], linear["integral_gain"]
    # Clear the latency's z**-latency from both paths, so no pole and zero cancel at z = 1
    shift = [1.0] + [0.0] * loop.latency
    denominator = np.polyadd(np.polymul(shift, [1.0, k_loop - 2, 1 - k_loop]), [integral])
    sampler = control.tf([integral], denominator, 1 / loop.f_ref)
    ring = control.tf(np.polymul(shift, [1.0, -1.0]), denominator, 1 / loop.f_ref)
    return closed, sampler, ring, linear


def frequency_response(transfer, frequency, f_ref):
    """Complex response of a z-domain transfer at each frequency."""
    return np.array([complex(transfer(np.exp(2j * math.pi * value / f_ref))) for value in frequency])


def filtered(transfer, sequence):
    """A sequence through a proper z-domain transfer from rest."""
    numerator = np.atleast_1d(np.squeeze(transfer.num[0][0])).astype(float)
    denominator = np.atleast_1d(np.squeeze(transfer.den[0][0])).astype(float)
    if numerator.size > denominator.size:
        raise JitterError("the transfer is not proper")
    numerator = np.concatenate((np.zeros(denominator.size - numerator.size), numerator))
    return signal.lfilter(numerator, denominator, sequence)


# Seeded noise for the per-cycle run

def synthesised(psd_values, cycles, f_ref, rng):
    """Gaussian sequence of cycles samples whose one-sided PSD is psd_values on the FFT grid (zero at DC)."""
    bins = cycles // 2 + 1
    psd_values = np.asarray(psd_values, dtype=float)
    if psd_values.shape != (bins - 1,):
        raise JitterError(f"the PSD must hold {bins - 1} values above DC")
    amplitude = np.sqrt(cycles * f_ref * psd_values / 2)
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[1:] = amplitude * (rng.standard_normal(bins - 1) + 1j * rng.standard_normal(bins - 1)) / math.sqrt(2)
    if cycles % 2 == 0:
        # Keep the Nyquist bin real and its power right
        spectrum[-1] = amplitude[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum, n=cycles)


def seeded_noise(ring, blocks, cycles, f_ref, seed=SEED):
    """Per-cycle noise of per_cycle: the ring's timing increments, the PFD's measure and the sampler's own."""
    rng = np.random.default_rng(seed)
    grid = np.fft.rfftfreq(cycles + 1, 1 / f_ref)[1:]
    white, flicker = checked_psd("dco", ring)
    # Sample the free-running ring at each reference edge, so its noise folds onto 0 to f_ref / 2
    ring_sampled = ring_psd(grid, white, flicker) + ring_images(grid, white, flicker, f_ref)
    increments = np.diff(synthesised(ring_sampled, cycles + 1, f_ref, rng))
    grid = np.fft.rfftfreq(cycles, 1 / f_ref)[1:]
    edges = {}
    for name in BLOCKS:
        edges[name] = synthesised(block_psd(grid, *checked_psd(name, blocks[name])), cycles, f_ref, rng)
    measure = sum(edges[name] for name in REFERENCE_BLOCKS)
    return dict(dco_s=increments, measure_s=measure, sampler_s=edges[SAMPLER_BLOCK])


def row_noise(ring, blocks, f_ref, cycles=SKIP + CYCLES, seed=SEED):
    """Seeded per-cycle noise of the bandwidth and peaking rows' runs: the estimate's own, at its seed.

    The spectra come from one N (the ring's noise at its own band and code); the rows run them at every N.
    """
    checked_psd("dco", ring)
    blocks = merged_divider(blocks)
    for name in BLOCKS:
        checked_psd(name, blocks.get(name, {}))
    return seeded_noise(ring, blocks, cycles, f_ref, seed)


def welch(sequence, f_ref):
    """(frequency, one-sided PSD) of a per-cycle sequence, Hann segments of SEGMENT cycles."""
    frequency, psd = signal.welch(sequence, fs=f_ref, window="hann", nperseg=SEGMENT, noverlap=SEGMENT // 2,
                                  detrend="constant", scaling="density")
    return frequency[1:], psd[1:]


def locked(loop, errors, name):
    """The steady part of a per-cycle run, refused when it leaves lock."""
    steady = errors[SKIP:]
    if not np.all(np.isfinite(steady)) or np.max(np.abs(steady)) > 0.5 / (loop.n * loop.f_ref):
        raise model.ModelError(f"N = {loop.n}: the noisy per-cycle loop ({name}) does not hold lock")
    return steady


# The estimate

def estimate(loop, ring, blocks, band=BAND_HZ, cycles=CYCLES, seed=SEED, f_out=F_OUT):
    """Timing jitter in ps rms over band by source, with each source's timing PSD, from the model's loop.

    ring holds the free-running ring's one-sided timing PSD, white_s2_hz / f**2 + flicker_s2 / f**3, and blocks
    the PSD white_s2_hz + flicker_s2 / f of the sequence of each block's edges at the PFD input, one edge a
    reference cycle, for refbuf, pfd, bbpd and div (or div2 and divm, which add). f_out only scales the spectra
    to phase noise.

    The loop reads the ring once a reference cycle, as the timing error accumulated over that cycle, so its
    correction carries the ring's noise folded from every multiple of f_ref; the output keeps the ring's own noise
    at each offset less that correction, and the correction is taken to act within its cycle. The quantisation is
    the per-cycle loop (pulse curves with their dead zone, sign, dither) run with the same seeded noise less the
    linear loop driven by that noise: noise breaks up the noiseless limit cycle, and a difference of runs on one
    noise needs no subtraction of spectra. The sign is linearised at the spread that the sampler sees in that run.
    """
    f_ref = loop.f_ref
    band = checked_band(band, f_ref)
    ring_white, ring_flicker = checked_psd("dco", ring)
    blocks = merged_divider(blocks)
    block_noise = {name: checked_psd(name, blocks.get(name, {})) for name in BLOCKS}

    # Run the per-cycle loop with seeded noise
    total_cycles = SKIP + cycles
    noise = seeded_noise(ring, blocks, total_cycles, f_ref, seed)
    runs = {"full": model.per_cycle(loop, total_cycles, noise=noise)[0]}
    seen = locked(loop, runs["full"], "full") + noise["measure_s"][SKIP:]
    sigma = float((seen + noise["sampler_s"][SKIP:]).std())
    k_loop = model.describing_gain(loop, seen)

    # Run it again with an exact code, then with linear pulses as well
    runs["exact_code"] = model.per_cycle(loop, total_cycles, noise=noise, exact_code=True)[0]
    runs["linear_pulses"] = model.per_cycle(loop, total_cycles, noise=noise, exact_code=True, linear_k=k_loop)[0]
    for name in ("exact_code", "linear_pulses"):
        locked(loop, runs[name], name)

    # Linearise the pulses and the sign at the noisy spread and drive the linear loop with the same noise
    closed, sampler, ring_path, linear = loop_transfers(loop, sigma, k_loop)
    linear_run = (filtered(ring_path, noise["dco_s"]) - filtered(closed, noise["measure_s"])
                  - filtered(sampler, noise["sampler_s"]))

    # Take the nonlinear parts as differences of runs on the same noise
    residues = {"quantisation": runs["full"] - linear_run,
                "deltasigma": runs["full"] - runs["exact_code"],
                "proportional": runs["exact_code"] - runs["linear_pulses"],
                "bangbang": runs["linear_pulses"] - linear_run}
    spectra, jitter = {}, {}
    for name, residue in residues.items():
        spectra[name] = welch(residue[SKIP:], f_ref)
        jitter[name] = rms_ps(*spectra[name], band)

    # Pass each linear source through its own transfer
    grid = np.logspace(math.log10(PLOT_HZ[0]), math.log10(PLOT_HZ[1]), GRID_POINTS)
    grid = np.unique(np.concatenate((grid, band)))
    gain = np.abs(frequency_response(closed, grid, f_ref)) ** 2
    high_pass = np.abs(1 - frequency_response(closed, grid, f_ref)) ** 2
    sampler_gain = np.abs(frequency_response(sampler, grid, f_ref)) ** 2
    for name in REFERENCE_BLOCKS:
        spectra[name] = (grid, gain * block_psd(grid, *block_noise[name]))
    spectra[SAMPLER_BLOCK] = (grid, sampler_gain * block_psd(grid, *block_noise[SAMPLER_BLOCK]))
    # The ring keeps its own noise less the loop's correction, which reads it folded once a reference cycle
    spectra["dco"] = (grid, high_pass * ring_psd(grid, ring_white, ring_flicker)
                      + gain * ring_images(grid, ring_white, ring_flicker, f_ref))
    for name in BLOCKS + ("dco",):
        jitter[name] = rms_ps(*spectra[name], band)

    # Sum the sources on the grid, where the run's spectrum reaches
    quantisation = np.interp(grid, *spectra["quantisation"], left=np.nan, right=np.nan)
    spectra["total"] = (grid, sum(spectra[name][1] for name in BLOCKS + ("dco",)) + quantisation)

    # Check the sum against the run's own jitter at its edges, where the ring's noise folds
    run_ps = rms_ps(*welch(runs["full"][SKIP:], f_ref), band)
    linear_ps = rms_ps(*welch(linear_run[SKIP:], f_ref), band)
    found = model.gains(loop)
    return dict(jitter_ps=rss(jitter[name] for name in SOURCES), sources={name: jitter[name] for name in SOURCES},
                parts={name: jitter[name] for name in PARTS}, spectra=spectra, sigma_s=sigma,
                noiseless_sigma_s=model.spread(loop)[1], run_ps=run_ps,
                run_sum_ps=rss((linear_ps, jitter["quantisation"])),
                small_signal_k=0.5 * (found["k_up"] + found["k_dn"]), linear=linear, closed=closed,
                band_hz=band, f_out_hz=f_out, cycles=cycles, seed=seed)


def write_spectra(found, path):
    """Spectra of an estimate as JSON: source -> frequency and PSD lists, with the figures."""
    data = dict(note=ESTIMATE_NOTE, f_out_hz=found["f_out_hz"], jitter_ps=found["jitter_ps"],
                sources=found["sources"], parts=found["parts"],
                spectra={name: dict(frequency_hz=list(map(float, frequency)), psd_s2_hz=list(map(float, psd)))
                         for name, (frequency, psd) in found["spectra"].items()})
    with open(path, "w") as stream:
        json.dump(data, stream)
    return path


def read_spectra(path):
    """(spectra, figures) from write_spectra's JSON, spectra as arrays."""
    with open(path) as stream:
        data = json.load(stream)
    spectra = {name: (np.asarray(entry["frequency_hz"], dtype=float), np.asarray(entry["psd_s2_hz"], dtype=float))
               for name, entry in data["spectra"].items()}
    if not spectra:
        raise JitterError(f"{path} holds no spectrum")
    return spectra, data
