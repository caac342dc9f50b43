// -----------------------------------------------------------------------------
// tests/common/sweep.rs   Parameter sweeps of the mirrors and the pair
// -----------------------------------------------------------------------------

// The cargo tests and the sweep study outside CI draw the same cases from
// here, so that `make sweep` runs DRC and LVS on exactly the cases that
// the tests accept.

use lisma::prim::cascode::CascodeParams;
use lisma::prim::diffpair::DiffPairParams;
use lisma::prim::mirror::MirrorParams;
use lisma::tech::DeviceKind;

/// Finger width and gate length of each device kind, nm.
pub const SIZES: [(DeviceKind, i64, i64); 3] = [
    (DeviceKind::Nfet,    1000,  500),
    (DeviceKind::NfetLvt,  420,  150),
    (DeviceKind::Pfet,    2000, 1000),
];

// ---- Mirror -----------------------------------------------------------------

/// Ratio lists 1:k and 1:j:k for j and k from 1 to 4.
pub fn mirror_ratios() -> Vec<Vec<u32>> {
    let mut lists: Vec<Vec<u32>> = (1..=4).map(|k| vec![1, k]).collect();
    for j in 1..=4 {
        for k in 1..=4 {
            lists.push(vec![1, j, k]);
        }
    }
    lists
}

/// Every kind, ratio list, 1 to 4 fingers a unit and 0 to 2 dummies, in
/// one row with the automatic pattern.
pub fn mirror_cases() -> Vec<MirrorParams> {
    let mut cases = Vec::new();
    for (kind, width, length) in SIZES {
        for ratios in mirror_ratios() {
            for fingers in 1..=4 {
                for dummies in 0..=2 {
                    let ratio_text: Vec<String> = ratios.iter().map(u32::to_string).collect();
                    cases.push(MirrorParams {
                        name: format!("sweep_mirror_{}_r{}_f{fingers}_d{dummies}", kind.name(), ratio_text.join("_")),
                        kind,
                        width,
                        length,
                        fingers_per_unit: fingers,
                        ratios: ratios.clone(),
                        rows: 1,
                        dummies,
                        pattern: None,
                        cascode: None,
                    });
                }
            }
        }
    }
    cases
}

/// Finger widths of the wide mirrors in two rows, nm.
pub const MIRROR_WIDE_WIDTHS: [i64; 2] = [14_000, 20_000];

/// Ratio lists of the wide mirrors in two rows.
pub fn mirror_wide_ratios() -> Vec<Vec<u32>> {
    vec![vec![1, 1], vec![1, 2]]
}

/// Mirrors of wide fingers in two rows, nfet_01v8 and pfet_01v8 at the
/// lengths of SIZES, 2 fingers a unit and 1 dummy. Each row lies past the
/// latch-up distance of the ring alone, so every case draws a tap strap
/// between its rows.
pub fn mirror_wide_cases() -> Vec<MirrorParams> {
    let mut cases = Vec::new();
    for (kind, _, length) in SIZES.into_iter().filter(|(kind, _, _)| *kind != DeviceKind::NfetLvt) {
        for width in MIRROR_WIDE_WIDTHS {
            for ratios in mirror_wide_ratios() {
                let ratio_text: Vec<String> = ratios.iter().map(u32::to_string).collect();
                cases.push(MirrorParams {
                    name: format!("sweep_mirror_wide_{}_w{}_r{}", kind.name(), width / 1000, ratio_text.join("_")),
                    kind,
                    width,
                    length,
                    fingers_per_unit: 2,
                    ratios,
                    rows: 2,
                    dummies: 1,
                    pattern: None,
                    cascode: None,
                });
            }
        }
    }
    cases
}

// ---- Cascode mirror ---------------------------------------------------------

/// Mirror row and cascode row of each cascode sweep: kind, finger width and
/// gate length, nm. The first draws the longer gate in the mirror row, the
/// second in the cascode row, and the third both at the least size.
pub const CASCODE_SIZES: [((DeviceKind, i64, i64), (DeviceKind, i64, i64)); 3] = [
    ((DeviceKind::Nfet,    1000, 1000), (DeviceKind::NfetLvt, 1000,  500)),
    ((DeviceKind::Pfet,    2000,  500), (DeviceKind::Pfet,    1000, 1000)),
    ((DeviceKind::NfetLvt,  420,  150), (DeviceKind::NfetLvt,  420,  150)),
];

/// Ratio lists of the cascode sweep.
pub fn cascode_ratios() -> Vec<Vec<u32>> {
    vec![vec![1, 1], vec![1, 2], vec![1, 2, 2], vec![1, 1, 1, 1]]
}

/// Stack sizes of the cascode sweep: lower fingers and diode fingers.
pub const STACK_FINGERS: [(u32, u32); 2] = [(1, 1), (2, 5)];

/// Row pairs of the cascode sweep and the fingers a unit that each takes.
/// A case is kept only where every device's count divides evenly.
pub const CASCODE_PAIRS: [(u32, &[u32]); 3] = [(1, &[1, 2, 3]), (2, &[2, 4]), (4, &[4])];

/// Every pair of rows, ratio list, 1 to 3 fingers a unit in one row pair
/// and 2 or 4 in two and four, 0 to 2 dummies and both stacks, with the
/// automatic pattern.
pub fn cascode_cases() -> Vec<MirrorParams> {
    let mut cases = Vec::new();
    for (pairs, finger_counts) in CASCODE_PAIRS {
        cases.extend(cascode_cases_in(pairs, finger_counts));
    }
    cases
}

/// The cases of one count of row pairs. One pair keeps the names that it
/// had before the pairs were drawn.
fn cascode_cases_in(pairs: u32, finger_counts: &[u32]) -> Vec<MirrorParams> {
    let mut cases = Vec::new();
    let suffix = if pairs == 1 { String::new() } else { format!("_p{pairs}") };
    for ((kind, width, length), (cascode_kind, cascode_width, cascode_length)) in CASCODE_SIZES {
        for ratios in cascode_ratios() {
            for &fingers in finger_counts {
                if ratios.iter().any(|r| (r * fingers) % pairs != 0) {
                    continue;
                }
                for dummies in 0..=2 {
                    for (lower, diode) in STACK_FINGERS {
                        let ratio_text: Vec<String> = ratios.iter().map(u32::to_string).collect();
                        cases.push(MirrorParams {
                            name: format!(
                                "sweep_cascode_{}_r{}_f{fingers}_d{dummies}_s{lower}_{diode}{suffix}",
                                kind.name(),
                                ratio_text.join("_")
                            ),
                            kind,
                            width,
                            length,
                            fingers_per_unit: fingers,
                            ratios: ratios.clone(),
                            rows: pairs,
                            dummies,
                            pattern: None,
                            cascode: Some(CascodeParams {
                                kind:                cascode_kind,
                                width:               cascode_width,
                                length:              cascode_length,
                                stack_lower_fingers: lower,
                                stack_diode_fingers: diode,
                            }),
                        });
                    }
                }
            }
        }
    }
    cases
}

// ---- Differential pair ------------------------------------------------------

/// Row counts of the pair sweep.
pub const PAIR_ROWS: [u32; 3] = [1, 2, 4];

/// Every kind, 1 to 8 fingers a side, 1, 2 and 4 rows, and 1 or 2 dummies,
/// with the default cross-coupled pattern.
pub fn pair_cases() -> Vec<DiffPairParams> {
    let mut cases = Vec::new();
    for (kind, width, length) in SIZES {
        for fingers in 1..=8 {
            for rows in PAIR_ROWS {
                for dummies in 1..=2 {
                    cases.push(DiffPairParams {
                        name: format!("sweep_pair_{}_f{fingers}_r{rows}_d{dummies}", kind.name()),
                        kind,
                        width,
                        length,
                        fingers_per_side: fingers,
                        rows,
                        dummies,
                        pattern: None,
                    });
                }
            }
        }
    }
    cases
}

/// Finger widths, nm, and row counts of the wide pairs.
pub const PAIR_WIDE_WIDTHS: [i64; 3] = [6000, 8000, 10_000];
pub const PAIR_WIDE_ROWS:   [u32; 2] = [2, 4];

/// Pairs of wide fingers in nfet_01v8 and pfet_01v8 at the lengths of SIZES,
/// 8 fingers a side and 1 dummy, in 2 and 4 rows. Four such rows need a tap
/// strap between rows.
pub fn pair_wide_cases() -> Vec<DiffPairParams> {
    let mut cases = Vec::new();
    for (kind, _, length) in SIZES.into_iter().filter(|(kind, _, _)| *kind != DeviceKind::NfetLvt) {
        for width in PAIR_WIDE_WIDTHS {
            for rows in PAIR_WIDE_ROWS {
                cases.push(DiffPairParams {
                    name: format!("sweep_pair_wide_{}_w{}_r{rows}", kind.name(), width / 1000),
                    kind,
                    width,
                    length,
                    fingers_per_side: 8,
                    rows,
                    dummies: 1,
                    pattern: None,
                });
            }
        }
    }
    cases
}
