//! UNMET.md: the one list of figures not yet met, printed by CI.
//!
//! A figure is measured at one or more points (a corner and temperature, a
//! pin, or just `all`). Each point has a measured value and a limit. The check
//! of a figure always runs and measures, then:
//! - a figure met at every point must not be listed;
//! - a figure missed at some point must be listed, and its row must carry the
//!   measured value of every missed point as `point=value` in backticks in its
//!   "measured" cell. A point that measures worse than its listed value fails
//!   (the list is a ratchet: it may only get better), and so does a missed point
//!   that the row does not list, and a listed point that is now met (its entry
//!   must go; when the last one goes, the row goes).
//!
//! Rows are Markdown table lines whose first cell is the id in backticks:
//! | `liberty-fo4-floor/<cell>` | ... | ... | `ss_n40C/X=4.12` `ss_n40C/X_N=4.10` fF ... | ... |
//!
//! What the request asks for and the project has not made yet is listed too,
//! with a measured cell that opens with "not built" (a cell or macro of the
//! spec: `cell/<name>`, `macro/<name>`), "not planted" (a fault of spec
//! [[fault]]: `fault/<name>`) or "not measured" (a figure no test measures
//! yet), and no `point=value`. A figure that is measured may not keep such a
//! row (`verdict`); tests/infra_unmet.rs checks the cells, macros and faults.
//! Write listed values rounded towards worse, so that the same measurement
//! on another machine does not fail on the last digit.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Which way a figure gets better.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Better {
    Higher,
    Lower,
}

impl Better {
    /// true when `a` is strictly worse than `b`.
    pub fn worse(self, a: f64, b: f64) -> bool {
        match self {
            Better::Higher => a < b,
            Better::Lower => a > b,
        }
    }
    /// true when `value` meets `limit` (on the limit counts as met).
    pub fn meets(self, value: f64, limit: f64) -> bool {
        !self.worse(value, limit)
    }
}

/// One measured point of a figure.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    /// e.g. "ss_n40C/X_N"; [A-Za-z0-9_./-] only
    pub key: String,
    pub value: f64,
    pub limit: f64,
}

/// A figure: its id in UNMET.md, its direction, its unit, its points.
#[derive(Clone, Debug)]
pub struct Figure {
    pub id: String,
    pub better: Better,
    pub unit: String,
    pub points: Vec<Point>,
}

impl Figure {
    pub fn new(id: impl Into<String>, better: Better, unit: impl Into<String>) -> Figure {
        Figure { id: id.into(), better, unit: unit.into(), points: Vec::new() }
    }
    pub fn point(mut self, key: impl Into<String>, value: f64, limit: f64) -> Figure {
        self.points.push(Point { key: key.into(), value, limit });
        self
    }
    pub fn push(&mut self, key: impl Into<String>, value: f64, limit: f64) {
        self.points.push(Point { key: key.into(), value, limit });
    }
    /// The points that miss their limit.
    pub fn missed(&self) -> Vec<&Point> {
        self.points.iter().filter(|p| !self.better.meets(p.value, p.limit)).collect()
    }
    /// The text of the "measured" cell a row would carry today (values
    /// rounded towards worse at 4 significant decimals).
    pub fn row_measured(&self) -> String {
        self.missed().iter().map(|p| format!("`{}={}`", p.key, round_worse(p.value, self.better))).collect::<Vec<_>>().join(" ")
            + &format!(" {}", self.unit)
    }
}

/// `v` rounded to 4 decimals, towards the worse side.
pub fn round_worse(v: f64, better: Better) -> String {
    let s = 1e4;
    let r = match better {
        Better::Higher => (v * s).floor() / s,
        Better::Lower => (v * s).ceil() / s,
    };
    let t = format!("{r:.4}");
    let t = t.trim_end_matches('0').trim_end_matches('.');
    if t == "-0" { "0".into() } else { t.to_string() }
}

/// One row of UNMET.md: the id and the listed values by point.
#[derive(Clone, Debug, PartialEq, Default)]
pub struct Row {
    pub id: String,
    pub listed: BTreeMap<String, f64>,
    /// The row lists something not made yet instead of a measured figure.
    pub not_yet: Option<NotYet>,
}

/// What a row without a measured figure says is missing.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum NotYet {
    /// "not built": a cell or macro of the spec
    Built,
    /// "not planted": a fault of spec [[fault]]
    Planted,
    /// "not measured": a figure of the request
    Measured,
}

impl NotYet {
    pub const ALL: [NotYet; 3] = [NotYet::Built, NotYet::Planted, NotYet::Measured];
    /// The words that open the row's measured cell.
    pub fn words(self) -> &'static str {
        match self {
            NotYet::Built => "not built",
            NotYet::Planted => "not planted",
            NotYet::Measured => "not measured",
        }
    }
}

/// Reads the rows of an UNMET.md text. A row whose measured cell holds no
/// `point=value` is an error, unless the cell opens with "not built", "not
/// planted" or "not measured" (and then it may hold no value): every row
/// carries its measured figure or says what is not made yet.
pub fn parse(text: &str, what: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (i, l) in text.lines().enumerate() {
        let l = l.trim();
        let Some(rest) = l.strip_prefix('|') else { continue };
        let cells: Vec<&str> = rest.split('|').map(|c| c.trim()).collect();
        let Some(id) = cells.first().and_then(|c| c.strip_prefix('`')).and_then(|c| c.strip_suffix('`')) else { continue };
        let measured = cells.get(3).copied().unwrap_or("");
        let mut listed = BTreeMap::new();
        for span in measured.split('`').skip(1).step_by(2) {
            let Some((k, v)) = span.split_once('=') else { continue };
            let v: f64 = v.trim().parse().with_context(|| format!("{what}: line {}: `{span}`: '{v}' is not a number", i + 1))?;
            listed.insert(k.trim().to_string(), v);
        }
        let not_yet = NotYet::ALL.into_iter().find(|n| measured.starts_with(n.words()));
        match (listed.is_empty(), not_yet) {
            (true, None) => bail!(
                "{what}: line {}: row `{id}` carries no measured figure (`point=value` in its measured cell) and does not say \"not built\", \"not planted\" or \"not measured\"",
                i + 1
            ),
            (false, Some(n)) => bail!("{what}: line {}: row `{id}` says \"{}\" yet lists measured values", i + 1, n.words()),
            _ => {}
        }
        if rows.iter().any(|r: &Row| r.id == id) {
            bail!("{what}: line {}: row `{id}` is listed twice", i + 1);
        }
        rows.push(Row { id: id.to_string(), listed, not_yet });
    }
    Ok(rows)
}

/// The rows of the repository's UNMET.md.
pub fn rows() -> Result<Vec<Row>> {
    let path = crate::paths::root().join("UNMET.md");
    read(&path)
}

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// The ids listed in UNMET.md.
pub fn listed() -> Vec<String> {
    rows().map(|r| r.into_iter().map(|r| r.id).collect()).unwrap_or_default()
}

/// The verdict on a figure against a row (None: not listed). Ok with a line
/// to print, or an error that says what to change.
pub fn verdict(f: &Figure, row: Option<&Row>) -> Result<String> {
    if f.points.is_empty() {
        bail!("{}: no point was measured", f.id);
    }
    let missed = f.missed();
    let show = |p: &Point| format!("{} {} {} (limit {})", p.key, p.value, f.unit, p.limit);
    match row {
        None if missed.is_empty() => Ok(format!("MET {}: every point within its limit", f.id)),
        None => bail!(
            "{} not met and not in UNMET.md: {}; list it with its measured figure: {}",
            f.id,
            missed.iter().map(|p| show(p)).collect::<Vec<_>>().join("; "),
            f.row_measured()
        ),
        Some(r) if r.not_yet.is_some() => bail!(
            "{} is measured now, but its row in UNMET.md says \"{}\": list its measured figure (or remove the row if met): {}",
            f.id,
            r.not_yet.unwrap().words(),
            f.row_measured()
        ),
        Some(_) if missed.is_empty() => bail!("{} is met at every point but still listed in UNMET.md: remove the row", f.id),
        Some(r) => {
            let mut problems = Vec::new();
            for p in &missed {
                match r.listed.get(&p.key) {
                    None => problems.push(format!("{} misses its limit but the row does not list it", show(p))),
                    Some(&l) if f.better.worse(p.value, l) => {
                        problems.push(format!("{}: {} {} is worse than the listed {l}", p.key, p.value, f.unit))
                    }
                    Some(_) => {}
                }
            }
            for k in r.listed.keys() {
                match f.points.iter().find(|p| &p.key == k) {
                    None => problems.push(format!("the row lists {k}, which was not measured")),
                    Some(p) if f.better.meets(p.value, p.limit) => {
                        problems.push(format!("{k} is now met ({} {}, limit {}): remove it from the row", p.value, f.unit, p.limit))
                    }
                    Some(_) => {}
                }
            }
            if problems.is_empty() {
                Ok(format!("UNMET {}: {}", f.id, missed.iter().map(|p| show(p)).collect::<Vec<_>>().join("; ")))
            } else {
                bail!("{} (UNMET.md): {}", f.id, problems.join("; "))
            }
        }
    }
}

/// The verdict on a figure against the repository's UNMET.md, printed.
pub fn judge(f: &Figure) -> Result<()> {
    let rows = rows()?;
    let line = verdict(f, rows.iter().find(|r| r.id == f.id))?;
    println!("{line}");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(id: &str, kv: &[(&str, f64)]) -> Row {
        Row { id: id.into(), listed: kv.iter().map(|(k, v)| (k.to_string(), *v)).collect(), not_yet: None }
    }

    #[test]
    fn parses_rows_with_their_figures() {
        let t = "# UNMET\n\n| id | figure | limit | measured | why |\n|---|---|---|---|---|\n\
                 | `a/c` | f | >= 6 fF | `ss_n40C/X=4.12` `ss_n40C/X_N=4.1` fF at 20 fF | because |\n";
        let r = parse(t, "U").unwrap();
        assert_eq!(r, vec![row("a/c", &[("ss_n40C/X", 4.12), ("ss_n40C/X_N", 4.1)])]);
        // a row without a figure, a bad number, an id twice: errors that name the line
        assert!(format!("{:#}", parse("| `a` | f | l | 4 fF | w |\n", "U").unwrap_err()).contains("line 1"));
        assert!(parse("| `a` | f | l | `x=four` | w |\n", "U").is_err());
        assert!(parse("| `a` | f | l | `x=1` | w |\n| `a` | f | l | `x=1` | w |\n", "U").is_err());
    }

    #[test]
    fn rows_of_what_is_not_made_yet() {
        let t = "| `cell/c` | cell c | built | not built: no layout | later |\n\
                 | `fault/f` | fault f | planted | not planted (its cell is not built) | later |\n\
                 | `e` | energy | falls | not measured | later |\n";
        let r = parse(t, "U").unwrap();
        assert_eq!(r.iter().map(|r| r.not_yet).collect::<Vec<_>>(), [Some(NotYet::Built), Some(NotYet::Planted), Some(NotYet::Measured)]);
        assert!(r.iter().all(|r| r.listed.is_empty()));
        // neither a figure nor the words; the words with a figure; the words not first
        assert!(parse("| `c` | f | l | not yet | w |\n", "U").is_err());
        assert!(parse("| `c` | f | l | not measured `x=1` | w |\n", "U").is_err());
        assert!(parse("| `c` | f | l | it is not built | w |\n", "U").is_err());
        // a figure measured while its row says "not measured": an error, met or missed
        let nm = Row { id: "e".into(), listed: BTreeMap::new(), not_yet: Some(NotYet::Measured) };
        assert!(verdict(&Figure::new("e", Better::Higher, "x").point("p", 7.0, 6.0), Some(&nm)).is_err());
        assert!(verdict(&Figure::new("e", Better::Higher, "x").point("p", 5.0, 6.0), Some(&nm)).is_err());
    }

    #[test]
    fn verdicts_at_and_just_past_each_limit() {
        // higher is better, limit 6: 6.0 is met, 5.9999 is missed
        let f = |v: f64| Figure::new("c", Better::Higher, "fF").point("p", v, 6.0);
        assert!(verdict(&f(6.0), None).is_ok());
        assert!(verdict(&f(5.9999), None).is_err(), "missed and not listed");
        assert!(verdict(&f(6.0), Some(&row("c", &[("p", 5.0)]))).is_err(), "met but listed");
        // listed at 5.0: equal passes, just worse fails, better passes
        assert!(verdict(&f(5.0), Some(&row("c", &[("p", 5.0)]))).is_ok());
        assert!(verdict(&f(4.9999), Some(&row("c", &[("p", 5.0)]))).is_err(), "worse than listed");
        assert!(verdict(&f(5.5), Some(&row("c", &[("p", 5.0)]))).is_ok());
        // lower is better, limit 20
        let g = |v: f64| Figure::new("t", Better::Lower, "ns").point("p", v, 20.0);
        assert!(verdict(&g(20.0), None).is_ok());
        assert!(verdict(&g(20.0001), None).is_err());
        assert!(verdict(&g(24.3), Some(&row("t", &[("p", 24.3)]))).is_ok());
        assert!(verdict(&g(24.3001), Some(&row("t", &[("p", 24.3)]))).is_err());
        // ten times worse at a point: caught
        assert!(verdict(&g(243.0), Some(&row("t", &[("p", 24.3)]))).is_err());
    }

    #[test]
    fn every_missed_point_is_listed_and_every_listed_point_missed() {
        let f = Figure::new("c", Better::Higher, "fF").point("a", 4.0, 6.0).point("b", 5.0, 6.0).point("c", 7.0, 6.0);
        assert!(verdict(&f, Some(&row("c", &[("a", 4.0), ("b", 5.0)]))).is_ok());
        // a newly missed point that the row does not list
        assert!(verdict(&f, Some(&row("c", &[("a", 4.0)]))).is_err());
        // a listed point that is now met
        assert!(verdict(&f, Some(&row("c", &[("a", 4.0), ("b", 5.0), ("c", 5.0)]))).is_err());
        // a listed point that was not measured
        assert!(verdict(&f, Some(&row("c", &[("a", 4.0), ("b", 5.0), ("z", 1.0)]))).is_err());
        assert_eq!(f.row_measured(), "`a=4` `b=5` fF");
    }

    #[test]
    fn rounding_goes_towards_worse() {
        assert_eq!(round_worse(4.12349, Better::Higher), "4.1234");
        assert_eq!(round_worse(24.30001, Better::Lower), "24.3001");
        assert_eq!(round_worse(-0.00001, Better::Lower), "0");
    }
}
