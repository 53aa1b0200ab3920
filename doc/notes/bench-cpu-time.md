# CPU time of the stab, loss, start-up and cmfb benches

## What was seen
The last CI run spent 64 core-minutes on these four benches (stab 36, loss 11, start-up 10,
cmfb 7). On one core of the shared machine, at tt, a stab run took 420 s, loss 114 s, start-up 100 s and cmfb 49 s.

## Cause
The loss and cmfb benches solve an operating point before each of their 32 and 16 AC runs, and
each one went through dynamic and then true gmin stepping, about 1100 iterations at tt and 1700
at ss_cold. The AC sweeps themselves take a few seconds. Start-up capped the slow ramp's step at
10 ns, which made 2200 points of a 20 us ramp. Stab is different: with its hints every operating
point converges in about 50 iterations, and 90% of the run is the 128 transients themselves,
about 260 accepted points each at roughly 3 Newton iterations and 2.5 ms per iteration.

## Fix
Loss and cmfb now take hints as stab does: a first operating point at range L, its levels copied
into the nodesets with `alterparam`, and one `reset`. The hints are the filter nodes, the CMFB gate
lines (f2, f3) of both biquads, the bias lines at the top of `nonet_open` and the inner nodes of
the biquads' own range-H units (XG1H, XG2H). Range H converges directly on the levels from range
L, so one re-read serves both ranges. Stab takes the same set plus the range decode outputs (at
ff_cold, without them the operating points of the first eight range-L codes fell back to gmin
stepping, most of them on to ngspice's transient operating point). It takes the levels from a first operating point of each range on
the deck as it stands, so it re-reads the deck twice instead of four times, and it no longer
looks inside the integrators' units. Start-up caps the slow ramp's step at its own tstep
(100 ns).

Times are CPU seconds of one run on one core of the shared 8-core machine, which other jobs kept
at a load of 4 to 7, so a repeated run differs by up to 15%.

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| stab, before | 420 | 381 | 315 | 438 |
| stab, after | 429 | 375 | 317 | 457 |
| loss, before | 114 | 175 | 40 | 318 |
| loss, after | 16 | 108 to 125 | 16 | 162 |
| start-up, before | 100 | 91 | 69 | 161 |
| start-up, after | 58 | 62 | 38 | 181 |
| cmfb, before | 49 | 95 | 37 | 153 |
| cmfb, after | 18 | 54 to 68 | 18 | 168 |

Every printed figure agrees with the earlier benches at these four corners.

| Figure | Largest difference |
|---|---|
| stab ringing_codes | none (0 at every corner) |
| stab early differential peak to peak, per code | 4.4% (ss_cold, range L, code 62), below 1e-4 at the other three corners |
| stab late over early differential, per code | 0.0022 of the early figure (the limit is 0.5) |
| stab late common mode, per code | 0.6 uV (the limit is 100 uV) |
| loss loss_share_pct | 0.0001 points |
| startup start_ratio | none; 1e-5 on single ramps |
| cmfb pm_deg | 0.005 deg (ff_cold) |
| cmfb dc_gain_db, wrong_sign_loops | none |

The early differential peak to peak is sampled at up to 5 ns in a window of two periods, so at
the low codes it moves by a few percent when the operating point moves within its tolerance. At
ff_cold four of cmfb's code-63 operating points end in ngspice's transient operating point, before
and after the change, which is where its 0.005 deg comes from.

## What stays
Stab did not get cheaper. Its operating points already converged in about 40 iterations, and the
transients are at their floor for the accuracy the bench asks for: the common-mode windows need
the 5 ns step up to 652 ns, which alone is 130 points a code, and the step follows the ring before
that. With trtol 7 instead of 2 its Newton iterations fell by 20%, but the early differential
figures moved by up to 3.4%, so it was not kept. The four benches together still take about 41
CPU minutes at these four corners, against 49 before.

The bank bits' terminals are nodes inside the cap bank, reached from outside only through the
MIM plates, so no hint at or above the biquad level can hold them. Stab keeps its nodesets on
them. Without them every code but 0 falls back to gmin stepping at ss_cold and ff_cold (about
2300 iterations instead of 30). Since the filter benches simulate the extracted integrator, the
bank nodesets carry its net names (`xb_xp0` rather than `xb.xp0`).

Figures are from `signoff sim` decks of the four benches run with ngspice on 2026-12-20, before
and after the change.

## The filter benches
The ac, noise and im3 benches now share the hints (see `doc/notes/op-convergence.md`). In the CI
run of e96bee9 their operating points took most of their time: ac ran 17.5 core-minutes over its
15 runs, 2.3 minutes at ff_cold alone. With the hints the ac bench at tt, ss_cold and ff_cold took
73 CPU seconds together against 5.3 minutes in that run. The main bench keeps none, because its
power-up transient would start from the hinted levels.

Loss and cmfb then got the bank nodesets too, on the paths of `nonet_open`, and their shared
hints moved into `benches/hints_open.inc` and `benches/hints_open_setup.inc`. They also got one
line for every code bit in place of a code decoded bit by bit, which had
walked the bank through the lower codes during source stepping. No operating point of theirs
falls back to the transient one any more. Their time fell at ss_cold from 2.2 to 0.3 minutes
(loss) and from 1.2 to 0.3 (cmfb), and at ff_cold from 4.9 to 2.8 and from 3.3 to 1.5, where
range H still takes gmin stepping on range L's levels. Every figure agrees with the CI run of
fc1dc71 to 0.004 points (node loss) and 0.004 degrees (CMFB margin). The times are wall minutes
of `signoff sim` runs at three corners at once on 2026-12-20, against the same runs inside that
CI run.
