// Coctick control logic
`timescale 1ps/1ps
module coctick_ctrl #(
  // Reset values of the divider, gain and preset registers
  parameter logic [3:0]  NDIV_RESET         = 4'd10,
  parameter logic [3:0]  KI_RESET           = 4'd10,
  parameter logic [7:0]  BAND_PRESET_RESET  = 8'h80,
  parameter logic [4:0]  PTRIM_PRESET_RESET = 5'd16,
  parameter logic [16:0] INTEG_PRESET_RESET = 17'h08000,
  parameter logic [3:0]  ACQUIRE_GAIN_RESET = 4'd1,
  parameter logic [7:0]  ACQUIRE_DWELL_RESET = 8'd16,
  // Reset values of the background gain trim
  // Chosen on the loop model at every corner's fitted tables, N = 16 to 24
  // and three noise levels, from the start-up trim's code and three codes
  // either side. The target holds for the model's estimated mix of ring
  // and edge noise; a mix with less white edge noise settles at a larger K.
  parameter logic        GAIN_ENABLE_RESET  = 1'b1,
  parameter logic [7:0]  GAIN_TARGET_RESET  = 8'd69,
  parameter logic [5:0]  GAIN_DEAD_RESET    = 6'd5,
  parameter logic [3:0]  GAIN_WINDOW_RESET  = 4'd13,
  parameter logic [7:0]  GAIN_QUIET_RESET   = 8'd8,
  // Track gains that the KI register accepts
  parameter logic [3:0]  KI_LEAST           = 4'd10,
  parameter logic [3:0]  KI_MOST            = 4'd10
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [7:0]  band,
  output logic [63:0] therm,
  output logic        dith,
  output logic [4:0]  ptrim,
  output logic        pen,
  output logic        fdn,
  output logic        div_rst,
  output logic        ref_en,
  output logic        div_en,
  output logic [3:0]  m,
  output logic [7:0]  status
);

  logic        ref_rst_n;
  logic        run;
  logic        start;
  logic        auto_relock;
  logic        cal_bypass;
  logic        clear_lol;
  logic [3:0]  ndiv;
  logic        ratio_load;
  logic        ratio_match;
  logic        ratio_restart;
  logic [3:0]  ki;
  logic [7:0]  trim_wd;
  logic [7:0]  trim_wr;
  logic [7:0]  band_preset;
  logic        band_override;
  logic [4:0]  ptrim_preset;
  logic [4:0]  start_ptrim;
  logic        ptrim_override;
  logic [16:0] integ_preset;
  logic        integ_override;
  logic [17:0] entry_slow;
  logic [6:0]  band_lsb;
  logic [17:0] entry_fast;
  logic [20:0] worth_slow;
  logic [20:0] worth_fast;
  logic [53:0] match_slow;
  logic [53:0] match_fast;
  logic        step_miss;
  logic [7:0]  track_steps;
  logic [10:0] step_learnt;
  logic        step_settling;
  logic [3:0]  acquire_gain;
  logic [7:0]  acquire_dwell;
  logic [16:0] integ;
  logic [3:0]  state;
  logic        restart;
  logic        launch;
  logic        release_run;
  logic        stop;
  logic [7:0]  width_ref;
  logic [7:0]  width_div;
  logic        compare_done;
  logic        compare_slow;
  logic        integ_load;
  logic [16:0] integ_load_value;
  logic        integ_run;
  logic [3:0]  gain;
  logic [9:0]  div_total;
  logic [9:0]  window_edges;
  logic [23:0] lock_cycles;
  logic        was_track;
  logic        track_entry;
  logic        was_tracking;
  logic        resume;
  logic        qualified;
  logic        tracking;
  logic        recovering;
  logic        slewing;
  logic        lock;
  logic        lol;
  logic        lol_event;
  logic        band_fail;
  logic        trim_fail;
  logic        gave_up;
  logic        gain_enable;
  logic [7:0]  gain_target;
  logic [5:0]  gain_dead;
  logic [3:0]  gain_window;
  logic [7:0]  gain_quiet_limit;
  logic        gain_active;
  logic        gain_settled;
  logic        gain_at_end;
  logic        gain_quiet;
  logic [4:0]  gain_origin;
  logic signed [17:0] gain_last_sum;
  logic [23:0] gain_cycles;
  logic [31:0] gain_status;

  // Synchronise the reset release to ref_clk
  coctick_reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  // Registers
  coctick_regs #(
    .NDIV_RESET         (NDIV_RESET),
    .KI_RESET           (KI_RESET),
    .BAND_PRESET_RESET  (BAND_PRESET_RESET),
    .PTRIM_PRESET_RESET (PTRIM_PRESET_RESET),
    .INTEG_PRESET_RESET (INTEG_PRESET_RESET),
    .ACQUIRE_GAIN_RESET (ACQUIRE_GAIN_RESET),
    .ACQUIRE_DWELL_RESET (ACQUIRE_DWELL_RESET),
    .GAIN_ENABLE_RESET  (GAIN_ENABLE_RESET),
    .GAIN_TARGET_RESET  (GAIN_TARGET_RESET),
    .GAIN_DEAD_RESET    (GAIN_DEAD_RESET),
    .GAIN_WINDOW_RESET  (GAIN_WINDOW_RESET),
    .GAIN_QUIET_RESET   (GAIN_QUIET_RESET),
    .KI_LEAST           (KI_LEAST),
    .KI_MOST            (KI_MOST)
  ) regs (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .status         (status),
    .band           (band),
    .ptrim          (ptrim),
    .integ          (integ),
    .div_count      (window_edges),
    .lock_cycles    (lock_cycles),
    .gain_status    (gain_status),
    .gain_cycles    (gain_cycles),
    .track_steps    (track_steps),
    .step_learnt    (step_learnt),
    .run            (run),
    .start          (start),
    .auto_relock    (auto_relock),
    .cal_bypass     (cal_bypass),
    .ndiv           (ndiv),
    .ki             (ki),
    .trim_wd        (trim_wd),
    .trim_wr        (trim_wr),
    .band_preset    (band_preset),
    .band_override  (band_override),
    .ptrim_preset   (ptrim_preset),
    .ptrim_override (ptrim_override),
    .integ_preset   (integ_preset),
    .integ_override (integ_override),
    .entry_slow     (entry_slow),
    .band_lsb       (band_lsb),
    .entry_fast     (entry_fast),
    .worth_slow     (worth_slow),
    .worth_fast     (worth_fast),
    .match_slow     (match_slow),
    .match_fast     (match_fast),
    .acquire_gain   (acquire_gain),
    .acquire_dwell  (acquire_dwell),
    .gain_enable    (gain_enable),
    .gain_target    (gain_target),
    .gain_dead      (gain_dead),
    .gain_window    (gain_window),
    .gain_quiet     (gain_quiet_limit),
    .clear_lol      (clear_lol)
  );

  // Restart on a start write, or when asked to after loss of lock, a give-up or a new ratio
  // Hold never restarts the loop by itself.
  assign ratio_match   = (m == ndiv);
  assign ratio_restart = ~ratio_match & ~ratio_load & (state != 4'd0);
  assign restart       = start | (auto_relock & run & (lol_event | gave_up | ratio_restart));

  // Load the divider ratio while div_rst holds the divider
  // divm takes m as a static input. A start raises div_rst on its own edge
  // and the compare holds it one cycle more, so m changes one edge after
  // the start, inside the held cycles.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ratio_load <= 1'b0;
      m          <= NDIV_RESET;
    end else begin
      ratio_load <= restart;
      if (ratio_load) m <= ndiv;
    end
  end

  // Sequencer
  coctick_sequencer sequencer (
    .clk              (ref_clk),
    .rst_n            (ref_rst_n),
    .start            (restart),
    .clear_flags      (start),
    .cal_bypass       (cal_bypass),
    .run              (run),
    .early            (early),
    .ki               (ki),
    .band_preset      (band_preset),
    .band_override    (band_override),
    .ptrim_preset     (ptrim_preset),
    .ptrim_override   (ptrim_override),
    .integ_preset     (integ_preset),
    .integ_override   (integ_override),
    .trim_wr          (trim_wr),
    .trim_wd          (trim_wd),
    .entry_slow       (entry_slow),
    .entry_fast       (entry_fast),
    .band_lsb         (band_lsb),
    .worth_slow       (worth_slow),
    .worth_fast       (worth_fast),
    .match_slow       (match_slow),
    .match_fast       (match_fast),
    .acquire_gain     (acquire_gain),
    .acquire_dwell    (acquire_dwell),
    .integ            (integ),
    .compare_done     (compare_done),
    .compare_slow     (compare_slow),
    .slewing          (slewing),
    .launch           (launch),
    .release_run      (release_run),
    .stop             (stop),
    .width_ref        (width_ref),
    .width_div        (width_div),
    .integ_load       (integ_load),
    .integ_load_value (integ_load_value),
    .integ_run        (integ_run),
    .gain             (gain),
    .state            (state),
    .band             (band),
    .ptrim            (start_ptrim),
    .pen              (pen),
    .fdn              (fdn),
    .band_fail        (band_fail),
    .trim_fail        (trim_fail),
    .gave_up          (gave_up),
    .step_miss        (step_miss),
    .track_steps      (track_steps),
    .step_learnt      (step_learnt)
  );

  // Compare engine and PFD gates
  coctick_compare compare (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .div_clk     (div_clk),
    .early       (early),
    .launch      (launch),
    .release_run (release_run),
    .stop        (stop),
    .settle      (restart),
    .width_ref   (width_ref),
    .width_div   (width_div),
    .done        (compare_done),
    .slow        (compare_slow),
    .div_rst     (div_rst),
    .ref_en      (ref_en),
    .div_en      (div_en)
  );

  // Integral path
  coctick_integral integral (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .early      (early),
    .run        (integ_run),
    .load       (integ_load),
    .load_value (integ_load_value),
    .gain       (gain),
    .integ      (integ),
    .therm      (therm),
    .dith       (dith)
  );

  // Divider edge counter
  coctick_div_counter #(
    .WIDTH (10)
  ) div_counter (
    .div_clk   (div_clk),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (ref_rst_n),
    .count     (div_total)
  );

  // Mark the first cycle in track and the first tracking cycle after hold
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      was_track    <= 1'b0;
      was_tracking <= 1'b0;
    end else begin
      was_track    <= (state == 4'd2);
      was_tracking <= tracking;
    end
  end

  assign track_entry = (state == 4'd2) & ~was_track;
  assign resume      = tracking & ~was_tracking;

  // Judge lock only in run mode at a gain of 4 or more, on the ratio asked for
  assign qualified = (state == 4'd2) & run & (ki >= 4'd4) & ratio_match;

  // Watch for a slew only while the integral runs in track or settles a track band step
  // The lock flag stays set through a track band step that the integral
  // settles within STEP_MISS_LIMIT of its worth.
  assign step_settling = (state == 4'd9);
  assign tracking      = ((state == 4'd2) | step_settling) & run & ~integ_override;
  assign recovering    = (state == 4'd8) | step_miss;

  // Lock detector
  coctick_lock lock_detector (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .restart      (restart),
    .clear_lol    (start | clear_lol),
    .track_entry  (track_entry),
    .resume       (resume),
    .qualified    (qualified),
    .tracking     (tracking),
    .recovering   (recovering),
    .ratio_match  (ratio_match),
    .early        (early),
    .gain         (ki),
    .integ        (integ),
    .div_total    (div_total),
    .lock         (lock),
    .lol          (lol),
    .lol_event    (lol_event),
    .slewing      (slewing),
    .window_edges (window_edges),
    .lock_cycles  (lock_cycles)
  );

  // Trim the proportional gain in lock
  // It runs only while the loop tracks in run mode with the lock flag set
  // and a free integral, and never against a calibration-bypass ptrim
  // override.
  assign gain_active = gain_enable & (state == 4'd2) & run & lock & ~integ_override
                       & ~(cal_bypass & ptrim_override);

  coctick_gain_trim gain_trim (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .restart       (restart),
    .active        (gain_active),
    .lock          (lock),
    .early         (early),
    .target        (gain_target),
    .dead          (gain_dead),
    .window        (gain_window),
    .quiet_limit   (gain_quiet_limit),
    .start_ptrim   (start_ptrim),
    .ptrim         (ptrim),
    .settled       (gain_settled),
    .at_end        (gain_at_end),
    .quiet         (gain_quiet),
    .origin        (gain_origin),
    .last_sum      (gain_last_sum),
    .settle_cycles (gain_cycles)
  );

  // Pack the trim's status word
  assign gain_status = {gain_last_sum, 1'b0, gain_origin, 4'd0, gain_quiet, gain_at_end, gain_settled, gain_active};

  assign status = {trim_fail, band_fail, lol, lock, state};

endmodule
