// -----------------------------------------------------------------------------
// tile/array.rs   Two-dimensional finger arrays and their centroids
// -----------------------------------------------------------------------------

use crate::tile::mos::Strip;
use crate::tile::pattern::{self, Slot};
use crate::Error;

// ---- Cross-coupled pattern --------------------------------------------------

/// Builds the rows of a two-device array from pairs of fingers. Row 0 takes
/// the pair order ABBA ABBA ... and every odd row swaps A and B (BAAB), so
/// that each device's runs are even and end on shared sources.
pub fn cross_coupled(fingers_per_side: usize, rows: usize, dummies: usize) -> Result<Vec<Vec<Slot>>, Error> {
    if rows == 0 {
        return Err(Error::new("rows", "0 rows; at least 1 is needed".to_string()));
    }
    if fingers_per_side == 0 || fingers_per_side % rows != 0 {
        return Err(Error::new(
            "fingers",
            format!("{fingers_per_side} fingers per side do not split evenly into {rows} rows"),
        ));
    }
    let per_row = fingers_per_side / rows;
    if per_row % 2 != 0 {
        return Err(Error::new(
            "fingers",
            format!("{per_row} fingers per side in each row; runs need an even count, so give an even number per row"),
        ));
    }
    let pairs = per_row; // pairs of both sides together in one row
    let order = [0usize, 1, 1, 0];
    let mut result = Vec::new();
    for row in 0..rows {
        let mut slots = vec![Slot::Dummy; dummies];
        for k in 0..pairs {
            let device = order[k % 4] ^ (row % 2);
            slots.extend([Slot::Finger(device), Slot::Finger(device)]);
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

    #[test]
    fn cross_coupled_rows() {
        let rows = cross_coupled(8, 2, 1).unwrap();
        assert_eq!(pattern::format(&rows), "DAABBBBAAD/DBBAAAABBD");
        let rows = cross_coupled(4, 2, 1).unwrap();
        assert_eq!(pattern::format(&rows), "DAABBD/DBBAAD");
        let rows = cross_coupled(8, 1, 2).unwrap();
        assert_eq!(pattern::format(&rows), "DDAABBBBAAAABBBBAADD");
    }

    #[test]
    fn cross_coupled_refusals() {
        assert_eq!(cross_coupled(8, 0, 1).unwrap_err().parameter, "rows");
        assert_eq!(cross_coupled(8, 3, 1).unwrap_err().parameter, "fingers");
        assert_eq!(cross_coupled(6, 2, 1).unwrap_err().parameter, "fingers");
        assert_eq!(cross_coupled(0, 1, 1).unwrap_err().parameter, "fingers");
    }
}
