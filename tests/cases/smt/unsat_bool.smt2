; A chain of implications against a negation; the other constraints are free.
; expect: unsat
; core: p_holds p_to_q q_to_r not_r
(set-option :produce-unsat-cores true)
(set-logic QF_LIA)
(declare-const p Bool)
(declare-const q Bool)
(declare-const r Bool)
(declare-const s Bool)
(declare-const x Int)
(assert (! (ite s (> x 3) (< x 0)) :named free_ite))
(assert (! p :named p_holds))
(assert (! (=> p q) :named p_to_q))
(assert (! (or s (not s)) :named tautology))
(assert (! (= q (and r (or s true))) :named q_to_r))
(assert (! (not r) :named not_r))
(assert (! (xor s p) :named free_xor))
(check-sat)
(get-unsat-core)
