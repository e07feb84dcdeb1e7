//! Setup and hold: rays of the setup-hold plane bisected on the bench of both data edges, and the constraint tables built from them.

use super::context::Context;
use super::offgrid::{self, Miss};
use super::ray::{Probe, Ray};
use super::run::{run_with_retry, RETRY_SUFFIX};
use super::setuphold::{self, Captures, Frame, Kind, Skews, Target, Verdict};
use crate::config::ContourSettings;
use crate::liberty::{self, Table};
use crate::quantity::{quantity, Unit};
use crate::spice::{Bench, Outcome};
use anyhow::{anyhow, bail, Result};
use serde::Serialize;
use std::collections::HashMap;

/// Rounds of index refinement after the first off-grid check. Setup near zero data slew bends
/// harder than any delay table, so the constraint tables get one round more.
const REFINE_ROUNDS: usize = 3;

/// Rounds of one batch of rays; a whole ray to 0.1 ps needs about 17
const MAX_ROUNDS: usize = 64;

/// Captures of one transient: 0 raises Q with a pulse of D, 1 lowers it with a dip
pub const CAPTURES: [&str; 2] = ["rise", "fall"];

/// Method settings of the bench, in seconds and farads
#[derive(Debug, Clone, Copy)]
pub struct Settings {
    pub pushout: f64,
    pub contour_precision: f64,
    pub table_precision: f64,
    pub rays: usize,
    pub anchor: f64,
    pub predict: f64,
    pub interpolate: f64,
    pub load: f64,
    pub unseen: f64,
}

impl Settings {
    pub fn of(ctx: &Context) -> Result<Settings> {
        Settings::from_contour(&ctx.method.contour)
    }

    /// The settings of the [contour] table of necrun.toml
    pub fn from_contour(c: &ContourSettings) -> Result<Settings> {
        if c.rays < 2 {
            bail!("a contour needs at least 2 rays, not {}", c.rays);
        }
        for (name, value) in [("pushout", c.pushout), ("bracket_ps", c.bracket_ps), ("table_bracket_ps", c.table_bracket_ps), ("anchor_ps", c.anchor_ps), ("predict_ps", c.predict_ps), ("interpolate_ps", c.interpolate_ps), ("unseen_ps", c.unseen_ps)] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("[contour] {name} must be positive, not {value}");
            }
        }
        Ok(Settings {
            pushout: c.pushout,
            contour_precision: c.bracket_ps * 1e-12,
            table_precision: c.table_bracket_ps * 1e-12,
            rays: c.rays,
            anchor: c.anchor_ps * 1e-12,
            predict: c.predict_ps * 1e-12,
            interpolate: c.interpolate_ps * 1e-12,
            load: quantity("[contour] load", &c.load, Unit::Capacitance)?,
            unseen: c.unseen_ps * 1e-12,
        })
    }

    /// Angles of the traced rays in degrees, 0 (setup alone) to 90 (hold alone)
    pub fn angles(&self) -> Vec<f64> {
        (0..self.rays).map(|k| 90.0 * k as f64 / (self.rays - 1) as f64).collect()
    }
}

fn skews_at(frame: &Frame, angle: f64, r: f64) -> Skews {
    skews(frame, angle, r)
}

/// Skews at distance r along a ray at `angle` degrees from the anchor
pub fn skews(frame: &Frame, angle: f64, r: f64) -> Skews {
    let (sin, cos) = angle.to_radians().sin_cos();
    let cos = if angle == 90.0 { 0.0 } else { cos };
    let sin = if angle == 0.0 { 0.0 } else { sin };
    Skews { setup: frame.anchor - r * cos, hold: frame.anchor - r * sin }
}

/// Distance from the anchor to the far end of a ray, where setup plus hold is minus half a data
/// ramp and D's pulse peaks at a quarter of the swing
pub fn ray_length(frame: &Frame, angle: f64) -> f64 {
    let end = skews(frame, angle, 1.0);
    let per_unit = (frame.anchor - end.setup) + (frame.anchor - end.hold);
    (2.0 * frame.anchor + frame.data_ramp / 2.0) / per_unit
}

/// One slew pair on one netlist: its frame and the anchor's delays of both captures
#[derive(Debug, Clone, Copy)]
pub struct Pair {
    /// data and clock slew in library units
    pub data_slew: f64,
    pub clock_slew: f64,
    pub frame: Frame,
    pub reference: [f64; 2],
}

/// Both captures bisected along one direction of one pair
#[derive(Debug, Clone)]
pub struct Traced {
    pub pair: usize,
    pub angle: f64,
    pub rays: [Ray; 2],
    /// transients that carried a probe of either ray
    pub transients: usize,
}

impl Traced {
    /// Rays of both captures, each with an optional predicted distance along the ray
    pub fn new(pairs: &[Pair], pair: usize, angle: f64, precision: f64, predicted: [Option<f64>; 2], half_width: f64) -> Traced {
        Traced::with(pairs, pair, angle, predicted.map(|r| (r.map(|r| (r, half_width)).into_iter().collect(), precision)))
    }

    /// Rays of both captures, each with its own predicted brackets (distance, half width) and precision
    pub fn with(pairs: &[Pair], pair: usize, angle: f64, rays: [(Vec<(f64, f64)>, f64); 2]) -> Traced {
        let p = &pairs[pair];
        let length = ray_length(&p.frame, angle);
        let [rise, fall] = rays;
        let rays = [rise, fall].into_iter().enumerate().map(|(k, (brackets, precision))| Ray::tiered(length, precision, p.reference[k], brackets));
        let rays: Vec<Ray> = rays.collect();
        Traced { pair, angle, rays: [rays[0].clone(), rays[1].clone()], transients: 0 }
    }

    /// Transients that a bisection of both whole rays would take, both captures sharing each
    pub fn cold_transients(&self) -> usize {
        self.rays[0].cold_probes().max(self.rays[1].cold_probes())
    }

    /// Setup and hold at the passing end of a capture's bracket
    pub fn boundary(&self, pairs: &[Pair], capture: usize) -> Option<Skews> {
        self.rays[capture].boundary().map(|r| skews(&pairs[self.pair].frame, self.angle, r))
    }
}

/// The distance along a ray of a predicted setup (0 degrees) or hold (90 degrees)
pub fn distance_of(frame: &Frame, value: f64) -> f64 {
    frame.anchor - value
}

/// One transient to run: a frame and the skews of both captures
#[derive(Debug, Clone, Copy)]
struct Job {
    frame: Frame,
    rise: Skews,
    fall: Skews,
}

/// Runs setup-hold transients of one cell on one netlist
pub struct Tracer<'a> {
    pub ctx: &'a Context,
    pub kind: Kind,
    pub settings: Settings,
    pub target: Target,
    pub output: String,
    bench: Bench,
    measurement: String,
}

impl<'a> Tracer<'a> {
    /// The cell's data pin against its clock or enable
    pub fn new(ctx: &'a Context) -> Result<Tracer<'a>> {
        Tracer::for_target(ctx, Target::of_cell(&ctx.cell)?)
    }

    pub fn for_target(ctx: &'a Context, target: Target) -> Result<Tracer<'a>> {
        let cell = &ctx.cell;
        let kind = Kind::of(cell)?;
        let settings = Settings::of(ctx)?;
        if (ctx.thresholds.input - 0.5).abs() > 1e-9 {
            bail!("the setup-hold bench takes skews at 50 %, and the library's input threshold is {} %", ctx.thresholds.input * 100.0);
        }
        let output = cell.outputs().find(|p| p.function.as_deref() == Some("IQ")).map(|p| p.name.clone()).ok_or_else(|| anyhow!("{} has no output Q", cell.name))?;

        // the deck is written at the first point of the kit's constraint index, so one bench key has one deck text
        let first = ctx.header.constraint_index_1[0];
        let frame = setuphold::frame(kind, &ctx.thresholds, ctx.corner.vdd, first * ctx.time_unit(), first * ctx.time_unit(), settings.load, settings.anchor, settings.pushout);
        let data = target.data().to_string();
        let label = target.label();
        let (bench_name, title) = if label.is_empty() {
            (format!("setuphold-{data}-{output}"), format!("setup and hold of {} at {data}, observed at {output}", cell.name))
        } else {
            (format!("setuphold-{data}-{output}-{label}"), format!("setup and hold of {} at {data} in {label}, observed at {output}", cell.name))
        };
        let bench = setuphold::bench(cell, &ctx.ports, ctx.deck(&title), ctx.key(&bench_name), &ctx.corner.name, ctx.corner.vdd, &output, &target, &frame, settings.load)?;
        let measurement = ctx.measurement(&bench_name);
        Ok(Tracer { ctx, kind, settings, target, output, bench, measurement })
    }

    /// The frame of a slew pair in library units
    pub fn frame(&self, data_slew: f64, clock_slew: f64) -> Frame {
        let unit = self.ctx.time_unit();
        let s = &self.settings;
        setuphold::frame(self.kind, &self.ctx.thresholds, self.ctx.corner.vdd, data_slew * unit, clock_slew * unit, s.load, s.anchor, s.pushout)
    }

    /// Runs transients in one batch; an identical transient is run once. A run stopped by
    /// timestep too small is run once more at a shorter print step.
    fn run(&self, jobs: &[Job]) -> Vec<Result<Captures, String>> {
        let vdd = self.ctx.corner.vdd;
        let label = |job: &Job| {
            let fs = |t: f64| (t * 1e15).round() as i64;
            format!(
                "d{}_c{}_r{}_{}_f{}_{}",
                fs(job.frame.data_ramp),
                fs(job.frame.clock_ramp),
                fs(job.rise.setup),
                fs(job.rise.hold),
                fs(job.fall.setup),
                fs(job.fall.hold)
            )
        };
        let mut order: Vec<String> = Vec::new();
        let mut by_label: HashMap<String, Job> = HashMap::new();
        for job in jobs {
            let name = label(job);
            if !by_label.contains_key(&name) {
                order.push(name.clone());
                by_label.insert(name, *job);
            }
        }
        let mut points = Vec::new();
        let mut built: HashMap<String, Result<(), String>> = HashMap::new();
        for name in &order {
            let job = &by_label[name];
            match setuphold::point(name.clone(), &self.output, &self.target, &job.frame, vdd, self.settings.load, job.rise, job.fall) {
                Ok(point) => {
                    points.push(point);
                    built.insert(name.clone(), Ok(()));
                }
                Err(error) => {
                    built.insert(name.clone(), Err(format!("{error:#}")));
                }
            }
        }
        let measure = |point: &crate::spice::Point, waves: &crate::spice::Waves| {
            let name = point.label.strip_suffix(RETRY_SUFFIX).unwrap_or(&point.label);
            let job = by_label.get(name).ok_or_else(|| crate::spice::MeasureError::Error(format!("no job {name}")))?;
            setuphold::measure(waves, &self.target, &self.output, &job.frame, &self.ctx.thresholds, vdd, job.rise, job.fall)
        };
        let (outcomes, _) = run_with_retry(self.ctx, &self.bench, &points, &self.measurement, &measure);
        let mut results: HashMap<String, Result<Captures, String>> = HashMap::new();
        for (point, outcome) in points.iter().zip(outcomes) {
            let result = match outcome {
                Outcome::Pass(captures) => Ok(captures),
                Outcome::Fail(reason) | Outcome::Error(reason) => Err(reason),
            };
            results.insert(point.label.clone(), result);
        }
        jobs.iter()
            .map(|job| {
                let name = label(job);
                match &built[&name] {
                    Err(reason) => Err(reason.clone()),
                    Ok(()) => results.get(&name).cloned().unwrap_or_else(|| Err(format!("no outcome for {name}"))),
                }
            })
            .collect()
    }

    /// Runs the anchor of each slew pair; both captures must pass there
    pub fn anchors(&self, slews: &[(f64, f64)]) -> Result<Vec<Pair>> {
        let frames: Vec<Frame> = slews.iter().map(|&(d, c)| self.frame(d, c)).collect();
        let jobs: Vec<Job> = frames.iter().map(|f| Job { frame: *f, rise: f.anchor_skews(), fall: f.anchor_skews() }).collect();
        let results = self.run(&jobs);
        let mut pairs = Vec::new();
        for ((&(data_slew, clock_slew), frame), result) in slews.iter().zip(&frames).zip(results) {
            let where_ = format!("anchor of {} at data slew {data_slew} and clock slew {clock_slew}", self.ctx.cell.name);
            let captures = result.map_err(|reason| anyhow!("{where_}: {reason}"))?;
            let mut reference = [0.0; 2];
            for (k, capture) in [&captures.rise, &captures.fall].into_iter().enumerate() {
                match capture.verdict(None, self.settings.pushout, frame.held_until(capture)) {
                    Ok(Verdict::Pass(delay)) => reference[k] = delay,
                    Ok(Verdict::Fail(reason)) => bail!("{where_}: the {} capture fails: {reason}", CAPTURES[k]),
                    Err(reason) => bail!("{where_}: the {} capture: {reason}", CAPTURES[k]),
                }
            }
            pairs.push(Pair { data_slew, clock_slew, frame: *frame, reference });
        }
        Ok(pairs)
    }

    /// Probes given skews of both captures at each pair, one transient each
    pub fn probe(&self, pairs: &[Pair], points: &[(usize, Skews, Skews)]) -> Vec<Result<[Verdict; 2], String>> {
        let jobs: Vec<Job> = points.iter().map(|&(pair, rise, fall)| Job { frame: pairs[pair].frame, rise, fall }).collect();
        self.run(&jobs)
            .into_iter()
            .zip(points)
            .map(|(result, &(pair, _, _))| {
                let captures = result?;
                let (reference, frame) = (pairs[pair].reference, &pairs[pair].frame);
                Ok([
                    captures.rise.verdict(Some(reference[0]), self.settings.pushout, frame.held_until(&captures.rise))?,
                    captures.fall.verdict(Some(reference[1]), self.settings.pushout, frame.held_until(&captures.fall))?,
                ])
            })
            .collect()
    }

    /// Bisects every ray in lock step, one batch of transients a round
    pub fn trace(&self, pairs: &[Pair], traced: &mut [Traced]) -> Result<()> {
        for _ in 0..MAX_ROUNDS {
            let mut points = Vec::new();
            let mut slots = Vec::new();
            for (index, t) in traced.iter().enumerate() {
                let frame = &pairs[t.pair].frame;
                let next = [t.rays[0].next(), t.rays[1].next()];
                let count = next[0].len().max(next[1].len());
                for k in 0..count {
                    let distance = [next[0].get(k).copied(), next[1].get(k).copied()];
                    let at = |d: Option<f64>| d.map(|r| skews(frame, t.angle, r)).unwrap_or_else(|| frame.anchor_skews());
                    points.push((t.pair, at(distance[0]), at(distance[1])));
                    slots.push((index, distance));
                }
            }
            if points.is_empty() {
                return Ok(());
            }
            let results = self.probe(pairs, &points);
            let mut updates: Vec<[Vec<(f64, Probe)>; 2]> = traced.iter().map(|_| [Vec::new(), Vec::new()]).collect();
            for ((index, distance), result) in slots.into_iter().zip(results) {
                traced[index].transients += 1;
                for k in 0..2 {
                    let Some(r) = distance[k] else { continue };
                    let probe = match &result {
                        Err(reason) => Probe::Error(reason.clone()),
                        Ok(verdicts) => match &verdicts[k] {
                            Verdict::Pass(delay) => Probe::Pass(*delay),
                            Verdict::Fail(_) => Probe::Fail,
                        },
                    };
                    updates[index][k].push((r, probe));
                }
            }
            for (t, update) in traced.iter_mut().zip(updates) {
                for k in 0..2 {
                    if !update[k].is_empty() {
                        t.rays[k].update(&update[k]);
                    }
                }
            }
        }
        bail!("rays of {} are still open after {MAX_ROUNDS} rounds", self.ctx.cell.name)
    }
}

// CONSTRAINT TABLES

/// Setup and hold of both captures at one slew pair, in library units
#[derive(Debug, Clone, Serialize)]
pub struct Solved {
    pub data_slew: f64,
    pub clock_slew: f64,
    /// setup of the rising capture (D rises) and of the falling one
    pub setup: [f64; 2],
    /// hold of the rising capture (its trailing D edge falls) and of the falling one
    pub hold: [f64; 2],
    /// the failing ends of the four brackets, in the order of `FIGURES`
    pub beyond: [f64; 4],
    /// transients of this pair, its anchor included
    pub transients: usize,
    /// transients that the anchor and a bisection of both whole rays would take
    pub cold: usize,
}

impl Solved {
    /// The four figures in the order of `FIGURES`
    pub fn figures(&self) -> [f64; 4] {
        [self.setup[0], self.setup[1], self.hold[0], self.hold[1]]
    }

    /// The same pair with the captures swapped: the figures of a state that rests high, where
    /// the data pin falls as Q rises, put in the data pin's own edges
    pub fn swapped(&self) -> Solved {
        let mut out = self.clone();
        out.setup.swap(0, 1);
        out.hold.swap(0, 1);
        out.beyond.swap(0, 1);
        out.beyond.swap(2, 3);
        out
    }

    /// The worst of two side states at one pair, figure by figure: the larger setup or hold, and
    /// the larger failing end, so the true worst lies inside the bracket
    pub fn worst(&self, other: &Solved) -> Solved {
        let max = |a: [f64; 2], b: [f64; 2]| [a[0].max(b[0]), a[1].max(b[1])];
        let mut beyond = self.beyond;
        for (k, value) in beyond.iter_mut().enumerate() {
            *value = value.max(other.beyond[k]);
        }
        Solved {
            data_slew: self.data_slew,
            clock_slew: self.clock_slew,
            setup: max(self.setup, other.setup),
            hold: max(self.hold, other.hold),
            beyond,
            transients: self.transients + other.transients,
            cold: self.cold + other.cold,
        }
    }
}

/// Setup and hold of each capture, named as the figures are predicted and tabled
pub const FIGURES: [&str; 4] = ["setup of the rising capture", "setup of the falling capture", "hold of the rising capture", "hold of the falling capture"];

/// Liberty's four tables from the four figures. A rising capture's trailing edge falls, so its
/// hold is the fall_constraint of the hold group, and the falling capture's is its rise_constraint.
pub fn liberty_tables(setup_rise: Table, setup_fall: Table, hold_of_rise: Table, hold_of_fall: Table) -> [(&'static str, &'static str, Table); 4] {
    [("setup", "rise_constraint", setup_rise), ("setup", "fall_constraint", setup_fall), ("hold", "rise_constraint", hold_of_fall), ("hold", "fall_constraint", hold_of_rise)]
}

/// Half width of a predicted bracket by the rank of its prediction: an interpolation between
/// neighbours is trusted most, the nearest neighbour's value least
pub fn half_width(settings: &Settings, rank: usize) -> f64 {
    (settings.interpolate * (1 << rank.min(3)) as f64).min(settings.predict)
}

/// The value of the closest solved neighbour along either axis, then on a diagonal
pub fn nearest(data: &[f64], clock: &[f64], known: &dyn Fn(usize, usize) -> Option<f64>, i: usize, j: usize) -> Option<f64> {
    let (i, j) = (i as isize, j as isize);
    for (di, dj) in [(-1, 0), (0, -1), (1, 0), (0, 1), (-1, -1), (1, 1), (-1, 1), (1, -1)] {
        let (a, b) = (i + di, j + dj);
        if a >= 0 && b >= 0 && (a as usize) < data.len() && (b as usize) < clock.len() {
            if let Some(value) = known(a as usize, b as usize) {
                return Some(value);
            }
        }
    }
    None
}

/// A prediction of one figure at (i, j) from solved neighbours, with its rank: between two
/// neighbours on one axis (0), the plane through three corners of a cell (1), a line through two
/// (2), the nearest one (3)
pub fn predict(data: &[f64], clock: &[f64], known: &dyn Fn(usize, usize) -> Option<f64>, i: usize, j: usize) -> Option<(f64, usize)> {
    let get = |a: isize, b: isize| -> Option<f64> {
        if a < 0 || b < 0 || a as usize >= data.len() || b as usize >= clock.len() {
            return None;
        }
        known(a as usize, b as usize)
    };
    let (i, j) = (i as isize, j as isize);
    let at = |index: &[f64], k: isize| index[k as usize];
    let between = |index: &[f64], k: isize, low: f64, high: f64| low + (high - low) * (at(index, k) - at(index, k - 1)) / (at(index, k + 1) - at(index, k - 1));
    if let (Some(low), Some(high)) = (get(i - 1, j), get(i + 1, j)) {
        return Some((between(data, i, low, high), 0));
    }
    if let (Some(low), Some(high)) = (get(i, j - 1), get(i, j + 1)) {
        return Some((between(clock, j, low, high), 0));
    }
    for (di, dj) in [(-1, -1), (1, -1), (-1, 1), (1, 1)] {
        // the plane through three corners of a cell meets the fourth at a + b - c, whatever the spacing
        if let (Some(a), Some(b), Some(c)) = (get(i + di, j), get(i, j + dj), get(i + di, j + dj)) {
            return Some((a + b - c, 1));
        }
    }
    for (di, dj) in [(-1, 0), (1, 0), (0, -1), (0, 1)] {
        if let (Some(near), Some(far)) = (get(i + di, j + dj), get(i + 2 * di, j + 2 * dj)) {
            let index: &[f64] = if di != 0 { data } else { clock };
            let (k, k1, k2) = if di != 0 { (i, i + di, i + 2 * di) } else { (j, j + dj, j + 2 * dj) };
            return Some((near + (near - far) * (at(index, k) - at(index, k1)) / (at(index, k1) - at(index, k2)), 2));
        }
    }
    for (di, dj) in [(-1, 0), (0, -1), (1, 0), (0, 1), (-1, -1), (1, 1), (-1, 1), (1, -1)] {
        if let Some(value) = get(i + di, j + dj) {
            return Some((value, 3));
        }
    }
    None
}

/// Constraint tables of one cell: the grid, the four figures at every grid point and the off-grid check
pub struct Tables {
    /// the data pin
    pub pin: String,
    pub data_slews: Vec<f64>,
    pub clock_slews: Vec<f64>,
    /// in the order of `FIGURES`, library units
    pub tables: [Table; 4],
    pub offgrid: Vec<Miss>,
    /// every pair solved, grid and off-grid
    pub solved: Vec<Solved>,
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-30)
}

/// Predicted brackets of a figure, each a value in library units and a half width in seconds,
/// tried in order, and the bracket in seconds at which the bisection stops
#[derive(Debug, Clone, PartialEq)]
pub struct Guess {
    pub brackets: Vec<(f64, f64)>,
    pub precision: f64,
}

/// Bisects the 0 and 90 degree rays of each slew pair, from brackets around predicted figures
pub fn solve(tracer: &Tracer, slews: &[(f64, f64)], guesses: &[[Option<Guess>; 4]]) -> Result<Vec<Solved>> {
    if slews.is_empty() {
        return Ok(Vec::new());
    }
    let unit = tracer.ctx.time_unit();
    let settings = tracer.settings;
    let pairs = tracer.anchors(slews)?;
    let mut traced = Vec::new();
    for (k, (pair, guess)) in pairs.iter().zip(guesses).enumerate() {
        let at = |figure: usize| match &guess[figure] {
            Some(g) => (g.brackets.iter().map(|&(value, half)| (distance_of(&pair.frame, value * unit), half)).collect(), g.precision),
            None => (Vec::new(), settings.table_precision),
        };
        traced.push(Traced::with(&pairs, k, 0.0, [at(0), at(1)]));
        traced.push(Traced::with(&pairs, k, 90.0, [at(2), at(3)]));
    }
    tracer.trace(&pairs, &mut traced)?;
    assemble(&tracer.ctx.cell.name, &pairs, &traced, unit)
}

/// Setup and hold of every pair from its traced rays, the 0 degree ray at 2k and the 90 degree ray at 2k + 1
fn assemble(cell: &str, pairs: &[Pair], traced: &[Traced], unit: f64) -> Result<Vec<Solved>> {
    let mut out = Vec::new();
    for (k, pair) in pairs.iter().enumerate() {
        let (setup, hold) = (&traced[2 * k], &traced[2 * k + 1]);
        let mut figures = [0.0; 4];
        let mut beyond = [0.0; 4];
        for (figure, (t, capture)) in [(setup, 0), (setup, 1), (hold, 0), (hold, 1)].into_iter().enumerate() {
            let skews = t.boundary(&pairs, capture).ok_or_else(|| {
                anyhow!(
                    "{} of {} at data slew {} and clock slew {}: {:?} after {} probes",
                    FIGURES[figure],
                    cell,
                    pair.data_slew,
                    pair.clock_slew,
                    t.rays[capture].status,
                    t.rays[capture].probes
                )
            })?;
            figures[figure] = if figure < 2 { skews.setup } else { skews.hold } / unit;
            let fail = t.rays[capture].fail.map(|r| skews_at(&pairs[k].frame, t.angle, r)).expect("a bracketed ray has a failing end");
            beyond[figure] = if figure < 2 { fail.setup } else { fail.hold } / unit;
        }
        out.push(Solved {
            data_slew: pair.data_slew,
            clock_slew: pair.clock_slew,
            setup: [figures[0], figures[1]],
            hold: [figures[2], figures[3]],
            beyond,
            transients: 1 + setup.transients + hold.transients,
            cold: 1 + setup.cold_transients() + hold.cold_transients(),
        });
    }
    Ok(out)
}

pub fn table_of(data: &[f64], clock: &[f64], solved: &[Solved], figure: usize) -> Result<Table> {
    let mut values = Vec::new();
    for &d in data {
        let mut row = Vec::new();
        for &c in clock {
            let s = solved.iter().find(|s| near(s.data_slew, d) && near(s.clock_slew, c)).ok_or_else(|| anyhow!("no solved pair at data slew {d} and clock slew {c}"))?;
            row.push(s.figures()[figure]);
        }
        values.push(row);
    }
    Ok(Table { index_1: data.to_vec(), index_2: clock.to_vec(), values })
}

/// Half width of the off-grid check around an interpolated value. The bound of the check is 5 %
/// of the simulated value, which is not known, so the share is taken of the interpolated value
/// over 1.05: a boundary inside that width is inside 5 % of itself too.
pub fn check_half_width(interpolated: f64, pct: f64, floor: f64) -> f64 {
    (interpolated.abs() * pct / 100.0 / (1.0 + pct / 100.0)).max(floor)
}

/// The bracket of an off-grid point: the check's half width in seconds on either side of the
/// interpolated value (library units), bisected no finer than that
pub fn offgrid_guess(value: f64, pct: f64, floor: f64, unit: f64) -> Guess {
    let half = check_half_width(value, pct, floor) * unit;
    Guess { brackets: vec![(value, half)], precision: 2.0 * half * (1.0 + 1e-9) }
}

/// One off-grid point from its bracket. A bracket that lies inside the interpolated value plus
/// or minus the half width passes, and is reported at its passing end; one outside is a miss,
/// reported at its middle, which lies outside as well.
#[allow(clippy::too_many_arguments)]
pub fn check_point(table: &str, x: f64, y: f64, interpolated: f64, pass: f64, fail: f64, pct: f64, floor: f64) -> Miss {
    let half = check_half_width(interpolated, pct, floor);
    let inside = |v: f64| (v - interpolated).abs() <= half * (1.0 + 1e-9);
    let simulated = if inside(pass) && inside(fail) { pass } else { 0.5 * (pass + fail) };
    let error = interpolated - simulated;
    Miss { table: table.to_string(), x, y, simulated, interpolated, error: if inside(pass) && inside(fail) { error.clamp(-half, half) } else { error }, bound: half }
}

/// Names of the four tables in reports
pub fn table_name(kind: Kind, data: &str, figure: usize) -> String {
    let (setup, hold) = kind.timing_types();
    match figure {
        0 => format!("{data}/{setup}/rise_constraint"),
        1 => format!("{data}/{setup}/fall_constraint"),
        2 => format!("{data}/{hold}/fall_constraint"),
        _ => format!("{data}/{hold}/rise_constraint"),
    }
}

/// Solves the pairs on every side state of one pin and keeps the worst of each figure. Guesses and
/// results are in the data pin's edges; a state that rests high is solved in swapped captures.
pub fn solve_states(tracers: &[Tracer], slews: &[(f64, f64)], guesses: &[[Option<Guess>; 4]]) -> Result<Vec<Solved>> {
    let mut worst: Option<Vec<Solved>> = None;
    for tracer in tracers {
        let inverted = tracer.target.inverted();
        let own: Vec<[Option<Guess>; 4]> = guesses.iter().map(|g| if inverted { [g[1].clone(), g[0].clone(), g[3].clone(), g[2].clone()] } else { g.clone() }).collect();
        let solved: Vec<Solved> = solve(tracer, slews, &own)?.into_iter().map(|s| if inverted { s.swapped() } else { s }).collect();
        worst = Some(match worst {
            None => solved,
            Some(before) => before.iter().zip(&solved).map(|(a, b)| a.worst(b)).collect(),
        });
    }
    worst.ok_or_else(|| anyhow!("no side state to solve"))
}

/// Solves every pair of a grid that is not solved yet, in waves: each wave takes the open pairs
/// whose predictions rank best, so a pair waits for neighbours that predict it well
pub fn solve_grid(tracers: &[Tracer], data: &[f64], clock: &[f64], solved: &mut Vec<Solved>) -> Result<()> {
    solve_waves(tracers, data, clock, solved)
}

/// An open pair of a grid: its indices and the prediction of each figure with its rank
pub type Open = (usize, usize, [Option<(f64, usize)>; 4]);

/// Worst rank of the four predictions of a pair; a figure without one ranks 4
pub fn rank(predictions: &[Option<(f64, usize)>; 4]) -> usize {
    predictions.iter().map(|x| x.map(|(_, r)| r).unwrap_or(4)).max().unwrap_or(4)
}

/// The pairs of the next wave: every open pair of the best rank, or the first alone when none has a prediction
pub fn next_wave(open: Vec<Open>) -> Vec<Open> {
    let best = open.iter().map(|(_, _, p)| rank(p)).min().unwrap_or(4);
    if best == 4 {
        open.into_iter().take(1).collect()
    } else {
        open.into_iter().filter(|(_, _, p)| rank(p) == best).collect()
    }
}

/// Brackets of one figure of a wave: the prediction by its rank, the nearest neighbour, then
/// wider brackets around the prediction before the whole ray, each four times the last
pub fn wave_guess(settings: &Settings, value: f64, rank: usize, neighbour: Option<f64>) -> Guess {
    let mut brackets = vec![(value, half_width(settings, rank))];
    if let Some(neighbour) = neighbour.filter(|_| rank < 3) {
        brackets.push((neighbour, settings.predict));
    }
    brackets.push((value, 4.0 * settings.predict));
    brackets.push((value, 16.0 * settings.predict));
    Guess { brackets, precision: settings.table_precision }
}

/// The waves of one grid
fn solve_waves(tracers: &[Tracer], data: &[f64], clock: &[f64], solved: &mut Vec<Solved>) -> Result<()> {
    let tracer = tracers.first().ok_or_else(|| anyhow!("no side state to solve"))?;
        loop {
            let mut open: Vec<Open> = Vec::new();
            for i in 0..data.len() {
                for j in 0..clock.len() {
                    if solved.iter().any(|s| near(s.data_slew, data[i]) && near(s.clock_slew, clock[j])) {
                        continue;
                    }
                    let predictions = [0, 1, 2, 3].map(|figure| {
                        let known = |a: usize, b: usize| solved.iter().find(|s| near(s.data_slew, data[a]) && near(s.clock_slew, clock[b])).map(|s| s.figures()[figure]);
                        predict(data, clock, &known, i, j)
                    });
                    open.push((i, j, predictions));
                }
            }
            if open.is_empty() {
                break;
            }
            let chosen = next_wave(open);
            let slews: Vec<(f64, f64)> = chosen.iter().map(|&(i, j, _)| (data[i], clock[j])).collect();
            let s = tracer.settings;
            let guesses: Vec<[Option<Guess>; 4]> = chosen
                .iter()
                .map(|&(i, j, p)| {
                    [0, 1, 2, 3].map(|figure| {
                        let (value, rank) = p[figure]?;
                        let known = |a: usize, b: usize| solved.iter().find(|s| near(s.data_slew, data[a]) && near(s.clock_slew, clock[b])).map(|s| s.figures()[figure]);
                        Some(wave_guess(&s, value, rank, nearest(data, clock, &known, i, j)))
                    })
                })
                .collect();
            solved.extend(solve_states(tracers, &slews, &guesses)?);
        }
    Ok(())
}

/// The constraint tables of one pin from the kit's index, refined where the off-grid check misses,
/// the worst of its side states at every point
pub fn characterise(tracers: &[Tracer]) -> Result<Tables> {
    let tracer = tracers.first().ok_or_else(|| anyhow!("no side state to characterise"))?;
    let ctx = tracer.ctx;
    let mut data = offgrid::merge(&ctx.header.constraint_index_1, &ctx.method.contour.extra_data_slew);
    let mut clock = offgrid::merge(&ctx.header.constraint_index_2, &ctx.method.contour.extra_clock_slew);
    let (pct, floor) = (ctx.method.offgrid.bound_pct, ctx.method.offgrid.bound_ps * 1e-12 / ctx.time_unit());
    let data_pin = tracer.target.data().to_string();
    let mut solved: Vec<Solved> = Vec::new();
    let mut round = 0;
    loop {
        solve_grid(tracers, &data, &clock, &mut solved)?;
        let tables = [table_of(&data, &clock, &solved, 0)?, table_of(&data, &clock, &solved, 1)?, table_of(&data, &clock, &solved, 2)?, table_of(&data, &clock, &solved, 3)?];

        // OFF-GRID CHECK
        let between = liberty::offgrid_points(&data, &clock);
        let fresh: Vec<(f64, f64)> = between.iter().copied().filter(|&(d, c)| !solved.iter().any(|s| near(s.data_slew, d) && near(s.clock_slew, c))).collect();
        let unit = ctx.time_unit();
        let guesses: Vec<[Option<Guess>; 4]> = fresh
            .iter()
            .map(|&(d, c)| {
                [0, 1, 2, 3].map(|figure| {
                    tables[figure].interpolate(d, c).map(|value| offgrid_guess(value, pct, floor, unit))
                })
            })
            .collect();
        solved.extend(solve_states(tracers, &fresh, &guesses)?);
        let mut misses = Vec::new();
        for (figure, table) in tables.iter().enumerate() {
            for &(d, c) in &between {
                let s = solved.iter().find(|s| near(s.data_slew, d) && near(s.clock_slew, c)).expect("every off-grid point was solved");
                let interpolated = table.interpolate(d, c).ok_or_else(|| anyhow!("off-grid point ({d}, {c}) lies outside the table"))?;
                misses.push(check_point(&table_name(tracer.kind, &data_pin, figure), d, c, interpolated, s.figures()[figure], s.beyond[figure], pct, floor));
            }
        }
        if misses.iter().all(Miss::passes) || round == REFINE_ROUNDS {
            return Ok(Tables { pin: data_pin, data_slews: data, clock_slews: clock, tables, offgrid: misses, solved });
        }
        let (xs, ys) = offgrid::refinement(&misses, &data, &clock)?;
        println!(
            "constraint off-grid round {}: {} points miss; adding {} data slews and {} clock slews",
            round + 1,
            misses.iter().filter(|m| !m.passes()).count(),
            xs.len(),
            ys.len()
        );
        data = offgrid::merge(&data, &xs);
        clock = offgrid::merge(&clock, &ys);
        round += 1;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ray_ends_and_directions() {
        let thresholds = super::super::bench::Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, slew_derate: 1.0 };
        let f = setuphold::frame(Kind::Flop, &thresholds, 1.2, 0.1e-9, 0.1e-9, 23.4e-15, 0.5e-9, 0.1);
        let setup_end = skews(&f, 0.0, ray_length(&f, 0.0));
        assert_eq!(setup_end.hold, f.anchor);
        assert!((setup_end.setup + setup_end.hold + f.data_ramp / 2.0).abs() < 1e-18);
        let hold_end = skews(&f, 90.0, ray_length(&f, 90.0));
        assert_eq!(hold_end.setup, f.anchor);
        assert!((hold_end.setup + hold_end.hold + f.data_ramp / 2.0).abs() < 1e-18);
        let knee = skews(&f, 45.0, ray_length(&f, 45.0));
        assert!((knee.setup - knee.hold).abs() < 1e-18);
        assert!((knee.setup + knee.hold + f.data_ramp / 2.0).abs() < 1e-18);
        assert!((distance_of(&f, f.anchor - 0.2e-9) - 0.2e-9).abs() < 1e-21);
    }

    /// A table whose corners all differ: f = 1 + 2 x + 3 y + 5 x y
    fn plane(x: f64, y: f64) -> f64 {
        1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y
    }

    #[test]
    fn predictions_by_rank() {
        let data = [0.0, 0.5, 1.5, 2.5];
        let clock = [0.0, 1.0, 3.0];
        let all = |a: usize, b: usize| Some(plane(data[a], clock[b]));

        // between two on the data axis, off the middle of the interval
        let (value, rank) = predict(&data, &clock, &|a, b| if a == 1 { None } else { all(a, b) }, 1, 1).unwrap();
        assert_eq!(rank, 0);
        assert!((value - plane(0.5, 1.0)).abs() < 1e-12, "bilinear in x at fixed y is exact");

        // between two in the last interval of each axis
        let (value, rank) = predict(&data, &clock, &|a, b| if a == 2 { None } else { all(a, b) }, 2, 2).unwrap();
        assert_eq!(rank, 0);
        assert!((value - plane(1.5, 3.0)).abs() < 1e-12, "data 1.5 lies between 0.5 and 2.5");
        let (value, rank) = predict(&data, &clock, &|a, b| if b == 1 { None } else { all(a, b) }, 3, 1).unwrap();
        assert_eq!(rank, 0);
        assert!((value - plane(2.5, 1.0)).abs() < 1e-12, "clock 1 lies between 0 and 3");

        // the plane through three corners meets the fourth in the last interval of both axes
        let known = |a: usize, b: usize| if (a, b) == (3, 2) || a < 2 || b < 1 { None } else { all(a, b) };
        let (value, rank) = predict(&data, &clock, &known, 3, 2).unwrap();
        assert_eq!(rank, 1);
        let expected = plane(1.5, 3.0) + plane(2.5, 1.0) - plane(1.5, 1.0);
        assert!((value - expected).abs() < 1e-12);
        assert!((value - plane(2.5, 3.0)).abs() > 1.0, "a bilinear table is not a plane");

        // a line through two on the clock axis with unequal spacing
        let known = |a: usize, b: usize| if a == 0 && b < 2 { all(a, b) } else { None };
        let (value, rank) = predict(&data, &clock, &known, 0, 2).unwrap();
        assert_eq!(rank, 2);
        assert!((value - plane(0.0, 3.0)).abs() < 1e-12, "linear along y at x = 0");

        // the nearest alone, and nothing
        let known = |a: usize, b: usize| if (a, b) == (0, 0) { all(a, b) } else { None };
        assert_eq!(predict(&data, &clock, &known, 1, 0), Some((plane(0.0, 0.0), 3)));
        assert_eq!(predict(&data, &clock, &|_, _| None, 1, 1), None);
    }

    // UNEQUAL SPACING

    // no interval of either index is 1 wide or starts at 0
    const DATA: [f64; 4] = [0.2, 0.5, 1.5, 3.5];
    const CLOCK: [f64; 4] = [0.1, 0.4, 1.2, 3.2];

    fn only(points: &'static [(usize, usize)]) -> impl Fn(usize, usize) -> Option<f64> {
        move |a, b| points.contains(&(a, b)).then(|| plane(DATA[a], CLOCK[b]))
    }

    fn exact(i: usize, j: usize) -> f64 {
        plane(DATA[i], CLOCK[j])
    }

    #[test]
    fn predictions_on_unequal_spacing() {
        let at = |known: &dyn Fn(usize, usize) -> Option<f64>, i: usize, j: usize| predict(&DATA, &CLOCK, known, i, j).unwrap();
        let close = |(value, rank): (f64, usize), want: f64, want_rank: usize| (value - want).abs() < 1e-12 && rank == want_rank;

        // between two on either axis
        let p = at(&only(&[(0, 2), (2, 2)]), 1, 2);
        assert!(close(p, exact(1, 2), 0), "{p:?}");
        let p = at(&only(&[(2, 1), (2, 3)]), 2, 2);
        assert!(close(p, exact(2, 2), 0), "{p:?}");

        // three corners of each quadrant
        for (di, dj) in [(-1, -1), (1, -1), (-1, 1), (1, 1)] {
            let (a, b) = ((2 + di) as usize, (2 + dj) as usize);
            let corners = vec![(a, 2), (2, b), (a, b)];
            let known = |x: usize, y: usize| corners.contains(&(x, y)).then(|| plane(DATA[x], CLOCK[y]));
            let p = at(&known, 2, 2);
            assert!(close(p, exact(a, 2) + exact(2, b) - exact(a, b), 1), "quadrant ({di}, {dj}): {p:?}");
        }

        // a line through two from each side, exact along one axis of a bilinear table
        let p = at(&only(&[(0, 1), (1, 1)]), 2, 1);
        assert!(close(p, exact(2, 1), 2), "from below in data: {p:?}");
        let p = at(&only(&[(2, 1), (3, 1)]), 1, 1);
        assert!(close(p, exact(1, 1), 2), "from above in data: {p:?}");
        let p = at(&only(&[(1, 0), (1, 1)]), 1, 2);
        assert!(close(p, exact(1, 2), 2), "from below in clock: {p:?}");
        let p = at(&only(&[(1, 2), (1, 3)]), 1, 1);
        assert!(close(p, exact(1, 1), 2), "from above in clock: {p:?}");

        // the nearest goes data below, clock below, data above, clock above, then the diagonals
        assert_eq!(at(&only(&[(1, 2), (2, 1)]), 2, 2), (exact(1, 2), 3));
        assert_eq!(at(&only(&[(2, 1), (3, 2)]), 2, 2), (exact(2, 1), 3));
        assert_eq!(at(&only(&[(3, 2), (2, 3)]), 2, 2), (exact(3, 2), 3));
        assert_eq!(at(&only(&[(1, 1), (3, 3), (1, 3), (3, 1)]), 2, 2), (exact(1, 1), 3));
        assert_eq!(at(&only(&[(3, 3), (1, 3)]), 2, 2), (exact(3, 3), 3));
    }

    #[test]
    fn nearest_in_order_on_unequal_spacing() {
        let near = |known: &dyn Fn(usize, usize) -> Option<f64>| nearest(&DATA, &CLOCK, known, 2, 2);
        let ring = [(1, 2), (2, 1), (3, 2), (2, 3), (1, 1), (3, 3), (1, 3), (3, 1)];
        for k in 0..ring.len() {
            let rest = ring[k..].to_vec();
            let known = |a: usize, b: usize| rest.contains(&(a, b)).then(|| plane(DATA[a], CLOCK[b]));
            assert_eq!(near(&known), Some(exact(ring[k].0, ring[k].1)), "first known {:?}", ring[k]);
        }
        assert_eq!(near(&only(&[(0, 0), (2, 0), (0, 2)])), None, "two steps away is not a neighbour");
    }

    #[test]
    fn half_width_doubles_by_rank_up_to_the_prediction() {
        let settings = Settings { pushout: 0.1, contour_precision: 0.1e-12, table_precision: 0.5e-12, rays: 5, anchor: 0.5e-9, predict: 3e-12, interpolate: 0.5e-12, load: 0.0, unseen: 2e-12 };
        let widths: Vec<f64> = (0..5).map(|rank| half_width(&settings, rank)).collect();
        assert_eq!(widths, [0.5e-12, 1e-12, 2e-12, 3e-12, 3e-12]);
    }

    // SOLVED FROM RAYS

    /// Both captures of one direction, each bracketed at once around its distance
    fn bracketed(pairs: &[Pair], angle: f64, distances: [f64; 2]) -> Traced {
        let half = 0.25e-12;
        let mut traced = Traced::with(pairs, 0, angle, distances.map(|r| (vec![(r, half)], 1e-12)));
        for (ray, r) in traced.rays.iter_mut().zip(distances) {
            assert_eq!(ray.next(), [r - half, r + half]);
            ray.update(&[(r - half, Probe::Pass(200e-12)), (r + half, Probe::Fail)]);
        }
        traced
    }

    #[test]
    fn solved_keeps_the_four_figures_apart() {
        let thresholds = super::super::bench::Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, slew_derate: 1.0 };
        let frame = setuphold::frame(Kind::Flop, &thresholds, 1.2, 0.1e-9, 0.1e-9, 23.4e-15, 0.5e-9, 0.1);
        let pairs = [Pair { data_slew: 0.1, clock_slew: 0.1, frame, reference: [150e-12, 160e-12] }];

        // setup of the rising and falling capture, then their holds
        let distances = [0.40e-9, 0.45e-9, 0.55e-9, 0.60e-9];
        let traced = [bracketed(&pairs, 0.0, [distances[0], distances[1]]), bracketed(&pairs, 90.0, [distances[2], distances[3]])];
        let solved = assemble("sg13g2_dfrbp_1", &pairs, &traced, 1e-9).unwrap();
        assert_eq!(solved.len(), 1);
        let s = &solved[0];
        for k in 0..4 {
            let pass = (frame.anchor - (distances[k] - 0.25e-12)) / 1e-9;
            let fail = (frame.anchor - (distances[k] + 0.25e-12)) / 1e-9;
            assert!((s.figures()[k] - pass).abs() < 1e-12, "{}: {} against {pass}", FIGURES[k], s.figures()[k]);
            assert!((s.beyond[k] - fail).abs() < 1e-12, "{} beyond: {} against {fail}", FIGURES[k], s.beyond[k]);
        }

        // a hold ray left open fails with its figure named
        let mut open = traced.clone();
        open[1].rays[1] = Ray::new(1e-9, 1e-12, 160e-12, None);
        let message = assemble("sg13g2_dfrbp_1", &pairs, &open, 1e-9).unwrap_err().to_string();
        assert!(message.contains("hold of the falling capture of sg13g2_dfrbp_1"), "{message}");
    }

    #[test]
    fn off_grid_check_just_inside_and_just_past_its_width() {
        // 2 ps floor below 42 ps, 5 % of the value over 1.05 above it
        assert!((check_half_width(0.01, 5.0, 0.002) - 0.002).abs() < 1e-15);
        assert!((check_half_width(-0.21, 5.0, 0.002) - 0.01).abs() < 1e-12);
        let half = 0.002;
        let inside = check_point("t", 0.3, 0.3, 0.01, 0.01 + half, 0.01 - half, 5.0, 0.002);
        assert!(inside.passes());
        assert!((inside.error.abs() - half).abs() < 1e-12, "a held check is reported at its width");

        // the boundary lies past the width on either side: the bracket's middle is reported
        for (pass, fail) in [(0.01 + half + 0.0004, 0.01 + half - 0.0001), (0.01 - half - 0.0001, 0.01 - half - 0.0006)] {
            let miss = check_point("t", 0.3, 0.3, 0.01, pass, fail, 5.0, 0.002);
            assert!(!miss.passes(), "{miss:?}");
            assert!((miss.simulated - 0.5 * (pass + fail)).abs() < 1e-15);
        }
    }

    // WAVES OF A GRID

    fn project_settings() -> Settings {
        let method = crate::config::Method::load(std::path::Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        Settings::from_contour(&method.contour).unwrap()
    }

    #[test]
    fn contour_settings_are_in_seconds() {
        // interpolate_ps 3, predict_ps 25, table_bracket_ps 0.5, unseen_ps 2
        let s = project_settings();
        for (name, got, want) in [("interpolate", s.interpolate, 3e-12), ("predict", s.predict, 25e-12), ("table bracket", s.table_precision, 0.5e-12), ("unseen", s.unseen, 2e-12)] {
            assert!((got - want).abs() < 1e-9 * want, "{name}: {got:e} s");
        }

        let method = crate::config::Method::load(std::path::Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        for bad in [0.0, -25.0, f64::NAN, f64::INFINITY] {
            let mut contour = method.contour.clone();
            contour.predict_ps = bad;
            let error = Settings::from_contour(&contour).unwrap_err().to_string();
            assert!(error.contains("predict_ps must be positive"), "{error}");
        }
        let mut contour = method.contour.clone();
        contour.rays = 1;
        assert!(Settings::from_contour(&contour).is_err());
    }

    #[test]
    fn wave_brackets_of_a_recorded_grid() {
        let s = project_settings();

        // (1, 2) lies between (0, 2) and (2, 2) on the data axis, and (0, 2) is its nearest
        let known = only(&[(0, 2), (2, 2), (1, 1)]);
        let (value, rank) = predict(&DATA, &CLOCK, &known, 1, 2).unwrap();
        assert_eq!(rank, 0);
        let guess = wave_guess(&s, value, rank, nearest(&DATA, &CLOCK, &known, 1, 2));
        let want = [(value, 3e-12), (exact(0, 2), 25e-12), (value, 100e-12), (value, 400e-12)];
        assert_eq!(guess.brackets.len(), want.len(), "{guess:?}");
        for ((got, half), (centre, width)) in guess.brackets.iter().zip(want) {
            assert!((got - centre).abs() < 1e-12, "{guess:?}");
            assert!((half - width).abs() < 1e-9 * width, "half width {half:e} s against {width:e} s");
        }
        assert!((guess.precision - 0.5e-12).abs() < 1e-24);

        // from the nearest alone the neighbour is the prediction, so it adds no bracket
        let known = only(&[(0, 0)]);
        let (value, rank) = predict(&DATA, &CLOCK, &known, 1, 0).unwrap();
        let guess = wave_guess(&s, value, rank, nearest(&DATA, &CLOCK, &known, 1, 0));
        let halves: Vec<f64> = guess.brackets.iter().map(|b| b.1).collect();
        assert_eq!(halves.len(), 3, "{guess:?}");
        for (half, width) in halves.iter().zip([24e-12, 100e-12, 400e-12]) {
            assert!((half - width).abs() < 1e-9 * width, "half width {half:e} s against {width:e} s");
        }
    }

    #[test]
    fn a_wave_takes_the_pairs_whose_worst_figure_ranks_best() {
        let ranked = |ranks: [usize; 4]| ranks.map(|r| (r < 4).then_some((0.1, r)));
        assert_eq!(rank(&ranked([0, 0, 0, 3])), 3);
        assert_eq!(rank(&ranked([3, 0, 0, 0])), 3);
        assert_eq!(rank(&ranked([1, 4, 1, 1])), 4);

        // one figure from the nearest neighbour alone makes a pair wait for one predicted by planes
        let mixed: Open = (1, 1, ranked([0, 0, 0, 3]));
        let planes: Open = (2, 2, ranked([1, 1, 1, 1]));
        for open in [vec![mixed, planes], vec![planes, mixed]] {
            let chosen: Vec<(usize, usize)> = next_wave(open).iter().map(|&(i, j, _)| (i, j)).collect();
            assert_eq!(chosen, [(2, 2)]);
        }
        let chosen: Vec<(usize, usize)> = next_wave(vec![(0, 3, ranked([4; 4])), (1, 3, ranked([4; 4]))]).iter().map(|&(i, j, _)| (i, j)).collect();
        assert_eq!(chosen, [(0, 3)], "with nothing predicted the first pair goes alone");
    }

    // OFF-GRID POINT

    /// Bisects the setup ray of an off-grid point from its guess against a cell that passes for a
    /// setup of at least `edge`, and checks the point. Values are in ns.
    fn offgrid_verdict(interpolated: f64, edge: f64) -> Miss {
        let (unit, pct, floor) = (1e-9, 5.0, 0.002);
        let thresholds = super::super::bench::Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, slew_derate: 1.0 };
        let frame = setuphold::frame(Kind::Flop, &thresholds, 1.2, 0.3e-9, 0.3e-9, 23.4e-15, 0.5e-9, 0.1);
        let pairs = [Pair { data_slew: 0.3, clock_slew: 0.3, frame, reference: [150e-12, 160e-12] }];
        let guess = offgrid_guess(interpolated, pct, floor, unit);
        let brackets = guess.brackets.iter().map(|&(value, half)| (distance_of(&frame, value * unit), half)).collect();
        let mut traced = Traced::with(&pairs, 0, 0.0, [(brackets, guess.precision), (Vec::new(), 1e-12)]);
        let limit = distance_of(&frame, edge * unit);
        for _ in 0..100 {
            let probes = traced.rays[0].next();
            if probes.is_empty() {
                break;
            }
            let results: Vec<(f64, Probe)> = probes.into_iter().map(|r| (r, if r <= limit { Probe::Pass(200e-12) } else { Probe::Fail })).collect();
            traced.rays[0].update(&results);
        }
        let pass = traced.boundary(&pairs, 0).expect("the setup ray is bracketed").setup / unit;
        let fail = skews(&frame, 0.0, traced.rays[0].fail.expect("a failing end")).setup / unit;
        check_point("D/setup_rising/rise_constraint", 0.3, 0.3, interpolated, pass, fail, pct, floor)
    }

    #[test]
    fn off_grid_point_of_recorded_figures_just_inside_and_just_past_its_bound() {
        let solved: Vec<Solved> = [(0.1, 0.1, 0.08), (0.1, 0.5, 0.11), (0.5, 0.1, 0.09), (0.5, 0.5, 0.14)]
            .into_iter()
            .map(|(data_slew, clock_slew, setup)| Solved { data_slew, clock_slew, setup: [setup, 0.0], hold: [0.0; 2], beyond: [0.0; 4], transients: 0, cold: 0 })
            .collect();
        let table = table_of(&[0.1, 0.5], &[0.1, 0.5], &solved, 0).unwrap();
        let interpolated = table.interpolate(0.3, 0.3).unwrap();
        assert!((interpolated - 0.105).abs() < 1e-12);

        // 5 % of 0.105 ns over 1.05 is 5 ps, above the 2 ps floor
        let half = check_half_width(interpolated, 5.0, 0.002);
        assert!((half - 0.005).abs() < 1e-12);
        for side in [1.0, -1.0] {
            let inside = offgrid_verdict(interpolated, interpolated + side * 0.999 * half);
            assert!(inside.passes(), "{side}: {inside:?}");
            let past = offgrid_verdict(interpolated, interpolated + side * 1.001 * half);
            assert!(!past.passes(), "{side}: {past:?}");
            assert!(past.error.abs() > half, "{side}: {past:?}");
        }
    }

    #[test]
    fn liberty_tables_swap_the_hold_edges() {
        let t = |v: f64| Table { index_1: vec![0.1], index_2: vec![0.1], values: vec![vec![v]] };
        let out = liberty_tables(t(1.0), t(2.0), t(3.0), t(4.0));
        let picked: Vec<(&str, &str, f64)> = out.iter().map(|(g, n, table)| (*g, *n, table.values[0][0])).collect();
        assert_eq!(picked, [("setup", "rise_constraint", 1.0), ("setup", "fall_constraint", 2.0), ("hold", "rise_constraint", 4.0), ("hold", "fall_constraint", 3.0)]);
        assert_eq!(table_name(Kind::Flop, "D", 2), "D/hold_rising/fall_constraint");
        assert_eq!(table_name(Kind::Latch { active_low: false }, "D", 3), "D/hold_falling/rise_constraint");
    }
}
