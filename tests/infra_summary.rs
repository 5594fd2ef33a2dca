//! scripts/test-summary, the gate at the end of `make test` and CI: it must
//! sum every cargo `test result:` line, end on exactly `N passed, M failed`,
//! and fail on one failure, on a crashed test binary, on a cargo or build
//! error, and when no test ran; an incomplete CPU table is named, not failed.

use rotary_slice::paths;
use std::path::PathBuf;
use std::process::Command;

const OK_LIB: &str = "     Running unittests src/lib.rs (target/release/deps/rotary_slice-1)\n\
running 3 tests\ntest a ... ok\ntest b ... ok\ntest c ... ok\n\n\
test result: ok. 3 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.01s\n\n";
const OK_INT: &str = "     Running tests/infra_x.rs (target/release/deps/infra_x-2)\n\
running 2 tests\ntest d ... ok\ntest e ... ok\n\n\
test result: ok. 2 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 1.00s\n\n";
const FAIL_INT: &str = "     Running tests/infra_y.rs (target/release/deps/infra_y-3)\n\
running 2 tests\ntest f ... ok\ntest g ... FAILED\n\nfailures:\n\n---- g stdout ----\n\
Running magic on the layout\ntest result: this line is the test's own output\n\n\
test result: FAILED. 1 passed; 1 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.50s\n\n";
const CRASHED: &str = "     Running tests/infra_z.rs (target/release/deps/infra_z-4)\n\
running 1 test\nerror: test failed, to rerun pass `--test infra_z`\n";
const DOC: &str = "   Doc-tests rotary_slice\n\nrunning 1 test\ntest src/lib.rs - x (line 3) ... ok\n\n\
test result: ok. 1 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.10s\n";
const NONE: &str = "     Running unittests src/lib.rs (target/release/deps/rotary_slice-1)\n\
running 0 tests\n\ntest result: ok. 0 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.00s\n";

fn dir() -> PathBuf {
    // One folder per test: they run in parallel.
    std::env::temp_dir().join(format!("rotary-infra-summary-{}", std::process::id()))
}

/// (exit code, last line) of test-summary on a log with `text`, extra args.
fn summary(tag: &str, text: Option<&str>, args: &[&str]) -> (i32, String) {
    let (code, stdout) = summary_out(tag, text, args);
    (code, stdout.lines().last().unwrap_or("").to_string())
}

/// (exit code, whole stdout) of test-summary on a log with `text`, extra args.
fn summary_out(tag: &str, text: Option<&str>, args: &[&str]) -> (i32, String) {
    let d = dir();
    std::fs::create_dir_all(&d).unwrap();
    let log = d.join(format!("{tag}.txt"));
    let _ = std::fs::remove_file(&log);
    if let Some(t) = text {
        std::fs::write(&log, t).unwrap();
    }
    let out = Command::new(paths::root().join("scripts").join("test-summary"))
        .arg(&log)
        .args(args)
        .output()
        .expect("run scripts/test-summary");
    (out.status.code().unwrap_or(-1), String::from_utf8_lossy(&out.stdout).to_string())
}

#[test]
fn all_passed_sums_unit_integration_and_doc_tests() {
    let log = format!("{OK_LIB}{OK_INT}{DOC}");
    assert_eq!(summary("ok", Some(&log), &[]), (0, "6 passed, 0 failed".into()));
}

#[test]
fn one_failed_test_fails() {
    let log = format!("{OK_LIB}{FAIL_INT}{DOC}");
    assert_eq!(summary("fail", Some(&log), &["--cargo-status", "101"]), (1, "5 passed, 1 failed".into()));
}

#[test]
fn a_binary_without_a_result_counts_as_failed() {
    let log = format!("{OK_LIB}{CRASHED}{DOC}");
    assert_eq!(summary("crash", Some(&log), &["--cargo-status", "101"]), (1, "4 passed, 1 failed".into()));
}

#[test]
fn cargo_error_without_results_counts_as_failed() {
    let log = "error[E0425]: cannot find value `x` in this scope\n";
    assert_eq!(summary("cargo", Some(log), &["--cargo-status", "101"]), (1, "0 passed, 1 failed".into()));
}

#[test]
fn failed_build_counts_as_failed() {
    let log = format!("{OK_LIB}{OK_INT}");
    assert_eq!(summary("build", Some(&log), &["--build-status", "2"]), (1, "5 passed, 1 failed".into()));
    // Just inside: a build that passed adds nothing.
    assert_eq!(summary("build0", Some(&log), &["--build-status", "0"]), (0, "5 passed, 0 failed".into()));
}

#[test]
fn no_test_ran_fails() {
    assert_eq!(summary("none", Some(NONE), &[]), (1, "0 passed, 0 failed".into()));
    // Just inside: one test that ran and passed is enough.
    let one = NONE.replace("0 passed", "1 passed");
    assert_eq!(summary("one", Some(&one), &[]).0, 0);
}

#[test]
fn missing_log_fails() {
    assert_eq!(summary("missing", None, &[]), (1, "0 passed, 1 failed".into()));
}

#[test]
fn incomplete_cpu_table_is_named_but_not_failed() {
    let log = format!("{OK_LIB}{OK_INT}");
    let (code, out) = summary_out("cpu1", Some(&log), &["--cpu-table-status", "1"]);
    assert_eq!(code, 0, "a gap in the CPU table is no failed test:\n{out}");
    assert_eq!(out.lines().last(), Some("5 passed, 0 failed"), "still the last line:\n{out}");
    assert!(out.contains("test-summary: the CPU time table above is incomplete"), "\n{out}");
    // Just inside: a complete table adds no line.
    let (code, out) = summary_out("cpu0", Some(&log), &["--cpu-table-status", "0"]);
    assert_eq!((code, out.as_str()), (0, "5 passed, 0 failed\n"));
    // And it hides no failure.
    let fail = format!("{OK_LIB}{FAIL_INT}");
    assert_eq!(summary("cpu1f", Some(&fail), &["--cpu-table-status", "1", "--cargo-status", "101"]), (1, "4 passed, 1 failed".into()));
}
