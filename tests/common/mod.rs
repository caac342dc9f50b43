// -----------------------------------------------------------------------------
// tests/common/mod.rs   Helpers shared by the generator tests
// -----------------------------------------------------------------------------

// Each test crate uses only some of these helpers.
#![allow(dead_code)]

use lisma::cell::Cell;
use lisma::config::{self, CellEntry};

/// One cell of cells.toml, built.
pub fn from_cells_toml(name: &str) -> Cell {
    let text = std::fs::read_to_string("cells.toml").unwrap();
    let config = config::parse(&text).unwrap();
    let entry = config.cell.iter().find(|e| e.name == name).unwrap_or_else(|| panic!("no cell {name} in cells.toml"));
    config::build_cell(&config, entry).unwrap()
}

/// Every cell of cells.toml, built.
pub fn all_cells_toml() -> Vec<Cell> {
    let text = std::fs::read_to_string("cells.toml").unwrap();
    let config = config::parse(&text).unwrap();
    config.cell.iter().map(|entry| config::build_cell(&config, entry).unwrap()).collect()
}

/// One figure that the generator reports.
pub fn figure(cell: &Cell, key: &str) -> f64 {
    cell.figures.iter().find(|(k, _)| k == key).unwrap_or_else(|| panic!("{}: no figure {key}", cell.name)).1
}

/// Every shape and pin of a cell on the 5 nm grid.
pub fn assert_on_grid(cell: &Cell) {
    assert!(!cell.shapes.is_empty(), "{}: no shapes", cell.name);
    for shape in &cell.shapes {
        assert!(shape.rect.on_grid(), "{}: {:?} off the grid", cell.name, shape);
    }
    for pin in &cell.pins {
        assert!(pin.rect.on_grid(), "{}: pin {:?} off the grid", cell.name, pin);
    }
}

/// Each entry is refused with an error that names its parameter.
pub fn assert_named_errors(cases: Vec<(CellEntry, &str)>) {
    for (entry, parameter) in cases {
        let err = config::build(&entry).unwrap_err();
        assert_eq!(err.parameter, parameter, "{err}");
    }
}
