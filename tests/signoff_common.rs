//! Helpers shared by the sign-off tests (included with #[path] by each
//! tests/signoff_*.rs; as a test binary of its own it holds no test).
#![allow(dead_code)]

use rotary_slice::kit::Kit;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Once;

pub fn kit() -> Kit {
    Kit::find("sky130A").expect("the sky130A kit under $PDK_ROOT")
}

/// A fresh run folder of this test: build/runs/test-signoff/<name>.
pub fn run(name: &str) -> PathBuf {
    rotary_slice::paths::run_dir("test-signoff", name).expect("run folder")
}

/// The `rotary` binary built for these tests.
pub fn rotary() -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_rotary"));
    c.env("ROTARY_ROOT", rotary_slice::paths::root());
    c
}

/// Runs `rotary <args>`, returns (success, stdout + stderr).
pub fn rotary_run(args: &[&str]) -> (bool, String) {
    let out = rotary().args(args).output().expect("run rotary");
    let mut s = String::from_utf8_lossy(&out.stdout).to_string();
    s.push_str(&String::from_utf8_lossy(&out.stderr));
    (out.status.success(), s)
}

static CELLS: Once = Once::new();

/// The library's GDS, rebuilt from source once per test binary with the
/// lead's generator (`rotary build cells`). Fails (correctly) while that
/// command does not exist.
pub fn cell_gds(name: &str) -> PathBuf {
    CELLS.call_once(|| {
        let (ok, log) = rotary_run(&["build", "cells"]);
        assert!(ok, "`rotary build cells` failed:\n{log}");
    });
    let p = rotary_slice::paths::gds(name);
    assert!(p.is_file(), "{} missing after `rotary build cells`", p.display());
    p
}

pub fn kit_hd_gds() -> PathBuf {
    kit().sc_hd_gds()
}

pub fn kit_hd_spice() -> PathBuf {
    kit().tech("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

/// One kit cell copied (flattened) into a GDS of its own in `run`, optionally
/// renamed and moved: a stand-in that never enters the repository.
pub fn kit_cell_copy(cell: &str, rename: &str, dx_um: f64, dy_um: f64, run: &Path) -> PathBuf {
    kit_cell_placed(cell, rename, rotary_slice::flow::klayout::Placement { dx_um, dy_um, ..Default::default() }, run)
}

/// kit_cell_copy, turned and mirrored as well.
pub fn kit_cell_placed(cell: &str, rename: &str, at: rotary_slice::flow::klayout::Placement, run: &Path) -> PathBuf {
    let out = run.join(format!("{rename}.gds"));
    rotary_slice::flow::klayout::cut_cell(&kit(), &kit_hd_gds(), cell, rename, at, run, &out).expect("copy a kit cell");
    out
}

/// Adds rectangles (layer, datatype, x0, y0, x1, y1 in nm) to cell `cell`
/// of `src`, writing `out`.
pub fn add_rects(src: &Path, cell: &str, rects: &[(i16, i16, i32, i32, i32, i32)], out: &Path) {
    use gds21::*;
    let mut lib = GdsLibrary::open(src).expect("read GDS");
    let s = lib.structs.iter_mut().find(|s| s.name == cell).expect("cell in GDS");
    for &(layer, datatype, x0, y0, x1, y1) in rects {
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        }));
    }
    lib.save(out).expect("write GDS");
}

/// The schematic of one kit cell, copied into `run` (the kit's file holds
/// every cell; a test may edit its copy).
pub fn kit_cell_schematic(cell: &str, run: &Path, edit: impl Fn(&str) -> String) -> PathBuf {
    let text = std::fs::read_to_string(kit_hd_spice()).unwrap();
    let start = text.find(&format!(".subckt {cell} ")).expect("cell in kit spice");
    let end = start + text[start..].find(".ends").unwrap() + ".ends".len();
    let out = run.join(format!("{cell}.sch.spice"));
    std::fs::write(&out, edit(&format!("{}\n", &text[start..end]))).unwrap();
    out
}

/// A planted copy at `path` marked as a deliberate test bug: the header of
/// tests/support/bug.rs (`header`, in the file's comment syntax) put in front
/// of its text, and the file moved to `test_bug_<fault>_<name>` beside it.
pub fn mark_planted(path: &Path, header: &str, fault: &str) -> PathBuf {
    let text = std::fs::read_to_string(path).unwrap();
    let name = path.file_name().unwrap().to_str().unwrap();
    let out = path.with_file_name(format!("test_bug_{fault}_{name}"));
    std::fs::write(&out, format!("{header}{text}")).unwrap();
    std::fs::remove_file(path).unwrap();
    out
}

pub fn strings(v: &[&str]) -> Vec<String> {
    v.iter().map(|s| s.to_string()).collect()
}

/// Rewrites the texts of cell `cell` of `src` with `f` and adds `extra`
/// texts (string, layer, texttype, x, y in nm), writing `out`.
pub fn edit_texts(src: &Path, cell: &str, f: impl Fn(&str) -> String, extra: &[(&str, i16, i16, i32, i32)], out: &Path) {
    use gds21::*;
    let mut lib = GdsLibrary::open(src).expect("read GDS");
    let s = lib.structs.iter_mut().find(|s| s.name == cell).expect("cell in GDS");
    for e in s.elems.iter_mut() {
        if let GdsElement::GdsTextElem(t) = e {
            t.string = f(&t.string);
        }
    }
    for &(text, layer, texttype, x, y) in extra {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.into(),
            layer,
            texttype,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        }));
    }
    lib.save(out).expect("write GDS");
}

/// KLayout's DRC deck on every (GDS, top cell) of `list` in one batch run
/// (klayout::drc_batch), in run folder `tag`: one report per drawing, in
/// order. Starting KLayout and its deck is the most of a small cell's run.
pub fn klayout_batch(tag: &str, list: &[(PathBuf, String)]) -> Vec<rotary_slice::flow::magic::DrcReport> {
    let r = rotary_slice::flow::klayout::drc_batch(&kit(), list, &run(tag)).unwrap_or_else(|e| panic!("KLayout batch {tag}: {e:#}"));
    assert_eq!(r.len(), list.len(), "KLayout batch {tag}");
    r
}

/// Runs `f` on every job, two at a time (two threads taking the jobs in
/// order: the machine is shared); returns the results in the jobs' order.
pub fn two_at_a_time<T: Sync, R: Send>(jobs: Vec<T>, f: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let out: std::sync::Mutex<Vec<Option<R>>> = std::sync::Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..2 {
            s.spawn(|| loop {
                let k = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(j) = jobs.get(k) else { break };
                let r = f(j);
                out.lock().unwrap()[k] = Some(r);
            });
        }
    });
    out.into_inner().unwrap().into_iter().map(|r| r.unwrap()).collect()
}
