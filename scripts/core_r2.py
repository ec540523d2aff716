#!/usr/bin/env python3
"""Type out the R2 string of circuits/dogts_core.spice between its markers."""

import argparse
import re

CORE = "circuits/dogts_core.spice"
BEGIN = "* begin R2"
END = "* end R2"


def r2_lines(units, trim_um):
    lines = [f"{BEGIN}, typed out by scripts/core_r2.py --units {units} --trim {trim_um:g}"]
    node = "voutc"
    for index in range(units):
        following = f"r2n{index + 1}"
        lines.append(f"xr2u{index + 1} {node} {following} vss rppd w=2e-6 l=20e-6")
        node = following
    if trim_um > 0:
        lines.append(f"xr2t {node} vss vss rppd w=2e-6 l={trim_um:g}e-6")
    else:
        lines[-1] = lines[-1].replace(f" {node} vss", " vss vss")
    lines.append(END)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--units", type=int, required=True, help="20 um rppd units in series")
    parser.add_argument("--trim", type=float, default=0.0, help="length of one shorter end unit, um")
    args = parser.parse_args()

    text = open(CORE).read()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{CORE} has no R2 markers")
    text = pattern.sub("\n".join(r2_lines(args.units, args.trim)), text)
    open(CORE, "w").write(text)


if __name__ == "__main__":
    main()
