use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::rppd_string::RppdString;
use crate::prim::TranslinearCell;
use crate::tech::Tech;
use std::fmt;

pub use crate::vco::schematic::{Cmim, CMIM_MODEL};
use crate::vco::schematic::{Schematic, SchematicError};

/// Subcircuit names of the control path, in the order the schematic file holds them.
pub const AMP: &str = "ctl_amp";
pub const CONVERTER: &str = "ctl_conv";
pub const REFERENCE: &str = "ctl_iref";
pub const BIAS: &str = "ctl_bias";
pub const MIRROR: &str = "ctl_mirror";
pub const QUAD: &str = "quad";
pub const TOP: &str = "ctl";
/// The top with both converter loops brought out for the phase-margin run: the held nodes A and B
/// and the amplifiers' FB inputs SA and SB are ports of their own.
pub const TOP_OPEN: &str = "ctl_open";
/// The control path as the block joins it: Q5's tail comes from the FC trim at S5 and the ring's
/// stages load the tail mirrors, so neither Q5's own tail nor the replica stages are drawn.
pub const CORE: &str = "ctl_core";

pub const TOP_PORTS: [&str; 12] = ["VDD", "VSS", "VCTL", "VREF", "IBIAS", "LAM0", "LAM1", "LAM2", "LAM3", "CM", "DL", "DE"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Variant {
    Bench,
    LoopsOpen,
    Core,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum ControlError {
    Kind { part: &'static str, want: MosKind },
    Zero(&'static str),
    Ports { instance: String, cell: String, given: usize, wanted: usize },
    BadName(String),
    Quad(String),
}

impl fmt::Display for ControlError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ControlError::Kind { part, want } => write!(f, "the {part} must be {}", if *want == MosKind::N { "NMOS" } else { "PMOS" }),
            ControlError::Zero(what) => write!(f, "{what} must be at least 1"),
            ControlError::Ports { instance, cell, given, wanted } => {
                write!(f, "instance {instance} of {cell} has {given} nets, the cell has {wanted} ports")
            }
            ControlError::BadName(n) => write!(f, "'{n}' is not a valid cell, instance or net name"),
            ControlError::Quad(m) => write!(f, "translinear cell: {m}"),
        }
    }
}

impl std::error::Error for ControlError {}

impl From<SchematicError> for ControlError {
    fn from(e: SchematicError) -> ControlError {
        match e {
            SchematicError::BadName(n) => ControlError::BadName(n),
            SchematicError::Ports { instance, cell, given, wanted } => ControlError::Ports { instance, cell, given, wanted },
        }
    }
}

fn kind(part: &'static str, mos: &Mos, want: MosKind) -> Result<(), ControlError> {
    if mos.kind == want {
        Ok(())
    } else {
        Err(ControlError::Kind { part, want })
    }
}

/// The converter's loop amplifier: a PMOS pair whose gates sit one NMOS VGS below the inputs, so
/// that its tail keeps its headroom at 1.08 V with the inputs at 0.75 V.
///
/// | port | |
/// |---|---|
/// | IN | the held voltage (VCTL or VREF) |
/// | FB | the node that follows IN |
/// | OUT | the sink's gate; rises when FB rises above IN |
/// | NB, PB | NMOS and PMOS bias gates |
#[derive(Clone, Debug)]
pub struct LoopAmp {
    pub follower: Mos,
    pub follower_sink: Mos,
    pub pair: Mos,
    pub load: Mos,
    pub tail: Mos,
}

impl LoopAmp {
    pub const PORTS: [&'static str; 7] = ["VDD", "VSS", "IN", "FB", "OUT", "NB", "PB"];

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, ControlError> {
        kind("follower", &self.follower, MosKind::N)?;
        kind("follower sink", &self.follower_sink, MosKind::N)?;
        kind("amplifier pair", &self.pair, MosKind::P)?;
        kind("amplifier load", &self.load, MosKind::N)?;
        kind("amplifier tail", &self.tail, MosKind::P)?;
        let mut s = Schematic::new(name, &Self::PORTS, tech);
        s.mos("FI", &self.follower, ["VDD", "IN", "FI", "VSS"], "follower of IN");
        s.mos("FF", &self.follower, ["VDD", "FB", "FF", "VSS"], "follower of FB");
        s.mos("SI", &self.follower_sink, ["FI", "NB", "VSS", "VSS"], "follower sink");
        s.mos("SF", &self.follower_sink, ["FF", "NB", "VSS", "VSS"], "follower sink");
        s.mos("T", &self.tail, ["T", "PB", "VDD", "VDD"], "pair tail");
        s.mos("P1", &self.pair, ["OUT", "FI", "T", "T"], "pair, IN side");
        s.mos("P2", &self.pair, ["D", "FF", "T", "T"], "pair, FB side");
        s.mos("L1", &self.load, ["D", "D", "VSS", "VSS"], "load diode");
        s.mos("L2", &self.load, ["OUT", "D", "VSS", "VSS"], "load output");
        Ok(s.done()?)
    }
}

/// The flipped voltage-to-current converter (the paper's Q3). Node A is held at VCTL and node B at
/// VREF, each by a LoopAmp driving an NMOS sink through a cascode. R joins A and B, and a PMOS
/// source feeds I0 into each node, so the sinks carry I0 -+ (VCTL - VREF) / R. A second sink on
/// each gate, cascoded on the same NC, copies that current out of G4A or G4B. A Miller capacitor
/// with a series rppd runs from each node to its sink's gate.
///
/// | port | |
/// |---|---|
/// | VCTL, VREF | inputs |
/// | NB, PB, NC | bias gates: NMOS, PMOS, NMOS cascode |
/// | PI0 | gate of the I0 sources (CurrentReference) |
/// | G4A | sinks I0 + (VCTL - VREF) / R, the diode that carries v I |
/// | G4B | sinks I0 - (VCTL - VREF) / R |
/// | A, B | the held nodes |
/// | SA, SB | the amplifiers' FB inputs: joined to A and B in the top, apart in the open top |
#[derive(Clone, Debug)]
pub struct Converter {
    pub amp: LoopAmp,
    pub source: Mos,
    pub sink: Mos,
    pub cascode: Mos,
    pub r: RppdString,
    pub miller: Cmim,
    pub zero: RppdString,
}

impl Converter {
    pub const PORTS: [&'static str; 14] = ["VDD", "VSS", "VCTL", "VREF", "NB", "PB", "NC", "PI0", "G4A", "G4B", "A", "B", "SA", "SB"];

    pub fn build(&self, name: &str, amp: &Cell, tech: &Tech) -> Result<Cell, ControlError> {
        kind("I0 source", &self.source, MosKind::P)?;
        kind("sink", &self.sink, MosKind::N)?;
        kind("sink cascode", &self.cascode, MosKind::N)?;
        let mut s = Schematic::new(name, &Self::PORTS, tech);

        // LOOPS
        s.sub("AMPA", amp, &["VDD", "VSS", "VCTL", "SA", "GA", "NB", "PB"], "holds A at VCTL")?;
        s.sub("AMPB", amp, &["VDD", "VSS", "VREF", "SB", "GB", "NB", "PB"], "holds B at VREF")?;
        s.mos("IA", &self.source, ["A", "PI0", "VDD", "VDD"], "I0 into A");
        s.mos("IB", &self.source, ["B", "PI0", "VDD", "VDD"], "I0 into B");
        s.mos("MA", &self.sink, ["MA", "GA", "VSS", "VSS"], "sink of A, I0 - (VCTL - VREF) / R");
        s.mos("MCA", &self.cascode, ["A", "NC", "MA", "VSS"], "cascode of A's sink");
        s.mos("MB", &self.sink, ["MB", "GB", "VSS", "VSS"], "sink of B, I0 + (VCTL - VREF) / R");
        s.mos("MCB", &self.cascode, ["B", "NC", "MB", "VSS"], "cascode of B's sink");
        s.resistor("R", &self.r, "A", "B", "R");

        // COPIES
        s.mos("KB", &self.sink, ["KB", "GB", "VSS", "VSS"], "copy of B's sink");
        s.mos("KCB", &self.cascode, ["G4A", "NC", "KB", "VSS"], "cascode of B's copy, out of G4A");
        s.mos("KA", &self.sink, ["KA", "GA", "VSS", "VSS"], "copy of A's sink");
        s.mos("KCA", &self.cascode, ["G4B", "NC", "KA", "VSS"], "cascode of A's copy, out of G4B");

        // COMPENSATION
        s.cap("CA", &self.miller, "A", "ZA", "Miller capacitor of A's loop");
        s.resistor("ZA", &self.zero, "ZA", "GA", "zero resistor of A's loop");
        s.cap("CB", &self.miller, "B", "ZB", "Miller capacitor of B's loop");
        s.resistor("ZB", &self.zero, "ZB", "GB", "zero resistor of B's loop");
        Ok(s.done()?)
    }
}

/// I0 = VREF / R_x: an NMOS-pair amplifier holds X at VREF through a PMOS source, whose gate PI0
/// also drives the converter's I0 sources and Q5's tail. R_x is rppd of R's width and bar, so I0 R
/// and the v span are a resistor ratio.
///
/// | port | |
/// |---|---|
/// | VREF | reference voltage |
/// | NB | NMOS bias gate (the amplifier's tail) |
/// | PI0 | gate of every I0 source |
#[derive(Clone, Debug)]
pub struct CurrentReference {
    pub pair: Mos,
    pub load: Mos,
    pub tail: Mos,
    pub source: Mos,
    pub r_x: RppdString,
    pub miller: Cmim,
    pub zero: RppdString,
}

impl CurrentReference {
    pub const PORTS: [&'static str; 5] = ["VDD", "VSS", "VREF", "NB", "PI0"];

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, ControlError> {
        kind("reference pair", &self.pair, MosKind::N)?;
        kind("reference load", &self.load, MosKind::P)?;
        kind("reference tail", &self.tail, MosKind::N)?;
        kind("reference source", &self.source, MosKind::P)?;
        let mut s = Schematic::new(name, &Self::PORTS, tech);
        s.mos("N1", &self.pair, ["D1", "X", "T", "VSS"], "pair, X side");
        s.mos("N2", &self.pair, ["PI0", "VREF", "T", "VSS"], "pair, VREF side");
        s.mos("L1", &self.load, ["D1", "D1", "VDD", "VDD"], "load diode");
        s.mos("L2", &self.load, ["PI0", "D1", "VDD", "VDD"], "load output");
        s.mos("T", &self.tail, ["T", "NB", "VSS", "VSS"], "pair tail");
        s.mos("M", &self.source, ["X", "PI0", "VDD", "VDD"], "I0 = VREF / R_x");
        s.resistor("RX", &self.r_x, "X", "VSS", "R_x");
        s.cap("C", &self.miller, "X", "Z", "Miller capacitor");
        s.resistor("Z", &self.zero, "Z", "PI0", "zero resistor");
        Ok(s.done()?)
    }
}

/// Bias gates from the IBIAS current (the block's constant-gm reference): NB, PB, and two NMOS
/// cascode gates, each one narrow diode's VGS.
///
/// | port | |
/// |---|---|
/// | NB | diode taking IBIAS |
/// | PB | PMOS bias gate |
/// | NC | gate of the converter's NMOS cascodes |
/// | NCT | gate of the tail mirrors' cascodes |
#[derive(Clone, Debug)]
pub struct BiasChain {
    pub diode: Mos,
    pub p_diode: Mos,
    pub cascode_diode: Mos,
    /// Sets NCT, the tail cascodes' gate. Those cascodes are narrower than the converter's, to keep
    /// capacitance off the ring's tail nodes, so they need a gate of their own.
    pub tail_cascode_diode: Mos,
}

impl BiasChain {
    pub const PORTS: [&'static str; 6] = ["VDD", "VSS", "NB", "PB", "NC", "NCT"];

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, ControlError> {
        kind("bias diode", &self.diode, MosKind::N)?;
        kind("PMOS bias diode", &self.p_diode, MosKind::P)?;
        kind("cascode bias diode", &self.cascode_diode, MosKind::N)?;
        kind("tail cascode bias diode", &self.tail_cascode_diode, MosKind::N)?;
        let mut s = Schematic::new(name, &Self::PORTS, tech);
        s.mos("B0", &self.diode, ["NB", "NB", "VSS", "VSS"], "takes IBIAS");
        s.mos("B1", &self.diode, ["PB", "NB", "VSS", "VSS"], "feeds the PMOS diode");
        s.mos("B2", &self.p_diode, ["PB", "PB", "VDD", "VDD"], "PMOS diode");
        s.mos("B3", &self.p_diode, ["NC", "PB", "VDD", "VDD"], "feeds the cascode diode");
        s.mos("B4", &self.cascode_diode, ["NC", "NC", "VSS", "VSS"], "cascode gate: its VGS sits a few U_T above a cascode's");
        s.mos("B5", &self.p_diode, ["NCT", "PB", "VDD", "VDD"], "feeds the tail cascode diode");
        s.mos("B6", &self.tail_cascode_diode, ["NCT", "NCT", "VSS", "VSS"], "tail cascodes' gate");
        Ok(s.done()?)
    }
}

/// Mirror of one Q5 drain into the stage tails: a diode of one unit and `stages` outputs of `ratio`
/// units each, every output under its own cascode on the port NC (NCT of the bias chain). The cascode
/// holds the output's drain near the diode's voltage, whatever the tail does with x. A bare output at
/// the ring's common source (about 0.65 V at tt) sits 0.3 V above the diode, and that offset turns x
/// into an odd error. The cascode is small (w 4 um), because its drain is the stage's tail node, where
/// capacitance bends f against VCTL.
///
/// | port | |
/// |---|---|
/// | IN | Q5's drain |
/// | NC | cascode gate |
/// | T1 .. Tn | the stage tails |
#[derive(Clone, Debug)]
pub struct TailMirror {
    pub unit: Mos,
    pub ratio: usize,
    pub stages: usize,
    pub cascode: Mos,
}

impl TailMirror {
    pub fn ports(&self) -> Vec<String> {
        let mut p = vec!["VSS".to_string(), "IN".to_string(), "NC".to_string()];
        p.extend((1..=self.stages).map(|k| format!("T{k}")));
        p
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, ControlError> {
        kind("mirror unit", &self.unit, MosKind::N)?;
        kind("tail cascode", &self.cascode, MosKind::N)?;
        if self.ratio == 0 {
            return Err(ControlError::Zero("the mirror's ratio"));
        }
        if self.stages == 0 {
            return Err(ControlError::Zero("the mirror's stage count"));
        }
        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
        let mut s = Schematic::new(name, &port_refs, tech);
        s.mos("IN", &self.unit, ["IN", "IN", "VSS", "VSS"], "diode, one unit");
        let out = Mos { w: self.unit.w * self.ratio as i64, ng: self.unit.ng * self.ratio as i64, ..self.unit };
        for k in 1..=self.stages {
            let (tail, drain) = (format!("T{k}"), format!("D{k}"));
            s.mos(&format!("O{k}"), &out, [&drain, "IN", "VSS", "VSS"], &format!("tail of stage {k}, {} units", self.ratio));
            s.mos(&format!("C{k}"), &self.cascode, [&tail, "NC", &drain, "VSS"], &format!("cascode of stage {k}'s tail"));
        }
        Ok(s.done()?)
    }
}

/// Stand-in for the ring's stages as the tail mirrors' load: each stage's early and late pairs with
/// their gates and drains on the common mode CM, which PMOS loads in triode (gates on VSS) hold about
/// 0.1 V below VDD, near the ring's output common mode. The pairs' common sources then move with x as
/// in the ring.
#[derive(Clone, Debug)]
pub struct ReplicaStage {
    pub pair: Mos,
    pub load: Mos,
    pub loads: usize,
}

/// The control path: bias, I0 reference, converter, translinear cell, Q5's tail, the two tail
/// mirrors and replica stages.
///
/// | port | |
/// |---|---|
/// | VCTL, VREF | control and reference voltages |
/// | IBIAS | bias current in (the constant-gm reference; the bench's source stands in) |
/// | LAM0 .. LAM3 | lambda code, logic levels |
/// | CM | the replica stages' common mode |
/// | DL, DE | the late and the early pairs' drains; the bench returns them to CM through ammeters |
#[derive(Clone, Debug)]
pub struct ControlPath {
    pub bias: BiasChain,
    pub reference: CurrentReference,
    pub converter: Converter,
    pub quad: TranslinearCell,
    /// Q5's tail, on PI0: 2.5 I0 for the diodes' 2 I0.
    pub q5_tail: Mos,
    pub mirror: TailMirror,
    pub replica: ReplicaStage,
}

impl ControlPath {
    /// Every subcircuit of the schematic file, leaves first; the last two are ctl and ctl_open.
    pub fn cells(&self, tech: &Tech) -> Result<Vec<Cell>, ControlError> {
        kind("Q5 tail", &self.q5_tail, MosKind::P)?;
        kind("replica pair", &self.replica.pair, MosKind::N)?;
        kind("replica load", &self.replica.load, MosKind::P)?;
        if self.replica.loads == 0 {
            return Err(ControlError::Zero("the replica's load count"));
        }
        let mut cells = self.parts(tech)?;
        let top = self.top(TOP, Variant::Bench, &cells, tech)?;
        let open = self.top(TOP_OPEN, Variant::LoopsOpen, &cells, tech)?;
        cells.extend([top, open]);
        Ok(cells)
    }

    /// The subcircuits of the block's control path, leaves first, ending in ctl_core.
    ///
    /// | port | |
    /// |---|---|
    /// | VCTL, VREF, IBIAS, LAM0 .. LAM3 | as in ctl |
    /// | S5 | Q5's tail node; the FC trim's ITAIL flows in here |
    /// | TE1 .. TEn, TL1 .. TLn | the stage tails: sinks of (1 - x) I_EE and x I_EE |
    pub fn core_cells(&self, tech: &Tech) -> Result<Vec<Cell>, ControlError> {
        let mut cells = self.parts(tech)?;
        let core = self.top(CORE, Variant::Core, &cells, tech)?;
        cells.push(core);
        Ok(cells)
    }

    /// amp, converter, reference, bias, mirror and quad, in the order the files hold them.
    fn parts(&self, tech: &Tech) -> Result<Vec<Cell>, ControlError> {
        let amp = self.converter.amp.build(AMP, tech)?;
        let converter = self.converter.build(CONVERTER, &amp, tech)?;
        let reference = self.reference.build(REFERENCE, tech)?;
        let bias = self.bias.build(BIAS, tech)?;
        let mirror = self.mirror.build(MIRROR, tech)?;
        let quad = self.quad.build(QUAD, tech).map_err(|e| ControlError::Quad(e.to_string()))?;
        Ok(vec![amp, converter, reference, bias, mirror, quad])
    }

    /// Ports of ctl_core.
    pub fn core_ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = TOP_PORTS[..9].iter().map(|p| p.to_string()).collect();
        ports.push("S5".to_string());
        ports.extend((1..=self.mirror.stages).map(|k| format!("TE{k}")));
        ports.extend((1..=self.mirror.stages).map(|k| format!("TL{k}")));
        ports
    }

    fn top(&self, name: &str, variant: Variant, parts: &[Cell], tech: &Tech) -> Result<Cell, ControlError> {
        let [_, converter, reference, bias, mirror, quad] = parts else { unreachable!("parts() gives six cells") };
        let open = variant == Variant::LoopsOpen;
        let ports: Vec<String> = match variant {
            Variant::Bench => TOP_PORTS.iter().map(|p| p.to_string()).collect(),
            Variant::LoopsOpen => TOP_PORTS.iter().chain(&["A", "B", "SA", "SB"]).map(|p| p.to_string()).collect(),
            Variant::Core => self.core_ports(),
        };
        let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
        let (sense_a, sense_b) = if open { ("SA", "SB") } else { ("A", "B") };
        let mut s = Schematic::new(name, &port_refs, tech);

        // CONVERTER AND TRANSLINEAR CELL
        s.sub("BIAS", bias, &["VDD", "VSS", "IBIAS", "PB", "NC", "NCT"], "bias gates")?;
        s.sub("IREF", reference, &["VDD", "VSS", "VREF", "IBIAS", "PI0"], "I0 = VREF / R_x")?;
        let conv_nets = ["VDD", "VSS", "VCTL", "VREF", "IBIAS", "PB", "NC", "PI0", "G4A", "G4B", "A", "B", sense_a, sense_b];
        s.sub("CONV", converter, &conv_nets, if open { "converter, loops open at SA and SB" } else { "converter" })?;
        s.sub("QUAD", quad, &["VDD", "VSS", "G4A", "G4B", "S4", "S5", "D5A", "D5B", "LAM0", "LAM1", "LAM2", "LAM3"], "translinear cell")?;
        if variant != Variant::Core {
            s.mos("Q5T", &self.q5_tail, ["S5", "PI0", "VDD", "VDD"], "Q5's tail");
        }

        // TAIL MIRRORS
        let stages = self.mirror.stages;
        let late: Vec<String> = (1..=stages).map(|k| format!("TL{k}")).collect();
        let early: Vec<String> = (1..=stages).map(|k| format!("TE{k}")).collect();
        let nets = |input: &'static str, tails: &[String]| -> Vec<String> {
            let mut n = vec!["VSS".to_string(), input.to_string(), "NCT".to_string()];
            n.extend(tails.iter().cloned());
            n
        };
        let late_nets = nets("D5A", &late);
        let early_nets = nets("D5B", &early);
        s.sub("MIRL", mirror, &late_nets.iter().map(String::as_str).collect::<Vec<_>>(), "late tails, x I_EE")?;
        s.sub("MIRE", mirror, &early_nets.iter().map(String::as_str).collect::<Vec<_>>(), "early tails, (1 - x) I_EE")?;

        if variant == Variant::Core {
            return Ok(s.done()?);
        }

        // REPLICA STAGES
        for k in 0..stages {
            for (pair, drain, tail) in [("PL", "DL", &late[k]), ("PE", "DE", &early[k])] {
                for half in ["A", "B"] {
                    s.mos(&format!("{pair}{}{half}", k + 1), &self.replica.pair, [drain, "CM", tail, "VSS"], "replica pair half");
                }
            }
        }
        for k in 1..=self.replica.loads {
            s.mos(&format!("LOAD{k}"), &self.replica.load, ["CM", "VSS", "VDD", "VDD"], "replica load, triode");
        }
        Ok(s.done()?)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;
    use crate::gallery::control_path;

    fn find<'a>(cells: &'a [Cell], name: &str) -> &'a Cell {
        cells.iter().find(|c| c.name == name).unwrap_or_else(|| panic!("no cell {name}"))
    }

    fn device<'a>(cell: &'a Cell, name: &str) -> &'a Device {
        cell.netlist.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("{} has no {name}", cell.name))
    }

    #[test]
    fn copies_share_their_sinks_gates_and_cascode_bias() {
        let cells = control_path().cells(&Tech::sg13g2()).unwrap();
        let conv = find(&cells, CONVERTER);
        for (sink, copy, cascode, out) in [("XMB", "XKB", "XKCB", "G4A"), ("XMA", "XKA", "XKCA", "G4B")] {
            let (s, c) = (device(conv, sink), device(conv, copy));
            assert_eq!(s.nets[1], c.nets[1], "{copy} on {sink}'s gate");
            assert_eq!(s.params, c.params, "{copy} the size of {sink}");
            assert_eq!(device(conv, cascode).nets, [out, "NC", &c.nets[0], "VSS"]);
        }
        assert_eq!(device(conv, "XMCA").nets[..2], ["A", "NC"]);
        assert_eq!(device(conv, "XMCB").nets[..2], ["B", "NC"]);
    }

    #[test]
    fn resistor_ratios_set_the_span_and_the_lift() {
        let path = control_path();
        let (r, r_x, lift) = (&path.converter.r, &path.reference.r_x, &path.quad.lift);
        assert_eq!((r.w, r.l), (r_x.w, r_x.l), "R and R_x of one bar");
        assert_eq!((lift.w, lift.l), (r_x.w, r_x.l), "the lift of R_x's bar");
        // R_L / R_x = 1/4 keeps the lift at 2 I0 R_L = 0.30 V
        assert_eq!(4 * lift.segments, r_x.segments);
        // v = 0.5 +- 0.15 V / (2 I0 R) with I0 = 0.6 V / R_x
        let half_span = 0.15 / (2.0 * 0.6 * r.segments as f64 / r_x.segments as f64);
        assert!((half_span - 0.316).abs() < 0.001, "{half_span}");
    }

    #[test]
    fn tops_differ_only_in_the_sense_nets() {
        let cells = control_path().cells(&Tech::sg13g2()).unwrap();
        let (top, open) = (find(&cells, TOP), find(&cells, TOP_OPEN));
        assert_eq!(top.netlist.ports, TOP_PORTS);
        assert_eq!(open.netlist.ports[..12], TOP_PORTS);
        assert_eq!(open.netlist.ports[12..], ["A", "B", "SA", "SB"]);
        assert_eq!(device(top, "XCONV").nets[10..], ["A", "B", "A", "B"]);
        assert_eq!(device(open, "XCONV").nets[10..], ["A", "B", "SA", "SB"]);
        let rest = |c: &Cell| c.netlist.devices.iter().filter(|d| d.name != "XCONV").cloned().collect::<Vec<_>>();
        assert_eq!(rest(top), rest(open));
    }

    #[test]
    fn every_instance_matches_its_cells_ports() {
        let cells = control_path().cells(&Tech::sg13g2()).unwrap();
        for c in &cells {
            for d in &c.netlist.devices {
                if let Some(sub) = cells.iter().find(|s| s.name == d.model) {
                    assert_eq!(d.nets.len(), sub.netlist.ports.len(), "{} in {}", d.name, c.name);
                    assert!(d.params.is_empty(), "no parameters, no m=, on an own subcircuit");
                }
            }
        }
    }

    #[test]
    fn tails_and_replica_follow_the_stage_count() {
        let cells = control_path().cells(&Tech::sg13g2()).unwrap();
        let top = find(&cells, TOP);
        let pairs = top.netlist.devices.iter().filter(|d| d.name.starts_with("XPL") || d.name.starts_with("XPE")).count();
        assert_eq!(pairs, 4 * control_path().mirror.stages);
        let mirror = find(&cells, MIRROR);
        assert_eq!(mirror.netlist.ports.len(), 3 + control_path().mirror.stages);
        assert_eq!(device(mirror, "XO1").params[0].1, "16u");
        let cascodes = mirror.netlist.devices.iter().filter(|d| d.name.starts_with("XC")).count();
        assert_eq!(cascodes, control_path().mirror.stages);
    }

    #[test]
    fn every_tail_is_cascoded_on_a_gate_of_its_own() {
        let cells = control_path().cells(&Tech::sg13g2()).unwrap();
        let mirror = find(&cells, MIRROR);
        assert_eq!(mirror.netlist.ports[..3], ["VSS", "IN", "NC"]);
        for k in 1..=control_path().mirror.stages {
            let (output, cascode) = (device(mirror, &format!("XO{k}")), device(mirror, &format!("XC{k}")));
            assert_eq!(output.nets, [format!("D{k}").as_str(), "IN", "VSS", "VSS"]);
            assert_eq!(cascode.nets, [format!("T{k}").as_str(), "NC", &output.nets[0], "VSS"]);
        }
        let top = find(&cells, TOP);
        for name in ["XMIRL", "XMIRE"] {
            assert_eq!(device(top, name).nets[2], "NCT", "{name} on NCT");
        }
        assert_eq!(device(top, "XBIAS").nets[4..], ["NC", "NCT"]);
        assert_eq!(device(top, "XCONV").nets[6], "NC");
        let bias = find(&cells, BIAS);
        assert_eq!(device(bias, "XB6").nets, ["NCT", "NCT", "VSS", "VSS"]);
        assert_eq!(device(bias, "XB5").nets[..2], ["NCT", "PB"]);
    }

    #[test]
    fn bad_parts_are_clear_errors() {
        let tech = Tech::sg13g2();
        let mut p = control_path();
        p.converter.sink = p.converter.source;
        assert_eq!(p.cells(&tech).unwrap_err().to_string(), "the sink must be NMOS");
        let mut p = control_path();
        p.mirror.ratio = 0;
        assert_eq!(p.cells(&tech).unwrap_err().to_string(), "the mirror's ratio must be at least 1");
        let mut p = control_path();
        p.mirror.cascode = p.q5_tail;
        assert_eq!(p.cells(&tech).unwrap_err().to_string(), "the tail cascode must be NMOS");
        let mut p = control_path();
        p.replica.load = p.replica.pair;
        assert_eq!(p.cells(&tech).unwrap_err().to_string(), "the replica load must be PMOS");
        let amp = control_path().converter.amp.build(AMP, &tech).unwrap();
        let mut s = Schematic::new("x", &["A"], &tech);
        let err = s.sub("AMP", &amp, &["A", "B"], "").unwrap_err();
        assert_eq!(err.to_string(), "instance AMP of ctl_amp has 2 nets, the cell has 7 ports");
        assert_eq!(ControlError::from(Schematic::new("1x", &["A"], &tech).done().unwrap_err()), ControlError::BadName("1x".to_string()));
    }
}
