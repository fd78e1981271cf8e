//! A cell built on its own: drawn, and its views rendered in memory, or refused by the parameter to change.

use crate::device::Polarity;
use crate::geom::Cell;
use crate::prim::guard_ring::Ring;
use crate::tech::GRID;
use crate::write::{self, gds::ARRAY_LIMIT, VIEW_LIMIT};
use crate::{Error, Params, Result};

impl Params {
    /// The cell and its three views, as `kagstack build` and `kagstack sweep` write them.
    pub fn made(&self) -> Result<(Cell, [Vec<u8>; 3])> {
        self.alone()?;
        let cell = self.build()?;
        match write::views(&cell) {
            Ok(views) => Ok((cell, views)),
            Err(error @ (Error::ArrayCount { .. } | Error::ViewSize { .. })) => Err(self.too_long(&error)),
            Err(other) => Err(other),
        }
    }

    /// A ringless cell leaves its body to the block that places it, so it is never written alone.
    fn alone(&self) -> Result<()> {
        let (polarity, ring) = match self {
            Params::Mos(p) => (p.polarity, p.ring),
            Params::Pair(p) => (p.polarity, p.ring),
            Params::Mirror(p) => (p.polarity, p.ring),
            Params::Stack(p) => (p.polarity, p.ring),
            Params::Ring(_) => return Ok(()),
        };
        if ring != Ring::None {
            return Ok(());
        }
        let (limit, rule) = match polarity {
            Polarity::N => (
                "PTap or Double for a cell built on its own; without a ring no tap ties the p-substrate under the row, \
                 and a ringless cell is drawn only inside a block that taps it",
                crate::tech::LATCHUP_N.name,
            ),
            Polarity::P => (
                "NTap or Double for a cell built on its own; without a ring the n-well holds no tap, \
                 and a ringless cell is drawn only inside a block that taps it",
                "nwell.4",
            ),
        };
        Err(Error::param("ring", "None", limit, rule))
    }

    /// The refusal of a cell whose views cannot be written, named for the parameter that sets its length,
    /// with the most that can be written where the search finds it.
    fn too_long(&self, error: &Error) -> Error {
        let (why, rule) = match error {
            Error::ArrayCount { .. } => (format!("every row of cuts within the {ARRAY_LIMIT} that one GDS array holds"), "GDSII"),
            _ => (format!("every view under {VIEW_LIMIT} B"), "kagstack"),
        };
        let writes = |params: Params| -> Option<bool> {
            params.validate().ok()?;
            Some(params.build().map(|cell| write::views(&cell).is_ok()).unwrap_or(false))
        };
        let limit = |most: Option<u32>, unit: &str| match most {
            Some(most) => format!("at most {most}{unit}, which keeps {why}"),
            None => format!("fewer, so that {why}"),
        };

        match self {
            Params::Mos(p) => {
                let most = most(p.fingers, |n| writes(Params::Mos(crate::prim::mos::MosParams { fingers: n, ..p.clone() })));
                Error::param("fingers", p.fingers, &limit(most, &format!(" at multiplier {}", p.multiplier)), rule)
            }
            Params::Pair(p) => {
                let most = most(p.fingers, |n| writes(Params::Pair(crate::prim::diff_pair::PairParams { fingers: n, ..p.clone() })));
                Error::param("fingers", p.fingers, &limit(most, &format!(" at multiplier {}", p.multiplier)), rule)
            }
            Params::Ring(p) => {
                let (param, given) = if p.width >= p.height { ("width", p.width) } else { ("height", p.height) };
                let ring = |n: u32| {
                    let size = n as i64 * GRID;
                    let (width, height) = if param == "width" { (size, p.height) } else { (p.width, size) };
                    writes(Params::Ring(crate::prim::guard_ring::RingParams { width, height, ..p.clone() }))
                };
                let most = most((given / GRID) as u32, ring).map(|n| n * GRID as u32);
                Error::param(param, given, &limit(most, " nm"), rule)
            }
            Params::Stack(p) => {
                let upper = most(p.fingers, |n| writes(Params::Stack(crate::prim::cascode_stack::StackParams { fingers: n, ..p.clone() })));
                if upper.is_some() {
                    return Error::param("fingers", p.fingers, &limit(upper, &format!(" at cascode_fingers {}", p.cascode_fingers)), rule);
                }
                let lower = most(p.cascode_fingers, |n| writes(Params::Stack(crate::prim::cascode_stack::StackParams { cascode_fingers: n, ..p.clone() })));
                Error::param("cascode_fingers", p.cascode_fingers, &limit(lower, &format!(" at fingers {}", p.fingers)), rule)
            }
            Params::Mirror(p) => {
                // every count is scaled together, so that the ratio of the mirror and of its cascodes holds
                let all: Vec<u32> = p.fingers.iter().chain(&p.cascode_fingers).copied().collect();
                let step = all.iter().copied().fold(0, gcd).max(1);
                let scaled = |k: u32| {
                    let fingers = p.fingers.iter().map(|f| f / step * k).collect();
                    let cascode_fingers = p.cascode_fingers.iter().map(|f| f / step * k).collect();
                    writes(Params::Mirror(crate::prim::cascoded_mirror::MirrorParams { fingers, cascode_fingers, ..p.clone() }))
                };
                let share: u32 = p.fingers.iter().map(|f| f / step).sum();
                let most = most(step, scaled).map(|k| k * share);
                let given: Vec<String> = p.fingers.iter().map(u32::to_string).collect();
                Error::param("fingers", given.join("-"), &limit(most, " in all, in the ratio given"), rule)
            }
        }
    }
}

fn gcd(a: u32, b: u32) -> u32 {
    if b == 0 {
        a
    } else {
        gcd(b, a % b)
    }
}

/// The largest n below `given` whose cell is written, where `writes(n)` is None for a count that the
/// primitive refuses on its own grounds, true when the views are written and false when they are not.
/// More of the length parameter only ever lengthens the cell, so the search bisects between a written
/// count and one that is not, passing over refused counts downwards.
pub fn most(given: u32, writes: impl Fn(u32) -> Option<bool>) -> Option<u32> {
    let (mut low, mut high, mut best) = (0, given, None);
    while high - low > 1 {
        let middle = (low + high) / 2;
        let tried = (low + 1..=middle).rev().find_map(|n| writes(n).map(|written| (n, written)));
        match tried {
            Some((n, true)) => {
                best = Some(n);
                low = middle;
            }
            Some((n, false)) => high = n,
            None => low = middle,
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::most;

    #[test]
    fn most_finds_the_last_count_written() {
        assert_eq!(most(100, |n| Some(n <= 37)), Some(37));
        assert_eq!(most(38, |n| Some(n <= 37)), Some(37));
        assert_eq!(most(100, |n| Some(n <= 0)), None);
    }

    #[test]
    fn most_passes_over_refused_counts() {
        // only even counts are drawn
        assert_eq!(most(100, |n| (n % 2 == 0).then_some(n <= 37)), Some(36));
        assert_eq!(most(100, |n| (n % 2 == 0).then_some(n <= 38)), Some(38));
        // one count alone is drawn, and it is too long
        assert_eq!(most(100, |n| (n == 60).then_some(false)), None);
    }
}
