"""Cold-start runner"""

import json
from pathlib import Path

import pytest

from coctick import coldstart

CASES = Path(__file__).resolve().parent / "cases"
FITTED_TT = CASES / "fitted_tt_tables.json"
PHASE_CYCLES = {"start": 4, "search": 254, "check": 68, "trim": 142, "acquire": 200, "lock_flag": 257}


def fake_simulator(monkeypatch, band_steps=0):
    """Replace Icarus with a stub that answers every run of the config and keeps the config it was given."""
    seen = {}

    def simulate(build_dir, test_dir, module, cases=None, environment=None, echo="case "):
        config = json.loads(Path(environment["COCTICK_COLDSTART"]).read_text())
        seen["config"] = config
        results = {run["key"]: {"locked": True, "lock_us": 2.0, "band": 98, "ptrim": 11, "integral": 30.0,
                                "cycles": PHASE_CYCLES, "band_steps": band_steps, "band_step_list": [],
                                "force": {"scale": 0.995} if "force_beyond" in run else None}
                   for run in config["runs"]}
        Path(config["output"]).write_text(json.dumps(results))
        return ["cold_start"], []

    monkeypatch.setattr(coldstart, "build", lambda build_dir: None)
    monkeypatch.setattr(coldstart, "simulate", simulate)
    return seen


def test_every_start_writes_the_fitted_entries_of_its_tables(monkeypatch, tmp_path):
    seen = fake_simulator(monkeypatch)
    cases = [{"name": "slip", "n": 20, "registers": {"GROUP_ENTRY": 0x010101, "KI": 9}}, coldstart.forced_case()]
    results = coldstart.run(FITTED_TT, [16, 24], tmp_path, cases=cases)
    assert sorted(results, key=str) == [16, 24, "forced", "slip"]
    runs = {run["key"]: run for run in seen["config"]["runs"]}
    fitted = {"GROUP_ENTRY": 0x080A0B, "GROUP_ENTRY_FAST": 0x353131, "GROUP_WORTH": 0x2F2034,
              "GROUP_WORTH_FAST": 0x172F1C, "BAND_LSB": 35, "MATCH_SLOW_0": 0x070909, "MATCH_SLOW_1": 0x060809,
              "MATCH_SLOW_2": 0x050808, "MATCH_FAST_0": 0x360032, "MATCH_FAST_1": 0x373433,
              "MATCH_FAST_2": 0x393535}
    assert runs["16"]["registers"] == fitted and runs["24"]["registers"] == fitted
    assert runs["forced"]["registers"] == fitted and runs["forced"]["force_beyond"] == 4.0
    assert "force_beyond" not in runs["16"]

    # A case's own registers follow the fitted ones
    assert runs["slip"]["registers"] == {**fitted, "GROUP_ENTRY": 0x010101, "KI": 9}


def test_entries_follow_the_tables_of_the_run(monkeypatch, tmp_path):
    seen = fake_simulator(monkeypatch)
    data = json.loads(FITTED_TT.read_text())
    # Double every unit, which halves the band LSB from 34.9 units
    for group in data["groups"]:
        group["unit_step_s"] *= 2.0
    path = tmp_path / "half.json"
    path.write_text(json.dumps(data))
    coldstart.run(path, [20], tmp_path / "run")
    assert seen["config"]["runs"][0]["registers"]["BAND_LSB"] == 17
    assert seen["config"]["tables"] == str(path.resolve())


def test_garbled_or_missing_tables_stop_the_run(monkeypatch, tmp_path):
    fake_simulator(monkeypatch)
    data = json.loads(FITTED_TT.read_text())
    data["groups"][1]["cap_step_s"] = 0.1 * data["groups"][1]["cap_step_s"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(RuntimeError):
        coldstart.run(path, [20], tmp_path / "run")
    with pytest.raises(RuntimeError):
        coldstart.run(tmp_path / "none.json", [20], tmp_path / "run")


def test_describe_registers_names_each_field():
    text = coldstart.describe_registers({"GROUP_ENTRY": 0x070A0A, "GROUP_ENTRY_FAST": 0x353231, "BAND_LSB": 35})
    assert text == "GROUP_ENTRY 10 10 7, GROUP_ENTRY_FAST 49 50 53, BAND_LSB 35"


def test_forced_start_with_one_band_step_passes(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, band_steps=1)
    result = coldstart.forced(FITTED_TT, tmp_path)
    assert result["band_steps"] == 1 and result["force"] == {"scale": 0.995}


@pytest.mark.parametrize("steps", [0, 2, None])
def test_forced_start_without_exactly_one_band_step_fails(monkeypatch, tmp_path, steps):
    fake_simulator(monkeypatch, band_steps=steps)
    with pytest.raises(RuntimeError):
        coldstart.forced(FITTED_TT, tmp_path)


def test_forced_start_that_never_stepped_the_ring_fails():
    result = {"band_steps": 1, "band_step_list": [], "force": None}
    with pytest.raises(RuntimeError):
        coldstart.check_forced(result)
    with pytest.raises(RuntimeError):
        coldstart.check_forced({"band_steps": 1})


def test_forced_band_step_moves_the_integral_by_its_worth(tmp_path):
    # Run the logic in Icarus on the fitted tt tables: band 98 locks 4 units past the bank once trim ends, so
    # acquire rails at 62 and steps to band 99 inside drive group 1, moving the integral by BAND_LSB (35) to 27
    untrimmed = dict(coldstart.forced_case(), name="untrimmed", registers={"PTRIM_PRESET": 0x8000000B})
    results = coldstart.run(FITTED_TT, [], tmp_path, cases=[coldstart.forced_case(), untrimmed])
    forced = coldstart.check_forced(results["forced"])
    step = forced["band_step_list"][0]
    assert (step["from"], step["to"], step["state"]) == (98, 99, "ACQUIRE")
    assert (step["units_before"], step["units_after"]) == (62, 62 - 35)
    assert forced["force"]["state"] == "LOAD" and forced["force"]["lock_code"] == 68.0
    assert forced["locked"] and forced["lock_us"] < 3.0

    # A start that skips trim never steps the ring, which must not pass
    assert results["untrimmed"]["force"] is None
    with pytest.raises(RuntimeError):
        coldstart.check_forced(results["untrimmed"])
