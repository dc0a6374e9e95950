use crate::cell::Cell;
use crate::prim::mos::{Mos, MosKind};
use crate::prim::rppd_string::RppdString;
use crate::tech::Tech;
use crate::vco::schematic::{Schematic, SchematicError};
use std::fmt;

pub const TOP: &str = "bias";
pub const PORTS: [&str; 6] = ["VDD", "VSS", "IREF", "IBIAS", "IBUF2", "ISW"];

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum BiasError {
    Kind { part: &'static str, want: MosKind },
    Zero(&'static str),
    Ratio(usize),
    Current(String),
    Netlist(SchematicError),
}

impl fmt::Display for BiasError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            BiasError::Kind { part, want } => write!(f, "the {part} must be {}", if *want == MosKind::N { "NMOS" } else { "PMOS" }),
            BiasError::Zero(what) => write!(f, "{what} must be at least 1"),
            BiasError::Ratio(k) => write!(f, "the beta multiplier's ratio is {k}; it must be at least 2, or the reference has no operating point"),
            BiasError::Current(what) => write!(f, "{what}"),
            BiasError::Netlist(e) => write!(f, "{e}"),
        }
    }
}

impl std::error::Error for BiasError {}

impl From<SchematicError> for BiasError {
    fn from(e: SchematicError) -> BiasError {
        BiasError::Netlist(e)
    }
}

pub(crate) fn kind(part: &'static str, mos: &Mos, want: MosKind) -> Result<(), BiasError> {
    if mos.kind == want {
        Ok(())
    } else {
        Err(BiasError::Kind { part, want })
    }
}

/// `units` copies of a unit device, drawn as one device of that many fingers.
pub fn units(unit: &Mos, units: usize) -> Mos {
    Mos { w: unit.w * units as i64, ng: unit.ng * units as i64, ..*unit }
}

/// The start-up of the reference. RUN is pulled up by a PMOS copy of the reference current and held
/// down by a long NMOS while KICK is high; an inverter makes KICK from RUN. While KICK is high a long
/// NMOS passes current from PG into NG, N1's diode, which starts N1 and P1 through the mirror. Once
/// the copy wins, KICK falls, the hold and the kick turn off, and no start-up device carries current.
#[derive(Clone, Debug)]
pub struct StartUp {
    /// PMOS units (the reference's unit) on PG that pull RUN up
    pub sense_units: usize,
    pub hold: Mos,
    pub kick: Mos,
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    /// NMOS gate capacitor from RUN to VSS
    pub run_cap: Mos,
    /// PMOS gate capacitor from KICK to VDD
    pub kick_cap: Mos,
    /// NMOS from IREF to VSS, on while KICK is high
    pub trim_pull: Mos,
}

/// Constant-gm (beta-multiplier) reference with its start-up. The gm-defining pair is PMOS: the
/// diode P1 of `diode_units` units and P2 of `ratio` times as many, with R_B between VDD and P2's
/// source, so P1's gm R_B is fixed by the ratio alone and a unit at the same current density has
/// 1 / `diode_units` of it. P2 sits in a well of its own on its source. A cascoded NMOS mirror closes
/// the loop: N1 and its cascode NC1 are stacked diodes under P2, N2 and NC2 sit under P1, and the
/// IREF sink is a cascoded copy of N1. The cascodes hold the drains of N1, N2 and the sink at the
/// same voltage, so the two branches carry equal currents at any supply.
///
/// | port | |
/// |---|---|
/// | VDD, VSS | supply |
/// | IREF | sinks I_REF (2.5 uA at tt) from the FC trim's PMOS diode |
/// | IBIAS | sources 1 uA at tt into the control path's NMOS diode |
/// | IBUF2 | sources 2 uA at tt into the output buffer's NMOS diode |
/// | ISW | sinks I_SW (7.5 uA at tt) from the bottom of the ring's R_SW |
#[derive(Clone, Debug)]
pub struct ConstantGm {
    /// The gm-defining PMOS unit; the ring's loads match gm R_B at its current density.
    pub unit: Mos,
    /// Design current of one unit at tt, in A.
    pub unit_current: f64,
    pub diode_units: usize,
    pub ratio: usize,
    pub r_b: RppdString,
    pub n_unit: Mos,
    /// NMOS units of N1 and of N2
    pub n_units: usize,
    /// NMOS cascode unit, one on each unit of N1, N2 and the sink
    pub cascode: Mos,
    /// NMOS units of the IREF sink, on NG
    pub iref_units: usize,
    /// PMOS units of the IBIAS source, on PG
    pub ibias_units: usize,
    /// PMOS units of the IBUF2 source, on PG
    pub ibuf_units: usize,
    /// NMOS units of the ISW sink, on NG
    pub isw_units: usize,
    pub startup: StartUp,
}

impl ConstantGm {
    /// Current of each reference branch at tt, by design.
    pub fn branch_current(&self) -> f64 {
        self.unit_current * self.diode_units as f64
    }

    /// Design values at tt of the four outputs (IREF, IBIAS, IBUF2, ISW), in A.
    pub fn outputs(&self) -> [f64; 4] {
        let branch = self.branch_current();
        [
            branch * self.iref_units as f64 / self.n_units as f64,
            self.unit_current * self.ibias_units as f64,
            self.unit_current * self.ibuf_units as f64,
            branch * self.isw_units as f64 / self.n_units as f64,
        ]
    }

    fn check(&self) -> Result<(), BiasError> {
        let s = &self.startup;
        kind("reference unit", &self.unit, MosKind::P)?;
        kind("reference NMOS unit", &self.n_unit, MosKind::N)?;
        kind("NMOS cascode", &self.cascode, MosKind::N)?;
        kind("start-up hold", &s.hold, MosKind::N)?;
        kind("start-up kick", &s.kick, MosKind::N)?;
        kind("start-up inverter's NMOS", &s.inverter_n, MosKind::N)?;
        kind("start-up inverter's PMOS", &s.inverter_p, MosKind::P)?;
        kind("RUN capacitor", &s.run_cap, MosKind::N)?;
        kind("KICK capacitor", &s.kick_cap, MosKind::P)?;
        kind("trim's pull-down", &s.trim_pull, MosKind::N)?;
        for (what, n) in [
            ("the diode's unit count", self.diode_units),
            ("the NMOS mirror's unit count", self.n_units),
            ("the IREF sink's unit count", self.iref_units),
            ("the IBIAS source's unit count", self.ibias_units),
            ("the IBUF2 source's unit count", self.ibuf_units),
            ("the ISW sink's unit count", self.isw_units),
            ("the start-up sense's unit count", s.sense_units),
        ] {
            if n == 0 {
                return Err(BiasError::Zero(what));
            }
        }
        if self.ratio < 2 {
            return Err(BiasError::Ratio(self.ratio));
        }
        if !(self.unit_current.is_finite() && self.unit_current > 0.0) {
            return Err(BiasError::Current(format!("the unit current must be a positive number of amperes, not {}", self.unit_current)));
        }
        Ok(())
    }

    pub fn build(&self, tech: &Tech) -> Result<Cell, BiasError> {
        self.check()?;
        let mut s = Schematic::new(TOP, &PORTS, tech);
        let k = self.ratio;

        // REFERENCE
        s.mos("P1", &units(&self.unit, self.diode_units), ["PG", "PG", "VDD", "VDD"], &format!("gm-defining diode, {} units", self.diode_units));
        s.mos("P2", &units(&self.unit, k * self.diode_units), ["NC", "PG", "SB", "SB"], &format!("{k} times P1, on R_B, body on its source"));
        s.resistor("RB", &self.r_b, "VDD", "SB", "R_B");
        s.mos("NC1", &units(&self.cascode, self.n_units), ["NC", "NC", "NG", "VSS"], "cascode diode over N1");
        s.mos("N1", &units(&self.n_unit, self.n_units), ["NG", "NG", "VSS", "VSS"], "NMOS diode");
        s.mos("NC2", &units(&self.cascode, self.n_units), ["PG", "NC", "D2", "VSS"], "cascode of N2");
        s.mos("N2", &units(&self.n_unit, self.n_units), ["D2", "NG", "VSS", "VSS"], "NMOS mirror into P1");

        // OUTPUTS
        s.mos("NCREF", &units(&self.cascode, self.iref_units), ["IREF", "NC", "DREF", "VSS"], "cascode of the I_REF sink");
        s.mos("NREF", &units(&self.n_unit, self.iref_units), ["DREF", "NG", "VSS", "VSS"], "I_REF sink");
        s.mos("PBIAS", &units(&self.unit, self.ibias_units), ["IBIAS", "PG", "VDD", "VDD"], "IBIAS source");
        s.mos("PBUF", &units(&self.unit, self.ibuf_units), ["IBUF2", "PG", "VDD", "VDD"], "IBUF2 source");
        s.mos("NCSW", &units(&self.cascode, self.isw_units), ["ISW", "NC", "DSW", "VSS"], "cascode of the I_SW sink");
        s.mos("NSW", &units(&self.n_unit, self.isw_units), ["DSW", "NG", "VSS", "VSS"], "I_SW sink");

        self.draw_startup(&mut s);
        Ok(s.done()?)
    }

    fn draw_startup(&self, s: &mut Schematic) {
        let st = &self.startup;
        s.mos("SENSE", &units(&self.unit, st.sense_units), ["RUN", "PG", "VDD", "VDD"], "pulls RUN up once the reference runs");
        s.mos("HOLD", &st.hold, ["RUN", "KICK", "VSS", "VSS"], "holds RUN low while KICK is high");
        s.mos("INVN", &st.inverter_n, ["KICK", "RUN", "VSS", "VSS"], "KICK = not RUN");
        s.mos("INVP", &st.inverter_p, ["KICK", "RUN", "VDD", "VDD"], "KICK = not RUN");
        s.mos("KICK", &st.kick, ["PG", "KICK", "NG", "VSS"], "start current from P1 into N1");
        // RUN starts low and KICK high on a rising supply, so the start-up fires whatever the ramp
        s.mos("CRUN", &st.run_cap, ["VSS", "RUN", "VSS", "VSS"], "RUN to VSS");
        s.mos("CKICK", &st.kick_cap, ["VDD", "KICK", "VDD", "VDD"], "KICK to VDD");

        // The FC trim's gate line carries some 10 pF of bank gates, which I_REF alone slews in
        // microseconds, so it is held low while the reference starts and then settles from below.
        s.mos("KREF", &st.trim_pull, ["IREF", "KICK", "VSS", "VSS"], "pulls the trim's gate line low while KICK is high");
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;
    use crate::gallery::constant_gm;

    fn device<'a>(cell: &'a Cell, name: &str) -> &'a Device {
        cell.netlist.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("{} has no {name}", cell.name))
    }

    #[test]
    fn design_currents_at_tt() {
        let [iref, ibias, ibuf, isw] = constant_gm().outputs();
        assert!((iref - 2.5e-6).abs() < 1e-12, "{iref}");
        assert!((ibias - 1.0e-6).abs() < 1e-12, "{ibias}");
        assert!((ibuf - 2.0e-6).abs() < 1e-12, "{ibuf}");
        assert!((isw - 7.5e-6).abs() < 1e-12, "{isw}");
    }

    #[test]
    fn the_gm_pair_is_pmos_with_r_b_under_the_wide_side() {
        let bias = constant_gm();
        let cell = bias.build(&Tech::sg13g2()).unwrap();
        assert_eq!(cell.netlist.ports, PORTS);
        let (p1, p2) = (device(&cell, "XP1"), device(&cell, "XP2"));
        assert_eq!(p1.nets, ["PG", "PG", "VDD", "VDD"]);
        assert_eq!(p2.nets, ["NC", "PG", "SB", "SB"]);
        let width = |d: &Device| d.params[0].1.clone();
        assert_eq!(width(p1), "10u");
        assert_eq!(width(p2), "40u");
        let bars: Vec<&Device> = cell.netlist.devices.iter().filter(|d| d.model == "rppd" && !d.name.contains("DUM")).collect();
        assert_eq!(bars.len(), bias.r_b.segments);
        assert_eq!(bars[0].nets[0], "VDD");
        assert_eq!(bars.last().unwrap().nets[1], "SB");
    }

    #[test]
    fn every_nmos_leg_is_cascoded_from_nc() {
        let cell = constant_gm().build(&Tech::sg13g2()).unwrap();
        assert_eq!(device(&cell, "XNC1").nets, ["NC", "NC", "NG", "VSS"]);
        assert_eq!(device(&cell, "XN1").nets, ["NG", "NG", "VSS", "VSS"]);
        assert_eq!(device(&cell, "XNC2").nets, ["PG", "NC", "D2", "VSS"]);
        assert_eq!(device(&cell, "XN2").nets, ["D2", "NG", "VSS", "VSS"]);
        assert_eq!(device(&cell, "XNCREF").nets, ["IREF", "NC", "DREF", "VSS"]);
        assert_eq!(device(&cell, "XNREF").nets, ["DREF", "NG", "VSS", "VSS"]);
        assert_eq!(device(&cell, "XNCSW").nets, ["ISW", "NC", "DSW", "VSS"]);
        assert_eq!(device(&cell, "XNSW").nets, ["DSW", "NG", "VSS", "VSS"]);
    }

    #[test]
    fn start_up_joins_the_two_diodes_and_is_gated_by_kick() {
        let cell = constant_gm().build(&Tech::sg13g2()).unwrap();
        assert_eq!(device(&cell, "XKICK").nets, ["PG", "KICK", "NG", "VSS"]);
        assert_eq!(device(&cell, "XSENSE").nets[..2], ["RUN", "PG"]);
        assert_eq!(device(&cell, "XHOLD").nets[..2], ["RUN", "KICK"]);
        assert_eq!(device(&cell, "XINVN").nets[..2], ["KICK", "RUN"]);
        assert_eq!(device(&cell, "XINVP").nets[..2], ["KICK", "RUN"]);
    }

    #[test]
    fn bad_parts_are_clear_errors() {
        let tech = Tech::sg13g2();
        let mut b = constant_gm();
        b.unit = b.n_unit;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the reference unit must be PMOS");
        let mut b = constant_gm();
        b.ratio = 1;
        assert!(b.build(&tech).unwrap_err().to_string().contains("ratio is 1"));
        let mut b = constant_gm();
        b.iref_units = 0;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the IREF sink's unit count must be at least 1");
        let mut b = constant_gm();
        b.unit_current = f64::NAN;
        assert!(b.build(&tech).unwrap_err().to_string().contains("positive number"));
        let mut b = constant_gm();
        b.cascode = b.unit;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the NMOS cascode must be NMOS");
        let mut b = constant_gm();
        b.startup.kick = b.startup.inverter_p;
        assert_eq!(b.build(&tech).unwrap_err().to_string(), "the start-up kick must be NMOS");
    }
}
