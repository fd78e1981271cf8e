//! Differential pair: two matched devices with a shared source, in one row or
//! in a two-row common-centroid array, dummies at the ends of every row.

use super::guard_ring::Ring;
use super::mos::dummy;
use crate::device::{draw_row, sd_track_y0, via, Polarity, RowFinger, RowSpec, Track, LANDING, SD, TRACK_PITCH};
use crate::geom::{bbox, Cell, Device, Layer, Rect, DUMMY};
use crate::tech::MV;
use crate::{check_mos_size, Error, Result};

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub enum Pattern {
    Abba,
    Interdigitated,
    CommonCentroid2d,
    /// rows of two-finger units, such as "ABBA/BAAB", repeated along the row
    Explicit(Vec<String>),
}

impl Pattern {
    pub fn parse(text: &str) -> Result<Pattern> {
        match text {
            "Abba" => return Ok(Pattern::Abba),
            "Interdigitated" => return Ok(Pattern::Interdigitated),
            "CommonCentroid2d" => return Ok(Pattern::CommonCentroid2d),
            _ => {}
        }
        let rows: Vec<String> = text.split('/').map(str::to_string).collect();
        let letters_ok = rows.iter().all(|r| !r.is_empty() && r.chars().all(|c| c == 'A' || c == 'B'));
        if !letters_ok || rows.len() > 2 {
            return Err(Error::param(
                "pattern",
                text,
                "Abba, Interdigitated, CommonCentroid2d, or one or two rows of A and B such as ABBA/BAAB",
                "kagstack",
            ));
        }
        Ok(Pattern::Explicit(rows))
    }

    pub fn token(&self) -> String {
        match self {
            Pattern::Abba => "abba".into(),
            Pattern::Interdigitated => "inter".into(),
            Pattern::CommonCentroid2d => "cc2d".into(),
            Pattern::Explicit(rows) => format!("seq-{}", rows.join("-").to_lowercase()),
        }
    }

    pub fn from_token(token: &str) -> Option<Pattern> {
        match token {
            "abba" => Some(Pattern::Abba),
            "inter" => Some(Pattern::Interdigitated),
            "cc2d" => Some(Pattern::CommonCentroid2d),
            _ => {
                let rows = token.strip_prefix("seq-")?;
                Pattern::parse(&rows.split('-').map(|r| r.to_uppercase()).collect::<Vec<_>>().join("/")).ok()
            }
        }
    }

    /// Rows of units, each unit two fingers of one device around a shared drain.
    pub fn rows(&self, units: u32) -> Result<Vec<Vec<char>>> {
        let alternating = |first: char, count: u32| -> Vec<char> {
            let other = if first == 'A' { 'B' } else { 'A' };
            (0..count).map(|i| if i % 2 == 0 { first } else { other }).collect()
        };
        let even = |what: &str| -> Result<()> {
            if units.is_multiple_of(2) {
                Ok(())
            } else {
                Err(Error::param(
                    "fingers",
                    2 * units,
                    &format!("fingers x multiplier a multiple of 4 for {what}"),
                    "kagstack",
                ))
            }
        };
        match self {
            Pattern::Abba => {
                even("Abba")?;
                Ok(vec![(0..units / 2).flat_map(|_| ['A', 'B', 'B', 'A']).collect()])
            }
            Pattern::Interdigitated => {
                even("Interdigitated")?;
                let half = alternating('A', units);
                let mut row = half.clone();
                row.extend(half.iter().rev());
                Ok(vec![row])
            }
            Pattern::CommonCentroid2d => {
                even("CommonCentroid2d")?;
                Ok(vec![alternating('A', units), alternating('B', units)])
            }
            Pattern::Explicit(tile) => {
                let count = |c: char| tile.iter().flat_map(|r| r.chars()).filter(|&x| x == c).count() as u32;
                let (a, b) = (count('A'), count('B'));
                if a != b || !units.is_multiple_of(a) {
                    return Err(Error::param(
                        "pattern",
                        tile.join("/"),
                        &format!("as many A as B units, and fingers x multiplier / 2 = {units} a multiple of {a}"),
                        "kagstack",
                    ));
                }
                Ok(tile.iter().map(|r| r.chars().cycle().take(r.len() * (units / a) as usize).collect()).collect())
            }
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct PairParams {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub multiplier: u32,
    pub pattern: Pattern,
    pub dummies: u32,
    pub ring: Ring,
}

fn nets(unit: char) -> (&'static str, &'static str) {
    if unit == 'A' {
        ("da", "ga")
    } else {
        ("db", "gb")
    }
}

impl PairParams {
    pub fn name(&self) -> String {
        format!(
            "pair_{}_{}_w{}_l{}_f{}_m{}_d{}_{}",
            self.polarity.letter(),
            self.pattern.token(),
            self.w,
            self.l,
            self.fingers,
            self.multiplier,
            self.dummies,
            self.ring.token()
        )
    }

    pub fn validate(&self) -> Result<Vec<Vec<char>>> {
        check_mos_size(self.w, self.l, self.fingers, self.multiplier)?;
        if self.dummies == 0 {
            return Err(Error::param("dummies", 0, "at least 1 at each end of a matched row", "kagstack"));
        }
        super::check_ring(self.polarity, self.ring)?;
        let total = self.fingers * self.multiplier;
        if !total.is_multiple_of(2) {
            return Err(Error::param("fingers", total, "fingers x multiplier even (units of two fingers)", "kagstack"));
        }
        self.pattern.rows(total / 2)
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = ["da", "db", "ga", "gb", "s", "b"].iter().map(|p| p.to_string()).collect();
        if self.ring == Ring::Double {
            ports.push("guard".into());
        }
        ports
    }

    fn row_spec(&self, units: &[char], row: usize) -> RowSpec {
        let mut fingers = Vec::new();
        let mut regions = Vec::new();
        let dummy = RowFinger { device: DUMMY.into(), gate: "b".into() };
        for _ in 0..self.dummies {
            fingers.push(dummy.clone());
            regions.push("s".to_string());
        }
        regions.push("s".into());
        for &unit in units {
            let (drain, gate) = nets(unit);
            let finger = RowFinger { device: unit.to_string(), gate: gate.into() };
            fingers.push(finger.clone());
            regions.push(drain.into());
            fingers.push(finger);
            regions.push("s".into());
        }
        for _ in 0..self.dummies {
            fingers.push(dummy.clone());
            regions.push("s".to_string());
        }
        RowSpec {
            polarity: self.polarity,
            w: self.w,
            l: self.l,
            fingers,
            regions,
            sd_tracks: vec!["da".into(), "db".into(), "s".into()],
            gate_tracks: vec!["ga".into(), "gb".into(), "b".into()],
            row,
        }
    }

    pub fn build(&self) -> Result<Cell> {
        let rows = self.validate()?;
        let mut cell = Cell::new(self.name());
        cell.ports = self.ports();
        cell.dummies = self.dummies;
        let mut tracks: Vec<Track> = Vec::new();
        let mut diffs = Vec::new();

        // the second row is mirrored below the first, their source tracks shared
        let shared = -(sd_track_y0(2) + LANDING / 2);
        for (index, units) in rows.iter().enumerate() {
            let spec = self.row_spec(units, index);
            let mut row = draw_row(&spec);
            let mirror = index == 1;
            let dy = if rows.len() == 1 { 0 } else if mirror { -shared } else { shared };
            row.cell.transform(0, dy, mirror);
            let map = |r: &Rect| (if mirror { r.mirror_y() } else { *r }).translate(0, dy);
            diffs.push(map(&row.diff));
            for track in &row.tracks {
                tracks.push(Track { net: track.net.clone(), rect: map(&track.rect) });
            }
            cell.absorb(row.cell);
        }
        // both rows share one source track
        let mut seen_source = false;
        tracks.retain(|t| {
            if t.net != "s" {
                return true;
            }
            let keep = !seen_source;
            seen_source = true;
            keep
        });

        let rows_box = bbox(diffs.iter()).unwrap();
        if rows.len() == 2 {
            self.strap(&mut cell, &mut tracks, rows_box);
        }
        let (body, other): (Vec<_>, Vec<_>) = tracks.into_iter().partition(|t| t.net == "b");
        for track in &other {
            super::lay_track(&mut cell, track);
        }
        let centre2 = rows_box.centre2();
        cell.outline = Some(rows_box);
        if let Some(interior) = super::enclose(&mut cell, self.polarity, self.ring, centre2, body) {
            cell.outline = Some(interior);
        }

        let model = self.polarity.model();
        for (device, drain, gate) in [("A", "da", "ga"), ("B", "db", "gb")] {
            for copy in 0..self.multiplier {
                cell.devices.push(Device {
                    name: format!("X{device}{copy}"),
                    model,
                    d: drain.into(),
                    g: gate.into(),
                    s: "s".into(),
                    b: "b".into(),
                    w: self.w * self.fingers as i64,
                    l: self.l,
                    nf: self.fingers,
                });
            }
        }
        for index in 0..2 * rows.len() {
            cell.devices.push(dummy(index, model, "s", self.w, self.l, self.dummies));
        }
        super::finish(&mut cell);
        Ok(cell)
    }

    /// Join the drain and gate tracks of the two rows: A on the left, B on the right.
    fn strap(&self, cell: &mut Cell, tracks: &mut [Track], rows_box: Rect) {
        let row_metal = (rows_box.x0 + SD / 2 - LANDING / 2, rows_box.x1 - SD / 2 + LANDING / 2);
        let inner = MV.met1_space.value + LANDING / 2;
        let columns = [
            ("da", row_metal.0 - inner),
            ("db", row_metal.1 + inner),
            ("ga", row_metal.0 - inner - TRACK_PITCH),
            ("gb", row_metal.1 + inner + TRACK_PITCH),
        ];
        for (net, x) in columns {
            let mut ys = Vec::new();
            for track in tracks.iter_mut().filter(|t| t.net == net) {
                let r = track.rect;
                track.rect = Rect::new(r.x0.min(x - LANDING / 2), r.y0, r.x1.max(x + LANDING / 2), r.y1);
                let cy = r.y0 + LANDING / 2;
                via(cell, x, cy);
                ys.push(r);
            }
            let span = bbox(ys.iter()).expect("strap with no tracks");
            cell.rect(Layer::Met1, Rect::new(x - LANDING / 2, span.y0, x + LANDING / 2, span.y1));
        }
    }
}
