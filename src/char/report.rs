use super::offgrid::{self, Miss};
use super::run::{Characterised, Context, TABLE_NAMES};
use crate::outputs::Outputs;
use anyhow::Result;
use std::fmt::Write as _;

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
    let constraint_misses = result.constraints.as_ref().map(|c| c.offgrid.as_slice()).unwrap_or(&[]);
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
    if let Some(constraints) = &result.constraints {
        let kind = super::setuphold::Kind::of(&ctx.cell)?;
        let data = ctx.cell.data_pin().map(|p| p.name.clone()).unwrap_or_default();
        write_constraints(&outputs.path("constraints.csv")?, kind, &data, constraints)?;
    }

    outputs.write("summary.txt", summary(ctx, result))?;
    Ok(())
}

/// Every solved pair of the constraint tables, grid and off-grid, one row a figure
pub fn write_constraints(path: &std::path::Path, kind: super::setuphold::Kind, data: &str, constraints: &super::constraint::Tables) -> Result<()> {
    let mut csv = csv::Writer::from_path(path)?;
    csv.write_record(["table", "data_slew", "clock_slew", "value", "grid", "transients"])?;
    for solved in &constraints.solved {
        let on_grid = constraints.data_slews.contains(&solved.data_slew) && constraints.clock_slews.contains(&solved.clock_slew);
        for (figure, value) in solved.figures().iter().enumerate() {
            csv.write_record([
                super::constraint::table_name(kind, data, figure),
                solved.data_slew.to_string(),
                solved.clock_slew.to_string(),
                value.to_string(),
                on_grid.to_string(),
                solved.transients.to_string(),
            ])?;
        }
    }
    csv.flush()?;
    Ok(())
}

/// Worst off-grid point of each table, with its bound
pub fn summary(ctx: &Context, result: &Characterised) -> String {
    let unit_ps = ctx.header.time_unit_s * 1e12;
    let mut text = String::new();
    let _ = writeln!(text, "cell {} corner {} netlist {} with pre_layout={}", ctx.cell.name, ctx.corner.name, ctx.netlist_kind, ctx.pre_layout);
    let _ = writeln!(text, "index_1 (slew) {:?}", result.slews);
    let _ = writeln!(text, "index_2 (load) {:?}", result.loads);
    let constraint_misses = result.constraints.as_ref().map(|c| c.offgrid.as_slice()).unwrap_or(&[]);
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
    if let Some(c) = &result.constraints {
        let transients: usize = c.solved.iter().map(|s| s.transients).sum();
        let _ = writeln!(text, "constraint index_1 (data slew) {:?}", c.data_slews);
        let _ = writeln!(text, "constraint index_2 (clock slew) {:?}", c.clock_slews);
        let _ = writeln!(text, "constraint pairs {} ({} on the grid), transients {transients}, {:.1} a pair", c.solved.len(), c.data_slews.len() * c.clock_slews.len(), transients as f64 / c.solved.len().max(1) as f64);
        if let Some(median) = result.constraint_kit_median {
            let written = if super::run::constraints_written(result) { "written" } else { "left out of the written library" };
            let _ = writeln!(text, "setup and hold against the kit: {median:.2} % at the median over the kit's index, {written}");
        }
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
