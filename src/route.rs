// -----------------------------------------------------------------------------
// route.rs   Straps, tracks, via stacks and pins
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::{Layer, RULES};
use crate::tile::mos::column;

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
