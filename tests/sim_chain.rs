//! The chain on the extracted netlist of every drawn logic cell at every CI
//! point (tt, ss x -40, 27, 125 C): every output pair of every stage against
//! the spec's function cycle by cycle, the first output against the Verilog
//! model where the cell has one, the swing by spec [swing] (levels at the
//! crest, tracking from the crest to the end of hold), and the committed
//! report (reports/<cell>.json and the figures table of reports/<cell>.md)
//! against the measurement. Every check compares a figure the simulation
//! measured with a spec limit or an independent expectation; none checks a
//! value the bench sets (the amplitude, the points) or text the report writer
//! always writes.
//! One ngspice run per cell and point, two at a time, shared by every test here.

use rotary_slice::bench::{self, chain::ChainResult, check, report, Dut, Point};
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
        // the FO4 energy in the reports is the energy bench's, not the
        // chain's (docs/energy.md); the independent bench measures it again
        let results = bench::run_jobs(&jobs, "test_chain");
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

/// Pairs of points (label, pc_to_x ns, FO1 energy fJ) whose delay and energy
/// agree at the report's last decimal (0.0001).
fn same_figures(cell: &str, figs: &[(String, f64, f64)]) -> Vec<String> {
    let mut out = Vec::new();
    for (i, a) in figs.iter().enumerate() {
        for b in &figs[i + 1..] {
            if (a.1 - b.1).abs() < 5e-5 && (a.2 - b.2).abs() < 5e-5 {
                out.push(format!("{cell}: {} and {} both measure pc_to_x {:.4} ns and FO1 energy {:.4} fJ", a.0, b.0, a.1, a.2));
            }
        }
    }
    out
}

/// Coverage first (a cell left out or a run that failed is a failure, never
/// a skip): every drawn logic cell ran. Then each point was simulated at its
/// own corner and temperature: runs that differ in temperature alone share
/// one ngspice run, so the delay and energy measured at any two points of a
/// cell must differ (at the report's last decimal), which they could not if
/// one condition had reached both.
#[test]
fn every_drawn_logic_cell_is_simulated_at_every_ci_point() {
    let spec = Spec::load().unwrap();
    let want: Vec<String> = rotary_slice::library::drawn_logic(&spec).iter().map(|c| c.name.clone()).collect();
    assert_eq!(want.len(), 5, "the drawn logic cells: {want:?}");
    let runs = all_runs();
    let got: Vec<&str> = runs.iter().map(|(c, _)| *c).collect();
    for c in &want {
        assert!(got.contains(&c.as_str()), "{c} has no chain runs");
    }
    let mut same = Vec::new();
    for (c, rs) in runs {
        let figs: Vec<(String, f64, f64)> = rs
            .iter()
            .map(|r| {
                let at = format!("{} {} C", r.params.models.corner, r.params.temp_c);
                let d = r.pc_to_x_s().unwrap_or_else(|e| panic!("{c} {at}: {e:#}")) * 1e9;
                (at, d, r.energy_fo1_j() * 1e15)
            })
            .collect();
        same.extend(same_figures(c, &figs));
        // planted in memory: the second point given the first one's figures
        let mut planted = figs.clone();
        planted[1] = (planted[1].0.clone(), figs[0].1, figs[0].2);
        assert_eq!(same_figures(c, &planted).len(), 1, "{c}: two points with the same figures passed");
    }
    assert!(same.is_empty(), "points that measure the same (one condition reached both):\n{}", same.join("\n"));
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
        if !rotary_slice::charz::released(spec.cell(c).unwrap()) {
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

/// The measured figures of a point as the report lists them, each with the
/// absolute tolerance of its last printed decimal (the FO4 energy and the
/// kit's are the energy bench's, not the chain's: docs/energy.md; the
/// independent bench measures them again).
fn measured(f: &report::Figures, delay_abs_ns: f64) -> [(&'static str, f64, f64); 6] {
    [
        ("crest_high_v", f.crest_high_v, 0.00005),
        ("low_margin_v", f.low_margin_v, 0.00005),
        ("swing_v", f.swing_v, 0.00005),
        ("track_margin_v", f.track_margin_v, 0.00005),
        ("energy_fo1_fj_per_cycle", f.energy_fo1_fj_per_cycle, 0.00005),
        ("pc_to_x_ns", f.pc_to_x_ns, delay_abs_ns),
    ]
}

/// The rows of the figures table of reports/<cell>.md (the first table: its
/// header names crest_high_v), in its order; None when a row cannot be read.
fn md_figures(md: &str) -> Option<Vec<report::Figures>> {
    let table = md.lines().skip_while(|l| !(l.starts_with("| corner |") && l.contains("crest_high_v"))).skip(2);
    let mut rows = Vec::new();
    for l in table.take_while(|l| l.starts_with('|')) {
        let c: Vec<&str> = l.trim_matches('|').split('|').map(str::trim).collect();
        if c.len() != 10 {
            return None;
        }
        let n = |i: usize| c[i].parse::<f64>().ok();
        let f = report::Figures {
            corner: c[0].to_string(),
            temp_c: c[1].parse().ok()?,
            amplitude_v: n(2)?,
            crest_high_v: n(3)?,
            low_margin_v: n(4)?,
            swing_v: n(5)?,
            track_margin_v: n(6)?,
            energy_fo1_fj_per_cycle: n(7)?,
            energy_fo4_fj_per_cycle: n(8),
            pc_to_x_ns: n(9)?,
            kit_cell: None,
            kit_energy_fj_per_cycle: None,
            kit_ratio: None,
        };
        rows.push(f);
    }
    Some(rows)
}

/// Where committed figures differ from those measured now: a point missing
/// or out of order, or a measured figure off by more than 1 % (`rel`) and
/// its last printed decimal.
fn report_misses(file: &str, committed: &[report::Figures], now: &[report::Figures], rel: f64, delay_abs: f64) -> Vec<String> {
    let mut bad = Vec::new();
    if committed.len() != now.len() {
        bad.push(format!("{file}: {} points, {} measured", committed.len(), now.len()));
        return bad;
    }
    for (p, m) in committed.iter().zip(now) {
        if (&p.corner, p.temp_c) != (&m.corner, m.temp_c) {
            bad.push(format!("{file}: {} {} C where {} {} C was measured", p.corner, p.temp_c, m.corner, m.temp_c));
            continue;
        }
        for ((what, committed, abs), (_, measured, _)) in measured(p, delay_abs).into_iter().zip(measured(m, delay_abs)) {
            if !check::within_either(committed, measured, rel, abs) {
                bad.push(format!("{file} {} {} C: committed {what} {committed} but measured {measured}", p.corner, p.temp_c));
            }
        }
    }
    bad
}

/// The committed reports against the figures measured now: each measured
/// figure of each point, in the JSON and in the Markdown table, within 1 %
/// (spec committed_liberty_rel) or its last printed decimal.
#[test]
fn committed_reports_hold_the_measured_figures() {
    let spec = Spec::load().unwrap();
    let tol = &spec.tolerance;
    let delay_abs = tol.committed_liberty_abs_ps * 1e-3;
    let mut bad = Vec::new();
    for (c, runs) in all_runs() {
        let now: Vec<report::Figures> = runs.iter().map(|r| report::Figures::of(r, &spec.swing).unwrap()).collect();
        let path = rotary_slice::paths::report_json(c);
        let json = match report::read_json(&path) {
            Ok((_, pts)) => pts,
            Err(e) => {
                bad.push(format!("{e:#} (make report CELL={c})"));
                continue;
            }
        };
        let md_path = rotary_slice::paths::report_md(c);
        let md = std::fs::read_to_string(&md_path).unwrap_or_else(|e| panic!("{}: {e}", md_path.display()));
        let Some(md) = md_figures(&md) else {
            bad.push(format!("{}: no figures table that can be read", md_path.display()));
            continue;
        };
        for (file, committed) in [(&path, &json), (&md_path, &md)] {
            bad.extend(report_misses(&file.display().to_string(), committed, &now, tol.committed_liberty_rel, delay_abs));
            // planted in memory: at the last point, crest_high_v 2 % high or
            // pc_to_x_ns 2 % low (past the 1 % and the last decimal); the rest
            // as committed
            for (k, f) in [1.02, 0.98].into_iter().enumerate() {
                let mut planted = committed.clone();
                let p = planted.last_mut().unwrap();
                let (what, v) = if k == 0 { ("crest_high_v", &mut p.crest_high_v) } else { ("pc_to_x_ns", &mut p.pc_to_x_ns) };
                *v *= f;
                let m = report_misses("planted", &planted, &now, tol.committed_liberty_rel, delay_abs);
                assert!(m.iter().any(|x| x.contains(what)), "{c}: {} with {what} x{f} passed", file.display());
            }
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}
