//! Matched devices over their cascodes, in two rows inside one ring. The upper row holds the devices
//! that share the source, each in units of two fingers around its own drain, placed so that every
//! centroid falls on the row centre. The lower row, mirrored below it, holds the cascodes. A cascode's
//! source is the drain of its device, so no two cascodes can share diffusion, and each sits in runs of
//! its own: the centre run whole, every other cascode split into two equal runs mirrored about it.

use super::arrange::{arrange, Spread};
use super::guard_ring::{Ring, WIDTH};
use super::mos::dummy;
use super::Strips;
use crate::check;
use crate::device::{draw_row, sd_track_y0, Polarity, RowFinger, RowSpec, Segment, Track, TRACK_PITCH};
use crate::geom::{snap_down, Cell, Device, Layer, Rect, DUMMY};
use crate::tech::{LATCHUP_N, LATCHUP_P, MV};
use crate::{check_mos_size, Error, Result};

/// One matched device and its cascode.
#[derive(Clone, Debug)]
pub struct Branch {
    /// finger label and netlist name of the device; the cascode adds C
    pub device: String,
    /// drain of the device and source of its cascode
    pub mid: String,
    /// drain of the cascode
    pub top: String,
    pub cascode_gate: String,
    pub fingers: u32,
    pub cascode_fingers: u32,
}

#[derive(Clone, Debug)]
pub struct TwoRow {
    pub name: String,
    pub ports: Vec<String>,
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    pub cascode_w: i64,
    pub cascode_l: i64,
    /// gate of every device of the upper row
    pub gate: String,
    pub branches: Vec<Branch>,
    pub spread: Spread,
    pub dummies: u32,
    pub ring: Ring,
}

/// Gap between the lowest track of the upper row and the strip between rows, and between the strip and the lower row's tracks.
const STRIP_CLEARANCE: i64 = MV.met2_space.value;

impl TwoRow {
    pub fn validate(&self) -> Result<()> {
        self.checked().map(|_| ())
    }

    /// The sizes checked, and the arrangement of both rows.
    fn checked(&self) -> Result<(Vec<Option<usize>>, Vec<(usize, usize)>)> {
        check_mos_size(self.w, self.l, 1, 1)?;
        check_mos_size(self.cascode_w, self.cascode_l, 1, 1).map_err(|e| rename(e, "cascode_"))?;
        if self.dummies == 0 {
            return Err(Error::param("dummies", 0, "at least 1 at each end of a matched row", "kagstack"));
        }
        super::check_ring(self.polarity, self.ring)?;
        for branch in &self.branches {
            for (param, count) in [("fingers", branch.fingers), ("cascode_fingers", branch.cascode_fingers)] {
                if count == 0 || count % 2 == 1 {
                    return Err(Error::param(
                        param,
                        count,
                        "an even count of at least 2, because each device is drawn in units of two fingers around its own drain",
                        "kagstack",
                    ));
                }
            }
        }
        Ok((self.units()?, self.groups()?))
    }

    /// Units of the upper row from left to right: the branch of each, or a dummy unit.
    fn units(&self) -> Result<Vec<Option<usize>>> {
        let counts: Vec<usize> = self.branches.iter().map(|b| b.fingers as usize / 2).collect();
        arrange(&counts, self.spread).ok_or_else(|| {
            let list: Vec<String> = self.branches.iter().map(|b| b.fingers.to_string()).collect();
            Error::param(
                "fingers",
                list.join("-"),
                "counts whose units of two fingers can be placed with every centroid on the row centre: \
                 a device of one unit must be the only one with an odd count of units, or take the centre beside \
                 devices of even counts, and devices with odd counts of three or more units go in twos",
                "kagstack",
            )
        })
    }

    /// Runs of the lower row from left to right: the branch of each and its count of units.
    fn groups(&self) -> Result<Vec<(usize, usize)>> {
        let units: Vec<usize> = self.branches.iter().map(|b| b.cascode_fingers as usize / 2).collect();
        let odd: Vec<usize> = (0..units.len()).filter(|&i| units[i] % 2 == 1).collect();
        if odd.len() > 1 {
            let list: Vec<String> = self.branches.iter().map(|b| b.cascode_fingers.to_string()).collect();
            return Err(Error::param(
                "cascode_fingers",
                list.join("-"),
                "at most one cascode with an odd count of units of two fingers, because every other cascode is split \
                 into two equal runs about the centre one",
                "kagstack",
            ));
        }
        let centre = odd.first().copied().unwrap_or(0);
        let outer: Vec<usize> = (0..units.len()).filter(|&i| i != centre).collect();
        let mut groups: Vec<(usize, usize)> = outer.iter().rev().map(|&i| (i, units[i] / 2)).collect();
        groups.push((centre, units[centre]));
        groups.extend(outer.iter().map(|&i| (i, units[i] / 2)));
        Ok(groups)
    }

    fn upper_spec(&self, units: &[Option<usize>]) -> RowSpec {
        let dummy = RowFinger { device: DUMMY.into(), gate: "b".into() };
        let mut segment = Segment::default();
        for _ in 0..self.dummies {
            segment.fingers.push(dummy.clone());
            segment.regions.push("s".into());
        }
        segment.regions.push("s".into());
        for unit in units {
            let (finger, drain) = match unit {
                Some(i) => {
                    let branch = &self.branches[*i];
                    (RowFinger { device: branch.device.clone(), gate: self.gate.clone() }, branch.mid.clone())
                }
                None => (dummy.clone(), "s".to_string()),
            };
            segment.fingers.push(finger.clone());
            segment.regions.push(drain);
            segment.fingers.push(finger);
            segment.regions.push("s".into());
        }
        for _ in 0..self.dummies {
            segment.fingers.push(dummy.clone());
            segment.regions.push("s".into());
        }
        let mut sd_tracks: Vec<String> = self.branches.iter().map(|b| b.mid.clone()).collect();
        sd_tracks.push("s".into());
        RowSpec {
            polarity: self.polarity,
            w: self.w,
            l: self.l,
            segments: vec![segment],
            sd_tracks,
            gate_tracks: vec![self.gate.clone(), "b".into()],
            row: 0,
        }
    }

    fn lower_spec(&self, groups: &[(usize, usize)]) -> RowSpec {
        let dummy = RowFinger { device: DUMMY.into(), gate: "b".into() };
        let mut segments = Vec::new();
        for &(i, units) in groups {
            let branch = &self.branches[i];
            let finger = RowFinger { device: cascode(&branch.device), gate: branch.cascode_gate.clone() };
            let mut segment = Segment::default();
            for _ in 0..self.dummies {
                segment.fingers.push(dummy.clone());
                segment.regions.push(branch.top.clone());
            }
            segment.regions.push(branch.top.clone());
            for _ in 0..units {
                segment.fingers.push(finger.clone());
                segment.regions.push(branch.mid.clone());
                segment.fingers.push(finger.clone());
                segment.regions.push(branch.top.clone());
            }
            for _ in 0..self.dummies {
                segment.fingers.push(dummy.clone());
                segment.regions.push(branch.top.clone());
            }
            segments.push(segment);
        }
        let mut sd_tracks: Vec<String> = self.branches.iter().map(|b| b.mid.clone()).collect();
        sd_tracks.extend(self.branches.iter().map(|b| b.top.clone()));
        let mut gate_tracks: Vec<String> = Vec::new();
        for branch in &self.branches {
            if !gate_tracks.contains(&branch.cascode_gate) {
                gate_tracks.push(branch.cascode_gate.clone());
            }
        }
        gate_tracks.push("b".into());
        RowSpec {
            polarity: self.polarity,
            w: self.cascode_w,
            l: self.cascode_l,
            segments,
            sd_tracks,
            gate_tracks,
            row: 1,
        }
    }

    pub fn build(&self) -> Result<Cell> {
        let (units, groups) = self.checked()?;
        let cell = self.draw(&units, &groups);
        if check::latchup(&cell).is_empty() {
            return Ok(cell);
        }

        // each row is judged with the other at the least width, the upper first
        let least = crate::tech::MODEL_W_MIN.value;
        let reaches = |w: i64, cascode_w: i64| check::latchup(&TwoRow { w, cascode_w, ..self.clone() }.draw(&units, &groups)).is_empty();
        let (param, value, widest) = if !reaches(self.w, least) {
            ("w", self.w, super::widest(least, self.w, |w| reaches(w, least)))
        } else {
            ("cascode_w", self.cascode_w, super::widest(least, self.cascode_w, |cascode_w| reaches(least, cascode_w)))
        };
        let rule = match self.polarity {
            Polarity::N => LATCHUP_N,
            Polarity::P => LATCHUP_P,
        };
        let limit = match widest {
            Some(widest) => format!(
                "at most {widest} nm, so that every source and drain lies within {} nm of a tap, the ring and the strip \
                 between the rows being the only taps along a row",
                rule.value
            ),
            None => format!("a width at which every source and drain lies within {} nm of a tap", rule.value),
        };
        Err(Error::param(param, value, &limit, rule.name))
    }

    pub fn draw(&self, units: &[Option<usize>], groups: &[(usize, usize)]) -> Cell {
        let mut cell = Cell::new(self.name.clone());
        cell.ports = self.ports.clone();
        cell.dummies = self.dummies;
        cell.matched = true;

        let upper_spec = self.upper_spec(units);
        let lower_spec = self.lower_spec(groups);
        let upper = draw_row(&upper_spec);
        let mut lower = draw_row(&lower_spec);

        // the lower row hangs mirrored below the strip between the rows, its centre on the upper row's
        let upper_box = upper.diff();
        let lower_box = lower.diff();
        let dx = snap_down((upper_box.width() - lower_box.width()).div_euclid(2));
        let upper_low = sd_track_y0(upper_spec.sd_tracks.len() - 1);
        let strip_y = upper_low - STRIP_CLEARANCE - WIDTH / 2;
        let lower_low = sd_track_y0(lower_spec.sd_tracks.len() - 1);
        let dy = strip_y - WIDTH / 2 - STRIP_CLEARANCE + lower_low;
        let map = |r: &Rect| r.mirror_y().translate(dx, dy);
        lower.cell.transform(dx, dy, true);
        let lower_box = map(&lower_box);
        let lower_breaks: Vec<(i64, i64)> = lower.breaks.iter().map(|&(x0, x1)| (x0 + dx, x1 + dx)).collect();

        let mut tracks: Vec<Track> = upper.tracks.clone();
        tracks.extend(lower.tracks.iter().map(|t| Track { net: t.net.clone(), rect: map(&t.rect) }));
        cell.absorb(upper.cell);
        cell.absorb(lower.cell);

        // nets with a track in both rows are joined by met1 columns, alternately left and right
        let (upper_left, upper_right) = super::row_metal(upper_box);
        let (lower_left, lower_right) = super::row_metal(lower_box);
        let (left, right) = (upper_left.min(lower_left), upper_right.max(lower_right));
        let mut joined: Vec<String> = Vec::new();
        for track in &upper.tracks {
            let both = lower.tracks.iter().any(|t| t.net == track.net);
            if both && track.net != "b" && !joined.contains(&track.net) {
                joined.push(track.net.clone());
            }
        }
        for (k, net) in joined.iter().enumerate() {
            let depth = (k / 2) as i64 * TRACK_PITCH;
            let x = if k % 2 == 0 { left - super::STRAP_INSET - depth } else { right + super::STRAP_INSET + depth };
            super::strap(&mut cell, &mut tracks, net, x);
        }

        let (body, other): (Vec<_>, Vec<_>) = tracks.into_iter().partition(|t| t.net == "b");
        for track in &other {
            cell.rect(Layer::Met2, track.rect);
            if cell.ports.contains(&track.net) {
                cell.pin(&track.net, Layer::Met2, track.rect);
            }
        }
        let mut core = cell.bbox();
        for track in &body {
            core = core.union(&track.rect);
        }
        let rows_box = upper_box.union(&lower_box);
        cell.outline = Some(rows_box);
        cell.row_outlines = vec![upper_box, lower_box];
        let strips = Strips { breaks: Vec::new(), between_rows: Some(strip_y), lower_breaks };
        if let Some(interior) = super::enclose(&mut cell, self.polarity, self.ring, core.centre2(), body, &strips) {
            cell.outline = Some(interior);
        }

        self.devices(&mut cell, units, groups);
        super::finish(&mut cell);
        cell
    }

    fn devices(&self, cell: &mut Cell, units: &[Option<usize>], groups: &[(usize, usize)]) {
        let model = self.polarity.model();
        for branch in &self.branches {
            cell.devices.push(Device {
                name: format!("X{}", branch.device),
                model,
                d: branch.mid.clone(),
                g: self.gate.clone(),
                s: "s".into(),
                b: "b".into(),
                w: self.w * branch.fingers as i64,
                l: self.l,
                nf: branch.fingers,
            });
            cell.devices.push(Device {
                name: format!("X{}", cascode(&branch.device)),
                model,
                d: branch.top.clone(),
                g: branch.cascode_gate.clone(),
                s: branch.mid.clone(),
                b: "b".into(),
                w: self.cascode_w * branch.cascode_fingers as i64,
                l: self.cascode_l,
                nf: branch.cascode_fingers,
            });
        }

        // the row ends, a dummy unit at the upper row's centre, and the ends of every cascode run
        let mut dummies = vec![dummy(0, model, "s", self.w, self.l, self.dummies), dummy(0, model, "s", self.w, self.l, self.dummies)];
        dummies.extend(units.iter().filter(|u| u.is_none()).map(|_| dummy(0, model, "s", self.w, self.l, 2)));
        for &(i, _) in groups {
            let top = &self.branches[i].top;
            for _ in 0..2 {
                dummies.push(dummy(0, model, top, self.cascode_w, self.cascode_l, self.dummies));
            }
        }
        for (index, mut device) in dummies.into_iter().enumerate() {
            device.name = format!("XDUMMY{index}");
            cell.devices.push(device);
        }
    }
}

fn cascode(device: &str) -> String {
    format!("{device}C")
}

/// The same refusal, named for the cascode's parameter.
fn rename(error: Error, prefix: &str) -> Error {
    match error {
        Error::Param { param, value, limit, rule } => Error::Param { param: format!("{prefix}{param}"), value, limit, rule },
        other => other,
    }
}

