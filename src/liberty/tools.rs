//! OpenSTA and Yosys reads of a written library.

use anyhow::{bail, Result};
use std::path::Path;

pub fn sta_reads(_lib: &Path) -> Result<()> {
    bail!("sta check not built yet")
}

pub fn yosys_maps(_lib: &Path, _cell: &str) -> Result<()> {
    bail!("yosys check not built yet")
}
