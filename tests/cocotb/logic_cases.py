# Logic bench cases around the plant
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from bench import CAL_BYPASS, RUN, START, describe, make_bench, say, state_names
from coctick.plant import CornerTable, lock_time, share_in_range, worst_code

ROOT = Path(__file__).resolve().parents[2]
TABLES = Path(os.environ.get("COCTICK_TABLES", ROOT / "tests" / "cases" / "nominal_tables.json"))
COLD_START_LIMIT_US = 3.0
PHASE_LIMIT = 20e-12

# A ring walk of 0.6 ps a reference cycle holds about 1 ps rms of phase error at K = 0.21, the
# DCO's share of the jitter budget.
BUDGET_RING_NOISE = 0.6e-12
BUDGET_REF_NOISE = 0.1e-12


def nominal():
    return CornerTable.load(TABLES)


def lock_code(table, band, n):
    """Integral code that puts the ring on N times the reference on a band."""
    group = table.groups[band >> 6]
    capacitor = band & 63
    target = 1.0 / (table.f_ref_hz * n)
    idle = group["t0_s"] + group["cap_step_s"] * capacitor + group["cap_curve_s"] * capacitor ** 2
    return (target - idle) / group["unit_step_s"]


def scale_for(table, band, units, n):
    """Period scale that makes a band lock at a given integral code for N."""
    return 1.0 / (table.f_ref_hz * n) / table.period(band, units)


def check(condition, text, failures):
    if not condition:
        failures.append(text)


def finish(name, failures, figures):
    if failures:
        say(f"case {name}: FAIL {figures} ({'; '.join(failures)})")
        raise AssertionError("; ".join(failures))
    say(f"case {name}: PASS {figures}")


async def cold_start_case(dut, name, table, n, seed=1, **options):
    bench = await make_bench(dut, table, seed=seed)
    result = await bench.cold_start(n // 2, **options)
    bench.stop()
    failures = []
    check(result["lock_flag"], "no lock flag", failures)
    check(result["lock_us"] is not None and result["lock_us"] <= COLD_START_LIMIT_US,
          f"true lock {result['lock_us']} us against {COLD_START_LIMIT_US} us", failures)
    check(8 <= result["integral"] <= 56, f"integral {result['integral']:.2f} outside 8..56", failures)
    check(not result["band_fail"] and not result["trim_fail"], "failure flag set", failures)
    return result, failures


# Plant closing its loop through the bypass path
@cocotb.test()
async def bypass_track(dut):
    table = nominal()
    band, n = 93, 20
    code = lock_code(table, band, n)
    bench = await make_bench(dut, table)
    await bench.write("NDIV", n // 2)
    await bench.write("BAND_PRESET", band)
    await bench.write("PTRIM_PRESET", 14)
    await bench.write("INTEG_PRESET", int(round((code - 5) * 1024)))
    start_time = await bench.write("CTRL", RUN | START | CAL_BYPASS)
    await bench.cycles(600)
    figures = bench.lock_figures(start_time)
    errors = bench.plant.true_phase_errors()[1][-100:]
    units = [record[3] for record in bench.records[-256:]]
    bench.stop()
    failures = []
    check(figures["lock_us"] is not None and figures["lock_us"] < 1.5, f"true lock {figures['lock_us']} us", failures)
    check(np.all(np.abs(errors) <= PHASE_LIMIT), "phase error above 20 ps at the end", failures)
    check(abs(np.mean(units) - code) < 1.0, f"mean integral {np.mean(units):.2f} against {code:.2f}", failures)
    finish("bypass_track", failures,
           f"lock_us={figures['lock_us']} worst_end_error_ps={1e12 * np.max(np.abs(errors)):.2f} "
           f"mean_integral={np.mean(units):.2f} expected={code:.2f}")


async def locked_bench(dut, table, n=20, seed=1, max_cycles=2000, **noise):
    """Cold start that stops at the lock flag, returning the running bench and the figures."""
    bench = await make_bench(dut, table, seed=seed, **noise)
    result = await bench.cold_start(n // 2, max_cycles=max_cycles, tail_cycles=0)
    return bench, result


def microseconds(value):
    return "none" if value is None else f"{value:.3f}"


def flags(record):
    status = record[1]
    return {"lock": (status >> 4) & 1, "lol": (status >> 5) & 1}


def reacquire_code():
    """State code of the slew recovery, read from the sequencer source."""
    codes = [code for code, name in state_names().items() if name == "REACQUIRE"]
    if len(codes) != 1:
        raise AssertionError("no REACQUIRE state code in the sequencer")
    return codes[0]


# Cold start at every N
@cocotb.test()
@cocotb.parametrize(n=[16, 18, 20, 22, 24])
async def cold_start(dut, n):
    result, failures = await cold_start_case(dut, f"cold_start_n{n}", nominal(), n)
    finish(f"cold_start_n{n}", failures, describe(result))


# Reference outside every band
@cocotb.test()
async def band_fail(dut):
    table = nominal().scaled(period_scale=2.5)
    bench = await make_bench(dut, table)
    result = await bench.cold_start(12, max_cycles=2000, tail_cycles=50)
    ever_locked = any(flags(record)["lock"] for record in bench.records)
    bench.stop()
    failures = []
    check(result["band_fail"], "band_fail not set", failures)
    check(not ever_locked, "lock flag set", failures)
    fastest = 1e-9 / table.period(0, 0)
    finish("band_fail", failures, f"fastest band {fastest:.2f} GHz, target 6.00 GHz, " + describe(result))


# Proportional gain too small for any ptrim
@cocotb.test()
async def trim_fail(dut):
    table = nominal().scaled(proportional_scale=0.1)
    gain_top = table.proportional_gain(93, 32, 31)[0]
    bench = await make_bench(dut, table)
    result = await bench.cold_start(10, max_cycles=2000, tail_cycles=50)
    bench.stop()
    failures = []
    check(result["trim_fail"], "trim_fail not set", failures)
    check(not result["band_fail"], "band_fail set", failures)
    finish("trim_fail", failures, f"K_dn at ptrim 31 = {gain_top:.3f}, " + describe(result))


def group_targets(table):
    """Period scales that put N = 20 at each drive group's ends and inside each overlap."""
    targets = []
    for drive in range(4):
        for capacitor, label in ((1, "fast_end"), (62, "slow_end")):
            targets.append((f"group{drive}_{label}", scale_for(table, 64 * drive + capacitor, 32, 20)))
    for drive in range(3):
        slow_end = table.period(64 * drive + 63, 32)
        fast_end = table.period(64 * (drive + 1), 32)
        middle = math.sqrt(slow_end * fast_end)
        targets.append((f"overlap{drive}{drive + 1}", 1.0 / (table.f_ref_hz * 20) / middle))
    return targets


# Targets at group ends and in overlaps
@cocotb.test()
@cocotb.parametrize(target=[name for name, _ in group_targets(nominal())])
async def group_crossing(dut, target):
    table = nominal()
    scale = dict(group_targets(table))[target]
    result, failures = await cold_start_case(dut, target, table.scaled(period_scale=scale), 20)
    finish(f"group_crossing_{target}", failures, f"period scale {scale:.4f}, " + describe(result))


SWEEP_POINTS = 32


# Targets swept over one band step with one-sided restart skew
@cocotb.test()
@cocotb.parametrize(end=["slowest", "fastest"])
async def band_step_sweep(dut, end):
    table = nominal()
    n = 16 if end == "slowest" else 24

    # Find the band in use at this N from a cold start on the nominal tables
    probe, failures = await cold_start_case(dut, f"sweep {end} probe", table, n, seed=99)
    band = probe["band"]
    say(f"sweep {end}: band in use {band}, probe {describe(probe)}")
    failures = [f"probe: {text}" for text in failures]
    step = table.groups[band >> 6]["cap_step_s"] / table.period(band, 32)
    codes, lock_times = [], []
    for point in range(SWEEP_POINTS):
        scale = scale_for(table, band, 32, n) * (1.0 + step * point / SWEEP_POINTS)
        result, point_failures = await cold_start_case(dut, f"sweep {end} {point}", table.scaled(period_scale=scale),
                                                       n, seed=100 + point)
        codes.append(result["integral"])
        lock_times.append(result["lock_us"] if result["lock_us"] is not None else math.inf)
        say(f"sweep {end} point {point}: {describe(result)}" + (f" MISS {point_failures}" if point_failures else ""))
        failures += [f"point {point}: {text}" for text in point_failures]
    share = share_in_range(codes)
    worst = worst_code(codes)
    finish(f"band_step_sweep_{end}", failures,
           f"N={n} band={band} points={SWEEP_POINTS} share_in_8_56={share:.3f} worst_code={worst:.2f} "
           f"worst_lock_us={max(lock_times):.3f}")


# Trim from untrimmed K of 0.10 and 0.45
@cocotb.test()
@cocotb.parametrize(untrimmed=[0.10, 0.45])
async def trim_gain(dut, untrimmed):
    base = nominal()
    nominal_gain = base.proportional_gain(93, 32, 14)[0]
    step_wanted = untrimmed * base.period(93, 32) / (1.0 - untrimmed)
    table = base.scaled(proportional_scale=step_wanted / base.held_dn_step(93, 14))
    bench = await make_bench(dut, table)
    result = await bench.cold_start(10, max_cycles=2000, tail_cycles=50)
    bench.stop()
    gain_dn, gain_up = table.proportional_gain(result["band"], result["integral"], result["ptrim"])
    failures = []
    check(0.189 <= gain_dn <= 0.231, f"trimmed K_dn {gain_dn:.3f} outside 0.21 +- 10 %", failures)
    check(not result["trim_fail"], "trim_fail set", failures)
    check(result["lock_flag"], "no lock flag after trim", failures)
    finish(f"trim_gain_{untrimmed:.2f}", failures,
           f"untrimmed K_dn {table.proportional_gain(93, 32, 14)[0]:.3f} (nominal {nominal_gain:.3f}), "
           f"ptrim {result['ptrim']}, trimmed K_dn {gain_dn:.3f} K_up {gain_up:.3f}, " + describe(result))


# Lock flag against the true phase error, with budgeted noise
@cocotb.test()
async def lock_flag_truth(dut):
    bench = await make_bench(dut, nominal(), seed=7, ring_noise_s=BUDGET_RING_NOISE, ref_noise_s=BUDGET_REF_NOISE)
    result = await bench.cold_start(10, max_cycles=2000, tail_cycles=1000)
    times, errors = bench.plant.true_phase_errors()
    bench.stop()
    failures = []
    flagged = [record[0] for record in bench.records if flags(record)["lock"]]
    error_at = dict(zip(times, errors))
    bad = [time for time in flagged if time in error_at and not abs(error_at[time]) <= PHASE_LIMIT]
    check(result["lock_flag"], "no lock flag", failures)
    check(not bad, f"{len(bad)} flagged cycles with a true error above 20 ps", failures)
    if result["lock_flag_us"] is not None and result["lock_us"] is not None:
        check(result["lock_flag_us"] >= result["lock_us"], "flag set before true lock", failures)
        check(result["lock_flag_us"] - result["lock_us"] <= 3 * 256 * 4e-3,
              "flag later than three windows after true lock", failures)
    worst = np.nanmax(np.abs([error_at[time] for time in flagged if time in error_at])) if flagged else math.nan
    first = int(np.searchsorted(times, result["start_time"]))
    phase_only = lock_time(times[first:], errors[first:], result["start_time"], bench.plant.ref_period,
                           ppm_limit=math.inf)
    finish("lock_flag_truth", failures,
           f"true lock {microseconds(result['lock_us'])} us (phase alone "
           f"{microseconds(phase_only and phase_only * 1e6)} us), flag {microseconds(result['lock_flag_us'])} us, "
           f"worst error while flagged {1e12 * worst:.2f} ps")


LONG_CYCLES = 10000
LONG_NOISE_CYCLES = 50000


# Long runs in lock near whole codes, and one with noise
@cocotb.test()
@cocotb.parametrize(fraction=[0.0, 0.02, 0.05, 0.5, "noise"])
async def long_lock(dut, fraction):
    table = nominal()
    noise = fraction == "noise"
    code = 32.0 if noise else 32.0 + fraction
    noise_options = {"ring_noise_s": BUDGET_RING_NOISE, "ref_noise_s": BUDGET_REF_NOISE} if noise else {}
    recovery = reacquire_code()
    bench, result = await locked_bench(dut, table.scaled(period_scale=scale_for(table, 93, code, 20)),
                                       seed=11, **noise_options)
    failures = []
    lost = lol = recovering = 0
    length = LONG_NOISE_CYCLES if noise else LONG_CYCLES
    if not result["lock_flag"]:
        failures.append("no lock flag before the long run")
    else:
        for _ in range(length):
            record = await bench.next_record()
            state = flags(record)
            lost += 1 - state["lock"]
            lol += state["lol"]
            recovering += record[1] & 15 == recovery
    times, errors = bench.plant.true_phase_errors()
    bench.stop()
    check(lost == 0, f"lock flag low for {lost} cycles", failures)
    check(lol == 0, f"lol set for {lol} cycles", failures)
    check(recovering == 0, f"slew recovery for {recovering} cycles", failures)
    tail = errors[-length:]

    # Count 16-cycle windows whose mean frequency error exceeds 100 ppm
    span = np.diff((times[-length:] + tail)[::1])
    window = np.convolve(span, np.ones(16), "valid")
    over = np.mean(np.abs(16 * bench.plant.ref_period / window - 1.0) > 100e-6)
    finish(f"long_lock_{fraction}", failures,
           f"code {code if not noise else 'near 32'}, band {result['band']} lock code {result['integral']:.2f}, "
           f"{length} cycles, worst error {1e12 * np.nanmax(np.abs(tail)):.2f} ps, "
           f"rms {1e12 * np.sqrt(np.nanmean(tail ** 2)):.2f} ps, 16-cycle windows over 100 ppm {100 * over:.3f} %, "
           f"cycles in slew recovery {recovering}")


# Reference phase steps in lock
@cocotb.test()
async def phase_steps(dut):
    bench, result = await locked_bench(dut, nominal())
    failures, settle = [], []
    if not result["lock_flag"]:
        failures.append("no lock flag before the steps")
    else:
        lol = 0
        for step in (20e-12, -20e-12, 50e-12, -100e-12, 200e-12, -200e-12):
            bench.plant.ref_offset += step
            first = len(bench.plant.ref_times)
            for _ in range(400):
                lol += flags(await bench.next_record())["lol"]
            times, errors = bench.plant.true_phase_errors()
            late = [index for index in range(first, len(errors)) if not abs(errors[index]) <= PHASE_LIMIT]
            settle.append(0 if not late else late[-1] - first + 1)
            say(f"phase step {1e12 * step:+.0f} ps: settled within 20 ps after {settle[-1]} cycles")
        check(lol == 0, f"lol set for {lol} cycles", failures)
        check(max(settle) <= 100, f"settling took {max(settle)} cycles", failures)
    bench.stop()
    finish("phase_steps", failures, f"settling cycles {settle}")


# Frequency step beyond the integral's reach
@cocotb.test()
async def frequency_step(dut):
    table = nominal()
    bench, result = await locked_bench(dut, table)
    failures = []
    reach = 32 * table.groups[1]["unit_step_s"] / table.period(93, 32)
    fired = None
    if not result["lock_flag"]:
        failures.append("no lock flag before the step")
    else:
        bench.plant.period_scale = 1.0 + 2.0 * reach
        for cycle in range(2000):
            if flags(await bench.next_record())["lol"]:
                fired = cycle + 1
                break
        check(fired is not None, "lol never set", failures)
    bench.stop()
    finish("frequency_step", failures, f"step {200 * reach:.2f} % against a reach of {100 * reach:.2f} %, "
                                       f"lol after {fired} cycles")


# Frequency step within the integral's reach, taken up by the slew recovery
@cocotb.test()
async def frequency_step_within_reach(dut):
    recovery = reacquire_code()
    table = nominal()
    bench, result = await locked_bench(dut, table)
    failures = []
    reach = 32 * table.groups[1]["unit_step_s"] / table.period(93, 32)
    recovered = settle = None
    lol = lost = 0
    if not result["lock_flag"]:
        failures.append("no lock flag before the step")
    else:
        # Half the reach moves the lock code by 16 units, 8192 cycles at the track gain alone
        bench.plant.period_scale = 1.0 + 0.5 * reach
        first = len(bench.plant.ref_times)
        for cycle in range(2000):
            record = await bench.next_record()
            state = flags(record)
            lol += state["lol"]
            lost += 1 - state["lock"]
            if recovered is None and record[1] & 15 == recovery:
                recovered = cycle + 1
        times, errors = bench.plant.true_phase_errors()
        late = [index for index in range(first, len(errors)) if not abs(errors[index]) <= PHASE_LIMIT]
        settle = 0 if not late else late[-1] - first + 1
        check(recovered is not None, "no slew recovery", failures)
        check(lol == 0, f"lol set for {lol} cycles", failures)
        check(lost == 0, f"lock flag low for {lost} cycles", failures)
        check(settle <= 1000, f"phase error within 20 ps only after {settle} cycles", failures)
    bench.stop()
    finish("frequency_step_within_reach", failures,
           f"step {50 * reach:.2f} % against a reach of {100 * reach:.2f} %, recovery after {recovered} cycles, "
           f"settled within 20 ps after {settle} cycles")


# Hold freezes the integral
@cocotb.test()
async def hold(dut):
    bench, result = await locked_bench(dut, nominal())
    failures = []
    if not result["lock_flag"]:
        failures.append("no lock flag before hold")
        held = []
        resumed = 0
    else:
        await bench.write("CTRL", 0)
        before = await bench.read("INTEG")
        bench.plant.period_scale = 1.002
        held = []
        for _ in range(500):
            held.append((await bench.next_record())[3])
        after = await bench.read("INTEG")
        check(after == before, f"INTEG moved from {before} to {after} in hold", failures)
        await bench.write("CTRL", RUN)
        await bench.cycles(300)
        resumed = await bench.read("INTEG")
        check(resumed != after, "integral did not move after run was set again", failures)
    bench.stop()
    finish("hold", failures, f"units switched in over hold {sorted(set(held))}, INTEG after run {resumed / 1024:.2f}")


# Reset asserted in the middle of band search
@cocotb.test()
async def reset_mid_search(dut):
    table = nominal()
    bench = await make_bench(dut, table)
    await bench.write("NDIV", 10)
    await bench.write("CTRL", RUN | START)
    await bench.cycles(100)
    failures = []
    searching = bench.records[-1][1] & 15
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await bench.cycles(3)
    record = bench.records[-1]
    check(record[7] == 1, "div_rst low in reset", failures)
    check(record[5] == 0 and record[6] == 0, "pen or fdn high in reset", failures)
    check(record[1] == 0, f"status {record[1]:#x} in reset", failures)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await bench.cycles(4)
    check(bench.records[-1][1] == 0, "status not idle after reset", failures)
    bench.stop()
    result, start_failures = await cold_start_case(dut, "reset_mid_search", table, 20)
    failures += [f"after reset: {text}" for text in start_failures]
    finish("reset_mid_search", failures, f"state at reset {searching}, then " + describe(result))
