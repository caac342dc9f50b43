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

    let left = interleave(&pairs.iter().map(|p| p / 2).collect::<Vec<_>>());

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

/// Orders the pairs of one half so that every device is spread along it.
/// Each step places a pair of the device furthest behind its even share.
fn interleave(half: &[usize]) -> Vec<usize> {
    let total: usize = half.iter().sum();
    let mut placed = vec![0usize; half.len()];
    let mut order = Vec::new();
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
        order.push(i);
    }
    order
}

// ---- Automatic pattern ------------------------------------------------------

/// Gate pitch along a row, and the width that one diffusion break adds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RowGeometry {
    pub pitch:       i64, // nm
    pub break_width: i64, // nm
}

/// Most orders of the centre's fingers that the search tries.
pub const CENTRE_ORDER_LIMIT: usize = 5040;

/// What lies beyond either end of the centre.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Edge {
    Pairs, // a half-row of pairs, beside which a break may be drawn
    Dummy, // a dummy, beside which a break may be drawn
    End,   // the strip's end, where a drain may lie without a break
}

/// Centroid spread of the outputs against the reference, worst centroid
/// offset of any device, and break count, compared in that order.
#[derive(Clone, Copy, Debug)]
struct Score {
    spread: f64,
    worst:  f64,
    breaks: usize,
}

impl Score {
    fn better_than(&self, other: &Score) -> bool {
        const EPSILON: f64 = 1e-6;
        if (self.spread - other.spread).abs() > EPSILON {
            return self.spread < other.spread;
        }
        if (self.worst - other.worst).abs() > EPSILON {
            return self.worst < other.worst;
        }
        self.breaks < other.breaks
    }
}

/// Builds a one-row pattern for any non-zero finger counts, device 0 being
/// the reference. Each device puts a quarter of its fingers, in pairs, into
/// each half-row, and the halves mirror each other about a centre. The
/// fingers left over (up to three a device) fill the centre in the order,
/// with diffusion breaks beside its odd runs, that keeps the outputs'
/// centroids nearest the reference's.
pub fn automatic_row(counts: &[usize], dummies: usize, geometry: RowGeometry) -> Result<Vec<Slot>, Error> {
    if let Some(i) = counts.iter().position(|&c| c == 0) {
        return Err(Error::new("fingers", format!("device {} has no fingers", letter(i))));
    }
    let half: Vec<usize> = counts.iter().map(|c| c / 4).collect();
    let mut leftover: Vec<usize> = counts.iter().map(|c| c % 4).collect();
    let left = interleave(&half);
    let edge = if !left.is_empty() {
        Edge::Pairs
    } else if dummies > 0 {
        Edge::Dummy
    } else {
        Edge::End
    };

    // Where the centre has too many orders to try, each leftover pair is
    // split into two singles that flank the centre, which keeps it symmetric.
    let mut shells = Vec::new();
    if distinct_orders(&leftover) > CENTRE_ORDER_LIMIT {
        for (device, count) in leftover.iter_mut().enumerate() {
            if *count >= 2 {
                shells.push(device);
                *count -= 2;
            }
        }
        if distinct_orders(&leftover) > CENTRE_ORDER_LIMIT {
            let odd = leftover.iter().filter(|&&c| c > 0).count();
            return Err(Error::new(
                "ratio",
                format!("{odd} devices have an odd finger count, more than the automatic pattern can order; give the pattern"),
            ));
        }
    }

    // every order of the centre, with every choice of break sides
    let mut order: Vec<usize> = (0..leftover.len()).flat_map(|i| vec![i; leftover[i]]).collect();
    let mut best: Option<(Score, Vec<usize>, Vec<bool>)> = None;
    loop {
        let sequence: Vec<usize> = shells.iter().chain(order.iter()).chain(shells.iter().rev()).cloned().collect();
        for breaks in break_choices(&sequence, shells.len(), edge) {
            let score = score(&sequence, &breaks, counts, geometry);
            if best.as_ref().map_or(true, |(b, _, _)| score.better_than(b)) {
                best = Some((score, sequence.clone(), breaks));
            }
        }
        if !next_order(&mut order) {
            break;
        }
    }
    let (_, centre, breaks) = best.ok_or_else(|| {
        Error::new("pattern", "no order of the centre fingers ends every odd run on a break".to_string())
    })?;

    // dummies, half-row, centre, mirrored half-row, dummies
    let mut row = vec![Slot::Dummy; dummies];
    for &i in &left {
        row.extend([Slot::Finger(i), Slot::Finger(i)]);
    }
    for (k, &device) in centre.iter().enumerate() {
        if breaks[k] {
            row.push(Slot::Break);
        }
        row.push(Slot::Finger(device));
    }
    if breaks[centre.len()] {
        row.push(Slot::Break);
    }
    for &i in left.iter().rev() {
        row.extend([Slot::Finger(i), Slot::Finger(i)]);
    }
    row.extend(vec![Slot::Dummy; dummies]);
    islands(&row)?;
    Ok(row)
}

/// Count of distinct orders of a multiset, stopping just past the limit.
fn distinct_orders(counts: &[usize]) -> usize {
    let mut orders: u128 = 1;
    let mut placed: u128 = 0;
    for &count in counts {
        for k in 1..=count as u128 {
            placed += 1;
            orders = orders * placed / k;
            if orders > CENTRE_ORDER_LIMIT as u128 {
                return CENTRE_ORDER_LIMIT + 1;
            }
        }
    }
    orders as usize
}

/// Steps to the next order in lexicographic sequence, and returns false
/// after the last.
fn next_order(order: &mut [usize]) -> bool {
    if order.len() < 2 {
        return false;
    }
    let mut i = order.len() - 1;
    while i > 0 && order[i - 1] >= order[i] {
        i -= 1;
    }
    if i == 0 {
        return false;
    }
    let mut j = order.len() - 1;
    while order[j] <= order[i - 1] {
        j -= 1;
    }
    order.swap(i - 1, j);
    order[i..].reverse();
    true
}

/// Every set of drawn breaks that ends each odd run of the centre on a
/// break. Entry k is a break before finger k, and the last entry one after
/// the centre. The flanking singles carry breaks on their inner sides.
fn break_choices(sequence: &[usize], shells: usize, edge: Edge) -> Vec<Vec<bool>> {
    let length = sequence.len();
    let mut forced = vec![false; length + 1];
    for k in 0..shells {
        forced[k + 1] = true;
        forced[length - 1 - k] = true;
    }
    let allowed = |gap: usize| -> bool { (gap != 0 && gap != length) || edge != Edge::End };
    let open = |gap: usize| -> bool { forced[gap] || ((gap == 0 || gap == length) && edge == Edge::End) };

    // odd runs and the gaps that could end them
    let mut options: Vec<Vec<usize>> = Vec::new();
    let mut start = 0;
    while start < length {
        let mut end = start + 1;
        while end < length && sequence[end] == sequence[start] && !forced[end] {
            end += 1;
        }
        if (end - start) % 2 == 1 && !open(start) && !open(end) {
            let gaps: Vec<usize> = [start, end].into_iter().filter(|&g| allowed(g)).collect();
            if gaps.is_empty() {
                return Vec::new();
            }
            options.push(gaps);
        }
        start = end;
    }

    let mut choices = Vec::new();
    let mut pick = vec![0usize; options.len()];
    loop {
        let mut breaks = forced.clone();
        for (run, gaps) in options.iter().enumerate() {
            breaks[gaps[pick[run]]] = true;
        }
        if edge == Edge::End {
            breaks[0] = false;
            breaks[length] = false;
        }
        choices.push(breaks);
        let mut run = 0;
        while run < options.len() {
            pick[run] += 1;
            if pick[run] < options[run].len() {
                break;
            }
            pick[run] = 0;
            run += 1;
        }
        if run == options.len() {
            return choices;
        }
    }
}

/// Scores one centre. The half-rows mirror each other about the centre's
/// middle, so only the centre's own fingers move a device's centroid.
fn score(sequence: &[usize], breaks: &[bool], counts: &[usize], geometry: RowGeometry) -> Score {
    let drawn = breaks.iter().filter(|&&b| b).count() as i64;
    let total = (sequence.len() as i64 + 1) * geometry.pitch + drawn * geometry.break_width;

    // twice each finger's offset from the middle, summed by device
    let mut sums = vec![0i64; counts.len()];
    let mut before = 0;
    for (k, &device) in sequence.iter().enumerate() {
        if breaks[k] {
            before += 1;
        }
        let position = (k as i64 + 1) * geometry.pitch + before * geometry.break_width;
        sums[device] += 2 * position - total;
    }
    let offsets: Vec<f64> = sums.iter().zip(counts).map(|(s, &c)| *s as f64 / (2.0 * c as f64)).collect();
    let spread = offsets[1..].iter().map(|o| (o - offsets[0]).abs()).fold(0.0, f64::max);
    let worst = offsets.iter().map(|o| o.abs()).fold(0.0, f64::max);
    Score { spread, worst, breaks: drawn as usize }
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

    // ---- Automatic pattern ----

    const GEOMETRY: RowGeometry = RowGeometry { pitch: 440, break_width: 560 };

    fn automatic(counts: &[usize], dummies: usize) -> String {
        format(&[automatic_row(counts, dummies, GEOMETRY).unwrap()])
    }

    #[test]
    fn automatic_keeps_the_symmetric_rows() {
        for counts in [vec![4, 8, 48], vec![2, 8], vec![4, 4], vec![8, 2, 4]] {
            let symmetric = symmetric_row(&counts, 1).unwrap();
            assert_eq!(automatic_row(&counts, 1, GEOMETRY).unwrap(), symmetric, "{counts:?}");
        }
    }

    #[test]
    fn automatic_one_to_one() {
        assert_eq!(automatic(&[2, 2], 1), "DA|BB|AD");
        assert_eq!(automatic(&[1, 2], 1), "DB|A|BD");
        // two singles share their source, with breaks beside the dummies,
        // rather than sit a break apart
        assert_eq!(automatic(&[1, 1], 1), "D|AB|D");
        assert_eq!(automatic(&[1, 1], 2), "DD|AB|DD");
        // without dummies the strip's ends take the drains, so no break is drawn
        assert_eq!(automatic(&[1, 1], 0), "AB");
    }

    #[test]
    fn automatic_zero_count_refused() {
        assert_eq!(automatic_row(&[2, 0], 1, GEOMETRY).unwrap_err().parameter, "fingers");
    }

    #[test]
    fn automatic_order_limit() {
        // seven singles give 5040 orders, the limit; eight give 40320
        let seven = automatic_row(&[1; 7], 1, GEOMETRY).unwrap();
        assert_eq!(finger_counts(&[seven], 7), vec![1; 7]);
        assert_eq!(automatic_row(&[1; 8], 1, GEOMETRY).unwrap_err().parameter, "ratio");
        assert_eq!(distinct_orders(&[1; 7]), CENTRE_ORDER_LIMIT);
        assert_eq!(distinct_orders(&[1; 8]), CENTRE_ORDER_LIMIT + 1);
    }

    #[test]
    fn automatic_flanking_singles() {
        // five devices of three fingers leave 15 centre fingers, too many
        // orders, so each pair is split into singles on either side
        let row = automatic_row(&[3; 5], 1, GEOMETRY).unwrap();
        assert_eq!(finger_counts(&[row.clone()], 5), vec![3; 5]);
        assert!(islands(&row).is_ok());
        let text = format(&[row]);
        assert!(text.starts_with("DA|B|C|E|F|"), "{text}");
        assert!(text.ends_with("|F|E|C|B|AD"), "{text}");
    }

    #[test]
    fn score_prefers_smaller_spread_then_worst_then_breaks() {
        let spread = Score { spread: 10.0, worst: 50.0, breaks: 4 };
        let wider = Score { spread: 11.0, worst: 0.0, breaks: 0 };
        assert!(spread.better_than(&wider));
        assert!(!wider.better_than(&spread));
        let worse = Score { spread: 10.0, worst: 51.0, breaks: 0 };
        assert!(spread.better_than(&worse));
        assert!(!worse.better_than(&spread));
        let more_breaks = Score { spread: 10.0, worst: 50.0, breaks: 5 };
        assert!(spread.better_than(&more_breaks));
        assert!(!more_breaks.better_than(&spread));
        assert!(!spread.better_than(&spread));
    }

    #[test]
    fn score_spread_is_the_largest_output_offset() {
        // fingers at 100, 200 and 300 about a middle of 200
        let geometry = RowGeometry { pitch: 100, break_width: 0 };
        let no_breaks = vec![false; 4];
        // B one finger at -100, C two fingers' worth at +50
        let first = score(&[1, 0, 2], &no_breaks, &[1, 1, 2], geometry);
        // the same offsets with the outputs exchanged
        let second = score(&[2, 0, 1], &no_breaks, &[1, 2, 1], geometry);
        for result in [first, second] {
            assert_eq!(result.spread, 100.0);
            assert_eq!(result.worst, 100.0);
            assert_eq!(result.breaks, 0);
        }
        // a break before the last finger moves it out by its width and the
        // middle by half of it: B -130, A -30, C +65
        let broken = score(&[1, 0, 2], &[false, false, true, false], &[1, 1, 2], RowGeometry { pitch: 100, break_width: 60 });
        assert_eq!(broken.breaks, 1);
        assert_eq!(broken.worst, 130.0);
        assert_eq!(broken.spread, 100.0);
    }
}
