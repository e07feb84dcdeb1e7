//! libngspice through its shared API: one private library copy and run folder a worker.

mod cache;
mod deck;
pub use deck::options_line;
mod ngspice;
mod progress;

use anyhow::{anyhow, bail, Context, Result};
use cache::{Cache, KeyParts, Lookup};
use deck::InitLine;
use ngspice::Instance;
use progress::Progress;
use serde::{de::DeserializeOwned, Deserialize, Serialize};
use std::collections::{BTreeSet, HashMap};
use std::ffi::OsString;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::{Mutex, OnceLock};
use std::time::Instant;

pub use deck::effective_iterations;

// PUBLIC TYPES

/// Solver options from necrun.toml, sent as `.options` and logged as set and as effective
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SolverOptions {
    pub itl1: u32,
    pub itl2: u32,
    pub itl4: u32,
    pub reltol: f64,
    pub method: String,
    /// least spacing of breakpoints, in seconds
    pub minbreak: f64,
    /// ngspice's largest time step (TMAX) as a share of each point's print step
    pub max_step_ratio: f64,
    /// truncation-error factor of the step control, ngspice's 7 when unset
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub trtol: Option<f64>,
    /// least charge of the step control in coulombs, ngspice's 1e-14 when unset
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub chgtol: Option<f64>,
}

/// The transient command of a point as the engine sends it, for decks that ngspice runs by itself
pub fn tran_line(tstep: f64, tstop: f64, solver: &SolverOptions) -> Result<String, String> {
    deck::tran_line(tstep, tstop, solver.max_step_ratio)
}

#[derive(Debug, Clone)]
pub struct EngineConfig {
    pub workers: usize,
    /// build/run/JOB; worker K runs in build/run/JOB/wK
    pub run_dir: PathBuf,
    pub cache_dir: PathBuf,
    pub retry_failed: bool,
    pub solver: SolverOptions,
    /// the kit's .spiceinit, copied beside every deck and sent line by line
    pub spiceinit: PathBuf,
    pub libngspice: PathBuf,
}

/// A testbench loaded once a worker: cell, corner, netlist and bench kind make its key.
#[derive(Debug, Clone)]
pub struct Bench {
    pub key: String,
    pub corner: String,
    /// deck lines without .tran or .control; the title comes first
    pub deck: String,
}

/// One point of a bench: alter commands, then a transient.
#[derive(Debug, Clone)]
pub struct Point {
    pub label: String,
    /// ngspice commands such as "alter @vclk[pwl] = [ 0 0 1n 1.2 ]" or "alter cload 0.1p"
    pub alters: Vec<String>,
    /// step and stop time in seconds
    pub tstep: f64,
    pub tstop: f64,
    /// vectors read back after the run, for example "time", "v(q)", "i(vd)". A name
    /// "rusage:COUNTER" gives what that rusage counter rose by during the run, as one value, and
    /// "elapsed:tran" the wall time of the transient command in seconds.
    pub vectors: Vec<String>,
}

pub const ELAPSED: &str = "elapsed:tran";

/// Vectors of one finished transient, by the names asked for
pub type Waves = HashMap<String, Vec<f64>>;

/// What a measurement makes of a finished run: the bench's criterion failed, or nothing can be read.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub enum MeasureError {
    Fail(String),
    Error(String),
}

/// The three outcomes of a point. An error has no value.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub enum Outcome<R> {
    Pass(R),
    Fail(String),
    Error(String),
}

pub struct Engine {
    pub config: EngineConfig,
    pool: rayon::ThreadPool,
    slots: Vec<Mutex<Option<Worker>>>,
    cache: Cache,
    version: String,
    /// digest of the init file, compiled models and model folders, part of every cache key
    models: String,
    transients: AtomicU64,
    /// wall time of all transient commands, in nanoseconds
    tran_nanos: AtomicU64,
    /// CPU time of the worker threads over all transient commands, in nanoseconds
    tran_cpu_nanos: AtomicU64,
    started: Instant,
    progress: OnceLock<Progress>, // set by the commands that report progress
    /// held for the engine's life, so a second engine on the same job fails at start
    _run_lock: std::fs::File,
}

// CONFIGURATION

impl EngineConfig {
    /// Paths of one job below the project root: run folders in build/run/JOB, the cache
    /// in build/cache, the kit's .spiceinit from $PDK_ROOT and libngspice beside the
    /// `ngspice` program on PATH, or from NGSPICE_LIBRARY.
    pub fn for_job(root: &Path, job: &str, workers: usize, solver: SolverOptions) -> Result<EngineConfig> {
        if job.is_empty() || job.contains(['/', '\\']) || job == "." || job == ".." {
            bail!("job name {job:?} cannot name a run folder");
        }
        if workers == 0 {
            bail!("the engine needs at least one worker");
        }
        let kit = crate::kit::Kit::from_env()?;
        let spiceinit = kit.spiceinit();
        if !spiceinit.is_file() {
            bail!("the kit has no ngspice init file {}", spiceinit.display());
        }
        let libngspice = libngspice()?;
        Ok(EngineConfig {
            workers,
            run_dir: root.join("build/run").join(job),
            cache_dir: root.join("build/cache"),
            retry_failed: false,
            solver,
            spiceinit,
            libngspice,
        })
    }
}

/// libngspice named by NGSPICE_LIBRARY, else ../lib/libngspice.so of the first
/// `ngspice` program on PATH
pub fn libngspice() -> Result<PathBuf> {
    find_libngspice(std::env::var_os("NGSPICE_LIBRARY"), std::env::var_os("PATH"))
}

fn find_libngspice(variable: Option<OsString>, path: Option<OsString>) -> Result<PathBuf> {
    if let Some(named) = variable.filter(|value| !value.is_empty()) {
        let library = PathBuf::from(named);
        if !library.is_file() {
            bail!("NGSPICE_LIBRARY names {}, which does not exist", library.display());
        }
        return Ok(library);
    }
    let program = path
        .iter()
        .flat_map(std::env::split_paths)
        .map(|folder| folder.join("ngspice"))
        .find(|candidate| candidate.is_file())
        .ok_or_else(|| anyhow!("no ngspice program on PATH and NGSPICE_LIBRARY is not set, so libngspice cannot be found"))?;
    let library = program
        .parent()
        .and_then(Path::parent)
        .map(|prefix| prefix.join("lib/libngspice.so"))
        .filter(|library| library.is_file())
        .ok_or_else(|| {
            anyhow!("{} has no ../lib/libngspice.so beside it; set NGSPICE_LIBRARY to the shared library", program.display())
        })?;
    Ok(library)
}

// ENGINE

/// What every worker needs to bring up an instance
#[derive(Clone)]
struct Setup {
    library: PathBuf,
    spiceinit: PathBuf,
    kit: Option<(PathBuf, String)>,
    init: Vec<InitLine>,
    solver: SolverOptions,
}

impl Engine {
    pub fn new(config: EngineConfig) -> Result<Engine> {
        let start = Instant::now();
        if config.workers == 0 {
            bail!("the engine needs at least one worker");
        }
        deck::check_solver(&config.solver)?;
        if !config.libngspice.is_file() {
            bail!("libngspice {} not found", config.libngspice.display());
        }
        let text = std::fs::read_to_string(&config.spiceinit)
            .with_context(|| format!("cannot read ngspice init file {}", config.spiceinit.display()))?;
        let kit = if text.contains("$PDK") || text.contains("${PDK") {
            Some(deck::kit_folders(&config.spiceinit)?)
        } else {
            None
        };
        let init = match &kit {
            Some((root, pdk)) => deck::init_lines(&text, root, pdk)?,
            None => deck::init_lines(&text, Path::new(""), "")?,
        };
        if let Some(stray) = ngspice::stray_init_files().first() {
            bail!(
                "libngspice would read {} in every instance and so change results outside the cache key; \
                 move it away (ngspice 45 cannot be told to skip it)",
                stray.display()
            );
        }
        std::fs::create_dir_all(&config.run_dir)
            .with_context(|| format!("cannot create run folder {}", config.run_dir.display()))?;
        std::fs::create_dir_all(&config.cache_dir)
            .with_context(|| format!("cannot create cache folder {}", config.cache_dir.display()))?;
        let run_lock = lock_run_folder(&config.run_dir)?;

        let models = deck::models_digest(&config.spiceinit, &init)?;
        let setup = Setup { library: config.libngspice.clone(), spiceinit: config.spiceinit.clone(), kit, init, solver: config.solver.clone() };
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(config.workers)
            .thread_name(|index| format!("ngspice-w{index}"))
            .build()
            .context("cannot start the worker pool")?;
        let slots: Vec<Mutex<Option<Worker>>> = (0..config.workers).map(|_| Mutex::new(None)).collect();

        // every instance is brought up on the thread that will use it
        let started = pool.broadcast(|context| {
            let index = context.index();
            let worker = Worker::start(index, &config.run_dir, &setup)?;
            let version = worker.version.clone();
            *lock(&slots[index]) = Some(worker);
            Ok::<String, anyhow::Error>(version)
        });
        let versions: Vec<String> = started.into_iter().collect::<Result<_>>()?;
        let version = versions[0].clone();
        if let Some(other) = versions.iter().find(|found| **found != version) {
            bail!("workers report different ngspice versions ({version} and {other})");
        }

        let cache = Cache::new(&config.cache_dir);
        Ok(Engine { config, pool, slots, cache, version, models, transients: AtomicU64::new(0), tran_nanos: AtomicU64::new(0), tran_cpu_nanos: AtomicU64::new(0), started: start, progress: OnceLock::new(), _run_lock: run_lock })
    }

    /// Reports the points done of those planned so far, the transients and the time since the
    /// engine started on stderr, unless NECRUN_PROGRESS is off. An engine is quiet without it.
    pub fn show_progress(&self) -> Result<()> {
        let value = std::env::var_os(progress::VARIABLE).map(|value| value.to_string_lossy().into_owned());
        if progress::wanted(value.as_deref())? {
            let label = self.config.run_dir.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
            let _ = self.progress.set(Progress::stderr(&label));
        }
        Ok(())
    }

    /// Runs every point of a bench on the pool and measures each finished run.
    /// `measurement` names the measure in the cache key. Outcomes come back in the
    /// order of `points`.
    pub fn run<R, M>(&self, bench: &Bench, points: &[Point], measurement: &str, measure: M) -> Vec<Outcome<R>>
    where
        R: Serialize + DeserializeOwned + Send,
        M: Fn(&Point, &Waves) -> Result<R, MeasureError> + Sync,
    {
        use rayon::prelude::*;

        let deck = deck::prepare(&bench.deck, &self.config.solver)
            .and_then(|lines| cache::included_digest(&lines).map(|included| (lines, included)));
        // an edited include reloads the bench as well as missing the cache
        let digest = match &deck {
            Ok((lines, included)) => cache::digest(&[cache::digest(lines), included.clone()]),
            Err(_) => String::new(),
        };
        let progress = self.progress.get();
        if let Some(progress) = progress {
            progress.plan(points.len(), self.transient_count(), self.started.elapsed());
        }
        let outcomes = self.pool.install(|| {
            points
                .par_iter()
                .map(|point| {
                    let outcome = self.point(bench, &deck, &digest, point, measurement, &measure);
                    if let Some(progress) = progress {
                        progress.point_done(self.transient_count(), self.started.elapsed());
                    }
                    outcome
                })
                .collect()
        });
        if let Some(progress) = progress {
            progress.pause();
        }
        outcomes
    }

    /// Transients run by this engine so far, cache hits not counted
    pub fn transient_count(&self) -> u64 {
        self.transients.load(Ordering::SeqCst)
    }

    /// Wall time of the transient commands counted by `transient_count`, in seconds, summed over workers
    pub fn transient_seconds(&self) -> f64 {
        self.tran_nanos.load(Ordering::SeqCst) as f64 * 1e-9
    }

    /// CPU time of the worker threads over the transient commands, in seconds. It does not move
    /// with the load of the machine as the wall time does. None where the kernel does not give
    /// the time of a thread.
    pub fn transient_cpu_seconds(&self) -> Option<f64> {
        thread_cpu_nanos().map(|_| self.tran_cpu_nanos.load(Ordering::SeqCst) as f64 * 1e-9)
    }

    /// ngspice version of the loaded library, for example "ngspice-45"
    pub fn version(&self) -> &str {
        &self.version
    }

    pub fn worker_log(&self, index: usize) -> PathBuf {
        self.config.run_dir.join(format!("w{index}")).join("worker.log")
    }

    fn point<R, M>(
        &self,
        bench: &Bench,
        deck: &Result<(Vec<String>, String), String>,
        digest: &str,
        point: &Point,
        measurement: &str,
        measure: &M,
    ) -> Outcome<R>
    where
        R: Serialize + DeserializeOwned + Send,
        M: Fn(&Point, &Waves) -> Result<R, MeasureError> + Sync,
    {
        let (deck, included) = match deck {
            Ok((lines, included)) => (lines, included),
            Err(reason) => return Outcome::Error(reason.clone()),
        };
        let tran = match deck::tran_line(point.tstep, point.tstop, self.config.solver.max_step_ratio) {
            Ok(line) => line,
            Err(reason) => return Outcome::Error(reason),
        };
        if let Some(bad) = point.alters.iter().find(|alter| alter.contains(['\n', '\r'])) {
            return Outcome::Error(format!("point command spans lines: {bad:?}"));
        }

        let key = cache::key(&KeyParts {
            deck,
            included,
            models: &self.models,
            alters: &point.alters,
            tran: &tran,
            vectors: &point.vectors,
            corner: &bench.corner,
            measurement,
            version: &self.version,
        });
        let index = rayon::current_thread_index().expect("points run on the engine pool");
        let mut note = None;
        match self.cache.get::<R>(&key) {
            Lookup::Hit(outcome) if matches!(outcome, Outcome::Pass(_)) || !self.config.retry_failed => {
                self.log(index, &format!("point {} {} cached {}", point.label, &key[..12], summary(&outcome)));
                return outcome;
            }
            Lookup::Hit(_) => note = Some("cached failure run again".to_string()),
            Lookup::Garbled(reason) => note = Some(format!("cache entry unreadable, run again: {reason}")),
            Lookup::Miss => {}
        }

        let simulated = {
            let mut slot = lock(&self.slots[index]);
            match slot.as_mut() {
                Some(worker) => {
                    if let Some(note) = &note {
                        worker.log(&format!("point {} {}", point.label, note));
                    }
                    worker.run_point(bench, deck, digest, point, &tran, &self.transients, [&self.tran_nanos, &self.tran_cpu_nanos])
                }
                None => Err(Failure::uncached(format!("worker {index} has no ngspice instance"))),
            }
        };

        let (outcome, keep) = match simulated {
            Ok(waves) => {
                let outcome = match measure(point, &waves) {
                    Ok(value) => Outcome::Pass(value),
                    Err(MeasureError::Fail(reason)) => Outcome::Fail(reason),
                    Err(MeasureError::Error(reason)) => Outcome::Error(reason),
                };
                (outcome, true)
            }
            Err(failure) => (Outcome::Error(failure.reason), failure.keep),
        };

        let mut line = format!("point {} {} {}", point.label, &key[..12], summary(&outcome));
        if keep {
            if let Err(error) = self.cache.put(&key, &outcome) {
                line.push_str(&format!(" (not cached: {error:#})"));
            }
        } else {
            line.push_str(" (not cached)");
        }
        self.log(index, &line);
        outcome
    }

    fn log(&self, index: usize, line: &str) {
        if let Some(worker) = lock(&self.slots[index]).as_mut() {
            worker.log(line);
        }
    }
}

impl Drop for Engine {
    fn drop(&mut self) {
        if let Some(progress) = self.progress.get() {
            progress.close(self.transient_count(), self.started.elapsed());
        }
    }
}

fn summary<R>(outcome: &Outcome<R>) -> String {
    match outcome {
        Outcome::Pass(_) => "pass".into(),
        Outcome::Fail(reason) => format!("fail: {reason}"),
        Outcome::Error(reason) => format!("error: {reason}"),
    }
}

/// An exclusive lock on build/run/JOB/lock, released when the process ends
fn lock_run_folder(run_dir: &Path) -> Result<std::fs::File> {
    let path = run_dir.join("lock");
    let file = std::fs::OpenOptions::new().create(true).truncate(false).write(true).open(&path).with_context(|| format!("cannot open {}", path.display()))?;
    match file.try_lock() {
        Ok(()) => Ok(file),
        Err(std::fs::TryLockError::WouldBlock) => bail!("run folder {} is in use by another necrun; one engine a job at a time", run_dir.display()),
        Err(std::fs::TryLockError::Error(error)) => Err(anyhow!("cannot lock {}: {error}", path.display())),
    }
}

fn lock<T>(mutex: &Mutex<T>) -> std::sync::MutexGuard<'_, T> {
    mutex.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// WORKER

/// Why a point has no waves. `keep` is false where the cause lies outside the deck
/// and the point (a library that will not load, a file that cannot be written).
struct Failure {
    reason: String,
    keep: bool,
}

impl Failure {
    fn deck(reason: String) -> Failure {
        Failure { reason, keep: true }
    }

    fn uncached(reason: String) -> Failure {
        Failure { reason, keep: false }
    }
}

struct LoadedBench {
    key: String,
    digest: String,
    /// everything the points' commands have changed since the load
    touched: BTreeSet<String>,
    /// set when the last point stopped half way; the next point loads the bench afresh
    dirty: bool,
    /// the load failed with this reason, and every point of the bench gets it
    error: Option<String>,
}

struct Worker {
    folder: PathBuf,
    instance: Option<Instance>,
    bench: Option<LoadedBench>,
    log: std::fs::File,
    version: String,
    setup: Setup,
}

static GENERATION: AtomicU64 = AtomicU64::new(0);

impl Worker {
    fn start(index: usize, run_dir: &Path, setup: &Setup) -> Result<Worker> {
        let folder = run_dir.join(format!("w{index}"));
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;

        // Library copies of earlier runs are unlinked only. A process that still has
        // one mapped keeps it, because no file is ever written in place.
        if let Ok(entries) = std::fs::read_dir(&folder) {
            for entry in entries.flatten() {
                if entry.file_name().to_string_lossy().starts_with("lib-") {
                    let _ = std::fs::remove_dir_all(entry.path());
                }
            }
        }
        std::fs::copy(&setup.spiceinit, folder.join(".spiceinit"))
            .with_context(|| format!("cannot copy {} to {}", setup.spiceinit.display(), folder.display()))?;
        let log_path = folder.join("worker.log");
        let log = std::fs::File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;

        let mut worker = Worker { folder, instance: None, bench: None, log, version: String::new(), setup: setup.clone() };
        worker.log(&format!("worker {index}"));
        worker.bring_up()?;
        for line in deck::solver_report(&worker.version, &worker.setup.solver) {
            worker.log(&line);
        }
        Ok(worker)
    }

    fn log(&mut self, line: &str) {
        let _ = writeln!(self.log, "{line}");
    }

    /// Loads a fresh copy of libngspice and sends it the init commands
    fn bring_up(&mut self) -> Result<()> {
        self.instance = None;
        self.bench = None;
        let generation = GENERATION.fetch_add(1, Ordering::Relaxed);
        let folder = self.folder.join(format!("lib-{}-{generation}", std::process::id()));
        let mut instance = Instance::load(&self.setup.library, &folder)?;
        let version = instance.version()?;
        if !self.version.is_empty() && self.version != version {
            bail!("reloaded libngspice reports {version}, not {}", self.version);
        }

        let mut commands = vec!["set num_threads=1".to_string(), "set noinit".to_string()];
        if let Some((root, pdk)) = &self.setup.kit {
            commands.push(format!("setcs PDK_ROOT = {}", root.display()));
            commands.push(format!("setcs PDK = {pdk}"));
        }
        let osdi_folder = folder.join("osdi");
        for line in &self.setup.init {
            match line {
                InitLine::Command(command) => commands.push(command.clone()),
                InitLine::Osdi(path) => {
                    // each instance writes its own callbacks into the model library's globals
                    std::fs::create_dir_all(&osdi_folder)?;
                    let name = path.file_name().ok_or_else(|| anyhow!("osdi line names no file: {}", path.display()))?;
                    let copy = osdi_folder.join(name);
                    std::fs::copy(path, &copy).with_context(|| format!("cannot copy OSDI model {}", path.display()))?;
                    commands.push(format!("osdi '{}'", copy.display()));
                }
            }
        }
        for command in &commands {
            let finished = instance.command(command)?;
            let lines = instance.take_lines();
            if !finished || instance.exit_notice().is_some() {
                bail!("libngspice exited on init command `{command}`");
            }
            if let Some(reason) = deck::complaint(&lines) {
                bail!("init command `{command}` failed: {reason}");
            }
        }
        self.log(&format!("instance {} {version}", folder.display()));
        self.version = version;
        self.instance = Some(instance);
        Ok(())
    }

    /// After a controlled exit the instance is unloaded and a fresh copy brought up.
    fn exited(&mut self, during: &str) -> Failure {
        let (notice, lines) = match self.instance.as_mut() {
            Some(instance) => (instance.exit_notice(), instance.take_lines()),
            None => (None, Vec::new()),
        };
        let kind = match notice {
            Some(notice) if notice.quit => format!("quit, status {}", notice.status),
            Some(notice) => format!("error, status {}", notice.status),
            None => "no notice".to_string(),
        };
        let mut reason = format!("ngspice ControlledExit ({kind}) during {during}");
        if let Some(complaint) = deck::complaint(&lines) {
            reason.push_str(&format!(": {complaint}"));
        }
        self.log(&reason);
        self.instance = None;
        self.bench = None;
        match self.bring_up() {
            Ok(()) => self.log("instance reloaded"),
            Err(error) => self.log(&format!("reload failed: {error:#}")),
        }
        Failure::deck(reason)
    }

    fn instance(&mut self) -> Result<&mut Instance, Failure> {
        if self.instance.is_none() {
            self.bring_up().map_err(|error| Failure::uncached(format!("cannot bring up libngspice: {error:#}")))?;
        }
        Ok(self.instance.as_mut().expect("instance just brought up"))
    }

    /// Loads the bench unless it is loaded already in a state that this point's
    /// commands fully set again
    fn ensure_bench(&mut self, bench: &Bench, deck: &[String], digest: &str, targets: &BTreeSet<String>) -> Result<(), Failure> {
        if let Some(loaded) = &self.bench {
            if loaded.key == bench.key && loaded.digest == digest {
                if let Some(reason) = &loaded.error {
                    return Err(Failure::deck(reason.clone()));
                }
                if !loaded.dirty && deck::covers(targets, &loaded.touched) {
                    return Ok(());
                }
            }
        }

        let had_bench = self.bench.take().is_some();
        let instance = self.instance()?;
        if had_bench {
            instance.command("remcirc").map_err(|error| Failure::uncached(format!("{error:#}")))?;
            instance.take_lines();
        }
        let finished = instance.circuit(deck).map_err(|error| Failure::deck(format!("{error:#}")))?;
        if !finished || instance.exit_notice().is_some() {
            return Err(self.exited(&format!("loading bench {}", bench.key)));
        }
        let lines = instance.take_lines();
        let error = deck::complaint(&lines).map(|reason| format!("bench {} does not load: {reason}", bench.key));

        let file = self.folder.join(format!("{}.cir", file_name(&bench.key)));
        if let Err(error) = std::fs::write(&file, deck.join("\n") + "\n") {
            self.log(&format!("cannot write {}: {error}", file.display()));
        }
        match &error {
            Some(reason) => self.log(reason),
            None => self.log(&format!("bench {} loaded", bench.key)),
        }
        self.bench = Some(LoadedBench {
            key: bench.key.clone(),
            digest: digest.to_string(),
            touched: BTreeSet::new(),
            dirty: false,
            error: error.clone(),
        });
        match error {
            Some(reason) => Err(Failure::deck(reason)),
            None => Ok(()),
        }
    }

    fn run_point(
        &mut self,
        bench: &Bench,
        deck: &[String],
        digest: &str,
        point: &Point,
        tran: &str,
        transients: &AtomicU64,
        times: [&AtomicU64; 2],
    ) -> Result<Waves, Failure> {
        self.keep_point_deck(bench, deck, point, tran);
        let targets: BTreeSet<String> = point.alters.iter().map(|alter| deck::target(alter)).collect();
        self.ensure_bench(bench, deck, digest, &targets)?;
        let result = self.simulate(point, tran, &targets, transients, times);
        if result.is_err() {
            if let Some(loaded) = self.bench.as_mut() {
                loaded.dirty = true;
            }
        }
        result
    }

    /// Writes points/BENCH.LABEL.cir, which `ngspice -b` reruns in the worker folder. A deck that
    /// cannot be written is logged and the point runs all the same.
    fn keep_point_deck(&mut self, bench: &Bench, deck: &[String], point: &Point, tran: &str) {
        let name = format!("{}.{}", file_name(&bench.key), file_name(&point.label));
        let folder = self.folder.join("points");
        let file = folder.join(format!("{name}.cir"));
        let text = deck::point_deck(deck, &point.alters, tran, &point.vectors, &format!("points/{name}.data"));
        if let Err(error) = std::fs::create_dir_all(&folder).and_then(|()| std::fs::write(&file, text)) {
            self.log(&format!("cannot write {}: {error}", file.display()));
        }
    }

    /// Runs one point; `times` gathers the wall and CPU time of its transient command
    fn simulate(&mut self, point: &Point, tran: &str, targets: &BTreeSet<String>, transients: &AtomicU64, times: [&AtomicU64; 2]) -> Result<Waves, Failure> {
        self.instance()?.take_lines();

        for alter in &point.alters {
            let instance = self.instance()?;
            let finished = instance.command(alter).map_err(|error| Failure::deck(format!("{error:#}")))?;
            if !finished || instance.exit_notice().is_some() {
                return Err(self.exited(&format!("`{alter}`")));
            }
            let lines = instance.take_lines();
            if let Some(reason) = deck::complaint(&lines) {
                return Err(Failure::deck(format!("`{alter}`: {reason}")));
            }
        }
        if let Some(loaded) = self.bench.as_mut() {
            loaded.touched.extend(targets.iter().cloned());
        }

        let usage: Vec<&str> = point.vectors.iter().filter_map(|name| name.strip_prefix("rusage:")).collect();
        let mut before = Vec::new();
        for name in &usage {
            before.push(self.rusage(name)?);
        }

        let instance = self.instance()?;
        instance.take_progress();
        transients.fetch_add(1, Ordering::SeqCst);
        let started = std::time::Instant::now();
        let cpu_started = thread_cpu_nanos();
        let finished = instance.command(tran).map_err(|error| Failure::deck(format!("{error:#}")))?;
        let duration = started.elapsed();
        let elapsed = duration.as_secs_f64();
        times[0].fetch_add(duration.as_nanos() as u64, Ordering::SeqCst);
        if let (Some(start), Some(end)) = (cpu_started, thread_cpu_nanos()) {
            times[1].fetch_add(end.saturating_sub(start), Ordering::SeqCst);
        }
        let lines = instance.take_lines();
        let progress = instance.take_progress();
        self.log(&format!("point {} `{tran}` reached {:e} s in {} points", point.label, progress.scale, progress.points));
        let instance = self.instance()?;
        if deck::interrupted(&lines) {
            ngspice::interrupt_process();
        }
        if !finished || instance.exit_notice().is_some() {
            return Err(self.exited(&format!("`{tran}`")));
        }
        if let Some(reason) = deck::complaint(&lines) {
            return Err(Failure::deck(reason));
        }
        let notes: Vec<String> = deck::notes(&lines).into_iter().map(str::to_string).collect();
        for note in notes {
            self.log(&format!("point {} ngspice {note}", point.label));
        }

        let instance = self.instance()?;
        let time = instance
            .vector("time")
            .map_err(|error| Failure::deck(format!("{error:#}")))?
            .ok_or_else(|| Failure::deck(format!("`{tran}` left no time vector")))?;
        let reached = time.last().copied().unwrap_or(f64::NEG_INFINITY);
        if !deck::reached_stop(reached, point.tstop) {
            return Err(Failure::deck(format!("run stopped at {reached:e} s before tstop {:e} s", point.tstop)));
        }

        let mut waves = Waves::new();
        for name in &point.vectors {
            if name.starts_with("rusage:") {
                continue;
            }
            if name == ELAPSED {
                waves.insert(name.clone(), vec![elapsed]);
                continue;
            }
            let values = if name == "time" {
                Some(time.clone())
            } else {
                self.instance()?.vector(name).map_err(|error| Failure::deck(format!("{error:#}")))?
            };
            match values {
                Some(values) => {
                    waves.insert(name.clone(), values);
                }
                None => return Err(Failure::deck(format!("vector {name} missing after `{tran}`"))),
            }
        }
        for (name, start) in usage.iter().zip(before) {
            let end = self.rusage(name)?;
            waves.insert(format!("rusage:{name}"), vec![end - start]);
        }

        let instance = self.instance()?;
        instance.take_lines();
        let finished = instance.command("destroy all").map_err(|error| Failure::deck(format!("{error:#}")))?;
        if !finished || instance.exit_notice().is_some() {
            return Err(self.exited("`destroy all`"));
        }
        instance.take_lines();
        Ok(waves)
    }

    /// One counter of `rusage`; they add up over the runs of a circuit
    fn rusage(&mut self, name: &str) -> Result<f64, Failure> {
        let instance = self.instance()?;
        instance.take_lines();
        let command = format!("rusage {name}");
        let finished = instance.command(&command).map_err(|error| Failure::deck(format!("{error:#}")))?;
        if !finished || instance.exit_notice().is_some() {
            return Err(self.exited(&format!("`{command}`")));
        }
        let lines = instance.take_lines();
        deck::rusage_value(&lines).ok_or_else(|| {
            let shown: Vec<&str> = lines.iter().map(|(_, line)| line.as_str()).collect();
            Failure::deck(format!("`{command}` printed no single value: {}", shown.join(" | ")))
        })
    }
}

/// CPU time of the calling thread, in nanoseconds, from the first field of Linux's schedstat.
/// ngspice runs every command on the thread that sends it, so this is ngspice's own time.
fn thread_cpu_nanos() -> Option<u64> {
    let text = std::fs::read_to_string("/proc/thread-self/schedstat").ok()?;
    text.split_whitespace().next()?.parse().ok()
}

/// A bench key as a file name
fn file_name(key: &str) -> String {
    key.chars().map(|c| if c.is_ascii_alphanumeric() || matches!(c, '-' | '_' | '.') { c } else { '_' }).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn library_from_variable_or_path() {
        let base = scratch("find-libngspice");
        let bin = base.join("prefix/bin");
        let lib = base.join("prefix/lib");
        std::fs::create_dir_all(&bin).unwrap();
        std::fs::create_dir_all(&lib).unwrap();
        std::fs::write(bin.join("ngspice"), "").unwrap();

        let path = Some(OsString::from(bin.as_os_str()));
        let missing = find_libngspice(None, path.clone()).unwrap_err().to_string();
        assert!(missing.contains("libngspice.so"), "{missing}");

        std::fs::write(lib.join("libngspice.so"), "").unwrap();
        assert_eq!(find_libngspice(None, path.clone()).unwrap(), lib.join("libngspice.so"));

        let named = base.join("nokit-libngspice.so");
        let absent = find_libngspice(Some(named.clone().into_os_string()), path.clone()).unwrap_err().to_string();
        assert!(absent.contains("NGSPICE_LIBRARY"), "{absent}");
        std::fs::write(&named, "").unwrap();
        assert_eq!(find_libngspice(Some(named.clone().into_os_string()), path).unwrap(), named);

        let nothing = find_libngspice(None, Some(OsString::from(base.as_os_str()))).unwrap_err().to_string();
        assert!(nothing.contains("no ngspice program on PATH"), "{nothing}");
        assert!(find_libngspice(Some(OsString::new()), None).is_err());
    }

    #[test]
    fn job_names() {
        let solver = SolverOptions { itl1: 100, itl2: 50, itl4: 10, reltol: 1e-3, method: "gear".into(), minbreak: 1e-15, max_step_ratio: 1.0, trtol: None, chgtol: None };
        assert!(EngineConfig::for_job(Path::new("."), "../up", 1, solver.clone()).is_err());
        assert!(EngineConfig::for_job(Path::new("."), "", 1, solver.clone()).is_err());
        assert!(EngineConfig::for_job(Path::new("."), "job", 0, solver).is_err());
    }

    #[test]
    fn bench_file_names() {
        assert_eq!(file_name("sg13g2_dfrbp_1/tt/full:clk2q"), "sg13g2_dfrbp_1_tt_full_clk2q");
    }
}
