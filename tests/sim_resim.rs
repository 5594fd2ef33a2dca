//! Independent re-simulation (src/bench/resim.rs, decks of the bench's own):
//! (a) one Liberty arc within 5 % or 2 ps of its table value (spec [tolerance].resim_arc_*);
//! (b) every Liberty entry type (cell_rise, cell_fall, rise_transition,
//!     fall_transition, the setup constraint, pin capacitance) and every reported
//!     figure (energy, pc_to_x, swing) within independent_sim_rel (15 %) of an
//!     independent measurement: enough to catch a factor of 2, a swapped edge or
//!     sense, and min for max.

use rotary_slice::bench::{self, check, liberty, report, resim, Point};
use rotary_slice::spec::Spec;
use std::sync::OnceLock;

/// Loads (fF) of the single-cell bench: Liberty index points.
const LOADS_FF: [f64; 3] = [0.5, 1.0, 8.0];
/// Loads (fF) of the setup bisection: the smallest and largest Liberty loads.
const SETUP_LOADS_FF: [f64; 2] = [0.5, 20.0];
/// Points where the setup is bisected (the Liberty points the issue requires).
const SETUP_POINTS: [(&str, i32); 2] = [("tt", 27), ("ss", 27)];

struct Indep {
    point: Point,
    loads: Vec<resim::LoadFigures>,
    copy: resim::CopyFigures,
    setup_a_rise_s: Option<f64>,
}

fn indep() -> &'static [Indep] {
    static R: OnceLock<Result<Vec<Indep>, String>> = OnceLock::new();
    let r = R.get_or_init(|| {
        let f = || -> anyhow::Result<Vec<Indep>> {
            let spec = Spec::load()?;
            let pts = bench::ci_points(&spec);
            for c in &spec.corners.ci {
                bench::ensure_pex(bench::CELL, c)?;
            }
            let dut: Vec<anyhow::Result<(Vec<resim::LoadFigures>, resim::CopyFigures)>>;
            let setups: Vec<anyhow::Result<f64>>;
            (dut, setups) = std::thread::scope(|s| {
                let d: Vec<_> = pts
                    .iter()
                    .map(|p| {
                        s.spawn(move || -> anyhow::Result<_> {
                            let cp = bench::chain_params(bench::CELL, p, None)?;
                            let dp = resim::DutParams::from_chain(&cp, LOADS_FF.iter().map(|c| c * 1e-15).collect(), 20e-12);
                            let dir = rotary_slice::paths::run_dir("bench", &format!("test_resim_{}_{}", p.corner, rotary_slice::paths::temp_tag(p.temp_c)))?;
                            resim::run_dut(&dp, &dir)
                        })
                    })
                    .collect();
                let su: Vec<_> = SETUP_POINTS
                    .iter()
                    .map(|(c, t)| {
                        let spec = &spec;
                        s.spawn(move || -> anyhow::Result<f64> {
                            let p = Point { corner: c.to_string(), temp_c: *t };
                            let cp = bench::chain_params(bench::CELL, &p, None)?;
                            let sp = resim::SetupParams::from_chain(&cp, SETUP_LOADS_FF.iter().map(|c| c * 1e-15).collect(), true, &spec.swing, 20);
                            let dir = rotary_slice::paths::run_dir("bench", &format!("test_setup_{c}_{}", rotary_slice::paths::temp_tag(*t)))?;
                            resim::run_setup(&sp, &dir)
                        })
                    })
                    .collect();
                (d.into_iter().map(|h| h.join().unwrap()).collect(), su.into_iter().map(|h| h.join().unwrap()).collect())
            });
            let mut out = Vec::new();
            for (p, d) in pts.into_iter().zip(dut) {
                let (loads, copy) = d?;
                out.push(Indep { point: p, loads, copy, setup_a_rise_s: None });
            }
            for ((c, t), s) in SETUP_POINTS.iter().zip(setups) {
                let s = s?;
                let i = out.iter_mut().find(|i| i.point.corner == *c && i.point.temp_c == *t).expect("a CI point");
                i.setup_a_rise_s = Some(s);
            }
            Ok(out)
        };
        f().map_err(|e| format!("{e:#}"))
    });
    match r {
        Ok(v) => v,
        Err(e) => panic!("the independent benches failed: {e}"),
    }
}

fn lib_at(p: &Point) -> Option<liberty::Group> {
    let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
    // missing: a failure under CI=true, a printed skip outside CI
    rotary_slice::ci::need(&path, "the committed Liberty file of a CI point").then(|| liberty::read(&path).unwrap())
}

#[test]
fn one_liberty_arc_resimulates_within_5pct_or_2ps() {
    let spec = Spec::load().unwrap();
    let i = indep().iter().find(|i| i.point.corner == "tt" && i.point.temp_c == 27).unwrap();
    let lib = lib_at(&i.point).expect("the tt 27 C Liberty file");
    let l = i.loads.iter().find(|l| (l.load_f - 1e-15).abs() < 1e-18).unwrap();
    let t = liberty::table(&lib, bench::CELL, "X", "PC", "rising_edge", "cell_rise").unwrap();
    let table_ns = t.at(1.0, 0.0);
    let mine_ns = l.cell_rise_s[0] * 1e9;
    let tol = &spec.tolerance;
    println!("X cell_rise at 1 fF, tt 27 C: table {table_ns:.5} ns, re-simulated {mine_ns:.5} ns");
    assert!(
        check::within_either(table_ns, mine_ns, tol.resim_arc_rel, tol.resim_arc_abs_ps * 1e-3),
        "X cell_rise at 1 fF, tt 27 C: table {table_ns} ns, re-simulated {mine_ns} ns: off by more than {} % and {} ps",
        tol.resim_arc_rel * 100.0,
        tol.resim_arc_abs_ps
    );
}

#[test]
fn liberty_entries_agree_with_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let mut checked = Vec::new();
    let mut bad = Vec::new();
    for i in indep() {
        let Some(lib) = lib_at(&i.point) else { continue };
        checked.push(format!("{} {}", i.point.corner, i.point.temp_c));
        for p in resim::liberty_pairs(&lib, bench::CELL, &i.loads, i.setup_a_rise_s).unwrap() {
            let ok = check::within_either(p.claimed, p.measured, spec.tolerance.independent_sim_rel, 0.0);
            println!("{} {} C {}: Liberty {:.5}, independent {:.5}{}", i.point.corner, i.point.temp_c, p.what, p.claimed, p.measured, if ok { "" } else { "  <-- off" });
            if !ok {
                bad.push(format!("{} {} C {}: Liberty {} vs independent {}", i.point.corner, i.point.temp_c, p.what, p.claimed, p.measured));
            }
        }
    }
    for need in ["tt 27", "ss 27"] {
        assert!(checked.iter().any(|c| c == need), "no Liberty file at {need} C to check");
    }
    assert!(bad.is_empty(), "Liberty entries off by more than 15 %: {}", bad.join("; "));
}

#[test]
fn reported_figures_agree_with_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let (_, pts) = report::read_json(&rotary_slice::paths::report_json(bench::CELL)).unwrap();
    let mut bad = Vec::new();
    for i in indep() {
        let r = pts
            .iter()
            .find(|r| r.corner == i.point.corner && r.temp_c == i.point.temp_c)
            .unwrap_or_else(|| panic!("the report has no point {} {} C", i.point.corner, i.point.temp_c));
        for p in resim::report_pairs(r, &i.copy) {
            let ok = check::within_either(p.claimed, p.measured, spec.tolerance.independent_sim_rel, 0.0);
            println!("{} {} C {}: report {:.5}, independent {:.5}{}", i.point.corner, i.point.temp_c, p.what, p.claimed, p.measured, if ok { "" } else { "  <-- off" });
            if !ok {
                bad.push(format!("{} {} C {}: report {} vs independent {}", i.point.corner, i.point.temp_c, p.what, p.claimed, p.measured));
            }
        }
    }
    assert!(bad.is_empty(), "reported figures off by more than 15 %: {}", bad.join("; "));
}
