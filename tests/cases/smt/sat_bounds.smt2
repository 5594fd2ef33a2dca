; Bounds stated by unnamed constraints in every form (strict, reversed,
; negative and non-unit coefficients, equality), each value forced onto its
; bound: a CP-SAT domain one step too tight would make this unsat.
; expect: sat
; model: a=-4 b=6 c=3 d=7 e=-2
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const a Int)
(declare-const b Int)
(declare-const c Int)
(declare-const d Int)
(declare-const e Int)
(assert (>= (* (- 2) a) 7))
(assert (> (* 3 a) (- 14)))
(assert (> (- 10 b) 3))
(assert (<= 6 b))
(assert (= (+ c c) 6))
(assert (and (< 6 d) (<= (* 5 d) 35)))
(assert (< (- e) 3))
(assert (<= (* 4 e) (- 7)))
(assert (! (= (+ a b c d e) 10) :named sum))
(check-sat)
(get-model)
