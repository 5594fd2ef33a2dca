//! The hand-written schematics in schematics/*.spice: a small reader for the
//! subset we write (one or more .subckt, X lines for kit devices and for
//! sub-cells, `+` continuations, `*` comments). The generator draws from it and
//! every other view is checked against it.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// A kit transistor (sky130_fd_pr__nfet_01v8, __pfet_01v8, __nfet_01v8_lvt, ...).
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w_um: f64,
    pub l_um: f64,
}

impl Device {
    pub fn is_pfet(&self) -> bool {
        self.model.contains("pfet")
    }
}

/// An instance of another subckt.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub conns: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
}

impl Subckt {
    /// Every net named by a pin or a device terminal, sorted.
    pub fn nets(&self) -> Vec<String> {
        let mut n: Vec<String> = self.pins.clone();
        for d in &self.devices {
            n.extend([d.d.clone(), d.g.clone(), d.s.clone(), d.b.clone()]);
        }
        for i in &self.instances {
            n.extend(i.conns.iter().cloned());
        }
        n.sort();
        n.dedup();
        n
    }
}

/// All subckts of a file, by name.
pub fn read(path: &Path) -> Result<BTreeMap<String, Subckt>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the schematic", path.display()))?;
    parse(&text).with_context(|| format!("{}: bad schematic", path.display()))
}

/// One subckt from a file, which must hold it.
pub fn read_cell(path: &Path, cell: &str) -> Result<Subckt> {
    let all = read(path)?;
    all.get(cell).cloned().with_context(|| {
        format!(
            "schematic {} has no .subckt {cell} (it holds: {})",
            path.display(),
            if all.is_empty() { "no .subckt at all".to_string() } else { all.keys().cloned().collect::<Vec<_>>().join(" ") }
        )
    })
}

fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let line = raw.split('$').next().unwrap_or("").trim_end();
        let t = line.trim_start();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            match out.last_mut() {
                Some(last) => {
                    last.1.push(' ');
                    last.1.push_str(rest.trim());
                }
                None => out.push((i + 1, rest.trim().to_string())),
            }
        } else {
            out.push((i + 1, t.to_string()));
        }
    }
    out
}

pub fn parse(text: &str) -> Result<BTreeMap<String, Subckt>> {
    let mut cells = BTreeMap::new();
    let mut cur: Option<Subckt> = None;
    for (lineno, line) in logical_lines(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" {
            if cur.is_some() {
                bail!("line {lineno}: .subckt inside another .subckt");
            }
            if words.len() < 2 {
                bail!("line {lineno}: .subckt without a name");
            }
            let pins = words[2..].iter().filter(|w| !w.contains('=')).map(|s| s.to_string()).collect();
            cur = Some(Subckt { name: words[1].to_string(), pins, devices: vec![], instances: vec![] });
        } else if head == ".ends" {
            let c = cur.take().with_context(|| format!("line {lineno}: .ends without .subckt"))?;
            cells.insert(c.name.clone(), c);
        } else if head.starts_with('x') {
            let c = cur.as_mut().with_context(|| format!("line {lineno}: instance outside a .subckt"))?;
            let (conns, params): (Vec<&str>, Vec<&str>) = words[1..].iter().partition(|w| !w.contains('='));
            if conns.is_empty() {
                bail!("line {lineno}: instance {} has no cell", words[0]);
            }
            let model = conns[conns.len() - 1].to_string();
            let nets: Vec<String> = conns[..conns.len() - 1].iter().map(|s| s.to_string()).collect();
            if model.starts_with("sky130_fd_pr__") {
                if nets.len() != 4 {
                    bail!("line {lineno}: device {} needs 4 terminals (d g s b), has {}", words[0], nets.len());
                }
                let mut w = None;
                let mut l = None;
                for p in params {
                    let (k, v) = p.split_once('=').unwrap();
                    let v: f64 = v.parse().with_context(|| format!("line {lineno}: bad number in {p}"))?;
                    match k.to_ascii_lowercase().as_str() {
                        "w" => w = Some(v),
                        "l" => l = Some(v),
                        _ => {}
                    }
                }
                c.devices.push(Device {
                    name: words[0].to_string(),
                    model,
                    d: nets[0].clone(),
                    g: nets[1].clone(),
                    s: nets[2].clone(),
                    b: nets[3].clone(),
                    w_um: w.with_context(|| format!("line {lineno}: device {} has no w=", words[0]))?,
                    l_um: l.with_context(|| format!("line {lineno}: device {} has no l=", words[0]))?,
                });
            } else {
                c.instances.push(Instance { name: words[0].to_string(), cell: model, conns: nets });
            }
        } else if head.starts_with('.') {
            // .include and the like are not used in hand schematics; ignore other dot cards.
        } else {
            bail!("line {lineno}: unexpected card '{}'", words[0]);
        }
    }
    if let Some(c) = cur {
        bail!("subckt {} has no .ends", c.name);
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn reads_the_buffer() {
        let c = read_cell(&crate::paths::schematic("rs_ecrl_buf_1"), "rs_ecrl_buf_1").unwrap();
        assert_eq!(c.pins, ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"]);
        assert_eq!(c.devices.len(), 4);
        assert_eq!(c.devices.iter().filter(|d| d.is_pfet()).count(), 2);
    }
    #[test]
    fn rejects_a_device_with_three_terminals() {
        let e = parse(".subckt c a b\nXM1 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n").unwrap_err();
        assert!(format!("{e:#}").contains("4 terminals"));
    }
}
