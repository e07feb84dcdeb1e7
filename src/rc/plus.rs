use anyhow::{bail, Result};
use std::collections::{BTreeMap, HashMap, VecDeque};

use super::elmore::solve_moments;
use super::graph::{least, name_order, Graph, GROUND, TIE};
use crate::netlist::{Element, Subckt};

const NONE: usize = usize::MAX;

/// A node of the spanning tree; after shorts it stands for every node merged into it
#[derive(Debug, Clone)]
pub struct Slot {
    pub name: String,
    pub port: bool, // name is a port's
    pub alive: bool,
    pub parent: Option<usize>,
    pub ohms: f64, // to the parent
    pub cap: f64,
    pub load: f64,
    pub error: f64,        // accumulated Elmore error on the tree, from the root
    pub moment_error: f64, // first-moment change of the whole net that the tree booking misses
    pub net: usize,
    pub members: Vec<usize>, // graph nodes
}

impl Slot {
    /// What every node merged here may have moved by
    pub fn bound(&self) -> f64 {
        self.error.max(self.moment_error)
    }
}

#[derive(Debug, Clone)]
pub struct Link {
    pub a: usize, // graph nodes
    pub b: usize,
    pub conductance: f64,
    pub alive: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Short {
    pub net: String,
    pub child: String,
    pub parent: String,
    pub ohms: f64,
    pub below: f64, // C_B, port load included
    pub delta: f64,
    pub error: f64, // booked for this short: tree error, held subtrees and whole-net change
    pub updated: Vec<(String, f64)>, // child resistors after the update
    pub links_dropped: usize,
}

#[derive(Debug, Clone)]
pub struct Forest {
    pub slots: Vec<Slot>,
    pub slot_of: Vec<usize>,           // graph node to slot
    pub order: Vec<Vec<usize>>,        // slots of each net, parents ahead of children
    pub links: Vec<Vec<Link>>,         // by net
    pub before: HashMap<usize, f64>,   // tree Elmore delay of each graph node before any short
    pub drivers: Vec<Vec<usize>>,      // graph nodes that can drive each net, the root first
    pub reference: Vec<Vec<HashMap<usize, f64>>>, // whole-net first moment of each graph node, by net and driver
}

/// Spanning-tree edge order: ascending resistance, ties within TIE by the names of both ends
fn tree_order(graph: &Graph, edges: &mut [(usize, usize, f64)]) {
    edges.sort_by(|x, y| (1.0 / x.2).total_cmp(&(1.0 / y.2)));
    let names = |e: &(usize, usize, f64)| {
        let (a, b) = (&graph.nodes[e.0].name, &graph.nodes[e.1].name);
        if name_order(a, b).is_le() { (a.clone(), b.clone()) } else { (b.clone(), a.clone()) }
    };
    let mut start = 0;
    while start < edges.len() {
        let low = 1.0 / edges[start].2;
        let mut end = start + 1;
        while end < edges.len() && 1.0 / edges[end].2 <= low + TIE * low {
            end += 1;
        }
        edges[start..end].sort_by(|x, y| {
            let (x, y) = (names(x), names(y));
            name_order(&x.0, &y.0).then_with(|| name_order(&x.1, &y.1))
        });
        start = end;
    }
}

impl Forest {
    /// Minimum resistive spanning tree of every net, hung from the net's root
    pub fn grow(graph: &Graph) -> Result<Forest> {
        let mut forest = Forest {
            slots: Vec::new(),
            slot_of: vec![NONE; graph.nodes.len()],
            order: Vec::new(),
            links: Vec::new(),
            before: HashMap::new(),
            drivers: Vec::new(),
            reference: Vec::new(),
        };
        for net in 0..graph.nets.len() {
            let nodes = graph.alive_in(net);
            let mut edges = Vec::new();
            for &a in &nodes {
                for (&b, &g) in &graph.conductance[a] {
                    if a < b {
                        edges.push((a, b, g));
                    }
                }
            }
            tree_order(graph, &mut edges);

            // KRUSKAL
            let mut group: HashMap<usize, usize> = nodes.iter().map(|&n| (n, n)).collect();
            fn find(group: &mut HashMap<usize, usize>, mut x: usize) -> usize {
                while group[&x] != x {
                    let up = group[&group[&x]];
                    group.insert(x, up);
                    x = up;
                }
                x
            }
            let mut adjacent: HashMap<usize, Vec<(usize, f64)>> = HashMap::new();
            let mut links = Vec::new();
            for (a, b, g) in edges {
                let (ra, rb) = (find(&mut group, a), find(&mut group, b));
                if ra == rb {
                    links.push(Link { a, b, conductance: g, alive: true });
                } else {
                    group.insert(ra.max(rb), ra.min(rb));
                    adjacent.entry(a).or_default().push((b, g));
                    adjacent.entry(b).or_default().push((a, g));
                }
            }
            forest.links.push(links);

            // HANG FROM THE ROOT
            let root = graph.nets[net].root;
            let mut order = Vec::new();
            let mut queue = VecDeque::from([(root, None, 0.0)]);
            while let Some((node, parent, ohms)) = queue.pop_front() {
                let slot = forest.slots.len();
                forest.slot_of[node] = slot;
                forest.slots.push(Slot {
                    name: graph.nodes[node].name.clone(),
                    port: !graph.nodes[node].ports.is_empty(),
                    alive: true,
                    parent,
                    ohms,
                    cap: graph.node_capacitance(node),
                    load: graph.load[node],
                    error: 0.0,
                    moment_error: 0.0,
                    net,
                    members: vec![node],
                });
                order.push(slot);
                let mut next: Vec<(usize, f64)> = adjacent
                    .get(&node)
                    .map(|v| v.iter().copied().filter(|&(n, _)| forest.slot_of[n] == NONE).collect())
                    .unwrap_or_default();
                next.sort_by(|x, y| name_order(&graph.nodes[x.0].name, &graph.nodes[y.0].name));
                for (far, g) in next {
                    if !queue.iter().any(|q| q.0 == far) {
                        queue.push_back((far, Some(slot), 1.0 / g));
                    }
                }
            }
            forest.order.push(order);

            let delays = forest.delays(net);
            for &n in &nodes {
                forest.before.insert(n, delays[&forest.slot_of[n]]);
            }

            // WHOLE-NET MOMENTS FROM EVERY DRIVER
            let mut drivers = graph.nets[net].drivers.clone();
            if drivers.is_empty() {
                drivers.push(root);
            }
            let mut reference = Vec::new();
            for &driver in &drivers {
                let moments = forest.moments(net, forest.slot_of[driver])?;
                reference.push(nodes.iter().map(|&n| (n, moments[&forest.slot_of[n]])).collect());
            }
            forest.drivers.push(drivers);
            forest.reference.push(reference);
        }
        Ok(forest)
    }

    pub fn root(&self, net: usize) -> usize {
        self.order[net][0]
    }

    fn alive(&self, net: usize) -> impl Iterator<Item = usize> + '_ {
        self.order[net].iter().copied().filter(|&s| self.slots[s].alive)
    }

    /// Capacitance below every live slot of a net, port load included
    pub fn below(&self, net: usize) -> HashMap<usize, f64> {
        let mut below: HashMap<usize, f64> = self.alive(net).map(|s| (s, self.slots[s].cap + self.slots[s].load)).collect();
        for &s in self.order[net].iter().rev() {
            if !self.slots[s].alive {
                continue;
            }
            if let Some(p) = self.slots[s].parent {
                let value = below[&s];
                *below.get_mut(&p).unwrap() += value;
            }
        }
        below
    }

    /// Tree Elmore delay from the root at every live slot of a net
    pub fn delays(&self, net: usize) -> HashMap<usize, f64> {
        let below = self.below(net);
        let mut delay = HashMap::new();
        for s in self.alive(net) {
            let value = match self.slots[s].parent {
                Some(p) => delay[&p] + self.slots[s].ohms * below[&s],
                None => 0.0,
            };
            delay.insert(s, value);
        }
        delay
    }

    fn children(&self, net: usize, slot: usize) -> Vec<usize> {
        self.alive(net).filter(|&s| self.slots[s].parent == Some(slot)).collect()
    }

    /// Live slots of the subtree below a slot, itself included
    fn subtree(&self, net: usize, top: usize) -> Vec<usize> {
        let mut inside = vec![top];
        for s in self.alive(net) {
            if self.slots[s].parent.is_some_and(|p| inside.contains(&p)) && !inside.contains(&s) {
                inside.push(s);
            }
        }
        inside
    }

    /// Live slots whose subtree holds a driver other than the root
    fn holds_driver(&self, net: usize) -> HashMap<usize, bool> {
        let others = &self.drivers[net][1..];
        let mut holds: HashMap<usize, bool> =
            self.alive(net).map(|s| (s, self.slots[s].members.iter().any(|n| others.contains(n)))).collect();
        for &s in self.order[net].iter().rev() {
            if let (true, Some(p)) = (self.slots[s].alive, self.slots[s].parent) {
                if holds[&s] {
                    holds.insert(p, true);
                }
            }
        }
        holds
    }

    /// Children of B whose resistor a short of B may raise: the raise keeps delays only as
    /// seen from the root, and no resistor value keeps a subtree without capacitance
    fn held(&self, below: &HashMap<usize, f64>, holds: &HashMap<usize, bool>, j: usize) -> bool {
        below[&j] > 0.0 && !holds[&j]
    }

    /// Tree key of shorting B into its parent: e_AB, and every slot below a child of B that
    /// cannot be held and so moves by the short's delta
    fn tree_key(&self, net: usize, b: usize, below: &HashMap<usize, f64>, holds: &HashMap<usize, bool>) -> f64 {
        let a = self.slots[b].parent.expect("the root has no resistor above it");
        let delta = self.slots[b].ohms * below[&b];
        let mut key = self.slots[a].error.max(self.slots[b].error + delta);
        for j in self.children(net, b) {
            if !self.held(below, holds, j) {
                for s in self.subtree(net, j) {
                    key = key.max(self.slots[s].error + delta);
                }
            }
        }
        key
    }

    /// The cheapest short of a net as (child, key), or None when the net is one node. The
    /// key is what the short books, whole-net change included. A candidate's key is never
    /// below its tree key, so candidates are tried in tree-key order until none can be cheaper.
    pub fn cheapest(&self, graph: &Graph, net: usize) -> Result<Option<(usize, f64)>> {
        let below = self.below(net);
        let holds = self.holds_driver(net);
        let candidates: Vec<usize> = self.alive(net).filter(|&b| self.slots[b].parent.is_some()).collect();
        let tree: Vec<f64> = candidates.iter().map(|&b| self.tree_key(net, b, &below, &holds)).collect();
        let mut by_tree: Vec<usize> = (0..candidates.len()).collect();
        by_tree.sort_by(|&x, &y| tree[x].total_cmp(&tree[y]));

        let mut tried = Vec::new();
        let mut best = f64::INFINITY;
        for k in by_tree {
            if tree[k] > best + TIE * best {
                break;
            }
            let mut trial = self.clone();
            let key = trial.short(graph, net, candidates[k])?.error;
            best = best.min(key);
            tried.push((candidates[k], key));
        }

        let keys: Vec<Vec<f64>> = tried.iter().map(|&(b, key)| vec![key, self.slots[b].ohms]).collect();
        let names: Vec<String> = tried
            .iter()
            .map(|&(b, _)| format!("{}\u{0}{}", self.slots[b].name.to_ascii_lowercase(), self.slots[self.slots[b].parent.unwrap()].name))
            .collect();
        let names: Vec<&str> = names.iter().map(|s| s.as_str()).collect();
        Ok(least(&keys, &names).map(|k| tried[k]))
    }

    /// Shorts the resistor above slot B into its parent A
    pub fn short(&mut self, graph: &Graph, net: usize, b: usize) -> Result<Short> {
        let below = self.below(net);
        let holds = self.holds_driver(net);
        let mut key = self.tree_key(net, b, &below, &holds);
        let a = self.slots[b].parent.expect("the root has no resistor above it");
        let ohms = self.slots[b].ohms;
        let delta = ohms * below[&b];
        let error = self.slots[a].error.max(self.slots[b].error + delta);
        let mut record = Short {
            net: graph.nets[net].name.clone(),
            child: self.slots[b].name.clone(),
            parent: self.slots[a].name.clone(),
            ohms,
            below: below[&b],
            delta,
            error,
            updated: Vec::new(),
            links_dropped: 0,
        };

        // CHILDREN OF B
        for j in self.children(net, b) {
            if self.held(&below, &holds, j) {
                self.slots[j].ohms += ohms * below[&b] / below[&j];
                record.updated.push((self.slots[j].name.clone(), self.slots[j].ohms));
            } else {
                for s in self.subtree(net, j) {
                    self.slots[s].error += delta;
                }
            }
            self.slots[j].parent = Some(a);
        }

        // MERGE B INTO A
        let taken = std::mem::take(&mut self.slots[b].members);
        for &n in &taken {
            self.slot_of[n] = a;
        }
        let absorbed = self.slots[b].clone();
        let slot = &mut self.slots[a];
        slot.members.extend(taken);
        slot.cap += absorbed.cap;
        slot.load += absorbed.load;
        slot.error = error;
        slot.moment_error = slot.moment_error.max(absorbed.moment_error);
        if !slot.port && absorbed.port {
            slot.name = absorbed.name;
            slot.port = true;
        }
        self.slots[b].alive = false;

        for link in self.links[net].iter_mut().filter(|l| l.alive) {
            if self.slot_of[link.a] == self.slot_of[link.b] {
                link.alive = false;
                record.links_dropped += 1;
            }
        }

        // WHOLE NET
        key = key.max(self.book_moments(graph, net)?);
        record.error = record.error.max(key);
        Ok(record)
    }

    /// First moment at every live slot of a net, links and port load included, driven at `source`
    pub fn moments(&self, net: usize, source: usize) -> Result<HashMap<usize, f64>> {
        let slots: Vec<usize> = self.alive(net).collect();
        let index: HashMap<usize, usize> = slots.iter().enumerate().map(|(k, &s)| (s, k)).collect();
        let mut conductances = Vec::new();
        for &s in &slots {
            if let Some(p) = self.slots[s].parent {
                conductances.push((index[&s], index[&p], 1.0 / self.slots[s].ohms));
            }
        }
        for link in self.links[net].iter().filter(|l| l.alive) {
            let (a, b) = (self.slot_of[link.a], self.slot_of[link.b]);
            if a != b {
                conductances.push((index[&a], index[&b], link.conductance));
            }
        }
        let capacitance: Vec<f64> = slots.iter().map(|&s| self.slots[s].cap + self.slots[s].load).collect();
        let Some(moments) = solve_moments(&conductances, &capacitance, index[&source]) else {
            bail!("the conductance matrix of the spanning tree of {} is singular", self.slots[self.root(net)].name);
        };
        Ok(slots.into_iter().zip(moments).collect())
    }

    /// Raises the moment error of every slot whose nodes moved, seen from any driver of the
    /// whole net, by more than the slot's bound, and returns the largest raise
    fn book_moments(&mut self, graph: &Graph, net: usize) -> Result<f64> {
        let mut raised: f64 = 0.0;
        for (k, &driver) in self.drivers[net].clone().iter().enumerate() {
            let moments = self.moments(net, self.slot_of[driver])?;
            for n in graph.alive_in(net) {
                let slot = self.slot_of[n];
                let (was, now) = (self.reference[net][k][&n], moments[&slot]);
                let moved = (now - was).abs();
                if moved > self.slots[slot].bound() + 1e-9 * was.abs().max(now.abs()) {
                    self.slots[slot].moment_error = moved;
                    raised = raised.max(moved);
                }
            }
        }
        Ok(raised)
    }

    /// Every node of the net keeps its tree Elmore delay to within its accumulated error
    pub fn check(&self, graph: &Graph, net: usize) -> Result<()> {
        let delays = self.delays(net);
        for n in graph.alive_in(net) {
            let slot = self.slot_of[n];
            let (was, now) = (self.before[&n], delays[&slot]);
            let allowed = self.slots[slot].error + 1e-9 * was.abs().max(now.abs());
            if (now - was).abs() > allowed {
                bail!(
                    "self-check after TICER+: Elmore delay at {} moved by {:.4} fs (from {:.4} fs to {:.4} fs), more than its accumulated error of {:.4} fs",
                    graph.nodes[n].name,
                    (now - was).abs() * 1e15,
                    was * 1e15,
                    now * 1e15,
                    self.slots[slot].error * 1e15
                );
            }
        }
        let kept: f64 = self.alive(net).map(|s| self.slots[s].cap).sum();
        let total: f64 = graph.alive_in(net).iter().map(|&n| graph.node_capacitance(n)).sum();
        if (kept - total).abs() > 1e-9 * total.abs() {
            bail!("self-check after TICER+: net {} holds {kept:e} F in place of {total:e} F", graph.nets[net].name);
        }
        Ok(())
    }

    pub fn worst_error(&self) -> f64 {
        self.slots.iter().filter(|s| s.alive).map(|s| s.bound()).fold(0.0, f64::max)
    }

    /// Name that a graph node carries in the crunched netlist
    pub fn name_of(&self, node: usize) -> &str {
        &self.slots[self.slot_of[node]].name
    }

    /// Nodes, resistors and worst accumulated error of one net
    pub fn net_counts(&self, net: usize) -> (usize, usize, f64) {
        let alive: Vec<&Slot> = self.slots.iter().filter(|s| s.alive && s.net == net).collect();
        let tree = alive.iter().filter(|s| s.parent.is_some()).count();
        let links = self.links.get(net).map_or(0, |l| l.iter().filter(|l| l.alive).count());
        (alive.len(), tree + links, alive.iter().map(|s| s.bound()).fold(0.0, f64::max))
    }

    /// Nodes, resistors and links left
    pub fn counts(&self) -> (usize, usize, usize) {
        let nodes = self.slots.iter().filter(|s| s.alive).count();
        let tree = self.slots.iter().filter(|s| s.alive && s.parent.is_some()).count();
        let links = self.links.iter().flatten().filter(|l| l.alive).count();
        (nodes, tree + links, links)
    }

    /// The crunched subcircuit: same ports and devices, merged nodes renamed
    pub fn to_subckt(&self, graph: &Graph, original: &Subckt) -> Subckt {
        let rename = |name: &str| -> String {
            let node = graph.index[&name.to_ascii_lowercase()];
            if node == GROUND {
                name.to_string()
            } else {
                self.slots[self.slot_of[node]].name.clone()
            }
        };
        let mut elements: Vec<Element> = original
            .elements
            .iter()
            .filter(|e| matches!(e, Element::Device { .. }))
            .map(|e| match e {
                Element::Device { name, nodes, model, params } => Element::Device {
                    name: name.clone(),
                    nodes: nodes.iter().map(|n| rename(n)).collect(),
                    model: model.clone(),
                    params: params.clone(),
                },
                other => other.clone(),
            })
            .collect();

        // RESISTORS
        let mut count = 0;
        for order in &self.order {
            for &s in order {
                let slot = &self.slots[s];
                if let (true, Some(p)) = (slot.alive, slot.parent) {
                    elements.push(Element::Resistor {
                        name: format!("R{count}"),
                        a: self.slots[p].name.clone(),
                        b: slot.name.clone(),
                        ohms: slot.ohms,
                    });
                    count += 1;
                }
            }
        }
        let mut links: BTreeMap<(usize, usize), f64> = BTreeMap::new();
        for link in self.links.iter().flatten().filter(|l| l.alive) {
            let (a, b) = (self.slot_of[link.a], self.slot_of[link.b]);
            *links.entry((a.min(b), a.max(b))).or_insert(0.0) += link.conductance;
        }
        for ((a, b), g) in links {
            elements.push(Element::Resistor {
                name: format!("R{count}"),
                a: self.slots[a].name.clone(),
                b: self.slots[b].name.clone(),
                ohms: 1.0 / g,
            });
            count += 1;
        }

        // CAPACITORS
        let mut caps: BTreeMap<(usize, usize), f64> = BTreeMap::new();
        for (u, row) in graph.capacitance.iter().enumerate() {
            if u == GROUND || !graph.nodes[u].alive {
                continue;
            }
            for (&k, &c) in row {
                if k == GROUND {
                    *caps.entry((self.slot_of[u], NONE)).or_insert(0.0) += c;
                } else if u < k {
                    let (a, b) = (self.slot_of[u], self.slot_of[k]);
                    *caps.entry((a.min(b), a.max(b))).or_insert(0.0) += c;
                }
            }
        }
        for (k, ((a, b), c)) in caps.into_iter().enumerate() {
            let far = if b == NONE { "0".to_string() } else { self.slots[b].name.clone() };
            elements.push(Element::Capacitor { name: format!("C{k}"), a: self.slots[a].name.clone(), b: far, farads: c });
        }

        // TIES OF ABSORBED PORTS
        let mut ties = 0;
        for order in &self.order {
            for &s in order.iter().filter(|&&s| self.slots[s].alive) {
                let mut members = self.slots[s].members.clone();
                members.sort_by(|x, y| name_order(&graph.nodes[*x].name, &graph.nodes[*y].name));
                for n in members {
                    for port in &graph.nodes[n].ports {
                        if !port.eq_ignore_ascii_case(&self.slots[s].name) {
                            elements.push(Element::VSource {
                                name: format!("V{ties}"),
                                plus: port.clone(),
                                minus: self.slots[s].name.clone(),
                                volts: 0.0,
                            });
                            ties += 1;
                        }
                    }
                }
            }
        }

        Subckt { name: original.name.clone(), ports: original.ports.clone(), elements }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::rc::Roles;

    /// S, 1 ohm to A, and 1 ohm from A to each of the leaves L and B (2 fF)
    fn fork(leaf: f64) -> (Graph, Forest, usize) {
        let r = |name: &str, a: &str, b: &str| Element::Resistor { name: name.into(), a: a.into(), b: b.into(), ohms: 1.0 };
        let c = |name: &str, a: &str, farads: f64| Element::Capacitor { name: name.into(), a: a.into(), b: "0".into(), farads };
        let subckt = Subckt {
            name: "nokit_fork".into(),
            ports: vec!["S".into(), "A".into(), "L".into(), "B".into()],
            elements: vec![r("R1", "S", "A"), r("R2", "A", "L"), r("R3", "A", "B"), c("C1", "A", 0.1e-15), c("C2", "L", leaf), c("C3", "B", 2e-15)],
        };
        let roles = Roles { root: Some("S".into()), ..Roles::default() };
        let graph = Graph::build(&subckt, &roles, 0.0).unwrap();
        let forest = Forest::grow(&graph).unwrap();
        let net = graph.nodes[graph.at("S")].net;
        (graph, forest, net)
    }

    #[test]
    fn tree_key_takes_the_larger_of_parent_and_child() {
        // L into A books 1 ohm times the leaf on A; B then costs 1 ohm x 2 fF = 2 fs on top of its own 0
        for (leaf, key) in [(10e-15, 10e-15), (1e-15, 2e-15)] {
            let (graph, mut forest, net) = fork(leaf);
            let l = forest.slot_of[graph.at("L")];
            forest.short(&graph, net, l).unwrap();
            let a = forest.slot_of[graph.at("A")];
            assert!((forest.slots[a].error - leaf).abs() < 1e-9 * leaf);

            let b = forest.slot_of[graph.at("B")];
            let got = forest.tree_key(net, b, &forest.below(net), &forest.holds_driver(net));
            assert!((got - key).abs() < 1e-9 * key, "leaf {leaf:e}: key {got:e}, want {key:e}");
        }
    }
}
