//! The Verilog model against the Liberty file (pins, arcs with edges and
//! senses, specify delays copied from the tt 027C tables), planted faults the
//! check must catch, and the model under iverilog -gspecify.

use rotary_slice::charz::{self, vcheck};
use rotary_slice::views::liberty::Library;

fn model() -> String {
    std::fs::read_to_string(rotary_slice::paths::verilog(charz::CELL)).unwrap()
}

fn tt27() -> Library {
    Library::read(&rotary_slice::paths::liberty("tt", 27)).unwrap_or_else(|e| panic!("{e:#}"))
}

fn check(text: &str) -> Vec<String> {
    vcheck::check(text, &tt27(), charz::CELL, charz::VERILOG_LOAD_FF).unwrap_or_else(|e| panic!("{e:#}"))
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

#[test]
fn planted_verilog_faults_are_caught() {
    let v = model();
    let lib = tt27();
    let x = lib.cell(charz::CELL).unwrap().pin("X").unwrap();
    let num = rotary_slice::views::liberty::num;
    let dv = x.table("PC", "rising_edge", "cell_rise").unwrap().at(charz::VERILOG_LOAD_FF);
    let d = num(dv);
    let faults = [
        // the last written digit (0.1 ps) off
        ("delay off by 0.1 ps", plant(&v, &format!("(X +: A)) = ({d})"), &format!("(X +: A)) = ({})", num(dv + 0.0001)))),
        ("delay halved", plant(&v, &format!("(X +: A)) = ({d})"), &format!("(X +: A)) = ({})", num(dv / 2.0)))),
        ("swapped edge", plant(&v, "(posedge PC => (X +: A))", "(negedge PC => (X +: A))")),
        ("swapped sense", plant(&v, "(posedge PC => (X +: A))", "(posedge PC => (X -: A))")),
        ("wrong rail", plant(&v, "(posedge PC => (X +: A))", "(posedge PC => (X +: A_N))")),
        ("missing path", plant(&v, "(negedge PC => (X : A))", "// removed")),
        ("missing port", plant(&v, "module rs_ecrl_buf_1 (A, A_N, X, X_N, PC", "module rs_ecrl_buf_1 (A, A_N, X, PC")),
        ("missing power pin", plant(&v, ", VPB, VGND", ", VPB")),
    ];
    for (what, text) in faults {
        // a fault may make the text unreadable as a model: that is caught too
        let caught = match vcheck::check(&text, &lib, charz::CELL, charz::VERILOG_LOAD_FF) {
            Ok(m) => !m.is_empty(),
            Err(_) => true,
        };
        assert!(caught, "planted fault not caught: {what}");
    }
}

#[test]
fn verilog_model_simulates_under_iverilog() {
    let dir = rotary_slice::paths::run_dir("test-lib", "iverilog").unwrap();
    let lib = tt27();
    let c = lib.cell(charz::CELL).unwrap();
    let d = |pin: &str, tt: &str, k: &str| c.pin(pin).unwrap().table("PC", tt, k).unwrap().at(charz::VERILOG_LOAD_FF);
    let tb = rotary_slice::paths::root().join("tests/cases/lib/rs_ecrl_buf_1_tb.v");
    for power in [false, true] {
        let mut cmd = std::process::Command::new("iverilog");
        cmd.args(["-g2012", "-gspecify", "-o", "tb.vvp"]).current_dir(&dir);
        if power {
            cmd.arg("-DUSE_POWER_PINS");
        }
        for (p, v) in [
            ("D_RISE_X", d("X", "rising_edge", "cell_rise")),
            ("D_RISE_X_N", d("X_N", "rising_edge", "cell_rise")),
            ("D_FALL_X", d("X", "falling_edge", "cell_fall")),
            ("D_FALL_X_N", d("X_N", "falling_edge", "cell_fall")),
        ] {
            cmd.arg(format!("-Prs_ecrl_buf_1_tb.{p}={v}"));
        }
        cmd.arg(&tb).arg(rotary_slice::paths::verilog(charz::CELL));
        let out = cmd.output().expect("iverilog on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success() && !log.to_lowercase().contains("warning"), "iverilog (power pins {power}):\n{log}");
        let out = std::process::Command::new("vvp").args(["-n", "tb.vvp"]).current_dir(&dir).output().expect("vvp on PATH");
        let log = String::from_utf8_lossy(&out.stdout);
        assert!(log.contains("PASS rs_ecrl_buf_1_tb") && !log.contains("FAIL"), "vvp (power pins {power}):\n{log}");
    }
}
