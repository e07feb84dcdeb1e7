use crate::netlist::{self, Element, Subckt};
use crate::outputs::{check_name, Outputs};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, clap::Args)]
pub struct AttributeArgs {
    pub cell: String,
    /// extracted netlist; build/extract/CELL.spice when left out
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// output folder; build/attribution/CELL when left out
    #[arg(long)]
    pub out: Option<PathBuf>,
}

/// One netlist of the attribution and what it keeps of the extraction
#[derive(Debug, Clone, PartialEq)]
pub struct Variant {
    pub name: String,
    pub keeps: String,
    pub subckt: Subckt,
}

/// The nets of a subcircuit: every node joined by resistors, named by a port on it, else by the
/// node name before Magic's .tK or .nK suffix
pub fn nets(subckt: &Subckt) -> Result<HashMap<String, String>> {
    let mut parent: HashMap<String, String> = HashMap::new();
    fn find(parent: &mut HashMap<String, String>, node: &str) -> String {
        let mut node = node.to_string();
        while let Some(up) = parent.get(&node).cloned() {
            if up == node {
                break;
            }
            node = up;
        }
        node
    }
    let mut nodes: Vec<String> = Vec::new();
    for element in &subckt.elements {
        let ends: Vec<&String> = match element {
            Element::Device { nodes, .. } => nodes.iter().collect(),
            Element::Resistor { a, b, .. } | Element::Capacitor { a, b, .. } => vec![a, b],
            Element::VSource { plus, minus, .. } => vec![plus, minus],
        };
        for node in ends {
            let node = node.to_ascii_lowercase();
            if !parent.contains_key(&node) {
                parent.insert(node.clone(), node.clone());
                nodes.push(node);
            }
        }
    }
    for element in &subckt.elements {
        if let Element::Resistor { a, b, .. } = element {
            let (ra, rb) = (find(&mut parent, &a.to_ascii_lowercase()), find(&mut parent, &b.to_ascii_lowercase()));
            if ra != rb {
                let (low, high) = if ra < rb { (ra, rb) } else { (rb, ra) };
                parent.insert(high, low);
            }
        }
    }

    // names
    let mut names: HashMap<String, String> = HashMap::new();
    for port in &subckt.ports {
        let root = find(&mut parent, &port.to_ascii_lowercase());
        if let Some(other) = names.insert(root, port.clone()) {
            bail!("ports {other} and {port} of {} are one net", subckt.name);
        }
    }
    let mut net_of = HashMap::new();
    for node in &nodes {
        let root = find(&mut parent, node);
        let name = names.entry(root).or_insert_with(|| stem(node).to_string()).clone();
        net_of.insert(node.clone(), name);
    }
    Ok(net_of)
}

fn stem(node: &str) -> &str {
    match node.rsplit_once('.') {
        Some((base, suffix)) if suffix.len() > 1 && matches!(suffix.as_bytes()[0], b't' | b'n') && suffix[1..].bytes().all(|b| b.is_ascii_digit()) => base,
        _ => node,
    }
}

fn is_ground(node: &str) -> bool {
    node == "0"
}

/// The variants of an extracted cell: every capacitor removed, every resistor shorted, and the
/// capacitance of one signal net at a time on the resistors of the extraction. A capacitor belongs to
/// each net that one of its ends lies on, so a coupling stays with both of its nets.
/// The supply nets are the capacitors' ground and no net of their own.
pub fn variants(subckt: &Subckt, supplies: &[String]) -> Result<Vec<Variant>> {
    subckt.pre_layout().with_context(|| format!("{}: the variants keep the extraction's device lines", subckt.name))?;
    let net_of = nets(subckt)?;
    let net = |node: &str| -> String {
        let node = node.to_ascii_lowercase();
        if is_ground(&node) {
            "0".into()
        } else {
            net_of[&node].clone()
        }
    };
    let supply = |net: &str| supplies.iter().any(|s| s.eq_ignore_ascii_case(net));
    let resistors = subckt.elements.iter().filter(|e| matches!(e, Element::Resistor { .. })).count();
    let capacitors = subckt.elements.iter().filter(|e| matches!(e, Element::Capacitor { .. })).count();
    if resistors == 0 || capacitors == 0 {
        bail!("{} has {resistors} resistors and {capacitors} capacitors; the attribution needs an extraction with both", subckt.name);
    }
    let mut out = Vec::new();

    // NO CAPACITANCE
    let mut no_c = subckt.clone();
    no_c.elements.retain(|e| !matches!(e, Element::Capacitor { .. }));
    out.push(Variant { name: "no-capacitance".into(), keeps: format!("the {resistors} resistors, no capacitor"), subckt: no_c });

    // NO RESISTANCE
    let mut no_r = subckt.clone();
    let mut dropped = 0;
    no_r.elements = Vec::new();
    for element in &subckt.elements {
        match element.clone() {
            Element::Resistor { .. } => {}
            Element::Device { name, nodes, model, params } => {
                no_r.elements.push(Element::Device { name, nodes: nodes.iter().map(|n| net(n)).collect(), model, params });
            }
            Element::Capacitor { name, a, b, farads } => {
                let (a, b) = (net(&a), net(&b));
                if a == b {
                    dropped += 1;
                } else {
                    no_r.elements.push(Element::Capacitor { name, a, b, farads });
                }
            }
            Element::VSource { name, plus, minus, volts } => {
                no_r.elements.push(Element::VSource { name, plus: net(&plus), minus: net(&minus), volts });
            }
        }
    }
    out.push(Variant {
        name: "no-resistance".into(),
        keeps: format!("the {} capacitors between nets, every net one node ({dropped} within one net dropped)", capacitors - dropped),
        subckt: no_r,
    });

    // ONE NET AT A TIME
    let mut by_net: BTreeMap<String, f64> = BTreeMap::new();
    for element in &subckt.elements {
        if let Element::Capacitor { a, b, farads, .. } = element {
            let mut ends: Vec<String> = [a, b].iter().filter(|end| !is_ground(end)).map(|end| net(end)).filter(|n| !supply(n)).collect();
            ends.dedup();
            for end in ends {
                *by_net.entry(end).or_default() += farads;
            }
        }
    }
    for (name, farads) in &by_net {
        if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("net {name} of {} has no plain name", subckt.name);
        }
        let mut one = subckt.clone();
        one.elements.retain(|e| match e {
            Element::Capacitor { a, b, .. } => [a, b].iter().any(|end| !is_ground(end) && net(end) == *name),
            _ => true,
        });
        out.push(Variant { name: format!("net-{name}"), keeps: format!("the resistors and the {:.3} fF on net {name}", farads * 1e15), subckt: one });
    }
    Ok(out)
}

pub fn run(args: &AttributeArgs) -> Result<()> {
    let root = crate::project::working_root("attribute")?;
    check_name("cell", &args.cell)?;
    let input = args.netlist.clone().unwrap_or_else(|| root.join("build/extract").join(format!("{}.spice", args.cell)));
    let out = args.out.clone().unwrap_or_else(|| root.join("build/attribution").join(&args.cell));
    let mut outputs = Outputs::folder(&out)?;
    let result = write(&root, &args.cell, &input, &mut outputs);
    outputs.finish(result)
}

fn write(root: &Path, cell: &str, input: &Path, outputs: &mut Outputs) -> Result<()> {
    let parsed = netlist::parse_file(input)?;
    let Some(subckt) = parsed.subckt(cell) else {
        bail!("{} has no subcircuit {cell}", input.display());
    };
    let mut list = String::new();
    let cell_description = crate::cell::Cell::by_name(root, cell)?;
    let supplies: Vec<String> = cell_description.supplies().map(|p| p.name.clone()).collect();
    for variant in variants(subckt, &supplies)? {
        let file = format!("{}.spice", variant.name);
        let text = format!("* {cell} of {} with {}, written by necrun attribute\n{}", input.display(), variant.keeps, netlist::write_subckt(&variant.subckt));
        outputs.write(&file, text)?;
        let _ = writeln!(list, "{file}: {}", variant.keeps);
    }
    outputs.write("variants.txt", &list)?;
    print!("{list}");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "\
.subckt two A Y VDD VSS
XP m.t0 A.t0 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=1
XN m.t1 A.t1 VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=1
XP2 Y m.t2 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=1
XN2 Y m.t3 VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=1
R0 A A.t0 10
R1 A.t0 A.t1 10
R2 m.t0 m.n0 20
R3 m.n0 m.t1 20
R4 m.n0 m.t2 20
R5 m.t2 m.t3 20
C0 A.t0 VSS 1f
C1 m.n0 0 2f
C2 m.t2 0 0.5f
C3 m.t3 Y 0.25f
C4 m.t0 m.t1 0.125f
C5 VDD Y 0.0625f
.ends
";

    fn cell() -> Subckt {
        netlist::parse_str(CELL, "two.spice").unwrap().subckts.remove(0)
    }

    fn caps(variant: &Variant) -> Vec<String> {
        variant.subckt.elements.iter().filter_map(|e| matches!(e, Element::Capacitor { .. }).then(|| e.name().to_string())).collect()
    }

    #[test]
    fn nets_are_named_by_port_or_stem() {
        let nets = nets(&cell()).unwrap();
        assert_eq!(nets["a.t1"], "A");
        assert_eq!(nets["m.n0"], "m");
        assert_eq!(nets["y"], "Y");
        assert_eq!(stem("a_38_114.t12"), "a_38_114");
        assert_eq!(stem("net.tx"), "net.tx");
        assert_eq!(stem("v1.5"), "v1.5");
    }

    #[test]
    fn variants_keep_what_they_name() {
        let all = variants(&cell(), &["VDD".into(), "VSS".into()]).unwrap();
        let names: Vec<&str> = all.iter().map(|v| v.name.as_str()).collect();
        assert_eq!(names, ["no-capacitance", "no-resistance", "net-A", "net-Y", "net-m"]);

        assert!(caps(&all[0]).is_empty());
        assert_eq!(all[0].subckt.elements.len(), 10);
        assert!(!names.contains(&"net-VSS") && !names.contains(&"net-VDD"), "supplies are ground");

        // the shorted cell has no resistor, one node a net, and C4 within m dropped
        let shorted = &all[1].subckt;
        assert!(!shorted.elements.iter().any(|e| matches!(e, Element::Resistor { .. })));
        assert_eq!(caps(&all[1]), ["C0", "C1", "C2", "C3", "C5"]);
        assert!(shorted.elements.iter().any(|e| matches!(e, Element::Capacitor { name, a, b, .. } if name == "C3" && a == "m" && b == "Y")));
        assert!(all[1].keeps.contains("(1 within one net dropped)"), "{}", all[1].keeps);
        assert_eq!(shorted.pre_layout().unwrap(), 1);

        assert_eq!(caps(&all[2]), ["C0"]);
        assert_eq!(caps(&all[3]), ["C3", "C5"], "a coupling stays with both of its nets");
        assert_eq!(caps(&all[4]), ["C1", "C2", "C3", "C4"]);
        assert!(all[4].keeps.contains("2.875 fF on net m"), "{}", all[4].keeps);
        for variant in &all[2..] {
            assert_eq!(variant.subckt.elements.iter().filter(|e| matches!(e, Element::Resistor { .. })).count(), 6);
        }
    }

    #[test]
    fn netlists_without_resistors_capacitors_or_allowance_fail() {
        let no_r: String = CELL.lines().filter(|l| !l.starts_with('R')).map(|l| format!("{l}\n")).collect();
        let no_c: String = CELL.lines().filter(|l| !l.starts_with('C')).map(|l| format!("{l}\n")).collect();
        for (text, reason) in [(no_r, "0 resistors"), (no_c, "0 capacitors"), (CELL.replace(" pre_layout=1", ""), "has no pre_layout")] {
            let subckt = netlist::parse_str(&text, "two.spice").unwrap().subckts.remove(0);
            let message = format!("{:#}", variants(&subckt, &[]).unwrap_err());
            assert!(message.contains(reason), "'{message}' does not name '{reason}'");
        }
    }
}
