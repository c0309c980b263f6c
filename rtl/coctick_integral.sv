// Integral path
`timescale 1ps/1ps
module coctick_integral #(
  parameter logic [16:0] RESET_VALUE = 17'h08000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        run,
  input  logic        load,
  input  logic [16:0] load_value,
  input  logic [3:0]  gain,
  output logic [16:0] integ,
  output logic [63:0] therm,
  output logic        dith
);

  // Code 64.0 needs a seventh integer bit, so the accumulator is 7.10
  localparam logic [16:0] TOP = 17'h10000;

  logic [3:0]  shift;
  logic [16:0] step;
  logic [16:0] integ_next;
  logic [6:0]  units_next;
  logic [9:0]  error;
  logic [10:0] error_sum;

  // Limit the gain shift to the fraction width
  assign shift = (gain > 4'd10) ? 4'd10 : gain;
  assign step  = 17'h00400 >> shift;

  // Step against the sign of early
  // An early reference edge means a slow ring, and each unit that is on
  // slows it, so early lowers the code.
  always_comb begin
    integ_next = integ;
    if (load) begin
      integ_next = (load_value > TOP) ? TOP : load_value;
    end else if (run) begin
      if (early) begin
        integ_next = (integ > step) ? integ - step : 17'h00000;
      end else begin
        integ_next = (TOP - integ > step) ? integ + step : TOP;
      end
    end
  end

  assign units_next = integ_next[16:10];

  // Add the fraction to the modulator error
  // At code 64.0 the fraction is zero, so the carry and dith stay low.
  assign error_sum = {1'b0, error} + {1'b0, integ_next[9:0]};

  // Register code, thermometer and dither together
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= RESET_VALUE;
      for (int i = 0; i < 64; i++) begin
        therm[i] <= (i < RESET_VALUE[16:10]);
      end
      error <= '0;
      dith  <= 1'b0;
    end else begin
      integ <= integ_next;
      for (int i = 0; i < 64; i++) begin
        therm[i] <= (i < units_next);
      end
      error <= error_sum[9:0];
      dith  <= error_sum[10];
    end
  end

endmodule
