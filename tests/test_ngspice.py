"""Tests of the shared ngspice runs"""

import pytest

from coctick import ngspice

BODY = """vin in 0 pulse(0 1 0 10p 10p 1n 2n)
r1 in out {rvalue}
c1 out 0 1p
.control
tran 10p 1n
wrdata rc.txt v(out)
quit
.endc"""


def hand_over(folder, bench, rvalue, monkeypatch):
    """Write a header and a netlist into a bench's run folder and point the environment at them."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.param rvalue={rvalue}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """The first bench's header and netlist as signoff hands them over, and an empty shared folder."""
    monkeypatch.setattr(ngspice, "SHARED_FOLDER", tmp_path / "shared")
    return hand_over(tmp_path / "model", "model", "1k", monkeypatch)


def final_value(folder):
    return float(ngspice.read_wrdata(folder / "rc.txt")[-1, 1])


def test_shared_run_is_taken_by_the_second_bench(corner, tmp_path, monkeypatch):
    ngspice.simulate(BODY, tmp_path / "model", "rc", shared=True)
    assert not (tmp_path / "model" / "rc.shared").exists()
    # Hand the second bench equal files in its own folder, titled with its own name
    hand_over(tmp_path / "loop", "loop", "1k", monkeypatch)
    ngspice.simulate(BODY, tmp_path / "loop", "rc", shared=True)
    assert (tmp_path / "loop" / "rc.shared").is_file()
    # 1 ns at RC = 1 ns charges the output to 1 - 1/e
    assert final_value(tmp_path / "loop") == pytest.approx(1 - 0.3679, abs=0.02)
    assert final_value(tmp_path / "loop") == final_value(tmp_path / "model")


def test_changed_header_runs_again(corner, tmp_path, monkeypatch):
    ngspice.simulate(BODY, tmp_path / "first", "rc", shared=True)
    hand_over(tmp_path / "loop", "loop", "2k", monkeypatch)
    ngspice.simulate(BODY, tmp_path / "second", "rc", shared=True)
    assert not (tmp_path / "second" / "rc.shared").exists()
    # RC = 2 ns charges the output to 1 - exp(-1/2)
    assert final_value(tmp_path / "second") == pytest.approx(1 - 0.6065, abs=0.02)


def test_failed_run_is_not_stored(corner, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.simulate(BODY.replace("c1 out 0 1p", "c1 out 0 1p\nbadline"), tmp_path / "bad", "rc", shared=True)
    assert not any(path.name == "done" for path in (tmp_path / "shared").rglob("*"))


def test_cosimulated_deck_is_not_shared(corner, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.simulate(BODY + "\n.model logic d_cosim simulation=\"x\"", tmp_path / "cosim", "rc", shared=True)
