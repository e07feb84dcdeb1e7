use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::root;

/// A project root of its own with the method file, the corners and two cell descriptions
fn project(name: &str) -> PathBuf {
    let folder = common::scratch("char_cli", name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    for file in ["necrun.toml", "corners.toml", "cells/sg13g2_dfrbp_1.toml", "cells/sg13g2_dlhq_1.toml"] {
        std::fs::copy(root().join(file), folder.join(file)).unwrap();
    }
    folder
}

fn run_in(folder: &Path, pdk: Option<&str>, args: &[&str]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_necrun"));
    command.current_dir(folder).args(args);
    match pdk {
        Some(name) => command.env("PDK", name),
        None => command.env_remove("PDK"),
    };
    command.output().unwrap()
}

fn fails_in(folder: &Path, args: &[&str]) -> String {
    let output = run_in(folder, Some("ihp-sg13g2"), args);
    assert!(!output.status.success(), "necrun {args:?} passed");
    String::from_utf8(output.stderr).unwrap()
}

/// The netlist as build/extract or build/crunched of the project
fn place(folder: &Path, case: &str, kind: &str, cell: &str) {
    std::fs::create_dir_all(folder.join("build").join(kind)).unwrap();
    std::fs::copy(root().join("tests/cases").join(case), folder.join("build").join(kind).join(format!("{cell}.spice"))).unwrap();
}

#[test]
fn cell_outside_the_kit_fails_before_any_netlist() {
    let folder = project("nokit");
    for args in [
        vec!["char", "sg13g2_nokit_1", "--workers", "1"],
        vec!["char", "sg13g2_nokit_1", "--netlist", "full", "--workers", "1"],
        vec!["contour", "sg13g2_nokit_1", "--workers", "1"],
        vec!["compare", "sg13g2_nokit_1", "--workers", "1"],
    ] {
        let message = fails_in(&folder, &args);
        assert!(message.contains("sg13g2_nokit_1 is not a cell of the kit"), "{args:?}: {message}");
        assert!(!message.contains("step first"), "{args:?}: {message}");
    }
}

#[test]
fn kit_cell_without_description_has_its_own_message() {
    let folder = project("undescribed");
    for args in [vec!["char", "sg13g2_inv_1", "--workers", "1"], vec!["contour", "sg13g2_inv_1", "--workers", "1"]] {
        let message = fails_in(&folder, &args);
        assert!(message.contains("sg13g2_inv_1 is a cell of the kit, but it has no description in cells/"), "{args:?}: {message}");
        assert!(message.contains(&folder.join("cells/sg13g2_inv_1.toml").display().to_string()), "{message}");
    }

    // a described cell without its netlist still asks for the step
    let message = fails_in(&folder, &["char", "sg13g2_dlhq_1", "--workers", "1"]);
    assert!(message.contains("sg13g2_dlhq_1.spice is missing; run the crunch step first"), "{message}");
    let message = fails_in(&folder, &["contour", "sg13g2_dlhq_1", "--workers", "1"]);
    assert!(message.contains("sg13g2_dlhq_1.spice is missing; run the extract step first"), "{message}");
}

#[test]
fn garbled_netlist_fails_with_its_line_before_ngspice() {
    let folder = project("garbled");
    place(&folder, "char_garbled_dfrbp_1.spice", "crunched", "sg13g2_dfrbp_1");
    let message = fails_in(&folder, &["char", "sg13g2_dfrbp_1", "--workers", "1"]);
    assert!(message.contains("build/crunched/sg13g2_dfrbp_1.spice:3: R1: missing value"), "{message}");
    assert!(!folder.join("build/run").exists() && !folder.join("build/cache").exists(), "ngspice was started");

    place(&folder, "char_garbled_dfrbp_1.spice", "extract", "sg13g2_dfrbp_1");
    let message = fails_in(&folder, &["contour", "sg13g2_dfrbp_1", "--workers", "1"]);
    assert!(message.contains("build/extract/sg13g2_dfrbp_1.spice:3: R1: missing value"), "{message}");
    assert!(!folder.join("build/run").exists() && !folder.join("build/cache").exists(), "ngspice was started");

    // a netlist that parses but holds another subcircuit
    place(&folder, "ticer_plus_example1.spice", "crunched", "sg13g2_dfrbp_1");
    let message = fails_in(&folder, &["char", "sg13g2_dfrbp_1", "--workers", "1"]);
    assert!(message.contains("has no subcircuit sg13g2_dfrbp_1"), "{message}");
}

#[test]
fn pdk_is_unset_or_this_kit() {
    let folder = project("pdk");
    for pdk in ["nokit", "", "IHP-SG13G2"] {
        let output = run_in(&folder, Some(pdk), &["char", "sg13g2_dfrbp_1", "--workers", "1"]);
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success());
        assert!(message.contains(&format!("PDK is set to '{pdk}'")), "{pdk}: {message}");
    }

    // both settings that are allowed reach the next check
    for pdk in [None, Some("ihp-sg13g2")] {
        let output = run_in(&folder, pdk, &["char", "sg13g2_nokit_1", "--workers", "1"]);
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(message.contains("not a cell of the kit"), "{pdk:?}: {message}");
    }
}
