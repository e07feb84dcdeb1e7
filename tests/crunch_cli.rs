use necrun::netlist::{parse_file, Element};
use necrun::rc::elmore;
use std::path::PathBuf;

mod common;
use common::{fails, necrun_in, passes, root};

fn scratch(name: &str) -> PathBuf {
    common::scratch("crunch_cli", name)
}

fn row<'a>(table: &'a str, step: &str) -> Vec<&'a str> {
    let line = table.lines().find(|l| l.split_whitespace().next() == Some(step));
    line.unwrap_or_else(|| panic!("no row {step} in\n{table}")).split_whitespace().collect()
}

#[test]
fn example1_table_and_netlist() {
    let out = scratch("example1.spice");
    let table = passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "1ps", "--fill", "0", "-o", out.to_str().unwrap()]);
    assert_eq!(row(&table, "input")[1..], ["14", "13", "0", "94.000", "0.000"]);
    assert_eq!(row(&table, "ticer+")[1..], ["2", "1", "0", "94.000", "41.000"]);
    assert!(table.contains("one more short: 135.000 fs"), "{table}");
    assert!(!table.contains("short 1 "), "{table}");

    let netlist = parse_file(&out).unwrap();
    let subckt = &netlist.subckts[0];
    assert_eq!(subckt.ports.join(" "), "S A B C D E F G H I");
    let rows = elmore(subckt, "S", 0.0).unwrap();
    assert_eq!(rows.len(), 9);
    for row in rows {
        assert!((row.moment - 94e-15).abs() < 1e-9 * 94e-15, "{row:?}");
    }
}

#[test]
fn trace_has_a_row_a_short() {
    let out = scratch("example1_trace.spice");
    let table = passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "1ps", "--trace", "-o", out.to_str().unwrap()]);
    assert_eq!(table.lines().filter(|l| l.starts_with("short ")).count(), 12);
    assert_eq!(row(&table, "short")[..7], ["short", "1", "13", "12", "0", "94.000", "10.000"]);
}

#[test]
fn cell_netlist_keeps_ports_and_devices() {
    let input = "tests/cases/crunch_dfrbp_1_magic.spice";
    let out = scratch("dfrbp_1.spice");
    let table = passes(&["crunch", input, "--tau", "8ps", "--fill", "0", "-o", out.to_str().unwrap()]);
    assert_eq!(row(&table, "input")[1..4], ["130", "128", "20"]);
    assert_eq!(row(&table, "ticer+")[1..4], ["26", "5", "1"]);

    let full = parse_file(&root().join(input)).unwrap().subckts.remove(0);
    let crunched = parse_file(&out).unwrap().subckts.remove(0);
    assert_eq!(full.name, crunched.name);
    assert_eq!(full.ports, crunched.ports);
    let devices = |s: &necrun::netlist::Subckt| -> Vec<Element> {
        s.elements
            .iter()
            .filter_map(|e| match e {
                Element::Device { name, model, params, .. } => {
                    Some(Element::Device { name: name.clone(), nodes: Vec::new(), model: model.clone(), params: params.clone() })
                }
                _ => None,
            })
            .collect()
    };
    assert_eq!(devices(&full).len(), 34);
    let mut allowed = full.clone();
    allowed.set_pre_layout(1).unwrap();
    assert_eq!(devices(&allowed), devices(&crunched), "the devices with the pre_layout of necrun.toml");
    assert!(table.contains("pre_layout=1 on every device"), "{table}");
}

#[test]
fn input_with_another_layout_allowance_fails() {
    let folder = scratch("allowance");
    std::fs::create_dir_all(&folder).unwrap();
    let mut full = parse_file(&root().join("tests/cases/crunch_dfrbp_1_magic.spice")).unwrap();
    for (value, passes_crunch) in [(0, false), (1, true)] {
        full.subckts[0].set_pre_layout(value).unwrap();
        let input = folder.join(format!("sg13g2_dfrbp_1_{value}.spice"));
        std::fs::write(&input, necrun::netlist::write_netlist(&full)).unwrap();
        let out = folder.join(format!("crunched_{value}.spice"));
        let args = ["crunch", input.to_str().unwrap(), "--tau", "8ps", "-o", out.to_str().unwrap()];
        if passes_crunch {
            passes(&args);
            assert_eq!(parse_file(&out).unwrap().subckts[0].pre_layout().unwrap(), 1);
        } else {
            let message = fails(&args);
            assert!(message.contains("the devices carry pre_layout=0, and necrun.toml sets 1 for crunched netlists"), "{message}");
            assert!(!out.exists());
        }
    }
}

#[test]
fn bad_inputs_fail_with_a_message() {
    let out = scratch("bad.spice");
    let out = out.to_str().unwrap();
    let err = fails(&["crunch", "tests/cases/crunch_garbled.spice", "--root", "S", "-o", out]);
    assert!(err.contains("crunch_garbled.spice:3"), "{err}");
    let err = fails(&["crunch", "tests/cases/crunch_nothing_here.spice", "--root", "S", "-o", out]);
    assert!(err.contains("crunch_nothing_here.spice"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "Z", "-o", out]);
    assert!(err.contains("root Z is not a node"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "-o", out]);
    assert!(err.contains("no root"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "8pF", "-o", out]);
    assert!(err.contains("--tau '8pF'"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--port-load", "0.3", "-o", out]);
    assert!(err.contains("--port-load"), "{err}");
    let err = fails(&["crunch", "tests/cases/crunch_dfrbp_1_magic.spice", "--cell", "cells/sg13g2_dlhq_1.toml", "-o", out]);
    assert!(err.contains("describes sg13g2_dlhq_1"), "{err}");
}

// HEADER OF THE CRUNCHED NETLIST

fn head(path: &std::path::Path, lines: usize) -> Vec<String> {
    std::fs::read_to_string(path).unwrap().lines().take(lines).map(str::to_string).collect()
}

#[test]
fn title_records_the_settings() {
    let version = env!("CARGO_PKG_VERSION");
    let out = scratch("dfrbp_1_titled.spice");
    passes(&["crunch", "tests/cases/crunch_dfrbp_1_magic.spice", "--tau", "8ps", "--fill", "0", "-o", out.to_str().unwrap()]);
    let title = format!("sg13g2_dfrbp_1 crunched by necrun {version}: tau 8ps, fill 0, port load 0.3pF");
    let source = "crunched from crunch_dfrbp_1_magic.spice (NGSPICE file created from sg13g2_dfrbp_1.ext - technology: ihp-sg13g2)";
    assert_eq!(head(&out, 3), [format!("* {title}"), format!("* {source}"), String::new()]);
    assert_eq!(parse_file(&out).unwrap().title.as_deref(), Some(title.as_str()));

    let out = scratch("example1_titled.spice");
    passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "20ps", "--fill", "3", "--port-load", "0.1pF", "--ticer-only", "-o", out.to_str().unwrap()]);
    let title = format!("ticer_plus_example1 crunched by necrun {version}: tau 20ps, fill 3, port load 0.1pF, root S, TICER only");
    assert_eq!(head(&out, 1), [format!("* {title}")]);
    assert_eq!(parse_file(&out).unwrap().title.as_deref(), Some(title.as_str()));
}

/// Runs a deck with the ngspice program in a folder of its own and gives its standard output
fn ngspice(folder: &std::path::Path, deck: &str) -> String {
    std::fs::write(folder.join("deck.cir"), deck).unwrap();
    let output = std::process::Command::new("ngspice").current_dir(folder).args(["-b", "deck.cir"]).output().expect("the ngspice program runs");
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed:\n{stdout}\n{stderr}");
    assert!(!stderr.to_ascii_lowercase().contains("error"), "{stderr}");
    stdout
}

#[test]
fn ngspice_reads_the_crunched_netlist() {
    let folder = scratch("ngspice");
    std::fs::create_dir_all(&folder).unwrap();
    let out = folder.join("example1.spice");
    passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", "1ps", "-o", out.to_str().unwrap()]);
    let bench = "v1 s 0 dc 0.75\nx1 s a b c d e f g h i ticer_plus_example1\n.control\nop\nprint v(i)\n.endc\n.end\n";

    // as an include and as the head of the deck, where its first line is ngspice's title
    let included = ngspice(&folder, &format!("crunched example 1\n.include example1.spice\n{bench}"));
    let headed = ngspice(&folder, &format!("{}{bench}", std::fs::read_to_string(&out).unwrap()));
    for stdout in [included, headed] {
        let line = stdout.lines().find(|l| l.trim_start().starts_with("v(i)")).unwrap_or_else(|| panic!("no v(i) in\n{stdout}"));
        let volts: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap();
        assert!((volts - 0.75).abs() < 1e-9, "{line}");
    }
}

#[test]
fn fill_is_a_whole_number_from_0() {
    let out = scratch("fill.spice");
    let _ = std::fs::remove_file(&out);
    for fill in ["-1", "1.5", "one", ""] {
        let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--fill", fill, "-o", out.to_str().unwrap()]);
        assert!(err.contains("whole number 0 or more"), "--fill {fill}: {err}");
        assert!(!out.exists(), "--fill {fill} wrote a netlist");
    }
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--fill=-1", "-o", out.to_str().unwrap()]);
    assert!(err.contains("whole number 0 or more"), "{err}");
    let table = passes(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--fill", "0", "-o", out.to_str().unwrap()]);
    assert!(table.contains("fill 0,"), "{table}");
}

#[test]
fn tau_takes_spice_scale_factors_and_fails_in_ps() {
    let out = scratch("tau.spice");
    let out = out.to_str().unwrap();
    let crunch = |tau: &str| vec!["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau", tau, "-o", out].into_iter().map(String::from).collect::<Vec<_>>();
    let run = |tau: &str, pass: bool| {
        let args = crunch(tau);
        let args: Vec<&str> = args.iter().map(String::as_str).collect();
        if pass { passes(&args) } else { fails(&args) }
    };

    // M is milli, so 8Ms is 8 ms, and the crunch says so in ps
    assert!(run("8Ms", true).contains("crunch at tau 8000000000 ps,"));
    assert!(run("8megs", true).contains("crunch at tau 8000000000000000000 ps,"));
    assert!(run("1p", true).contains("crunch at tau 1 ps,"));
    assert!(run("1PS", true).contains("crunch at tau 1 ps,"));
    assert!(run("0.001ns", true).contains("crunch at tau 1 ps,"));

    for tau in ["8xs", "8psec", "8 ps", "8", "8pF", "8mils", "ps"] {
        let err = run(tau, false);
        assert!(err.contains(&format!("--tau '{tau}'")), "{tau}: {err}");
    }
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau=-1ps", "-o", out]);
    assert!(err.contains("--tau '-1ps'") && err.contains("not -1 ps"), "{err}");
    assert!(!err.contains("0.000000000001"), "{err}");
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "--root", "S", "--tau=0fs", "-o", out]);
    assert!(err.contains("not 0 ps"), "{err}");
}

#[test]
fn cell_description_is_read_from_the_project_anywhere() {
    let input = root().join("tests/cases/crunch_dfrbp_1_magic.spice");
    let out = scratch("dfrbp_1_elsewhere.spice");
    let args = ["crunch", input.to_str().unwrap(), "--tau", "8ps", "--fill", "0", "-o", out.to_str().unwrap()];

    // a folder inside the project, and one outside it, where the project is found from the executable
    let inside = out.parent().unwrap().to_path_buf();
    let outside = std::env::temp_dir();
    assert!(outside.ancestors().all(|folder| !folder.join("necrun.toml").exists()), "{} lies in a project", outside.display());
    for folder in [&inside, &outside] {
        let output = necrun_in(folder, &args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(output.status.success(), "from {}: {stderr}", folder.display());
        let table = String::from_utf8(output.stdout).unwrap();
        assert_eq!(row(&table, "input")[1..4], ["130", "128", "20"]);
        assert_eq!(row(&table, "ticer+")[1..4], ["26", "5", "1"]);
    }
}

#[test]
fn missing_cell_description_says_where_it_looked() {
    let out = scratch("no_description.spice");
    let out = out.to_str().unwrap();
    let err = fails(&["crunch", "tests/cases/ticer_plus_example1.spice", "-o", out]);
    assert!(err.contains("no cell description of ticer_plus_example1 was found"), "{err}");
    assert!(err.contains(&root().join("cells/ticer_plus_example1.toml").display().to_string()), "{err}");

    // a project of its own without cells/: its folder is named, not the one of the executable
    let folder = common::scratch("crunch_cli/project", "necrun.toml").parent().unwrap().to_path_buf();
    std::fs::copy(root().join("necrun.toml"), folder.join("necrun.toml")).unwrap();
    let folder = folder.as_path();
    let input = root().join("tests/cases/crunch_dfrbp_1_magic.spice");
    let output = necrun_in(folder, &["crunch", input.to_str().unwrap(), "-o", out]);
    let err = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(err.contains("no cell description of sg13g2_dfrbp_1 was found"), "{err}");
    assert!(err.contains(&folder.join("cells/sg13g2_dfrbp_1.toml").display().to_string()), "{err}");
}
