# Flops and latches at tt

`necrun library --cells sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_dlhq_1,sg13g2_dllrq_1 --workers 8` built five cells from commit 856eb07 on 2026-12-20: Magic extraction of every net, crunch at t = 8 ps and a = 0 with a 0.3 pF port load, and characterisation of the crunched netlists at tt (mos_tt, 1.20 V, 25 °C). The scan flop sg13g2_sdfbbp_1 was built the same way later that day with its side states (`necrun library --cells sg13g2_sdfbbp_1 --workers 6`, 690 transients), on the tree of commit 54fbb6e, which adds `necrun compare`. Its Yosys step failed in that run and was run again by `necrun char` once the scan flop's instance check was in place, with every point from the cache. `signoff run signoff/library.toml` then judged the six libraries and ended in `SIGNOFF PASS`.

| check | result |
|---|---|
| liberty | 22 of 22 items |
| logic | 9 of 9 items |
| arcs | 108 of 108 items within 5 % or 2 ps of ngspice |
| reference, kit median error at tt (extracted) | 3.55 % over 2,212 entries (bound 10 %); furthest cell sg13g2_sdfbbp_1 at 4.68 % |

Before the scan flop was added, the same check on the five other cells read 3.33 % over 1,820 entries, with sg13g2_dfrbp_2 furthest at 4.55 %.

The libraries before this run were characterised on an extraction in which Magic had given resistors to the labelled nets only. With every net extracted the kit median error fell from 5.85 % to 3.33 %. At a clock slew of 0.0966 ns and 0.0234 pF, Q of sg13g2_dfrbp_1 (crunched) moved from 306.2 ps to 301.2 ps rising and from 288.5 ps to 276.6 ps falling.

## Extraction and crunch

| cell | nets | resistors | capacitors | after TICER+ (nodes, resistors, links) | worst booked error | one more short |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 22 | 128 | 90 | 26, 5, 1 | 65.456 fs | 1732.047 fs |
| sg13g2_dfrbp_2 | 22 | 145 | 97 | 26, 6, 2 | 73.674 fs | 1869.301 fs |
| sg13g2_dfrbpq_1 | 21 | 114 | 82 | 23, 2, 0 | 65.455 fs | 1731.999 fs |
| sg13g2_dlhq_1 | 14 | 114 | 66 | 16, 2, 0 | 75.401 fs | 1740.839 fs |
| sg13g2_dllrq_1 | 16 | 92 | 62 | 18, 2, 0 | 55.626 fs | 1739.451 fs |
| sg13g2_sdfbbp_1 | 34 | 268 | 165 | 38, 5, 1 | 86.724 fs | 1747.183 fs |

Every inner net and both supplies end as one node. The outputs keep their drain resistors (and the link of a loop, on Q_N of sg13g2_dfrbp_1 and on both outputs of sg13g2_dfrbp_2), because seen from either drain the resistor to the port carries the 0.3 pF port load.

## Off-grid check and second measurement

| cell | arcs | index (slew × load) | worst off-grid point against its bound | `meas` check at slew 0.3294 ns, 0.0648 pF |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q, Q_N | 7 × 8 | Q_N fall_transition, −2.64 ps against 2.99 ps | 488.134 ps both |
| sg13g2_dfrbp_2 | CLK to Q, Q_N | 7 × 7 | Q_N fall_transition, −2.65 ps against 3.15 ps | 461.687 ps both |
| sg13g2_dfrbpq_1 | CLK to Q | 7 × 7 | Q rise_transition, +1.55 ps against 3.09 ps | 451.372 ps both |
| sg13g2_dlhq_1 | GATE to Q, D to Q | 7 × 7 | GATE to Q rise_transition, +1.66 ps against 3.11 ps | 462.492 ps both |
| sg13g2_dllrq_1 | GATE_N to Q, D to Q | 7 × 7 | GATE_N to Q rise_transition, +1.19 ps against 3.30 ps | 527.630 ps both |
| sg13g2_sdfbbp_1 | CLK to Q, Q_N, slowest of four side states | 7 × 7 | Q_N fall_transition, −3.23 ps against 3.67 ps | 630.057 ps both |

The index of sg13g2_dfrbp_1 gained the load 0.0122 pF in the first refinement round, where Q_N fall_transition missed at the six points of the first load interval by −4.7 to −5.5 ps against bounds of 3.9 to 4.0 ps. The other five cells passed on the kit's 7 × 7 index. The run of the five cells took 820 transients in all (212, 174, 88, 173 and 173).

The scan flop is simulated in four side states (D toggling with SCE = 0 and SCD = 0 or 1, SCD toggling with SCE = 1 and D = 0 or 1), and each table entry takes the slowest of them. Its off-grid points and the `meas` check use the same states, the check in the first one.

## Pin capacitance

Charge over swing at a 31 ps ramp, in fF:

| cell | pin | rise | fall |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | 4.245 | 4.252 |
| | D | 2.431 | 2.433 |
| | RESET_B | 8.175 | 8.011 |
| sg13g2_dfrbp_2 | CLK | 4.425 | 4.432 |
| | D | 2.309 | 2.310 |
| | RESET_B | 8.264 | 8.100 |
| sg13g2_dfrbpq_1 | CLK | 4.245 | 4.252 |
| | D | 2.431 | 2.433 |
| | RESET_B | 8.192 | 8.029 |
| sg13g2_dlhq_1 | GATE | 3.730 | 3.731 |
| | D | 3.413 | 3.418 |
| sg13g2_dllrq_1 | GATE_N | 3.843 | 3.849 |
| | D | 3.432 | 3.437 |
| | RESET_B | 3.330 | 3.233 |
| sg13g2_sdfbbp_1 | CLK | 4.523 | 4.530 |
| | D | 2.954 | 2.956 |
| | SCD | 2.391 | 2.335 |
| | SCE | 4.941 | 5.062 |
| | RESET_B | 2.569 | 2.573 |
| | SET_B | 9.724 | 10.150 |

## CI sample

`bash .ci/run` on a clean clone of commit d331eab, with an empty HOME and restricted to two cores (`taskset -c 2,3`), passed in 1,074 s on 2026-12-20. It rebuilt sg13g2_dfrbp_1 and sg13g2_dlhq_1 from extraction in 385 transients, compared each with its full extraction at 8 ps in 396 more (781 in all, bound 2,400) and ended in `SIGNOFF PASS`: the rebuilt libraries match the committed samples, the kit median error is 3.31 % over 840 entries (sg13g2_dlhq_1 furthest at 4.11 %), arcs 37 of 37, and the three specification faults each fail `make crunch-cases` with their message (417 s for the three builds).

## Not covered

The RESET_B and SET_B arcs, setup, hold, recovery, removal and pulse width of these cells, the Yosys mapping of the scan flop and the corners ss and ff are not built. `signoff/pending` lists each of them. The kit writes a second CLK arc of the scan flop with `when : "SCE"`, and we write only the arc without `when`, which is the slowest of all four states. The comparison of the crunched netlists against the full extractions is reported on its own.
