; As opt_row.smt2, but the objective is the sum of the gaps between each device
; and the right end of the row: the first model (packed from 0) is far from the
; optimum 10 (x3=37 x4=33 x5=28), and each descent step gains little, so a few
; steps stop short of it and the answer is not optimal.
; expect: sat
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
(assert (= obj (+ (- 37 x3) (- 36 x4) (- 35 x5))))
(minimize obj)
(check-sat)
