mod common;

use common::{fails, root, scratch};
use necrun::char::constraint::Tables;
use necrun::char::run::Context;
use necrun::liberty::{read_pin_timing, Table};
use std::process::Command;

// ARGUMENTS

#[test]
fn pins_that_the_cell_lacks_or_that_are_not_data_or_clock_fail() {
    let cases = [
        (vec!["--data", "RESET_B"], "RESET_B is not a data pin of sg13g2_sdfbbp_1 (its data pins are D, SCD, SCE)"),
        (vec!["--data", "DX"], "sg13g2_sdfbbp_1 has no input DX"),
        (vec!["--data", "Q"], "sg13g2_sdfbbp_1 has no input Q"),
        (vec!["--data", "SCD", "--clock", "SET_B"], "SET_B is not the clock or enable of sg13g2_sdfbbp_1 (that is CLK)"),
    ];
    for (extra, message) in cases {
        let mut args = vec!["contour", "sg13g2_sdfbbp_1"];
        args.extend(extra.iter().copied());
        let stderr = fails(&args);
        assert!(stderr.contains(message), "{args:?}: {stderr}");
    }
    let stderr = fails(&["contour", "sg13g2_dlhq_1", "--data", "D", "--clock", "CLK"]);
    assert!(stderr.contains("sg13g2_dlhq_1 has no input CLK"), "{stderr}");
}

#[test]
fn netlist_must_be_full_crunched_or_plain() {
    let output = common::necrun(&["contour", "sg13g2_dfrbp_1", "--netlist", "spef"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("full, crunched, plain"));
}

#[test]
fn single_netlist_options_fail_when_misused() {
    for (args, says) in [
        (&["contour", "sg13g2_dfrbp_1", "--nominal"][..], "--nominal traces one netlist: give --netlist or --file"),
        (&["contour", "sg13g2_dfrbp_1", "--netlist", "full", "--nominal", "--rays", "1"][..], "--rays must be 2 or more"),
        (&["contour", "sg13g2_dfrbp_1", "--netlist", "full", "--rays", "2"][..], "--nominal"),
        (&["contour", "sg13g2_dfrbp_1", "--netlist", "full", "--file", "x.spice"][..], "cannot be used with"),
        (&["contour", "sg13g2_dfrbp_1", "--file", "build/a b.spice", "--nominal"][..], "must have a plain file name"),
    ] {
        let stderr = fails(args);
        assert!(stderr.contains(says), "{args:?}: {stderr}");
    }
}

#[test]
fn file_without_the_layout_allowance_fails_before_ngspice() {
    let stderr = fails(&["contour", "sg13g2_dfrbp_1", "--file", "tests/cases/crunch_dfrbp_1_magic.spice", "--nominal", "--rays", "2"]);
    assert!(stderr.contains("has no pre_layout; the netlist file must carry the layout allowance on every device line"), "{stderr}");
}

#[test]
fn side_states_are_printed_before_any_netlist_is_read() {
    // no extraction of the scan flop exists in the test's project, so the run fails after the states
    let output = common::necrun(&["contour", "sg13g2_sdfbbp_1", "--data", "SCE", "--netlist", "crunched", "--corner", "nokit"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success());
    assert!(stdout.contains("side state 1 of 2: SCE against CLK with D=1, RESET_B=1, SCD=0, SET_B=1, Q rises as SCE falls"), "{stdout}");
    assert!(stdout.contains("side state 2 of 2: SCE against CLK with D=0, RESET_B=1, SCD=1, SET_B=1, Q rises as SCE rises"), "{stdout}");
}

// LIBERTY OF ONE PIN

/// Four tables on one index whose entries all differ, each figure in its own hundreds
fn tables(pin: &str) -> Tables {
    let table = |figure: usize| Table {
        index_1: vec![0.0186, 0.0966, 0.5],
        index_2: vec![0.0186, 0.5],
        values: (0..3).map(|i| (0..2).map(|j| 0.1 * (figure + 1) as f64 + 0.01 * i as f64 + 0.001 * j as f64).collect()).collect(),
    };
    Tables { pin: pin.to_string(), data_slews: vec![0.0186, 0.0966, 0.5], clock_slews: vec![0.0186, 0.5], tables: [table(0), table(1), table(2), table(3)], offgrid: Vec::new(), solved: Vec::new() }
}

/// A context on the kit's plain netlist; each test takes a run folder of its own
fn context(cell: &str, job: &str) -> Context {
    let plain = necrun::char::run::netlist_path(root(), cell, "plain").unwrap();
    Context::at_netlist(root(), cell, "tt", "plain", &plain, &format!("test-contour-{job}"), Some(1), false).unwrap()
}

fn same(a: &Option<Table>, b: &Table, what: &str) {
    let a = a.as_ref().unwrap_or_else(|| panic!("no {what}"));
    assert_eq!(a.index_1, b.index_1, "{what}");
    assert_eq!(a.index_2, b.index_2, "{what}");
    for (row_a, row_b) in a.values.iter().zip(&b.values) {
        for (x, y) in row_a.iter().zip(row_b) {
            assert!((x - y).abs() < 1e-9, "{what}: {x} against {y}");
        }
    }
}

/// Writes the Liberty of one pin and reads its setup and hold groups back
fn written(cell: &str, clock: &str, types: (&str, &str)) {
    let ctx = context(cell, cell);
    let tables = tables("D");
    let text = necrun::contour::constraint_library(&ctx, clock, &tables, "test").unwrap();
    let path = scratch("contour-lib", &format!("{cell}.lib"));
    std::fs::write(&path, text).unwrap();
    let groups = read_pin_timing(&path, cell, "D").unwrap();
    let group = |timing_type: &str| groups.iter().find(|g| g.timing_type == timing_type && g.related_pin == clock).unwrap_or_else(|| panic!("{cell}: no {timing_type}"));

    // the rising capture's hold ends on D falling, so it is the hold group's fall_constraint
    let (setup, hold) = (group(types.0), group(types.1));
    same(&setup.rise_constraint, &tables.tables[0], "setup rise_constraint");
    same(&setup.fall_constraint, &tables.tables[1], "setup fall_constraint");
    same(&hold.fall_constraint, &tables.tables[2], "hold fall_constraint");
    same(&hold.rise_constraint, &tables.tables[3], "hold rise_constraint");
    assert_eq!(groups.len(), 2, "{cell}: only the setup and hold groups of D");

    // OpenSTA reads it without a warning
    let script = scratch("contour-lib", &format!("{cell}.tcl"));
    std::fs::write(&script, format!("read_liberty {}\nputs \"read [get_name [get_lib_cells */{cell}]]\"\n", path.display())).unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().expect("sta runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{text}");
    assert!(text.contains(&format!("read {cell}")), "{text}");
    assert!(!text.to_lowercase().contains("warning") && !text.to_lowercase().contains("error"), "{text}");
}

#[test]
fn flop_liberty_holds_setup_rising_and_hold_rising() {
    written("sg13g2_dfrbp_1", "CLK", ("setup_rising", "hold_rising"));
}

#[test]
fn gate_latch_liberty_holds_setup_falling_and_hold_falling() {
    written("sg13g2_dlhq_1", "GATE", ("setup_falling", "hold_falling"));
}

#[test]
fn liberty_of_a_pin_the_cell_lacks_fails() {
    let ctx = context("sg13g2_dfrbp_1", "missing-pin");
    assert!(necrun::contour::constraint_library(&ctx, "CLK", &tables("SCD"), "test").is_err());
}
