//! Mirror: a current mirror of ratio m : n from one unit device, in one DeviceRow.
//!
//! - The reference side has m units, diode-connected: gate and drain on IN.
//! - The output side has n units with their gates on IN and their drains on OUT.
//! - All sources are joined on S; the body is the row's body (NW for PMOS, VSS for NMOS), tied by a
//!   closed guard ring; a PMOS row also has a p+ substrate ring outside its well, labelled VSS.
//! - The units are interleaved so that both sides share one centroid wherever m : n allows it,
//!   with a dummy at each row end.
//!
//! With `cascode`, each unit has a cascode unit in series above its drain, gate on the port VCASC:
//! the wide-swing cascode mirror. The reference's main units keep their gates on IN, the cascode's
//! drain, so the diode is taken across both devices and the main units' drains (IN_MID, OUT_MID)
//! sit one cascode VGS below VCASC on both sides. VCASC is a port, not a self-biased node, because
//! its best value (main VDS just above saturation) depends on the current and the supply that the
//! user of the mirror chooses; a self-biased gate would need a bias branch or a resistor that the
//! row does not hold.

use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::row::{DeviceRow, RowError, RowSlot};
use crate::tech::Tech;
use std::fmt;

#[derive(Clone, Debug)]
pub struct Mirror {
    pub unit: Mos,
    /// Units of the reference (diode) side.
    pub m: usize,
    /// Units of the output side; the output current is n / m times the input current.
    pub n: usize,
    /// A cascode unit above every main unit, gates on VCASC.
    pub cascode: bool,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum MirrorError {
    ZeroUnits { m: usize, n: usize },
    Row(RowError),
}

impl fmt::Display for MirrorError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MirrorError::ZeroUnits { m, n } => {
                write!(f, "a mirror of ratio {m} : {n} has a side of 0 units; both m and n must be at least 1")
            }
            MirrorError::Row(e) => write!(f, "{e}"),
        }
    }
}

impl std::error::Error for MirrorError {}

/// A side of the mirror.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MirrorSide {
    /// The diode, m units.
    Reference,
    /// The output, n units.
    Output,
}

impl MirrorSide {
    /// One letter for a pattern: A for the reference, B for the output.
    pub fn letter(&self) -> char {
        match self {
            MirrorSide::Reference => 'A',
            MirrorSide::Output => 'B',
        }
    }
}

/// The unit order of an m : n mirror, left to right, dummies not included.
///
/// The order is a palindrome except for its centre. Each half holds m / 2 reference and n / 2 output
/// units, the smaller count spread evenly among the larger (unit k of the smaller count at index
/// floor((2k + 1) t / 2c) of a half of t units). The odd units go in the centre: one odd count
/// puts its unit there and both centroids are the row's centre; two odd counts put A B there, and the
/// centroids are (m + n) / 2mn slot pitches apart, the least that any one-row order can give, since
/// the centroid difference moves in steps of (m + n) / mn and the exact zero needs a half step then.
pub fn mirror_order(m: usize, n: usize) -> Result<Vec<MirrorSide>, MirrorError> {
    if m == 0 || n == 0 {
        return Err(MirrorError::ZeroUnits { m, n });
    }
    let (a, b) = (m / 2, n / 2);
    let (minor, major, c) =
        if a <= b { (MirrorSide::Reference, MirrorSide::Output, a) } else { (MirrorSide::Output, MirrorSide::Reference, b) };
    let t = a + b;
    let mut half = vec![major; t];
    for k in 0..c {
        half[(2 * k + 1) * t / (2 * c)] = minor;
    }
    let mut order = half.clone();
    if m % 2 == 1 {
        order.push(MirrorSide::Reference);
    }
    if n % 2 == 1 {
        order.push(MirrorSide::Output);
    }
    order.extend(half.iter().rev());
    Ok(order)
}

/// The order as letters, A for the reference and B for the output: "BBABB" for 1 : 4.
pub fn pattern(order: &[MirrorSide]) -> String {
    order.iter().map(|s| s.letter()).collect()
}

impl Mirror {
    /// The body net: the substrate for NMOS, the well for PMOS.
    pub fn body(&self) -> &'static str {
        match self.unit.kind {
            MosKind::N => "VSS",
            MosKind::P => "NW",
        }
    }

    /// IN, OUT, S, VCASC (cascode only), the body, and VSS for a PMOS row's substrate ring.
    pub fn ports(&self) -> Vec<String> {
        let mut p = vec!["IN", "OUT", "S"];
        if self.cascode {
            p.push("VCASC");
        }
        p.push(self.body());
        if self.unit.kind == MosKind::P {
            p.push("VSS");
        }
        p.iter().map(|s| s.to_string()).collect()
    }

    /// n / m, the output current over the input current that the unit counts set.
    pub fn ratio(&self) -> f64 {
        self.n as f64 / self.m as f64
    }

    pub fn order(&self) -> Result<Vec<MirrorSide>, MirrorError> {
        mirror_order(self.m, self.n)
    }

    /// The row: DUM_L, the units in `order` (each followed by its cascode unit with `cascode`), DUM_R.
    pub fn row(&self) -> Result<DeviceRow, MirrorError> {
        let body = self.body();
        let mut slots = vec![RowSlot::dummy("DUM_L", self.unit, body)];
        let (mut refs, mut outs) = (0, 0);
        for side in self.order()? {
            let (k, drain_net) = match side {
                MirrorSide::Reference => (&mut refs, "IN"),
                MirrorSide::Output => (&mut outs, "OUT"),
            };
            let (name, role) = match side {
                MirrorSide::Reference => ("REF", "reference, diode: gate on IN, drain on IN"),
                MirrorSide::Output => ("OUT", "output, gate on IN, drain on OUT"),
            };
            if self.cascode {
                let mid = format!("{drain_net}_MID");
                let (main_role, casc_role) = match side {
                    MirrorSide::Reference => (
                        "reference, gate on IN (its cascode's drain), drain on IN_MID",
                        "cascode of the reference, gate on VCASC, drain on IN",
                    ),
                    MirrorSide::Output => (
                        "output, gate on IN, drain on OUT_MID",
                        "cascode of the output, gate on VCASC, drain on OUT",
                    ),
                };
                slots.push(RowSlot::new(&format!("{name}_{k}"), self.unit, "S", &mid, "IN", main_role));
                slots.push(RowSlot::new(&format!("C{name}_{k}"), self.unit, &mid, drain_net, "VCASC", casc_role));
            } else {
                slots.push(RowSlot::new(&format!("{name}_{k}"), self.unit, "S", drain_net, "IN", role));
            }
            *k += 1;
        }
        slots.push(RowSlot::dummy("DUM_R", self.unit, body));
        let substrate = (self.unit.kind == MosKind::P).then(|| "VSS".to_string());
        Ok(DeviceRow { kind: self.unit.kind, slots, body: body.to_string(), substrate, guard: true })
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, MirrorError> {
        self.row()?.build(name, &self.ports(), tech).map_err(MirrorError::Row)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::write::spice;

    fn unit() -> Mos {
        Mos::new(MosKind::P, 2000, 1000, 2).unwrap()
    }

    fn mirror(m: usize, n: usize, cascode: bool) -> Mirror {
        Mirror { unit: unit(), m, n, cascode }
    }

    /// Centroid of each side's main units in slot pitches: every slot of the row is the same unit,
    /// so a slot's index is its position.
    fn centroids(row: &DeviceRow) -> (f64, f64) {
        let mean = |prefix: &str| {
            let idx: Vec<f64> =
                row.slots.iter().enumerate().filter(|(_, s)| s.name.starts_with(prefix)).map(|(i, _)| i as f64).collect();
            idx.iter().sum::<f64>() / idx.len() as f64
        };
        (mean("REF_"), mean("OUT_"))
    }

    #[test]
    fn a_side_of_zero_units_is_an_error() {
        let tech = Tech::sg13g2();
        for (m, n) in [(0, 4), (1, 0), (0, 0)] {
            let err = mirror(m, n, false).build("mirror", &tech).unwrap_err();
            assert_eq!(err, MirrorError::ZeroUnits { m, n });
            assert!(err.to_string().contains("at least 1"), "{err}");
        }
    }

    #[test]
    fn patterns_are_the_documented_ones() {
        for (m, n, want) in [
            (1, 4, "BBABB"),
            (2, 4, "BABBAB"),
            (1, 1, "AB"),
            (1, 2, "BAB"),
            (2, 1, "ABA"),
            (1, 3, "BABB"),
            (4, 4, "BABAABAB"),
            (2, 8, "BBABBBBABB"),
            (4, 1, "AABAA"),
        ] {
            assert_eq!(pattern(&mirror_order(m, n).unwrap()), want, "{m} : {n}");
        }
    }

    #[test]
    fn netlist_has_the_units_with_the_unit_size() {
        let tech = Tech::sg13g2();
        for (m, n, cascode) in [(1, 4, false), (2, 4, false), (3, 5, false), (1, 4, true), (2, 3, true)] {
            let cell = mirror(m, n, cascode).build("mirror", &tech).unwrap();
            let text = spice::subckt(&cell);
            let count = |p: &str| text.lines().filter(|l| l.starts_with(p)).count();
            assert_eq!(count("XREF_"), m);
            assert_eq!(count("XOUT_"), n);
            assert_eq!(count("XCREF_"), if cascode { m } else { 0 });
            assert_eq!(count("XCOUT_"), if cascode { n } else { 0 });
            assert_eq!(count("XDUM_"), 2, "a dummy at each row end");
            let per_unit = if cascode { 2 } else { 1 };
            assert_eq!(cell.netlist.devices.len(), per_unit * (m + n) + 2);
            for d in &cell.netlist.devices {
                assert_eq!(d.model, "sg13_lv_pmos");
                assert_eq!(d.nets[3], "NW", "{} body", d.name);
                assert!(text.contains(&format!("{} ", d.name)));
                let params: Vec<(&str, &str)> = d.params.iter().map(|(k, v)| (k.as_str(), v.as_str())).collect();
                assert_eq!(params, [("w", "2u"), ("l", "1u"), ("ng", "2"), ("m", "1")], "{}", d.name);
            }
        }
    }

    #[test]
    fn the_diode_has_gate_and_drain_on_one_net_and_outputs_follow_its_gate() {
        let cell = mirror(1, 4, false).build("mirror", &Tech::sg13g2()).unwrap();
        assert_eq!(cell.netlist.ports, ["IN", "OUT", "S", "NW", "VSS"]);
        for d in &cell.netlist.devices {
            let (drain, gate, source) = (d.nets[0].as_str(), d.nets[1].as_str(), d.nets[2].as_str());
            match &d.name[..4] {
                "XREF" => assert_eq!((drain, gate, source), ("IN", "IN", "S")),
                "XOUT" => assert_eq!((drain, gate, source), ("OUT", "IN", "S")),
                "XDUM" => assert_eq!((drain, gate, source), ("NW", "NW", "NW")),
                other => panic!("unexpected device {other}"),
            }
        }
    }

    #[test]
    fn cascode_puts_a_unit_in_series_with_each_side() {
        let cell = mirror(1, 4, true).build("mirror", &Tech::sg13g2()).unwrap();
        assert_eq!(cell.netlist.ports, ["IN", "OUT", "S", "VCASC", "NW", "VSS"]);
        for d in &cell.netlist.devices {
            let (drain, gate, source) = (d.nets[0].as_str(), d.nets[1].as_str(), d.nets[2].as_str());
            match d.name.split('_').next().unwrap() {
                "XREF" => assert_eq!((drain, gate, source), ("IN_MID", "IN", "S")),
                "XCREF" => assert_eq!((drain, gate, source), ("IN", "VCASC", "IN_MID")),
                "XOUT" => assert_eq!((drain, gate, source), ("OUT_MID", "IN", "S")),
                "XCOUT" => assert_eq!((drain, gate, source), ("OUT", "VCASC", "OUT_MID")),
                "XDUM" => assert_eq!((drain, gate, source), ("NW", "NW", "NW")),
                other => panic!("unexpected device {other}"),
            }
        }
    }

    #[test]
    fn nmos_mirror_has_its_body_on_vss_and_no_substrate_port() {
        let unit = Mos::new(MosKind::N, 2000, 1000, 2).unwrap();
        let cell = Mirror { unit, m: 1, n: 4, cascode: false }.build("mirror_n", &Tech::sg13g2()).unwrap();
        assert_eq!(cell.netlist.ports, ["IN", "OUT", "S", "VSS"]);
        assert!(cell.netlist.devices.iter().all(|d| d.model == "sg13_lv_nmos" && d.nets[3] == "VSS"));
    }

    #[test]
    fn centroids_are_equal_when_the_counts_allow() {
        for cascode in [false, true] {
            for (m, n) in [(1, 4), (2, 4), (1, 2), (4, 4), (2, 8), (3, 4), (4, 1), (2, 2)] {
                let (a, b) = centroids(&mirror(m, n, cascode).row().unwrap());
                assert!((a - b).abs() < 1e-12, "{m} : {n} cascode {cascode}: A at {a}, B at {b}");
            }
        }
    }

    /// Two odd counts cannot share a centroid in one row; the order is then off by (m + n) / 2mn
    /// pitches, and a search of every order of up to 10 units finds none closer.
    #[test]
    fn two_odd_counts_are_off_by_the_least_that_one_row_allows() {
        for (m, n) in [(1, 1), (1, 3), (3, 3), (1, 5), (3, 5), (5, 5), (1, 9), (3, 7)] {
            let (a, b) = centroids(&mirror(m, n, false).row().unwrap());
            let want = (m + n) as f64 / (2 * m * n) as f64;
            assert!(((b - a).abs() - want).abs() < 1e-12, "{m} : {n}: off by {}, want {want}", (b - a).abs());
            let t = m + n;
            let mut best = f64::INFINITY;
            for mask in 0u32..(1 << t) {
                if mask.count_ones() as usize != m {
                    continue;
                }
                let (mut sa, mut sb) = (0.0, 0.0);
                for i in 0..t {
                    if mask >> i & 1 == 1 { sa += i as f64 } else { sb += i as f64 }
                }
                best = best.min((sa / m as f64 - sb / n as f64).abs());
            }
            assert!((best - want).abs() < 1e-12, "{m} : {n}: search finds {best}, order gives {want}");
        }
    }
}
