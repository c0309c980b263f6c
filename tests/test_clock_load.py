"""Tests of the clock net loads"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from coctick import clock_load, fits, loop, noise, spe

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import spe as spe_bench  # noqa: E402


def fins_on(lines, net):
    """{flavour: total fins} of the device gates on net."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("N") and words[2] == net:
            flavour = words[5]
            found[flavour] = found.get(flavour, 0) + int(re.search(r"nfin=(\d+)", line).group(1))
    return found


def wires_on(lines, net):
    return [line for line in lines if line.split()[:2] and line.split()[0].lower().startswith("c")
            and line.split()[1] == net]


def test_full_loads_known_answer():
    ref = clock_load.lines("ref_clk")
    # PFD input 2 + 2, sampler input 2 + 2, logic buffer input 2 + 2 fins, and one 1 fF wire
    assert fins_on(ref, "ref_clk") == {"pmos_rvt": 6, "nmos_rvt": 6}
    assert [line.split()[-1] for line in wires_on(ref, "ref_clk")] == ["{1f*cscale*wscale}"]
    div = clock_load.lines("div_clk")
    assert fins_on(div, "div_clk") == {"pmos_rvt": 4, "nmos_rvt": 4}
    assert len(wires_on(div, "div_clk")) == 1


def test_present_parts_are_left_out():
    assert fins_on(clock_load.lines("ref_clk", present=("pfd", "sampler")), "ref_clk") == {"pmos_rvt": 2,
                                                                                           "nmos_rvt": 2}
    only_logic = clock_load.lines("div_clk", present=("pfd", "wire"))
    assert fins_on(only_logic, "div_clk") == {"pmos_rvt": 2, "nmos_rvt": 2}
    assert wires_on(only_logic, "div_clk") == []
    # Copies of one net in one deck keep their names apart
    first = clock_load.lines("div_clk_spe01")
    second = clock_load.lines("div_clk_spe02")
    names = [line.split()[0] for line in first + second if not line.startswith("*")]
    assert len(names) == len(set(names))


def test_garbled_request_fails():
    with pytest.raises(clock_load.LoadError):
        clock_load.lines("ring")
    with pytest.raises(clock_load.LoadError):
        clock_load.lines("div_clk", present=("sampler",))
    with pytest.raises(clock_load.LoadError):
        clock_load.lines("ref_clk", present=("pfd", "bbpd"))


def test_input_sizes_follow_the_cells():
    pfd = (REPO / "spice" / "pfd.sp").read_text()
    bbpd = (REPO / "spice" / "bbpd.sp").read_text()

    def fins(text, device):
        return int(re.search(rf"^{device} .*nfin=(\d+)", text, re.M).group(1))

    for first, second in (("rb", "rbb"), ("db", "dbb")):
        assert clock_load.PFD_INPUT == (fins(pfd, f"Nmp_{first}"), fins(pfd, f"Nmp_{second}"))
        assert clock_load.PFD_INPUT == (fins(pfd, f"Nmn_{first}"), fins(pfd, f"Nmn_{second}"))
    assert clock_load.SAMPLER_INPUT == (fins(bbpd, "Nmp_ckb"), fins(bbpd, "Nmp_ck"))
    assert clock_load.SAMPLER_INPUT == (fins(bbpd, "Nmn_ckb"), fins(bbpd, "Nmn_ck"))


# Every deck that drives ref_clk or div_clk carries the one load

def logic_and_wires(body, net):
    """(logic buffers, wires) on net in a deck body."""
    lines = body.splitlines()
    logic = [line for line in lines if line.startswith(f"Nmp_logic_{net}_a ")]
    wires = [line for line in lines if re.match(rf"^c\w*\s+{net}\s+0\s", line, re.I)]
    return len(logic), len(wires)


DIVM = """.subckt divm vdd vss clk rst div_clk
Nmp_ob ob sd vdd vdd pmos_rvt l=20n nfin=2
Nmn_ob ob sd vss vss nmos_rvt l=20n nfin=2
Nmp_o div_clk ob vdd vdd pmos_rvt l=20n nfin=12
Nmn_o div_clk ob vss vss nmos_rvt l=20n nfin=12
Cw_ob ob vss {0.15f*cscale*wscale}
.ends
"""


def test_sampler_and_divider_fits_carry_the_load(monkeypatch):
    stage = fits.divider_stage(spe.subcircuits(DIVM))
    body = fits.sampler_body(0.7, np.array([0.0, 1e-12]), 4e-12, "data.txt", stage)
    assert logic_and_wires(body, "ref_clk") == (1, 1)
    assert logic_and_wires(body, "div_clk") == (1, 1)
    assert "nfin=8" not in body.split("xbbpd")[0]
    bodies = []

    def simulate(body, folder, name, minutes=30):
        bodies.append(body)
        raise RuntimeError("stop")

    monkeypatch.setattr(fits.ngspice, "simulate", simulate)
    with pytest.raises(RuntimeError):
        fits.divider_run(0.7, "unused", ("", 4e-12))
    assert logic_and_wires(bodies[0], "div_clk") == (1, 1)
    assert not re.search(r"^Nm\w+ \w+ div_clk .*nfin=8", bodies[0], re.M)


def test_noise_and_loop_decks_carry_the_load(tmp_path):
    assert logic_and_wires(noise.divider_bench(0.7), "div_clk") == (1, 1)
    assert fins_on(noise.divider_bench(0.7).splitlines(), "div_clk") == {"pmos_rvt": 4, "nmos_rvt": 4}
    fit = loop.Fit(band=98, ptrim=10, lock_code=30.0, period0=190e-12, period_unit=0.05e-12, s_up=0.01, s_dn=0.01,
                   s_both=0.0, div_delay=80e-12)
    settle = loop.settling_body(fit, tmp_path / "logic", 0.7, 10e-9, 2, 0.0)
    assert logic_and_wires(settle, "ref_clk") == (1, 1)
    assert logic_and_wires(settle, "div_clk") == (1, 1)
    # The top level holds the detector, the sampler and the wires already
    whole = loop.transistor_body(tmp_path / "logic", 0.7, 10e-9)
    assert logic_and_wires(whole, "ref_clk") == (1, 0)
    assert logic_and_wires(whole, "div_clk") == (1, 0)
    assert "xtop" in whole


def test_spe_decks_carry_the_load():
    cells = {"refbuf": [".subckt refbuf vdd vss a y", ".ends"], "pfd": [".subckt pfd vdd vss a", ".ends"],
             "bbpd": [".subckt bbpd vdd vss a", ".ends"], "divm": [".subckt divout vdd vss sd div_clk", ".ends"]}
    copies = [("nominal0", None), ("spe01", 7101)]
    body = spe_bench.deck_body(0.7, cells, copies, {"nominal0": [0.0, 1e-12], "spe01": [0.0, 1e-12]}, set(),
                               "data.txt", 20e-12)
    for label, _ in copies:
        assert logic_and_wires(body, f"ref_clk_{label}") == (1, 1)
        assert logic_and_wires(body, f"div_clk_{label}") == (1, 1)
    dividers = {"div2": [".subckt div2 vdd vss clk rst q2", ".ends"],
                "divm": [".subckt divm vdd vss clk m3 m2 m1 m0 rst div_clk", ".ends"]}
    body = spe_bench.divider_body(0.7, dividers, copies, set(), "data.txt")
    for label, _ in copies:
        assert logic_and_wires(body, f"div_clk_{label}") == (1, 1)
        assert fins_on(body.splitlines(), f"div_clk_{label}") == {"pmos_rvt": 4, "nmos_rvt": 4}
