//! Sign-off of the library's own cells, rebuilt from source by the lead's
//! generator (`rotary build cells`): Magic full DRC (with the canary), KLayout
//! DRC, netgen LVS against the hand schematic, extraction with parasitics at
//! the CI corners, the three LEF checks and the XOR against the kit's cells.

#[path = "signoff_common.rs"]
mod common;
use common::*;
use rotary_slice::flow::{klayout, magic, netgen, openroad};

const CELL: &str = "rs_ecrl_buf_1";
const TAPS: &str = "rs_ecrl_buf_1_taps";
const ARRAY: &str = "rs_ecrl_buf_1_array";
const PINS: [&str; 7] = ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"];

/// The canary: the lone cell has no taps, so Magic's full style must show the
/// tap and latch-up rules; if it does not, full style did not run.
#[test]
fn magic_full_style_canary_on_the_lone_cell() {
    let run = run("cells-magic-canary");
    let r = magic::drc(&kit(), &cell_gds(CELL), CELL, &run).unwrap();
    for rule in ["nwell.4", "LU.2", "LU.3"] {
        assert!(r.has_rule(rule), "{rule} not shown on the lone cell:\n{}", r.summary());
    }
}

#[test]
fn magic_full_drc_is_clean_on_the_taps_structure_and_the_array() {
    for s in [TAPS, ARRAY] {
        let run = run(&format!("cells-magic-{s}"));
        let r = magic::drc(&kit(), &cell_gds(s), s, &run).unwrap();
        assert!(r.is_clean(), "{}", r.summary());
    }
}

#[test]
fn klayout_drc_is_clean_on_the_taps_structure_and_the_array() {
    for s in [TAPS, ARRAY] {
        let run = run(&format!("cells-klayout-{s}"));
        let r = klayout::drc(&kit(), &cell_gds(s), s, &run).unwrap();
        assert!(r.is_clean(), "{}", r.summary());
    }
}

/// The lone cell matches its hand schematic with exactly the seven pins.
#[test]
fn lvs_lone_cell_matches_with_exactly_the_seven_pins() {
    let run = run("cells-lvs-cell");
    let sch = rotary_slice::paths::schematic(CELL);
    let r = netgen::lvs_gds(&kit(), &cell_gds(CELL), CELL, &sch, &run).unwrap();
    assert!(r.is_match(), "{}\nunlabelled {:?}", r.report.summary(), r.unlabelled_pins);
    let mut got = r.report.layout_pins.clone();
    got.sort();
    let mut want = strings(&PINS);
    want.sort();
    assert_eq!(got, want, "{}", r.report.summary());
    assert_eq!(r.report.layout_devices, 4);
}

/// tap | buf | tap, flattened, matches the cell's own schematic.
#[test]
fn lvs_taps_structure_matches_the_cell_schematic() {
    let run = run("cells-lvs-taps");
    let sch = rotary_slice::paths::schematic(CELL);
    let r = netgen::lvs_gds(&kit(), &cell_gds(TAPS), TAPS, &sch, &run).unwrap();
    assert!(r.is_match(), "{}\nunlabelled {:?}", r.report.summary(), r.unlabelled_pins);
    assert_eq!(r.report.layout_pins.len(), 7, "{}", r.report.summary());
}

/// `rotary signoff pex` (what `make pex` runs) at tt and ss: the file at the
/// fixed path holds a .subckt named as the cell, pins in the schematic's
/// order, the four devices and capacitors, made with the corner's style.
#[test]
fn pex_at_tt_and_ss_writes_the_fixed_path() {
    let spec = rotary_slice::spec::Spec::load().unwrap();
    cell_gds(CELL);
    for corner in ["tt", "ss"] {
        let out = rotary_slice::paths::pex_spice(corner, CELL);
        let (ok, log) = rotary_run(&["signoff", "pex", "--cell", CELL, "--corner", corner]);
        assert!(ok, "{log}");
        let text = std::fs::read_to_string(&out).unwrap();
        assert!(text.contains(&format!(".subckt {CELL} {}\n", PINS.join(" "))), "{text}");
        assert!(text.contains(&format!("with style {}", spec.rc_style(corner).unwrap())), "{text}");
        let devices = text.lines().filter(|l| l.contains("sky130_fd_pr__")).count();
        assert_eq!(devices, 4, "{text}");
        assert!(text.lines().any(|l| l.starts_with('C')), "no capacitor:\n{text}");
    }
    let (ok, log) = rotary_run(&["signoff", "pex", "--cell", CELL, "--corner", "xx"]);
    assert!(!ok && log.contains("xx"), "{log}");
}

/// LEF (a): the committed LEF equals what the generator writes now.
#[test]
fn lef_committed_equals_regenerated() {
    let run = run("cells-lef-bytes");
    let regen = run.join("regenerated.lef");
    let (ok, log) = rotary_run(&["build", "lef", "--out", regen.to_str().unwrap()]);
    assert!(ok, "{log}");
    openroad::compare_lef_files(&rotary_slice::paths::lef(), &regen).unwrap();
}

fn lef_gds_files() -> Vec<std::path::PathBuf> {
    let text = std::fs::read_to_string(rotary_slice::paths::lef()).unwrap();
    openroad::parse_lef(&text).unwrap().iter().map(|m| cell_gds(&m.name)).collect()
}

/// LEF (b): every pin rectangle lies on a GDS shape of its layer carrying
/// its label; and the damage: a pin moved off its shape is caught.
#[test]
fn lef_pins_lie_on_labelled_shapes_and_a_moved_pin_is_caught() {
    let gds = lef_gds_files();
    let lef = rotary_slice::paths::lef();
    let r = openroad::check_lef_pins(&lef, &gds).unwrap();
    assert!(r.all_on_shape(), "{:#?}", r.problems());
    let ours = r.findings.iter().filter(|f| f.macro_name == CELL).count();
    assert!(ours >= 7, "only {ours} pin rectangles of {CELL}");

    // Damage: move the first RECT of pin A of the cell right by 5 nm past its
    // shape's edge (a copy in a run folder), and also by a whole micron.
    let run = run("cells-lef-moved");
    let text = std::fs::read_to_string(&lef).unwrap();
    let macros = openroad::parse_lef(&text).unwrap();
    let m = macros.iter().find(|m| m.name == CELL).unwrap();
    let rect = &m.pins["A"][0];
    let old = rect_line(&text, CELL, "A", &rect.um);
    for (name, dx) in [("1um", 1.0), ("width", rect.um[2] - rect.um[0])] {
        let new = format!(
            "RECT {:.3} {:.3} {:.3} {:.3} ;",
            rect.um[0] + dx + 0.005,
            rect.um[1],
            rect.um[2] + dx + 0.005,
            rect.um[3]
        );
        let moved = run.join(format!("moved_{name}.lef"));
        std::fs::write(&moved, text.replacen(&old, &new, 1)).unwrap();
        let r = openroad::check_lef_pins(&moved, &gds).unwrap();
        assert!(!r.all_on_shape(), "pin A moved by {name} not caught");
        assert!(r.problems().iter().any(|p| p.starts_with(&format!("{CELL} A "))), "{:?}", r.problems());
    }
}

/// The text of the RECT statement of `pin` in `macro_name` with these numbers.
fn rect_line(text: &str, macro_name: &str, pin: &str, um: &[f64; 4]) -> String {
    let m = text.find(&format!("MACRO {macro_name}")).unwrap();
    let p = m + text[m..].find(&format!("PIN {pin}\n")).or_else(|| text[m..].find(&format!("PIN {pin} "))).unwrap();
    let r = p + text[p..].find("RECT").unwrap();
    let end = r + text[r..].find(';').unwrap() + 1;
    let line = text[r..end].to_string();
    let nums: Vec<f64> = line.split_whitespace().filter_map(|w| w.parse().ok()).collect();
    assert_eq!(nums, um.to_vec(), "{line}");
    line
}

/// LEF (c): OpenROAD reads the kit's tech LEF, then ours, with no error and
/// no warning.
#[test]
fn openroad_reads_the_tech_lef_then_ours_cleanly() {
    let run = run("cells-openroad");
    let r = openroad::read_lef(&kit(), &rotary_slice::paths::lef(), &run).unwrap();
    assert!(r.clean(), "errors {:?}\nwarnings {:?}\nlog {}", r.errors, r.warnings, r.log.display());
}

/// No cell of ours equals a sky130_fd_sc_hd cell on diff, poly, li1 and met1.
#[test]
fn xor_finds_no_cell_equal_to_a_kit_cell() {
    cell_gds(CELL);
    let dir = rotary_slice::paths::build().join("gds");
    let files: Vec<std::path::PathBuf> = std::fs::read_dir(&dir)
        .unwrap()
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().map_or(false, |x| x == "gds"))
        .collect();
    let run = run("cells-xor");
    let r = klayout::xor_against_kit(&kit(), &files, None, &run).unwrap();
    let names: Vec<&str> = r.ours.iter().map(|o| o.cell.as_str()).collect();
    for c in [CELL, TAPS, ARRAY, "rs_tap_1"] {
        assert!(names.contains(&c), "{c} not compared: {names:?}");
    }
    assert!(r.equal_pairs().is_empty(), "{}", r.summary());
    assert!(r.ours.iter().all(|o| !o.empty_on_all_layers), "{}", r.summary());
}
