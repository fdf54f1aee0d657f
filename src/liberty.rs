use crate::cells::{PgPin, Sense};
use crate::tables::Table;

#[derive(Debug, Clone)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Debug, Clone)]
pub struct TimingGroup {
    pub related_pin: String,
    pub timing_sense: Sense,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

#[derive(Debug, Clone)]
pub struct LibertyCell {
    pub name: String,
    pub area_um2: f64,
    pub pg_pins: Vec<PgPin>,
    pub inputs: Vec<InputPin>,
    pub output: String,
    pub function: String,
    pub timing: Vec<TimingGroup>,
}
