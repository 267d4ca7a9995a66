use crate::tech::{Layer, Nm};

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let x0 = self.x0.max(other.x0);
        let y0 = self.y0.max(other.y0);
        let x1 = self.x1.min(other.x1);
        let y1 = self.y1.min(other.y1);
        (x0 < x1 && y0 < y1).then_some(Rect { x0, y0, x1, y1 })
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect {
            x0: self.x0 + dx,
            y0: self.y0 + dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Orientation of an instance, as in LEF and DEF: a rotation, then an optional mirror about the y axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub enum Orient {
    #[default]
    N,
    S,
    FN,
    FS,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Transform {
    pub dx: Nm,
    pub dy: Nm,
    pub orient: Orient,
}

impl Transform {
    pub fn translate(dx: Nm, dy: Nm) -> Transform {
        Transform {
            dx,
            dy,
            orient: Orient::N,
        }
    }

    pub fn apply(&self, rect: &Rect) -> Rect {
        let (xa, ya, xb, yb) = match self.orient {
            Orient::N => (rect.x0, rect.y0, rect.x1, rect.y1),
            Orient::S => (-rect.x0, -rect.y0, -rect.x1, -rect.y1),
            Orient::FN => (-rect.x0, rect.y0, -rect.x1, rect.y1),
            Orient::FS => (rect.x0, -rect.y0, rect.x1, -rect.y1),
        };
        Rect::new(xa, ya, xb, yb).translate(self.dx, self.dy)
    }
}

/// Evenly spaced cuts of a given size and least space that fit inside a span with a margin at each end.
pub fn cut_positions(span_start: Nm, span_end: Nm, margin: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    let room = span_end - span_start - 2 * margin;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let start = span_start + margin + crate::tech::snap_down((room - used) / 2);
    (0..count)
        .map(|index| start + index * (size + space))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_orders_corners() {
        assert_eq!(
            Rect::new(5, 7, 1, 2),
            Rect {
                x0: 1,
                y0: 2,
                x1: 5,
                y1: 7
            }
        );
    }

    #[test]
    fn intersection_needs_overlap() {
        let a = Rect::new(0, 0, 10, 10);
        assert_eq!(a.intersection(&Rect::new(10, 0, 20, 10)), None);
        assert_eq!(
            a.intersection(&Rect::new(5, 5, 20, 20)),
            Some(Rect::new(5, 5, 10, 10))
        );
    }

    #[test]
    fn transforms_mirror_and_rotate() {
        let r = Rect::new(1, 2, 3, 5);
        assert_eq!(
            Transform {
                dx: 0,
                dy: 0,
                orient: Orient::FN
            }
            .apply(&r),
            Rect::new(-3, 2, -1, 5)
        );
        assert_eq!(
            Transform {
                dx: 0,
                dy: 0,
                orient: Orient::S
            }
            .apply(&r),
            Rect::new(-3, -5, -1, -2)
        );
        assert_eq!(
            Transform {
                dx: 10,
                dy: 0,
                orient: Orient::FS
            }
            .apply(&r),
            Rect::new(11, -5, 13, -2)
        );
    }

    #[test]
    fn cuts_fill_the_span() {
        // 3000 wide, 70 margin: (2860 - 160) / 340 + 1 = 8 cuts
        let cuts = cut_positions(0, 3000, 70, 160, 180);
        assert_eq!(cuts.len(), 8);
        assert!(cuts[0] >= 70);
        assert!(cuts[7] + 160 <= 2930);
        assert!(cut_positions(0, 250, 70, 160, 180).is_empty());
    }
}
