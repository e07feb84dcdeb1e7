use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::root;

/// A project root of its own with the method file, the corners and two cell descriptions
fn project(name: &str) -> PathBuf {
    let folder = common::scratch("compare_cli", name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    for file in ["necrun.toml", "corners.toml", "cells/sg13g2_dfrbp_1.toml", "cells/sg13g2_dlhq_1.toml"] {
        std::fs::copy(root().join(file), folder.join(file)).unwrap();
    }
    folder
}

fn fails_in(folder: &Path, args: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_necrun")).current_dir(folder).args(args).output().unwrap();
    assert!(!output.status.success(), "necrun {args:?} passed");
    String::from_utf8(output.stderr).unwrap()
}

fn with_netlist(name: &str) -> PathBuf {
    let folder = project(name);
    std::fs::create_dir_all(folder.join("build/extract")).unwrap();
    std::fs::write(folder.join("build/extract/sg13g2_dfrbp_1.spice"), common::with_allowance("crunch_dfrbp_1_magic.spice")).unwrap();
    folder
}

#[test]
fn missing_full_netlist_fails() {
    let folder = project("missing");
    let message = fails_in(&folder, &["compare", "sg13g2_dlhq_1", "--tau", "8ps"]);
    assert!(message.contains("sg13g2_dlhq_1.spice is missing; run the extract step first"), "{message}");
}

#[test]
fn unknown_cell_fails() {
    let folder = project("unknown");
    let message = fails_in(&folder, &["compare", "nokit_dff_1"]);
    assert!(message.contains("nokit_dff_1"), "{message}");
}

#[test]
fn tau_without_unit_or_twice_fails() {
    let folder = with_netlist("tau");
    let message = fails_in(&folder, &["compare", "sg13g2_dfrbp_1", "--tau", "8"]);
    assert!(message.contains("must carry its unit"), "{message}");
    let message = fails_in(&folder, &["compare", "sg13g2_dfrbp_1", "--tau", "8ps", "--sweep", "8ps"]);
    assert!(message.contains("tau 8ps is given twice"), "{message}");
}

#[test]
fn garbled_full_netlist_fails() {
    let folder = project("garbled");
    std::fs::create_dir_all(folder.join("build/extract")).unwrap();
    std::fs::copy(root().join("tests/cases/crunch_garbled.spice"), folder.join("build/extract/sg13g2_dfrbp_1.spice")).unwrap();
    let message = fails_in(&folder, &["compare", "sg13g2_dfrbp_1", "--tau", "8ps"]);
    assert!(message.contains("R1: missing value"), "{message}");
}

#[test]
fn tau_and_sweep_follow_the_quantity_rule() {
    let folder = with_netlist("tau_rule");
    let message = fails_in(&folder, &["compare", "sg13g2_dfrbp_1", "--tau", "8ps", "--sweep", "0.008ns"]);
    assert!(message.contains("tau 0.008ns is given twice, also as 8ps"), "{message}");
    let message = fails_in(&folder, &["compare", "sg13g2_dfrbp_1", "--tau", "8ps", "--sweep=-1ps"]);
    assert!(message.contains("--sweep '-1ps'") && message.contains("not -1 ps"), "{message}");
    let message = fails_in(&folder, &["compare", "sg13g2_dfrbp_1", "--tau", "8ps,8xs"]);
    assert!(message.contains("--tau '8xs'"), "{message}");

    // the failed run leaves its reason and no netlist
    let out = folder.join("build/compare/sg13g2_dfrbp_1/tt");
    let written: Vec<String> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).filter(|n| n != ".partial").collect();
    assert_eq!(written, ["FAILED"]);
    assert!(std::fs::read_to_string(out.join("FAILED")).unwrap().contains("--tau '8xs'"));
}

#[test]
fn cell_outside_the_kit_fails() {
    let folder = with_netlist("nokit_cell");
    let message = fails_in(&folder, &["compare", "sg13g2_nokit_1", "--tau", "8ps"]);
    assert!(message.contains("sg13g2_nokit_1 is not a cell of the kit"), "{message}");
}
