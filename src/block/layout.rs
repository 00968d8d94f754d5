//! Block layouts: tiers of placed cells, wired above them

use std::collections::{BTreeMap, BTreeSet};

use serde::Deserialize;

use crate::Error;
use crate::device::{Layout, Pin, Placed, Shape};
use crate::geom::{floor_grid, fmt_um, um_to_nm, Nm, Rect};
use crate::kit::{Kit, Layer};

/// Where a block's cells go and which nets are routed as mirror images.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Floorplan {
    /// Instance and device names, top tier first, each tier left to right.
    pub tiers: Vec<Vec<String>>,
    /// Space between cells, um.
    #[serde(default = "default_gap")]
    pub gap: f64,
    /// Nets whose wiring mirrors, first net left of the axis.
    #[serde(default)]
    pub mirror: Vec<[String; 2]>,
    /// Inner nets that get a label in the top cell as the ports do, so that a bench can name them.
    #[serde(default)]
    pub labels: Vec<String>,
}

fn default_gap() -> f64 {
    3.0
}

/// Routing levels as the kit counts them: pins on the second metal, runs up and down on the
/// third and across on the fourth.
const PIN_LEVEL: usize = 1;
const VERTICAL: usize = 2;
const ACROSS: usize = 3;

/// Sizes of the wires and cuts that the router draws, from the kit.
struct Wires {
    pin: Layer,
    vertical: Layer,
    across: Layer,
    low_cut: Layer,
    high_cut: Layer,
    cut: Nm,
    /// Least distance from a cut's centre to the end of the pin it lands on.
    pin_margin: Nm,
    vertical_width: Nm,
    vertical_space: Nm,
    across_width: Nm,
    across_space: Nm,
    /// Metal past a cut's centre at a wire's end.
    end: Nm,
    /// Shortest wire that meets the least area of both metals.
    shortest: Nm,
    grid: Nm,
}

impl Wires {
    fn new(kit: &Kit) -> Wires {
        let routing = &kit.routing;
        let grid = kit.rules.grid.value;
        let low = routing.cut(PIN_LEVEL);
        let high = routing.cut(VERTICAL);
        let vertical = routing.metal(VERTICAL);
        let across = routing.metal(ACROSS);
        let cut = low.size.value.max(high.size.value);
        let up = |size: Nm| (size + grid - 1) / grid * grid;
        let vertical_width = up(vertical.width.value.max(low.size.value + 2 * low.above.value).max(high.size.value + 2 * high.below.value));
        let across_width = up(across.width.value.max(high.size.value + 2 * high.above.value));
        let end = cut / 2 + low.above_dir.value.max(high.below_dir.value).max(high.above_dir.value);
        let shortest = up((vertical.area.value / vertical_width).max(across.area.value / across_width) + 1);
        Wires {
            pin: routing.metal(PIN_LEVEL).layer,
            vertical: vertical.layer,
            across: across.layer,
            low_cut: low.layer,
            high_cut: high.layer,
            cut,
            pin_margin: low.size.value / 2 + low.below_dir.value,
            vertical_width,
            vertical_space: vertical.space.value,
            across_width,
            across_space: across.space.value,
            end,
            shortest,
            grid,
        }
    }
}

/// Where a cut may be centred on a pin: x and y ranges, one of them a single value.
#[derive(Clone, Copy, Debug)]
struct Access {
    x: (Nm, Nm),
    y: (Nm, Nm),
}

fn access(pin: &Pin, wires: &Wires) -> Option<Access> {
    let r = pin.rect;
    let (cx, cy) = (floor_grid((r.x0 + r.x1) / 2, wires.grid), floor_grid((r.y0 + r.y1) / 2, wires.grid));
    let m = wires.pin_margin;
    let found = if r.width() >= r.height() {
        Access { x: (r.x0 + m, r.x1 - m), y: (cy, cy) }
    } else {
        Access { x: (cx, cx), y: (r.y0 + m, r.y1 - m) }
    };
    (found.x.0 <= found.x.1 && found.y.0 <= found.y.1).then_some(found)
}

/// Drawn wires of one cell, checked against each other as they are added.
struct Board {
    wires: Wires,
    /// Wires on the two routing metals, with their nets, from the cells below and this one.
    taken: Vec<Shape>,
    out: Vec<Shape>,
}

impl Board {
    fn free(&self, layer: Layer, rect: &Rect, net: &str) -> bool {
        let space = if layer == self.wires.vertical { self.wires.vertical_space } else { self.wires.across_space };
        self.clear(layer, rect, net, space)
    }

    /// Whether no wire of another net on the layer comes within `space` of the rectangle.
    fn clear(&self, layer: Layer, rect: &Rect, net: &str, space: Nm) -> bool {
        let halo = rect.grow(space);
        !self.taken.iter().any(|s| s.layer == layer && s.net.as_deref() != Some(net) && s.rect.overlaps(&halo))
    }

    fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        let shape = Shape { layer, rect, net: Some(net.to_string()) };
        if layer == self.wires.vertical || layer == self.wires.across {
            self.taken.push(shape.clone());
        }
        self.out.push(shape);
    }

    fn cut(&mut self, layer: Layer, x: Nm, y: Nm, net: &str) {
        let h = self.wires.cut / 2;
        self.add(layer, Rect::new(x - h, y - h, x + h, y + h), net);
    }

    /// A vertical run at x from y0 to y1, long enough for its least area.
    fn vertical_rect(&self, x: Nm, y0: Nm, y1: Nm) -> Rect {
        let w = &self.wires;
        let (mut lo, mut hi) = (y0.min(y1) - w.end, y0.max(y1) + w.end);
        if hi - lo < w.shortest {
            let grow = floor_grid((w.shortest - (hi - lo)) / 2 + w.grid, w.grid);
            lo -= grow;
            hi += grow;
        }
        Rect::new(x - w.vertical_width / 2, lo, x + w.vertical_width / 2, hi)
    }

    fn across_rect(&self, x0: Nm, x1: Nm, y: Nm) -> Rect {
        let w = &self.wires;
        let (mut lo, mut hi) = (x0.min(x1) - w.end, x0.max(x1) + w.end);
        if hi - lo < w.shortest {
            let grow = floor_grid((w.shortest - (hi - lo)) / 2 + w.grid, w.grid);
            lo -= grow;
            hi += grow;
        }
        Rect::new(lo, y - w.across_width / 2, hi, y + w.across_width / 2)
    }
}

/// Pins of one net that share a vertical run.
#[derive(Clone, Debug)]
struct Column {
    x: Nm,
    /// Whether a pin fixes x.
    fixed: bool,
    /// Range of x that every member allows.
    range: (Nm, Nm),
    members: Vec<Access>,
}

impl Column {
    /// Cut heights: a pin of one height keeps it, a vertical pin takes its end nearest `toward`.
    fn heights(&self, toward: Nm) -> Vec<Nm> {
        self.members.iter().map(|a| toward.clamp(a.y.0, a.y.1)).collect()
    }

    fn span(&self, toward: Nm) -> (Nm, Nm) {
        let h = self.heights(toward);
        (*h.iter().min().unwrap(), *h.iter().max().unwrap())
    }
}

/// Group a net's pins into columns: pins that fix x first, then each pin that runs across joins a
/// column inside its range or starts one at the x it would rather have.
fn columns(pins: &[Access], prefer: &[Nm]) -> Vec<Column> {
    let mut cols: Vec<Column> = Vec::new();
    for a in pins.iter().filter(|a| a.x.0 == a.x.1) {
        match cols.iter_mut().find(|c| c.x == a.x.0) {
            Some(col) => col.members.push(*a),
            None => cols.push(Column { x: a.x.0, fixed: true, range: a.x, members: vec![*a] }),
        }
    }
    let mut across: Vec<&Access> = pins.iter().filter(|a| a.x.0 != a.x.1).collect();
    across.sort_by_key(|a| (a.x.1 - a.x.0, a.x.0));
    for a in across {
        let inside = cols
            .iter_mut()
            .filter(|c| c.range.0.max(a.x.0) <= c.range.1.min(a.x.1) && (!c.fixed || (a.x.0..=a.x.1).contains(&c.x)))
            .min_by_key(|c| (c.x - a.x.0.max(a.x.1.min(c.x))).abs());
        if let Some(col) = inside {
            col.range = (col.range.0.max(a.x.0), col.range.1.min(a.x.1));
            col.x = col.x.clamp(col.range.0, col.range.1);
            col.members.push(*a);
            continue;
        }
        let x = prefer
            .iter()
            .copied()
            .filter(|x| (a.x.0..=a.x.1).contains(x))
            .min_by_key(|x| x.abs())
            .unwrap_or_else(|| {
                let mean = if cols.is_empty() { 0 } else { cols.iter().map(|c| c.x).sum::<Nm>() / cols.len() as Nm };
                mean.clamp(a.x.0, a.x.1)
            });
        cols.push(Column { x, fixed: false, range: a.x, members: vec![*a] });
    }
    cols
}

/// Height that a column's cuts lean toward: its pins of one height, or else the middle of its pins.
fn anchor(col: &Column) -> Nm {
    let level: Vec<Nm> = col.members.iter().filter(|a| a.y.0 == a.y.1).map(|a| a.y.0).collect();
    if level.is_empty() {
        col.members.iter().map(|a| (a.y.0 + a.y.1) / 2).sum::<Nm>() / col.members.len() as Nm
    } else {
        level.iter().sum::<Nm>() / level.len() as Nm
    }
}

/// Route one net: a vertical run a column, and a run across joining the columns where there are more.
fn route_net(board: &mut Board, net: &str, pins: &[Access], prefer: &[Nm], extent: Rect) -> Result<Vec<Nm>, Error> {
    let mut cols = columns(pins, prefer);
    let grid = board.wires.grid;

    // move a column that may move until its run is free
    for col in &mut cols {
        let (y0, y1) = col.span(anchor(col));
        let tries: Vec<Nm> = if col.fixed {
            vec![col.x]
        } else {
            let step = 10 * grid;
            let reach = (col.range.1 - col.range.0) / step + 1;
            let mut list = vec![col.x];
            for k in 1..=reach {
                list.push(col.x + k * step);
                list.push(col.x - k * step);
            }
            list.into_iter().filter(|x| (col.range.0..=col.range.1).contains(x)).collect()
        };
        match tries.into_iter().find(|x| board.free(board.wires.vertical, &board.vertical_rect(*x, y0, y1), net)) {
            Some(x) => col.x = x,
            None => {
                return Err(Error::new(format!(
                    "net {net}: no free vertical run at x = {} um from y = {} to {} um",
                    fmt_um(col.x),
                    fmt_um(y0),
                    fmt_um(y1)
                )));
            }
        }
    }

    // one column: one run
    let low = board.wires.low_cut;
    let high = board.wires.high_cut;
    if cols.len() == 1 {
        let col = &cols[0];
        let toward = anchor(col);
        let (y0, y1) = col.span(toward);
        let rect = board.vertical_rect(col.x, y0, y1);
        board.add(board.wires.vertical, rect, net);
        for y in col.heights(toward) {
            board.cut(low, col.x, y, net);
        }
        return Ok(vec![col.x]);
    }

    // more columns: find the cheapest free height for the run across
    let x0 = cols.iter().map(|c| c.x).min().unwrap();
    let x1 = cols.iter().map(|c| c.x).max().unwrap();
    let step = 20 * grid;
    let mut lanes: Vec<(Nm, Nm)> = Vec::new();
    let mut y = floor_grid(extent.y0, step);
    while y <= extent.y1 {
        let cost: Nm = cols
            .iter()
            .map(|c| {
                let (lo, hi) = c.span(y);
                if y < lo { lo - y } else if y > hi { y - hi } else { 0 }
            })
            .sum();
        lanes.push((cost, y));
        y += step;
    }
    lanes.sort();
    // keep runs across a few widths from those of other nets where there is room, so they couple less
    let roomy = 4 * board.wires.across_width;
    let tries: Vec<(Nm, Nm)> = lanes.iter().map(|(_, y)| (*y, roomy)).chain(lanes.iter().map(|(_, y)| (*y, board.wires.across_space))).collect();
    for (y, apart) in tries {
        let across = board.across_rect(x0, x1, y);
        if !board.clear(board.wires.across, &across, net, apart) {
            continue;
        }
        let runs: Vec<Rect> = cols
            .iter()
            .map(|c| {
                let (lo, hi) = c.span(y);
                board.vertical_rect(c.x, lo.min(y), hi.max(y))
            })
            .collect();
        if !runs.iter().all(|r| board.free(board.wires.vertical, r, net)) {
            continue;
        }
        board.add(board.wires.across, across, net);
        for (col, run) in cols.iter().zip(runs) {
            board.add(board.wires.vertical, run, net);
            board.cut(high, col.x, y, net);
            for h in col.heights(y) {
                board.cut(low, col.x, h, net);
            }
        }
        return Ok(cols.iter().map(|c| c.x).collect());
    }
    Err(Error::new(format!("net {net}: no free run across for {} columns", cols.len())))
}

/// A cell to place, by the instance or device name that the tiers give.
pub struct Part {
    pub placed: Placed,
    pub name: String,
}

/// Place the parts in tiers and wire them. `ports` are the block's own; every one gets a label.
pub fn build(kit: &Kit, name: &str, plan: &Floorplan, mut parts: Vec<Part>, ports: &[String]) -> Result<Layout, Error> {
    let grid = kit.rules.grid.value;
    let gap = um_to_nm(plan.gap, grid, "gap")?;

    // keep cells a well space apart, since a tier may hold a PMOS row in its n-well
    let least = kit.rules.nwell_space;
    if gap < least.value {
        return Err(Error::new(format!(
            "layout: gap = {} um is under the {} um that cells keep apart ({})",
            fmt_um(gap),
            fmt_um(least.value),
            least.name
        )));
    }
    let wires = Wires::new(kit);

    // check that every part stands in one tier, once
    let mut seen = BTreeSet::new();
    for tier in &plan.tiers {
        for item in tier {
            if !parts.iter().any(|p| &p.name == item) {
                return Err(Error::new(format!("layout: tier names {item}, which is no instance or device of the block")));
            }
            if !seen.insert(item.clone()) {
                return Err(Error::new(format!("layout: {item} stands in the tiers twice")));
            }
        }
    }
    if let Some(part) = parts.iter().find(|p| !seen.contains(&p.name)) {
        return Err(Error::new(format!("layout: {} stands in no tier", part.name)));
    }

    // place each tier below the last, the middle cell (or gap) on the axis x = 0
    let mut top = 0;
    for tier in &plan.tiers {
        let boxes: Vec<Rect> = tier
            .iter()
            .map(|item| parts.iter().find(|p| &p.name == item).unwrap().placed.layout.bbox().expect("placed cells have shapes"))
            .collect();
        let height = boxes.iter().map(|b| b.height()).max().unwrap_or(0);
        let widths: Vec<Nm> = boxes.iter().map(|b| b.width()).collect();
        let half = tier.len() / 2;
        let left_of_axis: Nm = if tier.len() % 2 == 1 {
            widths[..half].iter().sum::<Nm>() + half as Nm * gap + floor_grid(widths[half] / 2, grid)
        } else {
            widths[..half].iter().sum::<Nm>() + (half as Nm - 1) * gap + floor_grid(gap / 2, grid)
        };
        let mut x = -left_of_axis;
        for (item, bbox) in tier.iter().zip(&boxes) {
            let part = parts.iter_mut().find(|p| &p.name == item).unwrap();
            let y = top - floor_grid((height + bbox.height()) / 2, grid);
            part.placed.dx = x - bbox.x0;
            part.placed.dy = y - bbox.y0;
            x += bbox.width() + gap;
        }
        top -= height + gap;
    }

    let mut layout = Layout::new(name);
    for part in parts {
        layout.children.push(part.placed);
    }
    let extent = layout.bbox().expect("a block places cells");

    // gather pins by net; a placed block offers one pin a net, its rings a stub on metal 2
    let taken: Vec<Shape> =
        layout.flatten().into_iter().filter(|s| s.layer == wires.vertical || s.layer == wires.across).collect();
    let mut pins = Vec::new();
    let mut stubs = Vec::new();
    let mut supply: BTreeMap<String, Vec<Ring>> = BTreeMap::new();
    let mut reserved = Vec::new();
    for (owner, child) in layout.children.iter().enumerate() {
        let offered: Vec<Pin> = child
            .layout
            .pins
            .iter()
            .filter_map(|p| child.nets.get(&p.net).map(|net| Pin { net: net.clone(), layer: p.layer, rect: p.rect.translate(child.dx, child.dy) }))
            .collect();
        let ports: Vec<String> = child.layout.pins.iter().filter(|p| child.nets.contains_key(&p.net)).map(|p| p.net.clone()).collect();
        if child.layout.children.is_empty() {
            let sides: Vec<&Pin> = offered.iter().filter(|p| p.layer != wires.pin).collect();
            for pair in sides.chunks(2) {
                supply.entry(pair[0].net.clone()).or_default().push(Ring { owner, bottom: pair[0].rect, top: pair[1].rect });
            }
            pins.extend(offered);
            continue;
        }
        let (chosen, drawn) = block_pins(kit, &wires, &layout.children, owner, &offered, &ports, &taken, &mut reserved)?;
        pins.extend(chosen);
        stubs.extend(drawn);
    }
    let mut signal: BTreeMap<String, Vec<Access>> = BTreeMap::new();
    for pin in &pins {
        if pin.layer == wires.pin {
            let found = access(pin, &wires).ok_or_else(|| {
                Error::new(format!("layout: a pin of net {} is too short for a cut ({} um)", pin.net, fmt_um(pin.rect.width().max(pin.rect.height()))))
            })?;
            signal.entry(pin.net.clone()).or_default().push(found);
        }
    }

    // route mirrored pairs first, the second net at the first one's mirror image
    let mut board = Board { wires, taken, out: stubs };
    let mut order: Vec<(String, Option<String>)> = Vec::new();
    for [first, second] in &plan.mirror {
        for net in [first, second] {
            if !signal.contains_key(net) {
                return Err(Error::new(format!("layout: mirror names net {net}, which has no pin")));
            }
        }
        order.push((first.clone(), None));
        order.push((second.clone(), Some(first.clone())));
    }
    for net in signal.keys() {
        if !order.iter().any(|(n, _)| n == net) {
            order.push((net.clone(), None));
        }
    }
    let mut chosen: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
    for (net, partner) in order {
        let pins = &signal[&net];
        if pins.len() < 2 {
            continue;
        }
        let prefer: Vec<Nm> = partner.and_then(|p| chosen.get(&p)).map(|xs| xs.iter().map(|x| -x).collect()).unwrap_or_default();
        let xs = route_net(&mut board, &net, pins, &prefer, extent)?;
        chosen.insert(net, xs);
    }

    // join the rings of each supply between neighbouring tiers on metal 1
    join_supplies(kit, &supply, &mut board.out)?;

    // label a net inside a placed block by the name the flat netlist gives it, X<instance>_<net>
    let flat = layout.flatten();
    for net in plan.labels.iter().filter(|n| n.contains('/')) {
        let (instance, inner) = net.split_once('/').unwrap();
        if !layout.children.iter().any(|c| c.instance == instance) {
            return Err(Error::new(format!("layout: labels names {net}, but no placed cell is called {instance}")));
        }
        let wire = flat
            .iter()
            .chain(&board.out)
            .find(|s| s.net.as_deref() == Some(net.as_str()) && (s.layer == board.wires.vertical || s.layer == board.wires.across))
            .ok_or_else(|| Error::new(format!("layout: labels names {net}, which has no wire on metal 3 or 4 in {instance}")))?;
        layout.label(wire.layer, &wire.rect.clone(), &format!("X{instance}_{inner}"));
    }

    // check that each inner net to label is neither a port nor unknown
    for net in plan.labels.iter().filter(|n| !n.contains('/')) {
        if ports.contains(net) {
            return Err(Error::new(format!("layout: labels names {net}, which is a port and labelled already")));
        }
        if !signal.contains_key(net) && !supply.contains_key(net) {
            return Err(Error::new(format!("layout: labels names net {net}, which has no pin")));
        }
    }

    // label every port and listed net: on its own wire, or on a copy of one of its pins or ring sides
    for port in ports.iter().chain(plan.labels.iter().filter(|n| !n.contains('/'))) {
        if let Some(wire) = board.out.iter().find(|s| s.net.as_deref() == Some(port) && s.layer == board.wires.vertical) {
            layout.label(board.wires.vertical, &wire.rect.clone(), port);
            continue;
        }
        if let Some(pin) = pins.iter().find(|p| &p.net == port && p.layer == board.wires.pin) {
            board.out.push(Shape { layer: pin.layer, rect: pin.rect, net: Some(port.clone()) });
            layout.label(pin.layer, &pin.rect, port);
            continue;
        }
        if let Some(pin) = pins.iter().find(|p| &p.net == port) {
            board.out.push(Shape { layer: pin.layer, rect: pin.rect, net: Some(port.clone()) });
            layout.label(pin.layer, &pin.rect, port);
            continue;
        }
        if let Some(rings) = supply.get(port) {
            let side = rings[0].bottom;
            board.out.push(Shape { layer: Layer::Met1, rect: side, net: Some(port.clone()) });
            layout.label(Layer::Met1, &side, port);
            continue;
        }
        return Err(Error::new(format!("layout: net {port} reaches no pin of a placed cell")));
    }

    // keep the pins of the ports for the cell above
    layout.shapes.extend(board.out);
    layout.pins = pins.into_iter().filter(|p| ports.contains(&p.net)).collect();
    Ok(layout)
}

/// One pin a net for a placed block: the one nearest the pins of the other cells on that net.
/// A supply comes as the metal-1 sides of the block's rings; its chosen side gets a metal-2 stub
/// with a via, where neither the stub nor a run from it to the block's edge meets other metal.
fn block_pins(
    kit: &Kit,
    wires: &Wires,
    children: &[Placed],
    owner: usize,
    offered: &[Pin],
    ports: &[String],
    taken: &[Shape],
    reserved: &mut Vec<(String, Rect)>,
) -> Result<(Vec<Pin>, Vec<Shape>), Error> {
    let r = &kit.rules;
    let grid = r.grid.value;
    let child = &children[owner];
    let outline = child.layout.bbox().expect("placed cells have shapes").translate(child.dx, child.dy);
    let mine: Vec<Shape> = child
        .layout
        .flatten()
        .into_iter()
        .map(|s| Shape { layer: s.layer, rect: s.rect.translate(child.dx, child.dy), net: s.net })
        .filter(|s| s.layer == Layer::Met2 || s.layer == Layer::Via)
        .collect();
    let centre_y = |rect: &Rect| (rect.y0 + rect.y1) / 2;

    // where the other cells offer the same nets
    let mut elsewhere: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
    for (index, other) in children.iter().enumerate() {
        if index == owner {
            continue;
        }
        for pin in &other.layout.pins {
            if let Some(net) = other.nets.get(&pin.net) {
                elsewhere.entry(net.clone()).or_default().push(centre_y(&pin.rect.translate(other.dx, other.dy)));
            }
        }
    }

    // one pin for each port of the block, since two ports may meet on one net here
    let own: BTreeSet<&String> = ports.iter().collect();
    let mut chosen = Vec::new();
    let mut stubs = Vec::new();
    for port in own {
        let mine_of_net: Vec<&Pin> = offered.iter().zip(ports).filter(|(_, p)| *p == port).map(|(pin, _)| pin).collect();
        let net = &mine_of_net[0].net;
        let target = elsewhere.get(net).map(|ys| ys.iter().sum::<Nm>() / ys.len() as Nm);
        let target = match target {
            Some(y) => y,
            None => {
                // no other cell: keep one pin for the label
                chosen.push(mine_of_net[0].clone());
                continue;
            }
        };
        let edge = if target < centre_y(&outline) { outline.y0 } else { outline.y1 };
        let mut ranked = mine_of_net.clone();
        ranked.sort_by_key(|p| ((centre_y(&p.rect) - target).abs(), p.rect.x0));
        let best = ranked[0];
        if best.layer == wires.pin {
            // keep its run to the block's edge for this net
            let x = (best.rect.x0 + best.rect.x1) / 2;
            let y = centre_y(&best.rect);
            reserved.push((net.clone(), Rect::new(x - wires.vertical_width / 2, y.min(edge), x + wires.vertical_width / 2, y.max(edge))));
            chosen.push(best.clone());
            continue;
        }

        // a ring side: find a free place for a stub, the nearest side first, nearest its middle first
        let via = r.via_size.value;
        let via2 = kit.routing.cut(PIN_LEVEL);
        let length = 4 * (via2.size.value + 2 * via2.below_dir.value);
        let mut placed = None;
        for side in ranked.iter().filter(|p| p.layer != wires.pin) {
            let height = {
                let need = (via2.size.value + 2 * via2.below_dir.value).max(via + 2 * r.met2_via_enclosure_dir.value);
                (need.max(side.rect.height()) + grid - 1) / grid * grid
            };
            let y = floor_grid(centre_y(&side.rect), grid);
            let middle = floor_grid((side.rect.x0 + side.rect.x1) / 2, grid);
            let step = 500;
            let reach = ((side.rect.width() - length) / 2 / step).max(0);
            let spots = (0..=reach).flat_map(|k| [middle + k * step, middle - k * step]);
            for x in spots {
                let stub = Rect::new(x - length / 2, y - height / 2, x + length / 2, y + height / 2);
                if stub.x0 < side.rect.x0 || stub.x1 > side.rect.x1 {
                    continue;
                }
                let cut = Rect::new(x - via / 2, y - via / 2, x + via / 2, y + via / 2);
                let met2_halo = stub.grow(r.met2_space.value);
                let via_halo = cut.grow(r.via_space.value);
                let clash = mine.iter().any(|s| {
                    (s.layer == Layer::Met2 && s.rect.overlaps(&met2_halo)) || (s.layer == Layer::Via && s.rect.overlaps(&via_halo))
                });
                let run = Rect::new(
                    x - wires.vertical_width / 2 - wires.vertical_space,
                    y.min(edge) - wires.vertical_space - wires.shortest,
                    x + wires.vertical_width / 2 + wires.vertical_space,
                    y.max(edge) + wires.vertical_space + wires.shortest,
                );
                let blocked = taken.iter().any(|s| s.layer == wires.vertical && s.net.as_deref() != Some(net.as_str()) && s.rect.overlaps(&run))
                    || reserved.iter().any(|(other, rect)| other != net && rect.overlaps(&run));
                if !clash && !blocked {
                    reserved.push((net.clone(), Rect::new(x - wires.vertical_width / 2, y.min(edge), x + wires.vertical_width / 2, y.max(edge))));
                    placed = Some((stub, cut));
                    break;
                }
            }
            if placed.is_some() {
                break;
            }
        }
        let (stub, cut) = placed.ok_or_else(|| {
            Error::new(format!("layout: no free place on a ring of {net} in {} for a stub to the cells beside it", child.instance))
        })?;
        stubs.push(Shape { layer: Layer::Met2, rect: stub, net: Some(net.clone()) });
        let (x, y) = ((cut.x0 + cut.x1) / 2, (cut.y0 + cut.y1) / 2);
        let (along, beside) = (via / 2 + r.met1_via_enclosure_dir.value, via / 2 + r.met1_via_enclosure.value);
        stubs.push(Shape { layer: Layer::Via, rect: cut, net: Some(net.clone()) });
        stubs.push(Shape { layer: Layer::Met1, rect: Rect::new(x - along, y - beside, x + along, y + beside), net: Some(net.clone()) });
        chosen.push(Pin { net: net.clone(), layer: wires.pin, rect: stub });
    }
    Ok((chosen, stubs))
}

/// Metal-1 sides of one ring, and the placed cell it belongs to.
#[derive(Clone, Copy, Debug)]
struct Ring {
    owner: usize,
    bottom: Rect,
    top: Rect,
}

impl Ring {
    fn outline(&self) -> Rect {
        self.bottom.union(&self.top)
    }
}

/// Join each supply's rings with metal-1 bridges between rings one above the other, where no
/// other ring stands between or within a metal-1 space beside. Rings of one placed cell are
/// joined inside it already.
fn join_supplies(kit: &Kit, supply: &BTreeMap<String, Vec<Ring>>, out: &mut Vec<Shape>) -> Result<(), Error> {
    let width = 4 * kit.routing.metal(0).width.value;
    let space = kit.routing.metal(0).space.value;
    let every: Vec<Rect> = supply.values().flatten().map(|r| r.outline()).collect();
    for (net, rings) in supply {
        let mut joined: Vec<bool> = rings.iter().map(|r| r.owner == rings[0].owner).collect();
        let mut changed = true;
        while changed {
            changed = false;
            for i in 0..rings.len() {
                for j in 0..rings.len() {
                    if !joined[i] || joined[j] {
                        continue;
                    }
                    let (upper, lower) = if rings[i].bottom.y0 > rings[j].top.y1 {
                        (rings[i], rings[j])
                    } else if rings[j].bottom.y0 > rings[i].top.y1 {
                        (rings[j], rings[i])
                    } else {
                        continue;
                    };
                    let lo = upper.bottom.x0.max(lower.top.x0);
                    let hi = upper.bottom.x1.min(lower.top.x1);
                    if hi - lo < 3 * width {
                        continue;
                    }
                    // try places along the overlap, keeping a metal-1 space from rings beside
                    let free = (1..).map(|k| lo + k * width).take_while(|x| x + 2 * width <= hi).find(|&x| {
                        let between = Rect::new(x - space, lower.top.y1, x + width + space, upper.bottom.y0);
                        !every.iter().any(|r| r.overlaps(&between))
                    });
                    let Some(x) = free else {
                        continue;
                    };
                    let bridge = Rect::new(x, lower.top.y0, x + width, upper.bottom.y1);
                    out.push(Shape { layer: Layer::Met1, rect: bridge, net: Some(net.clone()) });
                    for k in 0..rings.len() {
                        if rings[k].owner == rings[j].owner {
                            joined[k] = true;
                        }
                    }
                    changed = true;
                }
            }
        }
        if let Some(k) = joined.iter().position(|j| !j) {
            return Err(Error::new(format!(
                "layout: the ring at ({} um, {} um) of net {net} has no ring of its net straight above or below it to join",
                fmt_um(rings[k].bottom.x0),
                fmt_um(rings[k].bottom.y0)
            )));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::sky130::SKY130;

    /// A ring as its two metal-1 sides, 0.5 um wide, around the box from (x0, y0) to (x1, y1) in nm.
    fn ring(owner: usize, x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Ring {
        Ring { owner, bottom: Rect::new(x0, y0, x1, y0 + 500), top: Rect::new(x0, y1 - 500, x1, y1) }
    }

    /// Bridge the VSS rings of two cells one above the other, with a third ring beside the bridge's first place.
    fn bridged(beside_x: Nm) -> Vec<Shape> {
        let rings = vec![ring(0, 0, 20_000, 10_000, 30_000), ring(1, 0, 0, 10_000, 10_000)];
        let beside = ring(2, beside_x, 12_000, beside_x + 4_000, 18_000);
        let supply = BTreeMap::from([("VSS".to_string(), rings), ("VDD".to_string(), vec![beside])]);
        let mut out = Vec::new();
        join_supplies(&SKY130, &supply, &mut out).unwrap();
        out
    }

    #[test]
    fn bridge_keeps_a_space_from_rings_beside() {
        eprintln!("layout: metal-1 bridge beside another ring");
        let width = 4 * SKY130.routing.metal(0).width.value;
        let space = SKY130.routing.metal(0).space.value;

        // a ring a space away leaves the first place free, one a grid step nearer moves the bridge on
        let far = bridged(-4_000 + width - space);
        assert_eq!(far.len(), 1);
        assert_eq!(far[0].rect.x0, width);
        let near = bridged(-4_000 + width - space + 5);
        assert_eq!(near.len(), 1);
        assert_eq!(near[0].rect.x0, 2 * width);
        let clear = near[0].rect.x0 - (-4_000 + width - space + 5 + 4_000);
        assert!(clear >= space, "{clear} nm from the ring beside");
    }
}
