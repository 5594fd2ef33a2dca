; |u - v| = 5 cannot hold while u and v lie within 2 of each other.
; expect: unsat
; core: gap_is_5 u_near_v v_near_u
(set-option :produce-unsat-cores true)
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
