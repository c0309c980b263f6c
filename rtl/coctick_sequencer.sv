// Start-up sequencer
`timescale 1ps/1ps
module coctick_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        clear_flags,
  input  logic        cal_bypass,
  input  logic        run,
  input  logic        early,
  input  logic [3:0]  ki,
  input  logic [7:0]  band_preset,
  input  logic        band_override,
  input  logic [4:0]  ptrim_preset,
  input  logic        ptrim_override,
  input  logic [16:0] integ_preset,
  input  logic        integ_override,
  input  logic [7:0]  trim_wr,
  input  logic [7:0]  trim_wd,
  input  logic [17:0] entry_slow,
  input  logic [17:0] entry_fast,
  input  logic [6:0]  band_lsb,
  input  logic [3:0]  acquire_gain,
  input  logic [7:0]  acquire_dwell,
  input  logic [16:0] integ,
  input  logic        compare_done,
  input  logic        compare_slow,
  input  logic        slewing,
  output logic        launch,
  output logic        release_run,
  output logic        stop,
  output logic [7:0]  width_ref,
  output logic [7:0]  width_div,
  output logic        integ_load,
  output logic [16:0] integ_load_value,
  output logic        integ_run,
  output logic [3:0]  gain,
  output logic [3:0]  state,
  output logic [7:0]  band,
  output logic [4:0]  ptrim,
  output logic        pen,
  output logic        fdn,
  output logic        band_fail,
  output logic        trim_fail,
  output logic        gave_up
);

  // State codes as read in STATUS
  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] LOAD      = 4'd1;
  localparam logic [3:0] TRACK     = 4'd2;
  localparam logic [3:0] SEARCH    = 4'd3;
  localparam logic [3:0] CHECK     = 4'd4;
  localparam logic [3:0] TRIM      = 4'd5;
  localparam logic [3:0] ACQUIRE   = 4'd6;
  localparam logic [3:0] STOP      = 4'd7;
  localparam logic [3:0] REACQUIRE = 4'd8;

  // Check steps
  localparam logic [2:0] CHECK_SLOW       = 3'd0;
  localparam logic [2:0] CHECK_SLOW_AGAIN = 3'd1;
  localparam logic [2:0] CHECK_END        = 3'd2;
  localparam logic [2:0] CHECK_END_AGAIN  = 3'd3;
  localparam logic [2:0] CHECK_FAST       = 3'd4;
  localparam logic [2:0] CHECK_FAST_AGAIN = 3'd5;

  // Integral codes in 7.10
  localparam logic [16:0] CODE_MIDDLE = 17'd32 << 10;
  localparam logic [17:0] CODE_TOP    = 18'd64 << 10;
  // The compare reads a slow ring by up to 13 units near 4 GHz, so the
  // slow side is tested 13 units inside code 56.
  localparam logic [16:0] CODE_SLOW   = 17'd43 << 10;
  localparam logic [16:0] CODE_END    = 17'd56 << 10;
  localparam logic [16:0] CODE_FAST   = 17'd8 << 10;

  // Acquire band step thresholds
  localparam logic [6:0] RAIL_LOW  = 7'd2;
  localparam logic [6:0] RAIL_HIGH = 7'd62;

  // Compare widths
  localparam logic [7:0] WIDTH_COARSE = 8'd16;
  localparam logic [7:0] WIDTH_FINE   = 8'd64;
  localparam logic [2:0] COARSE_STEPS = 3'd6;

  logic [3:0]  step;
  logic [3:0]  acquire_step;
  logic [7:0]  dwell_count;
  logic        reversal;
  logic        last_early;
  logic        band_step_used;
  logic [7:0]  rail_count;

  logic [3:0]  state_next;
  logic [3:0]  step_next;
  logic [7:0]  band_next;
  logic [4:0]  ptrim_next;
  logic        pen_next;
  logic        fdn_next;
  logic        band_fail_next;
  logic        trim_fail_next;
  logic [3:0]  acquire_step_next;
  logic [7:0]  dwell_count_next;
  logic        reversal_next;
  logic        band_step_used_next;
  logic [7:0]  rail_count_next;
  logic        gave_up_next;
  logic [7:0]  search_result;
  logic [4:0]  trim_result;
  logic [8:0]  slower_band;
  logic [8:0]  faster_band;
  logic [8:0]  acquire_band;
  logic [2:0]  step_low;
  logic [2:0]  step_next_low;
  logic        slower_exists;
  logic [7:0]  slower_code;
  logic        acquire_exists;
  logic [7:0]  acquire_code;
  logic        acquire_slower;
  logic [16:0] acquire_worth;
  logic [17:0] acquire_raised;
  logic [16:0] acquire_lowered;
  logic [16:0] acquire_moved;
  logic        step_left;
  logic [6:0]  units;
  logic        rail;
  logic        running;
  logic        acquiring;

  // Step one band in frequency order
  // Result bit 8 is set when such a band exists. Crossing a group end
  // lands on the capacitor code that the GROUP_ENTRY fields name.
  function automatic logic [8:0] step_band(input logic [7:0] from, input logic slower,
                                           input logic [17:0] slow_codes,
                                           input logic [17:0] fast_codes);
    logic [1:0] drive;
    logic [5:0] cap;
    drive = from[7:6];
    cap   = from[5:0];
    if (slower) begin
      if (cap != 6'd63)        step_band = {1'b1, drive, cap + 6'd1};
      else if (drive != 2'd3)  step_band = {1'b1, drive + 2'd1, slow_codes[6 * drive +: 6]};
      else                     step_band = {1'b0, from};
    end else begin
      if (cap != 6'd0)         step_band = {1'b1, drive, cap - 6'd1};
      else if (drive != 2'd0)  step_band = {1'b1, drive - 2'd1, fast_codes[6 * (drive - 2'd1) +: 6]};
      else                     step_band = {1'b0, from};
    end
  endfunction

  assign slower_band = step_band(band, 1'b1, entry_slow, entry_fast);
  assign faster_band = step_band(band, 1'b0, entry_slow, entry_fast);
  assign {slower_exists, slower_code} = slower_band;
  assign step_low      = step[2:0];
  assign step_next_low = step_next[2:0];

  // Keep or clear the trial bit on a compare result
  // A fast ring keeps the bit, because a higher code is slower.
  assign search_result = compare_slow ? (band & ~(8'h80 >> step_low)) : band;
  assign trim_result   = compare_slow ? (ptrim & ~(5'h10 >> step_low)) : ptrim;

  // Acquire watches the integral for its rails
  assign units          = integ[16:10];
  assign rail           = (units <= RAIL_LOW) | (units >= RAIL_HIGH);
  assign acquire_slower = (units >= RAIL_HIGH);
  assign acquire_band   = acquire_slower ? slower_band : faster_band;
  assign {acquire_exists, acquire_code} = acquire_band;
  assign step_left      = ~band_step_used & ~band_override & acquire_exists;
  assign running        = run & ~integ_override;

  // Move the integral by the band step's worth
  // A step across a group end lands on the entry code nearest one more
  // capacitor step past the end, so every step is worth about one band LSB.
  assign acquire_worth    = {band_lsb, 10'd0};
  assign acquire_raised   = {1'b0, integ} + {1'b0, acquire_worth};
  assign acquire_lowered  = (integ > acquire_worth) ? integ - acquire_worth : 17'd0;
  assign acquire_moved    = acquire_slower ? acquire_lowered
                          : (acquire_raised > CODE_TOP) ? CODE_TOP[16:0] : acquire_raised[16:0];

  // Recovery from a slew runs acquire's gain ramp inside track
  assign acquiring = (state == ACQUIRE) | (state == REACQUIRE);
  assign integ_run = pen & running & (acquiring | (state == TRACK));
  assign gain      = (state == TRACK) ? ki : acquire_step;

  always_comb begin
    state_next          = state;
    step_next           = step;
    band_next           = band;
    ptrim_next          = ptrim;
    pen_next            = pen;
    fdn_next            = fdn;
    band_fail_next      = band_fail;
    trim_fail_next      = trim_fail;
    acquire_step_next   = acquire_step;
    dwell_count_next    = dwell_count;
    reversal_next       = reversal;
    band_step_used_next = band_step_used;
    rail_count_next     = rail_count;
    gave_up_next        = 1'b0;
    launch              = 1'b0;
    release_run         = 1'b0;
    stop                = 1'b0;
    integ_load          = 1'b0;
    integ_load_value    = CODE_MIDDLE;

    if (start) begin
      // Restart from a cleared divider and PFD
      // The failure flags stay set over an automatic restart, so software
      // sees a failure that the restart has since repaired.
      pen_next            = 1'b0;
      fdn_next            = 1'b0;
      band_step_used_next = 1'b0;
      rail_count_next     = 8'd0;
      integ_load          = 1'b1;
      if (clear_flags) begin
        band_fail_next = 1'b0;
        trim_fail_next = 1'b0;
      end
      if (cal_bypass) begin
        // Load the presets and acquire from them
        state_next       = LOAD;
        step_next        = 4'd1;
        band_next        = band_preset;
        ptrim_next       = ptrim_preset;
        integ_load_value = integ_preset;
        release_run      = 1'b1;
      end else if (!band_override) begin
        // Try the top band bit first
        state_next = SEARCH;
        step_next  = 4'd0;
        band_next  = 8'h80;
        launch     = 1'b1;
      end else if (!ptrim_override) begin
        state_next = TRIM;
        step_next  = 4'd0;
        band_next  = band_preset;
        ptrim_next = 5'h10;
        fdn_next   = 1'b1;
        launch     = 1'b1;
      end else begin
        state_next  = LOAD;
        step_next   = 4'd1;
        band_next   = band_preset;
        ptrim_next  = ptrim_preset;
        release_run = 1'b1;
      end
    end else begin
      case (state)
        SEARCH: begin
          if (compare_done) begin
            band_next = search_result;
            if (step != 4'd7) begin
              // Try the next bit
              step_next = step + 4'd1;
              band_next = search_result | (8'h40 >> step_low);
              launch    = 1'b1;
            end else begin
              // Check the slow side, and for band 0 the fast side after it
              state_next       = CHECK;
              step_next        = {1'b0, CHECK_SLOW};
              integ_load       = 1'b1;
              integ_load_value = CODE_SLOW;
              launch           = 1'b1;
            end
          end
        end

        CHECK: begin
          if (compare_done) begin
            integ_load = 1'b1;
            launch     = 1'b1;
            case (step_low)
              CHECK_SLOW: begin
                // Repeat a result that would move the band
                if (compare_slow && band == 8'd0) begin
                  step_next        = {1'b0, CHECK_FAST};
                  integ_load_value = CODE_FAST;
                end else if (compare_slow) state_next = TRIM;
                else begin
                  step_next        = {1'b0, CHECK_SLOW_AGAIN};
                  integ_load_value = CODE_SLOW;
                end
              end
              CHECK_SLOW_AGAIN: begin
                if (compare_slow && band == 8'd0) begin
                  step_next        = {1'b0, CHECK_FAST};
                  integ_load_value = CODE_FAST;
                end else if (compare_slow) state_next = TRIM;
                else if (slower_exists) begin
                  state_next = TRIM;
                  band_next  = slower_code;
                end else begin
                  // No slower band, so test the end of the lock range
                  step_next        = {1'b0, CHECK_END};
                  integ_load_value = CODE_END;
                end
              end
              CHECK_END: begin
                if (compare_slow) state_next = TRIM;
                else begin
                  step_next        = {1'b0, CHECK_END_AGAIN};
                  integ_load_value = CODE_END;
                end
              end
              CHECK_END_AGAIN: begin
                if (compare_slow) state_next = TRIM;
                else state_next = STOP;
              end
              CHECK_FAST: begin
                if (!compare_slow) state_next = TRIM;
                else begin
                  step_next        = {1'b0, CHECK_FAST_AGAIN};
                  integ_load_value = CODE_FAST;
                end
              end
              default: begin
                if (!compare_slow) state_next = TRIM;
                else state_next = STOP;
              end
            endcase

            if (state_next == STOP) begin
              // Stop with the divider held
              band_fail_next = 1'b1;
              launch         = 1'b0;
              stop           = 1'b1;
            end else if (state_next == TRIM) begin
              integ_load_value = CODE_MIDDLE;
              step_next        = 4'd0;
              fdn_next         = 1'b1;
              ptrim_next       = 5'h10;
              if (ptrim_override) begin
                // Skip trim
                state_next  = LOAD;
                fdn_next    = 1'b0;
                ptrim_next  = ptrim_preset;
                launch      = 1'b0;
                release_run = 1'b1;
              end
            end
          end
        end

        TRIM: begin
          if (compare_done) begin
            if (step != 4'd4 && step != 4'd5) begin
              // Try the next bit
              step_next  = step + 4'd1;
              ptrim_next = trim_result | (5'h08 >> step_low);
              launch     = 1'b1;
            end else if (step == 4'd4 && (trim_result == 5'd0 || trim_result == 5'd31)) begin
              // Judge an end code against a ratio one divider edge wider
              // The search alone cannot tell a target just past the end
              // from one far beyond it, and code 0 leaves no proportional
              // path, so the low end is judged at code 1.
              step_next  = 4'd5;
              ptrim_next = (trim_result == 5'd0) ? 5'd1 : 5'd31;
              launch     = 1'b1;
            end else begin
              // Flag an end code that still misses and go on with it
              if (step == 4'd5) trim_fail_next = trim_fail | ((ptrim == 5'd31) ? ~compare_slow : compare_slow);
              else              ptrim_next     = trim_result;
              state_next  = LOAD;
              step_next   = 4'd0;
              fdn_next    = 1'b0;
              integ_load  = 1'b1;
              release_run = 1'b1;
            end
          end
        end

        LOAD: begin
          if (step != 4'd0) begin
            // Wait while the divider ratio changes under div_rst
            step_next = step - 4'd1;
          end else begin
            // Close the loop on the release
            pen_next = 1'b1;
            if (acquire_gain < ki && !integ_override) begin
              state_next        = ACQUIRE;
              acquire_step_next = acquire_gain;
              dwell_count_next  = 8'd0;
              reversal_next     = 1'b0;
              rail_count_next   = 8'd0;
            end else begin
              state_next = TRACK;
            end
          end
        end

        TRACK: begin
          if (slewing && running && acquire_gain < ki) begin
            // Drop to acquire's gain and ramp back without a band step
            state_next        = REACQUIRE;
            acquire_step_next = acquire_gain;
            dwell_count_next  = 8'd0;
            reversal_next     = 1'b0;
            rail_count_next   = 8'd0;
          end
        end

        ACQUIRE, REACQUIRE: begin
          if (integ_override) begin
            // Skip acquisition of a forced integral
            state_next = TRACK;
          end else if (running) begin
            // Count the cycles on a rail that no band step can leave
            // Slew recovery never steps the band, so it always counts.
            if (rail && (state == REACQUIRE || !step_left)) rail_count_next = rail_count + 8'd1;
            else                                           rail_count_next = 8'd0;

            if (state == ACQUIRE && rail && step_left) begin
              // Step the band once toward the target, moving the integral by its worth
              // The gain ramp goes on, so the step costs no second ramp.
              band_next           = acquire_code;
              band_step_used_next = 1'b1;
              integ_load          = 1'b1;
              integ_load_value    = acquire_moved;
            end else if (rail_count_next != 8'd0 && rail_count_next >= acquire_dwell) begin
              // Give up after a dwell on the rail, with the divider held
              state_next     = STOP;
              pen_next       = 1'b0;
              band_fail_next = 1'b1;
              stop           = 1'b1;
              gave_up_next   = 1'b1;
            end else begin
              // Raise the gain after a dwell that saw the sign turn
              dwell_count_next = dwell_count + 8'd1;
              reversal_next    = reversal | (early != last_early);
              if (dwell_count + 8'd1 >= acquire_dwell) begin
                dwell_count_next = 8'd0;
                reversal_next    = 1'b0;
                if (reversal | (early != last_early)) begin
                  acquire_step_next = acquire_step + 4'd1;
                  if (acquire_step + 4'd1 >= ki) state_next = TRACK;
                end
              end
            end
          end
        end

        default: ;
      endcase

      // Apply overrides in the closed loop
      if (acquiring || (state == TRACK)) begin
        if (band_override)  band_next  = band_preset;
        if (ptrim_override) ptrim_next = ptrim_preset;
        if (integ_override) begin
          integ_load       = 1'b1;
          integ_load_value = integ_preset;
        end
      end
    end
  end

  // Widths of the compare being launched
  always_comb begin
    if (state_next == TRIM && step_next == 4'd5) begin
      width_ref = trim_wr;
      if (ptrim_next == 5'd31) width_div = (trim_wd == 8'hFF) ? trim_wd : trim_wd + 8'd1;
      else                     width_div = (trim_wd <= 8'd1) ? trim_wd : trim_wd - 8'd1;
    end else if (state_next == TRIM) begin
      width_ref = trim_wr;
      width_div = trim_wd;
    end else if (state_next == SEARCH && step_next_low < COARSE_STEPS) begin
      width_ref = WIDTH_COARSE;
      width_div = WIDTH_COARSE;
    end else begin
      width_ref = WIDTH_FINE;
      width_div = WIDTH_FINE;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= 4'd0;
      band           <= 8'h80;
      ptrim          <= 5'd16;
      pen            <= 1'b0;
      fdn            <= 1'b0;
      band_fail      <= 1'b0;
      trim_fail      <= 1'b0;
      acquire_step   <= 4'd0;
      dwell_count    <= 8'd0;
      reversal       <= 1'b0;
      last_early     <= 1'b0;
      band_step_used <= 1'b0;
      rail_count     <= 8'd0;
      gave_up        <= 1'b0;
    end else begin
      state          <= state_next;
      step           <= step_next;
      band           <= band_next;
      ptrim          <= ptrim_next;
      pen            <= pen_next;
      fdn            <= fdn_next;
      band_fail      <= band_fail_next;
      trim_fail      <= trim_fail_next;
      acquire_step   <= acquire_step_next;
      dwell_count    <= dwell_count_next;
      reversal       <= reversal_next;
      last_early     <= early;
      band_step_used <= band_step_used_next;
      rail_count     <= rail_count_next;
      gave_up        <= gave_up_next;
    end
  end

endmodule
