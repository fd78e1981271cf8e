//! Integer-nanometre geometry and the cell tree.

use crate::tech::GRID;
use std::sync::Arc;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Diff,
    Tap,
    Nwell,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Npc,
    Hvi,
    Hvntm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        let rect = Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) };
        assert!(rect.on_grid(), "rectangle off the {GRID} nm grid: {rect:?}");
        rect
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Centre in doubled coordinates, exact on any grid.
    pub fn centre2(&self) -> (i64, i64) {
        (self.x0 + self.x1, self.y0 + self.y1)
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn mirror_y(&self) -> Rect {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// The parts of this rectangle outside `other`, at most four.
    pub fn subtract(&self, other: &Rect) -> Vec<Rect> {
        if !self.overlaps(other) {
            return vec![*self];
        }
        let mut parts = Vec::new();
        if other.y0 > self.y0 {
            parts.push(Rect::new(self.x0, self.y0, self.x1, other.y0));
        }
        if other.y1 < self.y1 {
            parts.push(Rect::new(self.x0, other.y1, self.x1, self.y1));
        }
        let (y0, y1) = (self.y0.max(other.y0), self.y1.min(other.y1));
        if other.x0 > self.x0 {
            parts.push(Rect::new(self.x0, y0, other.x0, y1));
        }
        if other.x1 < self.x1 {
            parts.push(Rect::new(other.x1, y0, self.x1, y1));
        }
        parts
    }
}

pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(acc.map_or(*r, |a| a.union(r))))
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Cut {
    Licon,
    Mcon,
    Via,
}

impl Cut {
    pub fn layer(self) -> Layer {
        match self {
            Cut::Licon => Layer::Licon,
            Cut::Mcon => Layer::Mcon,
            Cut::Via => Layer::Via,
        }
    }
}

/// A regular array of one-cut cells, written as one GDS array reference.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CutArray {
    pub cut: Cut,
    pub size: i64,
    /// lower-left corner of the first cut
    pub x0: i64,
    pub y0: i64,
    pub cols: u32,
    pub rows: u32,
    pub pitch_x: i64,
    pub pitch_y: i64,
}

impl CutArray {
    pub fn bbox(&self) -> Rect {
        Rect::new(
            self.x0,
            self.y0,
            self.x0 + self.pitch_x * (self.cols as i64 - 1) + self.size,
            self.y0 + self.pitch_y * (self.rows as i64 - 1) + self.size,
        )
    }

    pub fn cuts(&self) -> impl Iterator<Item = Rect> + '_ {
        (0..self.rows).flat_map(move |row| {
            (0..self.cols).map(move |col| {
                let x = self.x0 + self.pitch_x * col as i64;
                let y = self.y0 + self.pitch_y * row as i64;
                Rect::new(x, y, x + self.size, y + self.size)
            })
        })
    }

    fn moved(&self, bbox: Rect) -> CutArray {
        CutArray { x0: bbox.x0, y0: bbox.y0, ..self.clone() }
    }
}

/// Shapes drawn once and placed by reference, such as the metal of one finger.
/// Its name carries every parameter that sets its shapes, so that equal names mean equal contents.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Unit {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub cuts: Vec<CutArray>,
}

/// A unit placed `cols` times along x; a mirrored unit is flipped about its own y = 0.
#[derive(Clone, Debug)]
pub struct Placement {
    pub unit: Arc<Unit>,
    pub x0: i64,
    pub y0: i64,
    pub cols: u32,
    pub pitch: i64,
    pub mirrored: bool,
}

impl Placement {
    fn map(&self, rect: &Rect, col: u32) -> Rect {
        let rect = if self.mirrored { rect.mirror_y() } else { *rect };
        rect.translate(self.x0 + self.pitch * col as i64, self.y0)
    }

    /// The unit's shapes, expanded at every place.
    pub fn shapes(&self) -> impl Iterator<Item = Shape> + '_ {
        (0..self.cols).flat_map(move |col| self.unit.shapes.iter().map(move |s| Shape { layer: s.layer, rect: self.map(&s.rect, col) }))
    }

    /// The unit's cut arrays, moved to every place.
    pub fn cuts(&self) -> impl Iterator<Item = CutArray> + '_ {
        (0..self.cols).flat_map(move |col| self.unit.cuts.iter().map(move |a| a.moved(self.map(&a.bbox(), col))))
    }

    pub fn bbox(&self) -> Option<Rect> {
        let cut_boxes: Vec<Rect> = self.unit.cuts.iter().map(CutArray::bbox).collect();
        let inner = bbox(self.unit.shapes.iter().map(|s| &s.rect).chain(&cut_boxes))?;
        Some(self.map(&inner, 0).union(&self.map(&inner, self.cols - 1)))
    }
}

/// A port label: the text sits at the centre of the pin rectangle.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One gate finger of a matched or plain MOS row.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    /// device name, or "dummy"
    pub device: String,
    pub row: usize,
    /// run of diffusion within the row, counted from the left
    pub segment: usize,
    pub gate: Rect,
}

impl Finger {
    pub fn is_dummy(&self) -> bool {
        self.device == DUMMY
    }
}

pub const DUMMY: &str = "dummy";

/// Where a guard ring must stand: its inner edge and the width of its tap.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RingSite {
    pub net: String,
    pub interior: Rect,
    pub width: i64,
}

impl RingSite {
    pub fn outer(&self) -> Rect {
        self.interior.grow(self.width)
    }

    /// The four side bands: bottom, right, top, left.
    pub fn sides(&self) -> [Rect; 4] {
        let i = self.interior;
        let o = self.outer();
        [
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(i.x1, o.y0, o.x1, o.y1),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, o.y0, i.x0, o.y1),
        ]
    }
}

/// A kit device as the netlist writes it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub model: &'static str,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    /// total width of all fingers, nm
    pub w: i64,
    pub l: i64,
    pub nf: u32,
}

/// The cell tree: everything the writers and the invariants read.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub cuts: Vec<CutArray>,
    pub placements: Vec<Placement>,
    pub pins: Vec<Pin>,
    pub fingers: Vec<Finger>,
    pub rings: Vec<RingSite>,
    pub devices: Vec<Device>,
    /// fixed outline of a matched array: its ring interior, or its rows with their dummies
    pub outline: Option<Rect>,
    /// fixed outline of each row, for devices that lie in one row of an array whose rows differ
    pub row_outlines: Vec<Rect>,
    /// the cell's fingers form matched devices, held to the centroid and dummy invariants
    pub matched: bool,
    /// dummy fingers required at each end of every matched row
    pub dummies: u32,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Cell::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn cut(&mut self, array: CutArray) {
        self.cuts.push(array);
    }

    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn place(&mut self, placement: Placement) {
        self.placements.push(placement);
    }

    pub fn bbox(&self) -> Rect {
        let placed: Vec<Rect> = self.placements.iter().filter_map(Placement::bbox).collect();
        bbox(self.shapes.iter().map(|s| &s.rect).chain(placed.iter())).expect("cell with no shapes")
    }

    /// Every shape of the cell, the placed units expanded.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for placement in &self.placements {
            shapes.extend(placement.shapes());
        }
        shapes
    }

    pub fn layer_rects(&self, layer: Layer) -> Vec<Rect> {
        self.flat_shapes().into_iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    /// Every cut array, those of the placed units moved into place.
    pub fn flat_cuts(&self) -> Vec<CutArray> {
        let mut arrays = self.cuts.clone();
        for placement in &self.placements {
            arrays.extend(placement.cuts());
        }
        arrays
    }

    /// Every cut of one kind, the arrays expanded.
    pub fn cut_rects(&self, cut: Cut) -> Vec<Rect> {
        self.flat_cuts().iter().filter(|a| a.cut == cut).flat_map(|a| a.cuts().collect::<Vec<_>>()).collect()
    }

    /// Apply (x, y) -> (x + dx, sy * y + dy) to the whole tree, sy = -1 mirrors about y = 0.
    pub fn transform(&mut self, dx: i64, dy: i64, mirror: bool) {
        let map = |r: &Rect| {
            let r = if mirror { r.mirror_y() } else { *r };
            r.translate(dx, dy)
        };
        for shape in &mut self.shapes {
            shape.rect = map(&shape.rect);
        }
        for array in &mut self.cuts {
            *array = array.moved(map(&array.bbox()));
        }
        for placement in &mut self.placements {
            placement.x0 += dx;
            if mirror {
                placement.y0 = -placement.y0;
                placement.mirrored = !placement.mirrored;
            }
            placement.y0 += dy;
        }
        for pin in &mut self.pins {
            pin.rect = map(&pin.rect);
        }
        for finger in &mut self.fingers {
            finger.gate = map(&finger.gate);
        }
        for ring in &mut self.rings {
            ring.interior = map(&ring.interior);
        }
        if let Some(outline) = &mut self.outline {
            *outline = map(outline);
        }
        for outline in &mut self.row_outlines {
            *outline = map(outline);
        }
    }

    /// Merge another tree, already placed, into this one.
    pub fn absorb(&mut self, other: Cell) {
        self.shapes.extend(other.shapes);
        self.cuts.extend(other.cuts);
        self.placements.extend(other.placements);
        self.pins.extend(other.pins);
        self.fingers.extend(other.fingers);
        self.rings.extend(other.rings);
        self.devices.extend(other.devices);
    }
}

/// Runs of equal keys at a constant step: (key, first index, step, count).
/// The step is the period of the sequence that gives the fewest runs, so that ABBA repeated
/// becomes four runs, whatever the length of the row.
pub fn runs<K: Copy + Eq>(keys: &[K]) -> Vec<(K, usize, usize, usize)> {
    let mut best: Option<Vec<(K, usize, usize, usize)>> = None;
    for period in 1..=keys.len().clamp(1, 16) {
        let mut found = Vec::new();
        for residue in 0..period.min(keys.len()) {
            let mut index = residue;
            while index < keys.len() {
                let start = index;
                while index + period < keys.len() && keys[index + period] == keys[start] {
                    index += period;
                }
                found.push((keys[start], start, period, (index - start) / period + 1));
                index += period;
            }
        }
        if best.as_ref().is_none_or(|b| found.len() < b.len()) {
            best = Some(found);
        }
    }
    best.unwrap_or_default()
}

/// Cuts of `size` at `pitch` filling `span` centred, the first at least `inset` from each end.
pub fn fit(span: (i64, i64), size: i64, pitch: i64, inset: i64) -> Option<(i64, u32)> {
    let room = span.1 - span.0 - 2 * inset;
    if room < size {
        return None;
    }
    let count = ((room - size) / pitch + 1) as u32;
    let used = size + pitch * (count as i64 - 1);
    let start = span.0 + snap_down((span.1 - span.0 - used) / 2);
    Some((start, count))
}

pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

pub fn snap_up(v: i64) -> i64 {
    -snap_down(-v)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn covers_once<K: Copy + Eq + std::fmt::Debug>(keys: &[K]) -> usize {
        let found = runs(keys);
        let mut seen = vec![0; keys.len()];
        for &(key, start, step, count) in &found {
            for i in 0..count {
                let index = start + i * step;
                assert_eq!(keys[index], key, "run {start}+{i}*{step} of {keys:?}");
                seen[index] += 1;
            }
        }
        assert!(seen.iter().all(|&n| n == 1), "{keys:?} -> {found:?}");
        found.len()
    }

    #[test]
    fn runs_of_a_repeated_pattern() {
        let abba: Vec<char> = "ABBA".repeat(30).chars().collect();
        assert_eq!(covers_once(&abba), 4);
        let regions: Vec<u8> = (0..101).map(|i| (i % 2) as u8).collect();
        assert_eq!(covers_once(&regions), 2);
        let with_dummies: Vec<char> = format!("DD{}DD", "ABBA".repeat(12)).chars().collect();
        assert!(covers_once(&with_dummies) <= 12);
        assert_eq!(covers_once(&['A']), 1);
        assert_eq!(covers_once::<char>(&[]), 0);
    }

    #[test]
    fn runs_of_an_irregular_sequence() {
        let keys: Vec<char> = "ABAABBBABAAAB".chars().collect();
        covers_once(&keys);
    }

    #[test]
    fn subtract_leaves_the_rest() {
        let big = Rect::new(0, 0, 100, 100);
        let area = |parts: &[Rect]| parts.iter().map(Rect::area).sum::<i64>();
        assert_eq!(area(&big.subtract(&Rect::new(40, 40, 60, 60))), 10_000 - 400);
        assert_eq!(big.subtract(&Rect::new(-10, -10, 110, 110)), vec![]);
        assert_eq!(big.subtract(&Rect::new(200, 0, 300, 100)), vec![big]);
        assert_eq!(big.subtract(&Rect::new(50, -10, 150, 110)), vec![Rect::new(0, 0, 50, 100)]);
        assert_eq!(area(&big.subtract(&Rect::new(-10, 90, 110, 200))), 9_000);
    }
}
