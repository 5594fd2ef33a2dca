// A 4-stage chain of rs_ecrl_buf_1 for the OpenSTA test: stage k on power-clock
// phase k (PCk), each stage driving the next one's dual-rail input.
module rs_ecrl_chain4 (A, A_N, X, X_N, PC0, PC1, PC2, PC3);
  input A, A_N, PC0, PC1, PC2, PC3;
  output X, X_N;
  wire d1, d1_n, d2, d2_n, d3, d3_n;
  rs_ecrl_buf_1 s0 (.A(A),  .A_N(A_N),  .X(d1), .X_N(d1_n), .PC(PC0));
  rs_ecrl_buf_1 s1 (.A(d1), .A_N(d1_n), .X(d2), .X_N(d2_n), .PC(PC1));
  rs_ecrl_buf_1 s2 (.A(d2), .A_N(d2_n), .X(d3), .X_N(d3_n), .PC(PC2));
  rs_ecrl_buf_1 s3 (.A(d3), .A_N(d3_n), .X(X),  .X_N(X_N),  .PC(PC3));
endmodule
