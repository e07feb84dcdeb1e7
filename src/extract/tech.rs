use crate::kit::Kit;
use anyhow::{anyhow, bail, Context, Result};
use std::ops::Range;
use std::path::{Path, PathBuf};

/// The extract section of the kit's Magic tech
pub const EXTRACT_TECH: &str = "ihp-sg13g2-extract.tech";

/// Variant sets of the extract style that carry capacitance, each with its own metal1 sidewall rule
pub const SIDEWALL_VARIANTS: [&str; 3] = ["()", "(hrhc),(lrhc)", "(hrlc),(lrlc)"];

/// The kit's rc file as the copy of the tech loads it; the copy relies on this line
const TECH_LOAD: &str = "tech load [file dirname [file normalize [info script]]]/ihp-sg13g2.tech";

// SIDEWALL RULE

/// A `defaultsidewall allm1 metal1 A B` rule: coupling per um is A / (spacing + B)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sidewall {
    pub coefficient: f64, // aF/um
    pub offset: f64,      // um
}

impl Sidewall {
    /// Coupling per um as the rule is written, aF/um
    pub fn coupling(&self, spacing: f64) -> f64 {
        self.coefficient / (spacing + self.offset)
    }

    /// Coupling per um with the offset cut toward zero to whole lambda (0.01 um), aF/um.
    /// Magic 8.3 extracts every variant of the kit as if -0.056 to -0.058 were -0.05.
    pub fn coupling_in_lambda(&self, spacing: f64) -> f64 {
        self.coefficient / (spacing + (self.offset * 100.0).trunc() / 100.0)
    }
}

struct RuleLine {
    variants: String,
    sidewall: Sidewall,
    coefficient: Range<usize>, // bytes of A in the text
}

/// The metal1 sidewall rules of the extract tech, one for each of [`SIDEWALL_VARIANTS`] in that
/// order. A rule line that does not read as `defaultsidewall allm1 metal1 A B`, a missing or
/// repeated rule, or a rule in another variant set fails.
pub fn sidewall_rules(text: &str) -> Result<Vec<(String, Sidewall)>> {
    Ok(rule_lines(text)?.into_iter().map(|line| (line.variants, line.sidewall)).collect())
}

/// The nominal poly sidewall rule, `defaultsidewall allpoly active A B` under `variants ()`. A rule
/// line that reads otherwise, or no rule or two, fails.
pub fn poly_sidewall_rule(text: &str) -> Result<Sidewall> {
    let mut variants = String::from("*");
    let mut found = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&"variants") => variants = words[1..].join(""),
            Some(&"defaultsidewall") if variants == "()" && words.get(1) == Some(&"allpoly") => {
                let rule = match words[..] {
                    [_, "allpoly", "active", a, b] => parse_number(a).zip(parse_number(b)).filter(|(a, _)| *a > 0.0),
                    _ => None,
                };
                let Some((coefficient, offset)) = rule else {
                    bail!("line {}: the poly sidewall rule does not read as `defaultsidewall allpoly active A B` with A positive: {}", number + 1, line.trim());
                };
                found.push(Sidewall { coefficient, offset });
            }
            _ => {}
        }
    }
    match found[..] {
        [rule] => Ok(rule),
        [] => bail!("no poly sidewall rule in the variants ()"),
        _ => bail!("{} poly sidewall rules in the variants (), one was expected", found.len()),
    }
}


fn rule_lines(text: &str) -> Result<Vec<RuleLine>> {
    let mut found: Vec<RuleLine> = Vec::new();
    let mut variants = String::from("*");
    let mut start = 0;
    for (number, line) in text.split_inclusive('\n').enumerate() {
        let here = start;
        start += line.len();
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&"variants") => variants = words[1..].join(""),
            Some(&"defaultsidewall") if words.get(1) == Some(&"allm1") || words.get(2) == Some(&"metal1") => {
                let [_, "allm1", "metal1", coefficient, offset] = words[..] else {
                    bail!("line {}: the metal1 sidewall rule does not read as `defaultsidewall allm1 metal1 A B`: {}", number + 1, line.trim());
                };
                let (Some(a), Some(b)) = (parse_number(coefficient), parse_number(offset)) else {
                    bail!("line {}: the metal1 sidewall rule has no numbers A and B: {}", number + 1, line.trim());
                };
                if a <= 0.0 {
                    bail!("line {}: the metal1 sidewall coefficient {coefficient} is not positive", number + 1);
                }
                let coefficient = word_ranges(line)[3].clone();
                found.push(RuleLine { variants: variants.clone(), sidewall: Sidewall { coefficient: a, offset: b }, coefficient: here + coefficient.start..here + coefficient.end });
            }
            _ => {}
        }
    }

    let mut ordered = Vec::new();
    for expected in SIDEWALL_VARIANTS {
        let mut matching: Vec<RuleLine> = Vec::new();
        let mut rest = Vec::new();
        for line in found {
            if line.variants == expected {
                matching.push(line);
            } else {
                rest.push(line);
            }
        }
        found = rest;
        match matching.len() {
            1 => ordered.push(matching.remove(0)),
            0 => bail!("no metal1 sidewall rule in the variants {expected}"),
            count => bail!("{count} metal1 sidewall rules in the variants {expected}, one was expected"),
        }
    }
    if let Some(stray) = found.first() {
        bail!("a metal1 sidewall rule in the variants {}, which is not one of {}", stray.variants, SIDEWALL_VARIANTS.join(" "));
    }
    Ok(ordered)
}

/// The extract tech with the coefficient A of every metal1 sidewall rule multiplied by `factor`;
/// every other byte stays
pub fn scale_sidewall(text: &str, factor: f64) -> Result<String> {
    check_factor(factor)?;
    let mut lines = rule_lines(text)?;
    lines.sort_by_key(|line| line.coefficient.start);
    let mut scaled = String::with_capacity(text.len());
    let mut done = 0;
    for line in &lines {
        let value = line.sidewall.coefficient * factor;
        let written = format_coefficient(value);
        if (written.parse::<f64>()? - value).abs() > 1e-6 * value {
            bail!("the scaled coefficient {value} does not fit in six decimals");
        }
        scaled.push_str(&text[done..line.coefficient.start]);
        scaled.push_str(&written);
        done = line.coefficient.end;
    }
    scaled.push_str(&text[done..]);
    if lines.len() != SIDEWALL_VARIANTS.len() {
        bail!("{} metal1 sidewall rules were scaled, {} were expected", lines.len(), SIDEWALL_VARIANTS.len());
    }
    Ok(scaled)
}

fn check_factor(factor: f64) -> Result<()> {
    if !factor.is_finite() || factor <= 0.0 {
        bail!("the metal1 sidewall scale must be a positive number, not {factor}");
    }
    Ok(())
}

/// Six decimals at most, without trailing zeros
fn format_coefficient(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Byte ranges of the words of a line
fn word_ranges(line: &str) -> Vec<Range<usize>> {
    let mut ranges = Vec::new();
    let mut start = None;
    for (index, c) in line.char_indices() {
        match (c.is_whitespace(), start) {
            (true, Some(begin)) => {
                ranges.push(begin..index);
                start = None;
            }
            (false, None) => start = Some(index),
            _ => {}
        }
    }
    if let Some(begin) = start {
        ranges.push(begin..line.len());
    }
    ranges
}

pub(super) fn parse_number(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|v| v.is_finite())
}

// TECH COPY

/// The rc file for an extraction: the kit's own, or with `scale` a copy of the kit's Magic
/// tech in `folder` whose metal1 sidewall rules are scaled
pub fn magicrc(kit: &Kit, scale: Option<f64>, folder: &Path) -> Result<PathBuf> {
    match scale {
        None => Ok(kit.magicrc()),
        Some(factor) => write_scaled_tech(kit, factor, folder),
    }
}

/// Copies the kit's Magic tech folder into `folder`, scales the metal1 sidewall rules of the
/// extract tech by `factor` and returns an rc file that prints the factor into Magic's log and
/// then reads the copied rc file of the kit
pub fn write_scaled_tech(kit: &Kit, factor: f64, folder: &Path) -> Result<PathBuf> {
    check_factor(factor)?;
    let kit_rc = kit.magicrc();
    let source = kit_rc.parent().ok_or_else(|| anyhow!("{} has no folder", kit_rc.display()))?;
    let rc_text = std::fs::read_to_string(&kit_rc).with_context(|| format!("cannot read the kit's Magic rc file {}", kit_rc.display()))?;
    if !rc_text.lines().any(|line| line.trim() == TECH_LOAD) {
        bail!("the kit's Magic rc file {} has no line `{TECH_LOAD}`, so a copy would not load the copied tech", kit_rc.display());
    }
    let extract_path = source.join(EXTRACT_TECH);
    let extract_text = std::fs::read_to_string(&extract_path).with_context(|| format!("cannot read {}", extract_path.display()))?;
    let scaled = scale_sidewall(&extract_text, factor).with_context(|| format!("{}", extract_path.display()))?;

    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    copy_folder(source, folder)?;
    std::fs::write(folder.join(EXTRACT_TECH), scaled).with_context(|| format!("writing {}", folder.join(EXTRACT_TECH).display()))?;

    let rc_name = kit_rc.file_name().expect("the rc file has a name").to_string_lossy();
    let rc = folder.join("necrun.magicrc");
    let text = format!(
        "puts stdout \"necrun: metal1 sidewall coupling of the kit scaled by {factor} for a sensitivity run\"\n\
         source [file join [file dirname [file normalize [info script]]] {rc_name}]\n"
    );
    std::fs::write(&rc, text).with_context(|| format!("writing {}", rc.display()))?;
    Ok(rc)
}

fn copy_folder(from: &Path, to: &Path) -> Result<()> {
    std::fs::create_dir_all(to).with_context(|| format!("creating {}", to.display()))?;
    let mut entries: Vec<_> = std::fs::read_dir(from)
        .with_context(|| format!("cannot read {}", from.display()))?
        .collect::<std::io::Result<_>>()
        .with_context(|| format!("cannot read {}", from.display()))?;
    entries.sort_by_key(|entry| entry.file_name());
    for entry in entries {
        let path = entry.path();
        let target = to.join(entry.file_name());
        if path.is_dir() {
            copy_folder(&path, &target)?;
        } else {
            std::fs::copy(&path, &target).with_context(|| format!("copying {}", path.display()))?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn coefficient_format() {
        assert_eq!(format_coefficient(14.3675), "14.3675");
        assert_eq!(format_coefficient(28.735 * 1.1), "31.6085");
        assert_eq!(format_coefficient(57.47), "57.47");
        assert_eq!(format_coefficient(2.0), "2");
    }

    #[test]
    fn factor_must_be_positive() {
        for factor in [0.0, -0.5, f64::NAN, f64::INFINITY] {
            assert!(check_factor(factor).is_err(), "{factor}");
        }
        assert!(check_factor(1e-3).is_ok());
    }
}
