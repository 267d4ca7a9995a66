use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::geometry::{Orient, Rect};
use crate::place::Master;
use crate::tech::{Layer, PR_BOUNDARY};

/// A fixed stamp, so that a rebuilt file equals the committed one byte for byte.
fn stamp() -> GdsDateTimes {
    let time = NaiveDate::from_ymd_opt(2026, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: time,
        accessed: time,
    }
}

fn coordinate(value: i64) -> Result<i32, String> {
    i32::try_from(value).map_err(|_| format!("coordinate {value} nm does not fit a GDS point"))
}

fn boundary(layer: Layer, rect: &Rect) -> Result<GdsElement, String> {
    let corners = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
        (rect.x0, rect.y0),
    ];
    let mut xy = Vec::new();
    for (x, y) in corners {
        xy.push(GdsPoint::new(coordinate(x)?, coordinate(y)?));
    }
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy,
        ..Default::default()
    }))
}

fn text(layer: Layer, string: &str, x: i64, y: i64) -> Result<GdsElement, String> {
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.layer,
        texttype: layer.datatype,
        xy: GdsPoint::new(coordinate(x)?, coordinate(y)?),
        ..Default::default()
    }))
}

pub fn structure(master: &Master) -> Result<GdsStruct, String> {
    let mut elems = Vec::new();
    for shape in &master.shapes {
        elems.push(boundary(shape.layer, &shape.rect)?);
    }
    for port in &master.port_shapes {
        let (x, y) = port.rect.centre();
        elems.push(boundary(port.metal.pin, &port.rect)?);
        elems.push(text(port.metal.pin, &port.port, x, y)?);
        elems.push(text(port.metal.text, &port.port, x, y)?);
    }
    for instance in &master.instances {
        let transform = instance.transform;
        let strans = match transform.orient {
            Orient::N => None,
            Orient::S => Some((false, 180.0)),
            Orient::FN => Some((true, 180.0)),
            Orient::FS => Some((true, 0.0)),
        };
        elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.master.clone(),
            xy: GdsPoint::new(coordinate(transform.dx)?, coordinate(transform.dy)?),
            strans: strans.map(|(reflected, angle)| GdsStrans {
                reflected,
                angle: (angle != 0.0).then_some(angle),
                ..Default::default()
            }),
            ..Default::default()
        }));
    }
    elems.push(boundary(PR_BOUNDARY, &master.boundary)?);
    Ok(GdsStruct {
        name: master.name.clone(),
        dates: stamp(),
        elems,
    })
}

/// A library holding the given masters, in nanometre database units.
pub fn library(name: &str, masters: &[&Master]) -> Result<GdsLibrary, String> {
    let mut library = GdsLibrary::new(name);
    library.dates = stamp();
    library.units = GdsUnits::new(1e-3, 1e-9);
    for master in masters {
        library.structs.push(structure(master)?);
    }
    Ok(library)
}

pub fn to_bytes(library: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library
        .write(&mut bytes)
        .map_err(|error| format!("GDS of {}: {error:?}", library.name))?;
    Ok(bytes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{Sizes, leaf_cells};

    #[test]
    fn written_library_reads_back_unchanged() {
        let cells = leaf_cells(&Sizes::default()).unwrap();
        let library = library("np_swpair", &[&cells[0]]).unwrap();
        let bytes = to_bytes(&library).unwrap();
        let again = GdsLibrary::from_bytes(bytes.clone()).unwrap();
        assert_eq!(again.structs[0].name, "np_swpair");
        assert_eq!(again.structs[0].elems.len(), library.structs[0].elems.len());
        assert_eq!(to_bytes(&again).unwrap(), bytes);
    }
}
