// -----------------------------------------------------------------------------
// tests/caparray.rs   MIM unit array: placement, figures, netlist and errors
// -----------------------------------------------------------------------------

mod common;

use common::{assert_named_errors, assert_on_grid, figure, from_cells_toml};

use lisma::cell::Cell;
use lisma::config::{self, CellEntry, GroupEntry};
use lisma::tech::Layer;
use lisma::prim::caparray::{caparray, placement, CapArrayParams, CapGroup};

fn group(name: &str, units: u32) -> CapGroup {
    CapGroup { name: name.to_string(), units }
}

fn params(width: i64, length: i64, rows: u32, columns: u32, groups: Vec<CapGroup>, dummies: u32) -> CapArrayParams {
    CapArrayParams { name: "test_caps".to_string(), width, length, rows, columns, groups, dummies }
}



// ---- Grid -------------------------------------------------------------------

#[test]
fn every_shape_on_grid() {
    let mut cells = vec![from_cells_toml("cap_miller"), from_cells_toml("cap_2x2")];
    cells.push(caparray(&params(3000, 6500, 2, 3, vec![group("A", 4), group("B", 2)], 0)).unwrap());
    cells.push(caparray(&params(2000, 2005, 3, 3, vec![group("A", 5), group("B", 4)], 1)).unwrap());
    for cell in &cells {
        assert_on_grid(cell);
    }
}

// ---- Placement and centroids ------------------------------------------------

#[test]
fn two_by_two_is_ab_over_ba() {
    let grid = placement(&params(5000, 5000, 2, 2, vec![group("A", 2), group("B", 2)], 1)).unwrap();
    assert_eq!(grid, vec![vec![0, 1], vec![1, 0]]);
}

#[test]
fn odd_group_takes_the_centre() {
    let grid = placement(&params(5000, 5000, 3, 3, vec![group("A", 5), group("B", 4)], 1)).unwrap();
    assert_eq!(grid[1][1], 0);
    let count = |g: usize| grid.iter().flatten().filter(|x| **x == g).count();
    assert_eq!((count(0), count(1)), (5, 4));
    // every position holds the group of its reflection through the centre
    for row in 0..3 {
        for column in 0..3 {
            assert_eq!(grid[row][column], grid[2 - row][2 - column]);
        }
    }
}

#[test]
fn odd_group_second_takes_the_centre() {
    let grid = placement(&params(5000, 5000, 3, 3, vec![group("A", 4), group("B", 5)], 1)).unwrap();
    assert_eq!(grid[1][1], 1);
}

#[test]
fn unequal_groups_in_either_order() {
    for (first, second) in [(12, 4), (4, 12)] {
        let grid = placement(&params(5000, 5000, 4, 4, vec![group("A", first), group("B", second)], 1)).unwrap();
        let count = |g: usize| grid.iter().flatten().filter(|x| **x == g).count() as u32;
        assert_eq!((count(0), count(1)), (first, second));
        for row in 0..4 {
            for column in 0..4 {
                assert_eq!(grid[row][column], grid[3 - row][3 - column], "{first}:{second}");
            }
        }
        // both shares start whole, so the tie gives the first group the centre pair
        assert_eq!(grid[1][1], 0, "{first}:{second}");
    }
}

#[test]
fn centroid_errors_are_zero() {
    let odd = caparray(&params(5000, 5000, 3, 3, vec![group("A", 5), group("B", 4)], 1)).unwrap();
    // sides of an odd count of 5 nm put the array centre on half a nanometre
    let half = caparray(&params(2005, 2015, 3, 3, vec![group("A", 5), group("B", 4)], 1)).unwrap();
    let cases = [
        (from_cells_toml("cap_miller"), vec!["TOP"]),
        (from_cells_toml("cap_2x2"), vec!["A", "B"]),
        (odd, vec!["A", "B"]),
        (half, vec!["A", "B"]),
    ];
    for (cell, groups) in &cases {
        for name in groups {
            assert_eq!(figure(cell, &format!("centroid_error_nm.{name}")), 0.0, "{}: group {name}", cell.name);
        }
    }
}

// ---- Capacitance ------------------------------------------------------------

#[test]
fn miller_capacitance_matches_the_hand_value() {
    let cell = from_cells_toml("cap_miller");
    // 9 x (2.00 fF/um2 x 8.95 um x 8.95 um + 0.19 fF/um x 2 x 17.9 um)
    let hand = 9.0 * (2.0 * 8.95 * 8.95 + 0.19 * 2.0 * 17.9);
    let reported = figure(&cell, "capacitance_fF.TOP");
    assert!((reported - hand).abs() <= 0.1, "reported {reported} fF against {hand} fF");
    assert!((figure(&cell, "unit_capacitance_fF") * 9.0 - hand).abs() <= 0.1);
}

// ---- Top-plate patches -------------------------------------------------------

/// Met4 shapes wholly inside one capm rectangle.
fn patches_inside(cell: &Cell, capm: &lisma::geom::Rect) -> Vec<lisma::geom::Rect> {
    cell.shapes_on(Layer::Met4)
        .filter(|m| m.x0 >= capm.x0 && m.x1 <= capm.x1 && m.y0 >= capm.y0 && m.y1 <= capm.y1)
        .copied()
        .collect()
}

#[test]
fn active_patches_stay_one_micron_inside_their_capm() {
    let cell = from_cells_toml("cap_2x2");
    let mut active = 0;
    for capm in cell.shapes_on(Layer::Capm) {
        let inside = patches_inside(&cell, capm);
        if inside.contains(capm) {
            continue; // a dummy's patch covers its capm and reaches past it
        }
        active += 1;
        assert_eq!(inside.len(), 1, "{capm:?}");
        let patch = inside[0];
        assert_eq!((patch.x0 - capm.x0, capm.x1 - patch.x1, patch.y0 - capm.y0, capm.y1 - patch.y1), (1000, 1000, 1000, 1000));
    }
    assert_eq!(active, 4);
}

#[test]
fn smallest_unit_keeps_a_via3_under_its_patch() {
    let cell = caparray(&params(2000, 2000, 1, 1, vec![group("A", 1)], 0)).unwrap();
    let capm = cell.shapes_on(Layer::Capm).next().copied().unwrap();
    let inside = patches_inside(&cell, &capm);
    assert_eq!(inside.len(), 1);
    let patch = inside[0];
    let cuts: Vec<_> = cell.shapes_on(Layer::Via3)
        .filter(|v| v.x0 >= patch.x0 && v.x1 <= patch.x1 && v.y0 >= patch.y0 && v.y1 <= patch.y1)
        .collect();
    assert!(!cuts.is_empty(), "no via3 under the patch {patch:?}");
}

// ---- Netlist ----------------------------------------------------------------

#[test]
fn top_plate_first_and_dummies_shorted() {
    let cell = from_cells_toml("cap_2x2");
    assert_eq!(cell.circuit.ports, vec!["A", "B", "BOT", "VSS"]);
    let active: Vec<_> = cell.circuit.capacitors.iter().filter(|c| !c.is_dummy()).collect();
    let dummies: Vec<_> = cell.circuit.capacitors.iter().filter(|c| c.is_dummy()).collect();
    assert_eq!((active.len(), dummies.len()), (4, 12));
    for unit in &active {
        assert!(unit.top == "A" || unit.top == "B", "{unit:?}");
        assert_eq!(unit.bottom, "BOT");
        assert_eq!((unit.width, unit.length), (5000, 5000));
        assert!(cell.circuit.to_spice().contains(&format!("X{} {} BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1\n", unit.name, unit.top)));
    }
    for unit in &dummies {
        assert_eq!((unit.top.as_str(), unit.bottom.as_str()), ("BOT", "BOT"));
    }
    let miller = from_cells_toml("cap_miller");
    assert_eq!(miller.circuit.ports, vec!["TOP", "BOT", "VSS"]);
    assert_eq!(miller.circuit.capacitors.iter().filter(|c| c.top == "TOP" && c.bottom == "BOT").count(), 9);
}

#[test]
fn every_port_has_a_pin() {
    for cell in [from_cells_toml("cap_miller"), from_cells_toml("cap_2x2")] {
        for port in &cell.circuit.ports {
            assert!(cell.pins.iter().any(|p| &p.net == port), "{}: no pin for {port}", cell.name);
        }
    }
}

// ---- Invalid parameters -----------------------------------------------------

fn group_entry(name: &str, units: u32) -> GroupEntry {
    GroupEntry { name: name.to_string(), units }
}

fn entry(edit: impl Fn(&mut CellEntry)) -> CellEntry {
    let mut e = CellEntry {
        name: "bad".to_string(),
        primitive: "caparray".to_string(),
        w: Some(2.0),
        l: Some(2.0),
        rows: Some(1),
        dummies: Some(1),
        columns: Some(1),
        groups: Some(vec![group_entry("A", 1)]),
        ..Default::default()
    };
    edit(&mut e);
    e
}

#[test]
fn side_limits() {
    for (w, l) in [(2.0, 2.0), (30.0, 30.0), (2.0, 30.0)] {
        assert!(config::build(&entry(|e| { e.w = Some(w); e.l = Some(l) })).is_ok(), "{w} x {l} um refused");
    }
    let cases = [
        (entry(|e| e.w = Some(1.995)), "w", "1.995 um is under the 2 um minimum"),
        (entry(|e| e.w = Some(30.005)), "w", "30.005 um is over the 30 um maximum"),
        (entry(|e| e.l = Some(1.995)), "l", "1.995 um is under the 2 um minimum"),
        (entry(|e| e.l = Some(30.005)), "l", "30.005 um is over the 30 um maximum"),
    ];
    for (e, parameter, message) in cases {
        let err = config::build(&e).unwrap_err();
        assert_eq!(err.parameter, parameter, "{err}");
        assert!(err.to_string().contains(message), "{err}");
    }
}

#[test]
fn named_errors() {
    let cases: Vec<(CellEntry, &str)> = vec![
        (entry(|e| e.groups = Some(vec![group_entry("A", 2)])), "groups"),
        (entry(|e| { e.rows = Some(2); e.columns = Some(2); e.groups = Some(vec![group_entry("A", 2), group_entry("B", 1)]) }), "groups"),
        (entry(|e| { e.columns = Some(3); e.groups = Some(vec![group_entry("A", 1), group_entry("B", 1), group_entry("C", 1)]) }), "groups"),
        (entry(|e| { e.columns = Some(2); e.groups = Some(vec![group_entry("A", 1), group_entry("B", 1)]) }), "groups"),
        (entry(|e| { e.columns = Some(2); e.groups = Some(vec![group_entry("A", 1), group_entry("A", 1)]) }), "groups"),
        (entry(|e| e.groups = Some(vec![group_entry("BOT", 1)])), "groups"),
        (entry(|e| e.groups = Some(vec![group_entry("VSS", 1)])), "groups"),
        (entry(|e| e.groups = Some(vec![group_entry("top", 1)])), "groups"),
        (entry(|e| e.groups = Some(vec![group_entry("", 1)])), "groups"),
        (entry(|e| e.groups = Some(vec![])), "groups"),
        (entry(|e| { e.columns = Some(2); e.groups = Some(vec![group_entry("A", 2), group_entry("B", 0)]) }), "groups"),
        (entry(|e| e.groups = None), "groups"),
        (entry(|e| e.dummies = Some(2)), "dummies"),
        (entry(|e| e.rows = Some(0)), "rows"),
        (entry(|e| e.columns = Some(0)), "columns"),
        (entry(|e| e.rows = None), "rows"),
        (entry(|e| e.columns = None), "columns"),
        (entry(|e| e.w = None), "w"),
        (entry(|e| e.w = Some(5.0001)), "w"),
        (entry(|e| e.device = Some("nfet_01v8".to_string())), "device"),
        (entry(|e| e.pattern = Some("AB/BA".to_string())), "pattern"),
    ];
    assert_named_errors(cases);
    // both dummy settings pass
    assert!(config::build(&entry(|e| e.dummies = Some(0))).is_ok());
    assert!(config::build(&entry(|e| e.dummies = Some(1))).is_ok());
    // the limits named in the messages
    let err = config::build(&entry(|e| { e.columns = Some(3); e.groups = Some(vec![group_entry("A", 1), group_entry("B", 1), group_entry("C", 1)]) })).unwrap_err();
    assert!(err.to_string().contains("limit of 2"), "{err}");
    let err = config::build(&entry(|e| { e.columns = Some(2); e.groups = Some(vec![group_entry("A", 1), group_entry("B", 1)]) })).unwrap_err();
    assert!(err.to_string().contains("odd counts"), "{err}");
    let err = config::build(&entry(|e| e.groups = Some(vec![group_entry("A", 2)]))).unwrap_err();
    assert!(err.to_string().contains("hold 2 units where rows x columns = 1 x 1 = 1"), "{err}");
}

#[test]
fn other_primitives_refuse_array_keys() {
    let mut e = entry(|e| {
        e.primitive = "mirror".to_string();
        e.device = Some("nfet_01v8".to_string());
        e.fingers = Some(2);
        e.ratio = Some(vec![1, 2]);
        e.rows = None;
    });
    assert_eq!(config::build(&e).unwrap_err().parameter, "columns");
    e.columns = None;
    assert_eq!(config::build(&e).unwrap_err().parameter, "groups");
}

#[test]
fn garbled_groups_refused() {
    let head = "kit = \"sky130A\"\n[[cell]]\nname = \"c\"\nprimitive = \"caparray\"\nw = 2.0\nl = 2.0\nrows = 1\ncolumns = 1\n";
    for groups in [
        "groups = [{ name = \"A\" }]\n",
        "groups = [{ name = \"A\", units = 1, size = 2 }]\n",
        "groups = [{ name = \"A\", units = -1 }]\n",
        "groups = \"A\"\n",
    ] {
        let err = config::parse(&format!("{head}{groups}")).unwrap_err();
        assert_eq!(err.parameter, "cells.toml", "{groups}: {err}");
    }
    let good = config::parse(&format!("{head}groups = [{{ name = \"A\", units = 1 }}]\n")).unwrap();
    assert!(config::build(&good.cell[0]).is_ok());
}
