//! The Verilog model against the Liberty file (pins, arcs with edges and
//! senses, specify delays and $setuphold limits from the tt 027C file), planted
//! faults the check must catch, the model under iverilog -gspecify (function,
//! delays, and the setup and hold windows just inside and just outside each
//! Liberty constraint), `rotary lib verilog`, and the tap's module.

mod support;
use rotary_slice::charz::{self, vcheck};
use support::bug::{self, Syntax};
use rotary_slice::views::liberty::{num, Library};
use std::path::{Path, PathBuf};
use std::process::Command;

/// The buffer, the cell whose model these tests plant faults in.
const BUF: &str = "rs_ecrl_buf_1";

fn buf() -> charz::CellPins {
    charz::CellPins::named(&rotary_slice::spec::Spec::load().unwrap(), BUF).unwrap()
}

fn model() -> String {
    std::fs::read_to_string(rotary_slice::paths::verilog(BUF)).unwrap()
}

fn tt27() -> Library {
    Library::read(&rotary_slice::paths::liberty("tt", 27)).unwrap_or_else(|e| panic!("{e:#}"))
}

fn check(text: &str) -> Vec<String> {
    vcheck::check(text, &tt27(), &buf(), charz::VERILOG_LOAD_FF).unwrap_or_else(|e| panic!("{e:#}"))
}

#[test]
fn verilog_matches_liberty() {
    let m = check(&model());
    assert!(m.is_empty(), "Verilog model and Liberty differ:\n{}", m.join("\n"));
}

/// Replaces the first occurrence, and insists that it was there.
fn plant(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "the model has no '{from}'");
    text.replacen(from, to, 1)
}

/// The model's line `specparam <name> = <v>;` with v written as the Liberty writes it.
fn specparam(name: &str, v: f64) -> String {
    format!("specparam {name} = {};", num(v))
}

/// What the check says about a text (None: nothing).
fn caught(text: &str, lib: &Library) -> Option<String> {
    // a fault may make the text unreadable as a model: that is caught too
    match vcheck::check(text, lib, &buf(), charz::VERILOG_LOAD_FF) {
        Ok(m) => m.first().cloned(),
        Err(e) => Some(format!("{e:#}")),
    }
}

#[test]
fn planted_verilog_faults_are_caught() {
    let v = model();
    let lib = tt27();
    let c = lib.cell(BUF).unwrap();
    let x = c.pin("X").unwrap();
    let dv = x.table("PC", "rising_edge", "cell_rise").unwrap().at(charz::VERILOG_LOAD_FF);
    let k = |pin: &str, tt: &str, kind: &str| c.pin(pin).unwrap().table("PC", tt, kind).unwrap().values[0];
    let su_a_rise = k("A", "setup_rising", "rise_constraint");
    let su_a_fall = k("A", "setup_rising", "fall_constraint");
    let ho_an_rise = k("A_N", "hold_rising", "rise_constraint");
    let ho_an_fall = k("A_N", "hold_rising", "fall_constraint");
    let faults = [
        // specify delays
        ("delay off by 0.1 ps (the last written digit)", plant(&v, &specparam("tpd_pc_x_rise", dv), &specparam("tpd_pc_x_rise", dv + 0.0001))),
        ("delay halved", plant(&v, &specparam("tpd_pc_x_rise", dv), &specparam("tpd_pc_x_rise", dv / 2.0))),
        ("swapped edge", plant(&v, "(posedge PC => (X +: A))", "(negedge PC => (X +: A))")),
        ("swapped sense", plant(&v, "(posedge PC => (X +: A))", "(posedge PC => (X -: A))")),
        ("wrong rail", plant(&v, "(posedge PC => (X +: A))", "(posedge PC => (X +: A_N))")),
        ("missing path", plant(&v, "(negedge PC => (X : A)) = tpd_pc_x_fall;", "")),
        ("missing port", plant(&v, "module rs_ecrl_buf_1 (A, A_N, X, X_N, PC", "module rs_ecrl_buf_1 (A, A_N, X, PC")),
        ("missing power pin", plant(&v, ", VPB, VGND", ", VPB")),
        // timing checks
        (
            "setup and hold exchanged",
            plant(&v, "negedge A, tsetup_a_fall, thold_a_fall,", "negedge A, thold_a_fall, tsetup_a_fall,"),
        ),
        ("setup sign flipped", plant(&v, &specparam("tsetup_a_rise", su_a_rise), &specparam("tsetup_a_rise", -su_a_rise))),
        ("hold sign flipped", plant(&v, &specparam("thold_a_n_fall", ho_an_fall), &specparam("thold_a_n_fall", -ho_an_fall))),
        (
            "rails exchanged (limits)",
            plant(&v, "posedge A, tsetup_a_rise, thold_a_rise,", "posedge A, tsetup_a_n_rise, thold_a_n_rise,"),
        ),
        ("rails exchanged (data event)", plant(&v, "$setuphold(posedge PC, negedge A, ", "$setuphold(posedge PC, negedge A_N, ")),
        ("edges exchanged", plant(&v, "$setuphold(posedge PC, posedge A, ", "$setuphold(posedge PC, negedge A, ")),
        ("reference edge exchanged", plant(&v, "$setuphold(posedge PC, posedge A_N, ", "$setuphold(negedge PC, posedge A_N, ")),
        (
            "setup limit off by the last written digit",
            plant(&v, &specparam("tsetup_a_fall", su_a_fall), &specparam("tsetup_a_fall", su_a_fall + 0.0001)),
        ),
        (
            "hold limit off by the last written digit",
            plant(&v, &specparam("thold_a_n_rise", ho_an_rise), &specparam("thold_a_n_rise", ho_an_rise - 0.0001)),
        ),
        ("missing check", plant(&v, "$setuphold(posedge PC, negedge A_N, tsetup_a_n_fall, thold_a_n_fall, notifier);", "")),
        (
            "a limit written in place (not shared with the behaviour)",
            plant(&v, "posedge A, tsetup_a_rise, thold_a_rise,", &format!("posedge A, {}, thold_a_rise,", num(su_a_rise))),
        ),
        (
            "the behaviour does not use a limit",
            plant(&v, "su_rise = r ? tsetup_a_n_rise : tsetup_a_rise;", &format!("su_rise = r ? tsetup_a_n_rise : {};", num(su_a_rise))),
        ),
        ("no notifier", plant(&v, "tsetup_a_n_rise, thold_a_n_rise, notifier);", "tsetup_a_n_rise, thold_a_n_rise);")),
        ("a notifier that does nothing", plant(&v, "always @(notifier) viol = 1'b1;", "")),
        (
            "a number that only Icarus Verilog reads",
            plant(&v, "`ifndef __ICARUS__\n", "`ifdef __ICARUS__\n        specparam tdummy = 1.0;\n`else\n"),
        ),
    ];
    assert_eq!(caught(&v, &lib), None, "the unplanted model is flagged");
    for (what, text) in faults {
        let said = caught(&text, &lib);
        println!("{what}: {said:?}");
        assert!(said.is_some(), "planted fault not caught: {what}");
    }
}

/// iverilog -g2012 -gspecify -Wall in `dir`; Ok(compile log) or Err(log).
fn iverilog(dir: &Path, defs: &[&str], params: &[(String, f64)], top: &str, sources: &[PathBuf]) -> Result<String, String> {
    let mut cmd = Command::new("iverilog");
    cmd.args(["-g2012", "-gspecify", "-Wall", "-o", "sim.vvp", "-s", top]).current_dir(dir);
    for d in defs {
        cmd.arg(format!("-D{d}"));
    }
    for (p, v) in params {
        cmd.arg(format!("-P{top}.{p}={v}"));
    }
    cmd.args(sources);
    let out = cmd.output().expect("iverilog on PATH");
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    if out.status.success() {
        Ok(log)
    } else {
        Err(log)
    }
}

fn vvp(dir: &Path) -> String {
    let out = Command::new("vvp").args(["-n", "sim.vvp"]).current_dir(dir).output().expect("vvp on PATH");
    String::from_utf8_lossy(&out.stdout).to_string()
}

fn no_warning(log: &Result<String, String>, what: &str) {
    match log {
        Ok(l) => assert!(!l.to_lowercase().contains("warning"), "iverilog warns on {what}:\n{l}"),
        Err(l) => panic!("iverilog fails on {what}:\n{l}"),
    }
}

#[test]
fn verilog_model_simulates_under_iverilog() {
    let dir = rotary_slice::paths::run_dir("test-lib", "iverilog").unwrap();
    let lib = tt27();
    let c = lib.cell(BUF).unwrap();
    let d = |pin: &str, tt: &str, k: &str| c.pin(pin).unwrap().table("PC", tt, k).unwrap().at(charz::VERILOG_LOAD_FF);
    let tb = rotary_slice::paths::root().join("tests/cases/lib/rs_ecrl_buf_1_tb.v");
    let params = vec![
        ("D_RISE_X".to_string(), d("X", "rising_edge", "cell_rise")),
        ("D_RISE_X_N".to_string(), d("X_N", "rising_edge", "cell_rise")),
        ("D_FALL_X".to_string(), d("X", "falling_edge", "cell_fall")),
        ("D_FALL_X_N".to_string(), d("X_N", "falling_edge", "cell_fall")),
    ];
    for power in [false, true] {
        let defs: &[&str] = if power { &["USE_POWER_PINS"] } else { &[] };
        let log = iverilog(&dir, defs, &params, "rs_ecrl_buf_1_tb", &[tb.clone(), rotary_slice::paths::verilog(BUF)]);
        no_warning(&log, &format!("the model and its testbench (power pins {power})"));
        let log = vvp(&dir);
        assert!(log.contains("PASS rs_ecrl_buf_1_tb") && !log.contains("FAIL"), "vvp (power pins {power}):\n{log}");
    }
}

// ---- the setup and hold windows

const CASES: [&str; 9] = [
    "nominal",
    "setup rise inside",
    "setup rise outside",
    "setup fall inside",
    "setup fall outside",
    "hold fall inside",
    "hold fall outside",
    "hold rise inside",
    "hold rise outside",
];

/// The testbench's parameters: every setup_rising and hold_rising constraint of A and A_N.
fn window_params(lib: &Library) -> Vec<(String, f64)> {
    let c = lib.cell(BUF).unwrap();
    let mut v = Vec::new();
    for pin in ["A", "A_N"] {
        for (p, tt, kind) in [
            ("SU_RISE", "setup_rising", "rise_constraint"),
            ("SU_FALL", "setup_rising", "fall_constraint"),
            ("HO_RISE", "hold_rising", "rise_constraint"),
            ("HO_FALL", "hold_rising", "fall_constraint"),
        ] {
            let t = c.pin(pin).unwrap().table("PC", tt, kind).unwrap_or_else(|e| panic!("{e:#}"));
            v.push((format!("{p}_{pin}"), t.values[0]));
        }
    }
    v
}

/// Runs the windows testbench on `model` with the limits of `lib`; Ok(()) when
/// every case passes, Err(what failed) otherwise.
fn windows(model: &Path, lib: &Library, power: bool, tag: &str) -> Result<(), String> {
    let dir = rotary_slice::paths::run_dir("test-lib", &format!("windows_{tag}")).unwrap();
    let tb = rotary_slice::paths::root().join("tests/cases/lib/rs_ecrl_buf_1_windows_tb.v");
    let defs: &[&str] = if power { &["USE_POWER_PINS"] } else { &[] };
    let log = iverilog(&dir, defs, &window_params(lib), "rs_ecrl_buf_1_windows_tb", &[tb, model.to_path_buf()]);
    no_warning(&log, &format!("the windows testbench ({tag})"));
    let out = vvp(&dir);
    if !out.lines().any(|l| l == "END") {
        return Err(format!("the testbench stopped before END:\n{out}"));
    }
    let mut bad: Vec<String> = out.lines().filter(|l| l.contains("FAIL")).map(|l| l.to_string()).collect();
    for pin in ["A", "A_N"] {
        for c in CASES {
            if !out.lines().any(|l| l == format!("CASE {pin} {c} PASS")) {
                bad.push(format!("{pin} {c}: no PASS"));
            }
        }
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(bad.join("\n"))
    }
}

#[test]
fn every_window_holds_just_inside_and_fails_just_outside() {
    let model = rotary_slice::paths::verilog(BUF);
    for power in [false, true] {
        let r = windows(&model, &tt27(), power, &format!("tt27_power_{power}"));
        assert!(r.is_ok(), "the model's windows (power pins {power}):\n{}", r.unwrap_err());
    }
}

/// The model keeps its windows with the numbers of every committed Liberty file
/// (the numbers change when the Liberty is regenerated; at ss -40 C the hold of
/// a falling rail is positive and the setup of a falling rail lies past PC's crest).
#[test]
fn the_windows_hold_with_the_numbers_of_every_committed_liberty() {
    let dir = rotary_slice::paths::run_dir("test-lib", "windows_every_liberty").unwrap();
    let spec = rotary_slice::spec::Spec::load().unwrap();
    let mut n = 0;
    for corner in &spec.corners.ci {
        for &t in &spec.corners.temperatures_c {
            let path = rotary_slice::paths::liberty(corner, t);
            let lib = Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"));
            let (text, _) = vcheck::rewrite(&model(), &lib, "test", &buf(), charz::VERILOG_LOAD_FF).unwrap_or_else(|e| panic!("{e:#}"));
            let tag = format!("{corner}_{}", rotary_slice::paths::temp_tag(t));
            let copy = dir.join(format!("rs_ecrl_buf_1_{tag}.v"));
            std::fs::write(&copy, text).unwrap();
            let r = windows(&copy, &lib, false, &tag);
            assert!(r.is_ok(), "the model with the numbers of {}:\n{}", path.display(), r.unwrap_err());
            n += 1;
        }
    }
    assert_eq!(n, 6);
}

/// Each limit of the model moved 20 ps either way (past the testbench's 10 ps
/// step) must fail a case: the testbench pins every number from both sides.
#[test]
fn a_limit_moved_either_way_fails_the_windows_testbench() {
    let dir = rotary_slice::paths::run_dir("test-lib", "windows_planted").unwrap();
    let lib = tt27();
    let v = model();
    for name in [
        "tsetup_a_rise",
        "tsetup_a_fall",
        "thold_a_rise",
        "thold_a_fall",
        "tsetup_a_n_rise",
        "tsetup_a_n_fall",
        "thold_a_n_rise",
        "thold_a_n_fall",
    ] {
        let x = vcheck::liberty_number(name, &lib, BUF, charz::VERILOG_LOAD_FF).unwrap();
        for d in [0.02, -0.02] {
            let planted = plant(&v, &specparam(name, x), &specparam(name, x + d));
            let copy = dir.join(format!("{}_{}.v", bug::name("specparam_moved", name), if d > 0.0 { "later" } else { "earlier" }));
            let fault = format!("specparam {name} of the model moved by {d} ns");
            std::fs::write(&copy, bug::marked(Syntax::Slashes, &fault, "tests/lib_verilog.rs", &planted)).unwrap();
            let r = windows(&copy, &lib, false, &format!("planted_{name}_{d}"));
            assert!(r.is_err(), "{name} moved by {d} ns, yet every window case passes");
        }
    }
}

/// The $setuphold checks are left out for Icarus Verilog only: with the guard
/// removed iverilog reads all four (it warns that it does not run them, and
/// says nothing else), so their syntax is right for the simulators that do.
#[test]
fn the_timing_checks_are_well_formed() {
    let dir = rotary_slice::paths::run_dir("test-lib", "timing_checks").unwrap();
    let v = model();
    assert_eq!(v.matches("`ifndef __ICARUS__").count(), 1, "one guard around the timing checks");
    let open = plant(&v, "`ifndef __ICARUS__", "`ifndef ROTARY_NOT_DEFINED");
    let f = dir.join(format!("{}.v", bug::name("timing_checks_unguarded", "rs_ecrl_buf_1")));
    std::fs::write(&f, bug::marked(Syntax::Slashes, "the Icarus guard around the timing checks opened", "tests/lib_verilog.rs", &open)).unwrap();
    let log = iverilog(&dir, &[], &[], "rs_ecrl_buf_1", &[f]).unwrap_or_else(|l| panic!("iverilog fails on the timing checks:\n{l}"));
    let warnings: Vec<&str> = log.lines().filter(|l| l.contains("warning")).collect();
    assert_eq!(warnings.len(), 4, "{log}");
    assert!(warnings.iter().all(|w| w.contains("Timing checks are not supported")), "{log}");
}

// ---- rotary lib verilog

#[test]
fn the_committed_model_has_the_numbers_of_the_tt_027c_liberty() {
    let lib = tt27();
    let (text, changes) = vcheck::rewrite(&model(), &lib, "liberty/rotary_slice_sky130__tt_027C.lib", &buf(), charz::VERILOG_LOAD_FF)
        .unwrap_or_else(|e| panic!("{e:#}"));
    assert!(changes.is_empty(), "run `rotary lib verilog`: {changes:?}");
    assert_eq!(text, model());
}

#[test]
fn rewrite_refuses_what_it_cannot_place() {
    let lib = tt27();
    let v = model();
    let e = |t: &str| format!("{:#}", vcheck::rewrite(t, &lib, "x", &buf(), charz::VERILOG_LOAD_FF).unwrap_err());
    let msg = e(&plant(&v, "// BEGIN LIBERTY NUMBERS", "// numbers"));
    assert!(msg.contains("BEGIN LIBERTY NUMBERS"), "{msg}");
    let msg = e(&plant(&v, "specparam thold_a_fall =", "specparam thold_b_fall ="));
    assert!(msg.contains("thold_b_fall") && msg.contains("no pin 'b'"), "{msg}");
    // a number the block lacks: the timing check that names it is refused
    let msg = e(&plant(&v, "    specparam tsetup_a_n_rise", "    // specparam tsetup_a_n_rise"));
    assert!(msg.contains("'tsetup_a_n_rise' is neither a number nor a specparam"), "{msg}");
    // a Liberty figure with no number in the model: the result still differs from the Liberty
    let msg = e(&plant(&v, "        $setuphold(posedge PC, negedge A_N, tsetup_a_n_fall, thold_a_n_fall, notifier);\n", ""));
    assert!(msg.contains("still differs") && msg.contains("negedge A_N"), "{msg}");
}

fn rotary(args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_rotary")).env("ROTARY_ROOT", rotary_slice::paths::root()).args(args).output().expect("run rotary");
    let mut s = String::from_utf8_lossy(&out.stdout).to_string();
    s.push_str(&String::from_utf8_lossy(&out.stderr));
    (out.status.success(), s)
}

#[test]
fn rotary_lib_verilog_rewrites_the_numbers_and_leaves_a_bad_run_unwritten() {
    let dir = rotary_slice::paths::run_dir("test-lib", "lib_verilog_cli").unwrap();
    let copy = dir.join("rs_ecrl_buf_1.v");
    std::fs::write(&copy, model()).unwrap();
    let ss = rotary_slice::paths::liberty("ss", -40);
    let (ok, log) = rotary(&["lib", "verilog", "--cell", BUF, "--liberty", ss.to_str().unwrap(), "--model", copy.to_str().unwrap()]);
    assert!(ok, "{log}");
    let text = std::fs::read_to_string(&copy).unwrap();
    let lib = Library::read(&ss).unwrap();
    let m = vcheck::check(&text, &lib, &buf(), charz::VERILOG_LOAD_FF).unwrap();
    assert!(m.is_empty(), "after rotary lib verilog:\n{}", m.join("\n"));
    assert!(text.contains("from liberty/rotary_slice_sky130__ss_n40C.lib"), "the BEGIN line names the file");
    assert!(log.contains("numbers changed"), "{log}");
    // a Liberty file that is not there: an error naming it, the model untouched
    let (ok, log) = rotary(&["lib", "verilog", "--cell", BUF, "--liberty", "/nonexistent/x.lib", "--model", copy.to_str().unwrap()]);
    assert!(!ok && log.contains("/nonexistent/x.lib"), "{log}");
    assert_eq!(std::fs::read_to_string(&copy).unwrap(), text);
    // a model without the numbers block: named, and untouched
    let bad = dir.join("bad.v");
    std::fs::write(&bad, "module rs_ecrl_buf_1 (); endmodule\n").unwrap();
    let (ok, log) = rotary(&["lib", "verilog", "--cell", BUF, "--model", bad.to_str().unwrap()]);
    assert!(!ok && log.contains("bad.v") && log.contains("BEGIN LIBERTY NUMBERS"), "{log}");
    assert_eq!(std::fs::read_to_string(&bad).unwrap(), "module rs_ecrl_buf_1 (); endmodule\n");
}

// ---- the tap

/// The pins of MACRO `cell` in the committed LEF.
fn lef_pins(cell: &str) -> Vec<String> {
    let lef = std::fs::read_to_string(rotary_slice::paths::lef()).unwrap();
    let start = lef.find(&format!("MACRO {cell}")).unwrap_or_else(|| panic!("the LEF has no MACRO {cell}"));
    let end = lef[start..].find(&format!("END {cell}")).unwrap() + start;
    lef[start..end].lines().filter_map(|l| l.trim().strip_prefix("PIN ").map(|p| p.trim().to_string())).collect()
}

#[test]
fn the_tap_module_has_no_logic_ports_and_its_power_pins() {
    let path = rotary_slice::paths::verilog("rs_tap_1");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("{}: missing", path.display()));
    let m = vcheck::read_model(&vcheck::preprocess(&text, &[]), "rs_tap_1").unwrap();
    assert!(m.ports.is_empty() && m.paths.is_empty() && m.checks.is_empty(), "{m:?}");
    let m = vcheck::read_model(&vcheck::preprocess(&text, &["USE_POWER_PINS"]), "rs_tap_1").unwrap();
    let mut got: Vec<String> = m.ports.iter().map(|(n, d)| format!("{n} {d}")).collect();
    got.sort();
    assert_eq!(got, ["VGND inout", "VPB inout"]);
    // the same pins as the LEF and the schematic
    let mut lef = lef_pins("rs_tap_1");
    lef.sort();
    assert_eq!(lef, ["VGND", "VPB"]);
    let sch = std::fs::read_to_string(rotary_slice::paths::schematic("rs_tap_1")).unwrap();
    assert!(sch.lines().any(|l| l.trim() == ".subckt rs_tap_1 VPB VGND"), "schematic pins");
}

#[test]
fn the_tap_module_reads_under_iverilog_without_warnings() {
    let dir = rotary_slice::paths::run_dir("test-lib", "iverilog_tap").unwrap();
    let tb = dir.join("tap_tb.v");
    std::fs::write(
        &tb,
        "`timescale 1ns / 100fs\nmodule tap_tb;\n`ifdef USE_POWER_PINS\n    supply1 vpb;\n    supply0 vgnd;\n    rs_tap_1 t (.VPB(vpb), .VGND(vgnd));\n`else\n    rs_tap_1 t ();\n`endif\n    initial begin\n        $display(\"PASS tap_tb\");\n        $finish;\n    end\nendmodule\n",
    )
    .unwrap();
    for power in [false, true] {
        let defs: &[&str] = if power { &["USE_POWER_PINS"] } else { &[] };
        let log = iverilog(&dir, defs, &[], "tap_tb", &[tb.clone(), rotary_slice::paths::verilog("rs_tap_1")]);
        no_warning(&log, &format!("rs_tap_1 (power pins {power})"));
        assert!(vvp(&dir).contains("PASS tap_tb"), "vvp (power pins {power})");
    }
    // a module with a logic port is not a tap: the port test above would fail on it
    let text = std::fs::read_to_string(rotary_slice::paths::verilog("rs_tap_1")).unwrap();
    let bad = plant(&text, "module rs_tap_1 (\n", "module rs_tap_1 (PC\n");
    let bad = plant(&bad, "endmodule", "    input PC;\nendmodule");
    let m = vcheck::read_model(&vcheck::preprocess(&bad, &[]), "rs_tap_1").unwrap();
    assert!(!m.ports.is_empty());
}

// ---- recovery after a violation

/// Runs the recovery testbench on `model` with the setup limits of `lib`;
/// Ok(()) when its four cases pass, Err(what failed) otherwise.
fn recovery(model: &Path, lib: &Library, power: bool, tag: &str) -> Result<(), String> {
    let dir = rotary_slice::paths::run_dir("test-lib", &format!("recovery_{tag}")).unwrap();
    let tb = rotary_slice::paths::root().join("tests/cases/lib/rs_ecrl_buf_1_recovery_tb.v");
    let defs: &[&str] = if power { &["USE_POWER_PINS"] } else { &[] };
    let params: Vec<(String, f64)> = window_params(lib).into_iter().filter(|(p, _)| p.starts_with("SU_RISE_")).collect();
    assert_eq!(params.len(), 2);
    let log = iverilog(&dir, defs, &params, "rs_ecrl_buf_1_recovery_tb", &[tb, model.to_path_buf()]);
    no_warning(&log, &format!("the recovery testbench ({tag})"));
    let out = vvp(&dir);
    if !out.lines().any(|l| l == "END") {
        return Err(format!("the testbench stopped before END:\n{out}"));
    }
    let mut bad: Vec<String> = out.lines().filter(|l| l.contains("FAIL")).map(|l| l.to_string()).collect();
    for c in ["A late, then A_N late within", "A_N late, then A late within", "A 30 ns late, then nominal data", "A_N 30 ns late, then nominal data"] {
        if !out.lines().any(|l| l == format!("CASE {c} PASS")) {
            bad.push(format!("{c}: no PASS"));
        }
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(bad.join("\n"))
    }
}

/// A violation makes the outputs x for its own evaluation only: a late datum
/// (past its setup limit, so also too early for the next evaluation) that
/// ends before the next edge does not make the next evaluation x when that
/// one's datum meets its limits (tests/cases/lib/rs_ecrl_buf_1_recovery_tb.v,
/// the two cases an independent bench found, each rail), with the numbers of
/// every committed Liberty file. A copy of the model that keeps such a pulse
/// as the next evaluation's datum (the rule before issue 17) fails.
#[test]
fn a_violation_leaves_no_x_in_a_later_evaluation_that_meets_its_limits() {
    let dir = rotary_slice::paths::run_dir("test-lib", "recovery_every_liberty").unwrap();
    for power in [false, true] {
        let r = recovery(&rotary_slice::paths::verilog(BUF), &tt27(), power, &format!("tt27_power_{power}"));
        assert!(r.is_ok(), "the model (power pins {power}):\n{}", r.unwrap_err());
    }
    let spec = rotary_slice::spec::Spec::load().unwrap();
    for p in spec.ci_points() {
        let lib = Library::read(&rotary_slice::paths::liberty(&p.corner, p.temp_c)).unwrap();
        let (text, _) = vcheck::rewrite(&model(), &lib, "test", &buf(), charz::VERILOG_LOAD_FF).unwrap_or_else(|e| panic!("{e:#}"));
        let copy = dir.join(format!("rs_ecrl_buf_1_{}.v", p.tag()));
        std::fs::write(&copy, text).unwrap();
        let r = recovery(&copy, &lib, false, &p.tag());
        assert!(r.is_ok(), "the model with the numbers of {}:\n{}", p.tag(), r.unwrap_err());
    }
    let keep = "                    if (late[r]) begin\n                        pend[r] = 1'b0;\n                        twice[r] = 1'b0;\n                    end\n";
    let planted = plant(&model(), keep, "");
    let copy = dir.join(format!("{}.v", bug::name("late_pulse_kept", "pend")));
    let fault = "the model keeps a late pulse that ends before the next edge as the next evaluation's datum";
    std::fs::write(&copy, bug::marked(Syntax::Slashes, fault, "tests/lib_verilog.rs", &planted)).unwrap();
    assert!(recovery(&copy, &tt27(), false, "planted").is_err(), "the copy that keeps a late pulse passes the recovery testbench");
}
