//! Placement of matched units on a row so that every device's centroid falls exactly on the row centre.
//!
//! Slots sit at a constant pitch, symmetric about the centre. A device with an even count takes
//! mirrored pairs of slots. A device with an odd count takes the centre slot, or, paired with a
//! second odd device, three slots at offsets +a, +b and -(a + b) while the other takes their mirror
//! images. Where no device takes the centre but some count is odd, a dummy unit holds it, so that
//! the offsets are whole pitches.

/// How the mirrored pairs of slots are dealt out once the centre and the triples are placed.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Spread {
    /// each slot outward goes to the device with the largest share still to place
    Interleaved,
    /// the first device nearest the centre, then the next
    Grouped,
}

/// The device of each slot from left to right, `None` for a dummy unit, or `None` where no arrangement
/// of this kind puts every centroid on the centre.
pub fn arrange(counts: &[usize], spread: Spread) -> Option<Vec<Option<usize>>> {
    if counts.is_empty() || counts.contains(&0) {
        return None;
    }
    let total: usize = counts.iter().sum();
    let mut odd: Vec<usize> = (0..counts.len()).filter(|&i| counts[i] % 2 == 1).collect();
    let centre = if total % 2 == 1 { Some(odd.remove(0)) } else { None };
    let slots = if !odd.is_empty() && centre.is_none() { total + 1 } else { total };

    // offsets in half pitches: slot k sits at 2k - (slots - 1)
    let mut free: Vec<usize> = (0..slots / 2).map(|k| slots - 1 - 2 * k).rev().collect();
    let mut placed: Vec<Vec<i64>> = vec![Vec::new(); counts.len()];
    if let Some(device) = centre {
        placed[device].push(0);
    }

    // odd devices in twos, each pair on one triple of offsets and its mirror
    for two in odd.chunks(2) {
        let (first, second) = (two[0], two[1]);
        if counts[first] < 3 || counts[second] < 3 {
            return None;
        }
        let (a, b) = triple(&free)?;
        free.retain(|&m| m != a && m != b && m != a + b);
        let (a, b) = (a as i64, b as i64);
        placed[first].extend([a, b, -(a + b)]);
        placed[second].extend([-a, -b, a + b]);
    }

    let need: Vec<usize> = (0..counts.len()).map(|i| (counts[i] - placed[i].len()) / 2).collect();
    if need.iter().sum::<usize>() != free.len() {
        return None;
    }
    let mut given = vec![0usize; counts.len()];
    for magnitude in free {
        let device = match spread {
            Spread::Grouped => (0..counts.len()).find(|&i| given[i] < need[i])?,
            Spread::Interleaved => (0..counts.len())
                .filter(|&i| given[i] < need[i])
                .reduce(|best, i| {
                    // larger share left of its own count wins; the lower index on a tie
                    if (need[i] - given[i]) * need[best] > (need[best] - given[best]) * need[i] { i } else { best }
                })?,
        };
        given[device] += 1;
        placed[device].extend([magnitude as i64, -(magnitude as i64)]);
    }

    let mut row = vec![None; slots];
    for (device, offsets) in placed.iter().enumerate() {
        for &offset in offsets {
            let slot = ((offset + slots as i64 - 1) / 2) as usize;
            debug_assert!(row[slot].is_none(), "slot {slot} taken twice");
            row[slot] = Some(device);
        }
    }
    Some(row)
}

/// The smallest free offsets a < b whose sum is free too.
fn triple(free: &[usize]) -> Option<(usize, usize)> {
    for (i, &a) in free.iter().enumerate() {
        for &b in &free[i + 1..] {
            if free.contains(&(a + b)) {
                return Some((a, b));
            }
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Offsets of each device's slots from the centre, in half pitches, summed.
    fn moments(row: &[Option<usize>], devices: usize) -> Vec<i64> {
        let mut sums = vec![0; devices];
        for (k, slot) in row.iter().enumerate() {
            if let Some(device) = slot {
                sums[*device] += 2 * k as i64 - (row.len() as i64 - 1);
            }
        }
        sums
    }

    fn holds(counts: &[usize], spread: Spread) -> Vec<Option<usize>> {
        let row = arrange(counts, spread).unwrap_or_else(|| panic!("{counts:?} not arranged"));
        for (device, &count) in counts.iter().enumerate() {
            assert_eq!(row.iter().filter(|s| **s == Some(device)).count(), count, "{counts:?}");
        }
        assert!(moments(&row, counts.len()).iter().all(|&m| m == 0), "{counts:?}: {row:?}");
        row
    }

    #[test]
    fn amplifier_ratios() {
        // tail 1 to 30 units, M3 2 to 42 and 42, M6 sinks 1 to 27 and 27, the stacks' sides
        let tail = holds(&[1, 30], Spread::Interleaved);
        assert_eq!(tail[15], Some(0));
        let m3 = holds(&[2, 42, 42], Spread::Interleaved);
        assert_eq!((m3[42], m3[43]), (Some(0), Some(0)));
        holds(&[1, 27, 27], Spread::Interleaved);
        holds(&[42, 42], Spread::Interleaved);
        let odd = holds(&[27, 27], Spread::Interleaved);
        assert_eq!(odd.len(), 55);
        assert_eq!(odd[27], None);
    }

    #[test]
    fn every_small_count_that_can_hold_does() {
        for a in 1..=12 {
            for b in 1..=12 {
                for spread in [Spread::Interleaved, Spread::Grouped] {
                    let both_odd_and_one = a % 2 == 1 && b % 2 == 1 && (a == 1 || b == 1) && (a + b) % 2 == 0;
                    match arrange(&[a, b], spread) {
                        Some(_) => {
                            holds(&[a, b], spread);
                        }
                        None => assert!(both_odd_and_one, "{a}, {b} refused"),
                    }
                }
            }
        }
        for counts in [[3, 3, 3], [2, 5, 7], [4, 4, 1], [1, 8, 8], [6, 3, 9]] {
            holds(&counts, Spread::Interleaved);
            holds(&counts, Spread::Grouped);
        }
    }

    #[test]
    fn a_single_odd_unit_beside_an_odd_device_has_no_place() {
        // 1 and 1 would need the centre twice; 1 and 3 leave no triple for the single unit
        assert_eq!(arrange(&[1, 1], Spread::Interleaved), None);
        assert_eq!(arrange(&[1, 3], Spread::Interleaved), None);
        assert_eq!(arrange(&[1, 2, 3], Spread::Interleaved), None);
        assert_eq!(arrange(&[3, 1], Spread::Grouped), None);
        assert_eq!(arrange(&[], Spread::Grouped), None);
        assert_eq!(arrange(&[0, 2], Spread::Grouped), None);
    }

    #[test]
    fn grouped_keeps_the_first_device_at_the_centre() {
        let row = holds(&[2, 4, 4], Spread::Grouped);
        let middle = row.len() / 2;
        assert_eq!((row[middle - 1], row[middle]), (Some(0), Some(0)));
        assert_eq!(row[0], Some(2));
    }

    #[test]
    fn interleaved_alternates_equal_devices() {
        let row = holds(&[4, 4], Spread::Interleaved);
        let letters: String = row.iter().map(|s| if *s == Some(0) { 'A' } else { 'B' }).collect();
        assert_eq!(letters, "BABAABAB");
    }
}
