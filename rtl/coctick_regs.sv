// APB register block
`timescale 1ps/1ps
module coctick_regs #(
  parameter logic [3:0]  NDIV_RESET         = 4'd10,
  parameter logic [3:0]  KI_RESET           = 4'd10,
  parameter logic [7:0]  BAND_PRESET_RESET  = 8'h80,
  parameter logic [4:0]  PTRIM_PRESET_RESET = 5'd16,
  parameter logic [16:0] INTEG_PRESET_RESET = 17'h08000,
  parameter logic [3:0]  ACQUIRE_GAIN_RESET = 4'd1,
  parameter logic [7:0]  ACQUIRE_DWELL_RESET = 8'd16,
  parameter logic        GAIN_ENABLE_RESET  = 1'b1,
  parameter logic [7:0]  GAIN_TARGET_RESET  = 8'd69,
  parameter logic [5:0]  GAIN_DEAD_RESET    = 6'd5,
  parameter logic [3:0]  GAIN_WINDOW_RESET  = 4'd13,
  parameter logic [7:0]  GAIN_QUIET_RESET   = 8'd8,
  parameter logic [3:0]  KI_LEAST           = 4'd10,
  parameter logic [3:0]  KI_MOST            = 4'd10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic [7:0]  status,
  input  logic [7:0]  band,
  input  logic [4:0]  ptrim,
  input  logic [16:0] integ,
  input  logic [9:0]  div_count,
  input  logic [23:0] lock_cycles,
  input  logic [31:0] gain_status,
  input  logic [23:0] gain_cycles,
  input  logic [7:0]  track_steps,
  input  logic [10:0] step_learnt,
  output logic        run,
  output logic        start,
  output logic        auto_relock,
  output logic        cal_bypass,
  output logic [3:0]  ndiv,
  output logic [3:0]  ki,
  output logic [7:0]  trim_wd,
  output logic [7:0]  trim_wr,
  output logic [7:0]  band_preset,
  output logic        band_override,
  output logic [4:0]  ptrim_preset,
  output logic        ptrim_override,
  output logic [16:0] integ_preset,
  output logic        integ_override,
  output logic [17:0] entry_slow,
  output logic [6:0]  band_lsb,
  output logic [17:0] entry_fast,
  output logic [20:0] worth_slow,
  output logic [20:0] worth_fast,
  output logic [53:0] match_slow,
  output logic [53:0] match_fast,
  output logic [3:0]  acquire_gain,
  output logic [7:0]  acquire_dwell,
  output logic        gain_enable,
  output logic [7:0]  gain_target,
  output logic [5:0]  gain_dead,
  output logic [3:0]  gain_window,
  output logic [7:0]  gain_quiet,
  output logic        clear_lol
);

  // Word addresses
  localparam logic [5:0] ADDR_CTRL         = 6'h00;
  localparam logic [5:0] ADDR_NDIV         = 6'h01;
  localparam logic [5:0] ADDR_KI           = 6'h02;
  localparam logic [5:0] ADDR_TRIM_RATIO   = 6'h03;
  localparam logic [5:0] ADDR_BAND_PRESET  = 6'h04;
  localparam logic [5:0] ADDR_PTRIM_PRESET = 6'h05;
  localparam logic [5:0] ADDR_INTEG_PRESET = 6'h06;
  localparam logic [5:0] ADDR_STATUS       = 6'h07;
  localparam logic [5:0] ADDR_BAND         = 6'h08;
  localparam logic [5:0] ADDR_PTRIM        = 6'h09;
  localparam logic [5:0] ADDR_INTEG        = 6'h0A;
  localparam logic [5:0] ADDR_LOCK_CYCLES  = 6'h0B;
  localparam logic [5:0] ADDR_DIV_COUNT    = 6'h0C;
  localparam logic [5:0] ADDR_GROUP_ENTRY  = 6'h0D;
  localparam logic [5:0] ADDR_BAND_LSB     = 6'h0E;
  localparam logic [5:0] ADDR_GROUP_FAST   = 6'h0F;
  localparam logic [5:0] ADDR_ACQUIRE      = 6'h10;
  localparam logic [5:0] ADDR_GAIN_TRIM    = 6'h11;
  localparam logic [5:0] ADDR_GAIN_STATUS  = 6'h12;
  localparam logic [5:0] ADDR_GAIN_CYCLES  = 6'h13;
  localparam logic [5:0] ADDR_GROUP_WORTH  = 6'h14;
  localparam logic [5:0] ADDR_WORTH_FAST   = 6'h15;
  localparam logic [5:0] ADDR_TRACK_STEPS  = 6'h16;
  localparam logic [5:0] ADDR_MATCH_SLOW_0 = 6'h17;
  localparam logic [5:0] ADDR_MATCH_SLOW_2 = 6'h19;
  localparam logic [5:0] ADDR_MATCH_FAST_0 = 6'h1A;
  localparam logic [5:0] ADDR_MATCH_FAST_2 = 6'h1C;

  // Divider ratios M that the NDIV register accepts
  localparam logic [31:0] NDIV_LEAST = 32'd8;
  localparam logic [31:0] NDIV_MOST  = 32'd12;

  // Least gain trim window that GAIN_TRIM accepts, 2^10 pairs
  // The four-bit field holds at most 15, so the longest window is 2^15 pairs.
  localparam logic [3:0] WINDOW_LEAST = 4'd10;

  // Group entries, crossing worths and band LSB of the typical corner
  // Taken from the transistor fits at tt that the model bench wrote in the
  // clean-clone CI run of commit cfe6f4f (python3 -m coctick.plant entries).
  // Field d is the crossing between drive groups d and d + 1; each entry is
  // the code nearest in frequency to one of the landing group's capacitor
  // steps past the group end, and each worth is that crossing's integral
  // change in the landing group's units. The band LSB is the mean
  // capacitor step over the four groups (32.8, 35.6, 35.7 and 35.5 units),
  // rounded.
  localparam logic [5:0] ENTRY_SLOW_RESET_0 = 6'd11;
  localparam logic [5:0] ENTRY_SLOW_RESET_1 = 6'd10;
  localparam logic [5:0] ENTRY_SLOW_RESET_2 = 6'd8;
  localparam logic [5:0] ENTRY_FAST_RESET_0 = 6'd49;
  localparam logic [5:0] ENTRY_FAST_RESET_1 = 6'd49;
  localparam logic [5:0] ENTRY_FAST_RESET_2 = 6'd53;
  localparam logic [6:0] WORTH_SLOW_RESET_0 = 7'd52;
  localparam logic [6:0] WORTH_SLOW_RESET_1 = 7'd32;
  localparam logic [6:0] WORTH_SLOW_RESET_2 = 7'd47;
  localparam logic [6:0] WORTH_FAST_RESET_0 = 7'd28;
  localparam logic [6:0] WORTH_FAST_RESET_1 = 7'd47;
  localparam logic [6:0] WORTH_FAST_RESET_2 = 7'd23;
  localparam logic [6:0] BAND_LSB_RESET     = 7'd35;
  // Matches for the search's group preference, depth k in bits 18k up
  // (codes 63 - k and k from the end), field d in the six bits at 6d
  localparam logic [53:0] MATCH_SLOW_RESET = {6'd5, 6'd8, 6'd8, 6'd6, 6'd8, 6'd9, 6'd7, 6'd9, 6'd9};
  localparam logic [53:0] MATCH_FAST_RESET = {6'd57, 6'd53, 6'd53, 6'd55, 6'd52, 6'd51, 6'd54, 6'd0, 6'd50};

  logic [5:0]  index;
  logic        aligned;
  logic        known;
  logic        write;
  logic        refused;
  logic [31:0] read_data;
  logic [31:0] entry_slow_word;
  logic [31:0] entry_fast_word;
  logic [31:0] worth_slow_word;
  logic [31:0] worth_fast_word;
  logic        match_index;
  logic [1:0]  match_depth;
  logic [17:0] match_slow_field;
  logic [17:0] match_fast_field;
  logic [7:0]  written_target;
  logic [5:0]  written_dead;
  logic [3:0]  written_window;
  logic        gain_refused;

  assign index   = paddr[7:2];
  assign aligned = (paddr[1:0] == 2'b00);

  // Decode the match registers
  // MATCH_SLOW_0 to _2 and MATCH_FAST_0 to _2 each hold one depth.
  assign match_index = (index >= ADDR_MATCH_SLOW_0) & (index <= ADDR_MATCH_FAST_2);
  assign match_depth = (index >= ADDR_MATCH_FAST_0) ? 2'(index - ADDR_MATCH_FAST_0) : 2'(index - ADDR_MATCH_SLOW_0);
  assign match_slow_field = match_slow[18 * match_depth +: 18];
  assign match_fast_field = match_fast[18 * match_depth +: 18];

  // Decode the address
  always_comb begin
    case (index)
      ADDR_CTRL, ADDR_NDIV, ADDR_KI, ADDR_TRIM_RATIO, ADDR_BAND_PRESET,
      ADDR_PTRIM_PRESET, ADDR_INTEG_PRESET, ADDR_STATUS, ADDR_BAND,
      ADDR_PTRIM, ADDR_INTEG, ADDR_LOCK_CYCLES, ADDR_DIV_COUNT, ADDR_GROUP_ENTRY,
      ADDR_BAND_LSB, ADDR_GROUP_FAST, ADDR_ACQUIRE, ADDR_GAIN_TRIM, ADDR_GAIN_STATUS,
      ADDR_GAIN_CYCLES, ADDR_GROUP_WORTH, ADDR_WORTH_FAST, ADDR_TRACK_STEPS, ADDR_MATCH_SLOW_0,
      ADDR_MATCH_SLOW_0 + 6'd1, ADDR_MATCH_SLOW_2, ADDR_MATCH_FAST_0, ADDR_MATCH_FAST_0 + 6'd1, ADDR_MATCH_FAST_2:
        known = aligned;
      default:
        known = 1'b0;
    endcase
  end

  // Refuse a gain trim window or dead band outside its range
  // The dead band must lie inside 0 to 255 around the target.
  assign written_target = pwdata[11:4];
  assign written_dead   = pwdata[17:12];
  assign written_window = pwdata[23:20];
  assign gain_refused   = (written_window < WINDOW_LEAST) | (written_target < {2'd0, written_dead})
                          | ({1'b0, written_target} + {3'd0, written_dead} > 9'd255);

  // Refuse a ratio, a track gain or a gain trim setting outside its range
  // KI_LEAST is the least gain whose model peaking meets the limit at every corner and noise level.
  // The whole word is judged, so a value whose low bits fall in range is refused too.
  always_comb begin
    refused = 1'b0;
    if (pwrite) begin
      case (index)
        ADDR_NDIV:      refused = (pwdata < NDIV_LEAST) | (pwdata > NDIV_MOST);
        ADDR_KI:        refused = (pwdata < {28'd0, KI_LEAST}) | (pwdata > {28'd0, KI_MOST});
        ADDR_GAIN_TRIM: refused = gain_refused;
        default:        refused = 1'b0;
      endcase
    end
  end

  // Answer in the access phase without wait states
  assign pready  = 1'b1;
  assign pslverr = psel & penable & (~known | refused);
  assign write   = psel & penable & pwrite & known & ~refused;

  // Store writes
  // Start and the lol clear are one-cycle pulses; start reads back as zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run          <= 1'b1;
      start        <= 1'b0;
      clear_lol    <= 1'b0;
      auto_relock  <= 1'b0;
      cal_bypass   <= 1'b0;
      ndiv         <= NDIV_RESET;
      ki           <= KI_RESET;
      trim_wd      <= 8'd20;
      trim_wr      <= 8'd25;
      band_preset    <= BAND_PRESET_RESET;
      band_override  <= 1'b0;
      ptrim_preset   <= PTRIM_PRESET_RESET;
      ptrim_override <= 1'b0;
      integ_preset   <= INTEG_PRESET_RESET;
      integ_override <= 1'b0;
      entry_slow     <= {ENTRY_SLOW_RESET_2, ENTRY_SLOW_RESET_1, ENTRY_SLOW_RESET_0};
      band_lsb       <= BAND_LSB_RESET;
      entry_fast     <= {ENTRY_FAST_RESET_2, ENTRY_FAST_RESET_1, ENTRY_FAST_RESET_0};
      worth_slow     <= {WORTH_SLOW_RESET_2, WORTH_SLOW_RESET_1, WORTH_SLOW_RESET_0};
      worth_fast     <= {WORTH_FAST_RESET_2, WORTH_FAST_RESET_1, WORTH_FAST_RESET_0};
      match_slow     <= MATCH_SLOW_RESET;
      match_fast     <= MATCH_FAST_RESET;
      acquire_gain   <= ACQUIRE_GAIN_RESET;
      acquire_dwell  <= ACQUIRE_DWELL_RESET;
      gain_enable    <= GAIN_ENABLE_RESET;
      gain_target    <= GAIN_TARGET_RESET;
      gain_dead      <= GAIN_DEAD_RESET;
      gain_window    <= GAIN_WINDOW_RESET;
      gain_quiet     <= GAIN_QUIET_RESET;
    end else begin
      start     <= write & (index == ADDR_CTRL) & pwdata[1];
      clear_lol <= write & (index == ADDR_STATUS) & pwdata[5];
      if (write) begin
        case (index)
          ADDR_CTRL: begin
            run         <= pwdata[0];
            auto_relock <= pwdata[2];
            cal_bypass  <= pwdata[3];
          end
          ADDR_NDIV:         ndiv         <= pwdata[3:0];
          ADDR_KI:           ki           <= pwdata[3:0];
          ADDR_TRIM_RATIO:   {trim_wd, trim_wr} <= pwdata[15:0];
          ADDR_BAND_PRESET:  {band_override, band_preset}   <= {pwdata[31], pwdata[7:0]};
          ADDR_PTRIM_PRESET: {ptrim_override, ptrim_preset} <= {pwdata[31], pwdata[4:0]};
          ADDR_INTEG_PRESET: {integ_override, integ_preset} <= {pwdata[31], pwdata[16:0]};
          ADDR_GROUP_ENTRY:  entry_slow <= {pwdata[21:16], pwdata[13:8], pwdata[5:0]};
          ADDR_BAND_LSB:     band_lsb   <= pwdata[6:0];
          ADDR_GROUP_FAST:   entry_fast <= {pwdata[21:16], pwdata[13:8], pwdata[5:0]};
          ADDR_GROUP_WORTH:  worth_slow <= {pwdata[22:16], pwdata[14:8], pwdata[6:0]};
          ADDR_WORTH_FAST:   worth_fast <= {pwdata[22:16], pwdata[14:8], pwdata[6:0]};
          ADDR_ACQUIRE:      {acquire_dwell, acquire_gain} <= {pwdata[15:8], pwdata[3:0]};
          ADDR_GAIN_TRIM:    {gain_quiet, gain_window, gain_dead, gain_target, gain_enable}
                               <= {pwdata[31:24], written_window, written_dead, written_target, pwdata[0]};
          default: begin
            if (match_index && index < ADDR_MATCH_FAST_0)
              match_slow[18 * match_depth +: 18] <= {pwdata[21:16], pwdata[13:8], pwdata[5:0]};
            else if (match_index)
              match_fast[18 * match_depth +: 18] <= {pwdata[21:16], pwdata[13:8], pwdata[5:0]};
          end
        endcase
      end
    end
  end

  // Spread the entry codes over bytes
  assign entry_slow_word = {10'd0, entry_slow[17:12], 2'd0, entry_slow[11:6], 2'd0, entry_slow[5:0]};
  assign entry_fast_word = {10'd0, entry_fast[17:12], 2'd0, entry_fast[11:6], 2'd0, entry_fast[5:0]};
  assign worth_slow_word = {9'd0, worth_slow[20:14], 1'd0, worth_slow[13:7], 1'd0, worth_slow[6:0]};
  assign worth_fast_word = {9'd0, worth_fast[20:14], 1'd0, worth_fast[13:7], 1'd0, worth_fast[6:0]};

  // Select the read word
  always_comb begin
    case (index)
      ADDR_CTRL:         read_data = {28'd0, cal_bypass, auto_relock, 1'b0, run};
      ADDR_NDIV:         read_data = {28'd0, ndiv};
      ADDR_KI:           read_data = {28'd0, ki};
      ADDR_TRIM_RATIO:   read_data = {16'd0, trim_wd, trim_wr};
      ADDR_BAND_PRESET:  read_data = {band_override, 23'd0, band_preset};
      ADDR_PTRIM_PRESET: read_data = {ptrim_override, 26'd0, ptrim_preset};
      ADDR_INTEG_PRESET: read_data = {integ_override, 14'd0, integ_preset};
      ADDR_STATUS:       read_data = {24'd0, status};
      ADDR_BAND:         read_data = {24'd0, band};
      ADDR_PTRIM:        read_data = {27'd0, ptrim};
      ADDR_INTEG:        read_data = {15'd0, integ};
      ADDR_LOCK_CYCLES:  read_data = {8'd0, lock_cycles};
      ADDR_DIV_COUNT:    read_data = {22'd0, div_count};
      ADDR_GROUP_ENTRY:  read_data = entry_slow_word;
      ADDR_BAND_LSB:     read_data = {25'd0, band_lsb};
      ADDR_GROUP_FAST:   read_data = entry_fast_word;
      ADDR_ACQUIRE:      read_data = {16'd0, acquire_dwell, 4'd0, acquire_gain};
      ADDR_GAIN_TRIM:    read_data = {gain_quiet, gain_window, 2'd0, gain_dead, gain_target, 3'd0, gain_enable};
      ADDR_GAIN_STATUS:  read_data = gain_status;
      ADDR_GAIN_CYCLES:  read_data = {8'd0, gain_cycles};
      ADDR_GROUP_WORTH:  read_data = worth_slow_word;
      ADDR_WORTH_FAST:   read_data = worth_fast_word;
      ADDR_TRACK_STEPS:  read_data = {5'd0, step_learnt, 8'd0, track_steps};
      default: begin
        if (match_index && index < ADDR_MATCH_FAST_0)
          read_data = {10'd0, match_slow_field[17:12], 2'd0, match_slow_field[11:6], 2'd0, match_slow_field[5:0]};
        else if (match_index)
          read_data = {10'd0, match_fast_field[17:12], 2'd0, match_fast_field[11:6], 2'd0, match_fast_field[5:0]};
        else
          read_data = 32'd0;
      end
    endcase
  end

  assign prdata = (psel & ~pwrite & known) ? read_data : 32'd0;

endmodule
