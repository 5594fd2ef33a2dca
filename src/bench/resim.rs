//! Independent re-simulation of Liberty figures (filled in below).
