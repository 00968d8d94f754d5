//! Guard ring around an empty core

use serde::Deserialize;

use crate::Error;
use crate::device::{draw_tap_ring, Channel, Layout};
use crate::geom::{fmt_um, um_to_nm, Rect};
use crate::kit::{Kit, Layer};
use crate::netlist::Subckt;
use super::Built;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GuardRing {
    pub name: String,
    /// Core width and height inside the tap, um.
    pub width: f64,
    pub height: f64,
    #[serde(default = "default_net")]
    pub net: String,
}

fn default_net() -> String {
    "VSS".to_string()
}

/// Smallest core: the implant hole must keep its spacing.
pub fn min_core(kit: &Kit) -> i64 {
    let r = &kit.rules;
    2 * r.implant_enclosure.value + r.implant_space.value
}

pub fn build(kit: &Kit, desc: &GuardRing) -> Result<Built, Error> {
    let grid = kit.rules.grid.value;
    let width = um_to_nm(desc.width, grid, "width")?;
    let height = um_to_nm(desc.height, grid, "height")?;
    let min = min_core(kit);
    for (what, value) in [("width", width), ("height", height)] {
        if value < min {
            return Err(Error::new(format!(
                "{what} = {} um is under the {} um core that the ring's implant hole needs ({} + {})",
                fmt_um(value),
                fmt_um(min),
                kit.rules.implant_enclosure.name,
                kit.rules.implant_space.name
            )));
        }
    }

    let mut layout = Layout::new(&desc.name);
    let plan = draw_tap_ring(kit, Rect::new(0, 0, width, height), &desc.net, Channel::N, &mut layout);
    let bottom = Rect::new(plan.met1_outer.x0, plan.met1_outer.y0, plan.met1_outer.x1, plan.met1_inner.y0);
    layout.label(Layer::Met1, &bottom, &desc.net);

    let netlist = Subckt::new(&desc.name, &[desc.net.as_str()]);
    Ok(Built { layout, netlist })
}
