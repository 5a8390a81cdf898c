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

  // ---- clocks through the bridge ----
  // A time point inside the adc_bridge's threshold band turns a clock edge into 0, X, 1,
  // which Icarus takes as two rising edges. With +clean_clocks each clock holds its last
  // known level through X, so every edge clocks the logic once.
  logic clean_clocks = 1'b0;
  logic clk_l_held   = 1'b0;
  logic fb8_held     = 1'b0;
  wire  clk_l;
  wire  fb8;

  initial clean_clocks = $test$plusargs("clean_clocks");

  always @(din[0]) if (din[0] === 1'b0 || din[0] === 1'b1) clk_l_held = din[0];
  always @(din[2]) if (din[2] === 1'b0 || din[2] === 1'b1) fb8_held = din[2];

  assign clk_l = clean_clocks ? clk_l_held : din[0];
  assign fb8   = clean_clocks ? fb8_held : din[2];

  oroquad_ctrl ctrl (
    .clk_l     (clk_l),
    .rst_n     (din[1]),
    .fb8       (fb8),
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

  // ---- preset at reset ----
  // Loop testbenches can pass the control word and codes as plusargs, so that the logic
  // leaves reset with them loaded and the bias already on at the operating point. The
  // flops are forced from time 0 and released on the first falling clk_l edge after the
  // synchronised reset lets go, where no reset branch or clock edge can overwrite them.
  // Without preset_ctrl nothing is forced.
  // Icarus forces only whole variables, so each field gets its own.
  logic [15:0] preset_ctrl;
  logic        preset_start;
  logic        preset_manual;
  logic        preset_fallback;
  logic [3:0]  preset_band;
  logic [4:0]  preset_cp_code;
  logic [15:0] preset_fast_time;

  initial begin
    if ($value$plusargs("preset_ctrl=%d", preset_ctrl)) begin
      if (!$value$plusargs("preset_band=%d", preset_band) ||
          !$value$plusargs("preset_cp_code=%d", preset_cp_code) ||
          !$value$plusargs("preset_fast_time=%d", preset_fast_time)) begin
        $display("oroquad_cosim: preset_ctrl needs preset_band, preset_cp_code and preset_fast_time");
        $finish;
      end
      {preset_fallback, preset_manual, preset_start} = preset_ctrl[2:0];

      force ctrl.regs.start     = preset_start;
      force ctrl.regs.manual    = preset_manual;
      force ctrl.regs.fallback  = preset_fallback;
      force ctrl.regs.band      = preset_band;
      force ctrl.regs.cp_code   = preset_cp_code;
      force ctrl.regs.fast_time = preset_fast_time;
      force ctrl.seq.bias_en    = 1'b1;
      force ctrl.seq.band       = preset_band;
      force ctrl.seq.cp_code    = preset_cp_code;

      @(posedge ctrl.clk_rst_n);
      @(negedge clk_l);

      release ctrl.regs.start;
      release ctrl.regs.manual;
      release ctrl.regs.fallback;
      release ctrl.regs.band;
      release ctrl.regs.cp_code;
      release ctrl.regs.fast_time;
      release ctrl.seq.bias_en;
      release ctrl.seq.band;
      release ctrl.seq.cp_code;
    end
  end

endmodule
