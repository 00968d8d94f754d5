//! Primitives: one description gives the layout and the netlist

pub mod guard_ring;
pub mod mirror_cascode;
pub mod pair_abba;
pub mod res_array;

use serde::Deserialize;

use crate::Error;
use crate::device::{min_contact_width, Layout};
use crate::geom::{fmt_um, um_to_nm, Nm};
use crate::kit::Kit;
use crate::netlist::Subckt;

/// A primitive as its description file gives it.
#[derive(Clone, Debug, Deserialize)]
#[serde(tag = "kind")]
pub enum Description {
    #[serde(rename = "pair_abba")]
    PairAbba(pair_abba::PairAbba),
    #[serde(rename = "guard_ring")]
    GuardRing(guard_ring::GuardRing),
    #[serde(rename = "mirror_cascode")]
    MirrorCascode(mirror_cascode::MirrorCascode),
    #[serde(rename = "res_array")]
    ResArray(res_array::ResArray),
}

impl Description {
    pub fn name(&self) -> &str {
        match self {
            Description::PairAbba(d) => &d.name,
            Description::GuardRing(d) => &d.name,
            Description::MirrorCascode(d) => &d.name,
            Description::ResArray(d) => &d.name,
        }
    }

    /// Parse a description from TOML text.
    pub fn parse(text: &str, origin: &str) -> Result<Description, Error> {
        let desc: Description =
            toml::from_str(text).map_err(|e| Error::new(format!("{origin}: {}", e.to_string().trim())))?;
        let name = desc.name();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || name.starts_with(|c: char| c.is_ascii_digit()) {
            return Err(Error::new(format!("{origin}: cell name '{name}' must be letters, digits and '_'")));
        }
        Ok(desc)
    }

    /// Draw the layout and write the netlist.
    pub fn build(&self, kit: &Kit) -> Result<Built, Error> {
        match self {
            Description::PairAbba(d) => pair_abba::build(kit, d),
            Description::GuardRing(d) => guard_ring::build(kit, d),
            Description::MirrorCascode(d) => mirror_cascode::build(kit, d),
            Description::ResArray(d) => res_array::build(kit, d),
        }
    }
}

/// Both views of one primitive.
#[derive(Clone, Debug)]
pub struct Built {
    pub layout: Layout,
    pub netlist: Subckt,
}

/// Finger width and gate length in nm, refused off the grid or under the kit's minimum.
pub fn check_mos_size(kit: &Kit, w_um: f64, l_um: f64) -> Result<(Nm, Nm), Error> {
    let r = &kit.rules;
    let w = check_mos_width(kit, w_um, "w")?;
    let l = um_to_nm(l_um, r.grid.value, "l")?;
    if l < r.poly_width.value {
        return Err(Error::new(format!(
            "l = {} um is under the kit's minimum gate length {} um ({})",
            fmt_um(l),
            fmt_um(r.poly_width.value),
            r.poly_width.name
        )));
    }
    Ok((w, l))
}

/// Finger width in nm, refused off the grid or under the kit's minimum; `field` names it in the message.
pub fn check_mos_width(kit: &Kit, w_um: f64, field: &str) -> Result<Nm, Error> {
    let r = &kit.rules;
    let w = um_to_nm(w_um, r.grid.value, field)?;
    let min_w = r.mos_width.value.max(min_contact_width(kit));
    if w < min_w {
        return Err(Error::new(format!(
            "{field} = {} um is under the kit's minimum transistor width {} um ({})",
            fmt_um(w),
            fmt_um(min_w),
            r.mos_width.name
        )));
    }
    Ok(w)
}
