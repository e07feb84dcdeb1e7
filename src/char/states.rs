use crate::cell::Cell;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

// LIBERTY FUNCTIONS

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// Reads a Liberty function: ! and ' invert, ^ is xor, * & and a space are and, + and | are or
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokens(text)?;
        let mut parser = Parser { tokens: &tokens, at: 0 };
        let expr = parser.or()?;
        if parser.at != tokens.len() {
            bail!("unexpected {:?} in function \"{text}\"", tokens[parser.at]);
        }
        Ok(expr)
    }

    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => *levels.get(name).ok_or_else(|| anyhow!("no level for {name}"))?,
            Expr::Not(a) => !a.eval(levels)?,
            Expr::And(a, b) => a.eval(levels)? && b.eval(levels)?,
            Expr::Or(a, b) => a.eval(levels)? || b.eval(levels)?,
            Expr::Xor(a, b) => a.eval(levels)? ^ b.eval(levels)?,
        })
    }

    pub fn pins(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names.sort();
        names.dedup();
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => names.push(name.clone()),
            Expr::Not(a) => a.collect(names),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        match c {
            ' ' | '\t' => {
                chars.next();
                // juxtaposed operands are an and
                let joins = matches!(out.last(), Some(Token::Name(_)) | Some(Token::Close) | Some(Token::Postfix));
                while chars.peek().is_some_and(|c| *c == ' ' || *c == '\t') {
                    chars.next();
                }
                let next_starts = chars.peek().is_some_and(|c| c.is_alphanumeric() || *c == '_' || *c == '(' || *c == '!');
                if joins && next_starts {
                    out.push(Token::And);
                }
            }
            '!' => {
                chars.next();
                out.push(Token::Not);
            }
            '\'' => {
                chars.next();
                out.push(Token::Postfix);
            }
            '*' | '&' => {
                chars.next();
                out.push(Token::And);
            }
            '+' | '|' => {
                chars.next();
                out.push(Token::Or);
            }
            '^' => {
                chars.next();
                out.push(Token::Xor);
            }
            '(' => {
                chars.next();
                out.push(Token::Open);
            }
            ')' => {
                chars.next();
                out.push(Token::Close);
            }
            c if c.is_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek() {
                    if c.is_alphanumeric() || c == '_' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                out.push(Token::Name(name));
            }
            other => bail!("character {other:?} in function \"{text}\""),
        }
    }
    if out.is_empty() {
        bail!("empty function");
    }
    Ok(out)
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.peek().cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("unclosed parenthesis");
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                match name.as_str() {
                    "0" => Expr::Constant(false),
                    "1" => Expr::Constant(true),
                    _ if name.chars().next().is_some_and(|c| c.is_ascii_digit()) => bail!("{name} is neither a pin nor 0 or 1"),
                    _ => Expr::Pin(name),
                }
            }
            other => bail!("expected a pin, ! or ( but found {other:?}"),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

// SIDE STATES

/// One side state of a clock-to-Q bench: the pin that toggles between the two captures and the
/// levels at which the other synchronous inputs are held
#[derive(Debug, Clone, PartialEq)]
pub struct SideState {
    pub moving: String,
    /// the moving pin's level before the first capture; Q captures 1 at its other level
    pub rest_high: bool,
    pub levels: Vec<(String, bool)>,
}

impl SideState {
    /// Empty for a cell with one state, so its bench keys stay those of a plain flop
    pub fn label(&self) -> String {
        if self.levels.is_empty() && !self.rest_high {
            return String::new();
        }
        let held: Vec<String> = self.levels.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
        let sense = if self.rest_high { "!" } else { "" };
        format!("{sense}{}@{}", self.moving, held.join(","))
    }

    pub fn level(&self, pin: &str) -> Option<bool> {
        self.levels.iter().find(|(p, _)| p == pin).map(|(_, v)| *v)
    }

    /// Whether a Liberty `when` holds in this state at both captures
    pub fn meets(&self, when: &Expr) -> Result<bool> {
        let mut held: BTreeMap<String, bool> = self.levels.iter().cloned().collect();
        let mut both = true;
        for moving in [false, true] {
            held.insert(self.moving.clone(), moving);
            both &= when.eval(&held)?;
        }
        Ok(both)
    }
}

/// Clock-to-Q side states of a flop. Each data or scan-data pin in turn toggles, and every level of
/// the other synchronous inputs is kept at which next_state follows that pin. An asynchronous pin
/// stays deasserted. A scan enable is held, never toggled, because the states of the toggling data
/// pins already hold every level of the inputs at a capture. States that `when` excludes are dropped.
pub fn clock_states(cell: &Cell, when: Option<&str>) -> Result<Vec<SideState>> {
    let togglers: Vec<String> = cell.inputs().filter(|p| matches!(p.role.as_deref(), Some("data") | Some("scan_data"))).map(|p| p.name.clone()).collect();
    let when = when.map(Expr::parse).transpose()?;
    let mut states = Vec::new();
    for moving in &togglers {
        states.extend(moving_states(cell, moving, when.as_ref())?);
    }
    if states.is_empty() {
        bail!("{} has no side state in which a data pin moves Q", cell.name);
    }
    Ok(states)
}

/// Setup-hold side states of one synchronous input: the levels of the other synchronous inputs at
/// which it moves Q. A latch's data pin has one state with nothing held.
pub fn data_states(cell: &Cell, pin: &str) -> Result<Vec<SideState>> {
    if cell.kind == "latch" {
        if cell.state.data_in.as_deref().map(str::trim) != Some(pin) {
            bail!("{pin} is not the data_in pin of latch {}", cell.name);
        }
        return Ok(vec![SideState { moving: pin.to_string(), rest_high: false, levels: Vec::new() }]);
    }
    let states = moving_states(cell, pin, None)?;
    if states.is_empty() {
        bail!("{pin} of {} moves Q at no level of the other synchronous inputs", cell.name);
    }
    Ok(states)
}

/// The states of a flop in which `moving` changes next_state
fn moving_states(cell: &Cell, moving: &str, when: Option<&Expr>) -> Result<Vec<SideState>> {
    if cell.kind != "flop" {
        bail!("{} is a {}; side states of a synchronous input are taken for flops", cell.name, cell.kind);
    }
    let next_state = cell.state.next_state.as_deref().ok_or_else(|| anyhow!("{} has no next_state", cell.name))?;
    let function = Expr::parse(next_state)?;
    let synchronous: Vec<String> = cell
        .inputs()
        .filter(|p| matches!(p.role.as_deref(), Some("data") | Some("scan_data") | Some("scan_enable")))
        .map(|p| p.name.clone())
        .collect();
    for pin in function.pins() {
        if !synchronous.contains(&pin) {
            bail!("next_state \"{next_state}\" of {} names {pin}, which is no data, scan-data or scan-enable input", cell.name);
        }
    }
    if !synchronous.iter().any(|p| p == moving) {
        bail!("{moving} is no data, scan-data or scan-enable input of {}", cell.name);
    }

    let others: Vec<&String> = synchronous.iter().filter(|p| *p != moving).collect();
    let mut states = Vec::new();
    for combination in 0..(1u32 << others.len()) {
        let levels: Vec<(String, bool)> = others.iter().enumerate().map(|(k, p)| ((*p).clone(), combination >> k & 1 == 1)).collect();
        let mut assignment: BTreeMap<String, bool> = levels.iter().cloned().collect();
        assignment.insert(moving.to_string(), false);
        let low = function.eval(&assignment)?;
        assignment.insert(moving.to_string(), true);
        let high = function.eval(&assignment)?;
        if low == high {
            continue;
        }
        let state = SideState { moving: moving.to_string(), rest_high: low, levels };
        if let Some(when) = when {
            if !state.meets(when)? {
                continue;
            }
        }
        states.push(state);
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn cell(name: &str) -> Cell {
        Cell::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), name).unwrap()
    }

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    #[test]
    fn functions_read_as_liberty_writes_them() {
        let scan = Expr::parse("(SCE*SCD)+(!SCE*D)").unwrap();
        assert!(scan.eval(&levels(&[("SCE", true), ("SCD", true), ("D", false)])).unwrap());
        assert!(!scan.eval(&levels(&[("SCE", false), ("SCD", true), ("D", false)])).unwrap());
        assert_eq!(scan.pins(), ["D", "SCD", "SCE"]);
        let spaced = Expr::parse("A B' + C").unwrap();
        assert!(spaced.eval(&levels(&[("A", true), ("B", false), ("C", false)])).unwrap());
        assert!(!spaced.eval(&levels(&[("A", true), ("B", true), ("C", false)])).unwrap());
        let xor = Expr::parse("A ^ B & C").unwrap();
        assert!(xor.eval(&levels(&[("A", true), ("B", true), ("C", false)])).unwrap());
        assert_eq!(Expr::parse("!1").unwrap().eval(&BTreeMap::new()).unwrap(), false);
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "(A*B", "A*", "A $ B", "2", "A)"] {
            assert!(Expr::parse(text).is_err(), "{text:?}");
        }
        assert!(Expr::parse("A*B").unwrap().eval(&levels(&[("A", true)])).is_err());
    }

    #[test]
    fn plain_flop_has_one_state_without_a_label() {
        let states = clock_states(&cell("sg13g2_dfrbp_1"), None).unwrap();
        assert_eq!(states, [SideState { moving: "D".into(), rest_high: false, levels: vec![] }]);
        assert_eq!(states[0].label(), "");
    }

    #[test]
    fn scan_flop_states_follow_the_function() {
        let states = clock_states(&cell("sg13g2_sdfbbp_1"), None).unwrap();
        let labels: Vec<String> = states.iter().map(SideState::label).collect();
        assert_eq!(labels, ["D@SCD=0,SCE=0", "D@SCD=1,SCE=0", "SCD@D=0,SCE=1", "SCD@D=1,SCE=1"]);

        // D with SCE selecting SCD never moves Q, so no such state is planned
        assert!(!states.iter().any(|s| s.moving == "D" && s.level("SCE") == Some(true)));
        assert!(!states.iter().any(|s| s.moving == "SCD" && s.level("SCE") == Some(false)));
    }

    #[test]
    fn when_narrows_the_states() {
        let scan = cell("sg13g2_sdfbbp_1");
        let enabled = clock_states(&scan, Some("SCE")).unwrap();
        assert_eq!(enabled.iter().map(SideState::label).collect::<Vec<_>>(), ["SCD@D=0,SCE=1", "SCD@D=1,SCE=1"]);
        let shifted = clock_states(&scan, Some("!SCE&D")).unwrap_err().to_string();
        assert!(shifted.contains("no side state"), "{shifted}");
        assert!(clock_states(&scan, Some("SCE*")).is_err());
    }

    #[test]
    fn inverting_data_rests_high() {
        let mut flop = cell("sg13g2_dfrbp_1");
        flop.state.next_state = Some("!D".into());
        let states = clock_states(&flop, None).unwrap();
        assert!(states[0].rest_high);
        assert_eq!(states[0].label(), "!D@");

        flop.state.next_state = Some("D*RESET_B".into());
        assert!(clock_states(&flop, None).is_err());
        assert!(clock_states(&cell("sg13g2_dlhq_1"), None).is_err());
    }

    #[test]
    fn setup_states_of_each_synchronous_pin() {
        let scan = cell("sg13g2_sdfbbp_1");
        let labels = |pin: &str| data_states(&scan, pin).unwrap().iter().map(SideState::label).collect::<Vec<_>>();
        assert_eq!(labels("D"), ["D@SCD=0,SCE=0", "D@SCD=1,SCE=0"]);
        assert_eq!(labels("SCD"), ["SCD@D=0,SCE=1", "SCD@D=1,SCE=1"]);

        // the scan enable moves Q where D and SCD differ, rising with SCD high and falling with D high
        assert_eq!(labels("SCE"), ["!SCE@D=1,SCD=0", "SCE@D=0,SCD=1"]);
        assert_eq!(data_states(&scan, "SCE").unwrap().iter().map(|s| s.rest_high).collect::<Vec<_>>(), [true, false]);

        assert_eq!(data_states(&cell("sg13g2_dfrbp_1"), "D").unwrap(), [SideState { moving: "D".into(), rest_high: false, levels: vec![] }]);
        assert_eq!(data_states(&cell("sg13g2_dlhq_1"), "D").unwrap()[0].label(), "");
    }

    #[test]
    fn setup_states_refuse_other_pins() {
        let scan = cell("sg13g2_sdfbbp_1");
        for pin in ["RESET_B", "CLK", "Q", "X"] {
            assert!(data_states(&scan, pin).is_err(), "{pin}");
        }
        assert!(data_states(&cell("sg13g2_dlhq_1"), "GATE").is_err());
        let mut flop = cell("sg13g2_dfrbp_1");
        flop.state.next_state = Some("D+!D".into());
        assert!(data_states(&flop, "D").unwrap_err().to_string().contains("moves Q at no level"));
    }
}
