//! `rotary signoff ...`: the sign-off checks on any GDS a user hands in.
//!
//!   drc  --gds F --top T [--tool magic|klayout|both]   Magic full DRC and KLayout DRC
//!   lvs  --gds F --top T --sch S                        Magic extraction + netgen LVS
//!   pex  --cell C --corner c [--gds F]                  build/pex/<c>/<C>.spice
//!   lef  [--lef L] [--gds G,G2,...]                     the three LEF checks
//!   xor  --gds G[,G2,...]                               no cell equal to a kit cell
//!   cell [--cell C]                                     all of the above on C and its test structures
//!
//! Each prints a verdict line ("PASS ..." / "FAIL ...") and fails (exit 1) on
//! any miss or bad input.
use crate::flow::{klayout, magic, netgen, openroad};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use clap::{Subcommand, ValueEnum};
use std::path::{Path, PathBuf};

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// Magic (full style) and KLayout DRC (the kit's deck) of one cell of a GDS.
    /// A lone cell shows the tap rules nwell.4, LU.2 and LU.3 in Magic by design.
    Drc {
        /// The GDS file (any path).
        #[arg(long, value_name = "FILE.gds")]
        gds: PathBuf,
        /// The cell of the GDS to check.
        #[arg(long, value_name = "CELL")]
        top: String,
        /// Which DRC tool(s).
        #[arg(long, value_enum, default_value_t = Tool::Both)]
        tool: Tool,
    },
    /// Magic extraction of one cell of a GDS and netgen LVS against a schematic.
    Lvs {
        /// The GDS file (any path).
        #[arg(long, value_name = "FILE.gds")]
        gds: PathBuf,
        /// The cell of the GDS to compare.
        #[arg(long, value_name = "CELL")]
        top: String,
        /// The schematic (.subckt CELL, or its only .subckt).
        #[arg(long, value_name = "FILE.spice")]
        sch: PathBuf,
    },
    /// Extraction with parasitic C at a corner's RC style: build/pex/<corner>/<cell>.spice.
    Pex {
        /// The cell to extract.
        #[arg(long, value_name = "CELL")]
        cell: String,
        /// tt, ss, ff, sf or fs.
        #[arg(long)]
        corner: String,
        /// The GDS (default: build/gds/<cell>.gds).
        #[arg(long, value_name = "FILE.gds")]
        gds: Option<PathBuf>,
    },
    /// The LEF checks: equal to the regenerated one, pins on labelled shapes, OpenROAD reads it.
    Lef {
        /// The LEF (default: lef/rotary_slice_sky130.lef).
        #[arg(long, value_name = "FILE.lef")]
        lef: Option<PathBuf>,
        /// GDS files to find the pin shapes in, comma-separated (default: build/gds/<macro>.gds).
        #[arg(long, value_name = "A.gds,B.gds")]
        gds: Option<String>,
        /// Compare with a freshly generated LEF (yes) or skip that check (no).
        #[arg(long, value_name = "yes|no", default_value = "yes", value_parser = ["yes", "no"])]
        regenerate: String,
    },
    /// No cell of the GDS files equals a sky130_fd_sc_hd cell.
    Xor {
        /// GDS files, comma-separated.
        #[arg(long, value_name = "A.gds,B.gds")]
        gds: String,
    },
    /// Every check above on build/gds/<cell>*.gds (the cell and its test structures).
    Cell {
        /// The library cell.
        #[arg(long, value_name = "CELL", default_value = "rs_ecrl_buf_1")]
        cell: String,
    },
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, ValueEnum)]
pub enum Tool {
    Magic,
    Klayout,
    Both,
}

impl Tool {
    fn name(self) -> &'static str {
        match self {
            Tool::Magic => "magic",
            Tool::Klayout => "klayout",
            Tool::Both => "both",
        }
    }
}

pub fn run(cmd: Cmd) -> Result<()> {
    let kit = Kit::from_env()?;
    match cmd {
        Cmd::Drc { gds, top, tool } => drc(&kit, &gds, &top, tool.name()),
        Cmd::Lvs { gds, top, sch } => lvs(&kit, &gds, &top, &sch),
        Cmd::Pex { cell, corner, gds } => {
            println!("signoff pex: {cell} at corner {corner}");
            let out = magic::pex(&kit, &cell, &corner, gds.as_deref())?;
            println!("PASS pex: wrote {}", out.display());
            Ok(())
        }
        Cmd::Lef { lef: l, gds, regenerate } => lef(&kit, l, gds.as_ref(), regenerate != "no"),
        Cmd::Xor { gds } => xor(&kit, &gds),
        Cmd::Cell { cell: c } => cell(&kit, &c),
    }
}

fn run_name(top: &str) -> String {
    // One run folder per check and cell; the process id keeps two users apart.
    format!("{top}-{}", std::process::id())
}

/// Both DRC tools on one cell; fails unless both report zero items.
pub fn drc(kit: &Kit, gds: &Path, top: &str, tool: &str) -> Result<()> {
    let gds = magic::absolute(gds)?;
    magic::check_gds_top(&gds, top)?;
    let mut failed = Vec::new();
    let tools: Vec<&str> = match tool {
        "both" => vec!["magic", "klayout"],
        "magic" | "klayout" => vec![tool],
        other => bail!("--tool must be magic, klayout or both, not '{other}'"),
    };
    for (i, t) in tools.iter().enumerate() {
        println!("signoff drc: [{}/{}] {t} on {top} of {}", i + 1, tools.len(), gds.display());
        let run = crate::paths::run_dir(&format!("drc-{t}"), &run_name(top))?;
        let r = if *t == "magic" { magic::drc(kit, &gds, top, &run)? } else { klayout::drc(kit, &gds, top, &run)? };
        print!("{}", r.summary());
        println!("  evidence: {}", r.evidence.display());
        if !r.is_clean() {
            failed.push(format!("{t}: {} error(s)", r.total()));
        }
    }
    if failed.is_empty() {
        println!("PASS drc: {top} of {} is clean in {}", gds.display(), tools.join(" and "));
        Ok(())
    } else {
        println!("FAIL drc: {top} of {}: {}", gds.display(), failed.join("; "));
        bail!("DRC failed for {top} of {}: {}", gds.display(), failed.join("; "))
    }
}

/// LVS of one GDS cell against a schematic; fails unless a unique match.
pub fn lvs(kit: &Kit, gds: &Path, top: &str, sch: &Path) -> Result<()> {
    if !sch.is_file() {
        bail!("{}: schematic file not found", sch.display());
    }
    let run = crate::paths::run_dir("lvs", &run_name(top))?;
    println!("signoff lvs: extracting {top} of {} and comparing with {}", gds.display(), sch.display());
    let r = netgen::lvs_gds(kit, gds, top, sch, &run)?;
    print!("{}", r.summary());
    if r.is_match() {
        if r.report.not_compared {
            println!("PASS lvs: {top} matches {} by nets and pins (no devices)", r.report.schematic_cell);
        } else {
            println!("PASS lvs: {top} matches {} uniquely", r.report.schematic_cell);
        }
        Ok(())
    } else {
        println!("FAIL lvs: {top} does not match {} (report {})", r.report.schematic_cell, r.report.report.display());
        bail!("LVS failed for {top} of {}", gds.display())
    }
}

/// The three LEF checks. With --regenerate (default), (a) regenerates the LEF
/// with `rotary build lef --out <run>/regenerated.lef` and compares bytes.
pub fn lef(kit: &Kit, lef: Option<PathBuf>, gds: Option<&String>, regenerate: bool) -> Result<()> {
    let lef = lef.unwrap_or_else(crate::paths::lef);
    let run = crate::paths::run_dir("lef", &run_name("lef"))?;
    let mut failed = Vec::new();
    if regenerate {
        println!("signoff lef: [1/3] committed LEF equals the regenerated one");
        let regen = run.join("regenerated.lef");
        let args: Vec<String> = ["build", "lef", "--out"].iter().map(|s| s.to_string()).chain([regen.display().to_string()]).collect();
        match super::main(&args).and_then(|_| openroad::compare_lef_files(&lef, &regen)) {
            Ok(()) => println!("  equal"),
            Err(e) => {
                println!("  {e:#}");
                failed.push("committed LEF differs from the regenerated one".to_string());
            }
        }
    }
    println!("signoff lef: [2/3] every pin rectangle on a labelled GDS shape");
    let gds_files: Vec<PathBuf> = match gds {
        Some(list) => list.split(',').map(PathBuf::from).collect(),
        None => {
            let text = std::fs::read_to_string(&lef).with_context(|| format!("{}: cannot read the LEF", lef.display()))?;
            openroad::parse_lef(&text)?.iter().map(|m| crate::paths::gds(&m.name)).collect()
        }
    };
    let pins = openroad::check_lef_pins(&lef, &gds_files)?;
    println!("  {} pin rectangle(s) checked", pins.findings.len());
    for p in pins.problems() {
        println!("  OFF SHAPE: {p}");
    }
    if !pins.all_on_shape() {
        failed.push("pin rectangle(s) off their shapes".into());
    }
    println!("signoff lef: [3/3] OpenROAD reads the kit's tech LEF, then ours");
    let rd = openroad::read_lef(kit, &lef, &run)?;
    for l in rd.errors.iter().chain(rd.warnings.iter()) {
        println!("  {l}");
    }
    println!("  cells created: {:?}, log {}", rd.cells_created, rd.log.display());
    if !rd.clean() {
        failed.push("OpenROAD did not read the LEF cleanly".into());
    }
    if failed.is_empty() {
        println!("PASS lef: {}", lef.display());
        Ok(())
    } else {
        println!("FAIL lef: {}: {}", lef.display(), failed.join("; "));
        bail!("LEF checks failed: {}", failed.join("; "))
    }
}

/// XOR of our cells against the kit's standard cells: fails if any is equal.
pub fn xor(kit: &Kit, gds_list: &str) -> Result<()> {
    let files: Vec<PathBuf> = gds_list.split(',').map(PathBuf::from).collect();
    let run = crate::paths::run_dir("xor", &run_name("xor"))?;
    println!("signoff xor: {} GDS file(s) against {}", files.len(), kit.sc_hd_gds().display());
    let r = klayout::xor_against_kit(kit, &files, None, &run)?;
    print!("{}", r.summary());
    let eq = r.equal_pairs();
    if eq.is_empty() {
        println!("PASS xor: none of {} cell(s) equals a kit cell", r.ours.len());
        Ok(())
    } else {
        println!("FAIL xor: equal to kit cells: {eq:?}");
        bail!("XOR found cells equal to kit cells: {eq:?}")
    }
}

/// Every sign-off check on one library cell and its test structures
/// (<cell>_taps, <cell>_array) in build/gds, with progress; fails on any miss.
pub fn cell(kit: &Kit, cell: &str) -> Result<()> {
    let taps = format!("{cell}_taps");
    let array = format!("{cell}_array");
    let sch = crate::paths::schematic(cell);
    let gds = |c: &str| crate::paths::gds(c);
    type Step<'a> = (String, Box<dyn Fn() -> Result<()> + 'a>);
    let canary = || -> Result<()> {
        let run = crate::paths::run_dir("drc-magic", &run_name(&format!("{cell}-canary")))?;
        let r = magic::drc(kit, &gds(cell), cell, &run)?;
        let missing: Vec<&str> = ["nwell.4", "LU.2", "LU.3"].into_iter().filter(|x| !r.has_rule(x)).collect();
        print!("{}", r.summary());
        if missing.is_empty() {
            Ok(())
        } else {
            bail!("the lone cell does not show {missing:?}: Magic's full style did not run")
        }
    };
    let steps: Vec<Step> = vec![
        (format!("Magic full-style canary on {cell}"), Box::new(canary)),
        (format!("DRC of {taps}"), Box::new(|| drc(kit, &gds(&taps), &taps, "both"))),
        (format!("DRC of {array}"), Box::new(|| drc(kit, &gds(&array), &array, "both"))),
        (format!("LVS of {cell}"), Box::new(|| lvs(kit, &gds(cell), cell, &sch))),
        (format!("LVS of {taps}"), Box::new(|| lvs(kit, &gds(&taps), &taps, &sch))),
        (format!("LVS of {array}"), Box::new(|| lvs(kit, &gds(&array), &array, &crate::paths::schematic(&array)))),
        (format!("PEX of {cell} at tt"), Box::new(|| magic::pex(kit, cell, "tt", None).map(|p| println!("  wrote {}", p.display())))),
        (format!("PEX of {cell} at ss"), Box::new(|| magic::pex(kit, cell, "ss", None).map(|p| println!("  wrote {}", p.display())))),
        ("LEF checks".to_string(), Box::new(|| lef(kit, None, None, true))),
        (
            "XOR against the kit".to_string(),
            Box::new(|| {
                let list: Vec<String> = [cell, taps.as_str(), array.as_str()].iter().map(|c| gds(c).display().to_string()).collect();
                xor(kit, &list.join(","))
            }),
        ),
    ];
    let n = steps.len();
    let mut failed = Vec::new();
    for (i, (name, f)) in steps.iter().enumerate() {
        println!("== signoff cell {cell}: [{}/{n}] {name}", i + 1);
        if let Err(e) = f() {
            println!("  FAILED: {e:#}");
            failed.push(name.clone());
        }
    }
    if failed.is_empty() {
        println!("PASS signoff cell {cell}: {n} of {n} checks");
        Ok(())
    } else {
        println!("FAIL signoff cell {cell}: {} of {n} failed: {}", failed.len(), failed.join("; "));
        bail!("sign-off of {cell} failed: {}", failed.join("; "))
    }
}
