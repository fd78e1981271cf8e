//! Guard ring: a closed loop of tap with contacts, li and met1.

use crate::geom::{fit, Cell, Cut, CutArray, Layer, Rect, RingSite};
use crate::tech::{Rules, MV};
use crate::{Error, Result};

const R: Rules = MV;

/// Width of the ring's tap, wide enough for a via landing on its met1.
pub const WIDTH: i64 = 340;
/// Met1 of the ring stands this far inside the tap.
const MET1_INSET: i64 = (WIDTH - crate::device::LANDING) / 2;
/// Tap-to-tap gap of a double ring, leaving the n-well of its n-tap clear of its p-tap.
pub const DOUBLE_GAP: i64 = 800;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Ring {
    None,
    PTap,
    NTap,
    Double,
}

impl Ring {
    pub fn parse(text: &str) -> Result<Ring> {
        match text {
            "None" => Ok(Ring::None),
            "PTap" => Ok(Ring::PTap),
            "NTap" => Ok(Ring::NTap),
            "Double" => Ok(Ring::Double),
            _ => Err(Error::param("ring", text, "one of None, PTap, NTap, Double", "kagstack")),
        }
    }

    pub fn token(self) -> &'static str {
        match self {
            Ring::None => "none",
            Ring::PTap => "ptap",
            Ring::NTap => "ntap",
            Ring::Double => "double",
        }
    }

    pub fn from_token(token: &str) -> Option<Ring> {
        [Ring::None, Ring::PTap, Ring::NTap, Ring::Double].into_iter().find(|r| r.token() == token)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tap {
    P,
    N,
}

/// Tap diffusion with its implant, and its well where the tap is an n-tap.
fn tap_band(cell: &mut Cell, tap: Tap, band: Rect) {
    cell.rect(Layer::Tap, band);
    match tap {
        Tap::P => cell.rect(Layer::Psdm, band.grow(R.implant_enclosure.value)),
        Tap::N => {
            cell.rect(Layer::Nsdm, band.grow(R.implant_enclosure.value));
            cell.rect(Layer::Nwell, band.grow(R.nwell_ntap_enclosure.value));
        }
    }
}

/// Draw one ring of tap around `interior` on net `net`.
pub fn draw(cell: &mut Cell, tap: Tap, interior: Rect, net: &str) {
    let site = RingSite { net: net.to_string(), interior, width: WIDTH };
    let outer = site.outer();
    let sides = site.sides();
    let licon = R.licon_size.value;
    let licon_pitch = licon + R.licon_space.value;
    let mcon = R.mcon_size.value;
    let mcon_pitch = mcon + R.mcon_space.value;
    let half_gap_licon = (WIDTH - licon) / 2;
    let half_gap_mcon = (WIDTH - mcon) / 2;

    for (index, side) in sides.iter().enumerate() {
        let horizontal = index % 2 == 0;
        tap_band(cell, tap, *side);

        // li and met1 bands run the full side, so the corners join
        let li_inset = (WIDTH - R.li_width.value) / 2;
        let (li, met1) = if horizontal {
            (
                Rect::new(side.x0, side.y0 + li_inset, side.x1, side.y1 - li_inset),
                Rect::new(side.x0 + MET1_INSET, side.y0 + MET1_INSET, side.x1 - MET1_INSET, side.y1 - MET1_INSET),
            )
        } else {
            (
                Rect::new(side.x0 + li_inset, side.y0, side.x1 - li_inset, side.y1),
                Rect::new(side.x0 + MET1_INSET, side.y0 + MET1_INSET, side.x1 - MET1_INSET, side.y1 - MET1_INSET),
            )
        };
        cell.rect(Layer::Li, li);
        cell.rect(Layer::Met1, met1);
        cell.pin(net, Layer::Met1, met1);

        // contacts: the horizontal sides fill the corners, the vertical sides keep clear of them
        let licon_span = if horizontal {
            (outer.x0, outer.x1)
        } else {
            let clear = R.licon_space.value - half_gap_licon;
            (interior.y0 + clear, interior.y1 - clear)
        };
        let mcon_span = if horizontal {
            (met1.x0 + R.met1_mcon_enclosure_adjacent.value, met1.x1 - R.met1_mcon_enclosure_adjacent.value)
        } else {
            let clear = R.mcon_space.value - half_gap_mcon;
            (interior.y0 + clear, interior.y1 - clear)
        };
        let inset = if horizontal { R.tap_licon_enclosure_one.value } else { 0 };
        if let Some((start, count)) = fit(licon_span, licon, licon_pitch, inset) {
            cell.cut(along(Cut::Licon, licon, licon_pitch, horizontal, side, start, count));
        }
        if let Some((start, count)) = fit(mcon_span, mcon, mcon_pitch, 0) {
            cell.cut(along(Cut::Mcon, mcon, mcon_pitch, horizontal, side, start, count));
        }
    }
    cell.rings.push(site);
}

/// A straight tap strip inside a ring, `WIDTH` across, joined to the ring at both ends.
/// A vertical strip keeps its contacts clear of the ring's corner rows; a horizontal one also
/// stops them short of each vertical strip in `crossing`, whose contacts run through.
pub fn strip(cell: &mut Cell, tap: Tap, band: Rect, crossing: &[Rect]) {
    let horizontal = band.width() > band.height();
    let licon = R.licon_size.value;
    let pitch = licon + R.licon_space.value;
    let clear = R.licon_space.value - (WIDTH - licon) / 2;
    tap_band(cell, tap, band);

    // li runs on into the ring's own li band
    let li_inset = (WIDTH - R.li_width.value) / 2;
    let li = if horizontal {
        Rect::new(band.x0 - WIDTH / 2, band.y0 + li_inset, band.x1 + WIDTH / 2, band.y1 - li_inset)
    } else {
        Rect::new(band.x0 + li_inset, band.y0 - WIDTH / 2, band.x1 - li_inset, band.y1 + WIDTH / 2)
    };
    cell.rect(Layer::Li, li);

    let (from, to) = if horizontal { (band.x0, band.x1) } else { (band.y0, band.y1) };
    let mut spans = vec![(from + clear, to - clear)];
    if horizontal {
        for other in crossing {
            spans = spans
                .into_iter()
                .flat_map(|(a, b)| [(a, b.min(other.x0 - clear)), (a.max(other.x1 + clear), b)])
                .filter(|(a, b)| b > a)
                .collect();
        }
    }
    for span in spans {
        if let Some((start, count)) = fit(span, licon, pitch, 0) {
            cell.cut(along(Cut::Licon, licon, pitch, horizontal, &band, start, count));
        }
    }
}

fn along(cut: Cut, size: i64, pitch: i64, horizontal: bool, side: &Rect, start: i64, count: u32) -> CutArray {
    if horizontal {
        let y0 = side.y0 + (side.height() - size) / 2;
        CutArray { cut, size, x0: start, y0, cols: count, rows: 1, pitch_x: pitch, pitch_y: 0 }
    } else {
        let x0 = side.x0 + (side.width() - size) / 2;
        CutArray { cut, size, x0, y0: start, cols: 1, rows: count, pitch_x: 0, pitch_y: pitch }
    }
}

/// The guard ring alone, around an empty interior of the given size.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct RingParams {
    pub ring: Ring,
    pub width: i64,
    pub height: i64,
}

impl RingParams {
    pub fn name(&self) -> String {
        format!("ring_{}_{}x{}", self.ring.token(), self.width, self.height)
    }

    pub fn validate(&self) -> Result<()> {
        crate::on_grid("width", self.width)?;
        crate::on_grid("height", self.height)?;
        let least = R.nwell_width.value.max(R.diff_space.value);
        // the well of an n-tap ring stands past the tap on both sides, and the hole it leaves is a well spacing
        let hole = 2 * R.nwell_ntap_enclosure.value + R.nwell_space.value;
        for (param, value) in [("width", self.width), ("height", self.height)] {
            if value < least {
                return Err(Error::param(param, value, &format!("at least {least} nm"), R.nwell_width.name));
            }
            if self.ring == Ring::NTap && value < hole {
                let limit = format!(
                    "at least {hole} nm, so that the hole in the ring's n-well is {} nm across",
                    R.nwell_space.value
                );
                return Err(Error::param(param, value, &limit, R.nwell_space.name));
            }
        }
        if self.ring == Ring::None {
            return Err(Error::param("ring", "None", "a guard ring cell needs PTap, NTap or Double", "kagstack"));
        }
        Ok(())
    }

    pub fn ports(&self) -> Vec<String> {
        match self.ring {
            Ring::Double => vec!["inner".into(), "outer".into()],
            _ => vec!["ring".into()],
        }
    }

    pub fn build(&self) -> Result<Cell> {
        self.validate()?;
        let mut cell = Cell::new(self.name());
        cell.ports = self.ports();
        let interior = Rect::new(0, 0, self.width, self.height);
        match self.ring {
            Ring::PTap => draw(&mut cell, Tap::P, interior, "ring"),
            Ring::NTap => draw(&mut cell, Tap::N, interior, "ring"),
            Ring::Double => {
                draw(&mut cell, Tap::P, interior, "inner");
                draw(&mut cell, Tap::N, interior.grow(WIDTH + DOUBLE_GAP), "outer");
            }
            Ring::None => unreachable!(),
        }
        crate::prim::finish(&mut cell);
        Ok(cell)
    }
}
