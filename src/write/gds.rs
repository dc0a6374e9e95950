//! GDS through gds21: one library per cell, database unit 1 nm, user unit 1 um.

use crate::cell::Cell;
use crate::tech::Tech;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

pub fn library(cell: &Cell) -> GdsLibrary {
    let mut lib = GdsLibrary::new(&cell.name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    let mut s = GdsStruct::new(&cell.name);
    for shape in &cell.shapes {
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.number,
            datatype: shape.layer.datatype,
            xy: shape.rect.closed_outline().iter().map(|p| GdsPoint::new(p.x as i32, p.y as i32)).collect(),
            ..Default::default()
        }));
    }
    for pin in &cell.pins {
        let (Some(pin_layer), Some(text_layer)) = (pin.layer.pin, pin.layer.text) else {
            continue;
        };
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: pin_layer.number,
            datatype: pin_layer.datatype,
            xy: pin.rect.closed_outline().iter().map(|p| GdsPoint::new(p.x as i32, p.y as i32)).collect(),
            ..Default::default()
        }));
        let c = pin.rect.centre();
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: text_layer.number,
            texttype: text_layer.datatype,
            xy: GdsPoint::new(c.x as i32, c.y as i32),
            ..Default::default()
        }));
    }
    lib.structs.push(s);
    lib
}

/// Validate the cell, then write it. A cell off the grid or with an unpinned port is never written.
pub fn write(cell: &Cell, tech: &Tech, path: &Path) -> Result<(), Box<dyn std::error::Error>> {
    cell.validate(tech.rules.grid)?;
    library(cell).save(path).map_err(|e| format!("writing {}: {e:?}", path.display()))?;
    Ok(())
}
