//! The 4-cell chain on the extracted netlist at every CI point (tt, ss x -40,
//! 27, 125 C): its read-out against the Verilog model cycle by cycle, the swing
//! by spec [swing] (levels at the crest, tracking from the crest to the end of
//! hold), and the committed report against the measurement.
//! One ngspice run per point, two at a time, shared by every test here.

use rotary_slice::bench::{self, chain::ChainResult, check, report};
use rotary_slice::spec::Spec;
use std::sync::OnceLock;

fn runs() -> &'static [ChainResult] {
    static R: OnceLock<Result<Vec<ChainResult>, String>> = OnceLock::new();
    let r = R.get_or_init(|| {
        let spec = Spec::load().map_err(|e| format!("{e:#}"))?;
        for c in &spec.corners.ci {
            bench::ensure_pex(bench::CELL, c).map_err(|e| format!("{e:#}"))?;
        }
        bench::run_points(bench::CELL, &spec.ci_points(), None, "test_chain").map_err(|e| format!("{e:#}"))
    });
    match r {
        Ok(v) => v,
        Err(e) => panic!("the chain runs failed: {e}"),
    }
}

#[test]
fn chain_agrees_with_the_verilog_model_at_every_ci_point() {
    let spec = Spec::load().unwrap();
    let model = rotary_slice::paths::verilog(bench::CELL);
    let mut bad = Vec::new();
    for r in runs() {
        let tag = format!("{}_{}", r.params.models.corner, rotary_slice::paths::temp_tag(r.params.temp_c));
        let dir = rotary_slice::paths::run_dir("bench", &format!("test_verilog_{tag}")).unwrap();
        let v = bench::verilog::run(&model, bench::CELL, &spec.sdc.ecrl_clocks, spec.sdc.clock_period_ns, &r.params.bits, &dir).unwrap();
        if let Err(d) = check::compare(&r.logic(), &v) {
            bad.push(format!("{tag}: {d}"));
        }
    }
    assert!(bad.is_empty(), "the chain disagrees with the Verilog model: {}", bad.join("; "));
}

#[test]
fn crest_levels_and_tracking_to_end_of_hold_meet_the_spec_or_are_listed_unmet() {
    let spec = Spec::load().unwrap();
    for r in runs() {
        let (ch, cl) = r.crest_worst();
        let (hh, hl) = r.hold_worst();
        println!(
            "{} {} C: at the crest lowest high {ch:.4} V, highest low {cl:.4} V; lowest tracking margin {:.4} V; {}",
            r.params.models.corner,
            r.params.temp_c,
            r.track_worst(),
            r.swing(&spec.swing).detail()
        );
        println!("  at the end of hold (informative): lowest high {hh:.4} V, highest low {hl:.4} V");
    }
    let f = bench::swing_figure(bench::CELL, runs(), &spec.swing).unwrap();
    // three points (high, low, track) at every CI point
    assert_eq!(f.points.len(), 3 * runs().len());
    rotary_slice::unmet::judge(&f).unwrap();
}

#[test]
fn committed_report_holds_the_measured_figures() {
    let spec = Spec::load().unwrap();
    let path = rotary_slice::paths::report_json(bench::CELL);
    let (cell, pts) = report::read_json(&path).unwrap();
    assert_eq!(cell, bench::CELL);
    let runs = runs();
    assert_eq!(pts.len(), runs.len(), "{}: one point per CI corner and temperature", path.display());
    let tol = &spec.tolerance;
    for (p, r) in pts.iter().zip(runs) {
        let m = report::Figures::of(r, &spec.swing).unwrap();
        assert_eq!((&p.corner, p.temp_c), (&m.corner, m.temp_c), "{}: points out of order", path.display());
        // the committed figure against the regenerated one: 1 % (spec committed_liberty_rel)
        // or the last printed decimal
        for (what, c, n, abs) in [
            ("amplitude_v", p.amplitude_v, m.amplitude_v, 0.0005),
            ("crest_high_v", p.crest_high_v, m.crest_high_v, 0.00005),
            ("low_margin_v", p.low_margin_v, m.low_margin_v, 0.00005),
            ("swing_v", p.swing_v, m.swing_v, 0.00005),
            ("track_margin_v", p.track_margin_v, m.track_margin_v, 0.00005),
            ("energy_fj_per_cycle", p.energy_fj_per_cycle, m.energy_fj_per_cycle, 0.00005),
            ("pc_to_x_ns", p.pc_to_x_ns, m.pc_to_x_ns, tol.committed_liberty_abs_ps * 1e-3),
        ] {
            assert!(
                check::within_either(c, n, tol.committed_liberty_rel, abs),
                "{} {} {} C: committed {what} {c} but measured {n}",
                path.display(),
                p.corner,
                p.temp_c
            );
        }
    }
    let md = std::fs::read_to_string(rotary_slice::paths::report_md(bench::CELL)).unwrap();
    for must in ["crest_high_v", "low_margin_v", "swing_v", "track_margin_v", "energy_fj_per_cycle", "pc_to_x_ns", "sky130.lib.spice", "build/pex/tt/", "de Bruijn"] {
        assert!(md.contains(must), "reports/{}.md does not say {must}", bench::CELL);
    }
}
