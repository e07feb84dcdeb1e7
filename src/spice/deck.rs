//! Deck text, init lines and the reading of ngspice output.

use super::ngspice::Stream;
use super::SolverOptions;
use anyhow::{bail, Context, Result};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

// DECK

/// The bench deck as sent: title first, the solver options, then `.end`
pub fn prepare(deck: &str, solver: &SolverOptions) -> Result<Vec<String>, String> {
    let mut lines: Vec<String> = deck.lines().map(|line| line.trim_end().to_string()).collect();
    while lines.last().is_some_and(|line| line.trim().is_empty()) {
        lines.pop();
    }
    if lines.last().is_some_and(|line| line.trim().eq_ignore_ascii_case(".end")) {
        lines.pop();
    }
    if lines.is_empty() {
        return Err("bench deck is empty".into());
    }
    for line in lines.iter().skip(1) {
        let word = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if matches!(word.as_str(), ".control" | ".endc" | ".tran" | ".end") {
            return Err(format!("bench deck holds `{}`, which the engine sends itself", line.trim()));
        }
    }
    lines.push(options_line(solver));
    lines.push(".end".into());
    Ok(lines)
}

/// Options left unset are not written, so that a deck without them keeps its cache key
pub fn options_line(solver: &SolverOptions) -> String {
    let mut line = format!(
        ".options itl1={} itl2={} itl4={} reltol={} method={} minbreak={:e}",
        solver.itl1, solver.itl2, solver.itl4, solver.reltol, solver.method, solver.minbreak
    );
    if let Some(trtol) = solver.trtol {
        line.push_str(&format!(" trtol={trtol}"));
    }
    if let Some(chgtol) = solver.chgtol {
        line.push_str(&format!(" chgtol={chgtol:e}"));
    }
    line
}

pub fn check_solver(solver: &SolverOptions) -> Result<()> {
    for (name, value) in [("itl1", solver.itl1), ("itl2", solver.itl2), ("itl4", solver.itl4)] {
        if value == 0 {
            bail!("solver option {name} must be at least 1");
        }
    }
    if !(solver.reltol.is_finite() && solver.reltol > 0.0 && solver.reltol < 1.0) {
        bail!("solver option reltol must lie between 0 and 1, not {}", solver.reltol);
    }
    if !matches!(solver.method.as_str(), "gear" | "trap" | "trapezoidal") {
        bail!("solver option method must be gear or trap, not {:?}", solver.method);
    }
    if !(solver.minbreak.is_finite() && solver.minbreak > 0.0 && solver.minbreak <= 1e-12) {
        bail!("solver option minbreak must lie between 0 and 1 ps, not {:e}", solver.minbreak);
    }
    if !(solver.max_step_ratio.is_finite() && solver.max_step_ratio > 0.0 && solver.max_step_ratio <= 1.0) {
        bail!("solver option max_step_ratio must lie above 0 and at most 1, not {}", solver.max_step_ratio);
    }
    if let Some(trtol) = solver.trtol {
        if !(trtol.is_finite() && trtol > 0.0 && trtol <= 7.0) {
            bail!("solver option trtol must lie above 0 and at most ngspice's default 7, not {trtol}");
        }
    }
    if let Some(chgtol) = solver.chgtol {
        if !(chgtol.is_finite() && chgtol > 0.0 && chgtol <= 1e-14) {
            bail!("solver option chgtol must lie above 0 and at most ngspice's default 1e-14, not {chgtol:e}");
        }
    }
    Ok(())
}

/// The transient command of a point, formatted so that the cache key is stable. TMAX is always
/// written: the step ngspice would take as its largest (the print step, or a fiftieth of the run
/// when that is shorter), capped at `ratio` times the print step.
pub fn tran_line(tstep: f64, tstop: f64, ratio: f64) -> Result<String, String> {
    if !(tstep.is_finite() && tstop.is_finite() && tstep > 0.0 && tstop > tstep) {
        return Err(format!("point needs 0 < tstep < tstop, not tstep {tstep:e} tstop {tstop:e}"));
    }
    if !(ratio.is_finite() && ratio > 0.0) {
        return Err(format!("largest step ratio must be positive, not {ratio}"));
    }
    Ok(format!("tran {tstep:e} {tstop:e} 0 {:e}", largest_step(tstep, tstop, ratio)))
}

/// The largest step ngspice takes when TMAX is not given, capped at `ratio` times the print step
pub fn largest_step(tstep: f64, tstop: f64, ratio: f64) -> f64 {
    let own = if tstep < tstop / 50.0 { tstep } else { tstop / 50.0 };
    own.min(ratio * tstep)
}

/// True when the last time point lies at tstop, allowing for the rounding of the
/// breakpoint sum (ngspice ends a 3 ns run at 3.0000000000000004e-9)
pub fn reached_stop(reached: f64, tstop: f64) -> bool {
    reached >= tstop * (1.0 - 1e-9)
}

/// A deck from which `ngspice -b`, started in the worker folder, reruns one point: the bench as
/// loaded, then a control block with the point's alters and transient that writes its vectors to
/// `data`. Thread count and the quiet start are set before the circuit is read, as the engine
/// sets them before it loads a bench.
pub fn point_deck(deck: &[String], alters: &[String], tran: &str, vectors: &[String], data: &str) -> String {
    let mut lines: Vec<String> = deck.to_vec();
    if lines.last().is_some_and(|line| line.trim().eq_ignore_ascii_case(".end")) {
        lines.pop();
    }
    lines.push(".control".into());
    lines.push("pre_set num_threads=1".into());
    lines.push("pre_set noinit".into());
    lines.extend(alters.iter().cloned());
    lines.push(tran.to_string());
    // wrdata writes the time scale itself in the first column
    let written: Vec<&str> = vectors.iter().map(String::as_str).filter(|name| !name.starts_with("rusage:") && *name != super::ELAPSED && *name != "time").collect();
    if !written.is_empty() {
        lines.push("set wr_singlescale".into());
        lines.push("set wr_vecnames".into());
        lines.push(format!("wrdata {data} {}", written.join(" ")));
    }
    lines.push(".endc".into());
    lines.push(".end".into());
    lines.join("\n") + "\n"
}

// SOLVER LIMITS

/// Iteration limit that NIiter really applies. ngspice up to 47 raises every limit
/// below 100 to 100 ("ngspice transient step retry and the iteration-limit floor").
/// None where the version is not one we know.
pub fn effective_iterations(version: &str, set: u32) -> Option<u32> {
    let major: u32 = version.strip_prefix("ngspice-")?.split(|c: char| !c.is_ascii_digit()).next()?.parse().ok()?;
    (major <= 47).then_some(set.max(100))
}

pub fn solver_report(version: &str, solver: &SolverOptions) -> Vec<String> {
    let mut lines = Vec::new();
    for (name, set) in [("itl1", solver.itl1), ("itl2", solver.itl2), ("itl4", solver.itl4)] {
        let effective = match effective_iterations(version, set) {
            Some(value) if value != set => format!("{value} ({version} raises iteration limits below 100 to 100)"),
            Some(value) => value.to_string(),
            None => format!("unknown for {version}"),
        };
        lines.push(format!("solver {name} set {set} effective {effective}"));
    }
    lines.push(format!("solver reltol set {} effective {}", solver.reltol, solver.reltol));
    lines.push(format!("solver method set {} effective {}", solver.method, solver.method));
    lines.push(format!("solver minbreak set {:e} effective {:e}", solver.minbreak, solver.minbreak));
    lines.push(format!("solver max_step_ratio set {} effective {} (tran TMAX over the print step)", solver.max_step_ratio, solver.max_step_ratio));
    match solver.trtol {
        Some(trtol) => lines.push(format!("solver trtol set {trtol} effective {trtol}")),
        None => lines.push("solver trtol unset effective 7 (ngspice's default)".into()),
    }
    match solver.chgtol {
        Some(chgtol) => lines.push(format!("solver chgtol set {chgtol:e} effective {chgtol:e}")),
        None => lines.push("solver chgtol unset effective 1e-14 (ngspice's default)".into()),
    }
    lines
}

// ALTER TARGETS

/// What a point command leaves changed in the loaded circuit. An alter is named by
/// its device and parameter, any other command by its whole text.
pub fn target(command: &str) -> String {
    let text = command.trim();
    let mut words = text.split_whitespace();
    let verb = words.next().unwrap_or("").to_ascii_lowercase();
    if verb == "alter" || verb == "altermod" {
        let rest = text[verb.len()..].trim();
        let name = match rest.find('=') {
            Some(at) => rest[..at].to_string(),
            None => {
                let words: Vec<&str> = rest.split_whitespace().collect();
                words[..words.len().saturating_sub(1)].join(" ")
            }
        };
        let name: String = name.split_whitespace().collect::<Vec<_>>().join(" ").to_ascii_lowercase();
        return format!("{verb} {name}");
    }
    text.to_string()
}

/// True when the point's commands set again everything earlier points changed
pub fn covers(point_targets: &BTreeSet<String>, touched: &BTreeSet<String>) -> bool {
    touched.is_subset(point_targets)
}

// OUTPUT

/// The first complaint in a stretch of ngspice output. Every line on stderr counts,
/// and on stdout the lines that start as an error or warning or report a failed step.
/// Notes and stepping progress on stderr are left out unless they report a failure.
pub fn complaint(lines: &[(Stream, String)]) -> Option<String> {
    let flagged: Vec<&str> = lines
        .iter()
        .filter(|(stream, line)| {
            let lower = line.trim().to_ascii_lowercase();
            if lower.is_empty() || is_note(&lower) {
                return false;
            }
            *stream == Stream::Err || lower.starts_with("error") || lower.starts_with("warning") || lower.contains("timestep too small")
        })
        .map(|(_, line)| line.trim())
        .collect();
    if flagged.is_empty() {
        return None;
    }
    let shown: Vec<&str> = flagged.iter().take(4).copied().collect();
    let mut reason = shown.join(" | ");
    if flagged.len() > shown.len() {
        reason.push_str(&format!(" | ({} more lines)", flagged.len() - shown.len()));
    }
    Some(reason)
}

/// Notes on stderr that are no complaint, such as a successful gmin stepping
pub fn notes(lines: &[(Stream, String)]) -> Vec<&str> {
    lines
        .iter()
        .filter(|(stream, line)| *stream == Stream::Err && is_note(&line.trim().to_ascii_lowercase()))
        .map(|(_, line)| line.trim())
        .collect()
}

fn is_note(lower: &str) -> bool {
    const BAD: [&str; 5] = ["error", "warning", "fail", "too small", "abort"];
    (lower.starts_with("note:") || lower.starts_with("trying gmin") || lower.starts_with("supplies reduced"))
        && !BAD.iter().any(|word| lower.contains(word))
}

/// True when ngspice reports a terminal interrupt in the output
pub fn interrupted(lines: &[(Stream, String)]) -> bool {
    lines.iter().any(|(_, line)| line.contains("Interrupted once") || line.contains("Interrupted again"))
}

/// The number that `rusage NAME` prints after its `=`
pub fn rusage_value(lines: &[(Stream, String)]) -> Option<f64> {
    let values: Vec<f64> = lines
        .iter()
        .filter(|(stream, _)| *stream == Stream::Out)
        .filter_map(|(_, line)| line.split_once('=').and_then(|(_, value)| value.trim().parse().ok()))
        .collect();
    match values.as_slice() {
        [value] => Some(*value),
        _ => None,
    }
}

// KIT INIT FILE

#[derive(Debug, Clone, PartialEq)]
pub enum InitLine {
    Command(String),
    Osdi(PathBuf),
}

/// The kit folders that $PDK_ROOT and $PDK stand for, read off the path of its
/// .spiceinit (PDK_ROOT/PDK/libs.tech/ngspice/.spiceinit)
pub fn kit_folders(spiceinit: &Path) -> Result<(PathBuf, String)> {
    let absolute = spiceinit
        .canonicalize()
        .with_context(|| format!("ngspice init file {} not found", spiceinit.display()))?;
    let ngspice = absolute.parent();
    let tech = ngspice.and_then(Path::parent);
    let kit = tech.and_then(Path::parent);
    let root = kit.and_then(Path::parent);
    let named = |folder: Option<&Path>, name: &str| folder.and_then(Path::file_name).is_some_and(|found| found == name);
    match (kit, root) {
        (Some(kit), Some(root)) if named(ngspice, "ngspice") && named(tech, "libs.tech") => {
            Ok((root.to_path_buf(), kit.file_name().unwrap_or_default().to_string_lossy().into_owned()))
        }
        _ => bail!("{} is not at PDK_ROOT/PDK/libs.tech/ngspice/.spiceinit", absolute.display()),
    }
}

/// The init file's commands with $PDK_ROOT and $PDK written out. `osdi` lines are
/// kept apart because every instance loads its own copy of each model library.
pub fn init_lines(text: &str, pdk_root: &Path, pdk: &str) -> Result<Vec<InitLine>> {
    let root = pdk_root.to_string_lossy();
    let mut lines = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') || line.starts_with('#') {
            continue;
        }
        let expanded = line
            .replace("${PDK_ROOT}", &root)
            .replace("$PDK_ROOT", &root)
            .replace("${PDK}", pdk)
            .replace("$PDK", pdk);
        let mut words = expanded.splitn(2, char::is_whitespace);
        let verb = words.next().unwrap_or("");
        if verb.eq_ignore_ascii_case("osdi") {
            let path = words.next().unwrap_or("").trim().trim_matches(|c| c == '\'' || c == '"');
            if path.is_empty() {
                bail!("osdi line without a file: {line}");
            }
            lines.push(InitLine::Osdi(PathBuf::from(path)));
        } else {
            lines.push(InitLine::Command(expanded));
        }
    }
    Ok(lines)
}

/// Folders named in `setcs sourcepath = ( ... )` commands, $sourcepath itself left out
pub fn sourcepath_folders(init: &[InitLine]) -> Vec<PathBuf> {
    let mut folders = Vec::new();
    for line in init {
        let InitLine::Command(command) = line else { continue };
        let Some((verb, rest)) = command.split_once('=') else { continue };
        let verb = verb.split_whitespace().collect::<Vec<_>>().join(" ").to_ascii_lowercase();
        if verb != "setcs sourcepath" && verb != "set sourcepath" {
            continue;
        }
        for word in rest.split_whitespace() {
            let word = word.trim_matches(|c| c == '(' || c == ')');
            if !word.is_empty() && !word.starts_with('$') && !folders.iter().any(|f: &PathBuf| f == Path::new(word)) {
                folders.push(PathBuf::from(word));
            }
        }
    }
    folders
}

/// SHA-256 over what every run loads besides its deck: the init file, each compiled model it
/// loads, and every file of the folders on its sourcepath (where `.lib` and `.include` of model
/// files are found). A folder or file that cannot be read fails.
pub fn models_digest(spiceinit: &Path, init: &[InitLine]) -> Result<String> {
    use sha2::{Digest, Sha256};
    let mut hasher = Sha256::new();
    let mut take = |path: &Path| -> Result<()> {
        let text = std::fs::read(path).with_context(|| format!("cannot read {} for the cache key", path.display()))?;
        hasher.update(format!("{} {}\n", path.display(), text.len()).as_bytes());
        hasher.update(&text);
        Ok(())
    };
    take(spiceinit)?;
    for line in init {
        if let InitLine::Osdi(path) = line {
            take(path)?;
        }
    }
    for folder in sourcepath_folders(init) {
        let mut files: Vec<PathBuf> = std::fs::read_dir(&folder)
            .with_context(|| format!("cannot read model folder {} for the cache key", folder.display()))?
            .filter_map(|entry| entry.ok().map(|e| e.path()))
            .filter(|path| path.is_file())
            .collect();
        files.sort();
        for file in files {
            take(&file)?;
        }
    }
    Ok(hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn point_deck_runs_the_alters_in_order_then_the_transient() {
        let deck: Vec<String> = ["title", "* SOURCE", "v1 a 0 pulse(0 1 0 1e-12 1e-12 1e-9 2e-9)", "c1 a 0 1p", ".options reltol=0.001", ".end"].iter().map(|l| l.to_string()).collect();
        let alters = vec!["alter c1 = 2p".to_string(), "alter @v1[pulse] = [ 0 1 1e-10 1e-12 1e-12 1e-9 2e-9 ]".to_string()];
        let vectors = vec!["time".to_string(), "v(a)".to_string(), "rusage:traniter".to_string(), super::super::ELAPSED.to_string()];
        let text = point_deck(&deck, &alters, "tran 1e-12 3e-9 0 1e-12", &vectors, "points/rc.p1.data");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(&lines[..5], ["title", "* SOURCE", "v1 a 0 pulse(0 1 0 1e-12 1e-12 1e-9 2e-9)", "c1 a 0 1p", ".options reltol=0.001"]);
        let control = &lines[5..];
        assert_eq!(control[0], ".control");
        assert_eq!(control.iter().filter(|line| line.eq_ignore_ascii_case(".end")).count(), 1, "{text}");
        let position = |wanted: &str| control.iter().position(|line| *line == wanted).unwrap_or_else(|| panic!("no `{wanted}` in\n{text}"));
        assert!(position("pre_set num_threads=1") < position(&alters[0]));
        assert!(position(&alters[0]) < position(&alters[1]));
        assert!(position(&alters[1]) < position("tran 1e-12 3e-9 0 1e-12"));
        assert!(position("tran 1e-12 3e-9 0 1e-12") < position("wrdata points/rc.p1.data v(a)"));
        assert_eq!(&control[control.len() - 2..], [".endc", ".end"]);
        assert!(!text.contains("rusage") && !text.contains("elapsed"), "{text}");
    }

    #[test]
    fn point_deck_without_vectors_writes_no_data() {
        let deck = vec!["title".to_string(), "r1 a 0 1k".to_string()];
        let text = point_deck(&deck, &[], "tran 1e-12 3e-9 0 1e-12", &["rusage:traniter".to_string()], "points/x.data");
        assert!(!text.contains("wrdata"), "{text}");
        assert!(text.ends_with("tran 1e-12 3e-9 0 1e-12\n.endc\n.end\n"), "{text}");
    }

    #[test]
    fn models_enter_the_digest() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-models-digest");
        let models = folder.join("models");
        std::fs::create_dir_all(&models).unwrap();
        let init_file = folder.join("init");
        std::fs::write(&init_file, "* init\n").unwrap();
        std::fs::write(models.join("corner.lib"), ".lib tt\n.endl\n").unwrap();
        let osdi = folder.join("model.osdi");
        std::fs::write(&osdi, "compiled").unwrap();
        let init = vec![
            InitLine::Command(format!("setcs sourcepath = ( $sourcepath {} )", models.display())),
            InitLine::Osdi(osdi.clone()),
        ];
        assert_eq!(sourcepath_folders(&init), vec![models.clone()]);
        let first = models_digest(&init_file, &init).unwrap();
        assert_eq!(first, models_digest(&init_file, &init).unwrap());

        std::fs::write(models.join("corner.lib"), ".lib tt\n* edited\n.endl\n").unwrap();
        let edited_model = models_digest(&init_file, &init).unwrap();
        assert_ne!(first, edited_model);
        std::fs::write(&osdi, "compiled again").unwrap();
        assert_ne!(edited_model, models_digest(&init_file, &init).unwrap());

        let missing = vec![InitLine::Command(format!("setcs sourcepath = ( {} )", folder.join("nokit").display()))];
        assert!(models_digest(&init_file, &missing).is_err());
    }

    fn solver() -> SolverOptions {
        SolverOptions { itl1: 100, itl2: 50, itl4: 10, reltol: 1e-3, method: "gear".into(), minbreak: 1e-15, max_step_ratio: 0.25, trtol: None, chgtol: None }
    }

    #[test]
    fn deck_gets_options_before_end() {
        let lines = prepare("title\nr1 a 0 1k\n.end\n", &solver()).unwrap();
        assert_eq!(lines[0], "title");
        assert_eq!(lines[2], ".options itl1=100 itl2=50 itl4=10 reltol=0.001 method=gear minbreak=1e-15");
        assert_eq!(lines[3], ".end");
        assert_eq!(lines.len(), 4);
    }

    #[test]
    fn step_control_written_only_when_set() {
        let mut set = solver();
        set.trtol = Some(1.0);
        set.chgtol = Some(1e-16);
        assert_eq!(options_line(&set), ".options itl1=100 itl2=50 itl4=10 reltol=0.001 method=gear minbreak=1e-15 trtol=1 chgtol=1e-16");
        set.chgtol = None;
        assert_eq!(options_line(&set), ".options itl1=100 itl2=50 itl4=10 reltol=0.001 method=gear minbreak=1e-15 trtol=1");
        assert!(check_solver(&set).is_ok());
        let report = solver_report("ngspice-45", &set);
        assert!(report.iter().any(|line| line == "solver trtol set 1 effective 1"));
        assert!(report.iter().any(|line| line.starts_with("solver chgtol unset effective 1e-14")));
    }

    #[test]
    fn step_control_limits() {
        for trtol in [0.0, -1.0, 7.001, f64::NAN, f64::INFINITY] {
            let mut bad = solver();
            bad.trtol = Some(trtol);
            assert!(check_solver(&bad).is_err(), "trtol {trtol}");
        }
        for chgtol in [0.0, -1e-16, 1.001e-14, f64::NAN] {
            let mut bad = solver();
            bad.chgtol = Some(chgtol);
            assert!(check_solver(&bad).is_err(), "chgtol {chgtol}");
        }
        let mut edge = solver();
        edge.trtol = Some(7.0);
        edge.chgtol = Some(1e-14);
        assert!(check_solver(&edge).is_ok());
    }

    #[test]
    fn deck_with_control_or_tran_is_refused() {
        assert!(prepare("t\nr1 a 0 1\n.control\nquit\n.endc\n", &solver()).is_err());
        assert!(prepare("t\nr1 a 0 1\n.TRAN 1p 1n\n", &solver()).is_err());
        assert!(prepare("\n\n", &solver()).is_err());
    }

    #[test]
    fn bad_solver_is_refused() {
        let mut bad = solver();
        bad.itl4 = 0;
        assert!(check_solver(&bad).is_err());
        let mut bad = solver();
        bad.reltol = 0.0;
        assert!(check_solver(&bad).is_err());
        let mut bad = solver();
        bad.method = "euler".into();
        assert!(check_solver(&bad).is_err());
        for ratio in [0.0, -0.25, 1.0001, f64::NAN, f64::INFINITY] {
            let mut bad = solver();
            bad.max_step_ratio = ratio;
            assert!(check_solver(&bad).is_err(), "max_step_ratio {ratio}");
        }
        let mut whole = solver();
        whole.max_step_ratio = 1.0;
        assert!(check_solver(&whole).is_ok());
        assert!(check_solver(&solver()).is_ok());
    }

    #[test]
    fn tran_line_limits() {
        assert_eq!(tran_line(1e-12, 3e-9, 1.0).unwrap(), "tran 1e-12 3e-9 0 1e-12");
        assert!(tran_line(1e-12, 1e-12, 1.0).is_err());
        assert!(tran_line(0.0, 1e-9, 1.0).is_err());
        assert!(tran_line(1e-12, f64::NAN, 1.0).is_err());
        assert!(tran_line(1e-12, 3e-9, 0.0).is_err());
        assert!(tran_line(1e-12, 3e-9, f64::NAN).is_err());
    }

    #[test]
    fn largest_step_is_a_share_of_the_print_step() {
        assert_eq!(tran_line(8e-12, 3e-9, 0.25).unwrap(), "tran 8e-12 3e-9 0 2e-12");
        assert_eq!(tran_line(8e-12, 3e-9, 1.0).unwrap(), "tran 8e-12 3e-9 0 8e-12");
        assert_eq!(largest_step(9.47e-12, 3e-9, 0.25), 0.25 * 9.47e-12);
        // a run shorter than 50 print steps keeps ngspice's own fiftieth where that is shorter
        assert_eq!(largest_step(1e-12, 40e-12, 1.0), 40e-12 / 50.0);
        assert_eq!(largest_step(1e-12, 40e-12, 0.5), 0.5e-12);
    }

    #[test]
    fn stop_time_reached() {
        assert!(reached_stop(3.0000000000000004e-9, 3e-9));
        assert!(reached_stop(3e-9, 3e-9));
        assert!(reached_stop(3e-9 * (1.0 - 0.5e-9), 3e-9));
        assert!(!reached_stop(3e-9 * (1.0 - 2e-9), 3e-9));
        assert!(!reached_stop(2.995e-9, 3e-9));
        assert!(!reached_stop(f64::NAN, 3e-9));
        assert!(!reached_stop(f64::NEG_INFINITY, 3e-9));
    }

    #[test]
    fn iteration_floor() {
        assert_eq!(effective_iterations("ngspice-45", 10), Some(100));
        assert_eq!(effective_iterations("ngspice-45", 99), Some(100));
        assert_eq!(effective_iterations("ngspice-45", 100), Some(100));
        assert_eq!(effective_iterations("ngspice-45", 101), Some(101));
        assert_eq!(effective_iterations("ngspice-47", 10), Some(100));
        assert_eq!(effective_iterations("ngspice-48", 10), None);
        assert_eq!(effective_iterations("nokit-45", 10), None);
        let report = solver_report("ngspice-45", &solver());
        assert!(report.contains(&"solver itl4 set 10 effective 100 (ngspice-45 raises iteration limits below 100 to 100)".to_string()));
        assert!(report.contains(&"solver itl1 set 100 effective 100".to_string()));
        assert!(report.iter().any(|line| line.starts_with("solver max_step_ratio set 0.25 effective 0.25")));
    }

    #[test]
    fn alter_targets() {
        assert_eq!(target("alter @vclk[pwl] = [ 0 0 1n 1.2 ]"), "alter @vclk[pwl]");
        assert_eq!(target("alter cload 0.1p"), "alter cload");
        assert_eq!(target("ALTER  CLoad   c = 1p"), "alter cload c");
        assert_eq!(target("altermod nch vth0=0.4"), "altermod nch vth0");
        assert_eq!(target("option temp=50"), "option temp=50");
        let earlier: BTreeSet<String> = ["alter cload".to_string()].into();
        let same: BTreeSet<String> = ["alter cload".to_string(), "alter @v1[pwl]".to_string()].into();
        let other: BTreeSet<String> = ["alter @v1[pwl]".to_string()].into();
        assert!(covers(&same, &earlier));
        assert!(!covers(&other, &earlier));
    }

    #[test]
    fn complaints() {
        let clean = vec![(Stream::Out, "Doing analysis at TEMP = 27.000000".to_string()), (Stream::Out, "No. of Data Rows : 12".to_string())];
        assert_eq!(complaint(&clean), None);
        let step = vec![(Stream::Err, "doAnalyses: TRAN:  Timestep too small; time = 2.995e-09".to_string())];
        assert!(complaint(&step).unwrap().contains("Timestep too small"));
        let warning = vec![(Stream::Out, "Warning: singular matrix".to_string())];
        assert!(complaint(&warning).is_some());
        let gmin = vec![(Stream::Err, "Note: Starting dynamic gmin stepping".to_string()), (Stream::Err, "Note: Dynamic gmin stepping completed".to_string())];
        assert_eq!(complaint(&gmin), None);
        assert_eq!(notes(&gmin).len(), 2);
        let failed = vec![(Stream::Err, "Note: Dynamic gmin stepping failed".to_string())];
        assert!(complaint(&failed).is_some());
        assert!(notes(&failed).is_empty());
        let singular = vec![(Stream::Err, "Supplies reduced to   0.1000% Warning: singular matrix:  check nodes 1 and 1".to_string())];
        assert!(complaint(&singular).is_some());
        let many: Vec<(Stream, String)> = (0..6).map(|k| (Stream::Err, format!("line {k}"))).collect();
        assert_eq!(complaint(&many).unwrap(), "line 0 | line 1 | line 2 | line 3 | (2 more lines)");
    }

    #[test]
    fn rusage_lines() {
        assert_eq!(rusage_value(&[(Stream::Out, "Transient iterations = 670".to_string())]), Some(670.0));
        assert_eq!(rusage_value(&[(Stream::Err, "Note: no resource usage information for 'traniter',".to_string())]), None);
        assert_eq!(rusage_value(&[(Stream::Out, "Transient iterations = many".to_string())]), None);
        let two = [(Stream::Out, "a = 1".to_string()), (Stream::Out, "b = 2".to_string())];
        assert_eq!(rusage_value(&two), None);
    }

    #[test]
    fn init_file_expansion() {
        let text = "* comment\n\nsetcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n*osdi 'x'\n";
        let lines = init_lines(text, Path::new("/kits"), "nokit").unwrap();
        assert_eq!(
            lines,
            vec![
                InitLine::Command("setcs sourcepath = ( $sourcepath /kits/nokit/libs.tech/ngspice/models )".into()),
                InitLine::Osdi(PathBuf::from("/kits/nokit/libs.tech/ngspice/osdi/psp103.osdi")),
            ]
        );
        assert!(init_lines("osdi ''\n", Path::new("/kits"), "nokit").is_err());
    }

    #[test]
    fn kit_folders_need_the_kit_layout() {
        let base = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test/deck-kit-folders");
        let _ = std::fs::remove_dir_all(&base);
        let good = base.join("root/nokit/libs.tech/ngspice");
        std::fs::create_dir_all(&good).unwrap();
        std::fs::write(good.join(".spiceinit"), "").unwrap();
        std::fs::write(base.join("loose.spiceinit"), "").unwrap();
        let (root, pdk) = kit_folders(&good.join(".spiceinit")).unwrap();
        assert_eq!(pdk, "nokit");
        assert!(root.ends_with("root"));
        assert!(kit_folders(&base.join("loose.spiceinit")).is_err());
        assert!(kit_folders(&base.join("missing/.spiceinit")).is_err());
        std::fs::remove_dir_all(&base).unwrap();
    }
}
