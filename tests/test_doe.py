"""L8 half-effects, linear predictors and the ILP choice of threshold flavours."""

import itertools
from pathlib import Path

import numpy as np
import pytest

from alsike.doe import ilp
from alsike.doe.ilp import (L8, STATES, Infeasible, Predictor, at_most, first_that_holds, greatest_snm, half_effects,
                        interaction, largest_interaction, least_power, least_ratio, not_above, other_than,
                        load_coefficients, load_results, predictor_errors, state_string)

FIXTURES = Path(__file__).resolve().parent / "fixtures"
PUBLISHED = FIXTURES / "doe_ilp_published.toml"


@pytest.fixture(scope="module")
def published():
    return load_coefficients(PUBLISHED)


def permuted(predictor, order):
    return Predictor(predictor.intercept, predictor.coefficients[list(order)])


def rearranged(state, order):
    return tuple(state[factor] for factor in order)


# arrays

def test_l8_is_the_standard_array():
    standard = ["1111111", "1112222", "1221122", "1222211", "2121212", "2122121", "2211221", "2212112"]
    expected = np.array([[int(level) - 1 for level in row] for row in standard])
    assert L8.shape == (8, 7)
    assert np.array_equal(L8, expected)


def test_l8_columns_balanced_and_orthogonal():
    assert np.all(L8.sum(axis=0) == 4), "L8 column not balanced"
    coded = 2 * L8 - 1
    for first, second in itertools.combinations(range(7), 2):
        assert coded[:, first] @ coded[:, second] == 0, f"L8 columns x{first + 1} and x{second + 1} not orthogonal"


def test_states_in_binary_order():
    assert STATES.shape == (128, 7)
    assert len({state_string(state) for state in STATES}) == 128
    assert state_string(STATES[0]) == "0000000"
    assert state_string(STATES[1]) == "0000001"
    assert state_string(STATES[64]) == "1000000"
    assert state_string(STATES[62]) == "0111110"
    assert state_string(STATES[127]) == "1111111"
    assert ilp.state_number((0, 1, 1, 1, 1, 1, 0)) == 62


def test_state_strings_round_trip():
    assert np.array_equal(ilp.as_states("0111110"), [0, 1, 1, 1, 1, 1, 0])
    assert np.array_equal(ilp.as_states(["0000000", "1111111"]), [[0] * 7, [1] * 7])
    for text in ["011111", "01111102", "0111 10"]:
        with pytest.raises(ValueError, match="is not 7 digits of 0 or 1"):
            ilp.as_states(text)


# half-effects and predictors

SYNTHETIC = [
    (30.0, [-3.0, 1.0, -2.0, 0.5, -1.5, 2.5, 0.7]),
    (-4.2, [7.0, -0.25, 0.0, 11.0, 3.3, -6.0, -9.5]),
]


@pytest.mark.parametrize("intercept, slopes", SYNTHETIC)
def test_synthetic_response_recovered_from_l8(intercept, slopes):
    def truth(states):
        return intercept + states @ np.array(slopes)

    runs = truth(L8)
    predictor = Predictor.from_half_effects(runs.mean(), half_effects(L8, runs))

    error = np.abs(predictor.predict(STATES) - truth(STATES))
    assert error.max() < 1e-9, \
        f"synthetic response not recovered: off by {error.max():.3g} at {state_string(STATES[error.argmax()])}"
    for state in ["0000000", "1111111"]:
        assert predictor.predict(state) == pytest.approx(truth(ilp.as_states(state)), abs=1e-9), \
            f"synthetic response not recovered at {state}"


def test_half_effect_of_one_factor():
    runs = 5.0 + 4.0 * L8[:, 2]
    effects = half_effects(L8, runs)
    assert effects == pytest.approx([0, 0, 2.0, 0, 0, 0, 0], abs=1e-12), f"half-effect wrong: {effects}"


def test_half_effects_need_both_levels():
    states = L8.copy()
    states[:, 4] = 1
    with pytest.raises(ValueError, match="x5 is held at one level"):
        half_effects(states, np.arange(8.0))
    with pytest.raises(ValueError, match="8 runs but 7 responses"):
        half_effects(L8, np.arange(7.0))


def test_predictor_in_zero_one_form():
    predictor = Predictor.from_half_effects(10.0, [1.0, -2.0, 0, 0, 0, 0, 0.5])
    assert predictor.intercept == pytest.approx(10.5)
    assert predictor.coefficients == pytest.approx([2.0, -4.0, 0, 0, 0, 0, 1.0])
    assert str(predictor) == "10.5 + 2 x1 - 4 x2 + 0 x3 + 0 x4 + 0 x5 + 0 x6 + 1 x7"
    with pytest.raises(ValueError, match="needs 7 coefficients, got 6"):
        Predictor(0.0, [1.0] * 6)


def test_published_predictors_print_as_typed(published):
    assert str(published["power_nw"]) == \
        "118.2075 - 5.975 x1 - 28.955 x2 - 23.1625 x3 - 10.995 x4 - 10.6375 x5 - 12.1425 x6 + 6.475 x7"
    assert str(published["snm_mv"]) == \
        "156.675 - 44.025 x1 + 58.725 x2 - 53.925 x3 - 6.425 x4 + 32.575 x5 + 19.375 x6 - 19.625 x7"


# published predictors

def test_least_power_unconstrained(published):
    choice = least_power(published["power_nw"], published["snm_mv"])
    assert choice.state == (1, 1, 1, 1, 1, 1, 0)
    assert choice.power == pytest.approx(26.34, abs=1e-9)


def test_least_power_with_snm_bound(published):
    choice = least_power(published["power_nw"], published["snm_mv"], snm_at_least=170.0)
    assert choice.state == (0, 1, 1, 1, 1, 1, 0)
    assert choice.power == pytest.approx(32.315, abs=1e-9)
    assert choice.snm == pytest.approx(207.0, abs=1e-9)


@pytest.mark.parametrize("bounded", [True, False])
def test_greatest_snm(published, bounded):
    power, snm = published["power_nw"], published["snm_mv"]
    choice = greatest_snm(snm, power, power_at_most=power.intercept if bounded else None)
    assert choice.state == (0, 1, 0, 0, 1, 1, 0)
    assert choice.snm == pytest.approx(267.35, abs=1e-9)
    assert choice.power == pytest.approx(66.4725, abs=1e-9)


def test_least_ratio_normalised(published):
    # The paper reports [0,1,0,0,1,1,1] for its approach 2. Enumerating all
    # 128 states of (7) over (8) within both baseline bounds gives the state
    # below, and the paper's state comes out at a ratio of about 0.44.
    power, snm = published["power_normalised"], published["snm_normalised"]
    choice = least_ratio(power, snm, power_below=power.intercept, snm_above=snm.intercept)
    assert choice.state == (0, 1, 1, 1, 1, 1, 0)
    assert choice.power == pytest.approx(0.17, abs=1e-9)
    assert choice.snm == pytest.approx(0.68, abs=1e-9)
    assert choice.power / choice.snm == pytest.approx(0.25, abs=1e-9)


def test_milp_agrees_with_enumeration(published):
    power, snm = published["power_nw"], published["snm_mv"]
    powers, snms = power.predict(STATES), snm.predict(STATES)

    # every bound sits exactly on some state's prediction
    for bound in snms:
        allowed = snms >= bound
        choice = least_power(power, snm, snm_at_least=bound)
        assert choice.power == pytest.approx(powers[allowed].min(), abs=1e-9), f"least power wrong at SNM >= {bound}"

    for bound in powers:
        allowed = powers <= bound
        choice = greatest_snm(snm, power, power_at_most=bound)
        assert choice.snm == pytest.approx(snms[allowed].max(), abs=1e-9), f"greatest SNM wrong at power <= {bound}"


# bounds either side of a solution

def test_snm_bound_either_side(published):
    power, snm = published["power_nw"], published["snm_mv"]
    below = least_power(power, snm, snm_at_least=206.99)
    assert below.state == (0, 1, 1, 1, 1, 1, 0)

    above = least_power(power, snm, snm_at_least=207.01)
    assert above.state != below.state
    assert above.snm >= 207.01
    assert above.power > below.power


def test_power_bound_either_side(published):
    power, snm = published["power_nw"], published["snm_mv"]
    above = greatest_snm(snm, power, power_at_most=66.48)
    assert above.state == (0, 1, 0, 0, 1, 1, 0)

    below = greatest_snm(snm, power, power_at_most=66.46)
    assert below.state != above.state
    assert below.power <= 66.46
    assert below.snm < above.snm


def test_ratio_bound_is_strict(published):
    power, snm = published["power_normalised"], published["snm_normalised"]
    choice = least_ratio(power, snm, power_below=0.1700001, snm_above=0.52)
    assert choice.state == (0, 1, 1, 1, 1, 1, 0)
    other = least_ratio(power, snm, power_below=0.1699999, snm_above=0.52)
    assert other.state != choice.state
    assert other.power < 0.1699999 and other.snm > 0.52


# bounds hold exactly on the answer

# The solver accepts a state that breaks a bound by its feasibility tolerance,
# about 1e-6, so each published answer's bound is moved by that much.
NUDGE = 1e-6
GREATEST_SNM = (0, 1, 0, 0, 1, 1, 0)
LEAST_POWER_170 = (0, 1, 1, 1, 1, 1, 0)


def test_power_bound_just_under_the_greatest_snm_answer(published):
    power, snm = published["power_nw"], published["snm_mv"]
    bound = 66.4725 - NUDGE
    choice = greatest_snm(snm, power, power_at_most=bound)
    assert choice.state != GREATEST_SNM
    assert choice.power <= bound and power.predict(choice.state) <= bound


def test_snm_bound_just_over_the_greatest_snm_answer(published):
    # 267.35 mV is the greatest predicted SNM of any state
    power, snm = published["power_nw"], published["snm_mv"]
    with pytest.raises(Infeasible, match="no state meets predicted SNM >= 267.350001"):
        least_power(power, snm, snm_at_least=267.350001)


@pytest.mark.parametrize("side", [-1, 1])
def test_greatest_snm_power_bound_either_side_by_the_tolerance(published, side):
    power, snm = published["power_nw"], published["snm_mv"]
    bound = 66.4725 + side * NUDGE
    choice = greatest_snm(snm, power, power_at_most=bound)
    assert choice.power <= bound
    assert (choice.state == GREATEST_SNM) is (side > 0)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("value, state", [
    (207.0, LEAST_POWER_170),
    (162.975, (1, 1, 1, 1, 1, 1, 0)),     # the unconstrained answer
])
def test_least_power_snm_bound_either_side_by_the_tolerance(published, value, state, side):
    power, snm = published["power_nw"], published["snm_mv"]
    bound = value + side * NUDGE
    choice = least_power(power, snm, snm_at_least=bound)
    assert choice.snm >= bound
    assert (choice.state == state) is (side < 0)


@pytest.mark.parametrize("power_below, snm_above, same", [
    (0.17 + NUDGE, 0.52, True), (0.17 - NUDGE, 0.52, False),
    (0.58, 0.68 - NUDGE, True), (0.58, 0.68 + NUDGE, False),
])
def test_ratio_bounds_either_side_by_the_tolerance(published, power_below, snm_above, same):
    # one bound at the answer's value, the other at the baseline's
    power, snm = published["power_normalised"], published["snm_normalised"]
    choice = least_ratio(power, snm, power_below=power_below, snm_above=snm_above)
    assert choice.power < power_below and choice.snm > snm_above
    assert (choice.state == LEAST_POWER_170) is same


def test_a_bound_that_only_the_tolerance_meets_is_infeasible(published):
    power, snm = published["power_nw"], published["snm_mv"]
    with pytest.raises(Infeasible, match="no state meets predicted power <= 26.339999"):
        greatest_snm(snm, power, power_at_most=26.34 - NUDGE)
    # with M1 regular the greatest predicted SNM is 223.325 mV
    with pytest.raises(Infeasible, match="no state meets predicted SNM >= 223.325001 and x1 >= 1"):
        least_power(power, snm, snm_at_least=223.325 + NUDGE, also=[only_regular_m1()])


# factor order

ORDERS = [(6, 5, 4, 3, 2, 1, 0), (3, 0, 6, 1, 5, 2, 4), (1, 0, 2, 3, 4, 5, 6)]


@pytest.mark.parametrize("order", ORDERS)
def test_factor_order_does_not_matter(published, order):
    power, snm = published["power_nw"], published["snm_mv"]
    power_swapped, snm_swapped = permuted(power, order), permuted(snm, order)

    for bound in [None, 170.0, 230.0]:
        expected = least_power(power, snm, bound).state
        assert least_power(power_swapped, snm_swapped, bound).state == rearranged(expected, order)

    expected = greatest_snm(snm, power, power.intercept).state
    assert greatest_snm(snm_swapped, power_swapped, power.intercept).state == rearranged(expected, order)

    power, snm = published["power_normalised"], published["snm_normalised"]
    expected = least_ratio(power, snm, power.intercept, snm.intercept).state
    chosen = least_ratio(permuted(power, order), permuted(snm, order), power.intercept, snm.intercept).state
    assert chosen == rearranged(expected, order)


def test_solver_follows_the_larger_coefficient():
    # Only one of x1 and x2 can be set under the SNM bound, and x2 saves more
    # power, so the answer has to move with it when the two are swapped.
    power = Predictor(10.0, [-1.0, -2.0, 5, 5, 5, 5, 5])
    snm = Predictor(10.0, [-1.0, -1.0, 0, 0, 0, 0, 0])
    assert least_power(power, snm, snm_at_least=9.0).state == (0, 1, 0, 0, 0, 0, 0)
    swap = (1, 0, 2, 3, 4, 5, 6)
    assert least_power(permuted(power, swap), snm, snm_at_least=9.0).state == (1, 0, 0, 0, 0, 0, 0)

    snm = Predictor(0.0, [3.0, 4.0, -5, -5, -5, -5, -5])
    power = Predictor(0.0, [1.0, 1.0, 0, 0, 0, 0, 0])
    assert greatest_snm(snm, power, power_at_most=1.0).state == (0, 1, 0, 0, 0, 0, 0)
    assert greatest_snm(permuted(snm, swap), power, power_at_most=1.0).state == (1, 0, 0, 0, 0, 0, 0)


def ratio_pair(first, second, start=10.0):
    # Only 1000000 and 0100000 meet both bounds (power < start, SNM > 7),
    # with ratios (start - first) / 8 and (start - second) / 8.
    power = Predictor(start, [-first, -second, 100, 100, 100, 100, 100])
    snm = Predictor(10.0, [-2.0, -2.0, 0, 0, 0, 0, 0])
    return least_ratio(power, snm, power_below=start, snm_above=7.0)


def test_ratio_picks_the_smaller_in_either_order():
    assert ratio_pair(1.0, 2.0).state == (0, 1, 0, 0, 0, 0, 0)
    assert ratio_pair(2.0, 1.0).state == (1, 0, 0, 0, 0, 0, 0)
    assert ratio_pair(2.0, 1.0).power / ratio_pair(2.0, 1.0).snm == pytest.approx(1.0)


def test_ratio_tie_goes_to_lowest_state_number():
    assert ratio_pair(2.0, 2.0).state == (0, 1, 0, 0, 0, 0, 0)
    # Equal on paper, but 1000000 comes out lower in the last bit.
    assert ratio_pair(0.1 + 0.2, 0.3, start=0.5).state == (0, 1, 0, 0, 0, 0, 0)


def test_ratio_skips_a_negative_predicted_power():
    # 1000000 is predicted at -1 nW, so its ratio of -1/8 would be the least
    power = Predictor(10.0, [-11.0, -2.0, 100, 100, 100, 100, 100])
    snm = Predictor(10.0, [-2.0, -2.0, 0, 0, 0, 0, 0])
    assert power.predict("1000000") == -1.0
    choice = least_ratio(power, snm, power_below=10.0, snm_above=7.0)
    assert choice.state == (0, 1, 0, 0, 0, 0, 0)
    assert (choice.power, choice.snm) == (8.0, 8.0)


def test_ratio_skips_a_negative_predicted_snm():
    # 0100000 is predicted at -1 mV, so its ratio of -9 would be the least
    power = Predictor(10.0, [-2.0, -1.0, 100, 100, 100, 100, 100])
    snm = Predictor(-1.0, [2.0, 0, 0, 0, 0, 0, 0])
    assert snm.predict("0100000") == -1.0
    choice = least_ratio(power, snm, power_below=10.0, snm_above=-5.0)
    assert choice.state == (1, 1, 0, 0, 0, 0, 0)
    assert (choice.power, choice.snm) == (7.0, 1.0)


# infeasible bounds

def test_infeasible_bounds_raise(published):
    power, snm = published["power_nw"], published["snm_mv"]
    with pytest.raises(Infeasible, match="no state meets predicted SNM >= 1000"):
        least_power(power, snm, snm_at_least=1000.0)
    with pytest.raises(Infeasible, match="no state meets predicted power <= 20"):
        greatest_snm(snm, power, power_at_most=20.0)
    with pytest.raises(Infeasible, match=r"no state meets predicted power < 0.1 and predicted SNM > 0.52"):
        least_ratio(published["power_normalised"], published["snm_normalised"], 0.1, 0.52)
    assert issubclass(Infeasible, ValueError)


# coefficient files

def test_published_fixture_loads(published):
    assert set(published) == {"power_nw", "snm_mv", "power_normalised", "snm_normalised"}
    assert published["power_nw"].intercept == 118.2075
    assert published["snm_normalised"].coefficients.tolist() == [-0.15, 0.19, -0.18, -0.02, 0.11, 0.06, -0.06]


GOOD_TABLE = "[power]\nintercept = 1.0\ncoefficients = [1, 2, 3, 4, 5, 6, 7]\n"

BAD_COEFFICIENTS = [
    ("[power\nintercept = 1.0\n", "not valid TOML"),
    ("[power]\ncoefficients = [1, 2, 3, 4, 5, 6, 7]\n", "power has no intercept"),
    ("[power]\nintercept = 1.0\n", "power has no coefficients"),
    ("[power]\nintercept = 1.0\ncoefficients = [1, 2, 3, 4, 5, 6]\n", "must list 7 numbers, got 6"),
    ("[power]\nintercept = 1.0\ncoefficients = [1, 2, 3, 4, 5, 6, 7, 8]\n", "must list 7 numbers, got 8"),
    ("[power]\nintercept = 1.0\ncoefficients = [1, 2, 'x', 4, 5, 6, 7]\n", "coefficients x3 is not a finite number"),
    ("[power]\nintercept = true\ncoefficients = [1, 2, 3, 4, 5, 6, 7]\n", "intercept is not a finite number"),
    ("[power]\nintercept = nan\ncoefficients = [1, 2, 3, 4, 5, 6, 7]\n", "intercept is not a finite number"),
    (GOOD_TABLE + "offset = 2\n", "unknown keys offset"),
    ("power = 3\n", "power must be a table"),
    ("", "no predictors"),
]


@pytest.mark.parametrize("text, message", BAD_COEFFICIENTS)
def test_bad_coefficient_file(tmp_path, text, message):
    path = tmp_path / "coefficients.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=f"coefficients.toml: .*{message}"):
        load_coefficients(path)


def test_missing_coefficient_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.toml: coefficient file not found"):
        load_coefficients(tmp_path / "absent.toml")


# results files

def test_results_load(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("state,power_nw,snm_mv\n0111110,32.5,205.1\n1111110, 26.0 ,160\n")
    table = load_results(path)
    assert table["state"].tolist() == ["0111110", "1111110"]
    assert table["power_nw"].tolist() == [32.5, 26.0]
    assert table["snm_mv"].tolist() == [205.1, 160.0]


def test_results_skip_the_generator_line(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("# generated by study/doe/run.py\nstate,power_nw\n0111110,32.5\n0111110,26.0\n")
    with pytest.raises(ValueError, match="line 4: state 0111110 repeats line 3"):
        load_results(path)
    path.write_text("# generated by study/doe/run.py\nstate,power_nw\n0111110,32.5\n")
    assert load_results(path)["power_nw"].tolist() == [32.5]


BAD_RESULTS = [
    ("state,power_nw\n# a comment after the header\n", "line 2: 1 fields, the header has 2"),
    ("state,power_nw\n0111110,32.5\n011111,26.0\n", r"line 3: state '011111' is not 7 digits"),
    ("state,power_nw\n0111110,32.5\n01111a0,26.0\n", r"line 3: state '01111a0' is not 7 digits"),
    ("state,power_nw\n0111110,32.5\n0111110,26.0\n", "line 3: state 0111110 repeats line 2"),
    ("state,power_nw\n0111110,32.5\n1111110,low\n", "line 3: power_nw is not a number: 'low'"),
    ("state,power_nw\n0111110,inf\n", "line 2: power_nw is not a finite number"),
    ("state,power_nw\n0111110,32.5,1\n", "line 2: 3 fields, the header has 2"),
    ("name,power_nw\n0111110,32.5\n", "line 1: no state column"),
    ("state\n0111110\n", "line 1: no result columns besides state"),
    ("state,power_nw\n", "no results"),
    ("", "no header"),
]


@pytest.mark.parametrize("text, message", BAD_RESULTS)
def test_bad_results_file(tmp_path, text, message):
    path = tmp_path / "results.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=f"results.csv.*{message}"):
        load_results(path)


def test_missing_results_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.csv: results file not found"):
        load_results(tmp_path / "absent.csv")


# predictor errors

def test_worst_error_when_negative():
    predictor = Predictor(0.0, [1.0, 2.0, 4.0, 0, 0, 0, 0])
    states = ["1000000", "0100000", "0010000"]
    simulated = [0.0, 5.0, 2.5]

    errors, worst, state = predictor_errors(predictor, states, simulated)
    assert errors.tolist() == pytest.approx([1.0, -3.0, 1.5])
    assert worst == pytest.approx(3.0)
    assert state == "0100000"

    errors, worst, state = predictor_errors(predictor, states[::-1], simulated[::-1])
    assert errors.tolist() == pytest.approx([1.5, -3.0, 1.0])
    assert worst == pytest.approx(3.0)
    assert state == "0100000"


def test_worst_error_when_positive():
    predictor = Predictor(0.0, [1.0, 2.0, 4.0, 0, 0, 0, 0])
    states = ["1000000", "0100000", "0010000"]
    for order in [slice(None), slice(None, None, -1)]:
        _, worst, state = predictor_errors(predictor, states[order], [0.0, 1.5, 0.5][order])
        assert (worst, state) == (pytest.approx(3.5), "0010000")


def test_errors_against_results_file(tmp_path, published):
    power = published["power_nw"]
    path = tmp_path / "results.csv"
    path.write_text("state,power_nw\n1111110,27.34\n0111110,30.315\n0100110,66.4725\n")
    table = load_results(path)
    errors, worst, state = predictor_errors(power, table["state"], table["power_nw"])
    assert errors == pytest.approx([-1.0, 2.0, 0.0], abs=1e-9)
    assert worst == pytest.approx(2.0)
    assert state == "0111110"


# further bounds alongside the SNM or power bound

def only_regular_m1():
    # x1 >= 1 as a predictor bound: intercept 0, coefficient 1 on x1
    return Predictor(0.0, [1, 0, 0, 0, 0, 0, 0]), 1.0, "x1 >= 1"


def no_high_m1():
    return Predictor(0.0, [-1, 0, 0, 0, 0, 0, 0]), 0.0, "-x1 >= 0"


def test_further_bound_moves_the_least_power_answer(published):
    power, snm = published["power_nw"], published["snm_mv"]
    choice = least_power(power, snm, also=[no_high_m1()])
    assert choice.state == (0, 1, 1, 1, 1, 1, 0)
    assert choice.power == pytest.approx(32.315, abs=1e-9)


def test_further_bound_on_a_response_either_side_of_its_value(published):
    power, snm = published["power_nw"], published["snm_mv"]
    # the state of least power has SNM 162.975 mV, so a bound on SNM passed in `also` acts as snm_at_least
    assert least_power(power, snm, also=[(snm, 162.97, "SNM >= 162.97")]).state == (1, 1, 1, 1, 1, 1, 0)
    moved = least_power(power, snm, also=[(snm, 162.98, "SNM >= 162.98")])
    assert moved.state != (1, 1, 1, 1, 1, 1, 0) and moved.snm >= 162.98


def test_further_bound_on_greatest_snm(published):
    power, snm = published["power_nw"], published["snm_mv"]
    assert greatest_snm(snm, power, also=[only_regular_m1()]).state[0] == 1
    assert greatest_snm(snm, power, also=[no_high_m1()]).state == (0, 1, 0, 0, 1, 1, 0)


def test_bounds_that_contradict_are_infeasible(published):
    power, snm = published["power_nw"], published["snm_mv"]
    with pytest.raises(Infeasible, match="no state meets x1 >= 1 and -x1 >= 0"):
        least_power(power, snm, also=[only_regular_m1(), no_high_m1()])
    # with M1 regular the greatest predicted SNM is 223.325 mV
    assert least_power(power, snm, 223.32, also=[only_regular_m1()]).snm == pytest.approx(223.325, abs=1e-9)
    with pytest.raises(Infeasible, match="predicted SNM >= 223.33 and x1 >= 1"):
        least_power(power, snm, 223.33, also=[only_regular_m1()])


# bounds built for the choice: at most, one factor not above another, every state but one

def holds(bound, state):
    predictor, least, _ = bound
    return predictor.predict(state) >= least


def test_at_most_either_side_of_a_value(published):
    power = published["power_nw"]
    value = power.predict((0, 1, 1, 1, 1, 1, 0))                      # 32.315 nW
    assert holds(at_most(power, value + 0.01, "power"), (0, 1, 1, 1, 1, 1, 0))
    assert not holds(at_most(power, value - 0.01, "power"), (0, 1, 1, 1, 1, 1, 0))
    assert at_most(power, 32.5, "power")[2] == "power <= 32.5"
    # in the solver: greatest SNM under a power bound given through `also`
    snm = published["snm_mv"]
    free = greatest_snm(snm, power)
    bounded = greatest_snm(snm, power, also=[at_most(power, free.power - 0.01, "power")])
    assert bounded.state != free.state and bounded.power <= free.power - 0.01


def test_not_above_holds_exactly_where_the_first_factor_is_not_above_the_second():
    bound = not_above(1, 4, "x2 <= x5")
    for state in STATES:
        assert holds(bound, state) == (state[1] <= state[4]), state
    reverse = not_above(4, 1, "x5 <= x2")
    assert holds(bound, "0100000") is False and holds(reverse, "0100000") is True
    assert holds(bound, "0000100") is True and holds(reverse, "0000100") is False


@pytest.mark.parametrize("high, low", [(2, 2), (-1, 3), (0, 7)])
def test_not_above_refuses_a_bad_pair(high, low):
    with pytest.raises(ValueError, match="two different factors"):
        not_above(high, low, "bad")


@pytest.mark.parametrize("excluded", ["0000000", "1111111", "0111110", "1000001"])
def test_other_than_excludes_one_state_only(excluded):
    bound = other_than(excluded)
    for state in STATES:
        assert holds(bound, state) == (state_string(state) != excluded), state


def test_other_than_moves_the_solver_to_the_next_state(published):
    power, snm = published["power_nw"], published["snm_mv"]
    first = least_power(power, snm)
    second = least_power(power, snm, also=[other_than(first.state)])
    assert first.state == (1, 1, 1, 1, 1, 1, 0)
    assert second.state != first.state and second.power > first.power
    with pytest.raises(ValueError):
        other_than("011111")


def test_first_that_holds_takes_the_next_state_after_a_miss(published):
    power, snm = published["power_nw"], published["snm_mv"]
    solve = lambda bounds: least_power(power, snm, also=bounds)  # noqa: E731
    held = first_that_holds(solve, lambda state: None, tries=1)
    assert held.choice.state == (1, 1, 1, 1, 1, 1, 0) and held.misses == []

    refuse = {"1111110": "too leaky"}
    held = first_that_holds(solve, refuse.get, tries=2)
    assert held.misses == [("1111110", "too leaky")]
    assert held.choice.state != (1, 1, 1, 1, 1, 1, 0)
    # the same choice whichever order the refusals are listed in
    again = first_that_holds(solve, {"0000001": "never taken", **refuse}.get, tries=2)
    assert again.choice.state == held.choice.state


def test_first_that_holds_fails_when_no_state_holds(published):
    power, snm = published["power_nw"], published["snm_mv"]
    solve = lambda bounds: least_power(power, snm, also=bounds)  # noqa: E731
    with pytest.raises(Infeasible, match="none of the 3 states taken holds: 1111110: no;"):
        first_that_holds(solve, lambda state: "no", tries=3)
    with pytest.raises(ValueError, match="tries must be at least 1"):
        first_that_holds(solve, lambda state: None, tries=0)


# two-factor interactions

def test_interaction_recovers_a_synthetic_product():
    coded = 2 * STATES - 1
    response = 5.0 + 3.0 * coded[:, 0] * coded[:, 1] - 2.0 * coded[:, 2]
    assert interaction(STATES, response, 0, 1) == pytest.approx(3.0, abs=1e-12)
    assert interaction(STATES, response, 1, 0) == pytest.approx(3.0, abs=1e-12)
    assert interaction(STATES, response, 0, 2) == pytest.approx(0.0, abs=1e-12)
    # negative in the other sense
    assert interaction(STATES, -response, 0, 1) == pytest.approx(-3.0, abs=1e-12)


def test_l8_puts_the_x1_x2_interaction_on_x3():
    coded = 2 * STATES - 1
    response = 1.5 * coded[:, 2] + 4.0 * coded[:, 0] * coded[:, 1]
    l8_rows = [int(state_string(row), 2) for row in L8]
    effects = half_effects(L8, response[l8_rows])
    # the L8 sees x3 as its own 1.5 minus the interaction 4.0; the full factorial separates them
    assert effects[2] == pytest.approx(1.5 - 4.0, abs=1e-12)
    assert half_effects(STATES, response)[2] == pytest.approx(1.5, abs=1e-12)


@pytest.mark.parametrize("first, second", [(3, 3), (0, 7), (-1, 2)])
def test_interaction_refuses_a_bad_pair(first, second):
    with pytest.raises(ValueError, match="two different factors"):
        interaction(STATES, np.zeros(len(STATES)), first, second)


def test_interaction_refuses_bad_responses():
    with pytest.raises(ValueError, match="128 runs but 3 responses"):
        interaction(STATES, [1.0, 2.0, 3.0], 0, 1)
    with pytest.raises(ValueError, match="NaN"):
        interaction(STATES, np.full(len(STATES), np.nan), 0, 1)
    with pytest.raises(ValueError, match="never differ"):
        interaction(["0000000", "1100000"], [1.0, 2.0], 0, 1)


def test_largest_interaction_picks_the_greatest_magnitude_in_either_order():
    coded = 2 * STATES - 1
    small, large = 1.0 * coded[:, 1] * coded[:, 4], -2.5 * coded[:, 2] * coded[:, 6]
    assert largest_interaction(STATES, small + large) == ((2, 6), pytest.approx(-2.5, abs=1e-12))
    swapped = -1.0 * coded[:, 2] * coded[:, 6] + 2.5 * coded[:, 1] * coded[:, 4]
    assert largest_interaction(STATES, swapped) == ((1, 4), pytest.approx(2.5, abs=1e-12))
    with pytest.raises(ValueError):
        largest_interaction(STATES, [1.0])
