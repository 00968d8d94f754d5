//! Positive-feedback design method

pub mod amplifier;
pub mod chooser;
pub mod core;
pub mod feedback;
pub mod pair;
pub mod search;
pub mod strips;
pub mod two_node;

use crate::Error;

/// Refuse a value that is not a finite number above zero.
pub fn positive(name: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(Error::new(format!("{name} must be a finite number above zero, not {value}")))
    }
}

/// Refuse a value that is not a finite number of zero or more.
pub fn non_negative(name: &str, value: f64) -> Result<f64, Error> {
    if value.is_finite() && value >= 0.0 {
        Ok(value)
    } else {
        Err(Error::new(format!("{name} must be a finite number of zero or more, not {value}")))
    }
}

/// Parallel combination of two resistances.
pub fn parallel(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

/// Ratio in decibels.
pub fn db(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}
