use necrun::config::Method;
use necrun::netlist::Element;
use necrun::rc::elmore;
use necrun::study::*;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// HELPERS

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("study").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn necrun(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_necrun")).current_dir(root()).args(args).output().unwrap()
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * a.abs().max(b.abs())
}

/// Edges as coordinate pairs, so that trees of differently listed pins compare
fn geometry(pins: &[(i64, i64)], edges: &[(usize, usize)]) -> Vec<((i64, i64), (i64, i64))> {
    edges.iter().map(|&(a, b)| (pins[a], pins[b])).collect()
}

fn sink(name: &str, value: f64) -> (String, f64) {
    (name.to_string(), value)
}

// GENERATOR

#[test]
fn splitmix_first_outputs() {
    let mut rng = SplitMix64::new(0);
    let first: Vec<u64> = (0..4).map(|_| rng.next_u64()).collect();
    assert_eq!(first, [0xe220a8397b1dcdaf, 0x6e789e6aa1b965f4, 0x06c45d188009454f, 0xf88bb8a8724c81ec]);
    let mut rng = SplitMix64::new(7);
    assert!((0..1000).all(|_| rng.below(10_001) <= 10_000));
    assert!((0..100).all(|_| rng.below(1) == 0));
}

#[test]
fn generator_repeats_for_a_seed() {
    for pins in [4, 17] {
        let net = generate(1, pins, 0).unwrap();
        assert_eq!(net, generate(1, pins, 0).unwrap());
        assert_eq!(net.pins.len(), pins);
        assert_eq!(net.edges.len(), pins - 1);
        assert!(net.pins.iter().all(|&(x, y)| (0..=SIDE_UM).contains(&x) && (0..=SIDE_UM).contains(&y)));
        let reached: BTreeSet<usize> = net.edges.iter().map(|&(_, child)| child).collect();
        assert_eq!(reached, (1..pins).collect());
    }
}

#[test]
fn generator_differs_for_another_seed_or_index() {
    let net = generate(1, 7, 0).unwrap();
    assert_ne!(net.pins, generate(2, 7, 0).unwrap().pins);
    assert_ne!(net.pins, generate(1, 7, 1).unwrap().pins);
    let first_of_two = generate(2, 7, 0).unwrap().pins;
    assert!((0..20).all(|index| generate(1, 7, index).unwrap().pins != first_of_two));
}

#[test]
fn generator_rejects_sizes_past_the_limits() {
    assert!(generate(1, MIN_PINS - 1, 0).is_err());
    assert!(generate(1, MIN_PINS, 0).is_ok());
    assert!(generate(1, MAX_PINS, 0).is_ok());
    assert!(generate(1, MAX_PINS + 1, 0).is_err());
}

// SPANNING TREE

#[test]
fn spanning_tree_tie_in_both_orders() {
    // B and A both lie 2 from the source, C lies 2 from both of them
    let (source, a, b, c) = ((0, 0), (2, 0), (0, 2), (2, 2));
    let expected = vec![(source, b), (source, a), (b, c)];
    for pins in [vec![source, a, b, c], vec![source, c, b, a], vec![source, b, a, c]] {
        let edges = spanning_tree(&pins).unwrap();
        assert_eq!(geometry(&pins, &edges), expected, "{pins:?}");
    }
}

#[test]
fn spanning_tree_unequal_in_both_orders() {
    let (source, near, far) = ((0, 0), (1, 0), (5, 0));
    let expected = vec![(source, near), (near, far)];
    for pins in [vec![source, near, far], vec![source, far, near]] {
        let edges = spanning_tree(&pins).unwrap();
        assert_eq!(geometry(&pins, &edges), expected, "{pins:?}");
    }
    let pins = [(0, 0), (0, 3), (4, 3), (4, 0)];
    let total: i64 = spanning_tree(&pins).unwrap().iter().map(|&(a, b)| manhattan(pins[a], pins[b])).sum();
    assert_eq!(total, 10);
}

#[test]
fn spanning_tree_rejects_bad_pins() {
    assert!(spanning_tree(&[]).is_err());
    assert!(spanning_tree(&[(0, 0), (3, 4), (3, 4)]).is_err());
    assert_eq!(spanning_tree(&[(0, 0)]).unwrap(), vec![]);
}

// SECTIONS

#[test]
fn sections_keep_both_moments_within_the_bound() {
    let longest = 2 * SIDE_UM;
    let mut lengths: Vec<f64> = vec![1.0, 10.0, 40.0, 79.0];
    let steps = (longest as f64 / SECTION_UM) as usize;
    for k in 1..=steps {
        lengths.push(k as f64 * SECTION_UM);
        lengths.push(k as f64 * SECTION_UM + SECTION_UM / 2.0);
    }
    let mut worst = (0.0, 0.0);
    for length in lengths {
        let (first, second) = line_moments(length, None);
        let (ladder_first, ladder_second) = line_moments(length, Some(sections(length)));
        assert!(close(first, ladder_first, 1e-12), "{length} um: {first:e} against {ladder_first:e}");
        assert!(close(second, ladder_second, SECTION_BOUND), "{length} um: {second:e} against {ladder_second:e}");
        let error = (ladder_second - second).abs() / second;
        if error > worst.0 {
            worst = (error, length);
        }
    }
    assert_eq!(worst.1, SECTION_UM);
    assert!((7.8e-4..8.0e-4).contains(&worst.0), "{worst:?}");
}

#[test]
fn one_section_just_past_the_length_misses() {
    let length = 95.0;
    let (_, second) = line_moments(length, None);
    let (_, one) = line_moments(length, Some(1));
    assert!(!close(second, one, SECTION_BOUND), "{second:e} against {one:e}");
    assert_eq!(sections(length), 2);
    let (_, two) = line_moments(length, Some(2));
    assert!(close(second, two, SECTION_BOUND));
}

#[test]
fn closed_form_matches_a_fine_ladder() {
    for length in [500.0, 20_000.0] {
        let (first, second) = line_moments(length, None);
        let (fine_first, fine_second) = line_moments(length, Some(2000));
        assert!(close(first, fine_first, 1e-12));
        assert!(close(second, fine_second, 1e-6), "{second:e} against {fine_second:e}");
    }
    // r c / 2 + r_d c + (r + r_d) C_L
    let (first, _) = line_moments(1.0, None);
    let expected = 0.03 * 0.352e-15 / 2.0 + 100.0 * 0.352e-15 + 100.03 * 15.3e-15;
    assert!(close(first, expected, 1e-12));
}

#[test]
fn sectioned_net_keeps_the_tree_formula() {
    let net = generate(3, 9, 0).unwrap();
    let subckt = subckt(&net);
    assert_eq!(subckt.ports[0], "source");
    assert_eq!(subckt.ports[1..].join(" "), "sink01 sink02 sink03 sink04 sink05 sink06 sink07 sink08");
    let wire: i64 = net.edges.iter().map(|&(a, b)| manhattan(net.pins[a], net.pins[b])).sum();
    let farads: f64 = subckt.elements.iter().filter_map(|e| if let Element::Capacitor { farads, .. } = e { Some(*farads) } else { None }).sum();
    assert!(close(farads, wire as f64 * WIRE_FARADS_PER_UM + 8.0 * SINK_FARADS, 1e-12));

    let rows = elmore(&subckt, "source", DRIVER_OHMS).unwrap();
    for (name, closed) in tree_elmore(&net, DRIVER_OHMS) {
        let row = rows.iter().find(|r| r.node == name).unwrap();
        assert!(close(row.moment, closed, 1e-9), "{name}: {:e} against {closed:e}", row.moment);
    }
}

// STATISTICS

#[test]
fn mean_and_deviation_of_a_hand_list() {
    let values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0];
    assert_eq!(mean(&values).unwrap(), 5.0);
    assert!(close(std_dev(&values).unwrap(), (32.0_f64 / 7.0).sqrt(), 1e-15));
    assert_eq!(std_dev(&[1.0, 3.0]).unwrap(), 2.0_f64.sqrt());
}

#[test]
fn statistics_reject_short_or_garbled_lists() {
    assert!(mean(&[]).is_err());
    assert!(mean(&[1.0, f64::NAN]).is_err());
    assert!(std_dev(&[1.0]).is_err());
    assert!(std_dev(&[1.0, f64::INFINITY]).is_err());
}

#[test]
fn rank_difference_of_hand_orderings_with_a_tie() {
    let elmore = [5.0, 3.0, 3.0, 1.0];
    let spice = [4.0, 6.0, 2.0, 1.0];
    assert_eq!(ranks(&elmore).unwrap(), [1.0, 2.5, 2.5, 4.0]);
    assert_eq!(rank_differences(&elmore, &spice).unwrap(), [1.0, 1.5, 0.5, 0.0]);
    let summary = rank_summary(&elmore, &spice).unwrap();
    assert_eq!(summary, RankSummary { all: 0.75, slowest: 1.0, three_slowest: 1.0 });
    assert_eq!(rank_summary(&spice, &spice).unwrap(), RankSummary { all: 0.0, slowest: 0.0, three_slowest: 0.0 });
}

#[test]
fn slowest_in_both_orders_and_on_a_tie() {
    assert_eq!(slowest(&[1.0, 9.0, 5.0], 1), [1]);
    assert_eq!(slowest(&[9.0, 1.0, 5.0], 1), [0]);
    assert_eq!(slowest(&[3.0, 7.0, 7.0], 2), [1, 2]);
    assert_eq!(slowest(&[3.0, 7.0, 7.0], 1), [1]);
    assert_eq!(slowest(&[2.0, 1.0], 3), [0, 1]);
}

#[test]
fn ranks_reject_garbled_lists() {
    assert!(ranks(&[1.0, f64::NAN]).is_err());
    assert!(rank_differences(&[1.0, 2.0], &[1.0]).is_err());
}

#[test]
fn join_pairs_sinks_by_name() {
    let elmore = [sink("sink01", 2e-9), sink("sink02", 1e-9)];
    let rows = join("n", 3, &elmore, &[sink("SINK02", 0.7e-9), sink("sink01", 1.5e-9)]).unwrap();
    assert_eq!(rows[0].sink, "sink01");
    assert_eq!(rows[0].ratio(), 0.75);
    assert!(close(rows[1].ratio(), 0.7, 1e-15));
}

#[test]
fn join_rejects_missing_or_garbled_delays() {
    let elmore = [sink("sink01", 2e-9), sink("sink02", 1e-9)];
    assert!(join("n", 3, &elmore, &[sink("sink01", 1e-9)]).is_err());
    assert!(join("n", 3, &elmore, &[sink("sink01", 1e-9), sink("sink03", 1e-9)]).is_err());
    assert!(join("n", 3, &elmore, &[sink("sink01", 1e-9), sink("sink01", 1e-9)]).is_err());
    assert!(join("n", 3, &elmore, &[sink("sink01", 1e-9), sink("sink02", f64::NAN)]).is_err());
    assert!(join("n", 3, &elmore, &[sink("sink01", 1e-9), sink("sink02", 0.0)]).is_err());
    assert!(join("n", 4, &elmore, &[sink("sink01", 1e-9), sink("sink02", 1e-9)]).is_err());
    let twice = [sink("sink01", 2e-9), sink("SINK01", 1e-9)];
    assert!(join("n", 3, &twice, &[sink("sink01", 1e-9), sink("sink02", 1e-9)]).is_err());
}

#[test]
fn tables_group_by_size() {
    let row = |net: &str, pins: usize, sink: &str, elmore: f64, spice: f64| SinkRow { net: net.into(), pins, sink: sink.into(), elmore, spice };
    let rows = vec![
        row("a", 3, "sink01", 2.0, 1.0),
        row("a", 3, "sink02", 1.0, 0.9),
        row("b", 3, "sink01", 1.0, 1.5),
        row("b", 3, "sink02", 2.0, 0.5),
    ];
    let ratios = ratio_rows(&rows, &[3]).unwrap();
    assert_eq!((ratios[0].nets, ratios[0].sinks), (2, 4));
    assert!(close(ratios[0].mean, (0.5 + 0.9 + 1.5 + 0.25) / 4.0, 1e-15));
    // slowest by Elmore: sink01 of a (0.5), sink02 of b (0.25)
    assert!(close(ratios[0].slowest_mean, 0.375, 1e-15));
    assert!(close(ratios[0].slowest_std_dev, 0.03125_f64.sqrt(), 1e-15));
    let ranks = rank_rows(&rows, &[3]).unwrap();
    assert_eq!(ranks[0].nets, 2);
    assert_eq!(ranks[0].ranks.all, 0.5);
    assert_eq!(ranks[0].ranks.slowest, 0.5);
    assert!(ratio_rows(&rows, &[4]).is_err());
    assert!(ratio_rows(&rows[..2], &[3]).is_err());
}

// ARGUMENTS

#[test]
fn pins_list_limits() {
    assert_eq!(parse_pins("4,5,7,9,17").unwrap(), [4, 5, 7, 9, 17]);
    assert_eq!(parse_pins(" 4, 17 ").unwrap(), [4, 17]);
    assert_eq!(parse_pins("3").unwrap(), [3]);
    assert_eq!(parse_pins("64").unwrap(), [64]);
    for bad in ["1", "2", "65", "four", "4,,5", "", "4,4", "-4", "4.5"] {
        assert!(parse_pins(bad).is_err(), "{bad:?}");
    }
    assert!(check_nets(MIN_NETS - 1).is_err());
    assert!(check_nets(MIN_NETS).is_ok());
    assert!(check_nets(MAX_NETS).is_ok());
    assert!(check_nets(MAX_NETS + 1).is_err());
}

#[test]
fn garbled_arguments_fail() {
    let out = scratch("garbled");
    let out = out.to_str().unwrap();
    for pins in ["1", "4,text"] {
        let output = necrun(&["study", "--seed", "1", "--nets", "3", "--pins", pins, "--out", out]);
        assert!(!output.status.success(), "--pins {pins} passed");
        assert!(String::from_utf8_lossy(&output.stderr).contains("pin"), "{output:?}");
    }
    assert!(!necrun(&["study", "--nets", "3", "--pins", "4", "--out", out]).status.success());
    assert!(!necrun(&["study", "--seed", "x", "--pins", "4", "--out", out]).status.success());
    assert!(!necrun(&["study", "--seed", "1", "--nets", "1", "--pins", "4", "--out", out]).status.success());
    assert!(!Path::new(out).join("nets").exists());
}

// NGSPICE

#[test]
fn sample_runs_every_net_in_ngspice() {
    let out = scratch("sample");
    let output = necrun(&["study", "--seed", "1", "--nets", "3", "--pins", "4,17", "--out", out.to_str().unwrap(), "--workers", "1"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("nets: 6, sinks: 57,"), "{stdout}");
    assert!(stdout.contains("transients: 6"), "{stdout}");
    for pins in ["| 4 | 3 | 9 |", "| 17 | 3 | 48 |", "| 4 | 3 |", "| 17 | 3 |"] {
        assert!(stdout.contains(pins), "{stdout}");
    }
    let table = std::fs::read_to_string(out.join("sinks.csv")).unwrap();
    assert_eq!(table.lines().count(), 1 + 57);
    assert_eq!(std::fs::read_dir(out.join("nets")).unwrap().count(), 6);
}

#[test]
fn a_failed_simulation_fails_the_set() {
    let out = scratch("failed");
    let solver = Method::load(root()).unwrap().solver;
    let engine = rc_engine(&out, 1, solver).unwrap();
    let good = generate(1, 4, 0).unwrap();
    let bad = generate(1, 4, 1).unwrap();
    let mut broken = subckt(&bad);

    // A large negative capacitor at the source keeps the tree formula and the first moment in
    // step but makes the transient run away. ngspice runs before the distributed-tree check,
    // so the playback is what fails.
    for element in &mut broken.elements {
        if let Element::Capacitor { a, farads, .. } = element {
            if a == "source" {
                *farads = -1e-12;
            }
        }
    }
    let nets = vec![(good.clone(), subckt(&good)), (bad.clone(), broken)];
    let error = format!("{:#}", simulate(&engine, &nets, 1).unwrap_err());
    assert!(error.contains("1 of 2 nets failed"), "{error}");
    assert!(error.contains(&bad.name) && error.contains("ngspice"), "{error}");
    assert!(!error.contains(&format!("{}:", good.name)), "{error}");
}
