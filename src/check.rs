//! Geometric invariants, read from the cell tree.

use crate::geom::{Cell, Cut, Layer, Rect};
use crate::tech::{Rule, LATCHUP_N, LATCHUP_P};
use std::collections::{BTreeMap, BTreeSet};

/// Every invariant; an empty list means the cell holds them all.
pub fn all(cell: &Cell) -> Vec<String> {
    let mut faults = centroid(cell);
    faults.extend(dummies(cell));
    faults.extend(rings(cell));
    faults.extend(latchup(cell));
    faults
}

/// Kept inside the latch-up reach, against rounding in the deck's grow steps.
const REACH_MARGIN: i64 = 100;

/// Every source and drain lies within the latch-up reach of a contacted tap of the other implant:
/// n-diffusion of a p-tap (LU.2), p-diffusion of an n-tap (LU.3). Gates are not diffusion to the rule.
/// A cell without a ring takes its taps from the block that places it, so it is not judged alone.
pub fn latchup(cell: &Cell) -> Vec<String> {
    if cell.rings.is_empty() {
        return Vec::new();
    }
    let nsdm = cell.layer_rects(Layer::Nsdm);
    let psdm = cell.layer_rects(Layer::Psdm);
    let n_type = |r: &Rect| nsdm.iter().any(|i| i.contains(r));
    let p_type = |r: &Rect| psdm.iter().any(|i| i.contains(r));
    let taps = cell.layer_rects(Layer::Tap);
    let mut reach: BTreeMap<bool, Vec<Rect>> = BTreeMap::new();
    for array in cell.flat_cuts().iter().filter(|a| a.cut == Cut::Licon) {
        let area = array.bbox();
        let Some(tap) = taps.iter().find(|t| t.contains(&area)) else { continue };
        // key: true for a p-tap, which serves n-diffusion
        let (key, rule) = if p_type(tap) { (true, LATCHUP_N) } else if n_type(tap) { (false, LATCHUP_P) } else { continue };
        reach.entry(key).or_default().push(area.grow(rule.value - REACH_MARGIN));
    }
    let mut faults = Vec::new();
    for diff in cell.layer_rects(Layer::Diff) {
        let (key, rule, kind): (bool, Rule, &str) = if n_type(&diff) { (true, LATCHUP_N, "n") } else { (false, LATCHUP_P, "p") };
        let covers: Vec<&Rect> = reach.get(&key).into_iter().flatten().filter(|c| c.overlaps(&diff)).collect();
        let mut open = Vec::new();
        for region in source_and_drain(cell, &diff) {
            let mut left = vec![region];
            for cover in &covers {
                left = left.iter().flat_map(|r| r.subtract(cover)).collect();
            }
            open.extend(left);
        }
        if let Some(far) = open.iter().max_by_key(|r| r.area()) {
            let tap = if key { "p-tap" } else { "n-tap" };
            faults.push(format!(
                "{}: {kind}-diffusion at ({}, {}) to ({}, {}) nm is more than {} nm from a {tap} contact ({})",
                cell.name, far.x0, far.y0, far.x1, far.y1, rule.value, rule.name
            ));
        }
    }
    faults
}

/// The gate-area-weighted centre of each matched device sits at the centre of the fixed outline:
/// that of its row where the device lies in one row and the rows have outlines of their own,
/// and that of the array otherwise.
pub fn centroid(cell: &Cell) -> Vec<String> {
    if !cell.matched {
        return Vec::new();
    }
    let mut sums: BTreeMap<&str, (i128, i128, i128, BTreeSet<usize>)> = BTreeMap::new();
    for finger in cell.fingers.iter().filter(|f| !f.is_dummy()) {
        let area = finger.gate.area() as i128;
        let (cx2, cy2) = finger.gate.centre2();
        let entry = sums.entry(&finger.device).or_default();
        entry.0 += area;
        entry.1 += area * cx2 as i128;
        entry.2 += area * cy2 as i128;
        entry.3.insert(finger.row);
    }
    let mut faults = Vec::new();
    for (device, (area, sx, sy, rows)) in sums {
        let own_row = if rows.len() == 1 { rows.first().and_then(|&r| cell.row_outlines.get(r)) } else { None };
        let Some(outline) = own_row.or(cell.outline.as_ref()) else {
            faults.push(format!("{}: matched device {device} with no fixed outline", cell.name));
            continue;
        };
        let (ox2, oy2) = outline.centre2();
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

/// Every run of diffusion in a matched row starts and ends in the required number of dummy fingers.
pub fn dummies(cell: &Cell) -> Vec<String> {
    if !cell.matched {
        return Vec::new();
    }
    let need = cell.dummies as usize;
    if need == 0 {
        return vec![format!("{}: matched rows with no dummies", cell.name)];
    }
    let mut runs: BTreeMap<(usize, usize), Vec<_>> = BTreeMap::new();
    for finger in &cell.fingers {
        runs.entry((finger.row, finger.segment)).or_default().push(finger);
    }
    let mut faults = Vec::new();
    for ((row, segment), mut fingers) in runs {
        fingers.sort_by_key(|f| f.gate.x0);
        let n = fingers.len();
        let ends = fingers.iter().take(need).chain(fingers.iter().skip(n.saturating_sub(need)));
        if n < 2 * need || ends.clone().any(|f| !f.is_dummy()) {
            faults.push(format!("{}: row {row} segment {segment} lacks {need} dummy fingers at each end", cell.name));
        }
    }
    faults
}

/// The diffusion that the gates of a row leave open. Gates that cross the whole diffusion
/// cut it into columns in one sorted pass; any other gate is subtracted as a rectangle.
fn source_and_drain(cell: &Cell, diff: &Rect) -> Vec<Rect> {
    let mut across: Vec<&Rect> = Vec::new();
    let mut partial: Vec<&Rect> = Vec::new();
    for gate in cell.fingers.iter().map(|f| &f.gate).filter(|g| g.overlaps(diff)) {
        if gate.y0 <= diff.y0 && gate.y1 >= diff.y1 {
            across.push(gate);
        } else {
            partial.push(gate);
        }
    }
    across.sort_by_key(|g| g.x0);
    let mut open = Vec::new();
    let mut x = diff.x0;
    for gate in across {
        if gate.x0 > x {
            open.push(Rect::new(x, diff.y0, gate.x0.min(diff.x1), diff.y1));
        }
        x = x.max(gate.x1);
    }
    if x < diff.x1 {
        open.push(Rect::new(x, diff.y0, diff.x1, diff.y1));
    }
    for gate in partial {
        open = open.iter().flat_map(|r| r.subtract(gate)).collect();
    }
    open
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
        // a cut that starts past the end of the span leaves only the span's own tail open
        if a >= to {
            break;
        }
        gap = gap.max(a - reach);
        reach = b;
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
                    .iter()
                    .filter(|r| {
                        let (a, b) = across(r);
                        if full {
                            a <= lo && b >= hi
                        } else {
                            a <= centre && b > centre
                        }
                    })
                    .map(|r| along(r))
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
    use super::{latchup, largest_gap, REACH_MARGIN};
    use crate::geom::{Cell, Cut, CutArray, Layer, Rect, RingSite};
    use crate::tech::LATCHUP_N;

    /// A cell with an n-diffusion from x = 1000 to `right`, and p-taps with one contact each at `taps` (x of the contact).
    fn tapped(right: i64, taps: &[i64], implant: bool) -> Cell {
        let mut cell = Cell::new("reach");
        cell.rings.push(RingSite { net: "b".into(), interior: Rect::new(-50_000, -50_000, 50_000, 50_000), width: 340 });
        let diff = Rect::new(1000, 0, right, 500);
        cell.rect(Layer::Diff, diff);
        cell.rect(Layer::Nsdm, diff.grow(125));
        for &x in taps {
            let tap = Rect::new(x - 85, 0, x + 255, 500);
            cell.rect(Layer::Tap, tap);
            if implant {
                cell.rect(Layer::Psdm, tap.grow(125));
            }
            cell.cut(CutArray { cut: Cut::Licon, size: 170, x0: x, y0: 100, cols: 1, rows: 1, pitch_x: 0, pitch_y: 0 });
        }
        cell
    }

    #[test]
    fn diffusion_at_the_edge_of_reach() {
        // the contact ends at x = 255, so the reach with its margin ends at 255 + 14915 - 100
        let edge = 255 + LATCHUP_N.value - REACH_MARGIN;
        assert!(latchup(&tapped(edge, &[85], true)).is_empty());
        let faults = latchup(&tapped(edge + 5, &[85], true));
        assert_eq!(faults.len(), 1, "{faults:?}");
        assert!(faults[0].contains("LU.2") && faults[0].contains(&format!("({edge}, 0) to ({}, 500)", edge + 5)), "{faults:?}");
    }

    #[test]
    fn a_near_tap_serves_in_either_order() {
        let far = 200_000;
        let right = 255 + LATCHUP_N.value - REACH_MARGIN;
        assert!(latchup(&tapped(right, &[85, far], true)).is_empty());
        assert!(latchup(&tapped(right, &[far, 85], true)).is_empty());
        assert_eq!(latchup(&tapped(right + 5, &[far, 85], true)).len(), 1);
        assert_eq!(latchup(&tapped(right + 5, &[85, far], true)).len(), 1);
    }

    #[test]
    fn a_tap_without_implant_or_contact_is_no_tap() {
        let right = 5000;
        assert_eq!(latchup(&tapped(right, &[85], false)).len(), 1);
        let mut cell = tapped(right, &[85], true);
        cell.cuts.clear();
        assert_eq!(latchup(&cell).len(), 1);
        assert_eq!(latchup(&tapped(right, &[], true)).len(), 1);
    }

    #[test]
    fn a_cell_without_a_ring_is_not_judged_alone() {
        let mut cell = tapped(5000, &[], true);
        cell.rings.clear();
        assert!(latchup(&cell).is_empty());
    }

    #[test]
    fn gaps() {
        assert_eq!(largest_gap(vec![(0, 10), (10, 20)], 0, 20), 0);
        assert_eq!(largest_gap(vec![(0, 10), (15, 20)], 0, 20), 5);
        assert_eq!(largest_gap(vec![(15, 20), (0, 10)], 0, 20), 5);
        assert_eq!(largest_gap(vec![(0, 10)], 0, 20), 10);
        assert_eq!(largest_gap(vec![], 0, 20), 20);
        assert_eq!(largest_gap(vec![(5, 20)], 0, 20), 5);
    }

    #[test]
    fn cut_past_the_end_of_the_span() {
        // the right side of mos_n_w19735_l1885_f37_m1_d3_double: last mcon ends at 24045,
        // the interior edge is at 24330 and the corner contact starts at 24415
        let span = (23600, 24330);
        let side = vec![(23515, 23685), (23875, 24045), (24415, 24585)];
        assert_eq!(largest_gap(side.clone(), span.0, span.1), 285);
        assert_eq!(largest_gap(side.into_iter().rev().collect(), span.0, span.1), 285);
        assert_eq!(largest_gap(vec![(0, 10), (25, 30)], 0, 20), 10);
        assert_eq!(largest_gap(vec![(25, 30), (0, 10)], 0, 20), 10);
        assert_eq!(largest_gap(vec![(0, 10), (20, 30)], 0, 20), 10);
        assert_eq!(largest_gap(vec![(0, 10), (19, 30)], 0, 20), 9);
        assert_eq!(largest_gap(vec![(30, 40)], 0, 20), 20);
    }

    #[test]
    fn cut_before_the_start_of_the_span() {
        assert_eq!(largest_gap(vec![(-30, -20), (5, 20)], 0, 20), 5);
        assert_eq!(largest_gap(vec![(5, 20), (-30, -20)], 0, 20), 5);
        assert_eq!(largest_gap(vec![(-10, 4), (6, 20)], 0, 20), 2);
    }
}
