//! Numbers with SPICE scale factors, in netlists and in the quantities given to necrun.

use anyhow::{bail, Result};

/// SPICE scale factors; MEG comes before M, which is milli
const SCALES: [(&str, i32); 9] = [("meg", 6), ("t", 12), ("g", 9), ("k", 3), ("m", -3), ("u", -6), ("n", -9), ("p", -12), ("f", -15)];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Unit {
    Time,
    Capacitance,
    Resistance,
}

impl Unit {
    /// Letters after the scale factor, lower case
    fn letters(self) -> &'static str {
        match self {
            Unit::Time => "s",
            Unit::Capacitance => "f",
            Unit::Resistance => "",
        }
    }

    fn noun(self) -> &'static str {
        match self {
            Unit::Time => "time",
            Unit::Capacitance => "capacitance",
            Unit::Resistance => "resistance",
        }
    }

    fn example(self) -> &'static str {
        match self {
            Unit::Time => "8ps",
            Unit::Capacitance => "0.3pF",
            Unit::Resistance => "100 or 1k",
        }
    }
}

/// A number in SPICE's form: mantissa, decimal exponent and what follows them
pub(crate) struct Number<'a> {
    mantissa: &'a str,
    exponent: i32,
    pub rest: &'a str,
}

impl Number<'_> {
    /// The value at a further power of ten, read as one decimal number so 0.42u is exactly 0.42e-6
    pub fn value(&self, power: i32) -> Option<f64> {
        let value: f64 = format!("{}e{}", self.mantissa, self.exponent.checked_add(power)?).parse().ok()?;
        value.is_finite().then_some(value)
    }
}

pub(crate) fn number(word: &str) -> Option<Number<'_>> {
    let bytes = word.as_bytes();
    let mut end = 0;
    if matches!(bytes.first(), Some(b'+' | b'-')) {
        end = 1;
    }
    let digits_start = end;
    while end < bytes.len() && bytes[end].is_ascii_digit() {
        end += 1;
    }
    let mut digit_count = end - digits_start;
    if end < bytes.len() && bytes[end] == b'.' {
        end += 1;
        let fraction_start = end;
        while end < bytes.len() && bytes[end].is_ascii_digit() {
            end += 1;
        }
        digit_count += end - fraction_start;
    }
    if digit_count == 0 {
        return None;
    }
    let mantissa = &word[..end];

    // 'e' must be followed by digits, so "1e" and "1e+" are rejected
    let mut exponent: i32 = 0;
    if end < bytes.len() && matches!(bytes[end], b'e' | b'E') {
        let mut cursor = end + 1;
        if cursor < bytes.len() && matches!(bytes[cursor], b'+' | b'-') {
            cursor += 1;
        }
        let exponent_digits = cursor;
        while cursor < bytes.len() && bytes[cursor].is_ascii_digit() {
            cursor += 1;
        }
        if cursor == exponent_digits {
            return None;
        }
        exponent = word[end + 1..cursor].parse().ok()?;
        end = cursor;
    }
    Some(Number { mantissa, exponent, rest: &word[end..] })
}

/// The scale factor that starts `rest`: its power of ten and its length
pub(crate) fn scale(rest: &str) -> (i32, usize) {
    let lower = rest.to_ascii_lowercase();
    SCALES.iter().find(|(letters, _)| lower.starts_with(letters)).map_or((0, 0), |&(letters, power)| (power, letters.len()))
}

/// A time, capacitance or resistance given to necrun, in seconds, farads or ohms. `what` names
/// the option or setting in messages.
pub fn quantity(what: &str, text: &str, unit: Unit) -> Result<f64> {
    let trimmed = text.trim();
    let Some(number) = number(trimmed) else {
        bail!("{what} '{text}' is not a {}: it must be a number with an optional SPICE scale factor, for example {}", unit.noun(), unit.example());
    };
    let (power, length) = scale(number.rest);
    let letters = &number.rest[length..];
    if !(letters.is_empty() || letters.eq_ignore_ascii_case(unit.letters())) {
        let expected = match unit {
            Unit::Resistance => "nothing".to_string(),
            _ => format!("only {}", unit.letters().to_ascii_uppercase()),
        };
        bail!("{what} '{text}' is not a {}: after the number and its scale factor {expected} may follow, not '{letters}'", unit.noun());
    }

    // a bare 8 would be 8 s or 8 F, never what was meant
    if unit != Unit::Resistance && number.rest.is_empty() {
        bail!("{what} '{text}' must carry its unit or a scale factor, for example {}", unit.example());
    }
    match number.value(power) {
        Some(value) => Ok(value),
        None => bail!("{what} '{text}' is out of range"),
    }
}

/// A crunch time: a positive time
pub fn tau(what: &str, text: &str) -> Result<f64> {
    let seconds = quantity(what, text, Unit::Time)?;
    check_tau(seconds).map_err(|error| anyhow::anyhow!("{what} '{text}': {error}"))?;
    Ok(seconds)
}

pub fn check_tau(seconds: f64) -> Result<()> {
    if !(seconds.is_finite() && seconds > 0.0) {
        bail!("tau must be a positive time, not {} ps", ps(seconds));
    }
    Ok(())
}

/// Seconds in ps, to 6 decimals without trailing zeros
pub fn ps(seconds: f64) -> String {
    let text = format!("{:.6}", seconds * 1e12);
    let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.') } else { &text };
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs()
    }

    #[test]
    fn times() {
        for (text, seconds) in [
            ("8ps", 8e-12),
            ("8PS", 8e-12),
            ("1.35ps", 1.35e-12),
            ("2ns", 2e-9),
            ("10fs", 10e-15),
            ("3us", 3e-6),
            ("8ms", 8e-3),
            ("8Ms", 8e-3),
            ("8p", 8e-12),
            ("2N", 2e-9),
            ("8megs", 8e6),
            ("1ks", 1e3),
            ("1gs", 1e9),
            ("1ts", 1e12),
            ("2s", 2.0),
            ("4e-12s", 4e-12),
            ("0.5e3ps", 0.5e-9),
            (" 8ps ", 8e-12),
            ("-1ps", -1e-12),
        ] {
            let value = quantity("--tau", text, Unit::Time).unwrap_or_else(|e| panic!("{text}: {e}"));
            assert!(close(value, seconds), "{text}: {value}");
        }
    }

    #[test]
    fn capacitances_and_resistances() {
        assert!(close(quantity("load", "0.3pF", Unit::Capacitance).unwrap(), 0.3e-12));
        assert!(close(quantity("load", "23.4fF", Unit::Capacitance).unwrap(), 23.4e-15));
        assert!(close(quantity("load", "1mf", Unit::Capacitance).unwrap(), 1e-3));
        assert!(close(quantity("load", "1f", Unit::Capacitance).unwrap(), 1e-15));
        assert!(close(quantity("load", "1F", Unit::Capacitance).unwrap(), 1e-15));
        assert!(close(quantity("load", "0.3p", Unit::Capacitance).unwrap(), 0.3e-12));
        assert!(close(quantity("--rd", "100", Unit::Resistance).unwrap(), 100.0));
        assert!(close(quantity("--rd", "1k", Unit::Resistance).unwrap(), 1e3));
        assert!(close(quantity("--rd", "2MEG", Unit::Resistance).unwrap(), 2e6));
        assert!(close(quantity("--rd", "1.5e2", Unit::Resistance).unwrap(), 150.0));
    }

    #[test]
    fn garbled_quantities_fail_with_their_text() {
        for (text, unit) in [
            ("", Unit::Time),
            ("eight ps", Unit::Time),
            ("8", Unit::Time),
            ("-8", Unit::Time),
            ("8pF", Unit::Time),
            ("8 ps", Unit::Time),
            ("8psec", Unit::Time),
            ("8xs", Unit::Time),
            ("8mils", Unit::Time),
            ("1e999ps", Unit::Time),
            ("nanps", Unit::Time),
            ("0.3", Unit::Capacitance),
            ("1ff f", Unit::Capacitance),
            ("0.3pFF", Unit::Capacitance),
            ("0.3ps", Unit::Capacitance),
            ("100ohm", Unit::Resistance),
            ("1kk", Unit::Resistance),
            ("1mil", Unit::Resistance),
        ] {
            let error = quantity("--x", text, unit).err().unwrap_or_else(|| panic!("'{text}' was accepted")).to_string();
            assert!(error.contains(&format!("--x '{text}'")), "{error}");
        }
        assert!(quantity("--tau", "8", Unit::Time).unwrap_err().to_string().contains("must carry its unit"));
    }

    #[test]
    fn tau_is_positive_and_printed_in_ps() {
        assert!(close(tau("--tau", "1fs").unwrap(), 1e-15));
        let error = tau("--tau", "-1ps").unwrap_err().to_string();
        assert!(error.contains("--tau '-1ps'") && error.contains("not -1 ps"), "{error}");
        let error = tau("--tau", "0ps").unwrap_err().to_string();
        assert!(error.contains("not 0 ps"), "{error}");
        assert!(check_tau(f64::INFINITY).is_err());
        assert_eq!(ps(-0.3e-12), "-0.3");
        assert_eq!(ps(8e-3), "8000000000");
        assert_eq!(ps(-1e-21), "0");
        assert!(check_tau(f64::NAN).is_err());
    }
}
