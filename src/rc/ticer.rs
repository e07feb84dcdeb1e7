use super::graph::{least, Class, Graph};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pass {
    /// inner nodes of degree 1 or 2
    Chain,
    /// any degree with a fill-in of at most the limit
    FillIn(i64),
}

/// Neighbour pairs not yet joined, less the degree
pub fn fill_in(graph: &Graph, node: usize) -> i64 {
    let neighbours: Vec<usize> = graph.conductance[node].keys().copied().collect();
    let mut open = 0i64;
    for (k, &i) in neighbours.iter().enumerate() {
        for &j in &neighbours[k + 1..] {
            if !graph.conductance[i].contains_key(&j) {
                open += 1;
            }
        }
    }
    open - neighbours.len() as i64
}

pub fn time_constant(graph: &Graph, node: usize) -> f64 {
    let total: f64 = graph.conductance[node].values().sum();
    graph.node_capacitance(node) / total
}

fn eligible(graph: &Graph, node: usize, tau: f64, pass: Pass) -> bool {
    let item = &graph.nodes[node];
    if !item.alive || item.class != Class::Inner || graph.is_root(node) {
        return false;
    }
    let degree = graph.conductance[node].len();
    if degree == 0 || time_constant(graph, node) >= tau {
        return false;
    }
    match pass {
        Pass::Chain => degree <= 2,
        Pass::FillIn(limit) => fill_in(graph, node) <= limit,
    }
}

/// Removes node N. Every pair of neighbours gets g_i g_j / G in parallel with what joins
/// them, and every capacitor of N is shared out as C g_i / G.
pub fn eliminate(graph: &mut Graph, node: usize) {
    let neighbours: Vec<(usize, f64)> = std::mem::take(&mut graph.conductance[node]).into_iter().collect();
    let total: f64 = neighbours.iter().map(|(_, g)| g).sum();
    for &(i, _) in &neighbours {
        graph.conductance[i].remove(&node);
    }
    for (k, &(i, gi)) in neighbours.iter().enumerate() {
        for &(j, gj) in &neighbours[k + 1..] {
            graph.add_conductance(i, j, gi * gj / total);
        }
    }

    let caps: Vec<(usize, f64)> = std::mem::take(&mut graph.capacitance[node]).into_iter().collect();
    for &(far, _) in &caps {
        graph.capacitance[far].remove(&node);
    }
    for &(far, c) in &caps {
        for &(i, gi) in &neighbours {
            graph.add_capacitance(i, far, c * gi / total);
        }
    }
    graph.nodes[node].alive = false;
}

/// Runs one pass to the end, quickest node first, and returns the nodes taken in order
pub fn run_pass(graph: &mut Graph, tau: f64, pass: Pass) -> Vec<String> {
    let mut taken = Vec::new();
    loop {
        let candidates: Vec<usize> = (0..graph.nodes.len()).filter(|&n| eligible(graph, n, tau, pass)).collect();
        let keys: Vec<Vec<f64>> = candidates.iter().map(|&n| vec![time_constant(graph, n)]).collect();
        let names: Vec<&str> = candidates.iter().map(|&n| graph.nodes[n].name.as_str()).collect();
        let Some(pick) = least(&keys, &names) else {
            return taken;
        };
        let node = candidates[pick];
        taken.push(graph.nodes[node].name.clone());
        eliminate(graph, node);
    }
}
