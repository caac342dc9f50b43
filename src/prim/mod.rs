// -----------------------------------------------------------------------------
// prim/mod.rs   Layout primitives
// -----------------------------------------------------------------------------

pub mod diffpair;
pub mod guardring;
pub mod mirror;
pub mod switch;
