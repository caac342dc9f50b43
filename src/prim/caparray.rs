// -----------------------------------------------------------------------------
// prim/caparray.rs   Common-centroid MIM capacitor unit array
// -----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::{snap_down, Rect};
use crate::netlist::{um, Capacitor, Circuit};
use crate::prim::guardring::{tap_strap, TapKind, TAP_LI_WIDTH, TAP_WIDTH};
use crate::route;
use crate::tech::{Layer, MIM_AREA_CAPACITANCE, MIM_MODEL, MIM_PERIMETER_CAPACITANCE, RULES};
use crate::Error;

/// One top-plate net and its count of units.
#[derive(Clone, Debug, PartialEq)]
pub struct CapGroup {
    pub name:  String,
    pub units: u32,
}

#[derive(Clone, Debug)]
pub struct CapArrayParams {
    pub name:    String,
    pub width:   i64, // capm of one unit in x, nm
    pub length:  i64, // capm of one unit in y, nm
    pub rows:    u32,
    pub columns: u32,
    pub groups:  Vec<CapGroup>,
    pub dummies: u32,
}

// ---- Plan of the array ------------------------------------------------------

// Every unit's met4 patch sits inside its capm. Each column gap holds a B track on
// its left and an A track on its right. A units reach left to the nearest A
// track and B units right to the nearest B track, so that no wires cross.
// A tracks rise to a bus above the array and B tracks fall to one below it.

/// Patch to track, by m4.5ab because a patch may be wider than 3 um.
const PATCH_SPACE: i64 = RULES.met4_wide_space;

/// Width of a met4 track.
const TRACK_WIDTH: i64 = RULES.met4_width;

/// Space between the two tracks of a gap.
const TRACK_SPACE: i64 = RULES.met4_space;

/// Capm edge to capm edge across a column gap.
pub const COLUMN_GAP: i64 = 2 * PATCH_SPACE + 2 * TRACK_WIDTH + TRACK_SPACE;

/// Capm edge to capm edge between rows, over one bottom plate.
pub const ROW_GAP: i64 = RULES.capm_space;

/// Height of the stub from a patch to its track. It stays under the 3 um of
/// m4.5ab, so that the track beside it keeps the narrow-metal space.
const STUB_HEIGHT: i64 = 1000;

/// An active unit's patch stays this far inside its capm. A patch drawn out to
/// the capm edge added fringe from its edge to the exposed sheet, so cap_2x2
/// extracted 12.5% over its reported capacitance; 1 um inside, 8.7%.
const PATCH_INSET: i64 = 1000;

/// Reach of a dummy's patch past its capm, over its tie cuts.
const TIE_REACH: i64 = RULES.capm_via3_space + RULES.via3_size + RULES.met4_via3_encl;

/// Sheet past the outer capm edges, under the dummies' tie cuts.
const SHEET_MARGIN: i64 = RULES.capm_via3_space + RULES.via3_size + RULES.met3_via3_encl_end;

/// Strip of the sheet left of its margin, over BOT's via2 column.
const BOT_STRIP: i64 = RULES.via2_size + 2 * RULES.met2_via2_encl_end;

/// Sheet edge to a bus and its port's met3 pad: capm.2b from the sheet, and
/// capm.11 from the outer capm edges beyond the sheet's margin.
const PAD_CLEARANCE: i64 = larger(RULES.capm_plate_space, RULES.capm_met3_space - SHEET_MARGIN);

/// Width of a bus, room for two rows of via3 with met4 around them.
const BUS_WIDTH: i64 = 1000;

/// Side of a square field of two cuts by two, for via3 and via2 alike.
const FIELD: i64 = 2 * RULES.via3_size + RULES.via3_space;

/// Via3 field to via2 field in a port's met3 pad.
const FIELD_GAP: i64 = RULES.via3_space;

/// Clearance from the drawn array to the inner edge of the tap straps.
const STRAP_CLEARANCE: i64 = 500;

// ---- Ports ------------------------------------------------------------------

/// Bottom plates and dummies.
pub const BOTTOM: &str = "BOT";

/// Substrate, through the tap straps.
pub const GROUND: &str = "VSS";

/// The group nets in the order given, then BOT and VSS.
pub fn ports(params: &CapArrayParams) -> Vec<String> {
    let mut ports: Vec<String> = params.groups.iter().map(|g| g.name.clone()).collect();
    ports.push(BOTTOM.to_string());
    ports.push(GROUND.to_string());
    ports
}

// ---- Checks -----------------------------------------------------------------

/// True for an upper-case identifier: a letter, then letters, digits or '_'.
fn upper_case_identifier(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some('A'..='Z')) && chars.all(|c| matches!(c, 'A'..='Z' | '0'..='9' | '_'))
}

pub fn check(params: &CapArrayParams) -> Result<(), Error> {
    let r = &RULES;
    for (parameter, value) in [("w", params.width), ("l", params.length)] {
        if value < r.mim_side_min {
            return Err(Error::new(
                parameter,
                format!("{} um is under the {} um minimum of {MIM_MODEL}", um(value), um(r.mim_side_min)),
            ));
        }
        if value > r.mim_side_max {
            return Err(Error::new(
                parameter,
                format!("{} um is over the {} um maximum of {MIM_MODEL}", um(value), um(r.mim_side_max)),
            ));
        }
    }
    if params.rows == 0 {
        return Err(Error::new("rows", "0 rows; at least 1 is needed".to_string()));
    }
    if params.columns == 0 {
        return Err(Error::new("columns", "0 columns; at least 1 is needed".to_string()));
    }
    if params.dummies > 1 {
        return Err(Error::new("dummies", format!("{} rings of dummies; 0 or 1 are drawn", params.dummies)));
    }

    // groups: count, names and units
    let groups = &params.groups;
    if groups.is_empty() {
        return Err(Error::new("groups", "no group is given; 1 or 2 are needed".to_string()));
    }
    if groups.len() > 2 {
        return Err(Error::new(
            "groups",
            format!("{} groups over the limit of 2; the met4 routing has room for two top-plate nets without crossings", groups.len()),
        ));
    }
    for (index, group) in groups.iter().enumerate() {
        if !upper_case_identifier(&group.name) {
            return Err(Error::new("groups", format!("name '{}' is not an upper-case identifier", group.name)));
        }
        if group.name == BOTTOM || group.name == GROUND {
            return Err(Error::new("groups", format!("name '{}' is reserved for the cell's own port", group.name)));
        }
        if groups[..index].iter().any(|g| g.name == group.name) {
            return Err(Error::new("groups", format!("name '{}' is given twice", group.name)));
        }
        if group.units == 0 {
            return Err(Error::new("groups", format!("group '{}' has 0 units; at least 1 is needed", group.name)));
        }
    }
    let total: u64 = groups.iter().map(|g| g.units as u64).sum();
    let positions = params.rows as u64 * params.columns as u64;
    if total != positions {
        return Err(Error::new(
            "groups",
            format!("the groups hold {total} units where rows x columns = {} x {} = {positions}", params.rows, params.columns),
        ));
    }
    let odd: Vec<&str> = groups.iter().filter(|g| g.units % 2 == 1).map(|g| g.name.as_str()).collect();
    if odd.len() > 1 {
        return Err(Error::new(
            "groups",
            format!("groups {} both have odd counts; only one group can take the centre position", odd.join(" and ")),
        ));
    }
    Ok(())
}

// ---- Placement --------------------------------------------------------------

/// Group of each active position, row 0 at the top. Each position is paired
/// with its point reflection through the centre. The pairs go out nearest the
/// centre first, each to the group with the largest share of its units still
/// unplaced, the first group on a tie. A group with an odd count takes the
/// centre, which exists when rows and columns are both odd.
pub fn placement(params: &CapArrayParams) -> Result<Vec<Vec<usize>>, Error> {
    check(params)?;
    let rows = params.rows as usize;
    let columns = params.columns as usize;
    let units: Vec<u64> = params.groups.iter().map(|g| g.units as u64).collect();
    let mut left = units.clone();
    let mut grid = vec![vec![usize::MAX; columns]; rows];

    // odd group on the centre
    if let Some(odd) = left.iter().position(|n| n % 2 == 1) {
        grid[rows / 2][columns / 2] = odd;
        left[odd] -= 1;
    }

    // pairs, nearest the centre first
    let pitch_x = params.width + COLUMN_GAP;
    let pitch_y = params.length + ROW_GAP;
    let distance = |row: usize, column: usize| {
        let dx = (2 * column as i64 - (columns as i64 - 1)) * pitch_x;
        let dy = (2 * row as i64 - (rows as i64 - 1)) * pitch_y;
        dx * dx + dy * dy
    };
    let mut pairs = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let partner = (rows - 1 - row, columns - 1 - column);
            if (row, column) < partner {
                pairs.push(((row, column), partner));
            }
        }
    }
    pairs.sort_by_key(|((row, column), _)| distance(*row, *column));

    // hand out by the share still unplaced
    for ((row, column), (partner_row, partner_column)) in pairs {
        let group = (0..left.len())
            .filter(|g| left[*g] >= 2)
            .max_by(|a, b| (left[*a] * units[*b]).cmp(&(left[*b] * units[*a])).then(b.cmp(a)))
            .expect("the checked counts fill every pair");
        grid[row][column] = group;
        grid[partner_row][partner_column] = group;
        left[group] -= 2;
    }
    Ok(grid)
}

// ---- Generator --------------------------------------------------------------

/// Outer side of a dummy, where its patch reaches to its tie cuts.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Bottom,
    Top,
    Left,
    Right,
}

/// Via3 from the left end of a bus down to a met3 pad, and via2 from the
/// pad's left part to a met2 pin. Returns the pin.
fn port_stack(cell: &mut Cell, bus: Rect) -> Rect {
    let r = &RULES;
    let (_, cy) = bus.centre();
    let via3_field = Rect::new(bus.x0 + (BUS_WIDTH - FIELD) / 2, cy - FIELD / 2, bus.x0 + (BUS_WIDTH + FIELD) / 2, cy - FIELD / 2 + FIELD);
    let via2_field = via3_field.shift(-(FIELD + FIELD_GAP), 0);
    let cuts = route::cut_array(cell, Layer::Via3, via3_field, r.via3_size, r.via3_space).expect("the field holds two cuts");
    let pin = route::via2_array(cell, via2_field).expect("the field holds two cuts");
    cell.add(Layer::Met3, via2_field.union(&cuts).grow(r.met3_via3_encl_end, r.met3_via3_encl_end));
    pin
}

/// Four straight P+ straps around `inner`, with li1 and met1 joined where the
/// side straps meet the top and bottom ones. Returns the straps' met1.
fn tap_straps(cell: &mut Cell, inner: Rect) -> Vec<Rect> {
    let outer = inner.grow(TAP_WIDTH, TAP_WIDTH);
    let bottom = tap_strap(cell, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), TapKind::Substrate);
    let top = tap_strap(cell, Rect::new(outer.x0, inner.y1, outer.x1, outer.y1), TapKind::Substrate);
    let left = tap_strap(cell, Rect::new(outer.x0, inner.y0, inner.x0, inner.y1), TapKind::Substrate);
    let right = tap_strap(cell, Rect::new(inner.x1, inner.y0, outer.x1, inner.y1), TapKind::Substrate);

    // corners: the side straps' li1 and met1 run on to the end straps' centre lines
    let (bottom_y, top_y) = (bottom.centre().1, top.centre().1);
    for side in [left, right] {
        let (cx, _) = side.centre();
        cell.add(Layer::Li, Rect::new(cx - TAP_LI_WIDTH / 2, bottom_y, cx + TAP_LI_WIDTH / 2, top_y));
        cell.add(Layer::Met1, Rect::new(side.x0, bottom_y, side.x1, top_y));
    }
    vec![bottom, top, left, right]
}

pub fn caparray(params: &CapArrayParams) -> Result<Cell, Error> {
    let grid = placement(params)?;
    let r = &RULES;
    let mut cell = Cell::new(&params.name);
    let (w, l) = (params.width, params.length);
    let dummies = params.dummies as usize;
    let rows = params.rows as usize + 2 * dummies;
    let columns = params.columns as usize + 2 * dummies;
    let pitch_x = w + COLUMN_GAP;
    let pitch_y = l + ROW_GAP;

    // slots: group of each unit or None for a dummy, row 0 at the bottom
    let slot = |column: usize, row: usize| -> Option<usize> {
        let inside = |index: usize, count: usize| index >= dummies && index < count - dummies;
        if inside(column, columns) && inside(row, rows) {
            Some(grid[rows - 1 - dummies - row][column - dummies])
        } else {
            None
        }
    };
    let capm = |column: usize, row: usize| {
        let x0 = column as i64 * pitch_x;
        let y0 = row as i64 * pitch_y;
        Rect::new(x0, y0, x0 + w, y0 + l)
    };
    let core = capm(0, 0).union(&capm(columns - 1, rows - 1));

    // a small unit keeps room for one via3 inside its patch
    let room = (w.min(l) - r.via3_size) / 2 - r.met4_via3_encl;
    let patch_inset = PATCH_INSET.min(snap_down(room)).max(0);

    // gap g lies right of column g; gap -1 is left of the array
    let gap_x0 = |gap: i64| gap * pitch_x + w;
    let b_track_x0 = |gap: i64| gap_x0(gap) + PATCH_SPACE;
    let a_track_x0 = |gap: i64| gap_x0(gap) + PATCH_SPACE + TRACK_WIDTH + TRACK_SPACE;

    // units: capm, patch and top-plate cuts; dummies tied to the sheet
    let mut a_reach: Vec<Option<i64>> = vec![None; columns + 1]; // lowest A stub, by gap + 1
    let mut b_reach: Vec<Option<i64>> = vec![None; columns + 1]; // highest B stub, by gap + 1
    let mut units: Vec<(Option<usize>, Rect)> = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let rect = capm(column, row);
            cell.add(Layer::Capm, rect);
            let group = slot(column, row);
            let patch = if group.is_some() { rect.grow(-patch_inset, -patch_inset) } else { rect };
            cell.add(Layer::Met4, patch);
            let field_inset = (rect.x1 - patch.x1 + r.met4_via3_encl).max(r.capm_via3_encl);
            route::cut_array(&mut cell, Layer::Via3, rect.grow(-field_inset, -field_inset), r.via3_size, r.via3_space);
            units.push((group, rect));
            let stub_y0 = snap_down(rect.y0 + (rect.height() - STUB_HEIGHT) / 2);
            let stub_y1 = stub_y0 + STUB_HEIGHT;
            match group {
                Some(0) => {
                    let track_x1 = a_track_x0(column as i64 - 1) + TRACK_WIDTH;
                    cell.add(Layer::Met4, Rect::new(track_x1, stub_y0, patch.x0, stub_y1));
                    let reach = a_reach[column].get_or_insert(stub_y0);
                    *reach = (*reach).min(stub_y0);
                }
                Some(_) => {
                    cell.add(Layer::Met4, Rect::new(patch.x1, stub_y0, b_track_x0(column as i64), stub_y1));
                    let reach = b_reach[column + 1].get_or_insert(stub_y1);
                    *reach = (*reach).max(stub_y1);
                }
                None => {
                    let side = if row == 0 {
                        Side::Bottom
                    } else if row == rows - 1 {
                        Side::Top
                    } else if column == 0 {
                        Side::Left
                    } else {
                        Side::Right
                    };
                    let (near, far) = (r.capm_via3_space, r.capm_via3_space + r.via3_size);
                    let inset = r.met4_via3_encl;
                    let (reach, field) = match side {
                        Side::Bottom => (
                            Rect::new(rect.x0, rect.y0 - TIE_REACH, rect.x1, rect.y0),
                            Rect::new(rect.x0 + inset, rect.y0 - far, rect.x1 - inset, rect.y0 - near),
                        ),
                        Side::Top => (
                            Rect::new(rect.x0, rect.y1, rect.x1, rect.y1 + TIE_REACH),
                            Rect::new(rect.x0 + inset, rect.y1 + near, rect.x1 - inset, rect.y1 + far),
                        ),
                        Side::Left => (
                            Rect::new(rect.x0 - TIE_REACH, rect.y0, rect.x0, rect.y1),
                            Rect::new(rect.x0 - far, rect.y0 + inset, rect.x0 - near, rect.y1 - inset),
                        ),
                        Side::Right => (
                            Rect::new(rect.x1, rect.y0, rect.x1 + TIE_REACH, rect.y1),
                            Rect::new(rect.x1 + near, rect.y0 + inset, rect.x1 + far, rect.y1 - inset),
                        ),
                    };
                    cell.add(Layer::Met4, reach);
                    route::cut_array(&mut cell, Layer::Via3, field, r.via3_size, r.via3_space);
                }
            }
        }
    }

    // bottom plate: one met3 sheet, and BOT's via2 column at its left edge
    let sheet = Rect::new(
        core.x0 - SHEET_MARGIN - BOT_STRIP,
        core.y0 - SHEET_MARGIN,
        core.x1 + SHEET_MARGIN,
        core.y1 + SHEET_MARGIN,
    );
    cell.add(Layer::Met3, sheet);
    let bot_field = Rect::new(sheet.x0 + r.met2_via2_encl_end, core.y0, sheet.x0 + r.met2_via2_encl_end + r.via2_size, core.y1);
    let bot_pin = route::via2_array(&mut cell, bot_field).expect("the sheet holds at least one via2");

    // tracks and buses: A up to a bus above the sheet, B down to one below
    let mut buses: Vec<Rect> = Vec::new();
    let spans: [Vec<(i64, i64)>; 2] = [
        a_reach.iter().enumerate().filter_map(|(g, y)| y.map(|y| (a_track_x0(g as i64 - 1), y))).collect(),
        b_reach.iter().enumerate().filter_map(|(g, y)| y.map(|y| (b_track_x0(g as i64 - 1), y))).collect(),
    ];
    for (group, tracks) in spans.iter().enumerate().take(params.groups.len()) {
        let x0 = tracks.iter().map(|(x, _)| *x).min().expect("every group has a unit");
        let x1 = (tracks.iter().map(|(x, _)| *x).max().unwrap() + TRACK_WIDTH).max(x0 + BUS_WIDTH);
        let bus = if group == 0 {
            let y0 = sheet.y1 + PAD_CLEARANCE;
            Rect::new(x0, y0, x1, y0 + BUS_WIDTH)
        } else {
            let y1 = sheet.y0 - PAD_CLEARANCE;
            Rect::new(x0, y1 - BUS_WIDTH, x1, y1)
        };
        cell.add(Layer::Met4, bus);
        for (x, reach) in tracks {
            let track = if group == 0 { Rect::new(*x, *reach, *x + TRACK_WIDTH, bus.y1) } else { Rect::new(*x, bus.y0, *x + TRACK_WIDTH, *reach) };
            cell.add(Layer::Met4, track);
        }
        buses.push(bus);
    }
    let group_pins: Vec<Rect> = buses.iter().map(|bus| port_stack(&mut cell, *bus)).collect();

    // tap straps around everything drawn
    let drawn = cell.boundary();
    let straps = tap_straps(&mut cell, drawn.grow(STRAP_CLEARANCE, STRAP_CLEARANCE));

    // pins
    for (group, pin) in params.groups.iter().zip(&group_pins) {
        route::pin(&mut cell, &group.name, Layer::Met2, *pin);
    }
    route::pin(&mut cell, BOTTOM, Layer::Met2, bot_pin);
    for strap in &straps {
        route::pin(&mut cell, GROUND, Layer::Met1, *strap);
    }

    // circuit: active units top plate first, then the shorted dummies
    let mut capacitors = Vec::new();
    let mut dummy_units = Vec::new();
    for (group, _) in &units {
        let top = match group {
            Some(g) => params.groups[*g].name.clone(),
            None => BOTTOM.to_string(),
        };
        let list = if group.is_some() { &mut capacitors } else { &mut dummy_units };
        let name = if group.is_some() { format!("C{}", list.len() + 1) } else { format!("CDUMMY{}", list.len() + 1) };
        list.push(Capacitor { name, model: MIM_MODEL.to_string(), top, bottom: BOTTOM.to_string(), width: w, length: l });
    }
    capacitors.extend(dummy_units);
    cell.circuit = Circuit { name: params.name.clone(), ports: ports(params), capacitors, ..Default::default() };

    // figures: capacitance at typical and centroid errors in nm
    let unit = unit_capacitance(w, l);
    cell.figures.push(("unit_capacitance_fF".to_string(), round(unit)));
    let centre = ((core.x0 + core.x1) as f64 / 2.0, (core.y0 + core.y1) as f64 / 2.0);
    for (index, group) in params.groups.iter().enumerate() {
        cell.figures.push((format!("capacitance_fF.{}", group.name), round(unit * group.units as f64)));
        let own: Vec<&Rect> = units.iter().filter(|(g, _)| *g == Some(index)).map(|(_, rect)| rect).collect();
        let count = own.len() as f64;
        let dx = own.iter().map(|rect| (rect.x0 + rect.x1) as f64 / 2.0).sum::<f64>() / count - centre.0;
        let dy = own.iter().map(|rect| (rect.y0 + rect.y1) as f64 / 2.0).sum::<f64>() / count - centre.1;
        cell.figures.push((format!("centroid_error_nm.{}", group.name), round(dx.hypot(dy))));
    }
    Ok(cell)
}

/// Capacitance of one unit in fF at typical, from the kit model's
/// carea = camimc W L and cperim = cpmimc 2 (W + L), drawn sizes in nm.
pub fn unit_capacitance(width: i64, length: i64) -> f64 {
    let (w, l) = (width as f64 / 1000.0, length as f64 / 1000.0);
    MIM_AREA_CAPACITANCE * w * l + MIM_PERIMETER_CAPACITANCE * 2.0 * (w + l)
}

/// The larger of two values, for constants.
const fn larger(a: i64, b: i64) -> i64 {
    if a > b { a } else { b }
}

/// Rounds a figure to 1e-6, so that the report prints no float residue.
fn round(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}
