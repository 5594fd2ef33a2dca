//! The solver script, solver/solve.py, on the SMT-LIB2 cases in tests/cases/smt/,
//! run through the venv's Python (`make venv`).
//!
//! Each case states what it expects in its leading comments:
//!   `; expect: sat` with `; model: x=4 b=true` (values the constraints force),
//!   `; expect: unsat` with `; core: name ...` (the binding constraints, file order),
//!   `; expect: error TEXT` (exit non-zero, stderr names the file and says TEXT).
//! Both backends must give exactly what the case expects, so they also agree.

use rotary_slice::paths;
use serde_json::Value;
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
        }
    }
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

/// What is wrong with one backend's answer on one case, if anything.
fn judge(backend: &str, path: &Path, want: &Expect) -> Option<String> {
    let out = run(backend, path, &[]);
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    let stderr = String::from_utf8_lossy(&out.stderr).to_string();
    let name = path.file_name().unwrap().to_string_lossy().to_string();
    let tag = format!("{name} [{backend}]");
    if want.kind == "error" {
        if out.status.success() {
            return Some(format!("{tag}: exit 0 for a bad file; stdout {stdout}"));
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

#[test]
fn every_case_gives_its_expected_answer_on_both_backends() {
    let mut wrong = Vec::new();
    let mut kinds = std::collections::BTreeSet::new();
    for path in cases() {
        let want = expectation(&path);
        kinds.insert(want.kind.clone());
        for b in BACKENDS {
            if let Some(w) = judge(b, &path, &want) {
                wrong.push(w);
            }
        }
    }
    assert_eq!(kinds.len(), 3, "the cases must cover sat, unsat and bad files");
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
