//! Grid geometry

use crate::Error;

/// Length in nanometres.
pub type Nm = i64;

/// Axis-aligned rectangle, corners in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Nm {
        self.width() * self.height()
    }

    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the horizontal line y = axis.
    pub fn flip_y(&self, axis: Nm) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

/// Bounding box of a set of rectangles.
pub fn bounding_box<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
}

/// Round down to the grid.
pub fn floor_grid(value: Nm, grid: Nm) -> Nm {
    value.div_euclid(grid) * grid
}

/// Start of a run of `count` items of `size` at `pitch`, centred in [lo, hi] on the grid.
/// Returns None when not even one item fits.
pub fn centre_run(lo: Nm, hi: Nm, size: Nm, pitch: Nm, grid: Nm) -> Option<(Nm, usize)> {
    if hi - lo < size {
        return None;
    }
    let count = ((hi - lo - size) / pitch + 1) as usize;
    let span = size + (count as Nm - 1) * pitch;
    Some((lo + floor_grid((hi - lo - span) / 2, grid), count))
}

/// Convert a length in micrometres to nm, refusing values off the grid.
pub fn um_to_nm(value: f64, grid: Nm, what: &str) -> Result<Nm, Error> {
    if !value.is_finite() {
        return Err(Error::new(format!("{what} = {value} is not a number")));
    }
    let nm = value * 1000.0;
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || (rounded as Nm) % grid != 0 {
        return Err(Error::new(format!(
            "{what} = {value} um is off the {grid} nm grid"
        )));
    }
    Ok(rounded as Nm)
}

/// Print nm as micrometres without trailing zeros.
pub fn fmt_um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let v = value.abs();
    let whole = v / 1000;
    let frac = v % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_conversion() {
        assert_eq!(um_to_nm(0.42, 5, "w").unwrap(), 420);
        assert_eq!(um_to_nm(1.005, 5, "w").unwrap(), 1005);
        assert!(um_to_nm(0.421, 5, "w").is_err());
        assert!(um_to_nm(0.4225, 5, "w").is_err());
        assert!(um_to_nm(f64::NAN, 5, "w").is_err());
    }

    #[test]
    fn micrometre_text() {
        assert_eq!(fmt_um(420), "0.42");
        assert_eq!(fmt_um(2000), "2");
        assert_eq!(fmt_um(-1005), "-1.005");
    }

    #[test]
    fn centred_run_fits() {
        let (start, count) = centre_run(60, 1940, 170, 340, 5).unwrap();
        assert_eq!(count, 6);
        assert!(start >= 60 && start + 170 + 5 * 340 <= 1940);
        assert!(centre_run(0, 100, 170, 340, 5).is_none());
    }
}
