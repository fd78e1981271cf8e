//! A thick-oxide MOSFET alone in its ring.

use super::guard_ring::Ring;
use super::Strips;
use crate::check;
use crate::device::{draw_row, pitch, plain_row, Polarity, SD};
use crate::geom::{Cell, Device, DUMMY};
use crate::{check_mos_size, Error, Result};

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct MosParams {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub multiplier: u32,
    pub dummies: u32,
    pub ring: Ring,
}

impl MosParams {
    pub fn name(&self) -> String {
        format!(
            "mos_{}_w{}_l{}_f{}_m{}_d{}_{}",
            self.polarity.letter(),
            self.w,
            self.l,
            self.fingers,
            self.multiplier,
            self.dummies,
            self.ring.token()
        )
    }

    pub fn validate(&self) -> Result<()> {
        check_mos_size(self.w, self.l, self.fingers, self.multiplier)?;
        super::check_ring(self.polarity, self.ring)?;
        if self.ring == Ring::None && self.dummies == 0 {
            return Err(Error::param("ring", "None", "a ring, or dummies whose gates carry b", "kagstack"));
        }
        Ok(())
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = ["d", "g", "s", "b"].iter().map(|p| p.to_string()).collect();
        if self.ring == Ring::Double {
            ports.push("guard".into());
        }
        ports
    }

    /// The row in the fewest runs of diffusion that keep every source and drain within reach of a tap.
    pub fn build(&self) -> Result<Cell> {
        self.validate()?;
        let reaches = |cell: &Cell| check::latchup(cell).is_empty();
        let one = self.draw(1);
        if reaches(&one) {
            return Ok(one);
        }
        // the widest run narrows as runs are added, so bisection finds the fewest that reach
        let total = (self.fingers * self.multiplier) as usize;
        let mut best = self.draw(total);
        if !reaches(&best) {
            let least = crate::tech::MODEL_W_MIN.value;
            let reaches_at = |w: i64| reaches(&MosParams { w, ..self.clone() }.draw(total));
            let widest = super::widest(least, self.w, reaches_at);
            return Err(out_of_reach(self.polarity, self.w, self.l, self.dummies, 1, widest));
        }
        let (mut fails, mut fits) = (1, total);
        while fits - fails > 1 {
            let middle = (fails + fits) / 2;
            let cell = self.draw(middle);
            if reaches(&cell) {
                (fits, best) = (middle, cell);
            } else {
                fails = middle;
            }
        }
        Ok(best)
    }

    fn draw(&self, segments: usize) -> Cell {
        let mut cell = Cell::new(self.name());
        cell.ports = self.ports();
        let spec = plain_row(self.polarity, self.w, self.l, self.fingers * self.multiplier, self.dummies, segments);
        let row = draw_row(&spec);
        let centre2 = row.diff().centre2();
        let strips = Strips { breaks: row.breaks.clone(), ..Strips::default() };
        cell.absorb(row.cell);
        let (body, other): (Vec<_>, Vec<_>) = row.tracks.into_iter().partition(|t| t.net == "b");
        for track in &other {
            super::lay_track(&mut cell, track);
        }
        super::enclose(&mut cell, self.polarity, self.ring, centre2, body, &strips);

        let model = self.polarity.model();
        for copy in 0..self.multiplier {
            cell.devices.push(Device {
                name: format!("XM{copy}"),
                model,
                d: "d".into(),
                g: "g".into(),
                s: "s".into(),
                b: "b".into(),
                w: self.w * self.fingers as i64,
                l: self.l,
                nf: self.fingers,
            });
        }
        if self.dummies > 0 {
            let ends = spec.segments.iter().flat_map(|seg| [seg.regions.first().unwrap().clone(), seg.regions.last().unwrap().clone()]);
            for (index, net) in ends.enumerate() {
                cell.devices.push(dummy(index, model, &net, self.w, self.l, self.dummies));
            }
        }
        debug_assert!(cell.fingers.iter().filter(|f| f.device == DUMMY).count() == 2 * segments * self.dummies as usize);
        super::finish(&mut cell);
        cell
    }
}

/// The refusal of a finger width that no number of tap strips brings within reach of a tap.
pub fn out_of_reach(polarity: Polarity, w: i64, l: i64, dummies: u32, unit: u32, widest: Option<i64>) -> Error {
    let rule = match polarity {
        Polarity::N => crate::tech::LATCHUP_N,
        Polarity::P => crate::tech::LATCHUP_P,
    };
    let run = if unit == 1 { "one finger".to_string() } else { format!("{unit} fingers") };
    let limit = match widest {
        Some(widest) => format!(
            "at most {widest} nm at l = {l} nm, so that every source and drain lies within {} nm of a tap \
             with {run} a run between tap strips",
            rule.value
        ),
        None => {
            let run = (2 * dummies + unit) as i64 * pitch(l) + SD;
            format!(
                "a width at which every source and drain lies within {} nm of a tap; at l = {l} nm and dummies = {dummies} \
                 the narrowest run between two tap strips is {run} nm wide, so that no width reaches",
                rule.value
            )
        }
    };
    Error::param("w", w, &limit, rule.name)
}

/// A group of dummy fingers: drain and source on the row-end net, gate on the body.
pub fn dummy(index: usize, model: &'static str, net: &str, w: i64, l: i64, fingers: u32) -> Device {
    Device {
        name: format!("XDUMMY{index}"),
        model,
        d: net.to_string(),
        g: "b".into(),
        s: net.to_string(),
        b: "b".into(),
        w: w * fingers as i64,
        l,
        nf: fingers,
    }
}
