use super::{Element, Netlist, Subckt};
use crate::quantity::{number, scale};
use anyhow::{anyhow, bail, Result};
use std::collections::{HashMap, HashSet};
use std::path::Path;

/// Reads a SPICE file. A garbled line fails with the file name and line number.
pub fn parse_file(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    parse_str(&text, &path.display().to_string())
}

/// Parses the text of an include file; `origin` names it in error messages.
pub fn parse_str(text: &str, origin: &str) -> Result<Netlist> {
    let (title, statements) = split_statements(text, origin)?;
    let mut netlist = Netlist { title, subckts: Vec::new(), top: Vec::new() };
    let mut top_scope = Scope::default();
    let mut open: Option<(Subckt, Scope, usize)> = None;
    let mut subckt_names = HashSet::new();

    for statement in &statements {
        let fail = |line: usize, reason: String| anyhow!("{origin}:{line}: {reason}");
        let first = &statement.words[0].text;
        let keyword = first.to_ascii_lowercase();

        if keyword.starts_with('.') {
            match keyword.as_str() {
                ".subckt" => {
                    if let Some((subckt, _, line)) = &open {
                        return Err(fail(statement.line, format!(".subckt inside .subckt {} of line {line}", subckt.name)));
                    }
                    let (subckt, scope) = subckt_header(statement).map_err(|(line, reason)| fail(line, reason))?;
                    if !subckt_names.insert(subckt.name.to_ascii_lowercase()) {
                        return Err(fail(statement.line, format!("duplicate subckt {}", subckt.name)));
                    }
                    open = Some((subckt, scope, statement.line));
                }
                ".ends" => {
                    let Some((subckt, _, _)) = open.take() else {
                        return Err(fail(statement.line, ".ends without .subckt".into()));
                    };
                    if let Some(word) = statement.words.get(1) {
                        if !word.text.eq_ignore_ascii_case(&subckt.name) {
                            return Err(fail(word.line, format!(".ends {} closes .subckt {}", word.text, subckt.name)));
                        }
                    }
                    if let Some(word) = statement.words.get(2) {
                        return Err(fail(word.line, format!("unexpected '{}' after .ends", word.text)));
                    }
                    netlist.subckts.push(subckt);
                }
                ".end" => break,
                _ => return Err(fail(statement.line, format!("unsupported control line {first}"))),
            }
            continue;
        }

        let (elements, scope) = match &mut open {
            Some((subckt, scope, _)) => (&mut subckt.elements, scope),
            None => (&mut netlist.top, &mut top_scope),
        };
        let element = element(statement, scope).map_err(|(line, reason)| fail(line, reason))?;
        if !scope.names.insert(element.name().to_ascii_lowercase()) {
            return Err(fail(statement.line, format!("duplicate element name {}", element.name())));
        }
        elements.push(element);
    }

    if let Some((subckt, _, line)) = open {
        bail!("{origin}:{line}: .subckt {} has no .ends", subckt.name);
    }
    Ok(netlist)
}

/// A SPICE number with an optional scale suffix (f p n u m k meg g t, and mil) and unit letters.
pub fn parse_value(word: &str) -> Option<f64> {
    let number = number(word)?;

    // scale suffix, then unit letters that carry no value
    if !number.rest.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    if number.rest.to_ascii_lowercase().starts_with("mil") {
        return number.value(-6).map(|value| value * 25.4).filter(|value| value.is_finite());
    }
    number.value(scale(number.rest).0)
}

// STATEMENTS

struct Word {
    text: String,
    line: usize,
}

struct Statement {
    line: usize,
    words: Vec<Word>,
}

/// Joins continuation lines and drops comments. Returns the first comment line as title.
fn split_statements(text: &str, origin: &str) -> Result<(Option<String>, Vec<Statement>)> {
    let mut title = None;
    let mut statements: Vec<Statement> = Vec::new();

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if let Some(comment) = trimmed.strip_prefix('*') {
            if title.is_none() {
                title = Some(comment.trim().to_string());
            }
            continue;
        }
        let body = strip_inline_comment(trimmed);
        let (continued, body) = match body.strip_prefix('+') {
            Some(rest) => (true, rest),
            None => (false, body),
        };
        let words = body.split_whitespace().map(|w| Word { text: w.to_string(), line });
        if continued {
            let Some(last) = statements.last_mut() else {
                bail!("{origin}:{line}: continuation line with no line before it");
            };
            last.words.extend(words);
        } else {
            let words: Vec<Word> = words.collect();
            if !words.is_empty() {
                statements.push(Statement { line, words });
            }
        }
    }

    for statement in &mut statements {
        statement.words = join_equals(std::mem::take(&mut statement.words));
    }
    Ok((title, statements))
}

/// Cuts a `$` or `;` comment that starts a word.
fn strip_inline_comment(line: &str) -> &str {
    let mut previous_blank = true;
    for (position, c) in line.char_indices() {
        if previous_blank && (c == '$' || c == ';') {
            return line[..position].trim_end();
        }
        previous_blank = c.is_whitespace();
    }
    line
}

/// Rejoins `key = value` written with blanks around the sign.
fn join_equals(words: Vec<Word>) -> Vec<Word> {
    let mut joined: Vec<Word> = Vec::with_capacity(words.len());
    for word in words {
        if let Some(last) = joined.last_mut() {
            let glue = word.text.starts_with('=') && !last.text.contains('=')
                || last.text.ends_with('=') && !word.text.contains('=');
            if glue {
                last.text.push_str(&word.text);
                continue;
            }
        }
        joined.push(word);
    }
    joined
}

// ELEMENTS

#[derive(Default)]
struct Scope {
    nodes: HashMap<String, String>, // lower case to first spelling
    names: HashSet<String>,
}

impl Scope {
    fn node(&mut self, spelling: &str) -> String {
        self.nodes.entry(spelling.to_ascii_lowercase()).or_insert_with(|| spelling.to_string()).clone()
    }
}

type LineError = (usize, String);

fn subckt_header(statement: &Statement) -> std::result::Result<(Subckt, Scope), LineError> {
    let Some(name) = statement.words.get(1) else {
        return Err((statement.line, ".subckt without a name".into()));
    };
    let mut scope = Scope::default();
    let mut ports = Vec::new();
    for word in &statement.words[2..] {
        if word.text.contains('=') || word.text.eq_ignore_ascii_case("params:") {
            return Err((word.line, format!("subckt parameter '{}' not supported", word.text)));
        }
        if scope.nodes.contains_key(&word.text.to_ascii_lowercase()) {
            return Err((word.line, format!("duplicate port {}", word.text)));
        }
        ports.push(scope.node(&word.text));
    }
    let subckt = Subckt { name: name.text.clone(), ports, elements: Vec::new() };
    Ok((subckt, scope))
}

fn element(statement: &Statement, scope: &mut Scope) -> std::result::Result<Element, LineError> {
    let words = &statement.words;
    let name = words[0].text.clone();
    let letter = name.chars().next().unwrap_or(' ').to_ascii_uppercase();
    let missing = |what: &str| (words.last().map_or(statement.line, |w| w.line), format!("{name}: missing {what}"));

    match letter {
        'X' | 'M' => {
            let plain = words[1..].iter().take_while(|w| !w.text.contains('=')).count();
            if plain == 0 {
                return Err(missing("model"));
            }
            let least_nodes = if letter == 'M' { 4 } else { 1 };
            if plain - 1 < least_nodes {
                return Err(missing("nodes"));
            }
            let nodes = words[1..plain].iter().map(|w| scope.node(&w.text)).collect();
            let model = words[plain].text.clone();
            let mut params = Vec::new();
            for word in &words[1 + plain..] {
                let Some((key, text)) = word.text.split_once('=') else {
                    return Err((word.line, format!("{name}: '{}' after the parameters", word.text)));
                };
                if key.is_empty() {
                    return Err((word.line, format!("{name}: parameter without a name in '{}'", word.text)));
                }
                if text.is_empty() {
                    return Err((word.line, format!("{name}: parameter {key} has no value")));
                }
                let value = parse_value(text)
                    .ok_or_else(|| (word.line, format!("{name}: value '{text}' of {key} does not parse")))?;
                params.push((key.to_string(), value));
            }
            Ok(Element::Device { name, nodes, model, params })
        }
        'R' | 'C' | 'V' => {
            if words.len() < 3 {
                return Err(missing("nodes"));
            }
            let a = scope.node(&words[1].text);
            let b = scope.node(&words[2].text);
            let mut rest = &words[3..];
            if letter == 'V' && rest.first().is_some_and(|w| w.text.eq_ignore_ascii_case("dc")) {
                rest = &rest[1..];
            }
            let Some(word) = rest.first() else {
                return Err(missing("value"));
            };
            let value = parse_value(&word.text)
                .ok_or_else(|| (word.line, format!("{name}: value '{}' does not parse", word.text)))?;
            if let Some(extra) = rest.get(1) {
                return Err((extra.line, format!("{name}: unexpected '{}' after the value", extra.text)));
            }
            Ok(match letter {
                'R' => Element::Resistor { name, a, b, ohms: value },
                'C' => Element::Capacitor { name, a, b, farads: value },
                _ => Element::VSource { name, plus: a, minus: b, volts: value },
            })
        }
        _ => Err((statement.line, format!("{name}: unsupported element letter '{letter}'"))),
    }
}

#[cfg(test)]
mod tests {
    use super::parse_value;

    #[test]
    fn values() {
        assert_eq!(parse_value("1.5U"), Some(1.5e-6));
        assert_eq!(parse_value("1MEG"), Some(1e6));
        assert_eq!(parse_value("10fF"), Some(10e-15));
        assert_eq!(parse_value("60.89999f"), Some(60.89999e-15));
        assert_eq!(parse_value("0.1626p"), Some(0.1626e-12));
        assert_eq!(parse_value("420.00n"), Some(4.2e-7));
        assert_eq!(parse_value("0.42u"), Some(4.2e-7));
        assert_eq!(parse_value("4.2e-07"), Some(4.2e-7));
        assert_eq!(parse_value("1m"), Some(1e-3));
        assert_eq!(parse_value("2k"), Some(2e3));
        assert_eq!(parse_value("-3.5"), Some(-3.5));
        assert_eq!(parse_value(".5"), Some(0.5));
        assert_eq!(parse_value("5V"), Some(5.0));
        assert_eq!(parse_value("1e-3u"), Some(1e-9));
    }

    #[test]
    fn garbled_values() {
        for word in ["", "u", "abc", "1e", "1e+", "1u5", "1.2.3", ".", "-", "1k!", "{w}", "1e999", "nan", "inf"] {
            assert_eq!(parse_value(word), None, "{word}");
        }
    }
}
