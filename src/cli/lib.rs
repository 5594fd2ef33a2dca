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
use anyhow::{anyhow, bail, Context, Result};
use std::path::PathBuf;

pub fn run(args: &[String]) -> Result<()> {
    let Some(sub) = args.first() else {
        bail!("usage: rotary lib <characterize|all|verilog> ...");
    };
    let o = super::options(&args[1..])?;
    match sub.as_str() {
        "characterize" => {
            let corner = o.get("corner").ok_or_else(|| anyhow!("rotary lib characterize needs --corner"))?;
            let temp: i32 = o
                .get("temp")
                .ok_or_else(|| anyhow!("rotary lib characterize needs --temp"))?
                .parse()
                .context("--temp must be a whole number of degrees C")?;
            let p = Point::new(corner, temp)?;
            let netlist = o.get("netlist").map(PathBuf::from).unwrap_or_else(|| charz::default_netlist(&p));
            let out = o.get("out").map(PathBuf::from).unwrap_or_else(|| crate::paths::liberty(&p.corner, p.temp_c));
            println!("lib: {} {}C (1 of 1) on {}", p.corner, p.temp_c, netlist.display());
            charz::characterize_to(&p, &netlist, &out)?;
            println!("lib: wrote {}", out.display());
            Ok(())
        }
        "all" => {
            let spec = crate::spec::Spec::load()?;
            let mut points = charz::ci_points(&spec);
            if let Some(cs) = o.get("corners") {
                let want: Vec<&str> = cs.split(',').collect();
                points = Vec::new();
                for c in &want {
                    for t in &spec.corners.temperatures_c {
                        points.push(Point::new(c, *t)?);
                    }
                }
            }
            let jobs: usize = o.get("jobs").map(|j| j.parse()).transpose().context("--jobs")?.unwrap_or(2).clamp(1, 2);
            let netlist_of = |p: &Point| -> PathBuf {
                match o.get("netlist-dir").map(PathBuf::from) {
                    Some(d) if d.is_file() => d,
                    Some(d) => d.join(&p.corner).join(format!("{}.spice", charz::CELL)),
                    None => charz::default_netlist(p),
                }
            };
            let out_of = |p: &Point| -> PathBuf {
                match o.get("out-dir") {
                    Some(d) => PathBuf::from(d).join(crate::paths::liberty(&p.corner, p.temp_c).file_name().unwrap()),
                    None => crate::paths::liberty(&p.corner, p.temp_c),
                }
            };
            let jobs_list: Vec<(Point, PathBuf, PathBuf)> = points.iter().map(|p| (p.clone(), netlist_of(p), out_of(p))).collect();
            run_points(&jobs_list, jobs)
        }
        "verilog" => {
            let liberty = o.get("liberty").map(PathBuf::from).unwrap_or_else(|| crate::paths::liberty("tt", 27));
            let model = o.get("model").map(PathBuf::from).unwrap_or_else(|| crate::paths::verilog(charz::CELL));
            let changes = charz::vcheck::rewrite_file(&model, &liberty, charz::CELL, charz::VERILOG_LOAD_FF)?;
            for c in &changes {
                println!("lib verilog: {c}");
            }
            println!("lib verilog: {} numbers changed in {} (from {})", changes.len(), model.display(), liberty.display());
            Ok(())
        }
        other => bail!("rotary lib: unknown sub-command '{other}' (characterize, all, verilog)"),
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
