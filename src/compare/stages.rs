use crate::measure::{crossings, swings, Edge};
use crate::spice::MeasureError;
use serde::{Deserialize, Serialize};

/// One 50 % crossing of an input pin
#[derive(Debug, Clone, PartialEq)]
pub struct Event {
    pub time: f64,
    /// for example "CLK rise 2": the pin, its direction and the count of such edges so far
    pub name: String,
}

/// One stage delay: a net's crossing after the last input event before it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Stage {
    pub net: String,
    pub event: String,
    /// crossings of the net since that event, from 1
    pub count: usize,
    pub edge: String,
    /// the event's crossing time, seconds
    pub at: f64,
    pub delay: f64,
    /// which crossing of the level in this direction after the event it is, bumps included, as
    /// ngspice's `meas` counts them
    #[serde(default = "first")]
    pub crossing: usize,
}

fn first() -> usize {
    1
}

impl Stage {
    pub fn key(&self) -> String {
        format!("{} after {} #{}", self.net, self.event, self.count)
    }
}

/// Every input crossing in time order. An input that never crosses gives no event.
pub fn events(time: &[f64], inputs: &[(String, &[f64])], level: f64) -> Vec<Event> {
    let mut found: Vec<(f64, String, Edge, usize)> = Vec::new();
    for (pin, values) in inputs {
        let mut rises = 0;
        let mut falls = 0;
        for (t, edge) in crossings(time, values, level, f64::NEG_INFINITY) {
            let count = match edge {
                Edge::Rise => {
                    rises += 1;
                    rises
                }
                Edge::Fall => {
                    falls += 1;
                    falls
                }
            };
            found.push((t, pin.clone(), edge, count));
        }
    }
    found.sort_by(|a, b| a.0.total_cmp(&b.0).then_with(|| a.1.cmp(&b.1)));
    found.into_iter().map(|(time, pin, edge, count)| Event { time, name: format!("{pin} {} {count}", edge.name()) }).collect()
}

/// Stage delays of one net: each full swing between `low` and `high` is timed at its `level`
/// crossing from the last event at or before it. A swing before every event fails, because the net
/// then moved on no input of the bench. A bump across `level` that turns back is no stage, since
/// coupling puts such bumps on a net on one netlist and not on the other.
pub fn stages(net: &str, time: &[f64], values: &[f64], (low, level, high): (f64, f64, f64), events: &[Event]) -> Result<Vec<Stage>, MeasureError> {
    let raw = crossings(time, values, level, f64::NEG_INFINITY);
    let mut out: Vec<Stage> = Vec::new();
    for (t, edge) in swings(time, values, low, level, high) {
        let Some(event) = events.iter().rev().find(|e| e.time <= t) else {
            return Err(MeasureError::Error(format!("{net} crosses at {t:e} s before any input moves")));
        };
        let count = 1 + out.iter().filter(|s| s.event == event.name).count();
        let crossing = raw.iter().filter(|(at, e)| *e == edge && *at >= event.time && *at <= t).count();
        out.push(Stage { net: net.to_string(), event: event.name.clone(), count, edge: edge.name().to_string(), at: event.time, delay: t - event.time, crossing });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp(time: &[f64], edges: &[(f64, bool)]) -> Vec<f64> {
        time.iter()
            .map(|&t| {
                let mut v: f64 = 0.0;
                for &(at, rising) in edges {
                    let share = ((t - at) / 10e-12 + 0.5).clamp(0.0, 1.0);
                    v = if rising { v.max(share) } else { v.min(1.0 - share) };
                }
                v
            })
            .collect()
    }

    #[test]
    fn crossings_are_timed_from_the_last_event() {
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let clock = ramp(&time, &[(100e-12, true), (500e-12, false)]);
        let data = ramp(&time, &[(300e-12, true)]);
        let inputs = [("CLK".to_string(), clock.as_slice()), ("D".to_string(), data.as_slice())];
        let found = events(&time, &inputs, 0.5);
        let names: Vec<&str> = found.iter().map(|e| e.name.as_str()).collect();
        assert_eq!(names, ["CLK rise 1", "D rise 1", "CLK fall 1"]);

        // the net rises 40 ps after CLK and falls twice after D
        let net = ramp(&time, &[(140e-12, true), (350e-12, false), (400e-12, true), (420e-12, false)]);
        let stages = stages("n1", &time, &net, (0.2, 0.5, 0.8), &found).unwrap();
        let keys: Vec<String> = stages.iter().map(Stage::key).collect();
        assert_eq!(keys, ["n1 after CLK rise 1 #1", "n1 after D rise 1 #1", "n1 after D rise 1 #2", "n1 after D rise 1 #3"]);
        assert!((stages[0].delay - 40e-12).abs() < 0.01e-12, "{:?}", stages[0]);
        assert!((stages[1].delay - 50e-12).abs() < 0.01e-12);
        assert_eq!(stages[1].edge, "fall");
    }

    #[test]
    fn crossing_before_any_event_fails() {
        let time: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-12).collect();
        let clock = ramp(&time, &[(80e-12, true)]);
        let net = ramp(&time, &[(20e-12, true)]);
        let found = events(&time, &[("CLK".to_string(), clock.as_slice())], 0.5);
        assert!(matches!(stages("n1", &time, &net, (0.2, 0.5, 0.8), &found), Err(MeasureError::Error(_))));
    }

    #[test]
    fn bumps_are_no_stages() {
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let clock = ramp(&time, &[(100e-12, true)]);
        let found = events(&time, &[("CLK".to_string(), clock.as_slice())], 0.5);

        // a bump to 0.7 and back at 200 ps, then a rise that dips under 0.5 once on its way up
        let net: Vec<f64> = time
            .iter()
            .map(|&t| match t * 1e12 {
                x if (195.0..=205.0).contains(&x) => 0.7,
                x if (300.0..310.0).contains(&x) => 0.6,
                x if (310.0..320.0).contains(&x) => 0.4,
                x if x >= 320.0 => 1.0,
                _ => 0.0,
            })
            .collect();
        let stages = stages("n1", &time, &net, (0.2, 0.5, 0.8), &found).unwrap();
        assert_eq!(stages.len(), 1, "{stages:?}");
        assert_eq!(stages[0].key(), "n1 after CLK rise 1 #1");
        assert_eq!(stages[0].edge, "rise");
        // the last upward crossing before 0.8, the third rise of 0.5 after the event
        assert!((stages[0].delay - (219.0e-12 + 0.1e-12 / 0.6)).abs() < 0.001e-12, "{:?}", stages[0]);
        assert_eq!(stages[0].crossing, 3);
    }

    #[test]
    fn swings_in_both_directions_and_from_between() {
        let time: Vec<f64> = (0..=6).map(|k| k as f64).collect();
        let high_low = [1.0, 0.6, 0.4, 0.1, 0.45, 0.9, 0.9];
        let found = swings(&time, &high_low, 0.2, 0.5, 0.8);
        assert_eq!(found.iter().map(|f| f.1).collect::<Vec<_>>(), [Edge::Fall, Edge::Rise]);
        assert!((found[0].0 - 1.5).abs() < 1e-12 && (found[1].0 - (4.0 + 0.05 / 0.45)).abs() < 1e-12, "{found:?}");

        // a wave that starts between the thresholds has no swing until it reaches one of them
        let between = [0.6, 0.4, 0.3, 0.6, 0.9, 0.1, 0.1];
        let found = swings(&time, &between, 0.2, 0.5, 0.8);
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!(found[0].1, Edge::Fall);
        assert!((found[0].0 - 4.5).abs() < 1e-12);
        assert!(swings(&time, &[], 0.2, 0.5, 0.8).is_empty());
        assert!(swings(&time, &[0.1, 0.7, 0.3, 0.79, 0.1, 0.6, 0.21], 0.2, 0.5, 0.8).is_empty());
    }
}
