#!/usr/bin/env python3
"""Compile and run the sequencer's Icarus testbench or reset test, and print its figures."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/dogts_seq.sv"]

# The bench runs at the default count and at a short one. The short count must still
# outlast the detector's 1.5 us wake-up pulse on ACK (60 cycles at 40 MHz).
BENCHES = {
    "bench": {"top": "seq_bench",
              "sources": ["tests/seq/dogts_macro_model.sv", "tests/seq/seq_bench.sv"],
              "settle": [None, 64],
              "figure": "failures"},
    "reset": {"top": "seq_reset",
              "sources": ["tests/seq/seq_reset.sv"],
              "settle": [None],
              "figure": "unknowns"},
}


class SimError(Exception):
    pass


def figure(output, top, name):
    """The value of the figure line, which must be the last line the simulation printed."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise SimError(f"{top} printed nothing")
    match = re.fullmatch(rf"{re.escape(top)}\.{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise SimError(f"{top} did not end with '{top}.{name} = N': {lines[-1]!r}")
    return int(match.group(1))


def checks(output, top):
    """Number of checks the testbench made. A bench that checked nothing is a failed run."""
    found = re.findall(rf"^{re.escape(top)}\.checks = (\d+)$", output, re.MULTILINE)
    if len(found) != 1 or int(found[0]) == 0:
        raise SimError(f"{top} reported no checks")
    return int(found[0])


def run(which, scratch, root=ROOT):
    bench = BENCHES[which]
    top = bench["top"]
    sources = [os.path.join(root, path) for path in RTL + bench["sources"]]
    printed = []

    for settle in bench["settle"]:
        tag = f"{top}_{settle}" if settle else top
        image = os.path.join(scratch, tag + ".vvp")
        command = ["iverilog", "-g2012", "-o", image, "-s", top]
        if settle:
            command.append(f"-P{top}.SETTLE_CYCLES={settle}")
        compiled = subprocess.run(command + sources, capture_output=True, text=True)
        sys.stderr.write(compiled.stderr)
        if compiled.returncode != 0:
            raise SimError(f"iverilog failed on {tag} (exit {compiled.returncode})")

        simulated = subprocess.run(["vvp", "-n", image], cwd=scratch,
                                   capture_output=True, text=True)
        sys.stderr.write(simulated.stderr)
        with open(os.path.join(scratch, tag + ".log"), "w") as handle:
            handle.write(simulated.stdout + simulated.stderr)
        if simulated.returncode != 0:
            sys.stdout.write(simulated.stdout)
            raise SimError(f"vvp failed on {tag} (exit {simulated.returncode})")

        value = figure(simulated.stdout, top, bench["figure"])
        if which == "bench":
            checks(simulated.stdout, top)
        sys.stdout.write(simulated.stdout)
        printed.append(value)

    # sign-off reads the figure without the bench's prefix
    for value in printed:
        print(f"{bench['figure']} = {value}")

    return printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("which", choices=sorted(BENCHES))
    args = parser.parse_args()

    scratch = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "h_seq")
    os.makedirs(scratch, exist_ok=True)
    try:
        run(args.which, os.path.abspath(scratch))
    except SimError as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
