"""Planted slips against the logic bench"""

import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SLIPS = Path(__file__).resolve().parent
FOLDER = ROOT / "build" / "slips"

# Parameters of each build the guarding cases run in, as the logic bench builds them
BUILDS = {"product": [], "gains": ["KI_LEAST=1", "KI_MOST=15"]}
WORKERS = 3
# A guarding run that takes longer than this has hung, which the bench's own time-out would fail
TIME_OUT_S = 600


def say(text):
    print(text, file=sys.stderr, flush=True)


def header(path):
    """Rule, cases and build named in a slip's plain-text header."""
    text = path.read_text()
    if not text.startswith("Deliberate test bug:"):
        raise ValueError(f"{path.name} does not begin by saying it is a deliberate test bug")
    fields = {}
    for line in text.split("\n--- ", 1)[0].splitlines():
        match = re.match(r"(Rule|Cases|Build): (.+)$", line)
        if match:
            fields[match.group(1)] = match.group(2).strip()
    if "Rule" not in fields or not fields.get("Cases"):
        raise ValueError(f"{path.name} names no rule or no case")
    build = fields.get("Build", "product")
    if build not in BUILDS:
        raise ValueError(f"{path.name} names an unknown build {build}")
    return fields["Rule"], fields["Cases"].split(), build


def failed_cases(results):
    """Names of the failed cases in a cocotb results file; raise if it holds none at all."""
    failed, seen = [], 0
    for case in ElementTree.parse(results).iter("testcase"):
        seen += 1
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(case.get("name"))
    if not seen:
        raise RuntimeError(f"no case in {results}")
    return failed


def run_slip(path):
    """Apply one slip to a copy of rtl/ and tests/, run its guarding cases and say whether they failed."""
    name = path.stem
    rule, cases, build = header(path)
    copy = FOLDER / name
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for part in ("rtl", "tests"):
        shutil.copytree(ROOT / part, copy / part)
    log = copy / "slip.log"
    row = {"name": name, "rule": rule, "cases": cases}

    # Apply the slip to the copy
    with open(log, "w") as handle:
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(path)], stdout=handle,
                                 stderr=subprocess.STDOUT)
    if applied.returncode:
        say(f"slips: {name}: patch did not apply, see {log}")
        return dict(row, result="patch did not apply")

    # Build the patched logic and run only the guarding cases; the copy finds coctick on PYTHONPATH
    simulate = copy / "tests" / "cocotb" / "simulate.py"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    with open(log, "a") as handle:
        built = subprocess.run([sys.executable, str(simulate), "build", str(copy / "sim_build")] + BUILDS[build],
                               stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if built.returncode:
        say(f"slips: {name}: the patched logic does not build, see {log}")
        return dict(row, result="patched logic does not build")
    say(f"slips: {name}: running {' '.join(cases)}")
    results = copy / "run" / "results.xml"
    with open(log, "a") as handle:
        process = subprocess.Popen([sys.executable, str(simulate), "test", str(copy / "sim_build"), str(copy / "run"),
                                    "logic_cases"] + cases, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            process.wait(timeout=TIME_OUT_S)
        except subprocess.TimeoutExpired:
            # End the run and the simulator it started, which share its process group
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            say(f"slips: {name}: no result after {TIME_OUT_S} s, see {log}")
            return dict(row, result=f"timed out after {TIME_OUT_S} s")
    if not results.exists():
        say(f"slips: {name}: no results, see {log}")
        return dict(row, result="no result")
    failed = failed_cases(results)
    result = f"failed as expected ({', '.join(failed)})" if failed else "passed: slip not caught"
    say(f"slips: {name}: {result}")
    return dict(row, result=result)


def main():
    patches = sorted(SLIPS.glob("*.patch"))
    if not patches:
        raise SystemExit("no slip patches found")
    for path in patches:
        header(path)
    FOLDER.mkdir(parents=True, exist_ok=True)
    say(f"slips: {len(patches)} slips, {WORKERS} at a time")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(run_slip, patches))

    # Print the table
    print("| rule | patch | case | result |")
    print("|---|---|---|---|")
    for row in rows:
        print(f"| {row['rule']} | tests/slips/{row['name']}.patch | {', '.join(row['cases'])} | {row['result']} |")
    caught = sum(row["result"].startswith("failed as expected") for row in rows)
    say(f"slips: {caught} of {len(rows)} slips made their guarding cases fail")
    if caught != len(rows):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
