use crate::cell::Cell;
use crate::prim::{CcPair, CcPattern, GuardedPair, Mirror, Mos, MosKind, PairDevice, RppdString, TiedMos, TranslinearCell, UnitArray};
use crate::tech::Tech;
use crate::vco::{BiasChain, Cmim, ConstantGm, ControlPath, Converter, CurrentReference, FcTrim, Inverter, LoopAmp, NodeCap, OutputBuffer, Preamp, ReplicaStage, Ring, RingBuffer, RingStage, StartUp, SwingBias, TailMirror, Vco};

/// The block's translinear cell, the gallery cell quad. Units of w 16 um and l 1 um give each quad
/// device 48 to 64 um2 of gate for lambda's mismatch. A step of lambda is 8 unit fingers in series,
/// 1/48 of Q5B: lambda = (24 + LAM) / 48, 0.500 to 0.8125, 2/3 at LAM = 8. The lift is 12 rppd bars of
/// w 0.5 um and l 24 um, about 150 kohm at tt, 0.30 V at the diodes' nominal sum of 2 uA.
pub fn translinear_cell() -> TranslinearCell {
    let p = |w, l, ng| Mos::new(MosKind::P, w, l, ng).expect("a legal PMOS size");
    let n = |w, l, ng| Mos::new(MosKind::N, w, l, ng).expect("a legal NMOS size");
    TranslinearCell {
        unit: p(16_000, 1000, 1),
        diode_units: 4,
        a_units: 3,
        b_units: 6,
        lsb_series: 8,
        fixed_segments: 0,
        gate_n: n(500, 500, 1),
        gate_p: p(500, 500, 1),
        pull_up: p(500, 500, 1),
        inverter_n: n(500, 130, 1),
        inverter_p: p(1000, 130, 1),
        lift: RppdString::new(12, 500, 24_000).expect("the lift is a legal string"),
    }
}

/// Unit device of the gallery mirror: PMOS, w 2 um, l 1 um, two fingers. It is not sized for matching.
/// At 5 uA a unit the 1 : 4 ratio has a mismatch sigma of 1.56 % at tt (40 samples,
/// benches/study/mirror_p_samples.sp); a sigma of 0.5 % needs about 16 um2 of gate, not 2 um2, by
/// Pelgrom's law. The ratio is 4 only where OUT's VSD equals the diode's VSG and moves by about 7 %
/// per volt of OUT, within 1 % for OUT 0.45 to 0.70 V at tt (benches/study/mirror_p_sweep.sp).
pub fn mirror_unit() -> Mos {
    Mos::new(MosKind::P, 2000, 1000, 2).expect("the mirror unit is a legal size")
}

/// The gallery mirror: 1 : 4, plain (no cascode); the order is B B A B B.
pub fn gallery_mirror() -> Mirror {
    Mirror { unit: mirror_unit(), m: 1, n: 4, cascode: false }
}

pub fn gallery_array() -> UnitArray {
    UnitArray {
        unit: Mos::new(MosKind::N, 1000, 500, 1).expect("legal size"),
        n: 8,
        gate_strap: true,
        source_strap: true,
    }
}

/// The gallery's common-centroid pair: two NMOS devices of 2 units each, unit w 2 um, l 0.5 um, ng 2,
/// in a p+ guard ring.
pub fn gallery_ccpair(pattern: CcPattern) -> CcPair {
    let device = PairDevice { unit: Mos::new(MosKind::N, 2000, 500, 2).expect("legal size"), units: 2 };
    CcPair { a: device, b: device, pattern }
}

/// The gallery resistor string: 8 segments of w 1 um, l 5 um, each about 1.36 kohm at tt
/// (260 ohm/sq, cornerRES.lib res_typ), so the string is about 10.9 kohm from A to B.
pub fn gallery_rppd_string() -> RppdString {
    RppdString::new(8, 1000, 5000).expect("the gallery string is a legal size")
}

/// The control path at its design sizes (doc/ctl.md). The I0 source unit is w 4 um, l 4 um a
/// finger: two fingers for I0, five for Q5's 2.5 I0. R, R_x and the lift are bars of w 0.5 um,
/// l 24 um (about 12.5 kohm at tt): 19, 48 and 12 bars, so I0 = 0.6 V / R_x is about 1.0 uA, v spans
/// 0.5 +- 0.316 and the lift is 0.30 V.
pub fn control_path() -> ControlPath {
    let p = |w, l, ng| Mos::new(MosKind::P, w, l, ng).expect("a legal PMOS size");
    let n = |w, l, ng| Mos::new(MosKind::N, w, l, ng).expect("a legal NMOS size");
    let bar = |count| RppdString::new(count, 500, 24_000).expect("a legal rppd string");
    let zero = RppdString::new(1, 500, 96_000).expect("a legal rppd bar");
    let miller = Cmim { w: 26_000, l: 26_000 };
    ControlPath {
        bias: BiasChain { diode: n(4000, 2000, 1), p_diode: p(4000, 4000, 1), cascode_diode: n(1000, 8000, 1), tail_cascode_diode: n(1000, 24_000, 1) },
        reference: CurrentReference {
            pair: n(4000, 4000, 1),
            load: p(2000, 4000, 1),
            tail: n(2000, 2000, 1),
            source: p(8000, 4000, 2),
            r_x: bar(48),
            miller,
            zero: zero.clone(),
        },
        converter: Converter {
            amp: LoopAmp {
                follower: n(2000, 2000, 1),
                follower_sink: n(2000, 2000, 1),
                pair: p(8000, 4000, 1),
                load: n(8000, 4000, 1),
                tail: p(2000, 4000, 1),
            },
            source: p(8000, 4000, 2),
            sink: n(1500, 4000, 1),
            cascode: n(10_000, 2000, 1),
            r: bar(19),
            miller,
            zero,
        },
        quad: translinear_cell(),
        q5_tail: p(20_000, 4000, 5),
        mirror: TailMirror { unit: n(4000, 8000, 1), ratio: 4, stages: 4, cascode: n(4_000, 500, 2) },
        replica: ReplicaStage { pair: stage_pair(), load: p(1000, 500, 1), loads: 4 },
    }
}

/// The centre trim at its design sizes (doc/fc_trim.md). Every bank device has l 10 um, so that
/// W/L is 2 at the nominal code and the tail output keeps its saturation at 0.3 V.
pub fn fc_trim() -> FcTrim {
    let p = |w, l, ng| Mos::new(MosKind::P, w, l, ng).expect("a legal PMOS size");
    let n = |w, l, ng| Mos::new(MosKind::N, w, l, ng).expect("a legal NMOS size");
    FcTrim {
        step: 1.0166,
        coarse_step: 1.0155,
        input_w: 20_000,
        l: 10_000,
        finger_w: 1000,
        length_offset: 190,
        buffer_ratio: 4,
        gate_n: n(500, 500, 1),
        gate_p: p(500, 500, 1),
        pull_up: p(500, 500, 1),
        logic_n: n(500, 130, 1),
        logic_p: p(1000, 130, 1),
    }
}

/// The block's constant-gm reference (doc/bias.md). The unit PMOS is w 2 um, l 1 um at 0.5 uA: P1
/// has 5 units, P2 20 (ratio 4), and R_B is 2 rppd bars of w 0.5 um, l 24 um (24.7 kohm at tt), the
/// control path's bar. The NMOS mirror is w 2 um, l 4 um under cascodes of w 2 um, l 2 um.
/// I_REF 2.5 uA, IBIAS 1 uA, IBUF2 2 uA and I_SW 7.5 uA at tt.
pub fn constant_gm() -> ConstantGm {
    let p = |w, l, ng| Mos::new(MosKind::P, w, l, ng).expect("a legal PMOS size");
    let n = |w, l, ng| Mos::new(MosKind::N, w, l, ng).expect("a legal NMOS size");
    ConstantGm {
        unit: p(2000, 1000, 1),
        unit_current: 0.5e-6,
        diode_units: 5,
        ratio: 4,
        r_b: RppdString::new(2, 500, 24_000).expect("a legal rppd string"),
        n_unit: n(2000, 4000, 1),
        n_units: 2,
        cascode: n(2000, 2000, 1),
        iref_units: 2,
        ibias_units: 2,
        ibuf_units: 4,
        isw_units: 6,
        startup: StartUp {
            sense_units: 5,
            hold: n(150, 20_000, 1),
            kick: n(150, 40_000, 1),
            inverter_n: n(500, 500, 1),
            inverter_p: p(500, 500, 1),
            run_cap: n(2000, 2000, 1),
            kick_cap: p(2000, 2000, 1),
            trim_pull: n(500, 1000, 1),
        },
    }
}

/// The output buffer (doc/outbuf.md): a 10 uA tail from IBUF2's 2 uA, a pair of w 4 um, l 0.25 um,
/// and inverters tapered to drive cout.
pub fn output_buffer() -> OutputBuffer {
    let p = |w, l, ng| Mos::new(MosKind::P, w, l, ng).expect("a legal PMOS size");
    let n = |w, l, ng| Mos::new(MosKind::N, w, l, ng).expect("a legal NMOS size");
    let inverter = |wn, wp| Inverter { n: n(wn, 130, 1), p: p(wp, 130, 1) };
    OutputBuffer {
        bias_diode: n(2000, 1000, 1),
        preamp: Preamp { pair: n(2000, 500, 1), tail_units: 5, load: RppdString::new(4, 500, 24_000).expect("a legal rppd size") },
        tail_units: 5,
        pair: n(4000, 250, 2),
        load: p(2000, 500, 1),
        n_mirror: n(1000, 500, 1),
        first: inverter(500, 1000),
        latch: inverter(300, 600),
        second: inverter(1000, 2000),
        driver: inverter(2500, 5000),
    }
}

/// The ring stage's early and late pairs, which the control path's replica stages copy. Two fingers
/// keep the ring's swing at ff_cold under mismatch (doc/ring.md).
pub fn stage_pair() -> Mos {
    Mos::new(MosKind::N, 4000, 130, 2).expect("a legal NMOS size")
}

/// The interpolating ring at its design sizes (doc/ring.md): 10 uA a stage and 10 uA a buffer give
/// 155 MHz at x = 0.40 at tt with t_min about 2 t_int. The buffers' node capacitance sets t_int.
pub fn ring() -> Ring {
    let p = |w, l| Mos::new(MosKind::P, w, l, 1).expect("a legal PMOS size");
    let n = |w, l| Mos::new(MosKind::N, w, l, 1).expect("a legal NMOS size");
    let load = p(700, 500);
    Ring {
        stage: RingStage { pair: stage_pair(), load, cap: NodeCap { gate: n(2400, 800), junction: n(6000, 130) } },
        buffer: RingBuffer { pair: n(1000, 130), load, tail: n(4000, 2000), cap: NodeCap { gate: n(600, 800), junction: n(2000, 130) } },
        stages: 4,
        bias_diode: n(4000, 2000),
        swing: SwingBias {
            resistor: RppdString::new(3, 500, 24_000).expect("a legal rppd string"),
            amp: LoopAmp { follower: n(2000, 500), follower_sink: n(2000, 2000), pair: p(4000, 1000), load: n(2000, 4000), tail: p(2000, 1000) },
            feed: n(2000, 2000),
            p_diode: p(2000, 1000),
            decap: p(10_000, 5000),
        },
    }
}

/// The block: every part above, joined.
pub fn vco() -> Vco {
    Vco { control: control_path(), trim: fc_trim(), ring: ring(), bias: constant_gm(), buffer: output_buffer() }
}

/// Cells with a netlist and no layout yet: each is one schematic file of its own subcircuits,
/// leaves first, written to build/spice/NAME.spice only.
pub fn schematic_cells(tech: &Tech) -> Result<Vec<(String, Vec<Cell>)>, Box<dyn std::error::Error>> {
    Ok(vec![
        (crate::vco::control::TOP.to_string(), control_path().cells(tech)?),
        (crate::vco::fc_trim::NAME.to_string(), vec![fc_trim().build(crate::vco::fc_trim::NAME, tech)?]),
        (crate::vco::bias::TOP.to_string(), vec![constant_gm().build(tech)?]),
        (crate::vco::outbuf::TOP.to_string(), vec![output_buffer().build(tech)?]),
        (crate::vco::ring::TOP.to_string(), ring().cells(tech)?),
        (crate::vco::top::TOP.to_string(), vco().cells(tech)?),
    ])
}

/// Every gallery cell, in the order signoff/primitives.toml lists them.
pub fn cells(tech: &Tech) -> Result<Vec<Cell>, Box<dyn std::error::Error>> {
    let mos = |k, w, l, ng| Mos::new(k, w, l, ng);
    Ok(vec![
        TiedMos { mos: mos(MosKind::N, 4000, 500, 4)? }.build("mos_n", tech)?,
        TiedMos { mos: mos(MosKind::P, 4000, 500, 4)? }.build("mos_p", tech)?,
        TiedMos { mos: mos(MosKind::N, 150, 130, 1)? }.build("mos_n_min", tech)?,
        TiedMos { mos: mos(MosKind::P, 150, 130, 1)? }.build("mos_p_min", tech)?,
        gallery_array().build("array_n", tech)?,
        translinear_cell().build("quad", tech)?,
        GuardedPair { unit: mos(MosKind::N, 2000, 500, 2)? }.build("guard_p", tech)?,
        GuardedPair { unit: mos(MosKind::P, 2000, 500, 2)? }.build("guard_n", tech)?,
        gallery_mirror().build("mirror_p", tech)?,
        gallery_ccpair(CcPattern::Abba).build("ccpair_n", tech)?,
        gallery_ccpair(CcPattern::Cross).build("ccpair_n_cross", tech)?,
        gallery_rppd_string().build("rppd_string", tech)?,
    ])
}

/// One line of the XOR case list (tests/cases/mos_xor.csv): name,kind,w,l,ng with lengths in the
/// PCell's string form.
pub fn xor_cases(text: &str) -> Result<Vec<(String, Mos)>, String> {
    use crate::prim::mos::parse_um;
    let mut out = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap().trim();
        if line.is_empty() {
            continue;
        }
        let f: Vec<&str> = line.split(',').map(|s| s.trim()).collect();
        let [name, kind, w, l, ng] = f[..] else {
            return Err(format!("line {}: expected name,kind,w,l,ng, got '{line}'", i + 1));
        };
        let kind = match kind {
            "N" => MosKind::N,
            "P" => MosKind::P,
            other => return Err(format!("line {}: kind '{other}' is not N or P", i + 1)),
        };
        let ng: i64 = ng.parse().map_err(|_| format!("line {}: ng '{ng}' is not a whole number", i + 1))?;
        let w = parse_um(w).map_err(|e| format!("line {}: {e}", i + 1))?;
        let l = parse_um(l).map_err(|e| format!("line {}: {e}", i + 1))?;
        let mos = Mos::new(kind, w, l, ng).map_err(|e| format!("line {}: {e}", i + 1))?;
        if !crate::cell::valid_name(name) {
            return Err(format!("line {}: '{name}' is not a valid cell name", i + 1));
        }
        out.push((name.to_string(), mos));
    }
    if out.is_empty() {
        return Err("the case list is empty".to_string());
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn xor_case_list_parses_the_pcell_strings() {
        let cases = xor_cases("# comment\nn_min,N,0.15u,0.13u,1\np_ng2, P, 2u, 0.5u, 2 # trailing\n").unwrap();
        assert_eq!(cases.len(), 2);
        assert_eq!(cases[0].0, "n_min");
        assert_eq!((cases[0].1.w, cases[0].1.l, cases[0].1.ng), (150, 130, 1));
        assert_eq!((cases[1].1.kind, cases[1].1.w, cases[1].1.ng), (MosKind::P, 2000, 2));
    }

    #[test]
    fn schematic_cells_are_written_whole_and_apart_from_the_gallery() {
        let tech = Tech::sg13g2();
        let drawn: Vec<String> = cells(&tech).unwrap().into_iter().map(|c| c.name).collect();
        let schematic = schematic_cells(&tech).unwrap();
        assert_eq!(schematic.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["ctl", "fc_trim", "bias", "outbuf", "ring", "vco"]);
        for (name, parts) in &schematic {
            assert!(!drawn.contains(name), "{name} is also a drawn gallery cell");
            let text = crate::write::spice::hierarchy(parts).unwrap();
            assert!(text.contains(&format!(".subckt {name} ")), "{name}: its top is in its file");
            assert!(!text.contains(" m=2"), "{name}: no multiplier");
        }
    }

    #[test]
    fn garbled_xor_case_lists_fail_with_their_line() {
        for (text, message) in [
            ("", "empty"),
            ("# only a comment\n", "empty"),
            ("n,N,1u,0.5u\n", "line 1: expected name,kind,w,l,ng"),
            ("ok,N,1u,0.5u,1\nn,X,1u,0.5u,1\n", "line 2: kind 'X'"),
            ("n,N,1u,0.5u,two\n", "ng 'two'"),
            ("n,N,1,0.5u,1\n", "no 'u'"),
            ("n,N,1u,0.5u,0\n", "line 1"),
            ("bad name,N,1u,0.5u,1\n", "not a valid cell name"),
        ] {
            let err = xor_cases(text).unwrap_err();
            assert!(err.contains(message), "{text:?}: {err}");
        }
    }
}
