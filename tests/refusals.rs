//! Bad input is refused, and the case just inside each limit builds

mod common;
use common::*;

#[test]
fn unknown_kit() {
    refused("nokit", &["pair_abba_row"], "nokit", "unknown kit 'nokit'");
    accepted("sky130", &["pair_abba_row"]);
}

#[test]
fn size_off_grid() {
    refused("off_grid", &["pair_off_grid"], "sky130", "off the 5 nm grid");
    accepted("on_grid", &["pair_on_grid"]);
}

#[test]
fn width_under_minimum() {
    refused("w_under", &["pair_w_under"], "sky130", "minimum transistor width 0.42 um (diff/tap.2)");
    accepted("w_min", &["pair_w_min"]);
}

#[test]
fn device_width_off_grid() {
    refused("w_a_off_grid", &["pair_w_a_off_grid"], "sky130", "w_a = 1.802 um is off the 5 nm grid");
    accepted("w_a_on_grid", &["pair_w_a_on_grid"]);
    refused("w_b_off_grid", &["pair_w_b_off_grid"], "sky130", "w_b = 1.807 um is off the 5 nm grid");
    accepted("w_b_on_grid", &["pair_w_b_on_grid"]);
}

#[test]
fn device_width_under_minimum() {
    refused("w_a_under", &["pair_w_a_under"], "sky130", "w_a = 0.415 um is under the kit's minimum transistor width 0.42 um (diff/tap.2)");
    accepted("w_a_min", &["pair_w_a_min"]);
    refused("w_b_under", &["pair_w_b_under"], "sky130", "w_b = 0.415 um is under the kit's minimum transistor width 0.42 um (diff/tap.2)");
    accepted("w_b_min", &["pair_w_b_min"]);
}

#[test]
fn device_width_garbled() {
    refused("w_b_garbled", &["pair_w_b_garbled"], "sky130", "invalid type: string \"narrow\", expected f64");
}

#[test]
fn length_under_minimum() {
    refused("l_under", &["pair_l_under"], "sky130", "minimum gate length 0.15 um (poly.1a)");
    accepted("l_min", &["pair_l_min"]);
}

#[test]
fn pattern_without_common_centroid() {
    refused("aabb", &["pair_aabb_row"], "sky130", "no common centroid");
    accepted("abba", &["pair_abba_row"]);
}

#[test]
fn row_without_end_dummies() {
    refused("no_end_dummy", &["pair_no_end_dummy"], "sky130", "must begin and end with the dummy 'D'");
    accepted("end_dummies", &["pair_abba_row"]);
}

#[test]
fn fingers_that_do_not_split() {
    refused("uneven_split", &["pair_uneven_split"], "sky130", "does not split into 2 rows of 2 units");
    accepted("even_split", &["pair_long"]);
}

#[test]
fn odd_finger_count() {
    refused("odd_unit", &["pair_odd_unit"], "sky130", "odd 3 fingers in each unit");
    refused("odd_fingers", &["pair_odd_fingers"], "sky130", "fingers = 5 is odd");
    accepted("even_unit", &["pair_even_unit"]);
}

#[test]
fn ring_core_under_minimum() {
    refused("ring_under", &["ring_under"], "sky130", "under the 0.63 um core");
    accepted("ring_min", &["ring_min"]);
}

#[test]
fn garbled_or_missing_description() {
    refused("garbled", &["garbled"], "sky130", "expected f64");
    refused("missing", &["no_such_case"], "sky130", "cannot read");
}

#[test]
fn nothing_half_written() {
    // a good cell before a bad one leaves no file at all
    refused("half", &["pair_abba_row", "pair_aabb_row"], "sky130", "no common centroid");
}

#[test]
fn larger_sizes_build() {
    accepted("long_and_wide", &["pair_long", "pair_wide"]);
}
