; Two assertions share a name.
; expect: error used twice
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(assert (! (> x 1) :named bound))
(assert (! (< x 9) :named bound))
(check-sat)
