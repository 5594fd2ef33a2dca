* rs_ecrl_xor2_1_array: the abutment test structure, written by hand.
* Two bits (rows) by two pipeline stages: stage 0 is rs_ecrl_buf_1 on PC0,
* stage 1 is rs_ecrl_xor2_1 on PC1.
* Bit b: A<b>/A<b>_N into stage 0, stage 0's X/X_N into stage 1's A/A_N by
* abutment; B<b>/B<b>_N from the array's left edge (met2 over the data band)
* into stage 1's B/B_N; X<b>/X<b>_N out of stage 1. The power column joins
* both bits' VGND, VPB, PC0 and PC1. Taps add no devices.
.include rs_ecrl_buf_1.spice
.include rs_ecrl_xor2_1.spice
.subckt rs_ecrl_xor2_1_array A0 A0_N B0 B0_N X0 X0_N A1 A1_N B1 B1_N X1 X1_N PC0 PC1 VPB VGND
Xb0s0 A0 A0_N m0 m0_N PC0 VPB VGND rs_ecrl_buf_1
Xb0s1 m0 m0_N B0 B0_N X0 X0_N PC1 VPB VGND rs_ecrl_xor2_1
Xb1s0 A1 A1_N m1 m1_N PC0 VPB VGND rs_ecrl_buf_1
Xb1s1 m1 m1_N B1 B1_N X1 X1_N PC1 VPB VGND rs_ecrl_xor2_1
.ends rs_ecrl_xor2_1_array
