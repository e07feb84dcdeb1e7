//! Bisection of one ray from a passing anchor: distance r along the ray, pass near the anchor, fail beyond the boundary.

use serde::Serialize;

/// What a probe of a ray found
#[derive(Debug, Clone, PartialEq)]
pub enum Probe {
    /// the cell passed, with its delay to Q
    Pass(f64),
    Fail,
    /// the run gave no value
    Error(String),
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub enum Status {
    /// bracket of at most the precision; `pass` is the boundary written
    Bracketed,
    /// the far end of the ray still passes
    Unbracketed,
    /// a probe failed to run, or a pass lay beyond a fail
    Error(String),
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Stage {
    /// the ends of the k-th predicted bracket
    Predicted(usize),
    /// the far end of the ray
    FarEnd,
    /// bisection with a step count fixed when it began
    Bisect { left: usize },
    Done,
}

/// One ray. The anchor at r = 0 has passed before the ray starts.
#[derive(Debug, Clone)]
pub struct Ray {
    pub length: f64,
    pub precision: f64,
    /// largest distance known to pass, and the delay there
    pub pass: f64,
    pub pass_delay: Option<f64>,
    /// least distance known to fail
    pub fail: Option<f64>,
    /// transients spent on this ray
    pub probes: usize,
    /// steps of the bisection, fixed from the bracket before it starts
    pub steps: Option<usize>,
    pub status: Option<Status>,
    stage: Stage,
    brackets: Vec<(f64, f64)>,
}

impl Ray {
    /// A ray from its anchor to `length`, bisected to `precision`. A prediction (centre, half
    /// width) is checked with one probe at each end before the bisection; when it does not hold
    /// a pass and a fail the whole ray is used.
    pub fn new(length: f64, precision: f64, anchor_delay: f64, prediction: Option<(f64, f64)>) -> Ray {
        Ray::tiered(length, precision, anchor_delay, prediction.into_iter().collect())
    }

    /// A ray with predicted brackets (centre, half width) tried in order. Each is checked at the
    /// ends that the probes so far leave open; the first that holds a pass and a fail is
    /// bisected, and when none does the whole ray is.
    pub fn tiered(length: f64, precision: f64, anchor_delay: f64, brackets: Vec<(f64, f64)>) -> Ray {
        assert!(length > 0.0 && precision > 0.0, "a ray needs a length and a precision");
        let brackets: Vec<(f64, f64)> = brackets.into_iter().filter(|&(centre, half)| half > 0.0 && centre.is_finite()).collect();
        let stage = if brackets.is_empty() { Stage::FarEnd } else { Stage::Predicted(0) };
        Ray { length, precision, pass: 0.0, pass_delay: Some(anchor_delay), fail: None, probes: 0, steps: None, status: None, stage, brackets }
    }

    pub fn done(&self) -> bool {
        self.stage == Stage::Done
    }

    /// Distances to run next; empty once the ray is done
    pub fn next(&self) -> Vec<f64> {
        match self.stage {
            Stage::Predicted(k) => self.open_ends(k),
            Stage::FarEnd => vec![self.length],
            Stage::Bisect { .. } => vec![0.5 * (self.pass + self.fail.expect("a bisection has a failing end"))],
            Stage::Done => Vec::new(),
        }
    }

    /// Ends of the k-th bracket that the probes so far leave open
    fn open_ends(&self, k: usize) -> Vec<f64> {
        let (centre, half) = self.brackets[k];
        let open = |r: f64| r > self.pass && self.fail.is_none_or(|fail| r < fail);
        let mut ends: Vec<f64> = [(centre - half).clamp(0.0, self.length), (centre + half).clamp(0.0, self.length)].into_iter().filter(|&r| open(r)).collect();
        ends.dedup();
        ends
    }

    /// Takes the outcomes of the distances that `next` gave, in the same order
    pub fn update(&mut self, results: &[(f64, Probe)]) {
        self.probes += results.len();
        for (distance, probe) in results {
            match probe {
                Probe::Error(reason) => return self.finish(Status::Error(format!("at {distance:.6e}: {reason}"))),
                Probe::Pass(delay) => {
                    if self.fail.is_some_and(|fail| *distance >= fail) {
                        return self.finish(Status::Error(format!("passes at {distance:.6e} beyond a fail at {:.6e}", self.fail.unwrap_or(0.0))));
                    }
                    if *distance > self.pass {
                        self.pass = *distance;
                        self.pass_delay = Some(*delay);
                    }
                }
                Probe::Fail => {
                    if *distance <= self.pass {
                        return self.finish(Status::Error(format!("fails at {distance:.6e} inside a pass at {:.6e}", self.pass)));
                    }
                    if self.fail.is_none_or(|fail| *distance < fail) {
                        self.fail = Some(*distance);
                    }
                }
            }
        }
        self.advance();
    }

    fn finish(&mut self, status: Status) {
        self.status = Some(status);
        self.stage = Stage::Done;
    }

    fn advance(&mut self) {
        loop {
            match (self.stage, self.fail) {
                // a bracket holds once a probed pass and a fail are known
                (Stage::Predicted(_), Some(fail)) if self.pass > 0.0 => return self.start_bisection(fail),
                (Stage::Predicted(k), _) => {
                    if k + 1 < self.brackets.len() {
                        self.stage = Stage::Predicted(k + 1);
                        if self.open_ends(k + 1).is_empty() {
                            continue;
                        }
                    } else if let Some(fail) = self.fail {
                        return self.start_bisection(fail);
                    } else {
                        self.stage = Stage::FarEnd;
                    }
                    return;
                }
                (Stage::FarEnd, Some(fail)) => return self.start_bisection(fail),
                (Stage::FarEnd, None) => return self.finish(Status::Unbracketed),
                (Stage::Bisect { left }, Some(_)) => {
                    if left <= 1 {
                        self.finish(Status::Bracketed);
                    } else {
                        self.stage = Stage::Bisect { left: left - 1 };
                    }
                    return;
                }
                (Stage::Bisect { .. }, None) | (Stage::Done, _) => return,
            }
        }
    }

    fn start_bisection(&mut self, fail: f64) {
        let span = fail - self.pass;
        let steps = if span <= self.precision { 0 } else { (span / self.precision).log2().ceil() as usize };
        self.steps = Some(steps);
        if steps == 0 {
            self.finish(Status::Bracketed);
        } else {
            self.stage = Stage::Bisect { left: steps };
        }
    }

    /// The passing end of a bracketed ray
    pub fn boundary(&self) -> Option<f64> {
        (self.status == Some(Status::Bracketed)).then_some(self.pass)
    }

    /// Probes that a bisection of this whole ray from the anchor would take, with no prediction
    pub fn cold_probes(&self) -> usize {
        cold_probes(self.length, self.precision)
    }
}

/// The far end and the bisection steps of a whole ray of `length` bisected to `precision`
pub fn cold_probes(length: f64, precision: f64) -> usize {
    let steps = if length <= precision { 0 } else { (length / precision).log2().ceil() as usize };
    1 + steps
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Runs a ray against a cell that passes below `edge`, with an optional error at one probe
    fn trace(mut ray: Ray, edge: f64, error_at: Option<usize>) -> Ray {
        let mut count = 0;
        while !ray.done() {
            let probes = ray.next();
            assert!(!probes.is_empty());
            let results: Vec<(f64, Probe)> = probes
                .into_iter()
                .map(|r| {
                    count += 1;
                    let probe = if Some(count) == error_at {
                        Probe::Error("timestep too small".into())
                    } else if r < edge {
                        Probe::Pass(100e-12 + r * 1e-3)
                    } else {
                        Probe::Fail
                    };
                    (r, probe)
                })
                .collect();
            ray.update(&results);
            assert!(count < 100);
        }
        ray
    }

    #[test]
    fn whole_ray_brackets_to_the_precision() {
        let ray = trace(Ray::new(1.3e-9, 0.1e-12, 300e-12, None), 0.7123456e-9, None);
        assert_eq!(ray.status, Some(Status::Bracketed));
        let boundary = ray.boundary().unwrap();
        assert!(boundary < 0.7123456e-9 && 0.7123456e-9 - boundary <= 0.1e-12);
        assert!(ray.fail.unwrap() - boundary <= 0.1e-12);
        assert_eq!(ray.steps, Some(14), "1.3 ns to 0.1 ps is 13 000, under 2^14");
        assert_eq!(ray.probes, 15, "the far end and 14 steps");
        assert_eq!(ray.cold_probes(), 15);
    }

    #[test]
    fn cold_count_matches_a_whole_ray_just_past_each_power_of_two() {
        for (length, probes) in [(0.8e-12, 4), (0.80001e-12, 5), (0.1e-12, 1), (0.05e-12, 1), (1.6e-12, 5), (1.60001e-12, 6)] {
            assert_eq!(cold_probes(length, 0.1e-12), probes, "{length:e}");
            let traced = trace(Ray::new(length, 0.1e-12, 1.0, None), 0.43 * length, None);
            assert_eq!(traced.probes, probes, "{length:e}");
        }
    }

    #[test]
    fn step_count_just_past_a_power_of_two() {
        let exact = trace(Ray::new(0.8e-12, 0.1e-12, 1.0, None), 0.35e-12, None);
        assert_eq!(exact.steps, Some(3));
        let past = trace(Ray::new(0.80001e-12, 0.1e-12, 1.0, None), 0.35e-12, None);
        assert_eq!(past.steps, Some(4));
    }

    #[test]
    fn prediction_that_holds_saves_steps() {
        let ray = trace(Ray::new(2e-9, 0.5e-12, 300e-12, Some((1.0e-9, 25e-12))), 1.01e-9, None);
        assert_eq!(ray.status, Some(Status::Bracketed));
        assert_eq!(ray.steps, Some(7));
        assert_eq!(ray.probes, 9);
        assert!(ray.fail.unwrap() - ray.pass <= 0.5e-12);
    }

    #[test]
    fn prediction_that_misses_on_either_side() {
        // the boundary lies beyond the bracket: both ends pass and the far end is run
        let beyond = trace(Ray::new(2e-9, 0.5e-12, 300e-12, Some((1.0e-9, 25e-12))), 1.5e-9, None);
        assert_eq!(beyond.status, Some(Status::Bracketed));
        assert!((beyond.pass - 1.5e-9).abs() <= 0.5e-12);
        // the boundary lies before it: both ends fail and the anchor is the passing end
        let before = trace(Ray::new(2e-9, 0.5e-12, 300e-12, Some((1.0e-9, 25e-12))), 0.3e-9, None);
        assert_eq!(before.status, Some(Status::Bracketed));
        assert!((before.pass - 0.3e-9).abs() <= 0.5e-12);
    }

    #[test]
    fn second_bracket_after_the_first_misses() {
        // the first bracket lies 17 ps short of the boundary, the second around a neighbour holds it
        let ray = trace(Ray::tiered(2e-9, 0.5e-12, 300e-12, vec![(0.99e-9, 3e-12), (1.0e-9, 25e-12)]), 1.01e-9, None);
        assert_eq!(ray.status, Some(Status::Bracketed));
        assert!((ray.pass - 1.01e-9).abs() <= 0.5e-12);
        assert_eq!(ray.steps, Some(6), "from 0.993 to 1.025 ns is 32 ps, 2^6 x 0.5 ps");
        assert_eq!(ray.probes, 2 + 1 + 6, "the second bracket's lower end is known to pass");

        // both brackets short of the boundary: the far end is run and the rest of the ray bisected
        let far = trace(Ray::tiered(2e-9, 0.5e-12, 300e-12, vec![(0.5e-9, 3e-12), (0.6e-9, 25e-12)]), 1.5e-9, None);
        assert_eq!(far.status, Some(Status::Bracketed));
        assert!((far.pass - 1.5e-9).abs() <= 0.5e-12);

        // both beyond it: the anchor is the passing end
        let near = trace(Ray::tiered(2e-9, 0.5e-12, 300e-12, vec![(1.5e-9, 3e-12), (1.4e-9, 25e-12)]), 0.2e-9, None);
        assert_eq!(near.status, Some(Status::Bracketed));
        assert!((near.pass - 0.2e-9).abs() <= 0.5e-12);
    }

    #[test]
    fn far_end_that_passes_is_unbracketed() {
        let ray = trace(Ray::new(1e-9, 0.1e-12, 300e-12, None), 2e-9, None);
        assert_eq!(ray.status, Some(Status::Unbracketed));
        assert!(ray.boundary().is_none());
    }

    #[test]
    fn error_in_the_middle_ends_the_ray_without_a_value() {
        let ray = trace(Ray::new(1.3e-9, 0.1e-12, 300e-12, None), 0.7e-9, Some(6));
        assert!(matches!(ray.status, Some(Status::Error(ref reason)) if reason.contains("timestep")));
        assert!(ray.boundary().is_none());
        assert_eq!(ray.probes, 6);
    }

    #[test]
    fn pass_beyond_a_fail_is_an_error() {
        let mut ray = Ray::new(1e-9, 0.1e-12, 300e-12, Some((0.5e-9, 0.1e-9)));
        ray.update(&[(0.4e-9, Probe::Fail), (0.6e-9, Probe::Pass(310e-12))]);
        assert!(matches!(ray.status, Some(Status::Error(_))));
    }

    #[test]
    fn delay_at_the_boundary_is_the_last_pass() {
        let ray = trace(Ray::new(1e-9, 0.1e-12, 300e-12, None), 0.5e-9, None);
        let delay = ray.pass_delay.unwrap();
        assert!((delay - (100e-12 + ray.pass * 1e-3)).abs() < 1e-18);
    }
}
