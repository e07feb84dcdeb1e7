# Flops and latches at tt

`necrun library --corner tt --cells sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_sdfbbp_1 --workers 7` built the six cells on the code of commit f92efce on 2026-12-21, on the converged step control of the ngspice engine notes (section Largest time step): Magic extraction of every net with the capacitance repaired from Magic's `.ext` and checked against a session without resistance, `pre_layout=1` on every device, crunch at t = 8 ps and a = 0 with a 0.3 pF port load, and characterisation of the crunched netlists at tt (mos_tt, 1.20 V, 25 °C) with the off-grid check of the characterisation notes (section Off-grid check). `signoff run signoff/library.toml` then judged the libraries of the five cells of `make library` and ended in `SIGNOFF PASS`. sg13g2_sdfbbp_1 is left out of that run because its comparison with its full extraction misses (`signoff/pending`).

| check | result |
|---|---|
| liberty | 19 of 19 items |
| logic | 7 of 7 items |
| arcs | 86 of 86 items within 5 % or 2 ps of ngspice |
| reference, kit median error at tt (extracted) | 6.26 % over 2,268 entries (bound 10 %); furthest cell sg13g2_dfrbp_2 at 8.84 % |

By cell the median error is 4.99 % (sg13g2_dfrbp_1), 8.84 % (sg13g2_dfrbp_2), 3.14 % (sg13g2_dfrbpq_1), 7.46 % (sg13g2_dlhq_1) and 6.35 % (sg13g2_dllrq_1), taken from signoff's `reference.tt.csv`. The same check on the step control before the converged one, on the code of commit 5c212f9 with sg13g2_sdfbbp_1 included, read 5.54 % over 2,212 entries. Before the capacitance repair it read 3.55 %. The repair writes couplings between nets as couplings, where `extresist` had grounded them on both nets, and restores the substrate capacitance it dropped. At a clock slew of 0.0966 ns and 0.0234 pF, Q of sg13g2_dfrbp_1 (crunched) moved from 301.2 ps to 306.1 ps rising and from 276.6 ps to 288.4 ps falling (report on the reference netlist at tt).

## Extraction and crunch

| cell | nets | resistors | capacitors | after TICER+ (nodes, resistors, links) | worst booked error | one more short |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 22 | 128 | 147 | 26, 5, 1 | 120.771 fs | 1730.755 fs |
| sg13g2_dfrbp_2 | 22 | 145 | 154 | 26, 6, 2 | 123.379 fs | 1866.638 fs |
| sg13g2_dfrbpq_1 | 21 | 114 | 137 | 23, 2, 0 | 120.772 fs | 1730.742 fs |
| sg13g2_dlhq_1 | 14 | 114 | 105 | 16, 2, 0 | 75.402 fs | 1739.587 fs |
| sg13g2_dllrq_1 | 16 | 92 | 93 | 18, 2, 0 | 55.620 fs | 1738.780 fs |
| sg13g2_sdfbbp_1 | 34 | 268 | 253 | 38, 5, 1 | 101.515 fs | 1746.662 fs |

Every inner net and both supplies end as one node. The outputs keep their drain resistors (and the link of a loop, on Q_N of sg13g2_dfrbp_1 and on both outputs of sg13g2_dfrbp_2), because seen from either drain the resistor to the port carries the 0.3 pF port load. The worst booked errors were 55 to 87 fs before the repair and are 55 to 123 fs now.

## Off-grid check and second measurement

| cell | arcs | index (slew × load) | probes over its arcs (midpoints, search) | worst off-grid point against its bound | `meas` check at slew 0.3294 ns, 0.039 pF | transients |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q, Q_N | 7 × 9 | 96, 24 | Q_N fall_transition at 0.1353 ns, 3.34 fF: −1.12 ps against 2.39 ps | 423.419 ps both | 248 |
| sg13g2_dfrbp_2 | CLK to Q, Q_N | 7 × 9 | 96, 0 | Q_N cell_rise at 1.8852 ns, 3.8 fF: −6.76 ps against 24.41 ps | 437.066 ps both | 224 |
| sg13g2_dfrbpq_1 | CLK to Q | 7 × 9 | 48, 0 | Q cell_rise at 1.8852 ns, 3.8 fF: −6.73 ps against 25.30 ps | 385.768 ps both | 113 |
| sg13g2_dlhq_1 | GATE to Q, D to Q | 7 × 9 | 96, 0 | GATE to Q cell_rise at 1.8852 ns, 3.8 fF: −7.31 ps against 25.31 ps | 405.268 ps both | 224 |
| sg13g2_dllrq_1 | GATE_N to Q, D to Q | 7 × 9 | 96, 0 | D to Q cell_fall at 1.8852 ns, 3.8 fF: −5.70 ps against 22.27 ps | 477.259 ps both | 224 |
| sg13g2_sdfbbp_1 | CLK to Q, Q_N, slowest of four side states | 7 × 9 | 96, 0 | Q_N fall_transition at 0.0576 ns, 3.8 fF: −0.65 ps against 2.41 ps | 576.116 ps both | 890 |

Every cell started from the kit's 7 × 7 index with the loads 0.0066 and 0.0122 pF of `[char] extra_load` and passed in the first round. Only sg13g2_dfrbp_1 bent enough to be searched, in the first load interval of both arcs (24 probes). Its transients are those of `necrun char sg13g2_dfrbp_1 --corner tt --netlist crunched --workers 7` from an empty cache on the same code, because the library run found its points in the cache.

The same command with `extra_load` empty shows where those loads come from. On the kit's 7 × 7 index 65 probes missed in the first load interval (1 to 23.4 fF), 54 of Q_N fall_transition, 6 of Q rise_transition and 5 of Q_N rise_transition, at worst −6.00 ps against 3.06 ps (Q_N fall_transition at 0.1353 ns and 6.6 fF), and the interval was split at 12.2 fF. The search then found three misses near 4.2 fF, at most −2.647 ps against 2.590 ps at a clock slew of 0.1353 ns, where the midpoints at 6.6 fF read at most −2.70 ps against 3.06 ps. The split at 6.6 fF gave the 7 × 9 index and the same library, in 399 transients in all. The midpoint check alone had stopped at 7 × 8, and on that sample `tests/sample_points.rs` read −2.733 ps against 2.651 ps (1.031 of the bound) at 4.5 fF and 0.3294 ns. On the sample now committed it reads −1.036 ps against 2.651 ps.

The scan flop is simulated in four side states (D toggling with SCE = 0 and SCD = 0 or 1, SCD toggling with SCE = 1 and D = 0 or 1), and each table entry takes the slowest of them. Its off-grid points and the `meas` check use the same states, the check in the first one.

## Pin capacitance

Charge over swing at a 31 ps ramp, in fF:

| cell | pin | rise | fall |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | 4.406 | 4.407 |
| | D | 2.534 | 2.534 |
| | RESET_B | 6.994 | 6.818 |
| sg13g2_dfrbp_2 | CLK | 4.676 | 4.677 |
| | D | 2.308 | 2.308 |
| | RESET_B | 7.039 | 6.863 |
| sg13g2_dfrbpq_1 | CLK | 4.406 | 4.407 |
| | D | 2.534 | 2.534 |
| | RESET_B | 7.001 | 6.825 |
| sg13g2_dlhq_1 | GATE | 3.695 | 3.818 |
| | D | 3.496 | 3.497 |
| sg13g2_dllrq_1 | GATE_N | 3.830 | 3.831 |
| | D | 3.344 | 3.344 |
| | RESET_B | 3.269 | 3.163 |
| sg13g2_sdfbbp_1 | CLK | 4.777 | 4.778 |
| | D | 2.960 | 2.961 |
| | SCD | 2.096 | 2.037 |
| | SCE | 4.571 | 4.690 |
| | RESET_B | 2.628 | 2.629 |
| | SET_B | 9.439 | 9.594 |

## CI sample

`bash .ci/run` on a clean clone of commit 2d9ea9b beside the project, with an empty HOME and restricted to two cores (`taskset -c 0,1`), passed in 2,620 s on 2026-12-21. It rebuilt sg13g2_dfrbp_1 from extraction in 248 transients, compared it with its full extraction at 8 ps in 196 more and traced the contours of sg13g2_dfrbp_1 and sg13g2_dllrq_1 in 245 and 244 (933 in all, bound 1,040). Sign-off ended in `SIGNOFF PASS`: the lock matches, no entry of the rebuilt library differs from the committed sample, the kit median error is 4.99 % over 504 entries, arcs 19 of 19, and the three specification faults each fail `make crunch-cases` with their message (138 s for the three builds). sg13g2_dlhq_1 left the CI sample with the converged step control (ngspice engine notes, section Largest time step), so its committed sample is rebuilt only by `make library`.

## Not covered

The RESET_B and SET_B arcs, setup, hold, recovery, removal and pulse width of these cells, the Yosys mapping of the scan flop and the corners ss and ff are not built. `signoff/pending` lists each of them. The kit writes a second CLK arc of the scan flop with `when : "SCE"`, and we write only the arc without `when`, which is the slowest of all four states. The comparison of the crunched netlists against the full extractions is reported on its own.
