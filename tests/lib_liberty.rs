//! Liberty gate: every committed figure within 1 % or 0.5 ps of a fresh
//! characterization (spec [tolerance]), and the planted faults it must catch:
//! one delay halved, a 125 C table replaced by the -40 C one, a
//! max_capacitance 2 % off, the tap cell missing or with another area.
//!
//! One regeneration of the CI points (tt, ss x -40/27/125 C) serves all three
//! checks; it runs at most two ngspice processes at a time.

/// The library's tap (spec [[cell]] of kind "tap").
const TAP: &str = "rs_tap_1";
/// The buffer, in whose tables the faults are planted.
const BUF: &str = "rs_ecrl_buf_1";
use rotary_slice::charz::{self, CellPins, Point, PointJob};
use rotary_slice::spec::Spec;
use rotary_slice::views::liberty::{compare, Library};

/// Every characterized cell (charz::select) at every point, each from the
/// netlist the committed file's header names for it.
fn regenerate(points: &[Point]) -> Vec<(Point, Library, Library)> {
    let spec = Spec::load().unwrap();
    let cells: Vec<CellPins> = charz::select(&spec, None, "the test").unwrap().into_iter().map(|e| CellPins::of(e, &spec.library).unwrap()).collect();
    assert!(cells.iter().any(|c| c.cell == BUF));
    let out_dir = rotary_slice::paths::run_dir("test-lib", "regenerated").unwrap();
    let mut jobs = Vec::new();
    let mut committed = Vec::new();
    for p in points {
        let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        let c = Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"));
        let mut with_netlists = Vec::new();
        for cell in &cells {
            let net = charz::recorded_netlist(&c, &cell.cell).unwrap_or_else(|| panic!("{}: the header names no netlist of {}", path.display(), cell.cell));
            let pex = charz::default_netlist(&cell.cell, p);
            // once the extracted netlist exists, a file made from a stand-in is stale
            assert!(
                !(pex.is_file() && net != pex),
                "{} was made from {} but the extracted netlist {} exists: regenerate it (make liberty)",
                path.display(),
                net.display(),
                pex.display()
            );
            // (the extracted netlist is drawn and extracted on demand when missing)
            with_netlists.push((cell.clone(), net));
        }
        jobs.push(PointJob { point: p.clone(), cells: with_netlists, out: out_dir.join(path.file_name().unwrap()) });
        committed.push(c);
    }
    charz::run_points(&jobs, 2).unwrap_or_else(|e| panic!("{e:#}"));
    points.iter().zip(committed).zip(&jobs).map(|((p, c), j)| (p.clone(), c, Library::read(&j.out).unwrap())).collect()
}

/// The number of characterized cells (charz::select).
fn cells_characterized() -> usize {
    let spec = Spec::load().unwrap();
    charz::select(&spec, None, "the test").unwrap().len()
}

#[test]
fn committed_liberty_matches_regenerated_and_catches_planted_faults() {
    let spec = Spec::load().unwrap();
    let (rel, abs_ns) = (spec.tolerance.committed_liberty_rel, spec.tolerance.committed_liberty_abs_ps / 1000.0);
    let points = spec.ci_points();
    assert_eq!(points.len(), 6);
    let libs = regenerate(&points);

    // (a) every committed figure within tolerance of the regenerated one
    let mut misses = Vec::new();
    for (p, committed, regen) in &libs {
        for m in compare(committed, regen, rel, abs_ns) {
            misses.push(format!("{}: {m}", p.tag()));
        }
    }
    assert!(misses.is_empty(), "committed Liberty differs from the regenerated one:\n{}", misses.join("\n"));

    // (b) the fault liberty_delay_halved (spec [[fault]]) in each
    // characterized cell, at every point: one delay of each output pin's
    // rising_edge cell_rise table halved in a copy of the committed file (in
    // memory) is caught, named, and is the only miss
    for (p, committed, regen) in &libs {
        let mut planted = 0;
        for cell in &committed.cells {
            for pin in cell.pins.iter().filter(|pin| pin.timings.iter().any(|t| t.timing_type == "rising_edge")) {
                let mut bad = committed.clone();
                let c = bad.cells.iter_mut().find(|c| c.name == cell.name).unwrap();
                let x = c.pins.iter_mut().find(|q| q.name == pin.name).unwrap();
                let tm = x.timings.iter_mut().find(|t| t.timing_type == "rising_edge").unwrap();
                let related = tm.related_pin.clone();
                let tb = tm.tables.iter_mut().find(|tb| tb.kind == "cell_rise").unwrap();
                tb.values[3] /= 2.0;
                let m = compare(&bad, regen, rel, abs_ns);
                assert_eq!(m.len(), 1, "{}: {} {} cell_rise[3] halved: {m:?}", p.tag(), cell.name, pin.name);
                let name = format!("{}/{}/{related}:rising_edge/cell_rise[3]", cell.name, pin.name);
                assert!(m[0].contains(&name), "{}: {m:?}", p.tag());
                planted += 1;
            }
        }
        // every characterized cell of the test's list took its fault, on both rails
        assert_eq!(planted, 2 * cells_characterized(), "{}", p.tag());
    }

    // (b2) max_capacitance of each output 2 % off either way is caught and named,
    // at the coldest point (a characterized value) and the warmest (the table's end)
    for (corner, temp) in [("ss", -40), ("tt", 125)] {
        let (_, committed, regen) = libs.iter().find(|(p, _, _)| p.corner == corner && p.temp_c == temp).unwrap();
        for pin in ["X", "X_N"] {
            for k in [1.02, 0.98] {
                let mut bad = committed.clone();
                let x = bad.cells[0].pins.iter_mut().find(|p| p.name == pin).unwrap();
                x.max_capacitance = x.max_capacitance.map(|c| c * k);
                let m = compare(&bad, regen, rel, abs_ns);
                assert_eq!(m.len(), 1, "{corner} {temp}C {pin} x{k}: {m:?}");
                assert!(m[0].contains(&format!("{}/{pin}/max_capacitance", BUF)), "{m:?}");
            }
        }
    }

    // (b3) the tap cell missing, or with 2 % more area, is caught (tt 27 C)
    let (_, committed, regen) = libs.iter().find(|(p, _, _)| p.corner == "tt" && p.temp_c == 27).unwrap();
    let mut bad = committed.clone();
    bad.cells.retain(|c| c.name != TAP);
    let m = compare(&bad, regen, rel, abs_ns);
    assert!(m.iter().any(|m| m.contains(&format!("cell {}: missing", TAP))), "{m:?}");
    let mut bad = committed.clone();
    let tap = bad.cells.iter_mut().find(|c| c.name == TAP).unwrap();
    tap.area = tap.area.map(|a| a * 1.02);
    let m = compare(&bad, regen, rel, abs_ns);
    assert!(m.len() == 1 && m[0].contains(&format!("{}/area", TAP)), "{m:?}");

    // (c) a 125 C table replaced by the -40 C one (spec [[fault]]
    // liberty_125c_from_n40c) is caught, for each corner
    // and each delay table of X
    for corner in &spec.corners.ci {
        let hot = libs.iter().find(|(p, _, _)| &p.corner == corner && p.temp_c == 125).unwrap();
        let cold = libs.iter().find(|(p, _, _)| &p.corner == corner && p.temp_c == -40).unwrap();
        let cold_x = cold.1.cells[0].pin("X").unwrap().clone();
        for (ti, t) in cold_x.timings.iter().enumerate() {
            for (ki, tb) in t.tables.iter().enumerate() {
                let mut bad = hot.1.clone();
                let x = bad.cells[0].pins.iter_mut().find(|p| p.name == "X").unwrap();
                x.timings[ti].tables[ki] = tb.clone();
                let m = compare(&bad, &hot.2, rel, abs_ns);
                assert!(!m.is_empty(), "{corner} 125C: the -40C {} table of X was not caught", tb.kind);
                println!("{corner}: 125C {} replaced by -40C: {} figures caught", tb.kind, m.len());
            }
        }
    }
}

/// The characterizer against the plain bisection it replaced (41b192d), whose
/// six files are kept in tests/cases/lib/bisection: every figure of the buffer
/// within the committed-Liberty tolerance (1 % or 0.5 ps, spec [tolerance]) of
/// the committed file, except the recovery tables that are larger now because
/// the delay run's de Bruijn pattern holds histories that the old five-cycle
/// pattern did not (X_N recovering with a 1 next: docs/liberty.md, "History").
/// Those are listed here one by one, and must be larger, never smaller: a
/// worst over more histories can only grow. Constraints, capacitances and
/// rises have no exception.
#[test]
fn the_characterizer_agrees_with_the_bisection_it_replaced() {
    use rotary_slice::views::liberty::{figures, within};
    let spec = Spec::load().unwrap();
    let (rel, abs_ns) = (spec.tolerance.committed_liberty_rel, spec.tolerance.committed_liberty_abs_ps / 1000.0);
    let (mut larger, mut misses, mut compared) = (Vec::new(), Vec::new(), 0);
    for p in spec.ci_points() {
        let now = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        let old = rotary_slice::paths::root().join("tests/cases/lib/bisection").join(now.file_name().unwrap());
        let (fo, fnow) = (figures(&Library::read(&old).unwrap_or_else(|e| panic!("{e:#}"))), figures(&Library::read(&now).unwrap()));
        let names = |f: &[rotary_slice::views::liberty::Figure]| f.iter().map(|x| x.name.clone()).collect::<Vec<_>>();
        assert_eq!(names(&fo), names(&fnow), "{}: other figures than the bisection's file", p.tag());
        for (o, n) in fo.iter().zip(&fnow) {
            assert!(n.name.starts_with(BUF) || n.name.starts_with(TAP), "{}", n.name);
            compared += 1;
            if within(o.value, n.value, rel, n.is_time.then_some(abs_ns)) {
                continue;
            }
            let what = format!("{}/{}: {} -> {}", p.tag(), n.name, o.value, n.value);
            if n.name.contains(":falling_edge/") && n.value > o.value {
                larger.push(format!("{}/{}", p.tag(), n.name));
            } else {
                misses.push(what);
            }
        }
    }
    assert!(compared > 200, "{compared} figures");
    assert!(misses.is_empty(), "the characterizer disagrees with the bisection:\n{}", misses.join("\n"));
    assert_eq!(
        larger,
        [
            "ss_n40C/rs_ecrl_buf_1/X_N/PC:falling_edge/cell_fall[4]",
            "ss_n40C/rs_ecrl_buf_1/X_N/PC:falling_edge/cell_fall[5]",
            "ss_n40C/rs_ecrl_buf_1/X_N/PC:falling_edge/fall_transition[5]",
        ],
        "the recovery entries that the new histories made larger"
    );
}
