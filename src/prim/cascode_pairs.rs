// -----------------------------------------------------------------------------
// prim/cascode_pairs.rs   Cascode mirror in two or more row pairs
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::Rect;
use crate::netlist::{Circuit, Mos};
use crate::prim::cascode::{
    check_pair_nets, middle_names, mirror_part_span, place_islands, ports, row_devices, runs, tie_dummy_islands, without_stack, CascodeParams,
    Placement, GATE_BAR_GAP, REFERENCE_MIDDLE, RING_CLEARANCE, RISER_GAP, STACK_MIDDLE, TRACK_GAP,
};
use crate::prim::guardring::{
    check_latchup_between, enclosing_taps, guard_ring, strap_across, strap_rail, TapKind, TAP_WIDTH,
};
use crate::prim::mirror::{output_names, rail, row_offsets, MirrorParams};
use crate::route::{self, TRACK_SPACE, TRACK_WIDTH};
use crate::tech::{Layer, RULES};
use crate::tile::mos::{self, PlacedIsland, StripParams, BAR_HEIGHT, STRAP_WIDTH};
use crate::tile::pattern::{self, Slot, Terminal};
use crate::Error;

// ---- Plan -------------------------------------------------------------------

// Each pair is the one-pair drawing of prim/cascode.rs: a mirror row under
// its cascode row, with its middle tracks between them and its drain tracks
// above. The pairs are stacked in one orientation, not mirrored, so that
// every pair has a rail below its mirror row and another above its cascode
// row, as the one pair has the ring's bottom and top sides. Between two
// pairs a tap strap across the ring's inside carries that rail: a met1 on
// the strap takes the upper pair's mirror sources and the lower pair's
// cascode dummies, and mcons join it to the strap's li1, which runs into
// the ring. Every boundary between pairs therefore has a strap, and each
// row lies between two taps one pair apart.
//
// The stack sits in the bottom pair alone, at its right end, since its
// counts need not divide by the number of pairs. The pairs above are
// narrower by the stack's place.
//
// Nets of the pairs are joined by met1 columns beside the rows, each with a
// via1 on its net's track in every pair: IN on the riser left of the
// diffusion, the middle nodes further left, CG on the riser right of the
// diffusion and the outputs further right. The rail's met1 stops short of
// the risers, and the strap's li1 carries the rail under the columns.

/// Centre distance of the met1 columns that join the pairs' tracks.
const COLUMN_PITCH: i64 = TRACK_WIDTH + TRACK_SPACE;

/// Rail met1 end to the nearest riser.
const RAIL_GAP: i64 = 200;

/// Where the columns and risers lie along x.
#[derive(Clone, Debug)]
struct Columns {
    in_x:   i64,
    cg_x:   i64,
    middle: Vec<i64>, // one a mirror device, left of IN
    drain:  Vec<i64>, // one a device, right of CG; the reference's is unused
}

/// What one drawn pair leaves for the columns, pins and circuit.
struct Pair {
    lower:      mos::Strip,
    upper:      mos::Strip,
    lower_used: Vec<PlacedIsland>,
    upper_used: Vec<PlacedIsland>,
    lowest:     i64,
    top:        i64,
    in_bar_y:   i64,
    cg_bar_ys:  Vec<i64>,
    middle:     Vec<Option<Rect>>, // middle tracks of the mirror devices
    drains:     Vec<Option<Rect>>, // drain tracks of IN, the outputs and CG
    via_ys:     Vec<(i64, i64)>,   // column x and via1 y
}

/// Shared values of every pair.
struct Plan<'a> {
    params:      &'a MirrorParams,
    mirror:      StripParams,
    cascode:     StripParams,
    placement:   Placement,
    count:       usize,
    middle_nets: Vec<String>,
    drain_nets:  Vec<String>,
    rail:        &'static str,
    columns:     Columns,
}

// ---- Generator --------------------------------------------------------------

/// The cascode mirror in `rows` row pairs, or the first parameter that it
/// refuses. The caller has checked the parameters.
pub fn cascode_pairs(params: &MirrorParams, cascode: &CascodeParams) -> Result<Cell, Error> {
    let runs = runs(params, cascode)?;
    let count = params.ratios.len();
    let stack = count;
    let pairs = params.rows as usize;
    let rail = rail(params.kind);
    let mut cell = Cell::new(&params.name);

    // nets of each device's drain and middle node
    let mut drain_nets = vec!["IN".to_string()];
    drain_nets.extend(output_names(count - 1));
    drain_nets.push("CG".to_string());
    let mut middle_nets = vec![REFERENCE_MIDDLE.to_string()];
    middle_nets.extend(middle_names(count - 1));
    middle_nets.push(STACK_MIDDLE.to_string());

    let mut plan = Plan {
        params,
        mirror: StripParams { kind: params.kind, width: params.width, length: params.length },
        cascode: StripParams { kind: cascode.kind, width: cascode.width, length: cascode.length },
        placement: place_islands(params, cascode, &runs),
        count,
        middle_nets,
        drain_nets,
        rail,
        columns: Columns { in_x: 0, cg_x: 0, middle: vec![0; count], drain: vec![0; count] },
    };

    // trial pair, for the extent of every pair and the diffusion's span
    let mut trial = Cell::new("trial");
    let first = draw_pair(&mut trial, &plan, 0, true, 0, 0)?;
    let diff_left = first.lower.diff.x0.min(first.upper.diff.x0);
    let diff_right = first.lower.diff.x1.max(first.upper.diff.x1);
    let (lowest, top) = (first.lowest, first.top);

    // columns beside the rows
    let in_x = diff_left - RISER_GAP;
    let cg_x = diff_right + RISER_GAP;
    plan.columns = Columns {
        in_x,
        cg_x,
        middle: (0..count).map(|d| in_x - (d as i64 + 1) * COLUMN_PITCH).collect(),
        drain:  (0..count).map(|d| cg_x + d as i64 * COLUMN_PITCH).collect(),
    };
    let riser_half = STRAP_WIDTH / 2;
    let left = plan.columns.middle[count - 1] - riser_half;
    let right = plan.columns.drain[count - 1] + riser_half;

    // pairs one strap apart, the ring around them all
    let pair_pitch = top - lowest + 2 * RING_CLEARANCE + TAP_WIDTH;
    let offsets: Vec<i64> = (0..pairs).map(|k| k as i64 * pair_pitch).collect();
    let inner = Rect::new(
        left - RING_CLEARANCE,
        lowest - RING_CLEARANCE,
        right + RING_CLEARANCE,
        offsets[pairs - 1] + top + RING_CLEARANCE,
    );
    let tap_kind = if params.kind.is_pmos() { TapKind::Well } else { TapKind::Substrate };
    let ring = guard_ring(&mut cell, inner, tap_kind);
    let mut straps = Vec::new();
    let mut rails = Vec::new();
    for k in 1..pairs {
        let strap = strap_across(&mut cell, inner, offsets[k - 1] + top + RING_CLEARANCE, tap_kind);
        rails.push(strap_rail(&mut cell, strap, in_x + riser_half + RAIL_GAP, cg_x - riser_half - RAIL_GAP));
        straps.push(strap);
    }

    // every pair, its mirror sources down to the rail below and its cascode
    // dummies up to the rail above
    let mut drawn = Vec::new();
    for k in 0..pairs {
        let below = if k == 0 { ring.met1[0].y0 } else { rails[k - 1].y0 };
        let above = if k == pairs - 1 { ring.met1[1].y1 } else { rails[k].y1 };
        drawn.push(draw_pair(&mut cell, &plan, offsets[k], k == 0, below, above)?);
    }

    // each row between the two taps that enclose it
    for pair in &drawn {
        for (strip, parameter) in [(&pair.lower, "w"), (&pair.upper, "cascode_w")] {
            let (below, above) = enclosing_taps(strip.bottom, strip.top, inner, &straps);
            check_latchup_between(strip.bottom, strip.top, below, above, parameter)?;
        }
    }

    // columns: IN and CG risers, then middle and drain columns
    let via_top = RULES.via1_size / 2 + RULES.met1_via1_encl_end;
    let met1_half = RULES.mcon_size / 2 + RULES.met1_mcon_encl_end;
    let last = &drawn[pairs - 1];
    let mut column_ys: Vec<(i64, i64, i64)> = vec![(in_x, drawn[0].in_bar_y - met1_half, last.drains[0].unwrap().centre().1 + via_top)];
    let cg_low = drawn[0].cg_bar_ys.iter().min().unwrap() - met1_half;
    let cg_high = drawn[0].drains[count].unwrap().centre().1.max(*last.cg_bar_ys.iter().max().unwrap()) + via_top.max(met1_half);
    column_ys.push((cg_x, cg_low, cg_high));
    let mut columns_x: Vec<i64> = plan.columns.middle.clone();
    columns_x.extend(&plan.columns.drain[1..]);
    for x in columns_x {
        let ys: Vec<i64> = drawn.iter().flat_map(|p| p.via_ys.iter().filter(|(vx, _)| *vx == x).map(|(_, y)| *y)).collect();
        column_ys.push((x, ys.iter().min().unwrap() - via_top, ys.iter().max().unwrap() + via_top));
    }
    for (x, y0, y1) in column_ys {
        cell.add(Layer::Met1, Rect::new(x - riser_half, y0, x + riser_half, y1));
    }

    // pins on the bottom pair's tracks, the rail on the ring
    for device in 1..count {
        route::pin(&mut cell, &plan.middle_nets[device], Layer::Met2, drawn[0].middle[device].unwrap());
    }
    for device in 0..=count {
        route::pin(&mut cell, &plan.drain_nets[device], Layer::Met2, drawn[0].drains[device].unwrap());
    }
    for rect in &ring.met1 {
        route::pin(&mut cell, rail, Layer::Met1, *rect);
    }

    // circuit: mirror devices, cascodes, the stack, then the dummies of every pair
    let gate_nets = |device: usize| if device < stack { "IN".to_string() } else { "CG".to_string() };
    let mut names: Vec<String> = (1..=count).map(|i| format!("M{i}")).collect();
    names.push("MSTACK".to_string());
    let cascode_names: Vec<String> = names.iter().map(|n| format!("{n}C")).collect();
    let mut lower_total: Vec<Option<Mos>> = vec![None; names.len()];
    let mut upper_total: Vec<Option<Mos>> = vec![None; names.len()];
    let mut lower_dummies = Vec::new();
    let mut upper_dummies = Vec::new();
    for pair in &drawn {
        let lower = row_devices(&pair.lower, &pair.lower_used, &plan.mirror, &names, "MDUMMY", rail, |device| {
            (plan.middle_nets[device].clone(), gate_nets(device), rail.to_string())
        });
        let upper = row_devices(&pair.upper, &pair.upper_used, &plan.cascode, &cascode_names, "MDUMMYC", rail, |device| {
            (plan.drain_nets[device].clone(), "CG".to_string(), plan.middle_nets[device].clone())
        });
        for (devices, totals, dummies, row_names) in
            [(lower, &mut lower_total, &mut lower_dummies, &names), (upper, &mut upper_total, &mut upper_dummies, &cascode_names)]
        {
            for device in devices {
                match row_names.iter().position(|n| *n == device.name) {
                    Some(index) if !device.is_dummy() => mos::merge(&mut totals[index], device),
                    _ => dummies.push(device),
                }
            }
        }
    }
    // dummies numbered on from pair to pair
    for (dummies, prefix) in [(&mut lower_dummies, "MDUMMY"), (&mut upper_dummies, "MDUMMYC")] {
        for (index, dummy) in dummies.iter_mut().enumerate() {
            dummy.name = format!("{prefix}{}", index + 1);
        }
    }
    let devices: Vec<Mos> =
        lower_total.into_iter().flatten().chain(upper_total.into_iter().flatten()).chain(lower_dummies).chain(upper_dummies).collect();
    cell.circuit = Circuit { name: params.name.clone(), ports: ports(count - 1, params.kind), devices, ..Default::default() };

    // centroids along x, from the bottom pair, whose rows every pair repeats
    for (prefix, strip) in [("", &drawn[0].lower), ("cascode_", &drawn[0].upper)] {
        let part = without_stack(strip, stack);
        for (device, error) in mos::centroid_errors(&part, count).iter().enumerate() {
            cell.figures.push((format!("{prefix}centroid_error_nm.{}", pattern::letter(device)), *error as f64));
        }
        for (device, offset) in mos::centroid_offsets(&part, count).iter().enumerate() {
            cell.figures.push((format!("{prefix}centroid_offset_nm.{}", pattern::letter(device)), *offset));
        }
    }

    // centroids across the pairs, stack left out
    let lower_rows: Vec<mos::Strip> = drawn.iter().map(|p| without_stack(&p.lower, stack)).collect();
    let upper_rows: Vec<mos::Strip> = drawn.iter().map(|p| without_stack(&p.upper, stack)).collect();
    for (prefix, rows) in [("", &lower_rows), ("cascode_", &upper_rows)] {
        for (device, offset) in row_offsets(rows, count).iter().enumerate() {
            cell.figures.push((format!("{prefix}centroid_error_nm.{}.y", pattern::letter(device)), offset.abs().trunc()));
            cell.figures.push((format!("{prefix}centroid_offset_nm.{}.y", pattern::letter(device)), *offset));
        }
    }
    cell.figures.push(("finger_pitch_nm".to_string(), plan.placement.pitch as f64));
    cell.figures.push(("row_pitch_nm".to_string(), (drawn[0].upper.bottom - drawn[0].lower.bottom) as f64));
    cell.figures.push(("pair_pitch_nm".to_string(), pair_pitch as f64));
    cell.figures.push(("straps".to_string(), straps.len() as f64));
    Ok(cell)
}

// ---- One pair ---------------------------------------------------------------

/// Draws one pair with its mirror row's bottom at `y`, the stack only where
/// `with_stack`, the mirror sources down to `below` and the cascode dummies
/// up to `above`.
fn draw_pair(cell: &mut Cell, plan: &Plan, y: i64, with_stack: bool, below: i64, above: i64) -> Result<Pair, Error> {
    let count = plan.count;
    let stack = count;
    let rail = plan.rail;
    let columns = &plan.columns;
    let placement = &plan.placement;

    // the stack is the last island of either row
    let lower_used: Vec<PlacedIsland> = if with_stack {
        placement.mirror_islands.clone()
    } else {
        placement.mirror_islands[..placement.mirror_islands.len() - 1].to_vec()
    };
    let upper_used: Vec<PlacedIsland> = if with_stack {
        placement.cascode_islands.clone()
    } else {
        placement.cascode_islands[..placement.cascode_islands.len() - 1].to_vec()
    };

    // vertical plan, as in the one pair
    let track_pitch = TRACK_WIDTH + TRACK_SPACE;
    let mirror_bar_y0 = y + plan.params.width + GATE_BAR_GAP;
    let mirror_bar_y1 = mirror_bar_y0 + BAR_HEIGHT;
    let middle_y: Vec<i64> = (0..count).map(|i| mirror_bar_y1 + TRACK_GAP + TRACK_WIDTH / 2 + i as i64 * track_pitch).collect();
    let cascode_bar_y0 = middle_y[count - 1] + TRACK_WIDTH / 2 + TRACK_GAP;
    let cascode_bar_y1 = cascode_bar_y0 + BAR_HEIGHT;
    let cascode_y0 = cascode_bar_y1 + GATE_BAR_GAP;
    let cascode_top = cascode_y0 + plan.cascode.width;
    let top_y: Vec<i64> = (0..=count).map(|i| cascode_top + TRACK_GAP + TRACK_WIDTH / 2 + i as i64 * track_pitch).collect();

    // both rows
    let lower = mos::draw_islands(cell, &plan.mirror, &lower_used, y)?;
    let upper = mos::draw_islands(cell, &plan.cascode, &upper_used, cascode_y0)?;

    // no region carries two nets
    check_pair_nets(&lower, &upper, &plan.middle_nets, &plan.drain_nets, rail)?;

    // gate bars
    let mirror_gates: Vec<&mos::Gate> = lower.gates.iter().filter(|g| matches!(g.slot, Slot::Finger(d) if d < stack)).collect();
    let stack_gates: Vec<&mos::Gate> = lower.gates.iter().filter(|g| g.slot == Slot::Finger(stack)).collect();
    let cascode_gates: Vec<&mos::Gate> = upper.gates.iter().filter(|g| matches!(g.slot, Slot::Finger(_))).collect();
    for gate in mirror_gates.iter().chain(&stack_gates) {
        cell.add(Layer::Poly, Rect::new(gate.x0, y + plan.params.width, gate.x1, mirror_bar_y1));
    }
    for gate in &cascode_gates {
        cell.add(Layer::Poly, Rect::new(gate.x0, cascode_bar_y0, gate.x1, cascode_y0));
    }
    let mirror_bar = mos::gate_bar(cell, &mirror_gates, mirror_bar_y0);
    let stack_bar = with_stack.then(|| mos::gate_bar(cell, &stack_gates, mirror_bar_y0));
    let cascode_bar = mos::gate_bar(cell, &cascode_gates, cascode_bar_y0);

    // dummies tied to their islands' outer contacts
    let mirror_part = mirror_part_span(&lower, stack);
    let lowest = tie_dummy_islands(cell, &lower, mirror_part, false);
    let highest = tie_dummy_islands(cell, &upper, mirror_part, true);

    // gate bars out to the IN and CG risers
    let mcon_half = RULES.mcon_size / 2;
    cell.add(Layer::Li, Rect::new(columns.in_x - mcon_half, mirror_bar.y0, mirror_bar.x1, mirror_bar.y1));
    route::mcon(cell, columns.in_x, mirror_bar.centre().1);
    let mut cg_bar_ys = vec![cascode_bar.centre().1];
    if let Some(bar) = stack_bar {
        cell.add(Layer::Li, Rect::new(bar.x0, bar.y0, columns.cg_x + mcon_half, bar.y1));
        route::mcon(cell, columns.cg_x, bar.centre().1);
        cg_bar_ys.push(bar.centre().1);
    }
    cell.add(Layer::Li, Rect::new(cascode_bar.x0, cascode_bar.y0, columns.cg_x + mcon_half, cascode_bar.y1));
    route::mcon(cell, columns.cg_x, cascode_bar.centre().1);

    // straps of the mirror row: sources to the rail, drains up to the cascode sources
    let via_top = RULES.via1_size / 2 + RULES.met1_via1_encl_end;
    let mut middle_x: Vec<Vec<i64>> = vec![Vec::new(); count];
    let mut stack_x: Vec<i64> = Vec::new();
    let mut top_x: Vec<Vec<i64>> = vec![Vec::new(); count + 1];
    for contact in &lower.contacts {
        match contact.terminal {
            Terminal::Source => cell.add(Layer::Met1, Rect::new(contact.strap.x0, below, contact.strap.x1, contact.strap.y1)),
            Terminal::Drain(device) if device == stack => {
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, middle_y[0] + via_top));
                route::via1(cell, contact.centre, middle_y[0]);
                stack_x.push(contact.centre);
            }
            Terminal::Drain(device) => {
                let over = upper
                    .contacts
                    .iter()
                    .find(|c| c.centre == contact.centre && c.terminal == Terminal::Source)
                    .ok_or_else(|| Error::new("pattern", format!("no cascode source lies over a drain of {}", pattern::letter(device))))?;
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, over.strap.y1));
                route::via1(cell, contact.centre, middle_y[device]);
                middle_x[device].push(contact.centre);
            }
        }
    }

    // straps of the cascode row: drains up to their tracks, dummies to the rail
    let upper_slots: Vec<Slot> = upper_used.iter().flat_map(|p| vec![p.island.gates[0]; p.island.terminals.len()]).collect();
    for (contact, slot) in upper.contacts.iter().zip(&upper_slots) {
        match (contact.terminal, *slot) {
            (Terminal::Drain(device), _) => {
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, top_y[device] + via_top));
                route::via1(cell, contact.centre, top_y[device]);
                top_x[device].push(contact.centre);
            }
            (Terminal::Source, Slot::Finger(device)) if device == stack => {
                let last = middle_y[count - 1];
                cell.add(Layer::Met1, Rect::new(contact.strap.x0, last - via_top, contact.strap.x1, contact.strap.y1));
                route::via1(cell, contact.centre, last);
                stack_x.push(contact.centre);
            }
            (Terminal::Source, Slot::Finger(_)) => {}
            (Terminal::Source, _) => cell.add(Layer::Met1, Rect::new(contact.strap.x0, contact.strap.y0, contact.strap.x1, above)),
        }
    }

    // vias of the columns on this pair's tracks
    let mut via_ys = Vec::new();
    for device in 0..count {
        route::via1(cell, columns.middle[device], middle_y[device]);
        middle_x[device].push(columns.middle[device]);
        via_ys.push((columns.middle[device], middle_y[device]));
    }
    route::via1(cell, columns.in_x, top_y[0]);
    top_x[0].push(columns.in_x);
    for device in 1..count {
        route::via1(cell, columns.drain[device], top_y[device]);
        top_x[device].push(columns.drain[device]);
        via_ys.push((columns.drain[device], top_y[device]));
    }
    if with_stack {
        route::via1(cell, columns.cg_x, top_y[count]);
        top_x[count].push(columns.cg_x);
    }

    // tracks
    let pad = RULES.via1_size / 2 + RULES.met2_via1_encl_end;
    let span = |xs: &[i64]| -> (i64, i64) { (xs.iter().min().unwrap() - pad, xs.iter().max().unwrap() + pad) };
    let mut middle = vec![None; count];
    for device in 0..count {
        if middle_x[device].len() < 2 {
            return Err(Error::new("pattern", format!("device {} has no drain", pattern::letter(device))));
        }
        let (x0, x1) = span(&middle_x[device]);
        middle[device] = Some(route::track(cell, x0, x1, middle_y[device]));
    }
    if with_stack {
        let (x0, x1) = span(&stack_x);
        cell.add(Layer::Met2, Rect::new(x0, middle_y[0] - TRACK_WIDTH / 2, x1, middle_y[count - 1] + TRACK_WIDTH / 2));
    }
    let mut drains = vec![None; count + 1];
    for device in 0..=count {
        if !top_x[device].is_empty() {
            let (x0, x1) = span(&top_x[device]);
            drains[device] = Some(route::track(cell, x0, x1, top_y[device]));
        }
    }

    Ok(Pair {
        lower,
        upper,
        lower_used,
        upper_used,
        lowest,
        top: highest.max(top_y[count] + TRACK_WIDTH / 2),
        in_bar_y: mirror_bar.centre().1,
        cg_bar_ys,
        middle,
        drains,
        via_ys,
    })
}
