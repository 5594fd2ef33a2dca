//! The CPU time per test binary that `make test` prints: scripts/cpu-runner
//! (cargo's target runner) must pass the program's exit status through and
//! append one record; scripts/cpu-table must list the most expensive binary
//! first and name a binary with no record (never as a zero);
//! scripts/run-cargo-tests must run the binaries under the runner. Every
//! input here is fixed: no check depends on how long anything took.

use rotary_slice::paths;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// A folder of its own for one test: the tests run in parallel.
fn dir(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("rotary-infra-cputime-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn script(name: &str) -> PathBuf {
    paths::root().join("scripts").join(name)
}

fn write_exec(path: &Path, text: &str) {
    use std::os::unix::fs::PermissionsExt;
    std::fs::write(path, text).unwrap();
    std::fs::set_permissions(path, std::fs::Permissions::from_mode(0o755)).unwrap();
}

/// cpu-runner on `program` with `args`, its records in `record`.
fn runner(record: &Path, program: &str, args: &[&str]) -> Output {
    Command::new(script("cpu-runner"))
        .env("ROTARY_CPU_RECORD", record)
        .env_remove("ROTARY_CPU_NAME")
        .arg(program)
        .args(args)
        .output()
        .expect("run scripts/cpu-runner")
}

/// The records of `path` as (name, CPU seconds as written, exit status),
/// each checked for the record's form.
fn records(path: &Path) -> Vec<(String, String, String)> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.lines()
        .map(|l| {
            let f: Vec<&str> = l.split('\t').collect();
            assert_eq!(f.len(), 3, "{}: not NAME<TAB>SECONDS<TAB>STATUS: {l:?}", path.display());
            let (int, frac) = f[1].split_once('.').unwrap_or_else(|| panic!("seconds without 3 decimals: {l:?}"));
            assert!(
                !int.is_empty() && int.bytes().all(|b| b.is_ascii_digit()) && frac.len() == 3 && frac.bytes().all(|b| b.is_ascii_digit()),
                "seconds not of the form N.NNN: {l:?}"
            );
            (f[0].to_string(), f[1].to_string(), f[2].to_string())
        })
        .collect()
}

#[test]
fn runner_passes_the_exit_status_through_and_writes_a_record() {
    let d = dir("runner");
    let rec = d.join("cpu.tsv");
    let out = runner(&rec, "sh", &["-c", "echo out; exit 3"]);
    assert_eq!(out.status.code(), Some(3), "stderr: {}", String::from_utf8_lossy(&out.stderr));
    assert_eq!(String::from_utf8_lossy(&out.stdout), "out\n", "the program's output passes through");
    let out = runner(&rec, "true", &[]);
    assert_eq!(out.status.code(), Some(0));
    let r = records(&rec);
    let got: Vec<(&str, &str)> = r.iter().map(|(n, _, s)| (n.as_str(), s.as_str())).collect();
    assert_eq!(got, [("sh", "3"), ("true", "0")], "one record per run, appended");
}

#[test]
fn runner_dies_of_the_signal_that_killed_the_program() {
    let d = dir("signal");
    let rec = d.join("cpu.tsv");
    let out = runner(&rec, "sh", &["-c", "kill -TERM $$"]);
    assert_eq!(out.status.signal(), Some(15), "cargo must see the signal: {:?}", out.status);
    let r = records(&rec);
    assert_eq!(r.len(), 1);
    assert_eq!((r[0].0.as_str(), r[0].2.as_str()), ("sh", "143"), "bash's status, 128 + 15");
}

#[test]
fn runner_names_doc_tests_and_an_override_that_it_does_not_pass_on() {
    let d = dir("names");
    let rec = d.join("cpu.tsv");
    // rustdoc runs each doc test as rust_out in a rustdoctest* folder.
    std::fs::create_dir_all(d.join("rustdoctestAbC")).unwrap();
    let doc = d.join("rustdoctestAbC").join("rust_out");
    write_exec(&doc, "#!/bin/sh\nexit 0\n");
    assert_eq!(runner(&rec, doc.to_str().unwrap(), &[]).status.code(), Some(0));
    let out = Command::new(script("cpu-runner"))
        .env("ROTARY_CPU_RECORD", &rec)
        .env("ROTARY_CPU_NAME", "cargo-test")
        .args(["sh", "-c", "echo \"${ROTARY_CPU_NAME-unset}\""])
        .output()
        .unwrap();
    assert_eq!(out.status.code(), Some(0));
    assert_eq!(String::from_utf8_lossy(&out.stdout), "unset\n", "runners started under it must name their own records");
    let names: Vec<String> = records(&rec).into_iter().map(|r| r.0).collect();
    assert_eq!(names, ["doc-tests", "cargo-test"]);
}

#[test]
fn runner_without_a_record_file_fails_before_running() {
    let d = dir("norecord");
    let flag = d.join("ran");
    let out = Command::new(script("cpu-runner"))
        .env_remove("ROTARY_CPU_RECORD")
        .args(["sh", "-c", &format!("touch '{}'", flag.display())])
        .output()
        .unwrap();
    assert_eq!(out.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&out.stderr).contains("ROTARY_CPU_RECORD is not set"));
    assert!(!flag.exists(), "the program ran with nowhere to record its CPU time");
}

const LIB: &str = "     Running unittests src/lib.rs (target/release/deps/rotary_slice-1)\n\
test result: ok. 3 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.01s\n";
const X: &str = "     Running tests/infra_x.rs (target/release/deps/infra_x-2)\n\
test result: ok. 2 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 1.00s\n";
const Y: &str = "     Running tests/infra_y.rs (target/release/deps/infra_y-3)\n\
test result: FAILED. 1 passed; 1 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.50s\n";
const DOC: &str = "   Doc-tests rotary_slice\n\
test result: ok. 0 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.00s\n";
/// A log of LIB, X, Y and DOC: cargo ran them in that order.
fn log() -> String {
    [LIB, X, Y, DOC].concat()
}

/// (exit code, stdout) of cpu-table on the log `log_text` and the records `recs` (None: no file).
fn table(tag: &str, log_text: &str, recs: Option<&str>) -> (i32, String) {
    let d = dir(tag);
    std::fs::write(d.join("log"), log_text).unwrap();
    if let Some(r) = recs {
        std::fs::write(d.join("cpu.tsv"), r).unwrap();
    }
    let out = Command::new(script("cpu-table")).arg(d.join("log")).arg(d.join("cpu.tsv")).output().expect("run scripts/cpu-table");
    (out.status.code().unwrap_or(-1), String::from_utf8_lossy(&out.stdout).to_string())
}

/// The table's rows that name a binary of the log, in the order printed.
fn rows(out: &str) -> Vec<String> {
    out.lines()
        .filter(|l| !l.starts_with("cpu-table:") && (l.contains("  tests/") || l.contains("  unittests ") || l.contains("  Doc-tests ")))
        .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" "))
        .collect()
}

#[test]
fn table_lists_the_most_expensive_first_whatever_the_input_order() {
    let a = "rotary_slice-1\t1.500\t0\n";
    let x = "infra_x-2\t812.250\t0\n";
    let y = "infra_y-3\t40.000\t101\n";
    let whole = "cargo-test\t860.000\t101\n";
    let want = [
        "812.25 95.1% 0 tests/infra_x.rs",
        "40.00 4.7% 101 tests/infra_y.rs",
        "1.50 0.2% 0 unittests src/lib.rs",
        "not measured - - Doc-tests rotary_slice",
    ];
    for (tag, recs) in [("fwd", format!("{a}{x}{y}{whole}")), ("rev", format!("{y}{x}{a}{whole}"))] {
        let (code, out) = table(tag, &log(), Some(&recs));
        assert_eq!(code, 0, "{tag}: every binary has a record:\n{out}");
        assert_eq!(rows(&out), want, "{tag}:\n{out}");
        assert!(out.contains("853.75                total of 3 test binaries\n"), "{tag}:\n{out}");
        assert!(out.contains("6.25                rest of the cargo test run"), "{tag}: whole run less the binaries:\n{out}");
        assert!(out.contains("whole run 860.00 s"), "{tag}:\n{out}");
    }
    // Nor does the order in which cargo ran them.
    let (_, out) = table("swap", &[DOC, Y, LIB, X].concat(), Some(&format!("{y}{a}{x}{whole}")));
    assert_eq!(rows(&out), want, "\n{out}");
}

#[test]
fn table_names_a_binary_with_no_record_and_never_prints_a_zero_for_it() {
    let recs = "rotary_slice-1\t1.500\t0\ninfra_y-3\t40.000\t101\ncargo-test\t860.000\t101\n";
    let (code, out) = table("missing", &log(), Some(recs));
    assert_eq!(code, 1, "an incomplete table:\n{out}");
    assert_eq!(
        rows(&out),
        [
            "40.00 96.4% 101 tests/infra_y.rs",
            "1.50 3.6% 0 unittests src/lib.rs",
            "no record - - tests/infra_x.rs",
            "not measured - - Doc-tests rotary_slice",
        ],
        "\n{out}"
    );
    assert!(out.contains("total of 2 test binaries; 1 more ran with no usable record, not counted"), "\n{out}");
    assert!(out.contains("cpu-table: tests/infra_x.rs: ran, but its CPU record is missing"), "\n{out}");

    // A garbled record is no record either, and says so.
    let garbled = format!("{recs}infra_x-2\tabc\t0\n");
    let (code, out) = table("garbled", &log(), Some(&garbled));
    assert_eq!(code, 1, "\n{out}");
    assert!(rows(&out).contains(&"garbled - - tests/infra_x.rs".to_string()), "\n{out}");
    assert!(out.contains("cpu.tsv line 4: garbled record"), "the file and line are named:\n{out}");

    // No record file at all: every binary reads `no record`.
    let (code, out) = table("nofile", &log(), None);
    assert_eq!(code, 1, "\n{out}");
    assert_eq!(rows(&out).iter().filter(|r| r.starts_with("no record - - ")).count(), 3, "\n{out}");
    assert!(out.contains("no CPU record file"), "\n{out}");
    assert!(!out.contains("0.00"), "a missing time printed as a number:\n{out}");
}

#[test]
fn table_without_a_log_fails() {
    let d = dir("nolog");
    let out = Command::new(script("cpu-table")).arg(d.join("log")).arg(d.join("cpu.tsv")).output().unwrap();
    assert_eq!(out.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&out.stdout).contains("log: no test log"));
}

/// run-cargo-tests with a stand-in `cargo` first on PATH: the compile step
/// lists two test binaries; the run starts them through cargo's target
/// runner (found as cargo finds it, in CARGO_TARGET_<host triple>_RUNNER),
/// the second failing.
#[test]
fn run_cargo_tests_runs_each_binary_under_the_runner() {
    let d = dir("run");
    let bin = d.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let deps = d.join("deps");
    std::fs::create_dir_all(&deps).unwrap();
    write_exec(&deps.join("fake_a-1"), "#!/bin/sh\necho 'test result: ok. 1 passed; 0 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.00s'\n");
    write_exec(&deps.join("fake_b-2"), "#!/bin/sh\necho 'test result: FAILED. 0 passed; 1 failed; 0 ignored; 0 measured; 0 filtered out; finished in 0.00s'\nexit 101\n");
    write_exec(
        &bin.join("cargo"),
        &format!(
            r#"#!/usr/bin/env bash
case " $* " in
  *" --no-run "*)
    echo '{{"reason":"compiler-artifact","profile":{{"test":true}},"executable":"/x/fake_a-1"}}'
    echo '{{"reason":"compiler-artifact","profile":{{"test":true}},"executable":"/x/fake_b-2"}}'
    exit 0 ;;
esac
host=$(rustc -vV | sed -n 's/^host: //p')
var=CARGO_TARGET_$(tr 'a-z.-' 'A-Z__' <<<"$host")_RUNNER
[ -n "${{!var:-}}" ] || {{ echo "stand-in cargo: $var is not set"; exit 3; }}
s=0
for b in fake_a-1 fake_b-2; do
  echo "     Running tests/${{b%-*}}.rs (target/release/deps/$b)"
  "${{!var}}" "{deps}/$b" --test-threads=1 || s=101
done
exit $s
"#,
            deps = deps.display()
        ),
    );
    let rec = d.join("out").join("cpu.tsv");
    std::fs::create_dir_all(rec.parent().unwrap()).unwrap();
    std::fs::write(&rec, "stale-9\t99.000\t0\n").unwrap();
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    let log = d.join("out").join("cargo-test.log");
    let out = Command::new(script("run-cargo-tests"))
        .args(["1".as_ref(), log.as_os_str(), rec.as_os_str()])
        .env("PATH", path)
        .env_remove("ROTARY_CPU_RECORD")
        .output()
        .expect("run scripts/run-cargo-tests");
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert_eq!(out.status.code(), Some(101), "cargo's status:\n{stdout}\n{}", String::from_utf8_lossy(&out.stderr));
    assert!(stdout.contains("make test: [1/3] tests/fake_a.rs"), "the progress lines stay:\n{stdout}");
    assert!(stdout.contains("make test: [2/3] tests/fake_b.rs"), "\n{stdout}");
    let got: Vec<(String, String)> = records(&rec).into_iter().map(|(n, _, s)| (n, s)).collect();
    let want: Vec<(String, String)> =
        [("fake_a-1", "0"), ("fake_b-2", "101"), ("cargo-test", "101")].iter().map(|(n, s)| (n.to_string(), s.to_string())).collect();
    assert_eq!(got, want, "one record per binary and one for the run; the stale one gone");

    let t = Command::new(script("cpu-table")).arg(&log).arg(&rec).output().unwrap();
    let table = String::from_utf8_lossy(&t.stdout);
    assert_eq!(t.status.code(), Some(0), "\n{table}");
    assert!(table.contains(" tests/fake_a.rs\n") && table.contains(" tests/fake_b.rs\n"), "\n{table}");
    assert!(table.contains("total of 2 test binaries\n"), "\n{table}");
}
