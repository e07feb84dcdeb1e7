//! One delay measured twice: by necrun on the engine's run, and by ngspice's own `meas` on the same deck
//! rerun with the ngspice program.

use super::bench;
use super::context::Context;
use super::ctoq::{self, GridPoint};
use super::latch::{self, LatchArc};
use super::run::{ArcKind, TimingArc};
use crate::measure::Edge;
use crate::spice::{Bench, Outcome};
use anyhow::{anyhow, bail, Context as _, Result};
use serde::Serialize;
use std::process::Command;

/// Largest difference allowed between the two measurements, in seconds
pub const LIMIT: f64 = 0.1e-12;

#[derive(Debug, Clone, Serialize)]
pub struct Crosscheck {
    pub output: String,
    pub slew: f64,
    pub load: f64,
    pub necrun_s: f64,
    pub meas_s: f64,
}

impl Crosscheck {
    pub fn difference_ps(&self) -> f64 {
        (self.necrun_s - self.meas_s) * 1e12
    }

    pub fn passes(&self) -> bool {
        (self.necrun_s - self.meas_s).abs() <= LIMIT
    }
}

/// The delay of the arc's first output edge at one point, slew and load in library units
pub fn run(ctx: &Context, arc: &TimingArc, slew: f64, load: f64) -> Result<Crosscheck> {
    match arc.kind {
        ArcKind::Clock => flop(ctx, &arc.output, arc.inverting, slew, load),
        ArcKind::Latch(kind) => latch(ctx, arc, kind, slew, load),
    }
}

/// The first-capture delay of `output` at one point
fn flop(ctx: &Context, output: &str, inverting: bool, slew: f64, load: f64) -> Result<Crosscheck> {
    let vdd = ctx.corner.vdd;
    let point = GridPoint { slew: slew * ctx.header.time_unit_s, load: load * ctx.header.cap_unit_f };
    let timing = ctoq::timing(&ctx.thresholds, vdd, point);
    let clock = ctx.cell.clock_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("no clock pin"))?;
    let deck = ctx.deck_for_crosscheck(output);
    // the first side state; a plain flop has one
    let state = super::states::clock_states(&ctx.cell, None)?.remove(0);
    let bench = ctoq::flop_bench(&ctx.cell, &ctx.ports, deck, format!("{}/crosscheck-{output}", ctx.cell.name), &ctx.corner.name, vdd, output, &timing, point.load, &state)?;
    let label = "crosscheck".to_string();
    let spice_point = ctoq::flop_point(&ctx.cell, label, output, &timing, point.load, &state);

    // NECRUN
    let thresholds = ctx.thresholds;
    let outcome = ctx.engine.run(&bench, std::slice::from_ref(&spice_point), "crosscheck", |_, waves| {
        ctoq::measure_flop(waves, &clock, output, &timing, &thresholds, vdd, inverting)
    });
    let edges = match outcome.into_iter().next() {
        Some(Outcome::Pass(edges)) => edges,
        Some(Outcome::Fail(reason)) | Some(Outcome::Error(reason)) => bail!("crosscheck point: {reason}"),
        None => bail!("crosscheck point returned nothing"),
    };
    let necrun_s = if inverting { edges.fall_delay } else { edges.rise_delay };

    let output_edge = if inverting { Edge::Fall } else { Edge::Rise };
    let meas_s = meas_delay(ctx, &bench, timing.tstep, timing.tstop, (&clock, Edge::Rise), (output, output_edge))?;
    Ok(Crosscheck { output: output.to_string(), slew, load, necrun_s, meas_s })
}

/// The delay of a latch output's first edge from the first edge of the related pin that the arc follows
fn latch(ctx: &Context, arc: &TimingArc, kind: LatchArc, slew: f64, load: f64) -> Result<Crosscheck> {
    let vdd = ctx.corner.vdd;
    let point = GridPoint { slew: slew * ctx.header.time_unit_s, load: load * ctx.header.cap_unit_f };
    let timing = latch::timing(kind, &ctx.thresholds, vdd, ctx.cell.enable_active_low(), point);
    let name = format!("{}-to-{}", arc.related, arc.output);
    let deck = ctx.deck(&format!("{name} of {}, measured twice", ctx.cell.name));
    let bench = latch::latch_bench(&ctx.cell, &ctx.ports, deck, ctx.key(&format!("crosscheck-{name}")), &ctx.corner.name, vdd, &arc.output, &timing, point.load)?;
    let spice_point = latch::latch_point(&ctx.cell, kind, "crosscheck".into(), &arc.output, &timing, point.load);

    // NECRUN
    let thresholds = ctx.thresholds;
    let outcome = ctx.engine.run(&bench, std::slice::from_ref(&spice_point), &format!("crosscheck-{name}"), |_, waves| {
        latch::measure_latch(waves, &arc.related, &arc.output, &timing, &thresholds, vdd, arc.inverting)
    });
    let edges = match outcome.into_iter().next() {
        Some(Outcome::Pass(edges)) => edges,
        Some(Outcome::Fail(reason)) | Some(Outcome::Error(reason)) => bail!("crosscheck point: {reason}"),
        None => bail!("crosscheck point returned nothing"),
    };
    let necrun_s = if arc.inverting { edges.fall_delay } else { edges.rise_delay };

    // the enable shuts before it first opens, so its first crossing in the opening direction is the opening edge
    let output_edge = if arc.inverting { Edge::Fall } else { Edge::Rise };
    let meas_s = meas_delay(ctx, &bench, timing.tstep, timing.tstop, (&arc.related, timing.related_edges[0]), (&arc.output, output_edge))?;
    Ok(Crosscheck { output: arc.label(), slew, load, necrun_s, meas_s })
}

/// ngspice's own `meas` of the delay from the first `trigger` edge to the first `target` edge, on the
/// bench's deck run by the ngspice program in its own folder
pub fn meas_delay(ctx: &Context, bench: &Bench, tstep: f64, tstop: f64, trigger: (&str, Edge), target: (&str, Edge)) -> Result<f64> {
    meas_between(ctx, bench, tstep, tstop, &Crossing::first(trigger.0, trigger.1), &Crossing::first(target.0, target.1))
}

/// The n-th crossing of a node in one direction, counted from an optional time
#[derive(Debug, Clone)]
pub struct Crossing {
    pub node: String,
    pub edge: Edge,
    pub count: usize,
    pub after: Option<f64>,
}

impl Crossing {
    pub fn first(node: &str, edge: Edge) -> Crossing {
        Crossing { node: node.to_string(), edge, count: 1, after: None }
    }

    fn spice(&self, level: f64) -> String {
        let after = self.after.map(|t| format!(" td={}", bench::g(t))).unwrap_or_default();
        format!("v({}) val={}{after} {}={}", bench::node(&self.node), bench::g(level), self.edge.name(), self.count)
    }
}

/// ngspice's own `meas` from one crossing to another; each node is named as the bench writes it,
/// such as clk or xdut.a_741_93.t3
pub fn meas_between(ctx: &Context, bench: &Bench, tstep: f64, tstop: f64, trigger: &Crossing, target: &Crossing) -> Result<f64> {
    let vdd = ctx.corner.vdd;
    let folder = ctx.engine.config.run_dir.join("meas");
    std::fs::create_dir_all(&folder)?;
    // ngspice runs its device loops on two threads unless told otherwise
    let init = std::fs::read_to_string(ctx.kit.spiceinit()).context("cannot read the kit's .spiceinit")?;
    std::fs::write(folder.join(".spiceinit"), format!("{}\nset num_threads=1\n", init.trim_end())).context("cannot write the .spiceinit of the second measurement")?;
    let body = bench.deck.trim_end().strip_suffix(".end").ok_or_else(|| anyhow!("bench deck has no .end"))?;
    let tran = crate::spice::tran_line(tstep, tstop, &ctx.engine.config.solver).map_err(|reason| anyhow!(reason))?;
    let text = format!(
        "{body}.{tran}\n.meas tran delay trig {} targ {}\n.end\n",
        trigger.spice(trigger_level(ctx, &trigger.node) * vdd),
        target.spice(ctx.thresholds.output * vdd),
    );
    std::fs::write(folder.join("crosscheck.cir"), &text)?;
    let run = Command::new("ngspice")
        .args(["-b", "crosscheck.cir"])
        .current_dir(&folder)
        .env("PDK", crate::kit::KIT)
        .output()
        .map_err(|e| anyhow!("cannot run the ngspice program: {e}"))?;
    let stdout = String::from_utf8_lossy(&run.stdout);
    std::fs::write(folder.join("crosscheck.out"), stdout.as_bytes())?;
    if !run.status.success() {
        bail!("ngspice -b crosscheck.cir failed in {}", folder.display());
    }
    parse_meas(&stdout, "delay").ok_or_else(|| anyhow!("ngspice printed no value for delay (see {})", folder.join("crosscheck.out").display()))
}

/// A bench input is timed at the input threshold, a node of the cell at the output threshold
fn trigger_level(ctx: &Context, node: &str) -> f64 {
    if ctx.cell.pin(node).is_some() {
        ctx.thresholds.input
    } else {
        ctx.thresholds.output
    }
}

/// The value of `name = 1.23e-10 ...` in ngspice's output
pub fn parse_meas(stdout: &str, name: &str) -> Option<f64> {
    stdout.lines().find_map(|line| {
        let (left, right) = line.split_once('=')?;
        if !left.trim().eq_ignore_ascii_case(name) {
            return None;
        }
        right.split_whitespace().next()?.parse().ok()
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn meas_line() {
        let out = "junk\ndelay               =  2.070244e-10 targ=  1.222524e-09 trig=  1.015500e-09\n";
        assert!((parse_meas(out, "delay").unwrap() - 2.070244e-10).abs() < 1e-22);
        assert!(parse_meas(out, "slew").is_none());
        assert!(parse_meas("delay = failed\n", "delay").is_none());
    }

    #[test]
    fn crossings_as_meas_writes_them() {
        let late = Crossing { node: "xdut.a_741_93.t3".into(), edge: Edge::Fall, count: 2, after: Some(1.5e-9) };
        assert_eq!(late.spice(0.6), "v(xdut.a_741_93.t3) val=6e-1 td=1.5e-9 fall=2");
        assert_eq!(Crossing::first("CLK", Edge::Rise).spice(0.6), "v(clk) val=6e-1 rise=1");
    }

    fn check(necrun_s: f64, meas_s: f64) -> Crosscheck {
        Crosscheck { output: "Q".into(), slew: 0.1, load: 0.01, necrun_s, meas_s }
    }

    #[test]
    fn limit_in_both_orders() {
        assert!(check(200e-12, 200.09e-12).passes());
        assert!(check(200.09e-12, 200e-12).passes());
        assert!(!check(200e-12, 200.11e-12).passes());
        assert!(!check(200.11e-12, 200e-12).passes());
    }
}
