//! Writers of the three views.

pub mod gds;
pub mod lef;
pub mod spice;

use crate::geom::Cell;
use crate::{Error, Result};
use std::path::{Path, PathBuf};

/// Every view of a cell must stay under this many bytes.
pub const VIEW_LIMIT: usize = 50_000;

/// The SPICE, GDS and LEF of one cell in memory, refused when any of them reaches the limit.
pub fn views(cell: &Cell) -> Result<[Vec<u8>; 3]> {
    let views = [spice::netlist(cell).into_bytes(), gds::bytes(cell)?, lef::abstract_view(cell)?.into_bytes()];
    for (view, bytes) in ["SPICE", "GDS", "LEF"].into_iter().zip(&views) {
        if bytes.len() >= VIEW_LIMIT {
            return Err(Error::ViewSize { cell: cell.name.clone(), view, bytes: bytes.len(), limit: VIEW_LIMIT });
        }
    }
    Ok(views)
}

pub fn paths(name: &str, out: &Path) -> [PathBuf; 3] {
    [
        out.join("spice").join(format!("{name}.spice")),
        out.join("gds").join(format!("{name}.gds")),
        out.join("lef").join(format!("{name}.lef")),
    ]
}

/// Write views already made and checked; returns the three paths.
pub fn write_made(name: &str, views: &[Vec<u8>; 3], out: &Path) -> Result<[PathBuf; 3]> {
    let paths = paths(name, out);
    for (path, bytes) in paths.iter().zip(views) {
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(path, bytes)?;
    }
    Ok(paths)
}

/// Write build/spice, build/gds and build/lef for one cell; returns the three paths.
pub fn write_views(cell: &Cell, out: &Path) -> Result<[PathBuf; 3]> {
    write_made(&cell.name, &views(cell)?, out)
}

/// Nanometres as micrometres, without trailing zeros.
pub fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let nm = nm.abs();
    let whole = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}
