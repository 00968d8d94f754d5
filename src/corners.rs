//! Corner grid

use std::fmt::{self, Write as _};
use std::path::Path;

use crate::Error;

/// Supplies and passive corners of one kit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct KitGrid {
    pub name: &'static str,
    /// Kit name that signoff and the limits file use.
    pub signoff_kit: &'static str,
    /// Low, nominal and high supply, V.
    pub supplies: [f64; 3],
    /// Resistor and capacitor corners of the low and the high side.
    pub low: &'static str,
    pub high: &'static str,
    pub built: bool,
}

pub const KITS: [KitGrid; 2] = [
    KitGrid { name: "sky130", signoff_kit: "sky130", supplies: [1.62, 1.8, 1.98], low: "low", high: "high", built: true },
    KitGrid { name: "sg13g2", signoff_kit: "ihp-sg13g2", supplies: [1.08, 1.2, 1.32], low: "bcs", high: "wcs", built: false },
];

/// Process corners in the order of the thesis's Table 4.4, with their codes of Table 4.1.
const PROCESSES: [(&str, &str); 5] = [("tt", "ab"), ("ss", "np"), ("ff", "NP"), ("sf", "nP"), ("fs", "Np")];

/// Temperatures of Table 4.2 (room, cold, hot), °C.
const TEMPERATURES: [(f64, &str); 3] = [(27.0, "c"), (0.0, "t"), (80.0, "T")];

/// Supply codes of Table 4.3 for the nominal, low and high supply.
const SUPPLY_CODES: [(usize, &str); 3] = [(1, "d"), (0, "v"), (2, "V")];

/// Keys of a corner that tuspa grid can match.
const CORNER_KEYS: [&str; 6] = ["name", "process", "vdd", "temp", "res", "cap"];

/// Look up a kit, and refuse one whose views are not built yet.
pub fn kit(name: &str) -> Result<&'static KitGrid, Error> {
    let Some(kit) = KITS.iter().find(|k| k.name == name) else {
        let known: Vec<&str> = KITS.iter().filter(|k| k.built).map(|k| k.name).collect();
        return Err(Error::new(format!("unknown kit '{name}' (known: {})", known.join(", "))));
    };
    if !kit.built {
        return Err(Error::new(format!(
            "the {} kit is not built yet (signoff/pending: tuspa:kit:{name}), so it has no corner grid",
            name.to_uppercase()
        )));
    }
    Ok(kit)
}

/// What a corner simulates, by which corners are matched.
#[derive(Clone, Debug, PartialEq)]
pub struct Conditions {
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: Option<String>,
    pub cap: Option<String>,
}

impl fmt::Display for Conditions {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}, {} V, {} C", self.process, self.vdd, self.temp)?;
        write!(f, ", res {}, cap {}", self.res.as_deref().unwrap_or("typical"), self.cap.as_deref().unwrap_or("typical"))
    }
}

/// Where a corner comes from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Origin {
    Grid,
    Crossing,
    Ci,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub conditions: Conditions,
    pub origin: Origin,
    /// Comment written above the entry.
    pub note: String,
}

/// Write a supply as it appears in a corner name (1.62 as 1v62).
fn supply_text(vdd: f64) -> String {
    let text = format!("{vdd}");
    match text.split_once('.') {
        Some((volts, fraction)) => format!("{volts}v{fraction}"),
        None => format!("{text}v0"),
    }
}

/// The thesis's 45 corners and the 32 crossings of process against passives.
pub fn grid(kit: &KitGrid) -> Vec<Corner> {
    let mut corners = Vec::new();

    // build the grid in the order of Table 4.4
    for (p, (process, process_code)) in PROCESSES.iter().enumerate() {
        let passive = match *process {
            "ss" => Some(kit.high),
            "ff" => Some(kit.low),
            _ => None,
        };
        for (t, (temp, temp_code)) in TEMPERATURES.iter().enumerate() {
            for (v, (supply, supply_code)) in SUPPLY_CODES.iter().enumerate() {
                let vdd = kit.supplies[*supply];

                // Build the code from Tables 4.1 to 4.3, because Table 4.4 misprints corners 31 and 32.
                let number = p * 9 + t * 3 + v + 1;
                corners.push(Corner {
                    name: format!("{process}_{}_{temp}c", supply_text(vdd)),
                    conditions: Conditions {
                        process: process.to_string(),
                        vdd,
                        temp: *temp,
                        res: passive.map(str::to_string),
                        cap: passive.map(str::to_string),
                    },
                    origin: Origin::Grid,
                    note: format!("{process_code}{temp_code}{supply_code}, corner {number}"),
                });
            }
        }
    }

    // cross each process with the passives it does not carry
    let crossings: [(&str, &[&str]); 5] = [
        ("ss", &[kit.low]),
        ("ff", &[kit.high]),
        ("tt", &[kit.low, kit.high]),
        ("sf", &[kit.low, kit.high]),
        ("fs", &[kit.low, kit.high]),
    ];
    for (process, passives) in crossings {
        for passive in passives {
            for vdd in [kit.supplies[0], kit.supplies[2]] {
                for temp in [0.0, 80.0] {
                    corners.push(Corner {
                        name: format!("{process}_{passive}_{}_{temp}c", supply_text(vdd)),
                        conditions: Conditions {
                            process: process.to_string(),
                            vdd,
                            temp,
                            res: Some(passive.to_string()),
                            cap: Some(passive.to_string()),
                        },
                        origin: Origin::Crossing,
                        note: "crossing".to_string(),
                    });
                }
            }
        }
    }
    corners
}

/// Read a number that TOML may give as an integer.
fn number(value: &toml::Value) -> Option<f64> {
    value.as_float().or_else(|| value.as_integer().map(|i| i as f64))
}

/// Read one `[[corner]]` entry.
fn parse_corner(value: &toml::Value, kit: &KitGrid, origin: &str, index: usize) -> Result<Corner, Error> {
    let at = format!("{origin}: corner {}", index + 1);
    let table = value.as_table().ok_or_else(|| Error::new(format!("{at} is not a table")))?;
    if let Some(key) = table.keys().find(|k| !CORNER_KEYS.contains(&k.as_str())) {
        return Err(Error::new(format!("{at} has the key '{key}', which tuspa grid cannot match (it knows {})", CORNER_KEYS.join(", "))));
    }
    let name = match table.get("name") {
        Some(v) => v.as_str().ok_or_else(|| Error::new(format!("{at}: name is not a string")))?.to_string(),
        None => return Err(Error::new(format!("{at} has no name"))),
    };

    // check every field
    let at = format!("{origin}: corner '{name}'");
    let text = |key: &str| -> Result<Option<String>, Error> {
        match table.get(key) {
            None => Ok(None),
            Some(v) => v.as_str().map(|s| Some(s.to_string())).ok_or_else(|| Error::new(format!("{at}: {key} is not a string"))),
        }
    };
    let value_of = |key: &str| -> Result<f64, Error> {
        let v = table.get(key).ok_or_else(|| Error::new(format!("{at} has no {key}")))?;
        number(v).ok_or_else(|| Error::new(format!("{at}: {key} is not a number")))
    };
    let process = text("process")?.ok_or_else(|| Error::new(format!("{at} has no process")))?;
    if !PROCESSES.iter().any(|(p, _)| *p == process) {
        return Err(Error::new(format!("{at}: process '{process}' is not one of tt, ss, ff, sf, fs")));
    }
    let vdd = value_of("vdd")?;
    let temp = value_of("temp")?;
    let res = text("res")?;
    let cap = text("cap")?;
    for passive in [&res, &cap].into_iter().flatten() {
        if passive != kit.low && passive != kit.high {
            return Err(Error::new(format!("{at}: passive corner '{passive}' is neither {} nor {}", kit.low, kit.high)));
        }
    }
    Ok(Corner { name, conditions: Conditions { process, vdd, temp, res, cap }, origin: Origin::Ci, note: String::new() })
}

fn read_table(path: &Path) -> Result<(toml::Table, String), Error> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("cannot read {origin}: {e}")))?;
    let table: toml::Table = text.parse().map_err(|e| Error::new(format!("{origin}: {e}")))?;
    Ok((table, origin))
}

fn corners_of(table: &toml::Table, kit: &KitGrid, origin: &str) -> Result<Vec<Corner>, Error> {
    let Some(entries) = table.get("corner") else {
        return Ok(Vec::new());
    };
    let entries = entries.as_array().ok_or_else(|| Error::new(format!("{origin}: corner is not a list of [[corner]] entries")))?;
    entries.iter().enumerate().map(|(i, v)| parse_corner(v, kit, origin, i)).collect()
}

/// Read the CI corners of the locked limits file, which must name the kit and hold at least one.
pub fn read_limits(path: &Path, kit: &KitGrid) -> Result<Vec<Corner>, Error> {
    let (table, origin) = read_table(path)?;
    if table.contains_key("include") {
        return Err(Error::new(format!("{origin}: tuspa grid does not follow include")));
    }
    match table.get("kit").and_then(|k| k.as_str()) {
        Some(name) if name == kit.signoff_kit => {}
        Some(name) => return Err(Error::new(format!("{origin}: kit '{name}' is not {}", kit.signoff_kit))),
        None => return Err(Error::new(format!("{origin}: no kit"))),
    }
    let corners = corners_of(&table, kit, &origin)?;
    if corners.is_empty() {
        return Err(Error::new(format!("{origin}: no [[corner]] entries")));
    }
    Ok(corners)
}

/// Read the project's added CI corners, a file of `[[corner]]` entries and comments only.
pub fn read_ci(path: &Path, kit: &KitGrid) -> Result<Vec<Corner>, Error> {
    let (table, origin) = read_table(path)?;
    if let Some(key) = table.keys().find(|k| k.as_str() != "corner") {
        return Err(Error::new(format!("{origin}: '{key}' does not belong in a CI corner file, which holds [[corner]] entries only")));
    }
    corners_of(&table, kit, &origin)
}

/// Corners to write, and the grid corners left out because they are CI corners.
#[derive(Clone, Debug, PartialEq)]
pub struct Selection {
    pub corners: Vec<Corner>,
    /// Grid or crossing name, and the CI corner that stands for it.
    pub left_out: Vec<(String, String)>,
}

impl Selection {
    pub fn count(&self, origin: Origin) -> usize {
        self.corners.iter().filter(|c| c.origin == origin).count()
    }
}

/// Remove every grid corner that a CI corner already runs, matched by conditions.
pub fn select(grid: Vec<Corner>, ci: &[Corner]) -> Result<Selection, Error> {
    // refuse CI corners that signoff would run twice
    for (i, first) in ci.iter().enumerate() {
        for second in &ci[i + 1..] {
            if first.name == second.name {
                return Err(Error::new(format!("CI corner '{}' is named twice", first.name)));
            }
            if first.conditions == second.conditions {
                return Err(Error::new(format!("CI corners '{}' and '{}' have the same conditions", first.name, second.name)));
            }
        }
    }

    // refuse a CI corner that takes a grid name for other conditions
    for corner in ci {
        if let Some(twin) = grid.iter().find(|g| g.name == corner.name && g.conditions != corner.conditions) {
            return Err(Error::new(format!(
                "CI corner '{}' has the name of a grid corner but other conditions ({} against {})",
                corner.name, corner.conditions, twin.conditions
            )));
        }
    }

    let mut selection = Selection { corners: Vec::new(), left_out: Vec::new() };
    for corner in grid {
        match ci.iter().find(|c| c.conditions == corner.conditions) {
            Some(standing) => selection.left_out.push((corner.name, standing.name.clone())),
            None => selection.corners.push(corner),
        }
    }
    Ok(selection)
}

/// Write the corner file, which signoff includes.
pub fn corner_file(made_by: &str, selection: &Selection) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Generated by {made_by}; rerun it rather than edit this file");
    let _ = writeln!(
        text,
        "# {} corners: {} of the thesis's grid of 45 and {} crossings",
        selection.corners.len(),
        selection.count(Origin::Grid),
        selection.count(Origin::Crossing)
    );
    let left_out: Vec<String> = selection.left_out.iter().map(|(grid, ci)| format!("{grid} ({ci})")).collect();
    let _ = writeln!(
        text,
        "# Left out as CI corners: {}",
        if left_out.is_empty() { "none".to_string() } else { left_out.join(", ") }
    );
    for corner in &selection.corners {
        let c = &corner.conditions;
        let _ = write!(text, "\n# {}\n[[corner]]\nname = \"{}\"\nprocess = \"{}\"\nvdd = {}\ntemp = {}\n", corner.note, corner.name, c.process, c.vdd, c.temp);
        if let Some(res) = &c.res {
            let _ = writeln!(text, "res = \"{res}\"");
        }
        if let Some(cap) = &c.cap {
            let _ = writeln!(text, "cap = \"{cap}\"");
        }
    }
    text
}
