; Real constants are outside the fragment.
; expect: error only Int and Bool
(set-option :produce-unsat-cores true)
(set-logic QF_LRA)
(declare-const r Real)
(assert (! (> r 1.5) :named gt))
(check-sat)
