//! `rotary sim` on bad input: a clear error naming what is wrong, and no
//! report written (fast: these stop before any simulation).

use std::process::Command;

fn rotary(args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_rotary"))
        .env("ROTARY_ROOT", rotary_slice::paths::root())
        .args(args)
        .output()
        .expect("run rotary");
    let mut s = String::from_utf8_lossy(&out.stdout).to_string();
    s.push_str(&String::from_utf8_lossy(&out.stderr));
    (out.status.success(), s)
}

#[test]
fn unknown_kit_is_nokit() {
    let (ok, log) = rotary(&["sim", "chain", "--kit", "nokit", "--corner", "tt", "--temp", "27"]);
    assert!(!ok && log.contains("nokit"), "{log}");
}

#[test]
fn half_a_point_is_refused() {
    let (ok, log) = rotary(&["sim", "chain", "--corner", "tt"]);
    assert!(!ok && log.contains("--corner and --temp"), "{log}");
    let (ok, log) = rotary(&["sim", "chain", "--corner", "tt", "--temp", "warm"]);
    assert!(!ok && log.contains("--temp"), "{log}");
}

#[test]
fn a_missing_netlist_is_named() {
    let (ok, log) = rotary(&["sim", "chain", "--cell", "rs_ecrl_buf_1", "--corner", "tt", "--temp", "27", "--netlist", "/nonexistent/cell.spice"]);
    assert!(!ok && log.contains("/nonexistent/cell.spice"), "{log}");
}

#[test]
fn a_netlist_without_the_cell_is_named_and_runs_nothing() {
    let dir = rotary_slice::paths::run_dir("bench", "test_cli_bad_netlist").unwrap();
    let f = dir.join("other.spice");
    std::fs::write(&f, ".subckt other A A_N X X_N PC VPB VGND\n.ends\n").unwrap();
    let (ok, log) = rotary(&["sim", "chain", "--cell", "rs_ecrl_buf_1", "--corner", "tt", "--temp", "27", "--netlist", f.to_str().unwrap()]);
    assert!(!ok && log.contains("other.spice") && log.contains("no .subckt rs_ecrl_buf_1"), "{log}");
}

#[test]
fn unknown_sub_command_is_refused() {
    let (ok, log) = rotary(&["sim", "chian"]);
    assert!(!ok && log.contains("unknown sub-command"), "{log}");
}
