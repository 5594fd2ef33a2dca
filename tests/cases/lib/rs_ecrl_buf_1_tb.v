// Self-checking testbench of the Verilog model verilog/rs_ecrl_buf_1.v under
// iverilog -g2012 -gspecify: function (valid data, recovery to 0 on PC falling;
// a datum on both rails or on neither gives x until the next rise of PC) and
// that the specify delays are applied (the output has not moved half a delay
// after the edge, and has moved just after it). Each datum is a pulse on its
// rail (dual-rail return to zero) from T/4 before PC's rising edge to T/4 after
// it, as the previous stage's output. The delays come in as parameters (-P)
// from the Liberty file; tests/cases/lib/rs_ecrl_buf_1_windows_tb.v tests the
// setup and hold windows.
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
    reg prev_x = 1'b0;  // the last cycle gave x

    rs_ecrl_buf_1 dut (.A(A), .A_N(A_N), .X(X), .X_N(X_N), .PC(PC));

    task check(input ex, input ex_n, input [8*24:1] what);
        if (X !== ex || X_N !== ex_n) begin
            errors = errors + 1;
            $display("FAIL %0s at %0t: X=%b X_N=%b, expected %b %b", what, $realtime, X, X_N, ex, ex_n);
        end
    endtask

    // one power-clock cycle: the datum's rail rises at the start, PC rises at
    // T/4, the rail falls at T/2, PC falls at 3T/4
    task cycle(input a, input a_n, input ex, input ex_n, input [8*24:1] what);
        begin
            A = a;
            A_N = a_n;
            #(T / 4) PC = 1'b1;
            // before the delay: still 0 (recovered), or still x after a violation
            #(D_RMIN / 2) check(prev_x ? 1'bx : 1'b0, prev_x ? 1'bx : 1'b0, {what, " before delay"});
            prev_x = 1'b0;
            #(D_RISE - D_RMIN / 2 + 0.01) check(ex, ex_n, what);
            #(T / 4 - D_RISE - 0.01) A = 1'b0;
            A_N = 1'b0;
            #(T / 4) PC = 1'b0;
            #(D_FMIN / 2) check(ex, ex_n, {what, " held"});
            #(D_FALL - D_FMIN / 2 + 0.01) check(1'b0, 1'b0, {what, " recovered"});
            #(T / 4 - D_FALL - 0.01);
        end
    endtask

    // a cycle that must give x from the end of hold until the next rise of PC
    task bad_cycle(input a, input a_n, input [8*24:1] what);
        begin
            A = a;
            A_N = a_n;
            #(T / 4) PC = 1'b1;
            #(T / 4) A = 1'b0;
            A_N = 1'b0;
            #(T / 4 - 0.01) check(1'bx, 1'bx, {what, " hold"});
            #(0.01) PC = 1'b0;
            #(T / 4 - 0.01) check(1'bx, 1'bx, {what, " kept"});
            #(0.01);
            prev_x = 1'b1;
        end
    endtask

    initial begin
        // a cycle without PC: the outputs are 0
        #(T / 2) check(1'b0, 1'b0, "before any datum");
        #(T / 2);
        cycle(1'b1, 1'b0, 1'b1, 1'b0, "A=1");
        cycle(1'b0, 1'b1, 1'b0, 1'b1, "A=0");
        cycle(1'b1, 1'b0, 1'b1, 1'b0, "A=1 again");
        cycle(1'b1, 1'b0, 1'b1, 1'b0, "A=1 twice");
        bad_cycle(1'b1, 1'b1, "datum on both rails");
        cycle(1'b0, 1'b1, 1'b0, 1'b1, "A=0 after x");
        bad_cycle(1'b0, 1'b0, "no datum");
        cycle(1'b1, 1'b0, 1'b1, 1'b0, "A=1 after x");
        if (errors == 0) $display("PASS rs_ecrl_buf_1_tb");
        else $display("FAIL rs_ecrl_buf_1_tb: %0d errors", errors);
        $finish;
    end
endmodule
