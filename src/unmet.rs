//! UNMET.md: the one list of figures not yet met, printed by CI.
//!
//! A check of a figure always runs and measures. If the figure misses its
//! limit, the test fails unless UNMET.md lists the figure's id; if UNMET.md
//! lists an id whose figure is met, the test fails too (the row must go).
//! Rows are table lines whose first cell is the id in backticks:
//! | `ecrl-swing-end-of-hold/rs_ecrl_buf_1` | ... |

use anyhow::{bail, Result};

/// The ids listed in UNMET.md.
pub fn listed() -> Vec<String> {
    let path = crate::paths::root().join("UNMET.md");
    let text = std::fs::read_to_string(path).unwrap_or_default();
    text.lines()
        .filter_map(|l| {
            let l = l.trim();
            let first = l.strip_prefix('|')?.split('|').next()?.trim();
            let id = first.strip_prefix('`')?.strip_suffix('`')?;
            Some(id.to_string())
        })
        .collect()
}

/// The verdict on one figure: Ok when met and not listed, or missed and
/// listed (printed as UNMET); an error otherwise.
pub fn judge(id: &str, met: bool, detail: &str) -> Result<()> {
    let is_listed = listed().iter().any(|x| x == id);
    match (met, is_listed) {
        (true, false) => Ok(()),
        (false, true) => {
            println!("UNMET {id}: {detail}");
            Ok(())
        }
        (false, false) => bail!("{id} not met and not in UNMET.md: {detail}"),
        (true, true) => bail!("{id} is met but still listed in UNMET.md: remove the row ({detail})"),
    }
}
