// -----------------------------------------------------------------------------
// prim/diffpair.rs   Common-centroid differential pair inside its ring
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::{Rect, GRID};
use crate::netlist::Circuit;
use crate::prim::guardring::{
    check_latchup_between, enclosing_taps, guard_ring, latchup_reach, strap_across, TapKind, LATCHUP_DISTANCE, TAP_WIDTH,
};
use crate::route::{self, TRACK_SPACE, TRACK_WIDTH};
use crate::tech::{DeviceKind, Layer, RULES};
use crate::tile::array::{self, CentroidError};
use crate::tile::mos::{self, Gate, StripNets, StripParams, BAR_HEIGHT};
use crate::tile::pattern::{self, Slot, Terminal};
use crate::Error;

#[derive(Clone, Debug)]
pub struct DiffPairParams {
    pub name:             String,
    pub kind:             DeviceKind,
    pub width:            i64, // per finger, nm
    pub length:           i64, // nm
    pub fingers_per_side: u32,
    pub rows:             u32,
    pub dummies:          u32,
    pub pattern:          Option<String>,
}

// ---- Vertical plan of one row -----------------------------------------------

// Device A's gates rise to a poly bar above the diffusion, device B's fall
// to one below it. The dummies' bars sit between B's bar and the diffusion,
// beside B's gates and never across them.

/// Diffusion to device A's poly bar above.
const GATE_BAR_GAP: i64 = 350;

/// Diffusion to the dummy gates' poly bar below, clear of licon.14.
const DUMMY_BAR_GAP: i64 = 300;

/// Dummy bar to device B's poly bar below it, over poly.2 and npc.2.
const BAR_STACK_GAP: i64 = 300;

/// A bar to the first met2 track.
const TRACK_GAP: i64 = 400;

/// Space left between one row's top and the next row's bottom.
const ROW_GAP: i64 = 250;

/// Clearance from the drawn devices to the inner edge of the ring's tap.
const RING_CLEARANCE: i64 = 500;

/// Space between two rows that holds a tap strap: the strap's tap with the
/// ring's clearance to the rows on both sides.
const STRAP_GAP: i64 = 2 * RING_CLEARANCE + TAP_WIDTH;

// ---- Side columns -----------------------------------------------------------

/// Width of a met1 column, equal to a via1 landing pad.
const COLUMN_WIDTH: i64 = RULES.via1_size + 2 * RULES.met1_via1_encl;

/// Pitch of the met1 columns beside the array.
const COLUMN_PITCH: i64 = 500;

/// Diffusion edge to the centre of the nearest column.
const COLUMN_OFFSET: i64 = 450;

// ---- Ports ------------------------------------------------------------------

/// Body net: the common source for PMOS, whose well is tied to it, and VSS
/// for NMOS, whose ring taps the substrate.
pub fn body(kind: DeviceKind) -> &'static str {
    if kind.is_pmos() { "S" } else { "VSS" }
}

pub fn ports(kind: DeviceKind) -> Vec<String> {
    let mut ports: Vec<String> = ["D1", "D2", "G1", "G2", "S"].iter().map(|s| s.to_string()).collect();
    if !kind.is_pmos() {
        ports.push("VSS".to_string());
    }
    ports
}

// ---- Checks and pattern -----------------------------------------------------

pub fn check(params: &DiffPairParams) -> Result<(), Error> {
    if params.rows == 0 {
        return Err(Error::new("rows", "0 rows; at least 1 is needed".to_string()));
    }
    if params.fingers_per_side == 0 {
        return Err(Error::new("fingers", "0 fingers per side; at least 2 are needed".to_string()));
    }
    if params.dummies == 0 || params.dummies > 4 {
        return Err(Error::new("dummies", format!("{} dummies per end is outside 1 to 4", params.dummies)));
    }
    mos::check_params(&StripParams { kind: params.kind, width: params.width, length: params.length })
}

/// Rows of the pair's pattern, from the parameters or the cross-coupled
/// default, with the finger counts and the dummies at each end checked.
pub fn rows(params: &DiffPairParams) -> Result<Vec<Vec<Slot>>, Error> {
    let per_side = params.fingers_per_side as usize;
    let rows = match &params.pattern {
        Some(text) => pattern::parse(text, 2)?,
        None => array::cross_coupled(per_side, params.rows as usize, params.dummies as usize)?,
    };
    if rows.len() != params.rows as usize {
        return Err(Error::new(
            "pattern",
            format!("'{}' has {} rows where rows = {}", pattern::format(&rows), rows.len(), params.rows),
        ));
    }
    let drawn = pattern::finger_counts(&rows, 2);
    if drawn != vec![per_side, per_side] {
        return Err(Error::new(
            "pattern",
            format!("'{}' draws {:?} fingers where {} per side are asked", pattern::format(&rows), drawn, per_side),
        ));
    }
    let dummies = params.dummies as usize;
    for row in &rows {
        let leading = row.iter().take_while(|s| **s == Slot::Dummy).count();
        let trailing = row.iter().rev().take_while(|s| **s == Slot::Dummy).count();
        let total = row.iter().filter(|s| **s == Slot::Dummy).count();
        if leading != dummies || trailing != dummies || total != 2 * dummies {
            return Err(Error::new(
                "pattern",
                format!("'{}' must hold exactly {dummies} dummies at each end of every row and none inside", pattern::format(&rows)),
            ));
        }
    }
    Ok(rows)
}

// ---- Tap straps between rows -----------------------------------------------

// The ring's bottom and top sides are the only taps of a pair in one or two
// rows. In more rows the inner rows lie farther from them, so a strap of taps
// across the ring is drawn between two rows wherever a row would otherwise lie
// LATCHUP_DISTANCE or more from a tap. A strap widens its own gap only.

/// Vertical extent of one row about its diffusion bottom.
#[derive(Clone, Copy, Debug)]
pub struct RowExtent {
    pub bottom: i64, // lowest drawn edge, below the diffusion
    pub top:    i64, // highest drawn edge, above the diffusion
    pub width:  i64, // diffusion height
}

impl RowExtent {
    /// Diffusion bottom to diffusion bottom of two rows with no strap between.
    pub fn pitch(&self) -> i64 {
        self.top - self.bottom + ROW_GAP
    }
}

/// Extent of a row of fingers `width` high: the npc of device B's poly bar
/// at the bottom and the via1 pads of the last met2 track at the top, as the
/// generator's row plan draws them.
pub fn row_extent(width: i64) -> RowExtent {
    let r = &RULES;
    let b_bar_y0 = -DUMMY_BAR_GAP - BAR_HEIGHT - BAR_STACK_GAP - BAR_HEIGHT;
    let last_track = width + GATE_BAR_GAP + BAR_HEIGHT + TRACK_GAP + TRACK_WIDTH / 2 + 2 * (TRACK_WIDTH + TRACK_SPACE);
    RowExtent {
        bottom: b_bar_y0 + r.poly_licon_encl_end - r.npc_licon_encl,
        top:    last_track + r.via1_size / 2 + r.met1_via1_encl_end,
        width,
    }
}

/// Diffusion bottoms of the rows and tap bottoms of the straps, where
/// `straps[k]` draws a strap between row k and row k + 1.
pub fn place_rows(extent: &RowExtent, straps: &[bool]) -> (Vec<i64>, Vec<i64>) {
    let mut rows = vec![0];
    let mut taps = Vec::new();
    for &strap in straps {
        let y0 = *rows.last().unwrap();
        if strap {
            taps.push(y0 + extent.top + RING_CLEARANCE);
            rows.push(y0 + extent.top + STRAP_GAP - extent.bottom);
        } else {
            rows.push(y0 + extent.pitch());
        }
    }
    (rows, taps)
}

/// Distance from each row's farthest diffusion to its nearer tap, with the
/// ring's inner edge at RING_CLEARANCE from the first and last rows.
pub fn row_reaches(extent: &RowExtent, straps: &[bool]) -> Vec<i64> {
    let (rows, taps) = place_rows(extent, straps);
    let last = *rows.last().unwrap();
    let inner = Rect::new(0, extent.bottom - RING_CLEARANCE, 0, last + extent.top + RING_CLEARANCE);
    let strap_rects: Vec<Rect> = taps.iter().map(|y| Rect::new(0, *y, 0, *y + TAP_WIDTH)).collect();
    rows.iter()
        .map(|y0| {
            let (below, above) = enclosing_taps(*y0, *y0 + extent.width, inner, &strap_rects);
            latchup_reach(*y0, *y0 + extent.width, below, above)
        })
        .collect()
}

/// Gaps that hold a strap, as few as keep every row within the latch-up
/// distance. Straps come in pairs mirrored about the middle gap, so that the
/// rows stay symmetric and the pattern's centroid holds. Each strap from the
/// bottom lies as high as the rows under it allow. A row that is too wide
/// even between two straps is left to the latch-up check, which refuses it.
pub fn strap_rows(extent: &RowExtent, count: usize) -> Vec<bool> {
    let mut straps = vec![false; count.saturating_sub(1)];
    let holds = |straps: &[bool], rows: std::ops::RangeInclusive<usize>| {
        let reaches = row_reaches(extent, straps);
        rows.into_iter().all(|k| reaches[k] < LATCHUP_DISTANCE)
    };
    let mut first = 0;
    while first < count && !holds(&straps, first..=count - 1 - first) {
        // highest gap at or under its mirror that keeps the rows below it
        let mut placed = None;
        for gap in (first..count.saturating_sub(1)).rev() {
            let mirror = count - 2 - gap;
            if gap > mirror {
                continue;
            }
            let mut trial = straps.clone();
            trial[gap] = true;
            trial[mirror] = true;
            if holds(&trial, first..=gap) {
                placed = Some((gap, trial));
                break;
            }
        }
        match placed {
            Some((gap, trial)) => {
                straps = trial;
                first = gap + 1;
            }
            None => break,
        }
    }
    straps
}

// ---- Generator --------------------------------------------------------------

/// A vertical met1 column between two heights, centred on `cx`.
fn column(cell: &mut Cell, cx: i64, y0: i64, y1: i64) -> Rect {
    let rect = Rect::new(cx - COLUMN_WIDTH / 2, y0, cx + COLUMN_WIDTH / 2, y1);
    cell.add(Layer::Met1, rect);
    rect
}

pub fn diffpair(params: &DiffPairParams) -> Result<Cell, Error> {
    check(params)?;
    let rows = rows(params)?;
    let strip_params = StripParams { kind: params.kind, width: params.width, length: params.length };
    let mut cell = Cell::new(&params.name);
    let w = params.width;
    let r = &RULES;

    // row plan, local to a row whose diffusion starts at 0
    let a_bar_y0 = w + GATE_BAR_GAP;
    let a_bar_y1 = a_bar_y0 + BAR_HEIGHT;
    let dummy_bar_y1 = -DUMMY_BAR_GAP;
    let dummy_bar_y0 = dummy_bar_y1 - BAR_HEIGHT;
    let b_bar_y1 = dummy_bar_y0 - BAR_STACK_GAP;
    let b_bar_y0 = b_bar_y1 - BAR_HEIGHT;
    let track_names = ["D1", "D2", "S"];
    let first_track = a_bar_y1 + TRACK_GAP + TRACK_WIDTH / 2;
    let track_local: Vec<i64> = (0..track_names.len()).map(|i| first_track + i as i64 * (TRACK_WIDTH + TRACK_SPACE)).collect();
    let via_top = r.via1_size / 2 + r.met1_via1_encl_end;
    let extent = row_extent(w);
    let row_bottom = extent.bottom;
    let pitch = extent.pitch();

    // rows of fingers, with a strap wherever latch-up needs one
    let straps_after = strap_rows(&extent, rows.len());
    let (row_y0, strap_y0) = place_rows(&extent, &straps_after);
    let mut strips = Vec::new();
    for (row, y0) in rows.iter().zip(&row_y0) {
        strips.push((mos::draw_row(&mut cell, &strip_params, row, 0, *y0)?, *y0));
    }

    // common centroid, held to one grid step
    let centred: Vec<(&mos::Strip, i64)> = strips.iter().map(|(s, y0)| (s, *y0 + w / 2)).collect();
    let errors = array::centroid_errors(&centred, 2);
    array::check_common_centroid(&errors, GRID as f64, &pattern::format(&rows))?;

    // columns beside the array: gates left, drains and source right
    let diff_x0 = strips.iter().map(|(s, _)| s.diff.x0).min().unwrap_or(0);
    let diff_x1 = strips.iter().map(|(s, _)| s.diff.x1).max().unwrap_or(0);
    let gate_column_x = [diff_x0 - COLUMN_OFFSET, diff_x0 - COLUMN_OFFSET - COLUMN_PITCH];
    let track_column_x: Vec<i64> = (0..track_names.len()).map(|i| diff_x1 + COLUMN_OFFSET + i as i64 * COLUMN_PITCH).collect();
    let mut gate_taps: [Vec<i64>; 2] = [Vec::new(), Vec::new()];
    let mut track_taps: Vec<Vec<i64>> = vec![Vec::new(); track_names.len()];
    let mut lowest = i64::MAX;

    for (strip, y0) in &strips {
        let y0 = *y0;
        let a_gates: Vec<&Gate> = strip.gates.iter().filter(|g| g.slot == Slot::Finger(0)).collect();
        let b_gates: Vec<&Gate> = strip.gates.iter().filter(|g| g.slot == Slot::Finger(1)).collect();

        // A up, B down, each to its bar and across to its column
        for gate in &a_gates {
            cell.add(Layer::Poly, Rect::new(gate.x0, y0 + w, gate.x1, y0 + a_bar_y1));
        }
        for gate in &b_gates {
            cell.add(Layer::Poly, Rect::new(gate.x0, y0 + b_bar_y0, gate.x1, y0));
        }
        for (side, (gates, bar_y0)) in [(&a_gates, a_bar_y0), (&b_gates, b_bar_y0)].into_iter().enumerate() {
            let li = mos::gate_bar(&mut cell, gates, y0 + bar_y0);
            let cy = (li.y0 + li.y1) / 2;
            let cx = gate_column_x[side];
            cell.add(Layer::Li, Rect::new(cx - r.li_width / 2, li.y0, li.x1, li.y1));
            route::mcon(&mut cell, cx, cy);
            gate_taps[side].push(cy);
        }

        // dummies down to their bars, tied to the end source through li1
        mos::tie_dummies(&mut cell, strip, y0 + dummy_bar_y0, y0 + dummy_bar_y1);
        lowest = lowest.min(y0 + row_bottom);

        // straps up to the tracks: drains to their own, sources to S
        let mut spans: Vec<Option<(i64, i64)>> = vec![None; track_names.len()];
        for contact in &strip.contacts {
            let track = match contact.terminal {
                Terminal::Drain(device) => device,
                Terminal::Source => 2,
            };
            let cy = y0 + track_local[track];
            cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, cy + via_top));
            route::via1(&mut cell, contact.centre, cy);
            let span = spans[track].get_or_insert((contact.centre, contact.centre));
            span.0 = span.0.min(contact.centre);
            span.1 = span.1.max(contact.centre);
        }
        let pad = r.via1_size / 2 + r.met2_via1_encl_end;
        for (track, span) in spans.iter().enumerate() {
            let (x0, _) = span.ok_or_else(|| Error::new("pattern", format!("a row has no {} terminal", track_names[track])))?;
            let cy = y0 + track_local[track];
            route::track(&mut cell, x0 - pad, track_column_x[track] + pad, cy);
            route::via1(&mut cell, track_column_x[track], cy);
            track_taps[track].push(cy);
        }
    }

    // columns, joined to each row's bars and tracks
    let mut columns: Vec<(String, Rect)> = Vec::new();
    for (side, taps) in gate_taps.iter().enumerate() {
        let y0 = taps.iter().min().unwrap() - via_top;
        let y1 = taps.iter().max().unwrap() + via_top;
        columns.push((format!("G{}", side + 1), column(&mut cell, gate_column_x[side], y0, y1)));
    }
    for (track, taps) in track_taps.iter().enumerate() {
        let y0 = taps.iter().min().unwrap() - via_top;
        let y1 = taps.iter().max().unwrap() + via_top;
        columns.push((track_names[track].to_string(), column(&mut cell, track_column_x[track], y0, y1)));
    }

    // the ring, clear of everything drawn
    let drawn = cell.boundary();
    let inner = Rect::new(
        drawn.x0.min(diff_x0) - RING_CLEARANCE,
        drawn.y0.min(lowest) - RING_CLEARANCE,
        drawn.x1 + RING_CLEARANCE,
        drawn.y1 + RING_CLEARANCE,
    );
    let straps: Vec<Rect> = strap_y0.iter().map(|y| Rect::new(inner.x0, *y, inner.x1, *y + TAP_WIDTH)).collect();
    for (strip, _) in &strips {
        let (below, above) = enclosing_taps(strip.bottom, strip.top, inner, &straps);
        check_latchup_between(strip.bottom, strip.top, below, above, "w")?;
    }
    let tap_kind = if params.kind.is_pmos() { TapKind::Well } else { TapKind::Substrate };
    let ring = guard_ring(&mut cell, inner, tap_kind);

    // straps across the ring, on the ring's net through its sides
    for strap in &straps {
        strap_across(&mut cell, inner, strap.y0, tap_kind);
    }

    // PMOS: the well's ring is the source, reached by the S column
    if params.kind.is_pmos() {
        let source_column = columns.iter().find(|(net, _)| net == "S").map(|(_, rect)| *rect).unwrap();
        let ring_bottom = ring.met1[0];
        cell.add(Layer::Met1, Rect::new(source_column.x0, ring_bottom.y0, source_column.x1, source_column.y1));
    }

    // pins
    for (net, rect) in &columns {
        route::pin(&mut cell, net, Layer::Met1, *rect);
    }
    if !params.kind.is_pmos() {
        for rect in &ring.met1 {
            route::pin(&mut cell, "VSS", Layer::Met1, *rect);
        }
    }

    // circuit: one device per side over every row
    let body = body(params.kind);
    let drains = ["D1".to_string(), "D2".to_string()];
    let gates = ["G1".to_string(), "G2".to_string()];
    let names = ["M1".to_string(), "M2".to_string()];
    let nets = StripNets { drains: &drains, gates: &gates, source: "S", body };
    let rows_drawn: Vec<&mos::Strip> = strips.iter().map(|(strip, _)| strip).collect();
    let devices = mos::devices_over_rows(&rows_drawn, &strip_params, &nets, &names, "MDUMMY");
    cell.circuit = Circuit { name: params.name.clone(), ports: ports(params.kind), devices, ..Default::default() };

    // centroid errors, reported in nm
    for (device, error) in errors.iter().enumerate() {
        let CentroidError { x, y } = *error;
        cell.figures.push((format!("centroid_error_nm.{}.x", pattern::letter(device)), x));
        cell.figures.push((format!("centroid_error_nm.{}.y", pattern::letter(device)), y));
    }
    cell.figures.push(("row_pitch_nm".to_string(), pitch as f64));
    cell.figures.push(("tap_straps".to_string(), straps.len() as f64));
    Ok(cell)
}
