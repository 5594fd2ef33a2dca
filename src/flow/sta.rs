//! Wrapper of OpenSTA (`sta`): reads Liberty files, a structural Verilog
//! netlist and an SDC, and reports the timing paths.
//!
//! OpenSTA exits 0 with warnings, and a power-clock declared as a pg_pin makes
//! it find no path at all, silently. So the verdict is read from the log:
//! every "Warning"/"Error" line is returned, paths are parsed from the full
//! path reports, and a run that did not reach the end marker is an error.

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug, Clone)]
pub struct StaInput {
    pub liberty: Vec<PathBuf>,
    pub verilog: PathBuf,
    pub top: String,
    pub sdc: PathBuf,
    /// paths reported per path group and per check (max, min)
    pub paths_per_group: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimingPath {
    pub startpoint: String,
    pub endpoint: String,
    /// "max" (setup) or "min" (hold)
    pub path_type: String,
    pub group: String,
    pub arrival_ns: f64,
    pub required_ns: f64,
    pub slack_ns: f64,
    pub met: bool,
}

#[derive(Debug, Clone)]
pub struct StaResult {
    pub warnings: Vec<String>,
    pub errors: Vec<String>,
    pub paths: Vec<TimingPath>,
    /// "No paths found." appeared in the log
    pub no_paths: bool,
    pub log: PathBuf,
}

impl StaResult {
    /// A clean run: no warning, no error, at least one path, every path met.
    pub fn verdict(&self) -> Result<()> {
        if !self.errors.is_empty() {
            bail!("OpenSTA errors ({}): {}", self.log.display(), self.errors.join(" | "));
        }
        if !self.warnings.is_empty() {
            bail!("OpenSTA warnings ({}): {}", self.log.display(), self.warnings.join(" | "));
        }
        if self.no_paths || self.paths.is_empty() {
            bail!("OpenSTA found no timing path ({})", self.log.display());
        }
        let bad: Vec<String> = self.paths.iter().filter(|p| !p.met).map(|p| format!("{} -> {} slack {}", p.startpoint, p.endpoint, p.slack_ns)).collect();
        if !bad.is_empty() {
            bail!("violated paths: {}", bad.join(", "));
        }
        Ok(())
    }
}

fn tcl_path(p: &Path) -> String {
    // braces keep Tcl from substituting anything in the path
    format!("{{{}}}", p.display())
}

pub fn script(i: &StaInput) -> String {
    let mut s = String::new();
    for l in &i.liberty {
        s.push_str(&format!("read_liberty {}\n", tcl_path(l)));
    }
    s.push_str(&format!("read_verilog {}\n", tcl_path(&i.verilog)));
    s.push_str(&format!("link_design {}\n", i.top));
    s.push_str(&format!("read_sdc {}\n", tcl_path(&i.sdc)));
    for pd in ["max", "min"] {
        s.push_str(&format!(
            "report_checks -path_delay {pd} -group_path_count {n} -fields {{slew cap}} -digits 4\n",
            n = i.paths_per_group.max(1)
        ));
    }
    s.push_str("puts \"STA_DONE\"\n");
    s
}

/// Runs sta in `dir` (a run folder of its own).
pub fn run(dir: &Path, i: &StaInput) -> Result<StaResult> {
    for f in i.liberty.iter().chain([&i.verilog, &i.sdc]) {
        if !f.is_file() {
            bail!("{}: not found (input of OpenSTA)", f.display());
        }
    }
    std::fs::write(dir.join("sta.tcl"), script(i))?;
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "sta.tcl"])
        .current_dir(dir)
        .output()
        .context("cannot start sta (OpenSTA) (is it on PATH?)")?;
    let mut log = String::from_utf8_lossy(&out.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&out.stderr));
    let log_path = dir.join("sta.log");
    std::fs::write(&log_path, &log)?;
    let mut r = parse(&log);
    r.log = log_path.clone();
    if !log.contains("STA_DONE") {
        bail!("OpenSTA stopped before the end of its script (log {}): {}", log_path.display(), r.errors.join(" | "));
    }
    Ok(r)
}

/// Parses an OpenSTA log (pure; unit-tested).
pub fn parse(log: &str) -> StaResult {
    let mut r = StaResult { warnings: vec![], errors: vec![], paths: vec![], no_paths: false, log: PathBuf::new() };
    let mut cur: Option<TimingPath> = None;
    let mut seen_required = false;
    for l in log.lines() {
        let t = l.trim();
        if t.contains("Warning") {
            r.warnings.push(t.to_string());
        }
        if t.starts_with("Error") || t.contains(" Error:") {
            r.errors.push(t.to_string());
        }
        if t.contains("No paths found") {
            r.no_paths = true;
        }
        if let Some(s) = t.strip_prefix("Startpoint:") {
            cur = Some(TimingPath {
                startpoint: s.trim().to_string(),
                endpoint: String::new(),
                path_type: String::new(),
                group: String::new(),
                arrival_ns: f64::NAN,
                required_ns: f64::NAN,
                slack_ns: f64::NAN,
                met: false,
            });
            seen_required = false;
            continue;
        }
        let Some(p) = cur.as_mut() else { continue };
        if let Some(s) = t.strip_prefix("Endpoint:") {
            p.endpoint = s.trim().to_string();
        } else if let Some(s) = t.strip_prefix("Path Group:") {
            p.group = s.trim().to_string();
        } else if let Some(s) = t.strip_prefix("Path Type:") {
            p.path_type = s.trim().to_string();
        } else if t.ends_with("data arrival time") {
            if let Some(x) = first_num(t) {
                p.arrival_ns = x;
            }
        } else if t.ends_with("data required time") && !seen_required {
            if let Some(x) = first_num(t) {
                p.required_ns = x;
                seen_required = true;
            }
        } else if t.contains("slack (") {
            if let Some(x) = first_num(t) {
                p.slack_ns = x;
                p.met = t.contains("(MET)");
                r.paths.push(cur.take().unwrap());
            }
        }
    }
    r
}

fn first_num(t: &str) -> Option<f64> {
    t.split_whitespace().next()?.parse().ok()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "\
Startpoint: s0 (rising edge-triggered flip-flop clocked by PC0)
Endpoint: s1 (rising edge-triggered flip-flop clocked by PC1)
Path Group: PC1
Path Type: max

  18.44   18.44   clock PC0 (rise edge)
          18.87   data arrival time
          49.12   data required time
---------------------------------------------------------
          49.12   data required time
         -18.87   data arrival time
---------------------------------------------------------
          30.26   slack (MET)
STA_DONE
";

    #[test]
    fn parses_a_path() {
        let r = parse(LOG);
        assert_eq!(r.paths.len(), 1);
        let p = &r.paths[0];
        assert_eq!(p.path_type, "max");
        assert_eq!(p.group, "PC1");
        assert_eq!(p.slack_ns, 30.26);
        assert_eq!(p.arrival_ns, 18.87);
        assert_eq!(p.required_ns, 49.12);
        assert!(p.met);
        assert!(r.verdict().is_ok());
    }

    #[test]
    fn warnings_and_no_paths_fail_the_verdict() {
        let r = parse(&format!("Warning: lib.lib line 3, unknown attribute.\n{LOG}"));
        assert_eq!(r.warnings.len(), 1);
        assert!(r.verdict().is_err());
        let r = parse("No paths found.\nSTA_DONE\n");
        assert!(r.no_paths);
        assert!(r.verdict().is_err());
        let r = parse(&LOG.replace("(MET)", "(VIOLATED)").replace("30.26", "-1.00"));
        assert!(!r.paths[0].met);
        assert!(r.verdict().is_err());
    }
}
