* rs_tap_1: well and substrate tap for the slice (our own drawing).
* An n+ tap ties the n-well to VPB; a p+ tap ties the substrate to VGND.
* It has no devices; LVS sees only its two nets.
.subckt rs_tap_1 VPB VGND
.ends rs_tap_1
