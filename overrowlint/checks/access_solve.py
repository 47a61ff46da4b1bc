"""The joint choice of access points (the solver part of `overrowlint access`).

A component: pins, each with its accesses (variables: one legal access of one candidate point, with a
cost), and conflicts (pairs of variables of different pins that cannot both be chosen); the caller
splits the pins into connected components of the conflict graph (a pin in no conflict is a component
of its own).
  * Lower bound first, and only as a proof of feasibility: when every pin has an access and the
    cheapest access of each (ties: the first) conflicts with none of the others, that is an optimum (no
    choice costs less) and the solvers are not asked. Nothing else skips them: a component with a pin
    that has no legal access at all goes to CP-SAT and z3 like any other infeasible one.
  * Otherwise OR-Tools CP-SAT: exactly one variable per pin (a pin without variables: an empty
    exactly-one, which CP-SAT finds infeasible), no conflicting pair, minimum total cost (on-track
    points first); one worker, a fixed seed, a limit by count (max_number_of_conflicts), no time limit.
  * When CP-SAT proves the component INFEASIBLE, z3 names why: one tracked Boolean per pin ("pin p
    has an access point": p -> OR of its variables), the conflicts as hard clauses; z3's unsat core
    is shrunk to a minimal one (dropping each pin in turn while the rest stays unsat), reported, its
    pins released, and the search repeated until the rest is satisfiable: each core is a finding, its
    pins inaccessible. An assignment is still chosen: CP-SAT serves every pin outside the cores (z3
    showed that possible), maximises the pins of the cores served, then minimises the cost (a pin of a
    core may get a point when another pin of its core gives way; it stays reported inaccessible: not
    every pin of the core can have one).
  * Undecided is never a pass: CP-SAT UNKNOWN (or any status but OPTIMAL / FEASIBLE / INFEASIBLE),
    z3 unknown, CP-SAT INFEASIBLE while z3 finds the pins satisfiable, or no assignment of the pins
    outside the cores: the component is undecided (Result.undecided, Result.why), a finding.
"""
from __future__ import annotations

from dataclasses import dataclass, field

CPSAT_MAX_CONFLICTS = 10_000_000      # CP-SAT limit by count (search conflicts) per component
Z3_RLIMIT = 50_000_000                # z3 resource limit (a count) per check
SEED = 0


@dataclass
class Result:
    status: str                                       # "lower-bound", or CP-SAT's status of the joint model
    chosen: dict = field(default_factory=dict)        # pin index -> var key
    cores: list = field(default_factory=list)         # [[pin index, ...]] minimal unsat cores (z3)
    undecided: bool = False
    cpsat_models: int = 0
    z3_checks: int = 0
    z3_cores: list = field(default_factory=list)      # per core, the names of z3's tracked Booleans in it
    why: str = ""                                     # undecided: what was not decided


def _index(pin_vars: list, conflicts) -> tuple[list, list, list]:
    keys, pos, pv = [], {}, []
    for vs in pin_vars:
        row = []
        for v in vs:
            pos[v] = len(keys)
            row.append(len(keys))
            keys.append(v)
        pv.append(row)
    cs = sorted({(min(pos[a], pos[b]), max(pos[a], pos[b])) for a, b in conflicts if a in pos and b in pos})
    return keys, pv, cs


def _cpsat(pv: list, cost: list, cs: list, optional=frozenset()):
    """(status name, {pin: var index}). Every pin takes exactly one variable, except the pins of
    `optional` (at most one): then the pins of `optional` served are maximised first, the cost second;
    otherwise the cost is minimised."""
    from ortools.sat.python import cp_model
    m = cp_model.CpModel()
    x = [m.NewBoolVar(f"v{i}") for i in range(len(cost))]
    served = []
    for q, vs in enumerate(pv):
        if q in optional:
            s = m.NewBoolVar(f"p{q}")
            served.append(s)
            m.Add(sum(x[v] for v in vs) == s)
        else:
            m.AddExactlyOne([x[v] for v in vs])
    for a, b in cs:
        m.AddBoolOr([x[a].Not(), x[b].Not()])
    total = sum(cost[v] * x[v] for v in range(len(cost)))
    if served:
        big = 1 + sum(max((cost[v] for v in vs), default=0) for vs in pv)
        m.Maximize(big * sum(served) - total)
    else:
        m.Minimize(total)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = CPSAT_MAX_CONFLICTS
    st = solver.Solve(m)
    chosen = {}
    if st in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        for q, vs in enumerate(pv):
            for v in vs:
                if solver.Value(x[v]):
                    chosen[q] = v
                    break
    return solver.StatusName(st), chosen


def labels(names: list) -> list:
    """The names of the pins' tracked Booleans in z3: names[q], or "names[q] #q" when names repeat."""
    return list(names) if len(set(names)) == len(names) else [f"{n} #{q}" for q, n in enumerate(names)]


def unsat_cores(names: list, pv: list, cs: list) -> tuple[list[list[int]], int, bool, list]:
    """Minimal unsat cores over 'pin has an access point', until the rest is satisfiable.
    Returns (cores, z3 checks, decided, [z3's answer to each check: "sat" / "unsat" / "unknown"]).
    The tracked Boolean of pin q is named names[q] (with " #q" when the names repeat)."""
    import z3
    z3.set_param("smt.random_seed", SEED)
    z3.set_param("sat.random_seed", SEED)
    s = z3.Solver()
    s.set("rlimit", Z3_RLIMIT)
    nvars = sum(len(vs) for vs in pv)
    b = [z3.FreshBool("access") for _ in range(nvars)]      # distinct from every pin's name
    for a, c in cs:
        s.add(z3.Or(z3.Not(b[a]), z3.Not(b[c])))
    track = []
    label = labels(names)
    for q, vs in enumerate(pv):
        t = z3.Bool(label[q])
        track.append(t)
        s.add(z3.Implies(t, z3.Or([b[v] for v in vs]) if vs else z3.BoolVal(False)))
    by_name = {str(t): q for q, t in enumerate(track)}
    active = list(range(len(pv)))
    cores, answers = [], []

    def check(qs):
        r = s.check(*[track[q] for q in qs])
        answers.append(str(r))
        return r

    while True:
        r = check(active)
        if r == z3.sat:
            return cores, len(answers), True, answers
        if r != z3.unsat:
            return cores, len(answers), False, answers
        core = sorted(by_name[str(t)] for t in s.unsat_core())
        k = 0
        while k < len(core):           # deletion: drop a pin while the rest stays unsat
            trial = core[:k] + core[k + 1:]
            rr = check(trial)
            if rr == z3.unsat:
                new = sorted(by_name[str(t)] for t in s.unsat_core())
                core = [q for q in new if q in trial]
                k = 0 if len(core) < len(trial) else k
                continue
            if rr != z3.sat:
                return cores, len(answers), False, answers
            k += 1
        cores.append(core)
        active = [q for q in active if q not in core]


def solve_component(names: list, pin_vars: list, var_cost: dict, conflicts) -> Result:
    """One component: names[q] / pin_vars[q] (var keys) per pin, var_cost[key], conflicts [(key, key)]."""
    res = Result("")
    if all(pin_vars):                  # the lower bound: skips the solvers only when it is a choice
        pick = [min(vs, key=lambda v: (var_cost[v], v)) for vs in pin_vars]
        chosen = set(pick)
        if not any(a in chosen and b in chosen for a, b in conflicts):
            res.status = "lower-bound"
            res.chosen = dict(enumerate(pick))
            return res
    keys, pv, cs = _index(pin_vars, conflicts)
    cost = [var_cost[k] for k in keys]
    res.cpsat_models += 1
    status, chosen = _cpsat(pv, cost, cs)
    res.status = status
    if status in ("OPTIMAL", "FEASIBLE"):
        res.chosen = {q: keys[v] for q, v in chosen.items()}
        return res
    if status != "INFEASIBLE":
        res.undecided = True
        res.why = f"CP-SAT {status} (max_number_of_conflicts {CPSAT_MAX_CONFLICTS})"
        return res
    cores, checks, decided, answers = unsat_cores(names, pv, cs)
    res.z3_checks += checks
    res.cores = cores
    label = labels(names)
    res.z3_cores = [[label[q] for q in core] for core in cores]
    if not decided:
        res.undecided = True
        res.why = f"CP-SAT INFEASIBLE, z3 {answers[-1]} after {checks} checks (rlimit {Z3_RLIMIT})"
        return res
    if not cores:
        res.undecided = True
        res.why = "CP-SAT INFEASIBLE but z3 sat: the solvers disagree"
        return res
    in_core = frozenset(q for core in cores for q in core)
    res.cpsat_models += 1
    st2, chosen = _cpsat(pv, cost, cs, in_core)
    if st2 in ("OPTIMAL", "FEASIBLE"):
        res.chosen = {q: keys[v] for q, v in chosen.items()}
    else:
        res.undecided = True
        res.why = f"CP-SAT {st2} on the pins outside the z3 cores (z3: sat)"
    return res
