//! One description for every cell: no code names a particular cell. Every
//! stage reads a cell's name, pins, style and function from its spec [[cell]]
//! entry and its hand schematic, so the name of a [[cell]] or [[macro]] of
//! the spec appears in src/**/*.rs only in tests: a `#[cfg(test)]` module
//! (from that line to the end of the file, the project's convention) and the
//! descriptions of the test structures (src/cells/structures.rs,
//! src/cells/standin.rs). Comments count: a comment that names a cell is a
//! list of cells kept by hand. The scanner is tried on a planted tree first.

use rotary_slice::{paths, spec::Spec};
use std::path::{Path, PathBuf};

/// The files that describe the test structures, which are made of named cells.
const STRUCTURE_FILES: [&str; 2] = ["cells/structures.rs", "cells/standin.rs"];

/// Every name the spec gives a cell or a macro.
fn names(spec: &Spec) -> Vec<String> {
    spec.cells.iter().map(|c| c.name.clone()).chain(spec.macros.iter().map(|m| m.name.clone())).collect()
}

/// Every .rs file under `dir`, sorted.
fn rust_files(dir: &Path) -> Vec<PathBuf> {
    let mut v = Vec::new();
    let mut todo = vec![dir.to_path_buf()];
    while let Some(d) = todo.pop() {
        for e in std::fs::read_dir(&d).unwrap_or_else(|e| panic!("{}: {e}", d.display())) {
            let p = e.unwrap().path();
            if p.is_dir() {
                todo.push(p);
            } else if p.extension().is_some_and(|x| x == "rs") {
                v.push(p);
            }
        }
    }
    v.sort();
    v
}

/// Whether `name` occurs in `line` as a whole identifier (not inside a longer
/// name such as rs_ecrl_buf_10 or rs_ecrl_lvt_buf_1).
fn names_it(line: &str, name: &str) -> bool {
    let word = |c: Option<char>| c.is_some_and(|c| c.is_ascii_alphanumeric() || c == '_');
    line.match_indices(name).any(|(i, _)| !word(line[..i].chars().next_back()) && !word(line[i + name.len()..].chars().next()))
}

/// Every line of the .rs files under `src` that names one of `names`, as
/// `<path relative to src's parent>:<line>: <name>`, outside the test
/// structures' files and outside each file's `#[cfg(test)]` part.
fn hits(src: &Path, names: &[String]) -> Vec<String> {
    let base = src.parent().unwrap_or(src);
    let mut out = Vec::new();
    for f in rust_files(src) {
        let rel = f.strip_prefix(src).unwrap().to_string_lossy().replace('\\', "/");
        if STRUCTURE_FILES.contains(&rel.as_str()) {
            continue;
        }
        let text = std::fs::read_to_string(&f).unwrap_or_else(|e| panic!("{}: {e}", f.display()));
        for (i, line) in text.lines().enumerate() {
            if line.trim_start().starts_with("#[cfg(test)]") {
                break;
            }
            for n in names.iter().filter(|n| names_it(line, n)) {
                out.push(format!("{}:{}: {n}", f.strip_prefix(base).unwrap().display(), i + 1));
            }
        }
    }
    out
}

/// The planted tree: a name in code and in a comment are reported, with file
/// and line; a name in a `#[cfg(test)]` module, in a test structure's file,
/// or inside a longer name is not.
#[test]
fn the_scanner_finds_a_planted_name_and_passes_a_test_module() {
    let spec = Spec::load().unwrap();
    let names = names(&spec);
    assert!(names.iter().any(|n| n == "rs_tap_1") && names.iter().any(|n| n == "rs_ecrl_add4"), "{names:?}");
    let dir = paths::run_dir("test-names", "planted").unwrap();
    let src = dir.join("src");
    let write = |rel: &str, text: &str| {
        let p = src.join(rel);
        std::fs::create_dir_all(p.parent().unwrap()).unwrap();
        std::fs::write(p, text).unwrap();
    };
    write("stage.rs", "//! a stage\npub fn cell() -> &'static str {\n    \"rs_ecrl_xor2_1\"\n}\n");
    write("deep/doc.rs", "/// e.g. rs_ecrl_add4, tiled\npub fn f() {}\n");
    write("tested.rs", "pub fn f() {}\n\n#[cfg(test)]\nmod tests {\n    const C: &str = \"rs_ecrl_buf_1\";\n}\n");
    write("cells/structures.rs", "pub const STAGE0: &str = \"rs_ecrl_buf_1\";\n");
    write("longer.rs", "const A: &str = \"rs_ecrl_buf_10\";\nconst B: &str = \"rs_ecrl_lvt_buf_1\";\n");
    let found = hits(&src, &names);
    assert_eq!(found, ["src/deep/doc.rs:1: rs_ecrl_add4", "src/longer.rs:2: rs_ecrl_lvt_buf_1", "src/stage.rs:3: rs_ecrl_xor2_1"]);
    // the same name only inside the test module: nothing
    write("stage.rs", "pub fn cell(spec: &Spec) -> &str {\n    &spec.cells[0].name\n}\n#[cfg(test)]\nmod tests {\n    #[test]\n    fn t() { assert_eq!(1, 1, \"rs_ecrl_xor2_1\"); }\n}\n");
    std::fs::remove_file(src.join("deep/doc.rs")).unwrap();
    std::fs::remove_file(src.join("longer.rs")).unwrap();
    assert_eq!(hits(&src, &names), Vec::<String>::new());
}

/// The parts of the crate whose cells come from the spec already: the
/// characterizer, the views, the drawing, the flow wrappers and the build,
/// sign-off and Liberty commands.
#[test]
fn the_characterizer_views_cells_flow_and_build_signoff_lib_commands_name_no_cell() {
    let spec = Spec::load().unwrap();
    let src = paths::root().join("src");
    let owned = ["charz/", "views/", "cells/", "flow/", "place/", "geom/", "tech/", "cli/build.rs", "cli/signoff.rs", "cli/lib.rs", "cli/mod.rs", "cli/ci.rs", "library.rs", "spec.rs", "spice.rs", "paths.rs", "kit.rs", "unmet.rs", "ci.rs", "lib.rs"];
    let found: Vec<String> = hits(&src, &names(&spec)).into_iter().filter(|h| owned.iter().any(|o| h.starts_with(&format!("src/{o}")))).collect();
    assert!(found.is_empty(), "code names a particular cell (read it from the spec instead):\n{}", found.join("\n"));
}

/// The whole crate. Until the benches (src/bench, src/cli/sim.rs) and the
/// independent bench (src/indep) read their cells from the spec too, this
/// lists their hits and fails.
#[test]
fn no_code_names_a_cell() {
    let spec = Spec::load().unwrap();
    let found = hits(&paths::root().join("src"), &names(&spec));
    assert!(found.is_empty(), "code names a particular cell (read it from the spec instead):\n{}", found.join("\n"));
}
