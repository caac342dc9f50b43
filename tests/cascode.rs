// -----------------------------------------------------------------------------
// tests/cascode.rs   Cascode mirror: regions, centroids, pins, pairs and errors
// -----------------------------------------------------------------------------

mod common;

use common::sweep;
use common::{assert_named_errors, assert_on_grid, figure, horizontal_taps};

use lisma::cell::Cell;
use lisma::config::CellEntry;
use lisma::prim::cascode::{self, CascodeParams};
use lisma::prim::mirror::{mirror, MirrorParams};
use lisma::tech::{DeviceKind, Layer};
use lisma::tile::mos::{self, StripParams};
use lisma::geom::Rect;
use lisma::prim::guardring::LATCHUP_DISTANCE;
use lisma::tile::pattern::{self, Slot, Terminal};

fn params(ratios: Vec<u32>, fingers: u32, dummies: u32, lower: u32, diode: u32) -> MirrorParams {
    MirrorParams {
        name: "test_cascode".to_string(),
        kind: DeviceKind::Nfet,
        width: 2000,
        length: 1000,
        fingers_per_unit: fingers,
        ratios,
        rows: 1,
        dummies,
        pattern: None,
        cascode: Some(CascodeParams {
            kind:                DeviceKind::NfetLvt,
            width:               2000,
            length:              500,
            stack_lower_fingers: lower,
            stack_diode_fingers: diode,
        }),
    }
}

fn device<'a>(cell: &'a Cell, name: &str) -> &'a lisma::netlist::Mos {
    cell.circuit.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("{}: no device {name}", cell.name))
}

// ---- Regions ----------------------------------------------------------------

/// Nets that a cascode row puts on its regions: sources on each device's
/// middle node, drains on its own drain net.
fn cascode_net(slot: Slot, terminal: Terminal) -> Option<String> {
    match (slot, terminal) {
        (Slot::Finger(device), Terminal::Source) => Some(format!("MIDDLE_{device}")),
        (Slot::Finger(device), Terminal::Drain(_)) => Some(format!("DRAIN_{device}")),
        (Slot::Dummy, _) => Some("VSS".to_string()),
        (Slot::Break, _) => None,
    }
}

#[test]
fn shared_cascode_diffusion_is_refused() {
    // Review R18: drawn like a mirror row, ABBA shares the regions between A
    // and B, which would join two middle nodes or two drains.
    let strip_params = StripParams { kind: DeviceKind::NfetLvt, width: 1000, length: 500 };
    for text in ["AABB", "DAABBAAD", "ABBA"] {
        let row = pattern::parse(text, 2).unwrap().remove(0);
        let mut cell = Cell::new("row");
        let strip = mos::draw_row(&mut cell, &strip_params, &row, 0, 0).unwrap();
        let err = mos::check_region_nets(&strip, cascode_net).unwrap_err();
        assert_eq!(err.parameter, "pattern", "{text}: {err}");
        assert!(err.message.contains("carries nets"), "{text}: {err}");
    }
    // a run a device, each island broken off, carries one net a region
    let row = pattern::parse("A|BB|A", 2).unwrap().remove(0);
    let mut cell = Cell::new("row");
    let strip = mos::draw_row(&mut cell, &strip_params, &row, 0, 0).unwrap();
    // the lone A fingers end on their drains, the BB run on its sources
    assert!(mos::check_region_nets(&strip, cascode_net).is_ok());
}

#[test]
fn mirror_row_sharing_sources_passes_the_region_check() {
    let row = pattern::parse("DAABBAAD", 2).unwrap().remove(0);
    let mut cell = Cell::new("row");
    let strip = mos::draw_row(&mut cell, &StripParams { kind: DeviceKind::Nfet, width: 1000, length: 500 }, &row, 0, 0).unwrap();
    let mirror_net = |slot: Slot, terminal: Terminal| match (slot, terminal) {
        (Slot::Finger(device), Terminal::Drain(_)) => Some(format!("DRAIN_{device}")),
        (Slot::Break, _) => None,
        _ => Some("VSS".to_string()),
    };
    assert!(mos::check_region_nets(&strip, mirror_net).is_ok());
}

#[test]
fn every_run_is_an_island_of_its_own() {
    let p = params(vec![1, 2, 2], 2, 1, 1, 3);
    let runs = cascode::runs(&p, p.cascode.as_ref().unwrap()).unwrap();
    for pair in runs.windows(2) {
        assert_ne!(pair[0].slot, pair[1].slot, "two neighbouring runs of one device");
    }
    let cell = mirror(&p).unwrap();
    // one diffusion a run in each row
    assert_eq!(cell.shapes_on(Layer::Diff).count(), 2 * runs.len());
    let stack = runs.last().unwrap();
    assert_eq!((stack.slot, stack.mirror_gates, stack.cascode_gates), (Slot::Finger(3), 1, 3));
}

// ---- Netlist ----------------------------------------------------------------

#[test]
fn netlist_holds_every_device_and_dummy() {
    for dummies in 0..=2 {
        let cell = mirror(&params(vec![1, 2, 2], 2, dummies, 1, 3)).unwrap();
        let ports: Vec<&str> = cell.circuit.ports.iter().map(String::as_str).collect();
        assert_eq!(ports, ["IN", "OUT1", "OUT2", "MIDDLE1", "MIDDLE2", "CG", "VSS"]);
        // mirror row under the cascode row, one cascode over each device
        for (name, fingers, nets) in [
            ("M1",      2, ["REFERENCE_MIDDLE", "IN", "VSS"]),
            ("M2",      4, ["MIDDLE1", "IN", "VSS"]),
            ("M3",      4, ["MIDDLE2", "IN", "VSS"]),
            ("MSTACK",  1, ["STACK_MIDDLE", "CG", "VSS"]),
            ("M1C",     2, ["IN", "CG", "REFERENCE_MIDDLE"]),
            ("M2C",     4, ["OUT1", "CG", "MIDDLE1"]),
            ("M3C",     4, ["OUT2", "CG", "MIDDLE2"]),
            ("MSTACKC", 3, ["CG", "CG", "STACK_MIDDLE"]),
        ] {
            let mos = device(&cell, name);
            assert_eq!(mos.fingers, fingers, "{name}");
            assert_eq!([mos.drain.as_str(), mos.gate.as_str(), mos.source.as_str()], nets, "{name}");
            assert_eq!(mos.body, "VSS");
            let lvt = name.ends_with('C');
            assert_eq!(mos.model.contains("lvt"), lvt, "{name}: {}", mos.model);
            assert_eq!(mos.length, if lvt { 500 } else { 1000 }, "{name}");
        }
        // dummies of both rows, each wholly on the rail
        let dummy_count = cell.circuit.devices.iter().filter(|d| d.is_dummy()).count();
        assert_eq!(dummy_count, 4 * dummies as usize);
        assert!(cell.circuit.devices.iter().filter(|d| d.is_dummy()).all(|d| d.source == "VSS" && d.body == "VSS"));
        assert_eq!(cell.circuit.devices.len(), 8 + dummy_count);
    }
}

#[test]
fn pmos_cascode_sits_on_vdd_with_one_output() {
    let mut p = params(vec![1, 1], 2, 1, 1, 2);
    p.kind = DeviceKind::Pfet;
    p.cascode.as_mut().unwrap().kind = DeviceKind::Pfet;
    let cell = mirror(&p).unwrap();
    let ports: Vec<&str> = cell.circuit.ports.iter().map(String::as_str).collect();
    assert_eq!(ports, ["IN", "OUT", "MIDDLE", "CG", "VDD"]);
    assert_eq!(device(&cell, "M2C").drain, "OUT");
    assert_eq!(device(&cell, "M2").drain, "MIDDLE");
    assert!(cell.circuit.devices.iter().all(|d| d.body == "VDD" && d.model.contains("pfet")));
    assert!(cell.shapes_on(Layer::Nwell).count() > 0);
}

// ---- Rows and centroids -----------------------------------------------------

#[test]
fn each_cascode_sits_over_its_device() {
    for case in sweep::cascode_cases() {
        let cell = mirror(&case).unwrap();
        // A split cascode row puts the lone finger at an odd run's end half
        // the difference of the lengths nearer the drain than its device.
        let cascode_length = case.cascode.as_ref().unwrap().length;
        let bound = ((case.length - cascode_length) as f64 / 2.0).max(lisma::geom::GRID as f64);
        for device in 0..case.ratios.len() {
            let letter = pattern::letter(device);
            let lower = figure(&cell, &format!("centroid_offset_nm.{letter}"));
            let upper = figure(&cell, &format!("cascode_centroid_offset_nm.{letter}"));
            assert!((lower - upper).abs() <= bound, "{}: {letter} at {lower} nm, its cascode at {upper} nm", case.name);
        }
    }
}

/// Mirror kinds, ratio lists and fingers a unit in each row pair of the
/// cascode sweep cases whose outputs miss the reference's centroid by more
/// than one finger pitch, at every dummy count and stack and in one, two
/// or four pairs, found by running the sweep. Every
/// run is an island of its own, so the break between two runs moves them
/// apart, and equal units of an odd finger count cannot all share one
/// centre. The nfet_01v8 rows split their cascodes, which narrows the
/// breaks enough to bring 1:1:1:1 with three fingers within one pitch.
const LISTED_MISSES: [(&str, &[u32], u32); 8] = [
    ("nfet_01v8",     &[1, 1],       1),
    ("nfet_01v8",     &[1, 1, 1, 1], 1),
    ("pfet_01v8",     &[1, 1],       1),
    ("pfet_01v8",     &[1, 1, 1, 1], 1),
    ("pfet_01v8",     &[1, 1, 1, 1], 3),
    ("nfet_01v8_lvt", &[1, 1],       1),
    ("nfet_01v8_lvt", &[1, 1, 1, 1], 1),
    ("nfet_01v8_lvt", &[1, 1, 1, 1], 3),
];

#[test]
fn cascode_pattern_sweep() {
    let mut misses = Vec::new();
    let mut listed = Vec::new();
    let cases = sweep::cascode_cases();
    for case in &cases {
        let cell = mirror(case).unwrap();
        let pitch = figure(&cell, "finger_pitch_nm");
        let offset = |device: usize| figure(&cell, &format!("centroid_offset_nm.{}", pattern::letter(device)));
        let spread = (1..case.ratios.len()).map(|i| (offset(i) - offset(0)).abs()).fold(0.0, f64::max);
        if spread > pitch {
            println!("miss: {}, outputs {spread:.0} nm from the reference, pitch {pitch:.0} nm", case.name);
            misses.push(case.name.clone());
        }
        let share = case.fingers_per_unit / case.rows;
        if LISTED_MISSES.iter().any(|(kind, ratios, fingers)| *kind == case.kind.name() && *ratios == case.ratios.as_slice() && *fingers == share) {
            listed.push(case.name.clone());
        }
    }
    println!("cascode pattern sweep: {} cases, {} misses, {} listed", cases.len(), misses.len(), listed.len());
    assert_eq!(cases.len(), 432);
    assert_eq!(misses, listed, "the misses differ from the listed ones");
}

/// Every met1 strap that joins a mirror drain to the cascode source over it,
/// found as met1 over the diffusion, the risers beside it left out, that
/// runs from the mirror row's top to the cascode row's bottom, with the
/// cell's two row edges.
fn joining_straps(cell: &Cell) -> (Vec<lisma::geom::Rect>, i64, i64) {
    let diffs: Vec<_> = cell.shapes_on(Layer::Diff).cloned().collect();
    let lower_top = diffs.iter().map(|r| r.y1).min().unwrap();
    let upper_bottom = diffs.iter().map(|r| r.y0).max().unwrap();
    let left = diffs.iter().map(|r| r.x0).min().unwrap();
    let right = diffs.iter().map(|r| r.x1).max().unwrap();
    let straps = cell
        .shapes_on(Layer::Met1)
        .filter(|r| r.y0 < lower_top && r.y1 > upper_bottom && r.x0 >= left && r.x1 <= right)
        .cloned()
        .collect();
    (straps, lower_top, upper_bottom)
}

#[test]
fn rows_share_one_pitch() {
    // the mirror row's longer gates set the pitch
    let p = params(vec![1, 2], 2, 1, 1, 1);
    let cell = mirror(&p).unwrap();
    assert_eq!(figure(&cell, "finger_pitch_nm"), (mos::TERMINAL_WIDTH + 1000) as f64);
    // one joining strap over each mirror drain: A's 2 fingers and B's 4
    // have 1 and 2 drains in each run of two
    let (straps, _, _) = joining_straps(&cell);
    let drains: usize = ["M1", "M2"].iter().map(|n| device(&cell, n).fingers as usize / 2).sum();
    assert_eq!(straps.len(), drains);
}

#[test]
fn split_cascode_rows_keep_the_least_terminals() {
    // L 1 um under 0.5 um splits the cascode row into islands of two
    // fingers, so every cascode region is one least terminal wide
    let cell = mirror(&params(vec![1, 2], 2, 1, 1, 1)).unwrap();
    let region = (mos::TERMINAL_WIDTH * 2000) as i64;
    for name in ["M1C", "M2C"] {
        let mos = device(&cell, name);
        assert_eq!(mos.source_area, region * mos.fingers as i64 / 2, "{name}");
        assert_eq!(mos.drain_area, region * mos.fingers as i64, "{name}");
    }
    // equal lengths keep one island a run in both rows
    let islands = |cell: &Cell| -> (usize, usize) {
        let diffs: Vec<_> = cell.shapes_on(Layer::Diff).cloned().collect();
        let lower_top = diffs.iter().map(|r| r.y1).min().unwrap();
        let lower = diffs.iter().filter(|r| r.y1 == lower_top).count();
        (lower, diffs.len() - lower)
    };
    // a run of eight fingers holds four drains
    let mut p = params(vec![1, 2], 4, 1, 1, 1);
    p.pattern = Some("DAABBBBBBBBAAD".to_string());
    let (lower, upper) = islands(&mirror(&p).unwrap());
    assert_eq!((lower, upper), (6, 9));
    p.cascode.as_mut().unwrap().length = 1000;
    let (lower, upper) = islands(&mirror(&p).unwrap());
    assert_eq!(lower, upper);
}

// ---- Pins -------------------------------------------------------------------

#[test]
fn middle_nodes_are_pins_on_their_tracks() {
    let cell = mirror(&params(vec![1, 2, 2], 2, 1, 1, 3)).unwrap();
    for net in ["IN", "OUT1", "OUT2", "MIDDLE1", "MIDDLE2", "CG"] {
        let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == net).collect();
        assert_eq!(pins.len(), 1, "{net}");
        assert_eq!(pins[0].layer, Layer::Met2, "{net}");
        // the pin lies on drawn met2 with a via1 on it
        let rect = pins[0].rect;
        assert!(cell.shapes_on(Layer::Met2).any(|r| *r == rect), "{net}: pin on no track");
        assert!(cell.shapes_on(Layer::Via1).any(|v| v.x0 >= rect.x0 && v.x1 <= rect.x1 && v.y0 >= rect.y0 && v.y1 <= rect.y1), "{net}: no via on its track");
    }
    // middle tracks lie between the rows, drain tracks above the cascode row
    let y = |net: &str| cell.pins.iter().find(|p| p.net == net).unwrap().rect.centre().1;
    let diffs: Vec<_> = cell.shapes_on(Layer::Diff).cloned().collect();
    let lower_top = diffs.iter().map(|r| r.y1).min().unwrap();
    let upper_bottom = diffs.iter().map(|r| r.y0).max().unwrap();
    let upper_top = diffs.iter().map(|r| r.y1).max().unwrap();
    for net in ["MIDDLE1", "MIDDLE2"] {
        assert!(y(net) > lower_top && y(net) < upper_bottom, "{net}");
    }
    for net in ["IN", "OUT1", "OUT2", "CG"] {
        assert!(y(net) > upper_top, "{net}");
    }
    assert!(cell.pins.iter().filter(|p| p.net == "VSS").all(|p| p.layer == Layer::Met1));
}

#[test]
fn sweep_cells_on_grid() {
    for case in sweep::cascode_cases() {
        let mut cell = mirror(&case).unwrap();
        lisma::config::normalise(&mut cell);
        assert_on_grid(&cell);
    }
}

// ---- Refusals ---------------------------------------------------------------

fn entry() -> CellEntry {
    CellEntry {
        name: "cascode_case".to_string(),
        primitive: "mirror".to_string(),
        device: Some("nfet_01v8".to_string()),
        w: Some(2.0),
        l: Some(1.0),
        fingers: Some(2),
        ratio: Some(vec![1, 2]),
        cascode_device: Some("nfet_01v8_lvt".to_string()),
        cascode_w: Some(2.0),
        cascode_l: Some(0.5),
        stack_lower_fingers: Some(1),
        stack_diode_fingers: Some(2),
        ..Default::default()
    }
}

#[test]
fn entry_builds() {
    let cell = lisma::config::build(&entry()).unwrap();
    assert_eq!(cell.circuit.ports.len(), 5);
}

#[test]
fn named_errors() {
    assert_named_errors(vec![
        (CellEntry { cascode_device: Some("pfet_01v8".to_string()), ..entry() }, "cascode_device"),
        (CellEntry { cascode_device: Some("nokit_fet".to_string()), ..entry() }, "cascode_device"),
        (CellEntry { cascode_w: Some(0.3), ..entry() }, "cascode_w"),
        (CellEntry { cascode_w: None, ..entry() }, "cascode_w"),
        (CellEntry { cascode_w: Some(1.0001), ..entry() }, "cascode_w"),
        (CellEntry { cascode_l: Some(0.1), ..entry() }, "cascode_l"),
        (CellEntry { cascode_l: None, ..entry() }, "cascode_l"),
        // a length difference of 15 nm leaves half of it off the grid
        (CellEntry { cascode_l: Some(0.985), ..entry() }, "cascode_l"),
        (CellEntry { stack_lower_fingers: Some(0), ..entry() }, "stack_lower_fingers"),
        (CellEntry { stack_lower_fingers: None, ..entry() }, "stack_lower_fingers"),
        (CellEntry { stack_diode_fingers: Some(0), ..entry() }, "stack_diode_fingers"),
        (CellEntry { stack_diode_fingers: None, ..entry() }, "stack_diode_fingers"),
        (CellEntry { rows: Some(0), ..entry() }, "rows"),
        (CellEntry { rows: Some(4), ..entry() }, "rows"),
        (CellEntry { ratio: Some(vec![1]), ..entry() }, "ratio"),
        (CellEntry { w: Some(0.2), ..entry() }, "w"),
        // cascode keys without a cascode row
        (CellEntry { cascode_device: None, ..entry() }, "cascode_w"),
        (CellEntry { cascode_device: None, cascode_w: None, cascode_l: None, stack_lower_fingers: None, ..entry() }, "stack_diode_fingers"),
        // and in other primitives
        (CellEntry { primitive: "diffpair".to_string(), ratio: None, ..entry() }, "cascode_device"),
        (CellEntry { primitive: "switch".to_string(), ratio: None, ..entry() }, "cascode_device"),
    ]);
}

#[test]
fn lengths_ten_nanometres_apart_are_drawn() {
    let cell = lisma::config::build(&CellEntry { cascode_l: Some(0.99), ..entry() }).unwrap();
    assert_on_grid(&cell);
}

// ---- Latch-up ---------------------------------------------------------------

#[test]
fn rows_too_far_from_the_ring_are_refused() {
    // A 24 um finger in either row puts the row's middle more than 14.5 um
    // from the ring, against the kit's latch-up rules LU.2 and LU.3.
    assert_named_errors(vec![
        (CellEntry { w: Some(24.0), ..entry() }, "w"),
        (CellEntry { cascode_w: Some(24.0), ..entry() }, "cascode_w"),
    ]);
    assert!(lisma::config::build(&CellEntry { w: Some(12.0), cascode_w: Some(8.0), ..entry() }).is_ok());
}

// ---- Row pairs --------------------------------------------------------------

/// The mirror in `pairs` row pairs, with cascodes as long as the mirror's
/// gates so that neither row is split.
fn pairs_params(pairs: u32) -> MirrorParams {
    let mut p = params(vec![1, 2, 2], 4, 1, 1, 3);
    p.rows = pairs;
    p.cascode.as_mut().unwrap().length = 1000;
    p
}

/// Bottoms of the diffusion rows, lowest first.
fn row_bottoms(cell: &Cell) -> Vec<i64> {
    let mut bottoms: Vec<i64> = cell.shapes_on(Layer::Diff).map(|r| r.y0).collect();
    bottoms.sort();
    bottoms.dedup();
    bottoms
}

#[test]
fn two_and_four_pairs_draw_equal_shares() {
    for pairs in [2, 4] {
        let p = pairs_params(pairs);
        let runs = cascode::runs(&p, p.cascode.as_ref().unwrap()).unwrap();
        // each pair draws the fingers over the pairs
        for device in 0..3 {
            let drawn: usize = runs.iter().filter(|r| r.slot == Slot::Finger(device)).map(|r| r.mirror_gates).sum();
            assert_eq!(drawn, (p.ratios[device] * 4 / pairs) as usize, "{pairs} pairs, {}", pattern::letter(device));
        }
        let cell = mirror(&p).unwrap();
        assert_eq!(row_bottoms(&cell).len(), 2 * pairs as usize);
        // one island a run in both rows of every pair, the stack in the bottom pair
        let islands = 2 * runs.len() + (pairs as usize - 1) * 2 * (runs.len() - 1);
        assert_eq!(cell.shapes_on(Layer::Diff).count(), islands, "{pairs} pairs");
        for (name, fingers) in [("M1", 4), ("M2", 8), ("M3", 8), ("M1C", 4), ("M2C", 8), ("M3C", 8), ("MSTACK", 1), ("MSTACKC", 3)] {
            assert_eq!(device(&cell, name).fingers, fingers, "{pairs} pairs, {name}");
        }
    }
}

#[test]
fn uneven_split_over_pairs_is_refused_naming_rows() {
    // 1:2 with one finger a unit leaves A one finger, which two pairs cannot share
    let mut p = pairs_params(2);
    p.ratios = vec![1, 2];
    p.fingers_per_unit = 1;
    let err = mirror(&p).unwrap_err();
    assert_eq!(err.parameter, "rows", "{err}");
    // four pairs of 1:2:2 with two fingers a unit
    let mut p = pairs_params(4);
    p.fingers_per_unit = 2;
    assert_eq!(mirror(&p).unwrap_err().parameter, "rows");
}

#[test]
fn no_region_of_any_pair_carries_two_nets() {
    // the generator refuses a pair whose region carries two nets, naming pattern
    let cases: Vec<MirrorParams> = sweep::cascode_cases().into_iter().filter(|c| c.rows > 1).collect();
    assert_eq!(cases.len(), 216);
    for case in &cases {
        let cell = mirror(case).unwrap_or_else(|e| panic!("{}: {e}", case.name));
        for device_number in 1..=case.ratios.len() {
            let lower = device(&cell, &format!("M{device_number}"));
            let upper = device(&cell, &format!("M{device_number}C"));
            assert_eq!(lower.drain, upper.source, "{}: M{device_number}", case.name);
        }
    }
}

#[test]
fn straps_between_pairs_keep_rows_within_latchup() {
    // 10 um mirror fingers under 5 um cascodes: two pairs span more than
    // twice the latch-up distance, so the rows need a strap between pairs
    let entry = CellEntry { w: Some(10.0), cascode_w: Some(5.0), rows: Some(2), ..entry() };
    for (pairs, straps) in [(2, 1), (4, 3)] {
        let cell = lisma::config::build(&CellEntry { rows: Some(pairs), fingers: Some(4), ..entry.clone() }).unwrap();
        assert_eq!(figure(&cell, "straps"), straps as f64);
        let bands = horizontal_taps(&cell);
        let ring = cell.shapes_on(Layer::Tap).fold(None::<Rect>, |a, r| Some(a.map_or(*r, |a| a.union(r)))).unwrap();
        assert!(ring.height() > 2 * LATCHUP_DISTANCE, "{pairs} pairs");
        // each strap lies between two pairs, clear of every diffusion
        let bottoms = row_bottoms(&cell);
        let inner_bands: Vec<&Rect> = bands.iter().filter(|b| b.y0 > ring.y0 && b.y1 < ring.y1).collect();
        assert_eq!(inner_bands.len(), straps as usize);
        for (k, band) in inner_bands.iter().enumerate() {
            assert!(bottoms[2 * k + 1] < band.y0 && band.y1 < bottoms[2 * k + 2], "strap {k}");
        }
        // every diffusion lies within the latch-up distance of a tap band
        for diff in cell.shapes_on(Layer::Diff) {
            let below = bands.iter().filter(|b| b.y1 <= diff.y0).map(|b| b.y1).max().unwrap();
            let above = bands.iter().filter(|b| b.y0 >= diff.y1).map(|b| b.y0).min().unwrap();
            let reach = lisma::prim::guardring::latchup_reach(diff.y0, diff.y1, below, above);
            assert!(reach < LATCHUP_DISTANCE, "{pairs} pairs: {diff:?} {reach} nm from a tap");
        }
    }
}

#[test]
fn single_row_too_wide_is_refused_in_pairs() {
    let entry = CellEntry { rows: Some(2), ..entry() };
    assert_named_errors(vec![
        (CellEntry { w: Some(24.0), ..entry.clone() }, "w"),
        (CellEntry { cascode_w: Some(24.0), ..entry.clone() }, "cascode_w"),
    ]);
    assert!(lisma::config::build(&CellEntry { w: Some(12.0), cascode_w: Some(8.0), ..entry }).is_ok());
}

#[test]
fn every_device_centred_across_the_pairs() {
    for pairs in [2, 4] {
        let cell = mirror(&pairs_params(pairs)).unwrap();
        for letter in ["A", "B", "C"] {
            for prefix in ["", "cascode_"] {
                assert_eq!(figure(&cell, &format!("{prefix}centroid_offset_nm.{letter}.y")), 0.0, "{pairs} pairs, {prefix}{letter}");
            }
        }
        // every pair draws the one pair's row, so x is as in one pair
        let one = mirror(&pairs_params(1)).unwrap();
        let mut one_pair = pairs_params(1);
        one_pair.fingers_per_unit = 4 / pairs;
        let share = mirror(&one_pair).unwrap();
        for letter in ["A", "B", "C"] {
            let key = format!("centroid_offset_nm.{letter}");
            assert_eq!(figure(&cell, &key), figure(&share, &key), "{pairs} pairs, {letter}");
        }
        assert!(figure(&one, "finger_pitch_nm") == figure(&cell, "finger_pitch_nm"));
    }
}

#[test]
fn pairs_keep_the_ports_and_pins() {
    let one = mirror(&pairs_params(1)).unwrap();
    for pairs in [2, 4] {
        let cell = mirror(&pairs_params(pairs)).unwrap();
        assert_eq!(cell.circuit.ports, one.circuit.ports);
        assert_eq!(cell.circuit.ports, cascode::ports(2, DeviceKind::Nfet));
        // one met2 pin a net on a track, the rail on the ring's met1
        for net in ["IN", "OUT1", "OUT2", "MIDDLE1", "MIDDLE2", "CG"] {
            let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == net).collect();
            assert_eq!(pins.len(), 1, "{pairs} pairs, {net}");
            assert_eq!(pins[0].layer, Layer::Met2, "{net}");
            assert!(cell.shapes_on(Layer::Met2).any(|r| *r == pins[0].rect), "{net}: pin on no track");
        }
        assert!(cell.pins.iter().filter(|p| p.net == "VSS").all(|p| p.layer == Layer::Met1));
        // the block above routes on met3
        assert_eq!(cell.shapes_on(Layer::Met3).count(), 0);
    }
}
