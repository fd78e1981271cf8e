//! Cascode stack of both sides of a differential path: a current source and its cascode on each side,
//! the sources on a shared gate, each cascode on a gate of its own, and the node between them brought
//! out, because it is the fold node or the M5 source that the auxiliary amplifiers sense.

use super::arrange::Spread;
use super::guard_ring::Ring;
use super::two_row::{Branch, TwoRow};
use crate::device::Polarity;
use crate::geom::Cell;
use crate::Result;

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct StackParams {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    /// fingers of the current source of each side
    pub fingers: u32,
    pub cascode_w: i64,
    pub cascode_l: i64,
    /// fingers of the cascode of each side
    pub cascode_fingers: u32,
    pub dummies: u32,
    pub ring: Ring,
}

impl StackParams {
    pub fn name(&self) -> String {
        format!(
            "stack_{}_w{}_l{}_f{}_cw{}_cl{}_cf{}_d{}_{}",
            self.polarity.letter(),
            self.w,
            self.l,
            self.fingers,
            self.cascode_w,
            self.cascode_l,
            self.cascode_fingers,
            self.dummies,
            self.ring.token()
        )
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> =
            ["da", "db", "g1", "g2a", "g2b", "mida", "midb", "s", "b"].iter().map(|p| p.to_string()).collect();
        if self.ring == Ring::Double {
            ports.push("guard".into());
        }
        ports
    }

    fn rows(&self) -> TwoRow {
        let side = |letter: &str| Branch {
            device: letter.to_uppercase(),
            mid: format!("mid{letter}"),
            top: format!("d{letter}"),
            cascode_gate: format!("g2{letter}"),
            fingers: self.fingers,
            cascode_fingers: self.cascode_fingers,
        };
        TwoRow {
            name: self.name(),
            ports: self.ports(),
            polarity: self.polarity,
            w: self.w,
            l: self.l,
            cascode_w: self.cascode_w,
            cascode_l: self.cascode_l,
            gate: "g1".into(),
            branches: vec![side("a"), side("b")],
            spread: Spread::Interleaved,
            dummies: self.dummies,
            ring: self.ring,
        }
    }

    pub fn validate(&self) -> Result<()> {
        self.rows().validate()
    }

    pub fn build(&self) -> Result<Cell> {
        self.rows().build()
    }
}
