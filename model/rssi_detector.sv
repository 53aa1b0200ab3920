`timescale 1ns/1ps

// Behavioural RSSI detector for the logic benches, 0.25 dB per LSB above FLOOR_POWER (V^2)
module rssi_detector #(
  parameter int  WINDOW      = 20,
  parameter int  LATENCY     = 10,
  parameter int  LAG         = 0,
  parameter real FLOOR_POWER = 1.0e-7,
  parameter real NOISE_LSB   = 0.0,
  parameter int  SEED        = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  real        p_in,
  input  logic       start,
  output logic [7:0] word,
  output logic       valid,
  output logic       fresh
);

  int  cycle;
  int  generation;
  int  window_generation;
  int  window_count;
  real window_sum;
  int  noise_seed;

  // words held back by LAG
  int  lag_word[$];
  int  lag_generation[$];

  // words on their way out
  int  due_cycle[$];
  int  due_word[$];
  int  due_generation[$];

  function automatic int quantise(real power);
    real level;

    if (power <= 0.0) level = 0.0;
    else              level = 40.0 * $log10(power / FLOOR_POWER);

    if (NOISE_LSB > 0.0) level += NOISE_LSB * $dist_normal(noise_seed, 0, 1000) / 1000.0;

    if (level < 0.0)   return 0;
    if (level > 255.0) return 255;
    return $rtoi(level + 0.5);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle             = 0;
      generation        = 0;
      window_generation = 0;
      window_count      = 0;
      window_sum        = 0.0;
      noise_seed        = SEED;
      lag_word.delete();
      lag_generation.delete();
      due_cycle.delete();
      due_word.delete();
      due_generation.delete();
      word  <= 8'd0;
      valid <= 1'b0;
      fresh <= 1'b0;
    end else begin
      cycle += 1;

      // A start drops the window under way and marks every word already averaged as stale.
      if (start === 1'b1) begin
        generation        += 1;
        window_generation = generation;
        window_count      = 0;
        window_sum        = 0.0;
      end else begin
        window_sum   += p_in;
        window_count += 1;
        if (window_count == WINDOW) begin
          lag_word.push_back(quantise(window_sum / WINDOW));
          lag_generation.push_back(window_generation);
          if (lag_word.size() > LAG) begin
            due_cycle.push_back(cycle + LATENCY);
            due_word.push_back(lag_word.pop_front());
            due_generation.push_back(lag_generation.pop_front());
          end
          window_generation = generation;
          window_count      = 0;
          window_sum        = 0.0;
        end
      end

      // output
      if (due_cycle.size() > 0 && due_cycle[0] <= cycle) begin
        void'(due_cycle.pop_front());
        word  <= 8'(due_word.pop_front());
        fresh <= due_generation.pop_front() == generation;
        valid <= 1'b1;
      end else begin
        valid <= 1'b0;
      end
    end
  end

endmodule
