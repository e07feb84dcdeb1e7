//! Error histograms of the crunched netlist against the full extraction, as text, CSV and PNG.

pub mod caption;
pub mod contour;
mod plot;
#[cfg(test)]
mod tests;

use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

pub use plot::{write_png, FONT_FILE, FONT_PACKAGE};

/// Counts of one figure over bins [edge_k, edge_k+1), the last bin closed on the right
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub label: String,
    pub edges: Vec<f64>, // ps
    pub counts: Vec<usize>,
    pub below: usize, // under the first edge
    pub above: usize, // past the last edge
}

impl Histogram {
    pub fn total(&self) -> usize {
        self.below + self.above + self.counts.iter().sum::<usize>()
    }

    pub fn lowest(&self) -> f64 {
        self.edges[0]
    }

    pub fn highest(&self) -> f64 {
        self.edges[self.edges.len() - 1]
    }
}

// BINNING

pub fn histogram(label: &str, values: &[f64], edges: &[f64]) -> Result<Histogram> {
    check_edges(label, edges)?;
    check_values(&format!("histogram {label}"), values)?;

    let mut result = Histogram { label: label.to_string(), edges: edges.to_vec(), counts: vec![0; edges.len() - 1], below: 0, above: 0 };
    let last = edges.len() - 1;
    for &value in values {
        if value < edges[0] {
            result.below += 1;
        } else if value > edges[last] {
            result.above += 1;
        } else if value == edges[last] {
            result.counts[last - 1] += 1;
        } else {
            // first edge above the value, never 0 here because edges[0] <= value
            let upper = edges.partition_point(|&edge| edge <= value);
            result.counts[upper - 1] += 1;
        }
    }
    Ok(result)
}

fn check_edges(label: &str, edges: &[f64]) -> Result<()> {
    if edges.len() < 2 {
        bail!("histogram {label}: {} edges given, at least 2 are needed", edges.len());
    }
    if let Some(edge) = edges.iter().find(|edge| !edge.is_finite()) {
        bail!("histogram {label}: edge {edge} is not a finite number");
    }
    if let Some(pair) = edges.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("histogram {label}: edges must increase strictly, {} is followed by {}", pair[0], pair[1]);
    }
    Ok(())
}

fn check_values(context: &str, values: &[f64]) -> Result<()> {
    if values.is_empty() {
        bail!("{context}: no values");
    }
    if let Some((index, value)) = values.iter().enumerate().find(|(_, value)| !value.is_finite()) {
        bail!("{context}: value {index} is {value}");
    }
    Ok(())
}

// EDGES ABOUT ZERO

/// Edges from -bins/2 to +bins/2 steps, the step a 1, 2, 2.5 or 5 decade value wide enough for the largest |value|
pub fn symmetric_edges(values: &[f64], bins: usize) -> Result<Vec<f64>> {
    if bins == 0 {
        bail!("symmetric edges: at least one bin is needed");
    }
    check_values("symmetric edges", values)?;

    let largest = values.iter().fold(0.0_f64, |largest, value| largest.max(value.abs()));
    let half = bins as f64 / 2.0;

    // All-zero errors still get a 1 ps step so that the plot has a readable axis.
    let mut step = if largest == 0.0 { 1.0 } else { round_step(largest / half) };
    for _ in 0..4 {
        if step * half >= largest {
            break;
        }
        step = round_step(step * 1.000_001); // next rounded step up
    }
    if !(step.is_finite() && step > 0.0 && step * half >= largest) {
        bail!("symmetric edges: no step found for the largest |value| {largest}");
    }

    Ok((0..=bins).map(|k| (k as f64 - half) * step).collect())
}

// EDGES FITTED TO THE VALUES

/// Most bins of fitted edges
pub const MOST_BINS: usize = 20;

/// Least step of fitted edges, in ps. Finer bins would print as equal edges.
pub const LEAST_STEP: f64 = 0.001;

/// Edges on whole multiples of a step from the 1, 2, 2.5, 5 series, the smallest step that covers
/// the values in at most MOST_BINS bins. Because neighbouring steps differ by at most a factor of
/// 2, values spread over 200 LEAST_STEP or more fill 10 to 20 bins. Equal values get one bin.
pub fn fitted_edges(values: &[f64]) -> Result<Vec<f64>> {
    if values.is_empty() {
        bail!("fitted edges: no values, so there is nothing to bin");
    }
    check_values("fitted edges", values)?;

    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let mut step = round_step(((greatest - least) / MOST_BINS as f64).max(LEAST_STEP));
    for _ in 0..8 {
        let (mut low, mut high) = ((least / step).floor(), (greatest / step).ceil());
        if high == low {
            high += 1.0;
        }

        // Each edge is rounded to the decimal it stands for, so it may land a hair inside the values.
        let edge = |k: f64| decimal(k * step).parse::<f64>().expect("decimal() prints a number");
        while edge(low) > least {
            low -= 1.0;
        }
        while edge(high) < greatest {
            high += 1.0;
        }
        if high - low <= MOST_BINS as f64 {
            return Ok((low as i64..=high as i64).map(|k| edge(k as f64)).collect());
        }
        step = round_step(step * 1.000_001);
    }
    bail!("fitted edges: no step covers {least} to {greatest} in {MOST_BINS} bins");
}

/// Smallest of 1, 2, 2.5, 5 and 10 times a power of ten that is at least `raw`
fn round_step(raw: f64) -> f64 {
    let exponent = raw.log10().floor() as i32;
    let decade = |mantissa: f64| if exponent >= 0 { mantissa * 10f64.powi(exponent) } else { mantissa / 10f64.powi(-exponent) };
    [1.0, 2.0, 2.5, 5.0, 10.0].into_iter().map(decade).find(|&step| step >= raw).unwrap_or_else(|| decade(10.0))
}

// TEXT

/// An edge with the float noise of its step product taken off (-1.4000000000000001 as -1.4)
pub fn decimal(value: f64) -> String {
    let text = format!("{value:.9}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

/// Label line with the number of points, then one line a bin with its count and a bar of '#'
/// scaled to the largest count
pub fn text(h: &Histogram, width: usize) -> String {
    let last = h.counts.len() - 1;
    let mut rows: Vec<(String, usize)> = Vec::new();
    if h.below > 0 {
        rows.push((format!("below {}", decimal(h.lowest())), h.below));
    }
    for (k, &count) in h.counts.iter().enumerate() {
        let close = if k == last { ']' } else { ')' };
        rows.push((format!("[{}, {}{close}", decimal(h.edges[k]), decimal(h.edges[k + 1])), count));
    }
    if h.above > 0 {
        rows.push((format!("above {}", decimal(h.highest())), h.above));
    }

    let bound_width = rows.iter().map(|(bound, _)| bound.len()).max().unwrap_or(0);
    let count_width = rows.iter().map(|(_, count)| count.to_string().len()).max().unwrap_or(1);
    let largest = rows.iter().map(|&(_, count)| count).max().unwrap_or(0).max(1);

    let mut out = format!("{}, {} points, bins in ps\n", h.label, h.total());
    for (bound, count) in rows {
        // round up so that a single point still shows a mark
        let bar = "#".repeat((count * width).div_ceil(largest));
        let line = format!("{bound:<bound_width$} {count:>count_width$} {bar}");
        let _ = writeln!(out, "{}", line.trim_end());
    }
    out
}

// CSV

/// Columns label, lo_ps, hi_ps, count. The below and above rows are always written, with the open bound left empty.
pub fn write_csv(path: &Path, histograms: &[Histogram]) -> Result<()> {
    if histograms.is_empty() {
        bail!("{}: no histograms to write", path.display());
    }

    let mut writer = csv::Writer::from_path(path).with_context(|| format!("cannot create {}", path.display()))?;
    let mut rows = vec![["label".to_string(), "lo_ps".to_string(), "hi_ps".to_string(), "count".to_string()]];
    for h in histograms {
        rows.push([h.label.clone(), String::new(), decimal(h.lowest()), h.below.to_string()]);
        for (k, count) in h.counts.iter().enumerate() {
            rows.push([h.label.clone(), decimal(h.edges[k]), decimal(h.edges[k + 1]), count.to_string()]);
        }
        rows.push([h.label.clone(), decimal(h.highest()), String::new(), h.above.to_string()]);
    }
    for row in rows {
        writer.write_record(&row).with_context(|| format!("cannot write {}", path.display()))?;
    }
    writer.flush().with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}
