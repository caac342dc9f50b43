// -----------------------------------------------------------------------------
// gds.rs   GDS writer through gds21
// -----------------------------------------------------------------------------

use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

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

/// One GDS structure: the cell's own shapes, pins and instance references.
fn structure(cell: &Cell, dates: &GdsDateTimes) -> GdsStruct {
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
    for instance in &cell.instances {
        let (x, y) = instance.origin;
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(x as i32, y as i32),
            strans: match (instance.flip_x, instance.flip_y) {
                (false, false) => None,
                (false, true) => Some(GdsStrans { reflected: true, ..Default::default() }),
                (true, true) => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
                (true, false) => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
            },
            ..Default::default()
        }));
    }
    structure
}

/// The cell and every cell placed in it, one GDS structure each, in 1 nm
/// database units.
pub fn library(cell: &Cell) -> GdsLibrary {
    // gds21's default dates are the time of writing, so a fixed date is set
    // here to keep the file identical between builds.
    let epoch = NaiveDate::from_ymd_opt(1970, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    let dates = GdsDateTimes { modified: epoch, accessed: epoch };
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.dates = dates.clone();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for child in cell.descendants() {
        lib.structs.push(structure(&child, &dates));
    }
    lib.structs.push(structure(cell, &dates));
    lib
}

/// Writes the cell and every cell placed in it as one GDS file.
pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell).save(path).map_err(|e| format!("{}: {e:?}", path.display()))
}
