//! Sign-off wrappers run on stand-ins made from a kit cell in run folders
//! (never in the repository): they prove each wrapper reads the tools'
//! verdicts, passes a good case and fails a bad one, before and apart from
//! the library's own cells.

#[path = "signoff_common.rs"]
mod common;
mod support;
use common::*;
use support::bug::{header, Syntax};
use rotary_slice::flow::{klayout, magic, netgen, openroad};

const INV: &str = "sky130_fd_sc_hd__inv_1";

/// The port order of the kit inverter's layout, as Magic extracts it: from
/// the kit's GDS, and from a copy that KLayout wrote (kit_cell_copy), which
/// puts VNB's text before VPB's. The kit's CDL lists the ports by name (A VGND
/// VNB VPB VPWR Y), and the kit's GDS is not ours to order, so LVS of the kit
/// cell against its own CDL fails on the port order alone. The stand-in
/// schematics below are the kit's CDL with the .subckt line in the layout's
/// order, so that each planted change fails by itself.
const INV_KIT_ORDER: [&str; 6] = ["VPB", "VNB", "VGND", "VPWR", "A", "Y"];
const INV_COPY_ORDER: [&str; 6] = ["VNB", "VPB", "VGND", "VPWR", "A", "Y"];

/// The kit's CDL of the inverter with its .subckt line in `order`.
fn in_order(cdl: &str, order: &[&str]) -> String {
    magic::reorder_subckt_header(cdl, INV, &strings(order)).unwrap()
}

/// Magic in full style shows the tap rules on a cell without taps (the same
/// canary as our lone cell), and KLayout finds nothing on the kit cell.
#[test]
fn magic_full_style_shows_tap_rules_on_a_cell_without_taps() {
    let run = run("standin-magic-canary");
    let gds = kit_cell_copy(INV, "standin_inv", 0.0, 0.0, &run);
    let r = magic::drc(&kit(), &gds, "standin_inv", &run).unwrap();
    for rule in ["nwell.4", "LU.2", "LU.3"] {
        assert!(r.has_rule(rule), "{rule} missing:\n{}", r.summary());
    }
    assert!(!r.is_clean());
}

/// A met1 spacing just at the rule (0.14 um) passes both tools; 5 nm less
/// fails both. Same for poly (0.21 um).
#[test]
fn spacing_at_the_rule_passes_and_5nm_below_fails_in_both_drc_tools() {
    let base = run("standin-spacing");
    let gds = kit_cell_copy(INV, "standin_sp", 0.0, 0.0, &base);
    // Two 0.5 x 0.5 um squares right of the cell (x from 3 um), gap g nm.
    let cases = [
        ("met1_ok", 68, 140, false, "met1.2", "m1.2"),
        ("met1_bad", 68, 135, true, "met1.2", "m1.2"),
        ("poly_ok", 66, 210, false, "poly.2", "poly.2"),
        ("poly_bad", 66, 205, true, "poly.2", "poly.2"),
    ];
    for (name, layer, gap, bad, magic_rule, klayout_rule) in cases {
        let dir = run(&format!("standin-spacing-{name}"));
        let out = dir.join("sp.gds");
        add_rects(&gds, "standin_sp", &[(layer, 20, 3000, 0, 3500, 500), (layer, 20, 3500 + gap, 0, 4000 + gap, 500)], &out);
        let m = magic::drc(&kit(), &out, "standin_sp", &dir).unwrap();
        assert_eq!(m.has_rule(magic_rule), bad, "magic {name}:\n{}", m.summary());
        let k = klayout::drc(&kit(), &out, "standin_sp", &dir).unwrap();
        assert_eq!(k.has_rule(klayout_rule), bad, "klayout {name}:\n{}", k.summary());
        assert_eq!(k.is_clean(), !bad, "klayout {name}:\n{}", k.summary());
    }
}

/// LVS of the kit inverter against its own schematic (in the layout's port
/// order) matches; a changed width, two terminals swapped, an extra pin and
/// the kit's own port order each fail.
#[test]
fn lvs_matches_the_kit_schematic_and_fails_each_change() {
    let dir = run("standin-lvs");
    let gds = kit_cell_copy(INV, INV, 1.0, 2.0, &dir);
    let cases: [(&str, fn(&str) -> String, bool); 5] = [
        ("same", |s| in_order(s, &INV_COPY_ORDER), true),
        ("width", |s| in_order(s, &INV_COPY_ORDER).replace("w=650000u", "w=420000u"), false),
        ("swapped", |s| in_order(s, &INV_COPY_ORDER).replace("X0 VGND A Y VNB", "X0 VGND Y A VNB"), false),
        ("extra_pin", |s| in_order(s, &INV_COPY_ORDER).replacen(" A Y\n", " A Y EXTRA\n", 1), false),
        ("kit_order", |s| s.to_string(), false),
    ];
    for (name, edit, good) in cases {
        let run = run(&format!("standin-lvs-{name}"));
        let mut sch = kit_cell_schematic(INV, &run, edit);
        if !good {
            let what = format!("the kit inverter's schematic with a planted change: {}", name.replace('_', " "));
            sch = mark_planted(&sch, &header(Syntax::Spice, &what, "tests/signoff_standin.rs"), name);
        }
        let r = netgen::lvs_gds(&kit(), &gds, INV, &sch, &run).unwrap();
        assert_eq!(r.is_match(), good, "{name}:\n{}", r.summary());
        assert_eq!(r.report.layout_port_order, strings(&INV_COPY_ORDER), "{name}");
        if good {
            assert_eq!(r.report.layout_pins.len(), 6);
        }
        if name == "kit_order" {
            // the CDL's order is all that differs
            assert_eq!(netgen::port_order_misses(&r.report).len(), 1, "{}", r.summary());
            let mut back = r.report.clone();
            back.schematic_port_order = back.layout_port_order.clone();
            assert!(back.is_match(), "{}", r.summary());
        }
    }
}

/// Extraction with parasitics at each RC corner: the .subckt keeps the cell's
/// name, its pins come in the schematic's order, capacitors are there, and
/// the style reached Magic.
#[test]
fn pex_writes_the_subckt_in_schematic_pin_order_at_each_corner() {
    let spec = rotary_slice::spec::Spec::load().unwrap();
    let dir = run("standin-pex");
    let gds = kit_cell_copy(INV, INV, 0.0, 0.0, &dir);
    let order = strings(&["Y", "A", "VPWR", "VGND", "VPB", "VNB"]);
    let mut caps = Vec::new();
    for corner in ["tt", "ss", "ff"] {
        let style = spec.rc_style(corner).unwrap();
        let run = run(&format!("standin-pex-{corner}"));
        let out = run.join("out").join(format!("{INV}.spice"));
        magic::extract_pex(&kit(), &gds, INV, style, &order, &run, &out).unwrap();
        let text = std::fs::read_to_string(&out).unwrap();
        assert!(text.contains(&format!(".subckt {INV} Y A VPWR VGND VPB VNB\n")), "{text}");
        assert!(text.contains(&format!("with style {style}")));
        let c: f64 = text
            .lines()
            .filter(|l| l.starts_with('C'))
            .filter_map(|l| l.split_whitespace().nth(3))
            .map(|v| v.trim_end_matches('f').parse::<f64>().unwrap())
            .sum();
        assert!(c > 0.1, "{corner}: total capacitance {c} fF");
        assert_eq!(std::fs::read_dir(out.parent().unwrap()).unwrap().count(), 1, "no temp file beside the output");
        caps.push(c);
    }
    // hrhc (ss) and lrlc (ff) are different corners: their totals differ.
    assert!(caps[1] != caps[2], "ss and ff capacitance equal: {caps:?}");
    // A pin the cell has no label for is an error, not a silent netlist.
    let run = run("standin-pex-nolabel");
    let e = magic::extract_pex(&kit(), &gds, INV, "ngspice()", &strings(&["Y", "A", "NOPE"]), &run, &run.join("x.spice"));
    assert!(format!("{:#}", e.unwrap_err()).contains("NOPE"));
}

/// The XOR finds a kit cell equal to a moved, renamed copy of itself and to
/// a turned and mirrored copy (the check can fail), and finds none once one
/// met1 square is added.
#[test]
fn xor_finds_a_copied_kit_cell_and_not_a_changed_one() {
    use rotary_slice::flow::klayout::Placement;
    let dir = run("standin-xor");
    let nand = "sky130_fd_sc_hd__nand2_1";
    let copy = kit_cell_copy(nand, "control_copy", 3.5, -1.2, &dir);
    let turned = kit_cell_placed(nand, "control_turned", Placement { rot: 1, mirror: true, dx_um: -7.0, dy_um: 2.0 }, &dir);
    let changed = dir.join("changed.gds");
    add_rects(&copy, "control_copy", &[(68, 20, 10000, 10000, 10200, 10200)], &changed);
    let changed2 = dir.join("changed2.gds");
    // rename so that both are compared (cells are taken once by name)
    let mut lib = gds21::GdsLibrary::open(&changed).unwrap();
    lib.structs[0].name = "control_changed".into();
    lib.save(&changed2).unwrap();
    let r = klayout::xor_against_kit(&kit(), &[copy, turned, changed2], None, &dir).unwrap();
    assert!(r.kit_cells > 400, "{}", r.kit_cells);
    let mut eq = r.equal_pairs();
    eq.sort();
    eq.dedup();
    assert_eq!(
        eq,
        vec![("control_copy".to_string(), nand.to_string()), ("control_turned".to_string(), nand.to_string())],
        "{}",
        r.summary()
    );
}

/// `rotary signoff drc|lvs` on bad input: an error naming the file and what is wrong.
#[test]
fn bad_input_is_named() {
    let dir = run("standin-badinput");
    let missing = dir.join("missing.gds");
    let (ok, out) = rotary_run(&["signoff", "drc", "--gds", missing.to_str().unwrap(), "--top", "x"]);
    assert!(!ok && out.contains("missing.gds") && out.contains("not found"), "{out}");
    let gds = kit_cell_copy(INV, "standin_bad", 0.0, 0.0, &dir);
    let (ok, out) = rotary_run(&["signoff", "drc", "--gds", gds.to_str().unwrap(), "--top", "no_such_cell"]);
    assert!(!ok && out.contains("standin_bad.gds") && out.contains("no cell 'no_such_cell'"), "{out}");
    let junk = dir.join("junk.gds");
    std::fs::write(&junk, "not a gds").unwrap();
    let (ok, out) = rotary_run(&["signoff", "lvs", "--gds", junk.to_str().unwrap(), "--top", "x", "--sch", junk.to_str().unwrap()]);
    assert!(!ok && out.contains("junk.gds") && out.contains("not a GDS file"), "{out}");
    let (ok, out) = rotary_run(&["signoff", "lvs", "--gds", gds.to_str().unwrap(), "--top", "standin_bad", "--sch", "/nonexistent/x.spice"]);
    assert!(!ok && out.contains("/nonexistent/x.spice"), "{out}");
    let (ok, out) = rotary_run(&["signoff", "drc", "--kit", "nokit", "--gds", gds.to_str().unwrap(), "--top", "x"]);
    assert!(!ok && out.contains("nokit"), "{out}");
}

/// `rotary signoff drc` picks one cell of a GDS that holds hundreds (the kit
/// library, an absolute path outside the repository) and exits non-zero on
/// the Magic tap rules of a lone kit cell.
#[test]
fn drc_command_takes_one_cell_of_a_big_gds_outside_the_repository() {
    let g = kit_hd_gds();
    let (ok, out) = rotary_run(&["signoff", "drc", "--gds", g.to_str().unwrap(), "--top", "sky130_fd_sc_hd__tapvpwrvgnd_1", "--tool", "klayout"]);
    assert!(ok && out.contains("PASS drc"), "{out}");
    let (ok, out) = rotary_run(&["signoff", "drc", "--gds", g.to_str().unwrap(), "--top", INV]);
    assert!(!ok && out.contains("FAIL drc") && out.contains("nwell.4"), "{out}");
    // LVS of one cell of the kit's GDS against the kit's whole CDL: the
    // circuits match, the ports come in another order (see INV_KIT_ORDER)
    let (ok, out) = rotary_run(&["signoff", "lvs", "--gds", g.to_str().unwrap(), "--top", INV, "--sch", kit_hd_spice().to_str().unwrap()]);
    assert!(!ok && out.contains("FAIL lvs") && out.contains("Circuits match uniquely."), "{out}");
    assert!(out.contains(&format!("port order of the layout {:?} differs from the schematic's", INV_KIT_ORDER)), "{out}");
    let dir = run("standin-big-gds-lvs");
    let sch = kit_cell_schematic(INV, &dir, |s| in_order(s, &INV_KIT_ORDER));
    let (ok, out) = rotary_run(&["signoff", "lvs", "--gds", g.to_str().unwrap(), "--top", INV, "--sch", sch.to_str().unwrap()]);
    assert!(ok && out.contains("PASS lvs"), "{out}");
}

/// LEF check (a) on fixtures: equal files pass, one byte changed fails.
#[test]
fn lef_byte_comparison_on_fixtures() {
    let dir = run("standin-lef-bytes");
    let fx = rotary_slice::paths::root().join("tests/cases/signoff/pins.lef");
    let copy = dir.join("copy.lef");
    std::fs::copy(&fx, &copy).unwrap();
    openroad::compare_lef_files(&fx, &copy).unwrap();
    let text = std::fs::read_to_string(&fx).unwrap();
    // (named as a test bug; no header: the check under test compares bytes,
    // and a header would itself be the difference it finds)
    let changed = dir.join("test_bug_one_byte_changed_pins.lef");
    std::fs::write(&changed, text.replacen("0.480", "0.485", 1)).unwrap();
    let e = format!("{:#}", openroad::compare_lef_files(&fx, &changed).unwrap_err());
    assert!(e.contains("0.485") && e.contains("line "), "{e}");
}

/// Writes the GDS that goes with tests/cases/signoff/pins.lef: cell
/// `so_pins` with met1 pin shapes (68/20 and 68/16) labelled A and X (68/5).
fn pins_gds(dir: &std::path::Path) -> std::path::PathBuf {
    use gds21::*;
    let rect = |l: i16, d: i16, x0: i32, y0: i32, x1: i32, y1: i32| {
        GdsElement::GdsBoundary(GdsBoundary {
            layer: l,
            datatype: d,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        })
    };
    let text = |s: &str, x: i32, y: i32| {
        GdsElement::GdsTextElem(GdsTextElem { string: s.into(), layer: 68, texttype: 5, xy: GdsPoint::new(x, y), ..Default::default() })
    };
    let mut cell = GdsStruct::new("so_pins");
    cell.elems = vec![
        rect(68, 20, 100, 200, 480, 540),
        rect(68, 16, 100, 200, 480, 540),
        text("A", 290, 370),
        rect(68, 20, 900, 200, 1240, 2000),
        rect(68, 16, 900, 200, 1240, 2000),
        text("X", 1070, 1100),
    ];
    let mut lib = GdsLibrary::new("so_pins_lib");
    lib.structs.push(cell);
    let out = dir.join("so_pins.gds");
    lib.save(&out).unwrap();
    out
}

/// LEF check (b) on fixtures: the fixture's pins lie on their labelled
/// shapes; a pin moved 5 nm off its shape and a pin moved far away fail.
#[test]
fn lef_pins_on_shapes_and_a_moved_pin_is_caught() {
    let dir = run("standin-lef-pins");
    let gds = pins_gds(&dir);
    let fx = rotary_slice::paths::root().join("tests/cases/signoff/pins.lef");
    let r = openroad::check_lef_pins(&fx, &[gds.clone()]).unwrap();
    assert!(r.all_on_shape(), "{:?}", r.problems());
    assert_eq!(r.findings.len(), 2);
    let text = std::fs::read_to_string(&fx).unwrap();
    for (name, from, to) in [
        ("5nm", "RECT 0.100 0.200 0.480 0.540", "RECT 0.100 0.200 0.485 0.540"),
        ("moved", "RECT 0.900 0.200 1.240 2.000", "RECT 0.200 0.200 0.540 2.000"),
    ] {
        assert!(text.contains(from));
        let moved = dir.join(format!("test_bug_pin_moved_{name}.lef"));
        let what = format!("the fixture's pin moved ({name})");
        std::fs::write(&moved, format!("{}{}", header(Syntax::Hash, &what, "tests/signoff_standin.rs"), text.replace(from, to))).unwrap();
        let r = openroad::check_lef_pins(&moved, &[gds.clone()]).unwrap();
        assert!(!r.all_on_shape(), "{name} not caught");
        assert_eq!(r.problems().len(), 1, "{:?}", r.problems());
    }
}

/// LEF check (c): OpenROAD reads the kit's tech LEF then the fixture cleanly;
/// a LEF with an unknown layer gives an error or warning that fails the gate.
#[test]
fn openroad_reads_the_fixture_lef_and_flags_a_broken_one() {
    let dir = run("standin-openroad");
    let fx = rotary_slice::paths::root().join("tests/cases/signoff/pins.lef");
    let r = openroad::read_lef(&kit(), &fx, &dir).unwrap();
    assert!(r.clean(), "errors {:?} warnings {:?} log {}", r.errors, r.warnings, r.log.display());
    assert_eq!(r.cells_created, Some(1));
    let broken = dir.join("test_bug_unknown_layer_pins.lef");
    let what = "the fixture's met1 renamed metal9, a layer the tech LEF does not have";
    std::fs::write(&broken, format!("{}{}", header(Syntax::Hash, what, "tests/signoff_standin.rs"), std::fs::read_to_string(&fx).unwrap().replacen("LAYER met1", "LAYER metal9", 1))).unwrap();
    let dir2 = run("standin-openroad-broken");
    let r = openroad::read_lef(&kit(), &broken, &dir2).unwrap();
    assert!(!r.clean(), "broken LEF read cleanly: log {}", r.log.display());
}

/// A name on two unconnected nets joins them in the netlist, so netgen alone
/// would pass it. The wrapper reads Magic's warning: a substrate or n-well
/// named like the metal supply passes only while the cell has no tap of that
/// kind (a lone cell, tied by its neighbours); with a p+ tap in the cell, or
/// with a second wire under the name, it fails.
#[test]
fn labels_joining_unconnected_nets_fail_lvs() {
    let dir = run("standin-split");
    let gds = kit_cell_copy(INV, INV, 0.0, 0.0, &dir);
    // kit labels VNB (substrate) and VPB (n-well) renamed to the metal supplies
    let merged = dir.join("merged.gds");
    edit_texts(&gds, INV, |t| match t { "VNB" => "VGND".into(), "VPB" => "VPWR".into(), o => o.into() }, &[], &merged);
    // the ports in the order of the layout's texts: VNB and VPB (now VGND and
    // VPWR) come first in the copy (INV_COPY_ORDER)
    let sch = kit_cell_schematic(INV, &dir, |s| {
        s.replace(" VNB ", " VGND ")
            .replace(" VPB ", " VPWR ")
            .replace(".subckt sky130_fd_sc_hd__inv_1 A VGND VGND VPWR VPWR Y", ".subckt sky130_fd_sc_hd__inv_1 VGND VPWR A Y")
    });
    assert!(std::fs::read_to_string(&sch).unwrap().contains(".subckt sky130_fd_sc_hd__inv_1 VGND VPWR A Y\n"));
    // no tap in the cell: the splits are the lone-cell kind
    let r = netgen::lvs_gds(&kit(), &merged, INV, &sch, &run("standin-split-untapped")).unwrap();
    assert_eq!(r.extraction.split_labels.len(), 2, "{}", r.summary());
    assert!(r.is_match(), "{}", r.summary());
    // a p+ tap (tap 65/44 under psdm 94/20) far from the cell, not wired: the
    // substrate now has a tap of its own, so joining it by name fails
    let tapped = dir.join("tapped.gds");
    add_rects(&merged, INV, &[(65, 44, 5000, 0, 5400, 400), (94, 20, 4900, -100, 5500, 500)], &tapped);
    let r = netgen::lvs_gds(&kit(), &tapped, INV, &sch, &run("standin-split-tapped")).unwrap();
    assert!(r.taps.ptap && !r.taps.ntap);
    assert!(r.report.is_match(), "netgen itself matches by name:\n{}", r.summary());
    assert!(!r.is_match(), "the substrate joined by name passed:\n{}", r.summary());
    assert_eq!(r.bad_splits().len(), 1, "{}", r.summary());
    // a met1 square far from the cell labelled VGND: two wires named VGND
    let two = dir.join("two_wires.gds");
    let with_rect = dir.join("with_rect.gds");
    add_rects(&merged, INV, &[(68, 20, 5000, 0, 5500, 500)], &with_rect);
    edit_texts(&with_rect, INV, |t| t.into(), &[("VGND", 68, 5, 5250, 250)], &two);
    let r = netgen::lvs_gds(&kit(), &two, INV, &sch, &run("standin-split-two-wires")).unwrap();
    assert!(!r.is_match(), "{}", r.summary());
}

/// A cell that exists but holds nothing: Magic reads it without complaint,
/// the wrappers refuse it by name instead of calling it clean.
#[test]
fn an_empty_cell_is_refused_not_clean() {
    let dir = run("standin-empty");
    let mut lib = gds21::GdsLibrary::new("empty_lib");
    lib.structs.push(gds21::GdsStruct::new("empty_top"));
    let gds = dir.join("empty.gds");
    lib.save(&gds).unwrap();
    let e = format!("{:#}", magic::drc(&kit(), &gds, "empty_top", &dir).unwrap_err());
    assert!(e.contains("empty_top") && e.contains("empty"), "{e}");
    let e = format!("{:#}", klayout::drc(&kit(), &gds, "empty_top", &dir).unwrap_err());
    assert!(e.contains("empty_top") && e.contains("empty"), "{e}");
    let sch = dir.join("s.spice");
    std::fs::write(&sch, ".subckt empty_top A\n.ends\n").unwrap();
    let e = format!("{:#}", netgen::lvs_gds(&kit(), &gds, "empty_top", &sch, &dir).unwrap_err());
    assert!(e.contains("empty"), "{e}");
}

/// A spacing error inside a child cell is reported on the parent by both
/// tools (Magic's `drc listall` covers the hierarchy; KLayout flattens).
#[test]
fn an_error_inside_a_child_is_reported_on_the_parent() {
    let dir = run("standin-child-error");
    let gds = kit_cell_copy(INV, "child_sp", 0.0, 0.0, &dir);
    let bad = dir.join("bad.gds");
    add_rects(&gds, "child_sp", &[(68, 20, 3000, 0, 3500, 500), (68, 20, 3600, 0, 4100, 500)], &bad);
    let mut lib = gds21::GdsLibrary::open(&bad).unwrap();
    let mut parent = gds21::GdsStruct::new("parent_sp");
    parent.elems.push(gds21::GdsElement::GdsStructRef(gds21::GdsStructRef {
        name: "child_sp".into(),
        xy: gds21::GdsPoint::new(1000, 2000),
        ..Default::default()
    }));
    lib.structs.push(parent);
    let wrapped = dir.join("wrapped.gds");
    lib.save(&wrapped).unwrap();
    let m = magic::drc(&kit(), &wrapped, "parent_sp", &dir).unwrap();
    assert!(m.has_rule("met1.2"), "{}", m.summary());
    let k = klayout::drc(&kit(), &wrapped, "parent_sp", &dir).unwrap();
    assert!(k.has_rule("m1.2"), "{}", k.summary());
}
