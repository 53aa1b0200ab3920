Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan and reported only faults they could show. A second set of cases
came later from a reading of the plan and the specification. The table keeps each finding, the
fix or the reason for none, and the run or row that covers it. Rows named here are rows of the
signoff configuration ``signoff/nonet.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 32 21

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR1
     - serious
     - Gain under 3 dB at the 48 and 287 MHz codes at ff_cold, because a follower with its body
       on vss loses about 2 dB and the bank's switch loss was not budgeted.
     - The follower sits in its own p-well with the body on its source, 23 mS per side at tt.
       Bank switches are sized for a node Q of at least 100. Biquad B has its own gain.
     - Rows gain_48, gain_100, gain_287; buffer bench (row buffer_gain).
   * - DR2
     - serious
     - A CMFB compensated at its own output has 21 to 33 degrees at ss_cold, because the bank's
       switch terminals load each node with common-mode capacitance.
     - Not built as planned. The common-mode loop is split: MIMs from each output to the unit's
       own load gate hold the fast common mode, and the resistor-sensing amplifier only trims DC,
       with the gate line as its dominant pole.
     - Rows cmfb_pm and no_oscillation (common-mode kick at every code).
   * - DR3
     - serious
     - In range L the range-H loads stay on, raising the load noise.
     - The range pin switches both the tails and the load gates of every range-H unit.
     - Rows noise and idd.
   * - DR4
     - serious
     - At ss_hot the 287 MHz channel falls between codes 0 and 1 with no 1 dB code beyond the
       peak, and at ff_cold the 48 MHz end has 0.7 dB to spare.
     - Range-H units are 0.9 times the range-L unit. The search is not built yet; its rule (settle
       on the peak code and raise a flag) is on the pending list.
     - Rows range_l_low to range_h_high; model_search (pending).
   * - DR5
     - serious
     - The vcm window left out the source swing of the degenerated pair, and ss_hot is a headroom
       corner as well as ss_cold.
     - vcm is 1.15 V from a tail-type Vgs, cascodes sit one I*R above it, and the gm_unit bench
       prints the smallest saturation margin at every corner.
     - Rows im3, main; row cell_headroom.
   * - DR6
     - serious
     - The cell's IM3 budget was set past its full-switching input; at two tones of 105 mV each a
       square-law cell gives about -20 dBc at the filter output.
     - Cell target restated at its operating point and printed at every corner. The first cut
       misses it, and the IM3 row is pending.
     - Rows cell_im3, im3, im3_mismatch.
   * - DR7
     - serious
     - Gm1 and Gm2 had no range-H unit, so Q fell to 3.4 in range L.
     - Gm1 and Gm2 have their own 0.9x range-H units on the same enable, with their loads on the
       v2 line.
     - Rows bw_48, bw_100, bw_287 and rej3 rows in both ranges.
   * - DR8
     - moderate
     - After a supply ramp a set bit stays off behind a weak pull-down and the bank reads as code 0.
     - Pull-downs are switched with the bit and pull-ups hold an off bit high. The main bench
       measures 1 us after the end of a 20 ns ramp.
     - Rows main_typical, main, startup.
   * - DR9
     - moderate
     - Noise at ss_hot had 3% margin with NF 4.
     - Integrator Gm and node capacitance scaled up. The cell prints its noise factor.
     - Rows noise and cell_noise_factor.
   * - C1
     - serious
     - The search can settle on a strong channel at three times the wanted one.
     - The search runs on a tone at the wanted frequency with the LNA muted: ``tune_search``
       asserts ``lna_mute`` and ``tone_en`` while busy, and the datasheet states it as an
       operating condition. The logic bench puts a channel 30 dB stronger at three times the
       wanted one on the antenna.
     - Row logic_bench (cases c1_48 and c1_100).
   * - C2
     - serious
     - No bench uses the extracted integrator, so the extracted rows pass on schematics.
     - Every filter bench simulates the drawn integrator's extraction in all four positions
       (``make pex``, with the parallel fingers folded). Range H reaches 339 MHz at ss_hot on it.
     - Rows range_l_low to range_h_high, rej3_48 to rej3_287, and every other filter row.
   * - C3
     - serious
     - The noise budget counted only biquad A's resonator cells; the full sum is about
       25 nV/rtHz at typical.
     - The noise bench simulates every cell of both biquads. The first cut gives the figure in the
       README; the cell's noise factor is printed for the next budget.
     - Row noise.
   * - C4
     - serious
     - A node-dominant CMFB has a DC loop gain near 1 and cannot hold the common mode.
     - Held. The amplifier's output is high impedance and its gate line is the dominant pole; the
       fast common mode is held by MIMs from each output to the unit's load gate, and the bank's
       pull-downs are weak (about 80 kOhm).
     - Row cmfb_pm.
   * - C5
     - serious
     - Resonator distortion adds in phase, so the plan's cell target gives -35 dBc rather than
       -39 dBc.
     - Held. The cell is far from either target in the first cut; Q, the gain split and the cell
       are to be budgeted again.
     - Rows cell_im3, im3.
   * - C6
     - serious
     - The search has no defined wait between a code change and the power reading.
     - The search holds each code 12 us, then restarts the detector and takes only a word marked
       as measured after the restart. The detector model averages 1 us with 0.5 us latency. The
       model bench measured the bank's upper bits turning on late (about 5 us at ss_cold), which
       set the 12 us.
     - Row logic_bench (cases c6 with a word two steps late), rows model_f0 and model_search.

Second review
-------------

The first cut was read again with its measurements, and the revised plan was given to a reviewer
with no part in it. The findings below are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 32 21

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - IM3 is -9.9 dBc against -35 dBc; one unit gives -33 dBc at two tones of 105 mV and the
       resonators add in phase.
     - None within 24 mA. Three attempts and a point past the budget are recorded in
       ``doc/notes/im3-attempts.md``; the row stays pending with its best figure.
     - Rows im3 and im3_mismatch; make im3-budget.
   * - R2
     - serious
     - Node losses set Q and gain: 45% of the damping at tt, 60% at ss_hot, gain 1.3 dB there.
     - Losses that cost no headroom cut (CMFB sense 120 kOhm, bank pull-ups at L = 16), and the
       loads kept away from triode at ss_hot by the replica vcm, wider tails and wider loads. Gain
       is 3.9 dB at ss_hot in the CI run of fc371a6.
     - Rows gain_48, gain_100, gain_287; project row node_loss (loss bench) at every corner.
   * - R3
     - serious
     - Only biquad A's loops were broken, and a loop of the wrong sign read as a pass.
     - The cmfb bench breaks all four loops at codes 0 and 63 of both ranges, takes the worst
       margin over every crossing, and counts a loop of the wrong sign as 0 degrees.
     - Rows cmfb_pm, cmfb_dc_gain, cmfb_sign; fault cmfb_polarity_reversed.
   * - R4
     - serious
     - The stab bench's common-mode windows scaled with the filter's period.
     - The common mode is judged in fixed windows at every code.
     - Row no_oscillation.
   * - R5
     - serious
     - One stab run took 30 minutes at ss_cold and timed out CI.
     - Every bench run is kept under 10 minutes on one core (stab 5 to 7 minutes a corner). The
       operating points take hints, the code search measures each code once and interpolates on
       1/f0, and the IM3 transient takes a 200 ps step. CI fell from 192 core-minutes (086c12d) to
       74 (b15e0b8), with the extracted integrator in every position.
     - The CI time in the README.
   * - R6
     - serious
     - Saturation margins were taken with the outputs held at vcm.
     - The im3 bench reads every integrator's tail, pair, cascode and load margins over the IM3
       test's tones at every corner.
     - Project row cell_headroom (at least 50 mV).
   * - R7
     - serious
     - MIM bottom plates, switch terminals and inner nets had no estimated capacitance.
     - Estimates added, and range H reached 326 MHz at ss_hot on the schematic (CI run of
       fc371a6). The drawn cell showed them low at code 0; bits 4 and 5 got smaller switches and
       the fixed part went, and range H now reaches 339 MHz at ss_hot on the extracted cell
       (``doc/notes/drawn-cell-code0.md``). Blocks still drawn only as schematics keep their
       estimates.
     - Rows range_h_high and range_h_high_drawn_margin; integrator row node_c_code0.
   * - R8
     - serious
     - With the first cut's losses a Q of 5 at tt became 3.7 at ss_hot.
     - Damping kept as Gm2 at k = 0.1 and the losses made to grow less from tt to ss_hot (46% to
       57% in the CI run of fc371a6). Gain is 3.9 to 9.7 dB over the corners and channels there.
     - Rows gain_48, gain_100, gain_287, rej3_48, rej3_100, rej3_287.
   * - R9
     - serious
     - Noise at ss_hot was budgeted by scaling tt.
     - Biquad A's Gm1 raised to k = 0.65 and B's lowered to 0.16, within 24 mA (the buffer gave up
       0.8 mA). Noise is 23.8 nV/rtHz at ss_hot in the CI run of fc371a6.
     - Row noise at every corner; row idd.
   * - R10
     - serious
     - A vcm following the load's Vsg follows the lvt PMOS threshold.
     - vcm is a tap between a pair-on-tail replica and a load replica.
     - Row cell_headroom at ss_cold and ss_hot.
   * - R11
     - serious
     - A resistor damping switched by an NMOS at vcm would be off.
     - Not used: the damping stays a Gm unit on the tail enable.
     - Rows gain_287, bw_287.
   * - R12
     - moderate
     - The model must be within about 0.8% at the low end for the search to land within a code.
     - Not built yet.
     - Pending model_f0, model_search.

Third review
------------

The landed design was read again as a whole, its model, search logic and flow were run with
slips planted in copies, and the README was followed on a clean clone. The plan's third revision
(crossed corners, power-down) was reviewed by reading. The findings are numbered as in that
review.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 32 21

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - T1
     - serious
     - Outside the locked pairings the gain leaves its window (-9.5 to 11.5 dB at the four
       crossings of the design note on crossed corners).
     - Every line of the bias below the core takes the smaller of the core's current and a
       supply-referenced limit that no poly sets, and the range-H damping unit went to 1.25 k2.
       Gain, rejection, bandwidth, noise and start-up hold at all four crossings. The CMFB margin
       and no_oscillation rows still fail at the two hot, low-passive crossings, where biquad B's
       node common modes ring (``doc/notes/crossed-cm-resonance.md``); they stay pending.
     - Configuration ``signoff/crossed.toml`` (gain, rejection, bandwidth, noise, cmfb_pm,
       startup, no_oscillation at the four crossings); the supply sweep in the crossed-corners
       note.
   * - T2
     - serious
     - With the tails off first the loads pull every node to vdd, and a companion filter sharing
       the mixer input draws current through our followers.
     - The enable pin stops the bias and start-up, turns tails and loads off, clamps every
       resonator node to vdd (a clamp to vss would carry the lvt loads' leakage, about 35 uA at
       ff_hot), and opens a PMOS switch in each follower's drain
       (``doc/notes/power-down.md``).
     - Rows idd_off, out_leak, wake_up and startup_toggle; fault follower_switch_bypassed
       (row out_leak).
   * - T3
     - serious
     - Entering and leaving power-down carries the bank's bit terminals past the rails.
     - Not mended yet. The clamps move the nodes from about 1.1 V to vdd and back, and the
       terminals follow through their MIMs; the order of tails, loads, clamps and bank pulls is
       still to be chosen against the stress row.
     - Pending row stress.
   * - T4
     - moderate
     - A stress row at the kit's 1.95 V cannot pass at 1.98 V; off bits' terminals ride above
       vdd in normal operation.
     - The row is defined against the supply in use, and the README states the 30 mV past the
       kit's range. The row and the bank's parking level are not built yet.
     - Pending row stress.
   * - T5
     - serious
     - The IM3 note blamed the quad's shape.
     - Rewritten from our own runs: the input device swings 0.45 to 1.61 mA about 1.03 mA at tt;
       linear resistors in place of the quads gain 3.7 dB (``make im3-linear``); the 10 mA that
       range L leaves idle buys about 5 dB and loses the gain row (``make im3-budget``). Rows im3
       and im3_mismatch are out of reach in the specification's limits.
     - Rows im3, im3_mismatch; the design note on IM3 attempts.
   * - T6
     - moderate
     - The headroom row read one unit of each integrator in range L at 100 MHz only.
     - The headroom bench reads tail, pair, cascode and load of every running unit at 48 and
       100 MHz in range L and 287 MHz in range H under the IM3 test's tones.
     - Row cell_headroom.
   * - T7
     - moderate
     - The main bench's 300 MHz tone coincides with the filter's own third harmonic.
     - The blocker sits at 295 MHz, and a 200 ns window holds whole periods of both tones and the
       harmonic. The typical figure moved from 49.9 to 47.3 dB.
     - Rows main_typical, main; the tones tests (case rej3_harmonic).
   * - T8
     - serious
     - The search bench missed four of eight planted slips.
     - 23 directed cases on a scripted word source (walk ends at codes 1 and 62, plateau and
       ties, a fresh word in the det_start cycle, start while busy, reset and stall in a search,
       peaks at 8 and 9 LSB, latency with jitter). All four slips are now caught.
     - Row logic_bench.
   * - T9
     - moderate
     - The model kept its own copies of design values, and its fault was caught only through
       them.
     - The model bench reads the filter's netlist and measures every block in place; a change
       of wire loads and biquad A's Gm1 moves the model with the transistors. The fault is now
       biquad-level wiring (code bits 4 and 5 swapped on the second integrators).
     - Rows model_f0, model_search; fault integrator_bits_swapped (row model_search).
   * - T10
     - moderate
     - The flow's setup figure was a 10 ns bound on rst_n; the hold path was misnamed.
     - False path on rst_n; the flow prints each figure's start and end point.
     - Rows flow_setup, flow_hold.
   * - T11
     - moderate
     - ``make main`` failed on a clean clone.
     - It depends on the extraction now.
     - A clean clone.
   * - T12
     - moderate
     - The datasheet left out the crossed corners and missed stretch rows, and misdescribed the
       layout.
     - A known-limitations section, the integrator's three corners and capacitance-only
       extraction stated, the crossed table, and the bank's column order from the layout note.
     - The datasheet, regenerated from a CI run.
   * - T13
     - moderate
     - CI took 131 core-minutes on ced64c6, and the new corners would add over 80%.
     - Each new bench's CPU minutes are given in the README. At the crossings the stability
       bench kicks only the codes either side of every carry and about each channel's code; the
       sweep of every code is ``make crossed-stab``. The clean-clone CI time is in the README.
     - ``.ci/run`` time.
   * - T14
     - moderate
     - The range, startup and main benches reached their operating point only through the
       transient fallback.
     - The fallback came from the range and start-up benches decoding one code source bit by
       bit; both now drive one source per bit and converge at every locked corner. The start-up
       bench keeps its ramps from 0 V, which is what it measures. A few codes at the 1.98 V,
       -40 C crossings still fall back (``doc/notes/op-convergence.md``).
     - Rows range_*, startup, main; signoff's notes in the CI log.
   * - T15
     - serious
     - The drawn integrator's halves coupled unequally to the supplies: 38.8 dB of differential
       supply rejection at tt.
     - Top lines, trunks, bank columns and bit lines of the layout script mirrored or shielded
       (``doc/notes/supply-rejection.md``); 57.6 dB at worst (ss_cold).
     - Row psrr_diff.
