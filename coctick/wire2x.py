"""Row margins with doubled wire loads"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/coctick.toml"
DRAWN_VALUES = ROOT / "build" / "signoff" / "coctick" / "spec" / "values.csv"
OUTPUT = ROOT / "build" / "wire2x"
DOUBLED = 2.0
JOBS = 8
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf)", re.I)
FAILED_LINE = re.compile(r"^\s*\w+: failed\b", re.M)


class Wire2xError(RuntimeError):
    """A configuration, a bench output or a value that this script cannot read."""


@dataclass(frozen=True)
class Row:
    """One row of the limits: its figure, bounds and where it applies."""
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str = ""
    corners: tuple = ()
    temps: tuple = ()
    stretch: bool = False


@dataclass(frozen=True)
class Point:
    """One bench run: bench, corner and temperature."""
    bench: str
    corner: str
    temp: float


@dataclass
class Outcome:
    """Figures of one point, or why there are none."""
    figures: dict = field(default_factory=dict)
    error: str = ""


def log(message):
    """Report a step on stderr."""
    print(f"wire2x: {message}", file=sys.stderr, flush=True)


# Configuration

def read_config(config):
    """(benches, rows, corner temperatures) from the configuration and the files it includes."""
    path = ROOT / config
    if not path.is_file():
        raise Wire2xError(f"{config} is not a file")
    with open(path, "rb") as stream:
        top = tomllib.load(stream)
    parts = [top]
    includes = top.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        if not (ROOT / name).is_file():
            raise Wire2xError(f"{name}, included by {config}, is not a file")
        with open(ROOT / name, "rb") as stream:
            parts.append(tomllib.load(stream))
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    temps = {corner["name"]: float(corner["temp"]) for part in parts for corner in part.get("corner", [])}
    if not temps:
        raise Wire2xError(f"{config} and its includes name no corner")
    rows = [make_row(spec, temps) for part in parts for spec in part.get("spec", [])]
    return benches, rows, temps


def make_row(spec, corner_temps):
    """Row of one [[spec]] entry. Its temperatures are those of `at`, else each corner's own."""
    name = spec.get("name")
    figure = spec.get("figure", "")
    if not name or figure.count(".") != 1:
        raise Wire2xError(f"row {name!r} has no figure of the form BENCH.NAME")
    if "min" not in spec and "max" not in spec:
        raise Wire2xError(f"row {name} has neither min nor max")
    corners = tuple(spec.get("corners", corner_temps))
    unknown = [corner for corner in corners if corner not in corner_temps]
    if unknown:
        raise Wire2xError(f"row {name} names corners that are not defined: {', '.join(unknown)}")
    at = spec.get("at", {})
    if unknown := set(at) - {"temp", "wscale"}:
        raise Wire2xError(f"row {name} sets {', '.join(sorted(unknown))} in at, which this table does not sweep")
    temps = at.get("temp", [])
    temps = tuple(float(value) for value in (temps if isinstance(temps, list) else [temps]))
    bench, figure_name = figure.split(".")
    return Row(name, bench, figure_name, spec.get("min"), spec.get("max"), spec.get("unit", ""), corners, temps,
               bool(spec.get("stretch", False)))


def points_of(row, corner_temps, corners=None, temps=None):
    """The points a row covers, optionally kept to some corners and temperatures."""
    found = []
    for corner in row.corners:
        if corners is not None and corner not in corners:
            continue
        for temp in row.temps or (corner_temps[corner],):
            if temps is None or temp in temps:
                found.append(Point(row.bench, corner, temp))
    return found


# Bench output

def parse_figures(text):
    """{name: value} of every 'name = number' line. Any such line whose value is not one finite number raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if not NUMBER.fullmatch(word):
            raise Wire2xError(f"unparsed figure line: {line.strip()!r}")
        value = float(word)
        if not math.isfinite(value):
            raise Wire2xError(f"figure {name} is not finite: {word}")
        if name in found and found[name] != value:
            raise Wire2xError(f"figure {name} printed twice with different values")
        found[name] = value
    return found


def read_outcome(folder, bench, signoff_output):
    """Outcome of one signoff sim run from its folder: the bench's command log, parsed."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        return Outcome(error=f"{len(logs)} command logs under {folder}, not one")
    text = logs[0].read_text(errors="replace")
    if failed := FAILED_LINE.search(text):
        return Outcome(error=f"bench failed: {failed.group(0).strip()}; see {logs[0]}")
    if "exited with" in signoff_output:
        return Outcome(error=f"bench exited with an error; see {logs[0]}")
    try:
        figures = parse_figures(text)
    except Wire2xError as error:
        return Outcome(error=f"{error}; see {logs[0]}")
    if not figures:
        return Outcome(error=f"no figure printed; see {logs[0]}")
    return Outcome(figures)


# Margins

def margin(value, low, high):
    """Signed distance of value inside its bounds, in the row's unit: positive when met, the nearer bound's."""
    if low is None and high is None:
        raise Wire2xError("a margin needs a min or a max")
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def worst(values, low, high):
    """(value, where) of the least margin among [(value, where)]."""
    if not values:
        raise Wire2xError("no value to pick the worst from")
    return min(values, key=lambda item: margin(item[0], low, high))


def limit_text(row):
    """The row's bounds as words."""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g} {row.unit}".strip()
    if row.low is not None:
        return f">= {row.low:g} {row.unit}".strip()
    return f"<= {row.high:g} {row.unit}".strip()


def where_text(point):
    """Corner and temperature of a point."""
    return f"{point.corner} {point.temp:g} C"


def row_result(row, points, drawn, doubled):
    """Table cells of one row: worst drawn and doubled values, their margins and the move.

    drawn and doubled map each point to an Outcome. A missing figure or failed point fills its
    column with that reason and the row counts as failed: it never reads as a value.
    """
    columns, problems = {}, []
    for label, outcomes in (("drawn", drawn), ("doubled", doubled)):
        values = []
        for point in points:
            outcome = outcomes.get(point)
            if outcome is None:
                problems.append(f"{label}: {where_text(point)} not run")
            elif outcome.error:
                problems.append(f"{label}: {where_text(point)} failed ({outcome.error})")
            elif row.figure not in outcome.figures:
                problems.append(f"{label}: {where_text(point)} printed no {row.figure}")
            else:
                values.append((outcome.figures[row.figure], where_text(point)))
        if len(values) == len(points) and values:
            value, where = worst(values, row.low, row.high)
            columns[label] = (value, where, margin(value, row.low, row.high))
    return columns, problems


def table_lines(results):
    """Markdown table of [(row, columns, problems)]."""
    lines = ["| row | limit | value, wires as drawn | value, wires doubled | margin as drawn | margin doubled | "
             "margin moved | status |", "|---|---|---|---|---|---|---|---|"]
    for row, columns, problems in results:
        name = row.name + " (stretch)" * row.stretch
        cells = [name, limit_text(row)]
        for label in ("drawn", "doubled"):
            cells.append(f"{columns[label][0]:.4g} ({columns[label][1]})" if label in columns else "missing")
        for label in ("drawn", "doubled"):
            cells.append(f"{columns[label][2]:+.4g}" if label in columns else "missing")
        if "drawn" in columns and "doubled" in columns:
            cells.append(f"{columns['doubled'][2] - columns['drawn'][2]:+.4g}")
        else:
            cells.append("missing")
        if problems:
            cells.append("; ".join(problems).replace("|", "/"))
        else:
            met = columns["doubled"][2] >= 0
            cells.append("met with wires doubled" if met else "missed with wires doubled")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


# Runs

def drawn_from_report(path, rows, corner_temps):
    """{point: Outcome} of figures with wires as drawn, from a sign-off run's values.csv, or {} if it is absent."""
    path = Path(path)
    if not path.is_file():
        return {}
    by_name = {row.name: row for row in rows}
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise Wire2xError(f"{path} lacks the columns row, where and value")
        for entry in reader:
            row = by_name.get(entry["row"])
            if row is None:
                continue
            words = entry["where"].split()
            if not words or words[0] not in corner_temps:
                raise Wire2xError(f"{path}: unreadable place {entry['where']!r}")
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if float(settings.get("wscale", 1)) != 1:
                continue
            point = Point(row.bench, words[0], float(settings.get("temp", corner_temps[words[0]])))
            if not NUMBER.fullmatch(entry["value"].strip()):
                raise Wire2xError(f"{path}: row {row.name} at {entry['where']} holds {entry['value']!r}")
            found.setdefault(point, Outcome()).figures[row.figure] = float(entry["value"])
    return found


def run_point(point, wscale, config, folder, reuse=False, run=True):
    """Run one bench at one point through signoff sim, each in its own folders. Returns an Outcome.

    With reuse, a point whose run ended earlier is read, not run again; without run, a point with no earlier
    end is reported as not run.
    """
    label = f"{point.bench}_{point.corner}_{point.temp:g}_w{wscale:g}"
    out = folder / "runs" / label
    if reuse and (folder / "runs" / f"{label}.out").is_file():
        outcome = read_outcome(out, point.bench, (folder / "runs" / f"{label}.out").read_text())
        log(f"{label}: read from the earlier run, {outcome.error or f'{len(outcome.figures)} figures'}")
        return outcome
    if not run:
        log(f"{label}: no earlier run ended, and runs are off")
        return Outcome(error="not run: no earlier run of this point ended")
    # Ask the dco bench for every figure with scaled wires too; by itself it runs only the stretch rows' part
    environment = dict(os.environ, COCTICK_DCO_FULL="1")
    # Set wscale both ways: a row whose own conditions double the wires would otherwise add a run
    command = ["signoff", "sim", config, point.bench, "--corner", point.corner, "--at", f"temp={point.temp:g}",
               "--at", f"wscale={wscale:g}", "--out", str(out)]
    log(f"{label}: running")
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except OSError as error:
        return Outcome(error=f"signoff could not start: {error}")
    (folder / "runs" / f"{label}.out").write_text(done.stdout + done.stderr)
    outcome = read_outcome(out, point.bench, done.stdout + done.stderr)
    log(f"{label}: {outcome.error or f'{len(outcome.figures)} figures'}")
    return outcome


def run_points(jobs, config, folder, jobs_at_once, reuse=False, run=True):
    """{(point, wscale): Outcome} of every (point, wscale) job, side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        futures = {job: pool.submit(run_point, job[0], job[1], config, folder, reuse, run) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


def words(text):
    """A comma list as a set of words, or None when empty."""
    return {word.strip() for word in text.split(",") if word.strip()} or None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the row benches with doubled wire loads and table each row's margin")
    parser.add_argument("--benches", default=os.environ.get("WIRE2X_BENCHES", ""), help="benches, commas between")
    parser.add_argument("--corners", default=os.environ.get("WIRE2X_CORNERS", ""), help="corners, commas between")
    parser.add_argument("--temps", default=os.environ.get("WIRE2X_TEMPS", ""), help="temperatures, commas between")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("WIRE2X_JOBS", JOBS)), help="bench runs at once")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--drawn", default=os.environ.get("WIRE2X_DRAWN", str(DRAWN_VALUES)),
                        help="values.csv of the sign-off run that gives the values as drawn")
    parser.add_argument("--doubled-only", action="store_true", default=os.environ.get("WIRE2X_DOUBLED_ONLY") == "1",
                        help="run no point as drawn; a value missing from --drawn stays missing")
    parser.add_argument("--reuse", action="store_true", default=os.environ.get("WIRE2X_REUSE") == "1",
                        help="read the points already run in build/wire2x in place of running them again")
    parser.add_argument("--table-only", action="store_true", default=os.environ.get("WIRE2X_TABLE_ONLY") == "1",
                        help="with --reuse, run nothing: a point with no earlier end is reported as not run")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        raise Wire2xError("--jobs must be 1 or more")
    benches, rows, corner_temps = read_config(arguments.config)
    chosen_benches = words(arguments.benches)
    corners = words(arguments.corners)
    temps = {float(word) for word in words(arguments.temps)} if words(arguments.temps) else None
    if corners and (unknown := corners - set(corner_temps)):
        raise Wire2xError(f"unknown corners: {', '.join(sorted(unknown))}")

    # Choose the row benches
    row_benches = [name for name, bench in benches.items() if "command" in bench]
    if chosen_benches and (unknown := chosen_benches - set(row_benches)):
        raise Wire2xError(f"not a row bench of {arguments.config}: {', '.join(sorted(unknown))}")
    runnable = []
    for name in row_benches:
        if chosen_benches and name not in chosen_benches:
            continue
        if reason := benches[name].get("no_corners"):
            log(f"{name}: skipped, as it has no wires: {reason}")
            continue
        runnable.append(name)
    chosen_rows = [row for row in rows if row.bench in runnable]
    for row in rows:
        if row.bench not in benches and (not chosen_benches or row.bench in chosen_benches):
            log(f"row {row.name}: no bench {row.bench} in {arguments.config}, not run")

    # Find every point the chosen rows cover
    row_points = {row.name: points_of(row, corner_temps, corners, temps) for row in chosen_rows}
    chosen_rows = [row for row in chosen_rows if row_points[row.name]]
    if not chosen_rows:
        raise Wire2xError("no row is left to run")
    points = sorted({point for found in row_points.values() for point in found},
                    key=lambda point: (point.bench, point.corner, point.temp))

    # Take the values as drawn from the last sign-off run where it has them
    drawn_path = Path(arguments.drawn)
    drawn = drawn_from_report(drawn_path, rows, corner_temps)
    needed = {point: {row.figure for row in chosen_rows if point in row_points[row.name]} for point in points}
    to_draw = [point for point in points if point not in drawn or not needed[point] <= set(drawn[point].figures)]
    log(f"{len(points)} points; {len(points) - len(to_draw)} taken as drawn from {drawn_path}" if drawn else
        f"{len(points)} points; no values as drawn at {drawn_path}, so each point runs as drawn too")
    if arguments.doubled_only:
        log(f"{len(to_draw)} points lack values as drawn and are not run (--doubled-only)")
        to_draw = []
    jobs = [(point, DOUBLED) for point in points] + [(point, 1.0) for point in to_draw]
    OUTPUT.mkdir(parents=True, exist_ok=True)
    if arguments.table_only and not arguments.reuse:
        raise Wire2xError("--table-only needs --reuse")
    done = run_points(jobs, arguments.config, OUTPUT, arguments.jobs, arguments.reuse, not arguments.table_only)
    doubled = {point: done[(point, DOUBLED)] for point in points}
    drawn = {point: done.get((point, 1.0)) or drawn.get(point) for point in points}

    # Write the table
    results = [(row, *row_result(row, row_points[row.name], drawn, doubled)) for row in chosen_rows]
    lines = [f"# Row margins with doubled wire loads (wscale = {DOUBLED:g})", "",
             "Margin is the distance inside the limit in the row's unit, positive when met, at the worst point; "
             "moved is the margin with wires doubled less the margin as drawn.", "",
             *table_lines(results), ""]
    (OUTPUT / "table.md").write_text("\n".join(lines))
    print("\n".join(lines))
    failed = [row.name for row, _, problems in results if problems]
    if failed:
        log(f"rows without a value: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Wire2xError as error:
        print(f"wire2x: failed: {error}", file=sys.stderr)
        sys.exit(1)
