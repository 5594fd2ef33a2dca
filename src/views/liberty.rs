//! Liberty view: a typed model of the library, its writer (fixed number
//! formatting, so a regenerated file can be compared line by line) and a
//! small reader of what the writer emits (others use it to look up tables).
//!
//! Only the constructs the library needs are modelled: library attributes,
//! one lookup template per table shape, cells with pg_pins and pins, timing
//! groups with 1-D (load) or scalar tables.

use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// Decimal places of every number written (ns, fF): 0.1 ps steps, well under
/// the 0.5 ps comparison tolerance.
pub const DECIMALS: usize = 4;

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    /// Header comment (provenance), written as a /* */ block before the library.
    pub comment: String,
    /// Simple library attributes in order: (key, value as written, quotes included).
    pub attrs: Vec<(String, String)>,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    /// voltage_map entries (name, volts).
    pub voltage_map: Vec<(String, f64)>,
    /// 1-D load template (name, index in fF) used by the delay tables.
    pub load_template: Option<(String, Vec<f64>)>,
    pub cells: Vec<Cell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: Option<f64>,
    /// (name, pg_type) with voltage_name = name.
    pub pg_pins: Vec<(String, String)>,
    pub pins: Vec<Pin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub clock: bool,
    pub capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub timings: Vec<Timing>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub tables: Vec<Table>,
}

/// A table: `kind` is cell_rise, rise_transition, rise_constraint, ...;
/// `template` is the load template's name or "scalar" (index empty, one value).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub kind: String,
    pub template: String,
    pub index_1: Vec<f64>,
    pub values: Vec<f64>,
}

impl Table {
    /// Linear interpolation over index_1 (clamped at the ends; OpenSTA
    /// extrapolates, but the characterized range is what we vouch for).
    pub fn at(&self, x: f64) -> f64 {
        if self.index_1.len() < 2 {
            return self.values[0];
        }
        let ix = &self.index_1;
        if x <= ix[0] {
            return self.values[0];
        }
        for i in 1..ix.len() {
            if x <= ix[i] {
                let t = (x - ix[i - 1]) / (ix[i] - ix[i - 1]);
                return self.values[i - 1] + t * (self.values[i] - self.values[i - 1]);
            }
        }
        *self.values.last().unwrap()
    }
}

impl Library {
    pub fn cell(&self, name: &str) -> Result<&Cell> {
        self.cells.iter().find(|c| c.name == name).ok_or_else(|| anyhow!("library {}: no cell {name}", self.name))
    }
    pub fn attr(&self, key: &str) -> Option<&str> {
        self.attrs.iter().find(|(k, _)| k == key).map(|(_, v)| v.trim_matches('"'))
    }
    /// Reads a Liberty file written by `write` (or of the same subset).
    pub fn read(path: &Path) -> Result<Library> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        parse(&text).with_context(|| format!("{}: not a readable Liberty file", path.display()))
    }
}

impl Cell {
    pub fn pin(&self, name: &str) -> Result<&Pin> {
        self.pins.iter().find(|p| p.name == name).ok_or_else(|| anyhow!("cell {}: no pin {name}", self.name))
    }
}

impl Pin {
    /// The table of `kind` in the timing group related to `related` of `timing_type`.
    pub fn table(&self, related: &str, timing_type: &str, kind: &str) -> Result<&Table> {
        self.timings
            .iter()
            .filter(|t| t.related_pin == related && t.timing_type == timing_type)
            .flat_map(|t| t.tables.iter())
            .find(|t| t.kind == kind)
            .ok_or_else(|| anyhow!("pin {}: no {kind} table of {timing_type} from {related}", self.name))
    }
}

pub fn num(x: f64) -> String {
    let s = format!("{:.*}", DECIMALS, x);
    // never write "-0.0000"
    if s.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        return format!("{:.*}", DECIMALS, 0.0);
    }
    s
}

fn list(xs: &[f64]) -> String {
    xs.iter().map(|x| num(*x)).collect::<Vec<_>>().join(", ")
}

/// The Liberty text of a library. Deterministic: same model, same bytes.
pub fn write(lib: &Library) -> String {
    let mut o = String::new();
    let push = |o: &mut String, ind: usize, s: &str| {
        o.push_str(&"  ".repeat(ind));
        o.push_str(s);
        o.push('\n');
    };
    if !lib.comment.is_empty() {
        o.push_str("/*\n");
        for l in lib.comment.lines() {
            o.push_str(&format!(" * {l}\n").replace(" * \n", " *\n"));
        }
        o.push_str(" */\n");
    }
    push(&mut o, 0, &format!("library ({}) {{", lib.name));
    for (k, v) in &lib.attrs {
        if k == "capacitive_load_unit" {
            push(&mut o, 1, &format!("{k} ({v});"));
        } else {
            push(&mut o, 1, &format!("{k} : {v};"));
        }
    }
    push(&mut o, 1, &format!("nom_temperature : {};", num(lib.nom_temperature)));
    push(&mut o, 1, &format!("nom_voltage : {};", num(lib.nom_voltage)));
    for (n, v) in &lib.voltage_map {
        push(&mut o, 1, &format!("voltage_map ({n}, {});", num(*v)));
    }
    if let Some((name, idx)) = &lib.load_template {
        push(&mut o, 1, &format!("lu_table_template ({name}) {{"));
        push(&mut o, 2, "variable_1 : total_output_net_capacitance;");
        push(&mut o, 2, &format!("index_1 (\"{}\");", list(idx)));
        push(&mut o, 1, "}");
    }
    for c in &lib.cells {
        push(&mut o, 1, &format!("cell ({}) {{", c.name));
        if let Some(a) = c.area {
            push(&mut o, 2, &format!("area : {};", num(a)));
        }
        for (n, t) in &c.pg_pins {
            push(&mut o, 2, &format!("pg_pin ({n}) {{"));
            push(&mut o, 3, &format!("voltage_name : {n};"));
            push(&mut o, 3, &format!("pg_type : {t};"));
            push(&mut o, 2, "}");
        }
        for p in &c.pins {
            push(&mut o, 2, &format!("pin ({}) {{", p.name));
            push(&mut o, 3, &format!("direction : {};", p.direction));
            if p.clock {
                push(&mut o, 3, "clock : true;");
            }
            if let Some(x) = p.capacitance {
                push(&mut o, 3, &format!("capacitance : {};", num(x)));
            }
            if let Some(x) = p.max_capacitance {
                push(&mut o, 3, &format!("max_capacitance : {};", num(x)));
            }
            if let Some(x) = p.max_transition {
                push(&mut o, 3, &format!("max_transition : {};", num(x)));
            }
            for t in &p.timings {
                push(&mut o, 3, "timing () {");
                push(&mut o, 4, &format!("related_pin : \"{}\";", t.related_pin));
                push(&mut o, 4, &format!("timing_type : {};", t.timing_type));
                for tb in &t.tables {
                    push(&mut o, 4, &format!("{} ({}) {{", tb.kind, tb.template));
                    if !tb.index_1.is_empty() {
                        push(&mut o, 5, &format!("index_1 (\"{}\");", list(&tb.index_1)));
                    }
                    push(&mut o, 5, &format!("values (\"{}\");", list(&tb.values)));
                    push(&mut o, 4, "}");
                }
                push(&mut o, 3, "}");
            }
            push(&mut o, 2, "}");
        }
        push(&mut o, 1, "}");
    }
    push(&mut o, 0, "}");
    o
}

// ---------------------------------------------------------------- reader

/// A generic Liberty group: `name (args) { attrs; children }`.
#[derive(Debug, Clone)]
struct Group {
    kind: String,
    args: Vec<String>,
    /// simple `k : v;` and complex `k (a, b);` attributes, in order
    attrs: Vec<(String, Vec<String>)>,
    children: Vec<Group>,
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    Sym(char),
}

fn lex(text: &str) -> Result<Vec<(Tok, usize)>> {
    let b = text.as_bytes();
    let mut i = 0;
    let mut line = 1;
    let mut out = Vec::new();
    while i < b.len() {
        let c = b[i] as char;
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == '\\' && i + 1 < b.len() && (b[i + 1] == b'\n' || b[i + 1] == b'\r') {
            i += 1; // line continuation
        } else if text[i..].starts_with("/*") {
            let end = text[i + 2..].find("*/").ok_or_else(|| anyhow!("line {line}: comment not closed"))?;
            line += text[i..i + 2 + end].matches('\n').count();
            i += end + 4;
        } else if text[i..].starts_with("//") {
            while i < b.len() && b[i] != b'\n' {
                i += 1;
            }
        } else if c == '"' {
            let end = text[i + 1..].find('"').ok_or_else(|| anyhow!("line {line}: string not closed"))?;
            let s = &text[i + 1..i + 1 + end];
            out.push((Tok::Str(s.replace("\\\n", "").replace("\\\r\n", "")), line));
            line += s.matches('\n').count();
            i += end + 2;
        } else if "(){};:,".contains(c) {
            out.push((Tok::Sym(c), line));
            i += 1;
        } else {
            let st = i;
            while i < b.len() && !(b[i] as char).is_whitespace() && !"(){};:,\"".contains(b[i] as char) {
                i += 1;
            }
            out.push((Tok::Word(text[st..i].to_string()), line));
        }
    }
    Ok(out)
}

struct Parser {
    toks: Vec<(Tok, usize)>,
    pos: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.pos).map(|t| &t.0)
    }
    fn line(&self) -> usize {
        self.toks.get(self.pos).or(self.toks.last()).map(|t| t.1).unwrap_or(0)
    }
    fn next(&mut self) -> Result<Tok> {
        let t = self.toks.get(self.pos).cloned().ok_or_else(|| anyhow!("unexpected end of file"))?;
        self.pos += 1;
        Ok(t.0)
    }
    fn word(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Tok::Word(w) | Tok::Str(w) => Ok(w),
            t => bail!("line {line}: expected a word, found {t:?}"),
        }
    }
    /// After `name`: `( args )` then `{ ... }` (group), `;` (complex attribute).
    fn statement(&mut self, name: String, parent: &mut Group) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Tok::Sym(':') => {
                // keep the quotes of a string value, so that a round trip writes the same text
                let v = match self.next()? {
                    Tok::Word(w) => w,
                    Tok::Str(s) => format!("\"{s}\""),
                    t => bail!("line {line}: expected a value after '{name} :', found {t:?}"),
                };
                if self.peek() == Some(&Tok::Sym(';')) {
                    self.pos += 1;
                }
                parent.attrs.push((name, vec![v]));
                Ok(())
            }
            Tok::Sym('(') => {
                let mut args = Vec::new();
                loop {
                    match self.next()? {
                        Tok::Sym(')') => break,
                        Tok::Sym(',') => {}
                        Tok::Word(w) | Tok::Str(w) => args.push(w),
                        t => bail!("line {}: unexpected {t:?} in the arguments of {name}", self.line()),
                    }
                }
                if self.peek() == Some(&Tok::Sym('{')) {
                    self.pos += 1;
                    let mut g = Group { kind: name, args, attrs: vec![], children: vec![] };
                    self.body(&mut g)?;
                    parent.children.push(g);
                } else {
                    if self.peek() == Some(&Tok::Sym(';')) {
                        self.pos += 1;
                    }
                    parent.attrs.push((name, args));
                }
                Ok(())
            }
            t => bail!("line {line}: after '{name}' expected ':' or '(', found {t:?}"),
        }
    }
    fn body(&mut self, g: &mut Group) -> Result<()> {
        loop {
            if self.peek() == Some(&Tok::Sym('}')) {
                self.pos += 1;
                return Ok(());
            }
            let name = self.word()?;
            self.statement(name, g)?;
        }
    }
}

fn parse_groups(text: &str) -> Result<Group> {
    let mut p = Parser { toks: lex(text)?, pos: 0 };
    let mut top = Group { kind: String::new(), args: vec![], attrs: vec![], children: vec![] };
    while p.peek().is_some() {
        let name = p.word()?;
        p.statement(name, &mut top)?;
    }
    let lib = top.children.into_iter().find(|g| g.kind == "library").ok_or_else(|| anyhow!("no library group"))?;
    Ok(lib)
}

fn f(s: &str, what: &str) -> Result<f64> {
    s.trim().parse::<f64>().map_err(|_| anyhow!("{what}: '{s}' is not a number"))
}

fn floats(args: &[String], what: &str) -> Result<Vec<f64>> {
    let mut v = Vec::new();
    for a in args {
        for x in a.split(',') {
            if !x.trim().is_empty() {
                v.push(f(x, what)?);
            }
        }
    }
    Ok(v)
}

fn attr1<'a>(g: &'a Group, key: &str) -> Option<&'a str> {
    g.attrs.iter().find(|(k, _)| k == key).and_then(|(_, v)| v.first()).map(|s| s.trim_matches('"'))
}

/// Parses Liberty text into the typed model.
pub fn parse(text: &str) -> Result<Library> {
    let g = parse_groups(text)?;
    let name = g.args.first().cloned().ok_or_else(|| anyhow!("library has no name"))?;
    let comment = text
        .split_once("/*")
        .filter(|(pre, _)| pre.trim().is_empty())
        .and_then(|(_, rest)| rest.split_once("*/"))
        .map(|(c, _)| {
            c.lines()
                .map(|l| l.trim_start().strip_prefix('*').unwrap_or(l.trim_start()).strip_prefix(' ').unwrap_or(""))
                .collect::<Vec<_>>()
                .join("\n")
                .trim_matches('\n')
                .to_string()
        })
        .unwrap_or_default();
    let mut lib = Library {
        name,
        comment,
        attrs: vec![],
        nom_temperature: 0.0,
        nom_voltage: 0.0,
        voltage_map: vec![],
        load_template: None,
        cells: vec![],
    };
    for (k, v) in &g.attrs {
        match k.as_str() {
            "nom_temperature" => lib.nom_temperature = f(v[0].trim_matches('"'), k)?,
            "nom_voltage" => lib.nom_voltage = f(v[0].trim_matches('"'), k)?,
            "voltage_map" => {
                if v.len() != 2 {
                    bail!("voltage_map needs (name, volts)");
                }
                lib.voltage_map.push((v[0].clone(), f(&v[1], k)?));
            }
            "capacitive_load_unit" => lib.attrs.push((k.clone(), v.join(", "))),
            _ => lib.attrs.push((k.clone(), v.join(", "))),
        }
    }
    for ch in &g.children {
        match ch.kind.as_str() {
            "lu_table_template" => {
                let var = attr1(ch, "variable_1").unwrap_or("");
                if var != "total_output_net_capacitance" {
                    bail!("template {:?}: variable_1 '{var}' is not total_output_net_capacitance", ch.args);
                }
                let idx = ch.attrs.iter().find(|(k, _)| k == "index_1").map(|(_, v)| floats(v, "index_1")).transpose()?;
                lib.load_template = Some((ch.args.first().cloned().unwrap_or_default(), idx.unwrap_or_default()));
            }
            "cell" => lib.cells.push(parse_cell(ch)?),
            _ => {}
        }
    }
    Ok(lib)
}

fn parse_cell(g: &Group) -> Result<Cell> {
    let name = g.args.first().cloned().ok_or_else(|| anyhow!("cell without a name"))?;
    let mut c = Cell { name: name.clone(), area: attr1(g, "area").map(|s| f(s, "area")).transpose()?, pg_pins: vec![], pins: vec![] };
    for ch in &g.children {
        match ch.kind.as_str() {
            "pg_pin" => c.pg_pins.push((ch.args.first().cloned().unwrap_or_default(), attr1(ch, "pg_type").unwrap_or("").to_string())),
            "pin" => {
                let pname = ch.args.first().cloned().unwrap_or_default();
                let ctx = || format!("cell {name} pin {pname}");
                let num_attr = |k: &str| attr1(ch, k).map(|s| f(s, k)).transpose();
                let mut p = Pin {
                    name: pname.clone(),
                    direction: attr1(ch, "direction").unwrap_or("").to_string(),
                    clock: attr1(ch, "clock") == Some("true"),
                    capacitance: num_attr("capacitance").with_context(ctx)?,
                    max_capacitance: num_attr("max_capacitance").with_context(ctx)?,
                    max_transition: num_attr("max_transition").with_context(ctx)?,
                    timings: vec![],
                };
                for t in ch.children.iter().filter(|t| t.kind == "timing") {
                    let mut tm = Timing {
                        related_pin: attr1(t, "related_pin").unwrap_or("").to_string(),
                        timing_type: attr1(t, "timing_type").unwrap_or("combinational").to_string(),
                        tables: vec![],
                    };
                    for tb in &t.children {
                        let idx = tb.attrs.iter().find(|(k, _)| k == "index_1").map(|(_, v)| floats(v, "index_1")).transpose().with_context(ctx)?;
                        let vals = tb
                            .attrs
                            .iter()
                            .find(|(k, _)| k == "values")
                            .map(|(_, v)| floats(v, "values"))
                            .transpose()
                            .with_context(ctx)?
                            .ok_or_else(|| anyhow!("{}: table {} has no values", ctx(), tb.kind))?;
                        tm.tables.push(Table {
                            kind: tb.kind.clone(),
                            template: tb.args.first().cloned().unwrap_or_default(),
                            index_1: idx.unwrap_or_default(),
                            values: vals,
                        });
                    }
                    p.timings.push(tm);
                }
                c.pins.push(p);
            }
            _ => {}
        }
    }
    Ok(c)
}

// ------------------------------------------------------------ comparison

/// One figure of a library, named by where it sits.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub value: f64,
    /// Times (ns) get the absolute tolerance too; capacitances only the relative one.
    pub is_time: bool,
}

/// Every figure of a library (tables, capacitances, max_capacitance, area),
/// named stably.
pub fn figures(lib: &Library) -> Vec<Figure> {
    let mut v = Vec::new();
    for c in &lib.cells {
        if let Some(a) = c.area {
            v.push(Figure { name: format!("{}/area", c.name), value: a, is_time: false });
        }
        for p in &c.pins {
            if let Some(x) = p.capacitance {
                v.push(Figure { name: format!("{}/{}/capacitance", c.name, p.name), value: x, is_time: false });
            }
            if let Some(x) = p.max_capacitance {
                v.push(Figure { name: format!("{}/{}/max_capacitance", c.name, p.name), value: x, is_time: false });
            }
            for t in &p.timings {
                for tb in &t.tables {
                    for (i, x) in tb.values.iter().enumerate() {
                        v.push(Figure {
                            name: format!("{}/{}/{}:{}/{}[{i}]", c.name, p.name, t.related_pin, t.timing_type, tb.kind),
                            value: *x,
                            is_time: true,
                        });
                    }
                }
            }
        }
    }
    v
}

/// The gate of the committed Liberty: a committed figure passes if it lies
/// within `rel` (relative to the regenerated figure) or within `abs_ns`
/// (times only) of the regenerated one.
pub fn within(committed: f64, regenerated: f64, rel: f64, abs_ns: Option<f64>) -> bool {
    let d = (committed - regenerated).abs();
    // a small epsilon for decimal rounding of the limits themselves
    let eps = 1e-12;
    d <= rel * regenerated.abs() + eps || abs_ns.map_or(false, |a| d <= a + eps)
}

/// What a cell is made of besides its figures: its pg_pins (name, type) and
/// its pins (name, direction, clock), as a comparable text.
fn shape(c: &Cell) -> String {
    let pg: Vec<String> = c.pg_pins.iter().map(|(n, t)| format!("{n}:{t}")).collect();
    let pins: Vec<String> = c.pins.iter().map(|p| format!("{}:{}{}", p.name, p.direction, if p.clock { ":clock" } else { "" })).collect();
    format!("pg_pins [{}] pins [{}]", pg.join(" "), pins.join(" "))
}

/// Compares a committed library with a regenerated one: every figure of the
/// regenerated library must exist in the committed one and pass `within`,
/// and the two must have the same cells (each with the same pg_pins and
/// pins), the same figures and the same load index.
/// Returns the list of misses (empty = pass).
pub fn compare(committed: &Library, regenerated: &Library, rel: f64, abs_ns: f64) -> Vec<String> {
    let mut miss = Vec::new();
    for r in &regenerated.cells {
        match committed.cells.iter().find(|c| c.name == r.name) {
            None => miss.push(format!("cell {}: missing from the committed file", r.name)),
            Some(c) if shape(c) != shape(r) => miss.push(format!("cell {}: committed {} vs regenerated {}", r.name, shape(c), shape(r))),
            Some(_) => {}
        }
    }
    for c in &committed.cells {
        if !regenerated.cells.iter().any(|r| r.name == c.name) {
            miss.push(format!("cell {}: not in the regenerated file", c.name));
        }
    }
    if committed.load_template != regenerated.load_template {
        miss.push(format!("load template differs: {:?} vs {:?}", committed.load_template, regenerated.load_template));
    }
    if committed.nom_temperature != regenerated.nom_temperature {
        miss.push(format!("nom_temperature {} vs {}", committed.nom_temperature, regenerated.nom_temperature));
    }
    let a = figures(committed);
    let b = figures(regenerated);
    for r in &b {
        match a.iter().find(|x| x.name == r.name) {
            None => miss.push(format!("{}: missing from the committed file", r.name)),
            Some(c) => {
                if !within(c.value, r.value, rel, r.is_time.then_some(abs_ns)) {
                    miss.push(format!("{}: committed {} vs regenerated {}", r.name, num(c.value), num(r.value)));
                }
            }
        }
    }
    for c in &a {
        if !b.iter().any(|x| x.name == c.name) {
            miss.push(format!("{}: not in the regenerated file", c.name));
        }
    }
    miss
}

/// How an output pin's max_capacitance disagrees with its own transition
/// tables and the library's max_transition `limit_ns` (empty: it agrees).
/// It agrees when
/// - it is given, and not beyond the table (`table_max_ff`, the largest load
///   the tables vouch for);
/// - every transition at every table load up to it is within the limit (so
///   is then the linear interpolation between two such loads);
/// - it is where the limit is reached: at or above the last table load
///   before the first one with a transition over the limit (and below that
///   one), or `table_max_ff` itself when no table load is over the limit.
///
/// Where exactly between those two loads is a simulation (charz), which the
/// tables cannot check: between two loads the transition is convex in the
/// load, so the table's linear interpolation lies above the simulated curve
/// (docs/liberty.md).
pub fn max_capacitance_issues(pin: &Pin, limit_ns: f64, table_max_ff: f64) -> Vec<String> {
    let eps = 1e-9;
    let mut v = Vec::new();
    let Some(mc) = pin.max_capacitance else {
        return vec![format!("pin {}: no max_capacitance", pin.name)];
    };
    if mc > table_max_ff + eps {
        v.push(format!("pin {}: max_capacitance {} fF lies beyond the table's largest load {} fF", pin.name, num(mc), num(table_max_ff)));
    }
    if mc < 0.0 {
        v.push(format!("pin {}: max_capacitance {} fF is negative", pin.name, num(mc)));
    }
    let tables: Vec<(String, &Table)> = pin
        .timings
        .iter()
        .flat_map(|t| t.tables.iter().map(move |tb| (format!("{}:{}/{}", t.related_pin, t.timing_type, tb.kind), tb)))
        .filter(|(_, tb)| tb.kind.ends_with("_transition"))
        .collect();
    if tables.is_empty() {
        v.push(format!("pin {}: no transition table", pin.name));
        return v;
    }
    // the first table load with a transition over the limit, and the load before it
    let mut first_over: Option<f64> = None;
    for (name, tb) in &tables {
        for (x, y) in tb.index_1.iter().zip(&tb.values) {
            if *y > limit_ns {
                first_over = Some(first_over.map_or(*x, |f: f64| f.min(*x)));
                if *x <= mc + eps {
                    v.push(format!(
                        "pin {}: {name} at {} fF is {} ns, over max_transition {} ns, within max_capacitance {} fF",
                        pin.name,
                        num(*x),
                        num(*y),
                        num(limit_ns),
                        num(mc)
                    ));
                }
            }
        }
    }
    match first_over {
        None if (mc - table_max_ff).abs() > eps => v.push(format!(
            "pin {}: max_capacitance {} fF, but every transition is within max_transition {} ns up to the table's largest load {} fF",
            pin.name,
            num(mc),
            num(limit_ns),
            num(table_max_ff)
        )),
        None => {}
        Some(xf) => {
            let below = tables.iter().flat_map(|(_, tb)| tb.index_1.iter().copied()).filter(|x| *x < xf).fold(0.0, f64::max);
            if mc < below - eps {
                v.push(format!(
                    "pin {}: max_capacitance {} fF lies below {} fF, where every transition is still within max_transition {} ns (the first load over it is {} fF)",
                    pin.name,
                    num(mc),
                    num(below),
                    num(limit_ns),
                    num(xf)
                ));
            }
        }
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Library {
        Library {
            name: "l".into(),
            comment: "made by a test\nsecond line".into(),
            attrs: vec![("time_unit".into(), "\"1ns\"".into()), ("capacitive_load_unit".into(), "1, ff".into()), ("delay_model".into(), "table_lookup".into())],
            nom_temperature: 27.0,
            nom_voltage: 1.8,
            voltage_map: vec![("VPB".into(), 1.8), ("VGND".into(), 0.0)],
            load_template: Some(("load_2".into(), vec![1.0, 2.0])),
            cells: vec![Cell {
                name: "c".into(),
                area: Some(1.5),
                pg_pins: vec![("VGND".into(), "primary_ground".into())],
                pins: vec![Pin {
                    name: "X".into(),
                    direction: "output".into(),
                    clock: false,
                    capacitance: None,
                    max_capacitance: Some(20.0),
                    max_transition: None,
                    timings: vec![Timing {
                        related_pin: "PC".into(),
                        timing_type: "rising_edge".into(),
                        tables: vec![Table { kind: "cell_rise".into(), template: "load_2".into(), index_1: vec![1.0, 2.0], values: vec![0.25, -0.5] }],
                    }],
                }],
            }],
        }
    }

    #[test]
    fn write_then_read_is_identity() {
        let l = sample();
        let t = write(&l);
        let r = parse(&t).unwrap();
        assert_eq!(r, l);
        assert_eq!(write(&r), t);
    }

    #[test]
    fn table_interpolates() {
        let t = Table { kind: "k".into(), template: "t".into(), index_1: vec![1.0, 3.0], values: vec![10.0, 20.0] };
        assert_eq!(t.at(2.0), 15.0);
        assert_eq!(t.at(0.0), 10.0);
        assert_eq!(t.at(9.0), 20.0);
    }

    #[test]
    fn bad_input_names_the_line() {
        let e = parse("library (x) {\n cell (c) {\n pin (A) {\n capacitance : abc;\n }\n }\n}\n").unwrap_err();
        assert!(format!("{e:#}").contains("abc"), "{e:#}");
        let e = parse("library (x) {\n cell (c) {\n").unwrap_err();
        assert!(format!("{e:#}").contains("end of file"), "{e:#}");
    }

    // The gate, each side and each kind just past and just inside its limit.
    // Regenerated 10 ns: 1 % = 0.1 ns (relative limit dominates).
    #[test]
    fn within_relative_limit() {
        assert!(within(10.0999, 10.0, 0.01, Some(0.0005)));
        assert!(!within(10.1001, 10.0, 0.01, Some(0.0005)));
        assert!(within(9.9001, 10.0, 0.01, Some(0.0005)));
        assert!(!within(9.8999, 10.0, 0.01, Some(0.0005)));
        // capacitances: relative only
        assert!(within(1.0099, 1.0, 0.01, None));
        assert!(!within(1.0101, 1.0, 0.01, None));
        assert!(!within(0.9899, 1.0, 0.01, None));
    }

    // Regenerated 0.02 ns: 1 % = 0.0002 ns, so the 0.5 ps absolute limit dominates.
    #[test]
    fn within_absolute_limit() {
        assert!(within(0.0204, 0.02, 0.01, Some(0.0005)));
        assert!(!within(0.02051, 0.02, 0.01, Some(0.0005)));
        assert!(within(0.0196, 0.02, 0.01, Some(0.0005)));
        assert!(!within(0.01949, 0.02, 0.01, Some(0.0005)));
        // without the absolute limit the same figure fails
        assert!(!within(0.0204, 0.02, 0.01, None));
    }

    /// An output pin with rise and fall transitions over loads 2, 4, 8, 20 fF.
    fn out_pin(rise: [f64; 4], fall: [f64; 4], mc: f64) -> Pin {
        let tb = |kind: &str, v: [f64; 4]| Table { kind: kind.into(), template: "t".into(), index_1: vec![2.0, 4.0, 8.0, 20.0], values: v.to_vec() };
        Pin {
            name: "X".into(),
            direction: "output".into(),
            clock: false,
            capacitance: None,
            max_capacitance: Some(mc),
            max_transition: Some(20.0),
            timings: vec![
                Timing { related_pin: "PC".into(), timing_type: "rising_edge".into(), tables: vec![tb("cell_rise", [9.0; 4]), tb("rise_transition", rise)] },
                Timing { related_pin: "PC".into(), timing_type: "falling_edge".into(), tables: vec![tb("cell_fall", [99.0; 4]), tb("fall_transition", fall)] },
            ],
        }
    }

    // The gate of max_capacitance against the pin's own tables, limit 20 ns,
    // each side of each of its limits.
    #[test]
    fn max_capacitance_where_the_limit_is_reached() {
        let rise = [10.0, 10.0, 11.0, 12.0];
        // the fall transition crosses 20 ns between 4 and 8 fF
        let fall = [16.0, 17.0, 23.0, 49.0];
        let ok = |mc: f64| max_capacitance_issues(&out_pin(rise, fall, mc), 20.0, 20.0);
        assert!(ok(6.3).is_empty(), "{:?}", ok(6.3));
        // above: the 8 fF point (23 ns) lies within a max_capacitance of 8 fF
        assert!(ok(7.9999).is_empty());
        assert_eq!(ok(8.0).len(), 1, "{:?}", ok(8.0));
        // below: under 4 fF, where every transition is still within 20 ns
        assert!(ok(4.0).is_empty());
        assert_eq!(ok(3.9999).len(), 1, "{:?}", ok(3.9999));
        // a table point on the limit passes, just over it fails
        let at = |f4: f64, mc: f64| max_capacitance_issues(&out_pin(rise, [16.0, f4, 23.0, 49.0], mc), 20.0, 20.0);
        assert!(at(20.0, 6.0).is_empty());
        assert_eq!(at(20.0001, 6.0).len(), 1, "{:?}", at(20.0001, 6.0));
        assert!(at(20.0001, 3.9999).is_empty(), "{:?}", at(20.0001, 3.9999));
        // the rise transition counts as well
        let r = max_capacitance_issues(&out_pin([10.0, 20.0001, 11.0, 12.0], fall, 6.3), 20.0, 20.0);
        assert_eq!(r.len(), 1, "{r:?}");
        assert!(r[0].contains("rise_transition"));
    }

    #[test]
    fn max_capacitance_at_the_end_of_the_table() {
        let rise = [10.0, 10.0, 11.0, 12.0];
        let ok = |f20: f64, mc: f64| max_capacitance_issues(&out_pin(rise, [16.0, 17.0, 18.0, f20], mc), 20.0, 20.0);
        // every transition within the limit: max_capacitance is the table's end, no more, no less
        assert!(ok(20.0, 20.0).is_empty());
        assert_eq!(ok(20.0, 19.9999).len(), 1);
        assert!(ok(20.0, 20.0001).iter().any(|m| m.contains("beyond the table")), "{:?}", ok(20.0, 20.0001));
        // just over at 20 fF: max_capacitance between 8 and 20 fF
        assert!(ok(20.0001, 19.9999).is_empty());
        assert!(ok(20.0001, 8.0).is_empty());
        assert_eq!(ok(20.0001, 7.9999).len(), 1);
        assert_eq!(ok(20.0001, 20.0).len(), 1);
        let mut p = out_pin(rise, [16.0, 17.0, 18.0, 19.0], 20.0);
        p.max_capacitance = None;
        assert_eq!(max_capacitance_issues(&p, 20.0, 20.0).len(), 1);
    }

    #[test]
    fn compare_reports_missing_and_changed() {
        let a = sample();
        let mut b = sample();
        assert!(compare(&a, &b, 0.01, 0.0005).is_empty());
        b.cells[0].pins[0].timings[0].tables[0].values[0] = 0.125;
        let m = compare(&a, &b, 0.01, 0.0005);
        assert_eq!(m.len(), 1, "{m:?}");
        assert!(m[0].contains("cell_rise[0]"));
        b.cells[0].pins[0].timings.clear();
        assert_eq!(compare(&a, &b, 0.01, 0.0005).len(), 2);
    }

    #[test]
    fn compare_covers_max_capacitance_and_cells_without_pins() {
        let mut a = sample();
        a.cells.push(Cell { name: "tap".into(), area: Some(8.3232), pg_pins: vec![("VPB".into(), "nwell".into())], pins: vec![] });
        let b = a.clone();
        assert!(compare(&a, &b, 0.01, 0.0005).is_empty());
        // max_capacitance: relative only, each side
        let mut c = a.clone();
        c.cells[0].pins[0].max_capacitance = Some(20.0 * 1.0099);
        assert!(compare(&c, &b, 0.01, 0.0005).is_empty());
        c.cells[0].pins[0].max_capacitance = Some(20.0 * 1.0101);
        assert_eq!(compare(&c, &b, 0.01, 0.0005).len(), 1);
        c.cells[0].pins[0].max_capacitance = Some(20.0 * 0.9899);
        let m = compare(&c, &b, 0.01, 0.0005);
        assert!(m.len() == 1 && m[0].contains("c/X/max_capacitance"), "{m:?}");
        c.cells[0].pins[0].max_capacitance = None;
        assert!(compare(&c, &b, 0.01, 0.0005)[0].contains("missing"));
        // the pinless cell: missing, extra, another pg_pin, another area
        let mut c = a.clone();
        c.cells.pop();
        assert!(compare(&c, &b, 0.01, 0.0005).iter().any(|m| m.contains("cell tap: missing")));
        assert!(compare(&b, &c, 0.01, 0.0005).iter().any(|m| m.contains("cell tap: not in the regenerated")));
        let mut c = a.clone();
        c.cells[1].pg_pins[0].1 = "primary_power".into();
        assert_eq!(compare(&c, &b, 0.01, 0.0005).len(), 1);
        let mut c = a.clone();
        c.cells[1].area = Some(8.3232 * 1.02);
        assert_eq!(compare(&c, &b, 0.01, 0.0005).len(), 1);
        // a pin that becomes a clock, or changes direction
        let mut c = a.clone();
        c.cells[0].pins[0].clock = true;
        assert_eq!(compare(&c, &b, 0.01, 0.0005).len(), 1);
    }
}
