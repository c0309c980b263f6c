// Coctick control logic
`timescale 1ps/1ps
module coctick_ctrl #(
  // Reset values of the divider, gain and preset registers
  parameter logic [3:0]  NDIV_RESET         = 4'd10,
  parameter logic [3:0]  KI_RESET           = 4'd4,
  parameter logic [7:0]  BAND_PRESET_RESET  = 8'h80,
  parameter logic [4:0]  PTRIM_PRESET_RESET = 5'd16,
  parameter logic [16:0] INTEG_PRESET_RESET = 17'h08000
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [7:0]  band,
  output logic [63:0] therm,
  output logic        dith,
  output logic [4:0]  ptrim,
  output logic        pen,
  output logic        fdn,
  output logic        div_rst,
  output logic        ref_en,
  output logic        div_en,
  output logic [3:0]  m,
  output logic [7:0]  status
);

  logic        ref_rst_n;
  logic        run;
  logic        start;
  logic        auto_relock;
  logic        cal_bypass;
  logic [3:0]  ki;
  logic [7:0]  trim_wd;
  logic [7:0]  trim_wr;
  logic [7:0]  band_preset;
  logic [4:0]  ptrim_preset;
  logic [16:0] integ_preset;
  logic [16:0] integ;
  logic [3:0]  state;
  logic        load_integ;
  logic        track;
  logic [7:0]  div_count;
  logic        lock;
  logic        lol;
  logic        band_fail;
  logic        trim_fail;

  // Synchronise the reset release to ref_clk
  coctick_reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  // Registers
  coctick_regs #(
    .NDIV_RESET         (NDIV_RESET),
    .KI_RESET           (KI_RESET),
    .BAND_PRESET_RESET  (BAND_PRESET_RESET),
    .PTRIM_PRESET_RESET (PTRIM_PRESET_RESET),
    .INTEG_PRESET_RESET (INTEG_PRESET_RESET)
  ) regs (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .status       (status),
    .band         (band),
    .ptrim        (ptrim),
    .integ        (integ),
    .div_count    (div_count),
    .run          (run),
    .start        (start),
    .auto_relock  (auto_relock),
    .cal_bypass   (cal_bypass),
    .ndiv         (m),
    .ki           (ki),
    .trim_wd      (trim_wd),
    .trim_wr      (trim_wr),
    .band_preset  (band_preset),
    .ptrim_preset (ptrim_preset),
    .integ_preset (integ_preset)
  );

  // Sequencer
  coctick_sequencer sequencer (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .start        (start),
    .cal_bypass   (cal_bypass),
    .band_preset  (band_preset),
    .ptrim_preset (ptrim_preset),
    .state        (state),
    .load_integ   (load_integ),
    .track        (track),
    .band         (band),
    .ptrim        (ptrim),
    .div_rst      (div_rst),
    .pen          (pen)
  );

  // Integral path
  coctick_integral integral (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .early      (early),
    .run        (track & run),
    .load       (load_integ),
    .load_value (integ_preset),
    .ki         (ki),
    .integ      (integ),
    .therm      (therm),
    .dith       (dith)
  );

  // Divider edge counter
  coctick_div_counter #(
    .WIDTH (8)
  ) div_counter (
    .div_clk   (div_clk),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (ref_rst_n),
    .count     (div_count)
  );

  // Hold the compare gates open until calibration uses them
  assign fdn    = 1'b0;
  assign ref_en = 1'b1;
  assign div_en = 1'b1;

  // Flags not built yet
  assign lock      = 1'b0;
  assign lol       = 1'b0;
  assign band_fail = 1'b0;
  assign trim_fail = 1'b0;

  assign status = {trim_fail, band_fail, lol, lock, state};

endmodule
