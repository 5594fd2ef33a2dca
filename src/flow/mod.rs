//! Wrappers of the external tools, one module each: typed parameters in, a
//! script rendered into a run folder of its own, the tool's output parsed into
//! typed results that a test can assert on.

pub mod magic;
pub mod klayout;
pub mod netgen;
pub mod openroad;
pub mod ngspice;
pub mod sta;
pub mod iverilog;
