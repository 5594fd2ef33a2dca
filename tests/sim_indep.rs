//! The independent bench (src/indep) at every CI point (tt, ss x -40, 27,
//! 125 C) against the committed Liberty files and reports/<cell>.json of every
//! drawn logic cell:
//! - every Liberty entry type of each logic cell the Liberty files hold
//!   (read from the files: delay tables at 0.5, 4, 8, 20 fF, setup and hold of
//!   each input pin, pin capacitances, area, max_capacitance), and every
//!   reported figure of every drawn logic cell (the chain replica: the crest
//!   levels, the swing, the tracking margin, the FO1 energy, pc_to_x) within
//!   spec [tolerance].independent_sim_rel
//!   (5 %), misses judged against UNMET.md cell by cell; the delay entries also
//!   within the single-arc rule (resim_arc_rel or resim_arc_abs_ps);
//! - planted copies caught by the bench: a Liberty table x2 or /2, rise and
//!   fall exchanged, setup and hold exchanged, a 125 C table replaced by the
//!   -40 C one, the best history or load kept for the worst; every report
//!   figure of every cell x2 or /2 (the FO1 energy among them), one cell's
//!   figure off while the others pass (the verdict names that cell alone), a
//!   garbled stimulus file.
//! The energies of docs/energy.md (FO4, the ramp, the kit cells) are
//! tests/sim_energy.rs's.
//! One bench run (every job, two ngspice at a time) serves every test here; it
//! prints the ngspice CPU seconds of each chain replica by cell and point. A
//! missing Liberty file, report or stimulus fails; nothing is skipped.

mod support;
use rotary_slice::indep::compare::{self, Pair};
use rotary_slice::indep::data::{ChainMeasured, Check, Measured, Sense};
use rotary_slice::indep::{self, deck::Roles, liberty, Target};
use rotary_slice::spec::Spec;
use support::plant;
use std::collections::{BTreeMap, BTreeSet};
use std::sync::OnceLock;

/// CPU seconds of this process's finished children (ngspice), from /proc.
fn children_cpu_s() -> Option<f64> {
    let s = std::fs::read_to_string("/proc/self/stat").ok()?;
    let f: Vec<&str> = s.rsplit_once(')')?.1.split_whitespace().collect();
    // after the command: state is field 3; cutime and cstime are fields 16 and 17
    let tick = 100.0;
    Some((f.get(13)?.parse::<f64>().ok()? + f.get(14)?.parse::<f64>().ok()?) / tick)
}

struct Bench {
    liberty: Vec<Measured>,
    chains: Vec<ChainMeasured>,
}

fn committed_lib_at(corner: &str, temp_c: i32) -> liberty::Group {
    let path = rotary_slice::paths::liberty(corner, temp_c);
    assert!(path.is_file(), "{}: no Liberty file at {corner} {temp_c} C (make liberty)", path.display());
    liberty::read(&path).unwrap_or_else(|e| panic!("{e:#}"))
}

/// The drawn logic cells, from the spec and crate::library.
fn logic_cells() -> Vec<String> {
    let spec = Spec::load().unwrap();
    rotary_slice::library::drawn_logic(&spec).into_iter().map(|c| c.name.clone()).collect()
}

/// The logic cells the committed Liberty files hold (each file's own list; they must agree).
fn liberty_cells() -> Vec<String> {
    let spec = Spec::load().unwrap();
    let mut seen: Option<Vec<String>> = None;
    for p in spec.ci_points() {
        let cells = indep::liberty_cells(&committed_lib_at(&p.corner, p.temp_c), &spec);
        if let Some(s) = &seen {
            assert_eq!(s, &cells, "the Liberty file at {} holds other cells than the others", p.tag());
        }
        seen = Some(cells);
    }
    seen.unwrap()
}

fn bench() -> &'static Bench {
    static R: OnceLock<Result<Bench, String>> = OnceLock::new();
    let r = R.get_or_init(|| {
        let f = || -> anyhow::Result<Bench> {
            let spec = Spec::load()?;
            let pts = spec.ci_points();
            let mut lib_targets = Vec::new();
            let mut chain_targets = Vec::new();
            let in_lib = liberty_cells();
            for cell in logic_cells() {
                for p in &pts {
                    let netlist = rotary_slice::bench::ensure_pex(&cell, &p.corner)?;
                    let t = Target { cell: cell.clone(), point: p.clone(), netlist };
                    if in_lib.contains(&cell) {
                        lib_targets.push(t.clone());
                    }
                    chain_targets.push(t);
                }
            }
            for c in &in_lib {
                assert!(logic_cells().contains(c), "the Liberty files hold {c}, which is not a drawn logic cell");
            }
            let before = children_cpu_s();
            let (liberty, chains) = indep::measure_all(&lib_targets, &chain_targets, indep::workers())?;
            if let (Some(a), Some(b)) = (before, children_cpu_s()) {
                println!(
                    "independent bench: {:.0} s of ngspice CPU in all ({} Liberty targets, {} chain replicas)",
                    b - a,
                    lib_targets.len(),
                    chain_targets.len()
                );
            }
            // the replicas' cost by cell and point (ngspice's own rusage)
            println!("chain replica, ngspice CPU s (time points) by cell and point:");
            let mut total = 0.0;
            for cell in logic_cells() {
                let row: Vec<String> = chains
                    .iter()
                    .filter(|c| c.cell == cell)
                    .map(|c| {
                        total += c.cpu_s;
                        format!("{} {:.1} ({:.0})", c.tag(), c.cpu_s, c.time_points)
                    })
                    .collect();
                let sum: f64 = chains.iter().filter(|c| c.cell == cell).map(|c| c.cpu_s).sum();
                println!("  {cell}: {} | {sum:.1} s", row.join(", "));
            }
            println!("  all chain replicas: {total:.1} s");
            Ok(Bench { liberty, chains })
        };
        f().map_err(|e| format!("{e:#}"))
    });
    match r {
        Ok(v) => v,
        Err(e) => panic!("the independent bench failed: {e}"),
    }
}

fn roles(cell: &str) -> Roles {
    indep::roles(&Spec::load().unwrap(), cell).unwrap_or_else(|e| panic!("{e:#}"))
}

fn committed_lib(m: &Measured) -> liberty::Group {
    committed_lib_at(&m.corner, m.temp_c)
}

fn committed_report(cell: &str) -> (serde_json::Value, String) {
    let path = rotary_slice::paths::report_json(cell);
    assert!(path.is_file(), "{}: no report (make report CELL={cell})", path.display());
    (compare::read_report(&path).unwrap_or_else(|e| panic!("{e:#}")), path.display().to_string())
}

fn pairs(lib: &liberty::Group, m: &Measured) -> BTreeMap<String, Pair> {
    compare::liberty_pairs(lib, &m.cell, &roles(&m.cell), m).unwrap_or_else(|e| panic!("{e:#}")).into_iter().map(|p| (p.key.clone(), p)).collect()
}

fn report_pairs(rep: &serde_json::Value, what: &str, c: &ChainMeasured) -> BTreeMap<String, Pair> {
    compare::report_pairs(rep, what, c).unwrap_or_else(|e| panic!("{e:#}")).into_iter().map(|p| (p.key.clone(), p)).collect()
}

#[test]
fn every_liberty_entry_and_reported_figure_agrees_with_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let (arc_rel, arc_abs) = (spec.tolerance.resim_arc_rel, spec.tolerance.resim_arc_abs_ps * 1e-3);
    let mut by_cell: BTreeMap<String, Vec<Pair>> = BTreeMap::new();
    let mut arc_misses = Vec::new();
    for m in &bench().liberty {
        for l in indep::describe(m) {
            println!("{l}");
        }
        let p = compare::liberty_pairs(&committed_lib(m), &m.cell, &roles(&m.cell), m).unwrap_or_else(|e| panic!("{e:#}"));
        // every entry type: 4 tables x 2 outputs x 7 loads (every index point), 8 constraints, 3 capacitances, area, 2 max_capacitance
        assert_eq!(p.len(), 56 + 8 + 3 + 1 + 2, "{} {}: Liberty entries compared", m.cell, m.tag());
        for x in &p {
            println!("{} {}", m.cell, x.line(rel));
            if compare::is_arc(x) && !compare::arc_agrees(x.claimed, x.measured, arc_rel, arc_abs) {
                arc_misses.push(format!("{} {}", m.cell, x.line(arc_rel)));
            }
        }
        by_cell.entry(m.cell.clone()).or_default().extend(p);
    }
    for cell in logic_cells() {
        let (rep, what) = committed_report(&cell);
        let runs: Vec<&ChainMeasured> = bench().chains.iter().filter(|c| c.cell == cell).collect();
        assert_eq!(runs.iter().map(|c| c.tag()).collect::<BTreeSet<_>>().len(), spec.ci_points().len(), "{cell}: every CI point");
        for c in runs {
            println!("{}", indep::describe_chain(c));
            let p = compare::report_pairs(&rep, &what, c).unwrap_or_else(|e| panic!("{e:#}"));
            // the chain's 6 figures
            assert_eq!(p.len(), 6, "{cell} {}: report figures compared", c.tag());
            for x in &p {
                println!("{cell} {}", x.line(rel));
            }
            by_cell.entry(cell.clone()).or_default().extend(p);
        }
    }
    let all: Vec<&Pair> = by_cell.values().flatten().collect();
    let worst = all.iter().map(|p| compare::disagreement(p.claimed, p.measured)).fold(0.0, f64::max);
    println!("{} figures of {} cells compared; the largest disagreement is {:.3} %", all.len(), by_cell.len(), worst * 100.0);
    assert!(arc_misses.is_empty(), "delay entries off by more than {} % and {} ps: {}", arc_rel * 100.0, arc_abs * 1e3, arc_misses.join("; "));
    match compare::verdicts(&by_cell, rel) {
        Ok(lines) => lines.iter().for_each(|l| println!("{l}")),
        Err(e) => panic!("{e:#}"),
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

/// The points UNMET.md lists for a cell's comparison: known misses, where a
/// plant proves nothing (the unplanted entry already disagrees).
fn listed(cell: &str) -> BTreeSet<String> {
    let id = compare::figure_id(cell);
    rotary_slice::unmet::rows().unwrap().into_iter().filter(|r| r.id == id).flat_map(|r| r.listed.into_keys()).collect()
}

struct Plants {
    rel: f64,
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
        Plants { rel, missed: Vec::new(), base_off: BTreeSet::new(), skipped: BTreeSet::new(), caught: BTreeMap::new() }
    }
    /// Checks that each required key is flagged in `planted`.
    fn check(&mut self, kind: &'static str, what: &str, planted: &liberty::Group, m: &Measured, base: &BTreeMap<String, Pair>, required: &[String]) {
        let f = flagged(planted, m, self.rel);
        let known = listed(&m.cell);
        for k in required {
            if !base[k].agrees(self.rel) {
                if known.contains(k) {
                    self.skipped.insert(format!("{} {k}", m.cell));
                    continue;
                }
                self.base_off.insert(format!("{} {k}", m.cell));
            }
            if f.contains(k) {
                *self.caught.entry(kind).or_default() += 1;
            } else {
                self.missed.push(format!("{} {what}: {k}", m.cell));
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
    let mut pl = Plants::new(spec.tolerance.independent_sim_rel);
    assert!(!bench().liberty.is_empty(), "the Liberty files hold no logic cell: nothing to plant");
    for m in &bench().liberty {
        let cell = m.cell.as_str();
        let r = roles(cell);
        let pc = r.pc.as_str();
        let tag = m.tag();
        let lib = committed_lib(m);
        let base = pairs(&lib, m);
        let loads: Vec<f64> = m.delays.loads.iter().map(|l| l.load_ff).collect();
        let outs = [r.x.as_str(), r.x_n.as_str()];
        let ins = [r.a.as_str(), r.a_n.as_str()];
        // (a) each entry x2 and /2 (the /2 of a delay table is spec [[fault]]
        // liberty_delay_halved)
        for f in [2.0, 0.5] {
            for pin in outs {
                for (tt, kind) in TABLES {
                    let mut p = lib.clone();
                    plant::scale_table(&mut p, cell, pin, pc, tt, kind, f).unwrap();
                    let req: Vec<String> = loads.iter().map(|l| table_key(&tag, pin, kind, *l)).collect();
                    pl.check("x2 and /2", &format!("{pin} {kind} x{f}"), &p, m, &base, &req);
                }
                let mut p = lib.clone();
                plant::scale_pin_attr(&mut p, cell, pin, "max_capacitance", f).unwrap();
                pl.check("x2 and /2", &format!("{pin} max_capacitance x{f}"), &p, m, &base, &[format!("{tag}/{pin}/max_capacitance")]);
            }
            for pin in ins {
                for (c, s) in CHECKS {
                    let mut p = lib.clone();
                    plant::scale_table(&mut p, cell, pin, pc, c.timing_type(), s.constraint(), f).unwrap();
                    pl.check("x2 and /2", &format!("{pin} {} {} x{f}", c.timing_type(), s.constraint()), &p, m, &base, &[compare::constraint_key(&tag, pin, c, s)]);
                }
            }
            for pin in [r.a.as_str(), r.a_n.as_str(), pc] {
                let mut p = lib.clone();
                plant::scale_pin_attr(&mut p, cell, pin, "capacitance", f).unwrap();
                pl.check("x2 and /2", &format!("{pin} capacitance x{f}"), &p, m, &base, &[format!("{tag}/{pin}/capacitance")]);
            }
            let mut p = lib.clone();
            plant::scale_cell_attr(&mut p, cell, "area", f).unwrap();
            pl.check("x2 and /2", &format!("area x{f}"), &p, m, &base, &[format!("{tag}/area")]);
        }
        // (b) rise and fall exchanged, caught wherever they differ by more than 10 %
        for pin in outs {
            for (a, b) in [(TABLES[0], TABLES[2]), (TABLES[1], TABLES[3])] {
                let mut p = lib.clone();
                plant::swap_tables(&mut p, cell, pin, pc, a, b).unwrap();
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
                plant::swap_tables(&mut p, cell, pin, pc, (c.timing_type(), "rise_constraint"), (c.timing_type(), "fall_constraint")).unwrap();
                let (kr, kf) = (compare::constraint_key(&tag, pin, c, Sense::Rise), compare::constraint_key(&tag, pin, c, Sense::Fall));
                let (vr, vf) = (base[&kr].claimed, base[&kf].claimed);
                let req: Vec<String> = [(kr.clone(), vr, vf), (kf.clone(), vf, vr)].into_iter().filter(|(_, o, t)| differ(*o, *t)).map(|x| x.0).collect();
                pl.check("rise and fall exchanged", &format!("{pin} {} rise <-> fall", c.timing_type()), &p, m, &base, &req);
            }
            // (c) setup and hold exchanged
            let mut p = lib.clone();
            plant::swap_timing_types(&mut p, cell, pin, pc, "setup_rising", "hold_rising").unwrap();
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
                    plant::set_value(&mut p, cell, pin, pc, tt, kind, Some(at.load_ff), b).unwrap();
                    pl.check("best for worst", &format!("{pin} {kind} at {} fF: best history", at.load_ff), &p, m, &base, &[table_key(&tag, pin, kind, at.load_ff)]);
                }
            }
        }
        for c in &m.constraints {
            let least = c.per_load_ns.iter().copied().fold(f64::INFINITY, f64::min);
            if differ(c.ns, least) {
                let pin = if c.pin == "A" { r.a.as_str() } else { r.a_n.as_str() };
                let mut p = lib.clone();
                plant::set_value(&mut p, cell, pin, pc, c.check.timing_type(), c.sense.constraint(), None, least).unwrap();
                pl.check("best for worst", &format!("{pin} {} {}: the smaller load", c.check.timing_type(), c.sense.constraint()), &p, m, &base, &[compare::constraint_key(&tag, pin, c.check, c.sense)]);
            }
        }
        let d = &m.delays;
        for (pin, most, least) in [(r.a.as_str(), d.cap_a_ff, d.cap_a_least_ff), (r.a_n.as_str(), d.cap_a_n_ff, d.cap_a_n_least_ff), (pc, d.cap_pc_ff, d.cap_pc_least_ff)] {
            if differ(most, least) {
                let mut p = lib.clone();
                plant::set_pin_attr(&mut p, cell, pin, "capacitance", least).unwrap();
                pl.check("best for worst", &format!("{pin} capacitance: the smallest cycle"), &p, m, &base, &[format!("{tag}/{pin}/capacitance")]);
            }
        }
    }
    // (d) a 125 C table replaced by the -40 C one
    // spec [[fault]] liberty_125c_from_n40c, in every characterized cell at each CI corner
    for (cell, corner) in liberty_cells().iter().flat_map(|c| spec.corners.ci.iter().map(move |k| (c.as_str(), k))) {
        let r = roles(cell);
        let pc = r.pc.as_str();
        let find = |t: i32| bench().liberty.iter().find(|m| m.cell == cell && &m.corner == corner && m.temp_c == t).unwrap_or_else(|| panic!("no {cell} at {corner} {t} C"));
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
                plant::copy_table(&clib, &mut p, cell, pin, pc, tt, kind).unwrap();
                let req: Vec<String> = hot.delays.loads.iter().map(|l| table_key(&tag, pin, kind, l.load_ff)).filter(|k| differ(base[k].claimed, other(k))).collect();
                pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} {kind} from -40 C"), &p, hot, &base, &req);
            }
            let mut p = hlib.clone();
            plant::copy_pin_attr(&clib, &mut p, cell, pin, "max_capacitance").unwrap();
            let k = format!("{tag}/{pin}/max_capacitance");
            let req: Vec<String> = [k].into_iter().filter(|k| differ(base[k].claimed, other(k))).collect();
            pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} max_capacitance from -40 C"), &p, hot, &base, &req);
        }
        for pin in [r.a.as_str(), r.a_n.as_str()] {
            for (c, s) in CHECKS {
                let mut p = hlib.clone();
                plant::copy_table(&clib, &mut p, cell, pin, pc, c.timing_type(), s.constraint()).unwrap();
                let k = compare::constraint_key(&tag, pin, c, s);
                let req: Vec<String> = [k].into_iter().filter(|k| differ(base[k].claimed, other(k))).collect();
                pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} {} {} from -40 C", c.timing_type(), s.constraint()), &p, hot, &base, &req);
            }
        }
        for pin in [r.a.as_str(), r.a_n.as_str(), pc] {
            let mut p = hlib.clone();
            plant::copy_pin_attr(&clib, &mut p, cell, pin, "capacitance").unwrap();
            let k = format!("{tag}/{pin}/capacitance");
            let req: Vec<String> = [k].into_iter().filter(|k| differ(base[k].claimed, other(k))).collect();
            pl.check("125 C from -40 C", &format!("{corner} 125 C {pin} capacitance from -40 C"), &p, hot, &base, &req);
        }
    }
    pl.finish();
}


/// Whether a planted report is caught for `key`: its pair disagrees, or the
/// comparison refuses the report (an error is a catch, never a skip).
fn caught(planted: &serde_json::Value, what: &str, c: &ChainMeasured, key: &str, rel: f64) -> bool {
    match compare::report_pairs(planted, what, c) {
        Err(_) => true,
        Ok(p) => p.iter().find(|x| x.key == key).is_some_and(|x| !x.agrees(rel)),
    }
}

#[test]
fn planted_report_copies_are_caught_by_the_independent_bench() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let mut missed = Vec::new();
    let mut base_off = Vec::new();
    let mut caught_n: BTreeMap<&str, usize> = BTreeMap::new();
    for c in &bench().chains {
        let (rep, what) = committed_report(&c.cell);
        let known = listed(&c.cell);
        let base = report_pairs(&rep, &what, c);
        let tag = c.tag();
        let key = |name: &str| format!("{tag}/report/{name}");
        let mut provable = |k: &str| -> bool {
            if base[k].agrees(rel) {
                return true;
            }
            if known.contains(k) {
                println!("not provable (UNMET.md lists the unplanted figure as a miss): {} {k}", c.cell);
            } else {
                base_off.push(format!("{} {k}", c.cell));
            }
            false
        };
        // every figure of every cell x2 and /2 (the FO1 energy among them)
        for (name, _) in c.figures.named() {
            if !provable(&key(name)) {
                continue;
            }
            for f in [2.0, 0.5] {
                let mut p = rep.clone();
                plant::scale_report(&mut p, &c.corner, c.temp_c, name, f).unwrap();
                if caught(&p, &what, c, &key(name), rel) {
                    *caught_n.entry("x2 and /2").or_default() += 1;
                } else {
                    missed.push(format!("{} {} x{f}", c.cell, key(name)));
                }
            }
        }
    }
    for (k, n) in &caught_n {
        println!("planted report {k}: {n} caught");
    }
    assert!(missed.is_empty(), "planted report figures not caught: {}", missed.join(", "));
    assert!(base_off.is_empty(), "the unplanted report figures already disagree, so these plants prove nothing: {}", base_off.join(", "));
}

#[test]
fn one_cell_off_while_the_others_pass_is_named_alone() {
    let spec = Spec::load().unwrap();
    let rel = spec.tolerance.independent_sim_rel;
    let cp = spec.comparison_point();
    let cells = logic_cells();
    assert!(cells.len() > 1, "one drawn logic cell: nothing to tell apart");
    // each cell in turn off (its FO1 energy 20 % high at the comparison point), the rest as committed
    for off in &cells {
        let mut by_cell: BTreeMap<String, Vec<Pair>> = BTreeMap::new();
        for c in &bench().chains {
            let (mut rep, what) = committed_report(&c.cell);
            if &c.cell == off && c.corner == cp.corner && c.temp_c == cp.temp_c {
                plant::scale_report(&mut rep, &c.corner, c.temp_c, "energy_fo1_fj_per_cycle", 1.2).unwrap();
            }
            by_cell.entry(c.cell.clone()).or_default().extend(compare::report_pairs(&rep, &what, c).unwrap_or_else(|e| panic!("{e:#}")));
        }
        let e = format!("{:#}", compare::verdicts(&by_cell, rel).expect_err(&format!("{off}'s FO1 energy 20 % off passed")));
        assert!(e.contains(&compare::figure_id(off)) && e.contains("energy_fo1_fj_per_cycle"), "{off}: {e}");
        for other in cells.iter().filter(|c| *c != off) {
            assert!(!e.contains(other.as_str()), "{off} off, but the verdict names {other} too: {e}");
        }
        println!("{off} off: {}", e.lines().next().unwrap_or(""));
    }
}

#[test]
fn a_garbled_or_missing_stimulus_file_stops_the_replica_naming_the_file_and_line() {
    let spec = Spec::load().unwrap();
    let pt = spec.comparison_point();
    for cell in logic_cells() {
        let committed = std::fs::read_to_string(indep::stimulus::file(&cell)).unwrap_or_else(|e| panic!("{cell}: {e}"));
        let dir = rotary_slice::paths::run_dir("indep", &format!("planted/{cell}")).unwrap();
        let planted = dir.join(format!("{}_chain.txt", support::bug::name("stimulus_garbled", &cell)));
        // the third stage line: its first bit a 2
        let text = support::bug::marked(support::bug::Syntax::Hash, "the third stage line's first bit a 2", "tests/sim_indep.rs", &plant::garble_stimulus(&committed, 2).unwrap());
        std::fs::write(&planted, &text).unwrap();
        let line = text.lines().position(|l| l.starts_with("stage") && l.contains(" 2")).unwrap() + 1;
        let net = rotary_slice::bench::ensure_pex(&cell, &pt.corner).unwrap();
        let e = format!("{:#}", indep::chain_plan(&pt, &cell, &net, &planted, &spec, &dir, indep::CHAIN_MAX_STEP_S, indep::CHAIN_RELTOL).unwrap_err());
        assert!(e.contains(&planted.display().to_string()) && e.contains(&format!("line {line}")), "{cell}: {e}");
        let missing = dir.join("none_chain.txt");
        let e = format!("{:#}", indep::chain_plan(&pt, &cell, &net, &missing, &spec, &dir, indep::CHAIN_MAX_STEP_S, indep::CHAIN_RELTOL).unwrap_err());
        assert!(e.contains(&missing.display().to_string()), "{cell}: {e}");
    }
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
    // every drawn logic cell, the ones the Liberty files do not hold too
    for cell in logic_cells() {
        let e = rotary_slice::cli::main(&args(&["--cell", &cell, "--report", "/nonexistent/none.json"])).unwrap_err();
        assert!(format!("{e:#}").contains("/nonexistent/none.json"), "{cell}: {e:#}");
    }
}
