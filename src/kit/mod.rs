//! Process kits

pub mod sky130;

use crate::Error;
use crate::geom::Nm;

/// Drawn layers that TUSPA uses, whatever the kit.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Rpm,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
}

impl Layer {
    pub const ALL: [Layer; 19] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::PolyRes,
        Layer::Rpm,
        Layer::Licon,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
    ];

    /// Conductors that a LEF abstract must cover.
    pub fn is_routing(&self) -> bool {
        matches!(self, Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4)
    }
}

/// One rule value with the name the kit's deck gives it.
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub value: Nm,
    pub name: &'static str,
}

/// Rule values in nm (areas in nm²).
#[derive(Clone, Debug)]
pub struct Rules {
    pub grid: Rule,
    pub diff_width: Rule,
    pub mos_width: Rule,
    pub difftap_space: Rule,
    pub poly_width: Rule,
    pub poly_space: Rule,
    pub poly_diff_space: Rule,
    pub diff_past_gate: Rule,
    pub poly_endcap: Rule,
    pub licon_size: Rule,
    pub licon_space: Rule,
    pub diff_licon_enclosure: Rule,
    pub diff_licon_enclosure_dir: Rule,
    pub tap_licon_enclosure_dir: Rule,
    pub licon_gate_space: Rule,
    pub poly_licon_enclosure: Rule,
    pub poly_licon_enclosure_dir: Rule,
    pub poly_licon_diff_space: Rule,
    pub npc_poly_licon_enclosure: Rule,
    pub npc_diff_licon_space: Rule,
    pub npc_width: Rule,
    pub npc_space: Rule,
    pub implant_enclosure: Rule,
    pub implant_width: Rule,
    pub implant_space: Rule,
    pub li_width: Rule,
    pub li_space: Rule,
    pub li_licon_enclosure_dir: Rule,
    pub li_area: Rule,
    pub mcon_size: Rule,
    pub mcon_space: Rule,
    pub met1_mcon_enclosure: Rule,
    pub met1_mcon_enclosure_dir: Rule,
    pub met1_width: Rule,
    pub met1_space: Rule,
    pub met1_area: Rule,
    pub via_size: Rule,
    pub via_space: Rule,
    pub met1_via_enclosure: Rule,
    pub met1_via_enclosure_dir: Rule,
    pub met2_width: Rule,
    pub met2_space: Rule,
    pub met2_via_enclosure: Rule,
    pub met2_via_enclosure_dir: Rule,
    pub met2_area: Rule,
    pub nwell_width: Rule,
    pub nwell_space: Rule,
    pub nwell_pdiff_enclosure: Rule,
    pub nwell_ntap_enclosure: Rule,
    pub ndiff_nwell_space: Rule,
    /// Widths that the precision poly resistor may take, smallest first.
    pub res_widths: &'static [Rule],
    pub res_length: Rule,
    pub res_space: Rule,
    pub res_diff_space: Rule,
    pub res_licon_width: Rule,
    pub res_licon_length: Rule,
    pub res_licon_space: Rule,
    pub res_head: Rule,
    pub res_head_under_body: Rule,
    pub rpm_width: Rule,
    pub rpm_space: Rule,
    pub rpm_enclosure: Rule,
    pub res_psdm_enclosure: Rule,
    pub res_npc_enclosure: Rule,
}

/// One routing metal with its width, space and least area (nm, nm²).
#[derive(Clone, Copy, Debug)]
pub struct Metal {
    pub layer: Layer,
    pub width: Rule,
    pub space: Rule,
    pub area: Rule,
}

/// One cut between two routing metals, with the enclosure each metal needs.
#[derive(Clone, Copy, Debug)]
pub struct Cut {
    pub layer: Layer,
    pub size: Rule,
    pub space: Rule,
    pub below: Rule,
    /// Enclosure on one of each two adjacent sides.
    pub below_dir: Rule,
    pub above: Rule,
    pub above_dir: Rule,
}

/// Metals from the first one above the contacts upward, and the cut above each but the last.
#[derive(Clone, Copy, Debug)]
pub struct Routing {
    pub metals: [Metal; 4],
    pub cuts: [Cut; 3],
}

impl Routing {
    /// Metal of a level, counted from 0 for the first metal.
    pub fn metal(&self, level: usize) -> &Metal {
        &self.metals[level]
    }

    /// Cut from a level to the one above it.
    pub fn cut(&self, level: usize) -> &Cut {
        &self.cuts[level]
    }
}

/// GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

/// A process kit as TUSPA draws on it.
#[derive(Debug)]
pub struct Kit {
    pub name: &'static str,
    pub nmos: &'static str,
    pub pmos: &'static str,
    /// Poly resistor of the matched arrays.
    pub resistor: &'static str,
    pub rules: Rules,
    pub routing: Routing,
    /// Map a drawn layer to its GDS pair.
    pub gds: fn(Layer) -> GdsLayer,
    /// GDS pair for text labels on a conductor.
    pub label: fn(Layer) -> Option<GdsLayer>,
    /// LEF layer name of a conductor.
    pub lef_name: fn(Layer) -> Option<&'static str>,
}

/// Kits that TUSPA knows.
pub const KITS: [&Kit; 1] = [&sky130::SKY130];

/// Look a kit up by name.
pub fn lookup(name: &str) -> Result<&'static Kit, Error> {
    KITS.iter().copied().find(|kit| kit.name == name).ok_or_else(|| {
        let known: Vec<&str> = KITS.iter().map(|k| k.name).collect();
        Error::new(format!("unknown kit '{name}' (known: {})", known.join(", ")))
    })
}
