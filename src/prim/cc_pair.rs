use crate::cell::{Cell, Netlist};
use crate::geom::{Point, Rect};
use crate::prim::guard_ring::{GuardRing, TapKind};
use crate::prim::mos::{um, Mos, MosKind};
use crate::prim::quad::common_centroid_row;
use crate::prim::row::{DeviceRow, RowError, RowSlot, TrackPlan, RING_CLEARANCE, TAP_H, TRACK_SPACE, TRACK_W};
use crate::tech::{self, Tech};
use std::fmt;

/// One device of the pair: `units` parallel copies of `unit`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PairDevice {
    pub unit: Mos,
    pub units: usize,
}

impl fmt::Display for PairDevice {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let u = &self.unit;
        let kind = match u.kind {
            MosKind::N => "nmos",
            MosKind::P => "pmos",
        };
        write!(f, "{} x {kind} w {} l {} ng {}", self.units, um(u.w), um(u.l), u.ng)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CcPattern {
    /// One row: DUM A B B A DUM.
    Abba,
    /// Two rows: A B over B A, a dummy at each row end, both rows in one ring.
    Cross,
}

/// A differential pair, each device split into equal units in a common-centroid pattern with a dummy
/// at every row end, in one guard ring. Ports GA GB S DA DB and the body (VSS, or NW and VSS for PMOS).
#[derive(Clone, Debug)]
pub struct CcPair {
    pub a: PairDevice,
    pub b: PairDevice,
    pub pattern: CcPattern,
}

/// Which device of the pair a unit belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    A,
    B,
}

impl Side {
    fn name(&self) -> &'static str {
        match self {
            Side::A => "A",
            Side::B => "B",
        }
    }

    fn other(&self) -> Side {
        match self {
            Side::A => Side::B,
            Side::B => Side::A,
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum CcPairError {
    ZeroUnits,
    /// The two devices differ: a matched pair needs equal devices.
    Unequal(PairDevice, PairDevice),
    /// Each device needs an even unit count: half on each side of the centre (Abba) or half in
    /// each row (Cross).
    OddUnits(usize),
    Row(RowError),
}

impl fmt::Display for CcPairError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CcPairError::ZeroUnits => write!(f, "each device of a common-centroid pair needs at least one unit"),
            CcPairError::Unequal(a, b) => {
                write!(f, "the pair's devices differ (A is {a}, B is {b}); a matched pair needs equal devices")
            }
            CcPairError::OddUnits(n) => write!(
                f,
                "each device has {n} units; a common centroid needs an even count (half each side, or half each row)"
            ),
            CcPairError::Row(e) => write!(f, "{e}"),
        }
    }
}

impl std::error::Error for CcPairError {}

/// Where the verticals that join the cross's two rows sit, left to right: each A net mirrors its B
/// net about the joined source, as the cross mirrors A onto B.
const CROSS_RISERS: [&str; 5] = ["DA", "GA", "S", "GB", "DB"];

impl CcPair {
    pub fn kind(&self) -> MosKind {
        self.a.unit.kind
    }

    /// The body net: the substrate for NMOS, the well for PMOS.
    pub fn body(&self) -> &'static str {
        match self.kind() {
            MosKind::N => "VSS",
            MosKind::P => "NW",
        }
    }

    /// Ports: GA GB S DA DB, the body, and VSS for a PMOS pair's substrate ring.
    pub fn ports(&self) -> Vec<String> {
        let mut p: Vec<String> = ["GA", "GB", "S", "DA", "DB"].iter().map(|s| s.to_string()).collect();
        p.push(self.body().to_string());
        if self.kind() == MosKind::P {
            p.push("VSS".to_string());
        }
        p
    }

    fn check(&self) -> Result<(), CcPairError> {
        if self.a.units == 0 || self.b.units == 0 {
            return Err(CcPairError::ZeroUnits);
        }
        if self.a != self.b {
            return Err(CcPairError::Unequal(self.a, self.b));
        }
        if self.a.units % 2 == 1 {
            return Err(CcPairError::OddUnits(self.a.units));
        }
        Ok(())
    }

    /// The units of each row from left to right, top row first, dummies not included.
    pub fn placement(&self) -> Result<Vec<Vec<Side>>, CcPairError> {
        self.check()?;
        let n = self.a.units;
        Ok(match self.pattern {
            CcPattern::Abba => {
                vec![common_centroid_row(&[(Side::A, n), (Side::B, n)]).map_err(|_| CcPairError::OddUnits(n))?]
            }
            CcPattern::Cross => {
                // Every column holds one A and one B, and each row holds n / 2 of each, so both
                // centroids sit at the middle of the array in x and in y.
                let top: Vec<Side> = (0..n).map(|i| if i % 2 == 0 { Side::A } else { Side::B }).collect();
                let bottom = top.iter().map(Side::other).collect();
                vec![top, bottom]
            }
        })
    }

    fn slot(&self, side: Side, index: usize) -> RowSlot {
        let (drain, gate) = match side {
            Side::A => ("DA", "GA"),
            Side::B => ("DB", "GB"),
        };
        let role = format!("device {}, unit {} of {}", side.name(), index + 1, self.a.units);
        RowSlot::new(&format!("{}_{index}", side.name()), self.a.unit, "S", drain, gate, &role)
    }

    /// One DeviceRow a row of the placement, each with its dummies; unit names run on across rows.
    pub fn rows(&self) -> Result<Vec<DeviceRow>, CcPairError> {
        let placement = self.placement()?;
        let body = self.body();
        let (mut na, mut nb) = (0, 0);
        let mut rows = Vec::new();
        for (r, sides) in placement.iter().enumerate() {
            // Dummies: DUM_L / DUM_R in a single row; DUM_TL .. DUM_BR in the cross.
            let tag = match (self.pattern, r) {
                (CcPattern::Abba, _) => "",
                (CcPattern::Cross, 0) => "T",
                (CcPattern::Cross, _) => "B",
            };
            let mut slots = vec![RowSlot::dummy(&format!("DUM_{tag}L"), self.a.unit, body)];
            for side in sides {
                let k = match side {
                    Side::A => &mut na,
                    Side::B => &mut nb,
                };
                slots.push(self.slot(*side, *k));
                *k += 1;
            }
            slots.push(RowSlot::dummy(&format!("DUM_{tag}R"), self.a.unit, body));
            let substrate = (self.kind() == MosKind::P).then(|| "VSS".to_string());
            rows.push(DeviceRow { kind: self.kind(), slots, body: body.to_string(), substrate, guard: true });
        }
        Ok(rows)
    }

    /// Tracks of a row: each drain between the source and the other drain, a source shield on the
    /// far side, so DA and DB see the same neighbours and cross the same tracks. `swapped` gives the
    /// A-for-B image, used by the cross's top row so the cell is its own mirror image with A and B exchanged.
    pub fn track_plan(swapped: bool) -> TrackPlan {
        let (a, b) = if swapped { ("B", "A") } else { ("A", "B") };
        let names = |list: &[&str]| list.iter().map(|s| s.to_string()).collect();
        TrackPlan { top: names(&[&format!("G{a}"), &format!("G{b}")]), bottom: names(&["S", &format!("D{a}"), &format!("D{b}"), "S"]) }
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, CcPairError> {
        let rows = self.rows()?;
        match self.pattern {
            CcPattern::Abba => {
                rows[0].build_planned(name, &self.ports(), &Self::track_plan(false), tech).map_err(CcPairError::Row)
            }
            CcPattern::Cross => self.build_cross(name, &rows[0], &rows[1], tech),
        }
    }

    /// The cross: the bottom row as DeviceRow draws it, the top row mirrored above it so that the
    /// two rows' gate tracks face each other, Metal3 verticals joining each net's two tracks, and
    /// one ring whose bottom and top sides lie where each row's own tie would be.
    fn build_cross(&self, name: &str, top: &DeviceRow, bottom: &DeviceRow, tech: &Tech) -> Result<Cell, CcPairError> {
        let r = &tech.rules;
        let body = self.body();
        let row_ports: Vec<String> = self.ports().into_iter().filter(|p| p != "VSS" || body == "VSS").collect();
        let low = bottom.build_untied("row", &row_ports, Some(&Self::track_plan(false)), tech).map_err(CcPairError::Row)?;
        let high = top.build_untied("row", &row_ports, Some(&Self::track_plan(true)), tech).map_err(CcPairError::Row)?;
        let pin = |c: &Cell, net: &str| {
            c.pins.iter().find(|p| p.net == net).map(|p| p.rect).expect("the row pins every port")
        };

        // The top row, mirrored about y = mirror / 2, keeps TRACK_SPACE between the facing tracks.
        let m2_top = low.shapes_on(tech::METAL2.drawing).map(|s| s.y1).max().expect("a row has tracks");
        let mirror = 2 * m2_top + TRACK_SPACE;
        let flip = |s: &Rect| Rect::new(s.x0, mirror - s.y1, s.x1, mirror - s.y0);

        let mut cell = Cell::new(name);
        cell.shapes.extend(low.shapes.iter().cloned());
        for s in &high.shapes {
            cell.add(s.layer, flip(&s.rect));
        }

        // Both rows' untied Metal1 (where a strip would be) become the ring's bottom and top sides.
        let tie = pin(&low, body);
        let ring_tap = match self.kind() {
            MosKind::N => TapKind::P,
            MosKind::P => TapKind::N,
        };
        let around = Rect::new(tie.x0 - RING_CLEARANCE, tie.y1, tie.x1 + RING_CLEARANCE, flip(&tie).y0);
        let ring = GuardRing { tap: ring_tap, around, width: TAP_H };
        let sides = ring.draw(&mut cell, tech);
        let mut substrate = None;
        if self.kind() == MosKind::P {
            // p+ ring outside the well the n+ ring draws, two well-edge spaces (NW.d) away, as the quad's.
            let well = sides.outer.grow(r.nw_e);
            let sub = GuardRing { tap: TapKind::P, around: well.grow(2 * r.nw_c), width: TAP_H };
            substrate = Some(sub.draw(&mut cell, tech).bottom);
        }

        // Metal3 verticals, one a net, centred on the array, with a Via2 on each of the net's tracks.
        let pitch = TRACK_W + TRACK_SPACE;
        let centre = tie.centre().x;
        let first = centre - (CROSS_RISERS.len() as i64 - 1) * pitch / 2;
        for (i, net) in CROSS_RISERS.iter().enumerate() {
            let x = tech.grid_floor(first + i as i64 * pitch);
            let (lo, hi) = (pin(&low, net), flip(&pin(&high, net)));
            let (y0, y1) = (lo.centre().y, hi.centre().y);
            for y in [y0, y1] {
                cell.draw(&tech::VIA2, Rect::centred(x, y, r.vn_a, r.vn_a));
            }
            cell.draw(&tech::METAL3, Rect::new(x - TRACK_W / 2, y0 - TRACK_W / 2, x + TRACK_W / 2, y1 + TRACK_W / 2));
        }

        // Ports on the bottom row's tracks, the body on the ring's bottom side.
        for p in self.ports() {
            if p == body {
                cell.pin(&p, &tech::METAL1, sides.bottom);
            } else if p == "VSS" {
                cell.pin(&p, &tech::METAL1, substrate.expect("a PMOS pair draws its substrate ring"));
            } else {
                cell.pin(&p, &tech::METAL2, pin(&low, &p));
            }
        }
        let mut devices = high.netlist.devices;
        devices.extend(low.netlist.devices);
        cell.netlist = Netlist { ports: self.ports(), devices };
        Ok(cell)
    }
}

/// The centre of each unit's channel, doubled to stay exact: Activ that a gate crosses, sorted by
/// row (top first) and then from left to right. Dummies are included, at each row's ends.
pub fn channel_centres_x2(cell: &Cell) -> Vec<Vec<Point>> {
    let gates: Vec<&Rect> = cell.shapes_on(tech::GATPOLY.drawing).collect();
    let mut centres: Vec<Point> = cell
        .shapes_on(tech::ACTIV.drawing)
        .filter(|a| gates.iter().any(|g| g.overlaps(a)))
        .map(|a| Point::new(a.x0 + a.x1, a.y0 + a.y1))
        .collect();
    centres.sort_by_key(|p| (-p.y, p.x));
    let mut rows: Vec<Vec<Point>> = Vec::new();
    for p in centres {
        match rows.last_mut() {
            Some(row) if row[0].y == p.y => row.push(p),
            _ => rows.push(vec![p]),
        }
    }
    rows
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::write;

    fn unit(kind: MosKind) -> Mos {
        Mos::new(kind, 2000, 500, 2).unwrap()
    }

    fn pair(kind: MosKind, units: usize, pattern: CcPattern) -> CcPair {
        let d = PairDevice { unit: unit(kind), units };
        CcPair { a: d, b: d, pattern }
    }

    /// Each device's centroid from the drawn channels, as a sum and a count.
    fn centroids(p: &CcPair, cell: &Cell) -> [(i64, i64, i64); 2] {
        let placement = p.placement().unwrap();
        let drawn = channel_centres_x2(cell);
        assert_eq!(drawn.len(), placement.len(), "one drawn row a placement row");
        let mut sums = [(0, 0, 0); 2];
        for (row, sides) in drawn.iter().zip(&placement) {
            assert_eq!(row.len(), sides.len() + 2, "the units and a dummy at each end");
            for (c, side) in row[1..row.len() - 1].iter().zip(sides) {
                let s = &mut sums[(*side == Side::B) as usize];
                *s = (s.0 + c.x, s.1 + c.y, s.2 + 1);
            }
        }
        sums
    }

    #[test]
    fn both_centroids_coincide_in_each_pattern() {
        let tech = Tech::sg13g2();
        for kind in [MosKind::N, MosKind::P] {
            for (pattern, units) in
                [(CcPattern::Abba, 2), (CcPattern::Abba, 4), (CcPattern::Cross, 2), (CcPattern::Cross, 4)]
            {
                let p = pair(kind, units, pattern);
                let cell = p.build("cc", &tech).unwrap();
                let [(ax, ay, an), (bx, by, bn)] = centroids(&p, &cell);
                assert_eq!((an, bn), (units as i64, units as i64));
                assert_eq!((ax, ay), (bx, by), "{kind:?} {pattern:?} x {units}: centroids of A and B differ");
            }
        }
    }

    #[test]
    fn patterns_are_abba_and_the_cross() {
        use Side::{A, B};
        assert_eq!(pair(MosKind::N, 2, CcPattern::Abba).placement().unwrap(), vec![vec![A, B, B, A]]);
        assert_eq!(pair(MosKind::N, 2, CcPattern::Cross).placement().unwrap(), vec![vec![A, B], vec![B, A]]);
        assert_eq!(pair(MosKind::N, 4, CcPattern::Abba).placement().unwrap(), vec![vec![A, B, A, B, B, A, B, A]]);
        assert_eq!(
            pair(MosKind::N, 4, CcPattern::Cross).placement().unwrap(),
            vec![vec![A, B, A, B], vec![B, A, B, A]]
        );
    }

    #[test]
    fn netlist_carries_the_unit_and_its_counts() {
        let tech = Tech::sg13g2();
        for kind in [MosKind::N, MosKind::P] {
            for pattern in [CcPattern::Abba, CcPattern::Cross] {
                for units in [2, 4] {
                    let p = pair(kind, units, pattern);
                    let cell = p.build("cc", &tech).unwrap();
                    let text = write::spice::subckt(&cell);
                    let lines = |prefix: &str| text.lines().filter(|l| l.starts_with(prefix)).count();
                    assert_eq!(lines("XA_"), units, "{pattern:?}");
                    assert_eq!(lines("XB_"), units, "{pattern:?}");
                    let dummies = if pattern == CcPattern::Abba { 2 } else { 4 };
                    assert_eq!(lines("XDUM_"), dummies, "a dummy at each row end");
                    let model = kind.model(&tech);
                    for d in &cell.netlist.devices {
                        assert_eq!(d.model, model);
                        let params: Vec<(&str, &str)> =
                            d.params.iter().map(|(k, v)| (k.as_str(), v.as_str())).collect();
                        assert_eq!(params, vec![("w", "2u"), ("l", "0.5u"), ("ng", "2"), ("m", "1")], "{}", d.name);
                        assert_eq!(d.nets[3], p.body());
                        let (drain, gate, source) = (&d.nets[0], &d.nets[1], &d.nets[2]);
                        match &d.name[..2] {
                            "XA" => assert_eq!([drain, gate, source], ["DA", "GA", "S"]),
                            "XB" => assert_eq!([drain, gate, source], ["DB", "GB", "S"]),
                            _ => assert!(d.nets.iter().all(|n| n == p.body()), "{} is a dummy", d.name),
                        }
                    }
                    assert_eq!(cell.netlist.ports, p.ports());
                    cell.validate(tech.rules.grid).unwrap();
                }
            }
        }
    }

    #[test]
    fn bad_pairs_are_clear_errors() {
        let tech = Tech::sg13g2();
        for pattern in [CcPattern::Abba, CcPattern::Cross] {
            let zero = pair(MosKind::N, 0, pattern);
            assert_eq!(zero.build("cc", &tech).unwrap_err(), CcPairError::ZeroUnits);
            let mut one_zero = pair(MosKind::N, 2, pattern);
            one_zero.b.units = 0;
            assert_eq!(one_zero.build("cc", &tech).unwrap_err(), CcPairError::ZeroUnits);

            let mut counts = pair(MosKind::N, 2, pattern);
            counts.b.units = 4;
            let e = counts.build("cc", &tech).unwrap_err();
            assert!(e.to_string().contains("A is 2 x nmos w 2u l 0.5u ng 2, B is 4 x nmos"), "{e}");

            let mut sizes = pair(MosKind::N, 2, pattern);
            sizes.b.unit = Mos::new(MosKind::N, 2000, 1000, 2).unwrap();
            assert!(matches!(sizes.build("cc", &tech), Err(CcPairError::Unequal(..))));

            let mut kinds = pair(MosKind::N, 2, pattern);
            kinds.b.unit = unit(MosKind::P);
            assert!(matches!(kinds.build("cc", &tech), Err(CcPairError::Unequal(..))));

            let odd = pair(MosKind::N, 3, pattern);
            let e = odd.build("cc", &tech).unwrap_err();
            assert_eq!(e, CcPairError::OddUnits(3));
            assert!(e.to_string().contains("even count"), "{e}");
        }
    }

    /// The drawn rectangles of some layers, sorted, after `map`.
    fn drawn(cell: &Cell, keep: impl Fn(&tech::GdsLayer) -> bool, map: impl Fn(&Rect) -> Rect) -> Vec<(i16, i16, [i64; 4])> {
        let mut v: Vec<_> = cell
            .shapes
            .iter()
            .filter(|s| keep(&s.layer))
            .map(|s| {
                let r = map(&s.rect);
                (s.layer.number, s.layer.datatype, [r.x0, r.y0, r.x1, r.y1])
            })
            .collect();
        v.sort();
        v
    }

    #[test]
    fn abba_is_its_own_mirror_image() {
        let tech = Tech::sg13g2();
        for kind in [MosKind::N, MosKind::P] {
            for units in [2, 4] {
                let cell = pair(kind, units, CcPattern::Abba).build("cc", &tech).unwrap();
                let b = cell.bbox().unwrap();
                let flip = |r: &Rect| Rect::new(b.x0 + b.x1 - r.x1, r.y0, b.x0 + b.x1 - r.x0, r.y1);
                let mirrored = drawn(&cell, |_| true, flip);
                let asymmetric: Vec<_> = drawn(&cell, |_| true, |r| *r).into_iter().filter(|s| !mirrored.contains(s)).collect();
                assert!(asymmetric.is_empty(), "{kind:?} x {units}: {} shapes without a mirror image, e.g. {:?}", asymmetric.len(), asymmetric.first());
            }
        }
    }

    #[test]
    fn cross_mirrors_a_onto_b_about_its_middle() {
        // The Metal3 joins are left out: each runs from one row's track of its net to the other's.
        let tech = Tech::sg13g2();
        for kind in [MosKind::N, MosKind::P] {
            for units in [2, 4] {
                let p = pair(kind, units, CcPattern::Cross);
                let cell = p.build("cc", &tech).unwrap();
                let rows = channel_centres_x2(&cell);
                let axis_x2 = (rows[0][0].y + rows[1][0].y) / 2;
                let flip = |r: &Rect| Rect::new(r.x0, axis_x2 - r.y1, r.x1, axis_x2 - r.y0);
                let keep = |l: &tech::GdsLayer| *l != tech::METAL3.drawing && *l != tech::VIA2.drawing;
                assert_eq!(drawn(&cell, keep, flip), drawn(&cell, keep, |r| *r), "{kind:?} x {units}");

                // the image of each A unit is a B unit
                let placement = p.placement().unwrap();
                assert_eq!(placement[0].iter().map(Side::other).collect::<Vec<_>>(), placement[1]);
            }
        }
    }

    #[test]
    fn drain_tracks_sit_between_the_source_and_a_source_shield() {
        let plan = CcPair::track_plan(false);
        assert_eq!(plan.bottom, ["S", "DA", "DB", "S"]);
        assert_eq!(plan.top, ["GA", "GB"]);
        let swapped = CcPair::track_plan(true);
        assert_eq!(swapped.bottom, ["S", "DB", "DA", "S"]);
        assert_eq!(swapped.top, ["GB", "GA"]);
    }

    #[test]
    fn a_plan_that_misses_or_adds_a_net_is_refused() {
        let tech = Tech::sg13g2();
        let p = pair(MosKind::N, 2, CcPattern::Abba);
        let row = p.rows().unwrap().remove(0);
        let mut plan = CcPair::track_plan(false);
        plan.bottom.retain(|n| n != "DB");
        let e = row.build_planned("cc", &p.ports(), &plan, &tech).unwrap_err();
        assert_eq!(e.to_string(), "track plan: drain or source net 'DB' has no track");
        let mut plan = CcPair::track_plan(false);
        plan.top.push("GC".to_string());
        let e = row.build_planned("cc", &p.ports(), &plan, &tech).unwrap_err();
        assert_eq!(e.to_string(), "track plan: 'GC' is no gate net of the row");
    }

    #[test]
    fn cross_is_one_ring_around_both_rows() {
        let tech = Tech::sg13g2();
        let cell = pair(MosKind::N, 2, CcPattern::Cross).build("cc", &tech).unwrap();
        // One tap: four ring sides, no strip of either row.
        let psd = cell.shapes_on(tech::PSD.drawing).count();
        assert_eq!(psd, 4, "pSD only over the ring's four sides");
        let rows = channel_centres_x2(&cell);
        assert_eq!(rows.len(), 2);
        // Every join is a Metal3 vertical with a Via2 at each end.
        assert_eq!(cell.shapes_on(tech::METAL3.drawing).count(), CROSS_RISERS.len());
        assert_eq!(cell.shapes_on(tech::VIA2.drawing).count(), 2 * CROSS_RISERS.len());
    }
}
