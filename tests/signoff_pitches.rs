//! Sat means clean: every library cell (cells::library_cells) is drawn, as
//! `make cell` draws it, at every pitch from the smallest one it places at up
//! to the library pitch, with both solver back ends, and both DRC tools run on
//! each drawing. The smallest pitch is found here: walking down from the
//! library pitch until `build` says unsat, each back end on its own; both
//! must stop at the same pitch. On a lone cell only the tap rules are allowed
//! (nwell.4, LU.2, LU.3: its taps are its neighbours); any other rule fails,
//! since a pitch at which the model cannot draw a clean cell must be unsat.
//!
//! Cost: one solve per pitch and back end (the unsat proofs one below the
//! smallest pitch are the dearest), two walks (a cell and a back end) at a
//! time; the distinct drawings (identical GDS bytes are checked once) copied
//! into one layout, and Magic and KLayout each run once on it, side by side
//! (klayout::merge_batch). The gate test shows that each batch counts on
//! each drawing what a run on it alone finds. The sweep prints its CPU time.

#[path = "signoff_common.rs"]
mod common;
mod support;
use common::*;
use rotary_slice::cells::{self, template as tp};
use rotary_slice::flow::{klayout, magic};
use rotary_slice::geom::Library;
use rotary_slice::place::solve::{self, Backend, Unplaced};
use rotary_slice::tech::Layer;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};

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
    placed_or_unsat(rotary_slice::cli::build::cell_library(cell, pitch, backend, &dir), &format!("{cell} at pitch {pitch} ({})", backend.flag()))
}

/// `draw`'s verdict, told by the error's type: None for `Unplaced::Unsat`
/// alone; an undecided answer (no verdict) or any other error fails.
fn placed_or_unsat(r: anyhow::Result<Library>, what: &str) -> Option<Library> {
    match r {
        Ok(lib) => Some(lib),
        Err(e) => match e.downcast_ref::<Unplaced>() {
            Some(Unplaced::Unsat { .. }) => None,
            _ => panic!("{what}: {e:#}"),
        },
    }
}

/// The error `cell_library` gives when the whole model's answer is `text`
/// (a planted answer, read by the product's own reader; no solver runs).
fn planted(text: &str) -> anyhow::Result<Library> {
    let cell = "rs_ecrl_buf_1";
    let spec = cells::cell_spec(cell).unwrap();
    let sub = rotary_slice::spice::read_cell(&rotary_slice::paths::schematic(cell), cell).unwrap();
    let p = cells::pose(&spec, &sub, 14).unwrap();
    let e = solve::placed(cell, 14, solve::read_stdout(&p, text), std::path::Path::new("no-file: the answer is planted by this test")).unwrap_err();
    Err(e.into())
}

/// The script's `unknown` (its work limit ran out) ends the sweep as a
/// failure; it is not the unsat that stops the walk down.
#[test]
#[should_panic(expected = "undecided: rs_ecrl_buf_1 at a pitch of 14 tracks")]
fn an_unknown_answer_fails_the_sweep_instead_of_counting_as_unsat() {
    placed_or_unsat(planted(r#"{"status": "unknown", "backend": "z3"}"#), "planted unknown");
}

/// An answer the script never prints, though it holds the word, fails too.
#[test]
#[should_panic(expected = "undecided: rs_ecrl_buf_1 at a pitch of 14 tracks")]
fn a_garbled_answer_fails_the_sweep_instead_of_counting_as_unsat() {
    placed_or_unsat(planted(r#"{"status": "unsatisfiable", "core": ["pitch_band"]}"#), "planted garbage");
}

/// The control: the script's unsat answer is the unsat that ends the walk.
#[test]
fn an_unsat_answer_ends_the_walk_down() {
    assert!(placed_or_unsat(planted(r#"{"status": "unsat", "backend": "z3", "core": ["pitch_band"]}"#), "planted unsat").is_none());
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

/// Both DRC tools on every drawing: the drawings copied into one layout
/// (klayout::merge_batch), then Magic (full style) and KLayout each run once
/// on it, side by side, and report each drawing on its own. Returns, per
/// drawing, the misses: disallowed rules, or a Magic run that shows no tap
/// rule (full style did not run); and each tool's reports, Magic's first.
/// `tag` names the run folders.
fn check_all(tag: &str, drawings: &[Drawing]) -> (Vec<(String, Vec<String>)>, [Vec<magic::DrcReport>; 2]) {
    let list: Vec<(PathBuf, String)> = drawings.iter().map(|d| (d.gds.clone(), d.cell.clone())).collect();
    let batch = klayout::merge_batch(&kit(), &list, &run(&format!("{tag}-batch"))).unwrap();
    let (m, k) = std::thread::scope(|s| {
        let m = s.spawn(|| magic::drc_merged(&kit(), &batch, &run(&format!("{tag}-drc-magic"))).unwrap());
        let k = s.spawn(|| klayout::drc_merged(&kit(), &batch, &run(&format!("{tag}-drc-klayout"))).unwrap());
        (m.join().unwrap(), k.join().unwrap())
    });
    assert_eq!((m.len(), k.len()), (drawings.len(), drawings.len()));
    let misses = drawings
        .iter()
        .zip(m.iter().zip(&k))
        .map(|(d, (mr, kr))| {
            let mut v = disallowed(mr);
            if !mr.has_rule("nwell.4") {
                v.push(format!("magic shows no nwell.4 on the lone cell: full style did not run\n{}", mr.summary()));
            }
            v.extend(disallowed(kr));
            (d.label.clone(), v)
        })
        .collect();
    (misses, [m, k])
}

/// One cell placed at every pitch from its smallest up to the library pitch.
struct Placed {
    cell: String,
    /// The smallest placed pitch (one below: unsat with both back ends).
    min: i64,
    /// (pitch, back end, drawing) for every pitch min..=library, both back ends.
    drawings: Vec<(i64, Backend, Library)>,
}

/// One back end's walk of a cell: its smallest placed pitch and (pitch, back
/// end, drawing) at every pitch from it up to the library pitch.
type Walk = (i64, Vec<(i64, Backend, Library)>);

/// Walks `cell` down from the library pitch with `backend` until `build`
/// says unsat: the smallest placed pitch, and a drawing at every pitch from
/// it up to the library pitch.
fn walk_down(cell: &str, backend: Backend) -> Walk {
    let mut drawings = Vec::new();
    let mut p = tp::PITCH_TRACKS;
    while let Some(lib) = draw(cell, p, backend) {
        drawings.push((p, backend, lib));
        p -= 1;
        assert!(p > tp::BAND_LO + tp::ABOVE_BAND, "{cell} placed with an empty data band ({})", backend.flag());
    }
    (p + 1, drawings)
}

/// The two back ends' walks of one cell must agree: z3's smallest placed
/// pitch is the smallest, and CP-SAT is unsat one below it and sat at every
/// pitch from it up (a wider pitch only adds band tracks, so what placed
/// still places). CP-SAT walks down on its own, so a pitch it places below
/// z3's smallest, or a pitch at or above it where it stops, is named.
fn agree(cell: &str, z3: Walk, cpsat: Walk) -> Placed {
    let (min, mut drawings) = z3;
    assert!(min <= tp::PITCH_TRACKS, "{cell} does not place at the library pitch {} (z3)", tp::PITCH_TRACKS);
    let (cmin, mut c) = cpsat;
    assert!(cmin >= min, "{cell}: pitch {} placed with cpsat but is unsat with z3", min - 1);
    assert!(cmin <= min, "{cell}: pitch {} unsat with cpsat, placed with z3 (smallest {min})", cmin - 1);
    c.reverse();
    drawings.extend(c);
    Placed { cell: cell.to_string(), min, drawings }
}

/// Every library cell placed down to its smallest pitch with both back
/// ends, once per test binary (both tests use it): each (cell, back end)
/// walk a job, two at a time, so that one cell's two walks can run side by
/// side.
fn placed() -> &'static [Placed] {
    static PLACED: OnceLock<Vec<Placed>> = OnceLock::new();
    PLACED.get_or_init(|| {
        let names: Vec<String> = cells::library_cells().unwrap().into_iter().map(|s| s.name).collect();
        let jobs: Vec<(usize, Backend)> = (0..names.len()).flat_map(|i| [(i, Backend::Z3), (i, Backend::CpSat)]).collect();
        let next = AtomicUsize::new(0);
        let walks: Mutex<Vec<(usize, Backend, Walk)>> = Mutex::new(Vec::new());
        std::thread::scope(|s| {
            for _ in 0..2 {
                s.spawn(|| loop {
                    let k = next.fetch_add(1, Ordering::SeqCst);
                    let Some(&(i, b)) = jobs.get(k) else { break };
                    let w = walk_down(&names[i], b);
                    walks.lock().unwrap().push((i, b, w));
                });
            }
        });
        let mut walks = walks.into_inner().unwrap();
        names
            .iter()
            .enumerate()
            .map(|(i, n)| {
                let mut take = |b: Backend| {
                    let k = walks.iter().position(|w| w.0 == i && w.1 == b).unwrap_or_else(|| panic!("{n}: no {} walk", b.flag()));
                    walks.swap_remove(k).2
                };
                let z3 = take(Backend::Z3);
                let cpsat = take(Backend::CpSat);
                agree(n, z3, cpsat)
            })
            .collect()
    })
}

/// agree() on each side of its verdict, on made-up walks (no drawings): the
/// same smallest pitch passes; CP-SAT stopping one pitch lower or higher, or
/// z3 not placing at the library pitch, fails and says which.
#[test]
fn both_back_ends_walks_must_stop_at_the_same_pitch() {
    let walk = |min: i64| -> Walk { (min, Vec::new()) };
    let p = tp::PITCH_TRACKS - 2;
    assert_eq!(agree("c", walk(p), walk(p)).min, p);
    let top = tp::PITCH_TRACKS + 1;
    for (z, c, words) in [
        (p, p - 1, format!("pitch {} placed with cpsat but is unsat with z3", p - 1)),
        (p, p + 1, format!("pitch {p} unsat with cpsat, placed with z3")),
        (top, top, "does not place at the library pitch".to_string()),
    ] {
        let Err(e) = std::panic::catch_unwind(|| agree("c", walk(z), walk(c)).min) else { panic!("z3 {z}, cpsat {c}: passed") };
        let m = e.downcast_ref::<String>().cloned().unwrap_or_default();
        assert!(m.contains(&words), "z3 {z}, cpsat {c}: {m}");
    }
}

/// CPU seconds (user + system) of this process and the children it waited
/// for (the solver, Magic, KLayout), from /proc/self/stat (clock ticks of
/// 1/100 s, Linux's USER_HZ).
fn cpu_seconds() -> f64 {
    let stat = std::fs::read_to_string("/proc/self/stat").unwrap_or_default();
    let after = stat.rsplit_once(')').map(|x| x.1).unwrap_or("");
    let f: Vec<f64> = after.split_whitespace().map(|x| x.parse().unwrap_or(0.0)).collect();
    // after the name: state is field 3; utime, stime, cutime, cstime are 14..=17
    if f.len() < 15 {
        return 0.0;
    }
    (f[11] + f[12] + f[13] + f[14]) / 100.0
}

#[test]
fn every_placed_pitch_draws_a_cell_that_both_drc_tools_pass() {
    let cpu0 = cpu_seconds();
    let mut drawings = Vec::new();
    for pl in placed() {
        eprintln!("{}: smallest placed pitch {} tracks ({} unsat with z3 and cpsat); library pitch {}", pl.cell, pl.min, pl.min - 1, tp::PITCH_TRACKS);
        // Identical drawings (same GDS bytes) are checked once.
        let mut seen: Vec<Vec<u8>> = Vec::new();
        let before = drawings.len();
        for (p, b, lib) in &pl.drawings {
            let bytes = rotary_slice::views::gds::bytes(lib).unwrap();
            if !seen.contains(&bytes) {
                seen.push(bytes);
                let tag = format!("pitch-gds-{}-{p}-{}", pl.cell, b.flag());
                drawings.push(write(&tag, format!("{} at pitch {p} ({})", pl.cell, b.flag()), &pl.cell, lib));
            }
        }
        // Every pitch has a drawing of its own (heights differ).
        assert!(drawings.len() - before >= (tp::PITCH_TRACKS - pl.min + 1) as usize);
        eprintln!("{}: {} drawings, {} distinct", pl.cell, pl.drawings.len(), drawings.len() - before);
    }
    let (results, _) = check_all("pitch-sweep", &drawings);
    let bad: Vec<String> = results.iter().filter(|(_, m)| !m.is_empty()).map(|(l, m)| format!("{l}:\n  {}", m.join("\n  "))).collect();
    eprintln!("sweep: {} drawings checked; CPU of this test binary so far {:.0} s (this test since its start {:.0} s)", drawings.len(), cpu_seconds(), cpu_seconds() - cpu0);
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
    let pl = placed().iter().find(|pl| pl.cell == spec.name).unwrap();
    let at = |pitch: i64| pl.drawings.iter().find(|d| d.0 == pitch && d.1 == Backend::Z3).unwrap().2.clone();
    let good = at(p);
    // At the smallest pitch a gate pad sits on the top band track, under the p+ strip.
    let pmin = pl.min;
    let mut low = at(pmin);
    let c = &mut low.cells[0];
    let y0 = tp::pdiff_y0(pmin);
    let s = c.shapes.iter_mut().find(|s| s.layer == Layer::Diff && s.rect.y0 == y0).expect("the p+ strip");
    s.rect.y0 -= 5;
    let dir = run("pitch-gate-build");
    let built = cells::build_library(p, Backend::Z3, &dir, false).unwrap();
    let m1 = support::faults::planted(&built, &["met1_spacing"], &dir.join("damage"))
        .unwrap()
        .into_iter()
        .find(|d| d.structure() == spec.name)
        .expect("the met1_spacing copy of the lone cell");
    // the two planted copies are written marked as test bugs (tests/support)
    let bug = |tag: &str, label: String, p: support::faults::Planted| {
        let gds = support::faults::write_gds(&p, &run(tag)).unwrap();
        Drawing { label, cell: p.top, gds }
    };
    let drawings = vec![
        write("pitch-gate-good", format!("{} at pitch {p}", spec.name), &spec.name, &good),
        bug("pitch-gate-pdiff", format!("{} at pitch {pmin}, p+ strip 5 nm lower", spec.name), support::faults::mark(&low, "pdiff_lowered", &spec.name, &spec.name)),
        bug("pitch-gate-met1", format!("{} at pitch {p}, met1 5 nm under m1.2", spec.name), m1),
    ];
    let (r, [batch_magic, batch_klayout]) = check_all("pitch-gate", &drawings);
    // The batches count on each drawing what each tool finds on it alone:
    // the same rules, the same number of items, in the same order of drawings.
    for (k, d) in drawings.iter().enumerate() {
        let alone = [
            magic::drc(&kit(), &d.gds, &d.cell, &run(&format!("pitch-gate-alone-{k}-drc-magic"))).unwrap(),
            klayout::drc(&kit(), &d.gds, &d.cell, &run(&format!("pitch-gate-alone-{k}-drc-klayout"))).unwrap(),
        ];
        for (b, a) in [&batch_magic[k], &batch_klayout[k]].into_iter().zip(&alone) {
            assert_eq!(b.rules, a.rules, "{}: the {} batch counted other items than a run on it alone", d.label, a.tool);
            assert_eq!((b.tool.as_str(), b.top.as_str(), b.gds.as_path()), (a.tool.as_str(), d.cell.as_str(), d.gds.as_path()));
        }
    }
    let tools = |m: &Vec<String>, t: &str| m.iter().any(|x| x.starts_with(&format!("{t}:")));
    assert!(tools(&r[1].1, "magic"), "magic let the lower p+ strip pass: {:?}", r[1].1);
    // The template keeps exactly licon.9 + nsd.5a between that pad and the
    // strip: 5 nm less is the error of issue 5.
    assert!(r[1].1.iter().any(|x| x.contains("licon.9 + psdm.5a")), "{:?}", r[1].1);
    assert!(tools(&r[2].1, "magic") && tools(&r[2].1, "klayout"), "met1 5 nm under m1.2 passed a tool: {:?}", r[2].1);
}
