//! Planted faults in simulation (tests/support/faults.rs): the lone cell
//! extracted from a planted copy must make its 4-stage chain (the bench of
//! tests/sim_chain.rs, at tt 27 C) miss what spec [[fault]] says catches it:
//!   gate_link_cut (pullup_gate_link_cut), in every drawn logic cell: the
//!     spec's function at some read, or the swing of spec [swing];
//!   rails_exchanged (xor_rails_exchanged), in every cell whose function holds
//!     an XOR: the spec's function.
//! The control: the marked copy without a fault extracts to the library
//! cell's own extraction, card for card (only the top cell's name differs),
//! so the chain that tests/sim_chain.rs passes on the library cell is the run
//! that these catches are measured against.

mod support;
use rotary_slice::bench::{self, Dut, Point};
use rotary_slice::spec::Spec;
use std::path::PathBuf;
use support::faults::{self, MARKED};

const KINDS: &[&str] = &[MARKED, "rails_exchanged", "gate_link_cut"];

/// The drawn logic cells, in build order.
fn cells() -> Vec<String> {
    rotary_slice::cells::library_cells().unwrap().into_iter().map(|s| s.name).collect()
}

/// The lone cell of the planted copy `kind` of `cell`, extracted at tt:
/// (netlist, its top cell).
fn extracted(kind: &str, cell: &str) -> (PathBuf, String) {
    let (gds, top) = faults::planted_file(KINDS, kind, cell);
    let dir = rotary_slice::paths::run_dir("bench", &format!("test_damage_extract_{kind}_{cell}")).unwrap();
    (bench::extract_into(&gds, &top, cell, "tt", &dir).unwrap_or_else(|e| panic!("{top}: {e:#}")), top)
}

/// The netlist's cards (comments and blank lines dropped), with `top` read as
/// `cell`, sorted, each capacitor without its number (Magic numbers them in
/// the order it meets them, which the cell's new name changes).
fn cards(path: &PathBuf, top: &str, cell: &str) -> Vec<String> {
    let text = std::fs::read_to_string(path).unwrap();
    let mut v: Vec<String> = text
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
        .map(|l| l.replace(top, cell))
        .map(|l| match l.split_once(' ') {
            Some((name, rest)) if name.starts_with('C') && name[1..].chars().all(|c| c.is_ascii_digit()) => format!("C {rest}"),
            _ => l,
        })
        .collect();
    v.sort();
    v
}

#[test]
fn the_marks_alone_change_no_card_of_the_extraction() {
    for cell in cells() {
        let (net, top) = extracted(MARKED, &cell);
        let lib = bench::ensure_pex(&cell, "tt").unwrap();
        let (got, want) = (cards(&net, &top, &cell), cards(&lib, &cell, &cell));
        assert!(want.len() > 10, "{}: {} cards", lib.display(), want.len());
        assert_eq!(got, want, "{cell}: the marked copy {} extracts otherwise than {}", net.display(), lib.display());
    }
}

/// The chains of the planted copies of `kind` of `in_cells` at tt 27 C
/// (two ngspice at a time): per cell, the function's misses and the swing.
fn chains(kind: &str, in_cells: &[String]) -> Vec<(String, usize, String, bench::check::Swing)> {
    let spec = Spec::load().unwrap();
    let mut duts = Vec::new();
    for c in in_cells {
        let (net, top) = extracted(kind, c);
        // the planted cell stands in for the cell: same ports, the cell's stimulus
        let mut dut = Dut::cell(&spec, c).unwrap();
        dut.subckt = top;
        dut.netlist = Some(net);
        duts.push(dut);
    }
    let pt = Point { corner: "tt".into(), temp_c: 27 };
    let jobs: Vec<(&Dut, &Point)> = duts.iter().map(|d| (d, &pt)).collect();
    let results = bench::run_jobs(&jobs, &format!("test_damage_{kind}"));
    in_cells
        .iter()
        .zip(results)
        .map(|(c, r)| {
            let r = r.unwrap_or_else(|e| panic!("{kind} in {c}: {e:#}"));
            let misses = r.function_misses();
            let first = misses.first().map(|m| m.to_string()).unwrap_or_default();
            let swing = r.swing(&spec.swing);
            println!("{kind} in {c}: {} reads differ from the function{}; swing {}", misses.len(), if first.is_empty() { String::new() } else { format!(" (first: {first})") }, swing.detail());
            (c.clone(), misses.len(), first, swing)
        })
        .collect()
}

/// A pull-up whose gate floats cannot lift its rail to the crest, or lets the
/// wrong rail win: in every cell the chain reads a value other than the spec's
/// function, or misses the swing's high or tracking limit. (The low margin
/// belongs to the pull-downs, which the cut leaves whole. Whether the logic
/// flips depends on where the floating gate settles: in the buffer the rail
/// reached 1.38 V, still a 1 for the logic compare, and the swing catches it.)
#[test]
fn a_cut_gate_link_is_caught_by_function_or_swing_in_every_cell() {
    let missed: Vec<String> = chains("gate_link_cut", &cells())
        .into_iter()
        .filter(|(_, misses, _, swing)| *misses == 0 && swing.limits().iter().filter(|l| l.0 != "low").all(|l| l.2))
        .map(|(c, _, _, swing)| format!("{c}: function right at every read and swing met ({})", swing.detail()))
        .collect();
    assert!(missed.is_empty(), "a pFET's gate link cut, not caught:\n{}", missed.join("\n"));
}

/// An XOR input's true and complement rails exchanged (A and A_N at the cell):
/// the output is the complement of the spec's function, caught by the function.
#[test]
fn xor_input_rails_exchanged_are_caught_by_the_function() {
    let spec = Spec::load().unwrap();
    let xor: Vec<String> =
        cells().into_iter().filter(|c| spec.cell(c).unwrap().outputs.values().any(|f| f.as_str().is_some_and(|f| f.contains('^')))).collect();
    assert_eq!(xor, ["rs_ecrl_xor2_1", "rs_ecrl_fa_1"]);
    let missed: Vec<String> = chains("rails_exchanged", &xor).into_iter().filter(|r| r.1 == 0).map(|r| r.0).collect();
    assert!(missed.is_empty(), "A and A_N exchanged, yet the chain computes the function in {missed:?}");
}
