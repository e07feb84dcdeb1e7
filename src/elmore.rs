//! Elmore delay of one RC net by the tree formula, the path sum and the first moment, with an ngspice playback.

use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeSet, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::config::Method;
use crate::measure::{crossing, Edge};
use crate::netlist::{format_value, parse_file, Element, Subckt};
use crate::quantity::{quantity, Unit};
use crate::rc::graph::{least, name_order, TIE};
use crate::rc::{elmore, ElmoreRow};
use crate::spice::{Bench, Engine, EngineConfig, MeasureError, Outcome, Point, Waves};

pub const TREE_AGREEMENT: f64 = 1e-12; // tree formula against path sum, relative
pub const MOMENT_AGREEMENT: f64 = 1e-9; // first moment against tree formula, relative

/// Stop time of the playback in largest first moments, before the ramp is added
pub const STOP_MOMENTS: f64 = 10.0;

/// Print steps over the whole playback
pub const STEPS: f64 = 10_000.0;

#[derive(Debug, Clone, clap::Args)]
pub struct ElmoreArgs {
    /// net file (one subcircuit of R and C), or a cell netlist with --net
    #[arg(value_name = "NET")]
    pub input: PathBuf,
    /// source node of the net
    #[arg(long)]
    pub root: String,
    /// driver resistance r_d in ohms, for example 100 or 1k
    #[arg(long, allow_negative_numbers = true)]
    pub rd: String,
    /// take only the net of this node from a cell netlist
    #[arg(long = "net", value_name = "NAME")]
    pub net: Option<String>,
    /// drive the net through r_d in ngspice and compare
    #[arg(long)]
    pub spice: bool,
    /// 10-90 % time of a ramp in place of the step, for example 10ps
    #[arg(long, requires = "spice")]
    pub slew: Option<String>,
}

// NAMES AND NETS

/// Node names of a subcircuit joined by resistors and 0 V sources. Ground is never joined.
struct Joined {
    spelled: Vec<String>,
    index: HashMap<String, usize>,
    parent: Vec<usize>,
}

impl Joined {
    fn new(subckt: &Subckt) -> Joined {
        let mut joined = Joined { spelled: Vec::new(), index: HashMap::new(), parent: Vec::new() };
        for port in &subckt.ports {
            joined.add(port);
        }
        for element in &subckt.elements {
            match element {
                Element::Device { nodes, .. } => {
                    for node in nodes {
                        joined.add(node);
                    }
                }
                Element::Resistor { a, b, .. } | Element::Capacitor { a, b, .. } | Element::VSource { plus: a, minus: b, .. } => {
                    joined.add(a);
                    joined.add(b);
                }
            }
        }
        for element in &subckt.elements {
            if let Element::Resistor { a, b, .. } | Element::VSource { plus: a, minus: b, .. } = element {
                if !is_ground(a) && !is_ground(b) {
                    joined.join(a, b);
                }
            }
        }
        joined
    }

    fn add(&mut self, name: &str) {
        let key = name.to_ascii_lowercase();
        if !self.index.contains_key(&key) {
            self.index.insert(key, self.spelled.len());
            self.parent.push(self.spelled.len());
            self.spelled.push(name.to_string());
        }
    }

    fn find(&mut self, name: &str) -> Option<usize> {
        let mut x = *self.index.get(&name.to_ascii_lowercase())?;
        while self.parent[x] != x {
            self.parent[x] = self.parent[self.parent[x]];
            x = self.parent[x];
        }
        Some(x)
    }

    fn join(&mut self, a: &str, b: &str) {
        if let (Some(a), Some(b)) = (self.find(a), self.find(b)) {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

fn is_ground(name: &str) -> bool {
    name == "0"
}

fn same(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

/// The net of node `name` in a cell netlist as a net file of its own. Its ports are the root,
/// then every port and device terminal of the net in name order. A capacitor to any node
/// outside the net goes to ground, and devices are left out.
pub fn net_of(cell: &Subckt, name: &str, root: &str) -> Result<Subckt> {
    let mut joined = Joined::new(cell);
    let Some(group) = joined.find(name).filter(|_| !is_ground(name)) else {
        bail!("node {name} is not in {}", cell.name);
    };
    let mut inside = |node: &str| !is_ground(node) && joined.find(node) == Some(group);
    if !inside(root) {
        bail!("root {root} is not a node of net {name} in {}", cell.name);
    }

    let mut touched: Vec<&str> = cell.ports.iter().map(String::as_str).collect();
    let mut elements = Vec::new();
    for element in &cell.elements {
        match element {
            Element::Device { nodes, .. } => touched.extend(nodes.iter().map(String::as_str)),
            Element::Resistor { a, .. } | Element::VSource { plus: a, .. } if inside(a) => elements.push(element.clone()),
            Element::Capacitor { name: label, a, b, farads } if inside(a) || inside(b) => {
                let (a, b) = (a.clone(), b.clone());
                let (a, b) = match (inside(&a), inside(&b)) {
                    (true, false) => (a, "0".to_string()),
                    (false, true) => (b, "0".to_string()),
                    _ => (a, b),
                };
                elements.push(Element::Capacitor { name: label.clone(), a, b, farads: *farads });
            }
            _ => {}
        }
    }

    let mut sinks: Vec<String> = Vec::new();
    let mut seen: BTreeSet<String> = BTreeSet::from([root.to_ascii_lowercase()]);
    for node in touched {
        if inside(node) && seen.insert(node.to_ascii_lowercase()) {
            sinks.push(node.to_string());
        }
    }
    sinks.sort_by(|a, b| name_order(a, b));
    let root = joined.spelled[joined.index[&root.to_ascii_lowercase()]].clone();
    let mut ports = vec![root];
    ports.extend(sinks);
    Ok(Subckt { name: format!("{}_{}", cell.name, name), ports, elements })
}

/// Reads a net file, or with `net` one net of a cell netlist
pub fn load_net(path: &Path, net: Option<&str>, root: &str) -> Result<Subckt> {
    let netlist = parse_file(path)?;
    if !netlist.top.is_empty() {
        bail!("{} holds elements outside its subcircuit ({} first)", path.display(), netlist.top[0].name());
    }
    let subckt = match netlist.subckts.as_slice() {
        [one] => one,
        [] => bail!("{} holds no subcircuit", path.display()),
        many => bail!("{} holds {} subcircuits; a net file holds one", path.display(), many.len()),
    };
    match net {
        Some(name) => net_of(subckt, name, root),
        None => Ok(subckt.clone()),
    }
}

/// Checks a net file against its root and gives its sinks: every port but the root
pub fn sinks(subckt: &Subckt, root: &str) -> Result<Vec<String>> {
    if let Some(device) = subckt.devices().next() {
        bail!("{} holds device {}; a net file holds only R and C (give --net NAME for a cell netlist)", subckt.name, device.name());
    }
    let mut joined = Joined::new(subckt);
    let group = match joined.find(root) {
        Some(group) if !is_ground(root) => group,
        _ => bail!("root {root} is not a node of {}", subckt.name),
    };
    for k in 0..joined.spelled.len() {
        let node = joined.spelled[k].clone();
        if !is_ground(&node) && joined.find(&node) != Some(group) {
            bail!("node {node} of {} is floating: it has no resistive path to the root {root}", subckt.name);
        }
    }
    let sinks: Vec<String> = subckt.ports.iter().filter(|p| !same(p, root)).cloned().collect();
    if sinks.is_empty() {
        bail!("{} has no sink: its only port is the root {root}", subckt.name);
    }
    Ok(sinks)
}

// ELMORE DELAY

fn relative(a: f64, b: f64) -> f64 {
    let scale = a.abs().max(b.abs());
    if scale == 0.0 {
        0.0
    } else {
        (a - b).abs() / scale
    }
}

/// The tree formula must match the path sum to 1e-12 and the first moment to 1e-9, relative
pub fn agreement(row: &ElmoreRow) -> Result<()> {
    let fs = |t: f64| t * 1e15;
    match (row.tree, row.path_sum) {
        (None, None) => {}
        (Some(tree), Some(path)) => {
            let gap = relative(tree, path);
            if gap.is_nan() || gap > TREE_AGREEMENT {
                bail!(
                    "at {} the tree formula gives {:.9} fs and the path sum {:.9} fs ({gap:.1e} relative, limit {TREE_AGREEMENT:.0e})",
                    row.node,
                    fs(tree),
                    fs(path)
                );
            }
            let gap = relative(tree, row.moment);
            if gap.is_nan() || gap > MOMENT_AGREEMENT {
                bail!(
                    "at {} the tree formula gives {:.9} fs and the first moment {:.9} fs ({gap:.1e} relative, limit {MOMENT_AGREEMENT:.0e})",
                    row.node,
                    fs(tree),
                    fs(row.moment)
                );
            }
        }
        _ => bail!("at {} only one of the tree formula and the path sum was worked out", row.node),
    }
    if !(row.moment.is_finite() && row.moment >= 0.0) {
        bail!("at {} the first moment is {:e} s", row.node, row.moment);
    }
    Ok(())
}

fn check_driver(rd: f64) -> Result<()> {
    if !(rd.is_finite() && rd >= 0.0) {
        bail!("--rd must be a driver resistance of 0 ohm or more, not {rd}");
    }
    Ok(())
}

/// Tree formula, path sum and first moment at every sink, in name order, checked against each other
pub fn delays(subckt: &Subckt, root: &str, rd: f64) -> Result<Vec<ElmoreRow>> {
    check_driver(rd)?;
    let expected = sinks(subckt, root)?;
    let rows = elmore(subckt, root, rd)?;
    if rows.len() != expected.len() {
        bail!("{} has {} sinks but the Elmore sum gave {}", subckt.name, expected.len(), rows.len());
    }
    for row in &rows {
        agreement(row)?;
    }
    Ok(rows)
}

/// Index of the largest value. Values within 1e-12 relative of each other are equal, and the
/// first name in name order takes the tie.
pub fn worst(values: &[f64], names: &[&str]) -> Option<usize> {
    let keys: Vec<Vec<f64>> = values.iter().map(|&v| vec![-v]).collect();
    least(&keys, names)
}

/// Rank of each value, 1 for the largest. Values within 1e-12 relative share a rank.
pub fn ranks(values: &[f64]) -> Vec<usize> {
    values.iter().map(|&v| 1 + values.iter().filter(|&&w| w > v + TIE * v.abs()).count()).collect()
}

// NGSPICE PLAYBACK

/// How the source moves
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drive {
    /// 0 to 100 % time of the source edge, seconds
    pub ramp: f64,
    /// the ramp is the --slew 10-90 % time over 0.8
    pub from_slew: bool,
    pub tstop: f64,
    pub tstep: f64,
}

impl Drive {
    /// A 1 V step rises in a thousandth of the largest first moment. The rise is kept at ten
    /// solver breakpoint spacings or more so that ngspice can place both of its corners.
    pub fn new(largest: f64, slew: Option<f64>, minbreak: f64) -> Result<Drive> {
        if !(largest.is_finite() && largest > 0.0) {
            bail!("the largest first moment is {largest:e} s, so the net has no time scale to simulate over");
        }
        let (ramp, from_slew) = match slew {
            Some(slew) if slew.is_finite() && slew > 0.0 => (slew / 0.8, true),
            Some(slew) => bail!("--slew must be a positive time, not {slew:e} s"),
            None => ((largest / 1000.0).max(10.0 * minbreak), false),
        };
        let tstop = STOP_MOMENTS * largest + ramp;
        Ok(Drive { ramp, from_slew, tstop, tstep: tstop / STEPS })
    }

    pub fn describe(&self) -> String {
        if self.from_slew {
            format!("1 V ramp of {:.3} fs from 0 to 100 % ({:.3} fs from 10 to 90 %)", self.ramp * 1e15, self.ramp * 0.8e15)
        } else {
            format!("1 V step with a rise of {:.3} fs", self.ramp * 1e15)
        }
    }
}

/// Node names of the flattened deck: ground stays 0, every other name becomes nK
struct DeckNodes {
    index: HashMap<String, usize>,
}

impl DeckNodes {
    fn of(&mut self, name: &str) -> String {
        if is_ground(name) {
            return "0".into();
        }
        let next = self.index.len();
        format!("n{}", self.index.entry(name.to_ascii_lowercase()).or_insert(next))
    }
}

/// The net flattened into a bench deck, with the source behind r_d on the root. Returns the
/// deck, the source vector and one vector a sink.
fn playback_deck(subckt: &Subckt, root: &str, rd: f64, drive: &Drive, sinks: &[String]) -> Result<(String, String, Vec<String>)> {
    let mut nodes = DeckNodes { index: HashMap::new() };
    let root_node = nodes.of(root);
    let mut deck = String::new();
    writeln!(deck, "* elmore playback of {} from {root}", subckt.name)?;
    let vectors: Vec<String> = sinks.iter().map(|sink| format!("v({})", nodes.of(sink))).collect();
    for (sink, vector) in sinks.iter().zip(&vectors) {
        writeln!(deck, "* sink {sink} {vector}")?;
    }

    // SOURCE AND DRIVER
    let source = if rd > 0.0 { "in".to_string() } else { root_node.clone() };
    writeln!(deck, "vsource {source} 0 pwl(0 0 {:e} 1)", drive.ramp)?;
    if rd > 0.0 {
        writeln!(deck, "rdrive in {root_node} {}", format_value(rd))?;
    }

    // NET
    // A 0 ohm resistor goes in as a 0 V source because ngspice warns about it.
    for (k, element) in subckt.elements.iter().enumerate() {
        match element {
            Element::Resistor { a, b, ohms, .. } if *ohms == 0.0 => writeln!(deck, "v{k} {} {} dc 0", nodes.of(a), nodes.of(b))?,
            Element::Resistor { a, b, ohms, .. } => writeln!(deck, "r{k} {} {} {}", nodes.of(a), nodes.of(b), format_value(*ohms))?,
            Element::Capacitor { a, b, farads, .. } => writeln!(deck, "c{k} {} {} {}", nodes.of(a), nodes.of(b), format_value(*farads))?,
            Element::VSource { plus, minus, volts, .. } if *volts == 0.0 => writeln!(deck, "v{k} {} {} dc 0", nodes.of(plus), nodes.of(minus))?,
            other => bail!("{} cannot go into an RC playback", other.name()),
        }
    }
    deck.push_str(".end\n");
    Ok((deck, format!("v({source})"), vectors))
}

/// 50 % delay of every sink after the source's own 50 % crossing. A sink that never
/// crosses is an error, never a zero.
pub fn measure_delays(waves: &Waves, source: &str, sinks: &[(String, String)]) -> Result<Vec<(String, f64)>, MeasureError> {
    let vector = |name: &str| waves.get(name).ok_or_else(|| MeasureError::Error(format!("no vector {name}")));
    let time = vector("time")?;
    let start = crossing(time, vector(source)?, 0.5, Edge::Rise, 0.0)
        .ok_or_else(|| MeasureError::Error(format!("the source {source} never crosses 0.5 V")))?;
    let mut delays = Vec::new();
    for (sink, name) in sinks {
        let wave = vector(name)?;
        let Some(at) = crossing(time, wave, 0.5, Edge::Rise, 0.0) else {
            let last = wave.last().copied().unwrap_or(f64::NAN);
            let end = time.last().copied().unwrap_or(f64::NAN);
            return Err(MeasureError::Error(format!("sink {sink} never crosses 0.5 V (at {last:.4} V when the run ends at {end:e} s)")));
        };
        delays.push((sink.clone(), at - start));
    }
    Ok(delays)
}

/// 50 % delay in seconds of every sink of a net driven through `rd` ohms, in the name order
/// of `delays`. `slew` is a 10-90 % time, and without it the source is a 1 V step. `key`
/// names the bench in the engine.
pub fn spice_delays(engine: &Engine, subckt: &Subckt, root: &str, rd: f64, slew: Option<f64>, key: &str) -> Result<Vec<(String, f64)>> {
    Ok(playback(engine, subckt, root, rd, slew, key)?.1)
}

fn playback(engine: &Engine, subckt: &Subckt, root: &str, rd: f64, slew: Option<f64>, key: &str) -> Result<(Drive, Vec<(String, f64)>)> {
    let rows = delays(subckt, root, rd)?;
    let largest = rows.iter().map(|r| r.moment).fold(0.0, f64::max);
    let drive = Drive::new(largest, slew, engine.config.solver.minbreak)?;
    let names: Vec<String> = rows.iter().map(|r| r.node.clone()).collect();
    let (deck, source, vectors) = playback_deck(subckt, root, rd, &drive, &names)?;

    let pairs: Vec<(String, String)> = names.iter().cloned().zip(vectors.iter().cloned()).collect();
    let mut wanted = vec!["time".to_string(), source.clone()];
    for vector in &vectors {
        if !wanted.contains(vector) {
            wanted.push(vector.clone());
        }
    }
    let bench = Bench { key: key.to_string(), corner: "rc".into(), deck };
    let point = Point { label: "playback".into(), alters: Vec::new(), tstep: drive.tstep, tstop: drive.tstop, vectors: wanted };
    // the sink of each vector is named only in comment lines, which the cache key leaves out
    let mapping: Vec<String> = pairs.iter().map(|(sink, vector)| format!("{sink}={vector}")).collect();
    let measurement = format!("elmore 50 % delay of {}", mapping.join(" "));
    let outcome = engine.run(&bench, &[point], &measurement, |_, waves| measure_delays(waves, &source, &pairs));
    match outcome.into_iter().next() {
        Some(Outcome::Pass(delays)) => Ok((drive, delays)),
        Some(Outcome::Fail(reason)) | Some(Outcome::Error(reason)) => Err(anyhow!("ngspice playback of {}: {reason}", subckt.name)),
        None => Err(anyhow!("ngspice playback of {} gave no outcome", subckt.name)),
    }
}

// REPORT

/// Seconds as femtoseconds to 12 significant digits, so that a 1e-9 relative comparison can
/// be made on the printed figures
pub fn femtoseconds(t: f64) -> String {
    let value = t * 1e15;
    let digits = if value == 0.0 || !value.is_finite() { 0 } else { value.abs().log10().floor() as i64 };
    let decimals = (11 - digits).clamp(0, 20) as usize;
    format!("{value:.decimals$}")
}

/// The per-sink table, the drive and the worst sink
pub fn table(subckt: &Subckt, root: &str, rd: f64, rows: &[ElmoreRow], playback: Option<(&Drive, &[(String, f64)])>) -> Result<String> {
    let fs = |t: f64| femtoseconds(t);
    let names: Vec<&str> = rows.iter().map(|r| r.node.as_str()).collect();
    let moments: Vec<f64> = rows.iter().map(|r| r.moment).collect();
    let width = names.iter().map(|n| n.len()).max().unwrap_or(0).max(4) + 2;
    let is_tree = rows.iter().all(|r| r.tree.is_some());

    let mut text = String::new();
    let count = if rows.len() == 1 { "1 sink".to_string() } else { format!("{} sinks", rows.len()) };
    writeln!(text, "net {}, root {root}, r_d {} ohm, {count}", subckt.name, format_value(rd))?;
    if !is_tree {
        writeln!(text, "the net has a resistor loop, so the tree formula and the path sum do not apply; only the first moment is given")?;
    }
    let spice: Option<Vec<f64>> = match playback {
        Some((drive, delays)) => {
            writeln!(text, "ngspice: {}, 50 % delay from the source's 50 % crossing", drive.describe())?;
            let mut values = Vec::new();
            for row in rows {
                match delays.iter().find(|(name, _)| *name == row.node) {
                    Some((_, delay)) => values.push(*delay),
                    None => bail!("the playback gave no delay for sink {}", row.node),
                }
            }
            Some(values)
        }
        None => None,
    };

    write!(text, "{:<width$}{:>20}{:>20}{:>20}", "sink", "tree (fs)", "path sum (fs)", "moment (fs)")?;
    if spice.is_some() {
        write!(text, "{:>14}{:>9}{:>13}{:>12}", "spice (fs)", "ratio", "rank elmore", "rank spice")?;
    }
    text.push('\n');
    let elmore_ranks = ranks(&moments);
    let spice_ranks = spice.as_deref().map(ranks);
    for (k, row) in rows.iter().enumerate() {
        let shown = |value: Option<f64>| value.map_or("n/a".to_string(), fs);
        write!(text, "{:<width$}{:>20}{:>20}{:>20}", row.node, shown(row.tree), shown(row.path_sum), fs(row.moment))?;
        if let (Some(values), Some(spice_ranks)) = (&spice, &spice_ranks) {
            let ratio = if row.moment > 0.0 { format!("{:.4}", values[k] / row.moment) } else { "n/a".into() };
            write!(text, "{:>14.3}{:>9}{:>13}{:>12}", values[k] * 1e15, ratio, elmore_ranks[k], spice_ranks[k])?;
        }
        text.push('\n');
    }

    let Some(at) = worst(&moments, &names) else {
        bail!("{} has no sink", subckt.name);
    };
    writeln!(text, "worst sink: {} ({} fs)", names[at], fs(moments[at]))?;
    if let Some(values) = &spice {
        let at = worst(values, &names).expect("one delay a sink");
        writeln!(text, "worst sink by ngspice: {} ({:.3} fs)", names[at], values[at] * 1e15)?;
    }
    Ok(text)
}

pub fn run(args: &ElmoreArgs) -> Result<()> {
    let rd = quantity("--rd", &args.rd, Unit::Resistance)?;
    check_driver(rd)?;
    let slew = args.slew.as_ref().map(|text| quantity("--slew", text, Unit::Time)).transpose()?;
    let subckt = load_net(&args.input, args.net.as_deref(), &args.root)?;
    let rows = delays(&subckt, &args.root, rd)?;

    let text = if args.spice {
        let root = crate::project::working_root("elmore --spice")?;
        let method = Method::load(&root)?;
        let config = EngineConfig::for_job(&root, "elmore", 1, method.solver.clone())?;
        let engine = Engine::new(config).context("cannot start ngspice")?;
        let key = format!("elmore_{}", subckt.name);
        let (drive, measured) = playback(&engine, &subckt, &args.root, rd, slew, &key)?;
        table(&subckt, &args.root, rd, &rows, Some((&drive, &measured)))?
    } else {
        table(&subckt, &args.root, rd, &rows, None)?
    };
    print!("{text}");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(name: &str, a: &str, b: &str, ohms: f64) -> Element {
        Element::Resistor { name: name.into(), a: a.into(), b: b.into(), ohms }
    }

    fn c(name: &str, a: &str, b: &str, farads: f64) -> Element {
        Element::Capacitor { name: name.into(), a: a.into(), b: b.into(), farads }
    }

    fn row(tree: Option<f64>, path_sum: Option<f64>, moment: f64) -> ElmoreRow {
        ElmoreRow { node: "X".into(), tree, path_sum, moment }
    }

    #[test]
    fn agreement_limits() {
        let t = 100e-15;
        assert!(agreement(&row(Some(t), Some(t * (1.0 + 0.5e-12)), t)).is_ok());
        let err = agreement(&row(Some(t), Some(t * (1.0 + 2e-12)), t)).unwrap_err().to_string();
        assert!(err.contains("path sum"), "{err}");
        assert!(agreement(&row(Some(t * (1.0 + 2e-12)), Some(t), t)).is_err());
        assert!(agreement(&row(Some(t), Some(t), t * (1.0 + 0.5e-9))).is_ok());
        let err = agreement(&row(Some(t), Some(t), t * (1.0 + 2e-9))).unwrap_err().to_string();
        assert!(err.contains("first moment"), "{err}");
        assert!(agreement(&row(Some(t), Some(t), t * (1.0 - 2e-9))).is_err());
        assert!(agreement(&row(None, None, t)).is_ok());
        assert!(agreement(&row(Some(t), None, t)).is_err());
        assert!(agreement(&row(Some(f64::NAN), Some(t), t)).is_err());
        assert!(agreement(&row(None, None, f64::NAN)).is_err());
    }

    #[test]
    fn worst_in_both_orders() {
        assert_eq!(worst(&[2.0, 1.0], &["a", "b"]), Some(0));
        assert_eq!(worst(&[1.0, 2.0], &["a", "b"]), Some(1));
        // just past the tie limit the larger value wins over the name
        assert_eq!(worst(&[1.0, 1.0 + 2e-12], &["a", "b"]), Some(1));
        assert_eq!(worst(&[1.0 + 2e-12, 1.0], &["b", "a"]), Some(0));
        // within it the name settles the tie
        assert_eq!(worst(&[1.0, 1.0 + 0.5e-12], &["a", "b"]), Some(0));
        assert_eq!(worst(&[1.0 + 0.5e-12, 1.0], &["b", "a"]), Some(1));
        assert_eq!(worst(&[], &[]), None);
    }

    #[test]
    fn ranks_in_both_orders() {
        assert_eq!(ranks(&[3.0, 1.0, 2.0]), [1, 3, 2]);
        assert_eq!(ranks(&[1.0, 2.0, 3.0]), [3, 2, 1]);
        assert_eq!(ranks(&[1.0, 1.0 + 0.5e-12]), [1, 1]);
        assert_eq!(ranks(&[1.0, 1.0 + 2e-12]), [2, 1]);
        assert_eq!(ranks(&[1.0 + 2e-12, 1.0]), [1, 2]);
    }

    #[test]
    fn drive_follows_the_net() {
        let step = Drive::new(11e-12, None, 1e-15).unwrap();
        assert!((step.ramp - 11e-15).abs() < 1e-27);
        assert!((step.tstop - (110e-12 + 11e-15)).abs() < 1e-24);
        assert!((step.tstep - step.tstop / 10_000.0).abs() < 1e-30);
        assert!(!step.from_slew);
        // a tiny net keeps a rise of ten breakpoint spacings
        let small = Drive::new(94e-15, None, 1e-15).unwrap();
        assert!((small.ramp - 10e-15).abs() < 1e-27);
        let ramp = Drive::new(11e-12, Some(10e-12), 1e-15).unwrap();
        assert!((ramp.ramp - 12.5e-12).abs() < 1e-24);
        assert!((ramp.tstop - 122.5e-12).abs() < 1e-24);
        assert!(ramp.describe().contains("10000.000 fs from 10 to 90 %"));
        assert!(Drive::new(11e-12, Some(0.0), 1e-15).is_err());
        assert!(Drive::new(11e-12, Some(f64::NAN), 1e-15).is_err());
        assert!(Drive::new(0.0, None, 1e-15).is_err());
    }

    fn waves(sink: &[f64]) -> Waves {
        let time: Vec<f64> = (0..sink.len()).map(|k| k as f64 * 1e-12).collect();
        let source: Vec<f64> = (0..sink.len()).map(|k| if k == 0 { 0.0 } else { 1.0 }).collect();
        Waves::from([("time".to_string(), time), ("v(in)".to_string(), source), ("v(n1)".to_string(), sink.to_vec())])
    }

    #[test]
    fn delay_from_the_source_crossing() {
        let sinks = [("X".to_string(), "v(n1)".to_string())];
        // the source crosses 0.5 V at 0.5 ps, the sink at 2.5 ps
        let delays = measure_delays(&waves(&[0.0, 0.2, 0.4, 0.6, 0.8]), "v(in)", &sinks).unwrap();
        assert_eq!(delays[0].0, "X");
        assert!((delays[0].1 - 2e-12).abs() < 1e-24);
        // just short of 0.5 V the sink has no delay
        let short = measure_delays(&waves(&[0.0, 0.2, 0.3, 0.4, 0.49]), "v(in)", &sinks).unwrap_err();
        assert!(matches!(&short, MeasureError::Error(reason) if reason.contains("sink X never crosses")), "{short:?}");
        assert!(measure_delays(&waves(&[0.0, 0.2, 0.3, 0.4, 0.51]), "v(in)", &sinks).is_ok());
        let gone = [("X".to_string(), "v(n2)".to_string())];
        assert!(matches!(measure_delays(&waves(&[0.0, 1.0]), "v(in)", &gone), Err(MeasureError::Error(reason)) if reason.contains("v(n2)")));
        let mut flat = waves(&[0.0, 1.0]);
        flat.insert("v(in)".into(), vec![0.0, 0.0]);
        assert!(matches!(measure_delays(&flat, "v(in)", &sinks), Err(MeasureError::Error(reason)) if reason.contains("source")));
    }

    fn cell() -> Subckt {
        Subckt {
            name: "nokit_cell".into(),
            ports: vec!["A".into(), "Y".into()],
            elements: vec![
                Element::Device {
                    name: "X0".into(),
                    nodes: vec!["Y.t0".into(), "A.t0".into(), "0".into(), "0".into()],
                    model: "sg13_lv_nmos".into(),
                    params: vec![("w".into(), 0.42e-6), ("l".into(), 0.13e-6)],
                },
                r("R0", "A", "A.n0", 2.0),
                r("R1", "A.n0", "A.t0", 3.0),
                r("R2", "Y", "Y.t0", 5.0),
                c("C0", "A.n0", "0", 1e-15),
                c("C1", "A.t0", "Y.t0", 2e-15),
                c("C2", "A.n0", "A.t0", 4e-15),
            ],
        }
    }

    #[test]
    fn net_of_a_cell() {
        let net = net_of(&cell(), "a.n0", "A").unwrap();
        assert_eq!(net.name, "nokit_cell_a.n0");
        assert_eq!(net.ports, ["A", "A.t0"]);
        assert_eq!(sinks(&net, "A").unwrap(), ["A.t0"]);
        // the coupling capacitor to Y.t0 is grounded, the one inside the net stays
        assert!(net.elements.contains(&c("C1", "A.t0", "0", 2e-15)));
        assert!(net.elements.contains(&c("C2", "A.n0", "A.t0", 4e-15)));
        assert_eq!(net.elements.len(), 5);
        // A.t0: 2 * 3f + 3 * 2f = 12 fs
        let rows = delays(&net, "A", 0.0).unwrap();
        assert!((rows[0].moment - 12e-15).abs() < 1e-9 * 12e-15, "{rows:?}");

        let other = net_of(&cell(), "Y", "Y.t0").unwrap();
        assert_eq!(other.ports, ["Y.t0", "Y"]);
        assert!(net_of(&cell(), "nokit", "A").unwrap_err().to_string().contains("node nokit is not in"));
        assert!(net_of(&cell(), "0", "A").is_err());
        assert!(net_of(&cell(), "A", "Y").unwrap_err().to_string().contains("root Y is not a node of net A"));
    }

    #[test]
    fn bare_net_checks() {
        let base = |ports: &[&str], elements: Vec<Element>| Subckt {
            name: "nokit_net".into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            elements,
        };
        let good = base(&["S", "X"], vec![r("R0", "S", "X", 1.0), c("C0", "X", "0", 1e-15)]);
        assert_eq!(sinks(&good, "s").unwrap(), ["X"]);
        assert!(sinks(&good, "nowhere").unwrap_err().to_string().contains("root nowhere is not a node"));
        assert!(sinks(&good, "0").is_err());
        let floating = base(&["S", "X"], vec![r("R0", "S", "X", 1.0), r("R1", "Y", "Z", 1.0), c("C0", "X", "0", 1e-15)]);
        assert!(sinks(&floating, "S").unwrap_err().to_string().contains("node Y of nokit_net is floating"));
        let coupled = base(&["S", "X"], vec![r("R0", "S", "X", 1.0), c("C0", "X", "VSS", 1e-15)]);
        assert!(sinks(&coupled, "S").unwrap_err().to_string().contains("node VSS"));
        let lonely = base(&["S"], vec![r("R0", "S", "X", 1.0), c("C0", "X", "0", 1e-15)]);
        assert!(sinks(&lonely, "S").unwrap_err().to_string().contains("no sink"));
        assert!(sinks(&cell(), "A").unwrap_err().to_string().contains("holds device X0"));
        let tied = base(&["S", "X"], vec![r("R0", "S", "X", 0.0), c("C0", "X", "0", 1e-15)]);
        assert_eq!(sinks(&tied, "S").unwrap(), ["X"]);
        assert!(delays(&good, "S", -1.0).is_err());
        assert!(delays(&good, "S", f64::INFINITY).is_err());
    }

    #[test]
    fn deck_is_flat_with_the_driver() {
        let net = Subckt {
            name: "nokit_net".into(),
            ports: vec!["S".into(), "X".into()],
            elements: vec![r("R0", "S", "m", 0.0), r("R1", "m", "X", 2.0), c("C0", "X", "0", 1e-15)],
        };
        let drive = Drive { ramp: 1e-14, from_slew: false, tstop: 1e-12, tstep: 1e-16 };
        let (deck, source, vectors) = playback_deck(&net, "S", 100.0, &drive, &["X".into()]).unwrap();
        assert_eq!(source, "v(in)");
        assert_eq!(vectors, ["v(n1)"]);
        let lines: Vec<&str> = deck.lines().collect();
        assert_eq!(
            lines,
            [
                "* elmore playback of nokit_net from S",
                "* sink X v(n1)",
                "vsource in 0 pwl(0 0 1e-14 1)",
                "rdrive in n0 100",
                "v0 n0 n2 dc 0",
                "r1 n2 n1 2",
                "c2 n1 0 1e-15",
                ".end",
            ]
        );
        let (deck, source, _) = playback_deck(&net, "S", 0.0, &drive, &["X".into()]).unwrap();
        assert_eq!(source, "v(n0)");
        assert!(deck.contains("vsource n0 0 pwl") && !deck.contains("rdrive"));
    }

    #[test]
    fn femtoseconds_keep_twelve_digits() {
        assert_eq!(femtoseconds(9535e-15), "9535.00000000");
        assert_eq!(femtoseconds(0.527887788757e-15), "0.527887788757");
        assert_eq!(femtoseconds(0.0), "0.00000000000");
    }
}
