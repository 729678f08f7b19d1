"""NAGEL main curves"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = pathlib.Path("build/signoff/nagel/spec")
CORNERS = ["typical", "slow_cold", "slow_hot", "fast"]
SOURCE = "extracted core and pass array, from signoff run signoff/nagel.toml"


def read(path):
    """Columns of an ngspice wrdata file, one x column kept."""
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make signoff first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"plots: {path} holds no waveform")
    return data


def step_plot(out):
    print("plots: load step at four corners")
    figure, axis = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner in CORNERS:
        data = read(RUN / "step" / corner / "step_vout.txt")
        time_us = data[:, 0] * 1e6
        for panel, start in zip(axis, (40, 60)):
            window = (time_us > start - 0.5) & (time_us < start + 3)
            panel.plot(time_us[window] - start, data[window, 1], label=corner, lw=1.2)
    for panel, title in zip(axis, ("10 uA to 10 mA", "10 mA to 10 uA")):
        panel.axhspan(1.188, 1.212, color="0.9")
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time from edge start (us)")
        panel.grid(alpha=0.3)
    axis[0].set_ylabel("VOUT (V)")
    axis[1].legend(fontsize=8)
    figure.suptitle(f"Load step, 1 us edges, 200 pF ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def loop_plot(out):
    print("plots: loop gain at typical")
    figure, axis = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    for load in ("10u", "1m", "10m"):
        data = read(RUN / "loop" / "typical" / f"loop_vsense_{load}.txt")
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
    figure.suptitle(f"Loop gain at the VSENSE break, typical ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    target = pathlib.Path("doc")
    step_plot(target / "step.png")
    loop_plot(target / "loop.png")
    print("plots: wrote doc/step.png and doc/loop.png")


if __name__ == "__main__":
    main()
