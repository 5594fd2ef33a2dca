//! LEF abstract of the library on lef21: our own SITE (one track wide, one
//! pitch tall) and a MACRO per cell whose pin rectangles are exactly the GDS
//! pin shapes. lef21 3.0.0-pre.2 writes `MACRO name ;`, which OpenROAD and
//! lef21's own reader reject (fixed upstream, unreleased): the text is mended
//! after writing.

use crate::cells::template as tp;
use crate::geom::{Cell, PinUse, Rect};
use crate::tech::Layer;
use anyhow::{Context, Result};
use lef21::*;
use rust_decimal::Decimal;
use std::path::Path;

pub const SITE: &str = "rs_slice";

fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn macro_of(c: &Cell, tap: bool) -> Result<LefMacro> {
    let b = c.boundary();
    let mut m = LefMacro::new(c.name.clone());
    m.class = Some(LefMacroClass::Core { tp: if tap { Some(LefCoreClassType::WellTap) } else { None } });
    m.foreign = Some(LefForeign { cell_name: c.name.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
    m.origin = Some(LefPoint::new(um(0), um(0)));
    m.size = Some((um(b.width()), um(b.height())));
    // No SYMMETRY: a cell is never mirrored (docs/slice.md). Its inputs are on
    // the left edge and its outputs on the right (a flip in x would swap them),
    // and rows stack by translation with VGND at the bottom and the met2 power
    // band at the top (a flip in y would swap those). Without SYMMETRY a
    // placer may use only R0 (N).
    m.symmetry = None;
    m.site = Some(SITE.to_string());
    let mut pin_rects: Vec<(Layer, Rect)> = Vec::new();
    for p in &c.pins {
        let labels: Vec<_> = c.labels.iter().filter(|l| l.text == p.name).collect();
        if labels.is_empty() {
            anyhow::bail!("cell {}: pin {} has no pin shape", c.name, p.name);
        }
        let mut layers = Vec::new();
        for l in labels {
            let lname = l.layer.lef_name().context("pin layer has no LEF name")?;
            layers.push(layer(lname, &[l.pin_rect]));
            pin_rects.push((l.layer, l.pin_rect));
        }
        let (dir, use_) = match p.usage {
            PinUse::Input => (LefPinDirection::Input, LefPinUse::Signal),
            PinUse::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            // The power-clock is the clock of the gate: a clock pin, never a supply.
            PinUse::PowerClock => (LefPinDirection::Input, LefPinUse::Clock),
            PinUse::WellBias => (LefPinDirection::Inout, LefPinUse::Power),
            PinUse::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        m.pins.push(LefPin {
            name: p.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(dir),
            use_: Some(use_),
            shape: if matches!(p.usage, PinUse::Ground) { Some(LefPinShape::Abutment) } else { None },
            ..Default::default()
        });
    }
    // Obstructions: every li1 and met1 shape that is not a pin shape.
    for l in [Layer::Li1, Layer::Met1] {
        let rs: Vec<Rect> = c
            .shapes_on(l)
            .map(|s| s.rect)
            .filter(|r| !pin_rects.iter().any(|(pl, pr)| *pl == l && pr == r))
            .collect();
        if !rs.is_empty() {
            m.obs.push(layer(l.lef_name().unwrap(), &rs));
        }
    }
    Ok(m)
}

/// The LEF text of the library's cells.
pub fn text(cells: &[&Cell], taps: &[&str]) -> Result<String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.sites.push(LefSite {
        name: SITE.to_string(),
        class: LefSiteClass::Core,
        size: (um(tp::SITE_W), um(tp::height(tp::PITCH_TRACKS))),
        // Rows stack by translation only: no mirrored row of this site.
        symmetry: None,
        row_pattern: None,
    });
    for c in cells {
        lib.macros.push(macro_of(c, taps.contains(&c.name.as_str()))?);
    }
    let raw = lib.to_string().map_err(|e| anyhow::anyhow!("lef21 cannot write the LEF: {e:?}"))?;
    Ok(mend(&raw))
}

/// `MACRO name ;` -> `MACRO name`, and the same for `SITE name ;` and its
/// `END name ;` (see the module comment), a blank before every `;`, and no
/// trailing blanks.
pub fn mend(raw: &str) -> String {
    let mut out = String::with_capacity(raw.len());
    let mut site: Option<String> = None;
    for line in raw.lines() {
        let line = line.trim_end();
        let t = line.trim_start();
        let words: Vec<&str> = t.split_whitespace().collect();
        let top_level = !line.starts_with(' ');
        let heading = top_level && matches!(words.as_slice(), ["MACRO", _, ";"] | ["SITE", _, ";"]);
        if heading && words[0] == "SITE" {
            site = Some(words[1].to_string());
        }
        let site_end = top_level && matches!(words.as_slice(), ["END", n, ";"] if Some(n.to_string()) == site);
        if heading || site_end {
            let indent = &line[..line.len() - t.len()];
            out.push_str(indent);
            out.push_str(t.trim_end().trim_end_matches(';').trim_end());
        } else if line.ends_with(';') && !line.ends_with(" ;") {
            // lef21 writes `CLASS CORE;`: LEF tokens are blank-separated.
            out.push_str(&line[..line.len() - 1]);
            out.push_str(" ;");
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    out
}

pub fn write(path: &Path, text: &str) -> Result<()> {
    crate::paths::write_atomic(path, text)
}

#[cfg(test)]
mod tests {
    #[test]
    fn mends_the_macro_line() {
        assert_eq!(super::mend("MACRO rs_x ;\n  CLASS CORE ;\n"), "MACRO rs_x\n  CLASS CORE ;\n");
        assert_eq!(
            super::mend("SITE s ; \n  SIZE 1 BY 2 ;\nEND s ; \nMACRO m ;\n    SITE s ;\nEND m\n"),
            "SITE s\n  SIZE 1 BY 2 ;\nEND s\nMACRO m\n    SITE s ;\nEND m\n"
        );
    }
}
