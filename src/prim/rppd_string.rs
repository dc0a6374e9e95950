use crate::cell::{Cell, Device, Netlist};
use crate::geom::Rect;
use crate::prim::guard_ring::{GuardRing, TapKind};
use crate::prim::mos::um;
use crate::tech::{self, RppdRules, Tech, RPPD_MODEL};
use std::fmt;

/// Poly space between neighbouring bars: above rppd_minPS (0.18 um) and Gat.b, and wide enough
/// that the Metal1 heads of two bars that are not strapped stay M1.b apart.
pub const BAR_SPACE: i64 = 400;
/// From the array's pSD and EXTBlock to the ring's inner edge: the ring's own pSD then clears
/// the EXTBlock by more than EXTB.c (0.31 um) and the array's pSD by more than pSD.b.
pub const RING_CLEARANCE: i64 = 600;
/// Width of the ring's Activ: one contact with the Activ enclosure on both sides.
pub const RING_W: i64 = 300;

/// Sheet resistance of rppd at tt (cornerRES.lib, section res_typ: rsh_rppd = 260 ohm/sq).
pub const R_SHEET_TYP: f64 = 260.0;
/// End resistance of one head (resistors_mod.lib, subckt rppd: rz = rzspec / w, rzspec 35e-6 ohm m).
pub const R_END_OHM_M: f64 = 35e-6;
/// The model's width offset (resistors_mod.lib: weff = w + 0.006 um).
pub const W_OFFSET_M: f64 = 6e-9;

/// The substrate net: the ring, both dummies and every body's third terminal.
pub const SUBSTRATE: &str = "VSS";

/// rppd bars in series with a tap at every junction, joined by Metal1 straps at alternating ends, a
/// dummy bar at each end and a p+ ring around them. Sizes in nm: every segment is one bar of body
/// width w and body length l (between the SalBlock's edges). EXTBlock (111/0) must be drawn over
/// bodies and heads: the kit's DRC deck passes without it, but Magic reads a body as rppd only under
/// EXTBlock, SalBlock and pSD.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RppdString {
    pub segments: usize,
    pub w: i64,
    pub l: i64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RppdError {
    NoSegments,
    BelowMinimum { what: &'static str, value: i64, min: i64 },
    OffGrid { what: &'static str, value: i64, grid: i64 },
}

impl fmt::Display for RppdError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RppdError::NoSegments => write!(f, "an rppd string needs at least one segment"),
            RppdError::BelowMinimum { what, value, min } => {
                write!(f, "rppd {what} {value} nm is below the kit's minimum {min} nm")
            }
            RppdError::OffGrid { what, value, grid } => {
                write!(f, "rppd {what} {value} nm is not on the {grid} nm grid")
            }
        }
    }
}

impl std::error::Error for RppdError {}

/// One resistor bar of the string: the nets of its two heads.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bar {
    pub from: String,
    pub to: String,
    /// Segment the bar belongs to (0 for the first).
    pub segment: usize,
}

impl RppdString {
    /// Refuses what the kit cannot make or the grid cannot hold.
    pub fn new(segments: usize, w: i64, l: i64) -> Result<RppdString, RppdError> {
        let s = RppdString { segments, w, l };
        s.check(&Tech::sg13g2())?;
        Ok(s)
    }

    fn check(&self, tech: &Tech) -> Result<(), RppdError> {
        let rr = RppdRules::sg13g2();
        let grid = tech.rules.grid;
        if self.segments == 0 {
            return Err(RppdError::NoSegments);
        }
        for (what, value, min) in [("w", self.w, rr.min_w), ("l", self.l, rr.min_l)] {
            if value < min {
                return Err(RppdError::BelowMinimum { what, value, min });
            }
            if value % grid != 0 {
                return Err(RppdError::OffGrid { what, value, grid });
            }
        }
        Ok(())
    }

    /// Net of junction i: A before the first segment, B after the last, T1 .. T(n-1) between.
    pub fn junction(&self, i: usize) -> String {
        match i {
            0 => "A".to_string(),
            i if i == self.segments => "B".to_string(),
            i => format!("T{i}"),
        }
    }

    /// Ports: A, T1 .. T(n-1), B, then the substrate.
    pub fn ports(&self) -> Vec<String> {
        let mut p: Vec<String> = (0..=self.segments).map(|i| self.junction(i)).collect();
        p.push(SUBSTRATE.to_string());
        p
    }

    /// The bars left to right, dummies not included. One bar a segment.
    pub fn bars(&self) -> Vec<Bar> {
        (0..self.segments).map(|s| Bar { from: self.junction(s), to: self.junction(s + 1), segment: s }).collect()
    }

    /// One segment's resistance at tt as the kit's xschem symbol states it at b = 0:
    /// R_sheet l / (w + 6 nm) plus two heads of rzspec / w each. ngspice's r3_cmc adds its own
    /// xw (6 nm) on top of the subcircuit's weff, so a DC op gives R_sheet l / (w + 12 nm) plus
    /// the heads: 0.56 % less at w = 1 um, l = 5 um (doc/primitives.md, hand check).
    pub fn segment_ohms_typ(&self) -> f64 {
        let (w, l) = (self.w as f64 * 1e-9, self.l as f64 * 1e-9);
        R_SHEET_TYP * l / (w + W_OFFSET_M) + 2.0 * R_END_OHM_M / w
    }

    /// The string's devices for a netlist of a larger cell: the dummy bars and one bar a segment,
    /// named with `prefix`, from net `a` to net `b` through junction nets `prefix`_T1 ...
    pub fn devices(&self, prefix: &str, a: &str, b: &str, substrate: &str) -> Vec<Device> {
        let net = |j: String| match j.as_str() {
            "A" => a.to_string(),
            "B" => b.to_string(),
            other => format!("{prefix}_{other}"),
        };
        let params = vec![
            ("w".to_string(), um(self.w)),
            ("l".to_string(), um(self.l)),
            ("b".to_string(), "0".to_string()),
            ("m".to_string(), "1".to_string()),
        ];
        let dummy = |side: &str| Device {
            name: format!("X{prefix}DUM_{side}"),
            model: RPPD_MODEL.to_string(),
            nets: vec![substrate.to_string(); 3],
            params: params.clone(),
            role: "dummy bar, both heads on the substrate".to_string(),
        };
        let mut devices = vec![dummy("L")];
        for bar in self.bars() {
            devices.push(Device {
                name: format!("X{prefix}{}", bar.segment + 1),
                model: RPPD_MODEL.to_string(),
                nets: vec![net(bar.from), net(bar.to), substrate.to_string()],
                params: params.clone(),
                role: format!("segment {} of {}", bar.segment + 1, self.segments),
            });
        }
        devices.push(dummy("R"));
        devices
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, RppdError> {
        self.check(tech)?;
        let r = &tech.rules;
        let rr = RppdRules::sg13g2();
        let (w, l) = (self.w, self.l);
        let mut cell = Cell::new(name);

        let bars = self.bars();
        let count = bars.len() + 2;
        let pitch = w + BAR_SPACE;
        let x_of = |k: usize| k as i64 * pitch;

        // A head: GatPoly from the body's end out past one contact row, which sits exactly
        // Rppd.c from the SalBlock's edge; Metal1 over the row with the kit's end cap.
        let head_len = rr.sal_to_cont + r.cnt_a + r.cnt_d;
        let wcon = w - 2 * r.cnt_d;
        let cpitch = r.cnt_a + r.cnt_b;
        let ncont = ((wcon + r.cnt_b) / cpitch).max(1);
        let distr = tech.grid_floor((wcon - ncont * cpitch + r.cnt_b) / 2);
        let metal_inset = r.cnt_d - r.m1_c1;
        // (y of the contact row's bottom, the head's poly) at the bottom and at the top.
        let heads = [
            (-(rr.sal_to_cont + r.cnt_a), Rect::new(0, -head_len, 0, 0)),
            (l + rr.sal_to_cont, Rect::new(0, l, 0, l + head_len)),
        ];
        let head_metal = |k: usize, top: bool| {
            let cy = heads[top as usize].0;
            Rect::new(
                x_of(k) + metal_inset,
                cy - rr.met_over_cont,
                x_of(k) + w - metal_inset,
                cy + r.cnt_a + rr.met_over_cont,
            )
        };
        for k in 0..count {
            let x0 = x_of(k);
            let body = Rect::new(x0, 0, x0 + w, l);
            cell.draw(&tech::POLYRES, body);
            cell.draw(&tech::HEATRES, body);
            for (top, (cy, poly)) in heads.iter().enumerate() {
                cell.draw(&tech::GATPOLY, Rect::new(x0, poly.y0, x0 + w, poly.y1));
                for c in 0..ncont {
                    let cx = x0 + r.cnt_d + distr + c * cpitch;
                    cell.draw(&tech::CONT, Rect::new(cx, *cy, cx + r.cnt_a, cy + r.cnt_a));
                }
                cell.draw(&tech::METAL1, head_metal(k, top == 1));
            }
        }
        let x1 = x_of(count - 1) + w;
        cell.draw(&tech::SALBLOCK, Rect::new(-rr.sal_over, 0, x1 + rr.sal_over, l));
        // One pSD and one EXTBlock over bodies and heads: no notch between bars.
        let side = rr.sal_over.max(rr.psd_over).max(rr.extb_over);
        let end = head_len + rr.psd_over.max(rr.extb_over);
        let marker = Rect::new(-side, -end, x1 + side, l + end);
        cell.draw(&tech::PSD, marker);
        cell.draw(&tech::EXTBLOCK, marker);

        // Bar k + 1 of the array is bar k of the string. The first runs from its top head down,
        // so straps alternate: bottom after an even bar, top after an odd one.
        let mut labels: Vec<(String, Rect)> = Vec::new();
        let starts_at_top = |i: usize| i % 2 == 0;
        for (i, bar) in bars.iter().enumerate() {
            let k = i + 1;
            if i == 0 {
                labels.push((bar.from.clone(), head_metal(k, starts_at_top(i))));
            }
            let end_top = !starts_at_top(i);
            if i + 1 < bars.len() {
                let strap = head_metal(k, end_top).union(&head_metal(k + 1, end_top));
                cell.draw(&tech::METAL1, strap);
                labels.push((bar.to.clone(), strap));
            } else {
                labels.push((bar.to.clone(), head_metal(k, end_top)));
            }
        }

        let ring = GuardRing { tap: TapKind::P, around: marker.grow(RING_CLEARANCE), width: RING_W };
        let sides = ring.draw(&mut cell, tech);
        // Dummies: both heads run sideways on Metal1 into the ring.
        for top in [false, true] {
            cell.draw(&tech::METAL1, head_metal(0, top).extend_to_x(ring.around.x0));
            cell.draw(&tech::METAL1, head_metal(count - 1, top).extend_to_x(ring.around.x1));
        }
        labels.push((SUBSTRATE.to_string(), sides.bottom));
        for (net, rect) in &labels {
            cell.pin(net, &tech::METAL1, *rect);
        }

        let params = vec![
            ("w".to_string(), um(w)),
            ("l".to_string(), um(l)),
            ("b".to_string(), "0".to_string()),
            ("m".to_string(), "1".to_string()),
        ];
        let mut devices = vec![Device {
            name: "XDUM_L".to_string(),
            model: RPPD_MODEL.to_string(),
            nets: vec![SUBSTRATE.to_string(); 3],
            params: params.clone(),
            role: "dummy bar, both heads on the substrate".to_string(),
        }];
        for (i, bar) in bars.iter().enumerate() {
            devices.push(Device {
                name: format!("XR{}", i + 1),
                model: RPPD_MODEL.to_string(),
                nets: vec![bar.from.clone(), bar.to.clone(), SUBSTRATE.to_string()],
                params: params.clone(),
                role: format!("segment {} of {}", bar.segment + 1, self.segments),
            });
        }
        devices.push(Device { name: "XDUM_R".to_string(), ..devices[0].clone() });
        cell.netlist = Netlist { ports: self.ports(), devices };
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn gallery_like() -> RppdString {
        RppdString::new(8, 1000, 5000).unwrap()
    }

    #[test]
    fn bad_input_is_a_clear_error() {
        assert_eq!(RppdString::new(0, 1000, 5000), Err(RppdError::NoSegments));
        assert_eq!(RppdString::new(4, 495, 5000), Err(RppdError::BelowMinimum { what: "w", value: 495, min: 500 }));
        assert_eq!(RppdString::new(4, 1000, 0), Err(RppdError::BelowMinimum { what: "l", value: 0, min: 500 }));
        assert_eq!(RppdString::new(4, 1000, -5000), Err(RppdError::BelowMinimum { what: "l", value: -5000, min: 500 }));
        assert_eq!(RppdString::new(4, 1002, 5000), Err(RppdError::OffGrid { what: "w", value: 1002, grid: 5 }));
        assert_eq!(RppdString::new(4, 1000, 5003), Err(RppdError::OffGrid { what: "l", value: 5003, grid: 5 }));
        assert!(RppdString::new(1, 500, 500).is_ok(), "the kit minimum is legal");
        let msg = RppdString::new(4, 400, 5000).unwrap_err().to_string();
        assert!(msg.contains("w 400 nm is below the kit's minimum 500 nm"), "{msg}");
        // A struct literal that skips new() is checked again when it is drawn.
        let bad = RppdString { segments: 0, w: 1000, l: 5000 };
        assert_eq!(bad.build("r", &Tech::sg13g2()).unwrap_err(), RppdError::NoSegments);
    }

    #[test]
    fn netlist_has_one_resistor_a_segment_between_consecutive_taps() {
        let tech = Tech::sg13g2();
        for (n, w, l) in [(8, 1000, 5000), (1, 500, 500), (3, 2000, 10_000)] {
            let s = RppdString::new(n, w, l).unwrap();
            let cell = s.build("r", &tech).unwrap();
            let mut ports = vec!["A".to_string()];
            ports.extend((1..n).map(|i| format!("T{i}")));
            ports.extend(["B".to_string(), "VSS".to_string()]);
            assert_eq!(cell.netlist.ports, ports);
            let segs: Vec<_> = cell.netlist.devices.iter().filter(|d| d.name.starts_with("XR")).collect();
            assert_eq!(segs.len(), n);
            for (i, d) in segs.iter().enumerate() {
                assert_eq!(d.model, "rppd");
                assert_eq!(d.nets, vec![ports[i].clone(), ports[i + 1].clone(), "VSS".to_string()], "{}", d.name);
                let p: Vec<(&str, &str)> = d.params.iter().map(|(k, v)| (k.as_str(), v.as_str())).collect();
                assert_eq!(p, vec![("w", um(w).as_str()), ("l", um(l).as_str()), ("b", "0"), ("m", "1")]);
            }
            let dummies: Vec<_> = cell.netlist.devices.iter().filter(|d| d.name.starts_with("XDUM")).collect();
            assert_eq!(dummies.len(), 2, "a dummy at each end");
            assert!(dummies.iter().all(|d| d.nets.iter().all(|n| n == "VSS")));
            assert_eq!(cell.netlist.devices.len(), n + 2);
            cell.validate(tech.rules.grid).unwrap();
        }
        let text = crate::write::spice::subckt(&gallery_like().build("rppd_string", &tech).unwrap());
        assert!(text.contains("XR1 A T1 VSS rppd w=1u l=5u b=0 m=1\n"), "{text}");
        assert!(text.contains("XR8 T7 B VSS rppd w=1u l=5u b=0 m=1\n"), "{text}");
    }

    #[test]
    fn every_port_is_labelled_once_on_metal1() {
        let cell = gallery_like().build("rppd_string", &Tech::sg13g2()).unwrap();
        for p in &cell.netlist.ports {
            let pins: Vec<_> = cell.pins.iter().filter(|pin| &pin.net == p).collect();
            assert_eq!(pins.len(), 1, "{p}");
            assert_eq!(pins[0].layer, tech::METAL1);
            assert!(cell.shapes_on(tech::METAL1.drawing).any(|m| m.contains(&pins[0].rect)), "{p} lies on Metal1");
        }
    }

    #[test]
    fn bodies_are_straight_bars_of_the_given_size_under_the_markers() {
        let tech = Tech::sg13g2();
        let cell = gallery_like().build("rppd_string", &tech).unwrap();
        let bodies: Vec<_> = cell.shapes_on(tech::POLYRES.drawing).collect();
        assert_eq!(bodies.len(), 10, "8 segments and 2 dummies");
        assert!(bodies.iter().all(|b| b.width() == 1000 && b.height() == 5000));
        let sal: Vec<_> = cell.shapes_on(tech::SALBLOCK.drawing).collect();
        let extb: Vec<_> = cell.shapes_on(tech::EXTBLOCK.drawing).collect();
        let psd: Vec<_> = cell.shapes_on(tech::PSD.drawing).collect();
        for b in &bodies {
            assert!(
                sal.iter().any(|s| s.y0 == b.y0 && s.y1 == b.y1 && s.contains(b)),
                "SalBlock spans the body exactly"
            );
            assert!(extb.iter().any(|e| e.contains(&b.grow(180))), "Rppd.d");
            assert!(psd.iter().any(|p| p.contains(&b.grow(180))), "Rppd.b");
        }
        // Every contact of a head is Rppd.c (0.2 um) from the body's end.
        for c in cell.shapes_on(tech::CONT.drawing).filter(|c| c.y1 <= 0 && c.y0 > -1000 && c.x0 >= 0 && c.x1 <= 13_600)
        {
            assert_eq!(c.y1, -200);
        }
    }

    #[test]
    fn gallery_segment_is_between_one_and_two_kohm() {
        let r = gallery_like().segment_ohms_typ();
        // 260 * 5 / 1.006 + 2 * 35 = 1362.2 ohm.
        assert!((r - 1362.2).abs() < 0.1, "{r}");
    }
}
