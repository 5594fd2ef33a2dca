//! An unknown kit is `nokit`, in the library and on the command line.

use rotary_slice::kit::{Kit, NOKIT};
use std::process::Command;

#[test]
fn unknown_kit_is_nokit() {
    for name in ["gf180mcuD", "sky130B", "", "SKY130A"] {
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
        .args(["build", "cells", "--kit", "foo"])
        .stdin(std::process::Stdio::null())
        .output()
        .expect("run rotary");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(!out.status.success(), "exit 0 for --kit foo: {text}");
    assert!(text.contains(NOKIT), "no `{NOKIT}` in: {text}");
}
