//! Planted faults in simulation: the taps structure (the cell between two taps,
//! same seven pins) extracted from the lead's damaged copies must make the
//! 4-cell chain disagree with the Verilog model; the undamaged structure,
//! extracted the same way, must agree (so the bench can pass at all). The swing
//! of spec [swing] is read from the same runs: met by the undamaged structure,
//! missed on its high and tracking limits with a gate link cut.
//!   inputs_swapped: A and A_N exchanged at the cell
//!   gate_link_cut:  the cross-coupled gate link of one pFET cut

use rotary_slice::bench::{self, check, Dut, Point};
use rotary_slice::spec::Spec;
use std::path::PathBuf;

const CELL: &str = "rs_ecrl_buf_1";
const TAPS: &str = "rs_ecrl_buf_1_taps";

/// The chain of the taps structure from `gds` at tt 27 C against the model:
/// Ok(()) when they agree, Err(first difference) when not; and its swing.
fn chain_on(tag: &str, gds: PathBuf) -> (Result<(), String>, check::Swing) {
    let spec = Spec::load().unwrap();
    let ex = rotary_slice::paths::run_dir("bench", &format!("test_damage_extract_{tag}")).unwrap();
    let net = bench::extract_into(&gds, TAPS, CELL, "tt", &ex).unwrap();
    // the structure stands in for the cell: same ports, the cell's stimulus
    let mut dut = Dut::cell(&spec, CELL).unwrap();
    dut.subckt = TAPS.into();
    dut.netlist = Some(net);
    let pt = Point { corner: "tt".into(), temp_c: 27 };
    let r = bench::run_points(&dut, &[pt], bench::Fo4::Never, &format!("test_damage_{tag}")).unwrap().remove(0);
    let vd = rotary_slice::paths::run_dir("bench", &format!("test_damage_verilog_{tag}")).unwrap();
    let bits: Vec<u8> = (0..r.params.plan.cycles()).map(|n| r.params.plan.bit(0, 0, n)).collect();
    let v = bench::verilog::run(&rotary_slice::paths::verilog(CELL), CELL, &spec.sdc.ecrl_clocks, spec.sdc.clock_period_ns, &bits, &vd).unwrap();
    let swing = r.swing(&spec.swing);
    println!("{tag}: swing {}", swing.detail());
    // the spec's function and the model: either disagreeing is a catch
    let misses = r.function_misses();
    let verdict = match (misses.first(), check::compare(&r.first_output_logic(), &v)) {
        (None, Ok(())) => Ok(()),
        (Some(m), _) => Err(format!("{} reads differ from the spec's function, the first: {m}", misses.len())),
        (None, Err(d)) => Err(d.to_string()),
    };
    (verdict, swing)
}

#[test]
fn undamaged_taps_structure_agrees_with_the_model() {
    bench::ensure_gds(TAPS).unwrap();
    let (r, swing) = chain_on("good", rotary_slice::paths::gds(TAPS));
    assert!(r.is_ok(), "the undamaged {TAPS} disagrees: {}", r.unwrap_err());
    assert!(swing.met(), "the undamaged {TAPS} misses the swing: {}", swing.detail());
}

#[test]
fn swapped_inputs_make_the_chain_disagree() {
    let gds = bench::ensure_damage("inputs_swapped", TAPS).unwrap();
    let (r, _) = chain_on("inputs_swapped", gds);
    println!("inputs_swapped: {r:?}");
    assert!(r.is_err(), "A and A_N exchanged, yet the chain agrees with the Verilog model");
}

/// A pull-up whose gate floats cannot lift its rail to the crest: the swing's
/// high and tracking limits are missed. The low margin belongs to the
/// pull-downs, which the cut leaves whole, and whether the logic flips depends
/// on where the floating gate settles: on the first buffer layout it did, on
/// the re-placed one (short pull-up poly, pad next to its strip) the rail
/// reaches 1.38 V, still a 1 for the chain's logic compare.
#[test]
fn cut_gate_link_is_caught_by_the_swing() {
    let gds = bench::ensure_damage("gate_link_cut", TAPS).unwrap();
    let (r, swing) = chain_on("gate_link_cut", gds);
    println!("gate_link_cut: logic against the model {r:?}");
    for (name, margin, met) in swing.limits() {
        if name != "low" {
            assert!(!met, "a pFET's gate link cut, yet the {name} margin is met ({margin} V)");
        }
    }
}
