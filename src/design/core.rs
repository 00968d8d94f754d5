//! Characterised core rows

use std::path::Path;

use super::amplifier::Amplifier;
use super::{positive, Error};

/// Columns of core.csv, in order.
pub const COLUMNS: [&str; 10] =
    ["name", "a_dc", "r_in_ohm", "r_out_ohm", "gm_ms", "rl_ohm", "r_unit_ohm", "cgs_ff", "cgd_ff", "cout_ff"];

/// Greatest disagreement between A_DC and gm·R_out before a row is refused.
pub const GAIN_TOLERANCE: f64 = 0.02;

/// Capacitances outside this range, in fF, are taken for a wrong unit.
pub const CAPACITANCE_FF: (f64, f64) = (0.01, 1e5);

/// One corner or mismatch sample of the open core.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub a_dc: f64,
    pub r_in: f64,
    pub r_out: f64,
    /// S
    pub gm: f64,
    pub rl: f64,
    /// one resistor strip at this row, ohm
    pub r_unit: f64,
    /// F
    pub cgs: f64,
    pub cgd: f64,
    pub cout: f64,
}

impl Row {
    /// Voltage-amplifier view of the row.
    pub fn amplifier(&self) -> Amplifier {
        Amplifier { a_dc: self.a_dc, r_in: self.r_in, r_out: self.r_out }
    }

    /// Open-core gain a = gm·R_out.
    pub fn a(&self) -> f64 {
        self.gm * self.r_out
    }

    fn check(&self) -> Result<(), Error> {
        if !(self.a_dc.is_finite() && self.a_dc > 1.0) {
            return Err(Error::new(format!("A_DC must be above 1, not {}", self.a_dc)));
        }
        positive("r_in_ohm", self.r_in)?;
        positive("r_out_ohm", self.r_out)?;
        positive("gm_ms", self.gm)?;
        positive("rl_ohm", self.rl)?;
        positive("r_unit_ohm", self.r_unit)?;
        for (column, farad) in [("cgs_ff", self.cgs), ("cgd_ff", self.cgd), ("cout_ff", self.cout)] {
            let ff = farad * 1e15;
            if !(CAPACITANCE_FF.0..=CAPACITANCE_FF.1).contains(&ff) {
                return Err(Error::new(format!(
                    "{column} = {ff:.6e} fF lies outside {} to {} fF; the column is in fF",
                    CAPACITANCE_FF.0, CAPACITANCE_FF.1
                )));
            }
        }

        // catch swapped or mis-scaled columns
        if self.r_out > self.rl * (1.0 + 1e-6) {
            return Err(Error::new(format!(
                "R_out = {} ohm exceeds RL = {} ohm, but the pair's output resistance can only lower it",
                self.r_out, self.rl
            )));
        }
        let a = self.a();
        if (self.a_dc - a).abs() > GAIN_TOLERANCE * a {
            return Err(Error::new(format!(
                "A_DC = {} disagrees with gm·R_out = {a:.4} by more than {:.0} %",
                self.a_dc,
                GAIN_TOLERANCE * 100.0
            )));
        }
        Ok(())
    }
}

/// Parse core.csv: a header line, then one row per corner or sample; '#' starts a comment line.
pub fn parse(text: &str, origin: &str) -> Result<Vec<Row>, Error> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(i, line)| (i + 1, line.trim()))
        .filter(|(_, line)| !line.is_empty() && !line.starts_with('#'));
    let Some((header_line, header)) = lines.next() else {
        return Err(Error::new(format!("{origin}: no header and no rows")));
    };

    // map each column to its place in the header
    let names: Vec<&str> = header.split(',').map(str::trim).collect();
    let mut places = [0usize; COLUMNS.len()];
    for (k, column) in COLUMNS.iter().enumerate() {
        let found: Vec<usize> = names.iter().enumerate().filter(|(_, n)| *n == column).map(|(i, _)| i).collect();
        match found.as_slice() {
            [one] => places[k] = *one,
            [] => return Err(Error::new(format!("{origin}:{header_line}: missing column {column}"))),
            _ => return Err(Error::new(format!("{origin}:{header_line}: column {column} appears twice"))),
        }
    }
    if let Some(extra) = names.iter().find(|n| !COLUMNS.contains(n)) {
        return Err(Error::new(format!("{origin}:{header_line}: unknown column '{extra}'")));
    }

    let mut rows: Vec<Row> = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != names.len() {
            return Err(Error::new(format!(
                "{origin}:{number}: {} fields where the header has {}",
                fields.len(),
                names.len()
            )));
        }
        let value = |k: usize| -> Result<f64, Error> {
            let text = fields[places[k]];
            text.parse::<f64>()
                .map_err(|_| Error::new(format!("{origin}:{number}: {} is not a number: '{text}'", COLUMNS[k])))
        };
        let name = fields[places[0]].to_string();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || "_.-".contains(c)) {
            return Err(Error::new(format!(
                "{origin}:{number}: row name '{name}' must be letters, digits, '_', '.' or '-'"
            )));
        }
        if rows.iter().any(|r| r.name == name) {
            return Err(Error::new(format!("{origin}:{number}: row {name} appears twice")));
        }
        let row = Row {
            name,
            a_dc: value(1)?,
            r_in: value(2)?,
            r_out: value(3)?,
            gm: value(4)? * 1e-3,
            rl: value(5)?,
            r_unit: value(6)?,
            cgs: value(7)? * 1e-15,
            cgd: value(8)? * 1e-15,
            cout: value(9)? * 1e-15,
        };
        row.check().map_err(|e| Error::new(format!("{origin}:{number}: row {}: {e}", row.name)))?;
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(Error::new(format!("{origin}: no rows under the header")));
    }
    Ok(rows)
}

/// Read and parse core.csv.
pub fn read(path: &Path) -> Result<Vec<Row>, Error> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("cannot read {origin}: {e}")))?;
    parse(&text, &origin)
}
