`timescale 1ns/1ps

// Finds the cap-bank code that centres the filter on a calibration tone at the wanted channel,
// with the LNA muted and the tone on for the whole search. Each code is held for SETTLE_CYCLES
// before the detector is restarted, and only the first word it marks fresh after that restart is
// taken. A scan of codes 0 to 63 keeps the strongest word, then two walks outward from the peak
// measure codes again, rather than storing all 64 words, until each side finds one DROP_WORD
// below the peak. We settle on the mean of those two codes rounded up, on the peak code with
// edge_flag when a walk runs off the bank, or back on the old code with error when the peak stays
// at FLOOR_WORD or the detector times out, and hold done and the flags until the next start.
module tune_search #(
  parameter int         SETTLE_CYCLES  = 240,
  parameter int         TIMEOUT_CYCLES = 1000,
  parameter logic [7:0] FLOOR_WORD     = 8'd8,
  parameter logic [7:0] DROP_WORD      = 8'd4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] det_word,
  input  logic       det_valid,
  input  logic       det_fresh,
  output logic       det_start,
  output logic [5:0] code,
  output logic       lna_mute,
  output logic       tone_en,
  output logic       busy,
  output logic       done,
  output logic       edge_flag,
  output logic       error
);

  localparam int COUNT_MAX   = (SETTLE_CYCLES > TIMEOUT_CYCLES) ? SETTLE_CYCLES : TIMEOUT_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, RESTART, MEASURE} state_t;
  typedef enum logic [1:0] {SCAN, WALK_DOWN, WALK_UP} phase_t;

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  state_t                 state;
  phase_t                 phase;
  logic [COUNT_WIDTH-1:0] count;
  logic [5:0]             saved_code;
  logic [5:0]             peak_code;
  logic [7:0]             peak_word;
  logic [5:0]             low_code;

  // decision on a fresh word
  logic       accept;
  logic       new_peak;
  logic [7:0] best_word;
  logic [5:0] best_code;
  logic       dropped;
  logic [5:0] mean_code;
  logic [5:0] next_code;
  phase_t     next_phase;
  logic       finish;
  logic       at_edge;
  logic       no_signal;
  logic [5:0] result;

  assign accept    = det_valid && det_fresh;
  assign new_peak  = det_word > peak_word;
  assign best_word = new_peak ? det_word : peak_word;
  assign best_code = new_peak ? code : peak_code;
  assign dropped   = {1'b0, det_word} + {1'b0, DROP_WORD} <= {1'b0, peak_word};
  assign mean_code = 6'(({1'b0, low_code} + {1'b0, code} + 7'd1) >> 1);

  always_comb begin
    next_code  = code;
    next_phase = phase;
    finish     = 1'b0;
    at_edge    = 1'b0;
    no_signal  = 1'b0;
    result     = peak_code;

    case (phase)
      SCAN:
        if (code != 6'd63) begin
          next_code = code + 6'd1;
        end else if (best_word <= FLOOR_WORD) begin
          no_signal = 1'b1;
        end else if (best_code == 6'd0 || best_code == 6'd63) begin
          finish  = 1'b1;
          at_edge = 1'b1;
          result  = best_code;
        end else begin
          next_code  = best_code - 6'd1;
          next_phase = WALK_DOWN;
        end

      WALK_DOWN:
        if (dropped) begin
          next_code  = peak_code + 6'd1;
          next_phase = WALK_UP;
        end else if (code == 6'd0) begin
          finish  = 1'b1;
          at_edge = 1'b1;
        end else begin
          next_code = code - 6'd1;
        end

      default:
        if (dropped) begin
          finish = 1'b1;
          result = mean_code;
        end else if (code == 6'd63) begin
          finish  = 1'b1;
          at_edge = 1'b1;
        end else begin
          next_code = code + 6'd1;
        end
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      phase      <= SCAN;
      count      <= '0;
      saved_code <= 6'd0;
      peak_code  <= 6'd0;
      peak_word  <= 8'd0;
      low_code   <= 6'd0;
      code       <= 6'd0;
      det_start  <= 1'b0;
      lna_mute   <= 1'b0;
      tone_en    <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      edge_flag  <= 1'b0;
      error      <= 1'b0;
    end else begin
      det_start <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            saved_code <= code;
            code       <= 6'd0;
            phase      <= SCAN;
            peak_word  <= 8'd0;
            peak_code  <= 6'd0;
            count      <= '0;
            lna_mute   <= 1'b1;
            tone_en    <= 1'b1;
            busy       <= 1'b1;
            done       <= 1'b0;
            edge_flag  <= 1'b0;
            error      <= 1'b0;
            state      <= SETTLE;
          end

        SETTLE:
          if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
            count     <= '0;
            det_start <= 1'b1;
            state     <= RESTART;
          end else begin
            count <= count + 1'b1;
          end

        // The detector takes det_start on this edge, so a word shown now was averaged before
        // the restart even if it is marked fresh. It is skipped.
        RESTART:
          state <= MEASURE;

        MEASURE:
          if (accept) begin
            if (phase == SCAN && new_peak) begin
              peak_word <= det_word;
              peak_code <= code;
            end
            if (phase == WALK_DOWN && dropped) low_code <= code;

            if (no_signal) begin
              code  <= saved_code;
              error <= 1'b1;
            end else if (finish) begin
              code      <= result;
              edge_flag <= at_edge;
            end else begin
              code  <= next_code;
              phase <= next_phase;
              count <= '0;
              state <= SETTLE;
            end

            if (no_signal || finish) begin
              lna_mute <= 1'b0;
              tone_en  <= 1'b0;
              busy     <= 1'b0;
              done     <= 1'b1;
              state    <= IDLE;
            end
          end else if (count == COUNT_WIDTH'(TIMEOUT_CYCLES - 1)) begin
            code     <= saved_code;
            error    <= 1'b1;
            lna_mute <= 1'b0;
            tone_en  <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b1;
            state    <= IDLE;
          end else begin
            count <= count + 1'b1;
          end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
