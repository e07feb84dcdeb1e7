# ngspice engine

The engine runs ngspice through its shared library. Every worker thread of a rayon pool loads its own copy of `libngspice.so`, because one loaded library holds the whole simulator in globals. A copy at a distinct path gives a distinct `dlopen` handle and so a distinct simulator. Each copy is placed in a fresh folder `build/run/JOB/wK/lib-PID-N/` and is never written again, so a process that still has an older copy mapped is not disturbed.

## Normal operation

At start-up each worker does the following on its own thread:

- copies the library and loads it with `RTLD_LOCAL`, then calls `ngSpice_Init` with the SendChar, SendStat, ControlledExit, SendData, SendInitData and BGThreadRunning callbacks, whose user data points at that worker's own state (output lines, exit notice, progress),
- sends `set num_threads=1` and `set noinit`, sets `PDK_ROOT` and `PDK` as ngspice variables,
- sends the lines of the kit's `.spiceinit` with `$PDK_ROOT` and `$PDK` written out as absolute paths, and copies the `.spiceinit` into `wK/` beside the decks.

The kit's `osdi` lines are not sent as they stand. Every instance loads its own copy of each OSDI model from `lib-PID-N/osdi/`, because ngspice writes its logging and limiting callbacks into globals of the model library, and a shared model library would call into whichever instance loaded it last. The OSDI models also need libm in global scope, which the engine opens once with `RTLD_GLOBAL`.

A bench is loaded once a worker with `ngSpice_Circ`, under the key that the caller makes from cell, corner, netlist and bench kind. The solver options are appended to the deck as one `.options itl1 itl2 itl4 reltol method` line, and the deck as sent is written to `wK/KEY.cir`. Each point then sends its `alter` commands and `tran TSTEP TSTOP`, reads its vectors with `ngGet_Vec_Info`, and frees the plot with `destroy all`. The measure closure runs after the worker has been released.

An `alter` stays in force for later points on the same worker. We therefore track what every point has changed, and a point that does not set all of it again gets the bench loaded afresh. Results never depend on which points a worker ran before. With the usual benches, where every point sets the same sources and loads, the bench is loaded only once. On the kit inverter, a run after a run with another load gave the same sums of all `time` and `v(out)` samples, to the last bit, as a run on a freshly loaded bench.

A vector name `rusage:COUNTER` (for example `rusage:traniter`) returns what that ngspice counter rose by during the run. The counters add up over all runs of a loaded circuit, so the engine reads them before and after the transient.

## Outcomes

Every point ends in exactly one outcome:

| outcome | cause | value |
|---|---|---|
| Pass | the measure closure returned a value | the value |
| Fail | the measure closure found that the bench criterion failed | reason only |
| Error | see below | reason only |

A point is an Error when:

- ngspice writes any line to stderr during the load, an alter or the transient, or a stdout line that starts with an error or warning or reports `Timestep too small`,
- ngspice calls ControlledExit (for example after `quit`), or jumps out of `ngSpice_Command` or `ngSpice_Circ`,
- the time vector ends more than 1e-9 relative before tstop, or an asked-for vector is missing,
- the measure closure returns an error.

Notes on stderr such as `Note: Dynamic gmin stepping completed` are not errors unless they mention an error, warning, failure or abort. They are copied into the worker log. After a ControlledExit the instance is unloaded, a fresh copy is brought up in a new `lib-` folder and the bench is reloaded by the next point. After any other error on a point the next point loads the bench afresh.

## Iteration limits

ngspice 45 raises every iteration limit below 100 to 100 in `NIiter`, as described in "ngspice transient step retry and the iteration-limit floor". The worker log therefore gives each solver option as set and as effective, for example `solver itl4 set 10 effective 100`. We apply the floor for versions up to 47 and log the effective value of later versions as unknown.

The test `itl4_below_100_is_raised_to_100` shows the floor on `tests/cases/engine_jump.cir`, an exponential current source behind a voltage step that lands in the last time step.

| run | itl4 | transient iterations | rejected points | result |
|---|---|---|---|---|
| no step | 10 | 614 | 0 | pass |
| 2 V step | 10 | 670 | 0 | pass |
| 2 V step | 100 | 670 | 0 | pass |
| 6 V step | 100 | | | Timestep too small |
| 6 V step | 300 | 829 | 0 | pass |

The runs with and without the 2 V step take the same 308 time points and differ only in the last one, and no point was rejected. At itl4 = 10 the last time point therefore converged in one Newton call that ran 56 iterations more than without the step. The 6 V rows show that a limit above the floor does take effect.

## Cache

Outcomes are stored as JSON in `build/cache/XX/KEY.json`. The key is the SHA-256 of the deck as sent (with its `.options` line, and without the comment lines after its title), the text of every file named by a `.include` line (so an edited netlist at the same path is simulated again), a digest of the kit's `.spiceinit`, of every compiled model it loads and of every file in the folders on its sourcepath (the model libraries), the alter commands in order, the `tran` line, the vectors asked for, the corner, the measurement name and the ngspice version printed by the library (`ngspice-45`). Each part is length-prefixed before hashing.

- A cached Pass is always returned. A cached Fail or Error is returned unless `retry_failed` is set, in which case the point is run again and the entry replaced.
- An entry that does not parse is logged and the point is run again.
- Errors whose cause lies outside the deck (a library copy that will not load, a worker without an instance) are not cached.

serde_json is built with `float_roundtrip`, because its default parser can read a cached f64 back one unit in the last place off.

`transient_count()` counts every `tran` command sent, including those that end in an error. Cache hits are not counted. No limit in the engine depends on wall time.

## Progress

An engine is quiet unless `Engine::show_progress` is called. `necrun char`, `contour` and `compare` call it for every engine they start, and `library` through its char step, while the tests and the other commands leave it off. The report goes to stderr, labelled with the job name, and it changes no result, cache key, transient count or line of stdout.

| figure | counts |
|---|---|
| points done | points that `run` has returned, cache hits and errors included |
| points planned | points handed to `run` so far |
| transients | `transient_count()` |
| elapsed | time since `Engine::new` was called |

A bisection does not know its total ahead, so the planned count grows batch by batch and the bar moves back when a batch starts.

When stderr is a terminal, one line is redrawn with a carriage return at the start of every batch and at every finished point. It is kept below 80 columns, because a wrapped line cannot be redrawn in place, and a job name that does not fit loses its start. The bar is blanked at the end of every `run`, so that what the command prints between batches starts on a clean line. Otherwise a plain line such as `char-sg13g2_dlhq_1-tt-crunched: 50 of 212 points done, 48 transients, 1:05 elapsed` is written each time the points done reach a multiple of 50, and never more often. When the engine is dropped, a last line in the same form gives the final counts, unless nothing was planned or a plain line gave the same count already.

`NECRUN_PROGRESS=off` keeps every engine quiet, and `on` or no value leaves it to the command. Any other value fails the command as its first engine starts. Errors in writing to stderr are ignored, so that a closed stderr does not stop a run.

## Hazards of the shared library

- `ngSpice_nospinit` and `ngSpice_nospiceinit` crash in ngspice 45 when called before `ngSpice_Init`, as their documentation asks. ngspice then reads `.spiceinit` from the working folder, or else from the home folder of the user, in every instance. The engine refuses to start when either file exists, because such a file would change results outside the cache key.
- The system `spinit` still runs and loads the XSPICE code models from one shared path, so decks must not use code model devices.
- The ngspice source installs its own SIGINT handler in `ngSpice_Init` (in builds with threads) and around each command. The engine puts the host handler back after each call, so Ctrl-C ends the program between runs, and `tests/engine_signal.rs` checks that SIGINT is not caught after a run and a reload. When ngspice catches the interrupt inside a run, the engine ends the process with SIGINT and nothing of that run is cached.
- The environment of the machine may name another kit in `PDK`. The engine sets `PDK` and `PDK_ROOT` inside each instance and never reads them from the environment for the kit paths.

## Largest time step

Every `tran` line carries TMAX, the largest step ngspice may take. It is `max_step_ratio` of `[solver]` in `necrun.toml` times the print step, or the largest step ngspice would take without TMAX where that is shorter (a fiftieth of a run shorter than 50 print steps). The benches keep their own print steps: a twelfth of the fastest input ramp or rough output edge in the delay and setup-hold benches and a twentieth of the ramp in the capacitance bench, each kept between 1 and 10 ps. At the converged share of 0.2, TMAX would lie between 0.2 and 2 ps and follow the fastest edge of each point. The share is 1 today, ngspice's own largest step, for the reason given at the end of this section. It reaches every bench, the decks that the ngspice program runs for the second measurement and the cache key through the `tran` line, and the worker log gives it as `solver max_step_ratio set 1 effective 1`. A point that stops with `Timestep too small` is run again at 0.9 times its print step, and so at 0.9 times its TMAX.

Without TMAX ngspice took the print step as its largest step, and with `reltol = 1e-3` the step stayed at that limit through the output edges. At the nominal point of sg13g2_dllrq_1 (GATE_N slew 0.0966 ns, 0.0234 pF, print step 9.47 ps) enable-to-Q came out 1.145 ps (rise) and 0.606 ps (fall) above a converged solve.

The figures below were made on 2026-12-20, on a machine shared with other jobs, with the code of commit e6398f1. The fixed steps and the converged solve were run with commit 455cfaf, which had a fixed `max_step` in picoseconds in place of the ratio.

We tie TMAX to the print step rather than fixing it in picoseconds because a fixed step costs most where it is least needed. A fixed TMAX of 1 ps passes the test below as well, but the points at slow slews and large loads, whose print step is 10 ps and whose runs are the longest, then take ten times their time points. `necrun compare sg13g2_dlhq_1 --tau 8ps` took 137,438 time points and 157 s of one core at the print step, 823,317 and 856 s at 1 ps, and 675,551 and 615 s at a fifth of the print step.

### Convergence test

The rule is that halving the largest step moves no delay or transition by more than 0.1 ps and no pin capacitance by more than 0.1 % of its value at the shorter step. It is judged at the fastest point (first slew and first load of the kit's delay index, 0.0186 ns and 0.001 pF) and at the nominal point (0.0966 ns and 0.0234 pF) of every bench kind:

| bench | figures at each point |
|---|---|
| clock-to-Q of a flop, every output | delay and transition of both output edges |
| enable-to-Q and D-to-Q of a latch, every output | delay and transition of both output edges |
| setup-hold bench at its anchor, data and clock at the point's slew, 23.4 fF on Q | delay to Q of the rising and the falling capture |
| pin capacitance at the ramp of the point's slew | rise and fall capacitance of every input |

`necrun timestep CELL --ratios A,B,...` runs these points at each ratio and prints the largest move between neighbouring ratios. On the full extractions the largest moves were:

| largest step | sg13g2_dfrbp_1, ps | sg13g2_dfrbp_1, % | sg13g2_dllrq_1, ps | sg13g2_dllrq_1, % |
|---|---|---|---|---|
| print step against a half of it | 0.532 | 0.231 | 0.835 | 0.135 |
| a half against a quarter | 0.155 | 0.058 | 0.227 | 0.029 |
| a quarter against an eighth | 0.047 | 0.016 | 0.062 | 0.018 |
| a fifth against a tenth | 0.033 | 0.014 | 0.039 | 0.015 |
| an eighth against a sixteenth | 0.015 | 0.012 | 0.017 | 0.014 |

The largest moves lie at the nominal point, in the delays of Q. On the kit's plain netlists, which have no wire resistance and switch faster, a fifth against a tenth moved at most 0.043 ps on sg13g2_dfrbp_1, 0.045 ps on sg13g2_dllrq_1 and 0.068 ps on sg13g2_dlhq_1, and no capacitance by more than 0.018 %. A quarter passed on the full extractions but moved the enable-to-Q cell_fall of the plain sg13g2_dlhq_1 by 0.1009 ps, so we took a fifth. Its worst move is a third below the limit on sg13g2_dlhq_1 and more than half below it on the two cells of the test.

With TMAX fixed in picoseconds (commit 455cfaf, which had a `max_step` setting in place of the ratio) the same points gave:

| largest step | sg13g2_dfrbp_1, ps | sg13g2_dfrbp_1, % | sg13g2_dllrq_1, ps | sg13g2_dllrq_1, % |
|---|---|---|---|---|
| print step against 4 ps | 0.546 | 0.234 | 0.920 | 0.137 |
| 4 ps against 2 ps | 0.111 | 0.055 | 0.166 | 0.029 |
| 2 ps against 1 ps | 0.139 | 0.039 | 0.110 | 0.052 |
| 1.5 ps against 0.75 ps | 0.058 | 0.051 | 0.064 | 0.070 |
| 1.25 ps against 0.625 ps | 0.057 | 0.043 | 0.044 | 0.057 |
| 1 ps against 0.5 ps | 0.035 | 0.024 | 0.028 | 0.043 |
| 0.5 ps against 0.25 ps | 0.010 | 0.020 | 0.016 | 0.015 |

A fixed 2 ps fails at the fastest point, whose print step (1.6 to 2.6 ps) stays the largest step there and whose transitions move 0.11 to 0.14 ps when it is halved.

We checked the converged solve on the full sg13g2_dllrq_1 with `--method gear --reltol 1e-6` and `--method trap --reltol 1e-6` at a TMAX of 0.05 ps. The two agree within 0.0001 ps on all 20 delays and transitions and within 0.003 % on the 12 capacitances, and give 342.7074 ps and 271.5107 ps for enable-to-Q at the nominal point. Against that solve no figure lies further off than 1.145 ps (and 0.17 % for a capacitance) at the print step, and 0.052 ps (and 0.022 %) at a fifth of it.

`tests/timestep.rs` runs the points of sg13g2_dfrbp_1 and sg13g2_dllrq_1 on the kit's plain netlists at `max_step_ratio` and at half of it, 32 transients on one worker a cell in a cache that starts empty, and fails when a figure moves beyond its limit, is missing at either step or a bench kind gives fewer figures than it should. The unit tests of `src/char/timestep.rs` cover the rule itself.

### Transient time

ngspice's CPU time a transient, one worker, on the full extractions at the fastest and nominal points, with every transient run afresh (`necrun timestep CELL --netlist full --ratios 1,0.2 --fresh`):

| bench | cell | at the print step, s | at a fifth of it, s | factor |
|---|---|---|---|---|
| clock-to-Q | sg13g2_dfrbp_1 | 0.85 | 4.09 | 4.8 |
| setup-hold | sg13g2_dfrbp_1 | 1.80 | 9.13 | 5.1 |
| pin capacitance | sg13g2_dfrbp_1 | 4.25 | 21.65 | 5.1 |
| enable-to-Q | sg13g2_dllrq_1 | 0.77 | 2.82 | 3.7 |
| D-to-Q | sg13g2_dllrq_1 | 0.46 | 1.98 | 4.3 |
| setup-hold | sg13g2_dllrq_1 | 1.45 | 5.92 | 4.1 |
| pin capacitance | sg13g2_dllrq_1 | 2.70 | 10.92 | 4.0 |

The CI sample's commands, each run with one worker on the same extraction in a project folder of its own (CPU time of the whole command):

| command | at the print step | at a fifth of it |
|---|---|---|
| `necrun char sg13g2_dfrbp_1 --netlist crunched` | 263 s, 212 transients | 1,104 s, 223 transients |
| `necrun char sg13g2_dlhq_1 --netlist crunched` | 110 s, 173 transients | 323 s, 180 transients |
| `necrun compare sg13g2_dfrbp_1 --tau 8ps` | 337 s, 199 transients | 1,081 s, 210 transients |
| `necrun compare sg13g2_dlhq_1 --tau 8ps` | 157 s, 197 transients | 615 s, 206 transients |
| `necrun contour sg13g2_dfrbp_1` | 185 s, 245 transients | 989 s, 245 transients |
| sum | 1,052 s, 1,026 transients | 4,112 s, 1,064 transients |

The extra transients are retries after `Timestep too small`, which come more often at the shorter step (26 in the char run of sg13g2_dfrbp_1, every one of which passed). With the print step the char runs of both cells gave the committed samples in `lib/` to the last digit, so TMAX at the print step is the same solve as no TMAX.

The last CI run took 1,119 s on two cores for the same 1,026 transients, about half of it in transients, which agrees with the 1,052 s of one core above. We estimate that the new step adds (4,112 − 1,052) / 2 = 1,530 s on two cores and `tests/timestep.rs` about 150 s more (277 s on one thread for its two tests), so CI should take about 2,800 s, 47 minutes, against the limit of 60. This is an estimate from runs on a shared machine, not a CI run.

Two findings of these runs bear on CI. `necrun compare sg13g2_dfrbp_1 --tau 8ps` fails at a fifth of the print step with 12 crossings of inner nets that have no counterpart (10 at a quarter), all on the Q_N bench at slew 1.263 ns and loads from 23.4 to 180 fF. After the second clock edge the root of a_1489_191 lingers at the 50 % level, and at 39 fF the full netlist dips to 0.59990 V for 3.7 ps while the crunched netlist stays at 0.60011 V. ngspice gives the same dip with gear and with trap at reltol 1e-6 and a TMAX of 0.25 ps, and the 10 ps print step stepped over it. The comparison counts the dip as two crossings that only the full netlist has. The committed samples in `lib/` move as well. Built again at a fifth of the print step, most of their delays and transitions fall, by up to 1.23 ps and 0.66 ps, some rise by up to 0.41 ps (at slew 0.0966 ns and the larger loads), and their pin capacitances change by up to 0.09 %. No entry moves by more than 0.92 %.

We keep the share at 1, where the sample and its committed Liberty are as before, until the stage matching of `necrun compare` copes with such a dip, for example with a hysteresis band that the crossings of both netlists must leave. The item stands in `signoff/pending` (`spec:part:time-step`), and the two tests of `tests/timestep.rs` are kept as known misses, since at a share of 1 halving the step moves the delays by up to 0.8 ps. The CI estimate above is for the day the share becomes 0.2.

## Configuration

`EngineConfig::for_job(root, job, workers, solver)` gives the run folder `root/build/run/JOB`, the cache `root/build/cache`, the kit's `.spiceinit` from `$PDK_ROOT`, and the library from `NGSPICE_LIBRARY` or else from `../lib/libngspice.so` beside the first `ngspice` program on PATH. Each missing item fails with a message that names it. Only one engine may use a job name at a time. The engine holds an exclusive lock on `build/run/JOB/lock` for its life, and a second engine on the same job fails at start with the folder's name. `necrun contour` names its jobs by cell, corner, pin, netlist and mode (the pair of netlists, a netlist alone with its tables or its nominal contour, and the kit's plain netlist on the kit's index), so any two of its runs can go at once.

## Measured figures

One worker, release build, with other tests running in parallel:

| item | figure |
|---|---|
| kit inverter bench load (`.lib cornerMOSlv.lib mos_tt`, PSP 103 via OSDI) | about 0.4 s |
| kit inverter transient, 3 ns at a 1 ps step, 3020 time points | 0.19 to 0.23 s |
