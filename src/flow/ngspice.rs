//! Wrapper of ngspice for the chain bench and the report (src/bench; see flow/mod.rs).
//!
//! Typed deck in (models, temperature, netlist lines, transient, measurements),
//! the deck rendered into a run folder of its own with its .spiceinit, `ngspice -b`
//! run there, and every `.meas` result parsed into a map. ngspice's exit code is
//! not trusted: a measurement the deck asked for that is missing from the output
//! (failed, or the run stopped early) is an error that names it.
//!
//! This module shares nothing with the characterizer (src/charz), and the
//! independent bench (src/indep) shares nothing with it: each has its own path
//! from deck to number.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};

/// The .spiceinit every run folder gets: one thread per run, HSPICE-compatible
/// parsing of the kit's models, no model check (loads faster).
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

/// The model library and the section (process corner) a deck loads.
#[derive(Debug, Clone, PartialEq)]
pub struct Models {
    /// The FET part of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
    /// (spec [kit].spice_lib), build/kit/sky130A_fets.lib.spice.
    pub lib: PathBuf,
    pub corner: String,
}

impl Models {
    /// The FET part of the kit's combined library (the one the spec names)
    /// at a corner (crate::kit::Kit::fet_lib).
    pub fn of_kit(kit: &crate::kit::Kit, corner: &str) -> Result<Models> {
        Ok(Models { lib: kit.fet_lib()?, corner: corner.to_string() })
    }
}

/// One `.meas tran` statement.
#[derive(Debug, Clone, PartialEq)]
pub enum Meas {
    /// Value of `expr` (e.g. `v(x2)`) at time `at_s`.
    FindAt { name: String, expr: String, at_s: f64 },
    /// Integral of `expr` from `from_s` to `to_s`.
    Integ { name: String, expr: String, from_s: f64, to_s: f64 },
    /// Lowest value of `expr` from `from_s` to `to_s` (over the time points
    /// the transient computed, so its resolution is the maximum step).
    Min { name: String, expr: String, from_s: f64, to_s: f64 },
    /// Time from the first `trig_edge` crossing of `trig` through `trig_v`
    /// after `after_s` to the first `targ_edge` crossing of `targ` through
    /// `targ_v` after `after_s`.
    Delay {
        name: String,
        trig: String,
        trig_v: f64,
        trig_edge: Edge,
        targ: String,
        targ_v: f64,
        targ_edge: Edge,
        after_s: f64,
    },
    /// Time of the first `edge` crossing of `expr` through `val` after `after_s`.
    When { name: String, expr: String, val: f64, edge: Edge, after_s: f64 },
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl Meas {
    pub fn name(&self) -> &str {
        match self {
            Meas::FindAt { name, .. }
            | Meas::Integ { name, .. }
            | Meas::Min { name, .. }
            | Meas::Delay { name, .. }
            | Meas::When { name, .. } => name,
        }
    }
    fn render(&self) -> String {
        match self {
            Meas::FindAt { name, expr, at_s } => format!(".meas tran {name} find {expr} at={at_s:.6e}"),
            Meas::Integ { name, expr, from_s, to_s } => {
                format!(".meas tran {name} integ {expr} from={from_s:.6e} to={to_s:.6e}")
            }
            Meas::Min { name, expr, from_s, to_s } => {
                format!(".meas tran {name} min {expr} from={from_s:.6e} to={to_s:.6e}")
            }
            Meas::Delay { name, trig, trig_v, trig_edge, targ, targ_v, targ_edge, after_s } => format!(
                ".meas tran {name} trig {trig} val={trig_v} td={after_s:.6e} {}=1 targ {targ} val={targ_v} td={after_s:.6e} {}=1",
                trig_edge.word(),
                targ_edge.word()
            ),
            Meas::When { name, expr, val, edge, after_s } => {
                format!(".meas tran {name} when {expr}={val} td={after_s:.6e} {}=1", edge.word())
            }
        }
    }
}

/// A transient deck: everything typed except the circuit lines, which the
/// bench writes (sources, instances).
#[derive(Debug, Clone)]
pub struct Deck {
    pub title: String,
    pub models: Models,
    pub temp_c: f64,
    /// Files `.include`d after the models (cell netlists), copied into the run folder.
    pub includes: Vec<PathBuf>,
    /// Circuit lines: sources, instances, B-sources.
    pub circuit: Vec<String>,
    pub tran_step_s: f64,
    pub tran_stop_s: f64,
    pub tran_max_step_s: f64,
    pub meas: Vec<Meas>,
    /// Measurements that may fail (e.g. a delay on a circuit that never
    /// switches): absent from the outcome instead of an error.
    pub meas_optional: Vec<Meas>,
    /// Vectors to write with `wrdata` into wrdata.txt (one time column, then
    /// one column per expression); empty: none. Makes the deck a control deck.
    pub wrdata: Vec<String>,
    /// A control section of the bench's own (loops, `alter`): when not empty it
    /// replaces the transient, the measurements and wrdata, and `expect` names
    /// the values it prints (`print name`), each of which must appear.
    pub control: Vec<String>,
    pub expect: Vec<String>,
    /// Further temperatures of the same circuit (with wrdata only, no
    /// `.meas`): the transient and its wrdata are repeated at each, after
    /// `option temp=`, into wrdata_1.txt, wrdata_2.txt, ... One run loads the
    /// models once (about 6 s of CPU) for every temperature of a corner.
    pub more_temps_c: Vec<f64>,
}

impl Deck {
    /// The deck text. Includes are referred to by file name (copied beside the deck).
    pub fn render(&self) -> Result<String> {
        let mut s = String::new();
        s.push_str(&format!("* {}\n", self.title));
        s.push_str(&format!("* models: {} section {}\n", self.models.lib.display(), self.models.corner));
        s.push_str(&format!(".lib {} {}\n", self.models.lib.display(), self.models.corner));
        for inc in &self.includes {
            s.push_str(&format!(".include {}\n", include_name(inc)?));
        }
        s.push_str(&format!(".temp {}\n", self.temp_c));
        s.push_str(".option nopage\n");
        for l in &self.circuit {
            s.push_str(l);
            s.push('\n');
        }
        if !self.control.is_empty() {
            if !self.meas.is_empty() || !self.meas_optional.is_empty() || !self.wrdata.is_empty() {
                bail!("deck '{}': a control section of its own excludes .meas and wrdata", self.title);
            }
            s.push_str(".control\n");
            for l in &self.control {
                s.push_str(l);
                s.push('\n');
            }
            s.push_str(".endc\n.end\n");
            return Ok(s);
        }
        let tran = format!("tran {:.6e} {:.6e} 0 {:.6e}", self.tran_step_s, self.tran_stop_s, self.tran_max_step_s);
        let control = !self.wrdata.is_empty();
        if control && self.meas.is_empty() && self.meas_optional.is_empty() {
            // Keep only the vectors wrdata writes: ngspice otherwise stores
            // every node and branch at every time point (hundreds of MB for
            // the adder). The time points, and so every figure, are the
            // same; a `.meas` reads the stored vectors, so a deck with one
            // keeps them all.
            s.push_str(&format!(".save {}\n", self.wrdata.join(" ")));
        }
        if control {
            s.push_str(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n");
            s.push_str(&tran);
            s.push('\n');
        } else {
            s.push('.');
            s.push_str(&tran);
            s.push('\n');
        }
        let mut seen = std::collections::BTreeSet::new();
        for m in self.meas.iter().chain(&self.meas_optional) {
            // ngspice lower-cases names; two that differ only in case would collide.
            if !seen.insert(m.name().to_ascii_lowercase()) {
                bail!("deck '{}': measurement {} appears twice", self.title, m.name());
            }
            let line = m.render();
            // in a control section the same statement is a command without the dot
            s.push_str(if control { &line[1..] } else { &line });
            s.push('\n');
        }
        if control {
            s.push_str(&format!("wrdata wrdata.txt {}\n", self.wrdata.join(" ")));
            if !self.more_temps_c.is_empty() && (!self.meas.is_empty() || !self.meas_optional.is_empty()) {
                bail!("deck '{}': further temperatures are for wrdata decks without .meas", self.title);
            }
            for (i, t) in self.more_temps_c.iter().enumerate() {
                // the last transient's vectors are no longer needed (a large
                // circuit's would hold hundreds of MB each)
                s.push_str(&format!("destroy all\noption temp={t}\n{tran}\nwrdata {} {}\n", wrdata_file(i + 1), self.wrdata.join(" ")));
            }
            s.push_str(".endc\n");
        } else if !self.more_temps_c.is_empty() {
            bail!("deck '{}': further temperatures need wrdata", self.title);
        }
        s.push_str(".end\n");
        Ok(s)
    }
}

/// The wrdata file of the deck's i-th temperature (0: `temp_c`).
pub fn wrdata_file(i: usize) -> String {
    if i == 0 {
        "wrdata.txt".to_string()
    } else {
        format!("wrdata_{i}.txt")
    }
}

fn include_name(p: &Path) -> Result<String> {
    Ok(p.file_name()
        .with_context(|| format!("{}: include has no file name", p.display()))?
        .to_string_lossy()
        .to_string())
}

/// What one run gave back.
#[derive(Debug, Clone)]
pub struct Outcome {
    /// Every measurement of the deck, by its name as written in the deck.
    pub meas: BTreeMap<String, f64>,
    /// The wrdata columns, when the deck asked for them.
    pub wave: Option<Wave>,
    /// Those of each further temperature, in the deck's order.
    pub more_waves: Vec<Wave>,
    pub dir: PathBuf,
}

impl Outcome {
    pub fn get(&self, name: &str) -> Result<f64> {
        self.meas
            .get(name)
            .copied()
            .with_context(|| format!("{}: no measurement {name}", self.dir.display()))
    }
}

/// At most this many ngspice processes of this program at once (the machine is
/// shared: 2 heavy tools at a time). $ROTARY_NGSPICE_JOBS may lower or raise it.
fn max_jobs() -> usize {
    std::env::var("ROTARY_NGSPICE_JOBS").ok().and_then(|s| s.parse().ok()).filter(|&n| n > 0).unwrap_or(2)
}

static SLOTS: Mutex<usize> = Mutex::new(0);
static FREED: Condvar = Condvar::new();

struct Slot;
impl Slot {
    fn take() -> Slot {
        let mut n = SLOTS.lock().unwrap_or_else(|e| e.into_inner());
        while *n >= max_jobs() {
            n = FREED.wait(n).unwrap_or_else(|e| e.into_inner());
        }
        *n += 1;
        Slot
    }
}
impl Drop for Slot {
    fn drop(&mut self) {
        let mut n = SLOTS.lock().unwrap_or_else(|e| e.into_inner());
        *n -= 1;
        FREED.notify_one();
    }
}

/// Runs `f` while holding one of the heavy-tool slots that ngspice runs take,
/// so that another tool started by the benches (Magic for an extraction)
/// counts against the same limit.
pub fn heavy<T>(f: impl FnOnce() -> T) -> T {
    let _slot = Slot::take();
    f()
}

/// Renders `deck` into `dir` (which the caller made empty, e.g. paths::run_dir),
/// runs `ngspice -b` there and returns every measurement. Any measurement the
/// deck asked for and the output lacks is an error naming it and the log.
pub fn run(dir: &Path, deck: &Deck) -> Result<Outcome> {
    std::fs::create_dir_all(dir).with_context(|| format!("{}: cannot make the run folder", dir.display()))?;
    std::fs::write(dir.join(".spiceinit"), SPICEINIT)?;
    for inc in &deck.includes {
        let to = dir.join(include_name(inc)?);
        // already in the run folder (copying a file onto itself would empty it)
        if inc.canonicalize().ok() == Some(to.canonicalize().unwrap_or_default()) {
            continue;
        }
        std::fs::copy(inc, &to)
            .with_context(|| format!("{}: cannot copy the netlist into the run folder", inc.display()))?;
    }
    let text = deck.render()?;
    std::fs::write(dir.join("deck.spice"), &text)?;
    let out = {
        let _slot = Slot::take();
        std::process::Command::new("ngspice")
            .arg("-b")
            .arg("deck.spice")
            .current_dir(dir)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .with_context(|| "cannot start ngspice (is it on PATH?)")?
    };
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    let stderr = String::from_utf8_lossy(&out.stderr).to_string();
    std::fs::write(dir.join("ngspice.out"), &stdout)?;
    std::fs::write(dir.join("ngspice.err"), &stderr)?;
    let found = parse_meas(&stdout);
    let mut meas = BTreeMap::new();
    let mut missing = Vec::new();
    let required: Vec<String> = deck.meas.iter().map(|m| m.name().to_string()).chain(deck.expect.iter().cloned()).collect();
    for name in &required {
        match found.get(&name.to_ascii_lowercase()) {
            Some(v) => {
                meas.insert(name.clone(), *v);
            }
            None => missing.push(name.clone()),
        }
    }
    for m in &deck.meas_optional {
        if let Some(v) = found.get(&m.name().to_ascii_lowercase()) {
            meas.insert(m.name().to_string(), *v);
        }
    }
    if !missing.is_empty() {
        let errs: Vec<&str> = stderr.lines().chain(stdout.lines()).filter(|l| l.contains("rror")).take(5).collect();
        bail!(
            "ngspice in {}: {} of {} measurements missing (first: {}); exit {:?}; errors: {}",
            dir.display(),
            missing.len(),
            required.len(),
            missing[0],
            out.status.code(),
            if errs.is_empty() { "none printed".to_string() } else { errs.join(" | ") }
        );
    }
    let read = |i: usize| -> Result<Wave> {
        let w = read_wrdata(&dir.join(wrdata_file(i)))?;
        if w.names.len() != deck.wrdata.len() + 1 {
            bail!("{}: {} has {} columns, the deck asked for {}", dir.display(), wrdata_file(i), w.names.len(), deck.wrdata.len() + 1);
        }
        Ok(w)
    };
    let wave = if deck.wrdata.is_empty() { None } else { Some(read(0)?) };
    let more_waves = (1..=deck.more_temps_c.len()).map(read).collect::<Result<Vec<_>>>()?;
    Ok(Outcome { meas, wave, more_waves, dir: dir.to_path_buf() })
}

/// Columns written by `wrdata` (with wr_singlescale and wr_vecnames): time first.
#[derive(Debug, Clone)]
pub struct Wave {
    pub names: Vec<String>,
    /// columns[0] is time
    pub columns: Vec<Vec<f64>>,
}

impl Wave {
    /// Linear interpolation of column `c` at time `t` (inside the run only).
    pub fn at(&self, c: usize, t: f64) -> Result<f64> {
        let ts = &self.columns[0];
        if ts.is_empty() || t < ts[0] || t > ts[ts.len() - 1] {
            bail!("time {t:e} outside the run");
        }
        let i = ts.partition_point(|&x| x <= t).max(1).min(ts.len() - 1);
        let (t0, t1) = (ts[i - 1], ts[i]);
        let (v0, v1) = (self.columns[c][i - 1], self.columns[c][i]);
        Ok(if t1 > t0 { v0 + (v1 - v0) * (t - t0) / (t1 - t0) } else { v1 })
    }
    /// Trapezoidal integral over [a, b] of f(row) (f gets every column at a row).
    pub fn integrate(&self, a: f64, b: f64, f: impl Fn(&[f64]) -> f64) -> Result<f64> {
        let ts = &self.columns[0];
        if ts.is_empty() || a < ts[0] || b > ts[ts.len() - 1] || a >= b {
            bail!("integral over [{a:e}, {b:e}] outside the run");
        }
        let row = |i: usize| -> Vec<f64> { self.columns.iter().map(|c| c[i]).collect() };
        let interp = |t: f64| -> Result<Vec<f64>> { (0..self.columns.len()).map(|c| self.at(c, t)).collect() };
        let mut pts: Vec<(f64, f64)> = vec![(a, f(&interp(a)?))];
        for i in 0..ts.len() {
            if ts[i] > a && ts[i] < b {
                pts.push((ts[i], f(&row(i))));
            }
        }
        pts.push((b, f(&interp(b)?)));
        Ok(pts.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum())
    }
    /// Time of the first crossing of `level` by column `c` in direction `edge` after `after`.
    pub fn cross(&self, c: usize, level: f64, edge: Edge, after: f64) -> Result<f64> {
        let ts = &self.columns[0];
        let v = &self.columns[c];
        for i in 1..ts.len() {
            if ts[i] <= after {
                continue;
            }
            let (a, b) = (v[i - 1] - level, v[i] - level);
            let hit = match edge {
                Edge::Rise => a < 0.0 && b >= 0.0,
                Edge::Fall => a > 0.0 && b <= 0.0,
            };
            if hit {
                let t = ts[i - 1] + (ts[i] - ts[i - 1]) * (-a) / (b - a);
                if t > after {
                    return Ok(t);
                }
            }
        }
        bail!("column {} never crosses {level} ({edge:?}) after {after:e}", self.names[c])
    }
}

/// Reads a wrdata file (header line of names, then rows of numbers).
pub fn read_wrdata(path: &Path) -> Result<Wave> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: ngspice wrote no wrdata", path.display()))?;
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let names: Vec<String> = lines
        .next()
        .with_context(|| format!("{}: empty", path.display()))?
        .split_whitespace()
        .map(|s| s.to_string())
        .collect();
    let mut columns = vec![Vec::new(); names.len()];
    for (i, l) in lines.enumerate() {
        let row: Vec<f64> = l
            .split_whitespace()
            .map(|x| x.parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .with_context(|| format!("{}: row {} is not numbers", path.display(), i + 2))?;
        if row.len() != names.len() {
            bail!("{}: row {} has {} values for {} names", path.display(), i + 2, row.len(), names.len());
        }
        for (c, v) in row.into_iter().enumerate() {
            columns[c].push(v);
        }
    }
    if columns[0].len() < 2 {
        bail!("{}: fewer than 2 rows", path.display());
    }
    Ok(Wave { names, columns })
}

/// `name = value` lines of ngspice's measurement output, names lower-cased.
/// A failed measurement prints no such line, so it is absent here.
pub fn parse_meas(stdout: &str) -> BTreeMap<String, f64> {
    let mut m = BTreeMap::new();
    for line in stdout.lines() {
        let Some((k, rest)) = line.split_once('=') else { continue };
        let k = k.trim();
        if k.is_empty() || k.contains(char::is_whitespace) {
            continue;
        }
        let Some(v) = rest.split_whitespace().next() else { continue };
        if let Ok(v) = v.parse::<f64>() {
            if v.is_finite() {
                m.insert(k.to_ascii_lowercase(), v);
            }
        }
    }
    m
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_meas_lines_and_skips_failures() {
        let out = "Measurements for Transient Analysis\n\n\
                   c_0_1_x             =  1.799e+00\n\
                   d_2                 =  3.21e-09 targ=  1.2e-07 trig=  1.17e-07\n\
                   e_2 failed!\n\
                   Error: measure  e_2  :\n";
        let m = parse_meas(out);
        assert_eq!(m.get("c_0_1_x"), Some(&1.799));
        assert_eq!(m.get("d_2"), Some(&3.21e-9));
        assert!(!m.contains_key("e_2"));
    }

    #[test]
    fn renders_each_measurement_kind() {
        let d = Meas::Delay {
            name: "d".into(),
            trig: "v(pc)".into(),
            trig_v: 0.9,
            trig_edge: Edge::Rise,
            targ: "v(x)".into(),
            targ_v: 0.9,
            targ_edge: Edge::Fall,
            after_s: 1e-9,
        };
        assert_eq!(
            d.render(),
            ".meas tran d trig v(pc) val=0.9 td=1.000000e-9 rise=1 targ v(x) val=0.9 td=1.000000e-9 fall=1"
        );
        let f = Meas::FindAt { name: "f".into(), expr: "v(x)".into(), at_s: 2.5e-8 };
        assert_eq!(f.render(), ".meas tran f find v(x) at=2.500000e-8");
        let m = Meas::Min { name: "m".into(), expr: "v(t2)".into(), from_s: 1e-8, to_s: 2.5e-8 };
        assert_eq!(m.render(), ".meas tran m min v(t2) from=1.000000e-8 to=2.500000e-8");
    }

    #[test]
    fn wave_interpolates_integrates_and_crosses() {
        let w = Wave {
            names: vec!["time".into(), "v".into()],
            columns: vec![vec![0.0, 1.0, 2.0, 3.0], vec![0.0, 2.0, 0.0, 2.0]],
        };
        assert_eq!(w.at(1, 0.5).unwrap(), 1.0);
        assert!(w.at(1, 3.5).is_err());
        assert!((w.integrate(0.0, 2.0, |r| r[1]).unwrap() - 2.0).abs() < 1e-12);
        assert!((w.integrate(0.5, 1.5, |r| r[1]).unwrap() - 1.5).abs() < 1e-12);
        assert!((w.cross(1, 1.0, Edge::Rise, 0.0).unwrap() - 0.5).abs() < 1e-12);
        assert!((w.cross(1, 1.0, Edge::Fall, 0.0).unwrap() - 1.5).abs() < 1e-12);
        assert!((w.cross(1, 1.0, Edge::Rise, 0.6).unwrap() - 2.5).abs() < 1e-12);
        assert!(w.cross(1, 5.0, Edge::Rise, 0.0).is_err());
    }

    #[test]
    fn a_name_twice_is_refused() {
        let d = Deck {
            title: "t".into(),
            models: Models { lib: "/x/sky130.lib.spice".into(), corner: "tt".into() },
            temp_c: 27.0,
            includes: vec![],
            circuit: vec![],
            tran_step_s: 1e-11,
            tran_stop_s: 1e-9,
            tran_max_step_s: 1e-11,
            meas: vec![
                Meas::FindAt { name: "A".into(), expr: "v(x)".into(), at_s: 0.0 },
            ],
            meas_optional: vec![Meas::FindAt { name: "a".into(), expr: "v(x)".into(), at_s: 0.0 }],
            wrdata: vec![],
            control: vec![],
            expect: vec![],
            more_temps_c: vec![],
        };
        assert!(d.render().is_err());
    }
    #[test]
    fn a_wrdata_deck_stores_its_columns_alone_and_a_meas_deck_stores_all() {
        let mut d = Deck {
            title: "t".into(),
            models: Models { lib: "/x/sky130.lib.spice".into(), corner: "tt".into() },
            temp_c: 27.0,
            includes: vec![],
            circuit: vec!["V1 a 0 1".into()],
            tran_step_s: 1e-11,
            tran_stop_s: 1e-9,
            tran_max_step_s: 1e-11,
            meas: vec![],
            meas_optional: vec![],
            wrdata: vec!["v(a)".into(), "i(V1)".into()],
            control: vec![],
            expect: vec![],
            more_temps_c: vec![300.0],
        };
        let text = d.render().unwrap();
        // before the control section, once for every transient
        let save = text.find(".save v(a) i(V1)\n").expect("the wrdata columns saved");
        assert!(save < text.find(".control").unwrap());
        assert_eq!(text.matches(".save").count(), 1);
        // a .meas reads the stored vectors: a deck with one keeps them all
        d.more_temps_c.clear();
        d.meas = vec![Meas::FindAt { name: "m".into(), expr: "v(b)".into(), at_s: 0.0 }];
        assert!(!d.render().unwrap().contains(".save"));
        d.meas.clear();
        d.meas_optional = vec![Meas::FindAt { name: "m".into(), expr: "v(b)".into(), at_s: 0.0 }];
        assert!(!d.render().unwrap().contains(".save"));
        // no wrdata: a batch deck with its .meas, nothing saved away
        d.wrdata.clear();
        assert!(!d.render().unwrap().contains(".save"));
    }
}
