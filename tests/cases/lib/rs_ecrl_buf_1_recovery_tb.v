// Recovery after a violation, for the Verilog model verilog/rs_ecrl_buf_1.v under
// iverilog -g2012 -gspecify: a violation of one evaluation makes X and X_N x for
// that evaluation only; the next evaluation whose datum meets its setup and hold
// gives its datum. The two cases an independent bench found to stay x (issue 17),
// for each rail; the limits come in as parameters (-P) from the Liberty file.
// Each case runs on its own copy of the cell and prints "CASE <name> PASS" or
// "CASE <name> FAIL ...".
//
// Clock as in the windows testbench: PC rises at C_n = T/4 + nT, falls at 3T/4 + nT;
// a nominal datum of cycle n is a rail pulse from nT to nT + T/2.
//   kind 1: cycle 0 nominal on the other rail; cycle 1's datum on RAIL rises
//           LATE1 ns after C1, past its setup limit (a violation of C1), and falls
//           half a period later, before C2; cycle 2's datum on the other rail
//           rises within its setup limit, EARLY2 ns before that limit, after C2.
//   kind 2: cycle 0 nominal on the other rail; cycle 1's datum on RAIL rises
//           30 ns after C1 (a violation of C1) and falls half a period later;
//           cycles 2 and 3 carry nominal data, the other rail then RAIL.
// Expected: x at C1's end of hold; cycle 2 (and 3) right at the crest and at the
// end of hold, and no x from C2 + T/8 to the next edge after the last datum's.
`timescale 1ns / 100fs
module rs_recovery_case ();
    parameter integer RAIL = 0;      // the rail of the late datum: 0 A, 1 A_N
    parameter integer KIND = 1;
    parameter real LATE1 = 0.0;      // kind 1: how late cycle 1's datum rises after C1 (ns)
    parameter real LATE2 = 0.0;      // kind 1: when cycle 2's datum rises after C2 (ns)
    parameter NAME = "case";
    localparam real T = 73.746;
    localparam real C1 = 1.25 * T;
    localparam real C2 = 2.25 * T;
    localparam real C3 = 3.25 * T;
    localparam integer OTHER = 1 - RAIL;

    reg PC = 1'b0, A = 1'b0, A_N = 1'b0;
    wire X, X_N;
`ifdef USE_POWER_PINS
    supply1 vpb;
    supply0 vgnd;
    rs_ecrl_buf_1 dut (.A(A), .A_N(A_N), .X(X), .X_N(X_N), .PC(PC), .VPB(vpb), .VGND(vgnd));
`else
    rs_ecrl_buf_1 dut (.A(A), .A_N(A_N), .X(X), .X_N(X_N), .PC(PC));
`endif

    integer errors = 0;
    reg saw_x = 1'b0;

    // x from C2 + T/8 (the x of cycle 1 ends at C2 plus the model's path delay, at
    // most 4 ns in the committed files) to the next edge after the last datum's
    // (which has no datum: x there is right)
    localparam real LAST = KIND == 2 ? C3 : C2;
    always @(X or X_N)
        if ($realtime > C2 + T / 8 && $realtime < LAST + T - 0.01 && (X === 1'bx || X_N === 1'bx)) saw_x = 1'b1;

    task set(input integer which, input v);
        if (which == 0) A = v;
        else A_N = v;
    endtask

    task automatic pulse(input integer which, input real r, input real f);
        begin
            #(r - $realtime) set(which, 1'b1);
            #(f - $realtime) set(which, 1'b0);
        end
    endtask

    task automatic check_at(input real at, input ex, input ex_n, input [8*24:1] what);
        begin
            #(at - $realtime);
            if (X !== ex || X_N !== ex_n) begin
                errors = errors + 1;
                $display("CASE %0s FAIL: %0s at %0t: X=%b X_N=%b, expected %b %b", NAME, what, $realtime, X, X_N, ex, ex_n);
            end
        end
    endtask

    initial begin : clock
        integer n;
        for (n = 0; n < 5; n = n + 1) begin
            #(T / 4 + n * T - $realtime) PC = 1'b1;
            #(3 * T / 4 + n * T - $realtime) PC = 1'b0;
        end
    end

    initial begin : data
        case (KIND)
            1: fork
                pulse(OTHER, 0.0, T / 2);
                pulse(RAIL, C1 + LATE1, C1 + LATE1 + T / 2);
                pulse(OTHER, C2 + LATE2, C2 + LATE2 + T / 2);
            join
            2: fork
                pulse(OTHER, 0.0, T / 2);
                pulse(RAIL, C1 + 30.0, C1 + 30.0 + T / 2);
                pulse(OTHER, 2 * T, 2 * T + T / 2);
                pulse(RAIL, 3 * T, 3 * T + T / 2);
            join
        endcase
    end

    initial begin : judge
        check_at(C1 + T / 2 - 0.001, 1'bx, 1'bx, "cycle 1 end of hold");
        // cycle 2's datum rides on the other rail: X is 1 when that rail is A
        check_at(C2 + T / 4 + (KIND == 1 ? LATE2 : 0.0), OTHER == 0, OTHER == 1, "cycle 2 crest");
        check_at(C2 + T / 2 - 0.001, OTHER == 0, OTHER == 1, "cycle 2 end of hold");
        if (KIND == 2) begin
            check_at(C3 + T / 4, RAIL == 0, RAIL == 1, "cycle 3 crest");
            check_at(C3 + T / 2 - 0.001, RAIL == 0, RAIL == 1, "cycle 3 end of hold");
        end
        if (saw_x) begin
            errors = errors + 1;
            $display("CASE %0s FAIL: x between C2 + T/8 and the edge after the last datum", NAME);
        end
        if (errors == 0) $display("CASE %0s PASS", NAME);
    end
endmodule

module rs_ecrl_buf_1_recovery_tb;
    // the Liberty's setup_rising rise_constraint of each rail (ns)
    parameter real SU_RISE_A = 0.0;
    parameter real SU_RISE_A_N = 0.0;

    // kind 1: cycle 1's datum 1 ns past its setup limit, cycle 2's 1 ns within the other rail's
    rs_recovery_case #(.RAIL(0), .KIND(1), .LATE1(-SU_RISE_A + 1.0), .LATE2(-SU_RISE_A_N - 1.0), .NAME("A late, then A_N late within")) a1 ();
    rs_recovery_case #(.RAIL(1), .KIND(1), .LATE1(-SU_RISE_A_N + 1.0), .LATE2(-SU_RISE_A - 1.0), .NAME("A_N late, then A late within")) n1 ();
    rs_recovery_case #(.RAIL(0), .KIND(2), .NAME("A 30 ns late, then nominal data")) a2 ();
    rs_recovery_case #(.RAIL(1), .KIND(2), .NAME("A_N 30 ns late, then nominal data")) n2 ();

    initial begin
        #(5 * 73.746);
        $display("END");
        $finish;
    end
endmodule
