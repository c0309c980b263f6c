# Drift ramp during lock
import numpy as np

from bench import say, state_names
from coctick.drift import HOLD_CYCLES, conditions_at, window_ppm

PHASE_LIMIT = 20e-12
LOCK, LOL = 0x10, 0x20
PROGRESS_STEPS = 10


async def ramp_locked(bench, drift, plan, name, n=20, base_scale=1.0):
    """Cold start at the ramp's start, then ramp supply and temperature during lock; return the figures.

    The plant's ring period follows the drift factor at each cycle's supply and temperature. The figures count the
    band steps, the cycles with lol set or the lock flag clear, and give the worst true phase error and 16-cycle
    frequency error from the ramp's start to the end of the hold after it.
    """
    plant = bench.plant
    plant.period_scale = base_scale * plan["factor_start"]
    say(f"case {name}: {plan['start'][0]:.4f} V {plan['start'][1]:g} C to {plan['end'][0]:.4f} V "
        f"{plan['end'][1]:g} C over {plan['cycles']} cycles, {plan['units']:+.1f} units of band {drift.band} "
        f"(period factor {plan['factor_start']:.5f} to {plan['factor_end']:.5f}), N = {n}")
    result = await bench.cold_start(n // 2, max_cycles=3000, tail_cycles=0)
    figures = {"locked_before": bool(result["lock_flag"]), "lock_us": result["lock_us"], "band_start": result["band"],
               "integral_start": result["integral"]}
    say(f"case {name}: cold start lock flag {int(result['lock_flag'])} at "
        f"{'none' if result['lock_flag_us'] is None else format(result['lock_flag_us'], '.3f')} us on band "
        f"{result['band']}, integral {result['integral']:.2f}")
    if not result["lock_flag"]:
        return figures

    # Hold, ramp and hold
    names = state_names()
    first_record = len(bench.records)
    first_edge = len(plant.ref_times)
    total = plan["cycles"] + 2 * HOLD_CYCLES
    report = max(1, plan["cycles"] // PROGRESS_STEPS)
    lol = cleared = 0
    steps, clears = [], []
    last = bench.records[-1]
    for cycle in range(total):
        supply, temperature = conditions_at(plan, cycle - HOLD_CYCLES)
        plant.period_scale = base_scale * drift.factor(supply, temperature)
        record = await bench.next_record()
        lol += bool(record[1] & LOL)
        cleared += not record[1] & LOCK
        if last[1] & LOCK and not record[1] & LOCK:
            # Name what cleared the flag
            reason = "a slew" if int(bench.dut.lock_detector.slew_now.value) else (
                "a step miss" if int(bench.dut.step_miss.value) else names.get(record[1] & 15, "?"))
            clears.append((cycle, reason))
            say(f"case {name}: lock flag cleared at cycle {cycle} in {names.get(record[1] & 15, '?')} by {reason}, "
                f"band {record[2]}, integral {record[9] / 1024:.2f}, recent net "
                f"{int(bench.dut.lock_detector.recent_net.value.to_signed())}")
        if record[2] != last[2]:
            steps.append((cycle, last[2], record[2], last[3], record[3], names.get(record[1] & 15, "?")))
            say(f"case {name}: band {last[2]} to {record[2]} at cycle {cycle} in {steps[-1][5]}, integral "
                f"{last[3]} to {record[3]} units, {supply:.4f} V {temperature:.1f} C")
        if cycle >= HOLD_CYCLES and (cycle - HOLD_CYCLES) % report == 0:
            say(f"case {name}: ramp {100 * (cycle - HOLD_CYCLES) / plan['cycles']:.0f} %, band {record[2]}, "
                f"integral {record[9] / 1024:.2f}, lock {int(bool(record[1] & LOCK))}, lol {int(bool(record[1] & LOL))}")
        last = record

    # Judge on the plant's true edges
    times, errors = plant.true_phase_errors()
    ramp_errors = errors[first_edge:]
    worst = float(np.nanmax(np.abs(ramp_errors))) if np.any(np.isfinite(ramp_errors)) else float("inf")
    if not np.all(np.isfinite(ramp_errors)):
        worst = float("inf")
    ppm = window_ppm(plant.div_times[-(total - 2):], plant.ref_period)
    registers = await bench.read("TRACK_STEPS")
    figures.update({"cycles": total, "band_steps": len(steps), "track_steps": registers & 0xFF,
                    "learnt_units": ((registers >> 16) & 0x7FF) / 16.0, "lol_cycles": lol, "cleared_cycles": cleared,
                    "worst_error_ps": worst * 1e12, "worst_ppm": ppm, "band_end": bench.records[-1][2],
                    "integral_end": bench.records[-1][9] / 1024.0, "records": len(bench.records) - first_record})
    return figures


def ramp_failures(figures):
    """Reasons that a ramp case misses, empty when it holds lock through at least one band step."""
    failures = []
    if not figures["locked_before"]:
        return ["no lock flag before the ramp"]
    if figures["band_steps"] < 1:
        failures.append("no band step over the ramp")
    if figures["lol_cycles"]:
        failures.append(f"lol set for {figures['lol_cycles']} cycles")
    if figures["cleared_cycles"]:
        failures.append(f"lock flag clear for {figures['cleared_cycles']} cycles")
    if not figures["worst_error_ps"] <= PHASE_LIMIT * 1e12:
        failures.append(f"phase error {figures['worst_error_ps']:.2f} ps above 20 ps")
    return failures


def describe_ramp(figures):
    if "cycles" not in figures:
        return f"no ramp: lock flag {int(figures['locked_before'])}"
    return (f"{figures['cycles']} cycles, band {figures['band_start']} to {figures['band_end']} in "
            f"{figures['band_steps']} steps ({figures['track_steps']} counted by TRACK_STEPS, last learnt "
            f"{figures['learnt_units']:.2f} units), integral {figures['integral_start']:.2f} to "
            f"{figures['integral_end']:.2f}, lol {figures['lol_cycles']} cycles, lock flag clear "
            f"{figures['cleared_cycles']} cycles, worst phase error {figures['worst_error_ps']:.2f} ps, worst "
            f"16-cycle frequency error {figures['worst_ppm']:.1f} ppm")


async def ramp_to_step(bench, table, rate, toward_high, limit):
    """Ramp the plant's period scale at a rate in integral units a cycle until the band steps.

    toward_high drives the integral up (a faster ring) toward code 60, else down toward code 4. Returns (cycles
    spent, record before the step, record of the step) or None after limit cycles.
    """
    plant = bench.plant
    last = bench.records[-1]
    for cycle in range(limit):
        band = last[2]
        unit = table.groups[band >> 6]["unit_step_s"] / table.period(band, last[9] / 1024)
        plant.period_scale *= 1.0 - rate * unit if toward_high else 1.0 + rate * unit
        record = await bench.next_record()
        if record[2] != band:
            return cycle + 1, last, record
        last = record
    return None


def step_travel(bench, first_record, limit=2000):
    """(largest travel of the integral from its code on the step's cycle, cycle of the largest) over the records
    that follow the step record at first_record."""
    loaded = bench.records[first_record][9]
    travels = [abs(record[9] - loaded) / 1024 for record in bench.records[first_record:first_record + limit]]
    worst = max(range(len(travels)), key=lambda index: travels[index])
    return travels[worst], worst
