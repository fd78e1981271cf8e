//! Integer-nanometre geometry and the cell tree.

use crate::tech::GRID;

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
    pub pins: Vec<Pin>,
    pub fingers: Vec<Finger>,
    pub rings: Vec<RingSite>,
    pub devices: Vec<Device>,
    /// fixed outline of a matched array: its ring interior, or its rows with their dummies
    pub outline: Option<Rect>,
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

    pub fn bbox(&self) -> Rect {
        bbox(self.shapes.iter().map(|s| &s.rect)).expect("cell with no shapes")
    }

    pub fn layer_rects(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Every cut of one kind, the arrays expanded.
    pub fn cut_rects(&self, cut: Cut) -> Vec<Rect> {
        self.cuts.iter().filter(|a| a.cut == cut).flat_map(|a| a.cuts().collect::<Vec<_>>()).collect()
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
    }

    /// Merge another tree, already placed, into this one.
    pub fn absorb(&mut self, other: Cell) {
        self.shapes.extend(other.shapes);
        self.cuts.extend(other.cuts);
        self.pins.extend(other.pins);
        self.fingers.extend(other.fingers);
        self.rings.extend(other.rings);
        self.devices.extend(other.devices);
    }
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
