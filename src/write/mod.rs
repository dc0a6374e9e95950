//! Writers: GDS (gds21), SPICE, LEF (lef21).

pub mod gds;
pub mod lef;
pub mod manifest;
pub mod spice;
