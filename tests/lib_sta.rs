//! OpenSTA reads every committed Liberty file with no warning and times the
//! 4-stage chain (stage k on PCk) under the spec's SDC: paths are found and met.
//! Planted faults show the check is alive: PC as a pg_pin (OpenSTA silently
//! drops every path) and a misspelled timing_type (only a warning).

use rotary_slice::flow::sta::{self, StaInput, StaResult};
use rotary_slice::spec::Spec;
use std::path::Path;

fn run_sta(dir: &Path, lib: &Path) -> StaResult {
    let root = rotary_slice::paths::root();
    let input = StaInput {
        liberty: vec![lib.to_path_buf()],
        verilog: root.join("tests/cases/lib/rs_ecrl_chain4.v"),
        top: "rs_ecrl_chain4".into(),
        sdc: root.join("sdc/rotary_slice_ecrl.sdc"),
        paths_per_group: 10,
    };
    sta::run(dir, &input).unwrap_or_else(|e| panic!("{e:#}"))
}

#[test]
fn opensta_times_the_chain_on_every_committed_liberty() {
    let spec = Spec::load().unwrap();
    for p in spec.ci_points() {
        let dir = rotary_slice::paths::run_dir("test-sta", &p.tag()).unwrap();
        let r = run_sta(&dir, &rotary_slice::paths::liberty(&p.corner, p.temp_c));
        r.verdict().unwrap_or_else(|e| panic!("{}: {e:#}", p.tag()));
        // stages 1..3 each capture on both rails, setup (max) and hold (min)
        for ty in ["max", "min"] {
            for k in 1..4 {
                let n = r.paths.iter().filter(|x| x.path_type == ty && x.group == format!("PC{k}")).count();
                assert_eq!(n, 2, "{}: {n} {ty} paths captured by PC{k}", p.tag());
            }
        }
        for x in &r.paths {
            // slack = required - arrival (setup), arrival - required (hold)
            let want = if x.path_type == "max" { x.required_ns - x.arrival_ns } else { x.arrival_ns - x.required_ns };
            assert!((x.slack_ns - want).abs() < 2e-3, "{}: {x:?}", p.tag());
        }
        println!("{}: {} paths, worst slack {:.3} ns", p.tag(), r.paths.len(), r.paths.iter().map(|x| x.slack_ns).fold(f64::INFINITY, f64::min));
    }
}

#[test]
fn opensta_planted_faults_are_caught() {
    let lib = rotary_slice::paths::liberty("tt", 27);
    let text = std::fs::read_to_string(&lib).unwrap();
    let dir = rotary_slice::paths::run_dir("test-sta", "planted").unwrap();
    // PC declared as a pg_pin: no path at all (and no error from OpenSTA)
    let pg = text.replacen(
        "    pin (PC) {\n      direction : input;\n      clock : true;",
        "    pg_pin (PC) {\n      voltage_name : VPB;\n      pg_type : primary_power;",
        1,
    );
    assert_ne!(pg, text, "the planted fault did not apply");
    let f = dir.join("pc_as_pg_pin.lib");
    std::fs::write(&f, &pg).unwrap();
    let r = run_sta(&dir, &f);
    assert!(r.verdict().is_err(), "PC as pg_pin was not caught: {} paths", r.paths.len());
    // a misspelled timing_type: OpenSTA warns and carries on
    let typo = text.replacen("timing_type : setup_rising;", "timing_type : setup_risin;", 1);
    assert_ne!(typo, text);
    let f = dir.join("typo.lib");
    std::fs::write(&f, &typo).unwrap();
    let r = run_sta(&dir, &f);
    assert!(!r.warnings.is_empty(), "no warning for a misspelled timing_type");
    assert!(r.verdict().is_err());
}
