use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::rppd_string::{RppdString, SUBSTRATE};
use crate::tech::Tech;
use crate::vco::control::{ControlError, LoopAmp};
use crate::vco::schematic::{Schematic, SchematicError};
use std::fmt;

pub const STAGE: &str = "ring_stage";
pub const BUFFER: &str = "ring_buf";
pub const AMP: &str = "ring_amp";
pub const SWING_RESISTOR: &str = "ring_rsw";
pub const TOP: &str = "ring";

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RingError {
    Kind { part: &'static str, want: MosKind },
    TooFewStages(usize),
    Netlist(ControlError),
}

impl fmt::Display for RingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RingError::Kind { part, want } => write!(f, "the ring's {part} must be {}", if *want == MosKind::N { "NMOS" } else { "PMOS" }),
            RingError::TooFewStages(n) => write!(f, "a ring of {n} stages cannot oscillate as an interpolating ring: it needs at least 3"),
            RingError::Netlist(e) => write!(f, "ring netlist: {e}"),
        }
    }
}

impl std::error::Error for RingError {}

impl From<ControlError> for RingError {
    fn from(e: ControlError) -> RingError {
        RingError::Netlist(e)
    }
}

impl From<SchematicError> for RingError {
    fn from(e: SchematicError) -> RingError {
        RingError::Netlist(e.into())
    }
}

fn kind(part: &'static str, mos: &Mos, want: MosKind) -> Result<(), RingError> {
    if mos.kind == want { Ok(()) } else { Err(RingError::Kind { part, want }) }
}

/// Capacitance added to each output node: an NMOS in inversion (gate on the node, the rest on VSS)
/// for oxide, and an NMOS held off with its drain on the node for junction. The off device brings
/// more gate overlap than junction, so the node stays oxide-heavy whatever its width.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct NodeCap {
    pub gate: Mos,
    pub junction: Mos,
}

impl NodeCap {
    fn check(&self) -> Result<(), RingError> {
        kind("gate capacitor", &self.gate, MosKind::N)?;
        kind("junction capacitor", &self.junction, MosKind::N)
    }

    fn add(&self, s: &mut Schematic, side: &str, node: &str) {
        s.mos(&format!("CG{side}"), &self.gate, ["VSS", node, "VSS", "VSS"], "node capacitance, oxide");
        s.mos(&format!("CJ{side}"), &self.junction, [node, "VSS", "VSS", "VSS"], "node capacitance, junction (held off)");
    }
}

/// One interpolating stage: the early pair (driven by the previous stage) and the late pair (driven
/// by the extra buffer) share one triode PMOS load on each side, whose gate BP comes from the ring's
/// replica. Non-inverting: OUTP follows INP.
///
/// | port | |
/// |---|---|
/// | INP, INN | previous stage's outputs, into the early pair |
/// | LP, LN | the buffer's outputs, into the late pair |
/// | TE, TL | the early and the late pair's common sources |
/// | OUTP, OUTN | outputs |
/// | BP | gate of the triode loads |
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RingStage {
    pub pair: Mos,
    pub load: Mos,
    pub cap: NodeCap,
}

impl RingStage {
    pub const PORTS: [&'static str; 11] = ["VDD", "VSS", "INP", "INN", "LP", "LN", "TE", "TL", "OUTP", "OUTN", "BP"];

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, RingError> {
        kind("stage pair", &self.pair, MosKind::N)?;
        kind("stage load", &self.load, MosKind::P)?;
        self.cap.check()?;
        let mut s = Schematic::new(name, &Self::PORTS, tech);

        // PAIRS
        s.mos("EP", &self.pair, ["OUTN", "INP", "TE", "VSS"], "early pair");
        s.mos("EN", &self.pair, ["OUTP", "INN", "TE", "VSS"], "early pair");
        s.mos("LP", &self.pair, ["OUTN", "LP", "TL", "VSS"], "late pair");
        s.mos("LN", &self.pair, ["OUTP", "LN", "TL", "VSS"], "late pair");

        // LOAD
        s.mos("RP", &self.load, ["OUTP", "BP", "VDD", "VDD"], "triode load");
        s.mos("RN", &self.load, ["OUTN", "BP", "VDD", "VDD"], "triode load");
        self.cap.add(&mut s, "P", "OUTP");
        self.cap.add(&mut s, "N", "OUTN");
        Ok(s.done()?)
    }
}

/// The extra buffer in front of each late pair: one pair with a mirrored tail and the stage's
/// triode load. Non-inverting.
///
/// | port | |
/// |---|---|
/// | INP, INN | inputs |
/// | NB | gate of the tail, the ring's IBUF diode |
/// | BP | gate of the triode loads |
/// | OUTP, OUTN | outputs, into the late pair |
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RingBuffer {
    pub pair: Mos,
    pub load: Mos,
    pub tail: Mos,
    pub cap: NodeCap,
}

impl RingBuffer {
    pub const PORTS: [&'static str; 8] = ["VDD", "VSS", "INP", "INN", "NB", "BP", "OUTP", "OUTN"];

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, RingError> {
        kind("buffer pair", &self.pair, MosKind::N)?;
        kind("buffer load", &self.load, MosKind::P)?;
        kind("buffer tail", &self.tail, MosKind::N)?;
        self.cap.check()?;
        let mut s = Schematic::new(name, &Self::PORTS, tech);
        s.mos("T", &self.tail, ["T", "NB", "VSS", "VSS"], "tail, mirrored from IBUF");
        s.mos("P", &self.pair, ["OUTN", "INP", "T", "VSS"], "pair");
        s.mos("N", &self.pair, ["OUTP", "INN", "T", "VSS"], "pair");
        s.mos("RP", &self.load, ["OUTP", "BP", "VDD", "VDD"], "triode load");
        s.mos("RN", &self.load, ["OUTN", "BP", "VDD", "VDD"], "triode load");
        self.cap.add(&mut s, "P", "OUTP");
        self.cap.add(&mut s, "N", "OUTN");
        Ok(s.done()?)
    }
}

/// The swing reference and the loop that holds the loads to it. R_SW runs from VDD to ISW, out of
/// which the bias sinks I_SW, so ISW sits V_SW = I_SW R_SW below VDD whatever the FC code. The
/// amplifier drives BP until a replica load, carrying a copy of IBUF, drops exactly V_SW. A PMOS
/// on BP holds the loop's dominant pole and soaks up the kicks that the loads' gates pick up.
#[derive(Clone, Debug)]
pub struct SwingBias {
    pub resistor: RppdString,
    pub amp: LoopAmp,
    /// NMOS on the IBUF gate feeding the PMOS diode that sets the amplifier's tail.
    pub feed: Mos,
    pub p_diode: Mos,
    pub decap: Mos,
}

impl SwingBias {
    fn check(&self) -> Result<(), RingError> {
        kind("amplifier bias feed", &self.feed, MosKind::N)?;
        kind("amplifier bias diode", &self.p_diode, MosKind::P)?;
        kind("BP capacitor", &self.decap, MosKind::P)
    }

    /// R_SW as a cell of its own (A on VDD, B on ISW), its dummy bars included.
    fn resistor_cell(&self) -> Cell {
        let mut c = Cell::new(SWING_RESISTOR);
        c.netlist.ports = ["A", "B", SUBSTRATE].map(String::from).to_vec();
        c.netlist.devices = self.resistor.devices("R", "A", "B", SUBSTRATE);
        c
    }
}

/// The interpolating ring: `stages` stages, each with its own buffer, the last stage's outputs
/// crossed back into the first. IBUF feeds an NMOS diode whose gate sets every buffer's tail, the
/// replica's current and the amplifier's bias. The triode loads' gate BP comes from the swing
/// bias, so every load drops V_SW when it carries the FC-scaled current.
///
/// | port | |
/// |---|---|
/// | VDD, VSS | supply |
/// | TE1 .. TEn | early pairs' common sources; a sink of (1 - x) I_EE each |
/// | TL1 .. TLn | late pairs' common sources; a sink of x I_EE each |
/// | IBUF | current in; sets the buffer tails, the replica and the amplifier |
/// | ISW | bottom of R_SW; a sink of I_SW, which does not follow the FC code |
/// | OUTP, OUTN | last stage's outputs |
#[derive(Clone, Debug)]
pub struct Ring {
    pub stage: RingStage,
    pub buffer: RingBuffer,
    pub stages: usize,
    /// IBUF's diode, and the replica's sink (the same device on the same gate).
    pub bias_diode: Mos,
    pub swing: SwingBias,
}

impl Ring {
    pub fn ports(&self) -> Vec<String> {
        let mut p = vec!["VDD".to_string(), "VSS".to_string()];
        p.extend((1..=self.stages).map(|k| format!("TE{k}")));
        p.extend((1..=self.stages).map(|k| format!("TL{k}")));
        p.extend(["IBUF", "ISW", "OUTP", "OUTN"].map(String::from));
        p
    }

    /// The schematic file's subcircuits, leaves first: stage, buffer, amplifier, R_SW, ring.
    pub fn cells(&self, tech: &Tech) -> Result<Vec<Cell>, RingError> {
        if self.stages < 3 {
            return Err(RingError::TooFewStages(self.stages));
        }
        kind("bias diode", &self.bias_diode, MosKind::N)?;
        self.swing.check()?;
        let stage = self.stage.build(STAGE, tech)?;
        let buffer = self.buffer.build(BUFFER, tech)?;
        let amp = self.swing.amp.build(AMP, tech)?;
        let resistor = self.swing.resistor_cell();
        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
        let mut s = Schematic::new(TOP, &port_refs, tech);

        // BIAS
        s.mos("BD", &self.bias_diode, ["IBUF", "IBUF", "VSS", "VSS"], "IBUF diode");
        s.mos("BF", &self.swing.feed, ["PB", "IBUF", "VSS", "VSS"], "feeds the amplifier's tail diode");
        s.mos("BP", &self.swing.p_diode, ["PB", "PB", "VDD", "VDD"], "amplifier's tail diode");

        // SWING REPLICA
        s.sub("RSW", &resistor, &["VDD", "ISW", "VSS"], "R_SW, carries I_SW")?;
        s.mos("BR", &self.bias_diode, ["RX", "IBUF", "VSS", "VSS"], "replica current, a copy of IBUF");
        s.mos("RL", &self.stage.load, ["RX", "BP", "VDD", "VDD"], "replica of one load");
        s.sub("A", &amp, &["VDD", "VSS", "ISW", "RX", "BP", "IBUF", "PB"], "holds RX at ISW")?;
        s.mos("CB", &self.swing.decap, ["VDD", "BP", "VDD", "VDD"], "BP capacitor");

        // STAGES
        let n = self.stages;
        for k in 1..=n {
            let (inp, inn) = if k == 1 { ("OUTN".to_string(), "OUTP".to_string()) } else { (format!("N{}P", k - 1), format!("N{}N", k - 1)) };
            let (outp, outn) = if k == n { ("OUTP".to_string(), "OUTN".to_string()) } else { (format!("N{k}P"), format!("N{k}N")) };
            let (bp, bn) = (format!("B{k}P"), format!("B{k}N"));
            s.sub(&format!("B{k}"), &buffer, &["VDD", "VSS", &inp, &inn, "IBUF", "BP", &bp, &bn], "extra buffer")?;
            let nets = ["VDD", "VSS", &inp, &inn, &bp, &bn, &format!("TE{k}"), &format!("TL{k}"), &outp, &outn, "BP"];
            s.sub(&format!("S{k}"), &stage, &nets, "stage")?;
        }
        let top = s.done()?;
        Ok(vec![stage, buffer, amp, resistor, top])
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gallery::ring;

    fn cells() -> Vec<Cell> {
        ring().cells(&Tech::sg13g2()).unwrap()
    }

    #[test]
    fn ports_are_the_ones_the_block_joins() {
        let top = cells().pop().unwrap();
        assert_eq!(top.name, TOP);
        let want = ["VDD", "VSS", "TE1", "TE2", "TE3", "TE4", "TL1", "TL2", "TL3", "TL4", "IBUF", "ISW", "OUTP", "OUTN"];
        assert_eq!(top.netlist.ports, want);
    }

    #[test]
    fn device_counts() {
        let c = cells();
        assert_eq!(c[0].netlist.devices.len(), 10, "stage: 4 pair, 2 load, 4 capacitor devices");
        assert_eq!(c[1].netlist.devices.len(), 9, "buffer: tail, 2 pair, 2 load, 4 capacitor devices");
        assert_eq!(c[2].netlist.devices.len(), 9, "amplifier: 2 followers, 2 sinks, tail, pair, mirror");
        assert_eq!(c[3].netlist.devices.len(), 3 + 2, "R_SW: 3 bars and 2 dummies");
        assert_eq!(c[4].netlist.devices.len(), 8 + 2 * 4, "ring: 8 bias devices, 4 buffers and 4 stages");
        let flat = |model: &str| -> usize {
            let top = &c[4];
            top.netlist.devices.iter().map(|d| c.iter().find(|x| x.name == d.model).map_or(vec![d], |x| x.netlist.devices.iter().collect())).flatten().filter(|d| d.model.starts_with(model)).count()
        };
        assert_eq!(flat("sg13_"), 91, "transistors in the ring, flat");
        assert_eq!(flat("rppd"), 5, "rppd bars in the ring, flat");
        assert!(c[4].netlist.devices.iter().all(|d| d.params.is_empty() || d.model.starts_with("sg13_")), "no m= on own cells");
    }

    #[test]
    fn the_last_stage_is_crossed_into_the_first() {
        let top = cells().pop().unwrap();
        let s1 = top.netlist.devices.iter().find(|d| d.name == "XS1").unwrap();
        assert_eq!(s1.nets[2..4], ["OUTN", "OUTP"]);
        let s4 = top.netlist.devices.iter().find(|d| d.name == "XS4").unwrap();
        assert_eq!(s4.nets[8..10], ["OUTP", "OUTN"]);
        assert_eq!(s4.nets[6..8], ["TE4", "TL4"]);
        let b2 = top.netlist.devices.iter().find(|d| d.name == "XB2").unwrap();
        assert_eq!(b2.nets[2..4], ["N1P", "N1N"]);
    }

    #[test]
    fn the_swing_loop_is_closed_on_the_replica() {
        let top = cells().pop().unwrap();
        let find = |name: &str| top.netlist.devices.iter().find(|d| d.name == name).unwrap();
        assert_eq!(find("XRSW").nets, ["VDD", "ISW", "VSS"]);
        assert_eq!(find("XA").nets, ["VDD", "VSS", "ISW", "RX", "BP", "IBUF", "PB"], "IN on ISW, FB on the replica, OUT on BP");
        assert_eq!(find("XRL").nets, ["RX", "BP", "VDD", "VDD"]);
        assert_eq!(find("XBR").nets, ["RX", "IBUF", "VSS", "VSS"]);
    }

    #[test]
    fn bad_inputs_are_clear_errors() {
        let tech = Tech::sg13g2();
        let mut r = ring();
        r.stages = 2;
        assert_eq!(r.cells(&tech).unwrap_err().to_string(), "a ring of 2 stages cannot oscillate as an interpolating ring: it needs at least 3");
        let mut r = ring();
        r.stage.load = r.stage.pair;
        assert_eq!(r.cells(&tech).unwrap_err().to_string(), "the ring's stage load must be PMOS");
        let mut r = ring();
        r.buffer.cap.junction = r.stage.load;
        assert_eq!(r.cells(&tech).unwrap_err().to_string(), "the ring's junction capacitor must be NMOS");
        let mut r = ring();
        r.swing.decap = r.stage.pair;
        assert_eq!(r.cells(&tech).unwrap_err().to_string(), "the ring's BP capacitor must be PMOS");
        let mut r = ring();
        r.swing.amp.pair = r.stage.pair;
        assert_eq!(r.cells(&tech).unwrap_err().to_string(), "ring netlist: the amplifier pair must be PMOS");
    }

    #[test]
    fn other_stage_counts_keep_their_port_order() {
        let mut r = ring();
        r.stages = 5;
        let top = r.cells(&Tech::sg13g2()).unwrap().pop().unwrap();
        assert_eq!(top.netlist.ports.len(), 2 + 10 + 4);
        assert_eq!(top.netlist.ports[6..8], ["TE5", "TL1"]);
    }
}
