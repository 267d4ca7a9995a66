// cargo run --example gallery -- OUT_DIR

use std::path::Path;

use novtile::cells::ring_port;
use novtile::devices::{Canvas, Gate, Ring, cmim, mos_row, ptap_ring, ring_inner, rppd};
use novtile::geometry::{Rect, Transform};
use novtile::place::{Direction, Master, Model, PortUse};
use novtile::tech::{M1, M5, TM1};
use novtile::{gds, netlist};

/// Draws the canvas inside a p-tap ring whose bottom side is the vss port.
fn ringed(master: &mut Master, canvas: Canvas) -> Ring {
    let ring = ptap_ring(ring_inner(&canvas));
    master.shapes(canvas.shapes);
    master.shapes(ring.canvas.shapes.clone());
    master.port("vss", Direction::Inout, PortUse::Ground);
    ring_port(master, &ring);
    master.boundary = ring.edge;
    ring
}

/// Gates in one diffusion, each its own transistor between neighbouring source and drain strips.
fn mos_cell(name: String, gates: &[Gate], dummies: bool) -> Master {
    let row = mos_row(gates, dummies).unwrap();
    let mut master = Master::new(&name);
    let strips: Vec<String> = (0..row.regions.len())
        .map(|index| format!("sd{index}"))
        .collect();
    for strip in &strips {
        master.port(strip, Direction::Inout, PortUse::Signal);
    }
    master.port("g", Direction::Input, PortUse::Signal);
    for (index, gate) in gates.iter().enumerate() {
        let model = Model::LvNmos {
            width: gate.width,
            length: gate.length,
            fingers: 1,
        };
        let nets = [&strips[index], "g", &strips[index + 1], "vss"];
        master.device(&format!("M{}", index + 1), model, &nets);
    }

    ringed(&mut master, row.with_dummies_tied());

    for (strip, region) in strips.iter().zip(&row.regions) {
        master.port_shape(strip, M1, *region);
    }
    master.port_shape("g", M1, row.gate_metal);
    master.move_to_origin();
    master
}

fn cmim_cell(width: i64, length: i64) -> Master {
    let name = if width == length {
        format!("cmim_{width}")
    } else {
        format!("cmim_{width}_{length}")
    };
    let cap = cmim(width, length).unwrap();
    let mut master = Master::new(&name);
    master.port("top", Direction::Inout, PortUse::Signal);
    master.port("bot", Direction::Inout, PortUse::Signal);
    master.device("C1", Model::Cmim { width, length }, &["top", "bot"]);
    master.port_shape("top", TM1, cap.top_metal);
    let rim = cap.bottom_metal;
    master.port_shape("bot", M5, Rect::new(rim.x0, rim.y0, rim.x1, cap.mim.y0));
    master.boundary = rim;
    master.shapes(cap.canvas.shapes);
    master.move_to_origin();
    master
}

fn rppd_cell(width: i64, length: i64) -> Master {
    let bar = rppd(width, length).unwrap();
    let mut master = Master::new(&format!("rppd_w{width}_l{length}"));
    master.port("a", Direction::Inout, PortUse::Signal);
    master.port("b", Direction::Inout, PortUse::Signal);
    master.device("R1", Model::Rppd { width, length }, &["a", "b", "vss"]);
    ringed(&mut master, bar.canvas);
    master.port_shape("a", M1, bar.ends[0]);
    master.port_shape("b", M1, bar.ends[1]);
    master.move_to_origin();
    master
}

fn cells() -> Vec<Master> {
    let mut cells = Vec::new();
    for width in [300, 1000, 3000, 10000] {
        for length in [130, 500] {
            for fingers in [1, 2, 4] {
                for dummies in [false, true] {
                    let name = format!(
                        "nmos_w{width}_l{length}_ng{fingers}{}",
                        if dummies { "_d" } else { "" }
                    );
                    let gates = vec![Gate { width, length }; fingers];
                    cells.push(mos_cell(name, &gates, dummies));
                }
            }
        }
    }
    for pair in [[3000, 1000], [1000, 3000], [2000, 2000], [500, 5000]] {
        let gates: Vec<Gate> = pair
            .iter()
            .map(|&width| Gate { width, length: 130 })
            .collect();
        cells.push(mos_cell(
            format!("pair_{}_{}", pair[0], pair[1]),
            &gates,
            true,
        ));
    }
    for side in [2240, 5000, 25800, 75000] {
        cells.push(cmim_cell(side, side));
    }
    cells.push(cmim_cell(2240, 40000));
    for width in [500, 2000, 5000] {
        for length in [500, 7470, 50000] {
            cells.push(rppd_cell(width, length));
        }
    }
    cells
}

/// Every cell placed in rows 5 um apart, with each port brought up as CELL_PORT and the rings on one vss.
fn top(cells: &[Master]) -> Master {
    let mut top = Master::new("gallery");
    top.port("vss", Direction::Inout, PortUse::Ground);
    let (mut x, mut y, mut row_height) = (0, 0, 0);
    for cell in cells {
        if x > 300_000 {
            x = 0;
            y += row_height + 5000;
            row_height = 0;
        }
        let transform = Transform::translate(x, y);
        let mut nets = Vec::new();
        for port in &cell.ports {
            let net = if port.name == "vss" {
                "vss".to_string()
            } else {
                let net = format!("{}_{}", cell.name, port.name);
                top.port(&net, port.direction, port.use_);
                net
            };
            for shape in cell.port_shapes.iter().filter(|s| s.port == port.name) {
                top.port_shape(&net, shape.metal, transform.apply(&shape.rect));
            }
            nets.push(net);
        }
        let nets: Vec<&str> = nets.iter().map(String::as_str).collect();
        top.instance(&cell.name, cell, transform, &nets);
        x += cell.boundary.width() + 5000;
        row_height = row_height.max(cell.boundary.height());
    }
    top.boundary = Rect::new(0, 0, 310_000, y + row_height);
    top
}

fn main() {
    let out = std::env::args().nth(1).expect("usage: gallery OUT_DIR");
    let out = Path::new(&out);
    let cells = cells();
    let top = top(&cells);

    let mut spice = String::from(
        "* gallery of novtile's device generators, generated by examples/gallery.rs\n",
    );
    for master in cells.iter().chain([&top]) {
        spice += &netlist::subcircuit(master, &cells).unwrap();
    }
    let mut all: Vec<&Master> = cells.iter().collect();
    all.push(&top);
    let library = gds::library("gallery", &all).unwrap();

    std::fs::create_dir_all(out).unwrap();
    std::fs::write(out.join("gallery.spice"), spice).unwrap();
    std::fs::write(out.join("gallery.gds"), gds::to_bytes(&library).unwrap()).unwrap();
    let devices: usize = cells.iter().map(|cell| cell.devices.len()).sum();
    println!(
        "{} cells with {devices} devices in {}",
        cells.len(),
        out.join("gallery.gds").display()
    );
}
