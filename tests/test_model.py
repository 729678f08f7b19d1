# Model equation and bench parsing tests

import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name, path):
    # model/ is not a package, so each file is loaded by its path
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("nagel_model", ROOT / "model" / "nagel_model.py")


@pytest.fixture(scope="module")
def bench():
    return load("nagel_bench", ROOT / "model" / "bench.py")


def exact(value):
    return pytest.approx(value, rel=1e-9, abs=1e-15)


# Known-answer budgets

# Each term is typed from the hand computation beside it. The smallest term
# that is not zero is 66.5 uV, so a factor of 2 or a wrong sign in any one term
# moves the total by far more than the 1e-9 relative tolerance.
BUDGETS = {
    "positive offsets, low corner VIN, code 16": {
        "inputs": {"vref": 0.9, "beta": 0.7490, "vos_reference": 0.3e-3,
                   "load": {"gate_swing": -0.2, "gains": [1000, 4000], "adaptive_offset": 0.05e-3},
                   "line": {"supply_step": -0.3, "gm": 0.01, "gds": 0.002, "gains": [2000, 2000],
                            "sensitivities": [1e-3, 1e-3]}},
        "terms": {
            "ideal": 1.2,                      # 0.9 * 8 / 6
            "ratio": 1.6021361815754531e-3,    # 0.9 / 0.749 - 1.2 = 1.2 / 749
            "offset": 4.0053404539385846e-4,   # 0.3 / 749
            "load": -1.0013351134846461e-4,    # (-0.2 * (1/1000 + 1/4000) / 2 + 0.05 mV) / 0.749
            "line": -4.4058744993324435e-4,    # (-0.3 * 0.2 / 2000 - 0.3 mV) / 0.749
            "trim": 0.0,
        },
        "total": 1.2014619492656875,           # (0.9 + 0.3 - 0.075 - 0.33 mV) / 0.749
    },
    "negative offsets, high corner VIN, code moved": {
        "inputs": {"vref": 0.9, "beta": 0.7520, "vos_reference": -0.2e-3,
                   "load": {"gate_swing": 0.25, "gains": [2500, 500], "adaptive_offset": -0.1e-3},
                   "line": {"supply_step": 0.18, "gm": 0.02, "gds": 0.001, "gains": [1500, 1000],
                            "sensitivities": [-2e-3, -1e-3]},
                   "beta_trimmed": 0.7535},
        "terms": {
            "ideal": 1.2,
            "ratio": -3.1914893617019935e-3,   # (0.9 - 0.9024) / 0.752
            "offset": -2.6595744680851064e-4,  # -0.2 / 752
            "load": 2.6595744680851070e-4,     # (0.25 * (1/2500 + 1/500) / 2 - 0.1 mV) / 0.752
            "line": -3.4906914893617020e-4,    # (0.009 * (1/1500 + 1/1000) / 2 - 0.27 mV) / 0.752
            "trim": -2.3818037985852136e-3,    # 0.8997375 / 0.7535 - 0.8997375 / 0.752
        },
        "total": 1.1940776376907765,           # 0.8997375 / 0.7535
    },
}


@pytest.mark.parametrize("case", BUDGETS)
def test_budget_terms_known_answer(case):
    print(f"budget: {case}")
    inputs, expected = BUDGETS[case]["inputs"], BUDGETS[case]["terms"]
    terms = model.budget(**inputs)

    # check each term, then the sum
    assert set(terms) == set(expected), f"{case}: terms {sorted(terms)}"
    for name, value in expected.items():
        assert terms[name] == exact(value), f"{case}: {name} = {terms[name]:.10g}, expected {value:.10g}"
    total = model.output_voltage(terms)
    assert total == exact(BUDGETS[case]["total"]), f"{case}: VOUT = {total:.10g}"


# Load and line terms from gm, gds and gain

def test_amplifier_gain_known_answer():
    # 40 uS against FB, -40 nS against GATE, so 1000
    assert model.amplifier_gain(40e-6, -40e-9) == exact(1000.0)
    assert model.amplifier_gain(40e-6, -20e-9) == exact(2000.0)


@pytest.mark.parametrize("step, gm_reference, gm_load, expected", [
    # gm in proportion to current, n UT = 0.1 V, so the swing is 0.1 V * ln 10
    (9e-3, 0.01, 0.1, -0.23025850929940458),
    (-9e-3, 0.1, 0.01, 0.23025850929940458),
    # equal gm is a straight line
    (1e-3, 0.02, 0.02, -0.05),
])
def test_load_gate_swing_known_answer(step, gm_reference, gm_load, expected):
    assert model.load_gate_swing(step, gm_reference, gm_load) == exact(expected)


@pytest.mark.parametrize("gm_reference, gm_load", [(0.0, 0.1), (0.1, -0.01), (math.nan, 0.1)])
def test_load_gate_swing_rejects_bad_gm(gm_reference, gm_load):
    with pytest.raises(ValueError):
        model.load_gate_swing(1e-3, gm_reference, gm_load)


def test_line_gate_swing_known_answer():
    # the gate follows VIN, plus gds / gm of it for the drain
    assert model.line_gate_swing(-0.3, 0.01, 0.002) == exact(-0.36)
    assert model.line_gate_swing(0.18, 0.02, 0.0) == exact(0.18)
    with pytest.raises(ValueError):
        model.line_gate_swing(0.18, 0.0, 0.001)


def test_gate_offset_and_sensitivity_known_answer():
    # 0.3 V over gains of 1000 and 3000 is 0.3 * (1 + 1/3) / 2000, either way round
    assert model.gate_offset(0.3, [1000, 3000]) == exact(2e-4)
    assert model.gate_offset(0.3, [3000, 1000]) == exact(2e-4)

    # three gates take Simpson's rule, 0.2 * (1/1000 + 4/2000 + 1/4000) / 6
    assert model.gate_offset(0.2, [1000, 2000, 4000]) == exact(1.0833333333333334e-4)

    # four gates take the trapezoid, 0.3 * (3/4 + 5/12 + 1/4) / 3000
    assert model.gate_offset(0.3, [1000, 2000, 3000, 6000]) == exact(1.4166666666666668e-4)

    # 4 nA a volt of supply over 40 uS is -0.1 mV a volt
    assert model.supply_sensitivity(4e-9, 40e-6) == exact(-1e-4)


def test_load_and_line_regulation_known_answer():
    # (-0.5 V / 2000 + 0.1 mV) / 0.75
    assert model.load_regulation(-0.5, [2000, 2000], 0.1e-3, 0.75) == exact(-2e-4)

    # the gate's 30 mV beyond the supply step over 1000, and 0.3 V at a mean -0.5 mV/V
    assert model.line_regulation(-0.3, 0.01, 0.001, [1000, 1000], [-0.4e-3, -0.6e-3], 0.75) == \
        exact(1.6e-4)


@pytest.mark.parametrize("gains", [[1000], [], [1000, math.nan]])
def test_gate_offset_rejects(gains):
    with pytest.raises(ValueError):
        model.gate_offset(0.1, gains)


def test_ideal_output_is_target_at_drawn_ratio():
    assert model.ideal_output(0.9) == exact(model.VOUT_TARGET)
    assert model.ratio_error(0.9, 0.75) == pytest.approx(0.0, abs=1e-15)


# Random terms

def test_random_ratio_error_known_answer():
    errors = model.random_ratio_error(0.9, 0.75, [0.75, 0.7497, 0.7503])

    # 0.9 / 0.7497 - 1.2 and 0.9 / 0.7503 - 1.2
    expected = [0.0, 4.8019207683073229e-4, -4.7980807676929228e-4]
    assert errors == pytest.approx(expected, rel=1e-9, abs=1e-15)


def test_random_offset_error_known_answer():
    errors = model.random_offset_error(0.3e-3, [0.3e-3, 0.4e-3, 0.1e-3], 0.75)

    # (0.4 - 0.3) mV / 0.75 and (0.1 - 0.3) mV / 0.75
    expected = [0.0, 1.3333333333333333e-4, -2.6666666666666667e-4]
    assert errors == pytest.approx(expected, rel=1e-9, abs=1e-15)


# An empty sample list or a NaN sample must raise at once
RANDOM_BAD = {
    "ratio, empty": lambda: model.random_ratio_error(0.9, 0.75, []),
    "ratio, NaN sample": lambda: model.random_ratio_error(0.9, 0.75, [0.75, math.nan]),
    "offset, empty": lambda: model.random_offset_error(0.3e-3, [], 0.75),
    "offset, NaN sample": lambda: model.random_offset_error(0.3e-3, [0.3e-3, math.nan], 0.75),
}


@pytest.mark.parametrize("case", RANDOM_BAD)
def test_random_terms_reject_empty_and_nan(case):
    with pytest.raises(ValueError):
        RANDOM_BAD[case]()


# Worst-case picks

@pytest.mark.parametrize("values, expected", [
    ([1e-4, -3e-4, 2e-4], -3e-4),
    ([2e-4, -2.5e-4], -2.5e-4),
    ([-2.5e-4, 2e-4], -2.5e-4),
    ([2e-4, 3e-4], 3e-4),
    ([3e-4, 2e-4], 3e-4),
    ([-1e-4], -1e-4),
])
def test_worst_magnitude_keeps_sign(values, expected):
    assert model.worst_magnitude(values) == expected


@pytest.mark.parametrize("values", [[], [1e-4, math.nan], [math.nan], [1e-4, math.inf]])
def test_worst_magnitude_rejects_empty_and_not_finite(values):
    with pytest.raises(ValueError, match="finite"):
        model.worst_magnitude(values)


def test_worst_untrimmed_error_known_answer():
    random_terms = {"ratio": [1e-4, -3e-4, 2e-4], "offset": [-1e-4, 5e-4]}

    # systematic 1.4619 mV above 1.2 V, plus 0.3 mV and 0.5 mV
    terms = model.budget(**BUDGETS["positive offsets, low corner VIN, code 16"]["inputs"])
    error = model.worst_untrimmed_error(terms, random_terms)
    assert error == exact(2.2619492656877674e-3), f"worst error {error:.10g}"

    # systematic 5.9224 mV below 1.2 V counts by its magnitude
    terms = model.budget(**BUDGETS["negative offsets, high corner VIN, code moved"]["inputs"])
    error = model.worst_untrimmed_error(terms, random_terms)
    assert error == exact(6.722362309223273e-3), f"worst error {error:.10g}"


@pytest.mark.parametrize("samples", [[], [1e-4, math.nan]])
def test_worst_untrimmed_error_rejects_bad_samples(samples):
    terms = model.budget(**BUDGETS["positive offsets, low corner VIN, code 16"]["inputs"])
    with pytest.raises(ValueError):
        model.worst_untrimmed_error(terms, {"ratio": [1e-4], "offset": samples})


def nan_budget():
    terms = model.budget(**BUDGETS["positive offsets, low corner VIN, code 16"]["inputs"])
    terms["offset"] = math.nan
    return terms


@pytest.mark.parametrize("terms", [nan_budget, dict], ids=["NaN term", "empty budget"])
def test_worst_untrimmed_error_rejects_bad_budget(terms):
    with pytest.raises(ValueError):
        model.worst_untrimmed_error(terms(), {"ratio": [1e-4], "offset": [2e-4]})


@pytest.mark.parametrize("errors, expected", [
    ({"typical": 1e-3, "slow_cold": 2e-3}, ("slow_cold", 2e-3)),
    ({"slow_cold": 2e-3, "typical": 1e-3}, ("slow_cold", 2e-3)),
    ({"typical": 1e-3, "slow_hot": -3e-3, "slow_cold": 2e-3}, ("slow_hot", -3e-3)),
    ({"slow_hot": -3e-3, "slow_cold": 2e-3, "typical": 1e-3}, ("slow_hot", -3e-3)),
])
def test_worst_corner(errors, expected):
    assert model.worst_corner(errors) == expected


def test_worst_corner_rejects_empty():
    with pytest.raises(ValueError, match="at least one corner"):
        model.worst_corner({})


# A NaN would win when first and be passed over when later, so it is refused.
@pytest.mark.parametrize("errors", [
    {"typical": math.nan, "slow_cold": 2e-3},
    {"typical": 2e-3, "slow_cold": math.nan},
], ids=["NaN first", "NaN last"])
def test_worst_corner_rejects_nan(errors):
    with pytest.raises(ValueError):
        model.worst_corner(errors)


# Trim

# VOUT at codes 0 to 5 on a 2.5 mV step; the regulator's own search keeps the
# highest code at or under 1.2 V unless the code above is strictly nearer.
@pytest.mark.parametrize("outputs, expected", [
    ([1.19, 1.1925, 1.195, 1.1975, 1.2001, 1.2026], 4),
    ([1.19, 1.1925, 1.195, 1.1990, 1.2015, 1.2040], 3),
    ([1.19, 1.1925, 1.195, 1.1975, 1.2000, 1.2025], 4),
    ([1.2010, 1.2035, 1.2060], 0),
    ([1.1900, 1.1925, 1.1950], 2),
])
def test_trim_code_known_answer(outputs, expected):
    print(f"trim code: {outputs}")
    assert model.trim_code(outputs, 1.2) == expected


@pytest.mark.parametrize("outputs", [[1.19, 1.21, 1.20], [1.19, 1.19], [1.19, math.nan], [1.2]])
def test_trim_code_rejects(outputs):
    with pytest.raises(ValueError):
        model.trim_code(outputs, 1.2)


def test_trim_step_known_answer():
    # VOUT 1.1975, 1.2 and 1.2030 V at codes 0, 1 and 2, so the larger step is 3 mV
    betas = [0.9 / 1.1975, 0.9 / 1.2, 0.9 / 1.2030]
    assert model.trim_step(0.9, betas, 1) == pytest.approx(3e-3, rel=1e-9)
    betas = [0.9 / 1.1970, 0.9 / 1.2, 0.9 / 1.2025]
    assert model.trim_step(0.9, betas, 1) == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("betas, code", [
    ([0.75, 0.76, 0.74], 1),
    ([0.76, 0.75, math.nan], 1),
    ([0.76, 0.75, 0.74], 0),
    ([0.76, 0.75, 0.74], 2),
])
def test_trim_step_rejects(betas, code):
    with pytest.raises(ValueError):
        model.trim_step(0.9, betas, code)


TRIM_SAMPLES = {
    "beta": [0.75, 0.7495],
    "beta_trim": [0.7505, 0.75],
    "vos_reference": [1.0e-3, -0.5e-3],
    "vos_trim": [0.7e-3, -0.5e-3],
    "vos_load": [0.4e-3, -0.5e-3],
    "load_step": -0.3e-3,
    "adaptive": -0.1e-3,
}


def test_trimmed_terms_known_answer():
    terms = model.trimmed_terms(0.9, 0.75, TRIM_SAMPLES, -0.5e-3, 0.2e-3)
    expected = {
        # (1.0 - 0.7) and (-0.5 + 0.5) mV over 0.75
        "offset_drift": [4e-4, 0.0],
        # 0.9 / 0.75 - 0.9 / 0.7505, and 0.9 / 0.7495 - 0.9 / 0.75
        "ratio_drift": [7.9946702198534e-4, 8.0053368912608e-4],
        # (-0.1 - 0.6 + 0.3) and (-0.1 + 0 + 0.3) mV over 0.75
        "load_dependent": [-5.3333333333333e-4, 2.6666666666667e-4],
        # -0.5 mV less the adaptive part, -0.1 / 0.75 mV
        "load": [-3.6666666666667e-4, -3.6666666666667e-4],
        "line": [2e-4, 2e-4],
    }
    assert set(terms) == set(expected)
    for name, values in expected.items():
        assert list(terms[name]) == pytest.approx(values, rel=1e-9, abs=1e-15), name


def test_worst_trimmed_error_known_answer():
    # sample totals 0.4995 and 0.9005 mV, plus half of a 2.4 mV step
    terms = model.trimmed_terms(0.9, 0.75, TRIM_SAMPLES, -0.5e-3, 0.2e-3)
    totals = sum(terms.values())
    assert list(totals) == pytest.approx([4.9946702198534e-4, 9.0053368912608e-4], rel=1e-9)
    assert model.worst_trimmed_error(terms, 2.4e-3) == pytest.approx(2.1005336891261e-3, rel=1e-9)


@pytest.mark.parametrize("first, second", [([3e-3, -4e-3], [0.0, 0.0]), ([-4e-3, 3e-3], [0.0, 0.0]),
                                            ([1e-3, 1e-3], [2e-3, -5e-3]), ([1e-3, 1e-3], [-5e-3, 2e-3])])
def test_worst_trimmed_error_picks_in_both_orders(first, second):
    # the worst sample is 4 mV in magnitude in every case, plus 1 mV
    terms = {"offset_drift": np.array(first), "line": np.array(second)}
    assert model.worst_trimmed_error(terms, 2e-3) == exact(5e-3)


@pytest.mark.parametrize("terms, step", [
    ({}, 2e-3),
    ({"line": [1e-3, math.nan]}, 2e-3),
    ({"line": []}, 2e-3),
    ({"line": [1e-3]}, 0.0),
    ({"line": [1e-3]}, math.nan),
])
def test_worst_trimmed_error_rejects(terms, step):
    with pytest.raises(ValueError):
        model.worst_trimmed_error(terms, step)


def test_trimmed_terms_rejects_unequal_samples():
    samples = dict(TRIM_SAMPLES, vos_trim=[0.7e-3])
    with pytest.raises(ValueError, match="same samples"):
        model.trimmed_terms(0.9, 0.75, samples, -0.5e-3, 0.2e-3)


# Search brackets

def test_check_bracket_inside_passes():
    for value in (0.0, -0.019, 0.019):
        model.check_bracket(value, (-0.02, 0.02), "core sweep")


# The margin is a thousandth of the bracket, 40 uV here
@pytest.mark.parametrize("value", [-0.02, 0.02, -0.01997, 0.01997, -0.03, 0.05, math.nan])
def test_check_bracket_edge_and_outside_raise(value):
    with pytest.raises(ValueError) as caught:
        model.check_bracket(value, (-0.02, 0.02), "core sweep, 1m load")
    message = str(caught.value)
    assert message.startswith("core sweep, 1m load: no crossing"), message
    assert "-0.02 and 0.02" in message, message


# Noise

R1 = 100e3
R2 = 300e3
BAND = np.logspace(1, 5, 201)


def test_thermal_density_10k():
    density = model.thermal_density(10e3, 27)

    # sqrt(4 * 1.380649e-23 * 300.15 * 1e4), 12.87 nV/sqrt(Hz)
    assert density == pytest.approx(12.87e-9, rel=5e-4)
    assert density == pytest.approx(12.874809e-9, rel=1e-6)


def test_amplifier_noise_gain():
    # 1 + R1/R2 at DC, 1 far above the pole of R1 and Cf
    assert model.amplifier_noise_gain(0.0, R1, R2, 1e-12) == exact(4 / 3)
    assert model.amplifier_noise_gain(1e12, R1, R2, 1e-12) == pytest.approx(1.0, abs=1e-6)

    # at the pole, |1 + (1 - j) / 6| = sqrt(50) / 6
    pole = 1 / (2 * np.pi * R1 * 1e-12)
    assert model.amplifier_noise_gain(pole, R1, R2, 1e-12) == exact(1.1785113019775792)


def test_divider_noise():
    # sqrt(4kT (1/R1 + 1/R2)) * R1 at DC
    dc = model.divider_noise(0.0, R1, R2, 1e-12, 27)
    assert dc == exact(47.012157142594510e-9)

    # down by sqrt(2) at the pole, and gone far above it
    pole = 1 / (2 * np.pi * R1 * 1e-12)
    assert model.divider_noise(pole, R1, R2, 1e-12, 27) == exact(47.012157142594510e-9 / math.sqrt(2))
    assert model.divider_noise(1e12, R1, R2, 1e-12, 27) < 1e-13


def test_integrated_rms_known_answers():
    # flat 10 nV/sqrt(Hz) from 10 Hz to 100 kHz is 10 nV * sqrt(99990)
    flat = model.integrated_rms(BAND, np.full(BAND.size, 10e-9))
    assert flat == exact(3.1621195423323262e-6)

    # power 1e-16 * f from 0 to 1 kHz is sqrt(1e-16 * 1e6 / 2)
    frequency = np.linspace(0, 1e3, 11)
    ramp = model.integrated_rms(frequency, np.sqrt(1e-16 * frequency))
    assert ramp == exact(7.0710678118654752e-6)


@pytest.mark.parametrize("frequency, density, problem", [
    ([10, 100, 50], [1e-9] * 3, "rising"),
    ([10, 100, 100], [1e-9] * 3, "rising"),
    ([10, 100, 1000], [1e-9] * 2, "equal arrays"),
    ([10], [1e-9], "at least two"),
    ([], [], "at least two"),
])
def test_integrated_rms_rejects(frequency, density, problem):
    with pytest.raises(ValueError, match=problem):
        model.integrated_rms(frequency, density)


def test_output_noise_flat_terms_and_total():
    # without Cf every gain is flat, so each term is its density times sqrt(99990)
    noise = model.output_noise(BAND, np.full(BAND.size, 20e-9), 10e3, R1, R2, 0.0, 27)
    expected = {
        "amplifier": 8.4323187795528698e-6,  # 20 nV * 4/3
        "reference": 5.4282248846906113e-6,  # 12.8748 nV * 4/3
        "divider": 14.865806082779635e-6,    # 47.0122 nV
    }
    assert set(noise) == set(expected) | {"total"}
    for name, value in expected.items():
        assert noise[name] == exact(value), f"{name} = {noise[name]:.10g} V rms"
    assert noise["total"] == exact(17.932144765464682e-6)


def test_output_noise_total_is_root_sum_of_squares():
    density = 20e-9 * np.sqrt(1 + 1e3 / BAND)
    noise = model.output_noise(BAND, density, 10e3, R1, R2, 4e-12, 27)
    terms = [noise[name] for name in ("amplifier", "reference", "divider")]
    assert noise["total"] == exact(math.sqrt(sum(value ** 2 for value in terms)))

    # Cf lowers every term against the flat case
    flat = model.output_noise(BAND, density, 10e3, R1, R2, 0.0, 27)
    for name in ("amplifier", "reference", "divider", "total"):
        assert noise[name] < flat[name], f"{name} does not fall with Cf"


# Bench import

def test_bench_import_runs_nothing(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: calls.append(args))
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)

    # load it afresh with no signoff environment
    module = load("nagel_bench_import", ROOT / "model" / "bench.py")
    assert callable(module.main)
    assert not calls, "importing bench.py ran a simulation"
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err == "", "importing bench.py printed"


# Simulator output files

def test_read_columns_wrdata(bench):
    frequency, first, second = bench.read_columns(str(CASES / "model_wrdata.txt"), 2)
    assert frequency.tolist() == [10.0, 100.0, 1e3, 1e4]
    assert first.tolist() == [20e-9, 15e-9, 12e-9, 10e-9]
    assert second.tolist() == [40e-9, 30e-9, 24e-9, 20e-9]


@pytest.mark.parametrize("case, count, problem", [
    ("model_missing.txt", 2, "simulator output is missing"),
    ("model_wrdata_garbled.txt", 2, r"model_wrdata_garbled\.txt:3: unreadable line"),
    ("model_wrdata_columns.txt", 2, r"model_wrdata_columns\.txt:3: 3 columns, expected 4"),
    ("model_wrdata.txt", 1, r"model_wrdata\.txt:1: 4 columns, expected 2"),
    ("model_wrdata_nan.txt", 2, "not finite"),
])
def test_read_columns_rejects(bench, case, count, problem):
    with pytest.raises(ValueError, match=problem):
        bench.read_columns(str(CASES / case), count)


def test_read_columns_rejects_empty(bench, tmp_path):
    for name, text in (("empty.txt", ""), ("blank.txt", "\n\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError, match="simulator output is empty"):
            bench.read_columns(str(tmp_path / name), 1)


def test_read_values_rejects_not_finite(bench):
    with pytest.raises(ValueError, match="core.log: fb_10u is not finite"):
        bench.read_values("fb_10u = nan\n", ["fb_10u"], "core.log")
    with pytest.raises(ValueError, match="core.log: unreadable value '0.9x' for fb_10u"):
        bench.read_values("fb_10u = 0.9x\n", ["fb_10u"], "core.log")


def test_read_values(bench):
    output = (CASES / "model_output.txt").read_text()
    values = bench.read_values(output, ["fb_10u", "fb_upper_10u", "divider_10u", "offset_10u"], "core.log")
    assert values == {"fb_10u": 0.9000975, "fb_upper_10u": 0.900099,
                      "divider_10u": 5.0466e-6, "offset_10u": -2.5e-4}


@pytest.mark.parametrize("name", ["sense_1m", "upper_10u", "fb"])
def test_read_values_missing_name(bench, name):
    output = (CASES / "model_output.txt").read_text()
    with pytest.raises(ValueError, match=f"core.log: no value for {name}"):
        bench.read_values(output, ["fb_10u", name], "core.log")


def test_read_start_point_drops_driven_and_branch_nodes(bench):
    text = bench.read_start_point(str(CASES / "model_start_point.txt"), {"gate", "en"})
    assert text.splitlines() == [
        ".nodeset v(adpt)=0.427534962",
        ".nodeset v(ibias)=0.632151534",
        ".nodeset v(xcore.pd)=2.776894e-08",
        ".nodeset v(xcore.xen_uv)=7.185169e-08",
        ".nodeset v(xpass.net_3)=1.7",
    ]


@pytest.mark.parametrize("text, problem", [
    ("xcore.pd = 0.1\nxcore.pdb\n", r"start\.txt:2: unreadable line"),
    ("xcore.pd = abc\n", r"start\.txt:1: unreadable value"),
    ("xcore.pd = nan\n", "not finite"),
    ("gate = 1.3\nvsup#branch = 1e-5\n", "no node left"),
    ("", "no node left"),
])
def test_read_start_point_rejects(bench, tmp_path, text, problem):
    (tmp_path / "start.txt").write_text(text)
    with pytest.raises(ValueError, match=problem):
        bench.read_start_point(str(tmp_path / "start.txt"), {"gate"})


def test_read_start_point_missing(bench, tmp_path):
    with pytest.raises(ValueError, match="simulator output is missing"):
        bench.read_start_point(str(tmp_path / "none.txt"), set())


def test_driven_nodes(bench):
    deck = "* title\nvsup vin 0 dc 1.8\nvsense adpt sense dc 0\nrload vin out 1k\nxdut vin out cell\n"
    assert bench.driven_nodes(deck) == {"vin", "adpt", "sense"}


# Searches read back

def test_read_search_known_values(bench):
    output = (CASES / "model_search.txt").read_text()
    result = bench.read_search(output, "1m_nominal", "amplifier.log", ("gate", "supply"))
    assert result == {"fb": 0.9000703663112, "transconductance": 6.928721429933e-05,
                      "sense": 6.579117577891e-06, "bias": 4.93e-05, "gate": -3.5e-08,
                      "supply": 2.1e-09}


@pytest.mark.parametrize("label, slopes, problem", [
    ("10u_nominal", (), r"10u_nominal search ended 5 uV from its zero"),
    ("10m_nominal", (), "no value for sense_10m_nominal"),
    ("1m_nominal", ("gate", "load"), "no value for output_load_1m_nominal"),
    ("trim", (), "no value for fb_trim"),
    ("flat", (), "flat search found no slope"),
    ("far", (), "far search: no crossing"),
])
def test_read_search_rejects(bench, label, slopes, problem):
    output = (CASES / "model_search.txt").read_text()
    with pytest.raises(ValueError, match=problem):
        bench.read_search(output, label, "amplifier.log", slopes)


# Netlists

def test_subcircuit_text_takes_dependencies(bench):
    lines = (CASES / "model_cells.spice").read_text().splitlines(keepends=True)
    text = bench.subcircuit_text(lines, "nagel_pass")
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert names == ["nagel_pass", "pass_unit"]
    assert "nagel_core" not in text


def test_subcircuit_text_missing_cell(bench):
    lines = (CASES / "model_cells.spice").read_text().splitlines(keepends=True)
    with pytest.raises(ValueError, match="no subcircuit nagel_ldo"):
        bench.subcircuit_text(lines, "nagel_ldo")


@pytest.mark.parametrize("code, bits", [(16, [0, 0, 0, 0, 1]), (15, [1, 1, 1, 1, 0]), (1, [1, 0, 0, 0, 0])])
def test_code_bits(bench, code, bits):
    assert bench.code_bits(code) == bits


@pytest.mark.parametrize("code", [-1, 32])
def test_code_bits_rejects(bench, code):
    with pytest.raises(ValueError):
        bench.code_bits(code)


# Corner header

def test_header_without_seed_unchanged(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "model_header.spice"))
    assert bench.header() == (CASES / "model_header.spice").read_text()


def test_header_switches_mismatch_on(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "model_header.spice"))
    original = (CASES / "model_header.spice").read_text().splitlines()
    text = bench.header(17).splitlines()

    # only the switch and the seed change
    assert len(text) == len(original)
    changed = {old: new for old, new in zip(original, text) if old != new}
    assert changed == {".param MC_MM_SWITCH=0": ".param MC_MM_SWITCH=1",
                       ".option seed=1": ".option seed=17"}
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("dropped", [".param MC_MM_SWITCH=0", ".option seed=1"])
def test_header_without_switch_or_seed_raises(bench, monkeypatch, tmp_path, dropped):
    lines = (CASES / "model_header.spice").read_text().splitlines()
    assert dropped in lines
    broken = tmp_path / "header.spice"
    broken.write_text("\n".join(line for line in lines if line != dropped) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(broken))
    with pytest.raises(RuntimeError, match="cannot switch mismatch on"):
        bench.header(17)
