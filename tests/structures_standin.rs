//! The structures' own wiring before (or without) the cells it joins, on
//! stand-ins (cells/standin.rs: the template's rail, PC bar and pin bars, the
//! nearest met1 a placed cell may hold beside each boundary, no devices),
//! written to a run folder: each is clean in the kit's KLayout deck and in
//! Magic's full DRC, and a plain Magic read lists its pins as ports (the met2
//! and met3 labels included). The structures: the array of a 2-input cell
//! (the edge feed: B, B_N from the left edge on met2, via onto stage 1's pin
//! bar), the full adder's array (the carry crossing: via stacks and met3 from
//! bit 0's adder up to bit 1's) and the one-bit slice (feeds into three
//! stages on tracks of their own, a tap crossed on met1 before the adder).

use rotary_slice::cells::{standin, template as tp};
use rotary_slice::flow::{klayout, magic};
use rotary_slice::geom::Library;
use rotary_slice::kit::Kit;
use rotary_slice::paths;

const CELL: &str = "rs_ecrl_and2_1";

/// Writes `top` of `lib` into run folder `name`: both DRC tools clean, and
/// the plain ports exactly the structure's pins.
fn drc_clean_with_its_ports(lib: &Library, top: &str, name: &str) {
    let kit = Kit::find("sky130A").unwrap();
    let run = paths::run_dir("test-structures", name).unwrap();
    let gds = run.join(format!("{top}.gds"));
    rotary_slice::views::gds::write(&lib.subset(top), &gds).unwrap();

    let k = klayout::drc(&kit, &gds, top, &run).unwrap();
    assert!(k.is_clean(), "{}", k.summary());
    let m = magic::drc(&kit, &gds, top, &run).unwrap();
    assert!(m.is_clean(), "{}", m.summary());

    let mut got = magic::plain_ports(&kit, &gds, top, &run).unwrap().ports;
    let mut want: Vec<String> = lib.get(top).unwrap().pins.iter().map(|p| p.name.clone()).collect();
    got.sort();
    want.sort();
    assert_eq!(got, want, "{top}: plain ports");
}

#[test]
fn the_standin_array_of_a_two_input_cell_is_drc_clean_with_its_ports() {
    let (lib, top) = standin::array_library(CELL, tp::PITCH_TRACKS).unwrap();
    drc_clean_with_its_ports(&lib, &top, "standin-array");
}

#[test]
fn the_standin_full_adder_array_with_its_carry_crossing_is_drc_clean_with_its_ports() {
    let (lib, top) = standin::fa_array_library(tp::PITCH_TRACKS).unwrap();
    drc_clean_with_its_ports(&lib, &top, "standin-fa-array");
}

#[test]
fn the_standin_one_bit_slice_is_drc_clean_with_its_ports() {
    let (lib, top) = standin::slice_library(tp::PITCH_TRACKS).unwrap();
    drc_clean_with_its_ports(&lib, &top, "standin-slice");
}
