// -----------------------------------------------------------------------------
// lef.rs   LEF abstract writer through lef21
// -----------------------------------------------------------------------------

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::Cell;
use crate::geom::{bounding_box, Rect};
use crate::tech::{lef_name, Layer};

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(r.x0), decimal(r.y0)), LefPoint::new(decimal(r.x1), decimal(r.y1))))
}

fn layer_geometries(layer: Layer, rects: Vec<&Rect>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: lef_name(layer).expect("routing layer").to_string(),
        geometries: rects.into_iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// The cell's abstract: its size, each port's pin shapes, and every other
/// routing shape as an obstruction. The cell's origin is its lower-left corner.
pub fn library(cell: &Cell) -> LefLibrary {
    let bounds = cell.boundary();
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(decimal(0), decimal(0))), orient: Default::default() });
    lef_macro.origin = Some(LefPoint::new(decimal(-bounds.x0), decimal(-bounds.y0)));
    lef_macro.size = Some((decimal(bounds.width()), decimal(bounds.height())));

    // pins in port order
    let mut ports: Vec<String> = cell.circuit.ports.clone();
    for pin in &cell.pins {
        if !ports.contains(&pin.net) {
            ports.push(pin.net.clone());
        }
    }
    for net in &ports {
        let shapes: Vec<_> = cell.pins.iter().filter(|p| &p.net == net).collect();
        if shapes.is_empty() {
            continue;
        }
        let mut layers = Vec::new();
        for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
            let rects: Vec<&Rect> = shapes.iter().filter(|p| p.layer == layer).map(|p| &p.rect).collect();
            if !rects.is_empty() {
                layers.push(layer_geometries(layer, rects));
            }
        }
        let use_ = match net.as_str() {
            "VDD" => LefPinUse::Power,
            "VSS" => LefPinUse::Ground,
            _ => LefPinUse::Signal,
        };
        let mut pin = LefPin::default();
        pin.name = net.clone();
        pin.direction = Some(LefPinDirection::Inout);
        pin.use_ = Some(use_);
        pin.ports = vec![LefPort { class: None, layers }];
        lef_macro.pins.push(pin);
    }

    // every routing shape that is not a pin shape; a cell with instances
    // gives one box a layer over its flattened shapes
    if cell.instances.is_empty() {
        for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
            let rects: Vec<&Rect> = cell
                .shapes_on(layer)
                .filter(|r| !cell.pins.iter().any(|p| p.layer == layer && p.rect == **r))
                .collect();
            if !rects.is_empty() {
                lef_macro.obs.push(layer_geometries(layer, rects));
            }
        }
    } else {
        let flat = cell.flattened();
        for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
            if let Some(extent) = bounding_box(flat.iter().filter(|s| s.layer == layer).map(|s| &s.rect)) {
                lef_macro.obs.push(layer_geometries(layer, vec![&extent]));
            }
        }
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(lef_macro);
    lib
}

/// The abstract as LEF text, with the MACRO line that place-and-route reads.
pub fn text(cell: &Cell) -> Result<String, String> {
    let written = library(cell).to_string().map_err(|e| format!("{}: {e:?}", cell.name))?;
    // lef21 ends the MACRO line with a semicolon, which the LEF syntax lacks and
    // OpenROAD refuses, so the line is rewritten to the bare macro name here.
    let lines: Vec<String> = written
        .lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => format!("MACRO {}", name.trim()),
            None => line.to_string(),
        })
        .collect();
    Ok(lines.join("\n") + "\n")
}

/// Writes the cell's abstract as one LEF file.
pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    let contents = text(cell)?;
    std::fs::write(path, contents).map_err(|e| format!("{}: {e}", path.display()))
}
