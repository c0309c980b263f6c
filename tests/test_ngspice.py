"""Tests of the ngspice runs"""

import threading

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


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A header and a netlist in the bench's run folder, as signoff hands them over."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param rvalue=1k\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of the bench\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_run_writes_its_own_data(corner):
    ngspice.simulate(BODY, corner / "run", "rc")
    # 1 ns at RC = 1 ns charges the output to 1 - 1/e
    assert float(ngspice.read_wrdata(corner / "run" / "rc.txt")[-1, 1]) == pytest.approx(1 - 0.3679, abs=0.02)
    assert (corner / "run" / "rc.log").is_file()


def test_same_deck_in_two_folders_runs_twice(corner, capsys):
    ngspice.simulate(BODY, corner / "first", "rc")
    ngspice.simulate(BODY, corner / "second", "rc")
    # Report one run for each folder: no bench takes another's results
    assert capsys.readouterr().err.count("ngspice: rc:") == 2


def test_error_in_deck_fails(corner):
    with pytest.raises(ngspice.SimulationError):
        ngspice.simulate(BODY.replace("c1 out 0 1p", "c1 out 0 1p\nbadline"), corner / "bad", "rc")


def test_missing_header_fails(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(ngspice.SimulationError):
        ngspice.simulate(BODY, corner / "none", "rc")


def test_runs_wait_for_a_free_slot(corner, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOT_FOLDER", corner / "slots")
    monkeypatch.setattr(ngspice, "SLOT_WAIT", 0.01)
    first = ngspice.take_slot(2)
    second = ngspice.take_slot(2)
    # Both slots held: a third taker waits until one is given back
    taken = []
    waiter = threading.Thread(target=lambda: taken.append(ngspice.take_slot(2)))
    waiter.start()
    waiter.join(0.3)
    assert not taken
    ngspice.give_slot(first)
    waiter.join(5)
    assert len(taken) == 1
    ngspice.give_slot(second)
    ngspice.give_slot(taken[0])


def test_a_run_gives_its_slot_back(corner, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOT_FOLDER", corner / "slots")
    monkeypatch.setenv("COCTICK_NGSPICE_SLOTS", "1")
    ngspice.simulate(BODY, corner / "first", "rc")
    # With one slot, the second run finds it free again
    ngspice.simulate(BODY, corner / "second", "rc")
    ngspice.give_slot(ngspice.take_slot(1))


@pytest.mark.parametrize("word", ["0", "-2", "eight", ""])
def test_a_garbled_slot_count_fails(monkeypatch, word):
    monkeypatch.setenv("COCTICK_NGSPICE_SLOTS", word)
    with pytest.raises(ngspice.SimulationError):
        ngspice.slot_count()
