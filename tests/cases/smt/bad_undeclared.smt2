; y is used but never declared.
; expect: error unknown constant y
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(assert (! (> y 1) :named gt))
(check-sat)
