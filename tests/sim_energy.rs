//! The energies of docs/energy.md measured again by the independent bench
//! (src/indep/energy.rs) against reports/<cell>.json of every drawn logic
//! cell, and the energy gates of UNMET.md judged on the reported figures:
//! - every energy figure of the report (our FO4 energy with the sine
//!   power-clock at every CI point, the kit cell's energy and kit_ratio at
//!   every CI point, the FO4 energy at each ramp time of the sweep at the
//!   comparison point) within spec [tolerance].independent_sim_rel (5 %),
//!   misses judged against UNMET.md cell by cell (`independent-sim/<cell>`);
//! - planted copies of the reports caught: each figure x2 and /2, ours and
//!   the kit's exchanged, the ramp points reversed (the points, or their
//!   energies against the ramp times), one point's FO4 energy given another
//!   point's, a missing field, a garbled file, one cell's figure off while
//!   the others pass (the verdict names that cell alone);
//! - the gates: `energy-vs-kit/<cell>` (kit / ours at the comparison point
//!   against kit_energy_ratio_min and _target) and `energy-vs-ramp/<cell>`
//!   (a fall at every step of the sweep) from the reported figures, judged
//!   against UNMET.md; a report without their figures fails them; one cell
//!   missing a gate while the others meet it is named alone.
//! One bench run (every job, two ngspice at a time) serves every test; it
//! prints the ngspice CPU seconds by cell and kind. A missing report, field,
//! netlist or stimulus fails; nothing is skipped.

mod support;
use rotary_slice::bench::energy_gates;
use rotary_slice::indep::compare::{self, Pair};
use rotary_slice::indep::energy::{self, EnergyMeasured, Job, Kind, Shape};
use rotary_slice::indep::{self, stimulus};
use rotary_slice::spec::Spec;
use rotary_slice::unmet;
use std::collections::{BTreeMap, BTreeSet};
use std::sync::OnceLock;
use support::plant;

/// The drawn logic cells, from the spec and crate::library.
fn logic_cells() -> Vec<String> {
    let spec = Spec::load().unwrap();
    rotary_slice::library::drawn_logic(&spec).into_iter().map(|c| c.name.clone()).collect()
}

/// The kind of a measurement as the CPU table groups it.
fn group(k: &Kind) -> &'static str {
    match k {
        Kind::Fo4(Shape::Sine) => "FO4 sine",
        Kind::Fo4(Shape::Trapezoid { .. }) => "FO4 ramps",
        Kind::Kit(_) => "kit cell",
    }
}

fn bench() -> &'static [EnergyMeasured] {
    static R: OnceLock<Result<Vec<EnergyMeasured>, String>> = OnceLock::new();
    let r = R.get_or_init(|| {
        let f = || -> anyhow::Result<Vec<EnergyMeasured>> {
            let spec = Spec::load()?;
            let cp = spec.comparison_point();
            let mut jobs = Vec::new();
            for cell in logic_cells() {
                for corner in &spec.corners.ci {
                    // the temperatures of a corner in one run: the models load once
                    let points: Vec<_> = spec.ci_points().into_iter().filter(|p| &p.corner == corner).collect();
                    let netlist = rotary_slice::bench::ensure_pex(&cell, corner)?;
                    jobs.push(Job::Fo4 { cell: cell.clone(), points: points.clone(), netlist, shape: Shape::Sine });
                    match spec.energy.kit_same_function.get(&cell) {
                        Some(k) => {
                            let kit_netlist = rotary_slice::bench::ensure_kit_pex(k, corner)?;
                            let inverter_netlist = rotary_slice::bench::ensure_kit_pex(rotary_slice::kit::cell::KIT_INVERTER, corner)?;
                            jobs.push(Job::Kit { cell: cell.clone(), points, kit_netlist, inverter_netlist });
                        }
                        None => println!("{cell}: spec [energy].kit_same_function names no kit cell: no kit energy to measure"),
                    }
                }
                let netlist = rotary_slice::bench::ensure_pex(&cell, &cp.corner)?;
                for &rise_ns in &spec.energy.rise_time_sweep_ns {
                    jobs.push(Job::Fo4 { cell: cell.clone(), points: vec![cp.clone()], netlist: netlist.clone(), shape: Shape::Trapezoid { rise_ns } });
                }
            }
            let all = energy::measure_all(&jobs, indep::workers())?;
            for m in &all {
                println!("{}", m.describe());
            }
            // the cost by cell and kind (ngspice's CPU time of each run)
            println!("independent energy bench, ngspice CPU s by cell and kind:");
            let mut total = 0.0;
            for cell in logic_cells() {
                let mut by: BTreeMap<&str, (f64, usize)> = BTreeMap::new();
                for m in all.iter().filter(|m| m.cell == cell) {
                    let e = by.entry(group(&m.kind)).or_default();
                    e.0 += m.cpu_s;
                    e.1 += 1;
                    total += m.cpu_s;
                }
                let row: Vec<String> = by.iter().map(|(k, (s, n))| format!("{k} {s:.1} ({n} points)")).collect();
                println!("  {cell}: {} | {:.1} s", row.join(", "), by.values().map(|x| x.0).sum::<f64>());
            }
            println!("  all: {total:.1} s ({:.1} min)", total / 60.0);
            Ok(all)
        };
        f().map_err(|e| format!("{e:#}"))
    });
    match r {
        Ok(v) => v,
        Err(e) => panic!("the independent energy bench failed: {e}"),
    }
}

fn measured(cell: &str) -> Vec<EnergyMeasured> {
    bench().iter().filter(|m| m.cell == cell).cloned().collect()
}

fn committed_report(cell: &str) -> (serde_json::Value, String) {
    let path = rotary_slice::paths::report_json(cell);
    assert!(path.is_file(), "{}: no report (make report CELL={cell})", path.display());
    (compare::read_report(&path).unwrap_or_else(|e| panic!("{e:#}")), path.display().to_string())
}

/// The report's energy pairs against the bench, or the refusal.
fn try_pairs(rep: &serde_json::Value, what: &str, cell: &str) -> anyhow::Result<Vec<Pair>> {
    let spec = Spec::load()?;
    let r = energy::reported(rep, what, &spec)?;
    energy::pairs(&r, what, &measured(cell))
}

fn pairs(rep: &serde_json::Value, what: &str, cell: &str) -> BTreeMap<String, Pair> {
    try_pairs(rep, what, cell).unwrap_or_else(|e| panic!("{e:#}")).into_iter().map(|p| (p.key.clone(), p)).collect()
}

#[test]
fn every_energy_figure_of_the_reports_agrees_with_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let cp = spec.comparison_point();
    let n_points = spec.ci_points().len();
    let n_ramps = spec.energy.rise_time_sweep_ns.len();
    let mut by_cell: BTreeMap<String, Vec<Pair>> = BTreeMap::new();
    for cell in logic_cells() {
        let ms = measured(&cell);
        // every CI point with the sine, every ramp at the comparison point, the kit cell at every CI point
        let count = |g: &str| ms.iter().filter(|m| group(&m.kind) == g).count();
        let has_kit = spec.energy.kit_same_function.contains_key(&cell);
        assert_eq!(count("FO4 sine"), n_points, "{cell}: FO4 energies with the sine");
        assert_eq!(count("FO4 ramps"), n_ramps, "{cell}: FO4 energies with the trapezoid");
        assert!(ms.iter().filter(|m| group(&m.kind) == "FO4 ramps").all(|m| m.corner == cp.corner && m.temp_c == cp.temp_c), "{cell}: ramps off the comparison point");
        assert_eq!(count("kit cell"), if has_kit { n_points } else { 0 }, "{cell}: kit energies");
        let (rep, what) = committed_report(&cell);
        let p = try_pairs(&rep, &what, &cell).unwrap_or_else(|e| panic!("{e:#}"));
        // FO4 and, with a kit cell, its energy and the ratio at every point; each ramp
        assert_eq!(p.len(), n_points * if has_kit { 3 } else { 1 } + n_ramps, "{cell}: energy figures compared");
        for x in &p {
            println!("{cell} {}", x.line(rel));
        }
        by_cell.insert(cell, p);
    }
    let all: Vec<&Pair> = by_cell.values().flatten().collect();
    let worst = all.iter().map(|p| compare::disagreement(p.claimed, p.measured)).fold(0.0, f64::max);
    println!("{} energy figures of {} cells compared; the largest disagreement is {:.3} %", all.len(), by_cell.len(), worst * 100.0);
    match compare::energy_verdicts(&by_cell, rel) {
        Ok(lines) => lines.iter().for_each(|l| println!("{l}")),
        Err(e) => panic!("{e:#}"),
    }
}

/// The points UNMET.md lists for a cell's comparison: known misses, where a
/// plant proves nothing (the unplanted figure already disagrees).
fn listed(cell: &str) -> BTreeSet<String> {
    let id = compare::figure_id(cell);
    unmet::rows().unwrap().into_iter().filter(|r| r.id == id).flat_map(|r| r.listed.into_keys()).collect()
}

/// Whether a planted report is caught for `key`: its pair disagrees, or the
/// comparison refuses the report (an error is a catch, never a skip).
fn caught(planted: &serde_json::Value, what: &str, cell: &str, key: &str, rel: f64) -> bool {
    match try_pairs(planted, what, cell) {
        Err(_) => true,
        Ok(p) => p.iter().find(|x| x.key == key).is_some_and(|x| !x.agrees(rel)),
    }
}

/// Two figures that differ by more than 10 % of the first.
fn differ(own: f64, other: f64) -> bool {
    (own - other).abs() > 0.1 * own.abs()
}

struct Plants {
    rel: f64,
    missed: Vec<String>,
    base_off: BTreeSet<String>,
    caught: BTreeMap<&'static str, usize>,
}

impl Plants {
    /// Each of `keys` must be caught in `planted` (a key whose unplanted
    /// figure already disagrees proves nothing: listed in UNMET.md, said so;
    /// not listed, a failure).
    fn check(&mut self, kind: &'static str, what: &str, planted: &serde_json::Value, file: &str, cell: &str, base: &BTreeMap<String, Pair>, keys: &[String]) {
        let known = listed(cell);
        for k in keys {
            let b = base.get(k).unwrap_or_else(|| panic!("{cell}: no unplanted pair {k}"));
            if !b.agrees(self.rel) {
                if known.contains(k) {
                    println!("not provable (UNMET.md lists the unplanted figure as a miss): {cell} {k}");
                    continue;
                }
                self.base_off.insert(format!("{cell} {k}"));
            }
            if caught(planted, file, cell, k, self.rel) {
                *self.caught.entry(kind).or_default() += 1;
            } else {
                self.missed.push(format!("{cell} {what}: {k}"));
            }
        }
    }
    /// The planted report must be refused, the error naming the file and `want`.
    fn refused(&mut self, kind: &'static str, what: &str, planted: &serde_json::Value, file: &str, cell: &str, want: &str) {
        match try_pairs(planted, file, cell) {
            Err(e) => {
                let e = format!("{e:#}");
                if e.contains(file) && e.contains(want) {
                    *self.caught.entry(kind).or_default() += 1;
                } else {
                    self.missed.push(format!("{cell} {what}: refused, but the error does not name {file} and {want}: {e}"));
                }
            }
            Ok(_) => self.missed.push(format!("{cell} {what}: not refused")),
        }
    }
}

#[test]
fn planted_report_copies_are_caught_by_the_independent_energy_bench() {
    let spec = Spec::load().unwrap();
    let mut pl = Plants { rel: spec.tolerance.independent_sim_rel, missed: Vec::new(), base_off: BTreeSet::new(), caught: BTreeMap::new() };
    let cp = spec.comparison_point();
    let sweep = &spec.energy.rise_time_sweep_ns;
    let (fo4, kit, ratio) = (energy::FO4, energy::KIT_ENERGY, energy::KIT_RATIO);
    for cell in logic_cells() {
        let cell = cell.as_str();
        let (rep, what) = committed_report(cell);
        let base = pairs(&rep, &what, cell);
        let has_kit = spec.energy.kit_same_function.contains_key(cell);
        let names: Vec<&str> = if has_kit { vec![fo4, kit, ratio] } else { vec![fo4] };
        let key = |p: &rotary_slice::spec::Point, name: &str| format!("{}/report/{name}", p.tag());
        for p in spec.ci_points() {
            // each figure x2 and /2 at each point
            for name in &names {
                for f in [2.0, 0.5] {
                    let mut x = rep.clone();
                    plant::scale_report(&mut x, &p.corner, p.temp_c, name, f).unwrap();
                    pl.check("x2 and /2", &format!("{} {name} x{f}", p.tag()), &x, &what, cell, &base, &[key(&p, name)]);
                }
            }
            // ours and the kit's exchanged: caught on each that differs from the other by more than 10 %
            if has_kit {
                let mut x = rep.clone();
                plant::swap_report(&mut x, &p.corner, p.temp_c, fo4, kit).unwrap();
                let (ko, kk) = (key(&p, fo4), key(&p, kit));
                let (vo, vk) = (base[&ko].claimed, base[&kk].claimed);
                let req: Vec<String> = [(ko, vo, vk), (kk, vk, vo)].into_iter().filter(|(_, a, b)| differ(*a, *b)).map(|x| x.0).collect();
                pl.check("ours and the kit's exchanged", &format!("{} ours <-> kit", p.tag()), &x, &what, cell, &base, &req);
            }
            // the FO4 energy of this point given the value of the point that differs most from it
            let other = spec
                .ci_points()
                .into_iter()
                .filter(|q| q != &p)
                .max_by(|a, b| {
                    let d = |q: &rotary_slice::spec::Point| (base[&key(q, fo4)].claimed - base[&key(&p, fo4)].claimed).abs();
                    d(a).total_cmp(&d(b))
                })
                .unwrap();
            let (own, theirs) = (base[&key(&p, fo4)].claimed, base[&key(&other, fo4)].claimed);
            if differ(own, theirs) {
                let mut x = rep.clone();
                plant::copy_report_point(&mut x, (&other.corner, other.temp_c), (&p.corner, p.temp_c), fo4).unwrap();
                pl.check("another point's FO4", &format!("{} FO4 from {}", p.tag(), other.tag()), &x, &what, cell, &base, &[key(&p, fo4)]);
            } else {
                println!("{cell} {}: every other point's FO4 energy is within 10 % of its own ({own} fJ): no other point's value to plant", p.tag());
            }
            // a missing field at the point
            for name in names.iter().copied().chain(has_kit.then_some(energy::KIT_CELL)) {
                let mut x = rep.clone();
                plant::remove_report(&mut x, &p.corner, p.temp_c, name).unwrap();
                pl.refused("missing field", &format!("{} {name} removed", p.tag()), &x, &what, cell, name);
                let mut x = rep.clone();
                plant::null_report(&mut x, &p.corner, p.temp_c, name).unwrap();
                pl.refused("missing field", &format!("{} {name} null", p.tag()), &x, &what, cell, name);
            }
        }
        // the ramp: each point x2 and /2, the points reversed, their energies reversed, the sweep missing
        let rkey = |i: usize| energy::ramp_key(&cp.tag(), sweep[i]);
        for i in 0..sweep.len() {
            for f in [2.0, 0.5] {
                let mut x = rep.clone();
                plant::scale_ramp(&mut x, i, f).unwrap();
                pl.check("x2 and /2", &format!("ramp {} ns x{f}", sweep[i]), &x, &what, cell, &base, &[rkey(i)]);
            }
        }
        let mut x = rep.clone();
        plant::reverse_ramp_points(&mut x).unwrap();
        pl.refused("ramp reversed", "ramp points reversed", &x, &what, cell, "rise_time_sweep_ns");
        let mut x = rep.clone();
        plant::reverse_ramp_energies(&mut x).unwrap();
        let n = sweep.len();
        let req: Vec<String> = (0..n).filter(|&i| differ(base[&rkey(i)].claimed, base[&rkey(n - 1 - i)].claimed)).map(rkey).collect();
        assert!(!req.is_empty(), "{cell}: every ramp energy within 10 % of its mirror: the reversal proves nothing");
        pl.check("ramp reversed", "ramp energies reversed against the ramp times", &x, &what, cell, &base, &req);
        let mut x = rep.clone();
        plant::remove_member(&mut x, energy::RAMP).unwrap();
        pl.refused("missing field", "energy_vs_ramp removed", &x, &what, cell, energy::RAMP);
    }
    for (k, n) in &pl.caught {
        println!("planted {k}: {n} caught");
    }
    assert!(pl.missed.is_empty(), "planted report figures not caught:\n{}", pl.missed.join("\n"));
    assert!(
        pl.base_off.is_empty(),
        "the unplanted figures already disagree (and UNMET.md does not list them), so these plants prove nothing: {}",
        pl.base_off.iter().cloned().collect::<Vec<_>>().join(", ")
    );
}

#[test]
fn one_cell_off_while_the_others_pass_is_named_alone() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let cp = spec.comparison_point();
    let cells = logic_cells();
    assert!(cells.len() > 1, "one drawn logic cell: nothing to tell apart");
    // each cell in turn off (its FO4 energy 20 % high at the comparison point), the rest as committed
    for off in &cells {
        let mut by_cell: BTreeMap<String, Vec<Pair>> = BTreeMap::new();
        for cell in &cells {
            let (mut rep, what) = committed_report(cell);
            if cell == off {
                plant::scale_report(&mut rep, &cp.corner, cp.temp_c, energy::FO4, 1.2).unwrap();
            }
            by_cell.insert(cell.clone(), try_pairs(&rep, &what, cell).unwrap_or_else(|e| panic!("{e:#}")));
        }
        let e = format!("{:#}", compare::energy_verdicts(&by_cell, rel).expect_err(&format!("{off}'s FO4 energy 20 % off passed")));
        assert!(e.contains(&compare::figure_id(off)) && e.contains(&format!("{}/report/{}", cp.tag(), energy::FO4)), "{off}: {e}");
        for other in cells.iter().filter(|c| *c != off) {
            assert!(!e.contains(other.as_str()), "{off} off, but the verdict names {other} too: {e}");
        }
        println!("{off} off: {}", e.lines().next().unwrap_or(""));
    }
}

#[test]
fn a_garbled_report_is_refused_naming_the_file() {
    let spec = Spec::load().unwrap();
    for cell in logic_cells() {
        let committed = std::fs::read_to_string(rotary_slice::paths::report_json(&cell)).unwrap_or_else(|e| panic!("{cell}: {e}"));
        let dir = rotary_slice::paths::run_dir("indep", &format!("planted_energy/{cell}")).unwrap();
        let planted = dir.join(format!("{}.json", support::bug::name("report_garbled", &cell)));
        // the report cut in half, behind the marks of a planted copy (which no JSON reader takes either)
        let half = &committed[..committed.len() / 2];
        std::fs::write(&planted, support::bug::marked(support::bug::Syntax::Hash, "the report cut in half", "tests/sim_energy.rs", half)).unwrap();
        let e = format!("{:#}", compare::read_report(&planted).unwrap_err());
        assert!(e.contains(&planted.display().to_string()) && e.contains("not JSON"), "{cell}: {e}");
        // a report of another cell is not this cell's
        let mut other = compare::read_report(&rotary_slice::paths::report_json(&cell)).unwrap();
        other["cell"] = serde_json::json!("rs_ecrl_other_1");
        let r = energy::reported(&other, "other.json", &spec);
        let refused = match r {
            Err(_) => true,
            Ok(r) => energy::pairs(&r, "other.json", &measured(&cell)).is_ok_and(|p| p.is_empty()),
        };
        assert!(refused, "{cell}: a report of another cell was compared with this cell's measurements");
    }
}

#[test]
fn a_garbled_or_missing_stimulus_or_kit_netlist_stops_the_energy_bench() {
    let spec = Spec::load().unwrap();
    let cp = spec.comparison_point();
    let pts = [cp.clone()];
    for cell in logic_cells() {
        let committed = std::fs::read_to_string(stimulus::file(&cell)).unwrap_or_else(|e| panic!("{cell}: {e}"));
        let dir = rotary_slice::paths::run_dir("indep", &format!("planted_energy/{cell}_stimulus")).unwrap();
        let planted = dir.join(format!("{}_chain.txt", support::bug::name("stimulus_garbled", &cell)));
        let text = support::bug::marked(support::bug::Syntax::Hash, "the third stage line's first bit a 2", "tests/sim_energy.rs", &plant::garble_stimulus(&committed, 2).unwrap());
        std::fs::write(&planted, &text).unwrap();
        let line = text.lines().position(|l| l.starts_with("stage") && l.contains(" 2")).unwrap() + 1;
        let net = rotary_slice::bench::ensure_pex(&cell, &cp.corner).unwrap();
        let (step, rt) = (energy::FO4_MAX_STEP_S, energy::FO4_RELTOL);
        let e = format!("{:#}", energy::fo4_plan(&pts, &cell, &net, &planted, Shape::Sine, &spec, &dir, step, rt).unwrap_err());
        assert!(e.contains(&planted.display().to_string()) && e.contains(&format!("line {line}")), "{cell}: {e}");
        let missing = dir.join("none_chain.txt");
        let e = format!("{:#}", energy::fo4_plan(&pts, &cell, &net, &missing, Shape::Sine, &spec, &dir, step, rt).unwrap_err());
        assert!(e.contains(&missing.display().to_string()), "{cell}: {e}");
        let Some(k) = spec.energy.kit_same_function.get(&cell) else { continue };
        let kit_net = rotary_slice::bench::ensure_kit_pex(k, &cp.corner).unwrap();
        let inv = rotary_slice::bench::ensure_kit_pex(rotary_slice::kit::cell::KIT_INVERTER, &cp.corner).unwrap();
        let (ks, kr) = (energy::KIT_MAX_STEP_S, energy::KIT_RELTOL);
        let e = format!("{:#}", energy::kit_plan(&pts, &cell, &kit_net, &inv, &planted, &spec, &dir, ks, kr).unwrap_err());
        assert!(e.contains(&planted.display().to_string()) && e.contains(&format!("line {line}")), "{cell}: {e}");
        let none = dir.join("none.spice");
        let e = format!("{:#}", energy::kit_plan(&pts, &cell, &none, &inv, &stimulus::file(&cell), &spec, &dir, ks, kr).unwrap_err());
        assert!(e.contains(&none.display().to_string()), "{cell}: {e}");
        // the inverter's netlist in the kit cell's place: not the kit cell's .subckt
        let e = format!("{:#}", energy::kit_plan(&pts, &cell, &inv, &inv, &stimulus::file(&cell), &spec, &dir, ks, kr).unwrap_err());
        assert!(e.contains(&inv.display().to_string()) && e.contains(k.as_str()), "{cell}: {e}");
    }
}

/// The gates' figures of a report: the kit ratio at the comparison point
/// from the reported energies, and the reported ramp.
fn gate_figures(rep: &serde_json::Value, what: &str, spec: &Spec) -> anyhow::Result<Vec<unmet::Figure>> {
    let r = energy::reported(rep, what, spec)?;
    let cp = spec.comparison_point();
    let p = r.points.iter().find(|p| p.corner == cp.corner && p.temp_c == cp.temp_c).ok_or_else(|| anyhow::anyhow!("{what}: no comparison point"))?;
    let mut v = Vec::new();
    if let Some((_, kit, _)) = &p.kit {
        v.push(energy_gates::kit_figure(&r.cell, p.fo4_fj, *kit, &spec.energy)?);
    }
    v.push(energy_gates::ramp_figure(&r.cell, &r.ramp, &spec.energy)?);
    Ok(v)
}

#[test]
fn the_energy_gates_on_the_reported_figures_against_unmet() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let cp = spec.comparison_point();
    let mut failed = Vec::new();
    for cell in logic_cells() {
        let (rep, what) = committed_report(&cell);
        // the figures the gates use, measured again here: ours and the kit's at the comparison point, each ramp point
        let p = pairs(&rep, &what, &cell);
        let used: Vec<&Pair> = p.values().filter(|x| x.key.starts_with(&format!("{}/", cp.tag())) && !x.key.ends_with(energy::KIT_RATIO)).collect();
        assert_eq!(used.len(), spec.energy.rise_time_sweep_ns.len() + if spec.energy.kit_same_function.contains_key(&cell) { 2 } else { 1 }, "{cell}: the gates' figures");
        for x in used.iter().filter(|x| !x.agrees(rel)) {
            failed.push(format!("{cell}: the gates' figure {} disagrees with the independent bench: {}", x.key, x.line(rel)));
        }
        let figs = gate_figures(&rep, &what, &spec).unwrap_or_else(|e| panic!("{e:#}"));
        assert_eq!(figs.len(), if spec.energy.kit_same_function.contains_key(&cell) { 2 } else { 1 }, "{cell}");
        for f in &figs {
            for x in &f.points {
                println!("{} {}: {} {} (limit {})", f.id, x.key, x.value, f.unit, x.limit);
            }
            if let Err(e) = unmet::judge(f) {
                failed.push(format!("{e:#}"));
            }
        }
    }
    assert!(failed.is_empty(), "the energy gates:\n{}", failed.join("\n"));
}

#[test]
fn a_report_without_the_gates_figures_fails_the_gates() {
    let spec = Spec::load().unwrap();
    let cp = spec.comparison_point();
    for cell in logic_cells() {
        let (rep, what) = committed_report(&cell);
        gate_figures(&rep, &what, &spec).unwrap_or_else(|e| panic!("{e:#}"));
        let has_kit = spec.energy.kit_same_function.contains_key(&cell);
        let mut bad: Vec<(String, serde_json::Value)> = Vec::new();
        let mut x = rep.clone();
        plant::remove_member(&mut x, energy::RAMP).unwrap();
        bad.push(("the ramp removed".into(), x));
        let mut x = rep.clone();
        plant::reverse_ramp_points(&mut x).unwrap();
        bad.push(("the ramp's points reversed".into(), x));
        let mut x = rep.clone();
        plant::scale_ramp(&mut x, 2, 0.0).unwrap();
        bad.push(("a ramp energy of 0".into(), x));
        plant_remove_fo4(&mut bad, &rep, &cp);
        if has_kit {
            for name in [energy::KIT_ENERGY, energy::KIT_CELL] {
                let mut x = rep.clone();
                plant::remove_report(&mut x, &cp.corner, cp.temp_c, name).unwrap();
                bad.push((format!("{name} removed at the comparison point"), x));
            }
            let mut x = rep.clone();
            plant::scale_report(&mut x, &cp.corner, cp.temp_c, energy::KIT_ENERGY, -1.0).unwrap();
            bad.push(("a negative kit energy".into(), x));
        }
        for (how, x) in bad {
            assert!(gate_figures(&x, &what, &spec).is_err(), "{cell}: {how}: the gates still ran");
        }
    }
}

fn plant_remove_fo4(bad: &mut Vec<(String, serde_json::Value)>, rep: &serde_json::Value, cp: &rotary_slice::spec::Point) {
    let mut x = rep.clone();
    plant::remove_report(&mut x, &cp.corner, cp.temp_c, energy::FO4).unwrap();
    bad.push(("our FO4 energy removed at the comparison point".into(), x));
    let mut x = rep.clone();
    plant::null_report(&mut x, &cp.corner, cp.temp_c, energy::FO4).unwrap();
    bad.push(("our FO4 energy null at the comparison point".into(), x));
}

/// One cell missing a gate while the others meet it: the verdicts name that
/// cell alone (figures made here, judged as if UNMET.md listed none of them).
#[test]
fn one_cell_missing_a_gate_while_the_others_meet_it_is_named_alone() {
    let spec = Spec::load().unwrap();
    let e = &spec.energy;
    let cells: Vec<String> = logic_cells().into_iter().filter(|c| e.kit_same_function.contains_key(c)).collect();
    assert!(cells.len() > 1, "one cell with a kit cell: nothing to tell apart");
    let falling: Vec<(f64, f64)> = e.rise_time_sweep_ns.iter().enumerate().map(|(i, &r)| (r, 20.0 - i as f64)).collect();
    for off in &cells {
        let mut kit_failed = Vec::new();
        let mut ramp_failed = Vec::new();
        for cell in &cells {
            // the kit at twice ours, a ramp that falls at every step; the one off: the kit below ours, a rise at the last step
            let (kit, mut ramp) = if cell == off { (0.9 * 10.0, falling.clone()) } else { (2.0 * 10.0, falling.clone()) };
            if cell == off {
                let n = ramp.len();
                ramp[n - 1].1 = ramp[n - 2].1 + 0.5;
            }
            if let Err(x) = unmet::verdict(&energy_gates::kit_figure(cell, 10.0, kit, e).unwrap(), None) {
                kit_failed.push(format!("{x:#}"));
            }
            if let Err(x) = unmet::verdict(&energy_gates::ramp_figure(cell, &ramp, e).unwrap(), None) {
                ramp_failed.push(format!("{x:#}"));
            }
        }
        for (gate, failed, id) in [("kit", &kit_failed, energy_gates::kit_id(off)), ("ramp", &ramp_failed, energy_gates::ramp_id(off))] {
            assert_eq!(failed.len(), 1, "{off} off, {gate}: {failed:?}");
            assert!(failed[0].contains(&id), "{off} off, {gate}: {}", failed[0]);
            for other in cells.iter().filter(|c| *c != off) {
                assert!(!failed[0].contains(other.as_str()), "{off} off, but the {gate} verdict names {other}: {}", failed[0]);
            }
        }
    }
}
