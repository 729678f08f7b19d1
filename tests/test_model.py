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
    "positive offsets, corner VIN": {
        "inputs": {"vref": 0.9, "beta": 0.7490, "vos_reference": 0.3e-3,
                   "vos_nominal": 0.35e-3, "vos_corner": 0.5e-3},
        "terms": {
            "ideal": 1.2,                     # 0.9 * 8 / 6
            "ratio": 1.6021361815754339e-3,   # 0.9 / 0.749 - 1.2 = 1.2 / 749
            "offset": 4.0053404539385848e-4,  # 0.3 / 749
            "load": 6.6755674232309746e-5,    # 0.05 / 749
            "line": 2.0026702269692924e-4,    # 0.15 / 749
        },
        "total": 1.2022696929238985,          # 0.9005 / 0.749
    },
    "negative offsets, nominal VIN": {
        "inputs": {"vref": 0.9, "beta": 0.7520, "vos_reference": -0.2e-3,
                   "vos_nominal": -0.25e-3, "vos_corner": -0.25e-3},
        "terms": {
            "ideal": 1.2,
            "ratio": -3.1914893617021277e-3,  # (0.9 - 0.9024) / 0.752
            "offset": -2.6595744680851064e-4,  # -0.2 / 752
            "load": -6.6489361702127660e-5,   # -0.05 / 752
            "line": 0.0,
        },
        "total": 1.1964760638297872,          # 0.89975 / 0.752
    },
}


@pytest.mark.parametrize("case", BUDGETS)
def test_budget_terms_known_answer(case):
    inputs, expected = BUDGETS[case]["inputs"], BUDGETS[case]["terms"]
    terms = model.budget(**inputs)

    # check each term, then the sum
    assert set(terms) == set(expected), f"{case}: terms {sorted(terms)}"
    for name, value in expected.items():
        assert terms[name] == exact(value), f"{case}: {name} = {terms[name]:.10g}, expected {value:.10g}"
    total = model.output_voltage(terms)
    assert total == exact(BUDGETS[case]["total"]), f"{case}: VOUT = {total:.10g}"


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

    # systematic 2.2697 mV above 1.2 V, plus 0.3 mV and 0.5 mV
    terms = model.budget(**BUDGETS["positive offsets, corner VIN"]["inputs"])
    error = model.worst_untrimmed_error(terms, random_terms)
    assert error == exact(3.0696929238985314e-3), f"worst error {error:.10g}"

    # systematic 3.5239 mV below 1.2 V counts by its magnitude
    terms = model.budget(**BUDGETS["negative offsets, nominal VIN"]["inputs"])
    error = model.worst_untrimmed_error(terms, random_terms)
    assert error == exact(4.3239361702127660e-3), f"worst error {error:.10g}"


@pytest.mark.parametrize("samples", [[], [1e-4, math.nan]])
def test_worst_untrimmed_error_rejects_bad_samples(samples):
    terms = model.budget(**BUDGETS["positive offsets, corner VIN"]["inputs"])
    with pytest.raises(ValueError):
        model.worst_untrimmed_error(terms, {"ratio": [1e-4], "offset": samples})


def nan_budget():
    terms = model.budget(**BUDGETS["positive offsets, corner VIN"]["inputs"])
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


def test_read_start_point_keeps_core_nodes(bench):
    text = bench.read_start_point(str(CASES / "model_start_point.txt"))
    assert text.splitlines() == [
        ".nodeset v(adpt)=0.427534962",
        ".nodeset v(en)=1.8",
        ".nodeset v(ibias)=0.632151534",
        ".nodeset v(xcore.pd)=2.776894e-08",
        ".nodeset v(xcore.xen_uv)=7.185169e-08",
        ".nodeset v(xpass.net_3)=1.7",
    ]


@pytest.mark.parametrize("text, problem", [
    ("xcore.pd = 0.1\nxcore.pdb\n", r"start\.txt:2: unreadable line"),
    ("xcore.pd = abc\n", r"start\.txt:1: unreadable value"),
    ("xcore.pd = nan\n", "not finite"),
    ("gate = 1.3\nvsup#branch = 1e-5\n", "no node of the core"),
    ("", "no node of the core"),
])
def test_read_start_point_rejects(bench, tmp_path, text, problem):
    (tmp_path / "start.txt").write_text(text)
    with pytest.raises(ValueError, match=problem):
        bench.read_start_point(str(tmp_path / "start.txt"))


def test_read_start_point_missing(bench, tmp_path):
    with pytest.raises(ValueError, match="simulator output is missing"):
        bench.read_start_point(str(tmp_path / "none.txt"))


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
