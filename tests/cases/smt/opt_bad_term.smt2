; The objective must be the name of a constant, not a term.
; expect: error minimize takes the name of one declared Int constant
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(declare-const y Int)
(assert (! (and (>= x 1) (>= y 1)) :named low))
(minimize (+ x y))
(check-sat)
