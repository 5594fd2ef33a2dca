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
}

/// Writes the problem into `run_dir`, solves it and reads the answer.
pub fn solve(p: &Problem, backend: Backend, run_dir: &Path) -> Result<Answer> {
    let smt = super::smt::write(p);
    let file = run_dir.join(format!("{}.smt2", p.cell));
    std::fs::write(&file, &smt).with_context(|| format!("{}: cannot write", file.display()))?;
    let py = crate::paths::venv_python();
    if !py.exists() {
        bail!("{}: the solver's Python venv is missing; run `make venv`", py.display());
    }
    let script = crate::paths::root().join("solver").join("solve.py");
    let out = Command::new(&py)
        .arg(&script)
        .arg("--backend")
        .arg(backend.flag())
        .arg(&file)
        .output()
        .with_context(|| format!("cannot run {}", script.display()))?;
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    std::fs::write(run_dir.join("answer.json"), &stdout).ok();
    if !out.status.success() {
        bail!("solver failed on {}: {}", file.display(), String::from_utf8_lossy(&out.stderr));
    }
    let v: Value = serde_json::from_str(stdout.trim())
        .with_context(|| format!("solver answer for {} is not JSON: {stdout}", file.display()))?;
    read_answer(p, &v)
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
            let mut slots = Vec::new();
            for d in &p.devices {
                let n = &d.name;
                slots.push(Slot {
                    slot: get_int(&m, &format!("slot_{n}"))?,
                    flip: get_bool(&m, &format!("flip_{n}"))?,
                    pad: get_int(&m, &format!("pad_{n}"))?,
                    pad_met1: get_bool(&m, &format!("padm_{n}"))?,
                });
            }
            let mut wires = Vec::new();
            for net in &p.nets[..p.n_signal] {
                let li1 = if get_bool(&m, &format!("useL_{net}"))? { Some(get_int(&m, &format!("L_{net}"))?) } else { None };
                let met1 = if get_bool(&m, &format!("useM_{net}"))? { Some(get_int(&m, &format!("M_{net}"))?) } else { None };
                wires.push(NetWires { li1, met1 });
            }
            let n = p.width() as i64;
            let mut straps = BTreeMap::new();
            for s in [Strip::N, Strip::P] {
                for x in 0..=n {
                    let node = get_int(&m, &format!("node_{}_{x}", s.tag()))?;
                    if (node as usize) < p.n_signal && node >= 0 {
                        straps.insert(
                            (s, x),
                            (get_bool(&m, &format!("sL_{}_{x}", s.tag()))?, get_bool(&m, &format!("sM_{}_{x}", s.tag()))?),
                        );
                    }
                }
            }
            Ok(Answer::Sat(Solution { slots, wires, straps }))
        }
        other => bail!("solver answer has no valid status: {other:?}"),
    }
}
