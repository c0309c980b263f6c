# Logic flow bench
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coctick import flow  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "coctick_ctrl.sdc"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "coctick_ctrl"

# The platform's Liberty lists for each corner that the bench times
CORNER_LISTS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}


def log(message):
    print(f"flow: {message}", flush=True)


def platform_libraries(flow_home, work):
    """Each corner's Liberty files, as the kit's platform lists them.

    The lists come from the platform and not from the design's corner settings, so a slip in those settings
    cannot take a corner out of the timing.
    """
    command = ["make", "-s", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"PROJECT_ROOT={ROOT}"] + [f"print-{name}" for name in CORNER_LISTS.values()]
    run = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise flow.FlowError(f"the flow's Makefile did not print its Liberty lists: {run.stderr.strip()[:300]}")
    printed = dict(line.split(": ", 1) for line in run.stdout.splitlines() if ": " in line)
    libraries = {}
    for corner, name in CORNER_LISTS.items():
        files = printed.get(name, "").split()
        if not files or not all(Path(path).is_file() for path in files):
            raise flow.FlowError(f"{name} names no Liberty file, or one that is missing: {files}")
        libraries[corner] = files
    return libraries


def run_flow(flow_home, work, cores):
    """Run the kit's stock flow on coctick_ctrl into work, printing each stage as it starts."""
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", f"PROJECT_ROOT={ROOT}"]
    # Keep Yosys's abc on a short TMPDIR, where it does not hang
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if line.startswith("Running ") and ", stage " in line:
                log(f"stage {line.rsplit(', stage ', 1)[1].strip()}")
        status = process.wait()
    if status != 0:
        raise flow.FlowError(f"the flow ended with status {status}; see {work / 'flow.log'}")


def report_corner(work, libraries, corner):
    """Run the report script on the routed block at one corner and return its output."""
    results = work / "results" / "asap7" / DESIGN / "base"
    environment = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=str(SDC), CORNER_NAME=corner,
                       CORNER_LIBS=" ".join(libraries[corner]))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT)], cwd=work, env=environment,
                         capture_output=True, text=True, timeout=600)
    text = run.stdout + run.stderr
    (work / f"report_{corner}.log").write_text(text)
    if run.returncode != 0:
        raise flow.FlowError(f"the {corner} report ended with status {run.returncode}; "
                             f"see {work / f'report_{corner}.log'}")
    return text


def main():
    began = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # Take two threads: at four, beside the loop benches, CI's ngspice decks took about 15 CPU minutes more
    # (CI runs of commits 26f8b11 and 58806d5), and with the drift cases the total passed 300 minutes
    cores = int(os.environ.get("COCTICK_FLOW_CORES", "2"))
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise flow.FlowError(f"{tool} is not on PATH")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise flow.FlowError(f"no OpenROAD flow Makefile under FLOW_HOME={flow_home}")

    # Place and route at the slow and fast corners
    log(f"{DESIGN} through the stock flow on asap7, {cores} threads, in {work}")
    run_flow(flow_home, work, cores)
    flow_wall = time.monotonic() - began
    log(f"flow done in {flow_wall / 60:.1f} min")
    libraries = platform_libraries(flow_home, work)

    # Read the router's DRC markers
    reports = work / "reports" / "asap7" / DESIGN / "base"
    markers = flow.drc_markers((reports / "5_route_drc.rpt").read_text(),
                               (work / "logs" / "asap7" / DESIGN / "base" / "5_2_route.log").read_text())
    log(f"routing DRC markers {markers}")

    # Time each corner on its own, and check antennas with the slow one
    corners = {}
    for corner in ("slow", "fast"):
        text = report_corner(work, libraries, corner)
        corners[corner] = flow.worst_slacks(text)
        if corner == "slow":
            antennas = flow.antenna_violations(text)
            log(f"nets with antenna violations {antennas}")
        log(f"{corner} corner: worst setup slack {corners[corner]['setup']:.1f} ps, "
            f"worst hold slack {corners[corner]['hold']:.1f} ps")
    worst = flow.worst(corners)

    # Estimate power and area at the typical library
    typical = report_corner(work, libraries, "typical")
    power = flow.total_power(typical)
    area, utilisation = flow.design_area(typical)
    log(f"typical library, both clocks at 250 MHz, default activity: {power * 1e3:.3f} mW (estimate); "
        f"cell area {area:.0f} um^2 at {utilisation:.0f} % utilisation")

    figures = {
        "violations": markers + antennas,
        "drc_markers": markers,
        "antenna_violations": antennas,
        "setup_slack_ns": worst["setup"][0] / 1e3,
        "hold_slack_ns": worst["hold"][0] / 1e3,
        "setup_slack_slow_ns": corners["slow"]["setup"] / 1e3,
        "setup_slack_fast_ns": corners["fast"]["setup"] / 1e3,
        "hold_slack_slow_ns": corners["slow"]["hold"] / 1e3,
        "hold_slack_fast_ns": corners["fast"]["hold"] / 1e3,
        "power_mw": power * 1e3,
        "area_um2": area,
        "utilisation_pct": utilisation,
        "flow_wall_s": flow_wall,
        "wall_s": time.monotonic() - began,
    }
    log(f"worst setup slack at the {worst['setup'][1]} corner, worst hold slack at the {worst['hold'][1]} corner")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
