//! The placement model of a two-strip cell (pull-down strip of nfets at the
//! bottom, pull-up strip of pfets above, the data band between them).
//!
//! Posed in Rust (`data`), written as SMT-LIB2 (`smt`), solved by the thin
//! script solver/solve.py (z3-solver or OR-Tools CP-SAT), read back (`solve`)
//! and checked here, constraint by constraint, before anything is drawn
//! (`check`). A pitch that is too tight is reported as unsat with the binding
//! constraints named; it is never widened.

pub mod check;
pub mod data;
pub mod smt;
pub mod order;
pub mod solve;

pub use data::*;
