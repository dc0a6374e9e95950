//! merloom: typed layout primitives for IHP SG13G2 that write SPICE, GDS (gds21) and LEF (lef21),
//! and the interpolating ring VCO built from them.

pub mod cell;
pub mod gallery;
pub mod geom;
pub mod prim;
pub mod sizing;
pub mod tech;
pub mod vco;
pub mod write;
