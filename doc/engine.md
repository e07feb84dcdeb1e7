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

Every `tran` line carries TMAX, the largest step ngspice may take. It is `max_step_ratio` of `[solver]` in `necrun.toml` times the print step, or the largest step ngspice would take without TMAX where that is shorter (a fiftieth of a run shorter than 50 print steps). The benches keep their own print steps: a twelfth of the fastest input ramp or rough output edge in the delay and setup-hold benches and a twentieth of the ramp in the capacitance bench, each kept between 1 and 10 ps. The `.options` line also carries `trtol` and `chgtol` of `[solver]`, which set the truncation-error test of ngspice's step control. An option left unset is not written, so decks without it keep their cache keys. Both reach every bench, the decks that the ngspice program runs for the second measurement and the cache key, and the worker log gives them as `solver max_step_ratio set 0.5 effective 0.5` and so on. A point that stops with `Timestep too small` is run again at 0.9 times its print step, and so at 0.9 times its TMAX.

The setting is `max_step_ratio = 0.5`, `trtol = 1` and `chgtol = 1e-19`. With ngspice's defaults (`trtol = 7`, `chgtol = 1e-14`) the truncation-error test never acts on a cell, because the charge on a cell node (about 1 fF at 1.2 V, 1.2e-15 C) lies far below `chgtol`. The step then sits at TMAX through every edge, and at TMAX equal to the print step the delays come out up to about 1 ps off a converged solve. `trtol` alone changes nothing in that state: at 1 and at 2 it gave the figures of the default to the last digit.

### Convergence test

The rule is that halving the largest step moves no delay or transition by more than 0.1 ps and no pin capacitance by more than 0.1 % of its value at the shorter step. It is judged at the fastest point (first slew and first load of the kit's delay index, 0.0186 ns and 0.001 pF) and at the nominal point (0.0966 ns and 0.0234 pF) of every bench kind:

| bench | figures at each point |
|---|---|
| clock-to-Q of a flop, every output | delay and transition of both output edges |
| enable-to-Q and D-to-Q of a latch, every output | delay and transition of both output edges |
| setup-hold bench at its anchor, data and clock at the point's slew, 23.4 fF on Q | delay to Q of the rising and the falling capture |
| pin capacitance at the ramp of the point's slew | rise and fall capacitance of every input |

`necrun timestep CELL --ratios A,B,... [--trtol X] [--chgtol Y] [--reltol Z]` runs these points at each ratio and prints the largest move between neighbouring ratios. The step controls below were run on the full extraction of sg13g2_dfrbp_1 with `--fresh`, on the code of commit 62b0638, each at a share of the print step and at half of it (32 figures):

| step control | share | figures beyond the limit | largest move |
|---|---|---|---|
| ngspice's defaults | 1 | 11 | 0.524 ps |
| `trtol` 1 or 2 | 1 | 11 | 0.524 ps, every figure as with the defaults |
| `reltol` 1e-4 | 1 | 11 | 0.526 ps |
| `chgtol` 1e-16, 1e-17, 1e-18, 1e-19 | 1 | 11, 11, 13, 11 | 0.398, 0.285, 0.282, 0.226 ps |
| `chgtol` 1e-18, `trtol` 2 | 1 | 2 | 0.118 ps |
| `chgtol` 1e-18, `trtol` 1 | 1 | 1 | 0.120 ps |
| `chgtol` 1e-20, `trtol` 1 | 1 | 1 | 0.113 ps |
| `chgtol` 1e-19, `trtol` 1 | 1 | 0 | 0.099 ps |
| `chgtol` 1e-19, `trtol` 1 | 0.5 | 0 | 0.065 ps |

At a share of 1 the control with `chgtol` 1e-19 and `trtol` 1 passed on this cell but missed on the others, by up to 0.200 ps (enable-to-Q rise transition of the full sg13g2_dllrq_1), 0.166 ps (D-to-Q of the plain sg13g2_dlhq_1) and 0.142 ps (the plain sg13g2_dfrbp_1). At a share of 0.5 it passed on every cell and netlist that was run:

| cell, netlist | largest move, 0.5 against 0.25 | figure | largest capacitance move |
|---|---|---|---|
| sg13g2_dfrbp_1, full | 0.065 ps | Q_N nominal fall_transition | 0.029 % |
| sg13g2_dfrbp_1, plain | 0.069 ps | Q nominal fall_transition | 0.050 % |
| sg13g2_dllrq_1, full | 0.075 ps | Q/GATE_N nominal rise_transition | 0.037 % |
| sg13g2_dllrq_1, plain | 0.071 ps | Q/GATE_N nominal rise_transition | 0.042 % |
| sg13g2_dlhq_1, full | 0.093 ps | Q/GATE nominal fall_transition | 0.035 % |
| sg13g2_dlhq_1, plain | 0.084 ps | Q/GATE nominal fall_transition | 0.031 % |

The margin is smallest on sg13g2_dlhq_1, 7 % of the limit. The ngspice program ran one point against a converged solve (TMAX 0.05 ps, ngspice's defaults otherwise): clock-to-Q of the full sg13g2_dfrbp_1 at Q, nominal point. The setting gave 308.284 ps and 290.114 ps for the rising and falling delay against 308.310 ps and 290.087 ps, within 0.027 ps, where ngspice's defaults at the print step gave 308.444 ps and 290.828 ps (0.740 ps off), and a share of 0.2 with the defaults 0.043 ps off.

`tests/timestep.rs` runs the points of sg13g2_dfrbp_1 and sg13g2_dllrq_1 on the kit's plain netlists at the setting of `necrun.toml` and at half of its largest step, 32 transients on one worker a cell in a cache that starts empty, and fails when a figure moves beyond its limit, is missing at either step or a bench kind gives fewer figures than it should. The unit tests of `src/char/timestep.rs` cover the rule itself.

### Transient time

ngspice's CPU time on one worker for the fastest and nominal points of each bench kind on the full extractions, every transient run afresh (`necrun timestep CELL --netlist full --ratios R [--trtol 1 --chgtol 1e-19] --fresh`), on a machine shared with other jobs:

| bench | cell | defaults, share 1, s | setting, s | defaults, share 0.2, s |
|---|---|---|---|---|
| clock-to-Q, 4 transients | sg13g2_dfrbp_1 | 3.67 | 12.42 | 23.97 |
| setup-hold, 2 transients | sg13g2_dfrbp_1 | 3.69 | 11.69 | 24.90 |
| pin capacitance, 2 transients | sg13g2_dfrbp_1 | 9.31 | 20.41 | 49.06 |
| enable-to-Q, 2 transients | sg13g2_dllrq_1 | 1.56 | 3.21 | 4.68 |
| D-to-Q, 2 transients | sg13g2_dllrq_1 | 0.92 | 1.39 | 3.22 |
| setup-hold, 2 transients | sg13g2_dllrq_1 | 2.65 | 6.69 | 12.68 |
| pin capacitance, 2 transients | sg13g2_dllrq_1 | 3.92 | 10.11 | 26.48 |

The setting costs 1.5 to 3.4 times the transient time of ngspice's defaults at the print step, and about half of a fifth of the print step with the defaults, which also converges. `necrun compare sg13g2_dfrbp_1 --tau 8ps --workers 6` on the setting (code of commit e7a8b47) passed on all 196 points and 1,862 stages, worst delay −12.064 ps against its bound of 44.228 ps, in 196 transients that took 573 s of ngspice time on the full netlist and 316 s on the crunched one, against 337 s for both at the print step with the defaults.

Two clean-clone CI runs of commit 442cc4f, each on two cores (`taskset`) while the other ran on two more, gave the cost of the setting in CI. With the sample of the time (sg13g2_dfrbp_1 and sg13g2_dlhq_1 characterised and compared, the contours of sg13g2_dfrbp_1 and sg13g2_dllrq_1, 1,263 transients) `.ci/run` took 2,782 s, over the 45 minutes within which the setting was to be adopted. Without sg13g2_dlhq_1 (895 transients) it took 2,490 s, of which 1,339 s were the transients, 3.0 s of one core each, and 1,151 s the two cargo builds (635 s), the tests, the fault builds and sign-off. sg13g2_dlhq_1 therefore runs with `make library` and `make compare-all`, and the transient budget of the Makefile is restated from these figures.

## Configuration

`EngineConfig::for_job(root, job, workers, solver)` gives the run folder `root/build/run/JOB`, the cache `root/build/cache`, the kit's `.spiceinit` from `$PDK_ROOT`, and the library from `NGSPICE_LIBRARY` or else from `../lib/libngspice.so` beside the first `ngspice` program on PATH. Each missing item fails with a message that names it. Only one engine may use a job name at a time. The engine holds an exclusive lock on `build/run/JOB/lock` for its life, and a second engine on the same job fails at start with the folder's name. `necrun contour` names its jobs by cell, corner, pin, netlist and mode (the pair of netlists, a netlist alone with its tables or its nominal contour, and the kit's plain netlist on the kit's index), so any two of its runs can go at once.

## Measured figures

One worker, release build, with other tests running in parallel:

| item | figure |
|---|---|
| kit inverter bench load (`.lib cornerMOSlv.lib mos_tt`, PSP 103 via OSDI) | about 0.4 s |
| kit inverter transient, 3 ns at a 1 ps step, 3020 time points | 0.19 to 0.23 s |
