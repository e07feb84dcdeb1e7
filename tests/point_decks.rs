mod common;

use common::{root, scratch, with_allowance};
use necrun::char::constraint::Settings;
use necrun::char::run::Context;
use necrun::char::setuphold::{self, Kind, Skews, Target};
use necrun::config::Method;
use necrun::kit::{Kit, KIT};
use necrun::measure::crossings;
use necrun::spice::{Bench, Engine, EngineConfig, MeasureError, Outcome, Point, SolverOptions, Waves};
use std::path::Path;
use std::process::Command;

// HELPERS

fn plain_engine(name: &str) -> Engine {
    common::plain_engine("point_decks", name)
}

fn rc_bench() -> Bench {
    let deck = std::fs::read_to_string(root().join("tests/cases/engine_rc.cir")).unwrap();
    Bench { key: "rc/tt:point decks".into(), corner: "tt".into(), deck }
}

/// The RC bench at 2 kohm and the given capacitance
fn rc_point(label: &str, capacitance: &str) -> Point {
    Point {
        label: label.into(),
        alters: vec![format!("alter c1 = {capacitance}"), "alter r1 = 2k".into()],
        tstep: 1e-12,
        tstop: 3e-9,
        vectors: vec!["time".into(), "v(out)".into(), "rusage:traniter".into(), "elapsed:tran".into()],
    }
}

/// Crossings of v(out) at 0.5 V
fn out_crossings(_: &Point, waves: &Waves) -> Result<Vec<f64>, MeasureError> {
    let time = waves.get("time").ok_or_else(|| MeasureError::Error("no time".into()))?;
    let out = waves.get("v(out)").ok_or_else(|| MeasureError::Error("no v(out)".into()))?;
    Ok(crossings(time, out, 0.5, 0.0).into_iter().map(|(t, _)| t).collect())
}

/// Runs `ngspice -b` on a point deck in its worker folder and reads back the columns that its
/// wrdata line wrote. A missing program, a failed run and a run that leaves no data all fail.
fn rerun(program: &str, folder: &Path, deck: &Path, environment: &[(&str, String)]) -> Result<Vec<(String, Vec<f64>)>, String> {
    let text = std::fs::read_to_string(deck).map_err(|e| format!("cannot read {}: {e}", deck.display()))?;
    let data = text
        .lines()
        .find_map(|line| line.strip_prefix("wrdata "))
        .and_then(|rest| rest.split_whitespace().next())
        .map(|name| folder.join(name))
        .ok_or_else(|| format!("{} has no wrdata line", deck.display()))?;
    let _ = std::fs::remove_file(&data);

    let output = Command::new(program)
        .arg("-b")
        .arg(deck)
        .current_dir(folder)
        .envs(environment.iter().map(|(name, value)| (*name, value.as_str())))
        .output()
        .map_err(|e| format!("cannot start {program}: {e}"))?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        return Err(format!("{program} -b {} failed: {printed}", deck.display()));
    }
    let written = std::fs::read_to_string(&data).map_err(|e| format!("{program} wrote no data to {}: {e}\n{printed}", data.display()))?;

    // COLUMNS
    let mut lines = written.lines();
    let names: Vec<String> = lines.next().ok_or_else(|| format!("{} is empty", data.display()))?.split_whitespace().map(str::to_string).collect();
    let mut columns: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    for line in lines {
        let values: Vec<f64> = line.split_whitespace().map(|word| word.parse::<f64>().map_err(|e| format!("{}: `{line}`: {e}", data.display()))).collect::<Result<_, _>>()?;
        if values.len() != names.len() {
            return Err(format!("{}: `{line}` has {} values for {} names", data.display(), values.len(), names.len()));
        }
        for (column, value) in columns.iter_mut().zip(values) {
            column.push(value);
        }
    }
    if columns.first().is_none_or(|column| column.is_empty()) {
        return Err(format!("{} holds no rows", data.display()));
    }
    Ok(names.into_iter().zip(columns).collect())
}

fn column<'a>(columns: &'a [(String, Vec<f64>)], name: &str) -> &'a [f64] {
    columns.iter().rev().find(|(found, _)| found == name).map(|(_, values)| values.as_slice()).unwrap_or_else(|| panic!("no column {name}"))
}

fn kit_environment() -> Vec<(&'static str, String)> {
    let kit = Kit::from_env().unwrap();
    let pdk_root = kit.root.parent().unwrap().display().to_string();
    vec![("PDK_ROOT", pdk_root), ("PDK", KIT.to_string())]
}

// DECKS OF THE POINTS RUN

#[test]
fn every_point_run_leaves_a_deck_and_a_cache_hit_none() {
    let engine = plain_engine("written");
    let points = [rc_point("2k 0.5p", "0.5p"), rc_point("2k/0.4p", "0.4p")];
    let outcomes = engine.run(&rc_bench(), &points, "crossings", out_crossings);
    assert!(outcomes.iter().all(|outcome| matches!(outcome, Outcome::Pass(_))), "{outcomes:?}");

    let folder = engine.config.run_dir.join("w0/points");
    for (name, capacitance) in [("rc_tt_point_decks.2k_0.5p.cir", "0.5p"), ("rc_tt_point_decks.2k_0.4p.cir", "0.4p")] {
        let text = std::fs::read_to_string(folder.join(name)).unwrap_or_else(|e| panic!("{name}: {e}"));
        assert!(text.starts_with("RC low pass driven by a 1 fs step\n"), "{text}");
        assert!(text.contains(&format!("\nalter c1 = {capacitance}\nalter r1 = 2k\ntran 1e-12 3e-9 0 1e-12\n")), "{text}");
        assert!(text.contains("wrdata points/rc_tt_point_decks."), "{text}");
        assert!(!text.contains("rusage") && !text.contains("elapsed"), "{text}");
    }

    std::fs::remove_dir_all(&folder).unwrap();
    let again = engine.run(&rc_bench(), &points, "crossings", out_crossings);
    assert_eq!(again, outcomes);
    assert_eq!(engine.transient_count(), 2);
    assert!(!folder.exists(), "a cache hit wrote a point deck");
}

#[test]
fn unwritable_point_deck_is_logged_and_the_point_runs() {
    let engine = plain_engine("unwritable");
    std::fs::create_dir_all(engine.config.run_dir.join("w0")).unwrap();
    std::fs::write(engine.config.run_dir.join("w0/points"), "a file where the folder goes\n").unwrap();
    let outcomes = engine.run(&rc_bench(), &[rc_point("p", "0.5p")], "crossings", out_crossings);
    assert!(matches!(outcomes[0], Outcome::Pass(_)), "{outcomes:?}");
    let log = std::fs::read_to_string(engine.worker_log(0)).unwrap();
    assert!(log.contains("cannot write") && log.contains("rc_tt_point_decks.p.cir"), "{log}");
}

#[test]
fn plain_point_deck_reruns_by_hand() {
    let engine = plain_engine("plain-rerun");
    let outcomes = engine.run(&rc_bench(), &[rc_point("p", "0.5p")], "crossings", out_crossings);
    let Outcome::Pass(engine_crossings) = &outcomes[0] else { panic!("{outcomes:?}") };
    let folder = engine.config.run_dir.join("w0");
    let columns = rerun("ngspice", &folder, &folder.join("points/rc_tt_point_decks.p.cir"), &[]).unwrap();
    let time = column(&columns, "time");
    let hand: Vec<f64> = crossings(time, column(&columns, "v(out)"), 0.5, 0.0).into_iter().map(|(t, _)| t).collect();
    assert_eq!(hand.len(), engine_crossings.len());
    assert!(!hand.is_empty());
    for (a, b) in hand.iter().zip(engine_crossings) {
        assert!((a - b).abs() < 0.1e-12, "{a:e} s by hand, {b:e} s in the engine");
    }
}

#[test]
fn rerun_fails_without_the_program_or_its_data() {
    let engine = plain_engine("rerun-fails");
    engine.run(&rc_bench(), &[rc_point("p", "0.5p")], "crossings", out_crossings);
    let folder = engine.config.run_dir.join("w0");
    let deck = folder.join("points/rc_tt_point_decks.p.cir");
    let missing = rerun("nokit-ngspice", &folder, &deck, &[]).unwrap_err();
    assert!(missing.contains("cannot start nokit-ngspice"), "{missing}");

    // the same deck with its wrdata sent to a folder that does not exist
    let text = std::fs::read_to_string(&deck).unwrap().replace("wrdata points/", "wrdata nowhere/");
    let silent = folder.join("points/silent.cir");
    std::fs::write(&silent, text).unwrap();
    let no_data = rerun("ngspice", &folder, &silent, &[]).unwrap_err();
    assert!(no_data.contains("wrote no data"), "{no_data}");

    let garbled = folder.join("points/garbled.cir");
    std::fs::write(&garbled, "no wrdata here\n.end\n").unwrap();
    assert!(rerun("ngspice", &folder, &garbled, &[]).unwrap_err().contains("no wrdata line"));
}

// SETUP-HOLD POINT ON THE EXTRACTED NETLIST

/// One setup-hold point of the extracted sg13g2_dfrbp_1, run by the engine and again by the ngspice
/// program from its point deck. The point moves both data edges off the anchor and sets another
/// load than the bench, and the largest step is a fifth of the print step, so a lost alter or a
/// lost TMAX moves Q.
#[test]
fn setup_hold_point_reruns_by_hand() {
    let netlist = scratch("point_decks", "sg13g2_dfrbp_1.spice");
    std::fs::write(&netlist, with_allowance("crunch_dfrbp_1_magic.spice")).unwrap();
    let base = root().join("build/test/point_decks/setup-hold");
    let _ = std::fs::remove_dir_all(&base);
    let method = Method::load(root()).unwrap();
    let solver = SolverOptions { max_step_ratio: 0.2, ..method.solver.clone() };
    let mut config = EngineConfig::for_job(&base, "setup-hold", 1, solver).unwrap();
    config.cache_dir = base.join("cache");
    let ctx = Context::on_engine(root(), method, "sg13g2_dfrbp_1", "tt", "full", &netlist, config).unwrap();

    // BENCH AND POINT
    let settings = Settings::of(&ctx).unwrap();
    let target = Target::of_cell(&ctx.cell).unwrap();
    let kind = Kind::of(&ctx.cell).unwrap();
    let vdd = ctx.corner.vdd;
    let slew = ctx.header.constraint_index_1[1] * ctx.time_unit();
    let frame = setuphold::frame(kind, &ctx.thresholds, vdd, slew, slew, settings.load, settings.anchor, settings.pushout);
    let deck = ctx.deck("setup and hold of sg13g2_dfrbp_1 at D, observed at Q");
    let bench = setuphold::bench(&ctx.cell, &ctx.ports, deck, ctx.key("setuphold-D-Q"), &ctx.corner.name, vdd, "Q", &target, &frame, settings.load).unwrap();
    let rise = Skews { setup: 0.6 * frame.anchor, hold: 0.4 * frame.anchor };
    let fall = Skews { setup: 0.4 * frame.anchor, hold: 0.7 * frame.anchor };
    let point = setuphold::point("rerun".into(), "Q", &target, &frame, vdd, 1.5 * settings.load, rise, fall).unwrap();
    assert_eq!(point.alters.len(), 3, "{:?}", point.alters);

    let level = ctx.thresholds.output * vdd;
    let q_crossings = |time: &[f64], q: &[f64]| crossings(time, q, level, 0.0).into_iter().map(|(t, _)| t).collect::<Vec<f64>>();
    let outcomes = ctx.engine.run(&bench, std::slice::from_ref(&point), "q-crossings", |_, waves: &Waves| {
        let vector = |name: &str| waves.get(name).ok_or_else(|| MeasureError::Error(format!("no {name}")));
        Ok(q_crossings(vector("time")?, vector("v(q)")?))
    });
    let Outcome::Pass(engine_crossings) = &outcomes[0] else { panic!("{outcomes:?}") };
    assert_eq!(engine_crossings.len(), 2, "Q rises and falls once: {engine_crossings:?}");

    // RUN BY HAND
    let folder = base.join("build/run/setup-hold/w0");
    let deck_file = folder.join("points/sg13g2_dfrbp_1_tt_full_setuphold-D-Q.rerun.cir");
    let columns = rerun("ngspice", &folder, &deck_file, &kit_environment()).unwrap();
    let time = column(&columns, "time");
    assert!(time.last().is_some_and(|&t| t >= point.tstop * (1.0 - 1e-9)), "the rerun stopped at {:?} s", time.last());
    let hand = q_crossings(time, column(&columns, "v(q)"));
    assert_eq!(hand.len(), engine_crossings.len(), "{hand:?} by hand, {engine_crossings:?} in the engine");
    for (a, b) in hand.iter().zip(engine_crossings) {
        assert!((a - b).abs() < 0.1e-12, "Q crosses at {a:e} s by hand and {b:e} s in the engine");
    }
    println!("Q crossings by hand {hand:?}, in the engine {engine_crossings:?}");
}
