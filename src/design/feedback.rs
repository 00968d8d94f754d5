//! Reading the chosen R1 and R2

use std::path::Path;

use crate::Error;
use super::strips::Strips;

/// Keys of the file that a resistor array can take its strip counts from.
pub const STRIP_KEYS: [&str; 2] = ["r1_strips", "r2_strips"];

/// R1 and R2 as `tuspa design` wrote them, after the checks.
#[derive(Clone, Debug, PartialEq)]
pub struct Feedback {
    pub origin: String,
    pub kit: String,
    pub unit_ohm: f64,
    pub r1_strips: Strips,
    pub r2_strips: Strips,
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    pub asymptote_r2_ohm: f64,
    pub window_r2_ohm: (f64, f64),
}

impl Feedback {
    /// Value under one of the strip keys.
    pub fn strips(&self, key: &str) -> Option<Strips> {
        match key {
            "r1_strips" => Some(self.r1_strips),
            "r2_strips" => Some(self.r2_strips),
            _ => None,
        }
    }
}

fn number(value: &toml::Value) -> Option<f64> {
    value.as_float().or_else(|| value.as_integer().map(|i| i as f64)).filter(|x| x.is_finite())
}

/// Parse the file and refuse a choice that this build's kit or R2's window does not allow.
pub fn parse(text: &str, origin: &str, kit: &str) -> Result<Feedback, Error> {
    let refuse = |message: String| Error::new(format!("{origin}: {message}"));
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| refuse(e.to_string().trim().to_string()))?;
    let get = |key: &str| table.get(key).ok_or_else(|| refuse(format!("no key {key}")));
    let ohm = |key: &str| -> Result<f64, Error> {
        let value = get(key)?;
        number(value).ok_or_else(|| refuse(format!("{key} = {value} is not a number")))
    };

    // kit of the choice
    let written = get("kit")?;
    let written = written.as_str().ok_or_else(|| refuse(format!("kit = {written} is not a name")))?;
    if written != kit {
        return Err(refuse(format!("kit is '{written}', but this build is for {kit}")));
    }

    // strips that a keyed resistor can be built of
    let strips = |key: &str| -> Result<Strips, Error> {
        let value = get(key)?;
        let number = number(value).ok_or_else(|| refuse(format!("{key} = {value} is not a number")))?;
        Strips::from_value(number).map_err(|why| refuse(format!("{key} = {value} {why}")))
    };
    let (r1_strips, r2_strips) = (strips("r1_strips")?, strips("r2_strips")?);

    // strips used, where the file gives them, against the split
    for (key, strips) in [("r1_strips_used", r1_strips), ("r2_strips_used", r2_strips)] {
        if let Some(value) = table.get(key) {
            let used = strips.split(false).used();
            if value.as_integer() != Some(used as i64) {
                return Err(refuse(format!("{key} = {value}, but {strips} strips are built of {used}")));
            }
        }
    }

    // ohms against strips, each written to 0.001 ohm
    let unit_ohm = ohm("unit_ohm")?;
    if unit_ohm <= 0.0 {
        return Err(refuse(format!("unit_ohm = {unit_ohm} is not above zero")));
    }
    let (r1_ohm, r2_ohm) = (ohm("r1_ohm")?, ohm("r2_ohm")?);
    for (name, strips, value) in [("r1", r1_strips, r1_ohm), ("r2", r2_strips, r2_ohm)] {
        let count = strips.value();
        let product = count * unit_ohm;

        // allow the rounding of unit_ohm in every strip and of the total once
        let allowed = 0.0005 * (count + 1.0) * (1.0 + 1e-9);
        if (value - product).abs() > allowed {
            return Err(refuse(format!(
                "{name}_ohm = {value} disagrees with {name}_strips × unit_ohm = {strips} × {unit_ohm} = {product} ohm"
            )));
        }
    }

    // R2 inside its window and above the asymptote
    let window = get("window_r2_ohm")?;
    let edges = window.as_array().filter(|a| a.len() == 2).map(|a| (number(&a[0]), number(&a[1])));
    let (low, high) = match edges {
        Some((Some(low), Some(high))) if low <= high => (low, high),
        _ => return Err(refuse(format!("window_r2_ohm = {window} is not two numbers, low then high"))),
    };
    if r2_ohm < low {
        return Err(refuse(format!("r2_ohm = {r2_ohm} is under the lower edge {low} of window_r2_ohm")));
    }
    if r2_ohm > high {
        return Err(refuse(format!("r2_ohm = {r2_ohm} is over the upper edge {high} of window_r2_ohm")));
    }
    let asymptote_r2_ohm = ohm("asymptote_r2_ohm")?;
    if r2_ohm <= asymptote_r2_ohm {
        return Err(refuse(format!("r2_ohm = {r2_ohm} is not above asymptote_r2_ohm = {asymptote_r2_ohm}")));
    }

    Ok(Feedback {
        origin: origin.to_string(),
        kit: written.to_string(),
        unit_ohm,
        r1_strips,
        r2_strips,
        r1_ohm,
        r2_ohm,
        asymptote_r2_ohm,
        window_r2_ohm: (low, high),
    })
}

/// Read the file at a path relative to where tuspa runs.
pub fn read(path: &Path, kit: &str) -> Result<Feedback, Error> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("cannot read {origin}: {e}")))?;
    parse(&text, &origin, kit)
}
