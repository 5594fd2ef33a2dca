//! The kit's standard cells that the library is compared with (spec
//! [energy].kit_same_function): each cell's ports, inputs, outputs and
//! functions, read from the kit's own files, and which of its pins stands for
//! which pin of ours. Both energy benches take them from here: what the kit
//! cell is, not how it is measured.

use super::Kit;
use crate::spec::{eval_function, CellEntry};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The kit inverter through which the kit cell's inputs are driven (spec
/// [energy]: "its inputs are driven through a kit inverter on its own supply").
pub const KIT_INVERTER: &str = "sky130_fd_sc_hd__inv_1";

/// The kit's supply pins: VPWR and VPB to the supply, VGND and VNB to ground.
pub const SUPPLY_PINS: [&str; 2] = ["VPWR", "VPB"];
pub const GROUND_PINS: [&str; 2] = ["VGND", "VNB"];

/// A kit standard cell as the kit's files describe it.
#[derive(Debug, Clone, PartialEq)]
pub struct KitCell {
    pub name: String,
    /// The .subckt port order of the kit's SPICE netlist (the order its
    /// extraction is written in).
    pub ports: Vec<String>,
    /// Input pins, in the order of the kit's Liberty file.
    pub inputs: Vec<String>,
    /// Output pins with their Liberty functions, in the Liberty file's order.
    pub outputs: Vec<(String, String)>,
    /// The power and ground pins (Liberty pg_pin groups).
    pub supplies: Vec<String>,
}

impl KitCell {
    /// `name` from the kit's SPICE netlists and its typical Liberty file.
    pub fn read(kit: &Kit, name: &str) -> Result<KitCell> {
        let sp = kit.sc_hd_spice();
        let lib = kit.sc_hd_liberty_tt();
        let sp_text = std::fs::read_to_string(&sp)
            .with_context(|| format!("{}: the kit's cell netlists cannot be read", sp.display()))?;
        let lib_text = std::fs::read_to_string(&lib)
            .with_context(|| format!("{}: the kit's Liberty file cannot be read", lib.display()))?;
        KitCell::parse(name, &sp_text, &sp, &lib_text, &lib)
    }

    /// `name` from the texts of the kit's SPICE netlists and Liberty file.
    pub fn parse(
        name: &str,
        spice: &str,
        spice_path: &Path,
        liberty: &str,
        liberty_path: &Path,
    ) -> Result<KitCell> {
        let ports = crate::flow::magic::subckt_pins(spice, name)
            .with_context(|| format!("{}", spice_path.display()))?;
        let (inputs, outputs, supplies) =
            liberty_pins(liberty, name).with_context(|| format!("{}", liberty_path.display()))?;
        let mut signal: Vec<&String> = inputs
            .iter()
            .chain(outputs.iter().map(|o| &o.0))
            .chain(supplies.iter())
            .collect();
        let mut have: Vec<&String> = ports.iter().collect();
        signal.sort();
        have.sort();
        if signal != have {
            bail!("{name}: the Liberty file's pins {signal:?} are not the SPICE netlist's ports {have:?} ({}, {})", liberty_path.display(), spice_path.display());
        }
        for s in SUPPLY_PINS.iter().chain(GROUND_PINS.iter()) {
            if !supplies.iter().any(|x| x == s) {
                bail!(
                    "{name}: no supply pin {s} in {} (its pg_pins: {supplies:?})",
                    liberty_path.display()
                );
            }
        }
        if inputs.is_empty() || outputs.is_empty() {
            bail!(
                "{name}: {} gives it no inputs or no outputs",
                liberty_path.display()
            );
        }
        Ok(KitCell {
            name: name.to_string(),
            ports,
            inputs,
            outputs,
            supplies,
        })
    }
}

/// The kit pin that stands for each pin of ours: (ours, kit's).
#[derive(Debug, Clone, PartialEq)]
pub struct PinMap {
    pub inputs: Vec<(String, String)>,
    pub outputs: Vec<(String, String)>,
}

impl PinMap {
    /// The kit pin for our input or output `ours`.
    pub fn kit_pin(&self, ours: &str) -> Option<&str> {
        self.inputs
            .iter()
            .chain(&self.outputs)
            .find(|(o, _)| o == ours)
            .map(|(_, k)| k.as_str())
    }
}

/// Our cell's pins on the kit cell's: the kit's inputs, in its Liberty order,
/// stand for ours in the spec's order; each of our outputs is the kit output
/// whose function equals ours over every input vector. A kit cell with
/// another number of inputs, or an output of ours that no kit output
/// computes, is an error naming both cells.
pub fn pin_map(ours: &CellEntry, kit: &KitCell) -> Result<PinMap> {
    if ours.inputs.len() != kit.inputs.len() {
        bail!(
            "{} has inputs {:?}, the kit's {} has {:?}: not the same function",
            ours.name,
            ours.inputs,
            kit.name,
            kit.inputs
        );
    }
    let inputs: Vec<(String, String)> = ours
        .inputs
        .iter()
        .cloned()
        .zip(kit.inputs.iter().cloned())
        .collect();
    let n = inputs.len();
    let mut outputs = Vec::new();
    for (out, _) in ours.output_functions() {
        let mut found = None;
        for (k, f) in &kit.outputs {
            let mut same = true;
            for v in 0..(1u32 << n) {
                let mine: BTreeMap<String, bool> = inputs
                    .iter()
                    .enumerate()
                    .map(|(j, (o, _))| (o.clone(), v >> j & 1 == 1))
                    .collect();
                let theirs: BTreeMap<String, bool> = inputs
                    .iter()
                    .enumerate()
                    .map(|(j, (_, k))| (k.clone(), v >> j & 1 == 1))
                    .collect();
                let a = ours.eval(&out, &mine)?;
                let b = eval_function(f, &theirs)
                    .with_context(|| format!("{}: output {k} = \"{f}\"", kit.name))?;
                if a != b {
                    same = false;
                    break;
                }
            }
            if same {
                found = Some(k.clone());
                break;
            }
        }
        let Some(k) = found else {
            bail!(
                "{}: no output of the kit's {} ({:?}) computes {out} over the inputs {:?}",
                ours.name,
                kit.name,
                kit.outputs,
                inputs
            );
        };
        outputs.push((out, k));
    }
    Ok(PinMap { inputs, outputs })
}

/// The pins of `cell` in a Liberty text: its inputs, its outputs with their
/// functions (each in the file's order) and its pg_pins. Only the cell's own
/// `pin` and `pg_pin` groups count (not groups nested in them). A missing
/// cell, a pin without a direction, or an output without a function is an
/// error.
pub fn liberty_pins(
    text: &str,
    cell: &str,
) -> Result<(Vec<String>, Vec<(String, String)>, Vec<String>)> {
    let head = |l: &str, group: &str| -> Option<String> {
        let t = l.trim();
        let rest = t.strip_prefix(group)?.trim_start().strip_prefix('(')?;
        let (arg, after) = rest.split_once(')')?;
        after
            .trim_start()
            .starts_with('{')
            .then(|| arg.trim().trim_matches('"').to_string())
    };
    let attr = |l: &str, name: &str| -> Option<String> {
        let t = l.trim();
        let rest = t.strip_prefix(name)?.trim_start().strip_prefix(':')?;
        Some(
            rest.trim()
                .trim_end_matches(';')
                .trim()
                .trim_matches('"')
                .to_string(),
        )
    };
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|l| head(l, "cell").as_deref() == Some(cell))
        .with_context(|| format!("no cell {cell}"))?;
    let (mut inputs, mut outputs, mut supplies) = (Vec::new(), Vec::new(), Vec::new());
    // depth 1: inside the cell; depth 2: inside one of its groups
    let mut depth = 0i32;
    let mut current: Option<(String, bool, Option<String>, Option<String>)> = None;
    for (i, l) in lines[start..].iter().enumerate() {
        let ln = start + i + 1;
        if depth == 1 {
            if let Some(p) = head(l, "pin") {
                current = Some((p, false, None, None));
            } else if let Some(p) = head(l, "pg_pin") {
                current = Some((p, true, None, None));
            }
        } else if depth == 2 {
            if let Some((_, _, dir, func)) = current.as_mut() {
                if let Some(d) = attr(l, "direction") {
                    *dir = Some(d);
                } else if let Some(f) = attr(l, "function") {
                    *func = Some(f);
                }
            }
        }
        for c in l.chars() {
            match c {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 1 {
                        if let Some((name, pg, dir, func)) = current.take() {
                            if pg {
                                supplies.push(name);
                            } else {
                                match (dir.as_deref(), func) {
                                    (Some("input"), _) => inputs.push(name),
                                    (Some("output"), Some(f)) => outputs.push((name, f)),
                                    (Some("output"), None) => bail!(
                                        "line {ln}: cell {cell}: output {name} has no function"
                                    ),
                                    (d, _) => bail!(
                                        "line {ln}: cell {cell}: pin {name} has direction {d:?}"
                                    ),
                                }
                            }
                        }
                    }
                }
                _ => {}
            }
        }
        if depth == 0 && i > 0 {
            return Ok((inputs, outputs, supplies));
        }
        if depth < 0 {
            bail!("line {ln}: more closing braces than opening ones in cell {cell}");
        }
    }
    bail!("cell {cell} is not closed before the end of the file")
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = r#"library ("k") {
    cell ("k__fa_1") {
        area : 20.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            internal_power () {
                when : "(B&!CIN)";
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("CIN") {
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
            timing () {
                related_pin : "A";
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
        }
    }
    cell ("k__and2_1") {
        pin ("A") {
            direction : "input";
        }
    }
}
"#;
    const SP: &str = ".subckt k__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n";

    fn fa() -> CellEntry {
        let spec = crate::spec::Spec::load().unwrap();
        spec.cell("rs_ecrl_fa_1").unwrap().clone()
    }

    #[test]
    fn liberty_pins_are_the_cell_s_own_groups_in_order() {
        let (i, o, s) = liberty_pins(LIB, "k__fa_1").unwrap();
        assert_eq!(i, ["A", "B", "CIN"]);
        assert_eq!(
            o.iter().map(|x| x.0.as_str()).collect::<Vec<_>>(),
            ["COUT", "SUM"]
        );
        assert_eq!(o[0].1, "(A&B) | (A&CIN) | (B&CIN)");
        assert_eq!(s, ["VGND", "VNB", "VPB", "VPWR"]);
        assert!(liberty_pins(LIB, "k__nand2_1")
            .unwrap_err()
            .to_string()
            .contains("no cell k__nand2_1"));
        let cut = &LIB[..LIB.find("pin (\"SUM\")").unwrap()];
        assert!(liberty_pins(cut, "k__fa_1")
            .unwrap_err()
            .to_string()
            .contains("not closed"));
        let nofunc = LIB.replace("function : \"(A&!B", "when : \"(A&!B");
        assert!(liberty_pins(&nofunc, "k__fa_1")
            .unwrap_err()
            .to_string()
            .contains("SUM has no function"));
    }

    #[test]
    fn the_adder_maps_by_function_and_a_wrong_function_is_refused() {
        let k =
            KitCell::parse("k__fa_1", SP, Path::new("k.spice"), LIB, Path::new("k.lib")).unwrap();
        assert_eq!(
            k.ports,
            ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
        );
        let m = pin_map(&fa(), &k).unwrap();
        assert_eq!(
            m.inputs,
            [
                ("A".into(), "A".into()),
                ("B".into(), "B".into()),
                ("CI".into(), "CIN".into())
            ]
        );
        // the spec lists S first; the kit file COUT first
        assert_eq!(
            m.outputs,
            [("S".into(), "SUM".into()), ("CO".into(), "COUT".into())]
        );
        assert_eq!(m.kit_pin("CO"), Some("COUT"));
        // a kit sum that is not the XOR of the three: S has no kit output
        let wrong = LIB.replace("(A&B&CIN)\"", "(A&B&!CIN)\"");
        let k = KitCell::parse(
            "k__fa_1",
            SP,
            Path::new("k.spice"),
            &wrong,
            Path::new("k.lib"),
        )
        .unwrap();
        let e = pin_map(&fa(), &k).unwrap_err().to_string();
        assert!(e.contains("computes S"), "{e}");
        // ports that the Liberty file does not list
        let sp = SP.replace(" SUM", " SUM EXTRA");
        assert!(KitCell::parse(
            "k__fa_1",
            &sp,
            Path::new("k.spice"),
            LIB,
            Path::new("k.lib")
        )
        .unwrap_err()
        .to_string()
        .contains("not the SPICE netlist's ports"));
    }

    /// The kit's own files: every cell of spec [energy].kit_same_function
    /// maps onto ours, and the inverter is there.
    #[test]
    fn every_kit_cell_of_the_spec_maps_onto_ours() {
        let spec = crate::spec::Spec::load().unwrap();
        let kit = Kit::from_env().unwrap();
        for (ours, theirs) in &spec.energy.kit_same_function {
            let k = KitCell::read(&kit, theirs).unwrap();
            let m = pin_map(spec.cell(ours).unwrap(), &k).unwrap_or_else(|e| panic!("{e:#}"));
            assert_eq!(m.outputs.len(), spec.cell(ours).unwrap().outputs.len());
        }
        let inv = KitCell::read(&kit, KIT_INVERTER).unwrap();
        assert_eq!(
            (inv.inputs.as_slice(), inv.outputs[0].0.as_str()),
            (&["A".to_string()][..], "Y")
        );
    }
}
