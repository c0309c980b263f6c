// Control logic self-checking test
`timescale 1ps/1ps
module coctick_ctrl_tb;

  localparam int REF_HALF = 2000;

  localparam logic [7:0] ADDR_CTRL         = 8'h00;
  localparam logic [7:0] ADDR_NDIV         = 8'h04;
  localparam logic [7:0] ADDR_KI           = 8'h08;
  localparam logic [7:0] ADDR_TRIM_RATIO   = 8'h0C;
  localparam logic [7:0] ADDR_BAND_PRESET  = 8'h10;
  localparam logic [7:0] ADDR_PTRIM_PRESET = 8'h14;
  localparam logic [7:0] ADDR_INTEG_PRESET = 8'h18;
  localparam logic [7:0] ADDR_STATUS       = 8'h1C;
  localparam logic [7:0] ADDR_BAND         = 8'h20;
  localparam logic [7:0] ADDR_PTRIM        = 8'h24;
  localparam logic [7:0] ADDR_INTEG        = 8'h28;
  localparam logic [7:0] ADDR_LOCK_CYCLES  = 8'h2C;
  localparam logic [7:0] ADDR_DIV_COUNT    = 8'h30;
  localparam logic [7:0] ADDR_GROUP_ENTRY  = 8'h34;
  localparam logic [7:0] ADDR_BAND_LSB     = 8'h38;
  localparam logic [7:0] ADDR_GROUP_FAST   = 8'h3C;
  localparam logic [7:0] ADDR_ACQUIRE      = 8'h40;
  localparam logic [7:0] ADDR_GROUP_WORTH  = 8'h50;
  localparam logic [7:0] ADDR_WORTH_FAST   = 8'h54;
  localparam logic [7:0] ADDR_TRACK_STEPS  = 8'h58;
  localparam logic [7:0] ADDR_MATCH_SLOW_0 = 8'h5C;
  localparam logic [7:0] ADDR_MATCH_FAST_2 = 8'h70;

  localparam logic [31:0] CTRL_RUN    = 32'h1;
  localparam logic [31:0] CTRL_START  = 32'h2;
  localparam logic [31:0] CTRL_BYPASS = 32'h8;
  localparam logic [31:0] OVERRIDE    = 32'h8000_0000;

  // Acquire register words: dwell 16 at gain 1, and a gain above any KI
  localparam logic [31:0] ACQUIRE_RESET = 32'h0000_1001;
  localparam logic [31:0] ACQUIRE_NONE  = 32'h0000_100F;

  // Reset group entries, crossing worths and band LSB, field d in byte d
  localparam logic [31:0] ENTRY_SLOW_RESET = 32'h0008_0A0B;
  localparam logic [31:0] ENTRY_FAST_RESET = 32'h0035_3131;
  localparam logic [31:0] WORTH_SLOW_RESET = 32'h002F_2034;
  localparam logic [31:0] WORTH_FAST_RESET = 32'h0017_2F1C;

  // State codes
  localparam logic [3:0] TRACK     = 4'd2;
  localparam logic [3:0] ACQUIRE   = 4'd6;
  localparam logic [3:0] REACQUIRE = 4'd8;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        early   = 1'b0;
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
  logic [7:0] forced_band = 8'h0;
  logic       div_running = 1'b0;

  // Accept every gain, so the integral path runs at coarse and out-of-range gains
  coctick_ctrl #(.KI_LEAST(4'd0), .KI_MOST(4'd15)) dut (.*);

  always #(REF_HALF) ref_clk = ~ref_clk;

  // Divider clock at the reference rate while a case needs lock
  always begin
    wait (div_running);
    #(REF_HALF / 2) div_clk = 1'b1;
    #(REF_HALF) div_clk = 1'b0;
    #(REF_HALF / 2);
  end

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

  // Drive inputs just after a rising edge
  task automatic next_cycle();
    @(posedge ref_clk);
    #100;
  endtask

  task automatic apb_write(input logic [7:0] addr, input logic [31:0] data, output logic error);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = addr;
    pwdata  = data;
    next_cycle();
    penable = 1'b1;
    #100;
    error = pslverr;
    next_cycle();
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] addr, output logic [31:0] data, output logic error);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = addr;
    next_cycle();
    penable = 1'b1;
    #100;
    data  = prdata;
    error = pslverr;
    next_cycle();
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write(input logic [7:0] addr, input logic [31:0] data);
    logic error;
    apb_write(addr, data, error);
    if (error !== 1'b0) begin
      failed++;
      $display("FAIL write %02h gave pslverr", addr);
    end
  endtask

  task automatic read(input logic [7:0] addr, output logic [31:0] data);
    logic error;
    apb_read(addr, data, error);
    if (error !== 1'b0) begin
      failed++;
      $display("FAIL read %02h gave pslverr", addr);
    end
  endtask

  // Compare a register with its expected value
  task automatic check_read(input string name, input logic [7:0] addr, input logic [31:0] expected);
    logic [31:0] data;
    read(addr, data);
    check(name, data === expected, $sformatf("read %08h expected %08h", data, expected));
  endtask

  function automatic int count_ones(input logic [63:0] value);
    int total = 0;
    for (int i = 0; i < 64; i++) total += (value[i] === 1'b1);
    return total;
  endfunction

  function automatic logic is_thermometer(input logic [63:0] value, input int units);
    for (int i = 0; i < 64; i++) begin
      if (value[i] !== (i < units)) return 1'b0;
    end
    return 1'b1;
  endfunction

  // Compare the frequency-order neighbours of a band
  task automatic check_steps(input string name, input logic [7:0] from, input logic [8:0] slower,
                             input logic [8:0] faster);
    forced_band = from;
    force dut.sequencer.band = forced_band;
    #10;
    check(name, dut.sequencer.slower_band === slower && dut.sequencer.faster_band === faster,
          $sformatf("band %0d slower %03h faster %03h", from, dut.sequencer.slower_band, dut.sequencer.faster_band));
    release dut.sequencer.band;
  endtask

  // Start tracking from the presets
  // An acquire gain above any KI makes the bypass skip acquire, so the
  // integral steps at the tested gain from the first cycle.
  task automatic start_from(input logic [16:0] integ_preset, input logic [3:0] gain, input logic run);
    write(ADDR_INTEG_PRESET, integ_preset);
    write(ADDR_KI, gain);
    write(ADDR_ACQUIRE, ACQUIRE_NONE);
    write(ADDR_CTRL, CTRL_START | CTRL_BYPASS | (run ? CTRL_RUN : 32'h0));
    repeat (3) next_cycle();
  endtask

  task automatic run_cycles(input logic sign, input int cycles);
    early = sign;
    repeat (cycles) next_cycle();
  endtask

  // Turn the sign each cycle until the state changes, watching the gain rise by ones
  task automatic turn_signs_through(input logic [3:0] from_state, input int limit, output int cycles,
                                    output logic rising);
    logic [3:0] last_gain;
    cycles    = 0;
    rising    = 1'b1;
    last_gain = dut.sequencer.gain;
    while (status[3:0] == from_state && cycles < limit) begin
      early = ~early;
      next_cycle();
      cycles++;
      if (dut.sequencer.gain != last_gain && dut.sequencer.gain != last_gain + 4'd1) rising = 1'b0;
      last_gain = dut.sequencer.gain;
    end
  endtask

  // Count dither pulses over a window in hold
  task automatic dither_average(input logic [16:0] code, output int pulses);
    start_from(code, 4'd4, 1'b0);
    pulses = 0;
    repeat (1024) begin
      next_cycle();
      pulses += dith;
    end
  endtask

  initial begin
    logic [31:0] data;
    logic [31:0] previous;
    logic        error;
    int          pulses;
    int          ones;
    int          cycles;
    logic        rising;
    logic        lol_on_signs;
    logic        dith_seen;

    $display("step: reset");
    rst_n = 1'b0;
    repeat (5) next_cycle();
    rst_n = 1'b1;
    repeat (4) next_cycle();

    $display("step: reset values");
    check_read("reset_ndiv", ADDR_NDIV, 32'd10);
    check_read("reset_ki", ADDR_KI, 32'd10);
    check_read("reset_trim_ratio", ADDR_TRIM_RATIO, {16'd0, 8'd20, 8'd25});
    check_read("reset_integ_preset", ADDR_INTEG_PRESET, 32'h8000);
    check_read("reset_integ", ADDR_INTEG, 32'h8000);
    check_read("reset_status_idle", ADDR_STATUS, 32'h0);
    check_read("reset_lock_cycles", ADDR_LOCK_CYCLES, 32'h0);
    check_read("reset_group_entry", ADDR_GROUP_ENTRY, ENTRY_SLOW_RESET);
    check_read("reset_band_lsb", ADDR_BAND_LSB, 32'd35);
    check_read("reset_group_entry_fast", ADDR_GROUP_FAST, ENTRY_FAST_RESET);
    check_read("reset_group_worth", ADDR_GROUP_WORTH, WORTH_SLOW_RESET);
    check_read("reset_group_worth_fast", ADDR_WORTH_FAST, WORTH_FAST_RESET);
    check_read("reset_track_steps", ADDR_TRACK_STEPS, 32'h0);
    check_read("reset_match_slow_0", ADDR_MATCH_SLOW_0, 32'h0007_0909);
    check_read("reset_match_fast_0", ADDR_MATCH_FAST_2 - 8'h8, 32'h0036_0032);
    check_read("reset_match_fast_2", ADDR_MATCH_FAST_2, 32'h0039_3535);
    check_read("reset_acquire", ADDR_ACQUIRE, 32'h0000_1001);
    check("reset_outputs", div_rst && !pen && !fdn && ref_en && div_en && m == 4'd10
                           && is_thermometer(therm, 32) && !dith && pready);

    $display("step: register read and write");
    write(ADDR_NDIV, 32'h9);
    check_read("rw_ndiv", ADDR_NDIV, 32'h9);
    check("rw_ndiv_waits_for_start", m == 4'd10, $sformatf("m %0d", m));
    previous = 32'd9;
    for (int ratio = 0; ratio < 16; ratio++) begin
      apb_write(ADDR_NDIV, 32'(ratio), error);
      read(ADDR_NDIV, data);
      if (ratio >= 8 && ratio <= 12) begin
        check($sformatf("rw_ndiv_%0d", ratio), error === 1'b0 && data == 32'(ratio),
              $sformatf("pslverr %b read %0d", error, data));
        previous = 32'(ratio);
      end else begin
        check($sformatf("rw_ndiv_%0d_refused", ratio), error === 1'b1 && data == previous,
              $sformatf("pslverr %b read %0d, kept %0d", error, data, previous));
      end
    end
    // A word whose low bits fall in range is refused too
    apb_write(ADDR_NDIV, 32'h0000_001A, error);
    check_read("rw_ndiv_wide_word_refused", ADDR_NDIV, 32'd12);
    check("rw_ndiv_wide_word_answer", error === 1'b1);
    apb_write(ADDR_NDIV, 32'hFFFF_FFF9, error);
    check("rw_ndiv_high_bits_answer", error === 1'b1);
    check("rw_ndiv_m_kept", m == 4'd10, $sformatf("m %0d", m));
    write(ADDR_NDIV, 32'd10);
    write(ADDR_KI, 32'h7);
    check_read("rw_ki", ADDR_KI, 32'h7);
    write(ADDR_TRIM_RATIO, 32'hABCD_1218);
    check_read("rw_trim_ratio", ADDR_TRIM_RATIO, 32'h1218);
    write(ADDR_BAND_PRESET, 32'h1234_56A5);
    check_read("rw_band_preset", ADDR_BAND_PRESET, 32'hA5);
    write(ADDR_PTRIM_PRESET, 32'hFFFF_FFF7);
    check_read("rw_ptrim_preset", ADDR_PTRIM_PRESET, 32'h8000_0017);
    write(ADDR_INTEG_PRESET, 32'hFFFE_4321);
    check_read("rw_integ_preset", ADDR_INTEG_PRESET, 32'h8000_4321);
    write(ADDR_INTEG_PRESET, 32'h7FFE_8000);
    check_read("rw_integ_preset_no_override", ADDR_INTEG_PRESET, 32'h0_8000);
    write(ADDR_BAND_PRESET, 32'h8000_0033);
    check_read("rw_band_override", ADDR_BAND_PRESET, 32'h8000_0033);
    write(ADDR_BAND_PRESET, 32'h0000_00A5);
    write(ADDR_PTRIM_PRESET, 32'hC000_0009);
    check_read("rw_ptrim_override", ADDR_PTRIM_PRESET, 32'h8000_0009);
    write(ADDR_PTRIM_PRESET, 32'h17);
    write(ADDR_GROUP_ENTRY, 32'hFFFF_FFFF);
    check_read("rw_group_entry", ADDR_GROUP_ENTRY, 32'h003F_3F3F);
    write(ADDR_BAND_LSB, 32'hFFFF_FFA1);
    check_read("rw_band_lsb", ADDR_BAND_LSB, 32'h21);
    write(ADDR_GROUP_FAST, 32'h1234_5678);
    check_read("rw_group_entry_fast", ADDR_GROUP_FAST, 32'h0034_1638);
    write(ADDR_GROUP_WORTH, 32'hFFFF_FFFF);
    check_read("rw_group_worth", ADDR_GROUP_WORTH, 32'h007F_7F7F);
    write(ADDR_WORTH_FAST, 32'h1234_5678);
    check_read("rw_group_worth_fast", ADDR_WORTH_FAST, 32'h0034_5678);
    write(ADDR_MATCH_SLOW_0 + 8'h4, 32'h1234_5678);
    check_read("rw_match_slow_1", ADDR_MATCH_SLOW_0 + 8'h4, 32'h0034_1638);
    check_read("rw_match_slow_0_kept", ADDR_MATCH_SLOW_0, 32'h0007_0909);
    write(ADDR_MATCH_SLOW_0 + 8'h4, 32'h0006_0809);
    write(ADDR_MATCH_FAST_2, 32'hFFFF_FFFF);
    check_read("rw_match_fast_2", ADDR_MATCH_FAST_2, 32'h003F_3F3F);
    check_read("rw_match_fast_1_kept", ADDR_MATCH_FAST_2 - 8'h4, 32'h0037_3433);
    write(ADDR_MATCH_FAST_2, 32'h0039_3535);
    write(ADDR_TRACK_STEPS, 32'hFFFF_FFFF);
    check_read("rw_read_only_track_steps", ADDR_TRACK_STEPS, 32'h0);
    write(ADDR_GROUP_WORTH, WORTH_SLOW_RESET);
    write(ADDR_WORTH_FAST, WORTH_FAST_RESET);
    write(ADDR_ACQUIRE, 32'hFFFF_A5F3);
    check_read("rw_acquire", ADDR_ACQUIRE, 32'h0000_A503);
    write(ADDR_ACQUIRE, 32'h0000_1001);
    write(ADDR_GROUP_ENTRY, ENTRY_SLOW_RESET);
    write(ADDR_GROUP_FAST, ENTRY_FAST_RESET);
    write(ADDR_CTRL, 32'h5);
    check_read("rw_ctrl_start_reads_zero", ADDR_CTRL, 32'h5);
    check_read("rw_ctrl_no_start", ADDR_STATUS, 32'h0);
    check("rw_ctrl_divider_held", div_rst);
    write(ADDR_CTRL, 32'h1);
    write(ADDR_BAND, 32'hFF);
    write(ADDR_INTEG, 32'h0);
    check_read("rw_read_only_band", ADDR_BAND, 32'h80);
    check_read("rw_read_only_integ", ADDR_INTEG, 32'h8000);

    $display("step: unknown address");
    apb_read(8'h74, data, error);
    check("unknown_read_74", error === 1'b1 && data == 32'h0);
    apb_read(8'hFC, data, error);
    check("unknown_read_fc", error === 1'b1);
    apb_read(8'h05, data, error);
    check("unknown_read_misaligned", error === 1'b1);
    apb_write(8'h78, 32'hFFFF_FFFF, error);
    check("unknown_write_78", error === 1'b1);
    apb_write(8'h06, 32'h3, error);
    check("unknown_write_misaligned", error === 1'b1);
    check_read("unknown_write_ignored", ADDR_NDIV, 32'd10);
    apb_read(ADDR_KI, data, error);
    check("known_no_error", error === 1'b0 && pready === 1'b1);

    $display("step: band steps in frequency order");
    check_steps("default_entries", 8'd63, 9'h100 | 9'd75, 9'h100 | 9'd62);
    check_steps("default_entries", 8'd64, 9'h100 | 9'd65, 9'h100 | 9'd49);
    check_steps("default_entries", 8'd127, 9'h100 | 9'd138, 9'h100 | 9'd126);
    check_steps("default_entries", 8'd128, 9'h100 | 9'd129, 9'h100 | 9'd113);
    check_steps("default_entries", 8'd191, 9'h100 | 9'd200, 9'h100 | 9'd190);
    check_steps("default_entries", 8'd192, 9'h100 | 9'd193, 9'h100 | 9'd181);
    check_steps("band_ends", 8'd0, 9'h100 | 9'd1, 9'd0);
    check_steps("band_ends", 8'd255, 9'd255, 9'h100 | 9'd254);
    write(ADDR_GROUP_ENTRY, {8'd0, 8'd30, 8'd20, 8'd10});
    write(ADDR_GROUP_FAST, {8'd0, 8'd40, 8'd45, 8'd50});
    check_steps("written_entries", 8'd63, 9'h100 | 9'd74, 9'h100 | 9'd62);
    check_steps("written_entries", 8'd127, 9'h100 | 9'd148, 9'h100 | 9'd126);
    check_steps("written_entries", 8'd191, 9'h100 | 9'd222, 9'h100 | 9'd190);
    check_steps("written_entries", 8'd64, 9'h100 | 9'd65, 9'h100 | 9'd50);
    check_steps("written_entries", 8'd128, 9'h100 | 9'd129, 9'h100 | 9'd109);
    check_steps("written_entries", 8'd192, 9'h100 | 9'd193, 9'h100 | 9'd168);
    write(ADDR_GROUP_ENTRY, ENTRY_SLOW_RESET);
    write(ADDR_GROUP_FAST, ENTRY_FAST_RESET);

    $display("step: start without calibration bypass");
    write(ADDR_CTRL, CTRL_START | CTRL_RUN);
    next_cycle();
    check("search_starts", status == 8'h3 && div_rst && !pen && !ref_en && band == 8'h80
                           && dut.integ == 17'h8000, $sformatf("status %02h band %02h", status, band));
    next_cycle();
    check("search_holds_divider_for_ratio", status == 8'h3 && div_rst && !ref_en && m == 4'd10,
          $sformatf("div_rst %b ref_en %b m %0d", div_rst, ref_en, m));
    next_cycle();
    check("search_releases", status == 8'h3 && !div_rst && !ref_en && !div_en,
          $sformatf("div_rst %b ref_en %b div_en %b", div_rst, ref_en, div_en));
    // Without divider edges each compare times out and reads a slow ring
    // Band 0 is checked on its slow side and then on its fast side.
    repeat (600) next_cycle();
    check("search_without_divider_fails", status == 8'h47 && div_rst && ref_en && div_en,
          $sformatf("status %02h band %02h", status, band));

    $display("step: start from presets");
    write(ADDR_BAND_PRESET, 32'h5A);
    write(ADDR_PTRIM_PRESET, 32'h0B);
    write(ADDR_INTEG_PRESET, 32'h5400);
    write(ADDR_KI, 32'd4);
    early = 1'b0;
    write(ADDR_CTRL, CTRL_START | CTRL_BYPASS);
    next_cycle();
    check("load_state", status == 8'h1 && div_rst && !pen && band == 8'h5A && ptrim == 5'h0B
                        && dut.integ == 17'h5400 && is_thermometer(therm, 21));
    next_cycle();
    check("load_holds_divider_for_ratio", status == 8'h1 && div_rst && !pen,
          $sformatf("status %02h div_rst %b pen %b", status, div_rst, pen));
    next_cycle();
    check("acquire_state", status == 8'h6 && !div_rst && pen && dut.sequencer.gain == 4'd1,
          $sformatf("status %02h gain %0d", status, dut.sequencer.gain));
    check_read("status_register_mirror", ADDR_STATUS, {24'd0, status});
    check_read("read_back_band", ADDR_BAND, 32'h5A);
    check_read("read_back_ptrim", ADDR_PTRIM, 32'h0B);
    check_read("read_back_integ", ADDR_INTEG, 32'h5400);

    $display("step: bypass acquires from the presets, then tracks");
    // Hold the sign the acquire saw last, so the first running cycle is no reversal
    early = 1'b1;
    repeat (2) next_cycle();
    write(ADDR_CTRL, CTRL_BYPASS | CTRL_RUN);
    run_cycles(1'b1, 20);
    check("bypass_acquire_waits_for_reversal", status == 8'h6 && dut.sequencer.gain == 4'd1
                                               && band == 8'h5A && dut.integ == 17'h5400 - 20 * 512,
          $sformatf("status %02h gain %0d band %02h integ %05h", status, dut.sequencer.gain, band, dut.integ));
    // Three dwells that each see a reversal raise the gain from 1 to 4, and
    // the first of them has 4 of its 16 cycles behind it
    turn_signs_through(ACQUIRE, 200, cycles, rising);
    check("bypass_ramps_to_track", status == 8'h2 && dut.sequencer.gain == 4'd4 && rising
                                   && cycles >= 42 && cycles <= 46 && band == 8'h5A,
          $sformatf("status %02h gain %0d after %0d cycles, rising %b", status, dut.sequencer.gain, cycles, rising));
    write(ADDR_INTEG_PRESET, OVERRIDE | 32'h5400);
    write(ADDR_CTRL, CTRL_START | CTRL_BYPASS | CTRL_RUN);
    repeat (3) next_cycle();
    check("bypass_forced_integral_skips_acquire", status == 8'h2 && dut.integ == 17'h5400,
          $sformatf("status %02h integ %05h", status, dut.integ));
    write(ADDR_INTEG_PRESET, 32'h5400);

    $display("step: accumulation sign");
    start_from(17'h8000, 4'd4, 1'b1);
    previous = dut.integ;
    run_cycles(1'b1, 32);
    data = dut.integ;
    check("early_lowers_code", data == previous - 32 * 64,
          $sformatf("integ %05h from %05h", data, previous));
    run_cycles(1'b0, 64);
    check("late_raises_code", dut.integ == data + 64 * 64,
          $sformatf("integ %05h", dut.integ));
    check("therm_follows_code", is_thermometer(therm, dut.integ[16:10]),
          $sformatf("ones %0d", count_ones(therm)));

    $display("step: gain");
    start_from(17'h8000, 4'd10, 1'b1);
    run_cycles(1'b0, 10);
    check("gain_10_step", dut.integ == 17'h8000 + 10, $sformatf("integ %05h", dut.integ));
    start_from(17'h8000, 4'd15, 1'b1);
    run_cycles(1'b0, 10);
    check("gain_clamped_to_10", dut.integ == 17'h8000 + 10, $sformatf("integ %05h", dut.integ));
    start_from(17'h8000, 4'd0, 1'b1);
    run_cycles(1'b1, 3);
    check("gain_0_step", dut.integ == 17'h8000 - 3 * 1024, $sformatf("integ %05h", dut.integ));

    $display("step: saturation at 0");
    // Hold the band, so that no track band step leaves the rail
    write(ADDR_BAND_PRESET, OVERRIDE | 32'h80);
    start_from(17'h0133, 4'd0, 1'b1);
    run_cycles(1'b1, 1);
    check("saturate_low_partial_step", dut.integ == 17'h0, $sformatf("integ %05h", dut.integ));
    run_cycles(1'b1, 40);
    check("saturate_low_holds", dut.integ == 17'h0 && therm == 64'h0 && !dith);
    run_cycles(1'b0, 1);
    check("leave_low_rail", dut.integ == 17'h0400 && is_thermometer(therm, 1));

    $display("step: saturation at 64");
    start_from(17'h8000, 4'd0, 1'b1);
    dith_seen = 1'b0;
    early = 1'b0;
    repeat (80) begin
      next_cycle();
      if (dut.integ == 17'h10000) dith_seen |= dith;
    end
    check("saturate_high", dut.integ == 17'h10000 && therm == {64{1'b1}} && !dith_seen,
          $sformatf("integ %05h", dut.integ));
    check_read("saturate_high_reads", ADDR_INTEG, 32'h10000);
    start_from(17'hFF80, 4'd4, 1'b1);
    run_cycles(1'b0, 3);
    check("saturate_high_partial_step", dut.integ == 17'h10000, $sformatf("integ %05h", dut.integ));
    start_from(17'h1FFFF, 4'd4, 1'b0);
    check("preset_clamped_to_64", dut.integ == 17'h10000 && therm == {64{1'b1}});
    run_cycles(1'b1, 20);
    check("dith_low_at_64", !dith);
    write(ADDR_BAND_PRESET, 32'h80);

    $display("step: hold");
    start_from(17'h6155, 4'd2, 1'b1);
    run_cycles(1'b1, 4);
    write(ADDR_CTRL, CTRL_BYPASS);
    previous = dut.integ;
    dith_seen = 1'b0;
    repeat (50) begin
      early = ~early;
      next_cycle();
      dith_seen |= dith;
    end
    check("hold_freezes", dut.integ == previous && status == 8'h2,
          $sformatf("integ %05h held %05h", dut.integ, previous));
    check("hold_keeps_dither", dith_seen);
    write(ADDR_CTRL, CTRL_BYPASS | CTRL_RUN);
    run_cycles(1'b0, 4);
    check("run_resumes", dut.integ == previous + 4 * 256, $sformatf("integ %05h", dut.integ));

    $display("step: dither average");
    for (int k = 0; k < 6; k++) begin
      int fraction;
      case (k)
        0: fraction = 0;
        1: fraction = 1;
        2: fraction = 341;
        3: fraction = 512;
        4: fraction = 700;
        default: fraction = 1023;
      endcase
      dither_average({7'd20, fraction[9:0]}, pulses);
      check("dither_average", pulses >= fraction - 1 && pulses <= fraction + 1,
            $sformatf("fraction %0d pulses %0d", fraction, pulses));
    end

    $display("step: restart from track");
    start_from(17'h8000, 4'd4, 1'b1);
    write(ADDR_CTRL, CTRL_START | CTRL_BYPASS | CTRL_RUN);
    next_cycle();
    check("restart_clears_divider", div_rst && !pen && status == 8'h1);
    repeat (2) next_cycle();
    check("restart_releases", !div_rst && pen && status == 8'h2);

    $display("step: slew recovery in track");
    // Lock needs 256 divider edges in each window
    div_running = 1'b1;
    start_from(17'h8000, 4'd6, 1'b1);
    write(ADDR_ACQUIRE, ACQUIRE_RESET);
    // Turning signs keep the net count at zero, so lock sets and no slew is seen
    turn_signs_through(TRACK, 600, cycles, rising);
    check("turning_signs_lock_without_slew", status == 8'h12 && cycles == 600 && dut.sequencer.gain == 4'd6,
          $sformatf("status %02h after %0d cycles", status, cycles));
    // A net count of 208 equal signs ends the track and clears lock, whatever the window
    early = 1'b1;
    cycles = 0;
    while (status[3:0] == TRACK && cycles < 600) begin
      next_cycle();
      cycles++;
    end
    check("slew_drops_gain", status == 8'h08 && dut.sequencer.gain == 4'd1 && cycles >= 207 && cycles <= 209,
          $sformatf("status %02h gain %0d after %0d cycles, integral %.2f", status, dut.sequencer.gain, cycles,
                    dut.integ / 1024.0));
    check_read("slew_reads_reacquire", ADDR_STATUS, 32'h08);
    // Five reversing dwells of 16 raise the gain from 1 to 6
    turn_signs_through(REACQUIRE, 200, cycles, rising);
    check("slew_ramps_back", status == 8'h02 && dut.sequencer.gain == 4'd6 && rising && cycles >= 78 && cycles <= 82,
          $sformatf("status %02h gain %0d after %0d cycles, rising %b", status, dut.sequencer.gain, cycles, rising));
    // Lock is judged afresh over a whole window in track
    turn_signs_through(TRACK, 200, cycles, rising);
    check("slew_no_lock_within_a_window", status == 8'h02, $sformatf("status %02h", status));
    turn_signs_through(TRACK, 100, cycles, rising);
    check("slew_relocks_after_a_window", status == 8'h12, $sformatf("status %02h", status));
    // With the band held, equal signs drive the integral to its rail, and only the rail trips lol
    write(ADDR_BAND_PRESET, OVERRIDE | 32'h5A);
    early = 1'b1;
    cycles = 0;
    while (!status[5] && cycles < 2000) begin
      next_cycle();
      cycles++;
    end
    lol_on_signs = status[5] && dut.integ != 17'h0;
    // Recovery with the band held takes no band step, even on the rail
    check("slew_to_rail_fires_lol", status[5] && !status[4] && !lol_on_signs && status[3:0] == REACQUIRE
                                    && cycles <= 700 && band == 8'h5A,
          $sformatf("status %02h after %0d cycles, integ %05h band %02h", status, cycles, dut.integ, band));
    // lol stays until a one is written to its STATUS bit
    write(ADDR_STATUS, 32'hDF);
    next_cycle();
    check("lol_kept_on_a_zero", status[5] === 1'b1, $sformatf("status %02h", status));
    write(ADDR_STATUS, 32'h20);
    next_cycle();
    check("lol_cleared_on_a_one", status[5] === 1'b0, $sformatf("status %02h", status));
    // With no band step left, a dwell of 16 on the rail gives up with the divider held
    repeat (16) next_cycle();
    check("recovery_rail_gives_up", status == 8'h47 && div_rst && !pen, $sformatf("status %02h", status));
    start_from(17'h8000, 4'd6, 1'b1);
    write(ADDR_ACQUIRE, ACQUIRE_RESET);
    write(ADDR_CTRL, CTRL_BYPASS);
    previous = dut.integ;
    run_cycles(1'b1, 600);
    check("hold_never_slews", status[3:0] == TRACK && dut.integ == previous,
          $sformatf("status %02h integ %05h held %05h", status, dut.integ, previous));
    write(ADDR_KI, 32'd1);
    write(ADDR_CTRL, CTRL_BYPASS | CTRL_RUN);
    run_cycles(1'b1, 40);
    run_cycles(1'b0, 560);
    check("no_slew_recovery_at_acquire_gain", status[3:0] == TRACK, $sformatf("status %02h", status));
    write(ADDR_ACQUIRE, ACQUIRE_RESET);
    write(ADDR_BAND_PRESET, 32'h5A);
    div_running = 1'b0;
    #(4 * REF_HALF);

    $display("step: divider edges in a window");
    // Release the divider clock reset with two edges first
    for (int i = 0; i < 2; i++) begin
      #1300 div_clk = 1'b1;
      #1300 div_clk = 1'b0;
    end
    for (int k = 0; k < 2; k++) begin
      int edges;
      edges = (k == 0) ? 37 : 300;
      @(posedge dut.lock_detector.window_end);
      next_cycle();
      for (int i = 0; i < edges; i++) begin
        #1500 div_clk = 1'b1;
        #1500 div_clk = 1'b0;
      end
      @(posedge dut.lock_detector.window_end);
      repeat (2) next_cycle();
      read(ADDR_DIV_COUNT, data);
      check("div_count_window", data == edges, $sformatf("count %0d, edges %0d", data, edges));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "control logic test failed");
    $finish;
  end

endmodule
