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
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Condvar, Mutex};

const READ_GDS: &str = include_str!("../../flow/magic/read_gds.tcl");
const PORTS: &str = include_str!("../../flow/magic/ports.tcl");
const DRC: &str = include_str!("../../flow/magic/drc.tcl");
const DRC_BATCH: &str = include_str!("../../flow/magic/drc_batch.tcl");
const EXTRACT_LVS: &str = include_str!("../../flow/magic/extract_lvs.tcl");
const EXTRACT_PEX: &str = include_str!("../../flow/magic/extract_pex.tcl");
const PLAIN_PORTS: &str = include_str!("../../flow/magic/plain_ports.tcl");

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
    let lib = crate::views::gds::read(gds)?;
    Ok(lib.structs.iter().map(|s| s.name.clone()).collect())
}

/// Checks the input of every GDS-based step: the file exists and is GDS, the
/// cell name is sane, the file holds a cell of that name, and the cell
/// (flattened) holds at least one shape: no tool may call an empty cell clean.
pub fn check_gds_top(gds: &Path, top: &str) -> Result<()> {
    check_cell_name(top)?;
    let lib = crate::views::gds::read(gds)?;
    if !lib.structs.iter().any(|s| s.name == top) {
        let mut shown: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).take(20).collect();
        if lib.structs.len() > 20 {
            shown.push("...");
        }
        bail!("{}: no cell '{top}' in this GDS (it holds {}: {})", gds.display(), lib.structs.len(), shown.join(" "));
    }
    let flat = super::openroad::flatten_gds_cell(&lib, top).with_context(|| format!("{}: cell {top}", gds.display()))?;
    if flat.shapes.is_empty() {
        bail!("{}: cell '{top}' is empty (no shape in it or its sub-cells)", gds.display());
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

/// Magic DRC, full style, of each drawing of `batch` (klayout::merge_batch)
/// in one run in `run`: Magic starts and reads the merged layout once, then
/// loads and checks each drawing's copy as `drc` checks a lone cell
/// (flow/magic/drc_batch.tcl). One report per drawing, in order, named by its
/// own GDS and cell. A drawing whose list Magic did not write is an error.
pub fn drc_merged(kit: &Kit, batch: &super::klayout::Batch, run: &Path) -> Result<Vec<DrcReport>> {
    let n = batch.drawings.len();
    for k in 0..n {
        let _ = std::fs::remove_file(run.join(format!("drc_listall_{k}.txt")));
    }
    let drawings: Vec<String> = (0..n).map(|k| k.to_string()).collect();
    let script = render(DRC_BATCH, &[("READ", read_gds_block(&batch.gds, super::klayout::BATCH_TOP)?), ("DRAWINGS", drawings.join(" "))]);
    let log = run_magic(kit, run, "drc", &script)?;
    if !log.contains("DRC style is now \"drc(full)\"") {
        bail!("magic did not switch to DRC style drc(full) (log {})", run.join("drc.log").display());
    }
    let mut per = Vec::new();
    for k in 0..n {
        let listall = run.join(format!("drc_listall_{k}.txt"));
        let text = std::fs::read_to_string(&listall).with_context(|| format!("{}: magic wrote no DRC list of drawing {k}", listall.display()))?;
        per.push(parse_listall(&text).with_context(|| format!("{}", listall.display()))?);
    }
    Ok(batch.reports("magic", per, &run.join("drc.log")))
}

// ---------------------------------------------------------------- extraction

/// What the LVS extraction found besides the netlist.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct LvsExtraction {
    /// Pins of the schematic with no label on the top cell.
    pub unlabelled_pins: Vec<String>,
    /// Magic's extraction warnings (feedback), one line each, deduplicated.
    pub warnings: Vec<String>,
    /// Label -> the unconnected nodes it was attached to.
    pub split_labels: BTreeMap<String, BTreeSet<String>>,
    /// The cell had sub-cells and was flattened with its own labels only.
    pub flattened: bool,
    /// Every net of the extracted top cell, by name, from its .ext file
    /// (`node` and `substrate` records): a piece of conductor that no label
    /// names shows here as Magic's generated name (e.g. `w_10_20#`).
    pub nets: Vec<String>,
    /// The pins of the extracted .subckt line, in its order: the order in
    /// which Magic numbered the ports while reading the GDS, then the bare
    /// labels made ports in the order of their texts: the layout's own order
    /// (see flow/magic/ports.tcl).
    pub subckt_ports: Vec<String>,
}

/// The names of the texts of cell `top` of `gds` (its own, not its
/// children's), each once, in the order of the file. In a GDS of views::gds
/// (each pin shape just before its text) Magic numbers the ports in this
/// order as it reads them.
pub fn gds_text_order(gds: &Path, top: &str) -> Result<Vec<String>> {
    let lib = crate::views::gds::read(gds)?;
    let s = lib.structs.iter().find(|s| s.name == top).with_context(|| format!("{}: no cell '{top}'", gds.display()))?;
    let mut order: Vec<String> = Vec::new();
    for e in &s.elems {
        if let gds21::GdsElement::GdsTextElem(t) = e {
            if !order.contains(&t.string) {
                order.push(t.string.clone());
            }
        }
    }
    Ok(order)
}

/// `names` in the order of `texts` (the layout's); a name with no text
/// comes last, in the order given (it has no label: the extraction reports it
/// missing and the LVS gate fails on it).
pub fn in_text_order(names: &[String], texts: &[String]) -> Vec<String> {
    let mut v = names.to_vec();
    v.sort_by_key(|n| texts.iter().position(|t| t == n).unwrap_or(texts.len()));
    v
}

/// The net names of an .ext file: its `node "N" ...` and `substrate "N" ...` records.
pub fn ext_nets(text: &str) -> Vec<String> {
    let mut v: Vec<String> = text
        .lines()
        .filter_map(|l| l.strip_prefix("node \"").or_else(|| l.strip_prefix("substrate \"")))
        .filter_map(|r| r.split('"').next())
        .map(|s| s.to_string())
        .collect();
    v.sort();
    v.dedup();
    v
}

/// Extraction of `top` for LVS into `out`: one flat .subckt `top` (see
/// flow/magic/extract_lvs.tcl for why flat, with the top cell's labels only).
/// `ports`: the pins to make from the top cell's labels (the schematic's).
/// Their order in the .subckt line is the layout's, never the order given:
/// a text on a pin shape keeps the number Magic gave it when reading the GDS,
/// and a bare label is made a port after those, in the order of its text in
/// the GDS.
pub fn extract_lvs(kit: &Kit, gds: &Path, top: &str, ports: &[String], run: &Path, out: &Path) -> Result<LvsExtraction> {
    let gds = absolute(gds)?;
    check_gds_top(&gds, top)?;
    let ports = in_text_order(ports, &gds_text_order(&gds, top)?);
    let tmp = run.join(format!("{top}.lvs.spice.tmp"));
    let _ = std::fs::remove_file(&tmp);
    let script = render(
        EXTRACT_LVS,
        &[
            ("READ", read_gds_block(&gds, top)?),
            ("TOP", top.to_string()),
            ("PORTS", ports_block(&ports)?),
            ("OUT", tcl_braced(&tmp.display().to_string())?),
        ],
    );
    let log = run_magic(kit, run, "extract_lvs", &script)?;
    let (warnings, split_labels) = parse_feedback(&log)?;
    let unlabelled_pins = read_missing_ports(run)?;
    let text = std::fs::read_to_string(&tmp).with_context(|| format!("{}: magic wrote no netlist", tmp.display()))?;
    let subckt_ports = subckt_pins(&text, top).with_context(|| format!("{}: extracted netlist", tmp.display()))?;
    move_into_place(&tmp, out)?;
    let ext = run.join(format!("{top}.ext"));
    let nets = ext_nets(&std::fs::read_to_string(&ext).with_context(|| format!("{}: magic wrote no .ext", ext.display()))?);
    Ok(LvsExtraction { unlabelled_pins, warnings, split_labels, flattened: log.contains("\nROTARY_FLATTENED"), nets, subckt_ports })
}

/// What a plain Magic extraction of one GDS cell makes of its labels.
#[derive(Debug, Clone, PartialEq)]
pub struct PlainPorts {
    /// The pins of the top cell's .subckt line, in Magic's order; empty when
    /// Magic wrote no .subckt for the top cell (it found no port).
    pub ports: Vec<String>,
    /// The netlist Magic wrote.
    pub netlist: PathBuf,
}

/// The ports of cell `top` of `gds` by a plain read (flow/magic/plain_ports.tcl:
/// `gds read`, `extract all`, `ext2spice lvs`; nothing of the project's own
/// LVS flow: no `port make`, no flattening), in the run folder `run`.
pub fn plain_ports(kit: &Kit, gds: &Path, top: &str, run: &Path) -> Result<PlainPorts> {
    let gds = absolute(gds)?;
    check_gds_top(&gds, top)?;
    let out = run.join(format!("{top}.plain.spice"));
    let _ = std::fs::remove_file(&out);
    let script = render(
        PLAIN_PORTS,
        &[("READ", read_gds_block(&gds, top)?), ("OUT", tcl_braced(&out.display().to_string())?)],
    );
    run_magic(kit, run, "plain_ports", &script)?;
    let text = std::fs::read_to_string(&out).with_context(|| format!("{}: magic wrote no netlist", out.display()))?;
    Ok(PlainPorts { ports: top_ports(&text, top)?, netlist: out })
}

/// The pins of `.subckt top` in a netlist of ext2spice; none when the file has
/// devices or instances of the top but no .subckt line for it (Magic writes
/// the top cell bare when it has no port). A file with neither is an error.
pub fn top_ports(text: &str, top: &str) -> Result<Vec<String>> {
    match subckt_pins(text, top) {
        Ok(p) => Ok(p),
        Err(_) if text.contains(&format!("from {top}.ext")) => Ok(vec![]),
        Err(e) => Err(e),
    }
}

/// Reads the feedback block of extract_lvs.tcl from the log: the warnings,
/// and every label attached to more than one unconnected node.
pub fn parse_feedback(log: &str) -> Result<(Vec<String>, BTreeMap<String, BTreeSet<String>>)> {
    let a = log.find("ROTARY_FEEDBACK_BEGIN").context("magic log has no feedback block")?;
    let b = log[a..].find("ROTARY_FEEDBACK_END").context("magic log: feedback block not closed")? + a;
    let mut warnings: Vec<String> = Vec::new();
    let mut splits: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for line in log[a..b].lines().skip(1) {
        // "Feedback #1: text" opens an entry; the text repeats on later lines.
        let text = match line.split_once("Feedback #") {
            Some((_, rest)) => rest.split_once(": ").map(|(_, t)| t).unwrap_or(rest),
            None => line,
        }
        .trim();
        if text.is_empty() {
            continue;
        }
        if !warnings.iter().any(|w| w == text) {
            warnings.push(text.to_string());
        }
        const SPLIT: &str = "attached to more than one unconnected node:";
        if let (Some(l), Some(pos)) = (text.strip_prefix("Label \""), text.find(SPLIT)) {
            let label = l.split('"').next().unwrap_or("").to_string();
            let node = text[pos + SPLIT.len()..].trim().to_string();
            splits.entry(label).or_default().insert(node);
        }
    }
    Ok((warnings, splits))
}

/// Which bodies of a cell have a tap: a p+ tap (tap 65/44 under psdm 94/20)
/// ties the substrate, an n+ tap (tap 65/44 under nsdm 93/44) an n-well.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct BodyTaps {
    pub ptap: bool,
    pub ntap: bool,
}

/// The taps of cell `top` of `gds`, flattened (bounding boxes overlapping).
pub fn body_taps(gds: &Path, top: &str) -> Result<BodyTaps> {
    let lib = crate::views::gds::read(gds)?;
    let flat = super::openroad::flatten_gds_cell(&lib, top).with_context(|| format!("{}: cell {top}", gds.display()))?;
    let bbox = |p: &Vec<(i64, i64)>| {
        let xs = p.iter().map(|q| q.0);
        let ys = p.iter().map(|q| q.1);
        (xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0))
    };
    let boxes = |l: i16, d: i16| -> Vec<(i64, i64, i64, i64)> {
        flat.shapes.iter().filter(|s| s.0 == l && s.1 == d).map(|s| bbox(&s.2)).collect()
    };
    let overlap = |a: &(i64, i64, i64, i64), b: &(i64, i64, i64, i64)| a.0 < b.2 && b.0 < a.2 && a.1 < b.3 && b.1 < a.3;
    let taps = boxes(65, 44);
    let (psdm, nsdm) = (boxes(94, 20), boxes(93, 44));
    Ok(BodyTaps {
        ptap: taps.iter().any(|t| psdm.iter().any(|p| overlap(t, p))),
        ntap: taps.iter().any(|t| nsdm.iter().any(|n| overlap(t, n))),
    })
}

/// The gate on labels that join unconnected nodes. A name on two nodes that
/// the layout leaves apart joins them in the netlist, so netgen alone would
/// pass it. Tolerated only where the layout cannot tie them: one wire plus
/// bodies that have no tap of their kind in the cell (the substrate "VSUBS"
/// without a p+ tap, an n-well "w_..." without an n+ tap), as in a lone cell
/// whose neighbours' taps tie its bodies. Two wires under one name, or a body
/// whose cell has a tap of its kind, always fail.
pub fn bad_splits(splits: &BTreeMap<String, BTreeSet<String>>, taps: BodyTaps) -> Vec<String> {
    let untapped_body = |n: &str| (n == "VSUBS" && !taps.ptap) || (n.starts_with("w_") && !taps.ntap);
    let is_body = |n: &str| n == "VSUBS" || n.starts_with("w_");
    splits
        .iter()
        .filter(|(_, nodes)| {
            let wires = nodes.iter().filter(|n| !is_body(n)).count();
            let bodies: Vec<&String> = nodes.iter().filter(|n| is_body(n)).collect();
            !(wires <= 1 && !bodies.is_empty() && bodies.iter().all(|n| untapped_body(n)))
        })
        .map(|(label, nodes)| format!("label {label} joins unconnected nodes {nodes:?}"))
        .collect()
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

/// The Magic extraction style that a netlist written by `extract_pex` names in
/// its header ("* rotary-slice: ... with style ngspice(hrhc), ..."), if any.
pub fn header_style(text: &str) -> Option<String> {
    text.lines()
        .take_while(|l| l.starts_with('*') || l.trim().is_empty())
        .find_map(|l| l.split_once("with style ").map(|x| x.1))
        .map(|rest| rest.split(|c: char| c == ',' || c.is_whitespace()).next().unwrap_or("").to_string())
}

/// Refuses a netlist for a simulation at `corner` (Magic style `want`) whose
/// header names another extraction style, or none. The one netlist without
/// the header that is taken is the cell's hand schematic,
/// schematics/<cell>.spice, named explicitly (--netlist): a stand-in without
/// parasitics (the Liberty header then says STAND-IN). Any other netlist
/// without it (an LVS extraction, a copy) is refused.
pub fn check_netlist_style(path: &Path, text: &str, cell: &str, corner: &str, want: &str) -> Result<()> {
    match header_style(text) {
        Some(got) if got == want => Ok(()),
        Some(got) => bail!("{}: extracted with style {got}, but corner {corner} uses {want}", path.display()),
        None if is_hand_schematic(path, cell) => Ok(()),
        None => bail!(
            "{}: its header names no extraction style (not an extraction with parasitics of this project): \
             simulate build/pex/{corner}/{cell}.spice (`make pex CELL={cell} CORNER={corner}`), or name the \
             hand schematic {} as a stand-in without parasitics",
            path.display(),
            crate::paths::schematic(cell).display()
        ),
    }
}

/// True when `path` is the hand schematic of `cell` (schematics/<cell>.spice).
pub fn is_hand_schematic(path: &Path, cell: &str) -> bool {
    let canon = |p: &Path| std::fs::canonicalize(p).ok();
    matches!((canon(path), canon(&crate::paths::schematic(cell))), (Some(a), Some(b)) if a == b)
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
    fn ext_nets_are_the_node_and_substrate_records() {
        let ext = "tech sky130A\nport \"VPB\" 0 0 1244 204 1272 m2\nnode \"VPB\" 2282 419.789 0 1244 m2 0 0\nnode \"w_n38_261#\" 1 2 3\nsubstrate \"VGND\" 0 0 0 6 m1 0\nmerge \"a\" \"b\"\n";
        assert_eq!(ext_nets(ext), ["VGND", "VPB", "w_n38_261#"]);
        assert!(ext_nets("").is_empty());
    }

    #[test]
    fn top_ports_are_read_or_none() {
        let t = "* NGSPICE file created from t.ext - technology: sky130A\n\n.subckt c A B\n.ends\n\n.subckt t A\n+ X\nX0 A X c\n.ends\n";
        assert_eq!(top_ports(t, "t").unwrap(), ["A", "X"]);
        assert_eq!(top_ports(t, "c").unwrap(), ["A", "B"]);
        // no port: Magic writes the top bare
        let bare = "* NGSPICE file created from t.ext - technology: sky130A\n\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n";
        assert!(top_ports(bare, "t").unwrap().is_empty());
        // neither a .subckt nor the top's own file
        assert!(top_ports(bare, "u").is_err());
    }

    #[test]
    fn ports_are_put_in_the_order_of_the_texts() {
        let s = |v: &[&str]| v.iter().map(|x| x.to_string()).collect::<Vec<String>>();
        let texts = s(&["PC", "A", "VGND", "VPB"]);
        assert_eq!(in_text_order(&s(&["VPB", "A", "PC", "VGND"]), &texts), s(&["PC", "A", "VGND", "VPB"]));
        // a name with no text goes last, the others keep the layout's order
        assert_eq!(in_text_order(&s(&["NOPE", "VPB", "A"]), &texts), s(&["A", "VPB", "NOPE"]));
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
    fn feedback_splits_are_read_and_judged() {
        let log = "x\nROTARY_FEEDBACK_BEGIN 4\nFeedback #1: Label \"VPB\" attached to more than one unconnected node: m2_10_20#\nLabel \"VPB\" attached to more than one unconnected node: w_n38_261#\nFeedback #2: Label \"VGND\" attached to more than one unconnected node: VSUBS\nLabel \"VGND\" attached to more than one unconnected node: a_68_47#\nROTARY_FEEDBACK_END\n";
        let (w, s) = parse_feedback(log).unwrap();
        assert_eq!(w.len(), 4);
        assert_eq!(s["VPB"].len(), 2);
        assert_eq!(s["VGND"].len(), 2);
        let none = BodyTaps::default();
        // body plus one wire, no tap of that body's kind: tolerated
        assert!(bad_splits(&s, none).is_empty());
        // a p+ tap in the cell: the substrate split is a broken tie
        assert_eq!(bad_splits(&s, BodyTaps { ptap: true, ntap: false }), vec!["label VGND joins unconnected nodes {\"VSUBS\", \"a_68_47#\"}".to_string()]);
        // an n+ tap: the n-well split fails
        assert_eq!(bad_splits(&s, BodyTaps { ptap: false, ntap: true }).len(), 1);
        assert_eq!(bad_splits(&s, BodyTaps { ptap: true, ntap: true }).len(), 2);
        // two wires under one name: never tolerated
        let mut two = s.clone();
        two.get_mut("VPB").unwrap().insert("m1_5_5#".into());
        assert_eq!(bad_splits(&two, none).len(), 1);
        let mut wires = BTreeMap::new();
        wires.insert("A".to_string(), ["a_1_1#".to_string(), "m1_2_2#".to_string()].into_iter().collect::<BTreeSet<_>>());
        assert_eq!(bad_splits(&wires, none).len(), 1);
        assert!(parse_feedback("no block").is_err());
        let (w, s) = parse_feedback("ROTARY_FEEDBACK_BEGIN 0\nROTARY_FEEDBACK_END\n").unwrap();
        assert!(w.is_empty() && s.is_empty());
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
