pub mod cell;
pub mod gallery;
pub mod geom;
pub mod prim;
pub mod sizing;
pub mod tech;
pub mod vco;
pub mod write;
