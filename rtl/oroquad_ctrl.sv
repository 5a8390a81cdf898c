// ------------------------------------------------------------------------------
// oroquad_ctrl.sv  Oroquad control logic, clocked by clk_l
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module oroquad_ctrl (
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

  logic        clk_rst_n;
  logic        fb8_rst_n;

  logic        start;
  logic        manual;
  logic        fallback;
  logic        auto_relock;
  logic [3:0]  band_reg;
  logic [4:0]  cp_code_reg;
  logic [15:0] fast_time;
  logic [15:0] trim_target;

  logic        track;
  logic        lost;
  logic        detector_lock;

  logic        cal_advance;
  logic [3:0]  cal_band;
  logic [4:0]  cal_cp_code;
  logic        cal_sample;

  logic        lock_sample;
  logic        count_busy;
  logic        count_valid;
  logic [15:0] count;

  // ---- resets ----
  oroquad_rstsync clk_reset (.clk(clk_l), .rst_n(rst_n), .rst_sync_n(clk_rst_n));
  oroquad_rstsync fb8_reset (.clk(fb8),   .rst_n(rst_n), .rst_sync_n(fb8_rst_n));

  // ---- registers ----
  oroquad_regs regs (
    .clk         (clk_l),
    .rst_n       (clk_rst_n),
    .we          (we),
    .addr        (addr),
    .wdata       (wdata),
    .rdata       (rdata),
    .start       (start),
    .manual      (manual),
    .fallback    (fallback),
    .auto_relock (auto_relock),
    .band        (band_reg),
    .cp_code     (cp_code_reg),
    .fast_time   (fast_time),
    .trim_target (trim_target),
    .lock        (lock),
    .lost        (lost),
    .cal_fail    (cal_fail),
    .state       (state),
    .band_now    (band),
    .cp_code_now (cp_code),
    .lol         (lol)
  );

  // ---- sequencer ----
  oroquad_seq seq (
    .clk         (clk_l),
    .rst_n       (clk_rst_n),
    .start       (start),
    .manual      (manual),
    .fallback    (fallback),
    .auto_relock (auto_relock),
    .band_reg    (band_reg),
    .cp_code_reg (cp_code_reg),
    .fast_time   (fast_time),
    .cal_advance (cal_advance),
    .cal_band    (cal_band),
    .cal_cp_code (cal_cp_code),
    .lost        (lost),
    .state       (state),
    .track       (track),
    .band        (band),
    .cp_code     (cp_code),
    .fast        (fast),
    .mux_en_r    (mux_en_r),
    .mux_en_f    (mux_en_f),
    .div4_rstb   (div4_rstb),
    .pfd_clr     (pfd_clr),
    .pre         (pre),
    .pvc         (pvc),
    .hold_en     (hold_en),
    .psel        (psel),
    .bias_en     (bias_en),
    .div_rstb    (div_rstb)
  );

  // ---- calibration ----
  oroquad_cal cal (
    .clk         (clk_l),
    .rst_n       (clk_rst_n),
    .state       (state),
    .trim_target (trim_target),
    .advance     (cal_advance),
    .band        (cal_band),
    .cp_code     (cal_cp_code),
    .cal_fail    (cal_fail),
    .sample      (cal_sample),
    .busy        (count_busy),
    .valid       (count_valid),
    .count       (count)
  );

  // ---- fb8 counter ----
  // The detector and calibration never run at once, so they share one counter.
  oroquad_fbcount fbcount (
    .clk       (clk_l),
    .rst_n     (clk_rst_n),
    .fb8       (fb8),
    .fb8_rst_n (fb8_rst_n),
    .sample    (lock_sample || cal_sample),
    .busy      (count_busy),
    .valid     (count_valid),
    .count     (count)
  );

  // ---- lock detector ----
  oroquad_lockdet lockdet (
    .clk    (clk_l),
    .rst_n  (clk_rst_n),
    .enable (track),
    .sample (lock_sample),
    .busy   (count_busy),
    .valid  (count_valid),
    .count  (count),
    .lock   (detector_lock),
    .lost   (lost)
  );

  // A failed calibration never claims lock.
  assign lock = detector_lock && !cal_fail;

endmodule
