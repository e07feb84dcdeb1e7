# Characterisation

`necrun char CELL --corner tt --netlist crunched` simulates the cell with the kit's PSP models through the engine and writes one Liberty file a cell and corner in `build/lib/CORNER/`. Its CSV files and a summary go to `build/char/CELL/CORNER/NETLIST/` when the run passes. A failed run leaves only `FAILED` there, with the reason and, when the tables were made, the summary. Every number in the library comes from these runs. From the kit we take only the header of the Liberty of the same PVT (units, thresholds, the index grids), the LEF size and the netlist port order.

## Clock-to-Q of a flop

One transient gives both edges of one output. The output under test carries the load capacitor, and every other output is left open.

| time | event |
|---|---|
| 0 | RESET_B low (clear asserted), D low, CLK low: Q = 0 after the operating point |
| 0.1 ns | D rises (20 ps edge) |
| 0.2 ns | RESET_B released (20 ps edge) |
| 0.5 ns | first CLK rise: Q rises, Q_N falls |
| while CLK is high | D falls, 0.2 ns before CLK falls |
| after the clock low time | second CLK rise: Q falls, Q_N rises |

The clock is a straight ramp whose 20 to 80 % time is the table's slew (full ramp = slew × `slew_derate_from_library` / 0.6). After each 50 % crossing of the clock the bench waits 0.6 ns + ramp / 2 + 12 ns/pF × load, which covers the slowest output edge at 0.3 pF. The clock stays low for 0.6 ns before the second edge. All waveform times lie on a 10 fs grid.

Delay runs from the clock's 50 % crossing to the output's 50 % crossing, and transition from 20 % to 80 % (thresholds from the kit header), divided by the slew derate. The measurement fails the point as an error when the output does not start at its reset level, crosses 50 % other than exactly once after each clock edge, or misses a threshold.

The print step is a twelfth of the faster of the clock ramp and a rough output edge (20 ps + 4 ns/pF × load), kept between 1 and 10 ps. ngspice's largest time step (TMAX) is `max_step_ratio` of `necrun.toml` times the print step, half of it today, and the truncation-error test of the step control runs with `trtol = 1` and `chgtol = 1e-19`, so that it acts on the charges of cell nodes. This is the cheapest setting that meets the convergence rule (ngspice engine notes, section Largest time step).

### Side states

A flop's clock-to-Q is simulated in every side state in which a data pin moves Q, and the slowest state of each table entry is written, delay and transition each on its own. The states come from next_state in `cells/CELL.toml`. Each data or scan-data pin in turn toggles as D does in the bench above, and every level of the other synchronous inputs at which next_state follows that pin is kept. The clear and preset pins stay deasserted after the release. A pin that next_state follows inverted rests high and toggles low. The scan enable is held and never toggled, because the four states below already hold every level of D, SCD and SCE at a capture. States in which the toggling pin cannot move Q (D with SCE high, SCD with SCE low) are dropped when the run is planned.

| cell | toggling pin | held |
|---|---|---|
| sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1 | D | |
| sg13g2_sdfbbp_1 | D | SCE = 0, SCD = 0 or 1 |
| sg13g2_sdfbbp_1 | SCD | SCE = 1, D = 0 or 1 |

The written arc has no `when`, so it must be the slowest of all four states. The kit also writes a second arc with `when : "SCE"`, which we leave out. Each state has its own bench key (for example `ctoq-Q-SCD@D=0,SCE=1`), and a flop with one state keeps the plain key `ctoq-Q`.

### ngspice stops at a breakpoint

In control mode (`alter` then `tran`, as the engine runs every point), ngspice 45 can reach a source breakpoint a few 1e-22 s short and then stop with `Timestep too small` (seen at slew 1.263 ns and 1 fF, at the end of the falling clock edge). The same deck run with `.tran` in batch mode finishes once `minbreak` is set. `necrun.toml` therefore sets `minbreak = 1e-15`. A point that still stops is run once more at 0.9 times its print step, and so at 0.9 times its largest step. The retry is a run of its own with its own cache entry. `necrun char` prints each retry and its outcome, and a retry that fails again fails the characterisation.

## Latches

A latch gets two arcs on each output. Each has cell_rise, cell_fall, rise_transition and fall_transition over the related pin's slew and the load, and all arcs of a cell share one index, as Q and Q_N of a flop do.

| arc | related_pin | timing_type | timing_sense |
|---|---|---|---|
| opening edge, sg13g2_dlhq_1 | GATE | rising_edge | non_unate |
| opening edge, sg13g2_dllrq_1 | GATE_N | falling_edge | non_unate |
| transparent D to Q | D | combinational | positive_unate |

Both benches start with the latch open and D low, so Q is low after the operating point even without a clear. A clear pin (RESET_B of sg13g2_dllrq_1) is also asserted at 0 and released at 0.2 ns, as in the flop bench. Loads, print step, thresholds and the window after each edge are those of the flop bench.

### Enable to Q

One transient gives both output edges from two opening edges.

| time | event |
|---|---|
| 0 | latch open, D low: Q = 0 after the operating point |
| 0.5 ns | the enable shuts the latch (ramp of the table's slew) |
| 0.3 ns after the ramp ends | D rises (20 ps edge) |
| 0.3 ns after D | first opening edge: Q rises |
| one window after its 50 % crossing | the enable shuts the latch again, and D falls 0.3 ns after the ramp |
| 0.3 ns after D | second opening edge: Q falls |

Delay runs from the enable's 50 % crossing on the opening edge to Q's 50 % crossing. Q is searched from the start of the opening ramp, so a Q that moves before the enable reaches its midpoint on a slow ramp gives a negative delay rather than a missed edge. The measurement fails the point as an error when Q is not at its initial level at the first opening ramp, crosses 50 % before it (D leaking through the shut latch), crosses other than exactly once after each opening edge (which also catches Q moving when the latch shuts), or misses a threshold.

### Transparent D to Q

The enable sits at its open level for the whole run. D rises at 0.5 ns on a straight ramp of the table's slew, stays high until one window after its 50 % crossing and falls on the same ramp. Delay runs from D's 50 % crossing to Q's, and the checks are those of the enable bench.

The D fall follows the rise by about one window, and the latch has an inner node that settles over nanoseconds. In ngspice batch runs with the sources of this bench on sg13g2_dlhq_1 at slew 0.3294 ns and 1 fF, the fall delay is 278.2 ps one window after the rise and 282.3 ps when D has been high since the operating point. Signoff's arcs check starts every edge from the operating point, so it reads our D-to-Q cell_fall up to 2 % fast, well inside its bound of 5 % or 2 ps. The rise starts from the operating point in both benches and agrees.

Both latch benches go through the breakpoint retry described above.

## Setup and hold

`necrun char CELL --constraints` adds setup and hold tables of every data pin (D of each cell, and D, SCD and SCE of the scan flop), each over every side state of the pin, and `necrun contour CELL` traces the whole setup-hold contour at the nominal slews on the full and the crunched netlists (`src/char/setuphold.rs`, `src/char/ray.rs`, `src/char/constraint.rs`).

### Bench

One transient carries a rising and a falling data point. D pulses high around the first closing edge (capture A, Q rises), a restore edge with generous setup brings Q high whatever A did, and D dips low around the third closing edge (capture B, Q falls). The closing edge is the active clock edge of a flop and the enable's closing edge of a latch (GATE falling, GATE_N rising). Each capture has skews of its own, so one transient can carry two different points.

| symbol | meaning |
|---|---|
| s | setup skew: from D's leading 50 % crossing to the closing edge's |
| h | hold skew: from the closing edge's 50 % crossing to D's trailing one |
| A | anchor: 0.5 ns + (data ramp + clock ramp) / 4, with s = h = A |
| W | capture window after a closing edge: A + data ramp + (1 + p)(0.3 ns + larger ramp / 4 + 12 ns/pF × load) + 0.2 ns |
| p | pushout, 0.10 (`[contour]` in `necrun.toml`, read by full and crunched runs alike) |

Q carries 23.4 fF, Q_N is open. D comes from one waveform builder (`src/char/wave.rs`) whose times are rounded to 10 fs and must rise by at least one step, so it never writes a PWL whose times do not increase. A pulse shorter than its two ramps is the lower of the rising and the falling ramp (the higher for a dip), with a point where they cross, and a pulse whose ramps never meet above its base is left out. ngspice's warning about non-increasing PWL times is an error of the engine (`tests/setuphold_waves.rs`).

### Pass test

Each capture is judged on Q's 50 % crossings from the start of the capture to the end of its window.

- The reference is the delay of the anchor run of the same slew pair and netlist: clock-to-Q for a flop, and for a latch D-to-Q from D's crossing, which is the transparent delay.
- The capture passes when Q crosses once in the new direction within (1 + p) times the reference, and does not cross back before the sample time, nor before the clock or enable starts its next edge (half its ramp before the end of the window) where that is later. The sample time is the later of that limit after the start and the end of D's trailing ramp plus the limit, so a capture that the returning data undoes fails. The second limit catches a latch whose enable closes slowly: at a GATE_N slew of 0.70 ns sg13g2_dllrq_1 passed the returning data to Q about 280 ps after the enable's 50 % crossing, after the sample, and Q stayed at the returned value.
- No crossing, a late crossing or a crossing back is a fail. A missing vector, Q at the wrong level before a capture, a run that stops early, any ngspice error and a sample time past the window are errors, which have no value.

The cache keeps the crossings, not the verdict, so a reference from another run judges the same transient again.

### Rays

A ray leaves the anchor at an angle from 0° (setup alone, h = A) to 90° (hold alone, s = A), and the distance r along it gives s = A − r cos θ and h = A − r sin θ. Its far end lies where s + h is minus half a data ramp, so D's pulse peaks at a quarter of the swing there. Each ray is bisected between a known pass and a known fail. Predicted brackets are checked first, each at the ends that earlier probes leave open, and the first bracket that holds a pass and a fail is bisected. When none holds, the far end is run (it must fail, or the ray is reported as unbracketed) and the whole ray is bisected. The step count follows from the bracket length and is fixed when the bisection starts. An error ends the ray with no value.

| use | brackets | stops at |
|---|---|---|
| contour on the full netlist | none, the whole ray | 0.1 ps |
| contour on the crunched netlist | the full netlist's boundary ± 3 ps, then ± 25 ps | 0.1 ps |
| halfway rays on the crunched netlist | the mean of the two neighbouring boundaries ± 25 ps | 0.1 ps |
| constraint table point | a prediction from solved neighbours (± 3, 6, 12 or 25 ps by its kind), then the nearest neighbour ± 25 ps, then the prediction ± 100 ps and ± 400 ps | 0.5 ps |
| off-grid point | the table's interpolation ± the off-grid bound | the bracket itself |

A table point is predicted by linear interpolation between two solved neighbours on one axis, else by the plane through three corners of a grid cell, else by a line through two neighbours, else by the nearest neighbour. The pairs are solved in waves, each taking the open pairs with the best kind of prediction. The rising and the falling capture share every transient.

### Tables

The 0° ray gives setup and the 90° ray hold, each written at the passing end of its bracket. Setup and hold groups are named by the closing edge (`setup_rising` and `hold_rising` for a flop and for GATE_N, `setup_falling` and `hold_falling` for GATE), with `related_pin` the clock or enable, index_1 the data slew and index_2 the clock slew.

| Liberty table | capture | ray |
|---|---|---|
| setup rise_constraint | A, D rises | 0° |
| setup fall_constraint | B, D falls | 0° |
| hold rise_constraint | B, its trailing edge rises | 90° |
| hold fall_constraint | A, its trailing edge falls | 90° |

The index starts from the kit's 4 × 4 with the points in `[contour] extra_data_slew` and `extra_clock_slew`, which the off-grid check added on sg13g2_dfrbp_1. The off-grid check then probes every interval midpoint, the last intervals included, at the table's interpolation plus and minus its bound (5 % of the interpolated value over 1.05, or 2 ps, whichever is larger, so that a boundary inside it is inside 5 % of itself). A point passes when it passes at the near end and fails at the far end. A point outside is bisected at that width and reported at its bracket's middle. Where points miss, the index gains lines as for the delay tables, at most three times. A table that still misses fails the command, so the cell is left out of `build/lib` and its outputs are removed, as for a delay table.

The setup and hold of a pin are written into the library only when the pin's tables pass their off-grid check and their median error against the kit's tables is within 10 %, the specification's bound for an extracted netlist. Each pin is judged on its own, so one pin of a cell can be written while another is left out. `constraints.csv` holds every pin, with the pin in its first column. The median is taken as signoff's reference check takes it, at our index points with the kit's tables interpolated there. Tables that are left out by this rule stay in `constraints.csv`, the whole cell with them is written to `build/char/CELL/CORNER/NETLIST/CELL.constraints.lib` for signoff's comparison with the kit (`signoff/necrun-constraints.toml`, `make kit-compare`), and the arcs stand in `signoff/pending` with their measured error.

### Contour and unseen skews

`necrun contour CELL` traces the rays of `[contour] rays` (7, every 15°) at data and clock slew 0.0966 ns, on the full extraction and on `build/crunched/CELL.spice`. On the rays halfway between, the crunched boundary is bisected on the ray itself, and the full netlist is run 2 ps to either side of the middle of that bracket along the ray. It must pass 2 ps toward the anchor and fail 2 ps beyond, and a miss fails the command. The knee is the traced point of least s + h. The command writes `contour.csv` (netlist, pins, the level of every other input, capture, data edge, angle, both ends of the bracket, delay at the boundary, status, probes, and the probes that a bisection of the whole ray would take), `unseen.csv`, `contour.png` and `summary.txt` to `build/contour/CELL/CORNER/DATA-CLOCK/`.

### Side states of the data pin

`--data` and `--clock` choose the pins (D, SCD or SCE against CLK on a flop, D against GATE or GATE_N on a latch). The pin is traced in every side state in which it moves Q, as the clock-to-Q states are found: every level of the other synchronous inputs at which `next_state` differs between the pin's two levels. Asynchronous pins are released, as in every other bench, and a state in which the cell's clear or preset function would still be true at the side levels is dropped when the run is planned; a pin left with no state fails. An arc's `when` narrows the states further (`Target::sensitised`); the kit gives its setup and hold groups none, and ours carry none, because each table is already the worst over the states that move Q.

| cell, pin | side states |
|---|---|
| plain flops, latches, D | one, nothing held |
| sg13g2_sdfbbp_1, D | SCE = 0, SCD = 0 or 1 |
| sg13g2_sdfbbp_1, SCD | SCE = 1, D = 0 or 1 |
| sg13g2_sdfbbp_1, SCE | D = 0 and SCD = 1, or D = 1 and SCD = 0 |

The captures keep Q's terms, so capture A raises Q. Where the pin rests high (SCE with D = 1 and SCD = 0, since SCE low selects D) its waveform is the mirror of D's, and capture A is the pin's falling edge. Its figures are then swapped into the pin's own edges before the Liberty tables are made. A constraint table holds at every slew pair the largest setup and the largest hold of the states, each with the larger failing end of the two brackets, so the worst state's boundary lies inside the bracket that the off-grid check reads.

With `--netlist full`, `crunched` or `plain` that netlist alone is traced, its constraint tables are built as for `necrun char --constraints`, and `CELL.lib` with the pin's setup and hold groups is written beside `constraints.csv` in `build/contour/CELL/CORNER/DATA-CLOCK/NETLIST/`. A miss of the off-grid check fails the command and leaves no Liberty. The file holds the cell's pins, area and storage group but no delay arc and no pin capacitance, and it is never copied into `build/lib/`.

One setup point is measured a second time: the deck of the crunched netlist's 0° ray of capture A is written at both ends of its bracket and run by the ngspice program with `.meas` from the closing edge (D's edge for a latch) to Q. At the passing end it must give necrun's delay within 0.1 ps, and at the failing end Q must not rise within the pushout.

`necrun contour CELL --plain` also traces the kit's plain netlist on the kit's 4 × 4 constraint index and compares it with the kit's tables. Its median error must be within 25 %, the specification's bound for a plain netlist, and `plain.csv` sets the crunched extraction's values (from `constraints.csv`) beside it.

## Pin capacitance

One transient moves every input once up and once down, each edge in its own 1.5 ns slot, at the ramp of the first slew of the delay index. Clear and preset pins start asserted, are released first and asserted again last, so the state is known and the outputs never switch. The charge delivered into the pin by its source over the edge and 1 ns of settling, divided by the supply, gives rise and fall capacitance. A negative or non-finite figure is an error.

`tests/char_checks.rs` runs the same bench on two known capacitors (2 fF to ground, 3 fF to the supply) through ngspice and must read them back within 1 %.

## Off-grid check

Every delay and transition table is simulated between its grid points and compared with its bilinear interpolation. A point passes within 5 % of the simulated value or 2 ps, whichever is larger (`[offgrid]` in `necrun.toml`). The four tables of an arc share their probes, because one transient gives all four.

- Every cell of the grid is probed at its middle, the last interval of each axis included.
- A curve that bends one way across an interval lies off its chord by at most twice its distance at the midpoint. A cell is therefore searched where twice a table's midpoint error exceeds the bound of the smallest of the table's values at the cell's four corners.
- A searched cell is probed at a quarter and three quarters of each axis, on the two lines through its middle. For every table that bends in the cell, the error along each line is taken as the parabola through its three probes, and one more probe goes where that error over its bound peaks, between an eighth and seven eighths of the interval. A peak within 1/32 of the interval of a probe already made on that line is not run again.

The search is needed because the bound follows the value. The fall transition of Q_N of sg13g2_dfrbp_1 rises from 36 ps to 81 ps between 1 fF and 12.2 fF at every clock slew, and its interpolation error stays near −2.7 ps over the middle of that interval. On the index of the midpoint check alone (7 × 8, with 12.2 fF added) the midpoint at 6.6 fF read −2.70 ps against a bound of 3.06 ps, and the point at 4.5 fF and a clock slew of 0.3294 ns read −2.73 ps against 2.65 ps (`tests/sample_points.rs` on that sample).

Where probes miss, every interval that holds a miss is split at its midpoint and the check runs again, at most twice. Misses in several cells along one axis within a single interval of the other mean that the other axis bends, so only that interval is split. A table that still misses leaves the cell out of `build/lib`, and the command fails. From the kit's 7 × 7 index the check split the first load interval of sg13g2_dfrbp_1 twice (report Flops and latches at tt), so `[char] extra_load` holds 0.0066 and 0.0122 pF and every cell starts from a 7 × 9 index.

The constraint tables are probed at their interval midpoints alone (section Tables), without the search inside their cells.

## Second measurement

One delay at the middle of the grid is measured twice: by necrun on the engine's run, and by ngspice's own `meas` on the same deck run again from the run folder with the ngspice program. They must agree to 0.1 ps, or the cell is left out. For a latch the delay is that of the first opening edge, and ngspice's `meas` triggers on the enable's first crossing in the opening direction, which is the first opening because the enable shuts before it first opens.

## Mapping

Every written library is mapped by Yosys in a small design that uses its storage element (`liberty::yosys_maps`). A library that Yosys does not map onto the cell fails the command. Yosys 0.69's dfflibmap maps no cell whose next_state names several pins, so for the scan flop sg13g2_sdfbbp_1 Yosys only reads the library and a design that instantiates the cell with every pin connected (`liberty::yosys_check`), and any warning fails. The mapping stays on the pending list. The latch group comes from `cells/CELL.toml`, and its enable and clear pick the design: `latch_high` for sg13g2_dlhq_1 and `latch_low_clear_n` for sg13g2_dllrq_1.
