//! The independent bench's own ngspice runner: the deck and a .spiceinit into
//! a run folder, `ngspice -b` there, the log kept beside them, and the
//! results read back from `o_<key> = <value>` lines (each deck prints its
//! results as vectors named o_*, then `o_end`). Shares nothing with
//! flow::ngspice or charz::run.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// One thread per run (the machine is shared); the kit's models need
/// HSPICE-compatible parsing; skipping the model check loads them faster.
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

/// The name every deck prints last: a log without it stopped early.
pub const END: &str = "end";

/// The results of one run, by key (without the `o_` prefix), SI units.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Results {
    pub values: BTreeMap<String, f64>,
    /// where they came from, for messages
    pub log: String,
    /// what ngspice's `rusage` printed: (resource line's text, value), e.g. time points
    pub usage: Vec<(String, f64)>,
    /// the ngspice process's CPU time, user + sys (s), from the shell's `times`
    pub cpu_s: Option<f64>,
}

impl Results {
    pub fn get(&self, key: &str) -> Result<f64> {
        self.values.get(key).copied().with_context(|| format!("{}: no result o_{key}", self.log))
    }
    fn usage_of(&self, starts: &str, what: &str) -> Result<f64> {
        self.usage
            .iter()
            .find(|(k, _)| k.to_ascii_lowercase().starts_with(starts))
            .map(|x| x.1)
            .with_context(|| format!("{}: ngspice printed no {what} (the deck's `rusage`)", self.log))
    }
    /// The run's CPU time (s): user + sys of the ngspice process.
    pub fn cpu(&self) -> Result<f64> {
        self.cpu_s.with_context(|| format!("{}: no CPU time of the run (the shell's `times` after {CPU_MARK})", self.log))
    }
    /// The transient's accepted time points, as ngspice's `rusage accept` prints them.
    pub fn time_points(&self) -> Result<f64> {
        self.usage_of(POINTS_LINE, "count of time points")
    }
    /// Those of each transient of a run that repeats it, in order. ngspice
    /// counts on across the transients of one run (`rusage accept` after the
    /// second prints the sum of both), so each is its count less the one
    /// before; a count that does not grow is an error.
    pub fn time_points_each(&self) -> Result<Vec<f64>> {
        let v: Vec<f64> = self.usage.iter().filter(|(k, _)| k.to_ascii_lowercase().starts_with(POINTS_LINE)).map(|x| x.1).collect();
        if v.is_empty() {
            bail!("{}: ngspice printed no count of time points (the deck's `rusage`)", self.log);
        }
        let mut each = Vec::with_capacity(v.len());
        let mut before = 0.0;
        for (i, &total) in v.iter().enumerate() {
            if total <= before {
                bail!("{}: transient {}: ngspice counted {total} time points in all, not more than the {before} before it", self.log, i + 1);
            }
            each.push(total - before);
            before = total;
        }
        Ok(each)
    }
}

/// The line of `rusage accept` (lower case, its start): the time points the
/// transient kept, one row each in what `wrdata` writes (a rejected step is
/// counted by `tranpoints` but kept nowhere).
pub const POINTS_LINE: &str = "accepted timepoints";
/// What the shell prints before `times`, whose second line is the CPU time of
/// its children (ngspice): ngspice prints no CPU time of its own.
pub const CPU_MARK: &str = "cpu of the ngspice run (times):";

/// A duration as the shell's `times` prints it: 1m2.345s (or 1m2,345s).
fn shell_duration(s: &str) -> Option<f64> {
    let (m, rest) = s.split_once('m')?;
    let sec = rest.strip_suffix('s')?.replace(',', ".");
    Some(m.parse::<f64>().ok()? * 60.0 + sec.parse::<f64>().ok()?)
}

/// The children's user + sys time from the two lines of `times` after CPU_MARK.
pub fn read_cpu(out: &str) -> Option<f64> {
    let mut lines = out.lines().skip_while(|l| l.trim() != CPU_MARK).skip(1);
    let _own = lines.next()?;
    let children: Vec<f64> = lines.next()?.split_whitespace().map(shell_duration).collect::<Option<_>>()?;
    (children.len() == 2).then(|| children[0] + children[1])
}

/// Runs `deck` as `indep.sp` in `dir` (a fresh run folder that already holds
/// the netlist the deck includes).
pub fn ngspice(dir: &Path, deck: &str) -> Result<Results> {
    std::fs::write(dir.join(".spiceinit"), SPICEINIT).with_context(|| format!("{}: cannot write .spiceinit", dir.display()))?;
    std::fs::write(dir.join("indep.sp"), deck).with_context(|| format!("{}: cannot write the deck", dir.display()))?;
    // through a shell that reports the CPU time of its child, then exits with its status
    let script = format!("ngspice -b indep.sp; rc=$?; echo; echo '{CPU_MARK}'; times; exit $rc");
    let out = Command::new("sh")
        .args(["-c", &script])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice (is it on PATH?)")?;
    let log_path = dir.join("ngspice.log");
    let mut log = String::from_utf8_lossy(&out.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&out.stderr));
    std::fs::write(&log_path, &log).with_context(|| format!("{}: cannot write", log_path.display()))?;
    let what = log_path.display().to_string();
    let mut r = read_log(&log, &what)?;
    r.cpu_s = read_cpu(&String::from_utf8_lossy(&out.stdout));
    if !out.status.success() {
        bail!("{what}: ngspice exited with {}", out.status);
    }
    Ok(r)
}

/// Reads a log. ngspice carries on after a failed measurement or an unknown
/// vector, so any such line fails the run, and so does a log without `o_end`.
pub fn read_log(log: &str, what: &str) -> Result<Results> {
    let mut trouble = Vec::new();
    let lines: Vec<&str> = log.lines().collect();
    for (i, l) in lines.iter().enumerate() {
        let low = l.to_ascii_lowercase();
        // the operating point: one stepping method failing is not a failure
        // when a later one completes
        if low.contains("stepping failed") && lines[i + 1..].iter().any(|m| m.to_ascii_lowercase().contains("stepping completed")) {
            continue;
        }
        let bad = low.contains("error")
            || low.contains("aborted")
            || low.contains("no such vector")
            || low.contains("failed")
            || low.contains("timestep too small")
            || low.contains("singular matrix");
        if bad && trouble.len() < 6 {
            trouble.push(l.trim().to_string());
        }
    }
    if !trouble.is_empty() {
        let hint = if trouble.iter().any(|l| l.to_ascii_lowercase().contains("meas")) {
            " (a measurement found no crossing where it looked: a signal stayed on one side of its threshold)"
        } else {
            ""
        };
        bail!("{what}: ngspice reported{hint}: {}", trouble.join(" | "));
    }
    let mut values = BTreeMap::new();
    for l in log.lines() {
        let Some(rest) = l.trim_start().strip_prefix("o_") else { continue };
        let Some((k, v)) = rest.split_once('=') else { continue };
        let (k, v) = (k.trim(), v.trim());
        let x: f64 = v.parse().with_context(|| format!("{what}: result o_{k} = '{v}' is not a number"))?;
        if !x.is_finite() {
            bail!("{what}: result o_{k} is {v}");
        }
        if values.insert(k.to_string(), x).is_some() {
            bail!("{what}: result o_{k} printed twice");
        }
    }
    if values.get(END) != Some(&1.0) {
        bail!("{what}: the run stopped before the end of its deck (no o_{END} = 1)");
    }
    values.remove(END);
    // `rusage` prints "<what> = <number>" lines; a line that is not of that form is left alone
    let mut usage = Vec::new();
    for l in log.lines() {
        let Some((k, v)) = l.split_once('=') else { continue };
        let k = k.trim();
        let lk = k.to_ascii_lowercase();
        if lk.starts_with(POINTS_LINE) {
            if let Ok(x) = v.trim().parse::<f64>() {
                usage.push((k.to_string(), x));
            }
        }
    }
    Ok(Results { values, log: what.to_string(), usage, cpu_s: None })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_results_and_refuses_a_failed_or_short_run() {
        let r = read_log("noise\no_cr_l0_c1 = 1.290666e-09\n  o_end = 1.000000000000e+00\n", "log").unwrap();
        assert_eq!(r.values.len(), 1);
        assert_eq!(r.get("cr_l0_c1").unwrap(), 1.290666e-09);
        assert!(format!("{:#}", r.get("nothing").unwrap_err()).contains("o_nothing"));
        // no end marker
        assert!(format!("{:#}", read_log("o_a = 1\n", "f.log").unwrap_err()).contains("f.log"));
        // a failed measurement, however the run ended
        let e = read_log("Error: measure  cr1  :  out of interval\no_end = 1\n", "f.log").unwrap_err();
        assert!(format!("{e:#}").contains("no crossing"), "{e:#}");
        assert!(read_log("no such vector mh\no_end = 1\n", "f").is_err());
        assert!(read_log("o_a = nan\no_end = 1\n", "f").is_err());
        assert!(read_log("o_a = 1\no_a = 2\no_end = 1\n", "f").is_err());
        // the operating point found by a second method is fine; by none, not
        let op = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n";
        assert!(read_log(&format!("{op}Note: True gmin stepping completed\no_end = 1\n"), "f").is_ok());
        assert!(read_log(&format!("{op}Warning: True gmin stepping failed\no_end = 1\n"), "f").is_err());
        // the accepted time points of `rusage accept`
        let r = read_log("Transient timepoints = 5437\nAccepted timepoints = 5436\no_end = 1\n", "f").unwrap();
        assert_eq!(r.time_points().unwrap(), 5436.0);
        assert!(read_log("o_end = 1\n", "f").unwrap().time_points().is_err());
        // a run that repeats its transient: ngspice's counts add up
        let r = read_log("Accepted timepoints = 508\nAccepted timepoints = 1016\nAccepted timepoints = 1530\no_end = 1\n", "f").unwrap();
        assert_eq!(r.time_points_each().unwrap(), vec![508.0, 508.0, 514.0]);
        let r = read_log("Accepted timepoints = 508\nAccepted timepoints = 508\no_end = 1\n", "f").unwrap();
        assert!(format!("{:#}", r.time_points_each().unwrap_err()).contains("transient 2"));
    }

    #[test]
    fn the_cpu_time_of_the_child_from_the_shell() {
        // dash and bash print `times` differently; both read
        assert_eq!(read_cpu(&format!("x\n{CPU_MARK}\n0m0.004000s 0m0.000000s\n0m18.720000s 0m0.470000s\n")), Some(18.72 + 0.47));
        assert_eq!(read_cpu(&format!("{CPU_MARK}\n0m0.001s 0m0.000s\n1m2.500s 0m0.500s\n")), Some(63.0));
        assert_eq!(read_cpu(&format!("{CPU_MARK}\n0m0.001s 0m0.000s\n")), None);
        assert_eq!(read_cpu("0m0.001s 0m0.000s\n1m2.500s 0m0.500s\n"), None);
    }
}
