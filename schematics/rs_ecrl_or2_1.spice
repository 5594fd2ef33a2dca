* rs_ecrl_or2_1: ECRL 2-input OR/NOR, dual rail, one power-clock phase.
* Written by hand from the circuit (never derived from the layout). The
* generator draws these devices and LVS compares the extracted layout with them.
*
*   A, B     = true inputs,  A_N, B_N = complement inputs
*   X        = A | B,        X_N      = not (A | B)
*   PC  = power-clock (sine, one of four phases), VPB = n-well bias, VGND = ground
*
* Cross-coupled pull-ups as in rs_ecrl_buf_1: the output whose pull-down is
* off is charged from PC through its pFET and gives its charge back to PC on
* recovery. The two nMOS trees are each other's dual, so exactly one output
* is pulled down for every valid dual-rail input:
*   X   low when A | B is false: A_N and B_N high (series stack to VGND);
*   X_N low when A | B is true:  A or B high (parallel pair to VGND).
* Sizes: minimum width (0.42 um) at minimum length, as the buffer.
.subckt rs_ecrl_or2_1 A A_N B B_N X X_N PC VPB VGND
* pull-ups on the power-clock, bulk on the well bias
XMP1 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* X pull-down: A_N over B_N in series; x_stack_ab is the node between them
XMN1 X A_N x_stack_ab VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 x_stack_ab B_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* X_N pull-down: A and B in parallel; bulk on ground
XMN3 X_N A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X_N B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends rs_ecrl_or2_1
