// -----------------------------------------------------------------------------
// lib.rs   Lisma: analog layout primitives for sky130A
// -----------------------------------------------------------------------------

//! Lisma draws parameterised analog layout cells for the sky130A process.
//! Its primitives in [`prim`] are the current mirror, the common-centroid
//! differential pair, the cap_mim_m3_1 unit array, the switch array, the
//! guard ring and the tap strap, and [`block`] builds the Miller error
//! amplifier from them.
//!
//! A generator takes a parameter struct, with every length in nanometres,
//! and fills one [`cell::Cell`]: its shapes, placed instances, labelled pins
//! and a circuit of devices and nets. Three writers emit that cell. The
//! function [`gds::write`] writes the GDS through gds21, [`lef::write`]
//! writes the LEF abstract through lef21, and [`cell::Cell::spice`] gives the
//! SPICE subcircuits from the crate's own netlister. A layout and its netlist
//! therefore always come from one parameter set. The `lisma` command does the
//! same for every cell of cells.toml, after moving each cell's lower left
//! corner to the origin with [`config::normalise`], and writes the files
//! into build/gds, build/spice and build/lef.
//!
//! # Example
//!
//! The example below builds a 1:1 NMOS mirror of two fingers a device, each
//! 2 um wide and 4 um long, and writes its GDS, SPICE and LEF into a new
//! folder under the system's temporary folder.
//!
//! ```rust
//! use std::error::Error;
//! use std::fs;
//! use std::time::{SystemTime, UNIX_EPOCH};
//!
//! use lisma::config::normalise;
//! use lisma::prim::mirror::{mirror, MirrorParams};
//! use lisma::tech::DeviceKind;
//!
//! fn main() -> Result<(), Box<dyn Error>> {
//!     // Mirror cell
//!     let params = MirrorParams {
//!         name:             "mirror_example".to_string(),
//!         kind:             DeviceKind::Nfet,
//!         width:            2000,
//!         length:           4000,
//!         fingers_per_unit: 2,
//!         ratios:           vec![1, 1],
//!         rows:             1,
//!         dummies:          1,
//!         pattern:          None,
//!         cascode:          None,
//!     };
//!     let mut cell = mirror(&params)?;
//!     normalise(&mut cell);
//!
//!     // Own folder
//!     // create_dir refuses a folder that exists, so two runs never share one.
//!     let stamp  = SystemTime::now().duration_since(UNIX_EPOCH)?.as_nanos();
//!     let folder = std::env::temp_dir().join(format!("lisma_example_{}_{stamp}", std::process::id()));
//!     fs::create_dir(&folder)?;
//!
//!     // Three writers
//!     let gds   = folder.join("mirror_example.gds");
//!     let spice = folder.join("mirror_example.spice");
//!     let lef   = folder.join("mirror_example.lef");
//!     lisma::gds::write(&cell, &gds)?;
//!     fs::write(&spice, cell.spice())?;
//!     lisma::lef::write(&cell, &lef)?;
//!
//!     // Written files
//!     for path in [&gds, &spice, &lef] {
//!         assert!(path.is_file(), "{} was not written", path.display());
//!     }
//!     fs::remove_dir_all(&folder)?;
//!     Ok(())
//! }
//! ```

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
