//! Sat means clean: every library cell is drawn, as `make cell` draws it, at
//! every pitch from the smallest one it places at (the one below is unsat with
//! both back ends) up to the library pitch, and both DRC tools run on each
//! drawing. On a lone cell only the tap rules are allowed (nwell.4, LU.2,
//! LU.3: its taps are its neighbours); any other rule fails, since a pitch at
//! which the model cannot draw a clean cell must be unsat.
//!
//! Cost: one drawing per pitch and back end (identical drawings are checked
//! once), Magic and KLayout on each, two tools at a time.

#[path = "signoff_common.rs"]
mod common;
use common::*;
use rotary_slice::cells::{self, template as tp};
use rotary_slice::flow::{klayout, magic};
use rotary_slice::geom::Library;
use rotary_slice::place::solve::Backend;
use rotary_slice::tech::Layer;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// The only rules a lone cell may show: the tap rules (docs/slice.md, Taps).
const TAP_RULES: [&str; 3] = ["nwell.4", "LU.2", "LU.3"];

/// The rules of a DRC report that are not tap rules, with their counts.
fn disallowed(r: &magic::DrcReport) -> Vec<String> {
    r.rules
        .iter()
        .filter(|(why, n)| **n > 0 && !TAP_RULES.iter().any(|t| magic::rule_mentions(why, t)))
        .map(|(why, n)| format!("{}: {n} x {why}", r.tool))
        .collect()
}

/// `make cell CELL=<cell> PITCH=<pitch> BACKEND=<backend>`, in a run folder:
/// Some(library) when placed, None when unsat; any other error fails.
fn draw(cell: &str, pitch: i64, backend: Backend) -> Option<Library> {
    let dir = run(&format!("pitch-place-{cell}-{pitch}-{}", backend.flag()));
    match rotary_slice::cli::build::cell_library(cell, pitch, backend, &dir) {
        Ok(lib) => Some(lib),
        Err(e) if format!("{e:#}").contains("unsat") => None,
        Err(e) => panic!("{cell} at pitch {pitch} ({}): {e:#}", backend.flag()),
    }
}

/// One drawing to check: where it was written and what it is.
struct Drawing {
    label: String,
    cell: String,
    gds: PathBuf,
}

/// Writes a drawing into a run folder of its own, `tag`.
fn write(tag: &str, label: String, cell: &str, lib: &Library) -> Drawing {
    let dir = run(tag);
    let gds = dir.join(format!("{cell}.gds"));
    rotary_slice::views::gds::write(lib, &gds).unwrap();
    Drawing { label, cell: cell.to_string(), gds }
}

/// Magic (full style) and KLayout on every drawing, two tools at a time.
/// Returns, per drawing, the misses: disallowed rules, or a Magic run that
/// shows no tap rule (full style did not run).
fn check_all(drawings: &[Drawing]) -> Vec<(String, Vec<String>)> {
    let jobs: Vec<(usize, &str)> = (0..drawings.len()).flat_map(|i| [(i, "magic"), (i, "klayout")]).collect();
    let next = AtomicUsize::new(0);
    let misses: Mutex<Vec<Vec<String>>> = Mutex::new(vec![Vec::new(); drawings.len()]);
    std::thread::scope(|s| {
        for _ in 0..2 {
            s.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                let Some(&(i, tool)) = jobs.get(k) else { break };
                let d = &drawings[i];
                // The drawing's own folder name is unique: one run folder per job.
                let dir = run(&format!("{}-drc-{tool}", d.gds.parent().unwrap().file_name().unwrap().to_string_lossy()));
                let r = if tool == "magic" {
                    magic::drc(&kit(), &d.gds, &d.cell, &dir).unwrap()
                } else {
                    klayout::drc(&kit(), &d.gds, &d.cell, &dir).unwrap()
                };
                let mut m = disallowed(&r);
                if tool == "magic" && !r.has_rule("nwell.4") {
                    m.push(format!("magic shows no nwell.4 on the lone cell: full style did not run\n{}", r.summary()));
                }
                misses.lock().unwrap()[i].extend(m);
            });
        }
    });
    drawings.iter().map(|d| d.label.clone()).zip(misses.into_inner().unwrap()).collect()
}

/// The smallest pitch at which `cell` places with z3 (from an empty data
/// band up), and the same answer from CP-SAT at it and one track below.
fn smallest_pitch(cell: &str) -> i64 {
    let lowest = tp::BAND_LO + tp::ABOVE_BAND; // no data band at all: unsat
    let min = (lowest..=tp::PITCH_TRACKS)
        .find(|&p| draw(cell, p, Backend::Z3).is_some())
        .unwrap_or_else(|| panic!("{cell} does not place at the library pitch {}", tp::PITCH_TRACKS));
    assert!(min > lowest, "{cell} placed with an empty data band");
    for b in [Backend::Z3, Backend::CpSat] {
        assert!(draw(cell, min, b).is_some(), "{cell}: pitch {min} unsat with {}", b.flag());
        assert!(draw(cell, min - 1, b).is_none(), "{cell}: pitch {} placed with {}", min - 1, b.flag());
    }
    min
}

#[test]
fn every_placed_pitch_draws_a_cell_that_both_drc_tools_pass() {
    let mut drawings = Vec::new();
    for spec in cells::library_cells().unwrap() {
        let min = smallest_pitch(&spec.name);
        let before = drawings.len();
        eprintln!("{}: smallest placed pitch {min} tracks ({} unsat); library pitch {}", spec.name, min - 1, tp::PITCH_TRACKS);
        for p in min..=tp::PITCH_TRACKS {
            let mut seen: Vec<Vec<u8>> = Vec::new();
            for b in [Backend::Z3, Backend::CpSat] {
                // A wider pitch only adds band tracks: what placed still places.
                let lib = draw(&spec.name, p, b).unwrap_or_else(|| panic!("{} unsat at pitch {p} ({}) above {min}", spec.name, b.flag()));
                let bytes = rotary_slice::views::gds::bytes(&lib).unwrap();
                if !seen.contains(&bytes) {
                    seen.push(bytes);
                    let tag = format!("pitch-gds-{}-{p}-{}", spec.name, b.flag());
                    drawings.push(write(&tag, format!("{} at pitch {p} ({})", spec.name, b.flag()), &spec.name, &lib));
                }
            }
        }
        assert!(drawings.len() - before >= (tp::PITCH_TRACKS - min + 1) as usize);
    }
    let results = check_all(&drawings);
    let bad: Vec<String> = results.iter().filter(|(_, m)| !m.is_empty()).map(|(l, m)| format!("{l}:\n  {}", m.join("\n  "))).collect();
    assert!(bad.is_empty(), "placed (sat) but not clean:\n{}", bad.join("\n"));
}

/// The gate on both sides: the lone cell with only its tap rules passes in
/// both tools. Planted, each 5 nm past a rule: at the smallest pitch, the
/// pull-up diffusion grown 5 nm down (licon.9 + psdm.5a to the pad on the top
/// band track, the error of issue 5, and the n-well enclosure diff/tap.8;
/// both are rules the KLayout deck lacks) fails Magic; the planted
/// met1_spacing copy (met1 5 nm under m1.2) fails both tools.
#[test]
fn a_drawing_5nm_past_a_rule_fails_the_sweep() {
    let spec = &cells::library_cells().unwrap()[0];
    let p = tp::PITCH_TRACKS;
    let good = draw(&spec.name, p, Backend::Z3).unwrap();
    // At the smallest pitch a gate pad sits on the top band track, under the p+ strip.
    let pmin = smallest_pitch(&spec.name);
    let mut low = draw(&spec.name, pmin, Backend::Z3).unwrap();
    let c = &mut low.cells[0];
    let y0 = tp::pdiff_y0(pmin);
    let s = c.shapes.iter_mut().find(|s| s.layer == Layer::Diff && s.rect.y0 == y0).expect("the p+ strip");
    s.rect.y0 -= 5;
    let dir = run("pitch-gate-build");
    let built = cells::build_library(p, Backend::Z3, &dir, false).unwrap();
    let m1 = cells::damage::damaged(&built)
        .unwrap()
        .into_iter()
        .find(|d| d.kind == "met1_spacing" && d.top == spec.name)
        .expect("the met1_spacing copy of the lone cell");
    let drawings = vec![
        write("pitch-gate-good", format!("{} at pitch {p}", spec.name), &spec.name, &good),
        write("pitch-gate-pdiff", format!("{} at pitch {pmin}, p+ strip 5 nm lower", spec.name), &spec.name, &low),
        write("pitch-gate-met1", format!("{} at pitch {p}, met1 5 nm under m1.2", spec.name), &spec.name, &m1.lib),
    ];
    let r = check_all(&drawings);
    assert!(r[0].1.is_empty(), "{:?}", r[0]);
    let tools = |m: &Vec<String>, t: &str| m.iter().any(|x| x.starts_with(&format!("{t}:")));
    assert!(tools(&r[1].1, "magic"), "magic let the lower p+ strip pass: {:?}", r[1].1);
    // The template keeps exactly licon.9 + nsd.5a between that pad and the
    // strip: 5 nm less is the error of issue 5.
    assert!(r[1].1.iter().any(|x| x.contains("licon.9 + psdm.5a")), "{:?}", r[1].1);
    assert!(tools(&r[2].1, "magic") && tools(&r[2].1, "klayout"), "met1 5 nm under m1.2 passed a tool: {:?}", r[2].1);
}
