// rs_ecrl_buf_1: ECRL buffer/inverter, dual rail, on one phase of the power-clock.
// Written by hand from the function (not generated from the layout or the Liberty file).
//
//   PC rising (start of evaluate): X <= A, X_N <= A_N when (A, A_N) is a valid
//                                  dual-rail pair (1,0 or 0,1); otherwise both x.
//   PC falling (end of hold):      X and X_N return to 0 (the charge is recovered
//                                  into the falling power-clock).
//
// Delays: the specify block holds the tt 027C Liberty figures
// (liberty/rotary_slice_sky130__tt_027C.lib) at an output load of 1 fF (one index
// point of the load tables, about one input of the next stage). A posedge path
// carries only a rising output (cell_rise of the rising_edge arc), a negedge path
// only a falling one (cell_fall of the falling_edge arc). tests/lib_verilog.rs
// checks pins, arcs and these numbers against the Liberty file.
`timescale 1ns / 100fs
`celldefine
module rs_ecrl_buf_1 (A, A_N, X, X_N, PC
`ifdef USE_POWER_PINS
    , VPB, VGND
`endif
);
    input A, A_N, PC;
    output X, X_N;
`ifdef USE_POWER_PINS
    inout VPB, VGND;
`endif

    reg x_q, x_n_q;

    always @(posedge PC) begin
        if (A === 1'b1 && A_N === 1'b0) begin
            x_q <= 1'b1;
            x_n_q <= 1'b0;
        end else if (A === 1'b0 && A_N === 1'b1) begin
            x_q <= 1'b0;
            x_n_q <= 1'b1;
        end else begin
            x_q <= 1'bx;
            x_n_q <= 1'bx;
        end
    end

    always @(negedge PC) begin
        x_q <= 1'b0;
        x_n_q <= 1'b0;
    end

    buf (X, x_q);
    buf (X_N, x_n_q);

    specify
        (posedge PC => (X +: A)) = (1.4359);
        (posedge PC => (X_N +: A_N)) = (1.4280);
        (negedge PC => (X : A)) = (0.0879);
        (negedge PC => (X_N : A_N)) = (0.0854);
    endspecify
endmodule
`endcelldefine
