pub mod stages;

use crate::cell::Cell;
use crate::char::ctoq::OutputEdges;
use crate::char::{crosscheck, offgrid, NOMINAL};
use crate::measure::Edge;
use crate::char::context::{netlist_path, Context};
use crate::char::run::{self, Plan, TimingArc};
use crate::config::Method;
use crate::netlist::{parse_file, write_netlist, Element, Netlist, Subckt};
use crate::outputs::Outputs;
use crate::quantity::{quantity, Unit};
use crate::rc::graph::{Class, Graph};
use crate::rc::{self, Roles, Settings};
use crate::report;
use crate::spice::{MeasureError, Point, Waves};
use anyhow::{anyhow, bail, Context as _, Result};
use serde::{Deserialize, Serialize};
use stages::Stage;
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, clap::Args)]
pub struct CompareArgs {
    pub cell: String,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// crunch times, each judged on the whole grid
    #[arg(long, value_delimiter = ',', default_value = "1ps,8ps")]
    pub tau: Vec<String>,
    /// further crunch times, reported at the nominal point only
    #[arg(long, value_delimiter = ',')]
    pub sweep: Vec<String>,
    #[arg(long)]
    pub workers: Option<usize>,
}

/// The figures set side by side
pub const FIGURES: [&str; 3] = ["delay", "slew", "stage"];

// RESULTS OF ONE RUN

/// What one run gives: both output edges, every stage delay, sink crossings and the solver's effort
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Measured {
    pub edges: OutputEdges,
    pub stages: Vec<Stage>,
    /// first 50 % crossing (time, edge) of each probed sink and net root after the related pin's first edge
    pub sinks: Vec<(String, Option<(f64, String)>)>,
    /// that edge of the related pin, where sinks were read
    pub sinks_from: Option<f64>,
    /// ngspice's own transient time (rusage trantime) and the wall time of the tran command
    pub seconds: f64,
    pub wall: f64,
    /// time points of the run
    pub steps: f64,
}

/// One figure of one point on both netlists
#[derive(Debug, Clone, Serialize)]
pub struct Pair {
    pub tau: String,
    pub figure: &'static str,
    pub arc: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub full: f64,
    pub crunched: f64,
    pub bound: f64,
}

impl Pair {
    pub fn error(&self) -> f64 {
        self.crunched - self.full
    }

    pub fn ratio(&self) -> f64 {
        self.error().abs() / self.bound
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= self.bound
    }
}

/// The pair with the greatest error against its bound; the first of equals
pub fn worst<'a>(pairs: impl IntoIterator<Item = &'a Pair>) -> Option<&'a Pair> {
    pairs.into_iter().fold(None, |best: Option<&Pair>, p| match best {
        Some(b) if b.ratio() >= p.ratio() => Some(b),
        _ => Some(p),
    })
}

// PROBES

/// Nets whose crossings are timed: every net without a port, probed at its root, which TICER and
/// TICER+ keep under its own name. Sinks are the gate-only terminals of every net with two or more.
#[derive(Debug, Clone)]
pub struct Probes {
    /// (net, root node)
    pub roots: Vec<(String, String)>,
    /// (net, root node, sinks as (node, device, pin index))
    pub sinks: Vec<(String, String, Vec<(String, String, usize)>)>,
}

pub fn probes(subckt: &Subckt, roles: &Roles) -> Result<Probes> {
    let graph = Graph::build(subckt, roles, 0.0)?;
    let mut roots = Vec::new();
    let mut sinks = Vec::new();
    for net in &graph.nets {
        let has_port = net.nodes.iter().any(|&n| !graph.nodes[n].ports.is_empty());
        let supply = roles.supplies.iter().any(|s| s.eq_ignore_ascii_case(&net.name));
        if supply {
            continue;
        }
        let root = graph.nodes[net.root].name.clone();
        if !has_port {
            roots.push((net.name.clone(), root.clone()));
        }
        let mut gates: Vec<(String, String, usize)> = Vec::new();
        for &n in &net.nodes {
            let node = &graph.nodes[n];
            if node.class != Class::Terminal || node.drive_width > 0.0 || n == net.root {
                continue;
            }
            let pin = subckt.elements.iter().find_map(|e| match e {
                Element::Device { name, nodes, .. } => nodes.iter().position(|x| node.names.iter().any(|m| m.eq_ignore_ascii_case(x))).map(|k| (name.clone(), k)),
                _ => None,
            });
            if let Some((device, k)) = pin {
                gates.push((node.name.clone(), device, k));
            }
        }
        if gates.len() >= 2 {
            gates.sort();
            sinks.push((net.name.clone(), root, gates));
        }
    }
    roots.sort();
    sinks.sort_by(|a, b| a.0.cmp(&b.0));
    Ok(Probes { roots, sinks })
}

/// Node names of a subcircuit, lower case, aliases tied by 0 V sources included
fn node_names(subckt: &Subckt) -> Vec<String> {
    let mut names: Vec<String> = subckt.ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    for element in &subckt.elements {
        match element {
            Element::Device { nodes, .. } => names.extend(nodes.iter().map(|n| n.to_ascii_lowercase())),
            Element::Resistor { a, b, .. } | Element::Capacitor { a, b, .. } => {
                names.push(a.to_ascii_lowercase());
                names.push(b.to_ascii_lowercase());
            }
            Element::VSource { plus, minus, .. } => {
                names.push(plus.to_ascii_lowercase());
                names.push(minus.to_ascii_lowercase());
            }
        }
    }
    names.sort();
    names.dedup();
    names
}

/// The ngspice vector of a node inside the cell instance; a port is read on the bench's own node
pub fn inner_vector(node: &str) -> String {
    format!("v(xdut.{})", node.to_ascii_lowercase())
}

fn probe_vector(ports: &[String], node: &str) -> String {
    if ports.iter().any(|p| p.eq_ignore_ascii_case(node)) {
        format!("v({})", crate::char::bench::node(node))
    } else {
        inner_vector(node)
    }
}

// ONE NETLIST

struct Target {
    label: String,
    tau: Option<String>,
    path: PathBuf,
}

/// The runs of one netlist: per arc label (with its side state), per point label
type Runs = BTreeMap<String, BTreeMap<String, Measured>>;

fn simulate(ctx: &Context, arcs: &[TimingArc], points: &[(f64, f64)], probes: &Probes, with_sinks: bool, sink_point: &str) -> Result<Runs> {
    let vdd = ctx.corner.vdd;
    let level_in = ctx.thresholds.input * vdd;
    let level_out = ctx.thresholds.output * vdd;
    let swing = (ctx.thresholds.slew_lower * vdd, level_out, ctx.thresholds.slew_upper * vdd);
    let inputs: Vec<String> = ctx.cell.inputs().map(|p| p.name.clone()).collect();
    let mut runs = Runs::new();
    for arc in arcs {
        for state in run::states(ctx, arc)? {
            let mut plan: Plan = run::plan(ctx, arc, state.as_ref(), points)?;
            let mut sink_nodes: Vec<String> = Vec::new();
            if with_sinks {
                for (_, root, gates) in &probes.sinks {
                    sink_nodes.push(root.clone());
                    sink_nodes.extend(gates.iter().map(|g| g.0.clone()));
                }
                sink_nodes.sort();
                sink_nodes.dedup();
            }
            for point in &mut plan.points {
                for pin in &inputs {
                    let vector = format!("v({})", crate::char::bench::node(pin));
                    if !point.vectors.contains(&vector) {
                        point.vectors.push(vector);
                    }
                }
                point.vectors.extend(probes.roots.iter().map(|(_, root)| inner_vector(root)));
                if point.label == sink_point {
                    for node in &sink_nodes {
                        let vector = probe_vector(&ctx.ports, node);
                        if !point.vectors.contains(&vector) {
                            point.vectors.push(vector);
                        }
                    }
                }
                point.vectors.push("rusage:trantime".into());
                point.vectors.push(crate::spice::ELAPSED.into());
            }
            let measurement = ctx.measurement(&format!("compare-swings-{}", plan.bench_name));
            let first_related = |point: &Point, waves: &Waves| -> Option<f64> {
                let time = waves.get("time")?;
                let related = waves.get(&format!("v({})", crate::char::bench::node(&plan.arc.related)))?;
                let start = match plan.timing(point) {
                    run::ArcTiming::Flop(t) => t.clock.rise_start(0),
                    run::ArcTiming::Latch(t) => t.starts[0],
                };
                crate::measure::crossings(time, related, level_in, start).first().map(|c| c.0)
            };
            let measure = |point: &Point, waves: &Waves| -> Result<Measured, MeasureError> {
                let edges = run::measure_edges(ctx, &plan, point, waves)?;
                let vector = |name: &str| waves.get(name).ok_or_else(|| MeasureError::Error(format!("no vector {name}")));
                let time = vector("time")?;
                let mut input_waves = Vec::new();
                for pin in &inputs {
                    input_waves.push((pin.clone(), vector(&format!("v({})", crate::char::bench::node(pin)))?.as_slice()));
                }
                let events = stages::events(time, &input_waves, level_in);
                let mut found = Vec::new();
                for (net, root) in &probes.roots {
                    found.extend(stages::stages(net, time, vector(&inner_vector(root))?, swing, &events)?);
                }
                let mut sinks = Vec::new();
                let mut sinks_from = None;
                let label = point.label.strip_suffix(run::RETRY_SUFFIX).unwrap_or(&point.label);
                if label == sink_point && with_sinks {
                    let from = first_related(point, waves).ok_or_else(|| MeasureError::Error("no crossing of the related pin".into()))?;
                    sinks_from = Some(from);
                    for node in &sink_nodes {
                        let values = vector(&probe_vector(&ctx.ports, node))?;
                        let first = crate::measure::crossings(time, values, level_out, from).first().map(|&(t, edge)| (t, edge.name().to_string()));
                        sinks.push((node.clone(), first));
                    }
                }
                let single = |name: &str| -> Result<f64, MeasureError> {
                    vector(name)?.first().copied().ok_or_else(|| MeasureError::Error(format!("{name} is empty")))
                };
                Ok(Measured { edges, stages: found, sinks, sinks_from, seconds: single("rusage:trantime")?, wall: single(crate::spice::ELAPSED)?, steps: time.len() as f64 })
            };
            let results = run::run_points(ctx, &plan.name, "compare", &plan.bench, &plan.points, &measurement, measure)?;
            let entry = runs.entry(plan.name.clone()).or_default();
            for (point, result) in plan.points.iter().zip(results) {
                entry.insert(point.label.clone(), result);
            }
        }
    }
    Ok(runs)
}

/// One stage delay and one sink delay of the full netlist measured again by ngspice's own `meas` on
/// the bench deck, which is written at the first point of the grid. The stage is the latest crossing
/// that is the first after an edge of the arc's related pin, the sink the one furthest from its root.
fn stage_crosscheck(ctx: &Context, arc: &TimingArc, runs: &Runs, probes: &Probes) -> Result<String> {
    let state = run::states(ctx, arc)?.remove(0);
    let first = (ctx.header.delay_index_1[0], ctx.header.delay_index_2[0]);
    let plan = run::plan(ctx, arc, state.as_ref(), &[first])?;
    let label = run::point_label(first.0, first.1);
    let measured = runs.get(&plan.name).and_then(|points| points.get(&label)).ok_or_else(|| anyhow!("no full-netlist run of {} at {label}", plan.name))?;
    let related = format!("{} ", arc.related);
    let stage = measured
        .stages
        .iter()
        .filter(|s| s.count == 1 && s.event.starts_with(&related))
        .max_by(|a, b| a.delay.total_cmp(&b.delay))
        .ok_or_else(|| anyhow!("no stage follows an edge of {} at {label}", arc.related))?;

    // EVENT AS PIN, EDGE AND COUNT
    let words: Vec<&str> = stage.event.split_whitespace().collect();
    let (edge, count) = match words.as_slice() {
        [_, "rise", n] => (Edge::Rise, n.parse::<usize>()?),
        [_, "fall", n] => (Edge::Fall, n.parse::<usize>()?),
        _ => bail!("cannot read the event {:?}", stage.event),
    };
    let target_edge = if stage.edge == "rise" { Edge::Rise } else { Edge::Fall };
    let root = probes.roots.iter().find(|(n, _)| n == &stage.net).map(|(_, node)| node.to_ascii_lowercase()).ok_or_else(|| anyhow!("no probed root for net {}", stage.net))?;
    let timing = plan.timing(&plan.points[0]);
    let tstep = plan.points[0].tstep;
    let trigger = crosscheck::Crossing { node: arc.related.clone(), edge, count, after: None };
    let target = crosscheck::Crossing { node: format!("xdut.{root}"), edge: target_edge, count: stage.crossing, after: Some(stage.at) };
    let meas = crosscheck::meas_between(ctx, &plan.bench, tstep, timing.tstop(), &trigger, &target)?;
    let mut lines = vec![agree(&format!("stage {}", stage.key()), &label, stage.delay, meas)?];

    // SINK
    let from = measured.sinks_from.ok_or_else(|| anyhow!("no sink crossings at {label}"))?;
    let at = |node: &str| measured.sinks.iter().find(|(n, _)| n == node).and_then(|(_, c)| c.clone());
    let mut furthest: Option<(String, String, (f64, String), (f64, String))> = None;
    for (_, root, gates) in &probes.sinks {
        let Some(start) = at(root) else { continue };
        for (node, _, _) in gates {
            let Some(end) = at(node) else { continue };
            if furthest.as_ref().is_none_or(|f| (end.0 - start.0).abs() > (f.3 .0 - f.2 .0).abs()) {
                furthest = Some((root.clone(), node.clone(), start.clone(), end));
            }
        }
    }
    let (root, sink, start, end) = furthest.ok_or_else(|| anyhow!("no sink crosses at {label}"))?;
    let edge_of = |name: &str| if name == "rise" { Edge::Rise } else { Edge::Fall };
    let trigger = crosscheck::Crossing { node: probe_node(&ctx.ports, &root), edge: edge_of(&start.1), count: 1, after: Some(from) };
    let target = crosscheck::Crossing { node: probe_node(&ctx.ports, &sink), edge: edge_of(&end.1), count: 1, after: Some(from) };
    let meas = crosscheck::meas_between(ctx, &plan.bench, tstep, timing.tstop(), &trigger, &target)?;
    lines.push(agree(&format!("sink {sink} from {root}"), &label, end.0 - start.0, meas)?);
    Ok(lines.join("\n"))
}

/// A necrun figure against ngspice's `meas` of it, within the limit of the second measurement
fn agree(what: &str, label: &str, necrun: f64, meas: f64) -> Result<String> {
    let difference = necrun - meas;
    let line = format!("crosscheck of {what} at {label}: necrun {:.4} ps, ngspice meas {:.4} ps, difference {:+.4} ps", ps(necrun), ps(meas), ps(difference));
    if difference.abs() > crosscheck::LIMIT {
        bail!("{line}, beyond {} ps", ps(crosscheck::LIMIT));
    }
    Ok(line)
}

/// A node as the crosscheck deck names it: a port by its bench node, an inner node inside the instance
fn probe_node(ports: &[String], node: &str) -> String {
    if ports.iter().any(|p| p.eq_ignore_ascii_case(node)) {
        node.to_string()
    } else {
        format!("xdut.{}", node.to_ascii_lowercase())
    }
}

/// Both netlists' figures at every point they share. A point or stage that only one netlist has fails.
pub fn pair_up(tau: &str, full: &Runs, crunched: &Runs, grid: &HashMap<String, (f64, f64)>, pct: f64, floor: f64) -> Result<Vec<Pair>> {
    let mut pairs = Vec::new();
    let mut missing = Vec::new();
    for (arc, points) in crunched {
        let Some(reference) = full.get(arc) else {
            bail!("arc {arc} was run on the crunched netlist only");
        };
        for (label, after) in points {
            let Some(before) = reference.get(label) else {
                bail!("{arc} {label} was run on the crunched netlist only");
            };
            let (slew, load) = grid[label];
            let pair = |figure: &'static str, table: String, full: f64, crunched: f64| Pair {
                tau: tau.to_string(),
                figure,
                arc: arc.clone(),
                table,
                slew,
                load,
                full,
                crunched,
                bound: offgrid::bound(full, pct, floor),
            };
            let (a, b) = (&before.edges, &after.edges);
            pairs.push(pair("delay", "cell_rise".into(), a.rise_delay, b.rise_delay));
            pairs.push(pair("delay", "cell_fall".into(), a.fall_delay, b.fall_delay));
            pairs.push(pair("slew", "rise_transition".into(), a.rise_transition, b.rise_transition));
            pairs.push(pair("slew", "fall_transition".into(), a.fall_transition, b.fall_transition));

            // the n-th swing of a net meets the n-th of the same net, both timed from the full
            // netlist's input edge, so a swing that lands just before an edge on one netlist and just
            // after it on the other still pairs
            let full_nets = stages_by_net(&before.stages);
            let crunched_nets = stages_by_net(&after.stages);
            for (net, full) in &full_nets {
                let crunched = crunched_nets.get(net).map(Vec::as_slice).unwrap_or_default();
                for (k, stage) in full.iter().enumerate() {
                    match crunched.get(k) {
                        Some(other) if other.edge == stage.edge => pairs.push(pair("stage", stage.key(), stage.delay, other.at + other.delay - stage.at)),
                        Some(other) => missing.push(format!("{arc} {label}: {} is a {} on the full netlist and a {} crunched", stage.key(), stage.edge, other.edge)),
                        None => missing.push(format!("{arc} {label}: {} on the full netlist only", stage.key())),
                    }
                }
            }
            for (net, crunched) in &crunched_nets {
                let known = full_nets.get(net).map_or(0, Vec::len);
                for stage in crunched.iter().skip(known) {
                    missing.push(format!("{arc} {label}: {} on the crunched netlist only", stage.key()));
                }
            }
        }
    }
    if !missing.is_empty() {
        let shown: Vec<&String> = missing.iter().take(8).collect();
        bail!(
            "at tau {tau} {} crossings of inner nets have no counterpart:\n  {}",
            missing.len(),
            shown.iter().map(|s| s.as_str()).collect::<Vec<_>>().join("\n  ")
        );
    }
    Ok(pairs)
}

/// The stages of each net in time order
fn stages_by_net(stages: &[Stage]) -> BTreeMap<&str, Vec<&Stage>> {
    let mut nets: BTreeMap<&str, Vec<&Stage>> = BTreeMap::new();
    for stage in stages {
        nets.entry(stage.net.as_str()).or_default().push(stage);
    }
    for list in nets.values_mut() {
        list.sort_by(|a, b| (a.at + a.delay).total_cmp(&(b.at + b.delay)));
    }
    nets
}

// ELMORE RANK FIDELITY

#[derive(Debug, Clone)]
pub struct Fidelity {
    pub tau: String,
    pub net: String,
    pub sinks: usize,
    pub all: f64,
    pub slowest: f64,
}

/// Mean rank difference of each net's sinks between the Elmore delays of a netlist and the
/// ngspice delays of the full one at the first grid point. Sinks are found again through their
/// device pins, because crunching renames nodes.
pub fn fidelity(tau: &str, subckt: &Subckt, roles: &Roles, probes: &Probes, spice: &[(String, Option<(f64, String)>)]) -> Result<Vec<Fidelity>> {
    let graph = Graph::build(subckt, roles, 0.0)?;
    let crossing = |node: &str| spice.iter().find(|(n, _)| n.eq_ignore_ascii_case(node)).and_then(|(_, t)| t.as_ref().map(|c| c.0));
    let mut rows = Vec::new();
    for (net, root, gates) in &probes.sinks {
        let Some(root_time) = crossing(root) else { continue };
        let mut elmore = Vec::new();
        let mut measured = Vec::new();
        for (node, device, pin) in gates {
            let Some(sink_time) = crossing(node) else { continue };
            let name = subckt
                .elements
                .iter()
                .find_map(|e| match e {
                    Element::Device { name, nodes, .. } if name == device => nodes.get(*pin).cloned(),
                    _ => None,
                })
                .ok_or_else(|| anyhow!("device {device} of net {net} is missing from the netlist at tau {tau}"))?;
            let at = *graph.index.get(&name.to_ascii_lowercase()).ok_or_else(|| anyhow!("no node {name}"))?;
            let moments = rc::elmore::first_moment(&graph, graph.nodes[at].net)?;
            let moment = moments.get(&at).copied().ok_or_else(|| anyhow!("no first moment at {name}"))?;
            elmore.push(moment);
            measured.push(sink_time - root_time);
        }
        if elmore.len() < 2 {
            continue;
        }
        let summary = crate::study::rank_summary(&elmore, &measured)?;
        rows.push(Fidelity { tau: tau.to_string(), net: net.clone(), sinks: elmore.len(), all: summary.all, slowest: summary.slowest });
    }
    Ok(rows)
}

// COMMAND

fn crunch_to(full: &Subckt, roles: &Roles, method: &Method, tau: &str, seconds: f64, path: &Path) -> Result<rc::CrunchReport> {
    let port_load = quantity("[crunch] port_load", &method.crunch.port_load, Unit::Capacitance)?;
    let settings = Settings { tau: seconds, fill: method.crunch.fill, port_load, max_shorts: None };
    let report = rc::crunch_subckt(full, roles, &settings)?;
    let title = format!("{} in necrun compare", rc::crunched_title(&full.name, tau, method.crunch.fill, &method.crunch.port_load));
    let netlist = Netlist { title: Some(title), subckts: vec![report.subckt.clone()], top: Vec::new() };
    std::fs::write(path, write_netlist(&netlist)).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(report)
}

/// The line that stands for a tau whose crunched netlist is that of an earlier one
pub fn same_netlist(tau: &str, earlier: &str) -> String {
    format!("tau {tau}: the same netlist as tau {earlier}")
}

/// The text histograms of one judged tau, each under its own title, or the one line of a tau
/// whose netlist is that of an earlier one
pub fn printed_histograms(tau: &str, same_as: Option<&str>, histograms: &[report::Histogram]) -> String {
    match same_as {
        Some(earlier) => format!("\n{}\n", same_netlist(tau, earlier)),
        None => histograms.iter().map(|h| format!("\n{}", report::text(h, 50))).collect(),
    }
}

fn ps(seconds: f64) -> f64 {
    seconds * 1e12
}

pub fn run(args: &CompareArgs) -> Result<()> {
    let root = crate::project::working_root("compare")?;
    crate::outputs::check_name("cell", &args.cell)?;
    crate::outputs::check_name("corner", &args.corner)?;
    let mut outputs = Outputs::folder(root.join("build/compare").join(&args.cell).join(&args.corner))?;
    let result = run_into(&root, args, &mut outputs);
    outputs.finish(result)
}

fn run_into(root: &Path, args: &CompareArgs, outputs: &mut Outputs) -> Result<()> {
    let root = root.to_path_buf();
    if args.tau.is_empty() {
        bail!("--tau needs at least one crunch time");
    }
    let texts: Vec<&String> = args.tau.iter().chain(&args.sweep).collect();
    let mut tau_values: Vec<f64> = Vec::new();
    for (k, text) in texts.iter().enumerate() {
        let option = if k < args.tau.len() { "--tau" } else { "--sweep" };
        let value = crate::quantity::tau(option, text)?;
        if let Some(same) = tau_values.iter().position(|&earlier| earlier == value) {
            if texts[same] == *text {
                bail!("tau {text} is given twice");
            }
            bail!("tau {text} is given twice, also as {}", texts[same]);
        }
        tau_values.push(value);
    }
    let method = Method::load(&root)?;
    let cell = Cell::by_name(&root, &args.cell)?;
    let roles = Roles::from_cell(&cell);
    let full_path = netlist_path(&root, &cell.name, "full")?;
    let parsed = parse_file(&full_path)?;
    let full = parsed.subckt(&cell.name).ok_or_else(|| anyhow!("{} has no subcircuit {}", full_path.display(), cell.name))?.clone();
    let out = root.join("build/compare").join(&args.cell).join(&args.corner);

    // CRUNCHED NETLISTS
    let probes = probes(&full, &roles)?;
    let mut netlists = vec![Target { label: "full".into(), tau: None, path: full_path.clone() }];
    let mut summary = String::new();
    let _ = writeln!(summary, "cell {} corner {}, pre_layout={} on every netlist", cell.name, args.corner, full.pre_layout().with_context(|| format!("{}", full_path.display()))?);
    let _ = writeln!(summary, "{:<8} {:>6} {:>10} {:>6} {:>14}", "tau", "nodes", "resistors", "links", "booked_fs");
    let mut crunched_subckts: Vec<(String, Subckt)> = Vec::new();
    let mut same_as: BTreeMap<String, String> = BTreeMap::new();
    for (&tau, &tau_seconds) in texts.iter().zip(&tau_values) {
        let mut path = outputs.path(&format!("tau{tau}.spice"))?;
        let report = crunch_to(&full, &roles, &method, tau, tau_seconds, &path)?;

        // a netlist equal to an earlier one is simulated on that one's file, so its runs come from the cache
        let text = std::fs::read(&path)?;
        let body = |bytes: &[u8]| bytes.splitn(2, |&b| b == b'\n').nth(1).map(<[u8]>::to_vec);
        if let Some(same) = netlists[1..].iter().find(|t| std::fs::read(&t.path).ok().and_then(|b| body(&b)) == body(&text)) {
            let earlier = same.tau.clone().unwrap_or_default();
            println!("{}", same_netlist(tau, &earlier));
            same_as.insert(tau.clone(), earlier);
            path = same.path.clone();
        }
        let last = report.last();
        let _ = writeln!(summary, "{:<8} {:>6} {:>10} {:>6} {:>14.3}", tau, last.nodes, last.resistors, last.links, rc::bound_fs(last.error));
        let names = node_names(&report.subckt);
        for (net, node) in &probes.roots {
            if !names.contains(&node.to_ascii_lowercase()) {
                bail!("root {node} of net {net} is not kept in the netlist crunched at {tau}");
            }
        }
        crunched_subckts.push((tau.clone(), report.subckt));
        netlists.push(Target { label: format!("tau{tau}"), tau: Some(tau.clone()), path });
    }
    print!("{summary}");

    // RUNS
    let mut total_transients = 0;
    let mut all_runs: Vec<(Option<String>, Runs)> = Vec::new();
    let mut grid: HashMap<String, (f64, f64)> = HashMap::new();
    let mut nominal_label = String::new();
    let mut crosscheck_line = String::new();
    let mut sink_label = String::new();
    for netlist in &netlists {
        let job = format!("compare-{}-{}-{}", cell.name, args.corner, netlist.label);
        let ctx = Context::at_netlist(&root, &cell.name, &args.corner, &format!("compare-{}", netlist.label), &netlist.path, &job, args.workers, false)?;
        ctx.engine.show_progress()?;
        let slews = ctx.header.delay_index_1.clone();
        let loads = ctx.header.delay_index_2.clone();
        let nominal = (slews[NOMINAL.0], loads[NOMINAL.1]);
        nominal_label = run::point_label(nominal.0, nominal.1);
        let gated = netlist.tau.as_ref().is_none_or(|t| args.tau.contains(t));
        let points: Vec<(f64, f64)> = if gated { slews.iter().flat_map(|&s| loads.iter().map(move |&l| (s, l))).collect() } else { vec![nominal] };
        for &(s, l) in &points {
            grid.insert(run::point_label(s, l), (s, l));
        }
        let arcs = run::arcs(&ctx.cell)?;
        println!("simulating {} at {} points of {} arcs", netlist.label, points.len(), arcs.len());
        sink_label = run::point_label(slews[0], loads[0]);
        let result = simulate(&ctx, &arcs, &points, &probes, netlist.tau.is_none(), &sink_label);
        let checked = match (&result, netlist.tau.is_none()) {
            (Ok(runs), true) => Some(stage_crosscheck(&ctx, &arcs[0], runs, &probes)),
            _ => None,
        };
        let count = ctx.engine.transient_count();
        total_transients += count;
        run::record_count(&root, &ctx, count)?;
        all_runs.push((netlist.tau.clone(), result?));
        if let Some(checked) = checked {
            let line = checked?;
            println!("{line}");
            crosscheck_line = line;
        }
    }

    // PAIRS
    let (pct, floor) = (method.offgrid.bound_pct, method.offgrid.bound_ps * 1e-12);
    let full_runs = &all_runs[0].1;
    let mut pairs: Vec<Pair> = Vec::new();
    for (tau, runs) in &all_runs[1..] {
        let tau = tau.as_deref().unwrap_or("");
        pairs.extend(pair_up(tau, full_runs, runs, &grid, pct, floor)?);
    }

    // POINTS CSV
    let mut csv = csv::Writer::from_path(outputs.path("points.csv")?)?;
    csv.write_record(["tau", "figure", "arc", "table", "slew", "load", "full_ps", "crunched_ps", "error_ps", "bound_ps", "pass"])?;
    for p in &pairs {
        csv.write_record([
            p.tau.clone(),
            p.figure.to_string(),
            p.arc.clone(),
            p.table.clone(),
            p.slew.to_string(),
            p.load.to_string(),
            format!("{:.4}", ps(p.full)),
            format!("{:.4}", ps(p.crunched)),
            format!("{:+.4}", ps(p.error())),
            format!("{:.4}", ps(p.bound)),
            p.passes().to_string(),
        ])?;
    }
    csv.flush()?;

    // HISTOGRAMS
    let mut histograms = Vec::new();
    let _ = writeln!(summary, "\nerrors, crunched less full, ps");
    let _ = writeln!(summary, "{:<8} {:<6} {:>7} {:>9} {:>9} {:>9} {:>7} {:>5}  nearest its bound", "tau", "figure", "points", "median", "least", "greatest", "ratio", "miss");
    for tau in &args.tau {
        if let Some(earlier) = same_as.get(tau) {
            let _ = writeln!(summary, "{}", same_netlist(tau, earlier));
            print!("{}", printed_histograms(tau, Some(earlier), &[]));
            continue;
        }
        let mut block = Vec::new();
        for figure in FIGURES {
            let chosen: Vec<&Pair> = pairs.iter().filter(|p| &p.tau == tau && p.figure == figure).collect();
            if chosen.is_empty() {
                bail!("no {figure} points at tau {tau}");
            }
            let errors: Vec<f64> = chosen.iter().map(|p| ps(p.error())).collect();
            let edges = report::fitted_edges(&errors)?;
            let histogram = report::histogram(&format!("{figure} at tau {tau}"), &errors, &edges)?;
            block.push(histogram.clone());
            histograms.push(histogram);
            let w = worst(chosen.iter().copied()).expect("points were chosen");
            let misses = chosen.iter().filter(|p| !p.passes()).count();
            let least = errors.iter().copied().fold(f64::INFINITY, f64::min);
            let greatest = errors.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let _ = writeln!(
                summary,
                "{:<8} {:<6} {:>7} {:>+9.3} {:>+9.3} {:>+9.3} {:>7.3} {:>5}  {:+.3} ps of {:.3} ps, {} {} slew {} load {}",
                tau,
                figure,
                chosen.len(),
                median(&errors),
                least,
                greatest,
                w.ratio(),
                misses,
                ps(w.error()),
                ps(w.bound),
                w.arc,
                w.table,
                w.slew,
                w.load
            );
        }
        print!("{}", printed_histograms(tau, same_as.get(tau).map(String::as_str), &block));
    }
    report::write_csv(&outputs.path("histograms.csv")?, &histograms)?;
    report::write_png(&outputs.path("histograms.png")?, &format!("{} at {}: crunched less full", cell.name, args.corner), &histograms)?;

    // LARGEST LOAD
    let _ = writeln!(summary, "\nworst error in the largest-load column, ps");
    let largest = grid.values().map(|g| g.1).fold(f64::NEG_INFINITY, f64::max);
    for tau in &args.tau {
        if let Some(earlier) = same_as.get(tau) {
            let _ = writeln!(summary, "{}", same_netlist(tau, earlier));
            continue;
        }
        for figure in ["delay", "slew"] {
            let column: Vec<&Pair> = pairs.iter().filter(|p| &p.tau == tau && p.figure == figure && p.load == largest).collect();
            if let Some(w) = worst(column.iter().copied()) {
                let _ = writeln!(summary, "{:<8} {:<6} load {} {:>+10.3} against {:.3} ({} {} slew {})", tau, figure, largest, ps(w.error()), ps(w.bound), w.arc, w.table, w.slew);
            }
        }
    }

    // SWEEP
    let _ = writeln!(summary, "\ntau sweep at the nominal point (slew {}, load {}): worst ratio of error to bound", nominal_point(&grid, &nominal_label).0, nominal_point(&grid, &nominal_label).1);
    let mut taus: Vec<(f64, String)> = tau_values.iter().zip(&texts).map(|(&value, &text)| (value, text.clone())).collect();
    taus.sort_by(|a, b| a.0.total_cmp(&b.0));
    let nominal_pairs: Vec<&Pair> = pairs.iter().filter(|p| (p.slew, p.load) == nominal_point(&grid, &nominal_label)).collect();
    let _ = writeln!(summary, "{:<8} {:>8} {:>8} {:>8}", "tau", "delay", "slew", "stage");
    let mut first_out: BTreeMap<&str, String> = BTreeMap::new();
    for (_, tau) in &taus {
        if let Some(earlier) = same_as.get(tau) {
            let _ = writeln!(summary, "{}", same_netlist(tau, earlier));
            continue;
        }
        let mut line = format!("{tau:<8}");
        for figure in FIGURES {
            let w = worst(nominal_pairs.iter().copied().filter(|p| &p.tau == tau && p.figure == figure));
            match w {
                Some(w) => {
                    line.push_str(&format!(" {:>8.3}", w.ratio()));
                    if !w.passes() {
                        first_out.entry(figure).or_insert_with(|| tau.clone());
                    }
                }
                None => line.push_str(&format!(" {:>8}", "-")),
            }
        }
        let _ = writeln!(summary, "{line}");
    }
    for figure in FIGURES {
        let _ = writeln!(summary, "{figure} first leaves its bound at tau {}", first_out.get(figure).map(String::as_str).unwrap_or("(never in this sweep)"));
    }

    // SIMULATION EFFORT
    let _ = writeln!(summary, "\nsimulation on the whole grid, summed over the runs: ngspice's transient time, the wall time of each tran command and the time points");
    let _ = writeln!(summary, "{:<10} {:>10} {:>10} {:>12} {:>8}", "netlist", "ngspice_s", "wall_s", "points", "share");
    let effort = |runs: &Runs| -> (f64, f64, f64) {
        let measured = runs.values().flat_map(|points| points.values());
        measured.fold((0.0, 0.0, 0.0), |(seconds, wall, steps), m| (seconds + m.seconds, wall + m.wall, steps + m.steps))
    };
    let (full_seconds, full_wall, full_steps) = effort(full_runs);
    let _ = writeln!(summary, "{:<10} {:>10.2} {:>10.2} {:>12.0} {:>8}", "full", full_seconds, full_wall, full_steps, "1.000");
    for (tau, runs) in &all_runs[1..] {
        let tau = tau.clone().unwrap_or_default();
        if !args.tau.contains(&tau) {
            continue;
        }
        if let Some(earlier) = same_as.get(&tau) {
            let _ = writeln!(summary, "{}", same_netlist(&tau, earlier));
            continue;
        }
        let (seconds, wall, steps) = effort(runs);
        let _ = writeln!(summary, "{:<10} {:>10.2} {:>10.2} {:>12.0} {:>8.3}", format!("tau{tau}"), seconds, wall, steps, seconds / full_seconds);
    }

    // RANK FIDELITY
    let spice_sinks: Vec<(String, Option<(f64, String)>)> = full_runs
        .values()
        .next()
        .and_then(|points| points.get(&sink_label))
        .map(|m| m.sinks.clone())
        .ok_or_else(|| anyhow!("the full netlist has no run at {sink_label}"))?;
    let mut rows = fidelity("full", &full, &roles, &probes, &spice_sinks)?;
    for (tau, subckt) in &crunched_subckts {
        rows.extend(fidelity(tau, subckt, &roles, &probes, &spice_sinks)?);
    }
    let _ = writeln!(summary, "\nElmore rank fidelity against ngspice on the full netlist at {sink_label}: mean rank difference of each net's sinks");
    let mut nets: Vec<&String> = rows.iter().map(|r| &r.net).collect();
    nets.sort();
    nets.dedup();
    let mut head = format!("{:<14} {:>5} {:>8}", "net", "sinks", "full");
    for (_, tau) in &taus {
        head.push_str(&format!(" {:>8}", tau));
    }
    let _ = writeln!(summary, "{head}");
    for net in nets {
        let of = |tau: &str| rows.iter().find(|r| &r.net == net && r.tau == tau);
        let sinks = of("full").map(|r| r.sinks).unwrap_or(0);
        let mut line = format!("{:<14} {:>5}", net, sinks);
        for tau in std::iter::once("full").chain(taus.iter().map(|t| t.1.as_str())) {
            match of(tau) {
                Some(r) => line.push_str(&format!(" {:>8.3}", r.all)),
                None => line.push_str(&format!(" {:>8}", "-")),
            }
        }
        let _ = writeln!(summary, "{line}");
    }
    let mut fidelity_csv = csv::Writer::from_path(outputs.path("fidelity.csv")?)?;
    fidelity_csv.write_record(["tau", "net", "sinks", "mean_rank_difference", "slowest_rank_difference"])?;
    for r in &rows {
        fidelity_csv.write_record([r.tau.clone(), r.net.clone(), r.sinks.to_string(), format!("{:.4}", r.all), format!("{:.4}", r.slowest)])?;
    }
    fidelity_csv.flush()?;

    let _ = writeln!(summary, "\n{crosscheck_line}");
    let _ = writeln!(summary, "transients {total_transients}");
    outputs.write("summary.txt", &summary)?;
    outputs.note(summary.clone());
    println!("\n{summary}");

    // GATE
    let misses: Vec<&Pair> = pairs.iter().filter(|p| args.tau.contains(&p.tau) && !p.passes()).collect();
    if !misses.is_empty() {
        let w = worst(misses.iter().copied()).expect("misses exist");
        bail!(
            "{} of {} points of {} leave the bound of {pct} % or {} ps; worst {} {} {} at tau {} slew {} load {}: {:+.3} ps against {:.3} ps",
            misses.len(),
            pairs.iter().filter(|p| args.tau.contains(&p.tau)).count(),
            cell.name,
            method.offgrid.bound_ps,
            w.figure,
            w.arc,
            w.table,
            w.tau,
            w.slew,
            w.load,
            ps(w.error()),
            ps(w.bound)
        );
    }
    println!("wrote {}", out.display());
    Ok(())
}

fn nominal_point(grid: &HashMap<String, (f64, f64)>, label: &str) -> (f64, f64) {
    grid.get(label).copied().unwrap_or((f64::NAN, f64::NAN))
}

fn median(values: &[f64]) -> f64 {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    if n == 0 {
        return f64::NAN;
    }
    if n % 2 == 1 {
        sorted[n / 2]
    } else {
        (sorted[n / 2 - 1] + sorted[n / 2]) / 2.0
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair(full: f64, crunched: f64) -> Pair {
        Pair {
            tau: "8ps".into(),
            figure: "delay",
            arc: "Q".into(),
            table: "cell_rise".into(),
            slew: 0.1,
            load: 0.01,
            full,
            crunched,
            bound: offgrid::bound(full, 5.0, 2e-12),
        }
    }

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        assert!(pair(300e-12, 314.99e-12).passes());
        assert!(!pair(300e-12, 315.01e-12).passes());
        assert!(pair(300e-12, 285.01e-12).passes());
        assert!(!pair(300e-12, 284.99e-12).passes());
        assert!(pair(20e-12, 21.99e-12).passes());
        assert!(!pair(20e-12, 22.01e-12).passes());
        assert!(!pair(20e-12, 17.99e-12).passes());
    }

    #[test]
    fn worst_in_both_orders() {
        let small = pair(300e-12, 301e-12);
        let large = pair(20e-12, 18.5e-12);
        assert_eq!(worst([&small, &large]).unwrap().full, 20e-12);
        assert_eq!(worst([&large, &small]).unwrap().full, 20e-12);
        assert!(worst(std::iter::empty()).is_none());
    }

    fn measured(stages: &[(&str, &str, f64)]) -> Measured {
        Measured {
            edges: OutputEdges { rise_delay: 300e-12, fall_delay: 280e-12, rise_transition: 50e-12, fall_transition: 40e-12 },
            stages: stages.iter().map(|&(net, edge, delay)| Stage { net: net.into(), event: "CLK rise 1".into(), count: 1, edge: edge.into(), at: 1e-9, delay, crossing: 1 }).collect(),
            sinks: Vec::new(),
            sinks_from: None,
            seconds: 1.0,
            wall: 1.0,
            steps: 100.0,
        }
    }

    fn runs(m: Measured) -> Runs {
        let mut points = BTreeMap::new();
        points.insert("p".to_string(), m);
        let mut runs = Runs::new();
        runs.insert("Q".to_string(), points);
        runs
    }

    #[test]
    fn stages_pair_by_net_event_and_count() {
        let grid: HashMap<String, (f64, f64)> = [("p".to_string(), (0.1, 0.01))].into();
        let full = runs(measured(&[("n1", "rise", 40e-12)]));
        let crunched = runs(measured(&[("n1", "rise", 39e-12)]));
        let pairs = pair_up("8ps", &full, &crunched, &grid, 5.0, 2e-12).unwrap();
        assert_eq!(pairs.len(), 5);
        let stage = pairs.iter().find(|p| p.figure == "stage").unwrap();
        assert_eq!(stage.table, "n1 after CLK rise 1 #1");
        assert!((stage.error() + 1e-12).abs() < 1e-18);

        let extra = runs(measured(&[("n1", "rise", 39e-12), ("n2", "fall", 10e-12)]));
        let message = pair_up("8ps", &full, &extra, &grid, 5.0, 2e-12).unwrap_err().to_string();
        assert!(message.contains("n2 after CLK rise 1 #1 on the crunched netlist only"), "{message}");
        let lost = runs(measured(&[]));
        assert!(pair_up("8ps", &full, &lost, &grid, 5.0, 2e-12).unwrap_err().to_string().contains("on the full netlist only"));
        let turned = runs(measured(&[("n1", "fall", 39e-12)]));
        assert!(pair_up("8ps", &full, &turned, &grid, 5.0, 2e-12).is_err());
    }

    #[test]
    fn a_swing_on_the_other_side_of_an_input_edge_still_pairs() {
        let grid: HashMap<String, (f64, f64)> = [("p".to_string(), (0.1, 0.01))].into();
        let at = |event: &str, at: f64, delay: f64| Stage { net: "n1".into(), event: event.into(), count: 1, edge: "rise".into(), at, delay, crossing: 1 };

        // the full netlist swings 1 ps after D rises at 1.1 ns, the crunched one 1 ps before
        let mut full = runs(measured(&[]));
        full.get_mut("Q").unwrap().get_mut("p").unwrap().stages = vec![at("D rise 1", 1.1e-9, 1e-12)];
        let mut crunched = runs(measured(&[]));
        crunched.get_mut("Q").unwrap().get_mut("p").unwrap().stages = vec![at("CLK rise 1", 1e-9, 99e-12)];
        let pairs = pair_up("8ps", &full, &crunched, &grid, 5.0, 2e-12).unwrap();
        let stage = pairs.iter().find(|p| p.figure == "stage").unwrap();
        assert_eq!(stage.table, "n1 after D rise 1 #1");
        assert!((stage.full - 1e-12).abs() < 1e-18 && (stage.crunched + 1e-12).abs() < 1e-18, "{stage:?}");
        assert!((stage.error() + 2e-12).abs() < 1e-18);

        // a second swing on one side only
        crunched.get_mut("Q").unwrap().get_mut("p").unwrap().stages.push(at("D rise 1", 1.1e-9, 50e-12));
        let message = pair_up("8ps", &full, &crunched, &grid, 5.0, 2e-12).unwrap_err().to_string();
        assert!(message.contains("n1 after D rise 1 #1 on the crunched netlist only"), "{message}");
    }

    #[test]
    fn a_point_of_one_netlist_only_fails() {
        let grid: HashMap<String, (f64, f64)> = [("p".to_string(), (0.1, 0.01))].into();
        let full = runs(measured(&[]));
        let mut crunched = runs(measured(&[]));
        crunched.get_mut("Q").unwrap().insert("q".into(), measured(&[]));
        assert!(pair_up("8ps", &full, &crunched, &grid, 5.0, 2e-12).is_err());
        let mut other = Runs::new();
        other.insert("Q_N".to_string(), BTreeMap::new());
        assert!(pair_up("8ps", &full, &other, &grid, 5.0, 2e-12).is_err());
    }

    fn block(tau: &str) -> Vec<report::Histogram> {
        let errors = [-6.0, -3.2, -0.4, -2.9];
        let edges = report::fitted_edges(&errors).unwrap();
        FIGURES.iter().map(|figure| report::histogram(&format!("{figure} at tau {tau}"), &errors, &edges).unwrap()).collect()
    }

    #[test]
    fn each_histogram_title_printed_once() {
        let text = printed_histograms("1ps", None, &block("1ps"));
        for figure in FIGURES {
            let title = format!("{figure} at tau 1ps");
            assert_eq!(text.matches(&title).count(), 1, "{text}");
            assert!(text.contains(&format!("\n{title}, 4 points, bins in ps\n[-6, -5.5) ")), "{text}");
        }
        assert!(!text.contains("tau 8ps"), "{text}");
    }

    #[test]
    fn same_netlist_printed_as_one_line() {
        let text = printed_histograms("8ps", Some("1ps"), &block("8ps"));
        assert_eq!(text, "\ntau 8ps: the same netlist as tau 1ps\n");
        assert_eq!(same_netlist("30ps", "20ps"), "tau 30ps: the same netlist as tau 20ps");
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, -1.0, 2.0]), 2.0);
        assert_eq!(median(&[4.0, -1.0, 2.0, 1.0]), 1.5);
    }

    // SECOND MEASUREMENT

    /// One transient of clock-to-Q of Q at the first grid point and two batch runs of ngspice's
    /// `meas`, on the extracted sg13g2_dfrbp_1 of the crunch cases
    #[test]
    fn crosscheck_of_stage_and_sink_at_the_first_point() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        // the extracted case as necrun extract writes it, with the layout allowance on every device
        let mut case = parse_file(&root.join("tests/cases/crunch_dfrbp_1_magic.spice")).unwrap();
        case.subckts[0].set_pre_layout(1).unwrap();
        let folder = root.join("build/test-compare");
        std::fs::create_dir_all(&folder).unwrap();
        let netlist = folder.join("sg13g2_dfrbp_1.spice");
        std::fs::write(&netlist, crate::netlist::write_netlist(&case)).unwrap();
        let ctx = Context::at_netlist(root, "sg13g2_dfrbp_1", "tt", "test-compare", &netlist, "test-compare-crosscheck", Some(1), false).unwrap();
        let subckt = parse_file(&netlist).unwrap().subckts[0].clone();
        let probes = probes(&subckt, &Roles::from_cell(&ctx.cell)).unwrap();
        let arcs = run::arcs(&ctx.cell).unwrap();
        let first = (ctx.header.delay_index_1[0], ctx.header.delay_index_2[0]);
        let label = run::point_label(first.0, first.1);
        let runs = simulate(&ctx, &arcs[..1], &[first], &probes, true, &label).unwrap();

        let lines = stage_crosscheck(&ctx, &arcs[0], &runs, &probes).unwrap();
        println!("{lines}");
        let lines: Vec<&str> = lines.lines().collect();
        assert_eq!(lines.len(), 2);
        assert!(lines[0].starts_with("crosscheck of stage ") && lines[1].starts_with("crosscheck of sink "), "{lines:?}");
        assert!(lines.iter().all(|line| line.contains(&format!(" at {label}: necrun "))), "{lines:?}");
    }

    #[test]
    fn probes_of_a_flop_keep_their_roots_when_crunched() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let netlist = parse_file(&root.join("tests/cases/crunch_dfrbp_1_magic.spice")).unwrap();
        let cell = Cell::by_name(root, "sg13g2_dfrbp_1").unwrap();
        let roles = Roles::from_cell(&cell);
        let subckt = &netlist.subckts[0];
        let probes = probes(subckt, &roles).unwrap();
        assert!(probes.roots.iter().all(|(net, _)| net.starts_with("a_")), "{:?}", probes.roots);
        assert!(probes.roots.len() >= 10, "{:?}", probes.roots);
        let settings = Settings { tau: 30e-12, fill: 0, port_load: 0.3e-12, max_shorts: None };
        let crunched = rc::crunch_subckt(subckt, &roles, &settings).unwrap();
        let names = node_names(&crunched.subckt);
        for (net, node) in &probes.roots {
            assert!(names.contains(&node.to_ascii_lowercase()), "{net}: {node}");
        }
    }
}
