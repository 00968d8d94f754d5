//! SKY130 layers and rules

use super::{Cut, GdsLayer, Kit, Layer, Metal, Routing, Rule, Rules};

const fn rule(value: i64, name: &'static str) -> Rule {
    Rule { value, name }
}

// Rule names as sky130A.tech (DRC style) or sky130A_mr.drc print them
pub static SKY130: Kit = Kit {
    name: "sky130",
    nmos: "sky130_fd_pr__nfet_01v8",
    pmos: "sky130_fd_pr__pfet_01v8",
    resistor: "sky130_fd_pr__res_high_po",
    rules: Rules {
        grid: rule(5, "x.1b"),
        diff_width: rule(150, "difftap.1"),
        mos_width: rule(420, "diff/tap.2"),
        difftap_space: rule(270, "difftap.3"),
        poly_width: rule(150, "poly.1a"),
        poly_space: rule(210, "poly.2"),
        poly_diff_space: rule(75, "poly.4"),
        diff_past_gate: rule(250, "poly.7"),
        poly_endcap: rule(130, "poly.8"),
        licon_size: rule(170, "licon.1"),
        licon_space: rule(170, "licon.2"),
        diff_licon_enclosure: rule(40, "licon.5a"),
        diff_licon_enclosure_dir: rule(60, "licon.5c"),
        tap_licon_enclosure_dir: rule(120, "licon.7"),
        licon_gate_space: rule(55, "licon.11"),
        poly_licon_enclosure: rule(50, "licon.8"),
        poly_licon_enclosure_dir: rule(80, "licon.8a"),
        poly_licon_diff_space: rule(190, "licon.14"),
        // Magic grows NPC 0.1 um around poly contacts in its GDS output
        npc_poly_licon_enclosure: rule(100, "licon.15"),
        npc_diff_licon_space: rule(90, "licon.4"),
        npc_width: rule(270, "npc.1"),
        npc_space: rule(270, "npc.2"),
        // Magic bloats NSDM and PSDM 0.125 um past diffusion in its GDS output
        implant_enclosure: rule(125, "nsd.5a/psd.5a"),
        implant_width: rule(380, "nsdm.2"),
        implant_space: rule(380, "nsdm.1"),
        li_width: rule(170, "li.1"),
        li_space: rule(170, "li.3"),
        li_licon_enclosure_dir: rule(80, "li.5"),
        li_area: rule(56_100, "li.6"),
        mcon_size: rule(170, "ct.1"),
        mcon_space: rule(190, "ct.2"),
        met1_mcon_enclosure: rule(30, "m1.4"),
        met1_mcon_enclosure_dir: rule(60, "m1.5"),
        met1_width: rule(140, "m1.1"),
        met1_space: rule(140, "m1.2"),
        met1_area: rule(83_000, "m1.6"),
        via_size: rule(150, "via.1a"),
        via_space: rule(170, "via.2"),
        met1_via_enclosure: rule(55, "via.4a"),
        met1_via_enclosure_dir: rule(85, "via.5a"),
        met2_width: rule(140, "m2.1"),
        met2_space: rule(140, "m2.2"),
        met2_via_enclosure: rule(55, "m2.4"),
        met2_via_enclosure_dir: rule(85, "m2.5"),
        met2_area: rule(67_600, "m2.6"),
        nwell_width: rule(840, "nwell.1"),
        nwell_space: rule(1270, "nwell.2a"),
        nwell_pdiff_enclosure: rule(180, "diff/tap.8"),
        nwell_ntap_enclosure: rule(180, "diff/tap.10"),
        ndiff_nwell_space: rule(340, "diff/tap.9"),
        // Widths follow Magic's sky130A.tech, whose xhrpoly note and extraction devices admit
        // these five only; the KLayout deck checks no resistor width beyond poly.1a
        res_widths: &[
            rule(350, "rpm.1b"),
            rule(690, "rpm.1c"),
            rule(1410, "rpm.1d"),
            rule(2850, "rpm.1e"),
            rule(5730, "rpm.1f"),
        ],
        // Magic reads the body 0.16 um short of 66/13, and xhrpoly must stay 0.35 um long
        res_length: rule(510, "P+ poly.1a + 2 x li.5"),
        res_space: rule(210, "poly.2"),
        res_diff_space: rule(480, "poly.9"),
        res_licon_width: rule(190, "licon.1b"),
        res_licon_length: rule(2000, "licon.1c"),
        // Magic spaces head slots 0.52 um, which gives the slot counts of rpm.1g to rpm.1k
        res_licon_space: rule(520, "licon.2c"),
        res_head: rule(2160, "licon.1c + li.5"),
        // Magic grows the head 0.08 um back into 66/13 when it reads a GDS
        res_head_under_body: rule(80, "li.5"),
        rpm_width: rule(1270, "rpm.1a"),
        rpm_space: rule(840, "rpm.2"),
        rpm_enclosure: rule(200, "rpm.3"),
        res_psdm_enclosure: rule(110, "rpm.4"),
        res_npc_enclosure: rule(95, "rpm.5"),
    },
    routing: Routing {
        metals: [
            Metal { layer: Layer::Met1, width: rule(140, "m1.1"), space: rule(140, "m1.2"), area: rule(83_000, "m1.6") },
            Metal { layer: Layer::Met2, width: rule(140, "m2.1"), space: rule(140, "m2.2"), area: rule(67_600, "m2.6") },
            Metal { layer: Layer::Met3, width: rule(300, "m3.1"), space: rule(300, "m3.2"), area: rule(240_000, "m3.6") },
            Metal { layer: Layer::Met4, width: rule(300, "m4.1"), space: rule(300, "m4.2"), area: rule(240_000, "m4.4a") },
        ],
        cuts: [
            Cut {
                layer: Layer::Via,
                size: rule(150, "via.1a"),
                space: rule(170, "via.2"),
                below: rule(55, "via.4a"),
                below_dir: rule(85, "via.5a"),
                above: rule(55, "m2.4"),
                above_dir: rule(85, "m2.5"),
            },
            Cut {
                layer: Layer::Via2,
                size: rule(200, "via2.1a"),
                space: rule(200, "via2.2"),
                below: rule(40, "via2.4"),
                below_dir: rule(85, "via2.5"),
                above: rule(65, "m3.4"),
                above_dir: rule(65, "m3.4"),
            },
            Cut {
                layer: Layer::Via3,
                size: rule(200, "via3.1"),
                space: rule(200, "via3.2"),
                below: rule(60, "via3.4"),
                below_dir: rule(90, "via3.5"),
                above: rule(65, "m4.3"),
                above_dir: rule(65, "m4.3"),
            },
        ],
    },
    gds,
    label,
    lef_name,
};

fn gds(layer: Layer) -> GdsLayer {
    let (layer, datatype) = match layer {
        Layer::Nwell => (64, 20),
        Layer::Diff => (65, 20),
        Layer::Tap => (65, 44),
        Layer::Poly => (66, 20),
        Layer::PolyRes => (66, 13),
        Layer::Rpm => (86, 20),
        Layer::Licon => (66, 44),
        Layer::Npc => (95, 20),
        Layer::Nsdm => (93, 44),
        Layer::Psdm => (94, 20),
        Layer::Li => (67, 20),
        Layer::Mcon => (67, 44),
        Layer::Met1 => (68, 20),
        Layer::Via => (68, 44),
        Layer::Met2 => (69, 20),
        Layer::Via2 => (69, 44),
        Layer::Met3 => (70, 20),
        Layer::Via3 => (70, 44),
        Layer::Met4 => (71, 20),
    };
    GdsLayer { layer, datatype }
}

fn label(layer: Layer) -> Option<GdsLayer> {
    match layer {
        Layer::Li => Some(GdsLayer { layer: 67, datatype: 5 }),
        Layer::Met1 => Some(GdsLayer { layer: 68, datatype: 5 }),
        Layer::Met2 => Some(GdsLayer { layer: 69, datatype: 5 }),
        Layer::Met3 => Some(GdsLayer { layer: 70, datatype: 5 }),
        Layer::Met4 => Some(GdsLayer { layer: 71, datatype: 5 }),
        _ => None,
    }
}

fn lef_name(layer: Layer) -> Option<&'static str> {
    match layer {
        Layer::Li => Some("li1"),
        Layer::Met1 => Some("met1"),
        Layer::Met2 => Some("met2"),
        Layer::Met3 => Some("met3"),
        Layer::Met4 => Some("met4"),
        _ => None,
    }
}
