// rs_tap_1: well and substrate tap of the slice (docs/slice.md "Taps"). Written by hand.
// It has no logic and no logic ports: an n+ tap ties the n-well to VPB, a p+ tap
// ties the substrate to VGND. With USE_POWER_PINS it has those two pins, as in the
// LEF (lef/rotary_slice_sky130.lef) and the schematic (schematics/rs_tap_1.spice),
// so that netlists with power pins connect it; without, it is an empty module.
`timescale 1ns / 100fs
`celldefine
module rs_tap_1 (
`ifdef USE_POWER_PINS
    VPB, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPB, VGND;
`endif
endmodule
`endcelldefine
