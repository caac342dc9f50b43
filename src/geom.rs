// -----------------------------------------------------------------------------
// geom.rs   Points and rectangles on the 5 nm grid
// -----------------------------------------------------------------------------

/// Manufacturing grid in nanometres.
pub const GRID: i64 = 5;

// ---- Rectangles -------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Normalised rectangle from two corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// Rectangle of a given size centred on a point.
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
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

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// Grown by `dx` and `dy` on each side.
    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Smallest rectangle holding both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// True when the two share area or touch along an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// True when every corner lies on the manufacturing grid.
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }
}

/// Rounds down to the grid.
pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

/// Rounds up to the grid.
pub fn snap_up(value: i64) -> i64 {
    -snap_down(-value)
}

/// Bounding box of a set of rectangles.
pub fn bounding_box<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| match acc {
        None => Some(*r),
        Some(b) => Some(b.union(r)),
    })
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snapping() {
        assert_eq!(snap_down(7), 5);
        assert_eq!(snap_up(7), 10);
        assert_eq!(snap_down(-7), -10);
        assert_eq!(snap_up(-7), -5);
    }

    #[test]
    fn normalised() {
        let r = Rect::new(10, 20, 0, 5);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 5, 10, 20));
        assert!(r.on_grid());
        assert!(!Rect::new(0, 0, 12, 5).on_grid());
    }
}
