use anyhow::Result;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Sense {
    #[serde(rename = "positive_unate")]
    Positive,
    #[serde(rename = "negative_unate")]
    Negative,
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    #[serde(rename = "rise")]
    Rise,
    #[serde(rename = "fall")]
    Fall,
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Relation {
    #[serde(rename = "series")]
    Series,
    #[serde(rename = "parallel")]
    Parallel,
}

pub type SideState = BTreeMap<String, bool>;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Arc {
    pub pin: String,
    pub sense: Sense,
    pub side_states: Vec<SideState>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Pair {
    pub related: String,
    pub aggressor: String,
    pub related_edge: Edge,
    pub aggressor_edge: Edge,
    pub output_edge: Edge,
    pub side_state: SideState,
    pub relation: Relation,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Cell {
    pub name: String,
    pub full_name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub output: String,
    pub pg_pins: Vec<PgPin>,
    pub truth: Vec<bool>,
    pub function: String,
    pub arcs: Vec<Arc>,
    pub pairs: Vec<Pair>,
    pub area_um2: f64,
    pub subckt: String,
}

pub fn load_cell(root: &Path, name: &str) -> Result<Cell> {
    let _ = (root, name);
    unimplemented!()
}
