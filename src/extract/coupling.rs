//! Metal1 coupling per um from Magic, OpenRCX and a closed form.

use super::magic::{find_program, run_magic, LOG_FAILURES};
use super::field::{self, Boundary, GridOptions};
use super::tech::{parse_number, poly_sidewall_rule, sidewall_rules, Sidewall, EXTRACT_TECH};
use crate::kit::Kit;
use crate::netlist::{self, Element};
use crate::outputs::Outputs;
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

const SCRIPT: &str = include_str!("../../templates/magic/coupling.tcl");

/// Spacings of the table, um
pub const SPACINGS: [f64; 3] = [0.18, 0.36, 1.0];

/// Length of both lines, um
pub const LENGTH: f64 = 20.0;

/// Vacuum permittivity, aF/um
pub const EPSILON_0: f64 = 8.854_187_8128;

/// The OpenRCX pattern read: metal1 over substrate with no layer above
pub const RCX_PATTERN: &str = "Metal 1 OVER 0";

#[derive(Debug, Clone, clap::Args)]
pub struct CouplingArgs {
    /// output folder of the table
    #[arg(long, default_value = "build/coupling")]
    pub out: PathBuf,
    /// Magic runs in this folder and keeps its netlists and log there
    #[arg(long, default_value = "build/run/coupling")]
    pub run_dir: PathBuf,
    /// OpenRCX rules; by default rcx_patterns.rules of the ihp-sg13g2 platform under $FLOW_HOME
    #[arg(long)]
    pub rules: Option<PathBuf>,
}

// LAYER STACK

/// Metal1 in the layer stack, lengths in um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stack {
    pub width: f64,
    pub thickness: f64,
    pub height: f64, // bottom of metal1 over the substrate
    pub permittivity: f64,
}

/// Width, thickness and permittivity from the kit's ITF stack, height from its 2.5D view
pub const METAL1: Stack = Stack { width: 0.16, thickness: 0.42, height: 1.04, permittivity: 4.1 };

impl Stack {
    /// Coupling of the facing sidewalls alone, aF/um
    pub fn parallel_plate(&self, spacing: f64) -> f64 {
        EPSILON_0 * self.permittivity * self.thickness / spacing
    }

    /// Sakurai and Tamaru, coupling between two lines over a ground plane, aF/um
    pub fn sakurai_tamaru(&self, spacing: f64) -> f64 {
        let w = self.width / self.height;
        let t = self.thickness / self.height;
        let s = spacing / self.height;
        EPSILON_0 * self.permittivity * (0.03 * w + 0.83 * t - 0.07 * t.powf(0.222)) * s.powf(-1.34)
    }
}

// MAGIC

/// Coupling of two labelled lines in Magic's netlist
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MagicPair {
    pub spacing: f64, // um
    pub farads: f64,
}

impl MagicPair {
    pub fn per_um(&self) -> f64 {
        self.farads * 1e18 / LENGTH
    }
}

/// Draws two parallel metal1 lines of the kit's minimum width at each spacing, extracts them
/// with Magic in `folder` and reads the coupling capacitor between A and B
pub fn magic_coupling(magicrc: &Path, spacings: &[f64], folder: &Path) -> Result<Vec<MagicPair>> {
    let magic = find_program("magic").context("magic not found on PATH")?;
    if !magicrc.is_file() {
        bail!("Magic rc file {} not found", magicrc.display());
    }
    let magicrc = std::path::absolute(magicrc)?;
    let names: Vec<String> = spacings.iter().map(|&s| pair_name(s)).collect::<Result<_>>()?;

    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let mut pairs = String::new();
    for (name, spacing) in names.iter().zip(spacings) {
        let (a_right, b_left, b_right) = pair_edges(*spacing);
        let _ = writeln!(pairs, "pair {name} {a_right:.3} {b_left:.3} {b_right:.3} {LENGTH:.3}");
    }
    std::fs::write(folder.join("coupling.tcl"), SCRIPT.replace("@PAIRS@", pairs.trim_end()))?;

    let log_path = run_magic(&magic, &magicrc, folder, "coupling.tcl", "the metal1 line pairs")?;
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("reading {}", log_path.display()))?;
    check_coupling_log(&log, &names, spacings).with_context(|| format!("Magic's log {}", log_path.display()))?;

    let mut measured = Vec::new();
    for (name, &spacing) in names.iter().zip(spacings) {
        let ext = folder.join(format!("{name}.ext"));
        let style = std::fs::read_to_string(&ext).with_context(|| format!("magic wrote no {}", ext.display()))?;
        if !style.lines().any(|line| line.trim() == "style ngspice()") {
            bail!("{} was not extracted in the style ngspice(), whose rule the table quotes", ext.display());
        }
        let spice = folder.join(format!("{name}.spice"));
        if !spice.is_file() {
            bail!("magic wrote no {}; its log is {}", spice.display(), log_path.display());
        }
        let farads = coupling_between(&netlist::parse_file(&spice)?, "A", "B").with_context(|| format!("{}", spice.display()))?;
        measured.push(MagicPair { spacing, farads });
    }
    Ok(measured)
}

/// pair_180 for 0.18 um; a spacing off the 5 nm grid would be moved by Magic, so it fails
fn pair_name(spacing: f64) -> Result<String> {
    let nanometres = spacing * 1000.0;
    if !spacing.is_finite() || spacing <= 0.0 || (nanometres / 5.0 - (nanometres / 5.0).round()).abs() > 1e-6 {
        bail!("spacing {spacing} um is not a positive multiple of 0.005 um");
    }
    Ok(format!("pair_{}", nanometres.round() as u64))
}

/// Right edge of A, left and right edge of B, um
fn pair_edges(spacing: f64) -> (f64, f64, f64) {
    let width = METAL1.width;
    (width, width + spacing, 2.0 * width + spacing)
}

/// A failure line fails, and so does a log without the threshold or without the drawn lines
pub fn check_coupling_log(text: &str, names: &[String], spacings: &[f64]) -> Result<()> {
    for (number, line) in text.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if LOG_FAILURES.iter().any(|failure| lower.contains(failure)) {
            bail!("line {} reports a failure: {}", number + 1, line.trim());
        }
    }

    let threshold = text.lines().find_map(|line| line.trim().strip_prefix("ext2spice cthresh "));
    match threshold.map(|value| value.trim().parse::<f64>()) {
        Some(Ok(value)) if value == 0.0 => {}
        Some(_) => bail!("ext2spice cthresh is not 0: {}", threshold.unwrap_or_default()),
        None => bail!("no line gives ext2spice cthresh"),
    }

    for (name, &spacing) in names.iter().zip(spacings) {
        let prefix = format!("drawn {name} ");
        let Some(line) = text.lines().find(|line| line.starts_with(&prefix)) else {
            bail!("no line gives the drawn lines of {name}");
        };
        let words: Vec<&str> = line[prefix.len()..].split_whitespace().collect();
        let numbers: Vec<Option<f64>> = words.iter().map(|w| parse_number(w)).collect();
        let (a_right, b_left, b_right) = pair_edges(spacing);
        let expected = [0.0, 0.0, a_right, LENGTH, b_left, 0.0, b_right, LENGTH];
        let drawn: Option<Vec<f64>> = match words.as_slice() {
            ["A", _, _, _, _, "B", _, _, _, _] => [1, 2, 3, 4, 6, 7, 8, 9].iter().map(|&k| numbers[k]).collect(),
            _ => None,
        };
        let Some(drawn) = drawn else {
            bail!("the drawn lines of {name} do not parse: {line}");
        };
        if drawn.iter().zip(expected).any(|(d, e)| (d - e).abs() > 1e-6) {
            bail!("{name} was drawn as {line}, not as A 0 0 {a_right} {LENGTH} B {b_left} 0 {b_right} {LENGTH} in microns");
        }
    }
    Ok(())
}

/// Sum of the capacitors between two nodes of the top level, which must hold at least one
pub fn coupling_between(netlist: &netlist::Netlist, a: &str, b: &str) -> Result<f64> {
    let joins = |x: &str, y: &str| (x.eq_ignore_ascii_case(a) && y.eq_ignore_ascii_case(b)) || (x.eq_ignore_ascii_case(b) && y.eq_ignore_ascii_case(a));
    let values: Vec<f64> = netlist
        .top
        .iter()
        .filter_map(|e| match e {
            Element::Capacitor { a: x, b: y, farads, .. } if joins(x, y) => Some(*farads),
            _ => None,
        })
        .collect();
    if values.is_empty() {
        bail!("no capacitor between {a} and {b}");
    }
    Ok(values.iter().sum())
}

// OPENRCX RULES

/// One row of a DIST table, with the spacing in um and the rest in the file's units (fF/nm, ohm/nm)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RcxRow {
    pub spacing: f64,
    pub coupling: f64,
    pub ground: f64,
    pub resistance: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct RcxTable {
    pub width: f64,
    pub rows: Vec<RcxRow>,
}

/// The DIST tables of one pattern, such as "Metal 1 OVER 0", in the first density model.
///
/// Every DIST table of the file must hold its count of rows of four numbers, and every line
/// outside the tables must begin with a keyword of the format, so a garbled file fails. A pattern
/// that is missing or has no rows fails too, and so do rows of the pattern whose spacing does
/// not rise or whose values are negative.
pub fn rcx_tables(text: &str, pattern: &str) -> Result<Vec<RcxTable>> {
    let pattern: Vec<&str> = pattern.split_whitespace().collect();
    let mut model: i64 = 0;
    let mut header: Option<Vec<&str>> = None;
    let mut table: Option<(usize, usize, RcxTable)> = None; // first line, count, rows
    let mut in_vias = false;
    let mut found = Vec::new();

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }

        // table rows
        if let Some((first, count, current)) = &mut table {
            if words == ["END", "DIST"] {
                if current.rows.len() != *count {
                    bail!("line {number}: the DIST table from line {first} holds {} rows, its count is {count}", current.rows.len());
                }
                let (_, _, done) = table.take().expect("a table is open");
                if header.as_deref() == Some(pattern.as_slice()) && model == 0 {
                    found.push(done);
                }
                continue;
            }
            let numbers: Vec<f64> = words.iter().filter_map(|w| parse_number(w)).collect();
            if words.len() != 4 || numbers.len() != 4 {
                bail!("line {number}: not a DIST row of four numbers: {}", line.trim());
            }
            current.rows.push(RcxRow { spacing: numbers[0], coupling: numbers[1], ground: numbers[2], resistance: numbers[3] });
            continue;
        }
        if in_vias {
            in_vias = !(words.len() >= 2 && words[0] == "END" && words[1] == "VIARES");
            continue;
        }

        // keywords
        match words[0] {
            "Extraction" | "DIAGMODEL" | "LayerCount" | "DensityRate" | "COMMENT" | "Corners" | "Version" => {}
            "DensityModel" => {
                model = words.get(1).and_then(|w| w.parse().ok()).ok_or_else(|| anyhow!("line {number}: DensityModel without an index: {}", line.trim()))?;
            }
            "Metal" => {
                if words.len() < 3 || words[1].parse::<u32>().is_err() {
                    bail!("line {number}: not a pattern line: {}", line.trim());
                }
                header = Some(words.clone());
            }
            "WIDTH" => {
                let count = match words.as_slice() {
                    ["WIDTH", "Table", count, "entries:", ..] => count.parse::<usize>().ok(),
                    _ => None,
                };
                let widths = words.iter().skip(4).map(|w| parse_number(w)).collect::<Option<Vec<f64>>>();
                match (count, widths) {
                    (Some(count), Some(widths)) if widths.len() == count => {}
                    _ => bail!("line {number}: the width table does not parse: {}", line.trim()),
                }
            }
            "DIST" => {
                let parsed = match words.as_slice() {
                    ["DIST", "count", count, "width", width, ..] => count.parse::<usize>().ok().zip(parse_number(width)),
                    _ => None,
                };
                let Some((count, width)) = parsed else {
                    bail!("line {number}: the DIST line does not parse: {}", line.trim());
                };
                if header.is_none() {
                    bail!("line {number}: a DIST table before any Metal pattern line");
                }
                table = Some((number, count, RcxTable { width, rows: Vec::new() }));
            }
            "VIARES" => in_vias = true,
            "END" if words.get(1) == Some(&"DensityModel") => {}
            _ => bail!("line {number}: not a line of OpenRCX rules: {}", line.trim()),
        }
    }
    if let Some((first, _, _)) = table {
        bail!("the DIST table from line {first} has no END DIST");
    }

    let name = pattern.join(" ");
    if found.is_empty() {
        bail!("no pattern {name} in density model 0");
    }
    for table in &found {
        if table.rows.is_empty() {
            bail!("the {name} table of width {} has no rows", table.width);
        }
        for pair in table.rows.windows(2) {
            if pair[1].spacing <= pair[0].spacing {
                bail!("the {name} table of width {} does not rise in spacing at {}", table.width, pair[1].spacing);
            }
        }
        if let Some(row) = table.rows.iter().find(|r| r.coupling < 0.0 || r.ground < 0.0 || r.resistance < 0.0) {
            bail!("the {name} table of width {} has a negative value at spacing {}", table.width, row.spacing);
        }
    }
    Ok(found)
}

/// The table whose width is nearest to `width`; of two equally near the narrower. Two tables of
/// one width fail.
pub fn nearest_width(tables: &[RcxTable], width: f64) -> Result<&RcxTable> {
    let mut best: Option<&RcxTable> = None;
    for table in tables {
        if tables.iter().filter(|other| other.width == table.width).count() > 1 {
            bail!("two tables of width {}", table.width);
        }
        let nearer = match best {
            None => true,
            Some(b) => {
                let (d, db) = ((table.width - width).abs(), (b.width - width).abs());
                d < db || (d == db && table.width < b.width)
            }
        };
        if nearer {
            best = Some(table);
        }
    }
    best.ok_or_else(|| anyhow!("no table to choose a width from"))
}

/// A column of the table at `spacing`, linear between rows; outside the table fails
pub fn interpolate(table: &RcxTable, spacing: f64, column: fn(&RcxRow) -> f64) -> Result<f64> {
    let (first, last) = match (table.rows.first(), table.rows.last()) {
        (Some(first), Some(last)) => (first, last),
        _ => bail!("the table of width {} has no rows", table.width),
    };
    if !(spacing >= first.spacing && spacing <= last.spacing) {
        bail!("spacing {spacing} um lies outside the table of width {} ({} to {} um)", table.width, first.spacing, last.spacing);
    }
    for pair in table.rows.windows(2) {
        let (low, high) = (&pair[0], &pair[1]);
        if spacing >= low.spacing && spacing <= high.spacing {
            let share = (spacing - low.spacing) / (high.spacing - low.spacing);
            return Ok(column(low) + share * (column(high) - column(low)));
        }
    }
    Ok(column(first))
}

/// fF/nm to aF/um
pub fn rcx_to_af_per_um(value: f64) -> f64 {
    value * 1e6
}

// TABLE

/// "Magic rule 28.735 / (s - 0.057)"
fn rule_name(rule: &Sidewall) -> String {
    let sign = if rule.offset < 0.0 { '-' } else { '+' };
    format!("Magic rule {} / (s {sign} {})", rule.coefficient, rule.offset.abs())
}

pub const AF_PER_UM: &str = "aF/um";
pub const RATIO: &str = "ratio";

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub source: String,
    pub values: Vec<f64>, // at SPACINGS
    pub unit: &'static str,
}

pub fn table_text(spacings: &[f64], rows: &[Row]) -> String {
    let width = rows.iter().map(|r| r.source.chars().count()).max().unwrap_or(0).max("source".len());
    let mut text = format!("{:<width$}", "source");
    for spacing in spacings {
        let _ = write!(text, "  {:>9}", format!("{spacing:.2} um"));
    }
    text.push('\n');
    for row in rows {
        let _ = write!(text, "{:<width$}", row.source);
        for value in &row.values {
            let _ = match row.unit {
                RATIO => write!(text, "  {value:>9.3}"),
                _ => write!(text, "  {value:>9.1}"),
            };
        }
        text.push('\n');
    }
    text
}

pub fn table_csv(spacings: &[f64], rows: &[Row]) -> Result<String> {
    let mut writer = csv::Writer::from_writer(Vec::new());
    writer.write_record(["source", "spacing_um", "value", "unit"])?;
    for row in rows {
        for (spacing, value) in spacings.iter().zip(&row.values) {
            let value = if row.unit == RATIO { format!("{value:.4}") } else { format!("{value:.3}") };
            writer.write_record([row.source.clone(), format!("{spacing}"), value, row.unit.to_string()])?;
        }
    }
    Ok(String::from_utf8(writer.into_inner()?)?)
}

/// The field solve's ground plane lies under this dielectric of the ITF; the layers below it are dropped
pub const FIELD_GROUND: &str = "fox";

/// The rules of the flow's ihp-sg13g2 platform
pub fn flow_rules() -> Result<PathBuf> {
    let flow = std::env::var_os("FLOW_HOME").ok_or_else(|| anyhow!("FLOW_HOME is not set; set it to the flow folder of OpenROAD-flow-scripts or give --rules"))?;
    Ok(Path::new(&flow).join("platforms/ihp-sg13g2/rcx_patterns.rules"))
}

pub fn run(args: &CouplingArgs) -> Result<()> {
    let mut outputs = Outputs::folder(&args.out)?;
    let result = measure(args).and_then(|text_and_csv| {
        outputs.write("coupling.txt", &text_and_csv.0)?;
        outputs.write("coupling.csv", &text_and_csv.1)?;
        Ok(text_and_csv.0)
    });
    let text = outputs.finish(result)?;
    print!("{text}");
    println!("written to {}", args.out.join("coupling.csv").display());
    Ok(())
}

fn measure(args: &CouplingArgs) -> Result<(String, String)> {
    let kit = Kit::from_env()?;
    let rules_path = match &args.rules {
        Some(path) => path.clone(),
        None => flow_rules()?,
    };

    // MAGIC RULE
    let tech_path = kit.magicrc().with_file_name(EXTRACT_TECH);
    let tech = std::fs::read_to_string(&tech_path).with_context(|| format!("cannot read {}", tech_path.display()))?;
    let (_, rule) = sidewall_rules(&tech).with_context(|| format!("{}", tech_path.display()))?[0];
    let poly_rule = poly_sidewall_rule(&tech).with_context(|| format!("{}", tech_path.display()))?;

    // OPENRCX
    let rules = std::fs::read_to_string(&rules_path).with_context(|| format!("cannot read the OpenRCX rules {}", rules_path.display()))?;
    let tables = rcx_tables(&rules, RCX_PATTERN).with_context(|| format!("OpenRCX rules {}", rules_path.display()))?;
    let table = nearest_width(&tables, METAL1.width)?;
    let column = |pick: fn(&RcxRow) -> f64| -> Result<Vec<f64>> { SPACINGS.iter().map(|&s| interpolate(table, s, pick).map(rcx_to_af_per_um)).collect() };
    let rcx_coupling = column(|r| r.coupling)?;
    let rcx_ground = column(|r| r.ground)?;

    // MAGIC EXTRACTION
    let magic = magic_coupling(&kit.magicrc(), &SPACINGS, &args.run_dir)?;
    let magic: Vec<f64> = magic.iter().map(MagicPair::per_um).collect();

    // FIELD SOLVE
    let itf = field::read_itf(&kit.itf_typical())?;
    let mut process = itf.process(FIELD_GROUND)?;
    let trim = process.fit("Metal1", METAL1.height)?;
    let poly_width = process.conductor("GatPoly")?.conductor.width_min;
    let solve = |conductor: &str, width: f64| -> Result<Vec<field::Pair>> {
        SPACINGS.iter().map(|&s| field::line_pair(&process, conductor, width, s, Boundary::ZeroNormalField, GridOptions::STANDARD)).collect()
    };
    let metal1_field = solve("Metal1", METAL1.width)?;
    let poly_field = solve("GatPoly", poly_width)?;
    let poly_rule_values: Vec<f64> = SPACINGS.iter().map(|&s| poly_rule.coupling(s)).collect();

    let rows = vec![
        Row { source: "Magic extraction, kit tech".into(), values: magic.clone(), unit: AF_PER_UM },
        Row { source: rule_name(&rule), values: SPACINGS.iter().map(|&s| rule.coupling(s)).collect(), unit: AF_PER_UM },
        Row { source: format!("OpenRCX {RCX_PATTERN} w {}, coupling", table.width), values: rcx_coupling, unit: AF_PER_UM },
        Row { source: format!("OpenRCX {RCX_PATTERN} w {}, ground", table.width), values: rcx_ground, unit: AF_PER_UM },
        Row { source: "parallel plate".into(), values: SPACINGS.iter().map(|&s| METAL1.parallel_plate(s)).collect(), unit: AF_PER_UM },
        Row { source: "Sakurai-Tamaru".into(), values: SPACINGS.iter().map(|&s| METAL1.sakurai_tamaru(s)).collect(), unit: AF_PER_UM },
        Row { source: "field solve, coupling".into(), values: metal1_field.iter().map(|p| p.coupling).collect(), unit: AF_PER_UM },
        Row { source: "field solve, ground".into(), values: metal1_field.iter().map(|p| p.ground).collect(), unit: AF_PER_UM },
        Row { source: "field solve / Magic extraction".into(), values: metal1_field.iter().zip(&magic).map(|(p, m)| p.coupling / m).collect(), unit: RATIO },
        Row { source: rule_name(&poly_rule).replacen("Magic rule", "Magic poly rule", 1), values: poly_rule_values.clone(), unit: AF_PER_UM },
        Row { source: format!("poly field solve w {poly_width}, coupling"), values: poly_field.iter().map(|p| p.coupling).collect(), unit: AF_PER_UM },
        Row { source: format!("poly field solve w {poly_width}, ground"), values: poly_field.iter().map(|p| p.ground).collect(), unit: AF_PER_UM },
        Row { source: "poly field solve / poly rule".into(), values: poly_field.iter().zip(&poly_rule_values).map(|(p, r)| p.coupling / r).collect(), unit: RATIO },
    ];

    let mut text = format!(
        "coupling per um (aF/um, ratios bare) of two metal1 lines {} um wide and {LENGTH} um long over substrate, and of two GatPoly lines in the poly rows\n",
        METAL1.width
    );
    text.push_str(&table_text(&SPACINGS, &rows));
    let _ = writeln!(text, "Magic ran in {} (ext2spice cthresh 0)", args.run_dir.display());
    let _ = writeln!(text, "OpenRCX rules {}", rules_path.display());
    let _ = writeln!(
        text,
        "closed forms: w {} um, t {} um, h {} um, er {}",
        METAL1.width, METAL1.thickness, METAL1.height, METAL1.permittivity
    );
    let nodes = metal1_field.iter().chain(&poly_field).map(|p| p.nodes);
    let _ = writeln!(
        text,
        "field solve: ITF {}, ground plane under {FIELD_GROUND}, {} {} -> {:.2} um to put Metal1 at {} um, sides {} um from the pair and top {:.2} um with zero normal field, {} to {} nodes",
        itf.path.display(),
        trim.layer,
        trim.from,
        trim.to,
        METAL1.height,
        field::MARGIN,
        process.stack.top(),
        nodes.clone().min().unwrap_or(0),
        nodes.max().unwrap_or(0)
    );
    Ok((text, table_csv(&SPACINGS, &rows)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pair_names_on_the_grid() {
        assert_eq!(pair_name(0.18).unwrap(), "pair_180");
        assert_eq!(pair_name(1.0).unwrap(), "pair_1000");
        assert_eq!(pair_name(0.365).unwrap(), "pair_365");
        for spacing in [0.181, 0.0, -0.18, f64::NAN] {
            assert!(pair_name(spacing).is_err(), "{spacing}");
        }
    }
}
