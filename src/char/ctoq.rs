//! Clock-to-Q bench of a flop: two captures in one transient give both output edges.

use super::bench::{self, Deck, Pulse, Thresholds};
use super::states::SideState;
use crate::cell::Cell;
use crate::measure::{crossing, crossings, transition, value_at, Edge};
use crate::spice::{Bench, MeasureError, Point, Waves};
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::HashMap;

pub(super) const DATA_EDGE: f64 = 20e-12;
pub(super) const CLOCK_START: f64 = 0.5e-9;
const RELEASE: f64 = 0.2e-9;
const LOW_TIME: f64 = 0.6e-9;
const TIME_GRID: f64 = 1e-14;

/// Times on a 10 fs grid, so that sums of them land on the same breakpoints
pub(super) fn grid(t: f64) -> f64 {
    (t / TIME_GRID).round() * TIME_GRID
}

/// One grid point: input slew in seconds, load in farads
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct GridPoint {
    pub slew: f64,
    pub load: f64,
}

/// Both edges of one output at one point, in seconds
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct OutputEdges {
    pub rise_delay: f64,
    pub fall_delay: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

/// Times of one point's waveforms
#[derive(Debug, Clone, Copy)]
pub struct Timing {
    pub ramp: f64,
    pub window: f64,
    pub clock: Pulse,
    pub data: Pulse,
    pub tstep: f64,
    pub tstop: f64,
}

/// Waveform times of a point. The window after each clock crossing grows with the ramp and the load
/// so that the slowest output edge has settled before the next event.
pub fn timing(thresholds: &Thresholds, vdd: f64, point: GridPoint) -> Timing {
    let ramp = grid(thresholds.full_ramp(point.slew));
    let load_pf = point.load * 1e12;
    let window = grid(0.6e-9 + ramp / 2.0 + 12e-9 * load_pf);

    // the low time before the second edge differs from the clock delay, so the end of the falling
    // edge and the period never fall on one time point; ngspice stops with timestep too small when
    // two breakpoints nearly coincide
    let period = 2.0 * ramp + window + LOW_TIME;
    let clock = Pulse { low: 0.0, high: vdd, delay: CLOCK_START, rise: ramp, fall: ramp, width: window, period };

    // data falls while the clock is high, after the first capture has settled
    let data_fall = grid(CLOCK_START + ramp + window - 0.2e-9);
    let data = Pulse { low: 0.0, high: vdd, delay: 0.1e-9, rise: DATA_EDGE, fall: DATA_EDGE, width: data_fall - 0.1e-9 - DATA_EDGE, period: 1.0 };

    let output_edge = 0.02e-9 + 4e-9 * load_pf;
    let tstep = grid(ramp.min(output_edge) / 12.0).clamp(1e-12, 10e-12);
    let tstop = clock.rise_start(1) + ramp / 2.0 + window;
    Timing { ramp, window, clock, data, tstep, tstop }
}

/// The level each input sits at; a clear or preset pin starts asserted and is released at RELEASE.
pub(super) fn side_source(cell: &Cell, pin: &str, vdd: f64) -> Pulse {
    let level = |high: bool| Pulse::level(if high { vdd } else { 0.0 });
    let state = &cell.state;
    let active_low = |expr: &Option<String>| expr.as_deref().is_some_and(|e| e.trim() == format!("!{pin}"));
    let active_high = |expr: &Option<String>| expr.as_deref().is_some_and(|e| e.trim() == pin);
    if active_low(&state.clear) {
        return Pulse { low: 0.0, high: vdd, delay: RELEASE, rise: DATA_EDGE, fall: DATA_EDGE, width: 1.0, period: 2.0 };
    }
    if active_high(&state.clear) {
        return Pulse { low: vdd, high: 0.0, delay: RELEASE, rise: DATA_EDGE, fall: DATA_EDGE, width: 1.0, period: 2.0 };
    }
    match cell.held.get(pin) {
        Some(&value) => level(value != 0),
        None => level(false),
    }
}

pub(super) fn source_name(pin: &str) -> String {
    format!("v{}", bench::node(pin))
}

/// The data pulse of a side state: it starts at the moving pin's resting level
pub fn state_data(state: &SideState, data: Pulse) -> Pulse {
    if state.rest_high {
        Pulse { low: data.high, high: data.low, ..data }
    } else {
        data
    }
}

/// The bench of one output of a flop in one side state, loaded at that output only
#[allow(clippy::too_many_arguments)]
pub fn flop_bench(cell: &Cell, ports: &[String], deck: Deck, key: String, corner: &str, vdd: f64, output: &str, first: &Timing, load: f64, state: &SideState) -> Result<Bench> {
    if cell.kind != "flop" {
        bail!("{} is a {}; the clock-to-Q bench takes flops", cell.name, cell.kind);
    }
    let clock = cell.clock_pin().map(|p| p.name.clone()).unwrap_or_default();
    let moving = [(clock.as_str(), first.clock), (state.moving.as_str(), state_data(state, first.data))];
    Ok(timing_bench(cell, ports, deck, key, corner, vdd, output, &moving, &state.levels, load))
}

/// Supplies, every input (the moving pins on their pulses, the held ones at the state's levels, the
/// rest at their side levels), the cell, and the load on one output
#[allow(clippy::too_many_arguments)]
pub(super) fn timing_bench(cell: &Cell, ports: &[String], mut deck: Deck, key: String, corner: &str, vdd: f64, output: &str, moving: &[(&str, Pulse)], held: &[(String, bool)], load: f64) -> Bench {
    // SUPPLIES AND INPUTS
    for pin in cell.supplies() {
        let level = if pin.direction == "power" { vdd } else { 0.0 };
        deck.line(&format!("{} {} 0 {}", source_name(&pin.name), bench::node(&pin.name), bench::g(level)));
    }
    for pin in cell.inputs() {
        let pulse = match (moving.iter().find(|(name, _)| *name == pin.name), held.iter().find(|(name, _)| *name == pin.name)) {
            (Some((_, pulse)), _) => *pulse,
            (None, Some((_, high))) => Pulse::level(if *high { vdd } else { 0.0 }),
            (None, None) => side_source(cell, &pin.name, vdd),
        };
        deck.line(&format!("{} {} 0 {}", source_name(&pin.name), bench::node(&pin.name), pulse.spice()));
    }

    // CELL AND LOAD
    deck.line(&bench::instance(&cell.name, ports));
    deck.line(&format!("cload {} 0 {}", bench::node(output), bench::g(load)));
    Bench { key, corner: corner.to_string(), deck: deck.finish() }
}

pub fn flop_point(cell: &Cell, label: String, output: &str, timing: &Timing, load: f64, state: &SideState) -> Point {
    let clock = cell.clock_pin().map(|p| p.name.clone()).unwrap_or_default();
    Point {
        label,
        alters: vec![
            timing.clock.alter(&source_name(&clock)),
            state_data(state, timing.data).alter(&source_name(&state.moving)),
            format!("alter cload = {}", bench::g(load)),
        ],
        tstep: timing.tstep,
        tstop: timing.tstop,
        vectors: vec!["time".into(), format!("v({})", bench::node(&clock)), format!("v({})", bench::node(output))],
    }
}

/// Reads both output edges. `inverting` is true for an output that falls on the first capture (Q_N).
pub fn measure_flop(waves: &Waves, clock: &str, output: &str, timing: &Timing, thresholds: &Thresholds, vdd: f64, inverting: bool) -> Result<OutputEdges, MeasureError> {
    let vector = |name: String| waves.get(&name).ok_or_else(|| MeasureError::Error(format!("no vector {name}")));
    let time = vector("time".into())?;
    let clk = vector(format!("v({})", bench::node(clock)))?;
    let out = vector(format!("v({})", bench::node(output)))?;
    let missing = |what: &str| MeasureError::Error(format!("{output}: no {what}"));

    // STARTING STATE
    let start = value_at(time, out, timing.clock.rise_start(0)).ok_or_else(|| missing("sample at the first clock edge"))?;
    let start_high = start > 0.9 * vdd;
    let start_low = start < 0.1 * vdd;
    if (inverting && !start_high) || (!inverting && !start_low) {
        return Err(MeasureError::Error(format!("{output} starts at {start:.3} V, not at its reset level")));
    }

    // TWO CAPTURES
    let starts = [timing.clock.rise_start(0), timing.clock.rise_start(1)];
    two_edges(time, clk, out, clock, output, starts, [Edge::Rise, Edge::Rise], timing.tstop, thresholds, vdd, inverting)
}

/// Delay and transition of the output edge that follows each of two edges of the related pin,
/// the first starting at starts[0] and the second at starts[1]. The output must cross 50 % exactly
/// once in the direction expected after each.
#[allow(clippy::too_many_arguments)]
pub(super) fn two_edges(
    time: &[f64],
    input: &[f64],
    out: &[f64],
    related: &str,
    output: &str,
    starts: [f64; 2],
    related_edges: [Edge; 2],
    tstop: f64,
    thresholds: &Thresholds,
    vdd: f64,
    inverting: bool,
) -> Result<OutputEdges, MeasureError> {
    let missing = |what: &str| MeasureError::Error(format!("{output}: no {what}"));
    let in_level = thresholds.input * vdd;
    let out_level = thresholds.output * vdd;
    let first_edge = if inverting { Edge::Fall } else { Edge::Rise };
    let mut delays = [0.0; 2];
    let mut transitions = [0.0; 2];
    for (k, edge) in [first_edge, first_edge.opposite()].into_iter().enumerate() {
        let begin = starts[k];
        let end = if k == 0 { starts[1] } else { tstop };
        let related_at = crossing(time, input, in_level, related_edges[k], begin).ok_or_else(|| missing(&format!("crossing of {related} edge {}", k + 1)))?;
        let hits: Vec<(f64, Edge)> = crossings(time, out, out_level, begin).into_iter().filter(|(t, _)| *t < end).collect();
        if hits.is_empty() {
            return Err(missing(&format!("{} after {related} edge {}", edge.name(), k + 1)));
        }
        if hits.len() > 1 || hits[0].1 != edge {
            return Err(MeasureError::Error(format!("{output} crosses {} times after {related} edge {}", hits.len(), k + 1)));
        }
        delays[k] = hits[0].0 - related_at;
        transitions[k] = transition(time, out, edge, 0.0, vdd, thresholds.slew_lower, thresholds.slew_upper, begin)
            .ok_or_else(|| missing(&format!("{} transition after {related} edge {}", edge.name(), k + 1)))?
            / thresholds.slew_derate;
    }
    let (rise, fall) = if inverting { (1, 0) } else { (0, 1) };
    Ok(OutputEdges { rise_delay: delays[rise], fall_delay: delays[fall], rise_transition: transitions[rise], fall_transition: transitions[fall] })
}

/// Points of a grid with their labels and timings
pub fn grid_points(thresholds: &Thresholds, vdd: f64, slews: &[f64], loads: &[f64]) -> Vec<(String, GridPoint, Timing)> {
    let mut points = Vec::new();
    for &slew in slews {
        for &load in loads {
            let point = GridPoint { slew, load };
            points.push((format!("slew{:.6e}_load{:.6e}", slew, load), point, timing(thresholds, vdd, point)));
        }
    }
    points
}

pub type Edges = HashMap<String, OutputEdges>;

#[cfg(test)]
mod tests {
    use super::*;

    fn thresholds() -> Thresholds {
        Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, slew_derate: 1.0 }
    }

    #[test]
    fn timing_orders_events() {
        for (slew, load) in [(18.6e-12, 1e-15), (2.5074e-9, 0.3e-12), (2.5074e-9, 1e-15), (18.6e-12, 0.3e-12)] {
            let t = timing(&thresholds(), 1.2, GridPoint { slew, load });
            let data_fall = t.data.fall_start(0);
            assert!(data_fall > t.clock.rise_start(0) + t.ramp, "data falls while the clock is high");
            assert!(data_fall + DATA_EDGE < t.clock.fall_start(0), "data settles before the clock falls");
            assert!(t.clock.rise_start(1) > t.clock.fall_start(0) + t.ramp, "second capture after the clock is low");
            assert!(t.tstop > t.clock.rise_start(1) + t.ramp);
            assert!((t.clock.fall_start(0) + t.ramp - t.clock.period).abs() > 0.05e-9, "falling edge ends away from the period");
            assert!(t.tstep >= 1e-12 && t.tstep <= 10e-12);
        }
    }

    fn synthetic(timing: &Timing, delay: f64, edge: f64, inverting: bool) -> Waves {
        let vdd = 1.2;
        let time: Vec<f64> = (0..=((timing.tstop / 1e-12) as usize)).map(|k| k as f64 * 1e-12).collect();
        let clock_at = |k: usize| timing.clock.rise_start(k) + timing.ramp / 2.0;
        let ramp = |t: f64, t0: f64| ((t - t0) / edge).clamp(0.0, 1.0);
        let clk: Vec<f64> = time
            .iter()
            .map(|&t| {
                let up = |k: usize| ((t - timing.clock.rise_start(k)) / timing.ramp).clamp(0.0, 1.0);
                let down = ((t - timing.clock.fall_start(0)) / timing.ramp).clamp(0.0, 1.0);
                vdd * (up(0) - down + up(1))
            })
            .collect();
        let q: Vec<f64> = time
            .iter()
            .map(|&t| {
                let v = ramp(t, clock_at(0) + delay - edge / 2.0) - ramp(t, clock_at(1) + delay - edge / 2.0);
                vdd * if inverting { 1.0 - v } else { v }
            })
            .collect();
        let mut waves = Waves::new();
        waves.insert("time".into(), time);
        waves.insert("v(clk)".into(), clk);
        waves.insert("v(q)".into(), q);
        waves
    }

    #[test]
    fn synthetic_flop_edges() {
        let t = timing(&thresholds(), 1.2, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
        let waves = synthetic(&t, 150e-12, 60e-12, false);
        let edges = measure_flop(&waves, "CLK", "Q", &t, &thresholds(), 1.2, false).unwrap();
        assert!((edges.rise_delay - 150e-12).abs() < 0.05e-12, "{edges:?}");
        assert!((edges.fall_delay - 150e-12).abs() < 0.05e-12);
        assert!((edges.rise_transition - 36e-12).abs() < 0.05e-12);
        assert!((edges.fall_transition - 36e-12).abs() < 0.05e-12);
    }

    #[test]
    fn inverting_output_swaps_edges() {
        let t = timing(&thresholds(), 1.2, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
        let waves = synthetic(&t, 150e-12, 60e-12, true);
        assert!(measure_flop(&waves, "CLK", "Q", &t, &thresholds(), 1.2, true).is_ok());
        let wrong = measure_flop(&waves, "CLK", "Q", &t, &thresholds(), 1.2, false).unwrap_err();
        assert!(matches!(wrong, MeasureError::Error(_)));
    }

    #[test]
    fn missing_vector_and_missing_edge_are_errors() {
        let t = timing(&thresholds(), 1.2, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
        let mut waves = synthetic(&t, 150e-12, 60e-12, false);
        waves.remove("v(q)");
        assert!(matches!(measure_flop(&waves, "CLK", "Q", &t, &thresholds(), 1.2, false), Err(MeasureError::Error(_))));

        let mut flat = synthetic(&t, 150e-12, 60e-12, false);
        let n = flat["time"].len();
        flat.insert("v(q)".into(), vec![0.0; n]);
        assert!(matches!(measure_flop(&flat, "CLK", "Q", &t, &thresholds(), 1.2, false), Err(MeasureError::Error(_))));
    }
}
