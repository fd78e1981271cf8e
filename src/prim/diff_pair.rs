//! Differential pair: two matched devices with a shared source, in one row or
//! in a two-row common-centroid array, dummies at the ends of every row.

use super::guard_ring::Ring;
use super::mos::{dummy, out_of_reach};
use super::Strips;
use crate::check;
use crate::device::{draw_row, mirrored_split, sd_track_y0, Polarity, RowFinger, RowSpec, Segment, Track, LANDING, TRACK_PITCH};
use crate::geom::{bbox, Cell, Device, Rect, DUMMY};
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
                // the y centroids sit on the axis only where each row holds both devices
                if tile.iter().any(|r| !(r.contains('A') && r.contains('B'))) {
                    return Err(Error::param("pattern", tile.join("/"), "A and B units in every row", "kagstack"));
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

    fn row_spec(&self, units: &[char], sizes: &[usize], row: usize) -> RowSpec {
        let dummy = RowFinger { device: DUMMY.into(), gate: "b".into() };
        let mut segments = Vec::new();
        let mut rest = units;
        for &size in sizes {
            let (here, next) = rest.split_at(size);
            rest = next;
            let mut segment = Segment::default();
            for _ in 0..self.dummies {
                segment.fingers.push(dummy.clone());
                segment.regions.push("s".to_string());
            }
            segment.regions.push("s".into());
            for &unit in here {
                let (drain, gate) = nets(unit);
                let finger = RowFinger { device: unit.to_string(), gate: gate.into() };
                segment.fingers.push(finger.clone());
                segment.regions.push(drain.into());
                segment.fingers.push(finger);
                segment.regions.push("s".into());
            }
            for _ in 0..self.dummies {
                segment.fingers.push(dummy.clone());
                segment.regions.push("s".to_string());
            }
            segments.push(segment);
        }
        RowSpec {
            polarity: self.polarity,
            w: self.w,
            l: self.l,
            segments,
            sd_tracks: vec!["da".into(), "db".into(), "s".into()],
            gate_tracks: vec!["ga".into(), "gb".into(), "b".into()],
            row,
        }
    }

    /// The array in the fewest runs of diffusion that keep every source and drain within reach of a tap,
    /// cut at the same places in both rows and mirrored about the centre.
    pub fn build(&self) -> Result<Cell> {
        let rows = self.validate()?;
        let units = rows[0].len();
        let one = self.draw(&rows, &[units]);
        // a pattern that is off centre as it stands is left to the centroid invariant; two rows of
        // unequal length always are, because each row must hold as many A as B units for the y centroid
        if check::latchup(&one).is_empty() || !check::centroid(&one).is_empty() {
            return Ok(one);
        }
        // a cut inside a tile of an explicit pattern can move a centroid, so that count is passed over;
        // one unit a run spaces the units evenly and always holds
        for segments in 2..=units {
            let Some(sizes) = mirrored_split(units, segments) else { continue };
            let cell = self.draw(&rows, &sizes);
            if check::latchup(&cell).is_empty() && check::centroid(&cell).is_empty() {
                return Ok(cell);
            }
        }
        // one unit a run is the most that tap strips can do, so the widest width is judged on it
        let least = crate::tech::MODEL_W_MIN.value;
        let singles = vec![1; units];
        let reaches = |w: i64| check::latchup(&PairParams { w, ..self.clone() }.draw(&rows, &singles)).is_empty();
        Err(out_of_reach(self.polarity, self.w, self.l, self.dummies, 2, super::widest(least, self.w, reaches)))
    }

    /// The array with each row cut into runs of `sizes` units, or whole where `sizes` holds one run.
    pub fn draw(&self, rows: &[Vec<char>], sizes: &[usize]) -> Cell {
        let mut cell = Cell::new(self.name());
        cell.ports = self.ports();
        cell.dummies = self.dummies;
        cell.matched = true;
        let mut tracks: Vec<Track> = Vec::new();
        let mut diffs = Vec::new();
        let mut breaks = Vec::new();

        // the second row is mirrored below the first, their source tracks shared
        let shared = -(sd_track_y0(2) + LANDING / 2);
        for (index, units) in rows.iter().enumerate() {
            // one run takes each row whole, whatever its length
            let whole = [units.len()];
            let spec = self.row_spec(units, if sizes.len() == 1 { &whole } else { sizes }, index);
            let mut row = draw_row(&spec);
            let mirror = index == 1;
            let dy = if rows.len() == 1 { 0 } else if mirror { -shared } else { shared };
            row.cell.transform(0, dy, mirror);
            let map = |r: &Rect| (if mirror { r.mirror_y() } else { *r }).translate(0, dy);
            diffs.extend(row.diffs.iter().map(map));
            for track in &row.tracks {
                tracks.push(Track { net: track.net.clone(), rect: map(&track.rect) });
            }
            if index == 0 {
                breaks = row.breaks.clone();
            }
            debug_assert_eq!(breaks, row.breaks, "rows cut at different places");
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
        let strips = Strips { breaks, between_rows: (rows.len() == 2).then_some(centre2.1 / 2), lower_breaks: Vec::new() };
        if let Some(interior) = super::enclose(&mut cell, self.polarity, self.ring, centre2, body, &strips) {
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
        for index in 0..2 * rows.len() * sizes.len() {
            cell.devices.push(dummy(index, model, "s", self.w, self.l, self.dummies));
        }
        super::finish(&mut cell);
        cell
    }

    /// Join the drain and gate tracks of the two rows: A on the left, B on the right.
    fn strap(&self, cell: &mut Cell, tracks: &mut [Track], rows_box: Rect) {
        let (left, right) = super::row_metal(rows_box);
        let inner = super::STRAP_INSET;
        let columns = [
            ("da", left - inner),
            ("db", right + inner),
            ("ga", left - inner - TRACK_PITCH),
            ("gb", right + inner + TRACK_PITCH),
        ];
        for (net, x) in columns {
            super::strap(cell, tracks, net, x);
        }
    }
}
