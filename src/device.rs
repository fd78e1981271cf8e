//! The thick-oxide MOSFET row: fingers on one shared diffusion, with gate
//! contacts above it and source/drain straps below it, each brought to a
//! horizontal met2 track of its own net.

use crate::geom::{fit, snap_down, Cell, Cut, CutArray, Finger, Layer, Rect, DUMMY};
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

/// One finger of a row: its device and the nets of its gate and of the region to its right.
#[derive(Clone, Debug)]
pub struct RowFinger {
    pub device: String,
    pub gate: String,
}

#[derive(Clone, Debug)]
pub struct RowSpec {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    pub fingers: Vec<RowFinger>,
    /// nets of the source/drain regions, one more than the fingers
    pub regions: Vec<String>,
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
    pub diff: Rect,
    pub tracks: Vec<Track>,
}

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
    snap_up_grid(by_met1.max(by_diff))
}

fn snap_up_grid(v: i64) -> i64 {
    crate::geom::snap_up(v)
}

/// Lower edge of gate track `k`.
pub fn gate_track_y0(w: i64, k: usize) -> i64 {
    gate_contact_y0(w) - (LANDING - R.mcon_size.value) / 2 + TRACK_PITCH * k as i64
}

pub fn via(cell: &mut Cell, cx: i64, cy: i64) {
    let half = R.via_size.value / 2;
    let x0 = snap_down(cx - half);
    let y0 = snap_down(cy - half);
    cell.cut(CutArray { cut: Cut::Via, size: R.via_size.value, x0, y0, cols: 1, rows: 1, pitch_x: 0, pitch_y: 0 });
}

pub fn draw_row(spec: &RowSpec) -> Row {
    let n = spec.fingers.len() as i64;
    assert_eq!(spec.regions.len(), spec.fingers.len() + 1);
    let p = pitch(spec.l);
    let w = spec.w;
    let mut cell = Cell::new("row");
    let diff = Rect::new(0, 0, n * p + SD, w);
    cell.rect(Layer::Diff, diff);

    // implants
    let implant = match spec.polarity {
        Polarity::N => Layer::Nsdm,
        Polarity::P => Layer::Psdm,
    };
    cell.rect(implant, diff.grow(R.implant_enclosure.value));
    if spec.polarity == Polarity::N {
        cell.rect(Layer::Hvntm, diff.grow(R.hvntm_enclosure.value));
    }

    // source and drain columns
    let licon = R.licon_size.value;
    let mut sd_vias: Vec<Vec<i64>> = vec![Vec::new(); spec.sd_tracks.len()];
    let (licon_y, licon_rows) = fit((0, w), licon, LICON_PITCH, R.diff_licon_enclosure_one.value)
        .expect("finger narrower than one contact");
    let li_span = (-LI_PAST_DIFF, w + LI_PAST_DIFF);
    let (mcon_y, mcon_rows) = fit(li_span, R.mcon_size.value, MCON_PITCH, 0).expect("li strip shorter than one mcon");
    let mcon_top = mcon_y + MCON_PITCH * (mcon_rows as i64 - 1) + R.mcon_size.value;
    // one array each for the contacts of every source/drain region
    let regions = spec.regions.len() as u32;
    let cut_x0 = R.licon_gate_space.value;
    cell.cut(CutArray { cut: Cut::Licon, size: licon, x0: cut_x0, y0: licon_y, cols: regions, rows: licon_rows, pitch_x: p, pitch_y: LICON_PITCH });
    cell.cut(CutArray { cut: Cut::Mcon, size: R.mcon_size.value, x0: cut_x0, y0: mcon_y, cols: regions, rows: mcon_rows, pitch_x: p, pitch_y: MCON_PITCH });
    for (j, net) in spec.regions.iter().enumerate() {
        let x0 = j as i64 * p;
        let cut_x = x0 + R.licon_gate_space.value;
        cell.rect(Layer::Li, Rect::new(cut_x, li_span.0, cut_x + licon, li_span.1));
        let k = spec.sd_tracks.iter().position(|t| t == net).expect("region net without a track");
        let centre = x0 + SD / 2;
        let y0 = sd_track_y0(k);
        cell.rect(Layer::Met1, Rect::new(centre - LANDING / 2, y0, centre + LANDING / 2, mcon_top + R.met1_mcon_enclosure_adjacent.value));
        via(&mut cell, centre, y0 + LANDING / 2);
        sd_vias[k].push(centre);
    }

    // gates
    let contact_y = gate_contact_y0(w);
    let poly_top = contact_y + licon + R.poly_licon_enclosure_one.value;
    let mut gate_vias: Vec<Vec<i64>> = vec![Vec::new(); spec.gate_tracks.len()];
    let mut npc: Option<Rect> = None;
    let gate_cut_x0 = SD + snap_down((spec.l - licon) / 2);
    for cut in [Cut::Licon, Cut::Mcon] {
        cell.cut(CutArray { cut, size: licon, x0: gate_cut_x0, y0: contact_y, cols: n as u32, rows: 1, pitch_x: p, pitch_y: 0 });
    }
    for (i, finger) in spec.fingers.iter().enumerate() {
        let gx = SD + i as i64 * p;
        cell.rect(Layer::Poly, Rect::new(gx, -R.poly_endcap.value, gx + spec.l, poly_top));
        let cut_x = gx + snap_down((spec.l - licon) / 2);
        let cut = Rect::new(cut_x, contact_y, cut_x + licon, contact_y + licon);
        let pad_x = (LI_PAD - licon) / 2;
        cell.rect(Layer::Li, Rect::new(cut.x0 - pad_x, cut.y0 - R.li_licon_enclosure_one.value, cut.x1 + pad_x, cut.y1 + R.li_licon_enclosure_one.value));
        let around = R.npc_licon_enclosure.value;
        let bar = cut.grow(around);
        npc = Some(npc.map_or(bar, |b| b.union(&bar)));
        let k = spec.gate_tracks.iter().position(|t| *t == finger.gate).expect("gate net without a track");
        let centre = cut_x + licon / 2;
        let margin = (LANDING - licon) / 2;
        let y0 = gate_track_y0(w, k);
        cell.rect(Layer::Met1, Rect::new(centre - LANDING / 2, cut.y0 - margin, centre + LANDING / 2, y0 + LANDING));
        via(&mut cell, centre, y0 + LANDING / 2);
        gate_vias[k].push(centre);
        cell.fingers.push(Finger { device: finger.device.clone(), row: spec.row, gate: Rect::new(gx, 0, gx + spec.l, w) });
    }
    if let Some(bar) = npc {
        cell.rect(Layer::Npc, bar);
    }

    let mut tracks = Vec::new();
    for (k, net) in spec.sd_tracks.iter().enumerate() {
        tracks.push(track_rect(net, &sd_vias[k], sd_track_y0(k)));
    }
    for (k, net) in spec.gate_tracks.iter().enumerate() {
        tracks.push(track_rect(net, &gate_vias[k], gate_track_y0(w, k)));
    }
    Row { cell, diff, tracks }
}

/// Fingers and regions of a plain device: sources and drains alternate, dummies repeat the end net.
pub fn plain_row(polarity: Polarity, w: i64, l: i64, fingers: u32, dummies: u32) -> RowSpec {
    let mut row_fingers = Vec::new();
    let mut regions = Vec::new();
    let dummy = RowFinger { device: DUMMY.into(), gate: "b".into() };
    for _ in 0..dummies {
        row_fingers.push(dummy.clone());
        regions.push("s".to_string());
    }
    for i in 0..fingers {
        regions.push(if i % 2 == 0 { "s" } else { "d" }.to_string());
        row_fingers.push(RowFinger { device: "m".into(), gate: "g".into() });
    }
    let end = if fingers.is_multiple_of(2) { "s" } else { "d" };
    regions.push(end.to_string());
    for _ in 0..dummies {
        row_fingers.push(dummy.clone());
        regions.push(end.to_string());
    }
    let mut gate_tracks = vec!["g".to_string()];
    if dummies > 0 {
        gate_tracks.push("b".into());
    }
    RowSpec {
        polarity,
        w,
        l,
        fingers: row_fingers,
        regions,
        sd_tracks: vec!["d".into(), "s".into()],
        gate_tracks,
        row: 0,
    }
}
