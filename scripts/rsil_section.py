#!/usr/bin/env python3
"""Size the rsil share of R1 from the simulated delta Vbe of the npn13G2 pair."""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dogts import measure  # noqa: E402

RUN = os.path.join(ROOT, "build", "runs", "dvbe")


def simulate():
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spice_run.py"),
                    os.path.join(ROOT, "benches", "blocks", "dvbe.sp"), "--out", RUN],
                   check=True, stdout=subprocess.DEVNULL)
    table = np.loadtxt(os.path.join(RUN, "dvbe.txt"))
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def main():
    temperature, dvbe, rppd, rsil = simulate()
    rppd_rel = rppd / np.interp(27, temperature, rppd)
    rsil_rel = rsil / np.interp(27, temperature, rsil)

    print(f"delta Vbe: {1e3 * dvbe[0]:.2f} mV at {temperature[0]:g} C, "
          f"{1e3 * np.interp(27, temperature, dvbe):.2f} mV at 27 C, "
          f"{1e3 * dvbe[-1]:.2f} mV at {temperature[-1]:g} C")
    print("rsil share   residual_C   trimmed_error_C   R2/R1_at_27C")
    best = None
    for share in np.arange(0.0, 0.0801, 0.005):
        ratio = rppd_rel / ((1 - share) * rppd_rel + share * rsil_rel)
        output = ratio * dvbe
        gain = measure.trim_gain(temperature, output)
        residual = measure.residual_c(temperature, output)
        error = measure.trimmed_error_c(temperature, output)
        print(f"{share:10.3f}   {residual:10.3f}   {error:15.3f}   {gain:12.3f}")
        if best is None or abs(error) < abs(best[1]):
            best = (share, error)
    print(f"least trimmed error at an rsil share of {best[0]:.3f}")


if __name__ == "__main__":
    main()
