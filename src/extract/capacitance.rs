//! Capacitance of the extracted netlist against a reference extraction without resistance.

use super::check::{check_size, sort_capacitors};
use super::ext::{self, parse_res_ext};
use super::magic::{run_magic, LOG_FAILURES};
use crate::kit::Kit;
use crate::netlist::{self, Element, Netlist, Subckt};
use crate::rc::graph::{least, name_order};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt::Write;
use std::path::Path;

pub use super::ext::base_name;

const SCRIPT: &str = include_str!("../../templates/magic/capacitance.tcl");

/// Folder of the reference session inside the run folder of the cell
pub const FOLDER: &str = "capacitance";

/// A net or pair may differ by this share of the larger value ...
pub const RELATIVE: f64 = 0.01;

/// ... or by no more than this, whichever is larger
pub const ABSOLUTE: f64 = 0.05e-15;

/// Magic's log line of the reference settings starts with this
pub const SETTINGS: &str = "ext2spice cthresh";

// REFERENCE SESSION

/// The reference netlist and the name of its substrate net
#[derive(Debug, Clone)]
pub struct Reference {
    pub subckt: Subckt,
    pub ground: String,
}

/// Runs Magic a second time in RUN_FOLDER/capacitance: `extract all` without resistance and
/// `ext2spice` with cthresh 0 and extresist off, on the tech that MAGICRC loads (the kit's, or the
/// scaled copy of a sensitivity run, so that both sessions share one rule set).
pub fn reference(magic: &Path, magicrc: &Path, kit: &Kit, cell: &str, run_folder: &Path) -> Result<Reference> {
    let folder = run_folder.join(FOLDER);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let gds = std::path::absolute(kit.gds())?;
    let script = SCRIPT.replace("@GDS@", &gds.display().to_string()).replace("@CELL@", cell);
    std::fs::write(folder.join("capacitance.tcl"), script)?;

    let magicrc = std::path::absolute(magicrc)?;
    let log_path = run_magic(magic, &magicrc, &folder, "capacitance.tcl", &format!("the reference of {cell}"))?;
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("reading {}", log_path.display()))?;
    check_reference_log(&log).with_context(|| format!("{cell}: Magic's log of the reference {}", log_path.display()))?;

    read_reference(&folder, cell)
}

/// The reference that a session left in FOLDER: CELL.spice and the substrate net of CELL.ext
pub fn read_reference(folder: &Path, cell: &str) -> Result<Reference> {
    let ext_path = folder.join(format!("{cell}.ext"));
    let ext_text = std::fs::read_to_string(&ext_path).with_context(|| format!("reading the reference {}", ext_path.display()))?;
    let ext = parse_ext(&ext_text, &ext_path.display().to_string())?;
    let spice_path = folder.join(format!("{cell}.spice"));
    let mut netlist = netlist::parse_file(&spice_path).with_context(|| format!("reading the reference of {cell}"))?;
    let Some(index) = netlist.subckts.iter().position(|s| s.name.eq_ignore_ascii_case(cell)) else {
        bail!("{}: no subckt {cell}", spice_path.display());
    };
    Ok(Reference { subckt: netlist.subckts.swap_remove(index), ground: ext.ground })
}

/// Checks the log of the reference session: no failure line, and exactly one line with
/// cthresh 0 and extresist off.
pub fn check_reference_log(text: &str) -> Result<()> {
    for (number, line) in text.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if LOG_FAILURES.iter().any(|failure| lower.contains(failure)) {
            bail!("line {} reports a failure: {}", number + 1, line.trim());
        }
    }
    let lines: Vec<(usize, &str)> =
        text.lines().enumerate().filter(|(_, line)| line.trim().starts_with(SETTINGS)).map(|(n, l)| (n + 1, l.trim())).collect();
    let [(number, line)] = lines[..] else {
        if lines.is_empty() {
            bail!("no line of the ext2spice settings (ext2spice cthresh ... extresist ...)");
        }
        bail!("{} lines of the ext2spice settings, from line {}", lines.len(), lines[0].0);
    };
    let words: Vec<&str> = line.split_whitespace().collect();
    let [_, "cthresh", threshold, "extresist", resistance] = words[..] else {
        bail!("line {number} of the ext2spice settings does not parse: {line}");
    };
    if threshold.parse::<f64>().ok() != Some(0.0) || resistance != "off" {
        bail!("line {number} gives ext2spice cthresh {threshold} and extresist {resistance}, where 0 and off are needed");
    }
    Ok(())
}

// MAGIC'S FILES

/// Substrate capacitance of every node and coupling of every pair in a .ext file, in farads.
/// Names are the nets' base names (without the trailing '#'), keyed in lower case.
#[derive(Debug, Clone, Default)]
pub struct Ext {
    pub ground: String,
    pub substrate: BTreeMap<String, (String, f64)>,
    pub couplings: BTreeMap<(String, String), f64>,
}

/// The .ext file by net, as the repair and the reference read it
pub fn parse_ext(text: &str, origin: &str) -> Result<Ext> {
    let file = ext::parse_ext(text, origin)?;
    let substrate_node = file.substrate.ok_or_else(|| anyhow!("{origin}: no substrate line"))?;
    let mut by_net = Ext { ground: base_name(&substrate_node), ..Ext::default() };
    for (node, farads) in file.nodes {
        if node != substrate_node {
            by_net.substrate.insert(base_name(&node).to_ascii_lowercase(), (base_name(&node), farads));
        }
    }
    for ((a, b), farads) in file.couplings {
        *by_net.couplings.entry(pair_key(&base_name(&a), &base_name(&b))).or_default() += farads;
    }
    Ok(by_net)
}

fn pair_key(a: &str, b: &str) -> (String, String) {
    let (a, b) = (a.to_ascii_lowercase(), b.to_ascii_lowercase());
    if a <= b {
        (a, b)
    } else {
        (b, a)
    }
}

/// A capacitance as Magic's ext2spice prints it: five decimals in fF (pF from 100 fF), and 0
/// below 1 aF
pub fn printed(farads: f64) -> Result<f64> {
    let magnitude = farads.abs();
    let unit = if magnitude < 1e-18 {
        return Ok(0.0);
    } else if magnitude < 0.9999e-13 {
        1e-15
    } else if magnitude < 1.0001e-10 {
        1e-12
    } else {
        bail!("capacitance {farads:e} F is beyond the range Magic prints in fF and pF");
    };
    Ok((farads / unit * 1e5).round() / 1e5 * unit)
}

// NETS

/// Nets of a subcircuit: the connected components of its resistors, each named by the base
/// name of its nodes
struct Nets {
    of_node: HashMap<String, String>, // lower-case node to lower-case net
    names: HashMap<String, String>,   // lower-case net to its spelling
    nodes: BTreeMap<String, Vec<String>>, // lower-case net to its node names
}

impl Nets {
    fn of(subckt: &Subckt) -> Result<Nets> {
        let mut union = Union::default();
        for port in &subckt.ports {
            union.id(port);
        }
        for element in &subckt.elements {
            match element {
                Element::Device { nodes, .. } => {
                    for node in nodes {
                        union.id(node);
                    }
                }
                Element::Resistor { a, b, .. } | Element::VSource { plus: a, minus: b, .. } => union.join(a, b),
                Element::Capacitor { a, b, .. } => {
                    union.id(a);
                    union.id(b);
                }
            }
        }
        let Union { spelled, mut parent, .. } = union;

        let mut bases: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
        for (number, name) in spelled.iter().enumerate() {
            bases.entry(Union::root(&mut parent, number)).or_default().insert(base_name(name));
        }
        let mut nets = Nets { of_node: HashMap::new(), names: HashMap::new(), nodes: BTreeMap::new() };
        let mut parts: HashMap<String, usize> = HashMap::new();
        for (number, name) in spelled.iter().enumerate() {
            let root = Union::root(&mut parent, number);
            if *parts.entry(base_name(name).to_ascii_lowercase()).or_insert(root) != root {
                bail!("nodes of net {} in {} are not all joined by resistors", base_name(name), subckt.name);
            }
            let set = &bases[&root];
            let lower: BTreeSet<String> = set.iter().map(|s| s.to_ascii_lowercase()).collect();
            if lower.len() > 1 {
                bail!("resistors of {} join nodes of the nets {}", subckt.name, set.iter().cloned().collect::<Vec<_>>().join(" and "));
            }
            let net = base_name(name);
            let key = net.to_ascii_lowercase();
            nets.of_node.insert(name.to_ascii_lowercase(), key.clone());
            nets.names.entry(key.clone()).or_insert(net);
            nets.nodes.entry(key).or_default().push(name.clone());
        }
        Ok(nets)
    }

    fn net(&self, node: &str) -> &str {
        &self.of_node[&node.to_ascii_lowercase()]
    }

    fn is_ground(&self, node: &str, ground: &str) -> bool {
        node == "0" || self.net(node) == ground
    }
}

#[derive(Default)]
struct Union {
    index: HashMap<String, usize>,
    spelled: Vec<String>,
    parent: Vec<usize>,
}

impl Union {
    fn id(&mut self, name: &str) -> usize {
        if let Some(&id) = self.index.get(&name.to_ascii_lowercase()) {
            return id;
        }
        let id = self.parent.len();
        self.parent.push(id);
        self.spelled.push(name.to_string());
        self.index.insert(name.to_ascii_lowercase(), id);
        id
    }

    fn root(parent: &mut [usize], mut node: usize) -> usize {
        while parent[node] != node {
            parent[node] = parent[parent[node]];
            node = parent[node];
        }
        node
    }

    fn join(&mut self, a: &str, b: &str) {
        let (a, b) = (self.id(a), self.id(b));
        let (a, b) = (Union::root(&mut self.parent, a), Union::root(&mut self.parent, b));
        self.parent[a.max(b)] = a.min(b);
    }
}

// COMPARISON

/// Grounded capacitance of every net and coupling of every pair, in farads, keyed in lower case
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Tally {
    pub grounded: BTreeMap<String, f64>,
    pub coupling: BTreeMap<(String, String), f64>,
    names: HashMap<String, String>,
}

/// Sums the capacitors of a subcircuit by net. A capacitor to node 0 or to the net named
/// `ground` is grounded, one of 0 F is left out.
pub fn tally(subckt: &Subckt, ground: &str) -> Result<Tally> {
    let nets = Nets::of(subckt)?;
    let ground = base_name(ground).to_ascii_lowercase();
    let mut tally = Tally { names: nets.names.clone(), ..Tally::default() };
    for element in &subckt.elements {
        let Element::Capacitor { name, a, b, farads } = element else { continue };
        if *farads == 0.0 {
            continue;
        }
        let (ground_a, ground_b) = (nets.is_ground(a, &ground), nets.is_ground(b, &ground));
        match (ground_a, ground_b) {
            (true, true) => bail!("capacitor {name} of {} has both ends on ground ({a}, {b})", subckt.name),
            (false, true) => *tally.grounded.entry(nets.net(a).to_string()).or_default() += farads,
            (true, false) => *tally.grounded.entry(nets.net(b).to_string()).or_default() += farads,
            (false, false) => {
                if nets.net(a) == nets.net(b) {
                    bail!("capacitor {name} of {} has both ends on net {} ({a}, {b})", subckt.name, nets.names[nets.net(a)]);
                }
                *tally.coupling.entry(pair_key(nets.net(a), nets.net(b))).or_default() += farads;
            }
        }
    }
    Ok(tally)
}

/// Totals of the written netlist and the reference, and their largest difference
#[derive(Debug, Clone, PartialEq)]
pub struct Totals {
    pub grounded: (f64, f64), // written, reference
    pub coupling: (f64, f64),
    pub nets: usize,
    pub pairs: usize,
    pub largest: Option<Difference>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub what: String,
    pub written: Option<f64>,
    pub reference: Option<f64>,
}

impl Difference {
    fn size(&self) -> f64 {
        (self.written.unwrap_or(0.0) - self.reference.unwrap_or(0.0)).abs()
    }

    fn beyond_bound(&self) -> bool {
        match (self.written, self.reference) {
            (Some(written), Some(reference)) => {
                let allowed = (RELATIVE * written.abs().max(reference.abs())).max(ABSOLUTE);
                self.size() > allowed
            }
            _ => true,
        }
    }
}

fn femto(value: Option<f64>) -> String {
    match value {
        Some(farads) => format!("{:.5} fF", farads * 1e15),
        None => "none".to_string(),
    }
}

impl std::fmt::Display for Difference {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{}: written {}, reference {}", self.what, femto(self.written), femto(self.reference))
    }
}

impl std::fmt::Display for Totals {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            f,
            "written {:.3} fF grounded and {:.3} fF coupling, reference {:.3} fF and {:.3} fF, {} nets and {} pairs, ",
            self.grounded.0 * 1e15,
            self.coupling.0 * 1e15,
            self.grounded.1 * 1e15,
            self.coupling.1 * 1e15,
            self.nets,
            self.pairs
        )?;
        match &self.largest {
            Some(difference) => write!(f, "largest difference {:.5} fF ({difference})", difference.size() * 1e15),
            None => write!(f, "no capacitance"),
        }
    }
}

/// Every net and pair of either tally, with the ones beyond the bound
pub fn compare(written: &Tally, reference: &Tally) -> (Totals, Vec<Difference>) {
    let name = |key: &str| written.names.get(key).or_else(|| reference.names.get(key)).cloned().unwrap_or_else(|| key.to_string());
    let mut differences = Vec::new();
    let nets: BTreeSet<&String> = written.grounded.keys().chain(reference.grounded.keys()).collect();
    for net in &nets {
        differences.push(Difference {
            what: format!("grounded of {}", name(net)),
            written: written.grounded.get(*net).copied(),
            reference: reference.grounded.get(*net).copied(),
        });
    }
    let pairs: BTreeSet<&(String, String)> = written.coupling.keys().chain(reference.coupling.keys()).collect();
    for pair in &pairs {
        differences.push(Difference {
            what: format!("coupling of {} and {}", name(&pair.0), name(&pair.1)),
            written: written.coupling.get(*pair).copied(),
            reference: reference.coupling.get(*pair).copied(),
        });
    }

    let largest = differences.iter().fold(None::<&Difference>, |best, next| match best {
        Some(best) if best.size() >= next.size() => Some(best),
        _ => Some(next),
    });
    let totals = Totals {
        grounded: (written.grounded.values().sum(), reference.grounded.values().sum()),
        coupling: (written.coupling.values().sum(), reference.coupling.values().sum()),
        nets: nets.len(),
        pairs: pairs.len(),
        largest: largest.cloned(),
    };
    let misses = differences.into_iter().filter(Difference::beyond_bound).collect();
    (totals, misses)
}

/// The check: grounded capacitance net by net and coupling pair by pair against the reference
pub fn check(written: &Subckt, reference: &Reference) -> Result<Totals> {
    let written_tally = tally(written, &reference.ground).context("written netlist")?;
    let reference_tally = tally(&reference.subckt, &reference.ground).context("reference netlist")?;
    let (totals, misses) = compare(&written_tally, &reference_tally);
    if !misses.is_empty() {
        let mut message = format!(
            "capacitance of {} differs from the reference without resistance in {} of {} nets and pairs (bound {} % or {:.2} fF, whichever is larger):",
            written.name,
            misses.len(),
            totals.nets + totals.pairs,
            RELATIVE * 100.0,
            ABSOLUTE * 1e15
        );
        for miss in &misses {
            let _ = write!(message, "\n  {miss}");
        }
        let _ = write!(message, "\n  totals: {totals}");
        bail!(message);
    }
    Ok(totals)
}

// REPAIR

/// The written netlist after its repair and check
#[derive(Debug, Clone)]
pub struct Repaired {
    pub netlist: Netlist,
    pub bytes: usize,
    pub repair: Repair,
    pub totals: Totals,
}

/// Runs the reference session, repairs the netlist written at PATH in place from the .ext and
/// .res.ext in FOLDER, and checks the file as rewritten against the reference.
pub fn repair_written(magic: &Path, magicrc: &Path, kit: &Kit, cell: &str, folder: &Path, path: &Path) -> Result<Repaired> {
    let reference = reference(magic, magicrc, kit, cell, folder)?;
    let mut netlist = netlist::parse_file(path)?;
    let Some(subckt) = netlist.subckts.iter_mut().find(|s| s.name.eq_ignore_ascii_case(cell)) else {
        bail!("{}: no subckt {cell}", path.display());
    };
    let repair = repair(subckt, folder, cell, &reference)?;
    sort_capacitors(subckt);
    let text = netlist::write_netlist(&netlist);
    check_size(text.len()).with_context(|| format!("{cell} after the capacitance repair"))?;
    std::fs::write(path, &text).with_context(|| format!("writing {}", path.display()))?;

    let netlist = netlist::parse_file(path)?;
    let Some(subckt) = netlist.subckt(cell) else {
        bail!("{}: no subckt {cell}", path.display());
    };
    let totals = check(subckt, &reference)?;
    Ok(Repaired { bytes: text.len(), repair, totals, netlist })
}

/// What the repair changed, and the comparison before it
#[derive(Debug, Clone, PartialEq)]
pub struct Repair {
    pub restored: f64,
    pub restored_nets: usize,
    pub pairs: usize,
    pub capacitors: usize,
    pub before: Totals,
}

impl std::fmt::Display for Repair {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            f,
            "{:.3} fF of substrate capacitance restored on {} nets, {} pairs written as {} coupling capacitors; before the repair: {}",
            self.restored * 1e15,
            self.restored_nets,
            self.pairs,
            self.capacitors,
            self.before
        )
    }
}

/// Repairs the capacitors of a netlist written with `extresist` from the .ext and .res.ext of
/// the same run in FOLDER, and compares the netlist as written with the reference first.
pub fn repair(subckt: &mut Subckt, folder: &Path, cell: &str, reference: &Reference) -> Result<Repair> {
    let read = |name: String| -> Result<(String, String)> {
        let path = folder.join(name);
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        Ok((text, path.display().to_string()))
    };
    let (ext_text, ext_origin) = read(format!("{cell}.ext"))?;
    let (res_text, res_origin) = read(format!("{cell}.res.ext"))?;
    let ext = parse_ext(&ext_text, &ext_origin)?;
    let shares = parse_res_ext(&res_text, &res_origin)?;
    if !ext.ground.eq_ignore_ascii_case(&reference.ground) {
        bail!("the substrate net is {} in {ext_origin} and {} in the reference", ext.ground, reference.ground);
    }
    let (before, _) = compare(&tally(subckt, &ext.ground)?, &tally(&reference.subckt, &reference.ground)?);
    let mut repair = repair_with(subckt, &ext, &shares).with_context(|| format!("{cell}: capacitance cannot be repaired from {ext_origin}"))?;
    repair.before = before;
    Ok(repair)
}

/// What Magic's printing can take from the value behind a written capacitor: below 1 aF for
/// one printed as 0, half the last of five decimals in fF for any other
fn print_loss(farads: f64) -> f64 {
    if farads == 0.0 {
        1e-18
    } else {
        0.5e-20 + 1e-6 * farads.abs()
    }
}

/// Relative rounding of the six digits that the .ext and .res.ext give
const FILE_DIGITS: f64 = 1e-5;

/// Rebuilds every capacitor of the subcircuit from the .ext and the node shares of the .res.ext.
///
/// The written capacitance must first be what extresist and ext2spice make of these files:
/// on every net the node shares, plus the substrate capacitance where the net keeps its own
/// node name, plus the couplings written between two such nets. Each net's substrate
/// capacitance is then written as one grounded capacitor, at the node of its own name where
/// ext2spice kept it there and otherwise at its driver-side node, the drain or source node of
/// the greatest transistor width (ties by name). Each coupling is written between the two nets
/// and spread along each of them over its nodes in proportion to their shares, so every
/// node keeps the capacitance that extresist gave it.
pub fn repair_with(subckt: &mut Subckt, ext: &Ext, shares: &BTreeMap<String, (String, f64)>) -> Result<Repair> {
    let nets = Nets::of(subckt)?;
    let ground = ext.ground.to_ascii_lowercase();
    let written = tally(subckt, &ground)?;

    // WRITTEN CAPACITANCE EXPLAINED
    let mut loss: BTreeMap<String, f64> = BTreeMap::new();
    let mut held: BTreeMap<String, f64> = BTreeMap::new();
    let mut pair_loss: BTreeMap<(String, String), f64> = BTreeMap::new();
    for element in &subckt.elements {
        let Element::Capacitor { a, b, farads, .. } = element else { continue };
        for node in [a, b] {
            if !nets.is_ground(node, &ground) {
                *loss.entry(nets.net(node).to_string()).or_default() += print_loss(*farads);
                *held.entry(nets.net(node).to_string()).or_default() += farads;
            }
        }
        if !nets.is_ground(a, &ground) && !nets.is_ground(b, &ground) {
            *pair_loss.entry(pair_key(nets.net(a), nets.net(b))).or_default() += print_loss(*farads);
        }
    }
    for (pair, farads) in &written.coupling {
        let expected = ext.couplings.get(pair).copied().unwrap_or(0.0);
        if (farads - expected).abs() > pair_loss[pair] + FILE_DIGITS * expected {
            bail!(
                "the written netlist couples {} and {} with {} where the .ext gives {}",
                nets.names[&pair.0],
                nets.names[&pair.1],
                femto(Some(*farads)),
                femto(Some(expected))
            );
        }
    }
    for (net, farads) in &held {
        let own_node = nets.nodes[net].iter().any(|node| node.eq_ignore_ascii_case(&nets.names[net]));
        let Some((_, substrate)) = ext.substrate.get(net) else {
            bail!("net {} of the written netlist is not in the .ext", nets.names[net]);
        };
        let share: f64 = nets.nodes[net].iter().filter_map(|node| shares.get(&node.to_ascii_lowercase())).map(|(_, c)| c).sum();
        let coupled: f64 = ext
            .couplings
            .iter()
            .filter(|(pair, _)| (pair.0 == *net || pair.1 == *net) && written.coupling.contains_key(*pair))
            .map(|(_, c)| c)
            .sum();
        let expected = share + coupled + if own_node { *substrate } else { 0.0 };
        if (farads - expected).abs() > loss[net] + FILE_DIGITS * (share.abs() + coupled + substrate) {
            bail!(
                "net {} holds {} in the written netlist where the .res.ext shares, the .ext couplings written as such{} give {}",
                nets.names[net],
                femto(Some(*farads)),
                if own_node { " and its substrate capacitance" } else { "" },
                femto(Some(expected))
            );
        }
    }

    // NODES OF EVERY NET
    let mut placed: BTreeMap<String, Vec<(String, f64)>> = BTreeMap::new(); // net to nodes and shares
    let mut couplings_of: BTreeMap<String, Vec<(String, f64)>> = BTreeMap::new(); // net to neighbours and values
    let mut grounded: BTreeMap<String, f64> = BTreeMap::new();
    for ((a, b), farads) in &ext.couplings {
        let farads = printed(*farads)?;
        if farads == 0.0 {
            continue;
        }
        for net in [a, b] {
            if net != &ground && !nets.nodes.contains_key(net) {
                bail!("net {net} of the .ext is not in the written netlist");
            }
        }
        match (a == &ground, b == &ground) {
            (true, true) => {}
            (false, true) => *grounded.entry(a.clone()).or_default() += farads,
            (true, false) => *grounded.entry(b.clone()).or_default() += farads,
            (false, false) => {
                couplings_of.entry(a.clone()).or_default().push((b.clone(), farads));
                couplings_of.entry(b.clone()).or_default().push((a.clone(), farads));
            }
        }
    }
    for net in couplings_of.keys() {
        let mut nodes: Vec<(String, f64)> = nets.nodes[net]
            .iter()
            .filter_map(|node| shares.get(&node.to_ascii_lowercase()).map(|(_, c)| (node.clone(), *c)))
            .filter(|(_, share)| *share > 0.0)
            .collect();
        if nodes.is_empty() {
            match &nets.nodes[net][..] {
                [only] => nodes.push((only.clone(), 1.0)),
                _ => bail!("net {} has couplings in the .ext but no node with a share in the .res.ext", nets.names[net]),
            }
        }
        nodes.sort_by(|x, y| name_order(&x.0, &y.0));
        nodes.dedup_by(|x, y| x.0.eq_ignore_ascii_case(&y.0));
        placed.insert(net.clone(), nodes);
    }

    // SPREAD ALONG EACH NET
    let mut pieces: HashMap<(String, String), Vec<(String, f64)>> = HashMap::new(); // (net, neighbour) to nodes of net
    for (net, neighbours) in &mut couplings_of {
        neighbours.sort_by(|x, y| x.0.cmp(&y.0));
        let nodes = &placed[net];
        let total: f64 = neighbours.iter().map(|(_, c)| c).sum();
        let weight: f64 = nodes.iter().map(|(_, s)| s).sum();
        let targets: Vec<f64> = nodes.iter().map(|(_, s)| total * s / weight).collect();
        let values: Vec<f64> = neighbours.iter().map(|(_, c)| *c).collect();
        for (row, column, farads) in transport(&values, &targets) {
            pieces.entry((net.clone(), neighbours[row].0.clone())).or_default().push((nodes[column].0.clone(), farads));
        }
    }

    // REBUILD
    let mut rebuilt = Vec::new();
    let mut restored = 0.0;
    let mut restored_nets = 0;
    for (net, (_, substrate)) in &ext.substrate {
        if *net == ground {
            continue;
        }
        let farads = printed(substrate + grounded.get(net).copied().unwrap_or(0.0))?;
        if farads == 0.0 {
            continue;
        }
        let Some(members) = nets.nodes.get(net) else {
            bail!("net {net} of the .ext is not in the written netlist");
        };
        let node = match members.iter().find(|node| node.eq_ignore_ascii_case(&nets.names[net])) {
            Some(own) => own.clone(),
            None => {
                restored += farads;
                restored_nets += 1;
                driver_node(subckt, members).with_context(|| format!("net {}", nets.names[net]))?
            }
        };
        rebuilt.push((node, ext.ground.clone(), farads));
    }
    let mut pairs = 0;
    let mut capacitors = 0;
    for ((a, b), farads) in &ext.couplings {
        if a == &ground || b == &ground || printed(*farads)? == 0.0 {
            continue;
        }
        let side_a = &pieces[&(a.clone(), b.clone())];
        let side_b = &pieces[&(b.clone(), a.clone())];
        let values_a: Vec<f64> = side_a.iter().map(|(_, c)| *c).collect();
        let values_b: Vec<f64> = side_b.iter().map(|(_, c)| *c).collect();
        for (row, column, farads) in transport(&values_a, &values_b) {
            rebuilt.push((side_a[row].0.clone(), side_b[column].0.clone(), farads));
            capacitors += 1;
        }
        pairs += 1;
    }

    subckt.elements.retain(|e| !matches!(e, Element::Capacitor { .. }));
    for (number, (a, b, farads)) in rebuilt.into_iter().enumerate() {
        subckt.elements.push(Element::Capacitor { name: format!("C{number}"), a, b, farads });
    }
    let empty = Totals { grounded: (0.0, 0.0), coupling: (0.0, 0.0), nets: 0, pairs: 0, largest: None };
    Ok(Repair { restored, restored_nets, pairs, capacitors, before: empty })
}

/// The drain or source node of the greatest total transistor width, ties by name
pub fn driver_node(subckt: &Subckt, members: &[String]) -> Result<String> {
    let mut widths: BTreeMap<String, (String, f64)> = BTreeMap::new();
    for element in &subckt.elements {
        let Element::Device { name, nodes, .. } = element else { continue };
        if nodes.len() < 3 {
            continue;
        }
        for pin in [&nodes[0], &nodes[2]] {
            if !members.iter().any(|m| m.eq_ignore_ascii_case(pin)) {
                continue;
            }
            let Some(width) = element.param("w") else {
                bail!("device {name} has no w");
            };
            widths.entry(pin.to_ascii_lowercase()).or_insert_with(|| (pin.clone(), 0.0)).1 += width;
        }
    }
    let candidates: Vec<&(String, f64)> = widths.values().collect();
    let keys: Vec<Vec<f64>> = candidates.iter().map(|(_, width)| vec![-width]).collect();
    let names: Vec<&str> = candidates.iter().map(|(name, _)| name.as_str()).collect();
    match least(&keys, &names) {
        Some(found) => Ok(candidates[found].0.clone()),
        None => bail!("no transistor drain or source on the net to restore its substrate capacitance at"),
    }
}

/// Splits every row over the columns in order (the north-west corner rule), so that each row
/// sums to its value exactly and each column to its value up to rounding. Rows and columns
/// must have the same total.
fn transport(rows: &[f64], columns: &[f64]) -> Vec<(usize, usize, f64)> {
    let total: f64 = rows.iter().sum();
    let crumb = total * 1e-12;
    let mut cells = Vec::new();
    let mut column = 0;
    let mut room = columns.first().copied().unwrap_or(0.0);
    for (row, &value) in rows.iter().enumerate() {
        let mut left = value;
        while left > crumb {
            let last = column + 1 >= columns.len();
            let take = if last || room >= left - crumb { left } else { room.max(0.0) };
            if take > 0.0 {
                cells.push((row, column, take));
            }
            left -= take;
            room -= take;
            if left > crumb || room <= crumb {
                if last {
                    break;
                }
                column += 1;
                room += columns[column];
            }
        }
    }
    cells
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn transport_keeps_rows_and_columns() {
        let rows = [3.0, 1.0, 2.0];
        let columns = [2.5, 2.5, 1.0];
        let cells = transport(&rows, &columns);
        for (row, value) in rows.iter().enumerate() {
            let sum: f64 = cells.iter().filter(|c| c.0 == row).map(|c| c.2).sum();
            assert!((sum - value).abs() < 1e-12, "row {row}: {sum}");
        }
        for (column, value) in columns.iter().enumerate() {
            let sum: f64 = cells.iter().filter(|c| c.1 == column).map(|c| c.2).sum();
            assert!((sum - value).abs() < 1e-12, "column {column}: {sum}");
        }
        assert_eq!(cells.len(), rows.len() + columns.len() - 1);
        assert_eq!(transport(&[4.0], &[4.0]), vec![(0, 0, 4.0)]);
    }

    #[test]
    fn base_names() {
        assert_eq!(base_name("a_324_432.t0"), "a_324_432");
        assert_eq!(base_name("a_324_432.n12"), "a_324_432");
        assert_eq!(base_name("a_324_432#"), "a_324_432");
        assert_eq!(base_name("VDD"), "VDD");
        assert_eq!(base_name("VDD.x1"), "VDD.x1");
        assert_eq!(base_name("Q.t"), "Q.t");
    }

    #[test]
    fn printed_as_magic_prints() {
        assert_eq!(printed(0.458422e-18).unwrap(), 0.0);
        assert!((printed(1.74487e-18).unwrap() - 0.00174e-15).abs() < 1e-30);
        assert!((printed(1521.73e-18).unwrap() - 1.52173e-15).abs() < 1e-28);
        assert!((printed(162.6e-15).unwrap() - 0.1626e-12).abs() < 1e-26);
        assert!(printed(1e-9).is_err());
    }
}
