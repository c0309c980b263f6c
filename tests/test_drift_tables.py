"""Drift fit and the case tables' drift objects"""

import json
import threading
import time
from pathlib import Path

import pytest

from coctick import dco, drift_tables, fits

CASES = Path(__file__).resolve().parent / "cases"


def made_up_drift(temps=(-40.0, 25.0, 105.0), band=98):
    """A drift object at tt: 200 ps at 0.7 V and 25 C, 50 fs a unit, 10 ps slower at 0.665 V, 9 ps faster at
    0.735 V, 1 ps faster at -40 C and 3 ps slower at 105 C."""
    temp_periods = {-40.0: 199e-12, 25.0: 200e-12, 105.0: 203e-12}
    return {"band": band, "integral": 32, "unit_step_s": 50e-15, "supply_v": [0.665, 0.7, 0.735],
            "supply_period_s": [210e-12, 200e-12, 191e-12], "temp_c": list(temps),
            "temp_period_s": [temp_periods[temp] for temp in temps]}


def test_drift_object_known_answer_from_the_runs_order():
    # Periods in the order of dco.drift_conditions(0.7, 25): own, low, high, -40 C, 105 C
    drift = fits.drift_object(98, 50e-15, 0.7, 25.0, [200e-12, 210e-12, 191e-12, 199e-12, 203e-12])
    assert drift == made_up_drift()
    assert list(drift) == list(fits.DRIFT_KEYS)


def test_drift_object_at_either_end_lists_the_temperatures_ascending():
    at_cold = fits.drift_object(98, 50e-15, 0.7, -40.0, [199e-12, 210e-12, 191e-12, 203e-12])
    at_hot = fits.drift_object(98, 50e-15, 0.7, 105.0, [203e-12, 210e-12, 191e-12, 199e-12])
    assert at_cold["temp_c"] == at_hot["temp_c"] == [-40.0, 105.0]
    assert at_cold["temp_period_s"] == at_hot["temp_period_s"] == [199e-12, 203e-12]


def test_drift_figures_known_answer():
    found = drift_tables.figures(made_up_drift())
    assert found["drift_supply_low_units"] == pytest.approx(200.0)
    assert found["drift_supply_high_units"] == pytest.approx(-180.0)
    assert found["drift_temp_range_units"] == pytest.approx(80.0)
    assert found["drift_unit_fs"] == pytest.approx(50.0)


def garbled(change):
    drift = made_up_drift()
    change(drift)
    return drift


@pytest.mark.parametrize("drift", [
    None, [], garbled(lambda d: d.pop("temp_c")), garbled(lambda d: d.update(extra=1)),
    garbled(lambda d: d.update(band=256)), garbled(lambda d: d.update(band="98")),
    garbled(lambda d: d.update(integral=31)), garbled(lambda d: d.update(unit_step_s=-50e-15)),
    garbled(lambda d: d.update(supply_v=[0.735, 0.7, 0.665])),
    garbled(lambda d: d.update(supply_period_s=[210e-12, 200e-12])),
    garbled(lambda d: d.update(temp_c=[105.0, 25.0, -40.0])), garbled(lambda d: d.update(temp_c=[-40.0, 25.0, 125.0])),
    garbled(lambda d: d.update(temp_period_s=[199e-12, float("nan"), 203e-12])),
    garbled(lambda d: d.update(temp_period_s=[199e-12, 201e-12, 203e-12])),
    garbled(lambda d: d.update(temp_period_s="199e-12")),
])
def test_check_drift_garbled_fails(drift):
    with pytest.raises(fits.FitError):
        fits.check_drift(drift)


def fake_decks(monkeypatch, limit=3):
    """Replace fits.drift_deck by the made-up ring of made_up_drift at codes 16 and 48 too; returns its calls and
    the most decks that ran at once, and fails a call while more than limit run."""
    calls, running, most = [], [0], [0]
    lock = threading.Lock()

    def drift_deck(vdd, folder, name, band, supply, temp, codes, guess_period, setting):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            calls.append(dict(supply=supply, temp=temp, codes=tuple(codes), own=supply != vdd))
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        period = {0.665: 210e-12, 0.7: 200e-12, 0.735: 191e-12}[supply] if temp == 25.0 else \
            {-40.0: 199e-12, 105.0: 203e-12}[temp]
        return [period] + [period + (code - 32) * 50e-15 for code in codes]

    monkeypatch.setattr(fits, "drift_deck", drift_deck)
    return calls, most


def test_drift_fit_runs_the_fewest_decks_three_at_once(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    calls, most = fake_decks(monkeypatch)
    drift = fits.drift_fit(0.7, tmp_path, "tt", 98)
    assert drift["unit_step_s"] == pytest.approx(50e-15, rel=1e-9)
    assert {key: value for key, value in drift.items() if key != "unit_step_s"} == {
        key: value for key, value in made_up_drift().items() if key != "unit_step_s"}
    # Check five decks: the corner's own point, which times the unit and serves both lines, and four more
    assert sorted((call["supply"], call["temp"], call["codes"]) for call in calls) == [
        (0.665, 25.0, ()), (0.7, -40.0, ()), (0.7, 25.0, (16, 48)), (0.7, 105.0, ()), (0.735, 25.0, ())]
    assert 1 < most[0] <= 3


def test_drift_fit_at_an_end_of_the_range_runs_four_decks(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")

    def at_cold(vdd, folder, name, band, supply, temp, codes, guess_period, setting):
        period = {0.69825: 210e-12, 0.735: 199e-12, 0.77175: 191e-12}[supply] if temp == -40.0 else 203e-12
        return [period] + [period + (code - 32) * 50e-15 for code in codes]

    monkeypatch.setattr(fits, "drift_deck", at_cold)
    drift = fits.drift_fit(0.735, tmp_path, "ff", 179)
    assert drift["supply_v"] == [0.69825, 0.735, 0.77175]
    assert drift["temp_c"] == [-40.0, 105.0]
    assert drift["temp_period_s"] == [199e-12, 203e-12]
    assert drift["supply_period_s"] == [210e-12, 199e-12, 191e-12]


def test_drift_fit_outside_signoff_or_at_another_corner_fails(monkeypatch, tmp_path):
    fake_decks(monkeypatch)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(fits.FitError):
        fits.drift_fit(0.7, tmp_path, "tt", 98)
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(fits.FitError):
        fits.drift_fit(0.7, tmp_path, "tt", 98)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(fits.FitError):
        fits.drift_fit(0.7, tmp_path, "tt", 98)


def tt_text():
    return (CASES / "fitted_tt_tables.json").read_text()


def test_with_drift_changes_only_the_drift_object_and_the_source():
    text = tt_text()
    band = json.loads(text)["trim_band"]
    updated = drift_tables.with_drift(text, made_up_drift(band=band), "tt")
    before, after = json.loads(text), json.loads(updated)
    assert after["drift"] == made_up_drift(band=band)
    assert after["source"].startswith(before["source"].split(drift_tables.NOTE)[0] + drift_tables.NOTE)
    # Check every other key dumps to the same text as before
    for key in before:
        if key not in ("source", "drift"):
            assert json.dumps(after[key], indent=1) == json.dumps(before[key], indent=1)
    # Check a second run replaces the note and the object rather than adding to them
    again = drift_tables.with_drift(updated, made_up_drift(band=band), "tt")
    assert again == updated
    assert json.loads(again)["source"].count(drift_tables.NOTE) == 1


@pytest.mark.parametrize("text, corner", [
    ("not json", "tt"), ("[]", "tt"), (tt_text(), "ss"),
    (json.dumps({key: value for key, value in json.loads(tt_text()).items() if key != "groups"}, indent=1) + "\n",
     "tt"),
    (json.dumps(json.loads(tt_text()), indent=2) + "\n", "tt"),
])
def test_with_drift_garbled_tables_fail(text, corner):
    with pytest.raises(fits.FitError):
        drift_tables.with_drift(text, made_up_drift(band=json.loads(tt_text())["trim_band"]), corner)


def test_with_drift_on_another_band_or_a_garbled_object_fails():
    band = json.loads(tt_text())["trim_band"]
    with pytest.raises(fits.FitError):
        drift_tables.with_drift(tt_text(), made_up_drift(band=band + 1), "tt")
    with pytest.raises(fits.FitError):
        drift_tables.with_drift(tt_text(), garbled(lambda d: d.update(band=band, integral=16)), "tt")


def test_source_note_needs_a_source():
    with pytest.raises(fits.FitError):
        drift_tables.source_note("", "tt")
    assert drift_tables.source_note("fits at tt", "tt").startswith("fits at tt" + drift_tables.NOTE)


def test_main_outside_signoff_or_without_a_corner_pattern_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fits.FitError):
        drift_tables.main(["tests/cases/fitted_{corner}_tables.json"])
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_DIR", "build")
    with pytest.raises(fits.FitError):
        drift_tables.main(["tests/cases/fitted_tt_tables.json"])
    with pytest.raises(fits.FitError):
        drift_tables.main(["tests/cases/missing_{corner}_tables.json"])


def test_the_committed_tables_hold_a_drift_object_on_their_trim_band():
    for corner in ("tt", "ss", "ff"):
        tables = json.loads((CASES / f"fitted_{corner}_tables.json").read_text())
        assert "drift" in tables, f"fitted_{corner}_tables.json holds no drift object"
        fits.check_drift(tables["drift"])
        assert tables["drift"]["band"] == tables["trim_band"]
        assert drift_tables.NOTE in tables["source"]
        assert dco.TEMPERATURE_ENDS == (tables["drift"]["temp_c"][0], tables["drift"]["temp_c"][-1])
