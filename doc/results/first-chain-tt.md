# sg13g2_dfrbp_1 at tt, crunched at 8 ps

This run predates the extraction of every net (commit 95e8e5b). Its netlist had resistors on the seven labelled nets only (90 resistors, 24.479 fF), so its figures are superseded by the report of the five cells at tt.

The figures below come from one run of `bash .ci/run` on a clean clone of commit d97ce1b, with an empty HOME, restricted to two cores (`taskset -c 0,1`), on 2026-12-19. The run built necrun, ran the tests, extracted sg13g2_dfrbp_1 with Magic, crunched it at t = 8 ps and a = 0 with a 0.3 pF port load, characterised the crunched netlist at tt (mos_tt, 1.20 V, 25 °C) and ended in `SIGNOFF PASS`.

## Summary

| figure | value |
|---|---|
| signoff kit median error, tt, extracted | 5.02 % (bound 10 %), median of 448 entries |
| signoff arcs | 19 of 19 items within 5 % or 2 ps of ngspice |
| worst off-grid point against its bound | Q_N fall_transition at slew 0.1353 ns, load 0.0066 pF: −2.56 ps against 3.17 ps |
| index after the off-grid check | 7 slews (the kit's) by 8 loads (the kit's 7 and 0.0122 pF) |
| second measurement (ngspice `meas`) | Q rise at slew 0.3294 ns, load 0.0648 pF: 495.667 ps both, difference below 0.0001 ps |
| transients of the flow | 212 (bound 3,000) |
| CI wall time | 1,204 s, of which 591 s for the three specification faults |

The first off-grid round missed in Q_N fall_transition at the six points of the first load interval (0.001 to 0.0234 pF), by −5.2 to −6.2 ps against bounds of 4.1 to 4.3 ps. The transition bends with load there, so the index gained the load 0.0122 pF and the second round passed.

Pin capacitance, charge over swing at a 31 ps ramp:

| pin | rise (fF) | fall (fF) |
|---|---|---|
| CLK | 4.769 | 4.775 |
| D | 2.942 | 2.943 |
| RESET_B | 9.553 | 9.388 |

## Crunch at 8 ps

`necrun crunch build/extract/sg13g2_dfrbp_1.spice --tau 8ps --fill 0`:

| step | nodes | resistors | links | worst error (fs) |
|---|---|---|---|---|
| input | 92 | 90 | 20 | 0 |
| TICER pass 1 | 92 | 90 | 20 | 0 |
| TICER pass 2 | 64 | 72 | 30 | 0 |
| TICER+ | 24 | 3 | 1 | 59.412 |

One more short would have cost 1,733 fs against the bound of 800 fs. Node counts include the nets without resistors.

| net | input | after TICER | after TICER+ | worst error (fs) |
|---|---|---|---|---|
| CLK | 2 nodes, 1 R | 2, 1 | 1, 0 | 3.629 |
| D | 2, 1 | 2, 1 | 1, 0 | 3.223 |
| Q | 3, 2 | 3, 2 | 2, 1 | 0.547 |
| Q_N | 4, 3 | 3, 3 | 2, 2 | 0.844 |
| RESET_B | 3, 2 | 3, 2 | 1, 0 | 59.412 |
| VDD | 16, 18 | 10, 15 | 1, 0 | 9.911 |
| VSS | 47, 63 | 26, 48 | 1, 0 | 0 |

The Q net keeps its 5.76 Ω drain-to-port resistor, because with the 0.3 pF port load its short would book 1.73 ps. The remaining resistors of Q_N are the tree edge and one link in parallel. VSS books no error, because Magic places every substrate capacitor at the VSS port itself.

## Not covered by this run

Only sg13g2_dfrbp_1 at tt was characterised, and only its CLK to Q and Q_N arcs and pin capacitances. The RESET_B arcs, setup, hold, recovery, removal and pulse width are not built, and `signoff/pending` lists them with the other cells and corners.
