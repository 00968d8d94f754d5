//! Blocks of primitives, blocks and kit transistors

pub mod group;
pub mod layout;
pub mod row;

use std::collections::{BTreeMap, BTreeSet};

use serde::Deserialize;

use crate::Error;
use crate::device::{Layout, Placed};
use crate::emit;
use crate::geom::fmt_um;
use crate::kit::Kit;
use crate::netlist::{Instance, Subckt};
use crate::prim::{self, Description};

/// A block as its description file gives it.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Block {
    pub kind: String,
    pub name: String,
    pub ports: Vec<String>,
    /// Primitives that this block owns.
    #[serde(default)]
    pub prim: Vec<Description>,
    #[serde(default)]
    pub instance: Vec<CellInstance>,
    #[serde(default)]
    pub device: Vec<Device>,
    /// Devices drawn together as one matched row.
    #[serde(default)]
    pub group: Vec<group::Group>,
    /// Placement and wiring; a block without it has no layout yet.
    pub layout: Option<layout::Floorplan>,
    /// File the block came from, for messages.
    #[serde(skip)]
    pub origin: String,
}

/// One instance of a primitive or a block, with its pins by port name.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellInstance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, String>,
}

/// A kit transistor, written as one instance a finger.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    #[serde(rename = "type")]
    pub kind: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    /// Finger width and gate length, um.
    pub w: f64,
    pub l: f64,
    pub fingers: usize,
}

/// Tell a block description from a primitive one by its `kind`.
pub fn is_block(text: &str, origin: &str) -> Result<bool, Error> {
    let table: toml::Table =
        toml::from_str(text).map_err(|e: toml::de::Error| Error::new(format!("{origin}: {}", e.to_string().trim())))?;
    Ok(table.get("kind").and_then(|k| k.as_str()) == Some("block"))
}

/// Refuse a name that is not letters, digits and '_'.
fn check_name(what: &str, name: &str, digit_first: bool) -> Result<(), Error> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(Error::new(format!("{what} '{name}' must be letters, digits and '_'")));
    }
    if !digit_first && name.starts_with(|c: char| c.is_ascii_digit()) {
        return Err(Error::new(format!("{what} '{name}' must not begin with a digit")));
    }
    Ok(())
}

/// Refuse a net name that is not letters, digits and '_', or that ngspice reads as its ground.
fn check_net(net: &str) -> Result<(), Error> {
    check_name("net", net, true)?;
    if net.starts_with(|c: char| c.is_ascii_digit()) {
        return Err(Error::new(format!(
            "net '{net}' begins with a digit; begin it with a letter or '_', since ngspice reads node 0 as its ground"
        )));
    }
    if net.eq_ignore_ascii_case("gnd") {
        return Err(Error::new(format!("net '{net}' is ngspice's other name for its ground; name the rail VSS")));
    }
    Ok(())
}

impl Block {
    /// Parse a block from TOML text.
    pub fn parse(text: &str, origin: &str) -> Result<Block, Error> {
        let mut block: Block =
            toml::from_str(text).map_err(|e| Error::new(format!("{origin}: {}", e.to_string().trim())))?;
        block.origin = origin.to_string();
        if block.kind != "block" {
            return Err(Error::new(format!("{origin}: kind '{}' is not a block", block.kind)));
        }
        check_name("cell name", &block.name, false).map_err(|e| block.refuse(e))?;
        for desc in &block.prim {
            check_name("cell name", desc.name(), false).map_err(|e| block.refuse(e))?;
        }
        Ok(block)
    }

    fn refuse(&self, e: impl std::fmt::Display) -> Error {
        Error::new(format!("{}: block {}: {e}", self.origin, self.name))
    }
}

/// Say that SPICE reads two names alike when they differ only in case.
fn alike(first: &str, name: &str) -> String {
    if first == name { String::new() } else { format!("; SPICE reads {first} and {name} alike") }
}

/// A cell that an instance can name.
#[derive(Clone, Debug)]
pub struct Cell {
    pub ports: Vec<String>,
    /// Kit devices at every level below, counted for blocks once they are resolved.
    pub devices: usize,
    pub origin: String,
}

/// Every cell of one build, by name.
#[derive(Clone, Debug, Default)]
pub struct Cells {
    cells: BTreeMap<String, Cell>,
}

impl Cells {
    pub fn new() -> Cells {
        Cells::default()
    }

    /// Enter a cell, refusing a name that is taken in any case, since SPICE ignores case.
    pub fn add(&mut self, name: &str, cell: Cell) -> Result<(), Error> {
        if let Some((other, first)) = self.cells.iter().find(|(n, _)| n.eq_ignore_ascii_case(name)) {
            return Err(Error::new(format!(
                "{}: cell {name} is described twice (also in {}){}",
                cell.origin,
                first.origin,
                alike(other, name)
            )));
        }
        self.cells.insert(name.to_string(), cell);
        Ok(())
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.get(name)
    }

    /// Enter a built primitive.
    pub fn add_prim(&mut self, netlist: &Subckt, origin: &str) -> Result<(), Error> {
        let cell = Cell { ports: netlist.ports.clone(), devices: netlist.instances.len(), origin: origin.to_string() };
        self.add(&netlist.name, cell)
    }
}

/// The SPICE view of one block.
#[derive(Clone, Debug)]
pub struct Built {
    pub name: String,
    pub origin: String,
    /// Subcircuits of the block's own primitives.
    pub prims: Vec<Subckt>,
    pub netlist: Subckt,
    /// Kit devices at every level below.
    pub devices: usize,
    pub layout: Option<Layout>,
}

impl Built {
    /// Write the block's own primitives and then the block, after a first line saying what made it.
    pub fn to_spice(&self, made_by: &str) -> String {
        let mut text = format!("* {} -- generated by {made_by}; do not edit\n", self.name);
        for sub in self.prims.iter().chain([&self.netlist]) {
            text.push('\n');
            text.push_str(&sub.subckt_text());
        }
        text
    }
}

/// Build every block against the cells already entered, which gain the blocks and their primitives.
pub fn build(kit: &Kit, cells: &mut Cells, blocks: &[Block]) -> Result<Vec<Built>, Error> {
    // build each block's own primitives
    let mut owned = Vec::new();
    let mut drawn: BTreeMap<String, Layout> = BTreeMap::new();
    for block in blocks {
        let mut subckts = Vec::new();
        for desc in &block.prim {
            let mut built = desc.build(kit).map_err(|e| block.refuse(format!("prim {}: {e}", desc.name())))?;
            cells.add_prim(&built.netlist, &block.origin)?;
            emit::normalise(&mut built.layout);
            drawn.insert(desc.name().to_string(), built.layout);
            subckts.push(built.netlist);
        }
        owned.push(subckts);
    }

    // enter the blocks themselves
    for block in blocks {
        cells.add(&block.name, Cell { ports: block.ports.clone(), devices: 0, origin: block.origin.clone() })?;
    }

    // write each block's netlist, then refuse loops
    let mut netlists = Vec::new();
    for block in blocks {
        netlists.push(netlist(kit, cells, block)?);
    }
    check_loops(blocks)?;

    // count devices, inner blocks first
    let own: BTreeMap<String, usize> =
        blocks.iter().zip(&netlists).map(|(b, n)| (b.name.clone(), n.instances.len() - b.instance.len())).collect();
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    for block in blocks {
        count_devices(cells, blocks, &own, &block.name, &mut counts);
    }

    // lay out the blocks that have a floorplan, inner blocks first
    let mut order = Vec::new();
    for block in blocks {
        inner_first(blocks, block, &mut order);
    }
    for name in order {
        let block = blocks.iter().find(|b| b.name == name).expect("order holds blocks");
        if let Some(plan) = &block.layout {
            let layout = draw(kit, cells, block, plan, &drawn).map_err(|e| block.refuse(e))?;
            drawn.insert(block.name.clone(), layout);
        }
    }

    let mut built = Vec::new();
    for ((block, prims), netlist) in blocks.iter().zip(owned).zip(netlists) {
        let devices = counts[&block.name];
        if let Some(cell) = cells.cells.get_mut(&block.name) {
            cell.devices = devices;
        }
        let layout = block.layout.as_ref().map(|_| drawn[&block.name].clone());
        built.push(Built { name: block.name.clone(), origin: block.origin.clone(), prims, netlist, devices, layout });
    }
    Ok(built)
}

/// Names of a block and the blocks it places, those placed first.
fn inner_first(blocks: &[Block], block: &Block, order: &mut Vec<String>) {
    if order.contains(&block.name) {
        return;
    }
    for inst in &block.instance {
        if let Some(inner) = blocks.iter().find(|b| b.name == inst.cell) {
            inner_first(blocks, inner, order);
        }
    }
    order.push(block.name.clone());
}

/// Place a block's instances and devices by its floorplan and wire them.
fn draw(kit: &Kit, cells: &Cells, block: &Block, plan: &layout::Floorplan, drawn: &BTreeMap<String, Layout>) -> Result<Layout, String> {
    let mut parts = Vec::new();
    for inst in &block.instance {
        let Some(child) = drawn.get(&inst.cell) else {
            return Err(format!("layout: instance {} places {}, which has no layout", inst.name, inst.cell));
        };
        let placed = Placed { instance: inst.name.clone(), layout: child.clone(), dx: 0, dy: 0, nets: inst.pins.clone() };
        parts.push(layout::Part { placed, name: inst.name.clone() });
    }
    let grouped = group::owners(&block.group)?;
    for tier in &plan.tiers {
        if let Some((device, owner)) = tier.iter().find_map(|item| grouped.get_key_value(item)) {
            return Err(format!("layout: tier names {device}, which group {owner} draws; name the group instead"));
        }
    }
    for dev in block.device.iter().filter(|d| !grouped.contains_key(&d.name)) {
        let cell = format!("{}_{}", block.name, dev.name);
        if cells.get(&cell).is_some() {
            return Err(format!("layout: the row cell of device {} would be named {cell}, which is a cell already", dev.name));
        }
        let (w, l) = prim::check_mos_size(kit, dev.w, dev.l).map_err(|e| format!("device {}: {e}", dev.name))?;
        let mut placed = row::draw(kit, &cell, dev, w, l);
        emit::normalise(&mut placed.layout);
        parts.push(layout::Part { placed, name: dev.name.clone() });
    }
    for matched in &block.group {
        let cell = format!("{}_{}", block.name, matched.name);
        if cells.get(&cell).is_some() {
            return Err(format!("layout: the row cell of group {} would be named {cell}, which is a cell already", matched.name));
        }
        let row = group::expand(matched, &block.device)?;
        let (w, l) = prim::check_mos_size(kit, row.w, row.l).map_err(|e| format!("group {}: {e}", matched.name))?;
        let mut placed = group::draw(kit, &cell, &matched.name, &row, &matched.down, w, l);
        emit::normalise(&mut placed.layout);
        parts.push(layout::Part { placed, name: matched.name.clone() });
    }
    layout::build(kit, &block.name, plan, parts, &block.ports).map_err(|e| e.message)
}

/// Check one block's instances, devices and nets, and write its subcircuit.
fn netlist(kit: &Kit, cells: &Cells, block: &Block) -> Result<Subckt, Error> {
    let refuse = |e: String| block.refuse(e);

    // ports: valid and listed once
    for (i, port) in block.ports.iter().enumerate() {
        check_net(port).map_err(|e| refuse(format!("port: {e}")))?;
        if let Some(first) = block.ports[..i].iter().find(|p| p.eq_ignore_ascii_case(port)) {
            return Err(refuse(format!("port {port} is listed twice{}", alike(first, port))));
        }
    }

    let mut sub = Subckt { name: block.name.clone(), ports: block.ports.clone(), instances: Vec::new() };
    let mut owners = Vec::new();

    // instances, with pins in the cell's port order
    for inst in &block.instance {
        check_name("instance name", &inst.name, true).map_err(|e| refuse(e.message))?;
        let cell = cells
            .get(&inst.cell)
            .ok_or_else(|| refuse(format!("instance {} names the unknown cell {}", inst.name, inst.cell)))?;
        if let Some(pin) = inst.pins.keys().find(|p| !cell.ports.contains(p)) {
            return Err(refuse(format!(
                "instance {} names the pin {pin}, which cell {} does not have (ports: {})",
                inst.name,
                inst.cell,
                cell.ports.join(" ")
            )));
        }
        let mut pins = Vec::new();
        for port in &cell.ports {
            let net = inst.pins.get(port).ok_or_else(|| {
                refuse(format!("instance {} leaves the port {port} of cell {} unconnected", inst.name, inst.cell))
            })?;
            check_net(net).map_err(|e| refuse(format!("instance {}: {e}", inst.name)))?;
            pins.push(net.clone());
        }
        sub.instances.push(Instance { name: inst.name.clone(), pins, model: inst.cell.clone(), params: Vec::new() });
        owners.push(format!("instance {}", inst.name));
    }

    // devices, one instance a finger
    for dev in &block.device {
        check_name("device name", &dev.name, true).map_err(|e| refuse(e.message))?;
        let model = match dev.kind.as_str() {
            "nfet" => kit.nmos,
            "pfet" => kit.pmos,
            other => return Err(refuse(format!("device {} has the type '{other}'; use nfet or pfet", dev.name))),
        };
        let (w, l) = prim::check_mos_size(kit, dev.w, dev.l).map_err(|e| refuse(format!("device {}: {e}", dev.name)))?;
        if dev.fingers == 0 {
            return Err(refuse(format!("device {} has fingers = 0; give at least 1", dev.name)));
        }
        let terminals = [&dev.d, &dev.g, &dev.s, &dev.b];
        for net in terminals {
            check_net(net).map_err(|e| refuse(format!("device {}: {e}", dev.name)))?;
        }
        for k in 1..=dev.fingers {
            sub.instances.push(Instance {
                name: format!("{}_{k}", dev.name),
                pins: terminals.iter().map(|n| n.to_string()).collect(),
                model: model.to_string(),
                params: vec![("w".into(), fmt_um(w)), ("l".into(), fmt_um(l))],
            });
            owners.push(format!("finger {k} of device {}", dev.name));
        }
    }

    // dummies of each matched group, one instance a gate
    group::owners(&block.group).map_err(refuse)?;
    for grouped in &block.group {
        check_name("group name", &grouped.name, true).map_err(|e| refuse(e.message))?;
        let row = group::expand(grouped, &block.device).map_err(refuse)?;
        let model = if row.kind == "pfet" { kit.pmos } else { kit.nmos };
        let (w, l) = prim::check_mos_size(kit, row.w, row.l).map_err(|e| refuse(format!("group {}: {e}", grouped.name)))?;
        let mut k = 0;
        for (index, gate) in row.gates.iter().enumerate() {
            if gate.device.is_some() {
                continue;
            }
            k += 1;
            sub.instances.push(Instance {
                name: format!("{}_dummy_{k}", grouped.name),
                pins: vec![row.columns[index].clone(), row.rail.clone(), row.columns[index + 1].clone(), row.rail.clone()],
                model: model.to_string(),
                params: vec![("w".into(), fmt_um(w)), ("l".into(), fmt_um(l))],
            });
            owners.push(format!("dummy {k} of group {}", grouped.name));
        }
    }

    // names: each given once, and no SPICE line name twice, in any case
    let given: Vec<&String> = block
        .instance
        .iter()
        .map(|i| &i.name)
        .chain(block.device.iter().map(|d| &d.name))
        .chain(block.group.iter().map(|g| &g.name))
        .collect();
    for (i, name) in given.iter().enumerate() {
        if let Some(first) = given[..i].iter().find(|n| n.eq_ignore_ascii_case(name)) {
            return Err(refuse(format!("two instances, devices or groups are named {name}{}", alike(first, name))));
        }
    }
    for (i, inst) in sub.instances.iter().enumerate() {
        if let Some(first) = sub.instances[..i].iter().position(|n| n.name.eq_ignore_ascii_case(&inst.name)) {
            return Err(refuse(format!(
                "{} and {} would both be written as X{}; rename one of them",
                owners[first], owners[i], inst.name
            )));
        }
    }

    // nets: no two that differ only in case, since SPICE reads them as one
    let nets = sub.nets();
    for (i, net) in nets.iter().enumerate() {
        if let Some(first) = nets[..i].iter().find(|n| n.eq_ignore_ascii_case(net)) {
            return Err(refuse(format!("nets {first} and {net} differ only in case, which SPICE reads as one net")));
        }
    }

    // ports: each used inside
    for port in &block.ports {
        if !sub.instances.iter().any(|inst| inst.pins.contains(port)) {
            return Err(refuse(format!("port {port} is used by no instance or device")));
        }
    }
    Ok(sub)
}

/// Refuse a block that instances itself, directly or through others.
fn check_loops(blocks: &[Block]) -> Result<(), Error> {
    let by_name: BTreeMap<&str, &Block> = blocks.iter().map(|b| (b.name.as_str(), b)).collect();
    let mut done: BTreeSet<&str> = BTreeSet::new();
    for block in blocks {
        let mut path = Vec::new();
        visit(&by_name, block, &mut path, &mut done)?;
    }
    Ok(())
}

fn visit<'a>(
    by_name: &BTreeMap<&str, &'a Block>,
    block: &'a Block,
    path: &mut Vec<&'a str>,
    done: &mut BTreeSet<&'a str>,
) -> Result<(), Error> {
    if done.contains(block.name.as_str()) {
        return Ok(());
    }
    if let Some(start) = path.iter().position(|n| *n == block.name) {
        let first = by_name[path[start]];
        let message = if start + 1 == path.len() {
            "instances itself".to_string()
        } else {
            format!("instances itself through {} -> {}", path[start..].join(" -> "), block.name)
        };
        return Err(first.refuse(message));
    }
    path.push(&block.name);
    for inst in &block.instance {
        if let Some(inner) = by_name.get(inst.cell.as_str()) {
            visit(by_name, inner, path, done)?;
        }
    }
    path.pop();
    done.insert(&block.name);
    Ok(())
}

/// Kit devices of a block at every level, its own dummies included, after the loop check.
fn count_devices(
    cells: &Cells,
    blocks: &[Block],
    own: &BTreeMap<String, usize>,
    name: &str,
    counts: &mut BTreeMap<String, usize>,
) -> usize {
    if let Some(&count) = counts.get(name) {
        return count;
    }
    let Some(block) = blocks.iter().find(|b| b.name == name) else {
        return cells.get(name).map_or(0, |c| c.devices);
    };
    let mut total = own[name];
    for inst in &block.instance {
        total += count_devices(cells, blocks, own, &inst.cell, counts);
    }
    counts.insert(name.to_string(), total);
    total
}
