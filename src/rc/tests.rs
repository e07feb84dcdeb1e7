use super::graph::Graph;
use super::ticer::{eliminate, fill_in};
use super::*;
use crate::netlist::Element;

fn r(name: &str, a: &str, b: &str, ohms: f64) -> Element {
    Element::Resistor { name: name.into(), a: a.into(), b: b.into(), ohms }
}

fn c(name: &str, a: &str, b: &str, farads: f64) -> Element {
    Element::Capacitor { name: name.into(), a: a.into(), b: b.into(), farads }
}

// star N with arms of 1, 2 and 4 ohm to P1, P2, P3, 3 fF to ground and 1 fF to Z
fn star() -> Subckt {
    Subckt {
        name: "nokit_star".into(),
        ports: vec!["P1".into(), "P2".into(), "P3".into(), "Z".into()],
        elements: vec![
            r("R1", "P1", "N", 1.0),
            r("R2", "P2", "N", 2.0),
            r("R3", "P3", "N", 4.0),
            r("R4", "P1", "P2", 10.0),
            c("C1", "N", "0", 3e-15),
            c("C2", "N", "Z", 1e-15),
        ],
    }
}

#[test]
fn elimination_by_hand() {
    let roles = Roles { root: Some("P1".into()), ..Roles::default() };
    let mut graph = Graph::build(&star(), &roles, 0.0).unwrap();
    let at = |g: &Graph, n: &str| g.index[&n.to_ascii_lowercase()];
    let (n, p1, p2, p3, z) = (at(&graph, "N"), at(&graph, "P1"), at(&graph, "P2"), at(&graph, "P3"), at(&graph, "Z"));

    // pairs P1-P2 (joined), P1-P3, P2-P3: two open, less degree 3
    assert_eq!(fill_in(&graph, n), -1);
    eliminate(&mut graph, n);

    // G = 1 + 0.5 + 0.25 = 1.75 S
    let g = |a: usize, b: usize| graph.conductance[a][&b];
    assert!((g(p1, p2) - (0.1 + 0.5 / 1.75)).abs() < 1e-15);
    assert!((g(p1, p3) - 0.25 / 1.75).abs() < 1e-15);
    assert!((g(p2, p3) - 0.125 / 1.75).abs() < 1e-15);
    let cap = |a: usize, b: usize| graph.capacitance[a][&b];
    assert!((cap(p1, 0) - 3e-15 / 1.75).abs() < 1e-27);
    assert!((cap(p2, z) - 1e-15 * 0.5 / 1.75).abs() < 1e-27);
    assert!((cap(p3, z) - 1e-15 * 0.25 / 1.75).abs() < 1e-27);
    assert!(!graph.nodes[n].alive);
    assert_eq!(graph.counts(), (4, 3, 1));
}

#[test]
fn bad_settings_fail() {
    let roles = Roles { root: Some("P1".into()), ..Roles::default() };
    for (tau, load) in [(0.0, 0.0), (-1e-12, 0.0), (f64::NAN, 0.0), (1e-12, -1e-15)] {
        let settings = Settings { tau, fill: 0, port_load: load, max_shorts: None };
        assert!(crunch_subckt(&star(), &roles, &settings).is_err());
    }
    let error = crunch_subckt(&star(), &roles, &Settings { tau: -1e-12, fill: 0, port_load: 0.0, max_shorts: None }).unwrap_err().to_string();
    assert!(error.contains("not -1 ps"), "{error}");
    let error = crunch_subckt(&star(), &roles, &Settings { tau: 1e-12, fill: -1, port_load: 0.0, max_shorts: None }).unwrap_err().to_string();
    assert!(error.contains("whole number 0 or more"), "{error}");
    assert!(crunch_subckt(&star(), &roles, &Settings { tau: 1e-12, fill: 0, port_load: 0.0, max_shorts: None }).is_ok());
}

// SELF-CHECK LIMITS

fn snapshot_pair(graph: &Graph) -> (check::Snapshot, check::Snapshot) {
    let before = check::snapshot(graph).unwrap();
    (before.clone(), before)
}

#[test]
fn ticer_check_just_past_its_limit() {
    let roles = Roles { root: Some("P1".into()), ..Roles::default() };
    let graph = Graph::build(&star(), &roles, 0.0).unwrap();
    let p2 = graph.at("P2");
    let (before, after) = snapshot_pair(&graph);
    assert!(check::compare_ticer(&graph, &before, &after).is_ok());

    for scale in [1.0 + 2e-9, 1.0 - 2e-9] {
        let mut moved = after.clone();
        *moved.moments.get_mut(&p2).unwrap() *= scale;
        let err = check::compare_ticer(&graph, &before, &moved).unwrap_err().to_string();
        assert!(err.contains("first moment at P2"), "{err}");
        assert!(check::compare_ticer(&graph, &moved, &before).is_err());
    }
    for scale in [1.0 + 0.5e-9, 1.0 - 0.5e-9] {
        let mut moved = after.clone();
        *moved.moments.get_mut(&p2).unwrap() *= scale;
        assert!(check::compare_ticer(&graph, &before, &moved).is_ok());
    }

    let mut lost = after.clone();
    lost.moments.remove(&p2);
    assert!(check::compare_ticer(&graph, &before, &lost).is_err());

    let mut leaked = after.clone();
    let key = *leaked.capacitance.keys().next().unwrap();
    *leaked.capacitance.get_mut(&key).unwrap() *= 1.0 + 2e-9;
    let err = check::compare_ticer(&graph, &before, &leaked).unwrap_err().to_string();
    assert!(err.contains("capacitance from net"), "{err}");
    leaked.capacitance.remove(&key);
    assert!(check::compare_ticer(&graph, &before, &leaked).is_err());
}

#[test]
fn ticer_check_messages_in_fs() {
    let roles = Roles { root: Some("P1".into()), ..Roles::default() };
    let graph = Graph::build(&star(), &roles, 0.0).unwrap();
    let (before, after) = snapshot_pair(&graph);

    // P2 sees 10/13 ohm to the 4 fF of N
    let mut moved = after.clone();
    *moved.moments.get_mut(&graph.at("P2")).unwrap() *= 1.5;
    let error = check::compare_ticer(&graph, &before, &moved).unwrap_err().to_string();
    assert_eq!(error, "self-check after TICER: first moment at P2 moved from 3.076923 fs to 4.615385 fs (3.3e-1 relative)");

    let mut leaked = after.clone();
    let key = (graph.nodes[graph.at("P1")].net, graph.nodes[graph.at("Z")].net);
    *leaked.capacitance.get_mut(&key).unwrap() *= 1.5;
    let error = check::compare_ticer(&graph, &before, &leaked).unwrap_err().to_string();
    assert_eq!(error, "self-check after TICER: capacitance from net P1 to Z moved from 1.000000 fF to 1.500000 fF");
}

/// 1 ohm and 1 ohm to an inner node of 2^-50 F, so its time constant of 2^-51 s is exact
fn exact_tau() -> Subckt {
    Subckt {
        name: "nokit_exact".into(),
        ports: vec!["P1".into(), "P2".into()],
        elements: vec![r("R1", "P1", "n1", 1.0), r("R2", "n1", "P2", 1.0), c("C1", "n1", "0", 2f64.powi(-50)), c("C2", "P2", "0", 1e-15)],
    }
}

#[test]
fn ticer_keeps_a_node_at_exactly_tau() {
    let roles = Roles { root: Some("P1".into()), ..Roles::default() };
    let graph = Graph::build(&exact_tau(), &roles, 0.0).unwrap();
    let tau = ticer::time_constant(&graph, graph.at("n1"));
    assert_eq!(tau, 2f64.powi(-51));

    let mut kept = graph.clone();
    assert!(ticer::run_pass(&mut kept, tau, ticer::Pass::Chain).is_empty());
    assert!(ticer::run_pass(&mut kept, tau, ticer::Pass::FillIn(0)).is_empty());
    assert!(kept.nodes[kept.at("n1")].alive);

    let mut taken = graph.clone();
    let above = f64::from_bits(tau.to_bits() + 1);
    assert_eq!(ticer::run_pass(&mut taken, above, ticer::Pass::Chain), ["n1"]);
}

fn nonleaf() -> Subckt {
    Subckt {
        name: "nonleaf".into(),
        ports: vec!["S".into(), "B".into(), "X".into(), "Y".into()],
        elements: vec![
            r("R1", "S", "B", 0.01),
            r("R2", "B", "X", 1.0),
            r("R3", "B", "Y", 1.0),
            c("C1", "B", "0", 1e-15),
            c("C2", "X", "0", 10e-15),
            c("C3", "Y", "0", 10e-15),
        ],
    }
}

#[test]
fn ticer_plus_check_just_past_its_limit() {
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let graph = Graph::build(&nonleaf(), &roles, 0.0).unwrap();
    let mut forest = plus::Forest::grow(&graph).unwrap();
    let net = graph.nodes[graph.at("S")].net;
    let (b, key) = forest.cheapest(&graph, net).unwrap().unwrap();
    assert_eq!(forest.slots[b].name, "B");
    let short = forest.short(&graph, net, b).unwrap();
    assert_eq!(short.error, key);
    assert!(forest.check(&graph, net).is_ok());

    // B moved by exactly its delta of 0.21 fs
    let s = forest.slot_of[graph.at("S")];
    for (scale, ok) in [(1.0 - 2e-9, false), (1.0 - 0.5e-9, true)] {
        let mut trial = forest.clone();
        trial.slots[s].error = short.delta * scale;
        assert_eq!(trial.check(&graph, net).is_ok(), ok, "{scale}");
    }

    // X below the updated B must keep its delay
    let x = forest.slot_of[graph.at("X")];
    for (scale, ok) in [(1.0 + 2e-9, false), (1.0 + 0.5e-9, true), (1.0 - 2e-9, false)] {
        let mut trial = forest.clone();
        trial.slots[x].ohms *= scale;
        assert_eq!(trial.check(&graph, net).is_ok(), ok, "{scale}");
    }
}

#[test]
fn zero_capacitance_child_moves_its_error() {
    // T and U below it have no capacitance, so no resistor update can hold their delay
    let mut subckt = nonleaf();
    subckt.ports.push("T".into());
    subckt.ports.push("U".into());
    subckt.elements.push(r("R4", "B", "T", 1.0));
    subckt.elements.push(r("R5", "T", "U", 1.0));
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let graph = Graph::build(&subckt, &roles, 0.0).unwrap();
    let mut forest = plus::Forest::grow(&graph).unwrap();
    let net = graph.nodes[graph.at("S")].net;
    let b = forest.slot_of[graph.at("B")];
    let short = forest.short(&graph, net, b).unwrap();
    for node in ["T", "U"] {
        let slot = forest.slot_of[graph.at(node)];
        assert_eq!(forest.slots[slot].error, short.delta, "{node}");
        assert_eq!(forest.slots[slot].ohms, 1.0);
    }
    assert!(forest.check(&graph, net).is_ok());
}

#[test]
fn net_capacitance_check_just_past_its_limit() {
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let graph = Graph::build(&nonleaf(), &roles, 0.0).unwrap();
    let mut forest = plus::Forest::grow(&graph).unwrap();
    let net = graph.nodes[graph.at("S")].net;
    let b = forest.slot_of[graph.at("B")];
    forest.short(&graph, net, b).unwrap();

    // the root's own capacitance sets no delay, so only the capacitance check can see it
    let total = 21e-15;
    let s = forest.slot_of[graph.at("S")];
    for (part, ok) in [(2e-9, false), (-2e-9, false), (0.5e-9, true), (-0.5e-9, true)] {
        let mut trial = forest.clone();
        trial.slots[s].cap += part * total;
        let result = trial.check(&graph, net);
        assert_eq!(result.is_ok(), ok, "{part}");
        if let Err(error) = result {
            assert!(error.to_string().contains("net S holds"), "{error}");
        }
    }
}

// drive PMOS drain tP, 1 ohm to Q, 1.2 ohm to the gate node m, 0.5 ohm to the NMOS drain tN
fn bar_to_grandchild() -> Subckt {
    let mos = |name: &str, d: &str, g: &str, s: &str, model: &str, w: f64| Element::Device {
        name: name.into(),
        nodes: vec![d.into(), g.into(), s.into(), s.into()],
        model: model.into(),
        params: vec![("w".into(), w), ("l".into(), 0.13e-6)],
    };
    Subckt {
        name: "nokit_bar".into(),
        ports: vec!["Q".into(), "A".into(), "VDD".into(), "VSS".into()],
        elements: vec![
            mos("XP", "tP", "A", "VDD", "sg13_lv_pmos", 1.12e-6),
            mos("XN", "tN", "A", "VSS", "sg13_lv_nmos", 0.74e-6),
            mos("XG", "VSS", "m", "VSS", "sg13_lv_nmos", 0.42e-6),
            r("R1", "tP", "Q", 1.0),
            r("R2", "Q", "m", 1.2),
            r("R3", "m", "tN", 0.5),
            c("C1", "tP", "0", 0.5e-15),
            c("C2", "Q", "0", 1e-15),
            c("C3", "m", "0", 0.2e-15),
            c("C4", "tN", "0", 0.5e-15),
        ],
    }
}

#[test]
fn driver_below_a_child_stops_the_raise() {
    let roles = Roles { inputs: vec!["A".into()], outputs: vec!["Q".into()], supplies: vec!["VDD".into(), "VSS".into()], root: None };
    let graph = Graph::build(&bar_to_grandchild(), &roles, 0.3e-12).unwrap();
    let net = graph.nodes[graph.at("Q")].net;
    assert_eq!(graph.nodes[graph.nets[net].root].name, "tP");
    let mut forest = plus::Forest::grow(&graph).unwrap();
    let q = forest.slot_of[graph.at("Q")];
    let short = forest.short(&graph, net, q).unwrap();

    // 1 ohm times Q, m, tN and the load; m and tN move by it and keep their resistors
    let delta = 1.0 * (1e-15 + 0.2e-15 + 0.5e-15 + 0.3e-12);
    assert!((short.delta - delta).abs() < 1e-9 * delta);
    assert!(short.updated.is_empty());
    for (node, ohms) in [("m", 1.2), ("tN", 0.5)] {
        let slot = forest.slot_of[graph.at(node)];
        assert_eq!(forest.slots[slot].ohms, ohms, "{node}");
        assert!((forest.slots[slot].error - delta).abs() < 1e-9 * delta, "{node}");
    }
    assert!(forest.check(&graph, net).is_ok());
}

// WHOLE-NET CHECK

fn links_case() -> Subckt {
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ticer_plus_links.spice");
    crate::netlist::parse_file(&path).unwrap().subckts.remove(0)
}

#[test]
fn whole_net_check_just_past_its_limit() {
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let mut graph = Graph::build(&links_case(), &roles, 0.0).unwrap();
    ticer::run_pass(&mut graph, 8e-12, ticer::Pass::Chain);
    ticer::run_pass(&mut graph, 8e-12, ticer::Pass::FillIn(0));
    let reference = check::plus_reference(&graph).unwrap();
    let mut forest = plus::Forest::grow(&graph).unwrap();
    let net = graph.nodes[graph.at("S")].net;
    while let Some((b, _)) = forest.cheapest(&graph, net).unwrap() {
        forest.short(&graph, net, b).unwrap();
    }
    let crunched = forest.to_subckt(&graph, &links_case());
    assert!(check::compare_plus(&graph, &reference, &forest, &crunched, &roles, 0.0).is_ok());

    // P0 moved by all of its 93.868 fs, which only the whole-net booking covers
    let slot = forest.slot_of[graph.at("P0")];
    let booked = forest.slots[slot].moment_error;
    assert!(booked > forest.slots[slot].error);
    for (scale, ok) in [(1.0 - 2e-9, false), (1.0 - 0.5e-9, true)] {
        let mut trial = forest.clone();
        trial.slots[slot].moment_error = booked * scale;
        let result = check::compare_plus(&graph, &reference, &trial, &crunched, &roles, 0.0);
        assert_eq!(result.is_ok(), ok, "{scale}");
        if let Err(error) = result {
            assert!(error.to_string().contains("first moment at P0 driven from S moved by 93.867"), "{error}");
        }
    }

    // a port whose tie is lost is cut off from its net
    let mut untied = crunched.clone();
    untied.elements.retain(|e| !matches!(e, Element::VSource { plus, .. } if plus == "P0"));
    let error = check::compare_plus(&graph, &reference, &forest, &untied, &roles, 0.0).unwrap_err().to_string();
    assert!(error.contains("P0 is cut off from S"), "{error}");
}

#[test]
fn whole_net_check_message_in_fs() {
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let graph = Graph::build(&nonleaf(), &roles, 0.0).unwrap();
    let reference = check::plus_reference(&graph).unwrap();
    let mut forest = plus::Forest::grow(&graph).unwrap();
    let net = graph.nodes[graph.at("S")].net;
    let b = forest.slot_of[graph.at("B")];
    forest.short(&graph, net, b).unwrap();
    let mut crunched = forest.to_subckt(&graph, &nonleaf());
    assert!(check::compare_plus(&graph, &reference, &forest, &crunched, &roles, 0.0).is_ok());

    // X keeps 10.21 fs on 1.021 ohm; half as much again gives 15.315 fs against 1 fs booked
    for element in &mut crunched.elements {
        if let Element::Resistor { b, ohms, .. } = element {
            if b == "X" {
                *ohms *= 1.5;
            }
        }
    }
    let x = forest.slot_of[graph.at("X")];
    forest.slots[x].error = 1e-15;
    let error = check::compare_plus(&graph, &reference, &forest, &crunched, &roles, 0.0).unwrap_err().to_string();
    assert_eq!(
        error,
        "self-check after TICER+: first moment at X driven from S moved by 5.1050 fs (from 10.2100 fs to 15.3150 fs), more than its booked error of 1.0000 fs"
    );
}

#[test]
fn printed_errors_round_up_to_the_step() {
    assert_eq!(bound_fs(84.9032e-15), 84.904);
    assert_eq!(bound_fs(41e-15), 41.0);
    assert_eq!(bound_fs(41e-15 * (1.0 + 0.5e-9)), 41.0);
    assert_eq!(bound_fs(41e-15 * (1.0 + 2e-9)), 41.001);
    assert_eq!(bound_fs(41e-15 * (1.0 - 2e-9)), 41.0);
    assert_eq!(format!("{:.3}", bound_fs(0.0)), "0.000");
}
