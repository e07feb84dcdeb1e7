mod common;

use necrun::char::wave::Pwl;
use necrun::spice::{Bench, Engine, MeasureError, Outcome, Point, Waves};
use std::path::PathBuf;

const VDD: f64 = 1.2;
const RAMP: f64 = 4.18e-9; // rail to rail for a 2.5074 ns slew
const TSTOP: f64 = 30e-9;

// HELPERS

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn plain_engine(name: &str) -> Engine {
    common::plain_engine("setuphold_waves", name)
}

fn bench(name: &str, key: &str) -> Bench {
    let deck = std::fs::read_to_string(root().join("tests/cases").join(name)).unwrap();
    Bench { key: key.into(), corner: "tt".into(), deck }
}

fn point(label: &str, alters: &[&str], tstep: f64, tstop: f64, vectors: &[&str]) -> Point {
    Point {
        label: label.into(),
        alters: alters.iter().map(|alter| alter.to_string()).collect(),
        tstep,
        tstop,
        vectors: vectors.iter().map(|name| name.to_string()).collect(),
    }
}

/// Peak of v(d), and its largest magnitude from `settled` on
fn peak_and_tail(settled: f64) -> impl Fn(&Point, &Waves) -> Result<(f64, f64), MeasureError> + Sync {
    move |_, waves| {
        let time = waves.get("time").ok_or_else(|| MeasureError::Error("no time".into()))?;
        let data = waves.get("v(d)").ok_or_else(|| MeasureError::Error("no v(d)".into()))?;
        let peak = data.iter().copied().fold(f64::MIN, f64::max);
        let tail = time.iter().zip(data).filter(|(t, _)| **t >= settled).map(|(_, v)| v.abs()).fold(0.0, f64::max);
        Ok((peak, tail))
    }
}

fn simulate(name: &str, alter: &str, settled: f64) -> Outcome<(f64, f64)> {
    let engine = plain_engine(name);
    let points = [point(name, &[alter], 10e-12, TSTOP, &["time", "v(d)"])];
    engine.run(&bench("pwl_source.spice", "pwl-source"), &points, "peak", peak_and_tail(settled)).remove(0)
}

fn clipped_pulse(lead: f64, trail: f64) -> String {
    let mut wave = Pwl::starting_at(0.0);
    wave.pulse(lead, trail, RAMP, VDD).unwrap();
    wave.finish(TSTOP).unwrap().alter("vd")
}

// CLIPPED PULSES

#[test]
fn pulse_shorter_than_its_ramps_peaks_on_the_lower_ramp() {
    let (lead, trail) = (9.8e-9, 10.2e-9);
    let outcome = simulate("short-pulse", &clipped_pulse(lead, trail), trail + RAMP / 2.0);
    let Outcome::Pass((peak, tail)) = outcome else { panic!("expected a pass, got {outcome:?}") };
    let expected = VDD * (0.5 + 0.4e-9 / (2.0 * RAMP));
    assert!((peak - expected).abs() < 1e-3, "peak {peak} V against {expected} V");
    assert!(tail < 1e-6, "v(d) still at {tail} V after the pulse");
}

#[test]
fn negative_width_pulse_peaks_below_half() {
    let (lead, trail) = (10e-9, 9e-9);
    let outcome = simulate("negative-width", &clipped_pulse(lead, trail), lead + RAMP / 2.0);
    let Outcome::Pass((peak, tail)) = outcome else { panic!("expected a pass, got {outcome:?}") };
    let expected = VDD * (0.5 - 1.0e-9 / (2.0 * RAMP));
    assert!((peak - expected).abs() < 1e-3, "peak {peak} V against {expected} V");
    assert!(tail < 1e-6, "v(d) still at {tail} V after the pulse");
}

// TIMES OUT OF ORDER

#[test]
fn hand_written_alter_with_times_going_back_is_an_error() {
    let alter = "alter @vd[pwl] = [ 0 0 2e-9 0 1.5e-9 1.2 5e-9 1.2 ]";
    let outcome = simulate("backwards", alter, TSTOP);
    let Outcome::Error(reason) = outcome else { panic!("expected an error, got {outcome:?}") };
    assert!(reason.contains("non-increasing PWL time points"), "{reason}");
}

#[test]
fn builder_refuses_an_edge_that_starts_before_the_last_ends() {
    let mut wave = Pwl::starting_at(0.0);
    wave.edge(5e-9, 1e-9, VDD).unwrap();
    assert!(wave.edge(5.5e-9, 1e-9, 0.0).is_err());
}
