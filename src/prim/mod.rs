// -----------------------------------------------------------------------------
// prim/mod.rs   Layout primitives
// -----------------------------------------------------------------------------

pub mod caparray;
pub mod cascode;
pub mod cascode_pairs;
pub mod diffpair;
pub mod guardring;
pub mod mirror;
pub mod switch;
