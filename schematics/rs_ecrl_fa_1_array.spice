* rs_ecrl_fa_1_array: the full adder's test structure, written by hand: the
* first ripple of an adder, two bits (rows) by two pipeline stages, the carry
* of bit 0 going into bit 1.
* Bit 0: the adder in stage 0 on PC0 (A0, B0, CI0 and complements in), its
* sum S into a buffer in stage 1 on PC1 by abutment (out as S0/S0_N); its
* carry CO/CO_N (c1/c1_N) crosses up to bit 1 on met3.
* Bit 1: a buffer in stage 0 on PC0 (A1/A1_N in) feeds the adder's A/A_N by
* abutment; the adder in stage 1 on PC1 takes B1/B1_N from the array's left
* edge (met2) and the carry c1/c1_N on CI/CI_N; S1, S1_N, CO1, CO1_N out.
* The power column joins both bits' VGND, VPB, PC0 and PC1. Taps add no
* devices.
.include rs_ecrl_buf_1.spice
.include rs_ecrl_fa_1.spice
.subckt rs_ecrl_fa_1_array A0 A0_N B0 B0_N CI0 CI0_N S0 S0_N A1 A1_N B1 B1_N S1 S1_N CO1 CO1_N PC0 PC1 VPB VGND
Xb0s0 A0 A0_N B0 B0_N CI0 CI0_N sum0 sum0_N c1 c1_N PC0 VPB VGND rs_ecrl_fa_1
Xb0s1 sum0 sum0_N S0 S0_N PC1 VPB VGND rs_ecrl_buf_1
Xb1s0 A1 A1_N m1 m1_N PC0 VPB VGND rs_ecrl_buf_1
Xb1s1 m1 m1_N B1 B1_N c1 c1_N S1 S1_N CO1 CO1_N PC1 VPB VGND rs_ecrl_fa_1
.ends rs_ecrl_fa_1_array
