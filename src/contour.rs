use crate::char::constraint::{self, Pair, Settings, Traced, Tracer, CAPTURES};
use crate::char::ray::Status;
use crate::char::crosscheck::{self, Crossing};
use crate::char::run::{self, Context};
use crate::char::setuphold;
use crate::measure::Edge;
use crate::char::setuphold::{Kind, Skews, Verdict};
use crate::liberty::Table;
use crate::char::NOMINAL;
use crate::kitcompare::{median_error_pct, PLAIN_MEDIAN_PCT};
use crate::report::contour::{write_contour_png, ContourPanel, ContourSeries};
use anyhow::{anyhow, bail, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, clap::Args)]
pub struct ContourArgs {
    pub cell: String,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    #[arg(long)]
    pub workers: Option<usize>,
    /// run points that the cache holds as failed
    #[arg(long)]
    pub retry_failed: bool,
    /// also trace the kit's plain netlist on the kit's constraint index and judge it against the kit
    #[arg(long)]
    pub plain: bool,
}

/// One ray of one capture on one netlist, as the CSV holds it
#[derive(Debug, Clone)]
pub struct Row {
    pub netlist: String,
    pub capture: usize,
    pub angle: f64,
    pub skews: Option<Skews>,
    /// the failing end of the bracket
    pub beyond: Option<Skews>,
    pub delay: Option<f64>,
    pub status: String,
    pub probes: usize,
}

fn rows(netlist: &str, pairs: &[Pair], traced: &[Traced]) -> Vec<Row> {
    let mut out = Vec::new();
    for t in traced {
        for capture in 0..2 {
            let ray = &t.rays[capture];
            let status = match &ray.status {
                Some(Status::Bracketed) => "bracketed".to_string(),
                Some(Status::Unbracketed) => "unbracketed".to_string(),
                Some(Status::Error(reason)) => format!("error: {reason}"),
                None => "open".to_string(),
            };
            out.push(Row {
                netlist: netlist.to_string(),
                capture,
                angle: t.angle,
                skews: t.boundary(pairs, capture),
                beyond: ray.fail.filter(|_| ray.boundary().is_some()).map(|r| constraint::skews(&pairs[t.pair].frame, t.angle, r)),
                delay: ray.boundary().and(ray.pass_delay),
                status,
                probes: ray.probes,
            });
        }
    }
    out
}

/// The knee of a traced contour: the bracketed point of least setup plus hold
pub fn knee(rows: &[Row], netlist: &str, capture: usize) -> Option<Row> {
    rows.iter()
        .filter(|r| r.netlist == netlist && r.capture == capture)
        .filter_map(|r| r.skews.map(|s| (s.setup + s.hold, r)))
        .min_by(|a, b| a.0.total_cmp(&b.0))
        .map(|(_, r)| r.clone())
}

/// Judges the full netlist 2 ps to either side of the crunched boundary on a halfway ray: it
/// must pass toward the anchor and fail beyond
#[derive(Debug, Clone)]
pub struct Unseen {
    pub angle: f64,
    pub capture: usize,
    pub crunched: Skews,
    pub inside: Result<Verdict, String>,
    pub outside: Result<Verdict, String>,
}

impl Unseen {
    pub fn passes(&self) -> bool {
        matches!(self.inside, Ok(Verdict::Pass(_))) && matches!(self.outside, Ok(Verdict::Fail(_)))
    }
}

fn verdict_word(v: &Result<Verdict, String>) -> String {
    match v {
        Ok(Verdict::Pass(delay)) => format!("pass ({:.3} ps)", delay * 1e12),
        Ok(Verdict::Fail(reason)) => format!("fail ({reason})"),
        Err(reason) => format!("error ({reason})"),
    }
}

fn ps(seconds: f64) -> String {
    format!("{:.3}", seconds * 1e12)
}

fn write_rows(path: &Path, rows: &[Row]) -> Result<()> {
    let mut csv = csv::Writer::from_path(path)?;
    csv.write_record(["netlist", "capture", "angle", "setup_ps", "hold_ps", "setup_fail_ps", "hold_fail_ps", "delay_ps", "status", "probes"])?;
    for r in rows {
        let pick = |s: Option<Skews>, f: fn(&Skews) -> f64| s.map(|s| ps(f(&s))).unwrap_or_default();
        csv.write_record([
            r.netlist.clone(),
            CAPTURES[r.capture].to_string(),
            format!("{:.4}", r.angle),
            pick(r.skews, |s| s.setup),
            pick(r.skews, |s| s.hold),
            pick(r.beyond, |s| s.setup),
            pick(r.beyond, |s| s.hold),
            r.delay.map(ps).unwrap_or_default(),
            r.status.clone(),
            r.probes.to_string(),
        ])?;
    }
    csv.flush()?;
    Ok(())
}

fn context(root: &Path, args: &ContourArgs, label: &str, path: &Path) -> Result<Context> {
    let job = format!("contour-{}-{}-{label}", args.cell, args.corner);
    Context::at_netlist(root, &args.cell, &args.corner, label, path, &job, args.workers, args.retry_failed)
}

pub fn out_dir(root: &Path, cell: &str, corner: &str) -> PathBuf {
    root.join("build/contour").join(cell).join(corner)
}

pub fn run(args: &ContourArgs) -> Result<()> {
    let root = std::env::current_dir()?;
    if !root.join("necrun.toml").exists() {
        bail!("run necrun contour from the project root (no necrun.toml in {})", root.display());
    }
    let full_path = run::netlist_path(&root, &args.cell, "full")?;
    let crunched_path = run::netlist_path(&root, &args.cell, "crunched")?;
    let full_ctx = context(&root, args, "full", &full_path)?;
    let crunched_ctx = context(&root, args, "crunched", &crunched_path)?;
    let full = Tracer::new(&full_ctx)?;
    let crunched = Tracer::new(&crunched_ctx)?;
    let settings: Settings = full.settings;
    let out = out_dir(&root, &args.cell, &args.corner);
    std::fs::create_dir_all(&out)?;
    let nominal = full_ctx.header.delay_index_1[NOMINAL.0];
    let slews = [(nominal, nominal)];
    let angles = settings.angles();

    // TRACED CONTOURS
    let full_pairs = full.anchors(&slews)?;
    let mut full_rays: Vec<Traced> = angles.iter().map(|&a| Traced::new(&full_pairs, 0, a, settings.contour_precision, [None, None], settings.predict)).collect();
    full.trace(&full_pairs, &mut full_rays)?;
    let crunched_pairs = crunched.anchors(&slews)?;
    let mut crunched_rays: Vec<Traced> = full_rays
        .iter()
        .map(|t| {
            let around = |k: usize| (t.rays[k].boundary().map(|r| vec![(r, settings.interpolate), (r, settings.predict)]).unwrap_or_default(), settings.contour_precision);
            Traced::with(&crunched_pairs, 0, t.angle, [around(0), around(1)])
        })
        .collect();
    crunched.trace(&crunched_pairs, &mut crunched_rays)?;

    let second = second_measurement(&crunched, &crunched_pairs[0], &crunched_rays[0])?;

    // UNSEEN SKEWS: halfway rays bisected on the crunched netlist, the full netlist judged on either side
    let mut halfway: Vec<Traced> = crunched_rays
        .windows(2)
        .map(|w| {
            let angle = 0.5 * (w[0].angle + w[1].angle);
            let guess = |k: usize| Some(0.5 * (w[0].rays[k].boundary()? + w[1].rays[k].boundary()?));
            Traced::new(&crunched_pairs, 0, angle, settings.contour_precision, [guess(0), guess(1)], settings.predict)
        })
        .collect();
    crunched.trace(&crunched_pairs, &mut halfway)?;
    let frame = &full_pairs[0].frame;
    let mut probes = Vec::new();
    let mut unseen = Vec::new();
    for t in &halfway {
        let mut centre = [0.0; 2];
        for capture in 0..2 {
            let ray = &t.rays[capture];
            let (Some(pass), Some(fail)) = (ray.boundary(), ray.fail) else {
                bail!("halfway ray at {:.2} degrees of the {} capture on the crunched netlist: {:?}", t.angle, CAPTURES[capture], ray.status);
            };
            centre[capture] = 0.5 * (pass + fail);
        }
        let at = |capture: usize, offset: f64| constraint::skews(frame, t.angle, centre[capture] + offset);
        probes.push((0, at(0, -settings.unseen), at(1, -settings.unseen)));
        probes.push((0, at(0, settings.unseen), at(1, settings.unseen)));
        unseen.push((t.angle, [at(0, 0.0), at(1, 0.0)]));
    }
    let verdicts = full.probe(&full_pairs, &probes);
    let mut judged = Vec::new();
    for (k, (angle, centres)) in unseen.iter().enumerate() {
        for capture in 0..2 {
            let pick = |result: &Result<[Verdict; 2], String>| result.as_ref().map(|v| v[capture].clone()).map_err(Clone::clone);
            judged.push(Unseen { angle: *angle, capture, crunched: centres[capture], inside: pick(&verdicts[2 * k]), outside: pick(&verdicts[2 * k + 1]) });
        }
    }

    // OUTPUTS
    let mut all = rows("full", &full_pairs, &full_rays);
    all.extend(rows("crunched", &crunched_pairs, &crunched_rays));
    all.extend(rows("crunched-halfway", &crunched_pairs, &halfway));
    write_rows(&out.join("contour.csv"), &all)?;
    let mut csv = csv::Writer::from_path(out.join("unseen.csv"))?;
    csv.write_record(["angle", "capture", "crunched_setup_ps", "crunched_hold_ps", "full_inside", "full_outside", "pass"])?;
    for u in &judged {
        csv.write_record([format!("{:.4}", u.angle), CAPTURES[u.capture].to_string(), ps(u.crunched.setup), ps(u.crunched.hold), verdict_word(&u.inside), verdict_word(&u.outside), u.passes().to_string()])?;
    }
    csv.flush()?;

    let mut summary = summary(&full_ctx, &settings, nominal, &full_pairs, &crunched_pairs, &all, &judged, full_ctx.engine.transient_count(), crunched_ctx.engine.transient_count());
    let _ = writeln!(
        summary,
        "second measurement, setup of the rise capture on the crunched netlist: at {} ps necrun {} ps, ngspice meas {} ps; at {} ps meas {} against the limit of {} ps{}",
        ps(second.setup_pass),
        ps(second.necrun_delay),
        ps(second.meas_pass),
        ps(second.setup_fail),
        second.meas_fail.map(|d| format!("{} ps", ps(d))).unwrap_or_else(|| "no Q edge".into()),
        ps(second.limit),
        if second.passes() { "" } else { "  MISS" }
    );
    std::fs::write(out.join("summary.txt"), &summary)?;
    print!("{summary}");
    write_png(&out.join("contour.png"), &format!("{} at {}: setup-hold contours at data and clock slew {nominal} ns", args.cell, args.corner), &all)?;
    println!("wrote {}", out.display());
    run::record_count_as(&root, &full_ctx, "contour-full", full_ctx.engine.transient_count())?;
    run::record_count_as(&root, &crunched_ctx, "contour-crunched", crunched_ctx.engine.transient_count())?;

    let open: Vec<&Row> = all.iter().filter(|r| r.skews.is_none()).collect();
    if !open.is_empty() {
        let list: Vec<String> = open.iter().map(|r| format!("{} {} at {:.2} degrees: {}", r.netlist, CAPTURES[r.capture], r.angle, r.status)).collect();
        bail!("{} rays have no boundary:\n  {}", open.len(), list.join("\n  "));
    }
    if !second.passes() {
        bail!("the second measurement of a setup point disagrees with necrun (see {})", out.join("summary.txt").display());
    }
    let misses = judged.iter().filter(|u| !u.passes()).count();
    if misses > 0 {
        bail!("{misses} of {} unseen-skew points of the full netlist disagree with the crunched boundary by more than {} ps", judged.len(), settings.unseen * 1e12);
    }
    if args.plain {
        plain(&root, args)?;
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn summary(ctx: &Context, settings: &Settings, nominal: f64, full: &[Pair], crunched: &[Pair], rows: &[Row], unseen: &[Unseen], full_count: u64, crunched_count: u64) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "cell {} corner {}: setup-hold contour at data and clock slew {nominal} ns, load {} fF, pushout {}", ctx.cell.name, ctx.corner.name, settings.load * 1e15, settings.pushout);
    let _ = writeln!(text, "rays {} from 0 to 90 degrees, bisected to {} ps; anchor {} ps each", settings.rays, settings.contour_precision * 1e12, ps(full[0].frame.anchor));
    for (name, pairs) in [("full", full), ("crunched", crunched)] {
        let _ = writeln!(text, "reference delay on the {name} netlist: rise capture {} ps, fall capture {} ps", ps(pairs[0].reference[0]), ps(pairs[0].reference[1]));
    }
    let _ = writeln!(text, "{:<9} {:<5} {:>7} {:>10} {:>10} {:>10} {:>10} {:>10} {:>7}", "capture", "", "angle", "full_s_ps", "full_h_ps", "crun_s_ps", "crun_h_ps", "shift_ps", "probes");
    for capture in 0..2 {
        for row in rows.iter().filter(|r| r.netlist == "full" && r.capture == capture) {
            let other = rows.iter().find(|r| r.netlist == "crunched" && r.capture == capture && r.angle == row.angle);
            let (Some(f), Some(c)) = (row.skews, other.and_then(|o| o.skews)) else {
                let _ = writeln!(text, "{:<9} {:<5} {:>7.2} no boundary: {}", CAPTURES[capture], "", row.angle, row.status);
                continue;
            };
            let shift = ((c.setup - f.setup).powi(2) + (c.hold - f.hold).powi(2)).sqrt() * (c.setup + c.hold - f.setup - f.hold).signum();
            let _ = writeln!(
                text,
                "{:<9} {:<5} {:>7.2} {:>10} {:>10} {:>10} {:>10} {:>+10.3} {:>3}+{:<3}",
                CAPTURES[capture],
                "",
                row.angle,
                ps(f.setup),
                ps(f.hold),
                ps(c.setup),
                ps(c.hold),
                shift * 1e12,
                row.probes,
                other.map(|o| o.probes).unwrap_or(0)
            );
        }
        for netlist in ["full", "crunched"] {
            if let Some(k) = knee(rows, netlist, capture) {
                let s = k.skews.unwrap_or(Skews { setup: 0.0, hold: 0.0 });
                let _ = writeln!(text, "knee of the {} capture on the {netlist} netlist at {:.2} degrees: setup {} ps, hold {} ps", CAPTURES[capture], k.angle, ps(s.setup), ps(s.hold));
            }
        }
    }
    let passed = unseen.iter().filter(|u| u.passes()).count();
    let _ = writeln!(text, "unseen skews: {passed} of {} halfway points pass (full netlist passes {} ps toward the anchor and fails {} ps beyond the crunched boundary)", unseen.len(), settings.unseen * 1e12, settings.unseen * 1e12);
    for u in unseen.iter().filter(|u| !u.passes()) {
        let _ = writeln!(text, "  MISS {} at {:.2} degrees: inside {}, outside {}", CAPTURES[u.capture], u.angle, verdict_word(&u.inside), verdict_word(&u.outside));
    }
    let _ = writeln!(text, "transients: full {full_count}, crunched {crunched_count}");
    text
}

/// A setup point measured twice: ngspice's own `meas` on the bench deck at the two ends of one
/// ray's bracket, run by the ngspice program. At the passing end it must give necrun's delay
/// within 0.1 ps; at the failing end Q must not cross within the pushout.
#[derive(Debug, Clone)]
pub struct SecondMeasurement {
    pub setup_pass: f64,
    pub setup_fail: f64,
    pub necrun_delay: f64,
    pub meas_pass: f64,
    pub meas_fail: Option<f64>,
    pub limit: f64,
}

impl SecondMeasurement {
    pub fn passes(&self) -> bool {
        (self.necrun_delay - self.meas_pass).abs() <= crosscheck::LIMIT && self.meas_pass <= self.limit && self.meas_fail.is_none_or(|d| d > self.limit)
    }
}

/// The setup of D's rising capture on the 0 degree ray, measured again
fn second_measurement(tracer: &Tracer, pair: &Pair, ray: &Traced) -> Result<SecondMeasurement> {
    let ctx = tracer.ctx;
    let frame = &pair.frame;
    let capture = &ray.rays[0];
    let (Some(pass), Some(fail), Some(necrun_delay)) = (capture.boundary(), capture.fail, capture.pass_delay) else {
        bail!("the 0 degree ray of the rise capture has no bracket to measure again");
    };
    let clock = ctx.cell.clock_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("no clock or enable"))?;
    let data = ctx.cell.data_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("no data pin"))?;
    let output = ctx.cell.outputs().find(|p| p.function.as_deref() == Some("IQ")).map(|p| p.name.clone()).ok_or_else(|| anyhow!("no output Q"))?;
    let trigger = match tracer.kind {
        Kind::Flop => Crossing::first(&clock, tracer.kind.closing()),
        Kind::Latch { .. } => Crossing::first(&data, Edge::Rise),
    };
    let target = Crossing::first(&output, Edge::Rise);
    let meas = |r: f64| -> Result<Option<f64>> {
        let skews = constraint::skews(frame, 0.0, r);
        let deck = ctx.deck(&format!("setup of {} at {data}, measured twice", ctx.cell.name));
        let bench = setuphold::bench_at(&ctx.cell, &ctx.ports, deck, ctx.key("setuphold-meas"), &ctx.corner.name, ctx.corner.vdd, &output, frame, tracer.settings.load, skews, frame.anchor_skews())?;
        match crosscheck::meas_between(ctx, &bench, frame.tstep, frame.closing[0] + frame.window, &trigger, &target) {
            Ok(delay) => Ok(Some(delay)),
            Err(error) if format!("{error:#}").contains("printed no value") => Ok(None),
            Err(error) => Err(error),
        }
    };
    let meas_pass = meas(pass)?.ok_or_else(|| anyhow!("ngspice's meas finds no Q edge at the passing end of the bracket"))?;
    let meas_fail = meas(fail)?;
    Ok(SecondMeasurement {
        setup_pass: constraint::skews(frame, 0.0, pass).setup,
        setup_fail: constraint::skews(frame, 0.0, fail).setup,
        necrun_delay,
        meas_pass,
        meas_fail,
        limit: (1.0 + tracer.settings.pushout) * pair.reference[0],
    })
}

/// Both captures in two panels, the full and crunched contours and the crunched halfway points
fn write_png(path: &Path, title: &str, rows: &[Row]) -> Result<()> {
    let mut panels = Vec::new();
    for capture in 0..2 {
        let mut series = Vec::new();
        for (netlist, name, joined) in [("full", "full extraction", true), ("crunched", "crunched", true), ("crunched-halfway", "crunched, halfway rays", false)] {
            let points = rows
                .iter()
                .filter(|r| r.netlist == netlist && r.capture == capture)
                .filter_map(|r| r.skews.map(|s| (s.setup * 1e12, s.hold * 1e12)))
                .collect();
            let knee = if joined { knee(rows, netlist, capture).and_then(|k| k.skews).map(|s| (s.setup * 1e12, s.hold * 1e12)) } else { None };
            series.push(ContourSeries { name: name.to_string(), points, joined, knee });
        }
        let title = if capture == 0 { "D rises (setup of the rising edge, hold of the falling edge)" } else { "D falls (setup of the falling edge, hold of the rising edge)" };
        panels.push(ContourPanel { title: title.to_string(), series });
    }
    write_contour_png(path, title, &panels)
}

/// Our figures on the crunched netlist at the kit's grid points, from the characterisation's CSV
fn crunched_on(ctx: &Context, root: &Path, kit: &[Table; 4]) -> Result<[Table; 4]> {
    let path = root.join("build/char").join(&ctx.cell.name).join(&ctx.corner.name).join("crunched").join("constraints.csv");
    let mut reader = csv::Reader::from_path(&path).map_err(|e| anyhow!("{}: {e}; run necrun char --constraints first", path.display()))?;
    let kind = Kind::of(&ctx.cell)?;
    let data = ctx.cell.data_pin().map(|p| p.name.clone()).unwrap_or_default();
    let mut values: Vec<(String, f64, f64, f64)> = Vec::new();
    for record in reader.records() {
        let record = record?;
        let field = |k: usize| record.get(k).ok_or_else(|| anyhow!("{}: short line", path.display()));
        let number = |k: usize| -> Result<f64> { field(k)?.parse::<f64>().map_err(|e| anyhow!("{}: {e}", path.display())) };
        values.push((field(0)?.to_string(), number(1)?, number(2)?, number(3)?));
    }
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
    let mut out = Vec::new();
    for (figure, k) in kit.iter().enumerate() {
        let name = constraint::table_name(kind, &data, figure);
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

/// The plain netlist on the kit's constraint index, against the kit, with the extraction's shift beside it
fn plain(root: &Path, args: &ContourArgs) -> Result<()> {
    let kit = crate::kit::Kit::from_env()?;
    let ctx = context(root, args, "plain", &kit.spice())?;
    let tracer = Tracer::new(&ctx)?;
    let reference = run::kit_tables(&ctx)?;
    let (data, clock) = (reference[0].index_1.clone(), reference[0].index_2.clone());
    let mut solved = Vec::new();
    constraint::solve_grid(&tracer, &data, &clock, &mut solved)?;
    let table = |figure: usize| constraint::table_of(&data, &clock, &solved, figure);
    let ours = [table(0)?, table(1)?, table(2)?, table(3)?];
    let crunched = crunched_on(&ctx, root, &reference);
    let plain_median = median_error_pct(&ours, &reference)?;
    let crunched_median = crunched.as_ref().ok().map(|c| median_error_pct(c, &reference)).transpose()?;

    // OUTPUTS
    let out = out_dir(root, &args.cell, &args.corner);
    let kind = Kind::of(&ctx.cell)?;
    let data_pin = ctx.cell.data_pin().map(|p| p.name.clone()).unwrap_or_default();
    let mut csv = csv::Writer::from_path(out.join("plain.csv"))?;
    csv.write_record(["table", "data_slew", "clock_slew", "kit_ns", "plain_ns", "crunched_ns", "plain_error_pct", "shift_ps"])?;
    let unit_ps = ctx.time_unit() * 1e12;
    for figure in 0..4 {
        for (i, d) in data.iter().enumerate() {
            for (j, c) in clock.iter().enumerate() {
                let k = reference[figure].values[i][j];
                let p = ours[figure].values[i][j];
                let x = crunched.as_ref().ok().map(|t| t[figure].values[i][j]);
                csv.write_record([
                    constraint::table_name(kind, &data_pin, figure),
                    d.to_string(),
                    c.to_string(),
                    format!("{k:.6}"),
                    format!("{p:.6}"),
                    x.map(|x| format!("{x:.6}")).unwrap_or_default(),
                    format!("{:.2}", (p - k) / k.abs() * 100.0),
                    x.map(|x| format!("{:.3}", (x - p) * unit_ps)).unwrap_or_default(),
                ])?;
            }
        }
    }
    csv.flush()?;
    let mut text = String::new();
    let _ = writeln!(text, "cell {} corner {}: setup and hold of the kit's plain netlist on the kit's {} x {} constraint index", ctx.cell.name, ctx.corner.name, data.len(), clock.len());
    let _ = writeln!(text, "median error against the kit: plain netlist {plain_median:.2} % (bound {PLAIN_MEDIAN_PCT} %)");
    match (&crunched, crunched_median) {
        (Ok(_), Some(m)) => {
            let _ = writeln!(text, "median error against the kit: crunched extraction {m:.2} % (from build/char, the characterised netlist)");
        }
        (Err(e), _) => {
            let _ = writeln!(text, "crunched extraction not compared: {e:#}");
        }
        _ => {}
    }
    let _ = writeln!(text, "transients: plain {}", ctx.engine.transient_count());
    std::fs::write(out.join("plain.txt"), &text)?;
    print!("{text}");
    run::record_count_as(root, &ctx, "contour-plain", ctx.engine.transient_count())?;
    if plain_median > PLAIN_MEDIAN_PCT {
        bail!("the plain netlist's median error against the kit is {plain_median:.2} %, over the bound of {PLAIN_MEDIAN_PCT} %");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(netlist: &str, capture: usize, angle: f64, setup: f64, hold: f64) -> Row {
        Row { netlist: netlist.into(), capture, angle, skews: Some(Skews { setup, hold }), beyond: None, delay: None, status: "bracketed".into(), probes: 1 }
    }

    fn second(necrun: f64, pass: f64, fail: Option<f64>) -> SecondMeasurement {
        SecondMeasurement { setup_pass: 177e-12, setup_fail: 176.9e-12, necrun_delay: necrun, meas_pass: pass, meas_fail: fail, limit: 331.3e-12 }
    }

    #[test]
    fn second_measurement_limits() {
        assert!(second(331.2e-12, 331.29e-12, Some(331.4e-12)).passes());
        assert!(second(331.0e-12, 331.0999e-12, Some(331.4e-12)).passes());
        assert!(!second(331.0e-12, 331.1001e-12, Some(331.4e-12)).passes(), "just past 0.1 ps apart");
        assert!(!second(331.1001e-12, 331.0e-12, Some(331.4e-12)).passes(), "in the other order");
        assert!(second(331.2e-12, 331.2e-12, None).passes(), "no Q edge at the failing end");
        assert!(!second(331.2e-12, 331.2e-12, Some(331.3e-12)).passes(), "the failing end captures within the pushout");
        assert!(!second(331.35e-12, 331.35e-12, None).passes(), "the passing end past the pushout");
    }

    #[test]
    fn unseen_point_needs_a_pass_inside_and_a_fail_outside() {
        let at = Skews { setup: 100e-12, hold: 50e-12 };
        let judge = |inside: Result<Verdict, String>, outside: Result<Verdict, String>| Unseen { angle: 52.5, capture: 0, crunched: at, inside, outside }.passes();
        assert!(judge(Ok(Verdict::Pass(300e-12)), Ok(Verdict::Fail("late".into()))));
        assert!(!judge(Ok(Verdict::Fail("late".into())), Ok(Verdict::Fail("late".into()))));
        assert!(!judge(Ok(Verdict::Pass(300e-12)), Ok(Verdict::Pass(320e-12))));
        assert!(!judge(Err("timestep too small".into()), Ok(Verdict::Fail("late".into()))), "an error is never a pass");
        assert!(!judge(Ok(Verdict::Pass(300e-12)), Err("no vector".into())), "nor a fail");
    }

    #[test]
    fn knee_is_the_least_pulse_in_either_order() {
        let a = row("full", 0, 45.0, 100e-12, 10e-12);
        let b = row("full", 0, 60.0, 120e-12, -15e-12);
        let c = row("crunched", 0, 60.0, 50e-12, -40e-12);
        assert_eq!(knee(&[a.clone(), b.clone(), c.clone()], "full", 0).unwrap().angle, 60.0);
        assert_eq!(knee(&[c, b, a], "full", 0).unwrap().angle, 60.0);
        assert!(knee(&[], "full", 0).is_none());
    }
}
