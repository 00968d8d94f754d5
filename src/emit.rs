//! GDS, LEF and SPICE views, written whole or not at all

use std::fs;
use std::path::{Path, PathBuf};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::Error;
use crate::device::{Layout, Shape};
use crate::geom::{fmt_um, Nm, Rect};
use crate::kit::{Kit, Layer};

/// Move a layout so that its bounding box starts at the origin.
pub fn normalise(layout: &mut Layout) {
    if let Some(bbox) = layout.bbox() {
        layout.translate(-bbox.x0, -bbox.y0);
    }
}

fn point(x: Nm, y: Nm) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

/// One structure: its own shapes, a reference to each placed cell, and its labels when it is the top.
fn gds_struct(kit: &Kit, layout: &Layout, top: bool) -> GdsStruct {
    let mut cell = GdsStruct::new(layout.name.clone());
    for layer in Layer::ALL {
        let spec = (kit.gds)(layer);
        for shape in layout.shapes.iter().filter(|s| s.layer == layer) {
            let Rect { x0, y0, x1, y1 } = shape.rect;
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: spec.layer,
                datatype: spec.datatype,
                xy: vec![point(x0, y0), point(x1, y0), point(x1, y1), point(x0, y1), point(x0, y0)],
                ..Default::default()
            }));
        }
    }
    for child in &layout.children {
        cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: child.layout.name.clone(),
            xy: point(child.dx, child.dy),
            ..Default::default()
        }));
    }

    // keep labels in the top structure only, so that no net below takes a second name
    if top {
        for label in &layout.labels {
            let spec = (kit.label)(label.layer).expect("labels sit on conductors");
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: spec.layer,
                texttype: spec.datatype,
                xy: point(label.x, label.y),
                ..Default::default()
            }));
        }
    }
    cell
}

/// Structures of every cell placed below, each once, inner ones first.
fn gds_children(kit: &Kit, layout: &Layout, done: &mut Vec<String>, out: &mut Vec<GdsStruct>) {
    for child in &layout.children {
        if done.contains(&child.layout.name) {
            continue;
        }
        gds_children(kit, &child.layout, done, out);
        done.push(child.layout.name.clone());
        out.push(gds_struct(kit, &child.layout, false));
    }
}

/// One GDS library with a structure for the layout and one for each cell placed in it.
pub fn gds_library(kit: &Kit, layout: &Layout) -> GdsLibrary {
    let mut lib = GdsLibrary::new("tuspa");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    let mut done = Vec::new();
    gds_children(kit, layout, &mut done, &mut lib.structs);
    lib.structs.push(gds_struct(kit, layout, true));
    lib
}

pub fn gds_bytes(kit: &Kit, layout: &Layout) -> Result<Vec<u8>, Error> {
    let mut bytes = Vec::new();
    gds_library(kit, layout)
        .write(&mut bytes)
        .map_err(|e| Error::new(format!("cannot write GDS of {}: {e:?}", layout.name)))?;
    Ok(bytes)
}

fn um(value: Nm) -> Decimal {
    Decimal::new(value, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

/// Conductor shapes grouped by LEF layer, for the shapes that pass a filter.
fn geometries(kit: &Kit, flat: &[Shape], keep: impl Fn(Option<&str>) -> bool) -> Vec<LefLayerGeometries> {
    let mut out = Vec::new();
    for layer in Layer::ALL.iter().filter(|l| l.is_routing()) {
        let Some(name) = (kit.lef_name)(*layer) else { continue };
        let shapes: Vec<LefGeometry> = flat
            .iter()
            .filter(|s| s.layer == *layer && keep(s.net.as_deref()))
            .map(|s| lef_rect(&s.rect))
            .collect();
        if !shapes.is_empty() {
            out.push(LefLayerGeometries { layer_name: name.to_string(), geometries: shapes, ..Default::default() });
        }
    }
    out
}

/// LEF abstract: each port's conductors as its pin, every other conductor as an obstruction.
pub fn lef_text(kit: &Kit, layout: &Layout, ports: &[String], origin: &str) -> Result<String, Error> {
    let bbox = layout.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
    let mut mac = LefMacro::new(layout.name.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(um(-bbox.x0), um(-bbox.y0)));
    mac.size = Some((um(bbox.width()), um(bbox.height())));
    let flat = layout.flatten();
    for port in ports {
        let layers = geometries(kit, &flat, |net| net == Some(port.as_str()));
        if layers.is_empty() {
            return Err(Error::new(format!("port {port} of {} has no conductor to put in its LEF pin", layout.name)));
        }
        let use_ = match port.as_str() {
            "VSS" => LefPinUse::Ground,
            "VDD" => LefPinUse::Power,
            _ => LefPinUse::Analog,
        };
        mac.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ..Default::default()
        });
    }
    mac.obs = geometries(kit, &flat, |net| net.is_none_or(|n| !ports.iter().any(|p| p == n)));
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.macros.push(mac);
    let text = lib.to_string().map_err(|e| Error::new(format!("cannot write LEF of {}: {e:?}", layout.name)))?;
    Ok(format!("# {} -- generated by {origin}; do not edit\n{text}", layout.name))
}

/// Files of one build, by path under the output folder.
pub type Views = Vec<(PathBuf, Vec<u8>)>;

/// Write every view into a scratch folder, then move each into place.
pub fn write_views(out: &Path, views: &Views) -> Result<(), Error> {
    let scratch = out.join(format!(".tuspa-{}", std::process::id()));
    let fail = |what: &str, path: &Path, e: std::io::Error| Error::new(format!("cannot {what} {}: {e}", path.display()));
    let result = (|| {
        for (rel, bytes) in views {
            let path = scratch.join(rel);
            fs::create_dir_all(path.parent().unwrap()).map_err(|e| fail("create", &path, e))?;
            fs::write(&path, bytes).map_err(|e| fail("write", &path, e))?;
        }
        for (rel, _) in views {
            let target = out.join(rel);
            fs::create_dir_all(target.parent().unwrap()).map_err(|e| fail("create", &target, e))?;
            fs::rename(scratch.join(rel), &target).map_err(|e| fail("move into", &target, e))?;
        }
        Ok(())
    })();
    let _ = fs::remove_dir_all(&scratch);
    result
}

/// Area of a layout's bounding box in um², for reports.
pub fn area_text(layout: &Layout) -> String {
    let bbox = layout.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
    format!("{} x {} um", fmt_um(bbox.width()), fmt_um(bbox.height()))
}
