//! Resistor values in unit strips

use std::fmt;

/// Strips in parallel in one group, from coarse to fine.
pub const WIDTHS: [u64; 3] = [2, 4, 8];

/// Most strips a value may hold, far beyond any array, so that eighths stay exact.
const MOST: f64 = 1e6;

/// Slack on a value read as a float before it counts as a whole number of strips or of group steps.
const SLACK: f64 = 1e-9;

/// A resistance in unit strips, held in eighths so that values compare exactly.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Strips {
    eighths: u64,
}

/// How the strips of one resistor are joined: a run in series, then groups in series, each of `width` strips in parallel.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Split {
    /// Strips of the series run, the middle one included.
    pub series: u64,
    /// The run has an odd strip in the middle slot of the array.
    pub middle: bool,
    pub groups: u64,
    /// Strips in parallel in each group; 0 without groups.
    pub width: u64,
}

impl Split {
    /// Strips that the resistor takes in the array.
    pub fn used(&self) -> u64 {
        self.series + self.groups * self.width
    }

    /// Links of its chain from end to end: each series strip and each group.
    pub fn links(&self) -> u64 {
        self.series + self.groups
    }
}

impl Strips {
    pub fn whole(count: u64) -> Strips {
        Strips { eighths: 8 * count }
    }

    pub fn from_eighths(eighths: u64) -> Strips {
        Strips { eighths }
    }

    pub fn eighths(self) -> u64 {
        self.eighths
    }

    /// Resistance over one strip's.
    pub fn value(self) -> f64 {
        self.eighths as f64 / 8.0
    }

    pub fn is_whole(self) -> bool {
        self.eighths % 8 == 0
    }

    /// Read a value in strips; the refusal says why and names the nearest values that can be built.
    pub fn from_value(value: f64) -> Result<Strips, String> {
        if !value.is_finite() {
            return Err("is not a number".to_string());
        }
        if value <= 0.0 {
            return Err("is not above zero; the least value is 0.125, one group of 8 strips in parallel".to_string());
        }
        if value > MOST {
            return Err(format!("is over {MOST} strips"));
        }

        // take the coarsest step that the value is a whole number of
        for step in [1, 2, 4, 8] {
            let scaled = value * step as f64;
            if (scaled - scaled.round()).abs() <= SLACK {
                return Ok(Strips { eighths: scaled.round() as u64 * (8 / step) });
            }
        }
        let below = (value * 8.0).floor() as u64;
        let names: Vec<String> = [below, below + 1]
            .iter()
            .filter(|&&eighths| eighths > 0)
            .map(|&eighths| Strips::from_eighths(eighths).to_string())
            .collect();
        Err(format!(
            "is not made of whole strips and groups of 2, 4 or 8 strips in parallel; the nearest values that are: {}",
            names.join(" and ")
        ))
    }

    /// Split into strips; `middle` lets an odd whole count put its odd strip in the middle slot.
    pub fn split(self, middle: bool) -> Split {
        let whole = self.eighths / 8;
        if self.is_whole() && (whole % 2 == 0 || middle) {
            return Split { series: whole, middle: whole % 2 == 1, groups: 0, width: 0 };
        }

        // keep the largest even run, and make the rest of the fewest and widest groups
        let series = whole - whole % 2;
        let rest = self.eighths - 8 * series;
        let width = WIDTHS.into_iter().find(|k| rest * k % 8 == 0).expect("eighths split into groups of 8");
        Split { series, middle: false, groups: rest * width / 8, width }
    }
}

/// A whole count as an integer, a fraction as a decimal (4.5, 12.125), so the text reads back as TOML.
impl fmt::Display for Strips {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.is_whole() {
            write!(f, "{}", self.eighths / 8)
        } else {
            write!(f, "{}", self.value())
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn split(value: f64, middle: bool) -> Split {
        Strips::from_value(value).unwrap().split(middle)
    }

    #[test]
    fn values_split_into_runs_and_groups() {
        eprintln!("strips: splits of the examples");
        assert_eq!(split(4.5, true), Split { series: 4, middle: false, groups: 1, width: 2 });
        assert_eq!(split(12.25, true), Split { series: 12, middle: false, groups: 1, width: 4 });
        assert_eq!(split(13.0, false), Split { series: 12, middle: false, groups: 2, width: 2 });
        assert_eq!(split(13.0, true), Split { series: 13, middle: true, groups: 0, width: 0 });
        assert_eq!(split(0.5, false), Split { series: 0, middle: false, groups: 1, width: 2 });
        assert_eq!(split(12.125, false), Split { series: 12, middle: false, groups: 1, width: 8 });
        assert_eq!(split(12.0, false), Split { series: 12, middle: false, groups: 0, width: 0 });
        assert_eq!(split(1.875, false), Split { series: 0, middle: false, groups: 15, width: 8 });
        assert_eq!(split(12.25, false).used(), 16);
        assert_eq!(split(13.0, false).links(), 14);
    }

    #[test]
    fn values_read_within_the_slack() {
        eprintln!("strips: values next to a step");
        // the slack applies to the value times the group width, so 12.25 has 1e-9/4 on each side
        assert_eq!(Strips::from_value(12.25 + 0.2e-9).unwrap(), Strips::from_eighths(98));
        let message = Strips::from_value(12.25 + 0.3e-9).unwrap_err();
        assert!(message.contains("the nearest values that are: 12.25 and 12.375"), "{message}");
        assert_eq!(Strips::from_value(12.0 - 0.9e-9).unwrap(), Strips::whole(12));
        assert!(Strips::from_value(12.0 - 1.1e-9).is_err());
        let message = Strips::from_value(12.3).unwrap_err();
        assert!(message.contains("12.25 and 12.375"), "{message}");
        let message = Strips::from_value(0.1).unwrap_err();
        assert!(message.ends_with("that are: 0.125"), "{message}");
        assert!(Strips::from_value(0.0).unwrap_err().contains("not above zero"));
        assert!(Strips::from_value(-2.0).unwrap_err().contains("not above zero"));
        assert!(Strips::from_value(f64::NAN).unwrap_err().contains("not a number"));
        assert!(Strips::from_value(1e6 + 1.0).unwrap_err().contains("is over 1000000 strips"));
        assert_eq!(Strips::from_value(1e6).unwrap(), Strips::whole(1_000_000));
    }

    #[test]
    fn values_print_as_toml() {
        eprintln!("strips: text of whole and fractional values");
        let text: Vec<String> = [4.5, 12.25, 13.0, 0.5, 12.125, 12.0].iter().map(|&v| Strips::from_value(v).unwrap().to_string()).collect();
        assert_eq!(text, ["4.5", "12.25", "13", "0.5", "12.125", "12"]);
    }
}
