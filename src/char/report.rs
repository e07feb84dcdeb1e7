use super::constraint::{self, Tables};
use super::context::Context;
use super::offgrid::{self, Miss};
use super::run::{Characterised, PinConstraints, TABLE_NAMES};
use super::setuphold::Kind;
use crate::kitcompare::EXTRACTED_MEDIAN_PCT;
use crate::liberty::Table;
use crate::outputs::Outputs;
use anyhow::{anyhow, Result};
use std::fmt::Write as _;
use std::path::Path;

/// CSV files and a summary of one characterisation, claimed in its output folder build/char/CELL/CORNER/NETLIST
pub fn write(ctx: &Context, result: &Characterised, outputs: &mut Outputs) -> Result<()> {
    let unit_ps = ctx.header.time_unit_s * 1e12;

    // GRID
    let mut grid = csv::Writer::from_path(outputs.path("grid.csv")?)?;
    grid.write_record(["output", "table", "slew", "load", "value"])?;
    for (arc, tables) in &result.tables {
        let label = arc.label();
        for (name, table) in TABLE_NAMES.iter().zip(tables) {
            for (i, slew) in table.index_1.iter().enumerate() {
                for (j, load) in table.index_2.iter().enumerate() {
                    grid.write_record([label.as_str(), name, &slew.to_string(), &load.to_string(), &table.values[i][j].to_string()])?;
                }
            }
        }
    }
    grid.flush()?;

    // OFF-GRID POINTS
    let mut off = csv::Writer::from_path(outputs.path("offgrid.csv")?)?;
    off.write_record(["table", "index_1", "index_2", "simulated", "interpolated", "error_ps", "bound_ps", "pass"])?;
    let constraint_misses = result.constraints.iter().flat_map(|p| &p.tables.offgrid);
    for miss in result.offgrid.iter().chain(constraint_misses) {
        off.write_record([
            miss.table.clone(),
            miss.x.to_string(),
            miss.y.to_string(),
            miss.simulated.to_string(),
            miss.interpolated.to_string(),
            format!("{:.4}", miss.error * unit_ps),
            format!("{:.4}", miss.bound * unit_ps),
            miss.passes().to_string(),
        ])?;
    }
    off.flush()?;

    // CAPACITANCE
    let mut caps = csv::Writer::from_path(outputs.path("pincap.csv")?)?;
    caps.write_record(["pin", "rise_ff", "fall_ff"])?;
    for (pin, cap) in &result.caps {
        caps.write_record([pin.clone(), format!("{:.5}", cap.rise * 1e15), format!("{:.5}", cap.fall * 1e15)])?;
    }
    caps.flush()?;

    // SETUP AND HOLD
    if !result.constraints.is_empty() {
        let pins: Vec<&Tables> = result.constraints.iter().map(|p| &p.tables).collect();
        write_constraints(&outputs.path("constraints.csv")?, Kind::of(&ctx.cell)?, &pins)?;
    }

    outputs.write("summary.txt", summary(ctx, result))?;
    Ok(())
}

/// Every solved pair of the constraint tables of each pin, grid and off-grid, one row a figure
pub fn write_constraints(path: &std::path::Path, kind: Kind, pins: &[&Tables]) -> Result<()> {
    let mut csv = csv::Writer::from_path(path)?;
    csv.write_record(["pin", "table", "data_slew", "clock_slew", "value", "grid", "transients"])?;
    for constraints in pins {
        let data = constraints.pin.as_str();
        for solved in &constraints.solved {
            let on_grid = constraints.data_slews.contains(&solved.data_slew) && constraints.clock_slews.contains(&solved.clock_slew);
            for (figure, value) in solved.figures().iter().enumerate() {
                csv.write_record([
                    data.to_string(),
                    super::constraint::table_name(kind, data, figure),
                    solved.data_slew.to_string(),
                    solved.clock_slew.to_string(),
                    value.to_string(),
                    on_grid.to_string(),
                    solved.transients.to_string(),
                ])?;
            }
        }
    }
    csv.flush()?;
    Ok(())
}

/// The four tables of one pin from a constraints.csv at the kit's grid points. Columns are found
/// by name, and a line that does not read fails whichever pin it holds.
pub fn constraints_at(path: &Path, kind: Kind, data: &str, kit: &[Table; 4]) -> Result<[Table; 4]> {
    let mut reader = csv::Reader::from_path(path).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    let headers = reader.headers().map_err(|e| anyhow!("{}: {e}", path.display()))?.clone();
    let column = |name: &str| headers.iter().position(|h| h == name).ok_or_else(|| anyhow!("{}: no column {name}", path.display()));
    let (pin, table, data_slew, clock_slew, value) = (column("pin")?, column("table")?, column("data_slew")?, column("clock_slew")?, column("value")?);
    let mut values: Vec<(String, f64, f64, f64)> = Vec::new();
    for (line, record) in reader.records().enumerate() {
        let record = record.map_err(|e| anyhow!("{}: {e}", path.display()))?;
        let field = |k: usize| record.get(k).ok_or_else(|| anyhow!("{}: line {} is short", path.display(), line + 2));
        let number = |k: usize| -> Result<f64> {
            let text = field(k)?;
            text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| anyhow!("{}: line {}: '{text}' is not a number", path.display(), line + 2))
        };
        let row = (field(table)?.to_string(), number(data_slew)?, number(clock_slew)?, number(value)?);
        if field(pin)? == data {
            values.push(row);
        }
    }
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
    let mut out = Vec::new();
    for (figure, k) in kit.iter().enumerate() {
        let name = constraint::table_name(kind, data, figure);
        let mut rows = Vec::new();
        for &d in &k.index_1 {
            let mut row = Vec::new();
            for &c in &k.index_2 {
                let v = values.iter().find(|v| v.0 == name && near(v.1, d) && near(v.2, c)).ok_or_else(|| anyhow!("{}: no {name} at data slew {d} and clock slew {c}", path.display()))?;
                row.push(v.3);
            }
            rows.push(row);
        }
        out.push(Table { index_1: k.index_1.clone(), index_2: k.index_2.clone(), values: rows });
    }
    Ok([out[0].clone(), out[1].clone(), out[2].clone(), out[3].clone()])
}

/// Worst off-grid point of each table, with its bound
pub fn summary(ctx: &Context, result: &Characterised) -> String {
    let unit_ps = ctx.header.time_unit_s * 1e12;
    let mut text = String::new();
    let _ = writeln!(text, "cell {} corner {} netlist {} with pre_layout={}", ctx.cell.name, ctx.corner.name, ctx.netlist_kind, ctx.pre_layout);
    let _ = writeln!(text, "index_1 (slew) {:?}", result.slews);
    let _ = writeln!(text, "index_2 (load) {:?}", result.loads);
    let constraint_misses = result.constraints.iter().flat_map(|p| &p.tables.offgrid);
    let all: Vec<Miss> = result.offgrid.iter().chain(constraint_misses).cloned().collect();
    let mut names: Vec<&str> = all.iter().map(|m| m.table.as_str()).collect();
    names.dedup();
    let width = names.iter().map(|n| n.len()).max().unwrap_or(0).max(22);
    let _ = writeln!(text, "{:<width$} {:>9} {:>9} {:>10} {:>9}", "table", "index_1", "index_2", "error_ps", "bound_ps");
    for name in names {
        let of_table: Vec<Miss> = all.iter().filter(|m| m.table == name).cloned().collect();
        let constraint = name.ends_with("_constraint");
        match offgrid::worst(&of_table) {
            // a constraint point that passes is known only to lie inside its bound
            Some(_) if constraint && of_table.iter().all(Miss::passes) => {
                let _ = writeln!(text, "{:<width$} all {} points inside the interpolation plus or minus their bound", name, of_table.len());
            }
            Some(worst) => {
                let _ = writeln!(text, "{:<width$} {:>9.4} {:>9.4} {:>+10.3} {:>9.3}{}", name, worst.x, worst.y, worst.error * unit_ps, worst.bound * unit_ps, if worst.passes() { "" } else { "  MISS" });
            }
            None => {}
        }
    }
    for pin in &result.constraints {
        let c = &pin.tables;
        let transients: usize = c.solved.iter().map(|s| s.transients).sum();
        let cold: usize = c.solved.iter().map(|s| s.cold).sum();
        let _ = writeln!(text, "constraint index_1 (data slew) of {} {:?}", c.pin, c.data_slews);
        let _ = writeln!(text, "constraint index_2 (clock slew) of {} {:?}", c.pin, c.clock_slews);
        let _ = writeln!(text, "constraint pairs of {} {} ({} on the grid), transients {transients}, {:.1} a pair; the anchor and a bisection of both whole rays would take {:.1} a pair", c.pin, c.solved.len(), c.data_slews.len() * c.clock_slews.len(), transients as f64 / c.solved.len().max(1) as f64, cold as f64 / c.solved.len().max(1) as f64);
    }
    for line in constraint_verdicts(&result.constraints, unit_ps) {
        let _ = writeln!(text, "{line}");
    }
    for (pin, cap) in &result.caps {
        let _ = writeln!(text, "capacitance {pin}: rise {:.4} fF, fall {:.4} fF", cap.rise * 1e15, cap.fall * 1e15);
    }
    let c = &result.crosscheck;
    let _ = writeln!(
        text,
        "crosscheck {} at slew {} load {}: necrun {:.4} ps, ngspice meas {:.4} ps, difference {:+.4} ps",
        c.output,
        c.slew,
        c.load,
        c.necrun_s * 1e12,
        c.meas_s * 1e12,
        c.difference_ps()
    );
    let _ = writeln!(text, "transients {}", ctx.engine.transient_count());
    text
}

/// One line for each data pin (written or left out, its median against the kit and its off-grid
/// check) and one for the whole cell; nothing when setup and hold were not asked for
pub fn constraint_verdicts(pins: &[PinConstraints], unit_ps: f64) -> Vec<String> {
    let mut lines = Vec::new();
    if pins.is_empty() {
        return lines;
    }
    for pin in pins {
        let verdict = if pin.written() { "written" } else { "left out" };
        let median = match pin.kit_median() {
            Ok(m) if m <= EXTRACTED_MEDIAN_PCT => format!("{m:.2} % from the kit's tables at the median (bound {EXTRACTED_MEDIAN_PCT} %)"),
            Ok(m) => format!("{m:.2} % from the kit's tables at the median, over the bound of {EXTRACTED_MEDIAN_PCT} %"),
            Err(reason) => format!("not compared with the kit: {reason}"),
        };
        // a constraint point that passes is known only to lie inside the interpolation plus or minus its bound
        let misses = &pin.tables.offgrid;
        let offgrid = match offgrid::worst(misses) {
            None => "no off-grid point".to_string(),
            Some(_) if pin.passes_offgrid() => format!("all {} off-grid points inside the interpolation plus or minus their bound", misses.len()),
            Some(worst) => format!("off-grid worst {}, MISS", super::run::describe_miss(worst, unit_ps)),
        };
        lines.push(format!("setup and hold of {} against {}: {verdict}, {median}, {offgrid}", pin.pin(), pin.clock));
    }
    let written: Vec<&str> = pins.iter().filter(|p| p.written()).map(PinConstraints::pin).collect();
    let left_out: Vec<&str> = pins.iter().filter(|p| !p.written()).map(PinConstraints::pin).collect();
    let list = |names: &[&str]| if names.is_empty() { "none".to_string() } else { names.join(", ") };
    let cell = match super::run::cell_kit_median(pins) {
        Ok(m) if pins.len() == 1 => format!("{m:.2} % from the kit's tables at the median over every entry of its one pin"),
        Ok(m) => format!("{m:.2} % from the kit's tables at the median over every entry of its {} pins", pins.len()),
        Err(reason) => format!("not compared with the kit ({reason})"),
    };
    lines.push(format!("setup and hold of the cell: {cell}; written {}, left out {}", list(&written), list(&left_out)));
    lines
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::constraint::Solved;
    use std::path::PathBuf;

    fn tables(pin: &str, offset: f64) -> Tables {
        let index = vec![0.1, 0.5];
        let solved: Vec<Solved> = [(0.1, 0.1), (0.1, 0.5), (0.5, 0.1), (0.5, 0.5), (0.3, 0.3)]
            .iter()
            .map(|&(d, c)| Solved { data_slew: d, clock_slew: c, setup: [offset + d, offset + c], hold: [offset - d, offset - c], beyond: [0.0; 4], transients: 7, cold: 29 })
            .collect();
        let table = Table { index_1: index.clone(), index_2: index.clone(), values: vec![vec![0.0; 2]; 2] };
        Tables { pin: pin.into(), data_slews: index.clone(), clock_slews: index, tables: [table.clone(), table.clone(), table.clone(), table], offgrid: Vec::new(), solved }
    }

    #[test]
    fn constraints_csv_names_the_pin_of_every_row() {
        let folder = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-report");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("constraints.csv");
        write_constraints(&path, Kind::Flop, &[&tables("D", 0.0), &tables("SCE", 1.0)]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "pin,table,data_slew,clock_slew,value,grid,transients");
        assert_eq!(lines.len(), 1 + 2 * 5 * 4);
        assert_eq!(lines[1], "D,D/setup_rising/rise_constraint,0.1,0.1,0.1,true,7");
        assert_eq!(lines[20], "D,D/hold_rising/rise_constraint,0.3,0.3,-0.3,false,7");
        assert_eq!(lines[21], "SCE,SCE/setup_rising/rise_constraint,0.1,0.1,1.1,true,7");

        // read back as necrun contour --plain reads it
        let grid = Table { index_1: vec![0.1, 0.5], index_2: vec![0.1, 0.5], values: vec![vec![1.0; 2]; 2] };
        let kit = [grid.clone(), grid.clone(), grid.clone(), grid];
        let sce = constraints_at(&path, Kind::Flop, "SCE", &kit).unwrap();
        assert_eq!(sce[1].values, [[1.1, 1.5], [1.1, 1.5]]);
        let d = constraints_at(&path, Kind::Flop, "D", &kit).unwrap();
        assert_eq!(d[2].values, [[-0.1, -0.1], [-0.5, -0.5]]);
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    #[test]
    fn constraints_of_one_pin_from_the_csv() {
        let grid = Table { index_1: vec![0.1, 0.5], index_2: vec![0.1, 0.5], values: vec![vec![1.0, 1.0], vec![1.0, 1.0]] };
        let kit = [grid.clone(), grid.clone(), grid.clone(), grid];
        let scd = constraints_at(&case("constraints_two_pins.csv"), Kind::Flop, "SCD", &kit).unwrap();
        assert_eq!(scd[2].values, [[1.3, 1.301], [1.31, 1.311]]);
        let d = constraints_at(&case("constraints_two_pins.csv"), Kind::Flop, "D", &kit).unwrap();
        assert_eq!(d[0].values, [[0.1, 0.101], [0.11, 0.111]]);
        assert_eq!(d[3].values, [[0.4, 0.401], [0.41, 0.411]]);

        let message = |file: &str, pin: &str| format!("{:#}", constraints_at(&case(file), Kind::Flop, pin, &kit).unwrap_err());
        assert!(message("constraints_two_pins.csv", "SCE").contains("no SCE/setup_rising/rise_constraint at data slew 0.1"));
        assert!(message("constraints_without_pin.csv", "D").contains("no column pin"));
        assert!(message("constraints_garbled.csv", "D").contains("line 36: '1.3x' is not a number"), "a garbled line of another pin fails too");
        assert!(!message("nokit.csv", "D").is_empty());
    }
}
