"""Drift objects of the case tables"""

import json
import os
import sys
from pathlib import Path

from coctick import dco, fits, ngspice

# Start of the note that this generator appends to a table's source text; a later run replaces the note
NOTE = "; the drift object comes from"
BENCH = "drift_tables"


def log(message):
    """Report a step on stderr."""
    print(f"drift_tables: {message}", file=sys.stderr, flush=True)


def source_note(source, corner):
    """A table's source text with this generator's note at its end, in place of any earlier note."""
    if not isinstance(source, str) or not source.strip():
        raise fits.FitError("the tables hold no source text")
    base = source.split(NOTE)[0]
    return (f"{base}{NOTE} coctick.drift_tables in the design bench {BENCH} at {corner} "
            f"(signoff sim signoff/coctick.toml {BENCH} --corner {corner}), on transistors")


def read_text(text, corner):
    """The tables in a JSON text: the tables of this corner, laid out as fits.write_tables lays them out, so that
    dumping them again leaves every key as it was."""
    try:
        tables = json.loads(text)
    except json.JSONDecodeError as error:
        raise fits.FitError(f"the tables are not JSON: {error}") from None
    if not isinstance(tables, dict):
        raise fits.FitError("the tables are not a JSON object")
    fits.check_tables(tables)
    if tables.get("corner") != corner:
        raise fits.FitError(f"the tables are of corner {tables.get('corner')!r}, not {corner!r}")
    if json.dumps(tables, indent=1) + "\n" != text:
        raise fits.FitError("the tables are not laid out as json.dumps(indent=1) lays them out, so other keys "
                            "would move")
    return tables


def with_drift(text, drift, corner):
    """A table's JSON text (read_text's) with the drift object set and the source note added, every other key as
    it was. The drift object must lie on the tables' trim band."""
    tables = read_text(text, corner)
    fits.check_drift(drift)
    if drift["band"] != tables["trim_band"]:
        raise fits.FitError(f"the drift object lies on band {drift['band']}, not the trim band {tables['trim_band']}")
    tables["source"] = source_note(tables["source"], corner)
    tables["drift"] = drift
    return json.dumps(tables, indent=1) + "\n"


def figures(drift):
    """{name: value} of a drift object: the period changes at the low and high supply and over the temperature
    range, in integral units, each positive when the ring slows, and the unit in fs."""
    fits.check_drift(drift)
    unit = drift["unit_step_s"]
    low, own, high = drift["supply_period_s"]
    cold, hot = drift["temp_period_s"][0], drift["temp_period_s"][-1]
    return {"drift_supply_low_units": (low - own) / unit, "drift_supply_high_units": (high - own) / unit,
            "drift_temp_range_units": (hot - cold) / unit, "drift_unit_fs": unit * 1e15}


def main(arguments):
    """Run drift_fit at signoff's corner on the trim band of the tables at arguments[0], whose {corner} is filled
    in, and write the drift object into them."""
    if len(arguments) != 1 or "{corner}" not in arguments[0]:
        raise fits.FitError("usage: python3 -m coctick.drift_tables tests/cases/fitted_{corner}_tables.json")
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise fits.FitError(f"{', '.join(missing)} not set; run this through signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = Path(arguments[0].format(corner=corner))
    try:
        text = path.read_text()
    except OSError as error:
        raise fits.FitError(f"{path}: {error}") from None
    # Check the tables before any run
    band = int(read_text(text, corner)["trim_band"])
    log(f"{path}: drift fit at {corner}, {vdd:g} V, on the trim band {band}")
    drift = fits.drift_fit(vdd, Path(os.environ["SIGNOFF_DIR"]) / "drift", corner, band)
    updated = with_drift(text, drift, corner)
    # Write beside the file and move it in place, so a failed write leaves the tables whole
    staging = path.with_name(path.name + ".new")
    staging.write_text(updated)
    staging.replace(path)
    log(f"{path}: drift object written: {json.dumps(drift)}")
    return figures(drift)


if __name__ == "__main__":
    try:
        found = main(sys.argv[1:])
        found.update(ngspice.usage_figures("ngspice"))
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    except (ngspice.SimulationError, dco.DcoError, fits.FitError, ValueError) as error:
        print(f"drift_tables: failed: {error}", file=sys.stderr)
        sys.exit(1)
