//! ABBA common-centroid NMOS pair with end dummies, in its guard ring

use serde::Deserialize;

use crate::Error;
use crate::device::{
    draw_bar_npc, draw_escape, draw_gate_strip, draw_mos_row, draw_tap_ring, dummy_heads, met1_column_width, row_stack,
    Channel, Escape, GateGroup, Layout, MosRow, Outward, Side,
};
use crate::geom::{fmt_um, Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::netlist::Subckt;
use crate::tiler;
use super::Built;

/// Port order of the subcircuit.
pub const PORTS: [&str; 6] = ["DA", "DB", "GA", "GB", "S", "VSS"];

const DUMMY: &str = "D";

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairAbba {
    pub name: String,
    /// Finger width and gate length, um.
    pub w: f64,
    pub l: f64,
    /// Finger widths of A and B where they differ from w, um.
    pub w_a: Option<f64>,
    pub w_b: Option<f64>,
    /// Fingers of each device, over all rows.
    pub fingers: usize,
    pub rows: usize,
    /// First row; each next row swaps A and B.
    pub pattern: String,
}

/// Sizes in nm after the checks.
#[derive(Clone, Debug)]
struct Checked {
    w: Nm,
    w_a: Nm,
    w_b: Nm,
    l: Nm,
    per_unit: usize,
    rows: Vec<tiler::Row>,
}

fn check(kit: &Kit, desc: &PairAbba) -> Result<Checked, Error> {
    let (w, l) = super::check_mos_size(kit, desc.w, desc.l)?;
    let w_a = desc.w_a.map_or(Ok(w), |value| super::check_mos_width(kit, value, "w_a"))?;
    let w_b = desc.w_b.map_or(Ok(w), |value| super::check_mos_width(kit, value, "w_b"))?;
    if desc.rows == 0 {
        return Err(Error::new("rows = 0: a pair needs at least one row".to_string()));
    }

    // pattern: dummies at the ends, A and B only, one centroid
    let first = tiler::parse_row(&desc.pattern)?;
    tiler::check_end_dummies(&first, DUMMY)?;
    if let Some(bad) = first.iter().find(|t| !matches!(t.as_str(), "A" | "B" | DUMMY)) {
        return Err(Error::new(format!(
            "pattern '{}' has the unit '{bad}'; a pair has only A, B and the dummy D",
            desc.pattern
        )));
    }
    let rows = tiler::stack(&first, desc.rows, "A", "B");
    for row in &rows {
        tiler::check_common_centroid(row, &["A", "B"])?;
    }

    // fingers: whole, even units
    let units = tiler::positions(&first, "A").len();
    if desc.fingers % 2 == 1 {
        return Err(Error::new(format!(
            "fingers = {} is odd; pattern '{}' needs an even count, so that every unit ends on source",
            desc.fingers, desc.pattern
        )));
    }
    if desc.fingers == 0 || !desc.fingers.is_multiple_of(units * desc.rows) {
        return Err(Error::new(format!(
            "fingers = {} does not split into {} rows of {units} units",
            desc.fingers, desc.rows
        )));
    }
    let per_unit = desc.fingers / (units * desc.rows);
    if per_unit % 2 == 1 {
        return Err(Error::new(format!(
            "fingers = {} puts an odd {per_unit} fingers in each unit of pattern '{}' over {} row(s); each unit needs an even count, so that it ends on source",
            desc.fingers, desc.pattern, desc.rows
        )));
    }
    Ok(Checked { w, w_a, w_b, l, per_unit, rows })
}

impl Checked {
    /// Finger width of a unit: A, B or the dummy.
    fn width(&self, unit: &str) -> Nm {
        match unit {
            "A" => self.w_a,
            "B" => self.w_b,
            _ => self.w,
        }
    }

    /// Widest finger of the pair, which sets the rows' frame.
    fn frame(&self) -> Nm {
        self.w.max(self.w_a).max(self.w_b)
    }
}

/// One finger of the pair: which device, and its drain and source columns.
struct Finger {
    device: String,
    gate: usize,
}

/// Gates, column nets and bar groups of one row.
fn expand_row(row: &tiler::Row, per_unit: usize) -> (Vec<Finger>, Vec<String>, Vec<GateGroup>) {
    let mut fingers = Vec::new();
    let mut columns = vec!["S".to_string()];
    let mut groups = Vec::new();
    let last = row.len() - 1;
    for (slot, unit) in row.iter().enumerate() {
        let first = fingers.len();
        if unit == DUMMY {
            fingers.push(Finger { device: DUMMY.into(), gate: first });
            columns.push("S".into());
            let outward = if slot == 0 { Outward::Left } else { Outward::Right };
            debug_assert!(slot == 0 || slot == last);
            groups.push(GateGroup { first, count: 1, net: "VSS".into(), side: Side::Top, outward: Some(outward) });
            continue;
        }
        for f in 0..per_unit {
            fingers.push(Finger { device: unit.clone(), gate: first + f });
            columns.push(if f % 2 == 0 { format!("D{unit}") } else { "S".into() });
        }
        let side = if unit == "A" { Side::Top } else { Side::Bottom };
        groups.push(GateGroup { first, count: per_unit, net: format!("G{unit}"), side, outward: None });
    }
    (fingers, columns, groups)
}

/// Write the subcircuit from the same rows that the layout draws.
fn netlist(kit: &Kit, desc: &PairAbba, checked: &Checked) -> Subckt {
    let mut sub = Subckt::new(&desc.name, &PORTS);
    let l = fmt_um(checked.l);
    let mut count = std::collections::BTreeMap::new();
    for row in &checked.rows {
        let (fingers, columns, _) = expand_row(row, checked.per_unit);
        for finger in fingers {
            let left = &columns[finger.gate];
            let right = &columns[finger.gate + 1];
            let drain = if left == "S" { right } else { left };
            let gate = if finger.device == DUMMY { "VSS".to_string() } else { format!("G{}", finger.device) };
            let n = count.entry(finger.device.clone()).or_insert(0);
            *n += 1;
            let name = format!("M{}{}", finger.device, n);
            let w = fmt_um(checked.width(&finger.device));
            sub.mos(&name, kit.nmos, [drain, &gate, "S", "VSS"], &w, &l);
        }
    }
    sub
}

pub fn build(kit: &Kit, desc: &PairAbba) -> Result<Built, Error> {
    let checked = check(kit, desc)?;
    let layout = draw(kit, desc, &checked);
    let netlist = netlist(kit, desc, &checked);
    Ok(Built { layout, netlist })
}

fn draw(kit: &Kit, desc: &PairAbba, checked: &Checked) -> Layout {
    let r = &kit.rules;
    let grid = r.grid.value;
    let w = checked.frame();
    let m1_col = met1_column_width(kit);
    let via = r.via_size.value;

    // three source-drain tracks on metal 2 over each row
    let stack = row_stack(kit, w, 3);
    let row_pitch = stack.row_pitch;
    let track = via + 2 * r.met2_via_enclosure.value;
    // Run each drain's track beside the other device's gate bars: A's drain swings against A's gate,
    // so next to A's bars its coupling would be multiplied by the gain.
    let track_y = |net: &str| -> Nm {
        match net {
            "DA" => stack.track_bottom,
            "DB" => stack.track_top,
            _ => crate::geom::floor_grid((stack.track_top + stack.track_bottom) / 2, grid),
        }
    };

    let mut out = Layout::new(&desc.name);
    let mut row_width = 0;
    let mut column_x = Vec::new();
    let mut dummy_licons: Vec<(Outward, Rect)> = Vec::new();
    let mut gate_strips: Vec<(Side, Rect)> = Vec::new();
    let mut vias: Vec<(String, Nm, Nm)> = Vec::new();
    for (index, row) in checked.rows.iter().enumerate() {
        let y = index as Nm * row_pitch;
        let (fingers, columns, groups) = expand_row(row, checked.per_unit);
        let mos = MosRow {
            channel: Channel::N,
            w,
            l: checked.l,
            gate_w: fingers.iter().map(|finger| checked.width(&finger.device)).collect(),
            columns: columns.clone(),
            groups,
            met1_reach: stack.reach,
            bar_gap: stack.bar_gap,
        };
        let mut part = Layout::new("row");
        let plan = draw_mos_row(kit, &mos, &mut part);
        row_width = plan.width;
        column_x = plan.column_x.clone();

        // Turn every second row upside down, so that the bars facing across each gap between rows
        // carry one gate net and the gates of A and B do not couple there.
        let flipped = index % 2 == 1;
        let place = |rect: Rect| if flipped { rect.flip_y(0).translate(0, w) } else { rect }.translate(0, y);

        // gate contacts up to a metal-1 strip per side
        for (side, net) in [(Side::Top, "GA"), (Side::Bottom, "GB")] {
            if let Some(strip) = draw_gate_strip(kit, &plan, side, net, &mut part) {
                gate_strips.push((side, place(strip)));
            }
        }

        // dummy heads, tied to the ring later
        dummy_licons.extend(dummy_heads(&plan, "VSS").into_iter().map(|(side, rect)| (side, place(rect))));

        // nitride cut over each side's poly contacts
        draw_bar_npc(kit, &plan, w, &stack, false, &mut part);

        // vias from each column to its track
        for (j, net) in columns.iter().enumerate() {
            let at = place(Rect::new(plan.column_x[j], track_y(net), plan.column_x[j], track_y(net)));
            vias.push((net.clone(), at.x0, at.y0));
        }

        if flipped {
            part.flip_y(0);
            part.translate(0, w);
        }
        part.translate(0, y);
        out.append(part);
    }

    // nitride cut over the gaps between rows
    let npc_low = stack.licon_rel - r.npc_poly_licon_enclosure.value;
    let npc_high = stack.licon_rel + r.licon_size.value + r.npc_poly_licon_enclosure.value;
    for index in 1..checked.rows.len() {
        let y = index as Nm * row_pitch;
        out.add(Layer::Npc, Rect::new(0, y - row_pitch + w + npc_high, row_width, y - npc_low), None);
    }

    // vertical straps beside the rows: GA, S, DA on the left; GB, S, DB on the right
    let strap_pitch = m1_col + r.met1_space.value;
    let inner_left = column_x[0] - m1_col / 2 - r.met1_space.value;
    let strap_y0 = gate_strips.iter().map(|(_, s)| s.y0).min().unwrap();
    let strap_y1 = gate_strips.iter().map(|(_, s)| s.y1).max().unwrap();
    let strap = |order: Nm, right: bool| -> Rect {
        let x1 = inner_left - order * strap_pitch;
        let rect = Rect::new(x1 - m1_col, strap_y0, x1, strap_y1);
        if right { Rect::new(row_width - rect.x1, rect.y0, row_width - rect.x0, rect.y1) } else { rect }
    };
    let straps = [
        ("GA", strap(0, false)),
        ("S", strap(1, false)),
        ("DA", strap(2, false)),
        ("GB", strap(0, true)),
        ("S", strap(1, true)),
        ("DB", strap(2, true)),
    ];
    for (net, rect) in &straps {
        out.add(Layer::Met1, *rect, Some(net));
    }

    // gate strips run to their own strap
    for (side, strip) in &gate_strips {
        let (net, rect) = if *side == Side::Top {
            ("GA", Rect::new(straps[0].1.x0, strip.y0, strip.x1, strip.y1))
        } else {
            ("GB", Rect::new(strip.x0, strip.y0, straps[3].1.x1, strip.y1))
        };
        out.add(Layer::Met1, rect, Some(net));
    }

    // tracks on metal 2, with vias to columns and straps
    let half_track = track / 2;
    let track_end = via / 2 + r.met2_via_enclosure_dir.value;
    let centre = |rect: &Rect| (rect.x0 + rect.x1) / 2;
    for index in 0..checked.rows.len() {
        let y = index as Nm * row_pitch;
        let flipped = index % 2 == 1;
        for net in ["DA", "S", "DB"] {
            let ty = if flipped { w - track_y(net) } else { track_y(net) } + y;
            let (x0, x1, ends): (Nm, Nm, Vec<Nm>) = match net {
                "DA" => (centre(&straps[2].1) - track_end, row_width, vec![centre(&straps[2].1)]),
                "DB" => (0, centre(&straps[5].1) + track_end, vec![centre(&straps[5].1)]),
                _ => (
                    centre(&straps[1].1) - track_end,
                    centre(&straps[4].1) + track_end,
                    vec![centre(&straps[1].1), centre(&straps[4].1)],
                ),
            };
            out.add(Layer::Met2, Rect::new(x0, ty - half_track, x1, ty + half_track), Some(net));
            for x in ends {
                vias.push((net.to_string(), x, ty));
            }
        }
    }
    for (net, x, y) in &vias {
        out.add(Layer::Via, Rect::new(x - via / 2, y - via / 2, x + via / 2, y + via / 2), Some(net));
    }

    // guard ring around it all, tied to VSS
    let core = out.bbox().expect("pair has shapes");
    let clearance = r.implant_enclosure.value + r.implant_space.value;
    let ring = draw_tap_ring(kit, core.grow(clearance), "VSS", Channel::N, &mut out);

    // tie the dummy gates to the ring on li
    let li_reach = ring.li_inner;
    let band = r.li_width.value;
    for (side, rect) in &dummy_licons {
        let li = match side {
            Outward::Left => Rect::new(li_reach.x0 - band, rect.y0, rect.x1 + r.li_licon_enclosure_dir.value, rect.y1),
            Outward::Right => Rect::new(rect.x0 - r.li_licon_enclosure_dir.value, rect.y0, li_reach.x1 + band, rect.y1),
        };
        out.add(Layer::Li, li, Some("VSS"));
    }

    // escape gates and drains upward and the source downward, so that no two neighbours leave the same way
    for (net, rect) in straps.iter() {
        let way = if *net == "S" { Escape::Down } else { Escape::Up };
        draw_escape(kit, rect, net, way, &ring, &mut out);
    }

    // port labels on the straps and the ring
    for (net, rect) in straps.iter() {
        if !out.labels.iter().any(|l| &l.text == net) {
            out.label(Layer::Met1, rect, net);
        }
    }
    let bottom = ring.bottom_band();
    out.label(Layer::Met1, &bottom, "VSS");
    out.pin(Layer::Met1, bottom, "VSS");
    out.pin(Layer::Met1, ring.top_band(), "VSS");
    out
}
