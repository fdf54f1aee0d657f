use crate::kit::cells::{Edge, Sense};
use crate::kit;
use std::path::PathBuf;

#[derive(Debug, Clone)]
pub struct Config {
    pub pdk_root: PathBuf,
    pub project: PathBuf,
    pub build: PathBuf,
    pub corner: String,
    pub cells: Vec<String>,
    pub jobs: usize,
    pub batch_points: usize,
    pub tables: TableRule,
}

// index insertion of the written tables: an interval is split where bilinear interpolation
// leaves the model by more than share times the bound
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TableRule {
    pub share: f64,
    pub shared_index: bool,
}

pub const TABLE_RULE: TableRule = TableRule { share: 0.1, shared_index: false };

impl Config {
    pub fn model_dir(&self) -> PathBuf {
        self.build.join("model").join(&self.corner)
    }

    pub fn late_lib(&self, cell: &str) -> PathBuf {
        self.build.join("lib/late").join(&self.corner).join(format!("{}{cell}.lib", kit::CELL_PREFIX))
    }

    pub fn report_dir(&self) -> PathBuf {
        self.build.join("report").join(&self.corner)
    }

    pub fn pending_path(&self) -> PathBuf {
        self.project.join("signoff/pending")
    }
}

pub fn arc_label(cell: &str, pin: &str, sense: Sense) -> String {
    format!("{cell}/{pin}/{}", sense_name(sense))
}

pub fn sense_name(sense: Sense) -> &'static str {
    match sense {
        Sense::Positive => "positive_unate",
        Sense::Negative => "negative_unate",
    }
}

pub fn edge_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

pub fn arc_key(corner: &str, cell: &str, pin: &str, sense: Sense, edge: Edge) -> String {
    format!("arc:{corner}/{cell}/{pin}/{}/{}", sense_name(sense), edge_name(edge))
}
