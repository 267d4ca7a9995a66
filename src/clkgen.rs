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
// twice the least pitch, because neighbours in one flip-flop switch one after the other
const TRACK_PITCH: Nm = 840;
const PORT_TRACK: Nm = 2000;
const SUPPLY_STRAP: Nm = 1800;
const SUPPLY_SPACE: Nm = 600;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Inverter { fingers: u32 },
    Nand { inputs: usize },
    Stick,
}

/// What a diffusion column holds in one row.
#[derive(Clone, Debug, PartialEq, Eq)]
enum Side {
    Net(String),
    Bare,
    Absent,
}

/// Columns of a gate drawn column by column; diffusion and gate columns alternate.
#[derive(Clone, Debug, PartialEq, Eq)]
enum Column {
    Diffusion {
        pmos: Side,
        nmos: Side,
    },
    Gate {
        pmos: Option<String>,
        nmos: Option<String>,
    },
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
    columns: Vec<Column>,
}

fn gate(name: &str, kind: Kind, nmos: Nm, pmos: Nm, inputs: &[&str], output: &str) -> Gate {
    let mut gate = Gate {
        name: name.to_string(),
        kind,
        nmos,
        pmos,
        inputs: inputs.iter().map(|input| input.to_string()).collect(),
        output: output.to_string(),
        columns: Vec::new(),
    };
    if let Kind::Nand { .. } = kind {
        gate.columns = nand_columns(&gate.inputs, output);
    }
    gate
}

fn net(name: &str) -> Side {
    Side::Net(name.to_string())
}

fn both(input: &str) -> Column {
    Column::Gate {
        pmos: Some(input.to_string()),
        nmos: Some(input.to_string()),
    }
}

/// PMOS in parallel from the output to vdd, NMOS in series with the first input next to the output.
fn nand_columns(inputs: &[String], output: &str) -> Vec<Column> {
    let count = inputs.len();
    let mut columns = Vec::new();
    for index in 0..=count {
        let pmos = if index % 2 == 0 {
            net("vdd")
        } else {
            net(output)
        };
        let nmos = if index == 0 {
            net(output)
        } else if index == count {
            net("vss")
        } else {
            Side::Bare
        };
        columns.push(Column::Diffusion { pmos, nmos });
        if index < count {
            columns.push(both(&inputs[index]));
        }
    }
    columns
}

/// An inverter that drives only while its PMOS clock is low and its NMOS clock high.
fn clocked_inverter(
    name: &str,
    nmos: Nm,
    pmos: Nm,
    input: &str,
    output: &str,
    pmos_clock: &str,
    nmos_clock: &str,
) -> Gate {
    let columns = vec![
        Column::Diffusion {
            pmos: net("vdd"),
            nmos: Side::Absent,
        },
        Column::Gate {
            pmos: Some(pmos_clock.to_string()),
            nmos: None,
        },
        Column::Diffusion {
            pmos: Side::Bare,
            nmos: net(output),
        },
        both(input),
        Column::Diffusion {
            pmos: net(output),
            nmos: Side::Bare,
        },
        Column::Gate {
            pmos: None,
            nmos: Some(nmos_clock.to_string()),
        },
        Column::Diffusion {
            pmos: Side::Absent,
            nmos: net("vss"),
        },
    ];
    stick(
        name,
        nmos,
        pmos,
        &[input, pmos_clock, nmos_clock],
        output,
        columns,
    )
}

/// A NAND that drives only while its PMOS clock is low and its NMOS clock high. The PMOS of the
/// inputs lie in parallel between vdd and a middle node, which the clocked PMOS joins to the output.
fn clocked_nand(
    name: &str,
    inputs: &[&str],
    output: &str,
    pmos_clock: &str,
    nmos_clock: &str,
) -> Gate {
    let middle = format!("{name}_x");
    let mut columns = Vec::new();
    for (index, input) in inputs.iter().enumerate() {
        let pmos = if index % 2 == 0 {
            net("vdd")
        } else {
            net(&middle)
        };
        let nmos = if index == 0 { net(output) } else { Side::Bare };
        columns.push(Column::Diffusion { pmos, nmos });
        columns.push(both(input));
    }
    let last = if inputs.len() % 2 == 0 {
        net("vdd")
    } else {
        net(&middle)
    };
    columns.extend([
        Column::Diffusion {
            pmos: last,
            nmos: Side::Bare,
        },
        Column::Gate {
            pmos: None,
            nmos: Some(nmos_clock.to_string()),
        },
        Column::Diffusion {
            pmos: Side::Absent,
            nmos: net("vss"),
        },
        Column::Gate {
            pmos: None,
            nmos: None,
        },
        Column::Diffusion {
            pmos: net(&middle),
            nmos: Side::Absent,
        },
        Column::Gate {
            pmos: Some(pmos_clock.to_string()),
            nmos: None,
        },
        Column::Diffusion {
            pmos: net(output),
            nmos: Side::Absent,
        },
    ]);
    let mut pins = inputs.to_vec();
    pins.extend([pmos_clock, nmos_clock]);
    stick(name, 1000, 2000, &pins, output, columns)
}

fn stick(
    name: &str,
    nmos: Nm,
    pmos: Nm,
    inputs: &[&str],
    output: &str,
    columns: Vec<Column>,
) -> Gate {
    let mut gate = gate(name, Kind::Stick, nmos, pmos, inputs, output);
    gate.columns = columns;
    gate
}

const INVERTER: Kind = Kind::Inverter { fingers: 1 };
const NAND3: Kind = Kind::Nand { inputs: 3 };

/// Gates placed side by side; blocks of one design are drawn and routed alike.
struct Block {
    gates: Vec<Gate>,
}

/// A static master-slave flip-flop of clocked gates that takes the AND of its inputs on the rising
/// edge of ck.
/// Two slaves of opposite sense make q and qb equally fast.
fn flip_flop(name: &str, inputs: &[&str], ck: &str, q: &str, qb: &str) -> Block {
    let inner = |part: &str| format!("{name}_{part}");
    let (cb, m, mb, s, sn) = (
        inner("cb"),
        inner("m"),
        inner("mb"),
        inner("s"),
        inner("sn"),
    );
    Block {
        gates: vec![
            // master, open while ck is low, two in parallel for setup time, and its keeper, which
            // holds m while ck is high
            clocked_nand(&inner("xm"), inputs, &m, ck, &cb),
            clocked_nand(&inner("xmb"), inputs, &m, ck, &cb),
            gate(
                &inner("xc"),
                Kind::Inverter { fingers: 2 },
                2000,
                4000,
                &[ck],
                &cb,
            ),
            clocked_inverter(&inner("xk"), 500, 500, &mb, &m, &cb, ck),
            gate(&inner("xi"), INVERTER, 500, 1000, &[&m], &mb),
            // slaves, open while ck is high, each held by a keeper from its output; qb comes last,
            // next to the start-up gate for the second stage
            clocked_inverter(&inner("xn"), 1000, 2000, &mb, &sn, &cb, ck),
            clocked_inverter(&inner("xo"), 500, 500, q, &sn, ck, &cb),
            gate(
                &inner("xq"),
                Kind::Inverter { fingers: 2 },
                2000,
                4000,
                &[&sn],
                q,
            ),
            clocked_inverter(&inner("xs"), 1000, 2000, &m, &s, &cb, ck),
            clocked_inverter(&inner("xl"), 500, 500, qb, &s, ck, &cb),
            gate(
                &inner("xr"),
                Kind::Inverter { fingers: 2 },
                2000,
                4000,
                &[&s],
                qb,
            ),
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

    // ring; the start-up gate is a register of its own that holds NOR(x0, x1) of the period before,
    // which is NOR(x1, x2) now, so stage 0 takes NOR(x0, x1, x2) with no gate between registers.
    // rst_n clears the ring and the start-up register, and the ring holds 1000 from the second
    // rising edge after rst_n rises.
    let stage = |index: usize, inputs: &[&str]| {
        let mut block = flip_flop(
            &format!("xr{index}"),
            inputs,
            "ck",
            &format!("x{index}"),
            &format!("qb{index}"),
        );
        // the retiming takes the complement through an inverter of its own, so the long wire to
        // the slices stays off the ring
        let last = block.gates.len() - 1;
        let bit = format!("x{index}");
        block.gates.insert(
            last,
            gate(
                &format!("xu{index}"),
                INVERTER,
                1000,
                2000,
                &[&bit],
                &format!("dn{index}"),
            ),
        );
        block
    };
    blocks.push(stage(0, &["qb0", "xp"]));
    blocks.push(flip_flop("xp", &["qb0", "qb1", "rst_n"], "ck", "xp", "xpn"));
    blocks.push(stage(1, &["x0", "rst_n"]));
    blocks.push(stage(2, &["x1", "rst_n"]));
    blocks.push(stage(3, &["x2", "rst_n"]));

    // the retiming has a clock buffer of its own, so the ring does not bend its edges
    // the retiming's clock comes two inverters later than the ring's, which gives the complement of
    // each bit more time to reach the slices; it delays every phase alike
    let mut retiming = clock_buffer("xb3", "ckc", "ckd");
    retiming
        .gates
        .push(gate("xb5", INVERTER, 1000, 2000, &["ckd"], "cke"));
    retiming.gates.push(gate(
        "xb5b",
        Kind::Inverter { fingers: 3 },
        3000,
        6000,
        &["cke"],
        "ckt",
    ));
    blocks.push(retiming);

    // retiming and driver slices, all alike; paths 0 and 2 share their centre with 1 and 3, so a
    // gradient along the row (the clock's own delay among them) does not reach H-2
    for path in SLICE_ORDER {
        let before = (path + 3) % 4;
        let mut slice = flip_flop(
            &format!("xt{path}"),
            &[&format!("dn{path}"), "vdd"],
            "ckt",
            &format!("pn{path}"),
            &format!("p{path}"),
        );
        // three nand3 in parallel, because y drives the feedback track over all four slices
        for part in ["", "b", "c"] {
            slice.gates.push(gate(
                &format!("xg{path}{part}"),
                NAND3,
                1000,
                1000,
                &[&format!("y{before}"), &format!("p{path}"), "rst_n"],
                &format!("y{path}"),
            ));
        }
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
        Kind::Nand { .. } | Kind::Stick => {
            // a bare diffusion is a node of the stack alone
            let node = |side: &Side, row: &str, index: usize| match side {
                Side::Net(name) => name.clone(),
                _ => format!("{}_{row}{index}", gate.name),
            };
            let columns = &gate.columns;
            for index in (1..columns.len()).step_by(2) {
                let Column::Gate { pmos, nmos } = &columns[index] else {
                    unreachable!("checked by draw_gate")
                };
                let (
                    Column::Diffusion { pmos: p0, nmos: n0 },
                    Column::Diffusion { pmos: p1, nmos: n1 },
                ) = (&columns[index - 1], &columns[index + 1])
                else {
                    unreachable!("checked by draw_gate")
                };
                if let Some(input) = pmos {
                    master.device(
                        &format!("M{}_p{index}", gate.name),
                        Model::LvPmos {
                            width: gate.pmos,
                            length: LENGTH,
                            fingers: 1,
                        },
                        &[
                            &node(p0, "p", index - 1),
                            input,
                            &node(p1, "p", index + 1),
                            "vdd",
                        ],
                    );
                }
                if let Some(input) = nmos {
                    master.device(
                        &format!("M{}_n{index}", gate.name),
                        Model::LvNmos {
                            width: gate.nmos,
                            length: LENGTH,
                            fingers: 1,
                        },
                        &[
                            &node(n0, "n", index - 1),
                            input,
                            &node(n1, "n", index + 1),
                            "vss",
                        ],
                    );
                }
            }
        }
    }
}

fn via1(canvas: &mut Canvas, x: Nm, y: Nm) {
    canvas.rect(VIA1, Rect::centred(x, y, V1_A, V1_A));
}

/// Columns of an inverter, fingers side by side with sources at both ends.
fn inverter_columns(gate: &Gate, fingers: u32) -> Vec<Column> {
    let input = &gate.inputs[0];
    let mut columns = Vec::new();
    for index in 0..=fingers {
        let (pmos, nmos) = if index % 2 == 0 {
            (net("vdd"), net("vss"))
        } else {
            (net(&gate.output), net(&gate.output))
        };
        columns.push(Column::Diffusion { pmos, nmos });
        if index < fingers {
            columns.push(both(input));
        }
    }
    columns
}

/// Draws one gate from a column on and returns its pins and the column after it.
fn draw_gate(
    canvas: &mut Canvas,
    gate: &Gate,
    first: i64,
    block: usize,
) -> Result<(Vec<Pin>, i64), String> {
    let (columns, nmos_height, pmos_height, fingers) = match gate.kind {
        Kind::Inverter { fingers } => {
            let fingers_nm = fingers as Nm;
            if gate.nmos % fingers_nm != 0 || gate.pmos % fingers_nm != 0 {
                return Err(format!(
                    "{}: widths do not split into {fingers} equal fingers",
                    gate.name
                ));
            }
            (
                inverter_columns(gate, fingers),
                gate.nmos / fingers_nm,
                gate.pmos / fingers_nm,
                fingers,
            )
        }
        Kind::Nand { .. } | Kind::Stick => (gate.columns.clone(), gate.nmos, gate.pmos, 1),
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
    check_columns(&gate.name, &columns)?;

    let x_of = |index: usize| column_x(first + index as i64);
    let rows = [
        (true, PMOS_TOP - pmos_height, PMOS_TOP),
        (false, NMOS_BOTTOM, NMOS_BOTTOM + nmos_height),
    ];
    let mut pins = Vec::new();

    // diffusion runs of each row
    for &(pmos, y0, y1) in &rows {
        let mut start: Option<usize> = None;
        for index in (0..columns.len()).step_by(2) {
            let present = side(&columns[index], pmos) != &Side::Absent;
            if present && start.is_none() {
                start = Some(index);
            }
            let continues =
                index + 1 < columns.len() && gate_net(&columns[index + 1], pmos).is_some();
            if let Some(from) = start
                && !continues
            {
                canvas.rect(
                    ACTIV,
                    Rect::new(
                        x_of(from) - CNT_A / 2 - CNT_C,
                        y0,
                        x_of(index) + CNT_A / 2 + CNT_C,
                        y1,
                    ),
                );
                start = None;
            }
        }
    }

    // gates, each with a contact in the band, or a bar joining an inverter's fingers
    let mut first_gate = None;
    let mut last_gate = 0;
    for index in (1..columns.len()).step_by(2) {
        let Column::Gate { pmos, nmos } = &columns[index] else {
            unreachable!("checked above")
        };
        let Some(input) = pmos.as_ref().or(nmos.as_ref()) else {
            continue;
        };
        let x = x_of(index);
        let bottom = if nmos.is_some() {
            NMOS_BOTTOM - GAT_C
        } else {
            BAND_CENTRE - GATE_PAD / 2
        };
        let top = if pmos.is_some() {
            PMOS_TOP + GAT_C
        } else {
            BAND_CENTRE + GATE_PAD / 2
        };
        canvas.rect(
            GATPOLY,
            Rect::new(x - LENGTH / 2, bottom, x + LENGTH / 2, top),
        );
        last_gate = index;
        if first_gate.is_some() && fingers > 1 {
            continue;
        }
        first_gate.get_or_insert(index);
        canvas.rect(GATPOLY, Rect::centred(x, BAND_CENTRE, GATE_PAD, GATE_PAD));
        canvas.rect(CONT, Rect::centred(x, BAND_CENTRE, CNT_A, CNT_A));
        canvas.rect(METAL1, Rect::centred(x, BAND_CENTRE, STRAP, GATE_PAD_METAL));
        pins.push(Pin {
            net: input.clone(),
            x,
            y: BAND_CENTRE,
            block,
        });
    }
    if fingers > 1
        && let Some(first_gate) = first_gate
    {
        canvas.rect(
            GATPOLY,
            Rect::new(
                x_of(first_gate) - GATE_PAD / 2,
                BAND_CENTRE - GATE_PAD / 2,
                x_of(last_gate) + GATE_PAD / 2,
                BAND_CENTRE + GATE_PAD / 2,
            ),
        );
    }

    // diffusion columns
    for index in (0..columns.len()).step_by(2) {
        let x = x_of(index);
        let pmos_net = match side(&columns[index], true) {
            Side::Net(name) => Some(name.as_str()),
            _ => None,
        };
        let nmos_net = match side(&columns[index], false) {
            Side::Net(name) => Some(name.as_str()),
            _ => None,
        };
        let pmos_metal = pmos_net.map(|_| contacts(canvas, x, rows[0].1, rows[0].2));
        let nmos_metal = nmos_net.map(|_| contacts(canvas, x, rows[1].1, rows[1].2));
        let strap = |y0: Nm, y1: Nm| Rect::new(x - STRAP / 2, y0, x + STRAP / 2, y1);
        if pmos_net == Some("vdd") {
            canvas.rect(METAL1, strap(pmos_metal.unwrap().0, RAIL.y0 + 50));
        }
        if nmos_net == Some("vss") {
            canvas.rect(METAL1, strap(-100, nmos_metal.unwrap().1));
        }
        match (signal(pmos_net), signal(nmos_net)) {
            (Some(upper), Some(lower)) if upper == lower => {
                canvas.rect(METAL1, strap(nmos_metal.unwrap().0, pmos_metal.unwrap().1));
                pins.push(Pin {
                    net: upper.to_string(),
                    x,
                    y: BAND_CENTRE,
                    block,
                });
            }
            (Some(upper), Some(lower)) => {
                return Err(format!(
                    "{}: column {index} carries {upper} and {lower}, two pins in one column",
                    gate.name
                ));
            }
            (Some(upper), None) => {
                canvas.rect(METAL1, strap(PMOS_PIN - VIA_REACH, pmos_metal.unwrap().1));
                pins.push(Pin {
                    net: upper.to_string(),
                    x,
                    y: PMOS_PIN,
                    block,
                });
            }
            (None, Some(lower)) => {
                canvas.rect(METAL1, strap(nmos_metal.unwrap().0, NMOS_PIN + VIA_REACH));
                pins.push(Pin {
                    net: lower.to_string(),
                    x,
                    y: NMOS_PIN,
                    block,
                });
            }
            (None, None) => {}
        }
    }
    Ok((pins, first + columns.len() as i64))
}

fn signal(name: Option<&str>) -> Option<&str> {
    name.filter(|name| *name != "vdd" && *name != "vss")
}

fn side(column: &Column, pmos: bool) -> &Side {
    match column {
        Column::Diffusion {
            pmos: upper,
            nmos: lower,
        } => {
            if pmos {
                upper
            } else {
                lower
            }
        }
        Column::Gate { .. } => &Side::Absent,
    }
}

fn gate_net(column: &Column, pmos: bool) -> Option<&String> {
    match column {
        Column::Gate {
            pmos: upper,
            nmos: lower,
        } => {
            if pmos {
                upper.as_ref()
            } else {
                lower.as_ref()
            }
        }
        Column::Diffusion { .. } => None,
    }
}

/// Diffusion and gate columns alternate, begin and end on diffusion, and every device has both ends.
fn check_columns(name: &str, columns: &[Column]) -> Result<(), String> {
    if columns.len() % 2 == 0 {
        return Err(format!("{name}: a gate must begin and end on diffusion"));
    }
    for (index, column) in columns.iter().enumerate() {
        match (index % 2, column) {
            (0, Column::Diffusion { .. }) => {}
            (1, Column::Gate { pmos, nmos }) => {
                if let (Some(upper), Some(lower)) = (pmos, nmos)
                    && upper != lower
                {
                    return Err(format!(
                        "{name}: column {index} splits its gate between {upper} and {lower}"
                    ));
                }
                for (row, net) in [(true, pmos), (false, nmos)] {
                    if net.is_some()
                        && (side(&columns[index - 1], row) == &Side::Absent
                            || side(&columns[index + 1], row) == &Side::Absent)
                    {
                        return Err(format!(
                            "{name}: the device of column {index} lacks a diffusion"
                        ));
                    }
                }
            }
            _ => return Err(format!("{name}: column {index} is out of turn")),
        }
    }
    Ok(())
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

/// Tracks fill the rows nearest the band first, so that the stubs of the gates' own nets stay short.
fn track_y(track: usize) -> Nm {
    let below: Vec<Nm> = (0..)
        .map(|index| BAND_CENTRE - TRACK_PITCH / 2 - index * TRACK_PITCH)
        .take_while(|&y| y >= TRACK_FIRST)
        .collect();
    let above = |index: usize| BAND_CENTRE + TRACK_PITCH / 2 + index as Nm * TRACK_PITCH;
    let pairs = 2 * below.len();
    if track < pairs {
        if track % 2 == 0 {
            below[track / 2]
        } else {
            above(track / 2)
        }
    } else {
        above(track - below.len())
    }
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
    let mut ground_taps = Vec::new();
    for (index, block) in blocks.iter().enumerate() {
        // two empty columns before every block carry the taps of the vdd rail and of the ring
        taps.push((column_x(column), index));
        ground_taps.push(column_x(column + 2));
        column += 4;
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
    let mut busy: Vec<Vec<(Nm, Nm)>> = vec![Vec::new(); local_tracks];
    busy.extend((0..BUS_TRACKS).map(|_| vec![(bus_x0, bus_x1)]));
    for (index, net) in BUS.iter().enumerate() {
        spans.push(Span {
            net: net.to_string(),
            x0: bus_x0,
            x1: bus_x1,
            track: bus_track(2 * index + 1),
        });
    }

    // long nets take every other track above the local ones, beside the bus where they can
    global.retain(|span| !BUS.contains(&span.net.as_str()));
    global.sort_by_key(|span| span.x0);
    for mut span in global {
        let mut track = local_tracks;
        loop {
            if busy.len() <= track {
                busy.resize(track + 1, Vec::new());
            }
            let free = busy[track]
                .iter()
                .all(|&(x0, x1)| span.x0 >= x1 + M3_B || span.x1 + M3_B <= x0);
            if free {
                break;
            }
            track += 2;
        }
        busy[track].push((span.x0, span.x1));
        span.track = track;
        spans.push(span);
    }
    let tracks = busy.len();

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

    // wide Metal3 straps carry the supplies along the row: vdd above every track, vss below the ring,
    // each fed by Metal2 from every tap, because the rails alone dropped the supply by tens of mV
    let highest = (0..tracks).map(track_y).max().unwrap_or(0);
    let vdd_strap = (
        highest + SUPPLY_SPACE,
        highest + SUPPLY_SPACE + SUPPLY_STRAP,
    );
    let top = NWELL_TOP.max(vdd_strap.1 + 400) + NW_F;
    let inner = Rect::new(0, 0, row_right + FIRST_COLUMN, top);
    let ring = ptap_ring(inner);
    let edge = ring.edge;
    let vss_strap = (
        edge.y0 - SUPPLY_SPACE - SUPPLY_STRAP,
        edge.y0 - SUPPLY_SPACE,
    );
    let rail_y = (RAIL.y0 + RAIL.y1) / 2;
    let ring_y = (ring.outer.y0 + ring.inner.y0) / 2;
    for (strap, feeds, from) in [
        (
            vdd_strap,
            taps.iter().map(|&(x, _)| x).collect::<Vec<_>>(),
            rail_y,
        ),
        (vss_strap, ground_taps.clone(), ring_y),
    ] {
        canvas.rect(METAL3, Rect::new(edge.x0, strap.0, edge.x1, strap.1));
        let cuts = [strap.0 + 500, strap.1 - 500];
        for &x in &feeds {
            let low = from.min(cuts[0]) - VIA_REACH;
            let high = from.max(cuts[1]) + VIA_REACH;
            canvas.rect(METAL2, Rect::new(x - M2_A / 2, low, x + M2_A / 2, high));
            via1(&mut canvas, x, from);
            for y in cuts {
                canvas.rect(VIA2, Rect::centred(x, y, V2_A, V2_A));
            }
        }
    }
    master.shapes(canvas.shapes);
    master.shapes(ring.canvas.shapes.clone());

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
    master.port_shape(
        "vss",
        M3,
        Rect::new(edge.x0, vss_strap.0, edge.x1, vss_strap.1),
    );
    master.port_shape(
        "vdd",
        M3,
        Rect::new(edge.x0, vdd_strap.0, edge.x1, vdd_strap.1),
    );
    master.boundary = Rect::new(edge.x0, vss_strap.0, edge.x1, edge.y1);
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
            8 + 4 + 8 * 40 + (40 + 4) + 4 * 2 + 4 * (3 * 6 + 2)
        );
    }
}
