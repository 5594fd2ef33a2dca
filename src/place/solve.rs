//! Runs the thin solver script on the SMT-LIB2 text and reads its answer
//! back into a `Solution` (sat) or the names of the binding constraints (unsat).

use super::data::*;
use anyhow::{bail, Context, Result};
use serde_json::Value;
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// The two back ends of solver/solve.py.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Backend {
    Z3,
    CpSat,
}

impl Backend {
    pub fn flag(self) -> &'static str {
        match self {
            Backend::Z3 => "z3",
            Backend::CpSat => "cpsat",
        }
    }
}

#[derive(Clone, Debug)]
pub enum Answer {
    Sat(Solution),
    /// The names of the constraints that together cannot hold.
    Unsat(Vec<String>),
    /// The work limit ran out before an answer.
    Unknown,
}

/// How a placement was found: on a fixed order (candidate k of
/// order::candidates) or by the whole model.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Found {
    Order(usize),
    Model,
}

/// Places a problem: the candidate orders first, each routed by the model
/// with its order fixed; then the whole model, which alone may say unsat.
/// Files go to `run_dir` (<cell>.order<k>.smt2, <cell>.smt2).
pub fn place(p: &Problem, backend: Backend, run_dir: &Path) -> Result<(Answer, Option<Found>)> {
    // Every order carries the model's constraints: where a pin window misses
    // the band none can route, and the whole model says so at once.
    if p.fixed.is_none() && !p.window_misses_band() {
        for (k, f) in super::order::candidates(p).into_iter().enumerate() {
            let mut q = p.clone();
            q.fixed = Some(f);
            q.cell = format!("{}.order{k}", p.cell);
            if let Answer::Sat(s) = solve_limited(&q, backend, run_dir, Some(order_limit(backend)))? {
                return Ok((Answer::Sat(s), Some(Found::Order(k))));
            }
        }
    }
    let a = solve(p, backend, run_dir)?;
    let found = matches!(a, Answer::Sat(_)).then_some(Found::Model);
    Ok((a, found))
}

/// Writes the problem into `run_dir`, solves it and reads the answer.
pub fn solve(p: &Problem, backend: Backend, run_dir: &Path) -> Result<Answer> {
    solve_limited(p, backend, run_dir, None)
}

/// The work limit of a fixed order's try (z3 rlimit units, CP-SAT conflicts):
/// a try that runs out moves on to the next order.
pub fn order_limit(backend: Backend) -> u64 {
    match backend {
        Backend::Z3 => 50_000_000,
        Backend::CpSat => 200_000,
    }
}

/// `solve` with a work limit of its own (None: the script's default).
pub fn solve_limited(p: &Problem, backend: Backend, run_dir: &Path, limit: Option<u64>) -> Result<Answer> {
    let smt = super::smt::write(p);
    let file = run_dir.join(format!("{}.smt2", p.cell));
    std::fs::write(&file, &smt).with_context(|| format!("{}: cannot write", file.display()))?;
    let py = crate::paths::venv_python();
    if !py.exists() {
        bail!("{}: the solver's Python venv is missing; run `make venv`", py.display());
    }
    let script = crate::paths::root().join("solver").join("solve.py");
    let script_text = std::fs::read(&script).with_context(|| format!("{}: cannot read", script.display()))?;
    let cache = Cache::new(&smt, backend, limit, &script_text);
    let stdout = match cache.get() {
        Some(answer) => answer,
        None => {
            let out = Command::new(&py)
                .arg(&script)
                .arg("--backend")
                .arg(backend.flag())
                .args(limit.map(|l| vec!["--limit".to_string(), l.to_string()]).unwrap_or_default())
                .arg(&file)
                .output()
                .with_context(|| format!("cannot run {}", script.display()))?;
            let stdout = String::from_utf8_lossy(&out.stdout).to_string();
            if out.status.code() != Some(3) && !out.status.success() {
                std::fs::write(run_dir.join("answer.json"), &stdout).ok();
                bail!("solver failed on {}: {}", file.display(), String::from_utf8_lossy(&out.stderr));
            }
            cache.put(&stdout);
            stdout
        }
    };
    std::fs::write(run_dir.join("answer.json"), &stdout).ok();
    let v: Value = serde_json::from_str(stdout.trim())
        .with_context(|| format!("solver answer for {} is not JSON: {stdout}", file.display()))?;
    if v.get("status").and_then(|s| s.as_str()) == Some("unknown") {
        return Ok(Answer::Unknown);
    }
    read_answer(p, &v)
}

/// The solver's answers kept by the exact question they answer, in
/// build/cache/solve: the script is deterministic (fixed seeds, work limits
/// by count), so the same model text, back end, limit and script give the
/// same answer, and the library's cells are placed once per build instead of
/// once per test binary. A hit needs the stored model text and script to be
/// byte-equal to the ones asked about; a cached answer is read and checked in
/// Rust exactly as a fresh one.
struct Cache {
    dir: std::path::PathBuf,
    stem: String,
    key: String,
    smt: String,
}

impl Cache {
    fn new(smt: &str, backend: Backend, limit: Option<u64>, script: &[u8]) -> Cache {
        use std::hash::{Hash, Hasher};
        let mut h = std::collections::hash_map::DefaultHasher::new();
        (smt, backend.flag(), limit, script).hash(&mut h);
        let mut hs = std::collections::hash_map::DefaultHasher::new();
        script.hash(&mut hs);
        Cache {
            dir: crate::paths::build().join("cache").join("solve"),
            stem: format!("{:016x}", h.finish()),
            key: format!("backend {} limit {limit:?} script {:016x} {}\n", backend.flag(), hs.finish(), script.len()),
            smt: smt.to_string(),
        }
    }
    fn get(&self) -> Option<String> {
        let f = |ext: &str| self.dir.join(format!("{}.{ext}", self.stem));
        let key = std::fs::read_to_string(f("key")).ok()?;
        let smt = std::fs::read_to_string(f("smt2")).ok()?;
        (key == self.key && smt == self.smt).then(|| std::fs::read_to_string(f("json")).ok())?
    }
    /// Written to temporary names and renamed, answer last, so that a
    /// reader never takes a half-written entry.
    fn put(&self, answer: &str) {
        if std::fs::create_dir_all(&self.dir).is_err() {
            return;
        }
        let tmp = format!("{}.{}", self.stem, std::process::id());
        for (ext, text) in [("key", self.key.as_str()), ("smt2", self.smt.as_str()), ("json", answer)] {
            let t = self.dir.join(format!("{tmp}.{ext}"));
            if std::fs::write(&t, text).is_err() || std::fs::rename(&t, self.dir.join(format!("{}.{ext}", self.stem))).is_err() {
                return;
            }
        }
    }
}

fn get_int(m: &BTreeMap<String, Value>, k: &str) -> Result<i64> {
    match m.get(k) {
        Some(Value::Number(n)) => n.as_i64().with_context(|| format!("{k} is not an integer")),
        Some(Value::Bool(_)) => bail!("{k} is a Bool, expected Int"),
        // A variable the solver did not need may be left out of the model.
        None => Ok(0),
        Some(o) => bail!("{k} has an unexpected value {o}"),
    }
}

fn get_bool(m: &BTreeMap<String, Value>, k: &str) -> Result<bool> {
    match m.get(k) {
        Some(Value::Bool(b)) => Ok(*b),
        None => Ok(false),
        Some(o) => bail!("{k} has an unexpected value {o}"),
    }
}

/// Reads the solver's JSON answer.
pub fn read_answer(p: &Problem, v: &Value) -> Result<Answer> {
    match v.get("status").and_then(|s| s.as_str()) {
        Some("unsat") => {
            let core = v
                .get("core")
                .and_then(|c| c.as_array())
                .context("unsat answer without a core")?
                .iter()
                .filter_map(|x| x.as_str().map(|s| s.to_string()))
                .collect();
            Ok(Answer::Unsat(core))
        }
        Some("sat") => {
            let m: BTreeMap<String, Value> = v
                .get("model")
                .and_then(|m| m.as_object())
                .context("sat answer without a model")?
                .iter()
                .map(|(k, v)| (k.clone(), v.clone()))
                .collect();
            let nm = super::smt::Names::new(p);
            let mut places = Vec::new();
            for a in 0..p.devices.len() {
                let d = nm.dev(a);
                let (slot, flip) = match nm.fixed(a) {
                    Some(x) => x,
                    None => (get_int(&m, &format!("slot_{d}"))?, get_bool(&m, &format!("flip_{d}"))?),
                };
                places.push(Place { slot, flip, pad: get_int(&m, &format!("pad_{d}"))? });
            }
            let mut segs = BTreeMap::new();
            for &s in &nm.segs {
                let n = nm.seg(s);
                if get_bool(&m, &format!("u_{n}"))? {
                    segs.insert(
                        s,
                        Seg { track: get_int(&m, &format!("t_{n}"))?, lo: get_int(&m, &format!("lo_{n}"))?, hi: get_int(&m, &format!("hi_{n}"))? },
                    );
                }
            }
            let mut attach = std::collections::BTreeSet::new();
            for t in 0..nm.terms.len() {
                for &s in &nm.segs {
                    if nm.can_attach(t, s) && get_bool(&m, &nm.attach(t, s))? {
                        attach.insert((t, s));
                    }
                }
            }
            let width = match p.fixed.as_ref().and_then(|f| f.width) {
                Some(w) => w,
                None => get_int(&m, "width")?,
            };
            Ok(Answer::Sat(Solution { places, width, segs, attach }))
        }
        other => bail!("solver answer has no valid status: {other:?}"),
    }
}
