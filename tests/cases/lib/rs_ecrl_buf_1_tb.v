// Self-checking testbench of the Verilog model verilog/rs_ecrl_buf_1.v under
// iverilog -g2012 -gspecify: function (valid pairs, invalid pair -> x, recovery
// to 0 on PC falling) and that the specify delays are applied (the output has
// not moved half a delay after the edge, and has moved just after it).
// The delays come in as parameters (-P) from the Liberty file.
`timescale 1ns / 1ps
module rs_ecrl_buf_1_tb;
    parameter real D_RISE_X = 0.0;
    parameter real D_RISE_X_N = 0.0;
    parameter real D_FALL_X = 0.0;
    parameter real D_FALL_X_N = 0.0;
    localparam real T = 73.746;
    localparam real D_RISE = (D_RISE_X > D_RISE_X_N) ? D_RISE_X : D_RISE_X_N;
    localparam real D_FALL = (D_FALL_X > D_FALL_X_N) ? D_FALL_X : D_FALL_X_N;
    localparam real D_RMIN = (D_RISE_X < D_RISE_X_N) ? D_RISE_X : D_RISE_X_N;
    localparam real D_FMIN = (D_FALL_X < D_FALL_X_N) ? D_FALL_X : D_FALL_X_N;

    reg PC = 1'b0, A = 1'b0, A_N = 1'b0;
    wire X, X_N;
    integer errors = 0;

    rs_ecrl_buf_1 dut (.A(A), .A_N(A_N), .X(X), .X_N(X_N), .PC(PC));

    task check(input ex, input ex_n, input [8*24:1] what);
        if (X !== ex || X_N !== ex_n) begin
            errors = errors + 1;
            $display("FAIL %0s at %0t: X=%b X_N=%b, expected %b %b", what, $realtime, X, X_N, ex, ex_n);
        end
    endtask

    // one power-clock cycle: rising edge at T/4, falling edge at 3T/4
    task cycle(input a, input a_n, input ex, input ex_n, input [8*24:1] what);
        begin
            A = a;
            A_N = a_n;
            #(T / 4) PC = 1'b1;
            #(D_RMIN / 2) check(1'b0, 1'b0, {what, " before delay"});
            #(D_RISE - D_RMIN / 2 + 0.01) check(ex, ex_n, what);
            #(T / 2 - D_RISE - 0.01) PC = 1'b0;
            #(D_FMIN / 2) check(ex, ex_n, {what, " held"});
            #(D_FALL - D_FMIN / 2 + 0.01) check(1'b0, 1'b0, {what, " recovered"});
            #(T / 4 - D_FALL - 0.01);
        end
    endtask

    initial begin
        // settle: the first cycle starts from x, so begin with one recovery
        A = 1'b1; A_N = 1'b0;
        #(T / 4) PC = 1'b1;
        #(T / 2) PC = 1'b0;
        #(T / 4);
        cycle(1'b1, 1'b0, 1'b1, 1'b0, "A=1");
        cycle(1'b0, 1'b1, 1'b0, 1'b1, "A=0");
        cycle(1'b1, 1'b0, 1'b1, 1'b0, "A=1 again");
        // invalid pairs: both outputs x until recovered
        A = 1'b1; A_N = 1'b1;
        #(T / 4) PC = 1'b1;
        #(D_RISE + 0.01) check(1'bx, 1'bx, "invalid 11");
        #(T / 2 - D_RISE - 0.01) PC = 1'b0;
        #(D_FALL + 0.01) check(1'b0, 1'b0, "recovered after 11");
        #(T / 4 - D_FALL - 0.01);
        if (errors == 0) $display("PASS rs_ecrl_buf_1_tb");
        else $display("FAIL rs_ecrl_buf_1_tb: %0d errors", errors);
        $finish;
    end
endmodule
