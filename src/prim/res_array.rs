//! Poly-resistor array with dummy strips, in its guard ring

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use serde::Deserialize;

use crate::Error;
use crate::design::feedback::{self, Feedback, STRIP_KEYS};
use crate::design::strips::{Split, Strips};
use crate::device::{draw_tap_ring, Channel, Layout};
use crate::geom::{bounding_box, centre_run, floor_grid, fmt_um, um_to_nm, Nm, Rect};
use crate::kit::{Kit, Layer};
use crate::netlist::Subckt;
use crate::tiler;
use super::Built;

const DUMMY: &str = "d";
const GROUND: &str = "VSS";

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResArray {
    pub name: String,
    /// Strip width and body length between the contact heads, um.
    pub w: f64,
    pub l: f64,
    /// One token a strip, left to right; d is a dummy strip.
    pub pattern: Option<String>,
    /// File that strip keys are read from, relative to where tuspa runs.
    pub feedback: Option<String>,
    /// Space between the metal-2 tracks beside the heads, um (default: the kit's least).
    pub track_space: Option<f64>,
    /// Width of those tracks, um (default: the least that holds a via2).
    pub track_width: Option<f64>,
    /// How the strips stand (default: interleaved in one row).
    #[serde(default)]
    pub arrangement: Arrangement,
    /// Space between the rows of the rows arrangement, um (default: the kit's least between precision resistors).
    pub row_space: Option<f64>,
    pub resistor: Vec<Resistor>,
}

/// Interleaved strips in one row joined on tracks, or each resistor a serpentine in a row of its own.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Arrangement {
    #[default]
    Interleaved,
    Rows,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub name: String,
    pub ends: [String; 2],
    pub connect: Connect,
    /// Value in strips, or a strip key of the feedback file.
    pub strips: Option<toml::Value>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Connect {
    Series,
    Parallel,
}

/// One strip of the array with the nets of its two heads.
#[derive(Clone, Debug, PartialEq)]
pub struct Strip {
    /// Token of its resistor, or the dummy token.
    pub token: String,
    pub top: String,
    pub bottom: String,
    /// Pins in the netlist: the end nearer ends[0] first.
    pub first: String,
    pub second: String,
    /// Group of parallel strips that it stands in, counted from 1 along the chain.
    pub group: Option<u64>,
    /// Row that it stands in, counted from 0 at the top.
    pub row: usize,
}

impl Strip {
    pub fn is_dummy(&self) -> bool {
        self.token == DUMMY
    }
}

/// Sizes in nm and the expanded strips after the checks.
#[derive(Clone, Debug)]
pub struct Checked {
    pub w: Nm,
    pub l: Nm,
    pub track_space: Nm,
    pub track_width: Nm,
    pub row_space: Nm,
    /// Strips row by row, each row left to right.
    pub strips: Vec<Strip>,
    pub ports: Vec<String>,
    /// Pattern as given or as made from the strip counts, rows joined by " / ".
    pub pattern: String,
}

fn is_net_name(text: &str) -> bool {
    !text.is_empty()
        && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        && !text.starts_with(|c: char| c.is_ascii_digit())
}

pub fn check(kit: &Kit, desc: &ResArray) -> Result<Checked, Error> {
    let r = &kit.rules;
    let w = um_to_nm(desc.w, r.grid.value, "w")?;
    let l = um_to_nm(desc.l, r.grid.value, "l")?;
    if !r.res_widths.iter().any(|rule| rule.value == w) {
        let allowed: Vec<String> =
            r.res_widths.iter().map(|rule| format!("{} ({})", fmt_um(rule.value), rule.name)).collect();
        return Err(Error::new(format!(
            "w = {} um is not a width of {}; the kit allows {} um",
            fmt_um(w),
            kit.resistor,
            allowed.join(", ")
        )));
    }
    if l < r.res_length.value {
        return Err(Error::new(format!(
            "l = {} um is under the kit's minimum resistor length {} um ({})",
            fmt_um(l),
            fmt_um(r.res_length.value),
            r.res_length.name
        )));
    }

    // check names, ends and ports of the resistors
    let mut ports: Vec<String> = Vec::new();
    let mut seen: Vec<String> = Vec::new();
    for res in &desc.resistor {
        if !res.name.chars().all(|c| c.is_ascii_alphanumeric()) || res.name.is_empty() {
            return Err(Error::new(format!("resistor name '{}' must be letters and digits", res.name)));
        }
        if res.name.eq_ignore_ascii_case(DUMMY) {
            return Err(Error::new(format!("resistor name '{}' is the dummy token", res.name)));
        }
        if seen.iter().any(|n| n.eq_ignore_ascii_case(&res.name)) {
            return Err(Error::new(format!("resistor '{}' is described twice", res.name)));
        }
        seen.push(res.name.clone());
        for end in &res.ends {
            if !is_net_name(end) {
                return Err(Error::new(format!(
                    "end '{end}' of resistor '{}' must be letters, digits and '_'",
                    res.name
                )));
            }
            if end.eq_ignore_ascii_case(GROUND) || ports.iter().any(|p| p.eq_ignore_ascii_case(end)) {
                return Err(Error::new(format!("end '{end}' of resistor '{}' is already a port", res.name)));
            }
            ports.push(end.clone());
        }
    }

    // check each row: dummies at the ends, every token a resistor, every resistor centred
    let plans = match desc.arrangement {
        Arrangement::Interleaved => vec![pattern_row(kit, desc)?],
        Arrangement::Rows => rows(kit, desc)?,
    };
    let pattern = desc
        .pattern
        .clone()
        .unwrap_or_else(|| plans.iter().map(|plan| plan.row.join(" ")).collect::<Vec<_>>().join(" / "));
    for plan in &plans {
        let row = &plan.row;
        tiler::check_end_dummies(row, DUMMY)?;
        if let Some(bad) = row.iter().find(|t| *t != DUMMY && !desc.resistor.iter().any(|res| &res.name == *t)) {
            return Err(Error::new(format!("pattern '{pattern}' has the token '{bad}', which no [[resistor]] names")));
        }
    }
    for res in &desc.resistor {
        if plans.iter().all(|plan| tiler::positions(&plan.row, &res.name).is_empty()) {
            return Err(Error::new(format!("resistor '{}' has no strip in pattern '{pattern}'", res.name)));
        }
    }
    for plan in &plans {
        let names: Vec<&str> =
            desc.resistor.iter().map(|res| res.name.as_str()).filter(|name| plan.row.iter().any(|t| t == name)).collect();
        tiler::check_centroid_ratio(&plan.row, &names)?;
    }

    // keep inner series nodes apart from the ports
    for res in desc.resistor.iter().filter(|res| res.connect == Connect::Series) {
        let count: usize = plans.iter().map(|plan| links(plan, &res.name)).sum();
        for i in 1..count {
            let node = format!("{}_{i}", res.name);
            if let Some(port) = ports.iter().find(|p| p.eq_ignore_ascii_case(&node)) {
                return Err(Error::new(format!("port '{port}' has the name of an inner node of resistor '{}'", res.name)));
            }
        }
    }

    let strips = match desc.arrangement {
        Arrangement::Interleaved => expand(&plans[0], &desc.resistor),
        Arrangement::Rows => plans.iter().enumerate().flat_map(|(row, plan)| chain(plan, row, &desc.resistor)).collect(),
    };
    ports.push(GROUND.to_string());

    // refuse track sizes where no track is drawn
    if desc.arrangement == Arrangement::Rows {
        for (field, value) in [("track_space", desc.track_space), ("track_width", desc.track_width)] {
            if let Some(value) = value {
                return Err(Error::new(format!(
                    "{field} = {value} um has no use with arrangement = \"rows\", which joins neighbouring heads on metal 1 and draws no track"
                )));
            }
        }
    }
    let track_space = match desc.track_space {
        None => r.met2_space.value,
        Some(value) => {
            let space = um_to_nm(value, r.grid.value, "track_space")?;
            if space < r.met2_space.value {
                return Err(Error::new(format!(
                    "track_space = {} um is under the kit's least metal-2 space {} um ({})",
                    fmt_um(space),
                    fmt_um(r.met2_space.value),
                    r.met2_space.name
                )));
            }
            space
        }
    };
    let via2 = kit.routing.cut(1);
    let least = (r.via_size.value + 2 * r.met2_via_enclosure.value).max(via2.size.value + 2 * via2.below.value);
    let track_width = match desc.track_width {
        None => least,
        Some(value) => {
            let width = um_to_nm(value, r.grid.value, "track_width")?;
            if width < least {
                return Err(Error::new(format!(
                    "track_width = {} um is under the {} um that a via2 needs on metal 2 ({} + 2 x {})",
                    fmt_um(width),
                    fmt_um(least),
                    via2.size.name,
                    via2.below.name
                )));
            }
            width
        }
    };
    let row_space = match (desc.row_space, desc.arrangement) {
        (None, _) => r.res_space.value,
        (Some(value), Arrangement::Interleaved) => {
            return Err(Error::new(format!(
                "row_space = {value} um has no use without arrangement = \"rows\", since the interleaved strips stand in one row"
            )));
        }
        (Some(value), Arrangement::Rows) => {
            let space = um_to_nm(value, r.grid.value, "row_space")?;
            if space < r.res_space.value {
                return Err(Error::new(format!(
                    "row_space = {} um is under the kit's least space between precision resistors {} um ({})",
                    fmt_um(space),
                    fmt_um(r.res_space.value),
                    r.res_space.name
                )));
            }
            space
        }
    };
    Ok(Checked { w, l, track_space, track_width, row_space, strips, ports, pattern })
}

/// Where a resistor's strips come from.
enum Source<'a> {
    Value(f64),
    Key(&'a str),
}

fn source(res: &Resistor) -> Result<Option<Source<'_>>, Error> {
    match &res.strips {
        None => Ok(None),
        Some(toml::Value::Integer(count)) => Ok(Some(Source::Value(*count as f64))),
        Some(toml::Value::Float(value)) => Ok(Some(Source::Value(*value))),
        Some(toml::Value::String(key)) if STRIP_KEYS.contains(&key.as_str()) => Ok(Some(Source::Key(key))),
        Some(toml::Value::String(key)) => Err(Error::new(format!(
            "resistor '{}' has strips = \"{key}\", which is not a strip key of the feedback file; name {}",
            res.name,
            STRIP_KEYS.join(" or ")
        ))),
        Some(other) => Err(Error::new(format!(
            "resistor '{}' has strips = {other}; give a number of strips or a key, {}",
            res.name,
            STRIP_KEYS.join(" or ")
        ))),
    }
}

/// The row of strips, with the group of each strip that stands in a group of parallel strips.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub row: tiler::Row,
    pub groups: Vec<Option<u64>>,
}

/// Links of a series resistor's chain: each strip of its series run and each group.
fn links(plan: &Plan, token: &str) -> usize {
    let mut series = 0;
    let mut groups = BTreeSet::new();
    for (_, group) in plan.row.iter().zip(&plan.groups).filter(|(name, _)| *name == token) {
        match group {
            None => series += 1,
            Some(group) => {
                groups.insert(*group);
            }
        }
    }
    series + groups.len()
}

/// The row as the pattern gives it, or made from every resistor's strips.
pub fn pattern_row(kit: &Kit, desc: &ResArray) -> Result<Plan, Error> {
    // take a given pattern as it stands
    if let Some(pattern) = &desc.pattern {
        if let Some(res) = desc.resistor.iter().find(|res| res.strips.is_some()) {
            return Err(Error::new(format!(
                "give either a pattern or strips, not both: the pattern is '{pattern}' and resistor '{}' has strips",
                res.name
            )));
        }
        if let Some(path) = &desc.feedback {
            return Err(Error::new(format!("feedback = \"{path}\" is given, but no resistor takes its strips from it")));
        }
        let row = tiler::parse_row(pattern)?;
        let groups = vec![None; row.len()];
        return Ok(Plan { row, groups });
    }
    if desc.resistor.is_empty() {
        return Err(Error::new("no pattern and no [[resistor]] to make one from".to_string()));
    }
    if let Some(res) = desc.resistor.iter().find(|res| res.strips.is_none()) {
        return Err(Error::new(format!(
            "resistor '{}' has no strips, and there is no pattern; give strips for every resistor, or a pattern",
            res.name
        )));
    }
    let splits = split_all(kit, desc)?;

    // Spread the series runs over the left half, and put the groups of parallel strips next to the middle.
    // A group's strips then stand side by side across the middle, so the tracks that join their heads stay
    // short, and each group still has its centroid at the middle.
    let mut parts: Vec<(String, usize)> = Vec::new();
    let mut groups: Vec<String> = Vec::new();
    for (res, split) in desc.resistor.iter().zip(&splits) {
        if split.series >= 2 {
            parts.push((res.name.clone(), (split.series / 2) as usize));
        }
        for group in 1..=split.groups {
            groups.extend(std::iter::repeat_n(format!("{}.{group}", res.name), (split.width / 2) as usize));
        }
    }
    let halves: Vec<(&str, usize)> = parts.iter().map(|(part, count)| (part.as_str(), *count)).collect();
    let mut half = tiler::spread(&halves);
    half.extend(groups);
    let mut slots = tiler::mirror_half(&half, DUMMY);
    if let Some((res, _)) = desc.resistor.iter().zip(&splits).find(|(_, split)| split.middle) {
        slots.insert(slots.len() / 2, res.name.clone());
    }

    // part names back to tokens and groups
    let mut plan = Plan { row: Vec::new(), groups: Vec::new() };
    for slot in slots {
        match slot.split_once('.') {
            Some((token, group)) => {
                plan.row.push(token.to_string());
                plan.groups.push(Some(group.parse().expect("group numbers are written above")));
            }
            None => {
                plan.row.push(slot);
                plan.groups.push(None);
            }
        }
    }
    Ok(plan)
}

/// One row for each resistor in the order listed, made from its strips.
pub fn rows(kit: &Kit, desc: &ResArray) -> Result<Vec<Plan>, Error> {
    if let Some(pattern) = &desc.pattern {
        return Err(Error::new(format!(
            "arrangement = \"rows\" makes a row of each resistor from its strips, so give strips and no pattern (the pattern is '{pattern}')"
        )));
    }
    if desc.resistor.is_empty() {
        return Err(Error::new("arrangement = \"rows\" has no [[resistor]] to make a row of".to_string()));
    }
    if let Some(res) = desc.resistor.iter().find(|res| res.strips.is_none()) {
        return Err(Error::new(format!(
            "resistor '{}' has no strips; arrangement = \"rows\" needs strips for every resistor",
            res.name
        )));
    }
    let splits = split_all(kit, desc)?;

    // Put half of the series run on each side and the odd strip or the groups between them, so the chain
    // runs left to right and each resistor has its centroid at the middle of its row.
    let mut plans = Vec::new();
    for (res, split) in desc.resistor.iter().zip(&splits) {
        let half = (split.series / 2) as usize;
        let mut groups: Vec<Option<u64>> = vec![None; half];
        if split.middle {
            groups.push(None);
        }
        for group in 1..=split.groups {
            groups.extend(std::iter::repeat_n(Some(group), split.width as usize));
        }
        groups.extend(std::iter::repeat_n(None, half));
        let mut row = vec![DUMMY.to_string()];
        row.extend(std::iter::repeat_n(res.name.clone(), groups.len()));
        row.push(DUMMY.to_string());
        groups.insert(0, None);
        groups.push(None);
        plans.push(Plan { row, groups });
    }
    Ok(plans)
}

/// Split every resistor into a series run and groups of parallel strips, from its value or the feedback file.
fn split_all(kit: &Kit, desc: &ResArray) -> Result<Vec<Split>, Error> {
    let mut sources = Vec::new();
    for res in &desc.resistor {
        sources.extend(source(res)?);
    }
    let keyed = desc.resistor.iter().zip(&sources).find(|(_, s)| matches!(s, Source::Key(_)));

    // read the feedback file exactly when a resistor names one of its keys
    let chosen: Option<Feedback> = match (&desc.feedback, keyed) {
        (Some(path), Some(_)) => Some(feedback::read(Path::new(path), kit.name)?),
        (Some(path), None) => {
            return Err(Error::new(format!("feedback = \"{path}\" is given, but no resistor takes its strips from it")));
        }
        (None, Some((res, _))) => {
            return Err(Error::new(format!(
                "resistor '{}' takes its strips from a key of the feedback file, but the description gives no feedback file",
                res.name
            )));
        }
        (None, None) => None,
    };

    let mut splits: Vec<Split> = Vec::new();
    let mut middle: Option<(&str, Strips)> = None;
    for (res, source) in desc.resistor.iter().zip(&sources) {
        let (value, said, keyed) = match source {
            Source::Value(value) => (*value, format!("strips = {value}"), false),
            Source::Key(key) => {
                let file = chosen.as_ref().expect("the feedback file is read when a key is named");
                let strips = file.strips(key).expect("strip keys checked");
                (strips.value(), format!("strips = \"{key}\", which is {strips} in {}", file.origin), true)
            }
        };
        let strips = Strips::from_value(value)
            .map_err(|why| Error::new(format!("resistor '{}' has {said}, which {why}", res.name)))?;

        // R1 and R2 come in pairs, so a keyed odd count is made of groups rather than taking the middle slot
        let split = strips.split(!keyed);
        if res.connect == Connect::Parallel && split.groups > 0 {
            let count = if keyed { "an even count" } else { "a whole count" };
            return Err(Error::new(format!(
                "resistor '{}' is parallel and has {said}; a parallel resistor takes {count} of strips",
                res.name
            )));
        }

        // one row holds one middle slot, while rows give each resistor its own
        if split.middle && desc.arrangement == Arrangement::Interleaved {
            if let Some((other, held)) = middle {
                return Err(two_odd(&res.name, &said, strips, other, held));
            }
            middle = Some((res.name.as_str(), strips));
        }
        splits.push(split);
    }
    Ok(splits)
}

/// Refuse a second odd resistor, naming the values it could take.
fn two_odd(name: &str, said: &str, strips: Strips, other: &str, held: Strips) -> Error {
    let whole = strips.eighths() / 8;
    let even: Vec<String> = [whole - 1, whole + 1].iter().filter(|&&n| n > 0).map(u64::to_string).collect();
    let below = Strips::from_eighths(strips.eighths() - 1);
    let above = Strips::from_eighths(strips.eighths() + 1);
    Error::new(format!(
        "resistor '{name}' has {said}, an odd count, but resistor '{other}' already stands in the middle slot with {held}; \
         only one odd resistor fits an array, so give '{name}' {} strips, or a fraction such as {below} or {above}",
        even.join(" or ")
    ))
}

/// Give every strip of the row the nets of its heads.
pub fn expand(plan: &Plan, resistors: &[Resistor]) -> Vec<Strip> {
    let mut strips = Vec::new();
    let mut done: BTreeMap<&str, usize> = BTreeMap::new();
    for (token, group) in plan.row.iter().zip(&plan.groups) {
        if token == DUMMY {
            let ground = GROUND.to_string();
            strips.push(Strip {
                token: token.clone(),
                top: ground.clone(),
                bottom: ground.clone(),
                first: ground.clone(),
                second: ground,
                group: None,
                row: 0,
            });
            continue;
        }
        let res = resistors.iter().find(|r| &r.name == token).expect("tokens checked against resistors");
        let strip = match res.connect {
            Connect::Parallel => Strip {
                token: token.clone(),
                top: res.ends[0].clone(),
                bottom: res.ends[1].clone(),
                first: res.ends[0].clone(),
                second: res.ends[1].clone(),
                group: None,
                row: 0,
            },
            Connect::Series => {
                // walk the nodes ends[0], NAME_1 ... NAME_(n-1), ends[1]: the series run left to right, then group by group
                let count = links(plan, token);
                let series = plan.row.iter().zip(&plan.groups).filter(|(t, g)| *t == token && g.is_none()).count();
                let place = match group {
                    None => {
                        let k = done.entry(token.as_str()).or_insert(0);
                        *k += 1;
                        *k
                    }
                    Some(group) => series + *group as usize,
                };
                let node = |i: usize| -> String {
                    if i == 0 {
                        res.ends[0].clone()
                    } else if i == count {
                        res.ends[1].clone()
                    } else {
                        format!("{}_{i}", res.name)
                    }
                };

                // enter odd links at the top, so that every inner node stays on one side
                let (first, second) = (node(place - 1), node(place));
                let (top, bottom) = if place % 2 == 1 { (first.clone(), second.clone()) } else { (second.clone(), first.clone()) };
                Strip { token: token.clone(), top, bottom, first, second, group: *group, row: 0 }
            }
        };
        strips.push(strip);
    }
    strips
}

/// Give every strip of a row of one resistor the nets of its heads, along its chain from left to right.
fn chain(plan: &Plan, row: usize, resistors: &[Resistor]) -> Vec<Strip> {
    let ground = GROUND.to_string();
    let count = plan.row.iter().find(|t| *t != DUMMY).map_or(0, |token| links(plan, token));
    let mut strips = Vec::new();
    let mut place = 0;
    for (i, (token, group)) in plan.row.iter().zip(&plan.groups).enumerate() {
        if token == DUMMY {
            let (top, bottom, first, second) = (ground.clone(), ground.clone(), ground.clone(), ground.clone());
            strips.push(Strip { token: token.clone(), top, bottom, first, second, group: None, row });
            continue;
        }
        let res = resistors.iter().find(|r| &r.name == token).expect("tokens checked against resistors");
        if res.connect == Connect::Parallel {
            let (first, second) = (res.ends[0].clone(), res.ends[1].clone());
            let (top, bottom) = (first.clone(), second.clone());
            strips.push(Strip { token: token.clone(), top, bottom, first, second, group: None, row });
            continue;
        }

        // a strip starts a link unless it stands in the group of the strip before it
        if group.is_none() || plan.groups[i - 1] != *group {
            place += 1;
        }
        let node = |k: usize| -> String {
            if k == 0 {
                res.ends[0].clone()
            } else if k == count {
                res.ends[1].clone()
            } else {
                format!("{}_{k}", res.name)
            }
        };

        // enter odd links at the top, so that each node joins neighbouring heads on one side
        let (first, second) = (node(place - 1), node(place));
        let (top, bottom) = if place % 2 == 1 { (first.clone(), second.clone()) } else { (second.clone(), first.clone()) };
        strips.push(Strip { token: token.clone(), top, bottom, first, second, group: *group, row });
    }
    strips
}

/// Write the subcircuit from the same strips that the layout draws.
fn netlist(kit: &Kit, desc: &ResArray, checked: &Checked) -> Subckt {
    let ports: Vec<&str> = checked.ports.iter().map(String::as_str).collect();
    let mut sub = Subckt::new(&desc.name, &ports);
    let (w, l) = (fmt_um(checked.w), fmt_um(checked.l));
    let mut count: BTreeMap<(String, Option<u64>), usize> = BTreeMap::new();
    for strip in &checked.strips {
        let n = count.entry((strip.token.clone(), strip.group)).or_insert(0);
        *n += 1;

        // keep A1's first strip (RA1_1) apart from A's eleventh (RA11), and name strip 2 of A's first group RA_1_2
        let token = strip.token.to_ascii_uppercase();
        let name = match strip.group {
            Some(group) => format!("R{token}_{group}_{n}"),
            None if token.ends_with(|c: char| c.is_ascii_digit()) => format!("R{token}_{n}"),
            None => format!("R{token}{n}"),
        };
        sub.device(
            &name,
            kit.resistor,
            &[&strip.first, &strip.second, GROUND],
            &[("w", w.clone()), ("l", l.clone())],
        );
    }
    sub
}

pub fn build(kit: &Kit, desc: &ResArray) -> Result<Built, Error> {
    let checked = check(kit, desc)?;
    let layout = draw(kit, desc, &checked);
    let netlist = netlist(kit, desc, &checked);
    Ok(Built { layout, netlist })
}

fn draw(kit: &Kit, desc: &ResArray, checked: &Checked) -> Layout {
    match desc.arrangement {
        Arrangement::Interleaved => draw_interleaved(kit, desc, checked),
        Arrangement::Rows => draw_rows(kit, desc, checked),
    }
}

/// Length of a head beyond the body marker.
fn head_length(kit: &Kit) -> Nm {
    kit.rules.res_head.value - kit.rules.res_head_under_body.value
}

/// Draw the top head of a strip at x whose body runs from y = 0 to l: licon slots from the body marker
/// outwards, then li, mcon and a metal-1 pad. Returns the li and the pad.
fn draw_head(kit: &Kit, checked: &Checked, x: Nm, net: &str, part: &mut Layout) -> (Rect, Rect) {
    let r = &kit.rules;
    let grid = r.grid.value;
    let (w, l) = (checked.w, checked.l);
    let head = head_length(kit);
    let slot_w = r.res_licon_width.value;
    let slot_l = r.res_licon_length.value;
    let slot_pitch = slot_w + r.res_licon_space.value;
    let mcon = r.mcon_size.value;
    let mcon_pitch = mcon + r.mcon_space.value;

    // cut slots from the body marker outwards
    let enclosure = r.poly_licon_enclosure_dir.value;
    let (start, count) = centre_run(x + enclosure, x + w - enclosure, slot_w, slot_pitch, grid)
        .expect("every resistor width holds one slot");
    for s in 0..count {
        let sx = start + s as Nm * slot_pitch;
        part.add(Layer::Licon, Rect::new(sx, l, sx + slot_w, l + slot_l), Some(net));
    }

    // cover the head with li, mcon and a metal-1 pad
    let li_margin = r.li_licon_enclosure_dir.value;
    let li = Rect::new(x, l - li_margin, x + w, l + slot_l + li_margin);
    part.add(Layer::Li, li, Some(net));
    let pad = Rect::new(x, l, x + w, l + head);
    let inset = r.met1_mcon_enclosure_dir.value;
    let (mx, nx) = centre_run(pad.x0 + inset, pad.x1 - inset, mcon, mcon_pitch, grid)
        .expect("every resistor width holds one mcon");
    let (my, ny) = centre_run(pad.y0 + inset, pad.y1 - inset, mcon, mcon_pitch, grid)
        .expect("a head holds one mcon");
    for a in 0..nx as Nm {
        for b in 0..ny as Nm {
            let (cx, cy) = (mx + a * mcon_pitch, my + b * mcon_pitch);
            part.add(Layer::Mcon, Rect::new(cx, cy, cx + mcon, cy + mcon), Some(net));
        }
    }
    part.add(Layer::Met1, pad, Some(net));
    (li, pad)
}

fn draw_interleaved(kit: &Kit, desc: &ResArray, checked: &Checked) -> Layout {
    let r = &kit.rules;
    let (w, l) = (checked.w, checked.l);
    let head = head_length(kit);
    let pitch = w + r.res_space.value;
    let via = r.via_size.value;

    // tracks wide enough for a via2 anywhere along them, so a block can land on any port track
    let via2 = kit.routing.cut(1);
    let track = checked.track_width;
    let track_pitch = track + checked.track_space;
    let stub = via + 2 * r.met1_via_enclosure.value;
    let mut out = Layout::new(&desc.name);

    // draw poly from head to head and the body marker exactly over the body
    let mut strips = Vec::new();
    for i in 0..checked.strips.len() {
        let x = i as Nm * pitch;
        let rect = Rect::new(x, -head, x + w, l + head);
        out.add(Layer::Poly, rect, None);
        out.add(Layer::PolyRes, Rect::new(x, 0, x + w, l), None);
        strips.push(rect);
    }

    // draw the heads of the top side, then mirror them for the bottom
    let mut dummy_li = Vec::new();
    for top in [true, false] {
        let mut part = Layout::new("side");
        let mut heads: Vec<(Nm, &str)> = Vec::new();
        for (i, strip) in checked.strips.iter().enumerate() {
            let x = i as Nm * pitch;
            let net = if top { strip.top.as_str() } else { strip.bottom.as_str() };
            let (li, _) = draw_head(kit, checked, x, net, &mut part);
            if strip.is_dummy() {
                dummy_li.push(if top { li } else { li.flip_y(0).translate(0, l) });
            } else {
                heads.push((x + w / 2, net));
            }
        }

        // run one metal-2 track a net beyond the heads, with a metal-1 stub and via from each head
        let mut nets: Vec<&str> = Vec::new();
        for (_, net) in &heads {
            if !nets.contains(net) {
                nets.push(net);
            }
        }
        let half_via = via / 2;
        let track_end = (half_via + r.met2_via_enclosure_dir.value).max(via2.size.value / 2 + via2.below_dir.value);
        let stub_end = half_via + r.met1_via_enclosure_dir.value;
        let spans: Vec<(Nm, Nm)> = nets
            .iter()
            .map(|net| {
                let xs = heads.iter().filter(|(_, n)| n == net).map(|(x, _)| *x);
                (xs.clone().min().expect("a track has a head") - track_end, xs.max().expect("a track has a head") + track_end)
            })
            .collect();

        // share rows between tracks that do not overlap, shortest nearest the heads, so stubs and rows stay few
        let mut order: Vec<usize> = (0..nets.len()).collect();
        order.sort_by_key(|&i| (spans[i].1 - spans[i].0, spans[i].0));
        let mut rows: Vec<Vec<(Nm, Nm)>> = Vec::new();
        let mut row_of = vec![0; nets.len()];
        for i in order {
            let (x0, x1) = spans[i];
            let free = |row: &Vec<(Nm, Nm)>| row.iter().all(|&(a, b)| x1 + checked.track_space <= a || b + checked.track_space <= x0);
            let row = match rows.iter().position(free) {
                Some(row) => row,
                None => {
                    rows.push(Vec::new());
                    rows.len() - 1
                }
            };
            rows[row].push((x0, x1));
            row_of[i] = row;
        }

        for (j, net) in nets.iter().enumerate() {
            let y = l + head + r.met2_space.value + track / 2 + row_of[j] as Nm * track_pitch;
            let xs: Vec<Nm> = heads.iter().filter(|(_, n)| n == net).map(|(x, _)| *x).collect();
            let (x0, x1) = spans[j];
            let rect = Rect::new(x0, y - track / 2, x1, y + track / 2);
            part.add(Layer::Met2, rect, Some(net));
            if checked.ports.iter().any(|p| p == net) {
                part.label(Layer::Met2, &rect, net);
                part.pin(Layer::Met2, rect, net);
            }
            for x in xs {
                part.add(Layer::Met1, Rect::new(x - stub / 2, l + head / 2, x + stub / 2, y + stub_end), Some(net));
                part.add(Layer::Via, Rect::new(x - half_via, y - half_via, x + half_via, y + half_via), Some(net));
            }
        }
        if !top {
            part.flip_y(0);
            part.translate(0, l);
        }
        out.append(part);
    }
    ring_and_implants(kit, &strips, dummy_li, &mut out);
    out
}

/// Draw each resistor in a row of its own, rows one under the other and centred on one axis. Neighbouring
/// heads of one net are joined on metal 1, and each port takes a metal-2 pad over its heads.
fn draw_rows(kit: &Kit, desc: &ResArray, checked: &Checked) -> Layout {
    let r = &kit.rules;
    let grid = r.grid.value;
    let (w, l) = (checked.w, checked.l);
    let head = head_length(kit);
    let pitch = w + r.res_space.value;
    let row_pitch = l + 2 * head + checked.row_space;
    let via = r.via_size.value;
    let via_pitch = via + r.via_space.value;
    let via_inset = r.met1_via_enclosure_dir.value.max(r.met2_via_enclosure_dir.value);
    let mut out = Layout::new(&desc.name);

    // group the strips by row
    let count = checked.strips.iter().map(|s| s.row + 1).max().expect("an array has strips");
    let rows: Vec<Vec<&Strip>> = (0..count).map(|k| checked.strips.iter().filter(|s| s.row == k).collect()).collect();
    let widest = rows.iter().map(Vec::len).max().expect("an array has rows");

    let mut strips = Vec::new();
    let mut dummy_li = Vec::new();
    for (k, row) in rows.iter().enumerate() {
        let y = -(k as Nm) * row_pitch;
        let start = floor_grid((widest - row.len()) as Nm * pitch / 2, grid);
        let mut part = Layout::new("row");

        // draw poly from head to head and the body marker exactly over the body
        for i in 0..row.len() {
            let x = start + i as Nm * pitch;
            let rect = Rect::new(x, -head, x + w, l + head);
            part.add(Layer::Poly, rect, None);
            part.add(Layer::PolyRes, Rect::new(x, 0, x + w, l), None);
            strips.push(rect.translate(0, y));
        }

        // draw the heads of the top side, then mirror them for the bottom
        for top in [true, false] {
            let mut side = Layout::new("side");
            let mut pads: Vec<(Rect, &str)> = Vec::new();
            for (i, strip) in row.iter().enumerate() {
                let x = start + i as Nm * pitch;
                let net = if top { strip.top.as_str() } else { strip.bottom.as_str() };
                let (li, pad) = draw_head(kit, checked, x, net, &mut side);
                if strip.is_dummy() {
                    let li = if top { li } else { li.flip_y(0).translate(0, l) };
                    dummy_li.push(li.translate(0, y));
                } else {
                    pads.push((pad, net));
                }
            }

            // join each run of neighbouring heads of one net, and give a port a pad with vias on metal 2
            let mut i = 0;
            while i < pads.len() {
                let net = pads[i].1;
                let mut j = i;
                while j + 1 < pads.len() && pads[j + 1].1 == net {
                    j += 1;
                }
                let run = Rect::new(pads[i].0.x0, pads[i].0.y0, pads[j].0.x1, pads[i].0.y1);
                if j > i {
                    side.add(Layer::Met1, run, Some(net));
                }
                if checked.ports.iter().any(|p| p == net) {
                    let (vx, nx) = centre_run(run.x0 + via_inset, run.x1 - via_inset, via, via_pitch, grid)
                        .expect("a head holds one via");
                    let (vy, ny) = centre_run(run.y0 + via_inset, run.y1 - via_inset, via, via_pitch, grid)
                        .expect("a head holds one via");
                    for a in 0..nx as Nm {
                        for b in 0..ny as Nm {
                            let (cx, cy) = (vx + a * via_pitch, vy + b * via_pitch);
                            side.add(Layer::Via, Rect::new(cx, cy, cx + via, cy + via), Some(net));
                        }
                    }
                    side.add(Layer::Met2, run, Some(net));
                    side.label(Layer::Met2, &run, net);
                    side.pin(Layer::Met2, run, net);
                }
                i = j + 1;
            }
            if !top {
                side.flip_y(0);
                side.translate(0, l);
            }
            part.append(side);
        }
        part.translate(0, y);
        out.append(part);
    }
    ring_and_implants(kit, &strips, dummy_li, &mut out);
    out
}

/// Ring the strips, mark them for the resistor implants, tie the dummy heads to the ring and name VSS.
fn ring_and_implants(kit: &Kit, strips: &[Rect], dummy_li: Vec<Rect>, out: &mut Layout) {
    let r = &kit.rules;

    // ring the strips and tracks, clear of the heads by poly.9
    let core = out.bbox().expect("array has shapes");
    let ring = draw_tap_ring(kit, core.grow(r.res_diff_space.value), GROUND, Channel::N, out);

    // mark the strips for the resistor implants, and cover the whole ring with p+ implant
    let strips_box = bounding_box(strips.iter()).expect("array has strips");
    let rpm = strips_box.grow(r.rpm_enclosure.value);
    debug_assert!(rpm.width() >= r.rpm_width.value, "three strips are wider than rpm.1a");
    out.add(Layer::Rpm, rpm, None);
    out.add(Layer::Npc, strips_box.grow(r.res_npc_enclosure.value), None);
    out.add(Layer::Psdm, ring.outer.grow(r.implant_enclosure.value), None);

    // tie the dummy heads to the ring on li
    let centre = (strips_box.x0 + strips_box.x1) / 2;
    let band = r.li_width.value;
    for li in dummy_li {
        let strap = if li.x1 < centre {
            Rect::new(ring.li_inner.x0 - band, li.y0, li.x1, li.y1)
        } else {
            Rect::new(li.x0, li.y0, ring.li_inner.x1 + band, li.y1)
        };
        out.add(Layer::Li, strap, Some(GROUND));
    }

    let bottom = ring.bottom_band();
    out.label(Layer::Met1, &bottom, GROUND);
    out.pin(Layer::Met1, bottom, GROUND);
    out.pin(Layer::Met1, ring.top_band(), GROUND);
}
