//! The geometry core and its writers: byte-identical output run to run, the
//! slice template, bad input refused without half-written files, the .mag
//! view equal in function to the GDS, and the manifest of `make`.

mod support;
use rotary_slice::cells::{self, template as tp};
use support::faults;
use rotary_slice::geom::{Cell, Library, Rect};
use rotary_slice::place::solve::Backend;
use rotary_slice::tech::Layer;
use rotary_slice::{kit::Kit, paths, views};

fn build(tag: &str) -> cells::BuiltLibrary {
    let dir = paths::run_dir("test-views", tag).unwrap();
    cells::build_library(tp::PITCH_TRACKS, Backend::Z3, &dir, false).unwrap()
}

#[test]
fn output_is_byte_identical_from_run_to_run() {
    let (a, b) = (build("a"), build("b"));
    for top in &a.tops {
        let ga = views::gds::bytes(&a.lib.subset(top)).unwrap();
        let gb = views::gds::bytes(&b.lib.subset(top)).unwrap();
        assert_eq!(ga, gb, "{top}: GDS differs between runs");
    }
    for c in &a.lib.cells {
        assert_eq!(views::mag::text(c, &a.lib).unwrap(), views::mag::text(b.lib.get(&c.name).unwrap(), &b.lib).unwrap());
    }
    let la = views::library::lef_text(&a).unwrap();
    assert_eq!(la, views::library::lef_text(&b).unwrap());
}

#[test]
fn every_cell_fits_the_slice_template() {
    let b = build("template");
    let h = tp::height(tp::PITCH_TRACKS);
    assert_eq!(h % tp::TRACK, 0, "the pitch is a whole number of tracks");
    for c in &b.lib.cells {
        let r = c.boundary();
        assert_eq!(r.width() % tp::SITE_W, 0, "{}: width {} is not whole sites", c.name, r.width());
        assert_eq!(r.height() % h, 0, "{}: height {} is not whole pitches", c.name, r.height());
        for s in &c.shapes {
            assert!(s.rect.on_grid(5), "{}: off-grid {:?}", c.name, s.rect);
        }
    }
    for name in &b.cells {
        let c = b.lib.get(name).unwrap();
        assert_eq!(c.boundary().height(), h, "{name}");
        // VGND runs on met1 in track 0; VPB on its own met2 track, never ground's.
        let rail = c.shapes_on(Layer::Met1).find(|s| s.net.as_deref() == Some("VGND") && s.rect.y0 == tp::VGND_RAIL.0).unwrap();
        assert_eq!(rail.rect.width(), c.boundary().width(), "{name}: rail spans the cell");
    }
    assert_ne!(tp::vpb_track(tp::PITCH_TRACKS), 0);
    for ph in 0..4 {
        assert_ne!(tp::pc_track(tp::PITCH_TRACKS, ph), tp::vpb_track(tp::PITCH_TRACKS));
        assert!(tp::pc_track(tp::PITCH_TRACKS, ph) < tp::PITCH_TRACKS);
    }
    // Stage to stage: an output's pin window is the next input's.
    let spec = cells::cell_spec("rs_ecrl_buf_1").unwrap();
    for (out, inp) in [("X", "A"), ("X_N", "A_N")] {
        let w = |n: &str| spec.windows.iter().find(|w| w.0 == n).map(|w| (w.2, w.3)).unwrap();
        assert_eq!(w(out), w(inp));
    }
}

#[test]
fn an_off_grid_shape_is_refused_and_leaves_no_file() {
    let mut c = Cell::new("bad");
    c.boundary = Some(Rect::new(0, 0, 340, 340));
    c.add(Layer::Met1, Rect::new(0, 0, 143, 140), None);
    let lib = Library { name: "t".into(), cells: vec![c] };
    let dir = paths::run_dir("test-views", "offgrid").unwrap();
    let out = dir.join("bad.gds");
    let e = views::gds::write(&lib, &out).unwrap_err();
    assert!(format!("{e:#}").contains("off the 5 nm grid"), "{e:#}");
    assert!(!out.exists());
    assert!(std::fs::read_dir(&dir).unwrap().next().is_none(), "a partial file was left");
}

/// The .mag view is checked by function: Magic loads it, extracts it, and
/// netgen matches it to the hand schematic like the GDS.
#[test]
fn the_mag_view_extracts_to_the_schematic() {
    let kit = Kit::find("sky130A").unwrap();
    let b = build("mag");
    let dir = paths::run_dir("test-views", "mag-lvs").unwrap();
    views::mag::write_all(&b.lib, &dir).unwrap();
    let script = "load rs_ecrl_buf_1\nextract all\next2spice lvs\next2spice -o rs_ecrl_buf_1.spice\nquit -noprompt\n";
    std::fs::write(dir.join("ext.tcl"), script).unwrap();
    let o = std::process::Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(kit.magic_rc())
        .arg("ext.tcl")
        .current_dir(&dir)
        .output()
        .unwrap();
    let net = dir.join("rs_ecrl_buf_1.spice");
    assert!(net.exists(), "magic wrote no netlist: {}", String::from_utf8_lossy(&o.stdout));
    let text = std::fs::read_to_string(&net).unwrap();
    assert_eq!(text.matches("sky130_fd_pr__").count(), 4, "{text}");
    let run = paths::run_dir("test-views", "mag-lvs-netgen").unwrap();
    let r = rotary_slice::flow::netgen::lvs(&kit, &net, "rs_ecrl_buf_1", &paths::schematic("rs_ecrl_buf_1"), "rs_ecrl_buf_1", &run).unwrap();
    assert!(rotary_slice::flow::netgen::lvs_verdict(&r), "{r:?}");
}

/// `make` writes build/manifest.json (run `make` before `cargo test`).
#[test]
fn the_manifest_lists_every_cell_and_structure() {
    let path = paths::build().join("manifest.json");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("{}: missing; run make", path.display()));
    let m: serde_json::Value = serde_json::from_str(&text).unwrap();
    assert_eq!(m["library"], "rotary_slice_sky130");
    assert_eq!(m["pitch_tracks"], tp::PITCH_TRACKS);
    let cells = m["cells"].as_array().unwrap();
    let names: Vec<&str> = cells.iter().map(|c| c["name"].as_str().unwrap()).collect();
    let drawn: Vec<String> = cells::library_cells().unwrap().into_iter().map(|s| s.name).collect();
    assert!(names.contains(&"rs_tap_1"), "{names:?}");
    for c in &drawn {
        assert!(names.contains(&c.as_str()), "{c} not in the manifest: {names:?}");
    }
    let spec = rotary_slice::spec::Spec::load().unwrap();
    for c in cells {
        for k in ["gds", "mag", "lef", "schematic", "pex_spice", "liberty", "verilog", "report"] {
            assert!(c.get(k).is_some(), "{}: no {k}", c["name"]);
        }
        // Which views a cell has comes from its spec entry: every drawn cell
        // its layout, schematic and extraction (make pex-ci); the cells in the
        // Liberty files (charz::in_liberty: the characterized ones and the
        // tap) their Liberty and Verilog; a logic cell its report. A view a
        // cell does not have is null (or no Liberty file), never a path to nothing.
        let name = c["name"].as_str().unwrap();
        let entry = spec.cell(name).unwrap();
        let in_liberty = rotary_slice::charz::in_liberty(entry);
        assert_eq!(in_liberty, rotary_slice::charz::released(entry) || entry.kind == "tap", "{name}");
        let mut views = vec!["gds", "mag", "lef", "schematic", "pex_spice"];
        if in_liberty {
            views.push("verilog");
            assert_eq!(c["liberty"].as_array().map(|l| l.len()), Some(spec.ci_points().len()), "{name}");
        } else {
            assert!(c["verilog"].is_null(), "{name}: verilog = {} for a cell without a Liberty entry", c["verilog"]);
            assert_eq!(c["liberty"], serde_json::json!([]), "{name}");
        }
        if entry.is_logic() {
            views.push("report");
        } else {
            assert!(c["report"].is_null(), "{name}: report = {}", c["report"]);
        }
        for k in views {
            let p = c[k].as_str().unwrap_or_else(|| panic!("{}: {k} is not a path", c["name"]));
            assert!(!p.starts_with('/'), "{p} is not relative");
            assert!(paths::root().join(p).exists(), "{p} missing");
        }
        for l in c["liberty"].as_array().unwrap() {
            assert!(paths::root().join(l.as_str().unwrap()).exists(), "{l} missing");
        }
    }
    let buf = cells.iter().find(|c| c["name"] == "rs_ecrl_buf_1").unwrap();
    for k in ["pex_spice", "verilog", "report"] {
        assert!(paths::root().join(buf[k].as_str().unwrap()).exists(), "{k}: {} missing", buf[k]);
    }
    // the report of a cell is its JSON report (reports/<cell>.json), for tools
    assert_eq!(buf["report"], "reports/rs_ecrl_buf_1.json");
    let rep: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(paths::report_json("rs_ecrl_buf_1")).unwrap())
        .unwrap_or_else(|e| panic!("{}: not JSON: {e}", paths::report_json("rs_ecrl_buf_1").display()));
    assert!(rep.to_string().contains("rs_ecrl_buf_1"), "the report does not name its cell");
    let pex = std::fs::read_to_string(paths::root().join(buf["pex_spice"].as_str().unwrap())).unwrap();
    assert!(pex.contains(".subckt rs_ecrl_buf_1 A A_N X X_N PC VPB VGND"), "pex header");
    for l in buf["liberty"].as_array().unwrap() {
        assert!(paths::root().join(l.as_str().unwrap()).exists(), "{l} missing");
    }
    let st: Vec<&str> = m["test_structures"].as_array().unwrap().iter().map(|s| s["top"].as_str().unwrap()).collect();
    // Every drawn cell's two structures, in build order, then the one-bit slice.
    let mut want: Vec<String> = drawn.iter().flat_map(|c| [format!("{c}_taps"), format!("{c}_array")]).collect();
    want.push(cells::structures::SLICE_1BIT.to_string());
    assert_eq!(st, want);
    assert_eq!(
        st,
        [
            "rs_ecrl_buf_1_taps",
            "rs_ecrl_buf_1_array",
            "rs_ecrl_and2_1_taps",
            "rs_ecrl_and2_1_array",
            "rs_ecrl_or2_1_taps",
            "rs_ecrl_or2_1_array",
            "rs_ecrl_xor2_1_taps",
            "rs_ecrl_xor2_1_array",
            "rs_ecrl_fa_1_taps",
            "rs_ecrl_fa_1_array",
            "rs_ecrl_slice_1bit"
        ]
    );
}

/// Every GDS the project writes (the library's cells and test structures, the
/// planted-fault copies, `make cell` output) carries each label over a pin
/// shape of its layer, read back from the bytes written.
#[test]
fn every_label_of_every_written_gds_lies_on_a_pin_shape() {
    let b = build("labels");
    let mut written: Vec<(String, Vec<u8>)> = Vec::new();
    for top in &b.tops {
        written.push((top.clone(), views::gds::bytes(&b.lib.subset(top)).unwrap()));
    }
    let dir = paths::run_dir("test-views", "labels-damage").unwrap();
    let kinds: Vec<&str> = std::iter::once(faults::MARKED).chain(faults::KINDS.iter().copied()).collect();
    let planted = faults::planted(&b, &kinds, &dir).unwrap();
    // every kind in every cell, the two series-stack kinds but in the cells
    // with no series stack: the buffer, and XOR2 (each node of its shared tree
    // joins three devices); the tap alone, its control and its kinds
    let unstacked: Vec<&str> = b.placements.iter().filter(|(_, p, ..)| faults::series_stacks(p).is_empty()).map(|x| x.0.as_str()).collect();
    assert_eq!(unstacked, ["rs_ecrl_buf_1", "rs_ecrl_xor2_1"]);
    let n_damaged = 2 * (b.placements.len() * kinds.len() - 2 * unstacked.len()) + 1 + faults::TAP_KINDS.len();
    assert_eq!(planted.len(), n_damaged);
    for d in &planted {
        written.push((format!("damage {} {}", d.kind, d.top), faults::gds_bytes(d).unwrap()));
    }
    for spec in cells::library_cells().unwrap() {
        let dir = paths::run_dir("test-views", &format!("labels-cell-{}", spec.name)).unwrap();
        let lib = rotary_slice::cli::build::cell_library(&spec.name, tp::PITCH_TRACKS, Backend::Z3, &dir).unwrap();
        written.push((format!("make cell {}", spec.name), views::gds::bytes(&lib).unwrap()));
    }
    assert_eq!(written.len(), b.tops.len() + n_damaged + b.placements.len());
    for (what, bytes) in &written {
        // a planted copy's one text off a pin: its test-bug mark (tests/support/bug.rs)
        let mark = format!("text {} on {}/{} (no pin purpose)", support::bug::LABEL, support::bug::TEXT_LAYER.0, support::bug::TEXT_LAYER.1);
        let mut bad = views::gds::texts_off_pin_shapes(bytes).unwrap();
        let marks = bad.iter().filter(|b| b.ends_with(&mark)).count();
        assert_eq!(marks > 0, what.starts_with("damage "), "{what}: {marks} test-bug marks");
        bad.retain(|b| !b.ends_with(&mark));
        assert!(bad.is_empty(), "{what}: {bad:#?}");
        // and there is something to check: every top has labels
        let lib = gds21::GdsLibrary::from_bytes(bytes).unwrap();
        let texts = lib.structs.iter().flat_map(|s| &s.elems).filter(|e| matches!(e, gds21::GdsElement::GdsTextElem(_))).count();
        assert!(texts > 0, "{what}: no label at all");
    }
}

/// The SYMMETRY statements of a LEF text: (SITE or MACRO name, what follows SYMMETRY).
fn lef_symmetries(text: &str) -> Vec<(String, String)> {
    let mut owner = String::new();
    let mut out = Vec::new();
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.as_slice() {
            ["SITE", n] | ["MACRO", n] if !l.starts_with(' ') => owner = n.to_string(),
            ["SYMMETRY", rest @ ..] => out.push((owner.clone(), rest.join(" "))),
            _ => {}
        }
    }
    out
}

/// docs/slice.md: cells are never mirrored and rows stack by translation. The
/// LEF says the same: no SYMMETRY on the SITE or on any MACRO, so a placer
/// keeps every cell and row in R0. Checked on the regenerated text and on the
/// committed file; a macro that allows X or Y (as it did) fails.
#[test]
fn the_lef_allows_no_mirrored_cell_or_row() {
    let doc = std::fs::read_to_string(paths::root().join("docs/slice.md")).unwrap();
    assert!(doc.contains("Rows stack by translation (no mirroring)"), "docs/slice.md no longer says so");
    let b = build("lef-symmetry");
    let regen = views::library::lef_text(&b).unwrap();
    let committed = std::fs::read_to_string(paths::lef()).unwrap();
    for (what, text) in [("regenerated", &regen), ("committed", &committed)] {
        assert!(text.contains("\nSITE rs_slice\n") && text.contains("\nMACRO rs_tap_1\n"), "{what}: not our LEF");
        let s = lef_symmetries(text);
        assert!(s.is_empty(), "{what} LEF allows mirroring: {s:?}");
    }
    // The check sees a SYMMETRY where there is one.
    let old = committed.replacen("    SITE rs_slice ;\n", "    SYMMETRY X Y ;\n    SITE rs_slice ;\n", 1);
    assert_eq!(lef_symmetries(&old), vec![("rs_tap_1".to_string(), "X Y ;".to_string())]);
    let site = committed.replacen("    CLASS CORE ;\n    SIZE", "    CLASS CORE ;\n    SYMMETRY Y ;\n    SIZE", 1);
    assert_eq!(lef_symmetries(&site), vec![("rs_slice".to_string(), "Y ;".to_string())]);
}

/// Every drawn logic cell carries the VGND mesh of cells::shield, on li1 and
/// met1 (with mcons between where they fit), and it passes its own check on the cell as
/// drawn; a copy with one mesh shape moved 5 nm towards another net fails it.
#[test]
fn every_logic_cell_has_a_checked_vgnd_mesh() {
    let dir = paths::run_dir("test-views", "mesh").unwrap();
    for spec in cells::library_cells().unwrap() {
        let run = dir.join(&spec.name);
        std::fs::create_dir_all(&run).unwrap();
        let b = cells::build(&spec, tp::PITCH_TRACKS, Backend::Z3, &run).unwrap();
        let m = &b.shields;
        for l in [Layer::Li1, Layer::Met1] {
            assert!(m.count(l) > 0, "{}: no mesh on {}", spec.name, l.name());
        }
        for (l, r) in &m.shapes {
            assert!(b.drawn.cell.shapes.iter().any(|s| s.layer == *l && s.rect == *r && s.net.as_deref() == Some("VGND")), "{}: {r:?}", spec.name);
        }
        cells::shield::check(&b.drawn.cell, m).unwrap();
        // the mesh li1 shape nearest to another net's li1, moved towards it
        let others: Vec<Rect> = b.drawn.cell.shapes_on(Layer::Li1).filter(|s| s.net.as_deref() != Some("VGND")).map(|s| s.rect).collect();
        let (r, o) = m
            .shapes
            .iter()
            .filter(|(l, _)| *l == Layer::Li1)
            .flat_map(|(_, r)| others.iter().map(move |o| (*r, *o)))
            .min_by_key(|(r, o)| r.gap(o))
            .unwrap();
        let (dx, dy) = if o.x0 >= r.x1 { (5, 0) } else if r.x0 >= o.x1 { (-5, 0) } else if o.y0 >= r.y1 { (0, 5) } else { (0, -5) };
        let mut c = b.drawn.cell.clone();
        let mut mm = m.clone();
        let to = r.translate(dx, dy);
        for s in c.shapes.iter_mut().filter(|s| s.layer == Layer::Li1 && s.rect == r) {
            s.rect = to;
        }
        for s in mm.shapes.iter_mut().filter(|s| s.0 == Layer::Li1 && s.1 == r) {
            s.1 = to;
        }
        let e = cells::shield::check(&c, &mm).unwrap_err().to_string();
        assert!(e.contains("li.3"), "{}: {e}", spec.name);
    }
}
