// -----------------------------------------------------------------------------
// block/mod.rs   Amplifier blocks built from the primitives
// -----------------------------------------------------------------------------

pub mod folded;
pub mod miller;
