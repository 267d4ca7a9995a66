use crate::geometry::{Rect, Shape, cut_positions};
use crate::tech::*;

#[derive(Clone, Debug, Default)]
pub struct Canvas {
    pub shapes: Vec<Shape>,
}

impl Canvas {
    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Bounding box of every shape.
    pub fn bounds(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
    }
}

/// Square cuts filling an area with a margin on every side.
pub fn cut_array(canvas: &mut Canvas, layer: Layer, area: Rect, margin: Nm, size: Nm, space: Nm) {
    for x in cut_positions(area.x0, area.x1, margin, size, space) {
        for y in cut_positions(area.y0, area.y1, margin, size, space) {
            canvas.rect(layer, Rect::new(x, y, x + size, y + size));
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Gate {
    pub width: Nm,
    pub length: Nm,
}

/// One diffusion with its gates in a row, the diffusion tops aligned.
#[derive(Clone, Debug)]
pub struct MosRow {
    pub canvas: Canvas,
    /// Metal1 over each source or drain region, left to right.
    pub regions: Vec<Rect>,
    /// Metal1 over the contacts of the poly bar that joins the gates.
    pub gate_metal: Rect,
    /// Metal1 pads of the dummy gates, to be tied to the ring.
    pub dummy_metal: Vec<Rect>,
}

impl MosRow {
    /// The row's canvas with the Metal1 of every dummy gate run down into the p-tap ring around it.
    pub fn with_dummies_tied(&self) -> Canvas {
        let inner = ring_inner(&self.canvas);
        let mut canvas = self.canvas.clone();
        for pad in &self.dummy_metal {
            canvas.rect(
                METAL1,
                Rect::new(pad.x0, inner.y0 - RING_WIDTH / 2, pad.x1, pad.y1),
            );
        }
        canvas
    }
}

const END_REGION: Nm = CNT_C + CNT_A + CNT_F; // 340
const MID_REGION: Nm = CNT_F + CNT_A + CNT_F; // 380
const STEP_REGION: Nm = CNT_F + CNT_A + CNT_C + GAT_D; // 410
const BAR: Nm = CNT_D + CNT_A + CNT_D; // 300

pub fn check_gate(gate: &Gate) -> Result<(), String> {
    if gate.length < GAT_A || !on_grid(gate.length) {
        return Err(format!(
            "gate length {} nm is under {GAT_A} nm (Gat.a) or off the {GRID} nm grid",
            gate.length
        ));
    }
    // a source or drain needs one contact with its enclosure
    let least = CNT_A + 2 * CNT_C;
    if gate.width < least || !on_grid(gate.width) {
        return Err(format!(
            "gate width {} nm is under {least} nm or off the {GRID} nm grid",
            gate.width
        ));
    }
    Ok(())
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Toward {
    Down,
    Up,
    Sideways,
}

/// Stretches a Metal1 rectangle until it holds the least area of M1.d.
pub fn with_least_area(rect: Rect, toward: Toward) -> Rect {
    if rect.area() >= M1_D {
        return rect;
    }
    let across = match toward {
        Toward::Sideways => rect.height(),
        _ => rect.width(),
    } as i128;
    let along = snap_up(((M1_D + across - 1) / across) as Nm);
    match toward {
        Toward::Down => Rect::new(rect.x0, rect.y1 - along, rect.x1, rect.y1),
        Toward::Up => Rect::new(rect.x0, rect.y0, rect.x1, rect.y0 + along),
        Toward::Sideways => {
            let extra = snap_up((along - rect.width() + 1) / 2);
            rect.grow_xy(extra, 0)
        }
    }
}

fn contact_column(canvas: &mut Canvas, x: Nm, y0: Nm, y1: Nm) -> Rect {
    let ys = cut_positions(y0, y1, CNT_C, CNT_A, CNT_B);
    for &y in &ys {
        canvas.rect(CONT, Rect::new(x, y, x + CNT_A, y + CNT_A));
    }
    let first = ys[0];
    let last = ys[ys.len() - 1] + CNT_A;
    let metal = Rect::new(x - M1_C1, first - M1_C1, x + CNT_A + M1_C1, last + M1_C1);
    let metal = with_least_area(metal, Toward::Down);
    canvas.rect(METAL1, metal);
    metal
}

/// A row of contacts across poly from x0 to x1 at height y, under Metal1 of the least area.
fn contact_row(canvas: &mut Canvas, x0: Nm, x1: Nm, y: Nm, toward: Toward) -> Rect {
    let xs = cut_positions(x0, x1, CNT_D, CNT_A, CNT_B);
    for &x in &xs {
        canvas.rect(CONT, Rect::new(x, y, x + CNT_A, y + CNT_A));
    }
    let metal = Rect::new(
        xs[0] - M1_C1,
        y - M1_C1,
        xs[xs.len() - 1] + CNT_A + M1_C1,
        y + CNT_A + M1_C1,
    );
    let metal = with_least_area(metal, toward);
    canvas.rect(METAL1, metal);
    metal
}

pub fn mos_row(gates: &[Gate], dummies: bool) -> Result<MosRow, String> {
    if gates.is_empty() {
        return Err("a transistor row needs at least one gate".into());
    }
    for gate in gates {
        check_gate(gate)?;
    }
    let top = gates.iter().map(|gate| gate.width).max().unwrap();
    let mut canvas = Canvas::default();
    let mut regions = Vec::new();
    let mut gate_poly = Vec::new();
    let mut x = 0;

    // left end
    let width = gates[0].width;
    canvas.rect(ACTIV, Rect::new(x, top - width, x + END_REGION, top));
    regions.push(contact_column(&mut canvas, x + CNT_C, top - width, top));
    x += END_REGION;

    for (index, gate) in gates.iter().enumerate() {
        if index > 0 {
            let left = gates[index - 1].width;
            let right = gate.width;
            if left == right {
                canvas.rect(ACTIV, Rect::new(x, top - left, x + MID_REGION, top));
                regions.push(contact_column(&mut canvas, x + CNT_F, top - left, top));
                x += MID_REGION;
            } else if left > right {
                let wide = CNT_F + CNT_A + CNT_C;
                canvas.rect(ACTIV, Rect::new(x, top - left, x + wide, top));
                canvas.rect(
                    ACTIV,
                    Rect::new(x + wide, top - right, x + STEP_REGION, top),
                );
                regions.push(contact_column(&mut canvas, x + CNT_F, top - left, top));
                x += STEP_REGION;
            } else {
                canvas.rect(ACTIV, Rect::new(x, top - left, x + GAT_D, top));
                canvas.rect(
                    ACTIV,
                    Rect::new(x + GAT_D, top - right, x + STEP_REGION, top),
                );
                regions.push(contact_column(
                    &mut canvas,
                    x + STEP_REGION - CNT_F - CNT_A,
                    top - right,
                    top,
                ));
                x += STEP_REGION;
            }
        }
        canvas.rect(ACTIV, Rect::new(x, top - gate.width, x + gate.length, top));
        let poly = Rect::new(x, top - gate.width - GAT_C, x + gate.length, top + GAT_C);
        canvas.rect(GATPOLY, poly);
        gate_poly.push(poly);
        x += gate.length;
    }

    // right end
    let width = gates[gates.len() - 1].width;
    canvas.rect(ACTIV, Rect::new(x, top - width, x + END_REGION, top));
    regions.push(contact_column(
        &mut canvas,
        x + END_REGION - CNT_C - CNT_A,
        top - width,
        top,
    ));
    let activ_end = x + END_REGION;

    // poly bar over the diffusion joining every gate, wide enough for one contact
    let first = gate_poly[0].x0;
    let last = gate_poly[gate_poly.len() - 1].x1;
    let widen = (BAR - (last - first)).max(0);
    let bar = Rect::new(
        first - widen / 2,
        top + GAT_C,
        last + widen - widen / 2,
        top + GAT_C + BAR,
    );
    canvas.rect(GATPOLY, bar);
    let gate_metal = contact_row(
        &mut canvas,
        bar.x0,
        bar.x1,
        bar.y0 + CNT_D,
        Toward::Sideways,
    );

    // dummy gates off the diffusion, each with a contacted pad below
    let mut dummy_metal = Vec::new();
    if dummies {
        let pad_top = gates
            .iter()
            .map(|gate| top - gate.width - GAT_C)
            .min()
            .unwrap();
        // the pad's Metal1 keeps M1.b to the lowest source or drain strip
        let lowest = regions.iter().map(|region: &Rect| region.y0).min().unwrap();
        let metal_under_pad_top = BAR - CNT_D - CNT_A - M1_C1;
        let pad_top = pad_top.min(lowest - M1_B + metal_under_pad_top);
        let first = gates[0].length;
        let last = gates[gates.len() - 1].length;
        for (x0, length) in [(-GAT_D - first, first), (activ_end + GAT_D, last)] {
            canvas.rect(GATPOLY, Rect::new(x0, pad_top, x0 + length, top + GAT_C));
            let centre = x0 + length / 2;
            let pad = Rect::new(
                centre - BAR / 2,
                pad_top - BAR,
                centre - BAR / 2 + BAR,
                pad_top,
            );
            canvas.rect(GATPOLY, pad);
            let cut = Rect::new(
                pad.x0 + CNT_D,
                pad.y0 + CNT_D,
                pad.x0 + CNT_D + CNT_A,
                pad.y0 + CNT_D + CNT_A,
            );
            canvas.rect(CONT, cut);
            let metal = with_least_area(cut.grow(M1_C1), Toward::Down);
            canvas.rect(METAL1, metal);
            dummy_metal.push(metal);
        }
    }

    Ok(MosRow {
        canvas,
        regions,
        gate_metal,
        dummy_metal,
    })
}

/// A p+ substrate tap ring around an inner clear area, Activ and Metal1 of one width.
pub struct Ring {
    pub canvas: Canvas,
    pub inner: Rect,
    pub outer: Rect,
    /// The outer edge of the ring's pSD, where the cell ends.
    pub edge: Rect,
}

pub const RING_WIDTH: Nm = CNT_C + CNT_A + CNT_C; // 300

pub fn ptap_ring(inner: Rect) -> Ring {
    let mut canvas = Canvas::default();
    let outer = inner.grow(RING_WIDTH);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in sides {
        canvas.rect(ACTIV, side);
        canvas.rect(METAL1, side);
    }
    for side in &sides[..2] {
        let y = side.y0 + CNT_C;
        for x in cut_positions(side.x0, side.x1, CNT_C, CNT_A, CNT_B) {
            canvas.rect(CONT, Rect::new(x, y, x + CNT_A, y + CNT_A));
        }
    }
    for side in &sides[2..] {
        let x = side.x0 + CNT_C;
        for y in cut_positions(side.y0, side.y1, CNT_F.max(CNT_B - CNT_C), CNT_A, CNT_B) {
            canvas.rect(CONT, Rect::new(x, y, x + CNT_A, y + CNT_A));
        }
    }
    let edge = outer.grow(PSD_C1);
    canvas.rect(PSD, Rect::new(edge.x0, edge.y0, edge.x1, inner.y0 + PSD_C1));
    canvas.rect(PSD, Rect::new(edge.x0, inner.y1 - PSD_C1, edge.x1, edge.y1));
    canvas.rect(PSD, Rect::new(edge.x0, edge.y0, inner.x0 + PSD_C1, edge.y1));
    canvas.rect(PSD, Rect::new(inner.x1 - PSD_C1, edge.y0, edge.x1, edge.y1));
    Ring {
        canvas,
        inner,
        outer,
        edge,
    }
}

/// The clear distance from the ring's inner edge that each layer inside needs.
pub fn ring_clearance(layer: Layer) -> Nm {
    match layer {
        // pSD of the ring stays pSD.j from gates, and pSD.d from n+ diffusion
        l if l == ACTIV => PSD_C1 + PSD_J,
        l if l == GATPOLY => GAT_D,
        l if l == METAL1 => M1_B,
        // pSD and EXTBlock of a resistor keep EXT.c to the ring's pSD
        l if l == PSD || l == EXTBLOCK => PSD_C1 + EXT_C,
        l if l == SALBLOCK => SAL_D,
        _ => 0,
    }
}

/// The least inner area of a ring around the shapes of a canvas.
pub fn ring_inner(canvas: &Canvas) -> Rect {
    canvas
        .shapes
        .iter()
        .map(|shape| shape.rect.grow(ring_clearance(shape.layer)))
        .reduce(|a, b| a.union(&b))
        .expect("a ring around nothing")
}

pub struct Cmim {
    pub canvas: Canvas,
    pub mim: Rect,
    pub top_metal: Rect,
    pub bottom_metal: Rect,
}

/// Vmim cuts sit inside a TopMetal1 plate kept off the MIM edge.
pub const CMIM_PLATE_INSET: Nm = 300;

pub fn cmim(width: Nm, length: Nm) -> Result<Cmim, String> {
    if width < MIM_A || length < MIM_A || !on_grid(width) || !on_grid(length) {
        return Err(format!(
            "cap_cmim of {width} by {length} nm is under {MIM_A} nm (MIM.a) or off the {GRID} nm grid"
        ));
    }
    let area = width as i128 * length as i128;
    if area > MIM_G_UM2 as i128 * 1_000_000 {
        return Err(format!(
            "cap_cmim of {:.3} um2 is over {MIM_G_UM2} um2 (MIM.g)",
            area as f64 / 1e6
        ));
    }
    let mut canvas = Canvas::default();
    let mim = Rect::new(0, 0, width, length);
    canvas.rect(MIM, mim);
    let bottom_metal = mim.grow(MIM_C);
    canvas.rect(METAL5, bottom_metal);
    let top_metal = mim.grow(-CMIM_PLATE_INSET);
    if top_metal.width() < TM1_A || top_metal.height() < TM1_A {
        return Err(format!(
            "cap_cmim of {width} by {length} nm leaves its TopMetal1 plate under {TM1_A} nm (TM1.a)"
        ));
    }
    canvas.rect(TOPMETAL1, top_metal);
    cut_array(&mut canvas, VMIM, top_metal, TV1_D, TV1_A, TV1_B);
    Ok(Cmim {
        canvas,
        mim,
        top_metal,
        bottom_metal,
    })
}

pub struct Rppd {
    pub canvas: Canvas,
    pub body: Rect,
    /// Metal1 over the contacts below and above the body.
    pub ends: [Rect; 2],
}

const RPPD_HEAD: Nm = RPPD_C + CNT_A + CNT_D; // 430

/// A straight rppd bar with its body from y = 0 to the length.
pub fn rppd(width: Nm, length: Nm) -> Result<Rppd, String> {
    if width < RPPD_A || !on_grid(width) {
        return Err(format!(
            "rppd width {width} nm is under {RPPD_A} nm (Rppd.a) or off the {GRID} nm grid"
        ));
    }
    if length < RPPD_E || !on_grid(length) {
        return Err(format!(
            "rppd length {length} nm is under {RPPD_E} nm (Rppd.e) or off the {GRID} nm grid"
        ));
    }
    let mut canvas = Canvas::default();
    let body = Rect::new(0, 0, width, length);
    let poly = Rect::new(0, -RPPD_HEAD, width, length + RPPD_HEAD);
    canvas.rect(GATPOLY, poly);
    canvas.rect(POLYRES, body);
    canvas.rect(SALBLOCK, body.grow_xy(SAL_C, 0));
    let implant = poly.grow(RPPD_B);
    canvas.rect(PSD, implant);
    canvas.rect(EXTBLOCK, implant.union(&body.grow_xy(SAL_C, 0)));
    let mut ends = [Rect::new(0, 0, 0, 0); 2];
    for (index, y) in [-RPPD_C - CNT_A, length + RPPD_C].into_iter().enumerate() {
        let outward = if index == 0 { Toward::Down } else { Toward::Up };
        let metal = contact_row(&mut canvas, 0, width, y, outward);
        ends[index] = metal;
    }
    Ok(Rppd { canvas, body, ends })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn on(canvas: &Canvas, layer: Layer) -> Vec<Rect> {
        canvas
            .shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .collect()
    }

    #[test]
    fn pair_row_follows_the_drawn_plan() {
        let row = mos_row(
            &[
                Gate {
                    width: 3000,
                    length: 130,
                },
                Gate {
                    width: 1000,
                    length: 130,
                },
            ],
            true,
        )
        .unwrap();
        let poly = on(&row.canvas, GATPOLY);
        // gates at 340 and 880, dummies 70 off the diffusion at both ends
        assert!(poly.contains(&Rect::new(340, -180, 470, 3180)));
        assert!(poly.contains(&Rect::new(880, 1820, 1010, 3180)));
        assert!(poly.contains(&Rect::new(-200, -180, -70, 3180)));
        assert!(poly.contains(&Rect::new(1420, -180, 1550, 3180)));
        assert_eq!(row.regions.len(), 3);
        assert_eq!(row.dummy_metal.len(), 2);
    }

    #[test]
    fn small_pads_reach_the_least_area() {
        let pad = Rect::new(0, 0, 260, 260);
        for toward in [Toward::Down, Toward::Up, Toward::Sideways] {
            let stretched = with_least_area(pad, toward);
            assert!(stretched.area() >= M1_D, "{toward:?}");
            assert!(
                stretched.area() < M1_D + 260 * 2 * GRID as i128,
                "{toward:?}"
            );
            assert!(
                on_grid(stretched.x0)
                    && on_grid(stretched.y0)
                    && on_grid(stretched.x1)
                    && on_grid(stretched.y1)
            );
        }
        assert_eq!(with_least_area(pad, Toward::Down).y1, 260);
        assert_eq!(with_least_area(pad, Toward::Up).y0, 0);
        let big = Rect::new(0, 0, 300, 300);
        assert_eq!(with_least_area(big, Toward::Down), big);
    }

    #[test]
    fn narrow_gates_are_refused() {
        assert!(
            mos_row(
                &[Gate {
                    width: 295,
                    length: 130
                }],
                false
            )
            .is_err()
        );
        assert!(
            mos_row(
                &[Gate {
                    width: 300,
                    length: 125
                }],
                false
            )
            .is_err()
        );
        assert!(
            mos_row(
                &[Gate {
                    width: 302,
                    length: 130
                }],
                false
            )
            .is_err()
        );
        assert!(mos_row(&[], false).is_err());
    }

    #[test]
    fn ring_clears_its_contents() {
        let ring = ptap_ring(Rect::new(0, 0, 5000, 4000));
        assert_eq!(ring.outer, Rect::new(-300, -300, 5300, 4300));
        assert_eq!(ring.edge, Rect::new(-330, -330, 5330, 4330));
        for cut in on(&ring.canvas, CONT) {
            assert!(!cut.intersection(&Rect::new(0, 0, 5000, 4000)).is_some());
        }
    }

    #[test]
    fn cmim_keeps_its_rules() {
        let cap = cmim(25800, 25800).unwrap();
        assert_eq!(cap.bottom_metal, Rect::new(-600, -600, 26400, 26400));
        assert!(
            on(&cap.canvas, VMIM)
                .iter()
                .all(|cut| cap.top_metal.grow(-TV1_D).contains(cut))
        );
        assert!(cmim(1135, 25800).is_err());
        assert!(cmim(80000, 80000).is_err());
        // 5625.075 um2, just past MIM.g, in both orders
        assert!(cmim(75000, 75005).is_err());
        assert!(cmim(75005, 75000).is_err());
        assert!(cmim(75000, 75000).is_ok());
    }

    #[test]
    fn rppd_keeps_its_rules() {
        let bar = rppd(2000, 7445).unwrap();
        assert_eq!(bar.body, Rect::new(0, 0, 2000, 7445));
        let cuts = on(&bar.canvas, CONT);
        assert_eq!(cuts.len(), 12);
        assert!(
            cuts.iter()
                .all(|cut| cut.y1 == -RPPD_C || cut.y0 == 7445 + RPPD_C)
        );
        assert!(rppd(495, 7445).is_err());
        assert!(rppd(2000, 495).is_err());
    }
}
