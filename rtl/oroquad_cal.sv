// ------------------------------------------------------------------------------
// oroquad_cal.sv  band search, gain count and pump trim
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module oroquad_cal #(
  parameter int SEARCH_CYCLES = 256,
  parameter int PICK_CYCLES   = 2048,
  parameter int GAIN_CYCLES   = 8192,
  parameter int BAND_SETTLE   = 8,
  parameter int GAIN_SETTLE   = 32,
  parameter int TIMEOUT       = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  state,
  input  logic [15:0] trim_target,
  output logic        advance,
  output logic [3:0]  band,
  output logic [4:0]  cp_code,
  output logic        cal_fail,

  output logic        sample,
  input  logic        busy,
  input  logic        valid,
  input  logic [15:0] count
);

  // ---- sequencer states used here ----
  localparam logic [3:0] PRESET  = 4'd2;
  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] PICK    = 4'd4;
  localparam logic [3:0] GAIN_UP = 4'd5;
  localparam logic [3:0] GAIN_DN = 4'd6;
  localparam logic [3:0] TRIM    = 4'd7;

  // ---- measurement phases ----
  localparam logic [2:0] SETTLE = 3'd0;   // band or filter settling
  localparam logic [2:0] OPEN   = 3'd1;   // first snapshot requested
  localparam logic [2:0] WINDOW = 3'd2;   // counting the window
  localparam logic [2:0] LAST   = 3'd3;   // waiting for the closing snapshot
  localparam logic [2:0] DIVIDE = 3'd4;   // trim division
  localparam logic [2:0] FINISH = 3'd5;   // step done, waiting for the next state

  localparam logic [4:0] GAIN_CODE = 5'd4;
  localparam logic [4:0] CODE_MIN  = 5'd4;
  localparam logic [4:0] CODE_MAX  = 5'd31;

  logic [3:0]  seen_state;
  logic [2:0]  phase;
  logic [13:0] timer;
  logic [15:0] first;
  logic        first_ok;
  logic [15:0] result;
  logic        measured;

  logic [1:0]  bit_index;
  logic [3:0]  code;
  logic        neighbour;
  logic [15:0] near_count;
  logic [15:0] up_count;
  logic [15:0] dn_count;

  logic [17:0] remainder;
  logic [17:0] quotient;
  logic [4:0]  divide_step;

  // ---- window per state ----
  logic [13:0] window;
  logic [13:0] settle;

  always_comb begin
    case (state)
      SEARCH:           begin window = 14'(SEARCH_CYCLES); settle = 14'(BAND_SETTLE); end
      PICK:             begin window = 14'(PICK_CYCLES);   settle = 14'(BAND_SETTLE); end
      GAIN_UP, GAIN_DN: begin window = 14'(GAIN_CYCLES);   settle = 14'(GAIN_SETTLE); end
      default:          begin window = 14'(GAIN_CYCLES);   settle = 14'(BAND_SETTLE); end
    endcase
  end

  // ---- codes under test ----
  logic [3:0] trial;
  logic [3:0] pick_band;

  assign trial     = code | (4'd1 << bit_index);
  assign pick_band = neighbour ? code + 4'd1 : code;

  always_comb begin
    case (state)
      SEARCH:  band = trial;
      PICK:    band = pick_band;
      default: band = code;
    endcase
  end

  // ---- band choice ----
  // The search keeps the highest code still at or above the target, so the
  // only neighbour worth counting is the next code, one band lower.
  logic [15:0] pick_target;
  logic [15:0] error_near;
  logic [15:0] error_next;
  logic        keep_next;
  logic [3:0]  chosen;
  logic [15:0] chosen_count;
  logic        search_fail;

  assign pick_target  = 16'(PICK_CYCLES);
  assign error_near   = (near_count > pick_target) ? near_count - pick_target : pick_target - near_count;
  assign error_next   = (result > pick_target) ? result - pick_target : pick_target - result;
  assign keep_next    = neighbour && error_next < error_near;
  assign chosen       = keep_next ? code + 4'd1 : code;
  assign chosen_count = neighbour ? (keep_next ? result : near_count) : result;
  assign search_fail  = (chosen == 4'd0  && chosen_count < pick_target - 16'd1) ||
                        (chosen == 4'd15 && chosen_count > pick_target + 16'd1);

  // ---- trim ----
  logic signed [16:0] difference;
  logic               calibrating;

  always_comb begin
    case (state)
      SEARCH, PICK, GAIN_UP, GAIN_DN, TRIM: calibrating = 1'b1;
      default:                              calibrating = 1'b0;
    endcase
  end

  assign difference = $signed({1'b0, up_count}) - $signed({1'b0, dn_count});

  // ---- sequencing ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen_state  <= '0;
      phase       <= FINISH;
      timer       <= '0;
      first       <= '0;
      first_ok    <= 1'b0;
      result      <= '0;
      measured    <= 1'b0;
      bit_index   <= 2'd3;
      code        <= 4'd0;
      neighbour   <= 1'b0;
      near_count  <= '0;
      up_count    <= '0;
      dn_count    <= '0;
      remainder   <= '0;
      quotient    <= '0;
      divide_step <= '0;
      cp_code     <= GAIN_CODE;
      cal_fail    <= 1'b0;
      advance     <= 1'b0;
      sample      <= 1'b0;
    end else begin
      seen_state <= state;
      advance    <= 1'b0;
      sample     <= 1'b0;
      measured   <= 1'b0;

      if (state != seen_state) begin
        // new step
        phase     <= (state == TRIM) ? DIVIDE : SETTLE;
        timer     <= '0;
        neighbour <= 1'b0;
        // the search starts from the preset, so its first trial band is 8
        if (state == PRESET || state == SEARCH) begin
          bit_index <= 2'd3;
          code      <= 4'd0;
          cp_code   <= GAIN_CODE;
          cal_fail  <= 1'b0;
        end
        if (state == TRIM) begin
          remainder   <= '0;
          quotient    <= 18'({trim_target, 2'b00}) + 18'(difference[16:1]);
          divide_step <= '0;
        end
        if (!calibrating)
          phase <= FINISH;
      end else begin
        case (phase)
          SETTLE: begin
            if (timer >= settle - 14'd1) begin
              phase <= OPEN;
              timer <= '0;
            end else begin
              timer <= timer + 14'd1;
            end
          end

          // first snapshot, then exactly one window to the closing one
          OPEN: begin
            if (!busy) begin
              sample   <= 1'b1;
              first_ok <= 1'b0;
              timer    <= 14'd1;
              phase    <= WINDOW;
            end else if (timer >= 14'(TIMEOUT)) begin
              result   <= '0;
              measured <= 1'b1;
              phase    <= SETTLE;
              timer    <= '0;
            end else begin
              timer <= timer + 14'd1;
            end
          end

          WINDOW: begin
            if (valid) begin
              first    <= count;
              first_ok <= 1'b1;
            end
            if (timer >= window) begin
              timer <= '0;
              if (!busy && (first_ok || valid)) begin
                sample <= 1'b1;
                phase  <= LAST;
              end else begin
                // fb8 is not running, so the window counts nothing
                result   <= '0;
                measured <= 1'b1;
                phase    <= SETTLE;
              end
            end else begin
              timer <= timer + 14'd1;
            end
          end

          LAST: begin
            timer <= timer + 14'd1;
            if (valid) begin
              result   <= count - first;
              measured <= 1'b1;
              phase    <= SETTLE;
              timer    <= '0;
            end else if (timer >= 14'(TIMEOUT)) begin
              result   <= '0;
              measured <= 1'b1;
              phase    <= SETTLE;
              timer    <= '0;
            end
          end

          // restoring division, one quotient bit a cycle
          DIVIDE: begin
            if (difference <= 0) begin
              cp_code  <= CODE_MAX;
              cal_fail <= 1'b1;
              phase    <= FINISH;
              advance  <= 1'b1;
            end else if (divide_step == 5'd18) begin
              if (quotient > 18'(CODE_MAX)) begin
                cp_code  <= CODE_MAX;
                cal_fail <= 1'b1;
              end else if (quotient < 18'(CODE_MIN)) begin
                cp_code  <= CODE_MIN;
                cal_fail <= 1'b1;
              end else begin
                cp_code <= quotient[4:0];
              end
              phase   <= FINISH;
              advance <= 1'b1;
            end else begin
              divide_step <= divide_step + 5'd1;
              if ({remainder[16:0], quotient[17]} >= 18'(difference)) begin
                remainder <= {remainder[16:0], quotient[17]} - 18'(difference);
                quotient  <= {quotient[16:0], 1'b1};
              end else begin
                remainder <= {remainder[16:0], quotient[17]};
                quotient  <= {quotient[16:0], 1'b0};
              end
            end
          end

          default: ;
        endcase

        // ---- results ----
        if (measured) begin
          case (state)
            SEARCH: begin
              if (result >= 16'(SEARCH_CYCLES))
                code <= trial;
              if (bit_index == 2'd0) begin
                phase   <= FINISH;
                advance <= 1'b1;
              end else begin
                bit_index <= bit_index - 2'd1;
              end
            end

            PICK: begin
              if (!neighbour && code != 4'd15) begin
                near_count <= result;
                neighbour  <= 1'b1;
              end else begin
                code     <= chosen;
                cal_fail <= cal_fail || search_fail;
                phase    <= FINISH;
                advance  <= 1'b1;
              end
            end

            GAIN_UP: begin
              up_count <= result;
              phase    <= FINISH;
              advance  <= 1'b1;
            end

            GAIN_DN: begin
              dn_count <= result;
              phase    <= FINISH;
              advance  <= 1'b1;
            end

            default: ;
          endcase
        end
      end
    end
  end

endmodule
