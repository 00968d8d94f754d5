//! Thesis models against hand values and printed tables

use tuspa::design::amplifier::Amplifier;
use tuspa::design::pair::Pair;
use tuspa::design::search::{self, Search};
use tuspa::design::two_node::TwoNode;

mod common;

/// Relative difference.
fn off(value: f64, reference: f64) -> f64 {
    ((value - reference) / reference).abs()
}

fn near(what: &str, value: f64, reference: f64, tolerance: f64) {
    println!("{what}: {value:.6} against {reference:.6}");
    assert!(off(value, reference) <= tolerance, "{what}: {value} is not within {tolerance} of {reference}");
}

fn tables() -> toml::Table {
    let path = common::root().join("tests/fixtures/thesis/tables.toml");
    std::fs::read_to_string(&path).expect("the thesis fixture").parse().expect("the fixture parses")
}

fn number(table: &toml::Table, section: &str, key: &str) -> f64 {
    let value = &table[section][key];
    value.as_float().or_else(|| value.as_integer().map(|i| i as f64)).expect("a number")
}

fn numbers(table: &toml::Table, section: &str, key: &str) -> Vec<f64> {
    table[section][key].as_array().expect("an array").iter().map(|v| v.as_float().expect("a number")).collect()
}

fn worked_case() -> Amplifier {
    Amplifier::new(10.0, 10e6, 200.0).unwrap()
}

#[test]
fn worked_case_asymptote() {
    // G1 = 0.01 S, Gin = 1e-7 S, Gout = 0.005 S
    // (3.39): -(0.01 + 1e-7 + 0.005·(1 - 10))/(0.005·0.0100001) = 0.0349999/5.00005e-5 = 699.991 ohm
    let amp = worked_case();
    near("asymptote (3.39)", amp.r2_min(100.0), 0.0349999 / 5.00005e-5, 1e-9);
    near("asymptote (3.39), as the plan prints it", amp.r2_min(100.0), 699.99, 1e-5);
}

#[test]
fn worked_case_gain_bounds() {
    // (3.42) for R2, approximate: A_DC·R1 - Rout = 10·100 - 200 = 800 ohm
    // exact: (A_DC - 1)/(G1 + Gin) - Rout = 9/0.0100001 - 200 = 699.991 ohm
    let amp = worked_case();
    let bound = amp.r2_min_from_gain(100.0);
    near("(3.42) approximate", bound.approximate, 800.0, 1e-12);
    near("(3.42) exact", bound.exact, 9.0 / 0.0100001 - 200.0, 1e-9);
    near("(3.42) exact meets (3.39)", bound.exact, amp.r2_min(100.0), 1e-9);

    // (3.41): 1 + (G1 + Gin)/Gout = 1 + 0.0100001/0.005 = 3.00002; approximate 1 + 200/100 = 3
    near("(3.41) exact", amp.a_dc_min(100.0).exact, 3.00002, 1e-9);
    near("(3.41) approximate", amp.a_dc_min(100.0).approximate, 3.0, 1e-12);
}

#[test]
fn worked_case_r2_max() {
    // (3.40): (0.01·(-9) - 1e-7·10 - 0.005·(-9)·10)/(10·1e-7·0.005) = 0.359999/5e-9 = 71.99980 Mohm
    near("R2max (3.40)", worked_case().r2_max(100.0), 0.359999 / 5e-9, 1e-9);
    near("R2max (3.40), as the plan prints it", worked_case().r2_max(100.0), 72.0e6, 1e-5);
}

#[test]
fn worked_case_gain_at_800_ohm() {
    // G2 = 0.00125 S
    // Φ = 0.01·(0.00125 + 10·0.005) = 5.125e-4
    // Ψ = (0.01 + 0.00125 + 1e-7)(0.00125 + 0.005) - 0.00125² - 10·0.00125·0.005
    //   = 7.0313125e-5 - 1.5625e-6 - 6.25e-5 = 6.250625e-6
    // H_DC = 5.125e-4/6.250625e-6 = 81.9918
    let amp = worked_case();
    near("Φ", amp.phi(100.0, 800.0), 5.125e-4, 1e-12);
    near("Ψ", amp.psi(100.0, 800.0), 6.250625e-6, 1e-9);
    near("H_DC (3.37)", amp.h_dc(100.0, 800.0), 5.125e-4 / 6.250625e-6, 1e-9);
    near("H_DC (3.37), as the issue prints it", amp.h_dc(100.0, 800.0), 82.0, 2e-4);

    // (3.38): Ψ/(Ψ + A_DC·G2·Gout) = 6.250625e-6/(6.250625e-6 + 6.25e-5) = 0.0909173
    near("p1H/p1 (3.38)", amp.bandwidth_ratio(100.0, 800.0), 6.250625e-6 / (6.250625e-6 + 6.25e-5), 1e-9);

    // (3.44): (G1 + G2 + Gin)/Ψ = 0.0112501/6.250625e-6 = 1799.84 ohm
    near("Z_out (3.44)", amp.z_out(100.0, 800.0), 0.0112501 / 6.250625e-6, 1e-9);

    // (3.43): 1/(G1·(1 - G1(G2 + Gout)/Ψ)) = 1/(0.01·(1 - 6.25e-5/6.250625e-6)) = -11.1123 ohm
    near("Z_in (3.43)", amp.z_in(100.0, 800.0), 1.0 / (0.01 * (1.0 - 6.25e-5 / 6.250625e-6)), 1e-9);

    // (3.35): A_f = 0.01/0.0112501 · 0.05125/0.00625 = 7.28882; β_f = 100/800 = 0.125
    // (3.46): 1.125 - 0.00125/(7.28882·0.00625) = 1.125 - 0.0274393 = 1.0975607
    let forward = 0.01 / 0.0112501 * 0.05125 / 0.00625;
    near("A_f (3.35)", amp.forward_gain(100.0, 800.0), forward, 1e-9);
    near("offset factor (3.46)", amp.offset_factor(100.0, 800.0), 1.125 - 0.00125 / (forward * 0.00625), 1e-9);

    // (3.53): Φ/(A_DC·(Ψ + A_DC·G2·Gout)) = 5.125e-4/(10·6.8750625e-5) = 0.745448
    near("GBP_r (3.53)", amp.gbp_ratio(100.0, 800.0), 5.125e-4 / (10.0 * 6.8750625e-5), 1e-9);
}

#[test]
fn r2_one_ohm_either_side_of_the_asymptote() {
    // 699.991 ohm: 698.991 is refused, 700.991 is accepted
    let amp = worked_case();
    let asymptote = amp.r2_min(100.0);
    let under = amp.check(100.0, asymptote - 1.0);
    println!("R2 one ohm under: {under:?}");
    assert!(under.is_err_and(|e| e.message.contains("asymptote")));
    assert!(amp.check(100.0, asymptote + 1.0).is_ok());

    // R2max at 72 Mohm bounds the other side
    let r2_max = amp.r2_max(100.0);
    assert!(amp.check(100.0, r2_max + 1.0).is_err());
    assert!(amp.check(100.0, r2_max - 1.0).is_ok());
}

#[test]
fn gain_at_or_under_one_is_refused() {
    for a_dc in [1.0, 0.5, -3.0, f64::NAN] {
        println!("A_DC = {a_dc}");
        assert!(Amplifier::new(a_dc, 10e6, 200.0).is_err());
    }
    assert!(Amplifier::new(1.0001, 10e6, 200.0).is_ok());
    for r in [0.0, -200.0] {
        assert!(Amplifier::new(10.0, 10e6, r).is_err());
        assert!(Amplifier::new(10.0, r, 200.0).is_err());
    }
}

#[test]
fn table_3_3_range() {
    // The thesis prints 53.545 kohm < R2 < 89.7 Mohm for R1 = 5.98 kohm. R1 is printed to three
    // digits: 5.98 kohm itself gives 53.588 kohm, and R1 from 5.975 to 5.985 kohm spans 53.543 to
    // 53.633 kohm, which holds the printed bound.
    let t = tables();
    let amp = Amplifier::new(number(&t, "table_3_3", "a_dc"), number(&t, "table_3_3", "r_in"), number(&t, "table_3_3", "r_out")).unwrap();
    let r1 = number(&t, "table_3_3", "r1");
    let low = number(&t, "table_3_3", "r2_low");
    near("R2min at R1 = 5.98 kohm", amp.r2_min(r1), low, 1e-3);
    assert!(amp.r2_min(r1 - 5.0) < low && low < amp.r2_min(r1 + 5.0), "the printed bound lies outside the rounding of R1");
    near("R2max at R1 = 5.98 kohm", amp.r2_max(r1), number(&t, "table_3_3", "r2_high"), 1e-3);

    // the printed R2 = 53.6 kohm lies inside the range
    assert!(amp.check(r1, number(&t, "table_3_3", "r2")).is_ok());
}

#[test]
fn table_3_4_edge_and_gain() {
    // R2min at R1 = 10 kohm: 9/(1e-4 + 1e-7) - 200 = 89710.09 ohm; over 0.8 gives 112137.6 ohm
    let t = tables();
    let amp = Amplifier::new(10.0, 10e6, 200.0).unwrap();
    let spread = number(&t, "table_3_4", "spread");
    let (edge, _) = search::window(&amp, number(&t, "table_3_4", "r1"), spread);
    near("R2 edge at R1 = 10 kohm", edge, (9.0 / 1.001e-4 - 200.0) / 0.8, 1e-9);
    near("R2 against Table 3.4", edge, number(&t, "table_3_4", "r2"), 5e-4);
    near("H_DC against Table 3.4", amp.h_dc(10e3, edge), number(&t, "table_3_4", "h_dc"), 5e-4);

    // each sensitivity to the two decimals that the table prints
    let printed = numbers(&t, "table_3_4", "sensitivities");
    for (k, value) in search::log_sensitivities(&amp, 10e3, edge).iter().enumerate() {
        println!("sensitivity {k}: {value:.3} against {}", printed[k]);
        assert!((value - printed[k]).abs() <= 0.006, "sensitivity {k}");
    }
}

#[test]
fn table_3_5_edge_and_gain() {
    // R2min at R1 = 165.8 ohm: 9/(1/165.8 + 1e-7) - 200 = 1292.18 ohm; over 0.8 gives 1615.2 ohm
    let t = tables();
    let amp = Amplifier::new(10.0, 10e6, 200.0).unwrap();
    let r1 = number(&t, "table_3_5", "r1");
    let (edge, _) = search::window(&amp, r1, number(&t, "table_3_5", "spread"));
    near("R2 edge at R1 = 165.8 ohm", edge, (9.0 / (1.0 / 165.8 + 1e-7) - 200.0) / 0.8, 1e-9);
    near("R2 against Table 3.5", edge, number(&t, "table_3_5", "r2"), 5e-4);
    near("H_DC against Table 3.5", amp.h_dc(r1, edge), number(&t, "table_3_5", "h_dc"), 1e-3);

    // The table prints -0.15 for R1, but (3.85) gives dH/dR1 = +1.41 there, whose log10 is +0.149;
    // -0.15 would need 0.71, half of it. The other four match with their signs, so this one is
    // compared by magnitude only and the difference is recorded.
    let printed = numbers(&t, "table_3_5", "sensitivities");
    for (k, value) in search::log_sensitivities(&amp, r1, edge).iter().enumerate() {
        println!("sensitivity {k}: {value:.3} against {}", printed[k]);
        let (value, reference) = if k == 3 { (value.abs(), printed[k].abs()) } else { (*value, printed[k]) };
        assert!((value - reference).abs() <= 0.006, "sensitivity {k}");
    }
}

#[test]
fn search_finds_table_3_4() {
    // R1 and R2 up to 10 kohm, as in section 3.2.2; the pick sits on the R1 limit and the R2 edge
    let t = tables();
    let amp = Amplifier::new(10.0, 10e6, 200.0).unwrap();
    let search = Search { generations: 300, r1_range: (1.0, 10e3), r2_range: (1.0, 10e3), ..Search::default() };
    let pick = search.run(&amp).unwrap();
    println!("search: R1 {:.2} ohm, R2 {:.2} ohm, H_DC {:.4}", pick.r1, pick.r2, pick.h_dc);
    near("R1 against Table 3.4", pick.r1, number(&t, "table_3_4", "r1"), 1e-6);
    near("R2 against Table 3.4", pick.r2, number(&t, "table_3_4", "r2"), 5e-4);
    near("H_DC against Table 3.4", pick.h_dc, number(&t, "table_3_4", "h_dc"), 5e-4);
}

#[test]
fn search_on_the_edge_near_table_3_5() {
    // With R1 and R2 limited to 1 kohm the fitness along the R2 edge is 0.0103 at 165.8 ohm and
    // 0.0104 at 100 ohm, but it rises steeply toward the (3.41) limit at R1 = 22.2 ohm (0.0165 at
    // 25 ohm). Fitness-proportional picks barely tell these apart, so the pick wanders with the
    // seed (113 to 367 ohm over seeds 1 to 12), as the thesis's 165.8 ohm did. The test holds only
    // that the pick lies on the edge and inside the limits, and prints H_DC against the table's 50.6.
    let amp = Amplifier::new(10.0, 10e6, 200.0).unwrap();
    let search = Search { generations: 300, r1_range: (1.0, 1e3), r2_range: (1.0, 1e3), ..Search::default() };
    let pick = search.run(&amp).unwrap();
    let (edge, _) = search::window(&amp, pick.r1, 0.2);
    println!("search: R1 {:.2} ohm, R2 {:.2} ohm, H_DC {:.4} against the table's 50.6", pick.r1, pick.r2, pick.h_dc);
    near("R2 on the edge", pick.r2, edge, 1e-12);
    assert!(pick.r1 > 22.2 && pick.r1 <= 1e3);
    assert!(pick.h_dc > amp.a_dc);
}

#[test]
fn search_is_repeatable() {
    let amp = worked_case();
    let search = Search { generations: 50, ..Search::default() };
    assert_eq!(search.run(&amp).unwrap(), search.run(&amp).unwrap());
    let other = Search { seed: 2, ..search };
    assert_ne!(search.run(&amp).unwrap(), other.run(&amp).unwrap());
}

#[test]
fn search_settings_are_checked() {
    let amp = worked_case();
    for bad in [
        Search { population: 3, ..Search::default() },
        Search { generations: 0, ..Search::default() },
        Search { spread: 1.0, ..Search::default() },
        Search { r1_range: (0.0, 1e3), ..Search::default() },
    ] {
        assert!(bad.run(&amp).is_err());
    }
}

#[test]
fn table_4_6_bounds() {
    // (3.57): 1/26.3 mS = 38.02 ohm; with the least gm, 1/20.1 mS = 49.75 ohm
    // (3.58): 118·(26.3e-3·168 - 1) - 168 = 118·3.4184 - 168 = 235.37 ohm
    let t = tables();
    let gm = numbers(&t, "table_4_6", "gm");
    let rl = numbers(&t, "table_4_6", "r_out");
    let typical = Pair::new(gm[0], rl[0]).unwrap();
    near("R1 bound, typical", typical.r1_min(), number(&t, "table_4_6", "r1_min_typical"), 1e-3);
    near("R1 bound, least gm", Pair::new(gm[1], rl[0]).unwrap().r1_min(), number(&t, "table_4_6", "r1_min_worst"), 1e-3);
    let r1 = number(&t, "table_4_6", "r1");
    near("asymptote (3.58)", typical.r2_asymptote(r1), 118.0 * (26.3e-3 * 168.0 - 1.0) - 168.0, 1e-12);
    near("asymptote against section 4.1.4.1", typical.r2_asymptote(r1), number(&t, "table_4_6", "r2_asymptote"), 2e-3);

    // gm·RL = 4.418 is 12.9 dB, the table's typical A_DC
    near("A_DC of Table 4.6", 20.0 * typical.a().log10(), numbers(&t, "table_4_6", "a_dc_db")[0], 1e-3);

    // one ohm either side of the asymptote
    let asymptote = typical.r2_asymptote(r1);
    assert!(typical.check(r1, asymptote - 1.0).is_err_and(|e| e.message.contains("asymptote")));
    assert!(typical.check(r1, asymptote + 1.0).is_ok());
    assert!(typical.check(typical.r1_min() - 1.0, 1e3).is_err());
}

/// Solve a dense system by Gaussian elimination with partial pivoting.
fn solve(mut matrix: Vec<Vec<f64>>, mut rhs: Vec<f64>) -> Vec<f64> {
    let n = rhs.len();
    for col in 0..n {
        let pivot = (col..n).max_by(|&a, &b| matrix[a][col].abs().total_cmp(&matrix[b][col].abs())).unwrap();
        matrix.swap(col, pivot);
        rhs.swap(col, pivot);
        let (upper, lower) = matrix.split_at_mut(col + 1);
        let pivot_row = &upper[col];
        for (offset, row) in lower.iter_mut().enumerate() {
            let factor = row[col] / pivot_row[col];
            for (value, above) in row.iter_mut().zip(pivot_row.iter()).skip(col) {
                *value -= factor * above;
            }
            rhs[col + 1 + offset] -= factor * rhs[col];
        }
    }
    let mut x = vec![0.0; n];
    for row in (0..n).rev() {
        let sum: f64 = (row + 1..n).map(|k| matrix[row][k] * x[k]).sum();
        x[row] = (rhs[row] - sum) / matrix[row][row];
    }
    x
}

/// Whole differential circuit at DC: nodes XP, XN, OUTP, OUTN; INP at +1/2, INN at -1/2.
fn nodal_gain(gm: f64, rl: f64, r1: f64, r2: f64) -> f64 {
    let (g1, g2, gl) = (1.0 / r1, 1.0 / r2, 1.0 / rl);
    let (xp, xn, op, on) = (0, 1, 2, 3);
    let mut g = vec![vec![0.0; 4]; 4];
    let mut i = vec![0.0; 4];

    // stamp a resistor between two nodes
    let resistor = |g: &mut Vec<Vec<f64>>, a: usize, b: usize, c: f64| {
        g[a][a] += c;
        g[b][b] += c;
        g[a][b] -= c;
        g[b][a] -= c;
    };
    resistor(&mut g, xp, op, g2);
    resistor(&mut g, xn, on, g2);

    // R1 from each input source, RL to the supply
    g[xp][xp] += g1;
    i[xp] += 0.5 * g1;
    g[xn][xn] += g1;
    i[xn] -= 0.5 * g1;
    g[op][op] += gl;
    g[on][on] += gl;

    // the device on XP sinks gm·v(XP) from OUTN, the one on XN from OUTP
    g[on][xp] += gm;
    g[op][xn] += gm;
    let v = solve(g, i);
    v[op] - v[on]
}

#[test]
fn differential_model_against_nodal_solution() {
    // Table 4.6's core with the thesis's R2 choices, and the plan's example
    for (gm, rl, r1, r2) in [
        (26.3e-3, 168.0, 118.0, 314.0),
        (26.3e-3, 168.0, 118.0, 375.0),
        (6e-3, 1000.0, 500.0, 2786.0),
        (4.671e-3, 820.0, 700.0, 2300.0),
    ] {
        let pair = Pair::new(gm, rl).unwrap();
        let nodal = nodal_gain(gm, rl, r1, r2);
        near(&format!("H_DC (3.54), gm {gm}, RL {rl}, R1 {r1}, R2 {r2}"), pair.h_dc(r1, r2), nodal, 1e-9);

        // H/A from T and ρ, and the two-node model at DC without capacitance
        near("H/A from T and rho", pair.gain_ratio(r1, r2) * pair.a(), nodal, 1e-9);
        let circuit = TwoNode { gm, r_out: rl, r_in: 1e300, cgs: 0.0, cgd: 0.0, cout: 0.0, cload: 1e-15 };
        near("two-node H_DC", circuit.response(r1, r2).unwrap().h_dc, nodal, 1e-9);
    }

    // the plan's example: T = 6·500/4286 = 0.700
    near("T of the plan's example", Pair::new(6e-3, 1000.0).unwrap().loop_gain(500.0, 2786.0, 0.0), 3000.0 / 4286.0, 1e-12);
    // and T reaches 1 at Rs = 257 ohm: 6·757/4543 = 0.99978
    near("T with Rs = 257 ohm", Pair::new(6e-3, 1000.0).unwrap().loop_gain(500.0, 2786.0, 257.0), 6.0 * 757.0 / 4543.0, 1e-12);
}

#[test]
fn loop_gain_by_breaking_the_loop() {
    // drive both gates at ±1/2 with the inputs grounded; T is the returned gate voltage
    let (gm, rl, r1, r2) = (26.3e-3, 168.0, 118.0, 314.0);
    let (g1, g2, gl) = (1.0 / r1, 1.0 / r2, 1.0 / rl);

    // output node: (GL + G2)·v = G2·vr + gm·vg, with the broken gate side returning vr
    // gate node: (G1 + G2)·vr = G2·v
    let v = gm * 0.5 / (gl + g2 - g2 * g2 / (g1 + g2));
    let returned = g2 * v / (g1 + g2);
    near("T broken at the gates", Pair::new(gm, rl).unwrap().loop_gain(r1, r2, 0.0), returned / 0.5, 1e-9);
}

#[test]
fn six_db_needs_the_planned_least_t() {
    // the plan: T >= (1 + ρ(1 - 1/a))/(2 - 1/a); with a = 2.9 and ρ = 0.23 that is 0.695
    let pair = Pair::new(2.9e-3, 1000.0).unwrap();
    let least = pair.loop_gain_for_ratio(2.0, 0.23);
    near("least T for 6 dB", least, (1.0 + 0.23 * (1.0 - 1.0 / 2.9)) / (2.0 - 1.0 / 2.9), 1e-12);
    near("least T, as the review prints it", least, 0.695, 1e-3);
}

#[test]
fn offset_and_gbp_factors() {
    // (3.67) at gm = 50 mS, RL = 200, R1 = 100, R2 = 400: 10·1.25/(10 + 0.5) = 1.190476
    // (3.81): 400/500·(1 + 1/20) = 0.84
    let pair = Pair::new(50e-3, 200.0).unwrap();
    near("offset factor (3.67)", pair.offset_factor(100.0, 400.0), 12.5 / 10.5, 1e-12);
    near("GBP_r (3.81)", pair.gbp_ratio(100.0, 400.0), 0.84, 1e-12);
}
