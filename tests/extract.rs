use necrun::extract::{check_extracted, check_resistance, check_size, compare_devices, order_ports, sort_capacitors, MAX_BYTES};
use std::collections::{HashMap, HashSet};
use necrun::kit::Kit;
use necrun::netlist::{self, Element, Subckt};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// HAND NETS

const KIT: &str = "\
.subckt nokit_dff_1 Y A B VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=420.00n l=0.13u ng=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=420.00n l=0.13u ng=1
XN3 n1 n2 VSS VSS sg13_lv_nmos w=740.00n l=0.13u ng=1
XP3 n1 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN5 n3 B VSS VSS sg13_lv_nmos w=0.21u l=0.13u m=2
.ends
";

const EXTRACTED: &str = "\
.subckt nokit_dff_1 Y A B VDD VSS
X0 Y.t0 A.t0 VSS.t0 VSS.t1 sg13_lv_nmos w=0.74u l=0.13u
X1 Y.t1 A.t1 VSS.t0 VSS.t1 sg13_lv_nmos w=0.74u l=0.13u
X2 Y.t0 A.t0 VDD.t0 VDD.t0 sg13_lv_pmos w=1.12u l=0.13u
X3 Y.t1 A.t1 VDD.t0 VDD.t0 sg13_lv_pmos w=1.12u l=0.13u
X4 a_1# a_2# VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X5 a_1# a_2# VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X7 a_2# a_1#.t0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X8 a_3# B.t0 VSS VSS sg13_lv_nmos w=0.21u l=0.13u
X9 a_3# B.t1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u
R0 A A.t0 10
R1 A.t0 A.t1 5
R2 B B.t0 3
R3 B.t0 B.t1 3
R4 a_1# a_1#.t0 2
R5 Y Y.t0 1
R6 Y Y.t1 1
R7 VSS VSS.t0 1
R8 VSS VSS.t1 1
R9 VDD VDD.t0 1
C0 A 0 1f
.ends
";

fn subckt(text: &str) -> Subckt {
    netlist::parse_str(text, "hand.spice").unwrap().subckts.remove(0)
}

/// The extracted hand net with whole lines replaced
fn edited(replacements: &[(&str, &str)]) -> Subckt {
    let mut text = EXTRACTED.to_string();
    for (old, new) in replacements {
        assert!(text.contains(old), "{old}");
        text = text.replacen(old, new, 1);
    }
    subckt(&text)
}

fn differs(kit: &Subckt, extracted: &Subckt, reason: &str) {
    let message = format!("{:#}", compare_devices(kit, extracted).unwrap_err());
    assert!(message.contains(reason), "'{message}' does not name '{reason}'");
}

// DEVICE COMPARISON

#[test]
fn equal_devices() {
    let (kit, extracted) = (subckt(KIT), subckt(EXTRACTED));
    compare_devices(&kit, &extracted).unwrap();
    compare_devices(&extracted, &kit).unwrap();
    assert_eq!(necrun::extract::finger_count(&kit).unwrap(), 10);
    assert_eq!(necrun::extract::finger_count(&extracted).unwrap(), 10);
}

#[test]
fn one_finger_missing() {
    let kit = subckt(KIT);
    let short = edited(&[("X1 Y.t1 A.t1 VSS.t0 VSS.t1 sg13_lv_nmos w=0.74u l=0.13u\n", "")]);
    differs(&kit, &short, "sg13_lv_nmos gated by a: kit 2 fingers 1.4800 um, extracted 1 fingers 0.7400 um");
    differs(&short, &kit, "sg13_lv_nmos gated by a: kit 1 fingers 0.7400 um, extracted 2 fingers 1.4800 um");

    let inner = edited(&[("X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "")]);
    differs(&kit, &inner, "inner gate nets differ");
    differs(&inner, &kit, "inner gate nets differ");

    // m=2 on the kit side is two fingers
    let single = edited(&[("X9 a_3# B.t1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u\n", "")]);
    differs(&kit, &single, "sg13_lv_nmos gated by b: kit 2 fingers 0.4200 um");
}

#[test]
fn width_changed_by_one_percent() {
    let kit = subckt(KIT);
    for (old, new) in [
        ("X0 Y.t0 A.t0 VSS.t0 VSS.t1 sg13_lv_nmos w=0.74u", "X0 Y.t0 A.t0 VSS.t0 VSS.t1 sg13_lv_nmos w=0.7474u"),
        ("X0 Y.t0 A.t0 VSS.t0 VSS.t1 sg13_lv_nmos w=0.74u", "X0 Y.t0 A.t0 VSS.t0 VSS.t1 sg13_lv_nmos w=0.7326u"),
        ("X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.74u", "X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.7474u"),
        ("X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.74u", "X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.7326u"),
    ] {
        let changed = edited(&[(old, new)]);
        assert!(compare_devices(&kit, &changed).is_err(), "{new}");
        assert!(compare_devices(&changed, &kit).is_err(), "{new}");
    }
}

#[test]
fn width_tolerance_edge() {
    let kit = subckt(KIT);
    let line = "X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.74u";

    // 0.9e-3 and 1.1e-3 of the larger width
    let inside = edited(&[(line, "X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.740666u")]);
    compare_devices(&kit, &inside).unwrap();
    compare_devices(&inside, &kit).unwrap();
    let outside = edited(&[(line, "X6 a_2# a_1# VSS VSS sg13_lv_nmos w=0.740814u")]);
    differs(&kit, &outside, "inner gate nets differ");
    differs(&outside, &kit, "inner gate nets differ");

    let port_line = "X8 a_3# B.t0 VSS VSS sg13_lv_nmos w=0.21u";
    let inside = edited(&[(port_line, "X8 a_3# B.t0 VSS VSS sg13_lv_nmos w=0.2103u")]);
    compare_devices(&kit, &inside).unwrap();
    let outside = edited(&[(port_line, "X8 a_3# B.t0 VSS VSS sg13_lv_nmos w=0.2105u")]);
    differs(&kit, &outside, "gated by b");
    differs(&outside, &kit, "gated by b");
}

#[test]
fn gate_net_swapped() {
    let kit = subckt(KIT);

    // port gates A and B traded between two devices
    let ports = edited(&[("X0 Y.t0 A.t0", "X0 Y.t0 B.t0"), ("X8 a_3# B.t0", "X8 a_3# A.t0")]);
    differs(&kit, &ports, "gated by a");
    differs(&ports, &kit, "gated by b");

    // the two pmos trade inner gate nets, which keeps every per-model total
    let inner = edited(&[("X5 a_1# a_2#", "X5 a_1# a_1#"), ("X7 a_2# a_1#.t0", "X7 a_2# a_2#")]);
    differs(&kit, &inner, "inner gate nets differ");
    differs(&inner, &kit, "inner gate nets differ");

    // an inner gate moved onto a port
    let onto_port = edited(&[("X4 a_1# a_2#", "X4 a_1# B")]);
    differs(&kit, &onto_port, "sg13_lv_nmos gated by b");
    differs(&onto_port, &kit, "sg13_lv_nmos gated by b");

    // a terminal node cut from its port is an inner net
    let cut = edited(&[("R3 B.t0 B.t1 3\n", "")]);
    differs(&kit, &cut, "gated by b");
}

#[test]
fn garbled_devices() {
    let kit = subckt(KIT);
    let no_width = edited(&[("X4 a_1# a_2# VSS VSS sg13_lv_nmos w=0.42u", "X4 a_1# a_2# VSS VSS sg13_lv_nmos")]);
    let message = format!("{:#}", compare_devices(&kit, &no_width).unwrap_err());
    assert!(message.contains("device X4 has no w"), "{message}");
    assert!(compare_devices(&no_width, &kit).is_err());

    let no_gate = edited(&[("X4 a_1# a_2# VSS VSS sg13_lv_nmos", "X4 a_1# sg13_lv_nmos")]);
    assert!(compare_devices(&kit, &no_gate).is_err());

    let joined = edited(&[("C0 A 0 1f", "R10 A B 1")]);
    let message = format!("{:#}", compare_devices(&kit, &joined).unwrap_err());
    assert!(message.contains("ports a and b"), "{message}");
}

// NETS WITHOUT RESISTORS

/// An and gate whose nand pull-down is a series stack sharing the diffusion a_10_20#
const STACK: &str = "\
.subckt nokit_and2_1 X A B VDD VSS
X0 a_20_40#.t0 A.t0 a_10_20# VSS.t0 sg13_lv_nmos w=0.42u l=0.13u
X1 a_10_20# B.t0 VSS.t1 VSS.t0 sg13_lv_nmos w=0.42u l=0.13u
X2 a_20_40#.t1 A.t1 VDD.t0 VDD.t0 sg13_lv_pmos w=0.42u l=0.13u
X3 a_20_40#.t1 B.t1 VDD.t1 VDD.t0 sg13_lv_pmos w=0.42u l=0.13u
X4 X.t0 a_20_40#.t2 VSS.t2 VSS.t0 sg13_lv_nmos w=0.74u l=0.13u
X5 X.t1 a_20_40#.t2 VDD.t2 VDD.t0 sg13_lv_pmos w=1.12u l=0.13u
R0 A A.t0 12
R1 A A.t1 14
R2 B B.t0 11
R3 B B.t1 13
R4 a_20_40#.t0 a_20_40#.t1 20
R5 a_20_40#.t1 a_20_40#.t2 30
R6 X X.t0 2
R7 X X.t1 2
R8 VSS VSS.t0 1
R9 VSS VSS.t1 1
R10 VSS VSS.t2 1
R11 VDD VDD.t0 1
R12 VDD VDD.t1 1
R13 VDD VDD.t2 1
C0 a_20_40#.t2 0 0.5f
C1 a_10_20# 0 0.1f
.ends
";

fn stack(replacements: &[(&str, &str)]) -> Subckt {
    let mut text = STACK.to_string();
    for (old, new) in replacements {
        assert!(text.contains(old), "{old}");
        text = text.replacen(old, new, 1);
    }
    subckt(&text)
}

fn bare_net(extracted: &Subckt, reason: &str) {
    let message = format!("{:#}", check_resistance(extracted).unwrap_err());
    assert!(message.contains(reason), "'{message}' does not name '{reason}'");
}

#[test]
fn shared_diffusion_of_two_devices() {
    check_resistance(&stack(&[])).unwrap();

    // a drain on a net of its own has no wire either
    check_resistance(&stack(&[("R4 a_20_40#.t0 a_20_40#.t1 20\n", "")])).unwrap();
}

#[test]
fn gate_on_a_net_without_resistors() {
    let cut = stack(&[("R5 a_20_40#.t1 a_20_40#.t2 30\n", "")]);
    bare_net(&cut, "nets of nokit_and2_1 without resistors:\n  a_20_40#.t2: X4 gate, X5 gate");

    // one gate beside two diffusion pins
    let gated = stack(&[("X4 X.t0 a_20_40#.t2", "X4 X.t0 a_10_20#")]);
    bare_net(&gated, "a_10_20#: X0 source, X1 drain, X4 gate");
}

#[test]
fn three_devices_on_a_net_without_resistors() {
    let third = "X6 a_10_20# B.t0 VSS.t1 VSS.t0 sg13_lv_nmos w=0.42u l=0.13u\nR0";
    bare_net(&stack(&[("R0", third)]), "a_10_20#: X0 source, X1 drain, X6 drain");

    let bulk = stack(&[("X1 a_10_20# B.t0 VSS.t1 VSS.t0", "X1 a_10_20# B.t0 VSS.t1 a_10_20#")]);
    bare_net(&bulk, "a_10_20#: X0 source, X1 drain, X1 bulk");
}

#[test]
fn magic_outputs_with_and_without_inner_resistance() {
    let read = |name: &str| {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
        netlist::parse_file(&path).unwrap().subckts.remove(0)
    };

    // labelled nets only: every inner net is one node
    let labelled = read("netlist_magic_dfrbp_1.spice");
    assert_eq!(labelled.elements.iter().filter(|e| matches!(e, Element::Resistor { .. })).count(), 90);
    bare_net(&labelled, "a_298_337#: X2 drain, X4 source, X12 gate");
    let message = format!("{:#}", check_resistance(&labelled).unwrap_err());
    assert!(!message.contains("a_132_114#"), "{message}");

    let full = read("crunch_dfrbp_1_magic.spice");
    assert_eq!(full.elements.iter().filter(|e| matches!(e, Element::Resistor { .. })).count(), 128);
    check_resistance(&full).unwrap();
}

// PORTS, SIZE, ORDER

#[test]
fn ports_in_kit_order() {
    let kit = subckt(KIT);
    let mut extracted = subckt(&EXTRACTED.replace(".subckt nokit_dff_1 Y A B VDD VSS", ".subckt nokit_dff_1 vss B A Y VDD"));
    order_ports(&mut extracted, &kit.ports).unwrap();
    assert_eq!(extracted.ports, ["Y", "A", "B", "VDD", "vss"]);

    let mut missing = subckt(&EXTRACTED.replace(".subckt nokit_dff_1 Y A B VDD VSS", ".subckt nokit_dff_1 Y A VDD VSS"));
    let message = format!("{:#}", order_ports(&mut missing, &kit.ports).unwrap_err());
    assert!(message.contains("no port B"), "{message}");

    let mut extra = subckt(&EXTRACTED.replace(".subckt nokit_dff_1 Y A B VDD VSS", ".subckt nokit_dff_1 Y A B VDD VSS Z"));
    let message = format!("{:#}", order_ports(&mut extra, &kit.ports).unwrap_err());
    assert!(message.contains("port Z"), "{message}");
}

#[test]
fn written_netlist_check() {
    let kit = subckt(KIT);
    let good = netlist::parse_str(EXTRACTED, "x.spice").unwrap();
    check_extracted(&kit, &good).unwrap();

    let other_cell = netlist::parse_str(&EXTRACTED.replace("nokit_dff_1", "nokit_dff_2"), "x.spice").unwrap();
    assert!(format!("{:#}", check_extracted(&kit, &other_cell).unwrap_err()).contains("no subckt nokit_dff_1"));

    let reordered = netlist::parse_str(&EXTRACTED.replace("Y A B VDD VSS", "A Y B VDD VSS"), "x.spice").unwrap();
    assert!(format!("{:#}", check_extracted(&kit, &reordered).unwrap_err()).contains("has ports A Y B VDD VSS"));

    let without_port = netlist::parse_str(&EXTRACTED.replace("Y A B VDD VSS", "Y A VDD VSS"), "x.spice").unwrap();
    assert!(format!("{:#}", check_extracted(&kit, &without_port).unwrap_err()).contains("has no port B"));

    let empty = netlist::parse_str("", "x.spice").unwrap();
    assert!(check_extracted(&kit, &empty).is_err());
}

#[test]
fn size_limit() {
    check_size(MAX_BYTES - 1).unwrap();
    assert!(check_size(MAX_BYTES).is_err());
    assert!(check_size(MAX_BYTES + 1).is_err());
}

#[test]
fn capacitor_order() {
    let forward = "* t\n.subckt c A B\nC0 b a 2f\nC1 A 0 1f\nR0 A B 1\nC2 a b 1f\n.ends\n";
    let backward = "* t\n.subckt c A B\nC0 a B 1f\nC1 B A 2f\nR0 A B 1\nC2 A 0 1f\n.ends\n";
    let mut one = netlist::parse_str(forward, "f.spice").unwrap();
    let mut two = netlist::parse_str(backward, "b.spice").unwrap();
    sort_capacitors(&mut one.subckts[0]);
    sort_capacitors(&mut two.subckts[0]);
    assert_eq!(one, two);
    let names: Vec<(&str, f64)> = one.subckts[0]
        .elements
        .iter()
        .map(|e| match e {
            Element::Capacitor { name, a, b, farads } => {
                assert!(a.to_ascii_lowercase() <= b.to_ascii_lowercase());
                (name.as_str(), *farads)
            }
            other => (other.name(), 0.0),
        })
        .collect();
    assert_eq!(names, [("C0", 1e-15), ("C1", 1e-15), ("R0", 0.0), ("C2", 2e-15)]);
}

// RUNS OF THE BINARY

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-extract").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn necrun_extract(cell: &str, folder: &Path, path_variable: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_necrun"));
    command.arg("extract").arg(cell).arg("--out").arg(folder.join("out")).arg("--run-dir").arg(folder.join("run"));
    if let Some(path) = path_variable {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

fn kit() -> Kit {
    Kit::at(Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"))).unwrap()
}

fn extracts(cell: &str, devices: usize) -> (PathBuf, String, String) {
    let folder = scratch(cell);
    let output = necrun_extract(cell, &folder, None);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains(&format!("{cell}: {devices} devices")), "{stdout}");

    let path = folder.join("out").join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.len() < MAX_BYTES);
    let extracted = netlist::parse_str(&text, "out.spice").unwrap();
    assert_eq!(netlist::write_netlist(&extracted), text);

    let kit_netlist = netlist::parse_file(&kit().spice()).unwrap();
    let kit_cell = kit_netlist.subckt(cell).unwrap();
    let subckt = check_extracted(kit_cell, &extracted).unwrap();
    assert_eq!(subckt.ports, kit_cell.ports);
    assert_eq!(subckt.devices().count(), devices);
    check_resistance(subckt).unwrap();
    (path, stdout, text)
}

/// The terminal nodes of one net that resistors join
fn joined_terminals(subckt: &Subckt, net: &str) -> (usize, usize) {
    let prefix = format!("{net}.t");
    let terminals: HashSet<&str> = subckt
        .devices()
        .filter_map(|e| match e {
            Element::Device { nodes, .. } => Some(nodes),
            _ => None,
        })
        .flatten()
        .map(String::as_str)
        .filter(|node| node.starts_with(&prefix))
        .collect();

    let mut neighbours: HashMap<&str, Vec<&str>> = HashMap::new();
    for element in &subckt.elements {
        if let Element::Resistor { a, b, .. } = element {
            neighbours.entry(a).or_default().push(b);
            neighbours.entry(b).or_default().push(a);
        }
    }
    let Some(&start) = terminals.iter().min() else { return (0, 0) };
    let mut seen = HashSet::from([start]);
    let mut queue = vec![start];
    while let Some(node) = queue.pop() {
        for &next in neighbours.get(node).into_iter().flatten() {
            if seen.insert(next) {
                queue.push(next);
            }
        }
    }
    let joined = terminals.iter().filter(|node| seen.contains(*node) && neighbours.contains_key(*node)).count();
    (terminals.len(), joined)
}

#[test]
fn extracts_dfrbp_1() {
    let (_, stdout, text) = extracts("sg13g2_dfrbp_1", 34);
    assert!(text.contains("\n.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"));
    assert!(stdout.contains(", 128 resistors, "), "{stdout}");
    assert!(stdout.contains(", 22 of 22 nets with resistance, "), "{stdout}");

    // an inner net carries its own resistors
    let subckt = netlist::parse_str(&text, "out.spice").unwrap().subckts.remove(0);
    let (terminals, joined) = joined_terminals(&subckt, "a_298_337");
    assert!(terminals >= 3, "{terminals} terminal nodes of a_298_337");
    assert_eq!(joined, terminals);
}

#[test]
fn extracts_dfrbp_2_with_split_fingers() {
    let kit_netlist = netlist::parse_file(&kit().spice()).unwrap();
    assert_eq!(kit_netlist.subckt("sg13g2_dfrbp_2").unwrap().devices().count(), 34);
    let (_, stdout, _) = extracts("sg13g2_dfrbp_2", 38);
    assert!(stdout.contains(", 22 of 22 nets with resistance, "), "{stdout}");
}

#[test]
fn two_runs_give_identical_files() {
    let first = scratch("repeat_1");
    let second = scratch("repeat_2");
    for folder in [&first, &second] {
        let output = necrun_extract("sg13g2_dfrbpq_1", folder, None);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    let read = |folder: &Path| std::fs::read(folder.join("out/sg13g2_dfrbpq_1.spice")).unwrap();
    assert!(read(&first) == read(&second), "two extractions of sg13g2_dfrbpq_1 differ");
}

#[test]
fn unknown_cell_fails() {
    let folder = scratch("nokit_dff_1");
    let output = necrun_extract("nokit_dff_1", &folder, None);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("cell nokit_dff_1 not found in the kit netlist"), "{stderr}");
    assert!(!folder.join("out/nokit_dff_1.spice").exists());
}

#[test]
fn pdk_is_unset_or_this_kit() {
    let run = |folder: &Path, pdk: Option<&str>| {
        let mut command = Command::new(env!("CARGO_BIN_EXE_necrun"));
        command.arg("extract").arg("sg13g2_dllrq_1").arg("--out").arg(folder.join("out")).arg("--run-dir").arg(folder.join("run"));
        match pdk {
            Some(name) => command.env("PDK", name),
            None => command.env_remove("PDK"),
        };
        command.output().unwrap()
    };
    for (name, pdk) in [("pdk_nokit", "nokit"), ("pdk_empty", "")] {
        let folder = scratch(name);
        let output = run(&folder, Some(pdk));
        fails_with(&output, &format!("PDK is set to '{pdk}'"));
        assert!(!folder.join("out/sg13g2_dllrq_1.spice").exists() && !folder.join("run").exists());
        let marker = std::fs::read_to_string(folder.join("out/sg13g2_dllrq_1.spice.FAILED")).unwrap();
        assert!(marker.contains(&format!("PDK is set to '{pdk}'")), "{marker}");
    }
    let folder = scratch("pdk_unset");
    let output = run(&folder, None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(folder.join("out/sg13g2_dllrq_1.spice").exists());
}

#[test]
fn missing_magic_fails() {
    let folder = scratch("no_magic");
    let empty_bin = folder.join("bin");
    std::fs::create_dir_all(&empty_bin).unwrap();
    let output = necrun_extract("sg13g2_dfrbp_1", &folder, Some(&empty_bin));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("magic not found on PATH"), "{stderr}");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());
}

fn fails_with(output: &Output, reason: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed: {}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(reason), "'{stderr}' does not name '{reason}'");
}

#[test]
fn missing_kit_files_fail() {
    let folder = scratch("no_kit_files");
    let pdk_root = folder.join("pdk");
    let kit_root = pdk_root.join("ihp-sg13g2");
    std::fs::create_dir_all(kit_root.join("libs.tech/magic")).unwrap();
    let run = |folder: &Path| {
        Command::new(env!("CARGO_BIN_EXE_necrun"))
            .args(["extract", "sg13g2_dfrbp_1", "--out"])
            .arg(folder.join("out"))
            .arg("--run-dir")
            .arg(folder.join("run"))
            .env("PDK_ROOT", &pdk_root)
            .output()
            .unwrap()
    };
    fails_with(&run(&folder), "Magic tech file");

    std::fs::write(kit_root.join("libs.tech/magic/ihp-sg13g2.tech"), "").unwrap();
    std::fs::write(kit_root.join("libs.tech/magic/ihp-sg13g2.magicrc"), "").unwrap();
    fails_with(&run(&folder), "kit GDS");
}

/// A stand-in for magic on PATH that runs the given shell lines
fn fake_magic(folder: &Path, body: &str) -> PathBuf {
    use std::os::unix::fs::PermissionsExt;
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let script = bin.join("magic");
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
    std::fs::write(&script, format!("#!/bin/sh\nCASES='{}'\n{body}\n", cases.display())).unwrap();
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    let system_path = std::env::var_os("PATH").unwrap();
    let mut folders = vec![bin];
    folders.extend(std::env::split_paths(&system_path));
    std::env::join_paths(folders).unwrap().into()
}

#[test]
fn magic_crash_fails() {
    let folder = scratch("magic_crash");
    let path = fake_magic(&folder, "exit 3");
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "magic failed");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());
}

/// The net summary of a full extraction, as the stand-in prints it
const SUMMARY: &str = "printf 'Total Nets: 22\\nNets extracted: 22 (1.000000)\\nNets output: 22 (1.000000)\\n'";

#[test]
fn magic_without_output_fails() {
    let folder = scratch("magic_silent");
    let path = fake_magic(&folder, SUMMARY);
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "magic wrote no");
}

#[test]
fn magic_log_fails() {
    let folder = scratch("magic_log");
    let netlist = format!("cp {}/tests/cases/crunch_dfrbp_1_magic.spice sg13g2_dfrbp_1.spice", env!("CARGO_MANIFEST_DIR"));

    let path = fake_magic(&folder, &netlist);
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "no net summary");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());

    let short = SUMMARY.replace("Nets output: 22 (1.000000)", "Nets output: 21 (0.954545)");
    let path = fake_magic(&folder, &format!("{short}\n{netlist}"));
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "gives resistance to 21 of 22 nets");

    let path = fake_magic(&folder, &format!("{SUMMARY}\necho \"Couldn't find def corresponding to box\"\n{netlist}"));
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "reports a failure: Couldn't find def");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());

    // the committed full extraction passes every check
    let path = fake_magic(&folder, &two_sessions(&format!("{SUMMARY}\n{netlist}\n{MAGIC_FILES}"), REFERENCE));
    let output = necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path)));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("128 resistors, 147 capacitors, 22 of 22 nets with resistance"), "{stdout}");
    assert!(stdout.contains("sg13g2_dfrbp_1 capacitance: written "), "{stdout}");
}

/// Shell lines for the stand-in: the first for extract.tcl, the second for capacitance.tcl
fn two_sessions(extraction: &str, reference: &str) -> String {
    format!("case \"$5\" in\ncapacitance.tcl)\n{reference}\n;;\n*)\n{extraction}\n;;\nesac")
}

/// The .ext and .res.ext of the committed extraction of sg13g2_dfrbp_1
const MAGIC_FILES: &str = "cp \"$CASES\"/capcheck_dfrbp_1.ext sg13g2_dfrbp_1.ext\ncp \"$CASES\"/capcheck_dfrbp_1.res.ext sg13g2_dfrbp_1.res.ext";

/// The reference session of sg13g2_dfrbp_1 with its settings line
const REFERENCE: &str = "echo 'ext2spice cthresh 0.0 extresist off'\ncp \"$CASES\"/capcheck_dfrbp_1_reference.ext sg13g2_dfrbp_1.ext\ncp \"$CASES\"/capcheck_dfrbp_1_reference.spice sg13g2_dfrbp_1.spice";

#[test]
fn reference_session_fails() {
    let folder = scratch("magic_reference");
    let extraction = format!("{SUMMARY}\ncp \"$CASES\"/capcheck_dfrbp_1.spice sg13g2_dfrbp_1.spice\n{MAGIC_FILES}");
    let run = |reference: &str| necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&fake_magic(&folder, &two_sessions(&extraction, reference)))));

    let output = run(REFERENCE);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    fails_with(&run(&REFERENCE.replace("echo 'ext2spice cthresh 0.0 extresist off'", "true")), "no line of the ext2spice settings");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());
    fails_with(&run(&REFERENCE.replace("cthresh 0.0", "cthresh infinite")), "gives ext2spice cthresh infinite and extresist off");
    fails_with(&run(&REFERENCE.replace("extresist off", "extresist on")), "extresist on, where 0 and off are needed");

    let garbled = format!("{REFERENCE}\nprintf '.subckt sg13g2_dfrbp_1 Q\\nC0 Q VSS one\\n.ends\\n' > sg13g2_dfrbp_1.spice");
    fails_with(&run(&garbled), "capacitance/sg13g2_dfrbp_1.spice:2");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());
    fails_with(&run(&REFERENCE.replace("cp \"$CASES\"/capcheck_dfrbp_1_reference.spice sg13g2_dfrbp_1.spice", "true")), "reading the reference of sg13g2_dfrbp_1");
    fails_with(&run(&REFERENCE.replace("cp \"$CASES\"/capcheck_dfrbp_1_reference.ext sg13g2_dfrbp_1.ext", "true")), "reading the reference");
    fails_with(&run(&format!("{REFERENCE}\nexit 2")), "magic failed (exit status: 2) on the reference of sg13g2_dfrbp_1");

    // a reference that lacks a coupling fails the check of the repaired netlist
    let short = format!("{REFERENCE}\nsed -i '/^C18 /d' sg13g2_dfrbp_1.spice");
    fails_with(&run(&short), "coupling of a_1583_191 and a_2002_114: written 0.00174 fF, reference none");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());
}

#[test]
fn magic_output_without_inner_resistance_fails() {
    let folder = scratch("magic_labelled");
    let body = format!("{SUMMARY}\ncp {}/tests/cases/netlist_magic_dfrbp_1.spice sg13g2_dfrbp_1.spice", env!("CARGO_MANIFEST_DIR"));
    let path = fake_magic(&folder, &body);
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "a_298_337#: X2 drain");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());
}

#[test]
fn garbled_magic_output_fails() {
    let folder = scratch("magic_garbled");
    let path = fake_magic(&folder, &format!("{SUMMARY}\nprintf '.subckt sg13g2_dfrbp_1 Q\\nL1 Q 0 1n\\n.ends\\n' > sg13g2_dfrbp_1.spice"));
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "sg13g2_dfrbp_1.spice:2: L1");

    let path = fake_magic(&folder, &format!("{SUMMARY}\nprintf '.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\\n.ends\\n' > sg13g2_dfrbp_1.spice"));
    fails_with(&necrun_extract("sg13g2_dfrbp_1", &folder, Some(Path::new(&path))), "devices of sg13g2_dfrbp_1 differ");
    assert!(!folder.join("out/sg13g2_dfrbp_1.spice").exists());
}

// SENSITIVITY RUNS

/// A run with the sidewall rule scaled and no magic on PATH, so that it never reaches Magic
fn sensitivity_run(folder: &Path, out: &str, scratch: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_necrun"))
        .args(["extract", "sg13g2_dfrbp_1", "--out", out, "--metal1-sidewall-scale", "0.5", "--run-dir"])
        .arg(scratch.join("run"))
        .env("PATH", scratch.join("bin"))
        .current_dir(folder)
        .output()
        .unwrap()
}

#[test]
fn sensitivity_run_refuses_the_product_folder() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = root.join("build");
    let folder = scratch("sensitivity");
    std::fs::create_dir_all(folder.join("bin")).unwrap();
    let marker = root.join("build/extract/sg13g2_dfrbp_1.spice.FAILED");
    let before = std::fs::read(&marker).ok();
    let absolute = root.join("build/extract").display().to_string();
    for (cwd, out) in [(root, "build/extract"), (root, "./build/extract"), (root, "build/extract/"), (root, absolute.as_str()), (build.as_path(), "extract"), (build.as_path(), "../build/extract")] {
        fails_with(&sensitivity_run(cwd, out, &folder), "is the product netlist folder");
    }
    assert_eq!(std::fs::read(&marker).ok(), before, "a refused run left a marker in build/extract");

    // the same words from another folder name another folder, and the run goes on to look for Magic
    fails_with(&sensitivity_run(&folder, "build/extract", &folder), "magic not found on PATH");
    assert!(folder.join("build/extract/sg13g2_dfrbp_1.spice.FAILED").is_file());
}
