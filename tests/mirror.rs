// -----------------------------------------------------------------------------
// tests/mirror.rs   Mirror generator: grid, rules, centroids and errors
// -----------------------------------------------------------------------------

mod common;

use common::{all_cells_toml, assert_named_errors, assert_on_grid};

use lisma::cell::Cell;
use lisma::config::{self, CellEntry};
use lisma::geom::Rect;
use lisma::prim::mirror::{mirror, MirrorParams};
use lisma::tech::{check_kit, DeviceKind, Layer, RULES};
use lisma::tile::mos::{self, StripParams};
use lisma::tile::pattern;

fn params(kind: DeviceKind, width: i64, length: i64, fingers: u32, ratios: Vec<u32>, pattern: Option<&str>) -> MirrorParams {
    MirrorParams {
        name: "test_mirror".to_string(),
        kind,
        width,
        length,
        fingers_per_unit: fingers,
        ratios,
        dummies: 1,
        pattern: pattern.map(str::to_string),
    }
}

fn all_kinds() -> [DeviceKind; 3] {
    [DeviceKind::Nfet, DeviceKind::NfetLvt, DeviceKind::Pfet]
}

// ---- Grid -------------------------------------------------------------------

#[test]
fn every_shape_on_grid() {
    for cell in all_cells_toml() {
        assert_on_grid(&cell);
    }
}

// ---- Widths and spaces of the strip -----------------------------------------

/// Least width and space of each layer that the strip draws.
fn limits(layer: Layer) -> (i64, i64) {
    match layer {
        Layer::Diff  => (RULES.gate_width_min, RULES.diff_space),
        Layer::Poly  => (RULES.poly_width, RULES.poly_space),
        Layer::Licon => (RULES.licon_size, RULES.licon_space),
        Layer::Li    => (RULES.li_width, RULES.li_space),
        Layer::Mcon  => (RULES.mcon_size, RULES.mcon_space),
        _ => unreachable!(),
    }
}

fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    if dx == 0 { dy } else if dy == 0 { dx } else { ((dx * dx + dy * dy) as f64).sqrt() as i64 }
}

#[test]
fn strip_widths_and_spaces() {
    for kind in all_kinds() {
        for (width, length) in [(420, 150), (1000, 500), (4000, 1000)] {
            let mut cell = Cell::new("strip");
            let row = pattern::parse("DAABBAAD", 2).unwrap().remove(0);
            mos::draw_row(&mut cell, &StripParams { kind, width, length }, &row, 0, 0).unwrap();
            for layer in [Layer::Diff, Layer::Poly, Layer::Licon, Layer::Li, Layer::Mcon] {
                let (least_width, least_space) = limits(layer);
                let rects: Vec<&Rect> = cell.shapes_on(layer).collect();
                assert!(!rects.is_empty());
                for r in &rects {
                    assert!(r.width().min(r.height()) >= least_width, "{kind:?} {layer:?} {r:?} narrower than {least_width}");
                }
                for (i, a) in rects.iter().enumerate() {
                    for b in &rects[i + 1..] {
                        if !a.touches(b) {
                            assert!(gap(a, b) >= least_space, "{kind:?} {layer:?} {a:?} and {b:?} closer than {least_space}");
                        }
                    }
                }
            }
            // each gate is the drawn length, and diffusion runs past it by poly.7
            for poly in cell.shapes_on(Layer::Poly) {
                assert_eq!(poly.width(), length);
            }
            let diff = cell.shapes_on(Layer::Diff).next().unwrap();
            let first_gate = cell.shapes_on(Layer::Poly).map(|r| r.x0).min().unwrap();
            assert!(first_gate - diff.x0 >= RULES.diff_past_poly);
        }
    }
}

#[test]
fn pmos_strip_has_psdm_and_lvt_has_lvtn() {
    let row = pattern::parse("DAAD", 1).unwrap().remove(0);
    for kind in all_kinds() {
        let mut cell = Cell::new("strip");
        mos::draw_row(&mut cell, &StripParams { kind, width: 1000, length: 150 }, &row, 0, 0).unwrap();
        assert_eq!(cell.shapes_on(Layer::Psdm).count() > 0, kind == DeviceKind::Pfet);
        assert_eq!(cell.shapes_on(Layer::Nsdm).count() > 0, kind != DeviceKind::Pfet);
        assert_eq!(cell.shapes_on(Layer::Lvtn).count() > 0, kind == DeviceKind::NfetLvt);
    }
}

// ---- Finger runs ------------------------------------------------------------

#[test]
fn odd_finger_count_rejected() {
    let err = mirror(&params(DeviceKind::Nfet, 1000, 500, 3, vec![1, 2], None)).unwrap_err();
    assert_eq!(err.parameter, "fingers");
    let err = mirror(&params(DeviceKind::Nfet, 1000, 500, 2, vec![1, 1], Some("DABBAD"))).unwrap_err();
    assert_eq!(err.parameter, "fingers");
}

// ---- Centroids --------------------------------------------------------------

fn centroid_errors(cell: &Cell) -> (Vec<f64>, f64) {
    let errors = cell.figures.iter().filter(|(k, _)| k.starts_with("centroid_error_nm.")).map(|(_, v)| *v).collect();
    let pitch = cell.figures.iter().find(|(k, _)| k == "finger_pitch_nm").unwrap().1;
    (errors, pitch)
}

#[test]
fn abba_is_common_centroid() {
    let cell = mirror(&params(DeviceKind::Nfet, 2000, 4000, 2, vec![1, 1], Some("DA|BB|AD"))).unwrap();
    let (errors, _) = centroid_errors(&cell);
    assert_eq!(errors.len(), 2);
    for error in errors {
        assert!(error <= lisma::geom::GRID as f64, "ABBA centroid off by {error} nm");
    }
}

#[test]
fn one_two_twelve_within_half_pitch() {
    let cell = mirror(&params(DeviceKind::Pfet, 4000, 1000, 4, vec![1, 2, 12], None)).unwrap();
    let (errors, pitch) = centroid_errors(&cell);
    assert_eq!(errors.len(), 3);
    for error in errors {
        assert!(error <= pitch / 2.0, "centroid off by {error} nm against a pitch of {pitch} nm");
    }
}

#[test]
fn lopsided_pattern_reports_its_error() {
    let cell = mirror(&params(DeviceKind::Nfet, 1000, 500, 2, vec![1, 1], Some("DAABBD"))).unwrap();
    let (errors, pitch) = centroid_errors(&cell);
    // A sits one finger pitch left of the centre and B one pitch right
    assert_eq!(errors, vec![pitch, pitch]);
}

// ---- Invalid parameters -----------------------------------------------------

fn entry(edit: impl Fn(&mut CellEntry)) -> CellEntry {
    let mut e = CellEntry {
        name: "bad".to_string(),
        primitive: "mirror".to_string(),
        device: Some("nfet_01v8".to_string()),
        w: Some(1.0),
        l: Some(0.5),
        fingers: Some(2),
        ratio: Some(vec![1, 2]),
        dummies: Some(1),
        ..Default::default()
    };
    edit(&mut e);
    e
}

#[test]
fn named_errors() {
    let cases: Vec<(CellEntry, &str)> = vec![
        (entry(|e| e.fingers = Some(0)), "fingers"),
        (entry(|e| e.w = Some(0.41)), "w"),
        (entry(|e| e.l = Some(0.145)), "l"),
        (entry(|e| e.ratio = Some(vec![1, 0])), "ratio"),
        (entry(|e| e.device = Some("nfet_99v9".to_string())), "device"),
        (entry(|e| e.w = Some(1.0001)), "w"),
        (entry(|e| e.primitive = "resistor".to_string()), "primitive"),
        (entry(|e| e.ratio = None), "ratio"),
    ];
    assert_named_errors(cases);
    // the least legal values pass
    assert!(config::build(&entry(|e| { e.w = Some(0.42); e.l = Some(0.15) })).is_ok());
    let err = config::build(&entry(|e| e.l = Some(0.145))).unwrap_err();
    assert!(err.to_string().contains("0.15 um minimum"), "{err}");
    let err = config::build(&entry(|e| e.w = Some(0.41))).unwrap_err();
    assert!(err.to_string().contains("0.42 um minimum of nfet_01v8"), "{err}");
}

#[test]
fn kit_refused() {
    assert!(check_kit("nokit").is_err());
    let err = config::parse("kit = \"nokit\"\n[[cell]]\nname = \"a\"\nprimitive = \"mirror\"\n").unwrap_err();
    assert_eq!(err.parameter, "kit");
}

#[test]
fn malformed_config_refused() {
    assert_eq!(config::parse("kit = \"sky130A\"\n[[cell]]\nname = 3\n").unwrap_err().parameter, "cells.toml");
    assert_eq!(config::parse("kit = \"sky130A\"\n[[cell]]\nname = \"a\"\nprimitive = \"mirror\"\nwidth = 1\n").unwrap_err().parameter, "cells.toml");
    let twice = "kit = \"sky130A\"\n[[cell]]\nname = \"a\"\nprimitive = \"mirror\"\n[[cell]]\nname = \"a\"\nprimitive = \"mirror\"\n";
    assert_eq!(config::parse(twice).unwrap_err().parameter, "name");
}
