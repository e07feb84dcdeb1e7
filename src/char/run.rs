use super::constraint::{Tables, Tracer};
use super::ctoq::{self, GridPoint, OutputEdges, Timing};
use super::latch::{self, LatchArc};
use super::offgrid::{self, Miss};
use super::pincap::{self, PinCap};
use super::setuphold::{self, Kind, Target};
use super::states::{self, SideState};
use super::CharArgs;
use crate::cell::Cell;
use crate::liberty::{self, CellModel, PinModel, StateGroup, Table, TimingGroup};
use crate::outputs::Outputs;
use crate::spice::{Bench, MeasureError, Outcome, Point, Waves};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

pub use super::context::{netlist_path, Context};

/// Rounds of index refinement after the first off-grid check
const REFINE_ROUNDS: usize = 2;

/// A point stopped by timestep too small is run once more at this share of its print step, and so of its largest step
const RETRY_STEP: f64 = 0.9;
pub const RETRY_SUFFIX: &str = "-retry";

fn outcome_word<R>(outcome: &Outcome<R>) -> &'static str {
    match outcome {
        Outcome::Pass(_) => "pass",
        Outcome::Fail(_) => "fail",
        Outcome::Error(_) => "error",
    }
}

/// One delay arc: an output and the pin whose edge it follows
#[derive(Debug, Clone, PartialEq)]
pub struct TimingArc {
    pub output: String,
    pub related: String,
    pub kind: ArcKind,
    /// the output falls on the first edge (Q_N)
    pub inverting: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ArcKind {
    Clock,
    Latch(LatchArc),
}

impl TimingArc {
    /// Name in tables and reports: the output alone for a flop, output and related pin for a latch
    pub fn label(&self) -> String {
        match self.kind {
            ArcKind::Clock => self.output.clone(),
            ArcKind::Latch(_) => format!("{}/{}", self.output, self.related),
        }
    }
}

/// Clock-to-Q of every output of a flop; enable-to-Q and D-to-Q of every output of a latch
pub fn arcs(cell: &Cell) -> Result<Vec<TimingArc>> {
    let mut arcs = Vec::new();
    for pin in cell.outputs() {
        let output = pin.name.clone();
        let inverting = pin.function.as_deref() == Some("IQN");
        if cell.kind == "latch" {
            for kind in [LatchArc::Enable, LatchArc::Data] {
                let related = latch::related_pin(cell, kind).ok_or_else(|| anyhow!("{} has no pin for its {kind:?} arc", cell.name))?;
                arcs.push(TimingArc { output: output.clone(), related, kind: ArcKind::Latch(kind), inverting });
            }
        } else {
            let clock = cell.clock_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("no clock pin"))?;
            arcs.push(TimingArc { output, related: clock, kind: ArcKind::Clock, inverting });
        }
    }
    Ok(arcs)
}

/// The waveform times of one point of an arc
#[derive(Debug, Clone, Copy)]
pub enum ArcTiming {
    Flop(Timing),
    Latch(latch::Timing),
}

impl ArcTiming {
    pub fn tstop(&self) -> f64 {
        match self {
            ArcTiming::Flop(t) => t.tstop,
            ArcTiming::Latch(t) => t.tstop,
        }
    }
}

/// One arc in one side state at its points: the bench, the ngspice points and their timings
pub struct Plan {
    pub arc: TimingArc,
    pub state: Option<SideState>,
    /// the arc and state in messages, for example Q or Q/D or Q in D@SCD=0,SCE=0
    pub name: String,
    /// the bench in the cache's measurement names, for example ctoq-Q or CLK-to-Q
    pub bench_name: String,
    pub bench: Bench,
    pub points: Vec<Point>,
    pub timings: HashMap<String, ArcTiming>,
}

impl Plan {
    pub fn timing(&self, point: &Point) -> &ArcTiming {
        let label = point.label.strip_suffix(RETRY_SUFFIX).unwrap_or(&point.label);
        &self.timings[label]
    }
}

/// The side states of an arc: those of the cell's function for a flop, one plain state for a latch
pub fn states(ctx: &Context, arc: &TimingArc) -> Result<Vec<Option<SideState>>> {
    match arc.kind {
        ArcKind::Clock => Ok(states::clock_states(&ctx.cell, None)?.into_iter().map(Some).collect()),
        ArcKind::Latch(_) => Ok(vec![None]),
    }
}

/// Label of a grid point, slew and load in library units
pub fn point_label(slew: f64, load: f64) -> String {
    format!("slew{slew:.6}_load{load:.6}")
}

/// The bench and points of an arc in one side state, slew and load in library units
pub fn plan(ctx: &Context, arc: &TimingArc, state: Option<&SideState>, points: &[(f64, f64)]) -> Result<Plan> {
    let vdd = ctx.corner.vdd;
    let at = |slew: f64, load: f64| GridPoint { slew: slew * ctx.time_unit(), load: load * ctx.cap_unit() };

    // the deck is written at the first point of the kit's index, so one bench key always has one deck text
    let reference = at(ctx.header.delay_index_1[0], ctx.header.delay_index_2[0]);
    let mut timings = HashMap::new();
    let mut spice_points = Vec::new();
    let (name, bench_name, bench) = match (arc.kind, state) {
        (ArcKind::Clock, Some(state)) => {
            let label = state.label();
            let bench_name = if label.is_empty() { format!("ctoq-{}", arc.output) } else { format!("ctoq-{}-{label}", arc.output) };
            let name = if label.is_empty() { arc.output.clone() } else { format!("{} in {label}", arc.output) };
            let title = if label.is_empty() { format!("clock-to-Q of {} at {}", ctx.cell.name, arc.output) } else { format!("clock-to-Q of {} at {} in {label}", ctx.cell.name, arc.output) };
            let first = ctoq::timing(&ctx.thresholds, vdd, reference);
            let bench = ctoq::flop_bench(&ctx.cell, &ctx.ports, ctx.deck(&title), ctx.key(&bench_name), &ctx.corner.name, vdd, &arc.output, &first, reference.load, state)?;
            for &(slew, load) in points {
                let point = at(slew, load);
                let timing = ctoq::timing(&ctx.thresholds, vdd, point);
                let label = point_label(slew, load);
                spice_points.push(ctoq::flop_point(&ctx.cell, label.clone(), &arc.output, &timing, point.load, state));
                timings.insert(label, ArcTiming::Flop(timing));
            }
            (name, bench_name, bench)
        }
        (ArcKind::Latch(kind), None) => {
            let active_low = ctx.cell.enable_active_low();
            let bench_name = format!("{}-to-{}", arc.related, arc.output);
            let first = latch::timing(kind, &ctx.thresholds, vdd, active_low, reference);
            let title = format!("{bench_name} of {}", ctx.cell.name);
            let bench = latch::latch_bench(&ctx.cell, &ctx.ports, ctx.deck(&title), ctx.key(&bench_name), &ctx.corner.name, vdd, &arc.output, &first, reference.load)?;
            for &(slew, load) in points {
                let point = at(slew, load);
                let timing = latch::timing(kind, &ctx.thresholds, vdd, active_low, point);
                let label = point_label(slew, load);
                spice_points.push(latch::latch_point(&ctx.cell, kind, label.clone(), &arc.output, &timing, point.load));
                timings.insert(label, ArcTiming::Latch(timing));
            }
            (arc.label(), bench_name, bench)
        }
        (ArcKind::Clock, None) => bail!("a flop arc needs a side state"),
        (ArcKind::Latch(_), Some(_)) => bail!("a latch arc has no side states"),
    };
    Ok(Plan { arc: arc.clone(), state: state.cloned(), name, bench_name, bench, points: spice_points, timings })
}

/// Both output edges of one run of a plan
pub fn measure_edges(ctx: &Context, plan: &Plan, point: &Point, waves: &Waves) -> Result<OutputEdges, MeasureError> {
    let vdd = ctx.corner.vdd;
    let arc = &plan.arc;
    match plan.timing(point) {
        ArcTiming::Flop(timing) => ctoq::measure_flop(waves, &arc.related, &arc.output, timing, &ctx.thresholds, vdd, arc.inverting),
        ArcTiming::Latch(timing) => latch::measure_latch(waves, &arc.related, &arc.output, timing, &ctx.thresholds, vdd, arc.inverting),
    }
}

/// Simulates an arc at the given points, slew and load in library units, in every side state, and
/// keeps the slowest state of each figure. Any point that does not pass fails the run.
pub fn simulate(ctx: &Context, arc: &TimingArc, points: &[(f64, f64)]) -> Result<Vec<OutputEdges>> {
    if points.is_empty() {
        return Ok(Vec::new());
    }
    let mut slowest: Option<Vec<OutputEdges>> = None;
    for state in states(ctx, arc)? {
        let plan = plan(ctx, arc, state.as_ref(), points)?;
        let what = if arc.kind == ArcKind::Clock { "clock-to-Q".to_string() } else { plan.bench_name.clone() };
        let measurement = ctx.measurement(&plan.bench_name);
        let edges = run_points(ctx, &plan.name, &what, &plan.bench, &plan.points, &measurement, |point, waves| measure_edges(ctx, &plan, point, waves))?;
        slowest = Some(match slowest {
            None => edges,
            Some(before) => before.iter().zip(&edges).map(|(a, b)| slower(a, b)).collect(),
        });
    }
    slowest.ok_or_else(|| anyhow!("arc {} has no side state", arc.label()))
}

/// The larger delay and the larger transition of each edge
pub fn slower(a: &OutputEdges, b: &OutputEdges) -> OutputEdges {
    OutputEdges {
        rise_delay: a.rise_delay.max(b.rise_delay),
        fall_delay: a.fall_delay.max(b.fall_delay),
        rise_transition: a.rise_transition.max(b.rise_transition),
        fall_transition: a.fall_transition.max(b.fall_transition),
    }
}

/// Runs the points of one bench. ngspice in control mode can stop a few 1e-22 s short of a source
/// breakpoint with timestep too small, so such a point is run once more at a shorter print step;
/// the retry is a run of its own. Gives every outcome and the retried points with their new outcome.
pub fn run_with_retry<R, M>(ctx: &Context, bench: &Bench, spice_points: &[Point], measurement: &str, measure: &M) -> (Vec<Outcome<R>>, Vec<(usize, &'static str)>)
where
    R: serde::Serialize + serde::de::DeserializeOwned + Send,
    M: Fn(&Point, &Waves) -> Result<R, MeasureError> + Sync,
{
    let mut outcomes = ctx.engine.run(bench, spice_points, measurement, measure);
    let stalled: Vec<usize> = outcomes.iter().enumerate().filter(|(_, o)| matches!(o, Outcome::Error(r) if r.contains("Timestep too small"))).map(|(k, _)| k).collect();
    let mut retried = Vec::new();
    if !stalled.is_empty() {
        let retries: Vec<_> = stalled
            .iter()
            .map(|&k| {
                let mut point = spice_points[k].clone();
                point.label.push_str(RETRY_SUFFIX);
                point.tstep *= RETRY_STEP;
                point
            })
            .collect();
        let again = ctx.engine.run(bench, &retries, measurement, measure);
        for (&k, outcome) in stalled.iter().zip(again) {
            retried.push((k, outcome_word(&outcome)));
            outcomes[k] = outcome;
        }
    }
    (outcomes, retried)
}

/// Runs the points of one bench, retries those that stopped at a breakpoint and fails on any point that did not pass
pub fn run_points<R, M>(ctx: &Context, name: &str, what: &str, bench: &Bench, spice_points: &[Point], measurement: &str, measure: M) -> Result<Vec<R>>
where
    R: serde::Serialize + serde::de::DeserializeOwned + Send,
    M: Fn(&Point, &Waves) -> Result<R, MeasureError> + Sync,
{
    let (outcomes, retried) = run_with_retry(ctx, bench, spice_points, measurement, &measure);
    for (k, word) in retried {
        println!("{name} {}: timestep too small, rerun at {} of the step: {word}", spice_points[k].label, RETRY_STEP);
    }

    let mut edges = Vec::new();
    let mut failures = Vec::new();
    for (outcome, point) in outcomes.into_iter().zip(spice_points) {
        let label = &point.label;
        match outcome {
            Outcome::Pass(value) => edges.push(value),
            Outcome::Fail(reason) => failures.push(format!("{label}: fail: {reason}")),
            Outcome::Error(reason) => failures.push(format!("{label}: error: {reason}")),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} {what} points of {name} did not pass:\n  {}", failures.len(), spice_points.len(), failures.join("\n  "));
    }
    Ok(edges)
}

/// The four tables of one output on a grid, in library units
pub fn tables(ctx: &Context, slews: &[f64], loads: &[f64], edges: &[OutputEdges]) -> [Table; 4] {
    let unit = ctx.time_unit();
    let pick = |f: &dyn Fn(&OutputEdges) -> f64| Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: (0..slews.len()).map(|i| (0..loads.len()).map(|j| f(&edges[i * loads.len() + j]) / unit).collect()).collect(),
    };
    [pick(&|e| e.rise_delay), pick(&|e| e.fall_delay), pick(&|e| e.rise_transition), pick(&|e| e.fall_transition)]
}

pub const TABLE_NAMES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

pub struct Characterised {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub tables: Vec<(TimingArc, [Table; 4])>,
    pub offgrid: Vec<Miss>,
    pub caps: Vec<(String, PinCap)>,
    pub crosscheck: super::crosscheck::Crosscheck,
    /// setup and hold of every data pin, empty when they were not asked for
    pub constraints: Vec<PinConstraints>,
}

pub fn characterise(ctx: &Context, constraints: bool) -> Result<Characterised> {
    let mut slews = offgrid::merge(&ctx.header.delay_index_1, &ctx.method.char.extra_slew);
    let mut loads = offgrid::merge(&ctx.header.delay_index_2, &ctx.method.char.extra_load);
    let arcs = arcs(&ctx.cell)?;
    let (pct, floor) = (ctx.method.offgrid.bound_pct, ctx.method.offgrid.bound_ps * 1e-12 / ctx.time_unit());

    let mut round = 0;
    let unit = ctx.time_unit();
    let (tables, misses) = loop {
        let grid: Vec<(f64, f64)> = slews.iter().flat_map(|&s| loads.iter().map(move |&l| (s, l))).collect();
        let mut tables = Vec::new();
        let mut misses = Vec::new();
        for arc in &arcs {
            let edges = simulate(ctx, arc, &grid)?;
            let output_tables = tables_of(ctx, &slews, &loads, &edges);
            let names: Vec<String> = TABLE_NAMES.iter().map(|name| format!("{}/{name}", arc.label())).collect();
            misses.extend(offgrid::check(&names, &output_tables, pct, floor, |points| {
                let edges = simulate(ctx, arc, points)?;
                Ok(edges.iter().map(|e| vec![e.rise_delay / unit, e.fall_delay / unit, e.rise_transition / unit, e.fall_transition / unit]).collect())
            })?);
            tables.push((arc.clone(), output_tables));
        }
        if misses.iter().all(Miss::passes) || round == REFINE_ROUNDS {
            break (tables, misses);
        }
        let (xs, ys) = offgrid::refinement(&misses, &slews, &loads)?;
        let failing: Vec<&Miss> = misses.iter().filter(|m| !m.passes()).collect();
        println!("off-grid round {}: {} points miss; adding {} slews and {} loads", round + 1, failing.len(), xs.len(), ys.len());
        for miss in &failing {
            println!("  {}", describe(ctx, miss));
        }
        slews = offgrid::merge(&slews, &xs);
        loads = offgrid::merge(&loads, &ys);
        round += 1;
    };

    let caps = capacitance(ctx, &slews)?;
    let crosscheck = super::crosscheck::run(ctx, &arcs[0], slews[slews.len() / 2], loads[loads.len() / 2])?;
    let constraints = if constraints { characterise_constraints(ctx)? } else { Vec::new() };
    Ok(Characterised { slews, loads, tables, offgrid: misses, caps, crosscheck, constraints })
}

// SETUP AND HOLD OF THE DATA PINS

/// Setup and hold of one data pin, the worst of its side states at every point
pub struct PinConstraints {
    pub clock: String,
    pub tables: Tables,
    /// errors in percent against the kit's tables of the pin, or the reason they could not be taken
    pub kit_errors: Result<Vec<f64>, String>,
}

impl PinConstraints {
    pub fn pin(&self) -> &str {
        &self.tables.pin
    }

    /// Every off-grid point within its bound; a check with no point does not pass
    pub fn passes_offgrid(&self) -> bool {
        !self.tables.offgrid.is_empty() && self.tables.offgrid.iter().all(Miss::passes)
    }

    pub fn kit_median(&self) -> Result<f64, String> {
        let errors = self.kit_errors.clone()?;
        crate::kitcompare::median(errors).map_err(|error| format!("{error:#}"))
    }

    /// Written into the library only when its off-grid check passes and its median against the
    /// kit is within the bound of an extracted netlist; the tables stay in the CSV either way
    pub fn written(&self) -> bool {
        self.passes_offgrid() && within_kit_bound(self.kit_median().ok())
    }
}

/// The inputs with setup and hold: data, scan data and scan enable of a flop, data of a latch
pub fn constrained_pins(cell: &Cell) -> Result<Vec<String>> {
    let roles = Kind::of(cell)?.data_roles();
    let pins: Vec<String> = cell.inputs().filter(|p| p.role.as_deref().is_some_and(|r| roles.contains(&r))).map(|p| p.name.clone()).collect();
    if pins.is_empty() {
        bail!("{} has no data pin", cell.name);
    }
    Ok(pins)
}

/// Every side state of every constrained pin against the cell's clock or enable, the states that
/// `necrun contour --data PIN` traces, so that both commands share their cached runs
pub fn constraint_targets(cell: &Cell) -> Result<Vec<(String, Vec<Target>)>> {
    let mut out = Vec::new();
    for pin in constrained_pins(cell)? {
        let targets = setuphold::targets(cell, Some(&pin), None)?;
        out.push((pin, targets));
    }
    Ok(out)
}

/// The constraint tables of every data pin, each with its off-grid check and its comparison with the kit
pub fn characterise_constraints(ctx: &Context) -> Result<Vec<PinConstraints>> {
    let liberty = ctx.kit.liberty(&ctx.corner.liberty);
    let mut out = Vec::new();
    for (pin, targets) in constraint_targets(&ctx.cell)? {
        let states = if targets.len() == 1 { "one side state".to_string() } else { format!("{} side states", targets.len()) };
        println!("setup and hold of {pin} against {} in {states}", targets[0].clock);
        let tracers: Vec<Tracer> = targets.iter().map(|t| Tracer::for_target(ctx, t.clone())).collect::<Result<_>>()?;
        let tables = super::constraint::characterise(&tracers)?;
        let clock = targets[0].clock.clone();
        let kit_errors = pin_kit_errors(&liberty, &ctx.cell, &clock, &tables);
        out.push(PinConstraints { clock, tables, kit_errors });
    }
    Ok(out)
}

/// Errors of one pin's tables against the kit's tables of that pin. A kit table that is missing or
/// does not read is an error of this pin alone.
pub fn pin_kit_errors(liberty: &Path, cell: &Cell, clock: &str, tables: &Tables) -> Result<Vec<f64>, String> {
    let types = Kind::of(cell).map_err(|error| format!("{error:#}"))?.timing_types();
    crate::kitcompare::kit_tables(liberty, &cell.name, &tables.pin, clock, types)
        .and_then(|kit| kit_errors_against(tables, &kit))
        .map_err(|error| format!("{error:#}"))
}

/// Median error of the four constraint tables against the kit's, at our index points with the
/// kit's tables interpolated there, as signoff's reference check compares them
pub fn kit_median_against(tables: &Tables, kit: &[Table; 4]) -> Result<f64> {
    crate::kitcompare::median(kit_errors_against(tables, kit)?)
}

/// |ours - kit| / |kit| in percent at every entry of the four tables, the kit's tables
/// interpolated at our index points
pub fn kit_errors_against(tables: &Tables, kit: &[Table; 4]) -> Result<Vec<f64>> {
    let mut at_ours = Vec::new();
    for (table, reference) in tables.tables.iter().zip(kit) {
        let mut values = Vec::new();
        for &d in &table.index_1 {
            let row: Result<Vec<f64>> = table.index_2.iter().map(|&c| reference.interpolate(d, c).ok_or_else(|| anyhow!("our point ({d}, {c}) lies outside the kit's constraint table"))).collect();
            values.push(row?);
        }
        at_ours.push(Table { index_1: table.index_1.clone(), index_2: table.index_2.clone(), values });
    }
    let at_ours: [Table; 4] = at_ours.try_into().map_err(|_| anyhow!("four kit tables expected"))?;
    crate::kitcompare::relative_errors_pct(&tables.tables, &at_ours)
}

/// Median of the errors of every pin together; a pin without a comparison leaves the cell without one
pub fn cell_kit_median(pins: &[PinConstraints]) -> Result<f64, String> {
    let mut all = Vec::new();
    for pin in pins {
        match &pin.kit_errors {
            Ok(errors) => all.extend_from_slice(errors),
            Err(reason) => return Err(format!("{} is not compared: {reason}", pin.pin())),
        }
    }
    crate::kitcompare::median(all).map_err(|error| format!("{error:#}"))
}

pub fn within_kit_bound(median_pct: Option<f64>) -> bool {
    median_pct.is_some_and(|m| m <= crate::kitcompare::EXTRACTED_MEDIAN_PCT)
}

fn tables_of(ctx: &Context, slews: &[f64], loads: &[f64], edges: &[OutputEdges]) -> [Table; 4] {
    tables(ctx, slews, loads, edges)
}

pub fn capacitance(ctx: &Context, slews: &[f64]) -> Result<Vec<(String, PinCap)>> {
    let vdd = ctx.corner.vdd;
    let ramp = pincap::ramp(&ctx.thresholds, &[slews[0] * ctx.time_unit()]);
    let bench = pincap::pincap_bench(&ctx.cell, &ctx.ports, ctx.deck(&format!("pin capacitance of {}", ctx.cell.name)), ctx.key("pincap"), &ctx.corner.name, vdd, ramp);
    let point = pincap::pincap_point(&ctx.cell, ramp);
    let cell = &ctx.cell;
    let outcome = ctx.engine.run(&bench, &[point], &ctx.measurement("pincap"), |_, waves| pincap::measure(cell, waves, vdd, ramp));
    match outcome.into_iter().next() {
        Some(Outcome::Pass(caps)) => Ok(caps),
        Some(Outcome::Fail(reason)) | Some(Outcome::Error(reason)) => bail!("pin capacitance bench: {reason}"),
        None => bail!("pin capacitance bench returned nothing"),
    }
}

/// The Liberty cell from the characterised tables and the cell description, with the setup and
/// hold of the pins that are written
pub fn cell_model(ctx: &Context, result: &Characterised) -> Result<CellModel> {
    cell_model_with(ctx, result, false)
}

/// The Liberty cell, with the setup and hold of every pin or only of those that are written
pub fn cell_model_with(ctx: &Context, result: &Characterised, every_pin: bool) -> Result<CellModel> {
    let cell = &ctx.cell;
    let mut model = cell_shell(ctx)?;
    for pin in model.pins.iter_mut() {
        if pin.direction == "input" {
            let cap = result.caps.iter().find(|(p, _)| *p == pin.name).map(|(_, c)| *c).ok_or_else(|| anyhow!("no capacitance for {}", pin.name))?;
            pin.rise_capacitance = Some(cap.rise / ctx.cap_unit());
            pin.fall_capacitance = Some(cap.fall / ctx.cap_unit());
        } else {
            pin.timing = result.tables.iter().filter(|(arc, _)| arc.output == pin.name).map(|(arc, tables)| timing_group(cell, arc, tables)).collect();
            if pin.timing.is_empty() {
                bail!("no tables for {}", pin.name);
            }
            pin.max_capacitance = result.loads.last().copied();
        }
    }
    add_constraints(&mut model, cell, &result.constraints, every_pin)?;
    Ok(model)
}

/// The setup and hold groups of each pin on that input, of every pin or only of those that are written
pub fn add_constraints(model: &mut CellModel, cell: &Cell, pins: &[PinConstraints], every_pin: bool) -> Result<()> {
    for constraints in pins.iter().filter(|p| every_pin || p.written()) {
        let name = constraints.pin();
        let pin = model.pins.iter_mut().find(|p| p.direction == "input" && p.name == name).ok_or_else(|| anyhow!("{} has no input {name}", model.name))?;
        pin.timing = constraint_groups(cell, &constraints.clock, &constraints.tables)?;
    }
    Ok(())
}

/// The Liberty cell from its description alone: area, pins with their functions, the ff or latch
/// group and the supplies, with no capacitance and no timing
pub fn cell_shell(ctx: &Context) -> Result<CellModel> {
    let area = liberty::lef_area(&ctx.kit.lef(), &ctx.cell.name)?;
    Ok(shell_of(&ctx.cell, area))
}

/// The same for a given area
pub fn shell_of(cell: &Cell, area: f64) -> CellModel {
    let mut pins = Vec::new();
    for pin in cell.inputs() {
        pins.push(PinModel {
            name: pin.name.clone(),
            direction: "input".into(),
            clock: matches!(pin.role.as_deref(), Some("clock") | Some("enable")),
            function: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: None,
            timing: Vec::new(),
        });
    }
    for pin in cell.outputs() {
        pins.push(PinModel {
            name: pin.name.clone(),
            direction: "output".into(),
            clock: false,
            function: pin.function.clone(),
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: None,
            timing: Vec::new(),
        });
    }
    let state = &cell.state;
    let mut attributes = Vec::new();
    for (name, value) in [
        ("clocked_on", &state.clocked_on),
        ("next_state", &state.next_state),
        ("enable", &state.enable),
        ("data_in", &state.data_in),
        ("clear", &state.clear),
        ("preset", &state.preset),
        ("clear_preset_var1", &state.clear_preset_var1),
        ("clear_preset_var2", &state.clear_preset_var2),
    ] {
        if let Some(value) = value {
            attributes.push((name.to_string(), value.clone()));
        }
    }
    let power_pins = cell
        .supplies()
        .map(|p| (p.name.clone(), if p.direction == "power" { "primary_power" } else { "primary_ground" }.to_string()))
        .collect();
    CellModel {
        name: cell.name.clone(),
        area,
        pins,
        state: Some(StateGroup { kind: state.kind.clone(), state: (state.variables[0].clone(), state.variables[1].clone()), attributes }),
        power_pins,
    }
}

/// The timing group of one arc. A latch's enable arc is the opening edge: rising for GATE, falling for GATE_N.
fn timing_group(cell: &Cell, arc: &TimingArc, tables: &[Table; 4]) -> TimingGroup {
    let [cell_rise, cell_fall, rise_transition, fall_transition] = tables.clone();
    let (timing_type, sense) = match arc.kind {
        ArcKind::Clock => ("rising_edge", "non_unate"),
        ArcKind::Latch(LatchArc::Enable) if cell.enable_active_low() => ("falling_edge", "non_unate"),
        ArcKind::Latch(LatchArc::Enable) => ("rising_edge", "non_unate"),
        ArcKind::Latch(LatchArc::Data) if arc.inverting => ("combinational", "negative_unate"),
        ArcKind::Latch(LatchArc::Data) => ("combinational", "positive_unate"),
    };
    TimingGroup {
        related_pin: arc.related.clone(),
        timing_type: timing_type.into(),
        timing_sense: Some(sense.into()),
        when: None,
        cell_rise: Some(cell_rise),
        cell_fall: Some(cell_fall),
        rise_transition: Some(rise_transition),
        fall_transition: Some(fall_transition),
        rise_constraint: None,
        fall_constraint: None,
    }
}

/// Setup and hold groups of a data pin against the clock or enable, named by its closing edge
pub fn constraint_groups(cell: &Cell, clock: &str, tables: &Tables) -> Result<Vec<TimingGroup>> {
    let kind = Kind::of(cell)?;
    let (setup, hold) = kind.timing_types();
    let [a, b, c, d] = tables.tables.clone();
    let mut groups = Vec::new();
    for (timing_type, wanted) in [(setup, "setup"), (hold, "hold")] {
        let mut group = TimingGroup {
            related_pin: clock.to_string(),
            timing_type: timing_type.into(),
            timing_sense: None,
            when: None,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            rise_constraint: None,
            fall_constraint: None,
        };
        for (kind_of, name, table) in super::constraint::liberty_tables(a.clone(), b.clone(), c.clone(), d.clone()) {
            if kind_of != wanted {
                continue;
            }
            if name == "rise_constraint" {
                group.rise_constraint = Some(table);
            } else {
                group.fall_constraint = Some(table);
            }
        }
        groups.push(group);
    }
    Ok(groups)
}

/// One off-grid point in words, errors in ps
fn describe(ctx: &Context, miss: &Miss) -> String {
    describe_miss(miss, ctx.time_unit() * 1e12)
}

/// The same with the library's time unit in ps
pub fn describe_miss(miss: &Miss, ps: f64) -> String {
    let (x, y) = if miss.table.ends_with("_constraint") { ("data slew", "clock slew") } else { ("slew", "load") };
    format!("{} at {x} {:.4} {y} {:.4}: {:+.3} ps against a bound of {:.3} ps", miss.table, miss.x, miss.y, miss.error * ps, miss.bound * ps)
}

/// Appends this run's transient count to build/transients.txt, which CI sums against its budget
pub fn record_count(root: &Path, ctx: &Context, count: u64) -> Result<()> {
    record_count_as(root, ctx, &ctx.netlist_kind, count)
}

/// The same, under a run name of its own in place of the netlist's
pub fn record_count_as(root: &Path, ctx: &Context, name: &str, count: u64) -> Result<()> {
    use std::io::Write as _;
    std::fs::create_dir_all(root.join("build"))?;
    let mut file = std::fs::OpenOptions::new().create(true).append(true).open(root.join("build/transients.txt"))?;
    writeln!(file, "{} {} {} {}", ctx.cell.name, ctx.corner.name, name, count)?;
    Ok(())
}

/// Outputs of one characterisation: its output folder and the Liberty of the cell
pub fn outputs(root: &Path, cell: &str, corner: &str, netlist: &str) -> Result<(Outputs, PathBuf)> {
    crate::outputs::check_name("cell", cell)?;
    crate::outputs::check_name("corner", corner)?;
    if !matches!(netlist, "full" | "crunched") {
        bail!("netlist must be full or crunched, not {netlist}");
    }
    let mut outputs = Outputs::folder(root.join("build/char").join(cell).join(corner).join(netlist))?;
    let lib_path = root.join("build/lib").join(corner).join(format!("{cell}.lib"));
    if let Err(error) = outputs.claim(&lib_path) {
        let error = error.context(format!("no Liberty of {cell} can be written"));
        return Err(outputs.finish::<()>(Err(error)).unwrap_err());
    }
    Ok((outputs, lib_path))
}

pub fn run(args: &CharArgs) -> Result<()> {
    run_cell(args).map(|_| ())
}

/// The same, giving every data pin whose setup and hold were asked for and whether they were written
pub fn run_cell(args: &CharArgs) -> Result<Vec<(String, bool)>> {
    let root = crate::project::working_root("char")?;
    let (mut outputs, lib_path) = outputs(&root, &args.cell, &args.corner, &args.netlist)?;
    let result = run_into(&root, args, &mut outputs, &lib_path);
    outputs.finish(result)
}

fn run_into(root: &Path, args: &CharArgs, outputs: &mut Outputs, lib_path: &Path) -> Result<Vec<(String, bool)>> {
    let ctx = Context::new(root, &args.cell, &args.corner, &args.netlist, args.workers, args.retry_failed)?;
    ctx.engine.show_progress()?;
    let result = characterise(&ctx, args.constraints);
    let count = ctx.engine.transient_count();
    record_count(root, &ctx, count)?;
    let result = match result {
        Ok(result) => result,
        Err(error) => {
            println!("transients: {count}");
            return Err(error);
        }
    };
    super::report::write(&ctx, &result, outputs)?;
    outputs.note(super::report::summary(&ctx, &result));

    let lib_dir = lib_path.parent().unwrap_or(root);
    let worst = offgrid::worst(&result.offgrid).cloned();
    let offgrid_pass = result.offgrid.iter().all(Miss::passes);
    let crosscheck_pass = result.crosscheck.passes();
    let left_out = result.constraints.iter().any(|p| !p.written());
    let mut study = None;
    if offgrid_pass && crosscheck_pass {
        let model = cell_model(&ctx, &result)?;
        liberty::check_cell(&model)?;
        let library = format!("necrun_{}_{}", ctx.corner.name, ctx.cell.name);
        let command = format!("necrun char {} --corner {} --netlist {}{}", ctx.cell.name, ctx.corner.name, ctx.netlist_kind, if args.constraints { " --constraints" } else { "" });
        let partial = outputs.claim(lib_path)?;
        std::fs::write(&partial, liberty::write_library_made_by(&command, &ctx.header, &library, &[model])).with_context(|| format!("cannot write {}", partial.display()))?;
        if !result.constraints.is_empty() {
            // the whole cell with every pin's setup and hold, written or not, for the kit comparison of signoff/necrun-constraints.toml
            let model = cell_model_with(&ctx, &result, true)?;
            liberty::check_cell(&model)?;
            let name = format!("{}.constraints.lib", ctx.cell.name);
            outputs.write(&name, liberty::write_library_made_by(&command, &ctx.header, &library, &[model]))?;
            study = Some(ctx.out_dir().join(name));
        }
        match liberty::yosys_check(&partial, &ctx.cell.name).with_context(|| format!("Yosys on {}", ctx.cell.name))? {
            liberty::YosysCheck::Mapped => println!("Yosys maps a design onto {}", ctx.cell.name),
            liberty::YosysCheck::Instantiated => println!(
                "Yosys reads a design that instantiates {}; dfflibmap maps no cell whose next_state names several pins, so mapping is not tried",
                ctx.cell.name
            ),
        }
    }
    println!("transients: {count}");
    if let Some(worst) = worst {
        println!("off-grid worst: {}", describe(&ctx, &worst));
    }

    // a pin that misses its off-grid check or its kit bound is left out alone, and the cell is written without it
    for line in super::report::constraint_verdicts(&result.constraints, ctx.time_unit() * 1e12) {
        println!("{line}");
    }
    if left_out {
        println!("the tables of the pins left out are in {}", ctx.out_dir().join("constraints.csv").display());
    }
    if !offgrid_pass {
        bail!("off-grid check missed; {} is left out of {}", ctx.cell.name, lib_dir.display());
    }
    if !crosscheck_pass {
        bail!("delay differs from ngspice's own measure by {:.3} ps; {} is left out", result.crosscheck.difference_ps(), ctx.cell.name);
    }
    println!("wrote {}", lib_path.display());
    if let Some(study) = study {
        println!("wrote {} with the setup and hold of every pin, for the comparison with the kit", study.display());
    }
    Ok(result.constraints.iter().map(|p| (p.pin().to_string(), p.written())).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(name: &str) -> Cell {
        Cell::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), name).unwrap()
    }

    fn table() -> Table {
        Table { index_1: vec![0.1, 0.2], index_2: vec![0.01, 0.02], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] }
    }

    #[test]
    fn flop_arcs_keep_their_output_names() {
        let arcs = arcs(&cell("sg13g2_dfrbp_1")).unwrap();
        let labels: Vec<String> = arcs.iter().map(TimingArc::label).collect();
        assert_eq!(labels, ["Q", "Q_N"]);
        assert!(arcs.iter().all(|a| a.kind == ArcKind::Clock && a.related == "CLK"));
        assert_eq!(arcs.iter().map(|a| a.inverting).collect::<Vec<_>>(), [false, true]);
    }

    #[test]
    fn latch_arcs_and_their_timing_groups() {
        for (name, enable, timing_type) in [("sg13g2_dlhq_1", "GATE", "rising_edge"), ("sg13g2_dllrq_1", "GATE_N", "falling_edge")] {
            let cell = cell(name);
            let arcs = arcs(&cell).unwrap();
            let labels: Vec<String> = arcs.iter().map(TimingArc::label).collect();
            assert_eq!(labels, [format!("Q/{enable}"), "Q/D".to_string()]);

            let tables = [table(), table(), table(), table()];
            let opening = timing_group(&cell, &arcs[0], &tables);
            assert_eq!((opening.related_pin.as_str(), opening.timing_type.as_str(), opening.timing_sense.as_deref()), (enable, timing_type, Some("non_unate")));
            let data = timing_group(&cell, &arcs[1], &tables);
            assert_eq!((data.related_pin.as_str(), data.timing_type.as_str(), data.timing_sense.as_deref()), ("D", "combinational", Some("positive_unate")));
            assert!(data.cell_rise.is_some() && data.fall_transition.is_some() && data.rise_constraint.is_none());

            let inverted = TimingArc { inverting: true, ..arcs[1].clone() };
            assert_eq!(timing_group(&cell, &inverted, &tables).timing_sense.as_deref(), Some("negative_unate"));
        }
    }

    #[test]
    fn slowest_state_in_both_orders() {
        let a = OutputEdges { rise_delay: 300e-12, fall_delay: 250e-12, rise_transition: 40e-12, fall_transition: 31e-12 };
        let b = OutputEdges { rise_delay: 299e-12, fall_delay: 251e-12, rise_transition: 41e-12, fall_transition: 30e-12 };
        let expected = OutputEdges { rise_delay: 300e-12, fall_delay: 251e-12, rise_transition: 41e-12, fall_transition: 31e-12 };
        assert_eq!(slower(&a, &b), expected);
        assert_eq!(slower(&b, &a), expected);
    }

    #[test]
    fn scan_flop_arcs_have_four_states_and_latches_one() {
        let flop = arcs(&cell("sg13g2_sdfbbp_1")).unwrap();
        assert_eq!(flop.iter().map(TimingArc::label).collect::<Vec<_>>(), ["Q", "Q_N"]);
        assert_eq!(states::clock_states(&cell("sg13g2_sdfbbp_1"), None).unwrap().len(), 4);
        assert_eq!(point_label(0.0966, 0.0234), "slew0.096600_load0.023400");
    }

    #[test]
    fn kit_bound_of_the_constraints() {
        assert!(within_kit_bound(Some(10.0)));
        assert!(!within_kit_bound(Some(10.0001)));
        assert!(!within_kit_bound(None), "tables without a comparison are not written");
    }

    #[test]
    fn latch_without_a_data_pin_fails() {
        let mut cell = cell("sg13g2_dlhq_1");
        cell.pins.retain(|p| p.role.as_deref() != Some("data"));
        assert!(arcs(&cell).is_err());
    }

    // SETUP AND HOLD OF THE DATA PINS

    #[test]
    fn scan_flop_traces_three_pins_in_six_states_and_a_latch_one() {
        let scan = cell("sg13g2_sdfbbp_1");
        let targets = constraint_targets(&scan).unwrap();
        assert_eq!(targets.iter().map(|(pin, _)| pin.as_str()).collect::<Vec<_>>(), ["D", "SCD", "SCE"]);
        assert_eq!(targets.iter().map(|(_, t)| t.len()).sum::<usize>(), 6);
        for (pin, states) in &targets {
            assert_eq!(states.len(), 2, "{pin}");
            assert!(states.iter().all(|t| t.data() == pin && t.clock == "CLK"));
            // the states of necrun contour --data PIN, so the decks and their cache keys are the same
            assert_eq!(states, &setuphold::targets(&scan, Some(pin), None).unwrap());
        }

        for (name, enable) in [("sg13g2_dlhq_1", "GATE"), ("sg13g2_dllrq_1", "GATE_N")] {
            let targets = constraint_targets(&cell(name)).unwrap();
            assert_eq!(targets.len(), 1, "{name}");
            assert_eq!((targets[0].0.as_str(), targets[0].1.len(), targets[0].1[0].clock.as_str()), ("D", 1, enable));
        }
        let plain = constraint_targets(&cell("sg13g2_dfrbp_1")).unwrap();
        assert_eq!((plain.len(), plain[0].0.as_str(), plain[0].1.len()), (1, "D", 1));
        assert_eq!(plain[0].1[0], Target::of_cell(&cell("sg13g2_dfrbp_1")).unwrap(), "the one state that the single-pin tracer took");
    }

    #[test]
    fn flop_without_a_data_pin_has_no_constraints() {
        let mut scan = cell("sg13g2_sdfbbp_1");
        scan.pins.retain(|p| !matches!(p.role.as_deref(), Some("data" | "scan_data" | "scan_enable")));
        assert!(format!("{:#}", constraint_targets(&scan).unwrap_err()).contains("has no data pin"));
    }

    /// The kit case's tables of D, in the order of the figures
    const KIT_D: [[[f64; 2]; 2]; 4] = [[[0.1, 0.08], [0.2, 0.18]], [[0.12, 0.1], [0.24, 0.22]], [[-0.02, -0.01], [-0.08, -0.07]], [[-0.04, -0.03], [-0.06, -0.05]]];

    fn passing(pin: &str) -> Miss {
        Miss { table: format!("{pin}/setup_rising/rise_constraint"), x: 0.3, y: 0.3, simulated: 0.141, interpolated: 0.14, error: -0.001, bound: 0.002 }
    }

    fn tables_of_pin(pin: &str, scale: f64, offgrid: Vec<Miss>) -> Tables {
        let table = |values: [[f64; 2]; 2]| Table { index_1: vec![0.1, 0.5], index_2: vec![0.1, 0.5], values: values.iter().map(|row| row.iter().map(|v| v * scale).collect()).collect() };
        Tables { pin: pin.into(), data_slews: vec![0.1, 0.5], clock_slews: vec![0.1, 0.5], tables: KIT_D.map(table), offgrid, solved: Vec::new() }
    }

    fn pin_with(pin: &str, kit_errors: Result<Vec<f64>, String>, offgrid: Vec<Miss>) -> PinConstraints {
        PinConstraints { clock: "CLK".into(), tables: tables_of_pin(pin, 1.0, offgrid), kit_errors }
    }

    fn copy(pin: &PinConstraints) -> PinConstraints {
        let t = &pin.tables;
        let tables = Tables { pin: t.pin.clone(), data_slews: t.data_slews.clone(), clock_slews: t.clock_slews.clone(), tables: t.tables.clone(), offgrid: t.offgrid.clone(), solved: t.solved.clone() };
        PinConstraints { clock: pin.clock.clone(), tables, kit_errors: pin.kit_errors.clone() }
    }

    fn groups(model: &CellModel, pin: &str) -> Vec<(String, String, bool)> {
        let pin = model.pins.iter().find(|p| p.name == pin).unwrap();
        pin.timing.iter().map(|g| (g.related_pin.clone(), g.timing_type.clone(), g.when.is_none() && g.rise_constraint.is_some() && g.fall_constraint.is_some())).collect()
    }

    #[test]
    fn pin_over_its_kit_bound_is_left_out_alone() {
        let scan = cell("sg13g2_sdfbbp_1");
        let d = pin_with("D", Ok(vec![10.0, 2.0, 3.0]), vec![passing("D")]);
        let scd = pin_with("SCD", Ok(vec![10.0001, 12.0, 4.0]), vec![passing("SCD")]);
        let sce = pin_with("SCE", Ok(vec![9.0, 10.0, 11.0]), vec![passing("SCE")]);
        assert_eq!((d.kit_median(), scd.kit_median(), sce.kit_median()), (Ok(3.0), Ok(10.0001), Ok(10.0)));
        assert_eq!((d.written(), scd.written(), sce.written()), (true, false, true), "10 % is within the bound, 10.0001 % is over it");

        let both = [("D", true), ("SCD", false), ("SCE", true)];
        let order = [d, scd, sce];
        let reversed: Vec<PinConstraints> = order.iter().rev().map(copy).collect();
        for pins in [&order[..], &reversed[..]] {
            let mut model = shell_of(&scan, 50.0);
            add_constraints(&mut model, &scan, pins, false).unwrap();
            for (pin, written) in both {
                let expected = if written { vec![("CLK".to_string(), "setup_rising".to_string(), true), ("CLK".to_string(), "hold_rising".to_string(), true)] } else { Vec::new() };
                assert_eq!(groups(&model, pin), expected, "{pin}");
            }
            assert!(groups(&model, "CLK").is_empty() && groups(&model, "RESET_B").is_empty());
            liberty::check_cell(&model).unwrap();

            // the cell with every pin's tables, for the kit comparison
            let mut every = shell_of(&scan, 50.0);
            add_constraints(&mut every, &scan, pins, true).unwrap();
            assert!(["D", "SCD", "SCE"].iter().all(|pin| groups(&every, pin).len() == 2));
        }

        let lines = super::super::report::constraint_verdicts(&order, 1000.0);
        assert_eq!(lines.len(), 4);
        assert!(lines[0].starts_with("setup and hold of D against CLK: written, 3.00 % from the kit's tables at the median (bound 10 %)"), "{}", lines[0]);
        assert!(lines[1].starts_with("setup and hold of SCD against CLK: left out, 10.00 % from the kit's tables at the median, over the bound of 10 %"), "{}", lines[1]);
        assert!(lines[1].ends_with("all 1 off-grid points inside the interpolation plus or minus their bound"), "{}", lines[1]);
        assert!(lines[3].starts_with("setup and hold of the cell: 10.00 % from the kit's tables at the median over every entry of its 3 pins"), "{}", lines[3]);
        assert!(lines[3].ends_with("written D, SCE, left out SCD"), "{}", lines[3]);
    }

    #[test]
    fn offgrid_miss_or_no_offgrid_point_leaves_a_pin_out() {
        let just_past = Miss { error: 0.0020001, ..passing("SCE") };
        let missed = pin_with("SCE", Ok(vec![1.0]), vec![passing("SCE"), just_past.clone()]);
        assert!(!missed.passes_offgrid() && !missed.written());
        let at_bound = pin_with("SCE", Ok(vec![1.0]), vec![Miss { error: -0.002, ..passing("SCE") }, passing("SCE")]);
        assert!(at_bound.written());
        let unchecked = pin_with("D", Ok(vec![1.0]), Vec::new());
        assert!(!unchecked.passes_offgrid() && !unchecked.written(), "an off-grid check with no point is no pass");

        let lines = super::super::report::constraint_verdicts(&[unchecked, missed], 1000.0);
        assert!(lines[0].contains("D against CLK: left out") && lines[0].ends_with("no off-grid point"), "{}", lines[0]);
        assert!(lines[1].contains("SCE against CLK: left out, 1.00 % from the kit's tables"), "{}", lines[1]);
        assert!(lines[1].contains("off-grid worst SCE/setup_rising/rise_constraint at data slew 0.3000 clock slew 0.3000: +2.000 ps against a bound of 2.000 ps, MISS"), "{}", lines[1]);
        assert!(lines[2].ends_with("written none, left out D, SCE"), "{}", lines[2]);
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    #[test]
    fn garbled_or_missing_kit_table_fails_that_pin_alone() {
        let scan = cell("sg13g2_sdfbbp_1");
        let kit = case("kit_sdfbbp_1_pins.lib");
        let errors = pin_kit_errors(&kit, &scan, "CLK", &tables_of_pin("D", 1.05, Vec::new())).unwrap();
        assert_eq!(errors.len(), 16);
        assert!(errors.iter().all(|e| (e - 5.0).abs() < 1e-9), "{errors:?}");

        let garbled = pin_kit_errors(&kit, &scan, "CLK", &tables_of_pin("SCD", 1.0, Vec::new())).unwrap_err();
        assert!(garbled.contains("pin SCD") && garbled.contains("3 values for a 2x2 index"), "{garbled}");
        let missing = pin_kit_errors(&kit, &scan, "CLK", &tables_of_pin("SCE", 1.0, Vec::new())).unwrap_err();
        assert!(missing.contains("0 hold_rising groups of SCE against CLK"), "{missing}");
        let no_file = pin_kit_errors(&case("nokit.lib"), &scan, "CLK", &tables_of_pin("D", 1.0, Vec::new())).unwrap_err();
        assert!(no_file.contains("cannot read"), "{no_file}");

        let d = PinConstraints { clock: "CLK".into(), tables: tables_of_pin("D", 1.05, vec![passing("D")]), kit_errors: Ok(errors) };
        let scd = pin_with("SCD", Err(garbled), vec![passing("SCD")]);
        assert!(d.written());
        assert!(scd.kit_median().is_err() && !scd.written(), "a pin without a comparison is never written");
        assert_eq!(cell_kit_median(std::slice::from_ref(&d)).map(|m| (m - 5.0).abs() < 1e-9), Ok(true));
        for pins in [[copy(&d), copy(&scd)], [copy(&scd), copy(&d)]] {
            let cell_median = cell_kit_median(&pins).unwrap_err();
            assert!(cell_median.starts_with("SCD is not compared"), "{cell_median}");
            let lines = super::super::report::constraint_verdicts(&pins, 1000.0);
            let scd_line = lines.iter().find(|l| l.starts_with("setup and hold of SCD")).unwrap();
            assert!(scd_line.contains("left out, not compared with the kit: ") && scd_line.contains("3 values for a 2x2 index"), "{scd_line}");
            assert!(lines.last().unwrap().contains("the cell: not compared with the kit (SCD is not compared"), "{lines:?}");
        }
    }

    #[test]
    fn cell_median_pools_every_entry_in_either_order() {
        let a = pin_with("D", Ok(vec![1.0, 3.0, 2.0]), vec![passing("D")]);
        let b = pin_with("SCD", Ok(vec![20.0, 10.0]), vec![passing("SCD")]);
        assert_eq!((a.kit_median(), b.kit_median()), (Ok(2.0), Ok(15.0)));
        assert_eq!(cell_kit_median(&[copy(&a), copy(&b)]), Ok(3.0), "the median of all five entries, not of the two medians");
        assert_eq!(cell_kit_median(&[b, a]), Ok(3.0));

        let empty = pin_with("D", Ok(Vec::new()), vec![passing("D")]);
        assert!(empty.kit_median().is_err() && !empty.written());
        let garbled = pin_with("D", Ok(vec![1.0, f64::NAN, 2.0]), vec![passing("D")]);
        assert!(garbled.kit_median().is_err() && !garbled.written(), "an error that is not a number is no pass");
        assert!(cell_kit_median(&[]).is_err());
    }

    #[test]
    fn kit_median_against_tables_read_at_our_points() {
        let kit = tables_of_pin("D", 1.0, Vec::new()).tables;
        let ours = tables_of_pin("D", 1.2, Vec::new());
        assert!((kit_median_against(&ours, &kit).unwrap() - 20.0).abs() < 1e-9);

        // our index past the kit's
        let mut outside = tables_of_pin("D", 1.0, Vec::new());
        outside.tables[2].index_1 = vec![0.1, 0.6];
        assert!(kit_median_against(&outside, &kit).unwrap_err().to_string().contains("outside the kit's constraint table"));
        let mut zero = kit.clone();
        zero[3].values[1][1] = 0.0;
        assert!(kit_median_against(&ours, &zero).is_err());
    }

    #[test]
    fn latch_groups_name_the_closing_edge_of_their_enable() {
        for (name, enable, setup, hold) in [("sg13g2_dlhq_1", "GATE", "setup_falling", "hold_falling"), ("sg13g2_dllrq_1", "GATE_N", "setup_rising", "hold_rising")] {
            let latch = cell(name);
            let pins = [PinConstraints { clock: enable.into(), tables: tables_of_pin("D", 1.0, vec![passing("D")]), kit_errors: Ok(vec![1.0]) }];
            let mut model = shell_of(&latch, 20.0);
            add_constraints(&mut model, &latch, &pins, false).unwrap();
            assert_eq!(groups(&model, "D"), [(enable.to_string(), setup.to_string(), true), (enable.to_string(), hold.to_string(), true)]);
        }

        // a pin that the cell does not have fails
        let latch = cell("sg13g2_dlhq_1");
        let stray = [PinConstraints { clock: "GATE".into(), tables: tables_of_pin("SCD", 1.0, vec![passing("SCD")]), kit_errors: Ok(vec![1.0]) }];
        assert!(add_constraints(&mut shell_of(&latch, 20.0), &latch, &stray, true).is_err());
    }
}
