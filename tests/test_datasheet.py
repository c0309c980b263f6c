"""Tests of the datasheet generator"""

import json

import pytest

from coctick import datasheet

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name = "freq"
figure = "dco.f_ghz"
max = 4.0
unit = "GHz"
at = { temp = [-40, 105] }

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 11
unit = "dB"
at = { temp = [-40, 105] }

[[spec]]
name = "spur_stretch"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
stretch = true
"""

CONFIG = """include = "signoff/coctick.limits.toml"

[library]
cells = ["leaf", "pair"]

[[spec]]
name = "drift"
figure = "loop.drift_ps"
min = -0.3
max = 0.3
unit = "ps"
corners = ["tt"]
"""

# Two points a corner, the worst listed first at some corners and last at others
VALUES = """row,where,value,unit,netlist
freq,tt temp=-40,1.5,GHz,schematic
freq,tt temp=105,2.5,GHz,schematic
freq,ss temp=105,1.2,GHz,schematic
freq,ss temp=-40,3.5,GHz,schematic
freq,ff temp=-40,2.25,GHz,schematic
freq,ff temp=105,1.0,GHz,schematic
gain,tt temp=-40,12.5,dB,schematic
gain,tt temp=105,11.5,dB,schematic
gain,ss temp=105,14.5,dB,schematic
gain,ss temp=-40,10.5,dB,schematic
gain,ff temp=-40,13.5,dB,schematic
gain,ff temp=105,15.5,dB,schematic
spur_stretch,tt,-40.5,dBc,schematic
spur_stretch,ss,-30.5,dBc,schematic
spur_stretch,ff,-45.5,dBc,schematic
drift,tt,-0.125,ps,schematic
"""

REPORT = {
    "verdict": "OPEN",
    "inputs": {},
    "checks": {"spec": {
        "items": [
            {"name": "freq", "status": "pass", "text": "3.5 GHz (at most 4) at ss temp=-40; 6 values from 1 to 3.5"},
            {"name": "gain", "status": "fail", "text": "10.5 dB (at least 11) at ss temp=-40; 6 values from 10.5 to "
                                                      "15.5, 1 outside"},
            {"name": "drift", "status": "pass", "text": "-0.125 ps (at least -0.3, at most 0.3) at tt"},
        ],
        "notes": ["stretch row spur_stretch, missed on the schematic: -30.5 dBc (at most -35) at ss; 3 values "
                  "from -45.5 to -30.5"],
    }},
}

# A leaf instanced twice in a pair, and the pair twice in the top level
NETLIST = """* tiny
.subckt leaf a b weight=1
Nm1 a b vss vss nmos_rvt l=20n nfin={3*weight} $ three fins a weight
C1 a vss {4f*weight*cscale}
Cw_a a vss {0.15f*wscale}
.ends
.subckt pair a b
xa a b leaf
xb a b
+ leaf weight=2
.ends
.subckt coctick a b
xp1 a b pair
xp2 b a pair
Cw_top a vss 1f
.ends
"""

FLOW_LOG = """flow: done
drc_markers = 0
antenna_violations = 2
setup_slack_slow_ns = 0.125
setup_slack_fast_ns = 0.5
hold_slack_slow_ns = 0.0625
hold_slack_fast_ns = -0.0125
power_mw = 0.25
area_um2 = 100
utilisation_pct = 40
"""

SOURCES = {"freq": ("", "transistors"), "gain": ("settling run", "mixed"), "spur_stretch": ("", "transistors"),
           "drift": ("", "transistors")}

PITCH_UM2 = 0.027 * 2 * 0.054


def make_project(root):
    """A project with a configuration, a pending list and a netlist, and a run folder inside it."""
    (root / "signoff").mkdir()
    (root / "signoff" / "coctick.limits.toml").write_text(LIMITS)
    (root / "signoff" / "coctick.toml").write_text(CONFIG)
    (root / "signoff" / "pending").write_text("# Open items\ncoctick:spec:gain   misses at ss by 0.5 dB. "
                                              "Next: a larger unit\n")
    (root / "spice").mkdir()
    (root / "spice" / "coctick.sp").write_text(NETLIST)
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(REPORT))
    (run / "spec" / "values.csv").write_text(VALUES)
    for bench, text in (("loop", "loop: done\npower_mw = 1.5\n"), ("flow", FLOW_LOG)):
        (run / "spec" / bench / "tt").mkdir(parents=True)
        (run / "spec" / bench / "tt" / "command.log").write_text(text)
    return run


def test_known_run_gives_each_corner_its_worst_point(tmp_path):
    run = make_project(tmp_path)
    text = datasheet.generate(run, "test run", "command", root=tmp_path, sources=SOURCES)
    assert "| freq | `dco.f_ghz` | at most 4.0 GHz | 2.50 (105 C) | 3.50 (-40 C) | 2.25 (-40 C) | dco bench | " \
           "transistors | met |" in text
    assert "| gain | `loop.gain_db` | at least 11 dB | 11.5 (105 C) | 10.5 (-40 C) | 13.5 (-40 C) | loop bench, " \
           "settling run | mixed | not met |" in text
    assert "| spur_stretch (stretch) | `loop.spur_dbc` | at most -35 dBc | -40.5 | -30.5 | -45.5 | loop bench | " \
           "transistors | not met |" in text
    assert "| drift (own) | `loop.drift_ps` | -0.3 to 0.3 ps | -0.125 |  |  | loop bench | transistors | met |" in text
    assert "| sum | 1.75 |  | estimate |" in text
    assert "| worst hold slack, fast library (ns) | -0.0125 | `hold_slack_fast_ns` |" in text
    assert "| `coctick:spec:gain` | misses at ss by 0.5 dB. |" in text


def test_worst_point_must_agree_with_the_report(tmp_path):
    run = make_project(tmp_path)
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"][0]["text"] = "1.5 GHz (at most 4) at tt temp=-40"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="worst point at tt"):
        datasheet.generate(run, "test run", "command", root=tmp_path, sources=SOURCES)


def test_device_area_multiplies_every_instance(tmp_path):
    make_project(tmp_path)
    rows = datasheet.area_rows(tmp_path / "spice", ["leaf", "pair"])
    assert [(block, count) for block, count, _ in rows] == [("pair", 2)]
    area = rows[0][2]

    # Two pairs of a 3-fin and a 6-fin device, and of a 4 fF and an 8 fF capacitor, wire loads left out
    assert area["devices"] == 4
    assert area["fins"] == 18
    assert area["device_um2"] == pytest.approx(2 * ((3 + 2) + (6 + 2)) * PITCH_UM2, rel=1e-9)
    assert area["capacitors"] == 4
    assert area["cap_ff"] == pytest.approx(24.0, rel=1e-9)


def test_missing_values_table_fails(tmp_path):
    run = make_project(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values table"):
        datasheet.generate(run, "test run", "command", root=tmp_path, sources=SOURCES)


def test_garbled_figure_line_fails(tmp_path):
    run = make_project(tmp_path)
    (run / "spec" / "flow" / "tt" / "command.log").write_text(FLOW_LOG.replace("0.25", "0.25 mW"))
    with pytest.raises(datasheet.DatasheetError, match="power_mw"):
        datasheet.generate(run, "test run", "command", root=tmp_path, sources=SOURCES)


def test_row_missing_from_source_table_fails(tmp_path):
    run = make_project(tmp_path)
    sources = {name: source for name, source in SOURCES.items() if name != "drift"}
    with pytest.raises(datasheet.DatasheetError, match="drift"):
        datasheet.generate(run, "test run", "command", root=tmp_path, sources=sources)


def test_command_exits_2_on_a_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "no_run"), "--run", "test run"]) == 2
    assert "report.json" in capsys.readouterr().err


def test_only_the_generated_part_is_rewritten(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# Head\n\nhand text\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\ntail\n")
    datasheet.write_part(path, f"{datasheet.BEGIN}\nnew table\n{datasheet.END}\n")
    assert path.read_text() == f"# Head\n\nhand text\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\ntail\n"
    path.write_text("# Head without markers\n")
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.write_part(path, f"{datasheet.BEGIN}\nnew table\n{datasheet.END}\n")
