//! TiedMos: one Mos with its gate contact, its terminals on Metal2 tracks and its body tie, so a
//! single device is DRC- and LVS-clean alone (a bare device fails LU.b, kit notes).

use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::row::{DeviceRow, RowError, RowSlot};
use crate::tech::Tech;

#[derive(Clone, Debug)]
pub struct TiedMos {
    pub mos: Mos,
}

impl TiedMos {
    pub fn body(&self) -> &'static str {
        match self.mos.kind {
            MosKind::N => "VSS",
            MosKind::P => "NW",
        }
    }

    pub fn ports(&self) -> Vec<String> {
        ["D", "G", "S", self.body()].iter().map(|s| s.to_string()).collect()
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, RowError> {
        let row = DeviceRow {
            kind: self.mos.kind,
            slots: vec![RowSlot::new("M1", self.mos, "S", "D", "G", "the device")],
            body: self.body().to_string(),
            substrate: None,
            guard: false,
        };
        row.build(name, &self.ports(), tech)
    }
}
