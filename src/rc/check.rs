use anyhow::{bail, Result};
use std::collections::{BTreeMap, HashMap};

use super::elmore::first_moment;
use super::graph::{Class, Graph};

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
