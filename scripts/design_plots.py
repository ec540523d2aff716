#!/usr/bin/env python3
"""Datasheet curves of the schematic at the three sign-off corners."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dogts import measure, rawfile  # noqa: E402

RUNS = os.path.join(ROOT, "build", "runs", "plots")
OUT = os.path.join(ROOT, "doc", "plots")
CORNERS = {
    "tt": ["--process", "tt", "--passives", "typ", "--vdd", "3.0", "--vddd", "1.2", "--temp", "27"],
    "ss_cold": ["--process", "ss", "--passives", "wcs", "--vdd", "2.5", "--vddd", "1.08",
                "--temp", "-40"],
    "ff_hot": ["--process", "ff", "--passives", "bcs", "--vdd", "3.6", "--vddd", "1.32",
               "--temp", "125"],
}
BENCHES = ["temp", "loop_force", "loop_buffer", "settle"]
NOTE = "schematic, scripts/design_plots.py"


def run(bench, corner):
    folder = os.path.join(RUNS, f"{bench}_{corner}")
    command = [sys.executable, os.path.join(ROOT, "scripts", "spice_run.py"),
               os.path.join(ROOT, "benches", f"{bench}.sp"), "--out", folder] + CORNERS[corner]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"{bench} at {corner} failed, see {folder}/run.log")
    return folder


def columns(path, count):
    """wrdata writes a scale and value pair for every vector."""
    table = np.loadtxt(path)
    return table[:, 0], [table[:, 1 + 2 * index] for index in range(count)]


def temperature_plot(folders):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        plot = rawfile.read_plot(os.path.join(folders["temp", corner], "temp.raw"))
        temperature, volts = plot.scale, plot["vout"]
        top.plot(temperature, volts, label=corner)
        bottom.plot(temperature, measure.reading_c(volts) - temperature, label=corner)
    top.plot(temperature, measure.ideal_volts(temperature), "k:", label="3.0 mV/K")
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("untrimmed error (C)")
    bottom.set_xlabel("temperature (C)")
    top.legend()
    top.set_title(f"Output against temperature ({NOTE})", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(figure, "vout_temperature.png")


def loop_plot(folders):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex=True)
    for column, bench in enumerate(["loop_force", "loop_buffer"]):
        for corner in CORNERS:
            frequency, (gain, phase) = columns(os.path.join(folders[bench, corner], f"{bench}.txt"), 2)
            axes[0, column].semilogx(frequency, gain, label=corner)
            axes[1, column].semilogx(frequency, phase, label=corner)
        axes[0, column].set_title(f"{bench} ({NOTE})", fontsize=9)
        axes[0, column].axhline(0, color="k", lw=0.5)
        axes[1, column].axhline(-180, color="k", lw=0.5)
        axes[0, column].set_ylabel("loop gain (dB)")
        axes[1, column].set_ylabel("phase (deg)")
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend()
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    save(figure, "loop_gain.png")


def settle_plot(folders):
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    for corner in CORNERS:
        time, (vout, vg, isu, enh, voutc) = columns(os.path.join(folders["settle", corner],
                                                                 "settle.txt"), 5)
        axes[0].plot(1e6 * time, vout, label=corner)
        axes[1].plot(1e6 * time, vg, label=f"VG {corner}")
        axes[2].plot(1e6 * time, isu, label=f"isu {corner}")
    axes[0].set_ylabel("VOUT (V)")
    axes[1].set_ylabel("VG (V)")
    axes[2].set_ylabel("start-up node (V)")
    axes[2].set_xlabel("time (us), enable at 1 us from ngspice's ordinary operating point")
    axes[2].set_xlim(0, 40)
    axes[0].set_title(f"Enable from disabled, 10 pF behind 500 ohm ({NOTE})", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, "settle.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=80)
    plt.close(figure)
    print(f"wrote doc/plots/{name}")


def main():
    os.makedirs(OUT, exist_ok=True)
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=min(6, os.cpu_count() or 1)) as pool:
        folders = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    temperature_plot(folders)
    loop_plot(folders)
    settle_plot(folders)


if __name__ == "__main__":
    main()
