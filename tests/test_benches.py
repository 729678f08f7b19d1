# Bench measurement tests

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27
CLOAD = 200e-12

INCLUDE = re.compile(r"^\s*\.include\s+spice/", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=", re.IGNORECASE)
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TROUBLE = re.compile(r"\berror\b|failed|fatal", re.IGNORECASE)


class Run:
    def __init__(self, bench, returncode, stdout, stderr):
        self.bench = bench
        self.returncode = returncode
        self.text = stdout + "\n" + stderr

        # collect every name = value line
        self.values = {}
        for line in stdout.splitlines():
            match = ASSIGNMENT.match(line)
            if match:
                self.values.setdefault(match[1], []).append(match[2].strip())

    def tail(self):
        return "\n".join(self.text.strip().splitlines()[-40:])

    def trouble(self):
        return [line for line in self.text.splitlines() if TROUBLE.search(line)]

    def check_clean(self):
        assert self.returncode == 0, f"{self.bench}: ngspice exit {self.returncode}\n{self.tail()}"
        assert not self.trouble(), f"{self.bench}: ngspice reports trouble\n{self.tail()}"

    def printed(self, name):
        return any(NUMBER.match(raw) for raw in self.values.get(name, []))

    def figure(self, name):
        raw = self.values.get(name)
        assert raw is not None, f"{self.bench}: {name} is not printed\n{self.tail()}"
        assert len(raw) == 1, f"{self.bench}: {name} is printed {len(raw)} times"
        assert NUMBER.match(raw[0]), f"{self.bench}: {name} = {raw[0]!r} is not a number"
        return float(raw[0])

    def check(self, name, expected, tolerance):
        value = self.figure(name)
        assert abs(value - expected) <= tolerance, (
            f"{self.bench}: {name} = {value:.6g}, expected {expected:.6g} within {tolerance:g}")


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so no bench can run")
    return path


def build_deck(bench, stand_ins, vdd, params, temp=27):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    header = [lines[0], f".param vdd={vdd}", f".temp {temp}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    header += [f'.include "{CASES / name}"' for name in stand_ins]
    # ngspice keeps the last definition, so the deck's own default must go
    body = [line for line in lines[1:] if not INCLUDE.match(line)
            and not (PARAM.match(line) and PARAM.match(line)[1] in params)]
    return "\n".join(header + body) + "\n"


def simulate(tmp_path, bench, stand_ins, vdd=1.8, params=None, clean=True, temp=27):
    deck = build_deck(bench, stand_ins, vdd, params or {}, temp)
    (tmp_path / f"{bench}.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice(), "-b", f"{bench}.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    (tmp_path / f"{bench}.log").write_text(done.stdout + done.stderr)
    run = Run(bench, done.returncode, done.stdout, done.stderr)
    if clean:
        run.check_clean()
    return run


def check_stopped(run, names):
    # expect an error and none of the figures
    assert run.returncode != 0 or run.trouble(), f"{run.bench}: no error reported\n{run.tail()}"
    for name in names:
        assert not run.printed(name), f"{run.bench}: {name} printed from a broken stand-in"


def last_outside(times, values, final, band, start, stop):
    # find the last sample outside the band
    inside = (times >= start) & (times < stop)
    outside = np.flatnonzero(inside & (np.abs(values - final) > band))
    return times[outside[-1]] if outside.size else start


# Step bench

STEP_LOAD = [(0, 0), (10e-6, 10e-6), (40e-6, 10e-6), (41e-6, 10e-3),
             (60e-6, 10e-3), (61e-6, 10e-6), (80e-6, 10e-6)]


def first_order_vout(times, source, resistance, tau):
    # solve the first-order lag exactly on each linear load segment
    drop = np.zeros_like(times)
    state = 0.0
    for (t0, i0), (t1, i1) in zip(STEP_LOAD[:-1], STEP_LOAD[1:]):
        slope = (i1 - i0) / (t1 - t0)
        inside = (times >= t0) & (times <= t1)
        span = times[inside] - t0
        offset = state - resistance * (i0 - slope * tau)
        drop[inside] = resistance * (i0 + slope * span - slope * tau) + offset * np.exp(-span / tau)
        span_end = t1 - t0
        state = resistance * (i0 + slope * span_end - slope * tau) + offset * np.exp(-span_end / tau)
    return source - drop


def test_step_first_order_recovery_and_peaks(tmp_path):
    run = simulate(tmp_path, "step", ["step_first_order.spice"])

    # compute the answer for 10 Ohm and 50 nF
    times = np.linspace(0, 80e-6, 1600001)
    vout = first_order_vout(times, 1.2, 10, 10 * 50e-9)

    def at(t):
        return np.interp(t, times, vout)

    rise_window = (times >= 40e-6) & (times < 60e-6)
    fall_window = (times >= 60e-6) & (times <= 80e-6)
    recovery_rise = last_outside(times, vout, at(60e-6), 0.012, 40e-6, 60e-6) - 40e-6
    recovery_fall = last_outside(times, vout, at(80e-6), 0.012, 60e-6, 80.001e-6) - 60e-6
    undershoot = (at(40e-6) - vout[rise_window].min()) * 1e3
    overshoot = (vout[fall_window].max() - at(60e-6)) * 1e3

    # check recovery of 1.640 us and peaks of 99.9 mV
    run.check("recovery_rise_us", recovery_rise * 1e6, 0.005)
    run.check("recovery_fall_us", recovery_fall * 1e6, 0.005)
    run.check("undershoot_mv", undershoot, 0.05)
    run.check("overshoot_mv", overshoot, 0.05)
    run.check("vout_end_rise_v", at(41e-6), 2e-5)
    run.check("vout_end_fall_v", at(61e-6), 2e-5)
    run.check("vout_before_rise_v", at(40e-6), 2e-5)
    run.check("vout_final_fall_v", at(80e-6), 2e-5)

    # PG rests at 0 V, so its lowest level through the step is left out
    run.check("pg_before_step_v", 0, 1e-6)
    assert "so pg_step_min_v is not printed" in run.text
    assert not run.printed("pg_step_min_v")


def test_step_waveform_peaks_and_last_exit(tmp_path):
    run = simulate(tmp_path, "step", ["step_waveform.spice"])

    # The rising window dips to 1.12 V and rebounds to 1.215 V against a final
    # 1.195 V, so VOUT last leaves the 12 mV band at 43.4 us. The falling
    # window peaks at 1.315 V and dips to 1.185 V against a final 1.2 V, so it
    # last leaves the band at 62.1 us.
    run.check("recovery_rise_us", 3.4, 0.005)
    run.check("recovery_fall_us", 2.1, 0.005)
    run.check("undershoot_mv", 80, 0.01)
    run.check("overshoot_mv", 120, 0.01)
    run.check("rebound_rise_mv", 15, 0.01)
    run.check("dip_fall_mv", 10, 0.01)
    levels = {"end_rise": 1.145, "end_fall": 1.2345, "before_rise": 1.2,
              "final_rise": 1.195, "before_fall": 1.195, "final_fall": 1.2}
    for name, value in levels.items():
        run.check(f"vout_{name}_v", value, 1e-5)

    # PG is up by 21 us and dips to 0.93 V after the falling edge
    run.check("pg_before_step_v", 1.2, 1e-5)
    run.check("pg_step_min_v", 0.93, 1e-4)


def test_step_without_regulator_fails(tmp_path):
    run = simulate(tmp_path, "step", ["wires_only.spice"], clean=False)
    check_stopped(run, ["recovery_rise_us", "recovery_fall_us", "undershoot_mv", "overshoot_mv"])


# Loop bench

LOOP_BASE = {
    "vout_target": 1.2, "gain_vsense": 1e4, "pole1_vsense": 100, "pole2_vsense": 1.5e6,
    "rout_vsense": 100, "rin_vsense": 100e3,
    "bump_gain": 0, "bump_freq": 1e6, "bump_q": 1,
    "gain_gate": 1e4, "pole1_gate": 100, "pole2_gate": 5e6,
    "rout_gate": 1e3, "rin_gate": 100e3,
}
LOADS = {"10u": 10e-6, "1m": 1e-3, "10m": 10e-3}


def loop_vout(load, p):
    # compute the DC output at a load
    gain, rout, rin = p["gain_vsense"], p["rout_vsense"], p["rin_vsense"]
    return p["vout_target"] * (1 + gain) / (1 + gain + rout / rin) - rout * load / (1 + gain + rout / rin)


def regulation_loop(f, p):
    # compute the loop gain at the VSENSE break
    # The bench's 200 pF loads the return side together with rout_vsense.
    s = 2j * np.pi * f
    w0 = 2 * np.pi * p["bump_freq"]
    bandpass = (s / (p["bump_q"] * w0)) / (1 + s / (p["bump_q"] * w0) + (s / w0) ** 2)
    poles = (1 + s / (2 * np.pi * p["pole1_vsense"])) * (1 + s / (2 * np.pi * p["pole2_vsense"]))
    rout, rin = p["rout_vsense"], p["rin_vsense"]
    loading = rin / (rin * (1 + s * rout * CLOAD) + rout)
    return p["gain_vsense"] / poles * (1 + p["bump_gain"] * bandpass) * loading


def gate_loop(f, p):
    # compute the loop gain at the GATE break
    s = 2j * np.pi * f
    poles = (1 + s / (2 * np.pi * p["pole1_gate"])) * (1 + s / (2 * np.pi * p["pole2_gate"]))
    return p["gain_gate"] / poles * p["rin_gate"] / (p["rin_gate"] + p["rout_gate"])


def margins(loop):
    # find crossovers and margins on a fine grid
    f = np.logspace(1, 9, 160001)
    gain = loop(f)
    db = 20 * np.log10(np.abs(gain))
    unwrapped = np.degrees(np.unwrap(np.angle(gain)))

    def phase(x):
        raw = np.degrees(np.angle(loop(x)))
        near = np.interp(np.log(x), np.log(f), unwrapped)
        return raw + 360 * np.round((near - raw) / 360)

    def magnitude(x):
        return 20 * np.log10(np.abs(loop(x)))

    falls = np.flatnonzero((db[:-1] > 0) & (db[1:] <= 0))
    first = brentq(magnitude, f[falls[0]], f[falls[0] + 1])
    last = brentq(magnitude, f[falls[-1]], f[falls[-1] + 1])
    pm = 180 + min(phase(first), phase(last))
    beyond = np.flatnonzero((unwrapped[:-1] > -180) & (unwrapped[1:] <= -180) & (f[:-1] >= last))
    if beyond.size:
        f180 = brentq(lambda x: phase(x) + 180, f[beyond[0]], f[beyond[0] + 1])
        gm = -magnitude(f180)
    elif np.any(unwrapped[f > last] <= -180):
        gm = None
    else:
        gm = -db[-1]
    return {"first": first, "last": last, "count": falls.size, "pm": pm, "gm": gm,
            "pm_first": 180 + phase(first), "pm_last": 180 + phase(last)}


def check_margins(run, name, load, expected):
    run.check(f"crossover_{name}_{load}_mhz", expected["last"] / 1e6, expected["last"] / 1e6 * 0.005)
    run.check(f"pm_{name}_{load}_deg", expected["pm"], 0.3)
    run.check(f"gm_{name}_{load}_db", expected["gm"], 0.2)


@pytest.mark.parametrize("order, changes", [
    ("vsense_lower", {"pole2_vsense": 1.5e6, "pole2_gate": 5e6}),
    ("gate_lower", {"pole2_vsense": 5e6, "pole2_gate": 1.2e6}),
], ids=["vsense_lower", "gate_lower"])
def test_loop_takes_lower_break(tmp_path, order, changes):
    params = dict(LOOP_BASE, **changes)
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params)
    vsense = margins(lambda f: regulation_loop(f, params))
    gate = margins(lambda f: gate_loop(f, params))

    # check the order of the two margins
    lower = min(vsense["pm"], gate["pm"])
    assert abs(vsense["pm"] - gate["pm"]) > 10
    assert (vsense["pm"] < gate["pm"]) == (order == "vsense_lower")

    for load in LOADS:
        check_margins(run, "vsense", load, vsense)
        check_margins(run, "gate", load, gate)
        run.check(f"pm_{load}_deg", lower, 0.3)

        # VOUT sits 0.1 mV lower at 10 mA than at 10 uA, which shows that each load was set.
        run.check(f"vout_{load}_v", loop_vout(LOADS[load], params), 1.5e-5)


@pytest.mark.parametrize("order, changes", [
    ("first_lower", {"bump_gain": -0.9, "bump_freq": 200e3, "bump_q": 0.5, "pole2_vsense": 0.6e6}),
    ("last_lower", {"bump_gain": 5, "bump_freq": 3e6, "bump_q": 6, "pole2_vsense": 20e6}),
], ids=["first_lower", "last_lower"])
def test_loop_takes_lower_crossover(tmp_path, order, changes):
    params = dict(LOOP_BASE, **changes)
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params)
    vsense = margins(lambda f: regulation_loop(f, params))

    # check two crossovers with unequal margins
    assert vsense["count"] == 2
    assert abs(vsense["pm_first"] - vsense["pm_last"]) > 10
    assert (vsense["pm_first"] < vsense["pm_last"]) == (order == "first_lower")

    for load in LOADS:
        check_margins(run, "vsense", load, vsense)


def test_loop_gain_margin_at_first_phase_crossover(tmp_path):
    # A notch above the crossover takes the phase through -180 degrees three times
    params = dict(LOOP_BASE, bump_gain=-0.8, bump_freq=2.5e6, bump_q=2, pole2_vsense=1.5e6)
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params)
    vsense = margins(lambda f: regulation_loop(f, params))

    # check three phase crossings above the crossover
    f = np.logspace(np.log10(vsense["last"]), 9, 20001)
    phase = np.degrees(np.unwrap(np.angle(regulation_loop(f, params))))
    assert np.count_nonzero(np.diff(np.sign(phase + 180))) == 3
    assert vsense["gm"] < 15

    for load in LOADS:
        check_margins(run, "vsense", load, vsense)


def test_loop_unstable_prints_negative_margin(tmp_path):
    # Poles at 1 kHz, 0.5 MHz and 0.8 MHz put the phase under -180 degrees before the crossover
    params = dict(LOOP_BASE, pole1_vsense=1e3, pole2_vsense=0.5e6, rout_vsense=1e3)
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params,
                   clean=False)
    vsense = margins(lambda f: regulation_loop(f, params))
    assert vsense["pm"] < -10 and vsense["gm"] is None

    # The bench's search for a -180 degree crossing above the crossover fails, and nothing else.
    assert run.returncode == 0
    assert all("f180" in line for line in run.trouble()), run.tail()
    assert "phase crossover for vsense break at 10u load not measured" in run.text

    # check the negative margin and the missing gain margin
    for load in LOADS:
        run.check(f"pm_vsense_{load}_deg", vsense["pm"], 0.3)
        run.check(f"pm_{load}_deg", vsense["pm"], 0.3)
        assert not run.printed(f"gm_vsense_{load}_db")


def test_loop_regulation_check_follows_code(tmp_path):
    # VOUT at 1.2 V x 1.0325 is regulated at code 31, and 39 mV high at code 16
    params = dict(LOOP_BASE, vout_target=1.2 * code_scale(31), code=31)
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params)
    assert "VOUT is not regulated" not in run.text
    for load in LOADS:
        assert run.printed(f"pm_{load}_deg"), f"pm_{load}_deg not printed at code 31"

    params["code"] = 16
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params)
    assert "VOUT is not regulated" in run.text
    for load in LOADS:
        assert not run.printed(f"pm_{load}_deg"), f"pm_{load}_deg printed at code 16"


def test_loop_unregulated_prints_no_margin(tmp_path):
    params = dict(LOOP_BASE, vout_target=1.1)
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params)
    assert "VOUT is not regulated" in run.text
    for load in LOADS:
        run.check(f"vout_{load}_v", loop_vout(LOADS[load], params), 1.5e-5)
        for name in [f"pm_{load}_deg", f"pm_vsense_{load}_deg", f"pm_gate_{load}_deg"]:
            assert not run.printed(name), f"{name} printed with VOUT unregulated"


def test_loop_without_crossover_prints_no_margin(tmp_path):
    # The regulation loop still has about 20 dB at 1 GHz, so it never crosses 0 dB.
    params = dict(LOOP_BASE, pole1_vsense=1e6, pole2_vsense=1e10, rout_vsense=0.1)
    run = simulate(tmp_path, "loop", ["loop_two_loops.spice", "wires_ideal.spice"], params=params)
    assert 20 * np.log10(abs(regulation_loop(1e9, params))) > 10
    assert "no unity-gain crossover for vsense break" in run.text
    for load in LOADS:
        assert not run.printed(f"pm_{load}_deg"), f"pm_{load}_deg printed without a crossover"
        assert not run.printed(f"pm_vsense_{load}_deg")
        assert run.printed(f"pm_gate_{load}_deg")


# Regulation bench

def regulation_levels(worst):
    # set errors of 1.5, 1.0 and 0.5 %, the worst at the named load
    # The no-load window sits 50 mV high and must not count.
    errors = {"10u": [0.018, -0.012, 0.006], "1m": [0.006, -0.018, 0.012],
              "10m": [-0.012, 0.006, -0.018]}[worst]
    levels = dict(zip(["level_10u", "level_1m", "level_10m"], (1.2 + e for e in errors)))
    levels["level_none"] = 1.25
    return levels


@pytest.mark.parametrize("worst", ["10u", "1m", "10m"])
def test_regulation_worst_load_and_startup(tmp_path, worst):
    levels = regulation_levels(worst)
    run = simulate(tmp_path, "regulation", ["regulation_levels.spice"], params=levels)

    # check each output and the worst error
    for load in ["10u", "1m", "10m"]:
        run.check(f"vout_{load}_v", levels[f"level_{load}"], 1e-5)
    run.check("vout_error_pct", 1.5, 1e-4)

    # The glitch out of the 3% band ends at 14.7 us. The no-load window after 40 us
    # lies outside the band too and must not count.
    run.check("startup_us", 14.7, 0.03)

    # check the headroom set by the stand-in
    headroom = {"vin_gate_10u_v": 0.31, "vin_gate_0_v": 0.29, "vin_gate_1m_v": 0.45,
                "vin_gate_10m_v": 1.1}
    for name, value in headroom.items():
        run.check(name, value, 1e-5)


def test_regulation_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "regulation", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["vout_error_pct", "startup_us"])


# Quiescent current bench

def test_iq_known_current(tmp_path):
    vdd = 1.8
    run = simulate(tmp_path, "iq", ["iq_known_current.spice"], vdd=vdd, params={"ring_amplitude": 0})

    # solve the VIN and IBIAS nodes
    # The bias source, its 100 MOhm, 57.3 uA and 180 kOhm all load VIN behind 1 Ohm.
    matrix = np.array([[1 + 1 / 1e8 + 1 / 180e3, -1 / 1e8],
                       [-1 / 1e8, 1 / 1e8 + 1 / 300e3]])
    vin, bias = np.linalg.solve(matrix, [vdd - 2e-6 - 57.3e-6, 2e-6])
    supply = vdd - vin

    # check about 69.31 uA
    run.check("iq_ua", supply * 1e6, 0.002)
    run.check("vout_idle_v", 1.2, 1e-5)


def test_iq_ringing_output_prints_no_figure(tmp_path):
    run = simulate(tmp_path, "iq", ["iq_known_current.spice"], params={"ring_amplitude": 5e-3})
    assert "so iq_ua is left out" in run.text
    assert not run.printed("iq_ua")


# Supply rejection bench

def psrr_expected(f):
    zero, pole = 10e3, 10e6
    gain = 1e-3 * abs(1 + 1j * f / zero) / abs(1 + 1j * f / pole)
    return -20 * np.log10(gain)


def test_psrr_first_order(tmp_path):
    run = simulate(tmp_path, "psrr", ["psrr_first_order.spice"], params={"vout_level": 1.2})

    # check 59.96 dB at 1 kHz and 20.04 dB at 1 MHz
    run.check("psrr_1k_db", psrr_expected(1e3), 0.01)
    run.check("psrr_1m_db", psrr_expected(1e6), 0.01)
    run.check("vout_1m_v", 1.2 + 1e-3 * 1.8 - 1e-3, 2e-5)


def test_psrr_unregulated_prints_no_figure(tmp_path):
    run = simulate(tmp_path, "psrr", ["psrr_first_order.spice"], params={"vout_level": 1.1})
    assert "rejection not measured" in run.text
    assert not run.printed("psrr_1k_db")
    assert not run.printed("psrr_1m_db")


# Noise bench

def test_noise_resistor(tmp_path):
    run = simulate(tmp_path, "noise", ["noise_resistor.spice"], params={"vout_level": 1.2})

    # add the bench's 10 kOhm reference resistor at a gain of 4/3
    gain = 1.2 / 0.9
    band = 100e3 - 10
    density = 4 * BOLTZMANN * KELVIN * (1e6 + gain ** 2 * 10e3)
    expected = np.sqrt(density * band) * 1e6

    # check about 41.07 uVrms, and 3/4 of it at the reference
    run.check("noise_uvrms", expected, expected * 0.003)
    run.check("noise_vref_referred_uvrms", expected / gain, expected / gain * 0.003)
    run.check("vout_1m_v", 1.2 - 1e-3, 1e-5)


def test_noise_unregulated_prints_no_figure(tmp_path):
    run = simulate(tmp_path, "noise", ["noise_resistor.spice"], params={"vout_level": 1.1})
    assert "no noise printed" in run.text
    assert not run.printed("noise_uvrms")


# Accuracy and amplifier offset benches

# bench, stand-in, figure, ringing message, and the figures of the settled case
SETTLED_LEVELS = [
    # 15 mV low from 1.5 Ohm at 10 mA
    ("accuracy", "accuracy_thevenin.spice", "error_pct", {"vout_10m_v": (1.185, 1e-5), "error_pct": (1.25, 1e-3)}),
    # 3 mV above a REF pin pulled 10 mV down
    ("ea_offset", "ea_offset_known.spice", "ea_offset_mv", {"ea_offset_mv": (3.0, 1e-3), "fb_v": (0.893, 1e-5)}),
]


@pytest.mark.parametrize("bench, case, figure, expected", SETTLED_LEVELS, ids=["accuracy", "ea_offset"])
def test_settled_level(tmp_path, bench, case, figure, expected):
    run = simulate(tmp_path, bench, [case], vdd=1.5, params={"ring_amplitude": 0})
    for name, (value, tolerance) in expected.items():
        run.check(name, value, tolerance)


@pytest.mark.parametrize("bench, case, figure, amplitude", [
    ("accuracy", "accuracy_thevenin.spice", "error_pct", 2e-3),
    ("ea_offset", "ea_offset_known.spice", "ea_offset_mv", 1e-3),
], ids=["accuracy", "ea_offset"])
def test_ringing_level_prints_no_figure(tmp_path, bench, case, figure, amplitude):
    run = simulate(tmp_path, bench, [case], vdd=1.5, params={"ring_amplitude": amplitude})
    assert f"so {figure} is left out" in run.text
    assert not run.printed(figure)


# Release bench

RELEASE_SINK = ([1.0, 1.19, 1.2, 1.23, 1.3, 1.6], [0, 0, 1.5e-6, 0.3e-3, 1.2e-3, 5e-3])
RELEASE_PULLUP = ([1.0, 1.2, 1.23, 1.3, 1.6], [0, 0.2e-6, 25e-6, 60e-6, 100e-6])


def test_release_known_currents(tmp_path):
    run = simulate(tmp_path, "release", ["release_known_currents.spice"])

    # set VSENSE behind 1 Ohm into 240 kOhm
    sense = {level: level * 240e3 / (240e3 + 1) for level in (1.17, 1.2, 1.23, 1.3)}
    sink = {level: np.interp(v, *RELEASE_SINK) for level, v in sense.items()}
    pullup = {level: np.interp(v, *RELEASE_PULLUP) for level, v in sense.items()}

    # check 1.5 uA at rest, 0.3 and 1.2 mA of sink, 25 and 60 uA of pull-up
    run.check("rest_ua", (sink[1.2] - sink[1.17]) * 1e6, 0.002)
    run.check("sink_30mv_ma", (sink[1.23] - sink[1.17]) * 1e3, 1e-4)
    run.check("sink_ma", (sink[1.3] - sink[1.17]) * 1e3, 1e-4)
    run.check("pullup_30mv_ua", pullup[1.23] * 1e6, 0.01)
    run.check("pullup_ua", pullup[1.3] * 1e6, 0.01)


def code_scale(code):
    # nominal output at a code over 1.2 V, R2 six units and a segment 0.01401 of a unit
    segment = 0.01401
    return (6 + 48 * segment) / (6 + (64 - code) * segment)


@pytest.mark.parametrize("code", [0, 31])
def test_release_levels_follow_code(tmp_path, code):
    run = simulate(tmp_path, "release", ["release_known_currents.spice"], params={"code": code})

    # every held level moves with the nominal output, 0.9675 at code 0 and 1.0325 at 31
    scale = code_scale(code)
    assert abs(scale - (0.9675 if code == 0 else 1.0325)) < 2e-4
    sense = {level: level * scale * 240e3 / (240e3 + 1) for level in (1.17, 1.2, 1.23, 1.3)}
    sink = {level: np.interp(v, *RELEASE_SINK) for level, v in sense.items()}
    pullup = {level: np.interp(v, *RELEASE_PULLUP) for level, v in sense.items()}
    run.check("rest_ua", (sink[1.2] - sink[1.17]) * 1e6, 0.002)
    run.check("sink_ma", (sink[1.3] - sink[1.17]) * 1e3, 1e-4)
    run.check("pullup_ua", pullup[1.3] * 1e6, 0.01)


def test_release_without_core_fails(tmp_path):
    run = simulate(tmp_path, "release", ["wires_only.spice"], clean=False)
    check_stopped(run, ["rest_ua", "sink_ma", "pullup_ua"])


# Pass drive bench

def test_pass_drive_known_transconductance(tmp_path):
    vdd = 1.5
    run = simulate(tmp_path, "pass_drive", ["pass_transconductance.spice"], vdd=vdd)

    # solve 8.008 mS in all from the VIN pin, behind 1 Ohm
    total = 8.008e-3 * (vdd - 0.35) / (1 + 8.008e-3)
    pin = vdd - total
    run.check("drive_ma", 8e-3 * (pin - 0.35) * 1e3, 1e-4)
    run.check("vin_pin_v", pin, 1e-5)


def test_pass_drive_without_pass_fails(tmp_path):
    run = simulate(tmp_path, "pass_drive", ["wires_only.spice"], vdd=1.5, clean=False)
    check_stopped(run, ["drive_ma"])


# Start-up bench

RAMPS_US = {"1u": 1, "100u": 100}


@pytest.mark.parametrize("ramp", ["1u", "100u"])
@pytest.mark.parametrize("ref_ramp", [0, 1])
def test_startup_known_waveform(tmp_path, ramp, ref_ramp):
    params = {"ramp": ramp, "ref_ramp": ref_ramp, "vout_final": 1.2}
    run = simulate(tmp_path, "startup", ["startup_waveform.spice"], params=params)
    ramp_us = RAMPS_US[ramp]

    # The kick halfway up the ramp tops the later peak only with the reference held.
    if ref_ramp:
        run.check("startup_peak_v", 1.29, 1e-4)
        run.check("startup_peak_at_us", ramp_us + 2, 0.005)
    else:
        run.check("startup_peak_v", 1.35, 1e-4)
        run.check("startup_peak_at_us", ramp_us / 2, 0.005)

    # The dip to 1.14 V last leaves the band 10.2 us after the ramp. The last
    # sample outside it may come one 20 ns step before that.
    run.check("startup_settle_us", ramp_us + 10.2, 0.03)
    run.check("vout_last_v", 1.2, 1e-5)

    # VOUT passes 1.110 V on the kick, where 1.1 x + 1.6 x^2 (reference ramping)
    # or 2.7 x (reference held) reaches it, x being the time over the ramp.
    # PG holds 50 mV until 6 us after the ramp.
    if ref_ramp:
        passing = brentq(lambda x: 2.7 * x - 1.6 * x * x - 1.11, 0.5, 0.84)
    else:
        passing = 1.11 / 2.7
    run.check("pg_early_v", 0.05, 1e-5)
    run.check("pg_delay_us", ramp_us + 6 - passing * ramp_us, 0.03)


def test_startup_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "startup", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["startup_peak_v", "startup_peak_at_us", "startup_settle_us", "vout_last_v"])


def test_startup_never_settling_prints_no_figure(tmp_path):
    # VOUT peaks at 1.29 V and then rests at 1.1 V, 64 mV under the band
    params = {"ramp": "1u", "ref_ramp": 1, "vout_final": 1.1}
    run = simulate(tmp_path, "startup", ["startup_waveform.spice"], params=params)
    run.check("vout_last_v", 1.1, 1e-5)
    assert not run.printed("startup_settle_us"), "startup_settle_us printed with VOUT never settled"
    assert not run.printed("startup_peak_v"), "startup_peak_v printed with VOUT never settled"


# Headroom bench

# margins of headroom_known_margins.spice in mV at 10 uA, 1 mA and 10 mA
# The least moves from XMA3A to XM5 to XM9 and the three swap order, so taking
# the first, last or largest device, or one list alone, reads high.
HEADROOM_MARGINS = {
    "xm3a": (300, 300, 300), "xm4a": (250, 250, 250), "xma3a": (70, 120, 200),
    "xma4a": (320, 320, 320), "xm5": (180, 90, 160), "xm6": (260, 260, 260),
    "xm7": (240, 240, 240), "xm8": (150, 150, 150), "xm9": (200, 140, 40),
    "xm10": (400, 400, 400),
}
HEADROOM_CASES = ["headroom_known_margins.spice", "wires_ideal.spice"]


def test_headroom_least_margin(tmp_path):
    run = simulate(tmp_path, "headroom", HEADROOM_CASES)

    for index, (load, current) in enumerate(LOADS.items()):
        margin, device = min((margins[index], name) for name, margins in HEADROOM_MARGINS.items())
        run.check(f"margin_{load}_mv", margin, 0.01)
        found = re.search(rf"least margin at {load} load is \S+ mV, in (\w+)", run.text)
        assert found and found[1] == device, f"least margin at {load} not in {device}\n{run.tail()}"

        # The stand-in pass has 10 Ohm from 1.2 V, and the gate sits 0.3, 0.5 and 0.9 V under VIN.
        run.check(f"vout_{load}_v", 1.2 - 10 * current, 1e-6)
        run.check(f"vin_gate_{load}_v", [0.3, 0.5, 0.9][index], 1e-6)


def without_device(tmp_path, device):
    # copy the stand-in with one listed device left out
    lines = (CASES / HEADROOM_CASES[0]).read_text().splitlines()
    case = tmp_path / f"headroom_without_{device}.spice"
    case.write_text("\n".join(line for line in lines if not line.startswith(f"{device} ")) + "\n")
    return case


def test_headroom_missing_device_fails(tmp_path):
    run = simulate(tmp_path, "headroom", [without_device(tmp_path, "XM9"), HEADROOM_CASES[1]], clean=False)
    assert any("m.xea.xm9." in line for line in run.trouble()), f"no error for the missing XM9\n{run.tail()}"


def test_headroom_missing_device_prints_no_margin(tmp_path):
    run = simulate(tmp_path, "headroom", [without_device(tmp_path, "XM9"), HEADROOM_CASES[1]], clean=False)
    check_stopped(run, [f"margin_{load}_mv" for load in LOADS])


# Wake bench

def lag(times, edges, tau_up, tau_down):
    # follow a 0/1 step through a first-order lag, exactly on each segment
    # Each edge is a time and the level from then on, and the lag starts at 0.
    values = np.zeros_like(times)
    state = 0.0
    stops = [time for time, _ in edges[1:]] + [np.inf]
    for (start, level), stop in zip(edges, stops):
        tau = tau_up if level else tau_down
        inside = (times >= start) & (times < stop)
        values[inside] = level + (state - level) * np.exp(-(times[inside] - start) / tau)
        if np.isfinite(stop):
            state = level + (state - level) * np.exp(-(stop - start) / tau)
    return values


def lag_output(times, edges, off, final, bump=1.5):
    # compute VOUT of the stand-ins built on two lags
    slow = lag(times, edges, 2e-6, 10e-6)
    fast = lag(times, edges, 0.5e-6, 10e-6)
    return off * (1 - slow) + final * slow + bump * (fast - slow)


WAKE_PARAMS = {"vout_off": 0.02, "vout_final": 1.2, "bump": 1.5}


def test_wake_known_waveform(tmp_path):
    vdd = 1.8
    run = simulate(tmp_path, "wake", ["wake_known_waveform.spice"], vdd=vdd, params=WAKE_PARAMS)

    # check 2.5 uA and 20 mV with EN low
    # The 60 uA drawn while on shows that the window sits before EN rises.
    run.check("off_current_ua", vdd / 720e3 * 1e6, 0.005)
    run.check("vout_off_v", 0.02, 1e-5)

    # EN rises from 110 us in 10 ns, so it crosses VIN/2 halfway up
    rise = 110e-6 + 5e-9
    times = np.linspace(rise, 140e-6, 600001)
    vout = lag_output(times, [(0, 0), (rise, 1)], 0.02, 1.2)

    # VOUT - 1.2 V is 0.32 exp(-t / 2 us) - 1.5 exp(-t / 0.5 us), so it last
    # leaves 12 mV at 2 us x ln(0.32 / 0.012) = 6.57 us and peaks at 1.290 V.
    # The 1.4 V kick during the supply ramp must not count. The last sample
    # outside the band may come one 10 ns step before the crossing.
    run.check("wake_up_us", (last_outside(times, vout, 1.2, 0.012, rise, 140e-6) - rise) * 1e6, 0.03)
    run.check("wake_peak_v", vout.max(), 2e-4)
    run.check("vout_final_v", 1.2, 1e-5)

    # PG holds 30 mV until 115 us, after VOUT first passes 1.110 V
    passing = times[np.argmax(vout >= 1.11)]
    run.check("pg_early_v", 0.03, 1e-5)
    run.check("pg_delay_us", (115e-6 - passing) * 1e6, 0.03)


def test_wake_never_settling_prints_no_figure(tmp_path):
    params = dict(WAKE_PARAMS, vout_final=1.1)
    run = simulate(tmp_path, "wake", ["wake_known_waveform.spice"], params=params)
    run.check("vout_final_v", 1.1, 1e-5)
    run.check("off_current_ua", 1.8 / 720e3 * 1e6, 0.005)
    assert "outside the 3% band, so no figure is printed" in run.text
    assert not run.printed("wake_up_us"), "wake_up_us printed with VOUT never settled"
    assert not run.printed("wake_peak_v"), "wake_peak_v printed with VOUT never settled"


def test_wake_output_already_settled_prints_zero(tmp_path):
    # VOUT sits at 1.2 V with EN low and high alike, so the wake-up takes no time
    params = dict(WAKE_PARAMS, vout_off=1.2, bump=0)
    run = simulate(tmp_path, "wake", ["wake_known_waveform.spice"], params=params)
    run.check("vout_off_v", 1.2, 1e-5)
    run.check("wake_peak_v", 1.2, 1e-5)
    run.check("wake_up_us", 0, 0.03)


# Glitch bench

GLITCH_LOW_US = {"1u": 1, "10u": 10, "30u": 30}


@pytest.mark.parametrize("low_time", ["1u", "10u", "30u"])
def test_glitch_known_waveform(tmp_path, low_time):
    params = {"low_time": low_time, "vout_final": 1.2}
    run = simulate(tmp_path, "glitch", ["glitch_known_waveform.spice"], params=params)

    # EN crosses VIN/2 halfway along each 10 ns edge
    fall = 40e-6 + 5e-9
    back = fall + GLITCH_LOW_US[low_time] * 1e-6
    stop = 70e-6 + GLITCH_LOW_US[low_time] * 1e-6
    times = np.linspace(fall, stop, 800001)
    vout = lag_output(times, [(0, 1), (fall, 0), (back, 1)], 0, 1.2)

    # VOUT decays with 10 us while EN is low
    # Only EN low for 30 us reaches 60 us, where VOUT is 1.2 V x exp(-2) = 162.4 mV.
    if low_time == "30u":
        run.check("off_vout_mv", np.interp(60e-6, times, vout) * 1e3, 0.3)
    else:
        assert not run.printed("off_vout_mv"), f"off_vout_mv printed with EN low for {low_time}"

    # check the overshoot after EN returns
    # The peaks are 1.208, 1.252 and 1.279 V. The start-up peak of 1.283 V comes
    # before EN falls and must not count.
    settle = last_outside(times, vout, 1.2, 0.012, back, stop) - back
    run.check("glitch_settle_us", settle * 1e6, 0.03)
    run.check("glitch_peak_v", vout.max(), 2e-4)
    run.check("vout_final_v", 1.2, 1e-5)


def test_glitch_never_settling_prints_no_figure(tmp_path):
    params = {"low_time": "30u", "vout_final": 1.1}
    run = simulate(tmp_path, "glitch", ["glitch_known_waveform.spice"], params=params)
    run.check("vout_final_v", 1.1, 1e-5)
    run.check("off_vout_mv", 1.1 * np.exp(-(60e-6 - 40.005e-6) / 10e-6) * 1e3, 0.3)
    assert "outside the 3% band, so no figure is printed" in run.text
    assert not run.printed("glitch_settle_us"), "glitch_settle_us printed with VOUT never settled"
    assert not run.printed("glitch_peak_v"), "glitch_peak_v printed with VOUT never settled"


# Under-voltage lockout bench

def test_uvlo_known_thresholds(tmp_path):
    params = {"uvlo_rise": 1.4, "uvlo_fall": 1.3}
    run = simulate(tmp_path, "uvlo", ["uvlo_known_thresholds.spice"], params=params)

    # VIN moves 4 mV a microsecond, 0.2 mV in one 50 ns step
    run.check("uvlo_rising_v", 1.4, 1e-3)
    run.check("uvlo_falling_v", 1.3, 1e-3)


def test_uvlo_never_releasing_prints_no_figure(tmp_path):
    # PD waits for 1.9 V, above the 1.8 V supply, so it never releases
    params = {"uvlo_rise": 1.9, "uvlo_fall": 1.3}
    run = simulate(tmp_path, "uvlo", ["uvlo_known_thresholds.spice"], params=params, clean=False)
    check_stopped(run, ["uvlo_rising_v", "uvlo_falling_v"])


# Enable window bench

# hold_v and uvlo_rise of each case, with uvlo_fall at 1.3 V
EN_WINDOW_CASES = {
    "held_1v25": (1.25, 1.4),
    "held_1v35": (1.35, 1.4),
    "released_1v45": (1.45, 1.4),
    "never_released": (1.35, 1.9),
}


@pytest.mark.parametrize("case", list(EN_WINDOW_CASES))
def test_en_window_known_levels(tmp_path, case):
    vdd = 1.8
    hold, rise = EN_WINDOW_CASES[case]
    params = {"hold_v": hold, "uvlo_rise": rise, "uvlo_fall": 1.3, "vout_final": 1.2}
    run = simulate(tmp_path, "en_window", ["en_window_known_levels.spice"], vdd=vdd, params=params)

    # find where PD releases
    # EN crosses VIN/2 halfway up its 10 ns edge at 30 us. A lockout under
    # hold_v has released by then, one above it releases on the ramp from 80 us,
    # and one above the supply never does.
    edges = [(0, 0)]
    if hold > rise:
        edges.append((30e-6 + 5e-9, 1))
    elif rise < vdd:
        edges.append((80e-6 + (rise - hold) / (vdd - hold) * 10e-6, 1))
    times = np.linspace(0, 140e-6, 1400001)
    vout = lag_output(times, edges, -0.015, 1.2)

    # VOUT is -15 mV while PD is high, and overshoots to 1.277 V once it releases.
    # The 100 mV kick before EN rises must not count. The 50 ns steps of the
    # deck on the 0.5 us lag leave about 0.06 mV of error in the overshoot.
    window = (times >= 30e-6) & (times <= 80e-6)
    run.check("window_vout_mv", np.abs(vout[window]).max() * 1e3, 0.3)
    run.check("window_pd_ratio", 0 if hold > rise else 1, 1e-4)
    run.check("window_final_v", vout[times >= 130e-6].mean(), 1e-4)


def test_en_window_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "en_window", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["window_vout_mv", "window_pd_ratio", "window_final_v"])


# Brown-out bench

def test_brownout_known_waveform(tmp_path):
    vdd = 1.8
    params = {"dip_v": 0.8, "vout_final": 1.2, "bump": 1.5}
    run = simulate(tmp_path, "brownout", ["brownout_known_waveform.spice"], vdd=vdd, params=params)

    # VIN crosses 1 V at 40.8 us on the way down and at 51.2 us on the way up
    down = 40e-6 + (vdd - 1) / (vdd - 0.8) * 1e-6
    up = 51e-6 + (1 - 0.8) / (vdd - 0.8) * 1e-6
    times = np.linspace(40e-6, 90e-6, 1000001)
    vout = lag_output(times, [(0, 1), (down, 0), (up, 1)], 0, 1.2)

    # VOUT sags to 0.42 V and overshoots to 1.254 V, last leaving 12 mV at 56.8 us.
    # The start-up peak of 1.283 V comes before the dip and must not count.
    settle = last_outside(times, vout, 1.2, 0.012, 52e-6, 90e-6) - 52e-6
    run.check("brownout_peak_v", vout.max(), 2e-4)
    run.check("return_settle_us", settle * 1e6, 0.03)
    run.check("vout_final_v", 1.2, 1e-5)


def test_brownout_never_settling_prints_no_peak(tmp_path):
    params = {"dip_v": 0.8, "vout_final": 1.1, "bump": 1.5}
    run = simulate(tmp_path, "brownout", ["brownout_known_waveform.spice"], params=params)
    run.check("vout_final_v", 1.1, 1e-5)
    assert "outside the 3% band, so no figure is printed" in run.text
    assert not run.printed("brownout_peak_v"), "brownout_peak_v printed with VOUT never settled"


def test_brownout_riding_through_prints_zero_settle(tmp_path):
    # VIN dips only to 1.2 V, above the stand-in's 1 V, so VOUT stays at 1.2 V
    params = {"dip_v": 1.2, "vout_final": 1.2, "bump": 1.5}
    run = simulate(tmp_path, "brownout", ["brownout_known_waveform.spice"], params=params)
    run.check("brownout_peak_v", 1.2, 1e-5)
    run.check("vout_final_v", 1.2, 1e-5)
    run.check("return_settle_us", 0, 0.03)


# Bias loss bench

# bias_level and wobble of each case, and the magnitude printed in mV
# The wobble takes VOUT to 25 to -35 mV, and to -30 to -40 mV, so the figure
# must come from the minimum in the last two.
BIAS_LOSS_CASES = {
    "level_above": (0.025, 0, 25),
    "dip_below": (0.025, -0.06, 35),
    "level_below": (-0.04, 0.01, 40),
}


def bias_loss_expected(vdd, level):
    # IBIAS reaches 0.3 V with 0.985 uA from the source, the 100 MOhm leak from VIN giving the rest
    threshold = 0.3 / 300e3 - (vdd - 0.3) / 100e6
    back = 60e-6 + threshold / 2e-6 * 1e-6
    times = np.linspace(60e-6, 100e-6, 800001)
    return times, lag_output(times, [(0, 0), (back, 1)], level, 1.2)


@pytest.mark.parametrize("case", list(BIAS_LOSS_CASES))
def test_bias_loss_known_waveform(tmp_path, case):
    vdd = 1.8
    level, wobble, magnitude = BIAS_LOSS_CASES[case]
    params = {"bias_level": level, "wobble": wobble, "vout_final": 1.2}
    run = simulate(tmp_path, "bias_loss", ["bias_loss_known_waveform.spice"], vdd=vdd, params=params)

    # The 200 mV kick before 20 us must not count
    run.check("bias_loss_vout_mv", magnitude, 0.01)

    # check the overshoot once bias returns at 60.49 us, 1.268 to 1.292 V
    times, vout = bias_loss_expected(vdd, level)
    run.check("bias_return_peak_v", vout.max(), 2e-4)
    run.check("vout_final_v", 1.2, 1e-5)


def test_bias_loss_steady_negative_level_prints_magnitude(tmp_path):
    params = {"bias_level": -0.04, "wobble": 0, "vout_final": 1.2}
    run = simulate(tmp_path, "bias_loss", ["bias_loss_known_waveform.spice"], params=params)
    run.check("vout_final_v", 1.2, 1e-5)
    run.check("bias_loss_vout_mv", 40, 0.01)


def test_bias_loss_never_settling_prints_no_peak(tmp_path):
    params = {"bias_level": 0.025, "wobble": 0, "vout_final": 1.1}
    run = simulate(tmp_path, "bias_loss", ["bias_loss_known_waveform.spice"], params=params)
    run.check("vout_final_v", 1.1, 1e-5)
    run.check("bias_loss_vout_mv", 25, 0.01)
    assert "outside the 3% band, so no figure is printed" in run.text
    assert not run.printed("bias_return_peak_v"), "bias_return_peak_v printed with VOUT never settled"


# Enable block bench

ENABLE_CASES = ["enable_known_thresholds.spice", "enable_bias_diode.spice"]
ENABLE_FIGURES = [
    "uvlo_rising_v", "uvlo_falling_v", "uvlo_hyst_mv", "en_rise_frac", "en_fall_frac",
    "en_on_delay_ns", "en_off_delay_ns", "en_delay_ns", "off_current_ua", "on_current_ua",
    "pd_enabled_v", "nobias_pd_v", "bias_pd_v", "lostbias_pd_v", "bias_release_us",
    "bias_assert_us", "brownout_assert_v", "brownout_release_v", "brownout_pd_margin_v",
    "brownout12_assert_v", "brownout12_release_v", "pd_rail_error_mv",
    "powerup_pd_margin_v", "powerup_release_v", "powerup1_pd_margin_v", "powerup1_release_us",
]


def check_every(run, name, expected, tolerance):
    # check each value printed under the name
    # The deck's measures of the two lockout thresholds carry the figures' own
    # names, so ngspice prints each twice, once from meas and once from echo.
    raw = run.values.get(name, [])
    assert raw and all(NUMBER.match(value) for value in raw), f"{run.bench}: {name} = {raw}"
    for value in map(float, raw):
        assert abs(value - expected) <= tolerance, (
            f"{run.bench}: {name} = {value:.6g}, expected {expected:.6g} within {tolerance:g}")


def test_enable_known_thresholds(tmp_path):
    vdd = 1.8
    run = simulate(tmp_path, "enable", ENABLE_CASES, vdd=vdd)
    en_on, en_off = 100e-9 * np.log(2), 200e-9 * np.log(2)
    bias_on, bias_off = 1e-6 * np.log(2), 4e-6 * np.log(2)

    # A: lockout at 1.40 V rising and 1.30 V falling
    # VIN moves 4 mV a microsecond, so a 2 ns step moves it 8 uV.
    check_every(run, "uvlo_rising_v", 1.4, 1e-3)
    check_every(run, "uvlo_falling_v", 1.3, 1e-3)
    run.check("uvlo_hyst_mv", 100, 1)

    # B: EN at 0.6 and 0.4 VIN, read once the EN lag has passed
    # EN moves one VIN in 20 us on the triangle, and crosses 0.6 and 0.4 VIN
    # 1 ns after VIN/2 on the 10 ns edges.
    run.check("en_rise_frac", 0.6 + en_on / 20e-6, 5e-4)
    run.check("en_fall_frac", 0.4 - en_off / 20e-6, 5e-4)
    run.check("en_on_delay_ns", 1 + en_on * 1e9, 3)
    run.check("en_off_delay_ns", 1 + en_off * 1e9, 3)
    run.check("en_delay_ns", 1 + en_off * 1e9, 3)

    # C: 0.5 uA with EN low and 20.5 uA with EN high, IBIAS outside
    # PDB sits 7 mV under VIN, which sits 22.5 uV under the supply, and that is
    # the largest rail error.
    run.check("off_current_ua", vdd / 3.6e6 * 1e6, 0.005)
    run.check("on_current_ua", (20e-6 + vdd / 3.6e6) * 1e6, 0.005)
    run.check("pd_enabled_v", 3e-3, 1e-5)
    drop = 20e-6 + vdd / 3.6e6 + 2e-6
    run.check("pd_rail_error_mv", (7e-3 + drop) * 1e3, 0.002)

    # D: PD high without bias, and the bias lags
    # IBIAS reaches 0.3 V with 0.985 uA from the source, the 100 MOhm leak giving
    # the rest, on 100 ns edges of 2 uA.
    threshold = 0.3 / 300e3 - (vdd - 0.3) / 100e6
    run.check("nobias_pd_v", vdd, 1e-4)
    run.check("bias_pd_v", 3e-3, 1e-5)
    run.check("lostbias_pd_v", vdd, 1e-4)
    run.check("bias_release_us", (threshold / 2e-6 * 100e-9 + bias_on) * 1e6, 0.01)
    run.check("bias_assert_us", ((2e-6 - threshold) / 2e-6 * 100e-9 + bias_off) * 1e6, 0.01)

    # E: lockout on both dips, and PD at VIN through the 0.8 V dip
    # VIN moves 1 V a microsecond on the edges, 2 mV in one 2 ns step.
    run.check("brownout_assert_v", 1.3, 3e-3)
    run.check("brownout_release_v", 1.4, 3e-3)
    run.check("brownout_pd_margin_v", 0.8 / 2, 1e-4)
    run.check("brownout12_assert_v", 1.3, 3e-3)
    run.check("brownout12_release_v", 1.4, 3e-3)

    # F: the 10 us ramp releases at the lockout
    run.check("powerup_pd_margin_v", 0.9 / 2, 5e-4)
    run.check("powerup_release_v", 1.4, 1e-3)

    # G: the 1 us ramp passes 1.40 V at 0.78 us, before the bias lag ends at 1.19 us
    # VIN moves 3.6 mV in one 2 ns step on this ramp.
    ramp = (0.3 / 300e3 + 0.3 / 100e6) / (2e-6 + vdd / 100e6) * 1e-6
    run.check("powerup1_pd_margin_v", 0.9 / 2, 2e-3)
    run.check("powerup1_release_us", (ramp + bias_on) * 1e6, 0.01)


def test_enable_wrong_ports_fails(tmp_path):
    # The diode stand-in is there, so the block's missing port is the only fault
    run = simulate(tmp_path, "enable", ["enable_wrong_ports.spice", ENABLE_CASES[1]], clean=False)
    assert 'Too many parameters for subcircuit type "nagel_enable"' in run.text, run.tail()
    check_stopped(run, ENABLE_FIGURES)


# Trim benches

TRIM_BASE = {
    "step_pct": 0.2, "bend_pct": 0, "offset_v": 0, "line_v": 0, "temp_v": 0,
    "load_10u_v": 0, "load_1m_v": 0, "load_10m_v": 0,
    "swap_code": 100, "fail_code": 100, "fail_temp": -100,
}
TRIM_LOADS = {"10u": 10e-6, "1m": 1e-3, "10m": 10e-3}
TRIM_CASE = ["trim_table.spice"]


def trim_vout(code, p, vdd=1.8, temp=27, load=1e-3):
    # compute the stand-in's VOUT at a code
    slot = code
    if code == p["swap_code"]:
        slot = code + 1
    elif code == p["swap_code"] + 1:
        slot = code - 1
    level = 1.2 * (1 + p["step_pct"] / 100 * (slot - 16) + p["bend_pct"] / 100 * ((slot - 16) / 16) ** 2)
    loads = [p["load_10u_v"], p["load_1m_v"], p["load_10m_v"]]
    return (level + p["offset_v"] + p["line_v"] * (vdd - 1.8) + p["temp_v"] * (temp - 27)
            + np.interp(load, list(TRIM_LOADS.values()), loads))


def check_trim_steps(run, params):
    # check each VOUT, the steps and the range against code 16
    vouts = np.array([trim_vout(code, params) for code in range(32)])
    middle = vouts[16]
    steps = np.diff(vouts) / middle * 100
    for code, vout in enumerate(vouts):
        run.check(f"trim_vout_{code}_v", vout, 1e-5)
    run.check("trim_step_min_pct", steps.min(), 1e-4)
    run.check("trim_step_max_pct", steps.max(), 1e-4)
    run.check("trim_down_pct", (middle - vouts[0]) / middle * 100, 1e-4)
    run.check("trim_up_pct", (vouts[31] - middle) / middle * 100, 1e-4)
    return steps


@pytest.mark.parametrize("bend", [0.4, -0.4], ids=["growing", "shrinking"])
def test_trim_steps_known_table(tmp_path, bend):
    # VOUT at code 16 sits 30 mV high, so a step taken against 1.2 V reads 2.5 % off
    params = dict(TRIM_BASE, bend_pct=bend, offset_v=0.03)
    run = simulate(tmp_path, "trim_steps", TRIM_CASE, params=params)
    steps = check_trim_steps(run, params)

    # The bend moves the smallest step to the other end of the range
    # The steps run from 0.148 % to 0.239 % of 1.23 V, one way or the other.
    assert (np.argmin(steps), np.argmax(steps)) == ((0, 30) if bend > 0 else (30, 0))


def test_trim_steps_swapped_pair_goes_negative(tmp_path):
    # codes 9 and 10 swap, so the step from 9 to 10 is -0.2 % and the two beside it 0.4 %
    params = dict(TRIM_BASE, swap_code=9)
    run = simulate(tmp_path, "trim_steps", TRIM_CASE, params=params)
    check_trim_steps(run, params)
    run.check("trim_step_min_pct", -0.2, 1e-4)
    run.check("trim_step_max_pct", 0.4, 1e-4)


def test_trim_steps_failed_operating_point_fails(tmp_path):
    params = dict(TRIM_BASE, fail_code=5)
    run = simulate(tmp_path, "trim_steps", TRIM_CASE, params=params, clean=False)
    names = [f"trim_vout_{code}_v" for code in range(32)]
    assert "trim_steps: FAILED operating point" in run.text, run.tail()
    check_stopped(run, names + ["trim_step_min_pct", "trim_step_max_pct", "trim_down_pct", "trim_up_pct"])


def trimmed_expected(params, vdd, temp):
    # pick the code nearest 1.2 V at 27 C, 1.8 V and 1 mA, then hold it at the corner
    trimmed = [trim_vout(code, params) for code in range(32)]
    code = int(np.argmin(np.abs(np.array(trimmed) - 1.2)))
    errors = {load: (trim_vout(code, params, vdd, temp, current) - 1.2) / 1.2 * 100
              for load, current in TRIM_LOADS.items()}
    return code, trimmed[code], errors


# offset in steps of 2.4 mV, the other terms, corner supply and temperature,
# the code found and the load of the worst error
TRIMMED_CASES = {
    # 16.7 steps low, so 17 is nearer than 16, worst at 10 mA below 1.2 V
    "upper_neighbour": ({"offset_v": -0.7 * 2.4e-3, "load_10u_v": 0.5e-3, "load_10m_v": -3e-3},
                        1.8, 27, 17, "10m"),
    # 16.3 steps low, so 16 is nearer, worst at 10 uA above 1.2 V
    "lower_neighbour": ({"offset_v": -0.3 * 2.4e-3, "load_10u_v": 3e-3, "load_10m_v": -0.5e-3},
                        1.8, 27, 16, "10u"),
    # At -40 C and 1.5 V the output falls 1.34 and 1.2 mV, worst at 1 mA
    "cold_low_supply": ({"offset_v": -0.4 * 2.4e-3, "temp_v": 20e-6, "line_v": 4e-3,
                         "load_1m_v": -1e-3, "load_10m_v": 0.5e-3}, 1.5, -40, 17, "1m"),
    # every code above 1.2 V, so code 0 is measured after the bisection
    "bottom": ({"offset_v": 0.05}, 1.8, 27, 0, "10u"),
    # every code below 1.2 V
    "top": ({"offset_v": -0.05}, 1.8, 27, 31, "10u"),
}


@pytest.mark.parametrize("case", list(TRIMMED_CASES))
def test_trimmed_error_known_table(tmp_path, case):
    changes, vdd, temp, code, worst_load = TRIMMED_CASES[case]
    params = dict(TRIM_BASE, **changes)
    run = simulate(tmp_path, "trimmed_error", TRIM_CASE, vdd=vdd, temp=temp, params=params)
    expected_code, vout_trim, errors = trimmed_expected(params, vdd, temp)
    assert expected_code == code

    # check the code, VOUT at the trim point and each error
    run.check("trim_code", code, 0)
    run.check("trim_vout_27c_v", vout_trim, 1e-5)
    for load, error in errors.items():
        run.check(f"trimmed_{load}_pct", error, 1e-4)
        run.check(f"trimmed_vout_{load}_v", 1.2 * (1 + error / 100), 1e-5)
    worst = max(abs(error) for error in errors.values())
    assert abs(abs(errors[worst_load]) - worst) < 1e-12
    run.check("trimmed_error_pct", worst, 1e-4)


def test_trimmed_error_holds_code_found_at_27c(tmp_path):
    # A code found at the corner would be 18, one step off, and a run left at
    # 27 C or 1.8 V would read 1.34 or 1.2 mV off.
    changes, vdd, temp, code, _ = TRIMMED_CASES["cold_low_supply"]
    params = dict(TRIM_BASE, **changes)
    corner = [trim_vout(k, params, vdd, temp) for k in range(32)]
    assert int(np.argmin(np.abs(np.array(corner) - 1.2))) == code + 1
    _, _, errors = trimmed_expected(params, vdd, temp)
    _, _, warm = trimmed_expected(params, vdd, 27)
    _, _, full = trimmed_expected(params, 1.8, temp)
    assert min(abs(errors["1m"] - warm["1m"]), abs(errors["1m"] - full["1m"])) > 0.09

    run = simulate(tmp_path, "trimmed_error", TRIM_CASE, vdd=vdd, temp=temp, params=params)
    run.check("trim_code", code, 0)
    run.check("trimmed_1m_pct", errors["1m"], 1e-4)


@pytest.mark.parametrize("failure", [{"fail_code": 16}, {"fail_temp": -30}], ids=["at_trim", "at_corner"])
def test_trimmed_error_failed_operating_point_fails(tmp_path, failure):
    # The first trial is code 16 at 27 C. Under -30 C only the corner's op fails,
    # after the trim has been found.
    params = dict(TRIM_BASE, **failure)
    run = simulate(tmp_path, "trimmed_error", TRIM_CASE, vdd=1.5, temp=-40, params=params, clean=False)
    assert "trimmed_error: FAILED operating point" in run.text, run.tail()
    check_stopped(run, ["trim_code", "trimmed_10u_pct", "trimmed_1m_pct", "trimmed_10m_pct",
                        "trimmed_error_pct"])


# Short bench

SHORT_PARAMS = {"current_limit": 25e-3, "rest_current": 1.5e-3, "fold": 0, "drop": 0,
                "bump": 0.2, "ring": 0}
SHORT_CASE = ["short_known_limit.spice"]
SHORT_FIGURES = ["overload_80_ripple_mv", "overload_40_ripple_mv", "overload_return_us",
                 "overload_return_peak_v", "short_current_ma", "short_return_us", "short_return_peak_v"]

# SHORT of the stand-in rises and falls as VOUT crosses 0.3 V, a few ns after
# the 1 Ohm switch starts to move, as the 200 pF follows the clamp.
SHORT_START_US = 235.003
SHORT_END_US = 285.011


def short_vout(conductance, limit):
    # solve the stand-in's output on a load conductance and the bench's 10 uA
    # Above the limit its 1 MOhm acts in series with the 1.2 V source.
    if 1.2 * conductance + 10e-6 <= limit:
        return 1.2
    return (1.2 + 1e6 * (limit - 10e-6)) / (1 + 1e6 * conductance)


def short_return(bump):
    # find the return peak and the time VOUT last leaves 12 mV of its final value
    # FAST and SLOW reach 1 - exp(-5) in the 50 us short, then fall with 0.5 us
    # and 2 us, so VOUT - 1.2 V is bump x that x (exp(-t / 2 us) - exp(-t / 0.5 us)).
    size = bump * (1 - np.exp(-(SHORT_END_US - SHORT_START_US) / 10))

    def excess(t):
        return size * (np.exp(-t / 2) - np.exp(-t / 0.5))

    final = excess(310 - 0.5 - SHORT_END_US)
    peak = 1.2 + excess(np.log(4) / 1.5)
    settle = brentq(lambda t: excess(t) - final - 0.012, np.log(4) / 1.5, 20)
    return 1.2 + final, peak, SHORT_END_US - 285 + settle


@pytest.mark.parametrize("ring", [0, 0.01], ids=["steady", "ringing"])
def test_short_known_limit(tmp_path, ring):
    params = dict(SHORT_PARAMS, ring=ring)
    limit = params["current_limit"]
    print(f"short: running the clamp stand-in with a ring of {ring * 100:g} %")
    run = simulate(tmp_path, "short", SHORT_CASE, params=params)

    # VOUT holds 1.2 V on 80 Ohm and the clamp gives 1.0 V on 40 Ohm and 0.45 V on 18 Ohm
    run.check("vout_before_v", 1.2, 1e-5)
    run.check("overload_80_vout_v", 1.2, 1e-5)
    run.check("overload_40_vout_v", short_vout(1 / 40, limit), 1e-5)
    run.check("overload_18_vout_v", short_vout(1 / 18, limit), 1e-5)

    # after each overload the clamp refills the 200 pF at 25 mA, 0.75 V in 6 ns,
    # with no lag, so both returns are a step or two and the peak is the source's
    run.check("overload_return_us", 0.006, 0.06)
    run.check("overload_return_peak_v", 1.2, 1e-4)

    # check the ripple over the last 10 us of each load
    # The ring is ring x 1.2 V on the source at 80 Ohm and 2 x ring x the limit
    # at 40 Ohm, so 24 and 40 mV peak to peak. In the first 20 us of each load it
    # is up to four times that, and elsewhere nothing.
    run.check("overload_80_ripple_mv", 2 * ring * 1.2 * 1e3, 0.01)
    ripple_40 = 2 * 2 * ring * (1.2 + 1e6 * limit) / (1 + 1e6 / 40)
    run.check("overload_40_ripple_mv", ripple_40 * 1e3, 0.01)

    # check 25 mA into the short and 1.5 mA of rest current from VIN
    vout = short_vout(1, limit)
    run.check("short_vout_v", vout, 1e-6)
    run.check("short_drift_ma", 0, 1e-3)
    run.check("short_current_ma", (vout + 10e-6 + params["rest_current"]) * 1e3, 1e-3)

    # check the return, a 94 mV overshoot that last leaves 12 mV 5.62 us after 285 us
    # The last sample outside the band may come one 50 ns step before the crossing.
    final, peak, settle = short_return(params["bump"])
    run.check("vout_final_v", final, 1e-5)
    run.check("short_return_peak_v", peak, 2e-4)
    run.check("short_return_us", settle - 0.025, 0.03)


def test_short_unsettled_current_prints_no_figure(tmp_path):
    # The limit folds back by 30 mA x (1 - exp(-t / 100 us)) through the short,
    # so the supply current falls 0.957 mA from 275-280 us to 280-285 us.
    params = dict(SHORT_PARAMS, fold=0.03)
    print("short: running the clamp stand-in with a limit that folds back")
    run = simulate(tmp_path, "short", SHORT_CASE, params=params)
    t = SHORT_START_US

    def heat(a, b):
        return 1 - 100 / (b - a) * (np.exp(-(a - t) / 100) - np.exp(-(b - t) / 100))

    # The bench's averages end on the samples next to each window's edges, a
    # few uA off on this slope of 0.2 mA a microsecond.
    run.check("short_drift_ma", 30 * (heat(280, 285) - heat(275, 280)), 0.01)
    assert "not settled and no figure is printed" in run.text, run.tail()
    assert not run.printed("short_current_ma"), "short_current_ma printed with the supply current moving"

    # the return does not depend on the fold
    final, peak, settle = short_return(params["bump"])
    run.check("short_return_peak_v", peak, 2e-4)


def test_short_output_not_returning_prints_no_return(tmp_path):
    # The stand-in latches the short and comes back 15 mV low, 3 mV outside the band
    params = dict(SHORT_PARAMS, drop=0.015)
    print("short: running the clamp stand-in that comes back 15 mV low")
    run = simulate(tmp_path, "short", SHORT_CASE, params=params)
    run.check("vout_before_v", 1.2, 1e-5)
    run.check("vout_final_v", 1.185, 1e-5)
    run.check("short_current_ma", (short_vout(1, 25e-3) + 10e-6 + 1.5e-3) * 1e3, 1e-3)
    assert "so no return figure is printed" in run.text, run.tail()
    assert not run.printed("short_return_us"), "short_return_us printed with VOUT not back"
    assert not run.printed("short_return_peak_v"), "short_return_peak_v printed with VOUT not back"


def test_short_wrong_ports_fails(tmp_path):
    print("short: running a stand-in without IBIAS")
    run = simulate(tmp_path, "short", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, SHORT_FIGURES)


# Current limit bench

LIMIT_PARAMS = {"vout_target": 1.2, "source_ohm": 0.24, "current_limit": 22e-3, "limit_ohm": 100}
LIMIT_CASE = ["limit_known_limit.spice"]


def test_limit_known_onset(tmp_path):
    p = LIMIT_PARAMS
    print("limit: running the stand-in with a 22 mA limit")
    run = simulate(tmp_path, "limit", LIMIT_CASE, params=p)
    resistance, source = p["source_ohm"], p["vout_target"]

    # check 0.2 % from 0.24 Ohm at 120 Ohm
    quiet = 10e-6 * resistance
    regulated = (source - quiet) / (1 + resistance / 120)
    run.check("vout_10u_v", source - quiet, 1e-5)
    run.check("vout_10m_v", regulated, 1e-5)
    run.check("limit_quiet_pct", (source - quiet - regulated) / (source - quiet) * 100, 5e-4)

    # check the onset, 22.067 mA at 1 % under the 10 uA level
    # Past 22 mA the current grows by 1 mA for each 100 mV that VOUT falls, so
    # a 2 % or a 10 % level would read 22.19 or 23.14 mA. The source drops only
    # 5.3 mV at the limit, under the 12 mV of the level.
    level = 0.99 * (source - quiet)
    onset = (source - level + p["limit_ohm"] * p["current_limit"]) / (resistance + p["limit_ohm"])
    assert source - resistance * p["current_limit"] > level
    run.check("limit_onset_ma", onset * 1e3, 2e-3)


def test_limit_never_limiting_prints_no_onset(tmp_path):
    # With a 100 mA limit VOUT falls only 0.8 % at 40 mA, so it never crosses the level
    params = dict(LIMIT_PARAMS, current_limit=0.1)
    print("limit: running the stand-in with a 100 mA limit")
    run = simulate(tmp_path, "limit", LIMIT_CASE, params=params, clean=False)

    # The bench finds no crossing, says so and prints no onset
    assert run.returncode == 0, run.tail()
    assert "no onset figure is printed" in run.text, run.tail()
    assert "limit_onset_ma" not in run.values, run.values.get("limit_onset_ma")
    run.check("limit_quiet_pct", 0.24 / 120 / (1 + 0.24 / 120) * 100, 5e-4)


def test_limit_quiet_check_follows_code(tmp_path):
    # VOUT at 1.2 V x 1.0325 is within 3 % at code 31, and 39 mV high at code 16
    params = dict(LIMIT_PARAMS, vout_target=1.2 * code_scale(31), code=31)
    print("limit: running the stand-in at code 31")
    run = simulate(tmp_path, "limit", LIMIT_CASE, params=params)
    assert run.printed("limit_quiet_pct"), f"limit_quiet_pct not printed at code 31\n{run.tail()}"

    params["code"] = 16
    print("limit: running the same stand-in at code 16")
    run = simulate(tmp_path, "limit", LIMIT_CASE, params=params)
    assert "outside the 3% band, so no figure is printed" in run.text, run.tail()
    assert not run.printed("limit_quiet_pct"), "limit_quiet_pct printed at code 16"


def test_limit_wrong_ports_fails(tmp_path):
    print("limit: running a stand-in without IBIAS")
    run = simulate(tmp_path, "limit", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["limit_quiet_pct", "limit_onset_ma"])


# EN level bench

def test_en_level_known_thresholds(tmp_path):
    params = {"en_supply": 1.5, "en_on": 0.93, "en_off": 0.87}
    run = simulate(tmp_path, "en_level", ["en_level_known.spice", "enable_bias_diode.spice"], params=params)

    # EN moves 12 mV a microsecond, so the lags add 0.83 mV rising and 1.66 mV falling
    slope = 1.2 / 100e-6
    run.check("en_rise_v", 0.93 + slope * 100e-9 * np.log(2), 2e-4)
    run.check("en_fall_v", 0.87 - slope * 200e-9 * np.log(2), 2e-4)


def test_en_level_above_logic_prints_no_figure(tmp_path):
    # a threshold of 1.3 V is never reached by 1.2 V logic
    params = {"en_supply": 1.98, "en_on": 1.3, "en_off": 1.25}
    run = simulate(tmp_path, "en_level", ["en_level_known.spice", "enable_bias_diode.spice"], params=params)
    assert "PD never releases" in run.text
    assert not run.printed("en_rise_v")
    assert not run.printed("en_fall_v")


def test_en_level_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "en_level", ["enable_wrong_ports.spice", "enable_bias_diode.spice"], clean=False)
    check_stopped(run, ["en_rise_v", "en_fall_v"])


# Open EN bench

@pytest.mark.parametrize("ramp", ["1u", "100u"])
def test_en_open_held_low(tmp_path, ramp):
    vdd = 1.8
    run = simulate(tmp_path, "en_open", ["en_open_known.spice"], vdd=vdd,
                   params={"ramp": ramp, "open_level": 0})

    # only the 30 mV pulse, and VIN / 3.6 MOhm into the pin
    run.check("en_open_vout_mv", 30, 0.01)
    run.check("en_open_en_v", 0, 1e-6)
    run.check("en_open_current_ua", vdd / 3.6e6 * 1e6, 0.002)


def test_en_open_floating_high_reads_vout(tmp_path):
    run = simulate(tmp_path, "en_open", ["en_open_known.spice"], params={"ramp": "1u", "open_level": 1})
    run.check("en_open_vout_mv", 1200, 0.01)


def test_en_open_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "en_open", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["en_open_vout_mv", "en_open_current_ua"])


# Supply current with EN from logic

def iq_supply(vdd, extra):
    # solve the VIN and IBIAS nodes of one copy, as in the quiescent current test
    matrix = np.array([[1 + 1 / 1e8, -1 / 1e8],
                       [-1 / 1e8, 1 / 1e8 + 1 / 300e3]])
    vin, bias = np.linalg.solve(matrix, [vdd - 2e-6 - 57.3e-6 - extra, 2e-6])
    return (vdd - vin) * 1e6


def test_iq_logic_known_currents(tmp_path):
    vdd = 1.8
    run = simulate(tmp_path, "iq_logic", ["iq_logic_en_current.spice"], vdd=vdd)

    # 3 uA more with EN at 1.2 V, 0.6 V under VIN
    run.check("iq_en_vin_ua", iq_supply(vdd, 0), 0.002)
    run.check("iq_en_logic_ua", iq_supply(vdd, 3e-6), 0.002)
    run.check("iq_logic_delta_ua", 3, 0.002)


def test_iq_logic_ringing_output_prints_no_figure(tmp_path):
    run = simulate(tmp_path, "iq_logic", ["iq_known_current.spice"], params={"ring_amplitude": 5e-3})
    assert "so iq_logic_delta_ua is left out" in run.text
    assert not run.printed("iq_logic_delta_ua")


def test_iq_logic_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "iq_logic", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["iq_logic_delta_ua"])


# PG off bench

def test_pg_off_known_pull_downs(tmp_path):
    run = simulate(tmp_path, "pg_off", ["pg_off_known.spice"])

    # 10 uA into 4, 6 and 8 kOhm, the highest of the three the figure
    run.check("pg_off_en_v", 0.04, 1e-5)
    run.check("pg_off_uv_v", 0.06, 1e-5)
    run.check("pg_off_nobias_v", 0.08, 1e-5)
    run.check("pg_off_v", 0.08, 1e-5)
    for name in ["vout_off_en_v", "vout_off_uv_v", "vout_off_nobias_v"]:
        run.check(name, 0, 1e-6)


def test_pg_off_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "pg_off", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["pg_off_v", "pg_off_en_v", "pg_off_uv_v", "pg_off_nobias_v"])


# PG on a fading bias

def test_pg_fade_known_waveform(tmp_path):
    run = simulate(tmp_path, "pg_fade", ["pg_fade_waveform.spice"])

    # VOUT leaves the 36 mV band at 501.8 us and PG passes 0.6 V at 520 us,
    # which is the longest stretch. On the return VOUT enters the band at
    # 1508.2 us, 3.2 us after PG passes 0.6 V. The grid is 0.2 us.
    run.check("pg_fade_wrong_us", 520 - 501.8, 0.41)
    run.check("fade_peak_v", 1.3, 1e-4)
    run.check("fade_vout_min_v", 1.0, 1e-5)


def test_pg_fade_wrong_ports_fails(tmp_path):
    run = simulate(tmp_path, "pg_fade", ["regulation_wrong_ports.spice"], clean=False)
    check_stopped(run, ["pg_fade_wrong_us", "fade_peak_v"])


# Power-good benches

PGOOD_CASES = ["pgood_known_thresholds.spice", "enable_bias_diode.spice"]
PGOOD_FIGURES = ["pg_rising_frac", "pg_falling_frac", "pg_hyst_mv"]
PGOOD_FILTER_FIGURES = [
    "pg_vin_current_ua", "pg_vout_current_ua", "pg_filter_low_us", "pg_filter_hold_v", "pg_sink_v",
    "pg_off_vin_current_na", "pg_off_vout_current_na", "pg_collapse_v",
]

# pg_rise, pg_fall, pg_up_us and pg_down_us of each case
PGOOD_KNOWN = {
    "slow_filter": (0.946, 0.92, 4, 5),
    "short_filter": (0.95, 0.93, 2, 1),
}


def pgood_params(case):
    rise, fall, up_us, down_us = PGOOD_KNOWN[case]
    print(f"pgood: stand-in at {rise} and {fall} of 4/3 VREF, {up_us} us up and {down_us} us down")
    return {"pg_rise": rise, "pg_fall": fall, "pg_up_us": up_us, "pg_down_us": down_us}


@pytest.mark.parametrize("case", list(PGOOD_KNOWN))
def test_pgood_known_thresholds(tmp_path, case):
    rise, fall, up_us, down_us = PGOOD_KNOWN[case]
    run = simulate(tmp_path, "pgood", PGOOD_CASES, params=pgood_params(case))

    # VOUT moves 0.25 mV a microsecond, and PG crosses VOUT/2 one filter delay after each flag
    # One 100 ns step of the deck moves VOUT 25 uV, 2e-5 of 4/3 VREF.
    nominal = 4 / 3 * 0.9
    rising = rise + 250 * up_us * 1e-6 / nominal
    falling = fall - 250 * down_us * 1e-6 / nominal
    run.check("pg_rising_frac", rising, 1e-4)
    run.check("pg_falling_frac", falling, 1e-4)
    run.check("pg_hyst_mv", (rising - falling) * nominal * 1e3, 0.15)


@pytest.mark.parametrize("case", list(PGOOD_KNOWN))
def test_pgood_filter_known_delays(tmp_path, case):
    vdd = 1.8
    rise, fall, up_us, down_us = PGOOD_KNOWN[case]
    run = simulate(tmp_path, "pgood_filter", PGOOD_CASES, vdd=vdd, params=pgood_params(case))

    # B: the filter fills from PD's fall at 5 us, and empties once VOUT, falling
    # 0.2 V a microsecond from 1.2 V at 60 us, crosses the falling threshold.
    # PG reaches 0.1 V and the 63 us sample after VOUT has settled at 1 V, less
    # 10 uV across the source's 10 Ohm.
    nominal = 4 / 3 * 0.9
    up, down = up_us * 1e-6 / np.log(2), down_us * 1e-6 / np.log(2)
    flag = 60e-6 + (nominal - fall * nominal) / 0.2e6
    full = 1 - np.exp(-(flag - 5e-6) / up)
    low = 1 / (1 + 1e-5)
    # The flag drops some 20 ns after the crossing, within one of the deck's 100 ns steps.
    run.check("pg_filter_low_us", (flag + down * np.log(full * low / 0.1) - 60e-6) * 1e6, 0.05)
    run.check("pg_filter_hold_v", low * full * np.exp(-(63e-6 - flag) / down), 5e-3)
    run.check("pg_vin_current_ua", vdd / 3.6e6 * 1e6, 1e-3)
    run.check("pg_vout_current_ua", 1.2 / (1e6 + 10) * 1e6, 1e-3)

    # C: 10 uA into 4.5 kOhm at VIN 0.9 V, the highest of the rise
    run.check("pg_sink_v", 10e-6 * 4500, 2e-4)
    run.check("pg_off_vin_current_na", vdd / 90e6 * 1e9, 0.05)
    run.check("pg_off_vout_current_na", 0, 0.01)

    # D: PG is VOUT times the filter's state, so it falls with VOUT
    run.check("pg_collapse_v", 0, 1e-4)


def test_pgood_never_rising_prints_no_threshold(tmp_path):
    # PG waits for 1.1 x 4/3 VREF, 1.32 V, above the ramp's 1.25 V
    params = {"pg_rise": 1.1, "pg_fall": 0.92, "pg_up_us": 4, "pg_down_us": 5}
    print("pgood: stand-in that never rises")
    run = simulate(tmp_path, "pgood", PGOOD_CASES, params=params)
    assert "PG never rises on the rising ramp, so pg_rising_frac is not printed" in run.text, run.tail()
    for name in PGOOD_FIGURES:
        assert not run.printed(name), f"pgood: {name} printed with PG never high"

    # the filter copies find PG never at VOUT, and print only the sink
    run = simulate(tmp_path, "pgood_filter", PGOOD_CASES, params=params)
    for name in ["pg_filter_low_us", "pg_filter_hold_v", "pg_collapse_v", "pg_vin_current_ua"]:
        assert not run.printed(name), f"pgood_filter: {name} printed with PG never high"
    run.check("pg_sink_v", 10e-6 * 4500, 2e-4)


@pytest.mark.parametrize("bench, figures", [("pgood", PGOOD_FIGURES), ("pgood_filter", PGOOD_FILTER_FIGURES)])
def test_pgood_wrong_ports_fails(tmp_path, bench, figures):
    # The diode stand-in is there, so the block's missing port is the only fault
    print(f"{bench}: stand-in without IBIAS")
    run = simulate(tmp_path, bench, ["pgood_wrong_ports.spice", PGOOD_CASES[1]], clean=False)
    assert 'Too many parameters for subcircuit type "nagel_pgood"' in run.text, run.tail()
    check_stopped(run, figures)
