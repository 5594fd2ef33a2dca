//! Planted layout faults (tests/support/faults.rs): copies of every drawn
//! cell and of its `_taps` structure, each with one fault, must each be caught
//! by the sign-off gate that spec [[fault]] names, in every cell the kind
//! applies to. The controls, copies with the test-bug marks and no fault,
//! pass the same gates (else a catch would prove nothing, or prove that the
//! marks fail a gate).
//!
//! Cost: per cell, the marked `_taps` through both DRC tools and LVS, and the
//! marked lone cell through LVS; each spacing kind through both DRC tools; each
//! LVS kind through netgen on the `_taps` structure and the lone cell. At most
//! two tools at a time (the flow wrappers' limit in this process); KLayout's
//! DRC of the copies of one kind in one batch run (klayout::drc_batch).

#[path = "signoff_common.rs"]
mod common;
mod support;
use common::*;
use rotary_slice::cells;
use rotary_slice::flow::{magic, netgen};
use std::path::PathBuf;
use std::sync::OnceLock;
use support::faults::{self, MARKED, TAP_KINDS};

/// Every kind this binary plants, the control first.
const KINDS: &[&str] =
    &[MARKED, "met1_spacing", "poly_spacing", "contact_removed", "rails_exchanged", "gate_link_cut", "stack_gates_exchanged", "series_node_cut"];

/// The library's logic cells, in build order.
fn cells() -> Vec<String> {
    cells::library_cells().unwrap().into_iter().map(|s| s.name).collect()
}

fn tap() -> String {
    rotary_slice::library::tap(&rotary_slice::spec::Spec::load().unwrap()).unwrap().name.clone()
}

fn taps(cell: &str) -> String {
    format!("{cell}_taps")
}

/// The planted copy of `kind` in `structure`: (GDS, top cell).
fn planted(kind: &str, structure: &str) -> (PathBuf, String) {
    faults::planted_file(KINDS, kind, structure)
}

/// The structures a DRC check runs on: each logic cell's `_taps`, and the
/// tap alone.
fn drc_structures(kind: &str) -> Vec<String> {
    let mut v: Vec<String> = cells().iter().map(|c| taps(c)).collect();
    if kind == MARKED || TAP_KINDS.contains(&kind) {
        v.push(tap());
    }
    v
}

/// The schematic a structure is compared with: its cell's.
fn schematic_of(structure: &str) -> PathBuf {
    rotary_slice::paths::schematic(structure.strip_suffix("_taps").unwrap_or(structure))
}

/// The controls pass every gate that a kind is caught by: each marked
/// `_taps` (and the marked tap) is clean in Magic and KLayout, and each marked
/// structure and lone cell matches its hand schematic. Run once per binary.
fn marked_copies_pass() {
    static DONE: OnceLock<Vec<String>> = OnceLock::new();
    let misses = DONE.get_or_init(|| {
        // KLayout on every marked structure in one batch run, the first job
        let mut jobs = vec![(String::new(), "klayout")];
        for s in drc_structures(MARKED) {
            jobs.push((s.clone(), "magic"));
            jobs.push((s, "lvs"));
        }
        for c in cells() {
            jobs.push((c, "lvs"));
        }
        let r = two_at_a_time(jobs, |(s, gate)| {
            match *gate {
                "klayout" => {
                    let list: Vec<(PathBuf, String)> = drc_structures(MARKED).iter().map(|s| planted(MARKED, s)).collect();
                    let bad: Vec<String> = klayout_batch("damage-marked-klayout-batch", &list)
                        .iter()
                        .filter(|r| !r.is_clean())
                        .map(|r| format!("marked {} not clean in KLayout:\n{}", r.top, r.summary()))
                        .collect();
                    (!bad.is_empty()).then(|| bad.join("\n"))
                }
                "magic" => {
                    let (gds, top) = planted(MARKED, s);
                    let r = magic::drc(&kit(), &gds, &top, &run(&format!("damage-marked-{s}-magic"))).unwrap();
                    (!r.is_clean()).then(|| format!("marked {top} not clean in Magic:\n{}", r.summary()))
                }
                _ => {
                    let (gds, top) = planted(MARKED, s);
                    let dir = run(&format!("damage-marked-{s}-{gate}"));
                    let r = netgen::lvs_gds(&kit(), &gds, &top, &schematic_of(s), &dir).unwrap();
                    (!r.is_match()).then(|| format!("marked {top} does not match:\n{}", r.summary()))
                }
            }
        });
        r.into_iter().flatten().collect()
    });
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// Which kinds go into which cell: every kind into every logic cell, but the
/// series-stack kinds only into cells with a series stack (AND2's X_N stack,
/// OR2's X stack, the adder's carry stacks; the buffer has none, and each
/// lower node of XOR2's shared tree joins three devices); the tap takes the
/// met1 spacing cut and the contact removed. Every copy is marked.
#[test]
fn every_kind_is_planted_in_every_cell_it_applies_to() {
    let stack = |c: &str| {
        let spec = cells::cell_spec(c).unwrap();
        let sub = rotary_slice::spice::read_cell(&rotary_slice::paths::schematic(c), c).unwrap();
        let p = cells::pose(&spec, &sub, cells::template::PITCH_TRACKS).unwrap();
        faults::series_stacks(&p).into_iter().map(|s| p.nets[s.inner].clone()).collect::<Vec<_>>()
    };
    assert_eq!(stack("rs_ecrl_buf_1"), Vec::<String>::new());
    assert_eq!(stack("rs_ecrl_and2_1"), ["xn_stack_ab"]);
    assert_eq!(stack("rs_ecrl_or2_1"), ["x_stack_ab"]);
    assert_eq!(stack("rs_ecrl_xor2_1"), Vec::<String>::new());
    assert_eq!(stack("rs_ecrl_fa_1"), ["c_ab", "c_abn"]);
    let mut want = Vec::new();
    for kind in KINDS {
        for c in cells() {
            if !["stack_gates_exchanged", "series_node_cut"].contains(kind) || !stack(&c).is_empty() {
                want.push(format!("{kind} {c}"));
                want.push(format!("{kind} {}", taps(&c)));
            }
        }
        if *kind == MARKED || TAP_KINDS.contains(kind) {
            want.push(format!("{kind} {}", tap()));
        }
    }
    let got: Vec<String> = faults::planted_gds(KINDS).keys().map(|(k, s)| format!("{k} {s}")).collect();
    let (mut got_sorted, mut want_sorted) = (got.clone(), want.clone());
    got_sorted.sort();
    want_sorted.sort();
    assert_eq!(got_sorted, want_sorted);
    // every copy says what it is: file, library, top cell and a text label
    for ((kind, s), path) in faults::planted_gds(KINDS) {
        let name = path.file_name().unwrap().to_str().unwrap();
        assert_eq!(name, format!("test_bug_{kind}_{s}.gds"));
        let lib = gds21::GdsLibrary::from_bytes(&std::fs::read(path).unwrap()).unwrap();
        assert_eq!(lib.name, format!("test_bug_{kind}"));
        let top = lib.structs.iter().find(|x| x.name == format!("test_bug_{kind}_{s}")).unwrap_or_else(|| panic!("{name}: no top test_bug_{kind}_{s}"));
        let label = top.elems.iter().any(|e| matches!(e, gds21::GdsElement::GdsTextElem(t) if t.string == support::bug::LABEL && (t.layer, t.texttype) == support::bug::TEXT_LAYER));
        assert!(label, "{name}: no {} label on the top cell", support::bug::LABEL);
        // no struct keeps the name of the library cell it damaged
        let cell = s.strip_suffix("_taps").unwrap_or(s);
        assert!(!lib.structs.iter().any(|x| x.name == *cell || x.name == taps(cell)), "{name} holds a cell named as the library's {cell}");
    }
}

/// A spacing cut below the rule, in each structure: both DRC tools report the
/// spacing rule on the planted copy, and no other rule (the cut is that rule
/// and nothing else).
fn spacing_caught_by_both(kind: &str, magic_rule: &str, klayout_rule: &str, structures: Vec<String>) {
    marked_copies_pass();
    let judge = |r: &magic::DrcReport, rule: &str| {
        let others: Vec<&String> = r.rules.iter().filter(|(why, n)| **n > 0 && !magic::rule_mentions(why, rule)).map(|(w, _)| w).collect();
        (!r.has_rule(rule) || !others.is_empty()).then(|| format!("{} on {kind} in {}: wants {rule} alone\n{}", r.tool, r.top, r.summary()))
    };
    // KLayout on every planted copy in one batch run, the first job
    let jobs: Vec<Option<&String>> = std::iter::once(None).chain(structures.iter().map(Some)).collect();
    let misses: Vec<String> = two_at_a_time(jobs, |job| match job {
        None => {
            let list: Vec<(PathBuf, String)> = structures.iter().map(|s| planted(kind, s)).collect();
            klayout_batch(&format!("damage-{kind}-klayout-batch"), &list).iter().filter_map(|r| judge(r, klayout_rule)).collect::<Vec<_>>()
        }
        Some(s) => {
            let (bad, top) = planted(kind, s);
            let r = magic::drc(&kit(), &bad, &top, &run(&format!("damage-{kind}-{s}-magic"))).unwrap();
            judge(&r, magic_rule).into_iter().collect()
        }
    })
    .into_iter()
    .flatten()
    .collect();
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// Spec [[fault]] spacing_cut, on met1 (every structure, the tap too) and on poly.
#[test]
fn met1_spacing_cut_is_caught_by_magic_and_klayout() {
    spacing_caught_by_both("met1_spacing", "met1.2", "m1.2", drc_structures("met1_spacing"));
}

#[test]
fn poly_spacing_cut_is_caught_by_magic_and_klayout() {
    spacing_caught_by_both("poly_spacing", "poly.2", "poly.2", drc_structures("poly_spacing"));
}

/// An LVS fault: in each cell given, the planted `_taps` structure and the
/// planted lone cell fail LVS against the hand schematic. Returns the reports
/// (structure, lone cell) per cell.
fn lvs_catches(kind: &str, in_cells: &[String]) -> Vec<(String, netgen::GdsLvs, netgen::GdsLvs)> {
    marked_copies_pass();
    let jobs: Vec<(String, String)> = in_cells.iter().flat_map(|c| [(c.clone(), taps(c)), (c.clone(), c.clone())]).collect();
    let reports = two_at_a_time(jobs, |(c, s)| {
        let (bad, top) = planted(kind, s);
        netgen::lvs_gds(&kit(), &bad, &top, &rotary_slice::paths::schematic(c), &run(&format!("damage-{kind}-lvs-{s}"))).unwrap()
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

/// Spec [[fault]] contact_removed.
#[test]
fn only_contact_of_a_pfet_gate_removed_is_caught_by_lvs() {
    lvs_catches("contact_removed", &cells());
}

/// The tap's only n-tap contact removed: its well is a net apart from VPB.
#[test]
fn only_contact_of_the_tap_well_removed_is_caught_by_lvs() {
    marked_copies_pass();
    let t = tap();
    let (bad, top) = planted("contact_removed", &t);
    let r = netgen::lvs_gds(&kit(), &bad, &top, &rotary_slice::paths::schematic(&t), &run("damage-contact_removed-lvs-tap")).unwrap();
    assert!(!r.is_match(), "LVS missed the removed contact in {t}:\n{}", r.summary());
}

/// An input's two rails exchanged (A and A_N): spec [[fault]] inputs_swapped
/// in every cell, and xor_rails_exchanged in the cells with an XOR (by LVS;
/// tests/sim_damage.rs: by simulation).
#[test]
fn input_rails_exchanged_are_caught_by_lvs() {
    lvs_catches("rails_exchanged", &cells());
}

/// Spec [[fault]] pullup_gate_link_cut, by LVS (tests/sim_damage.rs: by simulation).
#[test]
fn cross_coupled_gate_link_cut_is_caught_by_lvs() {
    lvs_catches("gate_link_cut", &cells());
}

/// The cells that `kind` applies to (faults::applies: a series stack of two
/// devices; the buffer and the XOR2 have none, the XOR2's lower nodes join
/// three devices), posed as the library poses them.
fn stacked(kind: &str) -> Vec<String> {
    let out: Vec<String> = cells::library_cells()
        .unwrap()
        .into_iter()
        .filter(|spec| {
            let sub = rotary_slice::spice::read_cell(&rotary_slice::paths::schematic(&spec.name), &spec.name).unwrap();
            faults::applies(kind, &cells::pose(spec, &sub, cells::template::PITCH_TRACKS).unwrap())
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
    let stacks = stacked("stack_gates_exchanged");
    let dirty = |r: &magic::DrcReport| (!r.is_clean()).then(|| format!("{} with its stack's gates exchanged is not clean:\n{}", r.top, r.summary()));
    // KLayout on both copies in one batch run, the first job
    let jobs: Vec<Option<&String>> = std::iter::once(None).chain(stacks.iter().map(Some)).collect();
    let misses: Vec<String> = two_at_a_time(jobs, |job| match job {
        None => {
            let list: Vec<(PathBuf, String)> = stacks.iter().map(|c| planted("stack_gates_exchanged", &taps(c))).collect();
            klayout_batch("damage-stack-drc-klayout-batch", &list).iter().filter_map(dirty).collect::<Vec<_>>()
        }
        Some(c) => {
            let (gds, top) = planted("stack_gates_exchanged", &taps(c));
            let r = magic::drc(&kit(), &gds, &top, &run(&format!("damage-stack-drc-{c}-magic"))).unwrap();
            dirty(&r).into_iter().collect()
        }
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
