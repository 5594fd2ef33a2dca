//! `rotary lib ...`: characterization and Liberty files.
//!
//!   rotary lib characterize [--cell C] --corner tt --temp 27 [--netlist path] [--out path] [--kit sky130A]
//!   rotary lib all [--cell C] [--corners tt,ss] [--netlist-dir dir] [--out-dir dir] [--jobs 2]
//!   rotary lib verilog [--cell C] [--liberty path] [--model path]
//!       the Verilog model's specparams (delays, setup and hold) from the Liberty
//!       file (default liberty/rotary_slice_sky130__tt_027C.lib, verilog/<cell>.v)
//!
//! Without --cell each command acts on every released cell (charz::released:
//! the characterizer applies to it, charz::applies, and it has its Verilog
//! model); a cell named with --cell that the characterizer does not apply to is
//! refused with the reason before anything is written. A cell that is not
//! released is characterized into a file named with --out (--out-dir) only,
//! never into the library's files, and has no model to rewrite. The tap has no
//! timing: its Liberty entry (area and pg_pins) is written with every Liberty
//! file.
//!
//! The default netlist of a cell at a corner is build/pex/<corner>/<cell>.spice;
//! the default output is liberty/rotary_slice_sky130__<corner>_<temp>.lib, where
//! a run of some cells keeps the entries of the others.
//! `--netlist-dir` takes <dir>/<corner>/<cell>.spice, or one file for every
//! corner and cell when it names a file.

use crate::charz::{self, CellPins, Point, PointJob};
use anyhow::{bail, Result};
use clap::{Args, Subcommand};
use std::path::PathBuf;

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// One point: liberty/rotary_slice_sky130__<corner>_<temp>.lib (or --out).
    Characterize(CharacterizeArgs),
    /// Every point of the corners given (default: the CI corners) at every
    /// temperature of the spec, at most two ngspice runs at a time.
    All(AllArgs),
    /// Rewrites the Verilog model's numbers (specify delays and $setuphold
    /// limits, its specparams) from a Liberty file, and checks the result.
    Verilog(VerilogArgs),
}

#[derive(Debug, Args)]
pub struct VerilogArgs {
    /// The cell whose model to rewrite (default: every cell the characterizer applies to).
    #[arg(long, value_name = "CELL")]
    pub cell: Option<String>,
    /// The Liberty file (default: liberty/rotary_slice_sky130__tt_027C.lib).
    #[arg(long, value_name = "FILE")]
    pub liberty: Option<PathBuf>,
    /// The model to rewrite (default: verilog/<cell>.v; with --cell only).
    #[arg(long, value_name = "FILE")]
    pub model: Option<PathBuf>,
}

#[derive(Debug, Args)]
pub struct CharacterizeArgs {
    /// The cell to characterize (default: every cell the characterizer applies to).
    #[arg(long, value_name = "CELL")]
    pub cell: Option<String>,
    /// Process corner (tt, ss, ff, sf, fs).
    #[arg(long)]
    pub corner: String,
    /// Temperature in whole degrees C.
    #[arg(long, allow_negative_numbers = true)]
    pub temp: i32,
    /// The netlist, holding each cell's .subckt (default: build/pex/<corner>/<cell>.spice).
    #[arg(long, value_name = "FILE")]
    pub netlist: Option<PathBuf>,
    /// The Liberty file to write.
    #[arg(long, value_name = "FILE")]
    pub out: Option<PathBuf>,
}

#[derive(Debug, Args)]
pub struct AllArgs {
    /// The cell to characterize (default: every cell the characterizer applies to).
    #[arg(long, value_name = "CELL")]
    pub cell: Option<String>,
    /// Corners, comma-separated (default: the spec's CI corners).
    #[arg(long, value_name = "C1,C2")]
    pub corners: Option<String>,
    /// <dir>/<corner>/<cell>.spice for each corner and cell, or one file for every one.
    #[arg(long, value_name = "DIR|FILE")]
    pub netlist_dir: Option<PathBuf>,
    /// Where the Liberty files go (default: liberty/).
    #[arg(long, value_name = "DIR")]
    pub out_dir: Option<PathBuf>,
    /// ngspice runs at a time (1 or 2).
    #[arg(long, default_value_t = 2)]
    pub jobs: usize,
}

/// The pins of the cells a command acts on (`charz::select`), checked before
/// anything is written.
fn cells(spec: &crate::spec::Spec, name: Option<&str>, what: &str) -> Result<Vec<CellPins>> {
    charz::select(spec, name, what)?.into_iter().map(|e| CellPins::of(e, &spec.library)).collect()
}

/// A cell that is not released goes into a file the user names, never into
/// the library's Liberty files (`given`: --out or --out-dir was given).
fn not_into_the_library(spec: &crate::spec::Spec, cells: &[CellPins], given: bool, flag: &str) -> Result<()> {
    for c in cells {
        if !given && !spec.cell(&c.cell).map(charz::released).unwrap_or(false) {
            bail!(
                "{}: not released (no Verilog model, verilog/{}.v): its characterization goes into a file named with {flag}, not into the library's Liberty files",
                c.cell,
                c.cell
            );
        }
    }
    Ok(())
}

pub fn run(cmd: Cmd) -> Result<()> {
    let spec = crate::spec::Spec::load()?;
    match cmd {
        Cmd::Characterize(o) => {
            let cells = cells(&spec, o.cell.as_deref(), "characterization")?;
            not_into_the_library(&spec, &cells, o.out.is_some(), "--out")?;
            let p = Point::new(&o.corner, o.temp)?;
            let out = o.out.clone().unwrap_or_else(|| crate::paths::liberty(&p.corner, p.temp_c));
            let with_netlists = cells
                .into_iter()
                .map(|c| {
                    let net = o.netlist.clone().unwrap_or_else(|| charz::default_netlist(&c.cell, &p));
                    (c, net)
                })
                .collect();
            charz::run_points(&[PointJob { point: p, cells: with_netlists, out }], 2)
        }
        Cmd::All(o) => {
            let cells = cells(&spec, o.cell.as_deref(), "characterization")?;
            not_into_the_library(&spec, &cells, o.out_dir.is_some(), "--out-dir")?;
            let mut points = spec.ci_points();
            if let Some(cs) = &o.corners {
                points = Vec::new();
                for c in cs.split(',') {
                    for t in &spec.corners.temperatures_c {
                        points.push(Point::new(c, *t)?);
                    }
                }
            }
            let netlist_of = |c: &CellPins, p: &Point| -> PathBuf {
                match o.netlist_dir.clone() {
                    Some(d) if d.is_file() => d,
                    Some(d) => d.join(&p.corner).join(format!("{}.spice", c.cell)),
                    None => charz::default_netlist(&c.cell, p),
                }
            };
            let out_of = |p: &Point| -> PathBuf {
                let committed = crate::paths::liberty(&p.corner, p.temp_c);
                match &o.out_dir {
                    Some(d) => d.join(committed.file_name().expect("a Liberty file name")),
                    None => committed,
                }
            };
            let jobs: Vec<PointJob> = points
                .iter()
                .map(|p| PointJob { point: p.clone(), cells: cells.iter().map(|c| (c.clone(), netlist_of(c, p))).collect(), out: out_of(p) })
                .collect();
            charz::run_points(&jobs, o.jobs.clamp(1, 2))
        }
        Cmd::Verilog(o) => {
            let cells = cells(&spec, o.cell.as_deref(), "rewriting the Verilog model's numbers")?;
            if o.model.is_some() && o.cell.is_none() {
                bail!("--model names one cell's model: give the cell with --cell too");
            }
            for c in &cells {
                if o.model.is_none() && !spec.cell(&c.cell).map(charz::released).unwrap_or(false) {
                    bail!("{}: rewriting the Verilog model's numbers does not apply to it: it has no Verilog model (verilog/{}.v)", c.cell, c.cell);
                }
            }
            let liberty = o.liberty.clone().unwrap_or_else(|| crate::paths::liberty("tt", 27));
            let mut failed = Vec::new();
            for c in &cells {
                let model = o.model.clone().unwrap_or_else(|| crate::paths::verilog(&c.cell));
                match charz::vcheck::rewrite_file(&model, &liberty, c, charz::VERILOG_LOAD_FF) {
                    Ok(changes) => {
                        for ch in &changes {
                            println!("lib verilog: {}: {ch}", c.cell);
                        }
                        println!("lib verilog: {} numbers changed in {} (from {})", changes.len(), model.display(), liberty.display());
                    }
                    Err(e) => {
                        println!("lib verilog: {}: FAILED: {e:#}", c.cell);
                        failed.push(format!("{}: {e:#}", c.cell));
                    }
                }
            }
            if !failed.is_empty() {
                bail!("{} of {} Verilog models not rewritten:\n{}", failed.len(), cells.len(), failed.join("\n"));
            }
            Ok(())
        }
    }
}
