// rs_ecrl_buf_1: ECRL buffer/inverter, dual rail, on one phase of the power-clock.
// Written by hand from the function and the meaning of each Liberty figure (not
// generated from the layout). docs/liberty.md ("Verilog model") says the same.
//
// Data. A datum is a pulse on one rail: A for 1, A_N for 0 (dual-rail return to
// zero, as every ECRL output is). The rail's rising edge brings the datum, its
// falling edge ends it; a rail that stays high into the next evaluation is the
// previous datum falling late, not a new datum. Times below are measured from PC's rising edge C that
// evaluates the datum (the start of evaluate); the numbers are the specparams.
//
// Function. From C, X <= A and X_N <= A_N of the datum; on PC falling both
// return to 0 (the charge is recovered into the falling power-clock). A datum
// may arrive after C by up to -tsetup_<rail>_rise (negative setup): until then
// both outputs stay 0 (no datum yet), then the outputs follow it. Before the
// first datum the outputs are 0.
//
// Windows (the experiments that measured the Liberty constraints, src/charz/deck.rs
// `experiments`; a limit itself passes):
//   setup of a rail rising   the datum's rising edge comes at or before C - tsetup_<r>_rise;
//   hold of a rail rising    a rail that rises after C - tsetup_<r>_rise and before
//                            C + thold_<r>_rise violates evaluation C (too late for it,
//                            too early for the next one), and so does a rail that rises
//                            after C, by C - tsetup_<r>_rise, while C's datum is already
//                            there (a second datum). This is judged whatever the rail
//                            carried (the experiment had C's datum on the other rail);
//   hold of a rail falling   the rail that carries C's datum falls at or after
//                            C + thold_<r>_fall (this may be before C: the datum then
//                            still counts, though the rail is 0 at C);
//   setup of a rail falling  the rail that carried the previous datum falls at or before
//                            C - tsetup_<r>_fall (it may still be high at C, while the
//                            new datum is on the other rail).
// A falling rail's setup and hold bound different data (the previous datum's fall
// and this datum's fall); their sum is negative (tt 27 C: -18.33 + -0.69 ns), so a
// plain window cannot tell the two apart. The model keeps the dual-rail context:
// which rail carries the datum of this evaluation, and which the previous one.
// Also x: no datum by C + max(-tsetup_a_rise, -tsetup_a_n_rise); a datum on both
// rails; two pulses of one rail before one evaluation; a rail or PC at x or z
// where it matters (a rail going x where a rise or a fall would violate C).
//
// Violation: X and X_N are x from when it is seen until the next rising edge of PC,
// also after PC's falling edge (the hold of a rising rail, about 38 ns, ends after
// the falling edge at T/2 = 36.9 ns). A rising rail that violates evaluation C
// still carries the datum of the next evaluation, unless it falls before the next
// rising edge of PC: then it was C's late datum, and the next evaluation judges
// its own datum alone (a violation never makes a later evaluation x whose datum
// meets its setup and hold).
//
// Numbers: the specparams between the BEGIN and END lines hold the tt 027C
// Liberty figures (liberty/rotary_slice_sky130__tt_027C.lib): delays at an output
// load of 1 fF (one index point of the load tables, about one input of the next
// stage; a posedge path carries only the rising output, cell_rise of the
// rising_edge arc, a negedge path only the falling one, cell_fall of the
// falling_edge arc) and the setup_rising and hold_rising constraints of each
// input pin. `rotary lib verilog` (make verilog-numbers) rewrites them from the
// Liberty file; tests/lib_verilog.rs checks every number against it. The same
// specparams drive the behavioural windows and the $setuphold checks.
//
// Timing checks. The $setuphold checks carry the Liberty's pairs (one per pin and
// edge) with a notifier that makes the outputs x until the next rise of PC. They
// are left out under Icarus Verilog, which does not run timing checks (it warns
// "Timing checks are not supported"); the behavioural windows above give the x
// there, and everywhere else too. For a falling rail setup + hold < 0: a
// simulator's context-free window is empty, and only the behavioural check sees
// those violations. A simulator that runs the rising rails' checks must honour
// negative limits (e.g. VCS +neg_tchk): one that clamps them to 0 flags a late
// datum that the Liberty allows.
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

    // BEGIN LIBERTY NUMBERS (rotary lib verilog, from liberty/rotary_slice_sky130__tt_027C.lib)
    specparam tpd_pc_x_rise = 1.3874;
    specparam tpd_pc_x_n_rise = 1.3858;
    specparam tpd_pc_x_fall = 0.1010;
    specparam tpd_pc_x_n_fall = 0.0949;
    specparam tsetup_a_rise = -12.5957;
    specparam tsetup_a_fall = -18.3205;
    specparam thold_a_rise = 38.4575;
    specparam thold_a_fall = -0.8400;
    specparam tsetup_a_n_rise = -12.5664;
    specparam tsetup_a_n_fall = -18.3205;
    specparam thold_a_n_rise = 38.3495;
    specparam thold_a_n_fall = -0.6313;
    // END LIBERTY NUMBERS

    // the limits of rail r (0: A, 1: A_N)
    function real su_rise(input integer r);
        su_rise = r ? tsetup_a_n_rise : tsetup_a_rise;
    endfunction
    function real su_fall(input integer r);
        su_fall = r ? tsetup_a_n_fall : tsetup_a_fall;
    endfunction
    function real ho_rise(input integer r);
        ho_rise = r ? thold_a_n_rise : thold_a_rise;
    endfunction
    function real ho_fall(input integer r);
        ho_fall = r ? thold_a_n_fall : thold_a_fall;
    endfunction

    // what the present pulse of a rail carries
    localparam integer NONE = 0;  // the rail is low (or x)
    localparam integer NEXT = 1;  // the datum of the next evaluation
    localparam integer THIS = 2;  // the datum of this evaluation
    localparam integer PREV = 3;  // the datum of the previous evaluation, not fallen yet

    reg x_q = 1'b0, x_n_q = 1'b0;
    reg pc_on = 1'b0;          // between PC's rising and falling edge
    reg have_eval = 1'b0;      // PC has risen at least once
    realtime t_e = 0.0;        // PC's last rising edge: the start of this evaluation
    integer n_eval = 0;        // its number
    reg [1:0] pend = 2'b00;    // rail r carries a datum for the next evaluation
    reg [1:0] bound = 2'b00;   // rail r carries the datum of this evaluation
    reg [1:0] twice = 2'b00;   // rail r pulsed twice before one evaluation
    reg [1:0] taint = 2'b00;   // rail r was x where the next evaluation may need it
    reg [1:0] late = 2'b00;    // rail r's present pulse violated this evaluation (too late for it, too early for the next)
    reg viol = 1'b0;           // this evaluation is violated: X, X_N = x until PC rises
    reg notifier;              // toggled by the $setuphold checks
    integer cur [0:1];         // what rail r's present pulse carries (NONE .. PREV)
    realtime rose [0:1];       // when rail r's present or last pulse rose
    realtime fell [0:1];       // when it fell
    integer chk_prev_a = 0, chk_prev_a_n = 0, chk_none = 0;  // scheduled checks (evaluation number)

    initial begin
        cur[0] = NONE;
        cur[1] = NONE;
        rose[0] = 0.0;
        rose[1] = 0.0;
        fell[0] = 0.0;
        fell[1] = 0.0;
    end

    // a rail changed to v
    task rail(input integer r, input v);
        realtime d;
        begin
            d = $realtime - t_e;
            if (v === 1'b1) begin
                // a rise: the datum of this evaluation (late), a violation of it, or the next datum
                rose[r] = $realtime;
                if (have_eval && d <= -su_rise(r)) begin
                    if (bound == 2'b00) begin
                        bound[r] = 1'b1;
                        cur[r] = THIS;
                    end else begin
                        viol = 1'b1;  // a second datum for this evaluation
                        if (pend[r]) twice[r] = 1'b1;
                        pend[r] = 1'b1;
                        late[r] = 1'b1;
                        cur[r] = NEXT;
                    end
                end else begin
                    late[r] = have_eval && d < ho_rise(r);
                    if (late[r]) viol = 1'b1;
                    if (pend[r]) twice[r] = 1'b1;
                    pend[r] = 1'b1;
                    cur[r] = NEXT;
                end
            end else if (v === 1'b0) begin
                // a fall ends the present pulse
                if (cur[r] == PREV) begin
                    if (d > -su_fall(r)) viol = 1'b1;
                end else if (cur[r] == THIS) begin
                    fell[r] = $realtime;
                    if (d < ho_fall(r)) viol = 1'b1;
                end else if (cur[r] == NEXT) begin
                    fell[r] = $realtime;
                    // a pulse that violated this evaluation and ends before the next
                    // one was this evaluation's (late) datum: it carries nothing into
                    // the next, whose own datum is judged alone
                    if (late[r]) begin
                        pend[r] = 1'b0;
                        twice[r] = 1'b0;
                    end
                end
                late[r] = 1'b0;
                cur[r] = NONE;
            end else begin
                // x or z: a rise or a fall at an unknown time
                if (have_eval && (cur[r] == THIS || cur[r] == PREV || d < ho_rise(r) || d <= -su_rise(r)))
                    viol = 1'b1;
                else
                    taint[r] = 1'b1;
                if (cur[r] == NEXT || pend[r]) taint[r] = 1'b1;
                pend[r] = 1'b0;
                cur[r] = NONE;
            end
        end
    endtask

    always @(A) rail(0, A);
    always @(A_N) rail(1, A_N);

    // PC rising: a new evaluation
    always @(PC) begin
        if (PC === 1'b1) begin
            n_eval = n_eval + 1;
            t_e = $realtime;
            have_eval = 1'b1;
            viol = 1'b0;
            // the previous datum's rail: fallen in time, or falling by C - tsetup_<r>_fall
            if (cur[0] == THIS) begin
                cur[0] = PREV;
                if (-su_fall(0) > 0.0) chk_prev_a <= #(-su_fall(0)) n_eval;
                else viol = 1'b1;
            end else if (bound[0] && fell[0] - t_e > -su_fall(0)) viol = 1'b1;
            if (cur[1] == THIS) begin
                cur[1] = PREV;
                if (-su_fall(1) > 0.0) chk_prev_a_n <= #(-su_fall(1)) n_eval;
                else viol = 1'b1;
            end else if (bound[1] && fell[1] - t_e > -su_fall(1)) viol = 1'b1;
            // this evaluation's datum
            bound = pend;
            pend = 2'b00;
            // (a positive setup: it rose by C - tsetup_<r>_rise; a negative hold: it may have fallen)
            if (bound[0]) begin
                if (t_e - rose[0] < su_rise(0)) viol = 1'b1;
                if (cur[0] == NEXT) cur[0] = THIS;
                else if (fell[0] - t_e < ho_fall(0)) viol = 1'b1;
            end
            if (bound[1]) begin
                if (t_e - rose[1] < su_rise(1)) viol = 1'b1;
                if (cur[1] == NEXT) cur[1] = THIS;
                else if (fell[1] - t_e < ho_fall(1)) viol = 1'b1;
            end
            if (bound == 2'b11 || twice != 2'b00 || taint != 2'b00) viol = 1'b1;
            if (A !== 1'b0 && A !== 1'b1 || A_N !== 1'b0 && A_N !== 1'b1) viol = 1'b1;
            twice = 2'b00;
            taint = 2'b00;
            late = 2'b00;  // a pulse still high at this edge is this evaluation's datum
            // no datum yet: it may come until the later of the two rails' setup limits
            if (bound == 2'b00) begin
                if (-su_rise(0) > 0.0 || -su_rise(1) > 0.0)
                    chk_none <= #(-su_rise(0) > -su_rise(1) ? -su_rise(0) : -su_rise(1)) n_eval;
                else viol = 1'b1;
            end
            pc_on = 1'b1;
        end else if (PC === 1'b0) begin
            pc_on = 1'b0;
        end else begin
            viol = 1'b1;
            pc_on = 1'b0;
        end
    end

    always @(chk_prev_a) if (chk_prev_a == n_eval && cur[0] == PREV) viol = 1'b1;
    always @(chk_prev_a_n) if (chk_prev_a_n == n_eval && cur[1] == PREV) viol = 1'b1;
    always @(chk_none) if (chk_none == n_eval && bound == 2'b00) viol = 1'b1;
    always @(notifier) viol = 1'b1;

    always @(viol or bound or pc_on) begin
        if (viol) begin
            x_q = 1'bx;
            x_n_q = 1'bx;
        end else if (pc_on && bound == 2'b01) begin
            x_q = 1'b1;
            x_n_q = 1'b0;
        end else if (pc_on && bound == 2'b10) begin
            x_q = 1'b0;
            x_n_q = 1'b1;
        end else begin
            x_q = 1'b0;
            x_n_q = 1'b0;
        end
    end

    buf (X, x_q);
    buf (X_N, x_n_q);

    specify
        (posedge PC => (X +: A)) = tpd_pc_x_rise;
        (posedge PC => (X_N +: A_N)) = tpd_pc_x_n_rise;
        (negedge PC => (X : A)) = tpd_pc_x_fall;
        (negedge PC => (X_N : A_N)) = tpd_pc_x_n_fall;
`ifndef __ICARUS__
        $setuphold(posedge PC, posedge A, tsetup_a_rise, thold_a_rise, notifier);
        $setuphold(posedge PC, negedge A, tsetup_a_fall, thold_a_fall, notifier);
        $setuphold(posedge PC, posedge A_N, tsetup_a_n_rise, thold_a_n_rise, notifier);
        $setuphold(posedge PC, negedge A_N, tsetup_a_n_fall, thold_a_n_fall, notifier);
`endif
    endspecify
endmodule
`endcelldefine
