use necrun::extract::capacitance::{self, check, check_reference_log, driver_node, parse_ext, repair_with, tally, Reference};
use necrun::extract::ext::parse_res_ext;
use necrun::netlist::{self, Element, Subckt};
use std::path::{Path, PathBuf};
use std::process::Command;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn read(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn subckt(text: &str) -> Subckt {
    netlist::parse_str(text, "hand.spice").unwrap().subckts.remove(0)
}

fn reference(text: &str) -> Reference {
    Reference { subckt: subckt(text), ground: "VSS".into() }
}

fn fails(result: anyhow::Result<impl std::fmt::Debug>, reason: &str) {
    let message = format!("{:#}", result.unwrap_err());
    assert!(message.contains(reason), "'{message}' does not name '{reason}'");
}

// BOUNDS

/// Net A with grounded capacitance and a coupling to B, both in fF
fn pair_netlist(grounded: &str, coupling: &str) -> String {
    format!(
        ".subckt nokit_pair_1 A B VSS\nR0 A A.t0 10\nR1 B B.t0 10\nC0 A.t0 VSS {grounded}f\nC1 A B.t0 {coupling}f\nC2 B VSS 1f\n.ends\n"
    )
}

fn compared(written: (&str, &str), reference_values: (&str, &str)) -> anyhow::Result<capacitance::Totals> {
    check(&subckt(&pair_netlist(written.0, written.1)), &reference(&pair_netlist(reference_values.0, reference_values.1)))
}

#[test]
fn relative_bound_in_both_orders() {
    // 1 % of 10 fF is above 0.05 fF
    compared(("10.0999", "2"), ("10", "2")).unwrap();
    compared(("10", "2"), ("10.0999", "2")).unwrap();
    fails(compared(("10.1020", "2"), ("10", "2")), "grounded of A: written 10.10200 fF, reference 10.00000 fF");
    fails(compared(("10", "2"), ("10.1020", "2")), "grounded of A: written 10.00000 fF, reference 10.10200 fF");

    compared(("1", "10.0999"), ("1", "10")).unwrap();
    fails(compared(("1", "10.1020"), ("1", "10")), "coupling of A and B: written 10.10200 fF, reference 10.00000 fF");
    fails(compared(("1", "10"), ("1", "10.1020")), "coupling of A and B: written 10.00000 fF, reference 10.10200 fF");
}

#[test]
fn absolute_bound_in_both_orders() {
    // 1 % of 1 fF is below 0.05 fF
    compared(("1.0499", "1"), ("1", "1")).unwrap();
    compared(("1", "1"), ("1.0499", "1")).unwrap();
    fails(compared(("1.0501", "1"), ("1", "1")), "grounded of A: written 1.05010 fF, reference 1.00000 fF");
    fails(compared(("1", "1"), ("1.0501", "1")), "grounded of A: written 1.00000 fF, reference 1.05010 fF");

    compared(("1", "0.0499"), ("1", "0.0001")).unwrap();
    fails(compared(("1", "1.0501"), ("1", "1")), "coupling of A and B: written 1.05010 fF, reference 1.00000 fF");
    fails(compared(("1", "1"), ("1", "1.0501")), "coupling of A and B: written 1.00000 fF, reference 1.05010 fF");
}

#[test]
fn one_side_only() {
    let without_pair = ".subckt nokit_pair_1 A B VSS\nR0 A A.t0 10\nC0 A.t0 VSS 1f\nC2 B VSS 1f\n.ends\n";
    let with_pair = pair_netlist("1", "0.1");
    fails(check(&subckt(&with_pair), &reference(without_pair)), "coupling of A and B: written 0.10000 fF, reference none");
    fails(check(&subckt(without_pair), &reference(&with_pair)), "coupling of A and B: written none, reference 0.10000 fF");

    let without_net = ".subckt nokit_pair_1 A B VSS\nR0 A A.t0 10\nC0 A.t0 VSS 1f\nC1 A B 0.1f\n.ends\n";
    fails(check(&subckt(&with_pair), &reference(without_net)), "grounded of B: written 1.00000 fF, reference none");
    fails(check(&subckt(without_net), &reference(&with_pair)), "grounded of B: written none, reference 1.00000 fF");

}

#[test]
fn capacitor_within_one_net_fails() {
    let inside = ".subckt nokit_pair_1 A B VSS\nR0 A A.t0 10\nC0 A.t0 A 1f\n.ends\n";
    fails(tally(&subckt(inside), "VSS"), "capacitor C0 of nokit_pair_1 has both ends on net A");
}

// REFERENCE LOG

const LOG: &str = "\
Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
Loading \"capacitance.tcl\" from command line.
Extracting sg13g2_dfrbp_1 into sg13g2_dfrbp_1.ext:
ext2spice cthresh 0.0 extresist off
exttospice finished.
";

#[test]
fn reference_log() {
    check_reference_log(LOG).unwrap();
    fails(check_reference_log(&LOG.replace("ext2spice cthresh 0.0 extresist off\n", "")), "no line of the ext2spice settings");
    fails(check_reference_log(""), "no line of the ext2spice settings");
    fails(
        check_reference_log(&LOG.replace("cthresh 0.0", "cthresh infinite")),
        "line 4 gives ext2spice cthresh infinite and extresist off, where 0 and off are needed",
    );
    fails(check_reference_log(&LOG.replace("extresist off", "extresist on")), "extresist on, where 0 and off are needed");
    fails(check_reference_log(&LOG.replace("cthresh 0.0", "cthresh 0.001")), "cthresh 0.001 and");
    fails(check_reference_log(&LOG.replace("extresist off", "extresist off now")), "line 4 of the ext2spice settings does not parse");
    let twice = LOG.replace("exttospice", "ext2spice cthresh 0.0 extresist off\nexttospice");
    fails(check_reference_log(&twice), "2 lines of the ext2spice settings, from line 4");
    fails(check_reference_log(&format!("{LOG}Error: no such cell\n")), "line 6 reports a failure");
}

// MAGIC'S FILES

#[test]
fn garbled_ext_fails() {
    let good = read("capcheck_coupling.ext");
    parse_ext(&good, "x.ext").unwrap();
    fails(parse_ext(&good.replace("cap \"a_9_9#\" \"Y\" 5", "cap \"a_9_9#\" \"Y\" five"), "x.ext"), "x.ext:11: cap does not parse");
    fails(parse_ext(&good.replace("cap \"a_9_9#\" \"Y\" 5", "cap \"a_9_9#\" 5"), "x.ext"), "x.ext:11: cap does not parse");
    fails(parse_ext(&good.replace("node \"Y\" 5 4", "node \"Y\" 5 -4"), "x.ext"), "negative substrate capacitance");
    fails(parse_ext(&good.replace("substrate \"VSS\" 0 0 0 -5 m1\n", ""), "x.ext"), "x.ext: no substrate line");
    fails(parse_ext(&good.replace("scale 1000 1 0.5\n", ""), "x.ext"), "node before the scale line");
    fails(parse_ext(&format!("{good}merge \"A\" \"Y\"\n"), "x.ext"), "x.ext:12: unknown line");
    fails(parse_ext("", "x.ext"), "no substrate line");

    let res = read("capcheck_coupling.res.ext");
    parse_res_ext(&res, "x.res.ext").unwrap();
    fails(parse_res_ext(&res.replace("rnode \"Y\" 0 5", "rnode Y 0 5"), "x.res.ext"), "x.res.ext:8: rnode does not parse");
    fails(parse_res_ext(&format!("{res}bogus\n"), "x.res.ext"), "x.res.ext:11: unknown line");
    fails(parse_res_ext("", "x.res.ext"), "no scale line");
}

#[test]
fn missing_reference_files_fail() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-capacitance/missing");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    fails(capacitance::read_reference(&folder, "sg13g2_dfrbp_1"), "reading the reference");
    std::fs::copy(case("capcheck_dfrbp_1_reference.ext"), folder.join("sg13g2_dfrbp_1.ext")).unwrap();
    fails(capacitance::read_reference(&folder, "sg13g2_dfrbp_1"), "reading the reference of sg13g2_dfrbp_1");
    std::fs::write(folder.join("sg13g2_dfrbp_1.spice"), ".subckt sg13g2_dfrbp_1 Q\nC0 Q VSS one\n.ends\n").unwrap();
    fails(capacitance::read_reference(&folder, "sg13g2_dfrbp_1"), "sg13g2_dfrbp_1.spice:2");
    std::fs::write(folder.join("sg13g2_dfrbp_1.spice"), ".subckt sg13g2_dfrbp_2 Q\n.ends\n").unwrap();
    fails(capacitance::read_reference(&folder, "sg13g2_dfrbp_1"), "no subckt sg13g2_dfrbp_1");
    std::fs::copy(case("capcheck_dfrbp_1_reference.spice"), folder.join("sg13g2_dfrbp_1.spice")).unwrap();
    capacitance::read_reference(&folder, "sg13g2_dfrbp_1").unwrap();

    let mut written = subckt(&read("capcheck_dfrbp_1.spice"));
    let reference = capacitance::read_reference(&folder, "sg13g2_dfrbp_1").unwrap();
    fails(capacitance::repair(&mut written, &folder, "sg13g2_dfrbp_1", &reference), "reading");
}

// ALL COUPLING TO ONE NEIGHBOUR

fn coupling_case() -> (Subckt, Reference, capacitance::Ext, std::collections::BTreeMap<String, (String, f64)>) {
    let written = subckt(&read("capcheck_coupling.spice"));
    let reference = reference(&read("capcheck_coupling_reference.spice"));
    let ext = parse_ext(&read("capcheck_coupling.ext"), "capcheck_coupling.ext").unwrap();
    let shares = parse_res_ext(&read("capcheck_coupling.res.ext"), "capcheck_coupling.res.ext").unwrap();
    (written, reference, ext, shares)
}

fn capacitors(subckt: &Subckt) -> Vec<(String, String, f64)> {
    let mut list: Vec<(String, String, f64)> = subckt
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Capacitor { a, b, farads, .. } => {
                let (a, b) = if a.to_ascii_lowercase() <= b.to_ascii_lowercase() { (a, b) } else { (b, a) };
                Some((a.clone(), b.clone(), (farads * 1e21).round() / 1e3))
            }
            _ => None,
        })
        .collect();
    list.sort_by(|x, y| x.partial_cmp(y).unwrap());
    list
}

#[test]
fn coupling_written_as_ground_is_caught_and_repaired() {
    let (mut written, reference, ext, shares) = coupling_case();

    // a_5_5 holds 3 fF on both sides, all of it coupling in the reference
    let total = |subckt: &Subckt, net: &str| -> f64 {
        let tally = tally(subckt, "VSS").unwrap();
        let grounded = tally.grounded.get(net).copied().unwrap_or(0.0);
        let coupled: f64 = tally.coupling.iter().filter(|(pair, _)| pair.0 == net || pair.1 == net).map(|(_, c)| c).sum();
        grounded + coupled
    };
    assert!((total(&written, "a_5_5") - 3e-15).abs() < 1e-21);
    assert!((total(&reference.subckt, "a_5_5") - 3e-15).abs() < 1e-21);
    let message = format!("{:#}", check(&written, &reference).unwrap_err());
    for miss in [
        "grounded of a_5_5: written 3.00000 fF, reference none",
        "coupling of a_5_5 and a_9_9: written none, reference 3.00000 fF",
        "grounded of a_9_9: written 8.00000 fF, reference 2.00000 fF",
        "grounded of Y: written 9.00000 fF, reference 4.00000 fF",
        "coupling of a_9_9 and Y: written none, reference 5.00000 fF",
    ] {
        assert!(message.contains(miss), "'{message}' does not name '{miss}'");
    }

    let repair = repair_with(&mut written, &ext, &shares).unwrap();
    check(&written, &reference).unwrap();
    assert_eq!((repair.restored_nets, repair.pairs, repair.capacitors), (1, 2, 2));
    assert!((repair.restored - 2e-15).abs() < 1e-21);
    assert_eq!(
        capacitors(&written),
        [
            ("VSS".to_string(), "Y".to_string(), 4000.0),
            ("a_5_5.t0".to_string(), "a_9_9.t0".to_string(), 3000.0),
            ("a_9_9.t1".to_string(), "VSS".to_string(), 2000.0),
            ("a_9_9.t1".to_string(), "Y".to_string(), 5000.0),
        ]
    );
}

#[test]
fn unexplained_written_capacitance_is_not_repaired() {
    let (_, _, ext, shares) = coupling_case();
    for (old, new, reason) in [
        ("C0 a_5_5.t0 VSS 3f", "C0 a_5_5.t0 VSS 6f", "net a_5_5 holds 6.00000 fF"),
        ("C3 Y VSS 9f", "C3 Y VSS 5f", "net Y holds 5.00000 fF"),
        ("C3 Y VSS 9f", "C3 Y VSS 9f\nC4 Y a_5_5.t0 1f", "couples a_5_5 and Y with 1.00000 fF where the .ext gives 0.00000 fF"),
        ("R0 a_9_9.t0 a_9_9.t1 20\n", "", "resistors"),
    ] {
        let text = read("capcheck_coupling.spice");
        assert!(text.contains(old), "{old}");
        let mut written = subckt(&text.replace(old, new));
        let result = repair_with(&mut written, &ext, &shares);
        if reason == "resistors" {
            fails(result, "nodes of net a_9_9 in nokit_cap_1 are not all joined by resistors");
        } else {
            fails(result, reason);
        }
    }

    // a killed net with substrate capacitance and no drain or source cannot take it back
    let mut gate_only = subckt(&read("capcheck_coupling.spice").replace("X3 a_9_9.t1 A", "X3 A a_9_9.t1").replace("X4 a_9_9.t1 A", "X4 A a_9_9.t1"));
    fails(repair_with(&mut gate_only, &ext, &shares), "no transistor drain or source");
}

#[test]
fn driver_side_node_in_both_orders() {
    let members: Vec<String> = ["n.t0", "n.t1", "n.n0"].iter().map(|s| s.to_string()).collect();
    let netlist = |first: &str, second: &str| {
        subckt(&format!(
            ".subckt nokit_drv_1 A VDD VSS\nX0 n.t0 A VSS VSS sg13_lv_nmos w={first} l=0.13u\nX1 n.t1 A VDD VDD sg13_lv_pmos w={second} l=0.13u\nX2 VSS n.n0 VSS VSS sg13_lv_nmos w=9u l=0.13u\n.ends\n"
        ))
    };
    assert_eq!(driver_node(&netlist("0.42u", "0.84u"), &members).unwrap(), "n.t1");
    assert_eq!(driver_node(&netlist("0.84u", "0.42u"), &members).unwrap(), "n.t0");
    assert_eq!(driver_node(&netlist("0.42u", "0.42u"), &members).unwrap(), "n.t0");
    let gate_only = subckt(".subckt nokit_drv_1 A VSS\nX0 VSS n.t0 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n");
    fails(driver_node(&gate_only, &members), "no transistor drain or source");
}

// MAGIC RUN OF SG13G2_DFRBP_1

#[test]
fn magic_output_of_dfrbp_1_before_and_after_the_repair() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-capacitance/dfrbp_1");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    let output = Command::new(env!("CARGO_BIN_EXE_necrun"))
        .arg("extract")
        .arg("sg13g2_dfrbp_1")
        .arg("--out")
        .arg(folder.join("out"))
        .arg("--run-dir")
        .arg(folder.join("run"))
        .env_remove("PDK")
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("sg13g2_dfrbp_1 capacitance: written "), "{stdout}");

    let run = folder.join("run/sg13g2_dfrbp_1");
    let reference = capacitance::read_reference(&run.join(capacitance::FOLDER), "sg13g2_dfrbp_1").unwrap();
    let raw = netlist::parse_file(&run.join("sg13g2_dfrbp_1.spice")).unwrap().subckts.remove(0);
    let message = format!("{:#}", check(&raw, &reference).unwrap_err());
    assert!(message.contains("grounded of a_324_432: written 2.89283 fF, reference 1.52122 fF"), "{message}");
    assert!(message.contains("coupling of a_298_337 and a_324_432: written none, reference 0.36952 fF"), "{message}");

    let written = netlist::parse_file(&folder.join("out/sg13g2_dfrbp_1.spice")).unwrap().subckts.remove(0);
    check(&written, &reference).unwrap();
    let ext = parse_ext(&std::fs::read_to_string(run.join("sg13g2_dfrbp_1.ext")).unwrap(), "ext").unwrap();
    let substrate = ext.substrate["a_324_432"].1;
    let grounded = tally(&written, "VSS").unwrap().grounded["a_324_432"];
    assert!((grounded - capacitance::printed(substrate).unwrap()).abs() < 1e-24, "{grounded:e} against {substrate:e}");
    assert!((grounded - 1.52173e-15).abs() < 1e-21, "{grounded:e}");
}

#[test]
fn committed_dfrbp_1_files_repair_and_pass() {
    let mut written = subckt(&read("capcheck_dfrbp_1.spice"));
    let reference = reference(&read("capcheck_dfrbp_1_reference.spice"));
    let ext = parse_ext(&read("capcheck_dfrbp_1.ext"), "capcheck_dfrbp_1.ext").unwrap();
    let shares = parse_res_ext(&read("capcheck_dfrbp_1.res.ext"), "capcheck_dfrbp_1.res.ext").unwrap();
    assert!(check(&written, &reference).is_err());
    let before = tally(&written, "VSS").unwrap();

    repair_with(&mut written, &ext, &shares).unwrap();
    let totals = check(&written, &reference).unwrap();
    assert_eq!((totals.nets, totals.pairs), (17, 68));

    // every node keeps the capacitance that extresist gave it, apart from the restored substrate
    let node_total = |subckt: &Subckt, node: &str| -> f64 {
        subckt
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Capacitor { a, b, farads, .. } if a == node || b == node => Some(*farads),
                _ => None,
            })
            .sum()
    };
    let after = tally(&written, "VSS").unwrap();
    assert!(before.grounded["a_324_432"] > 2.8e-15 && after.grounded["a_324_432"] < 1.6e-15);
    for node in ["a_324_432.t0", "a_324_432.n1", "a_38_114.n0", "a_741_93.t3"] {
        let share = shares[node].1;
        let substrate = capacitance::printed(ext.substrate[&capacitance::base_name(node)].1).unwrap();
        let moved = node_total(&written, node) - share;
        assert!(moved.abs() < 1.5e-18 || (moved - substrate).abs() < 1e-21, "{node}: {moved:e} beyond its share");
    }
}
