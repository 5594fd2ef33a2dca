//! `rotary lib ...`: characterization and Liberty files.
//!
//!   rotary lib characterize --corner tt --temp 27 [--netlist path] [--out path] [--kit sky130A]
//!   rotary lib all [--corners tt,ss] [--netlist-dir dir] [--jobs 2]
//!   rotary lib verilog [--liberty path] [--model path]
//!       the Verilog model's specparams (delays, setup and hold) from the Liberty
//!       file (default liberty/rotary_slice_sky130__tt_027C.lib, verilog/rs_ecrl_buf_1.v)
//!
//! The default netlist of a corner is build/pex/<corner>/rs_ecrl_buf_1.spice;
//! the default output is liberty/rotary_slice_sky130__<corner>_<temp>.lib.
//! `--netlist-dir` takes <dir>/<corner>/rs_ecrl_buf_1.spice, or one file for
//! every corner when it names a file.

use crate::charz::{self, Point};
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
    /// The Liberty file (default: liberty/rotary_slice_sky130__tt_027C.lib).
    #[arg(long, value_name = "FILE")]
    pub liberty: Option<PathBuf>,
    /// The model to rewrite (default: verilog/rs_ecrl_buf_1.v).
    #[arg(long, value_name = "FILE")]
    pub model: Option<PathBuf>,
}

#[derive(Debug, Args)]
pub struct CharacterizeArgs {
    /// Process corner (tt, ss, ff, sf, fs).
    #[arg(long)]
    pub corner: String,
    /// Temperature in whole degrees C.
    #[arg(long, allow_negative_numbers = true)]
    pub temp: i32,
    /// The cell netlist (default: build/pex/<corner>/rs_ecrl_buf_1.spice).
    #[arg(long, value_name = "FILE")]
    pub netlist: Option<PathBuf>,
    /// The Liberty file to write.
    #[arg(long, value_name = "FILE")]
    pub out: Option<PathBuf>,
}

#[derive(Debug, Args)]
pub struct AllArgs {
    /// Corners, comma-separated (default: the spec's CI corners).
    #[arg(long, value_name = "C1,C2")]
    pub corners: Option<String>,
    /// <dir>/<corner>/rs_ecrl_buf_1.spice for each corner, or one file for every corner.
    #[arg(long, value_name = "DIR|FILE")]
    pub netlist_dir: Option<PathBuf>,
    /// Where the Liberty files go (default: liberty/).
    #[arg(long, value_name = "DIR")]
    pub out_dir: Option<PathBuf>,
    /// ngspice runs at a time (1 or 2).
    #[arg(long, default_value_t = 2)]
    pub jobs: usize,
}

pub fn run(cmd: Cmd) -> Result<()> {
    match cmd {
        Cmd::Characterize(o) => {
            let corner = &o.corner;
            let temp: i32 = o.temp;
            let p = Point::new(corner, temp)?;
            let netlist = o.netlist.clone().unwrap_or_else(|| charz::default_netlist(&p));
            let out = o.out.clone().unwrap_or_else(|| crate::paths::liberty(&p.corner, p.temp_c));
            println!("lib: {} {}C (1 of 1) on {}", p.corner, p.temp_c, netlist.display());
            charz::characterize_to(&p, &netlist, &out)?;
            println!("lib: wrote {}", out.display());
            Ok(())
        }
        Cmd::All(o) => {
            let spec = crate::spec::Spec::load()?;
            let mut points = spec.ci_points();
            if let Some(cs) = &o.corners {
                let want: Vec<&str> = cs.split(',').collect();
                points = Vec::new();
                for c in &want {
                    for t in &spec.corners.temperatures_c {
                        points.push(Point::new(c, *t)?);
                    }
                }
            }
            let jobs: usize = o.jobs.clamp(1, 2);
            let netlist_of = |p: &Point| -> PathBuf {
                match o.netlist_dir.clone() {
                    Some(d) if d.is_file() => d,
                    Some(d) => d.join(&p.corner).join(format!("{}.spice", charz::CELL)),
                    None => charz::default_netlist(p),
                }
            };
            let out_of = |p: &Point| -> PathBuf {
                match &o.out_dir {
                    Some(d) => d.join(crate::paths::liberty(&p.corner, p.temp_c).file_name().unwrap()),
                    None => crate::paths::liberty(&p.corner, p.temp_c),
                }
            };
            let jobs_list: Vec<(Point, PathBuf, PathBuf)> = points.iter().map(|p| (p.clone(), netlist_of(p), out_of(p))).collect();
            run_points(&jobs_list, jobs)
        }
        Cmd::Verilog(o) => {
            let liberty = o.liberty.clone().unwrap_or_else(|| crate::paths::liberty("tt", 27));
            let model = o.model.clone().unwrap_or_else(|| crate::paths::verilog(charz::CELL));
            let changes = charz::vcheck::rewrite_file(&model, &liberty, charz::CELL, charz::VERILOG_LOAD_FF)?;
            for c in &changes {
                println!("lib verilog: {c}");
            }
            println!("lib verilog: {} numbers changed in {} (from {})", changes.len(), model.display(), liberty.display());
            Ok(())
        }
    }
}

/// Runs the points, at most `jobs` ngspice processes at a time, printing progress.
pub fn run_points(points: &[(Point, PathBuf, PathBuf)], jobs: usize) -> Result<()> {
    let total = points.len();
    // extractions first, one at a time: two points of a corner share one netlist
    for (p, net, _) in points {
        if *net == charz::default_netlist(p) {
            charz::ensure_extracted(p)?;
        }
    }
    let next = std::sync::Mutex::new(0usize);
    let errors = std::sync::Mutex::new(Vec::<String>::new());
    std::thread::scope(|s| {
        for _ in 0..jobs.max(1) {
            s.spawn(|| loop {
                let i = {
                    let mut n = next.lock().unwrap();
                    let i = *n;
                    *n += 1;
                    i
                };
                let Some((p, net, out)) = points.get(i) else { break };
                println!("lib: {} {}C ({} of {total})", p.corner, p.temp_c, i + 1);
                if let Err(e) = charz::characterize_to(p, net, out) {
                    errors.lock().unwrap().push(format!("{} {}C: {e:#}", p.corner, p.temp_c));
                } else {
                    println!("lib: wrote {}", out.display());
                }
            });
        }
    });
    let errors = errors.into_inner().unwrap();
    if !errors.is_empty() {
        bail!("{} of {total} points failed:\n{}", errors.len(), errors.join("\n"));
    }
    Ok(())
}
