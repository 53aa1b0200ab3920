// model_tb: the filter model at the transistor codes, and the search on it
`timescale 1ns/1ps

module model_tb;

  `include "model_search.svh"

  integer channels [0:2];
  integer index, transistor_code, landed;
  logic flagged, failed;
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
      if (f0 == 0.0) begin
        // The model's centre at this code lies more than 25% from the channel, so it is measured
        // about the model's own peak.
        f0 = filter.centre(filter.peak_frequency());
        $display("model_f0_%0d is taken about the model's peak", channels[index]);
      end
      if (f0 == 0.0) $fatal(1, "model_tb: no centre found at code %0d", transistor_code);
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
      run_search(landed, flagged, failed);
      if (failed) $fatal(1, "model_tb: the search for %0d MHz ended in error", channels[index]);
      $display("search_code_%0d = %0d", channels[index], landed);
      $display("search_flag_%0d = %0d", channels[index], flagged);
    end
    $finish;
  end

endmodule
