use necrun::config::Method;
use necrun::elmore::{delays, load_net, spice_delays};
use necrun::netlist::parse_file;
use necrun::spice::{Engine, EngineConfig};
use std::path::PathBuf;

mod common;
use common::{fails, passes, root};

// HELPERS

fn scratch(name: &str) -> PathBuf {
    common::scratch("elmore", name)
}

/// Sink rows of the printed table: name and its columns
fn table_rows(table: &str) -> Vec<Vec<String>> {
    let mut lines = table.lines().skip_while(|l| !l.starts_with("sink "));
    assert!(lines.next().is_some(), "no header in\n{table}");
    lines.take_while(|l| !l.starts_with("worst sink")).map(|l| l.split_whitespace().map(str::to_string).collect()).collect()
}

/// First moment of each sink as printed, in seconds
fn printed_moments(table: &str) -> Vec<(String, f64)> {
    table_rows(table).into_iter().map(|row| (row[0].clone(), row[3].parse::<f64>().unwrap() * 1e-15)).collect()
}

fn close(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

fn net(name: &str) -> necrun::netlist::Subckt {
    parse_file(&root().join("tests/cases").join(name)).unwrap().subckts.remove(0)
}

/// An engine on plain decks with its own run and cache folders, the cache emptied first
fn plain_engine(name: &str) -> Engine {
    let base = root().join("build/test/elmore").join(name);
    let _ = std::fs::remove_dir_all(&base);
    std::fs::create_dir_all(&base).unwrap();
    let spiceinit = base.join("plain.spiceinit");
    std::fs::write(&spiceinit, "* no kit: plain R, C and source decks\n").unwrap();
    let solver = Method::load(root()).unwrap().solver;
    let config = EngineConfig {
        workers: 1,
        run_dir: base.join("run"),
        cache_dir: base.join("cache"),
        retry_failed: false,
        solver,
        spiceinit,
        libngspice: necrun::spice::libngspice().unwrap(),
    };
    Engine::new(config).unwrap()
}

// HAND CASES

#[test]
fn one_rc_is_rc_with_the_driver() {
    // (r_d + R) C = (100 + 1000) ohm * 10 fF = 11 000 fs
    let rows = delays(&net("elmore_one_rc.spice"), "S", 100.0).unwrap();
    assert_eq!(rows.len(), 1);
    assert_eq!(rows[0].node, "X");
    for value in [rows[0].tree.unwrap(), rows[0].path_sum.unwrap(), rows[0].moment] {
        assert!(close(value, 11e-12, 1e-12), "{:?}", rows[0]);
    }
}

#[test]
fn one_rc_step_crosses_at_ln2_rc() {
    let engine = plain_engine("one_rc");
    let measured = spice_delays(&engine, &net("elmore_one_rc.spice"), "S", 100.0, None, "elmore_one_rc").unwrap();
    assert_eq!(measured.len(), 1);
    assert_eq!(measured[0].0, "X");
    let expected = std::f64::consts::LN_2 * 11e-12;
    assert!(close(measured[0].1, expected, 0.005), "{} s against {expected} s", measured[0].1);
}

#[test]
fn slow_ramp_delay_of_one_rc_is_rc() {
    // During a ramp the output lags the source by RC (1 - exp(-t/RC)). A 10-90 % time of 400 ps
    // is a 500 ps ramp, whose 50 % point at 250 ps is far beyond RC = 11 ps, so the delay is
    // d = RC (1 - exp(-(250 ps + d)/RC)) = 11 ps to 1e-10.
    let engine = plain_engine("one_rc_ramp");
    let measured = spice_delays(&engine, &net("elmore_one_rc.spice"), "S", 100.0, Some(400e-12), "elmore_one_rc_ramp").unwrap();
    assert!(close(measured[0].1, 11e-12, 0.005), "{} s", measured[0].1);
}

#[test]
fn two_stage_ladder_by_hand() {
    // r_d 50 ohm, S -100 ohm- M (10 fF) -200 ohm- X (20 fF), 30 fF in all
    // M: 50 * 30 + 100 * 30 = 1500 + 3000 = 4500 fs
    // X: 4500 + 200 * 20 = 4500 + 4000 = 8500 fs
    let rows = delays(&net("elmore_ladder.spice"), "S", 50.0).unwrap();
    let expected = [("M", 4500e-15), ("X", 8500e-15)];
    assert_eq!(rows.len(), 2);
    for (row, (name, value)) in rows.iter().zip(expected) {
        assert_eq!(row.node, name);
        assert!(close(row.tree.unwrap(), value, 1e-12), "{row:?}");
        assert!(close(row.path_sum.unwrap(), value, 1e-12), "{row:?}");
        assert!(close(row.moment, value, 1e-9), "{row:?}");
    }
}

#[test]
fn example1_every_sink_by_hand() {
    // Nine 10 fF sinks and four 1 fF inner nodes give 94 fF. Every sink hangs below n0 and one
    // of n1, n2, n3, each with 1 + 3 * 10 = 31 fF below it, and every resistor is 1 ohm.
    // r_d 100 ohm: 100 * 94 + 1 * 94 + 1 * 31 + 1 * 10 = 9400 + 135 = 9535 fs
    // r_d 0:       94 + 31 + 10 = 135 fs
    let subckt = net("ticer_plus_example1.spice");
    for (rd, value) in [(100.0, 9535e-15), (0.0, 135e-15)] {
        let rows = delays(&subckt, "S", rd).unwrap();
        let names: Vec<&str> = rows.iter().map(|r| r.node.as_str()).collect();
        assert_eq!(names, ["A", "B", "C", "D", "E", "F", "G", "H", "I"]);
        for row in &rows {
            assert!(close(row.tree.unwrap(), value, 1e-12), "{row:?}");
            assert!(close(row.path_sum.unwrap(), value, 1e-12), "{row:?}");
            assert!(close(row.moment, value, 1e-9), "{row:?}");
        }
    }
    let table = passes(&["elmore", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--rd", "100"]);
    assert_eq!(table_rows(&table).len(), 9);
    for row in table_rows(&table) {
        assert_eq!(row[1..4], ["9535.00000000", "9535.00000000", "9535.00000000"], "{table}");
    }
    assert!(table.contains("worst sink: A (9535.00000000 fs)"), "{table}");
}

#[test]
fn mesh_first_moment_by_hand() {
    // With S held, node equations G m = C 1 over A and B (siemens, fF):
    //   A: (1 + 1) m_A - 1 m_B = 10
    //   B: -1 m_A + (0.5 + 1) m_B = 20
    // det = 2 * 1.5 - 1 = 2, m_A = (1.5 * 10 + 20) / 2 = 17.5 fs, m_B = (10 + 2 * 20) / 2 = 25 fs.
    // r_d 10 ohm adds 10 * 30 fF = 300 fs to both: A 317.5 fs, B 325 fs.
    let rows = delays(&net("elmore_mesh.spice"), "S", 10.0).unwrap();
    let expected = [("A", 317.5e-15), ("B", 325e-15)];
    for (row, (name, value)) in rows.iter().zip(expected) {
        assert_eq!(row.node, name);
        assert_eq!((row.tree, row.path_sum), (None, None));
        assert!(close(row.moment, value, 1e-9), "{row:?}");
    }
    let table = passes(&["elmore", "tests/cases/elmore_mesh.spice", "--root", "S", "--rd", "10"]);
    assert!(table.contains("the tree formula and the path sum do not apply"), "{table}");
    let rows = table_rows(&table);
    assert_eq!(rows[0][..4], ["A", "n/a", "n/a", "317.500000000"]);
    assert_eq!(rows[1][..4], ["B", "n/a", "n/a", "325.000000000"]);
    assert!(table.contains("worst sink: B (325.000000000 fs)"), "{table}");
}

#[test]
fn worst_sink_in_both_orders() {
    // A and B each sit behind 1 ohm; the 20 fF sink has 20 fs, the 10 fF sink 10 fs
    let first = passes(&["elmore", "tests/cases/elmore_order_a.spice", "--root", "S", "--rd", "0"]);
    assert!(first.contains("worst sink: A (20.0000000000 fs)"), "{first}");
    let last = passes(&["elmore", "tests/cases/elmore_order_b.spice", "--root", "S", "--rd", "0"]);
    assert!(last.contains("worst sink: B (20.0000000000 fs)"), "{last}");
}

#[test]
fn spice_columns_and_ranks() {
    let table = passes(&["elmore", "tests/cases/elmore_ladder.spice", "--root", "S", "--rd", "50", "--spice", "--slew", "1ps"]);
    assert!(table.contains("1 V ramp of 1250.000 fs from 0 to 100 % (1000.000 fs from 10 to 90 %)"), "{table}");
    let rows = table_rows(&table);
    assert_eq!(rows.len(), 2);
    for row in &rows {
        assert_eq!(row.len(), 8, "{table}");
        let spice: f64 = row[4].parse().unwrap();
        let moment: f64 = row[3].parse().unwrap();
        let ratio: f64 = row[5].parse().unwrap();
        assert!(spice > 0.0 && spice < moment, "{table}");
        assert!((ratio - spice / moment).abs() < 1e-4, "{table}");
    }
    assert_eq!((rows[0][0].as_str(), rows[0][6].as_str(), rows[0][7].as_str()), ("M", "2", "2"));
    assert_eq!((rows[1][0].as_str(), rows[1][6].as_str(), rows[1][7].as_str()), ("X", "1", "1"));
    assert!(table.contains("worst sink by ngspice: X"), "{table}");
}

// TICER INVARIANCE

fn moments_before_and_after(input: &str, net: Option<&str>, root: &str, crunch: &[&str], output: &str) -> (Vec<(String, f64)>, Vec<(String, f64)>, String) {
    let out = scratch(output);
    let mut args = vec!["crunch", input, "--ticer-only", "-o", out.to_str().unwrap()];
    args.extend_from_slice(crunch);
    let crunch_table = passes(&args);
    let mut elmore = vec!["elmore", input, "--root", root, "--rd", "0"];
    if let Some(name) = net {
        elmore.extend(["--net", name]);
    }
    let before = printed_moments(&passes(&elmore));
    elmore[1] = out.to_str().unwrap();
    let after = printed_moments(&passes(&elmore));
    (before, after, crunch_table)
}

fn assert_same_moments(before: &[(String, f64)], after: &[(String, f64)]) {
    assert_eq!(before.len(), after.len());
    for ((name, was), (again, now)) in before.iter().zip(after) {
        assert_eq!(name, again);
        assert!(close(*now, *was, 1e-9), "{name}: {was:e} s before, {now:e} s after");
    }
}

/// Nodes left after the second TICER pass
fn nodes_after_ticer(table: &str) -> usize {
    let line = table.lines().find(|l| l.starts_with("ticer 2 ")).unwrap_or_else(|| panic!("no ticer 2 row in\n{table}"));
    line.split_whitespace().nth(2).unwrap().parse().unwrap()
}

#[test]
fn ticer_keeps_example1_moments() {
    // At fill 0 every inner node of Example 1 has a fill-in of 2, so TICER takes none. At fill 2
    // it takes n0 and the net gains loops.
    let (before, after, table) =
        moments_before_and_after("tests/cases/ticer_plus_example1.spice", None, "S", &["--root", "S", "--fill", "0"], "example1_fill0.spice");
    assert_eq!(before.len(), 9);
    assert_eq!(nodes_after_ticer(&table), 14, "{table}");
    assert_same_moments(&before, &after);

    let (before, after, table) =
        moments_before_and_after("tests/cases/ticer_plus_example1.spice", None, "S", &["--root", "S", "--fill", "2"], "example1_fill2.spice");
    assert_eq!(nodes_after_ticer(&table), 13, "{table}");
    assert_same_moments(&before, &after);
}

#[test]
fn ticer_keeps_vdd_moments_of_dfrbp_1() {
    let input = "tests/cases/crunch_dfrbp_1_magic.spice";
    let (before, after, table) = moments_before_and_after(input, Some("VDD"), "VDD", &["--fill", "0"], "dfrbp_1_ticer.spice");
    let vdd = table.lines().find(|l| l.starts_with("VDD ")).unwrap();
    assert_eq!(vdd.split_whitespace().collect::<Vec<_>>()[1..5], ["16n", "18r", "10n", "15r"], "{table}");
    assert_eq!(before.len(), 7);
    assert_same_moments(&before, &after);
}

#[test]
fn ticer_only_takes_no_short() {
    let out = scratch("example1_ticer_only.spice");
    let table = passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "1ps", "--ticer-only", "-o", out.to_str().unwrap()]);
    let row = |step: &str| table.lines().find(|l| l.split_whitespace().next() == Some(step)).unwrap().split_whitespace().skip(1).collect::<Vec<_>>();
    assert_eq!(row("ticer+"), ["14", "13", "0", "94.000", "0.000"], "{table}");
    assert!(table.contains("one more short: 10.000 fs"), "{table}");
}

// BAD NETS

#[test]
fn bad_nets_fail_with_their_message() {
    let garbled = fails(&["elmore", "tests/cases/elmore_garbled.spice", "--root", "S", "--rd", "1"]);
    assert!(garbled.contains("elmore_garbled.spice:3: R1: value 'one' does not parse"), "{garbled}");
    let nowhere = fails(&["elmore", "tests/cases/elmore_ladder.spice", "--root", "nowhere", "--rd", "1"]);
    assert!(nowhere.contains("root nowhere is not a node of elmore_ladder"), "{nowhere}");
    let ground = fails(&["elmore", "tests/cases/elmore_ladder.spice", "--root", "0", "--rd", "1"]);
    assert!(ground.contains("root 0 is not a node"), "{ground}");
    let floating = fails(&["elmore", "tests/cases/elmore_floating.spice", "--root", "S", "--rd", "1"]);
    assert!(floating.contains("node Y of elmore_floating is floating"), "{floating}");
    let lonely = fails(&["elmore", "tests/cases/elmore_no_sink.spice", "--root", "S", "--rd", "1"]);
    assert!(lonely.contains("elmore_no_sink has no sink"), "{lonely}");
    let missing = fails(&["elmore", "tests/cases/elmore_nokit.spice", "--root", "S", "--rd", "1"]);
    assert!(missing.contains("elmore_nokit.spice"), "{missing}");
}

#[test]
fn cell_netlist_needs_a_net() {
    let input = "tests/cases/crunch_dfrbp_1_magic.spice";
    let device = fails(&["elmore", input, "--root", "VDD", "--rd", "1"]);
    assert!(device.contains("holds device X0"), "{device}");
    let unknown = fails(&["elmore", input, "--root", "VDD", "--rd", "1", "--net", "nokit"]);
    assert!(unknown.contains("node nokit is not in sg13g2_dfrbp_1"), "{unknown}");
    let elsewhere = fails(&["elmore", input, "--root", "VSS", "--rd", "1", "--net", "VDD"]);
    assert!(elsewhere.contains("root VSS is not a node of net VDD"), "{elsewhere}");
}

#[test]
fn bad_drive_fails() {
    let ladder = "tests/cases/elmore_ladder.spice";
    assert!(fails(&["elmore", ladder, "--root", "S", "--rd", "-1"]).contains("--rd must be"));
    assert!(fails(&["elmore", ladder, "--root", "S", "--rd", "1", "--spice", "--slew", "10"]).contains("must carry its unit"));
    assert!(fails(&["elmore", ladder, "--root", "S", "--rd", "1", "--slew", "10ps"]).contains("--spice"));
}

#[test]
fn driver_takes_spice_scale_factors() {
    let ladder = "tests/cases/elmore_ladder.spice";
    let plain = passes(&["elmore", ladder, "--root", "S", "--rd", "1000"]);
    assert_eq!(passes(&["elmore", ladder, "--root", "S", "--rd", "1k"]), plain);
    assert_eq!(passes(&["elmore", ladder, "--root", "S", "--rd", "1K"]), plain);
    assert_eq!(passes(&["elmore", ladder, "--root", "S", "--rd", "1e3"]), plain);
    for rd in ["100ohm", "1kk", "1 k", "one"] {
        let err = fails(&["elmore", ladder, "--root", "S", "--rd", rd]);
        assert!(err.contains(&format!("--rd '{rd}'")), "{rd}: {err}");
    }
    let err = fails(&["elmore", ladder, "--root", "S", "--rd", "1", "--spice", "--slew", "10pF"]);
    assert!(err.contains("--slew '10pF'"), "{err}");
}

#[test]
fn reset_b_of_dfrbp_1_by_hand() {
    // The net is a chain: RESET_B -15.1105 ohm- RESET_B.t1 -33.4028 ohm- RESET_B.t0. Capacitors
    // to other nets count as grounded: RESET_B 0.00606 + 1.11627 + 0.06252 + 0.73597 = 1.92082 fF,
    // RESET_B.t1 1.59688 fF, RESET_B.t0 0.72727 fF, 4.24497 fF in all.
    // r_d 100 ohm: 100 * 4.24497 = 424.497 fs
    // RESET_B.t1: 424.497 + 15.1105 * (1.59688 + 0.72727) = 424.497 + 35.119068575 = 459.616068575 fs
    // RESET_B.t0: 459.616068575 + 33.4028 * 0.72727 = 459.616068575 + 24.292854356 = 483.908922931 fs
    let subckt = load_net(&root().join("tests/cases/crunch_dfrbp_1_magic.spice"), Some("RESET_B"), "RESET_B").unwrap();
    assert_eq!(subckt.ports, ["RESET_B", "RESET_B.t0", "RESET_B.t1"]);
    let rows = delays(&subckt, "RESET_B", 100.0).unwrap();
    let expected = [("RESET_B.t0", 483.908922931e-15), ("RESET_B.t1", 459.616068575e-15)];
    assert_eq!(rows.len(), 2);
    for (row, (name, value)) in rows.iter().zip(expected) {
        assert_eq!(row.node, name);
        assert!(close(row.tree.unwrap(), value, 1e-11), "{row:?}");
        assert!(close(row.path_sum.unwrap(), value, 1e-11), "{row:?}");
        assert!(close(row.moment, value, 1e-9), "{row:?}");
    }
}
