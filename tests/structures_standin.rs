//! The arrays' edge feed (inputs beyond A from the left edge on met2, via onto
//! stage 1's pin bar) before the 2-input cells can be drawn: the array of a
//! stand-in of rs_ecrl_and2_1 (cells/standin.rs: the template's rail, PC bar
//! and pin bars, the nearest met1 a placed cell may hold beside each
//! boundary, no devices), written to a run folder, is clean in the kit's
//! KLayout deck and in Magic's full DRC, and a plain Magic read lists its pins
//! as ports (the met2 labels B<b>, B<b>_N included).

use rotary_slice::cells::{standin, template as tp};
use rotary_slice::flow::{klayout, magic};
use rotary_slice::kit::Kit;
use rotary_slice::paths;

const CELL: &str = "rs_ecrl_and2_1";

#[test]
fn the_standin_array_of_a_two_input_cell_is_drc_clean_with_its_ports() {
    let kit = Kit::find("sky130A").unwrap();
    let (lib, top) = standin::array_library(CELL, tp::PITCH_TRACKS).unwrap();
    let run = paths::run_dir("test-structures", "standin-array").unwrap();
    let gds = run.join(format!("{top}.gds"));
    rotary_slice::views::gds::write(&lib.subset(&top), &gds).unwrap();

    let k = klayout::drc(&kit, &gds, &top, &run).unwrap();
    assert!(k.is_clean(), "{}", k.summary());
    let m = magic::drc(&kit, &gds, &top, &run).unwrap();
    assert!(m.is_clean(), "{}", m.summary());

    let mut got = magic::plain_ports(&kit, &gds, &top, &run).unwrap().ports;
    let mut want: Vec<String> = lib.get(&top).unwrap().pins.iter().map(|p| p.name.clone()).collect();
    got.sort();
    want.sort();
    assert_eq!(got, want, "{top}: plain ports");
}
