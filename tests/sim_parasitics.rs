//! The layout figures of every library logic cell (`cells::library_cells()`,
//! drawn and extracted at tt when missing): the "layout" section of the
//! committed reports/<cell>.json (src/bench/parasitics.rs) against the
//! independent bench (src/indep/layout.rs: the extraction's C cards alone, one
//! ngspice run per cell, and the prBoundary read by KLayout), within spec
//! [tolerance].independent_sim_rel; the committed section against a fresh
//! reading of the current layout; planted copies the bench must catch (a
//! figure x2, the two rails of a pair exchanged, the coupling counted as
//! ground, the ground capacitance reported as the coupling); and the bench
//! itself on a circuit of known capacitances. A missing report or section
//! fails, it is never skipped (`make parasitics CELL=<cell>` writes it).

mod support;
use rotary_slice::bench::parasitics;
use rotary_slice::indep::compare::{disagreement, Pair};
use rotary_slice::indep::layout::{self, LayoutMeasured};
use rotary_slice::indep::run;
use rotary_slice::spec::Spec;
use std::collections::BTreeMap;
use std::sync::OnceLock;
use support::plant;

fn rel() -> f64 {
    Spec::load().unwrap().tolerance.independent_sim_rel
}

/// The bench's figures of every library logic cell (one run each, in turn).
fn bench() -> &'static [LayoutMeasured] {
    static R: OnceLock<Result<Vec<LayoutMeasured>, String>> = OnceLock::new();
    let r = R.get_or_init(|| {
        let f = || -> anyhow::Result<Vec<LayoutMeasured>> {
            let cells = rotary_slice::cells::library_cells()?;
            anyhow::ensure!(!cells.is_empty(), "the library has no logic cell");
            let mut v = Vec::new();
            for c in cells {
                let net = rotary_slice::bench::ensure_pex(&c.name, parasitics::CORNER)?;
                v.push(layout::measure(&c.name, &net)?);
            }
            Ok(v)
        };
        f().map_err(|e| format!("{e:#}"))
    });
    match r {
        Ok(v) => v,
        Err(e) => panic!("the independent layout bench failed: {e}"),
    }
}

fn committed_report(cell: &str) -> (serde_json::Value, String) {
    let path = rotary_slice::paths::report_json(cell);
    assert!(path.is_file(), "{}: no report (make parasitics CELL={cell})", path.display());
    let v = rotary_slice::indep::compare::read_report(&path).unwrap_or_else(|e| panic!("{e:#}"));
    (v, path.display().to_string())
}

fn pairs(rep: &serde_json::Value, what: &str, m: &LayoutMeasured) -> BTreeMap<String, Pair> {
    layout::report_pairs(rep, what, m).unwrap_or_else(|e| panic!("{e:#}")).into_iter().map(|p| (p.key.clone(), p)).collect()
}

fn line(p: &Pair, rel: f64) -> String {
    format!(
        "{}: claimed {:.5}, independent {:.5} ({:.3} %){}",
        p.key,
        p.claimed,
        p.measured,
        100.0 * disagreement(p.claimed, p.measured),
        if layout::agrees(p, rel) { "" } else { "  <-- MISS" }
    )
}

#[test]
fn every_layout_figure_of_every_report_agrees_with_the_independent_bench() {
    let rel = rel();
    let mut misses = Vec::new();
    for m in bench() {
        let (rep, what) = committed_report(&m.cell);
        let p = pairs(&rep, &what, m);
        // the area, ground and total of each rail, the coupling of each pair
        assert_eq!(p.len(), 1 + 2 * m.nets.len() + m.couplings.len(), "{what}: figures compared");
        assert_eq!(m.nets.len(), 2 * m.couplings.len());
        for x in p.values() {
            println!("{}: {}", m.cell, line(x, rel));
            if !layout::agrees(x, rel) {
                misses.push(format!("{}: {}", m.cell, line(x, rel)));
            }
        }
    }
    assert!(misses.is_empty(), "layout figures off the independent bench by more than {} %:\n{}", rel * 100.0, misses.join("\n"));
}

#[test]
fn committed_layout_figures_are_the_current_layout() {
    let spec = Spec::load().unwrap();
    let (r, abs) = (spec.tolerance.committed_liberty_rel, 0.5e-5);
    for m in bench() {
        let fresh = parasitics::measure_cell(&m.cell).unwrap_or_else(|e| panic!("{e:#}"));
        let (rep, what) = committed_report(&m.cell);
        let l = &rep["layout"];
        let near = |c: f64, n: f64, abs: f64| (c - n).abs() <= abs || (c - n).abs() <= r * n.abs();
        let area = l["area_um2"].as_f64().unwrap_or_else(|| panic!("{what}: no layout area_um2 (make parasitics CELL={})", m.cell));
        assert!(near(area, fresh.area_um2, 0.5e-4), "{what}: committed area {area} um2, the layout has {}", fresh.area_um2);
        for n in &fresh.nets {
            let e = l["nets"].as_array().and_then(|a| a.iter().find(|e| e["net"] == n.net.as_str())).unwrap_or_else(|| panic!("{what}: no net {}", n.net));
            for (k, v) in [("c_ground_ff", n.ground_ff), ("c_total_ff", n.total_ff)] {
                let c = e[k].as_f64().unwrap();
                assert!(near(c, v, abs), "{what}: committed {} {k} {c}, the layout has {v} (make parasitics CELL={})", n.net, m.cell);
            }
        }
        for p in &fresh.pairs {
            let e = l["pairs"].as_array().and_then(|a| a.iter().find(|e| e["rail"] == p.rail.as_str())).unwrap_or_else(|| panic!("{what}: no pair {}", p.rail));
            let c = e["coupling_ff"].as_f64().unwrap();
            assert!(near(c, p.coupling_ff, abs), "{what}: committed {}/{} coupling {c}, the layout has {}", p.rail, p.complement, p.coupling_ff);
        }
        let md = std::fs::read_to_string(rotary_slice::paths::report_md(&m.cell)).unwrap();
        assert_eq!(md.matches(parasitics::MD_HEADING).count(), 1, "reports/{}.md: one layout section", m.cell);
        assert!(md.contains(&parasitics::markdown_section(&fresh)), "reports/{}.md: the layout section is not the current one", m.cell);
    }
}

/// Two figures that differ by more than twice the tolerance: a plant that
/// exchanges them must be caught. (Where they do not, the plant changes no
/// figure by more than the tolerance and cannot be told from the truth: e.g.
/// two rails drawn alike, or a coupling far below the ground capacitance. The
/// buffer today tells each plant: its rails' totals differ by 10 to 15 % of
/// the larger, its couplings are about half the ground capacitance.)
fn differ(a: f64, b: f64, rel: f64) -> bool {
    (a - b).abs() > 2.0 * rel * a.abs().max(b.abs()) && (a - b).abs() > 2.0 * layout::FF_RESOLUTION
}

#[test]
fn planted_layout_copies_are_caught_by_the_independent_bench() {
    let rel = rel();
    let mut missed = Vec::new();
    let mut caught: BTreeMap<String, usize> = BTreeMap::new();
    for m in bench() {
        let (rep, what) = committed_report(&m.cell);
        let base = pairs(&rep, &what, m);
        let mut check = |kind: &str, planted: &serde_json::Value, required: &[String]| {
            let got = pairs(planted, &what, m);
            for k in required {
                assert!(layout::agrees(&base[k], rel), "{}: {k} already disagrees unplanted", m.cell);
                if layout::agrees(&got[k], rel) {
                    missed.push(format!("{}: {kind}: {k} not caught", m.cell));
                } else {
                    *caught.entry(kind.to_string()).or_insert(0) += 1;
                }
            }
        };
        // (a) each figure x2 and /2
        for f in [2.0, 0.5] {
            let mut p = rep.clone();
            plant::scale_layout_area(&mut p, f).unwrap();
            check("area scaled", &p, &["layout/area_um2".to_string()]);
            // a figure of zero (two rails with no capacitor between them) is the same scaled
            let nonzero = |k: &String| differ(base[k].measured, f * base[k].measured, rel);
            for net in m.nets.keys() {
                for k in ["c_ground_ff", "c_total_ff"] {
                    let mut p = rep.clone();
                    plant::scale_layout_net(&mut p, net, k, f).unwrap();
                    let req: Vec<String> = [format!("layout/{net}/{k}")].into_iter().filter(nonzero).collect();
                    check("net figure scaled", &p, &req);
                }
            }
            for (a, b, _) in &m.couplings {
                let mut p = rep.clone();
                plant::scale_layout_coupling(&mut p, a, f).unwrap();
                let req: Vec<String> = [format!("layout/{a}-{b}/coupling_ff")].into_iter().filter(nonzero).collect();
                check("coupling scaled", &p, &req);
            }
        }
        for (a, b, c) in &m.couplings {
            // (b) the two rails exchanged: caught wherever their figures differ
            let mut p = rep.clone();
            plant::swap_layout_nets(&mut p, a, b).unwrap();
            let mut req = Vec::new();
            for k in ["c_ground_ff", "c_total_ff"] {
                let (ka, kb) = (format!("layout/{a}/{k}"), format!("layout/{b}/{k}"));
                if differ(base[&ka].measured, base[&kb].measured, rel) {
                    req.extend([ka, kb]);
                }
            }
            println!("{}: {a} and {b} exchanged: {} figures differ by more than {} %", m.cell, req.len(), 2.0 * rel * 100.0);
            check("rails exchanged", &p, &req);
            // (c) the complement rail counted as ground
            let mut p = rep.clone();
            plant::coupling_into_ground(&mut p, a, b).unwrap();
            let req: Vec<String> = [a, b].iter().map(|n| format!("layout/{n}/c_ground_ff")).filter(|k| differ(base[k].measured, base[k].measured + c, rel)).collect();
            check("coupling counted as ground", &p, &req);
            // (d) the ground capacitance reported as the coupling
            let mut p = rep.clone();
            plant::ground_as_coupling(&mut p, a).unwrap();
            let k = format!("layout/{a}-{b}/coupling_ff");
            let req: Vec<String> = [k].into_iter().filter(|_| differ(base[&format!("layout/{a}/c_ground_ff")].measured, *c, rel)).collect();
            check("ground reported as coupling", &p, &req);
        }
    }
    println!("planted figures caught, by kind: {caught:?}");
    assert!(missed.is_empty(), "planted copies not caught:\n{}", missed.join("\n"));
}

/// The bench on a circuit whose capacitances are known: a transistor card
/// (dropped), node 0, the substrate VSUBS, an unnamed n-well node, two nodes
/// whose names differ by case only, a zero card, a continued .subckt header.
#[test]
fn the_bench_finds_known_capacitances_by_simulation() {
    let net = "* known\n.subckt k A A_N X\n+ X_N VGND VPB\n\
        X0 VGND A_N X VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n\
        C0 X X_N 0.4f\nC1 X_N X 0.05f\nC2 X VGND 0.8f\nC3 VSUBS X 0.1f\nC4 X 0 2e-17\nC5 w_1_2# X 0.3f\n\
        C6 x X 1.5f\nC7 X_N VGND 0.6f\nC8 A A_N 0\nC9 A VPB 0.25f\nC10 A_N 0 0.125f\nC11 VPB X 0.07f\n.ends\n";
    let c = layout::cap_circuit(net, "k", "known.spice").unwrap();
    assert_eq!(c.cards.len(), 12);
    let dir = rotary_slice::paths::run_dir("indep", "layout_known").unwrap();
    let p = [("A".to_string(), "A_N".to_string()), ("X".to_string(), "X_N".to_string())];
    let ramped: Vec<usize> = ["A", "A_N", "X", "X_N"].iter().map(|n| c.index(n).unwrap()).collect();
    let r = run::ngspice(&dir, &layout::deck("known", &c, &ramped)).unwrap_or_else(|e| panic!("{e:#}"));
    let (nets, cp) = layout::fold(&r, &c, &ramped, &p, &["VGND".to_string(), "VSUBS".to_string()]).unwrap();
    let want = [
        ("A", 0.0, 0.25),
        ("A_N", 0.125, 0.125),
        ("X", 0.8 + 0.1 + 0.02, 0.4 + 0.05 + 0.8 + 0.1 + 0.02 + 0.3 + 1.5 + 0.07),
        ("X_N", 0.6, 0.45 + 0.6),
    ];
    for (n, g, t) in want {
        let (mg, mt) = nets[n];
        println!("{n}: to ground {mg:.6} fF (want {g}), total {mt:.6} fF (want {t})");
        assert!((mg - g).abs() <= 1e-6 * t && (mt - t).abs() <= 1e-6 * t, "{n}: measured ({mg}, {mt}), want ({g}, {t})");
    }
    assert!(cp[0].2.abs() < 1e-9 && (cp[1].2 - 0.45).abs() < 1e-6, "{cp:?}");
    // the report's own sums of the same netlist agree (the two share no code)
    let (pins, caps) = parasitics::read_caps(net, "k", "known.spice").unwrap();
    let sig = vec![("A".to_string(), "A_N".to_string(), "input"), ("X".to_string(), "X_N".to_string(), "output")];
    let (rn, rp) = parasitics::figures(&pins, &caps, &sig, &parasitics::ground_nodes("VGND"), "known.spice").unwrap();
    for n in &rn {
        let (mg, mt) = nets[&n.net];
        assert!((n.ground_ff - mg).abs() < 1e-6 && (n.total_ff - mt).abs() < 1e-6, "{n:?} against ({mg}, {mt})");
    }
    assert!((rp[1].coupling_ff - cp[1].2).abs() < 1e-6);
}
