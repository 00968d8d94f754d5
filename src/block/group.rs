//! Matched groups of a block's own transistors

use std::collections::{BTreeMap, BTreeSet};

use serde::Deserialize;

use crate::device::{
    draw_bar_npc, draw_escape, draw_gate_strip, draw_mos_row, draw_tap_ring, met1_column_width, row_stack, Channel,
    Escape, GateGroup, Layout, MosRow, Placed, Side,
};
use crate::geom::{floor_grid, Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::tiler;

use super::Device;

const DUMMY: &str = "D";

/// Devices of a block drawn as one row, finger by finger, with end dummies.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub name: String,
    /// Device of each letter of the pattern.
    pub devices: BTreeMap<String, String>,
    /// One letter a finger, left to right, with the dummy D at each end.
    pub pattern: String,
    /// Nets that leave the ring downward; the others leave upward.
    #[serde(default)]
    pub down: Vec<String>,
}

/// One gate of the drawn row: a finger of a device, or a dummy on the rail.
#[derive(Clone, Debug)]
pub struct Gate {
    pub device: Option<String>,
    pub net: String,
}

/// A group's row as it is drawn and written.
#[derive(Clone, Debug)]
pub struct Row {
    pub gates: Vec<Gate>,
    /// Net of each source-drain column, one more than there are gates.
    pub columns: Vec<String>,
    pub gate: String,
    pub rail: String,
    pub kind: String,
    /// Finger width and gate length of every gate, um.
    pub w: f64,
    pub l: f64,
    /// Nets that are a source of some finger.
    pub sources: BTreeSet<String>,
}

/// Refuse a device that two groups draw, and return each grouped device with its group.
pub fn owners(groups: &[Group]) -> Result<BTreeMap<String, String>, String> {
    let mut owner: BTreeMap<String, String> = BTreeMap::new();
    for group in groups {
        for device in group.devices.values() {
            if let Some(first) = owner.insert(device.clone(), group.name.clone()) {
                let also = if first == group.name { "twice".to_string() } else { format!("and in group {first}") };
                return Err(format!("device {device} stands in group {} {also}; a device is drawn by one group", group.name));
            }
        }
    }
    Ok(owner)
}

/// Check a group against the block's devices and lay out its row, dummies included.
pub fn expand(group: &Group, devices: &[Device]) -> Result<Row, String> {
    let refuse = |message: String| format!("group {}: {message}", group.name);
    if group.devices.is_empty() {
        return Err(refuse("names no device".to_string()));
    }

    // Take capitals only, since the centroid check marks a dummy inside the row with x.
    let mut found: Vec<(&str, &Device)> = Vec::new();
    for (letter, name) in &group.devices {
        if letter == DUMMY {
            return Err(refuse(format!("the letter {DUMMY} is the dummy; give device {name} another letter")));
        }
        if letter.len() != 1 || !letter.chars().all(|c| c.is_ascii_uppercase()) {
            return Err(refuse(format!("'{letter}' is not one capital letter")));
        }
        let device = devices
            .iter()
            .find(|d| &d.name == name)
            .ok_or_else(|| refuse(format!("letter {letter} names {name}, which is no device of the block")))?;
        found.push((letter.as_str(), device));
    }

    // devices alike in type, size and body
    let (_, first) = found[0];
    for (_, device) in &found[1..] {
        let differ = [
            (device.kind != first.kind, "type"),
            (device.w != first.w, "w"),
            (device.l != first.l, "l"),
            (device.b != first.b, "body"),
            (device.g != first.g, "gate net"),
        ];
        if let Some((_, what)) = differ.iter().find(|(d, _)| *d) {
            return Err(refuse(format!(
                "devices {} and {} differ in {what}; a group matches devices of one type, w, l, body and gate",
                first.name, device.name
            )));
        }
    }

    // pattern: end dummies, known letters, one letter a finger
    let row = tiler::parse_row(&group.pattern).map_err(|e| refuse(e.message))?;
    tiler::check_end_dummies(&row, DUMMY).map_err(|e| refuse(e.message))?;
    if let Some(bad) = row.iter().find(|t| t.as_str() != DUMMY && !group.devices.contains_key(t.as_str())) {
        return Err(refuse(format!("pattern has the letter '{bad}', which names no device of the group")));
    }
    for (letter, device) in &found {
        let count = tiler::positions(&row, letter).len();
        if count != device.fingers {
            return Err(refuse(format!(
                "pattern has {count} of the letter {letter}, but device {} has {} fingers",
                device.name, device.fingers
            )));
        }
    }

    // centroids: one for all devices
    let letters: Vec<&str> = found.iter().map(|(l, _)| *l).collect();
    tiler::check_centroid_ratio(&row, &letters).map_err(|e| refuse(e.message))?;

    // lay out the columns, with a dummy wherever two fingers share no net
    let rail = first.b.clone();
    let by_letter: BTreeMap<&str, &Device> = found.iter().copied().collect();
    let dummy = || Gate { device: None, net: rail.clone() };
    let mut gates = vec![dummy()];
    let mut columns: Vec<String> = Vec::new();
    let mut tokens = vec![DUMMY.to_string()];
    for letter in &row[1..row.len() - 1] {
        let device = by_letter[letter.as_str()];
        let last = columns.last().cloned();
        let left = match &last {
            Some(net) if *net == device.s || *net == device.d => net.clone(),
            _ => device.s.clone(),
        };
        match last {
            None => columns.extend([left.clone(), left.clone()]),
            Some(net) if net != left => {
                gates.push(dummy());
                tokens.push("x".to_string());
                columns.push(left.clone());
            }
            Some(_) => {}
        }
        let right = if left == device.s { device.d.clone() } else { device.s.clone() };
        gates.push(Gate { device: Some(device.name.clone()), net: device.g.clone() });
        tokens.push(letter.clone());
        columns.push(right);
    }
    gates.push(dummy());
    tokens.push(DUMMY.to_string());
    columns.push(columns.last().cloned().expect("a row has columns"));

    // check that the dummies inside keep every centroid at the middle
    tiler::check_centred(&tokens, &letters)
        .map_err(|e| refuse(format!("with a dummy (x) between devices that share no net, {}", e.message)))?;

    // nets that leave downward: each one of the row's own
    for net in &group.down {
        if *net != first.g && !columns.contains(net) {
            return Err(refuse(format!("down names {net}, which is no net of the group's row")));
        }
    }

    let sources = found.iter().map(|(_, d)| d.s.clone()).collect();
    Ok(Row { gates, columns, gate: first.g.clone(), rail, kind: first.kind.clone(), w: first.w, l: first.l, sources })
}

/// Draw a group's row in its own tap ring, with its nets named as the block names them.
///
/// The gates are contacted above the row and strapped on the left; every dummy is contacted
/// below and tied down to the ring on li. Each net has a metal-2 track over the row and a
/// vertical strap beside it, and leaves the ring on metal 2. The gate, the sources and the
/// rail stand on the left, the rail outermost and joined to the ring; the drains on the right.
/// The straps stand two pitches apart, so every net may leave upward or downward.
pub fn draw(kit: &Kit, cell: &str, name: &str, row: &Row, down: &[String], w: Nm, l: Nm) -> Placed {
    let r = &kit.rules;
    let grid = r.grid.value;
    let channel = if row.kind == "pfet" { Channel::P } else { Channel::N };
    let m1_col = met1_column_width(kit);
    let via = r.via_size.value;

    // one track a net, in the order the row meets them
    let mut nets: Vec<String> = Vec::new();
    for net in &row.columns {
        if !nets.contains(net) {
            nets.push(net.clone());
        }
    }
    let stack = row_stack(kit, w, nets.len().max(2));
    let gaps = nets.len().max(2) as Nm - 1;
    let step = floor_grid((stack.track_top - stack.track_bottom) / gaps, grid);
    let track_y = |net: &str| -> Nm {
        let index = nets.iter().position(|n| n == net).expect("every column net has a track") as Nm;
        if index == gaps { stack.track_bottom } else { stack.track_top - index * step }
    };

    // fingers with the gates' bar above and each dummy's own bar below
    let mut groups: Vec<GateGroup> = Vec::new();
    for (index, gate) in row.gates.iter().enumerate() {
        let side = if gate.device.is_some() { Side::Top } else { Side::Bottom };
        match groups.last_mut() {
            Some(last) if side == Side::Top && last.side == Side::Top && last.first + last.count == index => last.count += 1,
            _ => groups.push(GateGroup { first: index, count: 1, net: gate.net.clone(), side, outward: None }),
        }
    }
    let mos = MosRow { channel, w, l, columns: row.columns.clone(), groups, met1_reach: stack.reach, bar_gap: stack.bar_gap, gate_w: Vec::new() };
    let mut out = Layout::new(cell);
    let plan = draw_mos_row(kit, &mos, &mut out);
    let strip = draw_gate_strip(kit, &plan, Side::Top, &row.gate, &mut out).expect("a group has fingers");
    draw_bar_npc(kit, &plan, w, &stack, false, &mut out);

    // straps: gate innermost on the left, then sources, then the rail; drains on the right
    let mut left = vec![row.gate.clone()];
    left.extend(nets.iter().filter(|n| row.sources.contains(*n) && **n != row.gate && **n != row.rail).cloned());
    if nets.contains(&row.rail) && row.rail != row.gate {
        left.push(row.rail.clone());
    }
    let right: Vec<String> = nets.iter().filter(|n| !left.contains(n)).cloned().collect();
    // Stand the straps two pitches apart, so that any two of them can run on metal 3 side by side.
    let pitch = 2 * (m1_col + r.met1_space.value);
    let inner_left = plan.column_x[0] - m1_col / 2 - r.met1_space.value;
    let half_track = (via + 2 * r.met2_via_enclosure.value) / 2;
    let y0 = stack.track_bottom - half_track - r.met2_space.value;
    let y1 = strip.y1;
    let mut straps: Vec<(String, Rect)> = Vec::new();
    for (order, net) in left.iter().enumerate() {
        let x1 = inner_left - order as Nm * pitch;
        straps.push((net.clone(), Rect::new(x1 - m1_col, y0, x1, y1)));
    }
    for (order, net) in right.iter().enumerate() {
        let x0 = plan.width - inner_left + order as Nm * pitch;
        straps.push((net.clone(), Rect::new(x0, y0, x0 + m1_col, y1)));
    }
    for (net, rect) in &straps {
        out.add(Layer::Met1, *rect, Some(net));
    }
    let gate_strap = straps[0].1;
    out.add(Layer::Met1, Rect::new(gate_strap.x0, strip.y0, strip.x1, strip.y1), Some(&row.gate));

    // tracks on metal 2, with vias to their columns and their strap
    let track_end = via / 2 + r.met2_via_enclosure_dir.value;
    for net in &nets {
        let y = track_y(net);
        let mut xs: Vec<Nm> = row.columns.iter().zip(&plan.column_x).filter(|(n, _)| *n == net).map(|(_, x)| *x).collect();
        let strap = straps.iter().find(|(n, _)| n == net).expect("every track has a strap").1;
        xs.push((strap.x0 + strap.x1) / 2);
        let x0 = xs.iter().min().unwrap() - track_end;
        let x1 = xs.iter().max().unwrap() + track_end;
        out.add(Layer::Met2, Rect::new(x0, y - half_track, x1, y + half_track), Some(net));
        for x in xs {
            out.add(Layer::Via, Rect::new(x - via / 2, y - via / 2, x + via / 2, y + via / 2), Some(net));
        }
    }

    // ring on the rail
    let core = out.bbox().expect("row has shapes");
    let clearance = r.implant_enclosure.value + r.implant_space.value;
    let ring = draw_tap_ring(kit, core.grow(clearance), &row.rail, channel, &mut out);

    // join the rail's strap to the ring, and tie every dummy down to it on li
    if let Some((net, rect)) = straps.iter().find(|(n, _)| *n == row.rail) {
        out.add(Layer::Met1, Rect::new(ring.met1_outer.x0, rect.y0, rect.x1, rect.y1), Some(net));
    }
    let enclosure = r.li_licon_enclosure_dir.value;
    for (side, net, licon) in &plan.bar_licons {
        if *side == Side::Bottom && *net == row.rail {
            let li = Rect::new(licon.x0, ring.li_inner.y0 - r.li_width.value, licon.x1, licon.y1 + enclosure);
            out.add(Layer::Li, li, Some(net));
        }
    }

    // escape every strap
    for (net, rect) in &straps {
        let way = if down.contains(net) { Escape::Down } else { Escape::Up };
        draw_escape(kit, rect, net, way, &ring, &mut out);
    }
    out.pin(Layer::Met1, ring.bottom_band(), &row.rail);
    out.pin(Layer::Met1, ring.top_band(), &row.rail);

    let mut placed_nets: BTreeMap<String, String> = nets.iter().map(|n| (n.clone(), n.clone())).collect();
    for net in [&row.gate, &row.rail] {
        placed_nets.insert(net.clone(), net.clone());
    }
    Placed { instance: name.to_string(), layout: out, dx: 0, dy: 0, nets: placed_nets }
}
