# Flops and latches at tt

These runs were made with ngspice's step control as it was before the converged setting of the ngspice engine notes (section Largest time step): the largest step equal to the print step and ngspice's own truncation-error defaults, under which delays and transitions lie up to about 1 ps off a converged solve. They have not been made again on the setting of `necrun.toml`. On it, the committed CI samples of sg13g2_dfrbp_1 and sg13g2_dlhq_1 moved by up to 1.36 ps (0.34 %).

`necrun library --corner tt --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_sdfbbp_1 --workers 6` built five cells on the code of commit 5c212f9 on 2026-12-20: Magic extraction of every net with the capacitance repaired from Magic's `.ext` and checked against a session without resistance, `pre_layout=1` on every device, crunch at t = 8 ps and a = 0 with a 0.3 pF port load, and characterisation of the crunched netlists at tt (mos_tt, 1.20 V, 25 °C). sg13g2_dfrbp_2 was built the same way (`--cells sg13g2_dfrbp_2 --workers 3`) on the code of commit aca75b7, whose capacitance check reads its bound as 1 % or 0.05 fF, whichever is larger. Under the smaller of the two its extraction had failed on 0.5 aF of a_613_127 (method notes, section Extraction). `signoff run signoff/library.toml` then judged the six libraries and ended in `SIGNOFF PASS`.

| check | result |
|---|---|
| liberty | 22 of 22 items |
| logic | 9 of 9 items |
| arcs | 108 of 108 items within 5 % or 2 ps of ngspice |
| reference, kit median error at tt (extracted) | 5.54 % over 2,212 entries (bound 10 %); furthest cell sg13g2_dfrbp_2 at 7.41 % |

By cell the median error is 4.54 % (sg13g2_dfrbp_1), 7.41 % (sg13g2_dfrbp_2), 2.46 % (sg13g2_dfrbpq_1), 6.14 % (sg13g2_dlhq_1), 5.32 % (sg13g2_dllrq_1) and 7.08 % (sg13g2_sdfbbp_1). Before the capacitance repair the same check read 3.55 %, with sg13g2_sdfbbp_1 furthest at 4.68 %. The repair writes couplings between nets as couplings, where `extresist` had grounded them on both nets, and restores the substrate capacitance it dropped. At a clock slew of 0.0966 ns and 0.0234 pF, Q of sg13g2_dfrbp_1 (crunched) moved from 301.2 ps to 306.1 ps rising and from 276.6 ps to 288.4 ps falling (report on the reference netlist at tt).

## Extraction and crunch

| cell | nets | resistors | capacitors | after TICER+ (nodes, resistors, links) | worst booked error | one more short |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 22 | 128 | 147 | 26, 5, 1 | 120.770 fs | 1730.755 fs |
| sg13g2_dfrbp_2 | 22 | 145 | 154 | 26, 6, 2 | 123.379 fs | 1866.638 fs |
| sg13g2_dfrbpq_1 | 21 | 114 | 137 | 23, 2, 0 | 120.771 fs | 1730.742 fs |
| sg13g2_dlhq_1 | 14 | 114 | 105 | 16, 2, 0 | 75.402 fs | 1739.587 fs |
| sg13g2_dllrq_1 | 16 | 92 | 93 | 18, 2, 0 | 55.619 fs | 1738.780 fs |
| sg13g2_sdfbbp_1 | 34 | 268 | 253 | 38, 5, 1 | 101.514 fs | 1746.662 fs |

Every inner net and both supplies end as one node. The outputs keep their drain resistors (and the link of a loop, on Q_N of sg13g2_dfrbp_1 and on both outputs of sg13g2_dfrbp_2), because seen from either drain the resistor to the port carries the 0.3 pF port load. The worst booked errors were 55 to 87 fs before the repair and are 55 to 123 fs now.

## Off-grid check and second measurement

| cell | arcs | index (slew × load) | worst off-grid point against its bound | `meas` check at slew 0.3294 ns, 0.0648 pF |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q, Q_N | 7 × 8 | Q_N fall_transition, −2.70 ps against 3.07 ps | 495.593 ps both |
| sg13g2_dfrbp_2 | CLK to Q, Q_N | 7 × 7 | Q_N fall_transition, −2.96 ps against 3.26 ps | 473.645 ps both |
| sg13g2_dfrbpq_1 | CLK to Q | 7 × 7 | Q rise_transition, +1.92 ps against 3.07 ps | 457.149 ps both |
| sg13g2_dlhq_1 | GATE to Q, D to Q | 7 × 7 | GATE to Q rise_transition, +1.82 ps against 3.12 ps | 476.816 ps both |
| sg13g2_dllrq_1 | GATE_N to Q, D to Q | 7 × 7 | GATE_N to Q rise_transition, +1.17 ps against 3.34 ps | 549.484 ps both |
| sg13g2_sdfbbp_1 | CLK to Q, Q_N, slowest of four side states | 7 × 7 | Q_N fall_transition, −3.36 ps against 3.76 ps | 648.082 ps both |

The index of sg13g2_dfrbp_1 gained the load 0.0122 pF in the first refinement round, where Q_N fall_transition missed at six points of the first load interval. The other five cells passed on the kit's 7 × 7 index. The runs took 212, 174, 88, 173, 174 and 690 transients.

The scan flop is simulated in four side states (D toggling with SCE = 0 and SCD = 0 or 1, SCD toggling with SCE = 1 and D = 0 or 1), and each table entry takes the slowest of them. Its off-grid points and the `meas` check use the same states, the check in the first one.

## Pin capacitance

Charge over swing at a 31 ps ramp, in fF:

| cell | pin | rise | fall |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | 4.403 | 4.409 |
| | D | 2.534 | 2.535 |
| | RESET_B | 6.989 | 6.825 |
| sg13g2_dfrbp_2 | CLK | 4.673 | 4.679 |
| | D | 2.308 | 2.309 |
| | RESET_B | 7.034 | 6.869 |
| sg13g2_dfrbpq_1 | CLK | 4.403 | 4.409 |
| | D | 2.534 | 2.535 |
| | RESET_B | 6.996 | 6.831 |
| sg13g2_dlhq_1 | GATE | 3.692 | 3.820 |
| | D | 3.493 | 3.498 |
| sg13g2_dllrq_1 | GATE_N | 3.827 | 3.833 |
| | D | 3.341 | 3.345 |
| | RESET_B | 3.266 | 3.167 |
| sg13g2_sdfbbp_1 | CLK | 4.774 | 4.781 |
| | D | 2.960 | 2.962 |
| | SCD | 2.094 | 2.039 |
| | SCE | 4.569 | 4.691 |
| | RESET_B | 2.626 | 2.630 |
| | SET_B | 9.430 | 9.599 |

## CI sample

`bash .ci/run` on a clean clone of commit 9f0b23f, with an empty HOME and restricted to two cores (`taskset -c 0,1`), passed in 1,695 s on 2026-12-21. It rebuilt sg13g2_dfrbp_1 and sg13g2_dlhq_1 from extraction, with the capacitance repair, in 385 transients, compared each with its full extraction at 8 ps in 399 more, traced the contour of sg13g2_dfrbp_1 in 245 (1,029 in all, bound 2,400) and ended in `SIGNOFF PASS`: the rebuilt libraries match the committed samples, the kit median error is 4.97 % over 840 entries (sg13g2_dlhq_1 furthest at 6.14 %), arcs 37 of 37, and the three specification faults each fail `make crunch-cases` with their message (494 s for the three builds).

## Not covered

The RESET_B and SET_B arcs, setup, hold, recovery, removal and pulse width of these cells, the Yosys mapping of the scan flop and the corners ss and ff are not built. `signoff/pending` lists each of them. The kit writes a second CLK arc of the scan flop with `when : "SCE"`, and we write only the arc without `when`, which is the slowest of all four states. The comparison of the crunched netlists against the full extractions is reported on its own.
