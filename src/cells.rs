use crate::devices::{Canvas, Gate, Ring, cmim, mos_row, ptap_ring, ring_inner, rppd};
use crate::geometry::{Rect, Shape, cut_positions};
use crate::place::{Direction, Master, Model, PortUse};
use crate::tech::*;

/// Sizes of the leaf cells, in nanometres and ohms.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizes {
    pub series_width: Nm,
    pub read_width: Nm,
    pub switch_length: Nm,
    pub unit_side: Nm,
    pub rser_ohms: f64,
    pub rser_width: Nm,
}

impl Default for Sizes {
    fn default() -> Sizes {
        Sizes {
            series_width: 3000,
            read_width: 1000,
            switch_length: 130,
            unit_side: 25800,
            rser_ohms: 1000.0,
            rser_width: 2000,
        }
    }
}

const ESCAPE_WIDTH: Nm = 300;
const PIN_DEPTH: Nm = 300;
// the resistor's ends carry the input current, so two cuts side by side
const RSER_ESCAPE_WIDTH: Nm = 1000;

/// The side of the cell where a port leaves.
enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

/// A Metal2 wire from a Metal1 strip out to one side of the cell, joined to the strip by Via1 cuts
/// where the two cross (at most `most` along the wire), with the port on its last stretch.
fn escape(
    master: &mut Master,
    port: &str,
    from: Rect,
    edge: Rect,
    side: Side,
    width: Nm,
    most: usize,
) {
    let (cx, cy) = from.centre();
    let half = width / 2;
    let reach = match side {
        Side::Left => Rect::new(edge.x0, cy - half, from.x1, cy + half),
        Side::Right => Rect::new(from.x0, cy - half, edge.x1, cy + half),
        Side::Bottom => Rect::new(cx - half, edge.y0, cx + half, from.y1),
        Side::Top => Rect::new(cx - half, from.y0, cx + half, edge.y1),
    };
    let crossing = reach
        .intersection(&from)
        .expect("the wire crosses its strip");

    // Metal1 needs its endcap enclosure along the strip and V1.c across it
    let (margin_x, margin_y) = if from.height() >= from.width() {
        (V1_C, V1_C1)
    } else {
        (V1_C1, V1_C)
    };
    let xs = cut_positions(crossing.x0, crossing.x1, margin_x, V1_A, V1_B);
    let ys = cut_positions(crossing.y0, crossing.y1, margin_y, V1_A, V1_B);
    assert!(
        !xs.is_empty() && !ys.is_empty(),
        "no room for Via1 where {port} leaves {from:?}"
    );
    let (xs, ys) = match side {
        Side::Left => (xs[..xs.len().min(most)].to_vec(), ys),
        Side::Right => (xs[xs.len().saturating_sub(most)..].to_vec(), ys),
        Side::Bottom => (xs, ys[..ys.len().min(most)].to_vec()),
        Side::Top => (xs, ys[ys.len().saturating_sub(most)..].to_vec()),
    };
    let mut cuts: Option<Rect> = None;
    for &x in &xs {
        for &y in &ys {
            let cut = Rect::new(x, y, x + V1_A, y + V1_A);
            master.shape(Shape {
                layer: VIA1,
                rect: cut,
            });
            cuts = Some(cuts.map_or(cut, |all| all.union(&cut)));
        }
    }
    let cuts = cuts.unwrap();

    // the wire ends M2.c1 past the last cut
    let wire = match side {
        Side::Left => Rect::new(edge.x0, reach.y0, cuts.x1 + M2_C1, reach.y1),
        Side::Right => Rect::new(cuts.x0 - M2_C1, reach.y0, edge.x1, reach.y1),
        Side::Bottom => Rect::new(reach.x0, edge.y0, reach.x1, cuts.y1 + M2_C1),
        Side::Top => Rect::new(reach.x0, cuts.y0 - M2_C1, reach.x1, edge.y1),
    };
    let pin = match side {
        Side::Left => Rect::new(edge.x0, wire.y0, edge.x0 + PIN_DEPTH, wire.y1),
        Side::Right => Rect::new(edge.x1 - PIN_DEPTH, wire.y0, edge.x1, wire.y1),
        Side::Bottom => Rect::new(wire.x0, edge.y0, wire.x1, edge.y0 + PIN_DEPTH),
        Side::Top => Rect::new(wire.x0, edge.y1 - PIN_DEPTH, wire.x1, edge.y1),
    };
    master.shape(Shape {
        layer: METAL2,
        rect: wire,
    });
    master.port_shape(port, M2, pin);
}

/// The vss port on the bottom side of the ring's Metal1.
pub fn ring_port(master: &mut Master, ring: &Ring) {
    let bottom = Rect::new(ring.outer.x0, ring.outer.y0, ring.outer.x1, ring.inner.y0);
    master.port_shape("vss", M1, bottom);
}

/// Series and read switch of one path on one diffusion, inside a p-tap ring.
pub fn np_swpair(sizes: &Sizes) -> Result<Master, String> {
    let mut master = Master::new("np_swpair");
    master.port("com", Direction::Inout, PortUse::Signal);
    master.port("cap", Direction::Inout, PortUse::Signal);
    master.port("out", Direction::Output, PortUse::Signal);
    master.port("ph", Direction::Input, PortUse::Clock);
    master.port("vss", Direction::Inout, PortUse::Ground);

    let length = sizes.switch_length;
    master.device(
        "Mser",
        Model::LvNmos {
            width: sizes.series_width,
            length,
            fingers: 1,
        },
        &["com", "ph", "cap", "vss"],
    );
    master.device(
        "Mrd",
        Model::LvNmos {
            width: sizes.read_width,
            length,
            fingers: 1,
        },
        &["cap", "ph", "out", "vss"],
    );

    let gates = [
        Gate {
            width: sizes.series_width,
            length,
        },
        Gate {
            width: sizes.read_width,
            length,
        },
    ];
    let row = mos_row(&gates, true)?;
    let inner = ring_inner(&row.canvas);
    let ring = ptap_ring(inner);

    master.shapes(row.with_dummies_tied().shapes);
    master.shapes(ring.canvas.shapes.clone());

    let edge = ring.edge;
    escape(
        &mut master,
        "com",
        row.regions[0],
        edge,
        Side::Left,
        ESCAPE_WIDTH,
        1,
    );
    escape(
        &mut master,
        "cap",
        row.regions[1],
        edge,
        Side::Bottom,
        ESCAPE_WIDTH,
        2,
    );
    escape(
        &mut master,
        "out",
        row.regions[2],
        edge,
        Side::Right,
        ESCAPE_WIDTH,
        1,
    );
    escape(
        &mut master,
        "ph",
        row.gate_metal,
        edge,
        Side::Top,
        ESCAPE_WIDTH,
        1,
    );
    ring_port(&mut master, &ring);
    master.boundary = edge;
    Ok(master)
}

/// One cap_cmim unit. The TopMetal1 plate is the top strap, the Metal5 rim the bottom one.
pub fn np_capunit(sizes: &Sizes) -> Result<Master, String> {
    let mut master = Master::new("np_capunit");
    master.port("top", Direction::Inout, PortUse::Signal);
    master.port("bot", Direction::Inout, PortUse::Signal);
    let side = sizes.unit_side;
    master.device(
        "C1",
        Model::Cmim {
            width: side,
            length: side,
        },
        &["top", "bot"],
    );

    let cap = cmim(side, side)?;
    master.port_shape("top", TM1, cap.top_metal);
    master.port_shape(
        "bot",
        M5,
        Rect::new(
            cap.bottom_metal.x0,
            cap.bottom_metal.y0,
            cap.bottom_metal.x1,
            cap.mim.y0,
        ),
    );
    master.boundary = cap.bottom_metal;
    master.shapes(cap.canvas.shapes);
    Ok(master)
}

/// Longest straight rppd segment before the resistor is split.
pub const RPPD_SEGMENT_MAX: Nm = 50_000;
pub const RPPD_SEGMENTS_MAX: usize = 16;
const RPPD_SEGMENT_SPACE: Nm = 1000;

/// Resistance of a straight rppd of the typical corner, as the kit's model computes it at zero bias.
pub fn rppd_ohms(width: Nm, length: Nm) -> f64 {
    RPPD_RSH * length as f64 / (width + RPPD_DW) as f64 + 2.0 * RPPD_RZSPEC / (width as f64 * 1e-9)
}

/// The whole ohms that rppd of this width can give, from one shortest segment to the most
/// segments of the longest length.
pub fn rser_range(width: Nm) -> (f64, f64) {
    let least = rppd_ohms(width, RPPD_E).ceil();
    let most = (RPPD_SEGMENTS_MAX as f64 * rppd_ohms(width, RPPD_SEGMENT_MAX)).floor();
    (least, most)
}

/// Segment count and length of each segment for a target resistance.
pub fn rppd_segments(ohms: f64, width: Nm) -> Result<(usize, Nm), String> {
    let heads = 2.0 * RPPD_RZSPEC / (width as f64 * 1e-9);
    let (least, most) = rser_range(width);
    if !(ohms.is_finite() && ohms >= least && ohms <= most) {
        return Err(format!(
            "--rser {ohms} is outside {least} to {most} ohm, the range of rppd {} um wide",
            width as f64 / 1000.0
        ));
    }
    for count in 1..=RPPD_SEGMENTS_MAX {
        let body = ohms / count as f64 - heads;
        let length = body * (width + RPPD_DW) as f64 / RPPD_RSH;
        let snapped = ((length / GRID as f64).round() as Nm) * GRID;
        if snapped < RPPD_E {
            break;
        }
        if snapped <= RPPD_SEGMENT_MAX {
            return Ok((count, snapped));
        }
    }
    Err(format!(
        "--rser {ohms} cannot be split into at most {RPPD_SEGMENTS_MAX} rppd segments"
    ))
}

/// The series resistor, straight rppd segments joined head to head in Metal1, inside a p-tap ring.
pub fn np_rser(sizes: &Sizes) -> Result<Master, String> {
    let mut master = Master::new("np_rser");
    master.port("a", Direction::Inout, PortUse::Signal);
    master.port("b", Direction::Inout, PortUse::Signal);
    master.port("vss", Direction::Inout, PortUse::Ground);

    let width = sizes.rser_width;
    let (count, length) = rppd_segments(sizes.rser_ohms, width)?;
    let mut canvas = Canvas::default();
    let mut ends = Vec::new();
    for index in 0..count {
        let name = format!("R{}", index + 1);
        let from = if index == 0 {
            "a".to_string()
        } else {
            format!("n{index}")
        };
        let to = if index + 1 == count {
            "b".to_string()
        } else {
            format!("n{}", index + 1)
        };
        master.device(&name, Model::Rppd { width, length }, &[&from, &to, "vss"]);

        let bar = rppd(width, length)?;
        let dx = index as Nm * (width + RPPD_SEGMENT_SPACE);
        // odd segments run downwards so that the heads meet
        let flip = index % 2 == 1;
        let place = |rect: Rect| {
            let rect = if flip {
                Rect::new(rect.x0, length - rect.y0, rect.x1, length - rect.y1)
            } else {
                rect
            };
            rect.translate(dx, 0)
        };
        for shape in &bar.canvas.shapes {
            canvas.rect(shape.layer, place(shape.rect));
        }
        let [first, second] = bar.ends;
        ends.push((place(first), place(second)));
    }
    for index in 1..count {
        let left = ends[index - 1].1;
        let right = ends[index].0;
        canvas.rect(METAL1, left.union(&right));
    }
    let a_end = ends[0].0;
    let b_end = ends[count - 1].1;

    let inner = ring_inner(&canvas);
    let ring = ptap_ring(inner);
    master.shapes(canvas.shapes);
    master.shapes(ring.canvas.shapes.clone());
    let edge = ring.edge;
    escape(
        &mut master,
        "a",
        a_end,
        edge,
        Side::Bottom,
        RSER_ESCAPE_WIDTH,
        1,
    );
    let b_side = if b_end.y0 > a_end.y0 {
        Side::Top
    } else {
        Side::Bottom
    };
    escape(&mut master, "b", b_end, edge, b_side, RSER_ESCAPE_WIDTH, 1);
    ring_port(&mut master, &ring);
    master.boundary = edge;
    Ok(master)
}

/// The leaf cells of an N-path filter.
pub fn leaf_cells(sizes: &Sizes) -> Result<Vec<Master>, String> {
    let mut cells = vec![np_swpair(sizes)?, np_capunit(sizes)?, np_rser(sizes)?];
    for cell in &mut cells {
        cell.move_to_origin();
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn default_rser_is_one_straight_bar() {
        let (count, length) = rppd_segments(1000.0, 2000).unwrap();
        assert_eq!(count, 1);
        assert!((rppd_ohms(2000, length) - 1000.0).abs() < 1.0, "{length}");
    }

    #[test]
    fn hand_value_of_the_default_bar() {
        // 260 * 7.465 / 2.012 + 2 * 35e-6 / 2e-6 = 964.66 + 35 = 999.66
        assert!((rppd_ohms(2000, 7465) - 999.66).abs() < 0.01);
    }

    #[test]
    fn long_resistors_split_into_segments() {
        let (count, length) = rppd_segments(20_000.0, 2000).unwrap();
        assert!(count > 1 && length <= RPPD_SEGMENT_MAX);
        let total = count as f64 * rppd_ohms(2000, length);
        assert!((total - 20_000.0).abs() < 5.0, "{total}");
    }

    #[test]
    fn out_of_range_resistors_are_refused() {
        assert_eq!(rser_range(2000), (100.0, 103_939.0));
        for ohms in [100.0, 103_939.0] {
            let (count, length) = rppd_segments(ohms, 2000).unwrap();
            assert!(count <= RPPD_SEGMENTS_MAX && (RPPD_E..=RPPD_SEGMENT_MAX).contains(&length));
        }
        for ohms in [99.9, 103_939.1] {
            assert!(rppd_segments(ohms, 2000).is_err(), "{ohms}");
        }
        assert!(rppd_segments(50.0, 2000).is_err());
        assert!(rppd_segments(1e7, 2000).is_err());
        assert!(rppd_segments(f64::NAN, 2000).is_err());
        assert!(rppd_segments(-1000.0, 2000).is_err());
    }

    #[test]
    fn cells_have_every_port_on_metal() {
        for master in leaf_cells(&Sizes::default()).unwrap() {
            for port in &master.ports {
                let shape = master
                    .port_shapes
                    .iter()
                    .find(|shape| shape.port == port.name)
                    .unwrap();
                assert!(
                    master
                        .shapes
                        .iter()
                        .any(|s| s.layer == shape.metal.drawing && s.rect.contains(&shape.rect)),
                    "{} {}",
                    master.name,
                    port.name
                );
            }
        }
    }
}
