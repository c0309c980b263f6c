// Divider edge counter
`timescale 1ps/1ps
module coctick_div_counter #(
  parameter int WIDTH = 8
) (
  input  logic             div_clk,
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count
);

  logic             div_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // Release the counter on div_clk
  // The divider holds div_clk still while div_rst is high, so the first
  // edges after a cold reset go to this synchroniser and are not counted.
  coctick_reset_sync div_reset (
    .clk        (div_clk),
    .rst_n      (rst_n),
    .rst_sync_n (div_rst_n)
  );

  // Count divider edges
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Bring the Gray code into ref_clk
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Convert back to binary
  always_comb begin
    logic parity;
    parity = 1'b0;
    for (int i = WIDTH - 1; i >= 0; i--) begin
      parity   = parity ^ gray_sync[i];
      count[i] = parity;
    end
  end

endmodule
