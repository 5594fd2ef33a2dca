#!/usr/bin/env python3
"""Solve one placement model written by rotary-slice as SMT-LIB2 (QF_LIA).

    python solver/solve.py --backend z3|cpsat [--improve-steps N] MODEL.smt2

Prints one JSON object on stdout:
    {"status": "sat",   "backend": B, "model": {"x": 3, "b": true, ...}}
    {"status": "unsat", "backend": B, "core": ["pitch", ...]}
A file may state one objective, `(minimize NAME)` of a declared Int constant
(the writer defines it, e.g. by `(assert (= obj (+ ...)))`). It is pursued
after feasibility: when sat, each further check asks for NAME <= best - 1,
under the same work limit (CP-SAT: a tenth of it, without its presolve), at
most N times (default 40); unsat proves the last model optimal, unknown keeps
it. A sat answer then also holds
    "objective": value of NAME in the model, "optimal": true|false,
    "improve_steps": checks made after the first (fewer than N and not
    optimal: a check ran out of its work limit).
Exit 0 for sat and unsat; 2 for a bad file (the message on stderr names the
file and what is wrong); 3 when the work limit ran out (status "unknown");
4 when a solver's answer fails our own check (a bug here, never hidden).

The script is thin on purpose: Rust poses the model and checks every solution
itself. Both backends read the file with z3's parser (its errors name line and
column), and a reader of our own builds the same terms as plain Python data,
each distinct sub-term once: the fragment check (and/or/not/=>/xor/ite/=/
distinct/<=/</>=/>/+/-/* by constants/abs over Int and Bool constants, no
let), the CP-SAT translation and our own check of a model work on those, never
on z3 terms, which are slow to walk from Python; z3 solves its own parse.
Both return a minimal core (deletion: every name left in it is needed), so
that they agree and the core names only binding constraints.
Runs are reproducible: fixed seeds, one worker, limits by count, never by time.
"""

import argparse
import json
import math
import re
import sys

# Limits by count (z3: rlimit resource units; CP-SAT: conflicts), per check.
DEFAULT_LIMIT = {"z3": 50_000_000, "cpsat": 2_000_000}
# Checks after the first one to lower the objective of a (minimize NAME), a count.
DEFAULT_IMPROVE_STEPS = 40
# CP-SAT's share of the work limit for each of those checks (1/N of it), and
# they run without CP-SAT's presolve. Each CP-SAT check is a search of its
# own from the last model as a hint, and its presolve of the whole model was
# most of a step's cost (7 s a step on the adder's 700 kB model, 2 s without);
# the step that runs out of its limit ends the descent, and at the full limit
# it alone cost as much as all the others. z3 keeps its state between checks
# and keeps the full limit (the library is placed with z3; its answers are
# unchanged).
CPSAT_IMPROVE_SHARE = 10
# Range of an Int constant that no unnamed constraint bounds (CP-SAT needs one).
DEFAULT_INT_RANGE = (-1_000_000, 1_000_000)


class BadInput(Exception):
    """The model file is not one this script can solve; the text says why."""


class Unknown(Exception):
    """A check ran out of its work limit."""


# ---------------------------------------------------------------------------
# Reading. A small S-expression reader of our own finds the commands, the
# declarations and the assertion names, and gives the terms to `Terms`; z3's
# parser reads the same text for the z3 backend and for its error messages.
# ---------------------------------------------------------------------------

# One token: a comment, a parenthesis, a plain symbol or numeral, a |quoted
# symbol|, a "string" ("" inside is a quote); a lone | or " is not closed.
_TOKEN = re.compile(r';[^\n]*|[()]|[^\s();|"]+|\|[^|]*\||"(?:[^"]|"")*"|[|"]')


def sexprs(text):
    """Top-level S-expressions of `text` as nested lists of atom strings, each
    as (item, first, last, named): the indices of its first and last tokens
    (`span` turns them into offsets in the text) and its count of :named atoms."""
    stack, cur, out, first, named = [], [], [], 0, 0
    for k, tok in enumerate(_TOKEN.findall(text)):
        if tok == "(":
            if not stack:
                first, named = k, 0
            stack.append((cur, k))
            cur = []
            continue
        if tok == ")":
            if not stack:
                raise BadInput(f"{line_at(text, span(text, k, k)[0])}: ')' without a matching '('")
            parent = stack.pop()[0]
            parent.append(cur)
            cur = parent
            if not stack:
                out.append((cur[-1], first, k, named))
            continue
        c = tok[0]
        if c == ";":
            continue
        if c == "|":
            if len(tok) == 1:
                raise BadInput(f"{line_at(text, span(text, k, k)[0])}: quoted symbol not closed with '|'")
            tok = tok[1:-1]
        elif c == '"' and len(tok) == 1:
            raise BadInput(f"{line_at(text, span(text, k, k)[0])}: string not closed")
        if tok == ":named":
            named += 1
        cur.append(tok)
        if not stack:
            out.append((tok, k, k, named))
            named = 0
    if stack:
        raise BadInput(f"{line_at(text, span(text, stack[-1][1], stack[-1][1])[0])}: "
                       "'(' not closed by the end of the file")
    return out


def span(text, first, last):
    """Offsets (start, end) in `text` of its tokens first to last (indices as
    `sexprs` counts them); one more pass over the text, for the few items that
    need them."""
    start = 0
    for k, m in enumerate(_TOKEN.finditer(text)):
        if k == first:
            start = m.start()
        if k == last:
            return start, m.end()
    return start, len(text)


def line_at(text, pos):
    """'line N' of offset `pos` in `text`, for messages."""
    return "line %d" % (text.count("\n", 0, pos) + 1)


def count_named(term):
    if isinstance(term, list):
        return sum(count_named(t) for t in term)
    return 1 if term == ":named" else 0


def show(x, width=80):
    """An S-expression as text, cut to `width` characters, for messages."""
    def full(y):
        return y if isinstance(y, str) else "(" + " ".join(full(z) for z in y) + ")"
    text = full(x)
    return text if len(text) <= width else text[:width - 3] + "..."


def read_commands(text):
    """Declarations [(name, sort)] and assertions [(name or None, term as an
    S-expression)], in file order; the options; the objective (name, start,
    end of its command) or None."""
    decls, asserts, options, objective = [], [], {}, None
    for cmd, first, last, named in sexprs(text):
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
            # `named` counts the :named atoms of the whole command.
            term, name = cmd[1], None
            if isinstance(term, list) and len(term) >= 2 and term[0] == "!":
                attrs = term[2:]
                for k in range(0, len(attrs) - 1, 2):
                    if attrs[k] == ":named":
                        name = attrs[k + 1]
                if named > count_named(attrs):
                    raise BadInput(f"assertion '{name}' names a sub-term; only whole assertions may be named")
                term = term[1]
            elif named:
                raise BadInput("an assertion names a sub-term; only whole assertions may be named")
            asserts.append((name, term))
        elif head == "set-option" and len(cmd) == 3:
            options[cmd[1]] = cmd[2]
        elif head == "minimize":
            start, end = span(text, first, last)
            at = line_at(text, start)
            if objective is not None:
                raise BadInput(f"{at}: a second minimize command; at most one objective is supported")
            if len(cmd) != 2 or not isinstance(cmd[1], str):
                raise BadInput(f"{at}: {text[start:end][:80]}: minimize takes the name "
                               "of one declared Int constant")
            objective = (cmd[1], start, end)
        elif head == "maximize":
            raise BadInput(f"{line_at(text, span(text, first, last)[0])}: maximize is not supported; "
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
    labels = [n for n, _ in asserts if n is not None]
    if len(set(labels)) != len(labels):
        seen, dup = set(), set()
        for n in labels:
            (dup if n in seen else seen).add(n)
        raise BadInput(f"assertion name(s) used twice: {', '.join(sorted(dup))}")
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
    return decls, asserts, options, objective


# ---------------------------------------------------------------------------
# Terms: the assertions as one graph of plain tuples, each distinct sub-term
# once (z3 shares its terms the same way), built with the rewrites z3's parser
# makes, so that the CP-SAT translation meets the terms that z3 solves.
# ---------------------------------------------------------------------------

# Operators of the fragment, by the sort of their result ("ite": its branches').
SORTS = {"+": "Int", "-": "Int", "*": "Int", "abs": "Int", "ite": "",
         **{op: "Bool" for op in ("and", "or", "not", "=>", "xor", "=", "distinct",
                                  "<=", "<", ">=", ">")}}
# Other names z3 accepts for two of them.
ALIASES = {"implies": "=>", "iff": "="}
# What z3 makes of an operator with more than two arguments: (- a b c) is
# (- (- a b) c); (=> a b c) is (=> a (=> b c)), so is xor; a comparison
# (op a b c) is (and (op a b) (op b c)).
REWRITTEN = ("-", "=>", "xor", "=", "<=", "<", ">=", ">")
# Operators z3 reads with a Real result (it converts the Int arguments).
REAL_OPS = ("/", "to_real")
NUMERAL = re.compile(r"[0-9]+")
DECIMAL = re.compile(r"[0-9]+\.[0-9]*")


class Terms:
    """Term i is nodes[i] = (op, args): an operator of the fragment and the
    indices of its arguments, or an atom ("num", n), ("const", name),
    ("true", ()), ("false", ()). Arguments come before the terms that use
    them. sorts[i] is "Int" or "Bool"; problems[i] what puts term i outside
    the fragment."""

    def __init__(self, decls):
        self.decls = dict(decls)
        self.nodes, self.sorts = [], []
        self.problems = {}
        self.index = {}    # (op, args) -> i
        self.atoms = {}    # atom text -> i
        self.grounds = {}  # i -> term i has no constant in it (as asked)

    def node(self, op, args, sort):
        key = (op, args)
        i = self.index.get(key)
        if i is None:
            i = self.index[key] = len(self.nodes)
            self.nodes.append(key)
            self.sorts.append(sort)
        return i

    def bad(self, problem):
        i = self.node("?", problem, None)
        self.problems[i] = problem
        return i

    def intern(self, x):
        """The index of S-expression `x` as a term (with z3's rewrites)."""
        atoms = self.atoms
        if type(x) is str:
            i = atoms.get(x)
            if i is None:
                i = atoms[x] = self.atom(x)
            return i
        head = x[0] if x and type(x[0]) is str else None
        head = ALIASES.get(head, head)
        sort = SORTS.get(head)
        if sort is None:
            if head in REAL_OPS:
                return self.bad(f"term {show(x)} has sort Real; only Int and Bool are supported")
            what = f"operator '{head}'" if head else f"term {show(x)}"
            return self.bad(f"{what} is not supported (in {show(x)})")
        args = []
        for a in x[1:]:
            if type(a) is str:
                i = atoms.get(a)
                if i is None:
                    i = atoms[a] = self.atom(a)
            else:
                i = self.intern(a)
            args.append(i)
        if len(args) > 2 and head in REWRITTEN:
            if head == "-":  # left to right
                t = args[0]
                for a in args[1:]:
                    t = self.node("-", (t, a), "Int")
                return t
            if head in ("=>", "xor"):  # right to left
                t = args[-1]
                for a in reversed(args[:-1]):
                    t = self.node(head, (a, t), "Bool")
                return t
            # a chained comparison
            pairs = [self.node(head, (a, b), "Bool") for a, b in zip(args, args[1:])]
            return self.node("and", tuple(pairs), "Bool")
        if head == "*" and sum(1 for a in args if not self.ground(a)) > 1:
            return self.bad(f"product of two unknowns is not linear (in {show(x)})")
        if head == "ite":
            sort = self.sorts[args[1]] if len(args) == 3 else None
        return self.node(head, tuple(args), sort)

    def ground(self, i):
        """Term i has no constant in it (a number, or arithmetic on numbers)."""
        g = self.grounds.get(i)
        if g is None:
            op, args = self.nodes[i]
            if op == "const":
                g = False
            elif type(args) is tuple:
                g = all(self.ground(a) for a in args)
            else:
                g = True
            self.grounds[i] = g
        return g

    def atom(self, a):
        if NUMERAL.fullmatch(a):
            return self.node("num", int(a), "Int")
        if a in ("true", "false"):
            return self.node(a, (), "Bool")
        sort = self.decls.get(a)
        if sort is not None:
            return self.node("const", a, sort)
        if DECIMAL.fullmatch(a):
            return self.bad(f"term {a} has sort Real; only Int and Bool are supported")
        return self.bad(f"'{a}' is not a declared constant")

    def first_problem(self, root):
        """What is wrong in term `root`, if anything: the first problem met
        from the root down, last argument first (the order the check always had)."""
        seen, todo = set(), [root]
        while todo:
            i = todo.pop()
            if i in seen:
                continue
            seen.add(i)
            if i in self.problems:
                return self.problems[i]
            op, args = self.nodes[i]
            if type(args) is tuple:
                todo.extend(args)
        return None

    def text(self, i):
        """Term i as SMT-LIB text, for messages."""
        op, args = self.nodes[i]
        if op == "num":
            return str(args)
        if op in ("const", "?"):
            return args
        if not args:
            return op
        return "(" + " ".join([op] + [self.text(a) for a in args]) + ")"

    def evaluate(self, values):
        """The value of every term, given `values` of the constants."""
        out = [None] * len(self.nodes)
        for i, (op, args) in enumerate(self.nodes):
            if op == "const":
                if args not in values:
                    raise AssertionError(f"the model has no value for '{args}'")
                out[i] = values[args]
            elif op == "num":
                out[i] = args
            elif op == "true":
                out[i] = True
            elif op == "false":
                out[i] = False
            else:
                out[i] = EVAL[op]([out[a] for a in args])
        return out


# How each operator computes its value from its arguments' (`=>`, `xor` and
# binary `-` have two arguments after z3's rewrites).
EVAL = {
    "+": sum,
    "-": lambda v: -v[0] if len(v) == 1 else v[0] - sum(v[1:]),
    "*": math.prod,
    "abs": lambda v: abs(v[0]),
    "ite": lambda v: v[1] if v[0] else v[2],
    "and": all,
    "or": any,
    "not": lambda v: not v[0],
    "=>": lambda v: (not v[0]) or v[1],
    "xor": lambda v: sum(v) % 2 == 1,
    "=": lambda v: all(v[0] == w for w in v[1:]),
    "distinct": lambda v: len(set(v)) == len(v),
    "<=": lambda v: v[0] <= v[1],
    "<": lambda v: v[0] < v[1],
    ">=": lambda v: v[0] >= v[1],
    ">": lambda v: v[0] > v[1],
}


class Problem:
    """The model: declared constants, assertions [(name or None, term index)]
    in `terms`, the objective's name or None, and z3's parse of the file."""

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
        self.decls, asserts, options, objective = read_commands(text)
        if not asserts:
            raise BadInput("no assertion")
        self.objective = None
        if objective is not None:
            # z3's parser must not see (minimize ...): blank it out, keeping its
            # line breaks so that z3's line numbers stay right.
            self.objective, start, end = objective
            text = text[:start] + re.sub(r"[^\n]", " ", text[start:end]) + text[end:]
        try:
            if ":produce-unsat-cores" in options:
                self.parsed = z3.parse_smt2_string(text)
            else:
                # Names survive z3's parser only with unsat cores on: add the option,
                # on the first line so that z3's line numbers stay right.
                self.parsed = z3.parse_smt2_string("(set-option :produce-unsat-cores true) " + text)
        except z3.Z3Exception as e:
            msg = e.value.decode() if isinstance(e.value, bytes) else str(e.value)
            raise BadInput(f"z3 cannot read it: {msg.strip()}")
        if len(self.parsed) != len(asserts):
            raise BadInput(f"z3 read {len(self.parsed)} assertions where the file has "
                           f"{len(asserts)} assert commands")
        # z3 turns (! e :named n) into (=> n e) for every assertion or for none
        # (the option cannot change once there are assertions): look at the
        # first and the last named one.
        named = [i for i, (name, _) in enumerate(asserts) if name is not None]
        for i in named[:1] + named[-1:]:
            name, term = asserts[i][0], self.parsed[i]
            ok = (z3.is_implies(term) and z3.is_const(term.arg(0))
                  and term.arg(0).decl().name() == name)
            if not ok:
                raise BadInput(f"assertion '{name}' did not keep its name through z3's parser "
                               "(is :produce-unsat-cores false?)")
        self.terms = Terms(self.decls)
        self.assertions = [(name, self.terms.intern(term)) for name, term in asserts]
        if self.terms.problems:
            for idx, (_, root) in enumerate(self.assertions):
                problem = self.terms.first_problem(root)
                if problem:
                    raise BadInput(f"{self.label(idx)}: {problem}")

    def label(self, idx):
        name = self.assertions[idx][0]
        return f"assertion '{name}'" if name is not None else f"unnamed assertion #{idx + 1}"

    def names(self):
        return [n for n, _ in self.assertions if n is not None]

    def check_model(self, values):
        """Our own check of a solver's model: every assertion must evaluate to true."""
        value = self.terms.evaluate(values)
        for idx, (_, root) in enumerate(self.assertions):
            if value[root] is not True:
                raise AssertionError(f"the model violates {self.label(idx)}")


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
# a model with objective <= bound (one check, the backend's share of the work
# limit): its values, or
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
# z3 backend: z3's own parse of the file. The parser reads a named assertion
# as (=> N term) with a constant N of its own; each is posed as
# (=> NAME term) with the Bool constant NAME, which is assumed at each check.
# Only the top of each assertion is touched, by z3's C API (each wrapper of
# its Python API costs a dozen calls). z3's answers depend on the order in
# which its terms are made and freed: the steps below keep the order they always
# had (the parse, its terms held, the bodies of the named ones taken, the
# rest freed last to first, then the solver's terms), so that a model stays
# the same model.
# ---------------------------------------------------------------------------

def z3_bodies(p):
    """z3's terms of the assertions (raw, one reference each), a named one
    without its name."""
    z3 = p.z3
    c = z3.main_ctx().ref()
    parsed, p.parsed = p.parsed, None
    tops = [z3.Z3_ast_vector_get(c, parsed.vector, i) for i in range(len(p.assertions))]
    for t in tops:
        z3.Z3_inc_ref(c, t)
    del parsed
    named = [name is not None for name, _ in p.assertions]
    bodies = []
    for t, has_name in zip(tops, named):
        if has_name:
            t = z3.Z3_get_app_arg(c, t, 1)
            z3.Z3_inc_ref(c, t)
        bodies.append(t)
    for t, has_name in zip(reversed(tops), reversed(named)):
        if has_name:
            z3.Z3_dec_ref(c, t)
    return bodies


def z3_solver(p, seed, limit):
    """A z3 solver holding the assertions; the Bool constants of the names."""
    z3 = p.z3
    c = z3.main_ctx().ref()
    bodies = z3_bodies(p)
    s = z3.Solver()
    s.set("random_seed", seed)
    s.set("rlimit", limit)
    labels = {}
    for (name, _), body in zip(p.assertions, bodies):
        if name is None:
            z3.Z3_solver_assert(c, s.solver, body)
        else:
            labels[name] = z3.Bool(name)
            z3.Z3_solver_assert(c, s.solver, z3.Z3_mk_implies(c, labels[name].as_ast(), body))
    for body in bodies:  # the solver holds them now
        z3.Z3_dec_ref(c, body)
    return s, labels


def solve_z3(p, seed, limit, steps):
    z3 = p.z3
    s, labels = z3_solver(p, seed, limit)
    consts = {name: z3.Int(name) if sort == "Int" else z3.Bool(name) for name, sort in p.decls}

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
            v = m.eval(consts[name], model_completion=True)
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
            s.add(z3.Implies(below, consts[p.objective] <= bound))
            return model() if check(all_names, [below]) == "sat" else None
        out.update(descend(out["model"], p.objective, improve, steps))
    return out


# ---------------------------------------------------------------------------
# CP-SAT backend: the terms translated into a CP-SAT model. Each named
# assertion is enforced by a literal of its own, which is assumed true; the
# core comes from the assumptions (SufficientAssumptionsForInfeasibility).
# ---------------------------------------------------------------------------

# A comparison of two integer terms as the relation of their difference to 0.
RELATION = {"<=": "<=", "<": "<", ">=": ">=", ">": ">", "=": "=="}
NEGATION = {"<=": ">", "<": ">=", ">=": "<", ">": "<=", "==": "!=", "!=": "=="}


class CpTranslator:
    def __init__(self, p, int_range):
        from ortools.sat.python import cp_model
        self.cp = cp_model
        self.p = p
        self.terms = p.terms
        self.nodes, self.sorts = p.terms.nodes, p.terms.sorts
        self.m = cp_model.CpModel()
        self.blits = {}   # term -> CP literal
        self.lins = {}    # term of an ite/abs -> its auxiliary variable's form
        self.forms = {}   # integer term -> its linear form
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
        hard = {n: [None, None] for n, s in self.p.decls if s == "Int"}
        named_vals = {n: [] for n in hard}
        memo = {}
        for name, root in self.p.assertions:
            for conj in conjuncts(self.terms, root):
                for var, lo, hi in single_var_bounds(self.terms, conj, memo):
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
        return linear(self.terms, e, self.nonlinear, self.forms)

    def nonlinear(self, e):
        """An auxiliary variable for an integer ite or abs (once per term)."""
        if e not in self.lins:
            self.lins[e] = self._nonlinear(e)
        return self.lins[e]

    def _nonlinear(self, e):
        op, args = self.nodes[e]
        if op == "ite":
            c = self.lit(args[0])
            t, f = self.lin(args[1]), self.lin(args[2])
            (tlo, thi), (flo, fhi) = self.bounds(t), self.bounds(f)
            v = self.aux_int(min(tlo, flo), max(thi, fhi))
            self.m.add(self.ivars[v][0] == self.expr(t)).only_enforce_if(c)
            self.m.add(self.ivars[v][0] == self.expr(f)).only_enforce_if(~c)
            return ({v: 1}, 0)
        if op == "abs":
            a = self.lin(args[0])
            lo, hi = self.bounds(a)
            top = max(abs(lo), abs(hi))
            bottom = 0 if lo <= 0 <= hi else min(abs(lo), abs(hi))
            v = self.aux_int(bottom, top)
            self.m.add_abs_equality(self.ivars[v][0], self.expr(a))
            return ({v: 1}, 0)
        raise BadInput(f"term {self.terms.text(e)[:80]} is not an integer term this backend knows")

    # -- relations between integer terms ----------------------------------
    def relations(self, e):
        """[(linear difference a - b, op)] whose conjunction is `e` (op vs 0)."""
        op, args = self.nodes[e]
        rel = RELATION.get(op)
        if rel:
            return [(add(self.lin(a), scale(self.lin(b), -1)), rel) for a, b in zip(args, args[1:])]
        if op == "distinct":
            return [(add(self.lin(args[i]), scale(self.lin(args[j]), -1)), "!=")
                    for i in range(len(args)) for j in range(i + 1, len(args))]
        raise AssertionError(op)

    def post(self, diff, op):
        x = self.expr(diff)
        if op == "<=":
            c = x <= 0
        elif op == "<":
            c = x < 0
        elif op == ">=":
            c = x >= 0
        elif op == ">":
            c = x > 0
        elif op == "==":
            c = x == 0
        else:
            c = x != 0
        return self.m.add(c)

    def is_int_relation(self, e):
        op, args = self.nodes[e]
        return op in ("<=", "<", ">=", ">") or (op in ("=", "distinct") and self.sorts[args[0]] == "Int")

    # -- Boolean terms as literals -----------------------------------------
    def true(self):
        if self._true is None:
            self._true = self.m.new_bool_var("_true")
            self.m.add_bool_or([self._true])
        return self._true

    def lit(self, e):
        r = self.blits.get(e)
        if r is None:
            r = self.blits[e] = self._lit(e)
        return r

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
        op, args = self.nodes[e]
        if op == "true":
            return self.true()
        if op == "false":
            return ~self.true()
        if op == "const":
            return self.bvars[args]
        if op == "not":
            return ~self.lit(args[0])
        if op == "and":
            return self.reify_and([self.lit(a) for a in args])
        if op == "or":
            return ~self.reify_and([~self.lit(a) for a in args])
        if op == "=>":
            return ~self.reify_and([self.lit(args[0]), ~self.lit(args[1])])
        if op == "xor":
            r = self.lit(args[0])
            for a in args[1:]:
                r = self.reify_xor(r, self.lit(a))
            return r
        if op == "=" and self.sorts[args[0]] == "Bool":
            ls = [self.lit(a) for a in args]
            return self.reify_and([~self.reify_xor(a, b) for a, b in zip(ls, ls[1:])])
        if op == "distinct" and self.sorts[args[0]] == "Bool":
            ls = [self.lit(a) for a in args]
            return self.reify_and([self.reify_xor(ls[i], ls[j])
                                   for i in range(len(ls)) for j in range(i + 1, len(ls))])
        if op == "ite":
            c, t, f = self.lit(args[0]), self.lit(args[1]), self.lit(args[2])
            r = self.aux_bool()
            for cond, val in ((c, t), (~c, f)):
                self.m.add_bool_or([~r, val]).only_enforce_if(cond)
                self.m.add_bool_or([r, ~val]).only_enforce_if(cond)
            return r
        if self.is_int_relation(e):
            rels = self.relations(e)
            lits = []
            for diff, rel in rels:
                r = self.aux_bool()
                self.post(diff, rel).only_enforce_if(r)
                self.post(diff, NEGATION[rel]).only_enforce_if(~r)
                lits.append(r)
            if not lits:  # (distinct x): true
                return self.true()
            return lits[0] if len(lits) == 1 else self.reify_and(lits)
        raise BadInput(f"term {self.terms.text(e)[:80]} is not a Boolean term this backend knows")

    # -- top level: post a term under enforcement literals ------------------
    def enforce(self, e, enf):
        op, args = self.nodes[e]
        if op == "and":
            for a in args:
                self.enforce(a, enf)
        elif op == "or":
            self.m.add_bool_or([self.lit(a) for a in args]).only_enforce_if(enf)
        elif self.is_int_relation(e):
            for diff, rel in self.relations(e):
                self.post(diff, rel).only_enforce_if(enf)
        else:
            self.m.add_bool_or([self.lit(e)]).only_enforce_if(enf)


def conjuncts(terms, e):
    op, args = terms.nodes[e]
    if op == "and":
        out = []
        for a in args:
            out += conjuncts(terms, a)
        return out
    return [e]


def linear(terms, e, other, memo):
    """Linear form ({constant name: coefficient}, number) of an integer term made
    of numbers, constants, +, - and * by numbers; `other(e)` gives the form of
    any other sub-term (None: the term has none). `memo` keeps the forms found
    (for one `other`); the forms are never changed in place."""
    form = memo.get(e, memo)
    if form is not memo:
        return form
    op, args = terms.nodes[e]
    if op == "num":
        form = ({}, args)
    elif op == "const" and terms.sorts[e] == "Int":
        form = ({args: 1}, 0)
    elif op not in ("+", "-", "*"):
        form = other(e)
    else:
        parts = [linear(terms, a, other, memo) for a in args]
        if any(q is None for q in parts):
            form = None
        elif op == "-" and len(parts) == 1:
            form = scale(parts[0], -1)
        elif op == "*":
            factor, rest = 1, ({}, 1)
            for q in parts:
                if q[0]:
                    rest = q  # the one factor with unknowns (the fragment check made sure)
                else:
                    factor *= q[1]
            form = scale(rest, factor)
        else:
            form = parts[0]
            for q in parts[1:]:
                form = add(form, q if op == "+" else scale(q, -1))
    memo[e] = form
    return form


def single_var_bounds(terms, e, memo):
    """Bounds (var, lo, hi) that a comparison of one constant with numbers states."""
    op, args = terms.nodes[e]
    if op not in ("<=", "<", ">=", ">", "=") or len(args) != 2 or terms.sorts[args[0]] != "Int":
        return []
    a, b = (linear(terms, x, lambda _: None, memo) for x in args)
    if a is None or b is None:
        return []
    coefs, c = add(a, scale(b, -1))
    coefs = {v: q for v, q in coefs.items() if q}
    if len(coefs) != 1:
        return []
    (var, q), = coefs.items()
    # q*var + c  op  0, i.e. q*var op r with r = -c (strict: one step tighter)
    def ceil_div(r, d):
        return -((-r) // d)
    out = []
    if op in ("<=", "<", "="):          # q*var <= r
        r = -c - (1 if op == "<" else 0)
        out.append((var, None, r // q) if q > 0 else (var, ceil_div(r, q), None))
    if op in (">=", ">", "="):          # q*var >= r
        r = -c + (1 if op == ">" else 0)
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
            # under a fresh literal, assumed for this check only. A share of
            # the work limit, no presolve (CPSAT_IMPROVE_SHARE).
            prm.max_number_of_conflicts = max(1, limit // CPSAT_IMPROVE_SHARE)
            prm.cp_model_presolve = False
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
