use super::plot::{draw_caption, register_font, CAPTION_HEIGHT};
use anyhow::{anyhow, bail, Result};
use plotters::prelude::*;
use std::ops::Range;
use std::path::Path;

/// One contour in one panel: points as (setup, hold) in ps
#[derive(Debug, Clone)]
pub struct ContourSeries {
    pub name: String,
    pub points: Vec<(f64, f64)>,
    /// drawn as a line through the points in order when true, as markers alone when false
    pub joined: bool,
    pub knee: Option<(f64, f64)>,
}

#[derive(Debug, Clone)]
pub struct ContourPanel {
    pub title: String,
    pub series: Vec<ContourSeries>,
}

const PANEL_WIDTH: u32 = 560; // px
const PANEL_HEIGHT: u32 = 520; // px
const TITLE_HEIGHT: u32 = 40; // px
const FAMILY: &str = "sans-serif";
const MARGIN: f64 = 0.05; // of the span, on each side
const FLAT_MARGIN: f64 = 1.0; // ps

// Palette99 puts a pale yellow third, which hardly shows as a cross on white, so a darker set is used.
const COLOURS: [RGBColor; 6] = [RGBColor(31, 119, 180), RGBColor(214, 39, 40), RGBColor(44, 160, 44), RGBColor(255, 127, 14), RGBColor(148, 103, 189), RGBColor(140, 86, 75)];

// RANGES

/// Every point and knee of every panel, refusing empty panels and values that are not finite
fn all_points(path: &Path, panels: &[ContourPanel]) -> Result<Vec<(f64, f64)>> {
    if panels.is_empty() {
        bail!("{}: no contour panels to plot", path.display());
    }

    let mut all = Vec::new();
    for panel in panels {
        if panel.series.iter().all(|series| series.points.is_empty()) {
            bail!("{}: panel \"{}\" has no points in any series", path.display(), panel.title);
        }
        for series in &panel.series {
            for &(setup, hold) in series.points.iter().chain(series.knee.iter()) {
                if !setup.is_finite() || !hold.is_finite() {
                    bail!("{}: panel \"{}\", series {} has the point ({setup}, {hold}) ps, which is not finite", path.display(), panel.title, series.name);
                }
                all.push((setup, hold));
            }
        }
    }
    Ok(all)
}

/// Span of the values with a margin on each side
fn padded(values: impl Iterator<Item = f64> + Clone) -> Range<f64> {
    let low = values.clone().fold(f64::INFINITY, f64::min);
    let high = values.fold(f64::NEG_INFINITY, f64::max);

    // A single value (or a flat contour) gives no span, so a fixed margin keeps the axis usable.
    let margin = if high > low { (high - low) * MARGIN } else { FLAT_MARGIN };
    low - margin..high + margin
}

// PANELS

/// One panel per contour set, side by side under the title, all on the same axes
pub fn write_contour_png(path: &Path, title: &str, panels: &[ContourPanel]) -> Result<()> {
    let points = all_points(path, panels)?;
    let setups = padded(points.iter().map(|point| point.0));
    let holds = padded(points.iter().map(|point| point.1));

    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    if !folder.is_dir() {
        bail!("{}: folder {} does not exist", path.display(), folder.display());
    }
    register_font()?;

    let failed = |error: &dyn std::fmt::Display| anyhow!("{}: {error}", path.display());
    let size = (PANEL_WIDTH * panels.len() as u32, TITLE_HEIGHT + PANEL_HEIGHT + CAPTION_HEIGHT);
    let root = BitMapBackend::new(path, size).into_drawing_area();
    root.fill(&WHITE).map_err(|e| failed(&e))?;
    let (upper, footer) = root.split_vertically(TITLE_HEIGHT + PANEL_HEIGHT);
    draw_caption(&footer, &super::caption::of_this_run()).map_err(|e| failed(&e))?;
    let body = upper.titled(title, (FAMILY, 22)).map_err(|e| failed(&e))?;

    for (area, panel) in body.split_evenly((1, panels.len())).iter().zip(panels) {
        let mut chart = ChartBuilder::on(area)
            .caption(&panel.title, (FAMILY, 14))
            .margin(10)
            .margin_right(20)
            .x_label_area_size(40)
            .y_label_area_size(55)
            .build_cartesian_2d(setups.clone(), holds.clone())
            .map_err(|e| failed(&e))?;

        chart
            .configure_mesh()
            .x_desc("setup (ps)")
            .y_desc("hold (ps)")
            .label_style((FAMILY, 13))
            .axis_desc_style((FAMILY, 14))
            .draw()
            .map_err(|e| failed(&e))?;

        for (index, series) in panel.series.iter().enumerate() {
            let colour = COLOURS[index % COLOURS.len()];
            let points = series.points.iter().copied();

            if series.joined {
                // PathElement stands in for LineSeries, which needs a plotters feature the build leaves out.
                chart.draw_series(std::iter::once(PathElement::new(series.points.clone(), colour.stroke_width(2)))).map_err(|e| failed(&e))?;
                chart
                    .draw_series(points.map(|point| Circle::new(point, 3, colour)))
                    .map_err(|e| failed(&e))?
                    .label(&series.name)
                    .legend(move |(x, y)| EmptyElement::at((x, y)) + PathElement::new(vec![(-8, 0), (8, 0)], colour.stroke_width(2)) + Circle::new((0, 0), 3, colour));
            } else {
                chart
                    .draw_series(points.map(|point| Cross::new(point, 4, colour.stroke_width(2))))
                    .map_err(|e| failed(&e))?
                    .label(&series.name)
                    .legend(move |(x, y)| Cross::new((x, y), 4, colour.stroke_width(2)));
            }

            if let Some(knee) = series.knee {
                chart.draw_series(std::iter::once(Circle::new(knee, 7, colour.filled()))).map_err(|e| failed(&e))?;
            }
        }

        chart
            .configure_series_labels()
            .position(SeriesLabelPosition::UpperRight)
            .label_font((FAMILY, 13))
            .background_style(WHITE.mix(0.85))
            .border_style(BLACK)
            .draw()
            .map_err(|e| failed(&e))?;
    }

    root.present().map_err(|e| failed(&e))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    // HELPERS

    /// Fresh folder per test, since the tests run in parallel in one process
    fn scratch(test: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("necrun-contour-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn series(name: &str, points: &[(f64, f64)], joined: bool, knee: Option<(f64, f64)>) -> ContourSeries {
        ContourSeries { name: name.to_string(), points: points.to_vec(), joined, knee }
    }

    fn panel(title: &str, shift: f64) -> ContourPanel {
        let full: Vec<(f64, f64)> = (0..=8).map(|k| 90.0_f64.to_radians() * k as f64 / 8.0).map(|a| (20.0 + shift + 40.0 * a.cos(), -10.0 + 40.0 * a.sin())).collect();
        let crunched: Vec<(f64, f64)> = full.iter().map(|&(setup, hold)| (setup + 2.0, hold - 1.5)).collect();
        let unseen = [(35.0 + shift, 5.0), (48.0 + shift, 12.0), (30.0 + shift, 20.0)];
        ContourPanel {
            title: title.to_string(),
            series: vec![series("full", &full, true, Some(full[4])), series("crunched", &crunched, true, None), series("unseen", &unseen, false, None)],
        }
    }

    fn error_of(result: Result<()>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // DRAWING

    #[test]
    fn two_panels_written() {
        let folder = scratch("two-panels");
        let path = folder.join("contour.png");
        write_contour_png(&path, "dfrbp_1 at tt: setup-hold contours", &[panel("D rises", 0.0), panel("D falls", 15.0)]).unwrap();

        let bytes = std::fs::read(&path).unwrap();
        assert!(bytes.starts_with(b"\x89PNG\r\n\x1a\n"));
        assert!(bytes.len() > 1024, "only {} bytes", bytes.len());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // REFUSALS

    #[test]
    fn empty_panel_fails() {
        let folder = scratch("empty-panel");
        let empty = ContourPanel { title: "D falls".to_string(), series: vec![series("full", &[], true, None)] };
        let message = error_of(write_contour_png(&folder.join("contour.png"), "empty", &[panel("D rises", 0.0), empty]));
        assert!(message.contains("no points"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn nan_point_fails() {
        let folder = scratch("nan-point");
        let mut broken = panel("D rises", 0.0);
        broken.series[1].points[3].1 = f64::NAN;
        let message = error_of(write_contour_png(&folder.join("contour.png"), "nan", &[broken, panel("D falls", 0.0)]));
        assert!(message.contains("not finite"), "{message}");
        assert!(!folder.join("contour.png").exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_folder_fails() {
        let folder = scratch("missing-folder").join("absent");
        let message = error_of(write_contour_png(&folder.join("contour.png"), "missing", &[panel("D rises", 0.0), panel("D falls", 0.0)]));
        assert!(message.contains("does not exist"), "{message}");
        std::fs::remove_dir_all(folder.parent().unwrap()).unwrap();
    }
}
