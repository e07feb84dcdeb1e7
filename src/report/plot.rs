use super::Histogram;
use anyhow::{anyhow, bail, Result};
use plotters::coord::Shift;
use plotters::prelude::*;
use plotters::style::FontStyle;
use std::path::Path;
use std::sync::OnceLock;

pub const FONT_FILE: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
pub const FONT_PACKAGE: &str = "fonts-dejavu-core";

const WIDTH: u32 = 800; // px
const TITLE_HEIGHT: u32 = 40; // px
const PANEL_HEIGHT: u32 = 260; // px
pub(super) const CAPTION_HEIGHT: u32 = 24; // px
const FAMILY: &str = "sans-serif"; // the family plotters asks for in its axis labels

// FONT

/// Bytes of the plot font, or an error naming the file and its Debian package
pub(super) fn read_font(file: &Path) -> Result<Vec<u8>> {
    std::fs::read(file).map_err(|error| anyhow!("plot font {} cannot be read ({error}), it is installed by the Debian package {FONT_PACKAGE}", file.display()))
}

/// Registers DejaVu Sans with plotters once per process, and gives the same error on every call when that failed
pub(super) fn register_font() -> Result<()> {
    static REGISTERED: OnceLock<Result<(), String>> = OnceLock::new();
    let outcome = REGISTERED.get_or_init(|| {
        let bytes = read_font(Path::new(FONT_FILE)).map_err(|error| error.to_string())?;

        // plotters keeps the font for the life of the process, so the bytes are leaked on purpose.
        let bytes: &'static [u8] = Box::leak(bytes.into_boxed_slice());
        plotters::style::register_font(FAMILY, FontStyle::Normal, bytes)
            .map_err(|_| format!("plot font {FONT_FILE} is not a font that plotters can read, reinstall the Debian package {FONT_PACKAGE}"))
    });
    outcome.clone().map_err(|message| anyhow!(message))
}

// PANELS

/// One panel per histogram, stacked from top to bottom under the title
pub fn write_png(path: &Path, title: &str, histograms: &[Histogram]) -> Result<()> {
    if histograms.is_empty() {
        bail!("{}: no histograms to plot", path.display());
    }
    register_font()?;

    let failed = |error: &dyn std::fmt::Display| anyhow!("{}: {error}", path.display());
    let height = TITLE_HEIGHT + PANEL_HEIGHT * histograms.len() as u32 + CAPTION_HEIGHT;
    let root = BitMapBackend::new(path, (WIDTH, height)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| failed(&e))?;
    let (upper, footer) = root.split_vertically(height - CAPTION_HEIGHT);
    draw_caption(&footer, &super::caption::of_this_run()).map_err(|e| failed(&e))?;
    let body = upper.titled(title, (FAMILY, 24)).map_err(|e| failed(&e))?;

    for (panel, h) in body.split_evenly((histograms.len(), 1)).iter().zip(histograms) {
        let tallest = h.counts.iter().copied().max().unwrap_or(0).max(1);
        let mut chart = ChartBuilder::on(panel)
            .caption(caption(h), (FAMILY, 16))
            .margin(10)
            .margin_right(25)
            .x_label_area_size(40)
            .y_label_area_size(50)
            .build_cartesian_2d(h.lowest()..h.highest(), 0..tallest + tallest.div_ceil(10))
            .map_err(|e| failed(&e))?;

        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_desc("error (ps)")
            .y_desc("points")
            .label_style((FAMILY, 13))
            .axis_desc_style((FAMILY, 14))
            .draw()
            .map_err(|e| failed(&e))?;

        let bars = h.counts.iter().enumerate().filter(|(_, &count)| count > 0).map(|(k, &count)| {
            let mut bar = Rectangle::new([(h.edges[k], 0), (h.edges[k + 1], count)], BLUE.mix(0.6).filled());
            bar.set_margin(0, 0, 1, 1); // px, keeps neighbouring bins apart
            bar
        });
        chart.draw_series(bars).map_err(|e| failed(&e))?;
    }

    root.present().map_err(|e| failed(&e))?;
    Ok(())
}

/// The caption in small grey type at the left of the footer, cut short with "..." where it would run off the picture
pub(super) fn draw_caption(footer: &DrawingArea<BitMapBackend, Shift>, text: &str) -> Result<(), String> {
    let style = TextStyle::from((FAMILY, 12).into_font()).color(&RGBColor(90, 90, 90));
    let room = footer.dim_in_pixel().0.saturating_sub(16);
    let fits = |t: &str| footer.estimate_text_size(t, &style).map(|(width, _)| width <= room).unwrap_or(false);

    footer.draw_text(&cut_to_fit(text, fits), &style, (8, 5)).map_err(|e| e.to_string())
}

/// The text, or its longest start that fits with "..." after it
pub(super) fn cut_to_fit(text: &str, fits: impl Fn(&str) -> bool) -> String {
    if fits(text) {
        return text.to_string();
    }
    let mut chars: Vec<char> = text.chars().collect();
    while !chars.is_empty() && !fits(&format!("{}...", chars.iter().collect::<String>())) {
        chars.pop();
    }
    format!("{}...", chars.iter().collect::<String>())
}

/// Label, with the points outside the edges so that none goes unseen
fn caption(h: &Histogram) -> String {
    let mut outside = Vec::new();
    if h.below > 0 {
        outside.push(format!("{} below {} ps", h.below, super::decimal(h.lowest())));
    }
    if h.above > 0 {
        outside.push(format!("{} above {} ps", h.above, super::decimal(h.highest())));
    }
    if outside.is_empty() {
        h.label.clone()
    } else {
        format!("{} ({})", h.label, outside.join(", "))
    }
}
