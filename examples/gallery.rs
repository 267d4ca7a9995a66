// cargo run --example gallery -- OUT.gds

use novtile::devices::{Canvas, Gate, cmim, mos_row, ptap_ring, ring_inner, rppd};
use novtile::gds;
use novtile::geometry::{Rect, Transform};
use novtile::place::Master;

fn cell(name: String, canvas: Canvas, ringed: bool) -> Master {
    let mut master = Master::new(&name);
    let mut boundary = canvas.bounds().unwrap();
    if ringed {
        let ring = ptap_ring(ring_inner(&canvas));
        boundary = ring.edge;
        master.shapes(ring.canvas.shapes);
    }
    master.shapes(canvas.shapes);
    master.boundary = boundary;
    master.move_to_origin();
    master
}

fn main() {
    let out = std::env::args().nth(1).expect("usage: gallery OUT.gds");
    let mut cells = Vec::new();

    for &width in &[300, 1000, 3000, 10000] {
        for &length in &[130, 500] {
            for &fingers in &[1, 2, 4] {
                for dummies in [false, true] {
                    let gates = vec![Gate { width, length }; fingers];
                    let row = mos_row(&gates, dummies).unwrap();
                    let name = format!(
                        "nmos_w{width}_l{length}_ng{fingers}{}",
                        if dummies { "_d" } else { "" }
                    );
                    cells.push(cell(name, row.canvas, true));
                }
            }
        }
    }
    for pair in [[3000, 1000], [1000, 3000], [2000, 2000], [500, 5000]] {
        let gates: Vec<Gate> = pair
            .iter()
            .map(|&width| Gate { width, length: 130 })
            .collect();
        let row = mos_row(&gates, true).unwrap();
        cells.push(cell(
            format!("pair_{}_{}", pair[0], pair[1]),
            row.canvas,
            true,
        ));
    }
    for &side in &[2240, 5000, 25800, 75000] {
        cells.push(cell(
            format!("cmim_{side}"),
            cmim(side, side).unwrap().canvas,
            false,
        ));
    }
    cells.push(cell(
        "cmim_2240_40000".into(),
        cmim(2240, 40000).unwrap().canvas,
        false,
    ));
    for &width in &[500, 2000, 5000] {
        for &length in &[500, 7470, 50000] {
            cells.push(cell(
                format!("rppd_w{width}_l{length}"),
                rppd(width, length).unwrap().canvas,
                true,
            ));
        }
    }

    // a grid of instances, 5 um apart
    let mut top = Master::new("gallery");
    let (mut x, mut y, mut row_height) = (0, 0, 0);
    for master in &cells {
        if x > 300_000 {
            x = 0;
            y += row_height + 5000;
            row_height = 0;
        }
        top.instances.push(novtile::place::Instance {
            name: master.name.clone(),
            master: master.name.clone(),
            transform: Transform::translate(x, y),
        });
        x += master.boundary.width() + 5000;
        row_height = row_height.max(master.boundary.height());
    }
    top.boundary = Rect::new(0, 0, 310_000, y + row_height);
    let mut all: Vec<&Master> = cells.iter().collect();
    all.push(&top);
    let library = gds::library("gallery", &all).unwrap();
    std::fs::write(&out, gds::to_bytes(&library).unwrap()).unwrap();
    println!("{} cells in {out}", cells.len());
}
