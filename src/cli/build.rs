//! `rotary build ...`: draw the cells and write their views.
//!
//!   rotary build cells [--pitch N] [--backend z3|cpsat] [--kit K]
//!       every cell and test structure: build/gds, build/mag, build/lef, build/manifest.json
//!   rotary build cell --cell NAME [--pitch N] [--backend ..]
//!       one cell (prints `unsat` and the binding constraints when the pitch is too tight)
//!   rotary build lef --out PATH       the library LEF (the committed one is lef/rotary_slice_sky130.lef)
//!   rotary build damage               planted faults: build/damage/<kind>/<structure>.gds

use crate::cells::{self, template};
use crate::place::solve::Backend;
use crate::{paths, views};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

fn backend(o: &BTreeMap<String, String>) -> Result<Backend> {
    match o.get("backend").map(|s| s.as_str()).unwrap_or("z3") {
        "z3" => Ok(Backend::Z3),
        "cpsat" => Ok(Backend::CpSat),
        other => bail!("unknown solver back end '{other}' (z3, cpsat)"),
    }
}

fn pitch(o: &BTreeMap<String, String>) -> Result<i64> {
    match o.get("pitch") {
        None => Ok(template::PITCH_TRACKS),
        Some(s) if s.is_empty() => Ok(template::PITCH_TRACKS),
        Some(s) => s.parse().with_context(|| format!("--pitch '{s}' is not a whole number of tracks")),
    }
}

pub fn run(args: &[String]) -> Result<()> {
    let Some(cmd) = args.first() else { bail!("usage: rotary build <cells|cell|lef|damage> [--options]") };
    let o = crate::cli::options(&args[1..])?;
    crate::kit::Kit::from_env()?;
    match cmd.as_str() {
        "cells" => cells_cmd(&o),
        "cell" => cell_cmd(&o),
        "lef" => {
            let out = o.get("out").context("rotary build lef needs --out PATH")?;
            let built = cells::build_library(pitch(&o)?, backend(&o)?, &paths::build().join("runs").join("place"), false)?;
            views::lef::write(std::path::Path::new(out), &lef_text(&built)?)
        }
        "damage" => {
            let built = cells::build_library(pitch(&o)?, backend(&o)?, &paths::build().join("runs").join("place"), false)?;
            crate::cells::damage::write_all(&built)
        }
        other => bail!("unknown build command '{other}' (cells, cell, lef, damage)"),
    }
}

pub fn lef_text(built: &cells::BuiltLibrary) -> Result<String> {
    let cs: Vec<&crate::geom::Cell> = built.cells.iter().map(|n| built.lib.get(n).unwrap()).collect();
    views::lef::text(&cs, &[cells::tap::NAME])
}

fn cell_cmd(o: &BTreeMap<String, String>) -> Result<()> {
    let name = o.get("cell").context("rotary build cell needs --cell NAME")?;
    let p = pitch(o)?;
    let dir = paths::run_dir("place", name)?;
    let lib = cell_library(name, p, backend(o)?, &dir)?;
    let out = paths::build().join("cell").join(format!("{name}_p{p}.gds"));
    views::gds::write(&lib, &out)?;
    println!("{name}: placed at a pitch of {p} tracks; wrote {}", out.display());
    Ok(())
}

/// What `make cell` writes: the one cell `name` placed and drawn at `pitch`
/// (solver files in `run_dir`), alone in a library. An unsat pitch is an error.
pub fn cell_library(name: &str, pitch: i64, backend: Backend, run_dir: &std::path::Path) -> Result<crate::geom::Library> {
    let all = cells::library_cells()?;
    let names: Vec<&str> = all.iter().map(|s| s.name.as_str()).collect();
    let spec = all.iter().find(|s| s.name == name).with_context(|| format!("no cell '{name}' in the library; its cells are {}", names.join(", ")))?;
    let b = cells::build(spec, pitch, backend, run_dir)?;
    let mut lib = crate::geom::Library { name: "rotary_slice_sky130".into(), cells: vec![b.drawn.cell] };
    lib.cells[0].name = name.to_string();
    Ok(lib)
}

fn cells_cmd(o: &BTreeMap<String, String>) -> Result<()> {
    let p = pitch(o)?;
    let run_root = paths::run_dir("place", "library")?;
    let built = cells::build_library(p, backend(o)?, &run_root, true)?;
    let n = built.tops.len();
    for (i, top) in built.tops.iter().enumerate() {
        eprintln!("build: write {top} ({} of {n})", i + 1);
        views::gds::write(&built.lib.subset(top), &paths::gds(top))?;
    }
    views::mag::write_all(&built.lib, &paths::build().join("mag"))?;
    views::lef::write(&paths::build().join("lef").join("rotary_slice_sky130.lef"), &lef_text(&built)?)?;
    write_manifest(&built, p)?;
    Ok(())
}

fn rel(p: &std::path::Path) -> String {
    p.strip_prefix(paths::root()).unwrap_or(p).display().to_string()
}

/// build/manifest.json: what `make` built, paths relative to the repository root.
pub fn write_manifest(built: &cells::BuiltLibrary, pitch: i64) -> Result<()> {
    use serde_json::json;
    let spec = crate::spec::Spec::load()?;
    let mut cells_json = Vec::new();
    for name in &built.cells {
        let mut libs = Vec::new();
        for corner in &spec.corners.ci {
            for &t in &spec.corners.temperatures_c {
                libs.push(rel(&paths::liberty(corner, t)));
            }
        }
        let logic = name != cells::tap::NAME;
        cells_json.push(json!({
            "name": name,
            "gds": rel(&paths::gds(name)),
            "mag": rel(&paths::mag(name)),
            "lef": rel(&paths::lef()),
            "schematic": rel(&paths::schematic(name)),
            "pex_spice": if logic { json!(rel(&paths::pex_spice("tt", name))) } else { json!(null) },
            "liberty": if logic { json!(libs) } else { json!([]) },
            // every library cell has a Verilog module (the tap's has no logic ports)
            "verilog": rel(&paths::verilog(name)),
            "report": if logic { json!(rel(&paths::report_md(name))) } else { json!(null) },
        }));
    }
    let structures: Vec<_> = built
        .structures
        .iter()
        .map(|s| json!({"name": s, "gds": rel(&paths::gds(s)), "top": s}))
        .collect();
    let m = json!({
        "library": built.lib.name,
        "pitch_tracks": pitch,
        "cells": cells_json,
        "test_structures": structures,
    });
    paths::write_atomic(&paths::build().join("manifest.json"), serde_json::to_string_pretty(&m)? + "\n")
}
