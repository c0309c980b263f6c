// APB register block
`timescale 1ps/1ps
module coctick_regs #(
  parameter logic [3:0]  NDIV_RESET         = 4'd10,
  parameter logic [3:0]  KI_RESET           = 4'd4,
  parameter logic [7:0]  BAND_PRESET_RESET  = 8'h80,
  parameter logic [4:0]  PTRIM_PRESET_RESET = 5'd16,
  parameter logic [16:0] INTEG_PRESET_RESET = 17'h08000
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
  input  logic [7:0]  div_count,
  output logic        run,
  output logic        start,
  output logic        auto_relock,
  output logic        cal_bypass,
  output logic [3:0]  ndiv,
  output logic [3:0]  ki,
  output logic [7:0]  trim_wd,
  output logic [7:0]  trim_wr,
  output logic [7:0]  band_preset,
  output logic [4:0]  ptrim_preset,
  output logic [16:0] integ_preset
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

  logic [5:0]  index;
  logic        aligned;
  logic        known;
  logic        write;
  logic [31:0] read_data;

  assign index   = paddr[7:2];
  assign aligned = (paddr[1:0] == 2'b00);

  // Decode the address
  always_comb begin
    case (index)
      ADDR_CTRL, ADDR_NDIV, ADDR_KI, ADDR_TRIM_RATIO, ADDR_BAND_PRESET,
      ADDR_PTRIM_PRESET, ADDR_INTEG_PRESET, ADDR_STATUS, ADDR_BAND,
      ADDR_PTRIM, ADDR_INTEG, ADDR_LOCK_CYCLES, ADDR_DIV_COUNT:
        known = aligned;
      default:
        known = 1'b0;
    endcase
  end

  // Answer in the access phase without wait states
  assign pready  = 1'b1;
  assign pslverr = psel & penable & ~known;
  assign write   = psel & penable & pwrite & known;

  // Store writes
  // Start is a one-cycle pulse, so it reads back as zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run          <= 1'b1;
      start        <= 1'b0;
      auto_relock  <= 1'b0;
      cal_bypass   <= 1'b0;
      ndiv         <= NDIV_RESET;
      ki           <= KI_RESET;
      trim_wd      <= 8'd20;
      trim_wr      <= 8'd25;
      band_preset  <= BAND_PRESET_RESET;
      ptrim_preset <= PTRIM_PRESET_RESET;
      integ_preset <= INTEG_PRESET_RESET;
    end else begin
      start <= write & (index == ADDR_CTRL) & pwdata[1];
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
          ADDR_BAND_PRESET:  band_preset  <= pwdata[7:0];
          ADDR_PTRIM_PRESET: ptrim_preset <= pwdata[4:0];
          ADDR_INTEG_PRESET: integ_preset <= pwdata[16:0];
          default: ;
        endcase
      end
    end
  end

  // Select the read word
  always_comb begin
    case (index)
      ADDR_CTRL:         read_data = {28'd0, cal_bypass, auto_relock, 1'b0, run};
      ADDR_NDIV:         read_data = {28'd0, ndiv};
      ADDR_KI:           read_data = {28'd0, ki};
      ADDR_TRIM_RATIO:   read_data = {16'd0, trim_wd, trim_wr};
      ADDR_BAND_PRESET:  read_data = {24'd0, band_preset};
      ADDR_PTRIM_PRESET: read_data = {27'd0, ptrim_preset};
      ADDR_INTEG_PRESET: read_data = {15'd0, integ_preset};
      ADDR_STATUS:       read_data = {24'd0, status};
      ADDR_BAND:         read_data = {24'd0, band};
      ADDR_PTRIM:        read_data = {27'd0, ptrim};
      ADDR_INTEG:        read_data = {15'd0, integ};
      ADDR_LOCK_CYCLES:  read_data = 32'd0;
      ADDR_DIV_COUNT:    read_data = {24'd0, div_count};
      default:           read_data = 32'd0;
    endcase
  end

  assign prdata = (psel & ~pwrite & known) ? read_data : 32'd0;

endmodule
