use crate::cell::{valid_name, Cell};
use crate::prim::mos::{Mos, MosError, MosKind, MIN_FINGER_W};
use crate::tech::Tech;
use crate::vco::schematic::Schematic;
use std::fmt;

pub const NAME: &str = "fc_trim";
pub const PORTS: [&str; 9] = ["VDD", "VSS", "IREF", "FC0", "FC1", "FC2", "FC3", "ITAIL", "IBUF"];

/// The code at which ITAIL equals I_REF.
pub const NOMINAL_CODE: u32 = 8;

/// Largest step ratio the generator takes.
const STEP_LIMIT: f64 = 1.1;

#[derive(Debug, Clone, PartialEq)]
pub enum FcError {
    Step(f64),
    Zero(&'static str),
    Kind { part: &'static str, want: MosKind },
    Narrow { part: String, width: i64 },
    Mos { part: String, err: MosError },
    Offset { offset: i64, l: i64 },
    BadName(String),
}

impl fmt::Display for FcError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            FcError::Step(r) => write!(f, "the step ratio must lie above 1 and at most {STEP_LIMIT}, got {r}"),
            FcError::Zero(what) => write!(f, "{what} must be at least 1"),
            FcError::Kind { part, want } => write!(f, "the {part} must be {}", if *want == MosKind::N { "NMOS" } else { "PMOS" }),
            FcError::Narrow { part, width } => {
                write!(f, "{part} comes out {width} nm wide, less than one finger of {MIN_FINGER_W} nm")
            }
            FcError::Mos { part, err } => write!(f, "{part}: {err}"),
            FcError::Offset { offset, l } => write!(f, "the length offset {offset} nm must lie from 0 up to the bank length {l} nm"),
            FcError::BadName(n) => write!(f, "'{n}' is not a valid cell name"),
        }
    }
}

impl std::error::Error for FcError {}

/// One bank part as drawn: whole fingers of the trim's finger width and a length of its own.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Part {
    pub fingers: i64,
    pub l: i64,
}

/// One bank: the fixed part and three switched segments.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bank {
    pub fixed: Part,
    pub segments: [Part; 3],
}

impl Bank {
    /// Effective W/L of the fixed part and of the segments `on` selects, every finger `finger_w`
    /// wide and every length short by `length_offset`.
    pub fn squares(&self, finger_w: i64, length_offset: i64, on: &[usize]) -> f64 {
        let sq = |p: &Part| (p.fingers * finger_w) as f64 / (p.l - length_offset) as f64;
        sq(&self.fixed) + on.iter().map(|&k| sq(&self.segments[k])).sum::<f64>()
    }
}

/// Thermometer level of a 2-bit code: how many of t1 = x0 | x1, t2 = x1, t3 = x0 & x1 are high.
pub fn thermometer(two_bits: u32) -> usize {
    (two_bits & 3) as usize
}

/// The centre trim FC[3:0]: a PMOS mirror from a diode bank on IREF to a tail bank and a buffer
/// bank, I_T = I_REF W_out(a) / W_in(b) with a = FC[3:2] and b = FC[1:0] (W standing for W/L):
/// a fine step r from one code to the next within a value of a, a coarse step c from 4a + 3 to
/// 4a + 4, and I_T = I_REF at code 8. The input bank is on in full at b = 0 and each step of b turns one of its
/// segments off; each step of a turns one segment of the output banks on. The buffer bank is
/// `buffer_ratio` copies of the tail bank's devices on the same gates, so the two outputs track.
///
/// | port | |
/// |---|---|
/// | VDD, VSS | supply |
/// | IREF | the input bank's diode node; the bias sinks I_REF from it |
/// | FC0 .. FC3 | the code, logic levels (FC3 the MSB) |
/// | ITAIL | sources I_T(code) into the translinear cell's tail |
/// | IBUF | sources `buffer_ratio` I_T(code) into the buffer tails' diode |
#[derive(Clone, Debug)]
pub struct FcTrim {
    /// Current ratio of one code to the next within a value of a (the fine steps).
    pub step: f64,
    /// Current ratio from code 4a + 3 to 4a + 4, where the output bank gains a segment and the input
    /// bank regains three. Those segments are larger, so their mismatch moves this step about three
    /// times as far as a fine step, and it is drawn smaller by that much.
    pub coarse_step: f64,
    /// The input bank's W/L at b = 0 as a width at the least length `l`, nm.
    pub input_w: i64,
    /// The least length of a bank device.
    pub l: i64,
    /// Every bank finger has this one width, and a part's W/L is set by its length. Fingers of
    /// different widths carry different currents a micron (0.3 um fingers 10 % apart moved the
    /// coarse steps by up to 0.2 points at ff_cold), while l of 10 um and more keeps I in 1 / L.
    pub finger_w: i64,
    /// The length that a device's current does not see (I in W / (L - offset)). The input segments
    /// are three times as long as the fixed part, and without it they carried about 1.2 % less
    /// than their W/L, which made the fine steps 0.02 points short and the coarse steps 0.05 long
    /// at every corner.
    pub length_offset: i64,
    pub buffer_ratio: usize,
    pub gate_n: Mos, // transmission gate, NMOS side
    pub gate_p: Mos, // transmission gate, PMOS side
    pub pull_up: Mos,
    pub logic_n: Mos,
    pub logic_p: Mos,
}

impl FcTrim {
    fn check(&self) -> Result<(), FcError> {
        for step in [self.step, self.coarse_step] {
            if !(step.is_finite() && step > 1.0 && step <= STEP_LIMIT) {
                return Err(FcError::Step(step));
            }
        }
        if self.buffer_ratio == 0 {
            return Err(FcError::Zero("the buffer ratio"));
        }
        for (what, v) in [("the input width", self.input_w), ("the bank length", self.l), ("the finger width", self.finger_w)] {
            if v < 1 {
                return Err(FcError::Zero(what));
            }
        }
        if self.length_offset < 0 || self.length_offset >= self.l {
            return Err(FcError::Offset { offset: self.length_offset, l: self.l });
        }
        if self.finger_w < MIN_FINGER_W {
            return Err(FcError::Narrow { part: "the bank finger".to_string(), width: self.finger_w });
        }
        for (part, m, want) in [
            ("transmission gate's NMOS", &self.gate_n, MosKind::N),
            ("transmission gate's PMOS", &self.gate_p, MosKind::P),
            ("pull-up", &self.pull_up, MosKind::P),
            ("logic NMOS", &self.logic_n, MosKind::N),
            ("logic PMOS", &self.logic_p, MosKind::P),
        ] {
            if m.kind != want {
                return Err(FcError::Kind { part, want });
            }
        }
        Ok(())
    }

    /// Designed W/L of each part as a width at length `l` (nm), fixed part first: input
    /// W_in(b) = W0 r^-b, output W_out(a) = W0 (c r^3)^(a - 2) with c the coarse step.
    pub fn designed(&self) -> Result<([f64; 4], [f64; 4]), FcError> {
        self.check()?;
        let (w0, r) = (self.input_w as f64, self.step);
        let per_a = self.coarse_step * r.powi(3);
        let input = |b: i32| w0 * r.powi(-b);
        let output = |a: i32| w0 * per_a.powi(a - (NOMINAL_CODE / 4) as i32);
        Ok((
            [input(3), input(0) - input(1), input(1) - input(2), input(2) - input(3)],
            [output(0), output(1) - output(0), output(2) - output(1), output(3) - output(2)],
        ))
    }

    /// A part of designed width `width` at length `l`: the fewest whole fingers that keep its
    /// length at `l` or more, and the length on the grid that gives its effective W/L.
    fn part(&self, name: &str, width: f64, grid: i64) -> Result<Part, FcError> {
        if !(width >= 1.0) {
            return Err(FcError::Narrow { part: name.to_string(), width: width as i64 });
        }
        let fingers = (width / self.finger_w as f64).ceil().max(1.0) as i64;
        let offset = self.length_offset as f64;
        let l = offset + (fingers * self.finger_w) as f64 * (self.l as f64 - offset) / width;
        Ok(Part { fingers, l: (l / grid as f64).round() as i64 * grid })
    }

    /// The banks as drawn.
    pub fn banks(&self, tech: &Tech) -> Result<(Bank, Bank), FcError> {
        let (input, output) = self.designed()?;
        let grid = tech.rules.grid;
        let bank = |side: &str, w: [f64; 4]| -> Result<Bank, FcError> {
            Ok(Bank {
                fixed: self.part(&format!("the {side} bank's fixed part"), w[0], grid)?,
                segments: [
                    self.part(&format!("{side} segment 1"), w[1], grid)?,
                    self.part(&format!("{side} segment 2"), w[2], grid)?,
                    self.part(&format!("{side} segment 3"), w[3], grid)?,
                ],
            })
        };
        Ok((bank("input", input)?, bank("output", output)?))
    }

    /// I_T(code) / I_REF from the drawn banks.
    pub fn drawn_ratio(&self, code: u32, tech: &Tech) -> Result<f64, FcError> {
        let (input, output) = self.banks(tech)?;
        let (a, b) = (thermometer(code >> 2), thermometer(code));
        // the input bank loses a segment where the output bank gains one
        let input_on: Vec<usize> = (b..3).collect();
        let output_on: Vec<usize> = (0..a).collect();
        let squares = |bank: &Bank, on: &[usize]| bank.squares(self.finger_w, self.length_offset, on);
        Ok(squares(&output, &output_on) / squares(&input, &input_on))
    }

    fn mos(&self, name: &str, part: &Part) -> Result<Mos, FcError> {
        Mos::new(MosKind::P, part.fingers * self.finger_w, part.l, part.fingers).map_err(|err| FcError::Mos { part: name.to_string(), err })
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell, FcError> {
        if !valid_name(name) {
            return Err(FcError::BadName(name.to_string()));
        }
        let (input, output) = self.banks(tech)?;
        let mut s = Schematic::new(name, &PORTS, tech);

        // DECODERS
        s.decoder("B", "FC0", "FC1", self);
        s.decoder("A", "FC2", "FC3", self);

        // INPUT BANK
        s.mos("IN_F", &self.mos("the input bank's fixed part", &input.fixed)?, ["IREF", "IREF", "VDD", "VDD"], "input bank, fixed part");
        for seg in 1..=3 {
            let gate = format!("GIN{seg}");
            let mos = self.mos(&format!("input segment {seg}"), &input.segments[seg - 1])?;
            s.mos(&format!("IN_S{seg}"), &mos, ["IREF", &gate, "VDD", "VDD"], &format!("input segment {seg}, off from b = {seg}"));
            s.switch(&format!("IN{seg}"), &gate, &format!("BT{seg}B"), &format!("BT{seg}"), self);
        }

        // OUTPUT BANKS
        let fixed = self.mos("the output bank's fixed part", &output.fixed)?;
        let segments: Vec<Mos> =
            (1..=3).map(|seg| self.mos(&format!("output segment {seg}"), &output.segments[seg - 1])).collect::<Result<_, _>>()?;
        let copies = std::iter::once(("TL".to_string(), "ITAIL")).chain((1..=self.buffer_ratio).map(|c| (format!("BF{c}"), "IBUF")));
        for (prefix, drain) in copies {
            s.mos(&format!("{prefix}_F"), &fixed, [drain, "IREF", "VDD", "VDD"], &format!("{drain} bank, fixed part"));
            for seg in 1..=3 {
                let gate = format!("GOUT{seg}");
                s.mos(&format!("{prefix}_S{seg}"), &segments[seg - 1], [drain, &gate, "VDD", "VDD"], &format!("{drain} segment {seg}, on from a = {seg}"));
            }
        }
        for seg in 1..=3 {
            s.switch(&format!("OUT{seg}"), &format!("GOUT{seg}"), &format!("AT{seg}"), &format!("AT{seg}B"), self);
        }
        Ok(s.cell)
    }
}

trait TrimLogic {
    fn inverter(&mut self, name: &str, input: &str, output: &str, fc: &FcTrim);
    fn decoder(&mut self, t: &str, x0: &str, x1: &str, fc: &FcTrim);
    fn switch(&mut self, name: &str, gate: &str, on: &str, off: &str, fc: &FcTrim);
}

impl TrimLogic for Schematic<'_> {
    fn inverter(&mut self, name: &str, input: &str, output: &str, fc: &FcTrim) {
        self.mos(&format!("{name}P"), &fc.logic_p, [output, input, "VDD", "VDD"], "inverter");
        self.mos(&format!("{name}N"), &fc.logic_n, [output, input, "VSS", "VSS"], "inverter");
    }

    /// Thermometer of two bits: T1 = x0 | x1, T2 = x1, T3 = x0 & x1, each with its complement.
    fn decoder(&mut self, t: &str, x0: &str, x1: &str, fc: &FcTrim) {
        let net = |k: u32, bar: bool| format!("{t}T{k}{}", if bar { "B" } else { "" });
        let (n1, p3) = (format!("{t}NOR"), format!("{t}NAND"));

        self.mos(&format!("{t}NORP0"), &fc.logic_p, [&n1, x0, "VDD", "VDD"], "NOR, series PMOS");
        self.mos(&format!("{t}NORP1"), &fc.logic_p, [&net(1, true), x1, &n1, "VDD"], "NOR, series PMOS");
        self.mos(&format!("{t}NORN0"), &fc.logic_n, [&net(1, true), x0, "VSS", "VSS"], "NOR");
        self.mos(&format!("{t}NORN1"), &fc.logic_n, [&net(1, true), x1, "VSS", "VSS"], "NOR");
        self.inverter(&format!("{t}INV1"), &net(1, true), &net(1, false), fc);

        self.inverter(&format!("{t}INV2B"), x1, &net(2, true), fc);
        self.inverter(&format!("{t}INV2"), &net(2, true), &net(2, false), fc);

        self.mos(&format!("{t}NANDP0"), &fc.logic_p, [&net(3, true), x0, "VDD", "VDD"], "NAND");
        self.mos(&format!("{t}NANDP1"), &fc.logic_p, [&net(3, true), x1, "VDD", "VDD"], "NAND");
        self.mos(&format!("{t}NANDN0"), &fc.logic_n, [&net(3, true), x0, &p3, "VSS"], "NAND, series NMOS");
        self.mos(&format!("{t}NANDN1"), &fc.logic_n, [&p3, x1, "VSS", "VSS"], "NAND, series NMOS");
        self.inverter(&format!("{t}INV3"), &net(3, true), &net(3, false), fc);
    }

    /// A segment's gate to IREF through a transmission gate while `on` is high, else to VDD.
    fn switch(&mut self, name: &str, gate: &str, on: &str, off: &str, fc: &FcTrim) {
        self.mos(&format!("TGN{name}"), &fc.gate_n, [gate, on, "IREF", "VSS"], "transmission gate, NMOS");
        self.mos(&format!("TGP{name}"), &fc.gate_p, [gate, off, "IREF", "VDD"], "transmission gate, PMOS");
        self.mos(&format!("PU{name}"), &fc.pull_up, [gate, on, "VDD", "VDD"], "holds an off segment's gate at VDD");
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;
    use crate::gallery::fc_trim;

    /// How far a step can move when every part's length is rounded to the grid: each part's W/L by
    /// up to half a grid step over its effective length, a code's ratio by twice that, a step by
    /// four times.
    fn step_rounding(fc: &FcTrim, tech: &Tech) -> f64 {
        let (input, output) = fc.banks(tech).unwrap();
        let shortest = [input.fixed, output.fixed].iter().chain(&input.segments).chain(&output.segments).map(|p| p.l).min().unwrap();
        4.0 * 0.5 * tech.rules.grid as f64 / (shortest - fc.length_offset) as f64
    }

    #[test]
    fn drawn_banks_step_by_the_designed_ratios() {
        let tech = Tech::sg13g2();
        let fc = fc_trim();
        let tolerance = step_rounding(&fc, &tech);
        assert!(tolerance < 1.1e-3, "{tolerance}");
        for code in 0..15 {
            let step = fc.drawn_ratio(code + 1, &tech).unwrap() / fc.drawn_ratio(code, &tech).unwrap();
            let designed = if code % 4 == 3 { fc.coarse_step } else { fc.step };
            assert!((step / designed - 1.0).abs() < tolerance, "code {code}: {step} against {designed}");
            // the lengths land far closer than the bound
            assert!((step / designed - 1.0).abs() < 2e-5, "code {code}: {step} against {designed}");
        }
        assert!((fc.drawn_ratio(NOMINAL_CODE, &tech).unwrap() - 1.0).abs() < tolerance);
        let range = fc.drawn_ratio(15, &tech).unwrap() / fc.drawn_ratio(0, &tech).unwrap();
        assert!((range / (fc.step.powi(12) * fc.coarse_step.powi(3)) - 1.0).abs() < tolerance);
    }

    #[test]
    fn every_bank_finger_has_one_width_and_no_part_is_shorter_than_l() {
        let fc = fc_trim();
        let cell = fc.build(NAME, &Tech::sg13g2()).unwrap();
        let banks: Vec<&Device> = cell.netlist.devices.iter().filter(|d| d.name.contains("_F") || d.name.contains("_S")).collect();
        assert_eq!(banks.len(), 4 + 4 * (1 + fc.buffer_ratio));
        for d in banks {
            let param = |k: &str| crate::prim::mos::parse_um(&d.params.iter().find(|(n, _)| n == k).unwrap().1).unwrap();
            let ng: i64 = d.params.iter().find(|(n, _)| n == "ng").unwrap().1.parse().unwrap();
            assert_eq!(param("w"), ng * fc.finger_w, "{}", d.name);
            assert!(param("l") >= fc.l, "{}", d.name);
            assert_eq!((d.nets[2].as_str(), d.nets[3].as_str()), ("VDD", "VDD"), "{}", d.name);
        }
    }

    #[test]
    fn both_outputs_share_the_gates_and_the_buffer_is_whole_copies() {
        let fc = fc_trim();
        let cell = fc.build(NAME, &Tech::sg13g2()).unwrap();
        let on = |drain: &str| {
            let mut v: Vec<(String, Vec<(String, String)>)> =
                cell.netlist.devices.iter().filter(|d| d.nets[0] == drain && d.name.contains('_')).map(|d| (d.nets[1].clone(), d.params.clone())).collect();
            v.sort();
            v
        };
        let (tail, buffer) = (on("ITAIL"), on("IBUF"));
        assert_eq!(tail.len(), 4);
        let mut copies: Vec<_> = tail.iter().flat_map(|t| std::iter::repeat(t.clone()).take(fc.buffer_ratio)).collect();
        copies.sort();
        assert_eq!(buffer, copies);
        assert_eq!(cell.netlist.ports, PORTS);
    }

    #[test]
    fn off_segments_go_to_vdd_and_on_segments_to_iref() {
        let cell = fc_trim().build(NAME, &Tech::sg13g2()).unwrap();
        let dev = |n: &str| cell.netlist.devices.iter().find(|d| d.name == n).unwrap_or_else(|| panic!("no {n}"));
        for (side, on, off) in [("IN", "BT{k}B", "BT{k}"), ("OUT", "AT{k}", "AT{k}B")] {
            for k in 1..=3 {
                let (on, off) = (on.replace("{k}", &k.to_string()), off.replace("{k}", &k.to_string()));
                let gate = if side == "IN" { format!("GIN{k}") } else { format!("GOUT{k}") };
                assert_eq!(dev(&format!("XTGN{side}{k}")).nets, [gate.as_str(), &on, "IREF", "VSS"]);
                assert_eq!(dev(&format!("XTGP{side}{k}")).nets, [gate.as_str(), &off, "IREF", "VDD"]);
                assert_eq!(dev(&format!("XPU{side}{k}")).nets, [gate.as_str(), &on, "VDD", "VDD"]);
            }
        }
    }

    #[test]
    fn thermometer_counts_the_lines_high() {
        for (bits, level) in [(0, 0), (1, 1), (2, 2), (3, 3), (0b1110, 2)] {
            assert_eq!(thermometer(bits), level);
        }
    }

    #[test]
    fn bad_ratios_and_widths_are_clear_errors() {
        let tech = Tech::sg13g2();
        for r in [1.0, 0.98, f64::NAN, 1.2] {
            let mut fc = fc_trim();
            fc.step = r;
            let err = fc.build(NAME, &tech).unwrap_err();
            assert!(matches!(err, FcError::Step(_)), "{r}: {err}");
            assert!(err.to_string().starts_with("the step ratio must lie above 1"), "{err}");
        }
        let mut fc = fc_trim();
        fc.coarse_step = 1.0;
        assert_eq!(fc.build(NAME, &tech).unwrap_err().to_string(), "the step ratio must lie above 1 and at most 1.1, got 1");
        let mut fc = fc_trim();
        fc.input_w = 0;
        assert_eq!(fc.build(NAME, &tech).unwrap_err().to_string(), "the input width must be at least 1");
        let mut fc = fc_trim();
        fc.finger_w = 0;
        assert_eq!(fc.build(NAME, &tech).unwrap_err().to_string(), "the finger width must be at least 1");
        let mut fc = fc_trim();
        fc.buffer_ratio = 0;
        assert_eq!(fc.build(NAME, &tech).unwrap_err().to_string(), "the buffer ratio must be at least 1");
        let mut fc = fc_trim();
        fc.length_offset = fc.l;
        assert!(fc.build(NAME, &tech).unwrap_err().to_string().contains("length offset"));
        let mut fc = fc_trim();
        fc.input_w = 50;
        assert!(fc.build(NAME, &tech).unwrap_err().to_string().contains("input segment 1"));
        let mut fc = fc_trim();
        fc.pull_up = fc.logic_n;
        assert_eq!(fc.build(NAME, &tech).unwrap_err().to_string(), "the pull-up must be PMOS");
        assert_eq!(fc_trim().build("1fc", &tech).unwrap_err(), FcError::BadName("1fc".to_string()));
    }
}
