import dataclasses
import math
import time
from pathlib import Path

import optuna

from kotsa import design, predict, specification, topology
from kotsa import equations as eq

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "size" / "quench_frontend.yaml"
SEED = 20261220
# Fixed from a timed run: an evaluation takes 2 to 3 s of CPU on the equations that follow each
# gate's wave, and 60 trials with 60 refinement steps from the start in design/topology.yaml took
# 354 s of CPU on the machine of the project's kind.
TRIALS = 60
# evaluations of the deterministic refinement that follows the sampler
REFINE = 60
PROGRESS = 100
# Every binding and own row must be predicted at least this far inside its limit, as a share of it.
MARGIN = 0.10
# Latency and dead time keep 12 % on the schematic, since extraction adds wire. At ss_cold the bench's
# latency runs 2 to 3 % above its equation, so the latency is held at 14 %.
SCHEMATIC_MARGINS = {"latency": 0.14, "dead_time": 0.12}
BINDING_WEIGHT = 10.0
# own rows that a fault of the plan is caught on; the clean design must meet them for the catch to count
CAUGHT_ON = {"sense_lag"}
# the quench's own safety row, held before the others on the schematic, where sign-off judges it
FIRST_ON_SCHEMATIC = {"quench_hold/schematic"}
LANDED_ROWS = "anode_"
# suffix of a binding row held on the schematic, as sign-off names that item
SCHEMATIC = "/schematic"


def required(spec):
    """The rows the search must hold: every binding and own row with an equation, and the checks. The
    anode stage's rows are measured on its own bench, with vcas from a bench source, and the stage
    keeps the landed sizes that its sign-off meets, so they are predicted and printed but not held."""
    rows = [row.name for row in spec.rows.values()
            if not row.stretch and row.name in predict.FIGURES and not row.name.startswith(LANDED_ROWS)]
    return rows + [check.name for check in predict.CHECKS]


# Own rows that the search also holds on the schematic. The quench hold trades against the dead time
# with the layout's wire, whose hold-off it shares, and a search that held it with wire only gave up
# 2.69 ns at ff_cold in the dead-time bench. The other two are the rows of the discriminator repair
# that sit nearest their limits.
SCHEMATIC_OWN = ("quench_hold", "latency_3sigma_slow", "deadtime_recharge_rearm")


def schematic_rows(spec):
    """Binding rows with an equation and the rows of SCHEMATIC_OWN, which the search also holds on the
    schematic. Until the block is drawn, sign-off judges every row on the schematic, so a row out of
    reach with the layout's wire must still hold there."""
    return [row.name for row in spec.rows.values() if not row.stretch and row.name in predict.FIGURES
            and (row.locked or row.name in SCHEMATIC_OWN)]


def on_schematic(results):
    """The results of rows predicted on the schematic, each named ROW/schematic."""
    return [dataclasses.replace(result, name=f"{result.name}{SCHEMATIC}") for result in results]


def first(result):
    """A row held before the others: a binding row, a check, an own row a fault is caught on, or the
    quench hold on the schematic."""
    return result.kind in ("binding", "check") or result.name in CAUGHT_ON | FIRST_ON_SCHEMATIC


def needed_margins(names):
    """The margin each held row must keep; a check only has to hold."""
    checks = {check.name for check in predict.CHECKS}
    return {name: 0.0 if name in checks else MARGIN for name in names}


def shortfalls(results, needed):
    """Each held row's margin short of what it needs, 0 where it keeps it; 10 where it has no value."""
    values = []
    for result in results:
        if result.name not in needed:
            continue
        if result.margin is None or math.isinf(result.margin) or math.isnan(result.margin):
            values.append(10.0)
        else:
            values.append(max(0.0, needed[result.name] - result.margin))
    return values


def rank(attributes, beyond=frozenset()):
    """The order of two points: the least area among points that keep every margin, or else the fewest
    binding rows, checks and rows a fault is caught on short of their margin, then their shortfall to
    the nearest 1 % of the limit, then the fewest rows short, then the least total shortfall. An own row
    is never bought with a binding one. The rows named in beyond, which no trial of the search held,
    come after all of those, so that a row out of reach does not pull the others down and is still
    brought as near as the rest allows."""
    late_first = late_own = 0.0
    if beyond:
        rows = attributes["rows"]
        kept = {name: value for name, value in rows.items() if name not in beyond}
        late_first = sum(short for name, (short, held_first) in rows.items() if name in beyond and held_first)
        late_own = sum(short for name, (short, held_first) in rows.items() if name in beyond and not held_first)
        attributes = dict(attributes, **summary(kept))
    if attributes["shortfall"] == 0 and late_first == 0 and late_own == 0:
        return (0, 0.0, 0, 0.0, 0.0, 0.0, attributes["area"])
    return (1 + attributes["binding_short_rows"], round(attributes["binding_shortfall"], 2),
            attributes["short_rows"], attributes["shortfall"], round(late_first, 2), late_own, attributes["area"])


def summary(rows):
    """The shortfall figures of rank over rows, {name: (shortfall, held first)}."""
    first_rows = [short for short, held_first in rows.values() if held_first]
    return {"shortfall": sum(short for short, _ in rows.values()), "binding_shortfall": sum(first_rows),
            "binding_short_rows": sum(1 for short in first_rows if short > 0),
            "short_rows": sum(1 for short, _ in rows.values() if short > 0)}


def out_of_reach(best_seen, needed):
    """Held rows that no evaluated point kept with their margin."""
    return frozenset(name for name, margin in needed.items()
                     if name not in best_seen or best_seen[name].margin < margin)


def best_trial(trials, beyond=frozenset()):
    """The trial of the best rank, the earliest among equals."""
    finished = [t for t in trials if "shortfall" in t.user_attrs]
    return min(finished, key=lambda t: (rank(t.user_attrs, beyond), t.number))


def refine(values, shape, score, evaluations, beyond=frozenset()):
    """Steps one size at a time to its neighbouring choices from values, in the topology's order, and
    keeps a step that improves the rank, until a pass over every size improves nothing or evaluations
    run out. Deterministic, so the search's result stays reproducible."""
    best = dict(values)
    best_rank = rank(score(best), beyond)
    used = 0
    improved = True
    while improved and used < evaluations:
        improved = False
        for name, size in shape.sizes.items():
            choices = size.choices
            index = next(i for i, choice in enumerate(choices) if math.isclose(choice, best[name], abs_tol=1e-9))
            for neighbour in (index - 1, index + 1):
                if not 0 <= neighbour < len(choices) or used >= evaluations:
                    continue
                trial = dict(best, **{name: choices[neighbour]})
                used += 1
                trial_rank = rank(score(trial), beyond)
                if trial_rank < best_rank:
                    best, best_rank, improved = trial, trial_rank, True
                    break
    return best, used


def _suggest(trial, size):
    if size.listed:
        return trial.suggest_categorical(size.name, list(size.listed))
    if float(size.step).is_integer() and float(size.low).is_integer():
        return trial.suggest_int(size.name, int(size.low), int(size.high), step=int(size.step))
    return trial.suggest_float(size.name, size.low, size.high, step=size.step)


def search(tables, spec, shape, trials=TRIALS, seed=SEED, report=print, refinement=REFINE):
    """Run the search; returns (best sizes, best results, best value reached per row)."""
    names = required(spec)
    bound = schematic_rows(spec)
    needed = needed_margins(names + [f"{name}{SCHEMATIC}" for name in bound])
    needed.update({f"{name}{SCHEMATIC}": margin for name, margin in SCHEMATIC_MARGINS.items() if name in bound})
    best_seen = {}

    def score(values):
        block = design.parse_block(topology.design_point(shape, values, grid=tables.grid))
        circuit = eq.Circuit(tables, block)
        results = predict.predict(circuit, spec, names) + on_schematic(
            predict.predict(eq.Circuit(tables, block, wiring=eq.Wiring.schematic()), spec, bound))
        for result in results:
            if result.margin is not None and not math.isnan(result.margin):
                if result.name not in best_seen or result.margin > best_seen[result.name].margin:
                    best_seen[result.name] = result
        held = [result for result in results if result.name in needed]
        missing = shortfalls(held, needed)
        rows = {result.name: (value, first(result)) for result, value in zip(held, missing)}
        return {"held": held, "missing": missing, "rows": rows, **summary(rows), "area": eq.area(circuit)}

    def objective(trial):
        attributes = score({name: _suggest(trial, size) for name, size in shape.sizes.items()})
        # The sampler steers by the sum of the constraints, so a binding row, a check or an own row that
        # a fault is caught on weighs more than another own row, as it does in rank.
        for index, (result, value) in enumerate(zip(attributes["held"], attributes["missing"])):
            trial.set_constraint(f"row{index}", value * (BINDING_WEIGHT if first(result) else 1.0))
        for key in ("shortfall", "binding_shortfall", "binding_short_rows", "short_rows", "area"):
            trial.set_user_attr(key, attributes[key])
        trial.set_user_attr("rows", {name: list(value) for name, value in attributes["rows"].items()})
        return attributes["area"]

    def progress(study, trial):
        if (trial.number + 1) % PROGRESS == 0:
            best = best_trial(study.trials)
            report(f"trial {trial.number + 1}: best {best.user_attrs['area']:.1f} um2 with shortfall "
                   f"{best.user_attrs['shortfall']:.4f}, {best.user_attrs['short_rows']} rows short, "
                   f"{best.user_attrs['binding_short_rows']} of them held first (trial {best.number + 1})")

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(shape.initial())
    study.optimize(objective, n_trials=trials, callbacks=[progress])
    beyond = out_of_reach(best_seen, needed)
    if beyond:
        report(f"out of reach of every trial, ranked after the other rows: {', '.join(sorted(beyond))}")
    best = {name: shape.sizes[name].check(value) for name, value in best_trial(study.trials, beyond).params.items()}
    best, used = refine(best, shape, score, refinement, beyond)
    report(f"refine: {used} evaluations from the best trial")
    return best, needed, best_seen


def run(tables, output=OUTPUT, trials=TRIALS, report=print, configuration=specification.CONFIGURATION,
        topology_path=topology.TOPOLOGY, refinement=REFINE):
    spec = specification.load(configuration)
    shape = topology.load(topology_path)
    wall, cpu = time.monotonic(), time.process_time()
    best, needed, best_seen = search(tables, spec, shape, trials, report=report, refinement=refinement)
    wall, cpu = time.monotonic() - wall, time.process_time() - cpu
    point = topology.design_point(shape, best, grid=tables.grid)
    topology.write(point, output)
    block = design.parse_block(point)
    results = predict.predict(eq.Circuit(tables, block), spec)
    predict.write(results, Path(output).with_suffix(".json"), output)
    bound = on_schematic(predict.predict(eq.Circuit(tables, block, wiring=eq.Wiring.schematic()), spec,
                                         schematic_rows(spec)))
    report(predict.table(results + bound))
    for result in results + bound:
        if result.name in needed and result.margin is not None and result.margin < needed[result.name]:
            seen = best_seen.get(result.name)
            reached = f"{seen.worst:.4g} {seen.unit} at {seen.where}" if seen else "no value"
            report(f"miss: {result.name} is {result.worst:.4g} {result.unit} at {result.where} against "
                   f"{result.limit} with margin {needed[result.name]:.0%}; the best any trial reached was {reached}")
    report(f"size: {trials} trials in {wall:.1f} s wall, {cpu:.1f} s CPU, {trials / wall:.1f} trials/s, "
           f"written to {output}")
    return results
