"""Tests of the static phase error measures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from coctick import spe

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spe as spe_bench  # noqa: E402

CELL = """* cell
.subckt inv vdd vss a y
Nmp1 y a vdd vdd pmos_rvt l=20n nfin=4 $ pull-up
Nmn1 y a vss vss nmos_rvt l=40n nfin=1 $ pull-down
Cw_y y vss {0.15f*cscale*wscale}
.ends inv
"""

STAGE = """.subckt divm vdd vss clk rst div_clk
Nmp_x sd clk vdd vdd pmos_rvt l=20n nfin=2
Nmp_ob ob sd vdd vdd pmos_rvt l=20n nfin=1
Nmn_ob ob sd vss vss nmos_rvt l=20n nfin=1
Nmp_o div_clk ob vdd vdd pmos_rvt l=20n nfin=3
Nmn_o div_clk ob vss vss nmos_rvt l=20n nfin=3
Cw_sd sd vss {0.15f*cscale*wscale}
Cw_ob ob vss {0.15f*cscale*wscale}
Cw_x x vss {0.15f*cscale*wscale}
.ends
"""


# Device mismatch

def test_device_sigma_known_answers():
    assert spe.device_sigma(1, 20e-9) == pytest.approx(15e-3)
    assert spe.device_sigma(4, 20e-9) == pytest.approx(7.5e-3)
    assert spe.device_sigma(8, 20e-9) == pytest.approx(15e-3 / math.sqrt(8))
    assert spe.device_sigma(1, 40e-9) == pytest.approx(15e-3 / math.sqrt(2))


def test_device_sigma_garbled_fails():
    for nfin, length in ((0, 20e-9), (1.5, 20e-9), (True, 20e-9), (2, -20e-9), (2, float("nan"))):
        with pytest.raises(spe.SpeError):
            spe.device_sigma(nfin, length)


def test_parse_length():
    assert spe.parse_length("20n") == pytest.approx(20e-9)
    assert spe.parse_length("0.04u") == pytest.approx(40e-9)
    assert spe.parse_length("2e-8") == pytest.approx(20e-9)
    for word in ("{2*l}", "twenty", "-20n", "0"):
        with pytest.raises(spe.SpeError):
            spe.parse_length(word)


def test_device_offsets_are_fixed_and_scaled():
    first = spe.device_offset(7101, "pfd", "Nmp_rb", 1, 20e-9)
    assert spe.device_offset(7101, "pfd", "Nmp_rb", 1, 20e-9) == first
    assert spe.device_offset(7102, "pfd", "Nmp_rb", 1, 20e-9) != first
    # Four fins draw the same normal value at half the sigma
    assert spe.device_offset(7101, "pfd", "Nmp_rb", 4, 20e-9) == pytest.approx(first / 2)
    # Over many devices the offsets of one fin spread with 15 mV sigma, and those of four fins with half
    one = np.array([spe.device_offset(7101, "cell", f"N{k}", 1, 20e-9) for k in range(3000)])
    four = np.array([spe.device_offset(7101, "cell", f"N{k}", 4, 20e-9) for k in range(3000)])
    assert np.std(one) == pytest.approx(15e-3, rel=0.06)
    assert np.std(four) == pytest.approx(7.5e-3, rel=0.06)
    assert abs(np.mean(one)) < 1.5e-3


def test_mismatched_writes_each_device():
    cells = spe.subcircuits(CELL)
    lines, offsets = spe.mismatched(cells["inv"], "inv", "inv_spe01", 7101)
    assert lines[0] == ".subckt inv_spe01 vdd vss a y"
    assert lines[-1] == ".ends inv_spe01"
    assert sorted(offsets) == ["Nmn1", "Nmp1"]
    assert offsets["Nmp1"] == pytest.approx(spe.device_offset(7101, "inv", "Nmp1", 4, 20e-9))
    assert offsets["Nmn1"] == pytest.approx(spe.device_offset(7101, "inv", "Nmn1", 1, 40e-9))
    written = [line for line in lines if line.startswith("Nmn1")][0]
    assert written.endswith(f"delvtrand={offsets['Nmn1']:.6e}")
    assert "$" not in written
    # No seed leaves the devices as drawn
    plain, none = spe.mismatched(cells["inv"], "inv", "inv_nominal", None)
    assert none == {} and not any("delvtrand" in line for line in plain)


def test_mismatched_garbled_fails():
    for text in (CELL.replace("nfin=4", "nfin={4*weight}"), CELL.replace("nfin=4", "nfin=4 delvtrand=0.01"),
                 CELL.replace("l=20n nfin=4", "nfin=4"), CELL.replace("Nmp1 y a vdd vdd", "Nmp1 y a vdd")):
        with pytest.raises(spe.SpeError):
            spe.mismatched(spe.subcircuits(text)["inv"], "inv", "inv_x", 7101)


def test_subcircuits_garbled_fails():
    with pytest.raises(spe.SpeError):
        spe.subcircuits(CELL.replace(".ends inv", ""))
    with pytest.raises(spe.SpeError):
        spe.subcircuits(CELL + CELL.replace("nfin=4", "nfin=3"))
    assert list(spe.subcircuits(CELL + CELL)) == ["inv"]


def test_stage_of_lifts_the_output_stage():
    lines = spe.stage_of(spe.subcircuits(STAGE)["divm"], "divm", "divout", "sd", "div_clk", ["ob"])
    assert lines[0] == ".subckt divout vdd vss sd div_clk"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["Nmp_ob", "Nmn_ob", "Nmp_o", "Nmn_o", "Cw_sd", "Cw_ob"]


def test_stage_of_garbled_fails():
    # A stage device fed from outside the stage
    with pytest.raises(spe.SpeError):
        spe.stage_of(spe.subcircuits(STAGE.replace("Nmn_o div_clk ob", "Nmn_o div_clk clk"))["divm"],
                     "divm", "divout", "sd", "div_clk", ["ob"])
    # A net of the stage that nothing drives
    with pytest.raises(spe.SpeError):
        spe.stage_of(spe.subcircuits(STAGE)["divm"], "divm", "divout", "sd", "div_clk", ["ob", "oc"])


# Flip points

def test_flip_bracket_known_answer_in_both_orders():
    skews = np.array([-2e-12, -1e-12, 0.0, 1e-12, 2e-12])
    early = np.array([0, 0, 1, 1, 1])
    assert spe.flip_bracket(skews, early) == (-1e-12, 0.0)
    order = np.array([3, 0, 4, 2, 1])
    assert spe.flip_bracket(skews[order], early[order]) == (-1e-12, 0.0)
    assert spe.flip_point(skews[order], early[order], 1e-12) == pytest.approx(-0.5e-12, rel=1e-6, abs=0)


def test_flip_bracket_one_side():
    skews = [-2e-12, 0.0, 2e-12]
    assert spe.flip_bracket(skews, [0, 0, 0]) == (2e-12, math.inf)
    assert spe.flip_bracket(skews, [1, 1, 1]) == (-math.inf, -2e-12)
    with pytest.raises(spe.SpeError):
        spe.flip_point(skews, [0, 0, 0], 1e-12)


def test_flip_garbled_fails():
    skews = [-2e-12, -1e-12, 0.0, 1e-12]
    # Swapped sign, a second flip, a level that is no decision, a missing value, a bracket too wide
    for early in ([1, 1, 0, 0], [0, 1, 0, 1], [0, 0.5, 1, 1], [0, 0, 1]):
        with pytest.raises(spe.SpeError):
            spe.flip_bracket(skews, early)
    with pytest.raises(spe.SpeError):
        spe.flip_bracket([0.0, float("nan"), 1e-12, 2e-12], [0, 0, 1, 1])
    with pytest.raises(spe.SpeError):
        spe.flip_point(skews, [0, 0, 1, 1], 0.5e-12)


def test_next_skews():
    assert spe.next_skews((0.0, 1e-12), 3, 3e-12) == pytest.approx([0.25e-12, 0.5e-12, 0.75e-12], rel=1e-6, abs=0)
    assert spe.next_skews((5e-12, math.inf), 3, 2e-12) == pytest.approx([7e-12, 9e-12, 11e-12], rel=1e-6, abs=0)
    assert spe.next_skews((-math.inf, 5e-12), 3, 2e-12) == pytest.approx([-1e-12, 1e-12, 3e-12], rel=1e-6, abs=0)
    with pytest.raises(spe.SpeError):
        spe.next_skews((-math.inf, math.inf), 3, 2e-12)
    with pytest.raises(spe.SpeError):
        spe.next_skews((0.0, 1e-12), 0, 2e-12)


# Window balance

def windows(skews, balance, overlap=40e-12):
    """UP and DN widths of a tri-state PFD: the earlier input's output is wider by the skew."""
    lead = np.asarray(skews) - balance
    return overlap + np.maximum(lead, 0), overlap + np.maximum(-lead, 0)


def test_window_balance_known_answer_in_both_orders():
    skews = np.arange(-8e-12, 8.1e-12, 2e-12)
    up, dn = windows(skews, -2.5e-12)
    assert spe.window_balance(skews, up, dn, 6e-12) == pytest.approx(-2.5e-12, abs=1e-15)
    order = np.argsort(np.sin(np.arange(skews.size)))
    assert spe.window_balance(skews[order], up[order], dn[order], 6e-12) == pytest.approx(-2.5e-12, abs=1e-15)
    up, dn = windows(skews, 3e-12)
    assert spe.window_balance(skews, up, dn, 6e-12) == pytest.approx(3e-12, abs=1e-15)


def test_window_balance_just_beyond_the_sweep():
    skews = np.array([0.0, 1e-12, 2e-12, 3e-12])
    up, dn = windows(skews, -1e-12)
    assert spe.window_balance(skews, up, dn, 6e-12) == pytest.approx(-1e-12, abs=1e-15)
    with pytest.raises(spe.SpeError):
        spe.window_balance(skews, *windows(skews, -20e-12), 6e-12)


def test_window_balance_garbled_fails():
    skews = np.arange(-8e-12, 8.1e-12, 2e-12)
    up, dn = windows(skews, 0.0)
    # Swapped UP and DN, widths halved on one side only, a negative width, a short series
    with pytest.raises(spe.SpeError):
        spe.window_balance(skews, dn, up, 6e-12)
    with pytest.raises(spe.SpeError):
        spe.window_balance(skews, up, dn + 3 * (up - dn), 6e-12)
    with pytest.raises(spe.SpeError):
        spe.window_balance(skews, up - 50e-12, dn, 6e-12)
    with pytest.raises(spe.SpeError):
        spe.window_balance(skews, up[:-1], dn, 6e-12)


# Spread over seeds

def test_spread_known_answer_both_signs():
    assert spe.spread([1e-12, 2e-12, 3e-12]) == pytest.approx((5e-12, 2e-12, 1e-12), rel=1e-6, abs=0)
    assert spe.spread([-1e-12, -2e-12, -3e-12]) == pytest.approx((5e-12, -2e-12, 1e-12), rel=1e-6, abs=0)
    values = np.array([-1.0, 0.5, 2.0, -0.5, 1.0]) * 1e-12
    three_sigma, mean, sigma = spe.spread(values)
    assert sigma == pytest.approx(np.std(values, ddof=1), rel=1e-6, abs=0)
    assert three_sigma == pytest.approx(abs(mean) + 3 * sigma, rel=1e-6, abs=0)


def test_spread_garbled_fails():
    for values in ([1e-12, 2e-12], [1e-12, float("nan"), 2e-12], [[1e-12, 2e-12, 3e-12]]):
        with pytest.raises(spe.SpeError):
            spe.spread(values)


# Edge paths and the lock point

def ramp(start, length, vdd=0.7, step=0.1e-12, stop=100e-12):
    """Samples of a wave at zero that rises linearly to vdd from start over length."""
    time = np.arange(0.0, stop, step)
    return time, np.clip((time - start) / length, 0.0, 1.0) * vdd


def test_rise_time_known_answer():
    time, wave = ramp(30e-12, 20e-12)
    assert spe.rise_time(time, wave, 0.14, 0.56, 0.0) == pytest.approx(12e-12, abs=1e-15)
    time, wave = ramp(30e-12, 40e-12)
    assert spe.rise_time(time, wave, 0.14, 0.56, 0.0) == pytest.approx(24e-12, abs=1e-15)


def test_rise_time_takes_the_edge_after_the_start():
    time = np.arange(0.0, 200e-12, 0.1e-12)
    # A fast pulse at 20 ps, then a slower edge at 100 ps
    wave = np.where(time < 60e-12, np.clip((time - 20e-12) / 10e-12, 0, 1) * np.clip((50e-12 - time) / 10e-12, 0, 1),
                    np.clip((time - 100e-12) / 30e-12, 0, 1)) * 0.7
    assert spe.rise_time(time, wave, 0.14, 0.56, 0.0) == pytest.approx(6e-12, abs=1e-15)
    assert spe.rise_time(time, wave, 0.14, 0.56, 60e-12) == pytest.approx(18e-12, abs=1e-15)


def test_rise_time_garbled_fails():
    time, wave = ramp(30e-12, 20e-12)
    with pytest.raises(spe.SpeError):
        spe.rise_time(time, wave, 0.14, 0.56, 80e-12)
    with pytest.raises(spe.SpeError):
        spe.rise_time(time, wave, 0.56, 0.14, 0.0)
    with pytest.raises(spe.SpeError):
        spe.rise_time(time, np.minimum(wave, 0.3), 0.14, 0.56, 0.0)
    with pytest.raises(spe.SpeError):
        spe.rise_time(time, np.where(time > 50e-12, np.nan, wave), 0.14, 0.56, 0.0)
    with pytest.raises(spe.SpeError):
        spe.rise_time(time, wave[:-1], 0.14, 0.56, 0.0)


def test_path_shifts_known_answer():
    edges = {"nominal0": 1.0e-9, "spe01": 1.0e-9 + 0.3e-12, "spe03": 1.0e-9 - 0.7e-12}
    shifts = spe.path_shifts(edges, "nominal0", 50e-12)
    assert shifts["nominal0"] == 0.0
    assert shifts["spe01"] == pytest.approx(0.3e-12, abs=1e-18)
    assert shifts["spe03"] == pytest.approx(-0.7e-12, abs=1e-18)


def test_path_shifts_garbled_fails():
    # An edge from another ring period, a missing edge, no mismatch-free copy
    with pytest.raises(spe.SpeError):
        spe.path_shifts({"nominal0": 1.0e-9, "spe01": 1.2e-9}, "nominal0", 50e-12)
    with pytest.raises(spe.SpeError):
        spe.path_shifts({"nominal0": 1.0e-9, "spe01": float("nan")}, "nominal0", 50e-12)
    with pytest.raises(spe.SpeError):
        spe.path_shifts({"spe01": 1.0e-9}, "nominal0", 50e-12)


def test_lock_shift_signs():
    # A slower divider path makes the ring edge come earlier, a slower reference path later
    total, parts = spe.lock_shift(-0.4e-12, 0.0, 1.0e-12)
    assert total == pytest.approx(-1.4e-12, rel=1e-6, abs=0)
    assert parts["divider"] == pytest.approx(-1.0e-12, rel=1e-6, abs=0)
    total, parts = spe.lock_shift(-0.4e-12, 0.5e-12, 0.0)
    assert total == pytest.approx(0.1e-12, rel=1e-6, abs=0)
    assert parts["reference"] == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    total, parts = spe.lock_shift(0.2e-12, -0.3e-12, -0.6e-12)
    assert total == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert sum(parts.values()) == pytest.approx(total, rel=1e-6, abs=0)
    assert parts["flip"] == pytest.approx(0.2e-12, rel=1e-6, abs=0)


def test_lock_shift_garbled_fails():
    for values in ((float("nan"), 0.0, 0.0), (0.0, float("inf"), 0.0), (0.0, 0.0, None), ("1e-12", 0.0, 0.0)):
        with pytest.raises(spe.SpeError):
            spe.lock_shift(*values)


def test_lock_point_gap_both_signs():
    assert spe.lock_point_gap(-0.4e-12, 0.1e-12, 1e-12) == (pytest.approx(-0.5e-12, rel=1e-6, abs=0), False)
    assert spe.lock_point_gap(0.6e-12, -0.6e-12, 1e-12) == (pytest.approx(1.2e-12, rel=1e-6, abs=0), True)
    assert spe.lock_point_gap(-0.6e-12, 0.6e-12, 1e-12) == (pytest.approx(-1.2e-12, rel=1e-6, abs=0), True)
    with pytest.raises(spe.SpeError):
        spe.lock_point_gap(float("nan"), 0.0, 1e-12)
    with pytest.raises(spe.SpeError):
        spe.lock_point_gap(0.0, 0.0, 0.0)


# Divider copies started near their terminal count

def test_count_conditions_start_at_the_count():
    conditions = dict(item.split("=") for item in spe_bench.count_conditions("spe01", 0.7))
    count = sum(1 << bit for bit in range(4) if float(conditions[f"v(x2_spe01.s{bit})"]) > 0.35)
    assert count == spe_bench.START_COUNT
    for bit in range(4):
        # Each slave's complement and the master's output are the count bit inverted
        high = float(conditions[f"v(x2_spe01.s{bit})"])
        assert float(conditions[f"v(x2_spe01.z{bit})"]) == pytest.approx(0.7 - high)
        assert float(conditions[f"v(x2_spe01.my{bit})"]) == pytest.approx(0.7 - high)
    # The terminal-count flop starts clear, so div_clk starts low
    assert float(conditions["v(x2_spe01.zd)"]) == pytest.approx(0.7)
    assert "v(x2_spe01.sd)" not in conditions
