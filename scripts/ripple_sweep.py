#!/usr/bin/env python3
"""50 mV of VDDA ripple at 10 kHz to 10 MHz at the three sign-off corners, outside sign-off."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "blocks", "ripple.sp")

# name: process, passives, VDDA, VDDD, temperature
CORNERS = {
    "tt": ("tt", "typ", 3.0, 1.2, 27),
    "ss_cold": ("ss", "wcs", 2.5, 1.08, -40),
    "ff_hot": ("ff", "bcs", 3.6, 1.32, 125),
}

# frequency: settling time, averaging window (whole periods) and time step
FREQUENCIES = {
    "10k": ("10k", "200u", "300u", "100n"),
    "100k": ("100k", "60u", "50u", "20n"),
    "1meg": ("1meg", "30u", "10u", "10n"),
    "10meg": ("10meg", "30u", "2u", "1n"),
}
PARAM = re.compile(r"^\.param freq=\S+ wait=\S+ span=\S+ step=\S+$", re.M)
FIGURE = re.compile(r"^(shift_mv|ripple_mvpp) = (\S+)\s*$", re.M)


def run(corner, frequency, folder):
    process, passives, vdda, vddd, temp = CORNERS[corner]
    freq, wait, span, step = FREQUENCIES[frequency]
    out = os.path.join(folder, f"{corner}_{frequency}")
    os.makedirs(out, exist_ok=True)
    text = open(DECK).read()
    if not PARAM.search(text):
        raise SystemExit(f"{DECK}: no .param line to set the frequency on")
    deck = os.path.join(out, "ripple.sp")
    with open(deck, "w") as handle:
        handle.write(PARAM.sub(f".param freq={freq} wait={wait} span={span} step={step}", text))
    command = [sys.executable, os.path.join(ROOT, "scripts", "spice_run.py"), deck,
               "--process", process, "--passives", passives, "--vdd", str(vdda),
               "--vddd", str(vddd), "--temp", str(temp), "--out", os.path.join(out, "run")]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = dict(FIGURE.findall(result.stdout))
    if result.returncode or len(figures) != 2:
        return corner, frequency, "failed", {}
    return corner, frequency, "ran", figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "ripple"))
    parser.add_argument("--csv", default=os.path.join(ROOT, "doc", "ripple_sweep.csv"))
    args = parser.parse_args()

    cases = [(corner, frequency) for corner in CORNERS for frequency in FREQUENCIES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(*case, args.out), cases))

    with open(args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency", "status", "ripple_mvpp", "shift_mv"])
        for corner, frequency, status, figures in results:
            writer.writerow([corner, frequency, status, figures.get("ripple_mvpp", ""),
                             figures.get("shift_mv", "")])
            print(f"{corner:8s} {frequency:6s} {status:7s} {figures.get('ripple_mvpp', '-'):>12s} mVpp "
                  f"{figures.get('shift_mv', '-'):>12s} mV")
    return 0 if all(result[2] == "ran" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
