//! The solver script, solver/solve.py, on the SMT-LIB2 cases in tests/cases/smt/,
//! run through the venv's Python (`make venv`).
//!
//! Each case states what it expects in its leading comments:
//!   `; expect: sat` with `; model: x=4 b=true` (values the constraints force),
//!   `; expect: unsat` with `; core: name ...` (the binding constraints, file order),
//!   `; expect: error TEXT` (exit 2, stderr names the file and says TEXT).
//! A case with `(minimize NAME)` may add `; objective: N` and `; optimal: true|false`;
//! its sat answer must carry the objective (the value of NAME in the model), and
//! the model, pinned into the file, must be sat on both backends. A case without
//! one must give the same JSON keys as before objectives existed.
//! Both backends must give exactly what the case expects, so they also agree.
//! The script's own evaluation of the assertions (its check of a model) must
//! agree with z3's on every case.

use rotary_slice::paths;
use serde_json::Value;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const BACKENDS: [&str; 2] = ["z3", "cpsat"];

fn cases_dir() -> PathBuf {
    paths::root().join("tests").join("cases").join("smt")
}

fn run(backend: &str, model: &Path, extra: &[&str]) -> Output {
    let py = paths::venv_python();
    assert!(py.exists(), "{} is missing: run `make venv` first", py.display());
    Command::new(&py)
        .arg(paths::root().join("solver").join("solve.py"))
        .args(["--backend", backend])
        .args(extra)
        .arg(model)
        .output()
        .unwrap_or_else(|e| panic!("cannot run {}: {e}", py.display()))
}

#[derive(Debug, Default)]
struct Expect {
    kind: String,
    error: String,
    model: Vec<(String, String)>,
    core: Option<Vec<String>>,
    /// NAME of a one-line `(minimize NAME)` command, if the case has one.
    minimizes: Option<String>,
    objective: Option<i64>,
    optimal: Option<bool>,
}

fn expectation(path: &Path) -> Expect {
    let text = std::fs::read_to_string(path).unwrap();
    let mut e = Expect::default();
    for line in text.lines().take_while(|l| l.starts_with(';')) {
        let line = line.trim_start_matches(';').trim();
        if let Some(v) = line.strip_prefix("expect:") {
            let v = v.trim();
            let (kind, rest) = v.split_once(' ').unwrap_or((v, ""));
            e.kind = kind.to_string();
            e.error = rest.trim().to_string();
        } else if let Some(v) = line.strip_prefix("model:") {
            for pair in v.split_whitespace() {
                let (k, x) = pair.split_once('=').expect("model: name=value");
                e.model.push((k.to_string(), x.to_string()));
            }
        } else if let Some(v) = line.strip_prefix("core:") {
            e.core = Some(v.split_whitespace().map(String::from).collect());
        } else if let Some(v) = line.strip_prefix("objective:") {
            e.objective = Some(v.trim().parse().expect("objective: N"));
        } else if let Some(v) = line.strip_prefix("optimal:") {
            e.optimal = Some(v.trim().parse().expect("optimal: true|false"));
        }
    }
    e.minimizes = text.lines().find_map(|l| {
        let name = l.trim().strip_prefix("(minimize ")?.strip_suffix(')')?;
        Some(name.trim().to_string())
    });
    assert!(
        ["sat", "unsat", "error"].contains(&e.kind.as_str()),
        "{}: no `; expect: sat|unsat|error` line",
        path.display()
    );
    e
}

fn cases() -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = std::fs::read_dir(cases_dir())
        .expect("tests/cases/smt")
        .map(|d| d.unwrap().path())
        .filter(|p| p.extension().map_or(false, |x| x == "smt2"))
        .collect();
    v.sort();
    assert!(v.len() >= 10, "expected the SMT cases in {}", cases_dir().display());
    v
}

/// The JSON keys of an answer with `status`, without an objective.
fn plain_keys(status: &str) -> BTreeSet<String> {
    let third = if status == "sat" { "model" } else { "core" };
    ["status", "backend", third].iter().map(|s| s.to_string()).collect()
}

fn keys(v: &Value) -> BTreeSet<String> {
    v.as_object().map_or_else(BTreeSet::new, |o| o.keys().cloned().collect())
}

/// A copy of the case `path` without its `(minimize ...)` line and with every
/// value of `model` asserted, written into `dir`.
fn pinned(path: &Path, model: &Value, dir: &Path, tag: &str) -> PathBuf {
    let text = std::fs::read_to_string(path).unwrap();
    let mut out: String = text
        .lines()
        .filter(|l| !l.trim_start().starts_with("(minimize"))
        .map(|l| format!("{l}\n"))
        .collect();
    for (name, value) in model.as_object().expect("model object") {
        let v = match value.as_i64() {
            Some(n) if n < 0 => format!("(- {})", -n),
            Some(n) => n.to_string(),
            None => value.as_bool().expect("Int or Bool value").to_string(),
        };
        out.push_str(&format!("(assert (= {name} {v}))\n"));
    }
    let file = dir.join(format!("{tag}.smt2"));
    std::fs::write(&file, out).unwrap();
    file
}

/// What is wrong with a model, by both backends: None when the constraints
/// of `path` with every value of `model` pinned are sat.
fn model_fails(path: &Path, model: &Value, dir: &Path, tag: &str) -> Option<String> {
    let file = pinned(path, model, dir, tag);
    for b in BACKENDS {
        let out = run(b, &file, &[]);
        let v: Value = serde_json::from_slice(&out.stdout).unwrap_or(Value::Null);
        if v["status"] != "sat" {
            let err = String::from_utf8_lossy(&out.stderr);
            return Some(format!("{tag}: the model, pinned into {}, is not sat on {b}: {v} {err}",
                                file.display()));
        }
    }
    None
}

/// What is wrong with the objective fields of a sat answer `v`, if anything.
fn judge_objective(v: &Value, name: &str, want: &Expect, tag: &str) -> Option<String> {
    let mut want_keys = plain_keys("sat");
    want_keys.extend(["objective", "optimal", "improve_steps"].map(String::from));
    if keys(v) != want_keys {
        return Some(format!("{tag}: keys {:?}, expected {want_keys:?}", keys(v)));
    }
    if v["objective"] != v["model"][name] || !v["objective"].is_i64() {
        return Some(format!("{tag}: objective {} is not {name} = {} of the model",
                            v["objective"], v["model"][name]));
    }
    if !v["optimal"].is_boolean() || !v["improve_steps"].is_u64() {
        return Some(format!("{tag}: optimal {} / improve_steps {}", v["optimal"], v["improve_steps"]));
    }
    if let Some(x) = want.objective {
        if v["objective"] != x {
            return Some(format!("{tag}: objective {}, expected {x}", v["objective"]));
        }
    }
    if let Some(o) = want.optimal {
        if v["optimal"] != o {
            return Some(format!("{tag}: optimal {}, expected {o}", v["optimal"]));
        }
    }
    None
}

/// What is wrong with one backend's answer on one case, if anything.
/// `dir` takes the pinned copies of objective cases.
fn judge(backend: &str, path: &Path, want: &Expect, dir: &Path) -> Option<String> {
    let out = run(backend, path, &[]);
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    let stderr = String::from_utf8_lossy(&out.stderr).to_string();
    let name = path.file_name().unwrap().to_string_lossy().to_string();
    let tag = format!("{name} [{backend}]");
    if want.kind == "error" {
        if out.status.code() != Some(2) {
            return Some(format!("{tag}: exit {:?} for a bad file (2 expected); stdout {stdout}",
                                out.status.code()));
        }
        if !stdout.trim().is_empty() {
            return Some(format!("{tag}: a bad file left output on stdout: {stdout}"));
        }
        if !stderr.contains(&name) || !stderr.contains(&want.error) {
            return Some(format!("{tag}: stderr should name the file and say '{}': {stderr}", want.error));
        }
        return None;
    }
    if !out.status.success() {
        return Some(format!("{tag}: exit {:?}: {stderr}", out.status.code()));
    }
    let lines: Vec<&str> = stdout.lines().collect();
    if lines.len() != 1 {
        return Some(format!("{tag}: expected one JSON line, got {stdout}"));
    }
    let v: Value = match serde_json::from_str(lines[0]) {
        Ok(v) => v,
        Err(e) => return Some(format!("{tag}: not JSON ({e}): {stdout}")),
    };
    if v["backend"] != backend {
        return Some(format!("{tag}: backend field is {}", v["backend"]));
    }
    if v["status"] != want.kind.as_str() {
        return Some(format!("{tag}: status {} where {} was expected", v["status"], want.kind));
    }
    match (&want.minimizes, want.kind.as_str()) {
        (Some(name), "sat") => {
            if let Some(w) = judge_objective(&v, name, want, &tag) {
                return Some(w);
            }
            let pin = format!("{}_{backend}", name_stem(path));
            if let Some(w) = model_fails(path, &v["model"], dir, &pin) {
                return Some(w);
            }
        }
        _ if keys(&v) != plain_keys(&want.kind) => {
            return Some(format!("{tag}: keys {:?}, expected {:?}", keys(&v), plain_keys(&want.kind)));
        }
        _ => {}
    }
    if want.kind == "sat" {
        for (k, x) in &want.model {
            let got = &v["model"][k];
            if got.to_string() != *x {
                return Some(format!("{tag}: model {k} = {got}, expected {x}"));
            }
        }
    } else {
        let core: Vec<String> = match v["core"].as_array() {
            Some(a) => a.iter().map(|s| s.as_str().unwrap_or("?").to_string()).collect(),
            None => return Some(format!("{tag}: unsat without a core list: {stdout}")),
        };
        let want_core = want.core.as_ref().expect("an unsat case states its core");
        if &core != want_core {
            return Some(format!("{tag}: core {core:?}, expected {want_core:?}"));
        }
    }
    None
}

fn name_stem(path: &Path) -> String {
    path.file_stem().unwrap().to_string_lossy().to_string()
}

#[test]
fn every_case_gives_its_expected_answer_on_both_backends() {
    let dir = paths::run_dir("infra_solver", "every_case").unwrap();
    let mut wrong = Vec::new();
    let mut kinds = BTreeSet::new();
    let mut optima = 0;
    for path in cases() {
        let want = expectation(&path);
        kinds.insert(want.kind.clone());
        if want.minimizes.is_some() && want.optimal == Some(true) && want.objective.is_some() {
            optima += 1;
        }
        for b in BACKENDS {
            if let Some(w) = judge(b, &path, &want, &dir) {
                wrong.push(w);
            }
        }
    }
    assert_eq!(kinds.len(), 3, "the cases must cover sat, unsat and bad files");
    assert!(optima >= 1, "the cases must include one with a known optimum");
    assert!(wrong.is_empty(), "solver answers differ from the cases:\n{}", wrong.join("\n"));
}

#[test]
fn too_tight_pitch_names_the_pitch_in_the_core() {
    // The case the placement depends on: a row that does not fit says unsat
    // and names the pitch, on both backends.
    for b in BACKENDS {
        let out = run(b, &cases_dir().join("unsat_pitch.smt2"), &[]);
        let v: Value = serde_json::from_slice(&out.stdout).expect("JSON");
        assert_eq!(v["status"], "unsat", "{b}");
        let core = v["core"].as_array().unwrap();
        assert!(core.iter().any(|c| c == "pitch"), "{b}: core {core:?} lacks the pitch");
    }
}

#[test]
fn same_answer_every_run() {
    for b in BACKENDS {
        for case in ["sat_ops.smt2", "unsat_bool.smt2"] {
            let p = cases_dir().join(case);
            let a = run(b, &p, &[]);
            let c = run(b, &p, &[]);
            assert!(a.status.success(), "{b} {case}");
            assert_eq!(a.stdout, c.stdout, "{b} {case}: two runs differ");
        }
    }
}

#[test]
fn missing_file_is_named() {
    let p = std::env::temp_dir().join("rotary-slice-no-such-model.smt2");
    for b in BACKENDS {
        let out = run(b, &p, &[]);
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(!out.status.success(), "{b}: exit 0 for a missing file");
        assert!(out.stdout.is_empty(), "{b}: output for a missing file");
        assert!(err.contains(&*p.to_string_lossy()) && err.contains("cannot read"), "{b}: {err}");
    }
}

#[test]
fn exhausted_work_limit_is_unknown_not_an_answer() {
    // z3 with a resource limit of 1 cannot decide: it must say so and exit non-zero.
    let out = run("z3", &cases_dir().join("unsat_pitch.smt2"), &["--limit", "1"]);
    assert_eq!(out.status.code(), Some(3), "{}", String::from_utf8_lossy(&out.stderr));
    let v: Value = serde_json::from_slice(&out.stdout).expect("JSON");
    assert_eq!(v["status"], "unknown");
}

#[test]
fn improve_step_limit_stops_short_of_the_optimum() {
    // opt_row_right.smt2: the first model is far from the optimum (10), and one
    // descent step cannot reach it: the answer is a valid, better-than-nothing
    // model, not claimed optimal.
    let dir = paths::run_dir("infra_solver", "step_limit").unwrap();
    let case = cases_dir().join("opt_row_right.smt2");
    for b in BACKENDS {
        let out = run(b, &case, &["--improve-steps", "1"]);
        assert!(out.status.success(), "{b}: {}", String::from_utf8_lossy(&out.stderr));
        let v: Value = serde_json::from_slice(&out.stdout).expect("JSON");
        assert_eq!(v["status"], "sat", "{b}");
        assert_eq!(v["optimal"], false, "{b}: {v}");
        assert_eq!(v["improve_steps"], 1, "{b}: {v}");
        assert_eq!(v["objective"], v["model"]["obj"], "{b}: {v}");
        assert!(v["objective"].as_i64().unwrap() > 10, "{b}: below the optimum: {v}");
        if let Some(w) = model_fails(&case, &v["model"], &dir, &format!("one_step_{b}")) {
            panic!("{w}");
        }
    }
}

#[test]
fn a_check_out_of_work_ends_the_descent_with_the_best_model() {
    // z3 with a small rlimit per check: the first checks succeed, a later one
    // gives up; the answer is still sat, with the best model so far, not optimal.
    let dir = paths::run_dir("infra_solver", "descent_unknown").unwrap();
    let case = cases_dir().join("opt_row_right.smt2");
    let out = run("z3", &case, &["--limit", "1000", "--improve-steps", "200"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let v: Value = serde_json::from_slice(&out.stdout).expect("JSON");
    assert_eq!(v["optimal"], false, "{v}");
    let steps = v["improve_steps"].as_u64().unwrap();
    assert!(steps > 1 && steps < 200, "the descent should end at a check that gave up: {v}");
    assert_eq!(v["objective"], v["model"]["obj"], "{v}");
    if let Some(w) = model_fails(&case, &v["model"], &dir, "z3_limit") {
        panic!("{w}");
    }
}

#[test]
fn cpsat_improvement_checks_run_on_a_tenth_of_the_work_limit() {
    // opt_placement_buf_p24.smt2 with CP-SAT (counts measured on this case,
    // deterministic: one worker, fixed seed): the first check needs 16
    // conflicts and runs on the whole --limit; the last descent step, the
    // proof that 75 is optimal, needs 18 and runs on a tenth of it
    // (solve.py, CPSAT_IMPROVE_SHARE). Each side just inside and just past.
    let dir = paths::run_dir("infra_solver", "cpsat_share").unwrap();
    let case = cases_dir().join("opt_placement_buf_p24.smt2");
    // the first check: 15 runs out (unknown); 16 answers, though a tenth of
    // 16 leaves each descent step one conflict, so it stops short at 79
    let out = run("cpsat", &case, &["--limit", "15"]);
    assert_eq!(out.status.code(), Some(3), "{}", String::from_utf8_lossy(&out.stderr));
    for (limit, objective, optimal) in [(16, 79, false), (179, 75, false), (180, 75, true)] {
        let out = run("cpsat", &case, &["--limit", &limit.to_string()]);
        assert!(out.status.success(), "--limit {limit}: {}", String::from_utf8_lossy(&out.stderr));
        let v: Value = serde_json::from_slice(&out.stdout).expect("JSON");
        assert_eq!((v["objective"].as_i64(), v["optimal"].as_bool()), (Some(objective), Some(optimal)), "--limit {limit}: {v}");
        if let Some(w) = model_fails(&case, &v["model"], &dir, &format!("cpsat_{limit}")) {
            panic!("--limit {limit}: {w}");
        }
    }
}

#[test]
fn enough_improve_steps_reach_the_optimum() {
    // The same case with room for the descent: both backends end at the optimum
    // (10, one placement only) and prove it.
    for b in BACKENDS {
        let out = run(b, &cases_dir().join("opt_row_right.smt2"), &["--improve-steps", "200"]);
        let v: Value = serde_json::from_slice(&out.stdout).expect("JSON");
        assert_eq!(v["objective"], 10, "{b}: {v}");
        assert_eq!(v["optimal"], true, "{b}: {v}");
        for (k, x) in [("x3", 37), ("x4", 33), ("x5", 28)] {
            assert_eq!(v["model"][k], x, "{b}: {v}");
        }
    }
}

#[test]
fn objective_answers_are_the_same_every_run() {
    for b in BACKENDS {
        let p = cases_dir().join("opt_row_right.smt2");
        let a = run(b, &p, &["--improve-steps", "5"]);
        let c = run(b, &p, &["--improve-steps", "5"]);
        assert!(a.status.success(), "{b}");
        assert_eq!(a.stdout, c.stdout, "{b}: two runs differ");
    }
}

/// Compares the script's evaluation of each assertion (`Terms.evaluate`, its
/// check of a model) with z3's (substitute, simplify) under values drawn with
/// a fixed seed; prints the counts of true and false and any disagreement.
const EVAL_AGAINST_Z3: &str = r#"
import random, sys
sys.path.insert(0, sys.argv[1])
import solve, z3
rng = random.Random(1)
count, holds, wrong = 0, 0, []
for path in sys.argv[2:]:
    try:
        p = solve.Problem(path)
    except solve.BadInput:
        continue
    bodies = [z3.BoolRef(b) for b in solve.z3_bodies(p)]
    consts = {n: z3.Int(n) if s == "Int" else z3.Bool(n) for n, s in p.decls}
    for _ in range(10):
        values = {n: rng.random() < 0.5 if s == "Bool" else rng.randint(-3, 40) for n, s in p.decls}
        pairs = [(consts[n], z3.BoolVal(v) if isinstance(v, bool) else z3.IntVal(v))
                 for n, v in values.items()]
        ours = p.terms.evaluate(values)
        for i, (body, (_, root)) in enumerate(zip(bodies, p.assertions)):
            theirs = z3.is_true(z3.simplify(z3.substitute(body, *pairs)))
            count += 1
            holds += theirs
            if theirs != (ours[root] is True):
                wrong.append(f"{path}: {p.label(i)} with {values}: z3 says {theirs}")
print(holds, count - holds)
print("\n".join(wrong[:10]))
sys.exit(1 if wrong else 0)
"#;

#[test]
fn model_check_evaluates_as_z3_does() {
    let py = paths::venv_python();
    assert!(py.exists(), "{} is missing: run `make venv` first", py.display());
    let out = Command::new(&py)
        .arg("-c")
        .arg(EVAL_AGAINST_Z3)
        .arg(paths::root().join("solver"))
        .args(cases())
        .output()
        .unwrap_or_else(|e| panic!("cannot run {}: {e}", py.display()));
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "evaluations differ from z3's:\n{stdout}{}",
            String::from_utf8_lossy(&out.stderr));
    let counts: Vec<u64> = stdout.split_whitespace().take(2).map(|n| n.parse().unwrap()).collect();
    assert!(counts[0] > 100 && counts[1] > 100,
            "too few true ({}) or false ({}) assertions to compare", counts[0], counts[1]);
}
