//! `rotary ci ...`: what CI judges about its own run.
//!
//!   rotary ci cpu-budget --cpu-seconds N
//!       the CPU time (user + sys) of `make test`, measured by .ci/run, against
//!       the spec's budget [ci] time_limit_min x plan_cores x 0.8 CPU-minutes;
//!       over it, UNMET.md must list `ci-cpu-time` with the measured figure.

use anyhow::{bail, Result};
use clap::Subcommand;

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// Judge the CPU time of `make test` against the budget (exits non-zero on a
    /// miss that UNMET.md does not list, or lists as better than measured).
    CpuBudget {
        /// user + sys CPU seconds of make test and every process it ran.
        #[arg(long, value_name = "SECONDS")]
        cpu_seconds: f64,
    },
}

pub fn run(cmd: Cmd) -> Result<()> {
    match cmd {
        Cmd::CpuBudget { cpu_seconds } => {
            if !cpu_seconds.is_finite() || cpu_seconds < 0.0 {
                bail!("--cpu-seconds {cpu_seconds}: not a CPU time (a number of seconds, 0 or more)");
            }
            let spec = crate::spec::Spec::load()?;
            let f = crate::ci::cpu_figure(cpu_seconds, &spec.ci);
            println!(
                "ci: CPU time of make test (user + sys): {:.1} CPU-min; budget {:.1} CPU-min ({} min x {} cores x 0.8)",
                cpu_seconds / 60.0,
                spec.ci.cpu_budget_min(),
                spec.ci.time_limit_min,
                spec.ci.plan_cores
            );
            crate::unmet::judge(&f)
        }
    }
}
