//! Sign-off of the library's own cells, rebuilt from source by the lead's
//! generator (`rotary build cells`), for every drawn cell (cells::DRAWN), its
//! `_taps` and `_array` structures and the one-bit slice (`rs_ecrl_slice_1bit`,
//! buffer, AND2, XOR2 and full adder in one row): Magic full DRC (with the canary on
//! each lone cell), KLayout DRC, netgen LVS of each lone cell and each taps
//! structure against the hand schematic; on the buffer, extraction with
//! parasitics at the CI corners; the three LEF checks; and the XOR of every
//! GDS against the kit's cells. Tool runs two at a time; KLayout's DRC of
//! every structure in one batch run.

#[path = "signoff_common.rs"]
mod common;
mod support;
use common::*;
use rotary_slice::flow::{klayout, magic, netgen, openroad};

/// The buffer: the cell the PEX and LEF-damage checks below use.
const CELL: &str = "rs_ecrl_buf_1";
const PINS: [&str; 7] = ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"];

/// The library's logic cells (cells::DRAWN), in build order.
fn cells() -> Vec<String> {
    rotary_slice::cells::library_cells().unwrap().into_iter().map(|s| s.name).collect()
}

/// Every test structure of the library: each drawn cell's `<cell>_taps` and
/// `<cell>_array` (the full adder's carries bit 0's carry into bit 1), and
/// the one-bit slice.
fn structures() -> Vec<String> {
    let mut s: Vec<String> = cells().iter().flat_map(|c| [format!("{c}_taps"), format!("{c}_array")]).collect();
    s.push(rotary_slice::cells::structures::SLICE_1BIT.to_string());
    s
}

/// A cell's hand schematic, read: its pins in order and its device count.
fn schematic(cell: &str) -> rotary_slice::spice::Subckt {
    rotary_slice::spice::read_cell(&rotary_slice::paths::schematic(cell), cell).unwrap()
}

/// The canary: a lone cell has no taps, so Magic's full style must show the
/// tap and latch-up rules; if it does not, full style did not run.
#[test]
fn magic_full_style_canary_on_each_lone_cell() {
    let misses: Vec<String> = two_at_a_time(cells(), |c| {
        let r = magic::drc(&kit(), &cell_gds(c), c, &run(&format!("cells-magic-canary-{c}"))).unwrap();
        let missing: Vec<&str> = ["nwell.4", "LU.2", "LU.3"].into_iter().filter(|rule| !r.has_rule(rule)).collect();
        (!missing.is_empty()).then(|| format!("{c}: {missing:?} not shown on the lone cell:\n{}", r.summary()))
    })
    .into_iter()
    .flatten()
    .collect();
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// The test structures, each with its GDS.
fn structure_files() -> Vec<(std::path::PathBuf, String)> {
    let all = structures();
    // 5 drawn cells x (taps, array) and the slice.
    assert_eq!(all.len(), 11, "{all:?}");
    all.into_iter().map(|s| (cell_gds(&s), s)).collect()
}

#[test]
fn magic_full_drc_is_clean_on_every_taps_structure_and_array() {
    let misses: Vec<String> = two_at_a_time(structure_files(), |(gds, s)| {
        let r = magic::drc(&kit(), gds, s, &run(&format!("cells-magic-{s}"))).unwrap();
        (!r.is_clean()).then(|| r.summary())
    })
    .into_iter()
    .flatten()
    .collect();
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// KLayout on every structure in one batch run (klayout::drc_batch).
#[test]
fn klayout_drc_is_clean_on_every_taps_structure_and_array() {
    let misses: Vec<String> = klayout_batch("cells-klayout-batch", &structure_files()).iter().filter(|r| !r.is_clean()).map(|r| r.summary()).collect();
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// Each lone cell matches its hand schematic with exactly the schematic's
/// pins and devices.
#[test]
fn lvs_each_lone_cell_matches_with_exactly_its_pins() {
    let reports = two_at_a_time(cells(), |c| {
        // No taps in the lone cell: its n-well and substrate are named VPB and
        // VGND by label only (tied by the taps beside it in use).
        netgen::lvs_gds(&kit(), &cell_gds(c), c, &rotary_slice::paths::schematic(c), &run(&format!("cells-lvs-cell-{c}"))).unwrap()
    });
    for (c, r) in cells().iter().zip(reports) {
        assert!(r.is_match(), "{c}: {}", r.summary());
        let sch = schematic(c);
        let mut got = r.report.layout_pins.clone();
        got.sort();
        let mut want = sch.pins.clone();
        want.sort();
        assert_eq!(got, want, "{c}: {}", r.report.summary());
        assert_eq!(r.report.layout_devices, sch.devices.len(), "{c}");
    }
    assert_eq!(schematic(CELL).pins, strings(&PINS));
}

/// tap | cell | tap, flattened, matches the cell's own schematic, for every cell.
#[test]
fn lvs_every_taps_structure_matches_its_cell_schematic() {
    let reports = two_at_a_time(cells(), |c| {
        let t = format!("{c}_taps");
        netgen::lvs_gds(&kit(), &cell_gds(&t), &t, &rotary_slice::paths::schematic(c), &run(&format!("cells-lvs-taps-{c}"))).unwrap()
    });
    for (c, r) in cells().iter().zip(reports) {
        // With taps, no name may join nets the layout leaves apart.
        assert!(r.is_match(), "{c}_taps: {}", r.summary());
        assert!(r.extraction.split_labels.is_empty(), "{c}_taps: {}", r.summary());
        assert!(r.extraction.flattened, "{c}_taps was not flattened");
        assert_eq!(r.report.layout_pins.len(), schematic(c).pins.len(), "{c}_taps: {}", r.report.summary());
    }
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
/// its label; and the planted fault lef_pin_moved (spec [[fault]]) on every
/// macro of the LEF: its first pin's first rectangle moved in each of the four
/// directions, once to the edge of the shape that holds it (just inside: it
/// must pass) and once 5 nm past that edge (off its shape: it must be caught,
/// and named). Each planted LEF is a marked copy in a run folder.
#[test]
fn lef_pins_lie_on_labelled_shapes_and_a_moved_pin_is_caught() {
    let gds = lef_gds_files();
    let lef = rotary_slice::paths::lef();
    let r = openroad::check_lef_pins(&lef, &gds).unwrap();
    assert!(r.all_on_shape(), "{:#?}", r.problems());
    let ours = r.findings.iter().filter(|f| f.macro_name == CELL).count();
    assert!(ours >= 7, "only {ours} pin rectangles of {CELL}");

    let run = run("cells-lef-moved");
    let text = std::fs::read_to_string(&lef).unwrap();
    let macros = openroad::parse_lef(&text).unwrap();
    // every drawn cell is a macro of the LEF, the tap too
    let spec = rotary_slice::spec::Spec::load().unwrap();
    let mut want: Vec<String> = cells();
    want.push(rotary_slice::library::tap(&spec).unwrap().name.clone());
    for c in &want {
        assert!(macros.iter().any(|m| &m.name == c), "{c} is no macro of the LEF");
    }
    let mut planted = 0;
    for m in &macros {
        let (pin, rects) = m.pins.iter().next().unwrap_or_else(|| panic!("{} has no pin", m.name));
        let rect = &rects[0];
        let old = rect_line(&text, &m.name, pin, &rect.um);
        let reach = reach_nm(&m.name, pin, rect, m.origin_um, &gds);
        for (dir, (dx, dy), reach) in [("east", (1, 0), reach[0]), ("north", (0, 1), reach[1]), ("west", (-1, 0), reach[2]), ("south", (0, -1), reach[3])] {
            for (how, nm, caught) in [("to_the_edge", reach, false), ("5nm_past_the_edge", reach + 5, true)] {
                let d = nm as f64 / 1000.0;
                let (ddx, ddy) = (dx as f64 * d, dy as f64 * d);
                let new = format!("RECT {:.3} {:.3} {:.3} {:.3} ;", rect.um[0] + ddx, rect.um[1] + ddy, rect.um[2] + ddx, rect.um[3] + ddy);
                let fault = format!("LEF pin {pin} of {} moved {nm} nm {dir} ({} of the shape that holds it)", m.name, how.replace('_', " "));
                let edited = format!("{}{new}{}", &text[..old.0], &text[old.0 + old.1.len()..]);
                let moved = run.join(format!("{}_{pin}_{dir}_{how}.lef", support::bug::name("lef_pin_moved", &m.name)));
                std::fs::write(&moved, support::bug::marked(support::bug::Syntax::Hash, &fault, "tests/signoff_cells.rs", &edited)).unwrap();
                let r = openroad::check_lef_pins(&moved, &gds).unwrap();
                let named = r.problems().iter().any(|p| p.starts_with(&format!("{} {pin} ", m.name)));
                if caught {
                    assert!(!r.all_on_shape() && named, "{fault}: not caught: {:?}", r.problems());
                    assert_eq!(r.problems().len(), 1, "{fault}: {:?}", r.problems());
                } else {
                    assert!(r.all_on_shape(), "{fault}: still on its shape, yet flagged: {:?}", r.problems());
                }
                planted += 1;
            }
        }
    }
    assert_eq!(planted, 8 * macros.len());
}

/// How far (nm) the LEF rectangle `rect` of `pin` in `macro_name` can move
/// east, north, west and south and still lie in a GDS shape (of the pin's
/// layer, carrying its label) that holds it now: the largest distance to the edge over its
/// holders. Every holder is an axis-aligned rectangle (the generator draws
/// nothing else).
fn reach_nm(macro_name: &str, pin: &str, rect: &openroad::LefRect, origin: (f64, f64), gds: &[std::path::PathBuf]) -> [i64; 4] {
    let lib = gds.iter().map(|g| rotary_slice::views::gds::read(g).unwrap()).find(|l| l.structs.iter().any(|s| s.name == macro_name)).unwrap();
    let flat = openroad::flatten_gds_cell(&lib, macro_name).unwrap();
    let pl = openroad::pin_layers(&rect.layer).unwrap();
    let nm = |v: f64| (v * 1000.0).round() as i64;
    let (x0, y0, x1, y1) = (nm(rect.um[0] + origin.0), nm(rect.um[1] + origin.1), nm(rect.um[2] + origin.0), nm(rect.um[3] + origin.1));
    let labels: Vec<(i64, i64)> = flat.texts.iter().filter(|t| pl.labels.contains(&(t.0, t.1)) && t.2 == pin).map(|t| t.3).collect();
    let mut reach = [-1i64; 4];
    for (l, d, poly) in &flat.shapes {
        // a holder is a shape of the pin's layer that carries the pin's label
        if !pl.shapes.contains(&(*l, *d)) || !labels.iter().any(|&p| openroad::point_in_polygon_closed(p, poly)) {
            continue;
        }
        let xs: Vec<i64> = poly.iter().map(|p| p.0).collect();
        let ys: Vec<i64> = poly.iter().map(|p| p.1).collect();
        let (hx0, hx1, hy0, hy1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        if !(hx0 <= x0 && x1 <= hx1 && hy0 <= y0 && y1 <= hy1) {
            continue;
        }
        assert_eq!(poly.len(), 4, "{macro_name} {pin}: a holder that is no rectangle: {poly:?}");
        for (k, r) in [hx1 - x1, hy1 - y1, x0 - hx0, y0 - hy0].into_iter().enumerate() {
            reach[k] = reach[k].max(r);
        }
    }
    assert!(reach.iter().all(|&r| r >= 0), "{macro_name} {pin}: no GDS shape holds {rect:?}");
    reach
}

/// (byte offset, text) of the first RECT statement of `pin` in `macro_name`,
/// checked against the numbers the parser read.
fn rect_line(text: &str, macro_name: &str, pin: &str, um: &[f64; 4]) -> (usize, String) {
    let mut off = text.find(&format!("MACRO {macro_name}")).unwrap();
    let mut in_pin = false;
    for l in text[off..].split_inclusive('\n') {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w == ["PIN", pin] {
            in_pin = true;
        }
        if in_pin && w.first() == Some(&"RECT") {
            let start = off + l.find("RECT").unwrap();
            let line = text[start..start + text[start..].find(';').unwrap() + 1].to_string();
            let nums: Vec<f64> = line.split_whitespace().filter_map(|w| w.parse().ok()).collect();
            assert_eq!(nums, um.to_vec(), "{line}");
            return (start, line);
        }
        off += l.len();
    }
    panic!("no RECT of pin {pin} in {macro_name}");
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
    let mut ours = cells();
    ours.extend(structures());
    ours.push("rs_tap_1".into());
    // 5 drawn cells, their 10 structures, the slice and the tap.
    assert_eq!(ours.len(), 17);
    for c in &ours {
        assert!(names.contains(&c.as_str()), "{c} not compared: {names:?}");
    }
    assert!(r.equal_pairs().is_empty(), "{}", r.summary());
    assert!(r.ours.iter().all(|o| !o.empty_on_all_layers), "{}", r.summary());
}

/// Each taps structure against a hierarchical schematic (tap, cell, tap as
/// sub-circuits, written here from the hand schematics): the flat layout
/// matches once netgen flattens the schematic's sub-cells.
#[test]
fn lvs_taps_structures_match_a_hierarchical_schematic() {
    let reports = two_at_a_time(cells(), |c| {
        let t = format!("{c}_taps");
        let run = run(&format!("cells-lvs-taps-hier-{c}"));
        let mut text = String::new();
        for s in [c.as_str(), "rs_tap_1"] {
            text.push_str(&std::fs::read_to_string(rotary_slice::paths::schematic(s)).unwrap());
            text.push('\n');
        }
        let pins = schematic(c).pins.join(" ");
        text.push_str(&format!(".subckt {t} {pins}\nXT0 VPB VGND rs_tap_1\nXC {pins} {c}\nXT1 VPB VGND rs_tap_1\n.ends\n"));
        let sch = run.join("taps_hier.spice");
        std::fs::write(&sch, text).unwrap();
        netgen::lvs_gds(&kit(), &cell_gds(&t), &t, &sch, &run).unwrap()
    });
    for (c, r) in cells().iter().zip(reports) {
        assert!(r.is_match(), "{c}_taps: {}", r.summary());
        assert_eq!(r.report.schematic_cell, format!("{c}_taps"));
    }
}

/// Why the layout is flattened with the top's labels only: with the p-tap
/// contacts of the tap cells removed, the substrate is tied to VGND by
/// nothing but the lone cell's own substrate label. LVS must fail.
#[test]
fn lvs_fails_when_only_a_child_label_would_tie_the_substrate() {
    const TAPS: &str = "rs_ecrl_buf_1_taps";
    let run = run("cells-lvs-untapped");
    let mut lib = gds21::GdsLibrary::open(cell_gds(TAPS)).unwrap();
    let tap = lib.structs.iter_mut().find(|s| s.name == "rs_tap_1").unwrap();
    // The p-tap row: licon (66/44) over the p+ tap (94/20 psdm region, low y).
    let psdm_top = tap
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsBoundary(b) if b.layer == 94 && b.datatype == 20 => b.xy.iter().map(|p| p.y).max(),
            _ => None,
        })
        .max()
        .expect("rs_tap_1 has a psdm (94/20) shape");
    let before = tap.elems.len();
    tap.elems.retain(|e| match e {
        gds21::GdsElement::GdsBoundary(b) => !(b.layer == 66 && b.datatype == 44 && b.xy.iter().all(|p| p.y <= psdm_top)),
        _ => true,
    });
    assert!(tap.elems.len() < before, "no p-tap licon found to remove");
    let gds = run.join("untapped.gds");
    lib.save(&gds).unwrap();
    let sch = rotary_slice::paths::schematic(CELL);
    let r = netgen::lvs_gds(&kit(), &gds, TAPS, &sch, &run).unwrap();
    assert!(!r.is_match(), "substrate tied by a label only, yet LVS passed:\n{}", r.summary());
}
