//! OpenSTA and Yosys reads of a written library.

use super::read_tables;
use anyhow::{anyhow, bail, Context, Result};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const READ_LIB_TCL: &str = include_str!("../../sta/read_lib.tcl");
const DFF_DESIGN: &str = include_str!("../../tests/cases/yosys_dff.v");
const LATCH_DESIGN: &str = include_str!("../../tests/cases/yosys_latch.v");

/// Reads `lib` with OpenSTA through sta/read_lib.tcl and gives the names of the cells it read.
/// Any warning or error line of the reader fails, and so does a missing sta.
pub fn sta_reads(lib: &Path) -> Result<Vec<String>> {
    if !lib.is_file() {
        bail!("no Liberty file {}", lib.display());
    }

    // the script goes in on stdin, which sta sources like a command file
    let mut child = Command::new("sta")
        .args(["-no_init", "-no_splash"])
        .env("NECRUN_LIB", lib)
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .context("cannot run sta (OpenSTA)")?;
    child
        .stdin
        .take()
        .ok_or_else(|| anyhow!("no stdin for sta"))?
        .write_all(READ_LIB_TCL.as_bytes())
        .context("cannot feed sta its script")?;
    let output = child.wait_with_output().context("sta did not finish")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));

    let complaints: Vec<&str> = text
        .lines()
        .filter(|l| {
            let l = l.trim_start();
            l.starts_with("Warning") || l.starts_with("Error")
        })
        .collect();
    if !complaints.is_empty() {
        bail!("sta reading {}:\n{}", lib.display(), complaints.join("\n"));
    }
    if !output.status.success() {
        bail!("sta reading {} exited with {}:\n{}", lib.display(), output.status, text.trim_end());
    }
    let cells: Vec<String> = text.lines().filter_map(|l| l.strip_prefix("cell ")).map(str::to_string).collect();
    if cells.is_empty() {
        bail!("sta read no cell from {}", lib.display());
    }
    Ok(cells)
}

/// Maps a small design onto `cell` of `lib` with Yosys and fails unless the netlist uses it.
/// A cell with an ff group is tried on tests/cases/yosys_dff.v and one with a latch group on
/// tests/cases/yosys_latch.v. The run folder is build/run/yosys/LIB_CELL below the working directory.
pub fn yosys_maps(lib: &Path, cell: &str) -> Result<()> {
    let cells = read_tables(lib)?;
    let model = cells
        .iter()
        .find(|c| c.name == cell)
        .ok_or_else(|| anyhow!("no cell {cell} in {}", lib.display()))?;
    let kind = model.state.as_ref().map(|s| s.kind.as_str());
    let (design, top) = match kind {
        Some("ff") => (DFF_DESIGN, "yosys_dff"),
        Some("latch") => (LATCH_DESIGN, "yosys_latch"),
        _ => bail!("cell {cell} has no ff or latch group for Yosys to map"),
    };

    let stem = lib.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let folder = PathBuf::from("build/run/yosys").join(format!("{stem}_{cell}"));
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let design_path = folder.join(format!("{top}.v"));
    std::fs::write(&design_path, design).with_context(|| format!("cannot write {}", design_path.display()))?;
    let lib = std::path::absolute(lib).with_context(|| format!("no absolute path for {}", lib.display()))?;
    let lib = lib.display();

    let script = format!(
        "read_verilog {top}.v; synth -top {top}; dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; \
         stat -liberty {lib}; select -assert-min 1 t:{cell}"
    );

    // abc hangs under a long TMPDIR when TERM is unset or dumb, so the child gets the short system one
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
