//! The off-grid check: simulated points between grid lines against bilinear interpolation.

use crate::liberty::{self, Table};
use anyhow::{anyhow, bail, Result};
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet};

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

// SEARCH IN BENDING CELLS

/// Fractions of an interval probed after its midpoint
const QUARTERS: [f64; 2] = [0.25, 0.75];

/// A peak is probed no nearer a grid line than this share of the interval, and no nearer a probe
/// already made on the same line than `SPACING`
const EDGE: f64 = 0.125;
const SPACING: f64 = 0.03125;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Axis {
    Index1,
    Index2,
}

/// A cell, one of its axes and the bits of a fraction along it
type Spot = ((usize, usize), Axis, u64);

/// The cell of a table that holds a point: its interval of index_1 and of index_2
pub fn cell_of(index_1: &[f64], index_2: &[f64], x: f64, y: f64) -> Option<(usize, usize)> {
    let (i, _) = liberty::locate(index_1, x)?;
    let (j, _) = liberty::locate(index_2, y)?;
    Some((i, j))
}

/// The bound of the smallest value at the four corners of a cell
pub fn least_bound(table: &Table, (i, j): (usize, usize), pct: f64, floor: f64) -> f64 {
    let next_i = (i + 1).min(table.index_1.len() - 1);
    let next_j = (j + 1).min(table.index_2.len() - 1);
    let corners = [table.values[i][j], table.values[next_i][j], table.values[i][next_j], table.values[next_i][next_j]];
    bound(corners.iter().map(|v| v.abs()).fold(f64::INFINITY, f64::min), pct, floor)
}

/// A curve that bends one way across an interval leaves its chord by at most twice its distance at
/// the midpoint, so a cell is searched where twice the midpoint error exceeds its least bound
pub fn bends(midpoint_error: f64, least_bound: f64) -> bool {
    2.0 * midpoint_error.abs() > least_bound
}

/// The point at fraction `t` of a cell's interval on one axis and at the midpoint of the other
pub fn along(index_1: &[f64], index_2: &[f64], (i, j): (usize, usize), axis: Axis, t: f64) -> (f64, f64) {
    let at = |index: &[f64], k: usize, t: f64| match index.get(k + 1) {
        Some(next) => index[k] + t * (next - index[k]),
        None => index[k],
    };
    match axis {
        Axis::Index1 => (at(index_1, i, t), at(index_2, j, 0.5)),
        Axis::Index2 => (at(index_1, i, 0.5), at(index_2, j, t)),
    }
}

/// A fraction far enough from every fraction already probed on its line to be run
pub fn apart(probed: &[f64], t: f64) -> bool {
    probed.iter().all(|p| (p - t).abs() >= SPACING)
}

/// Fraction to probe next on one line of a cell, from its probes at a quarter, the half and three
/// quarters, each as (interpolated value, error). The error is taken as the parabola through the
/// three and the interpolation as the straight line through them, and the next probe goes where the
/// error over the bound of the value that they give peaks, between EDGE and 1 - EDGE. Ties go to
/// the lower fraction.
pub fn peak(probes: [(f64, f64); 3], pct: f64, floor: f64) -> f64 {
    let [(value_low, low), (value_middle, middle), (value_high, high)] = probes;
    let steps = 64;
    let mut best = (f64::NEG_INFINITY, EDGE);
    for k in 0..=steps {
        let t = EDGE + (1.0 - 2.0 * EDGE) * k as f64 / steps as f64;

        // u runs from -1 at a quarter to 1 at three quarters
        let u = (t - 0.5) * 4.0;
        let error = middle + 0.5 * (high - low) * u + 0.5 * (low - 2.0 * middle + high) * u * u;
        let interpolated = value_middle + 0.5 * (value_high - value_low) * u;
        let ratio = error.abs() / bound(interpolated - error, pct, floor);
        if ratio > best.0 {
            best = (ratio, t);
        }
    }
    best.1
}

/// The off-grid check of tables that share one index. Every cell is probed at its midpoint. Where
/// a table bends in a cell, the cell is probed at a quarter and three quarters of each axis through
/// its midpoint, and then at the peak that those probes point to. `simulate` gives the value of every
/// table, in order, at each point; every probe of every table is returned.
pub fn check<F>(names: &[String], tables: &[Table], pct: f64, floor: f64, mut simulate: F) -> Result<Vec<Miss>>
where
    F: FnMut(&[(f64, f64)]) -> Result<Vec<Vec<f64>>>,
{
    let first = tables.first().ok_or_else(|| anyhow!("no table to check"))?;
    if names.len() != tables.len() {
        bail!("{} names for {} tables", names.len(), tables.len());
    }
    for (name, table) in names.iter().zip(tables) {
        table.check().map_err(|error| anyhow!("{name}: {error}"))?;
        if table.index_1 != first.index_1 || table.index_2 != first.index_2 {
            bail!("{name} does not share the index of {}", names[0]);
        }
    }
    let (index_1, index_2) = (&first.index_1, &first.index_2);

    // one Miss a table at every point
    let mut probe = |points: &[(f64, f64)]| -> Result<Vec<Vec<Miss>>> {
        let values = simulate(points)?;
        if values.len() != points.len() {
            bail!("{} values for {} off-grid points", values.len(), points.len());
        }
        let mut out = Vec::new();
        for (&(x, y), row) in points.iter().zip(&values) {
            if row.len() != tables.len() {
                bail!("{} values at ({x}, {y}) for {} tables", row.len(), tables.len());
            }
            if let Some(bad) = row.iter().find(|v| !v.is_finite()) {
                bail!("simulated value {bad} at ({x}, {y}) is not finite");
            }
            let mut at_point = Vec::new();
            for ((name, table), &value) in names.iter().zip(tables).zip(row) {
                at_point.extend(compare(name, table, &[(x, y, value)], pct, floor)?);
            }
            out.push(at_point);
        }
        Ok(out)
    };
    let cell = |x: f64, y: f64| cell_of(index_1, index_2, x, y).ok_or_else(|| anyhow!("off-grid point ({x}, {y}) lies outside the index"));

    // MIDPOINTS
    let midpoints = liberty::offgrid_points(index_1, index_2);
    let at_midpoints = probe(&midpoints)?;
    let mut flagged: BTreeMap<(usize, usize), BTreeSet<usize>> = BTreeMap::new();
    let mut probed: BTreeMap<Spot, Vec<(f64, f64)>> = BTreeMap::new();
    let axes: Vec<Axis> = [(Axis::Index1, index_1), (Axis::Index2, index_2)].into_iter().filter(|(_, index)| index.len() > 1).map(|(axis, _)| axis).collect();
    for (&(x, y), at_point) in midpoints.iter().zip(&at_midpoints) {
        let c = cell(x, y)?;
        for (k, miss) in at_point.iter().enumerate() {
            if bends(miss.error, least_bound(&tables[k], c, pct, floor)) {
                flagged.entry(c).or_default().insert(k);
            }
            for &axis in &axes {
                probed.entry((c, axis, 0.5f64.to_bits())).or_default().push((miss.interpolated, miss.error));
            }
        }
    }
    let mut all: Vec<Miss> = at_midpoints.into_iter().flatten().collect();
    if axes.len() < 2 {
        all.sort_by_key(|miss| names.iter().position(|name| *name == miss.table));
        return Ok(all);
    }

    // QUARTERS OF THE CELLS THAT BEND
    let mut lines: Vec<((usize, usize), Axis, f64)> = Vec::new();
    for &c in flagged.keys() {
        for &axis in &axes {
            for t in QUARTERS {
                lines.push((c, axis, t));
            }
        }
    }
    let points: Vec<(f64, f64)> = lines.iter().map(|&(c, axis, t)| along(index_1, index_2, c, axis, t)).collect();
    for (&(c, axis, t), at_point) in lines.iter().zip(probe(&points)?) {
        probed.insert((c, axis, t.to_bits()), at_point.iter().map(|m| (m.interpolated, m.error)).collect());
        all.extend(at_point);
    }

    // PEAKS
    let mut peaks: Vec<((usize, usize), Axis, f64)> = Vec::new();
    for (&c, bending) in &flagged {
        for &axis in &axes {
            let mut fractions: Vec<f64> = vec![0.25, 0.5, 0.75];
            for &k in bending {
                let at = |t: f64| probed[&(c, axis, f64::to_bits(t))][k];
                let t = peak([at(0.25), at(0.5), at(0.75)], pct, floor);
                if apart(&fractions, t) {
                    fractions.push(t);
                    peaks.push((c, axis, t));
                }
            }
        }
    }
    let points: Vec<(f64, f64)> = peaks.iter().map(|&(c, axis, t)| along(index_1, index_2, c, axis, t)).collect();
    if !points.is_empty() {
        all.extend(probe(&points)?.into_iter().flatten());
    }
    all.sort_by_key(|miss| names.iter().position(|name| *name == miss.table));
    Ok(all)
}

/// Index points to add where probes miss: the midpoint of every interval whose cells miss. Misses
/// in several cells along index_1 within one interval of index_2 show a bend in index_2, so only
/// that interval is split; a lone cell or a block of them splits both of its intervals.
pub fn refinement(misses: &[Miss], index_1: &[f64], index_2: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut cells: BTreeSet<(usize, usize)> = BTreeSet::new();
    for miss in misses.iter().filter(|m| !m.passes()) {
        let c = cell_of(index_1, index_2, miss.x, miss.y).ok_or_else(|| anyhow!("{} at ({}, {}) lies outside the index", miss.table, miss.x, miss.y))?;
        cells.insert(c);
    }
    let mut split_1: BTreeSet<usize> = BTreeSet::new();
    let mut split_2: BTreeSet<usize> = BTreeSet::new();
    for &(i, j) in &cells {
        let along_1 = cells.iter().any(|&(a, b)| b == j && a != i);
        let along_2 = cells.iter().any(|&(a, b)| a == i && b != j);
        match (along_1, along_2) {
            (true, false) => {
                split_2.insert(j);
            }
            (false, true) => {
                split_1.insert(i);
            }
            _ => {
                split_1.insert(i);
                split_2.insert(j);
            }
        }
    }
    let middle = |index: &[f64], k: usize| index.get(k + 1).map(|next| 0.5 * (index[k] + next));
    let xs = split_1.iter().filter_map(|&i| middle(index_1, i)).collect();
    let ys = split_2.iter().filter_map(|&j| middle(index_2, j)).collect();
    Ok((xs, ys))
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

    fn at(table: &str, x: f64, y: f64, ratio: f64) -> Miss {
        Miss { table: table.into(), x, y, simulated: 1.0, interpolated: 1.0 + ratio * 0.002, error: ratio * 0.002, bound: 0.002 }
    }

    #[test]
    fn refinement_splits_the_intervals_that_miss() {
        let index_1 = [0.0, 2.0, 4.0, 8.0];
        let index_2 = [0.0, 1.0, 3.0, 7.0];

        // misses in two cells of one index_1 interval: index_1 bends there, whatever the points' fractions
        let (xs, ys) = refinement(&[at("t", 3.0, 0.2, 1.1), at("t", 2.5, 5.5, 2.0), at("t", 1.0, 2.0, 0.5)], &index_1, &index_2).unwrap();
        assert_eq!((xs, ys), (vec![3.0], vec![]));

        // misses in two cells along index_1 within one index_2 interval, in both orders: index_2 is split
        for points in [[at("t", 1.0, 1.2, 1.2), at("t", 7.0, 2.9, 1.1)], [at("t", 7.0, 2.9, 1.1), at("t", 1.0, 1.2, 1.2)]] {
            let (xs, ys) = refinement(&points, &index_1, &index_2).unwrap();
            assert_eq!((xs, ys), (vec![], vec![2.0]));
        }

        // a lone cell splits both, and a point just inside its bound adds nothing
        let (xs, ys) = refinement(&[at("t", 2.1, 6.9, 1.01), at("t", 5.0, 0.5, 0.99), at("u", 2.1, 0.5, 1.0)], &index_1, &index_2).unwrap();
        assert_eq!((xs, ys), (vec![3.0], vec![5.0]));

        // a miss outside the index is an error
        assert!(refinement(&[at("t", 9.0, 0.5, 2.0)], &index_1, &index_2).is_err());
        assert_eq!(merge(&[1.0, 5.0], &[3.0, 5.0]), vec![1.0, 3.0, 5.0]);
    }

    #[test]
    fn least_bound_takes_the_smallest_corner() {
        let table = Table { index_1: vec![0.0, 1.0, 2.0], index_2: vec![0.0, 1.0], values: vec![vec![100.0, 120.0], vec![-80.0, 140.0], vec![30.0, 160.0]] };
        assert!((least_bound(&table, (0, 0), 5.0, 2.0) - 4.0).abs() < 1e-12);
        assert!((least_bound(&table, (1, 0), 5.0, 2.0) - 2.0).abs() < 1e-12);
        assert!((least_bound(&table, (1, 0), 5.0, 1.0) - 1.5).abs() < 1e-12);
    }

    #[test]
    fn least_bound_at_every_corner() {
        let index_1 = vec![0.0, 1.0];
        let index_2 = vec![0.0, 1.0];
        for corner in 0..4 {
            let mut values = vec![vec![60.0, 70.0], vec![80.0, 90.0]];
            values[corner / 2][corner % 2] = -50.0;
            let table = Table { index_1: index_1.clone(), index_2: index_2.clone(), values };
            assert!((least_bound(&table, (0, 0), 5.0, 2.0) - 2.5).abs() < 1e-12, "corner {corner}");
        }
    }

    #[test]
    fn probes_along_both_axes_and_in_the_last_intervals() {
        let index_1 = [0.0, 1.0, 3.0];
        let index_2 = [0.0, 2.0, 5.0];
        let close = |a: (f64, f64), b: (f64, f64)| (a.0 - b.0).abs() < 1e-12 && (a.1 - b.1).abs() < 1e-12;
        assert!(close(along(&index_1, &index_2, (1, 1), Axis::Index1, 0.25), (1.5, 3.5)));
        assert!(close(along(&index_1, &index_2, (1, 1), Axis::Index2, 0.75), (2.0, 4.25)));
        assert!(close(along(&index_1, &index_2, (0, 1), Axis::Index2, 0.125), (0.5, 2.375)));
        assert!(close(along(&index_1, &index_2, (1, 0), Axis::Index1, 0.875), (2.75, 1.0)));
        assert_eq!(cell_of(&index_1, &index_2, 2.75, 1.0), Some((1, 0)));
        assert_eq!(cell_of(&index_1, &index_2, 3.0, 5.0), Some((1, 1)));
        assert_eq!(cell_of(&index_1, &index_2, 3.1, 1.0), None);
    }

    #[test]
    fn a_peak_nearer_a_probe_than_the_spacing_is_not_run() {
        let probed = [0.25, 0.5, 0.75];
        assert!(apart(&probed, 0.25 + SPACING));
        assert!(apart(&probed, 0.75 - SPACING));
        assert!(!apart(&probed, 0.25 + 0.999 * SPACING));
        assert!(!apart(&probed, 0.5 - 0.999 * SPACING));
        assert!(apart(&probed, EDGE));
    }

    #[test]
    fn a_cell_bends_past_half_its_least_bound() {
        assert!(!bends(1.0, 2.0));
        assert!(bends(1.0001, 2.0));
        assert!(bends(-1.0001, 2.0));
        assert!(!bends(-1.0, 2.0));
    }

    // the fall transition of Q_N of sg13g2_dfrbp_1 across 1 to 12.2 fF at a clock slew of 0.1353 ns, in ps
    const FALL_ENDS: (f64, f64) = (36.254, 80.89);
    const FALL_ERRORS: [f64; 3] = [-2.48, -2.70, -1.82];

    fn line(ends: (f64, f64), errors: [f64; 3]) -> [(f64, f64); 3] {
        let value = |t: f64| ends.0 + t * (ends.1 - ends.0);
        [(value(0.25), errors[0]), (value(0.5), errors[1]), (value(0.75), errors[2])]
    }

    #[test]
    fn peak_of_a_bend_near_the_light_load() {
        // ngspice put the largest error over bound at 0.3125 of the interval (1.024)
        let t = peak(line(FALL_ENDS, FALL_ERRORS), 5.0, 2.0);
        assert!((0.28..=0.31).contains(&t), "{t}");

        // the same line run backwards peaks at the mirrored fraction
        let [a, b, c] = line((FALL_ENDS.1, FALL_ENDS.0), [FALL_ERRORS[2], FALL_ERRORS[1], FALL_ERRORS[0]]);
        let mirrored = peak([a, b, c], 5.0, 2.0);
        assert!((t + mirrored - 1.0).abs() < 1e-12, "{t} and {mirrored}");
    }

    #[test]
    fn peak_of_symmetric_and_one_sided_errors() {
        assert!((peak(line((50.0, 50.0), [-1.0, -2.0, -1.0]), 5.0, 2.0) - 0.5).abs() < 1e-12);

        // an error that grows toward one end peaks at the edge on that side
        assert_eq!(peak(line((50.0, 50.0), [0.5, 1.0, 1.5]), 5.0, 2.0), 1.0 - EDGE);
        assert_eq!(peak(line((50.0, 50.0), [1.5, 1.0, 0.5]), 5.0, 2.0), EDGE);

        // at equal errors the bound decides: the smaller value has the smaller bound
        assert_eq!(peak(line((40.0, 80.0), [2.0, 2.0, 2.0]), 5.0, 0.0), EDGE);
        assert_eq!(peak(line((80.0, 40.0), [2.0, 2.0, 2.0]), 5.0, 0.0), 1.0 - EDGE);
    }

    /// A surface that bends in index_2 like the fall transition of Q_N, sharpest near its light end,
    /// and gently in index_1; its values are in ps
    fn bent(x: f64, y: f64) -> f64 {
        let s = y / 11.2;
        36.0 + 44.6 * s + 2.0 * x + 0.5 * x * x + 3.5 * s * (1.0 - s).powi(2) * 6.75
    }

    fn tables_on(index_1: &[f64], index_2: &[f64]) -> Vec<Table> {
        let values = index_1.iter().map(|&x| index_2.iter().map(|&y| bent(x, y)).collect()).collect();
        vec![Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }]
    }

    fn run_check(index_1: &[f64], index_2: &[f64], count: &mut usize) -> Result<Vec<Miss>> {
        check(&["t".to_string()], &tables_on(index_1, index_2), 5.0, 2.0, |points| {
            *count += points.len();
            Ok(points.iter().map(|&(x, y)| vec![bent(x, y)]).collect())
        })
    }

    #[test]
    fn search_finds_a_miss_that_the_midpoints_pass() {
        let (index_1, index_2) = (vec![0.0, 1.0, 2.0], vec![0.0, 11.2]);
        let tables = tables_on(&index_1, &index_2);
        let midpoints: Vec<(f64, f64, f64)> = liberty::offgrid_points(&index_1, &index_2).iter().map(|&(x, y)| (x, y, bent(x, y))).collect();
        let at_midpoints = compare("t", &tables[0], &midpoints, 5.0, 2.0).unwrap();
        assert!(at_midpoints.iter().all(Miss::passes), "{at_midpoints:?}");

        let mut count = 0;
        let probes = run_check(&index_1, &index_2, &mut count).unwrap();
        assert_eq!(count, probes.len());
        let worst = worst(&probes).unwrap();
        assert!(!worst.passes(), "{worst:?}");
        assert!(worst.y > 0.0 && worst.y < 0.45 * 11.2, "{worst:?}");

        // both cells of the index_2 interval miss, so it alone is split, and the
        // check passes within the two rounds of refinement
        let (xs, ys) = refinement(&probes, &index_1, &index_2).unwrap();
        assert_eq!((xs.clone(), ys.clone()), (vec![], vec![5.6]));
        let mut index_2 = merge(&index_2, &ys);
        for _ in 0..2 {
            let probes = run_check(&index_1, &index_2, &mut count).unwrap();
            if probes.iter().all(Miss::passes) {
                return;
            }
            let (_, ys) = refinement(&probes, &index_1, &index_2).unwrap();
            index_2 = merge(&index_2, &ys);
        }
        panic!("still missing on {index_2:?}");
    }

    #[test]
    fn a_flat_table_is_probed_at_its_midpoints_only() {
        let table = Table { index_1: vec![0.0, 1.0, 2.0], index_2: vec![0.0, 1.0], values: vec![vec![10.0, 20.0], vec![30.0, 40.0], vec![50.0, 60.0]] };
        let mut count = 0;
        let probes = check(&["t".to_string()], &[table], 5.0, 2.0, |points| {
            count += points.len();
            Ok(points.iter().map(|&(x, y)| vec![10.0 + 20.0 * x + 10.0 * y]).collect())
        })
        .unwrap();
        assert_eq!(count, 2);
        assert!(probes.iter().all(|m| m.error.abs() < 1e-12));
    }

    #[test]
    fn garbled_simulation_or_tables_fail() {
        let tables = tables_on(&[0.0, 1.0], &[0.0, 11.2]);
        let name = ["t".to_string()];
        assert!(check(&name, &tables, 5.0, 2.0, |points| Ok(vec![vec![1.0]; points.len() + 1])).is_err());
        assert!(check(&name, &tables, 5.0, 2.0, |points| Ok(vec![vec![1.0, 2.0]; points.len()])).is_err());
        assert!(check(&name, &tables, 5.0, 2.0, |points| Ok(vec![vec![f64::NAN]; points.len()])).is_err());
        assert!(check(&name, &tables, 5.0, 2.0, |_| Err(anyhow!("ngspice stopped"))).is_err());
        assert!(check(&[], &tables, 5.0, 2.0, |points| Ok(vec![vec![1.0]; points.len()])).is_err());

        let mut other = tables_on(&[0.0, 1.0], &[0.0, 11.2, 22.4]);
        other.insert(0, tables[0].clone());
        let names = ["t".to_string(), "u".to_string()];
        assert!(check(&names, &other, 5.0, 2.0, |points| Ok(vec![vec![1.0, 1.0]; points.len()])).is_err());
    }
}
