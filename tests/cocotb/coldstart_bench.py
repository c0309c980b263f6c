# Cold starts for the model bench
import json
import os
from pathlib import Path

import cocotb

from bench import ADDRESS, describe, make_bench, say
from coctick.plant import CornerTable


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
        say(f"coldstart {run['key']}: N = {run['n']} from reset")
        bench = await make_bench(dut, table, seed=run["seed"])
        result = await bench.cold_start(run["n"] // 2, registers=registers)
        bench.stop()
        say(f"coldstart {run['key']}: {describe(result)}")
        results[run["key"]] = {key: result[key] for key in (
            "locked", "lock_us", "band", "ptrim", "integral", "cycles", "lock_flag", "lock_flag_us",
            "band_fail", "trim_fail", "lol", "lock_cycles_register")}
        output.write_text(json.dumps(results, indent=1))
