//! necrun.toml (method settings) and corners.toml.

use anyhow::{anyhow, Context, Result};
use serde::Deserialize;
use std::path::Path;

use crate::spice::SolverOptions;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Method {
    pub crunch: CrunchSettings,
    pub solver: SolverOptions,
    pub char: CharSettings,
    pub offgrid: OffGridSettings,
    pub contour: ContourSettings,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CrunchSettings {
    pub tau: String,
    pub fill: i64,
    pub port_load: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CharSettings {
    /// transient print step, seconds
    pub tstep: f64,
    /// settling time after the last edge, as a multiple of the slowest output ramp
    pub settle: f64,
    /// extra points per index, in library units, added where the off-grid check asked for them
    #[serde(default)]
    pub extra_slew: Vec<f64>,
    #[serde(default)]
    pub extra_load: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OffGridSettings {
    pub bound_pct: f64,
    pub bound_ps: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ContourSettings {
    pub pushout: f64,
    /// bracket of a contour ray
    pub bracket_ps: f64,
    /// bracket of a constraint-table point
    pub table_bracket_ps: f64,
    /// rays of the contour from 0 to 90 degrees, both ends included
    pub rays: usize,
    /// setup and hold of the anchor before the ramps are added
    pub anchor_ps: f64,
    /// half width of a bracket predicted from one or two neighbours
    pub predict_ps: f64,
    /// half width of a bracket interpolated between two neighbours
    pub interpolate_ps: f64,
    /// load on Q
    pub load: String,
    /// distance to either side of the crunched boundary at which the full netlist is judged
    pub unseen_ps: f64,
    /// constraint index points added to the kit's before the first off-grid check, in library units
    #[serde(default)]
    pub extra_data_slew: Vec<f64>,
    #[serde(default)]
    pub extra_clock_slew: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temperature: f64,
    pub liberty: String,
}

#[derive(Debug, Clone, Deserialize)]
struct Corners {
    corner: Vec<Corner>,
}

impl Method {
    pub fn load(root: &Path) -> Result<Method> {
        let path = root.join("necrun.toml");
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        toml::from_str(&text).with_context(|| format!("{}", path.display()))
    }
}

pub fn corner(root: &Path, name: &str) -> Result<Corner> {
    let path = root.join("corners.toml");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let corners: Corners = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
    corners
        .corner
        .into_iter()
        .find(|c| c.name == name)
        .ok_or_else(|| anyhow!("corner {name} is not in {}", path.display()))
}

/// A time or capacitance with a unit, such as 8ps or 0.3pF, in seconds or farads
pub fn quantity(text: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let mut body = lower.as_str();

    // unit letter after a scale letter
    let bytes = body.as_bytes();
    if bytes.len() >= 2 && matches!(bytes[bytes.len() - 1], b's' | b'f') && matches!(bytes[bytes.len() - 2], b'f' | b'p' | b'n' | b'u' | b'm') {
        body = &body[..body.len() - 1];
    }
    let (number, scale) = match body.chars().last() {
        Some('f') => (&body[..body.len() - 1], 1e-15),
        Some('p') => (&body[..body.len() - 1], 1e-12),
        Some('n') => (&body[..body.len() - 1], 1e-9),
        Some('u') => (&body[..body.len() - 1], 1e-6),
        Some('m') => (&body[..body.len() - 1], 1e-3),
        _ => (body, 1.0),
    };
    let value: f64 = number.parse().map_err(|_| anyhow!("cannot read the quantity '{text}'"))?;
    Ok(value * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn quantities() {
        assert!((quantity("8ps").unwrap() - 8e-12).abs() < 1e-24);
        assert!((quantity("0.3pF").unwrap() - 0.3e-12).abs() < 1e-24);
        assert!((quantity("1.35ps").unwrap() - 1.35e-12).abs() < 1e-24);
        assert!((quantity("10fF").unwrap() - 10e-15).abs() < 1e-27);
        assert!((quantity("2ns").unwrap() - 2e-9).abs() < 1e-21);
        assert!(quantity("eight ps").is_err());
        assert!(quantity("").is_err());
    }

    #[test]
    fn method_and_corner_load() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let method = Method::load(root).unwrap();
        assert!(method.contour.pushout > 0.0);
        let tt = corner(root, "tt").unwrap();
        assert_eq!(tt.section, "mos_tt");
        assert!(corner(root, "nokit").is_err());
    }
}
