//! The tap is a library cell: `make lvs` of rs_tap_1 against its hand
//! schematic gives a real verdict although the cell has no devices (netgen
//! compares nothing then; the wrapper compares nets and pins), and it fails on
//! a wrong pin, a missing net and a net split in the layout.

#[path = "signoff_common.rs"]
mod common;
mod support;
use common::*;
use support::bug;
use rotary_slice::flow::netgen;
use std::path::{Path, PathBuf};

const TAP: &str = "rs_tap_1";

fn sch() -> PathBuf {
    rotary_slice::paths::schematic(TAP)
}

/// The tap's GDS with every element that `drop` selects removed, in `run`:
/// a planted copy, marked as a test bug (tests/support/bug.rs): file, library
/// and top cell `test_bug_<name>_rs_tap_1`, and the text label. Returns the
/// file and its top cell.
fn tap_without(run: &Path, name: &str, drop: impl Fn(&gds21::GdsElement) -> bool) -> (PathBuf, String) {
    let mut lib = gds21::GdsLibrary::open(cell_gds(TAP)).unwrap();
    let s = lib.structs.iter_mut().find(|s| s.name == TAP).unwrap();
    let before = s.elems.len();
    s.elems.retain(|e| !drop(e));
    assert!(s.elems.len() < before, "{name}: nothing removed");
    let top = bug::mark_gds(&mut lib, name, TAP);
    let out = run.join(format!("{top}.gds"));
    lib.save(&out).unwrap();
    (out, top)
}

/// `make lvs GDS=build/gds/rs_tap_1.gds TOP=rs_tap_1 SCH=schematics/rs_tap_1.spice`
#[test]
fn make_lvs_of_the_tap_passes_by_nets() {
    let gds = cell_gds(TAP);
    let (ok, out) = rotary_run(&["signoff", "lvs", "--gds", gds.to_str().unwrap(), "--top", TAP, "--sch", sch().to_str().unwrap()]);
    assert!(ok, "{out}");
    assert!(out.contains("PASS lvs") && out.contains("by nets"), "{out}");
    let r = netgen::lvs_gds(&kit(), &gds, TAP, &sch(), &run("tap-lvs")).unwrap();
    assert!(r.report.not_compared, "netgen compared the tap after all:\n{}", r.summary());
    assert!(r.is_match(), "{}", r.summary());
    assert_eq!(r.extraction.nets, ["VGND", "VPB"], "{}", r.summary());
    assert_eq!(r.report.layout_devices + r.report.schematic_devices, 0);
}

/// A wrong pin (VPWR for VPB) and a missing net (an extra pin VNB) in the
/// schematic; VGND's label taken out of the layout.
#[test]
fn a_wrong_pin_or_a_missing_net_fails() {
    let gds = cell_gds(TAP);
    for (name, text) in [("wrong_pin", ".subckt rs_tap_1 VPWR VGND\n.ends rs_tap_1\n"), ("extra_net", ".subckt rs_tap_1 VPB VGND VNB\n.ends rs_tap_1\n")] {
        let run = run(&format!("tap-lvs-{name}"));
        let s = run.join(format!("{}.spice", bug::name(name, TAP)));
        std::fs::write(&s, bug::marked(bug::Syntax::Spice, &format!("the tap's schematic with a {}", name.replace('_', " ")), "tests/signoff_tap.rs", text)).unwrap();
        let r = netgen::lvs_gds(&kit(), &gds, TAP, &s, &run).unwrap();
        assert!(!r.is_match(), "{name} passed:\n{}", r.summary());
    }
    let run = run("tap-lvs-no-vgnd");
    let (no_label, top) = tap_without(&run, "no_vgnd_label", |e| matches!(e, gds21::GdsElement::GdsTextElem(t) if t.string == "VGND"));
    let r = netgen::lvs_gds(&kit(), &no_label, &top, &sch(), &run).unwrap();
    assert!(!r.is_match(), "the tap without its VGND label passed:\n{}", r.summary());
}

/// A net split: the via (68/44) between the n-tap's met1 and the VPB met2
/// track removed. The pins are still VPB and VGND, but the well and its tap
/// are now a net that no pin names.
#[test]
fn a_net_split_in_the_layout_fails() {
    let run = run("tap-lvs-split");
    let (split, top) = tap_without(&run, "no_via", |e| matches!(e, gds21::GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (68, 44)));
    let r = netgen::lvs_gds(&kit(), &split, &top, &sch(), &run).unwrap();
    assert!(!r.is_match(), "the tap with its well cut off VPB passed:\n{}", r.summary());
    assert!(!r.net_misses().is_empty(), "{}", r.summary());
    assert_eq!(r.report.layout_pins.len(), 2, "{}", r.summary());
}
