; Two objectives: at most one is supported.
; expect: error line 11: a second minimize command
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(declare-const y Int)
(assert (! (>= x 1) :named low_x))
(assert (! (>= y 1) :named low_y))
(minimize x)
(check-sat)
(minimize y)
