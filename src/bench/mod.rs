//! Benches: function against Verilog, swing, energy, and the report.
//!
//! Independent of the characterizer (src/charz): own decks and own ngspice
//! wrapper (flow::ngspice). The figures of both are measured again by the
//! independent bench (src/indep), which shares no code with either.

pub mod chain;
pub mod check;
pub mod report;
pub mod stimulus;
pub mod verilog;

use anyhow::{bail, Result};
use std::path::PathBuf;

pub const CELL: &str = "rs_ecrl_buf_1";

/// The swing figure's id in UNMET.md.
pub fn swing_id(cell: &str) -> String {
    format!("ecrl-swing-end-of-hold/{cell}")
}

/// The swing figure of chain runs: at each point, the margin of the worse
/// rail against its limit (V; >= 0 is met).
pub fn swing_figure(cell: &str, runs: &[chain::ChainResult], swing: &crate::spec::SwingSpec) -> crate::unmet::Figure {
    let mut f = crate::unmet::Figure::new(swing_id(cell), crate::unmet::Better::Higher, "V");
    for r in runs {
        let a = r.params.timing.amplitude_v;
        let (hi, lo) = r.hold_worst();
        let margin = (hi - swing.ecrl_high_min_frac * a).min(swing.ecrl_low_max_frac * a - lo);
        f.push(format!("{}_{}", r.params.models.corner, crate::paths::temp_tag(r.params.temp_c)), margin, 0.0);
    }
    f
}

/// One corner/temperature point.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub temp_c: i32,
}

/// The CI points of the spec: [corners].ci x [corners].temperatures_c.
pub fn ci_points(spec: &crate::spec::Spec) -> Vec<Point> {
    let mut v = Vec::new();
    for c in &spec.corners.ci {
        for t in &spec.corners.temperatures_c {
            v.push(Point { corner: c.clone(), temp_c: *t });
        }
    }
    v
}

/// The chain's parameters at a point, on `netlist` (default: the extracted
/// netlist with parasitics of that corner, build/pex/<corner>/<cell>.spice).
pub fn chain_params(cell: &str, p: &Point, netlist: Option<PathBuf>) -> Result<chain::ChainParams> {
    let spec = crate::spec::Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let netlist = netlist.unwrap_or_else(|| crate::paths::pex_spice(&p.corner, cell));
    if !netlist.is_file() {
        bail!(
            "{}: no netlist for the chain (the extracted netlist is made by `make pex` / `rotary signoff pex`)",
            netlist.display()
        );
    }
    Ok(chain::ChainParams {
        cell: cell.to_string(),
        netlist,
        models: crate::flow::ngspice::Models::of_kit(&kit, &p.corner)?,
        temp_c: p.temp_c,
        bits: stimulus::read_bits(&stimulus::bits_file())?,
        timing: stimulus::Timing::of_spec(&spec),
        vpb_v: spec.power_clock.well_bias_v,
        max_step_s: 20e-12,
    })
}

/// Runs the chain at every point, two ngspice at a time, in run folders
/// build/runs/bench/<tag>_<corner>_<temp>; prints a progress line per run.
pub fn run_points(cell: &str, points: &[Point], netlist: Option<PathBuf>, tag: &str) -> Result<Vec<chain::ChainResult>> {
    let params: Vec<chain::ChainParams> =
        points.iter().map(|p| chain_params(cell, p, netlist.clone())).collect::<Result<_>>()?;
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: std::sync::Mutex<Vec<Option<Result<chain::ChainResult>>>> =
        std::sync::Mutex::new((0..points.len()).map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..2 {
            s.spawn(|| loop {
                let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                if i >= points.len() {
                    break;
                }
                let p = &points[i];
                let t = crate::paths::temp_tag(p.temp_c);
                println!("sim: {tag} {} {}C ({} of {})", p.corner, p.temp_c, i + 1, points.len());
                let r = crate::paths::run_dir("bench", &format!("{tag}_{}_{t}", p.corner))
                    .map_err(anyhow::Error::from)
                    .and_then(|d| chain::run(&params[i], &d));
                results.lock().unwrap()[i] = Some(r);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|r| r.unwrap()).collect()
}

/// One drawing or extraction at a time in this process: two tests asking for
/// the same missing file must not both write it.
static BUILDING: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn building() -> std::sync::MutexGuard<'static, ()> {
    BUILDING.lock().unwrap_or_else(|e| e.into_inner())
}

/// The cell's GDS, drawn from source (`rotary build cells`) when missing.
pub fn ensure_gds(cell: &str) -> Result<PathBuf> {
    let _b = building();
    let gds = crate::paths::gds(cell);
    if !gds.is_file() {
        println!("sim: drawing the library for {}", gds.display());
        crate::cli::main(&["build".to_string(), "cells".to_string()])?;
    }
    if !gds.is_file() {
        bail!("{}: missing after `rotary build cells`", gds.display());
    }
    Ok(gds)
}

/// A planted fault's GDS, build/damage/<kind>/<structure>.gds (`rotary build damage`).
pub fn ensure_damage(kind: &str, structure: &str) -> Result<PathBuf> {
    let _b = building();
    let gds = crate::paths::build().join("damage").join(kind).join(format!("{structure}.gds"));
    if !gds.is_file() {
        println!("sim: writing the planted faults for {}", gds.display());
        crate::cli::main(&["build".to_string(), "damage".to_string()])?;
    }
    if !gds.is_file() {
        bail!("{}: missing after `rotary build damage`", gds.display());
    }
    Ok(gds)
}

/// The extracted netlist with parasitics of `cell` at `corner`
/// (build/pex/<corner>/<cell>.spice), extracted again when missing or older
/// than the cell's GDS (and the GDS drawn first when missing).
pub fn ensure_pex(cell: &str, corner: &str) -> Result<PathBuf> {
    let pex = crate::paths::pex_spice(corner, cell);
    let gds = ensure_gds(cell)?;
    let _b = building();
    let age = |p: &std::path::Path| std::fs::metadata(p).and_then(|m| m.modified()).ok();
    if let (Some(p), Some(g)) = (age(&pex), age(&gds)) {
        if p >= g {
            return Ok(pex);
        }
    }
    println!("sim: extracting {} at {corner}", cell);
    let kit = crate::kit::Kit::from_env()?;
    crate::flow::ngspice::heavy(|| crate::flow::magic::pex(&kit, cell, corner, None))
}

/// Extracts `top` of any GDS (e.g. a damaged copy) with the RC style of
/// `corner` into `dir`/<top>.spice, with the cell's seven pins in order.
pub fn extract_into(gds: &std::path::Path, top: &str, corner: &str, dir: &std::path::Path) -> Result<PathBuf> {
    let spec = crate::spec::Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let pins: Vec<String> = chain::PINS.iter().map(|p| p.to_string()).collect();
    let out = dir.join(format!("{top}.spice"));
    let run = dir.join("extract");
    std::fs::create_dir_all(&run)?;
    crate::flow::ngspice::heavy(|| crate::flow::magic::extract_pex(&kit, gds, top, spec.rc_style(corner)?, &pins, &run, &out))?;
    Ok(out)
}
