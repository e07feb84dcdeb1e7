use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, HashMap};

use super::elmore::{first_moment, first_moment_from};
use super::graph::{Class, Graph};
use super::plus::Forest;
use super::Roles;
use crate::netlist::Subckt;

const RELATIVE: f64 = 1e-9;

/// First moments at ports, terminals and roots, and the capacitance between nets
#[derive(Debug, Clone)]
pub struct Snapshot {
    pub moments: HashMap<usize, f64>,
    pub capacitance: BTreeMap<(usize, usize), f64>,
}

pub fn snapshot(graph: &Graph) -> Result<Snapshot> {
    let mut moments = HashMap::new();
    for net in 0..graph.nets.len() {
        for (node, m) in first_moment(graph, net)? {
            if graph.nodes[node].class != Class::Inner || graph.is_root(node) {
                moments.insert(node, m);
            }
        }
    }
    Ok(Snapshot { moments, capacitance: graph.net_capacitance() })
}

fn differs(a: f64, b: f64) -> bool {
    (a - b).abs() > RELATIVE * a.abs().max(b.abs())
}

/// TICER must leave every kept first moment and every net-to-net capacitance as it was
pub fn compare_ticer(graph: &Graph, before: &Snapshot, after: &Snapshot) -> Result<()> {
    let mut nodes: Vec<usize> = before.moments.keys().copied().collect();
    nodes.sort_unstable();
    for node in nodes {
        let was = before.moments[&node];
        let Some(&now) = after.moments.get(&node) else {
            bail!("self-check after TICER: {} was eliminated", graph.nodes[node].name);
        };
        if differs(was, now) {
            bail!(
                "self-check after TICER: first moment at {} moved from {:.6} fs to {:.6} fs ({:.1e} relative)",
                graph.nodes[node].name,
                was * 1e15,
                now * 1e15,
                (now - was).abs() / was.abs().max(now.abs())
            );
        }
    }
    let net_name = |net: usize| if net == usize::MAX { "ground".to_string() } else { graph.nets[net].name.clone() };
    let mut keys: Vec<&(usize, usize)> = before.capacitance.keys().chain(after.capacitance.keys()).collect();
    keys.sort_unstable();
    keys.dedup();
    for key in keys {
        let was = before.capacitance.get(key).copied().unwrap_or(0.0);
        let now = after.capacitance.get(key).copied().unwrap_or(0.0);
        if differs(was, now) {
            bail!(
                "self-check after TICER: capacitance from net {} to {} moved from {:.6} fF to {:.6} fF",
                net_name(key.0),
                net_name(key.1),
                was * 1e15,
                now * 1e15
            );
        }
    }
    Ok(())
}

/// Whole-net first moments with the port load, by net and driver, at every live node
pub type Reference = Vec<Vec<HashMap<usize, f64>>>;

pub fn plus_reference(graph: &Graph) -> Result<Reference> {
    let mut reference = Vec::new();
    for net in 0..graph.nets.len() {
        let mut by_driver = Vec::new();
        for &driver in &graph.nets[net].drivers {
            by_driver.push(first_moment_from(graph, net, driver, true)?);
        }
        reference.push(by_driver);
    }
    Ok(reference)
}

/// TICER+ must leave the first moment of every node, driven from every driver of its net and
/// solved on the written netlist with its links and port loads, within the error booked for it
pub fn compare_plus(graph: &Graph, reference: &Reference, forest: &Forest, crunched: &Subckt, roles: &Roles, port_load: f64) -> Result<()> {
    let mut roles = roles.clone();
    if let Some(root) = &roles.root {
        roles.root = Some(forest.name_of(graph.at(root)).to_string());
    }
    let after = Graph::build(crunched, &roles, port_load).context("self-check after TICER+: the crunched netlist")?;
    // a port keeps its own name through its tie, a merged node takes its slot's
    let node_after = |node: usize| -> Result<usize> {
        let own = &graph.nodes[node].name;
        let merged = forest.name_of(node);
        match after.index.get(&own.to_ascii_lowercase()).or_else(|| after.index.get(&merged.to_ascii_lowercase())) {
            Some(&found) => Ok(found),
            None => bail!("self-check after TICER+: {own} ({merged}) is missing from the crunched netlist"),
        }
    };

    for net in 0..graph.nets.len() {
        let nodes = graph.alive_in(net);
        for (k, &driver) in graph.nets[net].drivers.iter().enumerate() {
            let source = node_after(driver)?;
            let moments = first_moment_from(&after, after.nodes[source].net, source, true)?;
            for &n in &nodes {
                let Some(&now) = moments.get(&node_after(n)?) else {
                    bail!("self-check after TICER+: {} is cut off from {}", graph.nodes[n].name, graph.nodes[driver].name);
                };
                let was = reference[net][k][&n];
                let bound = forest.slots[forest.slot_of[n]].bound();
                if (now - was).abs() > bound + RELATIVE * was.abs().max(now.abs()) {
                    bail!(
                        "self-check after TICER+: first moment at {} driven from {} moved by {:.4} fs (from {:.4} fs to {:.4} fs), more than its booked error of {:.4} fs",
                        graph.nodes[n].name,
                        graph.nodes[driver].name,
                        (now - was).abs() * 1e15,
                        was * 1e15,
                        now * 1e15,
                        bound * 1e15
                    );
                }
            }
        }
    }
    Ok(())
}
