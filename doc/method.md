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

Elmore on the crunched Example 1 gives 94 fs at every sink against 135 fs on the full net. The 41 fs difference is the worst error of the table, and ports B to I hang on their 0 V ties.

Example 2 (slides 18 to 29) is drawn only as a picture, so we could not rebuild its net. The slides give 23 nodes and 30 resistors after TICER and 5 nodes, 5 resistors and 1 link after TICER+ at t = 8 ps and a = 0. These figures remain a comparison only.

### sg13g2_dfrbp_1 at t = 8 ps, a = 0

The roles come from `cells/sg13g2_dfrbp_1.toml`. We crunched the output of `necrun extract` at commit 856eb07 (`necrun library` of 2026-12-20, every net extracted) and `tests/cases/crunch_dfrbp_1_magic.spice`, an earlier Magic run that also gives every net its resistors and that the tests use. The two differ only in the last digits of some capacitors, which is enough to change which nodes TICER takes.

| step | nodes | resistors | links | worst error (fs) |
|---|---|---|---|---|
| `necrun extract`, input | 130 | 128 | 20 | 0 |
| TICER pass 1 | 130 | 128 | 20 | 0 |
| TICER pass 2 | 93 | 113 | 42 | 0 |
| TICER+ | 26 | 5 | 1 | 65.456 |
| `crunch_dfrbp_1_magic.spice`, input | 130 | 128 | 20 | 0 |
| TICER pass 1 | 130 | 128 | 20 | 0 |
| TICER pass 2 | 94 | 110 | 38 | 0 |
| TICER+ | 26 | 5 | 1 | 65.456 |

In both, one more short would have cost 1732.047 fs, the 5.7597 Ω from the Q drain to port Q with the 0.3 pF port load. The 22 nets end as one node each except Q and Q_N, which keep both drain resistors (Q_N also keeps a link), because seen from the NMOS drain its 9.03 Ω (Q) carries the port load as well. The total capacitance of 26.216 fF is unchanged. Before the extraction covered every net, `necrun extract` gave 90 resistors and 24.479 fF.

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

The repaired file is read back and compared with the reference. Grounded capacitance (to node 0 or to the substrate net) is compared net by net and coupling pair by pair, where a net of the written netlist is a connected component of its resistors named by its nodes (NET, NET.tK, NET.nK). A net or pair fails when the two differ by more than 1 % of the larger value or by more than 0.05 fF, whichever is smaller, and when it has capacitance on one side only. A capacitor of 0 F counts as absent. The command prints the totals of both sides, the counts and the largest difference.

Magic prints capacitance to 0.00001 fF and prints a value below 1 aF as 0. The `.ext` holds 6 to 41 such couplings per cell (sg13g2_sdfbbp_1 has 41, together 17 aF). Written from the `.ext` as they are, each of them would fail the 1 % bound against the reference through the printing alone, which is why the repair writes values as Magic prints them.

The two sessions do not extract the same substrate capacitance. With `extract do resistance`, a few nets have 0.5 aF more (1.0 aF on a_279_129 of sg13g2_dlhq_1). On a_613_127 of sg13g2_dfrbp_2 this is 38.09 aF against 37.59 aF, 1.3 %, so sg13g2_dfrbp_2 fails the check and has no netlist.

| cell | nets | grounded before | coupling before | largest difference before | grounded after | coupling after | reference | check |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 22 | 24.508 fF | 1.708 fF | 3.708 fF (VDD) | 5.140 fF | 11.455 fF | 5.139 + 11.455 fF | pass, 0.00051 fF |
| sg13g2_dfrbp_2 | 22 | | | | 5.384 fF | 12.339 fF | 5.382 + 12.339 fF | fail, a_613_127 |
| sg13g2_dfrbpq_1 | 21 | 23.750 fF | 1.563 fF | 3.591 fF (VDD) | 4.834 fF | 11.135 fF | 4.833 + 11.135 fF | pass, 0.00051 fF |
| sg13g2_dlhq_1 | 14 | 14.217 fF | 0.406 fF | 2.129 fF (a_600_157) | 2.606 fF | 6.752 fF | 2.604 + 6.752 fF | pass, 0.00098 fF |
| sg13g2_dllrq_1 | 16 | 11.260 fF | 0.457 fF | 1.838 fF (VDD) | 2.334 fF | 5.247 fF | 2.334 + 5.247 fF | pass, 0.00001 fF |
| sg13g2_sdfbbp_1 | 34 | 32.871 fF | 1.948 fF | 5.119 fF (VDD) | 6.243 fF | 15.487 fF | 6.243 + 15.487 fF | pass, 0.00001 fF |

The crunch needs no change, since its RC graph keeps a capacitor between two signal nets. The five repaired netlists crunch at 8 ps with fill-in 0.
