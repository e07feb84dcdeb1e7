//! Testbench decks and their source waveforms.

use crate::config::Corner;
use crate::kit::Kit;
use crate::spice::SolverOptions;
use anyhow::{bail, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Thresholds of the library header, as fractions of the supply
#[derive(Debug, Clone, Copy)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &crate::liberty::Header) -> Thresholds {
        Thresholds {
            input: header.input_threshold_pct_rise / 100.0,
            output: header.output_threshold_pct_rise / 100.0,
            slew_lower: header.slew_lower_threshold_pct_rise / 100.0,
            slew_upper: header.slew_upper_threshold_pct_rise / 100.0,
            slew_derate: header.slew_derate_from_library,
        }
    }

    /// Rail-to-rail time of a straight ramp whose lower-to-upper time is the table's slew
    pub fn full_ramp(&self, slew: f64) -> f64 {
        slew * self.slew_derate / (self.slew_upper - self.slew_lower)
    }
}

/// A single pulse or a clock train, as ngspice's PULSE source takes it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    pub low: f64,
    pub high: f64,
    pub delay: f64,
    pub rise: f64,
    pub fall: f64,
    pub width: f64,
    pub period: f64,
}

impl Pulse {
    /// A level that never moves
    pub fn level(value: f64) -> Pulse {
        Pulse { low: value, high: value, delay: 0.0, rise: 1e-12, fall: 1e-12, width: 1.0, period: 2.0 }
    }

    /// The source's values as ngspice writes them; every time is positive so the waveform's points increase.
    pub fn values(&self) -> [f64; 7] {
        let positive = |t: f64| t.max(1e-15);
        [self.low, self.high, self.delay.max(0.0), positive(self.rise), positive(self.fall), positive(self.width), positive(self.period)]
    }

    pub fn spice(&self) -> String {
        let v = self.values();
        format!("pulse({} {} {} {} {} {} {})", g(v[0]), g(v[1]), g(v[2]), g(v[3]), g(v[4]), g(v[5]), g(v[6]))
    }

    pub fn alter(&self, source: &str) -> String {
        let v = self.values();
        format!("alter @{source}[pulse] = [ {} {} {} {} {} {} {} ]", g(v[0]), g(v[1]), g(v[2]), g(v[3]), g(v[4]), g(v[5]), g(v[6]))
    }

    /// Start of the k-th rising edge (k from 0)
    pub fn rise_start(&self, k: usize) -> f64 {
        self.delay + k as f64 * self.period
    }

    /// Start of the k-th falling edge
    pub fn fall_start(&self, k: usize) -> f64 {
        self.delay + self.rise + self.width + k as f64 * self.period
    }
}

/// A number as SPICE reads it, with full precision
pub fn g(value: f64) -> String {
    format!("{value:e}")
}

/// The top of every bench (title, models, netlist, options and temperature), then the lines the bench adds
pub struct Deck {
    pub title: String,
    pub models: PathBuf,
    pub section: String,
    pub netlist: PathBuf,
    pub solver: SolverOptions,
    pub temperature: f64,
    body: String,
}

impl Deck {
    pub fn new(title: &str, kit: &Kit, corner: &Corner, netlist: &Path, solver: &SolverOptions) -> Deck {
        Deck {
            title: title.to_string(),
            models: kit.mos_corner_lib(),
            section: corner.section.clone(),
            netlist: netlist.to_path_buf(),
            solver: solver.clone(),
            temperature: corner.temperature,
            body: String::new(),
        }
    }

    pub fn line(&mut self, line: &str) {
        self.body.push_str(line);
        self.body.push('\n');
    }

    /// True while no bench line has been added
    pub fn is_bare(&self) -> bool {
        self.body.is_empty()
    }

    pub fn finish(self) -> String {
        let solver = &self.solver;
        let mut text = String::new();
        let _ = writeln!(text, "{}", self.title);
        let _ = writeln!(text, ".lib {} {}", self.models.display(), self.section);
        let _ = writeln!(text, ".include {}", self.netlist.display());
        let _ = writeln!(text, "{}", crate::spice::options_line(solver));
        let _ = writeln!(text, ".temp {}", self.temperature);
        text.push_str(&self.body);
        text.push_str(".end\n");
        text
    }
}

/// A template with every @NAME@ field replaced in one pass, so that a filled value is never read
/// as a field. A field without a value, a value without a field and an unclosed field all fail.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = String::with_capacity(template.len());
    let mut used = vec![false; values.len()];
    let mut rest = template;
    while let Some(open) = rest.find('@') {
        text.push_str(&rest[..open]);
        let after = &rest[open + 1..];
        let Some(close) = after.find('@') else {
            bail!("unclosed field in the template: {}", rest[open..].lines().next().unwrap_or(""));
        };
        let name = &after[..close];
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_') {
            bail!("template field @{name}@ is not an upper-case name");
        }
        let Some(index) = values.iter().position(|(field, _)| *field == name) else {
            bail!("template field @{name}@ has no value");
        };
        text.push_str(&values[index].1);
        used[index] = true;
        rest = &after[close + 1..];
    }
    text.push_str(rest);
    if let Some(((field, _), _)) = values.iter().zip(&used).find(|(_, used)| !**used) {
        bail!("the template has no field @{field}@");
    }
    Ok(text)
}

/// The instance line of a cell whose ports are `ports`, each port on the node of its lower-case name
pub fn instance(cell: &str, ports: &[String]) -> String {
    let nodes: Vec<String> = ports.iter().map(|p| node(p)).collect();
    format!("xdut {} {}", nodes.join(" "), cell)
}

pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// Ports of one subcircuit of a netlist file, read with the project's SPICE reader
pub fn subckt_ports(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let parsed = crate::netlist::parse_file(netlist)?;
    match parsed.subckt(cell) {
        Some(subckt) => Ok(subckt.ports.clone()),
        None => bail!("{} has no subcircuit {cell}", netlist.display()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn full_ramp_from_slew() {
        let t = Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, slew_derate: 1.0 };
        assert!((t.full_ramp(0.6e-9) - 1e-9).abs() < 1e-21);
        let derated = Thresholds { slew_derate: 0.5, ..t };
        assert!((derated.full_ramp(0.6e-9) - 0.5e-9).abs() < 1e-21);
    }

    #[test]
    fn pulse_edges_and_text() {
        let p = Pulse { low: 0.0, high: 1.2, delay: 1e-9, rise: 1e-10, fall: 2e-10, width: 3e-9, period: 8e-9 };
        assert!((p.rise_start(1) - 9e-9).abs() < 1e-21);
        assert!((p.fall_start(0) - 4.1e-9).abs() < 1e-21);
        assert_eq!(p.spice(), "pulse(0e0 1.2e0 1e-9 1e-10 2e-10 3e-9 8e-9)");
        assert!(p.alter("vclk").starts_with("alter @vclk[pulse] = [ 0e0 1.2e0"));
    }

    #[test]
    fn zero_times_stay_increasing() {
        let p = Pulse { low: 0.0, high: 1.0, delay: 0.0, rise: 0.0, fall: 0.0, width: 0.0, period: 0.0 };
        let v = p.values();
        assert!(v[3] > 0.0 && v[4] > 0.0 && v[5] > 0.0 && v[6] > 0.0);
    }

    #[test]
    fn fill_replaces_every_field_once() {
        let values = [("TITLE", "a @NETLIST@ title".to_string()), ("NETLIST", "cell.spice".to_string())];
        assert_eq!(fill("@TITLE@\n.include @NETLIST@\n", &values).unwrap(), "a @NETLIST@ title\n.include cell.spice\n");
        assert_eq!(fill("@A@@A@", &[("A", "x".to_string())]).unwrap(), "xx");
    }

    #[test]
    fn fill_fails_on_missing_unused_or_garbled_fields() {
        let one = [("TITLE", "t".to_string())];
        assert!(format!("{:#}", fill("@TITLE@ @LOAD@", &one).unwrap_err()).contains("@LOAD@ has no value"));
        assert!(format!("{:#}", fill("@TITLE@", &[("TITLE", "t".to_string()), ("LOAD", "1".to_string())]).unwrap_err()).contains("no field @LOAD@"));
        assert!(format!("{:#}", fill("@TITLE@ @LOAD", &one).unwrap_err()).contains("unclosed"));
        assert!(fill("@TITLE@ @load@", &one).is_err());
        assert!(fill("@TITLE@ @@", &one).is_err());
    }

    #[test]
    fn deck_leaves_the_layout_allowance_to_the_netlist() {
        let kit = Kit::from_env().unwrap();
        let corner = Corner { name: "tt".into(), section: "mos_tt".into(), vdd: 1.2, temperature: 25.0, liberty: String::new() };
        let solver = crate::config::Method::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap().solver;
        let mut deck = Deck::new("title", &kit, &corner, Path::new("cell.spice"), &solver);
        deck.line(&instance("sg13g2_dfrbp_1", &["Q".into(), "CLK".into()]));
        let text = deck.finish();
        assert!(text.contains(".include cell.spice\n") && text.contains("xdut q clk sg13g2_dfrbp_1\n"), "{text}");
        assert!(!text.to_ascii_lowercase().contains("pre_layout"), "{text}");
    }
}
