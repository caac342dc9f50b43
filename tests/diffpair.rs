// -----------------------------------------------------------------------------
// tests/diffpair.rs   Diff pair generator: centroids, netlist and errors
// -----------------------------------------------------------------------------

mod common;

use common::{assert_named_errors, figure, from_cells_toml, horizontal_taps, reaches, straps, sweep};

use lisma::cell::Cell;
use lisma::config::{self, CellEntry};
use lisma::geom::{Rect, GRID};
use lisma::prim::diffpair::{diffpair, row_extent, row_reaches, rows, strap_rows, DiffPairParams};
use lisma::prim::guardring::LATCHUP_DISTANCE;
use lisma::tech::{DeviceKind, Layer};
use lisma::tile::array::{check_common_centroid, CentroidError};

fn params(kind: DeviceKind, fingers: u32, rows: u32, pattern: Option<&str>) -> DiffPairParams {
    DiffPairParams {
        name: "test_pair".to_string(),
        kind,
        width: 2000,
        length: 500,
        fingers_per_side: fingers,
        rows,
        dummies: 1,
        pattern: pattern.map(str::to_string),
    }
}


// ---- Centroids --------------------------------------------------------------

#[test]
fn common_centroid_in_one_two_and_four_rows() {
    for rows in [1, 2, 4] {
        for kind in [DeviceKind::Pfet, DeviceKind::Nfet] {
            let cell = diffpair(&params(kind, 8, rows, None)).unwrap();
            for device in ["A", "B"] {
                for axis in ["x", "y"] {
                    let error = figure(&cell, &format!("centroid_error_nm.{device}.{axis}"));
                    assert!(error <= GRID as f64, "{rows} rows: {device} off by {error} nm in {axis}");
                }
            }
        }
    }
}

// ---- Sweep of sizes ---------------------------------------------------------

/// Counts a side and row counts that have no drawing: an odd count a side in
/// one row, and counts that do not split evenly over the rows, since every
/// row holds the same share of each side.
const REFUSED: [(u32, u32); 14] = [
    (1, 1), (3, 1), (5, 1), (7, 1),
    (1, 2), (3, 2), (5, 2), (7, 2),
    (1, 4), (2, 4), (3, 4), (5, 4), (6, 4), (7, 4),
];

#[test]
fn pair_sweep() {
    let mut accepted = 0;
    let mut refused = Vec::new();
    for p in sweep::pair_cases() {
        let label = format!("{} {} fingers a side, {} rows, {} dummies", p.kind.name(), p.fingers_per_side, p.rows, p.dummies);
        let cell = match diffpair(&p) {
            Ok(cell) => cell,
            Err(e) => {
                assert_eq!(e.parameter, "fingers", "{label}: {e}");
                refused.push((p.fingers_per_side, p.rows));
                continue;
            }
        };
        accepted += 1;
        for device in ["A", "B"] {
            for axis in ["x", "y"] {
                let error = figure(&cell, &format!("centroid_error_nm.{device}.{axis}"));
                assert!(error <= GRID as f64, "{label}: {device} off by {error} nm in {axis}");
            }
        }
        for row in rows(&p).unwrap() {
            if let Err(e) = common::runs_end_on_sources(&row) {
                panic!("{label}: {e}");
            }
        }
        let sides: Vec<u32> = cell.circuit.devices.iter().filter(|d| !d.is_dummy()).map(|d| d.fingers).collect();
        assert_eq!(sides, vec![p.fingers_per_side; 2], "{label}");
    }
    refused.sort();
    refused.dedup();
    let mut listed = REFUSED.to_vec();
    listed.sort();
    println!("pair sweep: {accepted} accepted, refused counts {refused:?}");
    assert_eq!(accepted, 60);
    assert_eq!(refused, listed);
}

#[test]
fn lopsided_pattern_refused() {
    // both rows put A left of B, so A sits one finger pitch left of the centre
    let err = diffpair(&params(DeviceKind::Nfet, 4, 2, Some("DAABBD/DAABBD"))).unwrap_err();
    assert_eq!(err.parameter, "pattern");
    assert!(err.to_string().contains("not common-centroid"), "{err}");
    assert!(err.to_string().contains("device A is off the centre by 790 nm in x"), "{err}");
    // a row pattern that leans on its neighbour row in y
    let err = diffpair(&params(DeviceKind::Nfet, 4, 2, Some("DAAAAD/DBBBBD"))).unwrap_err();
    assert_eq!(err.parameter, "pattern");
}

#[test]
fn centroid_limit_edges() {
    let at = CentroidError { x: GRID as f64, y: 0.0 };
    let past = CentroidError { x: GRID as f64 + 0.5, y: 0.0 };
    let past_y = CentroidError { x: 0.0, y: GRID as f64 + 0.5 };
    assert!(check_common_centroid(&[at, at], GRID as f64, "p").is_ok());
    // the worse device is found whichever comes first
    let err = check_common_centroid(&[at, past], GRID as f64, "p").unwrap_err();
    assert!(err.to_string().contains("device B"), "{err}");
    let err = check_common_centroid(&[past, at], GRID as f64, "p").unwrap_err();
    assert!(err.to_string().contains("device A"), "{err}");
    assert!(check_common_centroid(&[at, past_y], GRID as f64, "p").is_err());
}

// ---- Tap straps between rows ------------------------------------------------

/// Widest finger that a row takes between two taps, nm.
const WIDEST_ROW: i64 = 24_125;

fn wide(kind: DeviceKind, width: i64, fingers: u32, rows: u32) -> DiffPairParams {
    DiffPairParams { width, length: 1000, ..params(kind, fingers, rows, None) }
}

fn assert_centroid_held(cell: &Cell, label: &str) {
    for device in ["A", "B"] {
        for axis in ["x", "y"] {
            let error = figure(cell, &format!("centroid_error_nm.{device}.{axis}"));
            assert!(error <= GRID as f64, "{label}: {device} off by {error} nm in {axis}");
        }
    }
}

#[test]
fn four_rows_of_wide_fingers_draw_one_strap() {
    for kind in [DeviceKind::Pfet, DeviceKind::Nfet] {
        for width in [6000, 8000, 10_000] {
            let label = format!("{} w {width} nm", kind.name());
            let cell = diffpair(&wide(kind, width, 8, 4)).unwrap();
            assert_eq!(figure(&cell, "tap_straps"), 1.0, "{label}");
            let drawn = straps(&cell);
            assert_eq!(drawn.len(), 1, "{label}");

            // between the middle rows, with the ring's clearance to both
            let mut bottoms: Vec<i64> = cell.shapes_on(Layer::Diff).map(|d| d.y0).collect();
            bottoms.sort();
            bottoms.dedup();
            assert_eq!(bottoms.len(), 4, "{label}");
            let strap = drawn[0];
            assert!(bottoms[1] + width < strap.y0 && strap.y1 < bottoms[2], "{label}");
            for rect in cell.shapes_on(Layer::Diff).chain(cell.shapes_on(Layer::Poly)) {
                let clearance = (strap.y0 - rect.y1).max(rect.y0 - strap.y1);
                assert!(clearance >= 500, "{label}: {rect:?} lies {clearance} nm from the strap");
            }

            // the ring alone leaves the inner rows past the distance
            let ring: Vec<Rect> = horizontal_taps(&cell).into_iter().filter(|t| *t != strap).collect();
            assert!(reaches(&cell, &ring).iter().any(|r| *r >= LATCHUP_DISTANCE), "{label}");
            assert!(reaches(&cell, &horizontal_taps(&cell)).iter().all(|r| *r < LATCHUP_DISTANCE), "{label}");
            assert_centroid_held(&cell, &label);
        }
    }
}

#[test]
fn pairs_that_need_no_strap_draw_none() {
    for name in ["diffpair_p_input", "diffpair_n", "diffpair_p_two_fingers"] {
        let cell = from_cells_toml(name);
        assert_eq!(figure(&cell, "tap_straps"), 0.0, "{name}");
        assert_eq!(cell.shapes_on(Layer::Tap).count(), 4, "{name}: the ring's four sides alone");
    }
    // two rows of 10 um reach 14.1 um from the ring
    let cell = diffpair(&wide(DeviceKind::Pfet, 10_000, 8, 2)).unwrap();
    assert_eq!(figure(&cell, "tap_straps"), 0.0);
}

#[test]
fn single_row_too_wide_refused() {
    for kind in [DeviceKind::Pfet, DeviceKind::Nfet] {
        for rows in [1, 2, 3, 4] {
            let label = format!("{} in {rows} rows", kind.name());
            let cell = diffpair(&wide(kind, WIDEST_ROW, 2 * rows, rows)).unwrap();
            // every gap holds a strap, so each row lies between two taps
            assert_eq!(figure(&cell, "tap_straps"), (rows - 1) as f64, "{label}");
            let err = diffpair(&wide(kind, WIDEST_ROW + 5, 2 * rows, rows)).unwrap_err();
            assert_eq!(err.parameter, "w", "{label}: {err}");
            assert!(err.to_string().contains("14.5 um that latch-up allows"), "{label}: {err}");
        }
    }
}

#[test]
fn every_row_within_latchup_distance_of_a_tap() {
    for kind in [DeviceKind::Pfet, DeviceKind::Nfet] {
        for rows in [1, 2, 3, 4, 6, 8] {
            for width in [2000, 4000, 8000, 12_000, 20_000, WIDEST_ROW] {
                let label = format!("{} w {width} nm in {rows} rows", kind.name());
                let cell = diffpair(&wide(kind, width, 2 * rows, rows)).unwrap();
                let worst = reaches(&cell, &horizontal_taps(&cell)).into_iter().max().unwrap();
                assert!(worst < LATCHUP_DISTANCE, "{label}: a row lies {worst} nm from its nearer tap");
                assert_eq!(figure(&cell, "tap_straps"), straps(&cell).len() as f64, "{label}");
                assert_centroid_held(&cell, &label);
            }
        }
    }
}

#[test]
fn straps_by_rows_and_width() {
    // rows, finger width in nm and straps drawn, each width the last or the
    // first of its count on the 5 nm grid
    let cases = [
        (2, 11_405, 0), (2, 11_410, 1),
        (3,  5_295, 0), (3,  5_300, 2),
        (4,  3_640, 0), (4,  3_645, 1), (4, 11_405, 1), (4, 11_410, 3),
    ];
    for kind in [DeviceKind::Pfet, DeviceKind::Nfet] {
        for (rows, width, count) in cases {
            let cell = diffpair(&wide(kind, width, 2 * rows, rows)).unwrap();
            let drawn = figure(&cell, "tap_straps");
            println!("{} in {rows} rows of {width} nm: {drawn} straps", kind.name());
            assert_eq!(drawn, count as f64, "{} in {rows} rows of {width} nm", kind.name());
        }
    }
}

#[test]
fn straps_are_mirrored_and_none_can_go() {
    for count in 1..=8 {
        for width in (1000..=WIDEST_ROW).step_by(1000) {
            let extent = row_extent(width);
            let straps = strap_rows(&extent, count);
            let label = format!("{count} rows of {width} nm");
            assert!(row_reaches(&extent, &straps).iter().all(|r| *r < LATCHUP_DISTANCE), "{label}");
            for gap in 0..straps.len() {
                let mirror = straps.len() - 1 - gap;
                assert_eq!(straps[gap], straps[mirror], "{label}: {straps:?}");
                // leaving out one strap and its mirror puts a row past the distance
                if straps[gap] {
                    let mut fewer = straps.clone();
                    fewer[gap] = false;
                    fewer[mirror] = false;
                    assert!(row_reaches(&extent, &fewer).iter().any(|r| *r >= LATCHUP_DISTANCE), "{label}: {straps:?}");
                }
            }
        }
    }
}

#[test]
fn wide_pair_sweep() {
    let mut strapped = 0;
    for p in sweep::pair_wide_cases() {
        let label = format!("{} w {} nm in {} rows", p.kind.name(), p.width, p.rows);
        let cell = diffpair(&p).unwrap_or_else(|e| panic!("{label}: {e}"));
        let worst = reaches(&cell, &horizontal_taps(&cell)).into_iter().max().unwrap();
        assert!(worst < LATCHUP_DISTANCE, "{label}");
        assert_centroid_held(&cell, &label);
        let count = figure(&cell, "tap_straps");
        assert_eq!(count, if p.rows == 4 { 1.0 } else { 0.0 }, "{label}");
        strapped += count as usize;
    }
    println!("wide pair sweep: {} accepted, {strapped} with a strap", sweep::pair_wide_cases().len());
    assert_eq!(sweep::pair_wide_cases().len(), 12);
}

// ---- Netlist and body -------------------------------------------------------

#[test]
fn pmos_pair_body_is_its_source() {
    let cell = diffpair(&params(DeviceKind::Pfet, 8, 2, None)).unwrap();
    assert_eq!(cell.circuit.ports, vec!["D1", "D2", "G1", "G2", "S"]);
    let sides: Vec<_> = cell.circuit.devices.iter().filter(|d| !d.is_dummy()).collect();
    assert_eq!(sides.len(), 2);
    for (device, (drain, gate)) in sides.iter().zip([("D1", "G1"), ("D2", "G2")]) {
        assert_eq!((device.drain.as_str(), device.gate.as_str()), (drain, gate));
        assert_eq!((device.source.as_str(), device.body.as_str()), ("S", "S"));
        assert_eq!((device.width, device.fingers), (16_000, 8));
    }
    // one dummy at each end of each row, all on the source
    let dummies: Vec<_> = cell.circuit.devices.iter().filter(|d| d.is_dummy()).collect();
    assert_eq!(dummies.len(), 4);
    assert!(dummies.iter().all(|d| d.gate == "S" && d.body == "S"));
    // the ring's nwell holds every diffusion
    let well = cell.shapes_on(Layer::Nwell).next().unwrap();
    for diff in cell.shapes_on(Layer::Diff) {
        assert!(well.x0 < diff.x0 && well.x1 > diff.x1 && well.y0 < diff.y0 && well.y1 > diff.y1);
    }
}

#[test]
fn nmos_pair_body_is_vss() {
    let cell = diffpair(&params(DeviceKind::Nfet, 4, 2, None)).unwrap();
    assert_eq!(cell.circuit.ports, vec!["D1", "D2", "G1", "G2", "S", "VSS"]);
    assert!(cell.circuit.devices.iter().all(|d| d.body == "VSS"));
    assert_eq!(cell.shapes_on(Layer::Nwell).count(), 0);
    let pins: Vec<&str> = cell.pins.iter().map(|p| p.net.as_str()).collect();
    for port in ["D1", "D2", "G1", "G2", "S", "VSS"] {
        assert!(pins.contains(&port), "no pin {port}");
    }
}

#[test]
fn areas_split_between_sides() {
    // DAABBBBAAD: each side owns two drains, and two sources in halves
    // shared with a dummy or the other side
    let cell = diffpair(&params(DeviceKind::Nfet, 4, 1, None)).unwrap();
    let region = lisma::tile::mos::TERMINAL_WIDTH * 2000;
    for device in &cell.circuit.devices[..2] {
        assert_eq!(device.drain_area, 2 * region);
        assert_eq!(device.source_area, 2 * region);
    }
}

// ---- Invalid parameters -----------------------------------------------------

fn entry(edit: impl Fn(&mut CellEntry)) -> CellEntry {
    let mut e = CellEntry {
        name: "bad".to_string(),
        primitive: "diffpair".to_string(),
        device: Some("nfet_01v8".to_string()),
        w: Some(2.0),
        l: Some(0.5),
        fingers: Some(4),
        rows: Some(2),
        dummies: Some(1),
        ..Default::default()
    };
    edit(&mut e);
    e
}

#[test]
fn named_errors() {
    let cases: Vec<(CellEntry, &str)> = vec![
        (entry(|e| e.rows = Some(0)), "rows"),
        // a row of 24.2 um is too wide even between two straps
        (entry(|e| { e.rows = Some(4); e.w = Some(24.2) }), "w"),
        (entry(|e| e.fingers = Some(0)), "fingers"),
        (entry(|e| { e.fingers = Some(6); e.rows = Some(4) }), "fingers"),
        (entry(|e| e.fingers = Some(5)), "fingers"),
        (entry(|e| { e.fingers = Some(3); e.rows = Some(1) }), "fingers"),
        (entry(|e| e.dummies = Some(0)), "dummies"),
        (entry(|e| e.dummies = Some(5)), "dummies"),
        (entry(|e| e.w = Some(0.41)), "w"),
        (entry(|e| e.l = Some(0.145)), "l"),
        (entry(|e| e.fingers = None), "fingers"),
        (entry(|e| e.pattern = Some("DAABBD".to_string())), "pattern"),
        (entry(|e| e.pattern = Some("DAABBBD/DBBAAD".to_string())), "pattern"),
        (entry(|e| e.pattern = Some("DAA|BBD/DAA|BBD".to_string())), "pattern"),
        (entry(|e| e.pattern = Some("AABBD/DBBAAD".to_string())), "pattern"),
        (entry(|e| e.pattern = Some("DABBAD/DBAABD".to_string())), "fingers"),
    ];
    assert_named_errors(cases);
    // the least legal sizes and an explicit cross-coupled pattern pass
    assert!(config::build(&entry(|e| { e.w = Some(0.42); e.l = Some(0.15) })).is_ok());
    assert!(config::build(&entry(|e| e.pattern = Some("DAABBD/DBBAAD".to_string()))).is_ok());
    // breaks are drawn where a given pattern asks for them
    assert!(config::build(&entry(|e| e.pattern = Some("DAA|BBD/DBB|AAD".to_string()))).is_ok());
    assert!(config::build(&entry(|e| { e.fingers = Some(6); e.rows = Some(2) })).is_ok());
    // a mirror splits its fingers over the same two rows
    let mirror = config::build(&entry(|e| { e.primitive = "mirror".to_string(); e.ratio = Some(vec![1, 1]) })).unwrap();
    assert_eq!(mirror.circuit.devices.iter().map(|d| d.fingers).take(2).collect::<Vec<_>>(), vec![4, 4]);
}
