# Elmore delay of an RC net

`necrun elmore NET --root S --rd 100` reads one RC net, drives it from the root through a driver resistance r_d and gives the Elmore delay at every sink in three ways. We use it to check our moment code against hand figures and, with `--spice`, to see how well Elmore delay ranks the sinks of an extracted net against ngspice, in the manner of Tables 1 and 2 of "Fidelity and Near-Optimality of Elmore-Based Routing Constructions" (section 3).

## Input

A net file holds one subcircuit of resistors and capacitors. Its ports are the source and the sinks, so every port other than `--root` is a sink. A 0 V source or a 0 Ω resistor joins two names into one node, as in a crunched netlist.

With `--net NAME` the file is a cell netlist and we take only the net that holds node NAME, which is the component of the resistor graph that contains it. The sinks are every port and every device terminal of that net other than the root, in name order. Devices are left out. A capacitor to any node outside the net is taken to ground, as the RC graph of the crunch does. A capacitor with both ends in the net is kept, although it adds nothing to the first moment. For a Magic netlist the sinks of net `VDD` are the `VDD.tK` nodes, and the inner `VDD.nK` nodes are not reported.

The command fails with a message on:

- a net file that does not parse (the reader names the file and line),
- a root that is not a node of the net, or is ground,
- a floating node, which is any node with no resistive path to the root (a node reached only through a capacitor counts as floating),
- a net with no sink,
- a device line in a net file without `--net`,
- an `--rd` or `--slew` that breaks the rule for quantities (necrun, section Inputs), a negative or non-finite `--rd`, or a `--slew` without `--spice`.

## Figures

For each sink we print three figures, in fs to 12 significant digits.

| column | definition |
|---|---|
| tree | t(n_i) = r_d C_root + Σ r_e (c_e/2 + C_e) over the path from the root (section 2 of the paper) |
| path sum | r_d C_root plus R times downstream capacitance, summed edge by edge from the sink up to the root |
| moment | r_d C_root plus the first moment G⁻¹ C 1 with the root held, solved with nalgebra |

C_root is the whole capacitance of the net. Extracted netlists put every capacitor on a node, so c_e is 0 and C_e is the capacitance at and below the lower node of edge e. The tree formula is accumulated top down from the root and the path sum bottom up from each sink, over the same downstream capacitances.

On a tree the tree formula and the path sum must agree to 1e-12 relative, and the first moment must agree with the tree formula to 1e-9. A miss at any sink fails the command. A net with a resistor loop has no tree, so its rows show `n/a` for the first two figures and a line states that they do not apply. The first moment still holds there.

The last line names the worst sink, which is the one with the largest first moment. Sinks within 1e-12 relative of each other count as equal, and the first name in name order is reported.

## ngspice playback

With `--spice` the net is flattened into a deck and driven by an ideal 1 V source behind r_d (with r_d = 0 the source sits on the root). We use one of two drive conventions:

- By default the source is a step that rises from 0 to 1 V in a thousandth of the largest first moment. The rise never goes below ten times the solver's `minbreak` (10 fs with our `necrun.toml`), because ngspice must place both corners of the PWL as breakpoints.
- `--slew 10ps` gives a straight ramp whose 10 to 90 % time is the slew, so it runs from 0 to 1 V in slew/0.8.

The delay of a sink is its 50 % crossing less the source's own 50 % crossing. The run stops at 10 times the largest first moment plus the ramp, with a print step of a ten-thousandth of that. For a single pole that is 10 time constants, where the output is within 5e-5 of its final value. A sink that has not crossed 50 % by then fails the command, and so does any ngspice error.

The extra columns are the SPICE delay, its ratio to the first moment, and the rank of the sink under each. Rank 1 is the slowest sink, and values within 1e-12 relative share a rank. The worst sink by ngspice is named below the Elmore one.

Other code calls the playback as `necrun::elmore::spice_delays(engine, subckt, root, rd, slew, key)`. It returns the 50 % delay in seconds of every sink in name order, which is the order of `necrun::elmore::delays`. `slew` is the 10 to 90 % time in seconds, and `key` names the bench in the engine and its cache.

## Measured figures

All runs are release builds with the solver options of `necrun.toml`. Hand figures are worked in `tests/elmore.rs`.

| net | r_d | drive | sink | Elmore | ngspice 50 % | ratio |
|---|---|---|---|---|---|---|
| `elmore_one_rc` (1 kΩ, 10 fF) | 100 Ω | step | X | 11000 fs | 7624.616 fs | 0.6931 |
| `elmore_ladder` | 50 Ω | step | M | 4500 fs | 1561.836 fs | 0.3471 |
| `elmore_ladder` | 50 Ω | step | X | 8500 fs | 6171.437 fs | 0.7261 |
| `ticer_plus_example1` | 100 Ω | step | A to I | 9535 fs | 6609.387 fs | 0.6932 |
| `ticer_plus_example1` | 0 | 10 ps ramp | A to I | 135 fs | 135.000 fs | 1.0000 |
| `elmore_mesh` | 10 Ω | 1 ps ramp | A | 317.5 fs | 299.432 fs | 0.9431 |
| `elmore_mesh` | 10 Ω | 1 ps ramp | B | 325 fs | 306.924 fs | 0.9444 |
| sg13g2_dfrbp_1 `RESET_B` | 100 Ω | step | RESET_B.t0 | 483.909 fs | 346.923 fs | 0.7169 |
| sg13g2_dfrbp_1 `RESET_B` | 100 Ω | step | RESET_B.t1 | 459.616 fs | 321.949 fs | 0.7005 |

The single RC lands 2.6e-7 relative below ln 2 · RC = 7624.619 fs, and the test allows 0.5 %. A ramp much slower than the net moves every sink by its first moment, which the Example 1 row shows. In every run of the table the Elmore and ngspice ranks agree.

## TICER invariance

TICER keeps the first moment at every node it leaves, so `necrun elmore` must print the same moments before and after `necrun crunch --ticer-only`, which runs both TICER passes and its self-check but takes no TICER+ short. The tests compare them to 1e-9 relative on Example 1 at fill 0, where TICER takes no node because every inner node has a fill-in of 2, on Example 1 at fill 2, where it takes n0, and on net VDD of `tests/cases/crunch_dfrbp_1_magic.spice`, which goes from 16 nodes to 10 at 8 ps.
