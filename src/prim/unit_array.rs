//! UnitArray: n equal unit devices in a row with a dummy at each end.

use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::row::{DeviceRow, RowError, RowSlot};
use crate::tech::Tech;

#[derive(Clone, Debug)]
pub struct UnitArray {
    pub unit: Mos,
    pub n: usize,
    /// One gate net G for all units; otherwise G0 .. G(n-1).
    pub gate_strap: bool,
    /// One source net S for all units; otherwise S0 .. S(n-1).
    pub source_strap: bool,
}

impl UnitArray {
    /// The body net: the substrate for NMOS, the well for PMOS.
    pub fn body(&self) -> &'static str {
        match self.unit.kind {
            MosKind::N => "VSS",
            MosKind::P => "NW",
        }
    }

    fn net(strap: bool, base: &str, i: usize) -> String {
        if strap { base.to_string() } else { format!("{base}{i}") }
    }

    /// Ports: gates, sources, drains D0 .. D(n-1), then the body.
    pub fn ports(&self) -> Vec<String> {
        let mut p = Vec::new();
        for (strap, base) in [(self.gate_strap, "G"), (self.source_strap, "S")] {
            if strap {
                p.push(base.to_string());
            } else {
                p.extend((0..self.n).map(|i| format!("{base}{i}")));
            }
        }
        p.extend((0..self.n).map(|i| format!("D{i}")));
        p.push(self.body().to_string());
        p
    }

    pub fn row(&self) -> DeviceRow {
        let body = self.body();
        let mut slots = vec![RowSlot::dummy("DUM_L", self.unit, body)];
        for i in 0..self.n {
            slots.push(RowSlot::new(
                &format!("U{i}"),
                self.unit,
                &Self::net(self.source_strap, "S", i),
                &format!("D{i}"),
                &Self::net(self.gate_strap, "G", i),
                &format!("unit {i}"),
            ));
        }
        slots.push(RowSlot::dummy("DUM_R", self.unit, body));
        DeviceRow { kind: self.unit.kind, slots, body: body.to_string(), substrate: None, guard: false }
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, RowError> {
        if self.n == 0 {
            return Err(RowError::Empty);
        }
        self.row().build(name, &self.ports(), tech)
    }
}
