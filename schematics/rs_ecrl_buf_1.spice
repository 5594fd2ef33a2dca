* rs_ecrl_buf_1: ECRL buffer/inverter, dual rail, one power-clock phase.
* Written by hand from the circuit (never derived from the layout). The
* generator draws these devices and LVS compares the extracted layout with them.
*
*   A   = true input,  A_N = complement input
*   X   = A,           X_N = not A
*   PC  = power-clock (sine, one of four phases), VPB = n-well bias, VGND = ground
*
* Cross-coupled pull-ups: each pFET's gate is the opposite output, so the
* output whose pull-down is off is charged from PC through its pFET and
* discharged back into PC on recovery (charge recovery).
* Sizes: minimum width (0.42 um) at minimum length; at 13.56 MHz the gate has
* tens of ns to settle, so width buys nothing but capacitance (energy).
.subckt rs_ecrl_buf_1 A A_N X X_N PC VPB VGND
* pull-ups on the power-clock, bulk on the well bias
XMP1 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* pull-downs: A_N low-pulls X, A low-pulls X_N; bulk on ground
XMN1 X A_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X_N A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends rs_ecrl_buf_1
