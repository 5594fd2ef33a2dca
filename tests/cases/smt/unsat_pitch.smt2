; Three devices of width 4 in a row of 10: too tight; the core is the order and the pitch.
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
(check-sat)
(get-model)
(get-unsat-core)
