// -----------------------------------------------------------------------------
// tests/common/mod.rs   Helpers shared by the generator tests
// -----------------------------------------------------------------------------

// Each test crate uses only some of these helpers.
#![allow(dead_code)]

pub mod sweep;

use lisma::cell::Cell;
use lisma::config::{self, CellEntry};
use lisma::tile::pattern::{self, Slot, Terminal};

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

/// Every run of one device ends on a source, or on a drain at its island's
/// end, which is a diffusion break or a strip's end without a dummy.
pub fn runs_end_on_sources(row: &[Slot]) -> Result<(), String> {
    let parts = pattern::islands(row).map_err(|e| e.to_string())?;
    for (index, island) in parts.iter().enumerate() {
        let n = island.gates.len();
        let mut start = 0;
        while start < n {
            let mut end = start;
            while end < n && island.gates[end] == island.gates[start] {
                end += 1;
            }
            if let Slot::Finger(device) = island.gates[start] {
                for edge in [start, end] {
                    let at_island_end = edge == 0 || edge == n;
                    if island.terminals[edge] != Terminal::Source && !at_island_end {
                        return Err(format!("device {} ends on a drain at terminal {edge} of island {index}", pattern::letter(device)));
                    }
                }
            }
            start = end;
        }
    }
    Ok(())
}
