use super::plot::{cut_to_fit, read_font};
use super::*;
use std::path::PathBuf;

// HELPERS

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test/report");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
    format!("{:#}", result.unwrap_err())
}

const EDGES: [f64; 5] = [-2.0, -1.0, 0.0, 1.0, 2.0];

// BINNING

#[test]
fn inner_edge_goes_up() {
    let h = histogram("delay", &[0.0, -1.0], &EDGES).unwrap();
    assert_eq!(h.counts, vec![0, 1, 1, 0]);
}

#[test]
fn last_edge_in_last_bin() {
    let h = histogram("delay", &[2.0], &EDGES).unwrap();
    assert_eq!(h.counts, vec![0, 0, 0, 1]);
    assert_eq!((h.below, h.above), (0, 0));
}

#[test]
fn outside_values_counted() {
    let past = 2.0_f64.next_up();
    let under = (-2.0_f64).next_down();
    let h = histogram("slew", &[past, under, -2.0, past], &EDGES).unwrap();
    assert_eq!((h.below, h.above), (1, 2));
    assert_eq!(h.counts, vec![1, 0, 0, 0]);
    assert_eq!(h.total(), 4);
}

#[test]
fn bad_input_fails() {
    assert!(error_of(histogram("stage", &[], &EDGES)).contains("no values"));
    assert!(error_of(histogram("stage", &[0.5, f64::NAN], &EDGES)).contains("value 1 is NaN"));
    assert!(error_of(histogram("stage", &[f64::INFINITY], &EDGES)).contains("value 0 is inf"));
    assert!(error_of(histogram("stage", &[0.5], &[1.0])).contains("at least 2"));
    assert!(error_of(histogram("stage", &[0.5], &[0.0, 1.0, 1.0])).contains("increase strictly"));
    assert!(error_of(histogram("stage", &[0.5], &[0.0, 2.0, 1.0])).contains("increase strictly"));
}

// EDGES ABOUT ZERO

#[test]
fn symmetric_either_order() {
    let forward = symmetric_edges(&[-3.2, 1.0], 8).unwrap();
    let backward = symmetric_edges(&[1.0, -3.2], 8).unwrap();
    assert_eq!(forward, backward);
    assert_eq!(forward, vec![-4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0]);

    let h = histogram("delay", &[-3.2, 1.0], &forward).unwrap();
    assert_eq!((h.below, h.above), (0, 0));
}

#[test]
fn symmetric_steps() {
    let edges = symmetric_edges(&[0.9], 4).unwrap();
    assert_eq!(edges, vec![-1.0, -0.5, 0.0, 0.5, 1.0]);

    let odd = symmetric_edges(&[-7.0], 5).unwrap();
    assert_eq!(odd.len(), 6);
    assert_eq!(odd[0], -odd[5]);
    assert!(odd[5] >= 7.0);

    let exact = symmetric_edges(&[2.0], 4).unwrap();
    assert_eq!(exact, vec![-2.0, -1.0, 0.0, 1.0, 2.0]);
}

#[test]
fn symmetric_all_zero() {
    let edges = symmetric_edges(&[0.0, 0.0], 4).unwrap();
    assert_eq!(edges, vec![-2.0, -1.0, 0.0, 1.0, 2.0]);
    assert_eq!(histogram("delay", &[0.0, 0.0], &edges).unwrap().counts, vec![0, 0, 2, 0]);
}

#[test]
fn symmetric_bad_input() {
    assert!(symmetric_edges(&[], 4).is_err());
    assert!(symmetric_edges(&[f64::NAN], 4).is_err());
    assert!(symmetric_edges(&[1.0], 0).is_err());
}

// EDGES FITTED TO THE VALUES

/// Edges increase, hold every value and number at most MOST_BINS bins
fn fitted_and_checked(values: &[f64]) -> Vec<f64> {
    let edges = fitted_edges(values).unwrap();
    let h = histogram("fit", values, &edges).unwrap();
    assert_eq!((h.below, h.above), (0, 0), "{values:?} in {edges:?}");
    assert!(edges.len() >= 2 && edges.len() - 1 <= MOST_BINS, "{values:?} in {edges:?}");
    edges
}

#[test]
fn fitted_negative_errors() {
    // errors of -6 to 0 ps, the usual case of a crunched netlist, get 0.5 ps bins and no empty half
    let edges = fitted_and_checked(&[-6.0, -3.1, -0.2]);
    assert_eq!(edges, (0..=12).map(|k| -6.0 + 0.5 * k as f64).collect::<Vec<_>>());
    assert_eq!(fitted_and_checked(&[-0.2, -3.1, -6.0]), edges);
}

#[test]
fn fitted_positive_and_both_signs() {
    assert_eq!(fitted_and_checked(&[1.2, 7.9]), (2..=16).map(|k| 0.5 * k as f64).collect::<Vec<_>>());
    assert_eq!(fitted_and_checked(&[7.9, 1.2]), fitted_and_checked(&[1.2, 7.9]));

    let both = fitted_and_checked(&[-3.033, 0.813, -0.488]);
    assert_eq!(both, (-13..=4).map(|k| 0.25 * k as f64).collect::<Vec<_>>());
    assert!(both.contains(&0.0));
}

#[test]
fn fitted_step_past_twenty_bins() {
    assert_eq!(fitted_and_checked(&[0.0, 20.0]), (0..=20).map(f64::from).collect::<Vec<_>>());
    assert_eq!(fitted_and_checked(&[0.0, 20.001]), (0..=11).map(|k| 2.0 * k as f64).collect::<Vec<_>>());
    assert_eq!(fitted_and_checked(&[-20.001, 0.0]), (-11..=0).map(|k| 2.0 * k as f64).collect::<Vec<_>>());
}

#[test]
fn fitted_ten_to_twenty_bins() {
    for start in [-1000.0, -7.3, -0.31, 0.0, 0.05, 2.0, 333.3] {
        for width in [0.2, 0.25, 0.3, 0.77, 1.0, 5.8, 12.5, 19.99, 20.0, 20.001, 123.4, 1e4] {
            let values = [start, start + width * 0.37, start + width];
            let bins = fitted_and_checked(&values).len() - 1;
            assert!((10..=MOST_BINS).contains(&bins), "{values:?}: {bins} bins");
        }
    }
}

#[test]
fn fitted_one_value() {
    for value in [-3.2, 0.0, 2.0, 41.8] {
        let edges = fitted_and_checked(&[value]);
        assert_eq!(edges.len(), 2, "{edges:?}");
        assert!((edges[1] - edges[0] - LEAST_STEP).abs() < 1e-12, "{edges:?}");
        assert_eq!(histogram("one", &[value], &edges).unwrap().counts, vec![1]);
    }
    assert_eq!(fitted_and_checked(&[1.0, 1.0, 1.0]).len(), 2);
}

#[test]
fn fitted_nothing_to_bin() {
    assert!(error_of(fitted_edges(&[])).contains("nothing to bin"));
    assert!(error_of(fitted_edges(&[-1.0, f64::NAN])).contains("value 1 is NaN"));
    assert!(error_of(fitted_edges(&[f64::NEG_INFINITY])).contains("value 0 is -inf"));
}

// TEXT

#[test]
fn text_exact() {
    let h = histogram("delay", &[-3.2, -0.5, 0.0, 0.4, 1.0, 2.0, 5.0], &EDGES).unwrap();
    let expected = "\
delay, 7 points, bins in ps
below -2 1 ####
[-2, -1) 0
[-1, 0)  1 ####
[0, 1)   2 ########
[1, 2]   2 ########
above 2  1 ####
";
    assert_eq!(text(&h, 8), expected);
}

#[test]
fn text_without_outside_rows() {
    let h = histogram("slew", &[0.5], &[0.0, 1.0]).unwrap();
    assert_eq!(text(&h, 3), "slew, 1 points, bins in ps\n[0, 1] 1 ###\n");
}

// FILES

#[test]
fn csv_read_back() {
    let path = scratch("histograms.csv");
    let delay = histogram("delay", &[-3.2, 0.0, 0.4, 1.5], &EDGES).unwrap();
    let slew = histogram("slew", &[0.25], &[0.0, 0.5]).unwrap();
    write_csv(&path, &[delay, slew]).unwrap();

    let mut reader = csv::Reader::from_path(&path).unwrap();
    assert_eq!(reader.headers().unwrap(), vec!["label", "lo_ps", "hi_ps", "count"]);
    let rows: Vec<Vec<String>> = reader.records().map(|row| row.unwrap().iter().map(str::to_string).collect()).collect();
    let expected = [
        ["delay", "", "-2", "1"],
        ["delay", "-2", "-1", "0"],
        ["delay", "-1", "0", "0"],
        ["delay", "0", "1", "2"],
        ["delay", "1", "2", "1"],
        ["delay", "2", "", "0"],
        ["slew", "", "0", "0"],
        ["slew", "0", "0.5", "1"],
        ["slew", "0.5", "", "0"],
    ];
    assert_eq!(rows, expected.map(|row| row.map(str::to_string).to_vec()).to_vec());
}

#[test]
fn png_signature_and_size() {
    let path = scratch("histograms.png");
    let _ = std::fs::remove_file(&path);
    let values = [-3.2, -1.1, -0.4, 0.0, 0.3, 0.3, 0.8, 1.0, 9.0];
    let edges = symmetric_edges(&[-3.2, 1.0], 8).unwrap();
    let delay = histogram("delay, tau 1", &values, &edges).unwrap();
    let stage = histogram("stage, tau 1", &[0.0], &edges).unwrap();
    write_png(&path, "full against crunched", &[delay, stage]).unwrap();

    let bytes = std::fs::read(&path).unwrap();
    assert_eq!(&bytes[..8], b"\x89PNG\r\n\x1a\n");
    assert_eq!(&bytes[12..16], b"IHDR");
    let width = u32::from_be_bytes(bytes[16..20].try_into().unwrap());
    let height = u32::from_be_bytes(bytes[20..24].try_into().unwrap());
    assert_eq!(width, 800);
    assert_eq!(height, 40 + 2 * 260 + 24);
}

#[test]
fn unwritable_files_fail() {
    let h = histogram("delay", &[0.0], &EDGES).unwrap();
    let csv_path = scratch("no-such-folder/histograms.csv");
    assert!(error_of(write_csv(&csv_path, &[h.clone()])).contains("no-such-folder/histograms.csv"));
    let png_path = scratch("no-such-folder/histograms.png");
    assert!(error_of(write_png(&png_path, "delay", &[h])).contains("no-such-folder/histograms.png"));
    assert!(write_csv(&scratch("empty.csv"), &[]).is_err());
    assert!(write_png(&scratch("empty.png"), "none", &[]).is_err());
}

#[test]
fn long_caption_cut() {
    let room = |text: &str| text.chars().count() <= 20;
    assert_eq!(cut_to_fit("commit c4950b2, necrun", room), "commit c4950b2, n...");
    assert_eq!(cut_to_fit("commit c4950b2", room), "commit c4950b2");
    assert_eq!(cut_to_fit("commit c4950b2", |_| false), "...");
}

#[test]
fn missing_font_named() {
    let message = error_of(read_font(&scratch("no-such-font.ttf")));
    assert!(message.contains("no-such-font.ttf"), "{message}");
    assert!(message.contains(FONT_PACKAGE), "{message}");
}
