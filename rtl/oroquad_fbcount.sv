// ------------------------------------------------------------------------------
// oroquad_fbcount.sv  fb8 edge counter with toggle handshake
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module oroquad_fbcount (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb8,
  input  logic        fb8_rst_n,
  input  logic        sample,
  output logic        busy,
  output logic        valid,
  output logic [15:0] count
);

  // ---- fb8 domain ----
  logic [15:0] edges;
  logic [15:0] held;
  logic [1:0]  request_sync;
  logic        acknowledge;
  logic        request;

  always_ff @(posedge fb8 or negedge fb8_rst_n) begin
    if (!fb8_rst_n) begin
      edges        <= '0;
      held         <= '0;
      request_sync <= '0;
      acknowledge  <= 1'b0;
    end else begin
      edges        <= edges + 16'd1;
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        held        <= edges;
        acknowledge <= request_sync[1];
      end
    end
  end

  // ---- clk_l domain ----
  // held is stable from the acknowledge toggle until the next request, so it is
  // captured as a whole two clk_l cycles after the toggle is seen.
  logic [2:0] acknowledge_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request          <= 1'b0;
      acknowledge_sync <= '0;
      valid            <= 1'b0;
      count            <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[1:0], acknowledge};
      if (sample && !busy)
        request <= !request;
      valid <= acknowledge_sync[1] != acknowledge_sync[2];
      if (acknowledge_sync[1] != acknowledge_sync[2])
        count <= held;
    end
  end

  assign busy = (request != acknowledge_sync[1]) || (acknowledge_sync[1] != acknowledge_sync[2]);

endmodule
