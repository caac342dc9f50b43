// -----------------------------------------------------------------------------
// prim/cascode.rs   Cascode form of the current mirror
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::{snap_down, Rect};
use crate::netlist::{Circuit, Mos};
use crate::prim::cascode_pairs::cascode_pairs;
use crate::prim::guardring::{check_latchup, guard_ring, TapKind};
use crate::prim::mirror::{self, output_names, rail, MirrorParams};
use crate::route::{self, TRACK_SPACE, TRACK_WIDTH};
use crate::tech::{DeviceKind, Layer, RULES};
use crate::tile::mos::{self, PlacedIsland, StripParams, BAR_HEIGHT, STRAP_WIDTH, TERMINAL_WIDTH};
use crate::tile::pattern::{self, Island, Slot, Terminal};
use crate::Error;

/// The cascode row over a mirror and the bias stack of its gates, lengths
/// in nanometres. The stack is a diode of the cascode's kind over a device
/// of the mirror's kind whose gate is also on CG.
#[derive(Clone, Debug)]
pub struct CascodeParams {
    pub kind:                DeviceKind,
    pub width:               i64, // per finger, nm
    pub length:              i64, // nm
    pub stack_lower_fingers: u32,
    pub stack_diode_fingers: u32,
}

// ---- Plan -------------------------------------------------------------------

// The mirror row lies at the bottom with its gate bar above it, then one met2
// track for each device's middle node, the cascode row's gate bar and the
// cascode row, and above it one track for each cascode drain and one for CG.
// Every run of one device is an island of its own in both rows, and both
// rows share one gate pitch, so that each cascode contact lies over a mirror
// contact. A mirror drain and the cascode source over it are one met1 strap.
// This is one row pair; prim/cascode_pairs.rs stacks two or more of them.

/// Diffusion to the dummy gates' poly bar, as in the plain mirror.
pub(crate) const DUMMY_BAR_GAP: i64 = 300;

/// Diffusion to the active gates' poly bar.
pub(crate) const GATE_BAR_GAP: i64 = 350;

/// Gate bar or diffusion to the nearest met2 track.
pub(crate) const TRACK_GAP: i64 = 400;

/// Clearance from the drawn devices to the inner edge of the ring's tap.
pub(crate) const RING_CLEARANCE: i64 = 500;

/// Outer diffusion edge to the centre of the met1 risers of IN and CG.
pub(crate) const RISER_GAP: i64 = 400;

/// Net of the reference's middle node and of the stack's middle node.
pub const REFERENCE_MIDDLE: &str = "REFERENCE_MIDDLE";
pub const STACK_MIDDLE:     &str = "STACK_MIDDLE";

/// Middle-node port names: MIDDLE alone, or MIDDLE1, MIDDLE2 and so on.
pub fn middle_names(count: usize) -> Vec<String> {
    if count == 1 {
        vec!["MIDDLE".to_string()]
    } else {
        (1..=count).map(|i| format!("MIDDLE{i}")).collect()
    }
}

/// Port order of a cascode mirror with `outputs` outputs.
pub fn ports(outputs: usize, kind: DeviceKind) -> Vec<String> {
    let mut ports = vec!["IN".to_string()];
    ports.extend(output_names(outputs));
    ports.extend(middle_names(outputs));
    ports.push("CG".to_string());
    ports.push(rail(kind).to_string());
    ports
}

// ---- Checks -----------------------------------------------------------------

/// Refuses by name what the cascode form cannot draw.
pub fn check(params: &MirrorParams, cascode: &CascodeParams) -> Result<(), Error> {
    mirror::check(&MirrorParams { rows: 1, ..params.clone() })?;
    check_pairs(params)?;
    if cascode.kind.is_pmos() != params.kind.is_pmos() {
        return Err(Error::new(
            "cascode_device",
            format!("a {} cascode cannot sit over a {} mirror; both rows need one polarity", cascode.kind.name(), params.kind.name()),
        ));
    }
    mos::check_params(&StripParams { kind: cascode.kind, width: cascode.width, length: cascode.length }).map_err(|e| {
        let parameter = match e.parameter.as_str() {
            "w" => "cascode_w",
            "l" => "cascode_l",
            _ => "cascode_w, cascode_l",
        };
        Error::new(parameter, e.message)
    })?;
    if cascode.stack_lower_fingers == 0 {
        return Err(Error::new("stack_lower_fingers", "the stack's lower device needs at least 1 finger".to_string()));
    }
    if cascode.stack_diode_fingers == 0 {
        return Err(Error::new("stack_diode_fingers", "the stack's diode needs at least 1 finger".to_string()));
    }
    // Both rows share one pitch, so their terminal regions differ by the
    // difference of the lengths, and half of it must stay on the grid.
    if (params.length - cascode.length).abs() % (2 * crate::geom::GRID) != 0 {
        return Err(Error::new(
            "cascode_l",
            format!(
                "l = {} um and cascode_l = {} um differ by an odd multiple of 5 nm; the rows share one pitch, which needs a multiple of 10 nm",
                crate::netlist::um(params.length),
                crate::netlist::um(cascode.length)
            ),
        ));
    }
    Ok(())
}

/// Refuses a count of row pairs of 0, or one that does not divide every
/// device's fingers, since each pair draws an equal share of them.
pub fn check_pairs(params: &MirrorParams) -> Result<(), Error> {
    if params.rows == 0 {
        return Err(Error::new("rows", "rows = 0; the cascode form needs at least one row pair".to_string()));
    }
    let counts = mirror::finger_counts(params);
    if counts.iter().any(|c| c % params.rows as usize != 0) {
        return Err(Error::new(
            "rows",
            format!(
                "rows = {} splits every device's fingers evenly over the row pairs, but the ratio asks for {counts:?} fingers, which {} does not divide",
                params.rows, params.rows
            ),
        ));
    }
    Ok(())
}

// ---- Runs -------------------------------------------------------------------

/// One run of a device, an island in each row, with its gate count in the
/// mirror row and in the cascode row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Run {
    pub slot:          Slot,
    pub mirror_gates:  usize,
    pub cascode_gates: usize,
}

/// Runs of one pair's pattern with its breaks taken out, then the stack.
/// The stack is device index `ratios.len()`.
pub fn runs(params: &MirrorParams, cascode: &CascodeParams) -> Result<Vec<Run>, Error> {
    check_pairs(params)?;
    let rows = mirror::pattern_rows(params, params.rows as usize)?;
    let mut runs: Vec<Run> = Vec::new();
    for slot in rows[0].iter().filter(|s| **s != Slot::Break) {
        match runs.last_mut() {
            Some(run) if run.slot == *slot => {
                run.mirror_gates += 1;
                run.cascode_gates += 1;
            }
            _ => runs.push(Run { slot: *slot, mirror_gates: 1, cascode_gates: 1 }),
        }
    }
    runs.push(Run {
        slot:          Slot::Finger(params.ratios.len()),
        mirror_gates:  cascode.stack_lower_fingers as usize,
        cascode_gates: cascode.stack_diode_fingers as usize,
    });
    Ok(runs)
}

/// Terminals of a one-run island. The mirror row starts on a source and the
/// cascode row on a drain, so that a cascode source lies over each mirror
/// drain. A dummy's every terminal is on the rail.
pub(crate) fn island(slot: Slot, gates: usize, cascode_row: bool) -> Island {
    let terminals = (0..=gates)
        .map(|k| match slot {
            Slot::Finger(device) if (k % 2 == 1) != cascode_row => Terminal::Drain(device),
            _ => Terminal::Source,
        })
        .collect();
    Island { gates: vec![slot; gates], terminals }
}

// ---- Generator --------------------------------------------------------------

/// The cascode mirror cell, or the first parameter that it refuses.
pub fn cascode_mirror(params: &MirrorParams, cascode: &CascodeParams) -> Result<Cell, Error> {
    check(params, cascode)?;
    if params.rows > 1 {
        return cascode_pairs(params, cascode);
    }
    let runs = runs(params, cascode)?;
    let count = params.ratios.len();
    let stack = count;
    let rail = rail(params.kind);
    let mut cell = Cell::new(&params.name);

    let mirror_params = StripParams { kind: params.kind, width: params.width, length: params.length };
    let cascode_params = StripParams { kind: cascode.kind, width: cascode.width, length: cascode.length };

    // nets of each device's drain, middle node and cascode gate
    let outputs = output_names(count - 1);
    let mut drain_nets = vec!["IN".to_string()];
    drain_nets.extend(outputs.iter().cloned());
    drain_nets.push("CG".to_string());
    let mut middle_nets = vec![REFERENCE_MIDDLE.to_string()];
    middle_nets.extend(middle_names(count - 1));
    middle_nets.push(STACK_MIDDLE.to_string());

    // islands of both rows, on one pitch
    let Placement { pitch, mirror_islands, cascode_islands } = place_islands(params, cascode, &runs);

    // vertical plan
    let track_pitch = TRACK_WIDTH + TRACK_SPACE;
    let mirror_bar_y0 = params.width + GATE_BAR_GAP;
    let mirror_bar_y1 = mirror_bar_y0 + BAR_HEIGHT;
    let middle_y: Vec<i64> = (0..count).map(|i| mirror_bar_y1 + TRACK_GAP + TRACK_WIDTH / 2 + i as i64 * track_pitch).collect();
    let cascode_bar_y0 = middle_y[count - 1] + TRACK_WIDTH / 2 + TRACK_GAP;
    let cascode_bar_y1 = cascode_bar_y0 + BAR_HEIGHT;
    let cascode_y0 = cascode_bar_y1 + GATE_BAR_GAP;
    let cascode_top = cascode_y0 + cascode.width;
    let top_y: Vec<i64> = (0..=count).map(|i| cascode_top + TRACK_GAP + TRACK_WIDTH / 2 + i as i64 * track_pitch).collect();

    // both rows
    let lower = mos::draw_islands(&mut cell, &mirror_params, &mirror_islands, 0)?;
    let upper = mos::draw_islands(&mut cell, &cascode_params, &cascode_islands, cascode_y0)?;

    // no region carries two nets
    check_pair_nets(&lower, &upper, &middle_nets, &drain_nets, rail)?;

    // gate bars: mirror gates on IN, stack's lower gates and every cascode gate on CG
    let mirror_gates: Vec<&mos::Gate> = lower.gates.iter().filter(|g| matches!(g.slot, Slot::Finger(d) if d < stack)).collect();
    let stack_gates: Vec<&mos::Gate> = lower.gates.iter().filter(|g| g.slot == Slot::Finger(stack)).collect();
    let cascode_gates: Vec<&mos::Gate> = upper.gates.iter().filter(|g| matches!(g.slot, Slot::Finger(_))).collect();
    for gate in mirror_gates.iter().chain(&stack_gates) {
        cell.add(Layer::Poly, Rect::new(gate.x0, params.width, gate.x1, mirror_bar_y1));
    }
    for gate in &cascode_gates {
        cell.add(Layer::Poly, Rect::new(gate.x0, cascode_bar_y0, gate.x1, cascode_y0));
    }
    let mirror_bar = mos::gate_bar(&mut cell, &mirror_gates, mirror_bar_y0);
    let stack_bar = mos::gate_bar(&mut cell, &stack_gates, mirror_bar_y0);
    let cascode_bar = mos::gate_bar(&mut cell, &cascode_gates, cascode_bar_y0);

    // dummies tied to their islands' outer contacts, on the outer sides
    let mirror_part = mirror_part_span(&lower, stack);
    let lowest = tie_dummy_islands(&mut cell, &lower, mirror_part, false);
    let highest = tie_dummy_islands(&mut cell, &upper, mirror_part, true);

    // risers of IN on the left and CG on the right
    let diff_left = lower.diff.x0.min(upper.diff.x0);
    let diff_right = lower.diff.x1.max(upper.diff.x1);
    let in_x = diff_left - RISER_GAP;
    let cg_x = diff_right + RISER_GAP;
    let via_top = RULES.via1_size / 2 + RULES.met1_via1_encl_end;
    let mcon_half = RULES.mcon_size / 2;
    let met1_half = RULES.mcon_size / 2 + RULES.met1_mcon_encl_end;
    let riser_half = STRAP_WIDTH / 2;

    cell.add(Layer::Li, Rect::new(in_x - mcon_half, mirror_bar.y0, mirror_bar.x1, mirror_bar.y1));
    route::mcon(&mut cell, in_x, mirror_bar.centre().1);
    cell.add(Layer::Met1, Rect::new(in_x - riser_half, mirror_bar.centre().1 - met1_half, in_x + riser_half, top_y[0] + via_top));
    route::via1(&mut cell, in_x, top_y[0]);

    cell.add(Layer::Li, Rect::new(stack_bar.x0, stack_bar.y0, cg_x + mcon_half, stack_bar.y1));
    cell.add(Layer::Li, Rect::new(cascode_bar.x0, cascode_bar.y0, cg_x + mcon_half, cascode_bar.y1));
    route::mcon(&mut cell, cg_x, stack_bar.centre().1);
    route::mcon(&mut cell, cg_x, cascode_bar.centre().1);
    cell.add(Layer::Met1, Rect::new(cg_x - riser_half, stack_bar.centre().1 - met1_half, cg_x + riser_half, top_y[count] + via_top));
    route::via1(&mut cell, cg_x, top_y[count]);

    // the ring, clear of everything drawn
    let top_tracks = top_y[count] + TRACK_WIDTH / 2;
    let inner = Rect::new(
        in_x - riser_half - RING_CLEARANCE,
        lowest - RING_CLEARANCE,
        cg_x + riser_half + RING_CLEARANCE,
        highest.max(top_tracks) + RING_CLEARANCE,
    );
    check_latchup(lower.bottom, lower.top, inner, "w")?;
    check_latchup(upper.bottom, upper.top, inner, "cascode_w")?;
    let tap_kind = if params.kind.is_pmos() { TapKind::Well } else { TapKind::Substrate };
    let ring = guard_ring(&mut cell, inner, tap_kind);
    let ring_bottom = ring.met1[0];
    let ring_top = ring.met1[1];

    // straps of the mirror row: sources to the ring, drains up to the cascode sources
    let mut middle_x: Vec<Vec<i64>> = vec![Vec::new(); count];
    let mut stack_x: Vec<i64> = Vec::new();
    let mut top_x: Vec<Vec<i64>> = vec![Vec::new(); count + 1];
    top_x[0].push(in_x);
    top_x[count].push(cg_x);
    for contact in &lower.contacts {
        match contact.terminal {
            Terminal::Source => cell.add(Layer::Met1, Rect::new(contact.strap.x0, ring_bottom.y0, contact.strap.x1, contact.strap.y1)),
            Terminal::Drain(device) if device == stack => {
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, middle_y[0] + via_top));
                route::via1(&mut cell, contact.centre, middle_y[0]);
                stack_x.push(contact.centre);
            }
            Terminal::Drain(device) => {
                let over = upper
                    .contacts
                    .iter()
                    .find(|c| c.centre == contact.centre && c.terminal == Terminal::Source)
                    .ok_or_else(|| Error::new("pattern", format!("no cascode source lies over a drain of {}", pattern::letter(device))))?;
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, over.strap.y1));
                route::via1(&mut cell, contact.centre, middle_y[device]);
                middle_x[device].push(contact.centre);
            }
        }
    }

    // straps of the cascode row: drains up to their tracks, dummies to the ring
    let upper_slots: Vec<Slot> = cascode_islands.iter().flat_map(|p| vec![p.island.gates[0]; p.island.terminals.len()]).collect();
    for (contact, slot) in upper.contacts.iter().zip(&upper_slots) {
        match (contact.terminal, *slot) {
            (Terminal::Drain(device), _) => {
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, top_y[device] + via_top));
                route::via1(&mut cell, contact.centre, top_y[device]);
                top_x[device].push(contact.centre);
            }
            (Terminal::Source, Slot::Finger(device)) if device == stack => {
                let last = middle_y[count - 1];
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, last - via_top, contact.strap.x1, contact.strap.y1));
                route::via1(&mut cell, contact.centre, last);
                stack_x.push(contact.centre);
            }
            (Terminal::Source, Slot::Finger(_)) => {}
            (Terminal::Source, _) => cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, ring_top.y1)),
        }
    }

    // tracks and pins
    let pad = RULES.via1_size / 2 + RULES.met2_via1_encl_end;
    let span = |xs: &[i64]| -> (i64, i64) { (xs.iter().min().unwrap() - pad, xs.iter().max().unwrap() + pad) };
    for device in 0..count {
        if middle_x[device].is_empty() {
            return Err(Error::new("pattern", format!("device {} has no drain", pattern::letter(device))));
        }
        let (x0, x1) = span(&middle_x[device]);
        let rect = route::track(&mut cell, x0, x1, middle_y[device]);
        if device > 0 {
            route::pin(&mut cell, &middle_nets[device], Layer::Met2, rect);
        }
    }
    let (x0, x1) = span(&stack_x);
    cell.add(Layer::Met2, Rect::new(x0, middle_y[0] - TRACK_WIDTH / 2, x1, middle_y[count - 1] + TRACK_WIDTH / 2));
    for device in 0..=count {
        let (x0, x1) = span(&top_x[device]);
        let rect = route::track(&mut cell, x0, x1, top_y[device]);
        route::pin(&mut cell, &drain_nets[device], Layer::Met2, rect);
    }
    for rect in &ring.met1 {
        route::pin(&mut cell, rail, Layer::Met1, *rect);
    }

    // circuit: mirror devices, cascodes, the stack, then the dummies
    let gate_nets = |device: usize| if device < stack { "IN".to_string() } else { "CG".to_string() };
    let mut names: Vec<String> = (1..=count).map(|i| format!("M{i}")).collect();
    names.push("MSTACK".to_string());
    let mut devices = Vec::new();
    let mut dummies = Vec::new();
    let lower_devices = row_devices(&lower, &mirror_islands, &mirror_params, &names, "MDUMMY", rail, |device| {
        (middle_nets[device].clone(), gate_nets(device), rail.to_string())
    });
    let cascode_names: Vec<String> = names.iter().map(|n| format!("{n}C")).collect();
    let upper_devices = row_devices(&upper, &cascode_islands, &cascode_params, &cascode_names, "MDUMMYC", rail, |device| {
        (drain_nets[device].clone(), "CG".to_string(), middle_nets[device].clone())
    });
    for device in lower_devices.into_iter().chain(upper_devices) {
        if device.is_dummy() {
            dummies.push(device);
        } else {
            devices.push(device);
        }
    }
    devices.extend(dummies);
    cell.circuit = Circuit { name: params.name.clone(), ports: ports(count - 1, params.kind), devices, ..Default::default() };

    // centroids of both rows along x, stack left out, in nm
    for (prefix, strip) in [("", &lower), ("cascode_", &upper)] {
        let part = without_stack(strip, stack);
        for (device, error) in mos::centroid_errors(&part, count).iter().enumerate() {
            cell.figures.push((format!("{prefix}centroid_error_nm.{}", pattern::letter(device)), *error as f64));
        }
        for (device, offset) in mos::centroid_offsets(&part, count).iter().enumerate() {
            cell.figures.push((format!("{prefix}centroid_offset_nm.{}", pattern::letter(device)), *offset));
        }
    }
    cell.figures.push(("finger_pitch_nm".to_string(), pitch as f64));
    cell.figures.push(("row_pitch_nm".to_string(), (upper.bottom - lower.bottom) as f64));
    Ok(cell)
}

// ---- Helpers ----------------------------------------------------------------

/// Refuses a pair whose mirror or cascode row has a region on two nets.
/// A mirror drain is its device's middle node, a cascode drain its
/// device's drain and a cascode source the middle node again, and every
/// other terminal lies on the rail.
pub(crate) fn check_pair_nets(lower: &mos::Strip, upper: &mos::Strip, middle_nets: &[String], drain_nets: &[String], rail: &str) -> Result<(), Error> {
    let mirror_net = |slot: Slot, terminal: Terminal| -> Option<String> {
        match (slot, terminal) {
            (Slot::Finger(device), Terminal::Drain(_)) => Some(middle_nets[device].clone()),
            (Slot::Break, _) => None,
            _ => Some(rail.to_string()),
        }
    };
    let cascode_net = |slot: Slot, terminal: Terminal| -> Option<String> {
        match (slot, terminal) {
            (Slot::Finger(device), Terminal::Drain(_)) => Some(drain_nets[device].clone()),
            (Slot::Finger(device), Terminal::Source) => Some(middle_nets[device].clone()),
            (Slot::Break, _) => None,
            (Slot::Dummy, _) => Some(rail.to_string()),
        }
    };
    mos::check_region_nets(lower, mirror_net)?;
    mos::check_region_nets(upper, cascode_net)
}

/// Islands of both rows on their shared pitch, and the pitch.
pub(crate) struct Placement {
    pub pitch:           i64,
    pub mirror_islands:  Vec<PlacedIsland>,
    pub cascode_islands: Vec<PlacedIsland>,
}

/// Places one island a run in each row, each centred in its run's place.
pub(crate) fn place_islands(params: &MirrorParams, cascode: &CascodeParams, runs: &[Run]) -> Placement {
    let stack = params.ratios.len();
    // one pitch for both rows
    let pitch = TERMINAL_WIDTH + params.length.max(cascode.length);
    let mirror_terminal = pitch - params.length;
    let cascode_terminal = pitch - cascode.length;
    let widest_terminal = mirror_terminal.max(cascode_terminal);

    // Where the mirror's gates are much longer than the cascodes', a
    // cascode row at the shared pitch would draw wide terminal regions on
    // the middle nodes and the outputs, whose junction capacitance loads
    // them. The cascode row is then split into islands of two fingers, one
    // over each mirror drain, with terminals of the least width.
    let split_cascodes = params.length > cascode.length
        && 2 * pitch - (3 * TERMINAL_WIDTH + 2 * cascode.length) >= RULES.diff_space;

    // islands of both rows, each centred in its run's place
    let mut mirror_islands = Vec::new();
    let mut cascode_islands = Vec::new();
    let mut x = 0;
    for (index, run) in runs.iter().enumerate() {
        if index > 0 {
            x += RULES.diff_space;
        }
        // The stack's two devices are joined by a met2 plate, not by
        // straps, so each of its islands keeps its own row's least pitch.
        let (mirror_terminal, cascode_terminal, place) = if run.slot == Slot::Finger(stack) {
            let mirror_width = run.mirror_gates as i64 * (TERMINAL_WIDTH + params.length) + TERMINAL_WIDTH;
            let cascode_width = run.cascode_gates as i64 * (TERMINAL_WIDTH + cascode.length) + TERMINAL_WIDTH;
            (TERMINAL_WIDTH, TERMINAL_WIDTH, mirror_width.max(cascode_width))
        } else if split_cascodes {
            (mirror_terminal, TERMINAL_WIDTH, run.mirror_gates as i64 * pitch + mirror_terminal)
        } else {
            (mirror_terminal, cascode_terminal, run.mirror_gates.max(run.cascode_gates) as i64 * pitch + widest_terminal)
        };
        let mirror_width = run.mirror_gates as i64 * (mirror_terminal + params.length) + mirror_terminal;
        let cascode_width = run.cascode_gates as i64 * (cascode_terminal + cascode.length) + cascode_terminal;
        mirror_islands.push(PlacedIsland {
            x0:             x + snap_down((place - mirror_width) / 2),
            terminal_width: mirror_terminal,
            island:         island(run.slot, run.mirror_gates, false),
        });
        let mirror_x0 = x + snap_down((place - mirror_width) / 2);
        if split_cascodes && matches!(run.slot, Slot::Finger(device) if device < stack) {
            cascode_islands.extend(split_islands(run.slot, run.mirror_gates, mirror_x0, pitch, cascode.length));
        } else {
            cascode_islands.push(PlacedIsland {
                x0:             x + snap_down((place - cascode_width) / 2),
                terminal_width: cascode_terminal,
                island:         island(run.slot, run.cascode_gates, true),
            });
        }
        x += place;
    }
    Placement { pitch, mirror_islands, cascode_islands }
}

/// Cascode islands over one mirror island that starts at `mirror_x0`: one
/// island of two fingers centred on each mirror drain, its source over the
/// drain, and one finger against the drain at the end of an odd run.
pub(crate) fn split_islands(slot: Slot, gates: usize, mirror_x0: i64, pitch: i64, length: i64) -> Vec<PlacedIsland> {
    let mut islands = Vec::new();
    let mut k = 1;
    while k <= gates {
        let drain_x = mirror_x0 + TERMINAL_WIDTH / 2 + k as i64 * pitch;
        let fingers = if k < gates { 2 } else { 1 };
        islands.push(PlacedIsland {
            x0:             drain_x - TERMINAL_WIDTH / 2 - (TERMINAL_WIDTH + length),
            terminal_width: TERMINAL_WIDTH,
            island:         island(slot, fingers, true),
        });
        k += 2;
    }
    islands
}

/// The row without the stack's gates, for the centroids of the mirror's devices.
pub(crate) fn without_stack(strip: &mos::Strip, stack: usize) -> mos::Strip {
    let mut part = strip.clone();
    part.gates.retain(|g| g.slot != Slot::Finger(stack));
    part
}

/// Span of the mirror's runs along a row, dummies included, stack left out.
pub(crate) fn mirror_part_span(strip: &mos::Strip, stack: usize) -> Rect {
    let gates: Vec<&mos::Gate> = strip.gates.iter().filter(|g| g.slot != Slot::Finger(stack)).collect();
    Rect::new(gates[0].x0, strip.bottom, gates[gates.len() - 1].x1, strip.top)
}

/// Ties each dummy island's gates to its outer contact, below the mirror
/// row or above the cascode row. Returns the outermost edge drawn.
pub(crate) fn tie_dummy_islands(cell: &mut Cell, strip: &mos::Strip, mirror_part: Rect, above: bool) -> i64 {
    let (bar_y0, bar_y1) = if above {
        (strip.top + DUMMY_BAR_GAP, strip.top + DUMMY_BAR_GAP + BAR_HEIGHT)
    } else {
        (strip.bottom - DUMMY_BAR_GAP - BAR_HEIGHT, strip.bottom - DUMMY_BAR_GAP)
    };
    let mut outermost = if above { bar_y1 } else { bar_y0 };
    for &(c0, g0, n) in &strip.islands {
        if strip.gates[g0].slot != Slot::Dummy {
            continue;
        }
        // The island alone, against the centre of the mirror's runs, so that
        // its gates tie to the contact on the row's outer side.
        let island = mos::Strip {
            gates:    strip.gates[g0..g0 + n].to_vec(),
            contacts: strip.contacts[c0..c0 + n + 1].to_vec(),
            diff:     mirror_part,
            islands:  vec![(0, 0, n)],
            bottom:   strip.bottom,
            top:      strip.top,
        };
        outermost = if above {
            outermost.max(mos::tie_dummies_above(cell, &island, bar_y0, bar_y1))
        } else {
            outermost.min(mos::tie_dummies(cell, &island, bar_y0, bar_y1))
        };
    }
    outermost
}

/// Kit devices of one row whose every island is one run, with each island's
/// terminal width. `nets` gives a device's drain, gate and source; dummies
/// sit wholly on the rail.
pub(crate) fn row_devices(
    strip: &mos::Strip,
    placed: &[PlacedIsland],
    params: &StripParams,
    names: &[String],
    dummy_prefix: &str,
    rail: &str,
    nets: impl Fn(usize) -> (String, String, String),
) -> Vec<Mos> {
    let w = params.width;
    let mut devices: Vec<Option<Mos>> = vec![None; names.len()];
    let mut dummies: Vec<Mos> = Vec::new();
    let blank = |name: String, drain: String, gate: String, source: String| Mos {
        name,
        model: params.kind.model(),
        drain,
        gate,
        source,
        body: rail.to_string(),
        width: 0,
        length: params.length,
        fingers: 0,
        drain_area: 0,
        source_area: 0,
        drain_perimeter: 0,
        source_perimeter: 0,
    };
    for (&(c0, g0, n), part) in strip.islands.iter().zip(placed) {
        let area = part.terminal_width * w;
        let perimeter = 2 * (part.terminal_width + w);
        match strip.gates[g0].slot {
            Slot::Finger(device) => {
                let (drain, gate, source) = nets(device);
                let mos = devices[device].get_or_insert_with(|| blank(names[device].clone(), drain, gate, source));
                mos.fingers += n as u32;
                mos.width += w * n as i64;
                for contact in &strip.contacts[c0..c0 + n + 1] {
                    match contact.terminal {
                        Terminal::Drain(_) => {
                            mos.drain_area += area;
                            mos.drain_perimeter += perimeter;
                        }
                        Terminal::Source => {
                            mos.source_area += area;
                            mos.source_perimeter += perimeter;
                        }
                    }
                }
            }
            Slot::Dummy => {
                let first = dummies.len();
                for _ in 0..n {
                    let number = dummies.len() + 1;
                    let mut dummy = blank(format!("{dummy_prefix}{number}"), rail.to_string(), rail.to_string(), rail.to_string());
                    dummy.width = w;
                    dummy.fingers = 1;
                    dummies.push(dummy);
                }
                // a region between two dummies is split between them
                for k in 0..=n {
                    let share = if k == 0 || k == n { 1 } else { 2 };
                    if k > 0 {
                        let d = &mut dummies[first + k - 1];
                        d.source_area += area / share;
                        d.source_perimeter += perimeter / share;
                    }
                    if k < n {
                        let d = &mut dummies[first + k];
                        d.drain_area += area / share;
                        d.drain_perimeter += perimeter / share;
                    }
                }
            }
            Slot::Break => {}
        }
    }
    devices.into_iter().flatten().chain(dummies).collect()
}
