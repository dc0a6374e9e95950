use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::rppd_string::RppdString;
use crate::tech::Tech;
use crate::vco::bias::{kind, units, BiasError};
use crate::vco::schematic::Schematic;

pub const TOP: &str = "outbuf";
pub const PORTS: [&str; 6] = ["VDD", "VSS", "INP", "INN", "OUT", "IBUF2"];

/// One CMOS inverter.
#[derive(Clone, Copy, Debug)]
pub struct Inverter {
    pub n: Mos,
    pub p: Mos,
}

/// Pre-amplifier at the ring's common mode. The ring's outputs sit 0.05 to 0.15 V below VDD, too
/// high for a pair with PMOS diode loads, so an NMOS pair with rppd loads comes first. Its drop
/// (about a quarter volt at balance) follows the bias's current times rppd, as V_SW does in the
/// ring, and it puts the current-mode stage's pair in saturation with a few times the ring's swing.
#[derive(Clone, Debug)]
pub struct Preamp {
    pub pair: Mos,
    /// NMOS tail, in units of the bias diode
    pub tail_units: usize,
    /// each side's load, VDD to the drain
    pub load: RppdString,
}

/// Differential-to-CMOS output buffer. The pre-amplifier's drains A1 and A2 drive an NMOS pair,
/// whose tail copies IBUF2 and which feeds two PMOS diodes. Each diode is copied twice, so that O
/// and its complement OB are each pulled up by one side's current and pulled down by the other
/// side's through an NMOS mirror. O and OB drive one inverter each, and a weak cross-coupled pair
/// between the two inverters' outputs pulls their edges together, which takes out the difference
/// in delay between the mirrored and the direct path. Two more inverters drive OUT, and OB's side has
/// one as a matching load.
///
/// | port | |
/// |---|---|
/// | INP, INN | the ring's differential output |
/// | OUT | CMOS clock, high while INP is above INN |
/// | IBUF2 | tail bias: the bias sources its current into a diode here |
#[derive(Clone, Debug)]
pub struct OutputBuffer {
    pub bias_diode: Mos,
    pub preamp: Preamp,
    /// NMOS tail of the current-mode stage, in units of the bias diode
    pub tail_units: usize,
    pub pair: Mos,
    pub load: Mos,
    pub n_mirror: Mos,
    pub first: Inverter,
    pub latch: Inverter,
    pub second: Inverter,
    pub driver: Inverter,
}

impl OutputBuffer {
    pub fn build(&self, tech: &Tech) -> Result<Cell, BiasError> {
        kind("buffer bias diode", &self.bias_diode, MosKind::N)?;
        kind("pre-amplifier pair", &self.preamp.pair, MosKind::N)?;
        kind("buffer pair", &self.pair, MosKind::N)?;
        kind("buffer load", &self.load, MosKind::P)?;
        kind("buffer NMOS mirror", &self.n_mirror, MosKind::N)?;
        for inv in [&self.first, &self.latch, &self.second, &self.driver] {
            kind("inverter pull-down", &inv.n, MosKind::N)?;
            kind("inverter pull-up", &inv.p, MosKind::P)?;
        }
        if self.tail_units == 0 {
            return Err(BiasError::Zero("the buffer tail's unit count"));
        }
        if self.preamp.tail_units == 0 {
            return Err(BiasError::Zero("the pre-amplifier tail's unit count"));
        }
        let mut s = Schematic::new(TOP, &PORTS, tech);

        // PRE-AMPLIFIER
        s.mos("BIAS", &self.bias_diode, ["IBUF2", "IBUF2", "VSS", "VSS"], "takes IBUF2");
        let pre = &self.preamp;
        s.mos("PT", &units(&self.bias_diode, pre.tail_units), ["TA", "IBUF2", "VSS", "VSS"], &format!("pre-amplifier tail, {} times IBUF2", pre.tail_units));
        s.mos("PA1", &pre.pair, ["A1", "INP", "TA", "VSS"], "pre-amplifier pair, INP side");
        s.mos("PA2", &pre.pair, ["A2", "INN", "TA", "VSS"], "pre-amplifier pair, INN side");
        s.resistor("RA1", &pre.load, "VDD", "A1", "pre-amplifier load, INP side");
        s.resistor("RA2", &pre.load, "VDD", "A2", "pre-amplifier load, INN side");

        // CURRENT-MODE PAIR
        // A2 rises with INP, so it takes INP's place here
        s.mos("TAIL", &units(&self.bias_diode, self.tail_units), ["T", "IBUF2", "VSS", "VSS"], &format!("tail, {} times IBUF2", self.tail_units));
        s.mos("M1", &self.pair, ["D1", "A2", "T", "VSS"], "pair, INP's sense");
        s.mos("M2", &self.pair, ["D2", "A1", "T", "VSS"], "pair, INN's sense");
        s.mos("L1", &self.load, ["D1", "D1", "VDD", "VDD"], "load diode, INP's sense");
        s.mos("L2", &self.load, ["D2", "D2", "VDD", "VDD"], "load diode, INN's sense");

        // O AND OB
        s.mos("UO", &self.load, ["O", "D2", "VDD", "VDD"], "pulls O up with INN's current");
        s.mos("CO", &self.load, ["E", "D1", "VDD", "VDD"], "INP's current into E");
        s.mos("EO", &self.n_mirror, ["E", "E", "VSS", "VSS"], "NMOS diode of E");
        s.mos("DO", &self.n_mirror, ["O", "E", "VSS", "VSS"], "pulls O down with INP's current");
        s.mos("UB", &self.load, ["OB", "D1", "VDD", "VDD"], "pulls OB up with INP's current");
        s.mos("CB", &self.load, ["EB", "D2", "VDD", "VDD"], "INN's current into EB");
        s.mos("EB", &self.n_mirror, ["EB", "EB", "VSS", "VSS"], "NMOS diode of EB");
        s.mos("DB", &self.n_mirror, ["OB", "EB", "VSS", "VSS"], "pulls OB down with INN's current");

        // INVERTERS
        let mut inverter = |name: &str, inv: &Inverter, input: &str, output: &str, role: &str| {
            s.mos(&format!("{name}N"), &inv.n, [output, input, "VSS", "VSS"], role);
            s.mos(&format!("{name}P"), &inv.p, [output, input, "VDD", "VDD"], role);
        };
        inverter("I1", &self.first, "O", "Y1", "first inverter of O");
        inverter("J1", &self.first, "OB", "Y1B", "first inverter of OB");
        inverter("XA", &self.latch, "Y1", "Y1B", "cross-coupled pair");
        inverter("XB", &self.latch, "Y1B", "Y1", "cross-coupled pair");
        inverter("I2", &self.second, "Y1", "Y2", "second inverter");
        inverter("J2", &self.second, "Y1B", "Y2B", "OB side's matching load");
        inverter("I3", &self.driver, "Y2", "OUT", "output driver");
        Ok(s.done()?)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;
    use crate::gallery::output_buffer;

    fn device<'a>(cell: &'a Cell, name: &str) -> &'a Device {
        cell.netlist.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("{} has no {name}", cell.name))
    }

    #[test]
    fn o_and_ob_are_mirror_images() {
        let cell = output_buffer().build(&Tech::sg13g2()).unwrap();
        assert_eq!(cell.netlist.ports, PORTS);
        for (o, e, up, copy, diode, down, side_up, side_down) in [
            ("O", "E", "XUO", "XCO", "XEO", "XDO", "D2", "D1"),
            ("OB", "EB", "XUB", "XCB", "XEB", "XDB", "D1", "D2"),
        ] {
            assert_eq!(device(&cell, up).nets, [o, side_up, "VDD", "VDD"]);
            assert_eq!(device(&cell, copy).nets, [e, side_down, "VDD", "VDD"]);
            assert_eq!(device(&cell, diode).nets, [e, e, "VSS", "VSS"]);
            assert_eq!(device(&cell, down).nets, [o, e, "VSS", "VSS"]);
        }
    }

    #[test]
    fn the_preamp_keeps_inp_sense() {
        let cell = output_buffer().build(&Tech::sg13g2()).unwrap();
        assert_eq!(device(&cell, "XPA1").nets[..3], ["A1", "INP", "TA"]);
        assert_eq!(device(&cell, "XPA2").nets[..3], ["A2", "INN", "TA"]);
        assert_eq!(device(&cell, "XM1").nets[..2], ["D1", "A2"]);
        assert_eq!(device(&cell, "XM2").nets[..2], ["D2", "A1"]);
        let load = |side: &str| cell.netlist.devices.iter().filter(|d| d.model == "rppd" && d.nets.contains(&side.to_string())).count();
        assert_eq!((load("A1"), load("A2")), (1, 1), "one bar of each load ends on its drain");
    }

    #[test]
    fn out_is_three_inversions_of_o() {
        let cell = output_buffer().build(&Tech::sg13g2()).unwrap();
        let mut net = "O".to_string();
        for name in ["XI1N", "XI2N", "XI3N"] {
            let d = device(&cell, name);
            assert_eq!(d.nets[1], net);
            net = d.nets[0].clone();
        }
        assert_eq!(net, "OUT");
        assert_eq!(device(&cell, "XXAN").nets[..2], ["Y1B", "Y1"]);
        assert_eq!(device(&cell, "XXBN").nets[..2], ["Y1", "Y1B"]);
    }

    #[test]
    fn bad_parts_are_clear_errors() {
        let tech = Tech::sg13g2();
        let mut b = output_buffer();
        b.pair = b.load;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the buffer pair must be NMOS");
        let mut b = output_buffer();
        b.driver.p = b.driver.n;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the inverter pull-up must be PMOS");
        let mut b = output_buffer();
        b.tail_units = 0;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the buffer tail's unit count must be at least 1");
        let mut b = output_buffer();
        b.preamp.tail_units = 0;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the pre-amplifier tail's unit count must be at least 1");
        let mut b = output_buffer();
        b.preamp.pair = b.load;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the pre-amplifier pair must be NMOS");
    }
}
