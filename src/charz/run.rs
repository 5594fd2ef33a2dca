//! The characterizer's own small ngspice runner (shares nothing with the
//! benches on purpose: an independent re-simulation must not reuse our code).
//! Writes .spiceinit and the deck into the run folder, runs `ngspice -b`,
//! keeps the log there, and reads back the `r_<key> = <value>` lines.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// One thread per run; hsa compatibility for the kit's models.
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

/// Runs `deck` (text) in `dir`; returns the printed results.
pub fn ngspice(dir: &Path, deck: &str) -> Result<BTreeMap<String, f64>> {
    std::fs::write(dir.join(".spiceinit"), SPICEINIT)?;
    let deck_path = dir.join("charz.sp");
    std::fs::write(&deck_path, deck)?;
    let out = Command::new("ngspice")
        .arg("-b")
        .arg("charz.sp")
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice (is it on PATH?)")?;
    let mut log = String::from_utf8_lossy(&out.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&out.stderr));
    let log_path = dir.join("ngspice.log");
    std::fs::write(&log_path, &log)?;
    let res = parse(&log).with_context(|| format!("ngspice run in {} (log {})", dir.display(), log_path.display()))?;
    if !out.status.success() {
        bail!("ngspice exited with {} (log {})", out.status, log_path.display());
    }
    Ok(res)
}

/// Reads the results of a log; any error line or a missing end marker fails
/// (ngspice keeps going after a failed measurement).
pub fn parse(log: &str) -> Result<BTreeMap<String, f64>> {
    let bad: Vec<&str> = log
        .lines()
        .filter(|l| {
            let l = l.to_ascii_lowercase();
            (l.contains("error") && !l.contains("no error")) || l.contains("failed") || l.contains("no such vector")
        })
        .take(5)
        .collect();
    if !bad.is_empty() {
        bail!("ngspice reported: {}", bad.join(" | "));
    }
    let mut m = BTreeMap::new();
    for l in log.lines() {
        let Some(rest) = l.trim().strip_prefix("r_") else { continue };
        let Some((k, v)) = rest.split_once(" = ") else { continue };
        let v: f64 = v.trim().parse().with_context(|| format!("result r_{k}: '{v}' is not a number"))?;
        if !v.is_finite() {
            bail!("result r_{k} is not finite");
        }
        m.insert(k.trim().to_string(), v);
    }
    if m.get("done") != Some(&1.0) {
        bail!("ngspice stopped before the end of the deck (no r_done)");
    }
    Ok(m)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_results_and_refuses_errors() {
        let m = parse("r_a = 1.5e-09\nnoise\nr_done = 1.000000000000e+00\n").unwrap();
        assert_eq!(m["a"], 1.5e-9);
        assert!(parse("r_a = 1\n").is_err(), "no end marker");
        assert!(parse("r_a = 1\nError: measure o5r1 failed\nr_done = 1\n").is_err());
        assert!(parse("r_a = nan\nr_done = 1\n").is_err());
    }
}
