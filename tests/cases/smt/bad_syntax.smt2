; A parenthesis is not closed.
; expect: error not closed
(set-logic QF_LIA)
(declare-const x Int)
(assert (! (> x 1) :named gt
(check-sat)
