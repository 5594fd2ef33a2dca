//! Wrapper of OpenSTA (`sta`): reads Liberty files, a structural Verilog
//! netlist and an SDC, and reports the timing paths.
//!
//! OpenSTA exits 0 with warnings, and a power-clock declared as a pg_pin makes
//! it find no path at all, silently. So the verdict is read from the log:
//! every "Warning"/"Error" line is returned, paths are parsed from the full
//! path reports, and a run that did not reach the end marker is an error.
//! The verdict also takes the clocks that must capture in the design: a clock
//! whose setup or hold paths are missing fails it, as does a path that is not
//! met, a path whose numbers do not add up, or a report line it cannot read.

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Decimals of every time in the path reports (`report_checks -digits`).
pub const DIGITS: usize = 4;

/// How far a path's slack may differ from required - arrival (setup) or
/// arrival - required (hold) as printed: the three are each rounded to
/// DIGITS decimals, so they agree within two units of the last.
pub const SLACK_SUM_TOL_NS: f64 = 2e-4;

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
    /// the capturing clock's path group
    pub group: String,
    pub arrival_ns: f64,
    pub required_ns: f64,
    pub slack_ns: f64,
    /// OpenSTA's label of the slack line: "(MET)" is true, "(VIOLATED)" false
    pub met: bool,
}

impl TimingPath {
    /// Slack as the path's own arrival and required times give it.
    pub fn slack_from_times(&self) -> f64 {
        if self.path_type == "min" {
            self.arrival_ns - self.required_ns
        } else {
            self.required_ns - self.arrival_ns
        }
    }
}

/// A clock that captures data in the design, and how many paths it must show
/// for setup (max) and again for hold (min). OpenSTA reports one path per
/// endpoint pin, so that is the number of data pins the clock captures at
/// (`report_checks -group_path_count` must be at least that).
#[derive(Debug, Clone, PartialEq)]
pub struct Capture {
    /// the SDC clock, which is also the name of its path group
    pub clock: String,
    pub paths: usize,
}

/// The captures of a pipeline whose stage k runs on `clocks[k mod n]`, each
/// stage with `pins` data input pins, fed at stage 0 from ports with no input
/// delay (so nothing is timed into stage 0): each later stage's clock
/// captures `pins` paths, summed over the stages on the same clock.
pub fn pipeline_captures(clocks: &[String], stages: usize, pins: usize) -> Vec<Capture> {
    let mut out: Vec<Capture> = Vec::new();
    if clocks.is_empty() {
        return out;
    }
    for k in 1..stages {
        let clock = &clocks[k % clocks.len()];
        match out.iter_mut().find(|c| &c.clock == clock) {
            Some(c) => c.paths += pins,
            None => out.push(Capture { clock: clock.clone(), paths: pins }),
        }
    }
    out
}

#[derive(Debug, Clone)]
pub struct StaResult {
    pub warnings: Vec<String>,
    /// "Error" lines of the log, and the report lines the parser could not read
    pub errors: Vec<String>,
    pub paths: Vec<TimingPath>,
    /// "No paths found." appeared in the log
    pub no_paths: bool,
    pub log: PathBuf,
}

impl StaResult {
    /// A clean run: no warning, no error, every path well formed and met
    /// (labelled MET with a slack >= 0: zero slack meets the check), and
    /// exactly the expected paths: each clock of `captures` shows its number
    /// of setup (max) and of hold (min) paths, and no other clock captures.
    pub fn verdict(&self, captures: &[Capture]) -> Result<()> {
        if !self.errors.is_empty() {
            bail!("OpenSTA errors ({}): {}", self.log.display(), self.errors.join(" | "));
        }
        if !self.warnings.is_empty() {
            bail!("OpenSTA warnings ({}): {}", self.log.display(), self.warnings.join(" | "));
        }
        if self.no_paths || self.paths.is_empty() {
            bail!("OpenSTA found no timing path ({})", self.log.display());
        }
        let mut bad = Vec::new();
        for p in &self.paths {
            let what = format!("{} {} -> {} ({})", p.path_type, p.startpoint, p.endpoint, p.group);
            if p.path_type != "max" && p.path_type != "min" {
                bad.push(format!("{what}: path type is neither max nor min"));
            } else if p.group.is_empty() {
                bad.push(format!("{what}: no path group"));
            } else if !(p.arrival_ns.is_finite() && p.required_ns.is_finite() && p.slack_ns.is_finite()) {
                bad.push(format!("{what}: arrival {}, required {}, slack {}: not all read", p.arrival_ns, p.required_ns, p.slack_ns));
            } else if (p.slack_from_times() - p.slack_ns).abs() > SLACK_SUM_TOL_NS {
                bad.push(format!("{what}: slack {} but required and arrival give {}", p.slack_ns, p.slack_from_times()));
            } else if !p.met || p.slack_ns < 0.0 {
                bad.push(format!("{what}: slack {} ns{}", p.slack_ns, if p.met { "" } else { " (VIOLATED)" }));
            }
        }
        for c in captures {
            for ty in ["max", "min"] {
                let n = self.paths.iter().filter(|p| p.path_type == ty && p.group == c.clock).count();
                if n != c.paths {
                    bad.push(format!("clock {}: {n} {ty} paths, expected {}", c.clock, c.paths));
                }
            }
        }
        for p in self.paths.iter().filter(|p| !captures.iter().any(|c| c.clock == p.group)) {
            bad.push(format!("{} {} -> {}: captured by {}, a clock that is not expected to capture", p.path_type, p.startpoint, p.endpoint, p.group));
        }
        if !bad.is_empty() {
            bail!("OpenSTA ({}): {}", self.log.display(), bad.join("; "));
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
            "report_checks -path_delay {pd} -group_path_count {n} -fields {{slew cap}} -digits {DIGITS}\n",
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

/// Parses an OpenSTA log (pure; unit-tested). A slack line without a number
/// or without its MET/VIOLATED label, and a path report that ends before its
/// slack line, are put among the errors: a report that cannot be read fails.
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
            if let Some(open) = cur.take() {
                r.errors.push(format!("the path report from {} ends before its slack line", open.startpoint));
            }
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
        } else if t.ends_with("data arrival time") && p.arrival_ns.is_nan() {
            // the first one; the summary repeats it negated
            if let Some(x) = first_num(t) {
                p.arrival_ns = x;
            }
        } else if t.ends_with("data required time") && !seen_required {
            if let Some(x) = first_num(t) {
                p.required_ns = x;
                seen_required = true;
            }
        } else if t.contains("slack (") {
            let label = if t.ends_with("slack (MET)") {
                Some(true)
            } else if t.ends_with("slack (VIOLATED)") {
                Some(false)
            } else {
                None
            };
            match (first_num(t), label) {
                (Some(x), Some(met)) => {
                    p.slack_ns = x;
                    p.met = met;
                    r.paths.push(cur.take().unwrap());
                }
                _ => {
                    r.errors.push(format!("unread slack line of the path from {}: {t}", p.startpoint));
                    cur = None;
                }
            }
        }
    }
    if let Some(open) = cur {
        r.errors.push(format!("the path report from {} ends before its slack line", open.startpoint));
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
          30.25   slack (MET)
STA_DONE
";

    /// One path report as OpenSTA prints it (the lines the parser reads).
    fn report(group: &str, ty: &str, arrival: f64, required: f64, slack: &str, label: &str) -> String {
        format!(
            "Startpoint: s0 (rising edge-triggered flip-flop clocked by PC0)\n\
             Endpoint: s1 (rising edge-triggered flip-flop clocked by {group})\n\
             Path Group: {group}\n\
             Path Type: {ty}\n\n\
             \x20     {arrival:.4}   data arrival time\n\
             \x20     {required:.4}   data required time\n\
             ---------------------------------------------------------\n\
             \x20     {slack}   slack ({label})\n\n"
        )
    }

    /// A path of `ty` captured by `group` with the given slack, its times consistent with it.
    fn path(group: &str, ty: &str, slack: f64) -> TimingPath {
        let required = 40.0;
        let arrival = if ty == "min" { required + slack } else { required - slack };
        TimingPath {
            startpoint: "s0".into(),
            endpoint: format!("s1 ({group})"),
            path_type: ty.into(),
            group: group.into(),
            arrival_ns: arrival,
            required_ns: required,
            slack_ns: slack,
            met: slack >= 0.0,
        }
    }

    const CLOCKS: [&str; 4] = ["PC0", "PC1", "PC2", "PC3"];

    /// The 4-stage chain's expectation: PC1..PC3 capture two paths each (both rails).
    fn chain() -> Vec<Capture> {
        let clocks: Vec<String> = CLOCKS.iter().map(|c| c.to_string()).collect();
        pipeline_captures(&clocks, 4, 2)
    }

    /// What the chain gives when every path is met with 10 ns to spare.
    fn chain_result() -> StaResult {
        let mut paths = Vec::new();
        for ty in ["max", "min"] {
            for c in &CLOCKS[1..] {
                paths.push(path(c, ty, 10.0));
                paths.push(path(c, ty, 12.0));
            }
        }
        StaResult { warnings: vec![], errors: vec![], paths, no_paths: false, log: PathBuf::from("sta.log") }
    }

    #[test]
    fn parses_a_path() {
        let r = parse(LOG);
        assert!(r.errors.is_empty(), "{:?}", r.errors);
        assert_eq!(r.paths.len(), 1);
        let p = &r.paths[0];
        assert_eq!(p.path_type, "max");
        assert_eq!(p.group, "PC1");
        assert_eq!(p.slack_ns, 30.25);
        assert_eq!(p.arrival_ns, 18.87);
        assert_eq!(p.required_ns, 49.12);
        assert!(p.met);
        assert!(r.verdict(&[Capture { clock: "PC1".into(), paths: 1 }]).is_err(), "no hold path, yet passed");
        let both = format!("{LOG}{}", report("PC1", "min", 20.0, 18.5, "1.5000", "MET"));
        parse(&both).verdict(&[Capture { clock: "PC1".into(), paths: 1 }]).unwrap();
    }

    #[test]
    fn the_pipeline_captures_on_every_clock_after_the_first() {
        let clocks: Vec<String> = CLOCKS.iter().map(|c| c.to_string()).collect();
        let want: Vec<Capture> = CLOCKS[1..].iter().map(|c| Capture { clock: c.to_string(), paths: 2 }).collect();
        assert_eq!(pipeline_captures(&clocks, 4, 2), want);
        // a fifth stage wraps round to PC0
        assert_eq!(pipeline_captures(&clocks, 5, 2).last(), Some(&Capture { clock: "PC0".into(), paths: 2 }));
        // nine stages (0..8): PC1 captures at stages 1 and 5
        assert_eq!(pipeline_captures(&clocks, 9, 2)[0], Capture { clock: "PC1".into(), paths: 4 });
        assert!(pipeline_captures(&clocks, 1, 2).is_empty());
    }

    #[test]
    fn warnings_and_no_paths_fail_the_verdict() {
        let r = parse(&format!("Warning: lib.lib line 3, unknown attribute.\n{LOG}"));
        assert_eq!(r.warnings.len(), 1);
        assert!(r.verdict(&[Capture { clock: "PC1".into(), paths: 1 }]).is_err());
        let r = parse("No paths found.\nSTA_DONE\n");
        assert!(r.no_paths);
        assert!(r.verdict(&chain()).is_err());
        let r = parse(&LOG.replace("(MET)", "(VIOLATED)").replace("30.25", "-1.00"));
        assert!(!r.paths[0].met);
        assert!(r.verdict(&[Capture { clock: "PC1".into(), paths: 1 }]).is_err());
    }

    /// The gate's limit is zero slack, on setup and on hold paths alike:
    /// -0.001 ns fails, 0 and +0.001 ns pass, one path of twelve changed.
    #[test]
    fn slack_just_below_zero_fails_zero_and_just_above_pass_on_setup_and_hold() {
        chain_result().verdict(&chain()).unwrap();
        for ty in ["max", "min"] {
            for c in &CLOCKS[1..] {
                for (slack, passes) in [(-0.001, false), (0.0, true), (0.001, true)] {
                    let mut r = chain_result();
                    let i = r.paths.iter().position(|p| p.path_type == ty && p.group == *c).unwrap();
                    r.paths[i] = path(c, ty, slack);
                    let v = r.verdict(&chain());
                    assert_eq!(v.is_ok(), passes, "{ty} {c} slack {slack}: {v:?}");
                    if let Err(e) = v {
                        assert!(format!("{e:#}").contains(&format!("slack {slack} ns")), "{e:#}");
                    }
                }
            }
        }
    }

    /// The same edge read from report text: the parser keeps the sign and
    /// the label, and a label that disagrees with the number fails.
    #[test]
    fn slack_lines_near_zero_are_read_and_judged() {
        let want = [Capture { clock: "PC1".into(), paths: 1 }];
        for ty in ["max", "min"] {
            for (slack, label, passes) in [
                ("-0.0010", "VIOLATED", false),
                ("0.0000", "MET", true),
                ("0.0010", "MET", true),
                // the label decides where the printed number is rounded to zero
                ("-0.0000", "VIOLATED", false),
                // a label and a number that disagree
                ("-0.0010", "MET", false),
                ("0.0010", "VIOLATED", false),
            ] {
                let x: f64 = slack.parse().unwrap();
                // arrival and required consistent with the printed slack
                let (a, q) = if ty == "max" { (20.0, 20.0 + x) } else { (20.0 + x, 20.0) };
                // the other check of the same clock, met by 2 ns
                let other = if ty == "max" { report("PC1", "min", 20.0, 18.0, "2.0000", "MET") } else { report("PC1", "max", 18.0, 20.0, "2.0000", "MET") };
                let log = format!("{}{other}STA_DONE\n", report("PC1", ty, a, q, slack, label));
                let r = parse(&log);
                assert!(r.errors.is_empty(), "{:?}", r.errors);
                let p = r.paths.iter().find(|p| p.path_type == ty).unwrap();
                assert_eq!((p.slack_ns, p.met), (x, label == "MET"));
                assert_eq!(r.verdict(&want).is_ok(), passes, "{ty} {slack} ({label})");
            }
        }
    }

    /// For every clock that captures: its setup and hold paths missing, one
    /// of the two missing, one path of its two missing, while the rest are
    /// present, fails; so does a path captured by a clock not expected.
    #[test]
    fn one_clock_missing_its_paths_fails_while_the_rest_pass() {
        for c in &CLOCKS[1..] {
            let mut r = chain_result();
            r.paths.retain(|p| p.group != *c);
            let e = format!("{:#}", r.verdict(&chain()).unwrap_err());
            assert!(e.contains(&format!("clock {c}: 0 max paths")) && e.contains(&format!("clock {c}: 0 min paths")), "{e}");
            for ty in ["max", "min"] {
                let mut r = chain_result();
                r.paths.retain(|p| !(p.group == *c && p.path_type == ty));
                let e = format!("{:#}", r.verdict(&chain()).unwrap_err());
                assert!(e.contains(&format!("clock {c}: 0 {ty} paths, expected 2")), "{e}");
                let mut r = chain_result();
                let i = r.paths.iter().position(|p| p.group == *c && p.path_type == ty).unwrap();
                r.paths.remove(i);
                let e = format!("{:#}", r.verdict(&chain()).unwrap_err());
                assert!(e.contains(&format!("clock {c}: 1 {ty} paths, expected 2")), "{e}");
            }
        }
        let mut r = chain_result();
        r.paths.push(path("PC0", "max", 5.0));
        let e = format!("{:#}", r.verdict(&chain()).unwrap_err());
        assert!(e.contains("captured by PC0"), "{e}");
        // an expectation with no clock at all is no gate: every path is unexpected
        assert!(chain_result().verdict(&[]).is_err());
    }

    /// A report that cannot be read is no pass: a slack line without a number
    /// or a label, a report cut before its slack line, times that do not add
    /// up, a path type or group missing.
    #[test]
    fn unread_or_inconsistent_reports_fail() {
        let want = [Capture { clock: "PC1".into(), paths: 1 }];
        let good = format!("{LOG}{}", report("PC1", "min", 20.0, 18.5, "1.5000", "MET"));
        parse(&good).verdict(&want).unwrap();
        for (what, bad) in [
            ("no number", good.replace("30.25   slack", "slack")),
            ("no label", good.replace("slack (MET)\nSTA_DONE", "slack\nSTA_DONE")),
            ("another label", good.replace("slack (MET)\nSTA_DONE", "slack (UNKNOWN)\nSTA_DONE")),
            ("cut short", good.replace("          30.25   slack (MET)\n", "")),
        ] {
            let r = parse(&bad);
            assert!(!r.errors.is_empty(), "{what}: no error");
            assert!(r.verdict(&want).is_err(), "{what}: passed");
        }
        let cut = "Startpoint: s0\nEndpoint: s1\nPath Group: PC1\nPath Type: max\n";
        assert!(!parse(cut).errors.is_empty());
        for (what, f) in [
            ("slack off by 0.001", Box::new(|p: &mut TimingPath| p.slack_ns += 0.001) as Box<dyn Fn(&mut TimingPath)>),
            ("no arrival", Box::new(|p: &mut TimingPath| p.arrival_ns = f64::NAN)),
            ("no path type", Box::new(|p: &mut TimingPath| p.path_type.clear())),
            ("no group", Box::new(|p: &mut TimingPath| p.group.clear())),
        ] {
            let mut r = chain_result();
            f(&mut r.paths[3]);
            assert!(r.verdict(&chain()).is_err(), "{what}: passed");
        }
        // just inside the sum tolerance passes, just past it fails
        for (d, passes) in [(SLACK_SUM_TOL_NS * 0.9, true), (SLACK_SUM_TOL_NS * 1.1, false)] {
            for sign in [1.0, -1.0] {
                let mut r = chain_result();
                r.paths[3].slack_ns += sign * d;
                assert_eq!(r.verdict(&chain()).is_ok(), passes, "slack off by {}", sign * d);
            }
        }
    }
}
