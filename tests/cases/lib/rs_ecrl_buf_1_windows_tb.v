// The setup and hold windows of the Verilog model verilog/rs_ecrl_buf_1.v under
// iverilog -g2012 -gspecify: the eight experiments that measured the Liberty
// constraints (docs/liberty.md "Setup and hold", src/charz/deck.rs `experiments`)
// in digital form, for each rail, just inside (the Liberty value + STEP on the
// passing side) and just outside (STEP past it), and the nominal timing.
// The limits come in as parameters (-P) from the Liberty file. Each case runs on
// its own copy of the cell and prints "CASE <name> PASS" or "CASE <name> FAIL ...".
//
// Clock as in the chain: PC's rising edges at T/4 + nT, falling at 3T/4 + nT. A
// nominal datum of cycle n is a rail pulse from nT to nT + T/2. The judged
// evaluation is cycle 1 (C1 = 1.25 T); setup v = C1 - t(edge), hold v = t(edge) - C1.
//   kind 0 nominal:     other rail in cycle 0, this rail in cycle 1
//   kind 1 setup rise:  other rail in cycle 0; this rail's whole pulse arrives late
//   kind 2 setup fall:  this rail in cycle 0 falls late; other rail in cycle 1
//   kind 3 hold fall:   other rail in cycle 0; this rail in cycle 1 falls early
//   kind 4 hold rise:   this rail in cycle 0, other rail in cycle 1; this rail's next
//                       datum rises early (and falls at its nominal time in cycle 2)
// Passing: cycle 0 and cycle 1 give their data at the crest (C + T/4) and at the
// end of hold (just before PC falls), 0 just before the next rise of PC, and no x
// from C1 to then. Failing: x just before the next rise of PC (x is kept until
// then), and for kinds 1-3 already at the end of hold. Kind 4 also checks that
// cycle 2 gives the early datum, whichever side (the x ends at PC's rise).
`timescale 1ns / 100fs
module rs_window_case ();
    parameter integer RAIL = 0;      // the rail under test: 0 A, 1 A_N
    parameter integer KIND = 0;
    parameter real V = 0.0;
    parameter integer EXPECT_X = 0;
    parameter NAME = "case";
    localparam real T = 73.746;
    localparam real C1 = 1.25 * T;
    localparam real C2 = 2.25 * T;
    localparam integer OTHER = 1 - RAIL;
    // the rail whose datum cycle 0 and cycle 1 must give
    localparam integer D0 = (KIND == 2 || KIND == 4) ? RAIL : OTHER;
    localparam integer D1 = (KIND == 2 || KIND == 4) ? OTHER : RAIL;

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

    always @(X or X_N)
        if ($realtime > C1 && $realtime < C2 - 0.01 && (X === 1'bx || X_N === 1'bx)) saw_x = 1'b1;

    task set(input integer which, input v);
        if (which == 0) A = v;
        else A_N = v;
    endtask

    // one pulse on a rail: rises at r, falls at f (absolute times, ns)
    task automatic pulse(input integer which, input real r, input real f);
        begin
            #(r - $realtime) set(which, 1'b1);
            #(f - $realtime) set(which, 1'b0);
        end
    endtask

    task automatic check_at(input real at, input ex, input ex_n, input [8*20:1] what);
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
        for (n = 0; n < 4; n = n + 1) begin
            #(T / 4 + n * T - $realtime) PC = 1'b1;
            #(3 * T / 4 + n * T - $realtime) PC = 1'b0;
        end
    end

    initial begin : data
        case (KIND)
            0: fork
                pulse(OTHER, 0.0, T / 2);
                pulse(RAIL, T, T + T / 2);
            join
            1: fork
                pulse(OTHER, 0.0, T / 2);
                pulse(RAIL, C1 - V, C1 - V + T / 2);
            join
            2: fork
                pulse(RAIL, 0.0, C1 - V);
                pulse(OTHER, T, T + T / 2);
            join
            3: fork
                pulse(OTHER, 0.0, T / 2);
                pulse(RAIL, T, C1 + V);
            join
            4: fork
                pulse(RAIL, 0.0, T / 2);
                pulse(OTHER, T, T + T / 2);
                pulse(RAIL, C1 + V, 2 * T + T / 2);
            join
        endcase
    end

    initial begin : judge
        check_at(T / 2, D0 == 0, D0 == 1, "cycle 0 crest");
        check_at(3 * T / 4 - 0.001, D0 == 0, D0 == 1, "cycle 0 end of hold");
        if (EXPECT_X) begin
            if (KIND != 4) check_at(C1 + T / 2 - 0.001, 1'bx, 1'bx, "cycle 1 end of hold");
            check_at(C2 - 0.01, 1'bx, 1'bx, "before cycle 2");
        end else begin
            check_at(C1 + T / 4, D1 == 0, D1 == 1, "cycle 1 crest");
            check_at(C1 + T / 2 - 0.001, D1 == 0, D1 == 1, "cycle 1 end of hold");
            check_at(C2 - 0.01, 1'b0, 1'b0, "before cycle 2");
            if (saw_x) begin
                errors = errors + 1;
                $display("CASE %0s FAIL: x during cycle 1", NAME);
            end
        end
        if (KIND == 4) check_at(C2 + T / 4, RAIL == 0, RAIL == 1, "cycle 2 crest");
        if (errors == 0) $display("CASE %0s PASS", NAME);
    end
endmodule

module rs_ecrl_buf_1_windows_tb;
    // the Liberty's setup_rising and hold_rising constraints (ns)
    parameter real SU_RISE_A = 0.0;
    parameter real SU_FALL_A = 0.0;
    parameter real HO_RISE_A = 0.0;
    parameter real HO_FALL_A = 0.0;
    parameter real SU_RISE_A_N = 0.0;
    parameter real SU_FALL_A_N = 0.0;
    parameter real HO_RISE_A_N = 0.0;
    parameter real HO_FALL_A_N = 0.0;
    parameter real STEP = 0.01;

    rs_window_case #(.RAIL(0), .KIND(0), .V(0.0), .EXPECT_X(0), .NAME("A nominal")) a0 ();
    rs_window_case #(.RAIL(0), .KIND(1), .V(SU_RISE_A + STEP), .EXPECT_X(0), .NAME("A setup rise inside")) a1 ();
    rs_window_case #(.RAIL(0), .KIND(1), .V(SU_RISE_A - STEP), .EXPECT_X(1), .NAME("A setup rise outside")) a2 ();
    rs_window_case #(.RAIL(0), .KIND(2), .V(SU_FALL_A + STEP), .EXPECT_X(0), .NAME("A setup fall inside")) a3 ();
    rs_window_case #(.RAIL(0), .KIND(2), .V(SU_FALL_A - STEP), .EXPECT_X(1), .NAME("A setup fall outside")) a4 ();
    rs_window_case #(.RAIL(0), .KIND(3), .V(HO_FALL_A + STEP), .EXPECT_X(0), .NAME("A hold fall inside")) a5 ();
    rs_window_case #(.RAIL(0), .KIND(3), .V(HO_FALL_A - STEP), .EXPECT_X(1), .NAME("A hold fall outside")) a6 ();
    rs_window_case #(.RAIL(0), .KIND(4), .V(HO_RISE_A + STEP), .EXPECT_X(0), .NAME("A hold rise inside")) a7 ();
    rs_window_case #(.RAIL(0), .KIND(4), .V(HO_RISE_A - STEP), .EXPECT_X(1), .NAME("A hold rise outside")) a8 ();
    rs_window_case #(.RAIL(1), .KIND(0), .V(0.0), .EXPECT_X(0), .NAME("A_N nominal")) n0 ();
    rs_window_case #(.RAIL(1), .KIND(1), .V(SU_RISE_A_N + STEP), .EXPECT_X(0), .NAME("A_N setup rise inside")) n1 ();
    rs_window_case #(.RAIL(1), .KIND(1), .V(SU_RISE_A_N - STEP), .EXPECT_X(1), .NAME("A_N setup rise outside")) n2 ();
    rs_window_case #(.RAIL(1), .KIND(2), .V(SU_FALL_A_N + STEP), .EXPECT_X(0), .NAME("A_N setup fall inside")) n3 ();
    rs_window_case #(.RAIL(1), .KIND(2), .V(SU_FALL_A_N - STEP), .EXPECT_X(1), .NAME("A_N setup fall outside")) n4 ();
    rs_window_case #(.RAIL(1), .KIND(3), .V(HO_FALL_A_N + STEP), .EXPECT_X(0), .NAME("A_N hold fall inside")) n5 ();
    rs_window_case #(.RAIL(1), .KIND(3), .V(HO_FALL_A_N - STEP), .EXPECT_X(1), .NAME("A_N hold fall outside")) n6 ();
    rs_window_case #(.RAIL(1), .KIND(4), .V(HO_RISE_A_N + STEP), .EXPECT_X(0), .NAME("A_N hold rise inside")) n7 ();
    rs_window_case #(.RAIL(1), .KIND(4), .V(HO_RISE_A_N - STEP), .EXPECT_X(1), .NAME("A_N hold rise outside")) n8 ();

    initial begin
        #(4 * 73.746);
        $display("END");
        $finish;
    end
endmodule
