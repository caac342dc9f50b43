// -----------------------------------------------------------------------------
// prim/mirror.rs   Ratioed current mirror inside its guard ring
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::{snap_down, Rect};
use crate::netlist::Circuit;
use crate::prim::cascode::{cascode_mirror, CascodeParams};
use crate::prim::guardring::{
    check_latchup_between, enclosing_taps, guard_ring, latchup_reach, strap_across, TapKind, LATCHUP_DISTANCE, TAP_WIDTH,
};
use crate::route::{self, TRACK_SPACE, TRACK_WIDTH};
use crate::tech::{DeviceKind, Layer, RULES};
use crate::tile::mos::{self, StripNets, StripParams, BAR_HEIGHT};
use crate::tile::pattern::{self, Slot, Terminal};
use crate::Error;

/// Parameters of a ratioed current mirror, lengths in nanometres. The first
/// entry of `ratios` is the reference and each further entry an output. With
/// a cascode row the mirror is drawn in its cascode form (prim/cascode.rs).
#[derive(Clone, Debug)]
pub struct MirrorParams {
    pub name:             String,
    pub kind:             DeviceKind,
    pub width:            i64, // per finger, nm
    pub length:           i64, // nm
    pub fingers_per_unit: u32,
    pub ratios:           Vec<u32>,
    pub rows:             u32,
    pub dummies:          u32,
    pub pattern:          Option<String>,
    pub cascode:          Option<CascodeParams>,
}

// ---- Vertical plan ----------------------------------------------------------

// Row 0 has its diffusion at the bottom, the active gates' poly bar above it
// and the met2 drain tracks above the bar. A second row is drawn mirrored in
// y above the tracks, its bar under its diffusion, so that both rows share
// one track per drain net. Each row's dummy bar lies on its outer side.

/// Diffusion to the dummy gates' poly bar, clear of licon.14 for its contact.
const DUMMY_BAR_GAP: i64 = 300;

/// Diffusion to the active gates' poly bar.
const GATE_BAR_GAP: i64 = 350;

/// Gate bar to the first met2 track.
const TRACK_GAP: i64 = 400;

/// Clearance from the drawn devices to the inner edge of the ring's tap.
const RING_CLEARANCE: i64 = 500;

// ---- Tap strap between rows -------------------------------------------------

// Each row of a two-row mirror faces the other row on its inner edge, and
// the ring's bottom and top sides are its only taps. Where a row would lie
// LATCHUP_DISTANCE or more from them, a strap of taps crosses the ring
// midway between the two rows' gate bars, under the met2 drain tracks. It
// carries no met1, so the drain straps and their vias cross it, and the
// space between the bars holds it with the ring's clearance on both sides,
// so no gap of the plan widens.

/// Npc of a gate bar past its poly, above and below.
const BAR_NPC_OVERHANG: i64 = RULES.npc_licon_encl - RULES.poly_licon_encl_end;

/// Space between the two rows' gate bars with the fewest tracks, two.
const BARS_SPACE_LEAST: i64 = 2 * TRACK_GAP + 2 * TRACK_WIDTH + TRACK_SPACE;

// The strap keeps the ring's clearance to the npc of both bars.
const _: () = assert!(BARS_SPACE_LEAST - 2 * BAR_NPC_OVERHANG >= 2 * RING_CLEARANCE + TAP_WIDTH);

/// The strap between two rows, as its tap, or none where every row lies
/// within the latch-up distance of the ring's bottom and top sides. The
/// bars' poly spans from `lower_bar_top` to `upper_bar_bottom`.
fn strap_between_rows(strips: &[mos::Strip], inner: Rect, lower_bar_top: i64, upper_bar_bottom: i64) -> Vec<Rect> {
    let needed = strips.len() == 2 && strips.iter().any(|s| latchup_reach(s.bottom, s.top, inner.y0, inner.y1) >= LATCHUP_DISTANCE);
    if !needed {
        return Vec::new();
    }
    let y0 = snap_down((lower_bar_top + upper_bar_bottom) / 2 - TAP_WIDTH / 2);
    vec![Rect::new(inner.x0, y0, inner.x1, y0 + TAP_WIDTH)]
}

// ---- Ports ------------------------------------------------------------------

/// Output port names: OUT alone, or OUT1, OUT2 and so on.
pub fn output_names(count: usize) -> Vec<String> {
    if count == 1 {
        vec!["OUT".to_string()]
    } else {
        (1..=count).map(|i| format!("OUT{i}")).collect()
    }
}

pub fn rail(kind: DeviceKind) -> &'static str {
    if kind.is_pmos() { "VDD" } else { "VSS" }
}

// ---- Checks and pattern -----------------------------------------------------

/// Most rows that a mirror is drawn in.
pub const MAX_ROWS: u32 = 2;

/// Fingers of each device over all rows.
pub fn finger_counts(params: &MirrorParams) -> Vec<usize> {
    params.ratios.iter().map(|r| (*r * params.fingers_per_unit) as usize).collect()
}

pub fn check(params: &MirrorParams) -> Result<(), Error> {
    if params.fingers_per_unit == 0 {
        return Err(Error::new("fingers", "fingers per unit is 0; at least 1 is needed".to_string()));
    }
    if params.ratios.len() < 2 {
        return Err(Error::new("ratio", "a mirror needs a reference and at least one output".to_string()));
    }
    if let Some(i) = params.ratios.iter().position(|&r| r == 0) {
        return Err(Error::new("ratio", format!("entry {} of the ratio list is 0; every entry must be at least 1", i + 1)));
    }
    if params.dummies > 4 {
        return Err(Error::new("dummies", format!("{} dummies per end is over the limit of 4", params.dummies)));
    }
    check_rows(params)?;
    mos::check_params(&StripParams { kind: params.kind, width: params.width, length: params.length })
}

/// Refuses a row count other than 1 or 2, and an odd finger count that two
/// rows cannot split evenly.
pub fn check_rows(params: &MirrorParams) -> Result<(), Error> {
    if params.rows == 0 || params.rows > MAX_ROWS {
        return Err(Error::new("rows", format!("rows = {}; a mirror is drawn in 1 or 2 rows", params.rows)));
    }
    let counts = finger_counts(params);
    if params.rows == 2 && counts.iter().any(|c| c % 2 != 0) {
        return Err(Error::new(
            "rows",
            format!("rows = 2 splits every device's fingers evenly over both rows, but the ratio asks for {counts:?} fingers, which holds an odd count"),
        ));
    }
    Ok(())
}

/// Rows of the mirror's pattern, from the parameters or the automatic
/// pattern. Every row is the same and draws its share of each device.
pub fn rows(params: &MirrorParams) -> Result<Vec<Vec<Slot>>, Error> {
    check_rows(params)?;
    pattern_rows(params, params.rows as usize)
}

/// Rows of the pattern for a given row count whose every device's fingers
/// split evenly over the rows, which the caller has checked.
pub fn pattern_rows(params: &MirrorParams, rows_asked: usize) -> Result<Vec<Vec<Slot>>, Error> {
    let counts: Vec<usize> = finger_counts(params).iter().map(|c| c / rows_asked).collect();
    let rows = match &params.pattern {
        Some(text) => pattern::parse(text, counts.len())?,
        None => vec![pattern::automatic_row(&counts, params.dummies as usize, mos::row_geometry(params.length))?; rows_asked],
    };
    if rows.len() != rows_asked {
        return Err(Error::new(
            "pattern",
            format!("'{}' has {} rows where the mirror is drawn in {}", pattern::format(&rows), rows.len(), rows_asked),
        ));
    }
    for row in &rows {
        let drawn = pattern::finger_counts(std::slice::from_ref(row), counts.len());
        if drawn != counts {
            let asked = if rows_asked == 1 { "the ratio asks for" } else { "each row must draw" };
            return Err(Error::new(
                "pattern",
                format!("'{}' draws {:?} fingers in a row where {asked} {:?}", pattern::format(&rows), drawn, counts),
            ));
        }
        let leading = row.iter().take_while(|s| **s == Slot::Dummy).count();
        let trailing = row.iter().rev().take_while(|s| **s == Slot::Dummy).count();
        let inner = row.iter().filter(|s| **s == Slot::Dummy).count() - leading - trailing.min(row.len() - leading);
        if leading != params.dummies as usize || trailing != params.dummies as usize || inner != 0 {
            return Err(Error::new(
                "pattern",
                format!("'{}' must hold exactly {} dummies at each end of a row and none inside", pattern::format(&rows), params.dummies),
            ));
        }
    }
    if rows.iter().any(|row| *row != rows[0]) {
        return Err(Error::new("pattern", format!("'{}' has rows that differ; both rows of a mirror carry one pattern", pattern::format(&rows))));
    }
    Ok(rows)
}

// ---- Generator --------------------------------------------------------------

/// The mirror cell, or the first parameter that it refuses.
pub fn mirror(params: &MirrorParams) -> Result<Cell, Error> {
    if let Some(cascode) = &params.cascode {
        return cascode_mirror(params, cascode);
    }
    check(params)?;
    let rows = rows(params)?;
    let count = params.ratios.len();
    let strip_params = StripParams { kind: params.kind, width: params.width, length: params.length };
    let mut cell = Cell::new(&params.name);
    let w = params.width;
    let via_top = RULES.via1_size / 2 + RULES.met1_via1_encl_end;

    let outputs = output_names(count - 1);
    let mut drain_nets = vec!["IN".to_string()];
    drain_nets.extend(outputs.iter().cloned());
    let rail = rail(params.kind);

    // row 0 plan: active gate bar above the diffusion, tracks above the bar
    let bar_y0 = w + GATE_BAR_GAP;
    let bar_y1 = bar_y0 + BAR_HEIGHT;
    let first_track = bar_y1 + TRACK_GAP + TRACK_WIDTH / 2;
    let track_y: Vec<i64> = (0..count).map(|i| first_track + i as i64 * (TRACK_WIDTH + TRACK_SPACE)).collect();
    let top = track_y[count - 1] + TRACK_WIDTH / 2;

    // row 1 plan, mirrored in y about the tracks
    let upper_bar_y0 = top + TRACK_GAP;
    let upper_bar_y1 = upper_bar_y0 + BAR_HEIGHT;
    let upper_diff_y0 = upper_bar_y1 + GATE_BAR_GAP;

    // rows of fingers
    let mut strips = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        let y0 = if index == 0 { 0 } else { upper_diff_y0 };
        strips.push(mos::draw_row(&mut cell, &strip_params, row, 0, y0)?);
    }

    // active gates to each row's shared poly bar, on the side of the tracks
    let mut li_bars = Vec::new();
    for (index, strip) in strips.iter().enumerate() {
        let active: Vec<&mos::Gate> = strip.gates.iter().filter(|g| matches!(g.slot, Slot::Finger(_))).collect();
        let li_bar = if index == 0 {
            for gate in &active {
                cell.add(Layer::Poly, Rect::new(gate.x0, w, gate.x1, bar_y1));
            }
            mos::gate_bar(&mut cell, &active, bar_y0)
        } else {
            for gate in &active {
                cell.add(Layer::Poly, Rect::new(gate.x0, upper_bar_y0, gate.x1, strip.bottom));
            }
            mos::gate_bar(&mut cell, &active, upper_bar_y0)
        };
        li_bars.push(li_bar);
    }

    // dummy gates to their own bars on the outer side, tied to the rail through the end contact
    let dummy_bar_y1 = -DUMMY_BAR_GAP;
    let lowest = mos::tie_dummies(&mut cell, &strips[0], dummy_bar_y1 - BAR_HEIGHT, dummy_bar_y1);
    let highest = match strips.get(1) {
        Some(upper) => {
            let upper_dummy_bar_y0 = upper.top + DUMMY_BAR_GAP;
            mos::tie_dummies_above(&mut cell, upper, upper_dummy_bar_y0, upper_dummy_bar_y0 + BAR_HEIGHT)
        }
        None => top,
    };

    // the ring, clear of everything drawn, and a strap between rows where latch-up needs one
    let diff = strips[0].diff;
    let inner = Rect::new(diff.x0 - RING_CLEARANCE, lowest - RING_CLEARANCE, diff.x1 + RING_CLEARANCE, highest + RING_CLEARANCE);
    let straps = strap_between_rows(&strips, inner, bar_y1, upper_bar_y0);
    for strip in &strips {
        let (below, above) = enclosing_taps(strip.bottom, strip.top, inner, &straps);
        check_latchup_between(strip.bottom, strip.top, below, above, "w")?;
    }
    let tap_kind = if params.kind.is_pmos() { TapKind::Well } else { TapKind::Substrate };
    let ring = guard_ring(&mut cell, inner, tap_kind);
    for strap in &straps {
        strap_across(&mut cell, inner, strap.y0, tap_kind);
    }
    let ring_bottom = ring.met1[0];
    let ring_top = ring.met1[1];

    // straps: sources out to the ring's nearer side, drains to their tracks
    let mut track_span: Vec<Option<(i64, i64)>> = vec![None; count];
    for (index, strip) in strips.iter().enumerate() {
        for contact in &strip.contacts {
            match contact.terminal {
                Terminal::Source => {
                    let strap = if index == 0 {
                        Rect::new(contact.strap.x0, ring_bottom.y0, contact.strap.x1, contact.strap.y1)
                    } else {
                        Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, ring_top.y1)
                    };
                    cell.add(Layer::Met1, strap);
                }
                Terminal::Drain(device) => {
                    let cy = track_y[device];
                    if index == 0 {
                        cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, cy + via_top));
                        route::via1(&mut cell, contact.centre, cy);
                    } else {
                        // row 1's drains lie over row 0's, whose via1 the strap reaches
                        cell.add(Layer::Met1, Rect::new(contact.strap.x0, cy - via_top, contact.strap.x1, contact.strap.y1));
                    }
                    let span = track_span[device].get_or_insert((contact.centre, contact.centre));
                    span.0 = span.0.min(contact.centre);
                    span.1 = span.1.max(contact.centre);
                    if device == 0 {
                        diode_tie(&mut cell, contact.centre, li_bars[index]);
                    }
                }
            }
        }
    }
    let pad = RULES.via1_size / 2 + RULES.met2_via1_encl_end;
    for device in 0..count {
        let (x0, x1) = track_span[device].ok_or_else(|| Error::new("pattern", format!("device {} has no drain", pattern::letter(device))))?;
        let rect = route::track(&mut cell, x0 - pad, x1 + pad, track_y[device]);
        route::pin(&mut cell, &drain_nets[device], Layer::Met2, rect);
    }
    for rect in &ring.met1 {
        route::pin(&mut cell, rail, Layer::Met1, *rect);
    }

    // circuit: one device per ratio entry over every row
    let names: Vec<String> = (1..=count).map(|i| format!("M{i}")).collect();
    let gates = vec!["IN".to_string(); count];
    let nets = StripNets { drains: &drain_nets, gates: &gates, source: rail, body: rail };
    let rows_drawn: Vec<&mos::Strip> = strips.iter().collect();
    let devices = mos::devices_over_rows(&rows_drawn, &strip_params, &nets, &names, "MDUMMY");
    let mut ports = drain_nets.clone();
    ports.push(rail.to_string());
    cell.circuit = Circuit { name: params.name.clone(), ports, devices, ..Default::default() };

    // centroid errors and signed offsets along the rows, reported in nm
    let strip = &strips[0];
    for (device, error) in mos::centroid_errors(strip, count).iter().enumerate() {
        cell.figures.push((format!("centroid_error_nm.{}", pattern::letter(device)), *error as f64));
    }
    for (device, offset) in mos::centroid_offsets(strip, count).iter().enumerate() {
        cell.figures.push((format!("centroid_offset_nm.{}", pattern::letter(device)), *offset));
    }

    // offsets across the rows, from the centres of the diffusions
    if strips.len() > 1 {
        for (device, offset) in row_offsets(&strips, count).iter().enumerate() {
            cell.figures.push((format!("centroid_error_nm.{}.y", pattern::letter(device)), offset.abs().trunc()));
            cell.figures.push((format!("centroid_offset_nm.{}.y", pattern::letter(device)), *offset));
        }
        cell.figures.push(("row_pitch_nm".to_string(), (strips[1].bottom - strips[0].bottom) as f64));
        cell.figures.push(("tap_straps".to_string(), straps.len() as f64));
    }
    cell.figures.push(("finger_pitch_nm".to_string(), (mos::TERMINAL_WIDTH + params.length) as f64));
    Ok(cell)
}

/// Ties a reference drain to the gates' li1 bar through an mcon on its strap.
/// Without dummies a drain can lie at the strip's end, past the bar, so the
/// bar's li1 is drawn out over the mcon. A short gap there would leave the
/// gates open and break li.3 and li.6.
fn diode_tie(cell: &mut Cell, x: i64, bar: Rect) {
    route::mcon(cell, x, bar.centre().1);
    let half = RULES.mcon_size / 2;
    if x - half < bar.x0 || x + half > bar.x1 {
        cell.add(Layer::Li, Rect::new(bar.x0.min(x - half), bar.y0, bar.x1.max(x + half), bar.y1));
    }
}

/// Signed centroid of each device across the rows, in nm, from the middle
/// of the rows' centres, negative downward.
pub fn row_offsets(strips: &[mos::Strip], devices: usize) -> Vec<f64> {
    let row_centre = |strip: &mos::Strip| (strip.bottom + strip.top) as f64 / 2.0;
    let low = strips.iter().map(row_centre).fold(f64::INFINITY, f64::min);
    let high = strips.iter().map(row_centre).fold(f64::NEG_INFINITY, f64::max);
    let centre = (low + high) / 2.0;
    (0..devices)
        .map(|device| {
            let ys: Vec<f64> = strips
                .iter()
                .flat_map(|strip| strip.gates.iter().filter(move |g| g.slot == Slot::Finger(device)).map(move |_| row_centre(strip)))
                .collect();
            if ys.is_empty() {
                return 0.0;
            }
            ys.iter().sum::<f64>() / ys.len() as f64 - centre
        })
        .collect()
}
