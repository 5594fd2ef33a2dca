; Integer division is outside the fragment.
; expect: error 'div' is not supported
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(assert (! (= (div x 2) 3) :named half))
(check-sat)
