// -----------------------------------------------------------------------------
// gds.rs   GDS writer through gds21
// -----------------------------------------------------------------------------

use std::path::Path;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::{gds_label_pin, gds_number};

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

/// The cell as one GDS structure, in 1 nm database units.
pub fn library(cell: &Cell) -> GdsLibrary {
    // gds21's default dates are the time of writing, so a fixed date is set
    // here to keep the file identical between builds.
    let epoch = NaiveDate::from_ymd_opt(1970, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    let dates = GdsDateTimes { modified: epoch, accessed: epoch };
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = dates.clone();
    for shape in &cell.shapes {
        let (layer, datatype) = gds_number(shape.layer);
        structure.elems.push(boundary(layer, datatype, &shape.rect));
    }
    for pin in &cell.pins {
        let (layer, label, pin_type) = gds_label_pin(pin.layer).expect("pins sit on routing layers");
        structure.elems.push(boundary(layer, pin_type, &pin.rect));
        let (cx, cy) = pin.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer,
            texttype: label,
            xy: GdsPoint::new(cx as i32, cy as i32),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.dates = dates;
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(structure);
    lib
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell).save(path).map_err(|e| format!("{}: {e:?}", path.display()))
}
