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
    let mut forest = plus::Forest::grow(&graph);
    let net = graph.nodes[graph.at("S")].net;
    let (b, key) = forest.cheapest(net).unwrap();
    assert_eq!(forest.slots[b].name, "B");
    let short = forest.short(&graph, net, b);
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
    // T has no capacitance, so no resistor update can hold its delay
    let mut subckt = nonleaf();
    subckt.ports.push("T".into());
    subckt.elements.push(r("R4", "B", "T", 1.0));
    let roles = Roles { root: Some("S".into()), ..Roles::default() };
    let graph = Graph::build(&subckt, &roles, 0.0).unwrap();
    let mut forest = plus::Forest::grow(&graph);
    let net = graph.nodes[graph.at("S")].net;
    let b = forest.slot_of[graph.at("B")];
    let short = forest.short(&graph, net, b);
    let t = forest.slot_of[graph.at("T")];
    assert_eq!(forest.slots[t].error, short.delta);
    assert_eq!(forest.slots[t].ohms, 1.0);
    assert!(forest.check(&graph, net).is_ok());
}
