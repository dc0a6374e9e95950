use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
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

/// Differential-to-CMOS output buffer. An NMOS pair, whose tail copies IBUF2, feeds two PMOS
/// diodes; each diode is copied twice, so that O and its complement OB are each pulled up by one
/// side's current and pulled down by the other side's through an NMOS mirror. O and OB drive one
/// inverter each, and a weak cross-coupled pair between the two inverters' outputs pulls their edges
/// together, which takes out the difference in delay between the mirrored and the direct path. Two
/// more inverters drive OUT; OB's side has one as a matching load.
///
/// The pair is NMOS because the ring's common mode sits one PMOS VSG below VDD (0.37 V below it at
/// ff_hot), where a PMOS pair has no tail headroom.
///
/// | port | |
/// |---|---|
/// | INP, INN | the ring's differential output |
/// | OUT | CMOS clock, high while INP is above INN |
/// | IBUF2 | tail bias: the bias sources its current into a diode here |
#[derive(Clone, Debug)]
pub struct OutputBuffer {
    pub bias_diode: Mos,
    /// NMOS tail, in units of the bias diode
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
        let mut s = Schematic::new(TOP, &PORTS, tech);

        // INPUT PAIR
        s.mos("BIAS", &self.bias_diode, ["IBUF2", "IBUF2", "VSS", "VSS"], "takes IBUF2");
        s.mos("TAIL", &units(&self.bias_diode, self.tail_units), ["T", "IBUF2", "VSS", "VSS"], &format!("tail, {} times IBUF2", self.tail_units));
        s.mos("M1", &self.pair, ["D1", "INP", "T", "VSS"], "pair, INP side");
        s.mos("M2", &self.pair, ["D2", "INN", "T", "VSS"], "pair, INN side");
        s.mos("L1", &self.load, ["D1", "D1", "VDD", "VDD"], "load diode, INP side");
        s.mos("L2", &self.load, ["D2", "D2", "VDD", "VDD"], "load diode, INN side");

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
    }
}
