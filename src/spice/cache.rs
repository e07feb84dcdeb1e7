//! Point outcomes on disk, keyed by everything that decides them.

use super::Outcome;
use anyhow::{Context, Result};
use serde::{de::DeserializeOwned, Serialize};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

/// What went into a key, in the order it is hashed
pub struct KeyParts<'a> {
    pub deck: &'a [String],
    /// SHA-256 of the text of every file the deck includes
    pub included: &'a str,
    /// SHA-256 of the init file, compiled models and model folders
    pub models: &'a str,
    pub alters: &'a [String],
    pub tran: &'a str,
    pub vectors: &'a [String],
    pub corner: &'a str,
    pub measurement: &'a str,
    pub version: &'a str,
}

/// SHA-256 of the deck after alteration (deck lines, the text of the files it includes, alter
/// commands, tran line), the
/// vectors read, the corner, the measurement name and the ngspice version. Every part
/// is length-prefixed, so no two different inputs hash the same text. Comment lines of the deck
/// are left out, its title is not.
pub fn key(parts: &KeyParts) -> String {
    let mut hasher = Sha256::new();
    let mut field = |label: &str, text: &str| {
        hasher.update(format!("{label} {}\n", text.len()).as_bytes());
        hasher.update(text.as_bytes());
        hasher.update(b"\n");
    };
    for line in counted(parts.deck) {
        field("deck", line);
    }
    field("included", parts.included);
    field("models", parts.models);
    for alter in parts.alters {
        field("alter", alter);
    }
    field("tran", parts.tran);
    for vector in parts.vectors {
        field("vector", vector);
    }
    field("corner", parts.corner);
    field("measurement", parts.measurement);
    field("ngspice", parts.version);
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

/// SHA-256 over the text of every file named by a `.include` line of the deck, in deck order, so an
/// edited netlist never meets a cached result of its old text. A file that cannot be read fails.
/// Model libraries taken with `.lib` are found through ngspice's sourcepath, whose folders the
/// engine hashes once (`deck::models_digest`).
pub fn included_digest(lines: &[String]) -> Result<String, String> {
    let mut hasher = Sha256::new();
    for line in lines {
        let mut words = line.split_whitespace();
        let keyword = words.next().unwrap_or("").to_ascii_lowercase();
        if keyword != ".include" && keyword != ".inc" {
            continue;
        }
        let Some(name) = words.next() else {
            return Err(format!("`{}` names no file", line.trim()));
        };
        let name = name.trim_matches(|c| c == '"' || c == '\'');
        let text = std::fs::read(name).map_err(|e| format!("cannot read {name}, which the deck includes: {e}"))?;
        hasher.update(format!("{name} {}\n", text.len()).as_bytes());
        hasher.update(&text);
    }
    Ok(hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
}

/// SHA-256 of deck lines alone, comments left out, which tells one loaded bench from another
pub fn digest(lines: &[String]) -> String {
    let mut hasher = Sha256::new();
    for line in counted(lines) {
        hasher.update(line.as_bytes());
        hasher.update(b"\n");
    }
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

/// The deck lines that decide a result: the title, then every line that is no comment
fn counted(lines: &[String]) -> impl Iterator<Item = &String> {
    lines.iter().enumerate().filter(|(index, line)| *index == 0 || !line.trim_start().starts_with('*')).map(|(_, line)| line)
}

pub enum Lookup<R> {
    Hit(Outcome<R>),
    Miss,
    /// a file that does not parse; the point is run again and the file replaced
    Garbled(String),
}

pub struct Cache {
    pub dir: PathBuf,
}

static WRITES: AtomicU64 = AtomicU64::new(0);

impl Cache {
    pub fn new(dir: &Path) -> Cache {
        Cache { dir: dir.to_path_buf() }
    }

    pub fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{key}.json"))
    }

    pub fn get<R: DeserializeOwned>(&self, key: &str) -> Lookup<R> {
        let path = self.path(key);
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Lookup::Miss,
            Err(error) => return Lookup::Garbled(format!("{}: {error}", path.display())),
        };
        match serde_json::from_str(&text) {
            Ok(outcome) => Lookup::Hit(outcome),
            Err(error) => Lookup::Garbled(format!("{}: {error}", path.display())),
        }
    }

    /// Writes through a temporary file and a rename, so a reader never sees half an entry.
    pub fn put<R: Serialize>(&self, key: &str, outcome: &Outcome<R>) -> Result<()> {
        let path = self.path(key);
        let folder = path.parent().unwrap_or(&self.dir);
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create cache folder {}", folder.display()))?;
        let text = serde_json::to_string(outcome).context("cannot serialise a point outcome")?;
        let serial = WRITES.fetch_add(1, Ordering::Relaxed);
        let temporary = folder.join(format!(".{key}.{}.{serial}", std::process::id()));
        std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
        std::fs::rename(&temporary, &path).with_context(|| format!("cannot write {}", path.display()))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parts<'a>(deck: &'a [String], alters: &'a [String], vectors: &'a [String]) -> KeyParts<'a> {
        KeyParts { deck, included: "0f", models: "0m", alters, tran: "tran 1e-12 3e-9", vectors, corner: "tt", measurement: "delay", version: "ngspice-45" }
    }

    #[test]
    fn key_changes_with_every_part() {
        let deck = vec!["title".to_string(), "r1 a 0 1k".to_string()];
        let alters = vec!["alter r1 2k".to_string()];
        let vectors = vec!["v(a)".to_string()];
        let base = key(&parts(&deck, &alters, &vectors));
        assert_eq!(base.len(), 64);
        assert_eq!(base, key(&parts(&deck, &alters, &vectors)));

        let other_alters = vec!["alter r1 3k".to_string()];
        assert_ne!(base, key(&parts(&deck, &other_alters, &vectors)));
        let other_deck = vec!["title".to_string(), "r1 a 0 1k ".to_string()];
        assert_ne!(base, key(&parts(&other_deck, &alters, &vectors)));
        let mut changed = parts(&deck, &alters, &vectors);
        changed.corner = "ss";
        assert_ne!(base, key(&changed));
        let mut changed = parts(&deck, &alters, &vectors);
        changed.measurement = "slew";
        assert_ne!(base, key(&changed));
        let mut changed = parts(&deck, &alters, &vectors);
        changed.version = "ngspice-44";
        assert_ne!(base, key(&changed));
        let mut changed = parts(&deck, &alters, &vectors);
        changed.tran = "tran 1e-12 4e-9";
        assert_ne!(base, key(&changed));
        let mut changed = parts(&deck, &alters, &vectors);
        changed.included = "1f";
        assert_ne!(base, key(&changed));
        let mut changed = parts(&deck, &alters, &vectors);
        changed.models = "1m";
        assert_ne!(base, key(&changed));
    }

    #[test]
    fn comment_lines_leave_the_key_and_digest_alone() {
        let lines = |list: &[&str]| list.iter().map(|line| line.to_string()).collect::<Vec<_>>();
        let none: Vec<String> = Vec::new();
        let deck = lines(&["title", "r1 a 0 1k", "c1 a 0 1p"]);
        let base = key(&parts(&deck, &none, &none));
        for commented in [
            lines(&["title", "* LOAD", "r1 a 0 1k", "c1 a 0 1p"]),
            lines(&["title", "r1 a 0 1k", "   * indented note", "c1 a 0 1p"]),
            lines(&["title", "r1 a 0 1k", "c1 a 0 1p", "*"]),
        ] {
            assert_eq!(key(&parts(&commented, &none, &none)), base, "{commented:?}");
            assert_eq!(digest(&commented), digest(&deck), "{commented:?}");
        }

        // a changed title, element, blank line or inline star is no comment line
        for changed in [
            lines(&["* title", "r1 a 0 1k", "c1 a 0 1p"]),
            lines(&["title", "r1 a 0 2k", "c1 a 0 1p"]),
            lines(&["title", "r1 a 0 1k", "", "c1 a 0 1p"]),
            lines(&["title", "r1 a 0 1k", "c1 a 0 1p *"]),
            lines(&["title", "c1 a 0 1p", "r1 a 0 1k"]),
        ] {
            assert_ne!(key(&parts(&changed, &none, &none)), base, "{changed:?}");
            assert_ne!(digest(&changed), digest(&deck), "{changed:?}");
        }
    }

    #[test]
    fn key_keeps_its_format() {
        // SHA-256 of the length-prefixed fields as hashed before comment lines were left out
        let alters = vec!["alter r1 2k".to_string()];
        let vectors = vec!["v(a)".to_string()];
        let expected = "20a5ea37ff063dd3adec82200edac86e517c457bbf0738806b7fd97991fecf58";
        let plain = vec!["title".to_string(), "r1 a 0 1k".to_string()];
        assert_eq!(key(&parts(&plain, &alters, &vectors)), expected);
        let commented = vec!["title".to_string(), "* LOAD".to_string(), "r1 a 0 1k".to_string()];
        assert_eq!(key(&parts(&commented, &alters, &vectors)), expected);
    }

    #[test]
    fn moving_a_line_between_deck_and_alters_changes_the_key() {
        let deck = vec!["title".to_string(), "alter r1 2k".to_string()];
        let none: Vec<String> = Vec::new();
        let short_deck = vec!["title".to_string()];
        let alters = vec!["alter r1 2k".to_string()];
        assert_ne!(key(&parts(&deck, &none, &none)), key(&parts(&short_deck, &alters, &none)));
    }

    #[test]
    fn store_and_read_back() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test/cache-unit");
        let _ = std::fs::remove_dir_all(&dir);
        let cache = Cache::new(&dir);
        let key = "ab".repeat(32);
        assert!(matches!(cache.get::<f64>(&key), Lookup::Miss));
        cache.put(&key, &Outcome::Pass(1.25f64)).unwrap();
        assert!(matches!(cache.get::<f64>(&key), Lookup::Hit(Outcome::Pass(value)) if value == 1.25));
        cache.put(&key, &Outcome::<f64>::Fail("late".into())).unwrap();
        assert!(matches!(cache.get::<f64>(&key), Lookup::Hit(Outcome::Fail(reason)) if reason == "late"));
        std::fs::write(cache.path(&key), "{\"Pass\":").unwrap();
        assert!(matches!(cache.get::<f64>(&key), Lookup::Garbled(_)));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn included_text_enters_the_key() {
        let folder = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-cache-include");
        std::fs::create_dir_all(&folder).unwrap();
        let netlist = folder.join("cell.spice");
        let deck = vec!["title".to_string(), format!(".include {}", netlist.display())];

        std::fs::write(&netlist, ".subckt cell a\nr1 a 0 1k\n.ends\n").unwrap();
        let first = included_digest(&deck).unwrap();
        std::fs::write(&netlist, ".subckt cell a\nr1 a 0 2k\n.ends\n").unwrap();
        let second = included_digest(&deck).unwrap();
        assert_ne!(first, second);
        assert_eq!(second, included_digest(&deck).unwrap());

        let plain = vec!["title".to_string(), "r1 a 0 1k".to_string()];
        assert!(included_digest(&plain).is_ok());
        let missing = vec!["title".to_string(), format!(".include {}", folder.join("nokit.spice").display())];
        assert!(included_digest(&missing).unwrap_err().contains("nokit.spice"));
        assert!(included_digest(&["title".to_string(), ".include".to_string()]).is_err());
    }
}
