#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A file in a scratch folder of the test binary
pub fn scratch(folder: &str, name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

/// The built necrun, run from the project root
pub fn necrun(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_necrun")).current_dir(root()).args(args).output().unwrap()
}

/// The built necrun, run from the given folder
pub fn necrun_in(folder: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_necrun")).current_dir(folder).args(args).output().unwrap()
}

/// Standard output of a run that must pass
pub fn passes(args: &[&str]) -> String {
    let output = necrun(args);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "necrun {args:?} failed: {stderr}");
    String::from_utf8(output.stdout).unwrap()
}

/// Standard error of a run that must fail
pub fn fails(args: &[&str]) -> String {
    let output = necrun(args);
    assert!(!output.status.success(), "necrun {args:?} passed");
    String::from_utf8(output.stderr).unwrap()
}

/// A netlist case with pre_layout=1 on every transistor line, as `necrun extract` writes it
pub fn with_allowance(case: &str) -> String {
    let text = std::fs::read_to_string(root().join("tests/cases").join(case)).unwrap();
    let mut out = String::new();
    for line in text.lines() {
        out.push_str(line);
        if line.starts_with(['X', 'x']) && line.contains("sg13_lv_") {
            out.push_str(" pre_layout=1");
        }
        out.push('\n');
    }
    out
}

/// An engine on decks without the kit, with its own run and cache folders under build/test/SUITE/NAME,
/// both emptied first
pub fn plain_engine(suite: &str, name: &str) -> necrun::spice::Engine {
    let base = root().join("build/test").join(suite).join(name);
    let _ = std::fs::remove_dir_all(&base);
    std::fs::create_dir_all(&base).unwrap();
    let spiceinit = base.join("plain.spiceinit");
    std::fs::write(&spiceinit, "* no kit: plain R, C and source decks\n").unwrap();
    let config = necrun::spice::EngineConfig {
        workers: 1,
        run_dir: base.join("run"),
        cache_dir: base.join("cache"),
        retry_failed: false,
        solver: necrun::spice::SolverOptions { itl1: 100, itl2: 50, itl4: 10, reltol: 1e-3, method: "gear".into(), minbreak: 1e-15, max_step_ratio: 1.0, trtol: None, chgtol: None },
        spiceinit,
        libngspice: necrun::spice::libngspice().unwrap(),
    };
    necrun::spice::Engine::new(config).unwrap()
}
