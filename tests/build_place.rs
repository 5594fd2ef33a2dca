//! The placement model (src/place): posed from each cell's hand schematic,
//! solved by both back ends, checked by our own checker.
//!
//! - Every library cell places at its smallest pitch (MIN_PITCH) and at the
//!   library's pitch with both back ends, and one track below its smallest
//!   pitch the whole model is unsat with a `pitch_` constraint in its core;
//!   `rotary build cell` says so and writes nothing.
//! - The checker rejects a wrong answer for each kind of constraint and names
//!   it; the whole model, with the same answers fixed, agrees (sat for the
//!   good ones, a core of the same kind for the wrong ones).
//! - The whole model names every constraint; a fixed order is written unnamed.
//! - order.rs: Euler trails cover each strip with the fewest trails; every
//!   candidate order is legal; the full adder's strip splits into its sum and
//!   carry trees, the XOR2's into its two stack levels.
//! - Every cell places at the library pitch on a candidate order (work limits
//!   by count), the 24-device merged full adder included, with both back ends.
//!
//! Solves are shared between the tests (one per cell, pitch and back end).

use rotary_slice::cells::{self, ecrl, template};
use rotary_slice::place::check::check;
use rotary_slice::place::order;
use rotary_slice::place::solve::{order_limit, place, Answer, Backend, Found};
use rotary_slice::place::{smt, Place, Problem, Seg, SegId, Solution, Strip, Template, Wire};
use rotary_slice::{paths, spice, views};
use std::collections::{BTreeMap, BTreeSet};
use std::process::Command;
use std::sync::{Arc, Mutex, OnceLock};
use std::time::Instant;

/// The smallest pitch at which each library cell places (docs/slice.md).
const MIN_PITCH: [(&str, i64); 5] =
    [("rs_ecrl_buf_1", 15), ("rs_ecrl_and2_1", 18), ("rs_ecrl_or2_1", 18), ("rs_ecrl_xor2_1", 18), ("rs_ecrl_fa_1", 22)];

const BACKENDS: [Backend; 2] = [Backend::Z3, Backend::CpSat];

fn min_pitch(cell: &str) -> i64 {
    MIN_PITCH.iter().find(|c| c.0 == cell).unwrap_or_else(|| panic!("{cell}: add its smallest pitch to MIN_PITCH")).1
}

fn library() -> Vec<String> {
    cells::library_cells().unwrap().into_iter().map(|s| s.name).collect()
}

fn slice(pitch: i64) -> Template {
    Template { pitch, band_lo: template::BAND_LO, above_band: template::ABOVE_BAND }
}

/// The problem of a library cell at a pitch, posed as cells::build poses it.
fn problem(cell: &str, pitch: i64) -> Problem {
    let spec = cells::cell_spec(cell).unwrap();
    let sub = spice::read_cell(&paths::schematic(&spec.name), &spec.name).unwrap();
    let pins: Vec<_> = spec.windows.iter().map(|(n, s, k, c)| (n.as_str(), *s, template::window(*k, *c))).collect();
    let suffix = rotary_slice::spec::Spec::load().unwrap().library.complement_suffix;
    Problem::from_schematic(&sub, slice(pitch), &["PC", "VGND", "VPB"], &pins, &suffix).unwrap()
}

struct Placed {
    problem: Problem,
    answer: Answer,
    found: Option<Found>,
}

/// `place` of a library cell, solved once per (cell, pitch, back end) for all
/// the tests of this file.
fn placed(cell: &str, pitch: i64, backend: Backend) -> Arc<Placed> {
    type Slot = Arc<OnceLock<Arc<Placed>>>;
    static SOLVED: OnceLock<Mutex<BTreeMap<(String, i64, &'static str), Slot>>> = OnceLock::new();
    let slot = SOLVED.get_or_init(Default::default).lock().unwrap().entry((cell.to_string(), pitch, backend.flag())).or_default().clone();
    slot.get_or_init(|| {
        let p = problem(cell, pitch);
        let dir = paths::run_dir("test-place", &format!("{cell}-{pitch}-{}", backend.flag())).unwrap();
        let t = Instant::now();
        let (answer, found) = place(&p, backend, &dir).unwrap();
        eprintln!("{cell} at {pitch} ({}): {found:?} in {:.1} s", backend.flag(), t.elapsed().as_secs_f64());
        Arc::new(Placed { problem: p, answer, found })
    })
    .clone()
}

/// A placed cell's solution, checked.
fn sat(cell: &str, pitch: i64, backend: Backend) -> (Arc<Placed>, Solution) {
    let r = placed(cell, pitch, backend);
    match &r.answer {
        Answer::Sat(s) => {
            check(&r.problem, s).unwrap_or_else(|e| panic!("{cell} at {pitch} ({}): the answer fails the checker: {e:#}", backend.flag()));
            let s = s.clone();
            (r, s)
        }
        other => panic!("{cell} at {pitch} ({}): {other:?}, expected sat", backend.flag()),
    }
}

// ---------------------------------------------------------------------------
// 1. Each library cell: smallest pitch, one below, the library pitch, the CLI.

#[test]
fn every_library_cell_has_its_smallest_pitch_in_the_table() {
    let names = library();
    assert_eq!(names.len(), MIN_PITCH.len(), "library {names:?} against MIN_PITCH {MIN_PITCH:?}");
    for n in &names {
        assert!(min_pitch(n) <= template::PITCH_TRACKS);
    }
    // The library pitch is the smallest at which every cell places.
    assert_eq!(names.iter().map(|n| min_pitch(n)).max(), Some(template::PITCH_TRACKS));
}

#[test]
fn each_cell_places_at_its_smallest_pitch_with_both_back_ends() {
    for cell in library() {
        for b in BACKENDS {
            let (r, s) = sat(&cell, min_pitch(&cell), b);
            assert!(r.found.is_some());
            assert!(s.width <= r.problem.max_slots);
        }
    }
}

/// One track below each cell's smallest pitch `place` finds nothing on a
/// candidate order and the whole model is unsat, a `pitch_` constraint in its
/// core. (One test per back end: the cores take most of this file's time.)
fn unsat_one_track_below(b: Backend) {
    for cell in library() {
        let p = min_pitch(&cell) - 1;
        let r = placed(&cell, p, b);
        match &r.answer {
            Answer::Unsat(core) => {
                // only the whole model says unsat
                assert_eq!(r.found, None);
                assert!(core.iter().any(|c| c.starts_with("pitch_")), "{cell} at {p} ({}): core {core:?}", b.flag());
                assert!(!core.iter().any(|c| c == "restricted_order"), "{core:?}");
                eprintln!("{cell} at {p} ({}): core {core:?}", b.flag());
            }
            other => panic!("{cell} at {p} ({}): {other:?}, expected unsat", b.flag()),
        }
    }
}

#[test]
fn one_track_below_the_smallest_pitch_the_whole_model_is_unsat_and_names_the_pitch_z3() {
    unsat_one_track_below(Backend::Z3);
}

#[test]
fn one_track_below_the_smallest_pitch_the_whole_model_is_unsat_and_names_the_pitch_cpsat() {
    unsat_one_track_below(Backend::CpSat);
}

/// At the library pitch every cell is placed by a candidate order, each try
/// bounded by its work limit (the whole model of the full adder, 24
/// devices, is out of reach: docs/slice.md).
#[test]
fn each_cell_places_at_the_library_pitch_on_a_candidate_order_with_both_back_ends() {
    for cell in library() {
        for b in BACKENDS {
            let (r, _) = sat(&cell, template::PITCH_TRACKS, b);
            assert!(matches!(r.found, Some(Found::Order(_))), "{cell} ({}): {:?} (work limit {} per candidate)", b.flag(), r.found, order_limit(b));
        }
    }
}

#[test]
fn build_cell_below_the_smallest_pitch_says_unsat_and_writes_no_gds() {
    for cell in library() {
        let p = min_pitch(&cell) - 1;
        let gds = paths::build().join("cell").join(format!("{cell}_p{p}.gds"));
        let _ = std::fs::remove_file(&gds);
        let o = Command::new(env!("CARGO_BIN_EXE_rotary"))
            .args(["build", "cell", "--cell", &cell, "--pitch", &p.to_string()])
            .output()
            .unwrap();
        let err = String::from_utf8_lossy(&o.stderr);
        assert!(!o.status.success(), "{cell} at {p}: exit status {:?}", o.status);
        let line = err.lines().find(|l| l.contains("unsat")).unwrap_or_else(|| panic!("{cell} at {p}: no line with unsat in {err}"));
        assert!(line.contains("not widened"), "{line}");
        assert!(line.contains("pitch_"), "{line}");
        assert!(!gds.exists(), "{}: written for an unsat pitch", gds.display());
    }
}

/// Every label of each cell drawn at the library pitch lies on a pin shape of
/// its layer (the GDS writer refuses one that does not; read back here).
#[test]
fn each_cell_drawn_at_the_library_pitch_has_its_labels_on_pin_shapes() {
    for spec in cells::library_cells().unwrap() {
        let (r, s) = sat(&spec.name, template::PITCH_TRACKS, Backend::Z3);
        let routed = check(&r.problem, &s).unwrap();
        let sub = spice::read_cell(&paths::schematic(&spec.name), &spec.name).unwrap();
        let drawn = ecrl::draw(&sub, &r.problem, &s, &routed, &spec.pins).unwrap();
        let labels: BTreeSet<&str> = drawn.cell.labels.iter().map(|l| l.text.as_str()).collect();
        for (pin, _) in &spec.pins {
            assert!(labels.contains(pin.as_str()), "{}: no label {pin}", spec.name);
        }
        let lib = rotary_slice::geom::Library { name: "test".into(), cells: vec![drawn.cell] };
        let bytes = views::gds::bytes(&lib).unwrap();
        let bad = views::gds::texts_off_pin_shapes(&bytes).unwrap();
        assert!(bad.is_empty(), "{}: {bad:?}", spec.name);
    }
}

// ---------------------------------------------------------------------------
// 2. The checker rejects a wrong answer for each kind of constraint.

fn term(p: &Problem, name: &str) -> usize {
    let ts = p.terminals();
    ts.iter().position(|t| p.term_name(t) == name).unwrap_or_else(|| panic!("no terminal {name}"))
}

fn dev(p: &Problem, name: &str) -> usize {
    p.devices.iter().position(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
}

/// "X_N_M1" -> (X_N, met1, 1).
fn seg(p: &Problem, name: &str) -> SegId {
    let (net, tag) = name.rsplit_once('_').unwrap();
    let wire = if tag.starts_with('L') { Wire::Li1 } else { Wire::Met1 };
    let id = (p.net_id(net).unwrap_or_else(|| panic!("no net {net}")), wire, tag[1..].parse().unwrap());
    assert_eq!(p.seg_name(id), name);
    id
}

/// Sets each segment's ends to the columns of its outermost terminals (the
/// `ends` constraint), after devices or the width moved.
fn fit_ends(p: &Problem, s: &mut Solution) {
    s.fit_ends(p);
}

/// Adds segment `name` on `track` with its terminals, ends fitted.
fn add_seg(p: &Problem, s: &mut Solution, name: &str, track: i64, terms: &[&str]) {
    let id = seg(p, name);
    assert!(s.segs.insert(id, Seg { track, lo: 0, hi: 0 }).is_none(), "{name} is in use already");
    for t in terms {
        s.attach.insert((term(p, t), id));
    }
    fit_ends(p, s);
}

fn detach(p: &Problem, s: &mut Solution, t: &str, sg: &str) {
    assert!(s.attach.remove(&(term(p, t), seg(p, sg))), "{t} is not on {sg}");
}

/// Renames segments (`from` -> `to`, all at once), with their attachments.
fn rename(p: &Problem, s: &mut Solution, moves: &[(&str, &str)]) {
    let ids: Vec<(SegId, SegId)> = moves.iter().map(|(a, b)| (seg(p, a), seg(p, b))).collect();
    let map = |id: SegId| ids.iter().find(|x| x.0 == id).map_or(id, |x| x.1);
    s.segs = s.segs.iter().map(|(&id, &sg)| (map(id), sg)).collect();
    s.attach = s.attach.iter().map(|&(t, id)| (t, map(id))).collect();
}

fn track(p: &Problem, s: &mut Solution, sg: &str, t: i64) {
    s.segs.get_mut(&seg(p, sg)).unwrap_or_else(|| panic!("{sg} not in use")).track = t;
}

fn pad(p: &Problem, s: &mut Solution, d: &str, t: i64) {
    s.places[dev(p, d)].pad = t;
}

/// AND2 at 24 tracks (the library pitch when it was written): z3's answer
/// (place, candidate 0) written out, so that each mutation below stays exact
/// when the solver's choice or the library pitch changes.
/// It has a series node (xn_stack_ab, no strap), a shared node (X at column
/// 6), several segments per net, straps from both strips, mcons and pins.
///
/// ```text
/// slot     0          1          2          3        (width 4)
/// P     XMP1 [X|PC] XMP2 [PC|X_N]
/// N     XMN3 [X_N|xn] XMN4 [xn|VGND] XMN1 [VGND|X] XMN2 [X|VGND]
/// ```
fn and2_base() -> (Problem, Solution) {
    let p = problem("rs_ecrl_and2_1", 24);
    // (device, slot, flip, pad)
    let places = [
        ("XMP1", 0, true, 7),
        ("XMP2", 1, false, 15),
        ("XMN1", 2, false, 6),
        ("XMN2", 3, true, 11),
        ("XMN3", 0, true, 4),
        ("XMN4", 1, true, 9),
    ];
    let segs: [(&str, i64, &[&str]); 8] = [
        ("A_M0", 4, &["pin_A_l", "g_XMN3"]),
        ("A_N_M0", 6, &["pin_A_N_l", "g_XMN1"]),
        ("B_M0", 9, &["pin_B_l", "g_XMN4"]),
        ("B_N_M0", 11, &["pin_B_N_l", "g_XMN2"]),
        ("X_M0", 15, &["d_XMP1", "g_XMP2", "d_XMN1"]),
        ("X_M1", 4, &["d_XMN2", "pin_X_r"]),
        ("X_N_L0", 7, &["g_XMP1", "d_XMP2", "d_XMN3"]),
        ("X_N_M0", 7, &["g_XMP1", "pin_X_N_r"]),
    ];
    assert_eq!(places.len(), p.devices.len());
    let mut s = Solution { places: vec![Place { slot: 0, flip: false, pad: 0 }; places.len()], width: 4, segs: BTreeMap::new(), attach: BTreeSet::new() };
    for (d, slot, flip, pad) in places {
        s.places[dev(&p, d)] = Place { slot, flip, pad };
    }
    for (name, t, terms) in segs {
        add_seg(&p, &mut s, name, t, terms);
    }
    (p, s)
}

/// Answers built from the AND2 base: good ones (each a step before a
/// mutation) and wrong ones with the constraint the checker must name.
#[derive(Default)]
struct Cases {
    good: Vec<(&'static str, Problem, Solution)>,
    bad: Vec<(&'static str, Problem, Solution, &'static str)>,
}

impl Cases {
    /// A step that must keep the answer good (so that the mutation after it
    /// is the only fault).
    fn good(&mut self, what: &'static str, p: &Problem, s: &Solution) {
        self.good.push((what, p.clone(), s.clone()));
    }
    /// A wrong answer; the checker's error must name `want`.
    fn bad(&mut self, what: &'static str, p: &Problem, s: &Solution, want: &'static str) {
        self.bad.push((what, p.clone(), s.clone(), want));
    }
}

#[test]
fn the_and2_base_answer_passes_the_checker() {
    let (p, s) = and2_base();
    let r = check(&p, &s).unwrap();
    // the features the mutations rely on
    assert_eq!(r.nodes[&(Strip::N, 1)], p.net_id("xn_stack_ab").unwrap());
    assert!(!r.straps.iter().any(|st| st.net == p.net_id("xn_stack_ab").unwrap()), "the series node has no strap");
    assert_eq!(r.straps.len(), 4);
    assert_eq!(r.mcons.len(), 9);
    assert_eq!((p.template.band_lo, p.template.band_hi()), (4, 16));
}

/// One wrong answer per kind of constraint, each built so that, where the
/// rules allow, only that constraint breaks (the comments say what else must
/// go with it).
fn and2_cases() -> Cases {
    let mut c = Cases::default();
    let (p, base) = and2_base();
    c.good("the AND2 base", &p, &base);
    let (blo, bhi) = (p.template.band_lo, p.template.band_hi());

    // width_max: wider than the bound; the right pins follow the edge.
    let mut s = base.clone();
    s.width = p.max_slots + 1;
    fit_ends(&p, &mut s);
    c.bad("width over the bound", &p, &s, "width_max");

    // slot_range: one slot narrower, XMN2 in the slot that is gone (its
    // gate wire B_N then also reaches the edge: a gate is always on a wire).
    let mut s = base.clone();
    s.width -= 1;
    fit_ends(&p, &mut s);
    c.bad("a device outside the width", &p, &s, "slot_range_XMN2");

    // order_: XMN2 (X | VGND like XMN1) in XMN1's slot, same nets on each side.
    let mut s = base.clone();
    let (a, b) = (dev(&p, "XMN1"), dev(&p, "XMN2"));
    s.places[b].slot = s.places[a].slot;
    s.places[b].flip = s.places[a].flip;
    fit_ends(&p, &mut s);
    c.bad("two nfets in one slot", &p, &s, "order_n");

    // share: XMN4 flipped: VGND meets XMN3's xn, xn meets XMN1's VGND (the
    // series node's two terminals part with it).
    let mut s = base.clone();
    let a = dev(&p, "XMN4");
    s.places[a].flip = !s.places[a].flip;
    c.bad("a flip that breaks sharing", &p, &s, "share");

    // band_lo_pad: A's pad and its wire under the band (the wire and A's pin
    // window go with it: a pad is always on a wire, a pin window in the band).
    let mut s = base.clone();
    pad(&p, &mut s, "XMN3", blo - 1);
    track(&p, &mut s, "A_M0", blo - 1);
    c.bad("a pad under the band", &p, &s, "band_lo_pad_XMN3");

    // pitch_window: X's output window moved to the band's top track and the
    // one above, its wire with it (good: the window reaches the band); then
    // one track higher, wholly over the band.
    let mut s = base.clone();
    let mut q = p.clone();
    let k = q.pins.iter().position(|x| q.nets[x.net] == "X").unwrap();
    (q.pins[k].lo, q.pins[k].hi) = (bhi, bhi + 1);
    // X leaves on X_M0, raised with XMP2's pad to the top track; X_M1 goes.
    let m1 = seg(&q, "X_M1");
    s.segs.remove(&m1);
    s.attach.retain(|&(_, id)| id != m1);
    pad(&q, &mut s, "XMP2", bhi);
    track(&q, &mut s, "X_M0", bhi);
    s.attach.insert((term(&q, "pin_X_r"), seg(&q, "X_M0")));
    fit_ends(&q, &mut s);
    c.good("X's window on the band's top track", &q, &s);
    (q.pins[k].lo, q.pins[k].hi) = (bhi + 1, bhi + 2);
    c.bad("a pin window over the band", &q, &s, "pitch_window_pin_X_r");
    // band_lo_window: A's window one track lower (good: it still holds A's
    // wire on the band's bottom track), then one more, wholly under the band.
    let mut q = p.clone();
    let k = q.pins.iter().position(|x| q.nets[x.net] == "A").unwrap();
    (q.pins[k].lo, q.pins[k].hi) = (blo - 1, blo);
    c.good("A's window reaching the band's bottom track", &q, &base);
    (q.pins[k].lo, q.pins[k].hi) = (blo - 2, blo - 1);
    c.bad("a pin window under the band", &q, &base, "band_lo_window_pin_A_l");

    // pitch_pad: XMP2's pad and its wire over the band.
    let mut s = base.clone();
    pad(&p, &mut s, "XMP2", bhi + 1);
    track(&p, &mut s, "X_M0", bhi + 1);
    c.bad("a pad over the band", &p, &s, "pitch_pad_XMP2");

    // poly2: XMP2's pad one track over XMN4's in slot 1 (their mcons, one
    // column, meet too).
    let mut s = base.clone();
    let nfet = s.places[dev(&p, "XMN4")].pad;
    pad(&p, &mut s, "XMP2", nfet + 1);
    track(&p, &mut s, "X_M0", nfet + 1);
    c.bad("a pfet pad one track over its nfet pad", &p, &s, "poly2_XMN4_XMP2");

    // band_lo_wire: X's output wire under the band (its pin window is not).
    let mut s = base.clone();
    track(&p, &mut s, "X_M1", blo - 1);
    c.bad("a wire under the band", &p, &s, "band_lo_wire_X_M1");

    // pitch_wire: first XMP2's gate onto a li1 wire of its own (still good),
    // then X_M0, which carries no pad, over the band.
    let mut s = base.clone();
    add_seg(&p, &mut s, "X_L0", 15, &["d_XMP1", "g_XMP2"]);
    detach(&p, &mut s, "g_XMP2", "X_M0");
    c.good("XMP2's gate on X_L0", &p, &s);
    track(&p, &mut s, "X_M0", bhi + 1);
    c.bad("a wire over the band", &p, &s, "pitch_wire_X_M0");

    // edge: a li1 wire (no pin) reaching the left edge (past its terminals).
    let mut s = base.clone();
    s.segs.get_mut(&seg(&p, "X_N_L0")).unwrap().lo = -1;
    c.bad("a non-pin wire at the edge", &p, &s, "edge_X_N_L0");

    // span: a li1 wire of one column (on X's shared node).
    let mut s = base.clone();
    add_seg(&p, &mut s, "X_L0", 10, &["d_XMN1"]);
    c.bad("a one-column wire", &p, &s, "span_X_L0");

    // seg_order: a net's second li1 wire in use without its first.
    let mut s = base.clone();
    rename(&p, &mut s, &[("X_N_L0", "X_N_L1")]);
    c.bad("segment 1 without segment 0", &p, &s, "seg_order_X_N_L1");
    // seg_order: segment 1 left of segment 0.
    let mut s = base.clone();
    rename(&p, &mut s, &[("X_M0", "X_M1"), ("X_M1", "X_M0")]);
    c.bad("segments out of order", &p, &s, "seg_order_X_M1");

    // A segment the model does not have: A has two terminals, one wire a layer.
    let mut s = base.clone();
    rename(&p, &mut s, &[("A_M0", "A_M1")]);
    c.bad("a segment the model lacks", &p, &s, "seg_A_M1");

    // ends: a wire one column wider than its terminals.
    let mut s = base.clone();
    s.segs.get_mut(&seg(&p, "X_M1")).unwrap().lo -= 1;
    c.bad("a wire past its terminals", &p, &s, "ends_X_M1");

    // attach: XMP1's pad off its wires' track.
    let mut s = base.clone();
    pad(&p, &mut s, "XMP1", 8);
    c.bad("a pad off its wire", &p, &s, "attach_g_XMP1");

    // attach: a pin outside its window (the problem's window moved).
    let t = base.segs[&seg(&p, "A_M0")].track;
    let mut p2 = p.clone();
    let a = p.net_id("A").unwrap();
    for pin in p2.pins.iter_mut().filter(|q| q.net == a) {
        (pin.lo, pin.hi) = (t + 1, t + 1);
    }
    c.bad("a pin outside its window", &p2, &base, "attach_pin_A_l");

    // attach: one terminal on met1 on two tracks (it has one mcon).
    let mut s = base.clone();
    s.attach.insert((term(&p, "d_XMN1"), seg(&p, "X_M1")));
    c.bad("a terminal on met1 on two tracks", &p, &s, "attach_d_XMN1");

    // connect: XMP2's gate dropped from X_M0 (its ends stay).
    let mut s = base.clone();
    detach(&p, &mut s, "g_XMP2", "X_M0");
    c.bad("a gate on no wire", &p, &s, "connect_X");

    // connect: a slot opened between XMN3 and XMN4: the series node, with no
    // strap, falls apart. A li1 wire on both of its terminals mends it.
    let mut s = base.clone();
    let from = s.places[dev(&p, "XMN4")].slot;
    for a in p.strip_devices(Strip::N) {
        if s.places[a].slot >= from {
            s.places[a].slot += 1;
        }
    }
    s.width += 1;
    fit_ends(&p, &mut s);
    c.bad("a series node whose devices are apart", &p, &s, "connect_xn_stack_ab");
    add_seg(&p, &mut s, "xn_stack_ab_L0", 5, &["s_XMN3", "d_XMN4"]);
    c.good("the series node on a li1 wire", &p, &s);

    // li1_li1: a second X_N li1 wire on the first one's track.
    let mut s = base.clone();
    add_seg(&p, &mut s, "X_N_L1", 7, &["g_XMP1", "d_XMP2"]);
    c.bad("two li1 wires on one track", &p, &s, "li1_li1_X_N_L0_X_N_L1");

    // m1_m1: an X_N met1 wire from its nfet to its pfet on track 12 (good),
    // then on B_N's track 11.
    let mut s = base.clone();
    rename(&p, &mut s, &[("X_N_M0", "X_N_M1")]);
    add_seg(&p, &mut s, "X_N_M0", 12, &["d_XMN3", "d_XMP2"]);
    c.good("a second X_N met1 wire on track 12", &p, &s);
    track(&p, &mut s, "X_N_M0", 11);
    c.bad("two met1 wires on one track", &p, &s, "m1_m1_B_N_M0_X_N_M0");

    // pair_apart: B_N's wire (and pad) moved next to B's, inside its window.
    let mut s = base.clone();
    let t = base.segs[&seg(&p, "B_M0")].track + 1;
    track(&p, &mut s, "B_N_M0", t);
    pad(&p, &mut s, "XMN2", t);
    c.bad("the rails of a pair side by side", &p, &s, "pair_apart_B_M0_B_N_M0");

    // li1_pad: B's pad one track from the X_N li1 wire passing over it.
    let mut s = base.clone();
    pad(&p, &mut s, "XMN4", 8);
    track(&p, &mut s, "B_M0", 8);
    c.bad("a li1 wire beside another net's pad", &p, &s, "li1_pad_X_N_L0_XMN4");

    // li1_strap: an X li1 wire across X_N's pull-up strap.
    let mut s = base.clone();
    add_seg(&p, &mut s, "X_L0", 12, &["d_XMP1", "d_XMN1"]);
    c.bad("a li1 wire across a strap", &p, &s, "li1_strap_X_L0");

    // strap_strap: X down to track 13 (good), then an X_N met1 wire on track
    // 15 from its nfet: at column 0 X_N's strap climbs past X's.
    let mut s = base.clone();
    pad(&p, &mut s, "XMP2", 13);
    track(&p, &mut s, "X_M0", 13);
    c.good("X on track 13", &p, &s);
    rename(&p, &mut s, &[("X_N_M0", "X_N_M1")]);
    add_seg(&p, &mut s, "X_N_M0", 15, &["d_XMN3", "d_XMP2"]);
    c.bad("straps of two nets meeting in one column", &p, &s, "strap_strap");

    // mcon: X_N's nfet drain onto X_N_M0 too: mcons at columns 0 and 1 of
    // track 7.
    let mut s = base.clone();
    s.attach.insert((term(&p, "d_XMN3"), seg(&p, "X_N_M0")));
    fit_ends(&p, &mut s);
    c.bad("two mcons one column apart on one track", &p, &s, "mcon");
    // mcon: one column and one track apart (X at column 6 on track 5, A_N's
    // gate at column 5 on track 6).
    let mut s = base.clone();
    track(&p, &mut s, "X_M1", 5);
    c.bad("two mcons diagonally apart", &p, &s, "mcon");
    c
}

#[test]
fn the_checker_names_each_broken_constraint() {
    let c = and2_cases();
    for (what, p, s) in &c.good {
        if let Err(e) = check(p, s) {
            panic!("{what}: should pass, got: {e:#}");
        }
    }
    for (what, p, s, want) in &c.bad {
        match check(p, s) {
            Ok(_) => panic!("{what}: the checker accepted it (wanted {want})"),
            Err(e) => {
                let e = format!("{e:#}");
                assert!(e.contains(want), "{what}: wanted {want}, got: {e}");
                eprintln!("{what}: {e}");
            }
        }
    }
}

/// The whole model with every choice of an answer fixed (unnamed): sat, or
/// the core of named constraints that the answer breaks.
fn model_verdict(p: &Problem, s: &Solution, tag: &str) -> Result<(), Vec<String>> {
    let mut q = p.clone();
    q.optimize = false;
    let nm = smt::Names::new(&q);
    let mut fix = vec![format!("(= width {})", s.width)];
    for (a, pl) in s.places.iter().enumerate() {
        let d = nm.dev(a);
        fix.push(format!("(= slot_{d} {})", smt::i(pl.slot)));
        fix.push(format!("(= flip_{d} {})", pl.flip));
        fix.push(format!("(= pad_{d} {})", smt::i(pl.pad)));
    }
    for &id in &nm.segs {
        let n = nm.seg(id);
        match s.segs.get(&id) {
            Some(sg) => {
                fix.push(format!("u_{n}"));
                fix.push(format!("(= t_{n} {})", smt::i(sg.track)));
                fix.push(format!("(= lo_{n} {})", smt::i(sg.lo)));
                fix.push(format!("(= hi_{n} {})", smt::i(sg.hi)));
            }
            None => fix.push(format!("(not u_{n})")),
        }
        for t in 0..nm.terms.len() {
            if nm.can_attach(t, id) {
                fix.push(format!("(= {} {})", nm.attach(t, id), s.attach.contains(&(t, id))));
            }
        }
    }
    let mut text = smt::write(&q);
    let end = text.rfind("(check-sat)").unwrap();
    let asserts: String = fix.iter().map(|f| format!("(assert {f})\n")).collect();
    text.insert_str(end, &asserts);
    let dir = paths::run_dir("test-place", &format!("fixed-{tag}")).unwrap();
    let file = dir.join("fixed.smt2");
    std::fs::write(&file, text).unwrap();
    let script = paths::root().join("solver").join("solve.py");
    let o = Command::new(paths::venv_python()).arg(&script).args(["--backend", "z3"]).arg(&file).output().unwrap();
    assert!(o.status.success(), "{}: {}", file.display(), String::from_utf8_lossy(&o.stderr));
    let v: serde_json::Value = serde_json::from_slice(&o.stdout).unwrap();
    match v["status"].as_str() {
        Some("sat") => Ok(()),
        Some("unsat") => Err(v["core"].as_array().unwrap().iter().map(|x| x.as_str().unwrap().to_string()).collect()),
        other => panic!("{}: status {other:?}", file.display()),
    }
}

/// The kinds of constraint the checker names (its messages begin with one).
const KINDS: [&str; 25] = [
    "width_max", "slot_range_", "order_", "share", "band_lo_window_", "pitch_window_", "band_lo_pad_", "pitch_pad_", "poly2_", "band_lo_wire_", "pitch_wire_", "edge_", "span_",
    "seg_order_", "seg_", "ends_", "attach_", "connect_", "li1_li1_", "m1_m1_", "pair_apart_", "li1_pad_", "li1_strap_", "strap_strap", "mcon",
];

/// The checker and the model agree on the AND2 answers: each good one is a
/// solution of the whole model, each wrong one is not.
#[test]
fn the_model_agrees_with_the_checker_on_each_answer() {
    let c = and2_cases();
    for (k, (what, p, s)) in c.good.iter().enumerate() {
        if let Err(core) = model_verdict(p, s, &format!("good{k}")) {
            panic!("{what}: the checker passes it, the model does not: {core:?}");
        }
    }
    for (k, (what, p, s, want)) in c.bad.iter().enumerate() {
        match model_verdict(p, s, &format!("bad{k}")) {
            Ok(()) => panic!("{what}: the checker rejects it ({want}), the model accepts it"),
            Err(core) => {
                eprintln!("{what} ({want}): model core {core:?}");
                // The core names the same kind of constraint (the checker
                // names a net where the model names a terminal: connect_X,
                // connect_g_XMP2). A segment the model lacks has no kind there.
                let kind = KINDS.iter().find(|k| want.starts_with(*k)).unwrap_or_else(|| panic!("{want}: no kind"));
                if *kind != "seg_" {
                    assert!(core.iter().any(|n| n.starts_with(kind)), "{what}: the model's core {core:?} names no {kind}");
                }
            }
        }
    }
}

// ---------------------------------------------------------------------------
// 3. Named assertions.

/// The names of a model's assertions; unnamed ones must be the domain of the
/// Int declared on the line before (looser than every named bound) or the
/// objective's definition.
fn assertion_names(text: &str) -> Vec<String> {
    let lines: Vec<&str> = text.lines().collect();
    let mut names = Vec::new();
    for (k, l) in lines.iter().enumerate() {
        if !l.starts_with("(assert") {
            continue;
        }
        if let Some(i) = l.find(":named ") {
            names.push(l[i + 7..].trim_end_matches(')').to_string());
            continue;
        }
        let domain = k > 0
            && lines[k - 1].starts_with("(declare-const ")
            && lines[k - 1].ends_with(" Int)")
            && l.starts_with(&format!("(assert (and (>= {} ", lines[k - 1].split(' ').nth(1).unwrap()));
        let objective = l.starts_with("(assert (= obj ");
        assert!(domain || objective, "unnamed assertion: {l}");
    }
    names
}

#[test]
fn the_whole_model_names_every_constraint_and_a_fixed_order_is_unnamed() {
    let problems: Vec<Problem> = library().iter().map(|c| problem(c, template::PITCH_TRACKS)).collect();
    for p in problems {
        let text = smt::write(&p);
        let names = assertion_names(&text);
        assert!(names.len() > 100, "{}: {} names", p.cell, names.len());
        let unique: BTreeSet<&String> = names.iter().collect();
        assert_eq!(unique.len(), names.len(), "{}: a name used twice", p.cell);
        for kind in [
            "width_max", "slot_range_", "order_n", "order_p", "share_", "band_lo_window_", "pitch_window_", "band_lo_pad_", "pitch_pad_", "poly2_",
            "band_lo_wire_", "pitch_wire_",
            "edge_", "span_", "ends_", "seg_order_", "attach_", "strap_", "band_lo_strap_", "pitch_strap_", "strap_end_", "mcon_at_", "join_",
            "reach0_", "connect_", "li1_li1_", "m1_m1_", "pair_apart_", "li1_pad_", "li1_strap_", "strap_strap_", "mcon_",
        ] {
            assert!(names.iter().any(|n| n.starts_with(kind)), "{}: no {kind} constraint", p.cell);
        }
        assert!(!names.iter().any(|n| n == "restricted_order"));

        let cands = order::candidates(&p);
        assert!(!cands.is_empty(), "{}: no candidate order", p.cell);
        for f in cands {
            let mut q = p.clone();
            q.fixed = Some(f);
            let text = smt::write(&q);
            let named: Vec<&str> = text.lines().filter(|l| l.contains(":named")).collect();
            assert_eq!(named, ["(assert (! true :named restricted_order))"], "{}", p.cell);
            assert!(text.lines().filter(|l| l.starts_with("(assert")).count() > 50);
        }
    }
}

// ---------------------------------------------------------------------------
// 4. Device orders.

/// The fewest trails that cover a strip's devices: per connected piece of its
/// diffusion graph (nets vertices, devices edges), max(1, odd nets / 2).
fn euler_minimum(p: &Problem, strip: Strip) -> usize {
    let devs = p.strip_devices(strip);
    let mut parent: Vec<usize> = (0..p.nets.len()).collect();
    fn find(v: &mut Vec<usize>, x: usize) -> usize {
        if v[x] != x {
            let r = find(v, v[x]);
            v[x] = r;
        }
        v[x]
    }
    let mut degree = vec![0usize; p.nets.len()];
    for &a in &devs {
        let d = &p.devices[a];
        degree[d.s] += 1;
        degree[d.d] += 1;
        let (x, y) = (find(&mut parent, d.s), find(&mut parent, d.d));
        parent[x] = y;
    }
    let mut odd: BTreeMap<usize, usize> = BTreeMap::new();
    for net in (0..p.nets.len()).filter(|&n| degree[n] > 0) {
        let r = find(&mut parent, net);
        *odd.entry(r).or_default() += degree[net] % 2;
    }
    odd.values().map(|&o| (o / 2).max(1)).sum()
}

#[test]
fn orders_cover_each_strip_with_the_fewest_trails_and_every_candidate_is_legal() {
    let problems: Vec<Problem> = library().iter().map(|c| problem(c, template::PITCH_TRACKS)).collect();
    for p in problems {
        for strip in [Strip::N, Strip::P] {
            let trails = order::trails(&p, strip);
            let mut seen: Vec<usize> = trails.iter().flatten().map(|&(a, _)| a).collect();
            seen.sort();
            assert_eq!(seen, p.strip_devices(strip), "{} {}: trails {trails:?}", p.cell, strip.tag());
            for t in &trails {
                assert!(!t.is_empty());
                for w in t.windows(2) {
                    let ((a, fa), (b, fb)) = (w[0], w[1]);
                    let right = if fa { p.devices[a].s } else { p.devices[a].d };
                    let left = if fb { p.devices[b].d } else { p.devices[b].s };
                    assert_eq!(right, left, "{}: {} and {} do not share a node", p.cell, p.devices[a].name, p.devices[b].name);
                }
            }
            assert_eq!(trails.len(), euler_minimum(&p, strip), "{} {}: trails {trails:?}", p.cell, strip.tag());
        }
        let cands = order::candidates(&p);
        assert!(!cands.is_empty(), "{}", p.cell);
        for f in &cands {
            assert!(order::valid(&p, f), "{}: candidate {f:?}", p.cell);
            assert!(f.width.map_or(true, |w| w <= p.max_slots));
            // every pull-down device is placed by every candidate
            for a in p.strip_devices(Strip::N) {
                assert!(f.places[a].is_some(), "{}: {} not placed", p.cell, p.devices[a].name);
            }
        }
    }
}

/// The device names of an order's pull-down strip, left to right, `|` at a
/// diffusion break.
fn strip_order(p: &Problem, f: &rotary_slice::place::Fixed) -> Vec<String> {
    let mut by_slot: Vec<(i64, &str)> =
        p.strip_devices(Strip::N).into_iter().map(|a| (f.places[a].unwrap().0, p.devices[a].name.trim_start_matches("XM"))).collect();
    by_slot.sort();
    let mut out = Vec::new();
    for (k, &(slot, name)) in by_slot.iter().enumerate() {
        if k > 0 && slot > by_slot[k - 1].0 + 1 {
            out.push("|".to_string());
        }
        out.push(name.to_string());
    }
    out
}

/// The full adder's strip holds three trees (the sum tree on output pair 0,
/// the two halves of the carry on pair 2), and its first candidates lay them
/// tree by tree; small strips keep the Euler orders first.
#[test]
fn a_large_strip_is_ordered_tree_by_tree() {
    let p = problem("rs_ecrl_fa_1", template::PITCH_TRACKS);
    let trees: Vec<Vec<String>> =
        order::trees(&p).iter().map(|t| t.iter().map(|&a| p.devices[a].name.trim_start_matches("XM").to_string()).collect()).collect();
    assert_eq!(
        trees,
        [
            vec!["N1", "N2", "N3", "N4", "N5", "N6", "N7", "N8", "N9", "N10"],
            vec!["N16", "N17", "N18", "N19", "N20"],
            vec!["N11", "N12", "N13", "N14", "N15"],
        ]
    );
    let first = &order::candidates(&p)[0];
    let order = strip_order(&p, first);
    // The sum tree's ten devices first, then the carry: no device of one
    // tree between two of another.
    let tree_of = |d: &String| trees.iter().position(|t| t.contains(d));
    let runs: Vec<usize> = order.iter().filter_map(tree_of).collect::<Vec<_>>().windows(2).filter(|w| w[0] != w[1]).map(|w| w[1]).collect();
    assert_eq!(runs, [1, 2], "{order:?}");
    // The pull-ups after the strip (right first for a strip this large).
    let n_end = p.strip_devices(Strip::N).into_iter().map(|a| first.places[a].unwrap().0).max().unwrap();
    assert!(p.strip_devices(Strip::P).into_iter().all(|a| first.places[a].unwrap().0 > n_end), "{first:?}");
    // The buffer has two trees too, but its candidates start as before (Euler).
    let buf = problem("rs_ecrl_buf_1", template::PITCH_TRACKS);
    assert_eq!(order::trees(&buf).len(), 2);
    let euler: Vec<(usize, bool)> = order::trails(&buf, Strip::N).concat();
    let first = &order::candidates(&buf)[0];
    assert_eq!(euler.iter().map(|&(a, _)| first.places[a].unwrap().0).collect::<Vec<_>>(), [0, 1]);
}

/// The XOR2 routes at 18 tracks only on a stack-level order: its B level
/// (the bottom of the stacks, input window pair 1) then, after a break, its
/// A level starting at the node where the B level ended; the model places
/// the pull-ups.
#[test]
fn the_xor2_gets_stack_level_orders() {
    let p = problem("rs_ecrl_xor2_1", 18);
    let cands = order::candidates(&p);
    let levels: Vec<Vec<String>> = cands.iter().filter(|f| f.width.is_none()).map(|f| strip_order(&p, f)).collect();
    assert!(levels.contains(&["N5", "N6", "|", "N2", "N1", "N4", "N3"].map(String::from).to_vec()), "{levels:?}");
    assert!(levels.iter().any(|o| o.ends_with(&["|", "N5", "N6"].map(String::from))), "{levels:?}");
    // Level orders leave the pull-ups to the model.
    for f in cands.iter().filter(|f| f.width.is_none()) {
        assert!(p.strip_devices(Strip::P).into_iter().all(|a| f.places[a].is_none()));
    }
}
