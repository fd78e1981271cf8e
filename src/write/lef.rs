use crate::geom::{bbox, Cell, Layer, Rect};
use crate::tech::lef_layer;
use crate::{Error, Result};
use lef21::{LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPoint, LefPort, LefShape};
use rust_decimal::Decimal;

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(Decimal::new(r.x0, 3), Decimal::new(r.y0, 3)),
        LefPoint::new(Decimal::new(r.x1, 3), Decimal::new(r.y1, 3)),
    ))
}

fn group(layer: Layer, rects: Vec<&Rect>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: lef_layer(layer).expect("no LEF name for layer").to_string(),
        geometries: rects.into_iter().map(rect).collect(),
        ..Default::default()
    }
}

pub fn abstract_view(cell: &Cell) -> Result<String> {
    let outline = cell.bbox();
    let mut cell_macro = LefMacro::new(cell.name.clone());
    cell_macro.class = Some(LefMacroClass::Block { tp: None });
    cell_macro.origin = Some(LefPoint::new(Decimal::new(0, 0), Decimal::new(0, 0)));
    cell_macro.size = Some((Decimal::new(outline.width(), 3), Decimal::new(outline.height(), 3)));
    let metals = [Layer::Li, Layer::Met1, Layer::Met2];

    for port in &cell.ports {
        let mut layers = Vec::new();
        for layer in metals {
            let rects: Vec<&Rect> = cell.pins.iter().filter(|p| &p.net == port && p.layer == layer).map(|p| &p.rect).collect();
            if !rects.is_empty() {
                layers.push(group(layer, rects));
            }
        }
        if layers.is_empty() {
            return Err(Error::Lef(format!("{}: port {port} has no pin shape", cell.name)));
        }
        cell_macro.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            ..Default::default()
        });
    }

    // one obstruction per layer over all of its metal that is not a pin: a block routes
    // above a primitive on met2 and up, and leaves its li and met1 to it
    let shapes = cell.flat_shapes();
    for layer in metals {
        let inner = bbox(
            shapes
                .iter()
                .filter(|s| s.layer == layer)
                .map(|s| &s.rect)
                .filter(|r| !cell.pins.iter().any(|p| p.layer == layer && p.rect == **r)),
        );
        if let Some(cover) = inner {
            cell_macro.obs.push(group(layer, vec![&cover]));
        }
    }

    let mut lib = LefLibrary::new();
    lib.macros.push(cell_macro);
    lib.to_string().map_err(|e| Error::Lef(format!("{}: {e:?}", cell.name)))
}
