//! Input pin capacitance as charge over swing, from the current of the pin's own source.

use super::bench::{self, Deck, Pulse, Thresholds};
use crate::cell::Cell;
use crate::measure::integral;
use crate::spice::{Bench, MeasureError, Point, Waves};
use serde::{Deserialize, Serialize};

const SLOT: f64 = 1.5e-9;
const SETTLE: f64 = 1.0e-9;

/// Rise and fall capacitance of one pin, in farads
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

/// One input edge of the sequence
#[derive(Debug, Clone)]
pub struct Step {
    pub pin: String,
    pub rising: bool,
    pub start: f64,
}

/// The order in which pins move. Every pin starts low, so clear and preset pins start asserted and
/// the state is known. They are released first and asserted again last; data and clock pins rise
/// and fall in between, each edge in its own slot.
pub fn sequence(cell: &Cell) -> Vec<Step> {
    let of_roles = |roles: &[&str]| -> Vec<String> {
        let mut names = Vec::new();
        for role in roles {
            for pin in cell.inputs().filter(|p| p.role.as_deref() == Some(*role)) {
                names.push(pin.name.clone());
            }
        }
        names
    };
    let asynchronous = of_roles(&["clear", "preset"]);
    let toggled = of_roles(&["data", "scan_data", "scan_enable", "clock", "enable"]);

    let mut edges: Vec<(String, bool)> = Vec::new();
    edges.extend(asynchronous.iter().map(|p| (p.clone(), true)));
    for pin in &toggled {
        edges.push((pin.clone(), true));
        edges.push((pin.clone(), false));
    }
    edges.extend(asynchronous.iter().map(|p| (p.clone(), false)));
    edges.into_iter().enumerate().map(|(k, (pin, rising))| Step { pin, rising, start: (k + 1) as f64 * SLOT }).collect()
}

pub fn tstop(steps: &[Step]) -> f64 {
    steps.last().map(|s| s.start + SLOT).unwrap_or(SLOT)
}

/// Each input as one pulse: it rises at its rising step and falls at its falling step.
pub fn sources(steps: &[Step], vdd: f64, ramp: f64) -> Vec<(String, Pulse)> {
    let mut out: Vec<(String, Pulse)> = Vec::new();
    for step in steps.iter().filter(|s| s.rising) {
        let fall = steps.iter().find(|s| s.pin == step.pin && !s.rising).map(|s| s.start).unwrap_or(step.start + SLOT);
        let pulse = Pulse { low: 0.0, high: vdd, delay: step.start, rise: ramp, fall: ramp, width: fall - step.start - ramp, period: 1.0 };
        out.push((step.pin.clone(), pulse));
    }
    out
}

pub fn pincap_bench(cell: &Cell, ports: &[String], mut deck: Deck, key: String, corner: &str, vdd: f64, ramp: f64) -> Bench {
    let steps = sequence(cell);
    for pin in cell.supplies() {
        let level = if pin.direction == "power" { vdd } else { 0.0 };
        deck.line(&format!("v{} {} 0 {}", bench::node(&pin.name), bench::node(&pin.name), bench::g(level)));
    }
    for (pin, pulse) in sources(&steps, vdd, ramp) {
        deck.line(&format!("v{} {} 0 {}", bench::node(&pin), bench::node(&pin), pulse.spice()));
    }
    deck.line(&bench::instance(&cell.name, ports));
    Bench { key, corner: corner.to_string(), deck: deck.finish() }
}

pub fn pincap_point(cell: &Cell, ramp: f64) -> Point {
    let steps = sequence(cell);
    let mut vectors = vec!["time".to_string()];
    for pin in cell.inputs() {
        vectors.push(format!("i(v{})", bench::node(&pin.name)));
    }
    Point { label: "pincap".into(), alters: Vec::new(), tstep: (ramp / 20.0).clamp(1e-12, 10e-12), tstop: tstop(&steps), vectors }
}

/// Charge delivered into the pin over its edge and the settling after it, over the swing.
/// ngspice gives a source's current flowing from its positive node through the source, so the
/// current into the pin is its negative.
pub fn measure(cell: &Cell, waves: &Waves, vdd: f64, ramp: f64) -> Result<Vec<(String, PinCap)>, MeasureError> {
    let time = waves.get("time").ok_or_else(|| MeasureError::Error("no vector time".into()))?;
    let steps = sequence(cell);
    let mut caps: Vec<(String, PinCap)> = Vec::new();
    for step in &steps {
        let name = format!("i(v{})", bench::node(&step.pin));
        let current = waves.get(&name).ok_or_else(|| MeasureError::Error(format!("no vector {name}")))?;
        let into_pin: Vec<f64> = current.iter().map(|i| -i).collect();
        let charge = integral(time, &into_pin, step.start, step.start + ramp + SETTLE)
            .ok_or_else(|| MeasureError::Error(format!("{} edge of {} lies outside the run", if step.rising { "rising" } else { "falling" }, step.pin)))?;
        let capacitance = if step.rising { charge / vdd } else { -charge / vdd };
        if !(capacitance.is_finite() && capacitance > 0.0) {
            return Err(MeasureError::Error(format!("{} takes {capacitance:e} F on its {} edge", step.pin, if step.rising { "rising" } else { "falling" })));
        }
        match caps.iter_mut().find(|(p, _)| *p == step.pin) {
            Some((_, cap)) if step.rising => cap.rise = capacitance,
            Some((_, cap)) => cap.fall = capacitance,
            None if step.rising => caps.push((step.pin.clone(), PinCap { rise: capacitance, fall: f64::NAN })),
            None => caps.push((step.pin.clone(), PinCap { rise: f64::NAN, fall: capacitance })),
        }
    }
    Ok(caps)
}

/// The ramp of the capacitance bench: the first slew of the delay index
pub fn ramp(thresholds: &Thresholds, slews: &[f64]) -> f64 {
    thresholds.full_ramp(slews.first().copied().unwrap_or(20e-12))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    #[test]
    fn sequence_gives_each_pin_two_slots() {
        let cell = Cell::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dfrbp_1").unwrap();
        let steps = sequence(&cell);
        assert_eq!(steps.len(), 6);
        assert_eq!((steps[0].pin.as_str(), steps[0].rising), ("RESET_B", true));
        assert_eq!((steps[5].pin.as_str(), steps[5].rising), ("RESET_B", false));
        for pair in steps.windows(2) {
            assert!(pair[1].start - pair[0].start >= SLOT - 1e-18);
        }
        assert!(SLOT > SETTLE + 0.2e-9, "a slot holds the ramp of the capacitance bench and its settling");
    }

    #[test]
    fn ideal_capacitor_reads_its_value() {
        let cell = Cell::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dlhq_1").unwrap();
        let steps = sequence(&cell);
        let vdd = 1.2;
        let ramp = 0.05e-9;
        let c = [("D", 2e-15), ("GATE", 3e-15)];
        let time: Vec<f64> = (0..=(tstop(&steps) / 1e-12) as usize).map(|k| k as f64 * 1e-12).collect();
        let mut waves = Waves::new();
        for (pin, pulse) in sources(&steps, vdd, ramp) {
            let farads = c.iter().find(|(p, _)| *p == pin).unwrap().1;
            let slope = vdd / ramp;
            let current: Vec<f64> = time
                .iter()
                .map(|&t| {
                    let rising = t > pulse.delay && t < pulse.delay + ramp;
                    let falling = t > pulse.fall_start(0) && t < pulse.fall_start(0) + ramp;
                    let into = if rising { farads * slope } else if falling { -farads * slope } else { 0.0 };
                    -into
                })
                .collect();
            waves.insert(format!("i(v{})", bench::node(&pin)), current);
        }
        waves.insert("time".into(), time);
        let caps = measure(&cell, &waves, vdd, ramp).unwrap();
        for (pin, farads) in c {
            let cap = caps.iter().find(|(p, _)| p == pin).unwrap().1;
            assert!((cap.rise - farads).abs() < 0.02 * farads, "{pin} rise {cap:?}");
            assert!((cap.fall - farads).abs() < 0.02 * farads, "{pin} fall {cap:?}");
        }
    }

    #[test]
    fn current_of_the_wrong_sign_fails() {
        let cell = Cell::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2_dlhq_1").unwrap();
        let steps = sequence(&cell);
        let time: Vec<f64> = (0..=(tstop(&steps) / 1e-12) as usize).map(|k| k as f64 * 1e-12).collect();
        let mut waves = Waves::new();
        for pin in ["d", "gate"] {
            waves.insert(format!("i(v{pin})"), vec![1e-6; time.len()]);
        }
        waves.insert("time".into(), time);
        assert!(matches!(measure(&cell, &waves, 1.2, 0.05e-9), Err(MeasureError::Error(_))));
    }
}
