// -----------------------------------------------------------------------------
// prim/switch.rs   Multi-finger NMOS switch inside its guard ring
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::Rect;
use crate::netlist::Circuit;
use crate::prim::guardring::{check_latchup, guard_ring, TapKind};
use crate::route::{self, TRACK_SPACE};
use crate::tech::{DeviceKind, Layer, RULES};
use crate::tile::mos::{self, StripNets, StripParams, BAR_HEIGHT};
use crate::tile::pattern::{self, Slot, Terminal};
use crate::Error;

#[derive(Clone, Debug)]
pub struct SwitchParams {
    pub name:    String,
    pub kind:    DeviceKind,
    pub width:   i64, // per finger, nm
    pub length:  i64, // nm
    pub fingers: u32,
    pub dummies: u32,
}

/// Device kind when cells.toml names none.
pub const DEFAULT_KIND: DeviceKind = DeviceKind::NfetLvt;

// ---- Vertical plan ----------------------------------------------------------

// The active gates fall to a poly bar below the strip, under the dummies'
// own bars, and the met2 tracks lie above the strip, so no strap crosses
// the gate bar.

/// Diffusion to the dummy gates' poly bar below, clear of licon.14.
const DUMMY_BAR_GAP: i64 = 300;

/// Dummy bar to the active gates' poly bar below it, over poly.2 and npc.2.
const BAR_STACK_GAP: i64 = 300;

/// Diffusion to the S track.
const TRACK_GAP: i64 = 300;

/// Width of the D and S tracks, which carry the switch current.
pub const POWER_TRACK_WIDTH: i64 = 2000;

/// Clearance from the drawn devices to the inner edge of the ring's tap.
const RING_CLEARANCE: i64 = 500;

// ---- Ports ------------------------------------------------------------------

pub fn ports() -> Vec<String> {
    ["D", "G", "S", "VSS"].iter().map(|s| s.to_string()).collect()
}

// ---- Checks -----------------------------------------------------------------

pub fn check(params: &SwitchParams) -> Result<(), Error> {
    if params.kind.is_pmos() {
        return Err(Error::new(
            "device",
            format!("{} is refused; a switch is nfet_01v8_lvt or nfet_01v8", params.kind.name()),
        ));
    }
    if params.fingers == 0 {
        return Err(Error::new("fingers", "0 fingers; at least 2 are needed".to_string()));
    }
    if params.fingers % 2 != 0 {
        return Err(Error::new(
            "fingers",
            format!("{} fingers is odd; an even count is needed so that both ends of the run are sources", params.fingers),
        ));
    }
    if params.dummies == 0 || params.dummies > 4 {
        return Err(Error::new("dummies", format!("{} dummies per end is outside 1 to 4", params.dummies)));
    }
    mos::check_params(&StripParams { kind: params.kind, width: params.width, length: params.length })
}

// ---- Generator --------------------------------------------------------------

/// Via1 cuts up a strap at `cx` where it crosses a track, as many as fit.
/// Returns the lowest and highest cut edges.
fn via_column(cell: &mut Cell, cx: i64, track: &Rect) -> (i64, i64) {
    let r = &RULES;
    let cuts = mos::column(track.y0 + r.met2_via1_encl_end, track.y1 - r.met2_via1_encl_end, r.via1_size, r.via1_space);
    for (a, b) in &cuts {
        cell.add(Layer::Via1, Rect::new(cx - r.via1_size / 2, *a, cx + r.via1_size / 2, *b));
    }
    (cuts[0].0, cuts[cuts.len() - 1].1)
}

pub fn switch(params: &SwitchParams) -> Result<Cell, Error> {
    check(params)?;
    let row = pattern::symmetric_row(&[params.fingers as usize], params.dummies as usize)?;
    let strip_params = StripParams { kind: params.kind, width: params.width, length: params.length };
    let mut cell = Cell::new(&params.name);
    let r = &RULES;
    let strip = mos::draw_row(&mut cell, &strip_params, &row, 0, 0)?;

    // dummy gates down to their own bars, tied to S through the end contact
    let dummy_bar_y1 = -DUMMY_BAR_GAP;
    let dummy_bar_y0 = dummy_bar_y1 - BAR_HEIGHT;
    mos::tie_dummies(&mut cell, &strip, dummy_bar_y0, dummy_bar_y1);

    // active gates down past the dummy bars to the gate bar
    let gate_bar_y1 = dummy_bar_y0 - BAR_STACK_GAP;
    let gate_bar_y0 = gate_bar_y1 - BAR_HEIGHT;
    let active: Vec<&mos::Gate> = strip.gates.iter().filter(|g| matches!(g.slot, Slot::Finger(_))).collect();
    for gate in &active {
        cell.add(Layer::Poly, Rect::new(gate.x0, gate_bar_y0, gate.x1, strip.bottom));
    }
    let li_bar = mos::gate_bar(&mut cell, &active, gate_bar_y0);

    // mcons along the li1 bar up to the met1 gate bar
    let gate_cy = li_bar.centre().1;
    let mcons = mos::column(li_bar.x0 + r.met1_mcon_encl_end, li_bar.x1 - r.met1_mcon_encl_end, r.mcon_size, r.mcon_space);
    for (a, b) in &mcons {
        cell.add(Layer::Mcon, Rect::new(*a, gate_cy - r.mcon_size / 2, *b, gate_cy + r.mcon_size / 2));
    }
    let gate_metal = Rect::new(
        li_bar.x0,
        gate_cy - r.mcon_size / 2 - r.met1_mcon_encl,
        li_bar.x1,
        gate_cy + r.mcon_size / 2 + r.met1_mcon_encl,
    );
    cell.add(Layer::Met1, gate_metal);

    // met2 tracks above the strip: S nearer, D beyond
    let s_y0 = strip.top + TRACK_GAP;
    let d_y0 = s_y0 + POWER_TRACK_WIDTH + TRACK_SPACE;
    let mut source_span: Option<(i64, i64)> = None;
    let mut drain_span: Option<(i64, i64)> = None;
    for contact in &strip.contacts {
        let span = match contact.terminal {
            Terminal::Source => source_span.get_or_insert((contact.centre, contact.centre)),
            Terminal::Drain(_) => drain_span.get_or_insert((contact.centre, contact.centre)),
        };
        span.0 = span.0.min(contact.centre);
        span.1 = span.1.max(contact.centre);
    }
    let pad = r.via1_size / 2 + r.met2_via1_encl_end;
    let (s_x0, s_x1) = source_span.ok_or_else(|| Error::new("fingers", "the strip has no source".to_string()))?;
    let (d_x0, d_x1) = drain_span.ok_or_else(|| Error::new("fingers", "the strip has no drain".to_string()))?;
    let source_track = Rect::new(s_x0 - pad, s_y0, s_x1 + pad, s_y0 + POWER_TRACK_WIDTH);
    let drain_track = Rect::new(d_x0 - pad, d_y0, d_x1 + pad, d_y0 + POWER_TRACK_WIDTH);
    cell.add(Layer::Met2, source_track);
    cell.add(Layer::Met2, drain_track);

    // straps: sources up to S, drains across S on met1 up to D
    for contact in &strip.contacts {
        let track = match contact.terminal {
            Terminal::Source => &source_track,
            Terminal::Drain(_) => &drain_track,
        };
        let (_, top_cut) = via_column(&mut cell, contact.centre, track);
        cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, top_cut + r.met1_via1_encl_end));
    }

    // the ring, clear of everything drawn
    let drawn = cell.boundary();
    let inner = Rect::new(
        strip.diff.x0 - RING_CLEARANCE,
        drawn.y0 - RING_CLEARANCE,
        strip.diff.x1 + RING_CLEARANCE,
        drawn.y1 + RING_CLEARANCE,
    );
    check_latchup(strip.bottom, strip.top, inner, "w")?;
    let ring = guard_ring(&mut cell, inner, TapKind::Substrate);

    // pins
    route::pin(&mut cell, "D", Layer::Met2, drain_track);
    route::pin(&mut cell, "G", Layer::Met1, gate_metal);
    route::pin(&mut cell, "S", Layer::Met2, source_track);
    for rect in &ring.met1 {
        route::pin(&mut cell, "VSS", Layer::Met1, *rect);
    }

    // circuit: one device, dummies on S
    let drains = ["D".to_string()];
    let gates = ["G".to_string()];
    let names = ["M1".to_string()];
    let nets = StripNets { drains: &drains, gates: &gates, source: "S", body: "VSS" };
    let (devices, _) = mos::devices(&strip, &strip_params, &nets, &names, "MDUMMY", 0);
    cell.circuit = Circuit { name: params.name.clone(), ports: ports(), devices, ..Default::default() };
    Ok(cell)
}
