"""Tests of the noise measurement helpers"""

import math

import numpy as np
import pytest

from coctick import fits, noise

PERIOD = 200e-12


# Raw files

def raw_bytes(names, table, flags="real"):
    """An ngspice binary raw file holding the columns of table."""
    lines = ["Title: * test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


def test_raw_known_answer(tmp_path):
    table = np.array([[0.0, 0.1, 1.0], [1e-12, 0.2, 2.0], [2e-12, 0.3, 3.0]])
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(xdco.n1)", "i(vdd)"], table))
    found = noise.read_raw(path)
    assert list(found) == ["time", "xdco.n1", "i(vdd)"]
    assert found["xdco.n1"] == pytest.approx([0.1, 0.2, 0.3])
    assert found["i(vdd)"] == pytest.approx([1.0, 2.0, 3.0])


def test_raw_garbled_fails(tmp_path):
    table = np.array([[0.0, 0.1], [1e-12, 0.2]])
    path = tmp_path / "short.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], table)[:-8])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    path.write_bytes(b"Title: * test\nNo. Variables: 2\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    path.write_bytes(raw_bytes(["time", "v(a)"], table, flags="complex"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")


# Spectra

FREQUENCY = 10.0 ** np.arange(4, 10.01, 0.5)


def test_spectrum_split_known_answer():
    white, flicker = noise.split_spectrum(FREQUENCY, 2e-22 + 4e-16 / FREQUENCY)
    assert white == pytest.approx(2e-22, rel=1e-9, abs=0)
    assert flicker == pytest.approx(4e-16, rel=1e-9, abs=0)
    # White alone leaves no flicker
    assert noise.split_spectrum(FREQUENCY, np.full(FREQUENCY.size, 3e-22)) == pytest.approx((3e-22, 0.0), abs=1e-30)


def test_spectrum_split_garbled_fails():
    with pytest.raises(noise.NoiseError):
        noise.split_spectrum(FREQUENCY, -(2e-22 + 4e-16 / FREQUENCY))
    with pytest.raises(noise.NoiseError):
        noise.split_spectrum(FREQUENCY[:2], [1e-22, 1e-22])
    # A 1/f**2 spectrum is no white plus 1/f
    with pytest.raises(noise.NoiseError):
        noise.split_spectrum(FREQUENCY, 1e-22 + 1e-6 / FREQUENCY ** 2)
    with pytest.raises(noise.NoiseError):
        noise.split_spectrum(FREQUENCY, np.full(FREQUENCY.size, np.nan))


def test_phase_noise_known_answer():
    carrier, offset = 5e9, 1e6
    # Make half the phase PSD 1e-10 at 1 MHz from the white term, then from the flicker term
    white = 2e-10 * offset ** 2 / (2 * math.pi * carrier) ** 2
    assert noise.phase_noise_dbc(white, 0.0, carrier, offset) == pytest.approx(-100.0, abs=1e-9)
    assert noise.phase_noise_dbc(0.0, white * offset, carrier, offset) == pytest.approx(-100.0, abs=1e-9)
    # The white term falls 20 dB a decade, the flicker term 30
    assert noise.phase_noise_dbc(white, 0.0, carrier, 10 * offset) == pytest.approx(-120.0, abs=1e-9)
    assert noise.phase_noise_dbc(0.0, white * offset, carrier, 10 * offset) == pytest.approx(-130.0, abs=1e-9)


def test_phase_noise_garbled_fails():
    with pytest.raises(noise.NoiseError):
        noise.phase_noise_dbc(-1e-30, 0.0, 5e9, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.phase_noise_dbc(0.0, 0.0, 5e9, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.phase_noise_dbc(1e-30, 0.0, 5e9, 0.0)


def test_period_jitter_known_answer():
    # A random walk of 2*pi**2*w a second over one period
    white = 1e-30
    assert noise.period_jitter(white, PERIOD) == pytest.approx(math.sqrt(2 * math.pi ** 2 * white * PERIOD),
                                                               rel=1e-6, abs=0)
    assert noise.thermal_period_jitter(100e-15, 1e10, 6, 26.85) == pytest.approx(
        math.sqrt(6 * noise.BOLTZMANN * 300.0 / 100e-15) / 1e10, rel=1e-6, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.thermal_period_jitter(0.0, 1e10, 6, 25)


# Impulse sensitivity

def kicked_trains(kicks, advances, origin=1.0e-9, stop=12e-9):
    """Rising and falling crossings of three nodes, each edge moved earlier by the advances of the kicks before it."""
    trains = []
    for offset in (0.0, 0.5, 1 / 3, 5 / 6, 2 / 3, 1 / 6):
        edges = origin + PERIOD * (offset + np.arange(-4, int(stop / PERIOD)))
        for time, advance in zip(kicks, advances):
            edges = np.where(edges > time + 0.3 * PERIOD, edges - advance, edges)
        before = edges[edges > origin - 0.5 * PERIOD][0]
        trains.append((edges, float(before)))
    return trains


def test_kick_response_known_answer():
    times = [1.25e-9, 1.52e-9, 1.80e-9]
    advances = [0.3e-12, -0.2e-12, 0.05e-12]
    kicks = [(time, noise.KICK_CHARGE, "n1") for time in times]
    advance, phase = noise.kick_response(kicked_trains(times, advances), PERIOD, kicks)
    assert advance == pytest.approx(advances, abs=1e-17)
    # Phase after the reference rising crossing, with the earlier kicks' advances taken in
    expected = [2 * math.pi * ((times[0] - 1e-9) / PERIOD % 1),
                2 * math.pi * ((times[1] - 1e-9 + 0.3e-12) / PERIOD % 1),
                2 * math.pi * ((times[2] - 1e-9 + 0.1e-12) / PERIOD % 1)]
    assert phase == pytest.approx(expected, abs=1e-9)


def test_kick_response_garbled_fails():
    trains = kicked_trains([1.25e-9], [0.3e-12])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(trains, PERIOD, [(1.5e-9, 1e-15, "n1"), (1.25e-9, 1e-15, "n1")])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(trains, PERIOD, [(1.25e-9, 1e-15, "n1"), (1.30e-9, 1e-15, "n1")])
    with pytest.raises(noise.NoiseError):
        noise.kick_response([(np.array([1e-9]), 1e-9)], PERIOD, [(5e-9, 1e-15, "n1")])


def test_isf_known_answer():
    gamma = noise.isf_from_advance([0.289e-12, -0.1e-12], 0.5e-15, PERIOD, 107e-15)
    assert gamma == pytest.approx([2 * math.pi * 0.289 / 200 * 214, -2 * math.pi * 0.1 / 200 * 214])
    with pytest.raises(noise.NoiseError):
        noise.isf_from_advance([0.289e-12], 0.0, PERIOD, 107e-15)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_advance([np.nan], 0.5e-15, PERIOD, 107e-15)


def test_periodic_interp_wraps():
    phases = [0.5, 2.0, 6.0]
    values = [1.0, 2.0, 3.0]
    # Half way from 6.0 to 0.5 + 2*pi
    middle = (6.0 + 0.5 + 2 * math.pi) / 2
    assert noise.periodic_interp(phases, values, middle) == pytest.approx(2.0)
    assert noise.periodic_interp(phases, values, [1.25]) == pytest.approx([1.5])
    with pytest.raises(noise.NoiseError):
        noise.periodic_interp([0.5, 0.5, 1.0], values, 0.7)


def test_timing_coefficients_known_answer():
    frequency, charge = 5e9, 100e-15
    scale = charge ** 2 * (2 * math.pi) ** 2 * (2 * math.pi * frequency) ** 2
    gamma = {"n1": np.array([1.0, -1.0, 1.0, -1.0])}
    q_max = {"n1": charge}
    # White only where Gamma is high: half the mean square; flicker only there: the square of half of sqrt(K)
    white = {"a": ("n1", np.array([4e-22, 0.0, 4e-22, 0.0]))}
    flicker = {"a": ("n1", np.array([1e-15, 0.0, 1e-15, 0.0])), "b": ("n1", np.full(4, 1e-15))}
    w, f, parts = noise.timing_coefficients(frequency, q_max, gamma, white, flicker)
    assert w == pytest.approx(2e-22 / scale, rel=1e-6, abs=0)
    assert f == pytest.approx(0.25e-15 / scale, rel=1e-6, abs=0)
    # A source alike over the cycle sees only the ISF's mean, which is zero here
    assert parts["b"][1] == pytest.approx(0.0, abs=1e-60)
    assert parts["a"] == pytest.approx((2e-22 / scale, 0.25e-15 / scale), rel=1e-6, abs=0)


def test_timing_coefficients_garbled_fails():
    gamma = {"n1": np.ones(3)}
    with pytest.raises(noise.NoiseError):
        noise.timing_coefficients(5e9, {"n1": 1e-13}, gamma, {"a": ("n2", np.ones(3))}, {})
    with pytest.raises(noise.NoiseError):
        noise.timing_coefficients(5e9, {"n1": 1e-13}, gamma, {"a": ("n1", -np.ones(3))}, {})
    with pytest.raises(noise.NoiseError):
        noise.timing_coefficients(5e9, {"n1": 1e-13}, gamma, {"a": ("n1", np.ones(4))}, {})


def test_largest_sources_both_orders():
    parts = {"small": (1e-30, 0.0), "large": (3e-30, 0.0)}
    assert noise.largest_sources(parts, 1e6)[0] == ("large", pytest.approx(0.75))
    flipped = {"large": (3e-30, 0.0), "small": (1e-30, 0.0)}
    assert noise.largest_sources(flipped, 1e6)[0] == ("large", pytest.approx(0.75))
    with pytest.raises(noise.NoiseError):
        noise.largest_sources({"none": (0.0, 0.0)}, 1e6)


def test_kick_plan_spacing_and_phases():
    offsets = {"n1": 0.33 * PERIOD, "n2": 0.67 * PERIOD, "ring": 0.0}
    origin = 1e-9
    plan = noise.kick_plan(PERIOD, origin, offsets, origin + PERIOD)
    charges = [charge for _, charge, _ in plan]
    assert charges.count(noise.KICK_CHARGE) == noise.KICK_PHASES
    assert charges.count(2 * noise.KICK_CHARGE) == len(noise.DOUBLED)
    assert charges.count(0.0) == len(noise.EMPTY)
    times = np.array([time for time, _, _ in plan])
    assert np.all(np.diff(times) >= noise.KICK_GAP * PERIOD - 1e-18)
    # Every single kick sits on its node's phase, and the phases of the three nodes interleave
    own = sorted(round(((time - origin - offsets[node]) / PERIOD % 1) * noise.KICK_PHASES, 6) % noise.KICK_PHASES
                 for time, charge, node in plan if charge == noise.KICK_CHARGE)
    assert own == pytest.approx(list(range(noise.KICK_PHASES)))


# Block timing

def test_edge_jitter_known_answer():
    variance, flicker = noise.edge_jitter(4e-24, 1e-18, 2e-15, 1e10, 10e-12)
    # Current 20 uA at the crossing
    assert variance == pytest.approx(4e-24 * 10e-12 / 2 / (2e-5) ** 2, rel=1e-6, abs=0)
    assert flicker == pytest.approx(1e-18 * (10e-12) ** 2 / (2e-5) ** 2, rel=1e-6, abs=0)
    entry = noise.block_coefficients([variance, variance], [flicker, 0.0])
    assert entry["white_s2_hz"] == pytest.approx(4 * variance / 250e6, rel=1e-6, abs=0)
    assert entry["sigma_edge_s"] == pytest.approx(math.sqrt(2 * variance), rel=1e-6, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(4e-24, 1e-18, 0.0, 1e10, 10e-12)
    with pytest.raises(noise.NoiseError):
        noise.block_coefficients([], [])


def test_trace_path_known_answer():
    time = np.linspace(0, 100e-12, 1001)
    # A rises at 20 ps, B falls at 35 ps, C rises at 50 ps, each ramp 10 ps across 0.7 V
    a = np.clip((time - 15e-12) / 10e-12, 0, 1) * 0.7
    b = 0.7 - np.clip((time - 30e-12) / 10e-12, 0, 1) * 0.7
    c = np.clip((time - 45e-12) / 10e-12, 0, 1) * 0.7
    stages = noise.trace_path(time, {"a": a, "b": b, "c": c}, ["a", "b", "c"], 50e-12, 0.35)
    assert [net for net, *_ in stages] == ["a", "b", "c"]
    assert [t for _, t, _ in stages] == pytest.approx([20e-12, 35e-12, 50e-12], abs=1e-15)
    assert [slew for *_, slew in stages] == pytest.approx([7e10] * 3, rel=1e-6)
    # C's edge before its input's: no crossing of B before it
    with pytest.raises(noise.NoiseError):
        noise.trace_path(time, {"a": a, "b": c, "c": b}, ["a", "b", "c"], 35e-12, 0.35, look_back=10e-12)


def test_opened_subckt():
    text = "* cells\n.subckt inv vdd vss a y\nNm1 y a mid vss nmos_rvt\nNm2 mid a vss vss nmos_rvt\n.ends\n"
    opened = noise.opened_subckt(text, "inv", "inv_open", ["mid"])
    assert opened.splitlines()[0] == ".subckt inv_open vdd vss a y mid"
    assert opened.splitlines()[-1] == ".ends"
    with pytest.raises(noise.NoiseError):
        noise.opened_subckt(text, "inv", "inv_open", ["nothere"])
    with pytest.raises(noise.NoiseError):
        noise.opened_subckt(text, "nand", "nand_open", ["mid"])


def test_internal_nodes():
    text = ("* cells\n.subckt nand vdd vss a b y\nNm1 y a mid vss nmos_rvt l=20n nfin=2 $ stacked\n"
            "Nm2 mid b vss vss nmos_rvt l=20n nfin=2\nNm3 y a vdd vdd pmos_rvt l=20n nfin=1\n"
            "Cw_mid mid vss 0.15f\n.ends\n")
    assert noise.internal_nodes(text, "nand") == ["mid"]
    with pytest.raises(noise.NoiseError):
        noise.internal_nodes(text.replace("Nm3", "Xm3"), "nand")
    with pytest.raises(noise.NoiseError):
        noise.internal_nodes(text, "nor")


# Sampler at its flip

def test_flip_cycles_known_answer():
    ladder = np.arange(-1e-12, 1.01e-12, 0.25e-12)
    assert noise.flip_cycles(ladder, (ladder > 0.1e-12).astype(int)) == (4, 5)
    assert noise.flip_cycles(ladder, (ladder > -0.6e-12).astype(int)) == (1, 2)
    assert noise.flip_cycles(noise.FLIP_LADDER, (np.array(noise.FLIP_LADDER) > 0.9e-12).astype(int)) == (7, 8)


def test_flip_cycles_garbled_fails():
    ladder = np.arange(-1e-12, 1.01e-12, 0.25e-12)
    # Swapped sign, no flip inside the ladder, two flips, a level that is no decision, a short series
    for early in ((ladder < 0).astype(int), np.zeros(ladder.size, dtype=int), np.ones(ladder.size, dtype=int),
                  np.array([0, 0, 1, 0, 1, 1, 1, 1, 1]), np.array([0, 0, 0, 0.5, 1, 1, 1, 1, 1]), np.array([0, 1])):
        with pytest.raises(noise.NoiseError):
            noise.flip_cycles(ladder, early)
    with pytest.raises(noise.NoiseError):
        noise.flip_cycles(ladder[::-1], (ladder[::-1] > 0).astype(int))


def test_sampler_paths_start_at_the_detector_drivers():
    assert noise.PATHS["bbpd"] == [["xpfd.uqb", "up", "xbbpd.o1"], ["xpfd.dqb", "dn", "xbbpd.o2"]]
    # The detector's own paths leave the up and dn drivers to the sampler
    for nets in noise.PATHS["pfd"]:
        assert "up" not in nets and "dn" not in nets
    ladder = np.array(noise.SAMPLER_DELTAS[-len(noise.FLIP_LADDER):])
    assert np.all(np.diff(ladder) > 0) and ladder[0] < -0.5e-12 and ladder[-1] > 0.5e-12
    assert np.max(np.diff(ladder)) <= 0.25e-12 + 1e-18


def test_timing_gain_known_answer():
    # The node falls 3 ps sooner for a lead 0.25 ps larger: twelve times the input's timing
    assert noise.timing_gain([(0.1e-12, 12e-12, 1e-9), (0.35e-12, 9e-12, 2e-9)]) == pytest.approx(12.0)
    assert noise.timing_gain([(0.2e-12, 10e-12, 1e-9), (0.45e-12, 9.5e-12, 2e-9)]) == pytest.approx(2.0)


def test_timing_gain_garbled_fails():
    # Cycles in the wrong order, a later decision with a larger lead, a lead of the wrong sign, a missing value
    for race in ([(0.35e-12, 9e-12, 2e-9), (0.1e-12, 12e-12, 1e-9)], [(0.1e-12, 9e-12, 1e-9), (0.35e-12, 12e-12, 2e-9)],
                 [(-0.1e-12, 12e-12, 1e-9), (0.35e-12, 9e-12, 2e-9)], [(0.1e-12, float("nan"), 1e-9),
                                                                        (0.35e-12, 9e-12, 2e-9)]):
        with pytest.raises(noise.NoiseError):
            noise.timing_gain(race)


def pulse_wave(time, pulses, vdd=0.7, ramp=2e-12):
    """A wave low but for each (rise, fall) pulse, with linear ramps centred on its crossings."""
    wave = np.zeros_like(time)
    for rise, fall in pulses:
        wave = np.maximum(wave, np.clip(np.minimum((time - rise) / ramp + 0.5, (fall - time) / ramp + 0.5), 0, 1))
    return wave * vdd


def sampler_raw(flip, swap=False):
    """A sampler run's waves: the arbiter node of the input that leads falls the later, the closer the lead to flip."""
    deltas = np.array(noise.SAMPLER_DELTAS)
    starts = fits.SAMPLER_START + np.arange(deltas.size) * fits.SAMPLER_PERIOD
    time = np.arange(0.0, starts[-1] + fits.SAMPLER_PERIOD, 0.25e-12)
    up, dn, o1, o2, early = [], [], [], [], []
    for start, delta in zip(starts, deltas):
        up_rise, dn_rise = start + 30e-12, start + 30e-12 + delta - flip
        lead = abs(delta - flip)
        decision = 10e-12 + 2e-12 * np.log(1e-12 / lead)
        up.append((up_rise, start + 100e-12))
        dn.append((dn_rise, start + 100e-12))
        high = (delta > flip) != swap
        if delta > flip:
            o2.append((0.0, 0.0))
            o1.append((start - 100e-12, up_rise + decision))
        else:
            o1.append((0.0, 0.0))
            o2.append((start - 100e-12, dn_rise + decision))
        if high:
            early.append((start + 0.6 * fits.SAMPLER_PERIOD, start + 1.2 * fits.SAMPLER_PERIOD))
    # The arbiter nodes sit high and fall at the decision
    o1_wave = 0.7 - pulse_wave(time, [(fall, fall + 200e-12) for _, fall in o1 if fall > 0])
    o2_wave = 0.7 - pulse_wave(time, [(fall, fall + 200e-12) for _, fall in o2 if fall > 0])
    return {"time": time, "ref_clk": pulse_wave(time, [(start, start + 0.5e-9) for start in starts]),
            "up": pulse_wave(time, up), "dn": pulse_wave(time, dn), "xbbpd.o1": o1_wave, "xbbpd.o2": o2_wave,
            "early": pulse_wave(time, early)}


def test_arbiter_races_take_the_cycles_beside_the_flip():
    for flip in (0.1e-12, -0.6e-12):
        races = noise.arbiter_races(sampler_raw(flip), 0.7)
        ladder = np.array(noise.FLIP_LADDER)
        above = ladder[ladder > flip][:2]
        below = ladder[ladder < flip][::-1][:2]
        # The up race leads by the skew beyond the flip, the dn race by the skew short of it
        assert [race[0] for race in races[0]] == pytest.approx(above - flip, abs=0.02e-12)
        assert [race[0] for race in races[1]] == pytest.approx(flip - below, abs=0.02e-12)
        for race in races:
            assert race[0][1] > race[1][1] > 0
            assert noise.timing_gain(race) > 1


def test_arbiter_races_garbled_fails():
    # Early of the wrong sense, and a flip outside the ladder
    with pytest.raises(noise.NoiseError):
        noise.arbiter_races(sampler_raw(0.1e-12, swap=True), 0.7)
    with pytest.raises(noise.NoiseError):
        noise.arbiter_races(sampler_raw(2e-12), 0.7)
    # A flip in the ladder's end cycles leaves one race a single cycle
    with pytest.raises(noise.NoiseError):
        noise.arbiter_races(sampler_raw(0.9e-12), 0.7)
