//! An unknown kit is `nokit`, in the library and on the command line.

use rotary_slice::kit::{Kit, NOKIT};
use std::process::Command;

#[test]
fn unknown_kit_is_nokit() {
    let spec = rotary_slice::spec::Spec::load().unwrap();
    // the spec's made-up name, and no name at all
    for name in [spec.kit.unknown_kit_test_name.as_str(), ""] {
        let err = Kit::find(name).expect_err(name);
        assert!(format!("{err:#}").contains(NOKIT), "Kit::find({name:?}): {err:#}");
    }
}

#[test]
fn the_known_kit_is_found_where_pdk_root_has_it() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let k = Kit::find("sky130A").unwrap_or_else(|e| panic!("sky130A under {root}: {e:#}"));
    assert!(k.magic_rc().is_file(), "{}", k.magic_rc().display());
}

#[test]
fn rotary_build_with_an_unknown_kit_says_nokit() {
    let out = Command::new(env!("CARGO_BIN_EXE_rotary"))
        .args(["build", "cells", "--kit", "nokit"])
        .stdin(std::process::Stdio::null())
        .output()
        .expect("run rotary");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(!out.status.success(), "exit 0 for --kit foo: {text}");
    assert!(text.contains(NOKIT), "no `{NOKIT}` in: {text}");
}

/// Tests name no process or kit that is not on this machine: every kit a
/// test passes (with --kit or to Kit::find) is the spec's kit or its made-up
/// unknown_kit_test_name.
#[test]
fn tests_name_only_the_kit_and_the_made_up_one() {
    let spec = rotary_slice::spec::Spec::load().unwrap();
    let allowed = [spec.kit.name.as_str(), spec.kit.unknown_kit_test_name.as_str()];
    let dir = rotary_slice::paths::root().join("tests");
    let mut bad = Vec::new();
    for e in std::fs::read_dir(&dir).unwrap() {
        let path = e.unwrap().path();
        if path.extension().map_or(true, |x| x != "rs") {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap();
        for pat in ["\"--kit\", \"", "Kit::find(\""] {
            for (i, _) in text.match_indices(pat) {
                let rest = &text[i + pat.len()..];
                let name = &rest[..rest.find('"').unwrap_or(0)];
                if !allowed.contains(&name) {
                    bad.push(format!("{}: kit '{name}'", path.display()));
                }
            }
        }
    }
    assert!(bad.is_empty(), "tests name kits that are not on this machine: {bad:?}");
}

/// The decks of the model comparison: each device model a cell of the library
/// holds (the spec's nMOS trees in nfet_01v8 and its _lvt option, the
/// pull-ups in pfet_01v8) and the pull-ups of the kit cells that the energy
/// bench simulates (pfet_01v8_hvt), in an operating point at three biases and in a
/// transient that charges each device's gate and drain capacitances, the
/// results printed to 12 digits. Only the `.lib` line differs.
fn model_deck(lib: &std::path::Path, corner: &str) -> String {
    let mut d = format!("* the kit's models at {corner}\n.lib {} {corner}\n.temp 27\n", lib.display());
    d.push_str("Vdd vdd 0 1.8\nVin in 0 PULSE(0 1.8 1n 0.5n 0.5n 3n 8n)\nVmid mid 0 0.9\n");
    for (i, m) in ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"].iter().enumerate() {
        d.push_str(&format!("Xn{i} dn{i} mid 0 0 {m} w=0.42 l=0.15\nVn{i} vdd dn{i} 0\n"));
        d.push_str(&format!("Xin{i} on{i} in 0 0 {m} w=0.42 l=0.15\nRn{i} vdd on{i} 20k\nCn{i} on{i} 0 2f\n"));
    }
    d.push_str("Xp dp mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nVp dp 0 0\n");
    d.push_str("Xip op in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nRp op 0 20k\nCp op 0 2f\n");
    // the pull-ups of the kit's cells that the energy bench simulates beside ours
    d.push_str("Xh dh mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\nVh dh 0 0\n");
    d.push_str("Xih oh in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\nRh oh 0 20k\nCh oh 0 2f\n");
    d.push_str(".control\nset numdgt=12\nop\nprint i(vn0) i(vn1) i(vp) i(vh)\n");
    d.push_str("tran 20p 8n\nprint v(on0)[200] v(on1)[200] v(op)[200] v(oh)[200] v(on0)[300] v(on1)[300] v(op)[300] v(oh)[300]\n");
    d.push_str("let o_end = 1\nprint o_end\n.endc\n.end\n");
    d
}

/// Every `name = value` line ngspice printed, in order; the run must have
/// reached the deck's end.
fn printed(dir: &std::path::Path, name: &str, deck: &str) -> Vec<(String, String)> {
    std::fs::write(dir.join(".spiceinit"), rotary_slice::flow::ngspice::SPICEINIT).unwrap();
    std::fs::write(dir.join(format!("{name}.sp")), deck).unwrap();
    let out = Command::new("ngspice").args(["-b", &format!("{name}.sp")]).current_dir(dir).output().expect("run ngspice");
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    text.lines()
        .filter_map(|l| l.split_once(" = ").map(|(k, v)| (k.trim().to_string(), v.trim().to_string())))
        .filter(|(k, _)| k.starts_with("i(") || k.starts_with("v(") || k == "o_end")
        .collect()
}

/// The library's decks load the FET part of the kit's ngspice library
/// (Kit::fet_lib); at every corner the spec names, each device model the
/// cells hold gives the same printed currents and voltages, to 12 digits, as
/// with the kit's whole library. A FET part that lost the corner's FET
/// parameters gives other values and is caught.
#[test]
fn the_fet_part_of_the_kit_library_gives_the_kit_s_values_at_every_corner() {
    let spec = rotary_slice::spec::Spec::load().unwrap();
    let kit = Kit::from_env().unwrap();
    let fets = kit.fet_lib().unwrap_or_else(|e| panic!("{e:#}"));
    let text = std::fs::read_to_string(&fets).unwrap();
    assert!(text.contains("_fet_models.spice\n") && !text.contains("\n.include corners/"), "{}", fets.display());
    // a copy that lost the corner's FET parameters: a deliberate test bug
    let broken = rotary_slice::paths::run_dir("test-kit", "broken").unwrap().join("broken_fets.lib.spice");
    let lost: String = std::iter::once("* DELIBERATE TEST BUG (tests/infra_kit.rs): the FET part of the kit's library with the corner's FET parameters left out; the test must tell it from the kit's")
        .chain(text.lines().filter(|l| !l.contains("parameters_fet_")))
        .map(|l| format!("{l}\n"))
        .collect();
    assert_ne!(lost, text);
    std::fs::write(&broken, &lost).unwrap();
    let mut corners: Vec<String> = spec.corners.ci.clone();
    corners.extend(spec.corners.make_target.iter().cloned());
    assert_eq!(corners.len(), 5);
    for c in &corners {
        let dir = rotary_slice::paths::run_dir("test-kit", &format!("models_{c}")).unwrap();
        let whole = printed(&dir, "whole", &model_deck(&kit.spice_lib(), c));
        assert_eq!(whole.len(), 13, "{c}: the kit's library: {whole:?} ({})", dir.display());
        assert_eq!(whole.last().map(|x| x.1.as_str()), Some("1.000000000000e+00"), "{c}: {whole:?}");
        let part = printed(&dir, "fets", &model_deck(&fets, c));
        assert_eq!(part, whole, "{c}: the FET part differs from the kit's library ({})", dir.display());
        let bad = printed(&dir, "broken", &model_deck(&broken, c));
        assert_ne!(bad, whole, "{c}: the copy without FET parameters gives the kit's values");
    }
}
