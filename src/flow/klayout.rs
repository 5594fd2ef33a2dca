//! Wrapper of KLayout (see flow/mod.rs): the kit's DRC deck on one GDS cell,
//! and the XOR of our cells against the kit's standard cells.
//!
//! The deck runs no rule section unless feol and beol are set, and then still
//! reports zero items; so the log must show each section and the report must
//! list rule categories, or the run counts as failed. Paths go in absolute: a
//! relative report lands beside the input GDS.

use super::magic::{absolute, check_gds_top, run_logged, DrcReport};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const XOR_SCRIPT: &str = include_str!("../../flow/klayout/xor_kit.py");

/// The flags of spec [kit].klayout_drc_flags: every rule section on.
pub const DRC_FLAGS: [&str; 3] = ["feol=true", "beol=true", "offgrid=true"];
/// What the deck prints when it runs each section (the proof it ran).
const SECTIONS: [&str; 3] = ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"];

/// The rule categories and item counts of a KLayout report database (.lyrdb).
/// Returns (categories declared, items per category).
pub fn parse_lyrdb(text: &str) -> Result<(Vec<String>, BTreeMap<String, usize>)> {
    if !text.contains("<report-database>") {
        bail!("not a KLayout report database");
    }
    let mut declared = Vec::new();
    let cats = section(text, "categories").unwrap_or("");
    for chunk in cats.split("<category>").skip(1) {
        if let Some(name) = between(chunk, "<name>", "</name>") {
            declared.push(unquote(name));
        }
    }
    let mut items = BTreeMap::new();
    if let Some(body) = section(text, "items") {
        for chunk in body.split("<item>").skip(1) {
            let cat = between(chunk, "<category>", "</category>")
                .map(unquote)
                .context("a report item has no category")?;
            *items.entry(cat).or_insert(0) += 1;
        }
    }
    Ok((declared, items))
}

fn section<'a>(text: &'a str, tag: &str) -> Option<&'a str> {
    // The outermost <tag> ... last </tag> (categories nest).
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let a = text.find(&open)? + open.len();
    let b = text.rfind(&close)?;
    (b >= a).then(|| &text[a..b])
}

fn between<'a>(s: &'a str, a: &str, b: &str) -> Option<&'a str> {
    let i = s.find(a)? + a.len();
    let j = s[i..].find(b)? + i;
    Some(&s[i..j])
}

fn unquote(s: &str) -> String {
    let s = s.trim();
    let s = s.strip_prefix('\'').and_then(|x| x.strip_suffix('\'')).unwrap_or(s);
    s.replace("&apos;", "'").replace("&quot;", "\"").replace("&lt;", "<").replace("&gt;", ">").replace("&amp;", "&")
}

/// The kit's KLayout DRC deck on cell `top` of `gds`, all sections on.
pub fn drc(kit: &Kit, gds: &Path, top: &str, run: &Path) -> Result<DrcReport> {
    let gds = absolute(gds)?;
    check_gds_top(&gds, top)?;
    let report = run.join("klayout_drc.lyrdb");
    let _ = std::fs::remove_file(&report);
    let mut args = vec!["-b".to_string(), "-r".to_string(), kit.klayout_drc().display().to_string()];
    for kv in [format!("input={}", gds.display()), format!("top_cell={top}"), format!("report={}", report.display())] {
        args.push("-rd".into());
        args.push(kv);
    }
    for f in DRC_FLAGS {
        args.push("-rd".into());
        args.push(f.into());
    }
    let log_path = run.join("klayout_drc.log");
    let log = run_logged("klayout", &args, run, kit, &log_path)?;
    for s in SECTIONS {
        if !log.contains(s) {
            bail!("KLayout DRC did not run its '{s}' (log {})", log_path.display());
        }
    }
    let text = std::fs::read_to_string(&report)
        .with_context(|| format!("{}: KLayout wrote no report (log {})", report.display(), log_path.display()))?;
    let (declared, items) = parse_lyrdb(&text).with_context(|| format!("{}", report.display()))?;
    if declared.len() < 50 {
        bail!("{}: only {} rule categories: the deck did not run its rules", report.display(), declared.len());
    }
    if between(&text, "<top-cell>", "</top-cell>").map(str::trim) != Some(top) {
        bail!("{}: the report is not about cell {top}", report.display());
    }
    Ok(DrcReport { tool: "klayout".into(), gds, top: top.into(), rules: items, evidence: report })
}

// ---------------------------------------------------------------- XOR

/// The XOR gate: a kit cell equals ours when the XOR is empty on all four
/// layers (diff, poly, li1, met1); one polygon anywhere makes them differ.
pub fn xor_equal(xor_polygons: &[usize]) -> bool {
    xor_polygons.len() == 4 && xor_polygons.iter().all(|&n| n == 0)
}

#[derive(Debug, Clone, serde::Deserialize)]
pub struct XorCandidate {
    pub kit_cell: String,
    /// The turn of our cell that lined it up ("r0", "m90", ...).
    pub orientation: String,
    pub xor_polygons: Vec<usize>,
}

#[derive(Debug, Clone, serde::Deserialize)]
pub struct XorCell {
    pub gds: String,
    pub cell: String,
    pub empty_on_all_layers: bool,
    pub polygons: Vec<usize>,
    pub compared: usize,
    pub candidates: Vec<XorCandidate>,
}

#[derive(Debug, Clone, serde::Deserialize)]
pub struct XorReport {
    pub kit: String,
    pub kit_cells: usize,
    pub ours: Vec<XorCell>,
}

impl XorReport {
    /// (our cell, kit cell) pairs that are equal on all four layers.
    pub fn equal_pairs(&self) -> Vec<(String, String)> {
        let mut v = Vec::new();
        for o in &self.ours {
            for c in &o.candidates {
                if xor_equal(&c.xor_polygons) {
                    v.push((o.cell.clone(), c.kit_cell.clone()));
                }
            }
        }
        v
    }
    pub fn summary(&self) -> String {
        let mut s = format!("XOR (diff, poly, li1, met1) against {} kit cells of {}\n", self.kit_cells, self.kit);
        for o in &self.ours {
            let eq: Vec<&str> =
                o.candidates.iter().filter(|c| xor_equal(&c.xor_polygons)).map(|c| c.kit_cell.as_str()).collect();
            s.push_str(&format!(
                "  {:32} polygons {:?}: {}\n",
                o.cell,
                o.polygons,
                if eq.is_empty() { "equal to no kit cell".to_string() } else { format!("EQUAL to {}", eq.join(" ")) }
            ));
        }
        s
    }
}

/// A Python with the klayout module: $PYTHON_EXE, /opt/eda/bin/python3 or
/// python3, the first that imports klayout.db (checked once).
pub fn klayout_python() -> Result<String> {
    static FOUND: std::sync::OnceLock<Option<String>> = std::sync::OnceLock::new();
    let found = FOUND.get_or_init(|| {
        let mut cands: Vec<String> = std::env::var("PYTHON_EXE").into_iter().collect();
        cands.extend(["/opt/eda/bin/python3".to_string(), "python3".to_string()]);
        cands.into_iter().find(|py| {
            std::process::Command::new(py)
                .args(["-c", "import klayout.db"])
                .stdin(std::process::Stdio::null())
                .stdout(std::process::Stdio::null())
                .stderr(std::process::Stdio::null())
                .status()
                .map_or(false, |s| s.success())
        })
    });
    found.clone().context("no Python with the klayout module ($PYTHON_EXE, /opt/eda/bin/python3, python3)")
}

fn write_script(run: &Path) -> Result<PathBuf> {
    let p = run.join("xor_kit.py");
    std::fs::write(&p, XOR_SCRIPT)?;
    Ok(p)
}

/// XOR of every cell of each GDS in `ours` against every cell of the kit's
/// sky130_fd_sc_hd GDS (or `kit_gds`).
pub fn xor_against_kit(kit: &Kit, ours: &[PathBuf], kit_gds: Option<&Path>, run: &Path) -> Result<XorReport> {
    if ours.is_empty() {
        bail!("XOR: no GDS of ours given");
    }
    let kit_gds = kit_gds.map(|p| p.to_path_buf()).unwrap_or_else(|| kit.sc_hd_gds());
    let mut args = vec![write_script(run)?.display().to_string(), "compare".to_string()];
    args.extend(["--kit".to_string(), kit_gds.display().to_string()]);
    let out = run.join("xor.json");
    let _ = std::fs::remove_file(&out);
    args.extend(["--out".to_string(), out.display().to_string()]);
    for g in ours {
        let g = absolute(g)?;
        super::magic::gds_cells(&g)?;
        args.push(g.display().to_string());
    }
    let log_path = run.join("xor.log");
    run_logged(&klayout_python()?, &args, run, kit, &log_path)?;
    let text = std::fs::read_to_string(&out)
        .with_context(|| format!("{}: the XOR script wrote no result (log {})", out.display(), log_path.display()))?;
    let r: XorReport = serde_json::from_str(&text).with_context(|| format!("{}: bad XOR result", out.display()))?;
    if r.kit_cells == 0 || r.ours.is_empty() {
        bail!("{}: the XOR compared nothing ({} kit cells, {} of ours)", out.display(), r.kit_cells, r.ours.len());
    }
    Ok(r)
}

/// How a copied cell is placed: quarter turns, mirrored about x first, moved (um).
#[derive(Debug, Clone, Copy, Default)]
pub struct Placement {
    pub rot: u8,
    pub mirror: bool,
    pub dx_um: f64,
    pub dy_um: f64,
}

/// Copies one cell of `src` (flattened, renamed, placed) into `out`: the
/// positive control of the XOR, made only in a run folder.
pub fn cut_cell(kit: &Kit, src: &Path, cell: &str, rename: &str, at: Placement, run: &Path, out: &Path) -> Result<()> {
    crate::views::gds::check_file(src)?;
    let args = vec![
        write_script(run)?.display().to_string(),
        "cut".into(),
        "--src".into(),
        src.display().to_string(),
        "--cell".into(),
        cell.into(),
        "--rename".into(),
        rename.into(),
        "--dx".into(),
        format!("{}", at.dx_um),
        "--dy".into(),
        format!("{}", at.dy_um),
        "--rot".into(),
        format!("{}", at.rot),
        "--mirror".into(),
        (if at.mirror { "1" } else { "0" }).into(),
        "--out".into(),
        out.display().to_string(),
    ];
    run_logged(&klayout_python()?, &args, run, kit, &run.join("cut.log"))?;
    if !out.is_file() {
        bail!("{}: the cut wrote no GDS (log {})", out.display(), run.join("cut.log").display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn xor_gate_empty_is_equal_one_polygon_is_not() {
        assert!(xor_equal(&[0, 0, 0, 0]));
        for i in 0..4 {
            let mut v = [0usize; 4];
            v[i] = 1;
            assert!(!xor_equal(&v), "layer {i}");
        }
        assert!(!xor_equal(&[0, 0, 0]), "three layers compared is no comparison");
    }

    const DB: &str = "<?xml version=\"1.0\"?>\n<report-database>\n <top-cell>t</top-cell>\n <categories>\n  <category>\n   <name>m1.1</name>\n   <categories>\n   </categories>\n  </category>\n  <category>\n   <name>m1.2</name>\n   <categories>\n   </categories>\n  </category>\n </categories>\n <items>\n  <item>\n   <category>'m1.2'</category>\n  </item>\n  <item>\n   <category>'m1.2'</category>\n  </item>\n </items>\n</report-database>\n";

    #[test]
    fn lyrdb_items_are_counted_per_rule() {
        let (decl, items) = parse_lyrdb(DB).unwrap();
        assert_eq!(decl, ["m1.1", "m1.2"]);
        assert_eq!(items.get("m1.2"), Some(&2));
        assert_eq!(items.values().sum::<usize>(), 2);
        let empty = DB.replace(&DB[DB.find(" <items>").unwrap()..DB.find("</report-database>").unwrap()], " <items>\n </items>\n");
        let (_, items) = parse_lyrdb(&empty).unwrap();
        assert_eq!(items.values().sum::<usize>(), 0);
        assert!(parse_lyrdb("<html/>").is_err());
    }
}
