//! GuardRing: a closed ring of tap Activ, with its implant, a contact row along every side and
//! Metal1 over it. A P ring (ptap) is p+ in the substrate under pSD; an N ring (ntap) is n+ in an
//! n-well, and the ring draws the well over everything it encloses.
//!
//! The ring is drawn as four sides that overlap at the corners, so the Activ and the Metal1 merge
//! into one loop; the contacts of the left and right sides stop a contact space short of the
//! bottom and top rows, so the corners are DRC-clean.

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::{self, Tech};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ substrate tie (pSD), around NMOS or outside an n-well.
    P,
    /// n+ well tie, inside the n-well.
    N,
}

#[derive(Clone, Debug)]
pub struct GuardRing {
    pub tap: TapKind,
    /// The clear box the ring encloses: the ring's inner edge.
    pub around: Rect,
    /// Width of the ring's Activ; at least one contact with the Activ enclosure on both sides.
    pub width: i64,
}

/// What the ring drew, for the caller's wiring and labels.
#[derive(Clone, Debug)]
pub struct RingSides {
    pub outer: Rect,
    pub bottom: Rect,
    pub top: Rect,
    pub left: Rect,
    pub right: Rect,
}

impl GuardRing {
    pub fn sides(&self) -> RingSides {
        let (a, w) = (self.around, self.width);
        let outer = a.grow(w);
        RingSides {
            outer,
            bottom: Rect::new(outer.x0, outer.y0, outer.x1, a.y0),
            top: Rect::new(outer.x0, a.y1, outer.x1, outer.y1),
            left: Rect::new(outer.x0, a.y0, a.x0, a.y1),
            right: Rect::new(a.x1, a.y0, outer.x1, a.y1),
        }
    }

    pub fn draw(&self, cell: &mut Cell, tech: &Tech) -> RingSides {
        let r = &tech.rules;
        let s = self.sides();
        for side in [s.bottom, s.top, s.left, s.right] {
            cell.draw(&tech::ACTIV, side);
            cell.draw(&tech::METAL1, side);
        }
        match self.tap {
            TapKind::P => {
                // pSD over the ring only: the NMOS inside must stay n+.
                let e = r.psd_c1;
                let (o, a) = (s.outer.grow(e), self.around.grow(-e));
                cell.draw(&tech::PSD, Rect::new(o.x0, o.y0, o.x1, a.y0));
                cell.draw(&tech::PSD, Rect::new(o.x0, a.y1, o.x1, o.y1));
                cell.draw(&tech::PSD, Rect::new(o.x0, a.y0, a.x0, a.y1));
                cell.draw(&tech::PSD, Rect::new(a.x1, a.y0, o.x1, a.y1));
            }
            TapKind::N => cell.draw(&tech::NWELL, s.outer.grow(r.nw_e)),
        }
        let pitch = r.cnt_a + r.cnt_b;
        let row = |cell: &mut Cell, from: i64, to: i64, at: i64, along_x: bool| {
            // Contacts centred in [from, to] at the given cross position.
            let n = (to - from + r.cnt_b) / pitch;
            if n <= 0 {
                return;
            }
            let used = n * r.cnt_a + (n - 1) * r.cnt_b;
            let start = tech.grid_floor(from + (to - from - used) / 2);
            for i in 0..n {
                let p = start + i * pitch;
                let c = if along_x {
                    Rect::new(p, at, p + r.cnt_a, at + r.cnt_a)
                } else {
                    Rect::new(at, p, at + r.cnt_a, p + r.cnt_a)
                };
                cell.draw(&tech::CONT, c);
            }
        };
        let inset = tech.grid_floor((self.width - r.cnt_a) / 2);
        row(cell, s.outer.x0 + r.cnt_c, s.outer.x1 - r.cnt_c, s.bottom.y0 + inset, true);
        row(cell, s.outer.x0 + r.cnt_c, s.outer.x1 - r.cnt_c, s.top.y0 + inset, true);
        // Side rows stop a contact space past the inner corners, clear of the bottom and top rows.
        let (y0, y1) = (self.around.y0 + r.cnt_b - inset, self.around.y1 - r.cnt_b + inset);
        row(cell, y0, y1, s.left.x0 + inset, false);
        row(cell, y0, y1, s.right.x0 + inset, false);
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sides_close_one_loop_around_the_box() {
        let ring = GuardRing { tap: TapKind::P, around: Rect::new(0, 0, 4000, 3000), width: 400 };
        let s = ring.sides();
        assert_eq!(s.outer, Rect::new(-400, -400, 4400, 3400));
        // Top and bottom span the full outer width; left and right fill the height between them.
        assert_eq!((s.bottom.x0, s.bottom.x1, s.top.x0, s.top.x1), (-400, 4400, -400, 4400));
        assert_eq!((s.left.y0, s.left.y1), (s.bottom.y1, s.top.y0));
        assert_eq!((s.right.y0, s.right.y1), (s.bottom.y1, s.top.y0));
        assert_eq!((s.left.x1, s.right.x0), (0, 4000));
    }
}
