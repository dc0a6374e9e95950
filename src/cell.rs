use crate::geom::{Point, Rect, Transform};
use crate::tech::{GdsLayer, Layer};
use std::collections::HashSet;
use std::fmt;

/// A rectangle on one GDS layer/datatype.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: GdsLayer,
    pub rect: Rect,
}

/// A port label: text on the layer's label purpose and a pin shape on its pin purpose.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One device instance of the netlist: a kit subcircuit (sg13_lv_nmos ...) with its nets and parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    /// Nets in the model's terminal order (MOS: d g s b).
    pub nets: Vec<String>,
    /// Parameters in SPICE form, in order ("w", "2u").
    pub params: Vec<(String, String)>,
    /// What the device is for; written as a comment above its line.
    pub role: String,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub netlist: Netlist,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum CellError {
    /// A port of the netlist has no pin in the layout, or a pin names no port.
    PortWithoutPin(String),
    PinWithoutPort(String),
    OffGrid { layer: GdsLayer, rect: Rect, grid: i64 },
    EmptyShape { layer: GdsLayer, rect: Rect },
    BadName(String),
}

impl fmt::Display for CellError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CellError::PortWithoutPin(p) => write!(f, "port '{p}' has no labelled pin in the layout"),
            CellError::PinWithoutPort(p) => write!(f, "pin '{p}' names no port of the netlist"),
            CellError::OffGrid { layer, rect, grid } => write!(
                f,
                "shape {:?} on {}/{} is off the {grid} nm grid",
                rect, layer.number, layer.datatype
            ),
            CellError::EmptyShape { layer, rect } => {
                write!(f, "shape {:?} on {}/{} has no area", rect, layer.number, layer.datatype)
            }
            CellError::BadName(n) => write!(f, "'{n}' is not a valid cell or net name"),
        }
    }
}

impl std::error::Error for CellError {}

/// Cell and net names: letters, digits and underscores, starting with a letter.
pub fn valid_name(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: GdsLayer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn draw(&mut self, layer: &Layer, rect: Rect) {
        self.add(layer.drawing, rect);
    }

    /// Copy another cell's shapes, placed by `t`.
    pub fn place_shapes(&mut self, other: &[Shape], t: &Transform) {
        for s in other {
            self.shapes.push(Shape { layer: s.layer, rect: t.apply(&s.rect) });
        }
    }

    /// Label a port: the metal shape itself, its pin shape and a text at its centre.
    pub fn pin(&mut self, net: &str, layer: &Layer, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), layer: *layer, rect });
    }

    pub fn bbox(&self) -> Option<Rect> {
        Rect::bbox(self.shapes.iter().map(|s| &s.rect))
    }

    pub fn shapes_on(&self, layer: GdsLayer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    pub fn pin_text_point(pin: &Pin) -> Point {
        pin.rect.centre()
    }

    /// The checks a written view relies on: names valid, every shape on the grid and with area,
    /// every port pinned and every pin a port.
    pub fn validate(&self, grid: i64) -> Result<(), CellError> {
        if !valid_name(&self.name) {
            return Err(CellError::BadName(self.name.clone()));
        }
        for s in &self.shapes {
            let r = s.rect;
            if r.width() <= 0 || r.height() <= 0 {
                return Err(CellError::EmptyShape { layer: s.layer, rect: r });
            }
            if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v.rem_euclid(grid) != 0) {
                return Err(CellError::OffGrid { layer: s.layer, rect: r, grid });
            }
        }
        let pinned: HashSet<&str> = self.pins.iter().map(|pin| pin.net.as_str()).collect();
        for p in &self.netlist.ports {
            if !valid_name(p) {
                return Err(CellError::BadName(p.clone()));
            }
            if !pinned.contains(p.as_str()) {
                return Err(CellError::PortWithoutPin(p.clone()));
            }
        }
        let ports: HashSet<&str> = self.netlist.ports.iter().map(String::as_str).collect();
        for pin in &self.pins {
            if !ports.contains(pin.net.as_str()) {
                return Err(CellError::PinWithoutPort(pin.net.clone()));
            }
        }
        Ok(())
    }
}
