//! The vendored spec: tests/fixtures/spec.toml is a copy of ../shared/spec.toml
//! (beside the clone: missing, a failure under CI=true, a printed skip outside), it parses, and the crate's own
//! constants for the kit and the library agree with it.

use rotary_slice::{kit, paths, spec::Spec};
use std::path::PathBuf;

#[test]
fn fixture_is_a_copy_of_the_shared_spec() {
    let shared = paths::root().join("..").join("shared").join("spec.toml");
    let ours = paths::spec();
    let mine = std::fs::read(&ours).unwrap_or_else(|e| panic!("{}: {e}", ours.display()));
    // No shared folder beside this clone: under CI=true a failure, outside CI
    // a printed skip (a developer's clone may stand alone).
    if !rotary_slice::ci::need(&shared, "the shared spec that tests/fixtures/spec.toml copies") {
        return;
    }
    let theirs = std::fs::read(&shared).unwrap_or_else(|e| panic!("{}: {e}", shared.display()));
    assert!(
        mine == theirs,
        "{} differs from {}: copy it again (cp ../shared/spec.toml tests/fixtures/) and make the project agree",
        ours.display(),
        shared.display()
    );
}

/// The test above, run again by itself in a clone with no ../shared beside
/// it: under CI=true it fails and names the file; outside CI it passes with a
/// printed skip.
#[test]
fn a_missing_shared_spec_fails_under_ci_and_is_a_skip_outside() {
    let dir = paths::run_dir("test-ci", "no-shared").unwrap();
    let clone = dir.join("clone");
    std::fs::create_dir_all(clone.join("tests/fixtures")).unwrap();
    std::fs::copy(paths::spec(), clone.join("tests/fixtures/spec.toml")).unwrap();
    assert!(!dir.join("shared").exists());
    let rerun = |ci: Option<&str>| {
        let mut c = std::process::Command::new(std::env::current_exe().unwrap());
        c.args(["--exact", "fixture_is_a_copy_of_the_shared_spec", "--nocapture", "--test-threads=1"]).env("ROTARY_ROOT", &clone);
        match ci {
            Some(v) => c.env("CI", v),
            None => c.env_remove("CI"),
        };
        let o = c.output().unwrap();
        (o.status.success(), format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr)))
    };
    let (ok, log) = rerun(Some("true"));
    assert!(!ok && log.contains("shared/spec.toml: missing") && log.contains("1 failed"), "under CI=true:\n{log}");
    for ci in [None, Some("false")] {
        let (ok, log) = rerun(ci);
        assert!(ok && log.contains("SKIP:") && log.contains("shared/spec.toml: missing") && log.contains("1 passed"), "CI={ci:?}:\n{log}");
    }
}

#[test]
fn spec_parses() {
    let s = Spec::load().expect("tests/fixtures/spec.toml parses");
    assert_eq!(s.spec_version, 3);
    assert!(!s.sdc.ecrl_clocks.is_empty());
    for c in &s.corners.ci {
        s.rc_style(c).expect("every CI corner has an RC style");
    }
}

#[test]
fn kit_constants_match_the_spec() {
    let s = Spec::load().unwrap();
    assert_eq!(kit::KIT_NAME, s.kit.name);
    assert_eq!(kit::NOKIT, s.kit.unknown_kit_error);
    assert_eq!(s.kit.root_env, "PDK_ROOT");
    // The kit's files, as the crate names them, are the spec's.
    let k = kit::Kit { name: s.kit.name.clone(), root: PathBuf::from("/kit") };
    assert_eq!(k.spice_lib(), k.root.join(&s.kit.spice_lib));
    assert_eq!(k.magic_rc(), k.root.join(&s.kit.magic_rc));
    assert_eq!(k.klayout_drc(), k.root.join(&s.kit.klayout_drc));
    assert_eq!(k.netgen_setup(), k.root.join(&s.kit.netgen_setup));
}

#[test]
fn liberty_file_names_carry_the_library_name_and_temperature_tags() {
    let s = Spec::load().unwrap();
    let tags: Vec<String> = s.corners.temperatures_c.iter().map(|t| paths::temp_tag(*t)).collect();
    assert_eq!(tags, ["n40C", "027C", "125C"]);
    let lib = paths::liberty("tt", 27);
    let name = lib.file_name().unwrap().to_string_lossy().to_string();
    assert_eq!(name, format!("{}__tt_027C.lib", s.library.name));
}
