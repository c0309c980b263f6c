"""Doubled-wire margin table"""

import pytest

from coctick import wire2x
from coctick.wire2x import Outcome, Point, Row

TEMPS = {"tt": 25.0, "ss": 105.0, "ff": -40.0}
OVERLAP = Row("band_overlap", "dco", "overlap_min_pct", 20, None, "%", ("tt", "ss", "ff"), (-40.0, 105.0))
UNIT = Row("int_unit", "dco", "int_unit_max_pct", None, 0.05, "%", ("tt", "ss", "ff"), (-40.0, 105.0))
BANDWIDTH = Row("bandwidth", "model", "bw_mhz", 6, 14, "MHz", ("tt", "ss", "ff"))


# Parsing

def test_parse_figures_reads_name_number_lines_only():
    text = ("dco: fmax 6.687 GHz, fmin 1.164 GHz\nngspice: scan1: 26 s, 26 s of CPU\n"
            "fmax_ghz = 6.68653\noverlap_min_pct = 18.9177\nband_5ghz = 26\nsmall = -1.5e-3\n")
    assert wire2x.parse_figures(text) == {"fmax_ghz": 6.68653, "overlap_min_pct": 18.9177, "band_5ghz": 26.0,
                                          "small": -1.5e-3}


@pytest.mark.parametrize("line", ["overlap_min_pct = 18.9x", "fmax_ghz =", "fmax_ghz = nan", "fmax_ghz = 6.1 GHz",
                                  "div_errors = inf"])
def test_parse_figures_garbled_line_fails(line):
    with pytest.raises(wire2x.Wire2xError):
        wire2x.parse_figures(f"fmin_ghz = 1.16\n{line}\n")


def test_parse_figures_conflicting_repeat_fails():
    with pytest.raises(wire2x.Wire2xError):
        wire2x.parse_figures("fmax_ghz = 6.1\nfmax_ghz = 6.2\n")


def test_read_outcome(tmp_path):
    folder = tmp_path / "spec" / "dco" / "ss_temp_105.0_wscale_2.0"
    folder.mkdir(parents=True)
    log = folder / "command.log"
    log.write_text("dco: scan\nfmax_ghz = 6.5\n")
    assert wire2x.read_outcome(tmp_path, "dco", "").figures == {"fmax_ghz": 6.5}
    log.write_text("dco: scan\ndco: failed: only 1 bands reach into 4-6 GHz\n")
    assert "failed" in wire2x.read_outcome(tmp_path, "dco", "").error
    log.write_text("dco: scan\nfmax_ghz = six\n")
    assert "unparsed" in wire2x.read_outcome(tmp_path, "dco", "").error
    log.write_text("dco: scan only\n")
    assert "no figure" in wire2x.read_outcome(tmp_path, "dco", "").error
    log.unlink()
    assert "0 command logs" in wire2x.read_outcome(tmp_path, "dco", "").error


# Margins

def test_margin_signs():
    # A min row loses margin as the value falls, a max row as it rises
    assert wire2x.margin(18.9, 20, None) == pytest.approx(-1.1)
    assert wire2x.margin(31.5, 20, None) == pytest.approx(11.5)
    assert wire2x.margin(0.0334, None, 0.05) == pytest.approx(0.0166)
    assert wire2x.margin(0.06, None, 0.05) == pytest.approx(-0.01)
    # Two bounds: the nearer one
    assert wire2x.margin(6.85, 6, 14) == pytest.approx(0.85)
    assert wire2x.margin(13.5, 6, 14) == pytest.approx(0.5)
    with pytest.raises(wire2x.Wire2xError):
        wire2x.margin(1.0, None, None)


def test_worst_in_both_orders():
    values = [(18.9, "ss 105 C"), (31.5, "ss -40 C")]
    assert wire2x.worst(values, 20, None) == (18.9, "ss 105 C")
    assert wire2x.worst(values[::-1], 20, None) == (18.9, "ss 105 C")
    units = [(0.0334, "ss 105 C"), (0.0405, "ss -40 C")]
    assert wire2x.worst(units, None, 0.05) == (0.0405, "ss -40 C")
    assert wire2x.worst(units[::-1], None, 0.05) == (0.0405, "ss -40 C")
    # Two bounds: 13.5 lies 0.5 inside the max, 6.85 lies 0.85 inside the min
    bands = [(6.85, "ss"), (13.5, "ff")]
    assert wire2x.worst(bands, 6, 14) == (13.5, "ff")
    assert wire2x.worst(bands[::-1], 6, 14) == (13.5, "ff")
    with pytest.raises(wire2x.Wire2xError):
        wire2x.worst([], 20, None)


def test_row_result_moves_margin():
    points = [Point("dco", "ss", -40.0), Point("dco", "ss", 105.0)]
    drawn = {points[0]: Outcome({"overlap_min_pct": 40.8}), points[1]: Outcome({"overlap_min_pct": 31.5})}
    doubled = {points[0]: Outcome({"overlap_min_pct": 25.0}), points[1]: Outcome({"overlap_min_pct": 18.9})}
    columns, problems = wire2x.row_result(OVERLAP, points, drawn, doubled)
    assert problems == []
    assert columns["drawn"] == pytest.approx((31.5, "ss 105 C", 11.5))
    assert columns["doubled"] == pytest.approx((18.9, "ss 105 C", -1.1))
    lines = wire2x.table_lines([(OVERLAP, columns, problems)])
    assert "| -12.6 |" in lines[-1]
    assert "missed with wires doubled" in lines[-1]


def test_row_result_max_row_moves_margin():
    points = [Point("dco", "ss", 105.0)]
    columns, problems = wire2x.row_result(UNIT, points, {points[0]: Outcome({"int_unit_max_pct": 0.0384})},
                                          {points[0]: Outcome({"int_unit_max_pct": 0.0334})})
    assert problems == []
    lines = wire2x.table_lines([(UNIT, columns, problems)])
    # Margin 0.0116 as drawn, 0.0166 doubled: it grew by 0.005
    assert "| +0.005 |" in lines[-1]
    assert "met with wires doubled" in lines[-1]


def test_row_result_missing_figure_and_failed_bench_are_reported():
    points = [Point("dco", "ss", -40.0), Point("dco", "ss", 105.0)]
    drawn = {points[0]: Outcome({"overlap_min_pct": 40.8}), points[1]: Outcome({"overlap_min_pct": 31.5})}
    doubled = {points[0]: Outcome({"fmax_ghz": 6.5}), points[1]: Outcome(error="bench failed")}
    columns, problems = wire2x.row_result(OVERLAP, points, drawn, doubled)
    assert "doubled" not in columns
    assert any("printed no overlap_min_pct" in problem for problem in problems)
    assert any("failed" in problem for problem in problems)
    line = wire2x.table_lines([(OVERLAP, columns, problems)])[-1]
    assert "missing" in line and "0.0" not in line.split("|")[4]


# Configuration

def test_points_of_rows():
    assert len(wire2x.points_of(OVERLAP, TEMPS)) == 6
    assert wire2x.points_of(OVERLAP, TEMPS, corners={"ss"}) == [Point("dco", "ss", -40.0), Point("dco", "ss", 105.0)]
    assert wire2x.points_of(BANDWIDTH, TEMPS, corners={"ff"}) == [Point("model", "ff", -40.0)]
    assert wire2x.points_of(OVERLAP, TEMPS, corners={"ss"}, temps={105.0}) == [Point("dco", "ss", 105.0)]


def test_read_config_of_the_project():
    benches, rows, temps = wire2x.read_config(wire2x.CONFIG)
    assert temps == TEMPS
    assert "no_corners" in benches["logic"]
    rows = {row.name: row for row in rows}
    assert rows["band_overlap"].temps == (-40.0, 105.0) and rows["band_overlap"].low == 20
    assert rows["band_overlap_wire2x"].corners == ("ss",) and rows["band_overlap_wire2x"].stretch
    assert rows["tr_judged"].bench == "loop"


def test_make_row_without_bound_fails():
    with pytest.raises(wire2x.Wire2xError):
        wire2x.make_row({"name": "x", "figure": "dco.fmax_ghz"}, TEMPS)
    with pytest.raises(wire2x.Wire2xError):
        wire2x.make_row({"name": "x", "figure": "fmax_ghz", "min": 1}, TEMPS)
    with pytest.raises(wire2x.Wire2xError):
        wire2x.make_row({"name": "x", "figure": "dco.fmax_ghz", "min": 1, "corners": ["sf"]}, TEMPS)


def test_drawn_from_report(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "band_overlap,ss temp=105.0,31.5,%,schematic\n"
                    "band_overlap_wire2x,ss temp=105.0 wscale=2.0,18.9,%,schematic\n"
                    "bandwidth,ss,6.85,MHz,schematic\n")
    found = wire2x.drawn_from_report(path, [OVERLAP, BANDWIDTH], TEMPS)
    assert found[Point("dco", "ss", 105.0)].figures == {"overlap_min_pct": 31.5}
    assert found[Point("model", "ss", 105.0)].figures == {"bw_mhz": 6.85}
    assert wire2x.drawn_from_report(tmp_path / "absent.csv", [OVERLAP], TEMPS) == {}
    path.write_text("row,where,value,unit,netlist\nband_overlap,ss temp=105.0,n/a,%,schematic\n")
    with pytest.raises(wire2x.Wire2xError):
        wire2x.drawn_from_report(path, [OVERLAP], TEMPS)


def test_run_point_reads_earlier_end_or_reports_not_run(tmp_path):
    point = wire2x.Point("dco", "tt", 27.0)
    runs = tmp_path / "runs"
    runs.mkdir()
    outcome = wire2x.run_point(point, 2.0, "unused.toml", tmp_path, reuse=True, run=False)
    assert outcome.error.startswith("not run") and not outcome.figures
    log = runs / "dco_tt_27_w2" / "spec" / "dco" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("fmax_ghz = 6.5\n")
    (runs / "dco_tt_27_w2.out").write_text("done\n")
    outcome = wire2x.run_point(point, 2.0, "unused.toml", tmp_path, reuse=True, run=False)
    assert not outcome.error and outcome.figures == {"fmax_ghz": 6.5}
