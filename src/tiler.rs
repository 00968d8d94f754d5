//! Row patterns

use crate::Error;

/// A pattern row: one token a unit, dummies included.
pub type Row = Vec<String>;

/// Parse one row such as "D A B B A D".
pub fn parse_row(text: &str) -> Result<Row, Error> {
    let row: Row = text.split_whitespace().map(str::to_string).collect();
    if row.is_empty() {
        return Err(Error::new(format!("pattern '{text}' is empty")));
    }
    if let Some(bad) = row.iter().find(|t| !t.chars().all(|c| c.is_ascii_alphanumeric())) {
        return Err(Error::new(format!("pattern '{text}' has the token '{bad}', which is not a name")));
    }
    Ok(row)
}

/// Swap two devices, as the next row of a stack has them.
pub fn mirror_row(row: &Row, a: &str, b: &str) -> Row {
    row.iter()
        .map(|t| {
            if t == a {
                b.to_string()
            } else if t == b {
                a.to_string()
            } else {
                t.clone()
            }
        })
        .collect()
}

/// Stack `rows` rows from the first, each mirrored from the one below.
pub fn stack(first: &Row, rows: usize, a: &str, b: &str) -> Vec<Row> {
    let mut out = vec![first.clone()];
    while out.len() < rows {
        let next = mirror_row(out.last().unwrap(), a, b);
        out.push(next);
    }
    out
}

/// Spread each device's units evenly over a half row; on a tie the device listed first comes first.
pub fn spread(halves: &[(&str, usize)]) -> Row {
    let mut units: Vec<(usize, usize)> = Vec::new();
    for (device, &(_, count)) in halves.iter().enumerate() {
        units.extend((0..count).map(|k| (device, k)));
    }

    // place unit k of a device of n units at (2k + 1) / 2n, compared exactly
    units.sort_by(|&(a, k), &(b, m)| {
        let left = (2 * k as u128 + 1) * halves[b].1 as u128;
        let right = (2 * m as u128 + 1) * halves[a].1 as u128;
        left.cmp(&right).then(a.cmp(&b))
    });
    units.into_iter().map(|(device, _)| halves[device].0.to_string()).collect()
}

/// Close a half row with its mirror image and a dummy at each end.
pub fn mirror_half(half: &Row, dummy: &str) -> Row {
    let mut row = vec![dummy.to_string()];
    row.extend(half.iter().cloned());
    row.extend(half.iter().rev().cloned());
    row.push(dummy.to_string());
    row
}

/// Positions of a device's units in a row, by slot index.
pub fn positions(row: &Row, device: &str) -> Vec<usize> {
    row.iter().enumerate().filter(|(_, t)| *t == device).map(|(i, _)| i).collect()
}

/// Refuse a row that does not begin and end with a dummy, or has one inside.
pub fn check_end_dummies(row: &Row, dummy: &str) -> Result<(), Error> {
    let text = row.join(" ");
    if row.len() < 3 || row[0] != dummy || row[row.len() - 1] != dummy {
        return Err(Error::new(format!("pattern '{text}' must begin and end with the dummy '{dummy}'")));
    }
    if row[1..row.len() - 1].iter().any(|t| t == dummy) {
        return Err(Error::new(format!("pattern '{text}' has a dummy '{dummy}' inside the row")));
    }
    Ok(())
}

/// Refuse a row in which the devices differ in unit count or do not share one centroid.
pub fn check_common_centroid(row: &Row, devices: &[&str]) -> Result<(), Error> {
    check_centroid_ratio(row, devices)?;
    let counts: Vec<usize> = devices.iter().map(|device| positions(row, device).len()).collect();
    if let Some(k) = (1..devices.len()).find(|&k| counts[k] != counts[0]) {
        return Err(Error::new(format!(
            "pattern '{}' has {} units of '{}' and {} of '{}'",
            row.join(" "),
            counts[0],
            devices[0],
            counts[k],
            devices[k]
        )));
    }
    Ok(())
}

/// Refuse a row in which the devices do not share one centroid, whatever their unit counts.
pub fn check_centroid_ratio(row: &Row, devices: &[&str]) -> Result<(), Error> {
    let text = row.join(" ");
    let mut first: Option<(usize, usize, &str)> = None;
    for device in devices {
        let at = positions(row, device);
        if at.is_empty() {
            return Err(Error::new(format!("pattern '{text}' has no unit of device '{device}'")));
        }
        let sum: usize = at.iter().sum();
        match first {
            None => first = Some((sum, at.len(), device)),
            Some((sum0, count0, device0)) => {
                // compare sum/count exactly, by cross multiplication
                if sum0 * at.len() != sum * count0 {
                    return Err(Error::new(format!(
                        "pattern '{text}' has no common centroid: '{device0}' sits at {:.2} and '{device}' at {:.2}",
                        sum0 as f64 / count0 as f64,
                        sum as f64 / at.len() as f64
                    )));
                }
            }
        }
    }
    Ok(())
}

/// Refuse a row in which a device's centroid is off the middle of the row.
pub fn check_centred(row: &Row, devices: &[&str]) -> Result<(), Error> {
    let last = row.len() - 1;
    for device in devices {
        let at = positions(row, device);
        if at.is_empty() {
            return Err(Error::new(format!("pattern '{}' has no unit of device '{device}'", row.join(" "))));
        }

        // compare sum/count with last/2 exactly
        let sum: usize = at.iter().sum();
        if 2 * sum != at.len() * last {
            return Err(Error::new(format!(
                "pattern '{}' puts '{device}' at {:.2}, off the middle of the row at {:.2}",
                row.join(" "),
                sum as f64 / at.len() as f64,
                last as f64 / 2.0
            )));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(text: &str) -> Row {
        parse_row(text).unwrap()
    }

    #[test]
    fn abba_has_a_common_centroid() {
        eprintln!("tiler: ABBA centroid");
        check_common_centroid(&row("D A B B A D"), &["A", "B"]).unwrap();
        check_common_centroid(&row("D A B B A A B B A D"), &["A", "B"]).unwrap();
    }

    #[test]
    fn aabb_is_refused_in_either_order() {
        eprintln!("tiler: AABB and BBAA refused");
        assert!(check_common_centroid(&row("D A A B B D"), &["A", "B"]).is_err());
        assert!(check_common_centroid(&row("D B B A A D"), &["A", "B"]).is_err());
        assert!(check_common_centroid(&row("D A B B D"), &["A", "B"]).is_err());
    }

    #[test]
    fn pair_needs_equal_unit_counts() {
        eprintln!("tiler: unequal counts refused for a pair");
        let message = check_common_centroid(&row("D A B A D"), &["A", "B"]).unwrap_err().message;
        assert!(message.contains("2 units of 'A' and 1 of 'B'"), "{message}");
        let message = check_common_centroid(&row("D B A B D"), &["A", "B"]).unwrap_err().message;
        assert!(message.contains("1 units of 'A' and 2 of 'B'"), "{message}");
    }

    #[test]
    fn next_row_is_mirrored() {
        eprintln!("tiler: mirrored rows");
        let rows = stack(&row("D A B B A D"), 3, "A", "B");
        assert_eq!(rows[1].join(" "), "D B A A B D");
        assert_eq!(rows[2].join(" "), "D A B B A D");
    }

    #[test]
    fn dummies_sit_at_both_ends() {
        eprintln!("tiler: end dummies");
        check_end_dummies(&row("D A B B A D"), "D").unwrap();
        assert!(check_end_dummies(&row("A B B A D"), "D").is_err());
        assert!(check_end_dummies(&row("D A B B A"), "D").is_err());
        assert!(check_end_dummies(&row("D A B D B A D"), "D").is_err());
    }

    #[test]
    fn garbled_pattern_is_refused() {
        eprintln!("tiler: garbled pattern");
        assert!(parse_row("").is_err());
        assert!(parse_row("D A, B D").is_err());
    }

    #[test]
    fn unequal_counts_share_a_centroid() {
        eprintln!("tiler: centroid with unequal unit counts");
        check_centroid_ratio(&row("D O R O D"), &["R", "O"]).unwrap();
        check_centroid_ratio(&row("D O R O O R O D"), &["R", "O"]).unwrap();
        check_centroid_ratio(&row("D O O R O O D"), &["R", "O"]).unwrap();
        check_centroid_ratio(&row("D R O O R D"), &["R", "O"]).unwrap();
    }

    #[test]
    fn resistor_strips_share_a_centroid() {
        eprintln!("tiler: resistor strips around one centroid");
        check_centroid_ratio(&row("d A B B A d"), &["A", "B"]).unwrap();
        check_centroid_ratio(&row("d A B B B B A d"), &["A", "B"]).unwrap();
        check_centroid_ratio(&row("d A A A d"), &["A"]).unwrap();
        assert!(check_centroid_ratio(&row("d A A B B d"), &["A", "B"]).is_err());
        assert!(check_centroid_ratio(&row("d B B A A d"), &["A", "B"]).is_err());
        assert!(check_centroid_ratio(&row("d A B B A d"), &["A", "C"]).is_err());
    }

    #[test]
    fn half_rows_are_spread_and_mirrored() {
        eprintln!("tiler: spread half rows");
        assert_eq!(spread(&[("A", 1), ("B", 1)]).join(" "), "A B");
        assert_eq!(spread(&[("B", 1), ("A", 1)]).join(" "), "B A");
        assert_eq!(spread(&[("A", 1), ("B", 3)]).join(" "), "B A B B");
        assert_eq!(spread(&[("B", 3), ("A", 1)]).join(" "), "B B A B");
        assert_eq!(mirror_half(&spread(&[("A", 2), ("B", 2)]), "d").join(" "), "d A B A B B A B A d");
    }

    #[test]
    fn off_centre_ratio_is_refused_in_either_order() {
        eprintln!("tiler: off-centre ratio refused");
        assert!(check_centroid_ratio(&row("D O R O O D"), &["R", "O"]).is_err());
        assert!(check_centroid_ratio(&row("D O O R O D"), &["R", "O"]).is_err());
        assert!(check_centroid_ratio(&row("D R R O O D"), &["R", "O"]).is_err());
        assert!(check_centroid_ratio(&row("D O O R R D"), &["R", "O"]).is_err());
        assert!(check_centroid_ratio(&row("D O O D"), &["R", "O"]).is_err());
    }

    #[test]
    fn centred_devices_sit_at_the_middle() {
        eprintln!("tiler: centroid at the middle of the row");
        check_centred(&row("D B A A B D"), &["A", "B"]).unwrap();
        check_centred(&row("D B B A B B D"), &["A", "B"]).unwrap();
        check_centred(&row("D A B x B A D"), &["A", "B"]).unwrap();
    }

    #[test]
    fn off_middle_is_refused_on_either_side() {
        eprintln!("tiler: centroid off the middle refused");
        let message = check_centred(&row("D A B B A x D"), &["A", "B"]).unwrap_err().message;
        assert!(message.contains("puts 'A' at 2.50, off the middle of the row at 3.00"), "{message}");
        let message = check_centred(&row("D x A B B A D"), &["A", "B"]).unwrap_err().message;
        assert!(message.contains("puts 'A' at 3.50, off the middle of the row at 3.00"), "{message}");
        assert!(check_centred(&row("D A B D"), &["A", "C"]).is_err());
    }
}
