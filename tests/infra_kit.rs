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
