use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;
use std::collections::{BTreeMap, HashSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::config::Method;
use crate::elmore::{agreement, spice_delays};
use crate::netlist::{write_subckt, Element, Subckt};
use crate::rc::elmore;
use crate::rc::graph::TIE;
use crate::spice::{libngspice, Engine, EngineConfig, SolverOptions};

// PAPER SET-UP
// "Fidelity and Near-Optimality of Elmore-Based Routing Constructions", section 3, footnote 2

pub const SIDE_UM: i64 = 10_000;
pub const DRIVER_OHMS: f64 = 100.0;
pub const WIRE_OHMS_PER_UM: f64 = 0.03;
pub const WIRE_FARADS_PER_UM: f64 = 0.352e-15;
pub const SINK_FARADS: f64 = 15.3e-15;
pub const ROOT: &str = "source";

// SECTIONS

/// Longest pi section of a wire. A pi section keeps the first moment of the distributed line
/// at any length, so the length is set by the second moment. Two-pin nets up to 2 * SIDE_UM
/// long stay within SECTION_BOUND of the distributed line, worst (0.079 %) at one section of
/// the full 80 um.
pub const SECTION_UM: f64 = 80.0;
pub const SECTION_BOUND: f64 = 1e-3; // relative, on both moments

// LIMITS

pub const MIN_PINS: usize = 3; // two sinks at least, so that there is an order to rank
pub const MAX_PINS: usize = 64;
pub const MIN_NETS: usize = 2; // a spread over nets needs two
pub const MAX_NETS: usize = 1000;
pub const PLACEMENT_DRAWS: usize = 100; // per pin, before a net is given up

#[derive(Debug, Clone, clap::Args)]
pub struct StudyArgs {
    /// seed of the net generator
    #[arg(long)]
    pub seed: u64,
    /// nets of each size
    #[arg(long, default_value_t = 100)]
    pub nets: usize,
    /// net sizes in pins, source included
    #[arg(long, default_value = "4,5,7,9,17")]
    pub pins: String,
    /// folder for the nets, the per-sink table and the run's own ngspice cache
    #[arg(long, default_value = "build/study")]
    pub out: PathBuf,
    /// ngspice workers (default: the number of cores)
    #[arg(long)]
    pub workers: Option<usize>,
}

// GENERATOR

#[derive(Debug, Clone)]
pub struct SplitMix64 {
    state: u64,
}

impl SplitMix64 {
    pub fn new(seed: u64) -> SplitMix64 {
        SplitMix64 { state: seed }
    }

    pub fn next_u64(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in 0..bound from the high half of a 128-bit product
    pub fn below(&mut self, bound: u64) -> u64 {
        ((self.next_u64() as u128 * bound as u128) >> 64) as u64
    }
}

/// Seed of one net. Each net has a stream of its own, so a net does not change when the
/// study is run with other sizes or counts.
pub fn net_seed(seed: u64, pins: usize, index: usize) -> u64 {
    let study = SplitMix64::new(seed).next_u64();
    let size = SplitMix64::new(study ^ pins as u64).next_u64();
    SplitMix64::new(size ^ index as u64).next_u64()
}

/// Pins on a 1 um grid, the source first, and the spanning tree as (parent, child) pairs in
/// the order they were added
#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub pins: Vec<(i64, i64)>,
    pub edges: Vec<(usize, usize)>,
}

pub fn check_pins(pins: usize) -> Result<()> {
    if !(MIN_PINS..=MAX_PINS).contains(&pins) {
        bail!("a net must have {MIN_PINS} to {MAX_PINS} pins, source included, not {pins}");
    }
    Ok(())
}

pub fn check_nets(nets: usize) -> Result<()> {
    if !(MIN_NETS..=MAX_NETS).contains(&nets) {
        bail!("--nets must be {MIN_NETS} to {MAX_NETS}, not {nets}");
    }
    Ok(())
}

/// Net sizes from a list such as "4,5,7,9,17"
pub fn parse_pins(text: &str) -> Result<Vec<usize>> {
    let mut sizes = Vec::new();
    for word in text.split(',') {
        let word = word.trim();
        let pins: usize = word.parse().map_err(|_| anyhow!("--pins takes pin counts such as 4,5,7; {word:?} is not one"))?;
        check_pins(pins)?;
        if sizes.contains(&pins) {
            bail!("--pins names {pins} twice");
        }
        sizes.push(pins);
    }
    Ok(sizes)
}

pub fn manhattan(a: (i64, i64), b: (i64, i64)) -> i64 {
    (a.0 - b.0).abs() + (a.1 - b.1).abs()
}

/// Prim's minimum spanning tree from pin 0 under rectilinear length. Equal lengths go to the
/// outside pin with the least (x, y) and then to the inside pin with the least (x, y), so the
/// tree does not depend on the order in which the sinks are listed.
pub fn spanning_tree(pins: &[(i64, i64)]) -> Result<Vec<(usize, usize)>> {
    ensure!(!pins.is_empty(), "a net needs a source pin");
    for (k, pin) in pins.iter().enumerate() {
        if pins[..k].contains(pin) {
            bail!("two pins sit at ({}, {})", pin.0, pin.1);
        }
    }
    let mut inside = vec![false; pins.len()];
    inside[0] = true;
    let mut edges = Vec::with_capacity(pins.len() - 1);
    for _ in 1..pins.len() {
        let mut best: Option<((i64, (i64, i64), (i64, i64)), usize, usize)> = None;
        for from in (0..pins.len()).filter(|&k| inside[k]) {
            for to in (0..pins.len()).filter(|&k| !inside[k]) {
                let key = (manhattan(pins[from], pins[to]), pins[to], pins[from]);
                if best.as_ref().map_or(true, |(least, _, _)| key < *least) {
                    best = Some((key, from, to));
                }
            }
        }
        let (_, from, to) = best.expect("an outside pin is left");
        inside[to] = true;
        edges.push((from, to));
    }
    Ok(edges)
}

/// One net of the study, placed uniformly in the square and joined by its spanning tree
pub fn generate(seed: u64, pins: usize, index: usize) -> Result<Net> {
    check_pins(pins)?;
    let mut rng = SplitMix64::new(net_seed(seed, pins, index));
    let mut points: Vec<(i64, i64)> = Vec::with_capacity(pins);
    for _ in 0..pins * PLACEMENT_DRAWS {
        let point = (rng.below(SIDE_UM as u64 + 1) as i64, rng.below(SIDE_UM as u64 + 1) as i64);
        if !points.contains(&point) {
            points.push(point);
            if points.len() == pins {
                break;
            }
        }
    }
    ensure!(points.len() == pins, "net {index} of {pins} pins found no free grid point in {} draws", pins * PLACEMENT_DRAWS);
    let edges = spanning_tree(&points)?;
    Ok(Net { name: format!("net{pins:02}_{index:03}"), pins: points, edges })
}

// NETLIST

pub fn sink_name(pin: usize) -> String {
    format!("sink{pin:02}")
}

fn pin_node(pin: usize) -> String {
    if pin == 0 {
        ROOT.to_string()
    } else {
        sink_name(pin)
    }
}

pub fn sections(length_um: f64) -> usize {
    (length_um / SECTION_UM).ceil().max(1.0) as usize
}

/// The net as a subcircuit of R and C: ports source and sink01 on, one pi ladder an edge
pub fn subckt(net: &Net) -> Subckt {
    let mut ports = vec![ROOT.to_string()];
    ports.extend((1..net.pins.len()).map(sink_name));
    let mut elements = Vec::new();
    let mut farads: BTreeMap<String, f64> = BTreeMap::new();

    // WIRES
    for &(parent, child) in &net.edges {
        let length = manhattan(net.pins[parent], net.pins[child]) as f64;
        let count = sections(length);
        let ohms = WIRE_OHMS_PER_UM * length / count as f64;
        let half = WIRE_FARADS_PER_UM * length / count as f64 / 2.0;
        let mut from = pin_node(parent);
        for k in 1..=count {
            let to = if k == count { pin_node(child) } else { format!("w{child:02}_{k:03}") };
            elements.push(Element::Resistor { name: format!("R{child:02}_{k:03}"), a: from.clone(), b: to.clone(), ohms });
            *farads.entry(from).or_default() += half;
            *farads.entry(to.clone()).or_default() += half;
            from = to;
        }
    }

    // SINK LOADS
    for pin in 1..net.pins.len() {
        *farads.entry(sink_name(pin)).or_default() += SINK_FARADS;
    }
    for (node, value) in farads {
        elements.push(Element::Capacitor { name: format!("C{node}"), a: node, b: "0".into(), farads: value });
    }
    Subckt { name: net.name.clone(), ports, elements }
}

/// The paper's tree formula on the unsectioned tree with distributed edges,
/// t(n_i) = r_d C_root + sum of r_e (c_e / 2 + C_e), per sink in pin order
pub fn tree_elmore(net: &Net, driver_ohms: f64) -> Vec<(String, f64)> {
    let count = net.pins.len();
    let wire = |parent: usize, child: usize| manhattan(net.pins[parent], net.pins[child]) as f64;
    let mut below: Vec<f64> = (0..count).map(|pin| if pin == 0 { 0.0 } else { SINK_FARADS }).collect();
    for &(parent, child) in net.edges.iter().rev() {
        below[parent] += below[child] + WIRE_FARADS_PER_UM * wire(parent, child);
    }
    let mut delay = vec![0.0; count];
    delay[0] = driver_ohms * below[0];
    for &(parent, child) in &net.edges {
        let length = wire(parent, child);
        delay[child] = delay[parent] + WIRE_OHMS_PER_UM * length * (WIRE_FARADS_PER_UM * length / 2.0 + below[child]);
    }
    (1..count).map(|pin| (sink_name(pin), delay[pin])).collect()
}

// LINE MOMENTS

type Series = [f64; 3]; // coefficients of 1, s, s^2
type Chain = [[Series; 2]; 2]; // ABCD matrix

fn product(a: &Series, b: &Series) -> Series {
    [a[0] * b[0], a[0] * b[1] + a[1] * b[0], a[0] * b[2] + a[1] * b[1] + a[2] * b[0]]
}

fn sum(a: &Series, b: &Series) -> Series {
    [a[0] + b[0], a[1] + b[1], a[2] + b[2]]
}

fn cascade(a: &Chain, b: &Chain) -> Chain {
    let entry = |i: usize, j: usize| sum(&product(&a[i][0], &b[0][j]), &product(&a[i][1], &b[1][j]));
    [[entry(0, 0), entry(0, 1)], [entry(1, 0), entry(1, 1)]]
}

const ONE: Series = [1.0, 0.0, 0.0];
const ZERO: Series = [0.0, 0.0, 0.0];

fn series_resistor(ohms: f64) -> Chain {
    [[ONE, [ohms, 0.0, 0.0]], [ZERO, ONE]]
}

fn shunt_capacitor(farads: f64) -> Chain {
    [[ONE, ZERO], [[0.0, farads, 0.0], ONE]]
}

/// First and second moments (s and s^2) of the far-end voltage of a straight wire of
/// `length_um` driven through DRIVER_OHMS into SINK_FARADS. None gives the distributed
/// line in closed form, Some(n) a ladder of n pi sections.
pub fn line_moments(length_um: f64, sections: Option<usize>) -> (f64, f64) {
    let (r, c, rd, load) = (WIRE_OHMS_PER_UM * length_um, WIRE_FARADS_PER_UM * length_um, DRIVER_OHMS, SINK_FARADS);
    let (d1, d2) = match sections {
        None => (
            r * c / 2.0 + rd * c + (r + rd) * load,
            r * r * c * c / 24.0 + rd * r * c * c / 6.0 + r * r * c * load / 6.0 + rd * r * c * load / 2.0,
        ),
        Some(count) => {
            let count = count.max(1);
            let mut chain = series_resistor(rd);
            for _ in 0..count {
                chain = cascade(&chain, &shunt_capacitor(c / count as f64 / 2.0));
                chain = cascade(&chain, &series_resistor(r / count as f64));
                chain = cascade(&chain, &shunt_capacitor(c / count as f64 / 2.0));
            }
            // V_in / V_out = A + B s C_load
            let a = chain[0][0];
            let b = chain[0][1];
            (a[1] + load * b[0], a[2] + load * b[1])
        }
    };
    (d1, d1 * d1 - d2)
}

// STATISTICS

pub fn mean(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "a mean needs at least one value");
    ensure!(values.iter().all(|v| v.is_finite()), "a value to average is not a number");
    Ok(values.iter().sum::<f64>() / values.len() as f64)
}

/// Sample standard deviation, n - 1 in the denominator
pub fn std_dev(values: &[f64]) -> Result<f64> {
    ensure!(values.len() >= 2, "a standard deviation needs at least two values, not {}", values.len());
    let centre = mean(values)?;
    let squares: f64 = values.iter().map(|v| (v - centre).powi(2)).sum();
    Ok((squares / (values.len() - 1) as f64).sqrt())
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= TIE * a.abs().max(b.abs())
}

/// Rank of each value, 1 for the largest. Values within 1e-12 relative share the mean of
/// the places they fill, so 5, 3, 3, 1 rank 1, 2.5, 2.5, 4.
pub fn ranks(values: &[f64]) -> Result<Vec<f64>> {
    ensure!(values.iter().all(|v| v.is_finite()), "a value to rank is not a number");
    Ok(values
        .iter()
        .map(|&v| {
            let above = values.iter().filter(|&&w| w > v && !same(v, w)).count();
            let level = values.iter().filter(|&&w| same(v, w)).count();
            above as f64 + (level as f64 + 1.0) / 2.0
        })
        .collect())
}

/// |rank under a - rank under b| of every item
pub fn rank_differences(a: &[f64], b: &[f64]) -> Result<Vec<f64>> {
    ensure!(a.len() == b.len(), "two orderings of {} and {} items", a.len(), b.len());
    Ok(ranks(a)?.iter().zip(ranks(b)?).map(|(x, y)| (x - y).abs()).collect())
}

/// Indices of the `count` largest values, largest first, ties to the lower index
pub fn slowest(values: &[f64], count: usize) -> Vec<usize> {
    let mut order: Vec<usize> = (0..values.len()).collect();
    order.sort_by(|&i, &j| values[j].total_cmp(&values[i]).then(i.cmp(&j)));
    order.truncate(count);
    order
}

/// Mean rank difference of one net over all sinks, at the slowest sink by Elmore and
/// over the three slowest sinks by Elmore
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RankSummary {
    pub all: f64,
    pub slowest: f64,
    pub three_slowest: f64,
}

pub fn rank_summary(elmore: &[f64], spice: &[f64]) -> Result<RankSummary> {
    let differences = rank_differences(elmore, spice)?;
    let over = |picked: Vec<usize>| mean(&picked.iter().map(|&k| differences[k]).collect::<Vec<_>>());
    Ok(RankSummary { all: mean(&differences)?, slowest: over(slowest(elmore, 1))?, three_slowest: over(slowest(elmore, 3))? })
}

// RESULTS

#[derive(Debug, Clone, PartialEq)]
pub struct SinkRow {
    pub net: String,
    pub pins: usize,
    pub sink: String,
    pub elmore: f64, // seconds
    pub spice: f64,  // seconds
}

impl SinkRow {
    pub fn ratio(&self) -> f64 {
        self.spice / self.elmore
    }
}

/// Pairs the Elmore and ngspice delays of one net by sink. A sink missing from either side,
/// a sink named twice or a delay that is not a positive number fails.
pub fn join(net: &str, pins: usize, elmore: &[(String, f64)], spice: &[(String, f64)]) -> Result<Vec<SinkRow>> {
    ensure!(elmore.len() == pins - 1, "{net}: {} Elmore delays for {} sinks", elmore.len(), pins - 1);
    ensure!(spice.len() == elmore.len(), "{net}: {} ngspice delays for {} sinks", spice.len(), elmore.len());
    let mut seen = HashSet::new();
    let mut rows = Vec::new();
    for (sink, value) in elmore {
        ensure!(seen.insert(sink.to_ascii_lowercase()), "{net}: sink {sink} is named twice");
        let mut found = spice.iter().filter(|(name, _)| name.eq_ignore_ascii_case(sink));
        let Some((_, measured)) = found.next() else {
            bail!("{net}: no ngspice delay for sink {sink}");
        };
        ensure!(found.next().is_none(), "{net}: two ngspice delays for sink {sink}");
        for (what, delay) in [("Elmore", *value), ("ngspice", *measured)] {
            ensure!(delay.is_finite() && delay > 0.0, "{net}: {what} delay of {sink} is {delay:e} s");
        }
        rows.push(SinkRow { net: net.to_string(), pins, sink: sink.clone(), elmore: *value, spice: *measured });
    }
    Ok(rows)
}

#[derive(Debug, Clone, PartialEq)]
pub struct RatioRow {
    pub pins: usize,
    pub nets: usize,
    pub sinks: usize,
    pub mean: f64,
    pub std_dev: f64,
    /// over the slowest sink by Elmore of each net
    pub slowest_mean: f64,
    pub slowest_std_dev: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct RankRow {
    pub pins: usize,
    pub nets: usize,
    pub ranks: RankSummary,
}

/// Rows of each net in order of first appearance
fn by_net(rows: &[SinkRow]) -> Vec<Vec<&SinkRow>> {
    let mut nets: Vec<Vec<&SinkRow>> = Vec::new();
    for row in rows {
        match nets.iter_mut().find(|net| net[0].net == row.net) {
            Some(net) => net.push(row),
            None => nets.push(vec![row]),
        }
    }
    nets
}

fn of_size(rows: &[SinkRow], pins: usize) -> Result<Vec<SinkRow>> {
    let picked: Vec<SinkRow> = rows.iter().filter(|r| r.pins == pins).cloned().collect();
    ensure!(!picked.is_empty(), "no net of {pins} pins has a result");
    Ok(picked)
}

/// SPICE-to-Elmore ratio over every sink of every net of each size, and over the slowest
/// sink by Elmore of each net
pub fn ratio_rows(rows: &[SinkRow], sizes: &[usize]) -> Result<Vec<RatioRow>> {
    sizes
        .iter()
        .map(|&pins| {
            let picked = of_size(rows, pins)?;
            let ratios: Vec<f64> = picked.iter().map(SinkRow::ratio).collect();
            let nets = by_net(&picked);
            let slowest_ratios: Vec<f64> = nets
                .iter()
                .map(|net| net[slowest(&net.iter().map(|r| r.elmore).collect::<Vec<_>>(), 1)[0]].ratio())
                .collect();
            Ok(RatioRow {
                pins,
                nets: nets.len(),
                sinks: ratios.len(),
                mean: mean(&ratios)?,
                std_dev: std_dev(&ratios)?,
                slowest_mean: mean(&slowest_ratios)?,
                slowest_std_dev: std_dev(&slowest_ratios)?,
            })
        })
        .collect()
}

/// Net means of the rank summary for each size
pub fn rank_rows(rows: &[SinkRow], sizes: &[usize]) -> Result<Vec<RankRow>> {
    sizes
        .iter()
        .map(|&pins| {
            let picked = of_size(rows, pins)?;
            let mut summaries = Vec::new();
            for net in by_net(&picked) {
                let elmore: Vec<f64> = net.iter().map(|r| r.elmore).collect();
                let spice: Vec<f64> = net.iter().map(|r| r.spice).collect();
                summaries.push(rank_summary(&elmore, &spice)?);
            }
            let column = |pick: fn(&RankSummary) -> f64| mean(&summaries.iter().map(pick).collect::<Vec<_>>());
            Ok(RankRow {
                pins,
                nets: summaries.len(),
                ranks: RankSummary { all: column(|s| s.all)?, slowest: column(|s| s.slowest)?, three_slowest: column(|s| s.three_slowest)? },
            })
        })
        .collect()
}

pub fn tables(ratios: &[RatioRow], ranks: &[RankRow]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "Table 1. SPICE-to-Elmore delay ratio over every sink and at the slowest sink of each net\n");
    let _ = writeln!(text, "| pins | nets | sinks | mean ratio | std. dev. | std. dev. / mean | slowest: mean | slowest: std. dev. / mean |");
    let _ = writeln!(text, "|---:|---:|---:|---:|---:|---:|---:|---:|");
    for row in ratios {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.4} | {:.4} | {:.1} % | {:.4} | {:.1} % |",
            row.pins,
            row.nets,
            row.sinks,
            row.mean,
            row.std_dev,
            100.0 * row.std_dev / row.mean,
            row.slowest_mean,
            100.0 * row.slowest_std_dev / row.slowest_mean
        );
    }
    let _ = writeln!(text, "\nTable 2. Mean difference between sink ranks under Elmore and under SPICE\n");
    let _ = writeln!(text, "| pins | nets | all sinks | slowest sink | three slowest sinks |");
    let _ = writeln!(text, "|---:|---:|---:|---:|---:|");
    for row in ranks {
        let _ = writeln!(text, "| {} | {} | {:.3} | {:.3} | {:.3} |", row.pins, row.nets, row.ranks.all, row.ranks.slowest, row.ranks.three_slowest);
    }
    text
}

// RUN

struct NetResult {
    rows: Vec<SinkRow>,
    sections: usize,
    gap: f64,
}

fn study_net(engine: &Engine, net: &Net, subckt: &Subckt) -> Result<NetResult> {
    let moments = elmore(subckt, ROOT, DRIVER_OHMS)?;
    for row in &moments {
        agreement(row)?;
    }
    let elmore_delays: Vec<(String, f64)> = moments.iter().map(|row| (row.node.clone(), row.moment)).collect();
    let key = format!("study/{}", net.name);
    let measured = spice_delays(engine, subckt, ROOT, DRIVER_OHMS, None, &key)?;

    // SECTIONED AGAINST DISTRIBUTED
    let mut gap: f64 = 0.0;
    for (sink, closed) in tree_elmore(net, DRIVER_OHMS) {
        let Some((_, moment)) = elmore_delays.iter().find(|(name, _)| *name == sink) else {
            bail!("no first moment at {sink}");
        };
        let relative = (moment - closed).abs() / closed;
        ensure!(
            relative <= SECTION_BOUND,
            "first moment at {sink} is {:.6} ps against {:.6} ps on the distributed tree",
            moment * 1e12,
            closed * 1e12
        );
        gap = gap.max(relative);
    }

    let rows = join(&net.name, net.pins.len(), &elmore_delays, &measured)?;
    let sections = subckt.elements.iter().filter(|e| matches!(e, Element::Resistor { .. })).count();
    Ok(NetResult { rows, sections, gap })
}

/// Every sink row of a set of nets, the pi sections they hold and the largest relative gap
/// between the first moment of a sectioned net and the tree formula on the distributed one
#[derive(Debug, Clone)]
pub struct Simulated {
    pub rows: Vec<SinkRow>,
    pub sections: usize,
    pub gap: f64,
}

/// Elmore and ngspice delays of every net, `workers` nets at a time. One failed net fails
/// the whole set, and every failed net is named.
pub fn simulate(engine: &Engine, nets: &[(Net, Subckt)], workers: usize) -> Result<Simulated> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers.max(1)).build().context("cannot start the net pool")?;
    let results: Vec<Result<NetResult>> = pool.install(|| nets.par_iter().map(|(net, subckt)| study_net(engine, net, subckt)).collect());
    let mut simulated = Simulated { rows: Vec::new(), sections: 0, gap: 0.0 };
    let mut failed = Vec::new();
    for ((net, _), result) in nets.iter().zip(results) {
        match result {
            Ok(result) => {
                simulated.rows.extend(result.rows);
                simulated.sections += result.sections;
                simulated.gap = simulated.gap.max(result.gap);
            }
            Err(error) => failed.push(format!("{}: {error:#}", net.name)),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} nets failed\n{}", failed.len(), nets.len(), failed.join("\n"));
    }
    Ok(simulated)
}

/// An engine for R and C decks in `out`, with its own run folders and cache. The decks need
/// nothing from the kit, so the engine gets an empty init file in place of the kit's.
pub fn rc_engine(out: &Path, workers: usize, solver: SolverOptions) -> Result<Engine> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let spiceinit = out.join("rc.spiceinit");
    write(&spiceinit, "* R and C decks only\n")?;
    let config = EngineConfig {
        workers,
        run_dir: out.join("run"),
        cache_dir: out.join("cache"),
        retry_failed: false,
        solver,
        spiceinit,
        libngspice: libngspice()?,
    };
    Engine::new(config).context("cannot start ngspice")
}

fn sink_table(rows: &[SinkRow]) -> Result<String> {
    let mut text = String::from("net,pins,sink,elmore_s,spice_s,ratio,elmore_rank,spice_rank\n");
    for net in by_net(rows) {
        let elmore_ranks = ranks(&net.iter().map(|r| r.elmore).collect::<Vec<_>>())?;
        let spice_ranks = ranks(&net.iter().map(|r| r.spice).collect::<Vec<_>>())?;
        for (k, row) in net.iter().enumerate() {
            writeln!(
                text,
                "{},{},{},{:e},{:e},{:.6},{},{}",
                row.net,
                row.pins,
                row.sink,
                row.elmore,
                row.spice,
                row.ratio(),
                elmore_ranks[k],
                spice_ranks[k]
            )?;
        }
    }
    Ok(text)
}

fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

pub fn run(args: &StudyArgs) -> Result<()> {
    let sizes = parse_pins(&args.pins)?;
    check_nets(args.nets)?;
    let workers = args.workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    ensure!(workers >= 1, "--workers must be 1 or more");
    let root = crate::project::working_root("study")?;
    let method = Method::load(&root)?;
    let out = root.join(&args.out);
    let net_dir = out.join("nets");
    std::fs::create_dir_all(&net_dir).with_context(|| format!("cannot create {}", net_dir.display()))?;

    // NETS
    let mut nets = Vec::new();
    for &pins in &sizes {
        for index in 0..args.nets {
            let net = generate(args.seed, pins, index)?;
            let subckt = subckt(&net);
            write(&net_dir.join(format!("{}.spice", net.name)), &write_subckt(&subckt))?;
            nets.push((net, subckt));
        }
    }

    // SIMULATION
    let engine = rc_engine(&out, workers, method.solver.clone())?;
    let simulated = simulate(&engine, &nets, workers)?;
    let rows = simulated.rows;

    // TABLES
    let text = tables(&ratio_rows(&rows, &sizes)?, &rank_rows(&rows, &sizes)?);
    write(&out.join("sinks.csv"), &sink_table(&rows)?)?;
    write(&out.join("tables.md"), &text)?;
    println!("necrun study --seed {} --nets {} --pins {}", args.seed, args.nets, args.pins);
    println!("nets: {}, sinks: {}, pi sections: {}, transients: {}", nets.len(), rows.len(), simulated.sections, engine.transient_count());
    println!("largest gap between the sectioned first moment and the distributed tree formula: {:.2e}", simulated.gap);
    println!();
    print!("{text}");
    Ok(())
}
