// -----------------------------------------------------------------------------
// tile/array.rs   Two-dimensional finger arrays and their centroids
// -----------------------------------------------------------------------------

use crate::tile::mos::Strip;
use crate::tile::pattern::{self, Slot};
use crate::Error;

// ---- Cross-coupled pattern --------------------------------------------------

/// Finger order of one row, repeated from its start.
const ORDER: [usize; 4] = [0, 1, 1, 0];

/// Builds the rows of a two-device array. Every row holds the same share of
/// each side, and every odd row swaps A and B, so that over two rows each
/// device sits on the centre whatever one row holds. A row is drawn in one
/// of two ways:
///
/// - in pairs (AABBBBAA), whose runs are even and end on shared sources,
///   for an even count a side in the row;
/// - in singles (ABBAABBA), whose end fingers put their drains at the
///   island's ends, with a diffusion break between the island and the
///   dummies, for any count.
///
/// An odd row count leaves one row unswapped, so that row must be common-
/// centroid on its own: pairs for a multiple of four a side, singles for
/// any other even count. An odd count a side in one row of an odd row
/// count has no such drawing and is refused.
pub fn cross_coupled(fingers_per_side: usize, rows: usize, dummies: usize) -> Result<Vec<Vec<Slot>>, Error> {
    if rows == 0 {
        return Err(Error::new("rows", "0 rows; at least 1 is needed".to_string()));
    }
    if fingers_per_side == 0 || fingers_per_side % rows != 0 {
        return Err(Error::new(
            "fingers",
            format!("{fingers_per_side} fingers per side do not split evenly into {rows} rows; every row holds the same share of each side"),
        ));
    }
    let per_row = fingers_per_side / rows;
    let in_pairs = if rows % 2 == 0 {
        per_row % 2 == 0
    } else if per_row % 4 == 0 {
        true
    } else if per_row % 2 == 0 {
        false
    } else {
        return Err(Error::new(
            "fingers",
            format!(
                "{per_row} fingers per side in each of {rows} rows: an odd row count needs each row common-centroid on its own, which an odd count a side cannot be"
            ),
        ));
    };

    let mut result = Vec::new();
    for row in 0..rows {
        let swap = row % 2;
        let fingers: Vec<Slot> = if in_pairs {
            (0..per_row).flat_map(|k| vec![Slot::Finger(ORDER[k % 4] ^ swap); 2]).collect()
        } else {
            (0..2 * per_row).map(|k| Slot::Finger(ORDER[k % 4] ^ swap)).collect()
        };
        let mut slots = vec![Slot::Dummy; dummies];
        if !in_pairs && dummies > 0 {
            slots.push(Slot::Break);
        }
        slots.extend(fingers);
        if !in_pairs && dummies > 0 {
            slots.push(Slot::Break);
        }
        slots.extend(vec![Slot::Dummy; dummies]);
        result.push(slots);
    }
    let counts = pattern::finger_counts(&result, 2);
    if counts != vec![fingers_per_side, fingers_per_side] {
        return Err(Error::new("fingers", format!("the pattern draws {counts:?} fingers where {fingers_per_side} per side are asked")));
    }
    Ok(result)
}

// ---- Centroids --------------------------------------------------------------

/// Centroid error of one device against the array centre, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CentroidError {
    pub x: f64,
    pub y: f64,
}

/// Centroid errors of each device over drawn rows. Each row is given with
/// the y of its gate centres. The array centre is the middle of the span
/// from the first gate edge to the last, and of the span of row centres.
pub fn centroid_errors(rows: &[(&Strip, i64)], devices: usize) -> Vec<CentroidError> {
    let gates = || rows.iter().flat_map(|(strip, y)| strip.gates.iter().map(move |g| (g, *y)));
    let x_min = gates().map(|(g, _)| g.x0).min().unwrap_or(0);
    let x_max = gates().map(|(g, _)| g.x1).max().unwrap_or(0);
    let y_min = rows.iter().map(|(_, y)| *y).min().unwrap_or(0);
    let y_max = rows.iter().map(|(_, y)| *y).max().unwrap_or(0);
    let centre_x = (x_min + x_max) as f64 / 2.0;
    let centre_y = (y_min + y_max) as f64 / 2.0;
    (0..devices)
        .map(|device| {
            let own: Vec<(f64, f64)> = gates()
                .filter(|(g, _)| g.slot == Slot::Finger(device))
                .map(|(g, y)| ((g.x0 + g.x1) as f64 / 2.0, y as f64))
                .collect();
            if own.is_empty() {
                return CentroidError { x: f64::INFINITY, y: f64::INFINITY };
            }
            let count = own.len() as f64;
            let x = own.iter().map(|p| p.0).sum::<f64>() / count;
            let y = own.iter().map(|p| p.1).sum::<f64>() / count;
            CentroidError { x: (x - centre_x).abs(), y: (y - centre_y).abs() }
        })
        .collect()
}

/// Refuses an array whose devices do not share the array centre within
/// `limit` nm in both directions.
pub fn check_common_centroid(errors: &[CentroidError], limit: f64, rows_text: &str) -> Result<(), Error> {
    for (device, error) in errors.iter().enumerate() {
        if error.x > limit || error.y > limit {
            return Err(Error::new(
                "pattern",
                format!(
                    "'{rows_text}' is not common-centroid: device {} is off the centre by {} nm in x and {} nm in y, over the {limit} nm limit",
                    pattern::letter(device),
                    error.x,
                    error.y
                ),
            ));
        }
    }
    Ok(())
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn drawn(fingers: usize, rows: usize, dummies: usize) -> String {
        pattern::format(&cross_coupled(fingers, rows, dummies).unwrap())
    }

    #[test]
    fn cross_coupled_rows_in_pairs() {
        assert_eq!(drawn(8, 2, 1), "DAABBBBAAD/DBBAAAABBD");
        assert_eq!(drawn(4, 2, 1), "DAABBD/DBBAAD");
        assert_eq!(drawn(8, 1, 2), "DDAABBBBAAAABBBBAADD");
        assert_eq!(drawn(4, 1, 1), "DAABBBBAAD");
    }

    #[test]
    fn cross_coupled_rows_in_singles() {
        // two a side in one row: A's drains at the island's ends, B's pair in the middle
        assert_eq!(drawn(2, 1, 1), "D|ABBA|D");
        assert_eq!(drawn(6, 1, 1), "D|ABBAABBAABBA|D");
        assert_eq!(drawn(2, 2, 1), "D|AB|D/D|BA|D");
        assert_eq!(drawn(6, 2, 2), "DD|ABBAAB|DD/DD|BAABBA|DD");
        assert_eq!(drawn(4, 4, 1), "D|AB|D/D|BA|D/D|AB|D/D|BA|D");
        // without dummies the strip's ends take the drains, so no break is drawn
        assert_eq!(drawn(2, 1, 0), "ABBA");
    }

    #[test]
    fn cross_coupled_refusals() {
        assert_eq!(cross_coupled(8, 0, 1).unwrap_err().parameter, "rows");
        assert_eq!(cross_coupled(8, 3, 1).unwrap_err().parameter, "fingers");
        assert_eq!(cross_coupled(6, 4, 1).unwrap_err().parameter, "fingers");
        assert_eq!(cross_coupled(0, 1, 1).unwrap_err().parameter, "fingers");
        for odd in [1, 3, 5, 7] {
            let err = cross_coupled(odd, 1, 1).unwrap_err();
            assert_eq!(err.parameter, "fingers");
            assert!(err.to_string().contains("common-centroid on its own"), "{err}");
        }
        assert_eq!(cross_coupled(3, 3, 1).unwrap_err().parameter, "fingers");
    }
}
