"""First run of the loop at tt"""

import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from coctick import benchlog

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/coctick.toml"
BENCH = "first_lock"
CORNER = "tt"
OUT = Path("build/first_run")
LOG = OUT / "spec" / BENCH / CORNER / "command.log"
PENDING = Path("signoff/pending")
# Lock bounds of the specification's cold start, shown beside the settling run's figures
LOCK_PHASE_PS = 20.0
LOCK_FREQ_PPM = 100.0
POLL_S = 1.0
HEARTBEAT_S = 30.0
REASON_WORDS = 8
LOCK_FIGURES = ("locked", "lock_phase_ps", "lock_freq_ppm")


class FirstRunError(Exception):
    """A figure or file that the summary needs could not be read."""


def read_figures(text):
    """{name: value} of every 'name = value' line of the bench's log."""
    try:
        return benchlog.read_figures(text, "the bench's log")
    except benchlog.BenchLogError as error:
        raise FirstRunError(str(error)) from None


def lock_result(figures):
    """(locked, lock_phase_ps, lock_freq_ppm) from a settling-only run's figures. A missing figure, or a locked
    figure other than 0 or 1, raises."""
    missing = [name for name in LOCK_FIGURES if name not in figures]
    if missing:
        raise FirstRunError(f"the bench printed no {' or '.join(missing)} figure")
    if figures["locked"] not in (0.0, 1.0):
        raise FirstRunError(f"the bench printed locked = {figures['locked']:g}, neither 0 nor 1")
    return figures["locked"] == 1.0, figures["lock_phase_ps"], figures["lock_freq_ppm"]


def read_pending(path):
    """[(key, reason)] of every row of a pending file, in order. A missing file, or a row without a reason,
    raises."""
    path = Path(path)
    try:
        return benchlog.read_pending(path.read_text(), str(path))
    except OSError as error:
        raise FirstRunError(f"{path} cannot be read: {error.strerror}") from None
    except benchlog.BenchLogError as error:
        raise FirstRunError(str(error)) from None


def first_words(text, count=REASON_WORDS):
    """The first count words of a text, with an ellipsis when it goes on."""
    words = text.split()
    return " ".join(words[:count]) + (" ..." if len(words) > count else "")


def clock(seconds):
    """Elapsed time as minutes and seconds."""
    return f"{int(seconds) // 60} min {int(seconds) % 60:02d} s"


def say(message):
    """Print a line of this script's own."""
    print(f"first_run: {message}", flush=True)


class LogFollower:
    """Hands out the lines of a growing log file as they are completed."""

    def __init__(self, path):
        self.path = path
        self.offset = 0
        self.partial = b""

    def lines(self, final=False):
        """New complete lines; with final, the unterminated last line too."""
        try:
            with open(self.path, "rb") as stream:
                stream.seek(self.offset)
                data = stream.read()
        except FileNotFoundError:
            return []
        self.offset += len(data)
        self.partial += data
        *complete, self.partial = self.partial.split(b"\n")
        if final and self.partial:
            complete.append(self.partial)
            self.partial = b""
        return [line.decode(errors="replace") for line in complete]


def read_stream(stream, lines):
    """Move a process's output lines into a queue until it closes."""
    for line in stream:
        lines.put(line.rstrip("\n"))
    stream.close()


def run_bench():
    """Run the bench through signoff sim, echoing its log and signoff's own lines. Returns the exit code and
    the wall time."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--out", str(OUT)]

    # Remove the last run's log first, so that no old line is echoed before signoff empties the folder
    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    say(f"running {' '.join(command)}")
    say(f"the fits take about 3 minutes on 8 cores and the settling run, one deck, about 7 more with no line of "
        f"its own; the bench's log follows ({LOG})")
    began = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise FirstRunError(f"signoff did not start: {error}") from None
    own_lines = queue.Queue()
    reader = threading.Thread(target=read_stream, args=(process.stdout, own_lines), daemon=True)
    reader.start()
    follower = LogFollower(ROOT / LOG)
    news = began

    def echo(final=False):
        """Print what came since the last call; True if anything did."""
        lines = follower.lines(final)
        while not own_lines.empty():
            lines.append(own_lines.get())
        for line in lines:
            print(line, flush=True)
        return bool(lines)

    # Echo the log while the bench runs, with a heartbeat in quiet spells
    try:
        while process.poll() is None:
            time.sleep(POLL_S)
            now = time.monotonic()
            if echo():
                news = now
            elif now - news >= HEARTBEAT_S:
                say(f"{clock(now - began)} elapsed, the bench is still running")
                news = now
    except KeyboardInterrupt:
        # Give signoff, which had the same interrupt from the terminal, time to stop its own runs
        say("interrupted; waiting for signoff to stop")
        try:
            process.wait(30)
        except subprocess.TimeoutExpired:
            process.send_signal(signal.SIGTERM)
            process.wait()
        raise

    # Take the last lines after the exit
    reader.join(10)
    echo(final=True)
    return process.returncode, time.monotonic() - began


def failure_lines(text):
    """The bench's own failure messages in its log."""
    return [line for line in text.splitlines() if re.match(r"^\w+: failed: ", line)]


def summary(code, wall):
    """Print the summary and return the exit status: 0 locked, 1 not locked, 2 failed."""
    print(flush=True)
    say(f"summary after {clock(wall)} of wall time")
    status = 2
    log = ROOT / LOG
    if not log.is_file():
        say(f"the run failed: signoff sim exited with {code} and wrote no log at {LOG}")
    else:
        text = log.read_text(errors="replace")
        try:
            if code != 0:
                raise FirstRunError(f"signoff sim exited with {code}")
            locked, phase, frequency = lock_result(read_figures(text))
        except FirstRunError as error:
            say(f"the run failed: {error} ({LOG})")
            for line in failure_lines(text):
                say(f"  {line}")
        else:
            status = 0 if locked else 1
            say(("the loop locked at tt" if locked else "the loop did not lock at tt") + ": over the last 100 ns "
                f"of the settling run the largest phase error was {phase:.2f} ps and the largest 16-cycle frequency "
                f"error {frequency:.1f} ppm, against the {LOCK_PHASE_PS:g} ps and {LOCK_FREQ_PPM:g} ppm that "
                f"define lock")
            say("  these come from the settling run: behavioural DCO and dividers fitted at tt, transistor "
                "refbuf, pfd and bbpd, logic co-simulated")

    # List what is still open
    try:
        rows = read_pending(ROOT / PENDING)
    except FirstRunError as error:
        say(f"the open items cannot be listed: {error}")
        status = 2
    else:
        say(f"still open, {len(rows)} items (the full list with the reasons is in {PENDING}):")
        width = max((len(key) for key, _ in rows), default=0)
        for key, reason in rows:
            say(f"  {key:{width}}  {first_words(reason)}")

    say(f"figures and logs: {OUT}/spec (values.csv, table.md); the bench's log is {LOG}, its decks and waves are "
        f"under {LOG.parent}/loop")
    say("the full sign-off runs:")
    say("  make signoff: the whole sign-off at every corner, 2425 s on 8 cores in the clean-clone CI run of commit "
        "26f8b11")
    say(f"  signoff sim {CONFIG} loop --corner tt: the full loop bench at tt with the all-transistor hold runs, "
        f"38.8 ngspice CPU minutes in that CI run, and 937 s of wall time and 45.4 ngspice CPU minutes on 8 cores at "
        f"a load of 3 to 4 in a design run")
    return status


def main():
    try:
        code, wall = run_bench()
    except FirstRunError as error:
        say(f"the run failed: {error}")
        return 2
    return summary(code, wall)


if __name__ == "__main__":
    sys.exit(main())
