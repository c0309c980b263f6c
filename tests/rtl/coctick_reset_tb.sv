// Control logic reset test
`timescale 1ps/1ps
module coctick_reset_tb;

  localparam int REF_HALF = 2000;
  localparam int DIV_HALF = 2100;

  logic        ref_clk;
  logic        div_clk;
  logic        rst_n;
  logic        early;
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

  logic        clocks_on = 1'b0;
  int          unknowns  = 0;
  int          failures  = 0;

  coctick_ctrl dut (.*);

  // Run both clocks only when enabled
  initial begin
    ref_clk = 1'b0;
    forever #(REF_HALF) ref_clk = clocks_on ? ~ref_clk : 1'b0;
  end

  initial begin
    div_clk = 1'b0;
    forever #(DIV_HALF) div_clk = clocks_on ? ~div_clk : 1'b0;
  end

  // Count unknown output bits
  function automatic int count_unknown(input logic [127:0] bits);
    int total = 0;
    for (int i = 0; i < 128; i++) total += (bits[i] !== 1'b0 && bits[i] !== 1'b1);
    return total;
  endfunction

  task automatic check_outputs(input string name);
    logic [127:0] bits;
    int           count;
    bits  = {prdata, pready, pslverr, band, therm, dith, ptrim, pen, fdn,
             div_rst, ref_en, div_en, m, status};
    count = count_unknown(bits);
    unknowns += count;
    $display("%s: unknown output bits %0d", name, count);
    if (count == 0) begin
      if (!(div_rst === 1'b1 && pen === 1'b0 && fdn === 1'b0 && ref_en === 1'b1
            && div_en === 1'b1 && m === 4'd10 && status === 8'h00 && band === 8'h80
            && ptrim === 5'd16 && therm === {32'h0, 32'hFFFF_FFFF} && dith === 1'b0
            && pready === 1'b1 && pslverr === 1'b0 && prdata === 32'h0)) begin
        failures++;
        $display("%s: wrong reset value", name);
      end
    end
  endtask

  // Write one register on ref_clk
  task automatic apb_write(input logic [7:0] addr, input logic [31:0] data);
    @(posedge ref_clk) #100;
    psel    = 1'b1;
    pwrite  = 1'b1;
    paddr   = addr;
    pwdata  = data;
    @(posedge ref_clk) #100;
    penable = 1'b1;
    @(posedge ref_clk) #100;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  initial begin
    // Leave data inputs unknown, as a co-simulation starts them
    early   = 1'bx;
    paddr   = 8'hxx;
    pwdata  = 32'hxxxx_xxxx;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    rst_n   = 1'bx;

    $display("step: assert reset with clocks stopped");
    #100 rst_n = 1'b0;
    #1000;
    check_outputs("reset_without_clocks");

    $display("step: clock in reset and release");
    clocks_on = 1'b1;
    repeat (4) @(posedge ref_clk);
    #100 check_outputs("reset_with_clocks");
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #100 check_outputs("after_release");

    $display("step: track, then reset between edges");
    apb_write(8'h00, 32'h0000_000B);
    early = 1'b0;
    // Turn the sign every cycle, so acquire raises the gain from 1 to 9 in 8 dwells of 16
    repeat (160) begin
      @(posedge ref_clk) #100 early = ~early;
    end
    if (status !== 8'h02) begin
      failures++;
      $display("track not reached: status %02h", status);
    end
    #700 rst_n = 1'b0;
    #10 check_outputs("reset_in_track");
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #100 check_outputs("after_second_release");

    $display("step: band search, then reset between edges");
    apb_write(8'h00, 32'h0000_0001);
    apb_write(8'h00, 32'h0000_0003);
    repeat (30) @(posedge ref_clk);
    if (status[3:0] !== 4'd3) begin
      failures++;
      $display("search not reached: status %02h", status);
    end
    #700 rst_n = 1'b0;
    #10 check_outputs("reset_in_search");
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #100 check_outputs("after_third_release");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_value_failures = %0d", failures);
    if (unknowns != 0 || failures != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
