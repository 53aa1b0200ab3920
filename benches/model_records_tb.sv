// model_records_tb: long records on the filter model, one corner a run
// +record=family writes every code's response, centre and third-harmonic rejection;
// +record=sweep searches every channel from 48 to 287 MHz in 1 MHz steps.
`timescale 1ns/1ps

module model_records_tb;

  localparam int FAMILY_POINTS = 241;

  `include "model_search.svh"

  real centres [0:127];
  string record, out;
  integer fd, high, value, point, channel, best, landed;
  logic flagged, failed;
  real f, f0, distance, nearest;

  // centre of every code in both ranges, around the highest point of a coarse sweep
  task automatic find_centres;
    integer point;
    real peak, gain, f, highest;
    for (high = 0; high < 2; high++)
      for (value = 0; value < 64; value++) begin
        filter.set_code(value[5:0], high[0]);
        peak = -1e9;
        highest = 0.0;
        for (point = 0; point <= 170; point++) begin
          f = 20e6 * $pow(10.0, point / 100.0);
          gain = filter.gain_db(f);
          if (gain > peak) begin
            peak = gain;
            highest = f;
          end
        end
        f0 = filter.centre(highest);
        if (f0 == 0.0) $fatal(1, "model_records_tb: no centre at range %0d, code %0d", high, value);
        centres[64 * high + value] = f0;
      end
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "model_records_tb: no +record=family|sweep");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "model_records_tb: no +out=FILE");
    fixed_code = 0;
    range = 0;
    f1_hz = 100e6;
    f2_hz = 300e6;
    a2_v = 0.0;
    #1;
    find_centres();
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_records_tb: can't write %s", out);

    if (record == "family") begin
      // range, code, centre, rejection at 3 f0, then the gain from 20 MHz to 1 GHz
      $fwrite(fd, "range,code,f0_mhz,rej3_db");
      for (point = 0; point < FAMILY_POINTS; point++)
        $fwrite(fd, ",%.4f", 20.0 * $pow(50.0, point / (FAMILY_POINTS - 1.0)));
      $fwrite(fd, "\n");
      for (high = 0; high < 2; high++)
        for (value = 0; value < 64; value++) begin
          filter.set_code(value[5:0], high[0]);
          f0 = centres[64 * high + value];
          $fwrite(fd, "%0d,%0d,%.4f,%.3f", high, value, f0 / 1e6,
                  filter.gain_db(f0) - filter.gain_db(3.0 * f0));
          for (point = 0; point < FAMILY_POINTS; point++)
            $fwrite(fd, ",%.3f", filter.gain_db(20e6 * $pow(50.0, point / (FAMILY_POINTS - 1.0))));
          $fwrite(fd, "\n");
        end
    end else if (record == "sweep") begin
      // channel, range, landed code, edge flag, nearest centre's code, its centre
      $fwrite(fd, "channel_mhz,range,code,edge_flag,nearest_code,nearest_f0_mhz\n");
      repeat (4) @(posedge clk);
      rst_n = 1'b1;
      searching = 1'b1;
      for (channel = 48; channel <= 287; channel++) begin
        range = channel > 120;
        f1_hz = channel * 1e6;
        f2_hz = 3.0 * f1_hz;
        best = 0;
        nearest = 1e9;
        for (value = 0; value < 64; value++) begin
          distance = $ln(centres[64 * range + value] / f1_hz);
          if (distance < 0.0) distance = -distance;
          if (distance < nearest) begin
            nearest = distance;
            best = value;
          end
        end
        run_search(landed, flagged, failed);
        if (failed) landed = -1;
        $fwrite(fd, "%0d,%0d,%0d,%0d,%0d,%.4f\n", channel, range, landed, flagged, best,
                centres[64 * range + best] / 1e6);
      end
    end else begin
      $fatal(1, "model_records_tb: unknown record %s", record);
    end
    $fclose(fd);
    $finish;
  end

endmodule
