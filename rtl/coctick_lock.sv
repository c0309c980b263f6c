// Lock and loss-of-lock detector
`timescale 1ps/1ps
module coctick_lock (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        clear_lol,
  input  logic        track_entry,
  input  logic        qualified,
  input  logic        tracking,
  input  logic        early,
  input  logic [16:0] integ,
  input  logic [9:0]  div_total,
  output logic        lock,
  output logic        lol,
  output logic        lol_event,
  output logic        slewing,
  output logic [9:0]  window_edges,
  output logic [23:0] lock_cycles
);

  // Window limits
  localparam logic [16:0] MOVE_LIMIT  = 17'd2 << 10;
  localparam logic [9:0]  SIGN_LIMIT  = 10'd32;
  localparam logic [9:0]  EDGES_EXACT = 10'd256;
  localparam logic [16:0] CODE_TOP    = 17'h10000;

  // A net count of 160 or more (208 or more of the 256 signs on one side)
  // means the loop is slewing, not locked. Lock allows 32; in the per-cycle
  // plant, lock at code n + 0, 0.02, 0.05 and 0.5 reached 52, and any 256
  // cycles with twice the budgeted noise reached 116, while a frequency
  // error past the integral's reach gives 256.
  localparam logic [9:0]  SLEW_LIMIT  = 10'd160;

  logic [7:0]  window_count;
  logic        window_end;
  logic        window_valid;
  logic        window_tracking;
  logic [16:0] integ_low;
  logic [16:0] integ_high;
  logic signed [9:0] sign_net;
  logic [9:0]  div_mark;
  logic [9:0]  edges;
  logic signed [10:0] edge_error;
  logic        on_rail;
  logic        counting;
  logic        lock_good;
  logic        count_bad;
  logic [9:0]  sign_size;

  assign window_end = (window_count == 8'hFF);
  assign on_rail    = (integ == 17'd0) | (integ >= CODE_TOP);

  // Judge the window that ends on this edge, this cycle included
  logic [16:0] low_now;
  logic [16:0] high_now;
  logic signed [9:0] net_now;

  always_comb begin
    low_now  = (integ < integ_low) ? integ : integ_low;
    high_now = (integ > integ_high) ? integ : integ_high;
    net_now  = early ? sign_net + 10'sd1 : sign_net - 10'sd1;
  end

  assign sign_size  = net_now[9] ? -net_now : net_now;
  assign edges      = div_total - div_mark;
  assign edge_error = $signed({1'b0, edges}) - $signed({1'b0, EDGES_EXACT});
  assign count_bad  = (edge_error >= 11'sd2) | (edge_error <= -11'sd2);
  assign lock_good  = window_valid & qualified & ~on_rail
                      & (high_now - low_now <= MOVE_LIMIT) & (sign_size <= SIGN_LIMIT);

  // Flag a slewing loop on a window spent tracking in run mode
  assign slewing    = window_end & window_tracking & tracking & (sign_size >= SLEW_LIMIT);

  // Windows of 256 reference cycles, restarted on entry to track
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count    <= 8'd0;
      window_valid    <= 1'b0;
      window_tracking <= 1'b0;
      integ_low       <= 17'd0;
      integ_high      <= 17'd0;
      sign_net        <= 10'sd0;
      div_mark        <= 10'd0;
      window_edges    <= 10'd0;
    end else if (track_entry || window_end) begin
      // Open a new window
      window_count    <= 8'd0;
      window_valid    <= qualified & ~on_rail;
      window_tracking <= tracking;
      integ_low       <= integ;
      integ_high      <= integ;
      sign_net        <= 10'sd0;
      div_mark        <= div_total;
      if (window_end) window_edges <= edges;
    end else begin
      window_count    <= window_count + 8'd1;
      window_valid    <= window_valid & qualified & ~on_rail;
      window_tracking <= window_tracking & tracking;
      integ_low       <= low_now;
      integ_high      <= high_now;
      sign_net        <= net_now;
    end
  end

  // Set lock after a quiet window and trip it on a rail or a count error
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock      <= 1'b0;
      lol       <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      lol_event <= 1'b0;
      if (restart) begin
        lock <= 1'b0;
        if (clear_lol) lol <= 1'b0;
      end else if (lock) begin
        if (on_rail || (window_end && count_bad)) begin
          lock      <= 1'b0;
          lol       <= 1'b1;
          lol_event <= 1'b1;
        end
      end else if (window_end && lock_good) begin
        lock <= 1'b1;
      end
    end
  end

  // Count reference cycles from the start to the lock flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting    <= 1'b0;
      lock_cycles <= 24'd0;
    end else if (restart) begin
      counting    <= 1'b1;
      lock_cycles <= 24'd0;
    end else if (counting) begin
      if (lock) counting <= 1'b0;
      else if (lock_cycles != 24'hFFFFFF) lock_cycles <= lock_cycles + 24'd1;
    end
  end

endmodule
