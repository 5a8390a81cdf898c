// ------------------------------------------------------------------------------
// oroquad_cosim.sv  oroquad_ctrl as one input and output vector
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

// The output is split into two ports because the ngspice Icarus shim handles
// at most 32 bits a port (a 44-bit port hangs the simulation). The shim maps
// nodes to bits MSB first and port by port, so the d_cosim instance still
// lists dout[43] down to dout[0].
module oroquad_cosim (
  input  wire [23:0]  din,
  output wire [43:32] dout_hi,
  output wire [31:0]  dout_lo
);

  wire [43:0] dout;

  oroquad_ctrl ctrl (
    .clk_l     (din[0]),
    .rst_n     (din[1]),
    .fb8       (din[2]),
    .we        (din[3]),
    .addr      (din[7:4]),
    .wdata     (din[23:8]),
    .band      (dout[3:0]),
    .cp_code   (dout[8:4]),
    .fast      (dout[9]),
    .mux_en_r  (dout[10]),
    .mux_en_f  (dout[11]),
    .div4_rstb (dout[12]),
    .pfd_clr   (dout[13]),
    .pre       (dout[14]),
    .pvc       (dout[15]),
    .hold_en   (dout[16]),
    .psel      (dout[18:17]),
    .bias_en   (dout[19]),
    .div_rstb  (dout[20]),
    .lock      (dout[21]),
    .lol       (dout[22]),
    .cal_fail  (dout[23]),
    .state     (dout[27:24]),
    .rdata     (dout[43:28])
  );

  assign dout_hi = dout[43:32];
  assign dout_lo = dout[31:0];

endmodule
