use std::collections::BTreeMap;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geometry::Rect;
use crate::place::{Direction, Master, PortUse};
use crate::tech::metal_of;

fn micrometres(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micrometres(rect.x0), micrometres(rect.y0)),
        LefPoint::new(micrometres(rect.x1), micrometres(rect.y1)),
    ))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

/// The abstract of a master whose boundary starts at the origin: pins on their port metal, every other metal as OBS.
pub fn abstract_view(master: &Master) -> Result<LefMacro, String> {
    if master.boundary.x0 != 0 || master.boundary.y0 != 0 {
        return Err(format!(
            "{}: the boundary must start at the origin for its LEF",
            master.name
        ));
    }
    let mut pins = Vec::new();
    for port in &master.ports {
        let shapes: Vec<_> = master
            .port_shapes
            .iter()
            .filter(|shape| shape.port == port.name)
            .collect();
        if shapes.is_empty() {
            return Err(format!(
                "{}: port {} has no pin shape",
                master.name, port.name
            ));
        }
        let mut by_layer: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
        for shape in shapes {
            by_layer
                .entry(shape.metal.lef_name)
                .or_default()
                .push(shape.rect);
        }
        pins.push(LefPin {
            name: port.name.clone(),
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match port.use_ {
                PortUse::Signal => LefPinUse::Signal,
                PortUse::Clock => LefPinUse::Clock,
                PortUse::Ground => LefPinUse::Ground,
                PortUse::Power => LefPinUse::Power,
            }),
            ports: vec![LefPort {
                class: None,
                layers: by_layer
                    .iter()
                    .map(|(name, rects)| layer(name, rects))
                    .collect(),
            }],
            ..Default::default()
        });
    }

    let mut obstructions: BTreeMap<(usize, &str), Vec<Rect>> = BTreeMap::new();
    for shape in &master.shapes {
        if let Some(metal) = metal_of(shape.layer) {
            let order = crate::tech::METALS
                .iter()
                .position(|m| *m == metal)
                .unwrap();
            obstructions
                .entry((order, metal.lef_name))
                .or_default()
                .push(shape.rect);
        }
    }

    let mut view = LefMacro::new(master.name.clone());
    view.class = Some(LefMacroClass::Block { tp: None });
    view.origin = Some(LefPoint::new(micrometres(0), micrometres(0)));
    view.size = Some((
        micrometres(master.boundary.x1),
        micrometres(master.boundary.y1),
    ));
    view.pins = pins;
    view.obs = obstructions
        .iter()
        .map(|((_, name), rects)| layer(name, rects))
        .collect();
    Ok(view)
}

pub fn to_text(masters: &[&Master]) -> Result<String, String> {
    let mut library = LefLibrary::default();
    library.version = Some(LefDecimal::new(58, 1));
    for master in masters {
        library.macros.push(abstract_view(master)?);
    }
    library
        .to_string()
        .map_err(|error| format!("LEF: {error:?}"))
}
