// Background gain trim
`timescale 1ps/1ps
module coctick_gain_trim (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic               active,
  input  logic               lock,
  input  logic               early,
  input  logic [7:0]         target,
  input  logic [5:0]         dead,
  input  logic [3:0]         window,
  input  logic [7:0]         quiet_limit,
  input  logic [4:0]         start_ptrim,
  output logic [4:0]         ptrim,
  output logic               settled,
  output logic               at_end,
  output logic               quiet,
  output logic [4:0]         origin,
  output logic signed [17:0] last_sum,
  output logic [23:0]        settle_cycles
);

  localparam logic [4:0] CODE_TOP    = 5'd31;
  localparam logic [4:0] CODE_BOTTOM = 5'd1;
  // The sequencer's ptrim out of reset
  localparam logic [4:0] CODE_RESET  = 5'd16;

  logic               have_previous;
  logic               previous;
  logic [16:0]        pairs;
  logic signed [17:0] sum;
  logic signed [17:0] first_sum;
  logic               engaged;
  logic [4:0]         code;
  logic               lock_seen;
  logic               settle_done;
  logic [23:0]        lock_count;
  logic [4:0]         trimmed;
  logic               in_use;

  logic               counting;
  logic signed [17:0] pair;
  logic [17:0]        window_pairs;
  logic [16:0]        pairs_next;
  logic signed [17:0] sum_next;
  logic signed [17:0] first_next;
  logic               window_done;
  logic signed [18:0] spread;
  logic [18:0]        spread_size;
  logic signed [26:0] sum_scaled;
  logic [8:0]         upper_edge;
  logic [8:0]         lower_edge;
  logic signed [26:0] upper_scaled;
  logic signed [26:0] lower_scaled;
  logic               window_quiet;
  logic               gain_small;
  logic               gain_large;
  logic               window_settled;

  // Pair each sign with the one before it
  // The first sign after an inactive cycle only becomes the previous sign.
  assign counting     = active & have_previous;
  assign pair         = (early == previous) ? 18'sd1 : -18'sd1;
  assign window_pairs = 18'd1 << window;
  assign pairs_next   = pairs + 17'd1;
  assign window_done  = counting & ({1'b0, pairs_next} >= window_pairs);
  assign sum_next     = sum + pair;
  assign first_next   = ({1'b0, pairs} < (window_pairs >> 1)) ? first_sum + pair : first_sum;

  // Compare the two halves of the window
  assign spread      = $signed({sum_next[17], sum_next}) - ($signed({first_next[17], first_next}) <<< 1);
  assign spread_size = spread[18] ? 19'(-spread) : 19'(spread);

  // Compare the mean with the dead band, both in 1/256 of the window
  assign sum_scaled   = $signed({{9{sum_next[17]}}, sum_next}) <<< 8;
  assign upper_edge   = {1'b0, target} + {3'd0, dead};
  assign lower_edge   = {1'b0, target} - {3'd0, dead};
  assign upper_scaled = $signed({18'd0, upper_edge}) <<< window;
  assign lower_scaled = $signed({18'd0, lower_edge}) <<< window;

  // Judge the completed window
  // A window whose halves agree shows no random noise, so it moves nothing.
  assign window_quiet   = (spread_size <= {11'd0, quiet_limit});
  assign gain_small     = ~window_quiet & (sum_scaled > upper_scaled);
  assign gain_large     = ~window_quiet & ~gain_small & (sum_scaled < lower_scaled);
  assign window_settled = ~window_quiet & ~gain_small & ~gain_large;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      have_previous <= 1'b0;
      previous      <= 1'b0;
      pairs         <= 17'd0;
      sum           <= 18'sd0;
      first_sum     <= 18'sd0;
      last_sum      <= 18'sd0;
      settled       <= 1'b0;
      at_end        <= 1'b0;
      quiet         <= 1'b0;
      engaged       <= 1'b0;
      code          <= CODE_RESET;
      origin        <= CODE_RESET;
    end else if (restart) begin
      // Start again from the start-up trim's code
      have_previous <= 1'b0;
      pairs         <= 17'd0;
      sum           <= 18'sd0;
      first_sum     <= 18'sd0;
      last_sum      <= 18'sd0;
      settled       <= 1'b0;
      at_end        <= 1'b0;
      quiet         <= 1'b0;
      engaged       <= 1'b0;
    end else begin
      have_previous <= active;
      if (active) previous <= early;
      if (!engaged) origin <= start_ptrim;

      if (window_done) begin
        // Open the next window at once
        pairs     <= 17'd0;
        sum       <= 18'sd0;
        first_sum <= 18'sd0;
        last_sum  <= sum_next;
        settled   <= window_settled;
        quiet     <= window_quiet;
        at_end    <= (gain_small & (ptrim == CODE_TOP)) | (gain_large & (ptrim <= CODE_BOTTOM));

        // Step one code toward the target agreement
        if (gain_small && ptrim != CODE_TOP) begin
          code    <= ptrim + 5'd1;
          engaged <= 1'b1;
        end else if (gain_large && ptrim > CODE_BOTTOM) begin
          code    <= ptrim - 5'd1;
          engaged <= 1'b1;
        end
      end else if (counting) begin
        pairs     <= pairs_next;
        sum       <= sum_next;
        first_sum <= first_next;
      end
    end
  end

  // Apply the trimmed code on the falling edge
  // Every PFD window sits at a rising edge, so a step decided on one rising
  // edge lands half a cycle later, away from every window, and the window of
  // the next rising edge is the first to see it. Until the first step ptrim
  // is the sequencer's own code with its rising-edge timing; a start clears
  // engaged on its own edge and so hands ptrim back to the sequencer at once.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trimmed <= CODE_RESET;
      in_use  <= 1'b0;
    end else begin
      trimmed <= engaged ? code : start_ptrim;
      in_use  <= engaged;
    end
  end

  assign ptrim = (engaged & in_use) ? trimmed : start_ptrim;

  // Count reference cycles from the lock flag to the first settled window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_seen   <= 1'b0;
      settle_done <= 1'b0;
      lock_count  <= 24'd0;
    end else if (restart) begin
      lock_seen   <= 1'b0;
      settle_done <= 1'b0;
      lock_count  <= 24'd0;
    end else if (!settle_done && (lock_seen || lock)) begin
      lock_seen <= 1'b1;
      if (lock_count != 24'hFFFFFF) lock_count <= lock_count + 24'd1;
      if (window_done && window_settled) settle_done <= 1'b1;
    end
  end

  assign settle_cycles = settle_done ? lock_count : 24'd0;

endmodule
