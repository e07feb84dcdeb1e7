use super::{read_tables, CellModel, StateGroup};
use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const DFF_DESIGN: &str = include_str!("../../tests/cases/yosys_dff.v");
const LATCH_DESIGN: &str = include_str!("../../tests/cases/yosys_latch.v");

// CHECKS

/// The Yosys check a cell went through
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum YosysCheck {
    /// dfflibmap or abc used the cell
    Mapped,
    /// the cell was read and instantiated, and mapping was not tried
    Instantiated,
}

impl YosysCheck {
    fn files(self) -> (&'static str, &'static str) {
        match self {
            YosysCheck::Mapped => ("design.v", "yosys.log"),
            YosysCheck::Instantiated => ("instance.v", "instance.log"),
        }
    }

    fn failure(self) -> &'static str {
        match self {
            YosysCheck::Mapped => "map",
            YosysCheck::Instantiated => "read an instance of",
        }
    }
}

/// Maps the cell with `yosys_maps` where Yosys can, and otherwise reads an instance of it with
/// `yosys_reads_instance`. The choice is made by `yosys_check_for` on the cell's ff or latch group.
pub fn yosys_check(lib: &Path, cell: &str) -> Result<YosysCheck> {
    let model = find_cell(lib, cell)?;
    let check = model.state.as_ref().map_or(YosysCheck::Mapped, yosys_check_for);
    match check {
        YosysCheck::Mapped => map(lib, &model)?,
        YosysCheck::Instantiated => instantiate(lib, &model)?,
    }
    Ok(check)
}

/// Mapping for a latch and for a ff group whose next_state names one pin. A next_state over several
/// pins (the scan flop) only gets the instance check, because Yosys 0.69 dfflibmap maps no such cell.
pub fn yosys_check_for(state: &StateGroup) -> YosysCheck {
    let next_state = state.attributes.iter().find(|(name, _)| name == "next_state").map(|(_, value)| value.as_str());
    match next_state {
        Some(function) if state.kind == "ff" && pin_count(function) > 1 => YosysCheck::Instantiated,
        _ => YosysCheck::Mapped,
    }
}

fn pin_count(function: &str) -> usize {
    let mut names: Vec<&str> = function
        .split(|c: char| !(c.is_alphanumeric() || c == '_'))
        .filter(|word| word.starts_with(|c: char| c.is_alphabetic() || c == '_'))
        .collect();
    names.sort_unstable();
    names.dedup();
    names.len()
}

/// Maps a small design onto `cell` of `lib` with Yosys and fails unless the netlist uses it.
/// The design is the module of tests/cases/yosys_dff.v or tests/cases/yosys_latch.v that matches the
/// cell's ff or latch group, so a library of this cell alone leaves abc no logic to map.
pub fn yosys_maps(lib: &Path, cell: &str) -> Result<()> {
    map(lib, &find_cell(lib, cell)?)
}

/// Reads `lib` and a top module holding one instance of `cell` into Yosys, with every signal pin
/// on a port. A Yosys error or any warning in the log fails the check.
pub fn yosys_reads_instance(lib: &Path, cell: &str) -> Result<()> {
    instantiate(lib, &find_cell(lib, cell)?)
}

fn find_cell(lib: &Path, cell: &str) -> Result<CellModel> {
    read_tables(lib)?
        .into_iter()
        .find(|c| c.name == cell)
        .ok_or_else(|| anyhow!("no cell {cell} in {}", lib.display()))
}

fn map(lib: &Path, model: &CellModel) -> Result<()> {
    let cell = &model.name;
    let state = model
        .state
        .as_ref()
        .ok_or_else(|| anyhow!("cell {cell} has no ff or latch group for Yosys to map"))?;
    let (design, top) = design_for(state).with_context(|| format!("cell {cell}"))?;
    run_yosys(lib, cell, YosysCheck::Mapped, design, |lib| {
        format!(
            "read_verilog design.v; synth -top {top}; dfflibmap -liberty \"{lib}\"; abc -liberty \"{lib}\"; opt_clean; \
             stat -liberty \"{lib}\"; select -assert-min 1 t:{cell}"
        )
    })?;
    Ok(())
}

fn instantiate(lib: &Path, model: &CellModel) -> Result<()> {
    let cell = &model.name;
    let design = instance_design(model).with_context(|| format!("cell {cell}"))?;
    let log = run_yosys(lib, cell, YosysCheck::Instantiated, &design, |lib| {
        format!(
            "read_liberty -lib \"{lib}\"; read_verilog instance.v; hierarchy -check -top top; \
             stat -liberty \"{lib}\"; select -assert-min 1 t:{cell}"
        )
    })?;
    let found = warnings(&log);
    if !found.is_empty() {
        bail!("yosys warned on an instance of {cell} from {}:\n{}", lib.display(), found.join("\n"));
    }
    Ok(())
}

fn warnings(log: &str) -> Vec<&str> {
    log.lines().filter(|line| line.starts_with("Warning:")).collect()
}

// RUN FOLDER

/// Writes `design` into build/run/yosys/LIB_CELL_TAG below the working directory, runs the script
/// that `script` makes from the absolute library path there and returns the log.
/// TAG comes from the library path.
fn run_yosys(lib: &Path, cell: &str, check: YosysCheck, design: &str, script: impl FnOnce(&str) -> String) -> Result<String> {
    let (design_name, log_name) = check.files();

    // one folder per library path, so that runs on equally named files never share a log
    let lib = std::path::absolute(lib).with_context(|| format!("no absolute path for {}", lib.display()))?;
    let stem = lib.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let digest = Sha256::digest(lib.as_os_str().as_encoded_bytes());
    let tag: String = digest.iter().take(4).map(|b| format!("{b:02x}")).collect();
    let folder = PathBuf::from("build/run/yosys").join(format!("{stem}_{cell}_{tag}"));
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let design_path = folder.join(design_name);
    std::fs::write(&design_path, design).with_context(|| format!("cannot write {}", design_path.display()))?;
    let lib = lib.display();
    let script = script(&lib.to_string());

    // short TMPDIR for the child, against a reported abc hang under a long one with TERM unset or dumb
    let output = Command::new("yosys")
        .args(["-l", log_name, "-p", &script])
        .current_dir(&folder)
        .env("TMPDIR", "/tmp")
        .stdin(Stdio::null())
        .output()
        .context("cannot run yosys")?;
    if !output.status.success() {
        let text = String::from_utf8_lossy(&output.stdout);
        let tail: Vec<&str> = text.lines().rev().take(15).collect::<Vec<_>>().into_iter().rev().collect();
        bail!("yosys did not {} {cell} from {lib} ({}):\n{}", check.failure(), output.status, tail.join("\n"));
    }

    let log_path = folder.join(log_name);
    std::fs::read_to_string(&log_path).with_context(|| format!("cannot read {}", log_path.display()))
}

// DESIGNS

/// Top module `top` with one instance `dut` of the cell and every signal pin on a port of the same name
fn instance_design(model: &CellModel) -> Result<String> {
    let mut ports = Vec::new();
    let mut connections = Vec::new();
    for pin in &model.pins {
        if !matches!(pin.direction.as_str(), "input" | "output" | "inout") {
            bail!("pin {} has direction {}, which is no port", pin.name, pin.direction);
        }
        let name = verilog_name(&pin.name);
        ports.push(format!("    {} wire {name}", pin.direction));
        connections.push(format!("        .{name}({name})"));
    }
    Ok(format!(
        "// {cell} alone, with every signal pin on a port of the top module.\n\
         \n\
         module top (\n{ports}\n);\n    {instance} dut (\n{connections}\n    );\nendmodule\n",
        cell = model.name,
        ports = ports.join(",\n"),
        instance = verilog_name(&model.name),
        connections = connections.join(",\n"),
    ))
}

/// A Liberty name that is no plain Verilog identifier, such as a bus bit A[0], is written escaped
fn verilog_name(name: &str) -> String {
    let plain = name.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_')
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$');
    if plain {
        name.to_string()
    } else {
        format!("\\{name} ")
    }
}

/// The test module for a state group: rising clock or either enable level, active-low clear and preset
fn design_for(state: &StateGroup) -> Result<(&'static str, String)> {
    let attribute = |name: &str| state.attributes.iter().find(|(n, _)| n == name).map(|(_, v)| v.trim());
    let active_low = |name: &str| -> Result<bool> {
        match attribute(name) {
            None => Ok(false),
            Some(value) if is_inverted_pin(value) => Ok(true),
            Some(value) => bail!("{name} \"{value}\" is not an active-low pin, which the Yosys designs do not cover"),
        }
    };
    let clear = active_low("clear")?;
    let preset = active_low("preset")?;

    match state.kind.as_str() {
        "ff" => {
            let clock = attribute("clocked_on").ok_or_else(|| anyhow!("ff group has no clocked_on"))?;
            if !is_pin(clock) {
                bail!("clocked_on \"{clock}\" is not a rising clock pin, which the Yosys designs do not cover");
            }
            let top = match (clear, preset) {
                (false, false) => "dff_plain",
                (true, false) => "dff_clear_n",
                (false, true) => "dff_preset_n",
                (true, true) => "dff_clear_preset_n",
            };
            Ok((DFF_DESIGN, top.to_string()))
        }
        "latch" => {
            let enable = attribute("enable").ok_or_else(|| anyhow!("latch group has no enable"))?;
            let level = if is_pin(enable) {
                "high"
            } else if is_inverted_pin(enable) {
                "low"
            } else {
                bail!("enable \"{enable}\" is neither a pin nor an inverted pin");
            };
            if preset {
                bail!("latch with a preset, which the Yosys designs do not cover");
            }
            let top = if clear { format!("latch_{level}_clear_n") } else { format!("latch_{level}") };
            Ok((LATCH_DESIGN, top))
        }
        other => bail!("state group kind {other}"),
    }
}

fn is_pin(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_alphanumeric() || c == '_')
}

fn is_inverted_pin(text: &str) -> bool {
    text.strip_prefix('!').is_some_and(|rest| is_pin(rest.trim()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::PinModel;

    fn group(kind: &str, attributes: &[(&str, &str)]) -> StateGroup {
        StateGroup {
            kind: kind.into(),
            state: ("IQ".into(), "IQN".into()),
            attributes: attributes.iter().map(|(n, v)| (n.to_string(), v.to_string())).collect(),
        }
    }

    #[test]
    fn modules_follow_the_state_group() {
        let top = |g: StateGroup| design_for(&g).unwrap().1;
        assert_eq!(top(group("ff", &[("clocked_on", "CLK"), ("next_state", "D")])), "dff_plain");
        assert_eq!(top(group("ff", &[("clocked_on", "CLK"), ("clear", "!RESET_B")])), "dff_clear_n");
        assert_eq!(top(group("ff", &[("clocked_on", "CLK"), ("preset", "!SET_B")])), "dff_preset_n");
        assert_eq!(top(group("ff", &[("clocked_on", "CLK"), ("clear", "!RESET_B"), ("preset", "!SET_B")])), "dff_clear_preset_n");
        assert_eq!(top(group("latch", &[("enable", "GATE")])), "latch_high");
        assert_eq!(top(group("latch", &[("enable", "!GATE_N"), ("clear", "!RESET_B")])), "latch_low_clear_n");
        assert_eq!(top(group("latch", &[("enable", "GATE"), ("clear", "!RESET_B")])), "latch_high_clear_n");
        assert_eq!(top(group("latch", &[("enable", "!GATE_N")])), "latch_low");
    }

    #[test]
    fn scan_flop_is_only_instantiated() {
        let check = |kind: &str, next_state: &str| {
            yosys_check_for(&group(kind, &[("clocked_on", "CLK"), ("next_state", next_state), ("enable", "GATE")]))
        };
        assert_eq!(check("ff", "D"), YosysCheck::Mapped);
        assert_eq!(check("ff", "!D"), YosysCheck::Mapped);
        assert_eq!(check("ff", "D'"), YosysCheck::Mapped);
        assert_eq!(check("ff", "(SCE*SCD)+(!SCE*D)"), YosysCheck::Instantiated);
        assert_eq!(check("ff", "SCE SCD+SCE' D"), YosysCheck::Instantiated);
        assert_eq!(check("ff", "D&RESET_B"), YosysCheck::Instantiated);
        assert_eq!(check("ff", "D*D"), YosysCheck::Mapped);
        assert_eq!(check("latch", "(SCE*SCD)+(!SCE*D)"), YosysCheck::Mapped);
        assert_eq!(yosys_check_for(&group("latch", &[("enable", "GATE"), ("data_in", "D")])), YosysCheck::Mapped);
        assert_eq!(yosys_check_for(&group("ff", &[("clocked_on", "CLK")])), YosysCheck::Mapped);
    }

    #[test]
    fn instance_design_of_the_scan_flop() {
        let pin = |name: &str, direction: &str| PinModel {
            name: name.into(),
            direction: direction.into(),
            clock: name == "CLK",
            function: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: None,
            timing: vec![],
        };
        let inputs = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"].map(|name| pin(name, "input"));
        let outputs = ["Q", "Q_N"].map(|name| pin(name, "output"));
        let mut pins: Vec<PinModel> = inputs.into_iter().chain(outputs).collect();
        pins.sort_by(|a, b| a.name.cmp(&b.name));
        let mut model = CellModel {
            name: "sg13g2_sdfbbp_1".into(),
            area: 1.0,
            pins,
            state: None,
            power_pins: vec![("VDD".into(), "primary_power".into()), ("VSS".into(), "primary_ground".into())],
        };
        assert_eq!(instance_design(&model).unwrap(), include_str!("../../tests/cases/yosys_instance_sdfbbp_1.v"));

        model.pins[0].direction = "internal".into();
        assert!(instance_design(&model).is_err());
    }

    #[test]
    fn odd_names_are_escaped() {
        assert_eq!(verilog_name("RESET_B"), "RESET_B");
        assert_eq!(verilog_name("A[0]"), "\\A[0] ");
        assert_eq!(verilog_name("1X"), "\\1X ");
    }

    #[test]
    fn warnings_are_found_in_the_log() {
        let log = "3. Executing HIERARCHY pass (managing design hierarchy).\n\
                   Warning: Resizing cell port top.dut.D from 2 bits to 1 bits.\n\
                   Removed 0 unused modules.\n\
                   Warnings: 1 unique messages, 1 total\n";
        assert_eq!(warnings(log), ["Warning: Resizing cell port top.dut.D from 2 bits to 1 bits."]);
        assert!(warnings("End of script.\n").is_empty());
    }

    #[test]
    fn uncovered_groups_fail() {
        assert!(design_for(&group("ff", &[("clocked_on", "!CLK")])).is_err());
        assert!(design_for(&group("ff", &[("clocked_on", "CLK"), ("clear", "RESET")])).is_err());
        assert!(design_for(&group("ff", &[("next_state", "D")])).is_err());
        assert!(design_for(&group("latch", &[("enable", "GATE"), ("preset", "!SET_B")])).is_err());
        assert!(design_for(&group("latch", &[("enable", "(A&B)")])).is_err());
        assert!(design_for(&group("statetable", &[])).is_err());
    }
}
