pub mod kit;
pub mod runs;
pub mod model;
pub mod tables;
pub mod checks;
pub mod mis;
pub mod study;
