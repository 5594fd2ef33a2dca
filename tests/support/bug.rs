//! How a planted copy says that it is a deliberate test bug.
//!
//! Every file that a test writes with a fault planted in it (a patch applied to
//! a copy, never a switch of the product) carries these marks, so that nobody
//! can take it for a file of the library:
//! - text views (SPICE, LEF, Liberty, Verilog, Tcl, SDC): the first comment
//!   lines, in the view's own comment syntax (`header`, `marked`);
//! - GDS: the file name, the library name and the top cell's name all start
//!   with `PREFIX`, and the top cell holds a text label `LABEL` on the kit's
//!   text layer (text.drawing, 83/44), which no sign-off tool reads as a net.

/// What every planted file name, GDS library and planted top cell starts with.
pub const PREFIX: &str = "test_bug_";
/// The words that open every planted copy's first comment line.
pub const WORDS: &str = "DELIBERATE TEST BUG";
/// The text label of a planted GDS top cell (no blanks: one GDS text string).
pub const LABEL: &str = "DELIBERATE_TEST_BUG";
/// The kit's text layer (text.drawing), for the label.
pub const TEXT_LAYER: (i16, i16) = (83, 44);

/// The comment syntax of a text view.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Syntax {
    /// `* ...` (SPICE netlists)
    Spice,
    /// `# ...` (LEF, Tcl, SDC, Makefiles, TOML)
    Hash,
    /// `/* ... */` (Liberty)
    Block,
    /// `// ...` (Verilog)
    Slashes,
}

/// The first comment lines of a planted copy: that it is a deliberate test
/// bug, what was planted and which test planted it.
pub fn header(syntax: Syntax, fault: &str, test: &str) -> String {
    let lines = [
        format!("{WORDS}: a copy with a fault planted on purpose; not a file of the library."),
        format!("Fault: {fault}."),
        format!("Planted by the test {test}, which must see its check fail on this copy."),
    ];
    match syntax {
        Syntax::Spice => lines.iter().map(|l| format!("* {l}\n")).collect(),
        Syntax::Hash => lines.iter().map(|l| format!("# {l}\n")).collect(),
        Syntax::Slashes => lines.iter().map(|l| format!("// {l}\n")).collect(),
        Syntax::Block => format!("/* {}\n */\n", lines.join("\n   ")),
    }
}

/// `text` with the header put in front of it.
pub fn marked(syntax: Syntax, fault: &str, test: &str, text: &str) -> String {
    format!("{}{text}", header(syntax, fault, test))
}

/// The name of a planted copy of `name` (a file, a GDS library or top cell):
/// `test_bug_<fault>_<name>`.
pub fn name(fault: &str, name: &str) -> String {
    format!("{PREFIX}{fault}_{name}")
}

/// The text label of a planted GDS top cell: `LABEL` on the kit's text layer,
/// at the cell's origin.
pub fn gds_label() -> gds21::GdsElement {
    gds21::GdsElement::GdsTextElem(gds21::GdsTextElem {
        string: LABEL.into(),
        layer: TEXT_LAYER.0,
        texttype: TEXT_LAYER.1,
        xy: gds21::GdsPoint::new(0, 0),
        ..Default::default()
    })
}

/// Marks a planted GDS copy read with gds21: its cell `cell` renamed
/// `test_bug_<fault>_<cell>` (the top of the copy: nothing references it),
/// the label added to it, the library named `test_bug_<fault>`. Returns the
/// new top cell's name.
pub fn mark_gds(lib: &mut gds21::GdsLibrary, fault: &str, cell: &str) -> String {
    let top = name(fault, cell);
    let s = lib.structs.iter_mut().find(|s| s.name == cell).unwrap_or_else(|| panic!("no cell {cell} to mark"));
    s.name = top.clone();
    s.elems.push(gds_label());
    lib.name = format!("{PREFIX}{fault}");
    top
}

/// True when `text` opens with the header (after nothing but blank lines).
pub fn is_marked(text: &str) -> bool {
    let first = text.lines().map(str::trim).find(|l| !l.is_empty()).unwrap_or("");
    let body = first.trim_start_matches(|c: char| "*#/ ".contains(c));
    body.starts_with(WORDS)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_syntax_opens_with_the_words() {
        for s in [Syntax::Spice, Syntax::Hash, Syntax::Block, Syntax::Slashes] {
            let t = marked(s, "one delay halved", "lib_liberty", "body\n");
            assert!(is_marked(&t), "{s:?}: {t}");
            assert!(t.ends_with("body\n"));
        }
        assert!(!is_marked("* a library netlist\n"));
    }
}
