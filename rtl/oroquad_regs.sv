// ------------------------------------------------------------------------------
// oroquad_regs.sv  control and status registers
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module oroquad_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  output logic        start,
  output logic        manual,
  output logic        fallback,
  output logic        auto_relock,
  output logic [3:0]  band,
  output logic [4:0]  cp_code,
  output logic [15:0] fast_time,
  output logic [15:0] trim_target,

  input  logic        lock,
  input  logic        lost,
  input  logic        cal_fail,
  input  logic [3:0]  state,
  input  logic [3:0]  band_now,
  input  logic [4:0]  cp_code_now,
  output logic        lol
);

  // ---- addresses ----
  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_BAND      = 4'd1;
  localparam logic [3:0] ADDR_CPCODE    = 4'd2;
  localparam logic [3:0] ADDR_FAST_TIME = 4'd3;
  localparam logic [3:0] ADDR_STATUS    = 4'd4;
  localparam logic [3:0] ADDR_TARGET    = 4'd5;

  // ---- reset values ----
  localparam logic [3:0]  BAND_RESET      = 4'd8;
  localparam logic [4:0]  CPCODE_RESET    = 5'd11;
  localparam logic [15:0] FAST_TIME_RESET = 16'd125;
  localparam logic [15:0] TARGET_RESET    = 16'd248;

  logic lol_clear;

  assign lol_clear = we && addr == ADDR_STATUS && wdata[1];

  // ---- writes ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start       <= 1'b0;
      manual      <= 1'b0;
      fallback    <= 1'b0;
      auto_relock <= 1'b0;
      band        <= BAND_RESET;
      cp_code     <= CPCODE_RESET;
      fast_time   <= FAST_TIME_RESET;
      trim_target <= TARGET_RESET;
    end else if (we) begin
      case (addr)
        ADDR_CTRL: begin
          start       <= wdata[0];
          manual      <= wdata[1];
          fallback    <= wdata[2];
          auto_relock <= wdata[3];
        end
        ADDR_BAND:      band        <= wdata[3:0];
        ADDR_CPCODE:    cp_code     <= wdata[4:0];
        ADDR_FAST_TIME: fast_time   <= wdata;
        ADDR_TARGET:    trim_target <= wdata;
        default: ;
      endcase
    end
  end

  // ---- sticky loss of lock ----
  // A new loss of lock in the same cycle as the clear wins, so none is missed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lol <= 1'b0;
    else if (lost)
      lol <= 1'b1;
    else if (lol_clear)
      lol <= 1'b0;
  end

  // ---- reads, combinational ----
  always_comb begin
    case (addr)
      ADDR_CTRL:      rdata = {12'd0, auto_relock, fallback, manual, start};
      ADDR_BAND:      rdata = {12'd0, band};
      ADDR_CPCODE:    rdata = {11'd0, cp_code};
      ADDR_FAST_TIME: rdata = fast_time;
      ADDR_STATUS:    rdata = {cp_code_now, band_now, state, cal_fail, lol, lock};
      ADDR_TARGET:    rdata = trim_target;
      default:        rdata = 16'd0;
    endcase
  end

endmodule
