use crate::cell::Cell;
use crate::char::constraint::{self, Pair, Settings, Tables, Traced, Tracer, CAPTURES};
use crate::char::context::{netlist_path, Context};
use crate::char::crosscheck::{self, Crossing};
use crate::char::offgrid::{self, Miss};
use crate::char::ray::Status;
use crate::char::report::constraints_at;
use crate::char::run::{self, record_count_as};
use crate::char::setuphold::{self, targets, Kind, Skews, Target, Verdict};
use crate::char::NOMINAL;
use crate::kitcompare::{median_error_pct, EXTRACTED_MEDIAN_PCT, PLAIN_MEDIAN_PCT};
use crate::liberty::{self, Table};
use crate::measure::Edge;
use crate::outputs::{check_name, Outputs};
use crate::report::contour::{write_contour_png, ContourPanel, ContourSeries};
use anyhow::{anyhow, bail, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, clap::Args)]
pub struct ContourArgs {
    pub cell: String,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// data pin: D, SCD or SCE of a flop, D of a latch; the cell's data pin when left out
    #[arg(long)]
    pub data: Option<String>,
    /// clock of a flop or enable of a latch; the cell's own when left out
    #[arg(long)]
    pub clock: Option<String>,
    /// trace this netlist alone and write its constraint tables and Liberty; without it the full
    /// and crunched netlists are traced and judged against each other
    #[arg(long, value_parser = ["full", "crunched", "plain"])]
    pub netlist: Option<String>,
    /// trace this netlist file alone, as --netlist does a kind; its devices must carry pre_layout
    #[arg(long, conflicts_with = "netlist")]
    pub file: Option<PathBuf>,
    /// with --netlist or --file: trace the contour at the nominal slews only, with no constraint
    /// tables and no Liberty
    #[arg(long)]
    pub nominal: bool,
    /// rays of the nominal contour with --nominal, 0 and 90 degrees included (2 traces those two
    /// alone); [contour] rays of necrun.toml when left out
    #[arg(long, requires = "nominal")]
    pub rays: Option<usize>,
    #[arg(long)]
    pub workers: Option<usize>,
    /// run points that the cache holds as failed
    #[arg(long)]
    pub retry_failed: bool,
    /// also trace the kit's plain netlist on the kit's constraint index and judge it against the kit
    #[arg(long)]
    pub plain: bool,
}

/// One ray of one capture on one netlist in one side state, as the CSV holds it
#[derive(Debug, Clone)]
pub struct Row {
    pub netlist: String,
    /// index of the side state among the pin's targets
    pub state: usize,
    pub capture: usize,
    pub angle: f64,
    pub skews: Option<Skews>,
    /// the failing end of the bracket
    pub beyond: Option<Skews>,
    pub delay: Option<f64>,
    pub status: String,
    pub probes: usize,
    /// probes that a bisection of the whole ray would take
    pub cold: usize,
}

/// Transients spent on the traced rays of one netlist, beside a bisection of each whole ray
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Spend {
    pub rays: usize,
    pub transients: usize,
    pub cold: usize,
}

impl Spend {
    pub fn add(&mut self, traced: &[Traced]) {
        for t in traced {
            self.rays += 1;
            self.transients += t.transients;
            self.cold += t.cold_transients();
        }
    }

    /// Both captures share every transient, so a ray carries two contour points
    pub fn line(&self, name: &str) -> String {
        let per = |count: usize| count as f64 / self.rays.max(1) as f64;
        format!(
            "{name}: {} rays, {} transients, {:.1} a ray and {:.1} a contour point; a bisection of each whole ray from the anchor would take {:.1} a ray",
            self.rays,
            self.transients,
            per(self.transients),
            0.5 * per(self.transients),
            per(self.cold)
        )
    }
}

fn rows(netlist: &str, state: usize, pairs: &[Pair], traced: &[Traced]) -> Vec<Row> {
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
                state,
                capture,
                angle: t.angle,
                skews: t.boundary(pairs, capture),
                beyond: ray.fail.filter(|_| ray.boundary().is_some()).map(|r| constraint::skews(&pairs[t.pair].frame, t.angle, r)),
                delay: ray.boundary().and(ray.pass_delay),
                status,
                probes: ray.probes,
                cold: ray.cold_probes(),
            });
        }
    }
    out
}

/// The knee of a traced contour: the bracketed point of least setup plus hold
pub fn knee(rows: &[Row], netlist: &str, state: usize, capture: usize) -> Option<Row> {
    rows.iter()
        .filter(|r| r.netlist == netlist && r.state == state && r.capture == capture)
        .filter_map(|r| r.skews.map(|s| (s.setup + s.hold, r)))
        .min_by(|a, b| a.0.total_cmp(&b.0))
        .map(|(_, r)| r.clone())
}

/// Judges the full netlist 2 ps to either side of the crunched boundary on a halfway ray: it
/// must pass toward the anchor and fail beyond
#[derive(Debug, Clone)]
pub struct Unseen {
    pub state: usize,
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

// PINS AND SIDE STATES

/// The side state in words: the moving pin's sense and every other input's level
pub fn describe_state(cell: &Cell, target: &Target) -> String {
    let levels: Vec<String> = target.side_levels(cell).iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
    let sense = if target.inverted() { format!("Q rises as {} falls", target.data()) } else { format!("Q rises as {} rises", target.data()) };
    if levels.is_empty() {
        format!("{} against {}, no other input, {sense}", target.data(), target.clock)
    } else {
        format!("{} against {} with {}, {sense}", target.data(), target.clock, levels.join(", "))
    }
}

/// The state's columns of the CSV: the level of every other input, in the cell's pin order
fn state_columns(cell: &Cell, targets: &[Target]) -> Vec<String> {
    targets.first().map(|t| t.side_levels(cell).into_iter().map(|(pin, _)| pin).collect()).unwrap_or_default()
}

fn state_values(cell: &Cell, target: &Target) -> Vec<String> {
    target.side_levels(cell).into_iter().map(|(_, high)| u8::from(high).to_string()).collect()
}

fn write_rows(path: &Path, cell: &Cell, targets: &[Target], rows: &[Row]) -> Result<()> {
    let mut csv = csv::Writer::from_path(path)?;
    let mut header = vec!["netlist".to_string(), "data".into(), "clock".into()];
    header.extend(state_columns(cell, targets));
    header.extend(["capture", "data_edge", "angle", "setup_ps", "hold_ps", "setup_fail_ps", "hold_fail_ps", "delay_ps", "status", "probes", "cold_probes"].map(String::from));
    csv.write_record(&header)?;
    for r in rows {
        let target = &targets[r.state];
        let pick = |s: Option<Skews>, f: fn(&Skews) -> f64| s.map(|s| ps(f(&s))).unwrap_or_default();
        let q = if r.capture == 0 { Edge::Rise } else { Edge::Fall };
        let mut record = vec![r.netlist.clone(), target.data().to_string(), target.clock.clone()];
        record.extend(state_values(cell, target));
        record.extend([
            CAPTURES[r.capture].to_string(),
            target.data_edge(q).name().to_string(),
            format!("{:.4}", r.angle),
            pick(r.skews, |s| s.setup),
            pick(r.skews, |s| s.hold),
            pick(r.beyond, |s| s.setup),
            pick(r.beyond, |s| s.hold),
            r.delay.map(ps).unwrap_or_default(),
            r.status.clone(),
            r.probes.to_string(),
            r.cold.to_string(),
        ]);
        csv.write_record(&record)?;
    }
    csv.flush()?;
    Ok(())
}

/// One run folder a command and pin: the pair of netlists, a netlist alone and the kit's plain
/// netlist on the kit's index each have their own, so that two of them can run at once
fn context(root: &Path, args: &ContourArgs, data: &str, label: &str, mode: &str, path: &Path) -> Result<Context> {
    let job = format!("contour-{}-{}-{data}-{label}-{mode}", args.cell, args.corner);
    let ctx = Context::at_netlist(root, &args.cell, &args.corner, label, path, &job, args.workers, args.retry_failed)?;
    ctx.engine.show_progress()?;
    Ok(ctx)
}

/// build/contour/CELL/CORNER/DATA-CLOCK, with a folder for each netlist traced alone
pub fn out_dir(root: &Path, cell: &str, corner: &str, data: &str, clock: &str) -> PathBuf {
    root.join("build/contour").join(cell).join(corner).join(format!("{data}-{clock}"))
}

/// The label of a netlist file traced with --file: file- and its stem, which names its folder
/// and its bench keys
fn file_label(file: &Path) -> Result<String> {
    let stem = file.file_stem().and_then(|s| s.to_str()).unwrap_or("");
    if stem.is_empty() || !stem.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.')) {
        bail!("--file {} must have a plain file name (letters, digits, _ - .)", file.display());
    }
    Ok(format!("file-{stem}"))
}

pub fn run(args: &ContourArgs) -> Result<()> {
    let root = crate::project::working_root("contour")?;
    check_name("cell", &args.cell)?;
    check_name("corner", &args.corner)?;
    let cell = Cell::by_name(&root, &args.cell)?;
    let targets = targets(&cell, args.data.as_deref(), args.clock.as_deref())?;
    let out = out_dir(&root, &args.cell, &args.corner, targets[0].data(), &targets[0].clock);
    for (k, target) in targets.iter().enumerate() {
        println!("side state {} of {}: {}", k + 1, targets.len(), describe_state(&cell, target));
    }
    let alone_on = match (&args.netlist, &args.file) {
        (Some(kind), _) => Some((kind.clone(), netlist_path(&root, &args.cell, kind))),
        // the second measurement runs ngspice in a folder of its own, so the deck names the file whole
        (None, Some(file)) => Some((file_label(file)?, std::path::absolute(file).map_err(anyhow::Error::from))),
        (None, None) => None,
    };
    if args.nominal && alone_on.is_none() {
        bail!("--nominal traces one netlist: give --netlist or --file");
    }
    if let Some(rays) = args.rays {
        if rays < 2 {
            bail!("--rays must be 2 or more (0 and 90 degrees), not {rays}");
        }
    }
    let traced = match alone_on {
        None => Outputs::folder(&out).and_then(|mut outputs| {
            let result = both(&root, args, &targets, &mut outputs);
            outputs.finish(result)
        }),
        Some((label, path)) => Outputs::folder(out.join(&label)).and_then(|mut outputs| {
            let result = path.and_then(|path| alone(&root, args, &label, &path, &targets, &mut outputs));
            outputs.finish(result)
        }),
    };

    // the plain netlist on the kit's index is a check of the bench, so it runs whatever the
    // traced netlists gave, and the command fails on the first failure
    if args.plain {
        let mut outputs = Outputs::folder(out.join("kit"))?;
        let result = plain(&root, args, &targets, &mut outputs);
        let checked = outputs.finish(result);
        traced?;
        return checked;
    }
    traced
}

/// The rays of one netlist at the nominal slews, each bisected from the whole ray or from
/// brackets around the rays of another netlist
fn trace_nominal(tracer: &Tracer, nominal: f64, around: Option<&[Traced]>) -> Result<(Vec<Pair>, Vec<Traced>)> {
    let settings = tracer.settings;
    let pairs = tracer.anchors(&[(nominal, nominal)])?;
    let mut rays: Vec<Traced> = match around {
        None => settings.angles().iter().map(|&a| Traced::new(&pairs, 0, a, settings.contour_precision, [None, None], settings.predict)).collect(),
        Some(other) => other
            .iter()
            .map(|t| {
                let around = |k: usize| (t.rays[k].boundary().map(|r| vec![(r, settings.interpolate), (r, settings.predict)]).unwrap_or_default(), settings.contour_precision);
                Traced::with(&pairs, 0, t.angle, [around(0), around(1)])
            })
            .collect(),
    };
    tracer.trace(&pairs, &mut rays)?;
    Ok((pairs, rays))
}

/// The full and crunched netlists traced in every side state, and the full netlist judged on
/// either side of the crunched boundary on the halfway rays
fn both(root: &Path, args: &ContourArgs, targets: &[Target], outputs: &mut Outputs) -> Result<()> {
    let data = targets[0].data();
    let full_ctx = context(root, args, data, "full", "pair", &netlist_path(root, &args.cell, "full")?)?;
    let crunched_ctx = context(root, args, data, "crunched", "pair", &netlist_path(root, &args.cell, "crunched")?)?;
    let nominal = full_ctx.header.delay_index_1[NOMINAL.0];
    let mut all = Vec::new();
    let mut judged = Vec::new();
    let mut second = None;
    let mut settings = None;
    let mut references = Vec::new();
    let mut spends = [Spend::default(); 3];
    for (state, target) in targets.iter().enumerate() {
        let full = Tracer::for_target(&full_ctx, target.clone())?;
        let crunched = Tracer::for_target(&crunched_ctx, target.clone())?;
        let s = full.settings;
        settings = Some(s);

        // TRACED CONTOURS
        let (full_pairs, full_rays) = trace_nominal(&full, nominal, None)?;
        let (crunched_pairs, crunched_rays) = trace_nominal(&crunched, nominal, Some(&full_rays))?;
        references.push((full_pairs[0], crunched_pairs[0]));
        if state == 0 {
            second = Some(second_measurement(&crunched, &crunched_pairs[0], &crunched_rays[0])?);
        }

        // UNSEEN SKEWS: halfway rays bisected on the crunched netlist, the full netlist judged on either side
        let mut halfway: Vec<Traced> = crunched_rays
            .windows(2)
            .map(|w| {
                let angle = 0.5 * (w[0].angle + w[1].angle);
                let guess = |k: usize| Some(0.5 * (w[0].rays[k].boundary()? + w[1].rays[k].boundary()?));
                Traced::new(&crunched_pairs, 0, angle, s.contour_precision, [guess(0), guess(1)], s.predict)
            })
            .collect();
        crunched.trace(&crunched_pairs, &mut halfway)?;
        spends[0].add(&full_rays);
        spends[1].add(&crunched_rays);
        spends[2].add(&halfway);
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
            probes.push((0, at(0, -s.unseen), at(1, -s.unseen)));
            probes.push((0, at(0, s.unseen), at(1, s.unseen)));
            unseen.push((t.angle, [at(0, 0.0), at(1, 0.0)]));
        }
        let verdicts = full.probe(&full_pairs, &probes);
        for (k, (angle, centres)) in unseen.iter().enumerate() {
            for capture in 0..2 {
                let pick = |result: &Result<[Verdict; 2], String>| result.as_ref().map(|v| v[capture].clone()).map_err(Clone::clone);
                judged.push(Unseen { state, angle: *angle, capture, crunched: centres[capture], inside: pick(&verdicts[2 * k]), outside: pick(&verdicts[2 * k + 1]) });
            }
        }
        all.extend(rows("full", state, &full_pairs, &full_rays));
        all.extend(rows("crunched", state, &crunched_pairs, &crunched_rays));
        all.extend(rows("crunched-halfway", state, &crunched_pairs, &halfway));
    }
    let settings = settings.ok_or_else(|| anyhow!("no side state to trace"))?;
    let second = second.ok_or_else(|| anyhow!("no side state to measure twice"))?;

    // OUTPUTS
    let cell = &full_ctx.cell;
    write_rows(&outputs.keep_on_failure("contour.csv")?, cell, targets, &all)?;
    let mut csv = csv::Writer::from_path(outputs.keep_on_failure("unseen.csv")?)?;
    let mut header = vec!["data".to_string(), "clock".into()];
    header.extend(state_columns(cell, targets));
    header.extend(["angle", "capture", "crunched_setup_ps", "crunched_hold_ps", "full_inside", "full_outside", "pass"].map(String::from));
    csv.write_record(&header)?;
    for u in &judged {
        let target = &targets[u.state];
        let mut record = vec![target.data().to_string(), target.clock.clone()];
        record.extend(state_values(cell, target));
        record.extend([format!("{:.4}", u.angle), CAPTURES[u.capture].to_string(), ps(u.crunched.setup), ps(u.crunched.hold), verdict_word(&u.inside), verdict_word(&u.outside), u.passes().to_string()]);
        csv.write_record(&record)?;
    }
    csv.flush()?;

    let counts = (full_ctx.engine.transient_count(), crunched_ctx.engine.transient_count());
    let mut summary = summary(&full_ctx, &settings, nominal, targets, &references, &all, &judged, counts);
    for (spend, name) in spends.iter().zip(["traced rays of the full netlist", "traced rays of the crunched netlist, from brackets around the full boundary", "halfway rays of the crunched netlist"]) {
        let _ = writeln!(summary, "{}", spend.line(name));
    }
    let _ = writeln!(summary, "{}", second.line("on the crunched netlist"));
    outputs.write("summary.txt", &summary)?;
    outputs.note(summary.clone());
    print!("{summary}");
    let title = format!("{} at {}: setup-hold contours of {} at data and clock slew {nominal} ns", args.cell, args.corner, targets[0].data());
    write_png(&outputs.keep_on_failure("contour.png")?, &title, cell, targets, &["full", "crunched", "crunched-halfway"], &all)?;
    record_count_as(root, &full_ctx, "contour-full", counts.0)?;
    record_count_as(root, &crunched_ctx, "contour-crunched", counts.1)?;

    let open: Vec<&Row> = all.iter().filter(|r| r.skews.is_none()).collect();
    if !open.is_empty() {
        let list: Vec<String> = open.iter().map(|r| format!("{} {} at {:.2} degrees: {}", r.netlist, CAPTURES[r.capture], r.angle, r.status)).collect();
        bail!("{} rays have no boundary:\n  {}", open.len(), list.join("\n  "));
    }
    if !second.passes() {
        bail!("the second measurement of a setup point disagrees with necrun (see the summary)");
    }
    let misses = judged.iter().filter(|u| !u.passes()).count();
    if misses > 0 {
        bail!("{misses} of {} unseen-skew points of the full netlist disagree with the crunched boundary by more than {} ps", judged.len(), settings.unseen * 1e12);
    }
    Ok(())
}

/// One netlist traced in every side state at the nominal slews, its constraint tables (the worst
/// state at every point) with their off-grid check, and the Liberty of that pin
fn alone(root: &Path, args: &ContourArgs, kind: &str, path: &Path, targets: &[Target], outputs: &mut Outputs) -> Result<()> {
    let mut ctx = context(root, args, targets[0].data(), kind, if args.nominal { "nominal" } else { "tables" }, path)?;
    if let Some(rays) = args.rays {
        ctx.method.contour.rays = rays;
    }
    let nominal = ctx.header.delay_index_1[NOMINAL.0];
    let tracers: Vec<Tracer> = targets.iter().map(|t| Tracer::for_target(&ctx, t.clone())).collect::<Result<_>>()?;
    let settings = tracers[0].settings;

    // NOMINAL CONTOURS
    let mut all = Vec::new();
    let mut references = Vec::new();
    let mut second = None;
    let mut spend = Spend::default();
    for (state, tracer) in tracers.iter().enumerate() {
        let (pairs, rays) = trace_nominal(tracer, nominal, None)?;
        spend.add(&rays);
        references.push((pairs[0], pairs[0]));
        if state == 0 {
            second = Some(second_measurement(tracer, &pairs[0], &rays[0])?);
        }
        all.extend(rows(kind, state, &pairs, &rays));
    }
    let second = second.ok_or_else(|| anyhow!("no side state to measure twice"))?;
    let open: Vec<&Row> = all.iter().filter(|r| r.skews.is_none()).collect();
    if !open.is_empty() {
        let list: Vec<String> = open.iter().map(|r| format!("{} {} at {:.2} degrees: {}", r.netlist, CAPTURES[r.capture], r.angle, r.status)).collect();
        bail!("{} rays have no boundary:\n  {}", open.len(), list.join("\n  "));
    }
    if args.nominal {
        return nominal_only(root, &ctx, kind, targets, &references, &all, &second, spend, outputs);
    }

    // CONSTRAINT TABLES
    let tables = constraint::characterise(&tracers)?;
    let cell = &ctx.cell;
    let (data, clock) = (targets[0].data(), targets[0].clock.as_str());
    let kit = liberty_kit_tables(&ctx, data, clock);
    let median = kit.as_ref().ok().map(|k| run::kit_median_against(&tables, k)).transpose();

    // OUTPUTS
    write_rows(&outputs.keep_on_failure("contour.csv")?, cell, targets, &all)?;
    crate::char::report::write_constraints(&outputs.keep_on_failure("constraints.csv")?, tracers[0].kind, &[&tables])?;
    let count = ctx.engine.transient_count();
    let mut text = String::new();
    let _ = writeln!(text, "cell {} corner {}: setup and hold of {data} against {clock} on the {kind} netlist with pre_layout={}, load {} fF, pushout {}", cell.name, ctx.corner.name, ctx.pre_layout, settings.load * 1e15, settings.pushout);
    for (k, target) in targets.iter().enumerate() {
        let _ = writeln!(text, "side state {} of {}: {}", k + 1, targets.len(), describe_state(cell, target));
    }
    for (state, (pair, _)) in references.iter().enumerate() {
        let _ = writeln!(text, "state {}: reference delay at slew {nominal} ns: rise capture {} ps, fall capture {} ps", state + 1, ps(pair.reference[0]), ps(pair.reference[1]));
        for capture in 0..2 {
            if let Some(k) = knee(&all, kind, state, capture).and_then(|k| k.skews.map(|s| (k.angle, s))) {
                let _ = writeln!(text, "state {}: knee of the {} capture at {:.2} degrees: setup {} ps, hold {} ps", state + 1, CAPTURES[capture], k.0, ps(k.1.setup), ps(k.1.hold));
            }
        }
    }
    let _ = writeln!(text, "{}", spend.line("traced rays of the nominal contour"));
    let _ = writeln!(text, "constraint tables on {} data x {} clock slews, the worst side state at every point", tables.data_slews.len(), tables.clock_slews.len());
    let _ = writeln!(text, "{}", pair_spend_line(&tables.solved, targets.len()));
    let worst = offgrid::worst(&tables.offgrid).cloned();
    let offgrid_pass = tables.offgrid.iter().all(Miss::passes);
    let unit_ps = ctx.time_unit() * 1e12;
    if let Some(w) = &worst {
        let verdict = if offgrid_pass { "every point within its bound" } else { "MISS" };
        let _ = writeln!(text, "off-grid check: {} points, worst {} at data slew {:.4} clock slew {:.4}: {:+.3} ps against {:.3} ps, {verdict}", tables.offgrid.len(), w.table, w.x, w.y, w.error * unit_ps, w.bound * unit_ps);
    }
    match (&kit, &median) {
        (Ok(_), Ok(Some(m))) => {
            let _ = writeln!(text, "median error against the kit's tables: {m:.2} % (the bound of an extracted netlist in the written library is {EXTRACTED_MEDIAN_PCT} %)");
        }
        (Err(e), _) => {
            let _ = writeln!(text, "not compared with the kit: {e:#}");
        }
        (_, Err(e)) => {
            let _ = writeln!(text, "not compared with the kit: {e:#}");
        }
        _ => {}
    }
    let _ = writeln!(text, "{}", second.line("in state 1"));
    let _ = writeln!(text, "transients: {count}");
    outputs.write("summary.txt", &text)?;
    outputs.note(text.clone());
    print!("{text}");
    let title = format!("{} at {}: setup-hold contours of {data} on the {kind} netlist at data and clock slew {nominal} ns", args.cell, args.corner);
    write_png(&outputs.keep_on_failure("contour.png")?, &title, cell, targets, &[kind], &all)?;
    record_count_as(root, &ctx, &format!("contour-{kind}"), count)?;

    if !second.passes() {
        bail!("the second measurement of a setup point disagrees with necrun (see the summary)");
    }
    if !offgrid_pass {
        bail!("the off-grid check of the constraint tables missed (see the summary); no Liberty is written");
    }
    let name = format!("{}.lib", cell.name);
    let command = format!("necrun contour {} --corner {} --data {data} --clock {clock} --netlist {kind}", cell.name, ctx.corner.name);
    outputs.write(&name, constraint_library(&ctx, clock, &tables, &command)?)?;
    println!("wrote {name} with the setup and hold of {data}, the command's own output and not the written library");
    Ok(())
}

/// Transients of the constraint tables a slew pair, beside the anchor and a bisection of both whole rays
pub fn pair_spend_line(solved: &[constraint::Solved], states: usize) -> String {
    let transients: usize = solved.iter().map(|s| s.transients).sum();
    let cold: usize = solved.iter().map(|s| s.cold).sum();
    let per = |count: usize| count as f64 / solved.len().max(1) as f64;
    format!(
        "constraint slew pairs {} in {states} side states: {transients} transients, {:.1} a pair; the anchor and a bisection of both whole rays would take {:.1} a pair",
        solved.len(),
        per(transients),
        per(cold)
    )
}

/// The kit's four tables of a data pin against a clock
fn liberty_kit_tables(ctx: &Context, data: &str, clock: &str) -> Result<[Table; 4]> {
    let types = Kind::of(&ctx.cell)?.timing_types();
    crate::kitcompare::kit_tables(&ctx.kit.liberty(&ctx.corner.liberty), &ctx.cell.name, data, clock, types)
}

/// The outputs of a nominal contour traced alone: its rays, clock-to-Q at the reference and the
/// second measurement, without tables
#[allow(clippy::too_many_arguments)]
fn nominal_only(root: &Path, ctx: &Context, kind: &str, targets: &[Target], references: &[(Pair, Pair)], all: &[Row], second: &SecondMeasurement, spend: Spend, outputs: &mut Outputs) -> Result<()> {
    let cell = &ctx.cell;
    let settings = Settings::of(ctx)?;
    let nominal = ctx.header.delay_index_1[NOMINAL.0];
    let data = targets[0].data();
    write_rows(&outputs.keep_on_failure("contour.csv")?, cell, targets, all)?;
    let count = ctx.engine.transient_count();
    let mut text = String::new();
    let _ = writeln!(text, "cell {} corner {}: nominal contour of {data} against {} on the {kind} netlist ({}) with pre_layout={}, load {} fF, pushout {}", cell.name, ctx.corner.name, targets[0].clock, ctx.netlist.strip_prefix(root).unwrap_or(&ctx.netlist).display(), ctx.pre_layout, settings.load * 1e15, settings.pushout);
    let _ = writeln!(text, "{} rays from 0 to 90 degrees at data and clock slew {nominal} ns, bisected to {} ps", settings.rays, settings.contour_precision * 1e12);
    for (state, (pair, _)) in references.iter().enumerate() {
        let _ = writeln!(text, "state {} ({}): clock-to-Q at the reference: rise capture {} ps, fall capture {} ps", state + 1, describe_state(cell, &targets[state]), ps(pair.reference[0]), ps(pair.reference[1]));
    }
    let _ = writeln!(text, "{:<6} {:<8} {:>7} {:>10} {:>10} {:>7}", "state", "capture", "angle", "setup_ps", "hold_ps", "probes");
    for row in all {
        let (setup, hold) = row.skews.map(|s| (ps(s.setup), ps(s.hold))).unwrap_or_default();
        let _ = writeln!(text, "{:<6} {:<8} {:>7.2} {:>10} {:>10} {:>7}", row.state + 1, CAPTURES[row.capture], row.angle, setup, hold, row.probes);
    }
    let _ = writeln!(text, "{}", spend.line("traced rays"));
    let _ = writeln!(text, "{}", second.line("in state 1"));
    let _ = writeln!(text, "transients: {count}");
    outputs.write("summary.txt", &text)?;
    outputs.note(text.clone());
    print!("{text}");
    record_count_as(root, ctx, &format!("contour-{kind}"), count)?;
    if !second.passes() {
        bail!("the second measurement of a setup point disagrees with necrun (see the summary)");
    }
    Ok(())
}

/// A library of one cell holding only the setup and hold groups of one pin
pub fn constraint_library(ctx: &Context, clock: &str, tables: &Tables, command: &str) -> Result<String> {
    let data = tables.pin.as_str();
    let mut model = run::cell_shell(ctx)?;
    let groups = run::constraint_groups(&ctx.cell, clock, tables)?;
    let pin = model.pins.iter_mut().find(|p| p.name == data).ok_or_else(|| anyhow!("{} has no pin {data}", ctx.cell.name))?;
    pin.timing = groups;
    liberty::check_cell(&model)?;
    let library = format!("necrun_contour_{}_{}_{}", ctx.corner.name, ctx.cell.name, data);
    Ok(liberty::write_library_made_by(command, &ctx.header, &library, &[model]))
}

#[allow(clippy::too_many_arguments)]
fn summary(ctx: &Context, settings: &Settings, nominal: f64, targets: &[Target], references: &[(Pair, Pair)], rows: &[Row], unseen: &[Unseen], (full_count, crunched_count): (u64, u64)) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "cell {} corner {}: setup-hold contour at data and clock slew {nominal} ns, load {} fF, pushout {}, pre_layout={} on full and crunched netlists", ctx.cell.name, ctx.corner.name, settings.load * 1e15, settings.pushout, ctx.pre_layout);
    if let Some((pair, _)) = references.first() {
        let _ = writeln!(text, "rays {} from 0 to 90 degrees, bisected to {} ps; anchor {} ps each", settings.rays, settings.contour_precision * 1e12, ps(pair.frame.anchor));
    }
    for (state, target) in targets.iter().enumerate() {
        let _ = writeln!(text, "side state {} of {}: {}", state + 1, targets.len(), describe_state(&ctx.cell, target));
        let (full, crunched) = &references[state];
        for (name, pair) in [("full", full), ("crunched", crunched)] {
            let _ = writeln!(text, "reference delay on the {name} netlist: rise capture {} ps, fall capture {} ps", ps(pair.reference[0]), ps(pair.reference[1]));
        }
        let _ = writeln!(text, "{:<9} {:<5} {:>7} {:>10} {:>10} {:>10} {:>10} {:>10} {:>7}", "capture", "", "angle", "full_s_ps", "full_h_ps", "crun_s_ps", "crun_h_ps", "shift_ps", "probes");
        for capture in 0..2 {
            for row in rows.iter().filter(|r| r.netlist == "full" && r.state == state && r.capture == capture) {
                let other = rows.iter().find(|r| r.netlist == "crunched" && r.state == state && r.capture == capture && r.angle == row.angle);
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
                if let Some(k) = knee(rows, netlist, state, capture) {
                    let s = k.skews.unwrap_or(Skews { setup: 0.0, hold: 0.0 });
                    let _ = writeln!(text, "knee of the {} capture on the {netlist} netlist at {:.2} degrees: setup {} ps, hold {} ps", CAPTURES[capture], k.angle, ps(s.setup), ps(s.hold));
                }
            }
        }
    }
    let passed = unseen.iter().filter(|u| u.passes()).count();
    let _ = writeln!(text, "unseen skews: {passed} of {} halfway points pass (full netlist passes {} ps toward the anchor and fails {} ps beyond the crunched boundary)", unseen.len(), settings.unseen * 1e12, settings.unseen * 1e12);
    for u in unseen.iter().filter(|u| !u.passes()) {
        let _ = writeln!(text, "  MISS state {} {} at {:.2} degrees: inside {}, outside {}", u.state + 1, CAPTURES[u.capture], u.angle, verdict_word(&u.inside), verdict_word(&u.outside));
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

    /// The summary line, `which` naming the netlist or state
    pub fn line(&self, which: &str) -> String {
        format!(
            "second measurement, setup of the rise capture {which}: at {} ps necrun {} ps, ngspice meas {} ps; at {} ps meas {} against the limit of {} ps{}",
            ps(self.setup_pass),
            ps(self.necrun_delay),
            ps(self.meas_pass),
            ps(self.setup_fail),
            self.meas_fail.map(|d| format!("{} ps", ps(d))).unwrap_or_else(|| "no Q edge".into()),
            ps(self.limit),
            if self.passes() { "" } else { "  MISS" }
        )
    }
}

/// The setup of the rising capture on the 0 degree ray, measured again
fn second_measurement(tracer: &Tracer, pair: &Pair, ray: &Traced) -> Result<SecondMeasurement> {
    let ctx = tracer.ctx;
    let frame = &pair.frame;
    let target = &tracer.target;
    let capture = &ray.rays[0];
    let (Some(pass), Some(fail), Some(necrun_delay)) = (capture.boundary(), capture.fail, capture.pass_delay) else {
        bail!("the 0 degree ray of the rise capture has no bracket to measure again");
    };
    let data = target.data().to_string();
    let output = tracer.output.clone();
    let trigger = match tracer.kind {
        Kind::Flop => Crossing::first(&target.clock, tracer.kind.closing()),
        Kind::Latch { .. } => Crossing::first(&data, target.data_edge(Edge::Rise)),
    };
    let target_crossing = Crossing::first(&output, Edge::Rise);
    let meas = |r: f64| -> Result<Option<f64>> {
        let skews = constraint::skews(frame, 0.0, r);
        let deck = ctx.deck(&format!("setup of {} at {data}, measured twice", ctx.cell.name));
        let bench = setuphold::bench_at(&ctx.cell, &ctx.ports, deck, ctx.key("setuphold-meas"), &ctx.corner.name, ctx.corner.vdd, &output, target, frame, tracer.settings.load, skews, frame.anchor_skews())?;
        match crosscheck::meas_between(ctx, &bench, frame.tstep, frame.closing[0] + frame.window, &trigger, &target_crossing) {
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

/// Both captures in two panels, a series for each netlist and side state; halfway points as markers
fn write_png(path: &Path, title: &str, cell: &Cell, targets: &[Target], netlists: &[&str], rows: &[Row]) -> Result<()> {
    let data = targets.first().map(|t| t.data().to_string()).unwrap_or_default();
    let mut panels = Vec::new();
    for capture in 0..2 {
        let mut series = Vec::new();
        for (state, target) in targets.iter().enumerate() {
            for &netlist in netlists {
                let (name, joined) = match netlist {
                    "full" => ("full extraction".to_string(), true),
                    "crunched-halfway" => ("crunched, halfway rays".to_string(), false),
                    other => (other.to_string(), true),
                };
                let name = if targets.len() > 1 { format!("{name}, {}", target.side_levels(cell).iter().map(|(p, h)| format!("{p}={}", u8::from(*h))).collect::<Vec<_>>().join(" ")) } else { name };
                let points = rows
                    .iter()
                    .filter(|r| r.netlist == netlist && r.state == state && r.capture == capture)
                    .filter_map(|r| r.skews.map(|s| (s.setup * 1e12, s.hold * 1e12)))
                    .collect();
                let knee = if joined { knee(rows, netlist, state, capture).and_then(|k| k.skews).map(|s| (s.setup * 1e12, s.hold * 1e12)) } else { None };
                series.push(ContourSeries { name, points, joined, knee });
            }
        }
        let title = if capture == 0 { format!("Q rises (setup of the capture, hold of {data}'s trailing edge)") } else { format!("Q falls (setup of the capture, hold of {data}'s trailing edge)") };
        panels.push(ContourPanel { title, series });
    }
    write_contour_png(path, title, &panels)
}

/// Our figures on the crunched netlist at the kit's grid points, from the characterisation's CSV
fn crunched_on(ctx: &Context, root: &Path, data: &str, kit: &[Table; 4]) -> Result<[Table; 4]> {
    let path = root.join("build/char").join(&ctx.cell.name).join(&ctx.corner.name).join("crunched").join("constraints.csv");
    constraints_at(&path, Kind::of(&ctx.cell)?, data, kit).map_err(|e| anyhow!("{e:#}; run necrun char --constraints first"))
}

/// The plain netlist on the kit's constraint index, against the kit, with the extraction's shift beside it
fn plain(root: &Path, args: &ContourArgs, targets: &[Target], outputs: &mut Outputs) -> Result<()> {
    let ctx = context(root, args, targets[0].data(), "plain", "kit", &netlist_path(root, &args.cell, "plain")?)?;
    let tracers: Vec<Tracer> = targets.iter().map(|t| Tracer::for_target(&ctx, t.clone())).collect::<Result<_>>()?;
    let (data_pin, clock_pin) = (targets[0].data(), targets[0].clock.as_str());
    let reference = liberty_kit_tables(&ctx, data_pin, clock_pin)?;
    let (data, clock) = (reference[0].index_1.clone(), reference[0].index_2.clone());
    let mut solved = Vec::new();
    constraint::solve_grid(&tracers, &data, &clock, &mut solved)?;
    let table = |figure: usize| constraint::table_of(&data, &clock, &solved, figure);
    let ours = [table(0)?, table(1)?, table(2)?, table(3)?];
    let crunched = crunched_on(&ctx, root, data_pin, &reference);
    let plain_median = median_error_pct(&ours, &reference)?;
    let crunched_median = crunched.as_ref().ok().map(|c| median_error_pct(c, &reference)).transpose()?;

    // OUTPUTS
    let kind = Kind::of(&ctx.cell)?;
    let mut csv = csv::Writer::from_path(outputs.path("plain.csv")?)?;
    csv.write_record(["table", "data_slew", "clock_slew", "kit_ns", "plain_ns", "crunched_ns", "plain_error_pct", "shift_ps"])?;
    let unit_ps = ctx.time_unit() * 1e12;
    for figure in 0..4 {
        for (i, d) in data.iter().enumerate() {
            for (j, c) in clock.iter().enumerate() {
                let k = reference[figure].values[i][j];
                let p = ours[figure].values[i][j];
                let x = crunched.as_ref().ok().map(|t| t[figure].values[i][j]);
                csv.write_record([
                    constraint::table_name(kind, data_pin, figure),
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
    let _ = writeln!(text, "cell {} corner {}: setup and hold of {data_pin} on the kit's plain netlist on the kit's {} x {} constraint index", ctx.cell.name, ctx.corner.name, data.len(), clock.len());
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
    outputs.write("plain.txt", &text)?;
    outputs.note(text.clone());
    print!("{text}");
    record_count_as(root, &ctx, "contour-plain", ctx.engine.transient_count())?;
    if plain_median > PLAIN_MEDIAN_PCT {
        bail!("the plain netlist's median error against the kit is {plain_median:.2} %, over the bound of {PLAIN_MEDIAN_PCT} %");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(netlist: &str, capture: usize, angle: f64, setup: f64, hold: f64) -> Row {
        Row { netlist: netlist.into(), state: 0, capture, angle, skews: Some(Skews { setup, hold }), beyond: None, delay: None, status: "bracketed".into(), probes: 1, cold: 15 }
    }

    #[test]
    fn spend_per_ray_and_point_beside_the_whole_ray() {
        let spend = Spend { rays: 4, transients: 30, cold: 60 };
        let line = spend.line("full");
        assert!(line.contains("4 rays, 30 transients, 7.5 a ray and 3.8 a contour point"), "{line}");
        assert!(line.ends_with("would take 15.0 a ray"), "{line}");
        assert!(Spend::default().line("none").contains("0.0 a ray"));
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
        let judge = |inside: Result<Verdict, String>, outside: Result<Verdict, String>| Unseen { state: 0, angle: 52.5, capture: 0, crunched: at, inside, outside }.passes();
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
        assert_eq!(knee(&[a.clone(), b.clone(), c.clone()], "full", 0, 0).unwrap().angle, 60.0);
        assert_eq!(knee(&[c.clone(), b.clone(), a.clone()], "full", 0, 0).unwrap().angle, 60.0);
        assert!(knee(&[], "full", 0, 0).is_none());
        let other_state = Row { state: 1, ..b };
        assert_eq!(knee(&[a.clone(), other_state.clone()], "full", 0, 0).unwrap().angle, 45.0);
        assert_eq!(knee(&[a, other_state], "full", 1, 0).unwrap().angle, 60.0);
    }

    fn cell(name: &str) -> Cell {
        Cell::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), name).unwrap()
    }

    #[test]
    fn pins_of_the_command() {
        let plain = targets(&cell("sg13g2_dfrbp_1"), None, None).unwrap();
        assert_eq!((plain.len(), plain[0].data(), plain[0].clock.as_str()), (1, "D", "CLK"));
        assert_eq!(describe_state(&cell("sg13g2_dfrbp_1"), &plain[0]), "D against CLK with RESET_B=1, Q rises as D rises");

        let scan = cell("sg13g2_sdfbbp_1");
        for (pin, states) in [("D", 2), ("SCD", 2), ("SCE", 2)] {
            assert_eq!(targets(&scan, Some(pin), Some("CLK")).unwrap().len(), states, "{pin}");
        }
        let enable = targets(&scan, Some("SCE"), None).unwrap();
        assert_eq!(describe_state(&scan, &enable[0]), "SCE against CLK with D=1, RESET_B=1, SCD=0, SET_B=1, Q rises as SCE falls");
        assert_eq!(state_columns(&scan, &enable), ["D", "RESET_B", "SCD", "SET_B"]);
        assert_eq!(state_values(&scan, &enable[1]), ["0", "1", "1", "1"]);

        let gate = targets(&cell("sg13g2_dllrq_1"), Some("D"), Some("GATE_N")).unwrap();
        assert_eq!(gate[0].clock, "GATE_N");
    }

    #[test]
    fn pins_that_are_not_data_or_clock_fail() {
        let scan = cell("sg13g2_sdfbbp_1");
        let message = |data: Option<&str>, clock: Option<&str>| format!("{:#}", targets(&scan, data, clock).unwrap_err());
        assert!(message(Some("RESET_B"), None).contains("RESET_B is not a data pin of sg13g2_sdfbbp_1 (its data pins are D, SCD, SCE)"));
        assert!(message(Some("Q"), None).contains("has no input Q"));
        assert!(message(Some("X"), None).contains("has no input X"));
        assert!(message(Some("D"), Some("SCE")).contains("SCE is not the clock or enable of sg13g2_sdfbbp_1 (that is CLK)"));
        assert!(message(Some("D"), Some("GATE")).contains("has no input GATE"));

        let latch = cell("sg13g2_dlhq_1");
        assert!(targets(&latch, Some("D"), Some("CLK")).is_err());
        assert!(targets(&latch, Some("GATE"), Some("GATE")).is_err());
    }
}
