pub mod control;
pub mod ring;

pub use control::{BiasChain, Cmim, ControlError, ControlPath, Converter, CurrentReference, LoopAmp, ReplicaStage, TailMirror};
pub use ring::{NodeCap, Ring, RingBuffer, RingError, RingStage};
