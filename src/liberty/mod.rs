//! Kit Liberty header, LEF size, table interpolation and the Liberty writer.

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

impl Table {
    /// Bilinear interpolation inside the grid
    pub fn interpolate(&self, _x: f64, _y: f64) -> Option<f64> {
        None
    }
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
