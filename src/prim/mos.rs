//! Mos: one sg13_lv_nmos or sg13_lv_pmos, drawn with the same device layers as the kit's SG13_dev
//! nmos/pmos PCell for the same (w, l, ng), so that the XOR check can hold the two equal.
//!
//! The bare device has no gate contact and no tie, as the PCell has none: the row that places it
//! adds both (DeviceRow), because a lone device fails LU.b and its gate must reach a wire.

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::{self, Tech};
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    N,
    P,
}

impl MosKind {
    pub fn model<'a>(&self, tech: &'a Tech) -> &'a str {
        match self {
            MosKind::N => tech.nmos_model,
            MosKind::P => tech.pmos_model,
        }
    }
}

/// Sizes in nm: w is the total width over all fingers, as the PCell and the model take it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Mos {
    pub kind: MosKind,
    pub w: i64,
    pub l: i64,
    pub ng: i64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum MosError {
    NotPositive { what: &'static str, value: i64 },
    BelowMinimum { what: &'static str, value: i64, min: i64 },
    OffGrid { what: &'static str, value: i64, grid: i64 },
}

impl fmt::Display for MosError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MosError::NotPositive { what, value } => {
                write!(f, "MOS {what} must be positive, got {value}")
            }
            MosError::BelowMinimum { what, value, min } => {
                write!(f, "MOS {what} {value} nm is below the kit's minimum {min} nm")
            }
            MosError::OffGrid { what, value, grid } => {
                write!(f, "MOS {what} {value} nm is not on the {grid} nm grid")
            }
        }
    }
}

impl std::error::Error for MosError {}

/// Kit minima of sg13_lv_nmos and sg13_lv_pmos (nmos_minW, nmos_minL in the kit's tech file).
pub const MIN_FINGER_W: i64 = 150;
pub const MIN_L: i64 = 130;

/// One S/D contact column: its Metal1 strip, and its index from the left (even: source, odd: drain).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SdColumn {
    pub index: usize,
    pub metal: Rect,
}

/// The drawn device in its own coordinates (Activ's lower-left corner of the first column at 0, 0).
#[derive(Clone, Debug)]
pub struct MosLayout {
    pub shapes: Vec<(tech::GdsLayer, Rect)>,
    pub columns: Vec<SdColumn>,
    /// Gate fingers (GatPoly), left to right.
    pub gates: Vec<Rect>,
    /// Activ of the channel (without the contact heads of a narrow device).
    pub channel: Rect,
    /// Everything drawn on Activ, GatPoly and Metal1: the extent a neighbour must clear.
    pub extent: Rect,
    /// Top of the S/D Metal1 strips.
    pub metal_top: i64,
    /// Top of the gate fingers.
    pub poly_top: i64,
    pub poly_bottom: i64,
}

impl Mos {
    pub fn new(kind: MosKind, w: i64, l: i64, ng: i64) -> Result<Mos, MosError> {
        let grid = Tech::sg13g2().rules.grid;
        for (what, value) in [("w", w), ("l", l), ("ng", ng)] {
            if value <= 0 {
                return Err(MosError::NotPositive { what, value });
            }
        }
        for (what, value) in [("w", w), ("l", l)] {
            if value % grid != 0 {
                return Err(MosError::OffGrid { what, value, grid });
            }
        }
        let m = Mos { kind, w, l, ng };
        if m.finger_w() < MIN_FINGER_W {
            return Err(MosError::BelowMinimum { what: "finger width", value: m.finger_w(), min: MIN_FINGER_W });
        }
        if l < MIN_L {
            return Err(MosError::BelowMinimum { what: "l", value: l, min: MIN_L });
        }
        Ok(m)
    }

    /// Width of one finger, floored to the grid as the PCell does.
    pub fn finger_w(&self) -> i64 {
        let grid = Tech::sg13g2().rules.grid;
        (self.w / self.ng).div_euclid(grid) * grid
    }

    /// w as the model sees it: ng fingers of the floored finger width.
    pub fn drawn_w(&self) -> i64 {
        self.finger_w() * self.ng
    }

    /// SPICE parameters in the kit's form.
    pub fn spice_params(&self) -> Vec<(String, String)> {
        vec![
            ("w".to_string(), um(self.drawn_w())),
            ("l".to_string(), um(self.l)),
            ("ng".to_string(), self.ng.to_string()),
            ("m".to_string(), "1".to_string()),
        ]
    }

    /// The device layers, following the kit PCell's construction step by step.
    pub fn draw(&self, tech: &Tech) -> MosLayout {
        let r = &tech.rules;
        let w = self.finger_w();
        let l = self.l;
        let cont_act_min = 2 * r.cnt_c + r.cnt_a;
        let endcap = r.m1_c1.max(r.m1_c);
        // A finger narrower than a contact head gets wider heads (a dog bone), and its gate keeps
        // the Activ end rule from the head's corner instead of the contact spacing.
        let (gate_cont, diff_off) = if w < cont_act_min {
            (r.cnt_c + r.gat_d, tech.grid_floor((cont_act_min - w) / 2))
        } else {
            (r.cnt_f, 0)
        };
        let pitch = r.cnt_a + r.cnt_b;
        // Contacts counted as the PCell counts them for its Metal1 extent (nmos and pmos differ).
        let ncont = match self.kind {
            MosKind::N => ((w - 2 * r.cnt_c + r.cnt_b) / pitch).max(1),
            MosKind::P => ((w - 2 * r.cnt_c + r.cnt_b - 2 * endcap) / pitch).max(1),
        };
        let diff_cont_off = tech.grid_floor((w - 2 * r.cnt_c - ncont * r.cnt_a - (ncont - 1) * r.cnt_b) / 2);
        let ycont_cnt = r.cnt_c + diff_off + diff_cont_off;
        let met_y0 = (ycont_cnt - endcap).min(diff_off);
        let met_y1 = (ycont_cnt + r.cnt_a + (ncont - 1) * pitch + endcap).max(w + diff_off);
        let cont_ys = contact_column_ys(tech, w + 2 * diff_off);

        let mut shapes = Vec::new();
        let mut columns = Vec::new();
        let mut gates = Vec::new();
        let mut xcont = r.cnt_c;
        let head = |x: i64| Rect::new(x - r.cnt_c, 0, x + r.cnt_a + r.cnt_c, r.cnt_a + 2 * r.cnt_c);
        for i in 0..=(self.ng as usize) {
            if i > 0 {
                let xpoly = xcont + r.cnt_a + gate_cont;
                let gate = Rect::new(xpoly, -r.gat_c + diff_off, xpoly + l, w + r.gat_c + diff_off);
                shapes.push((tech::GATPOLY.drawing, gate));
                gates.push(gate);
                xcont = xpoly + l + gate_cont;
            }
            let metal = Rect::new(xcont - r.m1_c, met_y0, xcont + r.cnt_a + r.m1_c, met_y1);
            shapes.push((tech::METAL1.drawing, metal));
            for &y in &cont_ys {
                shapes.push((tech::CONT.drawing, Rect::new(xcont, y, xcont + r.cnt_a, y + r.cnt_a)));
            }
            shapes.push((tech::ACTIV.drawing, head(xcont)));
            columns.push(SdColumn { index: i, metal });
        }
        let x_end = xcont + r.cnt_a + r.cnt_c;
        let channel = Rect::new(0, diff_off, x_end, w + diff_off);
        shapes.push((tech::ACTIV.drawing, channel));
        let poly_bottom = -r.gat_c + diff_off;
        let poly_top = w + r.gat_c + diff_off;
        if self.kind == MosKind::P {
            shapes.push((
                tech::PSD.drawing,
                Rect::new(-r.psd_c, poly_bottom - r.psd_i + r.gat_c, x_end + r.psd_c, poly_top + r.psd_i - r.gat_c),
            ));
            let nw_off = tech.grid_floor((cont_act_min - w) / 2 + r.grid / 2).max(0);
            shapes.push((
                tech::NWELL.drawing,
                Rect::new(-r.nw_c, -r.nw_c + diff_off - nw_off, x_end + r.nw_c, w + r.nw_c + diff_off + nw_off),
            ));
        }
        let extent = Rect::bbox(
            shapes
                .iter()
                .filter(|(l, _)| [tech::ACTIV.drawing, tech::GATPOLY.drawing, tech::METAL1.drawing].contains(l))
                .map(|(_, r)| r),
        )
        .expect("a MOS draws at least one column");
        MosLayout {
            shapes,
            columns,
            gates,
            channel,
            extent,
            metal_top: met_y1,
            poly_top,
            poly_bottom,
        }
    }
}

impl Mos {
    /// The bare device as a cell of its own: what the XOR check holds to the kit's PCell.
    pub fn bare_cell(&self, name: &str, tech: &Tech) -> Cell {
        let mut cell = Cell::new(name);
        for (layer, rect) in self.draw(tech).shapes {
            cell.add(layer, rect);
        }
        cell
    }
}

/// The y of each contact of one S/D column over a head of height `h`, spread as the kit's
/// contactArray spreads them: first and last at the Activ enclosure, the rest evenly between,
/// each floored to the grid.
fn contact_column_ys(tech: &Tech, h: i64) -> Vec<i64> {
    let r = &tech.rules;
    let ny = (h - 2 * r.cnt_c + r.cnt_b) / (r.cnt_a + r.cnt_b);
    if ny <= 0 {
        return vec![];
    }
    if ny == 1 {
        return vec![tech.grid_floor((h - r.cnt_a) / 2)];
    }
    // y_j = cnt_c + j * (cnt_a + dsy), dsy = (h - 2 cnt_c - ny cnt_a) / (ny - 1), floored to the grid.
    let span = h - 2 * r.cnt_c - ny * r.cnt_a;
    (0..ny)
        .map(|j| {
            let num = (r.cnt_c + j * r.cnt_a) * (ny - 1) + j * span;
            let den = ny - 1;
            (num / (den * r.grid)) * r.grid
        })
        .collect()
}

/// The kit PCell's length form to nm: "0.15u" -> 150, "2u" -> 2000, "2" -> 2000 (um without a
/// suffix). A length that is no whole nm, or not a number, is an error.
pub fn parse_um(text: &str) -> Result<i64, String> {
    let t = text.trim();
    // The PCell reads a bare "2" as 2 m, so a length without its 'u' would draw two different
    // devices on the two sides of the XOR; it is refused instead.
    let body = t.strip_suffix('u').ok_or_else(|| format!("'{text}' has no 'u': write lengths as the PCell takes them, such as 0.15u"))?;
    let value: f64 = body.parse().map_err(|_| format!("'{text}' is not a length in um"))?;
    let nm = value * 1000.0;
    if !nm.is_finite() || (nm - nm.round()).abs() > 1e-6 {
        return Err(format!("'{text}' is not a whole number of nm"));
    }
    Ok(nm.round() as i64)
}

/// nm to the kit's SPICE length form: 2000 -> "2u", 150 -> "0.15u".
pub fn um(nm: i64) -> String {
    let whole = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        format!("{whole}u")
    } else {
        let s = format!("{whole}.{frac:03}");
        format!("{}u", s.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pcell_lengths() {
        assert_eq!(parse_um("0.15u"), Ok(150));
        assert_eq!(parse_um("2u"), Ok(2000));
        assert_eq!(parse_um("1.01u"), Ok(1010));
        assert!(parse_um("2x").is_err());
        assert!(parse_um("0.0001u").is_err());
        assert!(parse_um("2").unwrap_err().contains("no 'u'"));
        assert!(parse_um("2uu").is_err());
        assert!(parse_um("").is_err());
    }

    #[test]
    fn spice_lengths() {
        assert_eq!(um(2000), "2u");
        assert_eq!(um(150), "0.15u");
        assert_eq!(um(130), "0.13u");
        assert_eq!(um(500), "0.5u");
        assert_eq!(um(1250), "1.25u");
    }

    #[test]
    fn contacts_spread_like_the_pcell() {
        // nmos w 2u l 1u ng 2: finger 1 um, contacts at 70, 420, 770 nm (kit PCell, flattened).
        assert_eq!(contact_column_ys(&Tech::sg13g2(), 1000), vec![70, 420, 770]);
        // w 2u ng 1: six contacts at a 340 nm pitch.
        assert_eq!(contact_column_ys(&Tech::sg13g2(), 2000), vec![70, 410, 750, 1090, 1430, 1770]);
    }

    #[test]
    fn minimum_nmos_matches_pcell_outline() {
        // Kit PCell nmos w 0.15u l 0.13u ng 1: Activ (0,75;870,225), GatPoly (370,-105;500,405),
        // Metal1 (70,20;230,280) and (640,20;800,280).
        let m = Mos::new(MosKind::N, 150, 130, 1).unwrap();
        let d = m.draw(&Tech::sg13g2());
        assert_eq!(d.channel, Rect::new(0, 75, 870, 225));
        assert_eq!(d.gates, vec![Rect::new(370, -105, 500, 405)]);
        assert_eq!(d.columns[0].metal, Rect::new(70, 20, 230, 280));
        assert_eq!(d.columns[1].metal, Rect::new(640, 20, 800, 280));
    }

    #[test]
    fn four_finger_pmos_matches_pcell_implants() {
        // Kit PCell pmos w 2u l 0.5u ng 4: pSD (-180,-300;4000,800), NWell (-310,-310;4130,810).
        let m = Mos::new(MosKind::P, 2000, 500, 4).unwrap();
        let d = m.draw(&Tech::sg13g2());
        let find = |l: tech::GdsLayer| d.shapes.iter().find(|(x, _)| *x == l).map(|(_, r)| *r);
        assert_eq!(find(tech::PSD.drawing), Some(Rect::new(-180, -300, 4000, 800)));
        assert_eq!(find(tech::NWELL.drawing), Some(Rect::new(-310, -310, 4130, 810)));
        assert_eq!(d.gates.len(), 4);
        assert_eq!(d.columns.len(), 5);
    }

    #[test]
    fn bad_sizes_are_clear_errors() {
        assert_eq!(Mos::new(MosKind::N, 0, 130, 1), Err(MosError::NotPositive { what: "w", value: 0 }));
        assert_eq!(Mos::new(MosKind::N, 1000, -130, 1), Err(MosError::NotPositive { what: "l", value: -130 }));
        assert_eq!(Mos::new(MosKind::P, 1000, 130, 0), Err(MosError::NotPositive { what: "ng", value: 0 }));
        assert_eq!(Mos::new(MosKind::P, 1000, 130, -2), Err(MosError::NotPositive { what: "ng", value: -2 }));
        assert!(matches!(Mos::new(MosKind::N, 1000, 100, 1), Err(MosError::BelowMinimum { .. })));
        assert!(matches!(Mos::new(MosKind::N, 1000, 133, 1), Err(MosError::OffGrid { .. })));
        let msg = Mos::new(MosKind::N, -5, 130, 1).unwrap_err().to_string();
        assert!(msg.contains("w must be positive"), "{msg}");
    }
}
