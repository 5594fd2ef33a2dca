* rs_ecrl_xor2_1: ECRL 2-input XOR/XNOR, dual rail, one power-clock phase.
* Written by hand from the circuit (never derived from the layout). The
* generator draws these devices and LVS compares the extracted layout with them.
*
*   A, B     = true inputs,  A_N, B_N = complement inputs
*   X        = A ^ B,        X_N      = not (A ^ B)
*   PC  = power-clock (sine, one of four phases), VPB = n-well bias, VGND = ground
*
* Cross-coupled pull-ups as in rs_ecrl_buf_1. The two nMOS trees share their
* lower level (DCVSL XOR): x_b is pulled to VGND when B is high, x_bn when B_N
* is high, and the upper level steers each output onto one of them:
*   X   low when A ^ B is false: A and B high (A onto x_b), or A_N and B_N
*       high (A_N onto x_bn);
*   X_N low when A ^ B is true:  A and B_N high (A onto x_bn), or A_N and B
*       high (A_N onto x_b).
* Exactly one output is pulled down for every valid dual-rail input. The
* tree is symmetric in the two rails of A and of B, so each input sees the
* same load on both rails (its driver's two outputs stay balanced).
* Sizes: minimum width (0.42 um) at minimum length, as the buffer: stacks are
* two high, and tests/sim_schematics.rs shows the swing at tt 27 C and at
* ss -40 C with inputs that fall back as the phase before them recovers.
.subckt rs_ecrl_xor2_1 A A_N B B_N X X_N PC VPB VGND
* pull-ups on the power-clock, bulk on the well bias
XMP1 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* upper level (A): steers X and X_N onto the shared nodes; bulk on ground
XMN1 X A x_b VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X A_N x_bn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 X_N A x_bn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X_N A_N x_b VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* lower level (B): x_b to VGND when B, x_bn when B_N
XMN5 x_b B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 x_bn B_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends rs_ecrl_xor2_1
