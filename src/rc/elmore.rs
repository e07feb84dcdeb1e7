use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};
use std::collections::{HashMap, VecDeque};

use super::graph::{name_order, Graph};
use super::Roles;
use crate::netlist::Subckt;

/// First moment G^-1 C 1 at every live node of a net, with its root held by an ideal source.
/// A capacitor to anything outside the net counts as grounded.
pub fn first_moment(graph: &Graph, net: usize) -> Result<HashMap<usize, f64>> {
    first_moment_from(graph, net, graph.nets[net].root, false)
}

/// First moment at every live node of a net driven at `source`, with the port load when asked
pub fn first_moment_from(graph: &Graph, net: usize, source: usize, with_load: bool) -> Result<HashMap<usize, f64>> {
    let nodes: Vec<usize> = graph.alive_in(net);
    let index: HashMap<usize, usize> = nodes.iter().enumerate().map(|(k, &n)| (n, k)).collect();
    let mut conductances = Vec::new();
    for (k, &n) in nodes.iter().enumerate() {
        for (&far, &g) in &graph.conductance[n] {
            if n < far {
                conductances.push((k, index[&far], g));
            }
        }
    }
    let capacitance: Vec<f64> =
        nodes.iter().map(|&n| graph.node_capacitance(n) + if with_load { graph.load[n] } else { 0.0 }).collect();
    let Some(&at) = index.get(&source) else {
        bail!("{} is not a live node of net {}", graph.nodes[source].name, graph.nets[net].name);
    };
    let Some(moments) = solve_moments(&conductances, &capacitance, at) else {
        bail!("the conductance matrix of net {} is singular", graph.nets[net].name);
    };
    Ok(nodes.into_iter().zip(moments).collect())
}

/// First moments of a resistor network with node `source` held at zero, or None when the
/// network is not connected. Conductances are (node, node, siemens) and may repeat a pair.
pub fn solve_moments(conductances: &[(usize, usize, f64)], capacitance: &[f64], source: usize) -> Option<Vec<f64>> {
    let size = capacitance.len();
    let slot = |n: usize| -> Option<usize> {
        match n.cmp(&source) {
            std::cmp::Ordering::Less => Some(n),
            std::cmp::Ordering::Equal => None,
            std::cmp::Ordering::Greater => Some(n - 1),
        }
    };
    let mut moments = vec![0.0; size];
    if size <= 1 {
        return Some(moments);
    }
    let mut g = DMatrix::<f64>::zeros(size - 1, size - 1);
    let mut c = DVector::<f64>::zeros(size - 1);
    for &(a, b, value) in conductances {
        for (near, far) in [(a, b), (b, a)] {
            if let Some(k) = slot(near) {
                g[(k, k)] += value;
                if let Some(j) = slot(far) {
                    g[(k, j)] -= value;
                }
            }
        }
    }
    for n in 0..size {
        if let Some(k) = slot(n) {
            c[k] = capacitance[n];
        }
    }
    let solved = g.cholesky()?.solve(&c);
    for n in 0..size {
        if let Some(k) = slot(n) {
            moments[n] = solved[k];
        }
    }
    Some(moments)
}

#[derive(Debug, Clone, PartialEq)]
pub struct ElmoreRow {
    pub node: String,
    /// r_d C_root + sum of R_e C_e down the tree; None on a net with loops
    pub tree: Option<f64>,
    /// R times downstream capacitance, edge by edge up from the sink
    pub path_sum: Option<f64>,
    pub moment: f64,
}

/// Elmore delay from the root, driven through driver_ohms, at every other port of its net
pub fn elmore(subckt: &Subckt, root: &str, driver_ohms: f64) -> Result<Vec<ElmoreRow>> {
    let roles = Roles { root: Some(root.to_string()), ..Roles::default() };
    let graph = Graph::build(subckt, &roles, 0.0)?;
    let root_node = graph.index[&root.to_ascii_lowercase()];
    let net = graph.nodes[root_node].net;
    let nodes = graph.alive_in(net);
    let total: f64 = nodes.iter().map(|&n| graph.node_capacitance(n)).sum();
    let moments = first_moment(&graph, net)?;

    // TREE ORDER
    let resistors: usize = nodes.iter().map(|&n| graph.conductance[n].len()).sum::<usize>() / 2;
    let mut parent: HashMap<usize, usize> = HashMap::new();
    let mut order = vec![root_node];
    if resistors + 1 == nodes.len() {
        let mut queue = VecDeque::from([root_node]);
        while let Some(n) = queue.pop_front() {
            for &far in graph.conductance[n].keys() {
                if far != root_node && !parent.contains_key(&far) {
                    parent.insert(far, n);
                    order.push(far);
                    queue.push_back(far);
                }
            }
        }
    }
    let is_tree = order.len() == nodes.len();
    let mut below: HashMap<usize, f64> = nodes.iter().map(|&n| (n, graph.node_capacitance(n))).collect();
    for &n in order.iter().rev() {
        if let Some(&p) = parent.get(&n) {
            let value = below[&n];
            *below.get_mut(&p).unwrap() += value;
        }
    }
    let ohms = |n: usize| 1.0 / graph.conductance[n][&parent[&n]];

    // TREE FORMULA
    let mut tree: HashMap<usize, f64> = HashMap::from([(root_node, driver_ohms * total)]);
    for &n in order.iter().skip(1) {
        let value = tree[&parent[&n]] + ohms(n) * below[&n];
        tree.insert(n, value);
    }

    let mut rows = Vec::new();
    for port in &subckt.ports {
        if port.eq_ignore_ascii_case(root) {
            continue;
        }
        let node = graph.index[&port.to_ascii_lowercase()];
        if graph.nodes[node].net != net {
            continue;
        }
        let path_sum = is_tree.then(|| {
            let mut sum = driver_ohms * total;
            let mut at = node;
            while let Some(&p) = parent.get(&at) {
                sum += ohms(at) * below[&at];
                at = p;
            }
            sum
        });
        rows.push(ElmoreRow {
            node: port.clone(),
            tree: is_tree.then(|| tree[&node]),
            path_sum,
            moment: driver_ohms * total + moments[&node],
        });
    }
    rows.sort_by(|a, b| name_order(&a.node, &b.node));
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Element;

    fn r(name: &str, a: &str, b: &str, ohms: f64) -> Element {
        Element::Resistor { name: name.into(), a: a.into(), b: b.into(), ohms }
    }

    fn c(name: &str, a: &str, farads: f64) -> Element {
        Element::Capacitor { name: name.into(), a: a.into(), b: "0".into(), farads }
    }

    #[test]
    fn tree_path_and_moment_agree() {
        let subckt = Subckt {
            name: "nokit_net".into(),
            ports: vec!["S".into(), "X".into(), "Y".into()],
            elements: vec![
                r("R0", "S", "m", 2.0),
                r("R1", "m", "X", 3.0),
                r("R2", "m", "Y", 5.0),
                c("C0", "m", 1e-15),
                c("C1", "X", 2e-15),
                c("C2", "Y", 4e-15),
            ],
        };
        let rows = elmore(&subckt, "S", 10.0).unwrap();
        // X: 10 * 7f + 2 * 7f + 3 * 2f = 90 fs; Y: 70 + 14 + 20 = 104 fs
        let expected = [("X", 90e-15), ("Y", 104e-15)];
        for (row, (name, value)) in rows.iter().zip(expected) {
            assert_eq!(row.node, name);
            let tree = row.tree.unwrap();
            assert!((tree - value).abs() <= 1e-12 * value, "{row:?}");
            assert!((row.path_sum.unwrap() - tree).abs() <= 1e-12 * tree);
            assert!((row.moment - tree).abs() <= 1e-9 * tree);
        }
    }

    #[test]
    fn loop_leaves_only_the_moment() {
        let subckt = Subckt {
            name: "nokit_loop".into(),
            ports: vec!["S".into(), "X".into()],
            elements: vec![r("R0", "S", "X", 2.0), r("R1", "S", "X", 2.0), r("R2", "X", "S", 1.0), c("C0", "X", 1e-15)],
        };
        let rows = elmore(&subckt, "S", 0.0).unwrap();
        assert_eq!(rows.len(), 1);
        // parallel resistors merge into one edge of 0.5 ohm
        assert!((rows[0].moment - 0.5e-15).abs() < 1e-27);
        assert!((rows[0].tree.unwrap() - 0.5e-15).abs() < 1e-27);

        let subckt = Subckt {
            name: "nokit_ring".into(),
            ports: vec!["S".into(), "X".into()],
            elements: vec![r("R0", "S", "X", 2.0), r("R1", "X", "m", 1.0), r("R2", "m", "S", 1.0), c("C0", "X", 1e-15)],
        };
        let rows = elmore(&subckt, "S", 0.0).unwrap();
        assert_eq!(rows[0].tree, None);
        assert!((rows[0].moment - 1e-15).abs() < 1e-27);
    }
}
