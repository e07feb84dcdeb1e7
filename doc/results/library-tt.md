# Flops and latches at tt

`necrun library --cells sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_dlhq_1,sg13g2_dllrq_1 --workers 8` built the five cells from commit 6a33911 on 2026-12-19: Magic extraction, crunch at t = 8 ps and a = 0 with a 0.3 pF port load, and characterisation of the crunched netlists at tt (mos_tt, 1.20 V, 25 °C). `signoff run signoff/library.toml` then judged the five libraries and ended in `SIGNOFF PASS`. sg13g2_sdfbbp_1 is not built, because the side states of its scan pins are not characterised yet.

| check | result |
|---|---|
| liberty | 19 of 19 items |
| logic | 7 of 7 items |
| arcs | 86 of 86 items within 5 % or 2 ps of ngspice |
| reference, kit median error at tt (extracted) | 5.85 % over 1,820 entries (bound 10 %); furthest cell sg13g2_dfrbp_2 at 7.58 % |

## Off-grid check and second measurement

| cell | arcs | index (slew × load) | worst off-grid point against its bound | `meas` check at slew 0.3294 ns, 0.0648 pF |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q, Q_N | 7 × 8 | Q_N fall_transition, −2.56 ps against 3.17 ps | 495.667 ps both |
| sg13g2_dfrbp_2 | CLK to Q, Q_N | 7 × 7 | Q_N fall_transition, −2.72 ps against 3.32 ps | 473.971 ps both |
| sg13g2_dfrbpq_1 | CLK to Q | 7 × 7 | Q rise_transition, +1.80 ps against 3.14 ps | 458.070 ps both |
| sg13g2_dlhq_1 | GATE to Q, D to Q | 7 × 7 | GATE to Q rise_transition, +1.79 ps against 3.21 ps | 478.143 ps both |
| sg13g2_dllrq_1 | GATE_N to Q, D to Q | 7 × 7 | D to Q cell_fall, −7.81 ps against 23.46 ps | 550.350 ps both |

The index of sg13g2_dfrbp_1 gained the load 0.0122 pF in the first refinement round (see the report of the first chain). The other four cells passed on the kit's 7 × 7 index.

## Pin capacitance

Charge over swing at a 31 ps ramp, in fF:

| cell | pin | rise | fall |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | 4.769 | 4.775 |
| | D | 2.942 | 2.943 |
| | RESET_B | 9.553 | 9.388 |
| sg13g2_dfrbp_2 | CLK | 5.192 | 5.199 |
| | D | 2.609 | 2.611 |
| | RESET_B | 9.625 | 9.461 |
| sg13g2_dfrbpq_1 | CLK | 4.769 | 4.775 |
| | D | 2.942 | 2.943 |
| | RESET_B | 9.566 | 9.402 |
| sg13g2_dlhq_1 | GATE | 4.059 | 4.187 |
| | D | 3.821 | 3.826 |
| sg13g2_dllrq_1 | GATE_N | 4.200 | 4.207 |
| | D | 3.681 | 3.686 |
| | RESET_B | 3.733 | 3.634 |

## Not covered

The RESET_B arcs, setup, hold, recovery, removal and pulse width of these cells, the scan flop, the corners ss and ff and the comparison of crunched against full netlists are not built. `signoff/pending` lists each of them.
