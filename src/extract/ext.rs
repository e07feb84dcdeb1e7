use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, BTreeSet};

// DEVICES AND NODES

#[derive(Debug, Clone, PartialEq)]
pub struct ExtDevice {
    pub model: String,
    /// lower left corner, in the file's units
    pub at: (i64, i64),
    pub gate: String,
    /// source and drain as Magic orders them
    pub terminals: Vec<String>,
    pub w: f64,
    pub l: f64,
}

/// What necrun reads of a flat Magic .ext file; capacitances in farads, lengths in metres
#[derive(Debug, Clone, PartialEq)]
pub struct Ext {
    /// the substrate node, which every file read gives
    pub substrate: Option<String>,
    /// capacitance of each node to the substrate
    pub nodes: BTreeMap<String, f64>,
    /// coupling of each pair of nodes, the pair in name order
    pub couplings: BTreeMap<(String, String), f64>,
    pub devices: Vec<ExtDevice>,
}

impl Ext {
    pub fn coupling(&self, a: &str, b: &str) -> f64 {
        self.couplings.get(&pair(a, b)).copied().unwrap_or(0.0)
    }
}

const IGNORED: [&str; 6] = ["tech", "timestamp", "version", "style", "parameters", "port"];

// READER

/// Words of one line; a quoted name is one word without its quotes, marked as quoted
fn words(line: &str) -> Result<Vec<(String, bool)>, String> {
    let mut words = Vec::new();
    let mut chars = line.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
            continue;
        }
        let mut word = String::new();
        if c == '"' {
            chars.next();
            loop {
                match chars.next() {
                    Some('"') => break,
                    Some(inner) => word.push(inner),
                    None => return Err("a quoted name is not closed".into()),
                }
            }
            words.push((word, true));
        } else {
            while let Some(&inner) = chars.peek() {
                if inner.is_whitespace() {
                    break;
                }
                word.push(inner);
                chars.next();
            }
            words.push((word, false));
        }
    }
    Ok(words)
}

fn number(word: Option<&String>, what: &str) -> Result<f64, String> {
    let word = word.ok_or_else(|| format!("no {what}"))?;
    word.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{what} '{word}' is no number"))
}

/// A node name as Magic writes it: quoted, not empty and without spaces
fn name_of(word: Option<&(String, bool)>) -> Option<&str> {
    let (name, quoted) = word?;
    (*quoted && !name.is_empty() && !name.contains(char::is_whitespace)).then_some(name.as_str())
}

pub(super) fn pair(a: &str, b: &str) -> (String, String) {
    if a <= b {
        (a.to_string(), b.to_string())
    } else {
        (b.to_string(), a.to_string())
    }
}

/// Reads `scale`, `node`, `substrate`, `cap` and `msubckt` device lines. Every other kind of line
/// that the file may hold (such as `use`, `merge`, `equiv` or `fet`) fails, and so do a node or cap
/// line before the one scale line, a file without a substrate line, a name that no node line
/// gives, and two nodes of one net (such as NET and NET#, or names that differ in case only).
pub fn parse_ext(text: &str, origin: &str) -> Result<Ext> {
    let has_scale = text.lines().any(|line| line.split_whitespace().next() == Some("scale"));
    let mut scale: Option<(f64, f64)> = None; // farads per capacitance unit, length scale
    let mut classes: Option<usize> = None;
    let mut substrate = None;
    let mut nodes = BTreeMap::new();
    let mut nets = BTreeSet::new(); // lower-case base names of the nodes
    let mut raw_caps: Vec<(usize, String, String, f64)> = Vec::new();
    let mut raw_devices: Vec<(usize, ExtDevice)> = Vec::new();

    for (index, line) in text.lines().enumerate() {
        let number_of_line = index + 1;
        let fail = |reason: String| anyhow!("{origin}:{number_of_line}: {reason}");
        let fail_at = |reason: &str| anyhow!("{origin}:{number_of_line}: {reason}: {}", line.trim());
        let before_scale = |keyword: &str| {
            let missing = if has_scale { "" } else { ", and no scale line follows" };
            fail_at(&format!("{keyword} before the scale line{missing}"))
        };
        let words = words(line).map_err(fail)?;
        let texts: Vec<String> = words.iter().map(|(word, _)| word.clone()).collect();
        let Some(keyword) = texts.first() else { continue };
        match keyword.as_str() {
            "scale" => {
                let cap_scale = number(texts.get(2), "capacitance scale").map_err(fail)?;
                let length_scale = number(texts.get(3), "length scale").map_err(fail)?;
                if cap_scale <= 0.0 || length_scale <= 0.0 || words.len() != 4 {
                    return Err(fail(format!("scale line '{line}' is not three positive numbers")));
                }
                if scale.replace((cap_scale * 1e-18, length_scale)).is_some() {
                    return Err(fail_at("second scale line"));
                }
            }
            "node" | "substrate" => {
                let (factor, _) = scale.ok_or_else(|| before_scale("node"))?;
                let capacitance = number(texts.get(3), "substrate capacitance").map_err(|reason| fail_at(&format!("node does not parse, {reason}")))?;
                let Some(name) = name_of(words.get(1)) else {
                    return Err(fail_at("node does not parse"));
                };
                let farads = capacitance * factor;
                if farads < 0.0 {
                    return Err(fail_at("negative substrate capacitance"));
                }
                let areas = words.len().saturating_sub(7);
                let counted = classes.is_none_or(|classes| areas == 2 * classes);
                if words.len() < 7 || !counted || texts[7..].iter().any(|word| word.parse::<f64>().is_err()) {
                    return Err(fail(format!("{keyword} line of {name} is garbled")));
                }
                if keyword == "substrate" && substrate.replace(name.to_string()).is_some() {
                    return Err(fail_at("second substrate line"));
                }
                if nodes.insert(name.to_string(), farads).is_some() {
                    return Err(fail(format!("node {name} is given twice")));
                }
                if !nets.insert(base_name(name).to_ascii_lowercase()) {
                    return Err(fail_at("second node of this name"));
                }
            }
            "cap" => {
                let (factor, _) = scale.ok_or_else(|| before_scale("cap"))?;
                let value = number(texts.get(3), "coupling capacitance").map_err(|reason| fail_at(&format!("cap does not parse, {reason}")))?;
                let (Some(a), Some(b), 4) = (name_of(words.get(1)), name_of(words.get(2)), words.len()) else {
                    return Err(fail_at("cap does not parse"));
                };
                let farads = value * factor;
                if farads < 0.0 {
                    return Err(fail_at("negative coupling"));
                }
                raw_caps.push((number_of_line, a.to_string(), b.to_string(), farads));
            }
            "resistclasses" => classes = Some(words.len() - 1),
            "device" => raw_devices.push((number_of_line, device_line(&texts).map_err(fail)?)),
            "equiv" | "killnode" => return Err(fail_at("node aliases are not handled")),
            known if IGNORED.contains(&known) => {}
            other => return Err(fail_at(&format!("unknown line, `{other}` lines are not read, so this file cannot be judged"))),
        }
    }

    if substrate.is_none() {
        bail!("{origin}: no substrate line");
    }
    let (_, length_scale) = scale.ok_or_else(|| anyhow!("{origin}: no scale line"))?;
    let metres = |value: f64| value * length_scale * 1e-8;

    let mut couplings: BTreeMap<(String, String), f64> = BTreeMap::new();
    for (line, a, b, farads) in raw_caps {
        for name in [&a, &b] {
            if !nodes.contains_key(name) {
                bail!("{origin}:{line}: cap line names {name}, which no node line gives");
            }
        }
        if a == b {
            bail!("{origin}:{line}: cap line joins {a} to itself");
        }
        *couplings.entry(pair(&a, &b)).or_insert(0.0) += farads;
    }
    let mut devices = Vec::new();
    for (line, mut device) in raw_devices {
        if !nodes.contains_key(&device.gate) {
            bail!("{origin}:{line}: the gate net {} of the {} at {} {} has no node line", device.gate, device.model, device.at.0, device.at.1);
        }
        if let Some(missing) = device.terminals.iter().find(|name| !nodes.contains_key(*name)) {
            bail!("{origin}:{line}: the terminal net {missing} of the {} at {} {} has no node line", device.model, device.at.0, device.at.1);
        }
        device.w = metres(device.w);
        device.l = metres(device.l);
        devices.push(device);
    }
    Ok(Ext { substrate, nodes, couplings, devices })
}

/// `device msubckt MODEL X0 Y0 X1 Y1 l=.. w=.. SUBSTRATE GATE LENGTH ATTRS TERM LENGTH ATTRS ...`,
/// with w and l still in the file's units
fn device_line(words: &[String]) -> Result<ExtDevice, String> {
    let class = words.get(1).ok_or("device line without a class")?;
    if class != "msubckt" {
        return Err(format!("device class {class} is not read"));
    }
    let model = words.get(2).ok_or("device line without a model")?.clone();
    let mut corner = [0i64; 4];
    for (k, value) in corner.iter_mut().enumerate() {
        let word = words.get(3 + k).ok_or("device line without its box")?;
        *value = word.parse().map_err(|_| format!("device box '{word}' is no whole number"))?;
    }
    let mut rest = &words[7.min(words.len())..];
    let mut w = None;
    let mut l = None;
    while let Some((word, after)) = rest.split_first() {
        let Some((key, value)) = word.split_once('=') else { break };
        let value: f64 = value.parse().map_err(|_| format!("device parameter '{word}' is no number"))?;
        match key {
            "w" => w = Some(value),
            "l" => l = Some(value),
            _ => {}
        }
        rest = after;
    }
    let (Some(w), Some(l)) = (w, l) else {
        return Err(format!("the {model} at {} {} gives no w and l", corner[0], corner[1]));
    };
    if !(w > 0.0 && l > 0.0) {
        return Err(format!("the {model} at {} {} has w={w} l={l}", corner[0], corner[1]));
    }
    let terminals = rest.get(1..).unwrap_or(&[]);
    if terminals.len() < 9 || terminals.len() % 3 != 0 {
        return Err(format!("the {model} at {} {} has no substrate, gate, source and drain", corner[0], corner[1]));
    }
    let names: Vec<String> = terminals.chunks(3).map(|chunk| chunk[0].clone()).collect();
    Ok(ExtDevice { model, at: (corner[0], corner[1]), gate: names[0].clone(), terminals: names[1..].to_vec(), w, l })
}

/// The net of a node name in Magic's form: NET, NET#, NET.tK or NET.nK
pub fn base_name(node: &str) -> String {
    let node = node.strip_suffix('#').unwrap_or(node);
    if let Some((net, suffix)) = node.rsplit_once('.') {
        let mut characters = suffix.chars();
        if matches!(characters.next(), Some('t' | 'n')) && !characters.as_str().is_empty() && characters.all(|c| c.is_ascii_digit()) {
            return net.to_string();
        }
    }
    node.to_string()
}

// EXTRESIST'S FILE

/// The capacitance that extresist gives each node in a .res.ext file, summed by node, in farads,
/// keyed in lower case
pub fn parse_res_ext(text: &str, origin: &str) -> Result<BTreeMap<String, (String, f64)>> {
    let mut shares: BTreeMap<String, (String, f64)> = BTreeMap::new();
    let mut scale = None;
    for (number, line) in text.lines().enumerate() {
        let fail = |reason: &str| anyhow!("{origin}:{}: {reason}: {}", number + 1, line.trim());
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(&keyword) = words.first() else { continue };
        match keyword {
            "scale" => scale = Some(scale_of(&words).ok_or_else(|| fail("scale does not parse"))?),
            "rnode" => {
                let factor = scale.ok_or_else(|| fail("rnode before the scale line"))?;
                let (Some(name), Some(value)) = (words.get(1).and_then(|w| quoted(w)), words.get(3).and_then(|w| number_of(w))) else {
                    return Err(fail("rnode does not parse"));
                };
                let entry = shares.entry(name.to_ascii_lowercase()).or_insert_with(|| (name.to_string(), 0.0));
                entry.1 += value * factor;
            }
            "killnode" | "resist" | "device" | "fet" | "attr" => {}
            _ => return Err(fail("unknown line")),
        }
    }
    if scale.is_none() {
        bail!("{origin}: no scale line");
    }
    Ok(shares)
}

/// Attofarads per unit of a `scale rscale cscale lscale` line, as farads
fn scale_of(words: &[&str]) -> Option<f64> {
    let [_, _, capacitance, _] = words else { return None };
    let value = number_of(capacitance)?;
    (value > 0.0).then_some(value * 1e-18)
}

fn number_of(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|v| v.is_finite())
}

fn quoted(word: &str) -> Option<&str> {
    word.strip_prefix('"')?.strip_suffix('"').filter(|name| !name.is_empty())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
    }

    fn fails(text: &str, reason: &str) {
        let message = format!("{:#}", parse_ext(text, "case").unwrap_err());
        assert!(message.contains(reason), "'{message}' does not name '{reason}'");
    }

    #[test]
    fn both_kinds_of_file_read() {
        let short = parse_ext(&case("allowance_short.ext"), "allowance_short.ext").unwrap();
        assert_eq!(short.substrate.as_deref(), Some("VSS"));
        assert!(short.nodes.contains_key("VSS"));
        assert!((short.coupling("Y", "A") - 40e-18).abs() < 1e-24);
        let coupling = parse_ext(&case("capcheck_coupling.ext"), "capcheck_coupling.ext").unwrap();
        assert!(coupling.devices.is_empty());
        assert!((coupling.coupling("a_9_9#", "Y") - 5e-15).abs() < 1e-21);
    }

    #[test]
    fn one_scale_line_before_every_node() {
        let text = case("allowance_short.ext");
        let late = text.replace("scale 1000 1 0.5\n", "").replace("cap \"A\" \"Y\" 40\n", "cap \"A\" \"Y\" 40\nscale 1000 1 0.5\n");
        fails(&late, "case:12: node before the scale line: node \"A\"");
        fails(&text.replace("scale 1000 1 0.5\n", "scale 1000 1 0.5\nscale 1000 1 0.5\n"), "case:6: second scale line");
        fails(&text.replace("scale 1000 1 0.5\n", ""), "node before the scale line, and no scale line follows");
    }

    #[test]
    fn two_nodes_of_one_net_fail() {
        let text = case("capcheck_coupling.ext");
        fails(&text.replace("node \"A\" 0 0 1 1 p", "node \"Y#\" 0 0 1 1 p"), "case:7: second node of this name");
        fails(&text.replace("node \"A\" 0 0 1 1 p", "node \"y\" 0 0 1 1 p"), "case:7: second node of this name");
        fails(&text.replace("node \"A\" 0 0 1 1 p", "node \"Y\" 0 0 1 1 p"), "case:7: node Y is given twice");
        fails(&text.replace("node \"A\" 0 0 1 1 p", "substrate \"A\" 0 0 1 1 p"), "case:9: second substrate line");
    }

    #[test]
    fn lines_of_one_reader_fail_in_every_file() {
        let text = case("capcheck_coupling.ext");
        fails(&format!("{text}fet nfet 0 0 1 1 4 4 \"VSS\" \"A\" 2 0 \"Y\" 2 0\n"), "case:12: unknown line, `fet` lines are not read");
        fails(&format!("{text}attr \"A\" 0 0 0 0 m1 \"x\"\n"), "case:12: unknown line, `attr` lines are not read");
        fails(&text.replace("cap \"a_9_9#\" \"Y\" 5000", "cap \"a_9_9#\" \"Z\" 5000"), "case:11: cap line names Z, which no node line gives");
        fails(&text.replace("cap \"a_9_9#\" \"Y\" 5000", "cap \"Y\" \"Y\" 5000"), "case:11: cap line joins Y to itself");
        fails(&text.replace("node \"Y\" 5 4000 20 20 m1", "node Y 5 4000 20 20 m1"), "case:6: node does not parse");
        fails(&text.replace("substrate \"VSS\" 0 0 0 -5 m1", "substrate \"VSS\" 0 -1 0 -5 m1"), "case:9: negative substrate capacitance");
        fails(&text.replace("substrate \"VSS\" 0 0 0 -5 m1", "substrate \"VSS\" 0 0 0 -5"), "case:9: substrate line of VSS is garbled");
    }
}
