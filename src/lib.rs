//! kagstack: SKY130 thick-oxide analog cells drawn from typed parameters.

pub mod block;
pub mod check;
pub mod device;
pub mod geom;
pub mod made;
pub mod prim;
pub mod tech;
pub mod write;

use device::Polarity;
use geom::Cell;
use prim::cascode_stack::StackParams;
use prim::cascoded_mirror::{parse_pattern, pattern_from_token, MirrorParams};
use prim::diff_pair::{PairParams, Pattern};
use prim::guard_ring::{Ring, RingParams};
use prim::mos::MosParams;
use serde::Deserialize;
use std::fmt::Display;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("{param} = {value}: needs {limit} ({rule})")]
    Param { param: String, value: String, limit: String, rule: String },
    #[error("cell name {0}: {1}")]
    Name(String, String),
    #[error("{0}: {1}")]
    Read(String, String),
    #[error("{0}")]
    Io(#[from] std::io::Error),
    #[error("gds: {0}")]
    Gds(String),
    #[error("gds: {cell}: {what} of {count}, more than the {limit} that a GDS array can hold")]
    ArrayCount { cell: String, what: &'static str, count: u32, limit: u32 },
    #[error("lef: {0}")]
    Lef(String),
    #[error("{cell}: its {view} would be {bytes} B, and every view must stay under {limit} B")]
    ViewSize { cell: String, view: &'static str, bytes: usize, limit: usize },
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn param(param: &str, value: impl Display, limit: &str, rule: &str) -> Error {
        Error::Param { param: param.into(), value: value.to_string(), limit: limit.into(), rule: rule.into() }
    }
}

pub fn on_grid(param: &str, value: i64) -> Result<()> {
    if value % tech::GRID == 0 {
        Ok(())
    } else {
        Err(Error::param(param, value, &format!("a multiple of {} nm", tech::GRID), "x.1b"))
    }
}

/// Sizes that every thick-oxide MOS cell shares.
pub fn check_mos_size(w: i64, l: i64, fingers: u32, multiplier: u32) -> Result<()> {
    on_grid("w", w)?;
    on_grid("l", l)?;
    let limits = [
        ("w", w, tech::MODEL_W_MIN, true),
        ("w", w, tech::MODEL_W_MAX, false),
        ("l", l, tech::MODEL_L_MIN, true),
        ("l", l, tech::MODEL_L_MAX, false),
    ];
    for (param, value, rule, least) in limits {
        if least && value < rule.value {
            return Err(Error::param(param, value, &format!("at least {} nm", rule.value), rule.name));
        }
        if !least && value > rule.value {
            return Err(Error::param(param, value, &format!("at most {} nm", rule.value), rule.name));
        }
    }
    if l < tech::MV.gate_length.value {
        return Err(Error::param("l", l, &format!("at least {} nm", tech::MV.gate_length.value), tech::MV.gate_length.name));
    }
    if fingers == 0 {
        return Err(Error::param("fingers", 0, "at least 1", "kagstack"));
    }
    if multiplier == 0 {
        return Err(Error::param("multiplier", 0, "at least 1", "kagstack"));
    }
    Ok(())
}

/// Device names of the parameter tables: the crate's own, or the PDK's.
pub fn polarity(device: &str) -> Result<Polarity> {
    match device {
        "Nfet5v" | "nfet_g5v0d10v5" => Ok(Polarity::N),
        "Pfet5v" | "pfet_g5v0d10v5" => Ok(Polarity::P),
        "MimM3" | "cap_mim_m3_1" | "ResXhighPo" | "res_xhigh_po" => {
            Err(Error::param("device", device, "a MOSFET (Nfet5v or nfet_g5v0d10v5, Pfet5v or pfet_g5v0d10v5)", "kagstack"))
        }
        _ => Err(Error::param(
            "device",
            device,
            "one of Nfet5v, Pfet5v, MimM3, ResXhighPo, or as the PDK names them nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1, res_xhigh_po",
            "kagstack",
        )),
    }
}

/// A cell name with the PDK's device name in place of the polarity letter, such as
/// mos_nfet_g5v0d10v5_w1000_..., written with the letter.
fn with_letter(name: &str) -> String {
    for (kit, letter) in [("nfet_g5v0d10v5", "n"), ("pfet_g5v0d10v5", "p")] {
        for kind in ["mos", "pair", "mirror", "stack"] {
            if let Some(rest) = name.strip_prefix(&format!("{kind}_{kit}_")) {
                return format!("{kind}_{letter}_{rest}");
            }
        }
    }
    name.to_string()
}

fn one() -> u32 {
    1
}

/// One cell as written in TOML.
#[derive(Clone, Debug, Deserialize)]
#[serde(tag = "kind", rename_all = "lowercase")]
pub enum CellEntry {
    Mos(MosEntry),
    Pair(PairEntry),
    Ring(RingEntry),
    Mirror(MirrorEntry),
    Stack(StackEntry),
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosEntry {
    pub device: String,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    #[serde(default = "one")]
    pub multiplier: u32,
    #[serde(default)]
    pub dummies: u32,
    pub ring: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairEntry {
    pub device: String,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    #[serde(default = "one")]
    pub multiplier: u32,
    pub pattern: String,
    pub dummies: u32,
    pub ring: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorEntry {
    pub device: String,
    pub w: i64,
    pub l: i64,
    /// the reference first, then each output
    pub fingers: Vec<u32>,
    pub cascode_w: i64,
    pub cascode_l: i64,
    pub cascode_fingers: Vec<u32>,
    pub pattern: String,
    pub dummies: u32,
    pub ring: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StackEntry {
    pub device: String,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub cascode_w: i64,
    pub cascode_l: i64,
    pub cascode_fingers: u32,
    pub dummies: u32,
    pub ring: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingEntry {
    pub ring: String,
    pub width: i64,
    pub height: i64,
}

/// A validated cell of any kind.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub enum Params {
    Mos(MosParams),
    Pair(PairParams),
    Ring(RingParams),
    Mirror(MirrorParams),
    Stack(StackParams),
}

impl CellEntry {
    pub fn params(&self) -> Result<Params> {
        let params = match self {
            CellEntry::Mos(e) => Params::Mos(MosParams {
                polarity: polarity(&e.device)?,
                w: e.w,
                l: e.l,
                fingers: e.fingers,
                multiplier: e.multiplier,
                dummies: e.dummies,
                ring: Ring::parse(&e.ring)?,
            }),
            CellEntry::Pair(e) => Params::Pair(PairParams {
                polarity: polarity(&e.device)?,
                w: e.w,
                l: e.l,
                fingers: e.fingers,
                multiplier: e.multiplier,
                pattern: Pattern::parse(&e.pattern)?,
                dummies: e.dummies,
                ring: Ring::parse(&e.ring)?,
            }),
            CellEntry::Ring(e) => Params::Ring(RingParams { ring: Ring::parse(&e.ring)?, width: e.width, height: e.height }),
            CellEntry::Mirror(e) => Params::Mirror(MirrorParams {
                polarity: polarity(&e.device)?,
                w: e.w,
                l: e.l,
                fingers: e.fingers.clone(),
                cascode_w: e.cascode_w,
                cascode_l: e.cascode_l,
                cascode_fingers: e.cascode_fingers.clone(),
                pattern: parse_pattern(&e.pattern)?,
                dummies: e.dummies,
                ring: Ring::parse(&e.ring)?,
            }),
            CellEntry::Stack(e) => Params::Stack(StackParams {
                polarity: polarity(&e.device)?,
                w: e.w,
                l: e.l,
                fingers: e.fingers,
                cascode_w: e.cascode_w,
                cascode_l: e.cascode_l,
                cascode_fingers: e.cascode_fingers,
                dummies: e.dummies,
                ring: Ring::parse(&e.ring)?,
            }),
        };
        params.validate()?;
        Ok(params)
    }
}

impl Params {
    pub fn name(&self) -> String {
        match self {
            Params::Mos(p) => p.name(),
            Params::Pair(p) => p.name(),
            Params::Ring(p) => p.name(),
            Params::Mirror(p) => p.name(),
            Params::Stack(p) => p.name(),
        }
    }

    pub fn validate(&self) -> Result<()> {
        match self {
            Params::Mos(p) => p.validate(),
            Params::Pair(p) => p.validate().map(|_| ()),
            Params::Ring(p) => p.validate(),
            Params::Mirror(p) => p.validate(),
            Params::Stack(p) => p.validate(),
        }
    }

    pub fn build(&self) -> Result<Cell> {
        match self {
            Params::Mos(p) => p.build(),
            Params::Pair(p) => p.build(),
            Params::Ring(p) => p.build(),
            Params::Mirror(p) => p.build(),
            Params::Stack(p) => p.build(),
        }
    }

    /// Read the parameters back from a cell name; the polarity may be given as the PDK's device name.
    pub fn from_name(given: &str) -> Result<Params> {
        let name = &with_letter(given);
        let bad = |why: &str| Error::Name(given.to_string(), why.to_string());
        let fields: Vec<&str> = name.split('_').collect();
        let number = |field: &str, prefix: &str| -> Result<i64> {
            field.strip_prefix(prefix).and_then(|v| v.parse().ok()).ok_or_else(|| bad(&format!("expected {prefix}<number>, found {field}")))
        };
        let polarity_of = |token: &str| match token {
            "n" => Ok(Polarity::N),
            "p" => Ok(Polarity::P),
            _ => Err(bad("polarity must be n or p")),
        };
        let ring_of = |token: &str| Ring::from_token(token).ok_or_else(|| bad("unknown ring"));
        let params = match fields.as_slice() {
            ["mos", pol, w, l, f, m, d, ring] => Params::Mos(MosParams {
                polarity: polarity_of(pol)?,
                w: number(w, "w")?,
                l: number(l, "l")?,
                fingers: number(f, "f")? as u32,
                multiplier: number(m, "m")? as u32,
                dummies: number(d, "d")? as u32,
                ring: ring_of(ring)?,
            }),
            ["pair", pol, pattern, w, l, f, m, d, ring] => Params::Pair(PairParams {
                polarity: polarity_of(pol)?,
                pattern: Pattern::from_token(pattern).ok_or_else(|| bad("unknown pattern"))?,
                w: number(w, "w")?,
                l: number(l, "l")?,
                fingers: number(f, "f")? as u32,
                multiplier: number(m, "m")? as u32,
                dummies: number(d, "d")? as u32,
                ring: ring_of(ring)?,
            }),
            ["mirror", pol, pattern, w, l, f, cw, cl, cf, d, ring] => {
                let fingers: Vec<u32> = f
                    .strip_prefix('f')
                    .map(|list| list.split('-').map(|v| v.parse().ok()).collect::<Option<Vec<u32>>>())
                    .flatten()
                    .ok_or_else(|| bad(&format!("expected f<count>-<count>..., found {f}")))?;
                let reference = number(cf, "cf")? as u32;
                Params::Mirror(MirrorParams {
                    polarity: polarity_of(pol)?,
                    w: number(w, "w")?,
                    l: number(l, "l")?,
                    cascode_fingers: MirrorParams::scaled_cascodes(&fingers, reference)
                        .ok_or_else(|| bad("cascode fingers do not scale to whole counts with the mirror ratio"))?,
                    fingers,
                    cascode_w: number(cw, "cw")?,
                    cascode_l: number(cl, "cl")?,
                    pattern: pattern_from_token(pattern).ok_or_else(|| bad("unknown pattern"))?,
                    dummies: number(d, "d")? as u32,
                    ring: ring_of(ring)?,
                })
            }
            ["stack", pol, w, l, f, cw, cl, cf, d, ring] => Params::Stack(StackParams {
                polarity: polarity_of(pol)?,
                w: number(w, "w")?,
                l: number(l, "l")?,
                fingers: number(f, "f")? as u32,
                cascode_w: number(cw, "cw")?,
                cascode_l: number(cl, "cl")?,
                cascode_fingers: number(cf, "cf")? as u32,
                dummies: number(d, "d")? as u32,
                ring: ring_of(ring)?,
            }),
            ["ring", ring, size] => {
                let (width, height) = size.split_once('x').ok_or_else(|| bad("size must be WIDTHxHEIGHT"))?;
                Params::Ring(RingParams {
                    ring: ring_of(ring)?,
                    width: width.parse().map_err(|_| bad("width is not a number"))?,
                    height: height.parse().map_err(|_| bad("height is not a number"))?,
                })
            }
            _ => return Err(bad("expected mos_..., pair_..., mirror_..., stack_... or ring_...")),
        };
        if params.name() != *name {
            return Err(bad(&format!("reads back as {}", params.name())));
        }
        params.validate()?;
        Ok(params)
    }
}

/// A list of cells in TOML: `[[cell]]` tables with `kind` = mos, pair, mirror, stack or ring.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub cell: Vec<CellEntry>,
}

pub fn read_sweep(path: &std::path::Path) -> Result<Vec<Params>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Read(path.display().to_string(), e.to_string()))?;
    parse_sweep(&text).map_err(|e| Error::Read(path.display().to_string(), e.to_string()))
}

pub fn parse_sweep(text: &str) -> Result<Vec<Params>> {
    let sweep: Sweep = toml::from_str(text).map_err(|e| Error::Read("sweep".into(), e.to_string()))?;
    sweep.cell.iter().map(CellEntry::params).collect()
}
