//! OpenSTA reads every committed Liberty file with no warning and times the
//! 4-stage chain (stage k on PCk) under the spec's SDC: every clock of the
//! spec's [sdc] ecrl_clocks that captures in the chain shows its setup and
//! hold paths, and every path is met (the gate: `StaResult::verdict`).
//! Planted faults show the check is alive: PC as a pg_pin (OpenSTA silently
//! drops every path), a misspelled timing_type (only a warning), and setup or
//! hold constraints raised until the worst slack is 0.001 ns under zero, with
//! the copy 0.001 ns over zero passing.

mod support;

use rotary_slice::flow::sta::{self, Capture, StaInput, StaResult};
use rotary_slice::spec::Spec;
use std::path::{Path, PathBuf};
use support::bug::{self, Syntax};

const TEST: &str = "tests/lib_sta.rs";
/// The cell of the chain (tests/cases/lib/rs_ecrl_chain4.v).
const CHAIN_CELL: &str = "rs_ecrl_buf_1";

fn chain_verilog() -> PathBuf {
    rotary_slice::paths::root().join("tests/cases/lib/rs_ecrl_chain4.v")
}

fn run_sta(dir: &Path, lib: &Path) -> StaResult {
    let root = rotary_slice::paths::root();
    let input = StaInput {
        liberty: vec![lib.to_path_buf()],
        verilog: chain_verilog(),
        top: "rs_ecrl_chain4".into(),
        sdc: root.join("sdc/rotary_slice_ecrl.sdc"),
        paths_per_group: 10,
    };
    sta::run(dir, &input).unwrap_or_else(|e| panic!("{e:#}"))
}

/// What the chain must show, from the spec: stage k runs on the k-th clock
/// of [sdc] ecrl_clocks, one stage per clock (the netlist is checked to have
/// that many stages), and stages 1..n-1 each capture on both rails of every
/// input of the cell (2 x its spec inputs), setup and hold.
fn chain_captures(spec: &Spec) -> Vec<Capture> {
    let clocks: Vec<String> = spec.sdc.ecrl_clocks.iter().map(|c| c.name.clone()).collect();
    let v = std::fs::read_to_string(chain_verilog()).unwrap();
    let stages = v.lines().filter(|l| l.trim_start().starts_with(&format!("{CHAIN_CELL} "))).count();
    assert_eq!(stages, clocks.len(), "the chain has one stage per ECRL clock");
    let inputs = spec.cell(CHAIN_CELL).unwrap_or_else(|| panic!("{CHAIN_CELL} is not in the spec")).inputs.len();
    let c = sta::pipeline_captures(&clocks, stages, 2 * inputs);
    assert!(!c.is_empty());
    c
}

/// The worst slack of the paths of one type ("max" or "min").
fn worst(r: &StaResult, ty: &str) -> f64 {
    r.paths.iter().filter(|p| p.path_type == ty).map(|p| p.slack_ns).fold(f64::INFINITY, f64::min)
}

#[test]
fn opensta_times_the_chain_on_every_committed_liberty() {
    let spec = Spec::load().unwrap();
    let want = chain_captures(&spec);
    for p in spec.ci_points() {
        let dir = rotary_slice::paths::run_dir("test-sta", &p.tag()).unwrap();
        let r = run_sta(&dir, &rotary_slice::paths::liberty(&p.corner, p.temp_c));
        r.verdict(&want).unwrap_or_else(|e| panic!("{}: {e:#}", p.tag()));
        println!("{}: {} paths, worst setup slack {:.4} ns, worst hold slack {:.4} ns", p.tag(), r.paths.len(), worst(&r, "max"), worst(&r, "min"));
    }
}

/// The committed tt 27 C Liberty file as text, and its file name.
fn tt_lib() -> (String, String) {
    let lib = rotary_slice::paths::liberty("tt", 27);
    (std::fs::read_to_string(&lib).unwrap(), lib.file_name().unwrap().to_string_lossy().into_owned())
}

#[test]
fn opensta_planted_faults_are_caught() {
    let spec = Spec::load().unwrap();
    let want = chain_captures(&spec);
    let (text, name) = tt_lib();
    // PC declared as a pg_pin: no path at all (and no error from OpenSTA)
    let fault = "pc_as_pg_pin";
    let pg = text.replacen(
        "    pin (PC) {\n      direction : input;\n      clock : true;",
        "    pg_pin (PC) {\n      voltage_name : VPB;\n      pg_type : primary_power;",
        1,
    );
    assert_ne!(pg, text, "the planted fault did not apply");
    let dir = rotary_slice::paths::run_dir("test-sta", fault).unwrap();
    let f = dir.join(bug::name(fault, &name));
    std::fs::write(&f, bug::marked(Syntax::Block, "the power-clock pin PC declared as a pg_pin", TEST, &pg)).unwrap();
    let r = run_sta(&dir, &f);
    assert!(r.paths.is_empty(), "PC as pg_pin: {} paths", r.paths.len());
    assert!(r.verdict(&want).is_err(), "PC as pg_pin was not caught");
    // a misspelled timing_type: OpenSTA warns and carries on
    let fault = "timing_type_misspelled";
    let typo = text.replacen("timing_type : setup_rising;", "timing_type : setup_risin;", 1);
    assert_ne!(typo, text);
    let dir = rotary_slice::paths::run_dir("test-sta", fault).unwrap();
    let f = dir.join(bug::name(fault, &name));
    std::fs::write(&f, bug::marked(Syntax::Block, "one timing_type setup_rising misspelled setup_risin", TEST, &typo)).unwrap();
    let r = run_sta(&dir, &f);
    assert!(r.warnings.iter().any(|w| w.contains("setup_risin")), "no warning for a misspelled timing_type: {:?}", r.warnings);
    assert!(r.verdict(&want).is_err());
}

/// `text` with every scalar constraint of the groups of `timing_type` raised
/// by `by_ns` (Liberty: `values ("x");` of rise_ and fall_constraint). A setup
/// or hold check's required time moves by exactly that, so each slack of that
/// check falls by `by_ns`.
fn raise_constraints(text: &str, timing_type: &str, by_ns: f64) -> (String, usize) {
    let mut out = String::with_capacity(text.len() + 64);
    let mut inside = false;
    let mut n = 0;
    for l in text.lines() {
        let t = l.trim();
        if t.starts_with("timing_type") {
            inside = t == format!("timing_type : {timing_type};");
        } else if t.starts_with("timing ()") || t.starts_with("pin (") || t.starts_with("cell (") {
            inside = false;
        }
        if inside && t.starts_with("values (\"") && !t.contains(',') {
            let x: f64 = t.trim_start_matches("values (\"").trim_end_matches("\");").parse().unwrap_or_else(|_| panic!("not a scalar constraint: {t}"));
            let indent = &l[..l.len() - l.trim_start().len()];
            out.push_str(&format!("{indent}values (\"{:.4}\");\n", x + by_ns));
            n += 1;
        } else {
            out.push_str(l);
            out.push('\n');
        }
    }
    (out, n)
}

/// The gate at zero slack on a real run, for setup (max) and hold (min): the
/// committed tt 27 C file with that check's constraints raised until its
/// worst slack is -0.001 ns fails, raised until it is +0.001 ns passes. Both
/// copies are marked; the second says that it must pass, and its passing
/// shows that OpenSTA reads a marked copy as it reads the committed file.
#[test]
fn opensta_slack_just_below_zero_fails_and_just_above_passes() {
    let spec = Spec::load().unwrap();
    let want = chain_captures(&spec);
    let (text, name) = tt_lib();
    let dir = rotary_slice::paths::run_dir("test-sta", "slack_edge_committed").unwrap();
    let base = run_sta(&dir, &rotary_slice::paths::liberty("tt", 27));
    base.verdict(&want).unwrap();
    for (ty, timing_type, check) in [("max", "setup_rising", "setup"), ("min", "hold_rising", "hold")] {
        let other = if ty == "max" { "min" } else { "max" };
        let w = worst(&base, ty);
        for (target, passes) in [(-0.001, false), (0.001, true)] {
            let by = w - target;
            let (shifted, n) = raise_constraints(&text, timing_type, by);
            assert!(n >= 2 * want[0].paths, "{timing_type}: {n} constraints raised");
            let side = if passes { "above" } else { "below" };
            let fault = format!("{check}_slack_just_{side}_zero");
            let what = format!("every {timing_type} constraint raised by {by:.4} ns, which leaves the worst {check} slack at {target:+.3} ns");
            let body = if passes {
                // a copy with a fault that the gate must let through: the
                // support header would say that the check must fail
                format!(
                    "/* {}: a copy with a fault planted on purpose; not a file of the library.\n   Fault: {what}.\n   Planted by the test {TEST}, which must see its check pass on this copy: the slack is just inside the gate.\n */\n{shifted}",
                    bug::WORDS
                )
            } else {
                bug::marked(Syntax::Block, &what, TEST, &shifted)
            };
            assert!(bug::is_marked(&body));
            let dir = rotary_slice::paths::run_dir("test-sta", &fault).unwrap();
            let f = dir.join(bug::name(&fault, &name));
            std::fs::write(&f, body).unwrap();
            let r = run_sta(&dir, &f);
            let got = worst(&r, ty);
            assert!((got - target).abs() < 2e-4, "{fault}: worst {check} slack {got} ns, planted {target} ns");
            assert_eq!(worst(&r, other), worst(&base, other), "{fault}: the other check moved");
            let v = r.verdict(&want);
            assert_eq!(v.is_ok(), passes, "{fault}: worst {check} slack {got} ns: {v:?}");
            // the header comment is legal Liberty: the marked copy is read with
            // no warning and gives every path of the committed file
            assert!(r.warnings.is_empty(), "{fault}: {:?}", r.warnings);
            assert_eq!(r.paths.len(), base.paths.len(), "{fault}");
            if let Err(e) = v {
                // failed for the slack, not for anything else
                let e = format!("{e:#}");
                assert!(e.contains("(VIOLATED)") && !e.contains("expected") && !e.contains("warning"), "{fault}: {e}");
            }
            println!("{fault}: worst {check} slack {got:.4} ns: {}", if passes { "passes" } else { "fails" });
        }
    }
}
