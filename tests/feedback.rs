//! R1 and R2 from the feedback file

mod common;
use common::*;

use std::path::Path;

use tuspa::design::feedback;
use tuspa::design::strips::Strips;
use tuspa::prim::{res_array, Description};

fn feedback_case(name: &str) -> String {
    format!("tests/cases/feedback/{name}.toml")
}

/// Check res_feedback with its feedback file swapped for a case.
fn check_with(name: &str) -> Result<res_array::Checked, tuspa::Error> {
    let text = std::fs::read_to_string(case("res_feedback")).unwrap();
    let Description::ResArray(mut desc) = Description::parse(&text, "res_feedback").unwrap() else {
        panic!("res_feedback is not a res_array");
    };
    desc.feedback = Some(feedback_case(name));
    res_array::check(tuspa::kit::lookup("sky130").unwrap(), &desc)
}

/// Expect the file refused with `words`, both alone and by the array, and the message to name the file.
fn file_refused(name: &str, words: &str) {
    eprintln!("feedback: {name}: expect '{words}'");
    let path = feedback_case(name);
    let alone = feedback::read(Path::new(&path), "sky130").expect_err(name).message;
    let built = check_with(name).expect_err(name).message;
    for message in [&alone, &built] {
        assert!(message.contains(&path), "{name}: message '{message}' does not name {path}");
        assert!(message.contains(words), "{name}: message '{message}' lacks '{words}'");
    }
}

/// Expect the file taken and return what it holds.
fn file_taken(name: &str) -> feedback::Feedback {
    eprintln!("feedback: {name}: expect it taken");
    let path = feedback_case(name);
    let read = feedback::read(Path::new(&path), "sky130").unwrap_or_else(|e| panic!("{name}: {e}"));
    assert_eq!(read.origin, path);
    read
}

#[test]
fn good_file_gives_the_counts() {
    let read = file_taken("good");
    assert_eq!((read.r1_strips, read.r2_strips), (Strips::whole(8), Strips::whole(24)));
    assert_eq!((read.unit_ohm, read.r1_ohm, read.r2_ohm), (100.0, 800.0, 2400.0));
    assert_eq!(read.asymptote_r2_ohm, 1224.455);
    assert_eq!(read.window_r2_ohm, (1530.806, 1.4524e12));
    assert_eq!(
        (read.strips("r1_strips"), read.strips("r2_strips"), read.strips("unit_ohm")),
        (Some(Strips::whole(8)), Some(Strips::whole(24)), None)
    );
    let checked = check_with("good").unwrap();
    let count = |token: &str| checked.strips.iter().filter(|s| s.token == token).count();
    assert_eq!((count("A"), count("B"), count("d")), (8, 24, 2));
}

#[test]
fn kit_of_the_choice() {
    file_refused("kit_nokit", "kit is 'nokit', but this build is for sky130");
    file_taken("good");
    let path = feedback_case("good");
    let message = feedback::read(Path::new(&path), "nokit").unwrap_err().message;
    assert!(message.contains("kit is 'sky130', but this build is for nokit"), "{message}");
}

#[test]
fn missing_or_garbled_file() {
    file_refused("no_such_file", "cannot read");
    file_refused("garbled", "TOML parse error");
    file_refused("no_unit", "no key unit_ohm");
    file_refused("unit_zero", "unit_ohm = 0 is not above zero");
    file_refused("window_reversed", "window_r2_ohm = [1452400000000.0, 1530.806] is not two numbers, low then high");
}

/// Strips of a resistor in the array: in series, and in groups of parallel strips.
fn built_of(checked: &res_array::Checked, token: &str) -> (usize, usize) {
    let series = checked.strips.iter().filter(|s| s.token == token && s.group.is_none()).count();
    let grouped = checked.strips.iter().filter(|s| s.token == token && s.group.is_some()).count();
    (series, grouped)
}

#[test]
fn strips_that_can_be_built() {
    file_refused("r1_strips_zero", "r1_strips = 0 is not above zero");
    file_refused("r2_strips_negative", "r2_strips = -12.25 is not above zero");
    file_refused("r2_strips_unbuildable", "r2_strips = 12.3 is not made of whole strips and groups of 2, 4 or 8 strips in parallel; the nearest values that are: 12.25 and 12.375");

    // 12.25 is twelve strips and a group of four, and 13 twelve strips and two groups of two
    let read = file_taken("fraction");
    assert_eq!((read.r1_strips.value(), read.r2_strips.value()), (13.0, 12.25));
    let checked = check_with("fraction").unwrap();
    assert_eq!((built_of(&checked, "A"), built_of(&checked, "B")), ((12, 4), (12, 4)));

    // 24.5 is 24 strips and a group of two
    assert_eq!(file_taken("r2_strips_fraction").r2_strips.value(), 24.5);
    assert_eq!(built_of(&check_with("r2_strips_fraction").unwrap(), "B"), (24, 2));

    // one strip of a keyed resistor never takes the middle slot, so it is two groups of two
    assert_eq!(file_taken("r1_strips_one").r1_strips, Strips::whole(1));
    let checked = check_with("r1_strips_one").unwrap();
    assert_eq!(built_of(&checked, "A"), (0, 4));
    assert_eq!(checked.strips.len() % 2, 0, "no strip in a middle slot");
}

#[test]
fn strips_used_agree_with_the_split() {
    file_refused("r2_strips_used_off", "r2_strips_used = 14, but 12.25 strips are built of 16");
    file_taken("fraction");
}

#[test]
fn ohms_agree_with_the_strips() {
    file_refused("r1_ohm_off", "r1_ohm = 800.005 disagrees with r1_strips × unit_ohm = 8 × 100 = 800 ohm");
    assert_eq!(file_taken("r1_ohm_rounded").r1_ohm, 800.004);
    check_with("r1_ohm_rounded").unwrap();
    file_refused("r2_ohm_off", "r2_ohm = 2400.013 disagrees with r2_strips × unit_ohm = 24 × 100 = 2400 ohm");
    assert_eq!(file_taken("r2_ohm_rounded").r2_ohm, 2400.012);
    check_with("r2_ohm_rounded").unwrap();
}

#[test]
fn r2_inside_its_window() {
    file_refused("r2_over_window", "r2_ohm = 2400 is over the upper edge 2399.999 of window_r2_ohm");
    assert_eq!(file_taken("r2_at_window_top").window_r2_ohm.1, 2400.0);
    check_with("r2_at_window_top").unwrap();
    file_refused("r2_under_window", "r2_ohm = 2400 is under the lower edge 2400.001 of window_r2_ohm");
    assert_eq!(file_taken("r2_at_window_bottom").window_r2_ohm.0, 2400.0);
    check_with("r2_at_window_bottom").unwrap();
}

#[test]
fn r2_above_the_asymptote() {
    file_refused("r2_at_asymptote", "r2_ohm = 2400 is not above asymptote_r2_ohm = 2400");
    assert_eq!(file_taken("r2_over_asymptote").asymptote_r2_ohm, 2399.999);
    check_with("r2_over_asymptote").unwrap();
}

#[test]
fn build_reads_the_file() {
    eprintln!("feedback: tuspa build of res_feedback");
    let (ok, stderr, written, out) = run("feedback-build", &["res_feedback"], "sky130");
    let text = std::fs::read_to_string(out.join("views/sky130/res_feedback.spice")).unwrap_or_default();
    let _ = std::fs::remove_dir_all(&out);
    assert!(ok, "{stderr}");
    assert_eq!(written, 3);
    let lines = |prefix: &str| text.lines().filter(|l| l.starts_with(prefix)).count();
    assert_eq!((lines("XRA"), lines("XRB"), lines("XRD")), (8, 24, 2));

    // the build stops, with the file named, when the file is absent or garbled
    refused("feedback-missing", &["res_feedback_missing"], "sky130", "cannot read tests/cases/feedback/no_such_file.toml");
    refused("feedback-garbled", &["res_feedback_garbled"], "sky130", "tests/cases/feedback/garbled.toml: TOML parse error");
    refused("feedback-half", &["res_feedback", "res_feedback_garbled"], "sky130", "garbled.toml");
}
