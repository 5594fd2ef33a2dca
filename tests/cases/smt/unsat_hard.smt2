; The unnamed constraints conflict by themselves: the core is empty.
; expect: unsat
; core:
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(assert (> x 5))
(assert (< x 3))
(assert (! (= x 4) :named x_is_4))
(check-sat)
(get-unsat-core)
