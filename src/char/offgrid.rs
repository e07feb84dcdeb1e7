//! The off-grid check: simulated points between grid lines against bilinear interpolation.

use crate::liberty::Table;
use serde::Serialize;

#[derive(Debug, Clone, Serialize)]
pub struct Miss {
    pub table: String,
    pub x: f64,
    pub y: f64,
    pub simulated: f64,
    pub interpolated: f64,
    /// error in library time units
    pub error: f64,
    pub bound: f64,
}

impl Miss {
    pub fn ratio(&self) -> f64 {
        self.error.abs() / self.bound
    }

    pub fn passes(&self) -> bool {
        self.error.abs() <= self.bound
    }
}

/// Bound of one point: a share of the simulated value or an absolute floor, whichever is larger
pub fn bound(simulated: f64, pct: f64, floor: f64) -> f64 {
    (simulated.abs() * pct / 100.0).max(floor)
}

/// Compares simulated off-grid values with the table. Fails when a point lies outside the grid.
pub fn compare(name: &str, table: &Table, simulated: &[(f64, f64, f64)], pct: f64, floor: f64) -> anyhow::Result<Vec<Miss>> {
    let mut out = Vec::new();
    for &(x, y, value) in simulated {
        let interpolated = table
            .interpolate(x, y)
            .ok_or_else(|| anyhow::anyhow!("{name}: point ({x}, {y}) lies outside the table"))?;
        out.push(Miss { table: name.to_string(), x, y, simulated: value, interpolated, error: interpolated - value, bound: bound(value, pct, floor) });
    }
    Ok(out)
}

/// The point with the greatest error against its bound
pub fn worst(points: &[Miss]) -> Option<&Miss> {
    points.iter().max_by(|a, b| a.ratio().total_cmp(&b.ratio()))
}

/// Grid lines to add for the failing points. A row of failures along one axis at a single
/// midpoint of the other shows a bend in that other axis, so only its midpoint is added; a lone
/// failure or a block of them adds both midpoints.
pub fn refinement(misses: &[Miss]) -> (Vec<f64>, Vec<f64>) {
    let failing: Vec<&Miss> = misses.iter().filter(|m| !m.passes()).collect();
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1e-30);
    let mut xs: Vec<f64> = Vec::new();
    let mut ys: Vec<f64> = Vec::new();
    let add = |list: &mut Vec<f64>, value: f64| {
        if !list.iter().any(|&v| near(v, value)) {
            list.push(value);
        }
    };
    for miss in &failing {
        let along_x = failing.iter().any(|m| near(m.y, miss.y) && !near(m.x, miss.x));
        let along_y = failing.iter().any(|m| near(m.x, miss.x) && !near(m.y, miss.y));
        match (along_x, along_y) {
            (true, false) => add(&mut ys, miss.y),
            (false, true) => add(&mut xs, miss.x),
            _ => {
                add(&mut xs, miss.x);
                add(&mut ys, miss.y);
            }
        }
    }
    xs.sort_by(f64::total_cmp);
    ys.sort_by(f64::total_cmp);
    (xs, ys)
}

/// Merges grid lines into an index, keeping it sorted and free of near duplicates
pub fn merge(index: &[f64], extra: &[f64]) -> Vec<f64> {
    let mut out: Vec<f64> = index.to_vec();
    for &value in extra {
        if !out.iter().any(|&v| (v - value).abs() <= 1e-9 * v.abs().max(1e-30)) {
            out.push(value);
        }
    }
    out.sort_by(f64::total_cmp);
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn miss(ratio: f64, x: f64, y: f64) -> Miss {
        Miss { table: "t".into(), x, y, simulated: 1.0, interpolated: 1.0 + ratio * 0.002, error: ratio * 0.002, bound: 0.002 }
    }

    #[test]
    fn bound_takes_the_larger() {
        assert!((bound(0.1, 5.0, 0.002) - 0.005).abs() < 1e-15);
        assert!((bound(0.01, 5.0, 0.002) - 0.002).abs() < 1e-15);
        assert!((bound(-0.1, 5.0, 0.002) - 0.005).abs() < 1e-15);
    }

    #[test]
    fn just_past_the_bound_fails() {
        assert!(miss(1.0, 0.0, 0.0).passes());
        assert!(!miss(1.0001, 0.0, 0.0).passes());
        assert!(!miss(-1.0001, 0.0, 0.0).passes());
    }

    #[test]
    fn worst_in_both_orders() {
        let a = miss(0.5, 1.0, 1.0);
        let b = miss(-0.9, 2.0, 2.0);
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().x, 2.0);
        assert_eq!(worst(&[b, a]).unwrap().x, 2.0);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn refinement_adds_only_failing_lines() {
        // failures along y at one x: the x midpoint is added
        let (xs, ys) = refinement(&[miss(0.5, 1.0, 1.0), miss(2.0, 3.0, 4.0), miss(1.5, 3.0, 5.0)]);
        assert_eq!(xs, vec![3.0]);
        assert!(ys.is_empty());

        // failures along x at one y, in both orders: the y midpoint is added
        for points in [[miss(1.2, 1.0, 7.0), miss(1.1, 2.0, 7.0)], [miss(1.1, 2.0, 7.0), miss(1.2, 1.0, 7.0)]] {
            let (xs, ys) = refinement(&points);
            assert!(xs.is_empty());
            assert_eq!(ys, vec![7.0]);
        }

        // a lone failure adds both
        let (xs, ys) = refinement(&[miss(1.01, 2.0, 3.0), miss(0.99, 5.0, 6.0)]);
        assert_eq!((xs, ys), (vec![2.0], vec![3.0]));
        assert_eq!(merge(&[1.0, 5.0], &[3.0, 5.0]), vec![1.0, 3.0, 5.0]);
    }
}
