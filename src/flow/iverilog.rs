//! Wrapper of Icarus Verilog (see flow/mod.rs): compile sources with
//! `iverilog -g2012 -gspecify` in a run folder, run the result with `vvp`, and
//! hand back the lines the testbench printed. Exit codes are checked, and the
//! caller must also find its own end marker in the output (a testbench that
//! stopped early prints nothing wrong, just too little).

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// What the simulation printed on stdout, line by line.
#[derive(Debug, Clone)]
pub struct Printed {
    pub lines: Vec<String>,
    pub dir: PathBuf,
}

/// Compiles `sources` (copied into `dir`) with the top module `top` and runs it.
pub fn run(dir: &Path, sources: &[PathBuf], top: &str) -> Result<Printed> {
    std::fs::create_dir_all(dir)?;
    let mut names = Vec::new();
    for s in sources {
        let name = s.file_name().with_context(|| format!("{}: no file name", s.display()))?;
        let to = dir.join(name);
        if s != &to {
            std::fs::copy(s, &to).with_context(|| format!("{}: cannot read the Verilog source", s.display()))?;
        }
        names.push(name.to_string_lossy().to_string());
    }
    let out = std::process::Command::new("iverilog")
        .args(["-g2012", "-gspecify", "-s", top, "-o", "sim.vvp"])
        .args(&names)
        .current_dir(dir)
        .output()
        .context("cannot start iverilog (is it on PATH?)")?;
    let err = String::from_utf8_lossy(&out.stderr).to_string();
    std::fs::write(dir.join("iverilog.err"), &err)?;
    if !out.status.success() || !dir.join("sim.vvp").is_file() {
        bail!("iverilog in {} failed: {}", dir.display(), err.lines().take(5).collect::<Vec<_>>().join(" | "));
    }
    let out = std::process::Command::new("vvp")
        .args(["-n", "sim.vvp"])
        .current_dir(dir)
        .output()
        .context("cannot start vvp")?;
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    std::fs::write(dir.join("vvp.out"), &stdout)?;
    if !out.status.success() {
        bail!("vvp in {} exited {:?}", dir.display(), out.status.code());
    }
    Ok(Printed { lines: stdout.lines().map(|l| l.to_string()).collect(), dir: dir.to_path_buf() })
}
