use super::{read_tables, StateGroup};
use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const DFF_DESIGN: &str = include_str!("../../tests/cases/yosys_dff.v");
const LATCH_DESIGN: &str = include_str!("../../tests/cases/yosys_latch.v");

/// Maps a small design onto `cell` of `lib` with Yosys and fails unless the netlist uses it.
/// The design is the module of tests/cases/yosys_dff.v or tests/cases/yosys_latch.v that matches the
/// cell's ff or latch group, so a library of this cell alone leaves abc no logic to map.
/// The run folder is build/run/yosys/LIB_CELL_TAG below the working directory, TAG from the library path.
pub fn yosys_maps(lib: &Path, cell: &str) -> Result<()> {
    let cells = read_tables(lib)?;
    let model = cells
        .iter()
        .find(|c| c.name == cell)
        .ok_or_else(|| anyhow!("no cell {cell} in {}", lib.display()))?;
    let state = model
        .state
        .as_ref()
        .ok_or_else(|| anyhow!("cell {cell} has no ff or latch group for Yosys to map"))?;
    let (design, top) = design_for(state).with_context(|| format!("cell {cell}"))?;

    // one folder per library path, so that runs on equally named files never share a log
    let lib = std::path::absolute(lib).with_context(|| format!("no absolute path for {}", lib.display()))?;
    let stem = lib.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let digest = Sha256::digest(lib.as_os_str().as_encoded_bytes());
    let tag: String = digest.iter().take(4).map(|b| format!("{b:02x}")).collect();
    let folder = PathBuf::from("build/run/yosys").join(format!("{stem}_{cell}_{tag}"));
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let design_path = folder.join("design.v");
    std::fs::write(&design_path, design).with_context(|| format!("cannot write {}", design_path.display()))?;
    let lib = lib.display();

    let script = format!(
        "read_verilog design.v; synth -top {top}; dfflibmap -liberty \"{lib}\"; abc -liberty \"{lib}\"; opt_clean; \
         stat -liberty \"{lib}\"; select -assert-min 1 t:{cell}"
    );

    // short TMPDIR for the child, against a reported abc hang under a long one with TERM unset or dumb
    let output = Command::new("yosys")
        .args(["-l", "yosys.log", "-p", &script])
        .current_dir(&folder)
        .env("TMPDIR", "/tmp")
        .stdin(Stdio::null())
        .output()
        .context("cannot run yosys")?;
    if !output.status.success() {
        let text = String::from_utf8_lossy(&output.stdout);
        let tail: Vec<&str> = text.lines().rev().take(15).collect::<Vec<_>>().into_iter().rev().collect();
        bail!("yosys did not map {cell} from {lib} ({}):\n{}", output.status, tail.join("\n"));
    }
    Ok(())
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
    fn uncovered_groups_fail() {
        assert!(design_for(&group("ff", &[("clocked_on", "!CLK")])).is_err());
        assert!(design_for(&group("ff", &[("clocked_on", "CLK"), ("clear", "RESET")])).is_err());
        assert!(design_for(&group("ff", &[("next_state", "D")])).is_err());
        assert!(design_for(&group("latch", &[("enable", "GATE"), ("preset", "!SET_B")])).is_err());
        assert!(design_for(&group("latch", &[("enable", "(A&B)")])).is_err());
        assert!(design_for(&group("statetable", &[])).is_err());
    }
}
