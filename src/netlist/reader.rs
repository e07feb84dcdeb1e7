use super::Netlist;
use anyhow::Result;
use std::path::Path;

/// Reads a SPICE file. A garbled line fails with the file name and line number.
pub fn parse_file(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| anyhow::anyhow!("{}: {e}", path.display()))?;
    parse_str(&text, &path.display().to_string())
}

pub fn parse_str(_text: &str, _origin: &str) -> Result<Netlist> {
    anyhow::bail!("netlist reader not built yet")
}

/// A SPICE number with an optional scale suffix (f p n u m k meg g t) and unit letters.
pub fn parse_value(_word: &str) -> Option<f64> {
    None
}
