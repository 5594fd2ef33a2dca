; The objective is a Bool constant.
; expect: error minimize 'b': a Bool constant
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(declare-const b Bool)
(assert (! (=> b (>= x 1)) :named low))
(minimize b)
(check-sat)
