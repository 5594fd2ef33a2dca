//! The independent bench (src/indep) at every CI point (tt, ss x -40, 27,
//! 125 C) against the committed Liberty files and reports/<cell>.json:
//! - every Liberty entry type (delay tables at 0.5, 4, 8, 20 fF, setup and
//!   hold of each input pin, pin capacitances, area, max_capacitance) and every
//!   reported figure within spec [tolerance].independent_sim_rel (5 %), misses
//!   judged against UNMET.md; the delay entries also within the single-arc
//!   rule (resim_arc_rel or resim_arc_abs_ps);
//! - planted copies caught by the bench: a table x2 or /2, rise and fall
//!   exchanged, setup and hold exchanged, a 125 C table replaced by the -40 C
//!   one, the best history or load kept for the worst, a report figure x2 or /2.
//! One bench run (every point, two ngspice at a time) serves every test here;
//! a missing Liberty file or report fails, it is never skipped.

use rotary_slice::indep::compare::{self, Pair};
use rotary_slice::indep::data::{Check, Measured, Sense};
use rotary_slice::indep::{self, deck::Roles, liberty, plant};
use rotary_slice::spec::Spec;
use std::collections::{BTreeMap, BTreeSet};
use std::sync::OnceLock;

const CELL: &str = indep::CELL;

/// CPU seconds of this process's finished children (ngspice), from /proc.
fn children_cpu_s() -> Option<f64> {
    let s = std::fs::read_to_string("/proc/self/stat").ok()?;
    let f: Vec<&str> = s.rsplit_once(')')?.1.split_whitespace().collect();
    // after the command: state is field 3; cutime and cstime are fields 16 and 17
    let tick = 100.0;
    Some((f.get(13)?.parse::<f64>().ok()? + f.get(14)?.parse::<f64>().ok()?) / tick)
}

fn bench() -> &'static [Measured] {
    static R: OnceLock<Result<Vec<Measured>, String>> = OnceLock::new();
    let r = R.get_or_init(|| {
        let f = || -> anyhow::Result<Vec<Measured>> {
            let spec = Spec::load()?;
            let pts = spec.ci_points();
            let nets = pts.iter().map(|p| rotary_slice::bench::ensure_pex(CELL, &p.corner)).collect::<anyhow::Result<Vec<_>>>()?;
            let before = children_cpu_s();
            let m = indep::measure_points(&pts, CELL, &nets, 2)?;
            if let (Some(a), Some(b)) = (before, children_cpu_s()) {
                println!("independent bench: {:.0} s of ngspice CPU over {} points", b - a, pts.len());
            }
            Ok(m)
        };
        f().map_err(|e| format!("{e:#}"))
    });
    match r {
        Ok(v) => v,
        Err(e) => panic!("the independent bench failed: {e}"),
    }
}

fn roles() -> Roles {
    indep::roles(&Spec::load().unwrap(), CELL).unwrap()
}

fn committed_lib(m: &Measured) -> liberty::Group {
    let path = rotary_slice::paths::liberty(&m.corner, m.temp_c);
    assert!(path.is_file(), "{}: no Liberty file at {} {} C (make liberty)", path.display(), m.corner, m.temp_c);
    liberty::read(&path).unwrap_or_else(|e| panic!("{e:#}"))
}

fn committed_report() -> (serde_json::Value, String) {
    let path = rotary_slice::paths::report_json(CELL);
    assert!(path.is_file(), "{}: no report (make report)", path.display());
    (compare::read_report(&path).unwrap(), path.display().to_string())
}

fn pairs(lib: &liberty::Group, m: &Measured) -> BTreeMap<String, Pair> {
    compare::liberty_pairs(lib, CELL, &roles(), m).unwrap_or_else(|e| panic!("{e:#}")).into_iter().map(|p| (p.key.clone(), p)).collect()
}

#[test]
fn every_liberty_entry_and_reported_figure_agrees_with_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let (arc_rel, arc_abs) = (spec.tolerance.resim_arc_rel, spec.tolerance.resim_arc_abs_ps * 1e-3);
    let (rep, rep_what) = committed_report();
    let mut all = Vec::new();
    let mut arc_misses = Vec::new();
    for m in bench() {
        for l in indep::describe(m) {
            println!("{l}");
        }
        let mut p = compare::liberty_pairs(&committed_lib(m), CELL, &roles(), m).unwrap_or_else(|e| panic!("{e:#}"));
        p.extend(compare::report_pairs(&rep, &rep_what, m).unwrap_or_else(|e| panic!("{e:#}")));
        // every entry type: 4 tables x 2 outputs x 4 loads, 8 constraints,
        // 3 capacitances, area, 2 max_capacitance, 6 report figures
        assert_eq!(p.len(), 32 + 8 + 3 + 1 + 2 + 6, "{}: entries compared", m.tag());
        for x in &p {
            println!("{}", x.line(rel));
            if compare::is_arc(x) && !compare::arc_agrees(x.claimed, x.measured, arc_rel, arc_abs) {
                arc_misses.push(x.line(arc_rel));
            }
        }
        all.extend(p);
    }
    assert_eq!(all.iter().map(|p| p.key.split('/').next().unwrap()).collect::<BTreeSet<_>>().len(), 6, "every CI point");
    let worst = all.iter().map(|p| compare::disagreement(p.claimed, p.measured)).fold(0.0, f64::max);
    println!("{} figures compared; the largest disagreement is {:.3} %", all.len(), worst * 100.0);
    assert!(arc_misses.is_empty(), "delay entries off by more than {} % and {} ps: {}", arc_rel * 100.0, arc_abs * 1e3, arc_misses.join("; "));
    match compare::verdict(CELL, &all, rel) {
        Ok(line) => println!("{line}"),
        Err(e) => panic!("{e:#}\nmisses:\n{}", compare::misses(&all, rel).join("\n")),
    }
}

/// The keys of `planted` that the comparison flags.
fn flagged(planted: &liberty::Group, m: &Measured, rel: f64) -> BTreeSet<String> {
    pairs(planted, m).into_values().filter(|p| !p.agrees(rel)).map(|p| p.key).collect()
}

/// Two figures that differ by more than 10 % of the first.
fn differ(own: f64, other: f64) -> bool {
    (own - other).abs() > 0.1 * own.abs()
}

/// The points UNMET.md lists for the comparison: known misses, where a plant
/// proves nothing (the unplanted entry already disagrees).
fn listed() -> BTreeSet<String> {
    let id = compare::figure_id(CELL);
    rotary_slice::unmet::rows().unwrap().into_iter().filter(|r| r.id == id).flat_map(|r| r.listed.into_keys()).collect()
}

struct Plants {
    rel: f64,
    listed: BTreeSet<String>,
    /// (plant, key) pairs that should have been caught and were not
    missed: Vec<String>,
    /// keys whose unplanted entry already disagrees and UNMET.md does not list
    base_off: BTreeSet<String>,
    /// keys skipped because UNMET.md lists them
    skipped: BTreeSet<String>,
    /// caught entries by kind of plant
    caught: BTreeMap<&'static str, usize>,
}

impl Plants {
    fn new(rel: f64) -> Plants {
        Plants { rel, listed: listed(), missed: Vec::new(), base_off: BTreeSet::new(), skipped: BTreeSet::new(), caught: BTreeMap::new() }
    }
    /// Checks that each required key is flagged in `planted`.
    fn check(&mut self, kind: &'static str, what: &str, planted: &liberty::Group, m: &Measured, base: &BTreeMap<String, Pair>, required: &[String]) {
        let f = flagged(planted, m, self.rel);
        for k in required {
            if !base[k].agrees(self.rel) {
                if self.listed.contains(k) {
                    self.skipped.insert(k.clone());
                    continue;
                }
                self.base_off.insert(k.clone());
            }
            if f.contains(k) {
                *self.caught.entry(kind).or_default() += 1;
            } else {
                self.missed.push(format!("{what}: {k}"));
            }
        }
    }
    fn finish(self) {
        for (k, n) in &self.caught {
            println!("planted {k}: {n} entries caught");
        }
        if !self.skipped.is_empty() {
            println!("not provable (UNMET.md lists the unplanted entry as a miss): {}", self.skipped.iter().cloned().collect::<Vec<_>>().join(", "));
        }
        assert!(self.missed.is_empty(), "planted copies the bench did not catch:\n{}", self.missed.join("\n"));
        assert!(
            self.base_off.is_empty(),
            "the unplanted entries already disagree (and UNMET.md does not list them), so these plants prove nothing: {}",
            self.base_off.iter().cloned().collect::<Vec<_>>().join(", ")
        );
    }
}

fn table_key(tag: &str, pin: &str, kind: &str, load: f64) -> String {
    format!("{tag}/{pin}/{kind}/{load}fF")
}

const TABLES: [(&str, &str); 4] =
    [("rising_edge", "cell_rise"), ("rising_edge", "rise_transition"), ("falling_edge", "cell_fall"), ("falling_edge", "fall_transition")];
const CHECKS: [(Check, Sense); 4] = [(Check::Setup, Sense::Rise), (Check::Setup, Sense::Fall), (Check::Hold, Sense::Rise), (Check::Hold, Sense::Fall)];

#[test]
fn planted_liberty_copies_are_caught_by_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let r = roles();
    let pc = r.pc.as_str();
    let mut pl = Plants::new(spec.tolerance.independent_sim_rel);
    for m in bench() {
        let tag = m.tag();
        let lib = committed_lib(m);
        let base = pairs(&lib, m);
        let loads: Vec<f64> = m.delays.loads.iter().map(|l| l.load_ff).collect();
        let outs = [r.x.as_str(), r.x_n.as_str()];
        let ins = [r.a.as_str(), r.a_n.as_str()];
        // (a) each entry x2 and /2
        for f in [2.0, 0.5] {
            for pin in outs {
                for (tt, kind) in TABLES {
                    let mut p = lib.clone();
                    plant::scale_table(&mut p, CELL, pin, pc, tt, kind, f).unwrap();
                    let req: Vec<String> = loads.iter().map(|l| table_key(&tag, pin, kind, *l)).collect();
                    pl.check("x2 and /2", &format!("{pin} {kind} x{f}"), &p, m, &base, &req);
                }
                let mut p = lib.clone();
                plant::scale_pin_attr(&mut p, CELL, pin, "max_capacitance", f).unwrap();
                pl.check("x2 and /2", &format!("{pin} max_capacitance x{f}"), &p, m, &base, &[format!("{tag}/{pin}/max_capacitance")]);
            }
            for pin in ins {
                for (c, s) in CHECKS {
                    let mut p = lib.clone();
                    plant::scale_table(&mut p, CELL, pin, pc, c.timing_type(), s.constraint(), f).unwrap();
                    pl.check("x2 and /2", &format!("{pin} {} {} x{f}", c.timing_type(), s.constraint()), &p, m, &base, &[compare::constraint_key(&tag, pin, c, s)]);
                }
            }
            for pin in [r.a.as_str(), r.a_n.as_str(), pc] {
                let mut p = lib.clone();
                plant::scale_pin_attr(&mut p, CELL, pin, "capacitance", f).unwrap();
                pl.check("x2 and /2", &format!("{pin} capacitance x{f}"), &p, m, &base, &[format!("{tag}/{pin}/capacitance")]);
            }
            let mut p = lib.clone();
            plant::scale_cell_attr(&mut p, CELL, "area", f).unwrap();
            pl.check("x2 and /2", &format!("area x{f}"), &p, m, &base, &[format!("{tag}/area")]);
        }
        // (b) rise and fall exchanged, caught wherever they differ by more than 10 %
        for pin in outs {
            for (a, b) in [(TABLES[0], TABLES[2]), (TABLES[1], TABLES[3])] {
                let mut p = lib.clone();
                plant::swap_tables(&mut p, CELL, pin, pc, a, b).unwrap();
                let mut req = Vec::new();
                for l in &loads {
                    let (ka, kb) = (table_key(&tag, pin, a.1, *l), table_key(&tag, pin, b.1, *l));
                    let (va, vb) = (base[&ka].claimed, base[&kb].claimed);
                    if differ(va, vb) {
                        req.push(ka.clone());
                    }
                    if differ(vb, va) {
                        req.push(kb.clone());
                    }
                }
                pl.check("rise and fall exchanged", &format!("{pin} {} <-> {}", a.1, b.1), &p, m, &base, &req);
            }
        }
        for pin in ins {
            for c in [Check::Setup, Check::Hold] {
                let mut p = lib.clone();
                plant::swap_tables(&mut p, CELL, pin, pc, (c.timing_type(), "rise_constraint"), (c.timing_type(), "fall_constraint")).unwrap();
                let (kr, kf) = (compare::constraint_key(&tag, pin, c, Sense::Rise), compare::constraint_key(&tag, pin, c, Sense::Fall));
                let (vr, vf) = (base[&kr].claimed, base[&kf].claimed);
                let req: Vec<String> = [(kr.clone(), vr, vf), (kf.clone(), vf, vr)].into_iter().filter(|(_, o, t)| differ(*o, *t)).map(|x| x.0).collect();
                pl.check("rise and fall exchanged", &format!("{pin} {} rise <-> fall", c.timing_type()), &p, m, &base, &req);
            }
            // (c) setup and hold exchanged
            let mut p = lib.clone();
            plant::swap_timing_types(&mut p, CELL, pin, pc, "setup_rising", "hold_rising").unwrap();
            let mut req = Vec::new();
            for s in [Sense::Rise, Sense::Fall] {
                let (ks, kh) = (compare::constraint_key(&tag, pin, Check::Setup, s), compare::constraint_key(&tag, pin, Check::Hold, s));
                let (vs, vh) = (base[&ks].claimed, base[&kh].claimed);
                if differ(vs, vh) {
                    req.push(ks.clone());
                }
                if differ(vh, vs) {
                    req.push(kh.clone());
                }
            }
            pl.check("setup and hold exchanged", &format!("{pin} setup <-> hold"), &p, m, &base, &req);
        }
        // (e) the best for the worst: the history that gives the smaller delay
        // or transition, the load that gives the smaller constraint, the cycle
        // that gives the smaller capacitance
        for (pin, li) in outs.iter().flat_map(|p| (0..loads.len()).map(move |i| (*p, i))) {
            let at = &m.delays.loads[li];
            let (worst, best) = if pin == r.x { (at.x, at.x_best) } else { (at.x_n, at.x_n_best) };
            for (((tt, kind, w), (_, _, b)), _) in worst.tables().into_iter().zip(best.tables()).zip(0..) {
                if differ(w, b) {
                    let mut p = lib.clone();
                    plant::set_value(&mut p, CELL, pin, pc, tt, kind, Some(at.load_ff), b).unwrap();
                    pl.check("best for worst", &format!("{pin} {kind} at {} fF: best history", at.load_ff), &p, m, &base, &[table_key(&tag, pin, kind, at.load_ff)]);
                }
            }
        }
        for c in &m.constraints {
            let least = c.per_load_ns.iter().copied().fold(f64::INFINITY, f64::min);
            if differ(c.ns, least) {
                let pin = if c.pin == "A" { r.a.as_str() } else { r.a_n.as_str() };
                let mut p = lib.clone();
                plant::set_value(&mut p, CELL, pin, pc, c.check.timing_type(), c.sense.constraint(), None, least).unwrap();
                pl.check("best for worst", &format!("{pin} {} {}: the smaller load", c.check.timing_type(), c.sense.constraint()), &p, m, &base, &[compare::constraint_key(&tag, pin, c.check, c.sense)]);
            }
        }
        let d = &m.delays;
        for (pin, most, least) in [(r.a.as_str(), d.cap_a_ff, d.cap_a_least_ff), (r.a_n.as_str(), d.cap_a_n_ff, d.cap_a_n_least_ff), (pc, d.cap_pc_ff, d.cap_pc_least_ff)] {
            if differ(most, least) {
                let mut p = lib.clone();
                plant::set_pin_attr(&mut p, CELL, pin, "capacitance", least).unwrap();
                pl.check("best for worst", &format!("{pin} capacitance: the smallest cycle"), &p, m, &base, &[format!("{tag}/{pin}/capacitance")]);
            }
        }
    }
    // (d) a 125 C table replaced by the -40 C one
    for corner in &spec.corners.ci {
        let find = |t: i32| bench().iter().find(|m| &m.corner == corner && m.temp_c == t).unwrap_or_else(|| panic!("no {corner} {t} C"));
        let (hot, cold) = (find(125), find(-40));
        let (hlib, clib) = (committed_lib(hot), committed_lib(cold));
        let base = pairs(&hlib, hot);
        let cbase = pairs(&clib, cold);
        let tag = hot.tag();
        let ctag = cold.tag();
        let other = |k: &str| cbase[&k.replacen(&tag, &ctag, 1)].claimed;
        for pin in [r.x.as_str(), r.x_n.as_str()] {
            for (tt, kind) in TABLES {
                let mut p = hlib.clone();
                plant::copy_table(&clib, &mut p, CELL, pin, pc, tt, kind).unwrap();
                let req: Vec<String> = hot.delays.loads.iter().map(|l| table_key(&tag, pin, kind, l.load_ff)).filter(|k| differ(base[k].claimed, other(k))).collect();
                pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} {kind} from -40 C"), &p, hot, &base, &req);
            }
            let mut p = hlib.clone();
            plant::copy_pin_attr(&clib, &mut p, CELL, pin, "max_capacitance").unwrap();
            let k = format!("{tag}/{pin}/max_capacitance");
            let req: Vec<String> = [k].into_iter().filter(|k| differ(base[k].claimed, other(k))).collect();
            pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} max_capacitance from -40 C"), &p, hot, &base, &req);
        }
        for pin in [r.a.as_str(), r.a_n.as_str()] {
            for (c, s) in CHECKS {
                let mut p = hlib.clone();
                plant::copy_table(&clib, &mut p, CELL, pin, pc, c.timing_type(), s.constraint()).unwrap();
                let k = compare::constraint_key(&tag, pin, c, s);
                let req: Vec<String> = [k].into_iter().filter(|k| differ(base[k].claimed, other(k))).collect();
                pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} {} {} from -40 C", c.timing_type(), s.constraint()), &p, hot, &base, &req);
            }
        }
        for pin in [r.a.as_str(), r.a_n.as_str(), pc] {
            let mut p = hlib.clone();
            plant::copy_pin_attr(&clib, &mut p, CELL, pin, "capacitance").unwrap();
            let k = format!("{tag}/{pin}/capacitance");
            let req: Vec<String> = [k].into_iter().filter(|k| differ(base[k].claimed, other(k))).collect();
            pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} capacitance from -40 C"), &p, hot, &base, &req);
        }
    }
    pl.finish();
}

#[test]
fn planted_report_copies_are_caught_by_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let (rep, what) = committed_report();
    let mut missed = Vec::new();
    let mut base_off = Vec::new();
    let known = listed();
    let mut caught = 0;
    for m in bench() {
        let base: BTreeMap<String, Pair> = compare::report_pairs(&rep, &what, m).unwrap_or_else(|e| panic!("{e:#}")).into_iter().map(|p| (p.key.clone(), p)).collect();
        for (name, _) in m.chain.named() {
            let key = format!("{}/report/{name}", m.tag());
            if !base[&key].agrees(rel) {
                if known.contains(&key) {
                    println!("not provable (UNMET.md lists the unplanted figure as a miss): {key}");
                    continue;
                }
                base_off.push(key.clone());
            }
            for f in [2.0, 0.5] {
                let mut p = rep.clone();
                plant::scale_report(&mut p, &m.corner, m.temp_c, name, f).unwrap();
                let got = compare::report_pairs(&p, &what, m).unwrap();
                if got.iter().find(|x| x.key == key).unwrap().agrees(rel) {
                    missed.push(format!("{key} x{f}"));
                } else {
                    caught += 1;
                }
            }
        }
    }
    println!("planted report figures: {caught} caught");
    assert!(missed.is_empty(), "planted report figures not caught: {}", missed.join(", "));
    assert!(base_off.is_empty(), "the unplanted report figures already disagree, so these plants prove nothing: {}", base_off.join(", "));
}

#[test]
fn resim_without_a_liberty_file_or_report_is_an_error() {
    let args = |extra: &[&str]| -> Vec<String> { ["sim", "resim", "--corner", "tt", "--temp", "27"].iter().chain(extra).map(|s| s.to_string()).collect() };
    let e = rotary_slice::cli::main(&args(&["--liberty", "/nonexistent/none.lib"])).unwrap_err();
    assert!(format!("{e:#}").contains("/nonexistent/none.lib"), "{e:#}");
    let e = rotary_slice::cli::main(&args(&["--report", "/nonexistent/none.json"])).unwrap_err();
    assert!(format!("{e:#}").contains("/nonexistent/none.json"), "{e:#}");
    let e = rotary_slice::cli::main(&args(&["--kit", "nokit"])).unwrap_err();
    assert!(format!("{e:#}").contains("nokit"), "{e:#}");
}
