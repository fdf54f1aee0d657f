pub mod lattice;
pub mod map;
pub mod report;
pub mod tau;
pub mod validate;
