//! Magic driver: extraction with wire resistance, ports in the kit's order, device check.

use crate::kit::Kit;
use crate::netlist::{self, Element, Netlist, Subckt};
use crate::outputs::Outputs;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const SCRIPT: &str = include_str!("../templates/magic/extract.tcl");

/// An extracted netlist of this many bytes or more is refused.
pub const MAX_BYTES: usize = 50_000;

/// Relative tolerance on total gate width against the kit.
pub const WIDTH_TOLERANCE: f64 = 1e-3;

/// Parts of a line that mark a failure in Magic's log, matched without case
pub const LOG_FAILURES: [&str; 5] = ["error", "couldn't", "can't", "unknown option", "invalid command"];

#[derive(Debug, Clone, clap::Args)]
pub struct ExtractArgs {
    /// cell name, for example sg13g2_dfrbp_1
    pub cell: String,
    /// output folder; the netlist is written as OUT/CELL.spice
    #[arg(long, default_value = "build/extract")]
    pub out: PathBuf,
    /// Magic runs in RUN_DIR/CELL, which keeps its .ext and .sim files
    #[arg(long, default_value = "build/run/extract")]
    pub run_dir: PathBuf,
    /// sensitivity runs only: the kit's metal1 sidewall coupling rule multiplied by FACTOR; needs --out
    #[arg(long, value_name = "FACTOR", requires = "out")]
    pub metal1_sidewall_scale: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub cell: String,
    pub path: PathBuf,
    pub devices: usize,
    pub fingers: usize,
    pub resistors: usize,
    pub capacitors: usize,
    pub bytes: usize,
    pub nets: NetCounts,
    pub pre_layout: u8,
    pub repair: crate::capacitance::Repair,
    pub capacitance: crate::capacitance::Totals,
}

/// One net summary of Magic's resistance extraction
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct NetCounts {
    pub total: usize,
    pub extracted: usize,
    pub output: usize,
}

impl std::fmt::Display for NetCounts {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} of {} nets with resistance", self.output, self.total)
    }
}

pub fn run(args: &ExtractArgs) -> Result<()> {
    crate::outputs::check_name("cell", &args.cell)?;
    let mut outputs = Outputs::file(args.out.join(format!("{}.spice", args.cell)))?;
    let result = Kit::from_env().and_then(|kit| {
        let method = crate::config::Method::load(&crate::project::root()?)?;
        extract(&kit, &args.cell, &args.out, &args.run_dir, method.netlist.pre_layout.full, args.metal1_sidewall_scale, &mut outputs)
    });
    let summary = outputs.finish(result)?;
    let scale = args.metal1_sidewall_scale.map(|f| format!(", metal1 sidewall coupling scaled by {f} for a sensitivity run")).unwrap_or_default();
    println!(
        "{}: {} devices ({} fingers, as the kit) with pre_layout={}, {} resistors, {} capacitors, {}, {:.1} KB in {}{scale}",
        summary.cell,
        summary.devices,
        summary.fingers,
        summary.pre_layout,
        summary.resistors,
        summary.capacitors,
        summary.nets,
        summary.bytes as f64 / 1000.0,
        summary.path.display()
    );
    println!("{}: {}", summary.cell, summary.repair);
    println!("{} capacitance: {}", summary.cell, summary.capacitance);
    Ok(())
}

/// Extracts one cell into OUT/CELL.spice, CELL as given, and checks it against the kit netlist.
/// Every device line carries `pre_layout`. The netlist is claimed in `outputs` and stays there
/// until they are committed.
#[allow(clippy::too_many_arguments)]
pub fn extract(kit: &Kit, cell: &str, out: &Path, run_dir: &Path, pre_layout: u8, metal1_sidewall_scale: Option<f64>, outputs: &mut Outputs) -> Result<Summary> {
    let path = out.join(format!("{cell}.spice"));

    // PREFLIGHT
    let magic = find_program("magic").context("magic not found on PATH")?;
    for (what, path) in [
        ("Magic tech file", kit.magic_tech()),
        ("Magic rc file", kit.magicrc()),
        ("kit GDS", kit.gds()),
        ("kit SPICE netlist", kit.spice()),
    ] {
        if !path.is_file() {
            bail!("{what} {} not found", path.display());
        }
    }
    let kit_netlist = netlist::parse_file(&kit.spice())?;
    let Some(kit_cell) = kit_netlist.subckt(cell) else {
        bail!("cell {cell} not found in the kit netlist {}, so it is not a cell of the kit", kit.spice().display());
    };
    let cell = kit_cell.name.as_str();
    if !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("cell name {cell} is not a plain name");
    }

    // MAGIC
    let folder = run_dir.join(cell);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let gds = std::path::absolute(kit.gds())?;
    let script = SCRIPT.replace("@GDS@", &gds.display().to_string()).replace("@CELL@", cell);
    std::fs::write(folder.join("extract.tcl"), script)?;

    let magicrc = std::path::absolute(crate::coupling::magicrc(kit, metal1_sidewall_scale, &folder.join("tech"))?)?;
    let log_path = run_magic(&magic, &magicrc, &folder, "extract.tcl", cell)?;
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("reading {}", log_path.display()))?;
    let nets = check_magic_log(&log).with_context(|| format!("{cell}: Magic's log {}", log_path.display()))?;
    let raw_path = folder.join(format!("{cell}.spice"));
    if !raw_path.is_file() {
        bail!("magic wrote no {}; its log is {}", raw_path.display(), log_path.display());
    }

    // PORTS AND ORDER
    let mut extracted = netlist::parse_file(&raw_path)?;
    let Some(index) = extracted.subckts.iter().position(|s| s.name.eq_ignore_ascii_case(cell)) else {
        bail!("{}: no subckt {cell}", raw_path.display());
    };
    let subckt = &mut extracted.subckts[index];
    order_ports(subckt, &kit_cell.ports).with_context(|| format!("{}", raw_path.display()))?;
    sort_capacitors(subckt);
    subckt.set_pre_layout(pre_layout).with_context(|| format!("{}", raw_path.display()))?;

    // WRITE
    let text = netlist::write_netlist(&extracted);
    check_size(text.len()).with_context(|| format!("{cell} (Magic's output is {})", raw_path.display()))?;
    let partial = outputs.claim(&path)?;
    std::fs::write(&partial, &text).with_context(|| format!("writing {}", partial.display()))?;

    // CHECK THE WRITTEN FILE
    let reread = netlist::parse_file(&partial);
    let written = reread.as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).and_then(|n| {
        let subckt = check_extracted(kit_cell, n)?;
        check_resistance(subckt)?;
        if subckt.pre_layout()? != pre_layout {
            bail!("the written netlist does not carry pre_layout={pre_layout}");
        }
        Ok(subckt)
    });
    written.map_err(|error| error.context(format!("{cell}: extracted netlist removed, Magic's output is {}", raw_path.display())))?;
    let repaired = crate::capacitance::repair_written(&magic, &magicrc, kit, cell, &folder, &partial)
        .map_err(|error| error.context(format!("{cell}: extracted netlist removed, Magic's output is {}", raw_path.display())))?;
    let written = repaired.netlist.subckt(cell).context("repaired netlist")?;
    if written.pre_layout()? != pre_layout {
        bail!("{cell}: the repaired netlist does not carry pre_layout={pre_layout}");
    }

    let count = |f: fn(&Element) -> bool| written.elements.iter().filter(|e| f(e)).count();
    Ok(Summary {
        cell: cell.to_string(),
        path,
        devices: count(|e| matches!(e, Element::Device { .. })),
        fingers: finger_count(written)?,
        resistors: count(|e| matches!(e, Element::Resistor { .. })),
        capacitors: count(|e| matches!(e, Element::Capacitor { .. })),
        bytes: repaired.bytes,
        nets,
        pre_layout,
        repair: repaired.repair.clone(),
        capacitance: repaired.totals.clone(),
    })
}

/// Runs Magic on SCRIPT in FOLDER with MAGICRC and its output in FOLDER/magic.log, whose path it
/// returns; WHAT names the run in the message of a failed one.
pub(crate) fn run_magic(magic: &Path, magicrc: &Path, folder: &Path, script: &str, what: &str) -> Result<PathBuf> {
    let log_path = folder.join("magic.log");
    let start = |fixed_layout: bool| -> Result<std::process::ExitStatus> {
        let log = std::fs::File::create(&log_path)?;
        let mut command = Command::new(magic);
        command
            .arg("-dnull")
            .arg("-noconsole")
            .arg("-rcfile")
            .arg(magicrc)
            .arg(script)
            .current_dir(folder)
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log);
        if fixed_layout {
            fix_address_layout(&mut command);
        }
        Ok(command.status()?)
    };
    let status = match start(true) {
        Ok(status) => status,
        Err(error) if refused_by_kernel(&error) => {
            eprintln!(
                "necrun: magic cannot run without address randomisation ({error:#}), so capacitor \
                 values may differ in the last digit from run to run"
            );
            start(false).with_context(|| format!("starting {}", magic.display()))?
        }
        Err(error) => return Err(error.context(format!("starting {}", magic.display()))),
    };
    if !status.success() {
        bail!("magic failed ({status}) on {what}; its log is {}", log_path.display());
    }
    Ok(log_path)
}

/// Starts the program with address randomisation off.
///
/// Magic sums coupling capacitance in an order taken from pointer hashes, so with
/// randomised addresses the last digit of a node's capacitance changes from run to run.
fn fix_address_layout(command: &mut Command) {
    use std::ffi::{c_int, c_ulong};
    use std::os::unix::process::CommandExt;

    const ADDR_NO_RANDOMIZE: c_ulong = 0x0040000;
    const QUERY: c_ulong = 0xffff_ffff;
    extern "C" {
        fn personality(persona: c_ulong) -> c_int;
    }

    // SAFETY: personality is a plain system call, safe between fork and exec
    unsafe {
        command.pre_exec(|| {
            let current = personality(QUERY);
            if current == -1 || personality(current as c_ulong | ADDR_NO_RANDOMIZE) == -1 {
                return Err(std::io::Error::last_os_error());
            }
            Ok(())
        });
    }
}

/// A container may forbid the personality call (EPERM) or not know the flag (EINVAL).
fn refused_by_kernel(error: &anyhow::Error) -> bool {
    let code = error.downcast_ref::<std::io::Error>().and_then(|e| e.raw_os_error());
    matches!(code, Some(1 | 22))
}

/// Full path of a program found on PATH.
pub fn find_program(name: &str) -> Option<PathBuf> {
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path).map(|folder| folder.join(name)).find(|candidate| is_executable(candidate))
}

fn is_executable(path: &Path) -> bool {
    use std::os::unix::fs::PermissionsExt;
    path.metadata().is_ok_and(|m| m.is_file() && m.permissions().mode() & 0o111 != 0)
}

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

// MAGIC'S LOG

/// Checks Magic's log and returns its last net summary.
///
/// `extract all` with resistance prints a summary of the labelled nets only, and
/// `extresist all` prints a second one over every net, so the last summary counts. Every
/// summary must be complete, and the last must give resistance to every net.
pub fn check_magic_log(text: &str) -> Result<NetCounts> {
    for (number, line) in text.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if LOG_FAILURES.iter().any(|failure| lower.contains(failure)) {
            bail!("line {} reports a failure: {}", number + 1, line.trim());
        }
    }

    // summaries
    let mut summaries: Vec<(usize, [Option<usize>; 3])> = Vec::new(); // first line, then total, extracted, output
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let (slot, rest, fraction) = if let Some(rest) = line.strip_prefix("Total Nets:") {
            (0, rest, false)
        } else if let Some(rest) = line.strip_prefix("Nets extracted:") {
            (1, rest, true)
        } else if let Some(rest) = line.strip_prefix("Nets output:") {
            (2, rest, true)
        } else {
            continue;
        };
        let Some(count) = parse_count(rest, fraction) else {
            bail!("line {} of the net summary does not parse: {line}", number + 1);
        };
        if slot == 0 {
            summaries.push((number + 1, [Some(count), None, None]));
            continue;
        }
        let Some((_, counts)) = summaries.last_mut() else {
            bail!("line {} comes before any Total Nets line: {line}", number + 1);
        };
        if counts[slot].replace(count).is_some() {
            bail!("line {} repeats a count of the net summary: {line}", number + 1);
        }
    }

    let mut last = None;
    for (first_line, counts) in &summaries {
        let [Some(total), Some(extracted), Some(output)] = *counts else {
            bail!("the net summary from line {first_line} lacks Nets extracted or Nets output");
        };
        last = Some((*first_line, NetCounts { total, extracted, output }));
    }
    let Some((first_line, nets)) = last else {
        bail!("no net summary (Total Nets, Nets extracted, Nets output)");
    };
    if nets.output < nets.total {
        bail!("the last net summary (line {first_line}) gives resistance to {} of {} nets", nets.output, nets.total);
    }
    Ok(nets)
}

/// A count, followed by a fraction in parentheses where `fraction` is set
fn parse_count(rest: &str, fraction: bool) -> Option<usize> {
    let mut words = rest.split_whitespace();
    let count = words.next()?.parse().ok()?;
    if fraction {
        let value: f64 = words.next()?.strip_prefix('(')?.strip_suffix(')')?.parse().ok()?;
        if !value.is_finite() {
            return None;
        }
    }
    words.next().is_none().then_some(count)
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

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "\
Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]
Warning: Calma reading is not undoable!  I hope that's OK.
Reading \"sg13g2_a21oi_1\".
CIF file read warning: CIF style sg13g2(): units rescaled by factor of 5 / 1
Extracting sg13g2_dfrbp_1 into sg13g2_dfrbp_1.ext:
Adding  RESET_B; Tnew = 0.06ns, Told = 0.00ns
Total Nets: 22
Nets extracted: 7 (0.318182)
Nets output: 7 (0.318182)
exttosim finished.
extresist threshold 0.0 tolerance 10.0 simplify off
Total Nets: 22
Nets extracted: 22 (1.000000)
Nets output: 22 (1.000000)
exttospice finished.
";

    fn fails(text: &str, reason: &str) {
        let message = format!("{:#}", check_magic_log(text).unwrap_err());
        assert!(message.contains(reason), "'{message}' does not name '{reason}'");
    }

    #[test]
    fn last_summary_counts() {
        assert_eq!(check_magic_log(LOG).unwrap(), NetCounts { total: 22, extracted: 22, output: 22 });
        assert_eq!(check_magic_log(LOG).unwrap().to_string(), "22 of 22 nets with resistance");
    }

    #[test]
    fn output_short_of_total() {
        let short = LOG.replace("Nets output: 22 (1.000000)", "Nets output: 21 (0.954545)");
        fails(&short, "gives resistance to 21 of 22 nets");

        // a complete first summary does not rescue a short last one
        let first_full = short.replacen("Nets extracted: 7 (0.318182)\nNets output: 7 (0.318182)", "Nets extracted: 22 (1.000000)\nNets output: 22 (1.000000)", 1);
        assert!(first_full.contains("Nets output: 22 (1.000000)\nexttosim"));
        fails(&first_full, "gives resistance to 21 of 22 nets");

        let only_first = LOG.split("extresist threshold").next().unwrap();
        fails(only_first, "gives resistance to 7 of 22 nets");
    }

    #[test]
    fn no_summary() {
        fails("", "no net summary");
        let without: String = LOG.lines().filter(|l| !l.contains("Nets")).map(|l| format!("{l}\n")).collect();
        fails(&without, "no net summary");
    }

    #[test]
    fn incomplete_summary() {
        fails(&LOG.replace("Nets output: 22 (1.000000)\n", ""), "net summary from line 13 lacks");
        fails(&LOG.replace("Nets extracted: 7 (0.318182)\n", ""), "net summary from line 8 lacks");
        fails(&LOG.replacen("Total Nets: 22\n", "", 1), "line 8 comes before any Total Nets line");
        fails(&LOG.replace("Nets output: 7 (0.318182)", "Nets extracted: 7 (0.318182)"), "line 10 repeats");
    }

    #[test]
    fn garbled_summary() {
        for (old, new) in [
            ("Total Nets: 22\nNets extracted: 22", "Total Nets: twenty-two\nNets extracted: 22"),
            ("Nets output: 22 (1.000000)", "Nets output: 22"),
            ("Nets output: 22 (1.000000)", "Nets output: 22 (one)"),
            ("Nets output: 22 (1.000000)", "Nets output: 22 1.000000"),
            ("Nets output: 22 (1.000000)", "Nets output: 22 (1.000000) nets"),
            ("Nets extracted: 22 (1.000000)", "Nets extracted: -22 (1.000000)"),
            ("Nets extracted: 22 (1.000000)", "Nets extracted: 22 (nan)"),
        ] {
            assert!(LOG.contains(old));
            fails(&LOG.replacen(old, new, 1), "of the net summary does not parse");
        }
    }

    #[test]
    fn error_lines() {
        for line in [
            "Error parsing \"x.tcl\": invalid command name \"foo\"",
            "invalid command name \"foo\"",
            "Unknown option: bogus",
            "Cell nosuchcell couldn't be read",
            "Couldn't find def corresponding to box",
            "can't read \"x\": no such variable",
        ] {
            let text = LOG.replace("exttosim finished.\n", &format!("exttosim finished.\n{line}\n"));
            fails(&text, &format!("line 12 reports a failure: {line}"));
        }
    }
}
