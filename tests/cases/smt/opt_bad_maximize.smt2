; maximize is not supported (the writer states minimize of the negation).
; expect: error maximize is not supported
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(assert (! (<= x 9) :named high))
(maximize x)
(check-sat)
