//! RC graph, TICER, TICER+ and Elmore moments.

use anyhow::Result;
use std::path::PathBuf;

#[derive(Debug, Clone, clap::Args)]
pub struct CrunchArgs {
    /// input netlist
    pub input: PathBuf,
    /// time threshold t, for example 8ps
    #[arg(long, default_value = "8ps")]
    pub tau: String,
    /// fill-in limit a of the second TICER pass
    #[arg(long, default_value_t = 0)]
    pub fill: i64,
    /// root node of a bare net
    #[arg(long)]
    pub root: Option<String>,
    /// load added below output ports, for example 0.3pF
    #[arg(long, default_value = "0.3pF")]
    pub port_load: String,
    /// one row a short
    #[arg(long)]
    pub trace: bool,
    /// cell description with pin roles; by default cells/SUBCKT.toml when it exists
    #[arg(long)]
    pub cell: Option<PathBuf>,
    /// crunched netlist
    #[arg(short = 'o', long)]
    pub output: PathBuf,
}

pub fn run(_args: &CrunchArgs) -> Result<()> {
    anyhow::bail!("crunch not built yet")
}
