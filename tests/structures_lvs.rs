//! LVS of each abutment array against its hand schematic: the cells abut stage
//! to stage (stage 0's outputs become stage 1's inputs through the pin bars),
//! the inputs beyond A come in from the array's left edge on met2, and bit to
//! bit the power column joins the bits' tracks; or the nets split. The full
//! adder's array has the carry crossing (bit 0's CO pair up on met3 onto bit
//! 1's CI pair); the one-bit slice chains four cells on four phases.

use rotary_slice::cells::structures::STAGE0;
use rotary_slice::flow::netgen;
use rotary_slice::{kit::Kit, paths, spice};

/// The devices of `cell`'s hand schematic.
fn devices(cell: &str) -> usize {
    spice::read_cell(&paths::schematic(cell), cell).unwrap().devices.len()
}

#[test]
fn each_array_matches_its_schematic() {
    let kit = Kit::find("sky130A").unwrap();
    let dir = paths::build().join("gds");
    let mut arrays: Vec<String> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("{}: {e}: run make first", dir.display()))
        .filter_map(|e| e.ok()?.path().file_stem()?.to_str().map(String::from))
        .filter(|s| s.ends_with("_array"))
        .collect();
    arrays.sort();
    // Every array has a hand schematic: none is left uncompared.
    let (checked, missing): (Vec<String>, Vec<String>) = arrays.into_iter().partition(|a| paths::schematic(a).exists());
    assert!(missing.is_empty(), "arrays without a hand schematic (schematics/<array>.spice): {missing:?}");
    assert!(checked.iter().any(|a| a == &format!("{STAGE0}_array")), "{}: no {STAGE0}_array: run make first", dir.display());
    for top in &checked {
        let cell = top.strip_suffix("_array").unwrap();
        let run = paths::run_dir("test-structures", &format!("lvs-{top}")).unwrap();
        let r = netgen::lvs_gds(&kit, &paths::gds(top), top, &paths::schematic(top), &run).unwrap();
        // A unique match with equal pins, every pin labelled, and no nets
        // joined by a shared name alone.
        assert!(r.is_match(), "{top}:\n{}", r.summary());
        // 2 bits of (the buffer in stage 0 + the cell in stage 1); for the
        // buffer, 4 buffers; for the full adder, a buffer and an adder in
        // each bit, in either order.
        let want = 2 * (devices(STAGE0) + devices(cell));
        assert_eq!(r.report.layout_devices, want, "{top}: 2 bits x ({STAGE0} + {cell})");
        println!("{top}: match, {want} devices");
    }
}

/// The one-bit slice (buffer, AND2, XOR2, full adder in one row; the adder
/// after a tap of its own, reached across it on met1) against its hand
/// schematic: a unique match with equal pins and every device of the four
/// cells.
#[test]
fn the_one_bit_slice_matches_its_schematic() {
    use rotary_slice::cells::structures::{SLICE_1BIT, SLICE_1BIT_CELLS};
    let kit = Kit::find("sky130A").unwrap();
    let gds = paths::gds(SLICE_1BIT);
    assert!(gds.is_file(), "{}: run make first", gds.display());
    let run = paths::run_dir("test-structures", &format!("lvs-{SLICE_1BIT}")).unwrap();
    let sch = paths::schematic(SLICE_1BIT);
    let r = netgen::lvs_gds(&kit, &gds, SLICE_1BIT, &sch, &run).unwrap();
    assert!(r.is_match(), "{SLICE_1BIT}:\n{}", r.summary());
    let want: usize = SLICE_1BIT_CELLS.iter().map(|c| devices(c)).sum();
    assert_eq!(r.report.layout_devices, want, "{SLICE_1BIT}: {SLICE_1BIT_CELLS:?}");
    let mut pins = r.report.layout_pins.clone();
    pins.sort();
    let mut sch_pins = spice::read_cell(&sch, SLICE_1BIT).unwrap().pins;
    sch_pins.sort();
    assert_eq!(pins, sch_pins);
    println!("{SLICE_1BIT}: match, {want} devices");
}
