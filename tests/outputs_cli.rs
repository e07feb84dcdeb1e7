use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::root;

// PROJECT

/// A project root of its own with the method file, the corners and the cell descriptions named
fn project(name: &str, cells: &[&str]) -> PathBuf {
    let folder = common::scratch("outputs_cli", name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    for file in ["necrun.toml", "corners.toml"] {
        std::fs::copy(root().join(file), folder.join(file)).unwrap();
    }
    for cell in cells {
        let file = format!("cells/{cell}.toml");
        std::fs::copy(root().join(&file), folder.join(&file)).unwrap();
    }
    folder
}

/// An empty folder for PDK_ROOT, so that every step that needs the kit fails early
fn no_kit(folder: &Path) -> PathBuf {
    let empty = folder.join("pdk");
    std::fs::create_dir_all(&empty).unwrap();
    empty
}

fn put(folder: &Path, file: &str, text: &str) {
    let path = folder.join(file);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(path, text).unwrap();
}

fn put_case(folder: &Path, file: &str, case: &str) {
    put(folder, file, &common::with_allowance(case));
}

fn necrun(folder: &Path, args: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_necrun"));
    command.current_dir(folder).args(args);
    if let Some(pdk_root) = pdk_root {
        command.env("PDK_ROOT", pdk_root);
    }
    command.output().unwrap()
}

/// Standard error of a run that must fail
fn fails(output: Output) -> String {
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success(), "passed: {}{stderr}", String::from_utf8_lossy(&output.stdout));
    stderr
}

/// Names in a folder, sorted
fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// The marker holds the reason that necrun printed
fn marked(marker: &Path, stderr: &str) {
    let text = std::fs::read_to_string(marker).unwrap_or_else(|e| panic!("{}: {e}", marker.display()));
    let reason = text.lines().next().unwrap_or("");
    assert!(!reason.is_empty(), "{} is empty", marker.display());
    assert!(stderr.contains(reason), "{} holds '{reason}', necrun printed '{stderr}'", marker.display());
}

// COMMANDS

#[test]
fn compare_without_kit_leaves_only_the_reason() {
    let folder = project("compare", &["sg13g2_dfrbp_1"]);
    put_case(&folder, "build/extract/sg13g2_dfrbp_1.spice", "crunch_dfrbp_1_magic.spice");
    let out = folder.join("build/compare/sg13g2_dfrbp_1/tt");
    for file in ["summary.txt", "points.csv", "tau1ps.spice", "tau8ps.spice", "histograms.png"] {
        put(&out, file, "earlier run\n");
    }

    let stderr = fails(necrun(&folder, &["compare", "sg13g2_dfrbp_1", "--tau", "1ps,8ps", "--workers", "2"], Some(&no_kit(&folder))));
    assert!(stderr.contains("kit ihp-sg13g2 not found"), "{stderr}");
    assert_eq!(names(&out), ["FAILED"]);
    marked(&out.join("FAILED"), &stderr);
}

#[test]
fn contour_on_a_garbled_netlist_clears_its_folder() {
    let folder = project("contour_garbled", &["sg13g2_dfrbp_1"]);
    put_case(&folder, "build/extract/sg13g2_dfrbp_1.spice", "crunch_garbled.spice");
    put_case(&folder, "build/crunched/sg13g2_dfrbp_1.spice", "crunch_garbled.spice");
    let out = folder.join("build/contour/sg13g2_dfrbp_1/tt/D-CLK");
    for file in ["summary.txt", "contour.csv", "unseen.csv", "contour.png"] {
        put(&out, file, "earlier run\n");
    }
    put(&out.join("crunched"), "sg13g2_dfrbp_1.lib", "library (earlier) {}\n");

    let stderr = fails(necrun(&folder, &["contour", "sg13g2_dfrbp_1", "--workers", "2"], None));
    assert_eq!(names(&out), ["FAILED", "crunched"]);
    marked(&out.join("FAILED"), &stderr);

    // the folder of one netlist belongs to its own run
    let stderr = fails(necrun(&folder, &["contour", "sg13g2_dfrbp_1", "--netlist", "crunched", "--workers", "2"], None));
    assert_eq!(names(&out.join("crunched")), ["FAILED"]);
    marked(&out.join("crunched/FAILED"), &stderr);
}

#[test]
fn char_on_a_garbled_netlist_clears_the_liberty() {
    let folder = project("char_garbled", &["sg13g2_dfrbp_1"]);
    put_case(&folder, "build/crunched/sg13g2_dfrbp_1.spice", "crunch_garbled.spice");
    put(&folder, "build/lib/tt/sg13g2_dfrbp_1.lib", "library (earlier) {}\n");
    put(&folder, "build/lib/tt/sg13g2_dlhq_1.lib", "library (other cell) {}\n");
    let out = folder.join("build/char/sg13g2_dfrbp_1/tt/crunched");
    for file in ["summary.txt", "grid.csv", "sg13g2_dfrbp_1.constraints.lib"] {
        put(&out, file, "earlier run\n");
    }

    let stderr = fails(necrun(&folder, &["char", "sg13g2_dfrbp_1", "--corner", "tt", "--netlist", "crunched", "--workers", "2"], None));
    assert!(!folder.join("build/lib/tt/sg13g2_dfrbp_1.lib").exists());
    assert!(folder.join("build/lib/tt/sg13g2_dlhq_1.lib").exists(), "the Liberty of another cell stays");
    assert_eq!(names(&out), ["FAILED"]);
    marked(&out.join("FAILED"), &stderr);
}

#[test]
fn char_with_liberty_folder_blocked_writes_no_report() {
    let folder = project("char_blocked", &["sg13g2_dfrbp_1"]);
    put_case(&folder, "build/crunched/sg13g2_dfrbp_1.spice", "crunch_dfrbp_1_magic.spice");
    // a file where the folder build/lib/tt belongs
    put(&folder, "build/lib/tt", "");
    let out = folder.join("build/char/sg13g2_dfrbp_1/tt/crunched");
    for file in ["summary.txt", "grid.csv"] {
        put(&out, file, "earlier run\n");
    }

    let stderr = fails(necrun(&folder, &["char", "sg13g2_dfrbp_1", "--corner", "tt", "--netlist", "crunched", "--workers", "2"], None));
    assert!(stderr.contains("build/lib/tt"), "{stderr}");
    assert_eq!(names(&out), ["FAILED"]);
    marked(&out.join("FAILED"), &stderr);
    assert!(folder.join("build/lib/tt").is_file());
}

#[test]
fn char_of_an_unknown_cell_clears_its_run_folder() {
    let folder = project("char_unknown", &[]);
    put(&folder, "build/lib/tt/sg13g2_nokit_1.lib", "library (earlier) {}\n");
    let out = folder.join("build/char/sg13g2_nokit_1/tt/crunched");
    put(&out, "summary.txt", "earlier run\n");

    let stderr = fails(necrun(&folder, &["char", "sg13g2_nokit_1", "--workers", "2"], None));
    assert!(stderr.contains("sg13g2_nokit_1 is not a cell of the kit"), "{stderr}");
    assert!(!folder.join("build/lib/tt/sg13g2_nokit_1.lib").exists());
    assert_eq!(names(&out), ["FAILED"]);
    marked(&out.join("FAILED"), &stderr);

    let stderr = fails(necrun(&folder, &["char", "../sg13g2_nokit_1", "--workers", "2"], None));
    assert!(stderr.contains("may hold only letters, digits"), "{stderr}");
}

#[test]
fn crunch_failure_removes_the_earlier_netlist() {
    let folder = project("crunch", &[]);
    let netlist = folder.join("out/crunch_garbled.spice");
    put(&folder, "out/crunch_garbled.spice", "* earlier run\n");
    put(&folder, "out/other.spice", "* another netlist\n");
    let input = root().join("tests/cases/crunch_garbled.spice");
    let args = |input: &Path| -> Vec<String> {
        ["crunch", input.to_str().unwrap(), "--root", "S", "--tau", "1ps", "-o", netlist.to_str().unwrap()].map(String::from).to_vec()
    };
    let run = |input: &Path| {
        let args = args(input);
        necrun(&folder, &args.iter().map(String::as_str).collect::<Vec<_>>(), None)
    };

    let stderr = fails(run(&input));
    assert!(stderr.contains("crunch_garbled.spice:3"), "{stderr}");
    assert_eq!(names(&folder.join("out")), ["crunch_garbled.spice.FAILED", "other.spice"]);
    marked(&folder.join("out/crunch_garbled.spice.FAILED"), &stderr);

    // a later run that passes takes the marker away
    let output = run(&root().join("tests/cases/ticer_plus_example1.spice"));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let mut listed = names(&folder.join("out"));
    listed.retain(|n| n != ".partial");
    assert_eq!(listed, ["crunch_garbled.spice", "other.spice"]);
    assert!(std::fs::read_to_string(&netlist).unwrap().contains(".subckt"));
}

#[test]
fn extract_without_kit_removes_the_earlier_netlist() {
    let folder = project("extract", &[]);
    put(&folder, "out/sg13g2_nokit_1.spice", "* earlier run\n");
    let output = Command::new(env!("CARGO_BIN_EXE_necrun"))
        .current_dir(&folder)
        .args(["extract", "sg13g2_nokit_1", "--out", "out", "--run-dir", "run"])
        .env("PDK_ROOT", no_kit(&folder))
        .output()
        .unwrap();
    let stderr = fails(output);
    assert!(stderr.contains("kit ihp-sg13g2 not found"), "{stderr}");
    assert_eq!(names(&folder.join("out")), ["sg13g2_nokit_1.spice.FAILED"]);
    marked(&folder.join("out/sg13g2_nokit_1.spice.FAILED"), &stderr);
}

#[test]
fn library_clears_the_later_steps_of_a_failed_cell() {
    let folder = project("library", &["sg13g2_dfrbp_1"]);
    put_case(&folder, "build/extract/sg13g2_dfrbp_1.spice", "crunch_dfrbp_1_magic.spice");
    put_case(&folder, "build/crunched/sg13g2_dfrbp_1.spice", "crunch_dfrbp_1_magic.spice");
    put(&folder, "build/lib/tt/sg13g2_dfrbp_1.lib", "library (earlier) {}\n");
    put(&folder, "build/char/sg13g2_dfrbp_1/tt/crunched/summary.txt", "earlier run\n");

    let output = necrun(&folder, &["library", "--corner", "tt", "--cells", "sg13g2_dfrbp_1", "--workers", "2"], Some(&no_kit(&folder)));
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    fails(output);
    assert!(stdout.contains("kit ihp-sg13g2 not found"), "{stdout}");
    for gone in ["build/extract/sg13g2_dfrbp_1.spice", "build/crunched/sg13g2_dfrbp_1.spice", "build/lib/tt/sg13g2_dfrbp_1.lib", "build/char/sg13g2_dfrbp_1/tt/crunched/summary.txt"] {
        assert!(!folder.join(gone).exists(), "{gone} is left");
    }
    for marker in ["build/extract/sg13g2_dfrbp_1.spice.FAILED", "build/crunched/sg13g2_dfrbp_1.spice.FAILED", "build/char/sg13g2_dfrbp_1/tt/crunched/FAILED"] {
        let text = std::fs::read_to_string(folder.join(marker)).unwrap_or_else(|e| panic!("{marker}: {e}"));
        assert!(text.contains("kit ihp-sg13g2 not found"), "{marker}: {text}");
    }
}

// MAKEFILE

/// make with the project's Makefile in `folder`, on the built necrun
fn make(folder: &Path, target: &str, pdk_root: &Path) -> Output {
    Command::new("make")
        .arg("-f")
        .arg(root().join("Makefile"))
        .args(["--no-print-directory", target, "CELL=sg13g2_nokit_1", "WORKERS=2"])
        .arg(format!("NECRUN={}", env!("CARGO_BIN_EXE_necrun")))
        .current_dir(folder)
        .env("PDK_ROOT", pdk_root)
        .env_remove("MAKEFLAGS")
        .env_remove("MFLAGS")
        .env_remove("MAKELEVEL")
        .output()
        .unwrap()
}

#[test]
fn make_leaves_no_log_of_a_failed_command_as_a_result() {
    let folder = project("make", &["sg13g2_dfrbp_1"]);
    let pdk_root = no_kit(&folder);
    put(&folder, "build/crunched/sg13g2_nokit_1.table", "earlier run\n");
    put(&folder, "build/char/sg13g2_nokit_1.tt.log", "earlier run\n");

    for (target, log) in [("crunch", "build/crunched/sg13g2_nokit_1.table"), ("char", "build/char/sg13g2_nokit_1.tt.log")] {
        let output = make(&folder, target, &pdk_root);
        assert!(!output.status.success(), "make {target} passed");
        assert!(!folder.join(log).exists(), "make {target} left {log}");
        let failed = std::fs::read_to_string(folder.join(format!("{log}.FAILED"))).unwrap();
        assert!(failed.contains("necrun: "), "{log}.FAILED does not give the reason: {failed}");
        assert!(!folder.join(format!("{log}.partial")).exists());
    }

    // the crunch passes once its input is there, and takes both markers away
    put_case(&folder, "build/extract/sg13g2_nokit_1.spice", "crunch_dfrbp_1_magic.spice");
    let output = make(&folder, "crunch", &pdk_root);
    assert!(output.status.success(), "{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let table = std::fs::read_to_string(folder.join("build/crunched/sg13g2_nokit_1.table")).unwrap();
    assert!(table.contains("ticer+"), "{table}");
    let mut listed = names(&folder.join("build/crunched"));
    listed.retain(|n| n != ".partial");
    assert_eq!(listed, ["sg13g2_nokit_1.spice", "sg13g2_nokit_1.table"]);
}
