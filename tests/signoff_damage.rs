//! Planted faults: damaged copies written by the lead's generator
//! (`rotary build damage` -> build/damage/<kind>/<structure>.gds) must each be
//! caught by the named sign-off gate, while the undamaged structure passes the
//! same gate (else a catch would prove nothing).

#[path = "signoff_common.rs"]
mod common;
use common::*;
use rotary_slice::flow::{klayout, magic, netgen};

const CELL: &str = "rs_ecrl_buf_1";
const TAPS: &str = "rs_ecrl_buf_1_taps";

/// A spacing cut below the rule: both DRC tools report the spacing rule on
/// the damaged copy, and neither reports it on the undamaged structure.
fn spacing_caught_by_both(kind: &str, magic_rule: &str, klayout_rule: &str) {
    let good = cell_gds(TAPS);
    let bad = damage_gds(kind, TAPS);
    let run_g = run(&format!("damage-{kind}-good"));
    let run_b = run(&format!("damage-{kind}-bad"));
    let mg = magic::drc(&kit(), &good, TAPS, &run_g).unwrap();
    let mb = magic::drc(&kit(), &bad, TAPS, &run_b).unwrap();
    assert!(mg.is_clean(), "undamaged not clean in Magic:\n{}", mg.summary());
    assert!(!mb.is_clean() && mb.has_rule(magic_rule), "Magic missed {kind}:\n{}", mb.summary());
    let kg = klayout::drc(&kit(), &good, TAPS, &run_g).unwrap();
    let kb = klayout::drc(&kit(), &bad, TAPS, &run_b).unwrap();
    assert!(kg.is_clean(), "undamaged not clean in KLayout:\n{}", kg.summary());
    assert!(!kb.is_clean() && kb.has_rule(klayout_rule), "KLayout missed {kind}:\n{}", kb.summary());
}

#[test]
fn met1_spacing_cut_is_caught_by_magic_and_klayout() {
    spacing_caught_by_both("met1_spacing", "met1.2", "m1.2");
}

#[test]
fn poly_spacing_cut_is_caught_by_magic_and_klayout() {
    spacing_caught_by_both("poly_spacing", "poly.2", "poly.2");
}

/// An LVS fault: the damaged taps structure and the damaged lone cell fail LVS
/// against the hand schematic, while the undamaged one matches.
fn lvs_catches(kind: &str) {
    let sch = rotary_slice::paths::schematic(CELL);
    let good = cell_gds(TAPS);
    let r = netgen::lvs_gds(&kit(), &good, TAPS, &sch, &run(&format!("damage-{kind}-lvs-good"))).unwrap();
    assert!(r.is_match(), "undamaged {TAPS} does not match:\n{}", r.summary());
    let bad = damage_gds(kind, TAPS);
    let r = netgen::lvs_gds(&kit(), &bad, TAPS, &sch, &run(&format!("damage-{kind}-lvs-taps"))).unwrap();
    assert!(!r.is_match(), "LVS missed {kind} in {TAPS}:\n{}", r.summary());
    // the generator writes the damaged lone cell beside the structure for every kind
    let lone = damage_gds(kind, CELL);
    let r = netgen::lvs_gds(&kit(), &lone, CELL, &sch, &run(&format!("damage-{kind}-lvs-cell"))).unwrap();
    assert!(!r.is_match(), "LVS missed {kind} in {CELL}:\n{}", r.summary());
}

#[test]
fn only_contact_of_a_node_removed_is_caught_by_lvs() {
    lvs_catches("contact_removed");
}

#[test]
fn inputs_swapped_are_caught_by_lvs() {
    lvs_catches("inputs_swapped");
}

#[test]
fn cross_coupled_gate_link_cut_is_caught_by_lvs() {
    lvs_catches("gate_link_cut");
}
