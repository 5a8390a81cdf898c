// ------------------------------------------------------------------------------
// oroquad_seq.sv  start-up, loop-close and relock sequencer
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module oroquad_seq #(
  parameter int BIAS_CYCLES   = 250,
  parameter int PRESET_CYCLES = 16
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        manual,
  input  logic        fallback,
  input  logic        auto_relock,
  input  logic [3:0]  band_reg,
  input  logic [4:0]  cp_code_reg,
  input  logic [15:0] fast_time,

  input  logic        cal_advance,
  input  logic [3:0]  cal_band,
  input  logic [4:0]  cal_cp_code,
  input  logic        lost,

  output logic [3:0]  state,
  output logic        track,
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
  output logic        div_rstb
);

  // ---- state codes ----
  localparam logic [3:0] IDLE    = 4'd0;   // waiting for start
  localparam logic [3:0] BIAS    = 4'd1;   // bias settling, 2 us
  localparam logic [3:0] PRESET  = 4'd2;   // filter held at the mid tap
  localparam logic [3:0] SEARCH  = 4'd3;   // band search, 256-cycle counts
  localparam logic [3:0] PICK    = 4'd4;   // neighbour choice, 2048-cycle counts
  localparam logic [3:0] GAIN_UP = 4'd5;   // gain count with UP held
  localparam logic [3:0] GAIN_DN = 4'd6;   // gain count with DN held
  localparam logic [3:0] TRIM    = 4'd7;   // pump code from the gain counts
  localparam logic [3:0] CLOSE   = 4'd8;   // codes applied, divide-by-4 in reset
  localparam logic [3:0] RELEASE = 4'd9;   // divide-by-4 copies released
  localparam logic [3:0] ALIGN   = 4'd10;  // copies start, muxes still off
  localparam logic [3:0] FAST    = 4'd11;  // loop closed, fast-mode timer
  localparam logic [3:0] TRACK   = 4'd12;  // low-noise mode, lock detector on

  localparam logic [1:0] TAP_MID = 2'b01;

  logic [3:0]  state_d;
  logic [15:0] timer;
  logic        timer_done;

  // ---- next state ----
  always_comb begin
    state_d = state;
    case (state)
      IDLE:    if (start) state_d = manual ? CLOSE : BIAS;
      BIAS:    if (timer_done) state_d = PRESET;
      PRESET:  if (timer_done) state_d = SEARCH;
      SEARCH:  if (cal_advance) state_d = PICK;
      PICK:    if (cal_advance) state_d = GAIN_UP;
      GAIN_UP: if (cal_advance) state_d = GAIN_DN;
      GAIN_DN: if (cal_advance) state_d = TRIM;
      TRIM:    if (cal_advance) state_d = CLOSE;
      CLOSE:   state_d = RELEASE;
      RELEASE: state_d = ALIGN;
      ALIGN:   state_d = (fast_time == 16'd0) ? TRACK : FAST;
      FAST:    if (timer_done) state_d = TRACK;
      TRACK:   if (lost && auto_relock) state_d = manual ? CLOSE : PRESET;
      default: state_d = IDLE;
    endcase
    if (!start)
      state_d = IDLE;
  end

  // ---- state timer ----
  // FAST loads the timer with 1 on entry, so fast falls exactly fast_time
  // cycles after the muxes are enabled.
  always_comb begin
    case (state)
      BIAS:    timer_done = timer >= 16'(BIAS_CYCLES - 1);
      PRESET:  timer_done = timer >= 16'(PRESET_CYCLES - 1);
      FAST:    timer_done = timer >= fast_time;
      default: timer_done = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      timer <= '0;
    else if (state_d != state)
      timer <= (state_d == FAST) ? 16'd1 : 16'd0;
    else if (!timer_done)
      timer <= timer + 16'd1;
  end

  // ---- output decode ----
  // One row a state: div_rstb, div4_rstb, pfd_clr, mux_en_r, mux_en_f, fast
  // (before fallback), pre, pvc, hold_en.
  logic [8:0] decode;
  logic       codes_from_cal;

  always_comb begin
    case (state_d)
      BIAS:    decode = 9'b0_0_1_0_0_0_0_0_0;
      PRESET:  decode = 9'b1_0_1_0_0_0_1_0_1;
      SEARCH:  decode = 9'b1_0_1_0_0_0_1_0_1;
      PICK:    decode = 9'b1_0_1_0_0_0_1_0_1;
      GAIN_UP: decode = 9'b1_1_0_1_0_0_0_1_1;
      GAIN_DN: decode = 9'b1_1_0_0_1_0_0_1_1;
      TRIM:    decode = 9'b1_0_1_0_0_0_0_1_1;
      CLOSE:   decode = 9'b1_0_1_0_0_1_0_0_0;
      RELEASE: decode = 9'b1_1_1_0_0_1_0_0_0;
      ALIGN:   decode = 9'b1_1_1_0_0_1_0_0_0;
      FAST:    decode = 9'b1_1_0_1_1_1_0_0_0;
      TRACK:   decode = 9'b1_1_0_1_1_0_0_0_0;
      default: decode = 9'b0_0_1_0_0_0_0_0_0;
    endcase
    case (state_d)
      SEARCH, PICK, GAIN_UP, GAIN_DN, TRIM: codes_from_cal = 1'b1;
      default:                              codes_from_cal = 1'b0;
    endcase
  end

  // ---- state and outputs ----
  // Outputs are decoded from the next state and registered, so no decode
  // glitch reaches the dividers or the detector clear.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      track     <= 1'b0;
      band      <= 4'd8;
      cp_code   <= 5'd0;
      fast      <= 1'b0;
      mux_en_r  <= 1'b0;
      mux_en_f  <= 1'b0;
      div4_rstb <= 1'b0;
      pfd_clr   <= 1'b1;
      pre       <= 1'b0;
      pvc       <= 1'b0;
      hold_en   <= 1'b0;
      psel      <= TAP_MID;
      bias_en   <= 1'b0;
      div_rstb  <= 1'b0;
    end else begin
      state <= state_d;
      track <= state_d == TRACK;

      if (manual || start)
        bias_en <= 1'b1;

      // In manual mode the registers drive the codes from the moment they are written,
      // so the oscillator is already in its band when the loop closes.
      if (codes_from_cal) begin
        band    <= cal_band;
        cp_code <= cal_cp_code;
      end else if (manual) begin
        band    <= band_reg;
        cp_code <= cp_code_reg;
      end else if (state_d == CLOSE) begin
        band    <= cal_band;
        cp_code <= cal_cp_code;
      end

      {div_rstb, div4_rstb, pfd_clr, mux_en_r, mux_en_f} <= decode[8:4];
      fast                                               <= decode[3] && !fallback;
      {pre, pvc, hold_en}                                <= decode[2:0];
      psel                                               <= TAP_MID;
    end
  end

endmodule
