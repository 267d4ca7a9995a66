use std::collections::BTreeMap;

use crate::devices::{Canvas, RING_WIDTH, ptap_ring};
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
            // slaves, open while ck is high, each held by a keeper from its output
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

/// A two-inverter clock buffer, its second inverter three times the first.
fn clock_buffer(first: &str, input: &str, middle: &str, output: &str, fingers: u32) -> Block {
    let scale = fingers as Nm;
    Block {
        gates: vec![
            gate(
                first,
                Kind::Inverter { fingers },
                1000 * scale,
                2000 * scale,
                &[input],
                middle,
            ),
            gate(
                &format!("{first}b"),
                Kind::Inverter {
                    fingers: 3 * fingers,
                },
                3000 * scale,
                6000 * scale,
                &[middle],
                output,
            ),
        ],
    }
}

/// The ring stage of one path with the inverter that feeds its retiming; '@' stands for the path and
/// names that begin with it are the roles that `role_net` resolves.
fn ring_stage() -> Block {
    let mut block = flip_flop("xr@", &["@a", "@b"], "ck", "@q", "@qb");
    // the retiming takes the complement through an inverter of its own, so the wire to the retiming
    // flip-flop stays off the ring
    let last = block.gates.len() - 1;
    block
        .gates
        .insert(last, gate("xu@", INVERTER, 1000, 2000, &["@q"], "@dn"));
    block
}

fn retiming() -> Block {
    flip_flop("xt@", &["@dn", "vdd"], "ckt", "@pn", "@p")
}

/// The driver of one path: three nand3 in parallel and the output inverter.
fn driver() -> Block {
    let mut gates: Vec<Gate> = ["", "b", "c"]
        .iter()
        .map(|part| {
            gate(
                &format!("xg@{part}"),
                NAND3,
                1000,
                1000,
                &["@yin", "@p", "@rst"],
                "@yout",
            )
        })
        .collect();
    gates.push(gate(
        "xo@",
        Kind::Inverter { fingers: 2 },
        2000,
        4000,
        &["@yout"],
        "@ph",
    ));
    Block { gates }
}

/// The net that a role takes in the row of a path.
fn role_net(role: &str, path: usize) -> String {
    let before = (path + 3) % 4;
    match role {
        // the start-up register holds NOR(x0, x1) of the period before, which is NOR(x1, x2) now,
        // so stage 0 takes NOR(x0, x1, x2) with no gate between registers
        "@a" if path == 0 => "xp".to_string(),
        "@b" if path == 0 => "qb0".to_string(),
        "@a" => format!("x{before}"),
        "@b" | "@rst" => "rst_n".to_string(),
        "@q" => format!("x{path}"),
        "@yin" => format!("y{before}"),
        "@yout" => format!("y{path}"),
        _ => match role.strip_prefix('@') {
            Some(stem) => format!("{stem}{path}"),
            None => role.replace('@', &path.to_string()),
        },
    }
}

fn for_path(block: &Block, path: usize) -> Block {
    let name = |net: &str| role_net(net, path);
    let side = |side: &Side| match side {
        Side::Net(net) => Side::Net(name(net)),
        other => other.clone(),
    };
    let gates = block
        .gates
        .iter()
        .map(|gate| Gate {
            name: name(&gate.name),
            kind: gate.kind,
            nmos: gate.nmos,
            pmos: gate.pmos,
            inputs: gate.inputs.iter().map(|input| name(input)).collect(),
            output: name(&gate.output),
            columns: gate
                .columns
                .iter()
                .map(|column| match column {
                    Column::Diffusion { pmos, nmos } => Column::Diffusion {
                        pmos: side(pmos),
                        nmos: side(nmos),
                    },
                    Column::Gate { pmos, nmos } => Column::Gate {
                        pmos: pmos.as_deref().map(name),
                        nmos: nmos.as_deref().map(name),
                    },
                })
                .collect(),
        })
        .collect();
    Block { gates }
}

/// The start-up register; rst_n clears it with the ring, which holds 1000 from the second rising
/// edge after rst_n rises.
fn startup() -> Block {
    flip_flop("xp", &["qb1", "qb0", "rst_n"], "ck", "xp", "xpn")
}

/// The retiming has a clock buffer of its own, so the ring does not bend its edges, and its clock
/// comes two inverters later than the ring's, which delays every phase alike and trades hold time
/// of the retiming for setup time.
fn retiming_clock() -> Block {
    let mut block = clock_buffer("xb3", "clk", "ckc", "ckd", 1);
    block
        .gates
        .extend(clock_buffer("xb5", "ckd", "cke", "ckt", 2).gates);
    block
}

/// Every gate of np_clkgen in the order of its netlist.
fn blocks() -> Vec<Block> {
    let mut blocks = vec![
        clock_buffer("xb1", "clk", "ckb", "ck", 2),
        for_path(&ring_stage(), 0),
        startup(),
    ];
    blocks.extend((1..4).map(|path| for_path(&ring_stage(), path)));
    blocks.push(retiming_clock());
    for path in ROW_PATHS {
        let mut slice = for_path(&retiming(), path);
        slice.gates.extend(for_path(&driver(), path).gates);
        blocks.push(slice);
    }
    blocks
}

// the path of each slice row from the bottom, above the head row; paths 0 and 2 share their centre
// with 1 and 3, so a gradient across the rows, such as the delay of ckt among them, does not reach H-2
const ROW_PATHS: [usize; 4] = [0, 1, 3, 2];
const ROWS: usize = 1 + ROW_PATHS.len();

// the feedback lines from left to right in the bus gap, so that the via positions of paths 0 and 2
// add up to those of 1 and 3; a vdd shield runs beside each
const BUS: [&str; 4] = ["y0", "y1", "y3", "y2"];
const BUS_LINES: i64 = 2 * BUS.len() as i64 + 1;
// the columns between the retiming flip-flop and the driver that hold the feedback lines
const BUS_GAP: i64 = 2 * BUS_LINES + 1;
// the columns before a block; a supply gap carries the vdd riser in its first and vss in its third
const GAP: i64 = 4;

/// A place where a net reaches Metal2 through Via1, in the coordinates of its row.
#[derive(Clone, Debug)]
struct Pin {
    net: String,
    x: Nm,
    y: Nm,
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
fn draw_gate(canvas: &mut Canvas, gate: &Gate, first: i64) -> Result<(Vec<Pin>, i64), String> {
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
                });
            }
            (None, Some(lower)) => {
                canvas.rect(METAL1, strap(nmos_metal.unwrap().0, NMOS_PIN + VIA_REACH));
                pins.push(Pin {
                    net: lower.to_string(),
                    x,
                    y: NMOS_PIN,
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

/// A net's horizontal Metal3 in one row, with the pins it joins and the places where it meets a
/// riser (Via3) or a feedback line (Via2).
#[derive(Clone, Debug)]
struct Span {
    net: String,
    pins: Vec<Pin>,
    x0: Nm,
    x1: Nm,
    track: usize,
    risers: Vec<Nm>,
    lines: Vec<Nm>,
}

/// A vertical Metal4 wire that joins a net across rows, inclusive.
#[derive(Clone, Debug)]
struct Riser {
    net: String,
    x: Nm,
    width: Nm,
    rows: (usize, usize),
}

/// Left-edge assignment on first fit: spans that stay within their row (no riser, feedback line or
/// port) take the tracks nearest the band first, so that the inner nets of the flip-flops keep short
/// stubs; on a track, spans keep M3.b apart.
fn assign_tracks(spans: &mut [Span]) -> usize {
    let reaches = |span: &Span| {
        !span.risers.is_empty()
            || !span.lines.is_empty()
            || LEFT_PORTS.contains(&span.net.as_str())
            || span.net.starts_with("ph")
    };
    let mut order: Vec<usize> = (0..spans.len()).collect();
    order.sort_by_key(|&index| {
        let span = &spans[index];
        (reaches(span), span.x0, span.x1)
    });
    let mut busy: Vec<Vec<(Nm, Nm)>> = Vec::new();
    for index in order {
        let span = &mut spans[index];
        let free = |taken: &Vec<(Nm, Nm)>| {
            taken
                .iter()
                .all(|&(x0, x1)| span.x0 >= x1 + M3_B || span.x1 + M3_B <= x0)
        };
        let track = match busy.iter().position(free) {
            Some(track) => track,
            None => {
                busy.push(Vec::new());
                busy.len() - 1
            }
        };
        busy[track].push((span.x0, span.x1));
        span.track = track;
    }
    busy.len()
}

// how far the ring's pSD, where the cell ends, reaches beyond the ring's inner side
const RING_EDGE: Nm = RING_WIDTH + PSD_C1;
// the centres of the vdd rail and of the vss strip below a row, where the supply stacks land
const RAIL_Y: Nm = (RAIL.y0 + RAIL.y1) / 2;
const STRIP_Y: Nm = -RING_WIDTH / 2;
const SUPPLY_PAD: Nm = 400;
const SUPPLY_RISER: Nm = 580;
// pins further apart than this along a row get risers of their own
const CLUSTER_GAP: Nm = 30_000;

fn above_band() -> impl Iterator<Item = Nm> {
    let clear = SUPPLY_PAD / 2 + M3_B + M3_A / 2;
    (0..)
        .map(|index| BAND_CENTRE + TRACK_PITCH / 2 + index * TRACK_PITCH)
        .filter(move |y| (y - RAIL_Y).abs() >= clear)
}

/// Tracks fill the rows nearest the band first, so that the stubs of the gates' own nets stay short;
/// none passes over a supply stack on the rail.
fn track_y(track: usize) -> Nm {
    let below: Vec<Nm> = (0..)
        .map(|index| BAND_CENTRE - TRACK_PITCH / 2 - index * TRACK_PITCH)
        .take_while(|&y| y >= TRACK_FIRST)
        .collect();
    let pairs = 2 * below.len();
    if track < pairs && track % 2 == 0 {
        return below[track / 2];
    }
    let index = if track < pairs {
        track / 2
    } else {
        track - below.len()
    };
    above_band().nth(index).expect("an endless list of tracks")
}

/// The height of a row whose tracks keep clear of the next row's vss stack and whose n-well keeps
/// NW.f from the next row's p-tap strip.
fn row_pitch(tracks: usize) -> Nm {
    let highest = (0..tracks).map(track_y).max().unwrap_or(0);
    let clear_of_stack = highest + M3_A / 2 + M3_B + SUPPLY_PAD / 2 - STRIP_Y;
    let clear_of_well = NWELL_TOP + NW_F + RING_WIDTH;
    snap_up(clear_of_stack.max(clear_of_well))
}

/// Metal2 to Metal4 at least as long as Mn.d needs, for a width of the least (M2.a = M3.a = M4.a).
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

// inputs leave on Metal3 at the left side, the phases at the right side, which faces the switches
const LEFT_PORTS: [&str; 2] = ["clk", "rst_n"];

fn is_supply(net: &str) -> bool {
    net == "vdd" || net == "vss"
}

/// Draws blocks from their first gate columns on; returns the pins and the column after the row.
fn draw_row(canvas: &mut Canvas, blocks: &[(i64, &Block)]) -> Result<(Vec<Pin>, i64), String> {
    let mut pins = Vec::new();
    let mut column = 0;
    for &(first, block) in blocks {
        if first < column {
            return Err(format!(
                "np_clkgen: a block at column {first} overlaps column {column}"
            ));
        }
        column = first;
        for gate in &block.gates {
            let (gate_pins, next) = draw_gate(canvas, gate, column)?;
            pins.extend(gate_pins);
            column = next + 1;
        }
    }
    Ok((pins, column))
}

/// The column grid of the folded cell.
#[derive(Clone, Debug)]
struct Floorplan {
    /// first columns of the supply gaps, each with a vdd and a vss riser
    supply: [i64; 3],
    /// first column of the bus gap
    bus: i64,
    width: Nm,
}

impl Floorplan {
    fn line_x(&self, index: i64) -> Nm {
        column_x(self.bus + 1 + 2 * index)
    }

    /// The x of a net's feedback line.
    fn bus_x(&self, net: &str) -> Option<Nm> {
        BUS.iter()
            .position(|name| *name == net)
            .map(|index| self.line_x(2 * index as i64 + 1))
    }
}

/// Risers for the nets that more than one row uses: one per cluster of pins along the rows, each at
/// the free column nearest the middle pin of its cluster. A net with several risers joins them in the
/// head row.
fn place_risers(rows: &[Vec<Pin>], plan: &Floorplan) -> Result<Vec<Riser>, String> {
    let mut risers = Vec::new();
    for &start in &plan.supply {
        for (net, column) in [("vdd", start), ("vss", start + 2)] {
            risers.push(Riser {
                net: net.to_string(),
                x: column_x(column),
                width: SUPPLY_RISER,
                rows: (0, ROWS),
            });
        }
    }

    let mut places: BTreeMap<&str, Vec<(Nm, usize)>> = BTreeMap::new();
    for (row, pins) in rows.iter().enumerate() {
        for pin in pins {
            places.entry(&pin.net).or_default().push((pin.x, row));
        }
    }
    let last_column = (plan.width - FIRST_COLUMN - FIRST_COLUMN) / COLUMN;
    for (net, mut net_places) in places {
        let first_row = net_places[0].1;
        if is_supply(net)
            || BUS.contains(&net)
            || net_places.iter().all(|&(_, row)| row == first_row)
        {
            continue;
        }
        net_places.sort();
        let mut clusters: Vec<Vec<(Nm, usize)>> = vec![Vec::new()];
        for place in net_places {
            let cluster = clusters.last_mut().unwrap();
            if let Some(&(x, _)) = cluster.last()
                && place.0 - x > CLUSTER_GAP
            {
                clusters.push(vec![place]);
            } else {
                cluster.push(place);
            }
        }
        let several = clusters.len() > 1;
        for cluster in clusters {
            let low = if several {
                0
            } else {
                cluster.iter().map(|&(_, row)| row).min().unwrap()
            };
            let high = cluster.iter().map(|&(_, row)| row).max().unwrap();
            let middle = cluster[cluster.len() / 2].0;
            let wanted = (middle - FIRST_COLUMN + COLUMN / 2).div_euclid(COLUMN);
            let free = |column: i64| {
                let x = column_x(column);
                column >= 0
                    && column <= last_column
                    && risers.iter().all(|other: &Riser| {
                        let space = if other.width > M4_A { M4_E } else { M4_B };
                        other.rows.1 < low
                            || other.rows.0 > high
                            || (x - other.x).abs() >= (M4_A + other.width) / 2 + space
                    })
            };
            let column = (0..2 * last_column)
                .map(|step| {
                    wanted
                        + if step % 2 == 0 {
                            step / 2
                        } else {
                            -(step + 1) / 2
                        }
                })
                .find(|&column| free(column))
                .ok_or_else(|| format!("np_clkgen: no free Metal4 column for {net}"))?;
            risers.push(Riser {
                net: net.to_string(),
                x: column_x(column),
                width: M4_A,
                rows: (low, high),
            });
        }
    }
    Ok(risers)
}

/// Spans of one row from its pins grouped by key; `net` names the net of a key in this row. The
/// head row joins every riser of a net, and the other rows reach the nearest riser that covers them.
fn row_spans(
    groups: &BTreeMap<String, Vec<Pin>>,
    net: impl Fn(&str) -> String,
    row: usize,
    risers: &[Riser],
    plan: &Floorplan,
) -> Vec<(String, Span)> {
    let mut spans = Vec::new();
    for (key, pins) in groups {
        let net = net(key);
        let mut xs: Vec<Nm> = pins.iter().map(|pin| pin.x).collect();
        let middle = xs.iter().sum::<Nm>() / xs.len() as Nm;
        let covering = risers
            .iter()
            .filter(|riser| riser.net == net && riser.rows.0 <= row && riser.rows.1 >= row);
        let reached: Vec<Nm> = if row == 0 {
            covering.map(|riser| riser.x).collect()
        } else {
            covering
                .map(|riser| riser.x)
                .min_by_key(|x| (x - middle).abs())
                .into_iter()
                .collect()
        };
        xs.extend(&reached);
        let mut lines = Vec::new();
        if let Some(x) = plan.bus_x(&net) {
            lines.push(x);
            xs.extend([plan.line_x(1), plan.line_x(BUS_LINES - 2)]);
        }
        let left = LEFT_PORTS.contains(&net.as_str());
        let right = net.starts_with("ph");
        if pins.len() == 1 && reached.is_empty() && lines.is_empty() && !left && !right {
            continue;
        }
        let x0 = xs.iter().min().unwrap() - VIA_REACH;
        let x1 = xs.iter().max().unwrap() + VIA_REACH;
        let (x0, x1) = stretched(
            if left { -RING_EDGE } else { x0 },
            if right { plan.width + RING_EDGE } else { x1 },
        );
        spans.push((
            key.clone(),
            Span {
                net,
                pins: pins.clone(),
                x0,
                x1,
                track: 0,
                risers: reached,
                lines,
            },
        ));
    }
    spans
}

fn group(pins: &[Pin]) -> BTreeMap<String, Vec<Pin>> {
    let mut groups: BTreeMap<String, Vec<Pin>> = BTreeMap::new();
    for pin in pins
        .iter()
        .filter(|pin| !is_supply(&pin.net) || pin.net == "vdd")
    {
        groups.entry(pin.net.clone()).or_default().push(pin.clone());
    }
    groups
}

/// Metal2 from a pin to its track, with Via1 on the pin and Via2 on the track.
fn stub(canvas: &mut Canvas, pin: &Pin, base: Nm, track: Nm) {
    let y = base + pin.y;
    let (low, high) = stretched(y.min(track) - VIA_REACH, y.max(track) + VIA_REACH);
    canvas.rect(
        METAL2,
        Rect::new(pin.x - M2_A / 2, low, pin.x + M2_A / 2, high),
    );
    canvas.rect(VIA2, Rect::centred(pin.x, track, V2_A, V2_A));
    via1(canvas, pin.x, y);
}

/// Via1 to Via3 stacked on a supply rail, with square pads of Metal2 and Metal3 kept inside `limit`.
fn supply_stack(canvas: &mut Canvas, x: Nm, y: Nm, limit: &Rect) {
    via1(canvas, x, y);

    // the pads are wider than the ring, so on its top and bottom they move inwards, off the boundary
    let pad_y = y
        .max(limit.y0 + SUPPLY_PAD / 2)
        .min(limit.y1 - SUPPLY_PAD / 2);
    canvas.rect(METAL2, Rect::centred(x, pad_y, SUPPLY_PAD, SUPPLY_PAD));
    canvas.rect(VIA2, Rect::centred(x, pad_y, V2_A, V2_A));
    canvas.rect(METAL3, Rect::centred(x, pad_y, SUPPLY_PAD, SUPPLY_PAD));
    canvas.rect(VIA3, Rect::centred(x, pad_y, V3_A, V3_A));
}

/// The n-well, n-tap and vdd rail of a row, the pSD over its PMOS, and the p-tap strip below it.
fn row_wells(canvas: &mut Canvas, devices: &Canvas, base: Nm, width: Nm) {
    let nwell = Rect::new(NW_F, NWELL_BOTTOM, width - NW_F, NWELL_TOP).translate(0, base);
    canvas.rect(NWELL, nwell);
    let ntap = Rect::new(
        nwell.x0 + NW_E,
        base + NTAP_BOTTOM,
        nwell.x1 - NW_E,
        base + NTAP_TOP,
    );
    canvas.rect(ACTIV, ntap);
    for x in cut_positions(ntap.x0, ntap.x1, CNT_C, CNT_A, CNT_B) {
        canvas.rect(
            CONT,
            Rect::new(x, ntap.y0 + CNT_C, x + CNT_A, ntap.y0 + CNT_C + CNT_A),
        );
    }
    canvas.rect(
        METAL1,
        Rect::new(ntap.x0 - 50, base + RAIL.y0, ntap.x1 + 50, base + RAIL.y1),
    );
    let pmos_x: Vec<Nm> = devices
        .shapes
        .iter()
        .filter(|shape| shape.layer == ACTIV && shape.rect.y1 == PMOS_TOP)
        .flat_map(|shape| [shape.rect.x0, shape.rect.x1])
        .collect();
    canvas.rect(
        PSD,
        Rect::new(
            pmos_x.iter().min().unwrap() - PSD_C,
            base + PMOS_BOTTOM - PSD_I,
            pmos_x.iter().max().unwrap() + PSD_C,
            base + PMOS_TOP + PSD_I,
        ),
    );
    if base > 0 {
        let strip = Rect::new(0, base - RING_WIDTH, width, base);
        canvas.rect(ACTIV, strip);
        canvas.rect(METAL1, strip);
        for x in cut_positions(strip.x0, strip.x1, CNT_C, CNT_A, CNT_B) {
            canvas.rect(
                CONT,
                Rect::new(x, strip.y0 + CNT_C, x + CNT_A, strip.y0 + CNT_C + CNT_A),
            );
        }
        canvas.rect(
            PSD,
            Rect::new(
                -RING_EDGE,
                strip.y0 - PSD_C1,
                width + RING_EDGE,
                base + PSD_C1,
            ),
        );
    }
}

/// The placed and routed cell with the figures that its tests read.
#[cfg_attr(not(test), allow(dead_code))]
struct Layout {
    master: Master,
    plan: Floorplan,
    pitch: Nm,
    /// what the move to the origin added to every coordinate of the plan
    offset: (Nm, Nm),
}

// the clock generator's share of the np4 floorplan, beside a capacitor array of about 190 um
pub const MOST_WIDTH: Nm = 190_000;
pub const MOST_HEIGHT: Nm = 90_000;
pub const MOST_AREA_UM2: i128 = 11_400;

/// Holds a bounding box to the clock generator's share of the floorplan.
pub fn fits_floorplan(boundary: &Rect) -> Result<(), String> {
    let um = |nm: Nm| nm as f64 / 1000.0;
    let area_um2 = boundary.area() as f64 / 1e6;
    if boundary.width() > MOST_WIDTH || boundary.height() > MOST_HEIGHT {
        return Err(format!(
            "np_clkgen: {:.3} by {:.3} um exceeds the floorplan's {} by {} um",
            um(boundary.width()),
            um(boundary.height()),
            um(MOST_WIDTH),
            um(MOST_HEIGHT)
        ));
    }
    if boundary.area() > MOST_AREA_UM2 * 1_000_000 {
        return Err(format!(
            "np_clkgen: {area_um2:.1} um2 exceeds the floorplan's {MOST_AREA_UM2} um2"
        ));
    }
    Ok(())
}

/// The four-phase clock generator with its drivers, folded into a head row and one row per path
/// inside a p-tap ring.
pub fn np_clkgen() -> Result<Master, String> {
    let master = layout()?.master;
    fits_floorplan(&master.boundary)?;
    Ok(master)
}

fn layout() -> Result<Layout, String> {
    let mut master = Master::new("np_clkgen");
    for (name, direction, use_) in PORTS {
        master.port(name, direction, use_);
    }
    for block in blocks() {
        for gate in &block.gates {
            add_devices(&mut master, gate);
        }
    }

    // a slice row, drawn once with the roles of its nets
    let (ring, retiming, driver) = (ring_stage(), retiming(), driver());
    let mut slice = Canvas::default();
    let (mut slice_pins, supply_middle) = draw_row(&mut slice, &[(GAP, &ring)])?;
    let (pins, bus) = draw_row(&mut slice, &[(supply_middle + GAP, &retiming)])?;
    slice_pins.extend(pins);
    let (pins, supply_end) = draw_row(&mut slice, &[(bus + BUS_GAP, &driver)])?;
    slice_pins.extend(pins);
    let plan = Floorplan {
        supply: [0, supply_middle, supply_end],
        bus,
        width: column_x(supply_end + 2) + FIRST_COLUMN,
    };

    // the head row: start-up register below the ring stages, clock buffers below the retiming
    let mut clocks = clock_buffer("xb1", "clk", "ckb", "ck", 2);
    clocks.gates.extend(retiming_clock().gates);
    let mut head = Canvas::default();
    let (head_pins, after) = draw_row(
        &mut head,
        &[(GAP, &startup()), (supply_middle + GAP, &clocks)],
    )?;
    if after > supply_end {
        return Err("np_clkgen: the head row is longer than a slice row".to_string());
    }

    let mut rows = vec![head_pins.clone()];
    for path in ROW_PATHS {
        rows.push(
            slice_pins
                .iter()
                .map(|pin| Pin {
                    net: role_net(&pin.net, path),
                    ..pin.clone()
                })
                .collect(),
        );
    }
    let risers = place_risers(&rows, &plan)?;

    // every slice row puts a role on the same track, wide enough for that role in each row
    let roles = group(&slice_pins);
    let slice_spans: Vec<Vec<(String, Span)>> = ROW_PATHS
        .iter()
        .enumerate()
        .map(|(index, &path)| {
            row_spans(
                &roles,
                |role| role_net(role, path),
                index + 1,
                &risers,
                &plan,
            )
        })
        .collect();
    let mut union: BTreeMap<String, Span> = BTreeMap::new();
    for (role, span) in slice_spans.iter().flatten() {
        union
            .entry(role.clone())
            .and_modify(|wide| {
                wide.x0 = wide.x0.min(span.x0);
                wide.x1 = wide.x1.max(span.x1);
            })
            .or_insert_with(|| span.clone());
    }
    let mut template: Vec<Span> = union.values().cloned().collect();
    let slice_tracks = assign_tracks(&mut template);
    let role_tracks: BTreeMap<String, usize> = union
        .keys()
        .cloned()
        .zip(template.iter().map(|span| span.track))
        .collect();

    let mut head_spans: Vec<Span> =
        row_spans(&group(&head_pins), |net| net.to_string(), 0, &risers, &plan)
            .into_iter()
            .map(|(_, span)| span)
            .collect();
    let head_tracks = assign_tracks(&mut head_spans);
    let pitch = row_pitch(slice_tracks.max(head_tracks));

    let mut routed: Vec<(usize, Vec<Span>)> = vec![(0, head_spans)];
    for (index, spans) in slice_spans.into_iter().enumerate() {
        let spans = spans
            .into_iter()
            .map(|(role, mut span)| {
                span.track = role_tracks[&role];
                span
            })
            .collect();
        routed.push((index + 1, spans));
    }

    // devices and wells of every row
    let mut canvas = Canvas::default();
    canvas.shapes.extend(head.shapes.iter().cloned());
    row_wells(&mut canvas, &head, 0, plan.width);
    for row in 1..ROWS {
        let base = row as Nm * pitch;
        canvas.shapes.extend(slice.shapes.iter().map(|shape| Shape {
            layer: shape.layer,
            rect: shape.rect.translate(0, base),
        }));
        row_wells(&mut canvas, &slice, base, plan.width);
    }

    // Metal3 tracks with their stubs, Via3 onto risers and Via2 onto feedback lines
    let mut riser_ys: Vec<Vec<Nm>> = vec![Vec::new(); risers.len()];
    let mut port_rects: Vec<(String, Rect)> = Vec::new();
    let mut bus_ys: Vec<Nm> = Vec::new();
    for (row, spans) in &routed {
        let base = *row as Nm * pitch;
        for span in spans {
            let y = base + track_y(span.track);
            let rect = Rect::new(span.x0, y - M3_A / 2, span.x1, y + M3_A / 2);
            canvas.rect(METAL3, rect);
            if LEFT_PORTS.contains(&span.net.as_str()) || span.net.starts_with("ph") {
                port_rects.push((span.net.clone(), rect));
            }
            for pin in &span.pins {
                stub(&mut canvas, pin, base, y);
            }
            for &x in &span.risers {
                canvas.rect(VIA3, Rect::centred(x, y, V3_A, V3_A));
                let index = risers
                    .iter()
                    .position(|riser| riser.net == span.net && riser.x == x)
                    .expect("a riser that row_spans chose");
                riser_ys[index].push(y);
            }
            for &x in &span.lines {
                canvas.rect(VIA2, Rect::centred(x, y, V2_A, V2_A));
                bus_ys.push(y);
            }
        }
    }

    // the ring, whose bottom side is the head row's vss strip
    let top = ROWS as Nm * pitch - RING_WIDTH;
    let ring = ptap_ring(Rect::new(0, 0, plan.width, top));
    let edge = ring.edge;

    // risers, the supply ones from the bottom to the top of the ring with a stack on every rail
    for (riser, ys) in risers.iter().zip(&riser_ys) {
        let (y0, y1) = if is_supply(&riser.net) {
            let stacks: Vec<Nm> = if riser.net == "vdd" {
                (0..ROWS).map(|row| row as Nm * pitch + RAIL_Y).collect()
            } else {
                (0..=ROWS).map(|row| row as Nm * pitch + STRIP_Y).collect()
            };
            for &y in &stacks {
                supply_stack(&mut canvas, riser.x, y, &ring.outer);
            }
            (ring.outer.y0, ring.outer.y1)
        } else if ys.is_empty() {
            return Err(format!(
                "np_clkgen: the riser of {} at {} reaches no track",
                riser.net, riser.x
            ));
        } else {
            stretched(
                ys.iter().min().unwrap() - VIA_REACH,
                ys.iter().max().unwrap() + VIA_REACH,
            )
        };
        let rect = Rect::new(riser.x - riser.width / 2, y0, riser.x + riser.width / 2, y1);
        canvas.rect(METAL4, rect);
        if is_supply(&riser.net) {
            port_rects.push((riser.net.clone(), rect));
        }
    }

    // feedback lines of one length between vdd shields, each shield tied to the rail of every slice row
    let low = bus_ys
        .iter()
        .min()
        .copied()
        .ok_or("np_clkgen: no feedback track")?
        - VIA_REACH;
    let high = bus_ys
        .iter()
        .max()
        .copied()
        .ok_or("np_clkgen: no feedback track")?
        + VIA_REACH;
    let rails: Vec<Nm> = (1..ROWS).map(|row| row as Nm * pitch + RAIL_Y).collect();
    for index in 0..BUS_LINES {
        let x = plan.line_x(index);
        let (y0, y1) = if index % 2 == 0 {
            for &y in &rails {
                via1(&mut canvas, x, y);
            }
            (
                low.min(rails[0] - VIA_REACH),
                high.max(rails[rails.len() - 1] + VIA_REACH),
            )
        } else {
            (low, high)
        };
        canvas.rect(METAL2, Rect::new(x - M2_A / 2, y0, x + M2_A / 2, y1));
    }

    master.shapes(canvas.shapes);
    master.shapes(ring.canvas.shapes.clone());

    // ports: inputs at the left edge, phases at the right, supplies on their risers
    for (net, rect) in port_rects {
        let pin = if LEFT_PORTS.contains(&net.as_str()) {
            Rect::new(rect.x0, rect.y0, rect.x0 + RING_WIDTH, rect.y1)
        } else if net.starts_with("ph") {
            Rect::new(rect.x1 - RING_WIDTH, rect.y0, rect.x1, rect.y1)
        } else {
            master.port_shape(&net, M4, rect);
            continue;
        };
        master.port_shape(&net, M3, pin);
    }
    master.port_shape(
        "vss",
        M1,
        Rect::new(ring.outer.x0, ring.outer.y0, ring.outer.x1, ring.inner.y0),
    );
    master.boundary = edge;
    master.move_to_origin();
    Ok(Layout {
        master,
        plan,
        pitch,
        offset: (-edge.x0, -edge.y0),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn left_edge_shares_tracks_only_with_room() {
        let span = |net: &str, x0, x1| Span {
            net: net.into(),
            pins: Vec::new(),
            x0,
            x1,
            track: 0,
            risers: Vec::new(),
            lines: Vec::new(),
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

    #[test]
    fn the_cell_fits_its_floorplan() {
        let master = np_clkgen().unwrap();
        assert!(fits_floorplan(&master.boundary).is_ok());
        assert!(master.boundary.width() <= MOST_WIDTH);
        assert!(master.boundary.height() <= MOST_HEIGHT);
        assert!(master.boundary.area() <= MOST_AREA_UM2 * 1_000_000);
    }

    #[test]
    fn every_shape_lies_inside_the_boundary() {
        let master = np_clkgen().unwrap();
        let outside: Vec<_> = master
            .shapes
            .iter()
            .filter(|shape| !master.boundary.contains(&shape.rect))
            .collect();
        assert!(outside.is_empty(), "{outside:?}");
    }

    #[test]
    fn a_box_just_past_each_limit_fails() {
        let box_of = |width, height| Rect::new(0, 0, width, height);
        assert!(fits_floorplan(&box_of(MOST_WIDTH, 60_000)).is_ok());
        assert!(fits_floorplan(&box_of(126_000, MOST_HEIGHT)).is_ok());
        let wide = fits_floorplan(&box_of(MOST_WIDTH + GRID, 10_000)).unwrap_err();
        assert!(wide.contains("190.005 by 10.000 um"), "{wide}");
        let tall = fits_floorplan(&box_of(10_000, MOST_HEIGHT + GRID)).unwrap_err();
        assert!(tall.contains("90.005 um exceeds"), "{tall}");
        // 190 by 60.005 um is 11,400.95 um2, inside both sides
        let large = fits_floorplan(&box_of(MOST_WIDTH, 60_005)).unwrap_err();
        assert!(large.contains("11401.0 um2 exceeds"), "{large}");
    }

    /// The shapes of a slice row within a window, moved down to the head row.
    fn slice_shapes(layout: &Layout, row: usize, window: Rect) -> Vec<(Layer, Rect)> {
        let (dx, dy) = layout.offset;
        let base = row as Nm * layout.pitch;
        let band = Rect::new(window.x0, base - 350, window.x1, base + layout.pitch - 350)
            .translate(dx, dy);
        let bus = Rect::new(
            layout.plan.line_x(0) - COLUMN,
            Nm::MIN / 4,
            layout.plan.line_x(BUS_LINES - 1) + COLUMN,
            Nm::MAX / 4,
        )
        .translate(dx, 0);
        // the supply stacks on the ring's top side sit lower, off the boundary
        let pads: Vec<(Nm, Nm)> = layout
            .master
            .shapes
            .iter()
            .filter(|shape| {
                shape.layer == METAL2
                    && shape.rect.width() == SUPPLY_PAD
                    && shape.rect.height() == SUPPLY_PAD
            })
            .map(|shape| shape.rect.centre())
            .collect();
        let stacked = [METAL2, METAL3, VIA2, VIA3];
        let mut shapes: Vec<(Layer, Rect)> = layout
            .master
            .shapes
            .iter()
            .filter(|shape| {
                !(stacked.contains(&shape.layer) && pads.contains(&shape.rect.centre()))
            })
            // the feedback lines, their Via2 and the risers run across rows
            .filter(|shape| shape.layer != METAL4)
            .filter(|shape| {
                !((shape.layer == METAL2 || shape.layer == VIA2) && bus.contains(&shape.rect))
            })
            .filter_map(|shape| {
                shape
                    .rect
                    .intersection(&band)
                    .filter(|rect| rect.width() > 0 && rect.height() > 0)
                    .map(|rect| (shape.layer, rect.translate(0, -base)))
            })
            .collect();
        shapes.sort_by_key(|(layer, rect)| {
            (
                layer.layer,
                layer.datatype,
                rect.x0,
                rect.y0,
                rect.x1,
                rect.y1,
            )
        });
        shapes
    }

    #[test]
    fn the_four_slices_are_drawn_alike() {
        let layout = layout().unwrap();
        let retiming = column_x(layout.plan.supply[1]) - COLUMN;
        let window = Rect::new(retiming, 0, layout.plan.width, 0);
        let first = slice_shapes(&layout, 1, window);
        assert!(first.len() > 1000);
        for row in 2..ROWS {
            let other = slice_shapes(&layout, row, window);
            let only_first: Vec<_> = first
                .iter()
                .filter(|shape| !other.contains(shape))
                .collect();
            let only_other: Vec<_> = other
                .iter()
                .filter(|shape| !first.contains(shape))
                .collect();
            assert!(
                only_first.is_empty() && only_other.is_empty(),
                "slice row {row} differs: {only_first:?} against {only_other:?}"
            );
        }
    }

    #[test]
    fn feedback_lines_are_of_one_length_between_shields() {
        let layout = layout().unwrap();
        let line = |index: i64| {
            let x = layout.plan.line_x(index) + layout.offset.0;
            layout
                .master
                .shapes
                .iter()
                .filter(|shape| shape.layer == METAL2 && shape.rect.centre().0 == x)
                .map(|shape| shape.rect)
                .collect::<Vec<_>>()
        };
        let lines: Vec<Rect> = (0..BUS_LINES)
            .map(|index| {
                let shapes = line(index);
                assert_eq!(shapes.len(), 1, "line {index}");
                shapes[0]
            })
            .collect();
        for index in [3, 5, 7] {
            assert_eq!(lines[index].y0, lines[1].y0);
            assert_eq!(lines[index].y1, lines[1].y1);
        }
        for index in [0, 2, 4, 6, 8] {
            assert!(lines[index].y0 <= lines[1].y0 && lines[index].y1 >= lines[1].y1);
        }
        assert_eq!(layout.plan.bus_x("y3"), Some(layout.plan.line_x(5)));
    }

    #[test]
    fn roles_take_the_nets_of_their_path() {
        assert_eq!(role_net("@a", 0), "xp");
        assert_eq!(role_net("@a", 2), "x1");
        assert_eq!(role_net("@b", 0), "qb0");
        assert_eq!(role_net("@b", 3), "rst_n");
        assert_eq!(role_net("@yin", 0), "y3");
        assert_eq!(role_net("@yout", 3), "y3");
        assert_eq!(role_net("@ph", 2), "ph2");
        assert_eq!(role_net("xt@_cb", 1), "xt1_cb");
        assert_eq!(role_net("ckt", 1), "ckt");
    }
}
