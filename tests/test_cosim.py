"""Co-simulation wrapper: its compile options, the product's reset gains and the trace of its state"""

import subprocess

import numpy as np
import pytest

from coctick import cosim, loop, ngspice

CTRL = """
module coctick_ctrl #(
  parameter logic [3:0]  KI_RESET           = 4'd10,
  parameter logic [3:0]  ACQUIRE_GAIN_RESET = 4'd1,
  parameter logic [7:0]  ACQUIRE_DWELL_RESET = 8'd16,
  parameter logic [3:0]  KI_LEAST           = 4'd10
) ();
"""


def compiled_command(monkeypatch, tmp_path, **options):
    """The iverilog command that compile_logic runs."""
    commands = []

    def run(command, capture_output, text):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(cosim.subprocess, "run", run)
    cosim.compile_logic(tmp_path, "logic", 98, 11, 46.96, 2, 10, **options)
    return commands[0]


def test_hold_compile_names_no_new_parameter(monkeypatch, tmp_path):
    # The hold runs' logic compiles as before the acquire gain and the trace were parameters
    command = compiled_command(monkeypatch, tmp_path, run=False, step_edge=1, step_integral=48.2)
    assert not [word for word in command if "ACQUIRE" in word or "TRACE" in word]
    assert "-Pcoctick_cosim.KI=2" in command and "-Pcoctick_cosim.RUN=0" in command


def test_settle_compile_names_gain_dwell_and_trace(monkeypatch, tmp_path):
    command = compiled_command(monkeypatch, tmp_path, acquire_gain=1, acquire_dwell=8, trace=True)
    assert "-Pcoctick_cosim.ACQUIRE_GAIN=1" in command
    assert "-Pcoctick_cosim.ACQUIRE_DWELL=8" in command
    assert "-Pcoctick_cosim.TRACE=1" in command
    with pytest.raises(ValueError):
        compiled_command(monkeypatch, tmp_path, acquire_gain=16)
    with pytest.raises(ValueError):
        compiled_command(monkeypatch, tmp_path, acquire_dwell=0)


def test_product_gains_read_the_reset_values():
    assert cosim.product_gains(CTRL) == {"ki": 10, "acquire_gain": 1, "acquire_dwell": 16}
    # The product's own sources give an acquire before track
    found = cosim.product_gains()
    assert 0 < found["acquire_gain"] < found["ki"] and found["acquire_dwell"] >= 1


def test_product_gains_refuse_a_missing_or_flat_ramp():
    with pytest.raises(ValueError, match="KI_RESET|ki"):
        cosim.product_gains(CTRL.replace("KI_RESET", "KI_START"))
    with pytest.raises(ValueError, match="no acquire"):
        cosim.product_gains(CTRL.replace("4'd1,", "4'd10,"))


def test_read_trace_keeps_each_change_once():
    text = "\n".join(["coctick_cosim: state 0 gain 0 integral 32768 at 0 ps",
                      "coctick_cosim: state 0 gain 0 integral 32768 at 0 ps",
                      "coctick_cosim: start written at 634 ps",
                      "coctick_cosim: state 1 gain 0 integral 58330 at 654 ps",
                      "coctick_cosim: state 6 gain 1 integral 58330 at 5024 ps",
                      "coctick_cosim: state 6 gain 1 integral 58330 at 5024 ps",
                      "coctick_cosim: state 6 gain 2 integral 51162 at 68774 ps"])
    trace = cosim.read_trace(text)
    assert [row[1:3] for row in trace] == [(0, 0), (1, 0), (6, 1), (6, 2)]
    assert trace[2][0] == pytest.approx(5.024e-9, rel=1e-6, abs=0)
    assert trace[3][3] == pytest.approx(51162 / 1024)


BENCH = """`timescale 1ps/1ps
module tb;
  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  wire [31:0] high, mid;
  wire [30:0] low;
  coctick_cosim #({parameters}) dut (.sim_in({{ref_clk, div_clk, rst_n, early}}), .sim_out_high(high),
                                     .sim_out_mid(mid), .sim_out_low(low));
  // Reference rises at 2 ns and every 4 ns; the sampled sign turns every cycle
  always #2000 ref_clk = ~ref_clk;
  always @(negedge ref_clk) early = ~early;
  always @(ref_clk) div_clk <= #1000 ref_clk;
  // Assert the reset with an edge, then release it while the reference is low
  initial begin
    #10 rst_n = 1'b0;
    #490 rst_n = 1'b1;
    #({cycles} * 4000) $finish;
  end
endmodule
"""


def run_wrapper(tmp_path, parameters, cycles):
    """The wrapper's trace in Icarus, with the reference edges it ran on."""
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH.format(parameters=parameters, cycles=cycles))
    compiled = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(compiled), *map(str, cosim.sources()), str(bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    # The analog reference crossings lead the logic's clock, as through the input bridge of a co-simulated run
    return cosim.read_trace(done.stdout), 2e-9 + 4e-9 * np.arange(cycles + 1) - 1e-12


def test_wrapper_runs_the_product_acquire_into_track(tmp_path):
    gains = cosim.product_gains()
    trace, ref = run_wrapper(tmp_path, f".KI({gains['ki']}), .ACQUIRE_GAIN({gains['acquire_gain']}), .TRACE(1), "
                                       f".NDIV(10), .RUN(1)", 170)
    found = loop.sequence(trace, ref, gains["ki"], gains["acquire_gain"])
    # ACQUIRE starts on the release edge and, with a turn in every dwell, hands over to TRACK after each gain's dwell
    dwells = gains["ki"] - gains["acquire_gain"]
    assert found["acquire_edge"] == 1
    assert found["track_edge"] == 1 + dwells * gains["acquire_dwell"]
    assert found["gain_edges"] == [1 + step * gains["acquire_dwell"] for step in range(dwells + 1)]


def test_wrapper_default_goes_straight_to_track(tmp_path):
    # The hold runs' wrapper takes the acquire gain from KI, so the bypass start goes from LOAD straight to TRACK
    trace, ref = run_wrapper(tmp_path, ".KI(2), .TRACE(1), .NDIV(10), .RUN(1)", 20)
    assert [row[1:3] for row in trace if row[1] != 0] == [(1, 0), (cosim.STATE_TRACK, 2)]
    with pytest.raises(ngspice.SimulationError, match="never went from LOAD into ACQUIRE"):
        loop.sequence(trace, ref, 2, 1)
