//! Benches: function against Verilog, swing, energy, independent re-simulation.
