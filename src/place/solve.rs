//! Runs the thin solver script on the SMT-LIB2 text and reads its answer
//! back into a `Solution` (sat), the names of the binding constraints (unsat),
//! or no verdict at all (undecided: the script said unknown, or printed
//! nothing that reads as either). A pitch at which a cell is not placed is
//! the typed error `Unplaced`, which callers match on, never on its text.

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
    /// Neither: no verdict on the model (never read as unsat).
    Undecided(NoVerdict),
}

/// Why an answer holds no verdict.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum NoVerdict {
    /// The script said `unknown`: a check ran out of its work limit (or the
    /// solver gave up) before it proved the model sat or infeasible.
    Unknown,
    /// The script's standard output is not an answer it prints: not JSON, a
    /// status it never writes, or a sat answer without its model or an
    /// infeasible one without its core. `what` says which, in words of our
    /// own (the text itself is kept in the run folder, never quoted, so that
    /// no part of it can be taken for a verdict).
    Unreadable { what: String },
}

impl std::fmt::Display for NoVerdict {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            NoVerdict::Unknown => write!(f, "the solver said unknown: its work limit ran out first"),
            NoVerdict::Unreadable { what } => write!(f, "the solver's answer cannot be read: {what}"),
        }
    }
}

/// Why a cell is not placed at a pitch: an error of its own kind (take it
/// with `anyhow::Error::downcast_ref`), so that a caller tells a pitch that
/// is too tight from one the solver gave no verdict on by its variant.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Unplaced {
    /// The pitch is too tight (never widened): the constraints of `core`
    /// cannot hold together; `reason`, where given, says why in words.
    Unsat { cell: String, pitch: i64, core: Vec<String>, reason: Option<String> },
    /// The solver gave no verdict on the whole model: the pitch is neither
    /// placed nor proven too tight. `kept` is where its answer is kept.
    Undecided { cell: String, pitch: i64, why: NoVerdict, kept: std::path::PathBuf },
}

impl std::fmt::Display for Unplaced {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Unplaced::Unsat { cell, pitch, core, reason } => {
                write!(f, "unsat: pitch {pitch} tracks is too tight for {cell} (not widened)")?;
                if let Some(r) = reason {
                    write!(f, ": {r}")?;
                }
                write!(f, "; binding constraints: {}", core.join(", "))
            }
            // Worded so that it does not read as the verdict above: its own
            // words never name that verdict, and it quotes none of the
            // solver's text (only the cell, the pitch and where the answer is).
            Unplaced::Undecided { cell, pitch, why, kept } => write!(
                f,
                "undecided: {cell} at a pitch of {pitch} tracks is neither placed nor proven too tight, since {why} (answer kept in {})",
                kept.display()
            ),
        }
    }
}

impl std::error::Error for Unplaced {}

/// The placement of `cell` at `pitch` from the answer to its whole problem:
/// the solution when sat, else `Unplaced` (`kept`: where the answer is kept).
pub fn placed(cell: &str, pitch: i64, answer: Answer, kept: &Path) -> std::result::Result<Solution, Unplaced> {
    match answer {
        Answer::Sat(s) => Ok(s),
        Answer::Unsat(core) => Err(Unplaced::Unsat { cell: cell.into(), pitch, core, reason: None }),
        Answer::Undecided(why) => Err(Unplaced::Undecided { cell: cell.into(), pitch, why, kept: kept.to_path_buf() }),
    }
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
/// Files go to `run_dir` (<cell>.order<k>.smt2, <cell>.smt2). An answer that
/// cannot be read ends the search undecided.
pub fn place(p: &Problem, backend: Backend, run_dir: &Path) -> Result<(Answer, Option<Found>)> {
    // Every order carries the model's constraints: where a pin window misses
    // the band none can route, and the whole model says so at once.
    if p.fixed.is_none() && !p.window_misses_band() {
        for (k, f) in super::order::candidates(p).into_iter().enumerate() {
            let mut q = p.clone();
            q.fixed = Some(f);
            q.cell = format!("{}.order{k}", p.cell);
            match solve_limited(&q, backend, run_dir, Some(order_limit(backend)))? {
                Answer::Sat(s) => return Ok((Answer::Sat(s), Some(Found::Order(k)))),
                a if next_order(&a) => {}
                a => return Ok((a, None)),
            }
        }
    }
    let a = solve(p, backend, run_dir)?;
    let found = matches!(a, Answer::Sat(_)).then_some(Found::Model);
    Ok((a, found))
}

/// Whether a fixed order's try moves on to the next candidate: its order
/// cannot route (unsat under that order) or it ran out of its work limit.
/// A sat answer ends the search, and so does one that cannot be read.
pub fn next_order(a: &Answer) -> bool {
    matches!(a, Answer::Unsat(_) | Answer::Undecided(NoVerdict::Unknown))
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
    Ok(read_stdout(p, &stdout))
}

/// Reads the script's standard output `stdout` (one JSON object) as the
/// answer to `p`: sat, unsat, or undecided (the script said unknown, or the
/// text is no answer the script prints).
pub fn read_stdout(p: &Problem, stdout: &str) -> Answer {
    let unreadable = |what: String| Answer::Undecided(NoVerdict::Unreadable { what });
    let v: Value = match serde_json::from_str(stdout.trim()) {
        Ok(v) => v,
        Err(_) if stdout.trim().is_empty() => return unreadable("it is empty".into()),
        Err(_) => return unreadable("it is not one JSON object".into()),
    };
    if v.get("status").and_then(|s| s.as_str()) == Some("unknown") {
        return Answer::Undecided(NoVerdict::Unknown);
    }
    read_answer(p, &v).unwrap_or_else(|e| unreadable(format!("{e:#}")))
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
        Some(_) => bail!("{k} is not an Int"),
    }
}

fn get_bool(m: &BTreeMap<String, Value>, k: &str) -> Result<bool> {
    match m.get(k) {
        Some(Value::Bool(b)) => Ok(*b),
        None => Ok(false),
        Some(_) => bail!("{k} is not a Bool"),
    }
}

/// Reads the solver's JSON answer with the status sat or unsat; any other
/// status, and either of them without its model or core, is an error whose
/// text quotes none of the answer (`read_stdout` makes it undecided).
pub fn read_answer(p: &Problem, v: &Value) -> Result<Answer> {
    match v.get("status").and_then(|s| s.as_str()) {
        Some("unsat") => {
            let core: Vec<String> = v
                .get("core")
                .and_then(|c| c.as_array())
                .context("an infeasible answer without its list of constraints")?
                .iter()
                .map(|x| x.as_str().map(|s| s.to_string()))
                .collect::<Option<_>>()
                .context("a constraint of the infeasible answer's list is not a name")?;
            Ok(Answer::Unsat(core))
        }
        Some("sat") => {
            let m: BTreeMap<String, Value> = v
                .get("model")
                .and_then(|m| m.as_object())
                .context("a sat answer without its model")?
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
        Some(_) => bail!("its status is none of those the script prints"),
        None => bail!("it has no status"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The buffer's problem at the library pitch, posed as cells::build poses
    /// it; the answers below are read against it and no solver runs.
    fn buffer() -> Problem {
        let spec = crate::cells::cell_spec("rs_ecrl_buf_1").unwrap();
        let sub = crate::spice::read_cell(&crate::paths::schematic(&spec.name), &spec.name).unwrap();
        crate::cells::pose(&spec, &sub, crate::cells::template::PITCH_TRACKS).unwrap()
    }

    /// What `text`, as the script's standard output, makes of the buffer at
    /// the library pitch.
    fn outcome(p: &Problem, text: &str) -> (Answer, std::result::Result<Solution, Unplaced>) {
        let a = read_stdout(p, text);
        (a.clone(), placed("rs_ecrl_buf_1", p.template.pitch, a, Path::new("no-file: the answer is planted by a unit test")))
    }

    /// Answers planted as the script's text that hold no verdict: the
    /// script's own `unknown`, and text it never prints (bare `unknown` as a
    /// solver's command line says it, nothing at all, statuses spelled
    /// otherwise, a verdict without its core or model, two objects). Each is
    /// undecided, never unsat, and its message cannot be taken for unsat by
    /// a search of its text.
    #[test]
    fn an_answer_that_is_neither_sat_nor_unsat_is_undecided_never_unsat() {
        let p = buffer();
        let planted: [(&str, Option<NoVerdict>); 11] = [
            (r#"{"status": "unknown", "backend": "z3"}"#, Some(NoVerdict::Unknown)),
            ("unknown", None),
            ("", None),
            ("unsat", None),
            (r#"{"status": "unsatisfiable", "backend": "z3", "core": ["pitch_band"]}"#, None),
            (r#"{"status": "UNSAT", "backend": "z3", "core": ["pitch_band"]}"#, None),
            (r#"{"status": "unsat", "backend": "z3"}"#, None),
            (r#"{"status": "unsat", "backend": "z3", "core": ["pitch_band", 3]}"#, None),
            (r#"{"backend": "z3", "core": ["pitch_band"]}"#, None),
            (r#"{"status": "sat", "backend": "z3"}"#, None),
            (r#"{"status": "unsat", "core": ["pitch_band"]} {"status": "unsat", "core": ["pitch_band"]}"#, None),
        ];
        for (text, want) in planted {
            let (a, r) = outcome(&p, text);
            match (&a, &want) {
                (Answer::Undecided(NoVerdict::Unknown), Some(NoVerdict::Unknown)) => {}
                (Answer::Undecided(NoVerdict::Unreadable { .. }), None) => {}
                _ => panic!("{text:?}: {a:?}, expected undecided ({want:?})"),
            }
            match r {
                Err(e @ Unplaced::Undecided { .. }) => {
                    let msg = e.to_string();
                    assert!(msg.starts_with("undecided: rs_ecrl_buf_1 at a pitch of 22 tracks"), "{text:?}: {msg}");
                    assert!(!msg.to_lowercase().contains("unsat"), "{text:?}: the message reads as unsat: {msg}");
                    assert!(!anyhow::Error::from(e).to_string().to_lowercase().contains("unsat"));
                }
                other => panic!("{text:?}: {other:?}, expected Unplaced::Undecided"),
            }
        }
    }

    /// The script's unsat answer reads as unsat, with its core named.
    #[test]
    fn an_unsat_answer_is_unsat_with_its_core() {
        let p = buffer();
        let (a, r) = outcome(&p, "{\"status\": \"unsat\", \"backend\": \"z3\", \"core\": [\"pitch_band\", \"width_max\"]}\n");
        assert!(matches!(&a, Answer::Unsat(c) if c == &["pitch_band", "width_max"]), "{a:?}");
        let e = r.unwrap_err();
        assert!(matches!(&e, Unplaced::Unsat { core, reason: None, .. } if core == &["pitch_band", "width_max"]), "{e:?}");
        assert_eq!(e.to_string(), "unsat: pitch 22 tracks is too tight for rs_ecrl_buf_1 (not widened); binding constraints: pitch_band, width_max");
        // the type survives anyhow and a context on top of it
        let any = anyhow::Error::from(e.clone()).context("drawing rs_ecrl_buf_1");
        assert_eq!(any.downcast_ref::<Unplaced>(), Some(&e));
    }

    /// A fixed order's try moves on when its order cannot route or its work
    /// limit ran out; an answer that cannot be read ends the search.
    #[test]
    fn a_fixed_order_moves_on_only_past_unsat_and_its_work_limit() {
        assert!(next_order(&Answer::Unsat(vec![])));
        assert!(next_order(&Answer::Undecided(NoVerdict::Unknown)));
        assert!(!next_order(&Answer::Undecided(NoVerdict::Unreadable { what: "it is empty".into() })));
    }
}
