; Operators of more than two arguments, read as z3 reads them: (- z y x) is
; (- (- z y) x), (=> p q r) is (=> p (=> q r)) (true here because p is false,
; where (=> (=> p q) r) would be false), a comparison of several terms holds
; between each term and the next; the solution is unique.
; expect: sat
; model: x=1 y=5 z=7 p=false q=true r=false
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const x Int)
(declare-const y Int)
(declare-const z Int)
(declare-const p Bool)
(declare-const q Bool)
(declare-const r Bool)
(assert (! (< 0 x y z 10) :named increasing))
(assert (! (= (- z y x) 1) :named difference))
(assert (! (> y 4 x) :named around_4))
(assert (! (>= 7 z y) :named at_most_7))
(assert (! (= q (< x 2)) :named q_small))
(assert (! (not p) :named not_p))
(assert (! (xor p q r) :named odd))
(assert (! (=> p q r) :named right_nested))
(assert (! (= p r false) :named all_false))
(assert (! (distinct p q) :named differ))
(check-sat)
(get-model)
