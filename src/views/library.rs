//! The drawn library written as `make cells` leaves it: each top cell's GDS
//! (build/gds/<top>.gds), the Magic views (build/mag), the library LEF
//! (build/lef) and build/manifest.json. Every stage that needs the library on
//! disk (the build command, the benches, the characterizer, the LEF check)
//! calls these functions; none goes through the command line.

use crate::cells::{self, BuiltLibrary};
use crate::place::solve::Backend;
use crate::{paths, spec::Spec};
use anyhow::{Context, Result};
use std::path::Path;

/// The library LEF of a drawn library: the SITE and every cell's MACRO, the
/// tap's marked as such.
pub fn lef_text(built: &BuiltLibrary) -> Result<String> {
    let cs = built
        .cells
        .iter()
        .map(|n| built.lib.get(n).with_context(|| format!("{n}: listed as a library cell but not drawn")))
        .collect::<Result<Vec<&crate::geom::Cell>>>()?;
    let spec = Spec::load()?;
    super::lef::text(&cs, &[crate::library::tap(&spec)?.name.as_str()])
}

/// Where `write` puts the library LEF: build/lef/, under the committed LEF's name.
pub fn build_lef() -> std::path::PathBuf {
    paths::build().join("lef").join(paths::lef().file_name().expect("the LEF's file name"))
}

/// Draws every drawn cell, the tap and the test structures at `pitch`
/// (solver files under build/runs/place/library/<cell>, emptied first).
pub fn draw(pitch: i64, backend: Backend, progress: bool) -> Result<BuiltLibrary> {
    let run_root = paths::run_dir("place", "library")?;
    cells::build_library(pitch, backend, &run_root, progress)
}

/// Writes a drawn library: a GDS per top cell, the Magic views, the library
/// LEF and the manifest. Each file is written whole or not at all; a failure
/// of the drawing (before this) leaves every earlier file in place.
pub fn write(built: &BuiltLibrary) -> Result<()> {
    let n = built.tops.len();
    for (i, top) in built.tops.iter().enumerate() {
        eprintln!("build: write {top} ({} of {n})", i + 1);
        super::gds::write(&built.lib.subset(top), &paths::gds(top))?;
    }
    super::mag::write_all(&built.lib, &paths::build().join("mag"))?;
    super::lef::write(&build_lef(), &lef_text(built)?)?;
    write_manifest(built)
}

/// `draw`, then `write`: what `rotary build cells` (`make cells`) does.
pub fn draw_and_write(pitch: i64, backend: Backend, progress: bool) -> Result<BuiltLibrary> {
    let built = draw(pitch, backend, progress)?;
    write(&built)?;
    Ok(built)
}

fn rel(p: &Path) -> String {
    p.strip_prefix(paths::root()).unwrap_or(p).display().to_string()
}

/// build/manifest.json: what `make` built, paths relative to the repository
/// root. Which views a cell has comes from its spec entry: every drawn cell
/// has its layout (GDS, .mag, LEF), its hand schematic and its extractions
/// (`make pex-ci`); the cells the characterizer applies to and the tap are in
/// the Liberty files and have a Verilog model (`charz::in_liberty`); a drawn
/// logic cell has a report (`make report`, `make parasitics`). The manifest
/// names no file that `make` does not make.
pub fn write_manifest(built: &BuiltLibrary) -> Result<()> {
    use serde_json::json;
    let spec = Spec::load()?;
    let mut libs = Vec::new();
    for corner in &spec.corners.ci {
        for &t in &spec.corners.temperatures_c {
            libs.push(rel(&paths::liberty(corner, t)));
        }
    }
    let mut cells_json = Vec::new();
    for name in &built.cells {
        let entry = spec.cell(name).with_context(|| format!("{name}: not in the spec's [[cell]] list"))?;
        let in_liberty = crate::charz::in_liberty(entry);
        cells_json.push(json!({
            "name": name,
            "gds": rel(&paths::gds(name)),
            "mag": rel(&paths::mag(name)),
            "lef": rel(&paths::lef()),
            "schematic": rel(&paths::schematic(name)),
            "pex_spice": rel(&paths::pex_spice("tt", name)),
            "liberty": if in_liberty { json!(libs) } else { json!([]) },
            "verilog": if in_liberty { json!(rel(&paths::verilog(name))) } else { json!(null) },
            "report": if entry.is_logic() { json!(rel(&paths::report_json(name))) } else { json!(null) },
        }));
    }
    let structures: Vec<_> = built.structures.iter().map(|s| json!({"name": s, "gds": rel(&paths::gds(s)), "top": s})).collect();
    let m = json!({
        "library": built.lib.name,
        "pitch_tracks": built.pitch,
        "cells": cells_json,
        "test_structures": structures,
    });
    paths::write_atomic(&paths::build().join("manifest.json"), serde_json::to_string_pretty(&m)? + "\n")
}
