use std::collections::BTreeMap;

use crate::devices::{Canvas, ptap_ring};
use crate::geometry::{Rect, Shape, cut_positions};
use crate::place::{Direction, Master, Model, PortUse};
use crate::tech::*;

const LENGTH: Nm = 130;

// one grid for gates, diffusion contacts and pins, wide enough for Metal2 stubs on every column
const COLUMN: Nm = 420;
const FIRST_COLUMN: Nm = 1000;

// heights from the inner bottom edge of the ring
const NMOS_BOTTOM: Nm = PSD_C1 + PSD_J;
const NMOS_MOST: Nm = 1000;
const NMOS_TOP: Nm = NMOS_BOTTOM + NMOS_MOST;
// the gate contacts sit in the band, clear of pSD (pSD.i below the PMOS) and of NMOS gates (pSD.j)
const BAND: Nm = 900;
const PMOS_BOTTOM: Nm = NMOS_TOP + BAND;
const PMOS_MOST: Nm = 2000;
const PMOS_TOP: Nm = PMOS_BOTTOM + PMOS_MOST;
const BAND_CENTRE: Nm = NMOS_TOP + BAND / 2;
const NTAP_BOTTOM: Nm = PMOS_TOP + PSD_I + 50;
const NTAP_TOP: Nm = NTAP_BOTTOM + CNT_A + 2 * CNT_C;
const RAIL: Rect = Rect {
    x0: 0,
    y0: NTAP_BOTTOM - 50,
    x1: 0,
    y1: NTAP_TOP + 50,
};
const NWELL_BOTTOM: Nm = PMOS_BOTTOM - NW_C;
const NWELL_TOP: Nm = NTAP_TOP + NW_E;

const STRAP: Nm = V1_A + 2 * V1_C;
const GATE_PAD: Nm = CNT_A + 2 * CNT_D;
const GATE_PAD_METAL: Nm = 450;
const PMOS_PIN: Nm = PMOS_BOTTOM - 150;
const NMOS_PIN: Nm = NMOS_TOP + 150;
// a pin's Via1 and a track's Via2 each need this much metal beyond their centre
const VIA_REACH: Nm = V1_A / 2 + M2_C1;

const TRACK_FIRST: Nm = 200;
const TRACK_PITCH: Nm = 420;
const PORT_TRACK: Nm = 2000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Inverter { fingers: u32 },
    Nand { inputs: usize },
}

/// One static CMOS gate, widths per transistor (an inverter's total over its fingers).
#[derive(Clone, Debug)]
struct Gate {
    name: String,
    kind: Kind,
    nmos: Nm,
    pmos: Nm,
    inputs: Vec<String>,
    output: String,
}

fn gate(name: &str, kind: Kind, nmos: Nm, pmos: Nm, inputs: &[&str], output: &str) -> Gate {
    Gate {
        name: name.to_string(),
        kind,
        nmos,
        pmos,
        inputs: inputs.iter().map(|input| input.to_string()).collect(),
        output: output.to_string(),
    }
}

const INVERTER: Kind = Kind::Inverter { fingers: 1 };
const NAND2: Kind = Kind::Nand { inputs: 2 };
const NAND3: Kind = Kind::Nand { inputs: 3 };

/// Gates placed side by side; blocks of one design are drawn and routed alike.
struct Block {
    gates: Vec<Gate>,
}

/// The six-NAND edge-triggered flip-flop with a data enable and two output inverters.
fn flip_flop(name: &str, d: &str, e: &str, ck: &str, q: &str, qb: &str) -> Block {
    let net = |inner: &str| format!("{name}_{inner}");
    let (n1, n2, n3, n4, lq, lb) = (
        net("n1"),
        net("n2"),
        net("n3"),
        net("n4"),
        net("lq"),
        net("lb"),
    );
    let part = |inner: &str| format!("{name}_{inner}");
    Block {
        gates: vec![
            gate(&part("x4"), NAND3, 900, 600, &[&n3, d, e], &n4),
            gate(&part("x1"), NAND2, 600, 600, &[&n4, &n2], &n1),
            gate(&part("x2"), NAND2, 600, 600, &[&n1, ck], &n2),
            gate(&part("x3"), NAND3, 900, 600, &[&n2, ck, &n4], &n3),
            gate(&part("x5"), NAND2, 600, 600, &[&n2, &lb], &lq),
            gate(&part("x6"), NAND2, 600, 600, &[&lq, &n3], &lb),
            gate(&part("x7"), INVERTER, 500, 1000, &[&lb], q),
            gate(&part("x8"), INVERTER, 500, 1000, &[&lq], qb),
        ],
    }
}

/// The two-inverter clock buffer from clk.
fn clock_buffer(first: &str, middle: &str, output: &str) -> Block {
    Block {
        gates: vec![
            gate(first, INVERTER, 1000, 2000, &["clk"], middle),
            gate(
                &format!("{first}b"),
                Kind::Inverter { fingers: 3 },
                3000,
                6000,
                &[middle],
                output,
            ),
        ],
    }
}

/// The blocks of np_clkgen from left to right.
fn blocks() -> Vec<Block> {
    let mut blocks = vec![clock_buffer("xb1", "ckb", "ck")];

    // ring; the first stage stores the complement of its bit, so the start-up gate is one nand3,
    // and each stage sends the complement of its bit to the retiming through an inverter of its own
    let stages = [
        ("d0", "s0", "x0", "x0"),
        ("x0", "x1", "qb1", "x1"),
        ("x1", "x2", "qb2", "x2"),
        ("x2", "x3", "qb3", "x3"),
    ];
    for (index, (d, q, qb, bit)) in stages.iter().enumerate() {
        let mut stage = flip_flop(&format!("xr{index}"), d, "rst_n", "ck", q, qb);
        stage.gates.push(gate(
            &format!("xu{index}"),
            INVERTER,
            1000,
            2000,
            &[bit],
            &format!("dn{index}"),
        ));
        blocks.push(stage);
        if index == 0 {
            blocks.push(Block {
                gates: vec![gate("xs", NAND3, 900, 600, &["s0", "qb1", "qb2"], "d0")],
            });
        }
    }

    // the retiming has a clock buffer of its own, so the ring does not bend its edges
    blocks.push(clock_buffer("xb3", "ckc", "ckt"));

    // retiming and driver slices, all alike; paths 0 and 2 share their centre with 1 and 3, so a
    // gradient along the row (the clock's own delay among them) does not reach H-2
    for path in SLICE_ORDER {
        let before = (path + 3) % 4;
        let mut slice = flip_flop(
            &format!("xt{path}"),
            &format!("dn{path}"),
            "vdd",
            "ckt",
            &format!("pn{path}"),
            &format!("p{path}"),
        );
        slice.gates.push(gate(
            &format!("xg{path}"),
            NAND3,
            1000,
            1000,
            &[&format!("p{path}"), &format!("y{before}"), "rst_n"],
            &format!("y{path}"),
        ));
        slice.gates.push(gate(
            &format!("xo{path}"),
            Kind::Inverter { fingers: 2 },
            2000,
            4000,
            &[&format!("y{path}")],
            &format!("ph{path}"),
        ));
        blocks.push(slice);
    }
    blocks
}

const SLICE_ORDER: [usize; 4] = [0, 1, 3, 2];

// the feedback nets from bottom to top, so that the stub lengths of paths 0 and 2 add up to those of
// 1 and 3; a vdd shield runs below, between and above them
const BUS: [&str; 4] = ["y0", "y1", "y3", "y2"];
const BUS_TRACKS: usize = 2 * BUS.len() + 1;

/// A place where a net reaches Metal2 through Via1.
#[derive(Clone, Debug)]
struct Pin {
    net: String,
    x: Nm,
    y: Nm,
    block: usize,
}

fn column_x(column: i64) -> Nm {
    FIRST_COLUMN + column * COLUMN
}

/// Devices of one gate in the netlist, NMOS stack from the output down.
fn add_devices(master: &mut Master, gate: &Gate) {
    match gate.kind {
        Kind::Inverter { fingers } => {
            let input = gate.inputs[0].as_str();
            master.device(
                &format!("M{}_p", gate.name),
                Model::LvPmos {
                    width: gate.pmos,
                    length: LENGTH,
                    fingers,
                },
                &[&gate.output, input, "vdd", "vdd"],
            );
            master.device(
                &format!("M{}_n", gate.name),
                Model::LvNmos {
                    width: gate.nmos,
                    length: LENGTH,
                    fingers,
                },
                &[&gate.output, input, "vss", "vss"],
            );
        }
        Kind::Nand { inputs } => {
            for (index, input) in gate.inputs.iter().enumerate() {
                master.device(
                    &format!("M{}_p{index}", gate.name),
                    Model::LvPmos {
                        width: gate.pmos,
                        length: LENGTH,
                        fingers: 1,
                    },
                    &[&gate.output, input, "vdd", "vdd"],
                );
            }
            let node = |index: usize| {
                if index == 0 {
                    gate.output.clone()
                } else if index == inputs {
                    "vss".to_string()
                } else {
                    format!("{}_m{index}", gate.name)
                }
            };
            for (index, input) in gate.inputs.iter().enumerate() {
                master.device(
                    &format!("M{}_n{index}", gate.name),
                    Model::LvNmos {
                        width: gate.nmos,
                        length: LENGTH,
                        fingers: 1,
                    },
                    &[&node(index), input, &node(index + 1), "vss"],
                );
            }
        }
    }
}

fn via1(canvas: &mut Canvas, x: Nm, y: Nm) {
    canvas.rect(VIA1, Rect::centred(x, y, V1_A, V1_A));
}

/// Draws one gate from a column on and returns its pins and the column after it.
fn draw_gate(
    canvas: &mut Canvas,
    gate: &Gate,
    first: i64,
    block: usize,
) -> Result<(Vec<Pin>, i64), String> {
    let (count, nmos_height, pmos_height) = match gate.kind {
        Kind::Inverter { fingers } => {
            let fingers_nm = fingers as Nm;
            if gate.nmos % fingers_nm != 0 || gate.pmos % fingers_nm != 0 {
                return Err(format!(
                    "{}: widths do not split into {fingers} equal fingers",
                    gate.name
                ));
            }
            (
                fingers as usize,
                gate.nmos / fingers_nm,
                gate.pmos / fingers_nm,
            )
        }
        Kind::Nand { inputs } => (inputs, gate.nmos, gate.pmos),
    };
    let least = CNT_A + 2 * CNT_C;
    for height in [nmos_height, pmos_height] {
        if height < least || !on_grid(height) {
            return Err(format!(
                "{}: a finger of {height} nm is under {least} nm or off the grid",
                gate.name
            ));
        }
    }
    if nmos_height > NMOS_MOST || pmos_height > PMOS_MOST {
        return Err(format!(
            "{}: fingers of {nmos_height} and {pmos_height} nm exceed the row's {NMOS_MOST} and {PMOS_MOST} nm",
            gate.name
        ));
    }

    let last = first + 2 * count as i64;
    let left = column_x(first) - CNT_A / 2 - CNT_C;
    let right = column_x(last) + CNT_A / 2 + CNT_C;
    let nmos = Rect::new(left, NMOS_BOTTOM, right, NMOS_BOTTOM + nmos_height);
    let pmos = Rect::new(left, PMOS_TOP - pmos_height, right, PMOS_TOP);
    canvas.rect(ACTIV, nmos);
    canvas.rect(ACTIV, pmos);
    let mut pins = Vec::new();

    // gates, with one contact in the band or a bar joining the fingers
    for index in 0..count {
        let x = column_x(first + 2 * index as i64 + 1);
        canvas.rect(
            GATPOLY,
            Rect::new(
                x - LENGTH / 2,
                NMOS_BOTTOM - GAT_C,
                x + LENGTH / 2,
                PMOS_TOP + GAT_C,
            ),
        );
        let contacted = match gate.kind {
            Kind::Inverter { .. } => index == 0,
            Kind::Nand { .. } => true,
        };
        if contacted {
            canvas.rect(GATPOLY, Rect::centred(x, BAND_CENTRE, GATE_PAD, GATE_PAD));
            canvas.rect(CONT, Rect::centred(x, BAND_CENTRE, CNT_A, CNT_A));
            canvas.rect(METAL1, Rect::centred(x, BAND_CENTRE, STRAP, GATE_PAD_METAL));
            let input = match gate.kind {
                Kind::Inverter { .. } => &gate.inputs[0],
                Kind::Nand { .. } => &gate.inputs[index],
            };
            pins.push(Pin {
                net: input.clone(),
                x,
                y: BAND_CENTRE,
                block,
            });
        }
    }
    if let Kind::Inverter { fingers } = gate.kind
        && fingers > 1
    {
        let x0 = column_x(first + 1) - GATE_PAD / 2;
        let x1 = column_x(last - 1) + GATE_PAD / 2;
        canvas.rect(
            GATPOLY,
            Rect::new(
                x0,
                BAND_CENTRE - GATE_PAD / 2,
                x1,
                BAND_CENTRE + GATE_PAD / 2,
            ),
        );
    }

    // diffusion columns
    for index in 0..=count {
        let x = column_x(first + 2 * index as i64);
        let source = index % 2 == 0;
        let pmos_net = if source { "vdd" } else { gate.output.as_str() };
        let nmos_net = match gate.kind {
            Kind::Inverter { .. } => Some(if source { "vss" } else { gate.output.as_str() }),
            Kind::Nand { inputs } => {
                if index == 0 {
                    Some(gate.output.as_str())
                } else if index == inputs {
                    Some("vss")
                } else {
                    None
                }
            }
        };
        let pmos_metal = contacts(canvas, x, pmos.y0, pmos.y1);
        let nmos_metal = nmos_net.map(|_| contacts(canvas, x, nmos.y0, nmos.y1));

        let strap = |y0: Nm, y1: Nm| Rect::new(x - STRAP / 2, y0, x + STRAP / 2, y1);
        if pmos_net == "vdd" {
            canvas.rect(METAL1, strap(pmos_metal.0, RAIL.y0 + 50));
        }
        match nmos_net {
            Some("vss") => {
                canvas.rect(METAL1, strap(-100, nmos_metal.unwrap().1));
            }
            Some(net) if net == pmos_net => {
                canvas.rect(METAL1, strap(nmos_metal.unwrap().0, pmos_metal.1));
                pins.push(Pin {
                    net: net.to_string(),
                    x,
                    y: BAND_CENTRE,
                    block,
                });
            }
            Some(net) => {
                canvas.rect(METAL1, strap(nmos_metal.unwrap().0, NMOS_PIN + VIA_REACH));
                pins.push(Pin {
                    net: net.to_string(),
                    x,
                    y: NMOS_PIN,
                    block,
                });
            }
            None => {}
        }
        let joined = nmos_net == Some(pmos_net);
        if pmos_net != "vdd" && !joined {
            canvas.rect(METAL1, strap(PMOS_PIN - VIA_REACH, pmos_metal.1));
            pins.push(Pin {
                net: pmos_net.to_string(),
                x,
                y: PMOS_PIN,
                block,
            });
        }
    }
    Ok((pins, last + 1))
}

/// Contacts up a diffusion column; returns the span of the Metal1 over them.
fn contacts(canvas: &mut Canvas, x: Nm, y0: Nm, y1: Nm) -> (Nm, Nm) {
    let ys = cut_positions(y0, y1, CNT_C, CNT_A, CNT_B);
    for &y in &ys {
        canvas.rect(CONT, Rect::new(x - CNT_A / 2, y, x + CNT_A / 2, y + CNT_A));
    }
    (ys[0] - M1_C1, ys[ys.len() - 1] + CNT_A + M1_C1)
}

/// A net's horizontal Metal3 between two x, with its track.
#[derive(Clone, Debug)]
struct Span {
    net: String,
    x0: Nm,
    x1: Nm,
    track: usize,
}

/// Left-edge assignment: spans sorted by their start share a track while they keep M3.b apart.
fn assign_tracks(spans: &mut [Span]) -> usize {
    let mut order: Vec<usize> = (0..spans.len()).collect();
    order.sort_by_key(|&index| spans[index].x0);
    let mut ends: Vec<Nm> = Vec::new();
    for index in order {
        let span = &mut spans[index];
        match ends.iter().position(|&end| span.x0 >= end + M3_B) {
            Some(track) => {
                span.track = track;
                ends[track] = span.x1;
            }
            None => {
                span.track = ends.len();
                ends.push(span.x1);
            }
        }
    }
    ends.len()
}

fn track_y(track: usize) -> Nm {
    TRACK_FIRST + track as Nm * TRACK_PITCH
}

/// Metal3 at least as long as M3.d needs.
fn stretched(x0: Nm, x1: Nm) -> (Nm, Nm) {
    let least = snap_up((MN_D / M3_A as i128) as Nm + GRID);
    let length = x1 - x0;
    if length >= least {
        return (x0, x1);
    }
    let extra = snap_up((least - length + 1) / 2);
    (x0 - extra, x1 + extra)
}

const PORTS: [(&str, Direction, PortUse); 8] = [
    ("clk", Direction::Input, PortUse::Clock),
    ("rst_n", Direction::Input, PortUse::Signal),
    ("ph0", Direction::Output, PortUse::Clock),
    ("ph1", Direction::Output, PortUse::Clock),
    ("ph2", Direction::Output, PortUse::Clock),
    ("ph3", Direction::Output, PortUse::Clock),
    ("vdd", Direction::Inout, PortUse::Power),
    ("vss", Direction::Inout, PortUse::Ground),
];

// ports that leave on Metal3 at the left side
const LEFT_PORTS: [&str; 3] = ["clk", "rst_n", "vdd"];

/// The four-phase clock generator with its drivers, inside a p-tap ring.
pub fn np_clkgen() -> Result<Master, String> {
    let mut master = Master::new("np_clkgen");
    for (name, direction, use_) in PORTS {
        master.port(name, direction, use_);
    }

    let blocks = blocks();
    let mut canvas = Canvas::default();
    let mut pins = Vec::new();
    let mut column = 0;
    let mut taps = Vec::new();
    for (index, block) in blocks.iter().enumerate() {
        // an empty column before every block carries a tap of the vdd rail
        taps.push((column_x(column), index));
        column += 2;
        for gate in &block.gates {
            add_devices(&mut master, gate);
            let (gate_pins, next) = draw_gate(&mut canvas, gate, column, index)?;
            pins.extend(gate_pins);
            column = next + 1;
        }
    }
    let row_right = column_x(column);
    for &(x, block) in &taps {
        pins.push(Pin {
            net: "vdd".to_string(),
            x,
            y: (RAIL.y0 + RAIL.y1) / 2,
            block,
        });
    }

    // pins of each net; one pin alone needs no wire unless the net is a port
    let mut nets: BTreeMap<String, Vec<Pin>> = BTreeMap::new();
    for pin in &pins {
        nets.entry(pin.net.clone()).or_default().push(pin.clone());
    }
    let is_port = |net: &str| PORTS.iter().any(|(name, _, _)| *name == net);

    // slice-local nets get tracks per block, so that alike blocks are routed alike
    let mut local: Vec<Vec<Span>> = vec![Vec::new(); blocks.len()];
    let mut global = Vec::new();
    for (net, net_pins) in &nets {
        let x0 = net_pins.iter().map(|pin| pin.x).min().unwrap();
        let x1 = net_pins.iter().map(|pin| pin.x).max().unwrap();
        let one_block = net_pins.iter().all(|pin| pin.block == net_pins[0].block);
        if net_pins.len() == 1 && !is_port(net) {
            continue;
        }
        let span = |x0: Nm, x1: Nm| {
            let (x0, x1) = stretched(x0 - VIA_REACH, x1 + VIA_REACH);
            Span {
                net: net.clone(),
                x0,
                x1,
                track: 0,
            }
        };
        if LEFT_PORTS.contains(&net.as_str()) {
            global.push(span(VIA_REACH, x1));
        } else if is_port(net) {
            local[net_pins[0].block].push(span(x0 - PORT_TRACK / 2, x1 + PORT_TRACK / 2));
        } else if one_block {
            local[net_pins[0].block].push(span(x0, x1));
        } else {
            global.push(span(x0, x1));
        }
    }

    let local_tracks = local
        .iter_mut()
        .map(|spans| assign_tracks(spans))
        .max()
        .unwrap_or(0);
    let bus_track = |index: usize| local_tracks + index;
    let global_tracks = assign_tracks(&mut global);
    for span in &mut global {
        span.track += local_tracks + BUS_TRACKS;
    }
    let tracks = local_tracks + BUS_TRACKS + global_tracks;

    // the feedback nets run over all four slices on tracks of one length between vdd shields
    let first_slice = blocks.len() - SLICE_ORDER.len();
    let slice_x: Vec<Nm> = pins
        .iter()
        .filter(|pin| pin.block >= first_slice)
        .map(|pin| pin.x)
        .collect();
    let bus_x0 = slice_x.iter().min().unwrap() - VIA_REACH;
    let bus_x1 = slice_x.iter().max().unwrap() + VIA_REACH;
    let mut spans: Vec<Span> = local.into_iter().flatten().collect();
    for span in global {
        if !BUS.contains(&span.net.as_str()) {
            spans.push(span);
        }
    }
    for (index, net) in BUS.iter().enumerate() {
        spans.push(Span {
            net: net.to_string(),
            x0: bus_x0,
            x1: bus_x1,
            track: bus_track(2 * index + 1),
        });
    }
    let shields: Vec<Nm> = (0..=BUS.len())
        .map(|index| track_y(bus_track(2 * index)))
        .collect();
    for &y in &shields {
        canvas.rect(
            METAL3,
            Rect::new(bus_x0, y - M3_A / 2, bus_x1, y + M3_A / 2),
        );
    }

    // Metal3 tracks, Metal2 stubs down to the pins and Via2 where they meet
    let mut port_rects: Vec<(String, Rect)> = Vec::new();
    for span in &spans {
        let y = track_y(span.track);
        let rect = Rect::new(span.x0, y - M3_A / 2, span.x1, y + M3_A / 2);
        canvas.rect(METAL3, rect);
        if is_port(&span.net) {
            port_rects.push((span.net.clone(), rect));
        }
        for pin in &nets[&span.net] {
            // a vdd pin under the bus also feeds every shield
            let shielding = span.net == "vdd" && pin.x > bus_x0 && pin.x < bus_x1;
            let mut low = pin.y.min(y);
            let mut high = pin.y.max(y);
            if shielding {
                low = low.min(shields[0]);
                high = high.max(shields[BUS.len()]);
                for &shield in &shields {
                    canvas.rect(VIA2, Rect::centred(pin.x, shield, V2_A, V2_A));
                }
            }
            let (low, high) = (low - VIA_REACH, high + VIA_REACH);
            let least = snap_up((MN_D / M2_A as i128) as Nm + GRID);
            let (low, high) = if high - low < least {
                let extra = snap_up((least - (high - low) + 1) / 2);
                (low - extra, high + extra)
            } else {
                (low, high)
            };
            canvas.rect(
                METAL2,
                Rect::new(pin.x - M2_A / 2, low, pin.x + M2_A / 2, high),
            );
            canvas.rect(VIA2, Rect::centred(pin.x, y, V2_A, V2_A));
            via1(&mut canvas, pin.x, pin.y);
        }
    }

    // rail, n-tap and wells
    let nwell = Rect::new(
        NW_F,
        NWELL_BOTTOM,
        row_right + FIRST_COLUMN - NW_F,
        NWELL_TOP,
    );
    canvas.rect(NWELL, nwell);
    let ntap = Rect::new(nwell.x0 + NW_E, NTAP_BOTTOM, nwell.x1 - NW_E, NTAP_TOP);
    canvas.rect(ACTIV, ntap);
    for x in cut_positions(ntap.x0, ntap.x1, CNT_C, CNT_A, CNT_B) {
        canvas.rect(
            CONT,
            Rect::new(
                x,
                NTAP_BOTTOM + CNT_C,
                x + CNT_A,
                NTAP_BOTTOM + CNT_C + CNT_A,
            ),
        );
    }
    canvas.rect(
        METAL1,
        Rect::new(ntap.x0 - 50, RAIL.y0, ntap.x1 + 50, RAIL.y1),
    );
    let pmos_x: Vec<Nm> = canvas
        .shapes
        .iter()
        .filter(|shape| shape.layer == ACTIV && shape.rect.y1 == PMOS_TOP)
        .flat_map(|shape| [shape.rect.x0, shape.rect.x1])
        .collect();
    canvas.rect(
        PSD,
        Rect::new(
            pmos_x.iter().min().unwrap() - PSD_C,
            PMOS_BOTTOM - PSD_I,
            pmos_x.iter().max().unwrap() + PSD_C,
            PMOS_TOP + PSD_I,
        ),
    );

    let top = NWELL_TOP.max(track_y(tracks.saturating_sub(1)) + 400) + NW_F;
    let inner = Rect::new(0, 0, row_right + FIRST_COLUMN, top);
    let ring = ptap_ring(inner);
    master.shapes(canvas.shapes);
    master.shapes(ring.canvas.shapes.clone());
    let edge = ring.edge;

    // ports: left ports reach the edge, the phases are their own tracks
    for (net, rect) in port_rects {
        let metal_rect = if LEFT_PORTS.contains(&net.as_str()) {
            let rect = Rect::new(edge.x0, rect.y0, rect.x1, rect.y1);
            master.shape(Shape {
                layer: METAL3,
                rect,
            });
            Rect::new(edge.x0, rect.y0, edge.x0 + 300, rect.y1)
        } else {
            rect
        };
        master.port_shape(&net, M3, metal_rect);
    }
    master.port_shape(
        "vss",
        M1,
        Rect::new(ring.outer.x0, ring.outer.y0, ring.outer.x1, ring.inner.y0),
    );
    master.boundary = edge;
    master.move_to_origin();
    Ok(master)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn left_edge_shares_tracks_only_with_room() {
        let span = |net: &str, x0, x1| Span {
            net: net.into(),
            x0,
            x1,
            track: 0,
        };
        let mut spans = vec![
            span("a", 0, 1000),
            span("b", 1000 + M3_B, 2000),
            span("c", 1000 + M3_B - GRID, 3000),
        ];
        assert_eq!(assign_tracks(&mut spans), 2);
        assert_eq!(spans[0].track, spans[1].track);
        assert_ne!(spans[0].track, spans[2].track);
    }

    #[test]
    fn every_gate_input_is_driven() {
        let master = np_clkgen().unwrap();
        let mut outputs: Vec<String> = blocks()
            .iter()
            .flat_map(|block| block.gates.iter().map(|gate| gate.output.clone()))
            .collect();
        outputs.extend(["clk", "rst_n", "vdd"].map(String::from));
        for block in blocks() {
            for gate in block.gates {
                for input in gate.inputs {
                    assert!(outputs.contains(&input), "{} reads {input}", gate.name);
                }
            }
        }
        assert_eq!(
            master.devices.len(),
            4 + 4 + 8 * 32 + 4 * 2 + 6 + 4 * (6 + 2)
        );
    }
}
