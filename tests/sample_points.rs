use necrun::char::offgrid::{self, Miss};
use necrun::char::run::{arcs, simulate, Context, TABLE_NAMES};
use necrun::config::Method;
use necrun::liberty::read_pin_timing;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

struct Row {
    cell: String,
    output: String,
    table: String,
    slew: f64,
    load: f64,
}

fn rows(path: &Path) -> Vec<Row> {
    let mut reader = csv::Reader::from_path(path).unwrap();
    assert_eq!(reader.headers().unwrap(), vec!["cell", "output", "table", "slew_ns", "load_pf"], "{}", path.display());
    let mut out = Vec::new();
    for (line, record) in reader.records().enumerate() {
        let record = record.unwrap_or_else(|e| panic!("{} line {}: {e}", path.display(), line + 2));
        let number = |k: usize| record[k].parse::<f64>().ok().filter(|v| v.is_finite()).unwrap_or_else(|| panic!("{} line {}: '{}' is not a number", path.display(), line + 2, &record[k]));
        out.push(Row { cell: record[0].to_string(), output: record[1].to_string(), table: record[2].to_string(), slew: number(3), load: number(4) });
    }
    assert!(!out.is_empty(), "{} holds no row", path.display());
    out
}

fn run(command: &mut Command) {
    let output = command.output().unwrap();
    assert!(output.status.success(), "{command:?} failed:\n{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
}

/// The main job's netlist of a cell: extracted by Magic and crunched with the settings of necrun.toml
fn crunched(cell: &str, method: &Method) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sample_points").join(cell);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let necrun = env!("CARGO_BIN_EXE_necrun");
    run(Command::new(necrun).current_dir(root()).args(["extract", cell, "--out"]).arg(folder.join("extract")).arg("--run-dir").arg(folder.join("run")));
    let netlist = folder.join("crunched.spice");
    let extracted = folder.join("extract").join(format!("{cell}.spice"));
    run(Command::new(necrun).current_dir(root()).arg("crunch").arg(&extracted).args(["--tau", &method.crunch.tau, "--fill", &method.crunch.fill.to_string(), "-o"]).arg(&netlist));
    netlist
}

#[test]
fn committed_tables_hold_at_the_listed_points() {
    let method = Method::load(root()).unwrap();
    let rows = rows(&root().join("tests/cases/sample_points.csv"));
    let mut cells: Vec<&str> = rows.iter().map(|r| r.cell.as_str()).collect();
    cells.sort();
    cells.dedup();

    let mut misses: Vec<Miss> = Vec::new();
    for cell in cells {
        let netlist = crunched(cell, &method);
        let ctx = Context::at_netlist(root(), cell, "tt", "crunched", &netlist, &format!("test-sample-points-{cell}"), Some(1), false).unwrap();
        let (pct, floor) = (method.offgrid.bound_pct, method.offgrid.bound_ps * 1e-12 / ctx.time_unit());
        let library = root().join("lib/tt").join(format!("{cell}.lib"));
        for row in rows.iter().filter(|r| r.cell == cell) {
            let arc = arcs(&ctx.cell).unwrap().into_iter().find(|a| a.output == row.output).unwrap_or_else(|| panic!("{cell} has no arc to {}", row.output));
            let k = TABLE_NAMES.iter().position(|name| *name == row.table).unwrap_or_else(|| panic!("no table {}", row.table));
            let edges = simulate(&ctx, &arc, &[(row.slew, row.load)]).unwrap();
            let simulated = [edges[0].rise_delay, edges[0].fall_delay, edges[0].rise_transition, edges[0].fall_transition][k] / ctx.time_unit();

            let groups = read_pin_timing(&library, cell, &row.output).unwrap();
            let group = groups.iter().find(|g| g.related_pin == arc.related).unwrap_or_else(|| panic!("{}: no timing of {} from {}", library.display(), row.output, arc.related));
            let table = [&group.cell_rise, &group.cell_fall, &group.rise_transition, &group.fall_transition][k];
            let table = table.as_ref().unwrap_or_else(|| panic!("{}: no {} of {}", library.display(), row.table, row.output));
            let name = format!("{cell} {}/{}", row.output, row.table);
            let point = offgrid::compare(&name, table, &[(row.slew, row.load, simulated)], pct, floor).unwrap().remove(0);
            println!("{name} at slew {} ns, load {} pF: ngspice {:.3} ps, table {:.3} ps, error {:+.3} ps against {:.3} ps", row.slew, row.load, simulated * ctx.time_unit() * 1e12, point.interpolated * ctx.time_unit() * 1e12, point.error * ctx.time_unit() * 1e12, point.bound * ctx.time_unit() * 1e12);
            misses.push(point);
        }
    }
    let failing: Vec<String> = misses.iter().filter(|m| !m.passes()).map(|m| format!("{} at ({}, {}): {:.3} of its bound", m.table, m.x, m.y, m.ratio())).collect();
    assert!(failing.is_empty(), "committed tables off ngspice beyond {} % or {} ps:\n  {}", method.offgrid.bound_pct, method.offgrid.bound_ps, failing.join("\n  "));
}
