use necrun::spice::{Bench, Engine, EngineConfig, MeasureError, Outcome, Point, SolverOptions, Waves};
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

// HELPERS

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn solver(itl4: u32) -> SolverOptions {
    SolverOptions { itl1: 100, itl2: 50, itl4, reltol: 1e-3, method: "gear".into(), minbreak: 1e-15, max_step_ratio: 1.0, trtol: None, chgtol: None }
}

/// An engine on plain decks, with its own run and cache folders. The cache starts empty
/// unless `keep_cache` is set.
fn plain_engine(name: &str, workers: usize, solver: SolverOptions, retry_failed: bool, keep_cache: bool) -> Engine {
    let base = root().join("build/test/engine").join(name);
    let cache_dir = base.join("cache");
    if !keep_cache {
        let _ = std::fs::remove_dir_all(&base);
    }
    std::fs::create_dir_all(&base).unwrap();
    let spiceinit = base.join("plain.spiceinit");
    std::fs::write(&spiceinit, "* no kit: plain R, C and source decks\n").unwrap();
    let config = EngineConfig {
        workers,
        run_dir: base.join("run"),
        cache_dir,
        retry_failed,
        solver,
        spiceinit,
        libngspice: necrun::spice::libngspice().unwrap(),
    };
    Engine::new(config).unwrap()
}

fn bench(name: &str, key: &str) -> Bench {
    let deck = std::fs::read_to_string(root().join("tests/cases").join(name)).unwrap();
    Bench { key: key.into(), corner: "tt".into(), deck }
}

fn point(label: &str, alters: &[&str], tstep: f64, tstop: f64, vectors: &[&str]) -> Point {
    Point {
        label: label.into(),
        alters: alters.iter().map(|alter| alter.to_string()).collect(),
        tstep,
        tstop,
        vectors: vectors.iter().map(|name| name.to_string()).collect(),
    }
}

/// First time the wave crosses `level` going up, linear between samples
fn rising_crossing(time: &[f64], wave: &[f64], level: f64) -> Option<f64> {
    (1..wave.len()).find(|&k| wave[k - 1] < level && wave[k] >= level).map(|k| {
        let fraction = (level - wave[k - 1]) / (wave[k] - wave[k - 1]);
        time[k - 1] + fraction * (time[k] - time[k - 1])
    })
}

fn falling_crossing(time: &[f64], wave: &[f64], level: f64) -> Option<f64> {
    (1..wave.len()).find(|&k| wave[k - 1] > level && wave[k] <= level).map(|k| {
        let fraction = (wave[k - 1] - level) / (wave[k - 1] - wave[k]);
        time[k - 1] + fraction * (time[k] - time[k - 1])
    })
}

/// 50 % delay of out after the input step at 1 ns
fn rc_delay(_point: &Point, waves: &Waves) -> Result<f64, MeasureError> {
    let time = waves.get("time").ok_or_else(|| MeasureError::Error("no time".into()))?;
    let out = waves.get("v(out)").ok_or_else(|| MeasureError::Error("no v(out)".into()))?;
    let crossing = rising_crossing(time, out, 0.5).ok_or_else(|| MeasureError::Fail("out never reached 0.5 V".into()))?;
    Ok(crossing - 1.0000005e-9)
}

fn error_reason<R: std::fmt::Debug>(outcome: &Outcome<R>) -> &str {
    match outcome {
        Outcome::Error(reason) => reason,
        other => panic!("expected an error, got {other:?}"),
    }
}

fn value(outcome: &Outcome<f64>) -> f64 {
    match outcome {
        Outcome::Pass(value) => *value,
        other => panic!("expected a pass, got {other:?}"),
    }
}

// RUNS

#[test]
fn rc_step_delay_is_ln2_rc() {
    let engine = plain_engine("rc-delay", 1, solver(10), false, false);
    let points = [point("1k", &[], 1e-12, 6e-9, &["time", "v(out)"])];
    let outcomes = engine.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    let delay = value(&outcomes[0]);
    let expected = std::f64::consts::LN_2 * 1e3 * 1e-12;
    let error = (delay - expected).abs() / expected;
    assert!(error < 0.005, "delay {delay:e} s against {expected:e} s, {:.3} %", error * 100.0);
    assert_eq!(engine.transient_count(), 1);
}

#[test]
fn two_workers_match_one() {
    let points: Vec<Point> = (1..=8)
        .map(|k| point(&format!("r{k}"), &[&format!("alter r1 {}", k * 500)], 1e-12, 30e-9, &["time", "v(out)"]))
        .collect();
    let one = plain_engine("pool-one", 1, solver(10), false, false);
    let two = plain_engine("pool-two", 2, solver(10), false, false);
    let single = one.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    let pair = two.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    assert_eq!(single, pair);
    assert_eq!(two.transient_count(), 8);

    // every point really ran on its own resistance, in the order given
    let delays: Vec<f64> = single.iter().map(value).collect();
    assert!(delays.windows(2).all(|pair| pair[1] > pair[0]), "{delays:?}");

    // and both workers took part
    for index in 0..2 {
        let log = std::fs::read_to_string(two.worker_log(index)).unwrap();
        assert!(log.contains(" pass"), "worker {index} ran no point:\n{log}");
    }
}

#[test]
fn point_that_drops_an_alter_gets_a_fresh_bench() {
    let engine = plain_engine("fresh-bench", 1, solver(10), false, false);
    let rc = bench("engine_rc.cir", "rc");
    let points = [point("plain", &[], 1e-12, 6e-9, &["time", "v(out)"]), point("5k", &["alter r1 5k"], 1e-12, 30e-9, &["time", "v(out)"])];
    let outcomes = engine.run(&rc, &points, "rc-delay", rc_delay);
    assert!(value(&outcomes[1]) > 4.0 * value(&outcomes[0]));

    // another measurement name, so the point runs on the altered bench rather than from the cache
    let again = engine.run(&rc, &points[..1], "rc-delay-again", rc_delay);
    assert_eq!(again[0], outcomes[0]);
    assert_eq!(engine.transient_count(), 3);
    let log = std::fs::read_to_string(engine.worker_log(0)).unwrap();
    assert_eq!(log.matches("bench rc loaded").count(), 2, "{log}");
}

// ERRORS

#[test]
fn unknown_model_is_an_error_with_the_ngspice_message() {
    let engine = plain_engine("unknown-model", 1, solver(10), false, false);
    let points = [point("op", &[], 1e-12, 1e-9, &["time", "v(a)"])];
    let outcomes = engine.run(&bench("engine_unknown_model.cir", "unknown-model"), &points, "any", |_, _| Ok(0.0));
    let reason = error_reason(&outcomes[0]);
    assert!(reason.contains("nomodel"), "{reason}");
    assert_eq!(engine.transient_count(), 0);
}

#[test]
fn bad_line_is_an_error_with_the_ngspice_message() {
    let engine = plain_engine("bad-line", 1, solver(10), false, false);
    let points = [point("op", &[], 1e-12, 1e-9, &["time", "v(in)"])];
    let outcomes = engine.run(&bench("engine_bad_line.cir", "bad-line"), &points, "any", |_, _| Ok(0.0));
    let reason = error_reason(&outcomes[0]);
    assert!(reason.to_lowercase().contains("r1"), "{reason}");
}

#[test]
fn deck_with_a_control_block_is_an_error() {
    let engine = plain_engine("control-block", 1, solver(10), false, false);
    let mut deck = bench("engine_rc.cir", "rc-control");
    deck.deck.push_str(".control\nquit\n.endc\n");
    let outcomes = engine.run(&deck, &[point("p", &[], 1e-12, 1e-9, &["time"])], "any", |_, _| Ok(0.0));
    assert!(error_reason(&outcomes[0]).contains(".control"));
}

#[test]
fn timestep_too_small_is_an_error() {
    let engine = plain_engine("timestep", 1, solver(10), false, false);
    let points = [point("6V", &["alter vh 6"], 10e-12, 3e-9, &["time", "v(a)"])];
    let outcomes = engine.run(&bench("engine_jump.cir", "jump"), &points, "any", |_, _| Ok(0.0));
    let reason = error_reason(&outcomes[0]);
    assert!(reason.contains("Timestep too small"), "{reason}");
    assert_eq!(engine.transient_count(), 1);
}

#[test]
fn missing_vector_is_an_error() {
    let engine = plain_engine("missing-vector", 1, solver(10), false, false);
    let points = [point("p", &[], 1e-12, 2e-9, &["time", "v(nowhere)"])];
    let outcomes = engine.run(&bench("engine_rc.cir", "rc"), &points, "any", |_, _| Ok(0.0));
    assert!(error_reason(&outcomes[0]).contains("v(nowhere)"));
}

#[test]
fn bad_alter_is_an_error() {
    let engine = plain_engine("bad-alter", 1, solver(10), false, false);
    let points = [
        point("p", &["alter rnothere 5k"], 1e-12, 2e-9, &["time", "v(out)"]),
        point("q", &[], 1e-12, 6e-9, &["time", "v(out)"]),
    ];
    let outcomes = engine.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    assert!(error_reason(&outcomes[0]).contains("rnothere"));
    value(&outcomes[1]);
}

#[test]
fn controlled_exit_is_an_error_and_the_worker_recovers() {
    let engine = plain_engine("controlled-exit", 1, solver(10), false, false);
    let rc = bench("engine_rc.cir", "rc");
    let outcomes = engine.run(&rc, &[point("quit", &["quit"], 1e-12, 6e-9, &["time", "v(out)"])], "rc-delay", rc_delay);
    let reason = error_reason(&outcomes[0]);
    assert!(reason.contains("ControlledExit"), "{reason}");

    let after = engine.run(&rc, &[point("after", &[], 1e-12, 6e-9, &["time", "v(out)"])], "rc-delay", rc_delay);
    let fresh = plain_engine("controlled-exit-fresh", 1, solver(10), false, false);
    let reference = fresh.run(&rc, &[point("after", &[], 1e-12, 6e-9, &["time", "v(out)"])], "rc-delay", rc_delay);
    assert_eq!(after, reference);

    let log = std::fs::read_to_string(engine.worker_log(0)).unwrap();
    assert!(log.contains("instance reloaded"), "{log}");
    let loads = log.lines().filter(|line| line.starts_with("instance ") && line.contains(" ngspice-")).count();
    assert_eq!(loads, 2, "{log}");
}

// CACHE

#[test]
fn cache_hit_leaves_the_count_unchanged() {
    let points: Vec<Point> =
        (1..=3).map(|k| point(&format!("r{k}"), &[&format!("alter r1 {}", k * 1000)], 1e-12, 20e-9, &["time", "v(out)"])).collect();
    let first = plain_engine("cache-hit", 2, solver(10), false, false);
    let fresh = first.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    assert_eq!(first.transient_count(), 3);
    let again = first.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    assert_eq!(first.transient_count(), 3);
    assert_eq!(fresh, again);
    drop(first);

    // a new engine on the same cache, and a different measurement name misses it
    let second = plain_engine("cache-hit", 1, solver(10), false, true);
    assert_eq!(second.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay), fresh);
    assert_eq!(second.transient_count(), 0);
    second.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay-other", rc_delay);
    assert_eq!(second.transient_count(), 3);
    drop(second);

    // so do other solver options, which are part of the deck
    let third = plain_engine("cache-hit", 1, solver(100), false, true);
    third.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    assert_eq!(third.transient_count(), 3);
}

#[test]
fn edited_include_misses_the_cache() {
    let base = root().join("build/test/engine/include-edit");
    std::fs::create_dir_all(&base).unwrap();
    let netlist = base.join("load.spice");
    let deck = format!("included load\n.include {}\nvin in 0 pwl(0 0 1n 0 1.000001n 1)\nr1 in out 1k\nxload out load\n", netlist.display());
    let rc = Bench { key: "include".into(), corner: "tt".into(), deck };
    let points = [point("step", &[], 1e-12, 20e-9, &["time", "v(out)"])];

    std::fs::write(&netlist, ".subckt load a\nc1 a 0 1p\n.ends\n").unwrap();
    let engine = plain_engine("include-cache", 1, solver(10), false, false);
    let small = engine.run(&rc, &points, "rc-delay", rc_delay);
    assert_eq!(engine.transient_count(), 1);

    std::fs::write(&netlist, ".subckt load a\nc1 a 0 2p\n.ends\n").unwrap();
    let large = engine.run(&rc, &points, "rc-delay", rc_delay);
    assert_eq!(engine.transient_count(), 2, "an edited include is run again");
    match (&small[0], &large[0]) {
        (Outcome::Pass(a), Outcome::Pass(b)) => assert!((b / a - 2.0).abs() < 0.01, "{a:e} {b:e}"),
        other => panic!("{other:?}"),
    }

    std::fs::remove_file(&netlist).unwrap();
    let gone = engine.run(&rc, &points, "rc-delay", rc_delay);
    assert!(error_reason(&gone[0]).contains("load.spice"));
}

#[test]
fn cached_fail_is_run_again_only_with_retry_failed() {
    let points = [point("late", &["alter r1 20k"], 1e-12, 40e-9, &["time", "v(out)"])];
    let calls = AtomicUsize::new(0);
    let strict = |point: &Point, waves: &Waves| {
        calls.fetch_add(1, Ordering::SeqCst);
        let delay = rc_delay(point, waves)?;
        if delay > 1e-9 {
            Err(MeasureError::Fail(format!("delay {delay:e} s over 1 ns")))
        } else {
            Ok(delay)
        }
    };

    let first = plain_engine("cache-fail", 1, solver(10), false, false);
    let outcomes = first.run(&bench("engine_rc.cir", "rc"), &points, "strict", strict);
    assert!(matches!(&outcomes[0], Outcome::Fail(reason) if reason.contains("over 1 ns")), "{outcomes:?}");
    drop(first);

    let cached = plain_engine("cache-fail", 1, solver(10), false, true);
    assert_eq!(cached.run(&bench("engine_rc.cir", "rc"), &points, "strict", strict), outcomes);
    assert_eq!(cached.transient_count(), 0);
    assert_eq!(calls.load(Ordering::SeqCst), 1);
    drop(cached);

    let retry = plain_engine("cache-fail", 1, solver(10), true, true);
    assert_eq!(retry.run(&bench("engine_rc.cir", "rc"), &points, "strict", strict), outcomes);
    assert_eq!(retry.transient_count(), 1);
    assert_eq!(calls.load(Ordering::SeqCst), 2);
}

#[test]
fn second_engine_on_a_job_in_use_fails() {
    let first = plain_engine("run-lock", 1, solver(10), false, false);
    let mut config = first.config.clone();
    let error = format!("{:#}", Engine::new(config.clone()).err().expect("a second engine on the same run folder must not start"));
    assert!(error.contains("in use by another necrun"), "{error}");

    // another job of the same cache starts, and the folder is free once the first engine is gone
    config.run_dir = config.run_dir.with_file_name("run-other");
    let other = Engine::new(config).unwrap();
    drop(other);
    let config = first.config.clone();
    drop(first);
    assert!(Engine::new(config).is_ok());
}

#[test]
fn cached_error_is_run_again_only_with_retry_failed() {
    let points = [point("6V", &["alter vh 6"], 10e-12, 3e-9, &["time", "v(a)"])];
    let first = plain_engine("cache-error", 1, solver(10), false, false);
    let outcomes = first.run(&bench("engine_jump.cir", "jump"), &points, "any", |_, _| Ok(0.0));
    assert!(error_reason(&outcomes[0]).contains("Timestep too small"));
    drop(first);

    let cached = plain_engine("cache-error", 1, solver(10), false, true);
    assert_eq!(cached.run(&bench("engine_jump.cir", "jump"), &points, "any", |_, _| Ok(0.0)), outcomes);
    assert_eq!(cached.transient_count(), 0);
    drop(cached);

    let retry = plain_engine("cache-error", 1, solver(10), true, true);
    assert_eq!(retry.run(&bench("engine_jump.cir", "jump"), &points, "any", |_, _| Ok(0.0)), outcomes);
    assert_eq!(retry.transient_count(), 1);
}

#[test]
fn garbled_cache_entry_is_run_again() {
    let points = [point("1k", &[], 1e-12, 6e-9, &["time", "v(out)"])];
    let first = plain_engine("cache-garbled", 1, solver(10), false, false);
    let outcomes = first.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay);
    let cache = first.config.cache_dir.clone();
    drop(first);

    let mut entries = Vec::new();
    for folder in std::fs::read_dir(&cache).unwrap() {
        for entry in std::fs::read_dir(folder.unwrap().path()).unwrap() {
            entries.push(entry.unwrap().path());
        }
    }
    assert_eq!(entries.len(), 1, "{entries:?}");
    std::fs::write(&entries[0], "{\"Pass\": 1.0").unwrap();

    let second = plain_engine("cache-garbled", 1, solver(10), false, true);
    assert_eq!(second.run(&bench("engine_rc.cir", "rc"), &points, "rc-delay", rc_delay), outcomes);
    assert_eq!(second.transient_count(), 1);
    let log = std::fs::read_to_string(second.worker_log(0)).unwrap();
    assert!(log.contains("cache entry unreadable"), "{log}");
}

// ITERATION LIMIT FLOOR

/// Transient iterations and rejected time points of one run of the jump deck
fn iterations(engine: &Engine, jump: f64) -> Outcome<(f64, f64, f64)> {
    let points = [point(&format!("{jump}V"), &[&format!("alter vh {jump}")], 10e-12, 3e-9, &["rusage:traniter", "rusage:rejected", "rusage:tranpoints"])];
    let mut outcomes = engine.run(&bench("engine_jump.cir", "jump"), &points, "iterations", |_, waves| {
        let read = |name: &str| waves.get(name).and_then(|values| values.first().copied()).ok_or_else(|| MeasureError::Error(format!("no {name}")));
        Ok((read("rusage:traniter")?, read("rusage:rejected")?, read("rusage:tranpoints")?))
    });
    outcomes.remove(0)
}

fn pass<R: std::fmt::Debug>(outcome: Outcome<R>) -> R {
    match outcome {
        Outcome::Pass(value) => value,
        other => panic!("expected a pass, got {other:?}"),
    }
}

#[test]
fn itl4_below_100_is_raised_to_100() {
    let ten = plain_engine("itl4-10", 1, solver(10), false, false);
    let hundred = plain_engine("itl4-100", 1, solver(100), false, false);

    // the last time step meets a 2 V jump that Newton needs many iterations for
    let (flat_iterations, flat_rejected, flat_points) = pass(iterations(&ten, 0.0));
    let (jump_iterations, jump_rejected, jump_points) = pass(iterations(&ten, 2.0));
    assert_eq!((flat_rejected, jump_rejected), (0.0, 0.0));
    assert_eq!(flat_points, jump_points);

    // Both runs take the same steps up to the last one, and no step was rejected, so
    // the last time point converged in one call that ran more than 10 iterations.
    let extra = jump_iterations - flat_iterations;
    assert!(extra > 10.0, "the jump cost only {extra} more iterations");

    // with itl4 = 100 the same circuit takes exactly the same iterations
    assert_eq!(pass(iterations(&hundred, 2.0)), (jump_iterations, jump_rejected, jump_points));

    // Above the floor the limit does bite: a 6 V jump needs more than 100 iterations
    // and stops the run at itl4 = 100, but converges at itl4 = 300.
    let stopped = iterations(&hundred, 6.0);
    assert!(error_reason(&stopped).contains("Timestep too small"));
    let three_hundred = plain_engine("itl4-300", 1, solver(300), false, false);
    let (high_iterations, rejected, _) = pass(iterations(&three_hundred, 6.0));
    assert_eq!(rejected, 0.0);
    println!(
        "jump deck: no jump {flat_iterations} iterations, 2 V jump {jump_iterations} at itl4 10 and 100, \
         6 V jump {high_iterations} at itl4 300, {flat_points} time points"
    );

    let log = std::fs::read_to_string(ten.worker_log(0)).unwrap();
    assert!(log.contains("solver itl4 set 10 effective 100"), "{log}");
    let log = std::fs::read_to_string(three_hundred.worker_log(0)).unwrap();
    assert!(log.contains("solver itl4 set 300 effective 300\n"), "{log}");
}

// LARGEST STEP

/// Longest interval between two time points of one run of the RC deck
fn longest_interval(engine: &Engine) -> f64 {
    let points = [point("1k", &[], 10e-12, 6e-9, &["time"])];
    let outcomes = engine.run(&bench("engine_rc.cir", "rc"), &points, "longest-interval", |_, waves| {
        let time = waves.get("time").ok_or_else(|| MeasureError::Error("no time".into()))?;
        Ok(time.windows(2).map(|pair| pair[1] - pair[0]).fold(0.0, f64::max))
    });
    pass(outcomes.into_iter().next().unwrap())
}

#[test]
fn max_step_ratio_caps_the_time_step() {
    let mut capped = solver(10);
    capped.max_step_ratio = 0.2;
    let print_step = longest_interval(&plain_engine("max-step-whole", 1, solver(10), false, false));
    let two = plain_engine("max-step-fifth", 1, capped, false, false);
    let short = longest_interval(&two);
    assert!(print_step > 5e-12 && print_step <= 10e-12 * (1.0 + 1e-9), "longest interval {print_step:e} s at the print step");
    assert!(short <= 2e-12 * (1.0 + 1e-9), "longest interval {short:e} s at a fifth of the print step");
    let log = std::fs::read_to_string(two.worker_log(0)).unwrap();
    assert!(log.contains("`tran 1e-11 6e-9 0 2e-12`"), "{log}");
    assert!(log.contains("solver max_step_ratio set 0.2 effective 0.2"), "{log}");

    // one worker: the thread's CPU time lies within the wall time of its transient
    let wall = two.transient_seconds();
    let cpu = two.transient_cpu_seconds().expect("Linux gives the CPU time of a thread");
    assert!(cpu > 0.0 && cpu <= wall * 1.01 + 1e-3, "CPU {cpu} s against wall {wall} s");
}

#[test]
fn unreadable_rusage_counter_is_an_error() {
    let engine = plain_engine("rusage-garbled", 1, solver(10), false, false);
    let points = [point("p", &[], 1e-12, 2e-9, &["time", "rusage:nosuchcounter"])];
    let outcomes = engine.run(&bench("engine_rc.cir", "rc"), &points, "any", |_, _| Ok(0.0));
    assert!(error_reason(&outcomes[0]).contains("nosuchcounter"));
}

// KIT

#[test]
fn kit_inverter_runs_on_the_psp_models() {
    let base = root().join("build/test/engine/kit-inverter");
    let _ = std::fs::remove_dir_all(&base);
    let mut config = EngineConfig::for_job(&base, "kit-inverter", 1, solver(10)).expect("PDK_ROOT must name the kit");
    config.cache_dir = base.join("cache");
    assert!(config.spiceinit.ends_with("ihp-sg13g2/libs.tech/ngspice/.spiceinit"));
    let engine = Engine::new(config).unwrap();

    let points = [point("10f", &[], 1e-12, 3e-9, &["time", "v(in)", "v(out)"])];
    let inverter = bench("engine_kit_inverter.cir", "kit-inverter");
    let fall_delay = |_: &Point, waves: &Waves| {
        let time = &waves["time"];
        let input = rising_crossing(time, &waves["v(in)"], 0.6).ok_or_else(|| MeasureError::Error("in never rose".into()))?;
        let output = falling_crossing(time, &waves["v(out)"], 0.6).ok_or_else(|| MeasureError::Fail("out never fell".into()))?;
        Ok(output - input)
    };
    let started = Instant::now();
    let outcomes = engine.run(&inverter, &points, "inverter", fall_delay);
    let with_load = started.elapsed();
    let delay = value(&outcomes[0]);
    assert!(delay > 0.0 && delay < 200e-12, "delay {delay:e} s");

    // the bench is loaded now, so a second measurement name times the transient alone
    let started = Instant::now();
    let again = engine.run(&inverter, &points, "inverter-again", fall_delay);
    let transient = started.elapsed();
    assert_eq!(again, outcomes);
    assert_eq!(engine.transient_count(), 2);
    println!(
        "kit inverter, 3 ns: bench load and transient {:.3} s, transient alone {:.3} s, fall delay {:.2} ps",
        with_load.as_secs_f64(),
        transient.as_secs_f64(),
        delay * 1e12
    );

    let folder = base.join("build/run/kit-inverter/w0");
    assert!(folder.join(".spiceinit").is_file());
    let log = std::fs::read_to_string(folder.join("worker.log")).unwrap();
    assert!(log.contains("bench kit-inverter loaded"), "{log}");
}

#[test]
fn gmin_stepping_note_is_no_error() {
    let engine = plain_engine("gmin-note", 1, solver(10), false, false);
    let points = [point("op", &[], 10e-12, 1e-9, &["time", "v(a)"])];
    let outcomes = engine.run(&bench("engine_gmin.cir", "gmin"), &points, "diode", |_, waves: &Waves| Ok(waves["v(a)"][0]));
    let diode = value(&outcomes[0]);
    assert!(diode > 0.7 && diode < 1.0, "diode at {diode} V");
    let log = std::fs::read_to_string(engine.worker_log(0)).unwrap();
    assert!(log.contains("ngspice Note: Dynamic gmin stepping completed"), "{log}");
}

#[test]
fn runs_from_two_threads_share_the_pool() {
    let engine = plain_engine("two-callers", 2, solver(10), false, false);
    let rc_points: Vec<Point> =
        (1..=4).map(|k| point(&format!("r{k}"), &[&format!("alter r1 {}", k * 1000)], 1e-12, 30e-9, &["time", "v(out)"])).collect();
    let jump_points: Vec<Point> = [0.0, 1.0, 2.0].iter().map(|jump| point(&format!("{jump}V"), &[&format!("alter vh {jump}")], 10e-12, 3e-9, &["time", "v(a)"])).collect();
    let last_value = |_: &Point, waves: &Waves| Ok(*waves["v(a)"].last().unwrap());

    let (rc, jump) = std::thread::scope(|scope| {
        let rc = scope.spawn(|| engine.run(&bench("engine_rc.cir", "rc"), &rc_points, "rc-delay", rc_delay));
        let jump = scope.spawn(|| engine.run(&bench("engine_jump.cir", "jump"), &jump_points, "last", last_value));
        (rc.join().unwrap(), jump.join().unwrap())
    });
    assert_eq!(engine.transient_count(), 7);

    let alone = plain_engine("two-callers-alone", 1, solver(10), false, false);
    assert_eq!(alone.run(&bench("engine_rc.cir", "rc"), &rc_points, "rc-delay", rc_delay), rc);
    assert_eq!(alone.run(&bench("engine_jump.cir", "jump"), &jump_points, "last", last_value), jump);
}

#[test]
fn repeated_controlled_exits_reload_each_time() {
    let engine = plain_engine("exits", 1, solver(10), false, false);
    let rc = bench("engine_rc.cir", "rc");
    let reference = engine.run(&rc, &[point("ref", &[], 1e-12, 6e-9, &["time", "v(out)"])], "rc-delay", rc_delay);
    for round in 0..5 {
        let points = [
            point(&format!("quit{round}"), &[&format!("alter r1 {}", 1000 + round), "quit"], 1e-12, 6e-9, &["time", "v(out)"]),
            point(&format!("after{round}"), &[], 1e-12, 6e-9, &["time", "v(out)"]),
        ];
        let outcomes = engine.run(&rc, &points, &format!("rc-delay-{round}"), rc_delay);
        assert!(error_reason(&outcomes[0]).contains("ControlledExit"));
        assert_eq!(outcomes[1], reference[0], "round {round}");
    }
    let log = std::fs::read_to_string(engine.worker_log(0)).unwrap();
    assert_eq!(log.matches("instance reloaded").count(), 5, "{log}");
}

#[test]
fn missing_library_or_init_file_stops_the_engine() {
    let base = root().join("build/test/engine/missing-inputs");
    let _ = std::fs::remove_dir_all(&base);
    std::fs::create_dir_all(&base).unwrap();
    std::fs::write(base.join("plain.spiceinit"), "* plain\n").unwrap();
    let config = EngineConfig {
        workers: 1,
        run_dir: base.join("run"),
        cache_dir: base.join("cache"),
        retry_failed: false,
        solver: solver(10),
        spiceinit: base.join("plain.spiceinit"),
        libngspice: base.join("nokit-libngspice.so"),
    };
    let error = Engine::new(config.clone()).err().expect("a missing library must stop the engine").to_string();
    assert!(error.contains("nokit-libngspice.so"), "{error}");

    let mut no_init = config.clone();
    no_init.libngspice = necrun::spice::libngspice().unwrap();
    no_init.spiceinit = base.join("nokit.spiceinit");
    let error = format!("{:#}", Engine::new(no_init).err().expect("a missing init file must stop the engine"));
    assert!(error.contains("nokit.spiceinit"), "{error}");

    // a kit init file that names $PDK_ROOT must sit in the kit layout
    let mut loose = config;
    loose.libngspice = necrun::spice::libngspice().unwrap();
    std::fs::write(base.join("loose.spiceinit"), "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n").unwrap();
    loose.spiceinit = base.join("loose.spiceinit");
    let error = format!("{:#}", Engine::new(loose).err().expect("a loose kit init file must stop the engine"));
    assert!(error.contains("PDK_ROOT/PDK/libs.tech/ngspice/.spiceinit"), "{error}");

    let mut bad_solver = solver(10);
    bad_solver.method = "euler".into();
    let unknown_method = EngineConfig {
        workers: 1,
        run_dir: base.join("run"),
        cache_dir: base.join("cache"),
        retry_failed: false,
        solver: bad_solver,
        spiceinit: base.join("plain.spiceinit"),
        libngspice: necrun::spice::libngspice().unwrap(),
    };
    let error = Engine::new(unknown_method).err().expect("an unknown method must stop the engine").to_string();
    assert!(error.contains("euler"), "{error}");
}

#[test]
fn osdi_line_naming_a_missing_model_stops_the_engine() {
    let base = root().join("build/test/engine/missing-osdi");
    let _ = std::fs::remove_dir_all(&base);
    let folder = base.join("kits/nokit/libs.tech/ngspice");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/nokit.osdi'\n").unwrap();
    let config = EngineConfig {
        workers: 1,
        run_dir: base.join("run"),
        cache_dir: base.join("cache"),
        retry_failed: false,
        solver: solver(10),
        spiceinit: folder.join(".spiceinit"),
        libngspice: necrun::spice::libngspice().unwrap(),
    };
    let error = format!("{:#}", Engine::new(config).err().expect("a missing OSDI model must stop the engine"));
    assert!(error.contains("nokit.osdi"), "{error}");
}
