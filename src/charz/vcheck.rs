//! The Verilog model against the Liberty file: same pins (and pg_pins under
//! USE_POWER_PINS), one specify path per Liberty edge arc with the same edge
//! and sense, and specify delays equal to the Liberty tables at the stated load.
//! Pure functions over text, so that planted faults are fast unit tests.

use crate::views::liberty::{num, Library};
use anyhow::{anyhow, bail, Result};

/// One edge-sensitive specify path: `(posedge PC => (X +: A)) = (d);`
#[derive(Debug, Clone, PartialEq)]
pub struct SpecPath {
    pub edge: String,
    pub clock: String,
    pub output: String,
    /// '+', '-' or ' ' (none)
    pub polarity: char,
    pub source: String,
    pub delays: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub name: String,
    /// (name, direction) in declaration order
    pub ports: Vec<(String, String)>,
    pub paths: Vec<SpecPath>,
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
    let mut dirs = std::collections::BTreeMap::new();
    for stmt in body[close + 2..].split(';') {
        let s = stmt.trim();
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
    let mut ports = Vec::new();
    for p in &port_names {
        let d = dirs.get(p).ok_or_else(|| anyhow!("module {name}: port {p} has no direction"))?;
        ports.push((p.clone(), d.clone()));
    }
    let mut paths = Vec::new();
    if let Some(sp) = body.find("specify") {
        let se = body[sp..].find("endspecify").ok_or_else(|| anyhow!("specify not closed"))? + sp;
        for stmt in body[sp + 7..se].split(';') {
            let s: String = stmt.split_whitespace().collect::<Vec<_>>().join(" ");
            if s.is_empty() || s.starts_with('$') {
                continue;
            }
            paths.push(parse_path(&s).ok_or_else(|| anyhow!("module {name}: cannot read the specify path '{s}'"))?);
        }
    }
    Ok(Model { name: name.to_string(), ports, paths })
}

/// `(posedge PC => (X +: A)) = (0.1, 0.2)`
fn parse_path(s: &str) -> Option<SpecPath> {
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
    let delays = d.split(',').map(|x| x.trim().parse::<f64>().ok()).collect::<Option<Vec<_>>>()?;
    Some(SpecPath { edge, clock, output, polarity, source: src.trim().to_string(), delays })
}

/// The rail an output follows: X <- A, X_N <- A_N.
fn rail_of(output: &str) -> String {
    output.replacen('X', "A", 1)
}

/// Checks the model text (both with and without USE_POWER_PINS) against the
/// Liberty cell; returns the mismatches (empty = match).
pub fn check(verilog: &str, lib: &Library, cell: &str, load_ff: f64) -> Result<Vec<String>> {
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
                if sp.source != rail_of(&p.name) {
                    miss.push(format!("{edge} {} -> {}: data source {} (expected {})", sp.clock, p.name, sp.source, rail_of(&p.name)));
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
    }
    Ok(miss)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn preprocess_keeps_active_branches() {
        let t = "a\n`ifdef P\nb\n`else\nc\n`endif\nd\n";
        assert_eq!(preprocess(t, &[]), "a\nc\nd\n");
        assert_eq!(preprocess(t, &["P"]), "a\nb\nd\n");
    }

    #[test]
    fn reads_paths() {
        let p = parse_path("(posedge PC => (X_N +: A_N)) = (0.6694)").unwrap();
        assert_eq!((p.edge.as_str(), p.output.as_str(), p.polarity, p.source.as_str()), ("posedge", "X_N", '+', "A_N"));
        assert_eq!(p.delays, vec![0.6694]);
        let p = parse_path("(negedge PC => (X : A)) = (0.01, 0.02)").unwrap();
        assert_eq!(p.polarity, ' ');
        assert_eq!(p.delays.len(), 2);
    }
}
