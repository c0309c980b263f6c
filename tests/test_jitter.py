"""Tests of the jitter estimate"""

import math

import numpy as np
import pytest

from coctick import jitter, model
from test_model import made_up_tables as model_tables

F_REF = 250e6
K = 0.2
RING_WHITE = 2e-18
BLOCK_WHITE = 2e-32
QUIET = dict(white_s2_hz=0.0, flicker_s2=0.0)
SHORT = 2 ** 13


def made_up_tables(k=K, advance=0.3e-12, unit=0.05e-12):
    """The model tests' tables of one band near 5 GHz at N = 20, with this file's gain."""
    return model_tables(k=k, advance=advance, unit=unit)


def proportional_loop():
    """Loop of N = 20 with a linear gain K and an integral path too weak to act."""
    loop = model.build(made_up_tables(k=K, advance=0.0), 20, 93, 16)
    loop.unit_s = 1e-20
    loop.period0_s = 1 / (20 * F_REF) - 32 * loop.unit_s
    return loop


def first_order(frequency):
    """H = K / (z - 1 + K) of a proportional loop, one update a reference cycle."""
    z = np.exp(2j * math.pi * frequency / F_REF)
    return K / (z - 1 + K)


def band_integral(function, band=jitter.BAND_HZ, points=20001):
    """Integral of a PSD function over band on a dense log grid."""
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    return float(np.trapezoid(function(grid), grid))


def blocks_with(**white):
    """Block noise with the white PSDs given and the other blocks quiet."""
    return {name: dict(white_s2_hz=white.get(name, 0.0), flicker_s2=0.0) for name in jitter.BLOCKS}


# Integration and units

def test_white_noise_through_unity_integrates_to_width():
    grid = np.logspace(4, math.log10(125e6), 500)
    found = jitter.integrate(grid, np.full(grid.size, 3e-33), (1e6, 100e6))
    assert found == pytest.approx(3e-33 * 99e6, rel=1e-9, abs=0)
    expected_ps = math.sqrt(3e-33 * 99e6) * 1e12
    assert jitter.rms_ps(grid, np.full(grid.size, 3e-33)) == pytest.approx(expected_ps, rel=1e-9, abs=0)


def test_one_over_f_squared_integrates_in_closed_form():
    grid = np.logspace(4, math.log10(125e6), 4000)
    found = jitter.integrate(grid, jitter.ring_psd(grid, RING_WHITE, 0.0), (1e6, 100e6))
    assert found == pytest.approx(RING_WHITE * (1 / 1e6 - 1 / 100e6), rel=1e-4, abs=0)


def test_phase_noise_of_timing_psd():
    # (2 pi 5 GHz)**2 * 1e-30 / 2 is 4.93e-10, or -93.07 dBc/Hz
    assert float(jitter.phase_noise_dbc(1e-30)) == pytest.approx(-93.07, abs=0.01)


def test_folded_ring_noise_is_a_sampled_random_walk():
    # White FM folded onto 0 to f_ref / 2 is w pi**2 / (f_ref sin(pi f / f_ref))**2
    grid = np.array([1e6, 30e6, 100e6, 124e6])
    folded = jitter.ring_psd(grid, RING_WHITE, 0.0) + jitter.ring_images(grid, RING_WHITE, 0.0, F_REF)
    expected = RING_WHITE * math.pi ** 2 / (F_REF * np.sin(math.pi * grid / F_REF)) ** 2
    assert folded == pytest.approx(expected, rel=1e-3, abs=0)


def test_sampled_ring_through_first_order_loop_has_ar1_variance():
    # x[k+1] = (1 - K) x[k] + d[k] with var d = 2 pi**2 w / f_ref
    def sampled(frequency):
        folded = jitter.ring_psd(frequency, RING_WHITE, 0.0) + jitter.ring_images(frequency, RING_WHITE, 0.0, F_REF)
        return np.abs(1 - first_order(frequency)) ** 2 * folded

    found = band_integral(sampled, (1.0, F_REF / 2), points=200001)
    expected = 2 * math.pi ** 2 * RING_WHITE / F_REF / (1 - (1 - K) ** 2)
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


def test_synthesised_noise_has_its_psd():
    cycles = 2 ** 16
    grid = np.fft.rfftfreq(cycles, 1 / F_REF)[1:]
    sequence = jitter.synthesised(np.full(grid.size, BLOCK_WHITE), cycles, F_REF, np.random.default_rng(1))
    assert sequence.var() == pytest.approx(BLOCK_WHITE * F_REF / 2, rel=0.03, abs=0)


def test_ring_increments_have_random_walk_variance():
    noise = jitter.seeded_noise(dict(white_s2_hz=RING_WHITE, flicker_s2=0.0), blocks_with(), 2 ** 16, F_REF)
    assert noise["dco_s"].var() == pytest.approx(2 * math.pi ** 2 * RING_WHITE / F_REF, rel=0.03, abs=0)
    assert not np.any(noise["measure_s"]) and not np.any(noise["sampler_s"])


# The estimate on a loop of known transfer

def test_ring_noise_through_one_minus_h():
    found = jitter.estimate(proportional_loop(), dict(white_s2_hz=RING_WHITE, flicker_s2=0.0), blocks_with(),
                            cycles=SHORT)

    def output(frequency):
        closed = first_order(frequency)
        images = RING_WHITE * (math.pi ** 2 / (F_REF * np.sin(math.pi * frequency / F_REF)) ** 2 - 1 / frequency ** 2)
        return np.abs(1 - closed) ** 2 * RING_WHITE / frequency ** 2 + np.abs(closed) ** 2 * images

    assert found["sources"]["dco"] == pytest.approx(math.sqrt(band_integral(output)) * 1e12, rel=0.01, abs=0)
    # The linear run cancels the ring's noise in the per-cycle run
    assert found["sources"]["quantisation"] < 0.05 * found["sources"]["dco"]
    assert found["sources"]["refbuf"] == 0.0


def test_reference_noise_through_h():
    found = jitter.estimate(proportional_loop(), QUIET, blocks_with(refbuf=BLOCK_WHITE, div=BLOCK_WHITE),
                            cycles=SHORT)
    expected = math.sqrt(band_integral(lambda f: np.abs(first_order(f)) ** 2 * BLOCK_WHITE)) * 1e12
    assert found["sources"]["refbuf"] == pytest.approx(expected, rel=0.01, abs=0)
    assert found["sources"]["div"] == pytest.approx(expected, rel=0.01, abs=0)
    assert found["sources"]["pfd"] == 0.0
    assert found["sources"]["quantisation"] < 0.05 * expected


def test_sampler_noise_through_the_integral_path():
    loop = model.build(made_up_tables(k=K, advance=0.0), 20, 93, 16)
    found = jitter.estimate(loop, QUIET, blocks_with(bbpd=BLOCK_WHITE), cycles=SHORT)
    k_loop, integral = found["linear"]["k_loop"], found["linear"]["integral_gain"]

    def output(frequency):
        z = np.exp(2j * math.pi * frequency / F_REF)
        return np.abs(integral / ((z - 1) ** 2 + k_loop * (z - 1) + integral)) ** 2 * BLOCK_WHITE

    assert found["sources"]["bbpd"] == pytest.approx(math.sqrt(band_integral(output)) * 1e12, rel=0.01, abs=0)
    assert found["sources"]["refbuf"] == 0.0


def test_spread_carries_the_measured_noise():
    # The sampler sees x + m = (1 - H) m; with white m its variance is w times the integral of |1 - H|**2
    found = jitter.estimate(proportional_loop(), QUIET, blocks_with(refbuf=BLOCK_WHITE), cycles=2 ** 15)
    variance = band_integral(lambda f: np.abs(1 - first_order(f)) ** 2 * BLOCK_WHITE, (1.0, F_REF / 2),
                             points=200001)
    assert found["sigma_s"] == pytest.approx(math.sqrt(variance), rel=0.05, abs=0)


def test_divider_stages_add_into_div():
    blocks = blocks_with()
    del blocks["div"]
    blocks["div2"] = dict(white_s2_hz=BLOCK_WHITE, flicker_s2=1e-30)
    blocks["divm"] = dict(white_s2_hz=2 * BLOCK_WHITE, flicker_s2=0.0)
    merged = jitter.merged_divider(blocks)
    assert merged["div"] == dict(white_s2_hz=3 * BLOCK_WHITE, flicker_s2=1e-30)
    blocks["divm"] = dict(white_s2_hz=-BLOCK_WHITE, flicker_s2=0.0)
    with pytest.raises(jitter.JitterError):
        jitter.merged_divider(blocks)


def test_describing_gain_of_a_dead_zone():
    # P(e) = -K sign(e) max(|e| - d, 0) over Gaussian errors has the gain K erfc(d / (sigma sqrt 2))
    dead, sigma = 1e-12, 2e-12
    width = np.array([0.0, dead, 100e-12])
    curve = K * np.maximum(width - dead, 0.0)
    loop = model.Loop(n=20, band=93, ptrim=16, period0_s=200e-12, unit_s=0.05e-12, width_s=width,
                      up_correction_s=curve, dn_correction_s=curve, pair_advance_s=0.0, sampler_offset_s=0.0,
                      div_delay_s=70e-12)
    seen = np.random.default_rng(3).standard_normal(20000) * sigma
    expected = K * math.erfc(dead / (sigma * math.sqrt(2)))
    assert model.describing_gain(loop, seen) == pytest.approx(expected, rel=0.03, abs=0)
    wide = K * math.erfc(dead / (10 * sigma * math.sqrt(2)))
    assert model.describing_gain(loop, seen * 10) == pytest.approx(wide, rel=0.03, abs=0)


def test_sampler_and_ring_transfers_match_h():
    loop = model.build(made_up_tables(k=K, advance=0.0), 20, 93, 16)
    closed, sampler, ring, linear = jitter.loop_transfers(loop, 2e-12)
    frequency = np.array([1e4, 1e6, 10e6, 100e6])
    z = np.exp(2j * math.pi * frequency / F_REF)
    response = jitter.frequency_response(closed, frequency, F_REF)
    # The sampler's share of H is the integral path's share of the open loop
    integral = linear["integral_gain"] / (z - 1)
    expected = response * integral / (linear["k_loop"] + integral)
    assert jitter.frequency_response(sampler, frequency, F_REF) == pytest.approx(expected, rel=1e-9, abs=0)
    assert abs(expected[0]) == pytest.approx(1.0, abs=0.05)
    assert abs(expected[-1]) < 0.01
    assert jitter.frequency_response(ring, frequency, F_REF) == pytest.approx((1 - response) / (z - 1), rel=1e-6, abs=0)


def test_total_is_rss_of_sources():
    found = jitter.estimate(proportional_loop(), dict(white_s2_hz=RING_WHITE, flicker_s2=1e-12),
                            blocks_with(refbuf=BLOCK_WHITE, pfd=BLOCK_WHITE, bbpd=BLOCK_WHITE, div=BLOCK_WHITE),
                            cycles=SHORT)
    assert set(found["sources"]) == set(jitter.SOURCES)
    assert found["jitter_ps"] == pytest.approx(jitter.rss(found["sources"].values()), rel=1e-12, abs=0)
    assert found["jitter_ps"] > found["sources"]["dco"] > 0


def test_rows_share_the_estimate_run():
    # The rows' estimated level at N = 20 is the estimate's own run: same seed, length and noise
    loop = model.build(made_up_tables(k=K, advance=0.0), 20, 93, 16)
    ring = dict(white_s2_hz=RING_WHITE, flicker_s2=1e-12)
    blocks = blocks_with(refbuf=BLOCK_WHITE, pfd=BLOCK_WHITE, bbpd=BLOCK_WHITE, div=BLOCK_WHITE)
    found = jitter.estimate(loop, ring, blocks, cycles=SHORT)
    noise = jitter.row_noise(ring, blocks, F_REF, cycles=jitter.SKIP + SHORT)
    row = model.running(loop, noise, cycles=SHORT, skip=jitter.SKIP)
    assert row["k_loop"] == found["linear"]["k_loop"]
    assert row["sigma_s"] == found["sigma_s"]


def test_row_noise_repeats_and_merges_the_dividers():
    ring = dict(white_s2_hz=RING_WHITE, flicker_s2=0.0)
    blocks = blocks_with(refbuf=BLOCK_WHITE)
    first = jitter.row_noise(ring, blocks, F_REF, cycles=4096)
    again = jitter.row_noise(ring, blocks, F_REF, cycles=4096)
    for key in ("dco_s", "measure_s", "sampler_s"):
        assert first[key].shape == (4096,) and np.array_equal(first[key], again[key])
    assert first["dco_s"].var() == pytest.approx(2 * math.pi ** 2 * RING_WHITE / F_REF, rel=0.1, abs=0)
    assert first["measure_s"].var() == pytest.approx(BLOCK_WHITE * F_REF / 2, rel=0.1, abs=0)
    # div2 and divm add into div, as in the estimate
    split = blocks_with()
    del split["div"]
    split["div2"] = split["divm"] = dict(white_s2_hz=BLOCK_WHITE, flicker_s2=0.0)
    merged = jitter.row_noise(QUIET, split, F_REF, cycles=4096)
    assert merged["measure_s"].var() == pytest.approx(BLOCK_WHITE * F_REF, rel=0.1, abs=0)


@pytest.mark.parametrize("garble", ["negative", "missing block", "nan ring"])
def test_row_noise_refuses_garbled_spectra(garble):
    ring, blocks = dict(white_s2_hz=RING_WHITE, flicker_s2=0.0), blocks_with()
    if garble == "negative":
        blocks["bbpd"] = dict(white_s2_hz=-BLOCK_WHITE, flicker_s2=0.0)
    elif garble == "missing block":
        del blocks["pfd"]
    else:
        ring["white_s2_hz"] = math.nan
    with pytest.raises(jitter.JitterError):
        jitter.row_noise(ring, blocks, F_REF, cycles=1024)


def test_spectra_round_trip(tmp_path):
    found = jitter.estimate(proportional_loop(), dict(white_s2_hz=RING_WHITE, flicker_s2=0.0), blocks_with(),
                            cycles=SHORT)
    path = jitter.write_spectra(found, tmp_path / "spectra.json")
    spectra, data = jitter.read_spectra(path)
    assert data["jitter_ps"] == pytest.approx(found["jitter_ps"])
    assert jitter.rms_ps(*spectra["dco"]) == pytest.approx(found["sources"]["dco"], rel=1e-9, abs=0)


# Garbled input

@pytest.mark.parametrize("ring", [dict(white_s2_hz=-1e-18, flicker_s2=0.0), dict(white_s2_hz=math.nan, flicker_s2=0.0),
                                  dict(white_s2_hz=1e-18), {}])
def test_garbled_ring_noise_fails(ring):
    with pytest.raises(jitter.JitterError):
        jitter.estimate(proportional_loop(), ring, blocks_with(), cycles=SHORT)


def test_garbled_block_noise_fails():
    blocks = blocks_with()
    blocks["pfd"] = dict(white_s2_hz=1e-32, flicker_s2=-1e-30)
    with pytest.raises(jitter.JitterError):
        jitter.estimate(proportional_loop(), QUIET, blocks, cycles=SHORT)
    del blocks["pfd"]
    with pytest.raises(jitter.JitterError):
        jitter.estimate(proportional_loop(), QUIET, blocks, cycles=SHORT)


@pytest.mark.parametrize("band", [(100e6, 1e6), (0.0, 100e6), (1e6, math.nan), (1e6, 200e6)])
def test_bad_band_fails(band):
    with pytest.raises(jitter.JitterError):
        jitter.estimate(proportional_loop(), QUIET, blocks_with(), band=band, cycles=SHORT)


def test_integrate_refuses_garbled_spectra():
    grid = np.logspace(4, 8.1, 100)
    psd = np.full(grid.size, 1e-33)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(grid, psd, (100e6, 1e6))
    with pytest.raises(jitter.JitterError):
        jitter.integrate(grid, -psd, (1e6, 100e6))
    psd[50] = math.nan
    with pytest.raises(jitter.JitterError):
        jitter.integrate(grid, psd, (1e6, 100e6))
    with pytest.raises(jitter.JitterError):
        jitter.integrate(grid[::-1], psd, (1e6, 100e6))
    with pytest.raises(jitter.JitterError):
        jitter.integrate(grid[grid > 2e6], np.full(np.count_nonzero(grid > 2e6), 1e-33), (1e6, 100e6))


def test_noise_of_wrong_length_fails():
    loop = proportional_loop()
    noise = dict(dco_s=np.zeros(10), measure_s=np.zeros(10), sampler_s=np.zeros(9))
    with pytest.raises(model.ModelError):
        model.per_cycle(loop, 10, noise=noise)


def test_zero_noise_leaves_per_cycle_alone():
    loop = model.build(made_up_tables(), 20, 93, 16)
    quiet = dict(dco_s=np.zeros(500), measure_s=np.zeros(500), sampler_s=np.zeros(500))
    plain = model.per_cycle(loop, 500, error0=30e-12)
    noisy = model.per_cycle(loop, 500, error0=30e-12, noise=quiet)
    assert np.array_equal(plain[0], noisy[0]) and np.array_equal(plain[1], noisy[1])
