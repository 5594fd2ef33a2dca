//! Wrapper of ngspice (see flow/mod.rs).
