//! libngspice through its shared API: one private library copy and run folder a worker.

use serde::{de::DeserializeOwned, Deserialize, Serialize};
use std::collections::HashMap;
use std::path::PathBuf;

/// Solver options from necrun.toml, sent as `.options` and logged as set and as effective
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SolverOptions {
    pub itl1: u32,
    pub itl2: u32,
    pub itl4: u32,
    pub reltol: f64,
    pub method: String,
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
    /// vectors read back after the run, for example "time", "v(q)", "i(vd)"
    pub vectors: Vec<String>,
}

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
}

impl Engine {
    pub fn new(config: EngineConfig) -> anyhow::Result<Engine> {
        Ok(Engine { config })
    }

    /// Runs every point of a bench on the pool and measures each finished run.
    /// `measurement` names the measure in the cache key.
    pub fn run<R, M>(&self, _bench: &Bench, points: &[Point], _measurement: &str, _measure: M) -> Vec<Outcome<R>>
    where
        R: Serialize + DeserializeOwned + Send,
        M: Fn(&Point, &Waves) -> Result<R, MeasureError> + Sync,
    {
        points.iter().map(|_| Outcome::Error("engine not built yet".into())).collect()
    }

    /// Transients run by this engine so far, cache hits not counted
    pub fn transient_count(&self) -> u64 {
        0
    }
}
