//! Wrapper of Magic (see flow/mod.rs): full-style DRC, extraction for LVS and
//! extraction with parasitic capacitance, each on one cell of a GDS.
//!
//! Magic exits 0 when a read fails, when a cell is missing (it makes an empty
//! one) and when a script stops half-way, so the exit code is never the
//! verdict: every script writes rotary_status.txt ("DONE ..." or "ERROR ...")
//! and its results to files in the run folder; a missing file is a failure.
//! The Tcl lives in flow/magic/*.tcl and is compiled into the binary.

use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Condvar, Mutex};

const READ_GDS: &str = include_str!("../../flow/magic/read_gds.tcl");
const PORTS: &str = include_str!("../../flow/magic/ports.tcl");
const DRC: &str = include_str!("../../flow/magic/drc.tcl");
const EXTRACT_LVS: &str = include_str!("../../flow/magic/extract_lvs.tcl");
const EXTRACT_PEX: &str = include_str!("../../flow/magic/extract_pex.tcl");

// ---------------------------------------------------------------- tool runs

/// At most two heavy tool processes (magic, klayout, netgen, openroad) from
/// this process at a time: the machine is shared.
const MAX_HEAVY: usize = 2;
static HEAVY: Mutex<usize> = Mutex::new(0);
static HEAVY_FREE: Condvar = Condvar::new();

struct HeavySlot;
impl HeavySlot {
    fn take() -> HeavySlot {
        let mut n = HEAVY.lock().unwrap_or_else(|e| e.into_inner());
        while *n >= MAX_HEAVY {
            n = HEAVY_FREE.wait(n).unwrap_or_else(|e| e.into_inner());
        }
        *n += 1;
        HeavySlot
    }
}
impl Drop for HeavySlot {
    fn drop(&mut self) {
        let mut n = HEAVY.lock().unwrap_or_else(|e| e.into_inner());
        *n -= 1;
        HEAVY_FREE.notify_one();
    }
}

/// Runs one tool in `cwd` with stdin closed, stdout and stderr into `log`.
/// Returns the log text. The exit code is recorded in the log, not trusted.
pub(crate) fn run_logged(program: &str, args: &[String], cwd: &Path, kit: &Kit, log: &Path) -> Result<String> {
    let out = std::fs::File::create(log).with_context(|| format!("{}: cannot create the log", log.display()))?;
    let err = out.try_clone()?;
    let pdk_root = kit.root.parent().unwrap_or(Path::new("/"));
    let status = {
        let _slot = HeavySlot::take();
        Command::new(program)
            .args(args)
            .current_dir(cwd)
            .env("PDK_ROOT", pdk_root)
            .stdin(Stdio::null())
            .stdout(out)
            .stderr(err)
            .status()
            .with_context(|| format!("cannot start {program} (is it on PATH?)"))?
    };
    let mut text = std::fs::read_to_string(log).unwrap_or_default();
    text.push_str(&format!("\n[rotary] {program} exit status: {status}\n"));
    std::fs::write(log, &text).ok();
    Ok(text)
}

/// A value put between braces in Tcl: no braces, backslashes or line breaks.
pub(crate) fn tcl_braced(s: &str) -> Result<String> {
    if s.contains(['{', '}', '\\', '\n', '\r']) {
        bail!("'{s}' cannot be passed to Tcl (braces, backslashes or line breaks)");
    }
    Ok(s.to_string())
}

/// A cell name as Magic, KLayout and netgen take it.
pub fn check_cell_name(top: &str) -> Result<()> {
    if top.is_empty() || !top.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$' || c == '-') {
        bail!("'{top}' is not a usable cell name (letters, digits, _ $ - only)");
    }
    Ok(())
}

/// The absolute form of a path the user gave (relative to the working folder).
pub fn absolute(p: &Path) -> Result<PathBuf> {
    if p.is_absolute() {
        Ok(p.to_path_buf())
    } else {
        Ok(std::env::current_dir()?.join(p))
    }
}

/// The cell names of a GDS file, read with gds21. An unreadable file is an
/// error that names it.
pub fn gds_cells(gds: &Path) -> Result<Vec<String>> {
    if !gds.is_file() {
        bail!("{}: GDS file not found", gds.display());
    }
    let lib = gds21::GdsLibrary::open(gds)
        .map_err(|e| anyhow::anyhow!("{}: not a readable GDS file: {e:?}", gds.display()))?;
    Ok(lib.structs.iter().map(|s| s.name.clone()).collect())
}

/// Checks the input of every GDS-based step: the file exists and is GDS, the
/// cell name is sane and the file holds a cell of that name.
pub fn check_gds_top(gds: &Path, top: &str) -> Result<()> {
    check_cell_name(top)?;
    let cells = gds_cells(gds)?;
    if !cells.iter().any(|c| c == top) {
        let mut shown: Vec<&str> = cells.iter().map(|s| s.as_str()).take(20).collect();
        if cells.len() > 20 {
            shown.push("...");
        }
        bail!("{}: no cell '{top}' in this GDS (it holds {}: {})", gds.display(), cells.len(), shown.join(" "));
    }
    Ok(())
}

fn render(template: &str, vars: &[(&str, String)]) -> String {
    let mut s = template.to_string();
    for (k, v) in vars {
        s = s.replace(&format!("@{k}@"), v);
    }
    s
}

fn read_gds_block(gds: &Path, top: &str) -> Result<String> {
    let g = tcl_braced(&gds.display().to_string())?;
    Ok(render(READ_GDS, &[("GDS", g), ("TOP", top.to_string())]))
}

fn ports_block(ports: &[String]) -> Result<String> {
    for p in ports {
        check_cell_name(p).with_context(|| format!("pin name '{p}'"))?;
    }
    Ok(render(PORTS, &[("PORTS", ports.join(" "))]))
}

/// Runs a rendered Magic script in `run` and returns the log, after checking
/// that the script reached its end ("DONE" in rotary_status.txt).
fn run_magic(kit: &Kit, run: &Path, name: &str, script: &str) -> Result<String> {
    let tcl = run.join(format!("{name}.tcl"));
    std::fs::write(&tcl, script)?;
    let _ = std::fs::remove_file(run.join("rotary_status.txt"));
    let args = vec![
        "-dnull".to_string(),
        "-noconsole".to_string(),
        "-rcfile".to_string(),
        kit.magic_rc().display().to_string(),
        tcl.display().to_string(),
    ];
    let log_path = run.join(format!("{name}.log"));
    let log = run_logged("magic", &args, run, kit, &log_path)?;
    let status = std::fs::read_to_string(run.join("rotary_status.txt")).unwrap_or_default();
    let status = status.trim();
    if let Some(msg) = status.strip_prefix("ERROR ") {
        bail!("magic: {msg} (log {})", log_path.display());
    }
    if !status.starts_with("DONE") {
        bail!("magic stopped before the end of {name}.tcl (log {})", log_path.display());
    }
    Ok(log)
}

// ---------------------------------------------------------------- DRC

/// The result of one DRC run: rule text -> number of error shapes.
#[derive(Debug, Clone, PartialEq)]
pub struct DrcReport {
    pub tool: String,
    pub gds: PathBuf,
    pub top: String,
    pub rules: BTreeMap<String, usize>,
    /// Where the tool's own output lies (log, report database).
    pub evidence: PathBuf,
}

impl DrcReport {
    pub fn total(&self) -> usize {
        self.rules.values().sum()
    }
    /// The gate: clean means zero items, none waived.
    pub fn is_clean(&self) -> bool {
        drc_clean(self.total())
    }
    /// True when a rule whose text names `id` (e.g. "nwell.4", "m1.2") has errors.
    pub fn has_rule(&self, id: &str) -> bool {
        self.rules.iter().any(|(why, n)| *n > 0 && rule_mentions(why, id))
    }
    /// One line per rule, for people.
    pub fn summary(&self) -> String {
        let mut s = format!("{} DRC of {} in {}: {} error(s)\n", self.tool, self.top, self.gds.display(), self.total());
        for (why, n) in &self.rules {
            s.push_str(&format!("  {n:5}  {why}\n"));
        }
        s
    }
}

/// The DRC gate: 0 items passes, 1 or more fails.
pub fn drc_clean(items: usize) -> bool {
    items == 0
}

/// Whether a rule text names a rule id as a whole word: "(nwell.4)" names
/// nwell.4, "m1.2" in "m1.2a" does not.
pub fn rule_mentions(why: &str, id: &str) -> bool {
    let id = id.to_ascii_lowercase();
    let w = why.to_ascii_lowercase();
    let mut start = 0;
    while let Some(pos) = w[start..].find(&id) {
        let a = start + pos;
        let b = a + id.len();
        let before = w[..a].chars().last();
        let after = w[b..].chars().next();
        let word = |c: Option<char>| c.map_or(false, |c| c.is_ascii_alphanumeric() || c == '.' || c == '_');
        if !word(before) && !word(after) {
            return true;
        }
        start = a + 1;
    }
    false
}

/// Parses drc_listall.txt (lines "count<TAB>why", written by flow/magic/drc.tcl).
pub fn parse_listall(text: &str) -> Result<BTreeMap<String, usize>> {
    let mut m = BTreeMap::new();
    for (i, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let (n, why) = line
            .split_once('\t')
            .with_context(|| format!("drc_listall line {}: no tab in '{line}'", i + 1))?;
        let n: usize = n.trim().parse().with_context(|| format!("drc_listall line {}: bad count '{n}'", i + 1))?;
        *m.entry(why.trim().to_string()).or_insert(0) += n;
    }
    Ok(m)
}

/// Magic DRC, full style, of cell `top` of `gds`, in the run folder `run`.
pub fn drc(kit: &Kit, gds: &Path, top: &str, run: &Path) -> Result<DrcReport> {
    let gds = absolute(gds)?;
    check_gds_top(&gds, top)?;
    let script = render(DRC, &[("READ", read_gds_block(&gds, top)?)]);
    let log = run_magic(kit, run, "drc", &script)?;
    // Proof that the full style was in force, besides the canary test.
    if !log.contains("DRC style is now \"drc(full)\"") {
        bail!("magic did not switch to DRC style drc(full) (log {})", run.join("drc.log").display());
    }
    let listall = run.join("drc_listall.txt");
    let text = std::fs::read_to_string(&listall)
        .with_context(|| format!("{}: magic wrote no DRC list", listall.display()))?;
    Ok(DrcReport {
        tool: "magic".into(),
        gds,
        top: top.into(),
        rules: parse_listall(&text)?,
        evidence: run.join("drc.log"),
    })
}

// ---------------------------------------------------------------- extraction

/// Extraction of `top` for LVS into `out` (a SPICE file whose .subckt is `top`).
/// `ports`: the pins to make from the top cell's labels, in this order.
/// `flatten`: one flat .subckt (a test structure compared with a leaf cell's
/// schematic) instead of one .subckt per cell.
/// Returns the pins that had no label on the top cell.
pub fn extract_lvs(kit: &Kit, gds: &Path, top: &str, ports: &[String], flatten: bool, run: &Path, out: &Path) -> Result<Vec<String>> {
    let gds = absolute(gds)?;
    check_gds_top(&gds, top)?;
    let tmp = run.join(format!("{top}.lvs.spice.tmp"));
    let _ = std::fs::remove_file(&tmp);
    let hier = if flatten { "ext2spice hierarchy off" } else { "ext2spice hierarchy on" };
    let script = render(
        EXTRACT_LVS,
        &[
            ("READ", read_gds_block(&gds, top)?),
            ("PORTS", ports_block(ports)?),
            ("HIERARCHY", hier.to_string()),
            ("OUT", tcl_braced(&tmp.display().to_string())?),
        ],
    );
    run_magic(kit, run, "extract_lvs", &script)?;
    let missing = read_missing_ports(run)?;
    let text = std::fs::read_to_string(&tmp).with_context(|| format!("{}: magic wrote no netlist", tmp.display()))?;
    subckt_pins(&text, top).with_context(|| format!("{}: extracted netlist", tmp.display()))?;
    move_into_place(&tmp, out)?;
    Ok(missing)
}

fn read_missing_ports(run: &Path) -> Result<Vec<String>> {
    let p = run.join("ports.txt");
    let text = std::fs::read_to_string(&p).with_context(|| format!("{}: magic wrote no port list", p.display()))?;
    Ok(text
        .lines()
        .filter_map(|l| l.strip_prefix("NOLABEL "))
        .map(|l| l.split_whitespace().next().unwrap_or("").to_string())
        .collect())
}

/// Renames a finished file into place, making its folder.
pub(crate) fn move_into_place(tmp: &Path, out: &Path) -> Result<()> {
    if let Some(d) = out.parent() {
        std::fs::create_dir_all(d)?;
    }
    if std::fs::rename(tmp, out).is_err() {
        // Across file systems: copy to a temp name beside the target, then rename.
        let side = out.with_extension("tmp-rotary");
        std::fs::copy(tmp, &side).with_context(|| format!("cannot copy to {}", side.display()))?;
        std::fs::rename(&side, out)?;
        let _ = std::fs::remove_file(tmp);
    }
    Ok(())
}

/// The pins of `.subckt cell` in a SPICE text (with `+` continuations).
pub fn subckt_pins(text: &str, cell: &str) -> Result<Vec<String>> {
    let (_, _, pins) = find_subckt_header(text, cell)?;
    Ok(pins)
}

/// (first line index, line count, pins) of the header of `.subckt cell`.
fn find_subckt_header(text: &str, cell: &str) -> Result<(usize, usize, Vec<String>)> {
    let lines: Vec<&str> = text.lines().collect();
    for (i, l) in lines.iter().enumerate() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell {
            let mut pins: Vec<String> = w[2..].iter().map(|s| s.to_string()).collect();
            let mut n = 1;
            while i + n < lines.len() && lines[i + n].trim_start().starts_with('+') {
                pins.extend(lines[i + n].trim_start()[1..].split_whitespace().map(|s| s.to_string()));
                n += 1;
            }
            pins.retain(|p| !p.contains('='));
            return Ok((i, n, pins));
        }
    }
    bail!("no .subckt {cell}")
}

/// Rewrites the header of `.subckt cell` with the pins in `order` (the
/// schematic's). The pins must be the same set by name; otherwise an error
/// names the missing and the extra ones.
pub fn reorder_subckt_header(text: &str, cell: &str, order: &[String]) -> Result<String> {
    let (first, count, pins) = find_subckt_header(text, cell)?;
    let mut have = pins.clone();
    have.sort();
    let mut want = order.to_vec();
    want.sort();
    if have != want {
        let missing: Vec<&String> = order.iter().filter(|p| !pins.contains(p)).collect();
        let extra: Vec<&String> = pins.iter().filter(|p| !order.contains(p)).collect();
        bail!(".subckt {cell}: pins differ from the schematic (missing {missing:?}, extra {extra:?})");
    }
    let mut out = String::new();
    for (i, l) in text.lines().enumerate() {
        if i == first {
            out.push_str(&format!(".subckt {cell} {}\n", order.join(" ")));
        } else if i > first && i < first + count {
            continue;
        } else {
            out.push_str(l);
            out.push('\n');
        }
    }
    Ok(out)
}

/// Extraction with parasitic capacitance of `top` in extraction style `style`
/// (e.g. "ngspice(hrhc)") into `out`, flat, with the pins in `pins` order.
/// Written to a temp name and renamed when complete.
pub fn extract_pex(kit: &Kit, gds: &Path, top: &str, style: &str, pins: &[String], run: &Path, out: &Path) -> Result<()> {
    let gds = absolute(gds)?;
    check_gds_top(&gds, top)?;
    if !style.starts_with("ngspice(") || !style.ends_with(')') || style.contains(char::is_whitespace) {
        bail!("'{style}' is not a Magic ngspice extraction style");
    }
    let raw = run.join(format!("{top}.pex.raw.spice"));
    let _ = std::fs::remove_file(&raw);
    let script = render(
        EXTRACT_PEX,
        &[
            ("READ", read_gds_block(&gds, top)?),
            ("PORTS", ports_block(pins)?),
            ("STYLE", style.to_string()),
            ("OUT", tcl_braced(&raw.display().to_string())?),
        ],
    );
    let log = run_magic(kit, run, "extract_pex", &script)?;
    if !log.contains(&format!("Extraction style is now \"{style}\"")) {
        bail!("magic did not switch to extraction style {style} (log {})", run.join("extract_pex.log").display());
    }
    let missing = read_missing_ports(run)?;
    if !missing.is_empty() {
        bail!("{}: cell {top} has no label for pin(s) {missing:?}", gds.display());
    }
    let text = std::fs::read_to_string(&raw).with_context(|| format!("{}: magic wrote no netlist", raw.display()))?;
    let fixed = reorder_subckt_header(&text, top, pins).with_context(|| format!("{}", raw.display()))?;
    let header = format!(
        "* rotary-slice: {top} extracted by Magic from {} with style {style}, capacitance only (cthresh 0)\n",
        gds.display()
    );
    let tmp = run.join(format!("{top}.pex.spice.tmp"));
    std::fs::write(&tmp, header + &fixed)?;
    move_into_place(&tmp, out)
}

/// `make pex`: build/pex/<corner>/<cell>.spice from build/gds/<cell>.gds (or
/// `gds`), style from the spec's [corners].rc, pins in the schematic's order.
pub fn pex(kit: &Kit, cell: &str, corner: &str, gds: Option<&Path>) -> Result<PathBuf> {
    let spec = crate::spec::Spec::load()?;
    let style = spec.rc_style(corner)?.to_string();
    let gds = gds.map(|p| p.to_path_buf()).unwrap_or_else(|| crate::paths::gds(cell));
    let sch = crate::paths::schematic(cell);
    let pins = crate::spice::read_cell(&sch, cell)?.pins;
    let run = crate::paths::run_dir("pex", &format!("{cell}-{corner}"))?;
    let out = crate::paths::pex_spice(corner, cell);
    extract_pex(kit, &gds, cell, &style, &pins, &run, &out)?;
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn drc_gate_zero_passes_one_fails() {
        assert!(drc_clean(0));
        assert!(!drc_clean(1));
    }

    #[test]
    fn listall_parses_counts_per_rule() {
        let m = parse_listall("1\tAll nwells must contain metal-connected N+ taps (nwell.4)\n2\tP-diff distance to N-tap must be < 15.0um (LU.3)\n").unwrap();
        assert_eq!(m.len(), 2);
        assert_eq!(m.values().sum::<usize>(), 3);
        let r = DrcReport { tool: "magic".into(), gds: "x".into(), top: "t".into(), rules: m, evidence: "l".into() };
        assert!(r.has_rule("nwell.4") && r.has_rule("LU.3") && !r.has_rule("LU.2"));
        assert!(!r.is_clean());
        assert!(parse_listall("").unwrap().is_empty());
        assert!(parse_listall("x\twhy").is_err());
    }

    #[test]
    fn rule_ids_match_whole_words() {
        assert!(rule_mentions("Metal1 spacing < 0.14um (met1.2)", "met1.2"));
        assert!(!rule_mentions("Metal1 spacing (met1.2a)", "met1.2"));
        assert!(!rule_mentions("(met1.21)", "met1.2"));
        assert!(rule_mentions("'m1.2'", "m1.2"));
    }

    #[test]
    fn header_is_reordered_by_name() {
        let t = "* x\n.subckt c VGND A\n+ X\nM1 a b c d e\n.ends\n";
        let order: Vec<String> = ["A", "X", "VGND"].iter().map(|s| s.to_string()).collect();
        let r = reorder_subckt_header(t, "c", &order).unwrap();
        assert!(r.contains(".subckt c A X VGND\nM1"), "{r}");
        let bad: Vec<String> = ["A", "Y", "VGND"].iter().map(|s| s.to_string()).collect();
        let e = format!("{:#}", reorder_subckt_header(t, "c", &bad).unwrap_err());
        assert!(e.contains("missing [\"Y\"]") && e.contains("extra [\"X\"]"), "{e}");
    }

    #[test]
    fn tcl_values_with_braces_are_refused() {
        assert!(tcl_braced("/a b/c.gds").is_ok());
        assert!(tcl_braced("/a}b").is_err());
        assert!(check_cell_name("rs_ecrl_buf_1").is_ok());
        assert!(check_cell_name("a b").is_err());
        assert!(check_cell_name("").is_err());
    }
}
