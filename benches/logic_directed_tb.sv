`timescale 1ns/1ps

// Scripted detector for the directed search cases: a given word per code, a window every period
// cycles, shown latency plus up to jitter cycles later (fixed seed), and silent from restart
// stall_after + 1 on. A word is fresh when its window began after the latest det_start.
module word_source (
  input  logic       clk,
  input  logic [5:0] code,
  input  logic       tone_en,
  input  logic       det_start,
  output logic [7:0] word,
  output logic       valid,
  output logic       fresh
);

  int words [0:63];
  int period      = 20;
  int latency     = 10;
  int jitter      = 0;
  int stall_after = -1;
  int seed        = 5;

  int cycle        = 0;
  int last_restart = -1;
  int window_start = 1;
  int window_word  = 0;
  int restarts     = 0;
  int last_due     = 0;

  int due_cycle[$];
  int due_word[$];
  int due_start[$];

  initial begin
    word  = 8'd0;
    valid = 1'b0;
    fresh = 1'b0;
  end

  // new timing, with words already written; words on their way are dropped
  task automatic load(input int new_period, input int new_latency, input int new_jitter,
                      input int new_stall_after);
    period      = new_period;
    latency     = new_latency;
    jitter      = new_jitter;
    stall_after = new_stall_after;
    restarts    = 0;
    seed        = 5;
    due_cycle.delete();
    due_word.delete();
    due_start.delete();
    window_start = cycle + 1;
    last_due     = cycle;
  endtask

  always @(posedge clk) begin
    int delay, shown_start;

    cycle++;
    if (cycle == window_start) window_word = tone_en ? words[code] : 0;

    if (det_start === 1'b1) begin
      last_restart = cycle;
      window_start = cycle + 1;
      restarts++;
    end else if (cycle - window_start + 1 >= period) begin
      delay = latency;
      if (jitter > 0) delay += ($random(seed) & 32'h7fffffff) % (jitter + 1);
      last_due = (cycle + delay > last_due) ? cycle + delay : last_due + 1;
      due_cycle.push_back(last_due);
      due_word.push_back(window_word);
      due_start.push_back(window_start);
      window_start = cycle + 1;
    end

    if (due_cycle.size() > 0 && due_cycle[0] <= cycle &&
        (stall_after < 0 || restarts <= stall_after)) begin
      void'(due_cycle.pop_front());
      shown_start = due_start.pop_front();
      word  <= 8'(due_word.pop_front());
      valid <= 1'b1;
      fresh <= shown_start > last_restart;
    end else begin
      valid <= 1'b0;
      fresh <= 1'b0;
    end
  end

endmodule

// Directed cases of the tuning search against the search's definition and the port table
module logic_directed_tb;

  localparam int FLOOR_WORD     = 8;
  localparam int DROP_WORD      = 4;
  localparam int TIMEOUT_CYCLES = 1000;
  localparam int SEARCH_CYCLES  = 200000;

  // Cases that fail on the landed logic for a reason other than a bug in it; each is printed as
  // a miss and counted apart from the failures.
  string known_misses [$] = '{};

  logic clk = 1'b0;
  always #25 clk = ~clk;

  logic       rst_n = 1'b0;
  logic       start = 1'b0;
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

  word_source source (
    .clk       (clk),
    .code      (code),
    .tone_en   (tone_en),
    .det_start (det_start),
    .word      (det_word),
    .valid     (det_valid),
    .fresh     (det_fresh)
  );

  // search monitor
  int   restarts;
  int   busy_drops;
  int   unmuted_cycles;
  int   cycles;
  int   last_restart_cycle;
  logic watching = 1'b0;
  logic was_busy = 1'b0;

  always @(posedge clk) begin
    if (watching) begin
      cycles++;
      if (det_start === 1'b1) begin
        restarts++;
        last_restart_cycle = cycles;
      end
      if (was_busy && busy !== 1'b1 && done !== 1'b1) busy_drops++;
      if (busy === 1'b1 && (lna_mute !== 1'b1 || tone_en !== 1'b1)) unmuted_cycles++;
      was_busy = busy === 1'b1;
    end
  end

  // word of each code in the case under way
  int words [0:63];

  // result by the search's definition: the first strongest word of the scan, then a walk down and
  // a walk up from it to the first code DROP_WORD below; mean of the two rounded up, or the peak
  // code with edge_flag when a walk reaches code 0 or 63 still within DROP_WORD, or the old code
  // with error when the peak is at or below FLOOR_WORD
  task automatic expected(input int saved, output int want_code, output logic want_edge,
                          output logic want_error, output int measured);
    int peak, low, high;

    peak = 0;
    for (int probe = 1; probe < 64; probe++)
      if (words[probe] > words[peak]) peak = probe;
    want_code  = saved;
    want_edge  = 1'b0;
    want_error = 1'b0;
    measured   = 64;

    if (words[peak] <= FLOOR_WORD) begin
      want_error = 1'b1;
      return;
    end
    if (peak == 0 || peak == 63) begin
      want_code = peak;
      want_edge = 1'b1;
      return;
    end

    low = -1;
    for (int probe = peak - 1; probe >= 0 && low < 0; probe--) begin
      measured++;
      if (words[probe] + DROP_WORD <= words[peak]) low = probe;
    end
    if (low < 0) begin
      want_code = peak;
      want_edge = 1'b1;
      return;
    end
    high = -1;
    for (int probe = peak + 1; probe <= 63 && high < 0; probe++) begin
      measured++;
      if (words[probe] + DROP_WORD <= words[peak]) high = probe;
    end
    if (high < 0) begin
      want_code = peak;
      want_edge = 1'b1;
      return;
    end
    want_code = (low + high + 1) / 2;
  endtask

  // a peak of height top at code centre, falling by slope LSB a code on each side
  task automatic ramp(input int centre, input int top, input int slope);
    int level;
    for (int probe = 0; probe < 64; probe++) begin
      level = top - slope * ((probe > centre) ? probe - centre : centre - probe);
      words[probe] = (level < 0) ? 0 : level;
    end
  endtask

  // the script to the source, with its timing
  task automatic play(input int period, input int latency, input int jitter, input int stall_after);
    for (int probe = 0; probe < 64; probe++) source.words[probe] = words[probe];
    source.load(period, latency, jitter, stall_after);
  endtask

  // case bookkeeping
  int    failures = 0;
  int    misses = 0;
  string reasons;

  // Icarus drops a string from a conditional operator, so the join is spelled out.
  task automatic check(input logic bad, input string what);
    if (bad) begin
      if (reasons == "") reasons = what;
      else               reasons = {reasons, ", ", what};
    end
  endtask

  task automatic finish_case(input string name, input string summary);
    logic listed;
    listed = 1'b0;
    foreach (known_misses[index]) if (known_misses[index] == name) listed = 1'b1;
    if (reasons == "") begin
      $display("ok   directed %s: %s", name, summary);
    end else if (listed) begin
      misses++;
      $display("MISS directed %s: %s (%s)", name, reasons, summary);
    end else begin
      failures++;
      $display("FAIL directed %s: %s (%s)", name, reasons, summary);
    end
  endtask

  task automatic reset_block;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  // a search from one start pulse; start_again > 0 pulses start again 100 cycles after that
  // restart, and reset_at > 0 pulls rst_n low that many cycles in, between clock edges
  task automatic search(input int start_again, input int reset_at, output logic ended);
    restarts       = 0;
    busy_drops     = 0;
    unmuted_cycles = 0;
    cycles         = 0;
    last_restart_cycle = 0;
    @(negedge clk);
    start    = 1'b1;
    watching = 1'b1;
    was_busy = 1'b0;
    @(negedge clk);
    start = 1'b0;
    ended = 1'b0;
    while (!ended && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      if (start_again > 0 && restarts == start_again && cycles == last_restart_cycle + 100) begin
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
      end
      if (reset_at > 0 && cycles == reset_at) begin
        #10;
        rst_n = 1'b0;
        #1;
        check(busy !== 1'b0 || done !== 1'b0 || lna_mute !== 1'b0 || tone_en !== 1'b0 ||
              det_start !== 1'b0 || code !== 6'd0 || edge_flag !== 1'b0 || error !== 1'b0,
              "outputs not cleared as rst_n fell");
        watching = 1'b0;
        repeat (3) @(negedge clk);
        check(busy !== 1'b0 || code !== 6'd0 || lna_mute !== 1'b0, "outputs left reset while rst_n low");
        rst_n = 1'b1;
        ended = 1'b1;
      end
      if (done === 1'b1 && busy === 1'b0) ended = 1'b1;
    end
    watching = 1'b0;
    if (!ended) check(1'b1, $sformatf("no done within %0d cycles", SEARCH_CYCLES));
  endtask

  // one directed search on a script, checked against the definition
  task automatic scripted_case(input string name, input int period, input int latency,
                               input int jitter, input int start_again);
    int   saved, want_code, measured;
    logic want_edge, want_error, ended;

    reasons = "";
    saved = code;
    play(period, latency, jitter, -1);
    expected(saved, want_code, want_edge, want_error, measured);
    search(start_again, 0, ended);
    if (ended) begin
      check(code !== 6'(want_code), $sformatf("code %0d, expected %0d", code, want_code));
      check(edge_flag !== want_edge, $sformatf("edge_flag %b, expected %b", edge_flag, want_edge));
      check(error !== want_error, $sformatf("error %b, expected %b", error, want_error));
      check(restarts != measured, $sformatf("%0d codes measured, expected %0d", restarts, measured));
      check(busy_drops != 0, "busy fell before done");
      check(unmuted_cycles != 0, $sformatf("%0d busy cycles without mute and tone", unmuted_cycles));
      check(lna_mute !== 1'b0 || tone_en !== 1'b0, "mute or tone left on");
    end
    finish_case(name, $sformatf("code %0d edge_flag %b error %b, %0d codes measured in %0d cycles",
                                code, edge_flag, error, restarts, cycles));
  endtask

  initial begin
    int   saved, want_code, measured;
    logic want_edge, want_error, ended;

    ramp(32, 40, 1);
    play(20, 10, 0, -1);
    reset_block();

    // plain peak, as the detector model delivers
    ramp(30, 40, 1);
    scripted_case("plain_peak", 20, 10, 0, 0);

    // 1 dB codes at the ends of the walks: the drop at codes 1 and 62, then at codes 0 and 63
    ramp(3, 40, 1);
    words[2] = 39; words[1] = 36; words[0] = 20;
    for (int probe = 4; probe < 64; probe++) words[probe] = 30;
    scripted_case("drop_at_code1", 20, 10, 0, 0);
    ramp(60, 40, 1);
    words[61] = 39; words[62] = 36; words[63] = 20;
    for (int probe = 0; probe < 60; probe++) words[probe] = 30;
    scripted_case("drop_at_code62", 20, 10, 0, 0);
    ramp(3, 40, 1);
    words[2] = 38; words[1] = 37; words[0] = 36;
    for (int probe = 4; probe < 64; probe++) words[probe] = 30;
    scripted_case("drop_at_code0", 20, 10, 0, 0);
    ramp(60, 40, 1);
    words[61] = 38; words[62] = 37; words[63] = 36;
    for (int probe = 0; probe < 60; probe++) words[probe] = 30;
    scripted_case("drop_at_code63", 20, 10, 0, 0);

    // walks that reach an end still within 1 dB
    ramp(2, 40, 1);
    words[0] = 37; words[1] = 38;
    scripted_case("within_1db_at_code0", 20, 10, 0, 0);
    ramp(61, 40, 1);
    words[63] = 37; words[62] = 38;
    scripted_case("within_1db_at_code63", 20, 10, 0, 0);

    // plateau, and two equal peaks apart, of which the first is kept
    ramp(30, 40, 2);
    for (int probe = 27; probe <= 33; probe++) words[probe] = 40;
    scripted_case("plateau", 20, 10, 0, 0);
    ramp(20, 40, 2);
    for (int probe = 30; probe < 64; probe++) words[probe] = 40 - 2 * ((probe > 40) ? probe - 40 : 40 - probe);
    for (int probe = 0; probe < 64; probe++) if (words[probe] < 0) words[probe] = 0;
    words[30] = 20;
    scripted_case("tie_apart", 20, 10, 0, 0);
    ramp(30, 40, 1);
    words[31] = 40; words[29] = 39; words[32] = 39;
    scripted_case("tie_neighbours", 20, 10, 0, 0);

    // A word every cycle, 300 cycles late, is fresh in the det_start cycle but was averaged on the
    // code before; the search must skip it.
    ramp(30, 60, 3);
    scripted_case("fresh_in_det_start_cycle", 1, 300, 0, 0);
    ramp(30, 60, 3);
    scripted_case("word_every_cycle", 1, 3, 0, 0);

    // detector latency with jitter, fixed seed
    ramp(25, 50, 2);
    scripted_case("latency_jitter", 20, 200, 150, 0);
    ramp(40, 50, 2);
    scripted_case("latency_near_timeout", 1, 990, 0, 0);

    // A start while busy must be ignored: once in the scan, once in each walk.
    ramp(30, 50, 1);
    scripted_case("start_in_scan", 20, 10, 0, 10);
    ramp(30, 50, 1);
    scripted_case("start_in_walk_down", 20, 10, 0, 66);
    ramp(30, 50, 1);
    scripted_case("start_in_walk_up", 20, 10, 0, 70);

    // peak at 8 LSB is an error and at 9 LSB is not
    ramp(30, 8, 1);
    scripted_case("peak_8_lsb", 20, 10, 0, 0);
    ramp(30, 9, 1);
    scripted_case("peak_9_lsb", 20, 10, 0, 0);

    // reset during a search, then a clean search
    reasons = "";
    ramp(20, 40, 1);
    play(20, 10, 0, -1);
    search(0, 3000, ended);
    repeat (4) @(negedge clk);
    check(busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || code !== 6'd0,
          "state left after reset");
    finish_case("reset_in_search", $sformatf("busy %b done %b code %0d after release", busy, done, code));
    ramp(20, 40, 1);
    scripted_case("search_after_reset", 20, 10, 0, 0);

    // The detector stops answering from the 41st restart, in the scan: error and the old code,
    // within the timeout of the last restart.
    reasons = "";
    saved = code;
    ramp(45, 40, 1);
    play(20, 10, 0, 40);
    search(0, 0, ended);
    if (ended) begin
      check(error !== 1'b1, "no error");
      check(edge_flag !== 1'b0, "edge_flag raised");
      check(code !== 6'(saved), $sformatf("code %0d, held %0d before", code, saved));
      check(restarts != 41, $sformatf("%0d restarts, expected 41", restarts));
      check(cycles - last_restart_cycle > TIMEOUT_CYCLES + 4,
            $sformatf("done %0d cycles after the last restart", cycles - last_restart_cycle));
      check(lna_mute !== 1'b0 || tone_en !== 1'b0, "mute or tone left on");
    end
    finish_case("stall_in_scan", $sformatf("code %0d held %0d error %b, done %0d cycles after the last restart",
                                           code, saved, error, cycles - last_restart_cycle));

    // the same stall in the walk up
    reasons = "";
    saved = code;
    ramp(30, 40, 1);
    expected(saved, want_code, want_edge, want_error, measured);
    play(20, 10, 0, measured - 1);
    search(0, 0, ended);
    if (ended) begin
      check(error !== 1'b1, "no error");
      check(code !== 6'(saved), $sformatf("code %0d, held %0d before", code, saved));
      check(cycles - last_restart_cycle > TIMEOUT_CYCLES + 4,
            $sformatf("done %0d cycles after the last restart", cycles - last_restart_cycle));
    end
    finish_case("stall_in_walk", $sformatf("code %0d held %0d error %b", code, saved, error));

    $display("failures = %0d", failures);
    $display("misses = %0d", misses);
    $finish;
  end

endmodule
