//! RC graph, TICER, TICER+ and Elmore moments.

pub mod check;
pub mod elmore;
pub mod graph;
pub mod plus;
pub mod ticer;

use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::cell::Cell;
use crate::netlist::{parse_file, write_netlist, Netlist, Subckt};
use crate::outputs::Outputs;
use crate::project;
use crate::quantity::{check_tau, ps, quantity, tau, Unit};
pub use elmore::{elmore, ElmoreRow};
use graph::name_order;
pub use plus::Short;

#[derive(Debug, Clone, clap::Args)]
pub struct CrunchArgs {
    /// input netlist
    pub input: PathBuf,
    /// time threshold t, for example 8ps
    #[arg(long, default_value = "8ps")]
    pub tau: String,
    /// fill-in limit a of the second TICER pass, a whole number 0 or more
    #[arg(long, default_value_t = 0, allow_negative_numbers = true, value_parser = fill_limit)]
    pub fill: u32,
    /// root node of a bare net
    #[arg(long)]
    pub root: Option<String>,
    /// load added below output ports, for example 0.3pF
    #[arg(long, default_value = "0.3pF")]
    pub port_load: String,
    /// one row a short
    #[arg(long)]
    pub trace: bool,
    /// TICER alone: TICER+ takes no short
    #[arg(long)]
    pub ticer_only: bool,
    /// cell description with pin roles; by default cells/SUBCKT.toml of the project
    #[arg(long)]
    pub cell: Option<PathBuf>,
    /// crunched netlist
    #[arg(short = 'o', long)]
    pub output: PathBuf,
}

#[derive(Debug, Clone)]
pub struct Settings {
    pub tau: f64,       // seconds
    pub fill: i64,
    pub port_load: f64, // farads
    /// stop TICER+ after this many shorts
    pub max_shorts: Option<usize>,
}

/// Port roles of one subcircuit, and the root of a bare net
#[derive(Debug, Clone, Default)]
pub struct Roles {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub supplies: Vec<String>,
    pub root: Option<String>,
}

impl Roles {
    pub fn from_cell(cell: &Cell) -> Roles {
        let names = |pins: Vec<&crate::cell::Pin>| pins.into_iter().map(|p| p.name.clone()).collect();
        Roles {
            inputs: names(cell.inputs().collect()),
            outputs: names(cell.outputs().collect()),
            supplies: names(cell.supplies().collect()),
            root: None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub step: String,
    pub nodes: usize,
    pub resistors: usize,
    pub links: usize,
    pub capacitance: f64, // farads, all capacitors
    pub error: f64,       // worst accumulated Elmore error, seconds
    pub short: Option<Short>,
}

/// One net through the crunch: nodes and resistors at the input, after TICER and after TICER+
#[derive(Debug, Clone, PartialEq)]
pub struct NetRow {
    pub net: String,
    pub input: (usize, usize),
    pub ticer: (usize, usize),
    pub plus: (usize, usize),
    pub error: f64, // worst accumulated Elmore error, seconds
}

#[derive(Debug, Clone)]
pub struct CrunchReport {
    pub subckt: Subckt,
    /// every net that holds a resistor at the input
    pub nets: Vec<NetRow>,
    /// input, each TICER pass, each short, TICER+
    pub rows: Vec<Row>,
    /// nodes taken by TICER, in order
    pub eliminated: Vec<String>,
    /// error that one more short would have given
    pub next_error: Option<f64>,
    pub notes: Vec<String>,
}

impl CrunchReport {
    pub fn shorts(&self) -> impl Iterator<Item = &Short> {
        self.rows.iter().filter_map(|r| r.short.as_ref())
    }

    pub fn last(&self) -> &Row {
        self.rows.last().expect("a report has rows")
    }

    pub fn table(&self, trace: bool) -> String {
        let mut text = String::new();
        writeln!(text, "{:<10} {:>6} {:>10} {:>6} {:>10} {:>11}", "step", "nodes", "resistors", "links", "cap (fF)", "error (fs)").unwrap();
        for row in &self.rows {
            if row.short.is_some() && !trace {
                continue;
            }
            write!(
                text,
                "{:<10} {:>6} {:>10} {:>6} {:>10.3} {:>11.3}",
                row.step,
                row.nodes,
                row.resistors,
                row.links,
                row.capacitance * 1e15,
                bound_fs(row.error)
            )
            .unwrap();
            if let Some(short) = &row.short {
                write!(
                    text,
                    "   {}: {} into {}, {:.4} ohm, C_B {:.3} fF, delta {:.3} fs, e {:.3} fs",
                    short.net,
                    short.child,
                    short.parent,
                    short.ohms,
                    short.below * 1e15,
                    short.delta * 1e15,
                    bound_fs(short.error)
                )
                .unwrap();
            }
            text.push('\n');
        }
        match self.next_error {
            Some(e) => writeln!(text, "one more short: {:.3} fs", e * 1e15).unwrap(),
            None => writeln!(text, "one more short: none, every net is one node").unwrap(),
        }
        text
    }

    /// Nodes and resistors of each net at the input, after TICER and after TICER+
    pub fn net_table(&self) -> String {
        let mut text = String::new();
        writeln!(text, "{:<14} {:>11} {:>11} {:>11} {:>11}", "net", "input", "ticer", "ticer+", "error (fs)").unwrap();
        let pair = |p: (usize, usize)| format!("{}n {}r", p.0, p.1);
        for row in &self.nets {
            writeln!(text, "{:<14} {:>11} {:>11} {:>11} {:>11.3}", row.net, pair(row.input), pair(row.ticer), pair(row.plus), bound_fs(row.error)).unwrap();
        }
        text
    }
}

/// An error bound in fs for the tables, rounded up to the printed 0.001 fs so that the printed
/// figure still bounds every move. A value within 1e-9 relative of a step, the tolerance of the
/// self-checks, prints as that step, so 41 fs does not print as 41.001.
pub fn bound_fs(seconds: f64) -> f64 {
    (seconds * 1e18 * (1.0 - 1e-9)).ceil() / 1e3
}

fn graph_row(step: &str, graph: &graph::Graph, capacitance: f64) -> Row {
    let (nodes, resistors, links) = graph.counts();
    Row { step: step.into(), nodes, resistors, links, capacitance, error: 0.0, short: None }
}

/// TICER in two passes, then TICER+ on every net, with the self-checks after each
pub fn crunch_subckt(subckt: &Subckt, roles: &Roles, settings: &Settings) -> Result<CrunchReport> {
    check_tau(settings.tau)?;
    if settings.fill < 0 {
        bail!("the fill-in limit must be a whole number 0 or more, not {}", settings.fill);
    }
    if !(settings.port_load.is_finite() && settings.port_load >= 0.0) {
        bail!("the port load must be a capacitance of 0 or more, not {} fF", settings.port_load * 1e15);
    }
    let mut graph = graph::Graph::build(subckt, roles, settings.port_load)?;
    let capacitance = graph.total_capacitance();
    let at_input: Vec<(usize, usize)> = (0..graph.nets.len()).map(|n| graph.net_counts(n)).collect();
    let mut rows = vec![graph_row("input", &graph, capacitance)];

    // TICER
    let before = check::snapshot(&graph)?;
    let mut eliminated = ticer::run_pass(&mut graph, settings.tau, ticer::Pass::Chain);
    rows.push(graph_row("ticer 1", &graph, capacitance));
    eliminated.extend(ticer::run_pass(&mut graph, settings.tau, ticer::Pass::FillIn(settings.fill)));
    rows.push(graph_row("ticer 2", &graph, capacitance));
    let after = check::snapshot(&graph)?;
    check::compare_ticer(&graph, &before, &after)?;
    let after_ticer: Vec<(usize, usize)> = (0..graph.nets.len()).map(|n| graph.net_counts(n)).collect();

    // TICER+
    let reference = check::plus_reference(&graph)?;
    let mut forest = plus::Forest::grow(&graph)?;
    let limit = settings.tau / 10.0 * (1.0 + 1e-9);
    let (mut nodes, mut resistors, mut links) = graph.counts();
    let mut worst: f64 = 0.0;
    let mut next_error: Option<f64> = None;
    let mut taken = 0;
    let mut nets: Vec<usize> = (0..graph.nets.len()).collect();
    nets.sort_by(|&a, &b| name_order(&graph.nets[a].name, &graph.nets[b].name));
    for net in nets {
        while let Some((child, key)) = forest.cheapest(&graph, net)? {
            if key > limit || settings.max_shorts.is_some_and(|most| taken >= most) {
                next_error = Some(next_error.map_or(key, |e| e.min(key)));
                break;
            }
            let short = forest.short(&graph, net, child)?;
            forest.check(&graph, net)?;
            taken += 1;
            nodes -= 1;
            resistors -= 1 + short.links_dropped;
            links -= short.links_dropped;
            worst = worst.max(short.error);
            rows.push(Row {
                step: format!("short {taken}"),
                nodes,
                resistors,
                links,
                capacitance,
                error: worst,
                short: Some(short),
            });
        }
        forest.check(&graph, net)?;
    }
    let (nodes, resistors, links) = forest.counts();
    rows.push(Row { step: "ticer+".into(), nodes, resistors, links, capacitance, error: forest.worst_error(), short: None });

    let mut net_rows: Vec<NetRow> = (0..graph.nets.len())
        .filter(|&n| at_input[n].1 > 0)
        .map(|n| {
            let (nodes, resistors, error) = forest.net_counts(n);
            NetRow { net: graph.nets[n].name.clone(), input: at_input[n], ticer: after_ticer[n], plus: (nodes, resistors), error }
        })
        .collect();
    net_rows.sort_by(|a, b| name_order(&a.net, &b.net));

    let crunched = forest.to_subckt(&graph, subckt);
    check::compare_plus(&graph, &reference, &forest, &crunched, roles, settings.port_load)?;
    Ok(CrunchReport { subckt: crunched, nets: net_rows, rows, eliminated, next_error, notes: graph.notes.clone() })
}

/// --fill: clap hands a negative number over as text, so the message can say what is allowed
fn fill_limit(text: &str) -> std::result::Result<u32, String> {
    text.trim().parse::<u32>().map_err(|_| format!("'{text}' is not a fill-in limit: it must be a whole number 0 or more"))
}

pub fn run(args: &CrunchArgs) -> Result<()> {
    let mut outputs = Outputs::file(&args.output)?;
    let result = crunch_into(args, &mut outputs);
    outputs.finish(result)
}

fn crunch_into(args: &CrunchArgs, outputs: &mut Outputs) -> Result<()> {
    let settings = Settings {
        tau: tau("--tau", &args.tau)?,
        fill: i64::from(args.fill),
        port_load: quantity("--port-load", &args.port_load, Unit::Capacitance)?,
        max_shorts: args.ticer_only.then_some(0),
    };
    let netlist = parse_file(&args.input)?;
    let subckt = match netlist.subckts.as_slice() {
        [one] => one,
        [] => bail!("{} holds no subcircuit", args.input.display()),
        many => bail!("{} holds {} subcircuits; crunch takes one", args.input.display(), many.len()),
    };

    // CELL DESCRIPTION
    let cell_path = match &args.cell {
        Some(path) => Some(path.clone()),
        None => match project::cell_description(&subckt.name) {
            Ok(path) => Some(path),
            Err(_) if args.root.is_some() => None,
            Err(error) => bail!("{error}, so the nets of {} have no root: give --cell, or --root for a bare net", subckt.name),
        },
    };
    let mut roles = match cell_path {
        Some(path) => {
            let cell = Cell::load(&path)?;
            if !cell.name.eq_ignore_ascii_case(&subckt.name) {
                bail!("{} describes {}, but the netlist holds {}", path.display(), cell.name, subckt.name);
            }
            Roles::from_cell(&cell)
        }
        None => Roles::default(),
    };
    roles.root = args.root.clone();

    let mut report = crunch_subckt(subckt, &roles, &settings)?;
    let mut allowance = String::new();
    if report.subckt.devices().next().is_some() {
        let method = crate::config::Method::load(&project::root()?)?;
        let value = method.netlist.pre_layout.crunched;
        allowance_of_input(subckt, value).with_context(|| format!("{}", args.input.display()))?;
        report.subckt.set_pre_layout(value)?;
        allowance = format!(", pre_layout={value} on every device");
    }
    println!("crunch at tau {} ps, fill {}, port load {:.3} fF{allowance}", ps(settings.tau), settings.fill, settings.port_load * 1e15);
    print!("{}", report.table(args.trace));
    print!("{}", report.net_table());
    for note in &report.notes {
        println!("note: {note}");
    }
    let head = header(args, &report.subckt.name, netlist.title.as_deref());
    let crunched = Netlist { title: None, subckts: vec![report.subckt], top: netlist.top.clone() };
    let partial = outputs.claim(&args.output)?;
    std::fs::write(&partial, format!("{head}\n{}", write_netlist(&crunched))).with_context(|| format!("cannot write {}", partial.display()))?;
    Ok(())
}

/// The input's devices carry the crunched netlist's `pre_layout`, or none at all (a netlist that
/// necrun did not extract)
fn allowance_of_input(input: &Subckt, value: u8) -> Result<()> {
    let carried = input.devices().filter(|d| d.param(crate::netlist::PRE_LAYOUT).is_some()).count();
    if carried == 0 {
        return Ok(());
    }
    let found = input.pre_layout()?;
    if found != value {
        bail!("the devices carry pre_layout={found}, and necrun.toml sets {value} for crunched netlists; extract again");
    }
    Ok(())
}

/// The title of a crunched netlist: the settings of the crunch and the necrun version
pub fn crunched_title(subckt: &str, tau: &str, fill: impl std::fmt::Display, port_load: &str) -> String {
    format!("{subckt} crunched by necrun {}: tau {}, fill {fill}, port load {}", env!("CARGO_PKG_VERSION"), tau.trim(), port_load.trim())
}

/// Comment lines at the top of a crunched netlist. The first is the title that ngspice and our
/// reader take, so it carries the settings and the necrun version.
fn header(args: &CrunchArgs, subckt: &str, source_title: Option<&str>) -> String {
    let mut title = crunched_title(subckt, &args.tau, args.fill, &args.port_load);
    if let Some(root) = &args.root {
        title.push_str(&format!(", root {root}"));
    }
    if args.ticer_only {
        title.push_str(", TICER only");
    }

    let file = args.input.file_name().map_or_else(|| args.input.display().to_string(), |name| name.to_string_lossy().into_owned());
    let source = match source_title {
        Some(text) if !text.is_empty() => format!("crunched from {file} ({text})"),
        _ => format!("crunched from {file}"),
    };
    format!("* {title}\n* {source}\n")
}

#[cfg(test)]
mod tests;
