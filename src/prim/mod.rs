//! Typed layout primitives. Each returns a Cell whose layout and netlist come from the same fields.

pub mod cc_pair;
pub mod guard_ring;
pub mod guarded_pair;
pub mod mirror;
pub mod mos;
pub mod quad;
pub mod row;
pub mod rppd_string;
pub mod tied_mos;
pub mod translinear;
pub mod unit_array;

pub use cc_pair::{CcPair, CcPattern, PairDevice};
pub use guard_ring::{GuardRing, TapKind};
pub use guarded_pair::GuardedPair;
pub use mirror::Mirror;
pub use mos::{Mos, MosKind};
pub use quad::Quad;
pub use row::{DeviceRow, RowSlot};
pub use rppd_string::RppdString;
pub use tied_mos::TiedMos;
pub use translinear::TranslinearCell;
pub use unit_array::UnitArray;
