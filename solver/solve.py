#!/usr/bin/env python3
"""Solve one placement model written by rotary-slice as SMT-LIB2 (QF_LIA).

    python solver/solve.py --backend z3|cpsat [--improve-steps N] MODEL.smt2

Prints one JSON object on stdout:
    {"status": "sat",   "backend": B, "model": {"x": 3, "b": true, ...}}
    {"status": "unsat", "backend": B, "core": ["pitch", ...]}
A file may state one objective, `(minimize NAME)` of a declared Int constant
(the writer defines it, e.g. by `(assert (= obj (+ ...)))`). It is pursued
after feasibility: when sat, each further check asks for NAME <= best - 1,
under the same work limit, at most N times (default 40); unsat proves the
last model optimal, unknown keeps it. A sat answer then also holds
    "objective": value of NAME in the model, "optimal": true|false,
    "improve_steps": checks made after the first (fewer than N and not
    optimal: a check ran out of its work limit).
Exit 0 for sat and unsat; 2 for a bad file (the message on stderr names the
file and what is wrong); 3 when the work limit ran out (status "unknown");
4 when a solver's answer fails our own check (a bug here, never hidden).

The script is thin on purpose: Rust poses the model and checks every solution
itself. Both backends read the file with z3's parser, accept the same fragment
(and/or/not/=>/xor/ite/=/distinct/<=/</>=/>/+/-/* by constants/abs over Int and
Bool constants) and return a minimal core (deletion: every name left in it is
needed), so that they agree and the core names only binding constraints.
Runs are reproducible: fixed seeds, one worker, limits by count, never by time.
"""

import argparse
import json
import re
import sys

# Limits by count (z3: rlimit resource units; CP-SAT: conflicts), per check.
DEFAULT_LIMIT = {"z3": 50_000_000, "cpsat": 2_000_000}
# Checks after the first one to lower the objective of a (minimize NAME), a count.
DEFAULT_IMPROVE_STEPS = 40
# Range of an Int constant that no unnamed constraint bounds (CP-SAT needs one).
DEFAULT_INT_RANGE = (-1_000_000, 1_000_000)


class BadInput(Exception):
    """The model file is not one this script can solve; the text says why."""


class Unknown(Exception):
    """A check ran out of its work limit."""


# ---------------------------------------------------------------------------
# Reading. z3's parser builds the terms; a small S-expression reader of our own
# finds the declarations and the assertion names, which the parser's result
# does not list (it turns `(! e :named n)` into `(=> n e)`).
# ---------------------------------------------------------------------------

def sexprs(text):
    """Top-level S-expressions of `text` as nested lists of atom strings, each
    with the offsets (start, end) of its text."""
    stack, cur, i, n, line = [], [], 0, len(text), 1
    spans, start = [], 0
    while i < n:
        if not stack:  # between top-level items: one may start here
            start, before = i, len(cur)
        ch = text[i]
        if ch == "\n":
            line += 1
            i += 1
        elif ch.isspace():
            i += 1
        elif ch == ";":
            while i < n and text[i] != "\n":
                i += 1
        elif ch == "(":
            stack.append((cur, line))
            cur = []
            i += 1
        elif ch == ")":
            if not stack:
                raise BadInput(f"line {line}: ')' without a matching '('")
            parent, _ = stack.pop()
            parent.append(cur)
            cur = parent
            i += 1
        elif ch == "|":
            j = text.find("|", i + 1)
            if j < 0:
                raise BadInput(f"line {line}: quoted symbol not closed with '|'")
            cur.append(text[i + 1:j])
            line += text.count("\n", i, j)
            i = j + 1
        elif ch == '"':
            j = i + 1
            while True:
                j = text.find('"', j)
                if j < 0:
                    raise BadInput(f"line {line}: string not closed")
                if j + 1 < n and text[j + 1] == '"':
                    j += 2
                    continue
                break
            cur.append(text[i:j + 1])
            line += text.count("\n", i, j)
            i = j + 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in '();|"':
                j += 1
            cur.append(text[i:j])
            i = j
        if not stack and len(cur) > before:
            spans.append((start, i))
    if stack:
        raise BadInput(f"line {stack[-1][1]}: '(' not closed by the end of the file")
    return list(zip(cur, spans))


def line_at(text, pos):
    """'line N' of offset `pos` in `text`, for messages."""
    return "line %d" % (text.count("\n", 0, pos) + 1)


def count_named(term):
    if isinstance(term, list):
        return sum(count_named(t) for t in term)
    return 1 if term == ":named" else 0


def read_commands(text):
    """Declarations [(name, sort)] and assertion names [name or None], in file
    order; the options; the objective (name, start, end of its command) or None."""
    decls, names, options, objective = [], [], {}, None
    for cmd, (start, end) in sexprs(text):
        if not isinstance(cmd, list) or not cmd or not isinstance(cmd[0], str):
            raise BadInput(f"top-level item {cmd!r} is not a command")
        head = cmd[0]
        if head == "declare-const" and len(cmd) == 3:
            decls.append((cmd[1], cmd[2]))
        elif head == "declare-fun" and len(cmd) == 4:
            if cmd[2] != []:
                raise BadInput(f"function '{cmd[1]}' takes arguments; only constants are supported")
            decls.append((cmd[1], cmd[3]))
        elif head == "assert" and len(cmd) == 2:
            term, name = cmd[1], None
            if isinstance(term, list) and term and term[0] == "!":
                attrs = term[2:]
                for k in range(0, len(attrs) - 1, 2):
                    if attrs[k] == ":named":
                        name = attrs[k + 1]
                if count_named(term[1]):
                    raise BadInput(f"assertion '{name}' names a sub-term; only whole assertions may be named")
            elif count_named(term):
                raise BadInput("an assertion names a sub-term; only whole assertions may be named")
            names.append(name)
        elif head == "set-option" and len(cmd) == 3:
            options[cmd[1]] = cmd[2]
        elif head == "minimize":
            at = line_at(text, start)
            if objective is not None:
                raise BadInput(f"{at}: a second minimize command; at most one objective is supported")
            if len(cmd) != 2 or not isinstance(cmd[1], str):
                raise BadInput(f"{at}: {text[start:end][:80]}: minimize takes the name "
                               "of one declared Int constant")
            objective = (cmd[1], start, end)
        elif head == "maximize":
            raise BadInput(f"{line_at(text, start)}: maximize is not supported; "
                           "only (minimize NAME) of an Int constant")
        elif head in ("set-logic", "set-info", "check-sat", "get-model",
                      "get-unsat-core", "get-info", "exit"):
            pass
        else:
            raise BadInput(f"command '{head}' is not supported (declare-const, assert, check-sat, ...)")
    for name, sort in decls:
        if sort not in ("Int", "Bool"):
            raise BadInput(f"constant '{name}' has sort {sort!r}; only Int and Bool are supported")
    declared = {d for d, _ in decls}
    if len(declared) != len(decls):
        raise BadInput("a constant is declared twice")
    labels = [n for n in names if n is not None]
    if len(set(labels)) != len(labels):
        dup = sorted({n for n in labels if labels.count(n) > 1})
        raise BadInput(f"assertion name(s) used twice: {', '.join(dup)}")
    clash = sorted(declared & set(labels))
    if clash:
        raise BadInput(f"assertion name(s) also declared as constants: {', '.join(clash)}")
    if objective is not None:
        name, start, _ = objective
        at = line_at(text, start)
        sort = dict(decls).get(name)
        if sort is None:
            raise BadInput(f"{at}: minimize '{name}': not a declared constant")
        if sort != "Int":
            raise BadInput(f"{at}: minimize '{name}': a {sort} constant; "
                           "the objective must be an Int constant")
    return decls, names, options, objective


class Problem:
    """The model: declared constants and assertions [(name or None, z3 term)]."""

    def __init__(self, path):
        import z3
        self.z3 = z3
        try:
            with open(path, encoding="utf-8") as f:
                text = f.read()
        except OSError as e:
            raise BadInput(f"cannot read: {e.strerror}")
        except UnicodeDecodeError:
            raise BadInput("not UTF-8 text")
        self.decls, names, options, objective = read_commands(text)
        if not names:
            raise BadInput("no assertion")
        self.objective = None
        if objective is not None:
            # z3's parser must not see (minimize ...): blank it out, keeping its
            # line breaks so that z3's line numbers stay right.
            self.objective, start, end = objective
            text = text[:start] + re.sub(r"[^\n]", " ", text[start:end]) + text[end:]
        try:
            if ":produce-unsat-cores" in options:
                parsed = list(z3.parse_smt2_string(text))
            else:
                # Names survive z3's parser only with unsat cores on: add the option,
                # on the first line so that z3's line numbers stay right.
                parsed = list(z3.parse_smt2_string("(set-option :produce-unsat-cores true) " + text))
        except z3.Z3Exception as e:
            msg = e.value.decode() if isinstance(e.value, bytes) else str(e.value)
            raise BadInput(f"z3 cannot read it: {msg.strip()}")
        if len(parsed) != len(names):
            raise BadInput(f"z3 read {len(parsed)} assertions where the file has {len(names)} assert commands")
        self.consts = {}
        for name, sort in self.decls:
            self.consts[name] = z3.Int(name) if sort == "Int" else z3.Bool(name)
        self.assertions = []
        for name, term in zip(names, parsed):
            if name is not None:
                ok = (z3.is_implies(term) and z3.is_const(term.arg(0))
                      and term.arg(0).decl().name() == name)
                if not ok:
                    raise BadInput(f"assertion '{name}' did not keep its name through z3's parser "
                                   "(is :produce-unsat-cores false?)")
                term = term.arg(1)
            self.assertions.append((name, term))
        for idx, (name, term) in enumerate(self.assertions):
            check_fragment(z3, term, self.label(idx), self.consts)

    def label(self, idx):
        name = self.assertions[idx][0]
        return f"assertion '{name}'" if name is not None else f"unnamed assertion #{idx + 1}"

    def names(self):
        return [n for n, _ in self.assertions if n is not None]

    def check_model(self, values):
        """Our own check of a solver's model: every assertion must evaluate to true."""
        z3 = self.z3
        pairs = []
        for name, v in values.items():
            c = self.consts[name]
            pairs.append((c, z3.BoolVal(v) if isinstance(v, bool) else z3.IntVal(v)))
        for idx, (_, term) in enumerate(self.assertions):
            r = z3.simplify(z3.substitute(term, *pairs) if pairs else term)
            if not z3.is_true(r):
                raise AssertionError(f"the model violates {self.label(idx)}")


BOOL_OPS = ("TRUE", "FALSE", "AND", "OR", "NOT", "IMPLIES", "XOR", "IFF")
INT_OPS = ("ADD", "SUB", "UMINUS", "MUL", "ABS", "ANUM")
BOTH_OPS = ("ITE", "EQ", "DISTINCT", "LE", "LT", "GE", "GT")


_KINDS = {}


def kind_name(z3, e):
    """The operator of a term as a short name (Z3_OP_ADD -> 'ADD'), or None."""
    if not _KINDS:
        for nm in BOOL_OPS + INT_OPS + BOTH_OPS + ("UNINTERPRETED",):
            k = getattr(z3, "Z3_OP_" + nm, None)
            if k is not None:
                _KINDS[k] = nm
    return _KINDS.get(e.decl().kind())


def is_ground(z3, e):
    """A term with no constant in it (a number, or arithmetic on numbers)."""
    return not any(z3.is_const(c) and c.decl().kind() == z3.Z3_OP_UNINTERPRETED
                   for c in walk(z3, e))


def walk(z3, e):
    seen, todo = set(), [e]
    while todo:
        t = todo.pop()
        if t.get_id() in seen:
            continue
        seen.add(t.get_id())
        yield t
        todo.extend(t.children())


def check_fragment(z3, term, label, consts):
    """Reject, by name, anything outside the fragment both backends solve alike."""
    for e in walk(z3, term):
        text = e.sexpr()
        short = text if len(text) <= 80 else text[:77] + "..."
        if not (z3.is_int(e) or z3.is_bool(e)):
            raise BadInput(f"{label}: term {short} has sort {e.sort()}; only Int and Bool are supported")
        k = kind_name(z3, e)
        if k is None:
            raise BadInput(f"{label}: operator '{e.decl().name()}' is not supported (in {short})")
        if k == "UNINTERPRETED":
            nm = e.decl().name()
            if e.num_args() or nm not in consts:
                raise BadInput(f"{label}: '{nm}' is not a declared constant")
        if k == "MUL" and sum(1 for a in e.children() if not is_ground(z3, a)) > 1:
            raise BadInput(f"{label}: product of two unknowns is not linear (in {short})")


# ---------------------------------------------------------------------------
# Core minimisation: drop each name in turn (file order) and keep it out when
# the rest is still unsat. What is left is an irreducible core. Bounded by the
# number of names in the first core.
# ---------------------------------------------------------------------------

def minimize(check, core, order):
    core = sorted(core, key=order.index)
    i = 0
    while i < len(core):
        trial = core[:i] + core[i + 1:]
        try:
            verdict = check(trial)
        except Unknown:
            verdict = "unknown"  # not proven unneeded: keep it
        if verdict == "unsat":
            core = trial
        else:
            i += 1
    return core


# ---------------------------------------------------------------------------
# Objective, after feasibility: descent. `improve(bound)` asks the backend for
# a model with objective <= bound (one check, same work limit): its values, or
# None when there is none. Each step asks for one better than the best so far;
# unsat proves the best optimal, unknown or the step count ends the descent.
# ---------------------------------------------------------------------------

def descend(model, objective, improve, steps):
    best, optimal, taken = model, False, 0
    while taken < steps:
        taken += 1
        bound = best[objective] - 1
        try:
            better = improve(bound)
        except Unknown:
            break  # not proven either way: keep the best
        if better is None:
            optimal = True
            break
        if better[objective] > bound:
            raise AssertionError(f"a model with {objective} = {better[objective]} "
                                 f"was given for {objective} <= {bound}")
        best = better
    return {"model": best, "objective": best[objective], "optimal": optimal,
            "improve_steps": taken}


# ---------------------------------------------------------------------------
# z3 backend
# ---------------------------------------------------------------------------

def solve_z3(p, seed, limit, steps):
    z3 = p.z3
    s = z3.Solver()
    s.set("random_seed", seed)
    s.set("rlimit", limit)
    labels = {}
    for name, term in p.assertions:
        if name is None:
            s.add(term)
        else:
            labels[name] = z3.Bool(name)
            s.add(z3.Implies(labels[name], term))

    def check(names, extra=()):
        r = s.check(*[labels[n] for n in names], *extra)
        if r == z3.sat:
            return "sat"
        if r == z3.unsat:
            return "unsat"
        raise Unknown(f"z3 gave up ({s.reason_unknown()}) within rlimit {limit}")

    def model():
        m = s.model()
        values = {}
        for name, sort in p.decls:
            v = m.eval(p.consts[name], model_completion=True)
            values[name] = z3.is_true(v) if sort == "Bool" else v.as_long()
        return values

    all_names = p.names()
    if check(all_names) == "unsat":
        first = [c.decl().name() for c in s.unsat_core()]
        return {"status": "unsat", "core": minimize(check, first, all_names)}
    out = {"status": "sat", "model": model()}
    if p.objective is not None:
        def improve(bound):
            # The bound holds under a fresh literal, assumed for this check only.
            below = z3.FreshBool("below")
            s.add(z3.Implies(below, p.consts[p.objective] <= bound))
            return model() if check(all_names, [below]) == "sat" else None
        out.update(descend(out["model"], p.objective, improve, steps))
    return out


# ---------------------------------------------------------------------------
# CP-SAT backend: the z3 terms translated into a CP-SAT model. Each named
# assertion is enforced by a literal of its own, which is assumed true; the
# core comes from the assumptions (SufficientAssumptionsForInfeasibility).
# ---------------------------------------------------------------------------

class CpTranslator:
    def __init__(self, p, int_range):
        from ortools.sat.python import cp_model
        self.cp = cp_model
        self.z3 = p.z3
        self.p = p
        self.m = cp_model.CpModel()
        self.blits = {}   # z3 term id -> CP literal
        self.lins = {}    # z3 term id of an ite/abs -> its auxiliary variable's form
        self.ivars = {}   # var name -> (CP IntVar, lo, hi)
        self.bvars = {}
        self.naux = 0
        self._true = None
        bounds = self.infer_bounds(int_range)
        for name, sort in p.decls:
            if sort == "Int":
                lo, hi = bounds[name]
                self.ivars[name] = (self.m.new_int_var(lo, hi, name), lo, hi)
            else:
                self.bvars[name] = self.m.new_bool_var(name)

    # -- bounds of Int constants ------------------------------------------
    def infer_bounds(self, int_range):
        """Domain of each Int constant: the bounds that unnamed (always enforced)
        constraints put on it; where there is none, the default range, widened
        to every bound a named constraint states, so that a named bound never
        holds merely by the domain (else it could go missing from a core)."""
        z3 = self.z3
        hard = {n: [None, None] for n, s in self.p.decls if s == "Int"}
        named_vals = {n: [] for n in hard}
        for name, term in self.p.assertions:
            for conj in conjuncts(z3, term):
                for var, lo, hi in single_var_bounds(z3, conj):
                    if var not in hard:
                        continue
                    if name is None:
                        cur = hard[var]
                        if lo is not None:
                            cur[0] = lo if cur[0] is None else max(cur[0], lo)
                        if hi is not None:
                            cur[1] = hi if cur[1] is None else min(cur[1], hi)
                    else:
                        named_vals[var] += [v for v in (lo, hi) if v is not None]
        out = {}
        for var, (lo, hi) in hard.items():
            wide = named_vals[var] + list(int_range)
            lo = min(wide) if lo is None else lo
            hi = max(wide) if hi is None else hi
            out[var] = (min(lo, hi), max(lo, hi))  # contradictory bounds: the posted constraints still fail
        return out

    # -- linear terms ------------------------------------------------------
    def aux_int(self, lo, hi):
        self.naux += 1
        name = f"_aux{self.naux}"
        self.ivars[name] = (self.m.new_int_var(lo, hi, name), lo, hi)
        return name

    def aux_bool(self):
        self.naux += 1
        return self.m.new_bool_var(f"_b{self.naux}")

    def bounds(self, lin):
        terms, c = lin
        lo = hi = c
        for v, k in terms.items():
            _, vlo, vhi = self.ivars[v]
            lo += min(k * vlo, k * vhi)
            hi += max(k * vlo, k * vhi)
        return lo, hi

    def expr(self, lin):
        terms, c = lin
        names = sorted(terms)
        return self.cp.LinearExpr.weighted_sum([self.ivars[v][0] for v in names],
                                               [terms[v] for v in names]) + c

    def lin(self, e):
        return linear(self.z3, e, self.nonlinear)

    def nonlinear(self, e):
        """An auxiliary variable for an integer ite or abs (once per term)."""
        key = e.get_id()
        if key not in self.lins:
            self.lins[key] = self._nonlinear(e)
        return self.lins[key]

    def _nonlinear(self, e):
        k = kind_name(self.z3, e)
        if k == "ITE":
            c = self.lit(e.arg(0))
            t, f = self.lin(e.arg(1)), self.lin(e.arg(2))
            (tlo, thi), (flo, fhi) = self.bounds(t), self.bounds(f)
            v = self.aux_int(min(tlo, flo), max(thi, fhi))
            self.m.add(self.ivars[v][0] == self.expr(t)).only_enforce_if(c)
            self.m.add(self.ivars[v][0] == self.expr(f)).only_enforce_if(~c)
            return ({v: 1}, 0)
        if k == "ABS":
            a = self.lin(e.arg(0))
            lo, hi = self.bounds(a)
            top = max(abs(lo), abs(hi))
            bottom = 0 if lo <= 0 <= hi else min(abs(lo), abs(hi))
            v = self.aux_int(bottom, top)
            self.m.add_abs_equality(self.ivars[v][0], self.expr(a))
            return ({v: 1}, 0)
        raise BadInput(f"term {e.sexpr()[:80]} is not an integer term this backend knows")

    # -- relations between integer terms ----------------------------------
    def relations(self, e):
        """[(linear difference a - b, op)] whose conjunction is `e` (op vs 0)."""
        z3 = self.z3
        k = kind_name(z3, e)
        args = e.children()
        op = {"LE": "<=", "LT": "<", "GE": ">=", "GT": ">", "EQ": "=="}.get(k)
        if op:
            return [(add(self.lin(a), scale(self.lin(b), -1)), op) for a, b in zip(args, args[1:])]
        if k == "DISTINCT":
            return [(add(self.lin(args[i]), scale(self.lin(args[j]), -1)), "!=")
                    for i in range(len(args)) for j in range(i + 1, len(args))]
        raise AssertionError(k)

    def post(self, diff, op):
        x = self.expr(diff)
        return self.m.add({"<=": x <= 0, "<": x < 0, ">=": x >= 0, ">": x > 0,
                           "==": x == 0, "!=": x != 0}[op])

    def is_int_relation(self, e):
        k = kind_name(self.z3, e)
        return k in ("LE", "LT", "GE", "GT") or (k in ("EQ", "DISTINCT") and self.z3.is_int(e.arg(0)))

    # -- Boolean terms as literals -----------------------------------------
    def true(self):
        if self._true is None:
            self._true = self.m.new_bool_var("_true")
            self.m.add_bool_or([self._true])
        return self._true

    def lit(self, e):
        key = e.get_id()
        if key not in self.blits:
            self.blits[key] = self._lit(e)
        return self.blits[key]

    def reify_and(self, lits):
        r = self.aux_bool()
        self.m.add_bool_and(lits).only_enforce_if(r)
        self.m.add_bool_or([~l for l in lits]).only_enforce_if(~r)
        return r

    def reify_xor(self, a, b):
        r = self.aux_bool()
        self.m.add_bool_xor([a, b, ~r])  # r == a xor b
        return r

    def _lit(self, e):
        z3 = self.z3
        k = kind_name(z3, e)
        args = e.children()
        if k == "TRUE":
            return self.true()
        if k == "FALSE":
            return ~self.true()
        if k == "UNINTERPRETED":
            return self.bvars[e.decl().name()]
        if k == "NOT":
            return ~self.lit(args[0])
        if k == "AND":
            return self.reify_and([self.lit(a) for a in args])
        if k == "OR":
            return ~self.reify_and([~self.lit(a) for a in args])
        if k == "IMPLIES":
            return ~self.reify_and([self.lit(args[0]), ~self.lit(args[1])])
        if k == "XOR":
            r = self.lit(args[0])
            for a in args[1:]:
                r = self.reify_xor(r, self.lit(a))
            return r
        if k in ("EQ", "IFF") and z3.is_bool(args[0]):
            ls = [self.lit(a) for a in args]
            return self.reify_and([~self.reify_xor(a, b) for a, b in zip(ls, ls[1:])])
        if k == "DISTINCT" and z3.is_bool(args[0]):
            ls = [self.lit(a) for a in args]
            return self.reify_and([self.reify_xor(ls[i], ls[j])
                                   for i in range(len(ls)) for j in range(i + 1, len(ls))])
        if k == "ITE":
            c, t, f = self.lit(args[0]), self.lit(args[1]), self.lit(args[2])
            r = self.aux_bool()
            for cond, val in ((c, t), (~c, f)):
                self.m.add_bool_or([~r, val]).only_enforce_if(cond)
                self.m.add_bool_or([r, ~val]).only_enforce_if(cond)
            return r
        if self.is_int_relation(e):
            rels = self.relations(e)
            lits = []
            for diff, op in rels:
                r = self.aux_bool()
                neg = {"<=": ">", "<": ">=", ">=": "<", ">": "<=", "==": "!=", "!=": "=="}[op]
                self.post(diff, op).only_enforce_if(r)
                self.post(diff, neg).only_enforce_if(~r)
                lits.append(r)
            return lits[0] if len(lits) == 1 else self.reify_and(lits)
        raise BadInput(f"term {e.sexpr()[:80]} is not a Boolean term this backend knows")

    # -- top level: post a term under enforcement literals ------------------
    def enforce(self, e, enf):
        z3 = self.z3
        k = kind_name(z3, e)
        if k == "AND":
            for a in e.children():
                self.enforce(a, enf)
        elif k == "OR":
            self.m.add_bool_or([self.lit(a) for a in e.children()]).only_enforce_if(enf)
        elif self.is_int_relation(e):
            for diff, op in self.relations(e):
                self.post(diff, op).only_enforce_if(enf)
        else:
            self.m.add_bool_or([self.lit(e)]).only_enforce_if(enf)


def conjuncts(z3, e):
    if kind_name(z3, e) == "AND":
        out = []
        for a in e.children():
            out += conjuncts(z3, a)
        return out
    return [e]


def linear(z3, e, other):
    """Linear form ({constant name: coefficient}, number) of an integer term made
    of numbers, constants, +, - and * by numbers; `other(e)` gives the form of
    any other sub-term (None: the term has none)."""
    k = kind_name(z3, e)
    if k == "ANUM":
        return ({}, e.as_long())
    if k == "UNINTERPRETED" and z3.is_int(e):
        return ({e.decl().name(): 1}, 0)
    if k not in ("ADD", "SUB", "UMINUS", "MUL"):
        return other(e)
    parts = [linear(z3, a, other) for a in e.children()]
    if any(q is None for q in parts):
        return None
    if k == "UMINUS":
        return scale(parts[0], -1)
    if k == "MUL":
        factor, rest = 1, ({}, 1)
        for q in parts:
            if q[0]:
                rest = q  # the one factor with unknowns (check_fragment made sure)
            else:
                factor *= q[1]
        return scale(rest, factor)
    out = parts[0]
    for q in parts[1:]:
        out = add(out, q if k == "ADD" else scale(q, -1))
    return out


def single_var_bounds(z3, e):
    """Bounds (var, lo, hi) that a comparison of one constant with numbers states."""
    k = kind_name(z3, e)
    if k not in ("LE", "LT", "GE", "GT", "EQ") or e.num_args() != 2 or not z3.is_int(e.arg(0)):
        return []
    a, b = (linear(z3, x, lambda _: None) for x in e.children())
    if a is None or b is None:
        return []
    terms, c = add(a, scale(b, -1))
    terms = {v: q for v, q in terms.items() if q}
    if len(terms) != 1:
        return []
    (var, q), = terms.items()
    # q*var + c  op  0, i.e. q*var op r with r = -c (strict: one step tighter)
    def ceil_div(r, d):
        return -((-r) // d)
    out = []
    if k in ("LE", "LT", "EQ"):          # q*var <= r
        r = -c - (1 if k == "LT" else 0)
        out.append((var, None, r // q) if q > 0 else (var, ceil_div(r, q), None))
    if k in ("GE", "GT", "EQ"):          # q*var >= r
        r = -c + (1 if k == "GT" else 0)
        out.append((var, ceil_div(r, q), None) if q > 0 else (var, None, r // q))
    return out


def add(a, b):
    terms = dict(a[0])
    for v, k in b[0].items():
        terms[v] = terms.get(v, 0) + k
    return ({v: k for v, k in terms.items() if k}, a[1] + b[1])


def scale(a, f):
    return ({v: k * f for v, k in a[0].items() if k * f}, a[1] * f)


def solve_cpsat(p, seed, limit, int_range, steps):
    t = CpTranslator(p, int_range)
    labels = {}
    for name, term in p.assertions:
        if name is None:
            t.enforce(term, [])
        else:
            labels[name] = t.m.new_bool_var(name)
            t.enforce(term, [labels[name]])
    by_index = {lit.Index(): n for n, lit in labels.items()}
    invalid = t.m.validate()
    if invalid:
        raise AssertionError(f"CP-SAT model invalid: {invalid}")
    solver = t.cp.CpSolver()
    prm = solver.parameters
    prm.num_workers = 1
    prm.random_seed = seed
    prm.max_number_of_conflicts = limit
    state = {}

    def check(names, extra=()):
        t.m.clear_assumptions()
        t.m.add_assumptions([labels[n] for n in names] + list(extra))
        st = solver.solve(t.m)
        if st in (t.cp.OPTIMAL, t.cp.FEASIBLE):
            return "sat"
        if st == t.cp.INFEASIBLE:
            state["core"] = [by_index[i] for i in solver.sufficient_assumptions_for_infeasibility()
                             if i in by_index]
            return "unsat"
        if st == t.cp.MODEL_INVALID:
            raise AssertionError("CP-SAT says the model is invalid")
        raise Unknown(f"CP-SAT gave up ({solver.status_name(st)}) within {limit} conflicts")

    def model():
        values = {}
        for name, sort in p.decls:
            if sort == "Int":
                values[name] = int(solver.value(t.ivars[name][0]))
            else:
                values[name] = bool(solver.boolean_value(t.bvars[name]))
        return values

    all_names = p.names()
    if check(all_names) == "unsat":
        return {"status": "unsat", "core": minimize(check, state["core"], all_names)}
    out = {"status": "sat", "model": model()}
    if p.objective is not None:
        def improve(bound):
            # The last solution (every variable) as the hint; the bound holds
            # under a fresh literal, assumed for this check only.
            t.m.clear_hints()
            for i, v in enumerate(solver.response_proto.solution):
                t.m.add_hint(t.m.get_int_var_from_proto_index(i), v)
            below = t.m.new_bool_var(f"_below{bound}")
            t.m.add(t.ivars[p.objective][0] <= bound).only_enforce_if(below)
            return model() if check(all_names, [below]) == "sat" else None
        out.update(descend(out["model"], p.objective, improve, steps))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--backend", choices=["z3", "cpsat"], required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--limit", type=int, default=None,
                    help="work limit per check: z3 rlimit units or CP-SAT conflicts")
    ap.add_argument("--int-range", default=f"{DEFAULT_INT_RANGE[0]},{DEFAULT_INT_RANGE[1]}",
                    help="LO,HI: CP-SAT domain of an Int constant no unnamed constraint bounds")
    ap.add_argument("--improve-steps", type=int, default=DEFAULT_IMPROVE_STEPS,
                    help="checks after the first one to lower the objective of a (minimize NAME)")
    ap.add_argument("model", help="SMT-LIB2 file")
    a = ap.parse_args(argv)
    try:
        lo, hi = (int(x) for x in a.int_range.split(","))
    except ValueError:
        ap.error(f"--int-range {a.int_range!r}: expected LO,HI")
    if a.improve_steps < 0:
        ap.error(f"--improve-steps {a.improve_steps}: expected a count >= 0")
    limit = a.limit if a.limit is not None else DEFAULT_LIMIT[a.backend]
    try:
        p = Problem(a.model)
        if a.backend == "z3":
            out = solve_z3(p, a.seed, limit, a.improve_steps)
        else:
            out = solve_cpsat(p, a.seed, limit, (lo, hi), a.improve_steps)
        if out["status"] == "sat":
            p.check_model(out["model"])
    except BadInput as e:
        print(f"solve.py: {a.model}: {e}", file=sys.stderr)
        return 2
    except Unknown as e:
        print(json.dumps({"status": "unknown", "backend": a.backend}))
        print(f"solve.py: {a.model}: no answer: {e}", file=sys.stderr)
        return 3
    except AssertionError as e:
        print(f"solve.py: {a.model}: internal error ({a.backend}): {e}", file=sys.stderr)
        return 4
    result = {"status": out["status"], "backend": a.backend}
    result["model" if out["status"] == "sat" else "core"] = out.get("model", out.get("core"))
    for key in ("objective", "optimal", "improve_steps"):  # only with a (minimize NAME)
        if key in out:
            result[key] = out[key]
    print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
