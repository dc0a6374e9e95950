pub mod bias;
pub mod control;
pub mod outbuf;

pub use control::{BiasChain, Cmim, ControlError, ControlPath, Converter, CurrentReference, LoopAmp, ReplicaStage, TailMirror};
pub use bias::{BiasError, ConstantGm, StartUp};
pub use outbuf::{Inverter, OutputBuffer};
