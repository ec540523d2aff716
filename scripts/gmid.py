#!/usr/bin/env python3
"""gm/Id tables of sg13_hv_nmos and sg13_hv_pmos from the kit's tt models."""

import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dogts import rawfile  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
BUILD = os.path.join(ROOT, "build", "gmid")
DOC = os.path.join(ROOT, "doc", "gmid")

DEVICES = {"sg13_hv_nmos": 1.0, "sg13_hv_pmos": -1.0}
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
TEMPERATURES_C = [27, -40, 125]
WIDTH_UM = 10.0
VDS = 1.0
VGS_STOP = 2.0
VGS_STEP = 0.01
POINTS = int(round(VGS_STOP / VGS_STEP)) + 1
DENSITIES_UA_UM = [0.1, 1.0, 10.0]
COLUMNS = "temp_c,l_um,vgs_v,id_w_ua_um,gm_id_per_v,gm_gds"


def deck(device, temperature_c):
    sign = DEVICES[device]
    lines = [f"* gm/Id sweep of {device} at {temperature_c} C, written by scripts/gmid.py",
             ".lib cornerMOShv.lib mos_tt",
             f".temp {temperature_c}",
             "",
             "* ideal gate and drain sources, source and bulk grounded",
             "vgate gate 0 0",
             f"vdrain drain 0 {sign * VDS:g}"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xl{index} drain gate 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng=1")
        inner = f"@n.xl{index}.n{device}"
        saves += [f"{inner}[ids]", f"{inner}[gm]", f"{inner}[gds]"]
    lines += ["",
              ".control",
              "set num_threads=1",
              "save " + " ".join(saves),
              f"dc vgate 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
              f"write {device}_{temperature_c}.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, temperature_c):
    name = f"{device}_{temperature_c}"
    with open(os.path.join(BUILD, name + ".sp"), "w") as handle:
        handle.write(deck(device, temperature_c))
    raw = os.path.join(BUILD, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=BUILD, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(BUILD, name + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode or errors or not os.path.exists(raw):
        raise RuntimeError(f"ngspice failed on {name}.sp, see {BUILD}/{name}.log\n"
                           + "\n".join(errors[:5]))

    plot = rawfile.read_plot(raw)
    if len(plot) != POINTS:
        raise RuntimeError(f"{name}: {len(plot)} of {POINTS} sweep points")
    vgs = np.abs(plot.scale)
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        inner = f"@n.xl{index}.n{device}"
        ids = np.abs(plot[f"i({inner}[ids])"])
        gm = plot[f"{inner}[gm]"]
        gds = plot[f"{inner}[gds]"]
        for point in range(POINTS):
            rows.append((temperature_c, length, vgs[point], 1e6 * ids[point] / WIDTH_UM,
                         gm[point] / ids[point], gm[point] / gds[point]))
    return np.array(rows)


def at_density(table, temperature_c, length, density):
    """gm/Id, VGS and gm/gds where Id/W equals density, interpolated in log(Id/W)."""
    rows = table[(table[:, 0] == temperature_c) & (table[:, 1] == length)]
    log_density = np.log10(rows[:, 3])
    if np.any(np.diff(log_density) <= 0):
        raise RuntimeError(f"Id/W does not rise with VGS at L = {length} um, {temperature_c} C")
    if not log_density[0] <= np.log10(density) <= log_density[-1]:
        return (np.nan, np.nan, np.nan)
    return tuple(np.interp(np.log10(density), log_density, rows[:, column]) for column in (4, 2, 5))


def plot_png(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (device, table) in zip(axes, tables.items()):
        for length in LENGTHS_UM:
            rows = table[(table[:, 0] == 27) & (table[:, 1] == length)]
            axis.semilogx(rows[:, 3], rows[:, 4], label=f"L = {length:g} um", linewidth=1)
        axis.set_title(f"{device}, tt, 27 C, |VDS| = {VDS:g} V", fontsize=9)
        axis.set_xlabel("Id/W (uA/um)", fontsize=8)
        axis.set_xlim(1e-4, 1e2)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("gm/Id (1/V)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    os.makedirs(BUILD, exist_ok=True)
    os.makedirs(DOC, exist_ok=True)
    shutil.copy(SPICEINIT, BUILD)

    tables = {}
    for device in DEVICES:
        table = np.vstack([simulate(device, temperature_c) for temperature_c in TEMPERATURES_C])
        if len(table) == 0 or not np.all(np.isfinite(table)):
            raise RuntimeError(f"{device}: empty or non-finite table")
        tables[device] = table

        note = "voltages are magnitudes, " if DEVICES[device] < 0 else ""
        with open(os.path.join(DOC, device + ".csv"), "w") as handle:
            handle.write(f"# generated by scripts/gmid.py from the kit's tt models: {device}, "
                         f"W = {WIDTH_UM:g} um, ng = 1, |VDS| = {VDS:g} V, {note}"
                         f"Id from the ids operating-point value\n")
            handle.write(COLUMNS + "\n")
            for row in table:
                handle.write(f"{row[0]:g},{row[1]:g},{row[2]:.2f},{row[3]:.5g},"
                             f"{row[4]:.5g},{row[5]:.5g}\n")

    # designer's summary at fixed current densities
    with open(os.path.join(DOC, "summary.csv"), "w") as handle:
        handle.write("# generated by scripts/gmid.py from the kit's tt models: gm/Id, |VGS| "
                     f"and gm/gds at fixed Id/W, W = {WIDTH_UM:g} um, |VDS| = {VDS:g} V\n")
        handle.write("device,temp_c,l_um,id_w_ua_um,gm_id_per_v,vgs_v,gm_gds\n")
        print(f"{'device':14} {'T/C':>4} {'L/um':>4} {'Id/W':>5}  {'gm/Id':>6} {'|VGS|':>6} {'gm/gds':>7}")
        for device, table in tables.items():
            for temperature_c in TEMPERATURES_C:
                for length in LENGTHS_UM:
                    for density in DENSITIES_UA_UM:
                        gm_id, vgs, gain = at_density(table, temperature_c, length, density)
                        handle.write(f"{device},{temperature_c},{length:g},{density:g},"
                                     f"{gm_id:.4g},{vgs:.4g},{gain:.4g}\n")
                        print(f"{device:14} {temperature_c:4} {length:4g} {density:5g}  "
                              f"{gm_id:6.2f} {vgs:6.3f} {gain:7.1f}")

    plot_png(tables, os.path.join(DOC, "gmid.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
