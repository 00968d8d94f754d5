//! Unit devices drawn from layers

use std::collections::BTreeMap;

use crate::geom::{centre_run, floor_grid, Nm, Rect};
use crate::kit::{Kit, Layer};

/// One rectangle on a layer, with the net it carries where that is known.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A text label on a conductor.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub x: Nm,
    pub y: Nm,
    pub text: String,
}

/// A conductor of a port that a cell above may land a via on, at any point of the centre line along
/// the longer side of `rect` that leaves the cut its enclosure.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A cell placed in another, moved by (dx, dy), with the nets its ports take there.
#[derive(Clone, Debug)]
pub struct Placed {
    pub instance: String,
    pub layout: Layout,
    pub dx: Nm,
    pub dy: Nm,
    pub nets: BTreeMap<String, String>,
}

impl Placed {
    /// Net in the cell above of a net of the placed cell.
    pub fn net(&self, net: &str) -> String {
        self.nets.get(net).cloned().unwrap_or_else(|| format!("{}/{net}", self.instance))
    }
}

/// Drawing of one cell: its own shapes and the cells placed in it.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub children: Vec<Placed>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn label(&mut self, layer: Layer, rect: &Rect, text: &str) {
        let x = floor_grid((rect.x0 + rect.x1) / 2, 5);
        let y = floor_grid((rect.y0 + rect.y1) / 2, 5);
        self.labels.push(Label { layer, x, y, text: text.to_string() });
    }

    pub fn pin(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn append(&mut self, other: Layout) {
        self.shapes.extend(other.shapes);
        self.labels.extend(other.labels);
        self.pins.extend(other.pins);
        self.children.extend(other.children);
    }

    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
        for child in &mut self.children {
            child.dx += dx;
            child.dy += dy;
        }
    }

    /// Mirror about y = axis; cells placed inside cannot be mirrored.
    pub fn flip_y(&mut self, axis: Nm) {
        assert!(self.children.is_empty(), "flip_y on a layout with placed cells");
        for shape in &mut self.shapes {
            shape.rect = shape.rect.flip_y(axis);
        }
        for label in &mut self.labels {
            label.y = 2 * axis - label.y;
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.flip_y(axis);
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        let own = crate::geom::bounding_box(self.shapes.iter().map(|s| &s.rect));
        self.children.iter().fold(own, |acc, child| {
            let inner = child.layout.bbox().map(|b| b.translate(child.dx, child.dy));
            match (acc, inner) {
                (Some(a), Some(b)) => Some(a.union(&b)),
                (a, b) => a.or(b),
            }
        })
    }

    /// Every shape at every level, moved into this cell, with nets as this cell names them.
    pub fn flatten(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for child in &self.children {
            for shape in child.layout.flatten() {
                let net = shape.net.as_deref().map(|n| child.net(n));
                shapes.push(Shape { layer: shape.layer, rect: shape.rect.translate(child.dx, child.dy), net });
            }
        }
        shapes
    }

    /// Pins of the placed cells on nets that this cell names, moved into this cell.
    pub fn child_pins(&self) -> Vec<Pin> {
        let mut pins = Vec::new();
        for child in &self.children {
            for pin in &child.layout.pins {
                if let Some(net) = child.nets.get(&pin.net) {
                    pins.push(Pin { net: net.clone(), layer: pin.layer, rect: pin.rect.translate(child.dx, child.dy) });
                }
            }
        }
        pins
    }

}

/// Side of a gate row that a contact bar sits on.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

/// Gates that share one poly contact bar.
#[derive(Clone, Debug)]
pub struct GateGroup {
    pub first: usize,
    pub count: usize,
    pub net: String,
    pub side: Side,
    /// Widen the bar to the left or right of a single gate (a row-end dummy).
    pub outward: Option<Outward>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Outward {
    Left,
    Right,
}

/// Channel type of a row of fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

impl Channel {
    /// Implant over the source-drain diffusion.
    pub fn implant(self) -> Layer {
        match self {
            Channel::N => Layer::Nsdm,
            Channel::P => Layer::Psdm,
        }
    }

    /// Implant over the body tap, which is the opposite one.
    pub fn tap_implant(self) -> Layer {
        match self {
            Channel::N => Layer::Psdm,
            Channel::P => Layer::Nsdm,
        }
    }
}

/// A row of fingers on one diffusion strip.
#[derive(Clone, Debug)]
pub struct MosRow {
    pub channel: Channel,
    /// Widest finger; the row's contacts, bars and metal stand on it.
    pub w: Nm,
    pub l: Nm,
    /// Width of each gate, none above w; empty when every gate is w wide.
    pub gate_w: Vec<Nm>,
    /// Net of each diffusion column, one more than there are gates.
    pub columns: Vec<String>,
    pub groups: Vec<GateGroup>,
    /// How far the metal-1 column reaches past the diffusion, up and down.
    pub met1_reach: Nm,
    /// Space from the diffusion edge to the poly contact bars.
    pub bar_gap: Nm,
}

/// Where a drawn row put things, in its own frame (diffusion from (0, 0) to (width, w)).
#[derive(Clone, Debug)]
pub struct RowPlan {
    pub pitch: Nm,
    pub width: Nm,
    pub column_x: Vec<Nm>,
    pub gate_x: Vec<Nm>,
    /// Poly contacts on each side, with the net of their bar.
    pub bar_licons: Vec<(Side, String, Rect)>,
}

/// Source-drain length between gates: a contact and its gate spacing each side.
pub fn contact_length(kit: &Kit) -> Nm {
    let r = &kit.rules;
    r.licon_size.value + 2 * r.licon_gate_space.value
}

/// Gate pitch for a gate length: the contact, the li and the metal-1 columns must all fit.
pub fn gate_pitch(kit: &Kit, l: Nm) -> Nm {
    let r = &kit.rules;
    (l + contact_length(kit))
        .max(r.li_width.value + r.li_space.value)
        .max(met1_column_width(kit) + r.met1_space.value)
}

/// Metal-1 column width: it must hold a via with its enclosure.
pub fn met1_column_width(kit: &Kit) -> Nm {
    let r = &kit.rules;
    r.via_size.value + 2 * r.met1_via_enclosure.value
}

/// Bottom of the poly contact bars above a diffusion of width w, relative to its top edge.
pub fn bar_offset(kit: &Kit) -> Nm {
    let r = &kit.rules;
    (r.poly_endcap.value + r.poly_space.value)
        .max(r.poly_licon_diff_space.value - r.poly_licon_enclosure.value)
}

/// Height of a poly contact bar.
pub fn bar_height(kit: &Kit) -> Nm {
    let r = &kit.rules;
    r.licon_size.value + 2 * r.poly_licon_enclosure.value
}

/// Draw a row of fingers with its source-drain contacts up to metal 1.
pub fn draw_mos_row(kit: &Kit, row: &MosRow, out: &mut Layout) -> RowPlan {
    let r = &kit.rules;
    let grid = r.grid.value;
    let gates = row.columns.len() - 1;
    let gate_w = if row.gate_w.is_empty() { vec![row.w; gates] } else { row.gate_w.clone() };
    assert_eq!(gate_w.len(), gates, "one width for each gate");
    assert!(gate_w.iter().all(|&w| w <= row.w), "no gate wider than the row");

    // Space the gates wider where the diffusion steps: the step stands a source-drain length from the wider
    // gate and a field space from the narrower gate's poly.
    let past = r.diff_past_gate.value;
    let stepped = gate_w.windows(2).any(|pair| pair[0] != pair[1]);
    let pitch = if stepped { gate_pitch(kit, row.l).max(row.l + past + r.poly_diff_space.value) } else { gate_pitch(kit, row.l) };
    let end = pitch - row.l;
    assert!(!stepped || row.l + 2 * (end - past) >= r.difftap_space.value, "a notch one gate long keeps the diffusion space");
    let width = 2 * end + (gates as Nm - 1) * pitch + row.l;
    let gate_x: Vec<Nm> = (0..gates).map(|i| end + i as Nm * pitch).collect();
    let mut column_x = vec![floor_grid(end / 2, grid)];
    column_x.extend(gate_x.iter().map(|x| x + row.l + floor_grid(end / 2, grid)));

    // diffusion, one piece for each run of equal widths
    let step_x = |g: usize| if gate_w[g - 1] > gate_w[g] { gate_x[g - 1] + row.l + past } else { gate_x[g] - past };
    let mut start = 0;
    for g in 1..=gates {
        if g == gates || gate_w[g] != gate_w[start] {
            let x0 = if start == 0 { 0 } else { step_x(start) };
            let x1 = if g == gates { width } else { step_x(g) };
            out.add(Layer::Diff, Rect::new(x0, 0, x1, gate_w[start]), None);
            start = g;
        }
    }

    // implant over the whole row
    out.add(row.channel.implant(), Rect::new(0, 0, width, row.w).grow(r.implant_enclosure.value), None);

    // source-drain columns up to metal 1, each within the narrower of its gates
    let licon = r.licon_size.value;
    let half = licon / 2;
    let enclosure = r.diff_licon_enclosure_dir.value;
    let mcon = r.mcon_size.value;
    let m1_half = met1_column_width(kit) / 2;
    for (j, &cx) in column_x.iter().enumerate() {
        let net = Some(row.columns[j].as_str());
        let column_w = match j {
            0 => gate_w[0],
            _ if j == gates => gate_w[gates - 1],
            _ => gate_w[j - 1].min(gate_w[j]),
        };
        let (licon_y, licon_count) =
            centre_run(enclosure, column_w - enclosure, licon, licon + r.licon_space.value, grid)
                .expect("finger width checked against the contact before drawing");
        let licon_top = licon_y + licon + (licon_count as Nm - 1) * (licon + r.licon_space.value);
        let li_y0 = licon_y - r.li_licon_enclosure_dir.value;
        let li_y1 = licon_top + r.li_licon_enclosure_dir.value;
        let (mcon_y, mcon_count) = centre_run(li_y0, li_y1, mcon, mcon + r.mcon_space.value, grid)
            .expect("contact column holds one mcon");
        for i in 0..licon_count {
            let y = licon_y + i as Nm * (licon + r.licon_space.value);
            out.add(Layer::Licon, Rect::new(cx - half, y, cx + half, y + licon), net);
        }
        out.add(Layer::Li, Rect::new(cx - half, li_y0, cx + half, li_y1), net);
        for i in 0..mcon_count {
            let y = mcon_y + i as Nm * (mcon + r.mcon_space.value);
            out.add(Layer::Mcon, Rect::new(cx - mcon / 2, y, cx + mcon / 2, y + mcon), net);
        }
        out.add(
            Layer::Met1,
            Rect::new(cx - m1_half, -row.met1_reach, cx + m1_half, row.w + row.met1_reach),
            net,
        );
    }

    // gates with their bars
    let band0 = row.w + row.bar_gap.max(bar_offset(kit));
    let band1 = band0 + bar_height(kit);
    let endcap = r.poly_endcap.value;
    let mut bar_licons = Vec::new();
    let mut gate_side = vec![None; gates];
    for group in &row.groups {
        for side in &mut gate_side[group.first..group.first + group.count] {
            *side = Some((group.side, group.net.clone()));
        }
    }
    for (g, &x) in gate_x.iter().enumerate() {
        let (side, net) = gate_side[g].clone().expect("every gate belongs to a group");
        let rect = match side {
            Side::Top => Rect::new(x, -endcap, x + row.l, band1),
            Side::Bottom => Rect::new(x, row.w - band1, x + row.l, row.w + endcap),
        };
        out.add(Layer::Poly, rect, Some(&net));
    }
    let bar_enclosure = r.poly_licon_enclosure_dir.value;
    for group in &row.groups {
        let first = gate_x[group.first];
        let last = gate_x[group.first + group.count - 1] + row.l;
        let min_len = licon + 2 * bar_enclosure;
        let (x0, x1) = match group.outward {
            Some(Outward::Left) => ((last - min_len).min(first), last),
            Some(Outward::Right) => (first, (first + min_len).max(last)),
            None => (first, last.max(first + min_len)),
        };
        let (y0, y1) = match group.side {
            Side::Top => (band0, band1),
            Side::Bottom => (row.w - band1, row.w - band0),
        };
        let net = Some(group.net.as_str());
        out.add(Layer::Poly, Rect::new(x0, y0, x1, y1), net);
        let (start, count) = centre_run(x0 + bar_enclosure, x1 - bar_enclosure, licon, licon + r.licon_space.value, grid)
            .expect("bar holds one contact");
        let ly = y0 + r.poly_licon_enclosure.value;
        for i in 0..count {
            let x = start + i as Nm * (licon + r.licon_space.value);
            let rect = Rect::new(x, ly, x + licon, ly + licon);
            out.add(Layer::Licon, rect, net);
            bar_licons.push((group.side, group.net.clone(), rect));
        }
    }

    RowPlan { pitch, width, column_x, gate_x, bar_licons }
}

/// Draw a closed tap ring whose tap encloses `inner`, tied to `net` up to metal 1.
/// The ring is the body contact of `channel` devices: a p-tap for N, an n-tap in an
/// n-well that covers the whole ring and its core for P.
pub fn draw_tap_ring(kit: &Kit, inner: Rect, net: &str, channel: Channel, out: &mut Layout) -> RingPlan {
    let r = &kit.rules;
    let grid = r.grid.value;
    let licon = r.licon_size.value;
    let tap_width = licon + 2 * r.tap_licon_enclosure_dir.value;
    let outer = inner.grow(tap_width);
    let net = Some(net);

    // tap, implant and the two conductors as four sides each
    let sides = |o: &Rect, i: &Rect| {
        [
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, i.y0, i.x0, i.y1),
            Rect::new(i.x1, i.y0, o.x1, i.y1),
        ]
    };
    for rect in sides(&outer, &inner) {
        out.add(Layer::Tap, rect, net);
    }
    let implant = r.implant_enclosure.value;
    for rect in sides(&outer.grow(implant), &inner.grow(-implant)) {
        out.add(channel.tap_implant(), rect, None);
    }
    if channel == Channel::P {
        out.add(Layer::Nwell, outer.grow(r.nwell_ntap_enclosure.value), None);
    }
    let li_inset = r.tap_licon_enclosure_dir.value;
    let li_outer = outer.grow(-li_inset);
    let li_inner = inner.grow(li_inset);
    for rect in sides(&li_outer, &li_inner) {
        out.add(Layer::Li, rect, net);
    }
    let m1_inset = li_inset - r.met1_mcon_enclosure.value;
    let m1_outer = outer.grow(-m1_inset);
    let m1_inner = inner.grow(m1_inset);
    for rect in sides(&m1_outer, &m1_inner) {
        out.add(Layer::Met1, rect, net);
    }

    // contacts along each side, clear of the corners
    let licon_pitch = licon + r.licon_space.value;
    let mcon = r.mcon_size.value;
    let mcon_pitch = mcon + r.mcon_space.value;
    let corner = tap_width + r.licon_space.value.max(r.mcon_space.value);
    let mut cuts = |layer: Layer, size: Nm, pitch: Nm| {
        let offset = r.tap_licon_enclosure_dir.value;
        // bottom and top, clear of the corners too
        if let Some((start, count)) = centre_run(outer.x0 + tap_width, outer.x1 - tap_width, size, pitch, grid) {
            for i in 0..count {
                let x = start + i as Nm * pitch;
                out.add(layer, Rect::new(x, outer.y0 + offset, x + size, outer.y0 + offset + size), net);
                out.add(layer, Rect::new(x, outer.y1 - offset - size, x + size, outer.y1 - offset), net);
            }
        }
        // left and right
        if let Some((start, count)) = centre_run(outer.y0 + corner, outer.y1 - corner, size, pitch, grid) {
            for i in 0..count {
                let y = start + i as Nm * pitch;
                out.add(layer, Rect::new(outer.x0 + offset, y, outer.x0 + offset + size, y + size), net);
                out.add(layer, Rect::new(outer.x1 - offset - size, y, outer.x1 - offset, y + size), net);
            }
        }
    };
    cuts(Layer::Licon, licon, licon_pitch);
    cuts(Layer::Mcon, mcon, mcon_pitch);

    RingPlan { inner, outer, li_inner, met1_inner: m1_inner, met1_outer: m1_outer }
}

/// Where a ring put its edges.
#[derive(Clone, Copy, Debug)]
pub struct RingPlan {
    pub inner: Rect,
    pub outer: Rect,
    pub li_inner: Rect,
    pub met1_inner: Rect,
    pub met1_outer: Rect,
}

impl RingPlan {
    /// Metal 1 of the ring's bottom side.
    pub fn bottom_band(&self) -> Rect {
        Rect::new(self.met1_outer.x0, self.met1_outer.y0, self.met1_outer.x1, self.met1_inner.y0)
    }

    /// Metal 1 of the ring's top side.
    pub fn top_band(&self) -> Rect {
        Rect::new(self.met1_outer.x0, self.met1_inner.y1, self.met1_outer.x1, self.met1_outer.y1)
    }
}

/// Which way an escape leaves the ring.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Escape {
    Up,
    Down,
}

/// Run a port's vertical metal-1 strap out through the ring on metal 2, from a via just past the strap's end to
/// `reach` past the ring's outer edge, wide enough for a via2 anywhere along it, and make it the port's pin.
/// The metal 2 begins at the strap's end, so every track that the strap feeds must stop a metal-2 space short
/// of that end. Straps that leave the same way must stand two strap pitches apart.
pub fn draw_escape(kit: &Kit, strap: &Rect, net: &str, way: Escape, ring: &RingPlan, out: &mut Layout) {
    let r = &kit.rules;
    let via = r.via_size.value;
    let via2 = kit.routing.cut(1);
    let width = (via + 2 * r.met2_via_enclosure.value).max(via2.size.value + 2 * via2.below.value);
    let reach = via2.size.value + 2 * via2.below_dir.value + r.met2_space.value;
    let x = (strap.x0 + strap.x1) / 2;

    // extend the strap past its end to hold the via
    let offset = via / 2 + r.met2_via_enclosure_dir.value;
    let beyond = via / 2 + r.met1_via_enclosure_dir.value;
    let (via_y, extension, rect) = match way {
        Escape::Up => {
            let y = strap.y1 + offset;
            let end = ring.outer.y1 + r.implant_enclosure.value + reach;
            (y, Rect::new(strap.x0, strap.y1 - via, strap.x1, y + beyond), Rect::new(x - width / 2, strap.y1, x - width / 2 + width, end))
        }
        Escape::Down => {
            let y = strap.y0 - offset;
            let end = ring.outer.y0 - r.implant_enclosure.value - reach;
            (y, Rect::new(strap.x0, y - beyond, strap.x1, strap.y0 + via), Rect::new(x - width / 2, end, x - width / 2 + width, strap.y0))
        }
    };
    out.add(Layer::Met1, extension, Some(net));
    out.add(Layer::Via, Rect::new(x - via / 2, via_y - via / 2, x + via / 2, via_y + via / 2), Some(net));
    out.add(Layer::Met2, rect, Some(net));
    out.pin(Layer::Met2, rect, net);
}

/// Smallest finger width that holds one source-drain contact.
pub fn min_contact_width(kit: &Kit) -> Nm {
    let r = &kit.rules;
    r.licon_size.value + 2 * r.diff_licon_enclosure_dir.value
}

/// Spacing of rows whose source-drain columns rise to metal-2 tracks over the diffusion.
#[derive(Clone, Copy, Debug)]
pub struct RowStack {
    /// Reach of the metal-1 columns past the diffusion.
    pub reach: Nm,
    pub bar_gap: Nm,
    /// Bottom of the bar contacts above the diffusion's top edge.
    pub licon_rel: Nm,
    pub row_pitch: Nm,
    /// Centre lines of the highest and lowest track, relative to the diffusion.
    pub track_top: Nm,
    pub track_bottom: Nm,
}

/// Space rows of width `w` so that `tracks` metal-2 tracks fit over each.
pub fn row_stack(kit: &Kit, w: Nm, tracks: usize) -> RowStack {
    let r = &kit.rules;
    let grid = r.grid.value;
    let via = r.via_size.value;
    let track_pitch = via + 2 * r.met2_via_enclosure.value + r.met2_space.value;
    let via_margin = r.met1_via_enclosure_dir.value + via / 2;
    let strip_below_licon = r.met1_mcon_enclosure.value;
    let gaps = tracks as Nm - 1;

    // reach of the columns, and the bar gap it needs
    let need_reach = (gaps * track_pitch + 2 * via_margin - w + 1) / 2;
    let reach_default = bar_offset(kit) + r.poly_licon_enclosure.value - strip_below_licon - r.met1_space.value;
    let reach = floor_grid(need_reach.max(reach_default) + grid - 1, grid);
    let bar_gap = reach + r.met1_space.value + strip_below_licon - r.poly_licon_enclosure.value;
    let bar_top = bar_gap + bar_height(kit);
    RowStack {
        reach,
        bar_gap,
        licon_rel: bar_gap + r.poly_licon_enclosure.value,
        row_pitch: w + 2 * bar_top + r.poly_space.value,
        track_top: w + reach - via_margin,
        track_bottom: -reach + via_margin,
    }
}

/// Join the bar contacts of one gate net on one side with li, mcon and a metal-1 strip.
/// Returns the strip, or None where the row has no bar of that net on that side.
pub fn draw_gate_strip(kit: &Kit, plan: &RowPlan, side: Side, net: &str, out: &mut Layout) -> Option<Rect> {
    let r = &kit.rules;
    let mcon = r.mcon_size.value;
    let rects: Vec<Rect> = plan.bar_licons.iter().filter(|(s, n, _)| *s == side && n == net).map(|(_, _, r)| *r).collect();
    let span = crate::geom::bounding_box(rects.iter())?;
    let li = Rect::new(span.x0 - r.li_licon_enclosure_dir.value, span.y0, span.x1 + r.li_licon_enclosure_dir.value, span.y1);
    out.add(Layer::Li, li, Some(net));
    let (start, count) = centre_run(li.x0, li.x1, mcon, mcon + r.mcon_space.value, r.grid.value).expect("gate strip holds one mcon");
    for i in 0..count {
        let x = start + i as Nm * (mcon + r.mcon_space.value);
        out.add(Layer::Mcon, Rect::new(x, li.y0, x + mcon, li.y1), Some(net));
    }
    let last = start + (count as Nm - 1) * (mcon + r.mcon_space.value) + mcon;
    let reach_x = r.met1_mcon_enclosure_dir.value;
    let below = r.met1_mcon_enclosure.value;
    Some(Rect::new(start - reach_x, li.y0 - below, last + reach_x, li.y1 + below))
}

/// Poly contacts of the dummies' bars above a row, by the end they sit at.
pub fn dummy_heads(plan: &RowPlan, net: &str) -> Vec<(Outward, Rect)> {
    plan.bar_licons
        .iter()
        .filter(|(side, n, _)| n == net && *side == Side::Top)
        .map(|(_, _, rect)| (if rect.x0 < plan.width / 2 { Outward::Left } else { Outward::Right }, *rect))
        .collect()
}

/// Nitride cut over both bar bands of a row, and over the gap up to the next row.
pub fn draw_bar_npc(kit: &Kit, plan: &RowPlan, w: Nm, stack: &RowStack, next_row: bool, out: &mut Layout) {
    let r = &kit.rules;
    let top = Rect::new(
        0,
        w + stack.licon_rel - r.npc_poly_licon_enclosure.value,
        plan.width,
        w + stack.licon_rel + r.licon_size.value + r.npc_poly_licon_enclosure.value,
    );
    out.add(Layer::Npc, top, None);
    out.add(Layer::Npc, top.flip_y(0).translate(0, w), None);
    if next_row {
        out.add(Layer::Npc, Rect::new(0, top.y1, plan.width, stack.row_pitch - (top.y0 - w)), None);
    }
}
