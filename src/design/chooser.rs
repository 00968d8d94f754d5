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
    /// k of the samples' k·σ(T) in the T budget
    pub sample_sigmas: f64,
    /// T after extraction less T on the schematic, at tt; either sign
    pub extraction_shift: f64,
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
            sample_sigmas: 0.0,
            extraction_shift: 0.005,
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
        non_negative("the sample sigmas", self.sample_sigmas)?;
        if !self.extraction_shift.is_finite() {
            return Err(Error::new(format!("the extraction shift must be a finite number, not {}", self.extraction_shift)));
        }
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
    /// T that gives the gain row with its margin
    pub t_low: f64,
    pub h_dc: f64,
    pub gain_db: f64,
    pub gbw_ghz: f64,
    pub gbw_rs_ghz: f64,
    pub offset_factor: f64,
    pub gbp_ratio: f64,
    pub log_sensitivities: [f64; 5],
    /// a that the 6 dB and T rows allow with these resistors, without margins
    pub a_window: (f64, f64),
    /// distance of T inside its window with margins; negative outside
    pub margin: f64,
    pub failures: Vec<String>,
}

impl RowFigures {
    /// Lesser GBW of an ideal source and one of Rs,max.
    pub fn least_gbw_ghz(&self) -> f64 {
        lesser(self.gbw_ghz, self.gbw_rs_ghz)
    }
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
    t_low: f64,
    h_dc: f64,
    gain_db: f64,
    gbw_ghz: f64,
    gbw_rs_ghz: f64,
    margin: f64,
}

/// Two-node model of one row with the load.
fn two_node(row: &Row, settings: &Settings) -> TwoNode {
    TwoNode {
        gm: row.gm,
        r_out: row.r_out,
        r_in: row.r_in,
        cgs: row.cgs,
        cgd: row.cgd,
        cout: row.cout,
        cload: settings.cload,
    }
}

/// Lesser of two figures, where a figure that could not be found counts as the lesser.
pub fn lesser(first: f64, second: f64) -> f64 {
    if first.is_nan() || second.is_nan() { f64::NAN } else { first.min(second) }
}

/// Words that place a failure on the driver's range; none at an ideal source.
fn at_rs(rs: f64) -> String {
    if rs > 0.0 { format!(" at Rs = {rs} ohm") } else { String::new() }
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
    let circuit = two_node(row, settings);
    let ends: &[f64] = if settings.rs_max > 0.0 { &[0.0, settings.rs_max] } else { &[0.0] };

    // The gain row holds at the corners only; a mismatch sample answers to T.
    let corner = !row.name.starts_with(SAMPLE_PREFIX);

    // thesis bounds, sections 3.1.3 and 3.1.4, with the driver in series with R1
    // Each bound moves one way as Rs grows, so holding both ends of 0 to Rs,max holds the whole range.
    let mut asymptote = f64::NEG_INFINITY;
    let (mut r2_min, mut r2_max) = (f64::NEG_INFINITY, f64::INFINITY);
    let mut window = (f64::NEG_INFINITY, f64::INFINITY);
    for &rs in ends {
        let r1_rs = r1 + rs;
        let at = at_rs(rs);
        let name = if rs > 0.0 { "R1 + Rs" } else { "R1" };
        if r1_rs <= pair.r1_min() {
            fail(&|| format!("{name} {r1_rs:.1} ohm is not above 1/gm = {:.1} ohm (3.57){at}", pair.r1_min()));
        }
        let least_gain = amp.a_dc_min(r1_rs).exact;
        if row.a_dc <= least_gain {
            fail(&|| format!("A_DC {:.3} is not above 1 + (G1 + Gin)/Gout = {least_gain:.3} (3.41){at}", row.a_dc));
        }
        let greatest_gain = amp.a_dc_max(r1_rs, r2).exact;
        if row.a_dc >= greatest_gain {
            fail(&|| format!("A_DC {:.3} is not under 1 + (R2 + Rout)(G1 + Gin) = {greatest_gain:.3} (3.42){at}", row.a_dc));
        }
        r2_min = r2_min.max(amp.r2_min(r1_rs));
        r2_max = r2_max.min(amp.r2_max(r1_rs));
        let (low, high) = search::window(&amp, r1_rs, settings.search.spread);
        window = (window.0.max(low), window.1.min(high));
        if r2 < low {
            fail(&|| {
                format!(
                    "R2 {r2:.1} ohm is under R2min/(1 - s) = {low:.1} ohm, (3.39) with {:.0} % spread{at}",
                    settings.search.spread * 100.0
                )
            });
        }
        if r2 > high {
            fail(&|| {
                format!(
                    "R2 {r2:.1} ohm is over R2max/(1 + s) = {high:.4e} ohm, (3.40) with {:.0} % spread{at}",
                    settings.search.spread * 100.0
                )
            });
        }
        let least_r2 = pair.r2_asymptote(r1_rs);
        asymptote = asymptote.max(least_r2);
        if r2 <= least_r2 {
            fail(&|| format!("R2 {r2:.1} ohm is not above the asymptote {least_r2:.1} ohm (3.58){at}"));
        }
    }

    // specification rows on the two-node model
    let t = circuit.loop_gain(r1, r2, 0.0);
    let t_rs = circuit.loop_gain(r1, r2, settings.rs_max);
    let t_high = limits.t_max - settings.t_margin;
    if t_rs.is_nan() || t_rs > t_high {
        fail(&|| format!("T {t_rs:.4}{} is over {t_high:.4}", at_rs(settings.rs_max)));
    }
    let gain_low = limits.gain_min_db + settings.gain_margin_db;
    let gbw_low = limits.gbw_min_ghz * (1.0 + settings.gbw_margin);
    let (h_dc, gain_db, gbw_ghz) = match circuit.response(r1, r2) {
        Ok(response) => {
            let gain_db = db(response.h_dc / row.a());
            if corner && (gain_db.is_nan() || gain_db < gain_low) {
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

    // GBW with the driver's resistance added to the gate node's
    let gbw_rs_ghz = if settings.rs_max > 0.0 {
        let at = at_rs(settings.rs_max);
        match circuit.response(r1 + settings.rs_max, r2) {
            Ok(response) => {
                let gbw_ghz = response.gbw * 1e-9;
                if gbw_ghz.is_nan() || gbw_ghz < gbw_low {
                    fail(&|| format!("GBW {gbw_ghz:.3} GHz{at} is under {gbw_low:.3} GHz"));
                }
                gbw_ghz
            }
            Err(e) => {
                fail(&|| format!("{}{at}", e.message));
                f64::NAN
            }
        }
    } else {
        gbw_ghz
    };

    // place of T inside its window
    let t_low = pair.loop_gain_for_ratio(10f64.powf(gain_low / 20.0), pair.rho(r1, r2));
    let margin = if corner { (t_high - t_rs).min(t - t_low) } else { t_high - t_rs };
    let margin = if margin.is_nan() { f64::NEG_INFINITY } else { margin };

    Assessed { asymptote, r2_min, r2_max, window, t, t_rs, t_low, h_dc, gain_db, gbw_ghz, gbw_rs_ghz, margin }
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
        t_low: found.t_low,
        h_dc: found.h_dc,
        gain_db: found.gain_db,
        gbw_ghz: found.gbw_ghz,
        gbw_rs_ghz: found.gbw_rs_ghz,
        offset_factor: pair.offset_factor(r1, r2),
        gbp_ratio: pair.gbp_ratio(r1, r2),
        log_sensitivities: search::log_sensitivities(&amp, r1, r2),
        a_window: (a_low, a_high),
        margin: found.margin,
        failures,
    }
}

/// Rows whose names begin so are mismatch samples at tt; every other row is a corner.
pub const SAMPLE_PREFIX: &str = "tt_sample_";

/// Greater of two figures, where a figure that could not be found counts as the greater.
fn greater(first: f64, second: f64) -> f64 {
    if first.is_nan() || second.is_nan() { f64::NAN } else { first.max(second) }
}

/// Step of R2 in strips that the finest group allows; whole even counts step by two strips.
pub fn finest_step(settings: &Settings) -> f64 {
    if settings.finest == 1 { 2.0 } else { 1.0 / settings.finest as f64 }
}

/// T at the row named tt from an ideal source, and half its change for one finest step of R2.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Nominal {
    t_tt: f64,
    rounding: f64,
}

fn nominal(rows: &[Row], choice: Choice, settings: &Settings) -> Option<Nominal> {
    let row = rows.iter().find(|r| r.name == "tt")?;
    let circuit = two_node(row, settings);
    let r1 = choice.r1_strips.value() * row.r_unit;
    let r2 = choice.r2_strips.value() * row.r_unit;
    let t_tt = circuit.loop_gain(r1, r2, 0.0);

    // take the larger of the steps up and down, the step down only while R2 stays above zero
    let step = finest_step(settings) * row.r_unit;
    let up = (circuit.loop_gain(r1, r2 + step, 0.0) - t_tt).abs();
    let down = if r2 > step { (circuit.loop_gain(r1, r2 - step, 0.0) - t_tt).abs() } else { 0.0 };
    Some(Nominal { t_tt, rounding: 0.5 * greater(up, down) })
}

/// Greatest figure over the rows seen so far and the index of its row; once not a number, it stays so.
#[derive(Clone, Copy, Debug)]
struct Greatest {
    value: f64,
    index: usize,
}

impl Greatest {
    fn new() -> Greatest {
        Greatest { value: f64::NEG_INFINITY, index: 0 }
    }

    fn raise(&mut self, value: f64, index: usize) {
        if self.value.is_nan() {
            return;
        }
        if value.is_nan() || value > self.value {
            *self = Greatest { value, index };
        }
    }
}

/// Running figures of the T budget over the rows seen so far.
#[derive(Clone, Copy, Debug)]
struct Tally {
    /// greatest T of a corner row, from an ideal source
    corners: Greatest,
    /// greatest T of a sample row, from an ideal source
    samples: Greatest,
    /// greatest rise of T from Rs = 0 to Rs,max
    rs: Greatest,
    /// greatest T that a corner row needs for the gain row, less its T
    need: Greatest,
    /// samples, their mean T and summed squares, by Welford's update
    count: usize,
    mean: f64,
    squares: f64,
}

impl Tally {
    fn new() -> Tally {
        Tally {
            corners: Greatest::new(),
            samples: Greatest::new(),
            rs: Greatest::new(),
            need: Greatest::new(),
            count: 0,
            mean: 0.0,
            squares: 0.0,
        }
    }

    fn add(&mut self, index: usize, name: &str, t: f64, t_rs: f64, t_low: f64) {
        if name.starts_with(SAMPLE_PREFIX) {
            self.samples.raise(t, index);
            self.count += 1;
            let step = t - self.mean;
            self.mean += step / self.count as f64;
            self.squares += step * (t - self.mean);
        } else {
            self.corners.raise(t, index);
            self.need.raise(t_low - t, index);
        }
        self.rs.raise(t_rs - t, index);
    }

    /// Standard deviation of T over the samples, with n - 1; none under two samples.
    fn sigma(&self) -> Option<f64> {
        (self.count >= 2).then(|| (self.squares / (self.count - 1) as f64).sqrt())
    }

    /// Samples term: the worst sample over t_tt, or k·σ where that is greater and asked for.
    fn samples_term(&self, t_tt: f64, settings: &Settings, with_sigma: bool) -> f64 {
        let worst = self.samples.value - t_tt;
        match self.sigma() {
            Some(sigma) if with_sigma && settings.sample_sigmas > 0.0 => greater(worst, settings.sample_sigmas * sigma),
            _ => worst,
        }
    }

    /// Ceiling and floor of T at tt; without σ it is a band that further rows can only narrow.
    fn band(&self, nominal: Nominal, settings: &Settings, limits: &Limits, with_sigma: bool) -> (f64, f64) {
        let t_tt = nominal.t_tt;
        let spread = greater(self.corners.value - t_tt, self.samples_term(t_tt, settings, with_sigma));
        let ceiling = limits.t_max
            - settings.t_margin
            - spread
            - self.rs.value
            - nominal.rounding
            - settings.extraction_shift;
        // The layout moves T by the extraction shift, both against the T rows and the gain row.
        (ceiling, t_tt + self.need.value - settings.extraction_shift)
    }

    /// Failures and margin of the band so far, which the finished budget can only match or worsen.
    fn bound(&self, nominal: Option<Nominal>, settings: &Settings, limits: &Limits) -> (usize, f64) {
        match nominal {
            Some(nominal) => {
                let (ceiling, floor) = self.band(nominal, settings, limits, false);
                let placed = place(nominal.t_tt, ceiling, floor);
                (usize::from(placed.over) + usize::from(placed.under), placed.margin)
            }
            None => (0, f64::INFINITY),
        }
    }
}

/// Place of T at tt against its band.
struct Placed {
    over: bool,
    under: bool,
    /// distance inside the band; negative outside
    margin: f64,
}

/// Place T at tt in its band; a figure that could not be found fails both edges.
fn place(t_tt: f64, ceiling: f64, floor: f64) -> Placed {
    let unfound = t_tt.is_nan() || ceiling.is_nan() || floor.is_nan();
    let margin = (ceiling - t_tt).min(t_tt - floor);
    Placed {
        over: unfound || t_tt > ceiling,
        under: unfound || t_tt < floor,
        margin: if unfound { f64::NEG_INFINITY } else { margin },
    }
}

/// T budget of one choice: where T at tt may sit so that every term fits under the T row and every row
/// keeps its gain.
#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub t_tt: f64,
    /// greatest T over the corner rows, less t_tt
    pub corners: f64,
    pub corners_row: String,
    /// none without sample rows
    pub samples: Option<f64>,
    pub samples_row: Option<String>,
    pub sample_rows: usize,
    /// none under two samples
    pub sample_sigma: Option<f64>,
    pub sample_sigmas: f64,
    /// greatest rise of T from Rs = 0 to Rs,max
    pub rs: f64,
    pub rs_row: String,
    pub rounding: f64,
    /// finest step of R2, strips
    pub rounding_step: f64,
    pub extraction: f64,
    pub ceiling: f64,
    pub floor: f64,
    /// row that sets the floor
    pub floor_row: String,
    pub failures: Vec<String>,
}

impl Budget {
    /// Distance of t_tt inside [floor, ceiling]; negative outside.
    pub fn margin(&self) -> f64 {
        place(self.t_tt, self.ceiling, self.floor).margin
    }

    /// One line per term, with the row that sets it.
    pub fn lines(&self, settings: &Settings, limits: &Limits) -> Vec<String> {
        let mut lines = vec![
            format!("t_tt = {:.4}, T at tt from an ideal source", self.t_tt),
            format!("corners = {:.4}, greatest T over the corner rows less t_tt, at {}", self.corners, self.corners_row),
        ];
        match (self.samples, &self.samples_row) {
            (Some(samples), Some(row)) => {
                let sigma = match self.sample_sigma {
                    Some(sigma) => format!("k·σ = {} × {sigma:.4}", self.sample_sigmas),
                    None => "σ needs two samples".to_string(),
                };
                lines.push(format!(
                    "samples = {samples:.4}, the greater of the worst of {} samples less t_tt, at {row}, and {sigma}",
                    self.sample_rows
                ));
            }
            _ => lines.push(format!("samples: no {SAMPLE_PREFIX} rows, so the corners alone set the spread")),
        }
        if settings.rs_max > 0.0 {
            lines.push(format!("rs = {:.4}, greatest rise of T from Rs = 0 to {} ohm, at {}", self.rs, settings.rs_max, self.rs_row));
        } else {
            lines.push(format!("rs = {:.4}, as Rs,max is 0", self.rs));
        }
        lines.push(format!("rounding = {:.4}, half the change of T at tt for a step of R2 of {} strips", self.rounding, self.rounding_step));
        lines.push(format!("extraction = {:.4}, allowance for the layout", self.extraction));
        lines.push(format!(
            "ceiling = {} - {} - {:.4} - {:.4} - {:.4} - {:.4} = {:.4}",
            limits.t_max,
            settings.t_margin,
            greater(self.corners, self.samples.unwrap_or(f64::NEG_INFINITY)),
            self.rs,
            self.rounding,
            self.extraction,
            self.ceiling
        ));
        lines.push(format!("floor = {:.4}, T at tt that keeps the gain row at {}", self.floor, self.floor_row));
        lines
    }
}

/// Finish the budget over every row; it cannot be placed without a row named tt.
fn settle(rows: &[Row], tally: &Tally, nominal: Option<Nominal>, settings: &Settings, limits: &Limits) -> Result<Budget, String> {
    let nominal = nominal.ok_or_else(|| "no row named tt, so T at tt cannot be placed from its budget".to_string())?;
    let t_tt = nominal.t_tt;
    let (ceiling, floor) = tally.band(nominal, settings, limits, true);
    let name = |greatest: &Greatest| rows[greatest.index].name.clone();
    let has_samples = tally.count > 0;

    // place T at tt inside its band
    let placed = place(t_tt, ceiling, floor);
    let mut failures = Vec::new();
    if placed.over {
        failures.push(format!("T at tt {t_tt:.4} is over the budget's ceiling {ceiling:.4}"));
    }
    if placed.under {
        failures.push(format!("T at tt {t_tt:.4} is under the budget's floor {floor:.4}"));
    }
    if settings.sample_sigmas > 0.0 && tally.sigma().is_none() {
        failures.push(format!(
            "k·σ with k = {} needs two or more {SAMPLE_PREFIX} rows, and there are {}",
            settings.sample_sigmas, tally.count
        ));
    }

    Ok(Budget {
        t_tt,
        corners: tally.corners.value - t_tt,
        corners_row: name(&tally.corners),
        samples: has_samples.then(|| tally.samples_term(t_tt, settings, true)),
        samples_row: has_samples.then(|| name(&tally.samples)),
        sample_rows: tally.count,
        sample_sigma: tally.sigma(),
        sample_sigmas: settings.sample_sigmas,
        rs: tally.rs.value,
        rs_row: name(&tally.rs),
        rounding: nominal.rounding,
        rounding_step: finest_step(settings),
        extraction: settings.extraction_shift,
        ceiling,
        floor,
        floor_row: name(&tally.need),
        failures,
    })
}

/// One choice judged at every row and against its T budget.
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub choice: Choice,
    pub rows: Vec<RowFigures>,
    pub budget: Result<Budget, String>,
}

impl Judged {
    pub fn failures(&self) -> usize {
        self.rows.iter().map(|r| r.failures.len()).sum::<usize>() + self.budget_failures().len()
    }

    /// Failures of the budget, or why it could not be placed.
    pub fn budget_failures(&self) -> Vec<String> {
        match &self.budget {
            Ok(budget) => budget.failures.clone(),
            Err(why) => vec![why.clone()],
        }
    }

    /// Least T margin over the rows and the budget.
    pub fn margin(&self) -> f64 {
        let band = match &self.budget {
            Ok(budget) => budget.margin(),
            Err(_) => f64::NEG_INFINITY,
        };
        self.rows.iter().map(|r| r.margin).fold(band, f64::min)
    }

    /// Least GBW over the rows, from an ideal source and at Rs,max.
    pub fn gbw_ghz(&self) -> f64 {
        let least = |held: f64, gbw: f64| if gbw.is_nan() { f64::NEG_INFINITY } else { held.min(gbw) };
        self.rows.iter().map(RowFigures::least_gbw_ghz).fold(f64::INFINITY, least)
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

/// Judge one choice at every row and against its T budget.
pub fn judge(rows: &[Row], choice: Choice, settings: &Settings, limits: &Limits) -> Judged {
    let figures: Vec<RowFigures> = rows.iter().map(|row| evaluate(row, choice, settings, limits)).collect();
    let mut tally = Tally::new();
    for (index, row) in figures.iter().enumerate() {
        tally.add(index, &row.name, row.t, row.t_rs, row.t_low);
    }
    let budget = settle(rows, &tally, nominal(rows, choice, settings), settings, limits);
    Judged { choice, rows: figures, budget }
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

/// Figures that rank a choice: failures over the rows and the budget, least T margin and least GBW.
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
    let nominal = nominal(rows, choice, settings);
    let mut tally = Tally::new();
    let mut failures = 0;
    let mut margin = f64::INFINITY;
    let mut gbw_ghz = f64::INFINITY;
    for (index, row) in rows.iter().enumerate() {
        let r1 = choice.r1_strips.value() * row.r_unit;
        let r2 = choice.r2_strips.value() * row.r_unit;
        let found = assess(row, r1, r2, settings, limits, &mut |_| failures += 1);
        margin = margin.min(found.margin);
        let least = lesser(found.gbw_ghz, found.gbw_rs_ghz);
        gbw_ghz = if least.is_nan() { f64::NEG_INFINITY } else { gbw_ghz.min(least) };
        tally.add(index, &row.name, found.t, found.t_rs, found.t_low);

        // stop once failures can only grow and the margin only shrink past the held choice
        // The band of T at tt only narrows as rows are added, so the band so far counts too.
        if let Some(held) = held {
            let (outside, inside) = tally.bound(nominal, settings, limits);
            let (failures, margin) = (failures + outside, margin.min(inside));
            if failures > held.failures || (failures >= held.failures && margin < held.margin - 1e-12) {
                return None;
            }
        }
    }
    match settle(rows, &tally, nominal, settings, limits) {
        Ok(budget) => {
            failures += budget.failures.len();
            margin = margin.min(budget.margin());
        }
        Err(_) => {
            failures += 1;
            margin = f64::NEG_INFINITY;
        }
    }
    let rank = Rank { failures, margin, gbw_ghz };
    if held.is_none_or(|held| rank.beats(held)) { Some(rank) } else { None }
}

/// Try every candidate R1 and R2; the best holds every row and its T budget, with T furthest inside both.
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
    let gbw = judged.worst(RowFigures::least_gbw_ghz, false);
    let low = judged.rows.iter().map(|r| nominal(r, r.window.0)).fold(0.0, f64::max);
    let high = judged.rows.iter().map(|r| nominal(r, r.window.1)).fold(f64::INFINITY, f64::min);
    let _ = writeln!(text, "asymptote_r2_ohm = {:.3}", nominal(asymptote, asymptote.asymptote));
    let _ = writeln!(text, "asymptote_row = \"{}\"", asymptote.name);
    let _ = writeln!(text, "window_r2_ohm = [{low:.3}, {high:.4e}]");
    let _ = writeln!(text, "worst_t = {{ row = \"{}\", value = {:.4} }}", t.name, t.t_rs);
    let _ = writeln!(text, "worst_gain_db = {{ row = \"{}\", value = {:.3} }}", gain.name, gain.gain_db);
    let _ = writeln!(text, "worst_gbw_ghz = {{ row = \"{}\", value = {:.3} }}", gbw.name, gbw.least_gbw_ghz());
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

    // T budget, placed from the row named tt
    if let Ok(budget) = &judged.budget {
        let _ = writeln!(text);
        let _ = writeln!(text, "[budget]");
        let _ = writeln!(text, "t_tt = {:.4}", budget.t_tt);
        let _ = writeln!(text, "corners = {:.4}", budget.corners);
        let _ = writeln!(text, "corners_row = \"{}\"", budget.corners_row);
        let _ = writeln!(text, "sample_rows = {}", budget.sample_rows);
        if let (Some(samples), Some(row)) = (budget.samples, &budget.samples_row) {
            let _ = writeln!(text, "samples = {samples:.4}");
            let _ = writeln!(text, "samples_row = \"{row}\"");
        }
        let _ = writeln!(text, "sample_sigmas = {}", budget.sample_sigmas);
        if let Some(sigma) = budget.sample_sigma {
            let _ = writeln!(text, "sample_sigma = {sigma:.4}");
        }
        let _ = writeln!(text, "rs = {:.4}", budget.rs);
        let _ = writeln!(text, "rs_row = \"{}\"", budget.rs_row);
        let _ = writeln!(text, "rounding = {:.4}", budget.rounding);
        let _ = writeln!(text, "rounding_step_strips = {}", budget.rounding_step);
        let _ = writeln!(text, "extraction = {}", budget.extraction);
        let _ = writeln!(text, "ceiling = {:.4}", budget.ceiling);
        let _ = writeln!(text, "floor = {:.4}", budget.floor);
        let _ = writeln!(text, "floor_row = \"{}\"", budget.floor_row);
    }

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
        if settings.rs_max > 0.0 {
            let _ = writeln!(text, "gbw_rs_max_ghz = {:.3}", row.gbw_rs_ghz);
        }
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
