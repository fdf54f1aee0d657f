use crate::kit::cells::{Sense, SideState};
use crate::kit::config::{Config, arc_label};
use crate::model::PinCap;
use crate::model::points;
use crate::runs::decks;
use crate::runs::session::Point;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

// cells of the kinds of the validation cells that the validation never sees
pub const STUDY_CELLS: &[&str] =
    &["inv_2", "nand3_1", "nor2_2", "inv_4", "inv_12", "nand3_4", "nor2_1", "a21oi_2", "o22ai_1", "mux2i_2"];

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct StudyArc {
    pub pin: String,
    pub sense: Sense,
    pub side_state: SideState,
    pub cin_ff: f64,
    pub vm_v: f64,
    pub drive: decks::DriveLines,
    pub points: Vec<Point>,
}

// direct runs of every arc state of one cell on the 13 by 13 lattice
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct StudyCell {
    pub cell: String,
    pub corner: String,
    pub tau_ps: f64,
    pub p_inv: f64,
    pub s0_ps: f64,
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    pub pins: Vec<PinCap>,
    pub arcs: Vec<StudyArc>,
}

impl StudyCell {
    pub fn slews(&self) -> Vec<f64> {
        self.slews_ps.iter().map(|s| s * 1e-12).collect()
    }

    pub fn loads(&self) -> Vec<f64> {
        self.loads_ff.iter().map(|c| c * 1e-15).collect()
    }

    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading study data {}", path.display()))?;
        let cell: StudyCell = toml::from_str(&text).map_err(|e| anyhow!("study data {}: {e}", path.display()))?;
        cell.check().with_context(|| format!("study data {}", path.display()))?;
        Ok(cell)
    }

    // every arc state holds the whole lattice once
    pub fn check(&self) -> Result<()> {
        let lattice = points::lattice(&self.slews(), &self.loads());
        for arc in &self.arcs {
            if arc.points.len() != lattice.len() {
                bail!("{} {}: {} points where the lattice has {}", self.cell, arc.pin, arc.points.len(), lattice.len());
            }
            for (p, &(s, c)) in arc.points.iter().zip(&lattice) {
                if !points::same((p.slew, p.load), (s, c)) {
                    bail!(
                        "{} {}: point {:.3} ps, {:.4} fF is not the lattice's",
                        self.cell,
                        arc.pin,
                        p.slew * 1e12,
                        p.load * 1e15
                    );
                }
                let values = [p.cell_rise, p.cell_fall, p.rise_transition, p.fall_transition];
                if values.iter().any(|v| !v.is_finite()) {
                    bail!(
                        "{} {}: a value at {:.3} ps, {:.4} fF is not a number",
                        self.cell,
                        arc.pin,
                        p.slew * 1e12,
                        p.load * 1e15
                    );
                }
            }
        }
        Ok(())
    }
}

pub fn study_dir(cfg: &Config) -> PathBuf {
    cfg.build.join("study").join(&cfg.corner)
}

// a study point: cell, pin, sense and place
pub type StudyPoint = (String, String, Sense, (f64, f64));

// the study data on disk
pub fn study_points(cfg: &Config) -> Result<Vec<StudyPoint>> {
    let mut out = Vec::new();
    let dir = study_dir(cfg);
    if dir.is_dir() {
        let mut files: Vec<PathBuf> = std::fs::read_dir(&dir)?.filter_map(|e| e.ok().map(|e| e.path())).collect();
        files.sort();
        for path in files.iter().filter(|p| p.extension().is_some_and(|e| e == "toml")) {
            let study = StudyCell::read(path)?;
            for arc in &study.arcs {
                for p in &arc.points {
                    out.push((study.cell.clone(), arc.pin.clone(), arc.sense, (p.slew, p.load)));
                }
            }
        }
    }
    Ok(out)
}

// the validation stage refuses a point that the study also holds; the study set's cells hold the
// whole lattice whether or not their data is on disk
pub fn check_off_study(
    cell: &str,
    pin: &str,
    sense: Sense,
    validation: &[(f64, f64)],
    study: &[StudyPoint],
) -> Result<()> {
    if STUDY_CELLS.contains(&cell) && !validation.is_empty() {
        bail!(
            "{}: {cell} is a study cell, so every lattice point of it is a point of the study",
            arc_label(cell, pin, sense)
        );
    }
    for &p in validation {
        if study
            .iter()
            .any(|(c, s_pin, s_sense, q)| c == cell && s_pin == pin && *s_sense == sense && points::same(p, *q))
        {
            bail!(
                "{}: validation point {:.2} ps, {:.3} fF is also a point of the study",
                arc_label(cell, pin, sense),
                p.0 * 1e12,
                p.1 * 1e15
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_validation_point_of_the_study_fails() {
        let on = (1e-10, 1e-14);
        let study = vec![("nand3_9".to_string(), "A".to_string(), Sense::Negative, on)];
        let e = check_off_study("nand3_9", "A", Sense::Negative, &[on], &study).unwrap_err().to_string();
        assert!(e.contains("also a point of the study"), "{e}");
        // another pin, sense or cell, or another place, is off the study
        check_off_study("nand3_9", "B", Sense::Negative, &[on], &study).unwrap();
        check_off_study("nand3_9", "A", Sense::Positive, &[on], &study).unwrap();
        check_off_study("inv_8", "A", Sense::Negative, &[on], &study).unwrap();
        check_off_study("nand3_9", "A", Sense::Negative, &[(1.1e-10, 1e-14)], &study).unwrap();
        // a study cell is refused whether or not its data is on disk
        let e = check_off_study("nor2_2", "A", Sense::Negative, &[on], &[]).unwrap_err().to_string();
        assert!(e.contains("study cell"), "{e}");
    }
}
