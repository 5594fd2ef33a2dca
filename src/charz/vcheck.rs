//! The Verilog model against the Liberty file: same pins (and pg_pins under
//! USE_POWER_PINS), one specify path per Liberty edge arc with the same edge
//! and sense and, as its data source, the input rail whose value the output
//! takes by the spec's function (`CellPins::source`), specify delays equal to
//! the Liberty tables at the stated load,
//! and one `$setuphold` per input pin and edge whose setup and hold limits are
//! the Liberty's setup_rising and hold_rising constraints of that edge. The
//! limits are specparams that the behavioural windows use too.
//! Pure functions over text, so that planted faults are fast unit tests.
//!
//! `rewrite` puts the Liberty's numbers into the model's specparams (between
//! the BEGIN and END LIBERTY NUMBERS lines); `rotary lib verilog` runs it.

use super::CellPins;
use crate::views::liberty::{num, Library};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// One edge-sensitive specify path: `(posedge PC => (X +: A)) = (d);`
#[derive(Debug, Clone, PartialEq)]
pub struct SpecPath {
    pub edge: String,
    pub clock: String,
    pub output: String,
    /// '+', '-' or ' ' (none)
    pub polarity: char,
    pub source: String,
    /// the delays, specparams resolved
    pub delays: Vec<f64>,
}

/// One timing check: `$setuphold(posedge PC, negedge A, setup, hold, notifier);`
#[derive(Debug, Clone, PartialEq)]
pub struct TimingCheck {
    /// `$setuphold`, `$setup`, ...
    pub task: String,
    pub ref_edge: String,
    pub ref_signal: String,
    pub data_edge: String,
    pub data_signal: String,
    /// the limits, specparams resolved
    pub limits: Vec<f64>,
    /// the specparam each limit names (None: a number written in place)
    pub limit_names: Vec<Option<String>>,
    pub notifier: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub name: String,
    /// (name, direction) in declaration order
    pub ports: Vec<(String, String)>,
    pub paths: Vec<SpecPath>,
    pub checks: Vec<TimingCheck>,
    pub specparams: BTreeMap<String, f64>,
    /// identifiers used outside the specify block and the specparam declarations
    pub behaviour_names: BTreeSet<String>,
    /// identifiers in the behaviour's event controls `@( .. )`
    pub event_names: BTreeSet<String>,
}

/// Keeps the text of `ifdef/`ifndef/`else/`endif branches that are active when
/// the macros in `defined` are defined (nesting allowed).
pub fn preprocess(text: &str, defined: &[&str]) -> String {
    let mut out = String::new();
    let mut stack: Vec<(bool, bool)> = Vec::new(); // (this branch active, parent active)
    let active = |s: &Vec<(bool, bool)>| s.last().map_or(true, |(a, p)| *a && *p);
    for line in text.lines() {
        let t = line.trim();
        let word = |p: &str| t.strip_prefix(p).map(|r| r.split_whitespace().next().unwrap_or("").to_string());
        if let Some(m) = word("`ifdef") {
            let p = active(&stack);
            stack.push((defined.contains(&m.as_str()), p));
        } else if let Some(m) = word("`ifndef") {
            let p = active(&stack);
            stack.push((!defined.contains(&m.as_str()), p));
        } else if t.starts_with("`else") {
            if let Some(top) = stack.last_mut() {
                top.0 = !top.0;
            }
        } else if t.starts_with("`endif") {
            stack.pop();
        } else if active(&stack) {
            out.push_str(line);
            out.push('\n');
        }
    }
    out
}

fn strip_comments(text: &str) -> String {
    let mut s = String::new();
    let mut rest = text;
    while let Some(i) = rest.find("/*") {
        s.push_str(&rest[..i]);
        rest = rest[i + 2..].split_once("*/").map(|x| x.1).unwrap_or("");
    }
    s.push_str(rest);
    s.lines().map(|l| l.split("//").next().unwrap_or("")).collect::<Vec<_>>().join("\n")
}

/// `specparam a = 1.0, b = -2.5` -> [(a, 1.0), (b, -2.5)]
fn parse_specparam(stmt: &str) -> Result<Vec<(String, f64)>> {
    let rest = stmt.trim().strip_prefix("specparam").unwrap_or("");
    let mut v = Vec::new();
    for item in rest.split(',') {
        let (n, x) = item.split_once('=').ok_or_else(|| anyhow!("specparam '{}' has no value", item.trim()))?;
        let x = x.trim();
        let val: f64 = x.parse().map_err(|_| anyhow!("specparam {}: value '{x}' is not a number", n.trim()))?;
        v.push((n.trim().to_string(), val));
    }
    Ok(v)
}

fn identifiers(text: &str) -> BTreeSet<String> {
    let mut set = BTreeSet::new();
    let mut cur = String::new();
    for c in text.chars().chain(std::iter::once(' ')) {
        if c.is_ascii_alphanumeric() || c == '_' || c == '$' {
            cur.push(c);
        } else {
            if cur.chars().next().map_or(false, |f| f.is_ascii_alphabetic() || f == '_') {
                set.insert(cur.clone());
            }
            cur.clear();
        }
    }
    set
}

/// A number or a specparam's name.
fn resolve(x: &str, sp: &BTreeMap<String, f64>) -> Option<(f64, Option<String>)> {
    let x = x.trim();
    if let Ok(v) = x.parse::<f64>() {
        return Some((v, None));
    }
    sp.get(x).map(|v| (*v, Some(x.to_string())))
}

/// Reads the module `name` of a (preprocessed) Verilog text.
pub fn read_model(text: &str, name: &str) -> Result<Model> {
    let t = strip_comments(text);
    let start = t.find(&format!("module {name}")).ok_or_else(|| anyhow!("no module {name}"))?;
    let body = &t[start..];
    let end = body.find("endmodule").ok_or_else(|| anyhow!("module {name} has no endmodule"))?;
    let body = &body[..end];
    let open = body.find('(').ok_or_else(|| anyhow!("module {name}: no port list"))?;
    let close = body[open..].find(");").ok_or_else(|| anyhow!("module {name}: port list not closed"))? + open;
    let port_names: Vec<String> = body[open + 1..close].split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect();
    let (sp_start, sp_end) = match body.find("specify") {
        Some(sp) => (sp, body[sp..].find("endspecify").ok_or_else(|| anyhow!("module {name}: specify not closed"))? + sp),
        None => (body.len(), body.len()),
    };
    let mut dirs = BTreeMap::new();
    let mut specparams = BTreeMap::new();
    let mut behaviour = String::new();
    for stmt in body[close + 2..].split(';') {
        let s = stmt.trim();
        if s.starts_with("specparam") && s[9..].starts_with(char::is_whitespace) {
            for (n, v) in parse_specparam(s).with_context(|| format!("module {name}"))? {
                if specparams.insert(n.clone(), v).is_some() {
                    bail!("module {name}: specparam {n} is declared twice");
                }
            }
            continue;
        }
        for d in ["input", "output", "inout"] {
            if let Some(rest) = s.strip_prefix(d) {
                if rest.starts_with(char::is_whitespace) {
                    for n in rest.split(',') {
                        let n = n.split_whitespace().last().unwrap_or("").to_string();
                        dirs.insert(n, d.to_string());
                    }
                }
            }
        }
    }
    // the behaviour: everything outside the specify block, specparam declarations left out
    for stmt in body[close + 2..sp_start].split(';').chain(body[(sp_end + "endspecify".len()).min(body.len())..].split(';')) {
        if !stmt.trim().starts_with("specparam") {
            behaviour.push_str(stmt);
            behaviour.push(';');
        }
    }
    let mut ports = Vec::new();
    for p in &port_names {
        let d = dirs.get(p).ok_or_else(|| anyhow!("module {name}: port {p} has no direction"))?;
        ports.push((p.clone(), d.clone()));
    }
    let mut paths = Vec::new();
    let mut checks = Vec::new();
    if sp_start < body.len() {
        for stmt in body[sp_start + 7..sp_end].split(';') {
            let s: String = stmt.split_whitespace().collect::<Vec<_>>().join(" ");
            if s.is_empty() || s.starts_with("specparam ") {
                continue;
            }
            if s.starts_with('$') {
                checks.push(parse_check(&s, &specparams).with_context(|| format!("module {name}: cannot read the timing check '{s}'"))?);
                continue;
            }
            paths.push(parse_path(&s, &specparams).ok_or_else(|| anyhow!("module {name}: cannot read the specify path '{s}'"))?);
        }
    }
    let mut events = String::new();
    let mut rest = behaviour.as_str();
    while let Some(i) = rest.find('@') {
        rest = rest[i + 1..].trim_start();
        if let Some(r) = rest.strip_prefix('(') {
            let e = r.find(')').unwrap_or(r.len());
            events.push_str(&r[..e]);
            events.push(' ');
        }
    }
    Ok(Model {
        name: name.to_string(),
        ports,
        paths,
        checks,
        specparams,
        behaviour_names: identifiers(&behaviour),
        event_names: identifiers(&events),
    })
}

/// `(posedge PC => (X +: A)) = (0.1, 0.2)`; a delay may name a specparam.
fn parse_path(s: &str, sp: &BTreeMap<String, f64>) -> Option<SpecPath> {
    // the assignment is the last '=' (the one in "=>" comes first)
    let eq = s.rfind('=')?;
    let rhs = &s[eq + 1..];
    let head = s.strip_prefix('(')?;
    let mut w = head.split_whitespace();
    let edge = w.next()?.to_string();
    if edge != "posedge" && edge != "negedge" {
        return None;
    }
    let clock = w.next()?.to_string();
    let after = head.split_once("=>")?.1.trim();
    let inner = after.strip_prefix('(')?;
    let inner = &inner[..inner.find(')')?];
    let (out, src) = inner.split_once(':')?;
    let out = out.trim();
    let (output, polarity) = match out.chars().last()? {
        '+' | '-' => (out[..out.len() - 1].trim().to_string(), out.chars().last()?),
        _ => (out.to_string(), ' '),
    };
    let d = rhs.trim().trim_start_matches('(').trim_end_matches(')');
    let delays = d.split(',').map(|x| resolve(x, sp).map(|r| r.0)).collect::<Option<Vec<_>>>()?;
    Some(SpecPath { edge, clock, output, polarity, source: src.trim().to_string(), delays })
}

/// `$setuphold(posedge PC, negedge A, ts, th, notifier)`
fn parse_check(s: &str, sp: &BTreeMap<String, f64>) -> Result<TimingCheck> {
    let open = s.find('(').ok_or_else(|| anyhow!("no argument list"))?;
    let task = s[..open].trim().to_string();
    let args_text = s[open + 1..].trim_end().strip_suffix(')').ok_or_else(|| anyhow!("argument list not closed"))?;
    let args: Vec<&str> = args_text.split(',').map(|a| a.trim()).collect();
    let event = |a: &str| -> Result<(String, String)> {
        // a condition (`&&& c`) is kept out of the signal's name
        let a = a.split("&&&").next().unwrap_or("").trim();
        let mut w = a.split_whitespace();
        let first = w.next().ok_or_else(|| anyhow!("an empty event"))?;
        match first {
            "posedge" | "negedge" => Ok((first.to_string(), w.next().ok_or_else(|| anyhow!("{first} of nothing"))?.to_string())),
            _ => Ok((String::new(), first.to_string())),
        }
    };
    let (nlim, data_first) = match task.as_str() {
        "$setuphold" | "$recrem" => (2, false),
        "$setup" => (1, true),
        "$hold" | "$recovery" | "$removal" | "$skew" => (1, false),
        _ => bail!("unknown timing check {task}"),
    };
    if args.len() < 2 + nlim {
        bail!("{task} needs {} arguments, has {}", 2 + nlim, args.len());
    }
    let (r, d) = if data_first { (args[1], args[0]) } else { (args[0], args[1]) };
    let (ref_edge, ref_signal) = event(r)?;
    let (data_edge, data_signal) = event(d)?;
    let mut limits = Vec::new();
    let mut limit_names = Vec::new();
    for a in &args[2..2 + nlim] {
        let (v, n) = resolve(a, sp).ok_or_else(|| anyhow!("the limit '{a}' is neither a number nor a specparam"))?;
        limits.push(v);
        limit_names.push(n);
    }
    let notifier = args.get(2 + nlim).map(|n| n.to_string()).unwrap_or_default();
    Ok(TimingCheck { task, ref_edge, ref_signal, data_edge, data_signal, limits, limit_names, notifier })
}

/// The rail an output follows: X <- A, X_N <- A_N.
/// The Liberty's scalar constraint of `pin` (setup_rising or hold_rising, rise or fall).
fn constraint(lib_pin: &crate::views::liberty::Pin, related: &str, timing_type: &str, kind: &str) -> Option<f64> {
    lib_pin.table(related, timing_type, kind).ok().and_then(|t| t.values.first().copied())
}

/// Checks the model text (with and without USE_POWER_PINS, and as Icarus
/// Verilog reads it) against the Liberty cell; returns the mismatches (empty = match).
pub fn check(verilog: &str, lib: &Library, pins: &CellPins, load_ff: f64) -> Result<Vec<String>> {
    let cell = pins.cell.as_str();
    let c = lib.cell(cell)?;
    let mut miss = Vec::new();
    for power in [false, true] {
        let defs: &[&str] = if power { &["USE_POWER_PINS"] } else { &[] };
        let m = read_model(&preprocess(verilog, defs), cell)?;
        let mut want: Vec<(String, String)> = c.pins.iter().map(|p| (p.name.clone(), p.direction.clone())).collect();
        if power {
            want.extend(c.pg_pins.iter().map(|(n, _)| (n.clone(), "inout".to_string())));
        }
        let mut got = m.ports.clone();
        want.sort();
        got.sort();
        if want != got {
            miss.push(format!("ports{}: Verilog {got:?} vs Liberty {want:?}", if power { " (USE_POWER_PINS)" } else { "" }));
        }
        if power {
            continue;
        }
        // Icarus Verilog leaves the timing checks out (it cannot run them): the
        // numbers and the paths it simulates must be the same ones
        let icarus = read_model(&preprocess(verilog, &["__ICARUS__"]), cell)?;
        if icarus.specparams != m.specparams || icarus.paths != m.paths {
            miss.push("the model that Icarus Verilog reads (__ICARUS__) has other specparams or specify paths".to_string());
        }
        // every Liberty edge arc has its specify path, with the same numbers
        let mut used = vec![false; m.paths.len()];
        for p in &c.pins {
            for t in &p.timings {
                let (edge, kind) = match t.timing_type.as_str() {
                    "rising_edge" => ("posedge", "cell_rise"),
                    "falling_edge" => ("negedge", "cell_fall"),
                    _ => continue,
                };
                let found: Vec<usize> =
                    (0..m.paths.len()).filter(|&i| m.paths[i].edge == edge && m.paths[i].clock == t.related_pin && m.paths[i].output == p.name).collect();
                if found.len() != 1 {
                    miss.push(format!("{} {edge} {} -> {}: {} specify paths, expected 1", cell, t.related_pin, p.name, found.len()));
                    continue;
                }
                used[found[0]] = true;
                let sp = &m.paths[found[0]];
                // the input rail whose evaluate-phase value the output takes (spec [[cell]])
                let want_src = pins.source(&p.name).unwrap_or("(none: not an output of the spec's cell)");
                if sp.source != want_src {
                    miss.push(format!("{edge} {} -> {}: data source {} (expected {want_src})", sp.clock, p.name, sp.source));
                }
                // sense: X follows its rail on the evaluate edge; the recover edge has none
                let want_pol = if edge == "posedge" { '+' } else { ' ' };
                if sp.polarity != want_pol {
                    miss.push(format!("{edge} {} -> {}: polarity '{}' (expected '{}')", sp.clock, p.name, sp.polarity, want_pol));
                }
                let tb = match t.tables.iter().find(|x| x.kind == kind) {
                    Some(tb) => tb,
                    None => {
                        miss.push(format!("{}: Liberty arc {} has no {kind}", p.name, t.timing_type));
                        continue;
                    }
                };
                if !tb.index_1.iter().any(|x| (x - load_ff).abs() < 1e-9) {
                    bail!("the Liberty {kind} table of {} has no index point at {load_ff} fF", p.name);
                }
                let want_d = num(tb.at(load_ff));
                if sp.delays.len() != 1 || num(sp.delays[0]) != want_d {
                    miss.push(format!("{edge} {} -> {}: specify delay {:?} vs Liberty {kind} {want_d} at {load_ff} fF", sp.clock, p.name, sp.delays));
                }
            }
        }
        for (i, u) in used.iter().enumerate() {
            if !u {
                miss.push(format!("specify path {:?} has no Liberty arc", m.paths[i]));
            }
        }
        // every Liberty setup/hold pair of an input pin and edge has its $setuphold
        let mut used = vec![false; m.checks.len()];
        for p in &c.pins {
            let mut related: Vec<&str> = p
                .timings
                .iter()
                .filter(|t| t.timing_type == "setup_rising" || t.timing_type == "hold_rising")
                .map(|t| t.related_pin.as_str())
                .collect();
            related.dedup();
            for rel in related {
                for (edge, kind) in [("posedge", "rise_constraint"), ("negedge", "fall_constraint")] {
                    let what = format!("$setuphold(posedge {rel}, {edge} {})", p.name);
                    let (Some(su), Some(ho)) = (constraint(p, rel, "setup_rising", kind), constraint(p, rel, "hold_rising", kind)) else {
                        miss.push(format!("{what}: the Liberty pin {} lacks the setup_rising or hold_rising {kind}", p.name));
                        continue;
                    };
                    let found: Vec<usize> = (0..m.checks.len())
                        .filter(|&i| {
                            let k = &m.checks[i];
                            k.ref_edge == "posedge" && k.ref_signal == rel && k.data_edge == edge && k.data_signal == p.name
                        })
                        .collect();
                    if found.len() != 1 {
                        miss.push(format!("{what}: {} timing checks, expected 1", found.len()));
                        continue;
                    }
                    used[found[0]] = true;
                    let k = &m.checks[found[0]];
                    if k.task != "$setuphold" {
                        miss.push(format!("{what}: is a {} (expected $setuphold with setup and hold)", k.task));
                        continue;
                    }
                    for (i, (name, want)) in [("setup", su), ("hold", ho)].iter().enumerate() {
                        if num(k.limits[i]) != num(*want) {
                            let tt = if i == 0 { "setup_rising" } else { "hold_rising" };
                            miss.push(format!("{what}: {name} limit {} vs Liberty {tt} {kind} {}", num(k.limits[i]), num(*want)));
                        }
                    }
                    if k.notifier.is_empty() {
                        miss.push(format!("{what}: no notifier (a violation must make the outputs x)"));
                    } else if !m.event_names.contains(&k.notifier) {
                        miss.push(format!("{what}: no process waits on the notifier {} (@({0}))", k.notifier));
                    }
                    // the behavioural windows use the same numbers
                    for n in k.limit_names.iter() {
                        match n {
                            None => miss.push(format!("{what}: a limit written as a number, not a specparam that the behaviour shares")),
                            Some(n) if !m.behaviour_names.contains(n) => {
                                miss.push(format!("{what}: the behaviour does not use the specparam {n}"))
                            }
                            _ => {}
                        }
                    }
                }
            }
        }
        for (i, u) in used.iter().enumerate() {
            if !u {
                miss.push(format!("timing check {:?} has no Liberty constraint", m.checks[i]));
            }
        }
    }
    Ok(miss)
}

/// Where a specparam of the LIBERTY NUMBERS block comes from, by its name:
///   tpd_<clock>_<output>_<rise|fall>    cell_rise of rising_edge / cell_fall of falling_edge, at the load
///   tsetup_<input>_<rise|fall>          setup_rising rise_constraint / fall_constraint
///   thold_<input>_<rise|fall>           hold_rising rise_constraint / fall_constraint
/// Pin names are matched in lower case (x_n is X_N).
pub fn liberty_number(name: &str, lib: &Library, cell: &str, load_ff: f64) -> Result<f64> {
    let c = lib.cell(cell)?;
    let pin_of = |low: &str| c.pins.iter().find(|p| p.name.to_lowercase() == low);
    let (stem, edge) = name.rsplit_once('_').ok_or_else(|| anyhow!("specparam {name}: no _rise or _fall"))?;
    let rise = match edge {
        "rise" => true,
        "fall" => false,
        _ => bail!("specparam {name}: ends in neither _rise nor _fall"),
    };
    if let Some(rest) = stem.strip_prefix("tpd_") {
        let clock = c.pins.iter().find(|p| p.clock && rest.starts_with(&format!("{}_", p.name.to_lowercase())));
        let clock = clock.ok_or_else(|| anyhow!("specparam {name}: no clock pin of {cell} after tpd_"))?;
        let out = &rest[clock.name.len() + 1..];
        let pin = pin_of(out).ok_or_else(|| anyhow!("specparam {name}: {cell} has no pin '{out}'"))?;
        let (tt, kind) = if rise { ("rising_edge", "cell_rise") } else { ("falling_edge", "cell_fall") };
        let t = pin.table(&clock.name, tt, kind)?;
        if !t.index_1.iter().any(|x| (x - load_ff).abs() < 1e-9) {
            bail!("the Liberty {kind} table of {} has no index point at {load_ff} fF", pin.name);
        }
        return Ok(t.at(load_ff));
    }
    let (tt, rest) = if let Some(r) = stem.strip_prefix("tsetup_") {
        ("setup_rising", r)
    } else if let Some(r) = stem.strip_prefix("thold_") {
        ("hold_rising", r)
    } else {
        bail!("specparam {name}: starts with none of tpd_, tsetup_, thold_");
    };
    let pin = pin_of(rest).ok_or_else(|| anyhow!("specparam {name}: {cell} has no pin '{rest}'"))?;
    let kind = if rise { "rise_constraint" } else { "fall_constraint" };
    let clock = c.pins.iter().find(|p| p.clock).ok_or_else(|| anyhow!("{cell} has no clock pin"))?;
    let t = pin.table(&clock.name, tt, kind)?;
    t.values.first().copied().ok_or_else(|| anyhow!("pin {}: the {tt} {kind} has no value", pin.name))
}

const BEGIN: &str = "// BEGIN LIBERTY NUMBERS";
const END: &str = "// END LIBERTY NUMBERS";

/// The model text with every specparam between the BEGIN and END LIBERTY
/// NUMBERS lines set to the Liberty's figure (written as the Liberty writes
/// it), and the BEGIN line naming `lib_name`. Also the list of changes
/// ("name: old -> new"). Fails, naming what is wrong, when the block is
/// missing, a name is not a Liberty figure, or the result does not then match
/// the Liberty (`check`).
pub fn rewrite(verilog: &str, lib: &Library, lib_name: &str, pins: &CellPins, load_ff: f64) -> Result<(String, Vec<String>)> {
    let cell = pins.cell.as_str();
    let b = verilog.find(BEGIN).ok_or_else(|| anyhow!("no '{BEGIN}' line"))?;
    let e = verilog[b..].find(END).ok_or_else(|| anyhow!("no '{END}' line after '{BEGIN}'"))? + b;
    let mut out = String::from(&verilog[..b]);
    let mut changes = Vec::new();
    // the lines after BEGIN, the last one (END's indentation) without its newline
    let mut lines = verilog[b..e].split_inclusive('\n');
    lines.next();
    out.push_str(&format!("{BEGIN} (rotary lib verilog, from {lib_name})\n"));
    for l in lines {
        let t = l.trim();
        if let Some(rest) = t.strip_prefix("specparam ") {
            let (n, old) = rest.trim_end_matches(';').split_once('=').ok_or_else(|| anyhow!("cannot read '{t}'"))?;
            let (n, old) = (n.trim(), old.trim());
            let new = num(liberty_number(n, lib, cell, load_ff)?);
            if new != old {
                changes.push(format!("{n}: {old} -> {new}"));
            }
            let indent = &l[..l.len() - l.trim_start().len()];
            out.push_str(&format!("{indent}specparam {n} = {new};\n"));
        } else {
            out.push_str(l);
        }
    }
    out.push_str(&verilog[e..]);
    let miss = check(&out, lib, pins, load_ff)?;
    if !miss.is_empty() {
        bail!("with the Liberty's numbers the model still differs from it:\n{}", miss.join("\n"));
    }
    Ok((out, changes))
}

/// Rewrites the model file `model` from the Liberty file `liberty` (atomically;
/// nothing is written when it fails). Returns the changes.
pub fn rewrite_file(model: &Path, liberty: &Path, pins: &CellPins, load_ff: f64) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(model).with_context(|| format!("{}: cannot read the Verilog model", model.display()))?;
    let lib = Library::read(liberty)?;
    let rel = liberty.strip_prefix(crate::paths::root()).unwrap_or(liberty);
    let (new, changes) = rewrite(&text, &lib, &rel.display().to_string(), pins, load_ff)
        .with_context(|| format!("{}: cannot take the numbers of {}", model.display(), liberty.display()))?;
    if new != text {
        crate::paths::write_atomic(model, new)?;
    }
    Ok(changes)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn preprocess_keeps_active_branches() {
        let t = "a\n`ifdef P\nb\n`else\nc\n`endif\nd\n";
        assert_eq!(preprocess(t, &[]), "a\nc\nd\n");
        assert_eq!(preprocess(t, &["P"]), "a\nb\nd\n");
        let t = "a\n`ifndef Q\nb\n`endif\n";
        assert_eq!(preprocess(t, &["Q"]), "a\n");
    }

    #[test]
    fn reads_paths() {
        let sp = BTreeMap::from([("d".to_string(), 0.5)]);
        let p = parse_path("(posedge PC => (X_N +: A_N)) = (0.6694)", &sp).unwrap();
        assert_eq!((p.edge.as_str(), p.output.as_str(), p.polarity, p.source.as_str()), ("posedge", "X_N", '+', "A_N"));
        assert_eq!(p.delays, vec![0.6694]);
        let p = parse_path("(negedge PC => (X : A)) = (0.01, 0.02)", &sp).unwrap();
        assert_eq!(p.polarity, ' ');
        assert_eq!(p.delays.len(), 2);
        assert_eq!(parse_path("(negedge PC => (X : A)) = d", &sp).unwrap().delays, vec![0.5]);
        assert!(parse_path("(negedge PC => (X : A)) = nosuch", &sp).is_none());
    }

    #[test]
    fn reads_timing_checks() {
        let sp = BTreeMap::from([("ts".to_string(), -12.5), ("th".to_string(), 38.0)]);
        let k = parse_check("$setuphold(posedge PC, negedge A_N, ts, th, notifier)", &sp).unwrap();
        assert_eq!((k.ref_edge.as_str(), k.ref_signal.as_str(), k.data_edge.as_str(), k.data_signal.as_str()), ("posedge", "PC", "negedge", "A_N"));
        assert_eq!(k.limits, vec![-12.5, 38.0]);
        assert_eq!(k.limit_names, vec![Some("ts".to_string()), Some("th".to_string())]);
        assert_eq!(k.notifier, "notifier");
        // $setup names the data event first
        let k = parse_check("$setup(posedge A &&& en, posedge PC, 1.5)", &sp).unwrap();
        assert_eq!((k.ref_signal.as_str(), k.data_signal.as_str(), k.limits[0], k.notifier.as_str()), ("PC", "A", 1.5, ""));
        assert!(parse_check("$setuphold(posedge PC, posedge A, ts)", &sp).is_err());
        let e = parse_check("$setuphold(posedge PC, posedge A, ts, nosuch, n)", &sp).unwrap_err().to_string();
        assert!(e.contains("'nosuch'"), "{e}");
    }

    #[test]
    fn specparams_must_be_numbers() {
        assert_eq!(parse_specparam("specparam a = 1.5, b = -2").unwrap(), vec![("a".to_string(), 1.5), ("b".to_string(), -2.0)]);
        let e = parse_specparam("specparam a = b + 1").unwrap_err().to_string();
        assert!(e.contains("specparam a") && e.contains("not a number"), "{e}");
    }
}
