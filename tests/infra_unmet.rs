//! UNMET.md lists the whole request that is not met yet (src/unmet.rs):
//! - each cell of spec [[cell]] that is not built, as `cell/<name>` "not
//!   built", and no built cell;
//! - each macro of spec [[macro]] that is not built, as `macro/<name>`;
//! - each fault of spec [[fault]] that no test plants, as `fault/<name>` "not
//!   planted", and no planted one (`support::PLANTED` says which test plants
//!   each fault, and each of those tests names the fault);
//! - each figure of the request that the project does not measure yet, with
//!   its row (`NOT_MEASURED`).
//! Each check has a planted copy of the rows (in memory) that must fail: a row
//! removed, a row for what is built, a row in the wrong words.

mod support;
use rotary_slice::library;
use rotary_slice::spec::{CellEntry, Spec};
use rotary_slice::unmet::{self, NotYet, Row};

/// Figures of the request that no test of the project measures yet: Liberty
/// at the corners of `make liberty-extra` (ff, sf, fs), the speed figures of
/// spec [benchmarks]. (The energy against ramp time and beside the kit's
/// cells are measured by tests/sim_energy.rs since issue 15.)
const NOT_MEASURED: &[&str] = &["liberty-extra-corners", "charz-cpu/2-input", "place-wall/rs_ecrl_fa_1"];

/// Whether a cell is built: every view of its kind exists and the gates of
/// its kind run on it. A logic cell: drawn, in every committed Liberty file,
/// a Verilog model and a chain report. The tap: drawn, in the LEF and in
/// every Liberty file. A cell of another kind (bias, shaper) has no drawing
/// yet. Err says what is missing.
fn built(spec: &Spec, c: &CellEntry) -> Result<(), String> {
    if !library::is_drawn(c) {
        return Err(format!("not drawn ({})", library::drawing(c).err().unwrap_or_default()));
    }
    let in_liberty = spec.ci_points().iter().all(|p| {
        let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        rotary_slice::views::liberty::Library::read(&path).map(|l| l.cells.iter().any(|x| x.name == c.name)).unwrap_or(false)
    });
    if !in_liberty {
        return Err("not in every committed Liberty file".into());
    }
    match c.kind.as_str() {
        "tap" => {
            let lef = std::fs::read_to_string(rotary_slice::paths::lef()).map_err(|e| e.to_string())?;
            let macros = rotary_slice::flow::openroad::parse_lef(&lef).map_err(|e| e.to_string())?;
            if !macros.iter().any(|m| m.name == c.name) {
                return Err("not in the LEF".into());
            }
        }
        _ => {
            if !rotary_slice::paths::verilog(&c.name).is_file() {
                return Err("no Verilog model".into());
            }
            if !rotary_slice::paths::report_json(&c.name).is_file() {
                return Err("no chain report".into());
            }
        }
    }
    Ok(())
}

/// Whether a macro is built: its LEF abstract is in the library's LEF.
fn macro_built(name: &str) -> bool {
    let lef = std::fs::read_to_string(rotary_slice::paths::lef()).unwrap();
    rotary_slice::flow::openroad::parse_lef(&lef).unwrap().iter().any(|m| m.name == name)
}

/// Whether a fault is planted: support::PLANTED names its tests, each of
/// which exists and names the fault.
fn planted(name: &str) -> Result<(), String> {
    let Some((_, tests)) = support::PLANTED.iter().find(|(f, _)| *f == name) else {
        return Err("no test plants it (support::PLANTED)".into());
    };
    for t in *tests {
        let path = rotary_slice::paths::root().join("tests").join(t);
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        if !text.contains(name) {
            return Err(format!("{} does not name the fault {name}", path.display()));
        }
    }
    Ok(())
}

/// The problems of `rows` against the spec and what is built and planted.
fn problems(spec: &Spec, rows: &[Row], cell_built: &dyn Fn(&CellEntry) -> bool, macro_built: &dyn Fn(&str) -> bool, fault_planted: &dyn Fn(&str) -> bool) -> Vec<String> {
    let mut out = Vec::new();
    let row = |id: &str| rows.iter().find(|r| r.id == id);
    let mut want = |id: String, made: bool, words: NotYet| match (made, row(&id)) {
        (true, Some(_)) => out.push(format!("{id} is {}, yet UNMET.md lists it: remove the row", words.words().trim_start_matches("not "))),
        (false, None) => out.push(format!("{id} is {} and not in UNMET.md: add a row that says \"{}\"", words.words(), words.words())),
        (false, Some(r)) if r.not_yet != Some(words) => out.push(format!("{id}: its row must say \"{}\"", words.words())),
        _ => {}
    };
    for c in &spec.cells {
        want(format!("cell/{}", c.name), cell_built(c), NotYet::Built);
    }
    for m in &spec.macros {
        want(format!("macro/{}", m.name), macro_built(&m.name), NotYet::Built);
    }
    for f in &spec.faults {
        want(format!("fault/{}", f.name), fault_planted(&f.name), NotYet::Planted);
    }
    for id in NOT_MEASURED {
        if row(id).is_none() {
            out.push(format!("{id}: a figure of the request that no test measures yet is not in UNMET.md"));
        }
    }
    // every cell/, macro/ and fault/ row names an entry of the spec
    for r in rows {
        let known = match r.id.split_once('/') {
            Some(("cell", n)) => spec.cells.iter().any(|c| c.name == n),
            Some(("macro", n)) => spec.macros.iter().any(|m| m.name == n),
            Some(("fault", n)) => spec.faults.iter().any(|f| f.name == n),
            _ => true,
        };
        if !known {
            out.push(format!("{}: no such entry in the spec", r.id));
        }
    }
    out
}

struct Today {
    spec: Spec,
    rows: Vec<Row>,
    cells: Vec<(String, bool)>,
    macros: Vec<(String, bool)>,
    faults: Vec<(String, bool)>,
}

fn today() -> Today {
    let spec = Spec::load().unwrap();
    let rows = unmet::rows().unwrap();
    let cells = spec.cells.iter().map(|c| (c.name.clone(), built(&spec, c).is_ok())).collect();
    let macros = spec.macros.iter().map(|m| (m.name.clone(), macro_built(&m.name))).collect();
    let faults = spec.faults.iter().map(|f| (f.name.clone(), planted(&f.name).is_ok())).collect();
    Today { spec, rows, cells, macros, faults }
}

impl Today {
    fn problems(&self, rows: &[Row]) -> Vec<String> {
        let look = |v: &[(String, bool)], n: &str| v.iter().find(|x| x.0 == n).map(|x| x.1).unwrap();
        problems(&self.spec, rows, &|c| look(&self.cells, &c.name), &|m| look(&self.macros, m), &|f| look(&self.faults, f))
    }
}

#[test]
fn unmet_lists_every_cell_macro_and_fault_not_made_and_every_figure_not_measured() {
    let t = today();
    for (kind, v) in [("cells", &t.cells), ("macros", &t.macros), ("faults", &t.faults)] {
        println!("{kind} made: {:?}", v.iter().filter(|x| x.1).map(|x| &x.0).collect::<Vec<_>>());
    }
    for c in &t.spec.cells {
        if let Err(why) = built(&t.spec, c) {
            println!("not built: {} ({why})", c.name);
        }
    }
    let p = t.problems(&t.rows);
    assert!(p.is_empty(), "UNMET.md:\n{}", p.join("\n"));
    // what is built today: the buffer and the tap; planted: every fault but the peak detector's
    assert!(t.cells.iter().any(|c| c.0 == "rs_ecrl_buf_1" && c.1), "the buffer is not built");
    assert_eq!(t.faults.iter().filter(|f| !f.1).map(|f| f.0.as_str()).collect::<Vec<_>>(), ["peakdet_diode_removed"]);
}

/// Planted copies of the rows, each of which must fail: each kind of row
/// removed, a row added for what is built or planted, a row in the wrong
/// words, a row naming nothing in the spec.
#[test]
fn a_missing_or_wrong_row_is_caught() {
    let t = today();
    let missing = |id: &str| -> Vec<Row> { t.rows.iter().filter(|r| r.id != id).cloned().collect() };
    let not = |id: &str, n: NotYet| Row { id: id.into(), listed: Default::default(), not_yet: Some(n) };
    let mut cases: Vec<(String, Vec<Row>)> = Vec::new();
    for id in ["cell/rs_ecrl_lvt_buf_1", "cell/rs_peakdet_1", "cell/rs_ecrl_xor2_1", "macro/rs_ecrl_add4", "macro/rs_ecrl_alu8", "fault/peakdet_diode_removed"] {
        assert!(t.rows.iter().any(|r| r.id == id), "{id} not listed today");
        cases.push((format!("{id} removed"), missing(id)));
    }
    for id in NOT_MEASURED {
        cases.push((format!("{id} removed"), missing(id)));
    }
    for (id, n) in [("cell/rs_ecrl_buf_1", NotYet::Built), ("cell/rs_tap_1", NotYet::Built), ("fault/liberty_delay_halved", NotYet::Planted), ("fault/subckt_ports_swapped", NotYet::Planted)] {
        let mut v = t.rows.clone();
        v.push(not(id, n));
        cases.push((format!("{id} listed although made"), v));
    }
    let mut v = missing("cell/rs_pal_buf_1");
    v.push(not("cell/rs_pal_buf_1", NotYet::Measured));
    cases.push(("a cell's row in the words of a figure".into(), v));
    let mut v = missing("fault/peakdet_diode_removed");
    v.push(not("fault/peakdet_diode_removed", NotYet::Built));
    cases.push(("a fault's row in the words of a cell".into(), v));
    let mut v = t.rows.clone();
    v.push(not("cell/rs_nokit_buf_1", NotYet::Built));
    cases.push(("a row for a cell the spec does not list".into(), v));
    for (what, rows) in cases {
        assert!(!t.problems(&rows).is_empty(), "{what}: not caught");
    }
    // one cell less built, or one fault no longer planted (the rest as today)
    let spec = &t.spec;
    let look = |v: &[(String, bool)], n: &str| v.iter().find(|x| x.0 == n).map(|x| x.1).unwrap();
    let p = problems(spec, &t.rows, &|c| c.name != "rs_ecrl_buf_1" && look(&t.cells, &c.name), &|m| look(&t.macros, m), &|f| look(&t.faults, f));
    assert!(p.iter().any(|x| x.starts_with("cell/rs_ecrl_buf_1 ")), "{p:?}");
    let p = problems(spec, &t.rows, &|c| look(&t.cells, &c.name), &|m| look(&t.macros, m), &|f| f != "lef_pin_moved" && look(&t.faults, f));
    assert!(p.iter().any(|x| x.starts_with("fault/lef_pin_moved ")), "{p:?}");
}

/// A fault is planted only where its tests name it: a name no test file
/// holds, or a test file that does not exist, is not planted.
#[test]
fn a_fault_counts_as_planted_only_where_its_tests_name_it() {
    for (f, tests) in support::PLANTED {
        planted(f).unwrap_or_else(|e| panic!("{f}: {e}"));
        assert!(!tests.is_empty(), "{f}: no test");
    }
    assert!(planted("peakdet_diode_removed").is_err());
    assert!(planted("nokit_fault").is_err());
    // every entry of the table is a fault of the spec
    let spec = Spec::load().unwrap();
    for (f, _) in support::PLANTED {
        assert!(spec.faults.iter().any(|x| x.name == *f), "{f} is no [[fault]] of the spec");
    }
}

/// UNMET.md itself: a row with neither a figure nor the words is an error
/// that names the file and the line.
#[test]
fn a_garbled_unmet_file_is_an_error() {
    let text = std::fs::read_to_string(rotary_slice::paths::root().join("UNMET.md")).unwrap();
    // the first cell row's "not built" made "maybe later"
    let at = text.find("| `cell/").unwrap();
    let garbled = format!("{}{}", &text[..at], text[at..].replacen("| not built", "| maybe later", 1));
    assert_ne!(garbled, text);
    let e = format!("{:#}", unmet::parse(&garbled, "UNMET.md").unwrap_err());
    assert!(e.contains("UNMET.md: line "), "{e}");
}
