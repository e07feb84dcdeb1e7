use super::constraint::Tracer;
use super::context::{netlist_path, Context};
use super::latch::LatchArc;
use super::run::{self, ArcKind};
use super::NOMINAL;
use crate::config::Method;
use crate::spice::EngineConfig;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Largest move of a delay or transition when the step is halved, in seconds
pub const TIME_LIMIT: f64 = 0.1e-12;
/// Largest move of a pin capacitance when the step is halved, as a share of the value at the shorter step
pub const CAPACITANCE_LIMIT: f64 = 1e-3;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Quantity {
    Time,
    Capacitance,
}

impl Quantity {
    pub fn limit(self) -> f64 {
        match self {
            Quantity::Time => TIME_LIMIT,
            Quantity::Capacitance => CAPACITANCE_LIMIT,
        }
    }

    /// How far a figure moved: seconds for a time, a share of the value at the shorter step for a capacitance
    pub fn moved(self, coarse: f64, fine: f64) -> f64 {
        match self {
            Quantity::Time => (coarse - fine).abs(),
            Quantity::Capacitance => (coarse - fine).abs() / fine.abs(),
        }
    }

    pub fn show(self, moved: f64) -> String {
        match self {
            Quantity::Time => format!("{:.4} ps", moved * 1e12),
            Quantity::Capacitance => format!("{:.4} %", moved * 100.0),
        }
    }
}

/// One figure of one bench at one point, for example `Q/GATE_N nominal cell_rise`
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub bench: String,
    pub name: String,
    pub quantity: Quantity,
    pub value: f64,
}

/// Transients run by one bench kind and the wall and CPU time of ngspice that they took
#[derive(Debug, Clone, PartialEq)]
pub struct BenchTime {
    pub bench: String,
    pub transients: u64,
    pub seconds: f64,
    pub cpu_seconds: Option<f64>,
}

/// One figure at a step and at half of it
#[derive(Debug, Clone, PartialEq)]
pub struct Shift {
    pub name: String,
    pub quantity: Quantity,
    pub coarse: f64,
    pub fine: f64,
    pub moved: f64,
}

impl Shift {
    pub fn passes(&self) -> bool {
        self.moved <= self.quantity.limit()
    }
}

// BENCH KINDS

pub const CLOCK_TO_Q: &str = "clock-to-Q";
pub const ENABLE_TO_Q: &str = "enable-to-Q";
pub const DATA_TO_Q: &str = "D-to-Q";
pub const SETUP_HOLD: &str = "setup-hold";
pub const PIN_CAPACITANCE: &str = "pin capacitance";

/// The fastest point (first slew and load of the kit's delay index) and the nominal one, in library units
pub fn points(ctx: &Context) -> Result<[(&'static str, f64, f64); 2]> {
    let (slews, loads) = (&ctx.header.delay_index_1, &ctx.header.delay_index_2);
    if slews.len() <= NOMINAL.0 || loads.len() <= NOMINAL.1 {
        bail!("the kit's delay index has no nominal point");
    }
    Ok([("fastest", slews[0], loads[0]), ("nominal", slews[NOMINAL.0], loads[NOMINAL.1])])
}

/// Every figure of every bench kind of the cell at the fastest and the nominal point, with the
/// transients and ngspice time of each kind. The times hold for an engine of one worker.
pub fn figures(ctx: &Context) -> Result<(Vec<Figure>, Vec<BenchTime>)> {
    let points = points(ctx)?;
    let grid: Vec<(f64, f64)> = points.iter().map(|&(_, slew, load)| (slew, load)).collect();
    let mut figures = Vec::new();
    let mut times: Vec<BenchTime> = Vec::new();
    let stamp = || (ctx.engine.transient_count(), ctx.engine.transient_seconds(), ctx.engine.transient_cpu_seconds());
    let mut timed = |bench: &str, start: (u64, f64, Option<f64>)| {
        let now = stamp();
        let cpu_seconds = now.2.zip(start.2).map(|(end, begin)| end - begin);
        match times.iter_mut().find(|t| t.bench == bench) {
            Some(time) => {
                time.transients += now.0 - start.0;
                time.seconds += now.1 - start.1;
                time.cpu_seconds = time.cpu_seconds.zip(cpu_seconds).map(|(a, b)| a + b);
            }
            None => times.push(BenchTime { bench: bench.to_string(), transients: now.0 - start.0, seconds: now.1 - start.1, cpu_seconds }),
        }
    };

    // DELAY BENCHES
    for arc in run::arcs(&ctx.cell)? {
        let bench = match arc.kind {
            ArcKind::Clock => CLOCK_TO_Q,
            ArcKind::Latch(LatchArc::Enable) => ENABLE_TO_Q,
            ArcKind::Latch(LatchArc::Data) => DATA_TO_Q,
        };
        let start = stamp();
        let edges = run::simulate(ctx, &arc, &grid)?;
        timed(bench, start);
        for ((point, _, _), edges) in points.iter().zip(edges) {
            let values = [
                ("cell_rise", edges.rise_delay),
                ("cell_fall", edges.fall_delay),
                ("rise_transition", edges.rise_transition),
                ("fall_transition", edges.fall_transition),
            ];
            for (what, value) in values {
                figures.push(Figure { bench: bench.into(), name: format!("{} {point} {what}", arc.label()), quantity: Quantity::Time, value });
            }
        }
    }

    // SETUP-HOLD BENCH
    let tracer = Tracer::new(ctx)?;
    let pairs: Vec<(f64, f64)> = grid.iter().map(|&(slew, _)| (slew, slew)).collect();
    let start = stamp();
    let anchors = tracer.anchors(&pairs)?;
    timed(SETUP_HOLD, start);
    for ((point, _, _), pair) in points.iter().zip(&anchors) {
        for (capture, value) in ["rise", "fall"].iter().zip(pair.reference) {
            figures.push(Figure { bench: SETUP_HOLD.into(), name: format!("{SETUP_HOLD} {point} {capture} delay"), quantity: Quantity::Time, value });
        }
    }

    // PIN CAPACITANCE
    for &(point, slew, _) in &points {
        let start = stamp();
        let caps = run::capacitance(ctx, &[slew])?;
        timed(PIN_CAPACITANCE, start);
        for (pin, cap) in caps {
            for (edge, value) in [("rise", cap.rise), ("fall", cap.fall)] {
                figures.push(Figure { bench: PIN_CAPACITANCE.into(), name: format!("{pin} {point} {edge}_capacitance"), quantity: Quantity::Capacitance, value });
            }
        }
    }
    Ok((figures, times))
}

/// Pairs every figure at a step with the same figure at half of it. A figure that is missing at
/// either step, named twice or not finite fails the comparison.
pub fn compare(coarse: &[Figure], fine: &[Figure]) -> Result<Vec<Shift>, String> {
    let index = |figures: &[Figure], step: &str| -> Result<BTreeMap<String, Figure>, String> {
        let mut named = BTreeMap::new();
        for figure in figures {
            if !figure.value.is_finite() {
                return Err(format!("{} is {} at the {step} step", figure.name, figure.value));
            }
            if named.insert(figure.name.clone(), figure.clone()).is_some() {
                return Err(format!("{} is given twice at the {step} step", figure.name));
            }
        }
        Ok(named)
    };
    let coarse_named = index(coarse, "longer")?;
    let fine_named = index(fine, "shorter")?;
    if coarse_named.is_empty() {
        return Err("no figures to compare".into());
    }
    if let Some(name) = fine_named.keys().find(|name| !coarse_named.contains_key(*name)) {
        return Err(format!("{name} is missing at the longer step"));
    }
    let mut shifts = Vec::new();
    for figure in coarse {
        let other = fine_named.get(&figure.name).ok_or_else(|| format!("{} is missing at the shorter step", figure.name))?;
        if other.quantity != figure.quantity {
            return Err(format!("{} is a {:?} at one step and a {:?} at the other", figure.name, figure.quantity, other.quantity));
        }
        if figure.quantity == Quantity::Capacitance && other.value <= 0.0 {
            return Err(format!("{} is {:e} F at the shorter step", figure.name, other.value));
        }
        shifts.push(Shift { name: figure.name.clone(), quantity: figure.quantity, coarse: figure.value, fine: other.value, moved: figure.quantity.moved(figure.value, other.value) });
    }
    Ok(shifts)
}

/// The shift that uses most of its limit
pub fn worst(shifts: &[Shift]) -> Option<&Shift> {
    shifts.iter().max_by(|a, b| (a.moved / a.quantity.limit()).total_cmp(&(b.moved / b.quantity.limit())))
}

// CONTEXTS

/// Solver settings that a timestep run puts in place of those of necrun.toml
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Overrides {
    pub method: Option<String>,
    pub reltol: Option<f64>,
    pub trtol: Option<f64>,
    pub chgtol: Option<f64>,
}

impl Overrides {
    pub fn apply(&self, solver: &mut crate::spice::SolverOptions) {
        if let Some(method) = &self.method {
            solver.method = method.clone();
        }
        if let Some(reltol) = self.reltol {
            solver.reltol = reltol;
        }
        if self.trtol.is_some() {
            solver.trtol = self.trtol;
        }
        if self.chgtol.is_some() {
            solver.chgtol = self.chgtol;
        }
    }

    /// Folder suffix naming every setting that was replaced, empty when none was
    pub fn label(&self) -> String {
        let mut label = String::new();
        if let Some(method) = &self.method {
            label.push_str(&format!("-{method}"));
        }
        if let Some(reltol) = self.reltol {
            label.push_str(&format!("-reltol{reltol:e}"));
        }
        if let Some(trtol) = self.trtol {
            label.push_str(&format!("-trtol{trtol}"));
        }
        if let Some(chgtol) = self.chgtol {
            label.push_str(&format!("-chgtol{chgtol:e}"));
        }
        label
    }
}

/// A context on the given netlist whose engine caps the step at `ratio` times the print step, with
/// its own run folder below `run_root` and the cache in `cache_dir`.
#[allow(clippy::too_many_arguments)]
pub fn context(root: &Path, cell: &str, label: &str, netlist: &Path, ratio: f64, overrides: &Overrides, run_root: &Path, cache_dir: &Path, workers: usize) -> Result<Context> {
    let method = Method::load(root)?;
    let mut solver = method.solver.clone();
    solver.max_step_ratio = ratio;
    overrides.apply(&mut solver);
    let job = format!("timestep-{cell}-{label}-{}-{:e}{}-ratio{ratio}", solver.method, solver.reltol, overrides.label());
    let mut engine = EngineConfig::for_job(root, &job, workers, solver)?;
    engine.run_dir = run_root.join(&job);
    engine.cache_dir = cache_dir.to_path_buf();
    Context::on_engine(root, method, cell, "tt", label, netlist, engine)
}

/// The netlist of a label: the kit's plain netlist, or the full or crunched extraction
pub fn netlist(root: &Path, cell: &str, label: &str) -> Result<PathBuf> {
    netlist_path(root, cell, label)
}

// COMMAND

#[derive(Debug, Clone, clap::Args)]
pub struct TimestepArgs {
    pub cell: String,
    /// plain (the kit's netlist), full or crunched
    #[arg(long, default_value = "plain")]
    pub netlist: String,
    /// largest steps as shares of the print step, longest first, such as 1,0.5,0.25
    #[arg(long, value_delimiter = ',', required = true)]
    pub ratios: Vec<f64>,
    /// integration method instead of necrun.toml's
    #[arg(long)]
    pub method: Option<String>,
    /// relative tolerance instead of necrun.toml's
    #[arg(long)]
    pub reltol: Option<f64>,
    /// truncation-error factor of the step control instead of necrun.toml's
    #[arg(long)]
    pub trtol: Option<f64>,
    /// least charge of the step control instead of necrun.toml's, in coulombs
    #[arg(long)]
    pub chgtol: Option<f64>,
    #[arg(long, default_value_t = 1)]
    pub workers: usize,
    /// run every transient again in an emptied cache of the command's own
    #[arg(long)]
    pub fresh: bool,
}

/// Figures of one cell at each largest step, and how far each moved from the step before
pub fn run(args: &TimestepArgs) -> Result<()> {
    let root = std::env::current_dir()?;
    if !root.join("necrun.toml").exists() {
        bail!("run necrun timestep from the project root (no necrun.toml in {})", root.display());
    }
    let ratios = &args.ratios;
    let overrides = Overrides { method: args.method.clone(), reltol: args.reltol, trtol: args.trtol, chgtol: args.chgtol };
    let netlist = netlist(&root, &args.cell, &args.netlist)?;
    let folder = format!("{}{}", args.netlist, overrides.label());
    let out = root.join("build/timestep").join(&args.cell).join(folder);
    std::fs::create_dir_all(&out)?;
    let cache_dir = if args.fresh {
        let fresh = out.join("cache");
        if fresh.exists() {
            std::fs::remove_dir_all(&fresh)?;
        }
        fresh
    } else {
        root.join("build/cache")
    };

    let mut runs = Vec::new();
    let mut text = String::new();
    for &ratio in ratios {
        let ctx = context(&root, &args.cell, &args.netlist, &netlist, ratio, &overrides, &root.join("build/run"), &cache_dir, args.workers)?;
        let (figures, times) = figures(&ctx)?;
        let solver = &ctx.method.solver;
        let _ = writeln!(text, "max_step_ratio {ratio}, {} reltol {} trtol {} chgtol {}", solver.method, solver.reltol, solver.trtol.map_or("unset".into(), |v| v.to_string()), solver.chgtol.map_or("unset".into(), |v| format!("{v:e}")));
        for time in &times {
            let cpu = time.cpu_seconds.map(|s| format!("{s:.3} s")).unwrap_or_else(|| "unknown".into());
            let _ = writeln!(text, "  {}: {} transients, wall {:.3} s, CPU {cpu}", time.bench, time.transients, time.seconds);
        }
        runs.push((ratio, figures));
    }

    // FIGURES BY STEP
    let mut csv = csv::Writer::from_path(out.join("figures.csv"))?;
    let mut header = vec!["bench".to_string(), "figure".to_string(), "unit".to_string()];
    header.extend(ratios.iter().map(|ratio| format!("ratio {ratio}")));
    csv.write_record(&header)?;
    for (k, figure) in runs[0].1.iter().enumerate() {
        let (unit, scale) = match figure.quantity {
            Quantity::Time => ("ps", 1e12),
            Quantity::Capacitance => ("fF", 1e15),
        };
        let mut record = vec![figure.bench.clone(), figure.name.clone(), unit.to_string()];
        for (_, figures) in &runs {
            let value = figures.get(k).filter(|f| f.name == figure.name).map(|f| f.value).ok_or_else(|| anyhow!("{} is missing in one run", figure.name))?;
            record.push(format!("{:.4}", value * scale));
        }
        csv.write_record(&record)?;
    }
    csv.flush()?;

    // SHIFTS BETWEEN NEIGHBOURING STEPS
    for pair in runs.windows(2) {
        let ((coarse_ratio, coarse), (fine_ratio, fine)) = (&pair[0], &pair[1]);
        let shifts = compare(coarse, fine).map_err(|reason| anyhow!(reason))?;
        let misses = shifts.iter().filter(|s| !s.passes()).count();
        let _ = writeln!(text, "ratio {coarse_ratio} against {fine_ratio}: {misses} of {} figures beyond the limit", shifts.len());
        let mut benches: Vec<&str> = coarse.iter().map(|f| f.bench.as_str()).collect();
        benches.dedup();
        for bench in benches {
            let own: Vec<Shift> = shifts.iter().filter(|s| coarse.iter().any(|f| f.name == s.name && f.bench == bench)).cloned().collect();
            if let Some(shift) = worst(&own) {
                let _ = writeln!(text, "  {bench}: largest move {} ({})", shift.quantity.show(shift.moved), shift.name);
            }
        }
    }
    print!("{text}");
    std::fs::write(out.join("summary.txt"), &text)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn time(name: &str, ps: f64) -> Figure {
        Figure { bench: CLOCK_TO_Q.into(), name: name.into(), quantity: Quantity::Time, value: ps * 1e-12 }
    }

    fn cap(name: &str, ff: f64) -> Figure {
        Figure { bench: PIN_CAPACITANCE.into(), name: name.into(), quantity: Quantity::Capacitance, value: ff * 1e-15 }
    }

    fn one(coarse: Figure, fine: Figure) -> Shift {
        compare(&[coarse], &[fine]).unwrap().remove(0)
    }

    #[test]
    fn time_limit_in_both_orders() {
        assert!(one(time("d", 300.0), time("d", 300.099)).passes());
        assert!(one(time("d", 300.099), time("d", 300.0)).passes());
        assert!(!one(time("d", 300.0), time("d", 300.101)).passes());
        assert!(!one(time("d", 300.101), time("d", 300.0)).passes());
    }

    #[test]
    fn capacitance_limit_in_both_orders() {
        assert!(one(cap("c", 2.00199), cap("c", 2.0)).passes());
        assert!(one(cap("c", 1.99801), cap("c", 2.0)).passes());
        assert!(!one(cap("c", 2.00201), cap("c", 2.0)).passes());
        assert!(!one(cap("c", 1.99799), cap("c", 2.0)).passes());
    }

    #[test]
    fn missing_or_garbled_figures_fail() {
        let both = [time("a", 1.0), time("b", 2.0)];
        assert!(compare(&both, &both[..1]).unwrap_err().contains("b is missing at the shorter step"));
        assert!(compare(&both[..1], &both).unwrap_err().contains("b is missing at the longer step"));
        assert!(compare(&[], &[]).is_err());
        assert!(compare(&[time("a", f64::NAN)], &[time("a", 1.0)]).is_err());
        assert!(compare(&[time("a", 1.0)], &[time("a", f64::INFINITY)]).is_err());
        assert!(compare(&[time("a", 1.0), time("a", 1.0)], &[time("a", 1.0)]).unwrap_err().contains("twice"));
        assert!(compare(&[time("a", 1.0)], &[cap("a", 1.0)]).is_err());
        assert!(compare(&[cap("c", 1.0)], &[cap("c", 0.0)]).is_err());
    }

    #[test]
    fn worst_shift_against_its_limit() {
        let small_time = one(time("t", 100.0), time("t", 100.05));
        let large_cap = one(cap("c", 2.0018), cap("c", 2.0));
        assert_eq!(worst(&[small_time.clone(), large_cap.clone()]).unwrap().name, "c");
        assert_eq!(worst(&[large_cap, small_time.clone()]).unwrap().name, "c");
        let larger_time = one(time("u", 100.0), time("u", 100.08));
        assert_eq!(worst(&[small_time.clone(), larger_time.clone()]).unwrap().name, "u");
        assert_eq!(worst(&[larger_time, small_time]).unwrap().name, "u");
        assert!(worst(&[]).is_none());
    }
}
