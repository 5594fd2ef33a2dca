; As unsat_pitch.smt2 with an objective: an unsat answer is the same as without
; one (the same minimal core, no objective keys).
; expect: unsat
; core: order_0_1 order_1_2 pitch
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x0 Int)
(declare-const x1 Int)
(declare-const x2 Int)
(declare-const share Bool)
(assert (>= x0 0))
(assert (>= x1 0))
(assert (>= x2 0))
(assert (! (>= x1 (+ x0 4)) :named order_0_1))
(assert (! (>= x2 (+ x1 4)) :named order_1_2))
(assert (! (<= (+ x2 4) 10) :named pitch))
(assert (! (=> share (= x1 (+ x0 3))) :named share_diffusion))
(declare-const obj Int)
(assert (= obj (+ x0 x1 x2)))
(minimize obj)
(check-sat)
