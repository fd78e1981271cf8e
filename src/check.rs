//! Geometric invariants, read from the cell tree.

use crate::geom::{Cell, Cut, Layer, Rect};
use std::collections::BTreeMap;

/// Every invariant; an empty list means the cell holds them all.
pub fn all(cell: &Cell) -> Vec<String> {
    let mut faults = centroid(cell);
    faults.extend(dummies(cell));
    faults.extend(rings(cell));
    faults
}

fn matched(cell: &Cell) -> bool {
    cell.fingers.iter().any(|f| f.device == "A" || f.device == "B")
}

/// The gate-area-weighted centre of each matched device sits at the centre of the fixed outline.
pub fn centroid(cell: &Cell) -> Vec<String> {
    if !matched(cell) {
        return Vec::new();
    }
    let Some(outline) = cell.outline else {
        return vec![format!("{}: matched array with no fixed outline", cell.name)];
    };
    let (ox2, oy2) = outline.centre2();
    let mut sums: BTreeMap<&str, (i128, i128, i128)> = BTreeMap::new();
    for finger in cell.fingers.iter().filter(|f| !f.is_dummy()) {
        let area = finger.gate.area() as i128;
        let (cx2, cy2) = finger.gate.centre2();
        let entry = sums.entry(&finger.device).or_default();
        entry.0 += area;
        entry.1 += area * cx2 as i128;
        entry.2 += area * cy2 as i128;
    }
    let mut faults = Vec::new();
    for (device, (area, sx, sy)) in sums {
        let dx = sx - area * ox2 as i128;
        let dy = sy - area * oy2 as i128;
        if dx != 0 || dy != 0 {
            faults.push(format!(
                "{}: centroid of {device} is off the outline centre by ({:.1}, {:.1}) nm",
                cell.name,
                dx as f64 / area as f64 / 2.0,
                dy as f64 / area as f64 / 2.0
            ));
        }
    }
    faults
}

/// Every matched row starts and ends in the required number of dummy fingers.
pub fn dummies(cell: &Cell) -> Vec<String> {
    if !matched(cell) {
        return Vec::new();
    }
    let need = cell.dummies as usize;
    if need == 0 {
        return vec![format!("{}: matched rows with no dummies", cell.name)];
    }
    let mut rows: BTreeMap<usize, Vec<_>> = BTreeMap::new();
    for finger in &cell.fingers {
        rows.entry(finger.row).or_default().push(finger);
    }
    let mut faults = Vec::new();
    for (row, mut fingers) in rows {
        fingers.sort_by_key(|f| f.gate.x0);
        let n = fingers.len();
        let ends = fingers.iter().take(need).chain(fingers.iter().skip(n.saturating_sub(need)));
        if n < 2 * need || ends.clone().any(|f| !f.is_dummy()) {
            faults.push(format!("{}: row {row} lacks {need} dummy fingers at each end", cell.name));
        }
    }
    faults
}

/// Length of [from, to] that the intervals leave uncovered, in the largest gap.
fn largest_gap(mut intervals: Vec<(i64, i64)>, from: i64, to: i64) -> i64 {
    intervals.sort();
    let mut reach = from;
    let mut gap = 0;
    for (a, b) in intervals {
        if b <= reach {
            continue;
        }
        gap = gap.max(a - reach);
        reach = reach.max(b);
        if reach >= to {
            break;
        }
    }
    gap.max(to - reach)
}

/// Every guard ring is a closed loop: tap, contacts, li and met1 along all four sides, and a pin on its met1.
pub fn rings(cell: &Cell) -> Vec<String> {
    let mut faults = Vec::new();
    let licons = cell.cut_rects(Cut::Licon);
    let mcons = cell.cut_rects(Cut::Mcon);
    for site in &cell.rings {
        let names = ["bottom", "right", "top", "left"];
        for (index, band) in site.sides().iter().enumerate() {
            let horizontal = index % 2 == 0;
            let along = |r: &Rect| if horizontal { (r.x0, r.x1) } else { (r.y0, r.y1) };
            let across = |r: &Rect| if horizontal { (r.y0, r.y1) } else { (r.x0, r.x1) };
            let (from, to) = along(band);
            let (lo, hi) = across(band);
            let centre = (lo + hi) / 2;
            let side = format!("{}: ring {} {} side", cell.name, site.net, names[index]);

            // layers: tap across the whole band, li and met1 along its centre line
            let cover = |layer: Layer, full: bool| -> i64 {
                let spans = cell
                    .layer_rects(layer)
                    .filter(|r| {
                        let (a, b) = across(r);
                        if full {
                            a <= lo && b >= hi
                        } else {
                            a <= centre && b > centre
                        }
                    })
                    .map(along)
                    .collect();
                // li and met1 are checked along the centre line of the loop, corner to corner
                let inset = if full { 0 } else { site.width / 2 };
                largest_gap(spans, from + inset, to - inset)
            };
            for (layer, full, what) in [(Layer::Tap, true, "tap"), (Layer::Li, false, "li"), (Layer::Met1, false, "met1")] {
                let gap = cover(layer, full);
                if gap > 0 {
                    faults.push(format!("{side}: {what} has a gap of {gap} nm"));
                }
            }

            // contacts along the part of the side that faces the interior
            let span = if horizontal { (site.interior.x0, site.interior.x1) } else { (site.interior.y0, site.interior.y1) };
            for (cuts, what, pitch) in [(&licons, "licon", 340), (&mcons, "mcon", 360)] {
                let inside: Vec<(i64, i64)> = cuts.iter().filter(|c| band.contains(c)).map(along).collect();
                let gap = largest_gap(inside, span.0, span.1);
                if gap > pitch {
                    faults.push(format!("{side}: {what} row has a gap of {gap} nm"));
                }
            }
        }
        let pinned = cell
            .pins
            .iter()
            .any(|p| p.net == site.net && p.layer == Layer::Met1 && site.sides().iter().any(|band| band.contains(&p.rect)));
        if !pinned {
            faults.push(format!("{}: ring {} has no pin on its met1", cell.name, site.net));
        }
    }
    faults
}

#[cfg(test)]
mod tests {
    use super::largest_gap;

    #[test]
    fn gaps() {
        assert_eq!(largest_gap(vec![(0, 10), (10, 20)], 0, 20), 0);
        assert_eq!(largest_gap(vec![(0, 10), (15, 20)], 0, 20), 5);
        assert_eq!(largest_gap(vec![(15, 20), (0, 10)], 0, 20), 5);
        assert_eq!(largest_gap(vec![(0, 10)], 0, 20), 10);
        assert_eq!(largest_gap(vec![], 0, 20), 20);
        assert_eq!(largest_gap(vec![(5, 20)], 0, 20), 5);
    }
}
