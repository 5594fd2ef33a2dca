//! The placement model: posed in Rust, solved by solver/solve.py, checked in
//! Rust. A pitch that is too tight is unsat (never widened), both back ends
//! agree, and the checker rejects wrong solutions on its own.

use rotary_slice::cells::{self, template};
use rotary_slice::place::check::check;
use rotary_slice::place::solve::{solve, Answer, Backend};
use rotary_slice::place::{Problem, Solution, Strip, Template};
use rotary_slice::{paths, spice};
use std::process::Command;

/// The smallest pitch at which rs_ecrl_buf_1 places (see docs/slice.md).
const BUF_MIN_PITCH: i64 = 18;

fn problem(pitch: i64) -> Problem {
    let spec = cells::ecrl_buf_1();
    let sub = spice::read_cell(&paths::schematic(&spec.name), &spec.name).unwrap();
    let t = Template { pitch, band_lo: template::BAND_LO, above_band: template::ABOVE_BAND };
    let pins: Vec<_> = spec.windows.iter().map(|(n, s, k, c)| (n.as_str(), *s, template::window(*k, *c))).collect();
    Problem::from_schematic(&sub, t, &["PC", "VGND", "VPB"], &pins).unwrap()
}

fn run(tag: &str, pitch: i64, backend: Backend) -> Answer {
    let dir = paths::run_dir("test-place", &format!("{tag}-{pitch}-{}", backend.flag())).unwrap();
    solve(&problem(pitch), backend, &dir).unwrap()
}

fn sat(pitch: i64) -> (Problem, Solution) {
    match run("sat", pitch, Backend::Z3) {
        Answer::Sat(s) => (problem(pitch), s),
        Answer::Unsat(c) => panic!("pitch {pitch} unsat: {c:?}"),
    }
}

#[test]
fn the_library_pitch_and_the_minimum_pitch_place_and_pass_the_checker() {
    for p in [template::PITCH_TRACKS, BUF_MIN_PITCH] {
        let (prob, sol) = sat(p);
        check(&prob, &sol).unwrap();
    }
}

#[test]
fn one_track_below_the_minimum_is_unsat_with_the_binding_constraints_named() {
    match run("unsat", BUF_MIN_PITCH - 1, Backend::Z3) {
        Answer::Sat(_) => panic!("pitch {} placed", BUF_MIN_PITCH - 1),
        Answer::Unsat(core) => {
            assert!(!core.is_empty());
            // The pitch itself binds: a pad or a wire hits the top of the band.
            assert!(core.iter().any(|c| c.starts_with("pitch_")), "core {core:?}");
        }
    }
}

#[test]
fn both_back_ends_agree() {
    for p in [BUF_MIN_PITCH - 1, BUF_MIN_PITCH, template::PITCH_TRACKS] {
        let z = matches!(run("agree", p, Backend::Z3), Answer::Sat(_));
        let c = match run("agree", p, Backend::CpSat) {
            Answer::Sat(s) => {
                check(&problem(p), &s).unwrap();
                true
            }
            Answer::Unsat(_) => false,
        };
        assert_eq!(z, c, "pitch {p}: z3 sat={z}, cp-sat sat={c}");
    }
}

#[test]
fn make_cell_at_a_tight_pitch_prints_unsat_and_writes_nothing() {
    let p = BUF_MIN_PITCH - 1;
    let out_gds = paths::build().join("cell").join(format!("rs_ecrl_buf_1_p{p}.gds"));
    let _ = std::fs::remove_file(&out_gds);
    let o = Command::new(env!("CARGO_BIN_EXE_rotary"))
        .args(["build", "cell", "--cell", "rs_ecrl_buf_1", "--pitch", &p.to_string()])
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(!o.status.success());
    let line = err.lines().find(|l| l.contains("unsat")).expect("a line with unsat");
    assert!(line.contains("pitch_"), "{line}");
    assert!(line.contains("not widened"), "{line}");
    assert!(!out_gds.exists(), "a GDS was written for an unsat pitch");
}

/// Each mutation breaks one constraint; the checker must name it.
#[test]
fn the_checker_rejects_wrong_solutions() {
    let (p, good) = sat(template::PITCH_TRACKS);
    check(&p, &good).unwrap();
    let dev = |name: &str| p.devices.iter().position(|d| d.name == name).unwrap();
    let col_mate = |a: usize| {
        p.devices
            .iter()
            .enumerate()
            .position(|(b, d)| d.strip != p.devices[a].strip && good.slots[b].slot == good.slots[a].slot)
            .unwrap()
    };
    let mut cases: Vec<(&str, Solution)> = Vec::new();
    // Two nfets in one slot.
    let mut s = good.clone();
    let (a, b) = (dev("XMN1"), dev("XMN2"));
    s.slots[a].slot = s.slots[b].slot;
    cases.push(("order_n", s));
    // A device flipped: its diffusion no longer matches its neighbour's.
    let mut s = good.clone();
    s.slots[a].flip = !s.slots[a].flip;
    cases.push(("sharing", s));
    // The nfet pad moved to one track under the pfet pad of its column.
    let mut s = good.clone();
    let n = dev("XMN1");
    let m = col_mate(n);
    s.slots[n].pad = s.slots[m].pad - 1;
    let g = p.devices[n].g;
    if s.slots[n].pad_met1 {
        s.wires[g].met1 = Some(s.slots[n].pad);
    } else {
        s.wires[g].li1 = Some(s.slots[n].pad);
    }
    cases.push(("poly2_", s));
    // A wire above the band.
    let mut s = good.clone();
    let xn = p.net_id("X_N").unwrap();
    s.wires[xn].li1 = Some(template::band_hi(template::PITCH_TRACKS) + 1);
    cases.push(("", s));
    // A strap that attaches to nothing.
    let mut s = good.clone();
    let k = *s.straps.keys().find(|k| k.0 == Strip::N).unwrap();
    s.straps.insert(k, (false, false));
    cases.push(("strap_attach_", s));
    // A pin window that does not hold the pin's wire (the problem changed,
    // the old answer must not pass).
    let x = p.net_id("A").unwrap();
    let t = good.wires[x].met1.unwrap();
    let mut p2 = p.clone();
    for pin in p2.pins.iter_mut().filter(|q| q.net == x) {
        pin.lo = t + 1;
        pin.hi = t + 1;
    }
    let e = check(&p2, &good).expect_err("accepted a pin outside its window");
    assert!(format!("{e:#}").contains("pin_A"), "{e:#}");
    for (want, s) in cases {
        let e = check(&p, &s).expect_err(&format!("the checker accepted a solution that breaks {want}"));
        assert!(format!("{e:#}").contains(want), "wanted {want}, got {e:#}");
    }
}

#[test]
fn every_assertion_is_named() {
    let text = rotary_slice::place::smt::write(&problem(template::PITCH_TRACKS));
    let asserts: Vec<&str> = text.lines().filter(|l| l.starts_with("(assert")).collect();
    assert!(asserts.len() > 50);
    assert!(asserts.iter().all(|l| l.contains(":named ")));
}
