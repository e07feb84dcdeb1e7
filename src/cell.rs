//! Cell descriptions in cells/CELL.toml: pins, roles, function, ff or latch group.

use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    /// "flop" or "latch"
    pub kind: String,
    #[serde(rename = "pin")]
    pub pins: Vec<Pin>,
    pub state: State,
    /// levels of the side inputs while an arc is measured
    #[serde(default)]
    pub held: BTreeMap<String, u8>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub name: String,
    /// input, output, power or ground
    pub direction: String,
    /// inputs: clock, enable, data, clear, preset, scan_data, scan_enable
    pub role: Option<String>,
    /// outputs: Liberty function
    pub function: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct State {
    /// "ff" or "latch"
    pub kind: String,
    pub variables: [String; 2],
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

impl Cell {
    pub fn load(path: &Path) -> Result<Cell> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let cell: Cell = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
        cell.check().with_context(|| format!("{}", path.display()))?;
        Ok(cell)
    }

    /// cells/NAME.toml below the project root, for a cell that the kit names
    pub fn by_name(root: &Path, name: &str) -> Result<Cell> {
        let spelled = Kit::from_env()?.cell_name(name)?;
        let path = root.join("cells").join(format!("{spelled}.toml"));
        if !path.is_file() {
            bail!("{spelled} is a cell of the kit, but it has no description in cells/ (looked for {})", path.display());
        }
        let cell = Cell::load(&path)?;
        if cell.name != spelled {
            bail!("{} describes {}, not {spelled}", path.display(), cell.name);
        }
        Ok(cell)
    }

    fn check(&self) -> Result<()> {
        for pin in &self.pins {
            match pin.direction.as_str() {
                "input" if pin.role.is_none() => bail!("input {} has no role", pin.name),
                "output" if pin.function.is_none() => bail!("output {} has no function", pin.name),
                "input" | "output" | "power" | "ground" => {}
                other => bail!("pin {} has direction {other}", pin.name),
            }
        }
        match (self.kind.as_str(), self.state.kind.as_str()) {
            ("flop", "ff") | ("latch", "latch") => {}
            (k, s) => bail!("cell kind {k} with a {s} group"),
        }
        if self.clock_pin().is_none() {
            bail!("no clock or enable pin");
        }
        Ok(())
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name.eq_ignore_ascii_case(name))
    }

    pub fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == "input")
    }

    pub fn outputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == "output")
    }

    pub fn supplies(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == "power" || p.direction == "ground")
    }

    /// The clock of a flop or the enable of a latch
    pub fn clock_pin(&self) -> Option<&Pin> {
        self.pins.iter().find(|p| matches!(p.role.as_deref(), Some("clock") | Some("enable")))
    }

    pub fn data_pin(&self) -> Option<&Pin> {
        self.pins.iter().find(|p| p.role.as_deref() == Some("data"))
    }

    /// A latch whose enable is active low (GATE_N)
    pub fn enable_active_low(&self) -> bool {
        self.state.enable.as_deref().is_some_and(|e| e.trim_start().starts_with('!'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn every_cell_loads() {
        for name in ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"] {
            let cell = Cell::by_name(root(), name).unwrap();
            assert_eq!(cell.name, name);
            assert!(cell.data_pin().is_some());
        }
    }

    #[test]
    fn latch_enable_sense() {
        assert!(!Cell::by_name(root(), "sg13g2_dlhq_1").unwrap().enable_active_low());
        assert!(Cell::by_name(root(), "sg13g2_dllrq_1").unwrap().enable_active_low());
    }

    #[test]
    fn missing_cell_fails() {
        let err = Cell::by_name(root(), "nokit_dff_1").unwrap_err().to_string();
        assert!(err.contains("nokit_dff_1"), "{err}");
        assert!(err.contains("not a cell of the kit"), "{err}");
    }

    #[test]
    fn kit_cell_without_description_fails() {
        let err = Cell::by_name(root(), "sg13g2_inv_1").unwrap_err().to_string();
        assert!(err.contains("sg13g2_inv_1 is a cell of the kit, but it has no description in cells/"), "{err}");
        assert!(err.contains("cells/sg13g2_inv_1.toml"), "{err}");
    }

    #[test]
    fn description_of_another_cell_fails() {
        let folder = root().join("build/test-cell/renamed");
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        std::fs::copy(root().join("cells/sg13g2_dlhq_1.toml"), folder.join("cells/sg13g2_dfrbp_1.toml")).unwrap();
        let err = Cell::by_name(&folder, "sg13g2_dfrbp_1").unwrap_err().to_string();
        assert!(err.contains("describes sg13g2_dlhq_1, not sg13g2_dfrbp_1"), "{err}");
    }

    #[test]
    fn output_without_function_fails() {
        let text = "name = \"x\"\nkind = \"flop\"\n[[pin]]\nname = \"CLK\"\ndirection = \"input\"\nrole = \"clock\"\n[[pin]]\nname = \"Q\"\ndirection = \"output\"\n[state]\nkind = \"ff\"\nvariables = [\"IQ\", \"IQN\"]\n";
        let cell: Cell = toml::from_str(text).unwrap();
        assert!(cell.check().is_err());
    }
}
