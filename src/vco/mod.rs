pub mod control;

pub use control::{BiasChain, Cmim, ControlError, ControlPath, Converter, CurrentReference, LoopAmp, ReplicaStage, TailMirror};
