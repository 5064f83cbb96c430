"""Two-level DOE on the threshold flavours of the bitcell's seven transistors, and the ILP that picks one."""

import csv
import math
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pandas as pd
from scipy.optimize import Bounds, LinearConstraint, milp

FACTORS = 7

# Taguchi L8, levels 1 and 2 written as 0 and 1 (1 = higher-Vt flavour)
L8 = np.array([
    [0, 0, 0, 0, 0, 0, 0],
    [0, 0, 0, 1, 1, 1, 1],
    [0, 1, 1, 0, 0, 1, 1],
    [0, 1, 1, 1, 1, 0, 0],
    [1, 0, 1, 0, 1, 0, 1],
    [1, 0, 1, 1, 0, 1, 0],
    [1, 1, 0, 0, 1, 1, 0],
    [1, 1, 0, 1, 0, 0, 1],
])

# every state in binary order, x1 the most significant bit
STATES = (np.arange(2 ** FACTORS)[:, None] >> np.arange(FACTORS - 1, -1, -1)) & 1

STATE_PATTERN = re.compile(f"[01]{{{FACTORS}}}")

# Ratios this close to the best one count as equal, so rounding in the last
# bits cannot decide between two states that tie on paper.
RATIO_TIE = 1e-12


class Infeasible(ValueError):
    """No state meets the bound."""


class Choice(NamedTuple):
    state: tuple
    power: float
    snm: float


class Errors(NamedTuple):
    errors: np.ndarray
    worst: float
    state: str


def state_string(state):
    return "".join(str(int(bit)) for bit in state)


def state_number(state):
    return int(state_string(state), 2)


def _parse_state(text):
    if not isinstance(text, str) or not STATE_PATTERN.fullmatch(text):
        raise ValueError(f"state {text!r} is not {FACTORS} digits of 0 or 1")
    return [int(digit) for digit in text]


def _rows(states):
    """States as an (n, 7) int array, and whether a single state was given."""
    if isinstance(states, str):
        return np.array([_parse_state(states)]), True
    if not isinstance(states, np.ndarray) or states.dtype.kind in "US":
        states = list(states)
        if states and isinstance(states[0], str):
            states = [_parse_state(text) for text in states]

    array = np.asarray(states)
    single = array.ndim == 1
    if single:
        array = array[None, :]
    if array.ndim != 2 or array.shape[1] != FACTORS:
        raise ValueError(f"a state has {FACTORS} factors, got shape {np.shape(states)}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("a state must hold only 0 and 1")
    return array.astype(int), single


def as_states(states):
    """A (7,) array of 0/1 for one state, an (n, 7) array for many, from rows or strings like "0111110"."""
    array, single = _rows(states)
    return array[0] if single else array


def _runs(states, responses):
    """States as rows and responses as floats, one finite response a run."""
    states, _ = _rows(states)
    responses = np.asarray(responses, dtype=float)
    if responses.shape != (len(states),):
        raise ValueError(f"{len(states)} runs but {responses.size} responses")
    if not np.all(np.isfinite(responses)):
        raise ValueError("responses contain NaN or infinite values")
    return states, responses


def _pair(first, second, what):
    if first == second or not (0 <= first < FACTORS and 0 <= second < FACTORS):
        raise ValueError(f"{what} needs two different factors of 0 to {FACTORS - 1}, got {first} and {second}")


def half_effects(states, responses):
    """Half of avg(1) - avg(0) for each factor, each average taken over the runs at that level."""
    states, responses = _runs(states, responses)

    effects = np.empty(FACTORS)
    for factor in range(FACTORS):
        high = states[:, factor] == 1
        if high.all() or not high.any():
            raise ValueError(f"factor x{factor + 1} is held at one level in every run")
        effects[factor] = (responses[high].mean() - responses[~high].mean()) / 2
    return effects


def interaction(states, responses, first, second):
    """Half of avg(same) - avg(differ) for two factors, given by index from 0.

    "same" are the runs where the two factors sit at equal levels. This is the
    two-factor interaction in the same half-effect units as half_effects; in
    the L8, the interaction of x1 and x2 falls on the column of x3 with the
    opposite sign, so a strong one biases that half-effect.
    """
    _pair(first, second, "an interaction")
    states, responses = _runs(states, responses)
    same = states[:, first] == states[:, second]
    if same.all() or not same.any():
        raise ValueError(f"x{first + 1} and x{second + 1} never differ, or never agree, in these runs")
    return float((responses[same].mean() - responses[~same].mean()) / 2)


def largest_interaction(states, responses):
    """((first, second), value) of the two-factor interaction of largest magnitude.

    Factors are given by index from 0; a tie goes to the first pair in order.
    """
    best = None
    for first in range(FACTORS):
        for second in range(first + 1, FACTORS):
            value = interaction(states, responses, first, second)
            if best is None or abs(value) > abs(best[1]):
                best = ((first, second), value)
    return best


class Predictor:
    """A linear predictor in 0/1 form: intercept + sum(coefficient_n * x_n)."""

    def __init__(self, intercept, coefficients):
        coefficients = np.array(coefficients, dtype=float)
        if coefficients.shape != (FACTORS,):
            raise ValueError(f"a predictor needs {FACTORS} coefficients, got {coefficients.size}")
        if not (math.isfinite(intercept) and np.all(np.isfinite(coefficients))):
            raise ValueError("a predictor must have finite intercept and coefficients")
        self.intercept = float(intercept)
        self.coefficients = coefficients

    @classmethod
    def from_half_effects(cls, mean, half_effects):
        # The model is mean + sum(h_n * (2 x_n - 1)) in the coded factors.
        # Expanding it into 0/1 form moves the sum of the half-effects into
        # the intercept and doubles each slope. Equation (3) of "DOE-ILP Based
        # Simultaneous Power and Read Stability Optimization in Nano-CMOS
        # SRAM" adds h_n * x_n to the mean instead, which is right only at
        # the all-ones state, so we do not follow it here.
        half_effects = np.asarray(half_effects, dtype=float)
        return cls(mean - half_effects.sum(), 2 * half_effects)

    def predict(self, states):
        # Terms are added one factor at a time, so a state's prediction is the
        # same to the last bit whichever array it comes in, and a bound set to
        # one state's prediction holds exactly on that state.
        states, single = _rows(states)
        values = np.full(len(states), self.intercept)
        for factor in range(FACTORS):
            values = values + states[:, factor] * self.coefficients[factor]
        return float(values[0]) if single else values

    def __str__(self):
        terms = [f"{self.intercept:.10g}"]
        for factor, value in enumerate(self.coefficients, 1):
            sign = "-" if value < 0 else "+"
            terms.append(f"{sign} {abs(value):.10g} x{factor}")
        return " ".join(terms)

    def __repr__(self):
        return f"Predictor({self.intercept!r}, {self.coefficients.tolist()!r})"


# solvers

def _holds(bound, state):
    predictor, least, _ = bound
    return predictor.predict(state) >= least


def _constraint(bound):
    predictor, least, _ = bound
    return LinearConstraint(predictor.coefficients, lb=least - predictor.intercept)


def _solve(objective, bounds=()):
    """Minimise objective . x over the 0/1 states whose predictions meet every bound exactly.

    bounds are (predictor, least value, text) triples. The solver accepts a
    state that breaks a bound by up to its feasibility tolerance, so each
    answer is checked on its own predictions, and one that breaks a bound is
    excluded and the problem solved again. There are only 128 states, so this
    ends within 129 solves.
    """
    bounds = list(bounds)
    constraints = [_constraint(bound) for bound in bounds]
    words = " and ".join(name for _, _, name in bounds)
    for _ in range(len(STATES) + 1):
        result = milp(objective, integrality=np.ones(FACTORS), bounds=Bounds(0, 1),
                      constraints=constraints or None, options={"mip_rel_gap": 0})
        if result.status == 2:
            raise Infeasible(f"no state meets {words}")
        if result.status != 0 or result.x is None:
            raise RuntimeError(f"milp did not finish ({result.status}): {result.message}")
        state = tuple(int(bit) for bit in np.round(result.x))
        if all(_holds(bound, state) for bound in bounds):
            return state
        constraints.append(_constraint(other_than(state)))
    raise RuntimeError(f"milp kept returning states that break {words}")


def least_power(power, snm, snm_at_least=None, also=()):
    """The state of least predicted power with predicted SNM >= snm_at_least.

    `also` holds more (predictor, least value, text) bounds, each met as
    prediction >= least value. Every bound holds exactly on the answer's own
    predictions. With equal optima the solver returns one of them. None
    leaves SNM free.
    """
    bounds = list(also)
    if snm_at_least is not None:
        bounds.insert(0, (snm, snm_at_least, f"predicted SNM >= {snm_at_least:.12g}"))
    state = _solve(power.coefficients, bounds)
    return Choice(state, power.predict(state), snm.predict(state))


def greatest_snm(snm, power, power_at_most=None, also=()):
    """The state of greatest predicted SNM with predicted power <= power_at_most.

    `also` holds more (predictor, least value, text) bounds. Every bound holds
    exactly on the answer's own predictions. With equal optima the solver
    returns one of them. None leaves power free.
    """
    bounds = list(also)
    if power_at_most is not None:
        bounds.insert(0, at_most(power, power_at_most, "predicted power"))
    state = _solve(-snm.coefficients, bounds)
    return Choice(state, power.predict(state), snm.predict(state))


def at_most(predictor, most, name):
    """A (predictor, least value, text) bound that holds where the prediction is <= most."""
    return Predictor(-predictor.intercept, -predictor.coefficients), -most, f"{name} <= {most:.12g}"


def not_above(high, low, name):
    """A bound x_high <= x_low on two factors, given by index from 0."""
    _pair(high, low, "not_above")
    coefficients = np.zeros(FACTORS)
    coefficients[low], coefficients[high] = 1, -1
    return Predictor(0.0, coefficients), 0.0, f"x{high + 1} <= x{low + 1}"


def other_than(state):
    """A bound that every state but this one meets: at least one factor differs."""
    state = as_states(state)
    if state.ndim != 1:
        raise ValueError("other_than takes one state")
    # Hamming distance to the state: sum of x where it holds 0 and of 1 - x where it holds 1
    return Predictor(float(state.sum()), np.where(state == 1, -1.0, 1.0)), 1.0, f"not {state_string(state)}"


class Held(NamedTuple):
    choice: Choice
    misses: list      # (state, reason) of each state taken before it and missed


def first_that_holds(solve, holds, tries):
    """Solve, then hold the answer against simulated results; on a miss, exclude it and solve again.

    solve(bounds) returns a Choice with the extra bounds met; holds(state)
    returns None when the state holds and the reason when it misses. At most
    `tries` states are taken; if none holds, Infeasible names each miss.
    """
    if tries < 1:
        raise ValueError(f"tries must be at least 1, got {tries}")
    bounds, misses = [], []
    for _ in range(tries):
        choice = solve(bounds)
        state = state_string(choice.state)
        reason = holds(state)
        if reason is None:
            return Held(choice, misses)
        misses.append((state, reason))
        bounds.append(other_than(choice.state))
    taken = "; ".join(f"{state}: {reason}" for state, reason in misses)
    raise Infeasible(f"none of the {tries} states taken holds: {taken}")


def least_ratio(power, snm, power_below, snm_above):
    """The state of least predicted power / predicted SNM, from all 128 states.

    Only states with predicted power < power_below and predicted SNM >
    snm_above count, and of those only the ones where both predictions are
    positive, because the ratio means nothing elsewhere. Ratios within a
    relative RATIO_TIE of the best are a tie, and the lowest state number
    (binary, x1 most significant) wins.
    """
    powers = power.predict(STATES)
    snms = snm.predict(STATES)
    allowed = (powers < power_below) & (snms > snm_above) & (powers > 0) & (snms > 0)
    if not allowed.any():
        raise Infeasible(f"no state meets predicted power < {power_below:g} and predicted SNM > {snm_above:g}")

    ratios = np.full(len(STATES), np.inf)
    ratios[allowed] = powers[allowed] / snms[allowed]
    best = ratios.min()
    number = int(np.flatnonzero(ratios <= best + RATIO_TIE * abs(best))[0])
    state = tuple(int(bit) for bit in STATES[number])
    return Choice(state, float(powers[number]), float(snms[number]))


def predictor_errors(predictor, states, simulated):
    """Predicted minus simulated at each state, the largest magnitude and its state.

    worst is the absolute error. A tie goes to the first state listed.
    """
    states, _ = _rows(states)
    simulated = np.asarray(simulated, dtype=float)
    if simulated.shape != (len(states),):
        raise ValueError(f"{len(states)} states but {simulated.size} simulated values")
    if not len(states):
        raise ValueError("no states to compare")

    errors = predictor.predict(states) - simulated
    index = int(np.argmax(np.abs(errors)))
    return Errors(errors, float(abs(errors[index])), state_string(states[index]))


# files

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_coefficients(path):
    """Predictors from a TOML file, one table each with intercept and coefficients."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            document = tomllib.load(file)
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: coefficient file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML: {error}") from None

    if not document:
        raise ValueError(f"{path}: no predictors")
    predictors = {}
    for name, table in document.items():
        if not isinstance(table, dict):
            raise ValueError(f"{path}: {name} must be a table with intercept and coefficients")
        for key in ("intercept", "coefficients"):
            if key not in table:
                raise ValueError(f"{path}: {name} has no {key}")
        unknown = sorted(set(table) - {"intercept", "coefficients"})
        if unknown:
            raise ValueError(f"{path}: {name} has unknown keys {', '.join(unknown)}")

        intercept, coefficients = table["intercept"], table["coefficients"]
        if not _number(intercept):
            raise ValueError(f"{path}: {name}.intercept is not a finite number: {intercept!r}")
        if not isinstance(coefficients, list) or len(coefficients) != FACTORS:
            count = len(coefficients) if isinstance(coefficients, list) else "not a list"
            raise ValueError(f"{path}: {name}.coefficients must list {FACTORS} numbers, got {count}")
        for factor, value in enumerate(coefficients, 1):
            if not _number(value):
                raise ValueError(f"{path}: {name}.coefficients x{factor} is not a finite number: {value!r}")
        predictors[name] = Predictor(intercept, coefficients)
    return predictors


def load_results(path):
    """Simulated states from a CSV table with a state column, as a pandas DataFrame.

    Lines that start with # ahead of the header are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: results file not found") from None

    # lines that start with # ahead of the header, such as the one naming the generator
    lines = text.splitlines()
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1

    reader = csv.reader(lines[skipped:])
    header = next(reader, None)
    if not header:
        raise ValueError(f"{path}: no header")
    header = [name.strip() for name in header]
    first = skipped + 1
    if "state" not in header:
        raise ValueError(f"{path}, line {first}: no state column")
    if "" in header or len(set(header)) != len(header):
        raise ValueError(f"{path}, line {first}: column names must be present and distinct")
    if len(header) < 2:
        raise ValueError(f"{path}, line {first}: no result columns besides state")
    state_column = header.index("state")

    columns = {name: [] for name in header}
    seen = {}
    for fields in reader:
        line = reader.line_num + skipped
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {line}: {len(fields)} fields, the header has {len(header)}")
        fields = [field.strip() for field in fields]

        state = fields[state_column]
        if not STATE_PATTERN.fullmatch(state):
            raise ValueError(f"{path}, line {line}: state {state!r} is not {FACTORS} digits of 0 or 1")
        if state in seen:
            raise ValueError(f"{path}, line {line}: state {state} repeats line {seen[state]}")
        seen[state] = line

        for name, field in zip(header, fields):
            if name == "state":
                columns[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}, line {line}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {line}: {name} is not a finite number: {field!r}")
            columns[name].append(value)

    if not seen:
        raise ValueError(f"{path}: no results")
    return pd.DataFrame(columns)
