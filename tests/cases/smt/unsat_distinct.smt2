; Three distinct values in {0, 1}: the pigeonhole conflict is the one named constraint.
; expect: unsat
; core: all_distinct
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const a Int)
(declare-const b Int)
(declare-const c Int)
(assert (and (<= 0 a) (<= a 1) (<= 0 b) (<= b 1) (<= 0 c) (<= c 1)))
(assert (! (distinct a b c) :named all_distinct))
(assert (! (< a 2) :named a_small))
(check-sat)
(get-unsat-core)
