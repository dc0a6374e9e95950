//! The primitive gallery: the cells that signoff/primitives.toml judges, each DRC- and LVS-clean alone.

use crate::cell::Cell;
use crate::prim::{Mos, MosKind, Quad, TiedMos, UnitArray};
use crate::tech::Tech;

/// Unit device of the quad: PMOS, 4 um by 0.5 um in two fingers, wide enough to stay in weak
/// inversion at the quad's microamp currents.
pub fn quad_unit() -> Mos {
    Mos::new(MosKind::P, 4000, 500, 2).expect("the quad unit is a legal size")
}

/// The gallery quad: a : b = 2 : 3 (lambda = 2/3, eqn. 11 at t_min = 2 t_int), diodes of 2 units.
pub fn gallery_quad() -> Quad {
    Quad { unit: quad_unit(), a: 2, b: 3, diode_units: 2 }
}

pub fn gallery_array() -> UnitArray {
    UnitArray {
        unit: Mos::new(MosKind::N, 1000, 500, 1).expect("legal size"),
        n: 8,
        gate_strap: true,
        source_strap: true,
    }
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
        gallery_quad().build("quad", tech)?,
    ])
}
