//! SKY130 technology data: the kit's layers under their own names and GDS
//! numbers, and the design rules the generator relies on, as named data under
//! the kit's rule names (periphery rules of the SkyWater design manual, the
//! same names Magic and the KLayout deck report).

use crate::geom::Nm;

/// Kit layers, drawing purpose unless named otherwise.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    /// Label-only stand-in for the p-substrate (pwell label 64/59, pin 122/16).
    Pwell,
    Diff,
    Tap,
    Nsdm,
    Psdm,
    Poly,
    Npc,
    Licon,
    Li1,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    /// prBoundary: the abutment box.
    Boundary,
}

impl Layer {
    pub const ALL: [Layer; 17] = [
        Layer::Nwell,
        Layer::Pwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Poly,
        Layer::Npc,
        Layer::Licon,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Boundary,
    ];

    /// The kit's layer name.
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Poly => "poly",
            Layer::Npc => "npc",
            Layer::Licon => "licon1",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via1 => "via",
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Boundary => "prBoundary",
        }
    }

    /// GDS (layer, datatype) of the drawing purpose.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Pwell => (64, 44),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Boundary => (235, 4),
        }
    }

    /// GDS (layer, texttype) of labels on this layer.
    pub fn gds_label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Nwell => Some((64, 5)),
            Layer::Pwell => Some((64, 59)),
            Layer::Li1 => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            _ => None,
        }
    }

    /// GDS (layer, datatype) of the pin purpose.
    pub fn gds_pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Nwell => Some((64, 16)),
            Layer::Pwell => Some((122, 16)),
            Layer::Li1 => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            _ => None,
        }
    }

    /// The routing layer name the kit's tech LEF uses.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Nwell => Some("nwell"),
            Layer::Pwell => Some("pwell"),
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Mcon => Some("mcon"),
            Layer::Via1 => Some("via"),
            Layer::Via2 => Some("via2"),
            _ => None,
        }
    }
}

/// One design rule under the kit's name.
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub nm: Nm,
    pub what: &'static str,
}

/// The rules the generator draws to. Values from the SkyWater SKY130
/// periphery rules (the same numbers the kit's KLayout deck checks).
pub const RULES: &[Rule] = &[
    Rule { name: "nwell.1", nm: 840, what: "nwell width" },
    Rule { name: "nwell.2a", nm: 1270, what: "nwell spacing" },
    Rule { name: "difftap.1", nm: 150, what: "diff/tap width" },
    Rule { name: "difftap.2", nm: 420, what: "transistor width (diff across a 1.8 V gate)" },
    Rule { name: "difftap.3", nm: 270, what: "diff/tap spacing" },
    Rule { name: "difftap.8", nm: 180, what: "nwell enclosure of p+ diff" },
    Rule { name: "difftap.9", nm: 340, what: "nwell spacing to n+ diff" },
    Rule { name: "difftap.10", nm: 180, what: "nwell enclosure of n+ tap" },
    Rule { name: "difftap.11", nm: 130, what: "nwell spacing to p+ tap" },
    Rule { name: "poly.1a", nm: 150, what: "poly width (gate length)" },
    Rule { name: "poly.2", nm: 210, what: "poly spacing" },
    Rule { name: "poly.4", nm: 75, what: "poly spacing to diff" },
    Rule { name: "poly.7", nm: 250, what: "diff extension past gate" },
    Rule { name: "poly.8", nm: 130, what: "poly end-cap past diff" },
    Rule { name: "licon.1", nm: 170, what: "licon size" },
    Rule { name: "licon.2", nm: 170, what: "licon spacing" },
    Rule { name: "licon.5a", nm: 40, what: "diff enclosure of licon" },
    Rule { name: "licon.5c", nm: 60, what: "diff enclosure of licon, two opposite sides" },
    Rule { name: "licon.7", nm: 120, what: "tap enclosure of licon, one direction" },
    Rule { name: "licon.8", nm: 50, what: "poly enclosure of licon" },
    Rule { name: "licon.8a", nm: 80, what: "poly enclosure of licon, two opposite sides" },
    Rule { name: "licon.11", nm: 55, what: "licon on diff spacing to gate" },
    Rule { name: "licon.9", nm: 110, what: "poly licon spacing to psdm" },
    Rule { name: "licon.14", nm: 190, what: "poly licon spacing to diff" },
    Rule { name: "licon.15", nm: 100, what: "npc enclosure of poly licon" },
    Rule { name: "npc.1", nm: 270, what: "npc width" },
    Rule { name: "npc.2", nm: 270, what: "npc spacing" },
    Rule { name: "nsd.1", nm: 380, what: "nsdm/psdm width" },
    Rule { name: "nsd.2", nm: 380, what: "nsdm/psdm spacing" },
    Rule { name: "nsd.5a", nm: 125, what: "implant enclosure of diff/tap" },
    Rule { name: "li.1", nm: 170, what: "li1 width" },
    Rule { name: "li.3", nm: 170, what: "li1 spacing" },
    Rule { name: "li.5", nm: 80, what: "li1 enclosure of licon, two opposite sides" },
    Rule { name: "li.6", nm: 56_100, what: "li1 area (nm^2)" },
    Rule { name: "ct.1", nm: 170, what: "mcon size" },
    Rule { name: "ct.2", nm: 190, what: "mcon spacing" },
    Rule { name: "m1.1", nm: 140, what: "met1 width" },
    Rule { name: "m1.2", nm: 140, what: "met1 spacing" },
    Rule { name: "m1.4", nm: 30, what: "met1 enclosure of mcon" },
    Rule { name: "m1.5", nm: 60, what: "met1 enclosure of mcon, two opposite sides" },
    Rule { name: "m1.6", nm: 83_000, what: "met1 area (nm^2)" },
    Rule { name: "via.1a", nm: 150, what: "via size" },
    Rule { name: "via.2", nm: 170, what: "via spacing" },
    Rule { name: "via.4a", nm: 55, what: "met1 enclosure of via" },
    Rule { name: "via.5a", nm: 85, what: "met1 enclosure of via, two opposite sides" },
    Rule { name: "m2.1", nm: 140, what: "met2 width" },
    Rule { name: "m2.2", nm: 140, what: "met2 spacing" },
    Rule { name: "m2.4", nm: 55, what: "met2 enclosure of via" },
    Rule { name: "m2.5", nm: 85, what: "met2 enclosure of via, two opposite sides" },
    Rule { name: "m2.6", nm: 67_600, what: "met2 area (nm^2)" },
    Rule { name: "via2.1a", nm: 200, what: "via2 size" },
    Rule { name: "via2.2", nm: 200, what: "via2 spacing" },
    Rule { name: "via2.4", nm: 40, what: "met2 enclosure of via2" },
    Rule { name: "via2.5", nm: 85, what: "met2 enclosure of via2, two opposite sides" },
    Rule { name: "m3.1", nm: 300, what: "met3 width" },
    Rule { name: "m3.2", nm: 300, what: "met3 spacing" },
    Rule { name: "m3.4", nm: 65, what: "met3 enclosure of via2" },
];

/// The value of a rule by its kit name. Panics on an unknown name: a typo in
/// the generator is a bug, not an input error.
pub fn rule(name: &str) -> Nm {
    RULES.iter().find(|r| r.name == name).unwrap_or_else(|| panic!("no rule {name}")).nm
}

/// The manufacturing grid (spec [slice].manufacturing_grid_um).
pub const GRID: Nm = 5;

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn rules_are_named_once_and_on_grid() {
        for (i, r) in RULES.iter().enumerate() {
            assert!(RULES[i + 1..].iter().all(|o| o.name != r.name), "{} twice", r.name);
            assert_eq!(r.nm % GRID, 0, "{} off grid", r.name);
        }
        assert_eq!(rule("poly.2"), 210);
        assert_eq!(rule("difftap.3"), 270);
    }
}
