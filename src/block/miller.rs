// -----------------------------------------------------------------------------
// block/miller.rs   Two-stage Miller error amplifier from six primitives
// -----------------------------------------------------------------------------

use std::rc::Rc;

use crate::block::{BAND_GAP, PORTS, RAIL_HEIGHT};
use crate::cell::{Cell, Instance};
use crate::geom::{snap_down, Rect};
use crate::route::{self, free_x, free_y, instance_pin as pin, mid, missing, place, shapes, via2, wire, CLEARANCE, VIA_OFFSET, WIRE, WIRE_END};
use crate::tech::{Layer, RULES};
use crate::Error;

/// The six primitive cells of the amplifier, each built from cells.toml.
pub struct MillerParts {
    pub bias_n: Cell, // M9, M10
    pub bias_p: Cell, // M8, M5, M7
    pub pair:   Cell, // M1, M2
    pub load:   Cell, // M3, M4
    pub driver: Cell, // M6
    pub cc:     Cell, // Cc
}

// ---- Floorplan --------------------------------------------------------------

/// Load's top edge to the pair's well.
const PAIR_GAP: i64 = 2_000;

/// Pair's well to the bias mirror's well, past nwell.2a.
const CHANNEL: i64 = 2_000;

/// Pair to the capacitor, and the capacitor to the OUT drop beside it.
const CAP_GAP: i64 = 1_000;

// ---- Generator --------------------------------------------------------------

pub fn miller(name: &str, parts: &MillerParts) -> Result<Cell, Error> {
    let r = &RULES;
    let mut cell = Cell::new(name);
    let size = |c: &Cell| {
        let b = c.boundary();
        (b.width(), b.height())
    };
    let (bias_n_w, _) = size(&parts.bias_n);
    let (load_w, load_h) = size(&parts.load);
    let (driver_w, driver_h) = size(&parts.driver);
    let (pair_w, pair_h) = size(&parts.pair);
    let (bias_p_w, bias_p_h) = size(&parts.bias_p);
    let (cc_w, cc_h) = size(&parts.cc);

    // NMOS band over the VSS rail: bias mirror, load, driver
    let band_y = RAIL_HEIGHT;
    let bias_n = place("bias_n", &parts.bias_n, 0, band_y);
    let load_x = bias_n_w + BAND_GAP;
    let load = place("load", &parts.load, load_x, band_y);
    let driver_x = load_x + load_w + BAND_GAP;
    let driver = place("driver", &parts.driver, driver_x, band_y);

    // pair centred over the load
    let pair_x = snap_down(load_x + (load_w - pair_w) / 2);
    let pair_y = band_y + load_h + PAIR_GAP;
    if pair_x + pair_w + BAND_GAP > driver_x && pair_y < band_y + driver_h {
        return Err(Error::new("floorplan", "the pair overlaps the driver".to_string()));
    }
    let pair = place("pair", &parts.pair, pair_x, pair_y);

    // capacitor between the bands, right of the pair and over the driver,
    // turned by 180 degrees so that TOP faces the driver and BOT the drop
    let cc_x = pair_x + pair_w + CAP_GAP;
    let cc_y = band_y + load_h.max(driver_h) + BAND_GAP;
    let cc = Instance {
        name:   "cc".to_string(),
        cell:   Rc::new(parts.cc.clone()),
        origin: (cc_x + cc_w, cc_y + cc_h),
        flip_x: true,
        flip_y: true,
    };
    let bias_p_y = (pair_y + pair_h + CHANNEL.max(r.nwell_space)).max(cc_y + cc_h + BAND_GAP);
    let bias_p = place("bias_p", &parts.bias_p, 0, bias_p_y);
    let top = bias_p_y + bias_p_h + RAIL_HEIGHT;
    let right = bias_p_w.max(driver_x + driver_w);
    if cc_x + cc_w + CAP_GAP + WIRE > right {
        return Err(Error::new("floorplan", "the capacitor and its OUT drop reach past the bias mirror".to_string()));
    }

    // ---- Rails ----
    // VSS: met1 over every bottom ring side, met2 under the bands
    let ring_top = band_y + parts_ring_top(&parts.load)?;
    cell.add(Layer::Met1, Rect::new(0, 0, right, ring_top));
    let vss_rail = Rect::new(0, 0, right, RAIL_HEIGHT - CLEARANCE);
    cell.add(Layer::Met2, vss_rail);
    route::via1_field(&mut cell, vss_rail);

    // VDD: met1 over the bias mirror's top ring side, met2 above it
    let vdd_ring = bias_p.pins("VDD").into_iter().map(|p| p.rect).max_by_key(|r| r.y0).ok_or_else(|| missing(&bias_p, "VDD"))?;
    cell.add(Layer::Met1, Rect::new(0, vdd_ring.y0, bias_p_w, top));
    let vdd_rail = Rect::new(0, bias_p_y + bias_p_h + CLEARANCE, bias_p_w, top);
    cell.add(Layer::Met2, vdd_rail);
    route::via1_field(&mut cell, vdd_rail);

    // driver source to its ring on both sides
    let source = pin(&driver, "S", Layer::Met2)?;
    for side in driver.pins("VSS").into_iter().map(|p| p.rect).filter(|q| q.height() > q.width()) {
        let reach = Rect::new(source.x0.min(side.x0), source.y0, source.x1.max(side.x1), source.y1);
        cell.add(Layer::Met2, reach);
        let field = Rect::new(side.x0 + r.met1_via1_encl, source.y0 + r.met1_via1_encl_end, side.x1 - r.met1_via1_encl, source.y1 - r.met1_via1_encl_end);
        if route::cut_array(&mut cell, Layer::Via1, field, r.via1_size, r.via1_space).is_none() {
            return Err(Error::new("instances", format!("{} has no room for via1 on its ring", driver.cell.name)));
        }
    }

    // ---- Obstacles for the searches ----
    let mut met2: Vec<Rect> = Vec::new();
    for instance in [&bias_n, &load, &driver, &pair, &bias_p] {
        met2.extend(shapes(instance, Layer::Met2));
    }

    // ---- Pair's drains, source and gates ----
    let d1 = pin(&pair, "D1", Layer::Met1)?;
    let d2 = pin(&pair, "D2", Layer::Met1)?;
    let s = pin(&pair, "S", Layer::Met1)?;
    let g1 = pin(&pair, "G1", Layer::Met1)?;
    let g2 = pin(&pair, "G2", Layer::Met1)?;
    let load_in = pin(&load, "IN", Layer::Met2)?;
    let load_out = pin(&load, "OUT", Layer::Met2)?;
    let pad = r.via1_size / 2 + r.met1_via1_encl_end;

    // first_out: D1 left over the array to a drop onto the load's output
    let first_x = mid(&load_out).0;
    let d1_y = free_y(&met2, first_x, d1.x1, pair_y + pair_h * 2 / 3, d1.y0 + pad, d1.y1 - pad, "D1")?;
    route::via1(&mut cell, mid(&d1).0, d1_y);
    met2.push(wire(&mut cell, Layer::Met2, (first_x, d1_y), (mid(&d1).0, d1_y)));
    via2(&mut cell, first_x, d1_y, true);
    let load_out_y = load_out.y1 + r.via2_size / 2 - r.met2_via2_encl;
    via2(&mut cell, first_x, load_out_y, false);
    wire(&mut cell, Layer::Met3, (first_x, d1_y), (first_x, load_out_y));

    // load_gate: D2 left over the array to a drop onto the load's input track
    let load_cuts: Vec<Rect> = shapes(&load, Layer::Via1);
    let gate_x = free_x(&load_cuts, &load_in, first_x - 4 * WIRE, "load input")?;
    if gate_x > first_x - 2 * WIRE {
        return Err(Error::new("floorplan", "the load's input drop comes too near its output drop".to_string()));
    }
    let d2_y = free_y(&met2, gate_x, d2.x1, d1_y + 2 * WIRE, d2.y0 + pad, d2.y1 - pad, "D2")?;
    route::via1(&mut cell, mid(&d2).0, d2_y);
    met2.push(wire(&mut cell, Layer::Met2, (gate_x, d2_y), (mid(&d2).0, d2_y)));
    via2(&mut cell, gate_x, d2_y, true);
    via2(&mut cell, gate_x, mid(&load_in).1, true);
    wire(&mut cell, Layer::Met3, (gate_x, d2_y), (gate_x, mid(&load_in).1));

    // tail: S right past the ring and up to the bias mirror's first output
    let tail_x = mid(&s).0 + VIA_OFFSET;
    let s_y = free_y(&met2, s.x0, tail_x, d2_y + 2 * WIRE, s.y0 + pad, s.y1 - pad, "S")?;
    route::via1(&mut cell, mid(&s).0, s_y);
    met2.push(wire(&mut cell, Layer::Met2, (mid(&s).0, s_y), (tail_x, s_y)));
    via2(&mut cell, tail_x, s_y, true);
    let bias_p_cuts: Vec<Rect> = shapes(&bias_p, Layer::Via1);
    let out1 = pin(&bias_p, "OUT1", Layer::Met2)?;
    let tail_top = free_x(&bias_p_cuts, &out1, tail_x, "tail")?;
    if tail_top != tail_x {
        return Err(Error::new("floorplan", format!("the tail drop meets a cut of {} at {tail_x} nm", bias_p.cell.name)));
    }
    via2(&mut cell, tail_x, mid(&out1).1, true);
    wire(&mut cell, Layer::Met3, (tail_x, s_y), (tail_x, mid(&out1).1));

    // INP and INN: met2 to the left edge, equal in length, neither crossing
    // the other's gate column
    let gate_end = mid(&g1).0.max(mid(&g2).0);
    let inn_start = (g2.y0 + g1.y0) / 2;
    let inp_start = (g2.y1 + g1.y1) / 2;
    let inn_y = free_y(&met2, 0, gate_end, inn_start, g2.y0 + pad, g1.y0 - CLEARANCE - WIRE / 2, "INN")?;
    let inp_y = free_y(&met2, 0, gate_end, inp_start, g2.y1 + CLEARANCE + WIRE / 2, g1.y1 - pad, "INP")?;
    for (net, column, y) in [("INP", g1, inp_y), ("INN", g2, inn_y)] {
        route::via1(&mut cell, mid(&column).0, y);
        let line = wire(&mut cell, Layer::Met2, (WIRE_END, y), (gate_end, y));
        met2.push(line);
        route::pin(&mut cell, net, Layer::Met2, Rect::new(0, line.y0, WIRE, line.y1));
    }

    // ---- Bias ----
    // IBIAS: the NMOS mirror's input track out to the left edge
    let bias_in = pin(&bias_n, "IN", Layer::Met2)?;
    cell.add(Layer::Met2, Rect::new(0, bias_in.y0, bias_in.x0 + WIRE, bias_in.y1));
    route::pin(&mut cell, "IBIAS", Layer::Met2, Rect::new(0, bias_in.y0, WIRE, bias_in.y1));

    // bias_gate: up from the NMOS mirror's output, across to the PMOS input
    let bias_out = pin(&bias_n, "OUT", Layer::Met2)?;
    let gate_in = pin(&bias_p, "IN", Layer::Met2)?;
    let bias_x = mid(&bias_out).0;
    let bias_out_y = bias_out.y1 + r.via2_size / 2 - r.met2_via2_encl;
    via2(&mut cell, bias_x, bias_out_y, false);
    let gate_in_x = free_x(&bias_p_cuts, &gate_in, gate_in.x0, "bias mirror input")?;
    if gate_in_x + 2 * WIRE > tail_x {
        return Err(Error::new("floorplan", "the bias gate reaches past the tail drop".to_string()));
    }
    let gate_in_y = mid(&gate_in).1;
    via2(&mut cell, gate_in_x, gate_in_y, true);
    wire(&mut cell, Layer::Met3, (bias_x, bias_out_y), (bias_x, gate_in_y));
    wire(&mut cell, Layer::Met3, (bias_x, gate_in_y), (gate_in_x, gate_in_y));

    // ---- Second stage ----
    // first_out on to the driver's gate, and up to the capacitor's top plate
    let gate = pin(&driver, "G", Layer::Met1)?;
    let gate_via_x = gate.x0 + pad;
    let gate_y = mid(&gate).1;
    cell.add(Layer::Met1, Rect::centred(gate_via_x, gate_y, r.via1_size + 2 * r.met1_via1_encl, r.via1_size + 2 * r.met1_via1_encl_end));
    route::via1(&mut cell, gate_via_x, gate_y);
    let gate_drop_x = gate_via_x + VIA_OFFSET;
    wire(&mut cell, Layer::Met2, (gate_via_x, gate_y), (gate_drop_x, gate_y));
    via2(&mut cell, gate_drop_x, gate_y, true);
    let cc_top = pin(&cc, "TOP", Layer::Met2)?;
    let (top_x, top_y) = mid(&cc_top);
    let riser_y = cc_y - CLEARANCE - WIRE;
    via2(&mut cell, top_x, riser_y, false);
    wire(&mut cell, Layer::Met2, (top_x, riser_y), (top_x, top_y));
    wire(&mut cell, Layer::Met3, (first_x, load_out_y), (top_x, load_out_y));
    wire(&mut cell, Layer::Met3, (gate_drop_x, load_out_y), (gate_drop_x, gate_y));
    wire(&mut cell, Layer::Met3, (top_x, load_out_y), (top_x, riser_y));

    // OUT: the driver's drain across under the capacitor to a drop beside it,
    // up to the bias mirror's second output, and the capacitor's sheet and
    // the port on one line at the right edge
    let drain = pin(&driver, "D", Layer::Met2)?;
    let out2 = pin(&bias_p, "OUT2", Layer::Met2)?;
    let out_x = free_x(&bias_p_cuts, &out2, cc_x + cc_w + CAP_GAP, "second output")?;
    if out_x + WIRE > right {
        return Err(Error::new("floorplan", "the output drop falls outside the cell".to_string()));
    }
    let drain_y = mid(&drain).1;
    wire(&mut cell, Layer::Met2, (mid(&drain).0, drain_y), (out_x, drain_y));
    via2(&mut cell, out_x, drain_y, true);
    via2(&mut cell, out_x, mid(&out2).1, true);
    wire(&mut cell, Layer::Met3, (out_x, drain_y), (out_x, mid(&out2).1));
    let bottom_plate = pin(&cc, "BOT", Layer::Met2)?;
    let sheet_y = mid(&bottom_plate).1;
    let port = wire(&mut cell, Layer::Met2, (mid(&bottom_plate).0, sheet_y), (right - WIRE_END, sheet_y));
    via2(&mut cell, out_x, sheet_y, true);
    route::pin(&mut cell, "OUT", Layer::Met2, Rect::new(right - WIRE, port.y0, right, port.y1));

    // capacitor's straps to the driver's ring
    let driver_ring = driver.pins("VSS").into_iter().map(|p| p.rect).max_by_key(|q| q.y0).ok_or_else(|| missing(&driver, "VSS"))?;
    let cc_strap = cc.pins("VSS").into_iter().map(|p| p.rect).min_by_key(|q| q.y0).ok_or_else(|| missing(&cc, "VSS"))?;
    let bridge_x0 = driver_ring.x0.max(cc_strap.x0);
    let bridge_x1 = driver_ring.x1.min(cc_strap.x1);
    if bridge_x1 - bridge_x0 < WIRE {
        return Err(Error::new("floorplan", "the capacitor's straps miss the driver's ring".to_string()));
    }
    cell.add(Layer::Met1, Rect::new(bridge_x0, driver_ring.y0, bridge_x1, cc_strap.y1));

    // ---- Ports of the rails ----
    route::pin(&mut cell, "VDD", Layer::Met2, vdd_rail);
    route::pin(&mut cell, "VSS", Layer::Met2, vss_rail);

    // ---- Instances and circuit ----
    let instances: Vec<(Instance, &[&str])> = vec![
        (bias_n, &["IBIAS", "bias_gate", "VSS"]),
        (bias_p, &["bias_gate", "tail", "OUT", "VDD"]),
        (pair, &["first_out", "load_gate", "INP", "INN", "tail"]),
        (load, &["load_gate", "first_out", "VSS"]),
        (driver, &["OUT", "first_out", "VSS", "VSS"]),
        (cc, &["first_out", "OUT", "VSS"]),
    ];
    route::join_instances(&mut cell, &PORTS, instances)?;
    route::size_figures(&mut cell);
    Ok(cell)
}

/// Top of the lowest met1 ring side of an NMOS cell, from its own origin.
fn parts_ring_top(cell: &Cell) -> Result<i64, Error> {
    cell.pins
        .iter()
        .filter(|p| p.net == "VSS" && p.layer == Layer::Met1)
        .map(|p| p.rect)
        .min_by_key(|r| r.y0)
        .map(|r| r.y1)
        .ok_or_else(|| Error::new("instances", format!("{} has no VSS ring", cell.name)))
}
