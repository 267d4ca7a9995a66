pub mod cells;
pub mod devices;
pub mod gds;
pub mod geometry;
pub mod lef;
pub mod netlist;
pub mod place;
pub mod tech;
