// ------------------------------------------------------------------------------
// calibration_top.sv  oroquad_ctrl wrapper for the calibration testbench
// ------------------------------------------------------------------------------
// The femtosecond precision here sets the simulator's, so fb8 edges keep their
// exact place against clk_l.
`timescale 1ns/1fs

module calibration_top (
  input  logic        clk_l,
  input  logic        rst_n,
  input  logic        fb8,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  output logic [3:0]  band,
  output logic [4:0]  cp_code,
  output logic        fast,
  output logic        mux_en_r,
  output logic        mux_en_f,
  output logic        div4_rstb,
  output logic        pfd_clr,
  output logic        pre,
  output logic        pvc,
  output logic        hold_en,
  output logic [1:0]  psel,
  output logic        bias_en,
  output logic        div_rstb,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [3:0]  state
);

  oroquad_ctrl ctrl (.*);

endmodule
