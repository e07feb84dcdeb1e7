use crate::liberty::{self, Table};
use crate::report::{self, Histogram};
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, clap::Args)]
pub struct KitCompareArgs {
    /// signoff's comparison with the kit, models/reference.CORNER.csv of its run folder
    pub reference: PathBuf,
    #[arg(long, default_value = "build/kit-compare")]
    pub out: PathBuf,
}

/// One constraint entry of signoff's comparison
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub timing_type: String,
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

/// The setup and hold rows of signoff's reference CSV. Delay and slew rows are passed over; a
/// row that does not parse fails the read, and so does a file without a constraint row.
pub fn read(path: &Path) -> Result<Vec<Entry>> {
    let mut reader = csv::Reader::from_path(path).with_context(|| format!("cannot read {}", path.display()))?;
    let headers = reader.headers()?.clone();
    let column = |name: &str| headers.iter().position(|h| h == name).ok_or_else(|| anyhow!("{}: no column {name}", path.display()));
    let (cell, timing_type, table, own, kit) = (column("cell")?, column("timing_type")?, column("table")?, column("own_ps")?, column("kit_ps")?);
    let mut entries = Vec::new();
    for (line, record) in reader.records().enumerate() {
        let record = record.with_context(|| format!("{}: line {}", path.display(), line + 2))?;
        let field = |k: usize| record.get(k).ok_or_else(|| anyhow!("{}: line {} is short", path.display(), line + 2));
        let kind = field(timing_type)?;
        if !(kind.starts_with("setup_") || kind.starts_with("hold_")) {
            continue;
        }
        let number = |k: usize| -> Result<f64> {
            let text = field(k)?;
            text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| anyhow!("{}: line {}: '{text}' is not a number", path.display(), line + 2))
        };
        entries.push(Entry { cell: field(cell)?.to_string(), timing_type: kind.to_string(), table: field(table)?.to_string(), own_ps: number(own)?, kit_ps: number(kit)? });
    }
    if entries.is_empty() {
        bail!("{} holds no setup or hold row; the library it judged has no constraint", path.display());
    }
    Ok(entries)
}

/// Median of |own - kit| / |kit| in percent; a kit entry of 0 has no relative error and fails
pub fn median_pct(entries: &[&Entry]) -> Result<f64> {
    let mut errors = Vec::new();
    for e in entries {
        if e.kit_ps == 0.0 {
            bail!("{} {} {}: a kit entry of 0 has no relative error", e.cell, e.timing_type, e.table);
        }
        errors.push(((e.own_ps - e.kit_ps) / e.kit_ps).abs() * 100.0);
    }
    median(errors)
}

/// Median of relative errors in percent; an empty list or an error that is not a number fails
pub fn median(mut values: Vec<f64>) -> Result<f64> {
    if values.is_empty() {
        bail!("no entries to compare");
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("an error of {bad} is not a number");
    }
    values.sort_by(f64::total_cmp);
    let n = values.len();
    Ok(if n % 2 == 1 { values[n / 2] } else { 0.5 * (values[n / 2 - 1] + values[n / 2]) })
}

pub fn run(args: &KitCompareArgs) -> Result<()> {
    let entries = read(&args.reference)?;
    let mut cells: Vec<&str> = entries.iter().map(|e| e.cell.as_str()).collect();
    cells.sort();
    cells.dedup();

    let mut text = String::new();
    let _ = writeln!(text, "setup and hold against the kit, from {}", args.reference.display());
    let mut histograms: Vec<Histogram> = Vec::new();
    for cell in &cells {
        for kind in ["setup", "hold"] {
            let chosen: Vec<&Entry> = entries.iter().filter(|e| e.cell == *cell && e.timing_type.starts_with(kind)).collect();
            if chosen.is_empty() {
                continue;
            }
            let differences: Vec<f64> = chosen.iter().map(|e| e.own_ps - e.kit_ps).collect();
            let edges = report::symmetric_edges(&differences, 10)?;
            let h = report::histogram(&format!("{cell} {kind}, ours less the kit's"), &differences, &edges)?;
            let mut sorted = differences.clone();
            sorted.sort_by(f64::total_cmp);
            let _ = writeln!(
                text,
                "{cell} {kind}: {} entries, median error {:.2} %, difference from {:+.1} to {:+.1} ps, median {:+.1} ps",
                chosen.len(),
                median_pct(&chosen)?,
                sorted[0],
                sorted[sorted.len() - 1],
                sorted[sorted.len() / 2]
            );
            histograms.push(h);
        }
        let all: Vec<&Entry> = entries.iter().filter(|e| e.cell == *cell).collect();
        let _ = writeln!(text, "{cell}: median error of setup and hold {:.2} %", median_pct(&all)?);
    }
    let everything: Vec<&Entry> = entries.iter().collect();
    let _ = writeln!(text, "all cells: median error {:.2} % over {} entries", median_pct(&everything)?, everything.len());
    for h in &histograms {
        text.push('\n');
        text.push_str(&report::text(h, 40));
    }

    std::fs::create_dir_all(&args.out).with_context(|| format!("cannot create {}", args.out.display()))?;
    std::fs::write(args.out.join("summary.txt"), &text)?;
    report::write_csv(&args.out.join("histograms.csv"), &histograms)?;
    report::write_png(&args.out.join("histograms.png"), "Setup and hold against the kit's tables", &histograms)?;
    print!("{text}");
    println!("wrote {}", args.out.display());
    Ok(())
}

/// The specification's bounds on the median error against the kit of a plain netlist and of an extracted one
pub const PLAIN_MEDIAN_PCT: f64 = 25.0;
pub const EXTRACTED_MEDIAN_PCT: f64 = 10.0;

/// The kit's four constraint tables of a data pin against its clock, in the order of our figures:
/// setup of the rising and falling data edge, then hold of the falling and rising one
pub fn kit_tables(liberty_path: &Path, cell: &str, data: &str, clock: &str, (setup, hold): (&str, &str)) -> Result<[Table; 4]> {
    let timing = liberty::read_pin_timing(liberty_path, cell, data)?;
    let group = |timing_type: &str| {
        let found: Vec<_> = timing.iter().filter(|g| g.timing_type == timing_type && g.related_pin == clock && g.when.is_none()).collect();
        match found.as_slice() {
            [one] => Ok(*one),
            other => Err(anyhow!("the kit's {} has {} {timing_type} groups of {data} against {clock} without a condition", cell, other.len())),
        }
    };
    let (s, h) = (group(setup)?, group(hold)?);
    let table = |t: &Option<Table>, what: &str| t.clone().ok_or_else(|| anyhow!("the kit's {} has no {what}", cell));
    Ok([
        table(&s.rise_constraint, "setup rise_constraint")?,
        table(&s.fall_constraint, "setup fall_constraint")?,
        table(&h.fall_constraint, "hold fall_constraint")?,
        table(&h.rise_constraint, "hold rise_constraint")?,
    ])
}

/// Median of |ours - kit| / |kit| in percent over every entry
pub fn median_error_pct(ours: &[Table; 4], kit: &[Table; 4]) -> Result<f64> {
    median(relative_errors_pct(ours, kit)?)
}

/// |ours - kit| / |kit| in percent at every entry of four pairs of tables on the same index
pub fn relative_errors_pct(ours: &[Table; 4], kit: &[Table; 4]) -> Result<Vec<f64>> {
    let mut errors = Vec::new();
    for (a, b) in ours.iter().zip(kit) {
        if a.index_1 != b.index_1 || a.index_2 != b.index_2 {
            bail!("tables on different indexes cannot be compared entry by entry");
        }
        for (row_a, row_b) in a.values.iter().zip(&b.values) {
            for (x, y) in row_a.iter().zip(row_b) {
                if *y == 0.0 {
                    bail!("a kit entry of 0 has no relative error");
                }
                errors.push(((x - y) / y).abs() * 100.0);
            }
        }
    }
    Ok(errors)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: [[f64; 2]; 2]) -> Table {
        Table { index_1: vec![0.1, 0.5], index_2: vec![0.1, 0.5], values: values.iter().map(|r| r.to_vec()).collect() }
    }

    #[test]
    fn median_in_both_orders_and_of_garbled_lists() {
        assert_eq!(median(vec![3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(vec![1.0, 2.0, 3.0, 10.0]).unwrap(), 2.5);
        assert_eq!(median(vec![10.0, 3.0, 2.0, 1.0]).unwrap(), 2.5);
        assert!(median(Vec::new()).is_err());
        assert!(median(vec![1.0, f64::NAN]).unwrap_err().to_string().contains("not a number"));
        assert!(median(vec![f64::INFINITY]).is_err());
    }

    #[test]
    fn median_of_relative_errors() {
        let kit = [table([[0.1, 0.2], [0.3, 0.4]]), table([[0.1, -0.2], [0.3, 0.4]]), table([[1.0, 1.0], [1.0, 1.0]]), table([[1.0, 1.0], [1.0, 1.0]])];
        let mut ours = kit.clone();
        ours[0].values[0][0] = 0.11; // 10 %
        ours[1].values[0][1] = -0.26; // 30 %, of a negative entry
        assert!((median_error_pct(&ours, &kit).unwrap() - 0.0).abs() < 1e-12, "14 of 16 entries agree");
        for k in [2, 3] {
            for row in ours[k].values.iter_mut() {
                row[0] = 1.2;
                row[1] = 1.2;
            }
        }
        // eight entries at 20 %, two at 10 and 30 %, six at 0: the median is the mean of 20 and 20
        assert!((median_error_pct(&ours, &kit).unwrap() - 20.0).abs() < 1e-9);
    }

    #[test]
    fn median_refuses_other_indexes_and_zero_entries() {
        let kit = [table([[0.1, 0.2], [0.3, 0.4]]), table([[0.1, 0.2], [0.3, 0.4]]), table([[0.1, 0.2], [0.3, 0.4]]), table([[0.1, 0.2], [0.3, 0.4]])];
        let mut other = kit.clone();
        other[3].index_2 = vec![0.1, 0.6];
        assert!(median_error_pct(&other, &kit).is_err());
        let mut zero = kit.clone();
        zero[1].values[1][1] = 0.0;
        assert!(median_error_pct(&kit, &zero).is_err());
    }

    fn write(name: &str, text: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test/kitcompare");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    const HEAD: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

    #[test]
    fn constraint_rows_only() {
        let path = write(
            "rows.csv",
            &format!("{HEAD}c,CLK-Q,rising_edge,cell_rise,0 0,300,290\nc,CLK-D,setup_rising,rise_constraint,0 0,110,100\nc,CLK-D,hold_rising,fall_constraint,0 0,-45,-50\nc,CLK-D,hold_rising,rise_constraint,0 1,-30,-20\n"),
        );
        let entries = read(&path).unwrap();
        assert_eq!(entries.len(), 3);
        let refs: Vec<&Entry> = entries.iter().collect();
        // 10 %, 10 % and 50 %: the median is 10 % in either order
        assert!((median_pct(&refs).unwrap() - 10.0).abs() < 1e-9);
        let reversed: Vec<&Entry> = entries.iter().rev().collect();
        assert!((median_pct(&reversed).unwrap() - 10.0).abs() < 1e-9);
    }

    #[test]
    fn garbled_missing_or_empty_input_fails() {
        assert!(read(&write("garbled.csv", &format!("{HEAD}c,CLK-D,setup_rising,rise_constraint,0 0,abc,100\n"))).is_err());
        assert!(read(&write("short.csv", "cell,arc,timing_type,table,index,own_ps\n")).is_err());
        assert!(read(&write("delays.csv", &format!("{HEAD}c,CLK-Q,rising_edge,cell_rise,0 0,300,290\n"))).is_err());
        assert!(read(Path::new("build/test/kitcompare/nokit.csv")).is_err());
        let zero = Entry { cell: "c".into(), timing_type: "setup_rising".into(), table: "rise_constraint".into(), own_ps: 1.0, kit_ps: 0.0 };
        assert!(median_pct(&[&zero]).is_err());
    }
}
