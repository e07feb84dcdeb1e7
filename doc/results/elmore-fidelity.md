# Elmore fidelity on random spanning trees

These runs were made with ngspice's step control as it was before the converged setting of the ngspice engine notes (section Largest time step) and have not been made again on it.

We repeated the accuracy and fidelity experiment of section 3 of "Fidelity and Near-Optimality of Elmore-Based Routing Constructions" (Boese, Kahng, McCoy and Robins) on nets that necrun generates itself. For every sink of every net the Elmore delay is set against the ngspice 50 % delay. The tables below were made by

```
necrun study --seed 1 --nets 100 --pins 4,5,7,9,17
```

which writes the nets, `sinks.csv` (one row a sink, with both delays, the ratio and both ranks) and `tables.md` into `build/study/`. The run took 81 s of wall time with 8 ngspice workers and 488 s of CPU time. The CI sample (`--seed 1 --nets 3 --pins 4,17 --workers 1`, run by `tests/study.rs`) took 5.4 s on one core.

This report was added by commit f7236cd on 2026-12-19, and its runs came from the code as of that commit. The history names no other commit for them.

## Set-up

The technology is the one of the paper's footnote 2:

| quantity | value |
|---|---|
| driver resistance r_d | 100 Ω |
| wire resistance | 0.03 Ω/µm |
| wire capacitance | 0.352 fF/µm |
| sink load | 15.3 fF |
| layout area | 10 mm × 10 mm |

- The source and the sinks are placed uniformly on a 1 µm grid in the square. A pin that lands on a taken point is drawn again. Each net has its own splitmix64 stream derived from the seed, the size and the index, so a net does not change with the other sizes or counts asked for.
- Each net is joined by a minimum spanning tree built with Prim's method from the source. Edge lengths are rectilinear, as in the paper's routing (section 2). Equal lengths go to the outside pin with the least (x, y) and then to the inside pin with the least (x, y), so the tree does not depend on the order in which the pins are listed.
- Every tree edge is cut into pi sections of at most 80 µm, and each sink carries its load as a capacitor to ground. A pi ladder has the first moment of the distributed line at any section length. On every net of the run the first moment of the sectioned netlist matched the paper's tree formula on the distributed tree to 9.2e-13 relative. The section length is therefore set by the second moment. For two-pin nets of 1, 10 and 79 µm and of every multiple of 40 µm up to 20 mm, 80 µm sections keep it within 0.1 % of the distributed line (worst 0.079 %, at one section of 80 µm). A run with 40 µm sections moved no ngspice delay by more than 7.3e-5 relative and left both tables unchanged to the digits shown.
- The Elmore delay is the first moment from `rc::elmore`, which must agree with the tree formula and the path sum.
- ngspice-45 drives the source through r_d with a 1 V step (a rise of a thousandth of the largest first moment). The delay is taken from the source's 50 % crossing to the sink's.

## Results

The ratio is SPICE delay over Elmore delay. The first three statistics are over every sink of the 100 nets, the last two over the slowest sink by Elmore of each net. The standard deviation is the sample one.

| pins | sinks | mean ratio | std. dev. | std. dev. / mean | slowest sink: mean ratio | slowest sink: std. dev. / mean |
|---:|---:|---:|---:|---:|---:|---:|
| 4 | 300 | 0.6602 | 0.1264 | 19.1 % | 0.7507 | 1.6 % |
| 5 | 400 | 0.6566 | 0.1293 | 19.7 % | 0.7548 | 1.5 % |
| 7 | 600 | 0.6341 | 0.1533 | 24.2 % | 0.7540 | 1.5 % |
| 9 | 800 | 0.6398 | 0.1421 | 22.2 % | 0.7562 | 1.7 % |
| 17 | 1600 | 0.6202 | 0.1559 | 25.1 % | 0.7596 | 2.0 % |

The paper ranks every spanning-tree topology of a net once by the estimate and once by SPICE, and gives the mean difference between the two ranks over all topologies, for the topology that is best by the estimate, and over the five best (Table 2). Enumerating topologies is out of reach at 7 pins and above, so we apply the same measure to the sinks of one tree. The sinks are ranked by Elmore delay and by SPICE delay, slowest first, and the mean of |rank difference| is taken over all sinks, at the slowest sink by Elmore and over the three slowest by Elmore (all sinks of a 4-pin net). The slowest sink stands in for the best topology because it sets the tree delay. Delays within 1e-12 relative share the mean of the places they fill. Each column is the mean over the 100 nets.

| pins | all sinks | slowest sink | three slowest sinks |
|---:|---:|---:|---:|
| 4 | 0.000 | 0.000 | 0.000 |
| 5 | 0.000 | 0.000 | 0.000 |
| 7 | 0.013 | 0.000 | 0.013 |
| 9 | 0.020 | 0.000 | 0.000 |
| 17 | 0.092 | 0.000 | 0.003 |

## Comparison with the paper

The reference text holds the paper's statements on its Table 1 but not the table's figures, so we compare against the statements.

- The paper finds Elmore within 10 % of SPICE on average only at 7 pins. In our nets it is within 10 % at no size. The SPICE delay is 34 to 38 % below the Elmore delay on average, and every one of the 3700 ratios is below 1.
- The paper finds spreads of 10 to 14 % of the mean ratio. Ours are 19 to 25 % over all sinks. At the slowest sink of each net the ratio is 0.75 to 0.76 with a spread of only 1.5 to 2.0 %, so the wide spread comes from the faster sinks.
- The paper concludes that Elmore delay has high fidelity. Our sink orderings agree with that. Elmore never misplaced the slowest sink in 500 nets, and the mean rank difference stays below 0.1 place even at 17 pins. Because we rank 3 to 16 sinks of one tree and the paper ranks 16 or 125 topologies, the figures of the two rank tables cannot be set side by side.

## Caveats

The paper's SPICE3e2 model also had wire inductance (492 fH/µm) and drove an inverter at every sink. We model neither. The wires are RC only, the sinks are 15.3 fF capacitors, and the delay is read at the sink node. Every comparison above is therefore between the paper's RLC nets with inverter sinks and our RC nets with capacitive sinks, and part of the difference in ratio and spread may come from that. The pins are also on a 1 µm grid, where the paper's placement is not stated beyond being uniform.
