# necrun

necrun takes flip-flops and latches of the IHP sg13g2 standard-cell kit from their drawn layout to
timing models. Magic extracts each cell with wire resistance, necrun crunches the RC parasitics with
TICER and TICER+, ngspice simulates the full and the crunched netlists through its shared library,
and necrun writes Liberty that OpenSTA and Yosys read. The models are there to show how far a
netlist may be crunched before clock-to-Q, stage delays and setup-hold contours move. Every number
in a written library comes from our own ngspice runs.

## Set-up and use

On a fresh machine of this project's kind two commands do all the set-up:

| command | what it does |
|---|---|
| `make run` | builds necrun and runs the main job: sg13g2_dfrbp_1 at tt, extracted, crunched at 8 ps and characterised, into `build/lib/tt/sg13g2_dfrbp_1.lib` |
| `make test` | builds, runs the unit and integration tests, the CI sample (sg13g2_dfrbp_1 at tt, characterised crunched at 8 ps and compared with its full extraction, and the setup-hold contours of sg13g2_dfrbp_1 and sg13g2_dllrq_1), the transient budget and `signoff run signoff/necrun.toml` |

`make build` and `make run` leave the binary at `build/target/release/necrun`. The commands
below are run from the project root with that binary, or through the make targets of the same
names.

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. `PDK` may be unset or `ihp-sg13g2`, and
every command that reads the kit fails on any other value. `FLOW_HOME` names the flow folder of
OpenROAD-flow-scripts, whose ihp-sg13g2 OpenRCX rules `necrun coupling` and its tests read; `.ci/run`
takes the machine's flow folder where it is unset. The Rust toolchain is the machine's
(`RUSTUP_HOME=/root/.rustup`). Crates are fetched into `build/cargo`, and every build is `--locked`.
CI runs `.ci/run`, which installs what is missing, calls `make test` and prints `signoff/pending`.

## Sign-off

The `signoff` command is a tool this project needs and does not build. It simulates the written
Liberty again against the very netlist that was characterised and judges it against the kit. Its
last line decides: only `SIGNOFF PASS` is signed off. What is not met or not built yet stands in
`signoff/pending` with its reason, and CI fails when a row there names an accuracy gate.

## Flow

| step | command | writes |
|---|---|---|
| extract | `necrun extract CELL` | `build/extract/CELL.spice` |
| crunch | `necrun crunch IN --tau 8ps --fill 0 -o OUT` | crunched netlist whose title line gives τ, fill-in, port load and the necrun version, step table on stdout |
| characterise | `necrun char CELL --corner tt --netlist crunched [--constraints]` | `build/lib/tt/CELL.lib`, CSV and a summary in `build/char/CELL/tt/crunched/`; with `--constraints` also setup and hold tables of every data pin, each written only where it passes |
| library | `necrun library --corner tt [--cells A,B]` | every cell of `cells/` through the three steps above, with a summary of the cells left out |
| compare | `necrun compare CELL --tau 1ps,8ps [--sweep 15ps,30ps]` | crunched netlists against the full extraction in ngspice: error histograms (text, `histograms.csv`, `histograms.png`), every point in `points.csv` and a summary in `build/compare/CELL/tt/` |
| contour | `necrun contour CELL [--data PIN] [--clock PIN] [--netlist full\|crunched\|plain \| --file NETLIST] [--nominal [--rays N]] [--plain]` | setup-hold contours at the nominal slews in every side state of the data pin, in `build/contour/CELL/CORNER/DATA-CLOCK/`. Without `--netlist` the full and crunched netlists are traced against each other with the unseen-skew check (`contour.csv`, `unseen.csv`, `contour.png`, `summary.txt`). With `--netlist` that netlist alone is traced, with its constraint tables (`constraints.csv`) and `CELL.lib` holding the setup and hold groups of the pin, in a folder named by the netlist. With `--file` a netlist file is traced alone in the same way, in a folder `file-STEM`. `--nominal` stops a single netlist after its contour at the nominal slews (no tables, no Liberty), and `--rays 2` traces only its 0° and 90° rays. With `--plain` the kit's plain netlist is also traced on the kit's constraint index against the kit |
| kit comparison | `necrun kit-compare build/signoff/NAME/models/reference.tt.csv` | histograms of our setup and hold against the kit's, read from signoff's comparison |
| Elmore delay | `necrun elmore NET --root S --rd 100 [--spice]` | per-sink tree formula, path sum and first moment, and ngspice's 50 % delays |
| fidelity study | `necrun study --seed 1 --nets 100 --pins 4,5,7,9,17` | SPICE-to-Elmore ratios and rank differences of random spanning-tree nets |
| layout allowance | `necrun allowance CELL [--workers N]` | gate capacitance that pre_layout 1 adds to every device of the cell, against Magic's gate-to-source/drain coupling from `build/run/extract/CELL/CELL.ext`, in `build/allowance/CELL/CORNER/` (see Method, section Layout allowance of the device model) |
| step convergence | `necrun timestep CELL --ratios 0.5,0.25,0.125 [--netlist full] [--trtol X] [--chgtol Y] [--reltol Z]` | delays, transitions and pin capacitance of every bench kind at the fastest and nominal points with the largest step at each share of the print step, how far each moved from the share before, and ngspice's time, in `build/timestep/CELL/NETLIST/` |
| attribution | `necrun attribute CELL` | netlists of the full extraction with every capacitor removed, every resistor shorted, and the capacitance of one signal net alone, in `build/attribution/CELL/`, for `necrun contour CELL --file ... --nominal` |
| metal1 coupling | `necrun coupling [--rules FILE]` | metal1 coupling per um at 0.18, 0.36 and 1 um spacing from Magic, the flow's OpenRCX rules, two closed forms and a 2-D field solve of the kit's ITF stack, and the kit's poly sidewall rule against the field solve, in `build/coupling/` (see Metal1 coupling rule in the method notes) |

The steps read each other's files, and `compare` and `contour` do not run the earlier steps
themselves. `necrun compare CELL` reads the full extraction `build/extract/CELL.spice`, so
`necrun extract CELL` must have run first. `necrun contour CELL` reads that file and the crunched
netlist `build/crunched/CELL.spice`, which `make crunch CELL=CELL` writes with `necrun crunch`. A
missing netlist fails the command with the step to run, and `make extract crunch contour CELL=CELL`
runs all three in order.

`necrun char`, `contour`, `compare` and `library` report on stderr the points done of those planned
so far, the transients run and the elapsed time of each engine, as one bar redrawn in place on a
terminal and otherwise as a line every 50 points, with a last line when the engine ends. Stdout is
the same as without the report, and `NECRUN_PROGRESS=off` turns it off.

`necrun extract`, `crunch`, `char`, `compare`, `contour` and `library` put their results in place only when
they pass. Each file is written in a folder `.partial` beside its place and moved there at the end
of a passing run. A failed run removes the
earlier results of its output folder (`build/char/CELL/CORNER/NETLIST` with
`build/lib/CORNER/CELL.lib`, `build/compare/CELL/CORNER`, or the folder of a contour run) and writes its reason to `FAILED`
there, or to `NAME.FAILED` beside the netlist of `necrun extract` and `necrun crunch -o`. A failed
contour run keeps its plot and CSV files as the evidence of the miss, named `FAILED.contour.png`
and so on beside the marker, never under their own names. A later run that passes removes the
marker and that evidence. `necrun library` also clears the later steps of a cell whose
extraction or crunch failed, and a Makefile recipe keeps what the command prints in its log only
when the command passes, otherwise in `FILE.FAILED`. Caches and run folders (`build/cache`,
`build/run`) are left alone.

`necrun compare` crunches the full extraction at each τ and runs clock-to-Q of every arc on the
kit's 7 × 7 grid, in every side state, on the full and each crunched netlist. Delay, transition and
the stage delays of every inner net (the 50 % crossing of each full swing at the net's root, timed
from the last input edge before it) must agree within 5 % or 2 ps, whichever is larger. A swing
counts once the root has gone from below the lower slew threshold to above the upper one, or back,
and is timed at its last 50 % crossing on the way. Coupling between nets puts bumps across 50 % on
some inner nets (a_449_436 and a_279_129 of sg13g2_dlhq_1) that one netlist has and the other
lacks, and a bump that turns back is no stage. The n-th swing of a net on the full netlist is paired
with the n-th swing of the same net on the crunched one, and both are timed from the full
netlist's input edge, so a swing that lands just before an input edge on one netlist and just after
it on the other still pairs. A point beyond that bound, a failed run, or a swing that only one
netlist has fails the command. The text histograms of
each τ are fitted to its errors. Their bin width is the smallest of the 1, 2, 2.5, 5 series (at
least 0.001 ps) that covers the errors in at most 20 bins, which gives 10 to 20 bins where they
spread over 0.2 ps or more. A τ whose crunched netlist equals that of an earlier τ is printed as one
line in place of its histograms and its rows of the summary. τ values given with
`--sweep` are run at the nominal point (slew 0.0966 ns, 0.0234 pF) and reported only, with the τ at
which each figure first leaves its bound. The summary also gives the ngspice time of both
netlists and the Elmore rank fidelity of each net's sinks. `make compare-all` runs all six cells at
1 and 8 ps with the sweep 20, 30 and 100 ps.

`necrun contour` bisects rays of the setup-hold plane from a passing anchor on a bench that carries
a rising and a falling data point in one transient. `--data` names D, SCD or SCE of a flop or D of a
latch, and `--clock` the clock or enable (both default to the cell's own). A pin that the cell lacks,
or one that is not of these kinds, fails with a message. The pin is traced in every side state in
which it moves Q, taken from the cell's `next_state` (SCD with SCE high and D at either level, SCE
with D and SCD apart) with the clear and preset deasserted, and each state is printed and written as
one column per other input in the CSV. In a state where the pin falls as Q rises (SCE with D high and SCD low) the data edge of each
capture is written beside it. Both netlists read the pushout p = 0.10 of `necrun.toml`.

Without `--netlist` the command is the check of crunching. On the rays halfway between the traced
ones the crunched boundary is bisected on the ray, and the full netlist must pass 2 ps toward the
anchor and fail 2 ps beyond it; a miss fails the command. No Liberty is written in this mode, since
the tables of two netlists would double the transients. With `--netlist` the command also builds the
constraint tables of that netlist, as `necrun char --constraints` does, taking at every slew pair the
largest setup and the largest hold of the side states, and writes them as `setup_rising` and
`hold_rising` (`setup_falling` and `hold_falling` for a GATE latch) into `CELL.lib` beside the CSV.
That file is the command's own output. It is written only when the off-grid check of the tables
passes, and it never enters `build/lib/`, where setup and hold are written only by `necrun char`,
pin by pin, for the pins that pass their gates. `necrun char --constraints` traces every data pin
(D, SCD and SCE of the scan flop) with the same benches, so the runs of one command are cache hits
for the other. Each summary gives the transients a traced ray and a constraint slew pair beside the
transients that a bisection of the whole ray from the anchor would take. `make contour CELL=...` runs the check of crunching, and
`make library` builds the cells of `LIBRARY_CELLS`, every cell of `cells/` but sg13g2_sdfbbp_1, whose comparison with its full extraction misses (`signoff/pending`), with setup and hold tables for the cells of `LIBRARY_CONSTRAINTS`.
The tables of one flop take about 3,000 transients, more than the CI budget holds with the rest of
the sample, so they are not in it. The kit's setup and hold agree with its plain netlist and not
with the extraction, so the extracted tables stay out of the written library while their median
error against the kit is over 10 % (see the reports Setup-hold contours at tt and Setup-hold contours
of the other four cells at tt in `doc/results/`).

## Inputs

The project is the nearest folder upward from the current one that holds `necrun.toml`, else the
nearest one upward from the necrun executable, which is built inside the project. `necrun crunch`
reads the description `cells/SUBCKT.toml` of the netlist's subcircuit from there, so it can be run
from any folder. Without a description it needs `--root`, because the nets of a cell have no root
otherwise, and its message gives the path it looked for. The commands that write into `build/`
(char, compare, contour, library, study and elmore with `--spice`) run from the project root.

A cell given to char, compare or contour must be a cell of the kit, that is, a subcircuit of the
kit's SPICE netlist, and it must have a description in `cells/`. Both are checked before any
netlist is looked for. Every netlist that is simulated is read first by necrun's own SPICE reader,
so a garbled line fails with its file and line before ngspice starts.

Times, capacitances and resistances on the command line and in `necrun.toml` (τ, `--sweep`,
`--port-load`, `--slew`, `--rd`, the port load and the contour load) follow one rule. A value is a
number with an optional exponent, then an optional SPICE scale factor (T, G, MEG, K, M, U, N, P or
F, in any case), then an optional unit, which is s for a time and F for a capacitance. A resistance
is in ohms and takes no unit. A time or capacitance needs a scale factor or its unit, because a
bare 8 would be 8 s. Anything else fails, and the message quotes the text. As in SPICE, M is milli,
so `8Ms` is 8 ms and `1F` is 1 fF. τ must be positive and finite, and its errors give it in ps. The
fill-in limit (`--fill`, `fill` in `necrun.toml`) is a whole number 0 or more. Netlists are read by
SPICE's own rule, which ignores letters after the scale factor.

We set no upper limit on τ. A τ far above the node time constants of a cell shorts every net to
one node (sg13g2_dfrbp_1 at 8 ms ends with 22 nodes for its 22 nets). That is the end point of the
crunch and passes its self-checks, and a bound short of it would have no basis in the method. To
make a value like `8Ms` visible, `necrun crunch` prints the τ it read, in ps, on its first line.

Method settings (solver options with the largest time step, off-grid bound, pushout, rays and brackets) are in `necrun.toml`, corners in
`corners.toml` and cells in `cells/`. `make samples CELL=...` copies a built library to `lib/`. CI rebuilds
the sample of sg13g2_dfrbp_1 and compares it with the committed one. The committed sample of sg13g2_dlhq_1 was
made on the step control of today's `necrun.toml` and is not rebuilt in CI. `signoff run signoff/library.toml` judges
every cell that `necrun library` has built; it runs outside CI, and its reports are in
`doc/results/`.

## Extraction

`necrun extract CELL` reads the cell from the kit's GDS into Magic and extracts it with wire
resistance. Resistance extraction covers the whole cell, because `extresist all` with no box set
treats only the labelled nets and leaves every inner net one node. The script therefore selects the
top cell first and sets threshold 0, tolerance 10 and simplify off, and prints these settings into
Magic's log (`build/run/extract/CELL/magic.log`). The netlist is written with the ports in the
kit's order and the capacitors sorted, so two runs give the same file.

The command fails, and leaves no netlist, when:

- a line of Magic's log contains `error`, `couldn't`, `can't`, `unknown option` or `invalid command`
  in any case (the usual warnings of a run pass),
- the log has no net summary (`Total Nets`, `Nets extracted`, `Nets output`), a summary lacks a
  line or a line does not parse, or the last summary has fewer output nets than total nets,
- the netlist is 50,000 bytes or more,
- the ports differ from the kit's, or the devices differ in ng × m or in total width (to 1e-3) for
  a model and gate net,
- a net without resistors holds a gate or bulk pin, or pins of more than two devices,
- the capacitance of the repaired netlist differs from a second Magic session without resistance
  (see Extraction in `doc/method.md`) by more than 1 % or 0.05 fF, whichever is larger, on a net
  or a pair of nets.

The first summary in the log comes from `extract all` and covers the labelled nets only, so the last
one is judged. Magic still leaves a few nets as a single node. These are the shared diffusion
between two devices in series (such as `a_132_114` of sg13g2_dfrbp_1, source of one device and
drain of the other), which has no wire, and the last check accepts them. Before it is checked, the
netlist is repaired from Magic's `.ext` of the same run: the substrate capacitance that `extresist`
drops is put back and every coupling between two nets is written as a coupling capacitor, where
`extresist` had written it to ground on both nets. On the code of commit 5c212f9 (sg13g2_dfrbp_2 on aca75b7) the six
cells of `cells/` extract as follows.

| cell | nets | resistors | capacitors | substrate capacitance restored | coupling | size |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 22 | 128 | 147 | 3.548 fF on 11 nets | 11.455 fF on 68 pairs | 15.3 KB |
| sg13g2_dfrbp_2 | 22 | 145 | 154 | 3.641 fF on 12 nets | 12.339 fF on 67 pairs | 16.8 KB |
| sg13g2_dfrbpq_1 | 21 | 114 | 137 | 3.361 fF on 11 nets | 11.135 fF on 65 pairs | 14.2 KB |
| sg13g2_dlhq_1 | 14 | 114 | 105 | 1.895 fF on 7 nets | 6.752 fF on 45 pairs | 10.5 KB |
| sg13g2_dllrq_1 | 16 | 92 | 93 | 1.571 fF on 8 nets | 5.247 fF on 40 pairs | 9.6 KB |
| sg13g2_sdfbbp_1 | 34 | 268 | 253 | 4.380 fF on 18 nets | 15.487 fF on 111 pairs | 26.2 KB |

Every device line carries `pre_layout`, the layout allowance of the kit's transistor models, as
`[netlist] pre_layout` of `necrun.toml` sets it for each netlist kind (plain, full, crunched).
`necrun crunch` writes the crunched setting and fails on an input whose devices carry another, and
the plain netlist is the kit's cell written to `build/plain/CELL.spice` with the plain setting. The
benches never set it, so signoff, which includes the netlist file as it is, simulates the same
devices as necrun. Every run reads the setting back from its netlist and fails when a device lacks it
or two devices differ, and the summaries of `char`, `compare` and `contour` give it. All three kinds
are at 1, the model's own default (Method, section Layout allowance of the device model).

`--metal1-sidewall-scale FACTOR` extracts with a copy of the kit's tech whose metal1 sidewall rule is
multiplied by FACTOR. It is meant for sensitivity runs only, needs `--out`, and its summary line and
Magic's log state the factor.

## Crates

clap, nalgebra, rayon, libloading, serde, serde_json, toml, csv, sha2, liberty-db (MIT licensed)
for reading the kit's Liberty header, and plotters for the PNG histograms and contours. All are served by the
registry as named. plotters is built without default features (bitmap backend, PNG encoder and
ab_glyph), so it needs no system library. Its text is set in DejaVu Sans, read at run time from
`/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf` (Debian's fonts-dejavu-core, which `.ci/run`
installs when it is missing); a missing font fails the plot. Every PNG carries a caption with the
commit of the working copy (`git rev-parse --short HEAD`, marked when tracked files differ from it,
or "commit unknown" without git or a repository) and the command that wrote it.
