// -----------------------------------------------------------------------------
// prim/guardring.rs   Guard rings and tap straps
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::{Layer, RULES};
use crate::tile::mos::column;

/// Body tap kind: P+ in the substrate or N+ in an nwell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    Substrate,
    Well,
}

/// Width of the tap in a ring or strap: one licon with licon.7 on both sides.
pub const TAP_WIDTH: i64 = RULES.licon_size + 2 * RULES.tap_licon_encl;

/// Width of the li1 over a tap.
pub const TAP_LI_WIDTH: i64 = 250;

/// Width of the met1 over a tap: one mcon with m1.5 on both sides.
pub const TAP_MET1_WIDTH: i64 = RULES.mcon_size + 2 * RULES.met1_mcon_encl_end;

/// Least distance from any diffusion to its body tap that the kit's
/// latch-up rules LU.2 and LU.3 leave, 15 um, less 0.5 um of margin for
/// Magic's own measure from the tap's edge.
pub const LATCHUP_DISTANCE: i64 = 14_500;

/// Refuses a row of diffusion between `bottom` and `top` whose farthest
/// point lies LATCHUP_DISTANCE or more from the ring's bottom and top
/// sides, where `inner` is the ring's inner edge. The error names the
/// parameter that sets the row's height.
pub fn check_latchup(bottom: i64, top: i64, inner: Rect, parameter: &str) -> Result<(), crate::Error> {
    check_latchup_between(bottom, top, inner.y0, inner.y1, parameter)
}

/// Refuses a row between `bottom` and `top` whose farthest point lies
/// LATCHUP_DISTANCE or more from both taps that enclose it, the nearer
/// edge of a tap below at `below` and of a tap above at `above`.
pub fn check_latchup_between(bottom: i64, top: i64, below: i64, above: i64, parameter: &str) -> Result<(), crate::Error> {
    let farthest = latchup_reach(bottom, top, below, above);
    if farthest >= LATCHUP_DISTANCE {
        return Err(crate::Error::new(
            parameter,
            format!(
                "a row of {} um lies {} um from its nearest tap, at or past the {} um that latch-up allows; draw narrower fingers",
                crate::netlist::um(top - bottom),
                crate::netlist::um(farthest),
                crate::netlist::um(LATCHUP_DISTANCE)
            ),
        ));
    }
    Ok(())
}

/// Distance from the farthest point of a row to the nearer of two taps.
pub fn latchup_reach(bottom: i64, top: i64, below: i64, above: i64) -> i64 {
    let middle = (below + above) / 2;
    if bottom <= middle && middle <= top {
        (above - below) / 2
    } else if top < middle {
        top - below
    } else {
        above - bottom
    }
}

/// Tap edges that enclose a row: the highest top edge at or under `bottom`
/// and the lowest bottom edge at or over `top`, among the ring's inner edge
/// and the straps across it.
pub fn enclosing_taps(bottom: i64, top: i64, inner: Rect, straps: &[Rect]) -> (i64, i64) {
    let below = straps.iter().map(|s| s.y1).filter(|y| *y <= bottom).fold(inner.y0, i64::max);
    let above = straps.iter().map(|s| s.y0).filter(|y| *y >= top).fold(inner.y1, i64::min);
    (below, above)
}

/// A met1 rail over a strap drawn by `strap_across`, from `x0` to `x1`,
/// with mcons down to the strap's li1. Returns the met1.
pub fn strap_rail(cell: &mut Cell, strap: Rect, x0: i64, x1: i64) -> Rect {
    let r = &RULES;
    let cy = strap.centre().1;
    let met1 = Rect::new(x0, cy - TAP_MET1_WIDTH / 2, x1, cy - TAP_MET1_WIDTH / 2 + TAP_MET1_WIDTH);
    cell.add(Layer::Met1, met1);
    cuts_along(cell, Layer::Mcon, x0 + r.met1_mcon_encl_end, x1 - r.met1_mcon_encl_end, cy, r.mcon_size, r.mcon_space, true);
    met1
}

/// The four sides of a drawn ring, as met1 rectangles.
#[derive(Clone, Debug)]
pub struct Ring {
    pub outer: Rect,
    pub inner: Rect,
    pub met1:  Vec<Rect>,
}

/// Draws a closed ring whose tap leaves `inner` clear. An N+ ring brings its
/// own nwell, which covers the whole inside.
pub fn guard_ring(cell: &mut Cell, inner: Rect, kind: TapKind) -> Ring {
    let r = &RULES;
    let w = TAP_WIDTH;
    let outer = inner.grow(w, w);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), // bottom
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1), // top
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1), // left
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1), // right
    ];
    for side in &sides {
        cell.add(Layer::Tap, *side);
    }

    // implant, inside and outside the tap
    let implant = match kind {
        TapKind::Substrate => Layer::Psdm,
        TapKind::Well => Layer::Nsdm,
    };
    let e = r.implant_tap_encl;
    let implant_outer = outer.grow(e, e);
    let implant_inner = inner.grow(-e, -e);
    cell.add(implant, Rect::new(implant_outer.x0, implant_outer.y0, implant_outer.x1, implant_inner.y0));
    cell.add(implant, Rect::new(implant_outer.x0, implant_inner.y1, implant_outer.x1, implant_outer.y1));
    cell.add(implant, Rect::new(implant_outer.x0, implant_inner.y0, implant_inner.x0, implant_inner.y1));
    cell.add(implant, Rect::new(implant_inner.x1, implant_inner.y0, implant_outer.x1, implant_inner.y1));
    if kind == TapKind::Well {
        cell.add(Layer::Nwell, outer.grow(r.nwell_ntap_encl, r.nwell_ntap_encl));
    }

    // li1 and met1 follow the tap's centre line
    let half = w / 2;
    let centre = Rect::new(outer.x0 + half, outer.y0 + half, outer.x1 - half, outer.y1 - half);
    let li = band(&centre, TAP_LI_WIDTH);
    let met1 = band(&centre, TAP_MET1_WIDTH);
    for rect in &li {
        cell.add(Layer::Li, *rect);
    }
    for rect in &met1 {
        cell.add(Layer::Met1, *rect);
    }

    // cuts along the sides, clear of each other at the corners
    // li.5 wants 80 nm of li1 past the corner licons along the side
    let licon = r.licon_size;
    let licon_end = half - TAP_LI_WIDTH / 2 + r.li_licon_encl_end;
    let corner_licon = licon_end + licon + r.licon_space;
    cuts_along(cell, Layer::Licon, outer.x0 + licon_end, outer.x1 - licon_end, centre.y0, licon, r.licon_space, true);
    cuts_along(cell, Layer::Licon, outer.x0 + licon_end, outer.x1 - licon_end, centre.y1, licon, r.licon_space, true);
    cuts_along(cell, Layer::Licon, outer.y0 + corner_licon, outer.y1 - corner_licon, centre.x0, licon, r.licon_space, false);
    cuts_along(cell, Layer::Licon, outer.y0 + corner_licon, outer.y1 - corner_licon, centre.x1, licon, r.licon_space, false);
    let mcon = r.mcon_size;
    let metal_end = (TAP_MET1_WIDTH - mcon) / 2;
    let corner_mcon = metal_end + mcon + r.mcon_space;
    cuts_along(cell, Layer::Mcon, outer.x0 + half - TAP_MET1_WIDTH / 2 + metal_end, outer.x1 - half + TAP_MET1_WIDTH / 2 - metal_end, centre.y0, mcon, r.mcon_space, true);
    cuts_along(cell, Layer::Mcon, outer.x0 + half - TAP_MET1_WIDTH / 2 + metal_end, outer.x1 - half + TAP_MET1_WIDTH / 2 - metal_end, centre.y1, mcon, r.mcon_space, true);
    cuts_along(cell, Layer::Mcon, outer.y0 + half - TAP_MET1_WIDTH / 2 + corner_mcon, outer.y1 - half + TAP_MET1_WIDTH / 2 - corner_mcon, centre.x0, mcon, r.mcon_space, false);
    cuts_along(cell, Layer::Mcon, outer.y0 + half - TAP_MET1_WIDTH / 2 + corner_mcon, outer.y1 - half + TAP_MET1_WIDTH / 2 - corner_mcon, centre.x1, mcon, r.mcon_space, false);

    Ring { outer, inner, met1 }
}

/// A straight strap of taps over `tap`, with its implant, li1 and met1.
pub fn tap_strap(cell: &mut Cell, tap: Rect, kind: TapKind) -> Rect {
    let r = &RULES;
    cell.add(Layer::Tap, tap);
    let implant = match kind {
        TapKind::Substrate => Layer::Psdm,
        TapKind::Well => Layer::Nsdm,
    };
    cell.add(implant, tap.grow(r.implant_tap_encl, r.implant_tap_encl));
    let horizontal = tap.width() >= tap.height();
    let (cx, cy) = tap.centre();
    let (li, met1) = if horizontal {
        (
            Rect::new(tap.x0 + r.tap_licon_encl - 80, cy - TAP_LI_WIDTH / 2, tap.x1 - r.tap_licon_encl + 80, cy + TAP_LI_WIDTH / 2),
            Rect::new(tap.x0 + 60, cy - TAP_MET1_WIDTH / 2, tap.x1 - 60, cy + TAP_MET1_WIDTH / 2),
        )
    } else {
        (
            Rect::new(cx - TAP_LI_WIDTH / 2, tap.y0 + r.tap_licon_encl - 80, cx + TAP_LI_WIDTH / 2, tap.y1 - r.tap_licon_encl + 80),
            Rect::new(cx - TAP_MET1_WIDTH / 2, tap.y0 + 60, cx + TAP_MET1_WIDTH / 2, tap.y1 - 60),
        )
    };
    cell.add(Layer::Li, li);
    cell.add(Layer::Met1, met1);
    if horizontal {
        cuts_along(cell, Layer::Licon, tap.x0 + r.tap_licon_encl, tap.x1 - r.tap_licon_encl, cy, r.licon_size, r.licon_space, true);
        cuts_along(cell, Layer::Mcon, met1.x0 + r.met1_mcon_encl_end, met1.x1 - r.met1_mcon_encl_end, cy, r.mcon_size, r.mcon_space, true);
    } else {
        cuts_along(cell, Layer::Licon, tap.y0 + r.tap_licon_encl, tap.y1 - r.tap_licon_encl, cx, r.licon_size, r.licon_space, false);
        cuts_along(cell, Layer::Mcon, met1.y0 + r.met1_mcon_encl_end, met1.y1 - r.met1_mcon_encl_end, cx, r.mcon_size, r.mcon_space, false);
    }
    met1
}

/// A strap of taps across a ring's inside, from `y0` up by TAP_WIDTH, whose
/// tap and li1 run into the ring's left and right sides. It carries no met1,
/// so that the met1 straps of the rows may cross it. Returns the tap.
pub fn strap_across(cell: &mut Cell, inner: Rect, y0: i64, kind: TapKind) -> Rect {
    let r = &RULES;
    let tap = Rect::new(inner.x0, y0, inner.x1, y0 + TAP_WIDTH);
    cell.add(Layer::Tap, tap);
    let implant = match kind {
        TapKind::Substrate => Layer::Psdm,
        TapKind::Well => Layer::Nsdm,
    };
    cell.add(implant, tap.grow(0, r.implant_tap_encl));
    let cy = y0 + TAP_WIDTH / 2;
    let ring_li = TAP_WIDTH / 2 + TAP_LI_WIDTH / 2;
    cell.add(Layer::Li, Rect::new(inner.x0 - ring_li, cy - TAP_LI_WIDTH / 2, inner.x1 + ring_li, cy - TAP_LI_WIDTH / 2 + TAP_LI_WIDTH));
    cuts_along(cell, Layer::Licon, inner.x0 + r.tap_licon_encl, inner.x1 - r.tap_licon_encl, cy, r.licon_size, r.licon_space, true);
    tap
}

/// The four sides of a band of a given width along a centre-line box.
fn band(centre: &Rect, width: i64) -> Vec<Rect> {
    let h = width / 2;
    vec![
        Rect::new(centre.x0 - h, centre.y0 - h, centre.x1 + h, centre.y0 - h + width),
        Rect::new(centre.x0 - h, centre.y1 - h, centre.x1 + h, centre.y1 - h + width),
        Rect::new(centre.x0 - h, centre.y0 - h, centre.x0 - h + width, centre.y1 - h + width),
        Rect::new(centre.x1 - h, centre.y0 - h, centre.x1 - h + width, centre.y1 - h + width),
    ]
}

/// Square cuts along a line between two limits.
fn cuts_along(cell: &mut Cell, layer: Layer, from: i64, to: i64, line: i64, size: i64, space: i64, horizontal: bool) {
    if to - from < size {
        return;
    }
    for (a, b) in column(from, to, size, space) {
        let rect = if horizontal {
            Rect::new(a, line - size / 2, b, line - size / 2 + size)
        } else {
            Rect::new(line - size / 2, a, line - size / 2 + size, b)
        };
        cell.add(layer, rect);
    }
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn latchup_distance_from_the_nearer_side() {
        // a ring from 0 to 40 um: the middle lies 20 um from both sides
        let inner = Rect::new(0, 0, 10_000, 40_000);
        assert_eq!(check_latchup(19_000, 21_000, inner, "w").unwrap_err().parameter, "w");
        // below the middle the row's top edge is the farthest point
        assert!(check_latchup(1_000, 14_499, inner, "w").is_ok());
        assert_eq!(check_latchup(1_000, 14_500, inner, "w").unwrap_err().parameter, "w");
        // above the middle its bottom edge is
        assert!(check_latchup(25_501, 39_000, inner, "cascode_w").is_ok());
        assert_eq!(check_latchup(25_500, 39_000, inner, "cascode_w").unwrap_err().parameter, "cascode_w");
        // a ring of 28.998 um puts its middle 14.499 um from both sides
        let low = Rect::new(0, 0, 10_000, 28_998);
        assert!(check_latchup(10_000, 20_000, low, "w").is_ok());
        let high = Rect::new(0, 0, 10_000, 29_000);
        assert!(check_latchup(10_000, 20_000, high, "w").is_err());
    }

    #[test]
    fn latchup_between_a_strap_and_the_ring() {
        // a strap at 20 to 20.41 um halves a ring of 40 um
        let inner = Rect::new(0, 0, 10_000, 40_000);
        let strap = Rect::new(0, 20_000, 10_000, 20_410);
        assert_eq!(enclosing_taps(1_000, 19_000, inner, &[strap]), (0, 20_000));
        assert_eq!(enclosing_taps(21_000, 39_000, inner, &[strap]), (20_410, 40_000));
        // a row that straddles the strap sees the ring alone
        assert_eq!(enclosing_taps(19_000, 21_000, inner, &[strap]), (0, 40_000));
        // the row's middle is 9.5 um from either tap, the ring alone leaves 20 um
        assert!(check_latchup_between(1_000, 19_000, 0, 20_000, "w").is_ok());
        assert!(check_latchup(1_000, 19_000, inner, "w").is_err());
        // just inside and just past the limit, below and above the middle
        assert!(check_latchup_between(100, 14_499, 0, 40_000, "w").is_ok());
        assert!(check_latchup_between(100, 14_500, 0, 40_000, "w").is_err());
        assert!(check_latchup_between(25_501, 39_000, 0, 40_000, "w").is_ok());
        assert!(check_latchup_between(25_500, 39_000, 0, 40_000, "w").is_err());
        // the nearer strap wins whichever is listed first
        let lower = Rect::new(0, 10_000, 10_000, 10_410);
        assert_eq!(enclosing_taps(12_000, 18_000, inner, &[lower, strap]), (10_410, 20_000));
        assert_eq!(enclosing_taps(12_000, 18_000, inner, &[strap, lower]), (10_410, 20_000));
    }

    #[test]
    fn rail_on_a_strap_lands_on_its_li1() {
        let mut cell = Cell::new("strap");
        let inner = Rect::new(0, 0, 10_000, 40_000);
        let strap = strap_across(&mut cell, inner, 20_000, TapKind::Substrate);
        let rail = strap_rail(&mut cell, strap, 2_000, 8_000);
        // the met1 stays on the strap, within the span asked
        assert!(rail.y0 >= strap.y0 && rail.y1 <= strap.y1);
        assert_eq!((rail.x0, rail.x1), (2_000, 8_000));
        // every mcon lies in the met1 and on the strap's li1
        let li: Vec<Rect> = cell.shapes_on(Layer::Li).cloned().collect();
        let mcons: Vec<Rect> = cell.shapes_on(Layer::Mcon).cloned().collect();
        assert!(mcons.len() > 10);
        for m in &mcons {
            assert!(m.x0 - rail.x0 >= RULES.met1_mcon_encl_end && rail.x1 - m.x1 >= RULES.met1_mcon_encl_end);
            assert!(m.y0 >= rail.y0 && m.y1 <= rail.y1);
            assert!(li.iter().any(|l| l.x0 <= m.x0 && l.x1 >= m.x1 && l.y0 <= m.y0 && l.y1 >= m.y1));
        }
    }
}
