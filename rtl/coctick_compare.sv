// Edge compare engine
`timescale 1ps/1ps
module coctick_compare (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       early,
  input  logic       launch,
  input  logic       release_run,
  input  logic       stop,
  input  logic       settle,
  input  logic [7:0] width_ref,
  input  logic [7:0] width_div,
  output logic       done,
  output logic       slow,
  output logic       div_rst,
  output logic       ref_en,
  output logic       div_en
);

  // Engine phases
  localparam logic [2:0] HOLD     = 3'd0;
  localparam logic [2:0] RELEASE  = 3'd1;
  localparam logic [2:0] COUNT    = 3'd2;
  localparam logic [2:0] WAIT     = 3'd3;
  localparam logic [2:0] RUN_WAIT = 3'd4;
  localparam logic [2:0] RUN      = 3'd5;
  localparam logic [2:0] FINISHED = 3'd6;

  // Give the divider edge this many reference edges after the compared one
  localparam logic [1:0] WAIT_LIMIT = 2'd3;

  logic [2:0] phase;
  logic       settling;
  logic       compare;
  logic [7:0] ref_width;
  logic [7:0] div_width;
  logic [7:0] ref_edges;
  logic [1:0] wait_count;
  logic       seen_meta;
  logic       seen_sync;
  logic       timeout;
  logic [7:0] div_edges;
  logic       div_seen;

  // Reference side
  assign timeout = (wait_count == WAIT_LIMIT);
  assign done    = (phase == WAIT) & (seen_sync | timeout);

  // Treat a compare that never saw its divider edge as a slow ring
  assign slow = ~seen_sync | early;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= HOLD;
      settling   <= 1'b0;
      div_rst    <= 1'b1;
      ref_en     <= 1'b1;
      compare    <= 1'b0;
      ref_width  <= 8'd1;
      div_width  <= 8'd1;
      ref_edges  <= 8'd0;
      wait_count <= 2'd0;
    end else if (stop) begin
      // Hold the divider and PFD cleared with the gates open
      phase    <= HOLD;
      settling <= 1'b0;
      div_rst  <= 1'b1;
      ref_en  <= 1'b1;
      compare <= 1'b0;
    end else if (release_run) begin
      // Restart the divider for the closed loop
      phase    <= RUN_WAIT;
      settling <= settle;
      div_rst  <= 1'b1;
      ref_en  <= 1'b1;
      compare <= 1'b0;
    end else if (launch) begin
      // Clear divider and PFD and close both gates
      // On a start the divider stays held one cycle more, while m changes.
      phase     <= RELEASE;
      settling  <= settle;
      div_rst   <= 1'b1;
      ref_en    <= 1'b0;
      compare   <= 1'b1;
      ref_width <= (width_ref == 8'd0) ? 8'd1 : width_ref;
      div_width <= (width_div == 8'd0) ? 8'd1 : width_div;
    end else begin
      case (phase)
        RELEASE: begin
          if (settling) settling <= 1'b0;
          else begin
            // Release on this edge, the next reference edge is the first
            phase     <= COUNT;
            div_rst   <= 1'b0;
            ref_en    <= (ref_width == 8'd1);
            ref_edges <= 8'd1;
          end
        end
        COUNT: begin
          // Open the gate for the W-th edge alone
          ref_en    <= (ref_edges + 8'd1 == ref_width);
          ref_edges <= ref_edges + 8'd1;
          if (ref_edges == ref_width) begin
            phase      <= WAIT;
            wait_count <= 2'd0;
          end
        end
        WAIT: begin
          wait_count <= wait_count + 2'd1;
          if (seen_sync | timeout) phase <= FINISHED;
        end
        RUN_WAIT: begin
          if (settling) settling <= 1'b0;
          else begin
            phase   <= RUN;
            div_rst <= 1'b0;
          end
        end
        default: ;
      endcase
    end
  end

  // Bring the divider flag into ref_clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen_meta <= 1'b0;
      seen_sync <= 1'b0;
    end else begin
      seen_meta <= div_seen;
      seen_sync <= seen_meta;
    end
  end

  // Divider side
  // div_rst clears these flops asynchronously. It falls while the divider
  // still holds div_clk, whose first edge comes at least 16 ring periods
  // later, so the release cannot race a div_clk edge.
  always_ff @(posedge div_clk or posedge div_rst) begin
    if (div_rst) begin
      div_edges <= 8'd0;
      div_seen  <= 1'b0;
    end else begin
      if (div_edges != 8'hFF) div_edges <= div_edges + 8'd1;
      if ({1'b0, div_edges} + 9'd1 >= {1'b0, div_width}) div_seen <= 1'b1;
    end
  end

  // Open the divider gate for the W-th edge alone
  // The count and the widths change only while div_clk is high or held,
  // and the PFD latches the gate while div_clk is low, so this decode
  // needs no flop of its own.
  assign div_en = ~compare | (div_edges + 8'd1 == div_width);

endmodule
