# The reference netlist at tt

These runs were made with ngspice's step control as it was before the converged setting of the ngspice engine notes (section Largest time step): the largest step equal to the print step and ngspice's own truncation-error defaults, under which delays and transitions lie up to about 1 ps off a converged solve. They have not been made again on the setting of `necrun.toml`. On it, the committed CI samples of sg13g2_dfrbp_1 and sg13g2_dlhq_1 moved by up to 1.36 ps (0.34 %).

Every extracted figure rests on three choices about the netlist: the device model's layout allowance (`pre_layout`), the capacitance that Magic's `extresist` writes, and Magic's metal1 sidewall rule. We measured each on the six cells at tt (mos_tt, 1.20 V, 25 °C) on 2026-12-20. The method and the choice of setting are in the method notes (sections Extraction, Layout allowance of the device model and Metal1 coupling rule). Every figure below is at data and clock slew 0.0966 ns with 23.4 fF on Q and Q_N open, from one-thread ngspice runs with `necrun contour CELL --netlist KIND --nominal --rays 2` or `--file NETLIST`, which trace the 0° ray (setup, hold at the 580.5 ps anchor) and the 90° ray (hold, setup at the anchor) of both captures to 0.1 ps at 10 % pushout, each confirmed at one point by ngspice's own `meas`. Clock-to-Q is the reference delay of the contour bench.

The runs for the setting 0 were made in a copy of the project whose `necrun.toml` sets `pre_layout = { plain = 0, full = 0, crunched = 0 }`, with its own extraction, crunch and cache. The plain netlists ran on the code of commit 5d3ef50, the full and crunched netlists on the code of commit 5c212f9 (sg13g2_dfrbp_2 on aca75b7, which differs in the bound of the capacitance check only), and the metal1 and attribution runs on the code of commit aca75b7.

## Layout allowance

The extracted netlists keep `pre_layout=1`, as the plain netlist does, for the reasons the method notes give. With the extraction repaired (next section), the setting moves these figures:

| cell | netlist | pre_layout | clock-to-Q rise, fall (ps) | setup at 0°, rise, fall (ps) | hold at 90°, rise, fall (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | plain | 1 | 280.4, 249.5 | 117.9, 115.4 | −33.2, −63.3 |
| sg13g2_dfrbp_1 | plain | 0 | 233.2, 208.3 | 96.1, 92.5 | −31.0, −56.7 |
| sg13g2_dfrbp_1 | full | 1 | 308.4, 290.8 | 176.8, 170.2 | −48.4, −52.1 |
| sg13g2_dfrbp_1 | full | 0 | 260.5, 249.9 | 154.0, 145.0 | −47.0, −40.1 |
| sg13g2_dfrbp_1 | crunched | 1 | 306.1, 288.4 | 176.0, 169.3 | −47.8, −50.8 |
| sg13g2_dfrbp_1 | crunched | 0 | 258.6, 247.9 | 153.3, 144.3 | −46.5, −39.0 |
| sg13g2_dfrbp_2 | plain | 1 | 293.7, 256.4 | 118.1, 116.8 | −32.4, −60.3 |
| sg13g2_dfrbp_2 | plain | 0 | 230.0, 203.3 | 96.9, 93.9 | −29.5, −53.7 |
| sg13g2_dfrbp_2 | full | 1 | 343.5, 313.7 | 169.6, 168.1 | −45.0, −37.7 |
| sg13g2_dfrbp_2 | full | 0 | 278.8, 260.8 | 148.7, 142.9 | −41.9, −23.0 |
| sg13g2_dfrbp_2 | crunched | 1 | 340.1, 310.4 | 169.0, 167.2 | −44.3, −36.2 |
| sg13g2_dfrbp_2 | crunched | 0 | 276.1, 258.3 | 148.1, 142.2 | −41.4, −22.1 |
| sg13g2_dfrbpq_1 | plain | 1 | 245.2, 230.5 | 119.0, 113.3 | −34.0, −67.2 |
| sg13g2_dfrbpq_1 | plain | 0 | 208.4, 195.0 | 96.7, 90.8 | −32.0, −60.0 |
| sg13g2_dfrbpq_1 | full | 1 | 270.7, 270.7 | 180.8, 167.9 | −51.7, −70.7 |
| sg13g2_dfrbpq_1 | full | 0 | 233.9, 235.5 | 156.2, 143.3 | −51.1, −58.1 |
| sg13g2_dfrbpq_1 | crunched | 1 | 268.8, 268.6 | 179.9, 166.9 | −51.2, −69.8 |
| sg13g2_dfrbpq_1 | crunched | 0 | 232.4, 233.8 | 155.2, 142.4 | −50.7, −57.3 |
| sg13g2_dlhq_1 | plain | 1 | 264.1, 231.2 | 116.5, 44.3 | −34.6, −108.0 |
| sg13g2_dlhq_1 | plain | 0 | 223.5, 194.4 | 95.3, 34.4 | −26.1, −87.5 |
| sg13g2_dlhq_1 | full | 1 | 315.7, 278.3 | 139.9, 48.1 | −36.8, −129.7 |
| sg13g2_dlhq_1 | full | 0 | 275.3, 241.5 | 118.4, 36.1 | −26.9, −108.5 |
| sg13g2_dlhq_1 | crunched | 1 | 314.0, 276.2 | 139.2, 47.1 | −35.9, −129.1 |
| sg13g2_dlhq_1 | crunched | 0 | 273.9, 239.8 | 118.0, 35.4 | −26.2, −108.1 |
| sg13g2_dllrq_1 | plain | 1 | 282.0, 244.9 | 81.1, 110.8 | −101.7, −70.2 |
| sg13g2_dllrq_1 | plain | 0 | 237.2, 205.0 | 61.9, 90.0 | −82.2, −53.4 |
| sg13g2_dllrq_1 | full | 1 | 324.7, 283.9 | 90.2, 126.9 | −116.6, −79.6 |
| sg13g2_dllrq_1 | full | 0 | 280.8, 244.7 | 70.5, 106.4 | −96.9, −61.8 |
| sg13g2_dllrq_1 | crunched | 1 | 323.6, 282.6 | 90.0, 126.6 | −116.3, −79.5 |
| sg13g2_dllrq_1 | crunched | 0 | 279.9, 243.6 | 70.4, 106.1 | −96.6, −61.8 |
| sg13g2_sdfbbp_1 | plain | 1 | 382.1, 324.0 | 125.3, 162.4 | −98.4, −102.7 |
| sg13g2_sdfbbp_1 | plain | 0 | 311.6, 264.7 | 102.1, 125.2 | −79.7, −86.6 |
| sg13g2_sdfbbp_1 | full | 1 | 457.8, 391.1 | 180.6, 230.6 | −136.1, −133.0 |
| sg13g2_sdfbbp_1 | full | 0 | 388.6, 332.2 | 153.9, 191.9 | −118.7, −121.9 |
| sg13g2_sdfbbp_1 | crunched | 1 | 455.1, 389.0 | 179.8, 229.7 | −135.8, −132.6 |
| sg13g2_sdfbbp_1 | crunched | 0 | 386.5, 330.4 | 153.1, 191.2 | −118.4, −121.4 |

The latches are timed from D against the closing edge of GATE (sg13g2_dlhq_1) and GATE_N (sg13g2_dllrq_1), and their clock-to-Q column is D-to-Q while the latch is open. The rows of sg13g2_sdfbbp_1 are D with SCE low and SCD low. D with SCD high, the second side state, gave the same figures to 0.1 ps on every netlist.

The allowance moves clock-to-Q by 35 to 71 ps, setup at 0° by 10 to 39 ps and hold at 90° by up to 21 ps. On clock-to-Q that is about as much as all the extracted wiring (full against plain at 1), and on the flops' setup about half as much. Full and crunched netlists shift alike, every figure within 0.8 ps of the other's shift.

### signoff's direct runs at both settings

signoff includes `build/crunched/CELL.spice` as it is. We characterised sg13g2_dfrbp_1 and sg13g2_dlhq_1 at both settings (`necrun char CELL --netlist crunched`) and ran signoff's arcs check on each library (`signoff run signoff/library.toml` in the project at 1, `signoff run signoff/necrun.toml --only arcs` in its copy at 0). At one point of each:

| arc, point | pre_layout | our table | signoff's ngspice |
|---|---|---|---|
| sg13g2_dfrbp_1 CLK to Q rise, slew 96.6 ps, 23.4 fF | 1 | 306.1 ps | 297.3 ps |
| sg13g2_dfrbp_1 CLK to Q rise, slew 96.6 ps, 23.4 fF | 0 | 258.6 ps | 252.4 ps |
| sg13g2_dlhq_1 GATE to Q rise, slew 18.6 ps, 108 fF | 1 | 493.7 ps | 493.8 ps |
| sg13g2_dlhq_1 GATE to Q rise, slew 18.6 ps, 108 fF | 0 | 459.3 ps | 459.2 ps |

At each setting signoff's direct run follows our table, because the setting travels in the netlist file. The 2.4 to 2.9 % on the flop's rise is signoff's straight ramp against our bench's waveform, at both settings. Every arcs item passed at both settings (108 of 108 on the six cells at 1, 37 of 37 on the two cells at 0).

## Capacitance that extresist loses

The repair of the extraction (method notes, section Extraction) restores 1.6 to 4.4 fF of substrate capacitance a cell and writes 5.2 to 15.5 fF of coupling between nets as coupling, where extresist had written it to ground on both nets. All six cells pass the check against Magic's session without resistance, the largest difference being 0.00098 fF (a_279_129 of sg13g2_dlhq_1).

On the full netlist the repair moved these figures, against the report of setup-hold contours at tt (commit edb8e7c, before the repair):

| cell | figure | before the repair | repaired |
|---|---|---|---|
| sg13g2_dfrbp_1 | clock-to-Q rise, fall | 303.4, 279.0 ps | 308.4, 290.8 ps |
| sg13g2_dfrbp_1 | setup at 0°, rise, fall | 177.6, 174.7 ps | 176.8, 170.2 ps |
| sg13g2_dfrbp_1 | hold at 90°, rise, fall | −61.0, −92.5 ps | −48.4, −52.1 ps |
| sg13g2_dlhq_1 | D-to-Q rise, fall | 304.8, 265.4 ps | 315.7, 278.3 ps |
| sg13g2_dlhq_1 | setup at 0°, rise, fall | 136.0, 49.8 ps | 139.9, 48.1 ps |
| sg13g2_dlhq_1 | hold at 90°, rise, fall | −38.3, −125.1 ps | −36.8, −129.7 ps |

Delays grow by 5 to 13 ps, because a coupling to a net that switches the other way now counts twice. The hold of the flop's falling capture moves by 40 ps. The libraries of the six cells were made again (report of flops and latches at tt), and their kit median error went from 3.55 % to 5.54 %.

## Metal1 coupling rule

The method notes give Magic's metal1 coupling against the flow's OpenRCX rules, two closed forms and a 2-D field solve of the kit's stack: 221.0, 92.7 and 30.2 aF/µm at 0.18, 0.36 and 1 µm spacing from Magic, 107.6, 42.5 and 10.8 aF/µm from the Sakurai-Tamaru estimate, no metal1 coupling at all in the OpenRCX rules, which put the lateral capacitance into the ground column (133.3, 84.4 and 52.0 aF/µm), and 128.6, 73.3 and 29.7 aF/µm from the field solve. The field solve agrees with Magic at 1 µm (ratio 0.983) and gives 0.582 of Magic's coupling at 0.18 µm. `necrun extract CELL --metal1-sidewall-scale F` extracted the two CI cells with the rule halved (F = 0.5) and scaled to the field solve's ratio at 0.18 µm (F = 0.582), and their full netlists gave:

| cell | metal1 sidewall rule | clock-to-Q rise, fall (ps) | setup at 0°, rise, fall (ps) | hold at 90°, rise, fall (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | as shipped | 308.4, 290.8 | 176.8, 170.2 | −48.4, −52.1 |
| sg13g2_dfrbp_1 | halved | 303.1, 279.7 | 148.0, 144.1 | −41.2, −66.3 |
| sg13g2_dfrbp_1 | times 0.582 | 304.0, 281.5 | 152.4, 148.4 | −42.3, −65.7 |
| sg13g2_dlhq_1 | as shipped | 315.7, 278.3 | 139.9, 48.1 | −36.8, −129.7 |
| sg13g2_dlhq_1 | halved | 296.8, 261.4 | 130.8, 47.0 | −36.5, −121.0 |
| sg13g2_dlhq_1 | times 0.582 | 299.9, 264.2 | 132.3, 47.2 | −35.8, −118.4 |

Halving the rule takes 28.8 and 26.1 ps off the flop's setup, 49 % and 48 % of the way from the full netlist to the plain one (58.9 and 54.8 ps), and 9.1 ps off the latch's rising setup. The rule scaled to the field solve takes 24.4 and 21.8 ps off the flop's setup and 7.6 ps off the latch's rising setup. One factor matches the field solve at 0.18 µm only, and at 1 µm the scaled rule gives 17.6 aF/µm against the solve's 29.7, so these rows bound the effect of the rule rather than replace the kit's tech, which stays the reference of every product netlist. Every constraint figure against the kit is reported with this sensitivity beside it.

The rows at 0.582 were made on the code of commit 5beeeef with `necrun extract CELL --metal1-sidewall-scale 0.582 --out build/metal1-0.582` and `necrun contour CELL --file build/metal1-0.582/CELL.spice --nominal --rays 2`, with the same solver settings as the other rows (largest step equal to the print step), 31 transients a cell.

## Attribution of setup

`necrun attribute CELL` wrote the full extraction again with every capacitor removed (all resistance), with every resistor shorted so that each net is one node (all capacitance), and with the resistors and the capacitors of one signal net alone, a coupling staying with both of its nets. Setup at 0° on each (`necrun contour CELL --file build/attribution/CELL/VARIANT.spice --nominal --rays 2`):

| netlist of sg13g2_dfrbp_1 | capacitance kept | setup rise, fall (ps) | shift from all resistance (ps) |
|---|---|---|---|
| plain, for reference | | 117.9, 115.4 | |
| all resistance, no capacitor | none | 111.8, 109.0 | |
| all capacitance, no resistor | 16.6 fF | 176.0, 169.3 | +64.2, +60.3 |
| full extraction | 16.6 fF | 176.8, 170.2 | +65.0, +61.2 |
| net a_324_432 (net4) | 4.415 fF | 149.6, 149.8 | +37.8, +40.8 |
| net a_38_114 (Db) | 2.929 fF | 145.2, 145.2 | +33.4, +36.2 |
| net a_298_337 (net6) | 1.578 fF | 132.1, 133.0 | +20.3, +24.0 |
| net D | 0.558 fF | 117.8, 114.7 | +6.0, +5.7 |
| net RESET_B | 3.059 fF | 117.7, 114.7 | +5.9, +5.7 |
| net a_612_127 | 0.946 fF | 116.9, 117.7 | +5.1, +8.7 |
| net a_843_236 | 2.190 fF | 115.1, 104.1 | +3.3, −4.9 |
| net a_741_93 | 1.903 fF | 107.1, 98.5 | −4.7, −10.5 |
| each of the 12 other nets | 0.005 to 1.809 fF | | within ±1.9 |

| netlist of sg13g2_dlhq_1 | capacitance kept | setup rise, fall (ps) | shift from all resistance (ps) |
|---|---|---|---|
| plain, for reference | | 116.5, 44.3 | |
| all resistance, no capacitor | none | 114.9, 43.5 | |
| all capacitance, no resistor | 9.4 fF | 139.2, 47.1 | +24.3, +3.6 |
| full extraction | 9.4 fF | 139.9, 48.1 | +25.0, +4.6 |
| net a_145_468 | 1.100 fF | 127.9, 55.4 | +13.0, +11.9 |
| net a_626_193 | 1.619 fF | 125.0, 50.0 | +10.1, +6.5 |
| net a_279_129 | 1.282 fF | 124.0, 49.3 | +9.1, +5.8 |
| net a_423_370 | 2.692 fF | 122.5, 49.9 | +7.6, +6.4 |
| net a_257_436 | 0.659 fF | 120.8, 45.9 | +5.9, +2.4 |
| net a_600_157 | 2.465 fF | 109.9, 25.4 | −5.0, −18.1 |
| net a_713_93 | 1.724 fF | 113.8, 30.3 | −1.1, −13.2 |
| each of the 5 other nets | 0.009 to 0.727 fF | | within ±2.3 |

The resistance alone moves setup by at most 6.4 ps from the plain netlist, and the capacitance moves it by 60 to 65 ps on the flop and by 4 to 25 ps on the latch. Three nets of the flop's master carry most of it, the three that the plan's first measurement on the plain netlist named (Db, net6 and net4 of the kit's netlist). Single nets do not add up to the whole (+104.7 and +105.5 ps on the flop), because a coupling counts in both of its nets' rows, and some nets pull setup down by speeding the master's feedback. The metal1 sidewall rule carries about half of the flop's shift (previous section).

## Not run

- The constraint tables and contours of the other four cells, and the kit comparison of constraints on the repaired extraction, are reported with the setup-hold contours at tt.
- The corners ss and ff.
- The attribution and the halved rule on sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dllrq_1 and sg13g2_sdfbbp_1.
