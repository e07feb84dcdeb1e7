# Method

## Crunching

`necrun crunch` reduces the parasitics of one extracted subcircuit in two phases, following "Aggressive Crunching of Extracted RC Netlists" (Rao, Soreff, Ledalla, Yang). TICER first eliminates quick inner nodes (slides 5 and 6), then TICER+ shorts resistors of a spanning tree under an Elmore error budget of t/10 (slides 7 to 11). Devices, ports and the subcircuit line are kept as they are. Both phases check their own result, and a miss fails the command.

### RC graph

A net is a connected component of the resistor graph. Supply nets (VDD, VSS) carry resistors in Magic's output and are crunched like any other net.

| class | rule | TICER | TICER+ |
|---|---|---|---|
| port | subcircuit pin | kept | may absorb other nodes, keeps its name |
| terminal | touches a device pin | kept | may be merged |
| inner | only R and C | eliminated when quick | may be merged |

- A capacitor whose far end is ground, a supply or another net counts as grounded for delay. One with both ends in the same net is dropped with a note.
- A 0 V source or a 0 Ω resistor in the input joins its two names into one node. This is how a crunched netlist reads back in.
- A resistor to node 0, a source of any other voltage, or a resistance that is not positive fails the command.

Each net with resistors needs a root. We take the first rule that applies:

| rule | source of the role |
|---|---|
| the node given with `--root` | command line |
| the net's input or supply port | `cells/CELL.toml` |
| the terminal with the greatest connected drain and source width (`w` of `sg13_lv_nmos` and `sg13_lv_pmos`), ties by name | device lines |

A net that matches none of them fails with a message that asks for `--root`. The description is read from `--cell`, or from `cells/SUBCKT.toml` when it exists, and its name must match the subcircuit.

### TICER

An inner node N with conductances g_i to its neighbours, G = Σ g_i and total capacitance C_N is eliminated when τ_N = C_N / G < t. The root is never eliminated. Elimination adds g_i g_j / G between each pair of neighbours, in parallel with any resistor already there, and shares every capacitor C_Nk out as C_ik += C_Nk g_i / G, whatever k is. This is the Schur complement of the conductance matrix with the same step applied to the right-hand side, so the first moment at every remaining node is exact.

- The first pass takes inner nodes of degree 1 or 2, quickest first, until none is left.
- The second pass takes nodes of any degree whose fill-in is at most a (`--fill`), quickest first. Fill-in is the number of neighbour pairs not yet joined, less the degree.
- Candidates are re-ranked after every elimination. Time constants within 1e-12 relative count as equal, and a tie goes to the node name (case-blind first).

### TICER+

Each net is reduced on its own.

- Kruskal's algorithm builds a minimum resistive spanning tree, ascending resistance, with ties going to the names of both ends. Resistors left out are links. They stay in the netlist.
- A net rooted at a terminal has every drain and source terminal as a driver, because an output or a transmission gate is driven from either side. The root is the widest of them. A net rooted at an input or supply port, or with `--root`, has its root as the only driver.
- C_B is the capacitance below B in the tree. At an output port it includes `--port-load` (0.3 pF by default), because shorting drain-to-port wire must be charged for the load that the Liberty tables drive.
- Shorting R between parent A and child B costs Δ = R C_B, and the merged node carries e_AB = max(e_A, e_B + Δ). Every node starts with e = 0.
- Each child J of B has its resistor raised by R C_B / C_J, which keeps the Elmore delay of everything below B as seen from the root. A child whose subtree has no capacitance, or holds another driver, keeps its resistor, and every node of that subtree books Δ instead. Seen from a second driver the raise would sit in front of it. On the output bar of `crunch_output_bar.spice` it would add 603 Ω before the NMOS drain and move Q's first moment from 0.36 ps to 182 ps.
- The tree booking misses the current in links and everything seen from a driver other than the root. After the tree update the first moment of the whole net (tree, links and port loads) is therefore solved from every driver, and a node that moved against the net before TICER+ by more than its booked error books that change as well. A short costs the larger of its tree key and these changes.
- Each step takes the smallest cost, then the smaller R, then the child's name and the parent's name. Costs within 1e-12 relative count as equal. A short never costs less than its tree key, so candidates are tried in tree-key order until no untried one can be cheaper.
- A short is taken when its cost is at most (t/10)(1 + 1e-9), so a short that lands on the bound in exact arithmetic is taken whatever the rounding. The first short refused is reported as the error one more short would have given.

The merged node takes the port's name, the one nearest the root when there are several, or else the name of the node nearest the root. A port absorbed into another port's node is tied to it by a 0 V source and counts as one node with it. Links between merged nodes are dropped, parallel links are combined, and coupling capacitors of merged nodes add up.

On the random mesh of `ticer_plus_links.spice` (25 resistors, 3 links after TICER) the tree booking of the last short is 93.589 fs, while the first moment at P0 on the whole net falls from 93.868 fs to 0. The net is now booked at 93.868 fs.

### Self-checks

- After TICER, the first moment G⁻¹ C 1 (root held by a source, Cholesky in nalgebra) at every port, terminal and root, and the capacitance of every net to ground and to each other net, must match the input to 1e-9 relative. On Magic extractions of the six cells of `cells/`, at t of 1 fs, 1 ps, 8 ps, 100 ps and 1 ns and a of -1, 0, 2 and 10, the largest deviation was 2.7e-12 (sg13g2_sdfbbp_1).
- After every TICER+ short, the tree Elmore delay (port load included) is recomputed for the net. Every original node may move by no more than the tree error of the node it was merged into, plus 1e-9 relative. A node that has not been merged carries no error, so below an updated B the delay must stay within 1e-9. The net capacitance must match to 1e-9 relative as well.
- After TICER+, the crunched netlist is read back as written and the first moment of every net is solved from each of its drivers, links and port loads included. At every node that TICER left, it may move against the net before TICER+ by no more than the error booked for the node, plus 1e-9 relative.

The tables print errors rounded up to the next 0.001 fs. Rounded to the nearest step, the printed figure of `rnd117.spice` would read 84.903 fs where P1 moves by 84.9032 fs. A value within 1e-9 relative of a step prints as that step.

The tree check runs after every short because a later short can raise a node's error enough to hide an earlier miss. In `ticer_plus_nonleaf.spice` a short of S to B that books no error is covered once X merges into S with 10.21 fs. The tree check reads the tree error alone, so a wrong tree update is caught even where the whole-net booking would have covered it.

### Hand cases

The cases are in `tests/cases/` and run by `tests/crunch_cases.rs` and `tests/crunch_cli.rs`.

| case | settings | expected |
|---|---|---|
| `ticer_plus_example1.spice` (slide 12, sinks A to I as ports) | `--root S`, t = 1 ps, a = 0 | 14 nodes and 13 resistors before TICER+, then 2 nodes, 1 resistor, 94 fF, worst error 41 fs, 135 fs for one more short |
| same | t = 1.35 ps and 1.349 ps | 1 node and 2 nodes |
| `ticer_plus_nonleaf.spice` | `--root S`, t = 1 ps | first short S to B with 0.21 fs, R_X = 1.021 Ω, X keeps 10.21 fs |
| `ticer_star.spice` (degree 3, coupling to Z) | t = 1 ps | 3.5, 7 and 14 Ω, capacitors shared by 1 : 0.5 : 0.25 over 1.75 |
| `ticer_tau.spice` (τ = 0.5 ps) | t = 0.5001 and 0.4999 ps | eliminated, kept |
| `ticer_fill.spice` (fill-in 2) | a = 2 and 1 | eliminated, kept |
| `ticer_tie_a.spice`, `ticer_tie_b.spice` | t = 0.75 fs | n1 goes first, n2 survives on the other side |
| `ticer_plus_tie_a.spice`, `ticer_plus_tie_b.spice` | t = 100 fs | A is shorted first in both, into B or into S |
| `crunch_port_load.spice` (40 Ω, 0.5 fF at Q) | t = 8 ps | refused at 12.02 ps with 0.3 pF, taken at 20 fs with none |
| `crunch_two_drivers.spice` (PMOS drain, 1 Ω, Q, 20 Ω, NMOS drain) | t = 8 ps, 0.3 pF | the 20 Ω stays, since seen from the NMOS drain it costs about 6.0 ps |
| `crunch_output_bar.spice` (tP, 1 Ω, Q, 1.2 Ω, tN) | t = 8 ps, 0.3 pF | the 1 Ω goes first at 301.5 fs, the 1.2 Ω is not raised, one node at 362.3 fs |
| `ticer_plus_links.spice` (random mesh) | `--root S`, t = 8 ps | one node, booked at 93.868 fs where the tree alone gives 93.589 fs |
| `ticer_plus_loop_names.spice` (10, 2 and 3 Ω loop) | none | the 10 Ω between the two names that sort first is the link |
| `rnd117.spice` (random mesh, loop through n0, n6, n10 and P2, couplings to AGG) | `--root S`, t = 8 ps, no port load | P1 into P2 last, P1 moves by 84.9032 fs, booked 84.9032 fs, printed 84.904 fs |

The first moments of the mesh cases are also solved apart from the crunch, by Gaussian elimination on the text of the input and of the crunched netlist. The same test crunches 40 random loop meshes of the kind of `rnd117.spice` (fixed seed) at t = 1, 4 and 8 ps, and 108 of the 120 runs keep a link through TICER. At every sink the move stays within the booked and the printed error. AGG has no resistor, so it is a net of one node, and its couplings count as grounded on the net of S, in the crunch and in that solve alike.

Elmore on the crunched Example 1 gives 94 fs at every sink against 135 fs on the full net. The 41 fs difference is the worst error of the table, and ports B to I hang on their 0 V ties.

Example 2 (slides 18 to 29) is drawn only as a picture, so we could not rebuild its net. The slides give 23 nodes and 30 resistors after TICER and 5 nodes, 5 resistors and 1 link after TICER+ at t = 8 ps and a = 0. These figures remain a comparison only.

### sg13g2_dfrbp_1 at t = 8 ps, a = 0

The roles come from `cells/sg13g2_dfrbp_1.toml`. We crunched the output of `necrun extract` with the capacitance repaired (`necrun library` on the code of commit 5c212f9) and `tests/cases/crunch_dfrbp_1_magic.spice`, an earlier Magic run that the tests use, which gives every net its resistors but carries extresist's capacitance, every coupling between nets grounded on both of them.

| step | nodes | resistors | links | worst error (fs) |
|---|---|---|---|---|
| `necrun extract`, input | 130 | 128 | 20 | 0 |
| TICER pass 1 | 130 | 128 | 20 | 0 |
| TICER pass 2 | 93 | 113 | 42 | 0 |
| TICER+ | 26 | 5 | 1 | 120.770 |
| `crunch_dfrbp_1_magic.spice`, input | 130 | 128 | 20 | 0 |
| TICER pass 1 | 130 | 128 | 20 | 0 |
| TICER pass 2 | 94 | 110 | 38 | 0 |
| TICER+ | 26 | 5 | 1 | 65.456 |

In the repaired netlist one more short would have cost 1730.755 fs, and in the test case 1732.047 fs, the 5.7597 Ω from the Q drain to port Q with the 0.3 pF port load. The 22 nets end as one node each except Q and Q_N, which keep both drain resistors (Q_N also keeps a link), because seen from the NMOS drain its 9.03 Ω (Q) carries the port load as well. The total capacitance is unchanged by the crunch, 16.595 fF in the repaired netlist and 26.216 fF in the test case, which counts each coupling on both of its nets.

### Faults

Each patch in `tests/faults/` applies with `patch -p1` at the project root. With any of them, `cargo test --release --locked --test crunch_cases` fails on a self-check.

| patch | bug | a failing test and its message |
|---|---|---|
| `ticer_conductance_sum.patch` | g_i + g_j in place of g_i g_j / G | `ticer_degree3_with_coupling_by_hand`: first moment at P2 moved from 5.000000 fs to 0.879819 fs |
| `ticer_plus_update_sign.patch` | child resistors lowered by R C_B / C_J | `nonleaf_short_updates_the_children`: Elmore delay at X moved by 0.4200 fs (from 10.2100 fs to 9.7900 fs) |
| `ticer_plus_no_accumulation.patch` | no error booked for a non-leaf short | `nonleaf_short_updates_the_children`: Elmore delay at B moved by 0.2100 fs, more than its accumulated error of 0.0000 fs |

## Extraction

`necrun extract` runs Magic twice on the kit's GDS. The first session extracts with wire resistance and writes the netlist with `extresist`. The second session, in `build/run/extract/CELL/capacitance/`, runs `extract all` without resistance and `ext2spice` with cthresh 0 and extresist off. It is the reference for capacitance. `ext2spice lvs` raises cthresh to infinite and the settings persist within a session, so the second session sets both values after it and prints them into its log. A log without that line, or with other values, fails the command, as does a failure line.

### What extresist loses

We compared the `.ext`, the `.res.ext` and the netlist of the first session on the six cells of `cells/`.

- Each `rnode` of the `.res.ext` carries a share of its net's coupling capacitance, and the shares of a net add up to the sum of its couplings in the `.ext`. The substrate capacitance of the `.ext` is in none of them.
- A net that extresist splits (`killnode`) is written with its shares as capacitors to VSS, the substrate net, so its substrate capacitance is lost. On sg13g2_dfrbp_1 that is 1.52173 fF on a_324_432 and 3.548 fF over 11 nets.
- A net that keeps its own node name (every port) has its substrate capacitance at that node, added to the node's share. Couplings between two such nets are also written as coupling capacitors, so they are counted twice.
- A port node can carry negative shares. VDD of sg13g2_sdfbbp_1 is written with -0.08955 fF to VSS, and CLK of the same cell and VDD of sg13g2_dllrq_1 also have negative `rnode` lines.

### Repair

The netlist is repaired from the `.ext` and `.res.ext` of the same run before it is checked. The written capacitance must first be what the two files explain. On every net the sum of its capacitors must equal its node shares, plus its substrate capacitance where it keeps its own node name, plus the couplings written as such. A capacitor printed as 0 may hide up to 1 aF and any other up to 0.005 aF. Otherwise the command fails, and so does a net or coupling of one file that the netlist lacks.

Every capacitor is then written afresh:

- The substrate capacitance of a net is one capacitor to VSS. It stays at the node of the net's own name where ext2spice put it. Where extresist lost it, it goes to the driver-side node, which is the node on a transistor drain or source with the greatest summed w, ties by name. This is the root rule of the crunch for a net without an input or supply port. A lost net without a drain or source node fails.
- Each coupling of the `.ext` is written between its two nets. On each net the couplings are spread over the nodes in proportion to their shares by the north-west corner rule (neighbours and nodes in name order), and the pieces of the two nets are paired by the same rule. Every node therefore keeps exactly the capacitance that extresist gave it, now as coupling, and a pair needs at most one capacitor more than it has pieces. Which neighbour sits at which node the files do not say.
- A node whose shares add up to a negative value gets no coupling, and the net's couplings are spread over its other nodes.
- Values are written as ext2spice prints them, in fF to five decimals and 0 below 1 aF. A capacitor of 0 is left out.

### Check

The repaired file is read back and compared with the reference. Grounded capacitance (to node 0 or to the substrate net) is compared net by net and coupling pair by pair, where a net of the written netlist is a connected component of its resistors named by its nodes (NET, NET.tK, NET.nK). A net or pair fails when the two differ by more than 1 % of the larger value or 0.05 fF, whichever is larger, and when it has capacitance on one side only. A capacitor of 0 F counts as absent. The command prints the totals of both sides, the counts and the largest difference.

The bound reads "1 % or 0.05 fF" as the project reads every bound of that form (5 % or 2 ps on delays), so 0.05 fF is the floor for small nets. Read as the smaller of the two, the 0.05 fF term would bind only on nets above 5 fF, and no signal net of the six cells holds that much (RESET_B of sg13g2_dfrbp_1 is the largest at 4.2 fF). A first version took the smaller, and sg13g2_dfrbp_2 failed it on 0.5 aF (below).

Magic prints capacitance to 0.00001 fF and prints a value below 1 aF as 0. The `.ext` holds 6 to 41 couplings per cell below 1 aF (sg13g2_sdfbbp_1 has 41, together 17 aF). The repair writes every value as ext2spice prints it, so the written netlist and the reference agree to the printed digit, and those couplings are left out of both.

The two sessions do not extract the same substrate capacitance. With `extract do resistance`, a few nets have 0.5 aF more (1.0 aF on a_279_129 of sg13g2_dlhq_1). On a_613_127 of sg13g2_dfrbp_2 this is 38.09 aF against 37.59 aF, 1.3 % and 0.0005 fF, within the bound.

| cell | nets | grounded before | coupling before | largest difference before | grounded after | coupling after | reference | check |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 22 | 24.508 fF | 1.708 fF | 3.708 fF (VDD) | 5.140 fF | 11.455 fF | 5.139 + 11.455 fF | pass, 0.00051 fF |
| sg13g2_dfrbp_2 | 22 | 26.428 fF | 2.140 fF | 4.398 fF (VDD) | 5.384 fF | 12.339 fF | 5.382 + 12.339 fF | pass, 0.00050 fF |
| sg13g2_dfrbpq_1 | 21 | 23.750 fF | 1.563 fF | 3.591 fF (VDD) | 4.834 fF | 11.135 fF | 4.833 + 11.135 fF | pass, 0.00051 fF |
| sg13g2_dlhq_1 | 14 | 14.217 fF | 0.406 fF | 2.129 fF (a_600_157) | 2.606 fF | 6.752 fF | 2.604 + 6.752 fF | pass, 0.00098 fF |
| sg13g2_dllrq_1 | 16 | 11.260 fF | 0.457 fF | 1.838 fF (VDD) | 2.334 fF | 5.247 fF | 2.334 + 5.247 fF | pass, 0.00001 fF |
| sg13g2_sdfbbp_1 | 34 | 32.871 fF | 1.948 fF | 5.119 fF (VDD) | 6.243 fF | 15.487 fF | 6.243 + 15.487 fF | pass, 0.00001 fF |

The crunch needs no change, since its RC graph keeps a capacitor between two signal nets. The five repaired netlists crunch at 8 ps with fill-in 0.

## Layout allowance of the device model

The kit's sg13_lv_nmos and sg13_lv_pmos take the instance parameter `pre_layout`, which is 1 unless the netlist sets it. At 1 the PSP card lengthens the charge length offset `dlq` and the overlap length `lov`. This is a layout allowance that stands for parasitics near the gate which a schematic does not show. An extracted netlist that carries Magic's capacitance may count part of them twice. We measure what the allowance adds to every device of a cell and set it beside what Magic extracts between each gate net and its source and drain nets. The figures below were made at tt with

```
necrun extract CELL
necrun allowance CELL --workers 2
```

for each of the six cells. The command writes `devices.csv`, `curves.csv`, `magic.csv`, `cell.csv` and `summary.txt` into `build/allowance/CELL/CORNER/`.

| model | toxo | dlq added at 1 | lov added at 1, each side |
|---|---|---|---|
| sg13_lv_nmos | 2.2404 nm | 20 nm | 9 nm |
| sg13_lv_pmos | 1.9704 nm | 30 nm | 8.85 nm |

### Gate charge

- Every distinct geometry (model, w, l, ng, m) of the cell in the kit's SPICE netlist gets one deck, filled from `templates/spice/gate_charge.spice`. It holds four instances of the device: pre_layout 1 and 0, each at two biases.
- At the bias "own", source, drain and bulk sit at the device's own rail (0 V for nmos, VDD for pmos). At the bias "other", the drain sits at the other rail.
- Each gate has a source of its own, ramped from 0 to VDD in 1 ns after 0.5 ns, with a print step of 2 ps. The charge into the gate is integrated from the start of the ramp to 0.5 ns after its end. The switched gate capacitance is that charge over VDD, and the allowance is the capacitance at 1 less the one at 0.
- The cards of rfmode 0 are quasi-static. A 20 ns ramp moved the charge of a 1 um nmos by 2e-5 of its value.
- Area and perimeter of source and drain are left to the model, because the junctions carry no gate current.
- The filled decks are kept in `build/run/allowance-CELL-CORNER/decks/` beside the kit's `.spiceinit`, and `ngspice -b` reruns each there. Its meas lines print the charges with the sign of the source current.
- `curves.csv` holds the charge against gate voltage at 13 points of every geometry, bias and setting.

The test checks the allowance of a 0.42 um nmos and pmos at the bias "own" against a hand figure, the oxide capacitance (`epsroxo` 3.9 over `toxo`) times w times dlq plus twice lov. That figure assumes full oxide capacitance over the whole swing, so it bounds the allowance from above. The model gives 0.72 (nmos) and 0.59 (pmos) of it, and the test takes 0.5 to 1.

### Magic near each gate

`necrun allowance` reads the `.ext` of the extraction (`build/run/extract/CELL/CELL.ext`, or `--ext`). It reads the `scale`, `node`, `substrate`, `cap` and `device msubckt` lines and fails on any other kind of line, on a garbled line, and on a gate, terminal or cap line that names a net without a node line.

- For every device, the coupling between its gate net and its source and drain nets is summed from the cap lines, each net once. These lines cover the whole cell, so the sum bounds from above what lies near the gate.
- The substrate capacitance of the gate net is read from its node line.
- The cell sum counts every pair of nets once, because an inverter's nmos and pmos share the gate-to-output coupling. The substrate sum counts every gate net once.
- VSS is the substrate node of these cells. Magic books a coupling to VSS in the substrate capacitance of the other net, so no cap line names VSS. The gate-to-source coupling of an nmos whose source is VSS therefore lies in the substrate column.

The extract section of the kit's Magic tech file (style ngspice, nominal variant) has these rules for the parasitics that the allowance stands for. Area values are in aF/um² and edge values in aF/um.

| parasitic | rules |
|---|---|
| poly edge to diffusion | none. The poly rules are `defaultsidewall allpoly active 11.722 -0.023` (poly to poly), `defaultperimeter allpoly active 44.537`, and `defaultoverlap` and `defaultsideoverlap allpoly active pwell well` and `nwell well` (87.433 and 44.537). None of them pairs allpoly with a diffusion type. |
| contact to gate | none between a diffusion contact and the gate. alldiffcont appears only in `contact alldiffcont 17000`, a resistance. The metal1 of a contact belongs to allm1, so its edges reach the gate through the metal1 rules below. |
| metal1 over gate | `defaultoverlap allm1 metal1 allpoly active 78.653`, `defaultsideoverlap allm1 metal1 allpoly active 49.378` and `defaultsideoverlap allpoly active allm1 metal1 23.229`. allpoly holds the fet types (allfets), so these apply over a gate. |

### Results at tt

Capacitances are in fF, and the ratio is the allowance over Magic's gate-to-source/drain sum. sg13g2_dfrbp_2 has 34 kit devices and 38 Magic devices because Magic gives each finger of its output devices as a device.

| cell | kit devices | allowance, own | allowance, other | Magic gate-to-source/drain | ratio, own | ratio, other | gate nets to substrate |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 34 | 9.850 | 8.361 | 6.379 | 1.544 | 1.311 | 3.936 |
| sg13g2_dfrbp_2 | 34 | 11.499 | 9.761 | 6.887 | 1.670 | 1.417 | 4.051 |
| sg13g2_dfrbpq_1 | 32 | 8.974 | 7.618 | 6.420 | 1.398 | 1.186 | 3.749 |
| sg13g2_dlhq_1 | 18 | 6.265 | 5.320 | 3.919 | 1.599 | 1.357 | 1.852 |
| sg13g2_dllrq_1 | 20 | 6.936 | 5.888 | 4.062 | 1.708 | 1.450 | 1.806 |
| sg13g2_sdfbbp_1 | 48 | 14.891 | 12.634 | 9.471 | 1.572 | 1.334 | 4.015 |

Per um of gate width the allowance is 0.415 to 0.416 fF (own) and 0.354 fF (other) for sg13_lv_nmos, and 0.504 to 0.506 fF (own) and 0.427 to 0.429 fF (other) for sg13_lv_pmos, in every cell.

Note that the netlist which ext2spice writes with `extresist` on gives the couplings of inner nets as capacitance to VSS at their resistor nodes. In sg13g2_dfrbp_1 only seven C lines join two nets other than VSS, all of them port nets, and the 476 aF between a_843_236 and a_741_93 of the `.ext` has no C line between the two nets. The repair of the section Extraction writes these couplings back as coupling capacitors, and the figures above, read from the `.ext`, do not depend on it.

### Choice

Plain, full and crunched netlists all carry `pre_layout=1` (`[netlist] pre_layout` in `necrun.toml`). The allowance stands for the gate's fringe to its own source and drain diffusion and contacts, and the kit's Magic tech has no rule for either of them. Its only rule near a gate is metal1 over and beside gate poly. The upper bound above, which counts every coupling between a gate net and its source and drain nets anywhere in the cell, is 0.59 to 0.84 times the allowance, so at most that share could be counted twice. The bound does not separate the part that lies within the reach of `dlq` and `lov` of a gate from the cell's routing. Setting 0 instead would take 5.3 to 14.9 fF of gate capacitance out of every cell that nothing in the extraction puts back. The choice rests on these figures and not on which setting lies closer to the kit's tables. The figures of both settings at the nominal point are in the report on the reference netlist at tt. Full and crunched netlists always share one setting, so the crunch proof does not depend on it, and a change of the setting reruns every library, sample and report.

## Metal1 coupling rule

The kit's Magic tech gives metal1 the sidewall rule `defaultsidewall allm1 metal1 28.735 -0.057`, so two metal1 lines at spacing s couple by 28.735 / (s − 0.057) aF per um. That rule carries a large part of the setup shift of the extracted sg13g2_dfrbp_1. `necrun coupling` puts it beside an OpenRCX table, two closed forms and a 2-D field solve of the kit's stack, and `necrun extract --metal1-sidewall-scale` extracts a cell with the rule scaled. Every product netlist is extracted with the kit's tech as shipped.

### Table

`build/target/release/necrun coupling`, run from the project root with `PDK=ihp-sg13g2` and `FLOW_HOME` set, printed this table and wrote it to `build/coupling/coupling.csv`. Figures are in aF per um of line length, and the ratios have no unit. The poly rows hold two GatPoly lines, every other row two metal1 lines. The field solve's ground capacitance is that of each line.

| source | s = 0.18 um | s = 0.36 um | s = 1.00 um |
|---|---|---|---|
| Magic extraction, kit tech | 221.0 | 92.7 | 30.2 |
| Magic rule 28.735 / (s − 0.057) | 233.6 | 94.8 | 30.5 |
| OpenRCX, Metal 1 OVER 0, width 0.16, coupling | 0.0 | 0.0 | 0.0 |
| OpenRCX, Metal 1 OVER 0, width 0.16, ground | 133.3 | 84.4 | 52.0 |
| parallel plate | 84.7 | 42.4 | 15.2 |
| Sakurai-Tamaru | 107.6 | 42.5 | 10.8 |
| field solve, coupling | 128.6 | 73.3 | 29.7 |
| field solve, ground | 51.4 | 55.0 | 64.9 |
| field solve / Magic extraction | 0.582 | 0.791 | 0.983 |
| Magic poly rule 11.722 / (s − 0.023) | 74.7 | 34.8 | 12.0 |
| poly field solve, width 0.13, coupling | 68.2 | 37.1 | 11.4 |
| poly field solve, width 0.13, ground | 65.6 | 72.9 | 86.6 |
| poly field solve / poly rule | 0.914 | 1.067 | 0.949 |

Magic gives 2.0 to 2.8 times the Sakurai-Tamaru estimate and 2.0 to 2.6 times the parallel plate. The OpenRCX rules of the flow hold no metal1 coupling at all, so they cannot confirm or refute the value.

The field solve agrees with Magic at 1 um but gives 0.79 of its coupling at 0.36 um and 0.58 at 0.18 um. The offset of −0.057 um (−0.050 as Magic extracts it) makes the rule rise too steeply toward the minimum spacing. On the same stack and grid, the field solve lies within 9 % of the kit's poly sidewall rule at all three spacings, a rule whose offset is much smaller. Note that the factor 0.582 brings Magic's metal1 coupling to the field solve at 0.18 um only. Because the rule is scaled as a whole, the scaled rule gives 17.6 aF/um at 1 um, against 29.7 from the field solve.

### Sources

**Magic.** The script draws two metal1 lines 0.16 um wide (the minimum width, rule M1.a) and 20 um long over bare substrate, one cell for each spacing, and labels them A and B. It runs `extract all` and `ext2spice` with `cthresh 0`, which it sets and prints into Magic's log. The coupling capacitor between A and B is divided by the length. Magic runs in `build/run/coupling`, and the command fails on a failure line in the log (the words of `necrun extract`), a missing threshold line, lines drawn other than asked, a style other than ngspice(), or a missing netlist or capacitor.

Magic's figures match 28.735 / (s − 0.050) within 0.1 %, not 28.735 / (s − 0.057). The other two capacitance variants hold `31.919 -0.056` (hrhc, lrhc) and `25.605 -0.058` (hrlc, lrlc). Extracted the same way in the styles ngspice(hrhc) and ngspice(hrlc), they gave 245.5 and 197.0 aF/um at 0.18 um, which fit an offset of −0.05 too. Magic 8.3 thus acts as if the offset were kept in whole lambda (0.01 um) and cut toward zero. At 0.18 um this gives 5 % less coupling than the rule as written. The table uses the nominal variant, which is the one Magic extracts with by default.

**OpenRCX.** The command reads the OpenRCX rules of the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME/platforms/ihp-sg13g2/`, or the file given with `--rules`. The pattern is `Metal 1 OVER 0`, a metal1 line over substrate with no layer above, and its only width is 0.16 um. A DIST row gives the spacing, the coupling, the capacitance to ground (both in fF per nm) and the resistance. Figures between rows are interpolated linearly, as OpenRCX does. A file that is missing, a DIST table whose row count or numbers are off, or a line that is no keyword of the format fails the command.

Every metal1 row of these rules (136 rows over all metal1 patterns) has a coupling of 0, and Metal2 to Metal5 carry coupling only in their first row. The lateral capacitance of metal1 appears in the ground column, falling from 133 aF/um at 0.18 um to 43 aF/um at 1.8 um. A flow that extracts with these rules therefore grounds the whole metal1 neighbour capacitance. The test `flow_rules_carry_no_metal1_coupling` holds this finding.

**Closed forms.** Both take metal1 as a line of width w and thickness t at height h over a ground plane, in one dielectric of relative permittivity εr. The values come from the kit:

| quantity | value | source in the kit |
|---|---|---|
| w | 0.16 um | ITF stack for typical parasitics, conductor Metal1 (WMIN), and layout rule M1.a |
| t | 0.42 um | ITF stack, conductor Metal1 (THICKNESS), and the KLayout BEOL 2.5D view, z entry of Metal1 |
| h | 1.04 um | KLayout BEOL 2.5D view, z entry of Metal1 (zstart) |
| εr | 4.1 | ITF stack, dielectrics dummyOx and ox1 (ER) |

Note that the ITF stack puts nitride (0.04 um, εr 6.5), field oxide (0.4 um, εr 3.95) and a trench layer below dummyOx, which a single dielectric cannot hold. We took the height of the 2.5D view. Magic's metal1 area rule to substrate, 35.015 aF/um², corresponds to 1.04 um at εr 4.1 as well.

The parallel plate counts the facing sidewalls alone:

C = ε0 εr t / s

The Sakurai-Tamaru formula for the coupling between two lines over a ground plane (T. Sakurai and K. Tamaru, "Simple Formulas for Two- and Three-Dimensional Capacitances", IEEE Transactions on Electron Devices, vol. 30, no. 2, 1983) adds the fringe:

C = ε0 εr [0.03 (w/h) + 0.83 (t/h) − 0.07 (t/h)^0.222] (s/h)^−1.34

The fit range usually quoted for it, which we did not read in the paper itself, is 0.3 < w/h < 10, 0.3 < t/h < 10 and 0.5 < s/h < 10. Here w/h is 0.15 and s/h is 0.17, 0.35 and 0.96, so only the point at 1 um lies inside the fit for s/h, and none for w/h.

**Field solve.** The field solve takes its layers from the kit's ITF stack for typical parasitics. The ground plane is placed at the bottom of the field oxide fox, and the Trench layer below it is dropped, because the 2.5D view starts at the same level (Activ from 0 to 0.40 um). As in the ITF format, a conductor's bottom lies at the bottom of the dielectric listed directly above it, so GatPoly lies on fox at 0.40 um and metal1 at 1.08 um. To put metal1 at the 1.04 um of the 2.5D view, dummyOx, the dielectric directly below metal1, is trimmed from 0.64 to 0.60 um. Everything above it moves down by 0.04 um, and every permittivity is kept. Between metal1 and the substrate these layers give 34.9 aF/um², against 35.015 in Magic's area rule. The ITF lists oxTopMetal2 twice, and both layers are kept, because TopMetal2 (3.0 um) fills exactly the two. No conductor other than the two lines is placed.

| dielectric | z (um) | εr |
|---|---|---|
| fox | 0 to 0.40 | 3.95 |
| nitride | 0.40 to 0.44 | 6.5 |
| dummyOx, trimmed | 0.44 to 1.04 | 4.1 |
| ox1 to ox5, oxTopMetal1, oxTopMetal2 (twice) | 1.04 to 14.19 | 4.1 |
| nitTop | 14.19 to 14.59 | 6.6 |
| air | 14.59 to 19.59 | 1.0 |

The metal1 lines are 0.16 um wide and 0.42 um thick, from 1.04 um up. The poly lines take the ITF's minimum width of GatPoly, 0.13 um, and are 0.16 um thick, from 0.40 um up through the nitride into dummyOx. The ITF is read strictly. A line that is not a TECHNOLOGY, DIELECTRIC, CONDUCTOR or VIA line on one line, a key the solve does not read, or a missing or non-positive THICKNESS, ER, WMIN or SMIN fails with the file and the line. A missing file, a missing Metal1 or GatPoly entry, and a fit that would leave dummyOx without a positive thickness fail as well.

Laplace's equation div(ε grad φ) = 0 is solved by finite volumes on a tensor grid of nodes, with the permittivity constant in every cell. Every conductor edge and dielectric interface lies on a grid line. Cells are 0.01 um at a conductor edge and grow by 0.2 um per um of distance from the nearest edge, up to 1 um, which gives 7,020 to 9,348 nodes for a pair. Nodes on and inside a line are held at its potential, and the bottom row is the ground plane. Each line is set to 1 V in turn, and conjugate gradients with a Jacobi preconditioner solve for the other nodes to a relative residual of 10⁻¹⁰. The charge of a conductor is the flux leaving its nodes. The coupling is the mean of the two off-diagonal terms of the capacitance matrix, and a line's ground capacitance is its row sum.

The sides lie 20 um from the pair and the top is the top of the ITF's air at 19.59 um, all with zero normal field. With a grounded box instead, the metal1 coupling changes by −0.08 % at 0.18 um and −0.51 % at 1 um, and the ground capacitance by +0.39 and +0.47 %. With every cell halved, the coupling moves by −0.42 %, −0.40 % and −0.45 % at the three spacings, and the poly coupling by −0.70 % to −0.88 %.

The solver is checked by these tests:

| case | result | limit |
|---|---|---|
| plate 50 um wide, 0.1 um over the ground plane, εr 3.9 | +0.89 % over ε A / d | 1 % |
| the same plate over 0.05 um at εr 2 and 0.05 um at εr 6, in both orders, εr 4 above | +1.15 % and +1.07 % over the series plate | 1 %, fails |
| the same with a plate 200 um wide | +0.29 % and +0.27 % | 1 % |
| single line over a ground plane, w/h and t/h of 1 and 1, 2 and 0.5, 0.5 and 2, against Sakurai-Tamaru's C/ε = 1.15 (w/h) + 2.80 (t/h)^0.222 | +0.35 %, +2.19 %, −0.01 % | 6 % |
| metal1 pair at 0.18 um with every cell halved | −0.42 % coupling, −0.29 % ground | 1 % |
| metal1 pair at 0.18 and 1 um in a grounded box | as given above | 1 % |

The excess of the two-dielectric plate falls to a quarter when the plate is four times as wide, so it is the fringe field at the plate's edges, which runs in the εr 4 layer above. The case is kept as it was written and fails its 1 % limit. The unit tests solve a 3 by 3 system and a chain of 40 nodes against nalgebra's Cholesky factorization, and check that the solver fails on a wrong length, a diagonal entry that is not positive, a tolerance outside 0 to 1, an indefinite matrix and too few iterations.

**Poly rule.** The rule comes from the kit's Magic tech, extract section, nominal variant `()`, under the comment `# gatpoly`: `defaultsidewall allpoly active 11.722 -0.023`. The table quotes it as written. No poly pair was extracted with Magic, so it is not known whether Magic also cuts this offset to whole lambda. With an offset of −0.02 the rule would give 73.3 aF/um at 0.18 um.

### Sensitivity runs

`necrun extract CELL --metal1-sidewall-scale FACTOR --out FOLDER` extracts with a copy of the kit's Magic tech in which the coefficient A of every `defaultsidewall allm1 metal1 A B` line is multiplied by FACTOR. The copy is written into `RUN_DIR/CELL/tech`. Every file is the kit's byte for byte except the three rule lines of the extract tech, one for each capacitance variant. A small rc file there prints the factor into Magic's log and then sources the copied rc file of the kit, which loads the tech from its own folder. The copy fails when the three rules are not found exactly as `defaultsidewall allm1 metal1 A B`, one in each variant, or when the kit's rc file does not load the tech from its own folder. The summary line of the command states the factor. The option needs `--out`, and an `--out` that resolves to the product netlist folder `build/extract` of the project (through `.`, `..`, a trailing slash or a symbolic link, for example) is refused before Magic starts, so that a sensitivity run cannot replace a product netlist.

With a factor of 0.5, Magic gives 110.5, 46.3 and 15.1 aF/um at 0.18, 0.36 and 1 um, exactly half of the kit's tech. On the repaired extraction of sg13g2_dfrbp_1 the three nets that carry most of its setup shift lose 38 to 43 % of their capacitance (each net's grounded capacitance and couplings, from `necrun attribute`), and the cell 5.0 fF of its 16.6 fF.

| net or total | kit's rule (fF) | factor 0.5 (fF) |
|---|---|---|
| a_38_114 | 2.929 | 1.672 |
| a_298_337 | 1.578 | 0.974 |
| a_324_432 | 4.415 | 2.601 |
| all capacitors of the cell | 16.595 | 11.634 |

Setup, hold and clock-to-Q of sg13g2_dfrbp_1 and sg13g2_dlhq_1 on both extractions are in the report on the reference netlist at tt. Halving the rule takes 28.8 and 26.1 ps off the flop's setup at the nominal slews, about half of its shift from the plain netlist.

## Bench decks

The setup-hold bench of `necrun contour` and `necrun char --constraints` is filled from `templates/spice/setup_hold.spice`. The template holds the title, the model library, the netlist, the solver options, the temperature, the supplies, the inputs, the cell and the load on Q, each section under a comment. The code fills in the sources of one target: the clock or enable pulse, the PWL of the data pin and the other inputs at their side levels. The inputs keep the cell's pin order, and blank lines are dropped.

Comment lines (first non-blank character `*`) after the title do not enter the cache key, nor the digest by which a worker tells one loaded bench from another. The title does. With its comments left out, the filled template gives exactly the lines of the decks written before the template, for sg13g2_dfrbp_1 at its anchor and at other skews, both latches and all six side states of the scan flop, so the points cached from those decks stay valid. The unit test of `src/char/setuphold.rs` compares the filled decks with copies of the older decks in `tests/cases/setuphold_*.cir`. Note that nothing that decides a result may therefore be carried in a comment line.

Every job runs in `build/run/JOB/wK`, one folder a worker, which holds:

- the kit's `.spiceinit` and the `worker.log`,
- every loaded bench as sent, as `KEY.cir`,
- for every point simulated, `points/KEY.LABEL.cir`. A cache hit writes none.

Key and label are written with every character other than a letter, a digit, `-`, `_` and `.` turned into `_`. The point deck is the bench as loaded, followed by a control block with one thread and the quiet start set before the circuit is read, the point's `alter` commands in order, its `tran` line and a `wrdata` of its vectors into `points/KEY.LABEL.data`. The pseudo-vectors `rusage:` and `elapsed:tran` are left out. A deck that cannot be written is logged in `worker.log`, and the point runs all the same. A point reruns with

```
cd build/run/JOB/wK
PDK_ROOT=/folder/of/the/kits PDK=ihp-sg13g2 ngspice -b points/KEY.LABEL.cir
```

where the two variables are those the kit's `.spiceinit` reads for its OSDI models and sourcepath.

`tests/point_decks.rs` runs one setup-hold point of the extracted sg13g2_dfrbp_1 through the engine and again through `ngspice -b` from its deck. The point moves both data edges off the anchor, sets 1.5 times the bench's load and runs with the largest step at a fifth of the print step. The test takes Q's 50 % crossings from both runs and fails on a difference of 0.1 ps or more. In its run for this change the two runs agreed to within 1e-8 ps. The same deck with its `alter cload` line removed moved Q by 26 and 33 ps, and with TMAX left off its `tran` line by 0.62 and 0.63 ps.
