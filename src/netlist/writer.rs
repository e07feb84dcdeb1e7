use super::{Element, Netlist, Subckt};
use std::fmt::Write;

/// The whole file: title comment, subcircuits, then top-level elements.
pub fn write_netlist(netlist: &Netlist) -> String {
    let mut text = String::new();
    if let Some(title) = &netlist.title {
        let _ = writeln!(text, "* {title}");
    }
    for subckt in &netlist.subckts {
        if !text.is_empty() {
            text.push('\n');
        }
        text.push_str(&write_subckt(subckt));
    }
    if !netlist.top.is_empty() {
        if !text.is_empty() {
            text.push('\n');
        }
        for element in &netlist.top {
            text.push_str(&write_element(element));
            text.push('\n');
        }
    }
    text
}

pub fn write_subckt(subckt: &Subckt) -> String {
    let mut text = format!(".subckt {}", subckt.name);
    for port in &subckt.ports {
        text.push(' ');
        text.push_str(port);
    }
    text.push('\n');
    for element in &subckt.elements {
        text.push_str(&write_element(element));
        text.push('\n');
    }
    text.push_str(".ends\n");
    text
}

/// One element line without its newline.
pub fn write_element(element: &Element) -> String {
    match element {
        Element::Device { name, nodes, model, params } => {
            let mut line = name.clone();
            for node in nodes {
                line.push(' ');
                line.push_str(node);
            }
            line.push(' ');
            line.push_str(model);
            for (key, value) in params {
                let _ = write!(line, " {key}={}", format_value(*value));
            }
            line
        }
        Element::Resistor { name, a, b, ohms } => format!("{name} {a} {b} {}", format_value(*ohms)),
        Element::Capacitor { name, a, b, farads } => format!("{name} {a} {b} {}", format_value(*farads)),
        Element::VSource { name, plus, minus, volts } => format!("{name} {plus} {minus} DC {}", format_value(*volts)),
    }
}

/// Shortest text that parses back to exactly this value (9.02986, 4.2e-7).
pub fn format_value(value: f64) -> String {
    let magnitude = value.abs();
    if value == 0.0 || (1e-3..1e6).contains(&magnitude) {
        format!("{value}")
    } else {
        format!("{value:e}")
    }
}
