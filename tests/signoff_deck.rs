//! The KLayout deck's proof that it ran (flow::klayout::check_run), on real
//! runs of the tap drawn alone at the library pitch:
//! - `klayout::drc` passes the spec's [kit].klayout_drc_flags, exactly, and
//!   the run proves each of their sections;
//! - that run's own log and report, each with one section's proof taken out,
//!   another top cell, or the report emptied or cut short, fail;
//! - a run with one flag dropped from a copy of the spec's flags (planted
//!   here: the deck skips its OFFGRID-ANGLES section, yet its report still
//!   declares 161 rules about the right cell) fails on that section alone.
//! A GDS that is missing or cut in half fails before KLayout runs.
//!
//! Cost: two KLayout runs of the tap, about 3.5 CPU-seconds each.

mod support;
#[path = "signoff_common.rs"]
mod common;
use common::*;
use rotary_slice::cells::{tap, template};
use rotary_slice::flow::klayout::{self, check_run, deck_args, parse_lyrdb, DeckFlags, RULES_MIN};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use support::bug::{self, Syntax};

const TAP: &str = "rs_tap_1";

/// The tap drawn alone at the library pitch, written once into a run folder.
fn tap_gds() -> PathBuf {
    static GDS: OnceLock<PathBuf> = OnceLock::new();
    GDS.get_or_init(|| {
        let dir = run("deck-tap");
        let gds = dir.join(format!("{TAP}.gds"));
        let lib = rotary_slice::geom::Library { name: "rotary_slice_sky130".into(), cells: vec![tap::draw(TAP, template::PITCH_TRACKS)] };
        rotary_slice::views::gds::write(&lib, &gds).unwrap();
        gds
    })
    .clone()
}

/// The good run, once: `klayout::drc` of the tap, with its run folder.
fn good() -> &'static (rotary_slice::flow::magic::DrcReport, PathBuf) {
    static RUN: OnceLock<(rotary_slice::flow::magic::DrcReport, PathBuf)> = OnceLock::new();
    RUN.get_or_init(|| {
        let dir = run("deck-spec-flags");
        (klayout::drc(&kit(), &tap_gds(), TAP, &dir).unwrap(), dir)
    })
}

fn read(p: &Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The run with the spec's flags passes, and passed exactly those: the
/// recorded arguments hold `-rd` before each of them, in the spec's order,
/// after the input, top cell and report and nothing else.
#[test]
fn drc_passes_exactly_the_spec_flags_and_proves_each_section() {
    let (r, dir) = good();
    assert!(r.is_clean(), "the tap alone: {}", r.summary());
    assert_eq!(r.top, TAP);
    let spec = rotary_slice::spec::Spec::load().unwrap();
    let args: Vec<String> = read(&dir.join("klayout_drc.args")).lines().map(String::from).collect();
    assert_eq!(args[..4], ["klayout", "-b", "-r", &kit().klayout_drc().display().to_string()]);
    let vars: Vec<&str> = args[4..].chunks(2).map(|kv| {
        assert_eq!(kv[0], "-rd", "{args:?}");
        kv[1].as_str()
    }).collect();
    assert_eq!(vars[..3], [format!("input={}", tap_gds().display()), format!("top_cell={TAP}"), format!("report={}", dir.join("klayout_drc.lyrdb").display())]);
    assert_eq!(vars[3..], spec.kit.klayout_drc_flags, "the flags passed are not the spec's");
    // the log shows every section; the report declares the whole deck
    let (declared, _) = parse_lyrdb(&read(&dir.join("klayout_drc.lyrdb"))).unwrap();
    assert_eq!(declared.len(), 236, "rules declared by the deck with every section on");
}

/// The good run's own output, each proof taken out in turn while the others
/// stay: every one fails, naming what is missing.
#[test]
fn the_good_run_with_one_proof_taken_out_fails() {
    let (_, dir) = good();
    let log = read(&dir.join("klayout_drc.log"));
    let report = read(&dir.join("klayout_drc.lyrdb"));
    let flags = DeckFlags::from_spec().unwrap();
    check_run(&log, &report, TAP, &flags).unwrap();
    let refused = |log: &str, report: &str, top: &str, want: &str| {
        let e = format!("{:#}", check_run(log, report, top, &flags).expect_err(want));
        assert!(e.contains(want), "want '{want}': {e}");
    };
    for (line, rule) in [("FEOL section", "poly.1a"), ("BEOL section", "m1.1"), ("OFFGRID-ANGLES section", "poly_OFFGRID")] {
        let cut: String = log.lines().filter(|l| l.trim() != line).map(|l| format!("{l}\n")).collect();
        refused(&cut, &report, TAP, &format!("did not run its '{line}'"));
        let start = report.find(&format!("<name>{rule}</name>")).unwrap();
        let (a, b) = (report[..start].rfind("  <category>").unwrap(), start + report[start..].find("  </category>\n").unwrap() + "  </category>\n".len());
        refused(&log, &format!("{}{}", &report[..a], &report[b..]), TAP, &format!("declares no rule {rule}"));
    }
    refused(&log, &report, "rs_ecrl_buf_1", &format!("about cell '{TAP}', not rs_ecrl_buf_1"));
    refused(&log, "", TAP, "not a KLayout report database");
    refused(&log, &report[..report.len() / 2], TAP, "cut short");
    // fewer declared rules than RULES_MIN: the report's first RULES_MIN - 1
    // categories kept, every rule of a section among them
    let body = &report[report.find(" <categories>\n").unwrap() + " <categories>\n".len()..report.find(" </categories>\n <cells>").unwrap()];
    let cats: Vec<&str> = body.split_inclusive("  </category>\n").collect();
    let keep = |n: usize| -> String {
        let own = |c: &str| ["poly.1a", "m1.1", "poly_OFFGRID"].iter().any(|r| c.contains(&format!("<name>{r}</name>")));
        let mine: Vec<&str> = cats.iter().copied().filter(|c| own(c)).collect();
        let others = cats.iter().copied().filter(|c| !own(c)).take(n - mine.len());
        report.replacen(body, &mine.into_iter().chain(others).collect::<String>(), 1)
    };
    check_run(&log, &keep(RULES_MIN), TAP, &flags).unwrap();
    refused(&log, &keep(RULES_MIN - 1), TAP, &format!("only {} rule categories", RULES_MIN - 1));
}

/// The planted copy of the tap in `dir`: library, top cell and file named
/// test_bug_, with the label, then cut in half. Returns (GDS, top cell).
fn garbled_tap(dir: &std::path::Path) -> (std::path::PathBuf, String) {
    let mut lib = gds21::GdsLibrary::open(tap_gds()).unwrap();
    let top = bug::mark_gds(&mut lib, "garbled", TAP);
    let whole = dir.join(format!("{top}_whole.gds"));
    lib.save(&whole).unwrap();
    let bytes = std::fs::read(&whole).unwrap();
    let garbled = dir.join(format!("{top}.gds"));
    std::fs::write(&garbled, &bytes[..bytes.len() / 2]).unwrap();
    (garbled, top)
}

/// The deck's input removed or garbled: `drc` fails before KLayout runs.
#[test]
fn a_missing_or_garbled_gds_fails() {
    let dir = run("deck-bad-input");
    let e = format!("{:#}", klayout::drc(&kit(), &dir.join("no_such.gds"), TAP, &dir).unwrap_err());
    assert!(e.contains("no_such.gds"), "{e}");
    let (garbled, top) = garbled_tap(&dir);
    let e = format!("{:#}", klayout::drc(&kit(), &garbled, &top, &dir).unwrap_err());
    assert!(e.contains(&garbled.display().to_string()), "{e}");
    assert!(!dir.join("klayout_drc.log").exists(), "KLayout ran on a GDS that cannot be read");
}

/// The batch's input removed or garbled: one drawing of the batch missing,
/// cut in half, or named with a cell it lacks fails the whole batch before
/// KLayout runs, naming the file; an empty batch is refused.
#[test]
fn a_batch_with_one_missing_or_garbled_drawing_fails() {
    let dir = run("deck-bad-batch");
    let good = (tap_gds(), TAP.to_string());
    let (garbled, top) = garbled_tap(&dir);
    for (bad, want) in [
        ((dir.join("no_such.gds"), TAP.to_string()), "no_such.gds".to_string()),
        ((garbled.clone(), top.clone()), garbled.display().to_string()),
        ((tap_gds(), "no_such_cell".to_string()), "no cell 'no_such_cell'".to_string()),
    ] {
        let e = format!("{:#}", klayout::drc_batch(&kit(), &[good.clone(), bad], &dir).unwrap_err());
        assert!(e.contains(&want), "{want}: {e}");
    }
    assert!(!dir.join("klayout_drc.log").exists() && !dir.join("batch.gds").exists(), "the batch ran on a drawing that cannot be read");
    let e = format!("{:#}", klayout::drc_batch(&kit(), &[], &dir).unwrap_err());
    assert!(e.contains("no drawing"), "{e}");
}

/// The spec's flags with offgrid=true dropped from a copy: KLayout runs, its
/// report is whole, about the tap and declares well over RULES_MIN rules,
/// yet the run is refused for the section it skipped, and for that alone.
#[test]
fn a_run_with_one_flag_dropped_is_caught() {
    let dir = run(&bug::name("offgrid_dropped", "deck"));
    let flags = DeckFlags::from_spec().unwrap();
    let report = dir.join(bug::name("offgrid_dropped", "klayout_drc.lyrdb"));
    let mut args = deck_args(&kit(), &tap_gds(), TAP, &report, &flags);
    let k = args.iter().position(|a| a == "offgrid=true").expect("the spec turns offgrid on");
    assert_eq!(args[k - 1], "-rd");
    args.drain(k - 1..=k);
    // what was run, marked as the deliberate test bug it is
    std::fs::write(
        dir.join(bug::name("offgrid_dropped", "klayout_drc.args")),
        bug::marked(Syntax::Hash, "offgrid=true dropped from the deck's flags", "tests/signoff_deck.rs", &format!("klayout\n{}\n", args.join("\n"))),
    )
    .unwrap();
    let out = std::process::Command::new("klayout").args(&args).current_dir(&dir).stdin(std::process::Stdio::null()).output().expect("run klayout");
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let text = read(&report);
    // every other proof holds: it is the section's that catches the run
    let (declared, _) = parse_lyrdb(&text).unwrap();
    assert!(declared.len() >= RULES_MIN, "{} rules: the count alone would catch this run", declared.len());
    assert!(text.contains(&format!("<top-cell>{TAP}</top-cell>")));
    for line in ["FEOL section", "BEOL section"] {
        assert!(log.lines().any(|l| l.trim() == line), "{line} missing from the planted run's log:\n{log}");
    }
    let e = format!("{:#}", check_run(&log, &text, TAP, &flags).unwrap_err());
    assert!(e.contains("did not run its 'OFFGRID-ANGLES section' (offgrid=true)"), "{e}");
    // the planted run's log with the section's line put back still lacks the section's rules
    let patched = format!("{log}OFFGRID-ANGLES section\n");
    let e = format!("{:#}", check_run(&patched, &text, TAP, &flags).unwrap_err());
    assert!(e.contains("declares no rule poly_OFFGRID of the 'OFFGRID-ANGLES section'"), "{e}");
}
