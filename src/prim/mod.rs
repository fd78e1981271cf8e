//! Primitives, and the enclosure that every MOS cell shares: ring, well and thick-oxide marker.

pub mod arrange;
pub mod cascode_stack;
pub mod cascoded_mirror;
pub mod diff_pair;
pub mod mos;
pub mod guard_ring;
mod two_row;

use crate::device::{via, Polarity, Track, LANDING, SD, STRIP_GAP};
use crate::geom::{bbox, snap_down, Cell, Layer, Rect};
use crate::tech::MV;
use guard_ring::{Ring, Tap, DOUBLE_GAP, WIDTH};

/// Tap strips inside a ring: one in each break between segments, and one between the two rows of an array.
#[derive(Clone, Debug, Default)]
pub struct Strips {
    /// breaks that cross the whole interior
    pub breaks: Vec<(i64, i64)>,
    /// y of the centre line of the strip between rows
    pub between_rows: Option<i64>,
    /// breaks of the lower row only, whose strips run from the ring up to the strip between rows
    pub lower_breaks: Vec<(i64, i64)>,
}

/// Space from everything a row draws (implants included) to the inner edge of its ring.
pub const RING_MARGIN: i64 = 300;

/// Check that a ring suits the device polarity.
pub fn check_ring(polarity: Polarity, ring: Ring) -> crate::Result<()> {
    let fits = match (polarity, ring) {
        (_, Ring::None | Ring::Double) => true,
        (Polarity::N, Ring::PTap) | (Polarity::P, Ring::NTap) => true,
        _ => false,
    };
    if fits {
        Ok(())
    } else {
        let need = match polarity {
            Polarity::N => "PTap or Double, which ties the p-substrate body",
            Polarity::P => "NTap or Double, which ties the n-well body",
        };
        Err(crate::Error::param("ring", format!("{ring:?}"), need, "nwell.4"))
    }
}

/// Surround the rows of `cell` with its ring, symmetric about the doubled centre (cx2, cy2),
/// draw the tap strips inside it, and bring the body tracks onto the ring.
/// Returns the ring interior where there is a ring.
pub fn enclose(cell: &mut Cell, polarity: Polarity, ring: Ring, centre2: (i64, i64), body_tracks: Vec<Track>, strips: &Strips) -> Option<Rect> {
    let mut core = cell.bbox();
    for track in &body_tracks {
        core = core.union(&track.rect);
    }
    let (cx2, cy2) = centre2;
    let half2_x = (cx2 - 2 * core.x0).max(2 * core.x1 - cx2);
    let half2_y = (cy2 - 2 * core.y0).max(2 * core.y1 - cy2);
    let x0 = snap_down((cx2 - half2_x).div_euclid(2) - RING_MARGIN);
    let y0 = snap_down((cy2 - half2_y).div_euclid(2) - RING_MARGIN);
    let interior = Rect::new(x0, y0, cx2 - x0, cy2 - y0);

    let body_tap = match polarity {
        Polarity::N => Tap::P,
        Polarity::P => Tap::N,
    };
    let guard_tap = match body_tap {
        Tap::P => Tap::N,
        Tap::N => Tap::P,
    };
    if ring != Ring::None {
        guard_ring::draw(cell, body_tap, interior, "b");
    }
    if ring == Ring::Double {
        guard_ring::draw(cell, guard_tap, interior.grow(WIDTH + DOUBLE_GAP), "guard");
    }
    if ring != Ring::None {
        let mut columns: Vec<Rect> =
            strips.breaks.iter().map(|&(x0, x1)| Rect::new(x0 + STRIP_GAP, interior.y0, x1 - STRIP_GAP, interior.y1)).collect();
        if let Some(cy) = strips.between_rows {
            let lower = strips.lower_breaks.iter().map(|&(x0, x1)| Rect::new(x0 + STRIP_GAP, interior.y0, x1 - STRIP_GAP, cy - WIDTH / 2));
            columns.extend(lower);
        }
        for band in &columns {
            guard_ring::strip(cell, body_tap, *band, &[]);
        }
        if let Some(cy) = strips.between_rows {
            let band = Rect::new(interior.x0, cy - WIDTH / 2, interior.x1, cy + WIDTH / 2);
            guard_ring::strip(cell, body_tap, band, &columns);
        }
    }
    if polarity == Polarity::P {
        let body = if ring == Ring::None { core } else { interior.grow(WIDTH) };
        cell.rect(Layer::Nwell, body.grow(MV.nwell_ntap_enclosure.value));
    }

    for track in body_tracks {
        let rect = if ring == Ring::None {
            track.rect
        } else {
            let left = interior.x0 - WIDTH / 2;
            let right = interior.x1 + WIDTH / 2;
            let cy = track.rect.y0 + LANDING / 2;
            via(cell, left, cy);
            via(cell, right, cy);
            Rect::new(left - LANDING / 2, track.rect.y0, right + LANDING / 2, track.rect.y1)
        };
        cell.rect(Layer::Met2, rect);
        cell.pin(&track.net, Layer::Met2, rect);
    }
    (ring != Ring::None).then_some(interior)
}

/// The widest width on the grid from `least` up to `given` at which `reaches` holds, or None.
pub fn widest(least: i64, given: i64, reaches: impl Fn(i64) -> bool) -> Option<i64> {
    if !reaches(least) {
        return None;
    }
    let (mut fits, mut fails) = (least, given);
    while fails - fits > crate::tech::GRID {
        let middle = snap_down((fits + fails) / 2);
        if reaches(middle) {
            fits = middle;
        } else {
            fails = middle;
        }
    }
    Some(fits)
}

/// Space from the metal of a row to the centre line of its nearest strap column.
pub const STRAP_INSET: i64 = MV.met1_space.value + LANDING / 2;

/// The x span of the metal that a row draws over its diffusion: the landings of its end regions.
pub fn row_metal(diff: Rect) -> (i64, i64) {
    (diff.x0 + SD / 2 - LANDING / 2, diff.x1 - SD / 2 + LANDING / 2)
}

/// Join every track of `net` by a met1 column at `x`, each track drawn out to the column and joined by a via.
pub fn strap(cell: &mut Cell, tracks: &mut [Track], net: &str, x: i64) {
    let mut spans = Vec::new();
    for track in tracks.iter_mut().filter(|t| t.net == net) {
        let r = track.rect;
        track.rect = Rect::new(r.x0.min(x - LANDING / 2), r.y0, r.x1.max(x + LANDING / 2), r.y1);
        via(cell, x, r.y0 + LANDING / 2);
        spans.push(r);
    }
    let span = bbox(spans.iter()).expect("strap with no tracks");
    cell.rect(Layer::Met1, Rect::new(x - LANDING / 2, span.y0, x + LANDING / 2, span.y1));
}

/// Lay a track on met2 with its pin.
pub fn lay_track(cell: &mut Cell, track: &Track) {
    cell.rect(Layer::Met2, track.rect);
    cell.pin(&track.net, Layer::Met2, track.rect);
}

/// Thick-oxide marker over everything, then move the cell to the origin.
pub fn finish(cell: &mut Cell) {
    let active = bbox(
        cell.shapes
            .iter()
            .filter(|s| matches!(s.layer, Layer::Diff | Layer::Tap | Layer::Nwell))
            .map(|s| &s.rect),
    )
    .expect("cell with no diffusion");
    cell.rect(Layer::Hvi, active.grow(MV.hvi_enclosure.value));
    let outline = cell.bbox();
    cell.transform(-outline.x0, -outline.y0, false);
}
