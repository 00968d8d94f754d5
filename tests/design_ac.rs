//! Two-node model against an ngspice AC run

use std::collections::HashMap;
use std::process::Command;

use tuspa::design::two_node::TwoNode;

mod common;

/// Read `.param name=value` pairs of a deck.
fn params(deck: &str) -> HashMap<String, f64> {
    let mut found = HashMap::new();
    for line in deck.lines().filter(|l| l.starts_with(".param")) {
        for pair in line.split_whitespace().skip(1) {
            let (name, value) = pair.split_once('=').expect("a name=value pair");
            found.insert(name.to_string(), value.parse::<f64>().expect("a plain number"));
        }
    }
    found
}

/// Read `two_node: NAME = VALUE` from ngspice's output.
fn printed(output: &str, name: &str) -> f64 {
    let key = format!("two_node: {name} = ");
    let line = output.lines().find(|l| l.starts_with(&key)).unwrap_or_else(|| panic!("ngspice printed no {name}:\n{output}"));
    line[key.len()..].trim().parse().unwrap_or_else(|_| panic!("cannot read {line}"))
}

/// Model and ngspice for one deck; both must agree within 0.5 %.
fn compare(deck_name: &str) {
    let deck_path = common::root().join("tests/cases/spice").join(deck_name);
    let deck = std::fs::read_to_string(&deck_path).expect("the deck");
    let p = params(&deck);
    let circuit = TwoNode {
        gm: p["gm"],
        r_out: p["rout"],
        r_in: p["rin"],
        cgs: p["cgs"],
        cgd: p["cgd"],
        cout: p["cout"],
        cload: p["cload"],
    };
    let model = circuit.response(p["r1"], p["r2"]).unwrap();
    println!("{deck_name}: model H_DC {:.5}, f3db {:.5} GHz, GBW {:.5} GHz", model.h_dc, model.f3db * 1e-9, model.gbw * 1e-9);

    // run the deck in its own folder, one thread
    let dir = common::scratch(deck_name);
    std::fs::create_dir_all(&dir).unwrap();
    let output = Command::new("ngspice")
        .current_dir(&dir)
        .arg("-b")
        .arg(&deck_path)
        .output()
        .expect("ngspice must be on the path for this check");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed:\n{text}");
    let (h_dc, f3db, gbw) = (printed(&text, "h_dc"), printed(&text, "f3db_ghz"), printed(&text, "gbw_ghz"));
    println!("{deck_name}: ngspice H_DC {h_dc:.5}, f3db {f3db:.5} GHz, GBW {gbw:.5} GHz");

    // within 0.5 % of the run
    for (what, model, run) in [("H_DC", model.h_dc, h_dc), ("f3db", model.f3db * 1e-9, f3db), ("GBW", model.gbw * 1e-9, gbw)] {
        let off = (model - run).abs() / run;
        println!("{deck_name}: {what}: model {model:.5} against ngspice {run:.5}, {:.3} % apart", off * 100.0);
        assert!(off <= 0.005, "{what} is {:.2} % from ngspice", off * 100.0);
    }
}

#[test]
fn gbw_against_ngspice() {
    compare("two_node.sp");
}

#[test]
fn gbw_against_ngspice_with_a_leaky_gate() {
    compare("two_node_leaky.sp");
}

#[test]
fn gbw_without_miller_is_far_off() {
    // Cgd taken to ground instead of the opposite output must move GBW by more than the 5 % tolerance
    let deck = std::fs::read_to_string(common::root().join("tests/cases/spice/two_node.sp")).unwrap();
    let p = params(&deck);
    let circuit = TwoNode { gm: p["gm"], r_out: p["rout"], r_in: p["rin"], cgs: p["cgs"], cgd: p["cgd"], cout: p["cout"], cload: p["cload"] };
    let grounded = TwoNode { cgs: p["cgs"] + p["cgd"], cgd: 0.0, cout: p["cout"] + p["cgd"], ..circuit };
    let (miller, plain) = (circuit.response(p["r1"], p["r2"]).unwrap().gbw, grounded.response(p["r1"], p["r2"]).unwrap().gbw);
    println!("GBW with Miller Cgd {:.4} GHz, with Cgd to ground {:.4} GHz", miller * 1e-9, plain * 1e-9);
    assert!(plain / miller > 1.05);
}

#[test]
fn f3db_against_a_frequency_scan() {
    // the closed form against a fine scan of the model's own gain
    let deck = std::fs::read_to_string(common::root().join("tests/cases/spice/two_node.sp")).unwrap();
    let p = params(&deck);
    let circuit = TwoNode { gm: p["gm"], r_out: p["rout"], r_in: p["rin"], cgs: p["cgs"], cgd: p["cgd"], cout: p["cout"], cload: p["cload"] };
    let response = circuit.response(p["r1"], p["r2"]).unwrap();
    let magnitude = |f: f64| {
        let (re, im) = circuit.gain(p["r1"], p["r2"], f);
        (re * re + im * im).sqrt()
    };
    let mut f = 1e6;
    while magnitude(f) > response.h_dc / 2f64.sqrt() {
        f *= 1.0001;
    }
    println!("closed form {:.6} GHz, scan {:.6} GHz", response.f3db * 1e-9, f * 1e-9);
    assert!((f - response.f3db).abs() / response.f3db < 2e-4);
    assert!((magnitude(1.0) - response.h_dc).abs() / response.h_dc < 1e-9);
}
