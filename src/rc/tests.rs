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
