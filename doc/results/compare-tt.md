# Crunched against full netlists at tt

## On the converged step control

`make compare-all WORKERS=6` ran `necrun compare CELL --tau 1ps,8ps --sweep 20ps,30ps,100ps` on the six cells on 2026-12-21, on the code of commit 57dc724, with the step control of the ngspice engine notes (section Largest time step), every cell extracted again. Five cells passed on every point at 1 ps and at 8 ps:

| cell | crunched at 1 ps (nodes, resistors, links, booked) | at 8 ps | delay at 8 ps, median and least (ps) | transition at 8 ps | stage at 8 ps | largest error over its bound, 1 ps and 8 ps |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 29, 8, 1, 65.451 fs | 26, 5, 1, 120.771 fs | −3.439, −12.064 | −2.001, −12.886 | −0.643, −2.026 | 0.280, 0.290 |
| sg13g2_dfrbp_2 | 29, 9, 2, 73.670 fs | 26, 6, 2, 123.379 fs | −3.786, −8.415 | −1.633, −7.380 | −0.615, −2.783 | 0.317, 0.361 |
| sg13g2_dfrbpq_1 | 26, 5, 0, 65.450 fs | 23, 2, 0, 120.772 fs | −2.644, −7.004 | −1.462, −7.251 | −0.594, −1.524 | 0.180, 0.199 |
| sg13g2_dlhq_1 | 16, 2, 0, 75.402 fs | as at 1 ps | −2.104, −6.639 | −0.643, −7.098 | −0.361, −1.618 | 0.234 |
| sg13g2_dllrq_1 | 18, 2, 0, 55.620 fs | as at 1 ps | −1.988, −5.902 | −1.476, −6.504 | −0.183, −1.033 | 0.152 |

On the four flops the netlists crunched at 1 ps and at 8 ps now differ, and τ = 1 ps keeps one (sg13g2_sdfbbp_1) to three more nodes than 8 ps. The sweep at the nominal point left every figure within its bound up to 100 ps, where every net is one node.

sg13g2_sdfbbp_1 failed at both τ on stages that only the full netlist has: 16 swings of the inner net a_64_504 at 8 ps and 12 at 1 ps, after RESET_B rises and after SCD falls with SCE high, at slew 0.6408 ns with 0.3 pF and at slew 1.263 ns with 0.18 pF. Rerun with `ngspice -b`, the point at slew 0.6408 ns and 0.3 pF with D = 0 shows the net dipping to 0.23918 V on the full netlist and to 0.24094 V on the netlist crunched at 8 ps, against the lower slew threshold of 0.24 V, so a difference of 1.8 mV decides whether the dip is a stage. The command stops at such a miss, so no delay or transition of this cell was compared on the new step control. The cell is left out of `make library` and stands in `signoff/pending`.

The runs in the sections below were made with ngspice's step control as it was before the converged setting, the largest step equal to the print step and ngspice's own truncation-error defaults.

## On the repaired extraction

The runs below predate the capacitance repair of the extraction (report on the reference netlist at tt). On the repaired extraction `necrun compare CELL --tau 8ps --workers 6` passed on all six cells on 2026-12-21, on the code of the commit that adds this section. Every point of delay, transition and stage delay is within its bound, and the crunched netlist is faster at the median of every figure:

| cell | delay, median and least error (ps) | transition, median and least (ps) | stage, median and least (ps) | largest error over its bound |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | −3.442, −12.065 | −2.013, −12.892 | −0.647, −2.320 | 0.306 |
| sg13g2_dfrbp_2 | −3.773, −8.411 | −1.646, −7.398 | −0.623, −2.848 | 0.373 |
| sg13g2_dfrbpq_1 | −2.639, −7.007 | −1.453, −7.252 | −0.578, −2.082 | 0.203 |
| sg13g2_dlhq_1 | −2.110, −6.630 | −0.637, −7.102 | −0.356, −1.618 | 0.234 |
| sg13g2_dllrq_1 | −1.983, −5.903 | −1.488, −6.508 | −0.185, −1.023 | 0.173 |
| sg13g2_sdfbbp_1 | −3.416, −11.798 | −2.269, −13.067 | −0.541, −2.084 | 0.312 |

Two rules of the stage comparison changed with the repair, because coupling capacitors now move inner nets that do not switch. A stage is a full swing of the net's root between the slew thresholds, timed at its last 50 % crossing, so a bump across 50 % that turns back is no stage (a_449_436 and a_279_129 of sg13g2_dlhq_1 have such bumps on one netlist only). And the n-th swing of a net on the full netlist is paired with the n-th of the same net on the crunched one, both timed from the full netlist's input edge. Paired by input edge and count, a_260_159 of sg13g2_sdfbbp_1 swings just after RESET_B rises on the full netlist and just before on the crunched one, in 72 points of the side state with SCE high. The sweep at 20, 30 and 100 ps and the τ of 1 ps were not run again.

## The runs before the repair

`make compare-all WORKERS=6` ran `necrun compare CELL --tau 1ps,8ps --sweep 20ps,30ps,100ps` on all six cells on 2026-12-20, on the tree of commit d331eab, which adds this report, at tt (mos_tt, 1.20 V, 25 °C). Each cell was extracted again, and its full extraction was crunched at every τ with a = 0 and a 0.3 pF port load. Clock-to-Q of every arc, in every side state, was simulated on the kit's 7 × 7 grid on the full netlist and on each crunched netlist of `--tau`. The runs of an earlier `make compare-all` and of two single-cell runs on the same code were taken from the result cache, so the summaries of this run report few transients of their own (4 to 16 a cell). Every figure below is in `build/compare/CELL/tt/summary.txt` of that run.

A point passes when the crunched figure is within 5 % of the full one or 2 ps, whichever is larger. The figures are delay and transition (cell_rise, cell_fall, rise_transition, fall_transition) and the stage delays. A stage delay is a 50 % crossing of an inner net at its root node, timed from the last input edge before it, and it is paired with the crossing of the same net, after the same input edge and with the same count on the other netlist. Every point of all six cells passed at 1 ps and at 8 ps.

## Crunched netlists

| cell | full extraction (nets, resistors) | 1 ps and 8 ps (nodes, resistors, links, booked error) | 20 ps | 30 ps and 100 ps |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 22, 128 | 26, 5, 1, 65.5 fs | 24, 3, 1 | 22, 0, 0 |
| sg13g2_dfrbp_2 | 22, 145 | 26, 6, 2, 73.7 fs | 24, 4, 2 | 22, 0, 0 |
| sg13g2_dfrbpq_1 | 21, 114 | 23, 2, 0, 65.5 fs | 22, 1, 0 | 21, 0, 0 |
| sg13g2_dlhq_1 | 14, 114 | 16, 2, 0, 75.4 fs | 15, 1, 0 | 14, 0, 0 |
| sg13g2_dllrq_1 | 16, 92 | 18, 2, 0, 55.6 fs | 17, 1, 0 | 16, 0, 0 |
| sg13g2_sdfbbp_1 | 34, 268 | 38, 5, 1, 86.7 fs | 36, 3, 1 | 34, 0, 0 |

On every cell the netlist crunched at 1 ps is the same as that at 8 ps, so `necrun compare` simulated it once and the 1 ps figures equal the 8 ps ones. At both, every inner net and both supplies are one node, and only the output drain resistors stay. At 20 ps one drain resistor of each output goes, and from 30 ps every net is one node.

## Errors at 8 ps

Crunched less full, in ps. The ratio is that of the point nearest its bound.

| cell | figure | points | median | least | greatest | ratio | point nearest its bound |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | delay | 196 | −3.381 | −11.947 | −1.407 | 0.273 | Q_N cell_fall, slew 0.0186 ns, 0.3 pF |
| | slew | 196 | −1.975 | −12.893 | −0.220 | 0.305 | Q_N fall_transition, 0.3294 ns, 0.0234 pF |
| | stage | 2,856 | −0.488 | −3.033 | +0.813 | 0.291 | a_1489_191 after the second CLK rise, Q_N bench |
| sg13g2_dfrbp_2 | delay | 196 | −3.627 | −8.243 | −1.515 | 0.286 | Q_N cell_fall, 0.0186 ns, 0.3 pF |
| | slew | 196 | −1.640 | −7.386 | −0.262 | 0.393 | Q_N fall_transition, 0.6408 ns, 0.0234 pF |
| | stage | 2,912 | −0.468 | −3.402 | +0.069 | 0.272 | a_1489_191 after the second CLK rise |
| sg13g2_dfrbpq_1 | delay | 98 | −2.549 | −6.900 | −1.421 | 0.189 | Q cell_rise, 0.0186 ns, 0.001 pF |
| | slew | 98 | −1.467 | −7.316 | −0.181 | 0.201 | Q fall_transition, 0.174 ns, 0.0234 pF |
| | stage | 1,374 | −0.477 | −2.137 | +0.174 | 0.210 | a_1489_191 after the second CLK rise |
| sg13g2_dlhq_1 | delay | 196 | −2.063 | −6.579 | −0.931 | 0.215 | D to Q cell_fall, 0.0186 ns, 0.001 pF |
| | slew | 196 | −0.638 | −7.134 | −0.120 | 0.138 | D to Q rise_transition, 2.5074 ns, 0.0234 pF |
| | stage | 1,720 | −0.391 | −1.557 | +0.349 | 0.239 | a_626_193 after D falls, 0.3 pF |
| sg13g2_dllrq_1 | delay | 196 | −1.921 | −5.852 | −0.610 | 0.133 | GATE_N to Q cell_fall, 0.0186 ns, 0.3 pF |
| | slew | 196 | −1.476 | −6.508 | −0.108 | 0.175 | GATE_N to Q fall_transition, 2.5074 ns, 0.0234 pF |
| | stage | 1,668 | −0.267 | −0.979 | −0.061 | 0.107 | a_846_530 after GATE_N rises |
| sg13g2_sdfbbp_1 | delay | 784 | −3.353 | −11.700 | −1.112 | 0.235 | Q_N cell_fall with SCD toggling (SCE = 1, D = 0), 0.0186 ns, 0.3 pF |
| | slew | 784 | −2.230 | −13.064 | −0.162 | 0.284 | Q_N fall_transition in the same state, 0.3294 ns, 0.3 pF |
| | stage | 12,824 | −0.516 | −1.923 | −0.018 | 0.362 | a_1179_136 after RESET_B is released |

Every delay and transition of the crunched netlists is smaller than that of the full one, by 2 to 4 ps in delay at the median, and most stage delays are smaller too. The largest errors lie in the 0.3 pF column:

| cell | delay at 0.3 pF, worst | its bound | slew at 0.3 pF, worst | its bound |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | −11.947 ps (Q_N cell_fall) | 43.841 ps | −12.893 ps (Q_N fall_transition) | 45.902 ps |
| sg13g2_dfrbp_2 | −8.243 ps (Q_N cell_fall) | 28.773 ps | −7.386 ps (Q_N fall_transition) | 23.785 ps |
| sg13g2_dfrbpq_1 | −6.834 ps (Q cell_fall) | 41.776 ps | −7.316 ps (Q fall_transition) | 45.442 ps |
| sg13g2_dlhq_1 | −6.363 ps (D to Q cell_rise) | 51.928 ps | −7.134 ps (D to Q rise_transition) | 60.928 ps |
| sg13g2_dllrq_1 | −5.667 ps (GATE_N to Q cell_fall) | 42.491 ps | −6.508 ps (GATE_N to Q fall_transition) | 45.424 ps |
| sg13g2_sdfbbp_1 | −11.700 ps (Q_N cell_fall) | 49.838 ps | −13.064 ps (Q_N fall_transition) | 45.931 ps |

## Histograms at 8 ps

Counts of the errors in ps, empty bins left out. The bins are those of `histograms.csv`, 20 bins symmetric about zero, and `histograms.png` draws the same counts.

| cell | figure | bins |
|---|---|---|
| sg13g2_dfrbp_1 | delay | [−12, −10) 7, [−10, −8) 5, [−8, −6) 16, [−6, −4) 49, [−4, −2) 91, [−2, 0) 28 |
| | slew | [−14, −12) 7, [−8, −6) 21, [−6, −4) 28, [−4, −2) 42, [−2, 0) 98 |
| | stage | [−3.5, −3) 1, [−3, −2.5) 16, [−2.5, −2) 33, [−2, −1.5) 413, [−1.5, −1) 463, [−1, −0.5) 455, [−0.5, 0) 1362, [0, 0.5) 101, [0.5, 1) 12 |
| sg13g2_dfrbp_2 | delay | [−9, −8) 6, [−8, −7) 2, [−7, −6) 10, [−6, −5) 24, [−5, −4) 30, [−4, −3) 75, [−3, −2) 35, [−2, −1) 14 |
| | slew | [−8, −7) 7, [−6, −5) 7, [−5, −4) 14, [−4, −3) 21, [−3, −2) 32, [−2, −1) 54, [−1, 0) 61 |
| | stage | [−3.5, −3) 26, [−3, −2.5) 43, [−2.5, −2) 318, [−2, −1.5) 266, [−1.5, −1) 323, [−1, −0.5) 458, [−0.5, 0) 1378, [0, 0.5) 100 |
| sg13g2_dfrbpq_1 | delay | [−7, −6) 7, [−6, −5) 7, [−5, −4) 7, [−4, −3) 14, [−3, −2) 32, [−2, −1) 31 |
| | slew | [−8, −7) 7, [−6, −5) 7, [−5, −4) 7, [−4, −3) 7, [−3, −2) 13, [−2, −1) 21, [−1, 0) 36 |
| | stage | [−2.25, −2) 6, [−2, −1.75) 3, [−1.75, −1.5) 11, [−1.5, −1.25) 156, [−1.25, −1) 244, [−1, −0.75) 24, [−0.75, −0.5) 206, [−0.5, −0.25) 239, [−0.25, 0) 430, [0, 0.25) 55 |
| sg13g2_dlhq_1 | delay | [−7, −6) 14, [−5, −4) 12, [−4, −3) 9, [−3, −2) 76, [−2, −1) 79, [−1, 0) 6 |
| | slew | [−8, −7) 14, [−5, −4) 14, [−3, −2) 14, [−2, −1) 32, [−1, 0) 122 |
| | stage | [−1.6, −1.4) 42, [−1.4, −1.2) 71, [−1.2, −1) 178, [−1, −0.8) 165, [−0.8, −0.6) 182, [−0.6, −0.4) 208, [−0.4, −0.2) 402, [−0.2, 0) 419, [0, 0.2) 47, [0.2, 0.4) 6 |
| sg13g2_dllrq_1 | delay | [−6, −5) 28, [−4, −3) 28, [−3, −2) 33, [−2, −1) 82, [−1, 0) 25 |
| | slew | [−7, −6) 28, [−4, −3) 28, [−3, −2) 28, [−2, −1) 31, [−1, 0) 81 |
| | stage | [−1, −0.9) 8, [−0.9, −0.8) 8, [−0.8, −0.7) 54, [−0.7, −0.6) 64, [−0.6, −0.5) 104, [−0.5, −0.4) 188, [−0.4, −0.3) 354, [−0.3, −0.2) 127, [−0.2, −0.1) 472, [−0.1, 0) 289 |
| sg13g2_sdfbbp_1 | delay | [−12, −10) 56, [−8, −6) 112, [−6, −4) 140, [−4, −2) 356, [−2, 0) 120 |
| | slew | [−14, −12) 56, [−8, −6) 112, [−6, −4) 112, [−4, −2) 112, [−2, 0) 392 |
| | stage | [−2, −1.8) 200, [−1.8, −1.6) 304, [−1.6, −1.4) 217, [−1.4, −1.2) 1061, [−1.2, −1) 698, [−1, −0.8) 964, [−0.8, −0.6) 2038, [−0.6, −0.4) 2778, [−0.4, −0.2) 2958, [−0.2, 0) 1606 |

## τ sweep at the nominal point

At slew 0.0966 ns and 0.0234 pF, the worst ratio of error to bound of each figure:

| cell | 1 and 8 ps (delay, slew, stage) | 20 ps | 30 and 100 ps |
|---|---|---|---|
| sg13g2_dfrbp_1 | 0.211, 0.297, 0.291 | 0.211, 0.297, 0.291 | 0.214, 0.311, 0.291 |
| sg13g2_dfrbp_2 | 0.214, 0.377, 0.216 | 0.214, 0.377, 0.216 | 0.217, 0.395, 0.216 |
| sg13g2_dfrbpq_1 | 0.154, 0.151, 0.154 | 0.154, 0.151, 0.154 | 0.157, 0.174, 0.154 |
| sg13g2_dlhq_1 | 0.151, 0.133, 0.174 | 0.151, 0.151, 0.174 | 0.154, 0.152, 0.174 |
| sg13g2_dllrq_1 | 0.093, 0.157, 0.066 | 0.093, 0.157, 0.066 | 0.096, 0.182, 0.066 |
| sg13g2_sdfbbp_1 | 0.141, 0.264, 0.356 | 0.141, 0.265, 0.356 | 0.143, 0.281, 0.356 |

No figure leaves its bound in the sweep, even where every net is one node. The ratios move by at most 0.03 from 1 ps to 100 ps, so nearly all of the difference between the netlists is already there at 1 ps, where the inner nets and the supplies have become one node each. The output drain resistors, which go between 8 and 30 ps, move the slew ratio by 0.01 to 0.03. Only the nominal point was swept, so the 0.3 pF column above 8 ps was not run.

## Simulation time

Summed over the 7 × 7 grid and every arc and state, with ngspice's own transient time (`rusage trantime`), the wall time of each `tran` command and the number of time points:

| cell | full: ngspice s, wall s, time points | crunched at 8 ps: ngspice s, wall s, time points | crunched over full |
|---|---|---|---|
| sg13g2_dfrbp_1 | 110.47, 114.57, 147,767 | 100.33, 104.23, 148,276 | 0.908 |
| sg13g2_dfrbp_2 | 123.76, 128.39, 147,258 | 148.10, 154.51, 148,276 | 1.197 |
| sg13g2_dfrbpq_1 | 46.29, 48.03, 73,629 | 35.05, 36.56, 74,138 | 0.757 |
| sg13g2_dlhq_1 | 63.55, 64.77, 137,438 | 62.98, 63.65, 137,770 | 0.991 |
| sg13g2_dllrq_1 | 92.23, 93.09, 138,388 | 37.95, 38.46, 138,388 | 0.411 |
| sg13g2_sdfbbp_1 | 799.50, 810.53, 591,808 | 483.71, 490.41, 595,872 | 0.605 |

The crunched netlists take as many time points as the full ones (at most 0.7 % more), because the step is held by the print step and the input ramps. The times come from runs made at different moments, some while other jobs shared the machine, so the ratio is not a measured speed-up. The two time columns agree to 5 % on every line.

## Elmore rank fidelity

The sinks of a net are its gate-only terminal nodes, and only nets with two or more such nodes are ranked. Each sink's ngspice delay is its first 50 % crossing after the related pin's first edge less that of the net's root, on the full netlist at slew 0.0186 ns and 0.001 pF. Its Elmore delay is the first moment from the root on each netlist, the sink being found again through its device pin. The mean rank difference over the sinks was:

| cell | net | sinks | full | 1 to 100 ps |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | a_741_93, a_843_236 | 2 each | 0 | 0.5 |
| sg13g2_dfrbp_2 | a_733_371, a_835_458 | 2 each | 0 | 0.5 |
| sg13g2_dfrbpq_1 | a_741_93, a_843_236 | 2 each | 0 | 0.5 |
| sg13g2_dlhq_1 | a_423_370 | 2 | 1 | 0.5 |
| sg13g2_dllrq_1 | a_957_428 | 2 | 0 | 0.5 |
| sg13g2_sdfbbp_1 | a_1339_271, a_2128_482, a_698_136 | 2 each | 0 | 0.5 |

With two sinks a net can only agree (0), tie (0.5) or disagree (1). Crunching merges both sinks of every ranked net into one node at every τ, so the Elmore order becomes a tie. On the full netlist Elmore orders the sinks as ngspice does, except on a_423_370 of sg13g2_dlhq_1. The sink furthest from its root lies 33 to 168 fs from it, depending on the cell.

## Second measurement

On the full netlist at slew 0.0186 ns and 0.001 pF, one stage delay and one sink delay of each cell were measured again by ngspice's own `meas` on the bench deck run with the ngspice program. All twelve agree to 0.0001 ps (limit 0.1 ps), for example a_324_432 after the first CLK fall of sg13g2_dfrbp_1 at 214.5008 ps, a_3023_114 after the first CLK rise of sg13g2_sdfbbp_1 at 307.2199 ps, and the sink a_843_236.t2 of sg13g2_dfrbp_1 at 0.0618 ps from its root.

## CI sample

CI runs `necrun compare` on sg13g2_dfrbp_1 and sg13g2_dlhq_1 at 8 ps on the whole grid, without the sweep, and fails on any point beyond its bound. `bash .ci/run` on a clean clone of commit d331eab, with an empty HOME and restricted to two cores (`taskset -c 2,3`), passed in 1,074 s on 2026-12-20. Its comparison took 199 and 197 transients and printed, for both cells, the same errors at 8 ps as the tables above to the last digit shown.

## Not covered

The contour points of crunched against full netlists, the corners ss and ff and the asynchronous arcs are not run. The sweep was not run on the whole grid.
