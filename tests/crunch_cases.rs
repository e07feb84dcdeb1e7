use necrun::netlist::{parse_file, Element, Subckt};
use necrun::rc::{crunch_subckt, elmore, CrunchReport, Roles, Settings};
use std::path::PathBuf;

const FS: f64 = 1e-15;
const PS: f64 = 1e-12;

fn case_path(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn case(name: &str) -> Subckt {
    let netlist = parse_file(&case_path(name)).unwrap_or_else(|e| panic!("{e:#}"));
    netlist.subckts[0].clone()
}

fn crunch_with(name: &str, roles: &Roles, settings: &Settings) -> CrunchReport {
    crunch_subckt(&case(name), roles, settings).unwrap_or_else(|e| panic!("{name}: {e:#}"))
}

fn crunch(name: &str, root: &str, tau: f64, fill: i64, max_shorts: Option<usize>) -> CrunchReport {
    let roles = Roles { root: Some(root.into()), ..Roles::default() };
    crunch_with(name, &roles, &Settings { tau, fill, port_load: 0.0, max_shorts })
}

fn assert_close(what: &str, got: f64, want: f64) {
    assert!((got - want).abs() <= 1e-9 * want.abs(), "{what}: got {got:e}, want {want:e}");
}

fn same(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

fn resistance(subckt: &Subckt, x: &str, y: &str) -> f64 {
    let found: Vec<f64> = subckt
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Resistor { a, b, ohms, .. } if (same(a, x) && same(b, y)) || (same(a, y) && same(b, x)) => Some(*ohms),
            _ => None,
        })
        .collect();
    assert_eq!(found.len(), 1, "resistors between {x} and {y} in {subckt:?}");
    found[0]
}

fn capacitance(subckt: &Subckt, x: &str, y: &str) -> f64 {
    subckt
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Capacitor { a, b, farads, .. } if (same(a, x) && same(b, y)) || (same(a, y) && same(b, x)) => Some(*farads),
            _ => None,
        })
        .sum()
}

fn tied(subckt: &Subckt, port: &str, node: &str) -> bool {
    subckt.elements.iter().any(|e| matches!(e, Element::VSource { plus, minus, volts, .. } if same(plus, port) && same(minus, node) && *volts == 0.0))
}

fn step<'a>(report: &'a CrunchReport, name: &str) -> &'a necrun::rc::Row {
    report.rows.iter().find(|r| r.step == name).unwrap()
}

// EXAMPLE 1

#[test]
fn example1_at_1ps() {
    let report = crunch("ticer_plus_example1.spice", "S", 1.0 * PS, 0, None);
    for name in ["input", "ticer 1", "ticer 2"] {
        let row = step(&report, name);
        assert_eq!((row.nodes, row.resistors, row.links), (14, 13, 0), "{name}");
    }
    assert!(report.eliminated.is_empty());

    let last = report.last();
    assert_eq!((last.nodes, last.resistors, last.links), (2, 1, 0));
    assert_close("worst error", last.error, 41.0 * FS);
    assert_close("one more short", report.next_error.unwrap(), 135.0 * FS);
    let errors: Vec<f64> = report.shorts().map(|s| s.error).collect();
    assert_eq!(errors.len(), 12);
    for e in &errors[..9] {
        assert_close("sink short", *e, 10.0 * FS);
    }
    for e in &errors[9..] {
        assert_close("group short", *e, 41.0 * FS);
    }

    let crunched = &report.subckt;
    assert_eq!(resistance(crunched, "S", "A"), 1.0);
    assert_close("merged node", capacitance(crunched, "A", "0"), 94.0 * FS);
    for port in ["B", "C", "D", "E", "F", "G", "H", "I"] {
        assert!(tied(crunched, port, "A"), "{port} is not tied to A");
    }
}

#[test]
fn example1_bound_is_taken_exactly() {
    let report = crunch("ticer_plus_example1.spice", "S", 1.35 * PS, 0, None);
    assert_eq!(report.last().nodes, 1);
    assert_close("worst error", report.last().error, 135.0 * FS);
    assert_eq!(report.next_error, None);

    let report = crunch("ticer_plus_example1.spice", "S", 1.349 * PS, 0, None);
    assert_eq!(report.last().nodes, 2);
    assert_close("one more short", report.next_error.unwrap(), 135.0 * FS);

    // the bound is (t/10)(1 + 1e-9)
    assert_eq!(crunch("ticer_plus_example1.spice", "S", 1.35 * PS * (1.0 - 0.5e-9), 0, None).last().nodes, 1);
    assert_eq!(crunch("ticer_plus_example1.spice", "S", 1.35 * PS * (1.0 - 2e-9), 0, None).last().nodes, 2);
}

#[test]
fn example1_elmore_after_crunch() {
    let full = elmore(&case("ticer_plus_example1.spice"), "S", 0.0).unwrap();
    let report = crunch("ticer_plus_example1.spice", "S", 1.0 * PS, 0, None);
    let crunched = elmore(&report.subckt, "S", 0.0).unwrap();
    assert_eq!(crunched.len(), 9, "every sink port must still hang on the net");
    for (before, after) in full.iter().zip(&crunched) {
        assert_eq!(before.node, after.node);
        assert_close("full tree", before.tree.unwrap(), 135.0 * FS);
        assert_close("full moment", before.moment, 135.0 * FS);
        assert_close("crunched tree", after.tree.unwrap(), 94.0 * FS);
        assert_close("crunched moment", after.moment, 94.0 * FS);
        assert!(before.moment - after.moment <= report.last().error * (1.0 + 1e-9));
    }
}

// NON-LEAF SHORT

#[test]
fn nonleaf_short_updates_the_children() {
    let report = crunch("ticer_plus_nonleaf.spice", "S", 1.0 * PS, 0, None);
    let first = report.shorts().next().unwrap();
    assert_eq!((first.child.as_str(), first.parent.as_str()), ("B", "S"));
    assert_close("first short", first.error, 0.21 * FS);
    assert_eq!(first.updated.len(), 2);
    for (name, ohms) in &first.updated {
        assert_close(&format!("R_{name}"), *ohms, 1.021);
    }
    assert_eq!(report.last().nodes, 1);
    assert_close("worst error", report.last().error, 10.21 * FS);

    let report = crunch("ticer_plus_nonleaf.spice", "S", 1.0 * PS, 0, Some(1));
    assert_close("R_X", resistance(&report.subckt, "S", "X"), 1.021);
    assert!(tied(&report.subckt, "B", "S"));
    let delays = elmore(&report.subckt, "S", 0.0).unwrap();
    let x = delays.iter().find(|row| row.node == "X").unwrap();
    assert_close("Elmore at X", x.moment, 10.21 * FS);
}

// TICER

#[test]
fn ticer_degree3_with_coupling_by_hand() {
    let report = crunch("ticer_star.spice", "P1", 1.0 * PS, 0, Some(0));
    assert_eq!(report.eliminated, vec!["N".to_string()]);
    let row = step(&report, "ticer 1");
    assert_eq!((row.nodes, row.resistors, row.links), (5, 3, 0));
    let row = step(&report, "ticer 2");
    assert_eq!((row.nodes, row.resistors, row.links), (4, 3, 1));

    // g = 1, 0.5 and 0.25 S, G = 1.75 S; new resistors are G / (g_i g_j)
    let crunched = &report.subckt;
    assert_close("P1-P2", resistance(crunched, "P1", "P2"), 1.75 / 0.5);
    assert_close("P1-P3", resistance(crunched, "P1", "P3"), 1.75 / 0.25);
    assert_close("P2-P3", resistance(crunched, "P2", "P3"), 1.75 / 0.125);

    // 3 fF to ground and 1 fF to Z, shared as C g_i / G
    assert_close("P1 to ground", capacitance(crunched, "P1", "0"), 3.0 * FS / 1.75);
    assert_close("P2 to ground", capacitance(crunched, "P2", "0"), 3.0 * FS * 0.5 / 1.75);
    assert_close("P3 to ground", capacitance(crunched, "P3", "0"), 1.0 * FS + 3.0 * FS * 0.25 / 1.75);
    assert_close("P1 to Z", capacitance(crunched, "P1", "Z"), 1.0 * FS / 1.75);
    assert_close("P2 to Z", capacitance(crunched, "P2", "Z"), 1.0 * FS * 0.5 / 1.75);
    assert_close("P3 to Z", capacitance(crunched, "P3", "Z"), 1.0 * FS * 0.25 / 1.75);
    assert_close("Z to ground", capacitance(crunched, "Z", "0"), 2.0 * FS);
}

#[test]
fn ticer_tau_just_past_each_side() {
    let report = crunch("ticer_tau.spice", "P1", 0.5001 * PS, 0, Some(0));
    assert_eq!(report.eliminated, vec!["n1".to_string()]);
    assert_close("series", resistance(&report.subckt, "P1", "P2"), 200.0);
    assert_close("half to P2", capacitance(&report.subckt, "P2", "0"), 6.0 * FS);

    let report = crunch("ticer_tau.spice", "P1", 0.4999 * PS, 0, Some(0));
    assert!(report.eliminated.is_empty());
    assert_eq!(step(&report, "ticer 2").nodes, 3);
}

#[test]
fn ticer_fill_in_just_past_each_side() {
    // four neighbours, six open pairs: fill-in 2
    let report = crunch("ticer_fill.spice", "P1", 1.0 * PS, 2, Some(0));
    assert_eq!(report.eliminated, vec!["N".to_string()]);
    let row = step(&report, "ticer 2");
    assert_eq!((row.nodes, row.resistors), (4, 6));
    assert_close("P3-P4", resistance(&report.subckt, "P3", "P4"), 4.0);

    let report = crunch("ticer_fill.spice", "P1", 1.0 * PS, 1, Some(0));
    assert!(report.eliminated.is_empty());
    assert_eq!(step(&report, "ticer 2").nodes, 5);
}

#[test]
fn ticer_tie_goes_by_name_in_both_orders() {
    // both inner nodes at 0.5 fs; after the first goes, the other is at 1 fs
    let report = crunch("ticer_tie_a.spice", "P1", 0.75 * FS, 0, Some(0));
    assert_eq!(report.eliminated, vec!["n1".to_string()]);
    assert_close("P1-n2", resistance(&report.subckt, "P1", "n2"), 2.0);
    assert_close("n2-P2", resistance(&report.subckt, "n2", "P2"), 1.0);

    let report = crunch("ticer_tie_b.spice", "P1", 0.75 * FS, 0, Some(0));
    assert_eq!(report.eliminated, vec!["n1".to_string()]);
    assert_close("P1-n2", resistance(&report.subckt, "P1", "n2"), 1.0);
    assert_close("n2-P2", resistance(&report.subckt, "n2", "P2"), 2.0);
}

// TICER+

#[test]
fn ticer_plus_tie_goes_by_name_in_both_orders() {
    let report = crunch("ticer_plus_tie_a.spice", "S", 100.0 * FS, 0, None);
    let shorts: Vec<_> = report.shorts().collect();
    assert_eq!(shorts.len(), 1);
    assert_eq!((shorts[0].child.as_str(), shorts[0].parent.as_str()), ("A", "B"));
    assert_eq!(resistance(&report.subckt, "S", "B"), 1.0);
    assert!(tied(&report.subckt, "A", "B"));
    assert_close("one more short", report.next_error.unwrap(), 20.0 * FS);

    let report = crunch("ticer_plus_tie_b.spice", "S", 100.0 * FS, 0, None);
    let shorts: Vec<_> = report.shorts().collect();
    assert_eq!(shorts.len(), 1);
    assert_eq!((shorts[0].child.as_str(), shorts[0].parent.as_str()), ("A", "S"));
    assert_close("R_B", resistance(&report.subckt, "S", "B"), 2.0);
    assert!(tied(&report.subckt, "A", "S"));
    assert_close("one more short", report.next_error.unwrap(), 20.0 * FS);
}

/// A-B ties S-B within 1e-12 of 100 ohm and wins on its names, so S-B is the link. Before any short the
/// conductance matrix of A and B is [0.11 -0.01; -0.01 0.02] S, so the first moments are
/// (0.02 x 5 + 0.01 x 20) / 0.0021 = 142.857 fs at A and (0.01 x 5 + 0.11 x 20) / 0.0021 = 1071.43 fs at B.
/// Shorting A into S books 10 ohm x 25 fF = 250 fs and raises A-B by 10 x 25 / 20 to 112.5 ohm. B then
/// sees 112.5 ohm in parallel with 100 ohm, 52.94 ohm x 20 fF = 1058.82 fs, a 12.6 fs move under the
/// 250 fs, and A's 142.857 fs move is under it too. Shorting B next costs 112.5 ohm x 20 fF = 2.25 ps,
/// over t/10 = 0.8 ps. A tree of S-A and S-B would book A's 142.857 fs instead.
#[test]
fn ticer_plus_tree_ties_relative_to_the_resistance() {
    let report = crunch("ticer_plus_triangle.spice", "S", 8.0 * PS, 0, None);
    let shorts: Vec<_> = report.shorts().collect();
    assert_eq!(shorts.len(), 1);
    assert_eq!((shorts[0].child.as_str(), shorts[0].parent.as_str()), ("A", "S"));
    assert_close("first short", shorts[0].error, 250.0 * FS);
    assert_eq!(shorts[0].updated.len(), 1);
    assert_eq!(shorts[0].updated[0].0, "B");
    assert_close("R_B", shorts[0].updated[0].1, 112.5);
    assert_close("worst error", report.last().error, 250.0 * FS);
    assert_close("one more short", report.next_error.unwrap(), 2250.0 * FS);
}

#[test]
fn output_port_load_counts_in_the_bound() {
    let roles = Roles { outputs: vec!["Q".into()], supplies: vec!["VSS".into()], ..Roles::default() };

    // 40 ohm times 0.5 fF of wire plus 0.3 pF of load
    let loaded = Settings { tau: 8.0 * PS, fill: 0, port_load: 0.3e-12, max_shorts: None };
    let report = crunch_with("crunch_port_load.spice", &roles, &loaded);
    assert_eq!(report.shorts().count(), 0);
    assert_close("one more short", report.next_error.unwrap(), 40.0 * (0.5 * FS + 0.3e-12));

    let report = crunch_with("crunch_port_load.spice", &roles, &Settings { tau: 121.0 * PS, ..loaded.clone() });
    assert_eq!(report.shorts().count(), 1);
    assert_close("loaded short", report.last().error, 12.02 * PS);

    let report = crunch_with("crunch_port_load.spice", &roles, &Settings { port_load: 0.0, ..loaded });
    let short = report.shorts().next().unwrap();
    assert_eq!((short.child.as_str(), short.parent.as_str()), ("Q", "Q.t0"));
    assert_close("bare wire", short.error, 20.0 * FS);
    let device = report.subckt.elements.iter().find(|e| e.name() == "X0").unwrap();
    assert!(matches!(device, Element::Device { nodes, .. } if nodes[0] == "Q"), "{device:?}");
}

#[test]
fn dfrbp_1_q_net_carries_the_port_load() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let cell = necrun::cell::Cell::by_name(&root, "sg13g2_dfrbp_1").unwrap();
    let roles = Roles::from_cell(&cell);
    let loaded = Settings { tau: 8.0 * PS, fill: 0, port_load: 0.3e-12, max_shorts: None };

    // Q.t0 (1.12 um drain) roots the net. Q.t1, the NMOS drain, is a second driver: seen from
    // it, its 9.02986 ohm carries Q with 0.65759 fF, Q.t0 with 0.08648 fF and the load, so
    // neither resistor can go. Q into Q.t0 is the cheaper at 5.7597 ohm times Q, Q.t1 and the load.
    let report = crunch_with("crunch_dfrbp_1_magic.spice", &roles, &loaded);
    assert_eq!(report.shorts().filter(|s| s.net == "Q").count(), 0);
    assert_close("one more short", report.next_error.unwrap(), 5.7597 * (0.71820 * FS + 0.3e-12));
    assert_close("drain to port", resistance(&report.subckt, "Q.t0", "Q"), 5.7597);
    assert_close("second drain to port", resistance(&report.subckt, "Q.t1", "Q"), 9.02986);

    // bare: Q into Q.t0 books its delta on Q.t1 as well, then Q.t1 goes for what it sees
    let report = crunch_with("crunch_dfrbp_1_magic.spice", &roles, &Settings { port_load: 0.0, ..loaded });
    let q: Vec<_> = report.shorts().filter(|s| s.net == "Q").collect();
    assert_eq!(q.len(), 2);
    assert_eq!((q[0].child.as_str(), q[0].parent.as_str()), ("Q", "Q.t0"));
    assert_close("bare drain to port", q[0].error, 5.7597 * 0.71820 * FS);
    assert_eq!((q[1].child.as_str(), q[1].parent.as_str()), ("Q.t1", "Q"));
    assert_close("second drain", q[1].error, 9.02986 * (0.65759 + 0.08648) * FS + 5.7597 * 0.08648 * FS);
}

// PER-NET TABLE

#[test]
fn net_table_of_the_hand_cases() {
    let report = crunch("ticer_plus_example1.spice", "S", 1.0 * PS, 0, None);
    assert_eq!(report.nets.len(), 1);
    let row = &report.nets[0];
    assert_eq!((row.input, row.ticer, row.plus), ((14, 13), (14, 13), (2, 1)));
    assert_close("Example 1 net error", row.error, 41.0 * FS);

    let report = crunch("ticer_plus_nonleaf.spice", "S", 1.0 * PS, 0, None);
    let row = &report.nets[0];
    assert_eq!((row.input, row.ticer, row.plus), ((4, 3), (4, 3), (1, 0)));
    assert_close("non-leaf net error", row.error, 10.21 * FS);
    assert!(report.net_table().contains("10.210"), "{}", report.net_table());
}

#[test]
fn net_table_keeps_nets_apart() {
    let cell = necrun::cell::Cell::by_name(std::path::Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbp_1").unwrap();
    let report = crunch_with("crunch_dfrbp_1_magic.spice", &Roles::from_cell(&cell), &Settings { tau: 8.0 * PS, fill: 0, port_load: 0.3e-12, max_shorts: None });
    let total: (usize, usize) = report.nets.iter().fold((0, 0), |t, r| (t.0 + r.plus.0, t.1 + r.plus.1));
    let last = report.last();
    assert!(total.0 <= last.nodes && total.1 == last.resistors, "per-net {total:?} against {last:?}");
    let worst = report.nets.iter().map(|r| r.error).fold(0.0, f64::max);
    assert_close("worst net error", worst, last.error);
    let q = report.nets.iter().find(|r| r.net == "Q").unwrap();
    assert_eq!(q.plus.1, 2, "both drain resistors of Q stay for the 0.3 pF port load");
}

// SECOND DRIVER OF AN OUTPUT NET

/// When Q falls, the NMOS drives the 0.3 pF port load through its 20 ohm, so shorting that
/// resistor moves the delay by about 20 ohm x 0.301 pF = 6.0 ps, far over the 0.8 ps bound at
/// t = 8 ps, although seen from the PMOS drain that roots the tree it costs 20 ohm x 0.1 fF.
#[test]
fn second_driver_resistance_is_charged_for_the_port_load() {
    let roles = Roles { inputs: vec!["A".into()], outputs: vec!["Q".into()], supplies: vec!["VDD".into(), "VSS".into()], root: None };
    let report = crunch_with("crunch_two_drivers.spice", &roles, &Settings { tau: 8.0 * PS, fill: 0, port_load: 0.3e-12, max_shorts: None });
    assert_close("NMOS drain resistor", resistance(&report.subckt, "Q", "Q.t1"), 20.0);
}

#[test]
fn output_bar_books_the_second_drain() {
    let roles = Roles { inputs: vec!["A".into()], outputs: vec!["Q".into()], supplies: vec!["VDD".into(), "VSS".into()], root: None };
    let settings = Settings { tau: 8.0 * PS, fill: 0, port_load: 0.3e-12, max_shorts: Some(1) };
    let bar = case("crunch_output_bar.spice");
    let loads = [("Q", 0.3e-12)];

    // the 1 ohm costs 301.5 fs from tP and the 1.2 ohm 361.8 fs from tN
    let report = crunch_with("crunch_output_bar.spice", &roles, &settings);
    let first = report.shorts().next().unwrap();
    assert_eq!((first.child.as_str(), first.parent.as_str()), ("Q", "tP"));
    assert_close("first short", first.error, 301.5 * FS);
    assert!(first.updated.is_empty(), "{first:?}");
    assert_eq!(resistance(&report.subckt, "Q", "tN"), 1.2);

    // seen from tN, Q keeps its 0.36 ps where a raise by 603 ohm would give 182 ps
    let before = hand_moments(&bar, "tN", &loads);
    let after = hand_moments(&report.subckt, "tN", &loads);
    assert_close("Q from tN before", before["q"], 1.2 * 301.5 * FS);
    assert_close("Q from tN after", after["q"], 1.2 * 301.5 * FS);

    let report = crunch_with("crunch_output_bar.spice", &roles, &Settings { max_shorts: None, ..settings });
    assert_eq!(report.last().nodes, 1 + 3, "the bar and three single-node nets");
    assert_close("worst error", report.last().error, (1.2 * 301.5 + 0.5) * FS);
    for driver in ["tP", "tN"] {
        let before = hand_moments(&bar, driver, &loads);
        // both drains merge into Q and take its name
        let after = hand_moments(&report.subckt, "Q", &loads);
        for node in ["tp", "q", "tn"] {
            assert!((after["q"] - before[node]).abs() <= report.last().error * (1.0 + 1e-9), "{node} from {driver}");
        }
    }
}

// LINKS

/// Every port of the net, solved apart on the input and on the crunched netlist, moves by no
/// more than the printed worst error
#[test]
fn links_are_charged_on_the_whole_net() {
    let mesh = case("ticer_plus_links.spice");
    let before = hand_moments(&mesh, "S", &[]);
    assert!((before["p0"] - 93.868 * FS).abs() < 0.0005 * FS, "P0 {:e}", before["p0"]);

    let report = crunch("ticer_plus_links.spice", "S", 8.0 * PS, 0, None);
    assert_eq!(report.nets[0].plus, (1, 0));
    let last = report.shorts().last().unwrap();
    assert!((last.delta - 93.589 * FS).abs() < 0.0005 * FS, "tree delta of the last short {:e}", last.delta);
    assert!(report.last().error >= before["p0"] * (1.0 - 1e-9), "printed {:e}", report.last().error);

    for tau in [0.5, 1.0, 2.0, 4.0, 8.0] {
        let report = crunch("ticer_plus_links.spice", "S", tau * PS, 0, None);
        let after = hand_moments(&report.subckt, "S", &[]);
        for port in ["p0", "p1", "p2", "p3", "p4", "p5"] {
            let moved = (after[port] - before[port]).abs();
            assert!(moved <= report.nets[0].error * (1.0 + 1e-9), "{port} at {tau} ps moved {moved:e}, printed {:e}", report.nets[0].error);
        }
    }
}

#[test]
fn spanning_tree_follows_resistance_not_names() {
    let subckt = case("ticer_plus_loop_names.spice");
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let graph = necrun::rc::graph::Graph::build(&subckt, &roles, 0.0).unwrap();
    let forest = necrun::rc::plus::Forest::grow(&graph).unwrap();
    let net = graph.nodes[graph.at("S")].net;
    let links: Vec<(String, String)> =
        forest.links[net].iter().map(|l| (graph.nodes[l.a].name.clone(), graph.nodes[l.b].name.clone())).collect();
    assert_eq!(links, [("a".to_string(), "b".to_string())]);
}

// LOOP MESHES

/// The largest first-moment move from S over the sinks P0 to P4, each netlist solved on its own
/// text, as (sink, move, larger of the two moments)
fn worst_sink_move(input: &Subckt, crunched: &Subckt) -> (String, f64, f64) {
    let before = hand_moments(input, "S", &[]);
    let after = hand_moments(crunched, "S", &[]);
    let mut worst = (String::new(), -1.0, 0.0);
    for sink in ["p0", "p1", "p2", "p3", "p4"] {
        let (Some(&was), Some(&now)) = (before.get(sink), after.get(sink)) else {
            panic!("{sink} is cut off from S in {}", crunched.name);
        };
        if (now - was).abs() > worst.1 {
            worst = (sink.to_uppercase(), (now - was).abs(), was.abs().max(now.abs()));
        }
    }
    worst
}

/// The error of the ticer+ row and of the net's row as the tables print them, in seconds
fn printed_errors(report: &CrunchReport) -> (f64, f64) {
    let last_field = |line: &str| -> f64 { line.split_whitespace().last().unwrap().parse::<f64>().unwrap() * FS };
    let table = report.table(false);
    let total = table.lines().find(|l| l.starts_with("ticer+")).unwrap_or_else(|| panic!("no ticer+ row in\n{table}"));
    let nets = report.net_table();
    let net = nets.lines().find(|l| l.split_whitespace().next() == Some("S")).unwrap_or_else(|| panic!("no row of S in\n{nets}"));
    (last_field(total), last_field(net))
}

/// The booked and printed errors must cover the worst sink move, to the 1e-9 relative of the self-checks
fn assert_covered(what: &str, input: &Subckt, report: &CrunchReport) -> f64 {
    let (sink, moved, scale) = worst_sink_move(input, &report.subckt);
    let (total, net) = printed_errors(report);
    let slack = 1e-9 * scale;
    for (name, error) in [("booked", report.nets[0].error), ("printed ticer+", total), ("printed net", net)] {
        assert!(moved <= error + slack, "{what}: {sink} moved {:.6} fs, {name} error {:.6} fs", moved / FS, error / FS);
    }
    moved
}

/// rnd117: TICER takes the loop through n0, n6, n10 and P2 in its first pass, and TICER+ shorts
/// P1 into P2 last with 12.628 ohm times 6.723 fF. AGG has no resistor, so it is a net of one
/// node and its couplings count as grounded on the net of S, in the crunch and in the solve here.
#[test]
fn loop_mesh_error_covers_every_sink() {
    let mesh = case("rnd117.spice");
    let report = crunch("rnd117.spice", "S", 8.0 * PS, 0, None);
    assert_eq!(report.nets.len(), 1, "AGG has no resistor and so no row");
    let (sink, moved, _) = worst_sink_move(&mesh, &report.subckt);
    assert_eq!(sink, "P1");
    assert!((moved - 84.9032 * FS).abs() < 0.0001 * FS, "P1 moved {:.6} fs", moved / FS);
    assert!((report.nets[0].error - 84.9032 * FS).abs() < 0.0001 * FS, "booked {:.6} fs", report.nets[0].error / FS);
    assert_eq!(printed_errors(&report), (84.904 * FS, 84.904 * FS));
    assert_covered("rnd117", &mesh, &report);
    for port in ["S", "P0", "P2"] {
        assert!(capacitance(&report.subckt, port, "AGG") > 0.0, "coupling of {port} to AGG");
    }
}

/// xorshift64, so that every machine draws the same meshes
struct Draw(u64);

impl Draw {
    fn unit(&mut self) -> f64 {
        self.0 ^= self.0 << 13;
        self.0 ^= self.0 >> 7;
        self.0 ^= self.0 << 17;
        (self.0 >> 11) as f64 / (1u64 << 53) as f64
    }

    fn below(&mut self, n: usize) -> usize {
        ((self.unit() * n as f64) as usize).min(n - 1)
    }

    fn decades(&mut self, low: f64, high: f64) -> f64 {
        10f64.powf(low + (high - low) * self.unit())
    }
}

/// A mesh like rnd117: a random tree over S, P0 to P4 and 6 to 14 inner nodes, one to four
/// resistors more that close loops, a capacitor to ground at every node and a coupling to AGG at
/// about a third of them
fn loop_mesh(seed: u64) -> Subckt {
    let mut draw = Draw(0x9e37_79b9_7f4a_7c15 ^ seed.wrapping_mul(0x2545_f491_4f6c_dd1d));
    let ports: Vec<String> = (0..5).map(|k| format!("P{k}")).collect();
    let mut nodes: Vec<String> = ports.clone();
    nodes.extend((0..6 + draw.below(9)).map(|k| format!("n{k}")));
    for k in (1..nodes.len()).rev() {
        nodes.swap(k, draw.below(k + 1));
    }
    nodes.insert(0, "S".into());

    let mut pairs: Vec<(usize, usize)> = (1..nodes.len()).map(|k| (draw.below(k), k)).collect();
    for _ in 0..1 + draw.below(4) {
        let (a, b) = (draw.below(nodes.len()), draw.below(nodes.len()));
        if a != b && !pairs.contains(&(a.min(b), a.max(b))) {
            pairs.push((a.min(b), a.max(b)));
        }
    }
    let mut elements = Vec::new();
    for (k, &(a, b)) in pairs.iter().enumerate() {
        elements.push(Element::Resistor { name: format!("R{k}"), a: nodes[a].clone(), b: nodes[b].clone(), ohms: draw.decades(-1.3, 1.6) });
    }
    for (k, node) in nodes.iter().enumerate() {
        elements.push(Element::Capacitor { name: format!("C{k}"), a: node.clone(), b: "0".into(), farads: draw.decades(-2.0, 0.6) * FS });
        if draw.unit() < 0.3 {
            elements.push(Element::Capacitor { name: format!("CC{k}"), a: node.clone(), b: "AGG".into(), farads: draw.decades(-2.0, 0.0) * FS });
        }
    }
    let mut all_ports = vec!["S".to_string()];
    all_ports.extend(ports);
    all_ports.push("AGG".into());
    Subckt { name: format!("loop_mesh_{seed}"), ports: all_ports, elements }
}

#[test]
fn loop_meshes_error_covers_every_sink() {
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let mut with_links = 0;
    for seed in 1..=40 {
        let mesh = loop_mesh(seed);
        for tau in [1.0, 4.0, 8.0] {
            let settings = Settings { tau: tau * PS, fill: 0, port_load: 0.0, max_shorts: None };
            let report = crunch_subckt(&mesh, &roles, &settings).unwrap_or_else(|e| panic!("{}: {e:#}", mesh.name));
            let moved = assert_covered(&format!("{} at {tau} ps", mesh.name), &mesh, &report);
            if step(&report, "ticer 2").links > 0 && report.shorts().count() > 0 && moved > 0.0 {
                with_links += 1;
            }
        }
    }
    assert!(with_links >= 30, "only {with_links} of 120 crunches shorted a net that kept a loop through TICER");
}

// SEPARATE SOLVE

/// First moments of the net of `source` by Gaussian elimination on the netlist text as read:
/// 0 V sources join names, resistors make the net, and every capacitor with one end outside the
/// net counts as grounded. Keys are lower-case names.
fn hand_moments(subckt: &Subckt, source: &str, loads: &[(&str, f64)]) -> std::collections::HashMap<String, f64> {
    use std::collections::HashMap;
    let mut alias: HashMap<String, String> = HashMap::new();
    fn find(alias: &HashMap<String, String>, name: &str) -> String {
        let mut at = name.to_ascii_lowercase();
        while let Some(next) = alias.get(&at) {
            at = next.clone();
        }
        at
    }
    for element in &subckt.elements {
        if let Element::VSource { plus, minus, .. } = element {
            let (a, b) = (find(&alias, plus), find(&alias, minus));
            if a != b {
                alias.insert(a, b);
            }
        }
    }

    // the net: names reached from the source through resistors
    let resistors: Vec<(String, String, f64)> = subckt
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Resistor { a, b, ohms, .. } => Some((find(&alias, a), find(&alias, b), *ohms)),
            _ => None,
        })
        .collect();
    let mut nodes = vec![find(&alias, source)];
    let mut grown = true;
    while grown {
        grown = false;
        for (a, b, _) in &resistors {
            for (near, far) in [(a, b), (b, a)] {
                if nodes.contains(near) && !nodes.contains(far) {
                    nodes.push(far.clone());
                    grown = true;
                }
            }
        }
    }
    let size = nodes.len();
    let at = |name: &str| nodes.iter().position(|n| n == name);
    let mut g = vec![vec![0.0; size + 1]; size];
    for (a, b, ohms) in &resistors {
        if let (Some(i), Some(j)) = (at(a), at(b)) {
            g[i][i] += 1.0 / ohms;
            g[j][j] += 1.0 / ohms;
            g[i][j] -= 1.0 / ohms;
            g[j][i] -= 1.0 / ohms;
        }
    }
    for element in &subckt.elements {
        if let Element::Capacitor { a, b, farads, .. } = element {
            let (a, b) = (find(&alias, a), find(&alias, b));
            match (at(&a), at(&b)) {
                (Some(_), Some(_)) => {}
                (Some(i), None) | (None, Some(i)) => g[i][size] += farads,
                (None, None) => {}
            }
        }
    }
    for (name, farads) in loads {
        if let Some(i) = at(&find(&alias, name)) {
            g[i][size] += farads;
        }
    }

    // source row held at zero
    g[0] = vec![0.0; size + 1];
    g[0][0] = 1.0;
    for column in 0..size {
        let pivot = (column..size).max_by(|&x, &y| g[x][column].abs().total_cmp(&g[y][column].abs())).unwrap();
        g.swap(column, pivot);
        for row in 0..size {
            if row != column {
                let factor = g[row][column] / g[column][column];
                for k in column..=size {
                    g[row][k] -= factor * g[column][k];
                }
            }
        }
    }
    let mut moments: HashMap<String, f64> = nodes.iter().enumerate().map(|(i, n)| (n.clone(), g[i][size] / g[i][i])).collect();
    for (name, target) in &alias {
        let value = moments.get(&find(&alias, target)).copied();
        if let Some(value) = value {
            moments.insert(name.clone(), value);
        }
    }
    moments
}
