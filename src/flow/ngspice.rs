//! Wrapper of ngspice for the independent benches (see flow/mod.rs).
//!
//! Typed deck in (models, temperature, netlist lines, transient, measurements),
//! the deck rendered into a run folder of its own with its .spiceinit, `ngspice -b`
//! run there, and every `.meas` result parsed into a map. ngspice's exit code is
//! not trusted: a measurement the deck asked for that is missing from the output
//! (failed, or the run stopped early) is an error that names it.
//!
//! This module shares nothing with the characterizer (src/charz): it is the
//! independent bench's own path from deck to number.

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
    /// $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (spec [kit].spice_lib).
    pub lib: PathBuf,
    pub corner: String,
}

impl Models {
    /// The kit's combined library (the one the spec names) at a corner.
    pub fn of_kit(kit: &crate::kit::Kit, corner: &str) -> Result<Models> {
        let lib = kit.spice_lib();
        if !lib.is_file() {
            bail!("{}: the kit's ngspice model library is missing", lib.display());
        }
        Ok(Models { lib, corner: corner.to_string() })
    }
}

/// One `.meas tran` statement.
#[derive(Debug, Clone, PartialEq)]
pub enum Meas {
    /// Value of `expr` (e.g. `v(x2)`) at time `at_s`.
    FindAt { name: String, expr: String, at_s: f64 },
    /// Integral of `expr` from `from_s` to `to_s`.
    Integ { name: String, expr: String, from_s: f64, to_s: f64 },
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
        s.push_str(&format!(
            ".tran {:.6e} {:.6e} 0 {:.6e}\n",
            self.tran_step_s, self.tran_stop_s, self.tran_max_step_s
        ));
        let mut seen = std::collections::BTreeSet::new();
        for m in self.meas.iter().chain(&self.meas_optional) {
            // ngspice lower-cases names; two that differ only in case would collide.
            if !seen.insert(m.name().to_ascii_lowercase()) {
                bail!("deck '{}': measurement {} appears twice", self.title, m.name());
            }
            s.push_str(&m.render());
            s.push('\n');
        }
        s.push_str(".end\n");
        Ok(s)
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
    for m in &deck.meas {
        match found.get(&m.name().to_ascii_lowercase()) {
            Some(v) => {
                meas.insert(m.name().to_string(), *v);
            }
            None => missing.push(m.name().to_string()),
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
            deck.meas.len(),
            missing[0],
            out.status.code(),
            if errs.is_empty() { "none printed".to_string() } else { errs.join(" | ") }
        );
    }
    Ok(Outcome { meas, dir: dir.to_path_buf() })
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
        };
        assert!(d.render().is_err());
    }
}
