//! R1 and R2 chooser

use std::fmt::Write as _;
use std::path::Path;

use super::core::Row;
use super::pair::Pair;
use super::search::{self, Pick, Search};
use super::strips::Strips;
use super::two_node::TwoNode;
use super::{db, non_negative, positive, Error};

/// Kits whose specification the chooser knows.
pub const KITS: [&str; 2] = ["sky130", "sg13g2"];

/// Refuse a kit that has no specification here, or whose kit module is not built.
pub fn check_kit(kit: &str) -> Result<(), Error> {
    if !KITS.contains(&kit) {
        let built: Vec<&str> = KITS.iter().copied().filter(|name| crate::kit::lookup(name).is_ok()).collect();
        return Err(Error::new(format!("unknown kit '{kit}' (known: {})", built.join(", "))));
    }

    // Follow the kit modules, so that a kit is accepted once its module lands.
    match crate::kit::lookup(kit) {
        Ok(_) => Ok(()),
        Err(_) => Err(Error::new(format!("the {} kit is not built yet (tuspa has no kit module '{kit}')", kit.to_uppercase()))),
    }
}

/// Rows of the specification that the chooser holds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub t_max: f64,
    pub gain_min_db: f64,
    pub gbw_min_ghz: f64,
}

impl Limits {
    /// Read loop_gain, gain_enhancement and gbw from a limits file.
    pub fn parse(text: &str, origin: &str) -> Result<Limits, Error> {
        let table: toml::Table = text.parse().map_err(|e| Error::new(format!("{origin}: {e}")))?;
        let specs = table
            .get("spec")
            .and_then(|s| s.as_array())
            .ok_or_else(|| Error::new(format!("{origin}: no [[spec]] rows")))?;
        let bound = |row: &str, key: &str| -> Result<f64, Error> {
            let spec = specs
                .iter()
                .find(|s| s.get("name").and_then(|n| n.as_str()) == Some(row))
                .ok_or_else(|| Error::new(format!("{origin}: no spec row '{row}'")))?;
            let value = spec.get(key).ok_or_else(|| Error::new(format!("{origin}: row '{row}' has no {key}")))?;
            value
                .as_float()
                .or_else(|| value.as_integer().map(|i| i as f64))
                .ok_or_else(|| Error::new(format!("{origin}: {key} of row '{row}' is not a number")))
        };
        Ok(Limits {
            t_max: bound("loop_gain", "max")?,
            gain_min_db: bound("gain_enhancement", "min")?,
            gbw_min_ghz: bound("gbw", "min")?,
        })
    }

    pub fn read(path: &Path) -> Result<Limits, Error> {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("cannot read {origin}: {e}")))?;
        Limits::parse(&text, &origin)
    }
}

/// Margins, load and search settings of one choice.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settings {
    pub t_margin: f64,
    pub gain_margin_db: f64,
    /// fraction above the GBW row
    pub gbw_margin: f64,
    /// load per output, F
    pub cload: f64,
    /// greatest driver resistance per side, ohm
    pub rs_max: f64,
    /// most strips that R1 or R2 may take
    pub max_strips: u32,
    /// most strips in parallel in a group; 1 tries whole even counts only
    pub finest: u64,
    pub search: Search,
}

impl Default for Settings {
    fn default() -> Settings {
        Settings {
            t_margin: 0.01,
            gain_margin_db: 0.25,
            gbw_margin: 0.05,
            cload: 50e-15,
            rs_max: 0.0,
            max_strips: 64,
            finest: 8,
            search: Search::default(),
        }
    }
}

impl Settings {
    pub fn check(&self) -> Result<(), Error> {
        non_negative("T margin", self.t_margin)?;
        non_negative("gain margin", self.gain_margin_db)?;
        non_negative("GBW margin", self.gbw_margin)?;
        positive("load capacitance", self.cload)?;
        non_negative("Rs,max", self.rs_max)?;
        if self.max_strips < 2 {
            return Err(Error::new(format!(
                "at least two strips are needed, the fewest that any value takes, not {}",
                self.max_strips
            )));
        }
        if ![1, 2, 4, 8].contains(&self.finest) {
            return Err(Error::new(format!(
                "finest = {} is not 1 (whole even counts only), 2, 4 or 8 strips in parallel",
                self.finest
            )));
        }
        self.search.check()
    }
}

/// R1 and R2 in unit strips.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Choice {
    pub r1_strips: Strips,
    pub r2_strips: Strips,
}

/// Figures of one choice at one row.
#[derive(Clone, Debug, PartialEq)]
pub struct RowFigures {
    pub name: String,
    pub a: f64,
    pub r_unit: f64,
    pub r1: f64,
    pub r2: f64,
    pub asymptote: f64,
    pub r2_min: f64,
    pub r2_max: f64,
    pub window: (f64, f64),
    pub t: f64,
    pub t_rs: f64,
    pub h_dc: f64,
    pub gain_db: f64,
    pub gbw_ghz: f64,
    pub offset_factor: f64,
    pub gbp_ratio: f64,
    pub log_sensitivities: [f64; 5],
    /// a that the 6 dB and T rows allow with these resistors, without margins
    pub a_window: (f64, f64),
    /// distance of T inside its window with margins; negative outside
    pub margin: f64,
    pub failures: Vec<String>,
}

/// a at which the gain enhancement falls to the row's limit, for fixed resistors.
fn a_for_gain(row: &Row, r1: f64, r2: f64, gain_min_db: f64) -> f64 {
    let ratio = 10f64.powf(gain_min_db / 20.0);
    let beta = r1 / (row.r_out + r1 + r2);
    let rho = row.r_out / (row.r_out + r1 + r2);
    let excess = |a: f64| a * beta - (ratio - 1.0 + rho * (1.0 - 1.0 / a)) / (ratio - 1.0 / a);
    let (mut low, mut high) = (1.0 + 1e-9, 1e4);
    if excess(high) < 0.0 {
        return f64::INFINITY;
    }
    for _ in 0..200 {
        let mid = 0.5 * (low + high);
        if excess(mid) < 0.0 { low = mid } else { high = mid }
    }
    high
}

/// Figures of one choice at one row that the ranking and the failures need.
struct Assessed {
    asymptote: f64,
    r2_min: f64,
    r2_max: f64,
    window: (f64, f64),
    t: f64,
    t_rs: f64,
    h_dc: f64,
    gain_db: f64,
    gbw_ghz: f64,
    margin: f64,
}

/// Check one choice at one row, handing each failure to `fail` as a message still to be written.
fn assess(
    row: &Row,
    r1: f64,
    r2: f64,
    settings: &Settings,
    limits: &Limits,
    fail: &mut dyn FnMut(&dyn Fn() -> String),
) -> Assessed {
    let amp = row.amplifier();
    let pair = Pair { gm: row.gm, rl: row.r_out };
    let circuit = TwoNode {
        gm: row.gm,
        r_out: row.r_out,
        r_in: row.r_in,
        cgs: row.cgs,
        cgd: row.cgd,
        cout: row.cout,
        cload: settings.cload,
    };

    // thesis bounds, sections 3.1.3 and 3.1.4
    if r1 <= pair.r1_min() {
        fail(&|| format!("R1 {r1:.1} ohm is not above 1/gm = {:.1} ohm (3.57)", pair.r1_min()));
    }
    let least_gain = amp.a_dc_min(r1).exact;
    if row.a_dc <= least_gain {
        fail(&|| format!("A_DC {:.3} is not above 1 + (G1 + Gin)/Gout = {least_gain:.3} (3.41)", row.a_dc));
    }
    let greatest_gain = amp.a_dc_max(r1, r2).exact;
    if row.a_dc >= greatest_gain {
        fail(&|| format!("A_DC {:.3} is not under 1 + (R2 + Rout)(G1 + Gin) = {greatest_gain:.3} (3.42)", row.a_dc));
    }
    let (r2_min, r2_max) = (amp.r2_min(r1), amp.r2_max(r1));
    let window = search::window(&amp, r1, settings.search.spread);
    if r2 < window.0 {
        fail(&|| {
            format!(
                "R2 {r2:.1} ohm is under R2min/(1 - s) = {:.1} ohm, (3.39) with {:.0} % spread",
                window.0,
                settings.search.spread * 100.0
            )
        });
    }
    if r2 > window.1 {
        fail(&|| {
            format!(
                "R2 {r2:.1} ohm is over R2max/(1 + s) = {:.4e} ohm, (3.40) with {:.0} % spread",
                window.1,
                settings.search.spread * 100.0
            )
        });
    }
    let asymptote = pair.r2_asymptote(r1);
    if r2 <= asymptote {
        fail(&|| format!("R2 {r2:.1} ohm is not above the asymptote {asymptote:.1} ohm (3.58)"));
    }

    // specification rows on the two-node model
    let t = circuit.loop_gain(r1, r2, 0.0);
    let t_rs = circuit.loop_gain(r1, r2, settings.rs_max);
    let t_high = limits.t_max - settings.t_margin;
    if t_rs.is_nan() || t_rs > t_high {
        fail(&|| {
            let at = if settings.rs_max > 0.0 { format!(" with Rs = {} ohm", settings.rs_max) } else { String::new() };
            format!("T {t_rs:.4}{at} is over {t_high:.4}")
        });
    }
    let gain_low = limits.gain_min_db + settings.gain_margin_db;
    let gbw_low = limits.gbw_min_ghz * (1.0 + settings.gbw_margin);
    let (h_dc, gain_db, gbw_ghz) = match circuit.response(r1, r2) {
        Ok(response) => {
            let gain_db = db(response.h_dc / row.a());
            if gain_db.is_nan() || gain_db < gain_low {
                fail(&|| format!("gain enhancement {gain_db:.3} dB is under {gain_low:.3} dB"));
            }
            let gbw_ghz = response.gbw * 1e-9;
            if gbw_ghz.is_nan() || gbw_ghz < gbw_low {
                fail(&|| format!("GBW {gbw_ghz:.3} GHz is under {gbw_low:.3} GHz"));
            }
            (response.h_dc, gain_db, gbw_ghz)
        }
        Err(e) => {
            fail(&|| e.message.clone());
            (f64::NAN, f64::NAN, f64::NAN)
        }
    };

    // place of T inside its window
    let t_low = pair.loop_gain_for_ratio(10f64.powf(gain_low / 20.0), pair.rho(r1, r2));
    let margin = (t_high - t_rs).min(t - t_low);
    let margin = if margin.is_nan() { f64::NEG_INFINITY } else { margin };

    Assessed { asymptote, r2_min, r2_max, window, t, t_rs, h_dc, gain_db, gbw_ghz, margin }
}

/// Evaluate one choice at one row against every bound and row.
pub fn evaluate(row: &Row, choice: Choice, settings: &Settings, limits: &Limits) -> RowFigures {
    let r1 = choice.r1_strips.value() * row.r_unit;
    let r2 = choice.r2_strips.value() * row.r_unit;
    let mut failures = Vec::new();
    let found = assess(row, r1, r2, settings, limits, &mut |message| failures.push(message()));

    // a that the 6 dB and T rows allow
    let amp = row.amplifier();
    let pair = Pair { gm: row.gm, rl: row.r_out };
    let a_low = a_for_gain(row, r1, r2, limits.gain_min_db);
    let a_high = limits.t_max * (row.r_out + r1 + settings.rs_max + r2) / (r1 + settings.rs_max);

    RowFigures {
        name: row.name.clone(),
        a: row.a(),
        r_unit: row.r_unit,
        r1,
        r2,
        asymptote: found.asymptote,
        r2_min: found.r2_min,
        r2_max: found.r2_max,
        window: found.window,
        t: found.t,
        t_rs: found.t_rs,
        h_dc: found.h_dc,
        gain_db: found.gain_db,
        gbw_ghz: found.gbw_ghz,
        offset_factor: pair.offset_factor(r1, r2),
        gbp_ratio: pair.gbp_ratio(r1, r2),
        log_sensitivities: search::log_sensitivities(&amp, r1, r2),
        a_window: (a_low, a_high),
        margin: found.margin,
        failures,
    }
}

/// One choice judged at every row.
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub choice: Choice,
    pub rows: Vec<RowFigures>,
}

impl Judged {
    pub fn failures(&self) -> usize {
        self.rows.iter().map(|r| r.failures.len()).sum()
    }

    /// Least T margin over the rows.
    pub fn margin(&self) -> f64 {
        self.rows.iter().map(|r| r.margin).fold(f64::INFINITY, f64::min)
    }

    /// Least GBW over the rows.
    pub fn gbw_ghz(&self) -> f64 {
        let least = |held: f64, gbw: f64| if gbw.is_nan() { f64::NEG_INFINITY } else { held.min(gbw) };
        self.rows.iter().map(|r| r.gbw_ghz).fold(f64::INFINITY, least)
    }

    /// Row where a figure is worst: greatest when `greatest`, else least; the first on a tie.
    pub fn worst(&self, figure: impl Fn(&RowFigures) -> f64, greatest: bool) -> &RowFigures {
        let mut worst = &self.rows[0];
        for row in &self.rows[1..] {
            let (value, held) = (figure(row), figure(worst));

            // count a figure that could not be found as the worst
            let replace = if value.is_nan() {
                !held.is_nan()
            } else if held.is_nan() {
                false
            } else if greatest {
                value > held
            } else {
                value < held
            };
            if replace {
                worst = row;
            }
        }
        worst
    }
}

/// Judge one choice at every row.
pub fn judge(rows: &[Row], choice: Choice, settings: &Settings, limits: &Limits) -> Judged {
    Judged { choice, rows: rows.iter().map(|row| evaluate(row, choice, settings, limits)).collect() }
}

/// Values that R1 or R2 may take, in rising order: whole even counts and fractions whose groups are no finer
/// than `finest`, each built of at most `max_strips` strips.
pub fn candidates(settings: &Settings) -> Vec<Strips> {
    let most = u64::from(settings.max_strips);
    (1..=8 * most)
        .map(Strips::from_eighths)
        .filter(|strips| {
            let split = strips.split(false);
            split.used() <= most && (split.groups == 0 || split.width <= settings.finest)
        })
        .collect()
}

/// Figures that rank a choice: failures over the rows, least T margin and least GBW.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rank {
    pub failures: usize,
    pub margin: f64,
    pub gbw_ghz: f64,
}

impl Rank {
    pub fn of(judged: &Judged) -> Rank {
        Rank { failures: judged.failures(), margin: judged.margin(), gbw_ghz: judged.gbw_ghz() }
    }

    /// Fewer failures, then T further inside its window, then the greater least GBW.
    pub fn beats(&self, held: &Rank) -> bool {
        let same = self.failures == held.failures;
        self.failures < held.failures
            || (same && self.margin > held.margin + 1e-12)
            || (same && (self.margin - held.margin).abs() <= 1e-12 && self.gbw_ghz > held.gbw_ghz)
    }
}

/// Rank one choice as `judge` would, or give None as soon as it cannot beat `held`.
pub fn rank(rows: &[Row], choice: Choice, settings: &Settings, limits: &Limits, held: Option<&Rank>) -> Option<Rank> {
    let mut failures = 0;
    let mut margin = f64::INFINITY;
    let mut gbw_ghz = f64::INFINITY;
    for row in rows {
        let r1 = choice.r1_strips.value() * row.r_unit;
        let r2 = choice.r2_strips.value() * row.r_unit;
        let found = assess(row, r1, r2, settings, limits, &mut |_| failures += 1);
        margin = margin.min(found.margin);
        gbw_ghz = if found.gbw_ghz.is_nan() { f64::NEG_INFINITY } else { gbw_ghz.min(found.gbw_ghz) };

        // stop once failures can only grow and the margin only shrink past the held choice
        if let Some(held) = held {
            if failures > held.failures || (failures >= held.failures && margin < held.margin - 1e-12) {
                return None;
            }
        }
    }
    let rank = Rank { failures, margin, gbw_ghz };
    if held.is_none_or(|held| rank.beats(held)) { Some(rank) } else { None }
}

/// Try every candidate R1 and R2; the best holds every row with T furthest inside its window.
pub fn choose(rows: &[Row], settings: &Settings, limits: &Limits) -> Result<Judged, Error> {
    settings.check()?;
    if rows.is_empty() {
        return Err(Error::new("no rows to choose for".to_string()));
    }
    let values = candidates(settings);
    let mut best: Option<(Choice, Rank)> = None;
    for &r1_strips in &values {
        for &r2_strips in &values {
            let choice = Choice { r1_strips, r2_strips };
            if let Some(found) = rank(rows, choice, settings, limits, best.as_ref().map(|(_, held)| held)) {
                best = Some((choice, found));
            }
        }
    }
    let (choice, _) = best.ok_or_else(|| Error::new(format!("no value of R1 or R2 fits in {} strips", settings.max_strips)))?;
    Ok(judge(rows, choice, settings, limits))
}

/// The thesis's search at one row, with R1 and R2 between one strip and the most strips.
pub fn search_row(row: &Row, settings: &Settings) -> Result<Pick, Error> {
    let range = (row.r_unit, settings.max_strips as f64 * row.r_unit);
    let search = Search { r1_range: range, r2_range: range, ..settings.search };
    search.run(&row.amplifier()).map_err(|e| Error::new(format!("row {}: {e}", row.name)))
}

/// Spread of a over the rows against the window of the first named row.
pub fn spread_text(judged: &Judged, reference: &str) -> String {
    let low = judged.worst(|r| r.a, false);
    let high = judged.worst(|r| r.a, true);
    let centre = 0.5 * (low.a + high.a);
    let at = judged.rows.iter().find(|r| r.name == reference).unwrap_or(&judged.rows[0]);
    let (a_low, a_high) = at.a_window;
    let window_centre = 0.5 * (a_low + a_high);
    format!(
        "a = gm·R_out runs from {:.3} ({}) to {:.3} ({}), ±{:.1} % about {centre:.3}; \
         with R1 = {} and R2 = {} strips the 6 dB and T rows allow {a_low:.3} to {a_high:.3} at {}, ±{:.1} % about {window_centre:.3}",
        low.a,
        low.name,
        high.a,
        high.name,
        100.0 * (high.a - low.a) / (2.0 * centre),
        judged.choice.r1_strips,
        judged.choice.r2_strips,
        at.name,
        100.0 * (a_high - a_low) / (2.0 * window_centre),
    )
}

/// feedback.toml for a choice that holds every row.
pub fn feedback_toml(
    made_by: &str,
    kit: &str,
    unit: f64,
    judged: &Judged,
    picks: &[Pick],
    settings: &Settings,
    limits: &Limits,
) -> String {
    let mut text = String::new();
    let choice = judged.choice;
    let _ = writeln!(text, "# Generated by {made_by}; rerun it rather than edit this file");
    let _ = writeln!(text);
    let _ = writeln!(text, "kit = \"{kit}\"");
    let _ = writeln!(text, "unit_ohm = {unit:.3}");
    let _ = writeln!(text, "r1_strips = {}", choice.r1_strips);
    let _ = writeln!(text, "r2_strips = {}", choice.r2_strips);
    let _ = writeln!(text, "r1_strips_used = {}", choice.r1_strips.split(false).used());
    let _ = writeln!(text, "r2_strips_used = {}", choice.r2_strips.split(false).used());
    let _ = writeln!(text, "r1_ohm = {:.3}", choice.r1_strips.value() * unit);
    let _ = writeln!(text, "r2_ohm = {:.3}", choice.r2_strips.value() * unit);

    // worst rows, in ohms of the nominal strip
    let nominal = |row: &RowFigures, ohm: f64| ohm * unit / row.r_unit;
    let asymptote = judged.worst(|r| nominal(r, r.asymptote), true);
    let t = judged.worst(|r| r.t_rs, true);
    let gain = judged.worst(|r| r.gain_db, false);
    let gbw = judged.worst(|r| r.gbw_ghz, false);
    let low = judged.rows.iter().map(|r| nominal(r, r.window.0)).fold(0.0, f64::max);
    let high = judged.rows.iter().map(|r| nominal(r, r.window.1)).fold(f64::INFINITY, f64::min);
    let _ = writeln!(text, "asymptote_r2_ohm = {:.3}", nominal(asymptote, asymptote.asymptote));
    let _ = writeln!(text, "asymptote_row = \"{}\"", asymptote.name);
    let _ = writeln!(text, "window_r2_ohm = [{low:.3}, {high:.4e}]");
    let _ = writeln!(text, "worst_t = {{ row = \"{}\", value = {:.4} }}", t.name, t.t_rs);
    let _ = writeln!(text, "worst_gain_db = {{ row = \"{}\", value = {:.3} }}", gain.name, gain.gain_db);
    let _ = writeln!(text, "worst_gbw_ghz = {{ row = \"{}\", value = {:.3} }}", gbw.name, gbw.gbw_ghz);
    let _ = writeln!(text);
    let _ = writeln!(text, "[limits]");
    let _ = writeln!(text, "t_max = {}", limits.t_max);
    let _ = writeln!(text, "t_margin = {}", settings.t_margin);
    let _ = writeln!(text, "gain_min_db = {}", limits.gain_min_db);
    let _ = writeln!(text, "gain_margin_db = {}", settings.gain_margin_db);
    let _ = writeln!(text, "gbw_min_ghz = {}", limits.gbw_min_ghz);
    let _ = writeln!(text, "gbw_margin = {}", settings.gbw_margin);
    let _ = writeln!(text, "cload_ff = {}", settings.cload * 1e15);
    let _ = writeln!(text, "rs_max_ohm = {}", settings.rs_max);
    let _ = writeln!(text, "spread = {}", settings.search.spread);

    for (row, pick) in judged.rows.iter().zip(picks) {
        let _ = writeln!(text);
        let _ = writeln!(text, "[[row]]");
        let _ = writeln!(text, "name = \"{}\"", row.name);
        let _ = writeln!(text, "a = {:.4}", row.a);
        let _ = writeln!(text, "r1_ohm = {:.3}", row.r1);
        let _ = writeln!(text, "r2_ohm = {:.3}", row.r2);
        let _ = writeln!(text, "asymptote_r2_ohm = {:.3}", row.asymptote);
        let _ = writeln!(text, "window_r2_ohm = [{:.3}, {:.4e}]", row.window.0, row.window.1);
        let _ = writeln!(text, "a_window = [{:.4}, {:.4}]", row.a_window.0, row.a_window.1);
        let _ = writeln!(text, "t = {:.4}", row.t);
        if settings.rs_max > 0.0 {
            let _ = writeln!(text, "t_rs_max = {:.4}", row.t_rs);
        }
        let _ = writeln!(text, "h_dc = {:.4}", row.h_dc);
        let _ = writeln!(text, "gain_enh_db = {:.3}", row.gain_db);
        let _ = writeln!(text, "gbw_ghz = {:.3}", row.gbw_ghz);
        let _ = writeln!(text, "offset_factor = {:.4}", row.offset_factor);
        let _ = writeln!(text, "gbp_ratio = {:.4}", row.gbp_ratio);
        let s = row.log_sensitivities;
        let _ = writeln!(text, "log_sensitivities = [{:.3}, {:.3}, {:.3}, {:.3}, {:.3}]", s[0], s[1], s[2], s[3], s[4]);
        let _ = writeln!(
            text,
            "search = {{ r1_ohm = {:.3}, r2_ohm = {:.3}, h_dc = {:.4}, fitness = {:.6} }}",
            pick.r1, pick.r2, pick.h_dc, pick.fitness
        );
    }
    text
}

/// Write a file through a scratch copy beside it, so nothing is left half written.
pub fn write_file(path: &Path, text: &str) -> Result<(), Error> {
    let fail = |what: &str, e: std::io::Error| Error::new(format!("cannot {what} {}: {e}", path.display()));
    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).map_err(|e| fail("create the folder of", e))?;
    }
    let scratch = path.with_extension(format!("tmp-{}", std::process::id()));
    std::fs::write(&scratch, text).map_err(|e| fail("write", e))?;
    std::fs::rename(&scratch, path).map_err(|e| {
        let _ = std::fs::remove_file(&scratch);
        fail("move into", e)
    })
}
