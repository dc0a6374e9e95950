use crate::cell::{valid_name, Cell, Device};
use crate::prim::mos::{um, Mos};
use crate::prim::rppd_string::{RppdString, SUBSTRATE};
use crate::tech::Tech;
use std::fmt;

/// The kit's MIM capacitor (capacitors_mod.lib, subckt cap_cmim PLUS MINUS).
pub const CMIM_MODEL: &str = "cap_cmim";

/// A cap_cmim of drawn w and l (nm).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Cmim {
    pub w: i64,
    pub l: i64,
}

impl Cmim {
    /// Capacitance at the kit's nominal 1.5 fF/um2, area only.
    pub fn farads(&self) -> f64 {
        1.5e-3 * (self.w as f64 * 1e-9) * (self.l as f64 * 1e-9)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum SchematicError {
    BadName(String),
    Ports { instance: String, cell: String, given: usize, wanted: usize },
}

impl fmt::Display for SchematicError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SchematicError::BadName(n) => write!(f, "'{n}' is not a valid cell, instance or net name"),
            SchematicError::Ports { instance, cell, given, wanted } => {
                write!(f, "instance {instance} of {cell} has {given} nets, the cell has {wanted} ports")
            }
        }
    }
}

impl std::error::Error for SchematicError {}

/// A netlist-only cell under construction.
pub(crate) struct Schematic<'a> {
    pub(crate) cell: Cell,
    tech: &'a Tech,
}

impl<'a> Schematic<'a> {
    pub(crate) fn new(name: &str, ports: &[&str], tech: &'a Tech) -> Schematic<'a> {
        let mut cell = Cell::new(name);
        cell.netlist.ports = ports.iter().map(|p| p.to_string()).collect();
        Schematic { cell, tech }
    }

    pub(crate) fn mos(&mut self, name: &str, mos: &Mos, [d, g, s, b]: [&str; 4], role: &str) {
        self.cell.netlist.devices.push(Device {
            name: format!("X{name}"),
            model: mos.kind.model(self.tech).to_string(),
            nets: [d, g, s, b].iter().map(|n| n.to_string()).collect(),
            params: mos.spice_params(),
            role: role.to_string(),
        });
    }

    pub(crate) fn sub(&mut self, name: &str, cell: &Cell, nets: &[&str], role: &str) -> Result<(), SchematicError> {
        let wanted = cell.netlist.ports.len();
        if nets.len() != wanted {
            return Err(SchematicError::Ports { instance: name.to_string(), cell: cell.name.clone(), given: nets.len(), wanted });
        }
        self.cell.netlist.devices.push(Device {
            name: format!("X{name}"),
            model: cell.name.clone(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            params: Vec::new(),
            role: role.to_string(),
        });
        Ok(())
    }

    pub(crate) fn resistor(&mut self, prefix: &str, string: &RppdString, a: &str, b: &str, role: &str) {
        for mut d in string.devices(prefix, a, b, SUBSTRATE) {
            d.role = format!("{role}, {}", d.role);
            self.cell.netlist.devices.push(d);
        }
    }

    pub(crate) fn cap(&mut self, name: &str, cap: &Cmim, top: &str, bottom: &str, role: &str) {
        self.cell.netlist.devices.push(Device {
            name: format!("X{name}"),
            model: CMIM_MODEL.to_string(),
            nets: vec![top.to_string(), bottom.to_string()],
            params: vec![("w".to_string(), um(cap.w)), ("l".to_string(), um(cap.l))],
            role: role.to_string(),
        });
    }

    pub(crate) fn done(self) -> Result<Cell, SchematicError> {
        let c = self.cell;
        for n in std::iter::once(&c.name).chain(&c.netlist.ports) {
            if !valid_name(n) {
                return Err(SchematicError::BadName(n.clone()));
            }
        }
        Ok(c)
    }
}
