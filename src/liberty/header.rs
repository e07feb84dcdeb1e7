use super::Header;
use anyhow::{anyhow, bail, Context, Result};
use liberty_db::{DefaultCtx, Library};
use std::path::Path;

pub const KIT_DELAY_TEMPLATE: &str = "TIMING_DELAY_7x7ds1";
pub const KIT_CONSTRAINT_TEMPLATE: &str = "CONSTRAINT_4x4";

const DELAY_VARIABLES: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];
const CONSTRAINT_VARIABLES: [&str; 2] = ["constrained_pin_transition", "related_pin_transition"];

/// Attributes that liberty-db fills with a default when absent, so their presence is checked in the text
const DEFAULTED: [&str; 13] = [
    "time_unit",
    "voltage_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "capacitive_load_unit",
    "current_unit",
];

/// The header of a kit Liberty with the kit's delay and constraint templates
pub fn read_header(path: &Path) -> Result<Header> {
    read_header_with(path, KIT_DELAY_TEMPLATE, KIT_CONSTRAINT_TEMPLATE)
}

/// The header of any Liberty, with the grids of two named templates. Nothing is read from a cell.
pub fn read_header_with(path: &Path, delay_template: &str, constraint_template: &str) -> Result<Header> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = Library::<DefaultCtx>::parse_lib(&text, None)
        .map_err(|error| anyhow!("{}: Liberty does not parse: {error}", path.display()))?;
    header_of(&library, &text, delay_template, constraint_template).with_context(|| format!("{}", path.display()))
}

fn header_of(library: &Library<DefaultCtx>, text: &str, delay_template: &str, constraint_template: &str) -> Result<Header> {
    let present = top_level_attributes(text)?;
    for name in DEFAULTED {
        if !present.iter().any(|p| p == name) {
            bail!("library attribute {name} is missing");
        }
    }
    for name in DEFAULTED.iter().chain(&["nom_voltage", "nom_temperature", "nom_process", "default_max_transition"]) {
        if library.attributes.contains_key(*name) {
            bail!("library attribute {name} is unreadable");
        }
    }
    let required = |name: &str, value: Option<f64>| value.ok_or_else(|| anyhow!("library attribute {name} is missing"));

    let name = library.name.first().cloned().ok_or_else(|| anyhow!("library has no name"))?;
    let cap_unit = library.capacitive_load_unit.as_ref().ok_or_else(|| anyhow!("library attribute capacitive_load_unit is missing"))?;
    let current_unit = library.current_unit.as_ref().ok_or_else(|| anyhow!("library attribute current_unit is missing"))?;
    let (delay_index_1, delay_index_2) = template_grid(library, delay_template, DELAY_VARIABLES)?;
    let (constraint_index_1, constraint_index_2) = template_grid(library, constraint_template, CONSTRAINT_VARIABLES)?;

    Ok(Header {
        library: name,
        time_unit_s: library.time_unit.value(),
        cap_unit_f: cap_unit.value(),
        voltage_unit_v: library.voltage_unit.value(),
        current_unit_a: current_unit.value(),
        nom_voltage: required("nom_voltage", library.nom_voltage)?,
        nom_temperature: required("nom_temperature", library.nom_temperature)?,
        nom_process: required("nom_process", library.nom_process)?,
        input_threshold_pct_rise: library.input_threshold_pct_rise,
        input_threshold_pct_fall: library.input_threshold_pct_fall,
        output_threshold_pct_rise: library.output_threshold_pct_rise,
        output_threshold_pct_fall: library.output_threshold_pct_fall,
        slew_lower_threshold_pct_rise: library.slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall: library.slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise: library.slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall: library.slew_upper_threshold_pct_fall,
        slew_derate_from_library: library.slew_derate_from_library,
        delay_index_1,
        delay_index_2,
        constraint_index_1,
        constraint_index_2,
        default_max_transition: required("default_max_transition", library.default_max_transition)?,
    })
}

fn template_grid(library: &Library<DefaultCtx>, name: &str, variables: [&str; 2]) -> Result<(Vec<f64>, Vec<f64>)> {
    let template = library
        .lu_table_template
        .iter()
        .find(|t| t.name == name)
        .ok_or_else(|| anyhow!("lu_table_template {name} is missing"))?;
    if let Some(key) = template.attributes.keys().next() {
        bail!("lu_table_template {name} has an unreadable {key}");
    }
    let found = [
        template.variable_1.as_ref().map(|v| v.to_string()),
        template.variable_2.as_ref().map(|v| v.to_string()),
    ];
    for (k, (found, wanted)) in found.iter().zip(variables).enumerate() {
        if found.as_deref() != Some(wanted) {
            bail!("lu_table_template {name} has variable_{} {:?}, not {wanted}", k + 1, found.as_deref().unwrap_or("(none)"));
        }
    }
    let index_1 = template.index_1.clone().filter(|i| !i.is_empty()).ok_or_else(|| anyhow!("lu_table_template {name} has no index_1"))?;
    let index_2 = template.index_2.clone().filter(|i| !i.is_empty()).ok_or_else(|| anyhow!("lu_table_template {name} has no index_2"))?;
    for (axis, index) in [("index_1", &index_1), ("index_2", &index_2)] {
        if index.windows(2).any(|w| w[1] <= w[0]) || index.iter().any(|v| !v.is_finite()) {
            bail!("lu_table_template {name} has an {axis} that does not rise strictly");
        }
    }
    Ok((index_1, index_2))
}

/// Names of the simple and complex attributes directly inside the library group
fn top_level_attributes(text: &str) -> Result<Vec<String>> {
    let text = strip_comments(text);
    let mut depth = 0usize;
    let mut names = Vec::new();
    let mut statement = String::new();
    for ch in text.chars() {
        match ch {
            '{' => {
                depth += 1;
                statement.clear();
            }
            '}' => {
                depth = depth.checked_sub(1).ok_or_else(|| anyhow!("unbalanced braces"))?;
                statement.clear();
            }
            ';' => {
                if depth == 1 {
                    let word: String = statement.trim_start().chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
                    if !word.is_empty() {
                        names.push(word);
                    }
                }
                statement.clear();
            }
            _ => statement.push(ch),
        }
    }
    if depth != 0 {
        bail!("unbalanced braces");
    }
    Ok(names)
}

fn strip_comments(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("/*") {
        out.push_str(&rest[..start]);
        match rest[start + 2..].find("*/") {
            Some(end) => rest = &rest[start + 2 + end + 2..],
            None => {
                rest = "";
            }
        }
    }
    out.push_str(rest);
    out
}

/// Cell area in um2 from `SIZE W BY H` of its MACRO
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read {}", lef.display()))?;
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if inside && *name == cell => break,
            ["SIZE", width, "BY", height, ..] if inside => {
                let parse = |s: &str| s.trim_end_matches(';').parse::<f64>().ok().filter(|v| v.is_finite() && *v > 0.0);
                return match (parse(width), parse(height)) {
                    (Some(w), Some(h)) => Ok(w * h),
                    _ => bail!("{} line {}: macro {cell} has an unreadable SIZE: {}", lef.display(), number + 1, line.trim()),
                };
            }
            _ => {}
        }
    }
    if text.lines().any(|l| l.split_whitespace().collect::<Vec<_>>().as_slice().starts_with(&["MACRO", cell])) {
        bail!("{}: macro {cell} has no SIZE", lef.display());
    }
    bail!("{}: no macro {cell}", lef.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn top_level_names_skip_groups_and_comments() {
        let text = "/* a : 1; { */ library (x) { a : 1; b (1, pf); g (y) { c : 2; } d : \"x\"; }";
        assert_eq!(top_level_attributes(text).unwrap(), ["a", "b", "d"]);
    }

    #[test]
    fn unbalanced_braces_fail() {
        assert!(top_level_attributes("library (x) { a : 1; ").is_err());
        assert!(top_level_attributes("library (x) { a : 1; }}").is_err());
    }
}
