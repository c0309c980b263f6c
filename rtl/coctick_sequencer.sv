// Loop sequencer
`timescale 1ps/1ps
module coctick_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cal_bypass,
  input  logic [7:0] band_preset,
  input  logic [4:0] ptrim_preset,
  output logic [3:0] state,
  output logic       load_integ,
  output logic       track,
  output logic [7:0] band,
  output logic [4:0] ptrim,
  output logic       div_rst,
  output logic       pen
);

  // State codes as read in STATUS
  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] LOAD      = 4'd1;
  localparam logic [3:0] TRACK     = 4'd2;
  localparam logic [3:0] CAL_WAIT  = 4'd3;

  // Load the integral with the band and trim presets
  assign load_integ = start & cal_bypass;
  assign track      = (state == TRACK);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      band    <= 8'h80;
      ptrim   <= 5'd16;
      div_rst <= 1'b1;
      pen     <= 1'b0;
    end else if (start) begin
      // Restart from a cleared divider and PFD
      div_rst <= 1'b1;
      pen     <= 1'b0;
      if (cal_bypass) begin
        state <= LOAD;
        band  <= band_preset;
        ptrim <= ptrim_preset;
      end else begin
        // Calibration is not built yet, so wait here with the divider held
        state <= CAL_WAIT;
      end
    end else if (state == LOAD) begin
      // Release the divider one reference cycle after the codes settle
      state   <= TRACK;
      div_rst <= 1'b0;
      pen     <= 1'b1;
    end
  end

endmodule
