//! SPICE netlists in Magic's ext2spice dialect.

mod reader;
mod writer;

pub use reader::{parse_file, parse_str, parse_value};
pub use writer::{format_value, write_element, write_netlist, write_subckt};

/// A whole SPICE file: subcircuits and any top-level elements.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub title: Option<String>,
    pub subckts: Vec<Subckt>,
    pub top: Vec<Element>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

/// Node names keep the spelling of their first use; identity is case-insensitive.
#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    /// X or M line: a transistor or other subcircuit instance, kept as it is
    Device { name: String, nodes: Vec<String>, model: String, params: Vec<(String, f64)> },
    Resistor { name: String, a: String, b: String, ohms: f64 },
    Capacitor { name: String, a: String, b: String, farads: f64 },
    /// V line with a DC value; a 0 V source ties an absorbed port to its node
    VSource { name: String, plus: String, minus: String, volts: f64 },
}

impl Netlist {
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name.eq_ignore_ascii_case(name))
    }
}

impl Element {
    pub fn name(&self) -> &str {
        match self {
            Element::Device { name, .. }
            | Element::Resistor { name, .. }
            | Element::Capacitor { name, .. }
            | Element::VSource { name, .. } => name,
        }
    }

    /// A device parameter by case-insensitive key
    pub fn param(&self, key: &str) -> Option<f64> {
        match self {
            Element::Device { params, .. } => {
                params.iter().find(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| *v)
            }
            _ => None,
        }
    }
}

impl Subckt {
    pub fn devices(&self) -> impl Iterator<Item = &Element> {
        self.elements.iter().filter(|e| matches!(e, Element::Device { .. }))
    }
}
