"""Ring and block noise at one corner"""

import argparse
import json
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from coctick import dco, fits, ngspice, noise  # noqa: E402


def log(message):
    """Report a step on stderr."""
    print(f"noise_check: {message}", file=sys.stderr, flush=True)


def corner_files(folder, corner, netlist=None):
    """Write the corner's header and the cells as signoff hands them to a bench, and point the environment at them.

    Outside signoff the corners come from the limits file and the cells from spice/, or from `netlist`
    where given; ngspice still needs a .spiceinit in HOME that loads the kit's OSDI models.
    """
    limits = tomllib.loads((REPO / "signoff" / "coctick.limits.toml").read_text())
    settings = {entry["name"]: entry for entry in limits["corner"]}
    if corner not in settings:
        raise SystemExit(f"corner {corner} is not in the limits file")
    entry = settings[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    kit = models / f"7nm_{entry['process'].upper()}.pm"
    if not kit.is_file():
        raise SystemExit(f"model file {kit} is missing")
    if not (Path.home() / ".spiceinit").is_file():
        raise SystemExit(f"{Path.home() / '.spiceinit'} is missing; ngspice would load no OSDI models")
    folder.mkdir(parents=True, exist_ok=True)
    params = " ".join(f"{key}={value}" for key, value in entry["params"].items())
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n.include {kit}\n.temp {entry['temp']}\n.param vdd={entry['vdd']}\n"
                      f".param {params}\n")
    toml = tomllib.loads((REPO / "signoff" / "coctick.toml").read_text())
    cells = folder / "cells.spice"
    if netlist is not None:
        cells.write_text(Path(netlist).read_text())
    else:
        cells.write_text("".join((REPO / toml["library"]["schematic"].format(cell=cell)).read_text()
                                 for cell in toml["library"]["cells"]))
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_CORNER=corner,
                      SIGNOFF_VDD=str(entry["vdd"]), SIGNOFF_TEMP=str(entry["temp"]))
    return float(entry["vdd"])


def plain(value):
    """JSON form of a result."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--integral", type=int, required=True)
    parser.add_argument("--ptrim", type=int, required=True)
    parser.add_argument("--folder", type=Path, default=REPO / "build" / "noise")
    parser.add_argument("--skip-blocks", action="store_true")
    parser.add_argument("--cells", type=Path, help="netlist of the leaf cells in place of spice/")
    arguments = parser.parse_args()
    folder = arguments.folder / arguments.corner
    vdd = corner_files(folder, arguments.corner, arguments.cells)
    began = time.monotonic()
    ring = noise.ring_noise(vdd, folder / "ring", arguments.corner, arguments.band, arguments.integral, arguments.ptrim)
    figures = {"frequency_ghz": ring["frequency_hz"] / 1e9, "white_s2_hz": ring["white_s2_hz"],
               "flicker_s2": ring["flicker_s2"], "l_1mhz_dbc": ring["l_1mhz_dbc"], "l_10mhz_dbc": ring["l_10mhz_dbc"],
               "isf_rms": ring["isf_rms"], "isf_dc": ring["isf_dc"], "period_jitter_fs": ring["period_jitter_s"] * 1e15,
               "period_jitter_hand_fs": ring["period_jitter_hand_s"] * 1e15, "ring_wall_s": ring["wall_s"]}
    results = {"ring": ring}
    if not arguments.skip_blocks:
        started = time.monotonic()
        blocks = noise.block_noise(vdd, folder / "blocks", arguments.corner)
        figures["blocks_wall_s"] = time.monotonic() - started
        results["blocks"] = blocks
        for block in noise.PATHS:
            figures[f"{block}_sigma_fs"] = blocks[block]["sigma_edge_s"] * 1e15
            figures[f"{block}_white_s2_hz"] = blocks[block]["white_s2_hz"]
            figures[f"{block}_flicker_s2"] = blocks[block]["flicker_s2"]
    figures.update(ngspice.usage_figures("ngspice"))
    (folder / "noise.json").write_text(json.dumps(plain(results), indent=1))
    log(f"done in {(time.monotonic() - began) / 60:.1f} min; figures are estimates from .noise and the ISF on "
        "transistors, with BSIM-CMG's default noise parameters")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, noise.NoiseError, dco.DcoError, fits.FitError) as error:
        print(f"noise_check: failed: {error}", file=sys.stderr)
        sys.exit(1)
