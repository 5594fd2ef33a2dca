//! The command groups of `rotary`. Each group lives in a module of its own;
//! the arguments of every command are parsed here with clap (derive) before
//! anything runs, so that a mistyped option or sub-command starts no run.
//!
//!   rotary [--kit sky130A] <build|signoff|sim|lib|ci> <command> [--option value ...]
//!   rotary --help, rotary <group> --help, rotary <group> <command> --help
use anyhow::{anyhow, Result};
use clap::{CommandFactory, Parser, Subcommand};

pub mod build;
pub mod ci;
pub mod lib;
pub mod signoff;
pub mod sim;

/// rotary-slice: SKY130 charge-recovery (ECRL) cells, drawn, signed off and characterized.
///
/// Run it from a clone: `make` builds it into target/release/rotary. Paths are
/// relative to the clone (or $ROTARY_ROOT). `rotary <group> --help` lists a
/// group's commands, `rotary <group> <command> --help` their options.
#[derive(Debug, Parser)]
#[command(name = "rotary", version, propagate_version = true, subcommand_required = true, arg_required_else_help = true)]
pub struct Cli {
    /// The process kit. Only sky130A (under $PDK_ROOT) is known: any other name
    /// stops with an error containing `nokit` before anything runs.
    #[arg(long, global = true, value_name = "KIT")]
    pub kit: Option<String>,
    #[command(subcommand)]
    pub group: Group,
}

#[derive(Debug, Subcommand)]
pub enum Group {
    /// Draw the cells and write their views (GDS, Magic, LEF, build/manifest.json).
    #[command(subcommand)]
    Build(build::Cmd),
    /// Sign-off checks on any GDS: DRC, LVS, extraction, LEF, XOR.
    #[command(subcommand)]
    Signoff(signoff::Cmd),
    /// Simulation benches: the chain of every logic cell, the reports, the independent bench.
    #[command(subcommand)]
    Sim(sim::Cmd),
    /// Characterization and Liberty files.
    #[command(subcommand)]
    Lib(lib::Cmd),
    /// What CI judges about its own run (the CPU budget of make test).
    #[command(subcommand)]
    Ci(ci::Cmd),
}

/// Parses the arguments (without the program name). An unknown option or
/// sub-command is an error whose text names the valid ones; `--help` is an
/// error of kind DisplayHelp that carries the usage (clap's convention).
pub fn parse(args: &[String]) -> std::result::Result<Cli, clap::Error> {
    Cli::try_parse_from(std::iter::once("rotary".to_string()).chain(args.iter().cloned()))
}

/// Runs parsed arguments: the kit first (an unknown kit stops with `nokit`),
/// then the group's command.
pub fn run(cli: Cli) -> Result<()> {
    if let Some(k) = &cli.kit {
        crate::kit::Kit::find(k)?;
    }
    match cli.group {
        Group::Build(c) => build::run(c),
        Group::Signoff(c) => signoff::run(c),
        Group::Sim(c) => sim::run(c),
        Group::Lib(c) => lib::run(c),
        Group::Ci(c) => ci::run(c),
    }
}

/// `rotary <args>` as a function, for tests of the command line: a parse
/// error, help included, is an error here. Stages never call it: they call
/// each other's functions (e.g. views::library::draw_and_write).
pub fn main(args: &[String]) -> Result<()> {
    let cli = parse(args).map_err(|e| anyhow!("{}", explain(&e, args)))?;
    run(cli)
}

/// The text of a parse error: clap's message, then, for an unknown option,
/// sub-command or missing sub-command, the valid ones of the command it was
/// given to.
pub fn explain(e: &clap::Error, args: &[String]) -> String {
    use clap::error::{ContextKind, ContextValue, ErrorKind};
    let mut s = e.render().to_string().trim_end().to_string();
    let (path, cmd) = deepest(args);
    let what = |k: ContextKind| match e.get(k) {
        Some(ContextValue::String(v)) => v.clone(),
        Some(ContextValue::Strings(v)) => v.join(" "),
        _ => String::new(),
    };
    let subs = || cmd.get_subcommands().filter(|c| !c.is_hide_set() && c.get_name() != "help").map(|c| c.get_name().to_string()).collect::<Vec<_>>().join(", ");
    let opts = || {
        cmd.get_arguments()
            .filter(|a| !a.is_hide_set())
            .filter_map(|a| a.get_long().map(|l| format!("--{l}")))
            .collect::<Vec<_>>()
            .join(", ")
    };
    match e.kind() {
        ErrorKind::InvalidSubcommand => {
            s.push_str(&format!("\n{path}: unknown sub-command '{}'; the valid ones: {}", what(ContextKind::InvalidSubcommand), subs()));
        }
        ErrorKind::UnknownArgument if cmd.has_subcommands() => {
            s.push_str(&format!(
                "\n{path}: unknown option or sub-command '{}'; the valid sub-commands: {}; options: {}",
                what(ContextKind::InvalidArg),
                subs(),
                opts()
            ));
        }
        ErrorKind::UnknownArgument => {
            s.push_str(&format!("\n{path}: unknown option '{}'; the valid ones: {}", what(ContextKind::InvalidArg), opts()));
        }
        ErrorKind::MissingSubcommand | ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand if cmd.has_subcommands() => {
            s.push_str(&format!("\n{path}: give a sub-command: {}", subs()));
        }
        _ => {}
    }
    s
}

/// The deepest command that the arguments name (`rotary sim chain ...` ->
/// ("rotary sim chain", its clap Command)).
fn deepest(args: &[String]) -> (String, clap::Command) {
    let mut cmd = Cli::command();
    // built, so that the global --kit is an argument of every sub-command
    cmd.build();
    let mut path = "rotary".to_string();
    for a in args {
        if a.starts_with('-') {
            continue;
        }
        let Some(sub) = cmd.find_subcommand(a).cloned() else { continue };
        path.push(' ');
        path.push_str(sub.get_name());
        cmd = sub;
    }
    (path, cmd)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn err(args: &[&str]) -> String {
        let a: Vec<String> = args.iter().map(|s| s.to_string()).collect();
        let e = parse(&a).expect_err("a parse error");
        explain(&e, &a)
    }

    #[test]
    fn the_command_tree_is_consistent() {
        Cli::command().debug_assert();
    }

    #[test]
    fn unknown_sub_commands_and_options_name_the_valid_ones() {
        let t = err(&["sim", "chian"]);
        assert!(t.contains("rotary sim: unknown sub-command 'chian'; the valid ones: chain, report, parasitics, resim"), "{t}");
        let t = err(&["sim", "chain", "--bogus", "x"]);
        assert!(t.contains("rotary sim chain: unknown option '--bogus'") && t.contains("--corner") && t.contains("--netlist"), "{t}");
        let t = err(&["bild"]);
        assert!(t.contains("unknown sub-command 'bild'") && t.contains("build, signoff, sim, lib, ci"), "{t}");
        let t = err(&["lib", "characterize", "--tmep", "27"]);
        assert!(t.contains("rotary lib characterize: unknown option '--tmep'") && t.contains("--temp"), "{t}");
        let t = err(&["build"]);
        assert!(t.contains("cells, cell, lef"), "{t}");
    }

    #[test]
    fn the_kit_is_an_option_of_every_command() {
        for args in [
            vec!["build", "cells", "--kit", "k"],
            vec!["signoff", "drc", "--gds", "f.gds", "--top", "t", "--kit", "k"],
            vec!["sim", "chain", "--kit", "k"],
            vec!["lib", "all", "--kit", "k"],
            vec!["ci", "cpu-budget", "--cpu-seconds", "1", "--kit", "k"],
            vec!["--kit", "k", "sim", "report"],
        ] {
            let a: Vec<String> = args.iter().map(|s| s.to_string()).collect();
            let c = parse(&a).unwrap_or_else(|e| panic!("{args:?}: {}", explain(&e, &a)));
            assert_eq!(c.kit.as_deref(), Some("k"), "{args:?}");
        }
    }
}
