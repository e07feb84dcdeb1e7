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

/// Transistor models of the kit that take the layout allowance `pre_layout`
pub const ALLOWANCE_MODELS: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];

/// The instance parameter of the layout allowance
pub const PRE_LAYOUT: &str = "pre_layout";

impl Subckt {
    pub fn devices(&self) -> impl Iterator<Item = &Element> {
        self.elements.iter().filter(|e| matches!(e, Element::Device { .. }))
    }

    /// Writes `pre_layout` on every transistor, replacing any value it had, and returns the
    /// count. A device of another model fails, since its allowance is unknown.
    pub fn set_pre_layout(&mut self, value: u8) -> anyhow::Result<usize> {
        check_pre_layout(value)?;
        let mut count = 0;
        for element in &mut self.elements {
            let Element::Device { name, model, params, .. } = element else { continue };
            if !ALLOWANCE_MODELS.iter().any(|m| m.eq_ignore_ascii_case(model)) {
                anyhow::bail!("device {name} of {} is a {model}, which takes no {PRE_LAYOUT}", self.name);
            }
            params.retain(|(key, _)| !key.eq_ignore_ascii_case(PRE_LAYOUT));
            params.push((PRE_LAYOUT.to_string(), f64::from(value)));
            count += 1;
        }
        Ok(count)
    }

    /// The one `pre_layout` that every transistor carries. A transistor without it, two values,
    /// a value other than 0 or 1, or no transistor at all fails.
    pub fn pre_layout(&self) -> anyhow::Result<u8> {
        let mut found: Option<(u8, &str)> = None;
        for element in self.devices() {
            let Element::Device { name, model, .. } = element else { continue };
            if !ALLOWANCE_MODELS.iter().any(|m| m.eq_ignore_ascii_case(model)) {
                anyhow::bail!("device {name} of {} is a {model}, which takes no {PRE_LAYOUT}", self.name);
            }
            let value = match element.param(PRE_LAYOUT) {
                Some(v) if v == 0.0 => 0,
                Some(v) if v == 1.0 => 1,
                Some(v) => anyhow::bail!("device {name} of {} has {PRE_LAYOUT}={v}, not 0 or 1", self.name),
                None => anyhow::bail!("device {name} of {} has no {PRE_LAYOUT}; the netlist file must carry the layout allowance on every device line", self.name),
            };
            match found {
                Some((first, first_name)) if first != value => {
                    anyhow::bail!("{} mixes {PRE_LAYOUT}={first} ({first_name}) and {PRE_LAYOUT}={value} ({name})", self.name)
                }
                None => found = Some((value, name)),
                _ => {}
            }
        }
        found.map(|(value, _)| value).ok_or_else(|| anyhow::anyhow!("{} has no transistor", self.name))
    }
}

pub fn check_pre_layout(value: u8) -> anyhow::Result<()> {
    if value > 1 {
        anyhow::bail!("{PRE_LAYOUT} must be 0 or 1, not {value}");
    }
    Ok(())
}
