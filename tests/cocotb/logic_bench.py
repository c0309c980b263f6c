# Logic bench: every cocotb case and the reset test
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from coctick.benchlog import read_pending  # noqa: E402
from coctick.coldstart import simulate  # noqa: E402

FOLDER = ROOT / "build" / "logic_bench"
PENDING = ROOT / "signoff" / "pending"
# Open items that list a failing case by its cocotb name: such a case stays in and its failure is printed, but it
# does not count in the failures figure
LISTED_MISS = "logic-miss-"
SIMULATE = ROOT / "tests" / "cocotb" / "simulate.py"

# Builds of coctick_ctrl: the product's parameters, and a KI register that accepts every gain for the
# cases that compare track gains the product refuses
BUILDS = {"product": [], "gains": ["KI_LEAST=1", "KI_MOST=15"]}

# Groups of cases and the build each runs in
GROUPS = {
    "starts": ("product", ["bypass_track", "cold_start", "band_fail", "trim_fail", "group_crossing", "trim_gain",
                           "reset_mid_search", "lock_flag_truth", "band_step_sweep", "hold", "entry_resets",
                           "ratio_write", "group_end_step", "acquire_step_worth", "acquire_rail_gives_up",
                           "band0_slow_side", "reset_start_ss_cold"]),
    "runs": ("product", ["long_lock", "phase_steps", "frequency_step", "frequency_step_within_reach", "lol_sticky",
                         "frequency_step_flag", "hold_step", "move_bound"]),
    "gains": ("gains", ["track_gain_lock"]),
    "trim_rules": ("product", ["gain_trim_hold", "gain_trim_restart", "gain_trim_end", "gain_trim_keeps_lock",
                               "gain_trim_quiet", "gain_trim_bypass_override"]),
    "trim_settles": ("product", ["gain_trim_converges"]),
    "drift_rules": ("product", ["supply_step", "drift_beyond_bands", "track_step_learnt", "group_preference"]),
    "drift": ("product", ["drift_ramp"]),
}

# Two lanes of about equal run time side by side, one simulator process each at a time; a third lane for the
# drift ramps loaded CI's cores beside the ngspice benches
LANES = [["starts", "trim_rules", "drift_rules", "trim_settles"], ["runs", "gains", "drift"]]

# Whole drift ramps, outside CI (make drift): one process a corner
WHOLE_DRIFT_CORNERS = ["tt", "ss", "ff"]


def build(name):
    """Compile one build of the logic for cocotb; raise if Icarus fails."""
    folder = FOLDER / f"sim_build_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "build.log", "w") as log:
        process = subprocess.run([sys.executable, str(SIMULATE), "build", str(folder)] + BUILDS[name],
                                 stdout=log, stderr=subprocess.STDOUT)
    if process.returncode:
        raise RuntimeError(f"Icarus build {name} failed, see {folder / 'build.log'}")


def run_group(name):
    began = time.monotonic()
    build_name, cases = GROUPS[name]
    passed, failed = simulate(FOLDER / f"sim_build_{build_name}", FOLDER / name, "logic_cases", cases)
    print(f"logic: group {name} took {time.monotonic() - began:.0f} s", file=sys.stderr, flush=True)
    return passed, failed


def run_lane(groups):
    passed, failed = [], []
    for name in groups:
        outcome = run_group(name)
        passed += outcome[0]
        failed += outcome[1]
    return passed, failed


def listed_misses():
    """Case names that signoff/pending lists as misses."""
    rows = read_pending(PENDING.read_text(), str(PENDING))
    return {key[len(LISTED_MISS):] for key, _ in rows if key.startswith(LISTED_MISS)}


def reset_unknowns():
    process = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "reset_test.sh")], capture_output=True, text=True)
    sys.stderr.write(process.stderr)
    lines = [line for line in process.stdout.splitlines() if line.startswith("reset_unknowns = ")]
    if process.returncode or len(lines) != 1:
        raise RuntimeError(f"reset test failed (exit {process.returncode}): {process.stdout.strip()}")
    return int(lines[0].split("=")[1])


def whole_drift():
    """Run the whole supply and temperature ramp at every corner's tables, one process a corner."""
    began = time.monotonic()
    print("logic: build coctick_ctrl for cocotb (product)", file=sys.stderr, flush=True)
    build("product")

    def run(corner):
        return simulate(FOLDER / "sim_build_product", FOLDER / f"drift_whole_{corner}", "logic_cases",
                        ["drift_ramp_whole"], environment={"COCTICK_DRIFT_CORNERS": corner})

    with ThreadPoolExecutor(max_workers=len(WHOLE_DRIFT_CORNERS)) as pool:
        outcomes = list(pool.map(run, WHOLE_DRIFT_CORNERS))
    failed = [name for outcome in outcomes for name in outcome[1]]
    passed = [name for outcome in outcomes for name in outcome[0]]
    if len(passed) + len(failed) != len(WHOLE_DRIFT_CORNERS):
        raise RuntimeError(f"whole drift ramps ran {len(passed) + len(failed)} of {len(WHOLE_DRIFT_CORNERS)} corners")
    for name in failed:
        print(f"logic: failed case {name}", file=sys.stderr)
    print(f"logic: whole drift ramps: {len(passed)} passed, {len(failed)} failed in {time.monotonic() - began:.0f} s",
          file=sys.stderr)
    return 1 if failed else 0


def main():
    if sys.argv[1:] == ["--whole-drift"]:
        sys.exit(whole_drift())
    if sys.argv[1:]:
        raise SystemExit("usage: logic_bench.py [--whole-drift]")
    began = time.monotonic()
    for name in BUILDS:
        print(f"logic: build coctick_ctrl for cocotb ({name})", file=sys.stderr, flush=True)
        build(name)

    # Run both lanes side by side
    with ThreadPoolExecutor(max_workers=len(LANES)) as pool:
        outcomes = list(pool.map(run_lane, LANES))
    passed = [name for outcome in outcomes for name in outcome[0]]
    failed = [name for outcome in outcomes for name in outcome[1]]

    # Every case function must have run
    ran = {name.split("/")[0] for name in passed + failed}
    missing = [name for _, names in GROUPS.values() for name in names if name not in ran]
    if missing:
        raise RuntimeError(f"cases that never ran: {missing}")

    print("logic: reset test", file=sys.stderr, flush=True)
    unknowns = reset_unknowns()

    # Set the listed misses apart
    listed = listed_misses()
    for name in sorted(listed - set(passed) - set(failed)):
        raise RuntimeError(f"signoff/pending lists {name}, which is no case of the bench")
    for name in sorted(listed & set(passed)):
        print(f"logic: listed miss {name} passed; take it off signoff/pending", file=sys.stderr)
    counted = [name for name in failed if name not in listed]
    for name in failed:
        print(f"logic: failed case {name}" + (" (listed miss, not counted)" if name in listed else ""),
              file=sys.stderr)
    print(f"logic: {len(passed)} passed, {len(failed)} failed ({len(failed) - len(counted)} of them listed misses) "
          f"in {time.monotonic() - began:.0f} s", file=sys.stderr)
    print(f"failures = {len(counted)}")
    print(f"listed_misses = {len(failed) - len(counted)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
