use crate::cell::{Cell, Pin};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPoint, LefPort, LefShape,
};
use std::collections::HashMap;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

pub fn library(cell: &Cell) -> Result<LefLibrary, String> {
    let bbox = cell.bbox().ok_or_else(|| format!("cell {} has no shapes", cell.name))?;
    let mut m = LefMacro::new(&cell.name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(um(-bbox.x0), um(-bbox.y0)));
    m.size = Some((um(bbox.width()), um(bbox.height())));

    let mut pins_of: HashMap<&str, Vec<&Pin>> = HashMap::new();
    for pin in &cell.pins {
        pins_of.entry(pin.net.as_str()).or_default().push(pin);
    }
    for port in &cell.netlist.ports {
        let mut layers = Vec::new();
        for pin in pins_of.get(port.as_str()).into_iter().flatten() {
            let r = pin.rect;
            layers.push(LefLayerGeometries {
                layer_name: pin.layer.name.to_string(),
                geometries: vec![LefGeometry::Shape(LefShape::Rect(
                    LefPoint::new(um(r.x0), um(r.y0)),
                    LefPoint::new(um(r.x1), um(r.y1)),
                ))],
                ..Default::default()
            });
        }
        m.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    Ok(lib)
}

pub fn text(cell: &Cell) -> Result<String, String> {
    library(cell)?.to_string().map_err(|e| format!("LEF of {}: {e:?}", cell.name))
}
