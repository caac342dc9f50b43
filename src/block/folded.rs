// -----------------------------------------------------------------------------
// block/folded.rs   Folded-cascode error amplifier from five primitives
// -----------------------------------------------------------------------------

use crate::block::{BAND_GAP, PORTS, RAIL_HEIGHT};
use crate::cell::{Cell, Instance};
use crate::geom::Rect;
use crate::route::{self, free_x, free_y, instance_pin as pin, mid, missing, place, shapes, via2, wire, CLEARANCE, TRACK_SPACE, TRACK_WIDTH, WIRE, WIRE_END};
use crate::tech::{Layer, RULES};
use crate::Error;

/// The five primitive cells of the amplifier, each built from cells.toml.
pub struct FoldedParts {
    pub bias_n: Cell, // M9, M10, M13
    pub bias_p: Cell, // M8, M5, M15, M16
    pub pair:   Cell, // M1, M2
    pub sinks:  Cell, // MNR, M3, M4 under MNRC, M3C, M4C, and the NCG stack
    pub load:   Cell, // M11, M12 under M11C, M12C, and the PCG stack
}

// ---- Floorplan --------------------------------------------------------------

// The NMOS band lies on the VSS rail: the IBIAS mirror at the left edge and
// the cascode sinks beside it, which set the cell's width. Above it a
// channel carries the bias lines that pass under the pair. The upper band
// holds the pair in its own well near the input ports, the PMOS bias mirror
// beside it and the PMOS cascode load at the right edge, both under the VDD
// rail, so that the fold nodes and OUT reach the sinks in short drops.

/// NMOS band's top edge to the upper band, the channel of the bias lines.
const CHANNEL: i64 = 4_000;

/// Left edge to the pair, room for the input lines.
const PAIR_X: i64 = 8_000;

/// Pair's well to the bias mirror's well, past nwell.2a.
const WELL_GAP: i64 = 12_000;

/// Space between the verticals of the bias mirror's outputs.
const DROP_PITCH: i64 = 2_000;

// ---- Generator --------------------------------------------------------------

/// Nets joined to each instance's ports, in their order.
const NETS: [(&str, &[&str]); 5] = [
    ("bias_n", &["IBIAS", "pbias", "PCG", "VSS"]),
    ("bias_p", &["pbias", "tail", "NCG", "nref", "VDD"]),
    ("pair",   &["X1", "X2", "INP", "INN", "tail"]),
    ("sinks",  &["nref", "load_in", "OUT", "X1", "X2", "NCG", "VSS"]),
    ("load",   &["load_in", "OUT", "out_middle", "PCG", "VDD"]),
];

pub fn folded(name: &str, parts: &FoldedParts) -> Result<Cell, Error> {
    let r = &RULES;
    for (part, (role, nets)) in [&parts.bias_n, &parts.bias_p, &parts.pair, &parts.sinks, &parts.load].into_iter().zip(NETS) {
        if part.circuit.ports.len() != nets.len() {
            return Err(Error::new(
                "instances",
                format!("{role} is {}, with ports {:?}; the amplifier joins {} nets to it", part.name, part.circuit.ports, nets.len()),
            ));
        }
    }
    let mut cell = Cell::new(name);
    let size = |c: &Cell| {
        let b = c.boundary();
        (b.width(), b.height())
    };
    let (bias_n_w, _) = size(&parts.bias_n);
    let (sinks_w, sinks_h) = size(&parts.sinks);
    let (pair_w, pair_h) = size(&parts.pair);
    let (bias_p_w, bias_p_h) = size(&parts.bias_p);
    let (load_w, load_h) = size(&parts.load);

    // NMOS band over the VSS rail
    let band_y = RAIL_HEIGHT;
    let bias_n = place("bias_n", &parts.bias_n, 0, band_y);
    let sinks_x = bias_n_w + BAND_GAP;
    let sinks = place("sinks", &parts.sinks, sinks_x, band_y);
    let right = sinks_x + sinks_w;

    // upper band: pair, bias mirror and load, their tops on one line
    let upper_y = band_y + sinks_h + CHANNEL;
    let pair = place("pair", &parts.pair, PAIR_X, upper_y);
    let upper_top = upper_y + pair_h.max(bias_p_h).max(load_h);
    let bias_p_x = PAIR_X + pair_w + WELL_GAP;
    let bias_p = place("bias_p", &parts.bias_p, bias_p_x, upper_top - bias_p_h);
    let load_x = right - load_w;
    if bias_p_x + bias_p_w + BAND_GAP > load_x {
        return Err(Error::new("floorplan", "the bias mirror and the load overlap in the upper band".to_string()));
    }
    let load = place("load", &parts.load, load_x, upper_top - load_h);
    let top = upper_top + RAIL_HEIGHT;

    // ---- Rails ----
    // VSS: met1 over both bottom ring sides, met2 under the band
    let ring_bottom = |instance: &Instance| -> Result<Rect, Error> {
        instance.pins("VSS").into_iter().filter(|p| p.layer == Layer::Met1).map(|p| p.rect).min_by_key(|q| q.y0).ok_or_else(|| missing(instance, "VSS"))
    };
    let ring_top = ring_bottom(&bias_n)?.y1.max(ring_bottom(&sinks)?.y1);
    cell.add(Layer::Met1, Rect::new(0, 0, right, ring_top));
    let vss_rail = Rect::new(0, 0, right, RAIL_HEIGHT - CLEARANCE);
    cell.add(Layer::Met2, vss_rail);
    route::via1_field(&mut cell, vss_rail);

    // VDD: met1 over the top ring sides of the bias mirror and the load
    let ring_high = |instance: &Instance| -> Result<Rect, Error> {
        instance.pins("VDD").into_iter().filter(|p| p.layer == Layer::Met1).map(|p| p.rect).max_by_key(|q| q.y0).ok_or_else(|| missing(instance, "VDD"))
    };
    let vdd_low = ring_high(&bias_p)?.y0.min(ring_high(&load)?.y0);
    cell.add(Layer::Met1, Rect::new(bias_p_x, vdd_low, right, top));
    let vdd_rail = Rect::new(bias_p_x, upper_top + CLEARANCE, right, top);
    cell.add(Layer::Met2, vdd_rail);
    route::via1_field(&mut cell, vdd_rail);

    // ---- Obstacles for the searches ----
    let mut met2: Vec<Rect> = Vec::new();
    for instance in [&bias_n, &sinks, &pair, &bias_p, &load] {
        met2.extend(shapes(instance, Layer::Met2));
    }
    let cuts = |instance: &Instance| shapes(instance, Layer::Via1);
    let pad = r.via1_size / 2 + r.met1_via1_encl_end;
    let channel_low = band_y + sinks_h + CLEARANCE + WIRE / 2;
    let channel_high = upper_y - CLEARANCE - WIRE / 2;

    // via2 onto a met2 track of an instance at a free place near `x`
    let land = |cell: &mut Cell, instance: &Instance, net: &str, x: i64, what: &str| -> Result<(i64, i64), Error> {
        let track = pin(instance, net, Layer::Met2)?;
        let at = free_x(&cuts(instance), &track, x, what)?;
        let y = mid(&track).1;
        via2(cell, at, y, true);
        Ok((at, y))
    };

    // ---- Fold nodes ----
    // X1 and X2: the pair's drains right to drops onto the sinks' middle tracks
    let d1 = pin(&pair, "D1", Layer::Met1)?;
    let d2 = pin(&pair, "D2", Layer::Met1)?;
    let s = pin(&pair, "S", Layer::Met1)?;
    let fold_x = PAIR_X + pair_w + 2 * WIRE;
    for (index, (column, middle)) in [(d1, "MIDDLE1"), (d2, "MIDDLE2")].into_iter().enumerate() {
        let drop_x = fold_x + index as i64 * 3 * WIRE;
        let (drop_x, middle_y) = land(&mut cell, &sinks, middle, drop_x, middle)?;
        let start = column.y0 + pad + index as i64 * 2 * WIRE;
        let (y, line) = leave_column(&mut cell, &pair, &column, &met2, drop_x, start, middle)?;
        met2.push(line);
        via2(&mut cell, drop_x, y, true);
        wire(&mut cell, Layer::Met3, (drop_x, y), (drop_x, middle_y));
    }

    // ---- Bias mirror's outputs ----
    // tail: the pair's source right to a drop onto the bias mirror's first output
    let out1 = pin(&bias_p, "OUT1", Layer::Met2)?;
    let tail_x = free_x(&cuts(&bias_p), &out1, out1.x0 + WIRE, "tail")?;
    let (s_y, line) = leave_column(&mut cell, &pair, &s, &met2, tail_x, s.y0 + pad + 4 * WIRE, "S")?;
    met2.push(line);
    via2(&mut cell, tail_x, s_y, true);
    via2(&mut cell, tail_x, mid(&out1).1, true);
    wire(&mut cell, Layer::Met3, (tail_x, s_y), (tail_x, mid(&out1).1));

    // nref: the third output straight down onto the sinks' input track
    let out3 = pin(&bias_p, "OUT3", Layer::Met2)?;
    let sinks_in = pin(&sinks, "IN", Layer::Met2)?;
    let mut nref_x = free_x(&cuts(&bias_p), &out3, out3.x1 - WIRE, "nref")?;
    nref_x = free_x(&cuts(&sinks), &sinks_in, nref_x, "sinks' input")?;
    if free_x(&cuts(&bias_p), &out3, nref_x, "nref")? != nref_x {
        return Err(Error::new("floorplan", format!("no place for the nref drop on both tracks near {nref_x} nm")));
    }
    via2(&mut cell, nref_x, mid(&out3).1, true);
    via2(&mut cell, nref_x, mid(&sinks_in).1, true);
    wire(&mut cell, Layer::Met3, (nref_x, mid(&out3).1), (nref_x, mid(&sinks_in).1));

    // NCG: the second output down under the bias mirror, right to the sinks' CG
    let out2 = pin(&bias_p, "OUT2", Layer::Met2)?;
    let ncg_x = free_x(&cuts(&bias_p), &out2, out2.x0 + WIRE, "NCG")?;
    if (ncg_x - nref_x).abs() < DROP_PITCH / 2 || (ncg_x - tail_x).abs() < DROP_PITCH / 2 {
        return Err(Error::new("floorplan", "the NCG drop comes too near another drop of the bias mirror".to_string()));
    }
    let sinks_cg = pin(&sinks, "CG", Layer::Met2)?;
    let (cg_x, cg_y) = land(&mut cell, &sinks, "CG", sinks_cg.x0 + (sinks_cg.width() * 2) / 3, "sinks' CG")?;
    let ncg_y = free_y(&met2, ncg_x, cg_x, upper_y + 2 * WIRE, upper_y, bias_p.boundary().y0 - CLEARANCE - WIRE, "NCG")?;
    via2(&mut cell, ncg_x, mid(&out2).1, true);
    wire(&mut cell, Layer::Met3, (ncg_x, mid(&out2).1), (ncg_x, ncg_y));
    via2(&mut cell, ncg_x, ncg_y, true);
    met2.push(wire(&mut cell, Layer::Met2, (ncg_x, ncg_y), (cg_x, ncg_y)));
    via2(&mut cell, cg_x, ncg_y, true);
    wire(&mut cell, Layer::Met3, (cg_x, ncg_y), (cg_x, cg_y));

    // ---- Load ----
    // load_in and OUT: straight drops from the load's tracks to the sinks' outputs
    let load_in = pin(&load, "IN", Layer::Met2)?;
    let load_out = pin(&load, "OUT", Layer::Met2)?;
    let sinks_out1 = pin(&sinks, "OUT1", Layer::Met2)?;
    let sinks_out2 = pin(&sinks, "OUT2", Layer::Met2)?;
    let mut drops = Vec::new();
    for (upper, lower, start, what) in
        [(load_in, sinks_out1, load_in.x0 + WIRE, "load_in"), (load_out, sinks_out2, load_out.x0 + WIRE, "OUT")]
    {
        let x0 = free_x(&cuts(&load), &upper, start, what)?;
        let x = free_x(&cuts(&sinks), &lower, x0, what)?;
        if free_x(&cuts(&load), &upper, x, what)? != x {
            return Err(Error::new("floorplan", format!("no place for the {what} drop on both tracks near {x} nm")));
        }
        via2(&mut cell, x, mid(&upper).1, true);
        via2(&mut cell, x, mid(&lower).1, true);
        wire(&mut cell, Layer::Met3, (x, mid(&upper).1), (x, mid(&lower).1));
        drops.push(x);
    }
    if (drops[1] - drops[0]).abs() < DROP_PITCH / 2 {
        return Err(Error::new("floorplan", "the load_in and OUT drops come too near each other".to_string()));
    }

    // OUT port: from its drop right to the cell's edge under the load
    let out_x = drops[1];
    let out_y = free_y(&met2, out_x, right, upper_y + 6 * WIRE, upper_y, load.boundary().y0 - CLEARANCE - WIRE, "OUT port")?;
    via2(&mut cell, out_x, out_y, true);
    let port = wire(&mut cell, Layer::Met2, (out_x, out_y), (right - WIRE_END, out_y));
    met2.push(port);
    route::pin(&mut cell, "OUT", Layer::Met2, Rect::new(right - WIRE, port.y0, right, port.y1));

    // ---- Bias lines in the channel ----
    // pbias: the IBIAS mirror's first output up, along the channel and up to
    // the bias mirror's input; PCG: its second output up, along the channel
    // and up to the load's CG
    let bias_out1 = pin(&bias_n, "OUT1", Layer::Met2)?;
    let bias_out2 = pin(&bias_n, "OUT2", Layer::Met2)?;
    let gate_in = pin(&bias_p, "IN", Layer::Met2)?;
    let load_cg = pin(&load, "CG", Layer::Met2)?;

    let pbias_low_x = free_x(&cuts(&bias_n), &bias_out1, bias_out1.x0 + WIRE, "pbias")?;
    let pcg_low_x = mid(&bias_out2).0;
    if (pcg_low_x - pbias_low_x).abs() < 2 * WIRE {
        return Err(Error::new("floorplan", "the pbias and PCG risers of the IBIAS mirror come too near".to_string()));
    }
    let pbias_high_x = free_x(&cuts(&bias_p), &gate_in, gate_in.x0 + WIRE, "pbias")?;
    if [tail_x, nref_x, ncg_x].iter().any(|x| (x - pbias_high_x).abs() < DROP_PITCH / 2) {
        return Err(Error::new("floorplan", "the pbias drop comes too near another drop of the bias mirror".to_string()));
    }
    let pcg_high_x = free_x(&cuts(&load), &load_cg, load_cg.x0 + WIRE, "PCG")?;
    if (pcg_high_x - cg_x).abs() < DROP_PITCH / 2 {
        return Err(Error::new("floorplan", "the PCG riser comes too near the NCG drop".to_string()));
    }

    let pbias_y = free_y(&met2, pbias_low_x, pbias_high_x, channel_low, channel_low, channel_high, "pbias")?;
    met2.push(wire(&mut cell, Layer::Met2, (pbias_low_x, pbias_y), (pbias_high_x, pbias_y)));
    let pcg_y = free_y(&met2, pcg_low_x, pcg_high_x, pbias_y + 2 * WIRE, channel_low, channel_high, "PCG")?;
    met2.push(wire(&mut cell, Layer::Met2, (pcg_low_x, pcg_y), (pcg_high_x, pcg_y)));

    via2(&mut cell, pbias_low_x, mid(&bias_out1).1, true);
    wire(&mut cell, Layer::Met3, (pbias_low_x, mid(&bias_out1).1), (pbias_low_x, pbias_y));
    via2(&mut cell, pbias_low_x, pbias_y, true);
    via2(&mut cell, pbias_high_x, pbias_y, true);
    wire(&mut cell, Layer::Met3, (pbias_high_x, pbias_y), (pbias_high_x, mid(&gate_in).1));
    via2(&mut cell, pbias_high_x, mid(&gate_in).1, true);

    // The second output is one via pad long, so its via2 stands just above
    // the track with its met2 drawn down onto it.
    let pcg_low_y = bias_out2.y1 + r.via2_size / 2 - r.met2_via2_encl;
    via2(&mut cell, pcg_low_x, pcg_low_y, false);
    wire(&mut cell, Layer::Met3, (pcg_low_x, pcg_low_y), (pcg_low_x, pcg_y));
    via2(&mut cell, pcg_low_x, pcg_y, true);
    via2(&mut cell, pcg_high_x, pcg_y, true);
    wire(&mut cell, Layer::Met3, (pcg_high_x, pcg_y), (pcg_high_x, mid(&load_cg).1));
    via2(&mut cell, pcg_high_x, mid(&load_cg).1, true);

    // ---- Inputs ----
    // INP and INN: met2 to the left edge, equal in length, neither crossing
    // the other's gate column
    let g1 = pin(&pair, "G1", Layer::Met1)?;
    let g2 = pin(&pair, "G2", Layer::Met1)?;
    let gate_end = mid(&g1).0.max(mid(&g2).0);
    let inn_start = (g2.y0 + g1.y0) / 2;
    let inp_start = (g2.y1 + g1.y1) / 2;
    let (inn_low, inn_high) = landing_range(&g2, pad);
    let (inp_low, inp_high) = landing_range(&g1, pad);
    let (inn_high, inp_low) = (inn_high.min(g1.y0 - CLEARANCE - WIRE / 2), inp_low.max(g2.y1 + CLEARANCE + WIRE / 2));
    let inn_y = free_y(&met2, 0, gate_end, inn_start.clamp(inn_low, inn_high.max(inn_low)), inn_low, inn_high, "INN")?;
    let inp_y = free_y(&met2, 0, gate_end, inp_start.clamp(inp_low.min(inp_high), inp_high), inp_low, inp_high, "INP")?;
    for (net, column, y) in [("INP", g1, inp_y), ("INN", g2, inn_y)] {
        route::via1(&mut cell, mid(&column).0, y);
        let line = wire(&mut cell, Layer::Met2, (WIRE_END, y), (gate_end, y));
        met2.push(line);
        route::pin(&mut cell, net, Layer::Met2, Rect::new(0, line.y0, WIRE, line.y1));
    }

    // IBIAS: the NMOS mirror's input track out to the left edge
    let bias_in = pin(&bias_n, "IN", Layer::Met2)?;
    cell.add(Layer::Met2, Rect::new(0, bias_in.y0, bias_in.x0 + WIRE, bias_in.y1));
    route::pin(&mut cell, "IBIAS", Layer::Met2, Rect::new(0, bias_in.y0, WIRE, bias_in.y1));

    // ---- Ports of the rails ----
    route::pin(&mut cell, "VDD", Layer::Met2, vdd_rail);
    route::pin(&mut cell, "VSS", Layer::Met2, vss_rail);

    // ---- Instances and circuit ----
    let instances: Vec<(Instance, &[&str])> = [bias_n, bias_p, pair, sinks, load].into_iter().zip(NETS).map(|(i, (_, nets))| (i, nets)).collect();
    route::join_instances(&mut cell, &PORTS, instances)?;
    route::size_figures(&mut cell);
    Ok(cell)
}

// ---- Helpers ----------------------------------------------------------------

/// A met2 line from a met1 column of the pair right to `x_to`, at a free
/// height on the column with a via1 of its own where one is free, or else
/// along the column's own track. A pair in one row has a single landing on
/// each column and no room for another.
fn leave_column(cell: &mut Cell, pair: &Instance, column: &Rect, met2: &[Rect], x_to: i64, start: i64, what: &str) -> Result<(i64, Rect), Error> {
    let pad = RULES.via1_size / 2 + RULES.met1_via1_encl_end;
    let x = mid(column).0;
    if let Ok(y) = free_y(met2, x, x_to, start, column.y0 + pad, column.y1 - pad, what) {
        route::via1(cell, x, y);
        return Ok((y, wire(cell, Layer::Met2, (x, y), (x_to, y))));
    }
    for cut in shapes(pair, Layer::Via1).iter().filter(|c| column.x0 <= c.x0 && c.x1 <= column.x1 && column.y0 <= c.y0 && c.y1 <= column.y1) {
        let y = mid(cut).1;
        let others: Vec<Rect> = met2.iter().filter(|m| m.x1 <= cut.x0 || m.x0 >= cut.x1 || m.y1 <= cut.y0 || m.y0 >= cut.y1).copied().collect();
        let line = Rect::new(x, y - TRACK_WIDTH / 2, x_to, y - TRACK_WIDTH / 2 + TRACK_WIDTH);
        if route::clear(&others, &line, TRACK_SPACE) {
            return Ok((y, route::track(cell, x, x_to, y)));
        }
    }
    Err(Error::new("floorplan", format!("no free height for {what} on the pair's column")))
}

/// Heights at which a via1 lands on a met1 column. A column of one via
/// pad, as a pair in one row draws, leaves its centre alone.
fn landing_range(column: &Rect, pad: i64) -> (i64, i64) {
    if column.y1 - column.y0 < 2 * pad {
        let y = mid(column).1;
        return (y, y);
    }
    (column.y0 + pad, column.y1 - pad)
}
