//! Latch benches: enable-to-Q of the opening edge and transparent D-to-Q, both output edges in one transient.

use super::bench::{self, Deck, Pulse, Thresholds};
use super::ctoq::{grid, source_name, timing_bench, two_edges, GridPoint, OutputEdges, CLOCK_START, DATA_EDGE};
use crate::cell::Cell;
use crate::measure::{crossings, value_at, Edge};
use crate::spice::{Bench, MeasureError, Point, Waves};
use anyhow::{bail, Result};

/// Still time on either side of a D edge while the latch is shut
const QUIET: f64 = 0.3e-9;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LatchArc {
    /// opening edge of the enable
    Enable,
    /// D through the open latch
    Data,
}

/// Times of one point's waveforms
#[derive(Debug, Clone, Copy)]
pub struct Timing {
    pub ramp: f64,
    pub window: f64,
    pub enable: Pulse,
    pub data: Pulse,
    /// starts of the two input ramps that the output follows
    pub starts: [f64; 2],
    /// direction of the related pin on those ramps
    pub related_edges: [Edge; 2],
    pub tstep: f64,
    pub tstop: f64,
}

/// Waveform times of a point. The latch starts open with D low, so Q is low after the operating
/// point even without a clear. The window after each edge is the flop's.
pub fn timing(arc: LatchArc, thresholds: &Thresholds, vdd: f64, active_low: bool, point: GridPoint) -> Timing {
    let ramp = grid(thresholds.full_ramp(point.slew));
    let load_pf = point.load * 1e12;
    let window = grid(0.6e-9 + ramp / 2.0 + 12e-9 * load_pf);
    let output_edge = 0.02e-9 + 4e-9 * load_pf;
    let tstep = grid(ramp.min(output_edge) / 12.0).clamp(1e-12, 10e-12);
    let (open, shut) = if active_low { (0.0, vdd) } else { (vdd, 0.0) };

    match arc {
        LatchArc::Enable => {
            // the pulse's first transition closes the latch and its second opens it; the open time
            // after each opening keeps the end of the opening ramp well away from the period
            let closed = grid(2.0 * QUIET + DATA_EDGE);
            let period = grid(1.5 * ramp + closed + window);
            let enable = Pulse { low: open, high: shut, delay: CLOCK_START, rise: ramp, fall: ramp, width: closed, period };
            let data = Pulse { low: 0.0, high: vdd, delay: grid(CLOCK_START + ramp + QUIET), rise: DATA_EDGE, fall: DATA_EDGE, width: period - DATA_EDGE, period: 1.0 };
            let starts = [enable.fall_start(0), enable.fall_start(1)];
            let opening = if active_low { Edge::Fall } else { Edge::Rise };
            Timing { ramp, window, enable, data, starts, related_edges: [opening; 2], tstep, tstop: starts[1] + ramp / 2.0 + window }
        }
        LatchArc::Data => {
            let enable = Pulse::level(open);
            let data = Pulse { low: 0.0, high: vdd, delay: CLOCK_START, rise: ramp, fall: ramp, width: grid(window - ramp / 2.0), period: 1.0 };
            let starts = [data.rise_start(0), data.fall_start(0)];
            Timing { ramp, window, enable, data, starts, related_edges: [Edge::Rise, Edge::Fall], tstep, tstop: starts[1] + ramp / 2.0 + window }
        }
    }
}

/// The pin whose edge the arc follows
pub fn related_pin(cell: &Cell, arc: LatchArc) -> Option<String> {
    match arc {
        LatchArc::Enable => cell.clock_pin(),
        LatchArc::Data => cell.data_pin(),
    }
    .map(|p| p.name.clone())
}

/// The bench of one output of a latch, loaded at that output only
pub fn latch_bench(cell: &Cell, ports: &[String], deck: Deck, key: String, corner: &str, vdd: f64, output: &str, first: &Timing, load: f64) -> Result<Bench> {
    if cell.kind != "latch" {
        bail!("{} is a {}; the latch bench takes latches", cell.name, cell.kind);
    }
    let enable = related_pin(cell, LatchArc::Enable).unwrap_or_default();
    let data = related_pin(cell, LatchArc::Data).unwrap_or_default();
    Ok(timing_bench(cell, ports, deck, key, corner, vdd, output, &[(enable.as_str(), first.enable), (data.as_str(), first.data)], &[], load))
}

pub fn latch_point(cell: &Cell, arc: LatchArc, label: String, output: &str, timing: &Timing, load: f64) -> Point {
    let enable = related_pin(cell, LatchArc::Enable).unwrap_or_default();
    let data = related_pin(cell, LatchArc::Data).unwrap_or_default();
    let related = if arc == LatchArc::Enable { &enable } else { &data };
    Point {
        label,
        alters: vec![
            timing.enable.alter(&source_name(&enable)),
            timing.data.alter(&source_name(&data)),
            format!("alter cload = {}", bench::g(load)),
        ],
        tstep: timing.tstep,
        tstop: timing.tstop,
        vectors: vec!["time".into(), format!("v({})", bench::node(related)), format!("v({})", bench::node(output))],
    }
}

/// Reads both output edges, each from the 50 % crossing of the related pin's edge. `inverting` is
/// true for an output that falls first (a negative-unate D arc).
pub fn measure_latch(waves: &Waves, related: &str, output: &str, timing: &Timing, thresholds: &Thresholds, vdd: f64, inverting: bool) -> Result<OutputEdges, MeasureError> {
    let vector = |name: String| waves.get(&name).ok_or_else(|| MeasureError::Error(format!("no vector {name}")));
    let time = vector("time".into())?;
    let input = vector(format!("v({})", bench::node(related)))?;
    let out = vector(format!("v({})", bench::node(output)))?;
    let missing = |what: &str| MeasureError::Error(format!("{output}: no {what}"));
    let out_level = thresholds.output * vdd;

    // STARTING STATE
    let start = value_at(time, out, timing.starts[0]).ok_or_else(|| missing(&format!("sample at the first edge of {related}")))?;
    let start_high = start > 0.9 * vdd;
    let start_low = start < 0.1 * vdd;
    if (inverting && !start_high) || (!inverting && !start_low) {
        return Err(MeasureError::Error(format!("{output} is at {start:.3} V at the first edge of {related}, not at its initial level")));
    }
    let early = crossings(time, out, out_level, 0.0).into_iter().filter(|(t, _)| *t < timing.starts[0]).count();
    if early > 0 {
        return Err(MeasureError::Error(format!("{output} crosses {early} times before the first edge of {related}")));
    }

    // TWO EDGES
    two_edges(time, input, out, related, output, timing.starts, timing.related_edges, timing.tstop, thresholds, vdd, inverting)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.2;

    fn thresholds() -> Thresholds {
        Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, slew_derate: 1.0 }
    }

    fn corners() -> [GridPoint; 4] {
        [(18.6e-12, 1e-15), (2.5074e-9, 0.3e-12), (2.5074e-9, 1e-15), (18.6e-12, 0.3e-12)].map(|(slew, load)| GridPoint { slew, load })
    }

    #[test]
    fn enable_bench_changes_d_only_while_shut() {
        for active_low in [false, true] {
            for point in corners() {
                let t = timing(LatchArc::Enable, &thresholds(), VDD, active_low, point);
                let e = t.enable;
                for k in 0..2 {
                    let d_edge = if k == 0 { t.data.rise_start(0) } else { t.data.fall_start(0) };
                    assert!(d_edge >= e.rise_start(k) + t.ramp + QUIET - 1e-18, "D moves after the latch has shut");
                    assert!(d_edge + DATA_EDGE + QUIET <= e.fall_start(k) + 1e-18, "D settles before the latch opens");
                    assert!(e.rise_start(k) > CLOCK_START - 1e-18);
                }
                assert_eq!(t.starts, [e.fall_start(0), e.fall_start(1)]);
                assert!(e.rise_start(1) >= e.fall_start(0) + t.ramp / 2.0 + t.window - 1e-18, "output settles before the latch shuts again");
                assert!(e.period - (e.rise + e.width + e.fall) >= 0.6e-9 - 1e-18, "opening ramp ends away from the period");
                assert!(t.tstop > e.fall_start(1) + t.ramp);
                assert!(t.tstep >= 1e-12 && t.tstep <= 10e-12);
                let opening = if active_low { Edge::Fall } else { Edge::Rise };
                assert_eq!(t.related_edges, [opening; 2]);
                assert_eq!(e.low, if active_low { 0.0 } else { VDD }, "the latch starts open");
            }
        }
    }

    #[test]
    fn data_bench_holds_the_latch_open() {
        for active_low in [false, true] {
            for point in corners() {
                let t = timing(LatchArc::Data, &thresholds(), VDD, active_low, point);
                let open = if active_low { 0.0 } else { VDD };
                assert_eq!((t.enable.low, t.enable.high), (open, open));
                assert_eq!(t.starts, [t.data.rise_start(0), t.data.fall_start(0)]);
                assert!(t.starts[1] >= t.starts[0] + t.ramp / 2.0 + t.window - 1e-18, "output settles before D falls");
                assert!(t.tstop > t.starts[1] + t.ramp);
                assert!(t.data.width > 0.5e-9);
            }
        }
    }

    /// The PULSE source's value at t over its first periods
    fn pulse_at(p: &Pulse, t: f64) -> f64 {
        if t < p.delay {
            return p.low;
        }
        let u = (t - p.delay) % p.period;
        let share = if u < p.rise {
            u / p.rise
        } else if u < p.rise + p.width {
            1.0
        } else if u < p.rise + p.width + p.fall {
            1.0 - (u - p.rise - p.width) / p.fall
        } else {
            0.0
        };
        p.low + (p.high - p.low) * share
    }

    /// Q as a straight edge whose 50 % point lies `delay` after the 50 % point of each related ramp
    fn synthetic(arc: LatchArc, timing: &Timing, delay: f64, edge: f64, inverting: bool) -> Waves {
        let time: Vec<f64> = (0..=((timing.tstop / 1e-12) as usize)).map(|k| k as f64 * 1e-12).collect();
        let source = if arc == LatchArc::Enable { timing.enable } else { timing.data };
        let related: Vec<f64> = time.iter().map(|&t| pulse_at(&source, t)).collect();
        let ramp = |t: f64, k: usize| ((t - (timing.starts[k] + timing.ramp / 2.0 + delay - edge / 2.0)) / edge).clamp(0.0, 1.0);
        let q: Vec<f64> = time
            .iter()
            .map(|&t| {
                let v = ramp(t, 0) - ramp(t, 1);
                VDD * if inverting { 1.0 - v } else { v }
            })
            .collect();
        let name = if arc == LatchArc::Enable { "v(gate)" } else { "v(d)" };
        let mut waves = Waves::new();
        waves.insert("time".into(), time);
        waves.insert(name.into(), related);
        waves.insert("v(q)".into(), q);
        waves
    }

    fn related(arc: LatchArc) -> &'static str {
        if arc == LatchArc::Enable {
            "GATE"
        } else {
            "D"
        }
    }

    fn cases() -> Vec<(LatchArc, bool)> {
        vec![(LatchArc::Enable, false), (LatchArc::Enable, true), (LatchArc::Data, false), (LatchArc::Data, true)]
    }

    #[test]
    fn synthetic_latch_edges() {
        for (arc, active_low) in cases() {
            let t = timing(arc, &thresholds(), VDD, active_low, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
            let waves = synthetic(arc, &t, 150e-12, 60e-12, false);
            let edges = measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, false).unwrap();
            assert!((edges.rise_delay - 150e-12).abs() < 0.05e-12, "{arc:?} {active_low} {edges:?}");
            assert!((edges.fall_delay - 150e-12).abs() < 0.05e-12);
            assert!((edges.rise_transition - 36e-12).abs() < 0.05e-12);
            assert!((edges.fall_transition - 36e-12).abs() < 0.05e-12);
        }
    }

    #[test]
    fn output_ahead_of_a_slow_ramp_gives_a_negative_delay() {
        for (arc, active_low) in cases() {
            let t = timing(arc, &thresholds(), VDD, active_low, GridPoint { slew: 1.263e-9, load: 0.001e-12 });
            let waves = synthetic(arc, &t, -200e-12, 60e-12, false);
            let edges = measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, false).unwrap();
            assert!((edges.rise_delay + 200e-12).abs() < 0.05e-12, "{arc:?} {active_low} {edges:?}");
            assert!((edges.fall_delay + 200e-12).abs() < 0.05e-12);
        }
    }

    #[test]
    fn inverted_sense_is_an_error() {
        for (arc, active_low) in cases() {
            let t = timing(arc, &thresholds(), VDD, active_low, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
            let waves = synthetic(arc, &t, 150e-12, 60e-12, true);
            let inverted = measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, true).unwrap();
            assert!((inverted.fall_delay - 150e-12).abs() < 0.05e-12, "{inverted:?}");
            let wrong = measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, false);
            assert!(matches!(wrong, Err(MeasureError::Error(_))), "{arc:?} {active_low} {wrong:?}");
        }
    }

    #[test]
    fn missing_vector_and_missing_edge_are_errors() {
        for (arc, active_low) in cases() {
            let t = timing(arc, &thresholds(), VDD, active_low, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
            for name in ["time", "v(q)", if arc == LatchArc::Enable { "v(gate)" } else { "v(d)" }] {
                let mut waves = synthetic(arc, &t, 150e-12, 60e-12, false);
                waves.remove(name);
                assert!(matches!(measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, false), Err(MeasureError::Error(_))), "without {name}");
            }

            // Q rises and never falls
            let mut held = synthetic(arc, &t, 150e-12, 60e-12, false);
            let rise_end = t.starts[1];
            let stuck: Vec<f64> = held["time"].iter().zip(&held["v(q)"]).map(|(&time, &v)| if time >= rise_end { VDD } else { v }).collect();
            held.insert("v(q)".into(), stuck);
            let error = measure_latch(&held, related(arc), "Q", &t, &thresholds(), VDD, false).unwrap_err();
            assert!(matches!(&error, MeasureError::Error(e) if e.contains("no fall")), "{error:?}");

            let mut flat = synthetic(arc, &t, 150e-12, 60e-12, false);
            let n = flat["time"].len();
            flat.insert("v(q)".into(), vec![0.0; n]);
            assert!(matches!(measure_latch(&flat, related(arc), "Q", &t, &thresholds(), VDD, false), Err(MeasureError::Error(_))));
        }
    }

    #[test]
    fn extra_crossing_is_an_error() {
        for (arc, active_low) in cases() {
            let t = timing(arc, &thresholds(), VDD, active_low, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
            let glitch = |from: f64| {
                let mut waves = synthetic(arc, &t, 150e-12, 60e-12, false);
                let q: Vec<f64> = waves["time"].iter().zip(&waves["v(q)"]).map(|(&time, &v)| if time >= from && time < from + 50e-12 { VDD - v } else { v }).collect();
                waves.insert("v(q)".into(), q);
                measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, false)
            };

            // a dip after the first edge has settled, and a pulse while the latch is still shut
            let settled = t.starts[0] + t.ramp / 2.0 + t.window - 100e-12;
            let error = glitch(settled).unwrap_err();
            assert!(matches!(&error, MeasureError::Error(e) if e.contains("crosses 3 times")), "{error:?}");
            let error = glitch(t.starts[0] - 200e-12).unwrap_err();
            assert!(matches!(&error, MeasureError::Error(e) if e.contains("before the first edge")), "{error:?}");
        }
    }

    #[test]
    fn garbled_vectors_are_errors() {
        for (arc, active_low) in cases() {
            let t = timing(arc, &thresholds(), VDD, active_low, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
            let related_vector = if arc == LatchArc::Enable { "v(gate)" } else { "v(d)" };
            for name in ["v(q)", related_vector] {
                let mut waves = synthetic(arc, &t, 150e-12, 60e-12, false);
                let half = waves[name].len() / 2;
                waves.get_mut(name).unwrap().truncate(half);
                assert!(matches!(measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, false), Err(MeasureError::Error(_))), "{name} cut short");
            }
            let mut waves = synthetic(arc, &t, 150e-12, 60e-12, false);
            let n = waves["time"].len();
            waves.insert("v(q)".into(), vec![f64::NAN; n]);
            assert!(matches!(measure_latch(&waves, related(arc), "Q", &t, &thresholds(), VDD, false), Err(MeasureError::Error(_))), "Q not a number");
        }
    }

    #[test]
    fn related_pin_without_its_edge_is_an_error() {
        let t = timing(LatchArc::Enable, &thresholds(), VDD, false, GridPoint { slew: 0.1e-9, load: 0.01e-12 });
        let mut waves = synthetic(LatchArc::Enable, &t, 150e-12, 60e-12, false);
        let n = waves["time"].len();
        waves.insert("v(gate)".into(), vec![VDD; n]);
        let error = measure_latch(&waves, "GATE", "Q", &t, &thresholds(), VDD, false).unwrap_err();
        assert!(matches!(&error, MeasureError::Error(e) if e.contains("crossing of GATE")), "{error:?}");
    }
}
