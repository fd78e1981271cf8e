use crate::geom::{Cell, Cut, CutArray, Placement, Rect, Shape, Unit};
use crate::tech::{gds_label, gds_layer};
use crate::{Error, Result};
use chrono::NaiveDate;
use gds21::{GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use std::collections::{BTreeMap, BTreeSet};

fn dates() -> GdsDateTimes {
    // fixed, so that equal parameters give equal bytes
    let stamp = NaiveDate::from_ymd_opt(2026, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: stamp, accessed: stamp }
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
        ..Default::default()
    })
}

pub fn cut_cell_name(cut: Cut) -> &'static str {
    match cut {
        Cut::Licon => "kagstack_licon",
        Cut::Mcon => "kagstack_mcon",
        Cut::Via => "kagstack_via",
    }
}

/// The most columns or rows that one GDS array reference holds: its counts are 16-bit signed.
pub const ARRAY_LIMIT: u32 = i16::MAX as u32;

fn count(cell: &Cell, what: &'static str, n: u32) -> Result<i16> {
    i16::try_from(n).map_err(|_| Error::ArrayCount { cell: cell.name.clone(), what, count: n, limit: ARRAY_LIMIT })
}

/// Boundaries for shapes and single cuts, array references for rows of cuts.
fn elements(cell: &Cell, shapes: &[Shape], cuts: &[CutArray]) -> Result<Vec<GdsElement>> {
    let mut elems: Vec<GdsElement> = shapes.iter().map(|s| boundary(gds_layer(s.layer), &s.rect)).collect();
    for array in cuts {
        if array.cols * array.rows == 1 {
            elems.push(boundary(gds_layer(array.cut.layer()), &array.bbox()));
            continue;
        }
        // an unused direction still gets a non-zero step
        let step_x = if array.cols > 1 { array.pitch_x } else { 2 * array.size };
        let step_y = if array.rows > 1 { array.pitch_y } else { 2 * array.size };
        elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name: cut_cell_name(array.cut).to_string(),
            xy: [
                point(array.x0, array.y0),
                point(array.x0 + step_x * array.cols as i64, array.y0),
                point(array.x0, array.y0 + step_y * array.rows as i64),
            ],
            cols: count(cell, "a cut row", array.cols)?,
            rows: count(cell, "a cut column", array.rows)?,
            ..Default::default()
        }));
    }
    Ok(elems)
}

fn unit_name(placement: &Placement) -> String {
    if placement.mirrored {
        format!("{}_flip", placement.unit.name)
    } else {
        placement.unit.name.clone()
    }
}

pub fn library(cell: &Cell) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new("kagstack");
    lib.dates = dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);

    // each unit once, flipped where a mirrored row places it
    let mut units: BTreeMap<String, (&Unit, bool)> = BTreeMap::new();
    for placement in &cell.placements {
        match units.get(&unit_name(placement)) {
            Some((unit, _)) if **unit != *placement.unit => {
                return Err(Error::Gds(format!("{}: two different units named {}", cell.name, unit.name)));
            }
            Some(_) => {}
            None => {
                units.insert(unit_name(placement), (&placement.unit, placement.mirrored));
            }
        }
    }

    let unit_cuts = units.values().flat_map(|(unit, _)| unit.cuts.iter());
    let kinds: BTreeSet<(Cut, i64)> = cell.cuts.iter().chain(unit_cuts).filter(|a| a.cols * a.rows > 1).map(|a| (a.cut, a.size)).collect();
    for (cut, size) in &kinds {
        let mut one = GdsStruct::new(cut_cell_name(*cut));
        one.dates = dates();
        one.elems.push(boundary(gds_layer(cut.layer()), &Rect::new(0, 0, *size, *size)));
        lib.structs.push(one);
    }
    for (name, (unit, mirrored)) in &units {
        let flip = |r: &Rect| if *mirrored { r.mirror_y() } else { *r };
        let shapes: Vec<Shape> = unit.shapes.iter().map(|s| Shape { layer: s.layer, rect: flip(&s.rect) }).collect();
        let cuts: Vec<CutArray> = unit.cuts.iter().map(|a| CutArray { y0: flip(&a.bbox()).y0, ..a.clone() }).collect();
        let mut one = GdsStruct::new(name.clone());
        one.dates = dates();
        one.elems = elements(cell, &shapes, &cuts)?;
        lib.structs.push(one);
    }

    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = dates();
    top.elems = elements(cell, &cell.shapes, &cell.cuts)?;
    for placement in &cell.placements {
        let name = unit_name(placement);
        if placement.cols == 1 {
            top.elems.push(GdsElement::GdsStructRef(GdsStructRef { name, xy: point(placement.x0, placement.y0), ..Default::default() }));
            continue;
        }
        top.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name,
            xy: [
                point(placement.x0, placement.y0),
                point(placement.x0 + placement.pitch * placement.cols as i64, placement.y0),
                point(placement.x0, placement.y0 + placement.pitch),
            ],
            cols: count(cell, "a unit row", placement.cols)?,
            rows: 1,
            ..Default::default()
        }));
    }
    for pin in &cell.pins {
        let (layer, text, purpose) = gds_label(pin.layer).expect("pin on a layer with no label purpose");
        top.elems.push(boundary((layer, purpose), &pin.rect));
        let (cx2, cy2) = pin.rect.centre2();
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer,
            texttype: text,
            xy: point(cx2 / 2, cy2 / 2),
            ..Default::default()
        }));
    }
    lib.structs.push(top);
    Ok(lib)
}

/// The GDS stream of a cell, as written to its file.
pub fn bytes(cell: &Cell) -> Result<Vec<u8>> {
    let mut bytes = Vec::new();
    library(cell)?.write(&mut bytes).map_err(|e| Error::Gds(format!("{}: {e:?}", cell.name)))?;
    Ok(bytes)
}


