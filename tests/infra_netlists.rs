//! A netlist that the chain bench or the characterizer simulates names its
//! extraction style in its header, and it is the corner's. A netlist without
//! the header is refused, except the cell's hand schematic named explicitly
//! (--netlist schematics/<cell>.spice), a stand-in without parasitics whose
//! Liberty header says STAND-IN. Fast: every case stops before ngspice.

use rotary_slice::bench::{self, Dut, Point};
use rotary_slice::flow::magic;
use rotary_slice::paths;
use std::path::PathBuf;
use std::process::Command;

const CELL: &str = "rs_ecrl_buf_1";

/// The chain's parameters of the cell on `netlist`.
fn chain_params(p: &Point, netlist: PathBuf) -> anyhow::Result<rotary_slice::bench::chain::ChainParams> {
    let mut d = Dut::cell(&rotary_slice::spec::Spec::load().unwrap(), CELL).unwrap();
    d.netlist = Some(netlist);
    bench::chain_params(&d, p)
}

fn run(name: &str) -> PathBuf {
    paths::run_dir("test-netlists", name).expect("run folder")
}

/// The hand schematic's text with `header` in front, written to `dir/name`.
fn copy_with(dir: &std::path::Path, name: &str, header: &str) -> PathBuf {
    let text = std::fs::read_to_string(paths::schematic(CELL)).unwrap();
    let p = dir.join(name);
    std::fs::write(&p, format!("{header}{text}")).unwrap();
    p
}

fn header(style: &str) -> String {
    format!("* rotary-slice: {} extracted by Magic from /x/a.gds with style {style}, capacitance only (cthresh 0)\n", CELL)
}

#[test]
fn the_header_style_is_read_as_extract_pex_writes_it() {
    assert_eq!(magic::header_style(&header("ngspice(hrhc)")).as_deref(), Some("ngspice(hrhc)"));
    assert_eq!(magic::header_style("* a comment\n\n* another\n.subckt c A\n"), None);
    // only the leading comment block counts
    assert_eq!(magic::header_style(".subckt c A\n* with style ngspice()\n"), None);
}

#[test]
fn the_chain_refuses_a_netlist_that_names_no_style_or_another() {
    let dir = run("chain");
    let tt = Point { corner: "tt".into(), temp_c: 27 };
    let ss = Point { corner: "ss".into(), temp_c: -40 };
    let err = |p: &Point, f: PathBuf| format!("{:#}", chain_params(p, f).unwrap_err());
    // no header: a copy of the schematic is not the stand-in
    let bare = copy_with(&dir, "copy.spice", "");
    let e = err(&tt, bare.clone());
    assert!(e.contains("copy.spice") && e.contains("names no extraction style") && e.contains("schematics/rs_ecrl_buf_1.spice"), "{e}");
    // another corner's style; the right one is taken
    let hrhc = copy_with(&dir, "hrhc.spice", &header("ngspice(hrhc)"));
    let e = err(&tt, hrhc.clone());
    assert!(e.contains("hrhc.spice: extracted with style ngspice(hrhc), but corner tt uses ngspice()"), "{e}");
    chain_params(&ss, hrhc).expect("ss is extracted with ngspice(hrhc)");
    chain_params(&tt, copy_with(&dir, "nominal.spice", &header("ngspice()"))).expect("tt: ngspice()");
    // the hand schematic itself, named: the stand-in
    chain_params(&tt, paths::schematic(CELL)).expect("the hand schematic as a stand-in");
    // and on the command line, before any run
    let out = Command::new(env!("CARGO_BIN_EXE_rotary"))
        .args(["sim", "chain", "--cell", CELL, "--corner", "tt", "--temp", "27", "--netlist", bare.to_str().unwrap()])
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && text.contains("names no extraction style"), "{text}");
}

#[test]
fn the_characterizer_refuses_a_netlist_that_names_no_style_and_writes_nothing() {
    let dir = run("charz");
    let bare = copy_with(&dir, "copy.spice", "");
    let lib = dir.join("out.lib");
    // ff: a point that no test characterizes (its run folder is this command's alone)
    let out = Command::new(env!("CARGO_BIN_EXE_rotary"))
        .args(["lib", "characterize", "--corner", "ff", "--temp", "27", "--netlist", bare.to_str().unwrap(), "--out", lib.to_str().unwrap()])
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && text.contains("copy.spice") && text.contains("names no extraction style"), "{text}");
    assert!(!lib.exists() && !dir.join("out.lib.partial").exists(), "a Liberty file was written");
    // another style is refused too
    let hrhc = copy_with(&dir, "hrhc.spice", &header("ngspice(hrhc)"));
    let e = format!("{:#}", rotary_slice::charz::check_style(&std::fs::read_to_string(&hrhc).unwrap(), "rs_ecrl_buf_1", &rotary_slice::charz::Point::new("ff", 27).unwrap(), "hrhc.spice").unwrap_err());
    assert!(e.contains("but corner ff uses ngspice(lrlc)"), "{e}");
}
