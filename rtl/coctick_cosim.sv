// Control logic co-simulation wrapper
`timescale 1ps/1ps
module coctick_cosim #(
  parameter int PRESET_BAND  = 128,
  parameter int PRESET_PTRIM = 16,
  parameter int PRESET_INTEG = 32768,
  parameter int KI           = 4,
  // First acquire gain's reset value. At KI, the bypass start goes straight
  // to track at KI; below KI (the product's reset is 1 against KI's 10), it
  // runs ACQUIRE's gain ramp up to KI first, as the product does.
  parameter int ACQUIRE_GAIN = KI,
  // Cycles each acquire gain is held, the ACQUIRE register's dwell
  parameter int ACQUIRE_DWELL = 16,
  parameter int NDIV         = 10,
  parameter int RUN          = 1,
  parameter int BOOT_HALF    = 20,
  // Reference edge (0 is the first after the boot) that takes a write of
  // STEP_INTEG with the override into INTEG_PRESET; -1 writes nothing
  parameter int STEP_EDGE    = -1,
  parameter int STEP_INTEG   = 32768,
  // 1 prints every change of the sequencer's state or integral gain, with
  // the integral code and the time, for the settling run's checks
  parameter int TRACE        = 0
) (
  // Inputs, MSB first in the ngspice list: ref_clk div_clk rst_n early
  input  logic [3:0]  sim_in,
  // Outputs as one list {band, therm, dith, ptrim, pen, fdn, div_rst,
  // ref_en, div_en, m, status} cut into words, because the Icarus shim
  // carries at most 32 bits a port
  output logic [31:0] sim_out_high,
  output logic [31:0] sim_out_mid,
  output logic [30:0] sim_out_low
);

  localparam logic [7:0] ADDR_CTRL         = 8'h00;
  localparam logic [7:0] ADDR_INTEG_PRESET = 8'h18;

  logic        ref_clk;
  logic        div_clk;
  logic        rst_n;
  logic        early;
  logic        boot_clk;
  logic        ctrl_clk;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [7:0]  band;
  logic [63:0] therm;
  logic        dith;
  logic [4:0]  ptrim;
  logic        pen;
  logic        fdn;
  logic        div_rst;
  logic        ref_en;
  logic        div_en;
  logic [3:0]  m;
  logic [7:0]  status;

  assign {ref_clk, div_clk, rst_n, early} = sim_in;
  assign {sim_out_high, sim_out_mid, sim_out_low} =
    {band, therm, dith, ptrim, pen, fdn, div_rst, ref_en, div_en, m, status};

  // Boot pulses join the reference while it is low.
  // They clock the reset synchroniser, the start write and the start itself
  // in a few tens of picoseconds, so the run spends no reference cycles on
  // set-up: m loads on reference edge 0 and div_rst falls on edge 1.
  assign ctrl_clk = ref_clk | boot_clk;

  // Start from the presets as reset values, so one write starts the loop.
  // An acquire gain no finer than KI takes the bypass start straight to
  // track, so the hold runs start in lock at the track gain; a coarser one
  // runs the product's acquire first.
  coctick_ctrl #(
    .NDIV_RESET         (4'(NDIV)),
    .KI_RESET           (4'(KI)),
    .BAND_PRESET_RESET  (8'(PRESET_BAND)),
    .PTRIM_PRESET_RESET (5'(PRESET_PTRIM)),
    .INTEG_PRESET_RESET (17'(PRESET_INTEG)),
    .ACQUIRE_GAIN_RESET (4'(ACQUIRE_GAIN)),
    .ACQUIRE_DWELL_RESET (8'(ACQUIRE_DWELL))
  ) ctrl (
    .ref_clk (ctrl_clk),
    .*
  );

  // Give one boot pulse
  task automatic boot_pulse();
    #(BOOT_HALF) boot_clk = 1'b1;
    #(BOOT_HALF) boot_clk = 1'b0;
  endtask

  // Boot after each reset release
  initial begin
    boot_clk = 1'b0;
    psel     = 1'b0;
    penable  = 1'b0;
    pwrite   = 1'b0;
    paddr    = 8'h00;
    pwdata   = 32'h0;
    forever begin
      wait (rst_n === 1'b1);
      begin : boot
        wait (ref_clk === 1'b0);

        // Release the reset synchroniser
        repeat (2) boot_pulse();

        // Write start, bypass and run in one access phase
        psel    = 1'b1;
        penable = 1'b1;
        pwrite  = 1'b1;
        paddr   = ADDR_CTRL;
        pwdata  = 32'h0000_000A | 32'(RUN != 0);
        boot_pulse();
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        $display("coctick_cosim: start written at %0t ps", $time);

        // Take the start itself on a boot pulse
        // A start holds div_rst one cycle more while m loads, so the
        // release stays on reference edge 1.
        boot_pulse();

        // Step the integral on reference edge STEP_EDGE
        // Set the access up while the reference is low, so that the
        // reference edge itself takes the write and no extra clock edge
        // reaches the logic.
        if (STEP_EDGE >= 0) begin
          repeat (STEP_EDGE) @(posedge ref_clk);
          @(negedge ref_clk);
          psel    = 1'b1;
          penable = 1'b1;
          pwrite  = 1'b1;
          paddr   = ADDR_INTEG_PRESET;
          pwdata  = 32'h8000_0000 | 32'(STEP_INTEG);
          @(negedge ref_clk);
          psel    = 1'b0;
          penable = 1'b0;
          pwrite  = 1'b0;
          $display("coctick_cosim: integral preset %0d written with its override on reference edge %0d",
                   STEP_INTEG, STEP_EDGE);
        end
      end
      wait (rst_n === 1'b0);
    end
  end

  // Report the sequencer's state and gain as they change
  // $strobe prints the values that the time step settles on, so a state
  // and a gain that change on one edge print together.
  if (TRACE != 0) begin : trace
    always @(ctrl.state or ctrl.gain)
      $strobe("coctick_cosim: state %0d gain %0d integral %0d at %0t ps",
              ctrl.state, ctrl.gain, ctrl.integ, $time);
  end

  // Abandon the boot when reset returns
  always @(negedge rst_n) begin
    disable boot;
    boot_clk = 1'b0;
    psel     = 1'b0;
    penable  = 1'b0;
    pwrite   = 1'b0;
  end

endmodule
