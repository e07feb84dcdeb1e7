use necrun::char::timestep::{self, Figure, CLOCK_TO_Q, DATA_TO_Q, ENABLE_TO_Q, PIN_CAPACITANCE, SETUP_HOLD};
use necrun::config::Method;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Run and cache folders of one cell, emptied so that every transient is simulated
fn scratch(cell: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("timestep").join(cell);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn figures(cell: &str, ratio: f64, folder: &Path) -> Vec<Figure> {
    let netlist = timestep::netlist(root(), cell, "plain").unwrap();
    let ctx = timestep::context(root(), cell, "plain", &netlist, ratio, &Default::default(), &folder.join("run"), &folder.join("cache"), 1).unwrap();
    let (figures, times) = timestep::figures(&ctx).unwrap();
    for time in times {
        assert!(time.transients > 0, "{cell} {}: no transient was run", time.bench);
    }
    figures
}

/// The kit's plain netlist at necrun.toml's largest step and at half of it: no figure may move beyond its limit
fn holds_at_half_the_step(cell: &str, benches: &[(&str, usize)]) {
    let ratio = Method::load(root()).unwrap().solver.max_step_ratio;
    let folder = scratch(cell);
    let coarse = figures(cell, ratio, &folder);
    let fine = figures(cell, ratio / 2.0, &folder);
    for &(bench, count) in benches {
        let found = coarse.iter().filter(|f| f.bench == bench).count();
        assert_eq!(found, count, "{cell}: {found} figures of the {bench} bench");
    }
    assert_eq!(coarse.len(), benches.iter().map(|b| b.1).sum::<usize>());

    let shifts = timestep::compare(&coarse, &fine).unwrap();
    for shift in &shifts {
        println!("{cell} {}: {:e} against {:e}, moved {}", shift.name, shift.coarse, shift.fine, shift.quantity.show(shift.moved));
    }
    let misses: Vec<String> = shifts.iter().filter(|s| !s.passes()).map(|s| format!("{} moved {}", s.name, s.quantity.show(s.moved))).collect();
    assert!(misses.is_empty(), "{cell} at max_step_ratio {ratio} against half of it:\n  {}", misses.join("\n  "));
}

#[test]
fn flop_figures_hold_at_half_the_step() {
    // Q and Q_N at two points, four figures each; two captures at two points; three pins, two edges, two slews
    holds_at_half_the_step("sg13g2_dfrbp_1", &[(CLOCK_TO_Q, 16), (SETUP_HOLD, 4), (PIN_CAPACITANCE, 12)]);
}

#[test]
fn latch_figures_hold_at_half_the_step() {
    holds_at_half_the_step("sg13g2_dllrq_1", &[(ENABLE_TO_Q, 8), (DATA_TO_Q, 8), (SETUP_HOLD, 4), (PIN_CAPACITANCE, 12)]);
}
