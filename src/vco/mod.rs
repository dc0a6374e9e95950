pub mod bias;
pub mod control;
pub mod fc_trim;
pub mod outbuf;
pub mod ring;
pub mod schematic;
pub mod top;

pub use bias::{BiasError, ConstantGm, StartUp};
pub use control::{BiasChain, Cmim, ControlError, ControlPath, Converter, CurrentReference, LoopAmp, ReplicaStage, TailMirror};
pub use fc_trim::{FcError, FcTrim};
pub use outbuf::{Inverter, OutputBuffer, Preamp};
pub use ring::{NodeCap, Ring, RingBuffer, RingError, RingStage, SwingBias};
pub use top::{Vco, VcoError};
