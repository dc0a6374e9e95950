//! SG13G2 layers and the rule values the generators draw to.
//!
//! Layer numbers are copied from the kit's KLayout layer properties (sg13g2.lyp); the test
//! `tech_layers_match_kit` reads that file under $PDK_ROOT and fails on any number that differs.
//! Rule values are those of the kit's DRC deck (sg13g2_tech_default.json), in nm.

use std::fmt;

/// One GDS layer/datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GdsLayer {
    pub number: i16,
    pub datatype: i16,
}

/// A mask layer with its drawing purpose and, for routing layers, its pin and label purposes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Layer {
    /// The kit's name, as in the layer properties ("Metal1").
    pub name: &'static str,
    pub drawing: GdsLayer,
    /// Pin purpose (shape that marks a port), if the layer carries ports.
    pub pin: Option<GdsLayer>,
    /// Label purpose (text that names a port), if the layer carries ports.
    pub text: Option<GdsLayer>,
}

const fn gl(number: i16, datatype: i16) -> GdsLayer {
    GdsLayer { number, datatype }
}

const fn plain(name: &'static str, number: i16) -> Layer {
    Layer { name, drawing: gl(number, 0), pin: None, text: None }
}

const fn routing(name: &'static str, number: i16) -> Layer {
    Layer { name, drawing: gl(number, 0), pin: Some(gl(number, 2)), text: Some(gl(number, 25)) }
}

pub const ACTIV: Layer = plain("Activ", 1);
pub const GATPOLY: Layer = plain("GatPoly", 5);
pub const CONT: Layer = plain("Cont", 6);
pub const NSD: Layer = plain("nSD", 7);
pub const METAL1: Layer = routing("Metal1", 8);
pub const METAL2: Layer = routing("Metal2", 10);
pub const PSD: Layer = plain("pSD", 14);
pub const VIA1: Layer = plain("Via1", 19);
pub const VIA2: Layer = plain("Via2", 29);
pub const METAL3: Layer = routing("Metal3", 30);
pub const SALBLOCK: Layer = plain("SalBlock", 28);
pub const NWELL: Layer = plain("NWell", 31);
pub const SUBSTRATE: Layer = plain("Substrate", 40);
pub const HEATTRANS: Layer = plain("HeatTrans", 51);
pub const HEATRES: Layer = plain("HeatRes", 52);
pub const TEXT: Layer = plain("TEXT", 63);
pub const EXTBLOCK: Layer = plain("EXTBlock", 111);
pub const POLYRES: Layer = plain("PolyRes", 128);

/// Every layer merloom draws; the layer-map test walks this list.
pub const ALL_LAYERS: &[Layer] = &[
    ACTIV, GATPOLY, CONT, NSD, METAL1, METAL2, PSD, VIA1, NWELL, SUBSTRATE, HEATTRANS, TEXT, EXTBLOCK,
    POLYRES, VIA2, METAL3, SALBLOCK, HEATRES,
];

/// Rule values in nm, named after the kit's rules (Cnt.a is `cnt_a`).
#[derive(Clone, Debug)]
pub struct Rules {
    /// Manufacturing grid.
    pub grid: i64,
    pub act_a: i64,
    pub act_b: i64,
    pub gat_a: i64,
    pub gat_b: i64,
    /// GatPoly extension over Activ (gate end cap).
    pub gat_c: i64,
    pub gat_d: i64,
    pub cnt_a: i64,
    pub cnt_b: i64,
    /// Activ enclosure of Cont.
    pub cnt_c: i64,
    /// GatPoly enclosure of Cont.
    pub cnt_d: i64,
    /// Cont on Activ to GatPoly space.
    pub cnt_f: i64,
    pub m1_a: i64,
    pub m1_b: i64,
    /// Metal1 enclosure of Cont, all sides.
    pub m1_c: i64,
    /// Metal1 end cap over Cont, two opposite sides.
    pub m1_c1: i64,
    pub mn_a: i64,
    pub mn_b: i64,
    pub v1_a: i64,
    pub v1_b: i64,
    /// Metal1 enclosure of Via1, all sides / two opposite sides.
    pub v1_c: i64,
    pub v1_c1: i64,
    /// Via2 to Via4 (Vn.a, Vn.b): one size, one space.
    pub vn_a: i64,
    pub vn_b: i64,
    /// Metal2 enclosure of Via1, all sides / two opposite sides.
    pub mn_c: i64,
    pub mn_c1: i64,
    /// pSD enclosure of P+ Activ of a PMOS; pSD past the gate's Activ edge along the gate.
    pub psd_c: i64,
    pub psd_i: i64,
    /// pSD enclosure of a substrate tie's Activ.
    pub psd_c1: i64,
    /// NWell enclosure of P+ Activ; of an N+ well tie.
    pub nw_c: i64,
    pub nw_e: i64,
    pub nw_a: i64,
    /// Latch-up: largest distance from N+ Activ in PWell to a substrate tie.
    pub lu_b: i64,
}

impl Rules {
    pub fn sg13g2() -> Rules {
        Rules {
            grid: 5,
            act_a: 150,
            act_b: 210,
            gat_a: 130,
            gat_b: 180,
            gat_c: 180,
            gat_d: 70,
            cnt_a: 160,
            cnt_b: 180,
            cnt_c: 70,
            cnt_d: 70,
            cnt_f: 110,
            m1_a: 160,
            m1_b: 180,
            m1_c: 0,
            m1_c1: 50,
            mn_a: 200,
            mn_b: 210,
            v1_a: 190,
            v1_b: 220,
            v1_c: 10,
            v1_c1: 50,
            vn_a: 190,
            vn_b: 220,
            mn_c: 5,
            mn_c1: 50,
            psd_c: 180,
            psd_i: 300,
            psd_c1: 30,
            nw_c: 310,
            nw_e: 240,
            nw_a: 620,
            lu_b: 20_000,
        }
    }
}

/// Rule values of the kit's rppd (unsalicided p+ poly resistor), in nm: the DRC deck's Rppd.*,
/// Sal.* and EXTB.* rules and the rppd PCell's parameters (sg13g2_tech.json).
#[derive(Clone, Debug)]
pub struct RppdRules {
    /// rppd_minW and Rppd.a: narrowest body.
    pub min_w: i64,
    /// rppd_minL and Rppd.e: shortest body (the SalBlock length).
    pub min_l: i64,
    /// Rppd.c: SalBlock to the head's Cont, both least and most.
    pub sal_to_cont: i64,
    /// Sal.c: SalBlock past the body's sides.
    pub sal_over: i64,
    /// Rppd.b (pSD.n) and Rppd.d: pSD and EXTBlock around the resistor's poly.
    pub psd_over: i64,
    pub extb_over: i64,
    /// EXTB.c: EXTBlock to an unrelated pSD (a tap's).
    pub extb_to_psd: i64,
    /// rppd_met_over_cont: Metal1 past the head's contacts along the body.
    pub met_over_cont: i64,
    /// rppd_minPS: least poly space between bodies.
    pub min_space: i64,
}

impl RppdRules {
    pub fn sg13g2() -> RppdRules {
        RppdRules {
            min_w: 500,
            min_l: 500,
            sal_to_cont: 200,
            sal_over: 200,
            psd_over: 180,
            extb_over: 180,
            extb_to_psd: 310,
            met_over_cont: 70,
            min_space: 180,
        }
    }
}

/// The kit's rppd subcircuit (resistors_mod.lib: `.subckt rppd 1 2 bn` with w, l, b, m).
pub const RPPD_MODEL: &str = "rppd";

/// The process kit a build is for. merloom knows one: ihp-sg13g2.
#[derive(Clone, Debug)]
pub struct Tech {
    pub kit: &'static str,
    pub rules: Rules,
    /// Model names of the low-voltage MOS devices.
    pub nmos_model: &'static str,
    pub pmos_model: &'static str,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum TechError {
    UnknownKit(String),
}

impl fmt::Display for TechError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TechError::UnknownKit(name) => write!(
                f,
                "unknown kit '{name}': merloom draws only for ihp-sg13g2 (set PDK=ihp-sg13g2)"
            ),
        }
    }
}

impl std::error::Error for TechError {}

pub const KIT_NAME: &str = "ihp-sg13g2";

impl Tech {
    pub fn for_kit(name: &str) -> Result<Tech, TechError> {
        match name {
            KIT_NAME => Ok(Tech {
                kit: KIT_NAME,
                rules: Rules::sg13g2(),
                nmos_model: "sg13_lv_nmos",
                pmos_model: "sg13_lv_pmos",
            }),
            other => Err(TechError::UnknownKit(other.to_string())),
        }
    }

    pub fn sg13g2() -> Tech {
        Tech::for_kit(KIT_NAME).expect("the built-in kit is known")
    }

    /// Largest multiple of the grid not above `nm` (the kit PCells' GridFix).
    pub fn grid_floor(&self, nm: i64) -> i64 {
        nm.div_euclid(self.rules.grid) * self.rules.grid
    }
}
