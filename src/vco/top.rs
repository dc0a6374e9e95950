use crate::cell::Cell;
use crate::tech::Tech;
use crate::vco::bias::{self, ConstantGm};
use crate::vco::control::ControlPath;
use crate::vco::fc_trim::{self, FcTrim};
use crate::vco::outbuf::{self, OutputBuffer};
use crate::vco::ring::{self, Ring};
use crate::vco::schematic::{Schematic, SchematicError};
use std::fmt;

pub const TOP: &str = "vco";
/// vco with a supply port for each part, so that a bench can put an ammeter on each.
pub const TOP_METERED: &str = "vco_meter";

pub const PORTS: [&str; 13] = ["VDD", "VSS", "VCTL", "VREF", "LAM0", "LAM1", "LAM2", "LAM3", "FC0", "FC1", "FC2", "FC3", "OUT"];

/// The parts of the block, in the order of vco_meter's supply ports.
pub const PARTS: [&str; 5] = ["bias", "trim", "ctl", "ring", "outbuf"];

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum VcoError {
    Stages { mirror: usize, ring: usize },
    Part { part: &'static str, message: String },
    Netlist(SchematicError),
}

impl fmt::Display for VcoError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            VcoError::Stages { mirror, ring } => {
                write!(f, "the tail mirrors feed {mirror} stages but the ring has {ring}")
            }
            VcoError::Part { part, message } => write!(f, "{part}: {message}"),
            VcoError::Netlist(e) => write!(f, "vco netlist: {e}"),
        }
    }
}

impl std::error::Error for VcoError {}

impl From<SchematicError> for VcoError {
    fn from(e: SchematicError) -> VcoError {
        VcoError::Netlist(e)
    }
}

fn part<E: fmt::Display>(part: &'static str) -> impl Fn(E) -> VcoError {
    move |e| VcoError::Part { part, message: e.to_string() }
}

/// The VCO block: the constant-gm bias feeds the FC trim's reference, the control path's bias,
/// the ring's swing reference and the output buffer. The trim's ITAIL is Q5's tail, so the code
/// scales every stage tail through the tail mirrors, and its IBUF sets the ring's buffers.
///
/// | port | |
/// |---|---|
/// | VDD, VSS | supply |
/// | VCTL, VREF | control voltage and its reference (0.60 V) |
/// | LAM0 .. LAM3 | lambda code, logic levels |
/// | FC0 .. FC3 | centre code, logic levels |
/// | OUT | CMOS output into cout |
#[derive(Clone, Debug)]
pub struct Vco {
    pub control: ControlPath,
    pub trim: FcTrim,
    pub ring: Ring,
    pub bias: ConstantGm,
    pub buffer: OutputBuffer,
}

impl Vco {
    /// Every subcircuit of the block's schematic file, leaves first, ending in vco and vco_meter.
    pub fn cells(&self, tech: &Tech) -> Result<Vec<Cell>, VcoError> {
        if self.control.mirror.stages != self.ring.stages {
            return Err(VcoError::Stages { mirror: self.control.mirror.stages, ring: self.ring.stages });
        }
        let mut cells = self.control.core_cells(tech).map_err(part("control path"))?;
        cells.push(self.trim.build(fc_trim::NAME, tech).map_err(part("FC trim"))?);
        cells.push(self.bias.build(tech).map_err(part("bias"))?);
        cells.push(self.buffer.build(tech).map_err(part("output buffer"))?);
        cells.extend(self.ring.cells(tech).map_err(part("ring"))?);
        let top = self.top(TOP, false, &cells, tech)?;
        let metered = self.top(TOP_METERED, true, &cells, tech)?;
        cells.extend([top, metered]);
        Ok(cells)
    }

    /// Ports of vco_meter: one supply a part (VDD_BIAS ...), then vco's ports after VDD.
    pub fn metered_ports() -> Vec<String> {
        let mut ports: Vec<String> = PARTS.iter().map(|p| format!("VDD_{}", p.to_uppercase())).collect();
        ports.extend(PORTS[1..].iter().map(|p| p.to_string()));
        ports
    }

    fn top(&self, name: &str, metered: bool, cells: &[Cell], tech: &Tech) -> Result<Cell, VcoError> {
        let find = |name: &str| cells.iter().find(|c| c.name == name).expect("cells() builds every part before the top");
        let ports: Vec<String> = if metered { Self::metered_ports() } else { PORTS.iter().map(|p| p.to_string()).collect() };
        let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
        let supply = |part: &str| if metered { format!("VDD_{}", part.to_uppercase()) } else { "VDD".to_string() };
        let stages = self.ring.stages;
        let early: Vec<String> = (1..=stages).map(|k| format!("TE{k}")).collect();
        let late: Vec<String> = (1..=stages).map(|k| format!("TL{k}")).collect();
        let mut s = Schematic::new(name, &port_refs, tech);

        // BIAS AND CENTRE TRIM
        let vdd = supply("bias");
        s.sub("BIAS", find(bias::TOP), &[&vdd, "VSS", "IREF", "IBIAS", "IBUF2", "ISW"], "constant-gm bias")?;
        let vdd = supply("trim");
        s.sub("TRIM", find(fc_trim::NAME), &[&vdd, "VSS", "IREF", "FC0", "FC1", "FC2", "FC3", "S5", "IBUF"], "centre trim, ITAIL into Q5's tail")?;

        // CONTROL PATH
        let vdd = supply("ctl");
        let mut nets: Vec<&str> = vec![&vdd, "VSS", "VCTL", "VREF", "IBIAS", "LAM0", "LAM1", "LAM2", "LAM3", "S5"];
        nets.extend(early.iter().map(String::as_str));
        nets.extend(late.iter().map(String::as_str));
        s.sub("CTL", find(crate::vco::control::CORE), &nets, "converter, translinear cell, tail mirrors")?;

        // RING AND OUTPUT
        let vdd = supply("ring");
        let mut nets: Vec<&str> = vec![&vdd, "VSS"];
        nets.extend(early.iter().map(String::as_str));
        nets.extend(late.iter().map(String::as_str));
        nets.extend(["IBUF", "ISW", "RP", "RN"]);
        s.sub("RING", find(ring::TOP), &nets, "interpolating ring")?;
        let vdd = supply("outbuf");
        s.sub("OUTBUF", find(outbuf::TOP), &[&vdd, "VSS", "RP", "RN", "OUT", "IBUF2"], "output buffer")?;
        Ok(s.done()?)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gallery::vco;

    fn cells() -> Vec<Cell> {
        vco().cells(&Tech::sg13g2()).unwrap()
    }

    fn find<'a>(cells: &'a [Cell], name: &str) -> &'a Cell {
        cells.iter().find(|c| c.name == name).unwrap_or_else(|| panic!("no cell {name}"))
    }

    #[test]
    fn the_top_has_the_blocks_ports_and_every_part() {
        let cells = cells();
        let top = find(&cells, TOP);
        assert_eq!(top.netlist.ports, PORTS);
        let models: Vec<&str> = top.netlist.devices.iter().map(|d| d.model.as_str()).collect();
        assert_eq!(models, ["bias", "fc_trim", "ctl_core", "ring", "outbuf"]);
    }

    #[test]
    fn the_file_writes_leaves_first_with_no_multiplier_and_no_ideal_element() {
        let cells = cells();
        let text = crate::write::spice::hierarchy(&cells).unwrap();
        assert!(text.find(".subckt ring ").unwrap() < text.find(".subckt vco ").unwrap());
        let own: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
        let kit = ["sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"];
        for line in text.lines().filter(|l| !l.starts_with(['*', '.', '+'])) {
            assert!(line.starts_with('X'), "only subcircuit instances: {line}");
            let model = line.split_whitespace().find(|w| own.contains(w) || kit.contains(w)).unwrap_or_else(|| panic!("no known model in {line}"));
            if own.contains(&model) {
                assert!(!line.contains('='), "no parameter, so no m=, on an own subcircuit: {line}");
            }
        }
    }

    #[test]
    fn each_bias_output_lands_on_its_part() {
        let cells = cells();
        let top = find(&cells, TOP);
        let nets = |model: &str| top.netlist.devices.iter().find(|d| d.model == model).unwrap().nets.clone();
        assert_eq!(nets("bias"), ["VDD", "VSS", "IREF", "IBIAS", "IBUF2", "ISW"]);
        assert_eq!(nets("fc_trim")[2], "IREF");
        assert_eq!(nets("fc_trim")[7], "S5");
        assert_eq!(nets("ctl_core")[4], "IBIAS");
        assert_eq!(nets("ctl_core")[9], "S5");
        assert_eq!(nets("ring")[10..], ["IBUF", "ISW", "RP", "RN"]);
        assert_eq!(nets("outbuf")[5], "IBUF2");
        assert_eq!(nets("ctl_core")[10..], nets("ring")[2..10]);
    }

    #[test]
    fn the_metered_top_differs_only_in_its_supplies() {
        let cells = cells();
        let (top, metered) = (find(&cells, TOP), find(&cells, TOP_METERED));
        assert_eq!(metered.netlist.ports[..5], ["VDD_BIAS", "VDD_TRIM", "VDD_CTL", "VDD_RING", "VDD_OUTBUF"]);
        assert_eq!(metered.netlist.ports[5..], PORTS[1..]);
        for (a, b) in top.netlist.devices.iter().zip(&metered.netlist.devices) {
            assert_eq!(a.model, b.model);
            assert!(b.nets[0].starts_with("VDD_"), "{} on its own supply", b.name);
            assert_eq!(a.nets[1..], b.nets[1..]);
        }
    }

    #[test]
    fn a_ring_and_mirrors_of_different_stage_counts_are_refused() {
        let mut block = vco();
        block.ring.stages = 5;
        let err = block.cells(&Tech::sg13g2()).unwrap_err();
        assert_eq!(err.to_string(), "the tail mirrors feed 4 stages but the ring has 5");
    }
}
