//! Integer geometry in nanometres.

/// A point in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle in nm, with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Any two opposite corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of size w x h centred on (cx, cy); w and h are even multiples of the grid here.
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// Grown by `d` on every side (shrunk for negative `d`).
    pub fn grow(&self, d: i64) -> Rect {
        self.grow_xy(d, d)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The smallest rectangle holding both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// The bounding box of a list; None for an empty list.
    pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
    }

    /// Same x range, y range stretched to reach `y`.
    pub fn extend_to_y(&self, y: i64) -> Rect {
        Rect::new(self.x0, self.y0.min(y), self.x1, self.y1.max(y))
    }

    /// Same y range, x range stretched to reach `x`.
    pub fn extend_to_x(&self, x: i64) -> Rect {
        Rect::new(self.x0.min(x), self.y0, self.x1.max(x), self.y1)
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// The four corners as a closed GDS boundary (five points).
    pub fn closed_outline(&self) -> [Point; 5] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
            Point::new(self.x0, self.y0),
        ]
    }
}

/// Direction of a wire or a track.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Dir {
    Horizontal,
    Vertical,
}

/// A placement: an optional mirror about the y axis, then a shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Transform {
    pub dx: i64,
    pub dy: i64,
    pub mirror_x: bool,
}

impl Transform {
    pub fn shift(dx: i64, dy: i64) -> Transform {
        Transform { dx, dy, mirror_x: false }
    }

    pub fn apply_point(&self, p: Point) -> Point {
        let x = if self.mirror_x { -p.x } else { p.x };
        Point::new(x + self.dx, p.y + self.dy)
    }

    pub fn apply(&self, r: &Rect) -> Rect {
        let a = self.apply_point(Point::new(r.x0, r.y0));
        let b = self.apply_point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// Place `r` to the right of `of`, `gap` apart, bottoms aligned.
pub fn beside(r: &Rect, of: &Rect, gap: i64) -> Rect {
    r.translate(of.x1 + gap - r.x0, of.y0 - r.y0)
}

/// Place `r` above `of`, `gap` apart, left edges aligned.
pub fn above(r: &Rect, of: &Rect, gap: i64) -> Rect {
    r.translate(of.x0 - r.x0, of.y1 + gap - r.y0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_corners() {
        assert_eq!(Rect::new(10, 20, 0, 5), Rect { x0: 0, y0: 5, x1: 10, y1: 20 });
    }

    #[test]
    fn mirror_then_shift() {
        let t = Transform { dx: 100, dy: 0, mirror_x: true };
        assert_eq!(t.apply(&Rect::new(0, 0, 10, 20)), Rect::new(90, 0, 100, 20));
    }

    #[test]
    fn beside_and_above() {
        let a = Rect::new(0, 0, 100, 50);
        let b = Rect::new(0, 0, 20, 20);
        assert_eq!(beside(&b, &a, 10), Rect::new(110, 0, 130, 20));
        assert_eq!(above(&b, &a, 10), Rect::new(0, 60, 20, 80));
    }
}
