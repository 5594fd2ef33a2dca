; A product of two unknowns is not linear.
; expect: error not linear
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(declare-const y Int)
(assert (! (= (* x y) 6) :named area))
(check-sat)
