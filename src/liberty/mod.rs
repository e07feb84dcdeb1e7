//! Kit Liberty header, LEF size, table interpolation and the Liberty writer.

mod header;
mod reader;
mod tools;
mod writer;

pub use header::{lef_area, read_header, read_header_with};
pub use reader::{read_pin_timing, read_tables};
pub use tools::{yosys_check, yosys_check_for, yosys_maps, yosys_reads_instance, YosysCheck};
pub use writer::{check_cell, write_library, write_library_made_by};

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// What a library takes from the kit's header of the same PVT: units, thresholds, conditions, index grids
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Header {
    pub library: String,
    pub time_unit_s: f64,
    pub cap_unit_f: f64,
    pub voltage_unit_v: f64,
    pub current_unit_a: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    /// delay template: input_net_transition by total_output_net_capacitance, in library units
    pub delay_index_1: Vec<f64>,
    pub delay_index_2: Vec<f64>,
    /// constraint template: constrained_pin_transition by related_pin_transition
    pub constraint_index_1: Vec<f64>,
    pub constraint_index_2: Vec<f64>,
    pub default_max_transition: f64,
}

/// A two-axis table; values[i][j] belongs to index_1[i] and index_2[j].
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Interval midpoints of one index crossed with those of another, the last intervals included
pub fn offgrid_points(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
    let along_1 = midpoints(index_1);
    let along_2 = midpoints(index_2);
    along_1.iter().flat_map(|&x| along_2.iter().map(move |&y| (x, y))).collect()
}

impl Table {
    /// Bilinear interpolation inside the grid; None outside it or on a malformed table
    pub fn interpolate(&self, x: f64, y: f64) -> Option<f64> {
        if self.check().is_err() {
            return None;
        }
        let (i, t) = locate(&self.index_1, x)?;
        let (j, u) = locate(&self.index_2, y)?;
        let next_i = (i + 1).min(self.index_1.len() - 1);
        let next_j = (j + 1).min(self.index_2.len() - 1);
        let v00 = self.values[i][j];
        let v10 = self.values[next_i][j];
        let v01 = self.values[i][next_j];
        let v11 = self.values[next_i][next_j];
        Some((1.0 - t) * (1.0 - u) * v00 + t * (1.0 - u) * v10 + (1.0 - t) * u * v01 + t * u * v11)
    }

    /// Interval midpoints of index_1 crossed with those of index_2, the last intervals included.
    /// An axis with a single point contributes that point.
    pub fn offgrid_points(&self) -> Vec<(f64, f64)> {
        offgrid_points(&self.index_1, &self.index_2)
    }

    /// Shape, finite values and strictly rising indexes
    pub fn check(&self) -> Result<()> {
        for (name, index) in [("index_1", &self.index_1), ("index_2", &self.index_2)] {
            if index.is_empty() {
                bail!("{name} is empty");
            }
            if index.iter().any(|v| !v.is_finite()) {
                bail!("{name} holds a value that is not finite");
            }
            if index.windows(2).any(|w| w[1] <= w[0]) {
                bail!("{name} does not rise strictly");
            }
        }
        if self.values.len() != self.index_1.len() {
            bail!("{} rows of values for {} points of index_1", self.values.len(), self.index_1.len());
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                bail!("row {i} has {} values for {} points of index_2", row.len(), self.index_2.len());
            }
            if row.iter().any(|v| !v.is_finite()) {
                bail!("row {i} holds a value that is not finite");
            }
        }
        Ok(())
    }
}

/// Interval start and fraction of `value` on a rising index
pub fn locate(index: &[f64], value: f64) -> Option<(usize, f64)> {
    let first = *index.first()?;
    let last = *index.last()?;
    if !(value >= first && value <= last) {
        return None;
    }
    if index.len() == 1 {
        return Some((0, 0.0));
    }

    // the top point belongs to the last interval
    let i = index.partition_point(|&p| p <= value).saturating_sub(1).min(index.len() - 2);
    let fraction = (value - index[i]) / (index[i + 1] - index[i]);
    Some((i, fraction))
}

fn midpoints(index: &[f64]) -> Vec<f64> {
    if index.len() == 1 {
        return index.to_vec();
    }
    index.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect()
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct TimingGroup {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PinModel {
    pub name: String,
    /// input, output, inout
    pub direction: String,
    pub clock: bool,
    pub function: Option<String>,
    /// rise and fall capacitance in library units
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timing: Vec<TimingGroup>,
}

/// ff or latch group, as Liberty writes it
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StateGroup {
    /// "ff" or "latch"
    pub kind: String,
    pub state: (String, String),
    /// attribute name and value pairs: clocked_on, next_state, enable, data_in, clear, preset
    pub attributes: Vec<(String, String)>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub pins: Vec<PinModel>,
    pub state: Option<StateGroup>,
    pub power_pins: Vec<(String, String)>,
}

#[cfg(test)]
mod tests {
    use super::*;

    // non-separable surface on a non-uniform grid, so every corner of every cell differs
    fn surface(x: f64, y: f64) -> f64 {
        1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y + x * x
    }

    fn grid() -> Table {
        let index_1 = vec![0.1, 0.3, 0.8, 2.0];
        let index_2 = vec![0.01, 0.05, 0.2];
        let values = index_1.iter().map(|&x| index_2.iter().map(|&y| surface(x, y)).collect()).collect();
        Table { index_1, index_2, values }
    }

    /// Bilinear reproduces the bilinear terms and replaces x^2 by its chord
    fn expected(x: f64, y: f64, x_low: f64, x_high: f64) -> f64 {
        surface(x, y) + (x - x_low) * (x_high - x)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    #[test]
    fn exact_at_grid_points() {
        let table = grid();
        for (i, &x) in table.index_1.iter().enumerate() {
            for (j, &y) in table.index_2.iter().enumerate() {
                assert_eq!(table.interpolate(x, y), Some(table.values[i][j]), "at ({x}, {y})");
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes() {
        let table = grid();
        let value = table.interpolate(0.2, 0.03).unwrap();
        assert!(close(value, 1.57), "{value}");
        let value = table.interpolate(0.5, 0.1).unwrap();
        assert!(close(value, expected(0.5, 0.1, 0.3, 0.8)), "{value}");
    }

    #[test]
    fn last_interval_of_each_axis() {
        let table = grid();
        let value = table.interpolate(1.4, 0.125).unwrap();
        assert!(close(value, 7.37), "{value}");
        let value = table.interpolate(1.9, 0.05).unwrap();
        assert!(close(value, expected(1.9, 0.05, 0.8, 2.0)), "{value}");
        let value = table.interpolate(0.3, 0.19).unwrap();
        assert!(close(value, surface(0.3, 0.19)), "{value}");
    }

    #[test]
    fn both_ends_of_the_range() {
        let table = grid();
        for (x, y) in [(0.1, 0.01), (2.0, 0.2), (0.1, 0.2), (2.0, 0.01)] {
            assert!(close(table.interpolate(x, y).unwrap(), surface(x, y)), "at ({x}, {y})");
        }
        let value = table.interpolate(2.0, 0.1).unwrap();
        assert!(close(value, surface(2.0, 0.1)), "{value}");
    }

    #[test]
    fn outside_the_grid_is_none() {
        let table = grid();
        let step = 1e-12;
        for (x, y) in [
            (0.1 - step, 0.1),
            (2.0 + step, 0.1),
            (0.5, 0.01 - step),
            (0.5, 0.2 + step),
            (f64::NAN, 0.1),
            (0.5, f64::INFINITY),
        ] {
            assert_eq!(table.interpolate(x, y), None, "at ({x}, {y})");
        }
    }

    #[test]
    fn malformed_table_is_none() {
        let mut table = grid();
        table.values[2].pop();
        assert!(table.check().is_err());
        assert_eq!(table.interpolate(0.5, 0.1), None);

        let mut table = grid();
        table.index_1.swap(1, 2);
        assert!(table.check().is_err());
        assert_eq!(table.interpolate(0.5, 0.1), None);

        let mut table = grid();
        table.values[0][0] = f64::NAN;
        assert!(table.check().is_err());
    }

    #[test]
    fn offgrid_points_cover_every_interval() {
        let table = grid();
        let points = table.offgrid_points();
        assert_eq!(points.len(), 3 * 2);
        let wanted = [(0.2, 0.03), (0.2, 0.125), (0.55, 0.03), (0.55, 0.125), (1.4, 0.03), (1.4, 0.125)];
        for (x, y) in wanted {
            assert!(points.iter().any(|&(a, b)| close(a, x) && close(b, y)), "({x}, {y}) missing from {points:?}");
        }
        for (x, y) in points {
            assert!(!table.index_1.contains(&x) && !table.index_2.contains(&y));
            assert!(table.interpolate(x, y).is_some());
        }
    }

    #[test]
    fn single_point_axis() {
        let table = Table { index_1: vec![0.5], index_2: vec![0.1, 0.3], values: vec![vec![2.0, 4.0]] };
        assert_eq!(table.interpolate(0.5, 0.2), Some(3.0));
        assert_eq!(table.interpolate(0.6, 0.2), None);
        assert_eq!(table.offgrid_points(), vec![(0.5, 0.2)]);
    }
}
