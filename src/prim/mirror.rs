// -----------------------------------------------------------------------------
// prim/mirror.rs   Ratioed current mirror inside its guard ring
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::Rect;
use crate::netlist::Circuit;
use crate::prim::guardring::{guard_ring, TapKind};
use crate::route::{self, TRACK_SPACE, TRACK_WIDTH};
use crate::tech::{DeviceKind, Layer, RULES};
use crate::tile::mos::{self, StripNets, StripParams, BAR_HEIGHT};
use crate::tile::pattern::{self, Slot, Terminal};
use crate::Error;

#[derive(Clone, Debug)]
pub struct MirrorParams {
    pub name:             String,
    pub kind:             DeviceKind,
    pub width:            i64, // per finger, nm
    pub length:           i64, // nm
    pub fingers_per_unit: u32,
    pub ratios:           Vec<u32>,
    pub dummies:          u32,
    pub pattern:          Option<String>,
}

// ---- Vertical plan ----------------------------------------------------------

/// Diffusion to the dummy gates' poly bar, clear of licon.14 for its contact.
const DUMMY_BAR_GAP: i64 = 300;

/// Diffusion to the active gates' poly bar.
const GATE_BAR_GAP: i64 = 350;

/// Gate bar to the first met2 track.
const TRACK_GAP: i64 = 400;

/// Clearance from the drawn devices to the inner edge of the ring's tap.
const RING_CLEARANCE: i64 = 500;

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

// ---- Generator --------------------------------------------------------------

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
    mos::check_params(&StripParams { kind: params.kind, width: params.width, length: params.length })
}

/// Rows of the mirror's pattern, from the parameters or the automatic pattern.
pub fn rows(params: &MirrorParams) -> Result<Vec<Vec<Slot>>, Error> {
    let counts: Vec<usize> = params.ratios.iter().map(|r| (*r * params.fingers_per_unit) as usize).collect();
    let rows = match &params.pattern {
        Some(text) => pattern::parse(text, counts.len())?,
        None => vec![pattern::automatic_row(&counts, params.dummies as usize, mos::row_geometry(params.length))?],
    };
    if rows.len() != 1 {
        return Err(Error::new("pattern", "the mirror is drawn in one row".to_string()));
    }
    let drawn = pattern::finger_counts(&rows, counts.len());
    if drawn != counts {
        return Err(Error::new(
            "pattern",
            format!("'{}' draws {:?} fingers where the ratio asks for {:?}", pattern::format(&rows), drawn, counts),
        ));
    }
    let row = &rows[0];
    let leading = row.iter().take_while(|s| **s == Slot::Dummy).count();
    let trailing = row.iter().rev().take_while(|s| **s == Slot::Dummy).count();
    let inner = row.iter().filter(|s| **s == Slot::Dummy).count() - leading - trailing.min(row.len() - leading);
    if leading != params.dummies as usize || trailing != params.dummies as usize || inner != 0 {
        return Err(Error::new(
            "pattern",
            format!("'{}' must hold exactly {} dummies at each end and none inside", pattern::format(&rows), params.dummies),
        ));
    }
    Ok(rows)
}

pub fn mirror(params: &MirrorParams) -> Result<Cell, Error> {
    check(params)?;
    let rows = rows(params)?;
    let row = &rows[0];
    let count = params.ratios.len();
    let strip_params = StripParams { kind: params.kind, width: params.width, length: params.length };
    let mut cell = Cell::new(&params.name);
    let w = params.width;
    let strip = mos::draw_row(&mut cell, &strip_params, row, 0, 0)?;

    let outputs = output_names(count - 1);
    let mut drain_nets = vec!["IN".to_string()];
    drain_nets.extend(outputs.iter().cloned());
    let rail = rail(params.kind);

    // active gates up to a shared poly bar
    let bar_y0 = w + GATE_BAR_GAP;
    let bar_y1 = bar_y0 + BAR_HEIGHT;
    let active: Vec<&mos::Gate> = strip.gates.iter().filter(|g| matches!(g.slot, Slot::Finger(_))).collect();
    for gate in &active {
        cell.add(Layer::Poly, Rect::new(gate.x0, w, gate.x1, bar_y1));
    }
    let li_bar = mos::gate_bar(&mut cell, &active, bar_y0);

    // dummy gates down to their own bars, tied to the rail through the end contact
    let dummy_bar_y1 = -DUMMY_BAR_GAP;
    let lowest = mos::tie_dummies(&mut cell, &strip, dummy_bar_y1 - BAR_HEIGHT, dummy_bar_y1);

    // met2 tracks above the gate bar, one for each drain net
    let first_track = bar_y1 + TRACK_GAP + TRACK_WIDTH / 2;
    let track_y: Vec<i64> = (0..count).map(|i| first_track + i as i64 * (TRACK_WIDTH + TRACK_SPACE)).collect();
    let top = track_y[count - 1] + TRACK_WIDTH / 2;

    // the ring, clear of everything drawn
    let inner = Rect::new(
        strip.diff.x0 - RING_CLEARANCE,
        lowest - RING_CLEARANCE,
        strip.diff.x1 + RING_CLEARANCE,
        top + RING_CLEARANCE,
    );
    let tap_kind = if params.kind.is_pmos() { TapKind::Well } else { TapKind::Substrate };
    let ring = guard_ring(&mut cell, inner, tap_kind);
    let ring_bottom = ring.met1[0];

    // straps: sources down to the ring, drains up to their tracks
    let mut track_span: Vec<Option<(i64, i64)>> = vec![None; count];
    for contact in &strip.contacts {
        match contact.terminal {
            Terminal::Source => {
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, ring_bottom.y0, contact.strap.x1, contact.strap.y1));
            }
            Terminal::Drain(device) => {
                let cy = track_y[device];
                let top = cy + RULES.via1_size / 2 + RULES.met1_via1_encl_end;
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, top));
                route::via1(&mut cell, contact.centre, cy);
                let span = track_span[device].get_or_insert((contact.centre, contact.centre));
                span.0 = span.0.min(contact.centre);
                span.1 = span.1.max(contact.centre);
                if device == 0 {
                    route::mcon(&mut cell, contact.centre, li_bar.centre().1);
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

    // circuit
    let names: Vec<String> = (1..=count).map(|i| format!("M{i}")).collect();
    let gates = vec!["IN".to_string(); count];
    let nets = StripNets { drains: &drain_nets, gates: &gates, source: rail, body: rail };
    let (devices, _) = mos::devices(&strip, &strip_params, &nets, &names, "MDUMMY", 0);
    let mut ports = drain_nets.clone();
    ports.push(rail.to_string());
    cell.circuit = Circuit { name: params.name.clone(), ports, devices, ..Default::default() };

    // centroid errors and signed offsets, reported in nm
    for (device, error) in mos::centroid_errors(&strip, count).iter().enumerate() {
        cell.figures.push((format!("centroid_error_nm.{}", pattern::letter(device)), *error as f64));
    }
    for (device, offset) in mos::centroid_offsets(&strip, count).iter().enumerate() {
        cell.figures.push((format!("centroid_offset_nm.{}", pattern::letter(device)), *offset));
    }
    cell.figures.push(("finger_pitch_nm".to_string(), (mos::TERMINAL_WIDTH + params.length) as f64));
    Ok(cell)
}
