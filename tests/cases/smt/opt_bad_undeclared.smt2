; The objective names no declared constant.
; expect: error minimize 'cost': not a declared constant
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(declare-const obj Int)
(assert (! (>= x 1) :named low))
(assert (= obj x))
(minimize cost)
(check-sat)
