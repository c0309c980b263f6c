# Logic bench cases around the plant
import math
import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly

from bench import AUTO_RELOCK, CAL_BYPASS, LOL_BIT, RUN, START, describe, make_bench, say, state_names
from coctick.drift import RAMP_RATE, part, ramp_plan, supply_end
from coctick.plant import CornerTable, entry_registers, lock_time, share_in_range, worst_code
from drift_run import describe_ramp, ramp_failures, ramp_locked, ramp_to_step, step_travel

ROOT = Path(__file__).resolve().parents[2]
TABLES = Path(os.environ.get("COCTICK_TABLES", ROOT / "tests" / "cases" / "nominal_tables.json"))
CASES = Path(os.environ.get("COCTICK_CASES", ROOT / "tests" / "cases"))
FITTED_TABLES = CASES / "fitted_tt_tables.json"
COLD_START_LIMIT_US = 3.0
PHASE_LIMIT = 20e-12
WINDOW = 256
ACQUIRE_RESET = 0x1001
LOCK, LOL, BAND_FAIL = 0x10, 0x20, 0x40
OVERRIDE = 1 << 31

# A ring walk of 0.6 ps a reference cycle holds about 1 ps rms of phase error at K = 0.21, the
# DCO's share of the jitter budget.
BUDGET_RING_NOISE = 0.6e-12
BUDGET_REF_NOISE = 0.1e-12


def nominal():
    return CornerTable.load(TABLES)


def table_registers(table):
    """Group entries and band LSB of the plant's table, and acquire's reset gain and dwell."""
    return dict(entry_registers(table), ACQUIRE=ACQUIRE_RESET)


async def plant_bench(dut, table, seed=1, registers=None, **noise):
    """Reset the logic around the plant and write the table's registers, then any others."""
    bench = await make_bench(dut, table, seed=seed, **noise)
    for name, value in dict(table_registers(table), **(registers or {})).items():
        await bench.write(name, value)
    return bench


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
    bench = await plant_bench(dut, table, seed=seed)
    result = await bench.cold_start(n // 2, **options)
    bench.stop()
    return result, start_failures(result)


def start_failures(result):
    """What a cold start's result misses: the lock flag, lock in time, an integral off its limits, no flag."""
    failures = []
    check(result["lock_flag"], "no lock flag", failures)
    check(result["lock_us"] is not None and result["lock_us"] <= COLD_START_LIMIT_US,
          f"true lock {result['lock_us']} us against {COLD_START_LIMIT_US} us", failures)
    check(8 <= result["integral"] <= 56, f"integral {result['integral']:.2f} outside 8..56", failures)
    check(not result["band_fail"] and not result["trim_fail"], "failure flag set", failures)
    return failures


# Plant closing its loop through the bypass path
@cocotb.test()
async def bypass_track(dut):
    table = nominal()
    band, n = 93, 20
    code = lock_code(table, band, n)
    bench = await plant_bench(dut, table)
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
    bench = await plant_bench(dut, table, seed=seed, **noise)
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
    bench = await plant_bench(dut, table)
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
    bench = await plant_bench(dut, table)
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
    bench = await plant_bench(dut, table)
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
    bench = await plant_bench(dut, nominal(), seed=7, ring_noise_s=BUDGET_RING_NOISE, ref_noise_s=BUDGET_REF_NOISE)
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


# Frequency step beyond the integral's reach, with the band held
# The loop takes up a step within the band range by band steps, so the override holds the band to leave the
# integral's reach alone.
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
        await bench.write("BAND_PRESET", OVERRIDE | result["band"])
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
    recovered = settle = relocked = None
    lol = cleared = 0
    worst_run = 0
    if not result["lock_flag"]:
        failures.append("no lock flag before the step")
    else:
        # Half the reach moves the lock code by 16 units, 8192 cycles at the track gain alone
        bench.plant.period_scale = 1.0 + 0.5 * reach
        first_record = len(bench.records)
        first = len(bench.plant.ref_times)
        for cycle in range(2000):
            record = await bench.next_record()
            state = flags(record)
            lol += state["lol"]
            cleared += 1 - state["lock"]
            if recovered is None and record[1] & 15 == recovery:
                recovered = cycle + 1
            if recovered is not None and relocked is None and state["lock"]:
                relocked = cycle + 1
        times, errors = bench.plant.true_phase_errors()
        late = [index for index in range(first, len(errors)) if not abs(errors[index]) <= PHASE_LIMIT]
        settle = 0 if not late else late[-1] - first + 1
        worst_run = flagged_error_run(bench, first_record)
        # The slew clears the flag, which is judged afresh once the recovery is back in track
        check(recovered is not None, "no slew recovery", failures)
        check(lol == 0, f"lol set for {lol} cycles", failures)
        check(cleared > 0, "lock flag never cleared over the slew", failures)
        check(relocked is not None, "lock flag not set again after the recovery", failures)
        check(worst_run <= WINDOW, f"flag set over {worst_run} cycles of error above 20 ps", failures)
        check(settle <= 1000, f"phase error within 20 ps only after {settle} cycles", failures)
    bench.stop()
    finish("frequency_step_within_reach", failures,
           f"step {50 * reach:.2f} % against a reach of {100 * reach:.2f} %, recovery after {recovered} cycles, "
           f"settled within 20 ps after {settle} cycles, flag low for {cleared} cycles and set again after "
           f"{relocked}, longest flagged run above 20 ps {worst_run} cycles")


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
    bench = await plant_bench(dut, table)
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


# Checks shared by the cases of the register and recovery rules
def flagged_error_run(bench, first_record=0):
    """Longest run of cycles with the lock flag set while the plant's true error exceeds 20 ps (or is unknown)."""
    times, errors = bench.plant.true_phase_errors()
    error_at = dict(zip(times, errors))
    longest = run = 0
    for record in bench.records[first_record:]:
        if record[0] not in error_at:
            continue
        if flags(record)["lock"] and not abs(error_at[record[0]]) <= PHASE_LIMIT:
            run += 1
            longest = max(longest, run)
        else:
            run = 0
    return longest


def ratio_changes(bench):
    """Records where m changed, as (index, held): held says div_rst was high on both sides of the change."""
    changes = []
    for index in range(1, len(bench.records)):
        before, after = bench.records[index - 1], bench.records[index]
        if after[8] != before[8]:
            changes.append((index, before[7] == 1 and after[7] == 1))
    return changes


def state_codes():
    return {name: code for code, name in state_names().items()}


def restart_between(before, after, codes):
    """A start seen between two records: search begun afresh, or presets loaded other than after calibration."""
    if state_of(after) == codes["SEARCH"]:
        return state_of(before) != codes["SEARCH"]
    if state_of(after) == codes["LOAD"]:
        return state_of(before) not in (codes["TRIM"], codes["CHECK"], codes["LOAD"])
    return False


def state_of(record):
    return record[1] & 15


def reach_of(table, band=93):
    return 32 * table.groups[band >> 6]["unit_step_s"] / table.period(band, 32)


# Reset values of the group entries and band LSB against the fitted typical corner
@cocotb.test()
async def entry_resets(dut):
    expected = dict(entry_registers(CornerTable.load(FITTED_TABLES)), ACQUIRE=ACQUIRE_RESET)
    bench = await make_bench(dut, nominal())
    read = {name: await bench.read(name) for name in expected}
    bench.stop()
    failures = []
    for name, value in expected.items():
        check(read[name] == value, f"{name} resets to {read[name]:#x}, fitted tt gives {value:#x}", failures)
    finish("entry_resets", failures, " ".join(f"{name}={read[name]:#x}" for name in expected))


REFUSED_RATIOS = list(range(8)) + [13, 14, 15]
RATIO_STATES = ["idle", "search", "check", "trim", "acquire", "track", "track_relock", "hold", "stop"]


async def refused_ratios(bench, kept, failures):
    """Write every M outside 8 to 12; each must answer with pslverr and leave NDIV as it was."""
    states = set()
    for value in REFUSED_RATIOS:
        try:
            await bench.write_refused("NDIV", value)
        except AssertionError as error:
            # Put the ratio back at once, so an accepted value never reaches the divider
            failures.append(f"M = {value}: {error}")
            await bench.write("NDIV", kept)
        states.add(state_of(bench.records[-1]))
        read = await bench.read("NDIV")
        check(read == kept, f"NDIV reads {read} after M = {value}, not {kept}", failures)
    return states


# NDIV written in every state
@cocotb.test()
@cocotb.parametrize(state=RATIO_STATES)
async def ratio_write(dut, state):
    codes = state_codes()
    table = nominal().scaled(period_scale=2.5) if state == "stop" else nominal()
    bench = await plant_bench(dut, table)
    failures = []
    control = RUN | (AUTO_RELOCK if state in ("track_relock", "hold") else 0)
    await bench.write("NDIV", 10)
    old_m = bench.records[-1][8]

    # Bring the sequence to the state
    if state != "idle":
        await bench.write("CTRL", control | START)
        wanted = {"search": "SEARCH", "check": "CHECK", "trim": "TRIM", "acquire": "ACQUIRE", "stop": "STOP"}
        if state in wanted:
            spent = await bench.wait_for(lambda record: state_of(record) == codes[wanted[state]], 3000)
        else:
            spent = await bench.wait_for(lambda record: record[1] & LOCK, 3000)
        check(spent is not None, f"{state} never reached", failures)
        if state == "hold":
            await bench.write("CTRL", AUTO_RELOCK)
    at_write = state_names().get(state_of(bench.records[-1]))
    was_locked = bool(bench.records[-1][1] & LOCK)

    # Write a new ratio, then every refused one
    edge_time = await bench.write("NDIV", 9)
    write_index = min(range(len(bench.records)), key=lambda index: abs(bench.records[index][0] - edge_time))
    refused_in = await refused_ratios(bench, 9, failures)
    await bench.cycles(300)
    after_write = bench.records[write_index + 1]
    window = bench.records[write_index:]
    restarted = any(restart_between(before, after, codes) for before, after in zip(window, window[1:]))
    flagged = sum(1 for record in window[1:] if record[1] & LOCK)

    # Check m, lock and restart before the next start
    if state == "track_relock":
        check(restarted, "no restart on a new ratio under auto-relock in run", failures)
        check(any(record[8] == 9 for record in window), "m never took the new ratio", failures)
        relock = await bench.wait_for(lambda record: record[1] & LOCK, 3000)
        check(relock is not None, "no lock at the new ratio", failures)
    else:
        check(all(record[8] == old_m for record in window), "m changed before a start", failures)
        check(not restarted, "restart without a start", failures)
        check(flagged == 0, f"lock flag set for {flagged} cycles with m unequal to NDIV", failures)
    if was_locked:
        check(not after_write[1] & LOCK, "lock flag not cleared on the edge after the write", failures)

    # Start again: m takes the new ratio under div_rst
    if state != "track_relock":
        start_time = await bench.write("CTRL", RUN | START)
        if state == "stop":
            done = await bench.wait_for(lambda record: state_of(record) == codes["STOP"] and record[8] == 9, 3000)
            check(done is not None and bench.records[-1][1] & BAND_FAIL, "no band_fail after the start", failures)
        else:
            done = await bench.wait_for(lambda record: record[1] & LOCK, 3000)
            check(done is not None, "no lock at the new ratio after the start", failures)
            await bench.cycles(50)
            figures = bench.lock_figures(start_time)
            check(figures["lock_us"] is not None, "no true lock at N = 18", failures)
    check(bench.records[-1][8] == 9, f"m is {bench.records[-1][8]} after the start", failures)
    changes = ratio_changes(bench)
    check(changes and all(held for _, held in changes), f"m changed with div_rst low: {changes}", failures)
    bench.stop()
    states = ", ".join(sorted(state_names().get(code, str(code)) for code in refused_in))
    finish(f"ratio_write_{state}", failures,
           f"new ratio written in {at_write} (locked {int(was_locked)}), refused M written in {states}, "
           f"restart {int(restarted)}, m changes {len(changes)} all under div_rst "
           f"{int(all(held for _, held in changes))}, lock flag after the write {flagged} cycles")


# Lock at the least qualified track gain and one below it
@cocotb.test()
@cocotb.parametrize(ki=[3, 4])
async def track_gain_lock(dut, ki):
    table = nominal()
    bench = await plant_bench(dut, table, registers={"KI": ki})
    start_time = await bench.write("CTRL", RUN | START)
    first_record = len(bench.records)
    await bench.cycles(3000)
    figures = bench.lock_figures(start_time)
    flagged = [index for index, record in enumerate(bench.records[first_record:]) if record[1] & LOCK]
    worst_run = flagged_error_run(bench, first_record)
    bench.stop()
    failures = []
    if ki < 4:
        check(not flagged, f"lock flag set at KI = {ki}", failures)
    else:
        check(bool(flagged), f"no lock flag at KI = {ki}", failures)
        check(worst_run <= WINDOW, f"flag set over {worst_run} cycles of error above 20 ps", failures)
    check(figures["lock_us"] is not None, "no true lock", failures)
    finish(f"track_gain_lock_ki{ki}", failures,
           f"true lock {microseconds(figures['lock_us'])} us, lock flag {len(flagged)} of 3000 cycles"
           + (f" from cycle {flagged[0]}" if flagged else "") + f", longest flagged run above 20 ps {worst_run}")


def departure_target(table, band, code, n=20):
    """Period scale that puts the target at a code of a band, a code that may lie past either rail."""
    group = table.groups[band >> 6]
    capacitor = band & 63
    period = group["t0_s"] + group["cap_step_s"] * capacitor + group["cap_curve_s"] * capacitor ** 2
    return 1.0 / (table.f_ref_hz * n) / (period + group["unit_step_s"] * code)


async def bypass_step(dut, table, band, code_beyond, registers, control=RUN, cycles=1500):
    """Bypass start on a band whose target lies past a rail; return the bench, the step and the records."""
    scale = departure_target(table, band, code_beyond)
    plant_table = table.scaled(period_scale=scale)
    bench = await plant_bench(dut, plant_table, registers=dict(registers, BAND_PRESET=band, PTRIM_PRESET=14,
                                                                 INTEG_PRESET=32 << 10))
    await bench.write("NDIV", 10)
    first_record = len(bench.records)
    await bench.write("CTRL", control | START | CAL_BYPASS)
    await bench.cycles(cycles)
    acquire = state_codes()["ACQUIRE"]
    steps = [(index, bench.records[index - 1], bench.records[index])
             for index in range(first_record + 1, len(bench.records))
             if bench.records[index][2] != bench.records[index - 1][2] and state_of(bench.records[index - 1]) == acquire]
    return bench, plant_table, steps, first_record


def moved(integral, worth, slower):
    """Integral after a band step's move, in 7.10, saturating at 0 and 64."""
    return max(0, integral - worth) if slower else min(64 << 10, integral + worth)


GROUP_ENDS = [f"{direction}_{pair}" for direction in ("slower", "faster") for pair in ("01", "12", "23")]


# A single acquire band step across each group end, both ways
@cocotb.test()
@cocotb.parametrize(end=GROUP_ENDS)
async def group_end_step(dut, end):
    table = nominal()
    direction, pair = end.split("_")
    drive = int(pair[0])
    slower = direction == "slower"
    entries = entry_registers(table)
    register = "GROUP_ENTRY" if slower else "GROUP_ENTRY_FAST"
    true_entry = (entries[register] >> (8 * drive)) & 63

    # Write the entry in this pair's field and other codes in the others, so a wrong field shows
    fields = [(true_entry + 9 * (field - drive)) % 64 for field in range(3)]
    word = sum(code << (8 * field) for field, code in enumerate(fields))
    departure = 64 * drive + 63 if slower else 64 * (drive + 1)
    landing = 64 * (drive + 1) + fields[drive] if slower else 64 * drive + fields[drive]
    code_beyond = 67.0 if slower else -3.0
    # Write the crossing's worth in its field and other worths in the others
    worth_register = "GROUP_WORTH" if slower else "GROUP_WORTH_FAST"
    worth = (entries[worth_register] >> (8 * drive)) & 127
    worths = [min(127, max(1, worth + 7 * (field - drive))) for field in range(3)]
    worth_word = sum(value << (8 * field) for field, value in enumerate(worths))
    bench, plant_table, steps, _ = await bypass_step(dut, table, departure, code_beyond,
                                                     {register: word, worth_register: worth_word})
    status = bench.records[-1][1]
    landing_code = lock_code(plant_table, landing, 20)
    bench.stop()
    failures = []
    check(8 <= landing_code <= 56, f"set-up: target at code {landing_code:.2f} of the landing band", failures)
    check(len(steps) == 1, f"{len(steps)} band steps", failures)
    if steps:
        _, before, after = steps[0]
        expected = moved(before[9], worth << 10, slower)
        check(after[2] == landing, f"step to band {after[2]}, entry register gives {landing}", failures)
        check(after[9] == expected, f"integral {after[9] / 1024:.3f} after the step, {expected / 1024:.3f} "
                                    f"from {before[9] / 1024:.3f} by {worth_register} {worth}", failures)
    check(status & LOCK and not status & BAND_FAIL, f"status {status:#x} at the end", failures)
    figures = ", ".join(f"band {b[2]} to {a[2]}, integral {b[9] / 1024:.3f} to {a[9] / 1024:.3f}" for _, b, a in steps)
    finish(f"group_end_step_{end}", failures,
           f"{register} {word:#08x}, {worth_register} {worth_word:#08x}, departure band {departure} target at code {code_beyond:g}, "
           f"landing band {landing} target at code {landing_code:.2f}: {figures}, status {status:#x}")


# Acquire band step inside a drive group moves the integral by BAND_LSB
@cocotb.test()
@cocotb.parametrize(direction=["slower", "faster"])
async def acquire_step_worth(dut, direction):
    table = nominal()
    slower = direction == "slower"
    # A worth of 28 moves the integral off code 32 from either rail, so a step back to the middle shows
    lsb = 28
    bench, plant_table, steps, _ = await bypass_step(dut, table, 93, 67.0 if slower else -3.0, {"BAND_LSB": lsb})
    status = bench.records[-1][1]
    bench.stop()
    failures = []
    check(len(steps) == 1, f"{len(steps)} band steps", failures)
    if steps:
        _, before, after = steps[0]
        expected = moved(before[9], lsb << 10, slower)
        check(after[2] == (94 if slower else 92), f"step to band {after[2]}", failures)
        check(after[9] == expected, f"integral {after[9] / 1024:.3f} after the step, {expected / 1024:.3f} "
                                    f"from {before[9] / 1024:.3f} by BAND_LSB {lsb}", failures)
    check(status & LOCK, f"no lock flag, status {status:#x}", failures)
    figures = ", ".join(f"band {b[2]} to {a[2]}, integral {b[9] / 1024:.3f} to {a[9] / 1024:.3f}" for _, b, a in steps)
    finish(f"acquire_step_worth_{direction}", failures, f"BAND_LSB {lsb}: {figures}, status {status:#x}")


GIVE_UP_DWELL = 24


# Acquire on a rail with no band step left gives up after one dwell
@cocotb.test()
@cocotb.parametrize(variant=["entry_off", "entry_off_relock", "no_band"])
async def acquire_rail_gives_up(dut, variant):
    table = nominal()
    codes = state_codes()
    entries = entry_registers(table)
    registers = {"ACQUIRE": (GIVE_UP_DWELL << 8) | 1}
    if variant == "no_band":
        band = 0
    else:
        # Land one code slower than the table's entry, so the target stays past the fast rail
        band = 64
        registers["GROUP_ENTRY_FAST"] = (entries["GROUP_ENTRY_FAST"] & ~63) | ((entries["GROUP_ENTRY_FAST"] & 63) + 1)
    relock = variant.endswith("relock")
    control = RUN | (AUTO_RELOCK if relock else 0)
    bench, plant_table, steps, first_record = await bypass_step(dut, table, band, -3.0, registers, control=control,
                                                                cycles=400)
    failures = []
    records = bench.records[first_record:]
    stop_at = next((index for index, record in enumerate(records) if state_of(record) == codes["STOP"]), None)
    rail_from = None
    if stop_at is not None:
        # Count the cycles on the rail that no step could leave
        rail_from = stop_at
        while (rail_from > 0 and records[rail_from - 1][9] >> 10 <= 2
               and records[rail_from - 1][2] == records[stop_at][2]):
            rail_from -= 1
    check(stop_at is not None, "never stopped", failures)
    if not relock:
        expected_steps = 0 if variant == "no_band" else 1
        check(len(steps) == expected_steps, f"{len(steps)} band steps, not {expected_steps}", failures)
    dwell_seen = None if stop_at is None else stop_at - rail_from
    if stop_at is not None:
        stopped = records[stop_at]
        check(stopped[1] & BAND_FAIL, "band_fail not set", failures)
        check(abs(dwell_seen - GIVE_UP_DWELL) <= 2, f"gave up after {dwell_seen} cycles on the rail", failures)
        if not relock:
            held = records[stop_at:]
            check(all(state_of(record) == codes["STOP"] and record[7] == 1 for record in held),
                  "left STOP or released the divider", failures)
    relocked = None
    if relock:
        # Restarted from the presets, it fails again; without bypass the next restart searches and locks
        restarts = sum(1 for a, b in zip(records, records[1:]) if state_of(a) == codes["STOP"]
                       and state_of(b) != codes["STOP"])
        check(restarts >= 1, "no restart under auto-relock", failures)
        await bench.write("CTRL", RUN | AUTO_RELOCK)
        relocked = await bench.wait_for(lambda record: record[1] & LOCK, 4000)
        check(relocked is not None, "no lock after a searching restart", failures)
        check(bench.records[-1][1] & BAND_FAIL, "band_fail cleared by an automatic restart", failures)
        await bench.write("CTRL", RUN | START)
        await bench.cycles(4)
        check(not bench.records[-1][1] & BAND_FAIL, "band_fail kept over a software start", failures)
    bench.stop()
    figures = ", ".join(f"band {b[2]} to {a[2]}" for _, b, a in steps[:3])
    finish(f"acquire_rail_gives_up_{variant}", failures,
           f"band preset {band}, target 3 units past the fast rail, steps: {figures or 'none'}, stop after "
           f"{stop_at} cycles, {dwell_seen} of them on the rail (dwell {GIVE_UP_DWELL})"
           + (f", locked {relocked} cycles after the searching restart" if relock else ""))


# A search that ends at band 0 checks its slow side
@cocotb.test()
async def band0_slow_side(dut):
    table = nominal()
    codes = state_codes()
    target_code = 60.0
    scale = scale_for(table, 0, target_code, 20)
    bench = await plant_bench(dut, table.scaled(period_scale=scale))
    result = await bench.cold_start(10, tail_cycles=50)
    records = bench.records
    searched = [record[2] for record in records if state_of(record) == codes["CHECK"]]
    trimmed = [record[2] for record in records if state_of(record) == codes["TRIM"]]
    bench.stop()
    failures = []
    check(searched and searched[0] == 0, f"search ended on band {searched[:1]}, not 0", failures)
    check(trimmed and trimmed[0] == 1, f"trim on band {trimmed[:1]}, not 1", failures)
    check(result["lock_flag"] and 8 <= result["integral"] <= 56,
          f"lock {int(result['lock_flag'])} at code {result['integral']:.2f}", failures)
    check(result["band"] == 1, f"locked on band {result['band']}", failures)
    finish("band0_slow_side", failures,
           f"target at code {target_code:g} of band 0 ({lock_code(table.scaled(period_scale=scale), 1, 20):.2f} of "
           f"band 1), check from band {searched[:1]}, trim on band {trimmed[:1]}, " + describe(result))


# Cold start with every register at its reset value on the slow corner's ring at -40 C
# The tables are the DCO bench's own at ss, 0.665 V, -40 C, where the offset between drive groups lies far from
# the typical corner's that the reset MATCH fields hold: at N = 18 the search ends on code 1 of group 1, whose
# preferred band in group 0 cannot reach the target, so the check must return to the searched band.
RESET_START_TABLES = "dco_ss_cold_tables.json"


@cocotb.test()
@cocotb.parametrize(n=[16, 18, 20, 22, 24])
async def reset_start_ss_cold(dut, n):
    table = CornerTable.load(CASES / RESET_START_TABLES)
    codes = state_codes()
    bench = await make_bench(dut, table)
    result = await bench.cold_start(n // 2)
    checked = [record[2] for record in bench.records if state_of(record) == codes["CHECK"]]
    trimmed = [record[2] for record in bench.records if state_of(record) == codes["TRIM"]]
    bench.stop()
    finish(f"reset_start_ss_cold_n{n}", start_failures(result),
           f"checked from band {checked[:1]}, trim on band {trimmed[:1]}, " + describe(result))


# lol kept over an automatic restart until a start or a write of one
@cocotb.test()
async def lol_sticky(dut):
    table = nominal()
    bench = await plant_bench(dut, table)
    result = await bench.cold_start(10, tail_cycles=0)
    failures = []
    check(result["lock_flag"], "no lock flag before the step", failures)
    await bench.write("CTRL", RUN | AUTO_RELOCK)
    # Hold the band past the integral's reach, then free it once the automatic restart trims on it
    await bench.write("BAND_PRESET", OVERRIDE | result["band"])
    bench.plant.period_scale = 1.0 + 2.0 * reach_of(table)
    fired = await bench.wait_for(lambda record: record[1] & LOL, 3000)
    trim = state_codes()["TRIM"]
    await bench.wait_for(lambda record: state_of(record) == trim, 2000)
    await bench.write("BAND_PRESET", result["band"])
    relocked = await bench.wait_for(lambda record: record[1] & LOCK, 4000)
    check(fired is not None, "no lol on a step past the reach", failures)
    check(relocked is not None, "no relock after the automatic restart", failures)
    check(bench.records[-1][1] & LOL, "lol cleared by the automatic restart", failures)
    await bench.write("STATUS", 0xFF & ~LOL_BIT)
    await bench.cycles(2)
    kept = bool(bench.records[-1][1] & LOL)
    check(kept, "lol cleared by a write of zero", failures)
    await bench.write("STATUS", LOL_BIT)
    await bench.cycles(2)
    cleared = not bench.records[-1][1] & LOL
    check(cleared, "lol kept after a write of one", failures)

    # Lose lock again with the band held, then start from software
    await bench.write("CTRL", RUN)
    await bench.write("BAND_PRESET", OVERRIDE | bench.records[-1][2])
    bench.plant.period_scale = 1.0
    again = await bench.wait_for(lambda record: record[1] & LOL, 3000)
    check(again is not None, "no lol on the step back", failures)
    await bench.write("BAND_PRESET", bench.records[-1][2])
    await bench.write("CTRL", RUN | START)
    await bench.cycles(2)
    check(not bench.records[-1][1] & LOL, "lol kept over a software start", failures)
    bench.stop()
    finish("lol_sticky", failures,
           f"lol {fired} cycles after a step of {200 * reach_of(table):.2f} %, relock {relocked} cycles later with "
           f"lol kept, kept on a zero {int(kept)}, cleared on a one {int(cleared)}, lol again {again} cycles "
           f"after the step back")


STEP_OFFSETS = [0, 96, 192]


# Frequency step past the reach: the flag against the plant's true error
@cocotb.test()
@cocotb.parametrize(offset=STEP_OFFSETS)
async def frequency_step_flag(dut, offset):
    table = nominal()
    bench, result = await locked_bench(dut, table)
    failures = []
    reach = reach_of(table)
    cleared = fired = None
    worst_run = 0
    if not result["lock_flag"]:
        failures.append("no lock flag before the step")
    else:
        # Step at this many cycles into a lock window, counted from the window that set the flag
        # The band is held, so that the step stays past the integral's reach.
        await bench.write("BAND_PRESET", OVERRIDE | result["band"])
        await bench.cycles(max(0, offset - 2))
        bench.plant.period_scale = 1.0 + 2.0 * reach
        first_record = len(bench.records)
        for cycle in range(1500):
            record = await bench.next_record()
            if cleared is None and not record[1] & LOCK:
                cleared = cycle + 1
            if fired is None and record[1] & LOL:
                fired = cycle + 1
        worst_run = flagged_error_run(bench, first_record)
        check(worst_run <= WINDOW, f"flag set over {worst_run} cycles of error above 20 ps", failures)
        check(fired is not None, "lol never set", failures)
    bench.stop()
    finish(f"frequency_step_flag_{offset}", failures,
           f"step {200 * reach:.2f} % at {offset} cycles into a window, flag cleared after {cleared} cycles, "
           f"longest flagged run above 20 ps {worst_run} cycles, lol after {fired}")


# Frequency step taken in hold, then run
@cocotb.test()
async def hold_step(dut):
    table = nominal()
    codes = state_codes()
    bench, result = await locked_bench(dut, table)
    failures = []
    reach = reach_of(table)
    cleared = recovered = relocked = None
    hold_run = run_run = 0
    if not result["lock_flag"]:
        failures.append("no lock flag before hold")
    else:
        await bench.write("CTRL", 0)
        bench.plant.period_scale = 1.0 + 0.5 * reach
        first_record = len(bench.records)
        for cycle in range(600):
            record = await bench.next_record()
            if cleared is None and not record[1] & LOCK:
                cleared = cycle + 1
        hold_run = flagged_error_run(bench, first_record)
        run_record = len(bench.records)
        await bench.write("CTRL", RUN)
        for cycle in range(1500):
            record = await bench.next_record()
            if recovered is None and state_of(record) == codes["REACQUIRE"]:
                recovered = cycle + 1
            if recovered is not None and relocked is None and record[1] & LOCK:
                relocked = cycle + 1
        run_run = flagged_error_run(bench, run_record)
        check(hold_run <= WINDOW, f"flag set over {hold_run} cycles of error above 20 ps in hold", failures)
        check(recovered is not None and recovered <= WINDOW, f"acquire's gain {recovered} cycles after run",
              failures)
        check(relocked is not None, "no lock flag after the recovery", failures)
        check(run_run <= WINDOW, f"flag set over {run_run} cycles of error above 20 ps after run", failures)
    bench.stop()
    finish("hold_step", failures,
           f"step {50 * reach:.2f} % in hold, flag cleared after {cleared} cycles in hold (longest flagged run "
           f"above 20 ps {hold_run}), acquire's gain {recovered} cycles after run, flag again after {relocked}, "
           f"longest flagged run above 20 ps after run {run_run}")


class ScriptedSigns:
    """Sampler decisions from a pattern over the lock window's cycle count, in place of the plant's."""

    def __init__(self, dut, plant, pattern):
        self.dut, self.plant, self.pattern = dut, plant, pattern

    def __call__(self, time):
        self.plant.next_ref_fall = math.inf
        count = int(self.dut.lock_detector.window_count.value)
        return self.pattern(count)


# Integral moves past the bound at the track gain with a small net sign count
@cocotb.test()
async def move_bound(dut):
    table = nominal()
    code = lock_code(table, 93, 20)
    bench = await plant_bench(dut, table, registers={"BAND_PRESET": 93, "PTRIM_PRESET": 14,
                                                     "INTEG_PRESET": int(round(code * 1024)), "ACQUIRE": 0x100F})
    await bench.write("NDIV", 10)
    await bench.write("CTRL", RUN | START | CAL_BYPASS)
    await bench.cycles(10)
    failures = []
    outcomes = {}
    # Runs of 140 and 116 equal signs move the integral by 140 steps at a net count of 24; runs of 64 by 64
    for name, pattern in (("wide", lambda count: int(count < 140)), ("narrow", lambda count: (count >> 6) & 1)):
        bench.plant.ref_fall = ScriptedSigns(dut, bench.plant, pattern)
        first_record = len(bench.records)
        await bench.cycles(6 * WINDOW)
        integrals = [record[9] for record in bench.records[first_record + WINDOW:]]
        outcomes[name] = (sum(1 for record in bench.records[first_record:] if record[1] & LOCK),
                          max(integrals) - min(integrals))
    bench.stop()
    check(outcomes["wide"][0] == 0, f"lock flag set for {outcomes['wide'][0]} cycles over the wide swing", failures)
    check(outcomes["narrow"][0] > 0, "no lock flag over the narrow swing", failures)
    finish("move_bound", failures,
           ", ".join(f"{name} swing of {steps} steps: lock flag {flagged} cycles"
                     for name, (flagged, steps) in outcomes.items()) + " at KI = 10 (bound 128 steps)")


# Background gain trim
# The cases write the logic's reset target, dead band and quiet margin. The signs' agreement depends on the mix
# of ring noise and white edge noise, so the plant runs each corner's estimated mix: the model bench's seeded
# noise at N = 20 as rms a cycle (ring 0.37, 0.54, 0.28 ps; PFD edges and sampler 0.52, 0.84, 0.34 ps at tt, ss
# and ff, signoff sim runs of the model bench on commit c6913be), the sampler's share carried by the reference.
TRIM_CORNERS = ["tt", "ss", "ff"]
TRIM_N = 20
RESET_TARGET = 69
TRIM_DEAD = 5
TRIM_QUIET = 8
TRIM_NOISE = {"tt": dict(ring_noise_s=0.37e-12, ref_noise_s=0.52e-12),
              "ss": dict(ring_noise_s=0.54e-12, ref_noise_s=0.84e-12),
              "ff": dict(ring_noise_s=0.28e-12, ref_noise_s=0.34e-12)}
# Settle at the reset window of 2^13 pairs; windows of 2^10 where the target is far
SETTLE_WINDOW = 13
SHORT_WINDOW = 10
SETTLE_WINDOWS_MOST = 16
POLL_CYCLES = 128


def gain_word(target, dead=TRIM_DEAD, window=SETTLE_WINDOW, quiet=TRIM_QUIET, enable=1):
    """GAIN_TRIM register word from its fields."""
    return enable | target << 4 | dead << 12 | window << 20 | quiet << 24


def trim_status(word):
    """GAIN_TRIM_STATUS fields, the window sum signed."""
    total = word >> 14
    if total >= 1 << 17:
        total -= 1 << 18
    return {"running": word & 1, "settled": word >> 1 & 1, "at_end": word >> 2 & 1, "quiet": word >> 3 & 1,
            "origin": word >> 8 & 31, "sum": total}


def fitted(corner):
    return CornerTable.load(CASES / f"fitted_{corner}_tables.json")


def startup_code(corner):
    """The start-up trim's code at N = 20 in the corner's fitted tables."""
    return fitted(corner).pulse_entry(TRIM_N)["ptrim"]


class PtrimWatch:
    """Every change of the ptrim output, with the reference clock's level and the state once it settles."""

    def __init__(self, dut):
        self.dut = dut
        self.changes = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await self.dut.ptrim.value_change
            clock = int(self.dut.ref_clk.value)
            await ReadOnly()
            self.changes.append((get_sim_time("ps"), clock, int(self.dut.ptrim.value), int(self.dut.status.value) & 15))

    def rising_in_track(self):
        """Changes on a rising reference edge that leave the loop in track."""
        track = state_codes()["TRACK"]
        return [change for change in self.changes if change[1] == 1 and change[3] == track]

    def stop(self):
        self.task.cancel()


class TrimRun:
    """A bypass start locked on the corner's band for N = 20, with the gain trim written before it."""

    def __init__(self, bench, watch, window, first_record):
        self.bench, self.watch, self.window = bench, watch, 1 << window
        self.first_record = first_record

    def lock_rise(self):
        """Record of the first lock flag after the start, or None."""
        return next((index for index in range(self.first_record, len(self.bench.records))
                     if self.bench.records[index][1] & LOCK), None)

    def steps(self):
        """ptrim changes after the lock flag as (record, from, to)."""
        rise = self.lock_rise()
        if rise is None:
            return []
        records = self.bench.records
        return [(index, records[index - 1][4], records[index][4]) for index in range(rise + 1, len(records))
                if records[index][4] != records[index - 1][4]]

    def ptrim(self):
        return self.bench.records[-1][4]

    async def status(self):
        return trim_status(await self.bench.read("GAIN_TRIM_STATUS"))

    async def until(self, predicate, max_cycles):
        """Poll the trim status until the predicate holds; return the status, or None after max_cycles."""
        spent = 0
        while spent < max_cycles:
            await self.bench.cycles(POLL_CYCLES)
            spent += POLL_CYCLES + 3
            status = await self.status()
            if predicate(status):
                return status
        return None

    def check_steps(self, failures, label="", timed=True):
        """Lock held and lol clear from the lock flag on; each step one code, timed as the window rule says.

        Untimed, as after a hold, the steps are not checked against whole windows from the lock flag.
        """
        rise = self.lock_rise()
        if rise is None:
            failures.append(f"{label}no lock flag")
            return
        records = self.bench.records[rise:]
        unlocked = sum(1 for record in records if not record[1] & LOCK)
        lol = sum(1 for record in records if record[1] & LOL)
        check(unlocked == 0, f"{label}lock flag clear for {unlocked} cycles after it rose", failures)
        check(lol == 0, f"{label}lol set for {lol} cycles", failures)
        for index, before, after in self.steps():
            # The first sign after the flag loads the previous sign; each window of W_g pairs then decides on
            # its last pair, and the falling-edge code reaches the next reference edge
            offset = index - rise - 2
            check(abs(after - before) == 1, f"{label}step from {before} to {after}", failures)
            check(not timed or (offset >= self.window and offset % self.window == 0),
                  f"{label}step at {index - rise} cycles after the lock flag, not a whole number of "
                  f"{self.window}-pair windows plus 2", failures)
        rising = self.watch.rising_in_track()
        check(not rising, f"{label}{len(rising)} ptrim changes on a rising reference edge in track", failures)

    def stop(self):
        self.watch.stop()
        self.bench.stop()


async def trim_start(dut, corner, ptrim, gain, noise=True, seed=31, override=False, proportional_scale=1.0):
    """Reset, write the gain trim and the presets, and start in calibration bypass locked on the band."""
    table = fitted(corner).scaled(proportional_scale=proportional_scale)
    band = table.pulse_entry(TRIM_N)["band"]
    options = TRIM_NOISE[corner] if noise else {}
    registers = {"GAIN_TRIM": gain, "BAND_PRESET": band, "PTRIM_PRESET": ptrim | (OVERRIDE if override else 0),
                 "INTEG_PRESET": int(round(lock_code(table, band, TRIM_N) * 1024))}
    bench = await plant_bench(dut, table, seed=seed, registers=registers, **options)
    await bench.write("NDIV", TRIM_N // 2)
    watch = PtrimWatch(dut)
    first_record = len(bench.records)
    await bench.write("CTRL", RUN | START | CAL_BYPASS)
    return TrimRun(bench, watch, gain >> 20 & 15, first_record)


def seconds_since(began):
    return f"{time.monotonic() - began:.1f} s"


async def settle_run(dut, corner, ptrim, failures, label):
    """Run the trim from a ptrim preset to its first settled window; return the code it settled at."""
    run = await trim_start(dut, corner, ptrim, gain_word(RESET_TARGET))
    status = await run.until(lambda status: status["settled"], SETTLE_WINDOWS_MOST * run.window + 1000)
    cycles = await run.bench.read("GAIN_TRIM_CYCLES")
    code = run.ptrim() if status else None
    check(status is not None, f"{label}: no settled window in {SETTLE_WINDOWS_MOST} windows "
                              f"(ptrim {run.ptrim()})", failures)
    if status:
        # With the flag never cleared, the first settled window ends k windows and one cycle after it
        check(cycles > run.window and cycles % run.window == 1,
              f"{label}: GAIN_TRIM_CYCLES {cycles}, not k windows of {run.window} and 1", failures)
        check(status["origin"] == ptrim, f"{label}: started from {status['origin']}, preset {ptrim}", failures)
    run.check_steps(failures, f"{label}: ")
    path = [ptrim] + [after for _, _, after in run.steps()]
    run.stop()
    say(f"gain trim {corner} {label}: from {ptrim} through {path} to {code}, GAIN_TRIM_CYCLES {cycles}, "
        f"last sum {status and status['sum']}")
    return code, path, cycles


# The trim settles at one code from three codes either side
@cocotb.test()
@cocotb.parametrize(corner=TRIM_CORNERS)
async def gain_trim_converges(dut, corner):
    began = time.monotonic()
    failures = []
    start = startup_code(corner)
    centre, path, _ = await settle_run(dut, corner, start, failures, "from the start-up code")
    ends = {}
    if centre is not None:
        for offset in (-3, 3):
            code = centre + offset
            if not 1 <= code <= 31:
                failures.append(f"start code {code} outside 1 to 31")
                continue
            ends[offset] = await settle_run(dut, corner, code, failures, f"from {offset:+d} codes")
        # Where the agreement changes slowly with the code, the dead band spans several codes, so the two
        # settled codes may lie one step apart, or further when their gains lie within 15 % of each other
        low, high = (ends.get(offset, (None,))[0] for offset in (-3, 3))
        table = fitted(corner)
        band = table.pulse_entry(TRIM_N)["band"]
        ratio = (table.held_dn_step(band, high) / table.held_dn_step(band, low)
                 if low is not None and high is not None else math.nan)
        close = math.isfinite(ratio) and (abs(high - low) <= 1 or abs(math.log(ratio)) <= math.log(1.15))
        check(close, f"settled at {low} from below and {high} from above, gains {ratio:.3f} apart", failures)
    figures = ", ".join(f"{offset:+d}: {codes} cycles {cycles}" for offset, (_, codes, cycles) in ends.items())
    finish(f"gain_trim_converges_{corner}", failures,
           f"target {RESET_TARGET}/256 dead band {TRIM_DEAD} window 2^{SETTLE_WINDOW}, start-up code {start} "
           f"through {path} to {centre}; {figures}; wall {seconds_since(began)}")


# Hold freezes the trim's window and code; run resumes the window where it stopped
@cocotb.test()
async def gain_trim_hold(dut):
    began = time.monotonic()
    corner = "tt"
    start = startup_code(corner) + 3
    # Ask for a low agreement, so that every window steps up
    run = await trim_start(dut, corner, start, gain_word(RESET_TARGET - 60, window=SHORT_WINDOW))
    bench = run.bench
    failures = []
    await bench.wait_for(lambda record: record[1] & LOCK, 3000)
    await bench.cycles(run.window // 3)
    await bench.write("CTRL", CAL_BYPASS)
    hold_record = len(bench.records)
    # Read the window's pair count inside the logic, which no register shows
    pairs = int(dut.gain_trim.pairs.value)
    held = await run.status()
    await bench.cycles(2 * run.window)
    after = await run.status()
    pairs_after = int(dut.gain_trim.pairs.value)
    codes = {record[4] for record in bench.records[hold_record:]}
    check(len(codes) == 1, f"ptrim took {sorted(codes)} in hold", failures)
    check(pairs_after == pairs, f"window moved from {pairs} to {pairs_after} pairs in hold", failures)
    check(not held["running"] and not after["running"], "status running in hold", failures)
    check(after == held, f"status changed in hold: {held} to {after}", failures)

    # Run again: the window goes on from its frozen count, its first sign only the previous sign
    # Under noise a window of 2^10 pairs comes out quiet about one time in six, so the case times the
    # window's decision, read inside the logic, and then the step that an unquiet decision makes.
    edge_time = await bench.write("CTRL", RUN | CAL_BYPASS)
    run_record = min(range(len(bench.records)), key=lambda index: abs(bench.records[index][0] - edge_time))
    decided = await bench.wait_for(lambda record: int(dut.gain_trim.pairs.value) == 0, run.window + 100)
    decided_at = len(bench.records) - 1 - run_record if decided else None
    expected = run.window - pairs + 1
    check(decided_at == expected, f"window decided {decided_at} cycles after run, {expected} from the frozen window",
          failures)
    code = bench.records[-1][4]
    await bench.cycles(2)
    status = await run.status()
    stepped = bench.records[-1][4] != code
    check(stepped or status["quiet"], f"the decision neither stepped nor was quiet: status {status}", failures)
    step_at = next((index - run_record for index in range(run_record + 1, len(bench.records))
                    if bench.records[index][4] != bench.records[index - 1][4]), None)
    check(not stepped or step_at == expected + 1, f"first step {step_at} cycles after run, {expected + 1} from the "
                                                  f"frozen window", failures)
    check(status["running"], "status not running after run", failures)
    run.check_steps(failures, timed=False)
    steps = run.steps()
    run.stop()
    finish("gain_trim_hold", failures,
           f"held at {pairs} pairs and ptrim {sorted(codes)} for {2 * run.window} cycles, window decided "
           f"{decided_at} cycles after run (expected {expected}), {'a step' if stepped else 'quiet'}, steps "
           f"{[(before, after) for _, before, after in steps]}; "
           f"wall {seconds_since(began)}")


# A start reloads the start-up trim's code and clears the trim
@cocotb.test()
async def gain_trim_restart(dut):
    began = time.monotonic()
    corner = "tt"
    table = fitted(corner)
    failures = []
    bench = await plant_bench(dut, table, seed=41, registers={"GAIN_TRIM": gain_word(RESET_TARGET)},
                              **TRIM_NOISE[corner])
    watch = PtrimWatch(dut)
    result = await bench.cold_start(TRIM_N // 2, tail_cycles=0)
    start_code = result["ptrim"]
    run = TrimRun(bench, watch, SETTLE_WINDOW, result["flag_index"] or len(bench.records) - 1)

    # Settle, then move the target so that the trim steps away from the start-up code
    settled = await run.until(lambda status: status["settled"], SETTLE_WINDOWS_MOST * run.window)
    check(settled is not None, "no settled window before the start", failures)
    await bench.write("GAIN_TRIM", gain_word(RESET_TARGET - 60, window=SHORT_WINDOW))
    run.window = 1 << SHORT_WINDOW
    moved = await bench.wait_for(lambda record: abs(record[4] - start_code) >= 2, 8 * run.window)
    check(moved is not None, f"ptrim stayed near {start_code} with a lower target", failures)
    before = await run.status()
    cycles_before = await bench.read("GAIN_TRIM_CYCLES")
    trimmed = bench.records[-1][4]

    # Start again: the start-up trim runs again from its own codes
    edge_time = await bench.write("CTRL", RUN | START)
    write_record = min(range(len(bench.records)), key=lambda index: abs(bench.records[index][0] - edge_time))
    await bench.cycles(2)
    # The start pulse follows the write by one edge, and leaves track on its own edge
    track = state_codes()["TRACK"]
    start_record = next((index for index in range(write_record, len(bench.records))
                         if state_of(bench.records[index]) != track), len(bench.records) - 1)
    at_start = bench.records[start_record][4]
    cleared = await run.status()
    cycles_after = await bench.read("GAIN_TRIM_CYCLES")
    check(at_start == start_code, f"ptrim {at_start} on the start edge, the start-up code is {start_code}", failures)
    check(cleared == {"running": 0, "settled": 0, "at_end": 0, "quiet": 0, "origin": start_code, "sum": 0},
          f"status after the start {cleared}", failures)
    check(cycles_before > 0 and cycles_after == 0,
          f"GAIN_TRIM_CYCLES {cycles_before} before the start and {cycles_after} after", failures)
    relocked = await bench.wait_for(lambda record: record[1] & LOCK, 3000)
    check(relocked is not None, "no lock flag after the start", failures)
    trim_codes = [record[4] for record in bench.records[start_record:]]
    say(f"gain trim restart: ptrim {at_start} on the start edge, lock again after {relocked} cycles")
    second = TrimRun(bench, watch, SHORT_WINDOW, len(bench.records) - 1)
    again = bench.records[-1][4]
    await bench.wait_for(lambda record: record[4] != again, 2 * second.window)
    status = await second.status()
    check(status["origin"] == again, f"trim started from {status['origin']}, start-up code {again}", failures)
    second.check_steps(failures, "after the start: ")
    steps = second.steps()
    check(steps and steps[0][1] == again, f"first step after the start {steps[:1]}, not from {again}", failures)
    run.stop()
    finish("gain_trim_restart", failures,
           f"start-up code {start_code}, settled with GAIN_TRIM_CYCLES {cycles_before}, trimmed to {trimmed} "
           f"(status {before}), ptrim {at_start} on the start edge, codes to the lock flag "
           f"{sorted(set(trim_codes))}, status after the start {cleared}, start-up trim gave {again}, first step "
           f"after it {steps[:1]}; wall {seconds_since(began)}")


# A target past an end of the ptrim range sets at_end and holds the end code
# Variant: (corner, start code, target, proportional scale). A target of 10/256 lies past code 31 at ss; at tt
# and ff code 31 comes near that agreement, so their proportional paths are scaled down. Code 1 loses lock with
# the fitted tables alone, so the bottom end runs on a proportional path four times as strong.
END_VARIANTS = {"tt_top": ("tt", 28, 10, 0.5), "ss_top": ("ss", 28, 10, 1.0), "ff_top": ("ff", 28, 10, 0.35),
                "ff_bottom": ("ff", 4, 220, 4.0)}


@cocotb.test()
@cocotb.parametrize(variant=list(END_VARIANTS))
async def gain_trim_end(dut, variant):
    began = time.monotonic()
    corner, start, target, scale = END_VARIANTS[variant]
    end = variant.split("_")[1]
    end_code = 31 if end == "top" else 1
    run = await trim_start(dut, corner, start, gain_word(target, window=SHORT_WINDOW), proportional_scale=scale)
    bench = run.bench
    failures = []
    reached = await bench.wait_for(lambda record: record[4] == end_code, 8 * run.window)
    check(reached is not None, f"ptrim {run.ptrim()} never reached code {end_code}", failures)
    status = await run.until(lambda status: status["at_end"], 3 * run.window)
    check(status is not None, "at_end never set", failures)
    end_record = len(bench.records)
    await bench.cycles(3 * run.window)
    later = await run.status()
    codes = {record[4] for record in bench.records[end_record:]}
    check(codes == {end_code}, f"ptrim took {sorted(codes)} after at_end", failures)
    # A window that happens to look quiet under noise clears at_end, and the next asks past the end again
    check((later["at_end"] or later["quiet"]) and not later["settled"], f"status {later} at the end", failures)
    run.check_steps(failures)
    path = [start] + [after for _, _, after in run.steps()]
    run.stop()
    finish(f"gain_trim_end_{variant}", failures,
           f"target {target}/256 past the {end} end, proportional path x{scale:g}, from {start} through {path}, "
           f"status {later}; wall {seconds_since(began)}")


# The lock flag stays set through every step of a trim from code 31
KEEPS_LOCK_WINDOWS = 30


@cocotb.test()
@cocotb.parametrize(corner=TRIM_CORNERS)
async def gain_trim_keeps_lock(dut, corner):
    began = time.monotonic()
    run = await trim_start(dut, corner, 31, gain_word(RESET_TARGET, window=SHORT_WINDOW), seed=51)
    bench = run.bench
    failures = []
    flagged = await bench.wait_for(lambda record: record[1] & LOCK, 3000)
    check(flagged is not None, "no lock flag", failures)
    say(f"gain trim {corner}: lock flag after {flagged} cycles, trimming down from code 31")
    # Walk down from code 31 until a settled window, then two windows more
    status = await run.until(lambda status: status["settled"] and run.ptrim() < 31, KEEPS_LOCK_WINDOWS * run.window)
    await bench.cycles(2 * run.window)
    run.check_steps(failures)
    steps = run.steps()
    check(len(steps) >= 5, f"{len(steps)} steps from code 31", failures)
    changes = len(run.watch.changes)
    run.stop()
    finish(f"gain_trim_keeps_lock_{corner}", failures,
           f"{len(steps)} steps from 31 to {steps[-1][2] if steps else 31} (settled window seen "
           f"{int(status is not None)}), {changes} ptrim changes checked against the reference clock; "
           f"wall {seconds_since(began)}")


# With no random noise the sign pattern repeats, so quiet windows freeze the trim
@cocotb.test()
@cocotb.parametrize(corner=TRIM_CORNERS)
async def gain_trim_quiet(dut, corner):
    began = time.monotonic()
    start = startup_code(corner)
    run = await trim_start(dut, corner, start, gain_word(RESET_TARGET, window=SHORT_WINDOW), noise=False)
    bench = run.bench
    failures = []
    await bench.wait_for(lambda record: record[1] & LOCK, 3000)
    await bench.cycles(4 * run.window + 10)
    status = await run.status()
    steps = run.steps()
    check(status["quiet"] and not status["settled"] and not status["at_end"], f"status {status}", failures)
    check(not steps, f"ptrim stepped {[(before, after) for _, before, after in steps]}", failures)
    mean = 256 * status["sum"] / run.window
    away = not RESET_TARGET - TRIM_DEAD <= mean <= RESET_TARGET + TRIM_DEAD
    check(away, f"mean agreement {mean:.0f}/256 inside the dead band, so the freeze shows nothing", failures)
    run.check_steps(failures)
    run.stop()
    finish(f"gain_trim_quiet_{corner}", failures,
           f"no noise, ptrim {start} kept over 4 windows with mean agreement {mean:.0f}/256 against "
           f"{RESET_TARGET} +- {TRIM_DEAD}, status {status}; wall {seconds_since(began)}")


# Calibration bypass with the ptrim override keeps the trim off
@cocotb.test()
async def gain_trim_bypass_override(dut):
    began = time.monotonic()
    corner = "tt"
    start = startup_code(corner) + 3
    run = await trim_start(dut, corner, start, gain_word(RESET_TARGET, window=SHORT_WINDOW), override=True)
    bench = run.bench
    failures = []
    flagged = await bench.wait_for(lambda record: record[1] & LOCK, 3000)
    check(flagged is not None, "no lock flag", failures)
    await bench.cycles(4 * run.window)
    status = await run.status()
    cycles = await bench.read("GAIN_TRIM_CYCLES")
    codes = {record[4] for record in bench.records[run.lock_rise() or len(bench.records) - 1:]}
    check(codes == {start}, f"ptrim took {sorted(codes)} with the override", failures)
    check(status == {"running": 0, "settled": 0, "at_end": 0, "quiet": 0, "origin": start, "sum": 0},
          f"status {status}", failures)
    check(cycles == 0, f"GAIN_TRIM_CYCLES {cycles}", failures)
    run.stop()
    finish("gain_trim_bypass_override", failures,
           f"ptrim {sorted(codes)} over {4 * run.window} cycles in lock, status {status}; wall {seconds_since(began)}")


# Drift tracking
# Every case runs on a corner's fitted tables with the ring's drift lines from the transistors (the tables' drift
# object); the plant scales every band's period by the drift factor at each cycle's supply and temperature. The
# ramps run with the corner's estimated noise (TRIM_NOISE): without noise the first-order dither of the integral's
# fraction makes runs of equal signs as a ramp carries the code across a whole unit, which reached the slew limit
# (design failures list).
DRIFT_CORNERS = ["tt", "ss", "ff"]
DRIFT_N = 20
DRIFT_SEED = 5


def drifting(corner):
    """The corner's fitted tables and their drift lines; fail where the tables hold none."""
    table = fitted(corner)
    if table.drift is None:
        raise AssertionError(f"fitted_{corner}_tables.json holds no drift object")
    return table, table.drift


# Supply and temperature ramp during lock
# CI runs the ramp's first 60 units; make drift runs the whole of it, 2 to 6 million cycles a corner.
async def ramp_case(dut, corner, whole):
    began = time.monotonic()
    table, drift = drifting(corner)
    plan = ramp_plan(drift)
    name = f"drift_ramp{'_whole' if whole else ''}_{corner}"
    if not whole:
        say(f"case {name}: the first {abs(part(plan, drift)['units']):.0f} of {abs(plan['units']):.0f} units of the "
            f"ramp")
        plan = part(plan, drift)
    bench = await plant_bench(dut, table, seed=DRIFT_SEED, **TRIM_NOISE[corner])
    figures = await ramp_locked(bench, drift, plan, name, n=DRIFT_N)
    bench.stop()
    finish(name, ramp_failures(figures), describe_ramp(figures) + f"; wall {seconds_since(began)}")


@cocotb.test()
@cocotb.parametrize(corner=DRIFT_CORNERS)
async def drift_ramp(dut, corner):
    await ramp_case(dut, corner, whole=False)


@cocotb.test()
@cocotb.parametrize(corner=os.environ.get("COCTICK_DRIFT_CORNERS", " ".join(DRIFT_CORNERS)).split())
async def drift_ramp_whole(dut, corner):
    await ramp_case(dut, corner, whole=True)


# A 1 % supply step during lock
@cocotb.test()
@cocotb.parametrize(corner=DRIFT_CORNERS)
async def supply_step(dut, corner):
    table, drift = drifting(corner)
    bench, result = await locked_bench(dut, table, n=DRIFT_N, max_cycles=3000)
    failures = []
    # Step inside the specification's range, the way the 5 % ramp goes
    supply = drift.supply + (supply_end(drift)[0] - drift.supply) / 5
    factor = drift.factor(supply, drift.temperature)
    lol = cleared = 0
    relocked = None
    if not result["lock_flag"]:
        failures.append("no lock flag before the step")
    else:
        bench.plant.period_scale = factor
        first_edge = len(bench.plant.ref_times)
        for cycle in range(STEP_CYCLES):
            record = await bench.next_record()
            lol += bool(record[1] & LOL)
            cleared += not record[1] & LOCK
            if relocked is None and cleared and record[1] & LOCK:
                relocked = cycle + 1
        times, errors = bench.plant.true_phase_errors()
        late = [index for index in range(first_edge, len(errors)) if not abs(errors[index]) <= PHASE_LIMIT]
        settle = 0 if not late else late[-1] - first_edge + 1
        worst = float(np.nanmax(np.abs(errors[first_edge:]))) * 1e12
        steps = await bench.read("TRACK_STEPS") & 0xFF
        check(lol == 0, f"lol set for {lol} cycles", failures)
        check(bench.records[-1][1] & LOCK, "no lock flag at the end", failures)
        check(settle < STEP_CYCLES - WINDOW, f"phase error within 20 ps only after {settle} cycles", failures)
    bench.stop()
    finish(f"supply_step_{corner}", failures,
           f"supply {drift.supply:.4f} to {supply:.4f} V, period factor {factor:.5f} "
           f"({drift.units(factor - 1):+.1f} units of band {drift.band}) from lock on band {result['band']} at "
           f"{result['integral']:.2f}" + ("" if not result["lock_flag"] else
           f"; lol {lol} cycles, flag clear {cleared} cycles and set again after {relocked}, {steps} band steps, "
           f"worst error {worst:.1f} ps, within 20 ps after {settle} cycles"))


STEP_CYCLES = 3000


# A drift past every band: lol, then a clean start once the drift returns
@cocotb.test()
async def drift_beyond_bands(dut):
    corner = "tt"
    table, drift = drifting(corner)
    n = 16
    # Lock on the slowest band, then speed the ring up until no band is slow enough
    base = scale_for(table, 255, 40.0, n)
    bench, result = await locked_bench(dut, table.scaled(period_scale=base), n=n, max_cycles=3000)
    failures = []
    fired = restarted = None
    beyond = 1.0 - 60 * table.groups[3]["unit_step_s"] / table.period(255, 40)
    if not result["lock_flag"]:
        failures.append("no lock flag before the drift")
    else:
        for cycle in range(RAMP_BEYOND_CYCLES):
            bench.plant.period_scale = 1.0 + (beyond - 1.0) * min(1.0, cycle / (RAMP_BEYOND_CYCLES / 2))
            record = await bench.next_record()
            if fired is None and record[1] & LOL:
                fired = cycle + 1
        check(fired is not None, "no lol on a drift past every band", failures)

        # Return the drift and start from software
        bench.plant.period_scale = 1.0
        await bench.cycles(100)
        start_time = await bench.write("CTRL", RUN | START)
        restarted = await bench.wait_for(lambda record: record[1] & LOCK, 3000)
        status = bench.records[-1][1]
        figures = bench.lock_figures(start_time)
        check(restarted is not None, "no lock flag after the start", failures)
        check(not status & (LOL | BAND_FAIL), f"status {status:#x} after the start", failures)
        check(figures["lock_us"] is not None and figures["lock_us"] <= COLD_START_LIMIT_US,
              f"true lock {figures['lock_us']} us after the start", failures)
    bench.stop()
    finish("drift_beyond_bands", failures,
           f"lock on band {result['band']} at {result['integral']:.2f} for N = {n}, drift to a period factor of "
           f"{beyond:.4f}: lol after {fired} cycles; start after the drift returned: lock flag after {restarted} "
           f"cycles")


RAMP_BEYOND_CYCLES = 20000


# Track band steps with a wrong BAND_LSB: the lock flag clears on the miss, and the learnt worth serves the same
# step again
@cocotb.test()
async def track_step_learnt(dut):
    table, _ = drifting("tt")
    bench, result = await locked_bench(dut, table, n=DRIFT_N, seed=DRIFT_SEED, max_cycles=3000, **TRIM_NOISE["tt"])
    failures = []
    steps = []
    wrong = 20
    if not result["lock_flag"]:
        failures.append("no lock flag before the ramps")
    else:
        await bench.write("BAND_LSB", wrong)
        # Ramp to the nearer end, back across the same pair, then to that end again
        toward_high = result["integral"] >= 32
        for leg, direction in enumerate((toward_high, not toward_high, toward_high)):
            # Hold until the lock flag is set, then ramp
            held = await bench.wait_for(lambda record: record[1] & LOCK, 4000)
            check(held is not None, f"no lock flag before leg {leg + 1}", failures)
            flagged_before = bool(bench.records[-1][1] & LOCK)
            found = await ramp_to_step(bench, table, RAMP_RATE, direction, 400000)
            if found is None:
                failures.append(f"no band step on leg {leg + 1}")
                break
            spent, before, after = found
            first = len(bench.records) - 1
            first_edge = len(bench.plant.ref_times) - 1
            await bench.cycles(STEP_HOLD)
            travel, _ = step_travel(bench, first)
            flagged_run = flagged_error_run(bench, first)
            cleared = sum(1 for record in bench.records[first:] if not record[1] & LOCK)
            clear_at = next((index - first for index in range(first, len(bench.records))
                             if not bench.records[index][1] & LOCK), None)
            # Name the states the step passed through
            names = state_names()
            states = []
            for record in bench.records[first:first + 400]:
                name = names.get(record[1] & 15, "?")
                if not states or states[-1] != name:
                    states.append(name)
            learnt = ((await bench.read("TRACK_STEPS")) >> 16) / 16.0
            # Compare with the true worth: the integral change that keeps the period across the step
            scale = bench.plant.period_scale
            true_worth = abs(lock_code(table.scaled(period_scale=scale), before[2], DRIFT_N)
                             - lock_code(table.scaled(period_scale=scale), after[2], DRIFT_N))
            errors = bench.plant.true_phase_errors()[1][first_edge:]
            worst = float(np.nanmax(np.abs(errors))) * 1e12
            steps.append(dict(leg=leg + 1, cycles=spent, band=(before[2], after[2]), integral=(before[9] / 1024,
                              after[9] / 1024), travel=travel, true_worth=true_worth, learnt=learnt,
                              cleared=cleared, flagged_run=flagged_run, worst=worst, flagged_before=flagged_before))
            say(f"case track_step_learnt: leg {leg + 1}: band {before[2]} to {after[2]} after {spent} cycles, integral "
                f"{before[9] / 1024:.2f} to {after[9] / 1024:.2f}, travel {travel:.2f} units against a true worth of "
                f"{true_worth:.2f}, learnt {learnt:.2f}, lock flag clear {cleared} cycles from cycle {clear_at}, longest "
                f"flagged run above 20 ps {flagged_run}, worst error {worst:.1f} ps, states " + " ".join(states))
        if len(steps) == 3:
            first_step, back, again = steps
            check(first_step["travel"] > 6, f"first step travel {first_step['travel']:.2f} units with BAND_LSB "
                                            f"{wrong}, so the case shows no miss", failures)
            check(first_step["cleared"] > 0, "lock flag kept through the first step's miss", failures)
            check(first_step["flagged_run"] <= MISS_FLAGGED_MOST,
                  f"flag set over {first_step['flagged_run']} cycles of error above 20 ps on the miss", failures)
            check(abs(first_step["learnt"] - first_step["true_worth"]) <= 2.0,
                  f"learnt {first_step['learnt']:.2f} against {first_step['true_worth']:.2f}", failures)
            check(again["band"] == first_step["band"], f"third step {again['band']} not the first's pair", failures)
            check(again["travel"] <= 2.0, f"repeat step travel {again['travel']:.2f} units", failures)
            check(again["cleared"] == 0 and again["flagged_before"], "lock flag cleared on the repeat step",
                  failures)
            check(again["worst"] <= PHASE_LIMIT * 1e12, f"repeat step error {again['worst']:.1f} ps", failures)
    bench.stop()
    finish("track_step_learnt", failures,
           "; ".join(f"leg {step['leg']}: band {step['band'][0]} to {step['band'][1]}, travel {step['travel']:.2f} "
                     f"of {step['true_worth']:.2f}, learnt {step['learnt']:.2f}, flag clear {step['cleared']}, "
                     f"flagged run {step['flagged_run']}, worst {step['worst']:.1f} ps" for step in steps))


STEP_HOLD = 3000
# A miss may hold the flag over errors above 20 ps only while the integral travels its 6 units
MISS_FLAGGED_MOST = 16


# Band search prefers the overlapping group that keeps the lock band three codes from its ends
# A search result within three codes of a group end moves to the neighbouring group's matching code, where the
# corner's MATCH fields hold one; where they hold none, the band stays and the case says so.
@cocotb.test()
@cocotb.parametrize(corner=DRIFT_CORNERS)
async def group_preference(dut, corner):
    table = fitted(corner)
    registers = entry_registers(table)
    check_state = state_codes()["CHECK"]
    failures = []
    outcomes = []
    # Targets at codes 0 and 1 of groups 1 and 2, and at codes 62 and 63 of groups 1 and 2
    for band in (64, 65, 128, 129, 126, 127, 190, 191):
        scale = scale_for(table, band, 32.0, DRIFT_N)
        bench = await plant_bench(dut, table.scaled(period_scale=scale))
        result = await bench.cold_start(DRIFT_N // 2)
        checked = next((record[2] for record in bench.records if state_of(record) == check_state), None)
        bench.stop()
        code = result["band"] & 63
        near = checked is not None and not 3 <= (checked & 63) <= 60
        # A field outside 3 to 59 means no match, as the logic reads it
        matched = checked is not None and match_of(registers, checked) in range(3, 60)
        outcomes.append((band, checked, result["band"], result["integral"], near))
        check(result["lock_flag"], f"target on band {band}: no lock flag", failures)
        check(8 <= result["integral"] <= 56, f"target on band {band}: integral {result['integral']:.2f}", failures)
        check(not (near and matched), f"target on band {band}: checked band {checked} near a group end though its "
                                      f"match is {match_of(registers, checked)}", failures)
        check(near or 3 <= code <= 60 or code == 61, f"target on band {band}: lock band {result['band']}", failures)
    kept = [band for band, _, _, _, near in outcomes if near]
    finish(f"group_preference_{corner}", failures,
           ", ".join(f"target on {band} checked on {checked} locked on {locked} at {integral:.2f}"
                     for band, checked, locked, integral, _ in outcomes)
           + f"; kept near a group end for want of a match: {kept or 'none'}")


def match_of(registers, band):
    """The MATCH field for a band within three codes of a group end, or None elsewhere."""
    drive, code = band >> 6, band & 63
    if code >= 61 and drive < 3:
        return (registers[f"MATCH_SLOW_{63 - code}"] >> (8 * drive)) & 63
    if code <= 2 and drive > 0:
        return (registers[f"MATCH_FAST_{code}"] >> (8 * (drive - 1))) & 63
    return None
