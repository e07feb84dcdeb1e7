//! Every cell of cells/ through extraction, crunch and characterisation at one corner.

use crate::outputs::Outputs;
use anyhow::{anyhow, bail, Result};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, clap::Args)]
pub struct LibraryArgs {
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// cells to build; by default every cell of cells/
    #[arg(long, value_delimiter = ',')]
    pub cells: Vec<String>,
    #[arg(long)]
    pub workers: Option<usize>,
    /// cells that also get setup and hold tables
    #[arg(long, value_delimiter = ',')]
    pub constraints: Vec<String>,
}

/// Cell names of cells/*.toml, sorted
pub fn cell_names(root: &Path) -> Result<Vec<String>> {
    let folder = root.join("cells");
    let mut names: Vec<String> = std::fs::read_dir(&folder)
        .map_err(|e| anyhow::anyhow!("cannot read {}: {e}", folder.display()))?
        .filter_map(|entry| entry.ok())
        .filter_map(|entry| entry.file_name().to_str().and_then(|n| n.strip_suffix(".toml")).map(str::to_string))
        .collect();
    names.sort();
    if names.is_empty() {
        bail!("{} holds no cell description", folder.display());
    }
    Ok(names)
}

/// One cell through the three steps. The first failing step ends it, and the outputs of the
/// steps after it fail with it, so that no earlier crunched netlist or Liberty stays behind.
/// Gives each data pin whose setup and hold were asked for and whether they were written.
fn build(root: &Path, cell: &str, args: &LibraryArgs, method: &crate::config::Method) -> Result<Vec<(String, bool)>> {
    let crunched = root.join("build/crunched").join(format!("{cell}.spice"));
    let later = |step: &str, error: anyhow::Error, crunch: bool| -> anyhow::Error {
        let reason = format!("{step} of {cell} failed: {error:#}");
        let mut problems = Vec::new();
        if crunch {
            if let Err(cleanup) = Outputs::file(&crunched).and_then(|o| o.fail(&reason)) {
                problems.push(format!("{cleanup:#}"));
            }
        }
        if let Err(cleanup) = crate::char::run::outputs(root, cell, &args.corner, "crunched").and_then(|(o, _)| o.fail(&reason)) {
            problems.push(format!("{cleanup:#}"));
        }
        if problems.is_empty() {
            error
        } else {
            anyhow!("{error:#}; the outputs of the later steps were not cleared: {}", problems.join("; "))
        }
    };

    let extract = crate::extract::ExtractArgs { cell: cell.to_string(), out: root.join("build/extract"), run_dir: root.join("build/run/extract"), metal1_sidewall_scale: None };
    crate::extract::run(&extract).map_err(|e| later("extraction", e, true))?;

    let crunch = crate::rc::CrunchArgs {
        input: root.join("build/extract").join(format!("{cell}.spice")),
        tau: method.crunch.tau.clone(),
        fill: method.fill()?,
        root: None,
        port_load: method.crunch.port_load.clone(),
        trace: false,
        ticer_only: false,
        cell: Some(root.join("cells").join(format!("{cell}.toml"))),
        output: crunched.clone(),
    };
    crate::rc::run(&crunch).map_err(|e| later("crunch", e, false))?;

    let char = crate::char::CharArgs { cell: cell.to_string(), corner: args.corner.clone(), netlist: "crunched".into(), workers: args.workers, retry_failed: false, constraints: args.constraints.iter().any(|c| c == cell) };
    crate::char::run::run_cell(&char)
}

/// The result column of a written cell
fn written_line(cell: &str, corner: &str, pins: &[(String, bool)]) -> String {
    let mut line = format!("written to build/lib/{corner}/{cell}.lib");
    if !pins.is_empty() {
        let names = |written: bool| pins.iter().filter(|(_, w)| *w == written).map(|(p, _)| p.as_str()).collect::<Vec<_>>();
        let list = |names: Vec<&str>| if names.is_empty() { "none".to_string() } else { names.join(", ") };
        line.push_str(&format!(", setup and hold written for {}, left out for {}", list(names(true)), list(names(false))));
    }
    line
}

pub fn run(args: &LibraryArgs) -> Result<()> {
    let root: PathBuf = crate::project::working_root("library")?;
    let method = crate::config::Method::load(&root)?;
    let known = cell_names(&root)?;
    let cells = if args.cells.is_empty() { known.clone() } else { args.cells.clone() };
    for cell in cells.iter().chain(&args.constraints) {
        if !known.contains(cell) {
            bail!("cell {cell} has no description in cells/");
        }
    }

    let mut results = Vec::new();
    for cell in &cells {
        println!("== {cell} at {}", args.corner);
        let result = build(&root, cell, args, &method);
        if let Err(error) = &result {
            println!("{cell}: {error:#}");
        }
        results.push((cell.clone(), result));
    }

    println!("{:<20} {}", "cell", "result");
    for (cell, result) in &results {
        match result {
            Ok(pins) => println!("{cell:<20} {}", written_line(cell, &args.corner, pins)),
            Err(error) => println!("{cell:<20} left out: {}", format!("{error:#}").lines().next().unwrap_or("")),
        }
    }
    let failed = results.iter().filter(|(_, r)| r.is_err()).count();
    if failed > 0 {
        bail!("{failed} of {} cells are left out of build/lib/{}", results.len(), args.corner);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_cell_of_the_specification_is_described() {
        let names = cell_names(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        assert_eq!(names, ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1"]);
    }

    #[test]
    fn result_names_the_pins_written_and_left_out() {
        assert_eq!(written_line("sg13g2_dfrbp_1", "tt", &[]), "written to build/lib/tt/sg13g2_dfrbp_1.lib");
        let pins = [("D".to_string(), true), ("SCD".to_string(), false), ("SCE".to_string(), true)];
        assert_eq!(written_line("sg13g2_sdfbbp_1", "tt", &pins), "written to build/lib/tt/sg13g2_sdfbbp_1.lib, setup and hold written for D, SCE, left out for SCD");
        let none = [("D".to_string(), false)];
        assert_eq!(written_line("sg13g2_dlhq_1", "tt", &none), "written to build/lib/tt/sg13g2_dlhq_1.lib, setup and hold written for none, left out for D");
    }

    #[test]
    fn empty_or_missing_folder_fails() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-library/empty");
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        assert!(cell_names(&folder).is_err());
        assert!(cell_names(&folder.join("nokit")).is_err());
    }
}
