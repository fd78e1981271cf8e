//! Cascoded current mirror: a reference and its outputs, each under its own cascode, the mirror gates
//! on the reference's cascode drain (iref), so that every mirror device sits at the same drain voltage.

use super::arrange::Spread;
use super::guard_ring::Ring;
use super::two_row::{Branch, TwoRow};
use crate::device::Polarity;
use crate::geom::Cell;
use crate::{Error, Result};

/// Outputs that one mirror cell may hold.
pub const MAX_OUTPUTS: usize = 4;

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct MirrorParams {
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    /// fingers of the reference, then of each output
    pub fingers: Vec<u32>,
    pub cascode_w: i64,
    pub cascode_l: i64,
    /// fingers of each cascode, in the order of `fingers`
    pub cascode_fingers: Vec<u32>,
    pub pattern: Spread,
    pub dummies: u32,
    pub ring: Ring,
}

pub fn pattern_token(spread: Spread) -> &'static str {
    match spread {
        Spread::Interleaved => "cc",
        Spread::Grouped => "grp",
    }
}

pub fn pattern_from_token(token: &str) -> Option<Spread> {
    [Spread::Interleaved, Spread::Grouped].into_iter().find(|s| pattern_token(*s) == token)
}

pub fn parse_pattern(text: &str) -> Result<Spread> {
    match text {
        "CommonCentroid" => Ok(Spread::Interleaved),
        "Grouped" => Ok(Spread::Grouped),
        _ => Err(Error::param("pattern", text, "CommonCentroid or Grouped", "kagstack")),
    }
}

impl MirrorParams {
    /// The cascode finger count of the reference stands for all: each output's scales with the mirror ratio.
    pub fn name(&self) -> String {
        let fingers: Vec<String> = self.fingers.iter().map(u32::to_string).collect();
        format!(
            "mirror_{}_{}_w{}_l{}_f{}_cw{}_cl{}_cf{}_d{}_{}",
            self.polarity.letter(),
            pattern_token(self.pattern),
            self.w,
            self.l,
            fingers.join("-"),
            self.cascode_w,
            self.cascode_l,
            self.cascode_fingers.first().copied().unwrap_or(0),
            self.dummies,
            self.ring.token()
        )
    }

    /// Cascode finger counts that keep the mirror ratio, from that of the reference, or None where one is not whole.
    pub fn scaled_cascodes(fingers: &[u32], reference: u32) -> Option<Vec<u32>> {
        let first = *fingers.first()? as u64;
        if first == 0 {
            return None;
        }
        fingers
            .iter()
            .map(|&f| {
                let scaled = f as u64 * reference as u64;
                (scaled % first == 0).then(|| (scaled / first) as u32)
            })
            .collect()
    }

    fn outputs(&self) -> usize {
        self.fingers.len().saturating_sub(1)
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec!["iref".to_string()];
        ports.extend(self.output_nets());
        ports.extend(["vcas", "s", "b"].iter().map(|p| p.to_string()));
        if self.ring == Ring::Double {
            ports.push("guard".into());
        }
        ports
    }

    fn output_nets(&self) -> Vec<String> {
        match self.outputs() {
            1 => vec!["iout".into()],
            n => (0..n).map(|k| format!("iout{k}")).collect(),
        }
    }

    fn rows(&self) -> TwoRow {
        let mut branches = vec![Branch {
            device: "REF".into(),
            mid: "nref".into(),
            top: "iref".into(),
            cascode_gate: "vcas".into(),
            fingers: self.fingers[0],
            cascode_fingers: self.cascode_fingers[0],
        }];
        for (k, net) in self.output_nets().into_iter().enumerate() {
            let device = if self.outputs() == 1 { "OUT".to_string() } else { format!("OUT{k}") };
            branches.push(Branch {
                mid: format!("n{}", device.to_lowercase()),
                device,
                top: net,
                cascode_gate: "vcas".into(),
                fingers: self.fingers[k + 1],
                cascode_fingers: self.cascode_fingers[k + 1],
            });
        }
        TwoRow {
            name: self.name(),
            ports: self.ports(),
            polarity: self.polarity,
            w: self.w,
            l: self.l,
            cascode_w: self.cascode_w,
            cascode_l: self.cascode_l,
            gate: "iref".into(),
            branches,
            spread: self.pattern,
            dummies: self.dummies,
            ring: self.ring,
        }
    }

    pub fn validate(&self) -> Result<()> {
        self.check_counts()?;
        self.rows().validate()
    }

    pub fn build(&self) -> Result<Cell> {
        self.check_counts()?;
        self.rows().build()
    }

    /// The count of outputs, and cascode counts in the mirror's ratio.
    fn check_counts(&self) -> Result<()> {
        let outputs = self.outputs();
        if !(1..=MAX_OUTPUTS).contains(&outputs) {
            let list: Vec<String> = self.fingers.iter().map(u32::to_string).collect();
            return Err(Error::param(
                "fingers",
                list.join("-"),
                &format!("the reference and 1 to {MAX_OUTPUTS} outputs"),
                "kagstack",
            ));
        }
        let reference = self.cascode_fingers.first().copied().unwrap_or(0);
        if Self::scaled_cascodes(&self.fingers, reference).as_deref() != Some(&self.cascode_fingers) {
            let list: Vec<String> = self.cascode_fingers.iter().map(u32::to_string).collect();
            return Err(Error::param(
                "cascode_fingers",
                list.join("-"),
                "one count per device in the ratio of its fingers, so that every cascode runs at the reference's \
                 current density and every mirror drain sits at the reference's voltage",
                "kagstack",
            ));
        }
        Ok(())
    }
}
