// -----------------------------------------------------------------------------
// tests/mirror.rs   Mirror generator: grid, rules, centroids and errors
// -----------------------------------------------------------------------------

mod common;

use common::sweep;

use common::{all_cells_toml, assert_named_errors, assert_on_grid, horizontal_taps, reaches, straps};

use lisma::cell::Cell;
use lisma::config::{self, CellEntry};
use lisma::geom::Rect;
use lisma::prim::guardring::LATCHUP_DISTANCE;
use lisma::prim::mirror::{mirror, rows, MirrorParams};
use lisma::tech::{check_kit, DeviceKind, Layer, RULES};
use lisma::tile::mos::{self, StripParams};
use lisma::tile::pattern::{self, Slot};

fn params(kind: DeviceKind, width: i64, length: i64, fingers: u32, ratios: Vec<u32>, pattern: Option<&str>) -> MirrorParams {
    MirrorParams {
        name: "test_mirror".to_string(),
        kind,
        width,
        length,
        fingers_per_unit: fingers,
        ratios,
        rows: 1,
        dummies: 1,
        pattern: pattern.map(str::to_string),
        cascode: None,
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
fn odd_run_without_break_rejected() {
    let err = mirror(&params(DeviceKind::Nfet, 1000, 500, 2, vec![1, 1], Some("DABBAD"))).unwrap_err();
    assert_eq!(err.parameter, "fingers");
    // with no pattern given, the generator draws the break itself
    let cell = mirror(&params(DeviceKind::Nfet, 1000, 500, 3, vec![1, 2], None)).unwrap();
    assert_eq!(cell.circuit.devices.iter().filter(|d| d.name == "M1").count(), 1);
}

// ---- Mirrors without dummies ------------------------------------------------

/// Span along x of the li1 on the gate bar's height, which must be one piece.
fn bar_span(cell: &Cell, y0: i64, y1: i64) -> (i64, i64) {
    let mut pieces: Vec<(i64, i64)> = cell.shapes_on(Layer::Li).filter(|r| r.y0 == y0 && r.y1 == y1).map(|r| (r.x0, r.x1)).collect();
    pieces.sort();
    let mut span = pieces[0];
    for (x0, x1) in &pieces[1..] {
        assert!(*x0 <= span.1, "{}: li1 on the gate bar is broken between {} and {x0}", cell.name, span.1);
        span.1 = span.1.max(*x1);
    }
    span
}

#[test]
fn bare_strip_ties_end_drains_to_the_gates() {
    // AB and ABBA put the reference's drains at the strip's ends, past the gates
    for (kind, fingers) in [(DeviceKind::Nfet, 2), (DeviceKind::NfetLvt, 1), (DeviceKind::Pfet, 1)] {
        let p = MirrorParams { dummies: 0, ..params(kind, 1000, 500, fingers, vec![1, 1], None) };
        let cell = mirror(&p).unwrap();
        let gates: Vec<&Rect> = cell.shapes_on(Layer::Poly).filter(|r| r.width() == 500).collect();
        let bar = cell.shapes_on(Layer::Npc).next().unwrap();
        let licon = cell.shapes_on(Layer::Licon).find(|r| r.y0 > bar.y0 && r.y1 < bar.y1).unwrap();
        let (x0, x1) = bar_span(&cell, licon.y0, licon.y1);
        let mcons: Vec<&Rect> = cell.shapes_on(Layer::Mcon).filter(|r| r.y0 == licon.y0).collect();
        assert_eq!(mcons.len(), fingers as usize, "{kind:?}: one tie a reference drain");
        for mcon in mcons {
            assert!(mcon.x0 >= x0 && mcon.x1 <= x1, "{kind:?}: the tie at {} lies off the bar's li1 {x0} to {x1}", mcon.x0);
        }
        let left = gates.iter().map(|g| g.x0).min().unwrap();
        assert!(x0 < left, "{kind:?}: the reference's end drain lies left of every gate");
    }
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

// ---- Automatic pattern sweep ------------------------------------------------

/// Sweep cases whose outputs miss the reference's centroid by more than one
/// finger pitch, as kind, ratio list, fingers a unit and dummies. Of three
/// single fingers at most two can share a diffusion, so a break always
/// lies between the reference and one of its outputs.
const LISTED_MISSES: [(&str, &[u32], u32, u32); 9] = [
    ("nfet_01v8",     &[1, 1, 1], 1, 0),
    ("nfet_01v8",     &[1, 1, 1], 1, 1),
    ("nfet_01v8",     &[1, 1, 1], 1, 2),
    ("nfet_01v8_lvt", &[1, 1, 1], 1, 0),
    ("nfet_01v8_lvt", &[1, 1, 1], 1, 1),
    ("nfet_01v8_lvt", &[1, 1, 1], 1, 2),
    ("pfet_01v8",     &[1, 1, 1], 1, 0),
    ("pfet_01v8",     &[1, 1, 1], 1, 1),
    ("pfet_01v8",     &[1, 1, 1], 1, 2),
];

#[test]
fn automatic_pattern_sweep() {
    let mut cases = 0;
    let mut misses = Vec::new();
    for p in sweep::mirror_cases() {
        cases += 1;
        let label = format!("{} {:?} {} fingers a unit, {} dummies", p.kind.name(), p.ratios, p.fingers_per_unit, p.dummies);
        let cell = mirror(&p).unwrap_or_else(|e| panic!("{label}: {e}"));
        let row = rows(&p).unwrap().remove(0);

        // dummies at the ends only
        let dummies = p.dummies as usize;
        assert!(row.iter().take(dummies).all(|s| *s == Slot::Dummy), "{label}");
        assert!(row.iter().rev().take(dummies).all(|s| *s == Slot::Dummy), "{label}");
        assert_eq!(row.iter().filter(|s| **s == Slot::Dummy).count(), 2 * dummies, "{label}");
        if let Err(e) = common::runs_end_on_sources(&row) {
            panic!("{label}: {e}");
        }

        // outputs against the reference, from the built cell
        let offset = |letter: char| common::figure(&cell, &format!("centroid_offset_nm.{letter}"));
        let pitch = common::figure(&cell, "finger_pitch_nm");
        let spread = (1..p.ratios.len())
            .map(|i| (offset(pattern::letter(i)) - offset('A')).abs())
            .fold(0.0, f64::max);
        if spread > pitch {
            misses.push((p.kind.name().to_string(), p.ratios.clone(), p.fingers_per_unit, p.dummies));
            println!("miss: {label}, pattern {}, outputs {spread:.0} nm from the reference, pitch {pitch:.0} nm", pattern::format(&[row]));
        }
    }
    let listed: Vec<(String, Vec<u32>, u32, u32)> =
        LISTED_MISSES.iter().map(|(kind, ratios, fingers, dummies)| (kind.to_string(), ratios.to_vec(), *fingers, *dummies)).collect();
    println!("automatic pattern sweep: {cases} cases, {} misses, {} listed", misses.len(), listed.len());
    assert_eq!(cases, 720);
    assert_eq!(misses, listed, "the misses differ from the listed ones");
}

#[test]
fn signed_offsets_match_errors() {
    for cell in all_cells_toml().iter().filter(|c| c.figures.iter().any(|(k, _)| k.starts_with("centroid_offset_nm."))) {
        for (key, value) in &cell.figures {
            if let Some(letter) = key.strip_prefix("centroid_offset_nm.") {
                let error = common::figure(cell, &format!("centroid_error_nm.{letter}"));
                assert!((value.abs() - error).abs() <= 1.0, "{}: offset {value} against error {error}", cell.name);
            }
        }
    }
}

// ---- Two rows ---------------------------------------------------------------

fn two_rows(kind: DeviceKind, width: i64, length: i64, fingers: u32, ratios: Vec<u32>, pattern: Option<&str>) -> MirrorParams {
    MirrorParams { rows: 2, ..params(kind, width, length, fingers, ratios, pattern) }
}

fn bias_two_rows() -> MirrorParams {
    two_rows(DeviceKind::Pfet, 4000, 1000, 4, vec![1, 2, 12], None)
}

/// Gate spans along x of each drawn row, from the poly that crosses it.
fn gate_spans_by_row(cell: &Cell) -> Vec<Vec<(i64, i64)>> {
    let mut bottoms: Vec<i64> = cell.shapes_on(Layer::Diff).map(|r| r.y0).collect();
    bottoms.sort();
    bottoms.dedup();
    bottoms
        .iter()
        .map(|&y0| {
            let diff: Vec<&Rect> = cell.shapes_on(Layer::Diff).filter(|r| r.y0 == y0).collect();
            let mut spans: Vec<(i64, i64)> = cell
                .shapes_on(Layer::Poly)
                .filter(|p| diff.iter().any(|d| p.y0 < d.y0 && p.y1 > d.y1 && p.x0 >= d.x0 && p.x1 <= d.x1))
                .map(|p| (p.x0, p.x1))
                .collect();
            spans.sort();
            spans
        })
        .collect()
}

#[test]
fn two_rows_draw_one_slot_order() {
    let p = bias_two_rows();
    let drawn = rows(&p).unwrap();
    assert_eq!(drawn.len(), 2);
    assert_eq!(drawn[0], drawn[1]);
    assert_eq!(pattern::finger_counts(&drawn[..1], 3), vec![2, 4, 24]);
    let automatic = pattern::automatic_row(&[2, 4, 24], 1, mos::row_geometry(1000)).unwrap();
    assert_eq!(drawn[0], automatic);

    // the built cell puts both rows' gates at the same x
    let cell = mirror(&p).unwrap();
    let spans = gate_spans_by_row(&cell);
    assert_eq!(spans.len(), 2);
    assert_eq!(spans[0].len(), 32);
    assert_eq!(spans[0], spans[1]);

    // every device sits on the centre in x and y
    for letter in ['A', 'B', 'C'] {
        assert_eq!(common::figure(&cell, &format!("centroid_offset_nm.{letter}")), 0.0);
        assert_eq!(common::figure(&cell, &format!("centroid_offset_nm.{letter}.y")), 0.0);
    }
}

/// The automatic row of mirror_p_bias's halved counts 2, 4 and 24.
const BIAS_ROW: &str = "DCCCCCCBBCCCCCCAACCCCCCBBCCCCCCD";

#[test]
fn two_rows_given_pattern() {
    let bias = |text: &str| two_rows(DeviceKind::Pfet, 4000, 1000, 4, vec![1, 2, 12], Some(text));
    assert_eq!(pattern::format(&rows(&bias_two_rows()).unwrap()[..1]), BIAS_ROW);
    let cell = mirror(&bias(&format!("{BIAS_ROW}/{BIAS_ROW}"))).unwrap();
    assert_eq!(gate_spans_by_row(&cell).len(), 2);
    let small = |text: &str| mirror(&two_rows(DeviceKind::Nfet, 1000, 500, 4, vec![1, 2], Some(text)));
    assert!(small("DBBAABBD/DBBAABBD").is_ok());

    // one row for two, rows that differ, a row of the whole count, a dummy inside
    let refused = [
        (bias(BIAS_ROW), "has 1 rows where the mirror is drawn in 2"),
        (bias(&format!("{BIAS_ROW}/DCCCCCCCCCCCCBBAABBCCCCCCCCCCCCD")), "rows that differ"),
        (two_rows(DeviceKind::Nfet, 1000, 500, 4, vec![1, 2], Some("DAABBBBAAD/DAABBBBAAD")), "each row must draw [2, 4]"),
        (two_rows(DeviceKind::Nfet, 1000, 500, 4, vec![1, 2], Some("DBBDAABBD/DBBDAABBD")), "none inside"),
    ];
    for (p, says) in refused {
        let err = mirror(&p).unwrap_err();
        assert_eq!(err.parameter, "pattern", "{err}");
        assert!(err.to_string().contains(says), "{err}");
    }
}

#[test]
fn two_rows_refuse_odd_counts() {
    // 1:3 of one finger a unit, 1:2:12 of one finger, 1:1 of three fingers
    for (fingers, ratios, counts) in [(1, vec![1, 3], "[1, 3]"), (1, vec![1, 2, 12], "[1, 2, 12]"), (3, vec![1, 1], "[3, 3]")] {
        let err = mirror(&two_rows(DeviceKind::Nfet, 1000, 500, fingers, ratios.clone(), None)).unwrap_err();
        assert_eq!(err.parameter, "rows", "{err}");
        assert!(err.to_string().contains(counts), "{err}");
        assert_eq!(rows(&two_rows(DeviceKind::Nfet, 1000, 500, fingers, ratios, None)).unwrap_err().parameter, "rows");
    }
    // the same ratios draw in one row
    assert!(mirror(&params(DeviceKind::Nfet, 1000, 500, 1, vec![1, 3], None)).is_ok());
}

// Each row of a two-row mirror faces the other row on its inner edge, so
// wherever a row would lie past the latch-up distance of the ring's bottom
// and top sides, the mirror draws a tap strap between the rows. Only a row
// too wide even between two taps is refused. The limits below are those of
// a 1:1 nfet_01v8 mirror of two fingers a unit.

/// Widest finger of one row, and of each of two rows, nm.
const ONE_ROW_WIDEST:  i64 = 25_365;
const TWO_ROWS_WIDEST: i64 = 26_520;

/// Narrowest finger of two rows that draws the strap, nm.
const FIRST_STRAP_WIDTH: i64 = 13_350;

#[test]
fn one_row_refused_only_past_its_width() {
    assert!(mirror(&params(DeviceKind::Nfet, ONE_ROW_WIDEST, 1000, 2, vec![1, 1], None)).is_ok());
    let err = mirror(&params(DeviceKind::Nfet, ONE_ROW_WIDEST + 5, 1000, 2, vec![1, 1], None)).unwrap_err();
    assert_eq!(err.parameter, "w", "{err}");
    assert!(err.to_string().contains("14.5 um that latch-up allows"), "{err}");
    // one row draws no strap at any accepted width
    let cell = mirror(&params(DeviceKind::Pfet, ONE_ROW_WIDEST, 1000, 2, vec![1, 2], None)).unwrap();
    assert!(straps(&cell).is_empty());
}

#[test]
fn two_rows_of_wide_fingers_draw_one_strap() {
    for kind in [DeviceKind::Nfet, DeviceKind::Pfet] {
        for width in [14_000, 20_000] {
            for ratios in [vec![1, 1], vec![1, 2]] {
                let label = format!("{} {ratios:?} of {width} nm in two rows", kind.name());
                let cell = mirror(&two_rows(kind, width, 1000, 2, ratios, None)).unwrap_or_else(|e| panic!("{label}: {e}"));
                assert_eq!(common::figure(&cell, "tap_straps"), 1.0, "{label}");
                let drawn = straps(&cell);
                assert_eq!(drawn.len(), 1, "{label}");
                let strap = drawn[0];

                // between the rows, under the drain tracks
                let mut diffs: Vec<Rect> = cell.shapes_on(Layer::Diff).copied().collect();
                diffs.sort_by_key(|d| d.y0);
                assert!(strap.y0 > diffs[0].y1 && strap.y1 < diffs[diffs.len() - 1].y0, "{label}");
                let tracks: Vec<Rect> = cell.shapes_on(Layer::Met2).copied().collect();
                let (low, high) = (tracks.iter().map(|t| t.y0).min().unwrap(), tracks.iter().map(|t| t.y1).max().unwrap());
                assert!(strap.y0 >= low && strap.y1 <= high, "{label}: strap {strap:?} off the tracks {low} to {high}");

                // the ring's clearance to the devices, gate bars and other li1
                for layer in [Layer::Diff, Layer::Poly, Layer::Npc, Layer::Licon] {
                    for shape in cell.shapes_on(layer).filter(|r| r.x0 >= strap.x0 && r.x1 <= strap.x1 && !r.touches(&strap)) {
                        assert!(gap(shape, &strap) >= 500, "{label}: {layer:?} {shape:?} within 500 nm of the strap");
                    }
                }
                for li in cell.shapes_on(Layer::Li).filter(|r| r.x0 >= strap.x0 && r.x1 <= strap.x1) {
                    assert!(gap(li, &strap) >= 500, "{label}: li1 {li:?} within 500 nm of the strap");
                }

                // every row within the latch-up distance of a tap
                assert!(reaches(&cell, &horizontal_taps(&cell)).iter().all(|r| *r < LATCHUP_DISTANCE), "{label}: {:?}", reaches(&cell, &horizontal_taps(&cell)));
            }
        }
    }
}

#[test]
fn two_rows_draw_a_strap_only_where_needed() {
    for kind in [DeviceKind::Nfet, DeviceKind::Pfet] {
        for (width, count) in [(4000, 0), (FIRST_STRAP_WIDTH - 5, 0), (FIRST_STRAP_WIDTH, 1), (TWO_ROWS_WIDEST, 1)] {
            let label = format!("{} of {width} nm in two rows", kind.name());
            let cell = mirror(&two_rows(kind, width, 1000, 2, vec![1, 1], None)).unwrap_or_else(|e| panic!("{label}: {e}"));
            assert_eq!(common::figure(&cell, "tap_straps"), count as f64, "{label}");
            assert_eq!(straps(&cell).len(), count, "{label}");
            assert!(reaches(&cell, &horizontal_taps(&cell)).iter().all(|r| *r < LATCHUP_DISTANCE), "{label}");
        }
    }
    // the two-row cells of cells.toml and the bias mirror in two rows draw none
    for cell in [common::from_cells_toml("mirror_p_bias_two_rows"), mirror(&bias_two_rows()).unwrap()] {
        assert_eq!(common::figure(&cell, "tap_straps"), 0.0, "{}", cell.name);
        assert!(straps(&cell).is_empty(), "{}", cell.name);
    }
}

#[test]
fn every_row_within_the_latchup_distance() {
    for kind in [DeviceKind::Nfet, DeviceKind::Pfet] {
        for ratios in [vec![1, 1], vec![1, 2], vec![1, 1, 1]] {
            for width in (1000..=TWO_ROWS_WIDEST - 300).step_by(1000) {
                let label = format!("{} {ratios:?} of {width} nm in two rows", kind.name());
                let cell = mirror(&two_rows(kind, width, 1000, 2, ratios.clone(), None)).unwrap_or_else(|e| panic!("{label}: {e}"));
                assert!(reaches(&cell, &horizontal_taps(&cell)).iter().all(|r| *r < LATCHUP_DISTANCE), "{label}: {:?}", reaches(&cell, &horizontal_taps(&cell)));
            }
        }
    }
}

#[test]
fn two_rows_refused_only_past_each_rows_width() {
    assert!(mirror(&two_rows(DeviceKind::Nfet, TWO_ROWS_WIDEST, 1000, 2, vec![1, 1], None)).is_ok());
    let err = mirror(&two_rows(DeviceKind::Nfet, TWO_ROWS_WIDEST + 5, 1000, 2, vec![1, 1], None)).unwrap_err();
    assert_eq!(err.parameter, "w", "{err}");
    assert!(err.to_string().contains("14.5 um that latch-up allows"), "{err}");
    // each of two rows takes a wider finger than one row does
    assert!(TWO_ROWS_WIDEST > ONE_ROW_WIDEST);
}

#[test]
fn strap_keeps_the_centroid_figures() {
    // the same keys as a narrow two-row mirror, every device on the centre
    let narrow = mirror(&two_rows(DeviceKind::Pfet, 4000, 1000, 2, vec![1, 2], None)).unwrap();
    let wide = common::from_cells_toml("mirror_p_two_rows_wide");
    let keys = |cell: &Cell| cell.figures.iter().map(|(k, _)| k.clone()).collect::<Vec<String>>();
    assert_eq!(keys(&wide), keys(&narrow));
    for (key, value) in wide.figures.iter().filter(|(k, _)| k.starts_with("centroid_")) {
        assert_eq!(*value, 0.0, "{key}");
    }
    assert_eq!(common::figure(&wide, "finger_pitch_nm"), common::figure(&narrow, "finger_pitch_nm"));

    // the strap widens no gap, so the rows lie as far apart as without it
    let pitch = |width: i64| common::figure(&mirror(&two_rows(DeviceKind::Pfet, width, 1000, 2, vec![1, 2], None)).unwrap(), "row_pitch_nm");
    assert_eq!(common::figure(&wide, "row_pitch_nm"), pitch(4000) + 12_000.0);
    assert_eq!(pitch(FIRST_STRAP_WIDTH) - pitch(FIRST_STRAP_WIDTH - 5), 5.0);
}

#[test]
fn wide_cell_circuit_over_both_rows() {
    let cell = common::from_cells_toml("mirror_p_two_rows_wide");
    let device = |name: &str| cell.circuit.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no {name}"));
    for (name, width_um, fingers) in [("M1", 32, 2), ("M2", 64, 4)] {
        let d = device(name);
        assert_eq!((d.width, d.fingers, d.length), (width_um * 1000, fingers, 1000), "{name}");
    }
    assert_eq!(cell.circuit.devices.iter().filter(|d| d.name.starts_with("MDUMMY")).count(), 4);
    assert_eq!(cell.circuit.ports, vec!["IN", "OUT", "VDD"]);
}

#[test]
fn wide_cell_needs_its_strap() {
    let cell = common::from_cells_toml("mirror_p_two_rows_wide");
    let drawn = straps(&cell);
    let ring: Vec<Rect> = horizontal_taps(&cell).into_iter().filter(|t| !drawn.contains(t)).collect();
    let with_strap = reaches(&cell, &horizontal_taps(&cell));
    let ring_alone = reaches(&cell, &ring);
    println!("mirror_p_two_rows_wide: rows reach {with_strap:?} nm with the strap and {ring_alone:?} nm from the ring alone");
    assert_eq!(drawn.len(), 1);
    assert!(with_strap.iter().all(|r| *r < LATCHUP_DISTANCE));
    assert!(ring_alone.iter().all(|r| *r >= LATCHUP_DISTANCE));
}

#[test]
fn wide_mirror_sweep() {
    let cases = sweep::mirror_wide_cases();
    assert_eq!(cases.len(), 8);
    for p in cases {
        let cell = mirror(&p).unwrap_or_else(|e| panic!("{}: {e}", p.name));
        assert_eq!(common::figure(&cell, "tap_straps"), 1.0, "{}", p.name);
        assert!(reaches(&cell, &horizontal_taps(&cell)).iter().all(|r| *r < LATCHUP_DISTANCE), "{}", p.name);
    }
}

#[test]
fn rows_outside_one_to_two_refused() {
    for count in [0, 3] {
        let p = MirrorParams { rows: count, ..bias_two_rows() };
        let err = mirror(&p).unwrap_err();
        assert_eq!(err.parameter, "rows", "{err}");
        assert!(err.to_string().contains("1 or 2 rows"), "{err}");
    }
}

#[test]
fn bias_mirror_circuit_over_both_rows() {
    let cell = common::from_cells_toml("mirror_p_bias_two_rows");
    let device = |name: &str| cell.circuit.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no {name}"));
    for (name, width_um, fingers) in [("M1", 16, 4), ("M2", 32, 8), ("M3", 192, 48)] {
        let d = device(name);
        assert_eq!((d.width, d.fingers, d.length), (width_um * 1000, fingers, 1000), "{name}");
    }
    let dummies = cell.circuit.devices.iter().filter(|d| d.name.starts_with("MDUMMY")).count();
    assert_eq!(dummies, 4);

    // areas over both rows equal those of the one-row strip, whose regions split alike
    let one_row = mirror(&params(DeviceKind::Pfet, 4000, 1000, 4, vec![1, 2, 12], None)).unwrap();
    for name in ["M1", "M2", "M3"] {
        let single = one_row.circuit.devices.iter().find(|d| d.name == name).unwrap();
        let d = device(name);
        assert_eq!((d.drain_area, d.source_area), (single.drain_area, single.source_area), "{name}");
    }
}

#[test]
fn bias_mirror_half_as_long() {
    let two = common::from_cells_toml("mirror_p_bias_two_rows").boundary();
    let mut one_cell = mirror(&params(DeviceKind::Pfet, 4000, 1000, 4, vec![1, 2, 12], None)).unwrap();
    config::normalise(&mut one_cell);
    let one = one_cell.boundary();
    let um = |nm: i64| nm as f64 / 1000.0;
    println!(
        "mirror_p_bias_two_rows: one row {:.2} x {:.2} um, two rows {:.2} x {:.2} um",
        um(one.width()), um(one.height()), um(two.width()), um(two.height())
    );
    let ratio = two.width() as f64 / one.width() as f64;
    assert!((0.5..0.55).contains(&ratio), "two rows are {ratio:.3} of one row's length");
    assert!(two.area() < one.area());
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
        (entry(|e| e.rows = Some(3)), "rows"),
        (entry(|e| { e.rows = Some(2); e.fingers = Some(1); e.ratio = Some(vec![1, 3]) }), "rows"),
        // a 26 um finger lies 14.8 um from the ring, past the latch-up distance
        (entry(|e| e.w = Some(26.0)), "w"),
    ];
    assert_named_errors(cases);
    // the least legal values pass
    assert!(config::build(&entry(|e| { e.w = Some(0.42); e.l = Some(0.15) })).is_ok());
    let err = config::build(&entry(|e| e.l = Some(0.145))).unwrap_err();
    assert!(err.to_string().contains("0.15 um minimum"), "{err}");
    let err = config::build(&entry(|e| e.w = Some(0.41))).unwrap_err();
    assert!(err.to_string().contains("0.42 um minimum of nfet_01v8"), "{err}");
    assert!(config::build(&entry(|e| e.rows = Some(2))).is_ok());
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
