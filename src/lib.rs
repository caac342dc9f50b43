// -----------------------------------------------------------------------------
// lib.rs   Lisma: analog layout primitives for sky130A
// -----------------------------------------------------------------------------

pub mod block;
pub mod cell;
pub mod config;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod netlist;
pub mod prim;
pub mod route;
pub mod tech;
pub mod tile;

use std::fmt;

/// An invalid parameter: which one, and the limit that it breaks.
#[derive(Clone, Debug, PartialEq)]
pub struct Error {
    pub parameter: String,
    pub message:   String,
}

impl Error {
    pub fn new(parameter: &str, message: String) -> Error {
        Error { parameter: parameter.to_string(), message }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "parameter {}: {}", self.parameter, self.message)
    }
}

impl std::error::Error for Error {}
