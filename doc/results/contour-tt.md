# Setup-hold contours at tt

These runs were made with ngspice's step control as it was before the converged setting of the ngspice engine notes (section Largest time step): the largest step equal to the print step and ngspice's own truncation-error defaults, under which delays and transitions lie up to about 1 ps off a converged solve. They have not been made again on the setting of `necrun.toml`. On it, the committed CI samples of sg13g2_dfrbp_1 and sg13g2_dlhq_1 moved by up to 1.36 ps (0.34 %).

We traced the setup-hold contours of sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt (mos_tt, 1.20 V, 25 °C) on the full extraction and on the netlist crunched at τ = 8 ps, built their setup and hold tables on the crunched netlist, and traced the kit's plain netlist on the kit's 4 × 4 constraint index as the check of the bench against the kit. Q carries 23.4 fF, p = 0.10 for every netlist, and every netlist carries `pre_layout=1`. The extraction is the one with its capacitance repaired from Magic's `.ext` (method notes, section Extraction). The runs were made on 2026-12-20 with the code of commit aca75b7, with the workers of the table below, the cache holding the clock-to-Q runs of the library of the same extraction.

| run | command | transients |
|---|---|---|
| contours and plain netlist of sg13g2_dfrbp_1 | `make contour-plain CELL=sg13g2_dfrbp_1 WORKERS=4` | 118 full, 127 crunched, 409 plain |
| contours and plain netlist of sg13g2_dlhq_1 | `make contour-plain CELL=sg13g2_dlhq_1 WORKERS=4` | 118 full, 126 crunched, 401 plain |
| constraint tables of sg13g2_dfrbp_1 | `make char CELL=sg13g2_dfrbp_1 CONSTRAINT_CELLS=sg13g2_dfrbp_1 WORKERS=4` | 2,961 |
| constraint tables of sg13g2_dlhq_1 | `make char CELL=sg13g2_dlhq_1 CONSTRAINT_CELLS=sg13g2_dlhq_1 WORKERS=3` | 3,833 |
| kit comparison | `make kit-compare` | none, signoff reads the tables |

The two constraint runs shared the machine with each other and with other runs, so their wall times are not given. The figures before the capacitance repair (commit edb8e7c) are set beside these in the report on the reference netlist at tt.

## Contours of the full and crunched netlists

Seven rays run from 0° (setup alone, hold at the anchor of 580.5 ps) to 90° (hold alone) at data and clock slew 0.0966 ns, each bracketed to 0.1 ps. The figures below are the passing ends of the brackets. The shift is the distance along the ray from the full netlist's boundary to the crunched one's, negative toward the anchor. The rising capture is D rising (setup rise_constraint, and the hold of its falling trailing edge), the falling capture D falling.

sg13g2_dfrbp_1, reference clock-to-Q 308.435 ps (full) and 306.077 ps (crunched) rising, 290.840 ps and 288.367 ps falling:

| capture | angle | full setup, hold (ps) | crunched setup, hold (ps) | shift (ps) |
|---|---|---|---|---|
| rise | 0° | 176.770, 580.5 | 176.020, 580.5 | −0.750 |
| rise | 45° | 175.709, 175.709 | 174.847, 174.847 | −1.219 |
| rise | 60° (knee) | 244.927, −0.730 | 244.786, −0.974 | −0.281 |
| rise | 90° | 580.5, −48.434 | 580.5, −47.777 | +0.656 |
| fall | 0° | 170.178, 580.5 | 169.334, 580.5 | −0.844 |
| fall | 45° | 169.647, 169.647 | 168.719, 168.719 | −1.312 |
| fall | 60° (knee) | 253.968, 14.931 | 253.922, 14.850 | −0.094 |
| fall | 90° | 580.5, −52.071 | 580.5, −50.852 | +1.219 |

The largest shift of the fourteen traced rays is −1.312 ps. The crunched netlist has a setup about 0.8 ps shorter and a hold about 0.7 to 1.2 ps longer, close to its clock-to-Q being 2.4 ps faster.

sg13g2_dlhq_1, reference D-to-Q 315.688 ps (full) and 313.957 ps (crunched) rising, 278.281 ps and 276.178 ps falling:

| capture | angle | full setup, hold (ps) | crunched setup, hold (ps) | shift (ps) |
|---|---|---|---|---|
| rise | 0° | 139.868, 580.5 | 139.211, 580.5 | −0.656 |
| rise | 45° | 139.830, 139.830 | 139.167, 139.167 | −0.937 |
| rise | 60° (knee) | 229.506, −27.440 | 229.552, −27.359 | +0.094 |
| rise | 90° | 580.5, −36.764 | 580.5, −35.921 | +0.844 |
| fall | 0° | 48.104, 580.5 | 47.166, 580.5 | −0.937 |
| fall | 45° (knee) | 62.653, 62.653 | 62.387, 62.387 | −0.375 |
| fall | 60° | 204.100, −71.444 | 203.819, −71.931 | −0.563 |
| fall | 90° | 580.5, −129.665 | 580.5, −129.102 | +0.563 |

The largest shift of the latch is −1.125 ps (falling capture at 30°). These figures of the latch were taken under the earlier pass test, which looked for Q crossing back only until the sample time. The test now looks until the enable starts its next edge where that is later (design review row 13), and `necrun contour sg13g2_dlhq_1 --workers 2` on commit 0c5b575 moved the hold end of the latch: at 90° from −36.764 to −35.931 ps (rising capture, full netlist) and from −129.665 to −124.664 ps (falling), and the rising knee from 229.506, −27.440 ps to 229.728, −27.056 ps, with all 12 unseen-skew points passing (report of setup-hold contours of the other cells at tt). The setup end is unchanged (139.868 and 48.104 ps at 0°). Every traced ray of both cells took 15 transients on the full netlist (the far end and 14 steps of a whole ray) and 8 on the crunched one, whose brackets started from the full netlist's boundary.

![Contours of sg13g2_dfrbp_1](contour-sg13g2_dfrbp_1-tt.png)

This picture is the `contour.png` written by `necrun contour sg13g2_dfrbp_1 --corner tt --plain --workers 4` of the table above, on the code of commit aca75b7, as its caption says.

![Contours of sg13g2_dlhq_1](contour-sg13g2_dlhq_1-tt.png)

This picture is the `contour.png` written by `necrun contour sg13g2_dlhq_1 --corner tt --plain --workers 4` of the table above, on the code of commit aca75b7, as its caption says.

### Unseen skews

On the six rays halfway between the traced ones the crunched boundary was bisected on the ray, and the full netlist run 2 ps to either side of the middle of that bracket. All 12 points of each cell pass: the full netlist passes 2 ps toward the anchor and fails 2 ps beyond. Every fail of sg13g2_dfrbp_1 there is a pushout past (1 + p) times the reference (for example 341.661 ps against 339.278 ps at 7.5°), not a missing capture. On the latch the four points past 60° fail because Q crosses back before the sample time, the hold criterion. On sg13g2_dfrbp_1 the boundary on the ray at 52.5° lies 37 ps (rising capture) and 29 ps (falling) along the ray beyond the chord of its two traced neighbours, so an interpolated boundary at the knee would miss the 2 ps gate on its own.

### Second measurement

The 0° ray of the rising capture on the crunched netlist was written at both ends of its bracket and run by the ngspice program with `.meas`. sg13g2_dfrbp_1: at 176.020 ps necrun and ngspice's `meas` both read 336.669 ps, and at 175.926 ps `meas` reads 336.747 ps against the limit of 336.685 ps. sg13g2_dlhq_1, timed from D's crossing: at 139.211 ps both read 345.174 ps, and at 139.118 ps `meas` reads 345.607 ps against 345.353 ps.

## Constraint tables

| cell | index (data × clock slew) | refinement | pairs | transients a pair | off-grid check |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 12 × 10 | three rounds added data slews 0.08082, 0.11193, 0.14304 and 0.70302 ns and clock slews 0.08082 and 0.70302 ns | 257 (120 on the grid) | 11.5 | 1 point misses after the last round, hold rising fall_constraint −3.40 ps against 2.00 ps at data slew 0.1275 ns, clock slew 0.3919 ns |
| sg13g2_dlhq_1 | 13 × 12 | three rounds, the index of the run before the repair | 341 (156 on the grid) | 11.2 | 2 points miss, worst hold rise_constraint −71.0 ps against 12.8 ps at data slew 0.0342 ns, clock slew 1.7296 ns |

The index started from the kit's 4 × 4 with the data slews 0.26748, 0.39192, 0.88968 and 1.8852 ns and the clock slews 0.14304, 0.26748, 0.88968 and 1.8852 ns of `necrun.toml`. A slew pair took 11.2 to 11.5 transients on average: one anchor and two rays, each ray with its two bracket ends and about four bisection steps, both captures sharing every transient. A bisection of a whole ray to 0.5 ps would take 12 to 15 steps a ray. On the extraction before the repair the tables of sg13g2_dfrbp_1 passed the off-grid check on a 9 × 9 index after one round. On the repaired one three rounds left one point of its hold at the first clock-slew interval 1.4 ps outside its bound, so its tables stay out of the written library for that as well.

The misses of sg13g2_dlhq_1 lie in the first interval of data slew, where the hold of its falling capture changes shape, as on the extraction before the repair. We did not find out whether that bend is the latch's or the bench's. Its setup and hold stand in `signoff/pending` with these errors.

## Against the kit

| netlist | sg13g2_dfrbp_1 | sg13g2_dlhq_1 | where |
|---|---|---|---|
| kit's plain netlist, on the kit's 4 × 4 | 3.01 % | 3.77 % | `necrun contour --plain` |
| crunched extraction, on the kit's 4 × 4 | 28.76 % | 18.01 % | `necrun contour --plain`, from the tables of `necrun char` |
| crunched extraction, on our index | 29.70 % | 23.07 % | `necrun char --constraints` |
| crunched extraction, signoff's comparison on our index | 29.70 % | 23.07 % | `make kit-compare`: signoff's `reference.tt.csv`, 26 % over both cells in its note |
| the same before the capacitance repair (commit edb8e7c) | 46.01 % | 15.65 % | `necrun char --constraints` |

Under the pass test of design review row 13 as it now stands, the tables of sg13g2_dlhq_1 pass the off-grid check after two rounds on an 11 × 10 index and are 18.01 % from the kit's at the median (report of setup-hold contours of the other cells at tt); the figures of the latch in this section are those of the earlier test.

Our bench reproduces the kit's setup and hold on the kit's plain netlist within 4 % at the median, well inside the 25 % that the specification allows a plain netlist. The extraction moves them far more than it moves clock-to-Q. So the kit's constraints look characterised on the plain netlist, and the extracted tables are over the 10 % bound for an extracted netlist. They stay out of the written library and stand in `signoff/pending` with their median error. The whole cells with the tables are in `build/char/CELL/tt/crunched/CELL.constraints.lib`, where signoff's comparison below reads them.

The capacitance repair brought the flop closer to the kit and the latch further from it. Much of the flop's shift rides on Magic's metal1 sidewall rule: with the rule halved, its setup at the nominal slews falls from 176.8 and 170.2 ps to 148.0 and 144.1 ps (plain netlist 117.9 and 115.4 ps), and the latch's from 139.9 and 48.1 ps to 130.8 and 47.0 ps (plain 116.5 and 44.3 ps). The tables were not rebuilt on the halved extraction. The report on the reference netlist at tt gives these runs and the attribution of the shift to single nets.

necrun's own median on our index and the median that `necrun kit-compare` takes of signoff's comparison agree to the last digit on both cells. Signoff's comparison of sg13g2_dfrbp_1 puts our setup 61.9 ps above the kit's at the median (7.7 to 187.3 ps) and our hold 3.9 ps below it. On sg13g2_dlhq_1 setup is 18.4 ps above at the median and hold 7.6 ps below, with a tail down to −518 ps from the first data-slew interval above.

![Setup and hold against the kit](kit-constraints-tt.png)

This picture is the `histograms.png` written by `make kit-compare` (`necrun kit-compare build/signoff/necrun-constraints/models/reference.tt.csv --out build/kit-compare`) on the code of commit aca75b7, as its caption says.

The shift is not the wire resistance. We crunched the full extraction at τ = 10 ns (`necrun crunch --tau 10ns`), which leaves no resistor at all, and ran `necrun contour` on it in a scratch copy of the project. It gives the same setup at 0° on sg13g2_dfrbp_1 as the netlist crunched at 8 ps (176.854 ps both, against 177.604 ps on the full netlist), and clock-to-Q within 0.04 ps (301.164 ps against 301.196 ps). So the shift comes from what that netlist keeps of the extraction: the wiring capacitance and the devices as drawn, with their own junction areas and perimeters.

## CI sample

CI runs the clock-to-Q sample and the contour of sg13g2_dfrbp_1 (`make contour`), so the unseen-skew gate and the second measurement are in CI. The constraint tables are not: the 2,961 transients of sg13g2_dfrbp_1 alone exceed the budget of 2,400 transients beside the 1,029 of the sample. They run with `make library`, and design review row 20 stays open in `signoff/pending`.

`bash .ci/run` on a clean clone of commit 9f0b23f, with an empty HOME and two cores, ended in 1,695 s with `SIGNOFF PASS`. Its transients were 212 and 173 for clock-to-Q of sg13g2_dfrbp_1 and sg13g2_dlhq_1, 200 and 199 for their comparisons with the full netlists, and 118 and 127 for the contour of sg13g2_dfrbp_1 on the full and crunched netlists, 1,029 of the 2,400 allowed. Its contour gave the same figures as the run above to the digit printed.
