//! The thick-oxide MOSFET row: fingers on runs of shared diffusion, with gate
//! contacts above them and source/drain straps below them, each brought to a
//! horizontal met2 track of its own net. The metal of a finger is drawn once
//! and placed along the row by reference.

use crate::geom::{bbox, fit, runs, snap_down, snap_up, Cell, Cut, CutArray, Finger, Layer, Placement, Rect, Shape, Unit, DUMMY};
use std::sync::Arc;
use crate::tech::{Rules, MV};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => "sky130_fd_pr__nfet_g5v0d10v5",
            Polarity::P => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }

    pub fn letter(self) -> &'static str {
        match self {
            Polarity::N => "n",
            Polarity::P => "p",
        }
    }
}

const R: Rules = MV;

/// Width of a source/drain region between two gates: one contact and its gate spacing each side.
pub const SD: i64 = R.licon_size.value + 2 * R.licon_gate_space.value;
/// Width of a via landing on met1 or met2, so that via.5a and m2.5 hold on two sides.
pub const LANDING: i64 = R.via_size.value + 2 * R.met1_via_enclosure_adjacent.value;
/// Track pitch on met2.
pub const TRACK_PITCH: i64 = LANDING + R.met2_space.value;
/// Gap between the diffusion and the first source/drain track.
pub const SD_TRACK_GAP: i64 = 100;

const LI_PAD: i64 = R.li_width.value + 2 * 20;
const MCON_PITCH: i64 = R.mcon_size.value + R.mcon_space.value;
const LICON_PITCH: i64 = R.licon_size.value + R.licon_space.value;
/// Extension of a source/drain li strip past the diffusion, which keeps li.5 at the end contacts.
const LI_PAST_DIFF: i64 = R.li_licon_enclosure_one.value - R.diff_licon_enclosure_one.value;

/// One finger of a row: its device and the net of its gate.
#[derive(Clone, Debug)]
pub struct RowFinger {
    pub device: String,
    pub gate: String,
}

/// A run of fingers on one diffusion, with the nets of its source/drain regions, one more than the fingers.
#[derive(Clone, Debug, Default)]
pub struct Segment {
    pub fingers: Vec<RowFinger>,
    pub regions: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct RowSpec {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    /// runs of diffusion from left to right, with a tap strip in the break between two
    pub segments: Vec<Segment>,
    /// met2 tracks below the row, nearest first
    pub sd_tracks: Vec<String>,
    /// met2 tracks above the row, nearest first
    pub gate_tracks: Vec<String>,
    pub row: usize,
}

#[derive(Clone, Debug)]
pub struct Track {
    pub net: String,
    pub rect: Rect,
}

/// A drawn row in its own coordinates: diffusion from y = 0 to y = w, from x = 0.
pub struct Row {
    pub cell: Cell,
    pub diffs: Vec<Rect>,
    /// x spans between segments, each kept for one tap strip
    pub breaks: Vec<(i64, i64)>,
    pub tracks: Vec<Track>,
}

impl Row {
    pub fn diff(&self) -> Rect {
        bbox(self.diffs.iter()).expect("row with no diffusion")
    }
}

/// Space from a segment's diffusion to a tap strip: the hvntm edge plus the margin that a ring keeps.
pub const STRIP_GAP: i64 = R.hvntm_enclosure.value + crate::prim::RING_MARGIN;
/// Width of the break between two segments.
pub const BREAK: i64 = 2 * STRIP_GAP + crate::prim::guard_ring::WIDTH;

pub fn pitch(l: i64) -> i64 {
    l + SD
}

fn track_rect(net: &str, xs: &[i64], y0: i64) -> Track {
    let x0 = xs.iter().min().expect("track with no via") - LANDING / 2;
    let x1 = xs.iter().max().expect("track with no via") + LANDING / 2;
    Track { net: net.to_string(), rect: Rect::new(x0, y0, x1, y0 + LANDING) }
}

/// Lower edge of source/drain track `k`.
pub fn sd_track_y0(k: usize) -> i64 {
    -SD_TRACK_GAP - LANDING - TRACK_PITCH * k as i64
}

/// Lower edge of the contact stack on each gate, above the diffusion.
pub fn gate_contact_y0(w: i64) -> i64 {
    // the gate met1 must clear the source/drain met1 tops by m1.2
    let sd_met1_top = w + LI_PAST_DIFF + R.met1_mcon_enclosure_adjacent.value;
    let by_met1 = sd_met1_top + R.met1_space.value + (LANDING - R.mcon_size.value) / 2;
    let by_diff = w + R.poly_licon_pdiff_space.value.max(R.poly_licon_ndiff_space.value);
    snap_up(by_met1.max(by_diff))
}

/// Lower edge of gate track `k`.
pub fn gate_track_y0(w: i64, k: usize) -> i64 {
    gate_contact_y0(w) - (LANDING - R.mcon_size.value) / 2 + TRACK_PITCH * k as i64
}

fn via_cut(cx: i64, cy: i64) -> CutArray {
    let half = R.via_size.value / 2;
    let x0 = snap_down(cx - half);
    let y0 = snap_down(cy - half);
    CutArray { cut: Cut::Via, size: R.via_size.value, x0, y0, cols: 1, rows: 1, pitch_x: 0, pitch_y: 0 }
}

pub fn via(cell: &mut Cell, cx: i64, cy: i64) {
    cell.cut(via_cut(cx, cy));
}

fn shape(layer: Layer, rect: Rect) -> Shape {
    Shape { layer, rect }
}

/// Lower edge and count of the mcon column on the li strip of a source/drain region.
fn mcon_column(w: i64) -> (i64, u32) {
    fit((-LI_PAST_DIFF, w + LI_PAST_DIFF), R.mcon_size.value, MCON_PITCH, 0).expect("li strip shorter than one mcon")
}

/// Top of the mcon column of a source/drain region.
fn mcon_top(w: i64) -> i64 {
    let (mcon_y, mcon_rows) = mcon_column(w);
    mcon_y + MCON_PITCH * (mcon_rows as i64 - 1) + R.mcon_size.value
}

/// One gate finger from x = 0: poly, the li pad of its contact, and met1 and via up to gate track `k`.
pub fn gate_unit(l: i64, w: i64, k: usize) -> Unit {
    let licon = R.licon_size.value;
    let contact_y = gate_contact_y0(w);
    let poly_top = contact_y + licon + R.poly_licon_enclosure_one.value;
    let cut_x = snap_down((l - licon) / 2);
    let pad_x = (LI_PAD - licon) / 2;
    let centre = cut_x + licon / 2;
    let margin = (LANDING - licon) / 2;
    let track_y = gate_track_y0(w, k);
    let enclosure = R.li_licon_enclosure_one.value;
    Unit {
        name: format!("kagstack_gate_l{l}_w{w}_t{k}"),
        shapes: vec![
            shape(Layer::Poly, Rect::new(0, -R.poly_endcap.value, l, poly_top)),
            shape(Layer::Li, Rect::new(cut_x - pad_x, contact_y - enclosure, cut_x + licon + pad_x, contact_y + licon + enclosure)),
            shape(Layer::Met1, Rect::new(centre - LANDING / 2, contact_y - margin, centre + LANDING / 2, track_y + LANDING)),
        ],
        cuts: vec![via_cut(centre, track_y + LANDING / 2)],
    }
}

/// One source/drain region from x = 0: its li strip, and met1 and via down to track `k`.
pub fn region_unit(w: i64, k: usize) -> Unit {
    let cut_x = R.licon_gate_space.value;
    let centre = SD / 2;
    let y0 = sd_track_y0(k);
    Unit {
        name: format!("kagstack_sd_w{w}_t{k}"),
        shapes: vec![
            shape(Layer::Li, Rect::new(cut_x, -LI_PAST_DIFF, cut_x + R.licon_size.value, w + LI_PAST_DIFF)),
            shape(Layer::Met1, Rect::new(centre - LANDING / 2, y0, centre + LANDING / 2, mcon_top(w) + R.met1_mcon_enclosure_adjacent.value)),
        ],
        cuts: vec![via_cut(centre, y0 + LANDING / 2)],
    }
}

fn track_of(tracks: &[String], net: &str) -> usize {
    tracks.iter().position(|t| t == net).unwrap_or_else(|| panic!("net {net} without a track"))
}

pub fn draw_row(spec: &RowSpec) -> Row {
    let p = pitch(spec.l);
    let w = spec.w;
    let licon = R.licon_size.value;
    let mut cell = Cell::new("row");
    let implant = match spec.polarity {
        Polarity::N => Layer::Nsdm,
        Polarity::P => Layer::Psdm,
    };
    let (licon_y, licon_rows) = fit((0, w), licon, LICON_PITCH, R.diff_licon_enclosure_one.value).expect("finger narrower than one contact");
    let (mcon_y, mcon_rows) = mcon_column(w);
    let contact_y = gate_contact_y0(w);
    let gate_cut = snap_down((spec.l - licon) / 2);
    let gate_units: Vec<Arc<Unit>> = (0..spec.gate_tracks.len()).map(|k| Arc::new(gate_unit(spec.l, w, k))).collect();
    let region_units: Vec<Arc<Unit>> = (0..spec.sd_tracks.len()).map(|k| Arc::new(region_unit(w, k))).collect();
    let mut sd_vias: Vec<Vec<i64>> = vec![Vec::new(); spec.sd_tracks.len()];
    let mut gate_vias: Vec<Vec<i64>> = vec![Vec::new(); spec.gate_tracks.len()];
    let mut diffs = Vec::new();
    let mut breaks = Vec::new();
    let mut x = 0;

    for (index, segment) in spec.segments.iter().enumerate() {
        assert_eq!(segment.regions.len(), segment.fingers.len() + 1);
        if index > 0 {
            breaks.push((x, x + BREAK));
            x += BREAK;
        }
        let n = segment.fingers.len() as i64;
        let diff = Rect::new(x, 0, x + n * p + SD, w);
        cell.rect(Layer::Diff, diff);
        cell.rect(implant, diff.grow(R.implant_enclosure.value));
        if spec.polarity == Polarity::N {
            cell.rect(Layer::Hvntm, diff.grow(R.hvntm_enclosure.value));
        }
        diffs.push(diff);

        // source and drain regions
        let regions = segment.regions.len() as u32;
        let cut_x0 = x + R.licon_gate_space.value;
        cell.cut(CutArray { cut: Cut::Licon, size: licon, x0: cut_x0, y0: licon_y, cols: regions, rows: licon_rows, pitch_x: p, pitch_y: LICON_PITCH });
        cell.cut(CutArray { cut: Cut::Mcon, size: R.mcon_size.value, x0: cut_x0, y0: mcon_y, cols: regions, rows: mcon_rows, pitch_x: p, pitch_y: MCON_PITCH });
        let keys: Vec<usize> = segment.regions.iter().map(|net| track_of(&spec.sd_tracks, net)).collect();
        for (j, &k) in keys.iter().enumerate() {
            sd_vias[k].push(x + j as i64 * p + SD / 2);
        }
        for (k, start, step, count) in runs(&keys) {
            let unit = region_units[k].clone();
            cell.place(Placement { unit, x0: x + start as i64 * p, y0: 0, cols: count as u32, pitch: step as i64 * p, mirrored: false });
        }

        // gates
        let first = x + SD;
        for cut in [Cut::Licon, Cut::Mcon] {
            cell.cut(CutArray { cut, size: licon, x0: first + gate_cut, y0: contact_y, cols: n as u32, rows: 1, pitch_x: p, pitch_y: 0 });
        }
        let around = R.npc_licon_enclosure.value;
        let last_cut = first + (n - 1) * p + gate_cut;
        cell.rect(Layer::Npc, Rect::new(first + gate_cut - around, contact_y - around, last_cut + licon + around, contact_y + licon + around));
        let keys: Vec<usize> = segment.fingers.iter().map(|f| track_of(&spec.gate_tracks, &f.gate)).collect();
        for (i, finger) in segment.fingers.iter().enumerate() {
            let gx = first + i as i64 * p;
            gate_vias[keys[i]].push(gx + gate_cut + licon / 2);
            cell.fingers.push(Finger { device: finger.device.clone(), row: spec.row, segment: index, gate: Rect::new(gx, 0, gx + spec.l, w) });
        }
        for (k, start, step, count) in runs(&keys) {
            let unit = gate_units[k].clone();
            cell.place(Placement { unit, x0: first + start as i64 * p, y0: 0, cols: count as u32, pitch: step as i64 * p, mirrored: false });
        }
        x = diff.x1;
    }

    let mut tracks = Vec::new();
    for (k, net) in spec.sd_tracks.iter().enumerate() {
        tracks.push(track_rect(net, &sd_vias[k], sd_track_y0(k)));
    }
    for (k, net) in spec.gate_tracks.iter().enumerate() {
        tracks.push(track_rect(net, &gate_vias[k], gate_track_y0(w, k)));
    }
    Row { cell, diffs, breaks, tracks }
}

/// Sizes of `parts` segments that add up to `total`, as even as possible.
pub fn even_split(total: usize, parts: usize) -> Vec<usize> {
    (0..parts).map(|i| total / parts + usize::from(i < total % parts)).collect()
}

/// Sizes of `parts` segments that add up to `total` and read the same from both ends, or None.
pub fn mirrored_split(total: usize, parts: usize) -> Option<Vec<usize>> {
    if parts == 0 || total < parts || (parts % 2 == 0 && total % 2 == 1) {
        return None;
    }
    let mut sizes = vec![total / parts; parts];
    let mut rest = total % parts;
    if rest % 2 == 1 {
        sizes[parts / 2] += 1;
        rest -= 1;
    }
    for i in 0..rest / 2 {
        sizes[i] += 1;
        sizes[parts - 1 - i] += 1;
    }
    Some(sizes)
}

/// Fingers and regions of a plain device in `segments` runs: sources and drains alternate, dummies repeat the end net.
pub fn plain_row(polarity: Polarity, w: i64, l: i64, fingers: u32, dummies: u32, segments: usize) -> RowSpec {
    let dummy = RowFinger { device: DUMMY.into(), gate: "b".into() };
    let mut runs = Vec::new();
    for count in even_split(fingers as usize, segments) {
        let mut segment = Segment::default();
        for _ in 0..dummies {
            segment.fingers.push(dummy.clone());
            segment.regions.push("s".to_string());
        }
        for i in 0..count {
            segment.regions.push(if i % 2 == 0 { "s" } else { "d" }.to_string());
            segment.fingers.push(RowFinger { device: "m".into(), gate: "g".into() });
        }
        let end = if count % 2 == 0 { "s" } else { "d" };
        segment.regions.push(end.to_string());
        for _ in 0..dummies {
            segment.fingers.push(dummy.clone());
            segment.regions.push(end.to_string());
        }
        runs.push(segment);
    }
    let mut gate_tracks = vec!["g".to_string()];
    if dummies > 0 {
        gate_tracks.push("b".into());
    }
    RowSpec {
        polarity,
        w,
        l,
        segments: runs,
        sd_tracks: vec!["d".into(), "s".into()],
        gate_tracks,
        row: 0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn splits() {
        assert_eq!(even_split(7, 3), vec![3, 2, 2]);
        assert_eq!(even_split(6, 1), vec![6]);
        assert_eq!(mirrored_split(7, 3), Some(vec![2, 3, 2]));
        assert_eq!(mirrored_split(8, 3), Some(vec![3, 2, 3]));
        assert_eq!(mirrored_split(10, 4), Some(vec![3, 2, 2, 3]));
        assert_eq!(mirrored_split(8, 2), Some(vec![4, 4]));
        assert_eq!(mirrored_split(7, 2), None);
        assert_eq!(mirrored_split(2, 3), None);
        assert_eq!(mirrored_split(5, 0), None);
        for total in 1..40 {
            for parts in 1..=total {
                if let Some(sizes) = mirrored_split(total, parts) {
                    assert_eq!(sizes.iter().sum::<usize>(), total);
                    assert!(sizes.iter().all(|&s| s >= 1));
                    assert!(sizes.iter().eq(sizes.iter().rev()), "{sizes:?}");
                    assert!(sizes.iter().max().unwrap() - sizes.iter().min().unwrap() <= 1, "{sizes:?}");
                }
            }
        }
    }

    #[test]
    fn a_break_holds_a_strip_clear_of_the_row() {
        // the strip keeps the ring's margin from hvntm, which stands furthest out of the row's layers
        assert_eq!(BREAK, 2 * 485 + 340);
        assert!(STRIP_GAP - R.hvntm_enclosure.value >= crate::prim::RING_MARGIN);
        assert!(STRIP_GAP >= R.ndiff_ptap_space.value);
    }
}
