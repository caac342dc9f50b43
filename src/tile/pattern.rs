// -----------------------------------------------------------------------------
// tile/pattern.rs   Finger patterns and their terminal assignment
// -----------------------------------------------------------------------------

use crate::Error;

/// One position along a strip.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Finger(usize),
    Dummy,
    Break,
}

/// Letters name devices in order, skipping D, which marks a dummy.
pub const LETTERS: &str = "ABCEFGHJKLMNPQRSTUVWXYZ";

pub fn letter(device: usize) -> char {
    LETTERS.as_bytes()[device] as char
}

/// Reads a pattern such as `DABBAD/DBAABD`; `|` is a diffusion break.
pub fn parse(text: &str, devices: usize) -> Result<Vec<Vec<Slot>>, Error> {
    let mut rows = Vec::new();
    for row_text in text.split('/') {
        let mut row = Vec::new();
        for c in row_text.trim().chars() {
            let slot = match c {
                'D' => Slot::Dummy,
                '|' => Slot::Break,
                _ => match LETTERS.find(c) {
                    Some(i) if i < devices => Slot::Finger(i),
                    _ => return Err(Error::new("pattern", format!("'{c}' in '{text}' names no device"))),
                },
            };
            row.push(slot);
        }
        if !row.iter().any(|s| matches!(s, Slot::Finger(_))) {
            return Err(Error::new("pattern", format!("row '{row_text}' has no device finger")));
        }
        if matches!(row.first(), Some(Slot::Break)) || matches!(row.last(), Some(Slot::Break)) {
            return Err(Error::new("pattern", format!("row '{row_text}' starts or ends with a break")));
        }
        rows.push(row);
    }
    Ok(rows)
}

pub fn format(rows: &[Vec<Slot>]) -> String {
    rows.iter()
        .map(|row| {
            row.iter()
                .map(|s| match s {
                    Slot::Finger(i) => letter(*i),
                    Slot::Dummy => 'D',
                    Slot::Break => '|',
                })
                .collect::<String>()
        })
        .collect::<Vec<_>>()
        .join("/")
}

/// Counts the fingers of each device.
pub fn finger_counts(rows: &[Vec<Slot>], devices: usize) -> Vec<usize> {
    let mut counts = vec![0; devices];
    for slot in rows.iter().flatten() {
        if let Slot::Finger(i) = slot {
            counts[*i] += 1;
        }
    }
    counts
}

// ---- Default interleave -----------------------------------------------------

/// Builds a mirror-symmetric one-row pattern from even finger counts. Fingers
/// go in pairs so that every run ends on sources; at most one device may hold
/// an odd number of pairs, and that pair sits at the centre.
pub fn symmetric_row(counts: &[usize], dummies: usize) -> Result<Vec<Slot>, Error> {
    for (i, &count) in counts.iter().enumerate() {
        if count == 0 || count % 2 != 0 {
            return Err(Error::new(
                "fingers",
                format!("device {} has {count} fingers; a pattern without breaks needs an even, non-zero count", letter(i)),
            ));
        }
    }
    let pairs: Vec<usize> = counts.iter().map(|c| c / 2).collect();
    let odd: Vec<usize> = (0..pairs.len()).filter(|&i| pairs[i] % 2 == 1).collect();
    if odd.len() > 1 {
        return Err(Error::new(
            "pattern",
            "more than one device has an odd number of finger pairs; give the pattern with breaks".to_string(),
        ));
    }

    // left half by largest deficit
    let half: Vec<usize> = pairs.iter().map(|p| p / 2).collect();
    let total: usize = half.iter().sum();
    let mut placed = vec![0usize; half.len()];
    let mut left = Vec::new();
    for step in 0..total {
        let mut best = None;
        let mut best_deficit = f64::MIN;
        for i in 0..half.len() {
            if placed[i] == half[i] {
                continue;
            }
            let deficit = half[i] as f64 * (step + 1) as f64 / total as f64 - placed[i] as f64;
            if deficit > best_deficit + 1e-9 {
                best_deficit = deficit;
                best = Some(i);
            }
        }
        let i = best.expect("a device still has pairs to place");
        placed[i] += 1;
        left.push(i);
    }

    let mut row = vec![Slot::Dummy; dummies];
    for &i in &left {
        row.extend([Slot::Finger(i), Slot::Finger(i)]);
    }
    if let Some(&i) = odd.first() {
        row.extend([Slot::Finger(i), Slot::Finger(i)]);
    }
    for &i in left.iter().rev() {
        row.extend([Slot::Finger(i), Slot::Finger(i)]);
    }
    row.extend(vec![Slot::Dummy; dummies]);
    Ok(row)
}

// ---- Terminal assignment ----------------------------------------------------

/// What a diffusion terminal connects to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Terminal {
    Source,
    Drain(usize),
}

/// Terminals of one diffusion island: one more than its gates.
#[derive(Clone, Debug, PartialEq)]
pub struct Island {
    pub gates:     Vec<Slot>,
    pub terminals: Vec<Terminal>,
}

/// Splits a row at its breaks and gives every terminal its net. Each run of
/// one device must end on sources; an odd run may end on its drain only
/// against a break or the island's end.
pub fn islands(row: &[Slot]) -> Result<Vec<Island>, Error> {
    let mut result = Vec::new();
    for part in row.split(|s| *s == Slot::Break) {
        if part.is_empty() {
            return Err(Error::new("pattern", "two breaks in a row leave an empty island".to_string()));
        }
        let n = part.len();
        let mut terminals = vec![Terminal::Source; n + 1];
        let mut start = 0;
        while start < n {
            let mut end = start;
            while end < n && part[end] == part[start] {
                end += 1;
            }
            if let Slot::Finger(device) = part[start] {
                let length = end - start;
                let open_left = start == 0;
                let open_right = end == n;
                let drain_first = if length % 2 == 0 {
                    false
                } else if open_right {
                    false
                } else if open_left {
                    true
                } else {
                    return Err(Error::new(
                        "fingers",
                        format!("device {} has a run of {length} fingers; odd runs need a diffusion break", letter(device)),
                    ));
                };
                for k in 0..=length {
                    let is_drain = (k % 2 == 1) ^ drain_first;
                    if is_drain {
                        terminals[start + k] = Terminal::Drain(device);
                    }
                }
            }
            start = end;
        }
        result.push(Island { gates: part.to_vec(), terminals });
    }
    Ok(result)
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn symmetric_one_two_twelve() {
        let row = symmetric_row(&[4, 8, 48], 1).unwrap();
        assert_eq!(row.len(), 62);
        let reversed: Vec<Slot> = row.iter().rev().cloned().collect();
        assert_eq!(row, reversed);
        assert_eq!(finger_counts(&[row], 3), vec![4, 8, 48]);
    }

    #[test]
    fn odd_run_needs_break() {
        let rows = parse("DABBAD", 2).unwrap();
        assert!(islands(&rows[0]).is_err());
        let rows = parse("DA|BB|AD", 2).unwrap();
        let parts = islands(&rows[0]).unwrap();
        assert_eq!(parts.len(), 3);
        assert_eq!(parts[0].terminals, vec![Terminal::Source, Terminal::Source, Terminal::Drain(0)]);
        assert_eq!(parts[2].terminals, vec![Terminal::Drain(0), Terminal::Source, Terminal::Source]);
    }

    #[test]
    fn even_runs_end_on_sources() {
        let rows = parse("DAABBD", 2).unwrap();
        let parts = islands(&rows[0]).unwrap();
        use Terminal::*;
        assert_eq!(parts[0].terminals, vec![Source, Source, Drain(0), Source, Drain(1), Source, Source]);
    }

    #[test]
    fn unknown_letter_refused() {
        assert!(parse("DAZD", 2).is_err());
        assert!(parse("|AA", 1).is_err());
    }
}
