"""Divider-case point of the DCO bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dco as bench  # noqa: E402
from coctick import dco  # noqa: E402


def made_up_table():
    # Two bands 2 ps apart, 0.05 ps a unit
    measured = {}
    for code in (100, 101):
        period = 150e-12 + (code - 100) * 2e-12
        measured[("band", code, 0)] = (1 / period, 0.0)
        measured[("band", code, dco.UNITS)] = (1 / (period + dco.UNITS * 0.05e-12), 0.0)
    return measured


def test_table_point_picks_code_nearest_middle():
    # Band 100 reaches 151.6 ps at code 32, band 101 cannot
    assert bench.table_point_for(made_up_table(), [100, 101], 1 / 151.6e-12) == (100, 32)
    assert bench.table_point_for(made_up_table(), [101, 100], 1 / 153.6e-12) == (101, 32)


def test_table_point_out_of_reach_fails():
    with pytest.raises(dco.DcoError):
        bench.table_point_for(made_up_table(), [100, 101], 1e9)
