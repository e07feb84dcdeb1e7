use necrun::extract::coupling::{
    check_coupling_log, coupling_between, interpolate, magic_coupling, nearest_width, rcx_tables, rcx_to_af_per_um, RcxRow, RcxTable, METAL1,
    RCX_PATTERN, SPACINGS,
};
use necrun::extract::tech::{poly_sidewall_rule, scale_sidewall, sidewall_rules, write_scaled_tech, Sidewall, EXTRACT_TECH};
use necrun::kit::Kit;
use necrun::netlist;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    std::fs::read_to_string(&path).unwrap()
}

fn case_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-coupling").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn kit() -> Kit {
    Kit::at(Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"))).unwrap()
}

fn kit_extract_tech() -> String {
    std::fs::read_to_string(kit().magicrc().with_file_name(EXTRACT_TECH)).unwrap()
}

fn fails<T: std::fmt::Debug>(result: anyhow::Result<T>, reason: &str) {
    let message = format!("{:#}", result.unwrap_err());
    assert!(message.contains(reason), "'{message}' does not name '{reason}'");
}

fn close(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

// OPENRCX RULES

#[test]
fn rules_sample_metal1_over_substrate() {
    let tables = rcx_tables(&case("rcx_metal1.rules"), RCX_PATTERN).unwrap();
    let widths: Vec<f64> = tables.iter().map(|t| t.width).collect();
    assert_eq!(widths, [0.3, 0.16], "density model 1 and the other patterns stay out");

    let table = nearest_width(&tables, METAL1.width).unwrap();
    assert_eq!(table.width, 0.16);
    assert_eq!(table.rows.len(), 4);

    // 0.18 and 0.36 are rows; 1.0 lies 0.1 / 0.18 of the way from 0.9 (30 aF/um) to 1.08 (20 aF/um)
    let coupling: Vec<f64> = SPACINGS.iter().map(|&s| rcx_to_af_per_um(interpolate(table, s, |r| r.coupling).unwrap())).collect();
    for (value, expected) in coupling.iter().zip([120.0, 60.0, 30.0 - 10.0 * 0.1 / 0.18]) {
        assert!(close(*value, expected, 1e-9), "{coupling:?}");
    }
    let ground = rcx_to_af_per_um(interpolate(table, 1.0, |r| r.ground).unwrap());
    assert!(close(ground, 30.0 + 10.0 * 0.1 / 0.18, 1e-9), "{ground}");
}

#[test]
fn garbled_rules_fail() {
    fails(rcx_tables(&case("rcx_garbled.rules"), RCX_PATTERN), "line 30: not a DIST row of four numbers");

    let sample = case("rcx_metal1.rules");
    for (old, new, reason) in [
        ("DIST count 4 width 0.16", "DIST count 5 width 0.16", "holds 4 rows, its count is 5"),
        ("DIST count 4 width 0.16", "DIST count four width 0.16", "the DIST line does not parse"),
        ("0.9 3e-05 3e-05 0.00034375", "0.9 3e-05 x 0.00034375", "not a DIST row of four numbers"),
        ("0.9 3e-05 3e-05 0.00034375", "0.9 3e-05 3e-05 0.00034375 0", "not a DIST row of four numbers"),
        ("WIDTH Table 2 entries:  0.3 0.16", "WIDTH Table 3 entries:  0.3 0.16", "the width table does not parse"),
        ("Metal 1 OVER\n", "Metal1 OVER\n", "not a line of OpenRCX rules"),
        ("DensityModel 0\n", "DensityModel zero\n", "DensityModel without an index"),
        ("0.9 3e-05 3e-05 0.00034375", "0.3 3e-05 3e-05 0.00034375", "does not rise in spacing at 0.3"),
        ("0.36 6e-05 2e-05 0.00034375", "0.36 6e-05 2e-05 -0.00034375", "negative value at spacing 0.36"),
    ] {
        assert!(sample.contains(old), "{old}");
        fails(rcx_tables(&sample.replacen(old, new, 1), RCX_PATTERN), reason);
    }

    let cut = &sample[..sample.find("0.9 3e-05 3e-05").unwrap()];
    fails(rcx_tables(cut, RCX_PATTERN), "has no END DIST");
    fails(rcx_tables(&sample, "Metal 3 OVER 0"), "no pattern Metal 3 OVER 0 in density model 0");
    fails(rcx_tables("", RCX_PATTERN), "no pattern Metal 1 OVER 0");
}

fn table(width: f64) -> RcxTable {
    RcxTable { width, rows: vec![RcxRow { spacing: 0.18, coupling: 1e-4, ground: 0.0, resistance: 0.0 }] }
}

#[test]
fn nearest_width_in_either_order() {
    for widths in [[0.3, 0.16], [0.16, 0.3]] {
        let tables: Vec<RcxTable> = widths.iter().map(|&w| table(w)).collect();
        assert_eq!(nearest_width(&tables, 0.16).unwrap().width, 0.16);
    }
    // equally near: the narrower; a little nearer: that one
    for widths in [[0.14, 0.18], [0.18, 0.14]] {
        let tables: Vec<RcxTable> = widths.iter().map(|&w| table(w)).collect();
        assert_eq!(nearest_width(&tables, 0.16).unwrap().width, 0.14);
    }
    for widths in [[0.14, 0.1799], [0.1799, 0.14]] {
        let tables: Vec<RcxTable> = widths.iter().map(|&w| table(w)).collect();
        assert_eq!(nearest_width(&tables, 0.16).unwrap().width, 0.1799);
    }
    fails(nearest_width(&[table(0.16), table(0.16)], 0.16), "two tables of width 0.16");
    fails(nearest_width(&[], 0.16), "no table");
}

#[test]
fn interpolation_stays_inside_the_table() {
    let tables = rcx_tables(&case("rcx_metal1.rules"), RCX_PATTERN).unwrap();
    let table = nearest_width(&tables, 0.16).unwrap();
    assert!(close(interpolate(table, 0.18, |r| r.coupling).unwrap(), 1.2e-4, 1e-12));
    assert!(close(interpolate(table, 1.08, |r| r.coupling).unwrap(), 2e-5, 1e-12));
    for spacing in [0.1799, 1.0801, f64::NAN] {
        fails(interpolate(table, spacing, |r| r.coupling), "lies outside the table of width 0.16 (0.18 to 1.08 um)");
    }
    fails(interpolate(&RcxTable { width: 0.16, rows: vec![] }, 0.18, |r| r.coupling), "has no rows");
}

#[test]
fn flow_rules_carry_no_metal1_coupling() {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME is needed for this test");
    let text = std::fs::read_to_string(Path::new(&flow).join("platforms/ihp-sg13g2/rcx_patterns.rules")).unwrap();
    let tables = rcx_tables(&text, RCX_PATTERN).unwrap();
    let table = nearest_width(&tables, METAL1.width).unwrap();
    assert_eq!(table.width, 0.16);
    for spacing in SPACINGS {
        assert_eq!(interpolate(table, spacing, |r| r.coupling).unwrap(), 0.0);
    }
    assert!(close(rcx_to_af_per_um(interpolate(table, 0.18, |r| r.ground).unwrap()), 133.32, 1e-9));
}

// CLOSED FORM

#[test]
fn closed_form_by_hand_at_036() {
    // er e0 = 4.1 x 8.8541878 = 36.30217 aF/um
    // parallel plate: 36.30217 x 0.42 / 0.36 = 42.3525
    assert!(close(METAL1.parallel_plate(0.36), 42.3525, 1e-5));

    // w/h = 0.153846, t/h = 0.403846, s/h = 0.346154, (t/h)^0.222 = 0.817674
    // 0.03 x 0.153846 + 0.83 x 0.403846 - 0.07 x 0.817674 = 0.282571
    // (s/h)^-1.34 = 4.143614, so 36.30217 x 0.282571 x 4.143614 = 42.5049
    assert!(close(METAL1.sakurai_tamaru(0.36), 42.5049, 1e-5));
}

// SIDEWALL RULE

#[test]
fn kit_sidewall_rules() {
    let rules = sidewall_rules(&kit_extract_tech()).unwrap();
    let expected = [
        ("()", Sidewall { coefficient: 28.735, offset: -0.057 }),
        ("(hrhc),(lrhc)", Sidewall { coefficient: 31.919, offset: -0.056 }),
        ("(hrlc),(lrlc)", Sidewall { coefficient: 25.605, offset: -0.058 }),
    ];
    assert_eq!(rules.len(), 3);
    for ((variants, rule), (want_variants, want_rule)) in rules.iter().zip(expected) {
        assert_eq!((variants.as_str(), *rule), (want_variants, want_rule));
    }
    let nominal = rules[0].1;
    assert!(close(nominal.coupling(0.18), 28.735 / 0.123, 1e-12));
    assert!(close(nominal.coupling_in_lambda(0.18), 28.735 / 0.13, 1e-12));
}

#[test]
fn poly_rule_of_the_kit() {
    let rule = poly_sidewall_rule(&kit_extract_tech()).unwrap();
    assert_eq!(rule, Sidewall { coefficient: 11.722, offset: -0.023 });
}

#[test]
fn poly_rule_not_as_expected_fails() {
    let text = kit_extract_tech();
    let rule = " defaultsidewall    allpoly active 11.722 -0.023\n";
    assert!(text.contains(rule));
    for (new, reason) in [
        (" defaultsidewall    allpoly active 11.722\n", "does not read as `defaultsidewall allpoly active A B`"),
        (" defaultsidewall    allpoly active 11.722 -0.023 0\n", "does not read as"),
        (" defaultsidewall    allpoly metal1 11.722 -0.023\n", "does not read as"),
        (" defaultsidewall    allpoly active 11,722 -0.023\n", "does not read as"),
        (" defaultsidewall    allpoly active 0 -0.023\n", "with A positive"),
        (" # defaultsidewall    allpoly active 11.722 -0.023\n", "no poly sidewall rule in the variants ()"),
        (&format!("{rule}{rule}"), "2 poly sidewall rules in the variants ()"),
    ] {
        fails(poly_sidewall_rule(&text.replacen(rule, new, 1)), reason);
    }
    // the rules of the other variants are not read
    assert!(text.contains(" defaultsidewall    allpoly active 12.642 -0.013\n"));
    let other = text.replacen(" defaultsidewall    allpoly active 12.642 -0.013\n", " defaultsidewall allpoly active x\n", 1);
    assert_eq!(poly_sidewall_rule(&other).unwrap().coefficient, 11.722);
}

#[test]
fn sidewall_rule_not_as_expected_fails() {
    let text = kit_extract_tech();
    let rule = " defaultsidewall    allm1 metal1 28.735 -0.057\n";
    assert!(text.contains(rule));
    for (new, reason) in [
        (" defaultsidewall    allm1 metal1 28.735 -0.057 0\n", "does not read as `defaultsidewall allm1 metal1 A B`"),
        (" defaultsidewall    allm1 metal1 28.735\n", "does not read as"),
        (" defaultsidewall    allm1 metal2 28.735 -0.057\n", "does not read as"),
        (" defaultsidewall    allm1 metal1 28,735 -0.057\n", "has no numbers A and B"),
        (" defaultsidewall    allm1 metal1 0 -0.057\n", "is not positive"),
        (" # defaultsidewall    allm1 metal1 28.735 -0.057\n", "no metal1 sidewall rule in the variants ()"),
        (&format!("{rule}{rule}"), "2 metal1 sidewall rules in the variants ()"),
    ] {
        let changed = text.replacen(rule, new, 1);
        fails(sidewall_rules(&changed), reason);
        fails(scale_sidewall(&changed, 0.5), reason);
    }
    let stray = format!("{text}\nvariants (lvs)\n defaultsidewall allm1 metal1 1.0 0.0\n");
    fails(sidewall_rules(&stray), "a metal1 sidewall rule in the variants (lvs)");
    for factor in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        fails(scale_sidewall(&text, factor), "must be a positive number");
    }
}

#[test]
fn rules_in_any_order_of_the_variants() {
    let text = "variants (hrlc),(lrlc)\n defaultsidewall allm1 metal1 25.605 -0.058\nvariants ()\n defaultsidewall    allm1 metal1 28.735 -0.057\n\
                variants (hrhc),(lrhc)\n defaultsidewall allm1 metal1 31.919 -0.056\n";
    let coefficients: Vec<f64> = sidewall_rules(text).unwrap().iter().map(|(_, rule)| rule.coefficient).collect();
    assert_eq!(coefficients, [28.735, 31.919, 25.605]);
    assert_eq!(
        scale_sidewall(text, 0.5).unwrap(),
        text.replace("25.605", "12.8025").replace("28.735", "14.3675").replace("31.919", "15.9595")
    );

    // six decimals hold 0.001 of each coefficient, and not 0.00001
    assert!(scale_sidewall(text, 1e-3).unwrap().contains("metal1 0.028735 -0.057"));
    fails(scale_sidewall(text, 1e-5), "does not fit in six decimals");
}

/// Line numbers where two texts differ; both must have the same lines otherwise
fn differing_lines(a: &str, b: &str) -> Vec<usize> {
    let (a, b): (Vec<&str>, Vec<&str>) = (a.split_inclusive('\n').collect(), b.split_inclusive('\n').collect());
    assert_eq!(a.len(), b.len());
    (0..a.len()).filter(|&k| a[k] != b[k]).collect()
}

fn check_halved(kit_text: &str, scaled: &str) {
    let lines = differing_lines(kit_text, scaled);
    assert_eq!(lines.len(), 3, "{lines:?}");
    let (kit_lines, scaled_lines): (Vec<&str>, Vec<&str>) = (kit_text.split_inclusive('\n').collect(), scaled.split_inclusive('\n').collect());
    for k in lines {
        let (old, new): (Vec<&str>, Vec<&str>) = (kit_lines[k].split_whitespace().collect(), scaled_lines[k].split_whitespace().collect());
        assert_eq!(old[..3], ["defaultsidewall", "allm1", "metal1"]);
        assert_eq!((new[..3].to_vec(), new[4]), (old[..3].to_vec(), old[4]), "only A changes");
        let (a, half): (f64, f64) = (old[3].parse().unwrap(), new[3].parse().unwrap());
        assert!(close(half, a / 2.0, 1e-12), "{} -> {}", kit_lines[k], scaled_lines[k]);
        assert_eq!(kit_lines[k].replacen(old[3], new[3], 1), scaled_lines[k], "spacing of the line stays");
    }
}

#[test]
fn scaled_text_differs_in_the_rule_lines_only() {
    let text = kit_extract_tech();
    check_halved(&text, &scale_sidewall(&text, 0.5).unwrap());
    assert_eq!(scale_sidewall(&text, 1.0).unwrap(), text);
}

#[test]
fn tech_copy_at_half() {
    let folder = scratch("tech_half");
    let copy = folder.join("tech");
    let rc = write_scaled_tech(&kit(), 0.5, &copy).unwrap();
    assert_eq!(rc, copy.join("necrun.magicrc"));
    let rc_text = std::fs::read_to_string(&rc).unwrap();
    assert!(rc_text.contains("scaled by 0.5 for a sensitivity run"), "{rc_text}");
    assert!(rc_text.contains("ihp-sg13g2.magicrc]"), "{rc_text}");

    let source = kit().magicrc().parent().unwrap().to_path_buf();
    let mut kit_names: Vec<String> = std::fs::read_dir(&source).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    let mut copy_names: Vec<String> = std::fs::read_dir(&copy).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    kit_names.push("necrun.magicrc".into());
    kit_names.sort();
    copy_names.sort();
    assert_eq!(copy_names, kit_names);

    for name in kit_names.iter().filter(|n| *n != "necrun.magicrc") {
        let (kit_bytes, copy_bytes) = (std::fs::read(source.join(name)).unwrap(), std::fs::read(copy.join(name)).unwrap());
        if name == EXTRACT_TECH {
            check_halved(&String::from_utf8(kit_bytes).unwrap(), &String::from_utf8(copy_bytes).unwrap());
        } else {
            assert!(kit_bytes == copy_bytes, "{name} differs from the kit's");
        }
    }

    fails(write_scaled_tech(&kit(), 0.0, &folder.join("zero")), "must be a positive number");
    assert!(!folder.join("zero").exists());
}

#[test]
fn tech_copy_needs_the_kit_files() {
    let folder = scratch("tech_missing");
    let pdk_root = folder.join("pdk");
    let magic = pdk_root.join("ihp-sg13g2/libs.tech/magic");
    std::fs::create_dir_all(&magic).unwrap();
    let fake = Kit::at(&pdk_root).unwrap();
    fails(write_scaled_tech(&fake, 0.5, &folder.join("copy")), "cannot read the kit's Magic rc file");

    std::fs::write(magic.join("ihp-sg13g2.magicrc"), "tech load ihp-sg13g2.tech\n").unwrap();
    fails(write_scaled_tech(&fake, 0.5, &folder.join("copy")), "so a copy would not load the copied tech");

    std::fs::copy(kit().magicrc(), magic.join("ihp-sg13g2.magicrc")).unwrap();
    fails(write_scaled_tech(&fake, 0.5, &folder.join("copy")), EXTRACT_TECH);
    assert!(!folder.join("copy").exists());
}

// MAGIC

#[test]
fn magic_against_the_tech_rule() {
    let rule = sidewall_rules(&kit_extract_tech()).unwrap()[0].1;
    let pairs = magic_coupling(&kit().magicrc(), &SPACINGS, &scratch("magic_kit")).unwrap();
    assert_eq!(pairs.len(), SPACINGS.len());
    for (pair, spacing) in pairs.iter().zip(SPACINGS) {
        assert_eq!(pair.spacing, spacing);
        let value = pair.per_um();
        // within 10 % of the rule as written, and within 0.1 % of it with the offset in lambda
        assert!(close(value, rule.coupling(spacing), 0.10), "{spacing} um: {value} against {}", rule.coupling(spacing));
        assert!(close(value, rule.coupling_in_lambda(spacing), 1e-3), "{spacing} um: {value} against {}", rule.coupling_in_lambda(spacing));
    }
}

#[test]
fn magic_with_the_halved_copy() {
    let folder = scratch("magic_half");
    let rule = sidewall_rules(&kit_extract_tech()).unwrap()[0].1;
    let rc = write_scaled_tech(&kit(), 0.5, &folder.join("tech")).unwrap();
    let half = magic_coupling(&rc, &[0.18], &folder.join("run")).unwrap()[0].per_um();
    let full = magic_coupling(&kit().magicrc(), &[0.18], &folder.join("kit")).unwrap()[0].per_um();
    assert!(close(half, 0.5 * rule.coupling_in_lambda(0.18), 1e-2), "{half}");
    assert!(close(half / full, 0.5, 1e-2), "{half} against {full}");
    let log = std::fs::read_to_string(folder.join("run/magic.log")).unwrap();
    assert!(log.contains("necrun: metal1 sidewall coupling of the kit scaled by 0.5 for a sensitivity run"), "{log}");
}

#[test]
fn magic_needs_its_rc_file() {
    let folder = scratch("magic_no_rc");
    fails(magic_coupling(&folder.join("none.magicrc"), &[0.18], &folder.join("run")), "Magic rc file");
}

const LOG: &str = "\
Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
Loading \"coupling.tcl\" from command line.
The current style is \"ngspice()\".
ext2spice cthresh 0.0
Cell pair_180 couldn't
drawn pair_180 A 0 0 0.16 20 B 0.34 0 0.5 20
Extracting pair_180 into pair_180.ext:
exttospice finished.
";

#[test]
fn magic_log_checks() {
    let names = vec!["pair_180".to_string()];
    let good = LOG.replace("Cell pair_180 couldn't\n", "");
    check_coupling_log(&good, &names, &[0.18]).unwrap();

    fails(check_coupling_log(LOG, &names, &[0.18]), "line 5 reports a failure: Cell pair_180 couldn't");
    let with_error = good.replace("exttospice finished.", "Error: no such layer");
    fails(check_coupling_log(&with_error, &names, &[0.18]), "reports a failure: Error: no such layer");
    fails(check_coupling_log(&good.replace("ext2spice cthresh 0.0\n", ""), &names, &[0.18]), "no line gives ext2spice cthresh");
    fails(check_coupling_log(&good.replace("cthresh 0.0", "cthresh 0.01"), &names, &[0.18]), "ext2spice cthresh is not 0: 0.01");
    fails(check_coupling_log(&good.replace("cthresh 0.0", "cthresh none"), &names, &[0.18]), "ext2spice cthresh is not 0");
    fails(check_coupling_log(&good.replace("drawn pair_180", "drew pair_180"), &names, &[0.18]), "no line gives the drawn lines of pair_180");
    fails(check_coupling_log(&good.replace("B 0.34 0", "B 0.345 0"), &names, &[0.18]), "pair_180 was drawn as");
    fails(check_coupling_log(&good.replace("0.5 20\n", "0.5 20.01\n"), &names, &[0.18]), "pair_180 was drawn as");
    fails(check_coupling_log(&good.replace("A 0 0 0.16 20", "A 0 0 0.16"), &names, &[0.18]), "do not parse");
    fails(check_coupling_log(&good, &names, &[0.36]), "pair_180 was drawn as");
}

#[test]
fn coupling_capacitor_between_the_labels() {
    let text = "* SPICE3 file created from pair_180.ext - technology: ihp-sg13g2\n\nC0 B A 4.42077f\nC1 B sub 0.97961f\nC2 a sub 0.97961f\n";
    let netlist = netlist::parse_str(text, "pair_180.spice").unwrap();
    assert!(close(coupling_between(&netlist, "A", "B").unwrap(), 4.42077e-15, 1e-12));
    assert!(close(coupling_between(&netlist, "b", "a").unwrap(), 4.42077e-15, 1e-12));
    let without = netlist::parse_str(&text.replace("C0 B A 4.42077f\n", ""), "pair_180.spice").unwrap();
    fails(coupling_between(&without, "A", "B"), "no capacitor between A and B");
}

// COMMANDS

fn necrun(args: &[&str], folder: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_necrun"));
    command.args(args).env("PDK", "ihp-sg13g2").current_dir(folder);
    command
}

fn failed(output: &Output, reason: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(reason), "'{stderr}' does not name '{reason}'");
}

#[test]
fn command_writes_the_table() {
    let folder = scratch("command");
    let rules = case_path("rcx_metal1.rules");
    let output = necrun(&["coupling", "--out", "out", "--run-dir", "run", "--rules", rules.to_str().unwrap()], &folder).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    for source in [
        "Magic extraction, kit tech",
        "Magic rule 28.735 / (s - 0.057)",
        "OpenRCX Metal 1 OVER 0 w 0.16, coupling",
        "parallel plate",
        "Sakurai-Tamaru",
        "field solve, coupling",
        "field solve, ground",
        "field solve / Magic extraction",
        "Magic poly rule 11.722 / (s - 0.023)",
        "poly field solve w 0.13, coupling",
        "poly field solve w 0.13, ground",
        "poly field solve / poly rule",
        "ground plane under fox, dummyOx 0.64 -> 0.60 um to put Metal1 at 1.04 um",
    ] {
        assert!(stdout.contains(source), "{source}: {stdout}");
    }

    let line = stdout.lines().find(|l| l.starts_with("OpenRCX Metal 1 OVER 0 w 0.16, coupling")).unwrap();
    assert_eq!(line.split_whitespace().rev().take(3).collect::<Vec<_>>(), ["24.4", "60.0", "120.0"], "{stdout}");

    let csv = std::fs::read_to_string(folder.join("out/coupling.csv")).unwrap();
    assert_eq!(csv.lines().count(), 1 + 13 * 3, "{csv}");
    assert!(csv.starts_with("source,spacing_um,value,unit\n"), "{csv}");
    assert!(csv.contains("Sakurai-Tamaru,0.36,42.505,aF/um\n"), "{csv}");
    assert!(csv.contains("parallel plate,0.36,42.353,aF/um\n"), "{csv}");
    assert!(csv.contains("Magic poly rule 11.722 / (s - 0.023),1,11.998,aF/um\n"), "{csv}");
    assert_eq!(csv.lines().filter(|l| l.ends_with(",ratio")).count(), 2 * 3, "{csv}");

    // each ratio row is its coupling row over the row it is taken against
    let records: Vec<csv::StringRecord> = csv::Reader::from_reader(csv.as_bytes()).records().collect::<Result<_, _>>().unwrap();
    let values = |source: &str| -> Vec<f64> { records.iter().filter(|r| &r[0] == source).map(|r| r[2].parse().unwrap()).collect() };
    for (ratio, over, under) in [
        ("field solve / Magic extraction", "field solve, coupling", "Magic extraction, kit tech"),
        ("poly field solve / poly rule", "poly field solve w 0.13, coupling", "Magic poly rule 11.722 / (s - 0.023)"),
    ] {
        let (ratios, overs, unders) = (values(ratio), values(over), values(under));
        assert_eq!((ratios.len(), overs.len(), unders.len()), (3, 3, 3), "{csv}");
        for ((r, o), u) in ratios.iter().zip(overs).zip(unders) {
            assert!((r - o / u).abs() < 1e-3, "{ratio}: {r} against {o} / {u}");
        }
    }
    assert_eq!(std::fs::read_to_string(folder.join("out/coupling.txt")).unwrap(), stdout.lines().take_while(|l| !l.starts_with("written to")).map(|l| format!("{l}\n")).collect::<String>());
}

#[test]
fn command_fails_without_good_rules() {
    let folder = scratch("command_rules");
    let missing = folder.join("none.rules");
    let output = necrun(&["coupling", "--out", "out", "--run-dir", "run", "--rules", missing.to_str().unwrap()], &folder).output().unwrap();
    failed(&output, "cannot read the OpenRCX rules");
    assert!(std::fs::read_to_string(folder.join("out/FAILED")).unwrap().contains("cannot read the OpenRCX rules"));
    assert!(!folder.join("out/coupling.csv").exists());

    let garbled = case_path("rcx_garbled.rules");
    let output = necrun(&["coupling", "--out", "out", "--run-dir", "run", "--rules", garbled.to_str().unwrap()], &folder).output().unwrap();
    failed(&output, "line 30: not a DIST row of four numbers");

    let output = necrun(&["coupling", "--out", "out", "--run-dir", "run"], &folder).env_remove("FLOW_HOME").output().unwrap();
    failed(&output, "FLOW_HOME is not set");
}

#[test]
fn extract_states_the_scale() {
    let folder = scratch("extract_scaled");
    let cell = "sg13g2_dfrbp_1";
    let run = |scale: Option<&str>, name: &str| {
        let mut args = vec!["extract", cell, "--out", name, "--run-dir"];
        let run_dir = format!("{name}-run");
        args.push(&run_dir);
        if let Some(factor) = scale {
            args.extend(["--metal1-sidewall-scale", factor]);
        }
        let output = necrun(&args, &folder).output().unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
        let log = std::fs::read_to_string(folder.join(&run_dir).join(cell).join("magic.log")).unwrap();
        let netlist = netlist::parse_file(&folder.join(name).join(format!("{cell}.spice"))).unwrap();
        let total: f64 = netlist.subckts[0]
            .elements
            .iter()
            .filter_map(|e| match e {
                netlist::Element::Capacitor { farads, .. } => Some(*farads),
                _ => None,
            })
            .sum();
        (stdout, log, total)
    };

    let (stdout, log, kit_total) = run(None, "kit");
    assert!(!stdout.contains("sidewall") && !log.contains("necrun: metal1 sidewall"), "{stdout}");
    let (stdout, log, half_total) = run(Some("0.5"), "half");
    assert!(stdout.lines().next().is_some_and(|l| l.ends_with(", metal1 sidewall coupling scaled by 0.5 for a sensitivity run")), "{stdout}");
    assert!(log.contains("necrun: metal1 sidewall coupling of the kit scaled by 0.5 for a sensitivity run"), "{log}");
    assert!(half_total < 0.9 * kit_total, "{half_total} against {kit_total}");

    let output = necrun(&["extract", cell, "--out", "zero", "--metal1-sidewall-scale", "0"], &folder).output().unwrap();
    failed(&output, "must be a positive number");
    let output = necrun(&["extract", cell, "--metal1-sidewall-scale", "0.5"], &folder).output().unwrap();
    failed(&output, "--out");
}
