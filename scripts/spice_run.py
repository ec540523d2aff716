#!/usr/bin/env python3
"""Run one deck of benches/ at a corner of our choice, outside sign-off."""

import argparse
import glob
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

# passive corner names as the kit's libraries spell them
PASSIVE = {"typ": ("res_typ", "cap_typ", "hbt_typ"),
           "wcs": ("res_wcs", "cap_wcs", "hbt_wcs"),
           "bcs": ("res_bcs", "cap_bcs", "hbt_bcs")}


def header(args):
    res, cap, hbt = PASSIVE[args.passives]
    mos = "mos_" + args.process
    if args.seed is not None:
        mos, res, cap, hbt = (name + "_mismatch" for name in (mos, res, cap, hbt))
    lines = [f"* {os.path.basename(args.deck)} at {args.process}/{args.passives}, "
             f"{args.vdd} V, {args.temp} C",
             f".lib cornerMOShv.lib {mos}",
             f".lib cornerMOSlv.lib {mos}",
             f".lib cornerRES.lib {res}",
             f".lib cornerCAP.lib {cap}",
             f".lib cornerHBT.lib {hbt}",
             f".temp {args.temp}",
             f".param vdd={args.vdd}",
             f".param vddd={args.vddd}"]
    if args.seed is not None:
        lines.append(f".option seed={args.seed}")
    for path in sorted(glob.glob(os.path.join(ROOT, "circuits", "*.spice"))):
        if os.path.splitext(os.path.basename(path))[0] not in args.exclude:
            lines.append(f".include {path}")
    for path in args.include:
        lines.append(f".include {os.path.abspath(path)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--passives", default="typ", choices=sorted(PASSIVE))
    parser.add_argument("--vdd", type=float, default=3.0)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--seed", type=int, help="mismatch sample; nominal models without it")
    parser.add_argument("--exclude", action="append", default=[],
                        help="leave out circuits/NAME.spice (the deck brings its own)")
    parser.add_argument("--include", action="append", default=[],
                        help="one more netlist file to include")
    parser.add_argument("--out", help="run folder (default build/runs/DECK_CORNER)")
    args = parser.parse_args()

    name = os.path.splitext(os.path.basename(args.deck))[0]
    tag = f"{args.process}_{args.passives}_{args.vdd:g}V_{args.temp:g}C"
    if args.seed is not None:
        tag += f"_s{args.seed}"
    out = args.out or os.path.join(ROOT, "build", "runs", f"{name}_{tag}")
    os.makedirs(out, exist_ok=True)
    shutil.copy(os.path.join(MODELS, ".spiceinit"), out)

    # the deck's own title line is dropped, ours takes its place
    with open(args.deck) as handle:
        body = handle.read().split("\n", 1)[1].replace("$ROOT", ROOT)
    args.exclude += [os.path.splitext(os.path.basename(line.split()[1]))[0]
                     for line in body.splitlines() if line.lower().startswith(".include")]
    deck = os.path.join(out, "run.sp")
    with open(deck, "w") as handle:
        handle.write(header(args) + body)

    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=ROOT, SIGNOFF_DIR=out)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env,
                            capture_output=True, text=True)
    with open(os.path.join(out, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith("error") and " = " not in line]
    if result.returncode or errors:
        sys.stderr.write("\n".join(errors) + f"\nngspice failed, see {out}/run.log\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
