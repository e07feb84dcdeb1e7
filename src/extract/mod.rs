//! Magic driver: extraction with wire resistance, ports in the kit's order, device check.

pub mod allowance;
pub mod attribution;
pub mod capacitance;
pub mod check;
pub mod coupling;
pub mod ext;
pub mod field;
pub mod magic;
pub mod tech;

use self::capacitance::{Repair, Totals};
use self::magic::{find_program, run_magic, LOG_FAILURES};
use crate::kit::Kit;
use crate::netlist::{self, Element};
use crate::outputs::Outputs;
use anyhow::{bail, Context, Result};
use std::path::{Component, Path, PathBuf};

pub use self::check::{
    check_extracted, check_resistance, check_size, compare_devices, finger_count, order_ports, sort_capacitors, MAX_BYTES, WIDTH_TOLERANCE,
};

const SCRIPT: &str = include_str!("../../templates/magic/extract.tcl");

#[derive(Debug, Clone, clap::Args)]
pub struct ExtractArgs {
    /// cell name, for example sg13g2_dfrbp_1
    pub cell: String,
    /// output folder; the netlist is written as OUT/CELL.spice
    #[arg(long, default_value = "build/extract")]
    pub out: PathBuf,
    /// Magic runs in RUN_DIR/CELL, which keeps its .ext and .sim files
    #[arg(long, default_value = "build/run/extract")]
    pub run_dir: PathBuf,
    /// sensitivity runs only: the kit's metal1 sidewall coupling rule multiplied by FACTOR; needs --out
    #[arg(long, value_name = "FACTOR", requires = "out")]
    pub metal1_sidewall_scale: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub cell: String,
    pub path: PathBuf,
    pub devices: usize,
    pub fingers: usize,
    pub resistors: usize,
    pub capacitors: usize,
    pub bytes: usize,
    pub nets: NetCounts,
    pub pre_layout: u8,
    pub repair: Repair,
    pub capacitance: Totals,
}

/// One net summary of Magic's resistance extraction
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct NetCounts {
    pub total: usize,
    pub extracted: usize,
    pub output: usize,
}

impl std::fmt::Display for NetCounts {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} of {} nets with resistance", self.output, self.total)
    }
}

pub fn run(args: &ExtractArgs) -> Result<()> {
    crate::outputs::check_name("cell", &args.cell)?;
    if args.metal1_sidewall_scale.is_some() {
        check_sensitivity_folder(&args.out, &crate::project::root()?)?;
    }
    let mut outputs = Outputs::file(args.out.join(format!("{}.spice", args.cell)))?;
    let result = Kit::from_env().and_then(|kit| {
        let method = crate::config::Method::load(&crate::project::root()?)?;
        extract(&kit, &args.cell, &args.out, &args.run_dir, method.netlist.pre_layout.full, args.metal1_sidewall_scale, &mut outputs)
    });
    let summary = outputs.finish(result)?;
    let scale = args.metal1_sidewall_scale.map(|f| format!(", metal1 sidewall coupling scaled by {f} for a sensitivity run")).unwrap_or_default();
    println!(
        "{}: {} devices ({} fingers, as the kit) with pre_layout={}, {} resistors, {} capacitors, {}, {:.1} KB in {}{scale}",
        summary.cell,
        summary.devices,
        summary.fingers,
        summary.pre_layout,
        summary.resistors,
        summary.capacitors,
        summary.nets,
        summary.bytes as f64 / 1000.0,
        summary.path.display()
    );
    println!("{}: {}", summary.cell, summary.repair);
    println!("{} capacitance: {}", summary.cell, summary.capacitance);
    Ok(())
}

/// Extracts one cell into OUT/CELL.spice, CELL as given, and checks it against the kit netlist.
/// Every device line carries `pre_layout`. The netlist is claimed in `outputs` and stays there
/// until they are committed.
#[allow(clippy::too_many_arguments)]
pub fn extract(kit: &Kit, cell: &str, out: &Path, run_dir: &Path, pre_layout: u8, metal1_sidewall_scale: Option<f64>, outputs: &mut Outputs) -> Result<Summary> {
    let path = out.join(format!("{cell}.spice"));

    // PREFLIGHT
    let magic = find_program("magic").context("magic not found on PATH")?;
    for (what, path) in [
        ("Magic tech file", kit.magic_tech()),
        ("Magic rc file", kit.magicrc()),
        ("kit GDS", kit.gds()),
        ("kit SPICE netlist", kit.spice()),
    ] {
        if !path.is_file() {
            bail!("{what} {} not found", path.display());
        }
    }
    let kit_netlist = netlist::parse_file(&kit.spice())?;
    let Some(kit_cell) = kit_netlist.subckt(cell) else {
        bail!("cell {cell} not found in the kit netlist {}, so it is not a cell of the kit", kit.spice().display());
    };
    let cell = kit_cell.name.as_str();
    if !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("cell name {cell} is not a plain name");
    }

    // MAGIC
    let folder = run_dir.join(cell);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let gds = std::path::absolute(kit.gds())?;
    let script = SCRIPT.replace("@GDS@", &gds.display().to_string()).replace("@CELL@", cell);
    std::fs::write(folder.join("extract.tcl"), script)?;

    let magicrc = std::path::absolute(tech::magicrc(kit, metal1_sidewall_scale, &folder.join("tech"))?)?;
    let log_path = run_magic(&magic, &magicrc, &folder, "extract.tcl", cell)?;
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("reading {}", log_path.display()))?;
    let nets = check_magic_log(&log).with_context(|| format!("{cell}: Magic's log {}", log_path.display()))?;
    let raw_path = folder.join(format!("{cell}.spice"));
    if !raw_path.is_file() {
        bail!("magic wrote no {}; its log is {}", raw_path.display(), log_path.display());
    }

    // PORTS AND ORDER
    let mut extracted = netlist::parse_file(&raw_path)?;
    let Some(index) = extracted.subckts.iter().position(|s| s.name.eq_ignore_ascii_case(cell)) else {
        bail!("{}: no subckt {cell}", raw_path.display());
    };
    let subckt = &mut extracted.subckts[index];
    order_ports(subckt, &kit_cell.ports).with_context(|| format!("{}", raw_path.display()))?;
    sort_capacitors(subckt);
    subckt.set_pre_layout(pre_layout).with_context(|| format!("{}", raw_path.display()))?;

    // WRITE
    let text = netlist::write_netlist(&extracted);
    check_size(text.len()).with_context(|| format!("{cell} (Magic's output is {})", raw_path.display()))?;
    let partial = outputs.claim(&path)?;
    std::fs::write(&partial, &text).with_context(|| format!("writing {}", partial.display()))?;

    // CHECK THE WRITTEN FILE
    let reread = netlist::parse_file(&partial);
    let written = reread.as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).and_then(|n| {
        let subckt = check_extracted(kit_cell, n)?;
        check_resistance(subckt)?;
        if subckt.pre_layout()? != pre_layout {
            bail!("the written netlist does not carry pre_layout={pre_layout}");
        }
        Ok(subckt)
    });
    written.map_err(|error| error.context(format!("{cell}: extracted netlist removed, Magic's output is {}", raw_path.display())))?;
    let repaired = capacitance::repair_written(&magic, &magicrc, kit, cell, &folder, &partial)
        .map_err(|error| error.context(format!("{cell}: extracted netlist removed, Magic's output is {}", raw_path.display())))?;
    let written = repaired.netlist.subckt(cell).context("repaired netlist")?;
    if written.pre_layout()? != pre_layout {
        bail!("{cell}: the repaired netlist does not carry pre_layout={pre_layout}");
    }

    let count = |f: fn(&Element) -> bool| written.elements.iter().filter(|e| f(e)).count();
    Ok(Summary {
        cell: cell.to_string(),
        path,
        devices: count(|e| matches!(e, Element::Device { .. })),
        fingers: finger_count(written)?,
        resistors: count(|e| matches!(e, Element::Resistor { .. })),
        capacitors: count(|e| matches!(e, Element::Capacitor { .. })),
        bytes: repaired.bytes,
        nets,
        pre_layout,
        repair: repaired.repair.clone(),
        capacitance: repaired.totals.clone(),
    })
}

// SENSITIVITY RUNS

/// Refuses OUT when it is the product netlist folder build/extract of the project at ROOT, in any
/// spelling: relative or absolute, with `.`, `..`, a trailing slash or a symbolic link on the way.
pub fn check_sensitivity_folder(out: &Path, root: &Path) -> Result<()> {
    let product = root.join("build/extract");
    if resolved(out)? == resolved(&product)? {
        bail!(
            "--out {} is the product netlist folder {}, which a run with --metal1-sidewall-scale may not write into",
            out.display(),
            product.display()
        );
    }
    Ok(())
}

/// The absolute path with `.` and `..` taken out and symbolic links followed, as far as the path
/// exists; the missing rest is taken as written
fn resolved(path: &Path) -> Result<PathBuf> {
    let absolute = std::path::absolute(path).with_context(|| format!("cannot make {} absolute", path.display()))?;
    resolve_links(&absolute, 0)
}

fn resolve_links(path: &Path, depth: usize) -> Result<PathBuf> {
    // the kernel gives up after 40 links as well
    if depth > 40 {
        bail!("{} goes through more than 40 symbolic links", path.display());
    }
    let mut done = PathBuf::new();
    for component in path.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                done.pop();
            }
            Component::Normal(name) => {
                done.push(name);
                match std::fs::symlink_metadata(&done) {
                    Ok(meta) if meta.file_type().is_symlink() => {
                        let target = std::fs::read_link(&done).with_context(|| format!("cannot read the link {}", done.display()))?;
                        let folder = done.parent().map(Path::to_path_buf).unwrap_or_default();
                        done = resolve_links(&folder.join(target), depth + 1)?;
                    }
                    Ok(_) => {}
                    Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
                    Err(error) => return Err(error).with_context(|| format!("cannot read {}", done.display())),
                }
            }
            other => done.push(other),
        }
    }
    Ok(done)
}

// MAGIC'S LOG

/// Checks Magic's log and returns its last net summary.
///
/// `extract all` with resistance prints a summary of the labelled nets only, and
/// `extresist all` prints a second one over every net, so the last summary counts. Every
/// summary must be complete, and the last must give resistance to every net.
pub fn check_magic_log(text: &str) -> Result<NetCounts> {
    for (number, line) in text.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if LOG_FAILURES.iter().any(|failure| lower.contains(failure)) {
            bail!("line {} reports a failure: {}", number + 1, line.trim());
        }
    }

    // summaries
    let mut summaries: Vec<(usize, [Option<usize>; 3])> = Vec::new(); // first line, then total, extracted, output
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let (slot, rest, fraction) = if let Some(rest) = line.strip_prefix("Total Nets:") {
            (0, rest, false)
        } else if let Some(rest) = line.strip_prefix("Nets extracted:") {
            (1, rest, true)
        } else if let Some(rest) = line.strip_prefix("Nets output:") {
            (2, rest, true)
        } else {
            continue;
        };
        let Some(count) = parse_count(rest, fraction) else {
            bail!("line {} of the net summary does not parse: {line}", number + 1);
        };
        if slot == 0 {
            summaries.push((number + 1, [Some(count), None, None]));
            continue;
        }
        let Some((_, counts)) = summaries.last_mut() else {
            bail!("line {} comes before any Total Nets line: {line}", number + 1);
        };
        if counts[slot].replace(count).is_some() {
            bail!("line {} repeats a count of the net summary: {line}", number + 1);
        }
    }

    let mut last = None;
    for (first_line, counts) in &summaries {
        let [Some(total), Some(extracted), Some(output)] = *counts else {
            bail!("the net summary from line {first_line} lacks Nets extracted or Nets output");
        };
        last = Some((*first_line, NetCounts { total, extracted, output }));
    }
    let Some((first_line, nets)) = last else {
        bail!("no net summary (Total Nets, Nets extracted, Nets output)");
    };
    if nets.output < nets.total {
        bail!("the last net summary (line {first_line}) gives resistance to {} of {} nets", nets.output, nets.total);
    }
    Ok(nets)
}

/// A count, followed by a fraction in parentheses where `fraction` is set
fn parse_count(rest: &str, fraction: bool) -> Option<usize> {
    let mut words = rest.split_whitespace();
    let count = words.next()?.parse().ok()?;
    if fraction {
        let value: f64 = words.next()?.strip_prefix('(')?.strip_suffix(')')?.parse().ok()?;
        if !value.is_finite() {
            return None;
        }
    }
    words.next().is_none().then_some(count)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::os::unix::fs::symlink;

    fn project(name: &str) -> PathBuf {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-sensitivity").join(name);
        if root.exists() {
            std::fs::remove_dir_all(&root).unwrap();
        }
        std::fs::create_dir_all(root.join("build/run")).unwrap();
        root
    }

    fn refused(out: &Path, root: &Path) -> String {
        format!("{:#}", check_sensitivity_folder(out, root).unwrap_err())
    }

    #[test]
    fn product_folder_refused_in_every_spelling() {
        for made in [false, true] {
            let root = project(if made { "made" } else { "not_made" });
            if made {
                std::fs::create_dir_all(root.join("build/extract")).unwrap();
            }
            symlink(root.join("build/extract"), root.join("link")).unwrap();
            symlink("build", root.join("relative")).unwrap();
            for out in ["build/extract", "build/extract/", "build/./extract", "build//extract", "build/run/../extract", "build/none/../extract", "link", "link/", "relative/extract"] {
                let message = refused(&root.join(out), &root);
                assert!(message.contains(&format!("is the product netlist folder {}", root.join("build/extract").display())), "{out}: {message}");
            }
            for out in ["build/extrac", "build/extract2", "build/extract/half", "build", "extract", "build/run/extract", "link/half", "relative"] {
                check_sensitivity_folder(&root.join(out), &root).unwrap_or_else(|error| panic!("{out}: {error:#}"));
            }
        }
    }

    #[test]
    fn links_past_the_kernel_limit_fail() {
        let root = project("chain");
        let chain = |length: usize, name: &str| {
            for k in 0..length {
                let target = if k + 1 == length { root.join("build/extract") } else { root.join(format!("{name}{}", k + 1)) };
                symlink(target, root.join(format!("{name}{k}"))).unwrap();
            }
            root.join(format!("{name}0"))
        };
        assert!(refused(&chain(40, "short"), &root).contains("is the product netlist folder"));
        assert!(refused(&chain(41, "long"), &root).contains("more than 40 symbolic links"));

        symlink(root.join("b"), root.join("a")).unwrap();
        symlink(root.join("a"), root.join("b")).unwrap();
        assert!(refused(&root.join("a/extract"), &root).contains("more than 40 symbolic links"));
    }

    const LOG: &str = "\
Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]
Warning: Calma reading is not undoable!  I hope that's OK.
Reading \"sg13g2_a21oi_1\".
CIF file read warning: CIF style sg13g2(): units rescaled by factor of 5 / 1
Extracting sg13g2_dfrbp_1 into sg13g2_dfrbp_1.ext:
Adding  RESET_B; Tnew = 0.06ns, Told = 0.00ns
Total Nets: 22
Nets extracted: 7 (0.318182)
Nets output: 7 (0.318182)
exttosim finished.
extresist threshold 0.0 tolerance 10.0 simplify off
Total Nets: 22
Nets extracted: 22 (1.000000)
Nets output: 22 (1.000000)
exttospice finished.
";

    fn fails(text: &str, reason: &str) {
        let message = format!("{:#}", check_magic_log(text).unwrap_err());
        assert!(message.contains(reason), "'{message}' does not name '{reason}'");
    }

    #[test]
    fn last_summary_counts() {
        assert_eq!(check_magic_log(LOG).unwrap(), NetCounts { total: 22, extracted: 22, output: 22 });
        assert_eq!(check_magic_log(LOG).unwrap().to_string(), "22 of 22 nets with resistance");
    }

    #[test]
    fn output_short_of_total() {
        let short = LOG.replace("Nets output: 22 (1.000000)", "Nets output: 21 (0.954545)");
        fails(&short, "gives resistance to 21 of 22 nets");

        // a complete first summary does not rescue a short last one
        let first_full = short.replacen("Nets extracted: 7 (0.318182)\nNets output: 7 (0.318182)", "Nets extracted: 22 (1.000000)\nNets output: 22 (1.000000)", 1);
        assert!(first_full.contains("Nets output: 22 (1.000000)\nexttosim"));
        fails(&first_full, "gives resistance to 21 of 22 nets");

        let only_first = LOG.split("extresist threshold").next().unwrap();
        fails(only_first, "gives resistance to 7 of 22 nets");
    }

    #[test]
    fn no_summary() {
        fails("", "no net summary");
        let without: String = LOG.lines().filter(|l| !l.contains("Nets")).map(|l| format!("{l}\n")).collect();
        fails(&without, "no net summary");
    }

    #[test]
    fn incomplete_summary() {
        fails(&LOG.replace("Nets output: 22 (1.000000)\n", ""), "net summary from line 13 lacks");
        fails(&LOG.replace("Nets extracted: 7 (0.318182)\n", ""), "net summary from line 8 lacks");
        fails(&LOG.replacen("Total Nets: 22\n", "", 1), "line 8 comes before any Total Nets line");
        fails(&LOG.replace("Nets output: 7 (0.318182)", "Nets extracted: 7 (0.318182)"), "line 10 repeats");
    }

    #[test]
    fn garbled_summary() {
        for (old, new) in [
            ("Total Nets: 22\nNets extracted: 22", "Total Nets: twenty-two\nNets extracted: 22"),
            ("Nets output: 22 (1.000000)", "Nets output: 22"),
            ("Nets output: 22 (1.000000)", "Nets output: 22 (one)"),
            ("Nets output: 22 (1.000000)", "Nets output: 22 1.000000"),
            ("Nets output: 22 (1.000000)", "Nets output: 22 (1.000000) nets"),
            ("Nets extracted: 22 (1.000000)", "Nets extracted: -22 (1.000000)"),
            ("Nets extracted: 22 (1.000000)", "Nets extracted: 22 (nan)"),
        ] {
            assert!(LOG.contains(old));
            fails(&LOG.replacen(old, new, 1), "of the net summary does not parse");
        }
    }

    #[test]
    fn error_lines() {
        for line in [
            "Error parsing \"x.tcl\": invalid command name \"foo\"",
            "invalid command name \"foo\"",
            "Unknown option: bogus",
            "Cell nosuchcell couldn't be read",
            "Couldn't find def corresponding to box",
            "can't read \"x\": no such variable",
        ] {
            let text = LOG.replace("exttosim finished.\n", &format!("exttosim finished.\n{line}\n"));
            fails(&text, &format!("line 12 reports a failure: {line}"));
        }
    }
}
