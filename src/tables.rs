use serde::{Deserialize, Serialize};

// values[i][j] at index_1[i] (input slew, s) and index_2[j] (load, F)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}
