//! Matched groups of a block's own transistors

mod common;
use common::*;

use gds21::{GdsElement, GdsLibrary};

#[test]
fn group_is_built_with_its_dummies() {
    eprintln!("block_group: grp_core with a group and a plain row");
    let (ok, stderr, _, out) = run("group-pair", &["block_group/group_pair"], "sky130");
    assert!(ok, "refused: {stderr}");
    let spice = std::fs::read_to_string(out.join("views/sky130/grp_core.spice")).unwrap();

    // one instance a finger, dummies included, and no multiplier
    let lines: Vec<&str> = spice.lines().filter(|l| l.starts_with('X')).collect();
    for name in ["Xma_1", "Xma_2", "Xmb_1", "Xmb_4", "Xmt_1"] {
        assert_eq!(lines.iter().filter(|l| l.split_whitespace().next() == Some(name)).count(), 1, "{name} once in {spice}");
    }
    assert_eq!(lines.len(), 11, "2 + 4 + 1 fingers and 4 dummies: {spice}");
    assert!(!spice.to_lowercase().contains(" m="), "no multiplier: {spice}");

    // end dummies shorted on the outer nets, inner dummies from RS to VSS and back
    let dummies: Vec<&str> = lines.iter().filter(|l| l.starts_with("Xbeta_dummy_")).copied().collect();
    assert_eq!(dummies.len(), 4, "{spice}");
    assert!(dummies[0].starts_with("Xbeta_dummy_1 RS VSS RS VSS "), "{}", dummies[0]);
    assert!(dummies[1].starts_with("Xbeta_dummy_2 RS VSS VSS VSS "), "{}", dummies[1]);
    assert!(dummies[2].starts_with("Xbeta_dummy_3 VSS VSS RS VSS "), "{}", dummies[2]);
    assert!(dummies[3].starts_with("Xbeta_dummy_4 RS VSS RS VSS "), "{}", dummies[3]);

    // the group's own structure, and the labels of the ports and of NG in the top only
    let lib = GdsLibrary::load(out.join("gds/sky130/grp_core.gds")).expect("GDS reads");
    let mut names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
    names.sort();
    assert_eq!(names, ["grp_core", "grp_core_beta", "grp_core_mt"]);
    for s in &lib.structs {
        let labels: Vec<String> = s
            .elems
            .iter()
            .filter_map(|e| if let GdsElement::GdsTextElem(t) = e { Some(t.string.clone()) } else { None })
            .collect();
        if s.name == "grp_core" {
            let mut sorted = labels.clone();
            sorted.sort();
            assert_eq!(sorted, ["NG", "RS", "VSS", "X1", "X2"], "labels of the top");
        } else {
            assert!(labels.is_empty(), "{} carries labels {labels:?}", s.name);
        }
    }
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn bias_is_laid_out() {
    eprintln!("block_group: bias_cgm from block/sky130");
    let out = scratch("bias-cgm");
    let files = [root().join("block/sky130/bias_cgm.toml")];
    let output = build("sky130", &out, &files);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("tuspa: bias_cgm: 76 devices (block), "), "{stdout}");
    let spice = std::fs::read_to_string(out.join("views/sky130/bias_cgm.spice")).unwrap();
    assert_eq!(spice.lines().filter(|l| l.starts_with("Xbeta_dummy_")).count(), 4, "{spice}");
    assert_eq!(spice.lines().filter(|l| l.starts_with("Xmirror_dummy_")).count(), 2, "{spice}");
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn device_in_two_groups() {
    refused("group-twice", &["block_group/group_twice"], "sky130", "device mb stands in group again and in group beta");
}

#[test]
fn letters_count_the_fingers() {
    refused("group-count", &["block_group/group_count"], "sky130", "pattern has 3 of the letter A, but device ma has 2 fingers");
}

#[test]
fn devices_alike() {
    refused("group-type", &["block_group/group_type"], "sky130", "devices ma and mb differ in type");
    refused("group-width", &["block_group/group_width"], "sky130", "devices ma and mb differ in w");
    refused("group-length", &["block_group/group_length"], "sky130", "devices ma and mb differ in l");
    refused("group-gate", &["block_group/group_gate"], "sky130", "devices ma and mb differ in gate net");
}

#[test]
fn end_dummies() {
    refused("group-no-dummy", &["block_group/group_no_dummy"], "sky130", "pattern 'D B B A A B B' must begin and end with the dummy 'D'");
}

#[test]
fn centroids() {
    refused(
        "group-off-centre",
        &["block_group/group_off_centre"],
        "sky130",
        "pattern 'D B B B B A A D' has no common centroid: 'A' sits at 5.50 and 'B' at 2.50",
    );
    refused(
        "group-off-middle",
        &["block_group/group_off_middle"],
        "sky130",
        "with a dummy (x) between devices that share no net, pattern 'D A x B B A D' puts 'B' at 3.50, off the middle of the row at 3.00",
    );
}

#[test]
fn letters_name_devices() {
    refused("group-unknown", &["block_group/group_unknown"], "sky130", "letter B names mc, which is no device of the block");
    refused("group-letter-d", &["block_group/group_letter_d"], "sky130", "the letter D is the dummy; give device mb another letter");
    refused("group-letter-lower", &["block_group/group_letter_lower"], "sky130", "'x' is not one capital letter");
}

#[test]
fn group_names_are_free() {
    refused("group-named-like-device", &["block_group/group_named_like_device"], "sky130", "two instances, devices or groups are named mt");
}

#[test]
fn tiers_name_the_group() {
    refused("group-in-tier", &["block_group/group_in_tier"], "sky130", "tier names ma, which group beta draws; name the group instead");
}

#[test]
fn down_names_a_net_of_the_row() {
    refused("group-down", &["block_group/group_down"], "sky130", "down names RX, which is no net of the group's row");
}

#[test]
fn labels_name_inner_nets() {
    refused("group-label-port", &["block_group/group_label_port"], "sky130", "labels names VSS, which is a port and labelled already");
    refused("group-label-unknown", &["block_group/group_label_unknown"], "sky130", "labels names net NX, which has no pin");
}
