// model_tb: the filter model at the transistor codes, and the search on it
`timescale 1ns/1ps

module model_tb;

  localparam real TONE_V = 0.02;
  localparam int SEARCH_CYCLES = 60000;

  // search, detector and filter model
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [7:0] det_word;
  logic det_valid, det_fresh, det_start;
  logic [5:0] search_code;
  logic lna_mute, tone_en, busy, done, edge_flag, error;
  logic [5:0] code;
  logic range;
  logic searching = 1'b0;
  logic [5:0] fixed_code;
  real f1_hz, a1_v, f2_hz, a2_v, p_out;

  always #25 clk = ~clk;

  tune_search search (.clk(clk), .rst_n(rst_n), .start(start), .det_word(det_word),
                      .det_valid(det_valid), .det_fresh(det_fresh), .det_start(det_start),
                      .code(search_code), .lna_mute(lna_mute), .tone_en(tone_en), .busy(busy),
                      .done(done), .edge_flag(edge_flag), .error(error));

  rssi_detector detector (.clk(clk), .rst_n(rst_n), .p_in(p_out), .start(det_start),
                          .word(det_word), .valid(det_valid), .fresh(det_fresh));

  assign code = searching ? search_code : fixed_code;
  assign a1_v = (searching && tone_en) ? TONE_V : 0.0;

  nonet_model filter (.code(code), .range(range), .f1_hz(f1_hz), .a1_v(a1_v),
                      .f2_hz(f2_hz), .a2_v(a2_v), .p_out(p_out));

  integer channels [0:2];
  integer index, transistor_code, cycles;
  real target, f0;

  initial begin
    channels[0] = 48;
    channels[1] = 100;
    channels[2] = 287;
    fixed_code = 0;
    range = 0;
    f1_hz = 100e6;
    f2_hz = 300e6;
    a2_v = 0.0;
    #1;

    // centre at the transistor code of each channel
    for (index = 0; index < 3; index++) begin
      if (!$value$plusargs($sformatf("code_%0d=%%d", channels[index]), transistor_code))
        $fatal(1, "model_tb: no +code_%0d", channels[index]);
      target = channels[index] * 1e6;
      filter.set_code(transistor_code[5:0], channels[index] > 120);
      f0 = filter.centre(target);
      if (f0 == 0.0) $fatal(1, "model_tb: no centre found near %0d MHz", channels[index]);
      $display("model_f0_%0d = %.4f", channels[index], f0 / 1e6);
    end

    // search on the model, tone on the wanted channel
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    searching = 1'b1;
    for (index = 0; index < 3; index++) begin
      range = channels[index] > 120;
      f1_hz = channels[index] * 1e6;
      f2_hz = 3.0 * f1_hz;
      repeat (2) @(posedge clk);
      start <= 1'b1;
      @(posedge clk);
      start <= 1'b0;
      @(negedge clk);
      cycles = 0;
      while (!done && cycles < SEARCH_CYCLES) begin
        @(posedge clk);
        cycles++;
      end
      if (!done) $fatal(1, "model_tb: the search for %0d MHz did not end in %0d cycles", channels[index], SEARCH_CYCLES);
      if (error) $fatal(1, "model_tb: the search for %0d MHz ended in error", channels[index]);
      $display("search_code_%0d = %0d", channels[index], search_code);
      $display("search_flag_%0d = %0d", channels[index], edge_flag);
    end
    $finish;
  end

endmodule
