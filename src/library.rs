//! The library's cells, each described once: its [[cell]] entry in the spec
//! (name, style, kind, ports, inputs and outputs with their functions) and
//! its hand schematic, schematics/<cell>.spice. Every stage asks here which
//! cells there are and what each one is; no stage keeps a list of its own.
//!
//! A cell is *drawn* when the generator has a drawing for its style, kind and
//! tree and its hand schematic is committed. Today that is the ECRL one-strip
//! template (logic cells with nfet_01v8 trees) and the tap. Adding a logic
//! cell of that kind takes a spec entry and a schematic, no code
//! (docs/adding-a-cell.md).

use crate::spec::{CellEntry, Spec};
use anyhow::{bail, Result};

/// How the generator draws a cell.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drawing {
    /// An ECRL logic cell on the one-strip template (src/cells/ecrl.rs),
    /// placed by the solver from its hand schematic.
    EcrlStrip,
    /// The well and substrate tap (src/cells/tap.rs), drawn as it is.
    Tap,
}

/// The drawing the generator has for `entry`, or why it has none.
pub fn drawing(entry: &CellEntry) -> std::result::Result<Drawing, String> {
    match (entry.style.as_str(), entry.kind.as_str()) {
        ("ecrl", "logic") if entry.tree == "nfet_01v8" => Ok(Drawing::EcrlStrip),
        ("ecrl", "logic") => Err(format!("the generator draws nfet_01v8 trees only, not {} (its implant is not drawn yet)", entry.tree)),
        ("ecrl", "tap") => Ok(Drawing::Tap),
        (style, kind) => Err(format!("the generator has no drawing for a {style} cell of kind {kind} yet")),
    }
}

/// Whether the library draws `entry`: a drawing and a committed hand schematic.
pub fn is_drawn(entry: &CellEntry) -> bool {
    drawing(entry).is_ok() && crate::paths::schematic(&entry.name).is_file()
}

/// The cells the library draws, in the spec's order (the tap first).
pub fn drawn(spec: &Spec) -> Vec<&CellEntry> {
    spec.cells.iter().filter(|c| is_drawn(c)).collect()
}

/// The drawn logic cells (every drawn cell but the tap), in the spec's order:
/// the cells the solver places and the chain bench simulates.
pub fn drawn_logic(spec: &Spec) -> Vec<&CellEntry> {
    drawn(spec).into_iter().filter(|c| c.is_logic()).collect()
}

/// The library's tap: the one [[cell]] of kind "tap".
pub fn tap(spec: &Spec) -> Result<&CellEntry> {
    let taps: Vec<&CellEntry> = spec.cells_of_kind("tap").collect();
    match taps.as_slice() {
        [t] => Ok(t),
        _ => bail!("{}: the library needs exactly one [[cell]] of kind \"tap\", the spec lists {}", crate::paths::spec().display(), taps.len()),
    }
}

/// The cells a command acts on: the one named (`--cell` / `CELL=`), which
/// must be a drawn cell, or every drawn cell when none is named. An unknown
/// or undrawn name is an error that lists the drawn cells; it is checked
/// before the command writes anything.
pub fn select<'a>(spec: &'a Spec, name: Option<&str>) -> Result<Vec<&'a CellEntry>> {
    let all = drawn(spec);
    let Some(name) = name else { return Ok(all) };
    if let Some(c) = all.iter().find(|c| c.name == name) {
        return Ok(vec![*c]);
    }
    let names: Vec<&str> = all.iter().map(|c| c.name.as_str()).collect();
    match spec.cell(name) {
        Some(c) => {
            let why = match drawing(c) {
                Err(e) => e,
                Ok(_) => format!("its hand schematic {} is not committed yet", crate::paths::schematic(name).display()),
            };
            bail!("{name} is listed in the spec but not drawn yet: {why}; the drawn cells: {}", names.join(", "))
        }
        None => bail!("no cell '{name}' in the library; the drawn cells: {}", names.join(", ")),
    }
}

/// The drawn logic cells a command acts on (`select`, then the logic ones).
/// A non-logic cell named on its own is an error that says why the command
/// does not apply to it (`what` names the command's work).
pub fn select_logic<'a>(spec: &'a Spec, name: Option<&str>, what: &str) -> Result<Vec<&'a CellEntry>> {
    let cells = select(spec, name)?;
    if let [c] = cells.as_slice() {
        if name.is_some() && !c.is_logic() {
            bail!("{}: not for {what}: it is a cell of kind {} (no inputs, outputs or logic)", c.name, c.kind);
        }
    }
    Ok(cells.into_iter().filter(|c| c.is_logic()).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_drawn_cells_are_the_spec_cells_with_a_drawing_and_a_schematic() {
        let spec = Spec::load().unwrap();
        let names: Vec<&str> = drawn(&spec).iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["rs_tap_1", "rs_ecrl_buf_1", "rs_ecrl_and2_1", "rs_ecrl_or2_1", "rs_ecrl_xor2_1", "rs_ecrl_fa_1"]);
        assert_eq!(tap(&spec).unwrap().name, "rs_tap_1");
        assert_eq!(drawn_logic(&spec).len(), 5);
        // the lvt option and the PAL cells have no drawing yet; the peak detector neither
        for n in ["rs_ecrl_lvt_buf_1", "rs_pal_and2_1", "rs_peakdet_1"] {
            assert!(drawing(spec.cell(n).unwrap()).is_err(), "{n}");
        }
    }

    #[test]
    fn a_named_cell_is_checked_before_anything_runs() {
        let spec = Spec::load().unwrap();
        assert_eq!(select(&spec, None).unwrap().len(), 6);
        assert_eq!(select(&spec, Some("rs_ecrl_xor2_1")).unwrap()[0].name, "rs_ecrl_xor2_1");
        let e = format!("{:#}", select(&spec, Some("rs_nosuch")).unwrap_err());
        assert!(e.contains("no cell 'rs_nosuch'") && e.contains("rs_ecrl_fa_1") && e.contains("rs_tap_1"), "{e}");
        let e = format!("{:#}", select(&spec, Some("rs_ecrl_lvt_buf_1")).unwrap_err());
        assert!(e.contains("not drawn yet") && e.contains("nfet_01v8_lvt"), "{e}");
        // the tap: every cell but it when none is named; said so when it is
        assert_eq!(select_logic(&spec, None, "the chain").unwrap().len(), 5);
        let e = format!("{:#}", select_logic(&spec, Some("rs_tap_1"), "the chain").unwrap_err());
        assert!(e.contains("rs_tap_1: not for the chain: it is a cell of kind tap"), "{e}");
    }
}
