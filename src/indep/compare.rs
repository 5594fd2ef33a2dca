//! The comparison: each Liberty entry and each reported figure against the
//! bench's measurement, within spec [tolerance].independent_sim_rel of the
//! measurement. A relative tolerance with no floor: a factor of 2, a swapped
//! edge or sense where the two differ by more than twice the tolerance, and
//! a min kept for a max are all caught.
//!
//! Misses are a figure for UNMET.md (src/unmet.rs): id
//! `independent-sim/<cell>`, one point per entry (`tt_027C/X/cell_fall/0.5fF`),
//! its value the relative disagreement, its limit the tolerance.

use super::data::{ChainMeasured, Check, Measured, Sense};
use super::liberty::{self, Group};
use anyhow::{bail, Context, Result};
use std::path::Path;

/// One figure from both sides.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    /// the UNMET point key: <corner>_<temp>/<pin or report>/<entry>[/<load>]
    pub key: String,
    /// the figure under test (Liberty or report), in its file's units
    pub claimed: f64,
    /// the bench's figure, same units
    pub measured: f64,
}

/// The gate: `claimed` within `rel` of `measured` (on the limit passes).
pub fn agrees(claimed: f64, measured: f64, rel: f64) -> bool {
    disagreement(claimed, measured) <= rel
}

/// The spec's single-arc rule ([tolerance].resim_arc_rel and _abs_ps): a
/// delay or transition within `rel` of the measurement or within `abs_ns`,
/// whichever is larger (the absolute kind serves figures of a few ps).
pub fn arc_agrees(claimed: f64, measured: f64, rel: f64, abs_ns: f64) -> bool {
    let d = (claimed - measured).abs();
    d <= abs_ns || disagreement(claimed, measured) <= rel
}

/// Whether a pair is a delay-table entry (what the single-arc rule covers).
pub fn is_arc(p: &Pair) -> bool {
    ["/cell_rise/", "/cell_fall/", "/rise_transition/", "/fall_transition/"].iter().any(|k| p.key.contains(k))
}

/// |claimed - measured| / |measured| (infinite when only the measurement is 0).
pub fn disagreement(claimed: f64, measured: f64) -> f64 {
    let d = (claimed - measured).abs();
    if d == 0.0 {
        0.0
    } else {
        d / measured.abs()
    }
}

impl Pair {
    pub fn agrees(&self, rel: f64) -> bool {
        agrees(self.claimed, self.measured, rel)
    }
    pub fn line(&self, rel: f64) -> String {
        format!(
            "{}: claimed {:.5}, independent {:.5} ({:.2} %){}",
            self.key,
            self.claimed,
            self.measured,
            100.0 * disagreement(self.claimed, self.measured),
            if self.agrees(rel) { "" } else { "  <-- MISS" }
        )
    }
}

/// A load as a key part: 0.5fF, 20fF.
fn load_key(ff: f64) -> String {
    format!("{}fF", ff)
}

/// Every Liberty entry type of the cell at the bench's point: the four
/// delay tables of X and X_N at each measured load, setup and hold (rise and
/// fall) of A and A_N, the capacitance of A, A_N and PC, the area, and each
/// output's max_capacitance. Errors name what the file lacks.
pub fn liberty_pairs(lib: &Group, cell: &str, roles: &super::deck::Roles, m: &Measured) -> Result<Vec<Pair>> {
    let tag = m.tag();
    let mut v = Vec::new();
    for l in &m.delays.loads {
        for (pin, arcs) in [(&roles.x, &l.x), (&roles.x_n, &l.x_n)] {
            for (tt, kind, measured) in arcs.tables() {
                let t = liberty::table(lib, cell, pin, &roles.pc, tt, kind)?;
                v.push(Pair { key: format!("{tag}/{pin}/{kind}/{}", load_key(l.load_ff)), claimed: t.at(l.load_ff, 0.0), measured });
            }
        }
    }
    for c in &m.constraints {
        let pin = if c.pin == "A" { &roles.a } else { &roles.a_n };
        let t = liberty::table(lib, cell, pin, &roles.pc, c.check.timing_type(), c.sense.constraint())?;
        v.push(Pair { key: format!("{tag}/{pin}/{}.{}", c.check.timing_type(), c.sense.constraint()), claimed: t.at(0.0, 0.0), measured: c.ns });
    }
    for (pin, measured) in [(&roles.a, m.delays.cap_a_ff), (&roles.a_n, m.delays.cap_a_n_ff), (&roles.pc, m.delays.cap_pc_ff)] {
        v.push(Pair { key: format!("{tag}/{pin}/capacitance"), claimed: liberty::pin_cap(lib, cell, pin)?, measured });
    }
    v.push(Pair { key: format!("{tag}/area"), claimed: liberty::cell_number(lib, cell, "area")?, measured: m.area_um2 });
    for (pin, mc) in [(&roles.x, &m.max_cap_x), (&roles.x_n, &m.max_cap_x_n)] {
        v.push(Pair { key: format!("{tag}/{pin}/max_capacitance"), claimed: liberty::pin_number(lib, cell, pin, "max_capacitance")?, measured: mc.pass_ff });
    }
    Ok(v)
}

/// The report's figures at the replica's point (reports/<cell>.json: the
/// cell's name and a list of points, each with corner, temp_c and the figures
/// by name). Every figure the replica measured must be a number there (the
/// energy figures of docs/energy.md are energy.rs's). A report of another
/// cell, a missing point, figure or number is an error naming the file.
pub fn report_pairs(report: &serde_json::Value, what: &str, m: &ChainMeasured) -> Result<Vec<Pair>> {
    if report["cell"].as_str() != Some(m.cell.as_str()) {
        bail!("{what}: the report is of cell {}, not {}", report["cell"], m.cell);
    }
    let pts = report["points"].as_array().with_context(|| format!("{what}: no \"points\" list"))?;
    let p = pts
        .iter()
        .find(|p| p["corner"].as_str() == Some(m.corner.as_str()) && p["temp_c"].as_i64() == Some(m.temp_c as i64))
        .with_context(|| format!("{what}: no point {} {} C", m.corner, m.temp_c))?;
    let at = format!("{what}: point {} {} C", m.corner, m.temp_c);
    let mut v = Vec::new();
    for (name, measured) in m.figures.named() {
        let got = p.get(name).with_context(|| format!("{at} has no \"{name}\""))?;
        let claimed = got.as_f64().with_context(|| format!("{at}: \"{name}\" is {got}, not a number (the independent bench measured {measured:.5})"))?;
        v.push(Pair { key: format!("{}/report/{name}", m.tag()), claimed, measured });
    }
    Ok(v)
}

/// Reads a report JSON file.
pub fn read_report(path: &Path) -> Result<serde_json::Value> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the report", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: not JSON", path.display()))
}

/// The UNMET figure id of the comparison.
pub fn figure_id(cell: &str) -> String {
    format!("independent-sim/{cell}")
}

/// The comparison as an UNMET figure: each pair a point, its value the
/// relative disagreement, its limit `rel`.
pub fn figure(cell: &str, pairs: &[Pair], rel: f64) -> crate::unmet::Figure {
    let mut f = crate::unmet::Figure::new(figure_id(cell), crate::unmet::Better::Lower, "(relative)");
    for p in pairs {
        f.push(p.key.clone(), disagreement(p.claimed, p.measured), rel);
    }
    f
}

/// The verdict of UNMET.md on the Liberty entries' and the chain replica's
/// pairs, with the row restricted to the points that were compared (a run
/// at one point is judged on that point) and to those parts of it (the
/// energy figures of the same row are judged by `energy_verdict`).
pub fn verdict(cell: &str, pairs: &[Pair], rel: f64) -> Result<String> {
    verdict_of(cell, pairs, rel, &|k| !super::energy::is_energy_key(k))
}

/// The verdict on the energy figures' pairs (energy.rs), the row restricted
/// to its energy points at the points compared.
pub fn energy_verdict(cell: &str, pairs: &[Pair], rel: f64) -> Result<String> {
    verdict_of(cell, pairs, rel, &super::energy::is_energy_key)
}

fn verdict_of(cell: &str, pairs: &[Pair], rel: f64, part: &dyn Fn(&str) -> bool) -> Result<String> {
    let f = figure(cell, pairs, rel);
    let rows = crate::unmet::rows()?;
    let row = rows
        .iter()
        .find(|r| r.id == f.id)
        .map(|r| {
            let mut r = r.clone();
            r.listed.retain(|k, _| part(k) && pairs.iter().any(|p| same_point(&p.key, k)));
            r
        })
        .filter(|r| !r.listed.is_empty());
    crate::unmet::verdict(&f, row.as_ref())
}

/// The verdict of each cell's pairs (UNMET.md's row `independent-sim/<cell>`
/// judges each cell apart). The error names every cell whose pairs fail,
/// with its misses.
pub fn verdicts(by_cell: &std::collections::BTreeMap<String, Vec<Pair>>, rel: f64) -> Result<Vec<String>> {
    verdicts_of(by_cell, rel, verdict)
}

/// `verdicts` of the energy figures' pairs.
pub fn energy_verdicts(by_cell: &std::collections::BTreeMap<String, Vec<Pair>>, rel: f64) -> Result<Vec<String>> {
    verdicts_of(by_cell, rel, energy_verdict)
}

fn verdicts_of(by_cell: &std::collections::BTreeMap<String, Vec<Pair>>, rel: f64, judge: fn(&str, &[Pair], f64) -> Result<String>) -> Result<Vec<String>> {
    let (mut ok, mut failed) = (Vec::new(), Vec::new());
    for (cell, pairs) in by_cell {
        match judge(cell, pairs, rel) {
            Ok(line) => ok.push(line),
            Err(e) => failed.push(format!("{cell}: {e:#}\n  misses: {}", misses(pairs, rel).join("\n  "))),
        }
    }
    if !failed.is_empty() {
        bail!("the independent bench disagrees with {} of {} cells:\n{}", failed.len(), by_cell.len(), failed.join("\n"));
    }
    Ok(ok)
}

/// Two keys of the same corner and temperature.
fn same_point(a: &str, b: &str) -> bool {
    a.split('/').next() == b.split('/').next()
}

/// The pairs that miss, as lines.
pub fn misses(pairs: &[Pair], rel: f64) -> Vec<String> {
    pairs.iter().filter(|p| !p.agrees(rel)).map(|p| p.line(rel)).collect()
}

/// The key a setup/hold pair carries (for the planted-copy tests).
pub fn constraint_key(tag: &str, pin: &str, check: Check, sense: Sense) -> String {
    format!("{tag}/{pin}/{}.{}", check.timing_type(), sense.constraint())
}

/// Every pair of a Liberty file must be found: a missing entry is an error
/// that names the file.
pub fn liberty_file_pairs(path: &Path, cell: &str, roles: &super::deck::Roles, m: &Measured) -> Result<Vec<Pair>> {
    if !path.is_file() {
        bail!("{}: no Liberty file to compare (make liberty writes it)", path.display());
    }
    let lib = liberty::read(path)?;
    liberty_pairs(&lib, cell, roles, m).with_context(|| format!("{}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_gate_at_and_just_past_its_limit_on_each_side() {
        let r = 0.05;
        let (inside, past) = (r - 1e-6, r + 1e-6);
        // above and below a positive figure (a delay of 1.29 ns)
        for m in [1.29, 100.0, -0.40, -12.57] {
            assert!(agrees(m * (1.0 + inside), m, r), "{m} just inside, above");
            assert!(agrees(m * (1.0 - inside), m, r), "{m} just inside, below");
            assert!(!agrees(m * (1.0 + past), m, r), "{m} just past, above");
            assert!(!agrees(m * (1.0 - past), m, r), "{m} just past, below");
        }
        // a hold of -0.40 ns: 20 ps each way
        assert!(agrees(-0.4199, -0.40, r) && agrees(-0.3801, -0.40, r));
        assert!(!agrees(-0.4201, -0.40, r) && !agrees(-0.3799, -0.40, r));
        // what it must catch: x2, /2, a swapped sign, a figure against zero
        assert!(!agrees(2.0, 1.0, r) && !agrees(0.5, 1.0, r) && !agrees(-1.0, 1.0, r));
        assert!(!agrees(1e-6, 0.0, r) && agrees(0.0, 0.0, r));
        // two edges 10 % apart exchanged, each measured within 1 %: caught
        assert!(!agrees(1.10, 1.0 * 1.01, r) && !agrees(1.0, 1.10 * 0.99, r));
    }

    #[test]
    fn the_arc_rule_relative_and_absolute_each_side() {
        let (r, a) = (0.05, 0.002);
        // relative kind: a 3.7 ns delay, 5 % = 185 ps, far above 2 ps
        assert!(arc_agrees(3.7 * 1.0499, 3.7, r, a) && arc_agrees(3.7 * 0.9501, 3.7, r, a));
        assert!(!arc_agrees(3.7 * 1.0501, 3.7, r, a) && !arc_agrees(3.7 * 0.9499, 3.7, r, a));
        // absolute kind: a 20 ps fall, 5 % = 1 ps, 2 ps wins
        assert!(arc_agrees(0.0219, 0.020, r, a) && arc_agrees(0.0181, 0.020, r, a));
        assert!(!arc_agrees(0.0221, 0.020, r, a) && !arc_agrees(0.0179, 0.020, r, a));
        let p = |k: &str| Pair { key: k.into(), claimed: 0.0, measured: 0.0 };
        assert!(is_arc(&p("tt_027C/X/cell_fall/0.5fF")) && !is_arc(&p("tt_027C/A/capacitance")));
    }

    #[test]
    fn disagreement_is_relative_to_the_measurement() {
        assert_eq!(disagreement(1.0, 1.0), 0.0);
        assert!((disagreement(1.05, 1.0) - 0.05).abs() < 1e-12);
        assert!((disagreement(-0.38, -0.40) - 0.05).abs() < 1e-12);
        assert!(disagreement(1.0, 0.0).is_infinite());
        assert_eq!(disagreement(0.0, 0.0), 0.0);
    }

    #[test]
    fn the_figure_misses_exactly_where_the_gate_does() {
        let p = |k: &str, c: f64| Pair { key: k.into(), claimed: c, measured: 1.0 };
        let f = figure("c", &[p("tt_027C/a", 1.0499), p("tt_027C/b", 1.0501), p("tt_027C/c", 0.9499), p("tt_027C/d", 0.9501)], 0.05);
        let missed: Vec<&str> = f.missed().iter().map(|p| p.key.as_str()).collect();
        assert_eq!(missed, ["tt_027C/b", "tt_027C/c"]);
        assert_eq!(f.id, "independent-sim/c");
    }
}
