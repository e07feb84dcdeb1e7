//! Magic driver: extraction with wire resistance, ports in the kit's order, device check.

use anyhow::Result;
use std::path::PathBuf;

#[derive(Debug, Clone, clap::Args)]
pub struct ExtractArgs {
    /// cell name, for example sg13g2_dfrbp_1
    pub cell: String,
    /// output folder; the netlist is written as OUT/CELL.spice
    #[arg(long, default_value = "build/extract")]
    pub out: PathBuf,
}

pub fn run(_args: &ExtractArgs) -> Result<()> {
    anyhow::bail!("extract not built yet")
}
