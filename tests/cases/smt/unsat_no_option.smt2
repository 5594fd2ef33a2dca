; As unsat_abs.smt2 but without :produce-unsat-cores: the names must survive.
; expect: unsat
; core: gap_is_5 u_near_v v_near_u
(set-logic QF_LIA)
(declare-const u Int)
(declare-const v Int)
(assert (and (>= u 0) (<= u 20) (>= v 0) (<= v 20)))
(assert (! (= (abs (- u v)) 5) :named gap_is_5))
(assert (! (<= (- u v) 2) :named u_near_v))
(assert (! (<= (- v u) 2) :named v_near_u))
(assert (! (distinct u 3) :named not_three))
(check-sat)
(get-unsat-core)
