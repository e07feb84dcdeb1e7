//! Piecewise-linear source waveforms whose times always rise.

use super::bench::g;
use super::ctoq::grid;
use anyhow::{bail, Result};

/// Least spacing of two points, the 10 fs grid that every time is rounded to. A clipped pulse
/// narrower than two steps is left out, because its peak is a few microvolts off its base.
const LEAST_STEP: f64 = 1e-14;

/// A PWL waveform built edge by edge. Every edge is a straight ramp that crosses its midpoint at
/// the time given, so skews between two sources are taken at 50 %.
#[derive(Debug, Clone, PartialEq)]
pub struct Pwl {
    points: Vec<(f64, f64)>,
    level: f64,
}

impl Pwl {
    pub fn starting_at(level: f64) -> Pwl {
        Pwl { points: vec![(0.0, level)], level }
    }

    pub fn level(&self) -> f64 {
        self.level
    }

    pub fn points(&self) -> &[(f64, f64)] {
        &self.points
    }

    fn push(&mut self, time: f64, value: f64) -> Result<()> {
        let (last, _) = *self.points.last().expect("a waveform starts with one point");
        if !(time.is_finite() && value.is_finite()) {
            bail!("waveform point ({time:e}, {value:e}) is not finite");
        }
        let time = grid(time);
        if time < last + 0.5 * LEAST_STEP {
            bail!("waveform time {time:e} s does not follow {last:e} s");
        }
        self.points.push((time, value));
        Ok(())
    }

    /// A ramp from the present level to `to`, crossing halfway at `at`
    pub fn edge(&mut self, at: f64, ramp: f64, to: f64) -> Result<()> {
        if ramp <= 0.0 {
            bail!("ramp of {ramp:e} s");
        }
        let from = self.level;
        self.push(at - ramp / 2.0, from)?;
        self.push(at + ramp / 2.0, to)?;
        self.level = to;
        Ok(())
    }

    /// A pulse to `to` and back, its edges crossing halfway at `lead` and `trail`. A pulse shorter
    /// than its two ramps is the lower of the two ramps (the higher for a pulse that dips), with a
    /// point where they cross; one whose ramps never meet above the base is left out.
    pub fn pulse(&mut self, lead: f64, trail: f64, ramp: f64, to: f64) -> Result<()> {
        if ramp <= 0.0 {
            bail!("ramp of {ramp:e} s");
        }
        let base = self.level;
        let width = trail - lead;
        if width >= ramp {
            self.edge(lead, ramp, to)?;
            return self.edge(trail, ramp, base);
        }
        let peak = 0.5 + width / (2.0 * ramp);
        let (start, end) = (lead - ramp / 2.0, trail + ramp / 2.0);
        if peak <= 0.0 || end - start < 2.0 * LEAST_STEP {
            return Ok(());
        }
        self.push(start, base)?;
        self.push((lead + trail) / 2.0, base + peak * (to - base))?;
        self.push(end, base)
    }

    /// Holds the last level to `tstop`
    pub fn finish(mut self, tstop: f64) -> Result<Pwl> {
        let level = self.level;
        self.push(tstop, level)?;
        Ok(self)
    }

    fn values(&self) -> String {
        self.points.iter().map(|&(t, v)| format!("{} {}", g(t), g(v))).collect::<Vec<_>>().join(" ")
    }

    /// The same times with every value v written vdd - v
    pub fn mirrored(&self, vdd: f64) -> Pwl {
        Pwl { points: self.points.iter().map(|&(t, v)| (t, vdd - v)).collect(), level: vdd - self.level }
    }

    pub fn spice(&self) -> String {
        format!("pwl({})", self.values())
    }

    pub fn alter(&self, source: &str) -> String {
        format!("alter @{source}[pwl] = [ {} ]", self.values())
    }

    /// Value at time t, held flat past the last point
    pub fn at(&self, t: f64) -> f64 {
        let k = self.points.partition_point(|&(time, _)| time <= t);
        if k == 0 {
            return self.points[0].1;
        }
        if k == self.points.len() {
            return self.points[k - 1].1;
        }
        let (t0, v0) = self.points[k - 1];
        let (t1, v1) = self.points[k];
        v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.2;

    fn rising(times: &[(f64, f64)]) -> bool {
        times.windows(2).all(|w| w[1].0 > w[0].0)
    }

    #[test]
    fn wide_pulse_crosses_halfway_at_its_edges() {
        let mut w = Pwl::starting_at(0.0);
        w.pulse(1e-9, 2e-9, 0.2e-9, VDD).unwrap();
        let w = w.finish(5e-9).unwrap();
        assert_eq!(w.points().len(), 6);
        assert!((w.at(1e-9) - 0.6).abs() < 1e-12 && (w.at(2e-9) - 0.6).abs() < 1e-12);
        assert!((w.at(1.5e-9) - VDD).abs() < 1e-12);
        assert_eq!(w.spice(), "pwl(0e0 0e0 9e-10 0e0 1.1e-9 1.2e0 1.9e-9 1.2e0 2.1e-9 0e0 5e-9 0e0)");
        assert!(w.alter("vd").starts_with("alter @vd[pwl] = [ 0e0 0e0 9e-10"));
    }

    #[test]
    fn pulse_shorter_than_its_ramps_is_the_lower_ramp() {
        // a 2.5074 ns slew ramps over 4.18 ns, so a pulse of s + h = 0.4 ns overlaps its own ramps
        let ramp = 4.18e-9;
        let mut w = Pwl::starting_at(0.0);
        w.pulse(10e-9 - 0.2e-9, 10e-9 + 0.2e-9, ramp, VDD).unwrap();
        let w = w.finish(30e-9).unwrap();
        assert!(rising(w.points()));
        assert_eq!(w.points().len(), 5);
        let peak = VDD * (0.5 + 0.4e-9 / (2.0 * ramp));
        assert!((w.at(10e-9) - peak).abs() < 1e-12);
        for k in 0..200 {
            let t = 5e-9 + k as f64 * 0.05e-9;
            let up = VDD * ((t - (9.8e-9 - ramp / 2.0)) / ramp).clamp(0.0, 1.0);
            let down = VDD * (1.0 - (t - (10.2e-9 - ramp / 2.0)) / ramp).clamp(0.0, 1.0);
            assert!((w.at(t) - up.min(down)).abs() < 1e-9, "at {t:e}");
        }
    }

    #[test]
    fn dip_is_the_higher_ramp() {
        let mut w = Pwl::starting_at(VDD);
        w.pulse(5e-9, 5.1e-9, 1e-9, 0.0).unwrap();
        let w = w.finish(10e-9).unwrap();
        assert!((w.at(5.05e-9) - VDD * (1.0 - 0.55)).abs() < 1e-12);
        assert!((w.at(9e-9) - VDD).abs() < 1e-12);
    }

    #[test]
    fn negative_width_keeps_times_rising_or_leaves_the_pulse_out() {
        for width in [-0.1e-9, -0.5e-9, -0.99e-9, -1e-9, -3e-9] {
            let mut w = Pwl::starting_at(0.0);
            w.pulse(5e-9, 5e-9 + width, 1e-9, VDD).unwrap();
            let w = w.finish(10e-9).unwrap();
            assert!(rising(w.points()), "width {width:e}");
            let top = w.points().iter().map(|p| p.1).fold(0.0, f64::max);
            assert!(top <= VDD * (0.5 + width / 2e-9).max(0.0) + 1e-12);
        }
    }

    #[test]
    fn a_point_out_of_order_fails() {
        let mut w = Pwl::starting_at(0.0);
        w.edge(5e-9, 1e-9, VDD).unwrap();
        assert!(w.edge(5.5e-9, 1e-9, 0.0).is_err(), "a falling edge that starts before the rising one ends");
        assert!(Pwl::starting_at(0.0).edge(1e-9, 0.0, VDD).is_err());
        assert!(Pwl::starting_at(0.0).finish(0.0).is_err());
        assert!(Pwl::starting_at(0.0).edge(f64::NAN, 1e-9, VDD).is_err());
    }
}
