//! Wrapper of KLayout (see flow/mod.rs): the kit's DRC deck on one GDS cell,
//! and the XOR of our cells against the kit's standard cells.
//!
//! The deck runs with the flags of spec [kit].klayout_drc_flags (read in one
//! place, `DeckFlags::from_spec`). It runs no rule section unless feol and
//! beol are set, and then still reports zero items; so a run counts only when
//! it proves that it ran (`check_run`): the log shows the line of each
//! section the flags turn on, the report is whole, declares at least
//! `RULES_MIN` rules and a rule of each of those sections, and is about the
//! cell asked for. Paths go in absolute: a relative report lands beside the
//! input GDS.

use super::magic::{absolute, check_gds_top, run_logged, DrcReport};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const XOR_SCRIPT: &str = include_str!("../../flow/klayout/xor_kit.py");
const BATCH_SCRIPT: &str = include_str!("../../flow/klayout/drc_batch.py");
/// The top cell of a batch's merged layout (flow/klayout/drc_batch.py).
pub const BATCH_TOP: &str = "rotary_batch";

/// A rule section of the deck: the flag that turns it on, the line the deck
/// logs as it starts the section, and a rule that only this section declares
/// (the kit's deck, read: the FEOL, BEOL and OFFGRID-ANGLES blocks).
#[derive(Debug, PartialEq, Eq)]
struct Section {
    flag: &'static str,
    log: &'static str,
    rule: &'static str,
}

/// Every section the wrapper knows how to prove ran; the spec must turn each
/// one on.
const SECTIONS: [Section; 3] = [
    Section { flag: "feol=true", log: "FEOL section", rule: "poly.1a" },
    Section { flag: "beol=true", log: "BEOL section", rule: "m1.1" },
    Section { flag: "offgrid=true", log: "OFFGRID-ANGLES section", rule: "poly_OFFGRID" },
];

/// Fewest rule categories a report of a run with its rule sections on
/// declares (the deck declares 236 with all three on, 153 to 161 with one of
/// them off, none with all off).
pub const RULES_MIN: usize = 50;

/// The deck's flags as spec [kit].klayout_drc_flags gives them, in its
/// order, each one a section whose run `check_run` can prove.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct DeckFlags(Vec<usize>);

impl DeckFlags {
    /// Checks a list of flags: each is one the wrapper knows (`-rd name=value`
    /// as the deck reads it), none comes twice, and every rule section is on.
    pub fn new(flags: &[String]) -> Result<DeckFlags> {
        let mut v = Vec::new();
        for f in flags {
            let Some(k) = SECTIONS.iter().position(|s| s.flag == f) else {
                bail!(
                    "'{f}' is not a flag whose section the KLayout wrapper can prove ran (it knows {})",
                    SECTIONS.map(|s| s.flag).join(", ")
                );
            };
            if v.contains(&k) {
                bail!("'{f}' is given twice");
            }
            v.push(k);
        }
        let off: Vec<&str> = (0..SECTIONS.len()).filter(|k| !v.contains(k)).map(|k| SECTIONS[k].flag).collect();
        if !off.is_empty() {
            bail!("{} missing: every rule section of the deck must be on", off.join(", "));
        }
        Ok(DeckFlags(v))
    }
    /// The spec's flags: the one place that reads them.
    pub fn from_spec() -> Result<DeckFlags> {
        let spec = crate::spec::Spec::load()?;
        DeckFlags::new(&spec.kit.klayout_drc_flags).context("spec [kit].klayout_drc_flags")
    }
    /// The flags as the deck takes them (each after `-rd`).
    pub fn flags(&self) -> Vec<&'static str> {
        self.0.iter().map(|&k| SECTIONS[k].flag).collect()
    }
    fn sections(&self) -> impl Iterator<Item = &'static Section> + '_ {
        self.0.iter().map(|&k| &SECTIONS[k])
    }
}

/// The arguments of a batch run of the kit's deck on cell `top` of `gds`,
/// writing `report` (both absolute), with `flags`.
pub fn deck_args(kit: &Kit, gds: &Path, top: &str, report: &Path, flags: &DeckFlags) -> Vec<String> {
    let mut args = vec!["-b".to_string(), "-r".to_string(), kit.klayout_drc().display().to_string()];
    let vars = [format!("input={}", gds.display()), format!("top_cell={top}"), format!("report={}", report.display())];
    for kv in vars.into_iter().chain(flags.flags().into_iter().map(String::from)) {
        args.push("-rd".into());
        args.push(kv);
    }
    args
}

/// The proof that a run of the deck ran every section of `flags` on `top`,
/// from its log and its report database; returns the items per rule. Fails
/// when a section's line is not in the log, the report is not whole (empty,
/// cut short, without its categories or items), declares fewer than
/// `RULES_MIN` rules or not a rule of each section, or is about another cell.
pub fn check_run(log: &str, report: &str, top: &str, flags: &DeckFlags) -> Result<BTreeMap<String, usize>> {
    for s in flags.sections() {
        if !log.lines().any(|l| l.trim() == s.log) {
            bail!("KLayout DRC did not run its '{}' ({}): the log has no such line", s.log, s.flag);
        }
    }
    let (declared, items) = parse_lyrdb(report)?;
    if declared.len() < RULES_MIN {
        bail!("only {} rule categories (fewer than {RULES_MIN}): the deck did not run its rules", declared.len());
    }
    for s in flags.sections() {
        if !declared.iter().any(|r| r == s.rule) {
            bail!("the report declares no rule {} of the '{}' ({}): that section did not run", s.rule, s.log, s.flag);
        }
    }
    match between(report, "<top-cell>", "</top-cell>").map(str::trim) {
        Some(t) if t == top => Ok(items),
        Some(t) => bail!("the report is about cell '{t}', not {top}"),
        None => bail!("the report names no top cell (asked for {top})"),
    }
}

/// The rule categories and item counts of a KLayout report database (.lyrdb).
/// Returns (categories declared, items per category).
/// A report that is not whole (no opening or closing tag of the database,
/// no categories or items section, a category without a name) is an error.
pub fn parse_lyrdb(text: &str) -> Result<(Vec<String>, BTreeMap<String, usize>)> {
    if !text.contains("<report-database>") {
        bail!("not a KLayout report database");
    }
    if !text.trim_end().ends_with("</report-database>") {
        bail!("the report database is cut short (it does not end with </report-database>)");
    }
    let mut declared = Vec::new();
    let cats = section(text, "categories").context("the report database has no categories section")?;
    for chunk in cats.split("<category>").skip(1) {
        let name = between(chunk, "<name>", "</name>").context("a rule category of the report has no name")?;
        declared.push(unquote(name));
    }
    let mut items = BTreeMap::new();
    let body = section(text, "items").context("the report database has no items section")?;
    for chunk in body.split("<item>").skip(1) {
        let cat = between(chunk, "<category>", "</category>").map(unquote).context("a report item has no category")?;
        *items.entry(cat).or_insert(0) += 1;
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

/// The kit's KLayout DRC deck on cell `top` of `gds`, with the spec's flags
/// (every rule section on), in `run`: the arguments go to klayout_drc.args
/// (one a line, the program first), its output to klayout_drc.log, the
/// report to klayout_drc.lyrdb. A run that does not prove it ran
/// (`check_run`) is an error.
pub fn drc(kit: &Kit, gds: &Path, top: &str, run: &Path) -> Result<DrcReport> {
    let flags = DeckFlags::from_spec()?;
    let gds = absolute(gds)?;
    check_gds_top(&gds, top)?;
    let report = run.join("klayout_drc.lyrdb");
    let _ = std::fs::remove_file(&report);
    let args = deck_args(kit, &gds, top, &report, &flags);
    let args_path = run.join("klayout_drc.args");
    let record: String = std::iter::once("klayout").chain(args.iter().map(String::as_str)).map(|a| format!("{a}\n")).collect();
    std::fs::write(&args_path, record).with_context(|| format!("{}: cannot write", args_path.display()))?;
    let log_path = run.join("klayout_drc.log");
    let log = run_logged("klayout", &args, run, kit, &log_path)?;
    let text = std::fs::read_to_string(&report)
        .with_context(|| format!("{}: KLayout wrote no report (log {})", report.display(), log_path.display()))?;
    let items = check_run(&log, &text, top, &flags)
        .with_context(|| format!("KLayout DRC of {top} (report {}, log {})", report.display(), log_path.display()))?;
    Ok(DrcReport { tool: "klayout".into(), gds, top: top.into(), rules: items, evidence: report })
}

/// Each item of a report database as (rule, cell that holds it). A report
/// that is not whole, or an item without its category or cell, is an error.
pub fn lyrdb_items(text: &str) -> Result<Vec<(String, String)>> {
    parse_lyrdb(text)?;
    let body = section(text, "items").context("the report database has no items section")?;
    let mut v = Vec::new();
    for chunk in body.split("<item>").skip(1) {
        let cat = between(chunk, "<category>", "</category>").map(unquote).context("a report item has no category")?;
        let cell = between(chunk, "<cell>", "</cell>").map(unquote).with_context(|| format!("a report item of {cat} names no cell"))?;
        v.push((cat, cell));
    }
    Ok(v)
}

/// The items of a batch's report counted against the drawing that holds
/// them: `owner` maps each cell of the merged layout to its drawing (0..n).
/// An item in the batch's top cell (two drawings seen at once by a rule) or
/// in a cell the map does not know cannot be counted against one drawing: an
/// error that names it.
pub fn attribute(items: &[(String, String)], owner: &BTreeMap<String, usize>, n: usize) -> Result<Vec<BTreeMap<String, usize>>> {
    let mut per = vec![BTreeMap::new(); n];
    for (rule, cell) in items {
        if cell == BATCH_TOP {
            bail!("an item of {rule} lies in the batch's top cell {BATCH_TOP}, between drawings: it belongs to none of them");
        }
        // a cell variant of the deep mode is written `<cell>:<variant>`
        let k = *owner
            .get(cell)
            .or_else(|| cell.rsplit_once(':').and_then(|(base, _)| owner.get(base)))
            .with_context(|| format!("an item of {rule} lies in cell {cell}, which no drawing of the batch holds"))?;
        let m: &mut BTreeMap<String, usize> = per.get_mut(k).with_context(|| format!("cell {cell} is mapped to drawing {k} of {n}"))?;
        *m.entry(rule.clone()).or_insert(0) += 1;
    }
    Ok(per)
}

/// Reads the map that drc_batch.py writes (`<cell>\t<drawing>` a line) and
/// checks that each of the `n` drawings has its own top copy in it.
pub fn read_batch_map(text: &str, n: usize) -> Result<BTreeMap<String, usize>> {
    let mut m = BTreeMap::new();
    for (i, line) in text.lines().enumerate() {
        let (cell, k) = line.split_once('\t').with_context(|| format!("line {}: expected '<cell>\\t<drawing>', got '{line}'", i + 1))?;
        let k: usize = k.trim().parse().with_context(|| format!("line {}: '{k}' is not a drawing number", i + 1))?;
        if k >= n {
            bail!("line {}: drawing {k}, but the batch has {n}", i + 1);
        }
        if m.insert(cell.to_string(), k).is_some() {
            bail!("line {}: cell {cell} is mapped twice", i + 1);
        }
    }
    for k in 0..n {
        let top = format!("{BATCH_TOP}_{k}");
        if m.get(&top) != Some(&k) {
            bail!("drawing {k} has no cell {top} of its own");
        }
    }
    Ok(m)
}

/// Many drawings in one layout, for one run of each DRC tool: `gds` holds
/// drawing k (cell `top` of `drawings[k]`) as cell `rotary_batch_<k>`, with
/// its whole tree, side by side 50 um apart under the top cell BATCH_TOP;
/// `owner` maps each cell of it (the top but) to its drawing.
#[derive(Debug, Clone)]
pub struct Batch {
    pub gds: PathBuf,
    pub owner: BTreeMap<String, usize>,
    /// (absolute GDS, top cell) of each drawing, in order.
    pub drawings: Vec<(PathBuf, String)>,
}

impl Batch {
    /// One report per drawing from the rules counted for each, in order,
    /// named by the drawing's own GDS and cell.
    pub fn reports(&self, tool: &str, per: Vec<BTreeMap<String, usize>>, evidence: &Path) -> Vec<DrcReport> {
        per.into_iter()
            .zip(&self.drawings)
            .map(|(rules, (gds, top))| DrcReport { tool: tool.into(), gds: gds.clone(), top: top.clone(), rules, evidence: evidence.to_path_buf() })
            .collect()
    }
}

/// Copies each (GDS, top cell) of `drawings` into one layout
/// (flow/klayout/drc_batch.py), in `run`. A drawing that cannot be read,
/// lacks its cell or is empty is an error that names it, before anything runs.
pub fn merge_batch(kit: &Kit, drawings: &[(PathBuf, String)], run: &Path) -> Result<Batch> {
    if drawings.is_empty() {
        bail!("DRC batch: no drawing given");
    }
    let mut jobs = String::new();
    let mut abs = Vec::new();
    for (gds, top) in drawings {
        let g = absolute(gds)?;
        check_gds_top(&g, top)?;
        jobs.push_str(&format!("{}\t{top}\n", g.display()));
        abs.push((g, top.clone()));
    }
    let jobs_path = run.join("batch_jobs.tsv");
    std::fs::write(&jobs_path, &jobs).with_context(|| format!("{}: cannot write", jobs_path.display()))?;
    let script = run.join("drc_batch.py");
    std::fs::write(&script, BATCH_SCRIPT).with_context(|| format!("{}: cannot write", script.display()))?;
    let merged = run.join("batch.gds");
    let map_path = run.join("batch_map.tsv");
    for f in [&merged, &map_path] {
        let _ = std::fs::remove_file(f);
    }
    let args: Vec<String> = [&script, &jobs_path, &merged, &map_path].iter().map(|p| p.display().to_string()).collect();
    let log = run_logged(&klayout_python()?, &args, run, kit, &run.join("batch_merge.log"))?;
    let map_text = std::fs::read_to_string(&map_path).with_context(|| {
        let why: Vec<&str> = log.lines().filter(|l| l.starts_with("drc_batch:")).collect();
        format!("{}: the merge wrote no map: {} (log {})", map_path.display(), why.join("; "), run.join("batch_merge.log").display())
    })?;
    let owner = read_batch_map(&map_text, drawings.len()).with_context(|| format!("{}", map_path.display()))?;
    Ok(Batch { gds: merged, owner, drawings: abs })
}

/// The kit's KLayout DRC deck on the merged layout of `batch`, run as `drc`
/// runs it, in `run`; each item counted against the drawing whose cell holds
/// it (`attribute`). One report per drawing; the evidence is the batch's report.
pub fn drc_merged(kit: &Kit, batch: &Batch, run: &Path) -> Result<Vec<DrcReport>> {
    let whole = drc(kit, &batch.gds, BATCH_TOP, run)?;
    let text = std::fs::read_to_string(&whole.evidence).with_context(|| format!("{}: cannot read", whole.evidence.display()))?;
    let items = lyrdb_items(&text).with_context(|| format!("{}", whole.evidence.display()))?;
    let per = attribute(&items, &batch.owner, batch.drawings.len()).with_context(|| format!("KLayout DRC batch {}", whole.evidence.display()))?;
    Ok(batch.reports("klayout", per, &whole.evidence))
}

/// The kit's KLayout DRC deck on many drawings in one run: `merge_batch`,
/// then `drc_merged`, both in `run`. Starting KLayout and the deck cost
/// about 7 s of CPU a run whatever the layout's size, so N small drawings
/// cost one run instead of N.
pub fn drc_batch(kit: &Kit, drawings: &[(PathBuf, String)], run: &Path) -> Result<Vec<DrcReport>> {
    drc_merged(kit, &merge_batch(kit, drawings, run)?, run)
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

    /// A report database as the deck writes it, about `top`, declaring the
    /// rules `rules`, with one item of each rule in `items`.
    fn lyrdb(top: &str, rules: &[String], items: &[&str]) -> String {
        let mut t = format!("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <top-cell>{top}</top-cell>\n <categories>\n");
        for r in rules {
            t.push_str(&format!("  <category>\n   <name>{r}</name>\n   <categories>\n   </categories>\n  </category>\n"));
        }
        t.push_str(" </categories>\n <items>\n");
        for i in items {
            t.push_str(&format!("  <item>\n   <category>'{i}'</category>\n  </item>\n"));
        }
        t.push_str(" </items>\n</report-database>\n");
        t
    }

    /// `n` rules in all: each section's own rule and fillers.
    fn rules(n: usize) -> Vec<String> {
        let mut v: Vec<String> = SECTIONS.iter().map(|s| s.rule.to_string()).collect();
        v.extend((v.len()..n).map(|k| format!("x.{k}")));
        v
    }

    /// A log of a run of every section (the deck's lines, and a warning that
    /// names the deck's constants around them, as the real log has).
    const LOG: &str = "warning: already initialized constant DRC::DRCEngine::FEOL\nDRC section\nFEOL section\nSTART: 64/18 (dnwell)\nBEOL section\nFEOL section\nOFFGRID-ANGLES section\n\n[rotary] klayout exit status: exit status: 0\n";

    fn spec_flags() -> DeckFlags {
        DeckFlags::new(&["feol=true".to_string(), "beol=true".to_string(), "offgrid=true".to_string()]).unwrap()
    }

    fn refused(log: &str, report: &str, top: &str, want: &str) {
        let e = format!("{:#}", check_run(log, report, top, &spec_flags()).expect_err(want));
        assert!(e.contains(want), "want '{want}': {e}");
    }

    /// A batch's report: items in drawing cells (one in a sub-cell of
    /// drawing 1), as the deck writes them in deep mode.
    fn batch_db(items: &[(&str, &str)]) -> String {
        let mut t = String::from("<?xml version=\"1.0\"?>\n<report-database>\n <top-cell>rotary_batch</top-cell>\n <categories>\n  <category>\n   <name>m1.2</name>\n  </category>\n </categories>\n <items>\n");
        for (rule, cell) in items {
            t.push_str(&format!("  <item>\n   <category>'{rule}'</category>\n   <cell>{cell}</cell>\n  </item>\n"));
        }
        t.push_str(" </items>\n</report-database>\n");
        t
    }

    fn owner() -> BTreeMap<String, usize> {
        read_batch_map("rotary_batch_0\t0\nrotary_batch_1\t1\nrs_tap_1\t1\nrotary_batch_2\t2\n", 3).unwrap()
    }

    /// Each item counts against the drawing whose cell holds it, a sub-cell's
    /// (here in a variant, `rs_tap_1:1`) against its drawing; a drawing
    /// without items has none; the counts follow the items, not their order.
    #[test]
    fn batch_items_count_against_the_drawing_that_holds_them() {
        let items = lyrdb_items(&batch_db(&[("m1.2", "rotary_batch_1"), ("m1.2", "rs_tap_1:1"), ("poly.2", "rotary_batch_2")])).unwrap();
        let per = attribute(&items, &owner(), 3).unwrap();
        assert!(per[0].is_empty(), "{per:?}");
        assert_eq!(per[1].get("m1.2"), Some(&2));
        assert_eq!(per[1].len(), 1);
        assert_eq!(per[2].get("poly.2"), Some(&1));
        let mut rev = items.clone();
        rev.reverse();
        assert_eq!(attribute(&rev, &owner(), 3).unwrap(), per);
        // no item at all: every drawing clean
        assert!(attribute(&[], &owner(), 3).unwrap().iter().all(|m| m.is_empty()));
    }

    /// An item that belongs to no single drawing fails the batch: in the top
    /// cell, in a cell the map does not know; so does an item without a cell.
    #[test]
    fn a_batch_item_of_no_single_drawing_is_an_error() {
        for (cell, want) in [("rotary_batch", "belongs to none of them"), ("stray", "which no drawing of the batch holds"), ("stray:1", "which no drawing of the batch holds")] {
            let items = lyrdb_items(&batch_db(&[("m1.2", "rotary_batch_0"), ("m1.2", cell)])).unwrap();
            let e = format!("{:#}", attribute(&items, &owner(), 3).unwrap_err());
            assert!(e.contains(want), "{cell}: {e}");
        }
        let no_cell = batch_db(&[("m1.2", "rotary_batch_0")]).replace("   <cell>rotary_batch_0</cell>\n", "");
        assert!(format!("{:#}", lyrdb_items(&no_cell).unwrap_err()).contains("names no cell"));
        assert!(lyrdb_items("<html/>").is_err());
    }

    /// The map: each drawing needs its own top copy; a drawing number out of
    /// range, a cell mapped twice or a garbled line is refused.
    #[test]
    fn a_batch_map_missing_a_drawing_or_garbled_is_refused() {
        assert_eq!(owner().len(), 4);
        for (text, want) in [
            ("rotary_batch_0\t0\nrotary_batch_2\t2\n", "drawing 1 has no cell rotary_batch_1"),
            ("rotary_batch_0\t0\nrotary_batch_1\t1\nrotary_batch_2\t3\n", "drawing 3, but the batch has 3"),
            ("rotary_batch_0\t0\nrotary_batch_0\t0\n", "mapped twice"),
            ("rotary_batch_0 0\n", "expected"),
            ("rotary_batch_0\tx\n", "not a drawing number"),
            ("", "drawing 0 has no cell"),
        ] {
            let e = format!("{:#}", read_batch_map(text, 3).unwrap_err());
            assert!(e.contains(want), "{text:?}: {e}");
        }
    }

    /// The proof that the deck ran: a run of every section passes; the rule
    /// count just at RULES_MIN passes and one below fails.
    #[test]
    fn a_run_proves_each_section_and_the_rule_count() {
        let items = check_run(LOG, &lyrdb("t", &rules(236), &["m1.1", "m1.1"]), "t", &spec_flags()).unwrap();
        assert_eq!(items.get("m1.1"), Some(&2));
        assert!(check_run(LOG, &lyrdb("t", &rules(RULES_MIN), &[]), "t", &spec_flags()).unwrap().is_empty());
        refused(LOG, &lyrdb("t", &rules(RULES_MIN - 1), &[]), "t", &format!("only {} rule categories", RULES_MIN - 1));
    }

    /// One section missing, the others there: its log line or its rule
    /// gone fails, naming that section; a line that only holds the words is
    /// not the line.
    #[test]
    fn each_section_missing_from_the_log_or_the_report_is_caught() {
        let report = lyrdb("t", &rules(236), &[]);
        for s in &SECTIONS {
            let log: String = LOG.lines().filter(|l| *l != s.log).map(|l| format!("{l}\n")).collect();
            refused(&log, &report, "t", &format!("did not run its '{}' ({})", s.log, s.flag));
            let quoted = format!("{log}warning: not in '{}'\n", s.log);
            refused(&quoted, &report, "t", &format!("did not run its '{}'", s.log));
            let others: Vec<String> = rules(237).into_iter().filter(|r| r != s.rule).collect();
            refused(LOG, &lyrdb("t", &others, &[]), "t", &format!("declares no rule {} of the '{}'", s.rule, s.log));
        }
    }

    /// A report of another cell, or of none, fails.
    #[test]
    fn a_report_of_another_top_cell_is_caught() {
        let report = lyrdb("rs_tap_1", &rules(236), &[]);
        check_run(LOG, &report, "rs_tap_1", &spec_flags()).unwrap();
        refused(LOG, &report, "rs_tap_2", "about cell 'rs_tap_1', not rs_tap_2");
        refused(LOG, &report, "rs_tap", "about cell 'rs_tap_1', not rs_tap");
        refused(LOG, &report.replace(" <top-cell>rs_tap_1</top-cell>\n", ""), "rs_tap_1", "names no top cell");
    }

    /// An empty log or report, and a report cut short or without one of its
    /// sections, fail.
    #[test]
    fn an_empty_or_garbled_report_is_caught() {
        let report = lyrdb("t", &rules(236), &["m1.1"]);
        refused("", &report, "t", "did not run its 'FEOL section'");
        refused(LOG, "", "t", "not a KLayout report database");
        refused(LOG, &report[..report.len() / 2], "t", "cut short");
        refused(LOG, &report[..report.find(" <items>").unwrap()], "t", "cut short");
        let no_items = report.replace(&report[report.find(" <items>").unwrap()..report.find("</report-database>").unwrap()], "");
        refused(LOG, &no_items, "t", "no items section");
        let no_cats = report.replace(&report[report.find(" <categories>").unwrap()..report.find(" <items>").unwrap()], "");
        refused(LOG, &no_cats, "t", "no categories section");
        refused(LOG, &report.replacen("<name>poly.1a</name>", "", 1), "t", "has no name");
        refused(LOG, &report.replace("<category>'m1.1'</category>", ""), "t", "item has no category");
    }

    /// The flags: the spec's pass, in its order; one dropped, one unknown,
    /// one twice fail. The arguments carry exactly the spec's flags, each
    /// after -rd, after the input, top cell and report.
    #[test]
    fn the_deck_gets_exactly_the_spec_flags() {
        let spec = crate::spec::Spec::load().unwrap();
        let flags = DeckFlags::from_spec().unwrap();
        assert_eq!(flags.flags(), spec.kit.klayout_drc_flags);
        let kit = crate::kit::Kit { name: "sky130A".into(), root: "/k/sky130A".into() };
        let args = deck_args(&kit, Path::new("/g/a.gds"), "a", Path::new("/r/a.lyrdb"), &flags);
        let mut want: Vec<String> = ["-b", "-r", "/k/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"].map(String::from).to_vec();
        for kv in ["input=/g/a.gds", "top_cell=a", "report=/r/a.lyrdb"].into_iter().map(String::from).chain(spec.kit.klayout_drc_flags.iter().cloned()) {
            want.extend(["-rd".to_string(), kv]);
        }
        assert_eq!(args, want);
        let f = |v: &[&str]| DeckFlags::new(&v.iter().map(|s| s.to_string()).collect::<Vec<_>>()).map(|d| d.flags());
        assert_eq!(f(&["offgrid=true", "feol=true", "beol=true"]).unwrap(), ["offgrid=true", "feol=true", "beol=true"]);
        assert!(format!("{:#}", f(&["feol=true", "beol=true"]).unwrap_err()).contains("offgrid=true missing"));
        assert!(format!("{:#}", f(&["feol=true", "beol=true", "offgrid=true", "seal=true"]).unwrap_err()).contains("'seal=true' is not a flag"));
        assert!(format!("{:#}", f(&["feol=true", "beol=true", "offgrid=true", "feol=true"]).unwrap_err()).contains("given twice"));
    }
}
