"""ngspice runs for the command benches"""

import fcntl
import math
import os
import random
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|cannot open|could not find", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)

# Simulator setting of the all-transistor runs and of every fit that feeds them
# At this setting the ring runs about 400 ppm slower than at a 1 ps step, about one integral unit,
# so fits and runs must share it. A looser charge tolerance halves the time but stopped the whole
# loop on a collapsed time step at a PFD compare (1e-15 at tt, 1e-16 at ff with 4 and 3 ps steps).
LOOP_OPTIONS = ".options method=trap abstol=1e-13 chgtol=1e-18 klu"
LOOP_MAX_STEP = 4e-12


class SimulationError(RuntimeError):
    """ngspice did not finish, or printed an error."""


# Machine-wide slots for ngspice runs
# signoff runs eight benches at once and each runs its decks side by side, so without a cap about 37
# runs shared the 8 cores and every deck's CPU time grew by up to 40 % (the same scan deck took 19, 21
# and 26 s of CPU in three CI runs). A run waits for a free slot before its time-out starts.
SLOT_FOLDER = Path(__file__).resolve().parents[1] / "build" / "ngspice_slots"
SLOT_WAIT = 0.2


def slot_count():
    """Runs allowed at once on this machine: COCTICK_NGSPICE_SLOTS, else one a core."""
    word = os.environ.get("COCTICK_NGSPICE_SLOTS", str(os.cpu_count() or 1))
    try:
        count = int(word)
    except ValueError:
        raise SimulationError(f"COCTICK_NGSPICE_SLOTS is {word!r}, not a whole number") from None
    if count < 1:
        raise SimulationError(f"COCTICK_NGSPICE_SLOTS is {count}; at least one run must be allowed")
    return count


def take_slot(count):
    """An open, locked slot file: one of count, shared by every process of the machine."""
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        # Try the slots from a random one, so no waiting run is always last
        first = random.randrange(count)
        for offset in range(count):
            handle = open(SLOT_FOLDER / f"slot{(first + offset) % count}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(SLOT_WAIT)


def give_slot(handle):
    """Release a slot taken by take_slot."""
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def header_lines():
    """The corner's model and parameter lines and the cells, as signoff hands them to a command bench."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} is not set to a file; run this bench through signoff")
        lines.append(f'.include "{path}"')
    return lines


def simulate(body, folder, name, minutes=30):
    """Run one deck body (no title, models or .end) in folder. Returns the log text."""
    return run_deck(body, folder, name, minutes)


def run_deck(body, folder, name, minutes):
    """Write and run one deck in folder, and fail on any error that ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* {name}", *header_lines(), body, ".end", ""]))
    slot = take_slot(slot_count())
    try:
        began = time.monotonic()
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                       stdout=output, stderr=subprocess.STDOUT)
            returncode, cpu = wait_with_usage(process, began + minutes * 60)
    finally:
        give_slot(slot)
    if returncode is None:
        raise SimulationError(f"{deck} ran longer than {minutes} minutes")
    record_usage(name, time.monotonic() - began, cpu)
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {returncode}; see {log}")
    if found := ERROR.search(text):
        raise SimulationError(f"{deck}: {found.group(0).strip()!r}; see {log}")
    return text


def wait_with_usage(process, deadline):
    """(exit code, CPU seconds) of a run, or (None, CPU seconds) after killing it at the deadline.

    os.wait4 gives the CPU time of this run's own process tree, which getrusage cannot separate
    when several runs of one bench go side by side.
    """
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            return None, usage.ru_utime + usage.ru_stime
        time.sleep(0.2)


USAGE_LOCK = threading.Lock()
USAGE = {"runs": 0, "wall_s": 0.0, "cpu_s": 0.0}


def record_usage(name, wall, cpu):
    """Add one run's times to this process's tally and report them."""
    with USAGE_LOCK:
        USAGE["runs"] += 1
        USAGE["wall_s"] += wall
        USAGE["cpu_s"] += cpu
    print(f"ngspice: {name}: {wall:.0f} s, {cpu:.0f} s of CPU", file=sys.stderr, flush=True)


def usage_figures(prefix):
    """{name: value} of the runs this process made: count and CPU minutes."""
    with USAGE_LOCK:
        return {f"{prefix}_runs": USAGE["runs"], f"{prefix}_cpu_min": USAGE["cpu_s"] / 60}


def measures(text):
    """{name: value} of every 'name = number' line. A failed measure, or a value that is not finite, raises."""
    if failed := [a or b for a, b in FAILED_MEASURE.findall(text)]:
        raise SimulationError(f"measure {failed[0]} failed")
    found = {}
    for name, word in VALUE.findall(text):
        value = float(word)
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {word}")
        found[name.lower()] = value
    return found


def read_wrdata(path, columns=None):
    """The numbers of an ngspice wrdata file as a 2-D array. Each vector comes as a time and a value column."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is empty or holds values that are not finite")
    if columns is not None and data.shape[1] != columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {columns}")
    return data
