use crate::geom::{Cell, Cut, Rect};
use crate::tech::{gds_label, gds_layer};
use crate::{Error, Result};
use chrono::NaiveDate;
use gds21::{GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::collections::BTreeSet;
use std::path::Path;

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

pub fn library(cell: &Cell) -> GdsLibrary {
    let mut lib = GdsLibrary::new("kagstack");
    lib.dates = dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);

    let kinds: BTreeSet<(Cut, i64)> = cell.cuts.iter().filter(|a| a.cols * a.rows > 1).map(|a| (a.cut, a.size)).collect();
    for (cut, size) in &kinds {
        let mut one = GdsStruct::new(cut_cell_name(*cut));
        one.dates = dates();
        one.elems.push(boundary(gds_layer(cut.layer()), &Rect::new(0, 0, *size, *size)));
        lib.structs.push(one);
    }

    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = dates();
    for shape in &cell.shapes {
        top.elems.push(boundary(gds_layer(shape.layer), &shape.rect));
    }
    for array in &cell.cuts {
        if array.cols * array.rows == 1 {
            top.elems.push(boundary(gds_layer(array.cut.layer()), &array.bbox()));
            continue;
        }
        // an unused direction still gets a non-zero step
        let step_x = if array.cols > 1 { array.pitch_x } else { 2 * array.size };
        let step_y = if array.rows > 1 { array.pitch_y } else { 2 * array.size };
        top.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name: cut_cell_name(array.cut).to_string(),
            xy: [
                point(array.x0, array.y0),
                point(array.x0 + step_x * array.cols as i64, array.y0),
                point(array.x0, array.y0 + step_y * array.rows as i64),
            ],
            cols: array.cols as i16,
            rows: array.rows as i16,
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
    lib
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    library(cell).save(path).map_err(|e| Error::Gds(format!("{}: {e:?}", path.display())))
}
