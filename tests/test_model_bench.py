"""Track gain bound of the model bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model as bench  # noqa: E402


def test_register_least_gain_reads_the_parameter(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("module top #(\n  parameter logic [3:0]  KI_RESET = 4'd9,\n"
                      "  parameter logic [3:0]  KI_LEAST           = 4'd7,\n  parameter logic [3:0] KI_MOST = 4'd10\n) ();\n")
    assert bench.register_least_gain(source) == 7


def test_register_least_gain_of_the_product():
    assert bench.register_least_gain(bench.REGISTERS) == 10


def test_model_tracks_at_the_logic_reset_gain():
    # The model's rows describe the product as it resets, so its track gain is the KI register's reset value
    from coctick import model

    text = bench.REGISTERS.read_text()
    assert f"KI_RESET           = 4'd{model.KI_TRACK}," in text


@pytest.mark.parametrize("text", ["module top; endmodule\n",
                                  "parameter logic [3:0] KI_LEAST = 4'd7,\nparameter logic [3:0] KI_LEAST = 4'd8,\n",
                                  "parameter logic [3:0] KI_LEAST = 4'hA,\n"])
def test_register_least_gain_missing_or_garbled_fails(tmp_path, text):
    source = tmp_path / "top.sv"
    source.write_text(text)
    with pytest.raises(ValueError):
        bench.register_least_gain(source)


def start(lock_us, locked=True):
    return {"locked": locked, "lock_us": lock_us}


@pytest.mark.parametrize("forced_us, expected", [(2.6, ("forced", 2.6)), (2.1, (22, 2.44))])
def test_worst_start_takes_the_forced_path_in_both_orders(forced_us, expected):
    starts = {16: start(2.26), 20: start(2.12), 22: start(2.44), "forced": start(forced_us)}
    assert bench.worst_start(starts) == expected
    assert bench.worst_start(dict(reversed(list(starts.items())))) == expected


@pytest.mark.parametrize("broken", [start(None), start(2.0, locked=False)])
def test_worst_start_names_a_start_that_did_not_lock(broken):
    assert bench.worst_start({16: start(2.2), "forced": broken}) == ("forced", None)
    assert bench.worst_start({16: broken, "forced": start(3.5)}) == (16, None)


def test_worst_start_garbled_fails():
    from coctick import model

    with pytest.raises(model.ModelError):
        bench.worst_start({16: start(float("nan")), "forced": start(2.0)})
    with pytest.raises(model.ModelError):
        bench.worst_start({})


def test_lock_limit_of_the_specification():
    assert bench.lock_limit_us() == 3.0


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"lock_time\"\nmax = \"3\"\nunit = \"us\"\n",
                                  "[[spec]]\nname = \"lock_time\"\nmax = 3.0\nunit = \"ms\"\n",
                                  "[[spec]]\nname = \"lock_time\"\nmax = 3.0\nunit = \"us\"\n" * 2])
def test_lock_limit_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench.lock_limit_us(path)


def test_forced_start_without_its_band_step_stops_the_bench(monkeypatch, tmp_path):
    from coctick import model

    def no_step(tables_path, folder):
        raise RuntimeError("forced cold start took 0 band steps after trim, one expected")

    monkeypatch.setattr(bench.startup, "forced", no_step)
    with pytest.raises(model.ModelError, match="0 band steps"):
        bench.forced_start(tmp_path)


GAIN_TRIM_TEXT = ("module top #(\n  parameter logic [7:0]  GAIN_TARGET_RESET = 8'd70,\n"
                  "  parameter logic [5:0]  GAIN_DEAD_RESET   = 6'd6,\n"
                  "  parameter logic [3:0]  GAIN_WINDOW_RESET = 4'd12,\n"
                  "  parameter logic [7:0]  GAIN_QUIET_RESET  = 8'd3\n) ();\n")


def test_register_gain_trim_reads_the_parameters(tmp_path):
    from coctick import model

    source = tmp_path / "top.sv"
    source.write_text(GAIN_TRIM_TEXT)
    assert bench.register_gain_trim(source) == model.GainTrim(target=70, dead=6, window=12, quiet=3)


def test_model_trims_at_the_logic_reset_values():
    # The model's rows describe the product as it resets, so its trim settings are the logic's reset values
    from coctick import model

    assert bench.register_gain_trim(bench.REGISTERS) == model.GainTrim()


@pytest.mark.parametrize("change", [("8'd70", "8'h46"), ("GAIN_DEAD_RESET", "GAIN_DEADBAND_RESET"),
                                    ("4'd12,", "4'd12,\n  parameter logic [3:0] GAIN_WINDOW_RESET = 4'd13,")])
def test_register_gain_trim_missing_or_garbled_fails(tmp_path, change):
    source = tmp_path / "top.sv"
    source.write_text(GAIN_TRIM_TEXT.replace(*change))
    with pytest.raises(ValueError):
        bench.register_gain_trim(source)
