//! Plain rows of a block's own transistors

use std::collections::BTreeMap;

use crate::device::{
    draw_bar_npc, draw_escape, draw_gate_strip, draw_mos_row, draw_tap_ring, met1_column_width, row_stack, Channel,
    Escape, GateGroup, Layout, MosRow, Placed, Side,
};
use crate::geom::{Nm, Rect};
use crate::kit::{Kit, Layer};

use super::Device;

/// Ports of a row cell, by terminal.
pub const PORTS: [&str; 4] = ["D", "G", "S", "B"];

/// Draw one device as a row of its fingers in its own tap ring, placed with its terminals' nets.
///
/// Columns alternate source and drain from a source at the left. Gates are contacted above the
/// row and strapped on the left; the drain strap stands on the right. The body is the ring, and
/// a source on the body's net joins the ring on metal 1.
pub fn draw(kit: &Kit, cell: &str, dev: &Device, w: Nm, l: Nm) -> Placed {
    let r = &kit.rules;
    let channel = if dev.kind == "pfet" { Channel::P } else { Channel::N };
    let m1_col = met1_column_width(kit);
    let via = r.via_size.value;
    let stack = row_stack(kit, w, 2);
    let mut out = Layout::new(cell);

    // fingers and their contacts
    let columns: Vec<String> = (0..=dev.fingers).map(|j| if j % 2 == 0 { "S".to_string() } else { "D".to_string() }).collect();
    let groups = vec![GateGroup { first: 0, count: dev.fingers, net: "G".into(), side: Side::Top, outward: None }];
    let mos = MosRow {
        channel,
        w,
        l,
        gate_w: Vec::new(),
        columns: columns.clone(),
        groups,
        met1_reach: stack.reach,
        bar_gap: stack.bar_gap,
    };
    let plan = draw_mos_row(kit, &mos, &mut out);
    let strip = draw_gate_strip(kit, &plan, Side::Top, "G", &mut out).expect("every gate sits in the top group");
    draw_bar_npc(kit, &plan, w, &stack, false, &mut out);

    // straps: gate inside and source outside on the left, drain on the right
    let pitch = m1_col + r.met1_space.value;
    let inner_left = plan.column_x[0] - m1_col / 2 - r.met1_space.value;
    let half_track = (via + 2 * r.met2_via_enclosure.value) / 2;
    let y0 = stack.track_bottom - half_track - r.met2_space.value;
    let y1 = strip.y1;
    let left = |order: Nm| Rect::new(inner_left - order * pitch - m1_col, y0, inner_left - order * pitch, y1);
    let gate = left(0);
    let source = left(1);
    let drain = Rect::new(plan.width - gate.x1, y0, plan.width - gate.x0, y1);
    for (net, rect) in [("G", gate), ("S", source), ("D", drain)] {
        out.add(Layer::Met1, rect, Some(net));
    }
    out.add(Layer::Met1, Rect::new(gate.x0, strip.y0, strip.x1, strip.y1), Some("G"));

    // tracks on metal 2, drain above source, with vias to columns and straps
    let track_end = via / 2 + r.met2_via_enclosure_dir.value;
    let centre = |rect: &Rect| (rect.x0 + rect.x1) / 2;
    for (net, y, strap) in [("D", stack.track_top, drain), ("S", stack.track_bottom, source)] {
        let mut xs: Vec<Nm> = columns.iter().zip(&plan.column_x).filter(|(n, _)| *n == net).map(|(_, x)| *x).collect();
        xs.push(centre(&strap));
        let x0 = xs.iter().min().unwrap() - track_end;
        let x1 = xs.iter().max().unwrap() + track_end;
        out.add(Layer::Met2, Rect::new(x0, y - half_track, x1, y + half_track), Some(net));
        for x in xs {
            out.add(Layer::Via, Rect::new(x - via / 2, y - via / 2, x + via / 2, y + via / 2), Some(net));
        }
    }

    // ring on the body's net
    let core = out.bbox().expect("row has shapes");
    let clearance = r.implant_enclosure.value + r.implant_space.value;
    let ring = draw_tap_ring(kit, core.grow(clearance), "B", channel, &mut out);

    // source onto the ring, or out on its own
    if dev.s == dev.b {
        out.add(Layer::Met1, Rect::new(ring.met1_outer.x0, source.y0, source.x1, source.y1), Some("S"));
    } else {
        draw_escape(kit, &source, "S", Escape::Down, &ring, &mut out);
    }
    draw_escape(kit, &gate, "G", Escape::Up, &ring, &mut out);
    draw_escape(kit, &drain, "D", Escape::Up, &ring, &mut out);
    out.pin(Layer::Met1, ring.bottom_band(), "B");
    out.pin(Layer::Met1, ring.top_band(), "B");

    let nets: BTreeMap<String, String> =
        PORTS.iter().zip([&dev.d, &dev.g, &dev.s, &dev.b]).map(|(port, net)| (port.to_string(), net.to_string())).collect();
    Placed { instance: dev.name.clone(), layout: out, dx: 0, dy: 0, nets }
}
