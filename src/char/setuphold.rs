//! Setup-hold bench: a data pulse around a closing edge of the clock or enable, both data edges in one transient.

use super::bench::{self, Deck, Pulse, Thresholds};
use super::ctoq::{grid, side_source, source_name};
use super::states::{self, SideState};
use super::wave::Pwl;
use crate::cell::Cell;
use crate::measure::{crossing, crossings, value_at, Edge};
use crate::spice::{Bench, MeasureError, Point, Waves};
use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};

const TEMPLATE: &str = include_str!("../../templates/spice/setup_hold.spice");

/// Time after the clear is released before the first data edge may start
const START: f64 = 0.5e-9;
const MARGIN: f64 = 0.2e-9;

/// Setup and hold skew of one capture, in seconds: setup from D's leading edge to the closing
/// edge, hold from the closing edge to D's trailing edge, both at 50 %
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Skews {
    pub setup: f64,
    pub hold: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// the active clock edge closes the master
    Flop,
    /// the enable's closing edge, falling for GATE and rising for GATE_N
    Latch { active_low: bool },
}

impl Kind {
    pub fn of(cell: &Cell) -> Result<Kind> {
        match cell.kind.as_str() {
            "flop" => Ok(Kind::Flop),
            "latch" => Ok(Kind::Latch { active_low: cell.enable_active_low() }),
            other => bail!("{} is a {other}; setup and hold are traced on flops and latches", cell.name),
        }
    }

    /// Direction of the closing edge
    /// Roles of the inputs that have setup and hold against the clock or enable
    pub fn data_roles(self) -> &'static [&'static str] {
        match self {
            Kind::Flop => &["data", "scan_data", "scan_enable"],
            Kind::Latch { .. } => &["data"],
        }
    }

    pub fn closing(self) -> Edge {
        match self {
            Kind::Flop | Kind::Latch { active_low: true } => Edge::Rise,
            Kind::Latch { active_low: false } => Edge::Fall,
        }
    }

    /// Liberty's timing types of setup and hold: named by the closing edge
    pub fn timing_types(self) -> (&'static str, &'static str) {
        match self.closing() {
            Edge::Rise => ("setup_rising", "hold_rising"),
            Edge::Fall => ("setup_falling", "hold_falling"),
        }
    }
}

/// The pin whose setup and hold are traced against the clock or enable, in one side state. The
/// captures keep Q's terms: the first raises Q, the second lowers it. In a state that rests high the
/// data pin falls where Q rises.
#[derive(Debug, Clone, PartialEq)]
pub struct Target {
    pub clock: String,
    pub state: SideState,
}

impl Target {
    /// Every side state of a data pin against a clock, after checking that the cell has both
    pub fn all(cell: &Cell, data: &str, clock: &str) -> Result<Vec<Target>> {
        let kind = Kind::of(cell)?;
        let inputs: Vec<&str> = cell.inputs().map(|p| p.name.as_str()).collect();
        let own = cell.clock_pin().ok_or_else(|| anyhow!("{} has no clock or enable", cell.name))?;
        let data_roles = kind.data_roles();
        let data_pins: Vec<&str> = cell.inputs().filter(|p| p.role.as_deref().is_some_and(|r| data_roles.contains(&r))).map(|p| p.name.as_str()).collect();
        for pin in [clock, data] {
            if !inputs.contains(&pin) {
                bail!("{} has no input {pin} (its inputs are {})", cell.name, inputs.join(", "));
            }
        }
        if clock != own.name {
            bail!("{clock} is not the clock or enable of {} (that is {})", cell.name, own.name);
        }
        if !data_pins.contains(&data) {
            bail!("{data} is not a data pin of {} (its data pins are {})", cell.name, data_pins.join(", "));
        }
        Target::sensitised(cell, data, clock, None)
    }

    /// The side states of a data pin in which it moves Q with every asynchronous pin deasserted,
    /// narrowed by an arc's `when`. States with a clear or preset asserted, or that the `when`
    /// excludes at either level of the data pin, are dropped; a pin left with no state fails.
    pub fn sensitised(cell: &Cell, data: &str, clock: &str, when: Option<&str>) -> Result<Vec<Target>> {
        let when = when.map(states::Expr::parse).transpose()?;
        if let Some(expr) = &when {
            if expr.pins().iter().any(|p| p == clock) {
                bail!("a when of a setup-hold arc of {} names its clock {clock}", cell.name);
            }
        }
        let asynchronous: Vec<states::Expr> = [&cell.state.clear, &cell.state.preset].into_iter().flatten().map(|f| states::Expr::parse(f)).collect::<Result<_>>()?;
        let mut targets = Vec::new();
        for state in states::data_states(cell, data)? {
            let target = Target { clock: clock.to_string(), state };
            if !target.holds(cell, &asynchronous, false)? {
                continue;
            }
            if let Some(expr) = &when {
                if !target.holds(cell, std::slice::from_ref(expr), true)? {
                    continue;
                }
            }
            targets.push(target);
        }
        if targets.is_empty() {
            let allowed = if when.is_some() { " that the when allows" } else { "" };
            bail!("{data} of {} has no side state{allowed} with its clear and preset deasserted", cell.name);
        }
        Ok(targets)
    }

    /// Whether every function takes `value` at the side levels, with the data pin at either level
    fn holds(&self, cell: &Cell, functions: &[states::Expr], value: bool) -> Result<bool> {
        let mut levels: std::collections::BTreeMap<String, bool> = self.side_levels(cell).into_iter().collect();
        for expr in functions {
            for moving in [false, true] {
                levels.insert(self.data().to_string(), moving);
                if expr.eval(&levels)? != value {
                    return Ok(false);
                }
            }
        }
        Ok(true)
    }

    /// The cell's data pin against its clock or enable, which must have exactly one side state
    pub fn of_cell(cell: &Cell) -> Result<Target> {
        let data = cell.data_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("{} has no data pin", cell.name))?;
        let clock = cell.clock_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("{} has no clock or enable", cell.name))?;
        let mut all = Target::all(cell, &data, &clock)?;
        if all.len() != 1 {
            bail!("{data} of {} has {} side states; trace them with necrun contour --data {data}", cell.name, all.len());
        }
        Ok(all.remove(0))
    }

    pub fn data(&self) -> &str {
        &self.state.moving
    }

    /// The data pin falls where Q rises
    pub fn inverted(&self) -> bool {
        self.state.rest_high
    }

    /// The data pin's leading edge at a capture that moves Q to `q`
    pub fn data_edge(&self, q: Edge) -> Edge {
        match (q, self.inverted()) {
            (Edge::Rise, false) | (Edge::Fall, true) => Edge::Rise,
            _ => Edge::Fall,
        }
    }

    /// The level of every other input while the data pin moves: the state's held levels, a clear
    /// or preset released, the rest at their side levels
    pub fn side_levels(&self, cell: &Cell) -> Vec<(String, bool)> {
        cell.inputs()
            .filter(|p| p.name != self.clock && p.name != self.data())
            .map(|p| (p.name.clone(), self.state.level(&p.name).unwrap_or_else(|| side_source(cell, &p.name, 1.0).high > 0.5)))
            .collect()
    }

    /// Bench names and titles: empty for a pin with one plain state
    pub fn label(&self) -> String {
        self.state.label()
    }
}

/// The side states of a pin pair, the cell's own data pin and clock or enable where none is named
pub fn targets(cell: &Cell, data: Option<&str>, clock: Option<&str>) -> Result<Vec<Target>> {
    let data = match data {
        Some(pin) => pin.to_string(),
        None => cell.data_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("{} has no data pin; name one with --data", cell.name))?,
    };
    let clock = match clock {
        Some(pin) => pin.to_string(),
        None => cell.clock_pin().map(|p| p.name.clone()).ok_or_else(|| anyhow!("{} has no clock or enable", cell.name))?,
    };
    Target::all(cell, &data, &clock)
}

/// Waveform frame of one slew pair. A pulse of D around the first closing edge raises Q, a
/// restore edge with the anchor's setup brings Q high whatever the first capture did, and a dip
/// around the third closing edge lowers Q. Every skew lies within the anchor, so one frame serves
/// every point of the pair.
#[derive(Debug, Clone, Copy)]
pub struct Frame {
    pub kind: Kind,
    pub data_ramp: f64,
    pub clock_ramp: f64,
    /// setup and hold of the anchor
    pub anchor: f64,
    /// time from a closing edge to the end of its capture
    pub window: f64,
    pub clock: Pulse,
    /// 50 % times of the three closing edges
    pub closing: [f64; 3],
    /// 50 % time of D's restore edge between the captures
    pub restore: f64,
    pub tstep: f64,
    pub tstop: f64,
}

/// The frame of a slew pair. The anchor grows with both ramps; the window holds the trailing data
/// edge at the anchor's hold, its ramp and a generous delay to Q.
pub fn frame(kind: Kind, thresholds: &Thresholds, vdd: f64, data_slew: f64, clock_slew: f64, load: f64, anchor_base: f64, pushout: f64) -> Frame {
    let data_ramp = grid(thresholds.full_ramp(data_slew));
    let clock_ramp = grid(thresholds.full_ramp(clock_slew));
    let anchor = grid(anchor_base + (data_ramp + clock_ramp) / 4.0);
    let load_pf = load * 1e12;
    let delay_bound = 0.3e-9 + data_ramp.max(clock_ramp) / 4.0 + 12e-9 * load_pf;
    let window = grid(anchor + data_ramp + (1.0 + pushout) * delay_bound + MARGIN);
    let period = grid(window + clock_ramp + data_ramp + anchor + MARGIN);
    let first = grid(START + anchor + data_ramp + MARGIN);

    // the pulse's low level is the open level: low for a flop's master and for GATE_N, high for GATE
    let (open, shut) = match kind {
        Kind::Latch { active_low: false } => (vdd, 0.0),
        _ => (0.0, vdd),
    };
    let clock = Pulse { low: open, high: shut, delay: first - clock_ramp / 2.0, rise: clock_ramp, fall: clock_ramp, width: window - clock_ramp, period };
    let closing = [first, first + period, first + 2.0 * period];
    let restore = grid(first + window + clock_ramp / 2.0 + 0.1e-9 + data_ramp / 2.0);
    let output_edge = 0.02e-9 + 4e-9 * load_pf;
    let tstep = grid(data_ramp.min(clock_ramp).min(output_edge) / 12.0).clamp(1e-12, 10e-12);
    Frame { kind, data_ramp, clock_ramp, anchor, window, clock, closing, restore, tstep, tstop: closing[2] + window }
}

impl Frame {
    /// When the clock or enable starts its next edge after a capture: until then Q must keep the
    /// captured value, whatever the sample time
    pub fn held_until(&self, capture: &Capture) -> f64 {
        capture.end - self.clock_ramp / 2.0
    }

    /// The data pin of a target, mirrored where its state rests high
    pub fn data_of(&self, target: &Target, vdd: f64, up: Skews, down: Skews) -> Result<Pwl> {
        let wave = self.data(vdd, up, down)?;
        Ok(if target.inverted() { wave.mirrored(vdd) } else { wave })
    }

    /// D with a pulse around the first closing edge and a dip around the third
    pub fn data(&self, vdd: f64, up: Skews, down: Skews) -> Result<Pwl> {
        for skews in [up, down] {
            if skews.setup > self.anchor || skews.hold > self.anchor {
                bail!("skews {:.4e} s and {:.4e} s lie past the anchor {:.4e} s", skews.setup, skews.hold, self.anchor);
            }
            if skews.setup + skews.hold < -self.data_ramp {
                bail!("skews {:.4e} s and {:.4e} s leave no pulse", skews.setup, skews.hold);
            }
        }
        let mut wave = Pwl::starting_at(0.0);
        wave.pulse(self.closing[0] - up.setup, self.closing[0] + up.hold, self.data_ramp, vdd)?;
        wave.edge(self.restore, self.data_ramp, vdd)?;
        wave.pulse(self.closing[2] - down.setup, self.closing[2] + down.hold, self.data_ramp, 0.0)?;
        wave.finish(self.tstop)
    }

    /// Skews of the anchor
    pub fn anchor_skews(&self) -> Skews {
        Skews { setup: self.anchor, hold: self.anchor }
    }
}

/// Outcome of one capture: Q moved within the pushout and held, or it did not
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub enum Verdict {
    /// delay to Q, from the closing edge for a flop and from D's leading edge for a latch
    Pass(f64),
    Fail(String),
}

impl Verdict {
    pub fn passes(&self) -> bool {
        matches!(self, Verdict::Pass(_))
    }
}

/// What one capture's waveforms show, before any reference is applied. The cache holds these,
/// so a pushout or a reference of another run judges the same transient afresh.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Capture {
    /// direction of Q's new value
    pub edge: Edge,
    /// 50 % crossing that the delay is taken from: the closing edge of a flop, D's leading edge
    /// of a latch; none when D's pulse never reaches it
    pub start: Option<f64>,
    /// end of the trailing data ramp
    pub trailing: f64,
    /// end of the capture window
    pub end: f64,
    /// Q's crossings of its threshold from the start of the capture to the end of its window
    pub hits: Vec<(f64, Edge)>,
}

impl Capture {
    /// The pass test at a reference delay; without one the capture is the anchor and its own
    /// reference. Q must keep its new value until the sample and until `held_until`, when the clock
    /// or enable starts its next edge, within the window. An error is a bench that cannot judge the
    /// capture.
    pub fn verdict(&self, reference: Option<f64>, pushout: f64, held_until: f64) -> Result<Verdict, String> {
        let Some(start) = self.start else {
            return Ok(Verdict::Fail("D's pulse never crosses the input threshold".into()));
        };
        let Some(&(first, first_edge)) = self.hits.first() else {
            return Ok(Verdict::Fail(format!("Q does not {}", self.edge.name())));
        };
        if first_edge != self.edge {
            return Err(format!("Q first crosses to {} at {first:.4e} s", first_edge.name()));
        }
        let delay = first - start;
        let reference = reference.unwrap_or(delay);
        if reference <= 0.0 {
            return Err(format!("reference delay {reference:.4e} s is not positive"));
        }
        let limit = (1.0 + pushout) * reference;
        let sample = (start + limit).max(self.trailing + limit);
        if sample > self.end {
            return Err(format!("sample time {sample:.4e} s lies past the capture window ending {:.4e} s", self.end));
        }

        // a latch whose enable closes slowly passes the returning data late, after the sample
        let until = sample.max(held_until.min(self.end));
        if let Some(&(back, _)) = self.hits.iter().skip(1).find(|(t, _)| *t <= until) {
            return Ok(Verdict::Fail(format!("Q crosses back at {back:.4e} s, before {until:.4e} s (sample at {sample:.4e} s)")));
        }
        if delay > limit {
            return Ok(Verdict::Fail(format!("delay {:.3} ps exceeds {:.3} ps", delay * 1e12, limit * 1e12)));
        }
        Ok(Verdict::Pass(delay))
    }
}

/// Both captures of one transient: the rising data point and the falling one
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Captures {
    pub rise: Capture,
    pub fall: Capture,
}

/// Supplies, the clock and data sources, the other inputs at their side levels, the cell and
/// the load on the observed output
#[allow(clippy::too_many_arguments)]
pub fn bench(cell: &Cell, ports: &[String], deck: Deck, key: String, corner: &str, vdd: f64, output: &str, target: &Target, frame: &Frame, load: f64) -> Result<Bench> {
    bench_at(cell, ports, deck, key, corner, vdd, output, target, frame, load, frame.anchor_skews(), frame.anchor_skews())
}

/// The bench with its data source at given skews, for a deck that ngspice runs by itself
#[allow(clippy::too_many_arguments)]
pub fn bench_at(cell: &Cell, ports: &[String], deck: Deck, key: String, corner: &str, vdd: f64, output: &str, target: &Target, frame: &Frame, load: f64, rise: Skews, fall: Skews) -> Result<Bench> {
    if !deck.is_bare() {
        bail!("the setup-hold template takes a deck with its top lines only");
    }
    let wave = frame.data_of(target, vdd, rise, fall)?;

    // SUPPLIES AND INPUTS
    let supplies: Vec<String> = cell
        .supplies()
        .map(|pin| {
            let level = if pin.direction == "power" { vdd } else { 0.0 };
            format!("{} {} 0 {}", source_name(&pin.name), bench::node(&pin.name), bench::g(level))
        })
        .collect();
    let inputs: Vec<String> = cell
        .inputs()
        .map(|pin| {
            let source = if pin.name == target.clock {
                frame.clock.spice()
            } else if pin.name == target.data() {
                wave.spice()
            } else if let Some(high) = target.state.level(&pin.name) {
                Pulse::level(if high { vdd } else { 0.0 }).spice()
            } else {
                side_source(cell, &pin.name, vdd).spice()
            };
            format!("{} {} 0 {}", source_name(&pin.name), bench::node(&pin.name), source)
        })
        .collect();

    // TEMPLATE
    let solver = &deck.solver;
    let nodes: Vec<String> = ports.iter().map(|port| bench::node(port)).collect();
    let values = [
        ("TITLE", deck.title.clone()),
        ("MODELS", deck.models.display().to_string()),
        ("SECTION", deck.section.clone()),
        ("NETLIST", deck.netlist.display().to_string()),
        ("OPTIONS", crate::spice::options_line(solver)),
        ("TEMPERATURE", deck.temperature.to_string()),
        ("SUPPLIES", supplies.join("\n")),
        ("INPUTS", inputs.join("\n")),
        ("PORTS", nodes.join(" ")),
        ("CELL", cell.name.clone()),
        ("OUTPUT", bench::node(output)),
        ("LOAD", bench::g(load)),
    ];
    let filled = bench::fill(TEMPLATE, &values)?;

    // Blank lines are dropped, so that the deck sent has the lines of the benches cached before the template.
    let mut text = String::new();
    for (index, line) in filled.lines().enumerate() {
        if index == 0 || !line.trim().is_empty() {
            text.push_str(line);
            text.push('\n');
        }
    }
    Ok(Bench { key, corner: corner.to_string(), deck: text })
}

/// One transient of a frame, the rising data point at `rise` and the falling one at `fall`
#[allow(clippy::too_many_arguments)]
pub fn point(label: String, output: &str, target: &Target, frame: &Frame, vdd: f64, load: f64, rise: Skews, fall: Skews) -> Result<Point> {
    let wave = frame.data_of(target, vdd, rise, fall)?;
    Ok(Point {
        label,
        alters: vec![frame.clock.alter(&source_name(&target.clock)), wave.alter(&source_name(target.data())), format!("alter cload = {}", bench::g(load))],
        tstep: frame.tstep,
        tstop: frame.tstop,
        vectors: vec!["time".into(), format!("v({})", bench::node(&target.clock)), format!("v({})", bench::node(target.data())), format!("v({})", bench::node(output))],
    })
}

/// Reads both captures of one transient
#[allow(clippy::too_many_arguments)]
pub fn measure(waves: &Waves, target: &Target, output: &str, frame: &Frame, thresholds: &Thresholds, vdd: f64, rise: Skews, fall: Skews) -> Result<Captures, MeasureError> {
    let (clock, data) = (target.clock.as_str(), target.data());
    let vector = |name: String| waves.get(&name).ok_or_else(|| MeasureError::Error(format!("no vector {name}")));
    let time = vector("time".into())?;
    let clk = vector(format!("v({})", bench::node(clock)))?;
    let d = vector(format!("v({})", bench::node(data)))?;
    let q = vector(format!("v({})", bench::node(output)))?;
    if time.last().is_none_or(|&t| t < frame.tstop * (1.0 - 1e-9)) {
        return Err(MeasureError::Error(format!("the run stopped before {:.4e} s", frame.tstop)));
    }

    // STARTING LEVELS
    let first_start = (frame.closing[0] - frame.anchor - frame.data_ramp).max(0.0);
    let second_start = frame.closing[1] + frame.window;
    let level = |t: f64| value_at(time, q, t).ok_or_else(|| MeasureError::Error(format!("{output}: no sample at {t:.4e} s")));
    let (before_first, before_second) = (level(first_start)?, level(second_start)?);
    if before_first > 0.1 * vdd {
        return Err(MeasureError::Error(format!("{output} is at {before_first:.3} V before the first capture, not low")));
    }
    if before_second < 0.9 * vdd {
        return Err(MeasureError::Error(format!("{output} is at {before_second:.3} V after the restore edge, not high")));
    }

    let capture = |k: usize, from: f64, skews: Skews, edge: Edge| -> Result<Capture, MeasureError> {
        let closing = frame.closing[k];
        let end = closing + frame.window;
        let in_level = thresholds.input * vdd;
        let start = match frame.kind {
            Kind::Flop => Some(
                crossing(time, clk, in_level, frame.kind.closing(), closing - frame.clock_ramp)
                    .ok_or_else(|| MeasureError::Error(format!("{clock}: no closing edge near {closing:.4e} s")))?,
            ),
            Kind::Latch { .. } => crossing(time, d, in_level, target.data_edge(edge), closing - skews.setup - frame.data_ramp).filter(|&t| t < end),
        };
        let hits = crossings(time, q, thresholds.output * vdd, from).into_iter().filter(|(t, _)| *t <= end).collect();
        Ok(Capture { edge, start, trailing: closing + skews.hold + frame.data_ramp / 2.0, end, hits })
    };
    Ok(Captures { rise: capture(0, first_start, rise, Edge::Rise)?, fall: capture(2, second_start, fall, Edge::Fall)? })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Corner;
    use crate::kit::Kit;
    use crate::spice::SolverOptions;
    use std::path::{Path, PathBuf};

    fn cell(name: &str) -> Cell {
        Cell::by_name(std::path::Path::new(env!("CARGO_MANIFEST_DIR")), name).unwrap()
    }

    #[test]
    fn sensitised_states_keep_clear_and_preset_deasserted() {
        let scan = cell("sg13g2_sdfbbp_1");
        for (pin, count) in [("D", 2), ("SCD", 2), ("SCE", 2)] {
            let targets = Target::all(&scan, pin, "CLK").unwrap();
            assert_eq!(targets.len(), count, "{pin}");
            for target in &targets {
                let levels = target.side_levels(&scan);
                assert!(levels.contains(&("RESET_B".to_string(), true)) && levels.contains(&("SET_B".to_string(), true)), "{pin}: {levels:?}");
            }
        }
        let latch = cell("sg13g2_dllrq_1");
        let targets = Target::all(&latch, "D", "GATE_N").unwrap();
        assert_eq!(targets.len(), 1);
        assert_eq!(targets[0].side_levels(&latch), [("RESET_B".to_string(), true)]);

        // a preset held asserted leaves the scan flop's pins with no state to trace
        let mut preset = scan.clone();
        preset.held.insert("SET_B".into(), 0);
        assert!(Target::all(&preset, "D", "CLK").unwrap_err().to_string().contains("clear and preset deasserted"));

        // a clear the bench does not release stays at its held level
        let mut clear = latch.clone();
        clear.state.clear = Some("(!RESET_B)".into());
        assert_eq!(Target::all(&clear, "D", "GATE_N").unwrap().len(), 1);
        clear.held.insert("RESET_B".into(), 0);
        assert!(Target::all(&clear, "D", "GATE_N").is_err());

        let mut garbled = latch.clone();
        garbled.state.clear = Some("!RESET_B&".into());
        assert!(Target::all(&garbled, "D", "GATE_N").is_err());
    }

    #[test]
    fn when_narrows_the_sensitised_states() {
        let scan = cell("sg13g2_sdfbbp_1");
        let labels = |pin: &str, when: &str| Target::sensitised(&scan, pin, "CLK", Some(when)).map(|targets| targets.iter().map(Target::label).collect::<Vec<_>>());
        assert_eq!(labels("D", "RESET_B * !SCE * SET_B").unwrap(), ["D@SCD=0,SCE=0", "D@SCD=1,SCE=0"]);
        assert_eq!(labels("D", "!SCE&SCD").unwrap(), ["D@SCD=1,SCE=0"]);
        assert_eq!(labels("SCE", "D").unwrap(), ["!SCE@D=1,SCD=0"]);

        // D with SCE selecting SCD, and SCE with D equal to SCD, never move Q
        assert!(labels("D", "SCE").unwrap_err().to_string().contains("that the when allows"));
        assert!(labels("SCE", "D&SCD").is_err());
        assert!(labels("D", "!RESET_B").is_err());
        assert!(labels("D", "SCE+").is_err());
        assert!(labels("D", "!CLK * !SCE").unwrap_err().to_string().contains("names its clock"));

        let latch = cell("sg13g2_dllrq_1");
        assert_eq!(Target::sensitised(&latch, "D", "GATE_N", Some("RESET_B")).unwrap().len(), 1);
        assert!(Target::sensitised(&latch, "D", "GATE_N", Some("!RESET_B")).is_err());
    }

    const VDD: f64 = 1.2;
    const P: f64 = 0.10;

    fn gate_target() -> Target {
        Target { clock: "GATE".into(), state: SideState { moving: "D".into(), rest_high: false, levels: vec![] } }
    }

    fn thresholds() -> Thresholds {
        Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, slew_derate: 1.0 }
    }

    fn frames() -> Vec<Frame> {
        let mut out = Vec::new();
        for kind in [Kind::Flop, Kind::Latch { active_low: false }, Kind::Latch { active_low: true }] {
            for (data, clock) in [(18.6e-12, 18.6e-12), (2.5074e-9, 18.6e-12), (18.6e-12, 2.5074e-9), (2.5074e-9, 2.5074e-9), (96.6e-12, 96.6e-12)] {
                out.push(frame(kind, &thresholds(), VDD, data, clock, 23.4e-15, 0.5e-9, P));
            }
        }
        out
    }

    #[test]
    fn frame_orders_its_events() {
        for f in frames() {
            let half = |ramp: f64| ramp / 2.0;
            assert!(f.closing[0] - f.anchor - f.data_ramp > 0.2e-9 + 20e-12, "first data edge after the clear is released");
            assert!(f.closing[0] + f.anchor + half(f.data_ramp) < f.closing[0] + f.window, "trailing edge inside the window");
            assert!(f.restore - half(f.data_ramp) > f.closing[0] + f.window + half(f.clock_ramp), "restore after the window and the reopening");
            assert!(f.closing[1] - f.restore >= f.anchor + half(f.data_ramp), "restore has the anchor's setup");
            assert!(f.closing[2] - f.anchor - half(f.data_ramp) > f.closing[1] + f.window + half(f.clock_ramp), "dip after the restore window");
            assert!((f.clock.rise_start(0) + f.clock_ramp / 2.0 - f.closing[0]).abs() < 1e-18);
            assert!((f.clock.rise_start(2) + f.clock_ramp / 2.0 - f.closing[2]).abs() < 1e-15);
            assert!((f.clock.fall_start(0) + f.clock_ramp / 2.0 - f.closing[0] - f.window).abs() < 1e-15, "closed for one window");
            assert!(f.tstop >= f.closing[2] + f.window);
            let wave = f.data(VDD, f.anchor_skews(), Skews { setup: -f.anchor - f.data_ramp / 2.0, hold: f.anchor }).unwrap();
            assert!(wave.points().windows(2).all(|w| w[1].0 > w[0].0));
        }
    }

    #[test]
    fn closing_edges_and_group_names() {
        assert_eq!(Kind::Flop.closing(), Edge::Rise);
        assert_eq!(Kind::Latch { active_low: false }.closing(), Edge::Fall);
        assert_eq!(Kind::Latch { active_low: true }.closing(), Edge::Rise);
        assert_eq!(Kind::Flop.timing_types(), ("setup_rising", "hold_rising"));
        assert_eq!(Kind::Latch { active_low: false }.timing_types(), ("setup_falling", "hold_falling"));
        assert_eq!(Kind::Latch { active_low: true }.timing_types(), ("setup_rising", "hold_rising"));
        let f = frame(Kind::Latch { active_low: false }, &thresholds(), VDD, 0.1e-9, 0.1e-9, 0.0, 0.5e-9, P);
        assert_eq!((f.clock.low, f.clock.high), (VDD, 0.0), "GATE starts open and its closing edge falls");
    }

    #[test]
    fn skews_past_the_anchor_fail() {
        let f = frames()[0];
        assert!(f.data(VDD, Skews { setup: f.anchor * 1.001, hold: 0.0 }, f.anchor_skews()).is_err());
        assert!(f.data(VDD, f.anchor_skews(), Skews { setup: 0.0, hold: f.anchor * 1.001 }).is_err());
        assert!(f.data(VDD, Skews { setup: -f.anchor - f.data_ramp * 1.001, hold: f.anchor }, f.anchor_skews()).is_err());
    }

    /// when the clock or enable of the synthetic captures starts its next edge
    const HELD: f64 = 2.8e-9;

    fn capture(start: f64, hits: &[(f64, Edge)], trailing: f64) -> Capture {
        Capture { edge: Edge::Rise, start: Some(start), trailing, end: 3e-9, hits: hits.to_vec() }
    }

    #[test]
    fn pushout_just_past_the_limit_fails() {
        let reference = 300e-12;
        let inside = capture(1e-9, &[(1e-9 + 330e-12 - 1e-15, Edge::Rise)], 1.2e-9);
        assert!(matches!(inside.verdict(Some(reference), P, HELD), Ok(Verdict::Pass(d)) if (d - 330e-12).abs() < 2e-15));
        let past = capture(1e-9, &[(1e-9 + 330e-12 + 1e-15, Edge::Rise)], 1.2e-9);
        assert!(matches!(past.verdict(Some(reference), P, HELD), Ok(Verdict::Fail(_))));
    }

    #[test]
    fn capture_that_falls_back_fails() {
        // Q rises in time, then the returning data undoes it before the sample
        let reference = 300e-12;
        let back = capture(1e-9, &[(1.3e-9, Edge::Rise), (1.5e-9, Edge::Fall)], 1.2e-9);
        assert!(matches!(back.verdict(Some(reference), P, HELD), Ok(Verdict::Fail(ref r)) if r.contains("back")));
        // the sample waits for the trailing ramp plus the delay: a fall 0.3 ns after it still counts
        let late = capture(1e-9, &[(1.3e-9, Edge::Rise), (2.0e-9 + 0.3e-9, Edge::Fall)], 2.0e-9);
        assert!(matches!(late.verdict(Some(reference), P, HELD), Ok(Verdict::Fail(_))));
        // the returning data that a slowly closing latch lets through after the sample still fails
        let after = capture(1e-9, &[(1.3e-9, Edge::Rise), (2.0e-9 + 0.34e-9, Edge::Fall)], 2.0e-9);
        assert!(matches!(after.verdict(Some(reference), P, HELD), Ok(Verdict::Fail(ref r)) if r.contains("back")));
        // until the clock or enable moves again: a fall just after that is the next event of the bench
        let reopened = capture(1e-9, &[(1.3e-9, Edge::Rise), (HELD + 1e-15, Edge::Fall)], 2.0e-9);
        assert!(matches!(reopened.verdict(Some(reference), P, HELD), Ok(Verdict::Pass(_))));
        let just_before = capture(1e-9, &[(1.3e-9, Edge::Rise), (HELD - 1e-15, Edge::Fall)], 2.0e-9);
        assert!(matches!(just_before.verdict(Some(reference), P, HELD), Ok(Verdict::Fail(_))));
        // where the clock or enable moves again before the sample, the sample decides as before
        let early = capture(1e-9, &[(1.3e-9, Edge::Rise), (2.32e-9, Edge::Fall)], 2.0e-9);
        assert!(matches!(early.verdict(Some(reference), P, 2.2e-9), Ok(Verdict::Fail(_))));
        let past_sample = capture(1e-9, &[(1.3e-9, Edge::Rise), (2.34e-9, Edge::Fall)], 2.0e-9);
        assert!(matches!(past_sample.verdict(Some(reference), P, 2.2e-9), Ok(Verdict::Pass(_))));
    }

    #[test]
    fn no_capture_fails_and_broken_benches_are_errors() {
        assert!(matches!(capture(1e-9, &[], 1.2e-9).verdict(Some(300e-12), P, HELD), Ok(Verdict::Fail(_))));
        let no_pulse = Capture { start: None, ..capture(1e-9, &[], 1.2e-9) };
        assert!(matches!(no_pulse.verdict(Some(300e-12), P, HELD), Ok(Verdict::Fail(_))));
        assert!(capture(1e-9, &[(1.3e-9, Edge::Fall)], 1.2e-9).verdict(Some(300e-12), P, HELD).is_err());
        assert!(capture(1e-9, &[(1.3e-9, Edge::Rise)], 2.8e-9).verdict(Some(300e-12), P, HELD).is_err(), "sample past the window");
        assert!(capture(1e-9, &[(1.3e-9, Edge::Rise)], 1.2e-9).verdict(Some(0.0), P, HELD).is_err());
    }

    #[test]
    fn anchor_is_its_own_reference() {
        let anchor = capture(1e-9, &[(1.25e-9, Edge::Rise)], 1.5e-9);
        assert!(matches!(anchor.verdict(None, P, HELD), Ok(Verdict::Pass(d)) if (d - 0.25e-9).abs() < 1e-18));
    }

    /// A latch by its function: Q follows D while open, with a fixed delay, and holds once shut.
    /// The latch resolves only if D has crossed `resolve` before the closing edge.
    fn latch_waves(f: &Frame, rise: Skews, fall: Skews, delay: f64, resolve: f64) -> Waves {
        let data = f.data(VDD, rise, fall).unwrap();
        let step = 1e-12;
        let count = (f.tstop / step) as usize + 2;
        let time: Vec<f64> = (0..count).map(|k| k as f64 * step).collect();
        let clock_open = |t: f64| {
            let gate = {
                let u = t - f.clock.delay;
                if u < 0.0 {
                    f.clock.low
                } else {
                    let u = u % f.clock.period;
                    let share = if u < f.clock.rise {
                        u / f.clock.rise
                    } else if u < f.clock.rise + f.clock.width {
                        1.0
                    } else if u < f.clock.rise + f.clock.width + f.clock.fall {
                        1.0 - (u - f.clock.rise - f.clock.width) / f.clock.fall
                    } else {
                        0.0
                    };
                    f.clock.low + (f.clock.high - f.clock.low) * share
                }
            };
            (gate, (gate - f.clock.low).abs() < VDD / 2.0)
        };
        let mut q = Vec::with_capacity(count);
        let mut held = 0.0;
        for &t in &time {
            let seen = t - delay;
            let (_, open) = clock_open(seen.max(0.0));
            let (_, open_early) = clock_open((seen + resolve).max(0.0));
            if open && open_early {
                held = if data.at(seen) > VDD / 2.0 { VDD } else { 0.0 };
            }
            q.push(held);
        }
        let mut waves = Waves::new();
        waves.insert("v(gate)".into(), time.iter().map(|&t| clock_open(t).0).collect());
        waves.insert("v(d)".into(), time.iter().map(|&t| data.at(t)).collect());
        waves.insert("v(q)".into(), q);
        waves.insert("time".into(), time);
        waves
    }

    #[test]
    fn latch_contour_from_d_to_q() {
        let f = frame(Kind::Latch { active_low: false }, &thresholds(), VDD, 20e-12, 20e-12, 0.0, 0.5e-9, P);
        let delay = 150e-12;
        let judge = |rise: Skews, fall: Skews| {
            let waves = latch_waves(&f, rise, fall, delay, 40e-12);
            let captures = measure(&waves, &gate_target(), "Q", &f, &thresholds(), VDD, rise, fall).unwrap();
            let reference = Some([delay, delay]);
            (captures.rise.verdict(reference.map(|r| r[0]), P, f.held_until(&captures.rise)).unwrap(), captures.fall.verdict(reference.map(|r| r[1]), P, f.held_until(&captures.fall)).unwrap())
        };

        // the anchor passes at the transparent delay, measured from D
        let (rise, fall) = judge(f.anchor_skews(), f.anchor_skews());
        assert!(matches!(rise, Verdict::Pass(d) if (d - delay).abs() < 2e-12), "{rise:?}");
        assert!(matches!(fall, Verdict::Pass(d) if (d - delay).abs() < 2e-12), "{fall:?}");

        // setup shorter than the resolve time: Q never takes the new value
        let short = Skews { setup: -10e-12, hold: f.anchor };
        let (rise, fall) = judge(short, short);
        assert!(!rise.passes() && !fall.passes());

        // hold so negative that D returns while the latch is open: Q follows it back
        let early = Skews { setup: f.anchor, hold: -100e-12 };
        let (rise, _) = judge(early, f.anchor_skews());
        assert!(matches!(rise, Verdict::Fail(ref r) if r.contains("back")), "{rise:?}");
    }


    // DECK CASES

    fn kit() -> Kit {
        Kit { root: PathBuf::from("pdk/ihp-sg13g2") }
    }

    fn corner() -> Corner {
        Corner { name: "tt".into(), section: "mos_tt".into(), vdd: VDD, temperature: 25.0, liberty: String::new() }
    }

    fn solver() -> SolverOptions {
        SolverOptions { itl1: 100, itl2: 50, itl4: 10, reltol: 1e-3, method: "gear".into(), minbreak: 1e-15, max_step_ratio: 1.0, trtol: None, chgtol: None }
    }

    /// Setup-hold decks of the committed cases: the plain flop at its anchor and at other skews,
    /// both latches, and every side state of the scan flop's data pins
    fn deck_cases() -> Vec<(String, String)> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (kit, corner, solver) = (kit(), corner(), solver());
        let ports = |list: &str| list.split_whitespace().map(str::to_string).collect::<Vec<_>>();
        let cells = [
            ("sg13g2_dfrbp_1", ports("Q Q_N CLK D RESET_B VDD VSS"), vec!["D"]),
            ("sg13g2_dlhq_1", ports("Q D GATE VDD VSS"), vec!["D"]),
            ("sg13g2_dllrq_1", ports("Q D GATE_N RESET_B VDD VSS"), vec!["D"]),
            ("sg13g2_sdfbbp_1", ports("Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS"), vec!["D", "SCD", "SCE"]),
        ];
        let mut out = Vec::new();
        for (name, ports, data_pins) in cells {
            let cell = Cell::by_name(root, name).unwrap();
            let kind = Kind::of(&cell).unwrap();
            let clock = cell.clock_pin().unwrap().name.clone();
            let netlist = PathBuf::from(format!("netlist/{name}.spice"));
            let frame = frame(kind, &thresholds(), VDD, 18.6e-12, 96.6e-12, 23.4e-15, 0.5e-9, P);
            for data in data_pins {
                let targets = Target::all(&cell, data, &clock).unwrap();
                let several = targets.len() > 1;
                for (index, target) in targets.iter().enumerate() {
                    let title = match target.label() {
                        label if label.is_empty() => format!("setup and hold of {name} at {data}, observed at Q"),
                        label => format!("setup and hold of {name} at {data} in {label}, observed at Q"),
                    };
                    let deck = Deck::new(&title, &kit, &corner, &netlist, &solver);
                    let bench = bench(&cell, &ports, deck, "key".into(), "tt", VDD, "Q", target, &frame, 23.4e-15).unwrap();
                    let short = name.trim_start_matches("sg13g2_");
                    let file = if several { format!("setuphold_{short}_{data}_{}.cir", index + 1) } else { format!("setuphold_{short}.cir") };
                    out.push((file, bench.deck));
                }
            }
            if name == "sg13g2_dfrbp_1" {
                let target = Target::of_cell(&cell).unwrap();
                let deck = Deck::new("setup of sg13g2_dfrbp_1 at D, measured twice", &kit, &corner, &netlist, &solver);
                let rise = Skews { setup: 41.2e-12, hold: -13.5e-12 };
                let bench = bench_at(&cell, &ports, deck, "key".into(), "tt", VDD, "Q", &target, &frame, 23.4e-15, rise, frame.anchor_skews()).unwrap();
                out.push(("setuphold_dfrbp_1_skewed.cir".into(), bench.deck));
            }
        }
        out
    }

    fn without_comments(text: &str) -> String {
        let mut out = String::new();
        for (index, line) in text.lines().enumerate() {
            if index == 0 || !line.trim_start().starts_with('*') {
                out.push_str(line);
                out.push('\n');
            }
        }
        out
    }

    #[test]
    fn decks_match_the_committed_cases() {
        let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
        let built = deck_cases();
        assert_eq!(built.len(), 10);
        for (file, text) in built {
            assert!(text.lines().skip(1).any(|line| line.starts_with("* ")), "{file} has no section comments:\n{text}");
            let committed = std::fs::read_to_string(cases.join(&file)).unwrap();
            assert_eq!(without_comments(&text), committed, "{file}");
        }
    }

    #[test]
    fn template_needs_a_bare_deck() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = Cell::by_name(root, "sg13g2_dfrbp_1").unwrap();
        let target = Target::of_cell(&cell).unwrap();
        let mut deck = Deck::new("title", &kit(), &corner(), Path::new("cell.spice"), &solver());
        deck.line("rstray q 0 1e6");
        let f = frames()[0];
        let ports: Vec<String> = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
        let error = bench(&cell, &ports, deck, "key".into(), "tt", VDD, "Q", &target, &f, 23.4e-15).unwrap_err();
        assert!(format!("{error:#}").contains("top lines only"), "{error:#}");
    }

    #[test]
    fn missing_vector_is_an_error() {
        let f = frames()[0];
        let mut waves = latch_waves(&f, f.anchor_skews(), f.anchor_skews(), 150e-12, 40e-12);
        waves.remove("v(q)");
        assert!(matches!(measure(&waves, &gate_target(), "Q", &f, &thresholds(), VDD, f.anchor_skews(), f.anchor_skews()), Err(MeasureError::Error(_))));
    }
}
