use necrun::netlist::{self, Element, Netlist};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn parse(text: &str) -> anyhow::Result<Netlist> {
    netlist::parse_str(text, "case.spice")
}

fn fails(text: &str, line: usize, reason: &str) {
    let message = match parse(text) {
        Ok(netlist) => panic!("parsed a garbled net: {netlist:?}"),
        Err(error) => format!("{error:#}"),
    };
    let prefix = format!("case.spice:{line}: ");
    assert!(message.starts_with(&prefix), "'{message}' does not start with '{prefix}'");
    assert!(message.contains(reason), "'{message}' does not name '{reason}'");
}

fn round_trip(netlist: &Netlist) {
    let text = netlist::write_netlist(netlist);
    let again = parse(&text).unwrap_or_else(|e| panic!("{e:#}\n{text}"));
    assert_eq!(&again, netlist);
    assert_eq!(netlist::write_netlist(&again), text);
}

// HAND CASE

#[test]
fn hand_case() {
    let netlist = netlist::parse_file(&case("netlist_hand.spice")).unwrap();
    assert_eq!(netlist.title.as_deref(), Some("hand net for the reader"));
    assert_eq!(netlist.subckts.len(), 2);
    assert_eq!(netlist.top.len(), 1);

    let inv = netlist.subckt("INV_RC").unwrap();
    assert_eq!(inv.ports, ["IN", "OUT", "vdd", "VSS"]);
    assert_eq!(inv.elements.len(), 10);

    let Element::Device { nodes, model, params, .. } = &inv.elements[0] else { panic!() };
    assert_eq!(nodes, &["OUT.t0", "IN.t0", "vdd", "vdd"]);
    assert_eq!(model, "sg13_lv_pmos");
    assert_eq!(params, &[("W".to_string(), 1.12e-6), ("L".to_string(), 0.13e-6), ("ng".to_string(), 1.0)]);

    let Element::Device { nodes, params, .. } = &inv.elements[1] else { panic!() };
    assert_eq!(nodes, &["out.t1", "IN.t0", "VSS", "VSS"]);
    assert_eq!(params, &[("w".to_string(), 0.74e-6), ("l".to_string(), 130e-9), ("m".to_string(), 1.0)]);
    assert_eq!(inv.elements[1].param("W"), Some(0.74e-6));
    assert_eq!(inv.elements[1].param("ng"), None);

    let expected = [
        Element::Resistor { name: "R1".into(), a: "IN".into(), b: "IN.t0".into(), ohms: 12.5 },
        Element::Resistor { name: "r2".into(), a: "OUT".into(), b: "OUT.t0".into(), ohms: 1.5e3 },
        Element::Resistor { name: "R3".into(), a: "OUT".into(), b: "out.t1".into(), ohms: 2e6 },
        Element::Capacitor { name: "C1".into(), a: "IN.t0".into(), b: "VSS".into(), farads: 10e-15 },
        Element::Capacitor { name: "c2".into(), a: "OUT.t0".into(), b: "VSS".into(), farads: 0.1626e-12 },
        Element::Capacitor { name: "C3".into(), a: "out.t1".into(), b: "0".into(), farads: 60.89999e-15 },
        Element::VSource { name: "VTIE".into(), plus: "OUT".into(), minus: "out.n0".into(), volts: 0.0 },
        Element::VSource { name: "V2".into(), plus: "vdd".into(), minus: "VSS".into(), volts: 1.2 },
    ];
    assert_eq!(&inv.elements[2..], &expected);

    // every scope has its own spellings
    assert_eq!(netlist.subckts[1].ports, ["A"]);
    assert_eq!(netlist.top[0], Element::Resistor { name: "Rtop".into(), a: "a".into(), b: "b".into(), ohms: 1.0 });

    round_trip(&netlist);
}

#[test]
fn magic_netlist() {
    let netlist = netlist::parse_file(&case("netlist_magic_dfrbp_1.spice")).unwrap();
    assert_eq!(netlist.title.as_deref(), Some("NGSPICE file created from sg13g2_dfrbp_1.ext - technology: ihp-sg13g2"));
    let cell = netlist.subckt("sg13g2_dfrbp_1").unwrap();
    assert_eq!(cell.ports, ["D", "Q", "CLK", "VSS", "RESET_B", "Q_N", "VDD"]);
    let count = |letter: char| cell.elements.iter().filter(|e| e.name().starts_with(letter)).count();
    assert_eq!((count('X'), count('R'), count('C')), (34, 90, 123));
    assert_eq!(cell.devices().count(), 34);

    let Element::Device { nodes, model, params, .. } = &cell.elements[0] else { panic!() };
    assert_eq!(nodes, &["VSS.t14", "RESET_B.t1", "a_132_114#", "VSS.t17"]);
    assert_eq!(model, "sg13_lv_nmos");
    assert_eq!(cell.elements[0].param("as"), Some(60.89999e-15));
    assert_eq!(cell.elements[0].param("w"), Some(0.42e-6));
    assert_eq!(params.len(), 6);

    round_trip(&netlist);
}

#[test]
fn kit_netlist_round_trip() {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    let kit = necrun::kit::Kit::at(Path::new(&pdk_root)).unwrap();
    let netlist = netlist::parse_file(&kit.spice()).unwrap();
    assert_eq!(netlist.subckts.len(), 84);
    let dfrbp_2 = netlist.subckt("sg13g2_dfrbp_2").unwrap();
    assert_eq!(dfrbp_2.devices().count(), 34);
    assert_eq!(dfrbp_2.elements[4].param("w"), Some(1.48e-6));
    assert_eq!(dfrbp_2.elements[4].param("ng"), Some(2.0));
    round_trip(&netlist);
}

// DIALECT

#[test]
fn continuation_and_comments() {
    let text = "* title line\n\
                .subckt a x y\n\
                X1 x\n\
                + y\n\
                \n\
                * comment\n\
                +   nmos w=1u $ trailing\n\
                + l=2u ; another\n\
                R1 x y$z 5\n\
                .ends\n";
    let netlist = parse(text).unwrap();
    let cell = &netlist.subckts[0];
    assert_eq!(
        cell.elements[0],
        Element::Device {
            name: "X1".into(),
            nodes: vec!["x".into(), "y".into()],
            model: "nmos".into(),
            params: vec![("w".into(), 1e-6), ("l".into(), 2e-6)],
        }
    );
    // a $ inside a word is part of the name
    assert_eq!(cell.elements[1], Element::Resistor { name: "R1".into(), a: "x".into(), b: "y$z".into(), ohms: 5.0 });
}

#[test]
fn suffixes_and_case() {
    let netlist = parse(".SUBCKT Top A\nC1 A a.N0 1.5U\nc2 a.n0 0 10fF\nR1 A.n0 A 1MEG\nr2 a B 1Meg\n.Ends TOP\n").unwrap();
    let cell = netlist.subckt("top").unwrap();
    assert_eq!(cell.name, "Top");
    assert_eq!(
        cell.elements,
        [
            Element::Capacitor { name: "C1".into(), a: "A".into(), b: "a.N0".into(), farads: 1.5e-6 },
            Element::Capacitor { name: "c2".into(), a: "a.N0".into(), b: "0".into(), farads: 10e-15 },
            Element::Resistor { name: "R1".into(), a: "a.N0".into(), b: "A".into(), ohms: 1e6 },
            Element::Resistor { name: "r2".into(), a: "A".into(), b: "B".into(), ohms: 1e6 },
        ]
    );
    for (word, value) in [("1m", 1e-3), ("1M", 1e-3), ("2K", 2e3), ("3g", 3e9), ("4T", 4e12), ("5N", 5e-9), ("6P", 6e-12)] {
        assert_eq!(netlist::parse_value(word), Some(value), "{word}");
    }
}

#[test]
fn empty_file() {
    let netlist = parse("").unwrap();
    assert_eq!(netlist, Netlist { title: None, subckts: vec![], top: vec![] });
    assert_eq!(netlist::write_netlist(&netlist), "");

    let only_comments = parse("* just a note\n\n   \n* more\n").unwrap();
    assert_eq!(only_comments.title.as_deref(), Some("just a note"));
    assert!(only_comments.subckts.is_empty() && only_comments.top.is_empty());
    round_trip(&only_comments);
}

#[test]
fn values_written_exactly() {
    for value in [4.2e-7, 60.89999e-15, 0.1626e-12, 9.02986, 1e6, 999999.9, 1e-3, 0.000999, -2.5e-18, 0.0, 1.0 / 3.0] {
        let text = netlist::format_value(value);
        assert_eq!(netlist::parse_value(&text), Some(value), "{text}");
    }
    assert_eq!(netlist::format_value(4.2e-7), "4.2e-7");
    assert_eq!(netlist::format_value(9.02986), "9.02986");
}

// GARBLED INPUT

#[test]
fn unsupported_element_letter() {
    fails(".subckt a x\nR1 x 0 1\nL1 x 0 1n\n.ends\n", 3, "unsupported element letter 'L'");
    fails("D1 x 0 diode\n", 1, "unsupported element letter 'D'");
}

#[test]
fn value_that_does_not_parse() {
    fails(".subckt a x\nR1 x 0 1x5\n.ends\n", 2, "value '1x5'");
    fails(".subckt a x\nC1 x 0 {cload}\n.ends\n", 2, "value '{cload}'");
    fails(".subckt a x\nX1 x 0 nmos\n+ w=1u\n+ l=0.1.3u\n.ends\n", 4, "value '0.1.3u' of l");
    fails("V1 x 0 DC\n", 1, "missing value");
}

#[test]
fn missing_field() {
    fails(".subckt a x\nR1 x 0\n.ends\n", 2, "R1: missing value");
    fails(".subckt a x\n\nC1 x\n.ends\n", 3, "C1: missing nodes");
    fails("X1 w=1u\n", 1, "X1: missing model");
    fails("X1 nmos\n", 1, "X1: missing nodes");
    fails("M1 d g s nmos w=1u\n", 1, "M1: missing nodes");
    fails(".subckt\n.ends\n", 1, ".subckt without a name");
}

#[test]
fn parameter_without_value() {
    fails(".subckt a x\nX1 x 0 0 0 nmos w=\n+ l=1u\n.ends\n", 2, "parameter w has no value");
    fails("X1 x 0 nmos w=1u =3\n", 1, "parameter without a name");
    fails("X1 x 0 nmos w=1u stray\n", 1, "'stray' after the parameters");
}

#[test]
fn ends_without_subckt() {
    fails("R1 a b 1\n.ends\n", 2, ".ends without .subckt");
    fails(".subckt a x\n.ends\n.ends\n", 3, ".ends without .subckt");
    fails(".subckt a x\n.ends b\n", 2, ".ends b closes .subckt a");
}

#[test]
fn unterminated_subckt() {
    fails("* note\n.subckt a x\nR1 x 0 1\n", 2, ".subckt a has no .ends");
    fails(".subckt a x\n.subckt b y\n.ends\n.ends\n", 2, ".subckt inside .subckt a of line 1");
    fails(".subckt a x\nR1 x 0 1\n.end\n", 1, ".subckt a has no .ends");
}

#[test]
fn duplicate_names() {
    fails(".subckt a x\nR1 x 0 1\nC1 x 0 1f\nr1 x 0 2\n.ends\n", 4, "duplicate element name r1");
    fails(".subckt a x y X\n.ends\n", 1, "duplicate port X");
    fails(".subckt a x\n.ends\n.subckt A y\n.ends\n", 3, "duplicate subckt A");
    // equal names in different scopes are fine
    parse(".subckt a x\nR1 x 0 1\n.ends\n.subckt b y\nR1 y 0 1\n.ends\nR1 p q 1\n").unwrap();
}

#[test]
fn other_garbles() {
    fails("+ R1 a b 1\n", 1, "continuation line with no line before it");
    fails(".include other.spice\n", 1, "unsupported control line .include");
    fails(".subckt a x w=1u\n.ends\n", 1, "subckt parameter 'w=1u'");
    fails(".subckt a x\n.ends a b\n", 2, "unexpected 'b' after .ends");
    fails("R1 a b 1 tc1=0\n", 1, "unexpected 'tc1=0' after the value");
}

#[test]
fn missing_file_fails() {
    let path = case("netlist_no_such_file.spice");
    let message = format!("{:#}", netlist::parse_file(&path).unwrap_err());
    assert!(message.contains("netlist_no_such_file.spice"), "{message}");
}

// LAYOUT ALLOWANCE

fn inverter(extra_p: &str, extra_n: &str) -> netlist::Subckt {
    let text = format!(
        ".subckt inv A Y VDD VSS\nXP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u{extra_p}\nXN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u{extra_n}\nC1 Y 0 1f\n.ends\n"
    );
    parse(&text).unwrap().subckts.remove(0)
}

fn allowance_fails(subckt: &netlist::Subckt, reason: &str) {
    let message = format!("{:#}", subckt.pre_layout().unwrap_err());
    assert!(message.contains(reason), "'{message}' does not name '{reason}'");
}

#[test]
fn pre_layout_is_written_on_every_device_line() {
    for value in [0, 1] {
        let mut subckt = inverter("", " pre_layout=1");
        assert_eq!(subckt.set_pre_layout(value).unwrap(), 2);
        assert_eq!(subckt.pre_layout().unwrap(), value);
        let text = netlist::write_subckt(&subckt);
        assert_eq!(text.matches("pre_layout=").count(), 2, "{text}");
        assert_eq!(text.matches(&format!("pre_layout={value}")).count(), 2, "{text}");
        assert!(text.contains("C1 Y 0 1e-15\n"), "{text}");
    }
    assert!(inverter("", "").set_pre_layout(2).is_err());
}

#[test]
fn pre_layout_must_be_one_value_on_every_device() {
    assert_eq!(inverter(" pre_layout=0", " PRE_LAYOUT=0").pre_layout().unwrap(), 0);
    allowance_fails(&inverter("", " pre_layout=1"), "device XP of inv has no pre_layout");
    allowance_fails(&inverter(" pre_layout=1", ""), "device XN of inv has no pre_layout");
    allowance_fails(&inverter(" pre_layout=0", " pre_layout=1"), "mixes pre_layout=0 (XP) and pre_layout=1 (XN)");
    allowance_fails(&inverter(" pre_layout=1", " pre_layout=0"), "mixes pre_layout=1 (XP) and pre_layout=0 (XN)");
    allowance_fails(&inverter(" pre_layout=0.5", " pre_layout=0.5"), "has pre_layout=0.5, not 0 or 1");
    allowance_fails(&inverter(" pre_layout=2", " pre_layout=2"), "not 0 or 1");

    let bare = parse(".subckt rc A B\nR1 A B 10\nC1 B 0 1f\n.ends\n").unwrap().subckts.remove(0);
    allowance_fails(&bare, "rc has no transistor");

    let mut other = parse(".subckt hv A Y VDD VSS\nXN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n").unwrap().subckts.remove(0);
    allowance_fails(&other, "is a sg13_hv_nmos, which takes no pre_layout");
    assert!(format!("{:#}", other.set_pre_layout(1).unwrap_err()).contains("takes no pre_layout"));
}
