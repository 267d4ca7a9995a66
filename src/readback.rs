use std::path::Path;

use gds21::{GdsElement, GdsLibrary};

use crate::geometry::Rect;
use crate::tech::{ACTIV, GATPOLY, METALS, MIM, Nm, POLYRES};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Gate,
    Cmim,
    Rppd,
}

/// One gate finger, one MIM plate or one resistor body, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Sized {
    pub kind: Kind,
    pub width: Nm,
    pub length: Nm,
}

pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Sized>,
}

fn micrometres(name: &str, value: &str) -> Result<Nm, String> {
    let digits = value
        .strip_suffix('u')
        .ok_or_else(|| format!("{name}={value} is not in micrometres"))?;
    let number: f64 = digits
        .parse()
        .map_err(|_| format!("{name}={value} is not a number"))?;
    Ok((number * 1000.0).round() as Nm)
}

/// Reads the one subcircuit of a leaf cell netlist written by novtile.
pub fn parse_netlist(text: &str) -> Result<Subcircuit, String> {
    let mut name = None;
    let mut ports = Vec::new();
    let mut devices = Vec::new();
    let mut ended = false;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let at = |message: String| format!("line {}: {message}", number + 1);
        match words[0].to_ascii_lowercase().as_str() {
            ".subckt" if name.is_none() && words.len() >= 2 => {
                name = Some(words[1].to_string());
                ports = words[2..].iter().map(|word| word.to_string()).collect();
            }
            ".ends" if name.is_some() && !ended => ended = true,
            word if word.starts_with('x') && name.is_some() && !ended => {
                let model = words
                    .iter()
                    .position(|word| matches!(*word, "sg13_lv_nmos" | "cap_cmim" | "rppd"))
                    .ok_or_else(|| at(format!("no known device in '{line}'")))?;
                let mut width = None;
                let mut length = None;
                let mut fingers = 1;
                for word in &words[model + 1..] {
                    let (key, value) = word
                        .split_once('=')
                        .ok_or_else(|| at(format!("unread parameter '{word}'")))?;
                    match key {
                        "w" => width = Some(micrometres(key, value).map_err(at)?),
                        "l" => length = Some(micrometres(key, value).map_err(at)?),
                        "ng" => {
                            fingers = value
                                .parse()
                                .map_err(|_| at(format!("ng={value} is not a count")))?
                        }
                        _ => return Err(at(format!("unread parameter '{word}'"))),
                    }
                }
                let (width, length) = match (width, length) {
                    (Some(w), Some(l)) => (w, l),
                    _ => return Err(at(format!("w or l missing in '{line}'"))),
                };
                match words[model] {
                    "sg13_lv_nmos" => {
                        if fingers == 0 || width % fingers as Nm != 0 {
                            return Err(at(format!(
                                "w={width} nm does not split into {fingers} fingers"
                            )));
                        }
                        for _ in 0..fingers {
                            devices.push(Sized {
                                kind: Kind::Gate,
                                width: width / fingers as Nm,
                                length,
                            });
                        }
                    }
                    "cap_cmim" => devices.push(Sized {
                        kind: Kind::Cmim,
                        width,
                        length,
                    }),
                    _ => devices.push(Sized {
                        kind: Kind::Rppd,
                        width,
                        length,
                    }),
                }
            }
            _ => return Err(at(format!("unread line '{line}'"))),
        }
    }
    match (name, ended) {
        (Some(name), true) => Ok(Subcircuit {
            name,
            ports,
            devices,
        }),
        (Some(name), false) => Err(format!("subcircuit {name} has no .ends")),
        _ => Err("no subcircuit".into()),
    }
}

fn rect_of(points: &[gds21::GdsPoint]) -> Option<Rect> {
    let corners: Vec<(i64, i64)> = points.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    let closed = corners.len() == 5 && corners[0] == corners[4];
    if !closed && corners.len() != 4 {
        return None;
    }
    let xs: Vec<i64> = corners.iter().map(|c| c.0).collect();
    let ys: Vec<i64> = corners.iter().map(|c| c.1).collect();
    let rect = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );
    let on_corner = corners
        .iter()
        .all(|&(x, y)| (x == rect.x0 || x == rect.x1) && (y == rect.y0 || y == rect.y1));
    on_corner.then_some(rect)
}

pub struct Layout {
    pub shapes: Vec<(i16, i16, Rect)>,
    pub texts: Vec<(i16, i16, String, i64, i64)>,
}

pub fn load(path: &Path, cell: &str) -> Result<Layout, String> {
    let library = GdsLibrary::load(path)
        .map_err(|error| format!("{}: unreadable GDS ({error:?})", path.display()))?;
    let structure = library
        .structs
        .iter()
        .find(|candidate| candidate.name == cell)
        .ok_or_else(|| format!("{}: no cell {cell}", path.display()))?;
    let mut layout = Layout {
        shapes: Vec::new(),
        texts: Vec::new(),
    };
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let rect = rect_of(&boundary.xy).ok_or_else(|| {
                    format!(
                        "{}: a boundary on {}/{} is not a rectangle",
                        path.display(),
                        boundary.layer,
                        boundary.datatype
                    )
                })?;
                layout
                    .shapes
                    .push((boundary.layer, boundary.datatype, rect));
            }
            GdsElement::GdsTextElem(text) => layout.texts.push((
                text.layer,
                text.texttype,
                text.string.clone(),
                text.xy.x as i64,
                text.xy.y as i64,
            )),
            GdsElement::GdsStructRef(reference) => {
                return Err(format!(
                    "{}: {cell} holds an instance of {}, not a flat leaf cell",
                    path.display(),
                    reference.name
                ));
            }
            _ => {
                return Err(format!(
                    "{}: {cell} holds an element that is not read",
                    path.display()
                ));
            }
        }
    }
    Ok(layout)
}

fn on(layout: &Layout, layer: crate::tech::Layer) -> Vec<Rect> {
    layout
        .shapes
        .iter()
        .filter(|(number, datatype, _)| *number == layer.layer && *datatype == layer.datatype)
        .map(|(_, _, rect)| *rect)
        .collect()
}

/// Gate fingers, MIM plates and rppd bodies found in the drawing.
pub fn devices(layout: &Layout) -> Vec<Sized> {
    let poly = on(layout, GATPOLY);
    let activ = on(layout, ACTIV);
    let mut found = Vec::new();

    for gate in &poly {
        let mut pieces: Vec<Rect> = activ.iter().filter_map(|a| a.intersection(gate)).collect();
        pieces.sort_by_key(|piece| (piece.x0, piece.y0));
        let mut merged: Vec<Rect> = Vec::new();
        for piece in pieces {
            match merged.last_mut() {
                Some(last) if last.x0 == piece.x0 && last.x1 == piece.x1 && last.y1 >= piece.y0 => {
                    *last = last.union(&piece)
                }
                Some(last) if last.y0 == piece.y0 && last.y1 == piece.y1 && last.x1 >= piece.x0 => {
                    *last = last.union(&piece)
                }
                _ => merged.push(piece),
            }
        }
        let vertical = gate.height() >= gate.width();
        for channel in merged {
            let (width, length) = if vertical {
                (channel.height(), channel.width())
            } else {
                (channel.width(), channel.height())
            };
            found.push(Sized {
                kind: Kind::Gate,
                width,
                length,
            });
        }
    }
    for plate in on(layout, MIM) {
        found.push(Sized {
            kind: Kind::Cmim,
            width: plate.width(),
            length: plate.height(),
        });
    }
    for body in on(layout, POLYRES) {
        let vertical = poly
            .iter()
            .any(|p| p.contains(&body) && p.height() > body.height());
        let (width, length) = if vertical {
            (body.width(), body.height())
        } else {
            (body.height(), body.width())
        };
        found.push(Sized {
            kind: Kind::Rppd,
            width,
            length,
        });
    }
    found
}

/// Pairs every netlist device with a drawn one of the same kind within the tolerance.
/// A cap_cmim may be drawn turned, so its sides pair in either order.
pub fn compare(netlist: &[Sized], drawn: &[Sized], tolerance: Nm) -> Result<(), String> {
    let mut left: Vec<Sized> = drawn.to_vec();
    let mut missing = Vec::new();
    let mut wanted = netlist.to_vec();
    wanted.sort();
    for want in wanted {
        let close = |a: Nm, b: Nm| (a - b).abs() <= tolerance;
        let position = left.iter().position(|have| {
            have.kind == want.kind
                && ((close(have.width, want.width) && close(have.length, want.length))
                    || (want.kind == Kind::Cmim
                        && close(have.width, want.length)
                        && close(have.length, want.width)))
        });
        match position {
            Some(index) => {
                left.remove(index);
            }
            None => missing.push(want),
        }
    }
    if missing.is_empty() && left.is_empty() {
        return Ok(());
    }
    Err(format!(
        "in the netlist but not drawn: {missing:?}; drawn but not in the netlist: {left:?}"
    ))
}

/// Every port has a label on a metal's pin or text layer, on a drawn shape of that metal, in the top cell.
pub fn check_labels(layout: &Layout, ports: &[String]) -> Result<(), String> {
    for port in ports {
        let labelled = layout.texts.iter().any(|(number, datatype, string, x, y)| {
            let metal = METALS.iter().find(|metal| {
                [metal.pin, metal.text]
                    .iter()
                    .any(|layer| (layer.layer, layer.datatype) == (*number, *datatype))
            });
            string == port
                && metal.is_some_and(|metal| {
                    on(layout, metal.drawing).iter().any(|rect| {
                        rect.x0 <= *x && *x <= rect.x1 && rect.y0 <= *y && *y <= rect.y1
                    })
                })
        });
        if !labelled {
            return Err(format!("port {port} has no label on metal in the top cell"));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn gate(width: Nm, length: Nm) -> Sized {
        Sized {
            kind: Kind::Gate,
            width,
            length,
        }
    }

    #[test]
    fn sizes_within_the_tolerance_match() {
        let netlist = [gate(3000, 130), gate(1000, 130)];
        assert!(compare(&netlist, &[gate(1001, 130), gate(2999, 131)], 1).is_ok());
    }

    #[test]
    fn one_past_the_tolerance_fails_either_way() {
        let netlist = [gate(3000, 130), gate(1000, 130)];
        assert!(compare(&netlist, &[gate(3002, 130), gate(1000, 130)], 1).is_err());
        assert!(compare(&netlist, &[gate(3000, 130), gate(998, 130)], 1).is_err());
        assert!(compare(&netlist, &[gate(3000, 128), gate(1000, 130)], 1).is_err());
        assert!(
            compare(
                &[gate(1000, 130), gate(3000, 132)],
                &[gate(3000, 130), gate(1000, 130)],
                1
            )
            .is_err()
        );
    }

    #[test]
    fn swapped_widths_fail() {
        // two unequal devices, the netlist lists them in either order
        assert!(
            compare(
                &[gate(3000, 130), gate(1000, 130)],
                &[gate(1000, 130), gate(3000, 130)],
                1
            )
            .is_ok()
        );
        assert!(
            compare(
                &[gate(3000, 130), gate(1000, 130)],
                &[gate(3000, 130), gate(3000, 130)],
                1
            )
            .is_err()
        );
        assert!(
            compare(
                &[gate(1000, 130), gate(1000, 130)],
                &[gate(3000, 130), gate(1000, 130)],
                1
            )
            .is_err()
        );
    }

    #[test]
    fn extra_or_missing_devices_fail() {
        assert!(compare(&[gate(3000, 130)], &[gate(3000, 130), gate(3000, 130)], 1).is_err());
        assert!(compare(&[gate(3000, 130), gate(3000, 130)], &[gate(3000, 130)], 1).is_err());
        let cap = Sized {
            kind: Kind::Cmim,
            width: 3000,
            length: 130,
        };
        assert!(compare(&[gate(3000, 130)], &[cap], 1).is_err());
    }

    #[test]
    fn a_label_must_sit_on_its_own_metal() {
        let port = vec!["a".to_string()];
        let metal1 = Rect::new(0, 0, 1000, 1000);
        let on_metal1 = Layout {
            shapes: vec![(8, 0, metal1)],
            texts: vec![(8, 2, "a".into(), 500, 500)],
        };
        assert!(check_labels(&on_metal1, &port).is_ok());
        // a Metal2 pin label over Metal1 alone
        let on_metal2 = Layout {
            shapes: vec![(8, 0, metal1)],
            texts: vec![(10, 2, "a".into(), 500, 500)],
        };
        assert!(check_labels(&on_metal2, &port).is_err());
        // a label beside its metal, and a label on no metal layer
        let beside = Layout {
            shapes: vec![(8, 0, metal1)],
            texts: vec![(8, 25, "a".into(), 1500, 500)],
        };
        assert!(check_labels(&beside, &port).is_err());
        let drawing = Layout {
            shapes: vec![(8, 0, metal1)],
            texts: vec![(8, 0, "a".into(), 500, 500)],
        };
        assert!(check_labels(&drawing, &port).is_err());
    }

    #[test]
    fn netlist_parser_reads_fingers() {
        let text = "* x\n.subckt c a b vss\nXM1 a b a vss sg13_lv_nmos w=3u l=0.13u ng=2\nXC1 a b cap_cmim w=25.8u l=25.8u\n.ends c\n";
        let subcircuit = parse_netlist(text).unwrap();
        assert_eq!(subcircuit.ports, ["a", "b", "vss"]);
        assert_eq!(subcircuit.devices.len(), 3);
        assert_eq!(subcircuit.devices[0], gate(1500, 130));
    }

    #[test]
    fn garbled_netlists_fail() {
        for text in [
            "",
            ".subckt c a\nXM1 a a a a sg13_lv_nmos w=3u l=0.13u\n",
            ".subckt c a\nXM1 a a a a sg13_lv_nmos w=3 l=0.13u\n.ends\n",
            ".subckt c a\nXM1 a a a a sg13_lv_nmos w=3u\n.ends\n",
            ".subckt c a\nXM1 a a a a nokit_nmos w=3u l=0.13u\n.ends\n",
            ".subckt c a\nR1 a b 1k\n.ends\n",
            ".subckt c a\nXM1 a a a a sg13_lv_nmos w=3u l=0.13u m=2\n.ends\n",
        ] {
            assert!(parse_netlist(text).is_err(), "{text}");
        }
    }
}
