`timescale 1ns/1ps

// Tuning search on the filter model, through the RSSI detector, with the LNA and antenna around it
module logic_tb;

  // requirements
  localparam real SETTLE_NS  = 12000.0;
  localparam int  FLOOR_WORD = 8;
  localparam int  DROP_WORD  = 4;

  // levels in differential peak volts, the antenna's referred to the LNA input
  localparam real TONE_V     = 0.02;
  localparam real WANTED_V   = 0.002;
  localparam real THIRD_V    = 0.002 * 31.62;
  localparam real LNA_GAIN   = 10.0;
  localparam real MUTED_GAIN = 0.1;

  // limits by count
  localparam int SEARCH_CYCLES = 60000;
  localparam int RUN_CYCLES    = 2000000;
  localparam int STALL_CYCLES  = 1400;

  // The reference model gets this long after each code change, well past the bank's settling.
  localparam real REFERENCE_SETTLE_NS = 30000.0;

  logic clk = 1'b0;
  always #25 clk = ~clk;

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

  // antenna, LNA and calibration tone
  real  wanted_hz;
  logic range_sel;
  logic tone_works;
  real  antenna_wanted_v;
  real  antenna_third_v;
  real  lna_gain;
  real  a1_v;
  real  a2_v;
  real  f2_hz;
  real  p_out;

  always @* begin
    lna_gain = lna_mute ? MUTED_GAIN : LNA_GAIN;
    a1_v     = ((tone_en && tone_works) ? TONE_V : 0.0) + lna_gain * antenna_wanted_v;
    a2_v     = lna_gain * antenna_third_v;
    f2_hz    = 3.0 * wanted_hz;
  end

  nonet_model filter (
    .code  (code),
    .range (range_sel),
    .f1_hz (wanted_hz),
    .a1_v  (a1_v),
    .f2_hz (f2_hz),
    .a2_v  (a2_v),
    .p_out (p_out)
  );

  // detectors
  localparam int PLAIN   = 0;
  localparam int LAGGED  = 1;
  localparam int NOISY   = 2;
  localparam int STALLED = 3;

  // Only the selected detector is clocked, which keeps the run short. The selection changes
  // only while clk is low.
  int         detector_select;
  logic       plain_clk, lagged_clk, noisy_clk;
  logic [7:0] plain_word, lagged_word, noisy_word;
  logic       plain_valid, lagged_valid, noisy_valid;
  logic       plain_fresh, lagged_fresh, noisy_fresh;

  assign plain_clk  = clk && detector_select == PLAIN;
  assign lagged_clk = clk && detector_select == LAGGED;
  assign noisy_clk  = clk && detector_select == NOISY;

  rssi_detector #(.LAG(0), .SEED(11)) plain_detector (
    .clk(plain_clk), .rst_n(rst_n), .p_in(p_out), .start(det_start),
    .word(plain_word), .valid(plain_valid), .fresh(plain_fresh)
  );

  rssi_detector #(.LAG(2), .SEED(11)) lagged_detector (
    .clk(lagged_clk), .rst_n(rst_n), .p_in(p_out), .start(det_start),
    .word(lagged_word), .valid(lagged_valid), .fresh(lagged_fresh)
  );

  rssi_detector #(.LAG(0), .NOISE_LSB(0.5), .SEED(23)) noisy_detector (
    .clk(noisy_clk), .rst_n(rst_n), .p_in(p_out), .start(det_start),
    .word(noisy_word), .valid(noisy_valid), .fresh(noisy_fresh)
  );

  always @* begin
    case (detector_select)
      LAGGED:  {det_word, det_valid, det_fresh} = {lagged_word, lagged_valid, lagged_fresh};
      NOISY:   {det_word, det_valid, det_fresh} = {noisy_word, noisy_valid, noisy_fresh};
      STALLED: {det_word, det_valid, det_fresh} = {8'd0, 1'b0, 1'b0};
      default: {det_word, det_valid, det_fresh} = {plain_word, plain_valid, plain_fresh};
    endcase
  end

  // reference filter, for the model's own best code
  logic [5:0] reference_code;
  logic       reference_range;
  real        reference_hz;
  real        reference_third_hz;
  real        reference_p;

  always @* reference_third_hz = 3.0 * reference_hz;

  nonet_model reference (
    .code  (reference_code),
    .range (reference_range),
    .f1_hz (reference_hz),
    .a1_v  (TONE_V),
    .f2_hz (reference_third_hz),
    .a2_v  (0.0),
    .p_out (reference_p)
  );

  // run watchdog and search monitor
  // The monitor takes the first fresh word after each restart, as the search must, and counts a
  // step whenever the search moves on before that word has arrived.
  int      failures = 0;
  string   corner = "unnamed";
  int      cycle = 0;
  logic    searching = 1'b0;
  logic    search_armed = 1'b0;
  logic    search_ended = 1'b0;
  int      search_cycles;
  int      observed_code[$];
  int      observed_word[$];
  int      stale_steps;
  int      short_settles;
  int      unmuted_cycles;
  logic    waiting = 1'b0;
  logic [5:0] restart_code;
  realtime code_changed_at = 0;

  always @(code or posedge busy) code_changed_at = $realtime;

  always @(posedge det_start)
    if (searching && $realtime - code_changed_at < SETTLE_NS) short_settles++;

  always @(posedge clk) begin
    cycle++;
    if (cycle >= RUN_CYCLES) begin
      $display("FAIL %s watchdog: the run passed %0d cycles", corner, RUN_CYCLES);
      $display("failures = %0d", failures + 1);
      $finish;
    end

    if (searching) begin
      search_cycles++;
      if (busy === 1'b1 && (lna_mute !== 1'b1 || tone_en !== 1'b1)) unmuted_cycles++;

      if (waiting && (code !== restart_code || busy !== 1'b1)) begin
        stale_steps++;
        waiting = 1'b0;
      end

      if (det_start === 1'b1) begin
        waiting      = 1'b1;
        restart_code = code;
      end else if (waiting && det_valid === 1'b1 && det_fresh === 1'b1) begin
        observed_code.push_back(code);
        observed_word.push_back(det_word);
        waiting = 1'b0;
      end

      if ((search_armed && done === 1'b1 && busy === 1'b0) || search_cycles >= SEARCH_CYCLES)
        search_ended = 1'b1;
    end
  end

  // helpers
  function automatic int distance(int a, int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // reasons of the case under way
  string reasons;

  task automatic fail_if(input logic bad, input string what);
    if (bad) begin
      if (reasons == "") reasons = what;
      else               reasons = {reasons, ", ", what};
    end
  endtask

  task automatic finish_case(input string name, input string summary);
    if (reasons == "") begin
      $display("ok   %s %s: %s", corner, name, summary);
    end else begin
      failures++;
      $display("FAIL %s %s: %s (%s)", corner, name, reasons, summary);
    end
  endtask

  task automatic apply_reset;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  task automatic set_channel(input real hz, input logic use_range, input logic tone_ok,
                             input real wanted_v, input real third_v);
    wanted_hz        = hz;
    range_sel        = use_range;
    tone_works       = tone_ok;
    antenna_wanted_v = wanted_v;
    antenna_third_v  = third_v;
  endtask

  // code whose gain at the tone is highest, every code settled
  // The reference instance's bank is set directly, so that no time passes.
  task automatic best_code(input real hz, input logic use_range, output int best);
    real best_gain, gain;

    best_gain = -1e9;
    best      = -1;
    for (int probe = 0; probe < 64; probe++) begin
      reference.set_code(6'(probe), use_range);
      gain = reference.gain_db(hz);
      if (gain > best_gain) begin
        best_gain = gain;
        best      = probe;
      end
    end
  endtask

  // frequency of the highest output at one code, to 0.2%
  task automatic centre_of(input int probe, input logic use_range, output real centre_hz);
    real best_p, hz, low_hz;

    reference_code  = 6'(probe);
    reference_range = use_range;
    reference_hz    = 10.0e6;
    #(REFERENCE_SETTLE_NS);
    best_p    = -1.0;
    centre_hz = 0.0;
    for (hz = 10.0e6; hz < 1.2e9; hz = hz * 1.02) begin
      reference_hz = hz;
      #200;
      if (reference_p > best_p) begin
        best_p    = reference_p;
        centre_hz = hz;
      end
    end
    low_hz = centre_hz / 1.04;
    for (hz = low_hz; hz < low_hz * 1.0816; hz = hz * 1.002) begin
      reference_hz = hz;
      #200;
      if (reference_p > best_p) begin
        best_p    = reference_p;
        centre_hz = hz;
      end
    end
  endtask

  // result the search must give, worked out from the words the monitor saw it take
  task automatic expected_result(input int saved_code, output logic complete, output int want_code,
                                 output logic want_edge, output logic want_error);
    int   peak_code, peak_word, low_code, high_code, index;
    logic ran_off;

    complete   = 1'b0;
    want_code  = saved_code;
    want_edge  = 1'b0;
    want_error = 1'b1;
    if (observed_code.size() < 64) begin
      fail_if(1'b1, $sformatf("scan took %0d words", observed_code.size()));
      return;
    end

    peak_code = 0;
    peak_word = -1;
    for (int probe = 0; probe < 64; probe++) begin
      if (observed_code[probe] != probe) begin
        fail_if(1'b1, $sformatf("scan measured code %0d in place of %0d", observed_code[probe],
                                probe));
        return;
      end
      if (observed_word[probe] > peak_word) begin
        peak_word = observed_word[probe];
        peak_code = probe;
      end
    end

    index = 64;
    if (peak_word <= FLOOR_WORD) begin
      want_code  = saved_code;
      want_error = 1'b1;
    end else if (peak_code == 0 || peak_code == 63) begin
      want_code  = peak_code;
      want_edge  = 1'b1;
      want_error = 1'b0;
    end else begin
      want_error = 1'b0;
      ran_off    = 1'b0;
      low_code   = -1;
      high_code  = -1;

      for (int probe = peak_code - 1; probe >= 0 && low_code < 0 && !ran_off; probe--) begin
        if (index >= observed_code.size() || observed_code[index] != probe) begin
          fail_if(1'b1, $sformatf("walk down skipped code %0d", probe));
          return;
        end
        if (observed_word[index] + DROP_WORD <= peak_word) low_code = probe;
        else if (probe == 0) ran_off = 1'b1;
        index++;
      end

      for (int probe = peak_code + 1; probe <= 63 && high_code < 0 && !ran_off; probe++) begin
        if (index >= observed_code.size() || observed_code[index] != probe) begin
          fail_if(1'b1, $sformatf("walk up skipped code %0d", probe));
          return;
        end
        if (observed_word[index] + DROP_WORD <= peak_word) high_code = probe;
        else if (probe == 63) ran_off = 1'b1;
        index++;
      end

      want_edge = ran_off;
      want_code = ran_off ? peak_code : (low_code + high_code + 1) / 2;
    end

    complete = index == observed_code.size();
    fail_if(!complete, $sformatf("%0d words taken, %0d expected", observed_code.size(), index));
  endtask

  // one search from a start pulse to done, with the checks every search must pass
  task automatic run_search(input int detector, input logic timeout_expected, output int landed,
                            output int cycles);
    int   saved_code, want_code;
    logic complete, want_edge, want_error;

    saved_code = code;
    observed_code.delete();
    observed_word.delete();
    stale_steps    = 0;
    short_settles  = 0;
    unmuted_cycles = 0;
    search_cycles  = 0;
    waiting        = 1'b0;
    search_armed   = 1'b0;
    search_ended   = 1'b0;

    @(negedge clk);
    detector_select = detector;
    searching       = 1'b1;
    start           = 1'b1;
    @(negedge clk);
    start        = 1'b0;
    search_armed = 1'b1;
    wait (search_ended === 1'b1);
    @(negedge clk);
    searching = 1'b0;
    landed    = code;
    cycles    = search_cycles;

    if (search_cycles >= SEARCH_CYCLES) begin
      fail_if(1'b1, $sformatf("no done within %0d cycles", SEARCH_CYCLES));
      apply_reset();
      return;
    end

    fail_if(lna_mute !== 1'b0 || tone_en !== 1'b0, "LNA mute or tone left on");
    fail_if(unmuted_cycles != 0, $sformatf("%0d busy cycles without mute and tone", unmuted_cycles));
    fail_if(short_settles != 0, $sformatf("%0d restarts inside the settling time", short_settles));
    fail_if(stale_steps != 0 && !timeout_expected,
            $sformatf("%0d steps without a fresh word", stale_steps));

    if (!timeout_expected) begin
      expected_result(saved_code, complete, want_code, want_edge, want_error);
      if (complete) begin
        fail_if(code != want_code, $sformatf("code %0d where its words give %0d", code, want_code));
        fail_if(edge_flag !== want_edge,
                $sformatf("edge_flag %b, expected %b", edge_flag, want_edge));
        fail_if(error !== want_error, $sformatf("error %b, expected %b", error, want_error));
      end
    end
  endtask

  // cases
  task automatic channel_case(input string name, input real hz, input logic use_range,
                              input int detector, input real third_v, output int landed);
    int    best, cycles;

    reasons = "";
    set_channel(hz, use_range, 1'b1, WANTED_V, third_v);
    fork
      best_code(hz, use_range, best);
      run_search(detector, 1'b0, landed, cycles);
    join

    fail_if(error !== 1'b0, "error raised");
    fail_if(distance(landed, best) > 1, "more than one code from the model's best");
    finish_case(name, $sformatf("code %0d, model best %0d, edge_flag %b, %0d cycles",
                landed, best, edge_flag, cycles));
  endtask

  // The tone sits 10% past the end code's centre, on the slope rather than on the flat top.
  task automatic edge_case(input string name, input int edge_code, input logic use_range);
    real   centre_hz, hz;
    int    best, landed, cycles;

    reasons = "";
    centre_of(edge_code, use_range, centre_hz);
    hz = (edge_code == 0) ? centre_hz * 1.1 : centre_hz / 1.1;

    set_channel(hz, use_range, 1'b1, WANTED_V, 0.0);
    fork
      best_code(hz, use_range, best);
      run_search(PLAIN, 1'b0, landed, cycles);
    join

    fail_if(best != edge_code, $sformatf("model peaks at code %0d, not at the end", best));
    fail_if(edge_flag !== 1'b1, "no edge_flag");
    fail_if(error !== 1'b0, "error raised");
    fail_if(distance(landed, best) > 1, "more than one code from the model's best");
    finish_case(name, $sformatf("tone %.1f MHz, code %0d, model best %0d, edge_flag %b",
                hz / 1.0e6, landed, best, edge_flag));
  endtask

  task automatic failure_case(input string name, input logic tone_ok, input int detector,
                              input int cycle_limit);
    int    held_code, landed, cycles;

    reasons = "";
    held_code = code;
    set_channel(100.0e6, 1'b0, tone_ok, tone_ok ? WANTED_V : 0.0, 0.0);
    run_search(detector, detector == STALLED, landed, cycles);

    fail_if(held_code == 0 || held_code == 63, "held an end code, which the search reaches anyway");
    fail_if(error !== 1'b1, "no error");
    fail_if(edge_flag !== 1'b0, "edge_flag raised");
    fail_if(landed != held_code, $sformatf("code %0d, held %0d before", landed, held_code));
    fail_if(cycles > cycle_limit, $sformatf("took %0d cycles", cycles));
    finish_case(name, $sformatf("code %0d, held %0d before, error %b, %0d cycles",
                landed, held_code, error, cycles));
  endtask

  task automatic lag_case(input string name, input real hz, input logic use_range,
                          input int plain_code);
    int    landed, cycles;

    reasons = "";
    set_channel(hz, use_range, 1'b1, WANTED_V, 0.0);
    run_search(LAGGED, 1'b0, landed, cycles);

    fail_if(error !== 1'b0, "error raised");
    fail_if(landed != plain_code, $sformatf("code %0d, %0d with LAG 0", landed, plain_code));
    finish_case(name, $sformatf("code %0d with LAG 2, %0d with LAG 0, %0d cycles",
                landed, plain_code, cycles));
  endtask

  initial begin
    string params;
    int    landed_48, landed_100, landed_287, landed;

    if (!$value$plusargs("model_params=%s", params)) begin
      $display("FAIL setup: +model_params is not given");
      $display("failures = 1");
      $finish;
    end
    void'($value$plusargs("corner=%s", corner));

    rst_n           = 1'b0;
    start           = 1'b0;
    detector_select = PLAIN;
    reference_code  = 6'd0;
    reference_range = 1'b0;
    reference_hz    = 100.0e6;
    set_channel(100.0e6, 1'b0, 1'b1, 0.0, 0.0);
    apply_reset();

    // channels
    channel_case("ch48", 48.0e6, 1'b0, PLAIN, 0.0, landed_48);
    channel_case("ch100", 100.0e6, 1'b0, PLAIN, 0.0, landed_100);
    channel_case("ch287", 287.0e6, 1'b1, PLAIN, 0.0, landed_287);

    if ($test$plusargs("special_cases")) begin
      // ends of the bank
      edge_case("edge_code0", 0, 1'b0);
      edge_case("edge_code63", 63, 1'b1);

      // no tone, and a detector that never answers, after a search that left a middle code
      channel_case("ch100_again", 100.0e6, 1'b0, PLAIN, 0.0, landed);
      failure_case("no_signal", 1'b0, PLAIN, SEARCH_CYCLES);
      failure_case("detector_stall", 1'b1, STALLED, STALL_CYCLES);

      // C1, a channel 30 dB up at three times the wanted one
      channel_case("c1_48", 48.0e6, 1'b0, PLAIN, THIRD_V, landed);
      channel_case("c1_100", 100.0e6, 1'b0, PLAIN, THIRD_V, landed);

      // C6, the detector word two steps late
      lag_case("c6_48", 48.0e6, 1'b0, landed_48);
      lag_case("c6_100", 100.0e6, 1'b0, landed_100);
      lag_case("c6_287", 287.0e6, 1'b1, landed_287);

      // detector noise
      channel_case("noisy_100", 100.0e6, 1'b0, NOISY, 0.0, landed);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
