use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::tech::Tech;
use crate::vco::control::{ControlError, Schematic};
use std::fmt;

pub const STAGE: &str = "ring_stage";
pub const BUFFER: &str = "ring_buf";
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

fn kind(part: &'static str, mos: &Mos, want: MosKind) -> Result<(), RingError> {
    if mos.kind == want { Ok(()) } else { Err(RingError::Kind { part, want }) }
}

/// Capacitance added to each output node: an NMOS in inversion (gate on the node, the rest on VSS)
/// for oxide, and an NMOS held off with its drain on the node for junction. The two are sized for
/// about 2 : 1 of oxide to junction, so that the node moves little over the corners (DR-14).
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

/// The interpolating ring: `stages` stages, each with its own buffer, the last stage's outputs
/// crossed back into the first. IBUF feeds an NMOS diode whose gate sets every buffer's tail and,
/// through one more copy, the replica that biases the triode loads: a copy of one load (gate BP)
/// in series with a PMOS diode from its drain to BP. The diode puts the replica deep in triode, so
/// that a load carrying the tail current drops about the replica's VSD whatever the corner.
///
/// | port | |
/// |---|---|
/// | VDD, VSS | supply |
/// | TE1 .. TEn | early pairs' common sources; a sink of (1 - x) I_EE each |
/// | TL1 .. TLn | late pairs' common sources; a sink of x I_EE each |
/// | IBUF | current in; sets the buffer tails and the replica's current |
/// | OUTP, OUTN | last stage's outputs |
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Ring {
    pub stage: RingStage,
    pub buffer: RingBuffer,
    pub stages: usize,
    /// IBUF's diode, and the replica's sink (the same device on the same gate).
    pub bias_diode: Mos,
    pub replica_diode: Mos,
}

impl Ring {
    pub fn ports(&self) -> Vec<String> {
        let mut p = vec!["VDD".to_string(), "VSS".to_string()];
        p.extend((1..=self.stages).map(|k| format!("TE{k}")));
        p.extend((1..=self.stages).map(|k| format!("TL{k}")));
        p.extend(["IBUF", "OUTP", "OUTN"].map(String::from));
        p
    }

    /// The schematic file's subcircuits, leaves first: stage, buffer, ring.
    pub fn cells(&self, tech: &Tech) -> Result<Vec<Cell>, RingError> {
        if self.stages < 3 {
            return Err(RingError::TooFewStages(self.stages));
        }
        kind("bias diode", &self.bias_diode, MosKind::N)?;
        kind("replica diode", &self.replica_diode, MosKind::P)?;
        let stage = self.stage.build(STAGE, tech)?;
        let buffer = self.buffer.build(BUFFER, tech)?;
        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
        let mut s = Schematic::new(TOP, &port_refs, tech);

        // BIAS
        s.mos("BD", &self.bias_diode, ["IBUF", "IBUF", "VSS", "VSS"], "IBUF diode");
        s.mos("BR", &self.bias_diode, ["BP", "IBUF", "VSS", "VSS"], "replica current, a copy of IBUF");
        s.mos("RL", &self.stage.load, ["RX", "BP", "VDD", "VDD"], "replica of one load");
        s.mos("RD", &self.replica_diode, ["BP", "BP", "RX", "VDD"], "keeps the replica in triode");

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
        Ok(vec![stage, buffer, top])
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
        let want = ["VDD", "VSS", "TE1", "TE2", "TE3", "TE4", "TL1", "TL2", "TL3", "TL4", "IBUF", "OUTP", "OUTN"];
        assert_eq!(top.netlist.ports, want);
    }

    #[test]
    fn device_counts() {
        let c = cells();
        assert_eq!(c[0].netlist.devices.len(), 10, "stage: 4 pair, 2 load, 4 capacitor devices");
        assert_eq!(c[1].netlist.devices.len(), 9, "buffer: tail, 2 pair, 2 load, 4 capacitor devices");
        assert_eq!(c[2].netlist.devices.len(), 4 + 2 * 4, "ring: 4 bias devices, 4 buffers and 4 stages");
        let flat: usize = c[2].netlist.devices.iter().map(|d| c.iter().find(|x| x.name == d.model).map_or(1, |x| x.netlist.devices.len())).sum();
        assert_eq!(flat, 80, "transistors in the ring, flat");
        assert!(c[2].netlist.devices.iter().all(|d| d.params.is_empty() || d.model.starts_with("sg13_")), "no m= on own cells");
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
    }

    #[test]
    fn other_stage_counts_keep_their_port_order() {
        let mut r = ring();
        r.stages = 5;
        let top = r.cells(&Tech::sg13g2()).unwrap().pop().unwrap();
        assert_eq!(top.netlist.ports.len(), 2 + 10 + 3);
        assert_eq!(top.netlist.ports[6..8], ["TE5", "TL1"]);
    }
}
