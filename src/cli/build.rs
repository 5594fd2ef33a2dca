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
use clap::{Args, Subcommand, ValueEnum};
use std::path::PathBuf;

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// Every cell and test structure: build/gds, build/mag, build/lef, build/manifest.json.
    Cells(Opts),
    /// One cell at a pitch: build/cell/<cell>_p<pitch>.gds. A pitch that is too
    /// tight exits non-zero with a line containing `unsat` that names the
    /// binding constraints.
    Cell {
        /// The library cell to draw (e.g. rs_ecrl_buf_1).
        #[arg(long, value_name = "NAME")]
        cell: String,
        #[command(flatten)]
        o: Opts,
    },
    /// The library LEF (the committed one is lef/rotary_slice_sky130.lef).
    Lef {
        /// Where to write it.
        #[arg(long, value_name = "PATH")]
        out: PathBuf,
        #[command(flatten)]
        o: Opts,
    },
    /// Planted faults: build/damage/<kind>/<structure>.gds.
    Damage(Opts),
}

/// The placement options every build command takes.
#[derive(Debug, Clone, Args)]
pub struct Opts {
    /// The cell pitch in 0.34 um tracks (default: the library's pitch).
    #[arg(long, value_name = "TRACKS")]
    pub pitch: Option<i64>,
    /// The solver back end of the placement model.
    #[arg(long, value_enum, default_value_t = BackendArg::Z3)]
    pub backend: BackendArg,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, ValueEnum)]
pub enum BackendArg {
    /// z3-solver
    Z3,
    /// OR-Tools CP-SAT
    Cpsat,
}

fn backend(o: &Opts) -> Result<Backend> {
    Ok(match o.backend {
        BackendArg::Z3 => Backend::Z3,
        BackendArg::Cpsat => Backend::CpSat,
    })
}

fn pitch(o: &Opts) -> Result<i64> {
    Ok(o.pitch.unwrap_or(template::PITCH_TRACKS))
}

pub fn run(cmd: Cmd) -> Result<()> {
    crate::kit::Kit::from_env()?;
    match cmd {
        Cmd::Cells(o) => cells_cmd(&o),
        Cmd::Cell { cell, o } => cell_cmd(&cell, &o),
        Cmd::Lef { out, o } => {
            let built = cells::build_library(pitch(&o)?, backend(&o)?, &paths::build().join("runs").join("place"), false)?;
            views::lef::write(&out, &lef_text(&built)?)
        }
        Cmd::Damage(o) => {
            let built = cells::build_library(pitch(&o)?, backend(&o)?, &paths::build().join("runs").join("place"), false)?;
            crate::cells::damage::write_all(&built, &paths::run_dir("place", "damage")?)
        }
    }
}

pub fn lef_text(built: &cells::BuiltLibrary) -> Result<String> {
    let cs: Vec<&crate::geom::Cell> = built.cells.iter().map(|n| built.lib.get(n).unwrap()).collect();
    let spec = crate::spec::Spec::load()?;
    views::lef::text(&cs, &[crate::library::tap(&spec)?.name.as_str()])
}

fn cell_cmd(name: &str, o: &Opts) -> Result<()> {
    placed_cell(name)?;
    let p = pitch(o)?;
    let dir = paths::run_dir("place", name)?;
    let lib = cell_library(name, p, backend(o)?, &dir)?;
    let out = paths::build().join("cell").join(format!("{name}_p{p}.gds"));
    views::gds::write(&lib, &out)?;
    println!("{name}: placed at a pitch of {p} tracks; wrote {}", out.display());
    Ok(())
}

/// The library cell `name` that `make cell` places; an unknown name is an
/// error that lists the library's cells.
fn placed_cell(name: &str) -> Result<cells::CellSpec> {
    let known = cells::library_cells()?;
    let placed: Vec<&str> = known.iter().map(|s| s.name.as_str()).collect();
    let spec = crate::spec::Spec::load()?;
    let tap = &crate::library::tap(&spec)?.name;
    if name == tap {
        bail!("{name} is drawn as it is, not placed at a pitch: `make cells` draws it; `make cell` places {}", placed.join(", "));
    }
    if !placed.contains(&name) {
        bail!("no cell '{name}' in the library; its cells: {}, {} (make cell places {})", placed.join(", "), tap, placed.join(", "));
    }
    Ok(known.into_iter().find(|s| s.name == name).expect("listed above"))
}

/// What `make cell` writes: the one cell `name` placed and drawn at `pitch`
/// (solver files in `run_dir`), alone in a library. An unsat pitch is an error.
pub fn cell_library(name: &str, pitch: i64, backend: Backend, run_dir: &std::path::Path) -> Result<crate::geom::Library> {
    let spec = placed_cell(name)?;
    let b = cells::build(&spec, pitch, backend, run_dir)?;
    let mut lib = crate::geom::Library { name: "rotary_slice_sky130".into(), cells: vec![b.drawn.cell] };
    lib.cells[0].name = name.to_string();
    Ok(lib)
}

fn cells_cmd(o: &Opts) -> Result<()> {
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
        // The views of a logic cell beyond its layout (Liberty, Verilog, the
        // chain report, the CI extraction) exist for the BUILT cells only; a
        // cell that is drawn but not built yet has none, and the manifest
        // names no file that is not there.
        let entry = spec.cell(name).with_context(|| format!("{name}: not in the spec's [[cell]] list"))?;
        let built_cell = crate::charz::applies(entry).is_ok();
        let tap = entry.kind == "tap";
        cells_json.push(json!({
            "name": name,
            "gds": rel(&paths::gds(name)),
            "mag": rel(&paths::mag(name)),
            "lef": rel(&paths::lef()),
            "schematic": rel(&paths::schematic(name)),
            "pex_spice": if built_cell { json!(rel(&paths::pex_spice("tt", name))) } else { json!(null) },
            "liberty": if built_cell { json!(libs) } else { json!([]) },
            // every built cell has a Verilog module (the tap's has no logic ports)
            "verilog": if built_cell || tap { json!(rel(&paths::verilog(name))) } else { json!(null) },
            "report": if built_cell { json!(rel(&paths::report_json(name))) } else { json!(null) },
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
