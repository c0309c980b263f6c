// Track gain and divider ratio register test
`timescale 1ps/1ps
module coctick_regs_tb;

  localparam int REF_HALF = 2000;
  localparam logic [7:0] ADDR_NDIV = 8'h04;
  localparam logic [7:0] ADDR_KI   = 8'h08;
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

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "register test failed");
    $finish;
  end

endmodule
