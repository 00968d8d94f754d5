//! Cascoded current mirror, interdigitated with end dummies, in its guard ring

use serde::Deserialize;

use crate::Error;
use crate::device::{
    draw_bar_npc, draw_escape, draw_gate_strip, draw_mos_row, draw_tap_ring, dummy_heads, met1_column_width, row_stack,
    Channel, Escape, GateGroup, Layout, MosRow, Outward, Side,
};
use crate::geom::{floor_grid, fmt_um, Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::netlist::Subckt;
use crate::tiler;
use super::Built;

const DUMMY: &str = "D";
const REFERENCE: &str = "R";
const OUTPUT: &str = "O";

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorCascode {
    pub name: String,
    /// "n" or "p".
    pub channel: String,
    /// Finger width and gate length of every finger, um.
    pub w: f64,
    pub l: f64,
    pub rows: usize,
    /// Every row; each R or O is a unit of two bottom and two cascode fingers.
    pub pattern: String,
}

/// Supply rail of a channel: bottom sources, body, ring and dummy gates.
pub fn rail(channel: Channel) -> &'static str {
    match channel {
        Channel::N => "VSS",
        Channel::P => "VDD",
    }
}

/// Port order of the subcircuit.
pub fn ports(channel: Channel) -> [&'static str; 4] {
    ["IN", "OUT", "VC", rail(channel)]
}

/// Sizes in nm after the checks.
#[derive(Clone, Debug)]
struct Checked {
    channel: Channel,
    w: Nm,
    l: Nm,
    rows: Vec<tiler::Row>,
}

impl Checked {
    fn rail(&self) -> &'static str {
        rail(self.channel)
    }
}

fn check(kit: &Kit, desc: &MirrorCascode) -> Result<Checked, Error> {
    let channel = match desc.channel.as_str() {
        "n" => Channel::N,
        "p" => Channel::P,
        other => {
            return Err(Error::new(format!("channel = '{other}' is neither 'n' nor 'p'")));
        }
    };
    let (w, l) = super::check_mos_size(kit, desc.w, desc.l)?;
    if desc.rows == 0 {
        return Err(Error::new("rows = 0: a mirror needs at least one row".to_string()));
    }

    // pattern: dummies at the ends, R and O only, one centroid
    let row = tiler::parse_row(&desc.pattern)?;
    tiler::check_end_dummies(&row, DUMMY)?;
    if let Some(bad) = row.iter().find(|t| !matches!(t.as_str(), REFERENCE | OUTPUT | DUMMY)) {
        return Err(Error::new(format!(
            "pattern '{}' has the unit '{bad}'; a mirror has only R, O and the dummy D",
            desc.pattern
        )));
    }
    tiler::check_centroid_ratio(&row, &[REFERENCE, OUTPUT])?;
    Ok(Checked { channel, w, l, rows: vec![row; desc.rows] })
}

/// What a finger does in the mirror.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Bottom,
    Cascode,
    Dummy,
}

/// One finger: its role, its side (R or O) and its gate index in the row.
struct Finger {
    role: Role,
    side: String,
    gate: usize,
}

/// Drain of a side's cascode.
fn drain_net(side: &str) -> &'static str {
    if side == REFERENCE { "IN" } else { "OUT" }
}

/// Node between a side's bottom device and its cascode.
fn middle_net(side: &str) -> String {
    format!("X{side}")
}

fn gate_net(role: Role, rail: &str) -> String {
    match role {
        Role::Bottom => "IN".to_string(),
        Role::Cascode => "VC".to_string(),
        Role::Dummy => rail.to_string(),
    }
}

/// Gates, column nets and bar groups of one row.
fn expand_row(row: &tiler::Row, rail: &str) -> (Vec<Finger>, Vec<String>, Vec<GateGroup>) {
    let mut fingers = Vec::new();
    let mut columns = vec![rail.to_string()];
    for unit in row {
        let gate = fingers.len();
        if unit == DUMMY {
            fingers.push(Finger { role: Role::Dummy, side: DUMMY.into(), gate });
            columns.push(rail.to_string());
            continue;
        }
        let middle = middle_net(unit);
        let roles = [Role::Bottom, Role::Cascode, Role::Cascode, Role::Bottom];
        let nets = [middle.clone(), drain_net(unit).to_string(), middle, rail.to_string()];
        for (offset, (role, net)) in roles.into_iter().zip(nets).enumerate() {
            fingers.push(Finger { role, side: unit.clone(), gate: gate + offset });
            columns.push(net);
        }
    }

    // one bar for each run of gates on one net
    let last = fingers.len() - 1;
    let mut groups: Vec<GateGroup> = Vec::new();
    for finger in &fingers {
        let net = gate_net(finger.role, rail);
        if finger.role == Role::Dummy {
            let outward = if finger.gate == 0 { Outward::Left } else { Outward::Right };
            groups.push(GateGroup { first: finger.gate, count: 1, net, side: Side::Top, outward: Some(outward) });
            continue;
        }
        let side = if finger.role == Role::Bottom { Side::Top } else { Side::Bottom };
        match groups.last_mut() {
            Some(group) if group.net == net && group.first + group.count == finger.gate => group.count += 1,
            _ => groups.push(GateGroup { first: finger.gate, count: 1, net, side, outward: None }),
        }
    }

    // Widen the lone gate beside each end dummy away from it: a bar widened toward the
    // dummy would come closer than poly.2 to the dummy's own bar at short L.
    for group in &mut groups {
        if group.count == 1 && group.outward.is_none() {
            if group.first == 1 {
                group.outward = Some(Outward::Right);
            } else if group.first == last - 1 {
                group.outward = Some(Outward::Left);
            }
        }
    }
    (fingers, columns, groups)
}

/// Write the subcircuit from the same rows that the layout draws.
fn netlist(kit: &Kit, desc: &MirrorCascode, checked: &Checked) -> Subckt {
    let rail = checked.rail();
    let model = match checked.channel {
        Channel::N => kit.nmos,
        Channel::P => kit.pmos,
    };
    let mut sub = Subckt::new(&desc.name, &ports(checked.channel));
    let (w, l) = (fmt_um(checked.w), fmt_um(checked.l));
    let mut count = std::collections::BTreeMap::new();
    for row in &checked.rows {
        let (fingers, columns, _) = expand_row(row, rail);
        for finger in fingers {
            let left = columns[finger.gate].as_str();
            let right = columns[finger.gate + 1].as_str();
            let middle = middle_net(&finger.side);
            let (prefix, source) = match finger.role {
                Role::Bottom => (format!("M{}", finger.side), rail),
                Role::Cascode => (format!("MC{}", finger.side), middle.as_str()),
                Role::Dummy => ("MD".to_string(), rail),
            };
            let drain = if left == source { right } else { left };
            let gate = gate_net(finger.role, rail);
            let n = count.entry(prefix.clone()).or_insert(0);
            *n += 1;
            sub.mos(&format!("{prefix}{n}"), model, [drain, &gate, source, rail], &w, &l);
        }
    }
    sub
}

pub fn build(kit: &Kit, desc: &MirrorCascode) -> Result<Built, Error> {
    let checked = check(kit, desc)?;
    let layout = draw(kit, desc, &checked);
    let netlist = netlist(kit, desc, &checked);
    Ok(Built { layout, netlist })
}

/// Which side of the rows a vertical strap stands on.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Beside {
    Left,
    Right,
}

fn draw(kit: &Kit, desc: &MirrorCascode, checked: &Checked) -> Layout {
    let r = &kit.rules;
    let grid = r.grid.value;
    let w = checked.w;
    let rail = checked.rail();
    let m1_col = met1_column_width(kit);
    let via = r.via_size.value;

    // five source-drain tracks on metal 2 over each row, top to bottom
    let tracks = ["IN", "XR", rail, "XO", "OUT"];
    let track = via + 2 * r.met2_via_enclosure.value;
    let gaps = tracks.len() as Nm - 1;
    let stack = row_stack(kit, w, tracks.len());
    let row_pitch = stack.row_pitch;
    let (track_top, track_bottom) = (stack.track_top, stack.track_bottom);
    let track_step = floor_grid((track_top - track_bottom) / gaps, grid);
    let track_y = |net: &str| -> Nm {
        let index = tracks.iter().position(|t| *t == net).expect("every column net has a track") as Nm;
        if index == gaps { track_bottom } else { track_top - index * track_step }
    };

    let mut out = Layout::new(&desc.name);
    let mut row_width = 0;
    let mut column_x = Vec::new();
    let mut dummy_licons: Vec<(Outward, Rect)> = Vec::new();
    let mut gate_strips: Vec<(Side, Rect)> = Vec::new();
    let mut vias: Vec<(String, Nm, Nm)> = Vec::new();
    let mut row_columns: Vec<Vec<String>> = Vec::new();
    for (index, row) in checked.rows.iter().enumerate() {
        let y = index as Nm * row_pitch;
        let (_, columns, groups) = expand_row(row, rail);
        let mos = MosRow {
            channel: checked.channel,
            w,
            l: checked.l,
            gate_w: Vec::new(),
            columns: columns.clone(),
            groups,
            met1_reach: stack.reach,
            bar_gap: stack.bar_gap,
        };
        let mut part = Layout::new("row");
        let plan = draw_mos_row(kit, &mos, &mut part);
        row_width = plan.width;
        column_x = plan.column_x.clone();

        // gate contacts up to a metal-1 strip per side: bottom gates above, cascode gates below
        for (side, net) in [(Side::Top, "IN"), (Side::Bottom, "VC")] {
            if let Some(strip) = draw_gate_strip(kit, &plan, side, net, &mut part) {
                gate_strips.push((side, strip.translate(0, y)));
            }
        }

        // dummy heads, tied to the ring later
        dummy_licons.extend(dummy_heads(&plan, rail).into_iter().map(|(side, rect)| (side, rect.translate(0, y))));

        // nitride cut over each side's poly contacts
        draw_bar_npc(kit, &plan, w, &stack, index + 1 < checked.rows.len(), &mut part);

        // vias from each column to its track
        for (j, net) in columns.iter().enumerate() {
            vias.push((net.clone(), plan.column_x[j], track_y(net) + y));
        }
        row_columns.push(columns);

        part.translate(0, y);
        out.append(part);
    }

    // vertical straps beside the rows; the gate nets take the innermost place on their side
    let strap_pitch = m1_col + r.met1_space.value;
    let inner_left = column_x[0] - m1_col / 2 - r.met1_space.value;
    let strap_y0 = gate_strips.iter().map(|(_, s)| s.y0).min().unwrap();
    let strap_y1 = gate_strips.iter().map(|(_, s)| s.y1).max().unwrap();
    let strap = |order: Nm, beside: Beside| -> Rect {
        let x1 = inner_left - order * strap_pitch;
        let rect = Rect::new(x1 - m1_col, strap_y0, x1, strap_y1);
        match beside {
            Beside::Left => rect,
            Beside::Right => Rect::new(row_width - rect.x1, rect.y0, row_width - rect.x0, rect.y1),
        }
    };
    let straps = [
        ("IN", strap(0, Beside::Left)),
        ("XR", strap(1, Beside::Left)),
        (rail, strap(2, Beside::Left)),
        ("VC", strap(0, Beside::Right)),
        ("XO", strap(1, Beside::Right)),
        ("OUT", strap(2, Beside::Right)),
    ];
    for (net, rect) in &straps {
        out.add(Layer::Met1, *rect, Some(net));
    }

    // gate strips run to their own strap, so the bottom gates join IN there
    for (side, strip) in &gate_strips {
        let (net, rect) = if *side == Side::Top {
            ("IN", Rect::new(straps[0].1.x0, strip.y0, strip.x1, strip.y1))
        } else {
            ("VC", Rect::new(strip.x0, strip.y0, straps[3].1.x1, strip.y1))
        };
        out.add(Layer::Met1, rect, Some(net));
    }

    // tracks on metal 2, from the first to the last via of their net
    let half_track = track / 2;
    let track_end = via / 2 + r.met2_via_enclosure_dir.value;
    let centre = |rect: &Rect| (rect.x0 + rect.x1) / 2;
    for (index, columns) in row_columns.iter().enumerate() {
        let y = index as Nm * row_pitch;
        for net in tracks {
            let ty = track_y(net) + y;
            let mut xs: Vec<Nm> =
                columns.iter().zip(&column_x).filter(|(n, _)| n.as_str() == net).map(|(_, x)| *x).collect();
            for (strap_net, rect) in &straps {
                if *strap_net == net {
                    xs.push(centre(rect));
                    vias.push((net.to_string(), centre(rect), ty));
                }
            }
            let x0 = xs.iter().min().unwrap() - track_end;
            let x1 = xs.iter().max().unwrap() + track_end;
            out.add(Layer::Met2, Rect::new(x0, ty - half_track, x1, ty + half_track), Some(net));
        }
    }
    for (net, x, y) in &vias {
        out.add(Layer::Via, Rect::new(x - via / 2, y - via / 2, x + via / 2, y + via / 2), Some(net));
    }

    // guard ring around it all, on the rail
    let core = out.bbox().expect("mirror has shapes");
    let clearance = r.implant_enclosure.value + r.implant_space.value;
    let ring = draw_tap_ring(kit, core.grow(clearance), rail, checked.channel, &mut out);

    // join the rail strap to the ring on metal 1
    let rail_strap = straps[2].1;
    out.add(Layer::Met1, Rect::new(ring.met1_outer.x0, rail_strap.y0, rail_strap.x1, rail_strap.y1), Some(rail));

    // tie the dummy gates to the ring on li
    let li_reach = ring.li_inner;
    let band = r.li_width.value;
    for (side, rect) in &dummy_licons {
        let li = match side {
            Outward::Left => Rect::new(li_reach.x0 - band, rect.y0, rect.x1 + r.li_licon_enclosure_dir.value, rect.y1),
            Outward::Right => Rect::new(rect.x0 - r.li_licon_enclosure_dir.value, rect.y0, li_reach.x1 + band, rect.y1),
        };
        out.add(Layer::Li, li, Some(rail));
    }

    // escape the output upward and both gate lines downward
    for (net, rect) in &straps {
        match *net {
            "OUT" => draw_escape(kit, rect, net, Escape::Up, &ring, &mut out),
            "IN" | "VC" => draw_escape(kit, rect, net, Escape::Down, &ring, &mut out),
            _ => {}
        }
    }

    // port labels on the straps and the ring
    for (net, rect) in &straps {
        if ports(checked.channel)[..3].contains(net) {
            out.label(Layer::Met1, rect, net);
        }
    }
    let bottom = ring.bottom_band();
    out.label(Layer::Met1, &bottom, rail);
    out.pin(Layer::Met1, bottom, rail);
    out.pin(Layer::Met1, ring.top_band(), rail);
    out
}
