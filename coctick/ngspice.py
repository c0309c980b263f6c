"""ngspice runs for the command benches"""

import fcntl
import hashlib
import math
import os
import re
import shutil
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


# Runs that the model and loop benches share, keyed by what the deck simulates
SHARED_FOLDER = Path(os.environ.get("COCTICK_SHARED_RUNS", Path(__file__).resolve().parents[1] / "build" / "shared_runs"))
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I | re.M)
WRITTEN = re.compile(r"^\s*wrdata\s+(\S+)", re.M)


class SimulationError(RuntimeError):
    """ngspice did not finish, or printed an error."""


def header_lines():
    """The corner's model and parameter lines and the cells, as signoff hands them to a command bench."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} is not set to a file; run this bench through signoff")
        lines.append(f'.include "{path}"')
    return lines


def content_digest(text, digest, seen):
    """Feed the text to digest without its comment lines, and every file it includes, once each.

    An include line stands for its file's contents, not its path: each bench includes the corner's
    header and cells from its own run folder.
    """
    for line in text.splitlines():
        if not line.lstrip().startswith("*") and not INCLUDE.match(line):
            digest.update(line.encode() + b"\n")
    for path in INCLUDE.findall(text):
        path = Path(path)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise SimulationError(f"{path} is included but is not a file")
        content_digest(path.read_text(errors="replace"), digest, seen)


def deck_key(body):
    """Digest of what one deck simulates: its body, the corner's header, the cells and every file included."""
    digest = hashlib.sha256()
    content_digest("\n".join([*header_lines(), body]), digest, set())
    return digest.hexdigest()


def simulate(body, folder, name, minutes=30, shared=False, niceness=0):
    """Run one deck body (no title, models or .end) in folder. Returns the log text.

    shared=True takes the written files and log of an equal deck that another bench has run, and
    waits for it when that bench is running it now. Only decks whose every input is in their text or
    in an included file may be shared. niceness lowers the run's priority against the other runs.
    """
    if shared:
        return simulate_shared(body, folder, name, minutes, niceness)
    return run_deck(body, folder, name, minutes, niceness)


def simulate_shared(body, folder, name, minutes, niceness=0):
    """simulate() through the shared folder, one bench at a time for each deck."""
    if re.search(r"d_cosim|^\s*osdi\b|^\s*\.lib\b", body, re.I | re.M):
        raise SimulationError(f"{name}: a deck that loads code or libraries by name cannot be shared")
    written = WRITTEN.findall(body)
    key = deck_key(body)
    store = SHARED_FOLDER / key
    SHARED_FOLDER.mkdir(parents=True, exist_ok=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(SHARED_FOLDER / f"{key}.lock", "w") as lock:
        # Wait here while another bench runs the same deck
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "done").is_file():
            for file in written:
                shutil.copyfile(store / file, folder / file)
            text = (store / "log").read_text()
            (folder / f"{name}.log").write_text(text)
            (folder / f"{name}.shared").write_text(f"taken from {store}\n")
            return text
        text = run_deck(body, folder, name, minutes, niceness)
        # Store the outputs, then mark them complete
        store.mkdir(exist_ok=True)
        for file in written:
            shutil.copyfile(folder / file, store / file)
        (store / "log").write_text(text)
        (store / "done").write_text(f"{name}\n")
        return text


def run_deck(body, folder, name, minutes, niceness=0):
    """Write and run one deck in folder, and fail on any error that ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* {name}", *header_lines(), body, ".end", ""]))
    began = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(["nice", "-n", str(niceness), "ngspice", "-b", deck.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        returncode, cpu = wait_with_usage(process, began + minutes * 60)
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
