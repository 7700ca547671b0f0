use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use anyhow::{bail, Context, Result};
use thiserror::Error;

use crate::files::write_atomic;

/// MOS subcircuits whose parallel fingers are merged; other instances pass through.
pub const MOS_MODELS: [&str; 4] = ["sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"];

/// Parameters summed over the fingers; every other parameter must match for a merge.
const SUMMED: [&str; 6] = ["w", "ng", "as", "ad", "ps", "pd"];

#[derive(Debug, Error)]
#[error("line {line}: {what}: {text}")]
pub struct ParseError {
    pub line: usize,
    pub what: String,
    pub text: String,
}

/// What one merge did.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Summary {
    pub mos_in: usize,
    pub mos_out: usize,
}

// PARSING

/// A value with an optional SPICE scale suffix ("10u", "1.9p", "1e-6", "2meg").
pub fn parse_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    let value: f64 = mantissa.parse().ok()?;
    value.is_finite().then_some(value * scale)
}

/// A MOS finger as Magic writes it: Xname d g s b model key=value ...
#[derive(Clone, Debug)]
struct Mos {
    name: String,
    d: String,
    g: String,
    s: String,
    b: String,
    model: String,
    params: Vec<(String, String)>,
}

impl Mos {
    fn param(&self, key: &str) -> Option<&str> {
        self.params.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
    }

    fn number(&self, key: &str, line: usize, text: &str) -> Result<Option<f64>, ParseError> {
        match self.param(key) {
            None => Ok(None),
            Some(v) => match parse_number(v) {
                Some(x) => Ok(Some(x)),
                None => Err(ParseError { line, what: format!("{key}={v} is not a number"), text: text.into() }),
            },
        }
    }
}

/// One logical line of the netlist.
enum Line {
    Keep(String),
    Mos { mos: Mos, line: usize, text: String },
}

fn is_params(token: &str) -> bool {
    token.contains('=')
}

/// Splits "k=v" tokens, failing on an empty key or value.
fn params(tokens: &[&str], line: usize, text: &str) -> Result<Vec<(String, String)>, ParseError> {
    let mut out: Vec<(String, String)> = Vec::new();
    for t in tokens {
        let (k, v) = t.split_once('=').unwrap_or(("", ""));
        if k.is_empty() || v.is_empty() || v.contains('=') {
            return Err(ParseError { line, what: format!("bad parameter {t:?}"), text: text.into() });
        }
        let key = k.to_ascii_lowercase();
        if out.iter().any(|(seen, _)| *seen == key) {
            return Err(ParseError { line, what: format!("parameter {key} is given twice"), text: text.into() });
        }
        out.push((key, v.to_string()));
    }
    Ok(out)
}

fn parse_line(text: &str, line: usize) -> Result<Line, ParseError> {
    let err = |what: &str| ParseError { line, what: what.to_string(), text: text.to_string() };
    let tokens: Vec<&str> = text.split_whitespace().collect();
    let Some(first) = tokens.first() else {
        return Ok(Line::Keep(text.to_string()));
    };
    if first.starts_with('*') {
        return Ok(Line::Keep(text.to_string()));
    }
    if text.contains(';') || text.contains('$') {
        return Err(err("inline comments are not read"));
    }
    let lower = first.to_ascii_lowercase();
    match lower.chars().next().unwrap() {
        '.' => match lower.as_str() {
            ".subckt" if tokens.len() >= 2 && !tokens.iter().any(|t| is_params(t)) => Ok(Line::Keep(text.into())),
            ".ends" | ".end" if tokens.len() <= 2 => Ok(Line::Keep(text.into())),
            _ => Err(err("unknown or malformed control line")),
        },

        // Two-terminal parts: name, two nets, one value
        'c' | 'r' => {
            if tokens.len() != 4 || is_params(tokens[1]) || is_params(tokens[2]) || parse_number(tokens[3]).is_none() {
                return Err(err("expected NAME NET NET VALUE"));
            }
            Ok(Line::Keep(text.into()))
        }

        'x' => {
            let split = tokens.iter().position(|t| is_params(t)).unwrap_or(tokens.len());
            if split < 3 {
                return Err(err("an instance needs nets and a subcircuit name"));
            }
            if tokens[split..].iter().any(|t| !is_params(t)) {
                return Err(err("a net or name follows the parameters"));
            }
            let params = params(&tokens[split..], line, text)?;
            let model = tokens[split - 1];
            if !MOS_MODELS.contains(&model) {
                return Ok(Line::Keep(text.into()));
            }
            if split != 6 {
                return Err(err(&format!("{model} takes four nets (d g s b), {} given", split - 2)));
            }
            let mos = Mos {
                name: tokens[0].into(),
                d: tokens[1].into(),
                g: tokens[2].into(),
                s: tokens[3].into(),
                b: tokens[4].into(),
                model: model.into(),
                params,
            };
            for key in ["w", "l"] {
                if mos.number(key, line, text)?.is_none() {
                    return Err(err(&format!("{model} without {key}")));
                }
            }
            for key in SUMMED {
                mos.number(key, line, text)?;
            }
            Ok(Line::Mos { mos, line, text: text.into() })
        }
        _ => Err(err("unknown element")),
    }
}

/// Joins continuation lines (leading '+') onto the line before, keeping the first line's number.
fn logical_lines(text: &str) -> Result<Vec<(usize, String)>, ParseError> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let line = i + 1;
        if let Some(rest) = raw.trim_start().strip_prefix('+') {
            match out.last_mut() {
                Some((_, prev)) if !prev.trim_start().starts_with('*') && !prev.trim().is_empty() => {
                    prev.push(' ');
                    prev.push_str(rest.trim());
                }
                _ => {
                    return Err(ParseError { line, what: "continuation with no line to continue".into(), text: raw.into() })
                }
            }
        } else {
            out.push((line, raw.to_string()));
        }
    }
    Ok(out)
}

// MERGING

/// Fingers that may merge: model, l, gate, bulk, the unordered diffusion pair and every other parameter.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Key {
    subckt: usize,
    model: String,
    l_pm: i64,
    g: String,
    b: String,
    diffusion: (String, String),
    others: Vec<(String, String)>,
}

fn key(mos: &Mos, subckt: usize, line: usize, text: &str) -> Result<Key, ParseError> {
    let l = mos.number("l", line, text)?.unwrap();
    let (a, b) = if mos.d <= mos.s { (mos.d.clone(), mos.s.clone()) } else { (mos.s.clone(), mos.d.clone()) };
    let mut others: Vec<(String, String)> =
        mos.params.iter().filter(|(k, _)| k != "l" && !SUMMED.contains(&k.as_str())).cloned().collect();
    others.sort();
    Ok(Key {
        subckt,
        model: mos.model.clone(),
        l_pm: (l * 1e12).round() as i64,
        g: mos.g.clone(),
        b: mos.b.clone(),
        diffusion: (a, b),
        others,
    })
}

/// A length in um or an area in um2, as "200u" or "38p".
fn scaled(value: f64, scale: f64, suffix: &str) -> String {
    let x = ((value / scale) * 1e4).round() / 1e4;
    format!("{x}{suffix}")
}

/// The merged instance, with the first finger's name, nets and orientation.
fn merged_line(fingers: &[(Mos, usize, String)]) -> Result<String, ParseError> {
    let (first, first_line, first_text) = &fingers[0];
    let mut w = 0.0;
    let mut ng = 0.0;
    let mut on_drain = [0.0; 2]; // ad, pd on the first finger's drain net
    let mut on_source = [0.0; 2]; // as, ps on its source net
    let has_geometry: Vec<bool> = ["as", "ad", "ps", "pd"].iter().map(|k| first.param(k).is_some()).collect();
    for (mos, line, text) in fingers {
        let get = |k: &str| mos.number(k, *line, text);
        w += get("w")?.unwrap();
        ng += get("ng")?.unwrap_or(1.0);
        for (i, k) in ["as", "ad", "ps", "pd"].iter().enumerate() {
            if mos.param(k).is_some() != has_geometry[i] {
                return Err(ParseError {
                    line: *line,
                    what: format!("{k} is given on some fingers of {} and not on others", first.name),
                    text: text.clone(),
                });
            }
        }
        let (area_d, perim_d) = (get("ad")?.unwrap_or(0.0), get("pd")?.unwrap_or(0.0));
        let (area_s, perim_s) = (get("as")?.unwrap_or(0.0), get("ps")?.unwrap_or(0.0));
        if mos.d == first.d {
            on_drain[0] += area_d;
            on_drain[1] += perim_d;
            on_source[0] += area_s;
            on_source[1] += perim_s;
        } else {
            on_drain[0] += area_s;
            on_drain[1] += perim_s;
            on_source[0] += area_d;
            on_source[1] += perim_d;
        }
    }
    if ng.fract() != 0.0 {
        return Err(ParseError { line: *first_line, what: "ng is not a whole number".into(), text: first_text.clone() });
    }

    let mut out = format!("{} {} {} {} {} {}", first.name, first.d, first.g, first.s, first.b, first.model);
    for (k, v) in &first.params {
        let value = match k.as_str() {
            "w" => scaled(w, 1e-6, "u"),
            "ng" => continue,
            "as" => scaled(on_source[0], 1e-12, "p"),
            "ad" => scaled(on_drain[0], 1e-12, "p"),
            "ps" => scaled(on_source[1], 1e-6, "u"),
            "pd" => scaled(on_drain[1], 1e-6, "u"),
            // Magic writes pre_layout=0, with which the kit's models drop the gate-to-contact
            // fringe and part of the overlap (about 100 fF of swp's gate) for the extractor to add.
            // Magic adds only the wiring, so the merged device keeps the models' own estimate.
            "pre_layout" => "1".to_string(),
            _ => v.clone(),
        };
        write!(out, " {k}={value}").unwrap();
    }
    write!(out, " ng={ng}").unwrap();
    Ok(out)
}

enum Slot {
    Text(String),
    Group(Key),
}

/// Merges the parallel fingers of every MOS device in a netlist's text; other lines are kept as they are.
pub fn merge_text(text: &str) -> Result<(String, Summary)> {
    let mut parsed: Vec<Line> = Vec::new();
    for (line, logical) in logical_lines(text)? {
        parsed.push(parse_line(&logical, line)?);
    }

    // Group the fingers; each group is written where its first finger stood
    let mut subckt = 0;
    let mut groups: BTreeMap<Key, Vec<(Mos, usize, String)>> = BTreeMap::new();
    let mut slots: Vec<Slot> = Vec::new();
    let mut mos_in = 0;
    for entry in parsed {
        match entry {
            Line::Keep(text) => {
                if text.trim_start().to_ascii_lowercase().starts_with(".subckt") {
                    subckt += 1;
                }
                slots.push(Slot::Text(text));
            }
            Line::Mos { mos, line, text } => {
                mos_in += 1;
                let k = key(&mos, subckt, line, &text)?;
                let group = groups.entry(k.clone()).or_default();
                if group.is_empty() {
                    slots.push(Slot::Group(k));
                }
                group.push((mos, line, text));
            }
        }
    }

    let mut out = String::new();
    for slot in &slots {
        match slot {
            Slot::Text(text) => out.push_str(text),
            Slot::Group(k) => out.push_str(&merged_line(&groups[k])?),
        }
        out.push('\n');
    }
    Ok((out, Summary { mos_in, mos_out: groups.len() }))
}

/// Reads Magic's extracted netlist, merges its fingers and writes the result atomically.
pub fn merge_file(input: &Path, output: &Path) -> Result<Summary> {
    let text = std::fs::read_to_string(input).with_context(|| format!("reading {}", input.display()))?;
    let (merged, summary) = merge_text(&text).with_context(|| format!("in {}", input.display()))?;
    if summary.mos_in == 0 {
        bail!("{} holds no {} instance", input.display(), MOS_MODELS.join(" or "));
    }
    write_atomic(output, merged.as_bytes())?;
    Ok(summary)
}
