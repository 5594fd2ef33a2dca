//! The command line (src/cli, clap): usage on --help, an unknown option or
//! sub-command is an error that names the valid ones and starts nothing, an
//! unknown kit is `nokit`, and bad input is named in words: not a GDS file, a
//! schematic without the cell, an unknown or undrawn --cell (refused before
//! anything is written), a cell a command does not apply to (with the
//! reason). The tap is drawn by `build cell`. Also `make help`, every rotary
//! command that mk/*.mk runs still parses, and the make targets pass --cell
//! only when CELL is set. Fast: nothing here runs a tool.

use rotary_slice::{cli, paths};
use std::path::{Path, PathBuf};
use std::process::Command;

/// A run folder of this test: build/runs/test-cli/<name>.
fn run(name: &str) -> PathBuf {
    paths::run_dir("test-cli", name).expect("run folder")
}

/// A stand-in clone in `dir` with what a command reads first (the spec, the
/// schematics, UNMET.md): a command that wrongly starts a run writes into it.
fn sandbox(dir: &Path) -> PathBuf {
    let root = dir.join("clone");
    std::fs::create_dir_all(root.join("tests/fixtures")).unwrap();
    std::fs::copy(paths::spec(), root.join("tests/fixtures/spec.toml")).unwrap();
    std::fs::copy(paths::root().join("UNMET.md"), root.join("UNMET.md")).unwrap();
    // the schematics, and the Verilog models that mark the released cells (charz::released)
    for sub in ["schematics", "verilog"] {
        std::fs::create_dir_all(root.join(sub)).unwrap();
        for e in std::fs::read_dir(paths::root().join(sub)).unwrap() {
            let p = e.unwrap().path();
            std::fs::copy(&p, root.join(sub).join(p.file_name().unwrap())).unwrap();
        }
    }
    root
}

/// Every file under `root`, relative, sorted.
fn files(root: &Path) -> Vec<String> {
    let mut v = Vec::new();
    let mut todo = vec![root.to_path_buf()];
    while let Some(d) = todo.pop() {
        for e in std::fs::read_dir(&d).unwrap() {
            let p = e.unwrap().path();
            if p.is_dir() {
                todo.push(p.clone());
            }
            v.push(p.strip_prefix(root).unwrap().display().to_string());
        }
    }
    v.sort();
    v
}

/// `rotary <args>` with ROTARY_ROOT = `root`: (exit code, stdout, stderr).
fn rotary_in(root: &Path, args: &[&str]) -> (i32, String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_rotary"))
        .env("ROTARY_ROOT", root)
        .args(args)
        .stdin(std::process::Stdio::null())
        .output()
        .expect("run rotary");
    (out.status.code().unwrap_or(-1), String::from_utf8_lossy(&out.stdout).into(), String::from_utf8_lossy(&out.stderr).into())
}

fn rotary(args: &[&str]) -> (i32, String, String) {
    rotary_in(&paths::root(), args)
}

/// Each group and its commands, as `rotary --help` must list them.
const GROUPS: [(&str, &[&str]); 5] = [
    ("build", &["cells", "cell", "lef"]),
    ("signoff", &["drc", "lvs", "pex", "lef", "xor", "cell"]),
    ("sim", &["chain", "report", "parasitics", "resim", "energy"]),
    ("lib", &["characterize", "all"]),
    ("ci", &["cpu-budget"]),
];

#[test]
fn help_prints_usage_for_rotary_every_group_and_every_command() {
    let (code, out, _) = rotary(&["--help"]);
    assert_eq!(code, 0, "{out}");
    assert!(out.contains("Usage: rotary [OPTIONS] <COMMAND>") && out.contains("--kit"), "{out}");
    for (g, cmds) in GROUPS {
        assert!(out.contains(&format!("\n  {g} ")), "rotary --help does not list {g}:\n{out}");
        let (code, out, err) = rotary(&[g, "--help"]);
        assert_eq!(code, 0, "rotary {g} --help: {err}");
        assert!(out.contains(&format!("Usage: rotary {g} [OPTIONS] <COMMAND>")), "{out}");
        for c in cmds.iter() {
            assert!(out.contains(&format!("\n  {c} ")), "rotary {g} --help does not list {c}:\n{out}");
            let (code, out, err) = rotary(&[g, c, "--help"]);
            assert_eq!(code, 0, "rotary {g} {c} --help: {err}");
            assert!(out.contains(&format!("Usage: rotary {g} {c}")) && out.contains("--kit <KIT>"), "{out}");
        }
    }
    // a group without its command prints the group's usage, and fails
    let (code, _, err) = rotary(&["sim"]);
    assert_ne!(code, 0);
    assert!(err.contains("Usage: rotary sim") && err.contains("give a sub-command: chain, report, parasitics, resim"), "{err}");
}

#[test]
fn unknown_options_and_sub_commands_name_the_valid_ones_and_start_nothing() {
    let dir = run("unknown");
    let root = sandbox(&dir);
    let before = files(&root);
    let cases: [(&[&str], &str); 9] = [
        // the measured case: this started the six-corner run
        (&["sim", "chain", "--bogus", "x"], "rotary sim chain: unknown option '--bogus'; the valid ones: --cell, --corner, --temp, --netlist, --corners, --verilog, --kit"),
        (&["sim", "chian"], "rotary sim: unknown sub-command 'chian'; the valid ones: chain, report, parasitics, resim"),
        (&["build", "cells", "--pich", "18"], "rotary build cells: unknown option '--pich'; the valid ones: --pitch, --backend, --kit"),
        (&["build", "sells"], "rotary build: unknown sub-command 'sells'; the valid ones: cells, cell, lef"),
        // planted faults are test patches (tests/support), no command of the product
        (&["build", "damage"], "rotary build: unknown sub-command 'damage'; the valid ones: cells, cell, lef"),
        (&["signoff", "drc", "--gds", "a.gds", "--top", "t", "--tol", "magic"], "rotary signoff drc: unknown option '--tol'; the valid ones: --gds, --top, --tool, --kit"),
        (&["lib", "characterise"], "rotary lib: unknown sub-command 'characterise'; the valid ones: characterize, all"),
        (&["ci", "cpu-budget", "--cpu-second", "5"], "rotary ci cpu-budget: unknown option '--cpu-second'; the valid ones: --cpu-seconds, --kit"),
        (&["simulate"], "rotary: unknown sub-command 'simulate'; the valid ones: build, signoff, sim, lib, ci"),
    ];
    for (args, want) in cases {
        let (code, out, err) = rotary_in(&root, args);
        assert_eq!(code, 2, "rotary {args:?}: exit {code}\n{out}{err}");
        assert!(err.contains(want), "rotary {args:?}: no `{want}` in:\n{err}");
        assert!(out.is_empty(), "rotary {args:?} printed on stdout: {out}");
        assert_eq!(files(&root), before, "rotary {args:?} wrote into the clone");
    }
    // a value that is not one of the choices names the choices
    let (code, _, err) = rotary_in(&root, &["build", "cells", "--backend", "gurobi"]);
    assert_eq!(code, 2);
    assert!(err.contains("[possible values: z3, cpsat]"), "{err}");
    assert_eq!(files(&root), before);
}

#[test]
fn an_unknown_kit_stops_every_command_with_nokit_before_anything_runs() {
    let dir = run("nokit");
    let root = sandbox(&dir);
    let before = files(&root);
    let gds = dir.join("x.gds");
    let g = gds.to_str().unwrap();
    let cmds: Vec<Vec<&str>> = vec![
        vec!["build", "cells"],
        vec!["build", "cell", "--cell", "rs_ecrl_buf_1"],
        vec!["build", "cell"],
        vec!["build", "lef", "--out", "x.lef"],
        vec!["signoff", "drc", "--gds", g, "--top", "t"],
        vec!["signoff", "lvs", "--gds", g, "--top", "t", "--sch", "s.spice"],
        vec!["signoff", "pex", "--cell", "rs_ecrl_buf_1", "--corner", "tt"],
        vec!["signoff", "pex", "--corner", "tt"],
        vec!["signoff", "lef"],
        vec!["signoff", "xor", "--gds", g],
        vec!["signoff", "cell"],
        vec!["sim", "chain"],
        vec!["sim", "report"],
        vec!["sim", "parasitics", "--cell", "rs_ecrl_buf_1"],
        vec!["sim", "resim"],
        vec!["sim", "energy"],
        vec!["lib", "characterize", "--corner", "tt", "--temp", "27"],
        vec!["lib", "all"],
        vec!["lib", "verilog", "--cell", "rs_ecrl_buf_1"],
        vec!["ci", "cpu-budget", "--cpu-seconds", "1"],
    ];
    for c in cmds {
        for at_front in [false, true] {
            let args: Vec<&str> =
                if at_front { ["--kit", "nokit"].into_iter().chain(c.iter().copied()).collect() } else { c.iter().copied().chain(["--kit", "nokit"]).collect() };
            let (code, out, err) = rotary_in(&root, &args);
            assert_ne!(code, 0, "rotary {args:?}: exit 0\n{out}");
            assert!(err.contains("nokit"), "rotary {args:?}: no nokit in:\n{out}{err}");
            assert_eq!(files(&root), before, "rotary {args:?} wrote into the clone");
        }
    }
}

/// A tiny GDS with one cell holding one met1 rectangle.
fn tiny_gds(path: &Path, cell: &str) {
    use gds21::*;
    let mut lib = GdsLibrary::new("tiny_lib");
    let mut s = GdsStruct::new(cell);
    s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: 68,
        datatype: 20,
        xy: GdsPoint::vec(&[(0, 0), (1000, 0), (1000, 500), (0, 500), (0, 0)]),
        ..Default::default()
    }));
    lib.structs.push(s);
    lib.save(path).unwrap();
}

#[test]
fn a_file_that_is_not_gds_is_named_in_words_everywhere_a_gds_is_read() {
    use rotary_slice::flow::{klayout, magic, netgen, openroad};
    let dir = run("not-gds");
    let kit = rotary_slice::kit::Kit::find("sky130A").unwrap();
    // text with a .gds name: gds21 alone said RecordLen(28271) ("no" read as a length)
    let junk = dir.join("junk.gds");
    std::fs::write(&junk, "not a gds\n").unwrap();
    let sch = dir.join("s.spice");
    std::fs::write(&sch, ".subckt t A\n.ends\n").unwrap();
    let said = |what: &str, e: anyhow::Error| {
        let e = format!("{e:#}");
        assert!(e.contains("junk.gds: not a GDS file") && !e.contains("RecordLen"), "{what}: {e}");
    };
    said("gds_cells", magic::gds_cells(&junk).unwrap_err());
    said("check_gds_top", magic::check_gds_top(&junk, "t").unwrap_err());
    said("body_taps", magic::body_taps(&junk, "t").unwrap_err());
    said("magic drc", magic::drc(&kit, &junk, "t", &dir).unwrap_err());
    said("klayout drc", klayout::drc(&kit, &junk, "t", &dir).unwrap_err());
    said("extract_lvs", magic::extract_lvs(&kit, &junk, "t", &["A".into()], &dir, &dir.join("o.spice")).unwrap_err());
    said("extract_pex", magic::extract_pex(&kit, &junk, "t", "ngspice()", &["A".into()], &dir, &dir.join("o.spice")).unwrap_err());
    said("lvs_gds", netgen::lvs_gds(&kit, &junk, "t", &sch, &dir).unwrap_err());
    said("xor", klayout::xor_against_kit(&kit, &[junk.clone()], None, &dir).unwrap_err());
    said("cut_cell", klayout::cut_cell(&kit, &junk, "t", "u", Default::default(), &dir, &dir.join("u.gds")).unwrap_err());
    said("lef pins", openroad::check_lef_pins(&paths::lef(), &[junk.clone()]).unwrap_err());
    // and on the command line
    let j = junk.to_str().unwrap();
    for args in [
        vec!["signoff", "drc", "--gds", j, "--top", "t"],
        vec!["signoff", "lvs", "--gds", j, "--top", "t", "--sch", sch.to_str().unwrap()],
        vec!["signoff", "xor", "--gds", j],
        vec!["signoff", "lef", "--regenerate", "no", "--gds", j],
    ] {
        let (code, out, err) = rotary(&args);
        assert_ne!(code, 0, "{args:?}");
        assert!(err.contains("junk.gds: not a GDS file") && !err.contains("RecordLen"), "{args:?}:\n{out}{err}");
    }
}

#[test]
fn a_schematic_without_the_cell_is_named() {
    let dir = run("schematic");
    let gds = dir.join("tiny.gds");
    tiny_gds(&gds, "mycell");
    let two = dir.join("two.spice");
    std::fs::write(&two, ".subckt alpha A\n.ends\n.subckt beta A\n.ends\n").unwrap();
    let none = dir.join("none.spice");
    std::fs::write(&none, "* only a comment\n").unwrap();
    for (sch, holds) in [(&two, "alpha beta"), (&none, "no .subckt at all")] {
        let (code, out, err) = rotary(&["signoff", "lvs", "--gds", gds.to_str().unwrap(), "--top", "mycell", "--sch", sch.to_str().unwrap()]);
        assert_ne!(code, 0);
        let want = format!("schematic {} has no .subckt mycell", sch.display());
        assert!(err.contains(&want) && err.contains(holds), "no `{want}` ({holds}) in:\n{out}{err}");
    }
    // the generator's and the extraction's reader say the same
    let e = format!("{:#}", rotary_slice::spice::read_cell(&two, "mycell").unwrap_err());
    assert!(e.contains(&format!("schematic {} has no .subckt mycell (it holds: alpha beta)", two.display())), "{e}");
}

/// `make cell` with a cell the library does not have lists the drawn cells
/// (the tap first, then the logic cells in the spec's order).
#[test]
fn make_cell_with_an_unknown_cell_lists_the_library_cells() {
    let bin = env!("CARGO_BIN_EXE_rotary");
    let root = paths::root();
    // -o: the binary (this test's) and the venv count as made; nothing is rebuilt
    let out = Command::new("make")
        .current_dir(&root)
        .args(["--no-print-directory", "-o", bin, "-o", &root.join(".venv/.done").display().to_string()])
        .args(["cell", "CELL=nosuchcell", &format!("ROTARY={bin}")])
        .stdin(std::process::Stdio::null())
        .output()
        .expect("run make");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(!out.status.success(), "{text}");
    let spec = rotary_slice::spec::Spec::load().unwrap();
    let drawn = rotary_slice::library::drawn(&spec).iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ");
    assert_eq!(drawn, "rs_tap_1, rs_ecrl_buf_1, rs_ecrl_and2_1, rs_ecrl_or2_1, rs_ecrl_xor2_1, rs_ecrl_fa_1");
    assert!(text.contains(&format!("no cell 'nosuchcell' in the library; the drawn cells: {drawn}")), "{text}");
    assert!(!text.contains("unsat"), "{text}");
}

/// Modification times of every file under `dir` (none when it is missing).
fn mtimes(dir: &Path) -> Vec<(PathBuf, std::time::SystemTime)> {
    let mut v: Vec<(PathBuf, std::time::SystemTime)> = match std::fs::read_dir(dir) {
        Ok(rd) => rd.map(|e| e.unwrap().path()).map(|p| (p.clone(), std::fs::metadata(&p).unwrap().modified().unwrap())).collect(),
        Err(_) => vec![],
    };
    v.sort();
    v
}

/// Every command that takes --cell refuses a name that is not a drawn cell
/// (unknown, or listed in the spec but not drawn yet) before it writes
/// anything: in a fresh clone nothing appears, and in this clone no GDS,
/// extraction or Liberty file is touched.
#[test]
fn a_bad_cell_is_refused_before_anything_is_written() {
    let dir = run("bad-cell");
    let root = sandbox(&dir);
    let before = files(&root);
    let watched = [
        paths::build().join("gds"),
        paths::build().join("pex").join("tt"),
        paths::root().join("liberty"),
        paths::root().join("verilog"),
        paths::root().join("reports"),
        paths::root().join("tests").join("cases").join("sim"),
    ];
    let times: Vec<_> = watched.iter().map(|d| mtimes(d)).collect();
    assert!(!times[0].is_empty(), "no GDS in build/gds to watch (make cells)");
    for (name, why) in [("rs_nosuch", "no cell 'rs_nosuch' in the library; the drawn cells: rs_tap_1, rs_ecrl_buf_1"), ("rs_ecrl_lvt_buf_1", "rs_ecrl_lvt_buf_1 is listed in the spec but not drawn yet")] {
        for args in [
            vec!["build", "cell", "--cell", name],
            vec!["signoff", "pex", "--cell", name, "--corner", "tt"],
            vec!["signoff", "cell", "--cell", name],
            vec!["lib", "characterize", "--cell", name, "--corner", "tt", "--temp", "27"],
            vec!["lib", "all", "--cell", name],
            vec!["lib", "verilog", "--cell", name],
            vec!["sim", "chain", "--cell", name],
            vec!["sim", "report", "--cell", name],
            vec!["sim", "parasitics", "--cell", name],
            vec!["sim", "resim", "--cell", name],
            vec!["sim", "plan", "--cell", name],
            vec!["sim", "energy", "--cell", name],
        ] {
            for r in [&root, &paths::root()] {
                let (code, out, err) = rotary_in(r, &args);
                assert_eq!(code, 1, "rotary {args:?} in {}: exit {code}\n{out}{err}", r.display());
                assert!(err.contains(why), "rotary {args:?}: no `{why}` in:\n{out}{err}");
            }
            assert_eq!(files(&root), before, "rotary {args:?} wrote into a fresh clone");
            let now: Vec<_> = watched.iter().map(|d| mtimes(d)).collect();
            assert!(now == times, "rotary {args:?} touched a file of build/gds, build/pex/tt, liberty/, verilog/, reports/ or tests/cases/sim/");
        }
    }
}

/// The simulation commands refuse the tap, a cell without logic, with the
/// reason, before anything is written; --netlist names one cell's netlist.
#[test]
fn sim_commands_refuse_the_tap_and_a_netlist_without_a_cell() {
    let dir = run("sim-tap");
    let root = sandbox(&dir);
    let before = files(&root);
    let reports = mtimes(&paths::root().join("reports"));
    for (args, what) in [
        (vec!["sim", "chain", "--cell", "rs_tap_1"], "the chain bench"),
        (vec!["sim", "report", "--cell", "rs_tap_1"], "the chain report"),
        (vec!["sim", "parasitics", "--cell", "rs_tap_1"], "the layout figures"),
        (vec!["sim", "resim", "--cell", "rs_tap_1"], "the independent bench"),
        (vec!["sim", "plan", "--cell", "rs_tap_1"], "the chain's stimulus"),
        (vec!["sim", "energy", "--cell", "rs_tap_1"], "the energy bench"),
    ] {
        for r in [&root, &paths::root()] {
            let (code, out, err) = rotary_in(r, &args);
            assert_eq!(code, 1, "rotary {args:?}: exit {code}\n{out}{err}");
            assert!(err.contains(&format!("rs_tap_1: not for {what}")) && err.contains("it is a cell of kind tap"), "rotary {args:?}:\n{err}");
        }
        assert_eq!(files(&root), before, "rotary {args:?} wrote into a fresh clone");
    }
    for args in [vec!["sim", "chain", "--corner", "tt", "--temp", "27", "--netlist", "x.spice"], vec!["sim", "resim", "--netlist", "x.spice"]] {
        let (code, _, err) = rotary_in(&root, &args);
        assert_eq!(code, 1, "rotary {args:?}");
        assert!(err.contains("--netlist names one cell's netlist: give --cell too"), "rotary {args:?}:\n{err}");
    }
    assert_eq!(files(&root), before);
    assert_eq!(mtimes(&paths::root().join("reports")), reports, "a report was touched");
}

/// The characterizer's commands refuse a drawn cell they do not apply to,
/// with the reason, before anything is written; for the tap they say that
/// its Liberty entry comes with every Liberty file. A cell that is not
/// released (AND2, the adder: no Verilog model) is not written into the
/// library's files, and has no model to rewrite.
#[test]
fn lib_commands_refuse_a_cell_the_characterizer_does_not_apply_to() {
    let dir = run("lib-applies");
    let root = sandbox(&dir);
    let before = files(&root);
    let liberty = mtimes(&paths::root().join("liberty"));
    let unreleased = |c: &str, flag: &str| format!("{c}: not released (no Verilog model, verilog/{c}.v): its characterization goes into a file named with {flag}, not into the library's Liberty files");
    let tap = "rs_tap_1: {what} does not apply to it: rs_tap_1 is of kind tap: it has no timing to characterize; its Liberty entry (area and pg_pins) is written with every Liberty file";
    for cell in ["rs_ecrl_and2_1", "rs_ecrl_fa_1", "rs_tap_1"] {
        for (args, what) in [
            (vec!["lib", "characterize", "--cell", cell, "--corner", "tt", "--temp", "27"], "characterization"),
            (vec!["lib", "all", "--cell", cell], "characterization"),
            (vec!["lib", "verilog", "--cell", cell], "rewriting the Verilog model's numbers"),
        ] {
            let want = match (cell, args[1]) {
                ("rs_tap_1", _) => tap.replace("{what}", what),
                (_, "characterize") => unreleased(cell, "--out"),
                (_, "all") => unreleased(cell, "--out-dir"),
                _ => format!("{cell}: rewriting the Verilog model's numbers does not apply to it: it has no Verilog model (verilog/{cell}.v)"),
            };
            for r in [&root, &paths::root()] {
                let (code, out, err) = rotary_in(r, &args);
                assert_eq!(code, 1, "rotary {args:?}: exit {code}\n{out}{err}");
                assert!(err.contains(&want), "rotary {args:?}: no `{want}` in:\n{err}");
            }
            assert_eq!(files(&root), before, "rotary {args:?} wrote into a fresh clone");
        }
    }
    assert_eq!(mtimes(&paths::root().join("liberty")), liberty, "a Liberty file was touched");
    // --model names one model: with every cell it is refused, before anything
    let (code, _, err) = rotary_in(&root, &["lib", "verilog", "--model", "x.v"]);
    assert_eq!(code, 1);
    assert!(err.contains("--model names one cell's model: give the cell with --cell too"), "{err}");
    assert_eq!(files(&root), before);
}

/// `build cell --cell rs_tap_1` draws the tap at the pitch (as the library
/// draws it there), alone in build/cell/; at a pitch with no room for the
/// template it is `unsat` like the logic cells.
#[test]
fn build_cell_draws_the_tap_at_the_pitch() {
    let dir = run("tap-cell");
    let root = sandbox(&dir);
    let (code, out, err) = rotary_in(&root, &["build", "cell", "--cell", "rs_tap_1", "--pitch", "22"]);
    assert_eq!(code, 0, "{out}{err}");
    let gds = root.join("build/cell/rs_tap_1_p22.gds");
    assert!(out.contains(&format!("rs_tap_1: drawn at a pitch of 22 tracks; wrote {}", gds.display())), "{out}");
    let want = rotary_slice::geom::Library { name: "rotary_slice_sky130".into(), cells: vec![rotary_slice::cells::tap::draw("rs_tap_1", 22)] };
    assert!(std::fs::read(&gds).unwrap() == rotary_slice::views::gds::bytes(&want).unwrap(), "{} is not the tap drawn at 22 tracks", gds.display());
    // another pitch: another height
    let (code, out, err) = rotary_in(&root, &["build", "cell", "--cell", "rs_tap_1", "--pitch", "24"]);
    assert_eq!(code, 0, "{out}{err}");
    let lib = gds21::GdsLibrary::open(root.join("build/cell/rs_tap_1_p24.gds")).unwrap();
    assert_eq!(lib.structs.iter().map(|s| s.name.as_str()).collect::<Vec<_>>(), ["rs_tap_1"]);
    // too tight for the template
    let (code, out, err) = rotary_in(&root, &["build", "cell", "--cell", "rs_tap_1", "--pitch", "10"]);
    assert_eq!(code, 1, "{out}{err}");
    assert!(err.contains("unsat: pitch 10 tracks") && err.contains("pitch_band"), "{err}");
    assert!(!root.join("build/cell/rs_tap_1_p10.gds").exists());
}

/// Each make target that acts on a cell passes --cell only when CELL is set
/// (make -n: nothing runs).
#[test]
fn make_targets_pass_the_cell_only_when_cell_is_set() {
    let root = paths::root();
    let lines = |t: &str, cell: Option<&str>| -> Vec<String> {
        let mut c = Command::new("make");
        c.current_dir(&root).args(["-n", "--no-print-directory", "-o", "rust", "-o", "venv", "-o", "cells", t, "ROTARY=XROTARYX"]);
        c.env_remove("CELL");
        if let Some(cell) = cell {
            c.arg(format!("CELL={cell}"));
        }
        let out = c.output().expect("run make -n");
        let text = String::from_utf8_lossy(&out.stdout).to_string();
        text.lines().filter_map(|l| l.split_once("XROTARYX ").map(|x| x.1.to_string())).collect()
    };
    for (t, cmd) in [
        ("cell", "build cell"),
        ("pex", "signoff pex"),
        ("pex-ci", "signoff pex"),
        ("signoff", "signoff cell"),
        ("liberty", "lib all"),
        ("liberty-extra", "lib all"),
        ("verilog-numbers", "lib verilog"),
        ("sim", "sim chain"),
        ("report", "sim report"),
        ("parasitics", "sim parasitics"),
        ("sim-corners", "sim chain"),
    ] {
        let without = lines(t, None);
        assert!(!without.is_empty() && without.iter().all(|l| l.starts_with(cmd)), "make -n {t}: {without:?}");
        assert!(without.iter().all(|l| !l.contains("--cell")), "make -n {t} without CELL passes a cell: {without:?}");
        let with = lines(t, Some("rs_tap_1"));
        assert_eq!(with.len(), without.len(), "make -n {t}: {with:?}");
        assert!(with.iter().all(|l| l.contains("--cell \"rs_tap_1\"")), "make -n {t} CELL=rs_tap_1: {with:?}");
    }
    // pex-ci: every drawn cell (or CELL) at both CI corners
    let pex = lines("pex-ci", None);
    assert_eq!(pex, ["signoff pex  --corner tt", "signoff pex  --corner ss"]);
}

/// The .PHONY targets of the Makefile and mk/*.mk.
fn targets() -> Vec<String> {
    let root = paths::root();
    let mut files = vec![root.join("Makefile")];
    for e in std::fs::read_dir(root.join("mk")).unwrap() {
        files.push(e.unwrap().path());
    }
    let mut t = Vec::new();
    for f in files {
        for l in std::fs::read_to_string(&f).unwrap().lines() {
            if let Some(rest) = l.strip_prefix(".PHONY:") {
                t.extend(rest.split_whitespace().map(|s| s.to_string()));
            }
        }
    }
    t.sort();
    t.dedup();
    t
}

#[test]
fn make_help_lists_every_target() {
    let out = Command::new("make").current_dir(paths::root()).args(["--no-print-directory", "help"]).output().expect("run make");
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(out.status.success(), "{text}");
    let t = targets();
    assert!(t.len() >= 20, "{t:?}");
    // signoff-usage is the usage text that drc/lvs print, not a target to call
    let missing: Vec<&String> = t.iter().filter(|t| *t != "signoff-usage").filter(|t| !text.contains(&format!("make {t} ")) && !text.contains(&format!("make {t}\n")) && !text.contains(&format!("make {t})"))).collect();
    assert!(missing.is_empty(), "make help does not list {missing:?}:\n{text}");
}

/// Every rotary command line that a make target runs parses (make -n prints
/// them with the make variables filled in; nothing runs).
#[test]
fn every_rotary_command_of_the_makefiles_parses() {
    let root = paths::root();
    let mut seen = 0;
    for t in ["cells", "cell", "lef", "liberty", "liberty-extra", "verilog-numbers", "drc", "lvs", "pex", "pex-ci", "signoff-lef", "signoff", "sim", "report", "parasitics", "sim-corners"] {
        let out = Command::new("make")
            .current_dir(&root)
            .args(["-n", "--no-print-directory", "-o", "rust", "-o", "venv", t, "ROTARY=XROTARYX"])
            .args(["GDS=/x/a.gds", "TOP=a", "SCH=/x/a.spice", "PITCH=18", "LIB_NETLIST=/x/n.spice"])
            .output()
            .expect("run make -n");
        let text = String::from_utf8_lossy(&out.stdout).to_string();
        let lines: Vec<&str> = text.lines().filter_map(|l| l.split_once("XROTARYX ").map(|x| x.1)).collect();
        assert!(!lines.is_empty(), "make -n {t} runs no rotary command:\n{text}");
        for l in lines {
            let args: Vec<String> = l.split_whitespace().map(|w| w.trim_matches('"').to_string()).collect();
            if let Err(e) = cli::parse(&args) {
                panic!("make {t}: `rotary {l}` does not parse:\n{}", cli::explain(&e, &args));
            }
            seen += 1;
        }
    }
    assert!(seen >= 15, "{seen}");
    // no make target plants a fault (planted faults are test patches, tests/support)
    let out = Command::new("make").current_dir(&root).args(["-n", "--no-print-directory", "damage"]).output().expect("run make -n");
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && err.contains("No rule to make target"), "make damage: {err}");
    // and the forms the README and docs/ give
    for l in [
        "sim chain --corner tt --temp 27",
        "sim chain --corner ss --temp -40 --netlist schematics/rs_ecrl_buf_1.spice",
        "sim chain --cell rs_ecrl_buf_1 --corners ff,sf,fs",
        "sim resim --corner tt --temp 27 --liberty a.lib",
        "lib characterize --corner tt --temp 27 --netlist a.spice --out a.lib",
        "lib all --corners tt,ss --netlist-dir d --out-dir o --jobs 1",
        "build cell --cell rs_ecrl_buf_1 --pitch 18 --backend cpsat",
        "build cell --pitch 22",
        "signoff pex --corner ss",
        "signoff cell --cell rs_tap_1",
        "lib characterize --cell rs_ecrl_buf_1 --corner tt --temp 27",
        "lib all --cell rs_ecrl_buf_1",
        "lib verilog --cell rs_ecrl_buf_1",
        "signoff drc --gds a.gds --top a --tool klayout",
        "signoff lef --lef a.lef --gds a.gds,b.gds --regenerate no",
        "ci cpu-budget --cpu-seconds 1234.5",
        "--kit sky130A build cells",
    ] {
        let args: Vec<String> = l.split_whitespace().map(String::from).collect();
        if let Err(e) = cli::parse(&args) {
            panic!("`rotary {l}` does not parse:\n{}", cli::explain(&e, &args));
        }
    }
}

/// `rotary ci cpu-budget`, as .ci/run calls it after make test: the budget is
/// 60 min x 2 cores x 0.8 = 96 CPU-min (5760 CPU-s); just under passes, just
/// over fails unless UNMET.md lists it (in a clone whose UNMET.md lists nothing).
#[test]
fn ci_cpu_budget_judges_the_cpu_time_of_make_test() {
    let dir = run("cpu-budget");
    let root = sandbox(&dir);
    std::fs::write(root.join("UNMET.md"), "# UNMET\n\n| id | figure | limit | measured | why |\n|----|--------|-------|----------|-----|\n").unwrap();
    let spec = rotary_slice::spec::Spec::load().unwrap();
    assert_eq!(spec.ci.cpu_budget_min(), 96.0);
    let (code, out, err) = rotary_in(&root, &["ci", "cpu-budget", "--cpu-seconds", "5759.9"]);
    assert_eq!(code, 0, "{out}{err}");
    assert!(out.contains("budget 96.0 CPU-min (60 min x 2 cores x 0.8)") && out.contains("MET ci-cpu-time"), "{out}");
    let (code, out, err) = rotary_in(&root, &["ci", "cpu-budget", "--cpu-seconds", "5760.1"]);
    assert_eq!(code, 1, "{out}{err}");
    assert!(err.contains("ci-cpu-time not met and not in UNMET.md") && err.contains("`make_test=96.0017` CPU-min"), "{err}");
    // listed with its measured figure: passes while not worse
    std::fs::write(
        root.join("UNMET.md"),
        "| id | figure | limit | measured | why |\n|---|---|---|---|---|\n| `ci-cpu-time` | CPU time of make test | <= 96 CPU-min | `make_test=100` CPU-min | x |\n",
    )
    .unwrap();
    assert_eq!(rotary_in(&root, &["ci", "cpu-budget", "--cpu-seconds", "6000"]).0, 0);
    assert_eq!(rotary_in(&root, &["ci", "cpu-budget", "--cpu-seconds", "6000.1"]).0, 1);
    // not a CPU time
    assert_ne!(rotary_in(&root, &["ci", "cpu-budget", "--cpu-seconds", "-1"]).0, 0);
    assert_ne!(rotary_in(&root, &["ci", "cpu-budget", "--cpu-seconds", "soon"]).0, 0);
    // .ci/run measures make test with `times` and counts the verdict in its last
    // line; when timeout stopped make test, the tools it still ran were never
    // waited for and their CPU time is missing: a failure, never a MET
    let run_sh = std::fs::read_to_string(paths::root().join(".ci/run")).unwrap();
    for must in ["times >build/ci/times-before.txt", "times >build/ci/times-after.txt", "rotary ci cpu-budget --cpu-seconds \"$cpu_s\"", "failed=$((failed + 1))", "the CPU time cannot be judged: make test was stopped"] {
        assert!(run_sh.contains(must), ".ci/run lacks `{must}`");
    }
}

/// The README gives the daily simulation command (and it parses), `make help`
/// and `rotary --help`, and says that a lone cell's DRC shows the tap rules.
#[test]
fn the_readme_gives_the_daily_command_and_the_lone_cell_tap_rules() {
    let readme = std::fs::read_to_string(paths::root().join("README.md")).unwrap();
    let daily = readme.lines().find_map(|l| l.trim().strip_prefix("target/release/rotary sim chain ")).expect("README: target/release/rotary sim chain ...");
    let args: Vec<String> = ["sim", "chain"].iter().map(|s| s.to_string()).chain(daily.split('#').next().unwrap().split_whitespace().map(String::from)).collect();
    cli::parse(&args).unwrap_or_else(|e| panic!("README's daily command: {}", cli::explain(&e, &args)));
    for must in ["make help", "rotary --help", "nwell.4, LU.2 and LU.3", "by design"] {
        assert!(readme.contains(must), "README does not say `{must}`");
    }
}
