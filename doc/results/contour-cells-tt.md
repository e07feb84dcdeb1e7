# Setup-hold contours of the other four cells at tt

These runs were made with ngspice's step control as it was before the converged setting of the ngspice engine notes (section Largest time step): the largest step equal to the print step and ngspice's own truncation-error defaults, under which delays and transitions lie up to about 1 ps off a converged solve. They have not been made again on the setting of `necrun.toml`. On it, the committed CI samples of sg13g2_dfrbp_1 and sg13g2_dlhq_1 moved by up to 1.36 ps (0.34 %).

We traced the setup-hold contours of sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dllrq_1 and sg13g2_sdfbbp_1 at tt (mos_tt, 1.20 V, 25 °C) on the full extraction and on the netlist crunched at τ = 8 ps, with the bench, the pushout p = 0.10, the load of 23.4 fF on Q and the unseen-skew gate of the first two cells (report of setup-hold contours at tt). Every data pin was traced against its clock or enable in every side state in which it moves Q: D of each cell, and D, SCD and SCE of the scan flop in two states each. The latch sg13g2_dllrq_1 is traced against its closing GATE_N edge (rising) with the latch criterion, D-to-Q from D's crossing. Every netlist carries `pre_layout=1` and the repaired capacitance of the reference netlist.

| cell | pin | side states (other inputs) |
|---|---|---|
| sg13g2_dfrbp_2, sg13g2_dfrbpq_1 | D | RESET_B = 1 |
| sg13g2_dllrq_1 | D against GATE_N | RESET_B = 1 |
| sg13g2_sdfbbp_1 | D | SCE = 0, SCD = 0 or 1 |
| sg13g2_sdfbbp_1 | SCD | SCE = 1, D = 0 or 1 |
| sg13g2_sdfbbp_1 | SCE | D = 1 and SCD = 0 (Q rises as SCE falls), or D = 0 and SCD = 1 |

RESET_B and SET_B are released in every state. D with SCE high and SCE with D equal to SCD never move Q and were not planned.

The runs were made on 2026-12-21 on this machine, several at a time on its eight cores, so their wall times are not given. The first contours and the tables of sg13g2_dfrbp_2 ran on necrun built from commit 8071df1, the rest on the commits of this issue. No commit of the issue changes a deck line: the setup-hold template gives the decks of before once its comments are left out, and the later runs of the same points were cache hits. Commit 12d6a75 changed the pass test of a capture (below), which changes verdicts but no transient, so every figure of this report was taken again from the cache under it and run where a verdict moved a bisection, on commits 0c5b575 to 4992201.

| run | command | transients |
|---|---|---|
| contours of the full and crunched netlists | `necrun contour CELL [--data PIN] --workers 2` (for the pictures, `make contour CELL=CELL WORKERS=2` on commit 989a4ce) | 118 full and 126 or 127 crunched a side state |
| kit's plain netlist on the kit's 4 × 4 index | `necrun contour CELL [--data PIN] --plain --workers 2`, every cell again under the new pass test | 395 to 411 a side state |
| constraint tables | `necrun contour CELL --netlist crunched --workers 2` or `--workers 3` | tables: sg13g2_dfrbp_2 3,657, sg13g2_dfrbpq_1 3,603, sg13g2_dllrq_1 1,821, sg13g2_dlhq_1 2,712, beside the 106 of each nominal contour |
| constraint tables of sg13g2_sdfbbp_1 | `necrun contour sg13g2_sdfbbp_1 --data PIN --netlist crunched`, each pin with 2 or 3 workers | about 5,200 in all, stopped unfinished |
| libraries | `make char CELL=CELL CONSTRAINT_CELLS=CELL WORKERS=2` for the four cells with tables, `make char CELL=CELL` for sg13g2_dfrbp_1 and sg13g2_sdfbbp_1, then `signoff run signoff/library.toml` | 88 to 690 a cell for clock-to-Q |
| kit comparison | `signoff run build/kit-compare-cells.toml --only reference`, a copy of `signoff/necrun-constraints.toml` with the four cells whose tables were finished, then `necrun kit-compare` | none |

## Full and crunched netlists

Seven rays run from 0° (setup alone, hold at the anchor of 580.5 ps) to 90° (hold alone) at data and clock slew 0.0966 ns, each bisected to 0.1 ps. The shift is the distance along the ray from the full netlist's boundary to the crunched one's, negative toward the anchor. The reference is the delay to Q at the anchor: clock-to-Q for the flops, D-to-Q from D's crossing for the latch.

| cell, pin | reference full, crunched: Q rise; Q fall (ps) | largest shift, Q rise (ps) | largest shift, Q fall (ps) | unseen skews |
|---|---|---|---|---|
| sg13g2_dfrbp_2, D | 343.529, 340.116; 313.660, 310.434 | −0.750 at 45° | +1.594 at 90° | 12 of 12 pass |
| sg13g2_dfrbpq_1, D | 270.740, 268.826; 270.726, 268.633 | −1.312 at 45° | −1.313 at 45° | 12 of 12 pass |
| sg13g2_dllrq_1, D | 324.655, 323.568; 283.943, 282.644 | +0.375 at 75° | −0.469 at 45° | 12 of 12 pass |
| sg13g2_sdfbbp_1, D (both states, figures of the first) | 457.759, 455.139; 391.121, 389.006 | −1.125 at 45° | −1.313 at 45° | 24 of 24 pass |
| sg13g2_sdfbbp_1, SCD (both states, figures of the first) | 457.770, 455.151; 391.171, 389.054 | −1.313 at 45° | −2.344 at 45° | 20 of 24 pass |
| sg13g2_sdfbbp_1, SCE, D = 1 and SCD = 0 | 457.763, 455.143; 391.190, 389.072 | −1.688 at 45° | −3.687 at 60° | 21 of 24 pass |
| sg13g2_sdfbbp_1, SCE, D = 0 and SCD = 1 | 457.768, 455.149; 391.112, 388.997 | −1.125 at 45° | −1.406 at 45° | (with the state above) |

The crunched netlists are 1.1 to 3.4 ps faster at the reference, as on the first two cells, and their setup is shorter by about as much. On D of every cell the full netlist passes 2 ps toward the anchor and fails 2 ps beyond the crunched boundary on every halfway ray.

The scan flop misses the gate on SCD and SCE. At the falling capture through the scan multiplexer (Q falls as SCD falls, or as SCE rises with D = 1 and SCD = 0) the crunched boundary lies 1.7 to 1.9 ps inside the full one at 0°, and on the diagonal rays setup and hold both move by that much, 2.3 to 2.6 ps along the ray at 45° and 3.7 ps at the knee of SCE at 60°. On the halfway rays at 37.5° and 52.5° (SCD, both states) and at 22.5°, 37.5° and 52.5° (SCE, D = 1 and SCD = 0) the full netlist already fails 2 ps toward the anchor, by a pushout of 430.34 to 431.02 ps against its limit of 430.28 to 430.31 ps. Every other point of these pins passes. The crunch at 8 ps leaves no resistor inside the cell (report of crunched against full netlists at tt), so this is what the crunch does to the scan path of this flop, not a step of the bisection: both boundaries are bracketed to 0.1 ps, and the second measurement by ngspice's own `meas` agrees with necrun to 0.001 ps on each pin. SCD and SCE therefore stand in `signoff/pending` with these shifts, and their constraint tables are not written whatever their other figures.

![Contours of sg13g2_dllrq_1](contour-sg13g2_dllrq_1-tt.png)

![Contours of sg13g2_dfrbp_2](contour-sg13g2_dfrbp_2-tt.png)

![Contours of sg13g2_dfrbpq_1](contour-sg13g2_dfrbpq_1-tt.png)

![Contours of SCE of sg13g2_sdfbbp_1](contour-sg13g2_sdfbbp_1-SCE-tt.png)

These pictures are the `contour.png` of `make contour CELL=CELL WORKERS=2` on commit 989a4ce, drawn from the cache, and for SCE of the scan flop the `FAILED.contour.png` that `necrun contour sg13g2_sdfbbp_1 --data SCE --workers 2` kept beside its marker on the same commit when the gate missed, as each caption says. The crunched lines lie on the full ones at this scale. The halfway rays of SCE sit at 22.5°, 37.5° and 52.5° of the falling capture, where the gate misses.

## Transients

Both captures share every transient, so a traced ray carries two contour points. A ray bisected from the anchor with no bracket takes its far end and 14 steps to 0.1 ps, 15 transients.

| rays | transients a ray | a contour point |
|---|---|---|
| full netlist, from the whole ray | 15.0 | 7.5 |
| crunched netlist, from brackets of ± 3 ps and ± 25 ps around the full boundary | 8.0 to 8.2 | 4.0 to 4.1 |
| crunched netlist, halfway rays, from the mean of the two neighbours ± 25 ps | 11.0 to 11.7 | 5.5 to 5.8 |

A whole-ray bisection takes 15 on every ray. A cell with one side state took 118 transients on the full netlist (one anchor, seven rays and the 12 unseen-skew points) and 126 or 127 on the crunched one, and the scan flop about twice that for each pin.

## Constraint tables

The tables were built on the crunched netlists as for the first two cells: the kit's 4 × 4 index with the extra slews of `necrun.toml`, three rounds of the off-grid check, each point bisected to 0.5 ps from a bracket predicted from its neighbours and checked at both ends, and both data edges in one transient.

| cell | index (data × clock slew) | slew pairs | transients a pair | whole-ray bisection a pair | off-grid check | against the kit, median |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 13 × 12 | 342 (156 on the grid) | 10.7 | 23.5 | after three rounds 2 of 528 points miss, worst setup rise_constraint +13.70 ps against 7.60 ps at data slew 0.0653 ns, clock slew 0.1119 ns | 31.55 % |
| sg13g2_dfrbpq_1 | 13 × 12 | 345 (156 on the grid) | 10.4 | 23.6 | every point within its bound after three rounds | 29.41 % |
| sg13g2_dllrq_1 | 9 × 8 | 135 (72 on the grid) | 13.5 | 25.1 | every point within its bound after one round | 14.16 % |
| sg13g2_dlhq_1, traced again | 11 × 10 | 229 (110 on the grid) | 11.8 | 24.6 | every point within its bound after two rounds | 18.01 % |
| sg13g2_sdfbbp_1 | not finished | | | | | |

The whole-ray column is what the anchor and a bisection of both rays from the anchor to 0.5 ps would take, about 11 steps a ray. The prediction from the neighbours halves it, to 10.4 to 13.5 a pair. That is still about twice the 6 a pair at which one flop's tables would fit the CI budget (design review rows 20 and 29), so they run outside CI.

### The hold of a latch whose enable closes slowly

The first run of the tables of sg13g2_dllrq_1 found 16, 7 and 13 off-grid misses in its three refinement rounds and then stopped: at data slew 0.0186 ns and clock slew 0.70302 ns the hold ray of the falling capture passed at 811.6 ps along the ray beyond a fail at 805.6 ps. Both points were run again with `ngspice -b points/KEY.LABEL.cir` from their decks in the run folder. In both, D returns high before GATE_N has closed, and Q follows it, crossing back about 280 ps after the enable's 50 % crossing and staying high. The capture was lost in both. The pass test looked for that crossing only up to the sample time, the later of (1 + p) times the reference after D's crossing and after D's trailing ramp. With the enable's ramp of 1.17 ns the returning data reached Q after the sample, so the earlier return counted as a pass.

The test now also looks for a crossing back until the clock or enable starts its next edge, half its ramp before the end of the window, where that is later than the sample (design review row 13). The cached transients serve as before, since only the verdict changed. Under it the tables of sg13g2_dllrq_1 pass the off-grid check after one round, on 534 new transients. The tables of sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, the nominal contours of both and those of the scan flop gave the same figures to the digit printed, on no new transient. The nominal contour of sg13g2_dllrq_1 took 33 and 59 new transients, and the hold end of its contour moved: at 90° from −116.631 to −115.495 ps (rising capture, full netlist) and from −79.577 to −75.031 ps (falling capture), so even at the nominal slews the old test passed captures that Q lost after the sample. Its figures in the tables above are those of the new test. The first latch, sg13g2_dlhq_1, was traced again under it: its tables now pass the off-grid check after two rounds, where the earlier test left two misses of up to 71 ps at a clock slew of 1.73 ns, and its median against the kit falls from 23.07 % to 18.01 %. At the nominal slews its hold at 90° moved from −36.764 to −35.931 ps (rising capture) and from −129.665 to −124.664 ps (falling capture) on the full netlist, and its contour still passes the unseen-skew gate. The report of setup-hold contours at tt notes this beside its figures of the latch. sg13g2_dfrbp_1 was not traced again outside CI.

The tables of the scan flop are six side states of about 3,600 transients each at the rate of the flops above, some 22,000 transients. The runs were started for all three pins and stopped after about 5,200 transients, when it was clear they would not end within this issue's runs. Their constraints stand in `signoff/pending` as not built.

## Against the kit

| netlist | sg13g2_dfrbp_2 | sg13g2_dfrbpq_1 | sg13g2_dllrq_1 | sg13g2_dlhq_1 | sg13g2_sdfbbp_1 D, SCD, SCE | where |
|---|---|---|---|---|---|---|
| kit's plain netlist, on the kit's 4 × 4 | 3.52 % | 2.77 % | 2.55 % | 3.70 % | 2.76 %, 2.79 %, 12.83 % | `necrun contour --plain` |
| crunched extraction, on our index | 31.55 % | 29.41 % | 14.16 % | 18.01 % | not finished | `necrun char --constraints`, and signoff's comparison read by `necrun kit-compare`, which agree to the digit |

As on the first two cells, the bench reproduces the kit's setup and hold on the kit's plain netlist within 4 % at the median for every D and for SCD, and the extraction moves them far more than it moves clock-to-Q. SCE of the scan flop is the exception: on the plain netlist it is 12.83 % from the kit's tables, inside the 25 % that the specification allows a plain netlist but well off the other pins. We take at each point the worse of SCE's two states (SCE falling with D = 1 and SCD = 0, SCE rising with D = 0 and SCD = 1), and the kit's Liberty does not say in which state its SCE tables were taken. This was not looked into further. Signoff's comparison puts our setup above the kit's at the median by 52.8 ps (sg13g2_dfrbp_2), 60.4 ps (sg13g2_dfrbpq_1), 25.7 ps (sg13g2_dllrq_1) and 20.4 ps (sg13g2_dlhq_1), and our hold at +6.1, −7.4, −15.4 and −1.8 ps from it. Over the four cells the median error is 23.88 % over 1,976 entries. The latches come closer to the kit than the flops, but every table is over the 10 % bound for an extracted netlist, so none is written, and each stands in `signoff/pending` with its error. The whole cells with their tables are in `build/char/CELL/tt/crunched/CELL.constraints.lib`.

![Setup and hold of four cells against the kit](kit-constraints-cells-tt.png)

This picture is the `histograms.png` written by `necrun kit-compare build/signoff/kit-compare-cells/models/reference.tt.csv --out build/kit-compare-cells` on commit 4992201, as its caption says.

## Library

`signoff run signoff/library.toml` on the six libraries of the char runs above, the last of them on commit 4992201 (clock-to-Q of every cell, no setup or hold written), ended in `SIGNOFF PASS`: liberty 22 of 22, arcs 108 of 108, logic 9 of 9, and a kit median error of 5.54 % on delays and slews, as in the report of flops and latches at tt. Its liberty check notes the setup and hold of every cell among the arcs the library leaves out. The goal on `kit_median_error_tt_constraints_pct` is not configured, because with no constraint written signoff has no figure for it and reports the goal as an error.
