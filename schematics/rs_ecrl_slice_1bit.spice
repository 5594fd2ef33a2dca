* rs_ecrl_slice_1bit: one bit of a pipelined datapath, written by hand. One
* row, one cell per stage, each stage on the next of the four phases:
*   stage 0  rs_ecrl_buf_1   on PC0: m0 = A0
*   stage 1  rs_ecrl_and2_1  on PC1: m1 = m0 & B1
*   stage 2  rs_ecrl_xor2_1  on PC2: m2 = m1 ^ B2
*   stage 3  rs_ecrl_fa_1    on PC3: S3 = m2 ^ B3 ^ CI3, CO3 = maj(m2, B3, CI3)
* Each stage's output pair X/X_N is the next stage's A/A_N (window pair 0;
* by abutment, and across the tap between the XOR2 and the adder). Pins are
* named after the stage they enter or leave. Taps add no devices.
.include rs_ecrl_buf_1.spice
.include rs_ecrl_and2_1.spice
.include rs_ecrl_xor2_1.spice
.include rs_ecrl_fa_1.spice
.subckt rs_ecrl_slice_1bit A0 A0_N B1 B1_N B2 B2_N B3 B3_N CI3 CI3_N S3 S3_N CO3 CO3_N PC0 PC1 PC2 PC3 VPB VGND
Xs0 A0 A0_N m0 m0_N PC0 VPB VGND rs_ecrl_buf_1
Xs1 m0 m0_N B1 B1_N m1 m1_N PC1 VPB VGND rs_ecrl_and2_1
Xs2 m1 m1_N B2 B2_N m2 m2_N PC2 VPB VGND rs_ecrl_xor2_1
Xs3 m2 m2_N B3 B3_N CI3 CI3_N S3 S3_N CO3 CO3_N PC3 VPB VGND rs_ecrl_fa_1
.ends rs_ecrl_slice_1bit
