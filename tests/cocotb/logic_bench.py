# Logic bench: every cocotb case and the reset test
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from coctick.coldstart import build, simulate  # noqa: E402

FOLDER = ROOT / "build" / "logic_bench"

# Two groups of about equal run time, one simulator process each
GROUPS = {
    "starts": ["bypass_track", "cold_start", "band_fail", "trim_fail", "group_crossing", "trim_gain",
               "reset_mid_search", "lock_flag_truth", "band_step_sweep", "hold"],
    "runs": ["long_lock", "phase_steps", "frequency_step", "frequency_step_within_reach"],
}


def run_group(name):
    began = time.monotonic()
    passed, failed = simulate(FOLDER / "sim_build", FOLDER / name, "logic_cases", GROUPS[name])
    print(f"logic: group {name} took {time.monotonic() - began:.0f} s", file=sys.stderr, flush=True)
    return passed, failed


def reset_unknowns():
    process = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "reset_test.sh")], capture_output=True, text=True)
    sys.stderr.write(process.stderr)
    lines = [line for line in process.stdout.splitlines() if line.startswith("reset_unknowns = ")]
    if process.returncode or len(lines) != 1:
        raise RuntimeError(f"reset test failed (exit {process.returncode}): {process.stdout.strip()}")
    return int(lines[0].split("=")[1])


def main():
    began = time.monotonic()
    print("logic: build coctick_ctrl for cocotb", file=sys.stderr, flush=True)
    build(FOLDER / "sim_build")

    # Run both groups side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(run_group, GROUPS))
    passed = [name for outcome in outcomes for name in outcome[0]]
    failed = [name for outcome in outcomes for name in outcome[1]]

    # Every case function must have run
    ran = {name.split("/")[0] for name in passed + failed}
    missing = [name for names in GROUPS.values() for name in names if name not in ran]
    if missing:
        raise RuntimeError(f"cases that never ran: {missing}")

    print("logic: reset test", file=sys.stderr, flush=True)
    unknowns = reset_unknowns()
    for name in failed:
        print(f"logic: failed case {name}", file=sys.stderr)
    print(f"logic: {len(passed)} passed, {len(failed)} failed in {time.monotonic() - began:.0f} s", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
