//! The vendored spec: tests/fixtures/spec.toml is a copy of ../shared/spec.toml
//! (where that exists, beside the clone), it parses, and the crate's own
//! constants for the kit and the library agree with it.

use rotary_slice::{kit, paths, spec::Spec};
use std::path::PathBuf;

#[test]
fn fixture_is_a_copy_of_the_shared_spec() {
    let shared = paths::root().join("..").join("shared").join("spec.toml");
    let ours = paths::spec();
    let mine = std::fs::read(&ours).unwrap_or_else(|e| panic!("{}: {e}", ours.display()));
    match std::fs::read(&shared) {
        Ok(theirs) => assert!(
            mine == theirs,
            "{} differs from {}: copy it again (cp ../shared/spec.toml tests/fixtures/) and make the project agree",
            ours.display(),
            shared.display()
        ),
        // No shared folder beside this clone: the vendored copy is the reference.
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            println!("no {}: nothing to compare with", shared.display())
        }
        Err(e) => panic!("{}: {e}", shared.display()),
    }
}

#[test]
fn spec_parses() {
    let s = Spec::load().expect("tests/fixtures/spec.toml parses");
    assert_eq!(s.spec_version, 2);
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
