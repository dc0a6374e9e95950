//! GuardedPair: two devices with a common source inside a closed guard ring of their body's tap
//! (a p+ ring around NMOS, an n+ ring in the n-well around PMOS).

use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::row::{DeviceRow, RowError, RowSlot};
use crate::tech::Tech;

#[derive(Clone, Debug)]
pub struct GuardedPair {
    pub unit: Mos,
}

impl GuardedPair {
    pub fn body(&self) -> &'static str {
        match self.unit.kind {
            MosKind::N => "VSS",
            MosKind::P => "NW",
        }
    }

    pub fn ports(&self) -> Vec<String> {
        ["G1", "G2", "S", "D1", "D2", self.body()].iter().map(|s| s.to_string()).collect()
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, RowError> {
        let row = DeviceRow {
            kind: self.unit.kind,
            slots: vec![
                RowSlot::new("M1", self.unit, "S", "D1", "G1", "first device of the pair"),
                RowSlot::new("M2", self.unit, "S", "D2", "G2", "second device of the pair"),
            ],
            body: self.body().to_string(),
            substrate: None,
            guard: true,
        };
        row.build(name, &self.ports(), tech)
    }
}
