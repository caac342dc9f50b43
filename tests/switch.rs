// -----------------------------------------------------------------------------
// tests/switch.rs   Switch generator: grid, kinds, netlist, combs and errors
// -----------------------------------------------------------------------------

mod common;

use common::{assert_named_errors, assert_on_grid, from_cells_toml};

use lisma::cell::Cell;
use lisma::config::{self, CellEntry};
use lisma::prim::switch::{switch, SwitchParams, POWER_TRACK_WIDTH};
use lisma::tech::{DeviceKind, Layer};

fn params(kind: DeviceKind, width: i64, length: i64, fingers: u32) -> SwitchParams {
    SwitchParams {
        name: "test_switch".to_string(),
        kind,
        width,
        length,
        fingers,
        dummies: 1,
    }
}


fn pin_rects(cell: &Cell, net: &str) -> Vec<(Layer, lisma::geom::Rect)> {
    cell.pins.iter().filter(|p| p.net == net).map(|p| (p.layer, p.rect)).collect()
}

// ---- Grid -------------------------------------------------------------------

#[test]
fn every_shape_on_grid() {
    let mut cells = vec![from_cells_toml("switch_boost"), from_cells_toml("switch_m6")];
    for kind in [DeviceKind::Nfet, DeviceKind::NfetLvt] {
        for (width, length, fingers) in [(420, 150, 2), (1005, 355, 4), (4000, 1000, 6)] {
            cells.push(switch(&params(kind, width, length, fingers)).unwrap());
        }
    }
    for cell in &cells {
        assert_on_grid(cell);
    }
}

// ---- Device kinds -----------------------------------------------------------

#[test]
fn both_kinds_build_and_lvt_has_lvtn() {
    for kind in [DeviceKind::Nfet, DeviceKind::NfetLvt] {
        let cell = switch(&params(kind, 2500, 150, 4)).unwrap();
        assert_eq!(cell.shapes_on(Layer::Lvtn).count() > 0, kind == DeviceKind::NfetLvt, "{kind:?}");
        assert!(cell.shapes_on(Layer::Nsdm).count() > 0);
        assert_eq!(cell.shapes_on(Layer::Nwell).count(), 0);
        for device in &cell.circuit.devices {
            assert_eq!(device.model, kind.model());
        }
    }
    assert!(from_cells_toml("switch_boost").shapes_on(Layer::Lvtn).count() > 0);
    assert_eq!(from_cells_toml("switch_m6").shapes_on(Layer::Lvtn).count(), 0);
}

#[test]
fn default_kind_is_lvt() {
    let cell = config::build(&entry(|e| e.device = None)).unwrap();
    assert!(cell.shapes_on(Layer::Lvtn).count() > 0);
    for device in &cell.circuit.devices {
        assert_eq!(device.model, "sky130_fd_pr__nfet_01v8_lvt");
    }
}

// ---- Netlist ----------------------------------------------------------------

#[test]
fn boost_netlist() {
    let cell = from_cells_toml("switch_boost");
    let circuit = &cell.circuit;
    assert_eq!(circuit.ports, vec!["D", "G", "S", "VSS"]);
    let active: Vec<_> = circuit.devices.iter().filter(|d| !d.is_dummy()).collect();
    assert_eq!(active.len(), 1);
    let m1 = active[0];
    assert_eq!((m1.name.as_str(), m1.drain.as_str(), m1.gate.as_str(), m1.source.as_str(), m1.body.as_str()), ("M1", "D", "G", "S", "VSS"));
    assert_eq!((m1.width, m1.length, m1.fingers), (130_000, 150, 26));
    let dummies: Vec<_> = circuit.devices.iter().filter(|d| d.is_dummy()).collect();
    assert_eq!(dummies.len(), 2);
    for d in dummies {
        assert_eq!((d.drain.as_str(), d.gate.as_str(), d.source.as_str(), d.body.as_str()), ("S", "S", "S", "VSS"));
    }
    let spice = circuit.to_spice();
    assert!(spice.contains(".subckt switch_boost D G S VSS\n"), "{spice}");
    assert!(spice.contains("XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=130 L=0.15 nf=26 "), "{spice}");
}

#[test]
fn m6_netlist() {
    let cell = from_cells_toml("switch_m6");
    let spice = cell.circuit.to_spice();
    assert!(spice.contains("XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=6 "), "{spice}");
}

// ---- Combs and pins ---------------------------------------------------------

#[test]
fn pins_on_their_layers() {
    let cell = from_cells_toml("switch_boost");
    for (net, layer) in [("D", Layer::Met2), ("G", Layer::Met1), ("S", Layer::Met2), ("VSS", Layer::Met1)] {
        let pins = pin_rects(&cell, net);
        assert!(!pins.is_empty(), "no pin {net}");
        for (pin_layer, _) in pins {
            assert_eq!(pin_layer, layer, "pin {net}");
        }
    }
    // tracks full width, S between the strip and D
    let (_, drain) = pin_rects(&cell, "D")[0];
    let (_, source) = pin_rects(&cell, "S")[0];
    assert_eq!(drain.height(), POWER_TRACK_WIDTH);
    assert_eq!(source.height(), POWER_TRACK_WIDTH);
    let diff = cell.shapes_on(Layer::Diff).next().unwrap();
    assert!(diff.y1 < source.y0 && source.y1 < drain.y0);
}

#[test]
fn gate_bar_opposite_the_tracks() {
    for cell in [from_cells_toml("switch_boost"), from_cells_toml("switch_m6")] {
        let (_, gate) = pin_rects(&cell, "G")[0];
        let diff = cell.shapes_on(Layer::Diff).next().unwrap();
        assert!(gate.y1 < diff.y0, "{}: gate bar not below the strip", cell.name);
        // nothing on met1 reaches the gate bar
        for rect in cell.shapes_on(Layer::Met1) {
            if *rect != gate {
                assert!(!rect.touches(&gate), "{}: {rect:?} touches the gate bar {gate:?}", cell.name);
            }
        }
    }
}

#[test]
fn every_strap_fills_its_track_with_cuts() {
    let cell = from_cells_toml("switch_boost");
    let (_, drain) = pin_rects(&cell, "D")[0];
    let (_, source) = pin_rects(&cell, "S")[0];
    // 28 gates leave 29 contacts, 13 of them drains
    let on_drain = cell.shapes_on(Layer::Via1).filter(|v| v.y0 > drain.y0 && v.y1 < drain.y1).count();
    let on_source = cell.shapes_on(Layer::Via1).filter(|v| v.y0 > source.y0 && v.y1 < source.y1).count();
    assert_eq!(on_drain, 13 * 6);
    assert_eq!(on_source, 16 * 6);
    assert_eq!(cell.shapes_on(Layer::Via1).count(), 29 * 6);
}

// ---- Invalid parameters -----------------------------------------------------

fn entry(edit: impl Fn(&mut CellEntry)) -> CellEntry {
    let mut e = CellEntry {
        name: "bad".to_string(),
        primitive: "switch".to_string(),
        device: Some("nfet_01v8".to_string()),
        w: Some(1.0),
        l: Some(0.15),
        fingers: Some(4),
        dummies: Some(1),
        ..Default::default()
    };
    edit(&mut e);
    e
}

#[test]
fn named_errors() {
    let cases: Vec<(CellEntry, &str)> = vec![
        (entry(|e| e.device = Some("pfet_01v8".to_string())), "device"),
        (entry(|e| e.device = Some("nfet_01v8_lvtx".to_string())), "device"),
        (entry(|e| e.fingers = Some(31)), "fingers"),
        (entry(|e| e.fingers = Some(1)), "fingers"),
        (entry(|e| e.fingers = Some(0)), "fingers"),
        (entry(|e| e.fingers = None), "fingers"),
        (entry(|e| e.w = Some(0.415)), "w"),
        (entry(|e| e.w = None), "w"),
        (entry(|e| e.w = Some(1.0001)), "w"),
        // a 24 um finger lies 15.4 um from the ring, past the latch-up distance
        (entry(|e| e.w = Some(24.0)), "w"),
        (entry(|e| e.l = Some(0.145)), "l"),
        (entry(|e| e.dummies = Some(0)), "dummies"),
        (entry(|e| e.dummies = Some(5)), "dummies"),
        (entry(|e| e.ratio = Some(vec![1, 2])), "ratio"),
        (entry(|e| e.rows = Some(2)), "rows"),
        (entry(|e| e.pattern = Some("DAAD".to_string())), "pattern"),
    ];
    assert_named_errors(cases);
    // the least and greatest legal values pass
    assert!(config::build(&entry(|e| { e.w = Some(0.42); e.l = Some(0.15) })).is_ok());
    assert!(config::build(&entry(|e| e.fingers = Some(2))).is_ok());
    assert!(config::build(&entry(|e| e.dummies = Some(4))).is_ok());
    let err = config::build(&entry(|e| e.device = Some("pfet_01v8".to_string()))).unwrap_err();
    assert!(err.to_string().contains("pfet_01v8 is refused"), "{err}");
    let err = config::build(&entry(|e| { e.device = None; e.w = Some(0.415) })).unwrap_err();
    assert!(err.to_string().contains("0.415 um is under the 0.42 um minimum of nfet_01v8_lvt"), "{err}");
    let err = config::build(&entry(|e| e.fingers = Some(31))).unwrap_err();
    assert!(err.to_string().contains("31 fingers is odd"), "{err}");
}

#[test]
fn generator_refuses_pmos_and_odd_counts() {
    let err = switch(&params(DeviceKind::Pfet, 1000, 150, 4)).unwrap_err();
    assert_eq!(err.parameter, "device");
    for fingers in [0, 1, 3, 29] {
        let err = switch(&params(DeviceKind::NfetLvt, 1000, 150, fingers)).unwrap_err();
        assert_eq!(err.parameter, "fingers", "{fingers} fingers");
    }
}

// ---- Latch-up ---------------------------------------------------------------

// The switch is one row between its ring's bottom and top sides, so it never
// draws a tap strap and refuses a row only for its own width.

/// Widest finger of a four-finger nfet_01v8 switch at L = 0.5 um, nm.
const WIDEST: i64 = 22_115;

#[test]
fn one_row_refused_only_past_its_width() {
    assert!(switch(&params(DeviceKind::Nfet, WIDEST, 500, 4)).is_ok());
    let err = switch(&params(DeviceKind::Nfet, WIDEST + 5, 500, 4)).unwrap_err();
    assert_eq!(err.parameter, "w", "{err}");
    assert!(err.to_string().contains("14.5 um that latch-up allows"), "{err}");
}
