pub mod cells;
pub mod config;
pub mod pending;

use anyhow::{Context, Result, anyhow, bail};
use liberty_db::{DefaultCtx, Library};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

// a cell named with or without the kit prefix, as the short name that files and reports use;
// only letters, digits and underscores are taken, because the name becomes part of file names
pub fn short_cell_name(name: &str) -> Result<String> {
    let short = name.strip_prefix(CELL_PREFIX).unwrap_or(name);
    if name.is_empty() {
        bail!("a cell name is empty");
    }
    if short.is_empty() {
        bail!("cell name '{name}' is the prefix {CELL_PREFIX} without a cell");
    }
    if short.starts_with(CELL_PREFIX) {
        bail!("cell name '{name}' carries the prefix {CELL_PREFIX} twice");
    }
    if !short.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("cell name '{name}' holds a character other than a letter, digit or underscore");
    }
    Ok(short.to_string())
}

// corners this kit ships, with their Liberty and model section
const CORNERS: &[(&str, &str, &str)] = &[("tt", "tt_025C_1v80", "tt")];

pub const HEADER_KEYS: &[&str] = &[
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_operating_conditions",
];

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Thresholds {
    pub input_rise_pct: f64,
    pub input_fall_pct: f64,
    pub output_rise_pct: f64,
    pub output_fall_pct: f64,
    pub slew_lower_rise_pct: f64,
    pub slew_lower_fall_pct: f64,
    pub slew_upper_rise_pct: f64,
    pub slew_upper_fall_pct: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn slew_span_rise(&self) -> f64 {
        (self.slew_upper_rise_pct - self.slew_lower_rise_pct) / 100.0
    }

    pub fn slew_span_fall(&self) -> f64 {
        (self.slew_upper_fall_pct - self.slew_lower_fall_pct) / 100.0
    }

    // full-swing time of a linear ramp whose table slew is `slew`
    pub fn ramp_time(&self, slew: f64, rising: bool) -> f64 {
        let span = if rising { self.slew_span_rise() } else { self.slew_span_fall() };
        slew / span * self.slew_derate
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub liberty: PathBuf,
    pub liberty_name: String,
    pub operating_conditions: String,
    pub voltage: f64,
    pub temperature: f64,
    pub process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub thresholds: Thresholds,
    pub time_unit: String,
    pub time_unit_s: f64,
    pub capacitive_load_unit: String,
    pub capacitive_load_unit_f: f64,
    pub voltage_unit: String,
    pub leakage_power_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub voltage_maps: Vec<(String, f64)>,
    pub model_section: String,
    pub model_lines: Vec<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

// a record written as TOML, its folder made first, and read back with the path in any error
pub fn write_toml<T: serde::Serialize>(path: &Path, value: &T) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir)?;
    }
    std::fs::write(path, toml::to_string(value)?).with_context(|| format!("writing {}", path.display()))
}

pub fn read_toml<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).map_err(|e| anyhow!("{}: {e}", path.display()))
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    let root = PathBuf::from(root);
    if !root.join("sky130A").is_dir() {
        bail!("sky130A not found under PDK_ROOT={}", root.display());
    }
    Ok(root)
}

pub fn kit_dir(root: &Path) -> PathBuf {
    root.join("sky130A")
}

pub fn combined_lib(root: &Path) -> PathBuf {
    kit_dir(root).join("libs.tech/combined/sky130.lib.spice")
}

pub fn cell_netlist(root: &Path) -> PathBuf {
    kit_dir(root).join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

pub fn cell_lef(root: &Path) -> PathBuf {
    kit_dir(root).join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
}

pub fn corner_names() -> Vec<&'static str> {
    CORNERS.iter().map(|c| c.0).collect()
}

fn lookup(corner: &str) -> Result<(&'static str, &'static str)> {
    CORNERS
        .iter()
        .find(|c| c.0 == corner)
        .map(|c| (c.1, c.2))
        .ok_or_else(|| anyhow!("unknown corner '{corner}' (known: {})", corner_names().join(", ")))
}

pub fn liberty_path(root: &Path, corner: &str) -> Result<PathBuf> {
    let (stem, _) = lookup(corner)?;
    Ok(kit_dir(root).join(format!("libs.ref/sky130_fd_sc_hd/lib/{CELL_PREFIX}{stem}.lib")))
}

pub fn load_corner(root: &Path, corner: &str) -> Result<Corner> {
    let (_, section) = lookup(corner)?;
    let liberty = liberty_path(root, corner)?;
    let text = std::fs::read_to_string(&liberty)
        .with_context(|| format!("reading {}", liberty.display()))?;
    let mut record = corner_from_liberty(&text, &liberty)?;
    record.name = corner.to_string();
    record.model_section = section.to_string();
    record.model_lines = expand_model_section(&combined_lib(root), section)?;
    Ok(record)
}

// liberty-db fills Liberty's own defaults for absent thresholds, so each one
// is looked up in the header text first and a missing one is an error
pub fn require_header_keys(text: &str, source: &Path) -> Result<()> {
    let header = header_text(text);
    let mut missing = Vec::new();
    for key in HEADER_KEYS {
        if !header_has(header, key) {
            missing.push(*key);
        }
    }
    if !missing.is_empty() {
        bail!("{}: library header lacks {}", source.display(), missing.join(", "));
    }
    Ok(())
}

fn header_text(text: &str) -> &str {
    let mut end = text.len();
    for (pos, _) in text.match_indices("cell") {
        let before = text[..pos].chars().last();
        let after = text[pos + 4..].trim_start();
        if matches!(before, Some(c) if c.is_whitespace()) && after.starts_with('(') {
            end = pos;
            break;
        }
    }
    &text[..end]
}

fn header_has(header: &str, key: &str) -> bool {
    header.lines().any(|line| {
        let line = line.trim_start();
        line.strip_prefix(key)
            .map(|rest| {
                let rest = rest.trim_start();
                rest.starts_with(':') || rest.starts_with('(')
            })
            .unwrap_or(false)
    })
}

pub fn corner_from_liberty(text: &str, source: &Path) -> Result<Corner> {
    require_header_keys(text, source)?;
    let lib = Library::<DefaultCtx>::parse_lib(text, Some(source))
        .map_err(|e| anyhow!("{}: {e}", source.display()))?;
    let conditions = lib
        .default_operating_conditions
        .clone()
        .ok_or_else(|| anyhow!("{}: no default_operating_conditions", source.display()))?;
    let oc = lib
        .operating_conditions
        .iter()
        .find(|oc| oc.name == conditions)
        .ok_or_else(|| anyhow!("{}: operating_conditions {conditions} not found", source.display()))?;
    let cap = lib
        .capacitive_load_unit
        .ok_or_else(|| anyhow!("{}: no capacitive_load_unit", source.display()))?;
    let (cap_text, cap_f) = match cap {
        liberty_db::units::CapacitiveLoadUnit::FF(v) => (format!("{v}, \"ff\""), v * 1e-15),
        liberty_db::units::CapacitiveLoadUnit::PF(v) => (format!("{v}, \"pf\""), v * 1e-12),
    };
    let unit = |u: Option<String>, key: &str| u.ok_or_else(|| anyhow!("{}: no {key}", source.display()));
    Ok(Corner {
        name: String::new(),
        liberty: source.to_path_buf(),
        liberty_name: lib.name.first().cloned().unwrap_or_default(),
        operating_conditions: conditions.clone(),
        voltage: oc.voltage,
        temperature: oc.temperature,
        process: oc.process,
        nom_voltage: lib.nom_voltage.ok_or_else(|| anyhow!("{}: no nom_voltage", source.display()))?,
        nom_temperature: lib
            .nom_temperature
            .ok_or_else(|| anyhow!("{}: no nom_temperature", source.display()))?,
        nom_process: lib.nom_process.ok_or_else(|| anyhow!("{}: no nom_process", source.display()))?,
        thresholds: Thresholds {
            input_rise_pct: lib.input_threshold_pct_rise,
            input_fall_pct: lib.input_threshold_pct_fall,
            output_rise_pct: lib.output_threshold_pct_rise,
            output_fall_pct: lib.output_threshold_pct_fall,
            slew_lower_rise_pct: lib.slew_lower_threshold_pct_rise,
            slew_lower_fall_pct: lib.slew_lower_threshold_pct_fall,
            slew_upper_rise_pct: lib.slew_upper_threshold_pct_rise,
            slew_upper_fall_pct: lib.slew_upper_threshold_pct_fall,
            slew_derate: lib.slew_derate_from_library,
        },
        time_unit: lib.time_unit.to_string(),
        time_unit_s: lib.time_unit.value(),
        capacitive_load_unit: cap_text,
        capacitive_load_unit_f: cap_f,
        voltage_unit: lib.voltage_unit.to_string(),
        leakage_power_unit: unit(lib.leakage_power_unit.map(|u| u.to_string()), "leakage_power_unit")?,
        current_unit: unit(lib.current_unit.map(|u| u.to_string()), "current_unit")?,
        pulling_resistance_unit: unit(
            lib.pulling_resistance_unit.map(|u| u.to_string()),
            "pulling_resistance_unit",
        )?,
        voltage_maps: lib.voltage_map.iter().map(|m| (m.name.clone(), m.voltage)).collect(),
        model_section: String::new(),
        model_lines: Vec::new(),
    })
}

// the cell's own delay index; every delay and transition table of the cell must share it
pub fn cell_grid(root: &Path, corner: &Corner, cell: &str) -> Result<Grid> {
    let _ = root;
    let text = std::fs::read_to_string(&corner.liberty)
        .with_context(|| format!("reading {}", corner.liberty.display()))?;
    grid_from_liberty(&text, &corner.liberty, cell, corner.time_unit_s, corner.capacitive_load_unit_f)
}

pub fn grid_from_liberty(text: &str, source: &Path, cell: &str, time_s: f64, cap_f: f64) -> Result<Grid> {
    let lib = Library::<DefaultCtx>::parse_lib(text, Some(source))
        .map_err(|e| anyhow!("{}: {e}", source.display()))?;
    let full = format!("{CELL_PREFIX}{cell}");
    let found = lib
        .cell
        .iter()
        .find(|c| c.name == full)
        .ok_or_else(|| anyhow!("{}: cell {full} not found", source.display()))?;
    let mut grid: Option<(Vec<f64>, Vec<f64>)> = None;
    for pin in found.pin.iter() {
        for timing in pin.timing.iter() {
            let tables = [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition];
            for table in tables.into_iter().flatten() {
                let index = (table.index_1.clone(), table.index_2.clone());
                match &grid {
                    None => grid = Some(index),
                    Some(seen) if *seen != index => {
                        bail!("{}: {full} has delay tables on different index grids", source.display())
                    }
                    _ => {}
                }
            }
        }
    }
    let (slews, loads) = grid.ok_or_else(|| anyhow!("{}: {full} has no delay tables", source.display()))?;
    if slews.len() < 2 || loads.len() < 2 {
        bail!("{}: {full} index grid is smaller than 2 by 2", source.display());
    }
    Ok(Grid {
        slews: slews.iter().map(|v| v * time_s).collect(),
        loads: loads.iter().map(|v| v * cap_f).collect(),
    })
}

// .lib SECTION of the combined model file as plain .param and .include lines
pub fn expand_model_section(combined: &Path, section: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(combined)
        .with_context(|| format!("reading {}", combined.display()))?;
    let base = combined.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut lines = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        let lower = line.to_ascii_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        if !inside {
            if words.len() == 2 && words[0] == ".lib" && words[1] == section {
                inside = true;
            }
            continue;
        }
        if words.first() == Some(&".endl") {
            if lines.is_empty() {
                bail!("{}: section {section} is empty", combined.display());
            }
            return Ok(lines);
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match words[0] {
            ".param" => lines.push(line.to_string()),
            ".include" | ".inc" => {
                let name = line.split_whitespace().nth(1).unwrap_or("").trim_matches('"');
                let path = base.join(name);
                if !path.is_file() {
                    bail!("{}: section {section} includes missing {}", combined.display(), path.display());
                }
                lines.push(format!(".include {}", path.display()));
            }
            ".lib" => bail!("{}: nested .lib in section {section} is not expanded", combined.display()),
            _ => bail!("{}: unexpected line in section {section}: {line}", combined.display()),
        }
    }
    bail!("{}: no section '.lib {section}'", combined.display())
}

pub fn included_files(model_lines: &[String]) -> Vec<PathBuf> {
    model_lines
        .iter()
        .filter_map(|l| l.strip_prefix(".include "))
        .map(PathBuf::from)
        .collect()
}

#[cfg(test)]
mod tests {

    #[test]
    fn a_toml_record_reads_back_and_a_garbled_one_names_its_file() {
        let dir = std::env::temp_dir().join(format!("evenswitch-toml-{}", std::process::id()));
        let path = dir.join("deeper").join("record.toml");
        let value: std::collections::BTreeMap<String, f64> = [("a".to_string(), 1.5), ("b".to_string(), -2.0)].into();
        write_toml(&path, &value).unwrap();
        let back: std::collections::BTreeMap<String, f64> = read_toml(&path).unwrap();
        assert_eq!(back, value);
        std::fs::write(&path, "a = [1.5\n").unwrap();
        let e = read_toml::<std::collections::BTreeMap<String, f64>>(&path).unwrap_err().to_string();
        assert!(e.contains("record.toml"), "{e}");
        assert!(read_toml::<std::collections::BTreeMap<String, f64>>(&dir.join("missing.toml")).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    use super::*;

    #[test]
    fn a_cell_name_with_or_without_the_prefix() {
        assert_eq!(short_cell_name("nand3_2").unwrap(), "nand3_2");
        assert_eq!(short_cell_name("sky130_fd_sc_hd__nand3_2").unwrap(), "nand3_2");
        assert_eq!(short_cell_name("sky130_fd_sc_hd__n").unwrap(), "n");
        // only the exact prefix is stripped
        assert_eq!(short_cell_name("sky130_fd_sc_hd_nand3_2").unwrap(), "sky130_fd_sc_hd_nand3_2");
        let error = |name: &str| short_cell_name(name).unwrap_err().to_string();
        assert!(error("").contains("empty"));
        assert!(error("sky130_fd_sc_hd__").contains("without a cell"));
        assert!(error("sky130_fd_sc_hd__sky130_fd_sc_hd__nand3_2").contains("twice"));
        assert!(error("sky130_fd_sc_hd__sky130_fd_sc_hd__").contains("twice"));
        for bad in [" inv_8", "inv_8 ", "../inv_8", "inv-8", "sky130_fd_sc_hd__inv/8"] {
            assert!(error(bad).contains("other than a letter"), "{bad}");
        }
    }

    fn kit_text() -> (PathBuf, String) {
        let root = pdk_root().expect("PDK_ROOT");
        let path = liberty_path(&root, "tt").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        (path, text)
    }

    #[test]
    fn tt_header_reads() {
        let root = pdk_root().unwrap();
        let c = load_corner(&root, "tt").unwrap();
        assert_eq!(c.operating_conditions, "tt_025C_1v80");
        assert_eq!(c.voltage, 1.8);
        assert_eq!(c.temperature, 25.0);
        assert_eq!(c.thresholds.slew_upper_rise_pct, 80.0);
        assert_eq!(c.time_unit_s, 1e-9);
        assert_eq!(c.capacitive_load_unit_f, 1e-12);
        assert!(c.model_lines.iter().any(|l| l.ends_with("continuous/models_fet.spice")));
    }

    #[test]
    fn nokit_corner_fails() {
        let root = pdk_root().unwrap();
        let e = load_corner(&root, "nokit").unwrap_err().to_string();
        assert!(e.contains("unknown corner 'nokit'"), "{e}");
    }

    #[test]
    fn header_without_slew_upper_rise_fails() {
        let (path, text) = kit_text();
        let cut: String = text
            .lines()
            .filter(|l| !l.trim_start().starts_with("slew_upper_threshold_pct_rise"))
            .collect::<Vec<_>>()
            .join("\n");
        let e = corner_from_liberty(&cut, &path).unwrap_err().to_string();
        assert!(e.contains("lacks slew_upper_threshold_pct_rise"), "{e}");
    }

    #[test]
    fn garbled_header_fails() {
        let (path, text) = kit_text();
        let garbled = text.replacen("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : ;;{", 1);
        assert!(corner_from_liberty(&garbled, &path).is_err());
    }

    #[test]
    fn nand3_2_grid_is_seven_by_seven() {
        let root = pdk_root().unwrap();
        let c = load_corner(&root, "tt").unwrap();
        let g = cell_grid(&root, &c, "nand3_2").unwrap();
        assert_eq!((g.slews.len(), g.loads.len()), (7, 7));
        assert!((g.slews[0] / 10e-12 - 1.0).abs() < 1e-9 && (g.loads[6] / 260.02e-15 - 1.0).abs() < 1e-9);
    }

    #[test]
    fn missing_cell_grid_fails() {
        let root = pdk_root().unwrap();
        let c = load_corner(&root, "tt").unwrap();
        assert!(cell_grid(&root, &c, "nokit_cell").is_err());
    }

    #[test]
    fn missing_model_section_fails() {
        let root = pdk_root().unwrap();
        let e = expand_model_section(&combined_lib(&root), "nokit").unwrap_err().to_string();
        assert!(e.contains("no section"), "{e}");
    }
}
