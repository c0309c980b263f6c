// Register range and read-back test
`timescale 1ps/1ps
module coctick_regs_tb;

  localparam int REF_HALF = 2000;
  localparam logic [7:0] ADDR_NDIV = 8'h04;
  localparam logic [7:0] ADDR_KI   = 8'h08;
  localparam logic [7:0] ADDR_GAIN_TRIM   = 8'h44;
  localparam logic [7:0] ADDR_GAIN_STATUS = 8'h48;
  localparam logic [7:0] ADDR_GAIN_CYCLES = 8'h4C;
  // Gain trim reset: enable, target 69, dead band 5, window 2^13, quiet 8
  localparam logic [31:0] GAIN_TRIM_RESET = 32'h08D0_5451;
  // Gain trim status after reset: idle, started from ptrim 16
  localparam logic [31:0] GAIN_STATUS_RESET = 32'h0000_1000;
  // Least and most track gain whose model peaking meets the limit at every corner and noise level
  localparam int KI_LEAST = 10;
  localparam int KI_MOST  = 10;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        early   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = 32'h0;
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

  int passed = 0;
  int failed = 0;

  // Product parameters
  coctick_ctrl dut (.*);

  always #(REF_HALF) ref_clk = ~ref_clk;

  task automatic check(input string name, input logic ok, input string detail = "");
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // GAIN_TRIM word from its fields
  function automatic logic [31:0] gain_word(input logic enable, input int target, input int dead, input int window,
                                            input int quiet);
    return {8'(quiet), 4'(window), 2'd0, 6'(dead), 8'(target), 3'd0, enable};
  endfunction

  task automatic access(input logic write, input logic [31:0] data, output logic [31:0] read_data,
                        output logic error, input logic [7:0] address = ADDR_KI);
    @(posedge ref_clk);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge ref_clk);
    #1;
    penable = 1'b1;
    #100;
    read_data = prdata;
    error     = pslverr;
    @(posedge ref_clk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  initial begin
    logic [31:0] data;
    logic        error;
    logic [3:0]  held;
    logic [31:0] gain_held;
    logic [31:0] word;
    logic        refuse;

    $display("step: reset");
    rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    access(1'b0, 32'h0, data, error);
    check("reset_ki", data === 32'd10 && error === 1'b0, $sformatf("read %08h error %b", data, error));
    held = 4'd10;

    $display("step: every track gain written");
    for (int gain = 0; gain < 16; gain++) begin
      access(1'b1, 32'(gain), data, error);
      access(1'b0, 32'h0, data, error);
      if (gain >= KI_LEAST && gain <= KI_MOST) begin
        held = 4'(gain);
      end
      check($sformatf("ki_%0d", gain), data === {28'd0, held} && error === 1'b0,
            $sformatf("read %08h, expected %08h", data, {28'd0, held}));
    end

    $display("step: refused writes answer with pslverr");
    for (int gain = 0; gain < 16; gain++) begin
      access(1'b1, 32'(gain), data, error);
      check($sformatf("ki_%0d_answer", gain), error === ((gain < KI_LEAST) || (gain > KI_MOST)),
            $sformatf("pslverr %b", error));
    end

    $display("step: every divider ratio written");
    held = 4'd10;
    for (int ratio = 0; ratio < 16; ratio++) begin
      access(1'b1, 32'(ratio), data, error, ADDR_NDIV);
      check($sformatf("ndiv_%0d_answer", ratio), error === (ratio < 8 || ratio > 12), $sformatf("pslverr %b", error));
      access(1'b0, 32'h0, data, error, ADDR_NDIV);
      if (ratio >= 8 && ratio <= 12) held = 4'(ratio);
      check($sformatf("ndiv_%0d", ratio), data === {28'd0, held} && error === 1'b0,
            $sformatf("read %08h, expected %08h", data, {28'd0, held}));
      check($sformatf("ndiv_%0d_m_waits_for_start", ratio), m === 4'd10, $sformatf("m %0d", m));
    end

    $display("step: gain trim reset values");
    access(1'b0, 32'h0, data, error, ADDR_GAIN_TRIM);
    check("reset_gain_trim", data === GAIN_TRIM_RESET && error === 1'b0, $sformatf("read %08h error %b", data, error));
    access(1'b0, 32'h0, data, error, ADDR_GAIN_STATUS);
    check("reset_gain_status", data === GAIN_STATUS_RESET && error === 1'b0,
          $sformatf("read %08h error %b", data, error));
    access(1'b0, 32'h0, data, error, ADDR_GAIN_CYCLES);
    check("reset_gain_cycles", data === 32'h0 && error === 1'b0, $sformatf("read %08h error %b", data, error));

    $display("step: every gain trim window written");
    gain_held = GAIN_TRIM_RESET;
    for (int window = 0; window < 16; window++) begin
      word = gain_word(1'b1, 69, 5, window, 8);
      access(1'b1, word, data, error, ADDR_GAIN_TRIM);
      refuse = (window < 10);
      check($sformatf("gain_window_%0d_answer", window), error === refuse, $sformatf("pslverr %b", error));
      if (!refuse) gain_held = word;
      access(1'b0, 32'h0, data, error, ADDR_GAIN_TRIM);
      check($sformatf("gain_window_%0d", window), data === gain_held && error === 1'b0,
            $sformatf("read %08h, expected %08h", data, gain_held));
    end

    $display("step: gain trim dead band against the target");
    for (int target = 0; target < 256; target += 17) begin
      for (int dead = 0; dead < 64; dead += 9) begin
        word = gain_word(target[0], target, dead, 10 + (dead % 6), 255 - target);
        access(1'b1, word, data, error, ADDR_GAIN_TRIM);
        refuse = (target < dead) || (target + dead > 255);
        check($sformatf("gain_band_%0d_%0d_answer", target, dead), error === refuse, $sformatf("pslverr %b", error));
        if (!refuse) gain_held = word;
        access(1'b0, 32'h0, data, error, ADDR_GAIN_TRIM);
        check($sformatf("gain_band_%0d_%0d", target, dead), data === gain_held,
              $sformatf("read %08h, expected %08h", data, gain_held));
      end
    end

    $display("step: gain trim edges of the dead band");
    // Target equal to the dead band and a band reaching 255 are accepted, one code past either is not
    for (int edge_case = 0; edge_case < 4; edge_case++) begin
      int target;
      int dead;
      dead   = 63;
      target = (edge_case < 2) ? 63 - edge_case : 192 + edge_case - 2;
      word = gain_word(1'b1, target, dead, 12, 3);
      access(1'b1, word, data, error, ADDR_GAIN_TRIM);
      refuse = (target < dead) || (target + dead > 255);
      check($sformatf("gain_edge_%0d_%0d_answer", target, dead), error === refuse, $sformatf("pslverr %b", error));
      if (!refuse) gain_held = word;
      access(1'b0, 32'h0, data, error, ADDR_GAIN_TRIM);
      check($sformatf("gain_edge_%0d_%0d", target, dead), data === gain_held,
            $sformatf("read %08h, expected %08h", data, gain_held));
    end

    $display("step: gain trim unused bits read zero");
    access(1'b1, gain_word(1'b0, 100, 20, 15, 255) | 32'h000C_000E, data, error, ADDR_GAIN_TRIM);
    check("gain_unused_answer", error === 1'b0, $sformatf("pslverr %b", error));
    access(1'b0, 32'h0, data, error, ADDR_GAIN_TRIM);
    check("gain_unused", data === gain_word(1'b0, 100, 20, 15, 255), $sformatf("read %08h", data));

    $display("step: gain trim status and cycles are read-only");
    access(1'b1, 32'hFFFF_FFFF, data, error, ADDR_GAIN_STATUS);
    access(1'b1, 32'hFFFF_FFFF, data, error, ADDR_GAIN_CYCLES);
    access(1'b0, 32'h0, data, error, ADDR_GAIN_STATUS);
    check("gain_status_read_only", data === GAIN_STATUS_RESET, $sformatf("read %08h", data));
    access(1'b0, 32'h0, data, error, ADDR_GAIN_CYCLES);
    check("gain_cycles_read_only", data === 32'h0, $sformatf("read %08h", data));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "register test failed");
    $finish;
  end

endmodule
