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
