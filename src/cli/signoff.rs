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
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: rotary signoff <drc|lvs|pex|lef|xor> [--option value ...]\n  drc --gds <file.gds> --top <cell> [--tool magic|klayout|both]\n  lvs --gds <file.gds> --top <cell> --sch <schematic.spice>\n  pex --cell <cell> --corner <tt|ss|ff|sf|fs> [--gds <file.gds>]\n  lef [--lef <file.lef>] [--gds <a.gds,b.gds>] [--regenerate yes|no]\n  xor --gds <a.gds,b.gds,...>\n  cell [--cell <cell>]   (every check on build/gds/<cell>*.gds)";

pub fn run(args: &[String]) -> Result<()> {
    let Some(cmd) = args.first() else { bail!("{USAGE}") };
    let o = super::options(&args[1..])?;
    let kit = Kit::from_env()?;
    let need = |k: &str| -> Result<String> {
        o.get(k).cloned().with_context(|| format!("rotary signoff {cmd}: --{k} is required\n{USAGE}"))
    };
    match cmd.as_str() {
        "drc" => drc(&kit, Path::new(&need("gds")?), &need("top")?, o.get("tool").map(|s| s.as_str()).unwrap_or("both")),
        "lvs" => lvs(&kit, Path::new(&need("gds")?), &need("top")?, Path::new(&need("sch")?)),
        "pex" => {
            let cell = need("cell")?;
            let corner = need("corner")?;
            let gds = o.get("gds").map(PathBuf::from);
            println!("signoff pex: {cell} at corner {corner}");
            let out = magic::pex(&kit, &cell, &corner, gds.as_deref())?;
            println!("PASS pex: wrote {}", out.display());
            Ok(())
        }
        "lef" => lef(&kit, o.get("lef").map(PathBuf::from), o.get("gds"), o.get("regenerate").map(|s| s != "no").unwrap_or(true)),
        "xor" => xor(&kit, &need("gds")?),
        "cell" => cell(&kit, o.get("cell").map(|s| s.as_str()).unwrap_or("rs_ecrl_buf_1")),
        other => bail!("rotary signoff: unknown check '{other}'\n{USAGE}"),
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
