// Control logic closed-loop test
`timescale 1ps/1ps
module coctick_loop_tb;

  localparam int REF_HALF = 2000;

  localparam logic [7:0] ADDR_CTRL             = 8'h00;
  localparam logic [7:0] ADDR_NDIV             = 8'h04;
  localparam logic [7:0] ADDR_KI               = 8'h08;
  localparam logic [7:0] ADDR_TRIM_RATIO       = 8'h0C;
  localparam logic [7:0] ADDR_BAND_PRESET      = 8'h10;
  localparam logic [7:0] ADDR_PTRIM_PRESET     = 8'h14;
  localparam logic [7:0] ADDR_INTEG_PRESET     = 8'h18;
  localparam logic [7:0] ADDR_STATUS           = 8'h1C;
  localparam logic [7:0] ADDR_BAND             = 8'h20;
  localparam logic [7:0] ADDR_PTRIM            = 8'h24;
  localparam logic [7:0] ADDR_INTEG            = 8'h28;
  localparam logic [7:0] ADDR_LOCK_CYCLES      = 8'h2C;
  localparam logic [7:0] ADDR_DIV_COUNT        = 8'h30;
  localparam logic [7:0] ADDR_GROUP_ENTRY      = 8'h34;
  localparam logic [7:0] ADDR_BAND_LSB         = 8'h38;
  localparam logic [7:0] ADDR_GROUP_ENTRY_FAST = 8'h3C;
  localparam logic [7:0] ADDR_GROUP_WORTH      = 8'h50;
  localparam logic [7:0] ADDR_GROUP_WORTH_FAST = 8'h54;
  localparam logic [7:0] ADDR_MATCH_SLOW_0     = 8'h5C;
  localparam logic [7:0] ADDR_MATCH_FAST_0     = 8'h68;

  localparam logic [31:0] CTRL_RUN    = 32'h1;
  localparam logic [31:0] CTRL_START  = 32'h2;
  localparam logic [31:0] CTRL_RELOCK = 32'h4;
  localparam logic [31:0] CTRL_BYPASS = 32'h8;
  localparam logic [31:0] OVERRIDE    = 32'h8000_0000;

  // State codes
  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] LOAD      = 4'd1;
  localparam logic [3:0] TRACK     = 4'd2;
  localparam logic [3:0] SEARCH    = 4'd3;
  localparam logic [3:0] CHECK     = 4'd4;
  localparam logic [3:0] TRIM      = 4'd5;
  localparam logic [3:0] ACQUIRE   = 4'd6;
  localparam logic [3:0] STOP      = 4'd7;
  localparam logic [3:0] REACQUIRE = 4'd8;

  logic        ref_clk = 1'b0;
  logic        div_clk;
  logic        rst_n;
  logic        early;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = 32'h0;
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

  int passed = 0;
  int failed = 0;

  // Fractions of a unit for the held-lock cases
  real fractions [4] = '{0.0, 0.02, 0.05, 0.5};

  // Cycles spent in each state since the last start
  int     state_cycles [16];
  int     cycles_from_start = 0;
  int     lock_seen_at      = -1;
  int     lol_count         = 0;
  int     sign_run          = 0;
  int     longest_run       = 0;
  logic   last_sign         = 1'b0;
  logic   stage_trim_seen   = 1'b0;
  logic   search_seen       = 1'b0;
  logic   trim_seen         = 1'b0;
  real    start_time        = 0.0;
  int     worst_settle      = 0;
  logic   reacquire_seen    = 1'b0;
  logic [3:0] lowest_gain   = 4'd15;

  // Accept every gain, so the integral path runs at coarse and out-of-range gains
  coctick_ctrl #(.KI_LEAST(4'd0), .KI_MOST(4'd15)) dut (.*);

  coctick_ring_model ring (
    .ref_clk           (ref_clk),
    .band              (band),
    .therm             (therm),
    .dith              (dith),
    .ptrim             (ptrim),
    .pen               (pen),
    .fdn               (fdn),
    .div_rst           (div_rst),
    .ref_en            (ref_en),
    .div_en            (div_en),
    .m                 (m),
    .compare_mode      (dut.compare.compare),
    .compare_width_ref (dut.compare.ref_width),
    .compare_width_div (dut.compare.div_width),
    .div_clk           (div_clk),
    .early             (early)
  );

  always #(REF_HALF) ref_clk = ~ref_clk;

  // Watch states, lock and sign runs
  always @(posedge ref_clk) begin
    state_cycles[status[3:0]]++;
    cycles_from_start++;
    if (status[3:0] == SEARCH) search_seen = 1'b1;
    if (status[3:0] == TRIM) trim_seen = 1'b1;
    if (early === last_sign) sign_run++;
    else sign_run = 1;
    last_sign = early;
    if (status[3:0] == TRACK && status[4] && sign_run > longest_run) longest_run = sign_run;
    if (status[3:0] == REACQUIRE) begin
      reacquire_seen = 1'b1;
      if (dut.sequencer.gain < lowest_gain) lowest_gain = dut.sequencer.gain;
    end
  end

  always @(posedge status[5]) lol_count++;

  // Check one case
  task automatic check(input string name, input logic ok, input string detail = "");
    if (ok === 1'b1) begin
      passed++;
      $display("PASS %s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  task automatic next_cycle();
    @(posedge ref_clk);
    #100;
  endtask

  task automatic write(input logic [7:0] addr, input logic [31:0] data);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = addr;
    pwdata  = data;
    next_cycle();
    penable = 1'b1;
    next_cycle();
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic read(input logic [7:0] addr, output logic [31:0] data);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = addr;
    next_cycle();
    penable = 1'b1;
    #100;
    data = prdata;
    next_cycle();
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // Ring period at a band and integral code with the present knobs
  function automatic real ring_period(input int code_band, input real units);
    int drive;
    drive = code_band / 64;
    return ring.scale * (ring.t0[drive] + ring.cap_step[drive] * (code_band % 64)
                         + ring.unit_step[drive] * (units + ring.shift_units));
  endfunction

  // Integral code at which a band meets the target
  function automatic real lock_code(input int code_band, input int half_n);
    int drive;
    drive = code_band / 64;
    return ((2000.0 / half_n) / ring.scale - ring.t0[drive] - ring.cap_step[drive] * (code_band % 64))
           / ring.unit_step[drive] - ring.shift_units;
  endfunction

  // Place the target so that a band locks at a code
  task automatic place_target(input int code_band, input real code, input int half_n);
    int drive;
    drive = code_band / 64;
    ring.shift_units = 0.0;
    ring.scale = (2000.0 / half_n)
                 / (ring.t0[drive] + ring.cap_step[drive] * (code_band % 64) + ring.unit_step[drive] * code);
  endtask

  // Write the start and clear the watch counters
  task automatic start_loop(input logic [31:0] ctrl);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = ADDR_CTRL;
    pwdata  = ctrl | CTRL_START;
    next_cycle();
    penable = 1'b1;
    next_cycle();
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    // Let the start pulse reach the sequencer
    next_cycle();
    foreach (state_cycles[i]) state_cycles[i] = 0;
    cycles_from_start = 0;
    start_time = $realtime;
    lock_seen_at      = -1;
    longest_run       = 0;
    search_seen       = 1'b0;
    trim_seen         = 1'b0;
    ring.gate_errors  = 0;
  endtask

  // Wait for the lock flag, a stop or a cycle limit
  task automatic wait_lock(input int limit);
    int count;
    count = 0;
    while (!status[4] && status[3:0] != STOP && count < limit) begin
      next_cycle();
      count++;
    end
    if (status[4]) lock_seen_at = cycles_from_start;
  endtask

  task automatic report_phases(input string name);
    $display("%s: cycles search %0d check %0d trim %0d load %0d acquire %0d track %0d, lock flag at %0d",
             name, state_cycles[SEARCH], state_cycles[CHECK], state_cycles[TRIM], state_cycles[LOAD],
             state_cycles[ACQUIRE], state_cycles[TRACK], lock_seen_at);
  endtask

  // Cold start that must lock in range
  task automatic cold_start(input string name, input int half_n, input int limit = 2000);
    logic [31:0] data;
    real         code;
    int          settle;
    write(ADDR_NDIV, half_n);
    start_loop(CTRL_RUN);
    wait_lock(limit);
    report_phases(name);
    code = dut.integ / 1024.0;
    check({name, "_locks"}, status[4] === 1'b1 && status[3:0] == TRACK && !status[7:5],
          $sformatf("status %02h band %0d ptrim %0d integral %.2f", status, band, ptrim, code));
    check({name, "_code_in_range"}, code >= 8.0 && code <= 56.0,
          $sformatf("integral %.2f, band %0d locks at %.2f", code, band, lock_code(band, half_n)));
    check({name, "_phase_at_lock"}, ring.last_error < 20.0 && ring.last_error > -20.0,
          $sformatf("error %.2f ps", ring.last_error));
    check({name, "_gates"}, ring.gate_errors == 0, $sformatf("gate errors %0d", ring.gate_errors));
    // Settle means every later pair within 20 ps, and 3 us is 750 cycles
    settle = $rtoi((ring.last_bad_time - start_time) / (2.0 * REF_HALF)) + 1;
    if (settle > worst_settle) worst_settle = settle;
    check({name, "_settles_in_3us"}, settle <= 750, $sformatf("settled after %0d cycles", settle));
    read(ADDR_LOCK_CYCLES, data);
    check({name, "_lock_cycles"}, data == lock_seen_at,
          $sformatf("LOCK_CYCLES %0d, seen %0d", data, lock_seen_at));
  endtask

  initial begin
    logic [31:0] data;
    logic [16:0] held;
    int          count;
    int          start_band;
    int          cycles;
    real         code;

    $display("step: reset");
    rst_n = 1'b0;
    repeat (5) next_cycle();
    rst_n = 1'b1;
    repeat (4) next_cycle();

    // Write the ring model's group entries and band LSB
    // Its groups are scaled copies 1.45x apart in drive: code 63 of one group
    // runs as fast as code 21.4 of the next slower group, code 0 of a group as
    // code 31.98 of the next faster one, and a capacitor code is worth 33 units.
    // One more step past each end lands nearest codes 22 and 31, worth 0.6
    // and 0.98 of a capacitor code, 20 and 32 units.
    write(ADDR_GROUP_ENTRY, 32'h0016_1616);
    write(ADDR_GROUP_ENTRY_FAST, 32'h001F_1F1F);
    write(ADDR_GROUP_WORTH, 32'h0014_1414);
    write(ADDR_GROUP_WORTH_FAST, 32'h0020_2020);
    write(ADDR_BAND_LSB, 32'd33);
    // Code 63 - k of a group matches code 21.4 - k / 1.45 of the next slower one, and code k of a group code
    // 31.98 + 1.45 k of the next faster one
    write(ADDR_MATCH_SLOW_0, 32'h0015_1515);
    write(ADDR_MATCH_SLOW_0 + 8'h4, 32'h0015_1515);
    write(ADDR_MATCH_SLOW_0 + 8'h8, 32'h0014_1414);
    write(ADDR_MATCH_FAST_0, 32'h0020_2020);
    write(ADDR_MATCH_FAST_0 + 8'h4, 32'h0021_2121);
    write(ADDR_MATCH_FAST_0 + 8'h8, 32'h0023_2323);

    $display("step: cold start at every N on the nominal ring");
    ring.scale = 1.0;
    for (int half_n = 8; half_n <= 12; half_n++) begin
      cold_start($sformatf("cold_n%0d", 2 * half_n), half_n);
    end

    $display("step: cold start across one band step, 32 targets at each end of the bands in use");
    // A slow ring puts N = 24 on band 23, a fast one puts N = 16 on band 230
    for (int k = 0; k < 32; k++) begin
      place_target(23, 0.0, 12);
      ring.shift_units = -33.0 * k / 32.0;
      cold_start($sformatf("sweep_band_23_%0d", k), 12);
    end
    for (int k = 0; k < 32; k++) begin
      place_target(230, 0.0, 8);
      ring.shift_units = -33.0 * k / 32.0;
      cold_start($sformatf("sweep_band_230_%0d", k), 8);
    end
    $display("sweep_worst_settle_cycles = %0d", worst_settle);
    ring.shift_units = 0.0;

    $display("step: targets in the overlap of two groups");
    place_target(63, 40.0, 10);
    cold_start("overlap_group_0_1", 10);
    place_target(127, 40.0, 10);
    cold_start("overlap_group_1_2", 10);
    place_target(128, 20.0, 10);
    cold_start("group_2_start", 10);

    $display("step: band ends");
    place_target(0, 10.0, 12);
    cold_start("fastest_band_code_10", 12);
    place_target(0, 2.0, 12);
    write(ADDR_NDIV, 12);
    start_loop(CTRL_RUN);
    wait_lock(2000);
    report_phases("fastest_band_code_2");
    check("band_fail_fast", status[6] === 1'b1 && status[3:0] == STOP && div_rst && !pen,
          $sformatf("status %02h band %0d", status, band));
    place_target(255, 54.0, 8);
    cold_start("slowest_band_code_54", 8);
    place_target(255, 62.0, 8);
    write(ADDR_NDIV, 8);
    start_loop(CTRL_RUN);
    wait_lock(2000);
    report_phases("slowest_band_code_62");
    check("band_fail_slow", status[6] === 1'b1 && status[3:0] == STOP,
          $sformatf("status %02h band %0d", status, band));

    $display("step: ring that never reaches the divider");
    ring.scale = 1.0;
    ring.dead  = 1'b1;
    start_loop(CTRL_RUN);
    wait_lock(3000);
    report_phases("dead_ring");
    check("dead_ring_no_hang", status[6] === 1'b1 && status[3:0] == STOP,
          $sformatf("status %02h after %0d cycles", status, cycles_from_start));
    ring.dead = 1'b0;

    $display("step: trim");
    ring.scale = 1.0;
    ring.dn_per_code = 0.018;
    cold_start("trim_nominal", 10);
    check("trim_nominal_code", ptrim >= 5'd12 && ptrim <= 5'd15 && !status[7],
          $sformatf("ptrim %0d", ptrim));
    ring.dn_per_code = 0.036;
    cold_start("trim_strong", 10);
    check("trim_strong_code", ptrim >= 5'd6 && ptrim <= 5'd8, $sformatf("ptrim %0d", ptrim));
    ring.dn_per_code = 0.004;
    write(ADDR_NDIV, 10);
    start_loop(CTRL_RUN);
    wait_lock(2000);
    check("trim_fail_weak", status[7] === 1'b1 && ptrim == 5'd31, $sformatf("status %02h ptrim %0d", status, ptrim));
    ring.dn_per_code = 0.5;
    start_loop(CTRL_RUN);
    wait_lock(2000);
    check("trim_fail_strong", status[7] === 1'b1 && ptrim == 5'd1, $sformatf("status %02h ptrim %0d", status, ptrim));
    // Held fractional steps of 0.19 at code 31 and 0.22 at code 1 lie within one divider edge
    ring.dn_per_code = 0.00757;
    cold_start("trim_high_end_within_edge", 10);
    check("trim_high_end_no_fail", ptrim == 5'd31 && !status[7], $sformatf("status %02h ptrim %0d", status, ptrim));
    ring.dn_per_code = 0.282;
    cold_start("trim_low_end_within_edge", 10);
    check("trim_low_end_no_fail", ptrim == 5'd1 && !status[7], $sformatf("status %02h ptrim %0d", status, ptrim));
    ring.dn_per_code = 0.018;

    $display("step: acquire band step after a drift");
    place_target(93, 40.0, 10);
    write(ADDR_NDIV, 10);
    start_loop(CTRL_RUN);
    wait (status[3:0] == ACQUIRE);
    start_band = band;
    ring.shift_units = -34.0;
    // Take the integral on the step, which moves it down by one LSB inside the group
    while (band == start_band && status[3:0] == ACQUIRE) next_cycle();
    code = dut.integ / 1024.0;
    check("acquire_step_worth_in_group", band == start_band + 1 && code >= 62.0 - 33.0 && code <= 64.0 - 33.0,
          $sformatf("band %0d from %0d, integral %.3f after the step", band, start_band, code));
    wait_lock(2000);
    report_phases("acquire_step_slower");
    check("acquire_step_slower", status[4] && band == start_band + 1 && dut.integ >= (8 << 10) && dut.integ <= (56 << 10),
          $sformatf("band %0d from %0d, integral %.2f", band, start_band, dut.integ / 1024.0));

    // Search prefers the faster group's code for a target at code 0 of group 1
    place_target(64, 40.0, 10);
    start_loop(CTRL_RUN);
    wait (status[3:0] == ACQUIRE);
    check("search_prefers_group", band[7:6] == 2'd0 && band[5:0] >= 6'd3 && band[5:0] <= 6'd60,
          $sformatf("band %0d for a target on band 64", band));
    wait_lock(2000);

    // Acquire from band 64 itself through the bypass, so that its step crosses the group end
    write(ADDR_BAND_PRESET, 64);
    write(ADDR_PTRIM_PRESET, ptrim);
    write(ADDR_INTEG_PRESET, 40 << 10);
    start_loop(CTRL_RUN | CTRL_BYPASS);
    wait (status[3:0] == ACQUIRE);
    start_band = band;
    ring.shift_units = 45.0;
    // Take the integral on the step, which moves it up by one LSB across the group end too
    while (band == start_band && status[3:0] == ACQUIRE) next_cycle();
    code = dut.integ / 1024.0;
    check("acquire_step_worth_across_groups", band == 8'd31 && code >= 33.0 && code < 36.0,
          $sformatf("band %0d, integral %.3f after the step", band, code));
    wait_lock(2000);
    report_phases("acquire_step_faster");
    check("acquire_step_across_groups", start_band == 64 && status[4] && band == 8'd31,
          $sformatf("band %0d from %0d, integral %.2f", band, start_band, dut.integ / 1024.0));
    check("acquire_step_faster_locks", status[4] === 1'b1, $sformatf("status %02h band %0d", status, band));
    write(ADDR_CTRL, CTRL_RUN);

    $display("step: lock held at codes near and between units");
    foreach (fractions[k]) begin
      place_target(93, 30.0 + fractions[k], 10);
      write(ADDR_BAND_PRESET, 93);
      write(ADDR_PTRIM_PRESET, 14);
      write(ADDR_INTEG_PRESET, 30 << 10);
      write(ADDR_NDIV, 10);
      start_loop(CTRL_RUN | CTRL_BYPASS);
      count = lol_count;
      wait_lock(1000);
      repeat (10000) next_cycle();
      check($sformatf("lock_held_%0d", k), status[4] === 1'b1 && !status[5] && lol_count == count,
            $sformatf("code %.2f, integral %.3f, longest sign run %0d", 30.0 + fractions[k], dut.integ / 1024.0,
                      longest_run));
      check($sformatf("no_slew_recovery_in_lock_%0d", k), state_cycles[REACQUIRE] == 0 && status[3:0] == TRACK,
            $sformatf("cycles in recovery %0d, status %02h", state_cycles[REACQUIRE], status));
    end
    read(ADDR_DIV_COUNT, data);
    // Divider edges land on reference edges in lock, so a window may catch one more or less
    check("div_count_in_lock", data >= 255 && data <= 257, $sformatf("DIV_COUNT %0d", data));

    $display("step: phase steps in lock");
    count = lol_count;
    foreach (fractions[k]) begin
      // Move the next divider edge by 20 to 200 ps either way
      ring.pending_shift += (k % 2 == 0) ? 20.0 + 60.0 * k : -(20.0 + 60.0 * k);
      repeat (300) next_cycle();
    end
    check("phase_steps_keep_lock", status[4] === 1'b1 && lol_count == count && ring.last_error < 20.0
                                   && ring.last_error > -20.0,
          $sformatf("status %02h error %.2f ps", status, ring.last_error));

    $display("step: slew recovery after a frequency step within the integral's reach");
    // The integral alone would take 6 units times 512 cycles to follow
    count = lol_count;
    code = dut.integ / 1024.0;
    reacquire_seen = 1'b0;
    lowest_gain = 4'd15;
    ring.shift_units = -6.0;
    cycles = 0;
    while (!(reacquire_seen && status[3:0] == TRACK) && cycles < 4000) begin
      next_cycle();
      cycles++;
    end
    check("slew_recovery_ramps_back", reacquire_seen && lowest_gain == 4'd1 && status[3:0] == TRACK
                                      && dut.sequencer.gain == dut.ki && cycles <= 1000,
          $sformatf("back in track after %0d cycles, lowest gain %0d, integral %.2f from %.2f", cycles, lowest_gain,
                    dut.integ / 1024.0, code));
    repeat (1000) next_cycle();
    check("slew_recovery_keeps_lock", status[4] === 1'b1 && !status[5] && lol_count == count
                                      && dut.integ / 1024.0 > code + 5.5 && dut.integ / 1024.0 < code + 6.5
                                      && ring.last_error < 20.0 && ring.last_error > -20.0,
          $sformatf("status %02h integral %.2f, error %.2f ps", status, dut.integ / 1024.0, ring.last_error));
    ring.shift_units = 0.0;
    repeat (2000) next_cycle();
    check("slew_recovery_back", status[4] === 1'b1 && status[3:0] == TRACK && lol_count == count
                                && dut.integ / 1024.0 > code - 0.5 && dut.integ / 1024.0 < code + 0.5,
          $sformatf("status %02h integral %.2f", status, dut.integ / 1024.0));

    $display("step: hold");
    write(ADDR_CTRL, CTRL_BYPASS);
    held = dut.integ;
    ring.shift_units = 2.0;
    repeat (600) next_cycle();
    check("hold_freezes_integral", dut.integ == held && status[3:0] == TRACK,
          $sformatf("integral %05h held %05h", dut.integ, held));
    write(ADDR_CTRL, CTRL_BYPASS | CTRL_RUN);
    // Wait for the flag, which the slew out of hold clears and a later quiet window sets again
    cycles = 0;
    while (!status[4] && cycles < 1500) begin
      next_cycle();
      cycles++;
    end
    check("run_resumes", dut.integ != held && status[4],
          $sformatf("integral %.3f, lock after %0d cycles", dut.integ / 1024.0, cycles));

    $display("step: lol on a count error in hold, with no relock");
    write(ADDR_CTRL, CTRL_BYPASS | CTRL_RELOCK);
    held = dut.integ;
    count = lol_count;
    search_seen = 1'b0;
    ring.shift_units = 4000.0;
    repeat (800) next_cycle();
    check("lol_count_error_in_hold", status[5] === 1'b1 && !status[4] && lol_count == count + 1,
          $sformatf("status %02h", status));
    repeat (600) next_cycle();
    check("hold_never_relocks", status[3:0] == TRACK && !status[4] && !search_seen && dut.integ == held,
          $sformatf("status %02h integral %05h held %05h", status, dut.integ, held));
    ring.shift_units = 0.0;

    $display("step: lol on a saturated integral and auto-relock");
    place_target(93, 32.0, 10);
    write(ADDR_CTRL, 32'h0);
    start_loop(CTRL_RUN | CTRL_RELOCK);
    wait_lock(2000);
    check("relock_case_locks", status[4] === 1'b1, $sformatf("status %02h band %0d", status, band));
    start_band = band;
    count = lol_count;
    // Hold the band, so that no band step can take up the shift
    write(ADDR_BAND_PRESET, OVERRIDE | start_band);
    ring.shift_units = -60.0;
    reacquire_seen = 1'b0;
    cycles = 0;
    while (lol_count == count && cycles < 20000) begin
      next_cycle();
      cycles++;
    end
    check("lol_fast_beyond_reach", reacquire_seen && cycles <= 2000, $sformatf("lol after %0d cycles", cycles));
    // Free the band once the automatic restart trims on the held band
    cycles = 0;
    while (status[3:0] != TRIM && cycles < 2000) begin
      next_cycle();
      cycles++;
    end
    write(ADDR_BAND_PRESET, start_band);
    repeat (20000 - cycles) next_cycle();
    check("lol_on_rail", lol_count == count + 1, $sformatf("lol events %0d", lol_count - count));
    check("auto_relock_restarts", cycles < 2000 && status[4] && status[5] && band != start_band,
          $sformatf("status %02h band %0d from %0d", status, band, start_band));
    ring.shift_units = 0.0;

    $display("step: bypass");
    place_target(93, 30.5, 10);
    write(ADDR_BAND_PRESET, 93);
    write(ADDR_PTRIM_PRESET, 14);
    write(ADDR_INTEG_PRESET, 30 << 10);
    write(ADDR_KI, 4);
    write(ADDR_CTRL, CTRL_RUN);
    psel = 1'b1; pwrite = 1'b1; paddr = ADDR_CTRL; pwdata = CTRL_START | CTRL_BYPASS | CTRL_RUN;
    next_cycle();
    penable = 1'b1;
    next_cycle();
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    foreach (state_cycles[i]) state_cycles[i] = 0;
    check("bypass_start_pulse", dut.start === 1'b1 && div_rst === 1'b0, $sformatf("start %b", dut.start));
    // The sequencer takes the start on the next edge, loads m one edge later and releases one edge after that
    next_cycle();
    check("bypass_load", status[3:0] == LOAD && div_rst && band == 93 && ptrim == 14 && dut.integ == (30 << 10),
          $sformatf("status %02h div_rst %b", status, div_rst));
    next_cycle();
    check("bypass_ratio_under_reset", status[3:0] == LOAD && div_rst && !pen && m == 4'd10,
          $sformatf("status %02h div_rst %b m %0d", status, div_rst, m));
    next_cycle();
    check("bypass_release_in_one_cycle", status[3:0] == ACQUIRE && dut.sequencer.gain == 4'd1 && !div_rst && pen
                                         && ref_en && div_en,
          $sformatf("status %02h div_rst %b pen %b gain %0d", status, div_rst, pen, dut.sequencer.gain));
    lock_seen_at = -1;
    cycles_from_start = 3;
    wait_lock(1000);
    // Acquire raises the gain from 1 to 4 in three dwells of 16 or more
    check("bypass_acquires_then_tracks", state_cycles[ACQUIRE] >= 48 && status[3:0] == TRACK
                                         && state_cycles[REACQUIRE] == 0,
          $sformatf("acquire cycles %0d, status %02h", state_cycles[ACQUIRE], status));
    check("bypass_locks", status[4] === 1'b1 && lock_seen_at <= state_cycles[ACQUIRE] + 300,
          $sformatf("lock at %0d, %0d of them in acquire", lock_seen_at, state_cycles[ACQUIRE]));

    $display("step: overrides");
    place_target(93, 30.0, 10);
    write(ADDR_BAND_PRESET, OVERRIDE | 93);
    write(ADDR_PTRIM_PRESET, OVERRIDE | 14);
    start_loop(CTRL_RUN);
    wait_lock(1500);
    check("override_skips_search_and_trim", status[4] && !search_seen && !trim_seen && band == 93 && ptrim == 14,
          $sformatf("status %02h band %0d ptrim %0d", status, band, ptrim));
    write(ADDR_INTEG_PRESET, OVERRIDE | (20 << 10));
    repeat (50) next_cycle();
    check("override_forces_integral", dut.integ == (20 << 10), $sformatf("integral %05h", dut.integ));
    write(ADDR_BAND_PRESET, 93);
    write(ADDR_PTRIM_PRESET, 14);
    write(ADDR_INTEG_PRESET, OVERRIDE | (30 << 10));
    start_loop(CTRL_RUN);
    // A forced integral leaves a constant sign, so this case waits for track rather than lock
    wait (status[3:0] == TRACK);
    repeat (100) next_cycle();
    check("override_integral_cold_start", status[3:0] == TRACK && dut.integ == (30 << 10)
                                          && state_cycles[ACQUIRE] == 0,
          $sformatf("status %02h band %0d ptrim %0d integral %05h acquire cycles %0d error %.1f", status, band, ptrim, dut.integ, state_cycles[ACQUIRE], ring.last_error));
    write(ADDR_INTEG_PRESET, 30 << 10);

    $display("step: low gain never sets lock");
    write(ADDR_KI, 2);
    place_target(93, 30.0, 10);
    cycles_from_start = 0;
    start_loop(CTRL_RUN | CTRL_BYPASS);
    repeat (1500) next_cycle();
    check("no_lock_at_gain_2", !status[4] && status[3:0] == TRACK, $sformatf("status %02h", status));
    write(ADDR_KI, 4);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "closed-loop test failed");
    $finish;
  end

endmodule
