//! The chain on the extracted netlist of every drawn logic cell at every CI
//! point (tt, ss x -40, 27, 125 C): every output pair of every stage against
//! the spec's function cycle by cycle, the first output against the Verilog
//! model where the cell has one, the swing by spec [swing] (levels at the
//! crest, tracking from the crest to the end of hold), and the committed
//! report (reports/<cell>.json) against the measurement.
//! One ngspice run per cell and point, two at a time, shared by every test here.

use rotary_slice::bench::{self, chain::ChainResult, check, report, Dut, Fo4, Point};
use rotary_slice::spec::Spec;
use std::collections::BTreeMap;
use std::sync::OnceLock;

/// Every drawn logic cell's runs at the CI points, in the spec's order; a
/// cell whose runs failed carries the error.
fn runs() -> &'static BTreeMap<String, Result<Vec<ChainResult>, String>> {
    static R: OnceLock<BTreeMap<String, Result<Vec<ChainResult>, String>>> = OnceLock::new();
    R.get_or_init(|| {
        let spec = Spec::load().unwrap();
        let pts = spec.ci_points();
        let cells: Vec<String> = rotary_slice::library::drawn_logic(&spec).iter().map(|c| c.name.clone()).collect();
        let mut out = BTreeMap::new();
        let mut duts = Vec::new();
        for c in &cells {
            let ready = spec.corners.ci.iter().try_for_each(|corner| bench::ensure_pex(c, corner).map(|_| ()));
            match ready.and_then(|_| Dut::cell(&spec, c)) {
                Ok(d) => duts.push(d),
                Err(e) => {
                    out.insert(c.clone(), Err(format!("{e:#}")));
                }
            }
        }
        let jobs: Vec<(&Dut, &Point)> = duts.iter().flat_map(|d| pts.iter().map(move |p| (d, p))).collect();
        // without the comparison load, which doubles the comparison point's
        // cost; its FO4 energy in the reports is compared with the
        // independent bench (tests/sim_indep.rs)
        let results = bench::run_jobs(&jobs, Fo4::Never, "test_chain");
        for d in &duts {
            let mine: Result<Vec<ChainResult>, String> = jobs
                .iter()
                .zip(&results)
                .filter(|((j, _), _)| j.subckt == d.subckt)
                .map(|(_, r)| r.as_ref().map(|x| x.clone()).map_err(|e| format!("{e:#}")))
                .collect();
            out.insert(d.subckt.clone(), mine);
        }
        out
    })
}

/// The runs of every cell; a failed cell is a failure of the calling test.
fn all_runs() -> Vec<(&'static str, &'static [ChainResult])> {
    let mut bad = Vec::new();
    let mut v = Vec::new();
    for (c, r) in runs() {
        match r {
            Ok(x) => v.push((c.as_str(), x.as_slice())),
            Err(e) => bad.push(format!("{c}: {e}")),
        }
    }
    assert!(bad.is_empty(), "the chain runs failed:\n{}", bad.join("\n"));
    v
}

#[test]
fn every_drawn_logic_cell_is_simulated_at_every_ci_point() {
    let spec = Spec::load().unwrap();
    let want: Vec<String> = rotary_slice::library::drawn_logic(&spec).iter().map(|c| c.name.clone()).collect();
    assert_eq!(want.len(), 5, "the drawn logic cells: {want:?}");
    let got: Vec<&str> = all_runs().iter().map(|(c, _)| *c).collect();
    for c in &want {
        assert!(got.contains(&c.as_str()), "{c} has no chain runs");
    }
    for (c, rs) in all_runs() {
        let pts: Vec<(String, i32)> = rs.iter().map(|r| (r.params.models.corner.clone(), r.params.temp_c)).collect();
        let ci: Vec<(String, i32)> = spec.ci_points().into_iter().map(|p| (p.corner, p.temp_c)).collect();
        assert_eq!(pts, ci, "{c}");
        // these runs leave the comparison load out
        assert!(rs.iter().all(|r| r.energy_fo4_j().is_none()), "{c}");
    }
}

#[test]
fn every_output_pair_agrees_with_the_spec_function_at_every_ci_point() {
    let mut bad = Vec::new();
    for (c, rs) in all_runs() {
        for r in rs {
            let misses = r.function_misses();
            let at = format!("{c} {} {} C", r.params.models.corner, r.params.temp_c);
            match misses.first() {
                None => println!("{at}: {} outputs x {} copies x {} cycles agree", r.params.plan.outputs.len(), r.checked.len(), r.params.plan.cycles()),
                Some(m) => bad.push(format!("{at}: {} reads differ, the first: {m}", misses.len())),
            }
        }
    }
    assert!(bad.is_empty(), "the chain disagrees with the spec's function:\n{}", bad.join("\n"));
}

#[test]
fn cells_with_a_verilog_model_agree_with_it_at_every_ci_point() {
    let spec = Spec::load().unwrap();
    let mut bad = Vec::new();
    let mut compared = 0;
    for (c, rs) in all_runs() {
        if rotary_slice::charz::applies(spec.cell(c).unwrap()).is_err() {
            continue;
        }
        let model = rotary_slice::paths::verilog(c);
        for r in rs {
            let tag = format!("{}_{}", r.params.models.corner, rotary_slice::paths::temp_tag(r.params.temp_c));
            let dir = rotary_slice::paths::run_dir("bench", &format!("test_verilog_{c}_{tag}")).unwrap();
            let bits: Vec<u8> = (0..r.params.plan.cycles()).map(|n| r.params.plan.bit(0, 0, n)).collect();
            let v = bench::verilog::run(&model, c, &spec.sdc.ecrl_clocks, spec.sdc.clock_period_ns, &bits, &dir).unwrap();
            if let Err(d) = check::compare(&r.first_output_logic(), &v) {
                bad.push(format!("{c} {tag}: {d}"));
            }
            compared += 1;
        }
    }
    assert!(compared >= 6, "no cell with a Verilog model was compared");
    assert!(bad.is_empty(), "the chain disagrees with the Verilog model: {}", bad.join("; "));
}

#[test]
fn crest_levels_and_tracking_to_end_of_hold_meet_the_spec_or_are_listed_unmet() {
    let spec = Spec::load().unwrap();
    let mut bad = Vec::new();
    for (c, rs) in all_runs() {
        for r in rs {
            let (ch, cl) = r.crest_worst();
            let (hh, hl) = r.hold_worst();
            println!(
                "{c} {} {} C: at the crest lowest high {ch:.4} V, highest low {cl:.4} V; lowest tracking margin {:.4} V; {}",
                r.params.models.corner,
                r.params.temp_c,
                r.track_worst(),
                r.swing(&spec.swing).detail()
            );
            println!("  at the end of hold (informative): lowest high {hh:.4} V, highest low {hl:.4} V");
        }
        let f = bench::swing_figure(c, rs, &spec.swing).unwrap();
        // three points (high, low, track) at every CI point
        assert_eq!(f.points.len(), 3 * rs.len());
        if let Err(e) = rotary_slice::unmet::judge(&f) {
            bad.push(format!("{e:#}"));
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

#[test]
fn committed_reports_hold_the_measured_figures() {
    let spec = Spec::load().unwrap();
    let tol = &spec.tolerance;
    let mut bad = Vec::new();
    for (c, runs) in all_runs() {
        let path = rotary_slice::paths::report_json(c);
        let (cell, pts) = match report::read_json(&path) {
            Ok(x) => x,
            Err(e) => {
                bad.push(format!("{e:#} (make report CELL={c})"));
                continue;
            }
        };
        assert_eq!(cell, c);
        assert_eq!(pts.len(), runs.len(), "{}: one point per CI corner and temperature", path.display());
        for (p, r) in pts.iter().zip(runs) {
            let m = report::Figures::of(r, &spec.swing).unwrap();
            assert_eq!((&p.corner, p.temp_c), (&m.corner, m.temp_c), "{}: points out of order", path.display());
            // the committed figure against the regenerated one: 1 % (spec committed_liberty_rel)
            // or the last printed decimal. The FO4 energy, at the comparison point
            // only, is not regenerated here (these runs leave the comparison load
            // out); the independent bench compares it (tests/sim_indep.rs).
            let at_cp = p.corner == spec.energy.comparison_point.corner && p.temp_c == spec.energy.comparison_point.temp_c;
            if p.energy_fo4_fj_per_cycle.is_some() != at_cp {
                bad.push(format!("{} {} {} C: FO4 energy {:?}: it belongs at the comparison point only", path.display(), p.corner, p.temp_c, p.energy_fo4_fj_per_cycle));
            }
            for (what, committed, now, abs) in [
                ("amplitude_v", p.amplitude_v, m.amplitude_v, 0.0005),
                ("crest_high_v", p.crest_high_v, m.crest_high_v, 0.00005),
                ("low_margin_v", p.low_margin_v, m.low_margin_v, 0.00005),
                ("swing_v", p.swing_v, m.swing_v, 0.00005),
                ("track_margin_v", p.track_margin_v, m.track_margin_v, 0.00005),
                ("energy_fo1_fj_per_cycle", p.energy_fo1_fj_per_cycle, m.energy_fo1_fj_per_cycle, 0.00005),
                ("pc_to_x_ns", p.pc_to_x_ns, m.pc_to_x_ns, tol.committed_liberty_abs_ps * 1e-3),
            ] {
                if !check::within_either(committed, now, tol.committed_liberty_rel, abs) {
                    bad.push(format!("{} {} {} C: committed {what} {committed} but measured {now}", path.display(), p.corner, p.temp_c));
                }
            }
        }
        let md = std::fs::read_to_string(rotary_slice::paths::report_md(c)).unwrap();
        for must in ["crest_high_v", "low_margin_v", "swing_v", "track_margin_v", "energy_fo1_fj_per_cycle", "energy_fo4_fj_per_cycle", "pc_to_x_ns", "sky130.lib.spice", "build/pex/tt/", "de Bruijn", &format!("tests/cases/sim/{c}_chain.txt")] {
            if !md.contains(must) {
                bad.push(format!("reports/{c}.md does not say {must}"));
            }
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}
