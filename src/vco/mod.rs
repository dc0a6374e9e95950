pub mod control;
pub mod fc_trim;

pub use control::{BiasChain, Cmim, ControlError, ControlPath, Converter, CurrentReference, LoopAmp, ReplicaStage, TailMirror};
pub use fc_trim::{FcError, FcTrim};
