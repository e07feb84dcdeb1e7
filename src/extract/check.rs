use crate::netlist::{Element, Netlist, Subckt};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};
use std::fmt::Write;

/// An extracted netlist of this many bytes or more is refused.
pub const MAX_BYTES: usize = 50_000;

/// Relative tolerance on total gate width against the kit.
pub const WIDTH_TOLERANCE: f64 = 1e-3;

pub fn check_size(bytes: usize) -> Result<()> {
    if bytes >= MAX_BYTES {
        bail!("extracted netlist is {bytes} bytes, the limit is below {MAX_BYTES}");
    }
    Ok(())
}

/// Puts the ports into the kit's order. Both lists must hold the same names.
pub fn order_ports(subckt: &mut Subckt, kit_ports: &[String]) -> Result<()> {
    let mut ordered = Vec::with_capacity(kit_ports.len());
    for port in kit_ports {
        let Some(found) = subckt.ports.iter().find(|p| p.eq_ignore_ascii_case(port)) else {
            bail!("subckt {} has no port {port}", subckt.name);
        };
        ordered.push(found.clone());
    }
    if let Some(extra) = subckt.ports.iter().find(|p| !kit_ports.iter().any(|k| k.eq_ignore_ascii_case(p))) {
        bail!("subckt {} has port {extra}, which the kit's cell lacks", subckt.name);
    }
    subckt.ports = ordered;
    Ok(())
}

/// Sorts capacitors by their nodes and numbers them afresh.
///
/// Magic lists coupling capacitors in a different order and with either node first on
/// every run. Each capacitor is turned so that its nodes are in name order, and the list
/// is sorted, so two extractions of one cell give the same file.
pub fn sort_capacitors(subckt: &mut Subckt) {
    let slots: Vec<usize> = (0..subckt.elements.len())
        .filter(|&i| matches!(subckt.elements[i], Element::Capacitor { .. }))
        .collect();
    let mut capacitors: Vec<Element> = slots.iter().map(|&i| subckt.elements[i].clone()).collect();
    for capacitor in &mut capacitors {
        if let Element::Capacitor { a, b, .. } = capacitor {
            if a.to_ascii_lowercase() > b.to_ascii_lowercase() {
                std::mem::swap(a, b);
            }
        }
    }
    let key = |e: &Element| match e {
        Element::Capacitor { a, b, farads, .. } => (a.to_ascii_lowercase(), b.to_ascii_lowercase(), *farads),
        _ => unreachable!(),
    };
    capacitors.sort_by(|x, y| {
        let (x, y) = (key(x), key(y));
        x.0.cmp(&y.0).then(x.1.cmp(&y.1)).then(x.2.total_cmp(&y.2))
    });
    for (number, (slot, mut capacitor)) in slots.into_iter().zip(capacitors).enumerate() {
        if let Element::Capacitor { name, .. } = &mut capacitor {
            *name = format!("C{number}");
        }
        subckt.elements[slot] = capacitor;
    }
}

/// The check of a written netlist: the cell is there, its ports are the kit's in the
/// kit's order, and its devices agree with the kit's.
pub fn check_extracted<'a>(kit_cell: &Subckt, extracted: &'a Netlist) -> Result<&'a Subckt> {
    let Some(subckt) = extracted.subckt(&kit_cell.name) else {
        bail!("no subckt {} in the extracted netlist", kit_cell.name);
    };
    for port in &kit_cell.ports {
        if !subckt.ports.iter().any(|p| p.eq_ignore_ascii_case(port)) {
            bail!("extracted {} has no port {port}", kit_cell.name);
        }
    }
    let same_order = subckt.ports.len() == kit_cell.ports.len()
        && subckt.ports.iter().zip(&kit_cell.ports).all(|(a, b)| a.eq_ignore_ascii_case(b));
    if !same_order {
        bail!(
            "extracted {} has ports {} where the kit has {}",
            kit_cell.name,
            subckt.ports.join(" "),
            kit_cell.ports.join(" ")
        );
    }
    compare_devices(kit_cell, subckt)?;
    Ok(subckt)
}

// NETS WITHOUT RESISTORS

/// Fails on a net without resistors unless it is the shared diffusion of a series stack.
///
/// Magic rightly keeps the diffusion between two devices in series as one node, since no
/// wire joins them. Such a net may hold only drain and source pins of at most two
/// devices. A gate or bulk pin, or a third device, means wire that was not extracted.
pub fn check_resistance(subckt: &Subckt) -> Result<()> {
    let mut nets = UnionFind::default();
    for element in &subckt.elements {
        if let Element::Resistor { a, b, .. } = element {
            nets.join(&a.to_ascii_lowercase(), &b.to_ascii_lowercase());
        }
    }
    let mut wired = HashSet::new();
    for element in &subckt.elements {
        if let Element::Resistor { a, .. } = element {
            wired.insert(nets.find(&a.to_ascii_lowercase()));
        }
    }

    // a net without resistors is a single node
    let mut bare: BTreeMap<String, Vec<(&str, &str)>> = BTreeMap::new();
    for element in &subckt.elements {
        let Element::Device { name, nodes, .. } = element else { continue };
        for (position, node) in nodes.iter().enumerate() {
            let node = node.to_ascii_lowercase();
            if wired.contains(&nets.find(&node)) {
                continue;
            }
            let pin = ["drain", "gate", "source", "bulk"].get(position).copied().unwrap_or("extra pin");
            bare.entry(node).or_default().push((name.as_str(), pin));
        }
    }

    let mut misses = Vec::new();
    for (node, pins) in &bare {
        let devices: BTreeSet<&str> = pins.iter().map(|(device, _)| *device).collect();
        let diffusion = pins.iter().all(|(_, pin)| matches!(*pin, "drain" | "source"));
        if !diffusion || devices.len() > 2 {
            let list: Vec<String> = pins.iter().map(|(device, pin)| format!("{device} {pin}")).collect();
            misses.push(format!("{node}: {}", list.join(", ")));
        }
    }
    if !misses.is_empty() {
        bail!("nets of {} without resistors:\n  {}", subckt.name, misses.join("\n  "));
    }
    Ok(())
}

// DEVICE COMPARISON

#[derive(Debug, Clone, Copy, Default, PartialEq)]
struct Fingers {
    count: f64,
    width: f64,
}

impl Fingers {
    fn agrees(&self, other: &Fingers) -> bool {
        let largest = self.width.abs().max(other.width.abs());
        self.count == other.count && (self.width - other.width).abs() <= WIDTH_TOLERANCE * largest
    }
}

impl std::fmt::Display for Fingers {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} fingers {:.4} um", self.count, self.width * 1e6)
    }
}

/// Per model on an inner gate net, sorted by model
type Signature = Vec<(String, Fingers)>;

struct GateGroups {
    ports: BTreeMap<(String, String), Fingers>, // (port, model) in lower case
    inner: Vec<Signature>,
}

/// Sum of ng times m over every device.
pub fn finger_count(subckt: &Subckt) -> Result<usize> {
    let groups = gate_groups(subckt)?;
    let total: f64 = groups.ports.values().map(|f| f.count).sum::<f64>()
        + groups.inner.iter().flatten().map(|(_, f)| f.count).sum::<f64>();
    Ok(total.round() as usize)
}

/// Compares devices as ng times m and total width for each model and gate net.
///
/// Gate nets that are ports match by name. Inner nets are named differently in the kit
/// and in Magic's output, so each inner net is reduced to its models, counts and widths,
/// and the two collections of these are matched without names.
pub fn compare_devices(kit: &Subckt, extracted: &Subckt) -> Result<()> {
    let kit_groups = gate_groups(kit).context("kit netlist")?;
    let extracted_groups = gate_groups(extracted).context("extracted netlist")?;
    let mut misses = Vec::new();

    // port gates
    let keys: std::collections::BTreeSet<_> = kit_groups.ports.keys().chain(extracted_groups.ports.keys()).collect();
    for key in keys {
        let kit_fingers = kit_groups.ports.get(key).copied().unwrap_or_default();
        let extracted_fingers = extracted_groups.ports.get(key).copied().unwrap_or_default();
        if !kit_fingers.agrees(&extracted_fingers) {
            misses.push(format!("{} gated by {}: kit {kit_fingers}, extracted {extracted_fingers}", key.1, key.0));
        }
    }

    // inner gates
    let mut unmatched: Vec<&Signature> = extracted_groups.inner.iter().collect();
    let mut kit_unmatched = Vec::new();
    for signature in &kit_groups.inner {
        match unmatched.iter().position(|other| signatures_agree(signature, other)) {
            Some(found) => {
                unmatched.remove(found);
            }
            None => kit_unmatched.push(signature),
        }
    }
    if !kit_unmatched.is_empty() || !unmatched.is_empty() {
        let mut line = String::from("inner gate nets differ; kit only:");
        for signature in &kit_unmatched {
            let _ = write!(line, " [{}]", describe(signature));
        }
        line.push_str("; extracted only:");
        for signature in &unmatched {
            let _ = write!(line, " [{}]", describe(signature));
        }
        misses.push(line);
    }

    if !misses.is_empty() {
        bail!("devices of {} differ from the kit:\n  {}", kit.name, misses.join("\n  "));
    }
    Ok(())
}

fn signatures_agree(a: &Signature, b: &Signature) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| x.0 == y.0 && x.1.agrees(&y.1))
}

fn describe(signature: &Signature) -> String {
    signature.iter().map(|(model, fingers)| format!("{model} {fingers}")).collect::<Vec<_>>().join(", ")
}

/// Groups devices by model and gate net. A net is a connected component of the resistor graph.
fn gate_groups(subckt: &Subckt) -> Result<GateGroups> {
    let mut nets = UnionFind::default();
    for element in &subckt.elements {
        if let Element::Resistor { a, b, .. } = element {
            nets.join(&a.to_ascii_lowercase(), &b.to_ascii_lowercase());
        }
    }

    let mut port_of_net: HashMap<usize, String> = HashMap::new();
    for port in &subckt.ports {
        let port = port.to_ascii_lowercase();
        let net = nets.find(&port);
        if let Some(other) = port_of_net.insert(net, port.clone()) {
            bail!("ports {other} and {port} of {} are one net", subckt.name);
        }
    }

    let mut ports = BTreeMap::new();
    let mut inner: BTreeMap<usize, BTreeMap<String, Fingers>> = BTreeMap::new();
    for element in &subckt.elements {
        let Element::Device { name, nodes, model, .. } = element else { continue };
        if nodes.len() < 2 {
            bail!("device {name} has no gate node");
        }
        let Some(width) = element.param("w") else {
            bail!("device {name} has no w");
        };
        let fingers = element.param("ng").unwrap_or(1.0);
        let multiplier = element.param("m").unwrap_or(1.0);
        let model = model.to_ascii_lowercase();
        let net = nets.find(&nodes[1].to_ascii_lowercase());
        let slot = match port_of_net.get(&net) {
            Some(port) => ports.entry((port.clone(), model)).or_default(),
            None => inner.entry(net).or_default().entry(model).or_default(),
        };
        slot.count += fingers * multiplier;
        slot.width += width * multiplier;
    }

    let mut inner: Vec<Signature> = inner.into_values().map(|models| models.into_iter().collect()).collect();
    inner.sort_by(|a, b| {
        let key = |s: &Signature| s.iter().map(|(m, f)| (m.clone(), f.count, f.width)).collect::<Vec<_>>();
        key(a).partial_cmp(&key(b)).unwrap_or(std::cmp::Ordering::Equal)
    });
    Ok(GateGroups { ports, inner })
}

#[derive(Default)]
struct UnionFind {
    index: HashMap<String, usize>,
    parent: Vec<usize>,
}

impl UnionFind {
    fn id(&mut self, node: &str) -> usize {
        if let Some(&id) = self.index.get(node) {
            return id;
        }
        let id = self.parent.len();
        self.parent.push(id);
        self.index.insert(node.to_string(), id);
        id
    }

    fn find(&mut self, node: &str) -> usize {
        let mut id = self.id(node);
        while self.parent[id] != id {
            self.parent[id] = self.parent[self.parent[id]];
            id = self.parent[id];
        }
        id
    }

    fn join(&mut self, a: &str, b: &str) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}
