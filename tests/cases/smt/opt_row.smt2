; Three devices of widths 3, 4 and 5 in a row of 40, in any order, no overlap;
; the objective is the sum of their left edges. Only the order narrowest first,
; packed from 0, reaches the optimum 10.
; expect: sat
; model: x3=0 x4=3 x5=7
; objective: 10
; optimal: true
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x3 Int)
(declare-const x4 Int)
(declare-const x5 Int)
(declare-const obj Int)
(assert (and (>= x3 0) (>= x4 0) (>= x5 0)))
(assert (! (and (<= (+ x3 3) 40) (<= (+ x4 4) 40) (<= (+ x5 5) 40)) :named pitch))
(assert (! (or (>= x4 (+ x3 3)) (>= x3 (+ x4 4))) :named apart_3_4))
(assert (! (or (>= x5 (+ x3 3)) (>= x3 (+ x5 5))) :named apart_3_5))
(assert (! (or (>= x5 (+ x4 4)) (>= x4 (+ x5 5))) :named apart_4_5))
(assert (= obj (+ x3 x4 x5)))
(minimize obj)
(check-sat)
(get-model)
