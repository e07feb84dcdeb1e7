//! Threshold crossings, delay, slew and charge on sampled waveforms.

#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// First time after `after` at which `values` crosses `level` in the direction of `edge`,
/// interpolated linearly between samples.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64) -> Option<f64> {
    if time.len() != values.len() || time.len() < 2 {
        return None;
    }
    for k in 1..time.len() {
        if time[k] < after {
            continue;
        }
        let (v0, v1) = (values[k - 1], values[k]);
        let crossed = match edge {
            Edge::Rise => v0 < level && v1 >= level,
            Edge::Fall => v0 > level && v1 <= level,
        };
        if crossed {
            let t = time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0);
            if t >= after {
                return Some(t);
            }
        }
    }
    None
}

/// Every crossing of `level` in either direction after `after`
pub fn crossings(time: &[f64], values: &[f64], level: f64, after: f64) -> Vec<(f64, Edge)> {
    let mut found = Vec::new();
    for k in 1..time.len().min(values.len()) {
        if time[k] < after {
            continue;
        }
        let (v0, v1) = (values[k - 1], values[k]);
        let edge = if v0 < level && v1 >= level {
            Edge::Rise
        } else if v0 > level && v1 <= level {
            Edge::Fall
        } else {
            continue;
        };
        found.push((time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0), edge));
    }
    found
}

/// The `level` crossing of every full swing: a rise counts once the wave has been at or below `low`
/// and then reaches `high`, timed at its last upward crossing of `level` before that, and a fall the
/// other way round. A bump that crosses `level` and turns back before the far threshold is no swing.
pub fn swings(time: &[f64], values: &[f64], low: f64, level: f64, high: f64) -> Vec<(f64, Edge)> {
    #[derive(PartialEq)]
    enum Side {
        Low,
        High,
        Between,
    }
    let mut found = Vec::new();
    let Some(&first) = values.first() else { return found };
    let mut side = if first <= low {
        Side::Low
    } else if first >= high {
        Side::High
    } else {
        Side::Between
    };
    let (mut rise, mut fall): (Option<f64>, Option<f64>) = (None, None);
    for k in 1..time.len().min(values.len()) {
        let (v0, v1) = (values[k - 1], values[k]);
        let at = |v0: f64, v1: f64| time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0);
        if v0 < level && v1 >= level {
            rise = Some(at(v0, v1));
        } else if v0 > level && v1 <= level {
            fall = Some(at(v0, v1));
        }
        if v1 >= high && side != Side::High {
            if side == Side::Low {
                if let Some(t) = rise {
                    found.push((t, Edge::Rise));
                }
            }
            side = Side::High;
            (rise, fall) = (None, None);
        } else if v1 <= low && side != Side::Low {
            if side == Side::High {
                if let Some(t) = fall {
                    found.push((t, Edge::Fall));
                }
            }
            side = Side::Low;
            (rise, fall) = (None, None);
        }
    }
    found
}

/// Time between the lower and upper slew thresholds of one output edge, starting at `after`.
/// Levels are fractions of the swing from `low` to `high`.
pub fn transition(time: &[f64], values: &[f64], edge: Edge, low: f64, high: f64, lower: f64, upper: f64, after: f64) -> Option<f64> {
    let swing = high - low;
    let (first, second) = match edge {
        Edge::Rise => (low + lower * swing, low + upper * swing),
        Edge::Fall => (low + upper * swing, low + lower * swing),
    };
    let t_first = crossing(time, values, first, edge, after)?;
    let t_second = crossing(time, values, second, edge, t_first)?;
    Some(t_second - t_first)
}

/// Integral of `values` over [from, to] by the trapezoid rule on the samples, with the ends interpolated.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> Option<f64> {
    if time.len() != values.len() || time.len() < 2 || to <= from {
        return None;
    }
    if from < time[0] || to > time[time.len() - 1] {
        return None;
    }
    let at = |t: f64| -> f64 {
        let k = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
        let (t0, t1) = (time[k - 1], time[k]);
        if t1 == t0 {
            values[k]
        } else {
            values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)
        }
    };
    let mut total = 0.0;
    let mut t_prev = from;
    let mut v_prev = at(from);
    for k in 0..time.len() {
        if time[k] <= from {
            continue;
        }
        if time[k] >= to {
            break;
        }
        total += 0.5 * (v_prev + values[k]) * (time[k] - t_prev);
        t_prev = time[k];
        v_prev = values[k];
    }
    let v_end = at(to);
    total += 0.5 * (v_prev + v_end) * (to - t_prev);
    Some(total)
}

/// Value at time t, interpolated
pub fn value_at(time: &[f64], values: &[f64], t: f64) -> Option<f64> {
    if time.is_empty() || time.len() != values.len() || t < time[0] || t > time[time.len() - 1] {
        return None;
    }
    let k = time.partition_point(|&x| x < t);
    if k == 0 {
        return Some(values[0]);
    }
    let (t0, t1) = (time[k - 1], time[k]);
    Some(if t1 == t0 { values[k] } else { values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0) })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp(t0: f64, t1: f64, rising: bool) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=100).map(|k| k as f64 * 0.1).collect();
        let values = time
            .iter()
            .map(|&t| {
                let x = ((t - t0) / (t1 - t0)).clamp(0.0, 1.0);
                if rising { x } else { 1.0 - x }
            })
            .collect();
        (time, values)
    }

    #[test]
    fn crossing_of_a_ramp() {
        let (time, values) = ramp(2.0, 4.0, true);
        assert!((crossing(&time, &values, 0.5, Edge::Rise, 0.0).unwrap() - 3.0).abs() < 1e-12);
        assert!(crossing(&time, &values, 0.5, Edge::Fall, 0.0).is_none());
        assert!(crossing(&time, &values, 0.5, Edge::Rise, 3.5).is_none());
        assert!(crossing(&time, &values, 1.5, Edge::Rise, 0.0).is_none());
    }

    #[test]
    fn crossing_between_samples() {
        let time = vec![0.0, 1.0, 2.0];
        let values = vec![0.0, 0.2, 1.0];
        assert!((crossing(&time, &values, 0.6, Edge::Rise, 0.0).unwrap() - 1.5).abs() < 1e-12);
    }

    #[test]
    fn transition_both_edges() {
        let (time, rising) = ramp(2.0, 4.0, true);
        let (_, falling) = ramp(2.0, 4.0, false);
        assert!((transition(&time, &rising, Edge::Rise, 0.0, 1.0, 0.2, 0.8, 0.0).unwrap() - 1.2).abs() < 1e-12);
        assert!((transition(&time, &falling, Edge::Fall, 0.0, 1.0, 0.2, 0.8, 0.0).unwrap() - 1.2).abs() < 1e-12);
        assert!(transition(&time, &rising, Edge::Fall, 0.0, 1.0, 0.2, 0.8, 0.0).is_none());
    }

    #[test]
    fn every_crossing_in_order() {
        let time = vec![0.0, 1.0, 2.0, 3.0, 4.0];
        let values = vec![0.0, 1.0, 0.0, 1.0, 1.0];
        let found = crossings(&time, &values, 0.5, 0.0);
        assert_eq!(found.len(), 3);
        assert_eq!(found[0].1, Edge::Rise);
        assert_eq!(found[1].1, Edge::Fall);
        assert!((found[1].0 - 1.5).abs() < 1e-12);
    }

    #[test]
    fn integral_of_a_pulse() {
        let time = vec![0.0, 1.0, 2.0, 3.0, 4.0];
        let values = vec![0.0, 2.0, 2.0, 0.0, 0.0];
        assert!((integral(&time, &values, 0.0, 4.0).unwrap() - 4.0).abs() < 1e-12);
        assert!((integral(&time, &values, 0.5, 1.5).unwrap() - 1.75).abs() < 1e-12);
        assert!(integral(&time, &values, 0.0, 5.0).is_none());
        assert!(integral(&time, &values, 2.0, 1.0).is_none());
        assert!(integral(&[], &[], 0.0, 1.0).is_none());
    }

    #[test]
    fn value_between_samples() {
        let time = vec![0.0, 1.0, 2.0];
        let values = vec![0.0, 1.0, 3.0];
        assert!((value_at(&time, &values, 1.5).unwrap() - 2.0).abs() < 1e-12);
        assert!(value_at(&time, &values, 2.5).is_none());
    }
}
