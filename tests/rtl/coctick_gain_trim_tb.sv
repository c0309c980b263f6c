// Gain trim rule test
`timescale 1ps/1ps
module coctick_gain_trim_tb;

  localparam int REF_HALF = 2000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        restart = 1'b0;
  logic        active  = 1'b0;
  logic        lock    = 1'b0;
  logic        early   = 1'b0;
  logic [7:0]  target  = 8'd148;
  logic [5:0]  dead    = 6'd5;
  logic [3:0]  window  = 4'd10;
  logic [7:0]  quiet_limit = 8'd8;
  logic [4:0]  start_ptrim = 5'd12;
  logic [4:0]  ptrim;
  logic        settled;
  logic        at_end;
  logic        quiet;
  logic [4:0]  origin;
  logic signed [17:0] last_sum;
  logic [23:0] settle_cycles;

  // Reference model of the rule, one rising edge at a time
  int   model_pairs;
  int   model_sum;
  int   model_first;
  int   model_last_sum;
  bit   model_have_previous;
  bit   model_previous;
  bit   model_settled;
  bit   model_at_end;
  bit   model_quiet;
  bit   model_engaged;
  int   model_code;
  bit   model_lock_seen;
  bit   model_settle_done;
  int   model_count;
  // Decision of the last window: 0 none, 1 quiet, 2 up, 3 down, 4 settled, 5 past an end
  int   decision;
  int   decisions;
  int   decision_counts[6];

  int passed = 0;
  int failed = 0;

  coctick_gain_trim dut (.*);

  always #(REF_HALF) clk = ~clk;

  task automatic check(input string name, input logic ok, input string detail = "");
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 20) $display("FAIL %s %s", name, detail);
    end
  endtask

  // Step the model on a rising edge with the inputs it sees
  function automatic void model_edge();
    int width;
    int pair;
    int sum_now;
    int first_now;
    int spread;
    int in_use;
    width    = 1 << window;
    in_use   = (model_engaged) ? model_code : int'(start_ptrim);
    decision = 0;
    if (restart) begin
      model_have_previous = 0;
      model_pairs = 0; model_sum = 0; model_first = 0; model_last_sum = 0;
      model_settled = 0; model_at_end = 0; model_quiet = 0; model_engaged = 0;
      model_lock_seen = 0; model_settle_done = 0; model_count = 0;
      return;
    end
    if (active && model_have_previous) begin
      pair      = (early == model_previous) ? 1 : -1;
      sum_now   = model_sum + pair;
      first_now = (model_pairs < width / 2) ? model_first + pair : model_first;
      if (model_pairs + 1 >= width) begin
        spread = sum_now - 2 * first_now;
        if (spread < 0) spread = -spread;
        model_last_sum = sum_now;
        model_settled = 0; model_at_end = 0; model_quiet = 0;
        if (spread <= int'(quiet_limit)) begin
          model_quiet = 1;
          decision = 1;
        end else if (sum_now * 256 > (int'(target) + int'(dead)) * width) begin
          if (in_use == 31) begin
            model_at_end = 1;
            decision = 5;
          end else begin
            model_code = in_use + 1;
            model_engaged = 1;
            decision = 2;
          end
        end else if (sum_now * 256 < (int'(target) - int'(dead)) * width) begin
          if (in_use <= 1) begin
            model_at_end = 1;
            decision = 5;
          end else begin
            model_code = in_use - 1;
            model_engaged = 1;
            decision = 3;
          end
        end else begin
          model_settled = 1;
          decision = 4;
        end
        model_pairs = 0; model_sum = 0; model_first = 0;
        decisions++;
        decision_counts[decision]++;
      end else begin
        model_pairs = model_pairs + 1;
        model_sum   = sum_now;
        model_first = first_now;
      end
    end
    if (!model_settle_done && (model_lock_seen || lock)) begin
      model_lock_seen = 1;
      if (model_count != 24'hFFFFFF) model_count++;
      if (decision == 4) model_settle_done = 1;
    end
    model_have_previous = active;
    if (active) model_previous = early;
  endfunction

  // Compare status after each rising edge, and ptrim after each falling edge
  task automatic compare(input string name);
    check({name, "_status"}, settled === model_settled && at_end === model_at_end && quiet === model_quiet
          && last_sum === 18'(model_last_sum) && settle_cycles === (model_settle_done ? 24'(model_count) : 24'd0),
          $sformatf("settled %b/%b at_end %b/%b quiet %b/%b sum %0d/%0d cycles %0d/%0d", settled, model_settled,
                    at_end, model_at_end, quiet, model_quiet, last_sum, model_last_sum, settle_cycles,
                    model_settle_done ? model_count : 0));
  endtask

  // One reference cycle with the given sign: model and logic take the same edge
  task automatic next_cycle(input logic sign, input string name = "cycle");
    int held_code;
    held_code = ptrim;
    early = sign;
    @(posedge clk);
    model_edge();
    #1;
    compare(name);
    check({name, "_ptrim_holds_on_rise"}, (model_engaged && decision >= 2 && decision <= 3) ? ptrim === 5'(held_code)
                                                                                           : 1'b1,
          $sformatf("ptrim %0d held_code %0d", ptrim, held_code));
    @(negedge clk);
    #1;
    check({name, "_ptrim"}, ptrim === 5'(model_engaged ? model_code : start_ptrim),
          $sformatf("ptrim %0d, model %0d", ptrim, model_engaged ? model_code : start_ptrim));
  endtask

  // A window of given agreements: pairs agree while their index is below the count for its half
  task automatic scripted_window(input int first_agree, input int second_agree, input string name);
    int width;
    logic sign;
    width = 1 << window;
    sign  = early;
    for (int index = 0; index < width; index++) begin
      if (index < width / 2) sign = (index < first_agree) ? sign : ~sign;
      else                   sign = (index - width / 2 < second_agree) ? sign : ~sign;
      next_cycle(sign, name);
    end
  endtask

  initial begin
    int width;
    int expected;
    int agree_per_mille;

    $display("step: reset");
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    @(negedge clk);
    check("reset_ptrim", ptrim === start_ptrim && !settled && !at_end && !quiet && settle_cycles === 24'd0);

    $display("step: random signs with gaps and a lock flag");
    lock = 1'b1;
    active = 1'b1;
    window = 4'd10;
    for (int i = 0; i < 40000; i++) begin
      if (i % 1500 == 700) active = 1'b0;
      if (i % 1500 == 720) active = 1'b1;
      // Agree with the previous sign at 30, 79 or 95 %, so windows fall on every side of the dead band
      agree_per_mille = ((i / 1024) % 3 == 0) ? 300 : ((i / 1024) % 3 == 1) ? 790 : 950;
      next_cycle(($urandom_range(0, 999) < agree_per_mille) ? early : ~early, "random");
    end
    $display("random decisions: quiet %0d, up %0d, down %0d, settled %0d, past an end %0d", decision_counts[1],
             decision_counts[2], decision_counts[3], decision_counts[4], decision_counts[5]);
    check("random_decisions", decision_counts[2] > 0 && decision_counts[3] > 0 && decision_counts[4] > 0,
          $sformatf("%0d decisions", decisions));

    $display("step: window edges of the dead band");
    restart = 1'b1;
    next_cycle(1'b0, "restart");
    restart = 1'b0;
    width = 1 << window;
    // The first sign loads the previous sign; then S = 2 * agreements - W in each half
    next_cycle(1'b0, "first_sign");
    expected = (int'(target) + int'(dead)) * width / 256;
    scripted_window((width + expected) / 4 + 10, (width + expected) / 4 - 10, "upper_edge");
    check("upper_edge_settles", decision == 4, $sformatf("decision %0d with S %0d", decision, model_last_sum));
    scripted_window((width + expected) / 4 + 11, (width + expected) / 4 - 10, "past_upper_edge");
    check("past_upper_edge_steps_up", decision == 2, $sformatf("decision %0d with S %0d", decision, model_last_sum));
    expected = (int'(target) - int'(dead)) * width / 256;
    scripted_window((width + expected) / 4 + 10, (width + expected) / 4 - 10, "lower_edge");
    check("lower_edge_settles", decision == 4, $sformatf("decision %0d with S %0d", decision, model_last_sum));
    scripted_window((width + expected) / 4 + 9, (width + expected) / 4 - 10, "past_lower_edge");
    check("past_lower_edge_steps_down", decision == 3, $sformatf("decision %0d with S %0d", decision, model_last_sum));

    $display("step: quiet edges");
    // Halves of S1 and S2 differ by 2 * (agreements of the second half - of the first)
    scripted_window(420, 424, "quiet_edge");
    check("quiet_edge_is_quiet", decision == 1 && quiet, $sformatf("decision %0d", decision));
    scripted_window(420, 425, "past_quiet_edge");
    check("past_quiet_edge_steps", decision == 2 && !quiet, $sformatf("decision %0d", decision));

    $display("step: ends of the ptrim range");
    start_ptrim = 5'd30;
    restart = 1'b1;
    next_cycle(1'b0, "restart_top");
    restart = 1'b0;
    next_cycle(1'b0, "first_sign_top");
    for (int i = 0; i < 3; i++) scripted_window(500, 490, "top");
    check("top_end", ptrim === 5'd31 && at_end, $sformatf("ptrim %0d at_end %b", ptrim, at_end));
    start_ptrim = 5'd2;
    restart = 1'b1;
    next_cycle(1'b0, "restart_bottom");
    restart = 1'b0;
    next_cycle(1'b0, "first_sign_bottom");
    for (int i = 0; i < 3; i++) scripted_window(200, 220, "bottom");
    check("bottom_end", ptrim === 5'd1 && at_end, $sformatf("ptrim %0d at_end %b", ptrim, at_end));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "gain trim test failed");
    $finish;
  end

endmodule
