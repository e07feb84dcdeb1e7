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

Outcomes are stored as JSON in `build/cache/XX/KEY.json`. The key is the SHA-256 of the deck as sent (with its `.options` line), the text of every file named by a `.include` line (so an edited netlist at the same path is simulated again), a digest of the kit's `.spiceinit`, of every compiled model it loads and of every file in the folders on its sourcepath (the model libraries), the alter commands in order, the `tran` line, the vectors asked for, the corner, the measurement name and the ngspice version printed by the library (`ngspice-45`). Each part is length-prefixed before hashing.

- A cached Pass is always returned. A cached Fail or Error is returned unless `retry_failed` is set, in which case the point is run again and the entry replaced.
- An entry that does not parse is logged and the point is run again.
- Errors whose cause lies outside the deck (a library copy that will not load, a worker without an instance) are not cached.

serde_json is built with `float_roundtrip`, because its default parser can read a cached f64 back one unit in the last place off.

`transient_count()` counts every `tran` command sent, including those that end in an error. Cache hits are not counted. No limit in the engine depends on wall time.

## Hazards of the shared library

- `ngSpice_nospinit` and `ngSpice_nospiceinit` crash in ngspice 45 when called before `ngSpice_Init`, as their documentation asks. ngspice then reads `.spiceinit` from the working folder, or else from the home folder of the user, in every instance. The engine refuses to start when either file exists, because such a file would change results outside the cache key.
- The system `spinit` still runs and loads the XSPICE code models from one shared path, so decks must not use code model devices.
- The ngspice source installs its own SIGINT handler in `ngSpice_Init` (in builds with threads) and around each command. The engine puts the host handler back after each call, so Ctrl-C ends the program between runs, and `tests/engine_signal.rs` checks that SIGINT is not caught after a run and a reload. When ngspice catches the interrupt inside a run, the engine ends the process with SIGINT and nothing of that run is cached.
- The environment of the machine may name another kit in `PDK`. The engine sets `PDK` and `PDK_ROOT` inside each instance and never reads them from the environment for the kit paths.

## Largest time step

ngspice takes no step longer than TMAX, and without one it takes the print step (or a fiftieth of
the run where that is shorter). Our print steps follow the fastest edge of a point and lie between
1 and 10 ps, so at the nominal point of sg13g2_dllrq_1 (GATE_N slew 0.0966 ns, 23.4 fF) the largest
step is 9.47 ps. There the reported delays lie 1.14 ps (rise) and 0.61 ps (fall) above a converged
solve (342.707 and 271.511 ps, the same to 0.0001 ps with gear, trap and reltol 1e-6 at a 0.05 ps
step), and a 1 ps largest step brings the gap to 0.015 ps.

Every tran line now carries TMAX as `max_step_ratio` of `necrun.toml` times the print step, and
the retry of a point stopped by timestep too small shortens both. `necrun timestep CELL` runs every
bench kind (flop clock-to-Q, latch enable-to-Q and D-to-Q, the setup-hold bench's delay to Q, pin
capacitance) at the fastest and the nominal slew with the share halved step by step, and prints how
far each figure moved from the share before, with ngspice's time. The rule is that halving the
share moves no delay or transition by more than 0.1 ps and no pin capacitance by more than 0.1 %.

| share of the print step | result on the kit's plain netlists of sg13g2_dfrbp_1 and sg13g2_dllrq_1 |
|---|---|
| 1 (ngspice's default) | delays lie up to 1.14 ps above the converged solve (sg13g2_dllrq_1, above) |
| a fixed 1 ps | 0.015 ps from the converged solve at that point, but the slowest points of the grid take six times the time points |
| 0.25 | a delay of sg13g2_dlhq_1 moved by 0.1009 ps when halved |
| 0.2 | passes |

The share stays at 1 for now. With 0.2 the sample flow of sg13g2_dfrbp_1 changes in two ways. The
off-grid check of its delay tables adds one load (Q_N fall_transition missed by 5.4 ps at 12.2 fF),
and `necrun compare` at τ = 8 ps fails, because at clock slew 1.263 ns and loads of 23.4 to 108 fF
the full netlist shows two more 50 % crossings of the inner net a_1489_191 after the second CLK
rise than the crunched netlist. We have not yet found whether these are a real ripple of that net
around mid-rail, which the finer step resolves, or a fault of the stage matching. Until then the
convergence tests of `tests/timestep.rs` are known misses and the item stands on the pending list.
These figures come from runs of commit e6398f1 on 2026-12-20 (the sample flow with `make test`,
seven workers, and the steps of `necrun timestep` on one worker).

## Configuration

`EngineConfig::for_job(root, job, workers, solver)` gives the run folder `root/build/run/JOB`, the cache `root/build/cache`, the kit's `.spiceinit` from `$PDK_ROOT`, and the library from `NGSPICE_LIBRARY` or else from `../lib/libngspice.so` beside the first `ngspice` program on PATH. Each missing item fails with a message that names it. Only one engine may use a job name at a time.

## Measured figures

One worker, release build, with other tests running in parallel:

| item | figure |
|---|---|
| kit inverter bench load (`.lib cornerMOSlv.lib mos_tt`, PSP 103 via OSDI) | about 0.4 s |
| kit inverter transient, 3 ns at a 1 ps step, 3020 time points | 0.19 to 0.23 s |
