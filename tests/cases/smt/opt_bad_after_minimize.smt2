; A minimize command over two lines, then a constant that is never declared:
; z3 never sees the command, and the line it names is still that of the file.
; expect: error line 13 column
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(declare-const obj Int)
(assert (= obj x))
(minimize
   obj)
(assert (! (>= x 1) :named low))
; y is not declared
(assert (! (<= x y) :named high))
(check-sat)
