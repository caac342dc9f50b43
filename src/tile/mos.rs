// -----------------------------------------------------------------------------
// tile/mos.rs   MOS finger strip with contacts and straps
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::Rect;
use crate::netlist::Mos;
use crate::tech::{DeviceKind, Layer, RULES};
use crate::tile::pattern::{islands, Island, RowGeometry, Slot, Terminal};
use crate::Error;

/// Gate edge to diffusion contact, 5 nm over licon.11.
pub const GATE_TO_CONTACT: i64 = RULES.licon_gate_space + 5;

/// Width of every source or drain region along the strip.
pub const TERMINAL_WIDTH: i64 = 2 * GATE_TO_CONTACT + RULES.licon_size;

/// Gate pitch of a strip, and the width that a diffusion break adds to it.
pub fn row_geometry(length: i64) -> RowGeometry {
    RowGeometry { pitch: TERMINAL_WIDTH + length, break_width: RULES.diff_space + TERMINAL_WIDTH }
}

/// Width of the met1 strap over each terminal.
pub const STRAP_WIDTH: i64 = 260;

#[derive(Clone, Debug)]
pub struct StripParams {
    pub kind:   DeviceKind,
    pub width:  i64, // per finger, nm
    pub length: i64, // nm
}

/// A gate finger as drawn.
#[derive(Clone, Copy, Debug)]
pub struct Gate {
    pub x0:   i64,
    pub x1:   i64,
    pub slot: Slot,
}

/// A source or drain region as drawn, with its strap.
#[derive(Clone, Copy, Debug)]
pub struct Contact {
    pub centre:   i64,
    pub terminal: Terminal,
    pub strap:    Rect,
    pub li:       Rect,
}

/// One drawn row and where its parts lie.
#[derive(Clone, Debug)]
pub struct Strip {
    pub gates:    Vec<Gate>,
    pub contacts: Vec<Contact>,
    pub diff:     Rect, // span of every island
    pub islands:  Vec<(usize, usize, usize)>, // first contact, first gate, gate count
    pub bottom:   i64,
    pub top:      i64,
}

// ---- Checks -----------------------------------------------------------------

pub fn check_params(params: &StripParams) -> Result<(), Error> {
    let kind = params.kind;
    if params.width < kind.min_width() {
        return Err(Error::new(
            "w",
            format!("finger width {} um is under the {} um minimum of {}", crate::netlist::um(params.width),
                crate::netlist::um(kind.min_width()), kind.name()),
        ));
    }
    if params.length < kind.min_length() {
        return Err(Error::new(
            "l",
            format!("gate length {} um is under the {} um minimum of {}", crate::netlist::um(params.length),
                crate::netlist::um(kind.min_length()), kind.name()),
        ));
    }
    if params.width % crate::geom::GRID != 0 || params.length % crate::geom::GRID != 0 {
        return Err(Error::new("w, l", "finger width and gate length must lie on the 5 nm grid".to_string()));
    }
    Ok(())
}

// ---- Drawing ----------------------------------------------------------------

/// Draws one row with its diffusion bottom at `y0` and its left end at `x0`.
pub fn draw_row(cell: &mut Cell, params: &StripParams, row: &[Slot], x0: i64, y0: i64) -> Result<Strip, Error> {
    check_params(params)?;
    let parts = islands(row)?;
    let pitch = TERMINAL_WIDTH + params.length;
    let mut placed = Vec::new();
    let mut x = x0;
    for (index, island) in parts.into_iter().enumerate() {
        if index > 0 {
            x += RULES.diff_space;
        }
        let width = island.gates.len() as i64 * pitch + TERMINAL_WIDTH;
        placed.push(PlacedIsland { x0: x, terminal_width: TERMINAL_WIDTH, island });
        x += width;
    }
    draw_islands(cell, params, &placed, y0)
}

/// An island with its left end and the width of its terminal regions.
#[derive(Clone, Debug)]
pub struct PlacedIsland {
    pub x0:             i64,
    pub terminal_width: i64,
    pub island:         Island,
}

/// Draws islands at given places with their diffusion bottom at `y0`. A
/// terminal region wider than TERMINAL_WIDTH keeps its contact centred, so
/// that rows of unequal gate length can share one gate pitch.
pub fn draw_islands(cell: &mut Cell, params: &StripParams, placed: &[PlacedIsland], y0: i64) -> Result<Strip, Error> {
    check_params(params)?;
    let w = params.width;
    let l = params.length;
    let y1 = y0 + w;

    let mut gates = Vec::new();
    let mut contacts = Vec::new();
    let mut islands_drawn = Vec::new();
    let mut span: Option<Rect> = None;
    for part in placed {
        let island = &part.island;
        let terminal_width = part.terminal_width;
        if terminal_width < TERMINAL_WIDTH || terminal_width % (2 * crate::geom::GRID) != 0 {
            return Err(Error::new("pitch", format!("terminal width {terminal_width} nm is under {TERMINAL_WIDTH} nm or off the 10 nm grid")));
        }
        let mut x = part.x0;
        islands_drawn.push((contacts.len(), gates.len(), island.gates.len()));
        for (k, terminal) in island.terminals.iter().enumerate() {
            let centre = x + terminal_width / 2;
            let (li, strap) = terminal_contacts(cell, centre, y0, y1);
            contacts.push(Contact { centre, terminal: *terminal, strap, li });
            x += terminal_width;
            if k < island.gates.len() {
                gates.push(Gate { x0: x, x1: x + l, slot: island.gates[k] });
                cell.add(Layer::Poly, Rect::new(x, y0 - RULES.poly_past_diff, x + l, y1 + RULES.poly_past_diff));
                x += l;
            }
        }
        let rect = Rect::new(part.x0, y0, x, y1);
        cell.add(Layer::Diff, rect);
        span = Some(span.map_or(rect, |s| s.union(&rect)));
    }
    let diff = span.ok_or_else(|| Error::new("pattern", "a row needs at least one island".to_string()))?;

    // implants and threshold marker
    let implant = if params.kind.is_pmos() { Layer::Psdm } else { Layer::Nsdm };
    cell.add(implant, diff.grow(RULES.implant_diff_encl, RULES.implant_diff_encl));
    if params.kind == DeviceKind::NfetLvt {
        let margin = RULES.lvtn_gate_encl;
        cell.add(Layer::Lvtn, diff.grow(margin, RULES.poly_past_diff + margin));
    }

    Ok(Strip { gates, contacts, diff, islands: islands_drawn, bottom: y0, top: y1 })
}

// ---- Region nets ------------------------------------------------------------

/// Refuses a drawn row in which one source or drain region would carry two
/// nets. Each region belongs to the gates on either side of it, and `net`
/// names the net that a gate's device puts on a region of that terminal.
pub fn check_region_nets(strip: &Strip, net: impl Fn(Slot, Terminal) -> Option<String>) -> Result<(), Error> {
    for (island, &(c0, g0, n)) in strip.islands.iter().enumerate() {
        for k in 0..=n {
            let terminal = strip.contacts[c0 + k].terminal;
            let owners = [(k > 0).then(|| g0 + k - 1), (k < n).then(|| g0 + k)];
            let mut nets: Vec<String> = owners.iter().flatten().filter_map(|&g| net(strip.gates[g].slot, terminal)).collect();
            nets.sort();
            nets.dedup();
            if nets.len() > 1 {
                return Err(Error::new(
                    "pattern",
                    format!("region {k} of island {} carries nets {}; every region must carry one", island + 1, nets.join(" and ")),
                ));
            }
        }
    }
    Ok(())
}

/// Licon, li1, mcon and a met1 strap over one terminal region.
fn terminal_contacts(cell: &mut Cell, centre: i64, y0: i64, y1: i64) -> (Rect, Rect) {
    let r = &RULES;
    let licons = column(y0 + r.diff_licon_encl_end, y1 - r.diff_licon_encl_end, r.licon_size, r.licon_space);
    for (a, b) in &licons {
        cell.add(Layer::Licon, Rect::new(centre - r.licon_size / 2, *a, centre + r.licon_size / 2, *b));
    }
    let li_end = r.li_licon_encl_end + 5;
    let li = Rect::new(centre - r.li_width / 2, licons[0].0 - li_end, centre + r.li_width / 2, licons[licons.len() - 1].1 + li_end);
    cell.add(Layer::Li, li);
    let mcons = column(li.y0, li.y1, r.mcon_size, r.mcon_space);
    for (a, b) in &mcons {
        cell.add(Layer::Mcon, Rect::new(centre - r.mcon_size / 2, *a, centre + r.mcon_size / 2, *b));
    }
    let strap = Rect::new(
        centre - STRAP_WIDTH / 2,
        mcons[0].0 - r.met1_mcon_encl_end,
        centre + STRAP_WIDTH / 2,
        mcons[mcons.len() - 1].1 + r.met1_mcon_encl_end,
    );
    (li, strap)
}

/// Evenly spaced cuts of one size between two limits, centred; at least one.
pub fn column(from: i64, to: i64, size: i64, space: i64) -> Vec<(i64, i64)> {
    let room = to - from;
    let count = ((room + space) / (size + space)).max(1);
    let used = count * size + (count - 1) * space;
    let start = crate::geom::snap_down(from + (room - used) / 2);
    (0..count).map(|i| (start + i * (size + space), start + i * (size + space) + size)).collect()
}

// ---- Gate bars and dummy ties -----------------------------------------------

/// Poly bar height: one licon with licon.8a above and below.
pub const BAR_HEIGHT: i64 = RULES.licon_size + 2 * RULES.poly_licon_encl_end;

/// Draws a poly bar from `bar_y0` across the given gates, with a licon on
/// each gate, li1 over the licons and npc around them. The gates' poly must
/// be drawn up or down to the bar by the caller. Returns the li1 bar.
pub fn gate_bar(cell: &mut Cell, gates: &[&Gate], bar_y0: i64) -> Rect {
    let r = &RULES;
    let licon_y0 = bar_y0 + r.poly_licon_encl_end;
    let licon_y1 = licon_y0 + r.licon_size;
    let mut x0 = i64::MAX;
    let mut x1 = i64::MIN;
    for gate in gates {
        // The centre is snapped down, because a gate length that is an odd
        // multiple of 5 nm would put the licon off the grid.
        let cx = crate::geom::snap_down((gate.x0 + gate.x1) / 2);
        let licon = Rect::new(cx - r.licon_size / 2, licon_y0, cx + r.licon_size / 2, licon_y1);
        cell.add(Layer::Licon, licon);
        x0 = x0.min(gate.x0).min(licon.x0 - r.poly_licon_encl_end);
        x1 = x1.max(gate.x1).max(licon.x1 + r.poly_licon_encl_end);
    }
    cell.add(Layer::Poly, Rect::new(x0, bar_y0, x1, bar_y0 + BAR_HEIGHT));
    let li = Rect::new(x0, licon_y0, x1, licon_y1);
    cell.add(Layer::Li, li);
    cell.add(Layer::Npc, li.grow(r.npc_licon_encl, r.npc_licon_encl));
    li
}

/// Side of a strip on which its dummies' poly bar lies.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum BarSide {
    Below,
    Above,
}

/// Ties the dummies at each end of a strip to the end terminal: their poly
/// runs down to a bar between `bar_y0` and `bar_y1`, a licon on the bar sits
/// under the end contact, and li1 joins the two. Returns the lowest npc edge.
pub fn tie_dummies(cell: &mut Cell, strip: &Strip, bar_y0: i64, bar_y1: i64) -> i64 {
    tie_dummies_on(cell, strip, bar_y0, bar_y1, BarSide::Below)
}

/// Ties the dummies as `tie_dummies` does, to a bar above the strip, for a
/// row drawn mirrored in y. Returns the highest npc edge.
pub fn tie_dummies_above(cell: &mut Cell, strip: &Strip, bar_y0: i64, bar_y1: i64) -> i64 {
    tie_dummies_on(cell, strip, bar_y0, bar_y1, BarSide::Above)
}

/// Dummy ties on either side; returns the npc edge furthest from the strip.
fn tie_dummies_on(cell: &mut Cell, strip: &Strip, bar_y0: i64, bar_y1: i64, side: BarSide) -> i64 {
    let r = &RULES;
    let centre_x = strip.diff.centre().0;
    let mut outermost = match side {
        BarSide::Below => bar_y0,
        BarSide::Above => bar_y1,
    };
    for (contact_index, left) in [(0usize, true), (strip.contacts.len() - 1, false)] {
        let dummies: Vec<&Gate> = strip
            .gates
            .iter()
            .filter(|g| g.slot == Slot::Dummy)
            .filter(|g| if left { g.x1 < centre_x } else { g.x0 > centre_x })
            .collect();
        if dummies.is_empty() {
            continue;
        }
        let contact = strip.contacts[contact_index];
        let licon = Rect::new(
            contact.centre - r.licon_size / 2,
            bar_y0 + r.poly_licon_encl_end,
            contact.centre + r.licon_size / 2,
            bar_y1 - r.poly_licon_encl_end,
        );
        let mut x0 = licon.x0 - r.poly_licon_encl_end;
        let mut x1 = licon.x1 + r.poly_licon_encl_end;
        for gate in &dummies {
            let poly = match side {
                BarSide::Below => Rect::new(gate.x0, bar_y0, gate.x1, strip.bottom),
                BarSide::Above => Rect::new(gate.x0, strip.top, gate.x1, bar_y1),
            };
            cell.add(Layer::Poly, poly);
            x0 = x0.min(gate.x0);
            x1 = x1.max(gate.x1);
        }
        cell.add(Layer::Poly, Rect::new(x0, bar_y0, x1, bar_y1));
        cell.add(Layer::Licon, licon);
        let npc = licon.grow(r.npc_licon_encl, r.npc_licon_encl);
        cell.add(Layer::Npc, npc);
        let li_end = r.li_licon_encl_end + 5;
        let li = match side {
            BarSide::Below => {
                outermost = outermost.min(npc.y0);
                Rect::new(contact.li.x0, licon.y0 - li_end, contact.li.x1, contact.li.y1)
            }
            BarSide::Above => {
                outermost = outermost.max(npc.y1);
                Rect::new(contact.li.x0, contact.li.y0, contact.li.x1, licon.y1 + li_end)
            }
        };
        cell.add(Layer::Li, li);
    }
    outermost
}

// ---- Devices ----------------------------------------------------------------

/// Nets that the strip's devices use.
pub struct StripNets<'a> {
    pub drains: &'a [String],
    pub gates:  &'a [String],
    pub source: &'a str,
    pub body:   &'a str,
}

/// Kit devices of a drawn strip, with areas and perimeters from the drawn
/// diffusion. A region shared by two owners is split evenly between them.
pub fn devices(strip: &Strip, params: &StripParams, nets: &StripNets, names: &[String], dummy_prefix: &str, dummy_start: usize) -> (Vec<Mos>, usize) {
    let w = params.width;
    let count = nets.drains.len();
    let mut fingers = vec![0u32; count];
    let mut drain_area = vec![0i64; count];
    let mut source_area = vec![0i64; count];
    let mut drain_perimeter = vec![0i64; count];
    let mut source_perimeter = vec![0i64; count];
    let mut dummies = Vec::new();

    let contacts = &strip.contacts;
    let gates = &strip.gates;

    let mut dummy_number = dummy_start;
    for &(c0, g0, n) in &strip.islands {
        for g in g0..g0 + n {
            match gates[g].slot {
                Slot::Finger(i) => fingers[i] += 1,
                Slot::Dummy => {
                    dummy_number += 1;
                    dummies.push(Mos {
                        name: format!("{dummy_prefix}{dummy_number}"),
                        model: params.kind.model(),
                        drain: nets.source.to_string(),
                        gate: nets.source.to_string(),
                        source: nets.source.to_string(),
                        body: nets.body.to_string(),
                        width: w,
                        length: params.length,
                        fingers: 1,
                        drain_area: 0,
                        source_area: 0,
                        drain_perimeter: 0,
                        source_perimeter: 0,
                    });
                }
                Slot::Break => {}
            }
        }
        let first_dummy = dummies.len() - (g0..g0 + n).filter(|&g| gates[g].slot == Slot::Dummy).count();
        let dummy_of_gate = |g: usize| -> usize {
            first_dummy + (g0..g).filter(|&k| gates[k].slot == Slot::Dummy).count()
        };
        for k in 0..=n {
            let contact = &contacts[c0 + k];
            let area = TERMINAL_WIDTH * w;
            // full outline of the region, gate edges included, as BSIM4's default perMod reads it
            let perimeter = 2 * (TERMINAL_WIDTH + w);

            // gates on either side; two fingers of one device own the region once
            let left = (k > 0).then(|| g0 + k - 1);
            let right = (k < n).then(|| g0 + k);
            let mut owners: Vec<usize> = left.into_iter().chain(right).collect();
            if owners.len() == 2 && gates[owners[0]].slot == gates[owners[1]].slot && gates[owners[0]].slot != Slot::Dummy {
                owners.pop();
            }
            let share = owners.len() as i64;
            for g in owners {
                let slot = gates[g].slot;
                match slot {
                    Slot::Finger(i) => match contact.terminal {
                        Terminal::Drain(_) => {
                            drain_area[i] += area / share;
                            drain_perimeter[i] += perimeter / share;
                        }
                        Terminal::Source => {
                            source_area[i] += area / share;
                            source_perimeter[i] += perimeter / share;
                        }
                    },
                    Slot::Dummy => {
                        let d = &mut dummies[dummy_of_gate(g)];
                        // a dummy's two sides are one net; give each side to one terminal
                        if g + 1 == g0 + k {
                            d.drain_area += area / share;
                            d.drain_perimeter += perimeter / share;
                        } else {
                            d.source_area += area / share;
                            d.source_perimeter += perimeter / share;
                        }
                    }
                    Slot::Break => {}
                }
            }
        }
    }

    let mut result = Vec::new();
    for i in 0..count {
        if fingers[i] == 0 {
            continue;
        }
        result.push(Mos {
            name: names[i].clone(),
            model: params.kind.model(),
            drain: nets.drains[i].clone(),
            gate: nets.gates[i].clone(),
            source: nets.source.to_string(),
            body: nets.body.to_string(),
            width: w * fingers[i] as i64,
            length: params.length,
            fingers: fingers[i],
            drain_area: drain_area[i],
            source_area: source_area[i],
            drain_perimeter: drain_perimeter[i],
            source_perimeter: source_perimeter[i],
        });
    }
    result.extend(dummies);
    (result, dummy_number)
}

/// Kit devices of several drawn rows: one device per name over every row,
/// then the dummies of all rows, numbered on from row to row.
pub fn devices_over_rows(strips: &[&Strip], params: &StripParams, nets: &StripNets, names: &[String], dummy_prefix: &str) -> Vec<Mos> {
    let mut merged: Vec<Option<Mos>> = vec![None; names.len()];
    let mut dummies = Vec::new();
    let mut dummy_number = 0;
    for strip in strips {
        let (devices, last) = devices(strip, params, nets, names, dummy_prefix, dummy_number);
        dummy_number = last;
        for device in devices {
            match names.iter().position(|n| *n == device.name) {
                Some(index) => merge(&mut merged[index], device),
                None => dummies.push(device),
            }
        }
    }
    merged.into_iter().flatten().chain(dummies).collect()
}

/// Adds one row's device to the same device of earlier rows: widths,
/// fingers, areas and perimeters add up.
pub fn merge(total: &mut Option<Mos>, device: Mos) {
    match total {
        None => *total = Some(device),
        Some(sum) => {
            sum.width += device.width;
            sum.fingers += device.fingers;
            sum.drain_area += device.drain_area;
            sum.source_area += device.source_area;
            sum.drain_perimeter += device.drain_perimeter;
            sum.source_perimeter += device.source_perimeter;
        }
    }
}

// ---- Centroids --------------------------------------------------------------

/// Centroid error of each device along the row, in whole nm, against the
/// centre of the span from the first to the last gate.
pub fn centroid_errors(strip: &Strip, devices: usize) -> Vec<i64> {
    centroid_offsets(strip, devices).iter().map(|o| o.abs().trunc() as i64).collect()
}

/// Signed centroid of each device along the row, in nm, from the centre of
/// the span from the first to the last gate, negative to the left.
pub fn centroid_offsets(strip: &Strip, devices: usize) -> Vec<f64> {
    let first = strip.gates.first().map(|g| g.x0).unwrap_or(0);
    let last = strip.gates.last().map(|g| g.x1).unwrap_or(0);
    let centre = (first + last) as f64 / 2.0;
    (0..devices)
        .map(|i| {
            let xs: Vec<f64> = strip
                .gates
                .iter()
                .filter(|g| g.slot == Slot::Finger(i))
                .map(|g| (g.x0 + g.x1) as f64 / 2.0)
                .collect();
            if xs.is_empty() {
                return 0.0;
            }
            xs.iter().sum::<f64>() / xs.len() as f64 - centre
        })
        .collect()
}
