`timescale 1ns/1ps

// Outputs of the tuning search after reset, with every input that may be unknown left at X
module logic_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic [7:0] det_word;
  logic       det_valid;
  logic       det_fresh;
  logic       det_start;
  logic [5:0] code;
  logic       lna_mute;
  logic       tone_en;
  logic       busy;
  logic       done;
  logic       edge_flag;
  logic       error;

  always #25 clk = ~clk;

  tune_search dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .det_word  (det_word),
    .det_valid (det_valid),
    .det_fresh (det_fresh),
    .det_start (det_start),
    .code      (code),
    .lna_mute  (lna_mute),
    .tone_en   (tone_en),
    .busy      (busy),
    .done      (done),
    .edge_flag (edge_flag),
    .error     (error)
  );

  // A bit counts once, however often it is seen unknown.
  logic [12:0] outputs;
  logic [12:0] unknown_seen = '0;

  assign outputs = {det_start, code, lna_mute, tone_en, busy, done, edge_flag, error};

  task automatic sample;
    for (int index = 0; index < 13; index++)
      if ($isunknown(outputs[index])) unknown_seen[index] = 1'b1;
  endtask

  initial begin
    int unknown_outputs;

    rst_n     = 1'bx;
    start     = 1'bx;
    det_word  = 8'bx;
    det_valid = 1'bx;
    det_fresh = 1'bx;
    repeat (3) @(negedge clk);

    // reset held, inputs still unknown
    rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end

    // released with start and det_valid low, the word and its mark still unknown
    start     = 1'b0;
    det_valid = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      sample();
    end

    unknown_outputs = 0;
    for (int index = 0; index < 13; index++) unknown_outputs += unknown_seen[index];
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
