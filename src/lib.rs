pub mod cells;
pub mod kit;
pub mod liberty;
pub mod tables;
