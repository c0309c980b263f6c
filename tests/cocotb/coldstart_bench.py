# Cold starts for the model bench
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from bench import ADDRESS, Bench, describe, make_bench, say, state_names
from coctick.plant import CornerTable, TrimEndStepPlant

RESULT_KEYS = ("locked", "lock_us", "band", "ptrim", "integral", "cycles", "lock_flag", "lock_flag_us",
               "band_fail", "trim_fail", "lol", "lock_cycles_register")


async def forced_bench(dut, table, seed, beyond):
    """Reset the logic around a plant whose ring steps as trim ends, as make_bench does for the plain plant."""
    # Step out of a read-only phase left by the previous bench
    await Timer(1, unit="ps")
    bench = Bench(dut, TrimEndStepPlant(table, beyond=beyond, seed=seed))
    bench.start()
    await bench.reset()
    return bench


def band_steps(bench, start_time):
    """Band changes from the first cycle after trim to the end of the run, as dicts."""
    names = state_names()
    after_trim = {code for code, name in names.items() if name in ("LOAD", "ACQUIRE", "TRACK", "REACQUIRE")}
    records = [record for record in bench.records if record[0] >= start_time]
    first = next((index for index, record in enumerate(records) if record[1] & 15 in after_trim), None)
    if first is None:
        return []
    steps = []
    for index in range(first + 1, len(records)):
        before, after = records[index - 1], records[index]
        if after[2] != before[2]:
            steps.append({"cycle": index, "state": names.get(after[1] & 15, str(after[1] & 15)),
                          "from": before[2], "to": after[2], "units_before": before[3], "units_after": after[3]})
    return steps


@cocotb.test()
async def cold_start(dut):
    config = json.loads(Path(os.environ["COCTICK_COLDSTART"]).read_text())
    table = CornerTable.load(config["tables"])
    output = Path(config["output"])
    results = {}
    for run in config["runs"]:
        # Reject a register the map does not hold
        registers = run.get("registers") or {}
        unknown = [name for name in registers if name not in ADDRESS]
        if unknown:
            raise ValueError(f"unknown registers {unknown}")

        # Cold start from reset
        forced = "force_beyond" in run
        say(f"coldstart {run['key']}: N = {run['n']} from reset"
            + (f", ring stepped as trim ends to lock {run['force_beyond']:g} units past the bank" if forced else ""))
        if forced:
            bench = await forced_bench(dut, table, run["seed"], run["force_beyond"])
        else:
            bench = await make_bench(dut, table, seed=run["seed"])
        result = await bench.cold_start(run["n"] // 2, registers=registers)
        bench.stop()
        say(f"coldstart {run['key']}: {describe(result)}")

        # Count the band steps after trim
        steps = band_steps(bench, result["start_time"])
        for step in steps:
            say(f"coldstart {run['key']}: band {step['from']} to {step['to']} in {step['state']} at cycle "
                f"{step['cycle']} after the start, integral {step['units_before']} to {step['units_after']} units")
        results[run["key"]] = {key: result[key] for key in RESULT_KEYS}
        results[run["key"]].update({"band_steps": len(steps), "band_step_list": steps, "registers": registers})
        if forced:
            step = bench.plant.step
            if step is None:
                say(f"coldstart {run['key']}: trim never ended, so the ring was never stepped")
            else:
                # Name the state of the cycle that the step landed on
                states = [record[1] & 15 for record in bench.records if record[0] == step["time"]]
                state = state_names().get(states[0], str(states[0])) if states else "none"
                step = dict(step, cycle=round((step["time"] - result["start_time"]) * table.f_ref_hz), state=state)
                say(f"coldstart {run['key']}: ring period scaled by {step['scale']:.5f} at cycle {step['cycle']} "
                    f"({state}) on band {step['band']}, which then locks at code {step['lock_code']:g}")
            results[run["key"]]["force"] = step
        output.write_text(json.dumps(results, indent=1))
