// search, detector and filter model around one channel, shared by the model benches
// (included inside a module)

  localparam real TONE_V = 0.02;
  localparam int SEARCH_CYCLES = 60000;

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

  // one search on the tone at the present f1_hz and range, from a start pulse to done
  task automatic run_search(output integer landed, output logic flagged, output logic failed);
    integer cycles;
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
    if (!done) $fatal(1, "the search at %0.1f MHz did not end in %0d cycles", f1_hz / 1e6, SEARCH_CYCLES);
    landed = search_code;
    flagged = edge_flag;
    failed = error;
  endtask

