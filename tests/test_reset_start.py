"""Reset-value cold start tables and figures"""

import pytest

from coctick import dco, reset_start
from coctick.plant import CornerTable

# Known group terms: period = t0 + cap_step*c + cap_curve*c**2 + unit*i
TERMS = {0: (100e-12, 1.2e-12, 4e-15, 35e-15), 1: (150e-12, 1.5e-12, 6e-15, 45e-15),
         2: (220e-12, 2.0e-12, 0.0, 60e-15), 3: (330e-12, 3.0e-12, 0.0, 80e-15)}


def known_period(band, integral):
    t0, step, curve, unit = TERMS[band // dco.CAPS]
    cap = band % dco.CAPS
    return t0 + step * cap + curve * cap ** 2 + unit * integral


def scan_and_table():
    """A scan and a band table, as (frequency, power), from the known terms."""
    scan = {("fmax",): (1 / known_period(0, 8), 0.0), ("lsb", 0): (1 / known_period(0, 32), 0.0),
            ("lsb", 1): (1 / known_period(1, 32), 0.0), ("fmin",): (1 / known_period(255, 56), 0.0)}
    for group in range(dco.GROUPS):
        for cap in (0, 63):
            for integral in (0, 64):
                scan[("group", group, cap, integral)] = (1 / known_period(group * 64 + cap, integral), 0.0)
    measured = {}
    for band in list(range(20, 40)) + list(range(64, 70)):
        for integral in (0, 64):
            measured[("band", band, integral)] = (1 / known_period(band, integral), 0.0)
    measured[("idle", 0)] = (1 / known_period(30, 32), 0.0)
    return scan, measured


def start_parts():
    entry = {"width_s": [0.0, 1e-12, 2e-12], "up_correction_s": [0.1e-12, 0.3e-12, 0.5e-12],
             "dn_correction_s": [-0.1e-12, 0.2e-12, 0.4e-12], "pair_advance_s": 0.1e-12}
    idle = known_period(30, 32)
    return {"band": 30, "held": {"idle": 1 / idle, "dn": 1 / (idle + 31e-12), "up": 1 / (idle - 15.5e-12)},
            "ptrim": 11, "div_delay_s": 20e-12, "lock_delay_s": 30e-12, "pfd_overlap_s": 12e-12,
            "pulses": {n: entry for n in reset_start.N_VALUES}}


def test_group_fit_recovers_known_terms():
    points = [(cap, integral, known_period(cap, integral)) for cap in (0, 20, 40, 63) for integral in (0, 64)]
    fit = reset_start.group_fit(points)
    assert fit["unit_step_s"] == pytest.approx(35e-15, rel=1e-6)
    assert fit["cap_curve_s"] == pytest.approx(4e-15, rel=1e-6)
    assert fit["t0_s"] == pytest.approx(100e-12, rel=1e-9)


def test_group_fit_two_codes_takes_no_curve():
    points = [(cap, integral, known_period(128 + cap, integral)) for cap in (0, 63) for integral in (0, 64)]
    fit = reset_start.group_fit(points)
    assert fit["cap_curve_s"] == 0.0
    assert fit["cap_step_s"] == pytest.approx(2.0e-12, rel=1e-6)
    assert fit["unit_step_s"] == pytest.approx(60e-15, rel=1e-6)


def test_group_fit_refuses_a_ring_that_speeds_up_with_the_integral():
    points = [(cap, integral, known_period(cap, 64 - integral)) for cap in (0, 20, 63) for integral in (0, 64)]
    with pytest.raises(reset_start.StartError):
        reset_start.group_fit(points)


def test_group_fit_refuses_garbled_points():
    with pytest.raises(reset_start.StartError):
        reset_start.group_fit([(0, 0, 1e-10), (63, 64, -1e-10)])
    with pytest.raises(reset_start.StartError):
        reset_start.group_fit([(0, 0, 1e-10), (0, 64, 1.1e-10)])


def test_bench_tables_give_the_plant_the_known_ring():
    scan, measured = scan_and_table()
    tables = reset_start.bench_tables("tt 0.7 V 25 C", scan, measured, start_parts())
    table = CornerTable(tables)
    for band in (5, 30, 66, 150, 255):
        assert table.period(band, 32) == pytest.approx(known_period(band, 32), rel=1e-6)
    # A held DN step of 31 ps at ptrim 31 gives bit k 2**k ps
    assert tables["dn_step_s"] == pytest.approx([1e-12, 2e-12, 4e-12, 8e-12, 16e-12])
    assert tables["up_step_s"] == pytest.approx([-0.5e-12, -1e-12, -2e-12, -4e-12, -8e-12])
    assert sorted(table.pulse) == list(reset_start.N_VALUES)


def test_bench_tables_refuse_swapped_held_steps():
    scan, measured = scan_and_table()
    start = start_parts()
    start["held"]["dn"], start["held"]["up"] = start["held"]["up"], start["held"]["dn"]
    with pytest.raises(reset_start.StartError):
        reset_start.bench_tables("tt", scan, measured, start)


def test_bench_tables_refuse_an_unknown_scan_point():
    scan, measured = scan_and_table()
    scan[("middle",)] = (5e9, 0.0)
    with pytest.raises(reset_start.StartError):
        reset_start.bench_tables("tt", scan, measured, start_parts())


def result(lock_us, locked=True, band_fail=False, trim_fail=False):
    return {"locked": locked, "lock_us": lock_us, "band_fail": band_fail, "trim_fail": trim_fail}


def test_figures_take_the_latest_lock_in_either_order():
    for order in ((2.1, 2.9, 2.2, 2.3, 2.4), (2.9, 2.1, 2.2, 2.3, 2.4)):
        found = reset_start.figures({n: result(value) for n, value in zip(reset_start.N_VALUES, order)})
        assert found == {"reset_start_misses": 0, "reset_start_lock_us": 2.9}


def test_figures_count_every_kind_of_miss():
    results = {16: result(2.0), 18: result(None, locked=False), 20: result(2.5, band_fail=True),
               22: result(2.6, trim_fail=True), 24: result(2.2)}
    assert reset_start.figures(results) == {"reset_start_misses": 3, "reset_start_lock_us": 2.2}


def test_figures_give_no_lock_time_when_none_locked():
    results = {n: result(None, locked=False) for n in reset_start.N_VALUES}
    assert reset_start.figures(results) == {"reset_start_misses": 5}


def test_figures_refuse_a_missing_start():
    with pytest.raises(reset_start.StartError):
        reset_start.figures({16: result(2.0)})
