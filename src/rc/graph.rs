use anyhow::{bail, Result};
use std::cmp::Ordering;
use std::collections::{BTreeMap, HashMap};

use super::Roles;
use crate::netlist::{Element, Subckt};

pub const GROUND: usize = 0;

/// Keys within this relative distance count as equal, so ties are settled by name
pub const TIE: f64 = 1e-12;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Class {
    Ground,
    Port,
    Terminal,
    Inner,
}

#[derive(Debug, Clone)]
pub struct Node {
    pub name: String,
    pub class: Class,
    pub alive: bool,
    pub names: Vec<String>, // every input name tied to this node, its own first
    pub ports: Vec<String>, // subckt ports among them, in port order
    pub drive_width: f64,   // MOS drain and source width, metres
    pub net: usize,
}

#[derive(Debug, Clone)]
pub struct Net {
    pub name: String,
    pub nodes: Vec<usize>,
    pub root: usize,
    pub drivers: Vec<usize>, // nodes that can drive the net, the root first
}

#[derive(Debug, Clone)]
pub struct Graph {
    pub subckt: String,
    pub nodes: Vec<Node>,
    pub index: HashMap<String, usize>, // lower-case name, aliases included
    pub conductance: Vec<BTreeMap<usize, f64>>,
    pub capacitance: Vec<BTreeMap<usize, f64>>,
    pub load: Vec<f64>, // port load, delay only
    pub nets: Vec<Net>,
    pub notes: Vec<String>,
}

/// Name order for ties: case-blind first, then exact
pub fn name_order(a: &str, b: &str) -> Ordering {
    a.to_ascii_lowercase().cmp(&b.to_ascii_lowercase()).then_with(|| a.cmp(b))
}

/// Index of the least entry: each key in turn keeps the entries within TIE of its least
/// value, and the name settles what is left.
pub fn least(keys: &[Vec<f64>], names: &[&str]) -> Option<usize> {
    let mut pool: Vec<usize> = (0..keys.len()).collect();
    let width = keys.first()?.len();
    for column in 0..width {
        let value = |i: usize| keys[i][column];
        let low = pool.iter().map(|&i| value(i)).fold(f64::INFINITY, f64::min);
        pool.retain(|&i| value(i) <= low + TIE * low.abs());
    }
    pool.into_iter().min_by(|&a, &b| name_order(names[a], names[b]))
}

fn is_mos(model: &str) -> bool {
    model.eq_ignore_ascii_case("sg13_lv_nmos") || model.eq_ignore_ascii_case("sg13_lv_pmos")
}

fn parameter(params: &[(String, f64)], key: &str) -> Option<f64> {
    params.iter().find(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| *v)
}

struct Union {
    parent: Vec<usize>,
}

impl Union {
    fn new(size: usize) -> Union {
        Union { parent: (0..size).collect() }
    }

    fn find(&mut self, mut x: usize) -> usize {
        while self.parent[x] != x {
            self.parent[x] = self.parent[self.parent[x]];
            x = self.parent[x];
        }
        x
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

impl Graph {
    pub fn build(subckt: &Subckt, roles: &Roles, port_load: f64) -> Result<Graph> {
        // NAMES IN ORDER OF FIRST USE
        let mut spelled: Vec<String> = Vec::new();
        let mut first: HashMap<String, usize> = HashMap::new();
        let mut touch = |name: &str, spelled: &mut Vec<String>| -> usize {
            let key = name.to_ascii_lowercase();
            *first.entry(key).or_insert_with(|| {
                spelled.push(name.to_string());
                spelled.len() - 1
            })
        };
        touch("0", &mut spelled);
        for port in &subckt.ports {
            touch(port, &mut spelled);
        }
        let mut on_device = Vec::new();
        for element in &subckt.elements {
            match element {
                Element::Device { nodes, .. } => {
                    for node in nodes {
                        on_device.push(touch(node, &mut spelled));
                    }
                }
                Element::Resistor { a, b, .. } | Element::Capacitor { a, b, .. } => {
                    touch(a, &mut spelled);
                    touch(b, &mut spelled);
                }
                Element::VSource { plus, minus, .. } => {
                    touch(plus, &mut spelled);
                    touch(minus, &mut spelled);
                }
            }
        }
        let name_index = |name: &str| first[&name.to_ascii_lowercase()];

        // TIES: 0 V SOURCES AND 0 OHM RESISTORS
        let mut notes = Vec::new();
        let mut ties = Union::new(spelled.len());
        for element in &subckt.elements {
            let (name, a, b) = match element {
                Element::VSource { name, plus, minus, volts } => {
                    if *volts != 0.0 {
                        bail!("{name}: a source of {volts} V inside {} is not an RC element", subckt.name);
                    }
                    (name, plus, minus)
                }
                Element::Resistor { name, a, b, ohms } if *ohms == 0.0 => {
                    notes.push(format!("{name} is 0 ohm and joins {a} and {b}"));
                    (name, a, b)
                }
                Element::Resistor { name, ohms, .. } if !(ohms.is_finite() && *ohms > 0.0) => {
                    bail!("{name} has a resistance of {ohms} ohm");
                }
                Element::Capacitor { name, farads, .. } if !farads.is_finite() => {
                    bail!("{name} has a capacitance of {farads} F");
                }
                _ => continue,
            };
            let (ia, ib) = (name_index(a), name_index(b));
            let (ga, gb) = (ties.find(ia), ties.find(ib));
            if (ga == GROUND || gb == GROUND) && ga != gb {
                bail!("{name} ties {a} and {b}, one of them ground");
            }
            ties.join(ia, ib);
        }

        // ONE NODE A TIE GROUP
        let is_port: Vec<Option<usize>> = {
            let mut v = vec![None; spelled.len()];
            for (k, port) in subckt.ports.iter().enumerate() {
                let i = name_index(port);
                if v[i].is_none() {
                    v[i] = Some(k);
                }
            }
            v
        };
        let mut group_node: HashMap<usize, usize> = HashMap::new();
        let mut node_of_name = vec![0usize; spelled.len()];
        let mut nodes: Vec<Node> = Vec::new();
        for i in 0..spelled.len() {
            let group = ties.find(i);
            let next = nodes.len();
            let node = *group_node.entry(group).or_insert(next);
            if node == nodes.len() {
                nodes.push(Node {
                    name: spelled[i].clone(),
                    class: if i == GROUND { Class::Ground } else { Class::Inner },
                    alive: true,
                    names: Vec::new(),
                    ports: Vec::new(),
                    drive_width: 0.0,
                    net: usize::MAX,
                });
            }
            nodes[node].names.push(spelled[i].clone());
            node_of_name[i] = node;
        }
        for (k, port) in subckt.ports.iter().enumerate() {
            let i = name_index(port);
            if is_port[i] != Some(k) {
                continue;
            }
            let node = &mut nodes[node_of_name[i]];
            if node.ports.is_empty() {
                node.name = spelled[i].clone();
            }
            node.ports.push(spelled[i].clone());
            node.class = Class::Port;
        }
        for i in on_device {
            let node = &mut nodes[node_of_name[i]];
            if node.class == Class::Inner {
                node.class = Class::Terminal;
            }
        }
        for node in &mut nodes {
            let own = node.name.clone();
            node.names.retain(|n| *n != own);
            node.names.insert(0, own);
        }
        let index: HashMap<String, usize> =
            first.iter().map(|(key, &i)| (key.clone(), node_of_name[i])).collect();
        let at = |name: &str| index[&name.to_ascii_lowercase()];

        // DRIVE WIDTH
        for element in &subckt.elements {
            if let Element::Device { name, nodes: pins, model, params } = element {
                if is_mos(model) && pins.len() == 4 {
                    let Some(width) = parameter(params, "w") else {
                        bail!("{name} ({model}) has no w");
                    };
                    nodes[at(&pins[0])].drive_width += width;
                    nodes[at(&pins[2])].drive_width += width;
                }
            }
        }

        let count = nodes.len();
        let mut graph = Graph {
            subckt: subckt.name.clone(),
            nodes,
            index,
            conductance: vec![BTreeMap::new(); count],
            capacitance: vec![BTreeMap::new(); count],
            load: vec![0.0; count],
            nets: Vec::new(),
            notes,
        };

        // RESISTORS
        for element in &subckt.elements {
            if let Element::Resistor { name, a, b, ohms } = element {
                if *ohms == 0.0 {
                    continue;
                }
                let (ia, ib) = (graph.at(a), graph.at(b));
                if ia == GROUND || ib == GROUND {
                    bail!("{name} runs to ground; a net must not hold a resistor to node 0");
                }
                if ia == ib {
                    graph.notes.push(format!("{name} has both ends on {} and is dropped", graph.nodes[ia].name));
                    continue;
                }
                graph.add_conductance(ia, ib, 1.0 / ohms);
            }
        }

        // NETS
        let mut joined = Union::new(count);
        for a in 0..count {
            for &b in graph.conductance[a].keys() {
                joined.join(a, b);
            }
        }
        let mut net_of_group: HashMap<usize, usize> = HashMap::new();
        for node in 1..count {
            let group = joined.find(node);
            let next = graph.nets.len();
            let net = *net_of_group.entry(group).or_insert(next);
            if net == graph.nets.len() {
                graph.nets.push(Net { name: String::new(), nodes: Vec::new(), root: node, drivers: Vec::new() });
            }
            graph.nets[net].nodes.push(node);
            graph.nodes[node].net = net;
        }

        // CAPACITORS
        for element in &subckt.elements {
            if let Element::Capacitor { name, a, b, farads } = element {
                let (ia, ib) = (graph.at(a), graph.at(b));
                if ia == ib {
                    graph.notes.push(format!("{name} has both ends on {} and is dropped", graph.nodes[ia].name));
                } else if ia != GROUND && ib != GROUND && graph.nodes[ia].net == graph.nodes[ib].net {
                    graph.notes.push(format!("{name} has both ends in one net ({a}, {b}) and is dropped"));
                } else {
                    graph.add_capacitance(ia, ib, *farads);
                }
            }
        }

        graph.assign_roles(subckt, roles, port_load)?;
        Ok(graph)
    }

    fn assign_roles(&mut self, subckt: &Subckt, roles: &Roles, port_load: f64) -> Result<()> {
        let port_node = |graph: &Graph, name: &str| -> Result<usize> {
            let node = graph.index.get(&name.to_ascii_lowercase()).copied();
            match node {
                Some(node) if graph.nodes[node].ports.iter().any(|p| p.eq_ignore_ascii_case(name)) => Ok(node),
                _ => bail!("pin {name} is not a port of {}", subckt.name),
            }
        };
        let mut rooted: Vec<usize> = Vec::new();
        for name in roles.inputs.iter().chain(&roles.supplies) {
            rooted.push(port_node(self, name)?);
        }
        for name in &roles.outputs {
            let node = port_node(self, name)?;
            self.load[node] += port_load;
        }
        let forced = match &roles.root {
            Some(name) => match self.index.get(&name.to_ascii_lowercase()) {
                Some(&node) if node != GROUND => Some(node),
                _ => bail!("root {name} is not a node of {}", subckt.name),
            },
            None => None,
        };

        for net in 0..self.nets.len() {
            let members = self.nets[net].nodes.clone();
            let (root, mut drivers) = if members.len() == 1 {
                (members[0], Vec::new())
            } else if let Some(node) = forced.filter(|&n| self.nodes[n].net == net) {
                (node, Vec::new())
            } else if let Some(&node) = rooted.iter().find(|&&n| self.nodes[n].net == net) {
                (node, Vec::new())
            } else {
                // every drain and source terminal can drive the net; the widest roots it
                let drivers: Vec<usize> = members.iter().copied().filter(|&n| self.nodes[n].drive_width > 0.0).collect();
                let keys: Vec<Vec<f64>> = drivers.iter().map(|&n| vec![-self.nodes[n].drive_width]).collect();
                let names: Vec<&str> = drivers.iter().map(|&n| self.nodes[n].name.as_str()).collect();
                match least(&keys, &names) {
                    Some(k) => (drivers[k], drivers),
                    None => bail!(
                        "net of {} has no root: no input or supply port and no transistor drain or source (give --root)",
                        self.nodes[members[0]].name
                    ),
                }
            };
            drivers.retain(|&n| n != root);
            drivers.sort_by(|&a, &b| name_order(&self.nodes[a].name, &self.nodes[b].name));
            drivers.insert(0, root);
            self.nets[net].root = root;
            self.nets[net].drivers = drivers;
            let port = members.iter().find_map(|&n| self.nodes[n].ports.first().cloned());
            self.nets[net].name = port.unwrap_or_else(|| {
                let name = &self.nodes[root].name;
                name.split('.').next().unwrap_or(name).to_string()
            });
        }
        Ok(())
    }

    pub fn at(&self, name: &str) -> usize {
        self.index[&name.to_ascii_lowercase()]
    }

    pub fn add_conductance(&mut self, a: usize, b: usize, g: f64) {
        *self.conductance[a].entry(b).or_insert(0.0) += g;
        *self.conductance[b].entry(a).or_insert(0.0) += g;
    }

    pub fn add_capacitance(&mut self, a: usize, b: usize, c: f64) {
        *self.capacitance[a].entry(b).or_insert(0.0) += c;
        *self.capacitance[b].entry(a).or_insert(0.0) += c;
    }

    pub fn is_root(&self, node: usize) -> bool {
        let net = self.nodes[node].net;
        net != usize::MAX && self.nets[net].root == node
    }

    /// All capacitance at a node, whatever the far end
    pub fn node_capacitance(&self, node: usize) -> f64 {
        self.capacitance[node].values().sum()
    }

    pub fn alive_in(&self, net: usize) -> Vec<usize> {
        self.nets[net].nodes.iter().copied().filter(|&n| self.nodes[n].alive).collect()
    }

    /// Nodes, resistors and links (resistors a spanning forest would leave out)
    pub fn counts(&self) -> (usize, usize, usize) {
        let nodes = self.nodes.iter().skip(1).filter(|n| n.alive).count();
        let resistors = self.conductance.iter().map(|m| m.len()).sum::<usize>() / 2;
        (nodes, resistors, resistors + self.nets.len() - nodes)
    }

    /// Nodes and resistors of one net
    pub fn net_counts(&self, net: usize) -> (usize, usize) {
        let alive = self.alive_in(net);
        let resistors = alive.iter().map(|&n| self.conductance[n].len()).sum::<usize>() / 2;
        (alive.len(), resistors)
    }

    pub fn total_capacitance(&self) -> f64 {
        let mut total = 0.0;
        for (a, caps) in self.capacitance.iter().enumerate() {
            for (&b, &c) in caps {
                if a < b {
                    total += c;
                }
            }
        }
        total
    }

    /// Capacitance of each net to ground and to each other net, keyed (net, far net);
    /// ground is usize::MAX
    pub fn net_capacitance(&self) -> BTreeMap<(usize, usize), f64> {
        let mut map = BTreeMap::new();
        for (a, caps) in self.capacitance.iter().enumerate() {
            if a == GROUND || !self.nodes[a].alive {
                continue;
            }
            for (&b, &c) in caps {
                *map.entry((self.nodes[a].net, self.nodes[b].net)).or_insert(0.0) += c;
            }
        }
        map
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn resistor(name: &str, a: &str, b: &str, ohms: f64) -> Element {
        Element::Resistor { name: name.into(), a: a.into(), b: b.into(), ohms }
    }

    fn capacitor(name: &str, a: &str, b: &str, farads: f64) -> Element {
        Element::Capacitor { name: name.into(), a: a.into(), b: b.into(), farads }
    }

    fn mos(name: &str, d: &str, g: &str, s: &str, b: &str, w: f64) -> Element {
        Element::Device {
            name: name.into(),
            nodes: vec![d.into(), g.into(), s.into(), b.into()],
            model: "sg13_lv_nmos".into(),
            params: vec![("w".into(), w), ("l".into(), 0.13e-6)],
        }
    }

    #[test]
    fn classes_nets_and_drivers() {
        let subckt = Subckt {
            name: "nokit_inv".into(),
            ports: vec!["A".into(), "Y".into(), "VSS".into()],
            elements: vec![
                mos("X0", "Y.t0", "A.t0", "VSS", "VSS", 0.74e-6),
                mos("X1", "Y.t1", "A.t0", "VSS", "VSS", 0.42e-6),
                resistor("R0", "A", "A.t0", 10.0),
                resistor("R1", "Y.t0", "Y.n0", 5.0),
                resistor("R2", "Y.n0", "Y.t1", 5.0),
                resistor("R3", "Y.n0", "Y", 1.0),
                capacitor("C0", "Y.n0", "0", 1e-15),
                capacitor("C1", "Y.n0", "Y", 1e-16),
                capacitor("C2", "A.t0", "Y.t0", 2e-16),
            ],
        };
        let roles = Roles { inputs: vec!["A".into()], ..Roles::default() };
        let graph = Graph::build(&subckt, &roles, 0.0).unwrap();
        let node = |n: &str| graph.index[&n.to_ascii_lowercase()];
        assert_eq!(graph.nodes[node("Y.n0")].class, Class::Inner);
        assert_eq!(graph.nodes[node("Y.t1")].class, Class::Terminal);
        assert_eq!(graph.nodes[node("A")].class, Class::Port);
        assert_eq!(graph.nets.len(), 3);
        let y = graph.nodes[node("Y")].net;
        assert_eq!(graph.nets[y].root, node("Y.t0"));
        assert_eq!(graph.nets[y].drivers, [node("Y.t0"), node("Y.t1")]);
        let a = graph.nodes[node("A")].net;
        assert_eq!(graph.nets[a].drivers, [node("A")]);
        assert_eq!(graph.nets[graph.nodes[node("A")].net].root, node("A"));
        assert_eq!(graph.counts(), (7, 4, 0));
        assert!(graph.notes.iter().any(|n| n.contains("C1")));
        assert!((graph.total_capacitance() - 1.2e-15).abs() < 1e-27);
    }

    #[test]
    fn driver_ties_go_by_name_in_both_orders() {
        for (first, second) in [("N.t0", "N.t1"), ("N.t1", "N.t0")] {
            let subckt = Subckt {
                name: "nokit_tie".into(),
                ports: vec!["VSS".into()],
                elements: vec![
                    mos("X0", first, "VSS", "VSS", "VSS", 0.5e-6),
                    mos("X1", second, "VSS", "VSS", "VSS", 0.5e-6),
                    resistor("R0", "N.t0", "N.t1", 3.0),
                ],
            };
            let graph = Graph::build(&subckt, &Roles::default(), 0.0).unwrap();
            let net = graph.nodes[graph.index["n.t0"]].net;
            assert_eq!(graph.nodes[graph.nets[net].root].name, "N.t0");
        }
    }

    #[test]
    fn widest_driver_wins_in_both_orders() {
        for (wide, narrow) in [("N.t0", "N.t1"), ("N.t1", "N.t0")] {
            let subckt = Subckt {
                name: "nokit_width".into(),
                ports: vec!["VSS".into()],
                elements: vec![
                    mos("X0", wide, "VSS", "VSS", "VSS", 0.5e-6 + 1e-9),
                    mos("X1", narrow, "VSS", "VSS", "VSS", 0.5e-6),
                    resistor("R0", "N.t0", "N.t1", 3.0),
                ],
            };
            let graph = Graph::build(&subckt, &Roles::default(), 0.0).unwrap();
            let net = graph.nodes[graph.index["n.t0"]].net;
            assert_eq!(graph.nodes[graph.nets[net].root].name, wide);
        }
    }

    #[test]
    fn ties_merge_names() {
        let subckt = Subckt {
            name: "nokit_tie".into(),
            ports: vec!["S".into(), "A".into(), "B".into()],
            elements: vec![
                resistor("R0", "S", "A", 1.0),
                Element::VSource { name: "V0".into(), plus: "B".into(), minus: "A".into(), volts: 0.0 },
                capacitor("C0", "B", "0", 1e-15),
            ],
        };
        let roles = Roles { root: Some("S".into()), ..Roles::default() };
        let graph = Graph::build(&subckt, &roles, 0.0).unwrap();
        assert_eq!(graph.index["a"], graph.index["b"]);
        let node = &graph.nodes[graph.index["b"]];
        assert_eq!(node.ports, vec!["A".to_string(), "B".to_string()]);
        assert_eq!(node.name, "A");
        assert_eq!(graph.counts(), (2, 1, 0));
    }

    #[test]
    fn bad_inputs_fail() {
        let base = |elements: Vec<Element>| Subckt { name: "nokit_bad".into(), ports: vec!["S".into()], elements };
        let bare = Roles { root: Some("S".into()), ..Roles::default() };
        let negative = base(vec![resistor("R0", "S", "n1", -1.0)]);
        assert!(Graph::build(&negative, &bare, 0.0).unwrap_err().to_string().contains("R0"));
        let source = base(vec![
            resistor("R0", "S", "n1", 1.0),
            Element::VSource { name: "V1".into(), plus: "S".into(), minus: "n1".into(), volts: 1.2 },
        ]);
        assert!(Graph::build(&source, &bare, 0.0).is_err());
        let to_ground = base(vec![resistor("R0", "S", "0", 1.0)]);
        assert!(Graph::build(&to_ground, &bare, 0.0).is_err());
        let rootless = base(vec![resistor("R0", "S", "n1", 1.0)]);
        let err = Graph::build(&rootless, &Roles::default(), 0.0).unwrap_err().to_string();
        assert!(err.contains("no root"), "{err}");
        let wrong_root = Roles { root: Some("nowhere".into()), ..Roles::default() };
        let err = Graph::build(&rootless, &wrong_root, 0.0).unwrap_err().to_string();
        assert!(err.contains("root nowhere is not a node"), "{err}");
        let wrong_pin = Roles { outputs: vec!["Q".into()], root: Some("S".into()), ..Roles::default() };
        assert!(Graph::build(&rootless, &wrong_pin, 0.0).unwrap_err().to_string().contains("pin Q"));
    }

    #[test]
    fn least_breaks_ties_by_name() {
        let keys = vec![vec![1.0, 2.0], vec![1.0 + 1e-15, 2.0], vec![1.0, 1.0]];
        assert_eq!(least(&keys, &["a", "b", "c"]), Some(2));
        let keys = vec![vec![1.0], vec![1.0 + 1e-15]];
        assert_eq!(least(&keys, &["b", "a"]), Some(1));
        assert_eq!(least(&keys, &["a", "b"]), Some(0));
        let keys = vec![vec![1.0], vec![1.0 + 1e-9]];
        assert_eq!(least(&keys, &["b", "a"]), Some(0));
        assert_eq!(least(&[], &[]), None);
    }
}
