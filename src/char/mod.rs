//! Clock-to-Q and latch tables, pin capacitance and the off-grid check.

pub mod bench;
pub mod constraint;
pub mod context;
pub mod crosscheck;
pub mod ctoq;
pub mod latch;
pub mod offgrid;
pub mod pincap;
pub mod ray;
pub mod report;
pub mod run;
pub mod setuphold;
pub mod states;
pub mod timestep;
pub mod wave;

#[derive(Debug, Clone, clap::Args)]
pub struct CharArgs {
    pub cell: String,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// full or crunched
    #[arg(long, default_value = "crunched")]
    pub netlist: String,
    #[arg(long)]
    pub workers: Option<usize>,
    /// run points that the cache holds as failed
    #[arg(long)]
    pub retry_failed: bool,
    /// setup and hold tables of every data pin (D, and SCD and SCE of a scan flop)
    #[arg(long)]
    pub constraints: bool,
}

pub use run::run;

/// The nominal point: the second slew and load of the kit's delay index
pub const NOMINAL: (usize, usize) = (1, 1);
