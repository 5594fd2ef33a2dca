//! Ports by a plain read: a plain Magic extraction (`gds read`, `extract all`,
//! `ext2spice lvs`; no `port make`, no flattening, none of the project's LVS
//! flow) of each GDS in build/gds lists exactly the expected ports: the cell's
//! pins, a test structure's own pin list, and the .subckt line of its hand
//! schematic where there is one. Magic makes a GDS text a port only where it
//! lies on a pin shape of its layer, so a label without one goes missing.

#[path = "signoff_common.rs"]
mod common;
mod support;
use common::*;
use rotary_slice::cells::{self, template as tp};
use rotary_slice::flow::magic;
use rotary_slice::place::solve::Backend;
use std::collections::BTreeMap;
use std::path::PathBuf;

fn sorted(v: &[String]) -> Vec<String> {
    let mut v = v.to_vec();
    v.sort();
    v
}

/// The expected ports of every top the library writes: its own pin list,
/// checked against its hand schematic's .subckt line where it has one.
fn expected() -> BTreeMap<String, Vec<String>> {
    let dir = rotary_slice::paths::run_dir("test-signoff", "ports-build").unwrap();
    let b = cells::build_library(tp::PITCH_TRACKS, Backend::Z3, &dir, false).unwrap();
    let mut m = BTreeMap::new();
    for top in &b.tops {
        let c = b.lib.get(top).unwrap();
        let pins: Vec<String> = c.pins.iter().map(|p| p.name.clone()).collect();
        assert!(!pins.is_empty(), "{top} has no pin list");
        let sch = rotary_slice::paths::schematic(top);
        if sch.exists() {
            let s = rotary_slice::spice::read_cell(&sch, top).unwrap();
            assert_eq!(sorted(&s.pins), sorted(&pins), "{top}: pin list differs from {}", sch.display());
        }
        m.insert(top.clone(), pins);
    }
    m
}

/// The ports of `top` of `gds` by a plain extraction in run folder `name`.
fn plain(gds: &PathBuf, top: &str, name: &str) -> Vec<String> {
    let run = run(name);
    magic::plain_ports(&kit(), gds, top, &run).unwrap().ports
}

#[test]
fn a_plain_extraction_of_each_gds_lists_exactly_its_ports() {
    let want = expected();
    for top in want.keys() {
        cell_gds(top);
    }
    let dir = rotary_slice::paths::build().join("gds");
    let mut files: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap()
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().map_or(false, |x| x == "gds"))
        .collect();
    files.sort();
    assert!(files.len() >= want.len(), "{} GDS in {}", files.len(), dir.display());
    // Two Magic runs at a time (the wrapper holds at most two heavy tools).
    let jobs: Vec<(PathBuf, String)> = files
        .iter()
        .map(|f| (f.clone(), f.file_stem().unwrap().to_string_lossy().to_string()))
        .collect();
    let results: Vec<(String, Vec<String>)> = std::thread::scope(|s| {
        let chunks: Vec<&[(PathBuf, String)]> = jobs.chunks(jobs.len().div_ceil(2)).collect();
        let handles: Vec<_> = chunks
            .into_iter()
            .map(|chunk| s.spawn(move || chunk.iter().map(|(f, top)| (top.clone(), plain(f, top, &format!("ports-{top}")))).collect::<Vec<_>>()))
            .collect();
        handles.into_iter().flat_map(|h| h.join().unwrap()).collect()
    });
    let mut misses = Vec::new();
    for (top, got) in &results {
        let Some(w) = want.get(top) else {
            misses.push(format!("{top}: a GDS in build/gds that the library does not write (stale? run make)"));
            continue;
        };
        let mut dedup = sorted(got);
        dedup.dedup();
        if dedup.len() != got.len() || dedup != sorted(w) {
            misses.push(format!("{top}: plain extraction lists {got:?}, expected {w:?}"));
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
    assert_eq!(results.len(), files.len());
    // Every drawn cell, its taps structure and its array were read, and the
    // one-bit slice.
    let read: Vec<&str> = results.iter().map(|(t, _)| t.as_str()).collect();
    for spec in cells::library_cells().unwrap() {
        for top in [spec.name.clone(), format!("{}_taps", spec.name), format!("{}_array", spec.name)] {
            assert!(read.contains(&top.as_str()), "{top} not read: {read:?}");
        }
    }
    assert!(read.contains(&cells::structures::SLICE_1BIT), "{} not read: {read:?}", cells::structures::SLICE_1BIT);
    // 5 drawn cells, 10 structures of theirs, the slice and the tap.
    assert_eq!(results.len(), 17, "{read:?}");
}

/// The just-past case: the _taps structure with its met2 pin shapes (69/16)
/// taken out, as the GDS of issue 5 was. The texts PC and VPB stay, yet a
/// plain extraction lists 5 of the 7 ports.
#[test]
fn without_its_pin_shapes_a_label_is_no_port() {
    let top = "rs_ecrl_buf_1_taps";
    let src = cell_gds(top);
    let run = run("ports-planted");
    let mut lib = gds21::GdsLibrary::open(&src).unwrap();
    let s = lib.structs.iter_mut().find(|s| s.name == top).unwrap();
    let before = s.elems.len();
    s.elems.retain(|e| !matches!(e, gds21::GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (69, 16)));
    assert_eq!(before - s.elems.len(), 2, "the structure's PC and VPB pin shapes");
    // a planted copy, marked as a test bug (tests/support/bug.rs)
    let planted = support::bug::mark_gds(&mut lib, "met2_pin_shapes_removed", top);
    let gds = run.join(format!("{planted}.gds"));
    lib.save(&gds).unwrap();
    let mut bad = rotary_slice::views::gds::texts_off_pin_shapes(&std::fs::read(&gds).unwrap()).unwrap();
    bad.retain(|b| !b.contains(support::bug::LABEL));
    assert_eq!(bad.len(), 2, "{bad:?}");
    let got = plain(&gds, &planted, "ports-planted-magic");
    assert_eq!(sorted(&got), sorted(&strings(&["A", "A_N", "X", "X_N", "VGND"])), "{got:?}");
}
