// nonet_model: real-number model of the filter, built from its blocks' measured admittances
`timescale 1ns/1ps

class cplx;
  real re, im;
  function new(real re = 0.0, real im = 0.0);
    this.re = re;
    this.im = im;
  endfunction
endclass

function automatic cplx c_add(cplx a, cplx b);
  c_add = new(a.re + b.re, a.im + b.im);
endfunction

function automatic cplx c_sub(cplx a, cplx b);
  c_sub = new(a.re - b.re, a.im - b.im);
endfunction

function automatic cplx c_mul(cplx a, cplx b);
  c_mul = new(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
endfunction

function automatic cplx c_div(cplx a, cplx b);
  real d;
  d = b.re * b.re + b.im * b.im;
  c_div = new((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
endfunction

function automatic cplx c_scale(cplx a, real s);
  c_scale = new(a.re * s, a.im * s);
endfunction

function automatic real c_abs2(cplx a);
  c_abs2 = a.re * a.re + a.im * a.im;
endfunction

// Every block is a differential two-port (y11 y12 y21 y22) tabulated against frequency. The bench
// measures each block in place, in the filter's own netlist cut apart at its signal nets: each gm
// unit, the first integrator at code 0 in both ranges and with each bank bit alone, each biquad's
// wire loads (node 2 on port 1, node 3 on port 2), the buffer into the mixer model, and the input
// coupling network.
module nonet_model (
  input  logic [5:0] code,
  input  logic       range,
  input  real        f1_hz,
  input  real        a1_v,
  input  real        f2_hz,
  input  real        a2_v,
  output real        p_out
);

  localparam int ENTRIES = 26;
  localparam int MAX_POINTS = 200;
  localparam real SOURCE_Y = 1.0 / 100.0;  // 100 ohm differential source
  localparam real STEP_NS = 200.0;

  // table slots, in the order the bench writes them
  localparam int G1AL = 0, G1AH = 1, G1AO = 2, G2AL = 3, G2AH = 4, G2AO = 5;
  localparam int G1BL = 6, G1BH = 7, G1BO = 8, G2BL = 9, G2BH = 10, G2BO = 11;
  localparam int IL0 = 12, IH0 = 19, ILB = 20, IHB = 21, BUF = 22, CPL = 23, WA = 24, WB = 25;
  localparam int Y11 = 0, Y12 = 1, Y21 = 2, Y22 = 3;

  real frequency [0:MAX_POINTS-1];
  real table_re [0:ENTRIES*4*MAX_POINTS-1];
  real table_im [0:ENTRIES*4*MAX_POINTS-1];
  integer points;
  real bank_tau_on_ns [0:5];
  real bank_tau_off_ns [0:5];
  real bank_residual_on, bank_residual_off;

  // bank bits: 1 on, 0 off, in between while a bit settles
  real bank [0:5];
  real bank_slow [0:5];
  logic range_h;

  // interpolated admittances at the last two frequencies asked for
  real memo_f [0:1];
  real memo_re [0:1][0:ENTRIES*4-1];
  real memo_im [0:1][0:ENTRIES*4-1];
  logic memo_valid [0:1][0:ENTRIES*4-1];
  integer memo_next;

  function automatic integer slot(input string name);
    string names [0:ENTRIES-1];
    integer k;
    names = '{"g1al", "g1ah", "g1ao", "g2al", "g2ah", "g2ao",
              "g1bl", "g1bh", "g1bo", "g2bl", "g2bh", "g2bo",
              "il0", "il1", "il2", "il3", "il4", "il5", "il6", "ih0",
              "ilb", "ihb", "buf", "cpl", "wa", "wb"};
    slot = -1;
    for (k = 0; k < ENTRIES; k++)
      if (names[k] == name) slot = k;
  endfunction

  // parameter file
  task automatic load(input string path);
    integer fd, count, entry, port, point, seen, bit_index;
    string word;
    real value, im;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "nonet_model: can't open %s", path);
    count = $fgets(word, fd);
    if (count == 0 || word.substr(0, 10) != "nonet_model") $fatal(1, "nonet_model: %s has no title line", path);
    count = $fscanf(fd, "%s %d", word, points);
    if (count != 2 || word != "points" || points < 2 || points > MAX_POINTS)
      $fatal(1, "nonet_model: %s has no usable point count", path);
    count = $fscanf(fd, "%s", word);
    if (word != "frequency") $fatal(1, "nonet_model: %s has no frequency grid", path);
    for (point = 0; point < points; point++) begin
      count = $fscanf(fd, "%g", frequency[point]);
      if (count != 1) $fatal(1, "nonet_model: %s: short frequency grid", path);
    end
    seen = 0;
    bank_residual_on = -1.0;
    for (bit_index = 0; bit_index < 6; bit_index++) begin
      bank_tau_on_ns[bit_index] = -1.0;
      bank_tau_off_ns[bit_index] = -1.0;
    end
    forever begin
      count = $fscanf(fd, "%s", word);
      if (count != 1) $fatal(1, "nonet_model: %s ends without 'end'", path);
      if (word == "end") break;
      if (word == "bank_tau_on_ns") begin
        for (bit_index = 0; bit_index < 6; bit_index++)
          count = $fscanf(fd, "%g", bank_tau_on_ns[bit_index]);
      end else if (word == "bank_residual") begin
        count = $fscanf(fd, "%g %g", bank_residual_on, bank_residual_off);
      end else if (word == "bank_tau_off_ns") begin
        for (bit_index = 0; bit_index < 6; bit_index++)
          count = $fscanf(fd, "%g", bank_tau_off_ns[bit_index]);
      end else if (word == "entry") begin
        count = $fscanf(fd, "%s", word);
        entry = slot(word);
        if (entry < 0) $fatal(1, "nonet_model: %s: unknown entry %s", path, word);
        for (port = 0; port < 4; port++)
          for (point = 0; point < points; point++) begin
            count = $fscanf(fd, "%g %g", value, im);
            if (count != 2) $fatal(1, "nonet_model: %s: entry %s is short", path, word);
            table_re[(entry * 4 + port) * MAX_POINTS + point] = value;
            table_im[(entry * 4 + port) * MAX_POINTS + point] = im;
          end
        seen++;
      end else begin
        $fatal(1, "nonet_model: %s: unexpected '%s'", path, word);
      end
    end
    $fclose(fd);
    if (seen != ENTRIES) $fatal(1, "nonet_model: %s has %0d of %0d entries", path, seen, ENTRIES);
    if (bank_residual_on < 0.0) $fatal(1, "nonet_model: %s has no bank_residual", path);
    for (bit_index = 0; bit_index < 6; bit_index++)
      if (bank_tau_on_ns[bit_index] <= 0.0 || bank_tau_off_ns[bit_index] <= 0.0)
        $fatal(1, "nonet_model: %s has no bank time constants", path);
  endtask

  // One admittance at f. The conductance and the susceptance over f are interpolated on ln f, so
  // that a plain capacitance comes out exact between grid points.
  function automatic cplx y(input integer entry, input integer port, input real f);
    integer k, base, memo;
    real t, g, b;
    memo = -1;
    if (memo_f[0] == f) memo = 0;
    else if (memo_f[1] == f) memo = 1;
    if (memo >= 0 && memo_valid[memo][entry * 4 + port]) begin
      y = new(memo_re[memo][entry * 4 + port], memo_im[memo][entry * 4 + port]);
      return y;
    end
    if (memo < 0) begin
      memo = memo_next;
      memo_next = 1 - memo_next;
      memo_f[memo] = f;
      for (k = 0; k < ENTRIES * 4; k++) memo_valid[memo][k] = 1'b0;
    end
    if (f < frequency[0] || f > frequency[points - 1])
      $fatal(1, "nonet_model: %g Hz is outside the tables (%g to %g Hz)", f, frequency[0], frequency[points - 1]);
    k = $rtoi((points - 1) * $ln(f / frequency[0]) / $ln(frequency[points - 1] / frequency[0]));
    if (k > points - 2) k = points - 2;
    while (k > 0 && frequency[k] > f) k--;
    while (k < points - 2 && frequency[k + 1] < f) k++;
    t = $ln(f / frequency[k]) / $ln(frequency[k + 1] / frequency[k]);
    base = (entry * 4 + port) * MAX_POINTS + k;
    g = table_re[base] * (1.0 - t) + table_re[base + 1] * t;
    b = table_im[base] / frequency[k] * (1.0 - t) + table_im[base + 1] / frequency[k + 1] * t;
    memo_re[memo][entry * 4 + port] = g;
    memo_im[memo][entry * 4 + port] = b * f;
    memo_valid[memo][entry * 4 + port] = 1'b1;
    y = new(g, b * f);
  endfunction

  // Integrator output admittance at the bank's state: the cell's own table at code 0, and each
  // bit's step from biquad A's range-L tables, since the bank depends on neither bias nor range.
  function automatic cplx y_bank(input integer code0, input real f);
    cplx sum;
    integer k;
    sum = y(code0, Y22, f);
    for (k = 0; k < 6; k++)
      if (bank[k] != 0.0)
        sum = c_add(sum, c_scale(c_sub(y(IL0 + k + 1, Y22, f), y(IL0, Y22, f)), bank[k]));
    y_bank = sum;
  endfunction

  // One biquad: v2 from its input, with the next stage's input admittance on node 2.
  //   node 2: (y2 + Gm2 + loads) v2 + (y12 - Gi) v3 = -Gm1 vin
  //   node 3: (Gi - y12) v2 + y3 v3 = 0
  // so v2 = -Gm1 vin / (Y2 + (Gi - y12)^2 / Y3). A damping unit's input is crossed onto its own
  // output, which gives it y22 - y21 + y11 - y12.
  function automatic cplx biquad(input cplx vin, input integer g1l, input integer g1h,
                                 input integer g2l, input integer g2h, input integer integrator,
                                 input integer wires, input cplx load, input real f);
    cplx gm1, gi, y2, y3;
    gm1 = c_add(y(g1l, Y21, f), y(g1h, Y21, f));
    gi = c_sub(y(integrator, Y21, f), y(integrator, Y12, f));
    y2 = c_add(y_bank(integrator, f), y(integrator, Y11, f));
    y2 = c_add(y2, c_add(y(g1l, Y22, f), y(g1h, Y22, f)));
    y2 = c_add(y2, damping(g2l, f));
    y2 = c_add(y2, damping(g2h, f));
    y2 = c_add(y2, c_add(load, y(wires, Y11, f)));
    y3 = c_add(c_add(y_bank(integrator, f), y(integrator, Y11, f)), y(wires, Y22, f));
    biquad = c_div(c_scale(c_mul(gm1, vin), -1.0), c_add(y2, c_div(c_mul(gi, gi), y3)));
  endfunction

  function automatic cplx damping(input integer unit, input real f);
    damping = c_add(c_sub(y(unit, Y22, f), y(unit, Y21, f)), c_sub(y(unit, Y11, f), y(unit, Y12, f)));
  endfunction

  // Whole filter: output voltage over the source's EMF. The B units' reverse admittance y12
  // (cascoded, about 1e-4 of their y21) is left out, so the stages are solved in turn.
  function automatic cplx response(input real f);
    cplx ys, va, vx, v2a, v2b, load_x, load_a, load_b, denominator;
    integer g1ah, g2ah, g1bh, g2bh, cell_a, cell_b;
    g1ah = range_h ? G1AH : G1AO;
    g2ah = range_h ? G2AH : G2AO;
    g1bh = range_h ? G1BH : G1BO;
    g2bh = range_h ? G2BH : G2BO;
    cell_a = range_h ? IH0 : IL0;
    cell_b = range_h ? IHB : ILB;

    // input coupling: node a at the pins, node x at biquad A's input
    ys = new(SOURCE_Y, 0.0);
    load_x = c_add(c_add(y(CPL, Y22, f), y(G1AL, Y11, f)), y(g1ah, Y11, f));
    denominator = c_sub(c_add(ys, y(CPL, Y11, f)), c_div(c_mul(y(CPL, Y12, f), y(CPL, Y21, f)), load_x));
    va = c_div(ys, denominator);
    vx = c_scale(c_div(c_mul(y(CPL, Y21, f), va), load_x), -1.0);

    // biquads and buffer
    load_a = c_add(y(G1BL, Y11, f), y(g1bh, Y11, f));
    load_b = y(BUF, Y11, f);
    v2a = biquad(vx, G1AL, g1ah, G2AL, g2ah, cell_a, WA, load_a, f);
    v2b = biquad(v2a, G1BL, g1bh, G2BL, g2bh, cell_b, WB, load_b, f);
    response = c_mul(y(BUF, Y21, f), v2b);
  endfunction

  // settled bank at a code
  task automatic set_code(input logic [5:0] value, input logic high);
    integer k;
    range_h = high;
    for (k = 0; k < 6; k++) begin
      bank[k] = value[k] ? 1.0 : 0.0;
      bank_slow[k] = 0.0;
    end
  endtask

  function automatic real gain_db(input real f);
    gain_db = 10.0 * $log10(c_abs2(response(f)));
  endfunction

  // Centre between the -0.5 dB points, 400 points a decade from f/1.25 to 1.25f, with the
  // crossings interpolated linearly in frequency, as the transistor bench measures it.
  function automatic real centre(input real f);
    integer k, count;
    real peak, start, ratio, fa, fb, previous_f, previous_g, g, fk;
    count = $rtoi(400.0 * $log10(1.5625)) + 1;
    start = f / 1.25;
    ratio = $pow(10.0, 1.0 / 400.0);
    peak = -1e9;
    for (k = 0; k < count; k++) begin
      g = gain_db(start * $pow(ratio, k));
      if (g > peak) peak = g;
    end
    fa = 0.0;
    fb = 0.0;
    previous_f = start;
    previous_g = gain_db(start) - peak + 0.5;
    for (k = 1; k < count; k++) begin
      fk = start * $pow(ratio, k);
      g = gain_db(fk) - peak + 0.5;
      if (fa == 0.0 && previous_g < 0.0 && g >= 0.0)
        fa = previous_f + (fk - previous_f) * (0.0 - previous_g) / (g - previous_g);
      if (previous_g >= 0.0 && g < 0.0)
        fb = previous_f + (fk - previous_f) * (0.0 - previous_g) / (g - previous_g);
      previous_f = fk;
      previous_g = g;
    end
    if (fa == 0.0 || fb == 0.0) centre = 0.0;
    else centre = $sqrt(fa * fb);
  endfunction

  // frequency of the highest gain, 1% steps over the span that centre() can take
  function automatic real peak_frequency();
    real f, best_f, best_g, g;
    best_f = 0.0;
    best_g = -1e9;
    for (f = frequency[0] * 1.3; f < frequency[points - 1] / 1.3; f = f * 1.01) begin
      g = gain_db(f);
      if (g > best_g) begin
        best_g = g;
        best_f = f;
      end
    end
    peak_frequency = best_f;
  endfunction

  // output power of the two tones at the bank's present state; a tone at 0 Hz is off
  task automatic update;
    real power;
    power = 0.0;
    if (a1_v != 0.0 && f1_hz != 0.0) power += 0.5 * a1_v * a1_v * c_abs2(response(f1_hz));
    if (a2_v != 0.0 && f2_hz != 0.0) power += 0.5 * a2_v * a2_v * c_abs2(response(f2_hz));
    p_out = power;
  endtask

  // Bank bits settle after a code change. The switch takes most of a bit's capacitance with it at
  // once, and the small rest (bank_residual, a share of the bit) follows the switch node as its
  // junctions charge, in bank_tau_on_ns or bank_tau_off_ns (microseconds for the upper bits).
  string path;
  integer k;
  logic [5:0] applied;
  logic moving;
  initial begin
    memo_f[0] = -1.0;
    memo_f[1] = -1.0;
    memo_next = 0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "nonet_model: no +model_params=FILE");
    load(path);
    set_code(code, range);
    applied = code;
    update();
    forever begin
      @(code or range or f1_hz or a1_v or f2_hz or a2_v);
      range_h = range;
      do begin
        for (k = 0; k < 6; k++)
          if (code[k] !== applied[k]) begin
            if (code[k]) bank_slow[k] = -bank_residual_on * (1.0 - bank[k]);
            else bank_slow[k] = bank_residual_off * bank[k];
          end
        applied = code;
        moving = 1'b0;
        for (k = 0; k < 6; k++) begin
          bank[k] = (code[k] ? 1.0 : 0.0) + bank_slow[k];
          if (bank_slow[k] > 1e-4 || bank_slow[k] < -1e-4) moving = 1'b1;
        end
        update();
        if (moving) begin
          #(STEP_NS);
          for (k = 0; k < 6; k++)
            bank_slow[k] *= $exp(-STEP_NS / (code[k] ? bank_tau_on_ns[k] : bank_tau_off_ns[k]));
        end
      end while (moving);
    end
  end

endmodule
