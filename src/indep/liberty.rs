//! The independent bench's own Liberty reader (no code of views/liberty.rs,
//! which writes the files): groups `name (args) { ... }`, simple attributes
//! `name : value ;` and complex attributes `name (v, v, ...) ;`. Enough to
//! pull a table, a pin's or a cell's attribute out of a file.

use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attr(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(k, _)| k == name).map(|(_, v)| v.as_str())
    }
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(k, _)| k == name).map(|(_, v)| v.as_slice())
    }
    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
    pub fn child(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.kind == kind && g.args.first().map(|a| a.as_str()) == Some(arg))
    }
}

/// The table `kind` (e.g. cell_rise) of the `timing_type` arc of `pin` in
/// `cell`, related to `related` (e.g. "PC"). A table without its own index_1
/// takes its template's.
pub fn table(lib: &Group, cell: &str, pin: &str, related: &str, timing_type: &str, kind: &str) -> Result<Table> {
    let c = lib.child("cell", cell).with_context(|| format!("no cell {cell}"))?;
    let p = c.child("pin", pin).with_context(|| format!("cell {cell} has no pin {pin}"))?;
    let t = p
        .children("timing")
        .find(|t| t.attr("related_pin") == Some(related) && t.attr("timing_type") == Some(timing_type))
        .with_context(|| format!("pin {pin} has no {timing_type} arc from {related}"))?;
    let g = t.groups.iter().find(|g| g.kind == kind).with_context(|| format!("pin {pin} {timing_type} has no {kind}"))?;
    let mut tb = Table::of(g).with_context(|| format!("pin {pin} {timing_type} {kind}"))?;
    if tb.index_1.is_empty() && tb.values.len() > 1 {
        let name = g.args.first().cloned().unwrap_or_default();
        let tmpl = lib.child("lu_table_template", &name).with_context(|| format!("no template {name}"))?;
        tb.index_1 = numbers(tmpl.complex("index_1").with_context(|| format!("template {name} has no index_1"))?)?;
        if tb.index_1.len() != tb.values.len() {
            bail!("pin {pin} {kind}: {} values for {} index points of {name}", tb.values.len(), tb.index_1.len());
        }
    }
    Ok(tb)
}

/// A pin's `capacitance`.
pub fn pin_cap(lib: &Group, cell: &str, pin: &str) -> Result<f64> {
    pin_number(lib, cell, pin, "capacitance")
}

/// A simple attribute of a cell (e.g. `area`), as a number.
pub fn cell_number(lib: &Group, cell: &str, name: &str) -> Result<f64> {
    let c = lib.child("cell", cell).with_context(|| format!("no cell {cell}"))?;
    let v = c.attr(name).with_context(|| format!("cell {cell} has no {name}"))?;
    v.parse().with_context(|| format!("cell {cell}: {name} '{v}' is not a number"))
}

/// A simple attribute of a pin (e.g. `max_capacitance`), as a number.
pub fn pin_number(lib: &Group, cell: &str, pin: &str, name: &str) -> Result<f64> {
    let c = lib.child("cell", cell).with_context(|| format!("no cell {cell}"))?;
    let p = c.child("pin", pin).with_context(|| format!("cell {cell} has no pin {pin}"))?;
    let v = p.attr(name).with_context(|| format!("pin {pin} has no {name}"))?;
    v.parse().with_context(|| format!("pin {pin}: {name} '{v}' is not a number"))
}

/// A 2-D (or 1-D) lookup table.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i1][i2]
    pub values: Vec<Vec<f64>>,
}

fn numbers(s: &[String]) -> Result<Vec<f64>> {
    let mut v = Vec::new();
    for part in s {
        for x in part.split(',') {
            let x = x.trim();
            if x.is_empty() {
                continue;
            }
            v.push(x.parse::<f64>().with_context(|| format!("'{x}' is not a number"))?);
        }
    }
    Ok(v)
}

impl Table {
    pub fn of(g: &Group) -> Result<Table> {
        let index_1 = g.complex("index_1").map(numbers).transpose()?.unwrap_or_default();
        let index_2 = g.complex("index_2").map(numbers).transpose()?.unwrap_or_default();
        let rows = g.complex("values").with_context(|| format!("table {} has no values", g.kind))?;
        let mut values = Vec::new();
        for r in rows {
            values.push(numbers(std::slice::from_ref(r))?);
        }
        // a 1-D table may be written as one row
        let n1 = index_1.len().max(1);
        let n2 = index_2.len().max(1);
        if index_2.is_empty() && values.len() == 1 && values[0].len() > 1 && (index_1.is_empty() || values[0].len() == n1) {
            values = values[0].iter().map(|v| vec![*v]).collect();
        }
        if index_1.is_empty() && index_2.is_empty() {
            // index from the template (filled in by `table`), shape checked there
            return Ok(Table { index_1, index_2, values });
        }
        if values.len() != n1 || values.iter().any(|r| r.len() != n2) {
            bail!("table {}: values are not {n1} x {n2}", g.kind);
        }
        Ok(Table { index_1, index_2, values })
    }

    /// Bilinear interpolation (and extrapolation from the edge cells).
    pub fn at(&self, x1: f64, x2: f64) -> f64 {
        fn seg(ix: &[f64], x: f64) -> (usize, f64) {
            if ix.len() < 2 {
                return (0, 0.0);
            }
            let mut i = 0;
            while i + 2 < ix.len() && x > ix[i + 1] {
                i += 1;
            }
            (i, (x - ix[i]) / (ix[i + 1] - ix[i]))
        }
        let (i, a) = seg(&self.index_1, x1);
        let (j, b) = seg(&self.index_2, x2);
        let v = |i: usize, j: usize| {
            let r = &self.values[i.min(self.values.len() - 1)];
            r[j.min(r.len() - 1)]
        };
        let i2 = if self.index_1.len() > 1 { i + 1 } else { i };
        let j2 = if self.index_2.len() > 1 { j + 1 } else { j };
        let top = v(i, j) * (1.0 - b) + v(i, j2) * b;
        let bot = v(i2, j) * (1.0 - b) + v(i2, j2) * b;
        top * (1.0 - a) + bot * a
    }
}

pub fn read(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the Liberty file", path.display()))?;
    parse(&text).with_context(|| format!("{}: bad Liberty", path.display()))
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    Sym(char),
}

fn lex(text: &str) -> Result<Vec<Tok>> {
    let c: Vec<char> = text.chars().collect();
    let mut t = Vec::new();
    let mut i = 0;
    while i < c.len() {
        let ch = c[i];
        if ch.is_whitespace() || ch == '\\' {
            i += 1;
        } else if ch == '/' && c.get(i + 1) == Some(&'*') {
            let end = (i + 2..c.len().saturating_sub(1)).find(|&j| c[j] == '*' && c[j + 1] == '/');
            i = end.context("unclosed comment")? + 2;
        } else if ch == '/' && c.get(i + 1) == Some(&'/') {
            while i < c.len() && c[i] != '\n' {
                i += 1;
            }
        } else if ch == '"' {
            let start = i + 1;
            i += 1;
            while i < c.len() && c[i] != '"' {
                i += 1;
            }
            if i >= c.len() {
                bail!("unclosed string");
            }
            t.push(Tok::Str(c[start..i].iter().collect()));
            i += 1;
        } else if "(){};:,".contains(ch) {
            t.push(Tok::Sym(ch));
            i += 1;
        } else {
            let start = i;
            while i < c.len() && !c[i].is_whitespace() && !"(){};:,\"".contains(c[i]) {
                i += 1;
            }
            t.push(Tok::Word(c[start..i].iter().collect()));
        }
    }
    Ok(t)
}

pub fn parse(text: &str) -> Result<Group> {
    let toks = lex(text)?;
    let mut i = 0;
    let g = group_body_item(&toks, &mut i)?;
    match g {
        Item::Group(g) => Ok(g),
        _ => bail!("the file does not start with a group"),
    }
}

enum Item {
    Group(Group),
    Simple(String, String),
    Complex(String, Vec<String>),
}

fn val(t: &Tok) -> String {
    match t {
        Tok::Word(s) | Tok::Str(s) => s.clone(),
        Tok::Sym(c) => c.to_string(),
    }
}

fn group_body_item(t: &[Tok], i: &mut usize) -> Result<Item> {
    let name = match t.get(*i) {
        Some(Tok::Word(w)) => w.clone(),
        other => bail!("expected a name, found {other:?}"),
    };
    *i += 1;
    match t.get(*i) {
        Some(Tok::Sym(':')) => {
            *i += 1;
            let mut v = Vec::new();
            while let Some(tok) = t.get(*i) {
                if matches!(tok, Tok::Sym(';')) || matches!(tok, Tok::Sym('}')) {
                    break;
                }
                v.push(val(tok));
                *i += 1;
            }
            if matches!(t.get(*i), Some(Tok::Sym(';'))) {
                *i += 1;
            }
            Ok(Item::Simple(name, v.join(" ")))
        }
        Some(Tok::Sym('(')) => {
            *i += 1;
            let mut args = Vec::new();
            loop {
                match t.get(*i) {
                    Some(Tok::Sym(')')) => {
                        *i += 1;
                        break;
                    }
                    Some(Tok::Sym(',')) => *i += 1,
                    Some(tok) => {
                        args.push(val(tok));
                        *i += 1;
                    }
                    None => bail!("unclosed ( after {name}"),
                }
            }
            match t.get(*i) {
                Some(Tok::Sym('{')) => {
                    *i += 1;
                    let mut g = Group { kind: name, args, ..Default::default() };
                    loop {
                        match t.get(*i) {
                            Some(Tok::Sym('}')) => {
                                *i += 1;
                                break;
                            }
                            Some(Tok::Sym(';')) => *i += 1,
                            None => bail!("unclosed group {} ({})", g.kind, g.args.join(",")),
                            _ => match group_body_item(t, i)? {
                                Item::Group(c) => g.groups.push(c),
                                Item::Simple(k, v) => g.simple.push((k, v)),
                                Item::Complex(k, v) => g.complex.push((k, v)),
                            },
                        }
                    }
                    Ok(Item::Group(g))
                }
                _ => {
                    if matches!(t.get(*i), Some(Tok::Sym(';'))) {
                        *i += 1;
                    }
                    Ok(Item::Complex(name, args))
                }
            }
        }
        other => bail!("after {name}: expected ':' or '(', found {other:?}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    const LIB: &str = r#"
library (l) {
  /* comment */
  time_unit : "1ns" ;
  cell (c) {
    pin (X) {
      direction : output ;
      timing () {
        related_pin : "PC" ;
        timing_type : rising_edge ;
        cell_rise (t2) {
          index_1 ("0.1, 1.0") ;
          index_2 ("1, 3") ;
          values ("1.0, 2.0", \
                  "3.0, 4.0") ;
        }
      }
    }
  }
}
"#;

    #[test]
    fn reads_a_table_and_interpolates() {
        let l = parse(LIB).unwrap();
        assert_eq!(l.attr("time_unit"), Some("1ns"));
        let c = l.child("cell", "c").unwrap();
        let p = c.child("pin", "X").unwrap();
        let tm = p.children("timing").next().unwrap();
        assert_eq!(tm.attr("related_pin"), Some("PC"));
        let t = Table::of(tm.groups.iter().find(|g| g.kind == "cell_rise").unwrap()).unwrap();
        assert_eq!(t.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        assert!((t.at(0.1, 1.0) - 1.0).abs() < 1e-12);
        assert!((t.at(1.0, 3.0) - 4.0).abs() < 1e-12);
        assert!((t.at(0.55, 2.0) - 2.5).abs() < 1e-12);
    }

    #[test]
    fn finds_arcs_pins_and_scalars() {
        let text = r#"library (l) {
  lu_table_template (load_3) { variable_1 : total_output_net_capacitance; index_1 ("1, 2, 4"); }
  cell (c) {
    pin (A) { direction : input; capacitance : 0.58;
      timing () { related_pin : "PC"; timing_type : setup_rising;
        rise_constraint (scalar) { values ("-12.5"); } } }
    pin (X) { direction : output;
      timing () { related_pin : "PC"; timing_type : rising_edge;
        cell_rise (load_3) { values ("1, 2, 3"); } } }
  }
}"#;
        let l = parse(text).unwrap();
        assert_eq!(pin_cap(&l, "c", "A").unwrap(), 0.58);
        let su = table(&l, "c", "A", "PC", "setup_rising", "rise_constraint").unwrap();
        assert_eq!(su.at(0.0, 0.0), -12.5);
        let cr = table(&l, "c", "X", "PC", "rising_edge", "cell_rise").unwrap();
        assert_eq!(cr.index_1, vec![1.0, 2.0, 4.0]);
        assert!((cr.at(3.0, 0.0) - 2.5).abs() < 1e-12);
        assert!(table(&l, "c", "X", "PC", "falling_edge", "cell_fall").is_err());
        assert!(pin_cap(&l, "c", "X").is_err());
    }

    #[test]
    fn a_ragged_table_is_an_error() {
        let bad = LIB.replace("\"3.0, 4.0\"", "\"3.0\"");
        let l = parse(&bad).unwrap();
        let tm = l.child("cell", "c").unwrap().child("pin", "X").unwrap().children("timing").next().unwrap();
        assert!(Table::of(&tm.groups[0]).is_err());
    }
}
