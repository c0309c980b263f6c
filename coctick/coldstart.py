# RTL cold start around the plant
import argparse
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from coctick.plant import CornerTable, entry_registers

ROOT = Path(__file__).resolve().parents[1]
SIMULATE = ROOT / "tests" / "cocotb" / "simulate.py"
# Forced acquire band step: 5.0 GHz, the chosen band locking 4 units past the bank's end once trim ends
FORCED_N = 20
FORCED_BEYOND = 4.0


def build(build_dir):
    """Compile the logic for cocotb; raise if Icarus fails."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    with open(build_dir / "build.log", "w") as log:
        process = subprocess.run([sys.executable, str(SIMULATE), "build", str(build_dir)],
                                 stdout=log, stderr=subprocess.STDOUT)
    if process.returncode:
        raise RuntimeError(f"Icarus build failed, see {build_dir / 'build.log'}")


def simulate(build_dir, test_dir, module, cases=None, environment=None, echo="case "):
    """Run one cocotb module; echo its progress lines to stderr and return (passed, failed) names."""
    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.update(environment or {})
    command = [sys.executable, str(SIMULATE), "test", str(build_dir), str(test_dir), module] + list(cases or [])
    with open(test_dir / "sim.log", "w") as log:
        process = subprocess.Popen(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith(echo):
                print(line.rstrip(), file=sys.stderr, flush=True)
        process.wait()
    results = test_dir / "results.xml"
    if not results.exists():
        raise RuntimeError(f"cocotb wrote no results (exit {process.returncode}), see {test_dir / 'sim.log'}")
    return parse_results(results)


def parse_results(path):
    """Names of the passed and the failed cases in a cocotb results file."""
    passed, failed = [], []
    for case in ElementTree.parse(path).iter("testcase"):
        name = case.get("name")
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(name)
        else:
            passed.append(name)
    if not passed and not failed:
        raise RuntimeError(f"no case in {path}")
    return passed, failed


def fitted_registers(tables_path):
    """The corner's fitted GROUP_ENTRY, GROUP_ENTRY_FAST and BAND_LSB from the tables a cold start runs on."""
    try:
        return entry_registers(CornerTable.load(tables_path))
    except (OSError, ValueError) as error:
        raise RuntimeError(f"no fitted entries from {tables_path}: {error}") from None


def describe_registers(registers):
    """Entry registers as their fields."""
    fields = {name: " ".join(str((registers[name] >> (8 * field)) & 63) for field in range(3))
              for name in ("GROUP_ENTRY", "GROUP_ENTRY_FAST")}
    return (f"GROUP_ENTRY {fields['GROUP_ENTRY']}, GROUP_ENTRY_FAST {fields['GROUP_ENTRY_FAST']}, "
            f"BAND_LSB {registers['BAND_LSB']}")


def run(tables_path, n_values, folder, seed=1, cases=None, fitted=True):
    """Cold start of the RTL around the plant at each N (or each named case) on one corner's tables.

    With fitted set, every start first writes the corner's fitted group entries, worths, matches and band LSB,
    computed from these tables; without it every register keeps its reset value. A case
    is a dict with "name", "n" and optionally "seed", "registers" ({name: value} written after the fitted
    entries, e.g. {"PTRIM_PRESET": 0x8000001f}) and "force_beyond" (units past the integral bank's end at which
    the chosen band locks once trim ends, see TrimEndStepPlant); results of cases are keyed by name.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if fitted:
        written = fitted_registers(tables_path)
        print(f"coldstart: fitted entries written before every start: {describe_registers(written)}",
              file=sys.stderr, flush=True)
    else:
        written = {}
        print("coldstart: every register at its reset value", file=sys.stderr, flush=True)
    runs = [{"key": str(n), "n": int(n), "seed": seed, "registers": dict(written)} for n in n_values]
    for case in cases or []:
        runs.append({"key": case["name"], "n": int(case["n"]), "seed": case.get("seed", seed),
                     "registers": {**written, **case.get("registers", {})}})
        if "force_beyond" in case:
            runs[-1]["force_beyond"] = float(case["force_beyond"])
    for entry in runs:
        if entry["n"] % 2 or not 16 <= entry["n"] <= 24:
            raise ValueError(f"N = {entry['n']} is not an even number from 16 to 24")
    config = folder / "coldstart_config.json"
    output = folder / "coldstart.json"
    output.unlink(missing_ok=True)
    config.write_text(json.dumps({"tables": str(Path(tables_path).resolve()), "runs": runs,
                                  "output": str(output)}, indent=1))

    # Run every cold start in one simulator process
    build(folder / "sim_build")
    passed, failed = simulate(folder / "sim_build", folder / "run", "coldstart_bench",
                              environment={"COCTICK_COLDSTART": str(config)}, echo="coldstart ")
    if failed or not output.exists():
        raise RuntimeError(f"cold-start bench did not finish, see {folder / 'run' / 'sim.log'}")
    results = json.loads(output.read_text())
    missing = [entry["key"] for entry in runs if entry["key"] not in results]
    if missing:
        raise RuntimeError(f"cold start gave no result for {missing}")
    return {(int(key) if key.isdigit() else key): value for key, value in results.items()}


def forced_case(n=FORCED_N, beyond=FORCED_BEYOND):
    """The case of the forced acquire band step: the ring steps as trim ends, past the bank's end by beyond units."""
    return {"name": "forced", "n": n, "force_beyond": beyond}


def check_forced(result):
    """Raise unless the forced cold start stepped the ring and then took exactly one band step."""
    if result.get("force") is None:
        raise RuntimeError("forced cold start: trim never ended, so the ring was never stepped")
    if result.get("band_steps") != 1:
        moves = ", ".join(f"{step['from']} to {step['to']} in {step['state']}"
                          for step in result.get("band_step_list", []))
        raise RuntimeError(f"forced cold start took {result.get('band_steps')} band steps after trim, one expected"
                           + (f": {moves}" if moves else ""))
    return result


def forced(tables_path, folder, n=FORCED_N, beyond=FORCED_BEYOND, seed=1):
    """Cold start at N whose ring steps as trim ends so that acquire must take its band step; raise unless one."""
    return check_forced(run(tables_path, [], folder, seed=seed, cases=[forced_case(n, beyond)])["forced"])


def main():
    parser = argparse.ArgumentParser(description="RTL cold start around the per-cycle plant")
    parser.add_argument("tables", help="corner tables (JSON)")
    parser.add_argument("--n", type=int, nargs="+", default=[16, 18, 20, 22, 24])
    parser.add_argument("--folder", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--reset-values", action="store_true",
                        help="keep every register at its reset value instead of writing the tables' fitted ones")
    parser.add_argument("--forced", action="store_true",
                        help=f"add the forced acquire band step at N = {FORCED_N}")
    arguments = parser.parse_args()
    cases = [forced_case()] if arguments.forced else None
    results = run(arguments.tables, arguments.n, arguments.folder, seed=arguments.seed, cases=cases,
                  fitted=not arguments.reset_values)

    # Print the figures
    for n, result in results.items():
        lock_us = "none" if result["lock_us"] is None else f"{result['lock_us']:.3f}"
        cycles = " ".join(f"{key}={value}" for key, value in result["cycles"].items())
        print(f"N = {n}: locked = {int(result['locked'])} lock_us = {lock_us} band = {result['band']} "
              f"ptrim = {result['ptrim']} integral = {result['integral']:.2f} band steps = {result['band_steps']} "
              f"cycles: {cycles}")
    print(f"results in {Path(arguments.folder) / 'coldstart.json'}", file=sys.stderr)

    # Judge the forced path last, so that its figures print either way
    if arguments.forced:
        try:
            check_forced(results["forced"])
        except RuntimeError as error:
            print(f"coldstart: failed: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
