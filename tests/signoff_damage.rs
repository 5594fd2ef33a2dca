//! Planted faults: damaged copies written by the lead's generator
//! (`rotary build damage` -> build/damage/<kind>/<structure>.gds) must each be
//! caught by the named sign-off gate, in every library cell the kind applies
//! to, while the undamaged structures pass the same gates (else a catch would
//! prove nothing). The kinds are listed in src/cells/damage.rs.
//!
//! Cost: per cell, the undamaged `_taps` through both DRC tools and LVS once;
//! each spacing kind through both DRC tools; each LVS kind through netgen on
//! the `_taps` structure and the lone cell. At most two tools at a time (the
//! flow wrappers' limit in this process).

#[path = "signoff_common.rs"]
mod common;
use common::*;
use rotary_slice::cells::{self, damage, template as tp};
use rotary_slice::flow::{klayout, magic, netgen};
use rotary_slice::place::solve::Backend;
use std::sync::OnceLock;

/// The library's logic cells (cells::DRAWN), in build order.
fn cells() -> Vec<String> {
    cells::library_cells().unwrap().into_iter().map(|s| s.name).collect()
}

fn taps(cell: &str) -> String {
    format!("{cell}_taps")
}

/// The undamaged structures pass every gate that a kind is caught by: for
/// each cell, its `_taps` is clean in Magic and KLayout and matches its hand
/// schematic, and so does the lone cell. Run once per test binary.
fn undamaged_pass() {
    static DONE: OnceLock<Vec<String>> = OnceLock::new();
    let misses = DONE.get_or_init(|| {
        let mut jobs = Vec::new();
        for c in cells() {
            for gate in ["magic", "klayout", "lvs-taps", "lvs-cell"] {
                jobs.push((c.clone(), gate));
            }
        }
        let r = two_at_a_time(jobs, |(c, gate)| {
            let t = taps(c);
            let dir = run(&format!("damage-good-{c}-{gate}"));
            let sch = rotary_slice::paths::schematic(c);
            match *gate {
                "magic" => {
                    let r = magic::drc(&kit(), &cell_gds(&t), &t, &dir).unwrap();
                    (!r.is_clean()).then(|| format!("undamaged {t} not clean in Magic:\n{}", r.summary()))
                }
                "klayout" => {
                    let r = klayout::drc(&kit(), &cell_gds(&t), &t, &dir).unwrap();
                    (!r.is_clean()).then(|| format!("undamaged {t} not clean in KLayout:\n{}", r.summary()))
                }
                "lvs-taps" => {
                    let r = netgen::lvs_gds(&kit(), &cell_gds(&t), &t, &sch, &dir).unwrap();
                    (!r.is_match()).then(|| format!("undamaged {t} does not match:\n{}", r.summary()))
                }
                _ => {
                    let r = netgen::lvs_gds(&kit(), &cell_gds(c), c, &sch, &dir).unwrap();
                    (!r.is_match()).then(|| format!("undamaged {c} does not match:\n{}", r.summary()))
                }
            }
        });
        r.into_iter().flatten().collect()
    });
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// Which kinds go into which cell: every kind into every cell, but the
/// series-stack kinds only into cells with a series stack (AND2's X_N stack,
/// OR2's X stack; the buffer has none). The generator writes exactly these.
#[test]
fn every_kind_is_planted_in_every_cell_it_applies_to() {
    let dir = run("damage-kinds");
    let b = cells::build_library(tp::PITCH_TRACKS, Backend::Z3, &dir.join("build"), false).unwrap();
    let stack = |c: &str| {
        let (_, p, ..) = b.placements.iter().find(|x| x.0 == c).unwrap();
        damage::series_stacks(p).into_iter().map(|s| p.nets[s.inner].clone()).collect::<Vec<_>>()
    };
    assert_eq!(stack("rs_ecrl_buf_1"), Vec::<String>::new());
    assert_eq!(stack("rs_ecrl_and2_1"), ["xn_stack_ab"]);
    assert_eq!(stack("rs_ecrl_or2_1"), ["x_stack_ab"]);
    assert_eq!(stack("rs_ecrl_xor2_1"), Vec::<String>::new());
    assert_eq!(stack("rs_ecrl_fa_1"), ["c_ab", "c_abn"]);
    let mut want = Vec::new();
    for kind in damage::KINDS {
        for c in cells() {
            if !["stack_gates_exchanged", "series_node_cut"].contains(kind) || !stack(&c).is_empty() {
                want.push(format!("{kind} {c}"));
                want.push(format!("{kind} {}", taps(&c)));
            }
        }
    }
    let got: Vec<String> = damage::damaged(&b, &dir.join("damage")).unwrap().iter().map(|d| format!("{} {}", d.kind, d.top)).collect();
    assert_eq!(got, want);
}

/// A spacing cut below the rule, in each cell: both DRC tools report the
/// spacing rule on the damaged `_taps`, and no other rule (the cut is that
/// rule and nothing else).
fn spacing_caught_by_both(kind: &str, magic_rule: &str, klayout_rule: &str) {
    undamaged_pass();
    let jobs: Vec<(String, &str)> = cells().into_iter().flat_map(|c| [(c.clone(), "magic"), (c, "klayout")]).collect();
    let misses: Vec<String> = two_at_a_time(jobs, |(c, tool)| {
        let t = taps(c);
        let bad = damage_gds(kind, &t);
        let dir = run(&format!("damage-{kind}-{c}-{tool}"));
        let (r, rule) = if *tool == "magic" {
            (magic::drc(&kit(), &bad, &t, &dir).unwrap(), magic_rule)
        } else {
            (klayout::drc(&kit(), &bad, &t, &dir).unwrap(), klayout_rule)
        };
        let others: Vec<&String> = r.rules.iter().filter(|(why, n)| **n > 0 && !magic::rule_mentions(why, rule)).map(|(w, _)| w).collect();
        (!r.has_rule(rule) || !others.is_empty()).then(|| format!("{tool} on {kind} in {t}: wants {rule} alone\n{}", r.summary()))
    })
    .into_iter()
    .flatten()
    .collect();
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn met1_spacing_cut_is_caught_by_magic_and_klayout() {
    spacing_caught_by_both("met1_spacing", "met1.2", "m1.2");
}

#[test]
fn poly_spacing_cut_is_caught_by_magic_and_klayout() {
    spacing_caught_by_both("poly_spacing", "poly.2", "poly.2");
}

/// An LVS fault: in each cell given, the damaged `_taps` structure and the
/// damaged lone cell fail LVS against the hand schematic. Returns the
/// reports (structure, lone cell) per cell.
fn lvs_catches(kind: &str, in_cells: &[String]) -> Vec<(String, netgen::GdsLvs, netgen::GdsLvs)> {
    undamaged_pass();
    let jobs: Vec<(String, String)> = in_cells.iter().flat_map(|c| [(c.clone(), taps(c)), (c.clone(), c.clone())]).collect();
    let reports = two_at_a_time(jobs, |(c, top)| {
        let sch = rotary_slice::paths::schematic(c);
        let bad = damage_gds(kind, top);
        netgen::lvs_gds(&kit(), &bad, top, &sch, &run(&format!("damage-{kind}-lvs-{top}"))).unwrap()
    });
    let mut out = Vec::new();
    let mut it = reports.into_iter();
    for c in in_cells {
        let (t, lone) = (it.next().unwrap(), it.next().unwrap());
        assert!(!t.is_match(), "LVS missed {kind} in {}:\n{}", taps(c), t.summary());
        assert!(!lone.is_match(), "LVS missed {kind} in {c}:\n{}", lone.summary());
        out.push((c.clone(), t, lone));
    }
    out
}

#[test]
fn only_contact_of_a_pfet_gate_removed_is_caught_by_lvs() {
    lvs_catches("contact_removed", &cells());
}

#[test]
fn inputs_swapped_are_caught_by_lvs() {
    lvs_catches("inputs_swapped", &cells());
}

#[test]
fn cross_coupled_gate_link_cut_is_caught_by_lvs() {
    lvs_catches("gate_link_cut", &cells());
}

/// The cells that `kind` applies to (damage::applies: a series stack of two
/// devices; the buffer and the XOR2 have none, the XOR2's lower nodes join
/// three devices), posed as the library poses them.
fn stacked(kind: &str) -> Vec<String> {
    let out: Vec<String> = cells::library_cells()
        .unwrap()
        .into_iter()
        .filter(|spec| {
            let sub = rotary_slice::spice::read_cell(&rotary_slice::paths::schematic(&spec.name), &spec.name).unwrap();
            damage::applies(kind, &cells::pose(spec, &sub, tp::PITCH_TRACKS).unwrap())
        })
        .map(|spec| spec.name)
        .collect();
    assert_eq!(out, ["rs_ecrl_and2_1", "rs_ecrl_or2_1", "rs_ecrl_fa_1"], "{kind}");
    out
}

/// A and B exchanged on AND2's series stack (A_N and B_N on OR2's): the cell
/// drawn from its schematic with the two gates exchanged is a clean drawing
/// (both DRC tools) of the wrong circuit. netgen does not take series
/// devices as permutable: the two netlists are the same graph with the pins A
/// and B exchanged (same device and net counts), and it fails on the pins.
#[test]
fn stack_gates_exchanged_are_caught_by_lvs_only() {
    for (c, t, lone) in lvs_catches("stack_gates_exchanged", &stacked("stack_gates_exchanged")) {
        for r in [&t, &lone] {
            let n = &r.report;
            assert_eq!((n.layout_devices, n.layout_nets), (n.schematic_devices, n.schematic_nets), "{c}: {}", r.summary());
            assert!(!n.pins_equivalent || n.unmatched_pin_rows > 0, "{c}: not caught on the pins:\n{}", r.summary());
        }
    }
    let jobs: Vec<(String, &str)> = stacked("stack_gates_exchanged").into_iter().flat_map(|c| [(c.clone(), "magic"), (c, "klayout")]).collect();
    let misses: Vec<String> = two_at_a_time(jobs, |(c, tool)| {
        let t = taps(c);
        let gds = damage_gds("stack_gates_exchanged", &t);
        let dir = run(&format!("damage-stack-drc-{c}-{tool}"));
        let r = if *tool == "magic" { magic::drc(&kit(), &gds, &t, &dir).unwrap() } else { klayout::drc(&kit(), &gds, &t, &dir).unwrap() };
        (!r.is_clean()).then(|| format!("{t} with its stack's gates exchanged is not clean:\n{}", r.summary()))
    })
    .into_iter()
    .flatten()
    .collect();
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// The series node opened (its diffusion cut: it has no contact to remove):
/// LVS fails, with one net more in the layout (the node in two pieces).
#[test]
fn series_node_cut_is_caught_by_lvs() {
    for (c, t, lone) in lvs_catches("series_node_cut", &stacked("series_node_cut")) {
        for r in [&t, &lone] {
            assert!(r.report.layout_nets > r.report.schematic_nets, "{c}: the open adds no net:\n{}", r.summary());
        }
    }
}
