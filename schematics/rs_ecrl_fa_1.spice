* rs_ecrl_fa_1: ECRL merged full adder, dual rail: sum and carry in one
* phase from one power-clock pin (the paper's merged complex gate, Fig. 10).
* Written by hand from the circuit (never derived from the layout). The
* generator draws these devices and LVS compares the extracted layout with them.
*
*   A, B, CI = true inputs,  A_N, B_N, CI_N = complement inputs
*   S  = A ^ B ^ CI,              S_N  = not S
*   CO = A & B | CI & (A | B),    CO_N = not CO
*   PC  = power-clock (sine, one of four phases), VPB = n-well bias, VGND = ground
*
* Two cross-coupled pfet pairs on PC, one over each dual-rail nMOS tree.
* Sum tree (XOR3, shared, three levels):
*   level CI: s_ci to VGND when CI, s_cin when CI_N;
*   level B:  s_x (low when B ^ CI) joins s_cin by B and s_ci by B_N;
*             s_xn (low when not B ^ CI) joins s_ci by B and s_cin by B_N;
*   level A:  S_N low when the sum is 1 (A != B ^ CI): A onto s_xn, A_N onto s_x;
*             S   low when the sum is 0 (A == B ^ CI): A onto s_x, A_N onto s_xn.
* Carry tree (majority and its dual):
*   CO_N low when CO:  A over B (c_ab); CI over A || B (c_ci);
*   CO   low when !CO: A_N over B_N (c_abn); CI_N over A_N || B_N (c_cin).
* Exactly one rail of each output is pulled down for every valid input.
* Sizes: the sum tree is three devices high, the carry two; at 13.56 MHz the
* pull-down has tens of ns, so minimum width (0.42 um) at minimum length
* reaches the swing at tt 27 C and at ss -40 C, with the inputs falling back
* while the phase before recovers (tests/sim_schematics.rs); width would buy
* nothing but input capacitance and energy.
.subckt rs_ecrl_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N PC VPB VGND
* pull-ups on the power-clock, bulk on the well bias
XMP1 S S_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 S_N S PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 CO CO_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 CO_N CO PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum tree, level A; bulk on ground
XMN1 S_N A s_xn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 S_N A_N s_x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 S A s_x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 S A_N s_xn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum tree, level B
XMN5 s_x B s_cin VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 s_x B_N s_ci VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 s_xn B s_ci VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 s_xn B_N s_cin VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum tree, level CI
XMN9 s_ci CI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 s_cin CI_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry tree: CO_N pulled down when CO
XMN11 CO_N A c_ab VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 c_ab B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN13 CO_N CI c_ci VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN14 c_ci A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 c_ci B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry tree: CO pulled down when not CO
XMN16 CO A_N c_abn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN17 c_abn B_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN18 CO CI_N c_cin VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN19 c_cin A_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN20 c_cin B_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends rs_ecrl_fa_1
