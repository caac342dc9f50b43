// -----------------------------------------------------------------------------
// tests/common/mod.rs   Helpers shared by the generator tests
// -----------------------------------------------------------------------------

// Each test crate uses only some of these helpers.
#![allow(dead_code)]

pub mod sweep;

use lisma::cell::Cell;
use lisma::config::{self, CellEntry};
use lisma::geom::Rect;
use lisma::tech::Layer;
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

// ---- Blocks -----------------------------------------------------------------

/// cells.toml, read.
pub fn cells_toml() -> config::Config {
    config::parse(&std::fs::read_to_string("cells.toml").unwrap()).unwrap()
}

/// A block's instances are the given roles and cells, in order, each a
/// primitive with no instances of its own.
pub fn assert_primitive_instances(cell: &Cell, roles: &[(&str, &str)]) {
    let found: Vec<(&str, &str)> = cell.instances.iter().map(|i| (i.name.as_str(), i.cell.name.as_str())).collect();
    assert_eq!(found, roles.to_vec());
    for instance in &cell.instances {
        assert!(instance.cell.instances.is_empty(), "{} is not a primitive", instance.cell.name);
    }
}

/// The placed boundary of one instance of a block, by role.
pub fn placed(cell: &Cell, role: &str) -> Rect {
    cell.instances.iter().find(|i| i.name == role).unwrap_or_else(|| panic!("no instance {role}")).boundary()
}

/// Flattened shapes of one instance of a block on a layer, placed.
pub fn instance_shapes(cell: &Cell, role: &str, layer: Layer) -> Vec<Rect> {
    let instance = cell.instances.iter().find(|i| i.name == role).unwrap();
    instance.cell.flattened().iter().filter(|s| s.layer == layer).map(|s| instance.place(&s.rect)).collect()
}

pub fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Every port of an amplifier is one met2 pin at the cell's edge, on met2,
/// in the port order of the symbol.
pub fn assert_ports_at_the_edge(cell: &Cell) {
    let bounds = cell.boundary();
    assert_eq!((bounds.x0, bounds.y0), (0, 0));
    for port in ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"] {
        let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == port).collect();
        assert_eq!(pins.len(), 1, "{port}");
        let rect = pins[0].rect;
        assert_eq!(pins[0].layer, Layer::Met2, "{port}");
        let at_edge = rect.x0 == bounds.x0 || rect.x1 == bounds.x1 || rect.y0 == bounds.y0 || rect.y1 == bounds.y1;
        assert!(at_edge, "{port} at {rect:?} is not at the edge {bounds:?}");
        assert!(cell.shapes.iter().any(|s| s.layer == Layer::Met2 && s.rect.x0 <= rect.x0 && s.rect.x1 >= rect.x1
            && s.rect.y0 <= rect.y0 && s.rect.y1 >= rect.y1), "{port}: no met2 under the pin");
    }
    assert_eq!(cell.circuit.ports, vec!["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]);
}

/// Length of the met2 line that runs from the left edge at a port's pin.
pub fn input_line_length(cell: &Cell, port: &str) -> i64 {
    let pin = cell.pins.iter().find(|p| p.net == port).unwrap().rect;
    cell.shapes.iter().filter(|s| s.layer == Layer::Met2 && s.rect.x0 == 0 && s.rect.y0 == pin.y0).map(|s| s.rect.width()).max().unwrap()
}

// ---- Taps -------------------------------------------------------------------

/// Horizontal taps of a cell: the ring's bottom and top sides and the straps.
pub fn horizontal_taps(cell: &Cell) -> Vec<Rect> {
    cell.shapes_on(Layer::Tap).filter(|t| t.width() > t.height()).copied().collect()
}

/// Straps across the ring: the horizontal taps between its bottom and top.
pub fn straps(cell: &Cell) -> Vec<Rect> {
    let taps = horizontal_taps(cell);
    let bottom = taps.iter().map(|t| t.y0).min().unwrap();
    let top = taps.iter().map(|t| t.y1).max().unwrap();
    taps.into_iter().filter(|t| t.y0 > bottom && t.y1 < top).collect()
}

/// Distance from each drawn diffusion's farthest point to the nearer of the
/// taps below and above it, among `taps`, worked out apart from the product.
pub fn reaches(cell: &Cell, taps: &[Rect]) -> Vec<i64> {
    cell.shapes_on(Layer::Diff)
        .map(|d| {
            let below = taps.iter().filter(|t| t.y1 <= d.y0).map(|t| t.y1).max().unwrap();
            let above = taps.iter().filter(|t| t.y0 >= d.y1).map(|t| t.y0).min().unwrap();
            let middle = ((below + above) / 2).clamp(d.y0, d.y1);
            [d.y0, middle, d.y1].iter().map(|y| (y - below).min(above - y)).max().unwrap()
        })
        .collect()
}
