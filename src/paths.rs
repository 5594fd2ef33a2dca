//! Where things live in the repository. Every path is relative to the
//! repository root, which is found from $ROTARY_ROOT or the crate's manifest dir.

use std::path::{Path, PathBuf};

/// The repository root.
pub fn root() -> PathBuf {
    if let Ok(r) = std::env::var("ROTARY_ROOT") {
        return PathBuf::from(r);
    }
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// build/ : generated layout, extraction, runs (never committed).
pub fn build() -> PathBuf {
    root().join("build")
}

/// A run folder of its own for one worker: build/runs/<step>/<name>.
/// It is emptied first so that no stale output can look good.
pub fn run_dir(step: &str, name: &str) -> std::io::Result<PathBuf> {
    let d = build().join("runs").join(step).join(name);
    if d.exists() {
        std::fs::remove_dir_all(&d)?;
    }
    std::fs::create_dir_all(&d)?;
    Ok(d)
}

pub fn schematic(cell: &str) -> PathBuf {
    root().join("schematics").join(format!("{cell}.spice"))
}
pub fn gds(cell: &str) -> PathBuf {
    build().join("gds").join(format!("{cell}.gds"))
}
pub fn mag(cell: &str) -> PathBuf {
    build().join("mag").join(format!("{cell}.mag"))
}
/// The committed LEF of the whole library (SITE and every MACRO).
pub fn lef() -> PathBuf {
    root().join("lef").join("rotary_slice_sky130.lef")
}
/// Magic extraction for LVS: build/lvs/<cell>.spice
pub fn lvs_spice(cell: &str) -> PathBuf {
    build().join("lvs").join(format!("{cell}.spice"))
}
/// Magic extraction with parasitic capacitance at an RC corner: build/pex/<corner>/<cell>.spice
pub fn pex_spice(corner: &str, cell: &str) -> PathBuf {
    build().join("pex").join(corner).join(format!("{cell}.spice"))
}
/// A kit cell's extraction with parasitics at `corner`, in our style:
/// build/pex/<corner>/kit/<kit cell>.spice (never committed).
pub fn kit_pex_spice(corner: &str, kit_cell: &str) -> PathBuf {
    build().join("pex").join(corner).join("kit").join(format!("{kit_cell}.spice"))
}
/// Liberty of the library at one corner and temperature, committed:
/// liberty/rotary_slice_sky130__<corner>_<temp>.lib, temp as n40C, 027C, 125C.
pub fn liberty(corner: &str, temp_c: i32) -> PathBuf {
    root().join("liberty").join(format!("rotary_slice_sky130__{corner}_{}.lib", temp_tag(temp_c)))
}
pub fn temp_tag(temp_c: i32) -> String {
    if temp_c < 0 {
        format!("n{:02}C", -temp_c)
    } else {
        format!("{:03}C", temp_c)
    }
}
pub fn verilog(cell: &str) -> PathBuf {
    root().join("verilog").join(format!("{cell}.v"))
}
pub fn report_json(cell: &str) -> PathBuf {
    root().join("reports").join(format!("{cell}.json"))
}
pub fn report_md(cell: &str) -> PathBuf {
    root().join("reports").join(format!("{cell}.md"))
}
pub fn spec() -> PathBuf {
    root().join("tests").join("fixtures").join("spec.toml")
}
/// The Python of the project's venv (z3-solver, ortools), made by `make venv`.
pub fn venv_python() -> PathBuf {
    root().join(".venv").join("bin").join("python")
}

/// Writes a file through a temporary name beside it, so that a failed or
/// interrupted run never leaves a half-written file that looks complete.
pub fn write_atomic(path: &Path, bytes: impl AsRef<[u8]>) -> anyhow::Result<()> {
    use anyhow::Context;
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d).with_context(|| format!("{}: cannot create folder", d.display()))?;
    }
    let mut name = path.file_name().unwrap_or_default().to_os_string();
    name.push(".partial");
    let tmp = path.with_file_name(name);
    std::fs::write(&tmp, bytes).with_context(|| format!("{}: cannot write", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("{}: cannot rename into place", path.display()))?;
    Ok(())
}
