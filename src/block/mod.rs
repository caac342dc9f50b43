// -----------------------------------------------------------------------------
// block/mod.rs   Amplifier blocks built from the primitives
// -----------------------------------------------------------------------------

pub mod folded;
pub mod miller;

// ---- Shared floorplan -------------------------------------------------------

/// Port order of both amplifiers' symbols, xschem netlists and LEF views.
pub const PORTS: [&str; 6] = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"];

/// Height of each met2 rail outside the bands.
pub const RAIL_HEIGHT: i64 = 1_000;

/// Space between neighbouring cells of one band.
pub const BAND_GAP: i64 = 1_000;
