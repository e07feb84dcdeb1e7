//! necrun.toml (method settings) and corners.toml.

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

use crate::quantity::{quantity, tau, Unit};
use crate::spice::SolverOptions;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Method {
    pub netlist: NetlistSettings,
    pub crunch: CrunchSettings,
    pub solver: SolverOptions,
    pub char: CharSettings,
    pub offgrid: OffGridSettings,
    pub contour: ContourSettings,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetlistSettings {
    pub pre_layout: PreLayout,
}

/// The device model's layout allowance written on every device line of each netlist kind
#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PreLayout {
    pub plain: u8,
    pub full: u8,
    pub crunched: u8,
}

impl PreLayout {
    pub fn of(&self, kind: &str) -> Result<u8> {
        match kind {
            "plain" => Ok(self.plain),
            "full" => Ok(self.full),
            "crunched" => Ok(self.crunched),
            other => bail!("netlist kind must be plain, full or crunched, not {other}"),
        }
    }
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
        let method: Method = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
        method.check().with_context(|| format!("{}", path.display()))?;
        Ok(method)
    }

    /// The fill-in limit of the crunch
    pub fn fill(&self) -> Result<u32> {
        u32::try_from(self.crunch.fill).map_err(|_| anyhow!("[crunch] fill must be a whole number 0 or more, not {}", self.crunch.fill))
    }

    /// The quantities of the file, read by the same rule as those of the command line
    fn check(&self) -> Result<()> {
        let allowance = &self.netlist.pre_layout;
        for (kind, value) in [("plain", allowance.plain), ("full", allowance.full), ("crunched", allowance.crunched)] {
            crate::netlist::check_pre_layout(value).with_context(|| format!("[netlist] pre_layout.{kind}"))?;
        }
        // the crunch proof compares these two, so the allowance must not differ between them
        if allowance.full != allowance.crunched {
            bail!("[netlist] pre_layout of full ({}) and crunched ({}) netlists must be the same", allowance.full, allowance.crunched);
        }
        tau("[crunch] tau", &self.crunch.tau)?;
        self.fill()?;
        for (name, text) in [("[crunch] port_load", &self.crunch.port_load), ("[contour] load", &self.contour.load)] {
            let farads = quantity(name, text, Unit::Capacitance)?;
            if farads < 0.0 {
                bail!("{name} '{text}' must be a capacitance of 0 or more");
            }
        }
        Ok(())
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn method_and_corner_load() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let method = Method::load(root).unwrap();
        assert!(method.contour.pushout > 0.0);
        let tt = corner(root, "tt").unwrap();
        assert_eq!(tt.section, "mos_tt");
        assert!(corner(root, "nokit").is_err());
    }

    fn method_with(from: &str, to: &str) -> Result<Method> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("necrun.toml")).unwrap();
        assert!(text.contains(from), "necrun.toml has no {from}");
        let folder = root.join("build/test-config").join(to.replace(['"', ' ', '=', '.'], "_"));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("necrun.toml"), text.replacen(from, to, 1)).unwrap();
        Method::load(&folder)
    }

    #[test]
    fn quantities_of_the_method_file_are_checked() {
        assert!(method_with("tau = \"8ps\"", "tau = \"1fs\"").is_ok());
        assert!(method_with("fill = 0", "fill = 0").is_ok());
        for (from, to, named) in [
            ("tau = \"8ps\"", "tau = \"8\"", "[crunch] tau '8'"),
            ("tau = \"8ps\"", "tau = \"8pF\"", "[crunch] tau '8pF'"),
            ("tau = \"8ps\"", "tau = \"-1ps\"", "not -1 ps"),
            ("tau = \"8ps\"", "tau = \"0ps\"", "not 0 ps"),
            ("fill = 0", "fill = -1", "fill must be a whole number 0 or more"),
            ("port_load = \"0.3pF\"", "port_load = \"0.3ps\"", "[crunch] port_load '0.3ps'"),
            ("port_load = \"0.3pF\"", "port_load = \"-1fF\"", "[crunch] port_load '-1fF'"),
            ("load = \"23.4fF\"", "load = \"23.4fs\"", "[contour] load '23.4fs'"),
            ("plain = 1", "plain = 2", "pre_layout.plain"),
            ("crunched = 1", "crunched = 0", "full (1) and crunched (0)"),
            ("full = 1", "full = 0", "full (0) and crunched (1)"),
        ] {
            let error = format!("{:#}", method_with(from, to).unwrap_err());
            assert!(error.contains(named), "{to}: {error}");
        }
    }
}
