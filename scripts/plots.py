"""NAGEL main curves"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = pathlib.Path("build/signoff/nagel/spec")
CORNERS = ["typical", "slow_cold", "slow_hot", "fast"]
REGULATOR = "extracted regulator"
CELLS = "extracted core and pass array"
LOADS = ("10u", "1m", "10m")
SIZE_LIMIT = 100_000
TRIM_CODES = 32


def read(path, columns=2):
    """Columns of an ngspice wrdata file, one x column kept."""
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make signoff first")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        sys.exit(f"plots: {path} is unreadable ({error})")
    if data.shape[0] < 10 or data.shape[1] < columns:
        sys.exit(f"plots: {path} holds no waveform")
    if not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} holds a value that is not finite")
    return data


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    size = out.stat().st_size
    print(f"plots: wrote {out}, {size / 1000:.0f} kB")
    if size > SIZE_LIMIT:
        sys.exit(f"plots: {out} is {size} bytes, more than {SIZE_LIMIT}")


def label_panel(panel, title, xlabel):
    panel.set_title(title, fontsize=9)
    panel.set_xlabel(xlabel)
    panel.grid(alpha=0.3)


def finish_pair(figure, axis, title, out):
    """VOUT axis, legend and title of a pair of panels, then the file."""
    axis[0].set_ylabel("VOUT (V)")
    axis[1].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    save(figure, out)


def step_plot(run, label, out):
    print("plots: load step at four corners")
    figure, axis = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner in CORNERS:
        data = read(run / "step" / corner / "step_vout.txt")
        time_us = data[:, 0] * 1e6
        for panel, start in zip(axis, (40, 60)):
            window = (time_us > start - 0.5) & (time_us < start + 3)
            panel.plot(time_us[window] - start, data[window, 1], label=corner, lw=1.2)
    for panel, title in zip(axis, ("10 uA to 10 mA", "10 mA to 10 uA")):
        panel.axhspan(1.188, 1.212, color="0.9")
        label_panel(panel, title, "time from edge start (us)")
    finish_pair(figure, axis, f"Load step, 1 us edges, 200 pF ({REGULATOR}, {label})", out)


def loop_plot(run, label, out):
    print("plots: loop gain at typical, three loads")
    figure, axis = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    for load in LOADS:
        data = read(run / "loop" / "typical" / f"loop_vsense_{load}.txt", columns=4)
        axis[0].semilogx(data[:, 0], data[:, 1], label=f"{load}A")
        axis[1].semilogx(data[:, 0], data[:, 3])
    axis[0].axhline(0, color="0.5", lw=0.8)
    axis[1].axhline(-180, color="0.5", lw=0.8)
    axis[0].set_ylabel("loop gain (dB)")
    axis[1].set_ylabel("phase (deg)")
    axis[1].set_xlabel("frequency (Hz)")
    axis[0].legend(fontsize=8)
    for panel in axis:
        panel.grid(alpha=0.3, which="both")
    figure.suptitle(f"Loop gain at the VSENSE break, typical\n({CELLS}, {label})", fontsize=9)
    save(figure, out)


def psrr_plot(run, label, out):
    print("plots: supply rejection at four corners")
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        data = read(run / "psrr" / corner / "psrr_gain.txt")
        axis.semilogx(data[:, 0], -data[:, 1], label=corner, lw=1.2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.suptitle(f"Supply rejection from the VIN pin, 1 mA load\n({REGULATOR}, {label})", fontsize=9)
    save(figure, out)


def noise_plot(run, label, out):
    print("plots: output noise density at typical")
    data = read(run / "noise" / "typical" / "noise_density.txt")
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    axis.loglog(data[:, 0], data[:, 1] * 1e9, lw=1.2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/sqrt(Hz))")
    axis.grid(alpha=0.3, which="both")
    figure.suptitle(f"Output noise density, 1 mA load, typical\n({REGULATOR}, {label})", fontsize=9)
    save(figure, out)


def startup_plot(run, label, out):
    print("plots: start-up at four corners")
    figure, axis = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for panel, ramp, end_us in zip(axis, ("1u", "100u"), (15, 140)):
        for corner in CORNERS:
            data = read(run / "startup" / f"{corner}_ramp_{ramp}_ref_ramp_0" / "startup_vout.txt")
            panel.plot(data[:, 0] * 1e6, data[:, 1], label=corner, lw=1.2)
        panel.set_xlim(0, end_us)
        panel.axhline(1.32, color="0.5", lw=0.8, ls="--")
        panel.text(0.02, 0.9, "1.32 V peak limit", transform=panel.transAxes, fontsize=8, color="0.4")
        label_panel(panel, f"VIN ramp in {ramp}s, reference present", "time (us)")
    finish_pair(figure, axis, f"Start-up, 10 uA load ({REGULATOR}, {label})", out)


def wake_plot(run, label, out):
    print("plots: wake-up at typical and slow_cold, 10 uA load")
    figure, axis = plt.subplots(3, 1, figsize=(6.5, 6), sharex=True)
    for corner in ("typical", "slow_cold"):
        data = read(run / "wake" / f"{corner}_load_ohms_0" / "wake.txt", columns=6)
        time_us = data[:, 0] * 1e6
        window = (time_us > 98) & (time_us < 122)
        axis[0].plot(time_us[window], data[window, 3], label=corner, lw=1.2)
        axis[1].plot(time_us[window], data[window, 1], label=corner, lw=1.2)
        axis[2].plot(time_us[window], data[window, 5] * 1e6, label=corner, lw=1.2)
    axis[0].set_ylabel("EN (V)")
    axis[1].set_ylabel("VOUT (V)")
    axis[2].set_ylabel("VIN pin (uA)")
    axis[2].set_yscale("symlog", linthresh=1)
    axis[2].set_xlabel("time (us), EN rises at 110 us")
    axis[1].axhline(1.32, color="0.5", lw=0.8, ls="--")
    axis[0].legend(fontsize=8)
    for panel in axis:
        panel.grid(alpha=0.3)
    figure.suptitle(f"Wake-up from power-down, 10 uA load ({REGULATOR}, {label})", fontsize=9)
    save(figure, out)


def pg_plot(run, label, out):
    print("plots: PG at wake-up and through the load step, typical and slow_cold")
    figure, axis = plt.subplots(3, 2, figsize=(9, 6), sharex="col")
    for corner in ("typical", "slow_cold"):
        wake = read(run / "wake" / f"{corner}_load_ohms_0" / "wake.txt", columns=8)
        time_us = wake[:, 0] * 1e6
        window = (time_us > 105) & (time_us < 130)
        axis[0, 0].plot(time_us[window], wake[window, 3], label=corner, lw=1.2)
        axis[1, 0].plot(time_us[window], wake[window, 1], label=corner, lw=1.2)
        axis[2, 0].plot(time_us[window], wake[window, 7], label=corner, lw=1.2)
        step = read(run / "step" / corner / "step_vout.txt", columns=4)
        time_us = step[:, 0] * 1e6
        window = (time_us > 35) & (time_us < 70)
        load_ma = np.interp(time_us[window], [0, 10, 40, 41, 60, 61, 80], [0, 0.01, 0.01, 10, 10, 0.01, 0.01])
        axis[0, 1].plot(time_us[window], load_ma, label=corner, lw=1.2)
        axis[1, 1].plot(time_us[window], step[window, 1], label=corner, lw=1.2)
        axis[2, 1].plot(time_us[window], step[window, 3], label=corner, lw=1.2)
    axis[0, 0].set_ylabel("EN (V)")
    axis[0, 1].set_ylabel("load (mA)")
    for column in (0, 1):
        axis[1, column].set_ylabel("VOUT (V)")
        axis[2, column].set_ylabel("PG (V)")
        for panel in axis[:, column]:
            panel.grid(alpha=0.3)
    axis[2, 0].set_xlabel("time (us), EN rises at 110 us")
    axis[2, 1].set_xlabel("time (us), load edges at 40 and 60 us")
    axis[0, 0].legend(fontsize=8)
    figure.suptitle(f"PG at wake-up, 10 uA load, and through the load step ({REGULATOR}, {label})", fontsize=9)
    save(figure, out)


def trim_codes(path):
    """VOUT at each code from a trim_steps log."""
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make signoff first")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^trim_vout_(\d+)_v = (\S+)$", line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(TRIM_CODES)):
        sys.exit(f"plots: {path} does not hold VOUT at all {TRIM_CODES} codes")
    return np.array([values[code] for code in range(TRIM_CODES)])


def trim_plot(run, label, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in ("typical", "slow_cold"):
        vout = trim_codes(run / "trim_steps" / corner / "run.log")
        axis.plot(range(TRIM_CODES), vout, marker=".", label=corner)
    axis.axhline(1.2, color="grey", linewidth=0.5)
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"VOUT against trim code, 1 mA load\n({REGULATOR}, {label})", fontsize=9)
    save(figure, out)


def limit_plot(curves, out):
    """VOUT against load current, from no load to a 1 Ohm short."""
    print("plots: VOUT against load current at typical and fast")
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in ("typical", "fast"):
        data = read(curves / corner / "spec" / "limit_curve" / corner / "limit_curve.txt", columns=6)
        ramp = data[:, 0] > 60e-6
        axis.plot(data[ramp, 3] * 1e3, data[ramp, 1], label=corner, lw=1.2)
    axis.axvline(10, color="0.5", lw=0.8, ls="--")
    axis.axvline(40, color="0.5", lw=0.8, ls=":")
    axis.set_xlabel("load current (mA), the rating dashed, 40 mA dotted", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"VOUT against load from 120 kOhm to a 1 Ohm short\n({REGULATOR}, make limit-curve)", fontsize=9)
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("--run", default=str(RUN), help="spec folder of the run")
    parser.add_argument("--label", default="signoff run signoff/nagel.toml", help="the run, as the titles name it")
    parser.add_argument("--limit-curve", help="folder of make limit-curve's runs, to draw doc/limit.png alone")
    arguments = parser.parse_args()
    target = pathlib.Path("doc")
    if arguments.limit_curve:
        limit_plot(pathlib.Path(arguments.limit_curve), target / "limit.png")
        return
    run = pathlib.Path(arguments.run)
    label = arguments.label
    print(f"plots: reading {run}")
    step_plot(run, label, target / "step.png")
    loop_plot(run, label, target / "loop.png")
    psrr_plot(run, label, target / "psrr.png")
    noise_plot(run, label, target / "noise.png")
    startup_plot(run, label, target / "startup.png")
    wake_plot(run, label, target / "wake.png")
    pg_plot(run, label, target / "pg.png")
    trim_plot(run, label, target / "trim.png")


if __name__ == "__main__":
    main()
