// -----------------------------------------------------------------------------
// route.rs   Straps, tracks, via stacks, pins and block wires
// -----------------------------------------------------------------------------

use std::rc::Rc;

use crate::cell::{Cell, Instance, Pin};
use crate::geom::{bounding_box, snap_down, Rect};
use crate::netlist::{Circuit, Subcircuit};
use crate::tech::{Layer, RULES};
use crate::tile::mos::column;
use crate::Error;

/// Width of a met2 track, wide enough for via1 with its end enclosure.
pub const TRACK_WIDTH: i64 = 300;

/// Space between met2 tracks.
pub const TRACK_SPACE: i64 = 300;

/// One via1 cut centred on a point, with met1 and met2 landing pads.
pub fn via1(cell: &mut Cell, cx: i64, cy: i64) {
    let r = &RULES;
    cell.add(Layer::Via1, Rect::centred(cx, cy, r.via1_size, r.via1_size));
    cell.add(Layer::Met1, Rect::centred(cx, cy, r.via1_size + 2 * r.met1_via1_encl, r.via1_size + 2 * r.met1_via1_encl_end));
    cell.add(Layer::Met2, Rect::centred(cx, cy, r.via1_size + 2 * r.met2_via1_encl_end, r.via1_size + 2 * r.met2_via1_encl));
}

/// One mcon cut centred on a point, with li1 and met1 around it.
pub fn mcon(cell: &mut Cell, cx: i64, cy: i64) {
    let r = &RULES;
    cell.add(Layer::Mcon, Rect::centred(cx, cy, r.mcon_size, r.mcon_size));
    cell.add(Layer::Li, Rect::centred(cx, cy, r.mcon_size, r.mcon_size));
    cell.add(Layer::Met1, Rect::centred(cx, cy, r.mcon_size + 2 * r.met1_mcon_encl, r.mcon_size + 2 * r.met1_mcon_encl_end));
}

/// A horizontal met2 track between two x positions, centred on `cy`.
pub fn track(cell: &mut Cell, x0: i64, x1: i64, cy: i64) -> Rect {
    let rect = Rect::new(x0, cy - TRACK_WIDTH / 2, x1, cy - TRACK_WIDTH / 2 + TRACK_WIDTH);
    cell.add(Layer::Met2, rect);
    rect
}

/// Labels a port on a shape that is already drawn.
pub fn pin(cell: &mut Cell, net: &str, layer: Layer, rect: Rect) {
    cell.add_pin(net, layer, rect);
}

// ---- Via arrays -------------------------------------------------------------

/// Square cuts filling a field at the least pitch, centred in it. Returns the
/// bounds of the cuts drawn, or None where the field holds no cut.
pub fn cut_array(cell: &mut Cell, layer: Layer, field: Rect, size: i64, space: i64) -> Option<Rect> {
    if field.width() < size || field.height() < size {
        return None;
    }
    let xs = column(field.x0, field.x1, size, space);
    let ys = column(field.y0, field.y1, size, space);
    for (y0, y1) in &ys {
        for (x0, x1) in &xs {
            cell.add(layer, Rect::new(*x0, *y0, *x1, *y1));
        }
    }
    Some(Rect::new(xs[0].0, ys[0].0, xs[xs.len() - 1].1, ys[ys.len() - 1].1))
}

/// Via2 cuts filling a field, with met2 around them by via2.5 and met3 by
/// m3.4. Returns the met2.
pub fn via2_array(cell: &mut Cell, field: Rect) -> Option<Rect> {
    let r = &RULES;
    let cuts = cut_array(cell, Layer::Via2, field, r.via2_size, r.via2_space)?;
    let met2 = cuts.grow(r.met2_via2_encl_end, r.met2_via2_encl_end);
    cell.add(Layer::Met2, met2);
    cell.add(Layer::Met3, cuts.grow(r.met3_via2_encl, r.met3_via2_encl));
    Some(met2)
}

// ---- Block wires ------------------------------------------------------------

/// Width of every signal wire on met2 and met3. Each is as wide as the via
/// pads on it, so that no pad leaves a jog beside a wire.
pub const WIRE: i64 = 340;

/// Reach of a wire past its end points, over the longest via pad.
pub const WIRE_END: i64 = 190;

/// Clearance kept from other metal when a via or a wire is placed.
pub const CLEARANCE: i64 = 300;

/// Search step for free places on a pin.
pub const STEP: i64 = 10;

/// Offset of a via2 from the via1 that it continues, so that no cuts stack.
pub const VIA_OFFSET: i64 = 600;

// ---- Block drawing helpers --------------------------------------------------

/// A straight wire between two points on one layer, with square ends.
pub fn wire(cell: &mut Cell, layer: Layer, from: (i64, i64), to: (i64, i64)) -> Rect {
    assert!(from.0 == to.0 || from.1 == to.1, "wires are straight");
    let (half_x, half_y) = if from.1 == to.1 { (WIRE_END, WIRE / 2) } else { (WIRE / 2, WIRE_END) };
    let rect = Rect::new(from.0.min(to.0) - half_x, from.1.min(to.1) - half_y, from.0.max(to.0) + half_x, from.1.max(to.1) + half_y);
    cell.add(layer, rect);
    rect
}

/// One via2 cut centred on a point, with met2 and met3 around it. A
/// horizontal pad keeps its met2 inside a 300 nm track.
pub fn via2(cell: &mut Cell, cx: i64, cy: i64, horizontal: bool) {
    let r = &RULES;
    let (long, short) = (r.via2_size + 2 * r.met2_via2_encl_end, r.via2_size + 2 * r.met2_via2_encl);
    let met2 = if horizontal { Rect::centred(cx, cy, long, short) } else { Rect::centred(cx, cy, RULES.via1_size + 2 * RULES.met2_via1_encl_end, long) };
    cell.add(Layer::Via2, Rect::centred(cx, cy, r.via2_size, r.via2_size));
    cell.add(Layer::Met2, met2);
    cell.add(Layer::Met3, Rect::centred(cx, cy, r.via2_size + 2 * r.met3_via2_encl, r.via2_size + 2 * r.met3_via2_encl));
}

/// Centre of a rectangle on the manufacturing grid.
pub fn mid(rect: &Rect) -> (i64, i64) {
    let (x, y) = rect.centre();
    (snap_down(x), snap_down(y))
}

/// True when no obstacle comes within `space` of the rectangle.
pub fn clear(obstacles: &[Rect], rect: &Rect, space: i64) -> bool {
    let grown = rect.grow(space, space);
    obstacles.iter().all(|o| o.x1 <= grown.x0 || o.x0 >= grown.x1 || o.y1 <= grown.y0 || o.y0 >= grown.y1)
}

/// The free height nearest `start` for a band from `x0` to `x1`, searched
/// between `low` and `high`.
pub fn free_y(obstacles: &[Rect], x0: i64, x1: i64, start: i64, low: i64, high: i64, what: &str) -> Result<i64, Error> {
    let half = WIRE / 2;
    let start = snap_down(start);
    let mut offset = 0;
    while start - offset >= low || start + offset <= high {
        for y in [start - offset, start + offset] {
            if y >= low && y <= high && clear(obstacles, &Rect::new(x0, y - half, x1, y + half), CLEARANCE) {
                return Ok(y);
            }
        }
        offset += STEP;
    }
    Err(Error::new("floorplan", format!("no free height for {what} between {low} and {high} nm")))
}

/// The free place along a track nearest `start`, clear of the cuts given.
pub fn free_x(cuts: &[Rect], track: &Rect, start: i64, what: &str) -> Result<i64, Error> {
    let reach = RULES.via2_size / 2 + RULES.met2_via2_encl_end;
    let low = snap_down(track.x0 + reach + 4);
    let high = snap_down(track.x1 - reach);
    let start = snap_down(start);
    let cy = mid(&track).1;
    let mut offset = 0;
    while start - offset >= low || start + offset <= high {
        for x in [start - offset, start + offset] {
            if x >= low && x <= high && clear(cuts, &Rect::centred(x, cy, RULES.via2_size, RULES.via2_size), RULES.via2_space) {
                return Ok(x);
            }
        }
        offset += STEP;
    }
    Err(Error::new("floorplan", format!("no free place on the {what} track")))
}

/// One pin of a placed instance on a given layer.
pub fn instance_pin(instance: &Instance, net: &str, layer: Layer) -> Result<Rect, Error> {
    let pins: Vec<Pin> = instance.pins(net).into_iter().filter(|p| p.layer == layer).collect();
    match pins.as_slice() {
        [one] => Ok(one.rect),
        _ => Err(Error::new(
            "instances",
            format!("{} ({}) has {} pins {net} on {:?}; one is needed", instance.name, instance.cell.name, pins.len(), layer),
        )),
    }
}

/// Placed shapes of an instance on one layer.
pub fn shapes(instance: &Instance, layer: Layer) -> Vec<Rect> {
    instance.cell.flattened().iter().filter(|s| s.layer == layer).map(|s| instance.place(&s.rect)).collect()
}

/// An instance of a cell at an origin, unflipped.
pub fn place(name: &str, cell: &Cell, x: i64, y: i64) -> Instance {
    Instance { name: name.to_string(), cell: Rc::new(cell.clone()), origin: (x, y), flip_x: false, flip_y: false }
}

/// The error of an instance that lacks a pin.
pub fn missing(instance: &Instance, net: &str) -> Error {
    Error::new("instances", format!("{} ({}) has no pin {net}", instance.name, instance.cell.name))
}

/// Via1 cuts filling a met2 rail over the met1 under it.
pub fn via1_field(cell: &mut Cell, field: Rect) {
    let r = &RULES;
    cut_array(cell, Layer::Via1, field.grow(-r.met1_via1_encl_end, -r.met1_via1_encl_end), r.via1_size, r.via1_space);
}

// ---- Block circuit ----------------------------------------------------------

/// Places each instance in the block and writes the block's circuit, one
/// subcircuit an instance with the nets joined to its ports in order.
pub fn join_instances(cell: &mut Cell, ports: &[&str], instances: Vec<(Instance, &[&str])>) -> Result<(), Error> {
    let mut subcircuits = Vec::new();
    for (instance, nets) in instances {
        if instance.cell.circuit.ports.len() != nets.len() {
            return Err(Error::new(
                "instances",
                format!("{} has ports {:?}; the amplifier joins {} nets to it", instance.cell.name, instance.cell.circuit.ports, nets.len()),
            ));
        }
        subcircuits.push(Subcircuit {
            name:    instance.name.clone(),
            circuit: instance.cell.name.clone(),
            nets:    nets.iter().map(|n| n.to_string()).collect(),
        });
        cell.instances.push(instance);
    }
    cell.circuit = Circuit { name: cell.name.clone(), ports: ports.iter().map(|p| p.to_string()).collect(), subcircuits, ..Default::default() };
    Ok(())
}

/// The block's drawn width, height and area as figures.
pub fn size_figures(cell: &mut Cell) {
    let bounds = bounding_box(cell.flattened().iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0));
    cell.figures.push(("width_um".to_string(), bounds.width() as f64 / 1000.0));
    cell.figures.push(("height_um".to_string(), bounds.height() as f64 / 1000.0));
    cell.figures.push(("area_um2".to_string(), bounds.area() as f64 / 1e6));
}
