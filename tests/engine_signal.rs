use necrun::spice::{Bench, Engine, EngineConfig, Point, SolverOptions};
use std::path::PathBuf;

/// True when the process catches SIGINT, from the SigCgt mask in /proc/self/status
fn catches_interrupt() -> bool {
    let status = std::fs::read_to_string("/proc/self/status").unwrap();
    let mask = status.lines().find_map(|line| line.strip_prefix("SigCgt:")).expect("no SigCgt line").trim();
    let mask = u64::from_str_radix(mask, 16).expect("SigCgt is not hex");
    mask & (1 << (2 - 1)) != 0
}

// Alone in its binary, so that no other engine is inside a command while the mask is read.
#[test]
fn interrupt_stays_with_the_host() {
    assert!(!catches_interrupt(), "the test harness itself catches SIGINT");

    let base = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/test/engine/signal");
    let _ = std::fs::remove_dir_all(&base);
    std::fs::create_dir_all(&base).unwrap();
    std::fs::write(base.join("plain.spiceinit"), "* plain\n").unwrap();
    let config = EngineConfig {
        workers: 2,
        run_dir: base.join("run"),
        cache_dir: base.join("cache"),
        retry_failed: false,
        solver: SolverOptions { itl1: 100, itl2: 50, itl4: 10, reltol: 1e-3, method: "gear".into(), minbreak: 1e-15, max_step_ratio: 1.0, trtol: None, chgtol: None },
        spiceinit: base.join("plain.spiceinit"),
        libngspice: necrun::spice::libngspice().unwrap(),
    };
    let engine = Engine::new(config).unwrap();
    assert!(!catches_interrupt(), "ngSpice_Init left its SIGINT handler in place");

    let deck = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/engine_rc.cir")).unwrap();
    let bench = Bench { key: "rc".into(), corner: "tt".into(), deck };
    let points = [
        Point { label: "run".into(), alters: vec![], tstep: 1e-12, tstop: 2e-9, vectors: vec!["time".into()] },
        Point { label: "quit".into(), alters: vec!["quit".into()], tstep: 1e-12, tstop: 2e-9, vectors: vec!["time".into()] },
    ];
    engine.run(&bench, &points, "length", |_, waves| Ok(waves["time"].len()));
    assert!(!catches_interrupt(), "a run or a reload left the ngspice SIGINT handler in place");
}
