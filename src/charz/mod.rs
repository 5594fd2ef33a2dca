//! The characterizer: ngspice runs on the extracted netlist that write the Liberty tables.
