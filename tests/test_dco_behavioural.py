"""Behavioural DCO check against its formula"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from coctick.ngspice import ERROR, measures

DECK = Path(__file__).resolve().parent.parent / "benches" / "models" / "dco_behavioural_check.sp"
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|^.*meas.*failed!", re.I | re.M)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Run the check deck once in a scratch folder and return its measures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH; the behavioural DCO check cannot run")
    folder = tmp_path_factory.mktemp("dco_behavioural")
    print(f"running {DECK.name} in {folder}")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "dco_behavioural_check.log").write_text(text)

    # Fail on an aborted run or a failed measure
    assert done.returncode == 0, f"ngspice exited with {done.returncode}"
    if found := ERROR.search(text):
        pytest.fail(f"ngspice reported {found.group(0).strip()!r}")
    if found := FAILED.search(text):
        pytest.fail(f"measure failed: {found.group(0).strip()!r}")
    values = measures(text)
    print("figures: " + ", ".join(f"{name}={value:.6g}" for name, value in sorted(values.items())))
    return values


def figure(figures, name):
    """One printed figure; a missing one fails."""
    if name not in figures:
        pytest.fail(f"{name} was not printed")
    return figures[name]


@pytest.mark.parametrize("code", ["20", "40", "half"])
def test_frequency_follows_the_code(figures, code):
    measured = figure(figures, f"f{code}")
    expected = figure(figures, f"f{code}_expect")
    print(f"code {code}: {measured / 1e9:.5f} GHz against {expected / 1e9:.5f} GHz")
    assert measured == pytest.approx(expected, rel=0.005)


def test_frequency_falls_with_code(figures):
    print("code 40 runs slower than code 20, code 20.5 in between")
    assert figure(figures, "f40") < figure(figures, "fhalf") < figure(figures, "f20")

    # Half a unit of dither moves the frequency by half a unit
    unit = (figure(figures, "f20") - figure(figures, "f40")) / 20
    assert figure(figures, "f20") - figure(figures, "fhalf") == pytest.approx(unit / 2, rel=0.05)


def test_dn_pulse_delays_the_ring(figures):
    shift = figure(figures, "dn_shift")
    expected = figure(figures, "dn_expect")
    print(f"DN pulse: edges {shift * 1e12:+.3f} ps against {expected * 1e12:+.3f} ps")
    assert expected > 0
    assert shift == pytest.approx(expected, rel=0.05, abs=0)


def test_up_pulse_advances_the_ring(figures):
    shift = figure(figures, "up_shift")
    expected = figure(figures, "up_expect")
    print(f"UP pulse: edges {shift * 1e12:+.3f} ps against {expected * 1e12:+.3f} ps")
    assert expected < 0
    assert shift == pytest.approx(expected, rel=0.05, abs=0)


def test_divider_first_edge_after_release(figures):
    first = figure(figures, "div_first")
    expected = figure(figures, "div_first_expect")
    print(f"first divider edge {first * 1e9:.5f} ns after release against {expected * 1e9:.5f} ns")
    assert first == pytest.approx(expected, rel=0.005, abs=0)


def test_divider_period_and_duty(figures):
    period = figure(figures, "div_period")
    expected = figure(figures, "div_period_expect")
    duty = figure(figures, "div_duty")
    print(f"divider period {period * 1e9:.5f} ns against {expected * 1e9:.5f} ns, duty {duty:.3f}")
    assert period == pytest.approx(expected, rel=0.005, abs=0)
    assert 0.45 < duty < 0.55


@pytest.mark.parametrize("name", ["ring_rise", "div_rise"])
def test_edges_are_sharp(figures, name):
    rise = figure(figures, name)
    print(f"{name} {rise * 1e12:.2f} ps (10-90 %)")
    assert 8e-12 < rise < 16e-12


def test_divider_stops_and_restarts(figures):
    stop = figure(figures, "div_stop")
    restart = figure(figures, "div_restart")
    expected = figure(figures, "div_restart_expect")
    print(f"reasserted reset: output low {stop * 1e12:+.2f} ps from the reset edge, "
          f"next edge {restart * 1e9:.5f} ns after release against {expected * 1e9:.5f} ns")
    assert abs(stop) < 20e-12

    # A glitch while the count collapses would make this edge early
    assert restart == pytest.approx(expected, rel=0.005, abs=0)
