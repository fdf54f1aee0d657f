use crate::kit::cells::{Edge, Sense};
use anyhow::{Context, Result, bail};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

// signoff/pending: one row a line, the key then its reason
#[derive(Debug, Clone, Default)]
pub struct Pending {
    pub rows: Vec<Row>,
}

impl Pending {
    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Self::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Self> {
        let mut rows: Vec<Row> = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let mut parts = line.splitn(2, char::is_whitespace);
            let key = parts.next().unwrap_or("").to_string();
            let reason = parts.next().unwrap_or("").trim().to_string();
            if !key.contains(':') {
                bail!("line {}: key '{key}' has no ':'", number + 1);
            }
            if reason.split_whitespace().count() < 3 {
                bail!("line {}: {key} needs a reason of three words or more", number + 1);
            }
            if rows.iter().any(|r| r.key == key) {
                bail!("line {}: {key} is listed twice", number + 1);
            }
            rows.push(Row { key, reason });
        }
        Ok(Pending { rows })
    }

    pub fn has(&self, key: &str) -> bool {
        self.rows.iter().any(|r| r.key == key)
    }

    pub fn lists_arc(&self, corner: &str, cell: &str, pin: &str, sense: Sense, edge: Edge) -> bool {
        self.has(&crate::kit::config::arc_key(corner, cell, pin, sense, edge))
    }

    pub fn arc_rows(&self) -> impl Iterator<Item = &Row> {
        self.rows.iter().filter(|r| r.key.starts_with("arc:"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_parse() {
        let p = Pending::parse("# open items\narc:tt/nand3_2/A/negative_unate/fall  misses by 3.1 times\n\nspec:cell/nor2_4  not built yet\n").unwrap();
        assert_eq!(p.rows.len(), 2);
        assert!(p.lists_arc("tt", "nand3_2", "A", Sense::Negative, Edge::Fall));
        assert!(!p.lists_arc("tt", "nand3_2", "A", Sense::Negative, Edge::Rise));
    }

    #[test]
    fn row_without_reason_fails() {
        assert!(Pending::parse("arc:tt/nand3_2/A/negative_unate/fall misses\n").is_err());
    }

    #[test]
    fn garbled_key_fails() {
        assert!(Pending::parse("nand3_2 fall misses by a lot\n").is_err());
    }

    #[test]
    fn twice_listed_fails() {
        assert!(Pending::parse("a:b one two three\na:b one two three\n").is_err());
    }

    #[test]
    fn missing_file_fails() {
        assert!(Pending::read(Path::new("tests/cases/no_such_pending")).is_err());
    }

    // a listed miss that no test reports any more is a stale row
    #[test]
    fn every_test_row_names_a_listed_miss_of_the_tests() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let pending = Pending::read(&root.join("signoff/pending")).unwrap();
        let mut sources = String::new();
        for entry in std::fs::read_dir(root.join("tests")).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_some_and(|e| e == "rs") {
                sources.push_str(&std::fs::read_to_string(&path).unwrap());
            }
        }
        for row in pending.rows.iter().filter(|r| r.key.starts_with("test:")) {
            let name = &row.key["test:".len()..];
            assert!(sources.contains(&format!("listed_miss(\"{name}\"")), "{}: no test reports it as a listed miss", row.key);
        }
    }
}
