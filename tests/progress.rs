mod common;

use common::root;
use necrun::spice::{Bench, Point};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CHILD: &str = "NECRUN_PROGRESS_TEST_CHILD";

// HELPERS

/// One progress line split into its label, points done, points planned, transients and clock
fn parse(line: &str) -> Option<(String, u64, u64, u64, String)> {
    let (label, rest) = line.split_once(": ")?;
    let (done, rest) = rest.split_once(" of ")?;
    let (planned, rest) = rest.split_once(" points done, ")?;
    let (transients, rest) = rest.split_once(" transients, ")?;
    let clock = rest.strip_suffix(" elapsed")?;
    let parts: Vec<&str> = clock.split(':').collect();
    let digits = parts.iter().all(|p| !p.is_empty() && p.chars().all(|c| c.is_ascii_digit()));
    if !digits || !(2..=3).contains(&parts.len()) || parts[1..].iter().any(|p| p.len() != 2) {
        return None;
    }
    Some((label.to_string(), done.parse().ok()?, planned.parse().ok()?, transients.parse().ok()?, clock.to_string()))
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8(bytes.to_vec()).unwrap()
}

#[test]
fn progress_lines_parse_and_garbled_ones_do_not() {
    let line = "contour-sg13g2_dlhq_1-tt-D-plain-nominal: 50 of 64 points done, 48 transients, 0:21 elapsed";
    assert_eq!(parse(line), Some(("contour-sg13g2_dlhq_1-tt-D-plain-nominal".into(), 50, 64, 48, "0:21".into())));
    assert_eq!(parse("run: 1 of 2 points done, 1 transients, 1:02:03 elapsed").map(|p| p.4), Some("1:02:03".into()));
    for garbled in ["run: 50 of 64 points done, 48 transients, 0:2 elapsed", "run: x of 64 points done, 48 transients, 0:21 elapsed", "run: 50 of 64 points done, 48 transients", "side state 1 of 1: D against GATE"] {
        assert_eq!(parse(garbled), None, "{garbled}");
    }
}

// ENGINE

/// Runs 60 points of the RC deck and the same 60 again from the cache, and prints the outcomes and
/// the transient count. The engine reports progress only in the mode "shown".
#[test]
#[ignore = "a child process of engine_writes_to_stderr_only_when_asked"]
fn child_engine() {
    let mode = std::env::var(CHILD).expect("run by engine_writes_to_stderr_only_when_asked");
    let engine = common::plain_engine("progress", &mode);
    if mode == "shown" {
        engine.show_progress().unwrap();
    }
    let deck = std::fs::read_to_string(root().join("tests/cases/engine_rc.cir")).unwrap();
    let bench = Bench { key: "rc".into(), corner: "tt".into(), deck };
    let points: Vec<Point> = (1..=60)
        .map(|k| Point { label: format!("r{k}"), alters: vec![format!("alter r1 {}", 500 + 10 * k)], tstep: 1e-12, tstop: 3e-9, vectors: vec!["v(out)".into()] })
        .collect();
    let last = |_: &Point, waves: &necrun::spice::Waves| Ok(*waves["v(out)"].last().unwrap());
    let first = engine.run(&bench, &points, "rc-last", last);
    let again = engine.run(&bench, &points, "rc-last", last);
    assert_eq!(first, again);
    println!("outcomes: {}", serde_json::to_string(&first).unwrap());
    println!("transients: {}", engine.transient_count());
}

fn child(mode: &str) -> Output {
    Command::new(std::env::current_exe().unwrap())
        .args(["child_engine", "--exact", "--ignored", "--nocapture", "--test-threads=1"])
        .env(CHILD, mode)
        .env_remove("NECRUN_PROGRESS")
        .output()
        .unwrap()
}

#[test]
fn engine_writes_to_stderr_only_when_asked() {
    let quiet = child("quiet");
    let shown = child("shown");
    let (quiet_out, shown_out) = (text(&quiet.stdout), text(&shown.stdout));
    assert!(quiet.status.success(), "{quiet_out}{}", text(&quiet.stderr));
    assert!(shown.status.success(), "{shown_out}{}", text(&shown.stderr));
    assert_eq!(text(&quiet.stderr), "", "an engine without progress wrote to stderr");

    // the same outcomes and transients with and without progress
    // the harness writes the test's name on the line before its first output
    let results = |out: &str| {
        out.lines().filter_map(|l| ["outcomes: ", "transients: "].iter().find_map(|mark| l.find(mark).map(|k| l[k..].to_string()))).collect::<Vec<_>>()
    };
    assert_eq!(results(&quiet_out).len(), 2, "{quiet_out}");
    assert_eq!(results(&quiet_out), results(&shown_out));
    assert!(quiet_out.contains("transients: 60\n"), "{quiet_out}");

    // a line at 50 and 100 points, cache hits among them, and the last count when the engine is dropped
    let stderr = text(&shown.stderr);
    let lines: Vec<_> = stderr.lines().map(|l| parse(l).unwrap_or_else(|| panic!("not a progress line: {l:?}"))).collect();
    let counts: Vec<(u64, u64, u64)> = lines.iter().map(|(_, done, planned, transients, _)| (*done, *planned, *transients)).collect();
    assert_eq!(counts, [(50, 60, 50), (100, 120, 60), (120, 120, 60)], "{stderr}");
    assert!(lines.iter().all(|l| l.0 == "run"), "{stderr}");
    assert!(!stderr.contains('\r'), "a bar on a pipe: {stderr:?}");
}

// COMMAND

/// A project root of its own with the method file, the corners and the latch's description
fn project(name: &str) -> PathBuf {
    let folder = common::scratch("progress_cli", name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    for file in ["necrun.toml", "corners.toml", "cells/sg13g2_dlhq_1.toml"] {
        std::fs::copy(root().join(file), folder.join(file)).unwrap();
    }
    folder
}

fn contour_in(folder: &Path, progress: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_necrun"));
    command.current_dir(folder).args(["contour", "sg13g2_dlhq_1", "--netlist", "plain", "--nominal", "--rays", "4", "--workers", "3"]).env("PDK", "ihp-sg13g2");
    match progress {
        Some(value) => command.env("NECRUN_PROGRESS", value),
        None => command.env_remove("NECRUN_PROGRESS"),
    };
    command.output().unwrap()
}

// The kit's plain netlist of the latch at the nominal slews, about 60 transients, each run on a
// cache of its own so that both simulate every point.
#[test]
fn contour_reports_progress_on_stderr_and_leaves_stdout_alone() {
    let shown = contour_in(&project("shown"), None);
    let quiet = contour_in(&project("quiet"), Some("off"));
    let (stdout, stderr) = (text(&shown.stdout), text(&shown.stderr));
    assert!(shown.status.success(), "{stdout}{stderr}");
    assert!(quiet.status.success(), "{}{}", text(&quiet.stdout), text(&quiet.stderr));
    assert_eq!(stdout, text(&quiet.stdout), "stdout moved with progress");
    assert_eq!(text(&quiet.stderr), "", "NECRUN_PROGRESS=off");

    let count: u64 = stdout.lines().find_map(|l| l.strip_prefix("transients: ")).expect("no transient count on stdout").parse().unwrap();
    assert!(count >= 50, "{count} transients are too few for a line before the last: {stdout}");
    assert!(!stderr.contains('\r'), "a bar on a pipe: {stderr:?}");
    let lines: Vec<_> = stderr.lines().map(|l| parse(l).unwrap_or_else(|| panic!("not a progress line: {l:?}"))).collect();
    assert!(lines.len() >= 2, "{stderr}");
    assert!(lines.iter().all(|l| l.0 == "contour-sg13g2_dlhq_1-tt-D-plain-nominal"), "{stderr}");
    assert_eq!(lines[0].1, 50, "{stderr}");
    for (k, line) in lines[..lines.len() - 1].iter().enumerate() {
        assert_eq!(line.1, 50 * (k as u64 + 1), "{stderr}");
        assert!(line.2 >= line.1 && line.3 <= count, "{stderr}");
    }
    let last = lines.last().unwrap();
    assert_eq!((last.1, last.2, last.3), (last.2, last.2, count), "the last line gives every planned point done and the transients of stdout: {stderr}");
}

#[test]
fn garbled_progress_setting_fails() {
    let folder = project("garbled");
    let output = contour_in(&folder, Some("maybe"));
    assert!(!output.status.success());
    let stderr = text(&output.stderr);
    assert!(stderr.contains("NECRUN_PROGRESS must be on or off, not \"maybe\""), "{stderr}");
}
