//! LVS of the abutment array against its hand schematic: the cells abut stage
//! to stage (stage 0's outputs become stage 1's inputs through the pin bars)
//! and bit to bit (the power column joins the bits' tracks), or the nets split.

use rotary_slice::flow::netgen;
use rotary_slice::{kit::Kit, paths};

#[test]
fn the_array_matches_its_schematic() {
    let kit = Kit::find("sky130A").unwrap();
    let gds = paths::gds("rs_ecrl_buf_1_array");
    assert!(gds.exists(), "{}: run make first", gds.display());
    let run = paths::run_dir("test-structures", "array-lvs").unwrap();
    let r = netgen::lvs_gds(&kit, &gds, "rs_ecrl_buf_1_array", &paths::schematic("rs_ecrl_buf_1_array"), &run).unwrap();
    // A unique match with equal pins, every pin labelled, and no nets joined
    // by a shared name alone.
    assert!(r.is_match(), "{:?}", r.report);
    assert_eq!(r.report.layout_devices, 16, "4 cells of 4 devices");
}
