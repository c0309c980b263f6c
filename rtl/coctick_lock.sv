// Lock and loss-of-lock detector
`timescale 1ps/1ps
module coctick_lock (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        clear_lol,
  input  logic        track_entry,
  input  logic        resume,
  input  logic        qualified,
  input  logic        tracking,
  input  logic        recovering,
  input  logic        ratio_match,
  input  logic        early,
  input  logic [3:0]  gain,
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
  // The integral may move by 64 units at g = 1 and by half as much with
  // each step of g: 8 units at g = 4 and 1/8 unit (128 steps) at g = 10,
  // half the most that 256 steps of the gain in use can move it. Windows
  // in lock at g = 10 moved it by up to 85 steps in the per-cycle plant on
  // the nominal tables with the budgeted noise, and by up to 95 in the
  // limit cycle of the Icarus ring model; a quarter of the most blocked
  // lock on the latter.
  localparam logic [16:0] MOVE_LIMIT_G1 = 17'd64 << 10;
  localparam logic [3:0]  GAIN_MOST     = 4'd10;
  localparam logic [9:0]  SIGN_LIMIT    = 10'd32;
  localparam logic [9:0]  EDGES_EXACT   = 10'd256;
  localparam logic [16:0] CODE_TOP      = 17'h10000;

  // A net count of 208 or more over the last 225 to 256 cycles (232 or
  // more of 256 signs on one side) means the loop is slewing, not locked.
  // Lock allows 32; in the per-cycle plant, lock at code n + 0, 0.02, 0.05
  // and 0.5 reached 52, and any 256 cycles with twice the budgeted noise
  // reached 116, while a frequency error past the integral's reach gives
  // 256. A drift carrying the integral across a whole unit makes a run of
  // equal signs from the first-order dither of its fraction: on the fitted
  // tables that reached 163 and 171 with the estimated noise and 188
  // without it, so 160 cleared the lock flag in a drift the loop tracked.
  localparam logic [9:0]  SLEW_LIMIT    = 10'd208;
  localparam int          BLOCKS        = 7;

  logic [7:0]  window_count;
  logic        window_end;
  logic        fresh_window;
  logic        block_end;
  logic        window_valid;
  logic [16:0] integ_low;
  logic [16:0] integ_high;
  logic signed [9:0] sign_net;
  logic signed [6:0] block_net;
  logic [BLOCKS-1:0][6:0] history;
  logic signed [9:0] recent_net;
  logic [9:0]  div_mark;
  logic [9:0]  edges;
  logic signed [10:0] edge_error;
  logic [3:0]  shift;
  logic [16:0] move_limit;
  logic        on_rail;
  logic        counting;
  logic        armed;
  logic        lock_good;
  logic        count_bad;
  logic        slew_now;
  logic [9:0]  sign_size;
  logic [9:0]  recent_size;

  assign window_end = (window_count == 8'hFF);
  assign block_end  = (window_count[4:0] == 5'h1F);
  assign on_rail    = (integ == 17'd0) | (integ >= CODE_TOP);

  // Scale the move limit with the gain in use
  assign shift      = (gain > GAIN_MOST) ? GAIN_MOST : gain;
  assign move_limit = (shift == 4'd0) ? CODE_TOP : MOVE_LIMIT_G1 >> (shift - 4'd1);

  // Judge the window that ends on this edge, this cycle included
  logic [16:0] low_now;
  logic [16:0] high_now;
  logic signed [9:0] net_now;
  logic signed [6:0] block_now;
  logic signed [9:0] recent_now;

  always_comb begin
    low_now    = (integ < integ_low) ? integ : integ_low;
    high_now   = (integ > integ_high) ? integ : integ_high;
    net_now    = early ? sign_net + 10'sd1 : sign_net - 10'sd1;
    block_now  = early ? block_net + 7'sd1 : block_net - 7'sd1;
    recent_now = early ? recent_net + 10'sd1 : recent_net - 10'sd1;
  end

  assign sign_size   = net_now[9] ? -net_now : net_now;
  assign recent_size = recent_now[9] ? -recent_now : recent_now;
  assign edges       = div_total - div_mark;
  assign edge_error  = $signed({1'b0, edges}) - $signed({1'b0, EDGES_EXACT});
  assign count_bad   = (edge_error >= 11'sd2) | (edge_error <= -11'sd2);
  assign lock_good   = window_valid & qualified & ~on_rail & ~slew_now
                       & (high_now - low_now <= move_limit) & (sign_size <= SIGN_LIMIT);

  // Judge a slew every cycle on the recent signs
  assign slew_now = (recent_size >= SLEW_LIMIT);
  assign slewing  = slew_now & tracking;

  // Windows of 256 reference cycles, opened afresh on entry to track and on leaving hold
  assign fresh_window = track_entry | resume;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= 8'd0;
      window_valid <= 1'b0;
      integ_low    <= 17'd0;
      integ_high   <= 17'd0;
      sign_net     <= 10'sd0;
      div_mark     <= 10'd0;
      window_edges <= 10'd0;
    end else if (fresh_window || window_end) begin
      // Open a new window
      window_count <= 8'd0;
      window_valid <= qualified & ~on_rail & ~slew_now;
      integ_low    <= integ;
      integ_high   <= integ;
      sign_net     <= 10'sd0;
      div_mark     <= div_total;
      if (window_end) window_edges <= edges;
    end else begin
      window_count <= window_count + 8'd1;
      window_valid <= window_valid & qualified & ~on_rail & ~slew_now;
      integ_low    <= low_now;
      integ_high   <= high_now;
      sign_net     <= net_now;
    end
  end

  // Net sign count over the last seven blocks of 32 cycles and the current one
  // The signs taken in hold count on, so a loop that leaves hold with a
  // one-sided sign goes to acquire's gain at once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_net  <= 7'sd0;
      recent_net <= 10'sd0;
      history    <= '0;
    end else if (track_entry) begin
      // Forget the signs taken before track
      block_net  <= 7'sd0;
      recent_net <= 10'sd0;
      history    <= '0;
    end else if (block_end) begin
      // Retire the oldest block
      block_net  <= 7'sd0;
      recent_net <= recent_now - $signed({{3{history[BLOCKS-1][6]}}, history[BLOCKS-1]});
      history    <= {history[BLOCKS-2:0], block_now};
    end else begin
      block_net  <= block_now;
      recent_net <= recent_now;
    end
  end

  // Set lock after a quiet window, clear it on a slew or a new ratio
  // lol stays armed from lock through the slew recovery that clears the
  // flag, so a slew past the integral's reach still ends in a loss. lol is
  // sticky until a start or a write of one to its STATUS bit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock      <= 1'b0;
      armed     <= 1'b0;
      lol       <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      lol_event <= 1'b0;
      if (restart) begin
        lock  <= 1'b0;
        armed <= 1'b0;
        if (clear_lol) lol <= 1'b0;
      end else if (armed && (on_rail || (window_end && count_bad))) begin
        lock      <= 1'b0;
        armed     <= 1'b0;
        lol       <= 1'b1;
        lol_event <= 1'b1;
      end else begin
        if (clear_lol) lol <= 1'b0;
        if (lock) begin
          if (!ratio_match || slew_now || recovering) lock <= 1'b0;
        end else if (window_end && lock_good) begin
          lock  <= 1'b1;
          armed <= 1'b1;
        end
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
