use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::row::{DeviceRow, RowError, RowSlot};
use crate::tech::Tech;
use std::fmt;

/// The gate-coupled translinear quad of "Interpolating ring VCO with V-to-f linearity compensation",
/// Fig. 3: diodes Q4A and Q4B on the joined source S4, Q5A (a units) and Q5B (b units) with their gates
/// on G4A and G4B and their sources on S5, all PMOS in one n-well, so the slope factor n cancels and
/// I(D5A) / I(D5B) = (a / b) I(Q4A) / I(Q4B).
#[derive(Clone, Debug)]
pub struct Quad {
    pub unit: Mos,
    /// Units of Q5A and Q5B; lambda = a / b.
    pub a: usize,
    pub b: usize,
    /// Units of each diode, Q4A and Q4B.
    pub diode_units: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum QuadError {
    NotPmos,
    ZeroUnits,
    /// A one-row common centroid holds at most one device with an odd count (it takes the centre).
    OddCounts(Vec<String>),
    Row(RowError),
}

impl fmt::Display for QuadError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            QuadError::NotPmos => write!(f, "the quad is drawn in PMOS, all four devices in one n-well, so that one body cancels the slope factor"),
            QuadError::ZeroUnits => write!(f, "every quad device needs at least one unit"),
            QuadError::OddCounts(d) => write!(
                f,
                "devices {} all have odd unit counts; a one-row common centroid has one centre; double the counts",
                d.join(", ")
            ),
            QuadError::Row(e) => write!(f, "{e}"),
        }
    }
}

impl std::error::Error for QuadError {}

/// Port order of the quad cell.
pub const QUAD_PORTS: [&str; 8] = ["G4A", "G4B", "S4", "S5", "D5A", "D5B", "NW", "VSS"];

/// A device of the quad by the paper's name.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum QuadDevice {
    Q4A,
    Q4B,
    Q5A,
    Q5B,
}

impl QuadDevice {
    pub fn name(&self) -> &'static str {
        match self {
            QuadDevice::Q4A => "Q4A",
            QuadDevice::Q4B => "Q4B",
            QuadDevice::Q5A => "Q5A",
            QuadDevice::Q5B => "Q5B",
        }
    }

    /// (source, drain, gate) nets.
    fn nets(&self) -> (&'static str, &'static str, &'static str) {
        match self {
            QuadDevice::Q4A => ("S4", "G4A", "G4A"),
            QuadDevice::Q4B => ("S4", "G4B", "G4B"),
            QuadDevice::Q5A => ("S5", "D5A", "G4A"),
            QuadDevice::Q5B => ("S5", "D5B", "G4B"),
        }
    }

    pub fn role(&self) -> &'static str {
        match self {
            QuadDevice::Q4A => "diode Q4A, carries v I",
            QuadDevice::Q4B => "diode Q4B, carries (1 - v) I",
            QuadDevice::Q5A => "output Q5A, a units, carries x of the tail",
            QuadDevice::Q5B => "output Q5B, b units, carries 1 - x of the tail",
        }
    }
}

/// A one-row common-centroid order: a palindrome, so every device's centroid is the row's centre.
/// Half of each count goes to each side, dealt round-robin so that devices interleave; the one odd
/// count (if any) puts a unit in the centre.
pub fn common_centroid_row<T: Copy + PartialEq>(counts: &[(T, usize)]) -> Result<Vec<T>, Vec<T>> {
    let odd: Vec<T> = counts.iter().filter(|(_, c)| c % 2 == 1).map(|(d, _)| *d).collect();
    if odd.len() > 1 {
        return Err(odd);
    }
    let mut left_counts: Vec<(T, usize)> = counts.iter().map(|(d, c)| (*d, c / 2)).collect();
    let mut half = Vec::new();
    while left_counts.iter().any(|(_, c)| *c > 0) {
        for (d, c) in left_counts.iter_mut() {
            if *c > 0 {
                half.push(*d);
                *c -= 1;
            }
        }
    }
    let mut row = half.clone();
    row.extend(odd);
    row.extend(half.iter().rev());
    Ok(row)
}

impl Quad {
    /// lambda = a / b (McNeill, eqn. 11), set by the unit counts.
    pub fn lambda(&self) -> f64 {
        self.a as f64 / self.b as f64
    }

    /// The unit order from left to right, dummies not included.
    pub fn order(&self) -> Result<Vec<QuadDevice>, QuadError> {
        if self.unit.kind != MosKind::P {
            return Err(QuadError::NotPmos);
        }
        if self.a == 0 || self.b == 0 || self.diode_units == 0 {
            return Err(QuadError::ZeroUnits);
        }
        common_centroid_row(&[
            (QuadDevice::Q4A, self.diode_units),
            (QuadDevice::Q5A, self.a),
            (QuadDevice::Q5B, self.b),
            (QuadDevice::Q4B, self.diode_units),
        ])
        .map_err(|odd| QuadError::OddCounts(odd.iter().map(|d| d.name().to_string()).collect()))
    }

    pub fn row(&self) -> Result<DeviceRow, QuadError> {
        let order = self.order()?;
        let mut slots = vec![RowSlot::dummy("DUM_L", self.unit, "NW")];
        let mut seen = std::collections::HashMap::new();
        for d in order {
            let k = seen.entry(d.name()).or_insert(0);
            let (s, dr, g) = d.nets();
            slots.push(RowSlot::new(&format!("{}_{}", d.name(), k), self.unit, s, dr, g, d.role()));
            *k += 1;
        }
        slots.push(RowSlot::dummy("DUM_R", self.unit, "NW"));
        Ok(DeviceRow { kind: MosKind::P, slots, body: "NW".to_string(), substrate: Some("VSS".to_string()), guard: true })
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, QuadError> {
        let ports: Vec<String> = QUAD_PORTS.iter().map(|s| s.to_string()).collect();
        self.row()?.build(name, &ports, tech).map_err(QuadError::Row)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn centroid_row_is_a_palindrome_with_the_odd_count_in_the_centre() {
        let row = common_centroid_row(&[('P', 2), ('A', 2), ('B', 3), ('Q', 2)]).unwrap();
        assert_eq!(row.len(), 9);
        assert_eq!(row[4], 'B');
        let rev: Vec<char> = row.iter().rev().cloned().collect();
        assert_eq!(row, rev);
    }

    #[test]
    fn two_odd_counts_are_refused() {
        assert_eq!(common_centroid_row(&[('A', 3), ('B', 5)]), Err(vec!['A', 'B']));
    }
}
