//! Block layouts: placement, wiring, views and refusals

mod common;
use common::*;

use std::collections::BTreeSet;

use gds21::{GdsElement, GdsLibrary};

/// Structure names, the names each structure places, and the labels of each, from a GDS file.
fn structs(path: &std::path::Path) -> Vec<(String, Vec<String>, Vec<String>)> {
    let lib = GdsLibrary::load(path).expect("GDS reads");
    lib.structs
        .iter()
        .map(|s| {
            let mut placed = Vec::new();
            let mut labels = Vec::new();
            for elem in &s.elems {
                match elem {
                    GdsElement::GdsStructRef(r) => placed.push(r.name.clone()),
                    GdsElement::GdsTextElem(t) => labels.push(t.string.clone()),
                    _ => {}
                }
            }
            (s.name.clone(), placed, labels)
        })
        .collect()
}

#[test]
fn core_and_top_are_laid_out() {
    eprintln!("block_layout: lay_core and lay_top, GDS, LEF and SPICE");
    let (ok, stderr, _, out) = run("lay-core", &["block_layout/lay_core", "block_layout/lay_top"], "sky130");
    assert!(ok, "refused: {stderr}");
    for cell in ["lay_core", "lay_top"] {
        for view in [format!("gds/sky130/{cell}.gds"), format!("views/sky130/{cell}.spice"), format!("views/sky130/{cell}.lef")] {
            assert!(out.join(&view).is_file(), "{view} written");
        }
    }

    // one structure a placed cell, labels in the top only
    let core = structs(&out.join("gds/sky130/lay_core.gds"));
    let names: BTreeSet<&str> = core.iter().map(|(n, _, _)| n.as_str()).collect();
    assert_eq!(names, BTreeSet::from(["lay_core", "lay_core_header", "lay_pair", "lay_res", "lay_tail"]));
    let (_, placed, labels) = core.iter().find(|(n, _, _)| n == "lay_core").unwrap();
    assert_eq!(placed.len(), 4, "four cells placed: {placed:?}");
    for port in ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"] {
        assert_eq!(labels.iter().filter(|l| *l == port).count(), 1, "port {port} labelled once in the top");
    }
    for (name, _, labels) in &core {
        if name != "lay_core" {
            assert!(labels.is_empty(), "{name} carries labels {labels:?}");
        }
    }

    // the top places the core, two levels above the primitives
    let top = structs(&out.join("gds/sky130/lay_top.gds"));
    let (_, placed, labels) = top.iter().find(|(n, _, _)| n == "lay_top").unwrap();
    assert_eq!(placed, &["lay_core".to_string()]);
    assert_eq!(labels.len(), 8, "every port of lay_top labelled: {labels:?}");
    assert!(top.iter().any(|(n, _, l)| n == "lay_core" && l.is_empty()), "the placed core keeps no labels");

    // LEF pins on the ports, metal 3 among them
    let lef = std::fs::read_to_string(out.join("views/sky130/lay_core.lef")).unwrap();
    for port in ["INP", "OUTP", "VSS"] {
        assert!(lef.contains(&format!("PIN {port}")), "LEF pin {port}");
    }
    assert!(lef.contains("LAYER met3"), "the wiring is in the abstract");
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn amp_core_is_laid_out() {
    eprintln!("block_layout: amp_core from block/sky130 with the chooser's strips");
    let out = scratch("amp-core");
    let files = [root().join("block/sky130/amp_core.toml")];
    let output = build("sky130", &out, &files);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("tuspa: amp_core: 172 devices (block), "), "{stdout}");
    let names: BTreeSet<String> = structs(&out.join("gds/sky130/amp_core.gds")).into_iter().map(|(n, _, _)| n).collect();
    assert_eq!(names, BTreeSet::from(["amp_core", "amp_core_header", "amp_pair", "amp_res", "amp_tail"].map(String::from)));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn gap_on_the_grid() {
    let (ok, stderr, _, out) = run("gap-on-grid", &["block_layout/gap_on_grid"], "sky130");
    let _ = std::fs::remove_dir_all(&out);
    assert!(ok, "refused: {stderr}");
    refused("gap-off-grid", &["block_layout/gap_off_grid"], "sky130", "gap = 3.001 um is off the 5 nm grid");
}

#[test]
fn tiers_hold_every_cell_once() {
    refused("tier-unknown", &["block_layout/tier_unknown"], "sky130", "tier names bias, which is no instance or device of the block");
    refused("tier-twice", &["block_layout/tier_twice"], "sky130", "pair stands in the tiers twice");
    refused("tier-missing", &["block_layout/tier_missing"], "sky130", "tail stands in no tier");
}

#[test]
fn mirror_names_nets_with_pins() {
    refused("mirror-no-pin", &["block_layout/mirror_no_pin"], "sky130", "mirror names net XQ, which has no pin");
}

#[test]
fn layout_fields() {
    refused("layout-field", &["block_layout/layout_field"], "sky130", "unknown field `rows`");
}

#[test]
fn placed_block_needs_a_layout() {
    refused(
        "placed-plain",
        &["block_layout/lay_core", "block_layout/lay_top_plain", "block_layout/lay_outer"],
        "sky130",
        "instance top places lay_top_plain, which has no layout",
    );
}

/// Known miss: the router joins columns by straight runs only, so a fixed pin whose run to the
/// run across meets another net's run cannot be routed. Today this block is refused; once it
/// builds, take this case off the known misses and check its views instead.
#[test]
fn known_miss_header_drain_across_tiers() {
    refused("header-across", &["block_layout/header_across"], "sky130", "net OUTP: no free run across for 3 columns");
}

#[test]
fn gap_at_least_a_well_space() {
    let (ok, stderr, _, out) = run("gap-least", &["block_layout/gap_least"], "sky130");
    let _ = std::fs::remove_dir_all(&out);
    assert!(ok, "refused: {stderr}");
    refused("gap-under", &["block_layout/gap_under"], "sky130", "gap = 1.265 um is under the 1.27 um that cells keep apart (nwell.2a)");
}

#[test]
fn rings_need_a_neighbour_above_or_below() {
    refused("ring-beside", &["block_layout/ring_beside"], "sky130", "has no ring of its net straight above or below it to join");
}

#[test]
fn inner_nets_labelled_on_request() {
    eprintln!("block_layout: labels on nets that are no port");
    let (ok, stderr, _, out) = run("labelled", &["block_layout/lay_labelled"], "sky130");
    assert!(ok, "refused: {stderr}");
    let top = structs(&out.join("gds/sky130/lay_labelled.gds"));
    let (_, _, labels) = top.iter().find(|(n, _, _)| n == "lay_labelled").unwrap();
    for net in ["XP", "TAIL", "INP"] {
        assert_eq!(labels.iter().filter(|l| *l == net).count(), 1, "{net} labelled once in the top: {labels:?}");
    }
    let lef = std::fs::read_to_string(out.join("views/sky130/lay_labelled.lef")).unwrap();
    assert!(!lef.contains("PIN XP"), "a labelled inner net is no LEF pin");
    let _ = std::fs::remove_dir_all(&out);
    refused("label-port", &["block_layout/lay_label_port"], "sky130", "labels names INP, which is a port");
    refused("label-nopin", &["block_layout/lay_label_nopin"], "sky130", "labels names net NOWHERE, which has no pin");
}

#[test]
fn nets_inside_a_placed_block_labelled_by_flat_name() {
    eprintln!("block_layout: a net inside the placed core labelled as the flat netlist names it");
    let (ok, stderr, _, out) = run("top-inner", &["block_layout/lay_core", "block_layout/lay_top_inner"], "sky130");
    assert!(ok, "refused: {stderr}");
    let top = structs(&out.join("gds/sky130/lay_top_inner.gds"));
    let (_, _, labels) = top.iter().find(|(n, _, _)| n == "lay_top_inner").unwrap();
    assert_eq!(labels.iter().filter(|l| *l == "Xcore_XP").count(), 1, "Xcore_XP labelled once: {labels:?}");
    let _ = std::fs::remove_dir_all(&out);
    refused("top-inner-nocell", &["block_layout/lay_core", "block_layout/lay_top_inner_nocell"], "sky130", "labels names pair/XP, but no placed cell is called pair");
    refused("top-inner-nowire", &["block_layout/lay_core", "block_layout/lay_top_inner_nowire"], "sky130", "labels names core/NOWHERE, which has no wire on metal 3 or 4 in core");
}

#[test]
fn pfbamp_is_laid_out() {
    eprintln!("block_layout: pfbamp, the core over the bias, from block/sky130");
    let out = scratch("pfbamp");
    let files: Vec<_> = ["amp_core", "amp_pfb", "bias_cgm", "pfbamp"].iter().map(|c| root().join(format!("block/sky130/{c}.toml"))).collect();
    let output = build("sky130", &out, &files);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let top = structs(&out.join("gds/sky130/pfbamp.gds"));
    let (_, placed, labels) = top.iter().find(|(n, _, _)| n == "pfbamp").unwrap();
    let placed: BTreeSet<&str> = placed.iter().map(|s| s.as_str()).collect();
    assert_eq!(placed, BTreeSet::from(["amp_pfb", "bias_cgm"]), "the core and the bias placed");

    // every port, the bias lines and the bias's inner nets by their flat names
    for net in ["INP", "INN", "OUTP", "OUTN", "PD", "VDD", "VSS", "NBIAS", "NCAS", "Xbias_PG", "Xbias_NG", "Xbias_SU"] {
        assert_eq!(labels.iter().filter(|l| *l == net).count(), 1, "{net} labelled once in the top: {labels:?}");
    }
    let lef = std::fs::read_to_string(out.join("views/sky130/pfbamp.lef")).unwrap();
    for port in ["INP", "OUTP", "PD", "VDD", "VSS"] {
        assert!(lef.contains(&format!("PIN {port}")), "LEF pin {port}");
    }
    assert!(!lef.contains("PIN NBIAS"), "NBIAS is labelled, not a pin");
    let _ = std::fs::remove_dir_all(&out);
}
