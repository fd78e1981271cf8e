//! Writers of the three views.

pub mod gds;
pub mod lef;
pub mod spice;

use crate::geom::Cell;
use crate::Result;
use std::path::{Path, PathBuf};

/// Write build/spice, build/gds and build/lef for one cell; returns the three paths.
pub fn write_views(cell: &Cell, out: &Path) -> Result<[PathBuf; 3]> {
    let paths = [
        out.join("spice").join(format!("{}.spice", cell.name)),
        out.join("gds").join(format!("{}.gds", cell.name)),
        out.join("lef").join(format!("{}.lef", cell.name)),
    ];
    for path in &paths {
        std::fs::create_dir_all(path.parent().unwrap())?;
    }
    std::fs::write(&paths[0], spice::netlist(cell))?;
    gds::write(cell, &paths[1])?;
    std::fs::write(&paths[2], lef::abstract_view(cell)?)?;
    Ok(paths)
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
