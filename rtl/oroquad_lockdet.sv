// ------------------------------------------------------------------------------
// oroquad_lockdet.sv  frequency lock detector on fb8 counts
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module oroquad_lockdet #(
  parameter int SHORT_CYCLES  = 512,
  parameter int SHORT_WINDOWS = 16,
  parameter int TOLERANCE     = 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic        sample,
  input  logic        busy,
  input  logic        valid,
  input  logic [15:0] count,
  output logic        lock,
  output logic        lost
);

  localparam int          LONG_CYCLES = SHORT_CYCLES * SHORT_WINDOWS;
  localparam logic [15:0] SHORT_LOW   = 16'(SHORT_CYCLES - TOLERANCE);
  localparam logic [15:0] SHORT_HIGH  = 16'(SHORT_CYCLES + TOLERANCE);
  localparam logic [15:0] LONG_LOW    = 16'(LONG_CYCLES - TOLERANCE);
  localparam logic [15:0] LONG_HIGH   = 16'(LONG_CYCLES + TOLERANCE);

  logic [$clog2(SHORT_CYCLES)-1:0]  cycle;
  logic [$clog2(SHORT_WINDOWS)-1:0] windows;
  logic [15:0]                      last;
  logic [15:0]                      long_sum;
  logic                             base_ok;

  logic [15:0] short_count;
  logic [15:0] long_count;
  logic        window_start;
  logic        missed;
  logic        short_bad;
  logic        long_end;
  logic        long_bad;
  logic        failed;

  // ---- window timing ----
  assign window_start = enable && (cycle == '0);
  assign sample       = window_start && !busy;
  assign missed       = window_start && busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cycle <= '0;
    else if (!enable || cycle == SHORT_CYCLES - 1)
      cycle <= '0;
    else
      cycle <= cycle + 1'b1;
  end

  // ---- window checks ----
  assign short_count = count - last;
  assign long_count  = long_sum + short_count;
  assign short_bad   = short_count < SHORT_LOW || short_count > SHORT_HIGH;
  assign long_end    = windows == SHORT_WINDOWS - 1;
  assign long_bad    = long_count < LONG_LOW || long_count > LONG_HIGH;

  // A missed snapshot means fb8 has stopped or slowed past the window, so it
  // counts as a failed window and the next snapshot starts a new base.
  assign failed = enable && (missed || (valid && base_ok && (short_bad || (long_end && long_bad))));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base_ok  <= 1'b0;
      last     <= '0;
      long_sum <= '0;
      windows  <= '0;
      lock     <= 1'b0;
      lost     <= 1'b0;
    end else begin
      lost <= failed && lock;

      if (!enable) begin
        base_ok  <= 1'b0;
        long_sum <= '0;
        windows  <= '0;
        lock     <= 1'b0;
      end else if (missed) begin
        base_ok  <= 1'b0;
        long_sum <= '0;
        windows  <= '0;
        lock     <= 1'b0;
      end else if (valid) begin
        base_ok <= 1'b1;
        last    <= count;
        if (!base_ok || short_bad || long_end) begin
          long_sum <= '0;
          windows  <= '0;
        end else begin
          long_sum <= long_count;
          windows  <= windows + 1'b1;
        end
        if (failed)
          lock <= 1'b0;
        else if (base_ok && long_end)
          lock <= 1'b1;
      end
    end
  end

endmodule
