use necrun::netlist::{parse_file, Element};
use necrun::rc::elmore;
use std::path::PathBuf;

mod common;
use common::{fails, passes, root};

fn scratch(name: &str) -> PathBuf {
    common::scratch("crunch_cli", name)
}

fn row<'a>(table: &'a str, step: &str) -> Vec<&'a str> {
    let line = table.lines().find(|l| l.split_whitespace().next() == Some(step));
    line.unwrap_or_else(|| panic!("no row {step} in\n{table}")).split_whitespace().collect()
}

#[test]
fn example1_table_and_netlist() {
    let out = scratch("example1.spice");
    let table = passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "1ps", "--fill", "0", "-o", out.to_str().unwrap()]);
    assert_eq!(row(&table, "input")[1..], ["14", "13", "0", "94.000", "0.000"]);
    assert_eq!(row(&table, "ticer+")[1..], ["2", "1", "0", "94.000", "41.000"]);
    assert!(table.contains("one more short: 135.000 fs"), "{table}");
    assert!(!table.contains("short 1 "), "{table}");

    let netlist = parse_file(&out).unwrap();
    let subckt = &netlist.subckts[0];
    assert_eq!(subckt.ports.join(" "), "S A B C D E F G H I");
    let rows = elmore(subckt, "S", 0.0).unwrap();
    assert_eq!(rows.len(), 9);
    for row in rows {
        assert!((row.moment - 94e-15).abs() < 1e-9 * 94e-15, "{row:?}");
    }
}

#[test]
fn trace_has_a_row_a_short() {
    let out = scratch("example1_trace.spice");
    let table = passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "1ps", "--trace", "-o", out.to_str().unwrap()]);
    assert_eq!(table.lines().filter(|l| l.starts_with("short ")).count(), 12);
    assert_eq!(row(&table, "short")[..7], ["short", "1", "13", "12", "0", "94.000", "10.000"]);
}

#[test]
fn cell_netlist_keeps_ports_and_devices() {
    let input = "tests/cases/crunch_dfrbp_1_magic.spice";
    let out = scratch("dfrbp_1.spice");
    let table = passes(&["crunch", input, "--tau", "8ps", "--fill", "0", "-o", out.to_str().unwrap()]);
    assert_eq!(row(&table, "input")[1..4], ["130", "128", "20"]);
    assert_eq!(row(&table, "ticer+")[1..4], ["26", "5", "1"]);

    let full = parse_file(&root().join(input)).unwrap().subckts.remove(0);
    let crunched = parse_file(&out).unwrap().subckts.remove(0);
    assert_eq!(full.name, crunched.name);
    assert_eq!(full.ports, crunched.ports);
    let devices = |s: &necrun::netlist::Subckt| -> Vec<Element> {
        s.elements
            .iter()
            .filter_map(|e| match e {
                Element::Device { name, model, params, .. } => {
                    Some(Element::Device { name: name.clone(), nodes: Vec::new(), model: model.clone(), params: params.clone() })
                }
                _ => None,
            })
            .collect()
    };
    assert_eq!(devices(&full).len(), 34);
    assert_eq!(devices(&full), devices(&crunched));
}

#[test]
fn bad_inputs_fail_with_a_message() {
    let out = scratch("bad.spice");
    let out = out.to_str().unwrap();
    let err = fails(&["crunch", "tests/cases/crunch_garbled.spice", "--root", "S", "-o", out]);
    assert!(err.contains("crunch_garbled.spice:3"), "{err}");
    let err = fails(&["crunch", "tests/cases/crunch_nothing_here.spice", "--root", "S", "-o", out]);
    assert!(err.contains("crunch_nothing_here.spice"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "Z", "-o", out]);
    assert!(err.contains("root Z is not a node"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "-o", out]);
    assert!(err.contains("no root"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "8pF", "-o", out]);
    assert!(err.contains("--tau '8pF'"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--port-load", "0.3", "-o", out]);
    assert!(err.contains("--port-load"), "{err}");
    let err = fails(&["crunch", "tests/cases/crunch_dfrbp_1_magic.spice", "--cell", "cells/sg13g2_dlhq_1.toml", "-o", out]);
    assert!(err.contains("describes sg13g2_dlhq_1"), "{err}");
}
