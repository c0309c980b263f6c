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
  input  logic [20:0] worth_slow,
  input  logic [20:0] worth_fast,
  input  logic [53:0] match_slow,
  input  logic [53:0] match_fast,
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
  output logic        gave_up,
  output logic        step_miss,
  output logic [7:0]  track_steps,
  output logic [10:0] step_learnt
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
  localparam logic [3:0] TRACK_STEP = 4'd9;

  // Check steps
  localparam logic [2:0] CHECK_SLOW       = 3'd0;
  localparam logic [2:0] CHECK_SLOW_AGAIN = 3'd1;
  localparam logic [2:0] CHECK_END        = 3'd2;
  localparam logic [2:0] CHECK_END_AGAIN  = 3'd3;
  localparam logic [2:0] CHECK_FAST       = 3'd4;
  localparam logic [2:0] CHECK_FAST_AGAIN = 3'd5;
  localparam logic [2:0] CHECK_PREFERRED  = 3'd6;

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

  // Track band step thresholds
  // A drift moves the lock code by up to 1/1024 unit a cycle at the track
  // gain, so 4 units leave about 4000 cycles before the rail.
  localparam logic [16:0] TRACK_LOW  = 17'd4 << 10;
  localparam logic [16:0] TRACK_HIGH = 17'd60 << 10;

  // Integral travel after a track step that clears the lock flag
  // A worth 6 units off moves the ring by 7 ps a reference cycle at ss and
  // N = 20 (58 fs a unit), about what acquire's first gain takes up before
  // the phase error passes 20 ps; a larger miss clears the flag.
  localparam logic [16:0] STEP_MISS_LIMIT = 17'd6 << 10;

  // Learnt step worths, one for each band and direction
  localparam int LEARNT = 4;

  // Group preference: capacitor codes kept from a group end
  localparam logic [5:0] GROUP_MARGIN_LOW  = 6'd3;
  localparam logic [5:0] GROUP_MARGIN_HIGH = 6'd59;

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
  logic [7:0]  preferred;
  logic [7:0]  searched;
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
  logic        step_left;
  logic [6:0]  units;
  logic        rail;
  logic        running;
  logic        acquiring;
  logic        recovering;
  logic        step_slower;
  logic [8:0]  step_target;
  logic        step_exists;
  logic [7:0]  step_code;
  logic [16:0] step_worth;
  logic [17:0] step_raised;
  logic [16:0] step_lowered;
  logic [16:0] step_moved;
  logic        track_edge;
  logic        track_step_now;
  logic        recover_step_now;
  logic [16:0] step_origin;
  logic [16:0] step_loaded;
  logic [8:0]  step_key;
  logic [16:0] step_travel;
  logic [16:0] step_change;
  logic        step_store;
  logic [LEARNT-1:0]       learnt_valid;
  logic [LEARNT-1:0][8:0]  learnt_key;
  logic [LEARNT-1:0][10:0] learnt_worth;
  logic [1:0]  learnt_next;
  logic [7:0]  track_steps_next;
  logic        step_taken;
  logic [1:0]  store_index;
  logic        store_match;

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

  // Prefer the overlapping group that keeps a code from its ends
  // The MATCH fields name, for each code within three of a group end, the
  // neighbouring group's code that holds the target nearest the same
  // integral code; a field outside 3 to 59 means no preference. The check
  // may then move one code slower, so a preferred code stays at 59 or below.
  // The fields come from one corner's fits, and the offset between groups
  // moves with process and temperature by more than they allow for, so the
  // check confirms a preferred code by its own compare.
  function automatic logic [7:0] prefer_group(input logic [7:0] from,
                                              input logic [53:0] slow_matches,
                                              input logic [53:0] fast_matches);
    logic [1:0] drive;
    logic [5:0] cap;
    logic [5:0] other;
    drive = from[7:6];
    cap   = from[5:0];
    prefer_group = from;
    if (cap > GROUP_MARGIN_HIGH + 6'd1 && drive != 2'd3) begin
      // Slow end: enter the slower group
      other = slow_matches[18 * (6'd63 - cap) + 6 * drive +: 6];
      if (other >= GROUP_MARGIN_LOW && other <= GROUP_MARGIN_HIGH) prefer_group = {drive + 2'd1, other};
    end else if (cap < GROUP_MARGIN_LOW && drive != 2'd0) begin
      // Fast end: enter the faster group
      other = fast_matches[18 * cap + 6 * (drive - 2'd1) +: 6];
      if (other >= GROUP_MARGIN_LOW && other <= GROUP_MARGIN_HIGH) prefer_group = {drive - 2'd1, other};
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
  assign preferred     = prefer_group(search_result, match_slow, match_fast);
  assign trim_result   = compare_slow ? (ptrim & ~(5'h10 >> step_low)) : ptrim;

  // Acquire watches the integral for its rails
  assign units          = integ[16:10];
  assign rail           = (units <= RAIL_LOW) | (units >= RAIL_HIGH);
  assign acquire_slower = (units >= RAIL_HIGH);
  assign acquire_band   = acquire_slower ? slower_band : faster_band;
  assign {acquire_exists, acquire_code} = acquire_band;
  assign step_left      = ~band_step_used & ~band_override & acquire_exists;
  assign running        = run & ~integ_override;

  // Track and slew recovery watch it for their step thresholds
  // Every band step goes toward the middle: a high integral asks for a
  // slower band.
  assign step_slower = (integ >= CODE_MIDDLE);
  assign step_target = step_slower ? slower_band : faster_band;
  assign {step_exists, step_code} = step_target;
  assign track_edge  = (integ <= TRACK_LOW) | (integ >= TRACK_HIGH);

  // Worth of the step about to be taken
  // The settled change learnt for this band and direction comes first, then
  // the fitted worth of a group crossing, then the band LSB.
  always_comb begin
    step_worth = {band_lsb, 10'd0};
    if (step_slower && band[5:0] == 6'd63 && band[7:6] != 2'd3)
      step_worth = {worth_slow[7 * band[7:6] +: 7], 10'd0};
    else if (!step_slower && band[5:0] == 6'd0 && band[7:6] != 2'd0)
      step_worth = {worth_fast[7 * (band[7:6] - 2'd1) +: 7], 10'd0};
    for (int entry = 0; entry < LEARNT; entry++) begin
      if (learnt_valid[entry] && learnt_key[entry] == {step_slower, band})
        step_worth = {learnt_worth[entry], 6'd0};
    end
  end

  // Move the integral back by the step's worth
  assign step_raised  = {1'b0, integ} + {1'b0, step_worth};
  assign step_lowered = (integ > step_worth) ? integ - step_worth : 17'd0;
  assign step_moved   = step_slower ? step_lowered
                      : (step_raised > CODE_TOP) ? CODE_TOP[16:0] : step_raised[16:0];

  // Recovery from a slew runs acquire's gain ramp inside track
  assign acquiring  = (state == ACQUIRE) | (state == REACQUIRE) | (state == TRACK_STEP);
  assign recovering = (state == REACQUIRE) | (state == TRACK_STEP);
  assign integ_run  = pen & running & (acquiring | (state == TRACK));
  assign gain       = (state == TRACK) ? ki : acquire_step;

  // Step in track or slew recovery when a band lies that way
  assign track_step_now   = (state == TRACK) & running & ~slewing & track_edge & step_exists & ~band_override;
  assign recover_step_now = recovering & running & track_edge & step_exists & ~band_override;

  // Learn the settled change of a track step
  // The integral's travel from the loaded code judges the step; its
  // distance from the code before the step is the step's true worth.
  assign step_travel = (integ > step_loaded) ? integ - step_loaded : step_loaded - integ;
  assign step_change = (integ > step_origin) ? integ - step_origin : step_origin - integ;
  assign step_miss   = (state == TRACK_STEP) & (step_travel > STEP_MISS_LIMIT);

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
    track_steps_next    = track_steps;
    step_store          = 1'b0;
    step_taken          = 1'b0;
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
      track_steps_next    = 8'd0;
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
              // A preferred code first has its fast side checked.
              band_next        = preferred;
              state_next       = CHECK;
              step_next        = (preferred != search_result) ? {1'b0, CHECK_PREFERRED} : {1'b0, CHECK_SLOW};
              integ_load       = 1'b1;
              integ_load_value = (preferred != search_result) ? CODE_FAST : CODE_SLOW;
              launch           = 1'b1;
            end
          end
        end

        CHECK: begin
          if (compare_done) begin
            integ_load = 1'b1;
            launch     = 1'b1;
            case (step_low)
              CHECK_PREFERRED: begin
                // Return to the searched band when the preferred one cannot reach the target
                // A slow ring at code 8 puts the target beyond the bank's fast side. One
                // compare suffices, since the searched band holds the target either way.
                if (compare_slow) band_next = searched;
                step_next        = {1'b0, CHECK_SLOW};
                integ_load_value = CODE_SLOW;
              end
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
            // Drop to acquire's gain and ramp back
            state_next        = REACQUIRE;
            acquire_step_next = acquire_gain;
            dwell_count_next  = 8'd0;
            reversal_next     = 1'b0;
            rail_count_next   = 8'd0;
          end else if (track_step_now) begin
            // Step the band toward the middle, moving the integral back by its worth
            // Acquire's gain then runs until the integral settles again.
            band_next         = step_code;
            integ_load        = 1'b1;
            integ_load_value  = step_moved;
            step_taken        = 1'b1;
            state_next        = (acquire_gain < ki) ? TRACK_STEP : TRACK;
            acquire_step_next = acquire_gain;
            dwell_count_next  = 8'd0;
            reversal_next     = 1'b0;
            rail_count_next   = 8'd0;
            track_steps_next  = (track_steps == 8'hFF) ? track_steps : track_steps + 8'd1;
          end
        end

        ACQUIRE, REACQUIRE, TRACK_STEP: begin
          if (integ_override) begin
            // Skip acquisition of a forced integral
            state_next = TRACK;
          end else if (running) begin
            // Count the cycles on a rail that no band step can leave
            if (rail && (recovering ? ~(step_exists & ~band_override) : ~step_left))
              rail_count_next = rail_count + 8'd1;
            else
              rail_count_next = 8'd0;

            if (state == TRACK_STEP && slewing && acquire_gain < ki) begin
              // Recover from a step that left a slew as from any slew
              state_next        = REACQUIRE;
              acquire_step_next = acquire_gain;
              dwell_count_next  = 8'd0;
              reversal_next     = 1'b0;
              rail_count_next   = 8'd0;
            end else if (state == ACQUIRE && rail && step_left) begin
              // Step the band once toward the target, moving the integral by its worth
              // The gain ramp goes on, so the step costs no second ramp.
              band_next           = acquire_code;
              band_step_used_next = 1'b1;
              integ_load          = 1'b1;
              integ_load_value    = step_moved;
            end else if (recover_step_now) begin
              // Step the band toward the middle and ramp the gain again
              band_next         = step_code;
              integ_load        = 1'b1;
              integ_load_value  = step_moved;
              step_taken        = 1'b1;
              acquire_step_next = acquire_gain;
              dwell_count_next  = 8'd0;
              reversal_next     = 1'b0;
              track_steps_next  = (track_steps == 8'hFF) ? track_steps : track_steps + 8'd1;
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
                  if (acquire_step + 4'd1 >= ki) begin
                    state_next = TRACK;
                    // Keep the settled change of a track step for its band and direction
                    step_store = (state == TRACK_STEP);
                  end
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
      track_steps    <= 8'd0;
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
      track_steps    <= track_steps_next;
    end
  end

  // Band the search found, for the check of a preferred code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) searched <= 8'h80;
    else if (!start && state == SEARCH && compare_done && step == 4'd7) searched <= search_result;
  end

  // Entry that a learnt worth goes to
  // The entry already holding this key is overwritten in place.
  always_comb begin
    store_index = learnt_next;
    store_match = 1'b0;
    for (int entry = 0; entry < LEARNT; entry++) begin
      if (learnt_valid[entry] && learnt_key[entry] == step_key) begin
        store_index = entry[1:0];
        store_match = 1'b1;
      end
    end
  end

  // Step being settled and the learnt worths
  // A start keeps them: a worth is in integral units, which no ratio
  // changes, and a drift changes it by a few percent.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_origin  <= CODE_MIDDLE;
      step_loaded  <= CODE_MIDDLE;
      step_key     <= 9'd0;
      learnt_valid <= '0;
      learnt_key   <= '0;
      learnt_worth <= '0;
      learnt_next  <= 2'd0;
      step_learnt  <= 11'd0;
    end else begin
      if (step_taken) begin
        // Note the code before the step and the code loaded
        step_origin <= integ;
        step_loaded <= step_moved;
        step_key    <= {step_slower, band};
      end
      if (step_store) begin
        // Keep the change in 7.4, at least one sixteenth of a unit
        learnt_valid[store_index] <= 1'b1;
        learnt_key[store_index]   <= step_key;
        learnt_worth[store_index] <= (step_change[16:6] == 11'd0) ? 11'd1 : step_change[16:6];
        step_learnt               <= (step_change[16:6] == 11'd0) ? 11'd1 : step_change[16:6];
        if (!store_match) learnt_next <= learnt_next + 2'd1;
      end
    end
  end

endmodule
