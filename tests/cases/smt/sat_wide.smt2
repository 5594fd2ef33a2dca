; Values outside the solver's default Int range, stated only by named
; constraints: the CP-SAT domain must widen to them.
; expect: sat
; model: far=3000000 neg=-2500000
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const far Int)
(declare-const neg Int)
(assert (! (>= far 3000000) :named far_low))
(assert (! (<= far 3000000) :named far_high))
(assert (! (= (+ neg 2500000) 0) :named neg_value))
(check-sat)
(get-model)
