//! A thick-oxide MOSFET alone in its ring.

use super::guard_ring::Ring;
use crate::device::{draw_row, plain_row, Polarity};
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

    pub fn build(&self) -> Result<Cell> {
        self.validate()?;
        let mut cell = Cell::new(self.name());
        cell.ports = self.ports();
        let spec = plain_row(self.polarity, self.w, self.l, self.fingers * self.multiplier, self.dummies);
        let row = draw_row(&spec);
        let centre2 = row.diff.centre2();
        cell.absorb(row.cell);
        let (body, other): (Vec<_>, Vec<_>) = row.tracks.into_iter().partition(|t| t.net == "b");
        for track in &other {
            super::lay_track(&mut cell, track);
        }
        super::enclose(&mut cell, self.polarity, self.ring, centre2, body);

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
            let ends = [spec.regions.first().unwrap().clone(), spec.regions.last().unwrap().clone()];
            for (index, net) in ends.iter().enumerate() {
                cell.devices.push(dummy(index, model, net, self.w, self.l, self.dummies));
            }
        }
        debug_assert!(cell.fingers.iter().filter(|f| f.device == DUMMY).count() == 2 * self.dummies as usize);
        super::finish(&mut cell);
        Ok(cell)
    }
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
