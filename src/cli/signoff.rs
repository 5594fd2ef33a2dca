//! `rotary signoff ...`: the sign-off checks on any GDS a user hands in.
//!
//!   drc  --gds F --top T [--tool magic|klayout|both]   Magic full DRC and KLayout DRC
//!   lvs  --gds F --top T --sch S                        Magic extraction + netgen LVS
//!   pex  [--cell C] --corner c [--gds F]                build/pex/<c>/<C>.spice
//!   lef  [--lef L] [--gds G,G2,...]                     the three LEF checks
//!   xor  --gds G[,G2,...]                               no cell equal to a kit cell
//!   cell [--cell C]                                     all of the above on C and its test structures
//!
//! `pex` and `cell` act on every drawn cell without --cell; a name that is
//! not a drawn cell is refused (library::select) before anything runs. The
//! tap gets the checks that apply to a cell without logic (`checks`).
//! Each prints a verdict line ("PASS ..." / "FAIL ...") and fails (exit 1) on
//! any miss or bad input.
use crate::flow::{klayout, magic, netgen, openroad};
use crate::kit::Kit;
use crate::library::Drawing;
use crate::spec::{CellEntry, Spec};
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
        /// The drawn cell to extract (default: every drawn cell).
        #[arg(long, value_name = "CELL")]
        cell: Option<String>,
        /// tt, ss, ff, sf or fs.
        #[arg(long)]
        corner: String,
        /// The GDS (default: build/gds/<cell>.gds; with --cell only).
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
        /// The drawn cell (default: every drawn cell).
        #[arg(long, value_name = "CELL")]
        cell: Option<String>,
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
        Cmd::Pex { cell, corner, gds } => pex(&kit, cell.as_deref(), &corner, gds.as_deref()),
        Cmd::Lef { lef: l, gds, regenerate } => lef(&kit, l, gds.as_ref(), regenerate != "no"),
        Cmd::Xor { gds } => xor(&kit, &gds),
        Cmd::Cell { cell: c } => {
            let spec = Spec::load()?;
            let cells = crate::library::select(&spec, c.as_deref())?;
            cell(&kit, &cells, &spec)
        }
    }
}

/// `signoff pex`: the named drawn cell, or every drawn cell, at `corner`
/// (both checked before anything runs); a cell that fails leaves the
/// others' netlists in place, and the command fails naming it.
pub fn pex(kit: &Kit, name: Option<&str>, corner: &str, gds: Option<&Path>) -> Result<()> {
    let spec = Spec::load()?;
    let cells = crate::library::select(&spec, name)?;
    spec.rc_style(corner)?;
    if gds.is_some() && name.is_none() {
        bail!("--gds is one cell's layout: name the cell with --cell");
    }
    let mut failed = Vec::new();
    for c in &cells {
        println!("signoff pex: {} at corner {corner}", c.name);
        match magic::pex(kit, &c.name, corner, gds) {
            Ok(out) => println!("PASS pex: wrote {}", out.display()),
            Err(e) => {
                println!("FAIL pex: {}: {e:#}", c.name);
                failed.push(format!("{}: {e:#}", c.name));
            }
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        bail!("extraction at {corner} failed for {} of {} cells:\n{}", failed.len(), cells.len(), failed.join("\n"))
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

/// The three LEF checks. With --regenerate (default), (a) draws the library
/// again at its pitch (views::library::lef_text, solver files in the run
/// folder) into <run>/regenerated.lef and compares it with the LEF.
pub fn lef(kit: &Kit, lef: Option<PathBuf>, gds: Option<&String>, regenerate: bool) -> Result<()> {
    let lef = lef.unwrap_or_else(crate::paths::lef);
    let run = crate::paths::run_dir("lef", &run_name("lef"))?;
    let mut failed = Vec::new();
    if regenerate {
        println!("signoff lef: [1/3] committed LEF equals the regenerated one");
        let regen = run.join("regenerated.lef");
        let written = crate::cells::build_library(crate::cells::template::PITCH_TRACKS, crate::place::solve::Backend::Z3, &run.join("place"), false)
            .and_then(|built| crate::views::library::lef_text(&built))
            .and_then(|text| crate::views::lef::write(&regen, &text));
        match written.and_then(|_| openroad::compare_lef_files(&lef, &regen)) {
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

/// One check of `signoff cell`.
#[derive(Debug, Clone, PartialEq)]
pub enum Check {
    /// Magic's full style on a lone logic cell must show the tap rules
    /// nwell.4, LU.2 and LU.3 (it has no taps of its own).
    Canary(String),
    /// Both DRC tools on a top of build/gds.
    Drc(String),
    /// LVS of a top of build/gds against a schematic.
    Lvs { top: String, sch: PathBuf },
    /// Extraction with parasitics of a cell at a corner.
    Pex { cell: String, corner: String },
    /// The three LEF checks on the committed LEF (the whole library).
    Lef,
    /// XOR of the tops of build/gds against the kit's cells.
    Xor(Vec<String>),
}

impl Check {
    pub fn name(&self) -> String {
        match self {
            Check::Canary(c) => format!("Magic full-style canary on {c}"),
            Check::Drc(t) => format!("DRC of {t}"),
            Check::Lvs { top, .. } => format!("LVS of {top}"),
            Check::Pex { cell, corner } => format!("PEX of {cell} at {corner}"),
            Check::Lef => "LEF checks".to_string(),
            Check::Xor(tops) => format!("XOR against the kit ({})", tops.join(", ")),
        }
    }

    pub fn run(&self, kit: &Kit) -> Result<()> {
        let gds = |c: &str| crate::paths::gds(c);
        match self {
            Check::Canary(cell) => {
                let run = crate::paths::run_dir("drc-magic", &run_name(&format!("{cell}-canary")))?;
                let r = magic::drc(kit, &gds(cell), cell, &run)?;
                let missing: Vec<&str> = ["nwell.4", "LU.2", "LU.3"].into_iter().filter(|x| !r.has_rule(x)).collect();
                print!("{}", r.summary());
                if missing.is_empty() {
                    Ok(())
                } else {
                    bail!("the lone cell does not show {missing:?}: Magic's full style did not run")
                }
            }
            Check::Drc(top) => drc(kit, &gds(top), top, "both"),
            Check::Lvs { top, sch } => lvs(kit, &gds(top), top, sch),
            Check::Pex { cell, corner } => magic::pex(kit, cell, corner, None).map(|p| println!("  wrote {}", p.display())),
            Check::Lef => lef(kit, None, None, true),
            Check::Xor(tops) => xor(kit, &tops.iter().map(|c| gds(c).display().to_string()).collect::<Vec<_>>().join(",")),
        }
    }
}

/// The checks of `signoff cell` on `cells`, by what each is (its spec entry):
/// a logic cell gets the canary on the lone cell, both DRC tools on its
/// `_taps` and `_array` structures, LVS of the cell, its `_taps` (against the
/// cell's schematic) and its `_array` (against the array's), and PEX at the
/// CI corners; the tap, which has no logic and no test structures, gets both
/// DRC tools on itself (it carries its own taps), LVS against its schematic
/// and PEX at the CI corners. Then, once for all of them, the LEF checks and
/// the XOR of every top checked against the kit's cells.
pub fn checks(cells: &[&CellEntry], spec: &Spec) -> Result<Vec<Check>> {
    let mut v = Vec::new();
    let mut tops = Vec::new();
    for e in cells {
        let cell = e.name.clone();
        let sch = crate::paths::schematic(&cell);
        let pex = spec.corners.ci.iter().map(|corner| Check::Pex { cell: cell.clone(), corner: corner.clone() });
        match crate::library::drawing(e).map_err(|why| anyhow::anyhow!("{cell}: {why}"))? {
            Drawing::EcrlStrip => {
                let (taps, array) = (format!("{cell}_taps"), format!("{cell}_array"));
                v.push(Check::Canary(cell.clone()));
                v.push(Check::Drc(taps.clone()));
                v.push(Check::Drc(array.clone()));
                v.push(Check::Lvs { top: cell.clone(), sch: sch.clone() });
                v.push(Check::Lvs { top: taps.clone(), sch });
                v.push(Check::Lvs { top: array.clone(), sch: crate::paths::schematic(&array) });
                v.extend(pex);
                tops.extend([cell, taps, array]);
            }
            Drawing::Tap => {
                v.push(Check::Drc(cell.clone()));
                v.push(Check::Lvs { top: cell.clone(), sch });
                v.extend(pex);
                tops.push(cell);
            }
        }
    }
    v.push(Check::Lef);
    v.push(Check::Xor(tops));
    Ok(v)
}

/// Every sign-off check (`checks`) on the library cells `cells` and their
/// test structures in build/gds, with progress; every check runs, and the
/// command fails naming each that failed.
pub fn cell(kit: &Kit, cells: &[&CellEntry], spec: &Spec) -> Result<()> {
    let steps = checks(cells, spec)?;
    let what = cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ");
    let n = steps.len();
    let mut failed = Vec::new();
    for (i, step) in steps.iter().enumerate() {
        println!("== signoff cell {what}: [{}/{n}] {}", i + 1, step.name());
        if let Err(e) = step.run(kit) {
            println!("  FAILED: {e:#}");
            failed.push(step.name());
        }
    }
    if failed.is_empty() {
        println!("PASS signoff cell {what}: {n} of {n} checks");
        Ok(())
    } else {
        println!("FAIL signoff cell {what}: {} of {n} failed: {}", failed.len(), failed.join("; "));
        bail!("sign-off of {what} failed: {}", failed.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(cell: &str) -> Vec<String> {
        let spec = Spec::load().unwrap();
        let cells = crate::library::select(&spec, Some(cell)).unwrap();
        checks(&cells, &spec).unwrap().iter().map(|c| c.name()).collect()
    }

    /// The tap gets its own DRC, LVS against its schematic, PEX at tt and ss,
    /// the LEF checks and the XOR; nothing that needs a logic cell's
    /// structures (the canary, _taps, _array).
    #[test]
    fn the_tap_gets_the_checks_of_a_cell_without_logic() {
        assert_eq!(
            names("rs_tap_1"),
            ["DRC of rs_tap_1", "LVS of rs_tap_1", "PEX of rs_tap_1 at tt", "PEX of rs_tap_1 at ss", "LEF checks", "XOR against the kit (rs_tap_1)"]
        );
        let spec = Spec::load().unwrap();
        let c = checks(&crate::library::select(&spec, Some("rs_tap_1")).unwrap(), &spec).unwrap();
        assert_eq!(c[1], Check::Lvs { top: "rs_tap_1".into(), sch: crate::paths::schematic("rs_tap_1") });
    }

    #[test]
    fn a_logic_cell_gets_the_canary_and_its_structures() {
        assert_eq!(
            names("rs_ecrl_and2_1"),
            [
                "Magic full-style canary on rs_ecrl_and2_1",
                "DRC of rs_ecrl_and2_1_taps",
                "DRC of rs_ecrl_and2_1_array",
                "LVS of rs_ecrl_and2_1",
                "LVS of rs_ecrl_and2_1_taps",
                "LVS of rs_ecrl_and2_1_array",
                "PEX of rs_ecrl_and2_1 at tt",
                "PEX of rs_ecrl_and2_1 at ss",
                "LEF checks",
                "XOR against the kit (rs_ecrl_and2_1, rs_ecrl_and2_1_taps, rs_ecrl_and2_1_array)"
            ]
        );
    }

    /// Every drawn cell: each one's own checks, then the LEF checks and one
    /// XOR of every top, once.
    #[test]
    fn every_drawn_cell_shares_one_lef_check_and_one_xor() {
        let spec = Spec::load().unwrap();
        let all = crate::library::select(&spec, None).unwrap();
        let c = checks(&all, &spec).unwrap();
        assert_eq!(c.len(), 6 - 2 + 5 * (10 - 2) + 2);
        assert_eq!(c.iter().filter(|c| **c == Check::Lef).count(), 1);
        let Some(Check::Xor(tops)) = c.last() else { panic!("{c:?}") };
        assert_eq!(tops.len(), 1 + 5 * 3);
    }
}
